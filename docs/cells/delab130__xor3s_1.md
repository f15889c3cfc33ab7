# delab130__xor3s_1

3-input XOR, static two-level baseline: XNOR2(XNOR2(A,B),C) (24 transistors, full swing)

Size: 5.06 x 5.44 um (27.53 um2, 11 sites of 0.46 um, double height), 24 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xor3s_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__xor3_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 23.77 um2 | 27.53 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.861 | MISS |
| EDP over the kit's, ss | 0.8 | 0.784 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__xor3s_1.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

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
| MNIA | nfet_01v8 0.61/0.15 |
| MPIA | pfet_01v8_hvt 0.96/0.15 |
| MNIB | nfet_01v8 0.61/0.15 |
| MPIB | pfet_01v8_hvt 0.96/0.15 |
| MNA | nfet_01v8 0.61/0.15 |
| MNBN | nfet_01v8 0.61/0.15 |
| MNAN | nfet_01v8 0.61/0.15 |
| MNB | nfet_01v8 0.61/0.15 |
| MPA | pfet_01v8_hvt 0.96/0.15 |
| MPBN | pfet_01v8_hvt 0.96/0.15 |
| MPAN | pfet_01v8_hvt 0.96/0.15 |
| MPB | pfet_01v8_hvt 0.96/0.15 |
| MNIX | nfet_01v8 0.61/0.15 |
| MPIX | pfet_01v8_hvt 0.96/0.15 |
| MNIC | nfet_01v8 0.61/0.15 |
| MPIC | pfet_01v8_hvt 0.96/0.15 |
| MNX | nfet_01v8 0.61/0.15 |
| MNCN | nfet_01v8 0.61/0.15 |
| MNXN | nfet_01v8 0.61/0.15 |
| MNC | nfet_01v8 0.61/0.15 |
| MPX | pfet_01v8_hvt 0.96/0.15 |
| MPCN | pfet_01v8_hvt 0.96/0.15 |
| MPXN | pfet_01v8_hvt 0.96/0.15 |
| MPC | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xor3s_1 | 1.800 / 0.000 | 412.2 | 259.5 | 46.98 | 44.5 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xor3_1 | 1.800 / 0.000 | 425.0 | 276.6 | 52.93 | 70.6 |
| ss (1.60 V, 100 C) | delab130__xor3s_1 | 1.600 / 0.000 | 629.2 | 401.5 | 37.88 | 69.1 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xor3_1 | 1.600 / 0.000 | 709.4 | 446.5 | 42.88 | 99.5 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xor3_1 from its own Liberty at the same points.

| tt | 0.5 fF | 1.1 fF | 2.5 fF | 5.5 fF | 12.1 fF | 26.8 fF | 59.4 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor3s_1** | 379 | 389 | 412 | 464 | 575 | 819 | 1357 | 0.045 | 5.82 |
| sky130_fd_sc_hd__xor3_1 | 385 | 394 | 410 | 436 | 480 | 579 | 805 | 0.015 | 5.28 |

| ss | 0.5 fF | 1.0 fF | 2.2 fF | 4.5 fF | 9.4 fF | 19.6 fF | 40.8 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor3s_1** | 558 | 571 | 599 | 657 | 775 | 1018 | 1520 | 0.069 | 5.72 |
| sky130_fd_sc_hd__xor3_1 | 769 | 782 | 805 | 846 | 907 | 1008 | 1185 | 19.504 | 5.37 |

| ff | 0.5 fF | 1.1 fF | 2.6 fF | 6.0 fF | 13.6 fF | 31.2 fF | 71.3 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor3s_1** | 290 | 299 | 320 | 367 | 472 | 711 | 1254 | 0.071 | 5.89 |
| sky130_fd_sc_hd__xor3_1 | 243 | 249 | 260 | 281 | 324 | 417 | 626 | 0.029 | 5.29 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (2.53,1.19) (2.99,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| C | 2: (0.23,4.25) (0.69,4.25) |
| Y | 2: (1.15,3.23) (1.15,3.57) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

