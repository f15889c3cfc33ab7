# delab130__fa_1

full adder, mirror carry and sum stages + output inverters, drive 1 (32 devices: the 28-transistor mirror adder with two-finger output inverters, full swing)

Size: 5.98 x 5.44 um (32.53 um2, 13 sites of 0.46 um, double height), 32 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__fa_1.png)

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
| MNA1 | nfet_01v8 0.42/0.15 |
| MNB1 | nfet_01v8 0.42/0.15 |
| MNA2 | nfet_01v8 0.42/0.15 |
| MNB2 | nfet_01v8 0.42/0.15 |
| MNC | nfet_01v8 0.42/0.15 |
| MPA1 | pfet_01v8_hvt 0.64/0.15 |
| MPB1 | pfet_01v8_hvt 0.64/0.15 |
| MPA2 | pfet_01v8_hvt 0.64/0.15 |
| MPB2 | pfet_01v8_hvt 0.64/0.15 |
| MPC | pfet_01v8_hvt 0.64/0.15 |
| MNSA1 | nfet_01v8 0.42/0.15 |
| MNSB1 | nfet_01v8 0.42/0.15 |
| MNSC1 | nfet_01v8 0.42/0.15 |
| MNSA3 | nfet_01v8 0.42/0.15 |
| MNSB3 | nfet_01v8 0.42/0.15 |
| MNSC3 | nfet_01v8 0.42/0.15 |
| MNSN | nfet_01v8 0.42/0.15 |
| MPSA1 | pfet_01v8_hvt 0.64/0.15 |
| MPSB1 | pfet_01v8_hvt 0.64/0.15 |
| MPSC1 | pfet_01v8_hvt 0.64/0.15 |
| MPSA3 | pfet_01v8_hvt 0.64/0.15 |
| MPSB3 | pfet_01v8_hvt 0.64/0.15 |
| MPSC3 | pfet_01v8_hvt 0.64/0.15 |
| MPSN | pfet_01v8_hvt 0.64/0.15 |
| MNO1 | nfet_01v8 0.42/0.15 |
| MNO2 | nfet_01v8 0.42/0.15 |
| MPO1 | pfet_01v8_hvt 0.64/0.15 |
| MPO2 | pfet_01v8_hvt 0.64/0.15 |
| MNS1 | nfet_01v8 0.42/0.15 |
| MNS2 | nfet_01v8 0.42/0.15 |
| MPS1 | pfet_01v8_hvt 0.64/0.15 |
| MPS2 | pfet_01v8_hvt 0.64/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__fa_1 | 1.800 / 0.000 | 475.5 | 313.2 | 38.33 | 43.9 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__fa_1 | 1.800 / 0.000 | 628.9 | 378.1 | 34.42 | 37.0 |
| ss (1.60 V, 100 C) | delab130__fa_1 | 1.600 / 0.000 | 775.2 | 514.6 | 30.35 | 42.4 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__fa_1 | 1.600 / 0.000 | 1085.8 | 648.0 | 27.28 | 39.1 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__fa_1 from its own Liberty at the same points.

| tt | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__fa_1** | 486 | 502 | 525 | 571 | 684 | 0.044 | 7.86 |
| delab130__fa_2 | 493 | 504 | 521 | 553 | 628 | 0.045 | 8.83 |
| delab130__fa_4 | 607 | 613 | 623 | 642 | 680 | 0.064 | 9.74 |
| sky130_fd_sc_hd__fa_1 | 526 | 548 | 577 | 634 | 762 | 0.007 | 6.73 |

| ss | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__fa_1** | 755 | 781 | 816 | 885 | 1046 | 0.042 | 7.72 |
| delab130__fa_2 | 740 | 757 | 782 | 830 | 933 | 0.055 | 8.69 |
| delab130__fa_4 | 901 | 910 | 925 | 955 | 1010 | 0.085 | 9.59 |
| sky130_fd_sc_hd__fa_1 | 1099 | 1139 | 1188 | 1283 | 1483 | 9.699 | 6.50 |

| ff | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__fa_1** | 347 | 359 | 375 | 411 | 498 | 0.066 | 7.96 |
| delab130__fa_2 | 366 | 374 | 388 | 417 | 484 | 0.072 | 8.93 |
| delab130__fa_4 | 463 | 468 | 475 | 491 | 523 | 0.108 | 9.84 |
| sky130_fd_sc_hd__fa_1 | 333 | 347 | 367 | 410 | 506 | 0.007 | 6.99 |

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

