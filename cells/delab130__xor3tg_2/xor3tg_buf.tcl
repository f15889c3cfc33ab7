# xor3tg_buf.tcl: the buffered transmission-gate XOR3, drawn once for delab130__xor3tg_2 and _4
# (xor3tg_draw {drive}).
#
# These two cells keep the first drawing of the TG XOR3 (12 transistors, 10 sites) and add the
# two-inverter buffer of outbuf.tcl in the lower row, right of the X inverter:
# Yi (the TG node) -> I1 -> mb -> I2 -> Y. Drive 2: I2 two fingers, drive 4: four (0.61 / 0.96 each,
# as the kit's xor3_2 / xor3_4 outputs: 2 / 4 x 0.65 / 1.00); I1 one finger 0.61 / 0.96.
# Widths: drive 2 14 sites (6.44), drive 4 16 (7.36). The drive-1 cell, delab130__xor3tg_1, is now
# drawn on its own with a full-swing first stage (14 transistors, 7 sites); these two keep the
# method-1 first stage below, and with it its weak 1 at AB = 11 (VDD - Vtn on X, on the X inverter's
# and TG2's gates: the ss slowdown listed in tests/unmet.txt).
#
# The circuit (our reading of fig. 2.4 (b) of "Three-input XOR from pass and transmission gates"):
#   stage 1 (lower row), the 4T method-1 XNOR2, X = XNOR(A,B):
#     MP1 VPWR -A- n1,  MP2 n1 -B- X     series pull-up: the strong 1 at AB=00
#     MN1 A -B- X,      MN2 B -A- X      pass nmos (a weak 1, VDD - Vtn, at AB=11)
#   MP5/MN5 (lower row): inverter X -> Xn. It restores X: Xn is full swing even when X is weak.
#   MP6/MN6 (upper row): inverter C -> Cn.
#   TG1 = MN3 (gate X) + MP4 (gate Xn): passes C to Yi when X = 1
#   TG2 = MN4 (gate Xn) + MP3 (gate X): passes Cn to Yi when X = 0
#   Yi = X ? C : !C = A ^ B ^ C; X and Xn only drive gates.
#
# Sizing (all L = 0.15): stage 1 pass nmos 0.61 and series pmos 0.96 (full slots); MN5 0.42 / MP5 0.64
# (the X inverter only drives two TG gates: X, the weakest node, sees little load); MN6 0.61 / MP6 0.96
# (Cn is passed to Yi through TG2); TG nmos 0.61, TG pmos 0.96 (full slots). All pmos pfet_01v8_hvt; for
# MP5 it matters most: its gate sees X's weak 1 at AB=11, and the higher |Vtp| keeps it near off.
#
# Floor plan: stage 1 and the X inverter in the lower row; the C inverter and both TGs in the upper
# row. X and Xn cross from the lower row to the upper row on poly (the rails block li1 and met1): the X
# inverter's gate column (x=3.62) runs on up as the column of MN3 and MP3; Xn has its own poly contact
# at x=4.14, goes up beside MP5 and jogs under the rail to the column of MN4 and MP4 at x=4.06. In the
# upper row the two TGs share both diffusions: nmos C | X | Yi | Xn | Cn, pmos Cn | X | Yi | Xn | C, so C,
# Cn and Yi all cross: Yi on li1 straight through the band (x=3.84), C on met1 over it (y 1.60), Cn on
# met1 around them both.
#
# Yi runs on li1 along the upper band from x=3.84 to the buffer's input contact at x=4.66; that column
# runs down past the TG pmos (0.16 clear) and under the rail to I1 in the lower row, whose diffusion
# starts 0.08 right of Xn's poly column. Y's pin is in the lower row (the buffer's first output strip,
# track x=5.29). Pins A, B in the lower row, C in the upper row.

package require delab
source [file join [file dirname [info script]] outbuf.tcl]

namespace eval xor3tg {}
# y of a lower-row coordinate in the upper row (mirrored about y = 2.72)
proc xor3tg::up {y} { return [delab::my hi $y] }
# cell width in sites by drive
proc xor3tg::sites {drive} {
    switch -- $drive {
        2 { return 14 }
        4 { return 16 }
        default { error "xor3tg: drive must be 2 or 4, got '$drive'" }
    }
}

proc xor3tg_draw {drive} {
    if {$delab::nsites != [xor3tg::sites $drive]} {
        error "xor3tg: drive $drive is [xor3tg::sites $drive] sites wide, the cell has $delab::nsites"
    }
    set wn  0.61 ;# stage-1 pass nmos, TG nmos, MN6
    set wp  0.96 ;# stage-1 series pmos, TG pmos, MP6
    set wni 0.42 ;# MN5 (X inverter)
    set wpi 0.64 ;# MP5 (X inverter)
    set wnb 0.61 ;# output buffer, a finger
    set wpb 0.96
    # ---------------- lower row: stage 1 (as delab130__xnor2m1_1) and the X inverter ----------------
    set g1 1.34; set g2 1.78                 ;# gate A, gate B, sharing diffusion (0.44 pitch)
    set mn2 [delab::fet nfet    lo $g1 $wn]   ;# B | A | X     terminals at x = 1.12, 1.56, 2.00
    set mn1 [delab::fet nfet    lo $g2 $wn]   ;# X | B | A
    set mp1 [delab::fet pfethvt lo $g1 $wp]   ;# VPWR | A | n1
    set mp2 [delab::fet pfethvt lo $g2 $wp]   ;# n1 | B | X
    set xi 3.62                              ;# X inverter gate = X's crossing column
    set mn5 [delab::fet nfet    lo $xi $wni]  ;# VGND | X | Xn   terminals at x = 3.40, 3.84
    set mp5 [delab::fet pfethvt lo $xi $wpi]  ;# VPWR | X | Xn

    # gate contacts: A's pad left of the chain (x=0.69), B's right of it (x=2.79), joined to the columns
    # by poly bars in the npc band (two pads 0.44 apart would break poly spacing 0.21)
    delab::gate_poly lo $g1
    delab::gate_poly lo $g2
    delab::poly_bar lo 0.69 $g1
    delab::poly_bar lo $g2 2.79
    delab::gate_pad lo 0.69
    delab::gate_pad lo 2.79
    delab::to_rail [delab::sd $mp1 0] VPWR
    # X: nmos middle terminal (x=1.56) into the band, across to x=2.00 and up to MP2's drain, li1
    delab::li 1.475 0.90  1.645 1.285
    delab::li 1.475 1.075 2.085 1.285
    delab::li 1.915 1.075 2.085 1.47
    # B: nmos left terminal (x=1.12) into the band, then met1 over X to B's pad strip (the pin) at x=2.99
    delab::li 1.035 0.90 1.305 1.285
    delab::via 1.17 1.18
    delab::via 2.99 1.18 v
    delab::m1 {1.17 1.18 2.99 1.18}
    delab::li 2.79 1.075 3.075 1.285
    # A: met1 from the pin (x=0.69) to the nmos right terminal (x=2.00), >= 0.14 above the VGND rail
    delab::via 0.69 0.50
    delab::via 2.00 0.50
    delab::m1 {0.69 0.50 2.00 0.50}

    # X to the inverter: met1 from MP2's drain (x=2.00, y=1.90) over B's pad and pin to a pad at x=3.41.
    # The pad sits 0.21 left of the gate column (a poly bar joins them) so that the pad's li1 keeps 0.17
    # from the Xn terminal strip at x=3.84 (li.3), which runs down into the band; 3.41 also keeps the pad
    # 0.17 clear of B's pin strip (li.3) and its met1 0.14 clear of B's via (met1.2).
    delab::via 2.00 1.90
    delab::via 3.41 1.18 v
    delab::m1 {2.00 1.90 3.41 1.90 3.41 1.18}
    delab::gate_pad lo 3.41
    delab::poly_bar lo 3.41 $xi
    delab::gate_poly lo $xi
    delab::to_rail [delab::sd $mn5 0] VGND
    delab::to_rail [delab::sd $mp5 0] VPWR
    # Xn: both right terminals (x=3.84) into the band and across to Xn's own pad at x=4.14
    delab::li 3.755 0.90 3.925 1.47
    delab::li 3.755 1.075 4.305 1.285
    delab::gate_pad lo 4.14

    # ---------------- the crossing, on poly (0.15 wide, no contact between the bands) ----------------
    # lower/upper pmos diffusion edges: MP5 top 1.485 + 0.64 = 2.125; upper pmos bottom 5.44 - 2.445 = 2.995
    # X: MP5's gate column goes straight on up into the upper row's column x=3.62.
    delab::rect poly 3.545 2.125 3.695 2.995
    # Xn: up from its pad at x=4.14 (0.08 right of MP5's diffusion, poly.4 0.075), then a jog under the
    # rail at y 2.645..2.795 (0.2 clear of both pmos diffusions) to the upper column x=4.06. The jog keeps
    # 0.29 from the X column (poly.2 0.21).
    delab::rect poly 4.065 1.16 4.215 2.795
    delab::rect poly 3.985 2.645 4.215 2.795
    delab::rect poly 3.985 2.645 4.135 2.995

    # ---------------- upper row (mirrored): C inverter and the two TGs ----------------
    # Coordinates are written for the lower row; [xor3tg::up y] mirrors them about y = 2.72 (xor3tg::up).
    set t1 3.62; set t2 4.06                 ;# TG columns: X (t1), Xn (t2)
    set mn3 [delab::fet nfet    hi $t1 $wn]   ;# TG1 nmos:  C | X | Y      terminals 3.40, 3.84
    set mn4 [delab::fet nfet    hi $t2 $wn]   ;# TG2 nmos:  Y | Xn | Cn    terminals 3.84, 4.28
    set mp6 [delab::fet pfethvt hi 3.18 $wp]  ;# C inverter pmos: VPWR | C | Cn   terminals 2.96, 3.40
    set mp3 [delab::fet pfethvt hi $t1 $wp]   ;# TG2 pmos:  Cn | X | Y
    set mp4 [delab::fet pfethvt hi $t2 $wp]   ;# TG1 pmos:  Y | Xn | C
    # MN6 cannot join the nmos chain: its Cn would land on TG1's C terminal (x=3.40). Its own diffusion
    # ends 0.27 left of the chain's (diff/tap.3): gate at 2.62, terminals 2.40 (VGND) and 2.84 (Cn).
    set mn6 [delab::fet nfet    hi 2.62 $wn]  ;# C inverter nmos: VGND | C | Cn
    delab::gate_poly hi $t1
    delab::gate_poly hi $t2
    delab::gate_poly hi 3.18
    delab::gate_poly hi 2.62
    # C: one pad at x=3.12 on MP6's gate column (0.29 clear of the X column), a poly bar to MN6's gate
    delab::poly_bar hi 2.62 3.12
    delab::gate_pad hi 3.12
    delab::to_rail [delab::sd $mp6 0] VPWR
    delab::to_rail [delab::sd $mn6 0] VGND
    # C on li1 from the pad (x=3.12) along the band to TG1's nmos terminal (x=3.40, its strip runs down
    # into the band); on met1 from the pad (mcon at 3.12) up to y 1.60 and across, over Y's li1, to TG1's
    # pmos terminal (x=4.28).
    delab::li 3.315 [xor3tg::up 0.90]  3.485 [xor3tg::up 1.285]
    delab::li 2.955 [xor3tg::up 1.075] 3.485 [xor3tg::up 1.285]
    delab::via 3.12 [xor3tg::up 1.18] v
    delab::via 4.28 [xor3tg::up 1.60]
    delab::m1 [list 3.12 [xor3tg::up 1.18] 3.12 [xor3tg::up 1.60] 4.28 [xor3tg::up 1.60]]
    # Cn on met1: MN4's terminal (4.28) and MN6's (2.84) along the top of the row (y 0.495: its mcon pads
    # 0.14 under the VGND rail's met1, met1.2), down at x=2.765 (flush with the left edge of MN6's mcon
    # pad, so the wire leaves no notch; 0.17 clear of C's pad via) and across at y 2.20 (above C's wire)
    # to MP3's terminal (3.40).
    delab::via 4.28 [xor3tg::up 0.495]
    delab::via 2.84 [xor3tg::up 0.495]
    delab::via 3.40 [xor3tg::up 2.20]
    delab::m1 [list 4.28 [xor3tg::up 0.495] 2.765 [xor3tg::up 0.495] 2.765 [xor3tg::up 2.20] 3.40 [xor3tg::up 2.20]]
    # Y on li1: the middle terminals (x=3.84) of both chains joined straight through the band. (A first
    # version ran Y on met1 with an mcon inside the Y pin rectangle: Magic then saved the Y label shrunk
    # to 0.07 um wide, 0 access points. Plain li1 here.)
    delab::li 3.755 [xor3tg::up 0.90] 3.925 [xor3tg::up 1.47]

    # pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
    delab::pin A input  0.605 0.315 0.775 1.285
    delab::pin B input  2.905 0.315 3.075 1.285
    # C: TG1's nmos terminal strip and its band part, widened to the site track x=3.45
    delab::pin C input  3.315 [xor3tg::up 1.285] 3.535 [xor3tg::up 0.255]
    # the TG node (Yi) goes on li1 along the upper band from its strip (x=3.84) to the buffer's input
    # contact at x=4.66; the buffer (outbuf.tcl) is in the lower row, Y its output. 4.66: the input
    # column keeps 0.16 from TG pmos diffusion (ends 4.425) and 0.37 from Xn's poly; I1's diffusion
    # starts 0.08 right of Xn's column (4.215); Y's first strip (5.32) is 0.03 from the track 5.29.
    set g1 4.66
    delab::li 3.755 [xor3tg::up 1.285] [expr {$g1 - 0.165}] [xor3tg::up 1.075]
    outbuf_draw $g1 [expr {$drive == 2 ? 2 : 4}] $wnb $wpb
}
