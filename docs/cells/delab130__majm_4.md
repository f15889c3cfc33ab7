# delab130__majm_4

majority carry, mirror stage + output inverter, drive 4 (18 transistors: 10 + a four-finger inverter, full swing)

Size: 5.98 x 5.44 um (32.53 um2, 13 sites of 0.46 um, double height), 18 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__majm_4.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__maj3_4, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 13.76 um2 | 32.53 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.759 | ok |
| EDP over the kit's, ss | 0.8 | 0.759 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__majm_4.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

## Function

| output | function |
|---|---|
| COUT | `(A & B) \| (C & (A \| B))` |

| A | B | C | COUT |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 |
| 0 | 1 | 0 | 0 |
| 1 | 1 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 1 | 1 | 1 |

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
| MNO1 | nfet_01v8 0.61/0.15 |
| MNO2 | nfet_01v8 0.61/0.15 |
| MNO3 | nfet_01v8 0.61/0.15 |
| MNO4 | nfet_01v8 0.61/0.15 |
| MPO1 | pfet_01v8_hvt 0.96/0.15 |
| MPO2 | pfet_01v8_hvt 0.96/0.15 |
| MPO3 | pfet_01v8_hvt 0.96/0.15 |
| MPO4 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__majm_4 | 1.800 / 0.000 | 303.5 | 220.4 | 28.45 | 30.4 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__maj3_4 | 1.800 / 0.000 | 352.1 | 248.9 | 32.29 | 35.5 |
| ss (1.60 V, 100 C) | delab130__majm_4 | 1.600 / 0.000 | 461.1 | 343.7 | 22.69 | 39.4 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__maj3_4 | 1.600 / 0.000 | 535.4 | 388.1 | 25.74 | 44.3 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__maj3_4 from its own Liberty at the same points.

| tt | 0.5 fF | 1.6 fF | 4.9 fF | 15.2 fF | 47.3 fF | 147.5 fF | 460.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 271 | 281 | 303 | 349 | 455 | 1072 | - | 0.021 | 3.75 |
| delab130__majm_2 | 274 | 282 | 299 | 336 | 413 | 790 | - | 0.021 | 4.38 |
| **delab130__majm_4** | 331 | 336 | 349 | 378 | 434 | 550 | 1200 | 0.030 | 4.99 |
| sky130_fd_sc_hd__maj3_4 | 344 | 350 | 363 | 392 | 449 | 563 | 1100 | 0.004 | 4.96 |

| ss | 0.5 fF | 1.5 fF | 4.4 fF | 13.1 fF | 38.9 fF | 115.3 fF | 342.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 407 | 422 | 453 | 516 | 653 | 1281 | - | 0.019 | 3.67 |
| delab130__majm_2 | 400 | 410 | 434 | 481 | 577 | 921 | - | 0.025 | 4.29 |
| **delab130__majm_4** | 483 | 490 | 507 | 543 | 614 | 754 | 1321 | 0.039 | 4.90 |
| sky130_fd_sc_hd__maj3_4 | 619 | 629 | 651 | 699 | 793 | 979 | 1490 | 6.111 | 5.00 |

| ff | 0.5 fF | 1.6 fF | 5.0 fF | 16.0 fF | 50.8 fF | 161.3 fF | 512.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 197 | 204 | 221 | 256 | 358 | - | - | 0.032 | 3.81 |
| delab130__majm_2 | 206 | 212 | 226 | 255 | 315 | 732 | - | 0.035 | 4.44 |
| **delab130__majm_4** | 258 | 262 | 272 | 295 | 341 | 452 | 1138 | 0.053 | 5.06 |
| sky130_fd_sc_hd__maj3_4 | 224 | 228 | 236 | 257 | 302 | 395 | 868 | 0.020 | 4.88 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (1.15,1.19) (1.61,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| C | 2: (2.99,1.19) (3.45,1.19) |
| COUT | 4: (3.91,0.85) (3.91,1.19) (3.91,1.53) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

