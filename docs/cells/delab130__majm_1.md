# delab130__majm_1

majority carry, mirror stage + output inverter, drive 1 (14 transistors: 10 + a two-finger inverter, full swing)

Size: 5.06 x 5.44 um (27.53 um2, 11 sites of 0.46 um, double height), 14 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__majm_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__maj3_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 10.01 um2 | 27.53 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.637 | ok |
| EDP over the kit's, ss | 0.8 | 0.590 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__majm_1.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

## Function

| output | function |
|---|---|
| COUT | `(A & B) \| (C & (A \| B))` |

| A | B | C | COUT |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 |
| 0 | 1 | 0 | 0 |
| 1 | 1 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 1 | 1 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNA1 | nfet_01v8 0.42/0.15 |
| MNB1 | nfet_01v8 0.42/0.15 |
| MNA2 | nfet_01v8 0.42/0.15 |
| MNB2 | nfet_01v8 0.42/0.15 |
| MNC | nfet_01v8 0.42/0.15 |
| MPA1 | pfet_01v8_hvt 0.64/0.15 |
| MPB1 | pfet_01v8_hvt 0.64/0.15 |
| MPA2 | pfet_01v8_hvt 0.64/0.15 |
| MPB2 | pfet_01v8_hvt 0.64/0.15 |
| MPC | pfet_01v8_hvt 0.64/0.15 |
| MNO1 | nfet_01v8 0.42/0.15 |
| MNO2 | nfet_01v8 0.42/0.15 |
| MPO1 | pfet_01v8_hvt 0.64/0.15 |
| MPO2 | pfet_01v8_hvt 0.64/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__majm_1 | 1.800 / 0.000 | 259.7 | 195.2 | 18.44 | 20.6 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__maj3_1 | 1.800 / 0.000 | 404.7 | 265.6 | 18.57 | 22.7 |
| ss (1.60 V, 100 C) | delab130__majm_1 | 1.600 / 0.000 | 409.4 | 318.8 | 14.78 | 18.8 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__maj3_1 | 1.600 / 0.000 | 688.6 | 449.9 | 14.89 | 23.4 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__maj3_1 from its own Liberty at the same points.

| tt | 0.5 fF | 1.3 fF | 3.4 fF | 8.7 fF | 22.5 fF | 58.3 fF | 151.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__majm_1** | 271 | 279 | 295 | 324 | 378 | 523 | 1093 | 0.021 | 3.75 |
| delab130__majm_2 | 274 | 280 | 292 | 315 | 356 | 435 | 805 | 0.021 | 4.38 |
| delab130__majm_4 | 331 | 335 | 343 | 360 | 391 | 447 | 554 | 0.030 | 4.99 |
| sky130_fd_sc_hd__maj3_1 | 344 | 354 | 374 | 411 | 480 | 615 | 1177 | 0.002 | 3.05 |

| ss | 0.5 fF | 1.2 fF | 3.1 fF | 7.6 fF | 18.9 fF | 46.9 fF | 116.3 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__majm_1** | 407 | 419 | 441 | 481 | 553 | 693 | 1289 | 0.019 | 3.67 |
| delab130__majm_2 | 400 | 408 | 424 | 454 | 506 | 603 | 927 | 0.025 | 4.29 |
| delab130__majm_4 | 483 | 488 | 499 | 520 | 559 | 628 | 755 | 0.039 | 4.90 |
| sky130_fd_sc_hd__maj3_1 | 731 | 748 | 782 | 844 | 963 | 1191 | 1650 | 3.674 | 2.96 |

| ff | 0.5 fF | 1.3 fF | 3.4 fF | 8.7 fF | 22.5 fF | 58.3 fF | 151.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__majm_1** | 197 | 203 | 214 | 235 | 274 | 394 | 837 | 0.032 | 3.81 |
| delab130__majm_2 | 206 | 211 | 220 | 237 | 268 | 340 | 693 | 0.035 | 4.44 |
| delab130__majm_4 | 258 | 261 | 267 | 279 | 303 | 347 | 432 | 0.053 | 5.06 |
| sky130_fd_sc_hd__maj3_1 | 205 | 212 | 226 | 253 | 304 | 404 | 856 | 0.003 | 3.19 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (1.15,1.19) (1.61,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| C | 2: (2.99,1.19) (3.45,1.19) |
| COUT | 4: (3.91,0.85) (3.91,1.19) (3.91,1.53) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

