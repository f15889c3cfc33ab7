# delab130__xnor2m2_2

2-input XNOR, method 2, drive 2 (16 transistors: transmission gates + two-inverter output buffer, full swing)

Size: 5.06 x 5.44 um (27.53 um2, 11 sites of 0.46 um, double height), 16 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xnor2m2_2.png)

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
| MP1 | pfet_01v8_hvt 0.96/0.15 |
| MP2 | pfet_01v8_hvt 0.96/0.15 |
| MP3 | pfet_01v8_hvt 0.96/0.15 |
| MP4 | pfet_01v8_hvt 0.96/0.15 |
| MN1 | nfet_01v8 0.61/0.15 |
| MN2 | nfet_01v8 0.61/0.15 |
| MP5 | pfet_01v8_hvt 0.65/0.15 |
| MN3 | nfet_01v8 0.42/0.15 |
| MP6 | pfet_01v8_hvt 0.65/0.15 |
| MN4 | nfet_01v8 0.42/0.15 |
| MNI1 | nfet_01v8 0.61/0.15 |
| MPI1 | pfet_01v8_hvt 0.96/0.15 |
| MNO1 | nfet_01v8 0.61/0.15 |
| MNO2 | nfet_01v8 0.61/0.15 |
| MPO1 | pfet_01v8_hvt 0.96/0.15 |
| MPO2 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xnor2m2_2 | 1.800 / 0.000 | 270.1 | 188.8 | 38.58 | 42.5 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xnor2_2 | 1.800 / 0.000 | 157.7 | 118.4 | 31.59 | 33.8 |
| ss (1.60 V, 100 C) | delab130__xnor2m2_2 | 1.600 / 0.000 | 414.1 | 293.7 | 31.03 | 56.5 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xnor2_2 | 1.600 / 0.000 | 229.5 | 180.2 | 25.40 | 44.4 |

Stated swing: full (within 10% of the rails).

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (0.23,4.25) (0.69,4.25) |
| B | 2: (1.61,4.25) (2.07,4.25) |
| Y | 2: (3.91,1.87) (3.91,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

