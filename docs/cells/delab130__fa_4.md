# delab130__fa_4

full adder, mirror carry and sum stages + output inverters, drive 4 (40 transistors, full swing)

Size: 6.90 x 5.44 um (37.54 um2, 15 sites of 0.46 um, double height), 40 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__fa_4.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__fa_4, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 27.53 um2 | 37.54 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.701 | ok |
| EDP over the kit's, ss | 0.8 | 0.684 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__fa_4.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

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

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__fa_4 | 1.800 / 0.000 | 574.1 | 356.5 | 77.43 | 63.5 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__fa_4 | 1.800 / 0.000 | 839.3 | 481.9 | 75.55 | 63.3 |
| ss (1.60 V, 100 C) | delab130__fa_4 | 1.600 / 0.000 | 881.5 | 556.0 | 61.39 | 84.6 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__fa_4 | 1.600 / 0.000 | 1337.5 | 782.3 | 59.18 | 72.9 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__fa_4 from its own Liberty at the same points.

| tt | 0.5 fF | 1.6 fF | 4.8 fF | 15.1 fF | 46.8 fF | 145.7 fF | 453.4 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 482 | 491 | 513 | 574 | 764 | 1363 | - | 0.044 | 6.44 |
| delab130__fa_2 | 489 | 496 | 512 | 554 | 682 | 1090 | - | 0.045 | 7.48 |
| **delab130__fa_4** | 602 | 606 | 617 | 642 | 704 | 910 | 1571 | 0.064 | 8.46 |
| sky130_fd_sc_hd__fa_4 | 819 | 826 | 843 | 879 | 957 | 1161 | 1773 | 0.008 | 7.70 |

| ss | 0.5 fF | 1.5 fF | 4.4 fF | 13.0 fF | 38.5 fF | 114.0 fF | 337.8 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 749 | 763 | 794 | 870 | 1089 | 1743 | - | 0.042 | 6.30 |
| delab130__fa_2 | 734 | 744 | 766 | 819 | 960 | 1384 | - | 0.055 | 7.33 |
| **delab130__fa_4** | 894 | 900 | 914 | 948 | 1022 | 1233 | 1883 | 0.085 | 8.31 |
| sky130_fd_sc_hd__fa_4 | 1607 | 1619 | 1645 | 1701 | 1816 | 2081 | 2794 | 13.542 | 7.59 |

| ff | 0.5 fF | 1.6 fF | 5.0 fF | 15.9 fF | 50.3 fF | 159.2 fF | 504.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 344 | 351 | 368 | 417 | 576 | - | - | 0.066 | 6.56 |
| delab130__fa_2 | 362 | 368 | 382 | 420 | 545 | 951 | - | 0.072 | 7.60 |
| **delab130__fa_4** | 459 | 462 | 471 | 492 | 550 | 754 | 1421 | 0.108 | 8.58 |
| sky130_fd_sc_hd__fa_4 | 508 | 512 | 522 | 547 | 605 | 770 | 1285 | 0.033 | 7.85 |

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

