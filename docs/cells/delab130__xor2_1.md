# delab130__xor2_1

2-input XOR, method 2 with the output sense inverted (10 transistors, transmission gates, full swing)

Size: 2.76 x 5.44 um (15.01 um2, 6 sites of 0.46 um, double height), 10 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__xor2_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__xor2_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 8.76 um2 | 15.01 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.700 | ok |
| EDP over the kit's, ss | 0.8 | 0.789 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__xor2_1.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

## Function

| output | function |
|---|---|
| Y | `A ^ B` |

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 1 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 1 | 0 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MN1 | nfet_01v8 0.42/0.15 |
| MN2 | nfet_01v8 0.42/0.15 |
| MP1 | pfet_01v8_hvt 0.42/0.15 |
| MP2 | pfet_01v8_hvt 0.42/0.15 |
| MN3 | nfet_01v8 0.42/0.15 |
| MN4 | nfet_01v8 0.42/0.15 |
| MP3 | pfet_01v8_hvt 0.96/0.15 |
| MN5 | nfet_01v8 0.42/0.15 |
| MP4 | pfet_01v8_hvt 0.96/0.15 |
| MN6 | nfet_01v8 0.42/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__xor2_1 | 1.800 / 0.000 | 136.0 | 94.1 | 29.12 | 29.2 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__xor2_1 | 1.800 / 0.000 | 191.4 | 150.6 | 29.54 | 15.5 |
| ss (1.60 V, 100 C) | delab130__xor2_1 | 1.600 / 0.000 | 233.4 | 163.9 | 23.15 | 29.6 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__xor2_1 | 1.600 / 0.000 | 287.3 | 228.5 | 23.84 | 25.5 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__xor2_1 from its own Liberty at the same points.

| tt | 0.5 fF | 1.0 fF | 2.1 fF | 4.3 fF | 8.7 fF | 17.9 fF | 36.6 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor2_1** | 129 | 134 | 145 | 165 | 205 | 288 | 459 | 0.029 | 12.35 |
| sky130_fd_sc_hd__xor2_1 | 170 | 174 | 180 | 194 | 254 | 378 | 629 | 0.004 | 4.38 |

| ss | 0.5 fF | 1.0 fF | 1.8 fF | 3.5 fF | 6.6 fF | 12.7 fF | 24.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor2_1** | 178 | 186 | 202 | 230 | 283 | 383 | 576 | 0.030 | 10.88 |
| sky130_fd_sc_hd__xor2_1 | 288 | 294 | 303 | 320 | 349 | 483 | 738 | 4.695 | 4.41 |

| ff | 0.5 fF | 1.1 fF | 2.3 fF | 4.9 fF | 10.5 fF | 22.5 fF | 48.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__xor2_1** | 105 | 109 | 116 | 131 | 162 | 231 | 383 | 0.045 | 13.54 |
| sky130_fd_sc_hd__xor2_1 | 120 | 123 | 128 | 152 | 206 | 321 | 568 | 0.005 | 4.36 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 3: (0.69,4.25) (1.15,4.25) (1.61,4.25) |
| B | 2: (0.23,3.23) (0.69,3.23) |
| Y | 4: (1.61,3.23) (1.61,3.57) (2.07,3.23) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

