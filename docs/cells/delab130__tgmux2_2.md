# delab130__tgmux2_2

carry-skip 2:1 TG mux Y = S ? A1 : A0 (select inverter, two TGs, 2-inverter buffer with a two-finger output inverter, drive 2; 11 transistors, non-inverting, full swing)

Size: 3.68 x 5.44 um (20.02 um2, 8 sites of 0.46 um, double height), 11 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__tgmux2_2.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__mux2_2, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 11.26 um2 | 20.02 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.684 | ok |
| EDP over the kit's, ss | 0.8 | 0.669 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__tgmux2_2.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

## Function

| output | function |
|---|---|
| Y | `S ? A1 : A0` |

| S | A0 | A1 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 |
| 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 1 | 1 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNS | nfet_01v8 0.42/0.15 |
| MPS | pfet_01v8_hvt 0.64/0.15 |
| MN0 | nfet_01v8 0.61/0.15 |
| MP0 | pfet_01v8_hvt 0.96/0.15 |
| MN1 | nfet_01v8 0.61/0.15 |
| MP1 | pfet_01v8_hvt 0.96/0.15 |
| MNB1 | nfet_01v8 0.61/0.15 |
| MPB1 | pfet_01v8_hvt 0.96/0.15 |
| MNB2 | nfet_01v8 0.61/0.15 |
| MPB2 | pfet_01v8_hvt 0.96/0.15 |
| MNB3 | nfet_01v8 0.61/0.15 |
| MPB3 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__tgmux2_2 | 1.800 / 0.000 | 203.8 | 148.5 | 24.13 | 34.3 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__mux2_2 | 1.800 / 0.000 | 338.5 | 224.8 | 21.25 | 24.9 |
| ss (1.60 V, 100 C) | delab130__tgmux2_2 | 1.600 / 0.000 | 312.0 | 230.5 | 19.52 | 44.4 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__mux2_2 | 1.600 / 0.000 | 533.8 | 363.0 | 17.06 | 28.3 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__mux2_2 from its own Liberty at the same points.

| tt | 0.5 fF | 1.4 fF | 3.9 fF | 10.9 fF | 30.6 fF | 85.7 fF | 239.7 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__tgmux2_1 | 217 | 222 | 234 | 261 | 425 | 884 | - | 0.030 | 7.13 |
| **delab130__tgmux2_2** | 231 | 235 | 244 | 262 | 306 | 538 | 1185 | 0.034 | 7.15 |
| sky130_fd_sc_hd__mux2_2 | 326 | 333 | 349 | 379 | 434 | 549 | 1084 | 0.004 | 3.21 |

| ss | 0.5 fF | 1.3 fF | 3.6 fF | 9.5 fF | 25.2 fF | 67.2 fF | 179.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__tgmux2_1 | 305 | 312 | 327 | 362 | 536 | 1015 | - | 0.040 | 7.27 |
| **delab130__tgmux2_2** | 325 | 330 | 342 | 365 | 414 | 648 | 1289 | 0.044 | 7.29 |
| sky130_fd_sc_hd__mux2_2 | 652 | 665 | 691 | 739 | 827 | 996 | 1462 | 6.320 | 3.15 |

| ff | 0.5 fF | 1.4 fF | 4.1 fF | 11.5 fF | 32.8 fF | 93.5 fF | 266.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| delab130__tgmux2_1 | 170 | 174 | 183 | 222 | 382 | 836 | - | 0.049 | 6.97 |
| **delab130__tgmux2_2** | 183 | 186 | 193 | 208 | 266 | 496 | 1148 | 0.058 | 7.00 |
| sky130_fd_sc_hd__mux2_2 | 194 | 199 | 209 | 230 | 270 | 413 | 863 | 0.016 | 3.31 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| S | 2: (0.23,1.19) (0.69,1.19) |
| A1 | 3: (0.23,3.23) (0.23,3.57) (0.23,3.91) |
| A0 | 2: (1.61,4.93) (2.07,4.93) |
| Y | 2: (2.99,1.87) (2.99,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

