# delab130__mcc4_1

4-bit Manchester carry chain, precharged (dynamic), feedback keepers, static output inverters (27 transistors)

Size: 8.74 x 5.44 um (47.55 um2, 19 sites of 0.46 um, double height), 27 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__mcc4_1.png)

The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um: pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right.

## Against the kit

The catalogue's targets, judged by compare/targets.tcl on the project's bench (EDP: worst delay x energy per toggle, ours over the kit's):

| target | at most | measured | verdict |
|---|---|---|---|
| area (LEF SIZE) | 38.04 um2 | 47.55 um2 | MISS |

![worst delay and energy against load at tt, ss and ff, ours and the kit's](delab130__mcc4_1.svg)

From the Liberty files at input transition 0.1224745 ns: the worst cell delay over all arcs (rise and fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of the output whose index ends first), the kit's at the same loads within its own index.

## Function

| output | function |
|---|---|
| C1 | `CLK & (G0 \| (P0 & CIN))` |
| C2 | `CLK & (G1 \| (P1 & (G0 \| (P0 & CIN))))` |
| C3 | `CLK & (G2 \| (P2 & (G1 \| (P1 & (G0 \| (P0 & CIN))))))` |
| C4 | `CLK & (G3 \| (P3 & (G2 \| (P2 & (G1 \| (P1 & (G0 \| (P0 & CIN))))))))` |

(10 inputs: the truth table has 1024 rows; the expressions above are the function.)

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNF | nfet_01v8 0.61/0.15 |
| MNCI | nfet_01v8 0.61/0.15 |
| MNP0 | nfet_01v8 0.61/0.15 |
| MNP1 | nfet_01v8 0.61/0.15 |
| MNP2 | nfet_01v8 0.61/0.15 |
| MNP3 | nfet_01v8 0.61/0.15 |
| MNG0 | nfet_01v8 0.42/0.15 |
| MNG1 | nfet_01v8 0.42/0.15 |
| MNG2 | nfet_01v8 0.42/0.15 |
| MNG3 | nfet_01v8 0.42/0.15 |
| MPR0 | pfet_01v8_hvt 0.42/0.15 |
| MPR1 | pfet_01v8_hvt 0.42/0.15 |
| MPR2 | pfet_01v8_hvt 0.42/0.15 |
| MPR3 | pfet_01v8_hvt 0.42/0.15 |
| MPR4 | pfet_01v8_hvt 0.42/0.15 |
| MPK1 | pfet_01v8_hvt 0.42/0.55 |
| MPK2 | pfet_01v8_hvt 0.42/0.55 |
| MPK3 | pfet_01v8_hvt 0.42/0.55 |
| MPK4 | pfet_01v8_hvt 0.42/0.55 |
| MNO1 | nfet_01v8 0.42/0.15 |
| MNO2 | nfet_01v8 0.42/0.15 |
| MNO3 | nfet_01v8 0.42/0.15 |
| MNO4 | nfet_01v8 0.42/0.15 |
| MPO1 | pfet_01v8_hvt 0.42/0.15 |
| MPO2 | pfet_01v8_hvt 0.42/0.15 |
| MPO3 | pfet_01v8_hvt 0.42/0.15 |
| MPO4 | pfet_01v8_hvt 0.42/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

Clocked cell: precharge while CLK = 0, evaluate while CLK = 1; its bench (verify/sim_dynamic.tcl, R+C extraction, kit inv_2 drivers, 5 fF loads) runs every valid input pattern through a precharge/evaluate cycle, and holds the dynamic nodes against leakage.

| check | measured | result |
|---|---|---|
| sim_tt_function | 162 cycles (pre+eval 4.0 ns), RC | PASS |
| sim_tt_swing | high 1.800 low 0.000 V | PASS |
| | stated: >=1.620 <=0.180 | |
| sim_tt_precharge | nodes >= 1.799 V at its end | PASS |
| | stated: >=1.620 | |
| sim_tt_charge | held node >= 1.622 V, out <= 0.008 V | PASS |
| | stated: >=1.530, out <=0.180; worst C1 node, CIN=1 P0=0 P1=0 P2=0 P3=0 G0=0 G1=1 G2=0 G3=0 | |
| sim_tt_delay | worst 995.8 ps CLK->C4 rise, per output C1 575.7 C2 772.5 C3 927.5 C4 995.8, reset 295.1 ps | info |
| sim_tt_energy | 112.89 fJ/cycle | info |
| sim_ss_function | 162 cycles (pre+eval 6.0 ns), RC | PASS |
| sim_ss_swing | high 1.598 low 0.000 V | PASS |
| | stated: >=1.440 <=0.160 | |
| sim_ss_precharge | nodes >= 1.599 V at its end | PASS |
| | stated: >=1.440 | |
| sim_ss_charge | held node >= 1.457 V, out <= 0.008 V | PASS |
| | stated: >=1.360, out <=0.160; worst C1 node, CIN=1 P0=0 P1=0 P2=0 P3=0 G0=0 G1=1 G2=0 G3=0 | |
| sim_ss_delay | worst 1963.8 ps CLK->C4 rise, per output C1 1053.6 C2 1464.0 C3 1820.9 C4 1963.8, reset 494.3 ps | info |
| sim_ss_energy | 92.33 fJ/cycle | info |
| keeper_ss | held node >= 1.595 V for 100 us, out <= 0.000 V | PASS |
| | stated: >=1.440 for 100 us, out <=0.160 (1.60 V) | |
| | no keeper: 1.287 V 1 ns into evaluate, 1.076 V at 100 us; below the stated level 0.16 ns into evaluate, below VDD/2 never in 100 us | |
| keeper_leak | held node >= 1.596 V for 100 us, out <= 0.001 V | PASS |
| | stated: >=1.440 for 100 us, out <=0.160 (1.60 V) | |
| | no keeper: 1.264 V 1 ns into evaluate, 0.341 V at 100 us; below the stated level 0.11 ns into evaluate, below VDD/2 at 30.37 us | |

Stated swing: full (within 10% of the rails).
No single kit cell computes this function.

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family.

| tt | 0.5 fF | 1.0 fF | 2.2 fF | 4.6 fF | 9.6 fF | 20.2 fF | 42.3 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__mcc4_1** | 822 | 849 | 901 | 1001 | 1188 | 1537 | 2199 | 0.076 | 5.33 |

| ss | 0.5 fF | 0.9 fF | 1.6 fF | 2.9 fF | 5.3 fF | 9.6 fF | 17.3 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__mcc4_1** | 1586 | 1625 | 1691 | 1802 | 1986 | 2285 | 2777 | 0.084 | 5.20 |

| ff | 0.5 fF | 1.1 fF | 2.5 fF | 5.7 fF | 12.7 fF | 28.5 fF | 64.0 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|---|---|
| **delab130__mcc4_1** | 505 | 524 | 565 | 648 | 815 | 1148 | 1837 | 0.110 | 5.44 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| CLK | 2: (0.23,1.19) (0.69,1.19) |
| CIN | 2: (1.15,1.19) (1.61,1.19) |
| P0 | 2: (2.07,1.19) (2.07,1.53) |
| G0 | 2: (2.99,1.19) (2.99,1.53) |
| G1 | 2: (3.45,1.19) (3.45,1.53) |
| P1 | 2: (4.37,1.19) (4.37,1.53) |
| P2 | 2: (5.75,1.19) (5.75,1.53) |
| G2 | 2: (6.67,1.19) (6.67,1.53) |
| G3 | 2: (7.13,1.19) (7.13,1.53) |
| P3 | 2: (8.05,1.19) (8.05,1.53) |
| C2 | 2: (0.23,3.23) (0.23,3.57) |
| C1 | 2: (3.91,3.23) (3.91,3.57) |
| C3 | 2: (4.83,3.23) (4.83,3.57) |
| C4 | 2: (8.51,3.23) (8.51,3.57) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

