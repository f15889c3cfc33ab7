# delab130__fa_2

full adder, mirror carry and sum stages + output inverters, drive 2 (32 devices: the 28-transistor mirror adder with two-finger output inverters, full swing)

Size: 5.98 x 5.44 um (32.53 um2, 13 sites of 0.46 um, double height), 32 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__fa_2.png)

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
| MNSA1 | nfet_01v8 0.52/0.15 |
| MNSB1 | nfet_01v8 0.52/0.15 |
| MNSC1 | nfet_01v8 0.52/0.15 |
| MNSA3 | nfet_01v8 0.52/0.15 |
| MNSB3 | nfet_01v8 0.52/0.15 |
| MNSC3 | nfet_01v8 0.52/0.15 |
| MNSN | nfet_01v8 0.52/0.15 |
| MPSA1 | pfet_01v8_hvt 0.80/0.15 |
| MPSB1 | pfet_01v8_hvt 0.80/0.15 |
| MPSC1 | pfet_01v8_hvt 0.80/0.15 |
| MPSA3 | pfet_01v8_hvt 0.80/0.15 |
| MPSB3 | pfet_01v8_hvt 0.80/0.15 |
| MPSC3 | pfet_01v8_hvt 0.80/0.15 |
| MPSN | pfet_01v8_hvt 0.80/0.15 |
| MNO1 | nfet_01v8 0.61/0.15 |
| MNO2 | nfet_01v8 0.61/0.15 |
| MPO1 | pfet_01v8_hvt 0.96/0.15 |
| MPO2 | pfet_01v8_hvt 0.96/0.15 |
| MNS1 | nfet_01v8 0.61/0.15 |
| MNS2 | nfet_01v8 0.61/0.15 |
| MPS1 | pfet_01v8_hvt 0.96/0.15 |
| MPS2 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__fa_2 | 1.800 / 0.000 | 473.5 | 308.2 | 45.74 | 44.6 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__fa_2 | 1.800 / 0.000 | 606.7 | 364.1 | 44.28 | 44.5 |
| ss (1.60 V, 100 C) | delab130__fa_2 | 1.600 / 0.000 | 741.4 | 485.2 | 36.33 | 54.8 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__fa_2 | 1.600 / 0.000 | 971.9 | 591.0 | 35.04 | 48.8 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__fa_2 from its own Liberty at the same points.

| tt | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 490 | 519 | 560 | 657 | 882 | 0.044 | 7.86 |
| **delab130__fa_2** | 495 | 517 | 546 | 610 | 764 | 0.045 | 8.83 |
| delab130__fa_4 | 609 | 620 | 638 | 671 | 746 | 0.064 | 9.74 |
| sky130_fd_sc_hd__fa_2 | 563 | 591 | 625 | 687 | 825 | 0.006 | 7.70 |

| ss | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 761 | 807 | 868 | 1008 | 1332 | 0.042 | 7.72 |
| **delab130__fa_2** | 744 | 777 | 819 | 908 | 1119 | 0.055 | 8.69 |
| delab130__fa_4 | 903 | 921 | 948 | 998 | 1102 | 0.085 | 9.59 |
| sky130_fd_sc_hd__fa_2 | 1087 | 1140 | 1194 | 1301 | 1523 | 10.328 | 7.58 |

| ff | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 350 | 371 | 402 | 477 | 651 | 0.066 | 7.96 |
| **delab130__fa_2** | 368 | 385 | 410 | 467 | 606 | 0.072 | 8.93 |
| delab130__fa_4 | 464 | 473 | 488 | 515 | 581 | 0.108 | 9.84 |
| sky130_fd_sc_hd__fa_2 | 355 | 373 | 395 | 441 | 543 | 0.018 | 7.85 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (1.15,1.19) (1.61,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| COUT | 3: (2.99,1.19) (3.45,1.19) (3.91,1.19) |
| CIN | 2: (2.07,4.25) (2.53,4.25) |
| SUM | 2: (5.29,4.25) (5.75,4.25) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

