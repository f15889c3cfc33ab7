# delab130__majm_2

majority carry, mirror stage + output inverter, drive 2 (14 transistors: 10 + a two-finger inverter, full swing)

Size: 5.06 x 5.44 um (27.53 um2, 11 sites of 0.46 um, double height), 14 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__majm_2.png)

## Function

| output | function |
|---|---|
| COUT | `(A & B) \| (C & (A \| B))` |

| A | B | C | COUT |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 |
| 0 | 1 | 0 | 0 |
| 1 | 1 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 1 | 1 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNA1 | nfet_01v8 0.52/0.15 |
| MNB1 | nfet_01v8 0.52/0.15 |
| MNA2 | nfet_01v8 0.52/0.15 |
| MNB2 | nfet_01v8 0.52/0.15 |
| MNC | nfet_01v8 0.52/0.15 |
| MPA1 | pfet_01v8_hvt 0.80/0.15 |
| MPB1 | pfet_01v8_hvt 0.80/0.15 |
| MPA2 | pfet_01v8_hvt 0.80/0.15 |
| MPB2 | pfet_01v8_hvt 0.80/0.15 |
| MPC | pfet_01v8_hvt 0.80/0.15 |
| MNO1 | nfet_01v8 0.61/0.15 |
| MNO2 | nfet_01v8 0.61/0.15 |
| MPO1 | pfet_01v8_hvt 0.96/0.15 |
| MPO2 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__majm_2 | 1.800 / 0.000 | 257.1 | 192.4 | 14.59 | 21.0 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__maj3_2 | 1.800 / 0.000 | 343.7 | 248.3 | 15.36 | 25.8 |
| ss (1.60 V, 100 C) | delab130__majm_2 | 1.600 / 0.000 | 393.2 | 301.4 | 11.59 | 24.8 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__maj3_2 | 1.600 / 0.000 | 532.7 | 401.9 | 12.14 | 27.5 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__maj3_2 from its own Liberty at the same points.

| tt | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 279 | 309 | 341 | 398 | 577 | 0.021 | 4.58 |
| **delab130__majm_2** | 281 | 305 | 331 | 375 | 455 | 0.021 | 5.24 |
| delab130__majm_4 | 339 | 353 | 373 | 406 | 460 | 0.030 | 5.86 |
| sky130_fd_sc_hd__maj3_2 | 314 | 340 | 370 | 414 | 492 | 0.003 | 3.72 |

| ss | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 419 | 465 | 515 | 605 | 858 | 0.019 | 4.49 |
| **delab130__majm_2** | 410 | 444 | 482 | 548 | 667 | 0.025 | 5.15 |
| delab130__majm_4 | 494 | 514 | 543 | 591 | 670 | 0.039 | 5.77 |
| sky130_fd_sc_hd__maj3_2 | 611 | 669 | 727 | 824 | 994 | 4.811 | 3.68 |

| ff | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 202 | 224 | 248 | 288 | 436 | 0.032 | 4.64 |
| **delab130__majm_2** | 212 | 229 | 249 | 282 | 373 | 0.035 | 5.30 |
| delab130__majm_4 | 264 | 274 | 289 | 315 | 356 | 0.053 | 5.93 |
| sky130_fd_sc_hd__maj3_2 | 200 | 217 | 238 | 271 | 331 | 0.015 | 3.78 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (1.15,1.19) (1.61,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| C | 2: (2.99,1.19) (3.45,1.19) |
| COUT | 4: (3.91,0.85) (3.91,1.19) (3.91,1.53) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

