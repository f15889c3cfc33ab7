# delab130__xnor2m2_1

2-input XNOR, method 2 (10 transistors, transmission gates, full swing)

Size: 3.22 x 5.44 um (17.52 um2, 7 sites of 0.46 um, double height), 10 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xnor2m2_1.png)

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

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xnor2m2_1 | 1.800 / 0.000 | 201.0 | 97.2 | 19.15 | 28.4 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xnor2_1 | 1.800 / 0.000 | 181.4 | 131.7 | 20.16 | 16.8 |
| ss (1.60 V, 100 C) | delab130__xnor2m2_1 | 1.600 / 0.000 | 294.8 | 150.0 | 15.54 | 36.6 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xnor2_1 | 1.600 / 0.000 | 265.6 | 200.2 | 16.15 | 21.9 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xnor2_1 from its own Liberty at the same points.

| tt | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__xnor2m2_1** | 161 | 198 | 257 | 394 | 708 | 0.028 | 15.85 |
| delab130__xnor2m2_2 | 284 | 295 | 311 | 347 | 427 | 0.042 | 17.14 |
| sky130_fd_sc_hd__xnor2_1 | 140 | 174 | 227 | 349 | 630 | 0.002 | 4.56 |

| ss | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__xnor2m2_1** | 219 | 272 | 358 | 554 | 1003 | 0.037 | 15.38 |
| delab130__xnor2m2_2 | 416 | 431 | 454 | 502 | 612 | 0.057 | 16.57 |
| sky130_fd_sc_hd__xnor2_1 | 206 | 260 | 349 | 552 | 1018 | 3.128 | 4.45 |

| ff | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__xnor2m2_1** | 133 | 163 | 212 | 324 | 582 | 0.046 | 15.92 |
| delab130__xnor2m2_2 | 219 | 228 | 243 | 274 | 346 | 0.071 | 17.25 |
| sky130_fd_sc_hd__xnor2_1 | 107 | 130 | 168 | 253 | 448 | 0.008 | 4.55 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (0.23,4.25) (0.69,4.25) |
| B | 2: (1.61,4.25) (2.07,4.25) |
| Y | 2: (0.23,3.23) (0.23,3.57) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

