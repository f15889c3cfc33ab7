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
# --- student: begin (devices, gates, wiring and pins)
namespace eval lod4 {}
# Poly from a gate column at x to a contact centred at xp, full contact height (0.33): a 0.15 bar
# would leave a notch under 0.21 (poly.2) between column and pad.
proc lod4::pad_link {half x xp} {
    set yb [delab::my $half $delab::BAND]
    if {$xp > $x} { set a [expr {$x - 0.075}] } else { set a [expr {$x + 0.075}] }
    delab::rect poly $a [expr {$yb - 0.165}] $xp [expr {$yb + 0.165}]
}
# Wide strip between the right strip of device dl and the left strip of device dr (two licon
# columns on one diffusion): diffusion between the devices (each generator device ends 0.29 past
# its gate) and li1 across both licon columns.
proc lod4::wide {dl dr} {
    set xa [expr {[lindex [delab::sd $dl end] 0] + 0.145}]
    set xb [expr {[lindex [delab::sd $dr 0] 0] - 0.145}]
    set y0 [dict get $dl y0]; set y1 [dict get $dl y1]
    delab::rect [expr {[dict get $dl kind] eq "nfet" ? "ndiff" : "pdiff"}] $xa $y0 $xb $y1
    delab::li [expr {$xa - 0.23}] [expr {$y0 - 0.02}] [expr {$xb + 0.23}] [expr {$y1 + 0.02}]
}
# li1 from the nmos strip at x up through the band to the pmos strip (an output strip pair)
proc lod4::cross {half x} {
    delab::li_at $half [expr {$x - 0.085}] [expr {$delab::N_TOP - $::wn - 0.02}] \
                       [expr {$x + 0.085}] [expr {$delab::P_BOT + $::wp + 0.02}]
}
# li1 from a strip at x into the band only (nmos side "n" or pmos side "p")
proc lod4::to_band {half x side} {
    if {$side eq "n"} { set y0 0.90; set y1 1.285 } else { set y0 1.075; set y1 1.47 }
    delab::li_at $half [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}
# Output strip pair at x joined by a li1 jog through the band at x-track xt (the strip's own x
# is too close to a contact): li1 along both strips out to the jog, the jog 0.17 wide centred on
# xt. Returns the jog rectangle (for the pin).
proc lod4::jog {half x xt} {
    set yn0 [expr {$delab::N_TOP - $::wn - 0.02}]; set yn1 [expr {$delab::N_TOP + 0.02}]
    set yp0 [expr {$delab::P_BOT - 0.02}];         set yp1 [expr {$delab::P_BOT + $::wp + 0.02}]
    set xa [expr {min($x, $xt) - 0.085}]; set xb [expr {max($x, $xt) + 0.085}]
    delab::li_at $half $xa $yn0 $xb $yn1
    delab::li_at $half $xa $yp0 $xb $yp1
    delab::li_at $half [expr {$xt - 0.085}] $yn0 [expr {$xt + 0.085}] $yp1
    return [list [expr {$xt - 0.085}] $yn0 [expr {$xt + 0.085}] $yp1]
}
set yn 0.60; set yp 1.90; set yb 1.18   ;# met1 tracks: nmos, pmos, band

# ---------------- devices ----------------
# lower row
foreach {k x} [list c0 $c0 c1 $c1 c2 $c2 k0 $k0 k2 $k2 a1 $a1 a2 $a2 a3 $a3 a4 $a4] {
    set N(lo,$k) [delab::fet nfet    lo $x $wn]
    set P(lo,$k) [delab::fet pfethvt lo $x $wp]
}
# upper row
foreach {k x} [list cj $cj k_ $k_ k0 $k0 k1 $k1 k2 $k2 a0 $a0 a1 $a1 a2 $a2 a3 $a3] {
    set N(hi,$k) [delab::fet nfet    hi $x $wn]
    set P(hi,$k) [delab::fet pfethvt hi $x $wp]
}

# ---------------- poly ----------------
# through columns (lower nmos to upper nmos): Z3, D3, Z2, D0, D1
foreach x [list $k0 $k2 $a1 $a2 $a3] {
    delab::rect poly [expr {$x - 0.075}] [dict get $N(lo,c0) y1] [expr {$x + 0.075}] [dict get $N(hi,a0) y0]
}
# D1 at x 1.07: from the lower nmos up to its contact in the upper band (no upper device there)
delab::rect poly [expr {$c1 - 0.075}] [dict get $N(lo,c1) y1] [expr {$c1 + 0.075}] [delab::my hi $delab::BAND]
foreach x [list $c0 $c2 $a4] { delab::gate_poly lo $x }
foreach x [list $cj $k_ $k1 $a0] { delab::gate_poly hi $x }
# contacts, lower band
lod4::pad_link lo $c0 [expr {$c0 - 0.20}]; delab::gate_pad lo [expr {$c0 - 0.20}]   ;# Z2 (Y1 NAND2)
delab::gate_pad lo [expr {$c2 - 0.02}]                                               ;# Y1n
delab::gate_pad lo [expr {$k0 + 0.02}]                                               ;# Z3
delab::gate_pad lo [expr {$a1 - 0.06}]                                               ;# Z2
delab::gate_pad lo $a2                                                               ;# D0
lod4::pad_link lo $a4 [expr {$a4 + 0.20}]; delab::gate_pad lo [expr {$a4 + 0.20}]   ;# Y0a
# contacts, upper band
delab::gate_pad hi $c1                                                               ;# D1 (Y1 NAND2)
lod4::pad_link hi $cj [expr {$cj + 0.20}]; delab::gate_pad hi [expr {$cj + 0.20}]   ;# Y2n
delab::gate_pad hi [expr {$k_ - 0.06}]                                               ;# D2
delab::gate_pad hi $k1                                                               ;# D2
delab::gate_pad hi [expr {$k2 + 0.06}]                                               ;# D3
delab::gate_pad hi [expr {$a0 - 0.06}]                                               ;# Z10
lod4::pad_link hi $a3 [expr {$a3 + 0.20}]; delab::gate_pad hi [expr {$a3 + 0.20}]   ;# D1

# ---------------- rails ----------------
foreach {half k i rail} {
    lo c1 1 VGND  lo c0 0 VPWR  lo c1 1 VPWR
    lo k0 1 VGND  lo k0 1 VPWR  lo k2 0 VGND  lo k2 0 VPWR
    lo a2 1 VGND  lo a4 1 VGND  lo a1 0 VPWR  lo a2 1 VPWR
    hi cj 1 VGND  hi cj 1 VPWR
    hi k0 1 VGND  hi k2 1 VGND  hi k_ 0 VPWR  hi k0 1 VPWR
    hi a1 1 VGND  hi a3 1 VGND  hi a0 0 VPWR  hi a1 1 VPWR
} {
    set d [expr {$rail eq "VGND" ? $N($half,$k) : $P($half,$k)}]
    delab::to_rail [delab::sd $d $i] $rail
}

# ---------------- lower row: Y1 = !(D1 & Z2) inverted; nmos Y1n |Z2| x |D1| VGND |Y1n| Y1 -------
# Y1n: pmos strip (c0 + 0.22) into the band, band li1 to the Y1n contact; nmos strip (c0 - 0.22)
# on met1 to a via on that li1
set t [expr {$c0 + 0.22}]
lod4::to_band lo $t p
delab::li_at lo [expr {$t - 0.085}] 1.075 [expr {$c2 - 0.02 + 0.165}] 1.285
delab::via_at lo [expr {$c0 - 0.22}] $yn
delab::via_at lo $t $yb v
delab::m1_at lo [list [expr {$c0 - 0.22}] $yn $t $yn $t $yb]
# Y1: output strips (c2 + 0.22) joined by a jog on the x track 2.07 (the Y1n contact's li1 is
# 0.17 from the strip's own column)
set y1jog [lod4::jog lo [expr {$c2 + 0.22}] 2.07]
# Z2 via (met2 drop) beside its contact's licon
set vz1 [expr {$c0 - 0.37}]
delab::li_at lo [expr {$vz1 - 0.085}] 1.075 [expr {$c0 - 0.20}] 1.285
delab::stack_at lo $vz1 $yb
# D1 (x 1.07): via beside its contact in the upper band (met2 from the D1 pin)
set vd1 [expr {$c1 + 0.17}]
delab::li_at hi $c1 1.075 [expr {$vd1 + 0.085}] 1.285
delab::stack_at hi $vd1 $yb

# ---------------- lower row: Y3 = !Z3 (x k0), Z3 = !D3 (x k2) ----------------
#   nmos Y3 |Z3| VGND (wide) VGND |D3| Z3 ;  pmos likewise with VPWR
# The two inverters sit under the upper chain's Z3 and D3 columns, 0.88 apart: the rail strip
# between them is one wide diffusion (two licon columns joined in li1, no gate under x k1).
lod4::wide $N(lo,k0) $N(lo,k2)
lod4::wide $P(lo,k0) $P(lo,k2)
# Z3: output strip (k2 + 0.22) crosses the band, li1 left along it to the Z3 contact
set t [expr {$k2 + 0.22}]
lod4::cross lo $t
delab::li_at lo [expr {$k0 + 0.02 - 0.165}] 1.075 [expr {$t + 0.085}] 1.285
# Y3: jog on the x track 2.99
set y3jog [lod4::jog lo [expr {$k0 - 0.22}] 2.99]

# ---------------- upper row: Y2 = !Y2n (x cj); Y2n = !(D2 & Z3), Z2 = !(D2 | D3) ----------------
#   nmos Y2 |Y2n| VGND    ||  Y2n |D2| x |Z3| VGND |D2| Z2 |D3| VGND
#   pmos Y2 |Y2n| VPWR    ||  VPWR |D2| Y2n |Z3| VPWR |D2| m |D3| Z2
# The NAND2 and NOR2 share the VGND/VPWR strip; D2 drives one gate of each, and its two contacts
# (k_ - 0.06 at the chain's end, k1 on its column) are joined by the D2 pin's li1 along the band
# (over the Z3 column, contacted in the lower band).
set t [expr {$cj - 0.22}]
lod4::cross hi $t                                ;# Y2 output strip
set vy2 [expr {$cj + 0.37}]                      ;# Y2n via beside the inverter's contact
delab::li_at hi [expr {$cj + 0.20}] 1.075 [expr {$vy2 + 0.085}] 1.285
delab::via_at hi $vy2 $yb v
# Y2n loop: nmos strip (k_ - 0.22) and pmos strip (k_ + 0.22) to the via
set ln [expr {$k_ - 0.22}]; set lp [expr {$k_ + 0.22}]
delab::via_at hi $ln $yn
delab::via_at hi $lp $yp
delab::m1_at hi [list $ln $yn $vy2 $yn $vy2 $yp $lp $yp]
# Z2: nmos strip (k1 + 0.22) and pmos strip (k2 + 0.22) each on a met2 stack, joined on met2 (a
# met1 join would cross the band over the D3 pin), then down to the trunk over the VPWR rail
set zn [expr {$k1 + 0.22}]; set zp [expr {$k2 + 0.22}]
delab::stack_at hi $zn $yn
delab::stack_at hi $zp $yp
delab::m2 [list $zn [delab::my hi $yn] $zn [delab::my hi $yp] $zp [delab::my hi $yp]]

# ---------------- upper row: V = !(Z10 & Z2), Z10 = !(D0 | D1) ----------------
#   nmos V |Z10| y |Z2| VGND |D0| Z10 |D1| VGND ;  pmos VPWR |Z10| V |Z2| VPWR |D0| m |D1| Z10
# Z10: nmos strip (a2 + 0.22) into the band, li1 along the band to the Z10 contact; pmos strip
# (a3 + 0.22) on met1 to a via on that li1
set t [expr {$a2 + 0.22}]
lod4::to_band hi $t n
delab::li_at hi [expr {$a0 - 0.06 - 0.165}] 1.075 [expr {$t + 0.085}] 1.285
delab::via_at hi [expr {$a3 + 0.22}] $yp
delab::via_at hi $t $yb v
delab::m1_at hi [list [expr {$a3 + 0.22}] $yp $t $yp $t $yb]
# V: nmos strip (a0 - 0.22), pmos strip (a0 + 0.22) on met1; the pmos via at y 1.55 leaves the
# strip above it free for the V pin (a label over a via is cut short by Magic)
delab::via_at hi [expr {$a0 - 0.22}] $yn
delab::via_at hi [expr {$a0 + 0.22}] 1.55
delab::m1_at hi [list [expr {$a0 - 0.22}] $yn [expr {$a0 - 0.22}] 1.55 [expr {$a0 + 0.22}] 1.55]
# D1 via (met2 to the lower NAND2's D1) beside its contact
set vd1b [expr {$a3 + 0.20 + 0.17}]
delab::stack_at hi $vd1b $yb

# ---------------- lower row: Y0 = !(Y0a | D1), Y0a = !(Z2 & D0) ----------------
#   nmos Y0a |Z2| x |D0| VGND |D1| Y0 |Y0a| VGND ;  pmos VPWR |Z2| Y0a |D0| VPWR |D1| m |Y0a| Y0
# Z2 via (met2 drop) beside its contact
set vz2 [expr {$a1 - 0.06 - 0.17}]
delab::li_at lo [expr {$vz2 - 0.085}] 1.075 [expr {$a1 - 0.06}] 1.285
delab::stack_at lo $vz2 $yb
# Y0a: nmos strip (a1 - 0.22), pmos strip (a1 + 0.22) on met1; met2 to the via beside Y0a's contact
set t [expr {$a1 + 0.22}]
delab::via_at lo [expr {$a1 - 0.22}] $yn
delab::stack_at lo $t $yp
delab::m1_at lo [list [expr {$a1 - 0.22}] $yn $t $yn $t $yp]
set vy0 [expr {$a4 + 0.20 + 0.17}]
delab::li_at lo [expr {$a4 + 0.20}] 1.075 [expr {$vy0 + 0.085}] 1.285
delab::stack_at lo $vy0 $yb
delab::m2 [list $t $yp $vy0 $yp $vy0 $yb]
# Y0: nmos strip (a3 + 0.22), pmos strip (a4 + 0.22): met1 loop around the Y0a via; the pmos via
# at y 1.60 (its met1 0.175 above the Y0a via's met1) leaves the strip above it for the Y0 pin
set t [expr {$a3 + 0.22}]; set u [expr {$a4 + 0.22}]; set lx [expr {$a4 + 0.76}]
delab::via_at lo $t $yn
delab::via_at lo $u 1.60
delab::m1_at lo [list $t $yn $lx $yn $lx 1.60 $u 1.60]

# ---------------- met2: Z2 trunk and D1 ----------------
set ytr $delab::MID
delab::m2 [list $zp [delab::my hi $yp] $zp $ytr]
delab::m2 [list $vz1 $yb $vz1 $ytr $vz2 $ytr $vz2 $yb]
set yd1 5.21   ;# 0.14 above the Z2 stack's met2 (upper nmos track)
delab::m2 [list $vd1 [delab::my hi $yb] $vd1 $yd1 $vd1b $yd1 $vd1b [delab::my hi $yb]]
# output strips widened onto the pins' routing tracks (Y0 x 7.59, V x 5.75)
delab::li_at lo [expr {$a4 + 0.22 - 0.085}] 1.465 7.675 2.465
delab::li_at hi 5.665 1.465 [expr {$a0 + 0.22}] 2.465
# --- student: end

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
