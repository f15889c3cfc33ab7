# delab130__lod4_1

4-bit leading-one detector, one-hot Y3..Y0 and V (INV, NOR2, NAND2 only; 36 transistors, full swing)

Size: 8.28 x 5.44 um (45.04 um2, 18 sites of 0.46 um, double height), 36 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__lod4_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__buf_1+sky130_fd_sc_hd__nor2b_1+sky130_fd_sc_hd__nor3b_1+sky130_fd_sc_hd__nor4b_1+sky130_fd_sc_hd__or4_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 33.78 um2 | 45.04 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.849 | MISS |
| EDP over the kit's, ss | 0.8 | 0.726 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__lod4_1.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index; the kit set's curve the worst of its cells.

## Function

| output | function |
|---|---|
| Y3 | `D3` |
| Y2 | `!D3 & D2` |
| Y1 | `!D3 & !D2 & D1` |
| Y0 | `!D3 & !D2 & !D1 & D0` |
| V | `D3 \| D2 \| D1 \| D0` |

| D3 | D2 | D1 | D0 | Y3 | Y2 | Y1 | Y0 | V |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 |
| 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 | 0 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 0 | 1 | 0 | 0 | 0 | 1 |
| 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 1 |
| 1 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 1 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 | 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MN3 | nfet_01v8 0.61/0.15 |
| MP3 | pfet_01v8_hvt 0.96/0.15 |
| MNY3 | nfet_01v8 0.61/0.15 |
| MPY3 | pfet_01v8_hvt 0.96/0.15 |
| MNZ3 | nfet_01v8 0.61/0.15 |
| MNZ2 | nfet_01v8 0.61/0.15 |
| MPZ3 | pfet_01v8_hvt 0.96/0.15 |
| MPZ2 | pfet_01v8_hvt 0.96/0.15 |
| MNA2 | nfet_01v8 0.61/0.15 |
| MNB2 | nfet_01v8 0.61/0.15 |
| MPA2 | pfet_01v8_hvt 0.96/0.15 |
| MPB2 | pfet_01v8_hvt 0.96/0.15 |
| MNY2 | nfet_01v8 0.61/0.15 |
| MPY2 | pfet_01v8_hvt 0.96/0.15 |
| MNA1 | nfet_01v8 0.61/0.15 |
| MNB1 | nfet_01v8 0.61/0.15 |
| MPA1 | pfet_01v8_hvt 0.96/0.15 |
| MPB1 | pfet_01v8_hvt 0.96/0.15 |
| MNY1 | nfet_01v8 0.61/0.15 |
| MPY1 | pfet_01v8_hvt 0.96/0.15 |
| MNA0 | nfet_01v8 0.61/0.15 |
| MNB0 | nfet_01v8 0.61/0.15 |
| MPA0 | pfet_01v8_hvt 0.96/0.15 |
| MPB0 | pfet_01v8_hvt 0.96/0.15 |
| MNO1 | nfet_01v8 0.61/0.15 |
| MNOA | nfet_01v8 0.61/0.15 |
| MPO1 | pfet_01v8_hvt 0.96/0.15 |
| MPOA | pfet_01v8_hvt 0.96/0.15 |
| MNZ1 | nfet_01v8 0.61/0.15 |
| MNZ0 | nfet_01v8 0.61/0.15 |
| MPZ0 | pfet_01v8_hvt 0.96/0.15 |
| MPZ1 | pfet_01v8_hvt 0.96/0.15 |
| MNV1 | nfet_01v8 0.61/0.15 |
| MNV2 | nfet_01v8 0.61/0.15 |
| MPV1 | pfet_01v8_hvt 0.96/0.15 |
| MPV2 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__lod4_1 | 1.800 / 0.000 | 438.3 | 169.1 | 36.44 | 61.5 |
| ss (1.60 V, 100 C) | delab130__lod4_1 | 1.600 / 0.000 | 666.6 | 255.6 | 29.20 | 90.9 |

Stated swing: full (within 10% of the rails).
No single kit cell computes this function.

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family.

| tt | 0.5 fF | 1.1 fF | 2.5 fF | 5.6 fF | 12.4 fF | 27.7 fF | 61.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__lod4_1** | 403 | 414 | 438 | 491 | 607 | 862 | 1425 | 0.062 | 8.25 |

| ss | 0.5 fF | 1.1 fF | 2.2 fF | 4.7 fF | 9.8 fF | 20.6 fF | 43.4 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__lod4_1** | 598 | 613 | 642 | 703 | 828 | 1087 | 1628 | 0.091 | 8.11 |

| ff | 0.5 fF | 1.2 fF | 2.6 fF | 6.1 fF | 14.0 fF | 32.3 fF | 74.3 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__lod4_1** | 308 | 318 | 339 | 388 | 498 | 747 | 1317 | 0.107 | 8.35 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| D2 | 3: (2.99,4.25) (3.45,4.25) (3.91,4.25) |
| D3 | 2: (4.37,4.25) (4.83,4.25) |
| D1 | 2: (7.13,4.25) (7.59,4.25) |
| D0 | 2: (6.67,1.19) (7.13,1.19) |
| Y2 | 6: (1.61,3.23) (1.61,3.57) (1.61,3.91) ... |
| Y3 | 6: (2.99,0.51) (2.99,0.85) (2.99,1.19) ... |
| Y1 | 6: (2.07,0.51) (2.07,0.85) (2.07,1.19) ... |
| Y0 | 2: (7.59,1.87) (7.59,2.21) |
| V | 2: (5.75,3.23) (5.75,3.57) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

