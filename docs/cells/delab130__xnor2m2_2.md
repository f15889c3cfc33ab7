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

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xnor2m2_2 | 1.800 / 0.000 | 266.6 | 184.9 | 51.11 | 42.5 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xnor2_2 | 1.800 / 0.000 | 149.7 | 113.0 | 46.05 | 33.8 |
| ss (1.60 V, 100 C) | delab130__xnor2m2_2 | 1.600 / 0.000 | 408.9 | 287.8 | 41.20 | 56.5 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xnor2_2 | 1.600 / 0.000 | 218.0 | 172.1 | 36.98 | 44.4 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xnor2_2 from its own Liberty at the same points.

| tt | 0.5 fF | 1.4 fF | 3.9 fF | 10.9 fF | 30.6 fF | 85.7 fF | 239.7 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xnor2m2_1 | 118 | 133 | 172 | 280 | 579 | 1413 | 3746 | 0.031 | 8.82 |
| **delab130__xnor2m2_2** | 281 | 286 | 298 | 329 | 414 | 646 | 1293 | 0.042 | 15.76 |
| sky130_fd_sc_hd__xnor2_2 | 147 | 152 | 173 | 233 | 397 | 851 | 2119 | 0.008 | 8.68 |

| ss | 0.5 fF | 1.3 fF | 3.6 fF | 9.5 fF | 25.2 fF | 67.2 fF | 179.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xnor2m2_1 | 157 | 175 | 225 | 357 | 709 | 1648 | 4149 | 0.030 | 8.48 |
| **delab130__xnor2m2_2** | 411 | 418 | 433 | 470 | 563 | 804 | 1445 | 0.057 | 15.20 |
| sky130_fd_sc_hd__xnor2_2 | 227 | 233 | 251 | 331 | 543 | 1102 | 2586 | 9.459 | 8.75 |

| ff | 0.5 fF | 1.4 fF | 4.1 fF | 11.5 fF | 32.8 fF | 93.5 fF | 266.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__xnor2m2_1 | 98 | 111 | 144 | 239 | 504 | 1256 | 3397 | 0.047 | 9.12 |
| **delab130__xnor2m2_2** | 216 | 221 | 232 | 261 | 343 | 573 | 1225 | 0.071 | 15.87 |
| sky130_fd_sc_hd__xnor2_2 | 113 | 117 | 133 | 180 | 309 | 674 | 1710 | 0.025 | 8.62 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (0.23,4.25) (0.69,4.25) |
| B | 2: (1.61,4.25) (2.07,4.25) |
| Y | 2: (3.91,1.87) (3.91,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

