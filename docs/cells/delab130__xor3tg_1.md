# delab130__xor3tg_1

3-input XOR, transmission gate (12 transistors: method-1 XNOR2, X and C inverters, two TGs)

Size: 4.60 x 5.44 um (25.02 um2, 10 sites of 0.46 um, double height), 12 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xor3tg_1.png)

## Function

| output | function |
|---|---|
| Y | `A ^ B ^ C` |

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MP1 | pfet_01v8_hvt 0.96/0.15 |
| MP2 | pfet_01v8_hvt 0.96/0.15 |
| MN1 | nfet_01v8 0.61/0.15 |
| MN2 | nfet_01v8 0.61/0.15 |
| MP5 | pfet_01v8_hvt 0.64/0.15 |
| MN5 | nfet_01v8 0.42/0.15 |
| MP6 | pfet_01v8_hvt 0.96/0.15 |
| MN6 | nfet_01v8 0.61/0.15 |
| MN3 | nfet_01v8 0.61/0.15 |
| MP4 | pfet_01v8_hvt 0.96/0.15 |
| MN4 | nfet_01v8 0.61/0.15 |
| MP3 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xor3tg_1 | 1.799 / 0.001 | 355.0 | 178.9 | 23.95 | 275.1 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xor3_1 | 1.800 / 0.000 | 428.9 | 280.8 | 45.65 | 70.6 |
| ss (1.60 V, 100 C) | delab130__xor3tg_1 | 1.598 / 0.003 | 1098.3 | 362.0 | 19.82 | 192.5 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xor3_1 | 1.600 / 0.000 | 715.0 | 452.7 | 36.87 | 99.5 |

Stated swing: full (within 10% of the rails).

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 3: (0.69,0.51) (0.69,0.85) (0.69,1.19) |
| B | 3: (2.99,0.51) (2.99,0.85) (2.99,1.19) |
| C | 3: (3.45,4.25) (3.45,4.59) (3.45,4.93) |
| Y | 2: (3.91,3.23) (3.91,3.57) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

