# delab130__majm_4

majority carry, mirror stage + output inverter, drive 4 (18 transistors: 10 + a four-finger inverter, full swing)

Size: 5.98 x 5.44 um (32.53 um2, 13 sites of 0.46 um, double height), 18 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__majm_4.png)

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
| MNA1 | nfet_01v8 0.61/0.15 |
| MNB1 | nfet_01v8 0.61/0.15 |
| MNA2 | nfet_01v8 0.61/0.15 |
| MNB2 | nfet_01v8 0.61/0.15 |
| MNC | nfet_01v8 0.61/0.15 |
| MPA1 | pfet_01v8_hvt 0.96/0.15 |
| MPB1 | pfet_01v8_hvt 0.96/0.15 |
| MPA2 | pfet_01v8_hvt 0.96/0.15 |
| MPB2 | pfet_01v8_hvt 0.96/0.15 |
| MPC | pfet_01v8_hvt 0.96/0.15 |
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
| tt (1.80 V, 25 C) | delab130__majm_4 | 1.800 / 0.000 | 307.1 | 224.3 | 21.22 | 30.4 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__maj3_4 | 1.800 / 0.000 | 356.8 | 253.7 | 24.13 | 35.5 |
| ss (1.60 V, 100 C) | delab130__majm_4 | 1.600 / 0.000 | 466.4 | 349.7 | 16.78 | 39.4 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__maj3_4 | 1.600 / 0.000 | 542.8 | 395.5 | 19.09 | 44.3 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__maj3_4 from its own Liberty at the same points.

| tt | 2.0 fF | 10.7 fF | 24.8 fF | 57.4 fF | 132.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 287 | 334 | 385 | 521 | 992 | 0.021 | 4.58 |
| delab130__majm_2 | 286 | 324 | 365 | 436 | 733 | 0.021 | 5.24 |
| **delab130__majm_4** | 342 | 370 | 400 | 450 | 537 | 0.030 | 5.86 |
| sky130_fd_sc_hd__maj3_4 | 351 | 380 | 410 | 463 | 547 | 0.004 | 4.96 |

| ss | 2.0 fF | 10.7 fF | 24.8 fF | 57.4 fF | 132.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 432 | 504 | 585 | 777 | 1453 | 0.019 | 4.49 |
| delab130__majm_2 | 418 | 473 | 532 | 639 | 1029 | 0.025 | 5.15 |
| **delab130__majm_4** | 499 | 538 | 582 | 655 | 783 | 0.039 | 5.77 |
| sky130_fd_sc_hd__maj3_4 | 633 | 687 | 753 | 845 | 1010 | 6.111 | 5.00 |

| ff | 2.0 fF | 10.7 fF | 24.8 fF | 57.4 fF | 132.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 208 | 242 | 279 | 392 | 757 | 0.032 | 4.64 |
| delab130__majm_2 | 216 | 244 | 274 | 338 | 627 | 0.035 | 5.30 |
| **delab130__majm_4** | 266 | 287 | 310 | 349 | 413 | 0.053 | 5.93 |
| sky130_fd_sc_hd__maj3_4 | 229 | 247 | 270 | 310 | 372 | 0.020 | 4.88 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (1.15,1.19) (1.61,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| C | 2: (2.99,1.19) (3.45,1.19) |
| COUT | 4: (3.91,0.85) (3.91,1.19) (3.91,1.53) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

