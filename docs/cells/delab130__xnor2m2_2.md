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

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xnor2_2 from its own Liberty at the same points.

| tt | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__xnor2m2_1 | 169 | 243 | 361 | 633 | 1259 | 0.028 | 15.85 |
| **delab130__xnor2m2_2** | 287 | 307 | 338 | 408 | 567 | 0.042 | 17.14 |
| sky130_fd_sc_hd__xnor2_2 | 150 | 185 | 245 | 381 | 693 | 0.008 | 8.68 |

| ss | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__xnor2m2_1 | 231 | 338 | 507 | 895 | 1793 | 0.037 | 15.38 |
| **delab130__xnor2m2_2** | 419 | 449 | 491 | 586 | 803 | 0.057 | 16.57 |
| sky130_fd_sc_hd__xnor2_2 | 231 | 275 | 371 | 590 | 1092 | 9.459 | 8.75 |

| ff | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__xnor2m2_1 | 140 | 200 | 298 | 521 | 1036 | 0.046 | 15.92 |
| **delab130__xnor2m2_2** | 222 | 239 | 267 | 329 | 473 | 0.071 | 17.25 |
| sky130_fd_sc_hd__xnor2_2 | 114 | 142 | 185 | 284 | 512 | 0.025 | 8.62 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (0.23,4.25) (0.69,4.25) |
| B | 2: (1.61,4.25) (2.07,4.25) |
| Y | 2: (3.91,1.87) (3.91,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

