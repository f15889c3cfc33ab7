# delab130__prio_1

priority arbiter bit G = R & !HI, HO = R | HI, drive 1 (NOR2 + INV, INV + NAND2 + INV; 18 transistors, full swing)

Size: 4.14 x 5.44 um (22.52 um2, 9 sites of 0.46 um, double height), 18 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__prio_1.png)

## Function

| output | function |
|---|---|
| G | `R & !HI` |
| HO | `R \| HI` |

| R | HI | G | HO |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 |

## Transistors (W/L in um)

| device | type and W/L |
|---|---|
| MNR | nfet_01v8 0.42/0.15 |
| MNH | nfet_01v8 0.42/0.15 |
| MPR | pfet_01v8_hvt 0.80/0.15 |
| MPH | pfet_01v8_hvt 0.80/0.15 |
| MNO1 | nfet_01v8 0.42/0.15 |
| MNO2 | nfet_01v8 0.42/0.15 |
| MPO1 | pfet_01v8_hvt 0.64/0.15 |
| MPO2 | pfet_01v8_hvt 0.64/0.15 |
| MNI | nfet_01v8 0.42/0.15 |
| MPI | pfet_01v8_hvt 0.64/0.15 |
| MNGR | nfet_01v8 0.42/0.15 |
| MNGH | nfet_01v8 0.42/0.15 |
| MPGR | pfet_01v8_hvt 0.64/0.15 |
| MPGH | pfet_01v8_hvt 0.64/0.15 |
| MNG1 | nfet_01v8 0.42/0.15 |
| MNG2 | nfet_01v8 0.42/0.15 |
| MPG1 | pfet_01v8_hvt 0.64/0.15 |
| MPG2 | pfet_01v8_hvt 0.64/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__prio_1 | 1.800 / 0.000 | 197.1 | 156.3 | 24.97 | 36.0 |
| ss (1.60 V, 100 C) | delab130__prio_1 | 1.600 / 0.000 | 320.0 | 249.8 | 19.85 | 35.1 |

Stated swing: full (within 10% of the rails).
Kit cell sky130_fd_sc_hd__nor2b_1: not on this bench (it does not compute the same function with the same pins).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__nor2b_1 from its own Liberty at the same points.

| tt | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__prio_1** | 213 | 229 | 251 | 303 | 420 | 0.036 | 4.43 |
| delab130__prio_2 | 224 | 235 | 252 | 279 | 357 | 0.037 | 5.01 |
| sky130_fd_sc_hd__nor2b_1 | 146 | 159 | 187 | 295 | 533 | 0.002 | 2.37 |

| ss | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__prio_1** | 314 | 342 | 379 | 455 | 622 | 0.035 | 4.34 |
| delab130__prio_2 | 321 | 337 | 361 | 401 | 510 | 0.047 | 4.92 |
| sky130_fd_sc_hd__nor2b_1 | 259 | 284 | 314 | 491 | 898 | 3.830 | 2.38 |

| ff | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__prio_1** | 162 | 174 | 188 | 227 | 317 | 0.058 | 4.50 |
| delab130__prio_2 | 176 | 184 | 197 | 217 | 290 | 0.064 | 5.08 |
| sky130_fd_sc_hd__nor2b_1 | 105 | 115 | 132 | 206 | 378 | 0.003 | 2.36 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| R | 2: (0.23,4.25) (0.69,4.25) |
| HI | 4: (0.23,1.19) (0.69,1.19) (1.15,1.19) ... |
| HO | 4: (2.99,0.85) (2.99,1.19) (2.99,1.53) ... |
| G | 4: (2.99,3.57) (2.99,3.91) (2.99,4.25) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

