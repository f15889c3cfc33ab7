# ha.tcl: the half adder, drawn once for delab130__ha_1 (lab 03: A, B -> COUT, SUM) and
# delab130__incbit_1 (lab 04: A, CI -> CO, S; an incrementer bit is a half adder with the second
# operand replaced by the carry in). ha_draw {a b cout sum} draws devices, gates, wiring and pins
# between delab::cell_begin NAME 8 and delab::cell_end; the arguments are the pin names.
#
# Circuit (14 transistors, static CMOS), with b the second operand (B, or the late carry CI):
#   lower row:  NAND2   nab  = !(a & b)
#               INV     cout = !nab = a & b
#   upper row:  OAI21   X    = !((a | b) & nab) = XNOR(a,b)
#               INV     sum  = !X = a ^ b
# Sizing (all nmos 0.61, all pmos hvt 0.96, L = 0.15) and the reasons: the cells' headers.
#
# Floorplan (8 sites, 3.68 um), lower-row coordinates; the upper row is the mirror image:
#   three gate columns run through both rows, 0.44 apart: nab x=0.55, a x=0.99, b x=1.43.
#     lower row (one shared diffusion):  nmos cout |nab| VGND |a| n1 |b| nab
#                                        pmos cout |nab| VPWR |a| nab |b| VPWR
#     upper row (one shared diffusion):  nmos X |nab| k |a| VGND |b| k
#                                        pmos VPWR |nab| X |a| j |b| VPWR
#   b drives the NAND2 nmos next to the output node nab; a's nmos is the one next to VGND.
#   a, b and nab reach the upper row as poly under the VPWR rail: no via, no met2. nab's pad is in
#   the lower band (its drivers are there), a's and b's pads in the upper band.
#   X has its pad in the upper band at x=2.77 and runs down as the gate of the sum inverter, which
#   stands alone in the lower row at the right (strips 2.55 rails, 2.99 sum).
#   The band of a 0.44-pitch chain holds pads 0.50 apart at most two in a row (poly.2 0.21 between
#   0.27 poly pads), so the output strips that cannot run through the band (cout, X, k) join on met1.
#   No via sits on a poly-contact licon: X's via lands on li1 extended from its pad (see below).

proc ha_draw {a b cout sum} {
    set wn 0.61 ;# all nmos
    set wp 0.96 ;# all pmos
    set cn 0.55; set ca 0.99; set cb 1.43   ;# gate columns nab, a, b
    set xx 2.77                             ;# X column / sum inverter gate
    set xbp 2.07                            ;# b pin strip (site track x = 2.07)
    # S/D strips of the chains (0.22 either side of a gate)
    set s0 [expr {$cn - 0.22}]; set s1 [expr {$cn + 0.22}]; set s2 [expr {$ca + 0.22}]; set s3 [expr {$cb + 0.22}]
    set xs [expr {$xx + 0.22}]              ;# sum strip
    set yb $delab::BAND

    # ---------------- devices: nmos and pmos under each column, in both rows ----------------
    foreach half {lo hi} {
        foreach c [list $cn $ca $cb] {
            set N($half,$c) [delab::fet nfet    $half $c $wn]
            set P($half,$c) [delab::fet pfethvt $half $c $wp]
        }
    }
    set ns [delab::fet nfet    lo $xx $wn]  ;# VGND | X | sum
    set ps [delab::fet pfethvt lo $xx $wp]  ;# VPWR | X | sum

    # ---------------- poly ----------------
    # nab, a, b: one column each from the lower nmos to the upper nmos, through both rows
    foreach c [list $cn $ca $cb] {
        delab::rect poly [expr {$c - 0.075}] [dict get $N(lo,$c) y1] [expr {$c + 0.075}] [dict get $N(hi,$c) y0]
    }
    # pads: nab in the lower band on its column; a on its column and b 0.06 right of its column in
    # the upper band (0.23 of poly between the two pads and from b's pad onwards, poly.2 0.21)
    delab::gate_pad lo $cn
    delab::gate_pad hi $ca
    delab::gate_pad hi [expr {$cb + 0.06}]
    # X: from its pad in the upper band down under the VPWR rail to the sum inverter in the lower row
    delab::gate_poly lo $xx
    delab::rect poly [expr {$xx - 0.075}] [dict get $ns y1] [expr {$xx + 0.075}] [delab::my hi $yb]
    delab::gate_pad hi $xx

    # ---------------- lower row: NAND2 + cout inverter ----------------
    delab::to_rail [delab::sd $N(lo,$cn) 1] VGND
    delab::to_rail [delab::sd $P(lo,$cn) 1] VPWR
    delab::to_rail [delab::sd $P(lo,$cb) 1] VPWR
    # nab: pmos strip s2 and nmos strip s3 into the band, li1 along the band to the nab pad
    delab::li [expr {$cn - 0.165}] 1.075 [expr {$s3 + 0.085}] 1.285
    delab::li [expr {$s2 - 0.085}] 1.285 [expr {$s2 + 0.085}] 1.47
    delab::li [expr {$s3 - 0.085}] 0.90  [expr {$s3 + 0.085}] 1.075
    # cout: nmos and pmos strips s0, joined on met1 over the nab pad's li1
    delab::via_at lo $s0 0.60
    delab::via_at lo $s0 1.55
    delab::m1_at lo [list $s0 0.60 $s0 1.55]
    # sum inverter
    delab::to_rail [delab::sd $ns 0] VGND
    delab::to_rail [delab::sd $ps 0] VPWR
    delab::li [expr {$xs - 0.085}] 0.90 [expr {$xs + 0.085}] 1.47

    # ---------------- upper row: OAI21 ----------------
    delab::to_rail [delab::sd $N(hi,$ca) 1] VGND
    delab::to_rail [delab::sd $P(hi,$cn) 0] VPWR
    delab::to_rail [delab::sd $P(hi,$cb) 1] VPWR
    # k (between the nab nmos and the a|b pair): nmos strips s1 and s3 on met1
    delab::via_at hi $s1 0.60 v
    delab::via_at hi $s3 0.60 v
    delab::m1_at hi [list $s1 0.60 $s3 0.60]
    # X: nmos strip s0, pmos strip s1 and X's pad on met1: up at s0 (over the a pin's li1), across the
    # pmos at y 1.90, down to X's pad. The via must not sit on the pad's licon (Magic would cut the
    # mcon to a sliver, with no DRC or LVS error): the pad's li1 is extended 0.25 towards the pmos
    # (over the X poly column, no device there) and the via centred 0.29 from the licon, at y 1.45.
    delab::via_at hi $s0 0.60 v
    delab::via_at hi $s1 1.90
    delab::li_at hi [expr {$xx - 0.085}] 1.245 [expr {$xx + 0.085}] 1.535
    delab::via_at hi $xx 1.45 v
    delab::m1_at hi [list $s0 0.60 $s0 1.90 $xx 1.90 $xx 1.45]
    # b: its pad's li1 right along the band to the pin strip
    delab::li_at hi [expr {$cb + 0.06 - 0.165}] 1.075 [expr {$xbp + 0.085}] 1.285

    # ---------------- pins ----------------
    # each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
    # a: li1 in the upper band from a's pad out to the cell edge (tracks x = 0.23, 0.69)
    delab::li 0.145 [delab::my hi 1.285] [expr {$ca + 0.165}] [delab::my hi 1.075]
    delab::pin $a input 0.145 [delab::my hi 1.285] 0.78 [delab::my hi 1.075]
    # b: li1 strip from the band down into the free upper nmos area (tracks y = 4.25, 4.59, 4.93)
    delab::pin $b input [expr {$xbp - 0.085}] [delab::my hi 1.285] [expr {$xbp + 0.085}] [delab::my hi 0.315]
    # cout: the pmos strip s0 above its via, widened left to the track x=0.23 (tracks y = 1.87, 2.21)
    delab::pin $cout output 0.145 1.72 [expr {$s0 + 0.085}] 2.445
    # sum: the sum inverter's output strip x=2.99, nmos to pmos (tracks y = 0.51 .. 2.21)
    delab::pin $sum output [expr {$xs - 0.085}] 0.275 [expr {$xs + 0.085}] 2.445
}
