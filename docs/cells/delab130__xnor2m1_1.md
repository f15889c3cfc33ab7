# delab130__xnor2m1_1

2-input XNOR, method 1 (4 transistors, pass nmos, weak high at AB=11)

Size: 1.38 x 5.44 um (7.51 um2, 3 sites of 0.46 um, double height), 4 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xnor2m1_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__xnor2_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 8.76 um2 | 7.51 um2 | ok |
| EDP over the kit's, tt | 0.8 | 0.442 | ok |
| EDP over the kit's, ss | 0.8 | 0.437 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__xnor2m1_1.svg)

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
| MP1 | pfet_01v8_hvt 0.96/0.15 |
| MP2 | pfet_01v8_hvt 0.96/0.15 |
| MN1 | nfet_01v8 0.61/0.15 |
| MN2 | nfet_01v8 0.61/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xnor2m1_1 | 1.104 / 0.000 | 163.6 | 94.4 | 18.83 | 9.8 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xnor2_1 | 1.800 / 0.000 | 175.2 | 127.5 | 28.93 | 16.8 |
| ss (1.60 V, 100 C) | delab130__xnor2m1_1 | 0.948 / 0.000 | 322.0 | 169.7 | 15.19 | 18.1 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xnor2_1 | 1.600 / 0.000 | 256.5 | 193.7 | 23.27 | 21.9 |

Stated swing: tt {min_high 1.05 max_low 0.10} ss {min_high 0.90 max_low 0.10}.

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xnor2_1 from its own Liberty at the same points.

| tt | 0.5 fF | 0.6 fF | 0.8 fF | 1.0 fF | 1.3 fF | 1.6 fF | 2.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2m1_1** | 126 | 128 | 131 | 135 | 139 | 145 | 152 | 0.010 | 5.04 |
| sky130_fd_sc_hd__xnor2_1 | 140 | 142 | 144 | 148 | 152 | 157 | 163 | 0.002 | 4.56 |

| ss | 0.5 fF | 0.6 fF | 0.8 fF | 1.0 fF | 1.3 fF | 1.6 fF | 2.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2m1_1** | 169 | 172 | 176 | 181 | 188 | 196 | 206 | 0.018 | 5.46 |
| sky130_fd_sc_hd__xnor2_1 | 206 | 208 | 211 | 216 | 223 | 232 | 242 | 3.128 | 4.45 |

| ff | 0.5 fF | 0.6 fF | 0.8 fF | 1.0 fF | 1.3 fF | 1.6 fF | 2.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2m1_1** | 104 | 106 | 109 | 112 | 116 | 120 | 126 | 0.013 | 4.88 |
| sky130_fd_sc_hd__xnor2_1 | 107 | 108 | 110 | 112 | 115 | 119 | 123 | 0.008 | 4.55 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (0.23,4.59) (0.23,4.93) |
| B | 2: (1.15,4.59) (1.15,4.93) |
| Y | 2: (1.15,3.23) (1.15,3.57) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

