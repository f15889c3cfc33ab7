# delab130__mux2i_1

inverting 2:1 mux Y = !(S ? A1 : A0) (select inverter, two TGs, output inverter; 8 transistors, full swing)

Size: 1.84 x 5.44 um (10.01 um2, 4 sites of 0.46 um, double height), 8 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__mux2i_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__mux2i_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 10.01 um2 | 10.01 um2 | ok |
| EDP over the kit's, tt | 0.8 | 0.706 | ok |
| EDP over the kit's, ss | 0.8 | 0.780 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__mux2i_1.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

## Function

| output | function |
|---|---|
| Y | `!(S ? A1 : A0)` |

| S | A0 | A1 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 0 |
| 1 | 1 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 0 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNS | nfet_01v8 0.52/0.15 |
| MPS | pfet_01v8_hvt 0.79/0.15 |
| MN0 | nfet_01v8 0.42/0.15 |
| MP0 | pfet_01v8_hvt 0.42/0.15 |
| MN1 | nfet_01v8 0.42/0.15 |
| MP1 | pfet_01v8_hvt 0.42/0.15 |
| MNO | nfet_01v8 0.52/0.15 |
| MPO | pfet_01v8_hvt 0.79/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__mux2i_1 | 1.800 / 0.000 | 167.7 | 125.4 | 15.99 | 26.3 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__mux2i_1 | 1.800 / 0.000 | 211.6 | 119.1 | 17.96 | 15.8 |
| ss (1.60 V, 100 C) | delab130__mux2i_1 | 1.600 / 0.000 | 274.3 | 206.7 | 12.93 | 27.5 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__mux2i_1 | 1.600 / 0.000 | 313.5 | 179.4 | 14.51 | 22.6 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__mux2i_1 from its own Liberty at the same points.

| tt | 0.5 fF | 1.2 fF | 2.9 fF | 7.1 fF | 17.2 fF | 41.6 fF | 100.7 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__mux2i_1** | 165 | 173 | 192 | 234 | 335 | 579 | 1168 | 0.026 | 5.10 |
| sky130_fd_sc_hd__mux2i_1 | 155 | 166 | 192 | 254 | 404 | 763 | - | 0.006 | 4.65 |

| ss | 0.5 fF | 1.1 fF | 2.6 fF | 6.1 fF | 13.9 fF | 32.0 fF | 73.6 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__mux2i_1** | 244 | 254 | 273 | 311 | 421 | 672 | 1249 | 0.027 | 5.13 |
| sky130_fd_sc_hd__mux2i_1 | 264 | 282 | 320 | 408 | 608 | 1063 | 2106 | 5.482 | 4.67 |

| ff | 0.5 fF | 1.2 fF | 3.1 fF | 7.7 fF | 19.2 fF | 47.8 fF | 118.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__mux2i_1** | 131 | 138 | 154 | 193 | 289 | 526 | 1116 | 0.041 | 5.04 |
| sky130_fd_sc_hd__mux2i_1 | 102 | 110 | 129 | 176 | 292 | 585 | - | 0.008 | 4.68 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| S | 2: (0.69,1.19) (1.15,1.19) |
| A1 | 2: (0.69,4.25) (1.15,4.25) |
| A0 | 2: (0.69,3.23) (1.15,3.23) |
| Y | 6: (1.61,0.51) (1.61,0.85) (1.61,1.19) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

