# delab130__xor3tg_4

3-input XOR, transmission gate + output buffer, drive 4 (22 transistors: method-1 XNOR2, X and C inverters, two TGs, two-inverter buffer)

Size: 7.36 x 5.44 um (40.04 um2, 16 sites of 0.46 um, double height), 22 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xor3tg_4.png)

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

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xor3tg_4 | 1.800 / 0.000 | 454.8 | 300.5 | 55.01 | 298.5 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xor3_4 | 1.800 / 0.000 | 498.1 | 327.8 | 62.57 | 84.7 |
| ss (1.60 V, 100 C) | delab130__xor3tg_4 | 1.600 / 0.000 | 1260.1 | 553.4 | 44.48 | 224.5 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xor3_4 | 1.600 / 0.000 | 852.9 | 544.8 | 49.65 | 115.2 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xor3_4 from its own Liberty at the same points.

| tt | 2.0 fF | 10.7 fF | 24.8 fF | 57.4 fF | 132.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 313 | 415 | 618 | 1038 | 2010 | 0.275 | 8.62 |
| delab130__xor3tg_2 | 414 | 454 | 514 | 651 | 969 | 0.289 | 10.38 |
| **delab130__xor3tg_4** | 434 | 457 | 490 | 562 | 726 | 0.298 | 10.38 |
| sky130_fd_sc_hd__xor3_4 | 488 | 530 | 573 | 646 | 779 | 0.017 | 5.28 |

| ss | 2.0 fF | 10.7 fF | 24.8 fF | 57.4 fF | 132.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 985 | 1222 | 1795 | 2878 | 5385 | 0.192 | 8.79 |
| delab130__xor3tg_2 | 1174 | 1228 | 1311 | 1498 | 1931 | 0.212 | 10.46 |
| **delab130__xor3tg_4** | 1206 | 1238 | 1283 | 1382 | 1605 | 0.224 | 10.47 |
| sky130_fd_sc_hd__xor3_4 | 1013 | 1085 | 1168 | 1280 | 1474 | 22.595 | 5.36 |

| ff | 2.0 fF | 10.7 fF | 24.8 fF | 57.4 fF | 132.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 208 | 246 | 330 | 618 | 1285 | 0.429 | 8.46 |
| delab130__xor3tg_2 | 276 | 310 | 364 | 488 | 773 | 0.455 | 10.26 |
| **delab130__xor3tg_4** | 303 | 318 | 337 | 402 | 549 | 0.472 | 10.26 |
| sky130_fd_sc_hd__xor3_4 | 287 | 311 | 341 | 400 | 520 | 0.039 | 5.29 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 3: (0.69,0.51) (0.69,0.85) (0.69,1.19) |
| B | 3: (2.99,0.51) (2.99,0.85) (2.99,1.19) |
| C | 3: (3.45,4.25) (3.45,4.59) (3.45,4.93) |
| Y | 2: (5.29,1.87) (5.29,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

