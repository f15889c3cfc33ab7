# majm.tcl: the mirror majority carry, drawn once for delab130__majm_1, _2 and _4
# (majm_draw {drive}) and used again as the carry row of delab130__fa_1 / _2 / _4 (majm_row).
#
# Circuit (14 transistors: 10 in the stage, the output inverter as two fingers of 2 each):
#   COUTn = !(A.B + C.(A+B))  the inverting "mirror" stage
#     pull-down: VGND -A1- x1 -B1- COUTn        (A.B)
#                VGND -A2|B2- x2 -C- COUTn      (C.(A+B): A2 and B2 in parallel)
#     pull-up:   the same network in pmos between VPWR and COUTn (nodes y1, y2). Majority is
#                self-dual, so the pull-up may have the pull-down's shape instead of its dual:
#                that is the mirror, and every stack is at most two high in both networks.
#   COUT  = !COUTn            output inverter, COUT = MAJ(A,B,C)
#
# One row (the lower half of the double-height frame), left to right (x relative to x0):
#   B2 A2 A1 | B1 C   ||  N N'
#   +0 .44 .88 1.66 2.10  C+1.0  C+1.44
#   S/D strips, nmos (pmos): G | x2 (y2) | G | x1 (y1) wide | COUTn | x2 (y2) || G | COUT | G
# Why this order: an Euler path of the pull-down, VGND -B2- x2 -A2- VGND -A1- x1 -B1- COUTn -C- x2,
# is one diffusion chain, and the pull-up (the same graph) gets the same order, so nmos and pmos
# share the gate columns. It puts A2 next to A1: one poly block and one contact serve both (and
# leave room for the A pin in the band).
# The gate-contact band holds one contact per 0.44 column pitch only at a chain end: a contact
# (poly 0.27 wide) must stay 0.21 from the next column (poly.2), so two contacts on neighbouring
# columns inside a chain do not fit. COUTn must cross the band in li1 (nmos to pmos) between B1
# and C, so B1's contact moves 0.13 left (the crossing runs 0.07 right of the strip) and C's 0.27
# right. A via never sits on a contact's licon (see COUTn below): it goes beside it, 0.17 off,
# on the contact's li1. B1's via (left of its contact), the A pin (two track crossings, 0.63 of
# li1) and B2's contact must all fit between B2 and B1: that is why x1 is a wide strip, A1 and B1
# 0.78 apart (two licon columns 0.17 apart, licon.2, on one diffusion) instead of 0.44.
# The inverter is a chain of its own after a diffusion break (1.0 gate pitch: 0.27 diff spacing,
# difftap.3) so that its widths are free of the stage's; its contact is right of N' (COUT crosses
# the band between the fingers), which leaves the band over the break to the C pin.
# met1: x2 on the nmos track (y 0.62), y2 on the upper pmos track (1.92), B's two contacts and
# COUTn (to the inverter's contact) share the lower pmos track (1.55), B left of COUTn's via.
#
# Sizing for SKY130 (L = 0.15, the minimum, everywhere):
#   drive 1: stage nmos 0.42 (the kit's minimum, as in its maj3 and fa cells): the stacks are only
#     two high, and every stage gate is input load the driving cell has to charge; pmos (hvt) 0.64,
#     ~1.5x, the usual hd ratio for a two-high pmos stack (kit maj3_2: 0.42 / 0.64).
#     Output inverter 2 x 0.42 / 0.64 (0.84 / 1.28 in all; the kit's maj3_1 has 0.65 / 1.0).
#   drive 2: output inverter 2 x 0.61 / 0.96, the full slots (1.22 / 1.92 in all; kit maj3_2:
#     2 x 0.65 / 1.0). The stage grows by 1.25x to 0.52 / 0.80 so that COUTn, now loaded by the
#     larger inverter, switches about as fast as in drive 1 (measured at the bench's 5 fF: with the
#     drive-1 stage the drive-2 cell was 10% slower than drive 1, with 0.52 / 0.80 it is as fast),
#     for 25% more input capacitance.
#   drive 4: output inverter 4 x 0.61 / 0.96 (2.44 / 3.84 in all; kit maj3_4: 4 x 0.65 / 1.0): two
#     more fingers, N'' | COUT | N''' | G after N', the two COUT strips joined by li1 in the band
#     (the G strip between them stops short of it); the contact moves to 0.20 right of the last
#     finger, so the row is 0.88 longer (13 sites). The stage takes the full slots, 0.61 / 0.96
#     (kit maj3_4: 0.65 / 1.0): the inverter's gate is twice drive 2's, and the slots allow only
#     1.17x drive 2's stage, so at the bench's light 5 fF drive 4 is slower than drive 2.
#   Every width fits the template's slots (nmos <= 0.61, pmos <= 0.96) and the met1 tracks below
#   (vias on the narrowest strips, nmos 0.42 and pmos 0.64).
#
# Numbers in um. y of the lower row; the frame's numbers are in tcl/delab/template.tcl.

namespace eval majm {
    # gate columns relative to x0 (see the header)
    variable dA2 0.44
    variable dA1 0.88
    variable dB1 1.66      ;# A1 + 0.78: wide x1 strip
    variable dC  2.10
    variable brk 1.0       ;# C -> N: diffusion break
    # met1 tracks (lower row y): one over the nmos strips, two over the pmos strips (vias on the
    # 0.64 pmos strips fit at 1.55 and 1.92: pads 0.23 tall, 0.14 apart, met1.2)
    variable yn  0.62
    variable yp1 1.55
    variable yp2 1.92
    variable yb  1.18      ;# via on a gate contact (the contact li1 is 1.075 .. 1.285)
}

# widths by drive: stage nmos/pmos, output inverter finger nmos/pmos (see the header)
proc majm::sizes {drive} {
    switch -- $drive {
        1 { return {wn 0.42 wp 0.64 win 0.42 wip 0.64} }
        2 { return {wn 0.52 wp 0.80 win 0.61 wip 0.96} }
        4 { return {wn 0.61 wp 0.96 win 0.61 wip 0.96} }
        default { error "majm: drive must be 1, 2 or 4, got '$drive'" }
    }
}

# output inverter fingers by drive: 2 (drive 1 and 2), 4 (drive 4)
proc majm::fingers {drive} { return [expr {$drive >= 4 ? 4 : 2}] }

# --- helpers: coordinates given for the lower row, mirrored about y = 2.72 for half hi ---
# Poly from a gate column at x to a contact centred at xp, the full contact height (0.33): a 0.15
# bar would leave a notch under 0.21 (poly.2) between the column and the contact's poly.
proc majm::pad_link {half x xp} {
    set yb [delab::my $half $delab::BAND]
    if {$xp > $x} { set a [expr {$x - 0.075}] } else { set a [expr {$x + 0.075}] }
    delab::rect poly $a [expr {$yb - 0.165}] $xp [expr {$yb + 0.165}]
}
# Wide strip between the right strip of device dl and the left strip of device dr (two licon
# columns on one diffusion): diffusion between the two devices (each generator device stops
# 0.29 past its gate, poly.7 + licon), over the y range they share; and li1 across, so that the
# two contact columns are one wire. li = 0: the strips go to a rail each, no li1 join.
proc majm::wide {dl dr {li 1}} {
    set xa [expr {[lindex [delab::sd $dl end] 0] + 0.145}]
    set xb [expr {[lindex [delab::sd $dr 0] 0] - 0.145}]
    set y0 [expr {max([dict get $dl y0], [dict get $dr y0])}]
    set y1 [expr {min([dict get $dl y1], [dict get $dr y1])}]
    set layer [expr {[dict get $dl kind] eq "nfet" ? "ndiff" : "pdiff"}]
    if {$xb > $xa} { delab::rect $layer $xa $y0 $xb $y1 }
    if {$li} {
        delab::li [expr {$xa - 0.23}] [expr {$y0 - 0.02}] [expr {$xb + 0.23}] [expr {$y1 + 0.02}]
    }
}
# li1 from an nmos strip through the gate band to the pmos strip at x (an output node). Given the
# strips' widths, it runs their full length: a crossing set off the strips' centre then overlaps
# them along their whole height instead of meeting them in a step narrower than 0.17 (li.1).
proc majm::cross {half x {wn 0} {wp 0}} {
    set y0 [expr {$delab::N_TOP - $wn - 0.02}]
    set y1 [expr {$delab::P_BOT + $wp + 0.02}]
    delab::li_at $half [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

# Draw the carry row in half lo (the lower row). opts:
#   form   majm: C's gate contact and pin in this row's band, COUT pin on the inverter's output
#                strip (it must lie on a routing track);
#          fa:   C is contacted in the upper row (the caller), and the COUT pin is band li1 from
#                the C column to the output strip (two track crossings wherever the strip lies)
#   db     offset of B2's contact from its column (-0.06 .. +0.02)
# Returns a dict of the gate columns (b2 a2 a1 b1 c n n2; nl the inverter's last finger) and the
# devices (arrays N, P).
proc majm_row {x0 drive {opts {}}} {
    foreach {k v} [dict merge {form majm db 0.0} $opts] { set $k $v }
    foreach {k v} [majm::sizes $drive] { set $k $v }
    set b2 $x0
    set a2 [expr {$x0 + $majm::dA2}]
    set a1 [expr {$x0 + $majm::dA1}]
    set b1 [expr {$x0 + $majm::dB1}]
    set c  [expr {$x0 + $majm::dC}]
    set n  [expr {$c + $majm::brk}]
    set n2 [expr {$n + 0.44}]
    set nfi [majm::fingers $drive]
    set nl [expr {$n + 0.44 * ($nfi - 1)}]   ;# the inverter's last finger
    set yn $majm::yn; set yp1 $majm::yp1; set yp2 $majm::yp2; set yb $majm::yb

    # --- devices: an nfet and a pfet (hvt) under every gate column
    foreach {k x} [list b2 $b2 a2 $a2 a1 $a1 b1 $b1 c $c] {
        set N($k) [delab::fet nfet    lo $x $wn]
        set P($k) [delab::fet pfethvt lo $x $wp]
    }
    # output inverter: fingers G | N | COUT | N' | G, and for drive 4 on: N'' | COUT | N''' | G,
    # one device a finger, sharing the strips (the generator's nf device would add its own poly
    # contacts outside the band). Fingers inv, inv2, inv3, inv4.
    set inv {}
    for {set k 1} {$k <= $nfi} {incr k} {
        set x [expr {$n + 0.44 * ($k - 1)}]
        set kk [expr {$k == 1 ? "inv" : "inv$k"}]
        set N($kk) [delab::fet nfet    lo $x $win]
        set P($kk) [delab::fet pfethvt lo $x $wip]
        lappend inv $kk
    }
    foreach x [list $b2 $a2 $a1 $b1 $c] { delab::gate_poly lo $x }
    foreach k $inv { delab::gate_poly lo [lindex [dict get $N($k) gates] 0] }

    # --- wide x1 (y1) strip between A1 and B1
    majm::wide $N(a1) $N(b1)
    majm::wide $P(a1) $P(b1)

    # --- gate contacts (band: poly pads 0.21 apart, poly.2; li1 pads 0.17 apart, li.3)
    # B2: on its column (at the chain's left end)
    delab::gate_pad lo [expr {$b2 + $db}]
    # A2 + A1: one poly block the full contact height, one contact in its middle
    majm::pad_link lo $a2 [expr {$a1 + 0.075}]
    set xa [expr {($a2 + $a1) / 2.0}]
    delab::gate_pad lo $xa
    # B1: 0.13 left of the column, so that COUTn's li1 (centred 0.29 right of it) passes 0.17 away
    set xb1 [expr {$b1 - 0.13}]
    majm::pad_link lo $b1 $xb1
    delab::gate_pad lo $xb1
    # C: 0.27 right of the column, 0.17 from COUTn's li1 (majm); in the fa C is contacted in the
    # upper band
    if {$form eq "majm"} {
        set xc [expr {$c + 0.27}]
        majm::pad_link lo $c $xc
        delab::gate_pad lo $xc
    }
    # inverter N + N': poly bar in the band, contact 0.20 right of N' (COUT crosses the band
    # between the two fingers)
    delab::poly_bar lo $n $nl
    set xn [expr {$nl + 0.20}]
    majm::pad_link lo $nl $xn
    delab::gate_pad lo $xn

    # --- rails: G strips of B2 (left), A2|A1 (middle) and the inverter's outer strips
    # (the inverter's G strips: left of every odd finger, and right of the last)
    set gn [list [delab::sd $N(b2) 0] [delab::sd $N(a2) 1]]
    set gp [list [delab::sd $P(b2) 0] [delab::sd $P(a2) 1]]
    foreach {k -} $inv { lappend gn [delab::sd $N($k) 0]; lappend gp [delab::sd $P($k) 0] }
    lappend gn [delab::sd $N([lindex $inv end]) 1]
    lappend gp [delab::sd $P([lindex $inv end]) 1]
    foreach s $gn { delab::to_rail $s VGND }
    foreach s $gp { delab::to_rail $s VPWR }

    # --- COUTn: nmos and pmos strips (x = B1 + 0.22) joined through the band by li1 0.07 right of
    # the strips' centre (room for B1's via); met1 from the pmos strip (track 1.55) to a via beside
    # the inverter's contact. An mcon never sits on a licon: both are li1-plane contacts in Magic,
    # which would cut the mcon down to a sliver (no mcon in the GDS), so every via on a gate
    # contact is placed beside the licon, on li1 of the contact extended by 0.17.
    set xcn [expr {$b1 + 0.22}]
    majm::cross lo [expr {$xcn + 0.07}] $wn $wp
    delab::via $xcn $yp1
    set xnv [expr {$xn + 0.17}]
    delab::via $xnv $yb v
    delab::m1 [list $xcn $yp1 $xnv $yp1 $xnv $yb]
    # --- COUT: the inverter's middle strip through the band
    set xo [expr {$n + 0.22}]
    majm::cross lo $xo
    # drive 4: the second COUT strip (N + 1.10) through the band as well, and band li1 joining the
    # two (the G strip between them stops 0.17 short of the band)
    if {$nfi == 4} {
        set xo2 [expr {$n + 1.10}]
        majm::cross lo $xo2
        delab::li [expr {$xo - 0.085}] 1.075 [expr {$xo2 + 0.085}] 1.285
    }

    # --- x2 (nmos, strips B2 + 0.22 and C + 0.22) on the nmos track; y2 (pmos) on track 1.92
    set xl [expr {$b2 + 0.22}]; set xr [expr {$c + 0.22}]
    foreach y [list $yn $yp2] {
        delab::via $xl $y
        delab::via $xr $y
        delab::m1 [list $xl $y $xr $y]
    }
    # --- B: the two B contacts joined in met1 over the pmos strips (track 1.55, left of COUTn's via)
    set xb2 [expr {$b2 + $db}]
    set vb2 [expr {$xb2 - 0.17}]; set vb1 [expr {$xb1 - 0.17}]
    delab::via $vb2 $yb v
    delab::via $vb1 $yb v
    delab::m1 [list $vb2 $yb $vb2 $yp1 $vb1 $yp1 $vb1 $yb]

    # --- pins (band li1; every pin holds two routing-track crossings x = 0.23 + 0.46k, y = 1.19)
    # A: the A contact's li1, out to 0.17 from B2's contact and from B1's via
    set ax0 [expr {$xb2 + 0.165 + 0.17}]
    set ax1 [expr {$vb1 - 0.085 - 0.17}]
    # B: B2's contact li1, out to the cell's left track (x = 0.23)
    set bx0 0.145
    set bx1 [expr {$xb2 + 0.165}]
    delab::pin A input $ax0 1.075 $ax1 1.285
    delab::pin B input $bx0 1.075 $bx1 1.285
    if {$form eq "majm"} {
        # C: the C contact's li1 out over the break, 0.17 short of COUT's li1
        delab::pin C input [expr {$c + 0.105}] 1.075 [expr {$xo - 0.085 - 0.17}] 1.285
        # COUT: the inverter's middle strip (x on a track); the label spans nmos contact, band and
        # pmos contact (y 0.765 .. 1.955: tracks 0.85, 1.19, 1.53, 1.87)
        delab::pin COUT output [expr {$xo - 0.085}] 0.765 [expr {$xo + 0.085}] 1.955
    } else {
        # COUT: band li1 from 0.17 right of COUTn's crossing (the C column passes under it) to
        # the output strip, 0.17 short of the inverter's contact
        delab::pin COUT output [expr {$c + 0.105}] 1.075 [expr {$xo + 0.085}] 1.285
    }
    return [dict create b2 $b2 a2 $a2 a1 $a1 b1 $b1 c $c n $n n2 $n2 nl $nl xo $xo \
                N [array get N] P [array get P]]
}

# The cell: the carry row in the lower half, the upper half left empty (rails and wells).
# x0 = 0.59 puts the A pin (tracks 1.15, 1.61), the B pin (0.23, 0.69) and the COUT strip (3.91)
# on routing tracks; the row ends at 4.585 (the via beside the inverter's contact), so 11 sites
# (5.06). B2's contact sits 0.02 right of its column, which gives the B pin its second track.
proc majm_draw {drive} {
    set w [delab::width]
    set r [majm_row 0.59 $drive {form majm db 0.02}]
    set xend [expr {[dict get $r nl] + 0.455}]
    if {$xend > $w - 0.135} { error "majm: row ends at $xend, past the cell ($w)" }
    return $r
}
