# delab130__xor3tg_1

3-input XOR, transmission gate (12 transistors: method-1 XNOR2, X and C inverters, two TGs)

Size: 4.60 x 5.44 um (25.02 um2, 10 sites of 0.46 um, double height), 12 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xor3tg_1.png)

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

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xor3tg_1 | 1.799 / 0.001 | 355.0 | 178.9 | 23.95 | 275.1 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xor3_1 | 1.800 / 0.000 | 428.9 | 280.8 | 45.65 | 70.6 |
| ss (1.60 V, 100 C) | delab130__xor3tg_1 | 1.598 / 0.003 | 1098.3 | 362.0 | 19.82 | 192.5 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xor3_1 | 1.600 / 0.000 | 715.0 | 452.7 | 36.87 | 99.5 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xor3_1 from its own Liberty at the same points.

| tt | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__xor3tg_1** | 296 | 321 | 354 | 484 | 727 | 0.275 | 8.62 |
| delab130__xor3tg_2 | 407 | 417 | 434 | 469 | 549 | 0.289 | 10.38 |
| delab130__xor3tg_4 | 430 | 436 | 445 | 466 | 508 | 0.298 | 10.38 |
| sky130_fd_sc_hd__xor3_1 | 385 | 412 | 442 | 493 | 624 | 0.015 | 5.28 |

| ss | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__xor3tg_1** | 941 | 1005 | 1080 | 1448 | 2075 | 0.192 | 8.79 |
| delab130__xor3tg_2 | 1164 | 1178 | 1201 | 1250 | 1359 | 0.212 | 10.46 |
| delab130__xor3tg_4 | 1200 | 1208 | 1221 | 1250 | 1309 | 0.224 | 10.47 |
| sky130_fd_sc_hd__xor3_1 | 769 | 814 | 867 | 963 | 1125 | 19.504 | 5.37 |

| ff | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__xor3tg_1** | 200 | 211 | 227 | 261 | 405 | 0.429 | 8.46 |
| delab130__xor3tg_2 | 269 | 278 | 293 | 324 | 396 | 0.455 | 10.26 |
| delab130__xor3tg_4 | 300 | 304 | 310 | 323 | 354 | 0.472 | 10.26 |
| sky130_fd_sc_hd__xor3_1 | 243 | 260 | 282 | 328 | 428 | 0.029 | 5.29 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 3: (0.69,0.51) (0.69,0.85) (0.69,1.19) |
| B | 3: (2.99,0.51) (2.99,0.85) (2.99,1.19) |
| C | 3: (3.45,4.25) (3.45,4.59) (3.45,4.93) |
| Y | 2: (3.91,3.23) (3.91,3.57) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

