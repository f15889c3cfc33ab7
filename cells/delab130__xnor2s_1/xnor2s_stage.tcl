# xnor2s_stage.tcl: one 12-transistor static CMOS XNOR2 stage in one half-row, the drawing shared by
# delab130__xnor2s_1 (one stage, lower row) and delab130__xor3s_1 (two stages, one per row).
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.2 (b): the static two-input XNOR.
#
#   An = !A, Bn = !B                          two inverters (4T)
#   Y  = !(A.Bn + An.B) = XNOR(A,B)           complex gate (8T), full swing
#     pull-down: (A series Bn) parallel (An series B):  VGND -A- n1 -Bn- Y,  Y -An- n2 -B- VGND
#     pull-up:   (A parallel Bn) series (An parallel B): VPWR -A/Bn- m -An/B- Y
#
# Gate columns, left to right (x relative to the stage origin x0; "|" = a diffusion break):
#   c0 B  c1 An  |  c2 iA  c3 A  c4 Bn  |  c5 iB
#   +0    +0.44     +1.44  +1.88 +2.32     +3.32
# S/D strips (0.22 either side of a gate) and their nets, nmos / pmos:
#   t0 -0.22 VGND/m   t1 +0.22 n2/Y    t2 +0.66 Y/m   | t3 +1.22 An/An  t4 +1.66 VGND/VPWR
#   t5 +2.10 n1/m     t6 +2.54 Y/VPWR  | t7 +3.10 Bn/Bn  t8 +3.54 VGND/VPWR
# Why this order: the complex gate cannot be one shared chain in both rows (its pmos network has
# only m and Y at the ends of the An/B pair, the inverters need VPWR), and a 4-gate chain cannot
# hold four gate contacts in the one npc band (pads 0.33 wide need a 0.50 pitch, gates sit 0.44
# apart). So: [B An] (pull-down n2 branch, pull-up B/An pair), [iA A Bn] (inverter A shares VGND
# and VPWR with the A/Bn devices) and [iB] alone: 2 diffusion breaks, the minimum we found. Each
# inverter sits next to the column it drives or is driven by: An (t3) is 0.78 from its gate c1,
# Bn (t7) is 0.78 from c4, A joins iA and A by a poly bar; only B has to cross the stage (met1).
#
# Sizing for SKY130 (the paper: 32 nm, Wn 48 nm, Wp 64 nm): every transistor of the complex gate
# is in a series pair (two nmos in each pull-down branch, two parallel groups in series in the
# pull-up), so each gets the full slot of the template, nmos 0.61 and pmos 0.96 (the kit's hd _1
# cells use 0.65/1.0 for their two-high stacks), pmos hvt (weaker than nmos: the pull-up is still
# the slower edge). The inverters take the same 0.61/0.96: iA shares diffusion with the 0.61/0.96
# devices (one width per shared strip keeps the contact rows aligned), iB matches it so A and B
# load and delay are symmetric, and An/Bn switch fast, which keeps the stage's glitch short.
# L = 0.15 (minimum) everywhere.

namespace eval xnor2s {
    variable wn 0.61       ;# all nmos
    variable wp 0.96       ;# all pmos (pfet_01v8_hvt)
    variable gap 1.0       ;# gate pitch across a diffusion break: 0.365 + 0.27 (difftap.3) + 0.365
}

# Poly from a gate column (x, 0.15 wide) to a pad centred at xp, the full pad height (0.33): a plain
# 0.15 bar would leave a notch narrower than the 0.21 poly space (poly.2) between column and pad.
proc xnor2s::pad_link {half x xp} {
    set yb [delab::my $half $delab::BAND]
    delab::rect poly [expr {$x - 0.075}] [expr {$yb - 0.165}] $xp [expr {$yb + 0.165}]
}

# Draw one stage. half lo|hi, x0 = x of the first gate column (c0).
# pins: dict mapping A, B, Y to a pin name; a terminal left out gets plain li1 (no pin).
# The pins are placed for x0 = 0.93 (on the routing tracks x = 0.23 + 0.46 k).
# Returns a dict: a_band {x0 x1 y} (the A li1 in the gate band), y_line {x0 x1 y} (the Y met1
# line over the nmos), bbox_right (right-most drawn x, for the cell width check).
proc xnor2s_stage {half x0 {pins {}}} {
    set wn $xnor2s::wn; set wp $xnor2s::wp; set g $xnor2s::gap
    set c0 $x0
    set c1 [expr {$x0 + 0.44}]
    set c2 [expr {$c1 + $g}]
    set c3 [expr {$c2 + 0.44}]
    set c4 [expr {$c3 + 0.44}]
    set c5 [expr {$c4 + $g}]
    set cols [list $c0 $c1 $c2 $c3 $c4 $c5]
    # --- devices: an nfet and a pfet (hvt) in every column; neighbours 0.44 apart share diffusion
    foreach c $cols {
        lappend nf [delab::fet nfet    $half $c $wn]
        lappend pf [delab::fet pfethvt $half $c $wp]
    }
    # strip k of column i: left = sd 0, right = sd 1
    set tn0 [delab::sd [lindex $nf 0] 0]; set tp0 [delab::sd [lindex $pf 0] 0]
    set tn4 [delab::sd [lindex $nf 3] 0]; set tp4 [delab::sd [lindex $pf 3] 0]
    set tp6 [delab::sd [lindex $pf 4] 1]
    set tn8 [delab::sd [lindex $nf 5] 1]; set tp8 [delab::sd [lindex $pf 5] 1]
    set x [dict create t0 [expr {$c0-0.22}] t1 [expr {$c0+0.22}] t2 [expr {$c1+0.22}] \
              t3 [expr {$c2-0.22}] t4 [expr {$c2+0.22}] t5 [expr {$c3+0.22}] t6 [expr {$c4+0.22}] \
              t7 [expr {$c5-0.22}] t8 [expr {$c5+0.22}]]
    foreach c $cols { delab::gate_poly $half $c }

    # --- gate contacts, all in the npc band (pads 0.21 poly apart, poly.2; li1 0.17 apart, li.3)
    # B (c0): pad 0.06 left of the gate, outside the An pad
    delab::gate_pad $half [expr {$c0 - 0.06}]
    # An (c1): pad 0.06 right of the gate
    delab::gate_pad $half [expr {$c1 + 0.06}]
    # A (c2 iA, c3 A): one poly bar joins the two columns, one pad on c3
    delab::poly_bar $half $c2 $c3
    delab::gate_pad $half $c3
    # Bn (c4): poly right into the break, pad at c4 + 0.30: it leaves the A li1 room for a
    # two-track pin; 0.21 from the c5 poly (poly.2)
    set xbn [expr {$c4 + 0.30}]
    xnor2s::pad_link $half $c4 $xbn
    delab::gate_pad $half $xbn
    # B (c5, iB): pad to the right of iB's output strip t7 (its li1 crosses the band): 0.17 li1 space
    set xib [expr {$c5 + 0.22}]
    xnor2s::pad_link $half $c5 $xib
    delab::gate_pad $half $xib

    # --- rails
    foreach s [list $tn0 $tn4 $tn8] { delab::to_rail $s VGND }
    foreach s [list $tp4 $tp6 $tp8] { delab::to_rail $s VPWR }

    # --- An: output strip t3 (nmos and pmos joined through the band) to the c1 pad, li1 in the band
    set t3 [dict get $x t3]
    delab::li_at $half [expr {$t3-0.085}] 0.90 [expr {$t3+0.085}] 1.47
    delab::li_at $half [expr {$c1 + 0.06 - 0.165}] 1.075 [expr {$t3+0.085}] 1.285
    # --- Bn: output strip t7 joined through the band, li1 left to the Bn pad
    set t7 [dict get $x t7]
    delab::li_at $half [expr {$t7-0.085}] 0.90 [expr {$t7+0.085}] 1.47
    delab::li_at $half [expr {$xbn - 0.165}] 1.075 [expr {$t7+0.085}] 1.285

    # --- A: li1 in the band between the An join (t3) and the Bn pad, 0.17 from each (li.3);
    # 0.63 long so that two track crossings (x = 0.23 + 0.46k, y = 1.19) lie on it
    set ax0 [expr {$c2 + 0.075}]; set ax1 [expr {$c2 + 0.705}]
    if {[dict exists $pins A]} {
        delab::pin_at $half [dict get $pins A] input $ax0 1.075 $ax1 1.285
    } else {
        delab::li_at $half $ax0 1.075 $ax1 1.285
    }
    # --- B: li1 in the band from the c0 pad out to the cell's left track (x = 0.23): two tracks
    set bx0 0.145
    set bx1 [expr {$c0 - 0.06 + 0.165}]
    if {[dict exists $pins B]} {
        delab::pin_at $half [dict get $pins B] input $bx0 1.075 $bx1 1.285
    } else {
        delab::li_at $half $bx0 1.075 $bx1 1.285
    }
    # B crosses the stage on met1 to iB's pad: up at x = 0.23 into the pmos region, along y = 1.88
    # (0.145 above the Y via pad, 0.155 below the m via pads; met1.2 0.14), down onto the iB pad
    delab::via_at $half 0.23 1.18 v
    delab::via_at $half $xib 1.18 v
    delab::m1_at $half [list 0.23 1.18 0.23 1.88 $xib 1.88 $xib 1.18]

    # --- m (pull-up middle node): pmos strips t0, t2, t5 on met1 at y = 2.22 (pad 0.145 below the
    # VPWR met1 rail)
    set ym 2.22
    foreach t {t0 t2 t5} { delab::via_at $half [dict get $x $t] $ym }
    delab::m1_at $half [list [dict get $x t0] $ym [dict get $x t5] $ym]

    # --- Y: nmos strips t2, t6 on met1 at y = 0.52 (via pads 0.145+ above the VGND rail), then up
    # at x = t1 to the pmos strip t1 (no via at the corner: the nmos strip below it is n2)
    set yn 0.52; set yp 1.55
    set t1 [dict get $x t1]
    delab::via_at $half [dict get $x t2] $yn
    delab::via_at $half [dict get $x t6] $yn
    delab::via_at $half $t1 $yp
    delab::m1_at $half [list $t1 $yp $t1 $yn [dict get $x t6] $yn]
    # Y pin: the pmos strip t1 itself (x = t1 on a track for x0 = 0.93; tracks y = 1.87, 2.21), from
    # y 1.72 .. 2.385, i.e. only over the strip's contact area (pdiffc), clear of the Y via's mcon:
    # the label box then lies on one tile type (a box over the mcon was seen clipped to the mcon)
    if {[dict exists $pins Y]} {
        delab::pin_at $half [dict get $pins Y] output [expr {$t1-0.085}] 1.72 [expr {$t1+0.085}] 2.385
    }
    return [dict create a_band [list $ax0 $ax1 [delab::my $half 1.18]] \
                y_line [list $t1 [dict get $x t6] [delab::my $half $yn]] \
                bbox_right [expr {$xib + 0.165}]]
}
