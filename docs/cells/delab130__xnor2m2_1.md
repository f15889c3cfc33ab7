# delab130__xnor2m2_1

2-input XNOR, method 2 (10 transistors, transmission gates, full swing)

Size: 2.76 x 5.44 um (15.01 um2, 6 sites of 0.46 um, double height), 10 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xnor2m2_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__xnor2_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 8.76 um2 | 15.01 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.777 | ok |
| EDP over the kit's, ss | 0.8 | 0.775 | ok |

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
| MP1 | pfet_01v8_hvt 1.05/0.15 |
| MP2 | pfet_01v8_hvt 1.05/0.15 |
| MP3 | pfet_01v8_hvt 0.42/0.15 |
| MP4 | pfet_01v8_hvt 0.42/0.15 |
| MN1 | nfet_01v8 0.42/0.15 |
| MN2 | nfet_01v8 0.42/0.15 |
| MP5 | pfet_01v8_hvt 0.42/0.15 |
| MN3 | nfet_01v8 0.42/0.15 |
| MP6 | pfet_01v8_hvt 0.42/0.15 |
| MN4 | nfet_01v8 0.42/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xnor2m2_1 | 1.800 / 0.000 | 146.6 | 83.8 | 26.86 | 31.1 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xnor2_1 | 1.800 / 0.000 | 175.2 | 127.5 | 28.93 | 16.8 |
| ss (1.60 V, 100 C) | delab130__xnor2m2_1 | 1.600 / 0.000 | 213.5 | 135.2 | 21.67 | 29.5 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xnor2_1 | 1.600 / 0.000 | 256.5 | 193.7 | 23.27 | 21.9 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xnor2_1 from its own Liberty at the same points.

| tt | 0.5 fF | 1.0 fF | 2.2 fF | 4.6 fF | 9.7 fF | 20.3 fF | 42.6 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2m2_1** | 118 | 127 | 145 | 183 | 261 | 423 | 761 | 0.031 | 8.82 |
| delab130__xnor2m2_2 | 239 | 242 | 248 | 260 | 284 | 332 | 432 | 0.045 | 10.89 |
| sky130_fd_sc_hd__xnor2_1 | 140 | 148 | 166 | 203 | 279 | 438 | 769 | 0.002 | 4.56 |

| ss | 0.5 fF | 0.6 fF | 0.8 fF | 1.0 fF | 1.3 fF | 1.6 fF | 2.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2m2_1** | 157 | 160 | 163 | 168 | 174 | 181 | 190 | 0.030 | 8.48 |
| delab130__xnor2m2_2 | 344 | 345 | 346 | 348 | 350 | 353 | 356 | 0.049 | 10.47 |
| sky130_fd_sc_hd__xnor2_1 | 206 | 208 | 211 | 216 | 223 | 232 | 242 | 3.128 | 4.45 |

| ff | 0.5 fF | 1.1 fF | 2.5 fF | 5.6 fF | 12.6 fF | 28.3 fF | 63.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xnor2m2_1** | 98 | 107 | 125 | 165 | 253 | 448 | 885 | 0.047 | 9.12 |
| delab130__xnor2m2_2 | 186 | 189 | 195 | 208 | 236 | 298 | 435 | 0.072 | 11.21 |
| sky130_fd_sc_hd__xnor2_1 | 107 | 114 | 129 | 162 | 235 | 397 | 762 | 0.008 | 4.55 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 3: (0.69,4.25) (1.15,4.25) (1.61,4.25) |
| B | 2: (2.53,3.91) (2.53,4.25) |
| Y | 2: (1.15,3.23) (1.15,3.57) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

