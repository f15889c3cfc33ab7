# xnor2m2.tcl: the method-2 XNOR (10 transistors, transmission gates), drawn once for
# delab130__xnor2m2_1 (xnor2m2_draw) and, with an output buffer, delab130__xnor2m2_2.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.3 (b) (our reading of it):
#   two inverters make An = A', Bn = B'                                      (4T)
#   P1 VPWR -A- n1,  P2 n1 -B- Y   series pull-up: the strong 1 at AB=00           (2T)
#   TG1 = N1 A -B- Y  + P3 A -Bn- Y   passes A when B=1 (full 0 at AB=01, full 1 at AB=11)
#   TG2 = N2 B -A- Y  + P4 B -An- Y   passes B when A=1 (full 0 at AB=10, full 1 at AB=11)
#
# Floor plan (6 sites, 2.76 um; x of gate columns and source/drain strips; all chains at the
# standard-cell contact pitch, delab::fet_sc):
#   upper nmos  B |A| Y |B| A                       N2, N1: strips 0.28 0.70 1.12
#   upper pmos  VPWR |A| n1 |B| Y    A |Bn| Y |An| B   P1 P2 (0.28 .. 1.12), P3 P4 (1.64 2.06 2.48)
#   lower pmos  An |A| VPWR |B| Bn                  the two inverters
#   lower nmos  An |A| VGND |B| Bn
# Gate columns A (x 0.49) and B (0.91) run through both rows (delab::gate_column, under the VPWR
# rail): each drives an inverter, a pull-up pmos and a pass nmos. Bn (1.85) and An (2.27) are
# contacted in the lower gate band beside the inverters and run up under the rail to P3 and P4.
# Y, n1 and the TG sources stay in the upper row, where every device that touches them is: nothing
# but the four gate columns crosses the rail.
# Upper-row wiring (each pass nmos has the other input on its outer strip, so A and B cross):
#   A  li1: the nmos A strip down into the gate band, along it to A's contact (on column A) and to
#      the P3 source strip; this band li1 is the A pin
#   B  met1 over the nmos row (a via on the nmos B strip) to B's contact right of the chains, on a
#      poly bar from column B; the P4 source strip joins that contact in li1 (the B pin)
#   Y  met1 from the nmos Y strip down to both pmos Y strips; the pin is the P2 drain strip
# P3 and P4 sit 0.18 lower than the band allows (delab::fet_sc edge): their gate ends stay 0.21
# under B's poly bar (poly.2).
# Sizing (measured on the bench, schematic netlist with junctions, then extracted): the pass devices
# at the minimum 0.42 (nmos and pmos): they load A and B through their gates and diffusion, and a
# narrow TG pmos keeps Y's capacitance down; the series pull-up at the full pmos slot, 0.96, since
# the slowest edge is Y rising through it (AB 10 -> 00); the inverters at 0.42 (they drive one TG
# pmos gate each). L = 0.15 everywhere.
#
# Numbers in um.

package require delab

namespace eval xnor2m2 {
    # this file's folder (the drive-2 cell sources it from ../delab130__xnor2m2_1)
    variable dir [file dirname [file normalize [info script]]]
    variable wtn 0.42   ;# TG nmos
    variable wtp 0.42   ;# TG pmos
    variable wpu 1.05   ;# series pull-up pmos (past the slot toward the rail, delab::fet_sc)
    variable win 0.42   ;# inverter nmos
    variable wip 0.42   ;# inverter pmos
}

# The lower row shared by the method-2 XNOR and XOR (delab130__xor2_1): the two inverters under
# gate columns A (x 0.49) and B (0.91), their outputs on contacts in the lower gate band for the
# complement columns Bn and An that run up into the upper row (the caller places the devices there
# and draws those columns). Widths win / wip; xbnp / xanp: the Bn and An contacts (default 1.79 and
# 2.33, 0.06 off columns at 1.85 and 2.27; li1 0.21 apart). A Bn contact left of x 1.6 gets its li1
# 0.08 above and below the licon instead of beside it (li.5), 0.17 narrower in x.
proc xnor2m2_inverters {win wip {xbnp 1.79} {xanp 2.33}} {
    set xa 0.49; set xb 0.91
    set ian [delab::fet_sc nfet    lo $xa $win]   ;# An | A | VGND
    set ibn [delab::fet_sc nfet    lo $xb $win]   ;# VGND | B | Bn
    set iap [delab::fet_sc pfethvt lo $xa $wip]   ;# An | A | VPWR
    set ibp [delab::fet_sc pfethvt lo $xb $wip]   ;# VPWR | B | Bn
    if {$xbnp < 1.6} {
        # the contact's li1 and the band li1 from the Bn strip as one rectangle (no notch, li.3)
        delab::poly_contact $xbnp $delab::BAND
        delab::li 1.035 0.995 [expr {$xbnp + 0.085}] 1.325
        set bnx1 [expr {$xbnp + 0.085}]
    } else {
        delab::gate_pad lo $xbnp
        set bnx1 [expr {$xbnp + 0.165}]
    }
    delab::gate_pad lo $xanp
    delab::to_rail [delab::sd $ian 1] VGND
    delab::to_rail [delab::sd $iap 1] VPWR
    # An: nmos and pmos strips (x 0.28) joined through the band; Bn likewise (x 1.12), then along
    # the band to Bn's contact
    delab::li 0.195 0.90 0.365 1.47
    delab::li 1.035 0.90 1.205 1.47
    delab::li 1.035 1.075 $bnx1 1.285
    # An to its contact in met1 over the band (it crosses Bn's li1)
    delab::via 0.28 1.18
    delab::via $xanp 1.18
    delab::m1 [list 0.28 1.18 $xanp 1.18]
}

# The 10 transistors and their wiring, in a cell of at least 6 sites; pins A and B, and Y for drive
# 1. Drive 2 (delab130__xnor2m2_2) keeps the lower row right of x 1.95 free for its output buffer:
# the Bn and An columns come up beside the inverters at x 1.395 and 1.755 (contacts at 1.33, 0.21
# from column B, and 1.815) and step onto 1.85 and 2.27 under the VPWR rail, An's step 0.21 above
# the buffer's gate ends (pmos 0.90) and Bn's 0.36 above An's (the steps overlap in x: 0.15 poly and
# 0.21 poly.2); its Y node (Yi) has no pin.
proc xnor2m2_core {{drive 1}} {
    set xa 0.49; set xb 0.91; set xbn 1.85; set xan 2.27
    # ---- devices ----------------------------------------------------------------------------
    # lower row: the inverters, A on the left, B on the right
    if {$drive == 1} {
        xnor2m2_inverters $xnor2m2::win $xnor2m2::wip
    } else {
        xnor2m2_inverters $xnor2m2::win $xnor2m2::wip 1.33 1.815
    }
    # upper row: pass nmos, pull-up, TG pmos (P3, P4 with their band-facing edge 0.18 lower)
    set n2 [delab::fet_sc nfet    hi $xa $xnor2m2::wtn]     ;# B | A | Y
    set n1 [delab::fet_sc nfet    hi $xb $xnor2m2::wtn]     ;# Y | B | A
    set p1 [delab::fet_sc pfethvt hi $xa $xnor2m2::wpu]     ;# VPWR | A | n1
    set p2 [delab::fet_sc pfethvt hi $xb $xnor2m2::wpu]     ;# n1 | B | Y
    set p3 [delab::fet_sc pfethvt hi $xbn $xnor2m2::wtp 0.15 1 1.665]   ;# A | Bn | Y
    set p4 [delab::fet_sc pfethvt hi $xan $xnor2m2::wtp 0.15 1 1.665]   ;# Y | An | B

    # ---- poly ---------------------------------------------------------------------------------
    # A and B: through both rows; A's contact on its column in the upper band, B's at x 2.10 on a
    # poly bar (right of P3's gate, whose end is 0.21 below the bar)
    delab::gate_column $xa
    delab::gate_column $xb [delab::my hi $delab::BAND]
    delab::gate_pad hi $xa
    delab::poly_bar hi $xb 2.10
    delab::gate_pad hi 2.10
    # Bn and An: from their contacts in the lower band up under the rail to P3 and P4
    if {$drive == 1} {
        delab::gate_column $xbn $delab::BAND
        delab::gate_column $xan $delab::BAND
    } else {
        # An's step 0.21 above the buffer's pmos gate ends (2.515), Bn's 0.36 higher
        foreach {x xl ys} [list $xbn 1.395 3.16 $xan 1.755 2.80] {
            delab::poly_line $xl $delab::BAND $ys
            delab::poly_step $xl $x $ys
            delab::gate_column $x $ys
        }
    }

    # ---- upper row wiring ----------------------------------------------------------------------
    delab::to_rail [delab::sd $p1 0] VPWR
    # A: band li1 from A's pad to x 1.725; the nmos A strip (1.12) comes down into it, the P3
    # source strip (1.64) goes up into it
    delab::li_at hi 0.325 1.075 1.725 1.285
    delab::li_at hi 1.035 0.885 1.205 1.075
    delab::li_at hi 1.555 1.285 1.725 1.665
    # B: via on the nmos B strip (x 0.28, y 4.88), met1 over the nmos row at y 4.99 to B's pad
    # (x 2.10); the P4 source strip (2.48) goes up into the pad's li1, widened to the track x 2.53
    delab::via 0.28 4.88 v
    delab::via 2.10 4.26 v
    delab::m1 {0.28 4.88 0.28 4.99 2.10 4.99 2.10 4.26}
    delab::li_at hi 1.935 1.075 2.615 1.285
    delab::li_at hi 2.395 1.285 2.615 1.665
    # Y: via on the nmos Y strip (0.70, 4.665), met1 down to y 3.85 over the P2 drain strip (1.12)
    # and on to the P3/P4 Y strip (2.06, via at 3.70)
    delab::via 0.70 4.665
    delab::via 1.12 3.85
    delab::via 2.06 3.70
    delab::m1 {0.70 4.665 0.70 3.85 2.06 3.85 2.06 3.70}
    # the Y pin's li1: the P2 drain strip widened to the track x 1.15
    delab::li_at hi 1.035 1.465 1.235 2.465

    # ---- pins ----------------------------------------------------------------------------------
    # (each a li1 rectangle clear of vias, with two routing-track crossings free of met1)
    delab::pin_at hi A input  0.325 1.075 1.725 1.285
    delab::pin_at hi B input  2.395 1.075 2.615 1.64
    if {$drive == 1} { delab::pin_at hi Y output 1.035 1.705 1.235 2.465 }
}

proc xnor2m2::sites {drive} {
    switch -- $drive {
        1 { return 6 }
        2 { return 8 }
        default { error "xnor2m2: drive must be 1 or 2, got '$drive'" }
    }
}

proc xnor2m2_draw {drive} {
    if {$delab::nsites != [xnor2m2::sites $drive]} {
        error "xnor2m2: drive $drive is [xnor2m2::sites $drive] sites wide, the cell has $delab::nsites"
    }
    xnor2m2_core $drive
}
