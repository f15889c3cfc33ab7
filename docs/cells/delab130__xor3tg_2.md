# delab130__xor3tg_2

3-input XOR, transmission gate + output buffer, drive 2 (18 transistors: method-1 XNOR2, X and C inverters, two TGs, two-inverter buffer)

Size: 6.44 x 5.44 um (35.03 um2, 14 sites of 0.46 um, double height), 18 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xor3tg_2.png)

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

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xor3tg_2 | 1.800 / 0.000 | 439.2 | 274.1 | 43.50 | 289.1 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xor3_2 | 1.800 / 0.000 | 440.4 | 284.5 | 50.58 | 75.3 |
| ss (1.60 V, 100 C) | delab130__xor3tg_2 | 1.600 / 0.000 | 1234.1 | 512.3 | 35.39 | 212.4 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xor3_2 | 1.600 / 0.000 | 745.4 | 466.4 | 40.63 | 103.5 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xor3_2 from its own Liberty at the same points.

| tt | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 301 | 346 | 446 | 668 | 1154 | 0.275 | 8.62 |
| **delab130__xor3tg_2** | 409 | 430 | 461 | 530 | 689 | 0.289 | 10.38 |
| delab130__xor3tg_4 | 431 | 443 | 461 | 498 | 582 | 0.298 | 10.38 |
| sky130_fd_sc_hd__xor3_2 | 414 | 448 | 486 | 542 | 672 | 0.016 | 5.28 |

| ss | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 956 | 1062 | 1327 | 1925 | 3178 | 0.192 | 8.79 |
| **delab130__xor3tg_2** | 1167 | 1196 | 1239 | 1333 | 1550 | 0.212 | 10.46 |
| delab130__xor3tg_4 | 1202 | 1218 | 1244 | 1295 | 1409 | 0.224 | 10.47 |
| sky130_fd_sc_hd__xor3_2 | 842 | 903 | 961 | 1061 | 1240 | 20.582 | 5.37 |

| ff | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__xor3tg_1 | 203 | 223 | 253 | 365 | 698 | 0.429 | 8.46 |
| **delab130__xor3tg_2** | 271 | 289 | 317 | 379 | 522 | 0.455 | 10.26 |
| delab130__xor3tg_4 | 301 | 309 | 320 | 345 | 419 | 0.472 | 10.26 |
| sky130_fd_sc_hd__xor3_2 | 256 | 276 | 301 | 350 | 456 | 0.033 | 5.29 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 3: (0.69,0.51) (0.69,0.85) (0.69,1.19) |
| B | 3: (2.99,0.51) (2.99,0.85) (2.99,1.19) |
| C | 3: (3.45,4.25) (3.45,4.59) (3.45,4.93) |
| Y | 2: (5.29,1.87) (5.29,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

