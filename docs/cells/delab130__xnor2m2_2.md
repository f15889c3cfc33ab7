# delab130__xnor2m2_2

2-input XNOR, method 2, drive 2 (16 transistors: transmission gates + two-inverter output buffer, full swing)

Size: 3.68 x 5.44 um (20.02 um2, 8 sites of 0.46 um, double height), 16 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xnor2m2_2.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__xnor2_2, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 16.27 um2 | 20.02 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 1.453 | MISS |
| EDP over the kit's, ss | 0.8 | 1.514 | MISS |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__xnor2m2_2.svg)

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
| MNI1 | nfet_01v8 0.61/0.15 |
| MPI1 | pfet_01v8_hvt 0.90/0.15 |
| MNO1 | nfet_01v8 0.61/0.15 |
| MNO2 | nfet_01v8 0.61/0.15 |
| MPO1 | pfet_01v8_hvt 0.90/0.15 |
| MPO2 | pfet_01v8_hvt 0.90/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xnor2m2_2 | 1.800 / 0.000 | 220.3 | 176.5 | 45.46 | 45.2 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xnor2_2 | 1.800 / 0.000 | 149.7 | 113.0 | 46.05 | 33.8 |
| ss (1.60 V, 100 C) | delab130__xnor2m2_2 | 1.600 / 0.000 | 334.4 | 280.0 | 36.49 | 49.2 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xnor2_2 | 1.600 / 0.000 | 218.0 | 172.1 | 36.98 | 44.4 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xnor2_2 from its own Liberty at the same points.

| tt | 0.5 fF | 1.4 fF | 3.8 fF | 10.6 fF | 29.5 fF | 81.8 fF | 226.7 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xnor2m2_1 | 118 | 132 | 171 | 275 | 562 | - | - | 0.031 | 8.82 |
| **delab130__xnor2m2_2** | 239 | 244 | 256 | 288 | 373 | 607 | 1251 | 0.045 | 10.89 |
| sky130_fd_sc_hd__xnor2_2 | 147 | 152 | 173 | 230 | 388 | 819 | - | 0.008 | 8.68 |

| ss | 0.5 fF | 1.3 fF | 3.5 fF | 9.2 fF | 24.2 fF | 63.9 fF | 168.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xnor2m2_1 | 157 | 175 | - | - | - | - | - | 0.030 | 8.48 |
| **delab130__xnor2m2_2** | 344 | 351 | 366 | 404 | 497 | 740 | 1377 | 0.049 | 10.47 |
| sky130_fd_sc_hd__xnor2_2 | 227 | 233 | 250 | 328 | 530 | 1057 | 2444 | 9.459 | 8.75 |

| ff | 0.5 fF | 1.4 fF | 4.0 fF | 11.4 fF | 32.1 fF | 91.0 fF | 257.7 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xnor2m2_1 | 98 | 111 | 144 | 236 | 495 | - | - | 0.047 | 9.12 |
| **delab130__xnor2m2_2** | 186 | 190 | 201 | 231 | 313 | 543 | 1192 | 0.072 | 11.21 |
| sky130_fd_sc_hd__xnor2_2 | 113 | 117 | 133 | 179 | 305 | 659 | - | 0.025 | 8.62 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 3: (0.69,4.25) (1.15,4.25) (1.61,4.25) |
| B | 2: (2.53,3.91) (2.53,4.25) |
| Y | 2: (2.53,1.87) (2.53,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

