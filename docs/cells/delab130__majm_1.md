# delab130__majm_1

majority carry, mirror stage + output inverter, drive 1 (14 transistors: 10 + a two-finger inverter, full swing)

Size: 5.06 x 5.44 um (27.53 um2, 11 sites of 0.46 um, double height), 14 transistors. Checks (verify/check_cell): all PASS.

![layout](delab130__majm_1.png)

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

| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | delab130__majm_1 | 1.800 / 0.000 | 262.0 | 198.0 | 12.21 | 20.6 |
| tt (1.80 V, 25 C) | sky130_fd_sc_hd__maj3_1 | 1.800 / 0.000 | 407.8 | 269.0 | 12.15 | 22.7 |
| ss (1.60 V, 100 C) | delab130__majm_1 | 1.600 / 0.000 | 413.4 | 323.4 | 9.67 | 18.8 |
| ss (1.60 V, 100 C) | sky130_fd_sc_hd__maj3_1 | 1.600 / 0.000 | 693.6 | 455.4 | 9.62 | 23.4 |

Stated swing: full (within 10% of the rails).

## From the Liberty (NLDM, our ngspice runs on the R+C extraction)

Worst cell delay over all arcs (rise and fall) in ps, at input transition 0.1224745 ns, against output load; every drive of the family, and the kit's sky130_fd_sc_hd__maj3_1 from its own Liberty at the same points.

| tt | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__majm_1** | 275 | 293 | 314 | 350 | 413 | 0.021 | 4.58 |
| delab130__majm_2 | 278 | 290 | 308 | 336 | 385 | 0.021 | 5.24 |
| delab130__majm_4 | 337 | 344 | 355 | 377 | 413 | 0.030 | 5.86 |
| sky130_fd_sc_hd__maj3_1 | 344 | 367 | 394 | 439 | 520 | 0.002 | 3.05 |

| ss | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__majm_1** | 413 | 440 | 472 | 529 | 630 | 0.019 | 4.49 |
| delab130__majm_2 | 406 | 423 | 449 | 490 | 562 | 0.025 | 5.15 |
| delab130__majm_4 | 492 | 502 | 518 | 549 | 601 | 0.039 | 5.77 |
| sky130_fd_sc_hd__maj3_1 | 731 | 775 | 827 | 922 | 1090 | 3.674 | 2.96 |

| ff | 0.5 fF | 2.7 fF | 6.2 fF | 14.4 fF | 33.2 fF | leakage (nW) | max pin cap (fF) |
|---|---|---|---|---|---|---|---|
| **delab130__majm_1** | 199 | 212 | 228 | 254 | 299 | 0.032 | 4.64 |
| delab130__majm_2 | 210 | 218 | 232 | 253 | 289 | 0.035 | 5.30 |
| delab130__majm_4 | 263 | 268 | 276 | 293 | 320 | 0.053 | 5.93 |
| sky130_fd_sc_hd__maj3_1 | 205 | 221 | 240 | 275 | 337 | 0.003 | 3.19 |

Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction, which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come from its own characterization and do not follow the installed models: on these models the kit's inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit Liberty states about a thousandfold rise.

## Pins (li1) and access points

| pin | access points (x, y um) |
|---|---|
| A | 2: (1.15,1.19) (1.61,1.19) |
| B | 2: (0.23,1.19) (0.69,1.19) |
| C | 2: (2.99,1.19) (3.45,1.19) |
| COUT | 4: (3.91,0.85) (3.91,1.19) (3.91,1.53) ... |

A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon there lies wholly on the pin.

