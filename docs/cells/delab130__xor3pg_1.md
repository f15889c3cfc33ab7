# delab130__xor3pg_1

3-input XOR, pass gate (8 transistors, the 4 pass nmos drawn as 2 fingers each; two method-1 XNOR2 levels, C propagates, unrestored)

Size: 2.76 x 5.44 um (15.01 um2, 6 sites of 0.46 um, double height), 8 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xor3pg_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__xor3_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 16.64 um2 | 15.01 um2 | ok |
| EDP over the kit's, tt | 0.8 | 0.438 | ok |
| EDP over the kit's, ss | 0.8 | 0.610 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__xor3pg_1.svg)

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
| MP1 | pfet_01v8_hvt 0.75/0.15 |
| MP2 | pfet_01v8_hvt 0.75/0.15 |
| MN1 | nfet_01v8 2 x 0.61/0.15 |
| MN2 | nfet_01v8 2 x 0.61/0.15 |
| MP3 | pfet_01v8_hvt 0.75/0.15 |
| MP4 | pfet_01v8_hvt 0.75/0.15 |
| MN3 | nfet_01v8 2 x 0.61/0.15 |
| MN4 | nfet_01v8 2 x 0.61/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xor3pg_1 | 1.046 / 0.000 | 439.0 | 178.8 | 28.48 | 88.5 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xor3_1 | 1.800 / 0.000 | 425.0 | 276.6 | 52.93 | 70.6 |
| ss (1.60 V, 100 C) | delab130__xor3pg_1 | 0.895 / 0.001 | 740.4 | 351.4 | 23.04 | 143.7 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xor3_1 | 1.600 / 0.000 | 709.4 | 446.5 | 42.88 | 99.5 |

Stated swing: tt {min_high 1.00 max_low 0.10} ss {min_high 0.85 max_low 0.10}.

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xor3_1 from its own Liberty at the same points.

| tt | 0.5 fF | 0.6 fF | 0.8 fF | 1.0 fF | 1.3 fF | 1.6 fF | 2.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor3pg_1** | 350 | 353 | 358 | 363 | 370 | 379 | 391 | 0.088 | 11.22 |
| sky130_fd_sc_hd__xor3_1 | 385 | 387 | 389 | 392 | 396 | 400 | 405 | 0.015 | 5.28 |

| ss | 0.5 fF | 0.6 fF | 0.8 fF | 1.0 fF | 1.3 fF | 1.6 fF | 2.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor3pg_1** | 548 | 555 | 563 | 574 | 587 | 604 | 625 | 0.144 | 11.74 |
| sky130_fd_sc_hd__xor3_1 | 769 | 773 | 776 | 781 | 788 | 795 | 802 | 19.504 | 5.37 |

| ff | 0.5 fF | 0.6 fF | 0.8 fF | 1.0 fF | 1.3 fF | 1.6 fF | 2.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor3pg_1** | 257 | 259 | 262 | 266 | 271 | 277 | 285 | 0.088 | 10.76 |
| sky130_fd_sc_hd__xor3_1 | 243 | 244 | 246 | 248 | 250 | 252 | 255 | 0.029 | 5.29 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 3: (2.53,0.51) (2.53,0.85) (2.53,1.19) |
| B | 3: (0.69,1.19) (1.15,1.19) (1.61,1.19) |
| C | 3: (0.69,4.25) (1.15,4.25) (1.61,4.25) |
| Y | 2: (0.23,3.91) (0.23,4.25) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

