# delab130__xor3pg_1

3-input XOR, pass gate (8 transistors, the 4 pass nmos drawn as 4 fingers each; two method-1 XNOR2 levels, C propagates, unrestored)

Size: 4.14 x 5.44 um (22.52 um2, 9 sites of 0.46 um, double height), 8 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xor3pg_1.png)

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
| MN1 | nfet_01v8 4 x 0.61/0.15 |
| MN2 | nfet_01v8 4 x 0.61/0.15 |
| MP3 | pfet_01v8_hvt 0.96/0.15 |
| MP4 | pfet_01v8_hvt 0.96/0.15 |
| MN3 | nfet_01v8 4 x 0.61/0.15 |
| MN4 | nfet_01v8 4 x 0.61/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xor3pg_1 | 1.055 / 0.000 | 562.0 | 209.8 | 27.34 | 106.3 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xor3_1 | 1.800 / 0.000 | 428.9 | 280.8 | 45.65 | 70.6 |
| ss (1.60 V, 100 C) | delab130__xor3pg_1 | 0.904 / 0.001 | 895.5 | 381.0 | 22.17 | 193.9 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xor3_1 | 1.600 / 0.000 | 715.0 | 452.7 | 36.87 | 99.5 |

Stated swing: tt {min_high 1.00 max_low 0.10} ss {min_high 0.85 max_low 0.10}.

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xor3_1 from its own Liberty at the same points.

| tt | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__xor3pg_1** | 493 | 536 | 605 | 762 | 1118 | 0.106 | 22.74 |
| sky130_fd_sc_hd__xor3_1 | 385 | 412 | 442 | 493 | 624 | 0.015 | 5.28 |

| ss | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__xor3pg_1** | 765 | 840 | 960 | 1233 | 1861 | 0.194 | 23.70 |
| sky130_fd_sc_hd__xor3_1 | 769 | 814 | 867 | 963 | 1125 | 19.504 | 5.37 |

| ff | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__xor3pg_1** | 382 | 414 | 466 | 585 | 857 | 0.109 | 21.90 |
| sky130_fd_sc_hd__xor3_1 | 243 | 260 | 282 | 328 | 428 | 0.029 | 5.29 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (2.99,1.53) (2.99,1.87) |
| B | 2: (1.15,1.19) (1.15,1.53) |
| C | 2: (1.15,3.91) (1.15,4.25) |
| Y | 2: (3.91,3.91) (3.91,4.25) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

