# tgmux2.tcl: the carry-skip TG mux, drawn once for delab130__tgmux2_1 and delab130__tgmux2_2
# (tgmux2_draw {drive}).
#
# The circuit, floor plan and sizing are explained in the header of delab130__tgmux2_1.tcl. The
# drive sets only the output inverter (the buffer's second inverter, which drives the load):
#   drive 1: one finger 0.61 / 0.96 (about the kit's inv_1), 7 sites (3.22)
#   drive 2: two fingers 0.61 / 0.96 (1.22 / 1.92; kit mux2_2 output: 2 x 0.65 / 1.00), 8 sites
#            (3.68): the buffer columns move 0.25 right (xm 2.23, xb 2.67) so that the Y strip
#            (2.89) comes within 0.10 of the track x=2.99 that the Y pin is widened to, 0.17 from
#            the second finger's G strip (3.33); the second finger shares Y's strip and mb's poly bar.
#   Selects, TGs and the first buffer inverter are the same in both drives.
#
# Numbers in um.

package require delab

namespace eval tgmux {}
proc tgmux::sites {drive} {
    switch -- $drive {
        1 { return 7 }
        2 { return 8 }
        default { error "tgmux2: drive must be 1 or 2, got '$drive'" }
    }
}
proc tgmux2_draw {drive} {
    if {$delab::nsites != [tgmux::sites $drive]} {
        error "tgmux2: drive $drive is [tgmux::sites $drive] sites wide, the cell has $delab::nsites"
    }
    set wn  0.61 ;# TG nmos, buffer nmos
    set wp  0.96 ;# TG pmos, buffer pmos
    set wni 0.42 ;# S inverter nmos
    set wpi 0.64 ;# S inverter pmos

    set cs 0.81; set cn 1.25                ;# columns S and Sn
    set xn 1.34                             ;# Sn pad (lower band)
    # buffer columns m and mb (first finger); drive 2 moves them 0.25 right so that Y's strip comes
    # within 0.10 of the track x=2.99 (the pin's widening must stay 0.17 from the new G strip at 3.33)
    if {$drive == 1} { set xm 1.98; set xb 2.42 } else { set xm 2.23; set xb 2.67 }
    set nfb [expr {$drive == 1 ? 1 : 2}]    ;# fingers of the output inverter
    set xy [expr {$xb + 0.22}]              ;# Y strip
    set yb $delab::BAND

    # ---------------- lower row: S inverter, output buffer ----------------
    set ni [delab::fet nfet    lo $cs $wni]  ;# VGND | S | Sn     strips 0.59, 1.03
    set pi [delab::fet pfethvt lo $cs $wpi]  ;# VPWR | S | Sn
    set n1 [delab::fet nfet    lo $xm $wn]   ;# mb | m | VGND     strips 1.76, 2.20
    set n2 [delab::fet nfet    lo $xb $wn]   ;# VGND | mb | Y     strip 2.64
    set p1 [delab::fet pfethvt lo $xm $wp]   ;# mb | m | VPWR
    set p2 [delab::fet pfethvt lo $xb $wp]   ;# VPWR | mb | Y
    foreach x [list $cs $xm $xb] { delab::gate_poly lo $x }
    # drive 2: the output inverter's second finger, Y | mb | G (G strip 3.33), on one poly bar with the
    # first in the band
    if {$nfb == 2} {
        set xb2 [expr {$xb + 0.44}]
        set n3 [delab::fet nfet    lo $xb2 $wn]
        set p3 [delab::fet pfethvt lo $xb2 $wp]
        delab::gate_poly lo $xb2
        delab::poly_bar lo $xb $xb2
        delab::to_rail [delab::sd $n3 1] VGND
        delab::to_rail [delab::sd $p3 1] VPWR
    }
    delab::to_rail [delab::sd $ni 0] VGND
    delab::to_rail [delab::sd $pi 0] VPWR
    delab::to_rail [delab::sd $n1 1] VGND
    delab::to_rail [delab::sd $p1 1] VPWR
    # S pad 0.20 left of the column (the Sn strip x=1.03 crosses the band: li.3 0.17 to the pad's li1);
    # full pad-height poly between pad and column (a 0.15 bar would leave a notch, poly.2)
    delab::rect poly [expr {$cs - 0.20}] [expr {$yb - 0.165}] $cs [expr {$yb + 0.165}]
    delab::gate_pad lo [expr {$cs - 0.20}]
    # Sn: the inverter's output strip x=1.03 through the band, li1 right to the Sn pad
    delab::li 0.945 0.90 1.115 1.47
    delab::li 0.945 1.075 [expr {$xn + 0.165}] 1.285
    delab::gate_pad lo $xn
    # mb: strip x=1.76 (xm - 0.22) through the band, li1 right to its pad on column xb (0.06 right)
    delab::li [expr {$xm - 0.305}] 0.90 [expr {$xm - 0.135}] 1.47
    # (drive 2: the pad sits on the column, 0.23 from the second finger's poly, poly.2 0.21)
    set xbp [expr {$nfb == 1 ? $xb + 0.06 : $xb}]
    delab::li [expr {$xm - 0.305}] 1.075 [expr {$xbp + 0.165}] 1.285
    delab::gate_pad lo $xbp
    # Y: nmos and pmos strips x=2.64 (xb + 0.22) joined on met1 over mb's pad
    delab::via_at lo $xy 0.60
    delab::via_at lo $xy 1.55
    delab::m1_at lo [list $xy 0.60 $xy 1.55]

    # ---------------- poly between the rows ----------------
    # lower pmos tops: S inverter 1.485 + 0.64 = 2.125, buffer 1.485 + 0.96 = 2.445;
    # upper pmos bottom: 5.44 - 2.445 = 2.995
    # S: the inverter's column straight on up to the upper band (TG column)
    delab::rect poly [expr {$cs - 0.075}] [dict get $pi y1] [expr {$cs + 0.075}] [delab::my hi $yb]
    # Sn: up from its pad beside the inverter's pmos, a jog left at y 2.645..2.795 (0.2 from both pmos
    # diffusions), up the TG column x=1.25 to the upper band; 0.29 from the S column (poly.2)
    delab::rect poly [expr {$xn - 0.075}] $yb [expr {$xn + 0.075}] 2.795
    delab::rect poly [expr {$cn - 0.075}] 2.645 [expr {$xn + 0.075}] 2.795
    delab::rect poly [expr {$cn - 0.075}] 2.645 [expr {$cn + 0.075}] [delab::my hi $yb]
    # m: from its pad in the upper band down to the buffer's first column
    delab::rect poly [expr {$xm - 0.075}] [dict get $p1 y1] [expr {$xm + 0.075}] [delab::my hi $yb]

    # ---------------- upper row: the two TGs ----------------
    set tn1 [delab::fet nfet    hi $cs $wn]  ;# A1 | S | m
    set tn0 [delab::fet nfet    hi $cn $wn]  ;# m | Sn | A0
    set tp0 [delab::fet pfethvt hi $cs $wp]  ;# A0 | S | m
    set tp1 [delab::fet pfethvt hi $cn $wp]  ;# m | Sn | A1
    delab::gate_poly hi $cs
    delab::gate_poly hi $cn
    # m: both middle strips x=1.03 through the band, li1 right over the Sn column to m's pad
    delab::li_at hi 0.945 0.90 1.115 1.47
    delab::li_at hi 0.945 1.075 [expr {$xm + 0.165}] 1.285
    delab::gate_pad hi $xm
    # A1: pin strip x=0.23 (li1 left of the pmos chain) down into the band, over to the nmos strip 0.59
    delab::li_at hi 0.145 1.075 0.675 1.285
    delab::li_at hi 0.145 1.075 0.315 2.465
    delab::li_at hi 0.505 0.90 0.675 1.285
    # A1 to the pmos strip x=1.47: met1 up from the band at x=0.23 and across at y 2.20 (its via pad
    # 0.165 below the VPWR rail's met1, met1.2 0.14)
    delab::via_at hi 0.23 1.18 v
    delab::via_at hi 1.47 2.20
    delab::m1_at hi {0.23 1.18 0.23 2.20 1.47 2.20}
    # A0: its pin li1 (below) on the nmos strip x=1.47; met1 from there (y 0.75) left to x=0.59 and up
    # to the pmos strip x=0.59 (y 1.70: 0.315 under A1's met1). 0.175 clear of A1's band via (met1.2).
    delab::via_at hi 1.47 0.75
    delab::via_at hi 0.59 1.70
    delab::m1_at hi {1.47 0.75 0.59 0.75 0.59 1.70}

    # pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
    # S: li1 in the lower band from the S pad out to the cell edge (tracks x = 0.23, 0.69)
    delab::pin S input 0.145 1.075 0.775 1.285
    # A1: li1 strip left of the upper pmos chain (tracks y = 3.23, 3.57, 3.91)
    delab::pin A1 input 0.145 [delab::my hi 2.465] 0.315 [delab::my hi 1.445]
    # A0: li1 from the upper nmos strip x=1.47 out to the right at y 4.93 (tracks x = 1.61, 2.07)
    delab::li 1.385 [delab::my hi 0.595] 1.52 [delab::my hi 0.425]
    delab::pin A0 input 1.52 [delab::my hi 0.595] 2.155 [delab::my hi 0.425]
    # Y: the pmos output strip widened right to the track x=2.99, above its via (tracks y = 1.87, 2.21)
    delab::pin Y output [expr {$xy - 0.085}] 1.72 3.075 2.445
}
