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
| ss (1.60 V, 100 C) | delab130__ha_1 | 1.600 / 0.000 | 352.1 | 268.1 | 27.57 | 37.1 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__ha_1 | 1.600 / 0.000 | 510.5 | 375.1 | 24.10 | 30.6 |

Stated swing: full (within 10% of the rails).

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (0.23,4.25) (0.69,4.25) |
| B | 3: (2.07,4.25) (2.07,4.59) (2.07,4.93) |
| COUT | 2: (0.23,1.87) (0.23,2.21) |
| SUM | 6: (2.99,0.51) (2.99,0.85) (2.99,1.19) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

