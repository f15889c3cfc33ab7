# prio.tcl: one bit of a ripple priority arbiter, drawn once for delab130__prio_1 and
# delab130__prio_2 (prio_draw {drive}); the drive sets only device widths.
#
# Function: G = R & !HI (grant: a request and no higher-priority request), HO = R | HI (the chain
# output to the next lower bit: "a request at this bit or above").
#
# Circuit (18 transistors), two outputs each from an output inverter of two fingers:
#   lower row:  HOn = !(R | HI)         NOR2  (nmos R || HI, pmos VPWR -R- m -HI- HOn)
#               HO  = !HOn              inverter, two fingers
#   upper row:  HIn = !HI               inverter
#               Gn  = !(R & HIn)        NAND2 (nmos Gn -R- x -HIn- VGND, pmos R || HIn)
#               G   = !Gn = R & !HI     inverter, two fingers
# Why this circuit:
#   - the chain path HI -> HO is two stages (NOR2, inverter) per bit, and each bit's HO drives the
#     next bit's HI (one NOR2 gate and one inverter gate).
#   - no stack is more than two high; the one-gate alternatives (kit nor2b: G = !(!R | HI) straight
#     from a NOR2) drive their output through a two-high pmos stack. Here both outputs come from
#     inverters, so the drive can grow by widening the inverters alone (drive 2) without adding
#     fingers to a stacked gate: one drawing for both drives.
#   - G needs !HI (or !R): one inverter. HO could be NAND2(!R, !HI) with a second input inverter,
#     but then HO is an unbuffered NAND output; NOR2 + inverter keeps the chain node HOn inside the
#     cell and the chain output buffered.
#   - no reconvergent paths (G does not use HOn, "G = NOR(HI, HOn)" would save the HIn inverter but
#     glitch high when HI falls with R = 0): hazard-free for single-input changes.
#
# Floorplan (9 sites, 4.14 um). Gate columns (x, lower-row coordinates; the upper row is the mirror
# image about the VPWR rail y = 2.72):
#   R x=0.69 and HI x=1.57 run through both rows as one poly column each (under the VPWR rail: no
#   via, no met2). HIn x=1.13 is in the upper row only.
#   lower row: NOR2 nmos VGND |R| HOn (wide) |HI| VGND;  pmos VPWR |R| m (wide) |HI| HOn
#              R and HI are 0.88 apart (the upper row needs x=1.13 for HIn), so the strip between
#              them is a wide strip: two licon columns on one diffusion, joined in li1.
#   upper row: nmos Gn |R| x |HIn| VGND |HI| HIn;  pmos VPWR |R| Gn |HIn| VPWR |HI| HIn
#              (one shared diffusion: the HIn inverter shares VGND/VPWR with the NAND2)
#   both rows: after a diffusion break, the output inverter N x=2.77, N' x=3.21, its contact 0.20
#              left of N (in the break), the output strip x=2.99 (a routing track) crossing the
#              band between the fingers.
#   Gate contacts: R in the upper band (0.06 left of its column: 0.50 from the HIn contact, poly.2
#   0.21 between the 0.27 poly pads, li.3 0.17 between the 0.33 li1 pads); HIn on its column in the
#   upper band; HI in the lower band.
#   HIn (output strip x=1.79, nmos and pmos) crosses the upper band in li1 and runs left along it to
#   its contact. HOn and Gn join their nmos and pmos strips on met1: a loop from the nmos track
#   (y 0.60) and the pmos track (y 1.90) to a via beside the inverter's contact, x=2.40 (0.17 from
#   its licon: never an mcon on a licon). The loops stay left of the output strips, so the output
#   pins are free of met1.
#   Pins: R upper band li1 to the cell edge (tracks 0.23, 0.69); HI lower band li1 (0.23 .. 1.61);
#   HO, G the output strips x=2.99 (y 0.85 .. 1.87 of their row).
#
# Sizing for SKY130 (L = 0.15, the minimum, everywhere; pmos pfet_01v8_hvt, the kit's hd choice):
#   drive 1: NOR2 nmos 0.42 (each alone pulls HOn down; the kit's minimum) and pmos 0.80 (two in
#     series, ~2x the nmos: hvt pmos carry about half the current of an nmos of the same width);
#     NAND2 + HIn inverter nmos 0.42 / pmos 0.64 (the NAND2 nmos are a two-high stack, its pmos
#     single; ~1.5x as in the kit's small gates), one width for the shared diffusion.
#     Output inverters 2 x 0.42 / 0.64 (0.84 / 1.28 in all, about the kit's inv_1 0.65 / 1.00 and a
#     little more: they drive the load and, for HO, the next bit).
#   drive 2: output inverters 2 x 0.61 / 0.96 (the full slots: 1.22 / 1.92 in all, kit inv_2
#     2 x 0.65 / 1.00); the stages before them grow by ~1.25x (NOR2 0.52 / 0.96, NAND2 chain
#     0.52 / 0.80) so that HOn and Gn, loaded by the larger inverters, switch about as fast as in
#     drive 1, for 25% more load on R and HI.
#   Every width fits the template's slots (nmos <= 0.61, pmos <= 0.96) and the met1 tracks: the vias
#   at y 0.60 and 1.90 lie on the narrowest strips (nmos 0.42: 0.465 .. 0.885; pmos 0.64:
#   1.485 .. 2.125).
#
# Numbers in um. y of the lower row; the frame's numbers are in tcl/delab/template.tcl.

namespace eval prio {
    variable cR  0.69       ;# R column (both rows)
    variable cN  1.13       ;# HIn column (upper row)
    variable cH  1.57       ;# HI column (both rows)
    variable cI  2.77       ;# first inverter finger (both rows); 1.2 after HI: diffusion break
                            ;# (>= 1.0: 0.27 diff spacing, difftap.3) with room for the contact
    variable yn  0.60       ;# met1 track over the nmos strips
    variable yp  1.90       ;# met1 track over the pmos strips
    variable yb  1.18       ;# via on band li1 (the contact li1 is 1.075 .. 1.285)
}

# widths by drive: NOR2 (wnr wpr), NAND2 + HIn inverter (wnu wpu), output inverter fingers (win wip)
proc prio::sizes {drive} {
    switch -- $drive {
        1 { return {wnr 0.42 wpr 0.80 wnu 0.42 wpu 0.64 win 0.42 wip 0.64} }
        2 { return {wnr 0.52 wpr 0.96 wnu 0.52 wpu 0.80 win 0.61 wip 0.96} }
        default { error "prio: drive must be 1 or 2, got '$drive'" }
    }
}

# --- helpers: coordinates given for the lower row, mirrored about y = 2.72 for half hi ---
# Poly from a gate column at x to a contact centred at xp, the full contact height (0.33): a 0.15
# bar would leave a notch under 0.21 (poly.2) between the column and the contact's poly.
proc prio::pad_link {half x xp} {
    set yb [delab::my $half $delab::BAND]
    if {$xp > $x} { set a [expr {$x - 0.075}] } else { set a [expr {$x + 0.075}] }
    delab::rect poly $a [expr {$yb - 0.165}] $xp [expr {$yb + 0.165}]
}
# Wide strip between the right strip of device dl and the left strip of device dr: diffusion between
# the two devices (each generator device ends 0.29 past its gate: licon.11 0.055 + licon 0.17 +
# diff enclosure 0.06) over the y range they share, and li1 across both licon columns.
proc prio::wide {dl dr} {
    set xa [expr {[lindex [delab::sd $dl end] 0] + 0.145}]
    set xb [expr {[lindex [delab::sd $dr 0] 0] - 0.145}]
    set y0 [expr {max([dict get $dl y0], [dict get $dr y0])}]
    set y1 [expr {min([dict get $dl y1], [dict get $dr y1])}]
    set layer [expr {[dict get $dl kind] eq "nfet" ? "ndiff" : "pdiff"}]
    if {$xb > $xa} { delab::rect $layer $xa $y0 $xb $y1 }
    delab::li [expr {$xa - 0.23}] [expr {$y0 - 0.02}] [expr {$xb + 0.23}] [expr {$y1 + 0.02}]
}
# li1 from an nmos strip through the gate band to the pmos strip at x, the strips' full length
proc prio::cross {half x wn wp} {
    delab::li_at $half [expr {$x - 0.085}] [expr {$delab::N_TOP - $wn - 0.02}] \
                       [expr {$x + 0.085}] [expr {$delab::P_BOT + $wp + 0.02}]
}

# Output inverter in one half: fingers at n and n + 0.44 sharing the output strip n + 0.22; the
# contact 0.20 left of n (0.17 of li1 to the output strip, li.3), the via for the input net 0.17
# left of the contact's licon. Returns {xo xv}: the output strip x and the via x.
proc prio::inverter {half n win wip} {
    set n2 [expr {$n + 0.44}]
    set a [delab::fet nfet    $half $n  $win]
    set b [delab::fet nfet    $half $n2 $win]
    set c [delab::fet pfethvt $half $n  $wip]
    set d [delab::fet pfethvt $half $n2 $wip]
    delab::gate_poly $half $n
    delab::gate_poly $half $n2
    delab::poly_bar $half $n $n2
    set xp [expr {$n - 0.20}]
    prio::pad_link $half $n $xp
    delab::gate_pad $half $xp
    set xv [expr {$xp - 0.17}]
    delab::li_at $half [expr {$xv - 0.085}] 1.075 $xp 1.285
    delab::via_at $half $xv $prio::yb v
    foreach s [list [delab::sd $a 0] [delab::sd $b 1]] { delab::to_rail $s VGND }
    foreach s [list [delab::sd $c 0] [delab::sd $d 1]] { delab::to_rail $s VPWR }
    set xo [expr {$n + 0.22}]
    prio::cross $half $xo $win $wip
    return [list $xo $xv]
}

# Input-node loop on met1: nmos strip xn (track yn), pmos strip xp (track yp), to the via at xv
# beside an inverter's contact.
proc prio::loop {half xn xp xv} {
    set yn $prio::yn; set yp $prio::yp
    delab::via_at $half $xn $yn
    delab::via_at $half $xp $yp
    delab::m1_at $half [list $xn $yn $xv $yn $xv $yp $xp $yp]
}

proc prio_draw {drive} {
    foreach {k v} [prio::sizes $drive] { set $k $v }
    set cR $prio::cR; set cN $prio::cN; set cH $prio::cH; set cI $prio::cI

    # ---------------- lower row: NOR2 (R, HI) -> HOn, inverter -> HO ----------------
    set nr [delab::fet nfet    lo $cR $wnr]   ;# VGND | R | HOn (wide)
    set nh [delab::fet nfet    lo $cH $wnr]   ;# HOn (wide) | HI | VGND
    set pr [delab::fet pfethvt lo $cR $wpr]   ;# VPWR | R | m (wide)
    set ph [delab::fet pfethvt lo $cH $wpr]   ;# m (wide) | HI | HOn
    prio::wide $nr $nh
    prio::wide $pr $ph
    delab::to_rail [delab::sd $nr 0] VGND
    delab::to_rail [delab::sd $nh 1] VGND
    delab::to_rail [delab::sd $pr 0] VPWR

    # ---------------- upper row: HIn inverter + NAND2 (R, HIn) -> Gn, inverter -> G ----------------
    set ur  [delab::fet nfet    hi $cR $wnu]   ;# Gn | R | x
    set un  [delab::fet nfet    hi $cN $wnu]   ;# x | HIn | VGND
    set uh  [delab::fet nfet    hi $cH $wnu]   ;# VGND | HI | HIn
    set upr [delab::fet pfethvt hi $cR $wpu]   ;# VPWR | R | Gn
    set upn [delab::fet pfethvt hi $cN $wpu]   ;# Gn | HIn | VPWR
    set uph [delab::fet pfethvt hi $cH $wpu]   ;# VPWR | HI | HIn
    delab::to_rail [delab::sd $un 1] VGND
    delab::to_rail [delab::sd $upr 0] VPWR
    delab::to_rail [delab::sd $upn 1] VPWR

    # ---------------- poly ----------------
    # R and HI: one column each from the lower nmos to the upper nmos, through both rows
    foreach c [list $cR $cH] {
        delab::rect poly [expr {$c - 0.075}] [dict get $nr y1] [expr {$c + 0.075}] [dict get $ur y0]
    }
    delab::gate_poly hi $cN
    # contacts: R (upper band, 0.06 left: 0.50 from HIn's), HIn (upper band), HI (lower band)
    delab::gate_pad hi [expr {$cR - 0.06}]
    delab::gate_pad hi $cN
    delab::gate_pad lo $cH

    # ---------------- internal nets ----------------
    # HIn: output strip (x = HI + 0.22) across the upper band, then band li1 left to its contact
    set xhn [expr {$cH + 0.22}]
    prio::cross hi $xhn $wnu $wpu
    delab::li_at hi [expr {$cN - 0.165}] 1.075 [expr {$xhn + 0.085}] 1.285
    # output inverters; HOn and Gn loops to their contacts' vias
    lassign [prio::inverter lo $cI $win $wip] xo xv
    prio::inverter hi $cI $win $wip
    prio::loop lo $cN [expr {$cH + 0.22}] $xv                   ;# HOn: nmos wide strip, pmos right strip
    prio::loop hi [expr {$cR - 0.22}] [expr {$cR + 0.22}] $xv   ;# Gn: nmos left strip, pmos R|HIn strip

    # ---------------- pins (two or more routing-track crossings each) ----------------
    # R: upper band li1 from R's contact out to the cell edge (tracks x = 0.23, 0.69; y = 4.25)
    delab::pin_at hi R input 0.145 1.075 [expr {$cR - 0.06 + 0.165}] 1.285
    # HI: lower band li1 from HI's contact out to the cell edge (x = 0.23 .. 1.61; y = 1.19)
    delab::pin_at lo HI input 0.145 1.075 [expr {$cH + 0.165}] 1.285
    # HO, G: the output strips (x = 2.99), nmos contact to pmos contact (y 0.85 .. 1.87 / mirrored)
    set y0 [expr {$delab::N_TOP - $win - 0.02}]
    set y1 [expr {$delab::P_BOT + $wip + 0.02}]
    delab::pin_at lo HO output [expr {$xo - 0.085}] $y0 [expr {$xo + 0.085}] $y1
    delab::pin_at hi G  output [expr {$xo - 0.085}] $y0 [expr {$xo + 0.085}] $y1
    set xend [expr {$cI + 0.44 + 0.5}]
    if {$xend > [delab::width]} { error "prio: row ends at $xend, past the cell ([delab::width])" }
}
