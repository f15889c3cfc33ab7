# delab130__lod4_1: 4-bit leading-one detector (36 transistors, static CMOS), double height.
#   Y3 = D3, Y2 = !D3 & D2, Y1 = !D3 & !D2 & D1, Y0 = !D3 & !D2 & !D1 & D0 (one-hot),
#   V = D3 | D2 | D1 | D0.
#
# Circuit: the "no higher one" signals Z3 = !D3 and Z2 = !(D3 | D2), then Y_i = D_i & Z_(i+1):
#   Z3  = !D3                  INV        Y3 = !Z3          INV   (Y3 is buffered: a pin never
#   Z2  = !(D3 | D2)           NOR2                               shares a net with an input)
#   Y2n = !(D2 & Z3)           NAND2      Y2 = !Y2n         INV
#   Y1n = !(D1 & Z2)           NAND2      Y1 = !Y1n         INV
#   Y0a = !(D0 & Z2)           NAND2      Y0 = !(Y0a | D1)  NOR2  (= D0 & Z2 & !D1 = D0 & Z1)
#   Z10 = !(D1 | D0)           NOR2       V  = !(Z2 & Z10)  NAND2 (= D3 | D2 | D1 | D0)
# Why: every gate has at most two inputs (no stack is more than two high, as in the rest of the
# lab); every output is at most three gates from an input (Y1, Y0: D3 -> Z2 -> NAND2 -> INV/NOR2;
# V: two) instead of a ripple through the bits (the chain Z1 = Z2 & !D1, Y0 = D0 & Z1 would add a
# level). Y0 takes D1 straight, so Z1 is never built. Every input reaches each output along one
# path only (no reconvergent fanout), so a single input change cannot glitch an output.
#
# Sizing for SKY130, L = 0.15 (minimum) everywhere, pmos pfet_01v8_hvt (the kit's hd choice): every
# device nmos 0.61 / pmos 0.96, the full slots of the template (nmos <= 0.61, pmos <= 0.96). Each
# diffusion chain below joins two gates, one of which has a two-high stack (NAND2 nmos, NOR2 pmos),
# and devices sharing a chain have one width; the output stages (Y3, Y2, Y1 inverters, Y0 NOR2,
# V NAND2) drive the load at about the kit's x1 strength (inv_1 0.65 / 1.00).
# Critical path: D2 (or D3) falling -> Z2 rises through the NOR2's two-high pmos stack into three
# NAND2 inputs -> Y0a falls -> Y0 rises through the NOR2's pmos stack. It is the slowest arc in
# the schematic as well as in the extracted cell; D1/D0 -> Y0/V and the bit-3/2 outputs are
# one or two gates faster.
#
# Floorplan (18 sites, 8.28 um); x of the gate columns, rows given lower-row style (the upper row
# is the mirror image about the VPWR rail). Six diffusion chains, each two gates sharing a
# VGND/VPWR strip, or one gate:
#   upper row:  INV Y2n->Y2 (x 1.83) | NAND2(D2,Z3) + NOR2(D2,D3) (D2 3.03, Z3 3.47, D2 3.91,
#               D3 4.35) | NAND2(Z10,Z2) + NOR2(D0,D1) (Z10 5.59, Z2 6.03, D0 6.47, D1 6.91)
#   lower row:  NAND2(Z2,D1) + INV Y1n->Y1 (Z2 0.63, D1 1.07, Y1n 1.51) | INV Z3->Y3, INV D3->Z3
#               (Z3 3.47, D3 4.35, a wide VGND/VPWR strip between) | NAND2(Z2,D0) + NOR2(D1,Y0a)
#               (Z2 6.03, D0 6.47, D1 6.91, Y0a 7.35)
#   Columns that carry one net in both rows run through both as one poly column (under the VPWR
#   rail: no via): Z3, D3 (upper NAND2/NOR2, lower inverters), Z2, D0, D1 (upper V/Z10 chain,
#   lower Y0 chain) and D1 at x 1.07 (lower NAND2, contacted in the upper band, where the D1 pin
#   runs). Each column has one contact, in whichever band has room.
#   Gate contacts: a 0.44-pitch chain holds two neighbouring contacts only at a chain end (0.50
#   apart: 0.23 of poly between the 0.27 pads, poly.2 0.21; 0.17 between the 0.33 li1 pads, li.3);
#   an inner contact stays within 0.02 of its column (0.21 of poly to both neighbours); a contact
#   beyond a chain end sits 0.20 out (in the break), joined by a full-height poly link.
#   Output strips that cannot cross the band (a contact there) are joined on met1 (vias on the
#   nmos track y 0.60 and the pmos track y 1.90, or beside a pin) or, for Y3 and Y1, by an li1
#   jog to the next routing track. No mcon ever sits on a poly contact's licon (Magic would cut it
#   without a DRC or LVS error): a via onto a contact goes on its li1 0.17 beside the licon.
#   Nets that cross the cell use met2 (0.14 wide, via1 stacks like delab130__xor3s_1):
#   Z2 (upper NOR2 nmos and pmos strips -> a trunk over the VPWR rail at y 2.72 -> the three NAND2
#   inputs), D1 (the pin in the upper band -> the lower NAND2 of Y1, at y 5.21) and Y0a (lower
#   NAND2 -> the NOR2 input, at y 1.90). D2's two contacts share the upper band: its pin's li1
#   joins them.
#   Pins (li1, two or more track crossings each): D3, D2, D1 in the upper band, D0 in the lower
#   band; Y3 and Y1 on the li1 jogs beside their inverters' output strips, Y2 the upper inverter's
#   output strip, Y0 and V their pmos output strips beside their vias (Magic cuts a label short
#   over a via).
package require delab
set wn 0.61   ;# every nmos
set wp 0.96   ;# every pmos
delab::cell_begin delab130__lod4_1 18

# gate columns (see the floorplan above)
set c0 0.63; set c1 1.07; set c2 1.51      ;# lower: Z2 | D1 (through to the upper band) | Y1n
set cj 1.83                                ;# upper: Y2n (inverter)
set k_ 3.03; set k0 3.47; set k1 3.91; set k2 4.35   ;# upper D2 | Z3 | D2 | D3; lower Z3 | - | D3
set a0 5.59; set a1 6.03; set a2 6.47; set a3 6.91; set a4 7.35   ;# Z10 | Z2 | D0 | D1 | Y0a
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.

# pins (li1; two or more routing-track crossings each: x = 0.23 + 0.46k, y = 0.17 + 0.34j)
# D2: upper band li1 over both D2 contacts (tracks x 2.53, 2.99, 3.45, 3.91; y 4.25)
delab::pin_at hi D2 input 2.455 1.075 [expr {$k1 + 0.165}] 1.285
# D3: upper band li1 from the D3 contact to the right (x 4.37, 4.83)
delab::pin_at hi D3 input [expr {$k2 + 0.06 - 0.165}] 1.075 5.195 1.285
# D1: upper band li1 from the D1 contact to the right (x 7.13, 7.59)
delab::pin_at hi D1 input [expr {$a3 + 0.035}] 1.075 7.675 1.285
# D0: lower band li1 around the D0 contact (x 6.67, 7.13; y 1.19)
delab::pin_at lo D0 input [expr {$a2 - 0.165}] 1.075 [expr {$a3 + 0.305}] 1.285
# Y2: the upper inverter's output strip x 1.61
delab::pin_at hi Y2 output [expr {$cj - 0.22 - 0.085}] 0.275 [expr {$cj - 0.22 + 0.085}] 2.445
# Y3, Y1: the jogs on x 2.99 and 2.07 (lower row)
set Y3jog [list [expr {2.99 - 0.085}] 0.275 [expr {2.99 + 0.085}] 2.445]
set Y1jog [list [expr {2.07 - 0.085}] 0.275 [expr {2.07 + 0.085}] 2.445]
delab::pin_at lo Y3 output {*}$Y3jog
delab::pin_at lo Y1 output {*}$Y1jog
# Y0: its pmos output strip (x 7.57, widened 0.02 right onto the track x 7.59), above its via
# (y 1.87, 2.21)
delab::pin_at lo Y0 output 7.505 1.78 7.675 2.445
# V: its pmos output strip (x 5.81, widened 0.06 left onto the track x 5.75), above its via
# (upper row: y 3.23, 3.57)
delab::pin_at hi V output 5.665 1.78 5.835 2.445
delab::cell_end
