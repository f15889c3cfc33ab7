# delab130__gp4_1

4-input group propagate P = P0.P1.P2.P3 (two NAND2 + NOR2, 12 transistors, full swing)

Size: 3.68 x 5.44 um (20.02 um2, 8 sites of 0.46 um, double height), 12 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__gp4_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__and4_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 10.51 um2 | 20.02 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 1.296 | MISS |
| EDP over the kit's, ss | 0.8 | 1.120 | MISS |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__gp4_1.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

## Function

| output | function |
|---|---|
| P | `P0 & P1 & P2 & P3` |

| P0 | P1 | P2 | P3 | P |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 |
| 0 | 1 | 0 | 0 | 0 |
| 1 | 1 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 0 |
| 1 | 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 | 0 |
| 0 | 0 | 0 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNA0 | nfet_01v8 0.61/0.15 |
| MNA1 | nfet_01v8 0.61/0.15 |
| MPA0 | pfet_01v8_hvt 0.64/0.15 |
| MPA1 | pfet_01v8_hvt 0.64/0.15 |
| MNB2 | nfet_01v8 0.61/0.15 |
| MNB3 | nfet_01v8 0.61/0.15 |
| MPB2 | pfet_01v8_hvt 0.64/0.15 |
| MPB3 | pfet_01v8_hvt 0.64/0.15 |
| MN01 | nfet_01v8 0.42/0.15 |
| MN23 | nfet_01v8 0.42/0.15 |
| MP01 | pfet_01v8_hvt 0.96/0.15 |
| MP23 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__gp4_1 | 1.800 / 0.000 | 194.1 | 165.5 | 11.12 | 19.8 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__and4_1 | 1.800 / 0.000 | 221.2 | 200.2 | 7.53 | 14.0 |
| ss (1.60 V, 100 C) | delab130__gp4_1 | 1.600 / 0.000 | 295.0 | 255.0 | 9.05 | 25.8 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__and4_1 | 1.600 / 0.000 | 388.3 | 337.8 | 6.14 | 14.9 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__and4_1 from its own Liberty at the same points.

| tt | 0.5 fF | 1.1 fF | 2.5 fF | 5.6 fF | 12.5 fF | 28.1 fF | 62.8 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__gp4_1** | 176 | 181 | 191 | 233 | 349 | 605 | 1178 | 0.020 | 2.27 |
| sky130_fd_sc_hd__and4_1 | 210 | 215 | 225 | 243 | 273 | 376 | 601 | 0.003 | 1.57 |

| ss | 0.5 fF | 1.1 fF | 2.2 fF | 4.7 fF | 9.9 fF | 20.9 fF | 44.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__gp4_1** | 247 | 254 | 268 | 322 | 447 | 708 | 1257 | 0.026 | 2.22 |
| sky130_fd_sc_hd__and4_1 | 390 | 399 | 416 | 445 | 505 | 629 | 875 | 4.068 | 1.50 |

| ff | 0.5 fF | 1.2 fF | 2.7 fF | 6.1 fF | 14.2 fF | 32.8 fF | 75.6 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__gp4_1** | 137 | 141 | 149 | 185 | 295 | 547 | 1127 | 0.032 | 2.31 |
| sky130_fd_sc_hd__and4_1 | 147 | 151 | 159 | 173 | 197 | 269 | 476 | 0.006 | 1.65 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| P0 | 2: (0.23,1.19) (0.69,1.19) |
| P2 | 2: (0.23,4.25) (0.69,4.25) |
| P1 | 3: (1.61,0.51) (1.61,0.85) (1.61,1.19) |
| P3 | 3: (1.61,4.25) (1.61,4.59) (1.61,4.93) |
| P | 4: (2.07,1.19) (2.07,1.53) (2.07,1.87) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

