# delab130__prio_2

priority arbiter bit G = R & !HI, HO = R | HI, drive 2 (NOR2 + INV, INV + NAND2 + INV; 18 transistors, full swing)

Size: 4.14 x 5.44 um (22.52 um2, 9 sites of 0.46 um, double height), 18 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__prio_2.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__nor2b_2+sky130_fd_sc_hd__or2_2, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 15.01 um2 | 22.52 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.643 | ok |
| EDP over the kit's, ss | 0.8 | 0.571 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__prio_2.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index; the kit set's curve the worst of its cells.

## Function

| output | function |
|---|---|
| G | `R & !HI` |
| HO | `R \| HI` |

| R | HI | G | HO |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNR | nfet_01v8 0.52/0.15 |
| MNH | nfet_01v8 0.52/0.15 |
| MPR | pfet_01v8_hvt 0.96/0.15 |
| MPH | pfet_01v8_hvt 0.96/0.15 |
| MNO1 | nfet_01v8 0.61/0.15 |
| MNO2 | nfet_01v8 0.61/0.15 |
| MPO1 | pfet_01v8_hvt 0.96/0.15 |
| MPO2 | pfet_01v8_hvt 0.96/0.15 |
| MNI | nfet_01v8 0.52/0.15 |
| MPI | pfet_01v8_hvt 0.80/0.15 |
| MNGR | nfet_01v8 0.52/0.15 |
| MNGH | nfet_01v8 0.52/0.15 |
| MPGR | pfet_01v8_hvt 0.80/0.15 |
| MPGH | pfet_01v8_hvt 0.80/0.15 |
| MNG1 | nfet_01v8 0.61/0.15 |
| MNG2 | nfet_01v8 0.61/0.15 |
| MPG1 | pfet_01v8_hvt 0.96/0.15 |
| MPG2 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__prio_2 | 1.800 / 0.000 | 199.6 | 150.6 | 37.08 | 36.7 |
| ss (1.60 V, 100 C) | delab130__prio_2 | 1.600 / 0.000 | 303.7 | 230.8 | 29.74 | 47.1 |

Stated swing: full (within 10% of the rails).
Kit cell sky130_fd_sc_hd__nor2b_2: not on this bench (it does not compute the same function with the same pins).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__nor2b_2 from its own Liberty at the same points.

| tt | 0.5 fF | 1.4 fF | 3.9 fF | 10.9 fF | 30.3 fF | 84.7 fF | 236.3 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__prio_1 | 210 | 218 | 234 | 279 | 400 | 733 | - | 0.036 | 3.80 |
| **delab130__prio_2** | 220 | 226 | 240 | 267 | 343 | 572 | 1210 | 0.037 | 4.41 |
| sky130_fd_sc_hd__nor2b_2 | 167 | 172 | 182 | 207 | 353 | 754 | - | 0.003 | 4.33 |

| ss | 0.5 fF | 1.3 fF | 3.5 fF | 9.4 fF | 25.1 fF | 66.7 fF | 177.4 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__prio_1 | 309 | 321 | 348 | 406 | 547 | 912 | - | 0.035 | 3.71 |
| **delab130__prio_2** | 316 | 324 | 342 | 377 | 460 | 700 | 1334 | 0.047 | 4.32 |
| sky130_fd_sc_hd__nor2b_2 | 307 | 315 | 332 | 365 | 521 | 1028 | 2372 | 6.246 | 4.34 |

| ff | 0.5 fF | 1.4 fF | 4.0 fF | 11.4 fF | 32.5 fF | 92.3 fF | 262.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__prio_1 | 160 | 166 | 178 | 211 | 312 | 597 | - | 0.058 | 3.87 |
| **delab130__prio_2** | 173 | 178 | 188 | 210 | 285 | 512 | 1154 | 0.064 | 4.48 |
| sky130_fd_sc_hd__nor2b_2 | 119 | 122 | 129 | 145 | 256 | 571 | - | 0.007 | 4.33 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| R | 2: (0.23,4.25) (0.69,4.25) |
| HI | 4: (0.23,1.19) (0.69,1.19) (1.15,1.19) ... |
| HO | 6: (2.99,0.51) (2.99,0.85) (2.99,1.19) ... |
| G | 6: (2.99,3.23) (2.99,3.57) (2.99,3.91) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

