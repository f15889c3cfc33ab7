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

# --- student: begin (place the devices, their gates and the wiring)
namespace eval gp4 {}

# NAND2 in one half: nmos VGND |in1| x |in2| out, pmos VPWR |in1| out |in2| VPWR; pads for in1 (on
# its column) and in2 (at xp); its output on met1 out to the pad of the gate it drives, at xout.
proc gp4::nand2 {half g1 g2 xp xout} {
    set n1 [delab::fet nfet    $half $g1 $::wn]   ;# VGND | in1 | x      strips g1-0.22, g1+0.22
    set n2 [delab::fet nfet    $half $g2 $::wn]   ;# x | in2 | out       strip  g2+0.22
    set p1 [delab::fet pfethvt $half $g1 $::wp]   ;# VPWR | in1 | out
    set p2 [delab::fet pfethvt $half $g2 $::wp]   ;# out | in2 | VPWR
    delab::gate_poly $half $g1
    delab::gate_poly $half $g2
    delab::to_rail [delab::sd $n1 0] VGND
    delab::to_rail [delab::sd $p1 0] VPWR
    delab::to_rail [delab::sd $p2 1] VPWR
    # in1: pad on its column (dx 0: a pad 0.06 right would come 0.17 from the in2 column, poly.2 0.21)
    delab::gate_pad $half $g1
    # in2: poly bar right to the pad at xp (0.34 past the output strip: li.3 0.17 between li1)
    delab::poly_bar $half $g2 $xp
    delab::gate_pad $half $xp
    # out: pmos strip g1+0.22 (y 1.90) and nmos strip g2+0.22 (y 0.60) on met1, then along y 0.60
    # (its via pad 0.245 above the VGND rail's met1, met1.2 0.14) to the pad at xout
    set tp [expr {$g1 + 0.22}]; set tn [expr {$g2 + 0.22}]
    delab::via_at $half $tp 1.90
    delab::via_at $half $tn 0.60
    delab::via_at $half $xout 1.18 v
    delab::m1_at $half [list $tp 1.90 $tn 1.90 $tn 0.60 $xout 0.60 $xout 1.18]
}

# ---- lower row: NAND2a (P0, P1 -> n01) and NOR2 (n23, n01 -> P)
gp4::nand2 lo $g1 $g2 $xp $hp
# NOR2: nmos VGND |n23| P |n01| VGND (parallel), pmos P |n23| m |n01| VPWR (series)
set nn1 [delab::fet nfet    lo $h1 $wnn]
set nn2 [delab::fet nfet    lo $h2 $wnn]
set pn1 [delab::fet pfethvt lo $h1 $wpn]
set pn2 [delab::fet pfethvt lo $h2 $wpn]
delab::gate_poly lo $h1
delab::gate_poly lo $h2
delab::to_rail [delab::sd $nn1 0] VGND
delab::to_rail [delab::sd $nn2 1] VGND
delab::to_rail [delab::sd $pn2 1] VPWR
# n01 pad 0.20 right of its column: its li1 then keeps 0.17 from P's li1 in the band (li.3); the
# poly between column and pad is the full pad height (a 0.15 bar would leave a notch, poly.2)
set yb $delab::BAND
delab::rect poly [expr {$h2 - 0.075}] [expr {$yb - 0.165}] $hp [expr {$yb + 0.165}]
delab::gate_pad lo $hp
# P: nmos strip h1+0.22 and pmos strip h1-0.22 joined by li1 through the band
delab::li [expr {$u0 - 0.085}] 1.075 [expr {$u1 + 0.085}] 1.285
delab::li [expr {$u1 - 0.085}] 0.90  [expr {$u1 + 0.085}] 1.285
delab::li [expr {$u0 - 0.085}] 1.075 [expr {$u0 + 0.085}] 1.47

# ---- upper row: NAND2b (P2, P3 -> n23); its output goes to the n23 pad above the NOR2 column
gp4::nand2 hi $g1 $g2 $xp $h1
delab::gate_pad hi $h1
# n23 column: from the lower NOR2 pmos up under the VPWR rail to the pad in the upper band
delab::rect poly [expr {$h1 - 0.075}] [dict get $pn1 y1] [expr {$h1 + 0.075}] [delab::my hi $yb]
# --- student: end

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
