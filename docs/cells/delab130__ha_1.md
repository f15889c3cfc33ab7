# delab130__ha_1

half adder SUM = A ^ B, COUT = A & B (NAND2 + INV, OAI21 + INV; 14 transistors, full swing)

Size: 3.68 x 5.44 um (20.02 um2, 8 sites of 0.46 um, double height), 14 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__ha_1.png)

## Function

| output | function |
|---|---|
| SUM | `A ^ B` |
| COUT | `A & B` |

| A | B | SUM | COUT |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNA | nfet_01v8 0.61/0.15 |
| MNB | nfet_01v8 0.61/0.15 |
| MPA | pfet_01v8_hvt 0.96/0.15 |
| MPB | pfet_01v8_hvt 0.96/0.15 |
| MNC | nfet_01v8 0.61/0.15 |
| MPC | pfet_01v8_hvt 0.96/0.15 |
| MNN | nfet_01v8 0.61/0.15 |
| MNOA | nfet_01v8 0.61/0.15 |
| MNOB | nfet_01v8 0.61/0.15 |
| MPN | pfet_01v8_hvt 0.96/0.15 |
| MPOA | pfet_01v8_hvt 0.96/0.15 |
| MPOB | pfet_01v8_hvt 0.96/0.15 |
| MNS | nfet_01v8 0.61/0.15 |
| MPS | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__ha_1 | 1.800 / 0.000 | 234.6 | 175.9 | 34.55 | 26.8 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__ha_1 | 1.800 / 0.000 | 307.4 | 224.9 | 30.34 | 28.4 |
| ss (1.60 V, 100 C) | delab130__ha_1 | 1.600 / 0.000 | 352.3 | 268.2 | 27.57 | 37.1 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__ha_1 | 1.600 / 0.000 | 510.5 | 375.1 | 24.10 | 30.6 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__ha_1 from its own Liberty at the same points.

| tt | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__ha_1** | 238 | 259 | 289 | 358 | 516 | 0.027 | 5.08 |
| sky130_fd_sc_hd__ha_1 | 292 | 313 | 337 | 379 | 489 | 0.008 | 3.03 |

| ss | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__ha_1** | 337 | 366 | 408 | 503 | 719 | 0.037 | 5.00 |
| sky130_fd_sc_hd__ha_1 | 609 | 650 | 698 | 785 | 931 | 9.259 | 2.90 |

| ff | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__ha_1** | 190 | 207 | 234 | 296 | 438 | 0.047 | 5.14 |
| sky130_fd_sc_hd__ha_1 | 197 | 209 | 226 | 262 | 347 | 0.008 | 3.17 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (0.23,4.25) (0.69,4.25) |
| B | 3: (2.07,4.25) (2.07,4.59) (2.07,4.93) |
| COUT | 2: (0.23,1.87) (0.23,2.21) |
| SUM | 6: (2.99,0.51) (2.99,0.85) (2.99,1.19) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

