# delab130__xnor2m2_1

2-input XNOR, method 2 (10 transistors, transmission gates, full swing)

Size: 3.22 x 5.44 um (17.52 um2, 7 sites of 0.46 um, double height), 10 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xnor2m2_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__xnor2_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 8.76 um2 | 17.52 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 1.129 | MISS |
| EDP over the kit's, ss | 0.8 | 1.142 | MISS |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__xnor2m2_1.svg)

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
| MP3 | pfet_01v8_hvt 0.96/0.15 |
| MP4 | pfet_01v8_hvt 0.96/0.15 |
| MN1 | nfet_01v8 0.61/0.15 |
| MN2 | nfet_01v8 0.61/0.15 |
| MP5 | pfet_01v8_hvt 0.65/0.15 |
| MN3 | nfet_01v8 0.42/0.15 |
| MP6 | pfet_01v8_hvt 0.65/0.15 |
| MN4 | nfet_01v8 0.42/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xnor2m2_1 | 1.800 / 0.000 | 180.3 | 87.1 | 31.73 | 28.4 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xnor2_1 | 1.800 / 0.000 | 175.2 | 127.5 | 28.93 | 16.8 |
| ss (1.60 V, 100 C) | delab130__xnor2m2_1 | 1.600 / 0.000 | 265.0 | 134.7 | 25.73 | 36.6 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xnor2_1 | 1.600 / 0.000 | 256.5 | 193.7 | 23.27 | 21.9 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xnor2_1 from its own Liberty at the same points.

| tt | 0.5 fF | 1.1 fF | 2.5 fF | 5.5 fF | 12.3 fF | 27.3 fF | 60.7 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2m2_1** | 141 | 151 | 175 | 226 | 340 | 590 | 1142 | 0.028 | 13.56 |
| delab130__xnor2m2_2 | 281 | 284 | 291 | 305 | 335 | 399 | 541 | 0.042 | 15.76 |
| sky130_fd_sc_hd__xnor2_1 | 140 | 149 | 170 | 217 | 318 | 542 | 1037 | 0.002 | 4.56 |

| ss | 0.5 fF | 1.0 fF | 2.2 fF | 4.6 fF | 9.6 fF | 20.2 fF | 42.4 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2m2_1** | 190 | 204 | 232 | 291 | 413 | 666 | 1192 | 0.037 | 13.08 |
| delab130__xnor2m2_2 | 411 | 415 | 424 | 440 | 471 | 533 | 661 | 0.057 | 15.20 |
| sky130_fd_sc_hd__xnor2_1 | 206 | 218 | 247 | 308 | 435 | 697 | 1243 | 3.128 | 4.45 |

| ff | 0.5 fF | 1.1 fF | 2.6 fF | 6.0 fF | 13.8 fF | 31.7 fF | 72.7 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2m2_1** | 116 | 126 | 146 | 194 | 301 | 546 | 1103 | 0.046 | 13.64 |
| delab130__xnor2m2_2 | 216 | 220 | 226 | 240 | 270 | 338 | 494 | 0.071 | 15.87 |
| sky130_fd_sc_hd__xnor2_1 | 107 | 114 | 130 | 166 | 247 | 432 | 857 | 0.008 | 4.55 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (0.23,4.25) (0.69,4.25) |
| B | 2: (1.61,4.25) (2.07,4.25) |
| Y | 2: (0.23,3.23) (0.23,3.57) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

