# delab130__ha_1

half adder SUM = A ^ B, COUT = A & B (NAND2 + INV, OAI21 + INV; 14 transistors, full swing)

Size: 3.68 x 5.44 um (20.02 um2, 8 sites of 0.46 um, double height), 14 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__ha_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__ha_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 12.51 um2 | 20.02 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.877 | MISS |
| EDP over the kit's, ss | 0.8 | 0.796 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__ha_1.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

## Function

| output | function |
|---|---|
| SUM | `A ^ B` |
| COUT | `A & B` |

| A | B | SUM | COUT |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNA | nfet_01v8 0.61/0.15 |
| MNB | nfet_01v8 0.61/0.15 |
| MPA | pfet_01v8_hvt 0.96/0.15 |
| MPB | pfet_01v8_hvt 0.96/0.15 |
| MNC | nfet_01v8 0.61/0.15 |
| MPC | pfet_01v8_hvt 0.96/0.15 |
| MNN | nfet_01v8 0.61/0.15 |
| MNOA | nfet_01v8 0.61/0.15 |
| MNOB | nfet_01v8 0.61/0.15 |
| MPN | pfet_01v8_hvt 0.96/0.15 |
| MPOA | pfet_01v8_hvt 0.96/0.15 |
| MPOB | pfet_01v8_hvt 0.96/0.15 |
| MNS | nfet_01v8 0.61/0.15 |
| MPS | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__ha_1 | 1.800 / 0.000 | 231.8 | 173.1 | 42.53 | 26.8 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__ha_1 | 1.800 / 0.000 | 304.5 | 221.5 | 36.92 | 28.4 |
| ss (1.60 V, 100 C) | delab130__ha_1 | 1.600 / 0.000 | 347.9 | 263.9 | 34.13 | 37.1 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__ha_1 | 1.600 / 0.000 | 505.8 | 369.6 | 29.48 | 30.6 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__ha_1 from its own Liberty at the same points.

| tt | 0.5 fF | 1.2 fF | 3.1 fF | 7.8 fF | 19.4 fF | 48.4 fF | 120.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__ha_1** | 236 | 243 | 260 | 300 | 398 | 641 | 1247 | 0.027 | 4.47 |
| sky130_fd_sc_hd__ha_1 | 292 | 300 | 317 | 347 | 407 | 579 | 1007 | 0.008 | 3.03 |

| ss | 0.5 fF | 1.2 fF | 2.8 fF | 6.7 fF | 15.9 fF | 37.9 fF | 90.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__ha_1** | 333 | 343 | 365 | 411 | 518 | 769 | 1365 | 0.037 | 4.38 |
| sky130_fd_sc_hd__ha_1 | 609 | 624 | 652 | 704 | 798 | 967 | 1415 | 9.259 | 2.90 |

| ff | 0.5 fF | 1.3 fF | 3.2 fF | 8.2 fF | 20.8 fF | 52.9 fF | 134.4 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__ha_1** | 188 | 194 | 209 | 247 | 342 | 584 | 1195 | 0.047 | 4.53 |
| sky130_fd_sc_hd__ha_1 | 197 | 201 | 212 | 235 | 291 | 433 | 792 | 0.008 | 3.17 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (0.23,4.25) (0.69,4.25) |
| B | 3: (2.07,4.25) (2.07,4.59) (2.07,4.93) |
| COUT | 2: (0.23,1.87) (0.23,2.21) |
| SUM | 6: (2.99,0.51) (2.99,0.85) (2.99,1.19) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

