# delab130__xnor2s_1

2-input XNOR, static CMOS (12 transistors, full swing), stage of the XOR3 baseline

Size: 2.76 x 5.44 um (15.01 um2, 6 sites of 0.46 um, double height), 12 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xnor2s_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__xnor2_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 10.51 um2 | 15.01 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 1.058 | MISS |
| EDP over the kit's, ss | 0.8 | 1.153 | MISS |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__xnor2s_1.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

## Function

| output | function |
|---|---|
| Y | `!(A ^ B)` |

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 1 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 1 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNIA | nfet_01v8 0.61/0.15 |
| MPIA | pfet_01v8_hvt 0.96/0.15 |
| MNIB | nfet_01v8 0.61/0.15 |
| MPIB | pfet_01v8_hvt 0.96/0.15 |
| MNA | nfet_01v8 0.61/0.15 |
| MNBN | nfet_01v8 0.61/0.15 |
| MNAN | nfet_01v8 0.61/0.15 |
| MNB | nfet_01v8 0.61/0.15 |
| MPA | pfet_01v8_hvt 0.96/0.15 |
| MPBN | pfet_01v8_hvt 0.96/0.15 |
| MPAN | pfet_01v8_hvt 0.96/0.15 |
| MPB | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xnor2s_1 | 1.800 / 0.000 | 191.5 | 152.4 | 27.99 | 21.8 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xnor2_1 | 1.800 / 0.000 | 175.2 | 127.5 | 28.93 | 16.8 |
| ss (1.60 V, 100 C) | delab130__xnor2s_1 | 1.600 / 0.000 | 306.1 | 241.3 | 22.49 | 22.4 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xnor2_1 | 1.600 / 0.000 | 256.5 | 193.7 | 23.27 | 21.9 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xnor2_1 from its own Liberty at the same points.

| tt | 0.5 fF | 1.1 fF | 2.5 fF | 5.5 fF | 12.2 fF | 27.1 fF | 60.3 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2s_1** | 187 | 193 | 206 | 233 | 344 | 592 | 1139 | 0.022 | 3.81 |
| sky130_fd_sc_hd__xnor2_1 | 140 | 149 | 170 | 216 | 317 | 539 | 1031 | 0.002 | 4.56 |

| ss | 0.5 fF | 1.0 fF | 2.2 fF | 4.6 fF | 9.6 fF | 20.2 fF | 42.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2s_1** | 278 | 287 | 306 | 345 | 438 | 687 | 1208 | 0.022 | 3.72 |
| sky130_fd_sc_hd__xnor2_1 | 206 | 218 | 247 | 308 | 434 | 696 | 1240 | 3.128 | 4.45 |

| ff | 0.5 fF | 1.1 fF | 2.6 fF | 6.0 fF | 13.7 fF | 31.5 fF | 72.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2s_1** | 140 | 144 | 154 | 198 | 304 | 545 | 1095 | 0.032 | 3.87 |
| sky130_fd_sc_hd__xnor2_1 | 107 | 114 | 130 | 165 | 246 | 430 | 851 | 0.008 | 4.55 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 3: (0.23,4.25) (0.23,4.59) (0.23,4.93) |
| B | 2: (1.15,4.25) (1.61,4.25) |
| Y | 2: (0.23,3.23) (0.23,3.57) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

