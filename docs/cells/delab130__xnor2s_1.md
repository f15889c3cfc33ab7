# delab130__xnor2s_1

2-input XNOR, static CMOS (12 transistors, full swing), stage of the XOR3 baseline

Size: 5.06 x 5.44 um (27.53 um2, 11 sites of 0.46 um, double height), 12 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xnor2s_1.png)

## Function

| output | function |
|---|---|
| Y | `!(A ^ B)` |

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 1 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 1 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNIA | nfet_01v8 0.61/0.15 |
| MPIA | pfet_01v8_hvt 0.96/0.15 |
| MNIB | nfet_01v8 0.61/0.15 |
| MPIB | pfet_01v8_hvt 0.96/0.15 |
| MNA | nfet_01v8 0.61/0.15 |
| MNBN | nfet_01v8 0.61/0.15 |
| MNAN | nfet_01v8 0.61/0.15 |
| MNB | nfet_01v8 0.61/0.15 |
| MPA | pfet_01v8_hvt 0.96/0.15 |
| MPBN | pfet_01v8_hvt 0.96/0.15 |
| MPAN | pfet_01v8_hvt 0.96/0.15 |
| MPB | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xnor2s_1 | 1.800 / 0.000 | 223.8 | 154.1 | 24.57 | 22.3 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xnor2_1 | 1.800 / 0.000 | 181.4 | 131.7 | 20.16 | 16.8 |
| ss (1.60 V, 100 C) | delab130__xnor2s_1 | 1.600 / 0.000 | 335.1 | 235.6 | 19.81 | 34.6 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xnor2_1 | 1.600 / 0.000 | 265.6 | 200.2 | 16.15 | 21.9 |

Stated swing: full (within 10% of the rails).

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (2.53,1.19) (2.99,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| Y | 2: (1.15,1.87) (1.15,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

