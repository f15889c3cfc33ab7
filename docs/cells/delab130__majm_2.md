# delab130__majm_2

majority carry, mirror stage + output inverter, drive 2 (14 transistors: 10 + a two-finger inverter, full swing)

Size: 5.06 x 5.44 um (27.53 um2, 11 sites of 0.46 um, double height), 14 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__majm_2.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__maj3_2, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 11.26 um2 | 27.53 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.718 | ok |
| EDP over the kit's, ss | 0.8 | 0.711 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__majm_2.svg)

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
| MNA1 | nfet_01v8 0.52/0.15 |
| MNB1 | nfet_01v8 0.52/0.15 |
| MNA2 | nfet_01v8 0.52/0.15 |
| MNB2 | nfet_01v8 0.52/0.15 |
| MNC | nfet_01v8 0.52/0.15 |
| MPA1 | pfet_01v8_hvt 0.80/0.15 |
| MPB1 | pfet_01v8_hvt 0.80/0.15 |
| MPA2 | pfet_01v8_hvt 0.80/0.15 |
| MPB2 | pfet_01v8_hvt 0.80/0.15 |
| MPC | pfet_01v8_hvt 0.80/0.15 |
| MNO1 | nfet_01v8 0.61/0.15 |
| MNO2 | nfet_01v8 0.61/0.15 |
| MPO1 | pfet_01v8_hvt 0.96/0.15 |
| MPO2 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__majm_2 | 1.800 / 0.000 | 254.6 | 189.5 | 21.48 | 21.0 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__maj3_2 | 1.800 / 0.000 | 340.7 | 244.7 | 22.36 | 25.8 |
| ss (1.60 V, 100 C) | delab130__majm_2 | 1.600 / 0.000 | 389.4 | 296.8 | 17.23 | 24.8 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__maj3_2 | 1.600 / 0.000 | 527.7 | 396.2 | 17.88 | 27.5 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__maj3_2 from its own Liberty at the same points.

| tt | 0.5 fF | 1.4 fF | 3.9 fF | 10.9 fF | 30.4 fF | 84.9 fF | 237.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 271 | 280 | 298 | 333 | 401 | 687 | - | 0.021 | 3.75 |
| **delab130__majm_2** | 274 | 281 | 296 | 324 | 378 | 526 | 1169 | 0.021 | 4.38 |
| delab130__majm_4 | 331 | 335 | 346 | 366 | 405 | 478 | 715 | 0.030 | 4.99 |
| sky130_fd_sc_hd__maj3_2 | 310 | 317 | 333 | 363 | 419 | 528 | 1016 | 0.003 | 3.72 |

| ss | 0.5 fF | 1.3 fF | 3.5 fF | 9.4 fF | 25.1 fF | 66.8 fF | 177.8 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 407 | 420 | 445 | 493 | 584 | 853 | - | 0.019 | 3.67 |
| **delab130__majm_2** | 400 | 409 | 428 | 465 | 533 | 667 | 1281 | 0.025 | 4.29 |
| delab130__majm_4 | 483 | 489 | 502 | 528 | 576 | 665 | 843 | 0.039 | 4.90 |
| sky130_fd_sc_hd__maj3_2 | 603 | 617 | 647 | 703 | 806 | 995 | 1382 | 4.811 | 3.68 |

| ff | 0.5 fF | 1.4 fF | 4.0 fF | 11.5 fF | 32.6 fF | 92.6 fF | 263.3 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__majm_1 | 197 | 203 | 217 | 243 | 295 | 558 | - | 0.032 | 3.81 |
| **delab130__majm_2** | 206 | 212 | 223 | 246 | 288 | 471 | 1119 | 0.035 | 4.44 |
| delab130__majm_4 | 258 | 261 | 269 | 285 | 317 | 376 | 651 | 0.053 | 5.06 |
| sky130_fd_sc_hd__maj3_2 | 197 | 202 | 213 | 235 | 279 | 367 | 789 | 0.015 | 3.78 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (1.15,1.19) (1.61,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| C | 2: (2.99,1.19) (3.45,1.19) |
| COUT | 4: (3.91,0.85) (3.91,1.19) (3.91,1.53) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

