# delab130__xor3tg_2

3-input XOR, transmission gate + output buffer, drive 2 (18 transistors: method-1 XNOR2, X and C inverters, two TGs, two-inverter buffer)

Size: 6.44 x 5.44 um (35.03 um2, 14 sites of 0.46 um, double height), 18 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xor3tg_2.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__xor3_2, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 25.02 um2 | 35.03 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.903 | MISS |
| EDP over the kit's, ss | 0.8 | 1.514 | MISS |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__xor3tg_2.svg)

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
| MPO1 | pfet_01v8_hvt 0.96/0.15 |
| MPO2 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xor3tg_2 | 1.800 / 0.000 | 436.9 | 271.2 | 52.15 | 289.2 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xor3_2 | 1.800 / 0.000 | 436.6 | 280.7 | 57.77 | 75.3 |
| ss (1.60 V, 100 C) | delab130__xor3tg_2 | 1.600 / 0.000 | 1230.4 | 507.9 | 42.41 | 212.4 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xor3_2 | 1.600 / 0.000 | 740.1 | 460.8 | 46.56 | 103.5 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xor3_2 from its own Liberty at the same points.

| tt | 0.5 fF | 1.4 fF | 3.9 fF | 10.9 fF | 30.6 fF | 85.6 fF | 239.6 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 299 | 308 | - | - | - | - | - | 0.045 | 10.15 |
| **delab130__xor3tg_2** | 404 | 409 | 421 | 452 | 536 | 768 | 1414 | 0.289 | 9.53 |
| delab130__xor3tg_4 | 426 | 429 | 436 | 454 | 500 | 621 | 956 | 0.298 | 9.53 |
| sky130_fd_sc_hd__xor3_2 | 409 | 419 | 440 | 479 | 549 | 743 | 1306 | 0.016 | 5.28 |

| ss | 0.5 fF | 1.3 fF | 3.6 fF | 9.5 fF | 25.2 fF | 67.2 fF | 179.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 446 | 459 | - | - | - | - | - | 0.046 | 9.85 |
| **delab130__xor3tg_2** | 1158 | 1165 | 1181 | 1217 | 1309 | 1551 | 2191 | 0.212 | 9.62 |
| delab130__xor3tg_4 | 1193 | 1197 | 1207 | 1229 | 1280 | 1407 | 1738 | 0.224 | 9.62 |
| sky130_fd_sc_hd__xor3_2 | 833 | 848 | 879 | 937 | 1043 | 1242 | 1807 | 20.582 | 5.37 |

| ff | 0.5 fF | 1.4 fF | 4.1 fF | 11.5 fF | 32.8 fF | 93.4 fF | 266.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 225 | 232 | - | - | - | - | - | 0.067 | 10.42 |
| **delab130__xor3tg_2** | 267 | 271 | 282 | 311 | 392 | 622 | 1273 | 0.455 | 10.56 |
| delab130__xor3tg_4 | 296 | 299 | 305 | 317 | 351 | 470 | 806 | 0.472 | 9.41 |
| sky130_fd_sc_hd__xor3_2 | 253 | 258 | 271 | 298 | 362 | 530 | 1001 | 0.033 | 5.29 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 3: (0.69,0.51) (0.69,0.85) (0.69,1.19) |
| B | 3: (2.99,0.51) (2.99,0.85) (2.99,1.19) |
| C | 3: (3.45,4.25) (3.45,4.59) (3.45,4.93) |
| Y | 2: (5.29,1.87) (5.29,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

