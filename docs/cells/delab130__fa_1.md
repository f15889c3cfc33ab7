# delab130__fa_1

full adder, mirror carry and sum stages + output inverters, drive 1 (32 devices: the 28-transistor mirror adder with two-finger output inverters, full swing)

Size: 5.98 x 5.44 um (32.53 um2, 13 sites of 0.46 um, double height), 32 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__fa_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets against sky130_fd_sc_hd__fa_1, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 20.02 um2 | 32.53 um2 | MISS |
| EDP over the kit's, tt | 0.8 | 0.797 | ok |
| EDP over the kit's, ss | 0.8 | 0.753 | ok |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__fa_1.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

## Function

| output | function |
|---|---|
| COUT | `(A & B) \| (CIN & (A \| B))` |
| SUM | `A ^ B ^ CIN` |

| A | B | CIN | COUT | SUM |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 |
| 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 |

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
| MNSA1 | nfet_01v8 0.42/0.15 |
| MNSB1 | nfet_01v8 0.42/0.15 |
| MNSC1 | nfet_01v8 0.42/0.15 |
| MNSA3 | nfet_01v8 0.42/0.15 |
| MNSB3 | nfet_01v8 0.42/0.15 |
| MNSC3 | nfet_01v8 0.42/0.15 |
| MNSN | nfet_01v8 0.42/0.15 |
| MPSA1 | pfet_01v8_hvt 0.64/0.15 |
| MPSB1 | pfet_01v8_hvt 0.64/0.15 |
| MPSC1 | pfet_01v8_hvt 0.64/0.15 |
| MPSA3 | pfet_01v8_hvt 0.64/0.15 |
| MPSB3 | pfet_01v8_hvt 0.64/0.15 |
| MPSC3 | pfet_01v8_hvt 0.64/0.15 |
| MPSN | pfet_01v8_hvt 0.64/0.15 |
| MNO1 | nfet_01v8 0.42/0.15 |
| MNO2 | nfet_01v8 0.42/0.15 |
| MPO1 | pfet_01v8_hvt 0.64/0.15 |
| MPO2 | pfet_01v8_hvt 0.64/0.15 |
| MNS1 | nfet_01v8 0.42/0.15 |
| MNS2 | nfet_01v8 0.42/0.15 |
| MPS1 | pfet_01v8_hvt 0.64/0.15 |
| MPS2 | pfet_01v8_hvt 0.64/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__fa_1 | 1.800 / 0.000 | 471.7 | 308.6 | 48.51 | 43.9 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__fa_1 | 1.800 / 0.000 | 624.5 | 372.1 | 45.99 | 37.0 |
| ss (1.60 V, 100 C) | delab130__fa_1 | 1.600 / 0.000 | 769.1 | 507.3 | 38.58 | 42.4 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__fa_1 | 1.600 / 0.000 | 1078.8 | 638.3 | 36.52 | 39.1 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__fa_1 from its own Liberty at the same points.

| tt | 0.5 fF | 1.3 fF | 3.4 fF | 8.7 fF | 22.5 fF | 58.3 fF | 151.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__fa_1** | 482 | 489 | 504 | 537 | 617 | 833 | 1395 | 0.044 | 6.44 |
| delab130__fa_2 | 489 | 494 | 505 | 528 | 583 | 729 | 1112 | 0.045 | 7.48 |
| delab130__fa_4 | 602 | 605 | 612 | 627 | 657 | 728 | 921 | 0.064 | 8.46 |
| sky130_fd_sc_hd__fa_1 | 526 | 535 | 555 | 596 | 690 | 930 | 1547 | 0.007 | 6.73 |

| ss | 0.5 fF | 1.2 fF | 3.1 fF | 7.6 fF | 18.9 fF | 46.7 fF | 115.9 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__fa_1** | 749 | 760 | 781 | 825 | 920 | 1159 | 1759 | 0.042 | 6.30 |
| delab130__fa_2 | 734 | 742 | 757 | 787 | 851 | 1006 | 1394 | 0.055 | 7.33 |
| delab130__fa_4 | 894 | 898 | 908 | 927 | 965 | 1045 | 1238 | 0.085 | 8.31 |
| sky130_fd_sc_hd__fa_1 | 1099 | 1115 | 1146 | 1205 | 1331 | 1624 | 2344 | 9.699 | 6.50 |

| ff | 0.5 fF | 1.3 fF | 3.4 fF | 8.7 fF | 22.5 fF | 58.3 fF | 151.1 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__fa_1** | 344 | 350 | 361 | 384 | 446 | 614 | 1050 | 0.066 | 6.56 |
| delab130__fa_2 | 362 | 367 | 376 | 395 | 444 | 575 | 920 | 0.072 | 7.60 |
| delab130__fa_4 | 459 | 461 | 467 | 478 | 503 | 565 | 739 | 0.108 | 8.58 |
| sky130_fd_sc_hd__fa_1 | 333 | 339 | 352 | 380 | 451 | 633 | 1102 | 0.007 | 6.99 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (1.15,1.19) (1.61,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| COUT | 3: (2.99,1.19) (3.45,1.19) (3.91,1.19) |
| CIN | 2: (2.07,4.25) (2.53,4.25) |
| SUM | 2: (5.29,4.25) (5.75,4.25) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

