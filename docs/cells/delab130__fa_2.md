# delab130__fa_2

full adder, mirror carry and sum stages + output inverters, drive 2 (32 devices: the 28-transistor mirror adder with two-finger output inverters, full swing)

Size: 5.98 x 5.44 um (32.53 um2, 13 sites of 0.46 um, double height), 32 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__fa_2.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__fa_2, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 22.52 um2 | 32.53 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.788 | ok |
| EDP over the kit's, ss | 0.8 | 0.774 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__fa_2.svg)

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

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__fa_2 | 1.800 / 0.000 | 469.8 | 303.7 | 57.05 | 44.6 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__fa_2 | 1.800 / 0.000 | 601.9 | 357.9 | 56.53 | 44.5 |
| ss (1.60 V, 100 C) | delab130__fa_2 | 1.600 / 0.000 | 735.6 | 478.3 | 45.48 | 54.8 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__fa_2 | 1.600 / 0.000 | 964.0 | 581.1 | 44.83 | 48.8 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__fa_2 from its own Liberty at the same points.

| tt | 0.5 fF | 1.4 fF | 3.9 fF | 10.9 fF | 30.3 fF | 84.6 fF | 236.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 482 | 490 | 508 | 549 | 664 | 993 | - | 0.044 | 6.44 |
| **delab130__fa_2** | 489 | 495 | 508 | 538 | 614 | 837 | 1465 | 0.045 | 7.48 |
| delab130__fa_4 | 602 | 606 | 614 | 632 | 672 | 783 | 1104 | 0.064 | 8.46 |
| sky130_fd_sc_hd__fa_2 | 559 | 567 | 583 | 618 | 694 | 890 | 1429 | 0.006 | 7.70 |

| ss | 0.5 fF | 1.3 fF | 3.5 fF | 9.4 fF | 24.9 fF | 66.0 fF | 175.3 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 749 | 761 | 786 | 840 | 971 | 1327 | - | 0.042 | 6.30 |
| **delab130__fa_2** | 734 | 743 | 761 | 799 | 884 | 1113 | 1729 | 0.055 | 7.33 |
| delab130__fa_4 | 894 | 899 | 910 | 934 | 982 | 1099 | 1411 | 0.085 | 8.31 |
| sky130_fd_sc_hd__fa_2 | 1079 | 1092 | 1119 | 1171 | 1278 | 1521 | 2141 | 10.328 | 7.58 |

| ff | 0.5 fF | 1.4 fF | 4.0 fF | 11.4 fF | 32.5 fF | 92.3 fF | 262.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__fa_1 | 344 | 350 | 364 | 397 | 493 | 774 | - | 0.066 | 6.56 |
| **delab130__fa_2** | 362 | 367 | 379 | 405 | 479 | 701 | 1335 | 0.072 | 7.60 |
| delab130__fa_4 | 459 | 462 | 469 | 484 | 520 | 629 | 953 | 0.108 | 8.58 |
| sky130_fd_sc_hd__fa_2 | 352 | 357 | 368 | 392 | 452 | 613 | 1069 | 0.018 | 7.85 |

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

