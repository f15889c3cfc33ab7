# delab130__fa_4

full adder, mirror carry and sum stages + output inverters, drive 4 (40 transistors, full swing)

Size: 6.90 x 5.44 um (37.54 um2, 15 sites of 0.46 um, double height), 40 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__fa_4.png)

## Function

| output | function |
|---|---|
| COUT | `(A & B) \| (CIN & (A \| B))` |
| SUM | `A ^ B ^ CIN` |

| A | B | CIN | COUT | SUM |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 |
| 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 |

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
| MNSA1 | nfet_01v8 0.61/0.15 |
| MNSB1 | nfet_01v8 0.61/0.15 |
| MNSC1 | nfet_01v8 0.61/0.15 |
| MNSA3 | nfet_01v8 0.61/0.15 |
| MNSB3 | nfet_01v8 0.61/0.15 |
| MNSC3 | nfet_01v8 0.61/0.15 |
| MNSN | nfet_01v8 0.61/0.15 |
| MPSA1 | pfet_01v8_hvt 0.96/0.15 |
| MPSB1 | pfet_01v8_hvt 0.96/0.15 |
| MPSC1 | pfet_01v8_hvt 0.96/0.15 |
| MPSA3 | pfet_01v8_hvt 0.96/0.15 |
| MPSB3 | pfet_01v8_hvt 0.96/0.15 |
| MPSC3 | pfet_01v8_hvt 0.96/0.15 |
| MPSN | pfet_01v8_hvt 0.96/0.15 |
| MNO1 | nfet_01v8 0.61/0.15 |
| MNO2 | nfet_01v8 0.61/0.15 |
| MNO3 | nfet_01v8 0.61/0.15 |
| MNO4 | nfet_01v8 0.61/0.15 |
| MPO1 | pfet_01v8_hvt 0.96/0.15 |
| MPO2 | pfet_01v8_hvt 0.96/0.15 |
| MPO3 | pfet_01v8_hvt 0.96/0.15 |
| MPO4 | pfet_01v8_hvt 0.96/0.15 |
| MNS1 | nfet_01v8 0.61/0.15 |
| MNS2 | nfet_01v8 0.61/0.15 |
| MNS3 | nfet_01v8 0.61/0.15 |
| MNS4 | nfet_01v8 0.61/0.15 |
| MPS1 | pfet_01v8_hvt 0.96/0.15 |
| MPS2 | pfet_01v8_hvt 0.96/0.15 |
| MPS3 | pfet_01v8_hvt 0.96/0.15 |
| MPS4 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__fa_4 | 1.800 / 0.000 | 578.3 | 361.9 | 65.86 | 63.5 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__fa_4 | 1.800 / 0.000 | 845.3 | 489.7 | 64.42 | 63.3 |
| ss (1.60 V, 100 C) | delab130__fa_4 | 1.600 / 0.000 | 888.1 | 564.0 | 52.04 | 84.6 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__fa_4 | 1.600 / 0.000 | 1347.5 | 794.7 | 50.32 | 72.9 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__fa_4 from its own Liberty at the same points.

| tt | 2.0 fF | 10.7 fF | 24.8 fF | 57.4 fF | 132.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 497 | 551 | 634 | 828 | 1279 | 0.044 | 7.86 |
| delab130__fa_2 | 500 | 539 | 594 | 727 | 1036 | 0.045 | 8.83 |
| **delab130__fa_4** | 611 | 635 | 664 | 727 | 884 | 0.064 | 9.74 |
| sky130_fd_sc_hd__fa_4 | 828 | 863 | 903 | 980 | 1134 | 0.008 | 7.70 |

| ss | 2.0 fF | 10.7 fF | 24.8 fF | 57.4 fF | 132.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 773 | 854 | 974 | 1254 | 1903 | 0.042 | 7.72 |
| delab130__fa_2 | 752 | 809 | 886 | 1068 | 1490 | 0.055 | 8.69 |
| **delab130__fa_4** | 907 | 943 | 987 | 1076 | 1290 | 0.085 | 9.59 |
| sky130_fd_sc_hd__fa_4 | 1624 | 1688 | 1765 | 1886 | 2141 | 13.542 | 7.59 |

| ff | 2.0 fF | 10.7 fF | 24.8 fF | 57.4 fF | 132.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 355 | 395 | 459 | 610 | 958 | 0.066 | 7.96 |
| delab130__fa_2 | 372 | 404 | 453 | 573 | 852 | 0.072 | 8.93 |
| **delab130__fa_4** | 466 | 485 | 509 | 564 | 706 | 0.108 | 9.84 |
| sky130_fd_sc_hd__fa_4 | 513 | 536 | 563 | 617 | 731 | 0.033 | 7.85 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (1.15,1.19) (1.61,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| COUT | 3: (2.99,1.19) (3.45,1.19) (3.91,1.19) |
| CIN | 2: (2.07,4.25) (2.53,4.25) |
| SUM | 4: (5.29,4.25) (5.75,4.25) (6.21,4.25) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

