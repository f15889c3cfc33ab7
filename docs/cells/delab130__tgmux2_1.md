# delab130__tgmux2_1

carry-skip 2:1 TG mux Y = S ? A1 : A0 (select inverter, two TGs, 2-inverter buffer; 10 transistors, non-inverting, full swing)

Size: 3.22 x 5.44 um (17.52 um2, 7 sites of 0.46 um, double height), 10 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__tgmux2_1.png)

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

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__tgmux2_1 | 1.800 / 0.000 | 197.0 | 152.7 | 14.52 | 29.6 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__mux2_1 | 1.800 / 0.000 | 348.0 | 241.7 | 12.39 | 22.0 |
| ss (1.60 V, 100 C) | delab130__tgmux2_1 | 1.600 / 0.000 | 303.6 | 236.0 | 11.69 | 40.2 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__mux2_1 | 1.600 / 0.000 | 596.1 | 410.0 | 9.88 | 23.7 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__mux2_1 from its own Liberty at the same points.

| tt | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__tgmux2_1** | 219 | 230 | 245 | 292 | 450 | 0.030 | 7.94 |
| delab130__tgmux2_2 | 234 | 241 | 252 | 271 | 319 | 0.034 | 7.96 |
| sky130_fd_sc_hd__mux2_1 | 308 | 330 | 356 | 400 | 479 | 0.004 | 3.40 |

| ss | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__tgmux2_1** | 308 | 324 | 346 | 416 | 632 | 0.040 | 8.08 |
| delab130__tgmux2_2 | 329 | 339 | 355 | 383 | 455 | 0.044 | 8.10 |
| sky130_fd_sc_hd__mux2_1 | 666 | 711 | 763 | 854 | 1002 | 6.128 | 3.27 |

| ff | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__tgmux2_1** | 172 | 180 | 191 | 247 | 388 | 0.049 | 7.78 |
| delab130__tgmux2_2 | 185 | 190 | 199 | 213 | 270 | 0.058 | 7.81 |
| sky130_fd_sc_hd__mux2_1 | 191 | 206 | 224 | 254 | 310 | 0.003 | 3.56 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| S | 2: (0.23,1.19) (0.69,1.19) |
| A1 | 3: (0.23,3.23) (0.23,3.57) (0.23,3.91) |
| A0 | 2: (1.61,4.93) (2.07,4.93) |
| Y | 2: (2.99,1.87) (2.99,2.21) |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

