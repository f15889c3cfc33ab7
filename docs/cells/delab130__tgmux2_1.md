# delab130__tgmux2_1

carry-skip 2:1 TG mux Y = S ? A1 : A0 (select inverter, two TGs, 2-inverter buffer; 10 transistors, non-inverting, full swing)

Size: 3.22 x 5.44 um (17.52 um2, 7 sites of 0.46 um, double height), 10 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__tgmux2_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__mux2_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 11.26 um2 | 17.52 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.682 | ok |
| EDP over the kit's, ss | 0.8 | 0.619 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__tgmux2_1.svg)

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

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__tgmux2_1 | 1.800 / 0.000 | 194.9 | 149.4 | 21.83 | 29.6 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__mux2_1 | 1.800 / 0.000 | 343.0 | 238.1 | 18.19 | 22.0 |
| ss (1.60 V, 100 C) | delab130__tgmux2_1 | 1.600 / 0.000 | 300.3 | 231.2 | 17.72 | 40.2 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__mux2_1 | 1.600 / 0.000 | 587.4 | 404.2 | 14.64 | 23.7 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__mux2_1 from its own Liberty at the same points.

| tt | 0.5 fF | 1.2 fF | 3.1 fF | 7.8 fF | 19.5 fF | 48.7 fF | 121.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__tgmux2_1** | 217 | 221 | 230 | 250 | 332 | 575 | 1183 | 0.030 | 7.13 |
| delab130__tgmux2_2 | 231 | 235 | 241 | 254 | 280 | 382 | 689 | 0.034 | 7.15 |
| sky130_fd_sc_hd__mux2_1 | 308 | 317 | 335 | 367 | 424 | 535 | 943 | 0.004 | 3.40 |

| ss | 0.5 fF | 1.2 fF | 2.8 fF | 6.7 fF | 16.0 fF | 38.0 fF | 90.4 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__tgmux2_1** | 305 | 311 | 323 | 347 | 431 | 682 | 1279 | 0.040 | 7.27 |
| delab130__tgmux2_2 | 325 | 329 | 338 | 354 | 385 | 480 | 780 | 0.044 | 7.29 |
| sky130_fd_sc_hd__mux2_1 | 666 | 683 | 714 | 769 | 867 | 1040 | 1379 | 6.128 | 3.27 |

| ff | 0.5 fF | 1.3 fF | 3.2 fF | 8.2 fF | 20.9 fF | 53.1 fF | 135.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__tgmux2_1** | 170 | 174 | 181 | 197 | 293 | 535 | 1148 | 0.049 | 6.97 |
| delab130__tgmux2_2 | 183 | 185 | 191 | 201 | 221 | 343 | 653 | 0.058 | 7.00 |
| sky130_fd_sc_hd__mux2_1 | 191 | 197 | 210 | 232 | 274 | 389 | 758 | 0.003 | 3.56 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| S | 2: (0.23,1.19) (0.69,1.19) |
| A1 | 3: (0.23,3.23) (0.23,3.57) (0.23,3.91) |
| A0 | 2: (1.61,4.93) (2.07,4.93) |
| Y | 2: (2.99,1.87) (2.99,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

