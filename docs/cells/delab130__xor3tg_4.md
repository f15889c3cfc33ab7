# delab130__xor3tg_4

3-input XOR, transmission gate + output buffer, drive 4 (22 transistors: method-1 XNOR2, X and C inverters, two TGs, two-inverter buffer)

Size: 7.36 x 5.44 um (40.04 um2, 16 sites of 0.46 um, double height), 22 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xor3tg_4.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__xor3_4, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 27.53 um2 | 40.04 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.829 | MISS |
| EDP over the kit's, ss | 0.8 | 1.365 | MISS |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__xor3tg_4.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

## Function

| output | function |
|---|---|
| Y | `A ^ B ^ C` |

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MP1 | pfet_01v8_hvt 0.96/0.15 |
| MP2 | pfet_01v8_hvt 0.96/0.15 |
| MN1 | nfet_01v8 0.61/0.15 |
| MN2 | nfet_01v8 0.61/0.15 |
| MP5 | pfet_01v8_hvt 0.64/0.15 |
| MN5 | nfet_01v8 0.42/0.15 |
| MP6 | pfet_01v8_hvt 0.96/0.15 |
| MN6 | nfet_01v8 0.61/0.15 |
| MN3 | nfet_01v8 0.61/0.15 |
| MP4 | pfet_01v8_hvt 0.96/0.15 |
| MN4 | nfet_01v8 0.61/0.15 |
| MP3 | pfet_01v8_hvt 0.96/0.15 |
| MNI1 | nfet_01v8 0.61/0.15 |
| MPI1 | pfet_01v8_hvt 0.96/0.15 |
| MNO1 | nfet_01v8 0.61/0.15 |
| MNO2 | nfet_01v8 0.61/0.15 |
| MNO3 | nfet_01v8 0.61/0.15 |
| MNO4 | nfet_01v8 0.61/0.15 |
| MPO1 | pfet_01v8_hvt 0.96/0.15 |
| MPO2 | pfet_01v8_hvt 0.96/0.15 |
| MPO3 | pfet_01v8_hvt 0.96/0.15 |
| MPO4 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xor3tg_4 | 1.800 / 0.000 | 452.0 | 296.9 | 62.84 | 298.5 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xor3_4 | 1.800 / 0.000 | 493.5 | 323.4 | 69.39 | 84.8 |
| ss (1.60 V, 100 C) | delab130__xor3tg_4 | 1.600 / 0.000 | 1255.6 | 548.0 | 50.84 | 224.5 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xor3_4 | 1.600 / 0.000 | 846.3 | 538.3 | 55.26 | 115.2 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xor3_4 from its own Liberty at the same points.

| tt | 0.5 fF | 1.6 fF | 4.9 fF | 15.2 fF | 47.5 fF | 148.4 fF | 463.3 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 299 | 310 | - | - | - | - | - | 0.045 | 10.15 |
| delab130__xor3tg_2 | 404 | 409 | 425 | 471 | 607 | 1031 | - | 0.289 | 9.53 |
| **delab130__xor3tg_4** | 426 | 429 | 439 | 465 | 538 | 758 | 1441 | 0.298 | 9.53 |
| sky130_fd_sc_hd__xor3_4 | 478 | 486 | 506 | 548 | 628 | 813 | 1463 | 0.017 | 5.28 |

| ss | 0.5 fF | 1.5 fF | 4.4 fF | 13.2 fF | 39.3 fF | 116.9 fF | 348.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 446 | 461 | - | - | - | - | - | 0.046 | 9.85 |
| delab130__xor3tg_2 | 1158 | 1166 | 1186 | 1239 | 1390 | 1835 | - | 0.212 | 9.62 |
| **delab130__xor3tg_4** | 1193 | 1198 | 1211 | 1242 | 1324 | 1554 | 2235 | 0.224 | 9.62 |
| sky130_fd_sc_hd__xor3_4 | 993 | 1007 | 1038 | 1100 | 1218 | 1441 | 2050 | 22.595 | 5.36 |

| ff | 0.5 fF | 1.6 fF | 5.1 fF | 16.1 fF | 51.0 fF | 162.2 fF | 515.6 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 225 | 233 | - | - | - | - | - | 0.067 | 10.42 |
| delab130__xor3tg_2 | 267 | 272 | 286 | 329 | 461 | 881 | - | 0.455 | 10.56 |
| **delab130__xor3tg_4** | 296 | 299 | 307 | 324 | 387 | 604 | 1291 | 0.472 | 9.41 |
| sky130_fd_sc_hd__xor3_4 | 282 | 286 | 297 | 324 | 389 | 567 | 1116 | 0.039 | 5.29 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 3: (0.69,0.51) (0.69,0.85) (0.69,1.19) |
| B | 3: (2.99,0.51) (2.99,0.85) (2.99,1.19) |
| C | 3: (3.45,4.25) (3.45,4.59) (3.45,4.93) |
| Y | 2: (5.29,1.87) (5.29,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

