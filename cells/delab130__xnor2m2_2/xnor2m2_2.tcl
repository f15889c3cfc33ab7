# xnor2m2_2.tcl: the drawing of delab130__xnor2m2_2 (xnor2m2_2_draw): the method-2 XNOR core at the
# generator's contact pitch (delab::fet), its inverters in the lower row and its pass gates and
# pull-up in the upper row, plus the two-inverter output buffer of ../delab130__xor3tg_2/outbuf.tcl:
#   Yi (the core's Y node) -> I1 (0.61 / 0.96) -> mb -> I2 (2 fingers of 0.61 / 0.96) -> Y
# (as the kit's xnor2_2 output, 2 x 0.65 / 1.00), 16 transistors, 11 sites (5.06). This is the
# drive-1 cell's earlier floor plan (7 sites) with the buffer beside it; delab130__xnor2m2_1 has since
# been redrawn in 6 sites at the standard-cell pitch (xnor2m2.tcl there), this cell not yet: its
# buffer needs a row of its own beside the core's inverters and the complement columns.
# Doubling the TGs instead of buffering would double the load on A and B and still leave Y driven
# through the inputs' drivers.
#
# Numbers in um.

package require delab

namespace eval xnor2m2_2 {
    variable dir [file dirname [file normalize [info script]]]   ;# this file's folder
}

proc xnor2m2_2_draw {} {
    if {$delab::nsites != 11} { error "xnor2m2_2: the drawing is 11 sites wide, the cell has $delab::nsites" }
    set wn 0.61 ;# TG nmos
    set wp 0.96 ;# TG and pull-up pmos
    set wni 0.42 ;# inverter nmos
    set wpi 0.65 ;# inverter pmos
    set wnb 0.61 ;# output buffer (drive 2), a finger
    set wpb 0.96

    set X 1.50                      ;# first S/D strip of the chains
    set xa [expr {$X + 0.22}]       ;# gate column A
    set xb [expr {$X + 0.66}]       ;# gate column B
    set xbn [expr {$X + 1.10}]      ;# Bn gate (P3), upper row only
    set xan [expr {$X - 0.88}]      ;# An gate (P4) and its contact in the lower band
    set xbnp [expr {$X + 1.32}]     ;# Bn contact in the lower band
    set xap [expr {$X - 0.42}]      ;# A contact in the upper band

    # ---- lower row: inverters -------------------------------------------------------------
    set ni1 [delab::fet nfet    lo $xa $wni]   ;# An | A | VGND
    set ni2 [delab::fet nfet    lo $xb $wni]   ;# VGND | B | Bn
    set pi1 [delab::fet pfethvt lo $xa $wpi]   ;# An | A | VPWR
    set pi2 [delab::fet pfethvt lo $xb $wpi]   ;# VPWR | B | Bn
    # ---- upper row: TGs and pull-up ------------------------------------------------------
    set n2 [delab::fet nfet    hi $xa $wn]     ;# B | A | Y
    set n1 [delab::fet nfet    hi $xb $wn]     ;# Y | B | A
    set p1 [delab::fet pfethvt hi $xa $wp]     ;# VPWR | A | n1
    set p2 [delab::fet pfethvt hi $xb $wp]     ;# n1 | B | Y
    set p3 [delab::fet pfethvt hi $xbn $wp]    ;# Y | Bn | A
    set p4 [delab::fet pfethvt hi $xan $wp]    ;# Y | An | B

    # ---- poly ----------------------------------------------------------------------------
    # A and B: one column each from the lower nmos to the upper nmos, through both rows
    foreach x [list $xa $xb] {
        delab::rect poly [expr {$x-0.075}] [dict get $ni1 y1] [expr {$x+0.075}] [dict get $n2 y0]
    }
    # An: contact in the lower band, straight up to P4's gate
    delab::gate_pad lo $xan
    delab::rect poly [expr {$xan-0.075}] 1.16 [expr {$xan+0.075}] [dict get $p4 y0]
    # Bn: contact in the lower band right of the inverters, up, a jog left between the rows, up to P3
    delab::gate_pad lo $xbnp
    delab::rect poly [expr {$xbnp-0.075}] 1.16 [expr {$xbnp+0.075}] 2.64
    delab::rect poly [expr {$xbn-0.075}] 2.49 [expr {$xbnp+0.075}] 2.64
    delab::rect poly [expr {$xbn-0.075}] 2.49 [expr {$xbn+0.075}] [dict get $p3 y0]
    # A: contact in the upper band left of the chain, on a poly bar from the column
    delab::gate_pad hi $xap
    delab::poly_bar hi $xap $xa
    # B: contact on its column in the upper band
    delab::gate_pad hi $xb

    # ---- lower row wiring (li1 only) ------------------------------------------------------
    delab::to_rail [delab::sd $ni2 0] VGND
    delab::to_rail [delab::sd $pi2 0] VPWR
    # An: nmos and pmos strips at X joined through the band, over to the An contact
    delab::li [expr {$X-0.085}] 0.90 [expr {$X+0.085}] 1.47
    delab::li [expr {$xan-0.165}] 1.075 [expr {$X+0.085}] 1.285
    # Bn: the same at X+0.88, over to the Bn contact
    set xbs [expr {$X+0.88}]
    delab::li [expr {$xbs-0.085}] 0.90 [expr {$xbs+0.085}] 1.47
    delab::li [expr {$xbs-0.085}] 1.075 [expr {$xbnp+0.165}] 1.285

    # ---- upper row wiring -----------------------------------------------------------------
    delab::to_rail [delab::sd $p1 0] VPWR
    # B: the nmos strip at X down into the band, band li1 over to the B contact (this is the B pin)
    delab::li [expr {$X-0.085}] 4.155 [expr {$X+0.085}] 4.54
    # B to P4's B terminal (X-0.66) in met1
    set xb4 [expr {$X-0.66}]
    set xbv [expr {$X+0.085}]
    delab::via $xbv 4.25
    delab::via $xb4 3.70
    delab::m1 [list $xbv 4.25 $xbv 3.70 $xb4 3.70]
    # Y: nmos strip X+0.44 (met1 down through the band) -> pmos strip X+0.88 and P4's Y strip X-1.10
    set xyn [expr {$X+0.44}]; set xyp [expr {$X+0.88}]; set xy4 [expr {$X-1.10}]
    delab::via $xyn 4.62
    delab::via $xyp 3.25
    delab::via $xy4 3.25
    delab::m1 [list $xyn 4.62 $xyn 3.25]
    delab::m1 [list $xy4 3.25 $xyp 3.25]
    # A: contact (in the A pin) up over the Y via to the nmos strip X+0.88, then down the right side
    # to the pmos strip X+1.32
    set xan2 [expr {$X+0.88}]; set xap2 [expr {$X+1.32}]
    delab::via $xap 4.25
    delab::via $xan2 4.945
    delab::via $xap2 3.70
    delab::m1 [list $xap 4.25 $xap 4.945 $xap2 4.945 $xap2 3.70]

    # ---- pins -----------------------------------------------------------------------------
    delab::pin A input  0.145 4.155 [expr {$xap+0.165}] 4.365
    delab::pin B input  [expr {$X-0.085}] 4.155 [expr {$xb+0.165}] 4.365
    # Yi (the TG node) on met1 from its track (y 3.25) right to a via beside the buffer's input
    # contact (x = g1 + 0.17, the contact's li1 extended), up the right of the cell clear of A's met1
    # (x 2.82); the buffer (../delab130__xor3tg_2/outbuf.tcl) is in the lower row.
    # g1 = 3.34: I1's diffusion starts 0.08 right of Bn's poly (2.895); the input column passes 0.30
    # right of the upper pmos diffusion (ends 2.965); Y's first strip (4.00) is 0.09 from the track 3.91.
    source [file join $xnor2m2_2::dir .. delab130__xor3tg_2 outbuf.tcl]
    set g1 3.34
    set xv [expr {$g1 + 0.17}]
    delab::via $xv [delab::my hi 1.18] v
    delab::m1 [list $xyp 3.25 $xv 3.25 $xv [delab::my hi 1.18]]
    outbuf_draw $g1 2 $wnb $wpb
}
