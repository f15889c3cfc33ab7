# delab130__fa_4

full adder, mirror carry and sum stages + output inverters, drive 4 (40 transistors, full swing)

Size: 6.90 x 5.44 um (37.54 um2, 15 sites of 0.46 um, double height), 40 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__fa_4.png)

## Function

| output | function |
|---|---|
| COUT | `(A & B) | (CIN & (A | B))` |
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

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (1.15,1.19) (1.61,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| COUT | 3: (2.99,1.19) (3.45,1.19) (3.91,1.19) |
| CIN | 2: (2.07,4.25) (2.53,4.25) |
| SUM | 4: (5.29,4.25) (5.75,4.25) (6.21,4.25) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

