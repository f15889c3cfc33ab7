# delab130__tgmux2_2

carry-skip 2:1 TG mux Y = S ? A1 : A0 (select inverter, two TGs, 2-inverter buffer with a two-finger output inverter, drive 2; 11 transistors, non-inverting, full swing)

Size: 3.68 x 5.44 um (20.02 um2, 8 sites of 0.46 um, double height), 11 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__tgmux2_2.png)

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
| MNB3 | nfet_01v8 0.61/0.15 |
| MPB3 | pfet_01v8_hvt 0.96/0.15 |

## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__tgmux2_2 | 1.800 / 0.000 | 205.7 | 151.1 | 16.91 | 34.3 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__mux2_2 | 1.800 / 0.000 | 341.9 | 227.9 | 15.84 | 24.9 |
| ss (1.60 V, 100 C) | delab130__tgmux2_2 | 1.600 / 0.000 | 315.1 | 234.5 | 13.55 | 44.4 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__mux2_2 | 1.600 / 0.000 | 539.0 | 367.9 | 12.59 | 28.3 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__mux2_2 from its own Liberty at the same points.

| tt | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__tgmux2_1 | 222 | 242 | 275 | 412 | 728 | 0.030 | 7.94 |
| **delab130__tgmux2_2** | 236 | 250 | 267 | 300 | 459 | 0.034 | 7.96 |
| sky130_fd_sc_hd__mux2_2 | 330 | 356 | 384 | 429 | 506 | 0.004 | 3.21 |

| ss | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__tgmux2_1 | 312 | 341 | 394 | 580 | 1011 | 0.040 | 8.08 |
| **delab130__tgmux2_2** | 331 | 352 | 377 | 429 | 646 | 0.044 | 8.10 |
| sky130_fd_sc_hd__mux2_2 | 660 | 711 | 759 | 842 | 993 | 6.320 | 3.15 |

| ff | 1.0 fF | 5.4 fF | 12.4 fF | 28.7 fF | 66.5 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| delab130__tgmux2_1 | 174 | 189 | 232 | 354 | 638 | 0.049 | 7.78 |
| **delab130__tgmux2_2** | 186 | 197 | 210 | 252 | 396 | 0.058 | 7.81 |
| sky130_fd_sc_hd__mux2_2 | 196 | 213 | 232 | 263 | 343 | 0.016 | 3.31 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| S | 2: (0.23,1.19) (0.69,1.19) |
| A1 | 3: (0.23,3.23) (0.23,3.57) (0.23,3.91) |
| A0 | 2: (1.61,4.93) (2.07,4.93) |
| Y | 2: (2.99,1.87) (2.99,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

