# delab130__gp4_1: 4-input group propagate, P = P0 & P1 & P2 & P3 (12 transistors), double height.
#
#   NAND2a (lower row):  n01 = !(P0 & P1)
#   NAND2b (upper row):  n23 = !(P2 & P3)
#   NOR2   (lower row):  P   = !(n01 | n23) = P0 & P1 & P2 & P3
#
# Why two NAND2 + NOR2 and not NAND4 + inverter (10 transistors, the kit's and4_1):
#   - no stack is more than two high. A NAND4 puts four nmos in series; at the slow corner (1.60 V,
#     100 C) every series device loses more of its overdrive to the body effect of the ones below it,
#     and with the nmos slot capped at 0.61 um the four-high pull-down would be the slow edge of the
#     carry-skip path. Here both levels are two-high stacks, the same as the rest of the lab.
#   - the gate contacts fit: all contacts sit in the npc band, and a chain of four gates 0.44 apart
#     cannot hold four poly pads (0.33 wide li1 pads need a 0.50 pitch, li.3 0.17). Two-gate chains
#     take one pad at each end.
#   - it is still two levels from the inputs to P, like NAND4 + inverter.
#   The cost is two transistors; the width is set by the pins and pads anyway.
#
# Sizing for SKY130, L = 0.15 (minimum) everywhere, pmos are pfet_01v8_hvt (the kit's hd choice):
#   NAND2 nmos 0.61 (the full nmos slot): two in series, so each gets the most the row allows.
#   NAND2 pmos 0.64: one device pulls n01 up alone; 0.64 hvt is about as strong as the two-high
#     0.61 nmos stack, and less than 0.96 keeps the load on P0..P3 down (each input sees 0.61 + 0.64).
#   NOR2 pmos 0.96 (the full pmos slot): two hvt pmos in series make the weakest pull-up in the cell,
#     and it drives the output load.
#   NOR2 nmos 0.42: one device pulls P down alone; 0.42 against the two-high 0.96 hvt pull-up keeps
#     the rise and fall of P closer, and lightens the load on n01 and n23 against 0.61 / 0.96.
#
# Floorplan (8 sites, 3.68 um). Lower row, left to right:
#   P0 pin (li1 in the band) | NAND2a gates P0 x=0.61, P1 x=1.05 | P1 pin (li1 strip, x=1.61) |
#   NOR2 gates n23 x=2.29, n01 x=2.73 | n01 pad x=2.93
# Upper row: NAND2b, the same drawing mirrored about the VPWR rail (P2, P3), and the n23 pad at x=2.29.
# n23 crosses from the upper row to the lower row on poly: it only drives a gate, so its pad in the
# upper band continues as the NOR2's gate column x=2.29 straight down under the VPWR rail (no via, no
# met2; the upper row has no device at that x).
# n01 and n23 join their NAND2's nmos and pmos outputs (different strips) on met1.
package require delab
set wn  0.61 ;# NAND2 nmos
set wp  0.64 ;# NAND2 pmos
set wnn 0.42 ;# NOR2 nmos
set wpn 0.96 ;# NOR2 pmos
delab::cell_begin delab130__gp4_1 8

# gate columns and S/D strips (an S/D strip is 0.22 either side of its gate)
set g1 0.61; set g2 1.05                ;# NAND2 columns: P0 | P1 (lower), P2 | P3 (upper)
set xp 1.61                             ;# P1 / P3 pin strip and pad, on the site track x=1.61
set h1 2.29; set h2 2.73                ;# NOR2 columns: n23 | n01
set hp [expr {$h2 + 0.20}]              ;# n01 pad
set u0 [expr {$h1 - 0.22}]; set u1 [expr {$h1 + 0.22}]   ;# NOR2 strips: P (pmos) | P (nmos)

# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
# P0 / P2: li1 in the band from the in1 pad out to the cell edge (tracks x = 0.23, 0.69)
delab::pin P0 input 0.145 1.075 0.835 1.285
delab::pin P2 input 0.145 [delab::my hi 1.285] 0.835 [delab::my hi 1.075]
# P1 / P3: li1 strip from the in2 pad down into the free nmos area (tracks y = 0.51, 0.85, 1.19)
delab::pin P1 input [expr {$xp - 0.085}] 0.315 [expr {$xp + 0.085}] 1.285
delab::pin P3 input [expr {$xp - 0.085}] [delab::my hi 1.285] [expr {$xp + 0.085}] [delab::my hi 0.315]
# P: the NOR2's pmos output strip x=2.07 and its band li1 (tracks y = 1.19 .. 2.21)
delab::pin P output [expr {$u0 - 0.085}] 1.075 [expr {$u0 + 0.085}] 2.445
delab::cell_end
