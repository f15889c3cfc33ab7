# delab130__xor3tg_1

3-input XOR, transmission gate (14 transistors: A inverter, full-swing XNOR2 of pass nmos and pmos, X and C inverters, two TGs)

Size: 3.22 x 5.44 um (17.52 um2, 7 sites of 0.46 um, double height), 14 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xor3tg_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__xor3_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 16.64 um2 | 17.52 um2 | MISS |
| EDP over the kit's, tt | 0.5 | 0.445 | ok |
| EDP over the kit's, ss | 0.5 | 0.416 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__xor3tg_1.svg)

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
| MNI | nfet_01v8 0.42/0.15 |
| MPI | pfet_01v8_hvt 0.75/0.15 |
| MN1 | nfet_01v8 0.42/0.15 |
| MN2 | nfet_01v8 0.42/0.15 |
| MPT | pfet_01v8_hvt 0.75/0.15 |
| MPB | pfet_01v8_hvt 0.75/0.15 |
| MP5 | pfet_01v8_hvt 0.55/0.15 |
| MN5 | nfet_01v8 0.42/0.15 |
| MP6 | pfet_01v8_hvt 0.55/0.15 |
| MN6 | nfet_01v8 0.42/0.15 |
| MN3 | nfet_01v8 0.42/0.15 |
| MP4 | pfet_01v8_hvt 0.55/0.15 |
| MN4 | nfet_01v8 0.42/0.15 |
| MP3 | pfet_01v8_hvt 0.55/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xor3tg_1 | 1.800 / 0.000 | 317.6 | 174.0 | 31.51 | 44.9 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xor3_1 | 1.800 / 0.000 | 425.0 | 276.6 | 52.93 | 70.6 |
| ss (1.60 V, 100 C) | delab130__xor3tg_1 | 1.600 / 0.000 | 499.5 | 287.6 | 25.34 | 45.5 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xor3_1 | 1.600 / 0.000 | 709.4 | 446.5 | 42.88 | 99.5 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xor3_1 from its own Liberty at the same points.

| tt | 0.5 fF | 0.6 fF | 0.8 fF | 1.0 fF | 1.3 fF | 1.6 fF | 2.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor3tg_1** | 299 | 300 | 302 | 304 | 307 | 310 | 314 | 0.045 | 10.15 |
| delab130__xor3tg_2 | 404 | 404 | 405 | 406 | 408 | 410 | 412 | 0.289 | 9.53 |
| delab130__xor3tg_4 | 426 | 426 | 427 | 427 | 428 | 429 | 431 | 0.298 | 9.53 |
| sky130_fd_sc_hd__xor3_1 | 385 | 387 | 389 | 392 | 396 | 400 | 405 | 0.015 | 5.28 |

| ss | 0.5 fF | 0.6 fF | 0.8 fF | 1.0 fF | 1.3 fF | 1.6 fF | 2.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor3tg_1** | 446 | 448 | 450 | 453 | 457 | 462 | 469 | 0.046 | 9.85 |
| delab130__xor3tg_2 | 1158 | 1159 | 1161 | 1162 | 1165 | 1167 | 1170 | 0.212 | 9.62 |
| delab130__xor3tg_4 | 1193 | 1194 | 1194 | 1195 | 1197 | 1198 | 1200 | 0.224 | 9.62 |
| sky130_fd_sc_hd__xor3_1 | 769 | 773 | 776 | 781 | 788 | 795 | 802 | 19.504 | 5.37 |

| ff | 0.5 fF | 0.6 fF | 0.8 fF | 1.0 fF | 1.3 fF | 1.6 fF | 2.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor3tg_1** | 225 | 226 | 227 | 229 | 231 | 233 | 236 | 0.067 | 10.42 |
| delab130__xor3tg_2 | 267 | 267 | 268 | 269 | 270 | 272 | 273 | 0.455 | 10.56 |
| delab130__xor3tg_4 | 296 | 297 | 297 | 298 | 298 | 299 | 300 | 0.472 | 9.41 |
| sky130_fd_sc_hd__xor3_1 | 243 | 244 | 246 | 248 | 250 | 252 | 255 | 0.029 | 5.29 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (2.53,0.51) (2.99,0.51) |
| B | 3: (1.15,1.19) (1.61,1.19) (2.07,1.19) |
| C | 3: (0.23,3.91) (0.23,4.25) (0.23,4.59) |
| Y | 4: (2.53,3.57) (2.53,3.91) (2.53,4.25) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

