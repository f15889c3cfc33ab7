# delab130__mcc4_1: 4-bit Manchester carry chain, precharged (dynamic), 27 transistors, double height.
#
# Circuit (the schematic is delab130__mcc4_1.cdl): inverted carries X0..X4 on dynamic nodes.
#   CLK = 0  precharge: five pmos MPR0..MPR4 pull X0..X4 to VPWR; the foot MNF is off, so no input
#            pattern can open a path to VGND while the nodes charge.
#   CLK = 1  evaluate: the foot joins node F to VGND. CIN pulls X0 to F, Gi pulls X(i+1) to F, and
#            the pass nmos Pi joins Xi and X(i+1): a low ripples along every run of Pi = 1.
#   Ci = !Xi (static inverters MNOi/MPOi, i = 1..4): in evaluate C(i+1) = Gi | Pi & Ci with
#            C0 = CIN; in precharge every Ci = 0. True-polarity carries, CIN true polarity.
#   Keepers MPK1..MPK4: weak pmos from VPWR to Xi, gate Ci (the node's own output inverter): a node
#            that must stay high is held high; once Xi falls below the inverter's threshold, Ci
#            rises and the keeper lets go. X0 has no keeper and no output: it matters only when
#            P0 = 1, and then MPK1 holds it through MNP0.
# Convention (the .meta states it too): the inputs change only while CLK = 0 and stay stable while
#   CLK = 1; per bit Gi and Pi are never both 1 (Gi = Ai.Bi, Pi = Ai ^ Bi from a half adder). With
#   Gi = Pi = 1 the generate would pull Xi low backwards through Pi.
#
# Sizing for SKY130 (nmos nfet_01v8, pmos pfet_01v8_hvt as in the kit's hd cells; L 0.15 unless said):
#   pass nmos MNP0..3, carry-in MNCI, foot MNF: 0.61, the full nmos slot: the longest discharge is
#     six in series (foot, CIN, P0..P3), so every device of it is as wide as the row allows.
#   generates MNG0..3: 0.42 (minimum): one device in series with the foot already pulls several
#     times harder than the longest propagate path; wider would only add drain capacitance to X.
#   precharge MPR0..4: 0.42 (minimum): half a clock period is plenty to charge one node.
#   keepers MPK1..4: 0.42 / L 0.55. A keeper must lose to the longest discharge (six 0.61 nmos in
#     series) at every corner, at ss (1.60 V, 100 C) above all. Static fight, keeper fully on
#     against the six-high path (schematic, pre-layout): X4 settles at 0.17 V at tt and ss, 0.23 V at
#     fs, far below the output inverter's threshold, so the keeper only slows the start of the
#     fall. L 0.50 sits on a model-bin edge where the ss hvt pmos is much stronger (0.74 V in the
#     same fight, a 3.7 ns chain delay at ss): avoided. Longer costs width for little (L 1.0: 0.08 V).
#     Weak as it is, it holds a node for the bench's 100 us at 1.60 V, 100 C, where the same node
#     without it falls to VDD/2 in about 29 us (the kit's sf section: fast nmos, slow pmos).
#   output inverters MNO/MPO: 0.42 / 0.42. In the upper row the precharge pmos, the keeper and the
#     inverter's pmos share diffusion strips (X, VPWR), so they take one width: a narrower device
#     beside a wider one would put its poly end cap against the wider diffusion (poly.4). All three
#     at 0.64 came out slower than all at 0.42 (schematic, CLK->C4: 0.70 / 1.25 ns against 0.59 /
#     1.16 ns at tt / ss): the keeper grows with them and fights longer, and X carries more gate.
#   Charge sharing: every node of the chain (X0..X4) is precharged, so an evaluate with Pi on and
#     no discharge path finds no uncharged capacitance to share with; what is left is the foot
#     node F and coupling, above all from neighbouring nodes that fall while a node must hold
#     (X1 between a falling X0 and X2 dips to 0.90 VDD in the extracted cell, and without its
#     keeper stays near 0.77 VDD). The bench measures it (verify/sim_dynamic.tcl).
#
# Floor plan (19 sites, 8.74 um; gate columns x; rows described lower-row style, the upper row is
# the mirror image about the VPWR rail). Drawn so that a router reaches every pin: the cell's own
# met1 stays low in the nmos part or high under the VPWR rail, and its met2 runs only up and down.
#   lower row, nmos, the evaluate network as two diffusion runs (one path through the network's
#   graph, broken once; each X net's strips lie a few gates apart):
#     VGND |CLK .79| F |CIN 1.23| X0 |P0 2.07| X1 |G0 2.99| F |G1 3.45| X2 |P1 4.37| X1
#     X2 |P2 5.75| X3 |G2 6.67| F |G3 7.13| X4 |P3 8.05| X3
#     P0..P3 and G0..G3 sit on routing tracks (x = 0.23 + 0.46 k); a strip between two of them 0.92
#     apart is wide (two licon columns) and its middle is a track too, 0.46 from both pins' tracks.
#     Around an F strip the two generates are 0.46 apart, contacts 0.06 out each (0.17 of li1
#     between); CLK is 0.44 from CIN, its contact 0.27 out to the left.
#   lower row, pmos: MPR0 on the CLK column (VPWR |MPR0| X0); the rest of the row is routing.
#   upper row: two mirrored pairs of slices around a shared VPWR strip q (2.07 and 6.67), pmos
#     C |MPO| VPWR |MPK| X |MPR| VPWR |MPR| X |MPK| VPWR |MPO| C,  nmos  C |MNO| VGND  VGND |MNO| C
#     with MPR at q -+ 0.22, X at q -+ 0.44, MPK (L 0.55) at q -+ 0.86, MPO/MNO at q -+ 1.50.
#     Slices left to right: X2 (C2), X1 (C1), X3 (C3), X4 (C4).
#   CLK: one gate contact (lower band, left of the foot). The foot column runs on through MPR0 to a
#     poly bar at y 2.35 .. 2.50 that the four upper MPR columns reach across the VPWR rail.
#   Routing: every nmos strip is reached by a via on the nmos track (y 0.60); a run-end strip (0.22
#     from its gate) through an li1 tab out to the next track. F: li1-met1-met2 stacks and met2
#     along y 0.60. X0: met1 up and over to MPR0's drain. X1..X4: a short met1 stub from each strip
#     to a via1 at y 0.98, met2 straight up to the net's met1 level under the VPWR rail (y 1.87: X1
#     and X3; y 2.21: X2 and X4; two nets on a level lie apart), and from the level met2 straight up
#     across the VPWR rail to a stack on the upper X strip. In a slice, X reaches the inverter's
#     contact on met1 in the band (the keeper's contact is in the way for li1), and C joins its two
#     strips and the keeper's gate on met1 (via on li1 over the keeper's gate: the inverter's
#     contact blocks li1).
#   No mcon sits on a poly contact's licon: a via onto a contact goes on its li1 beside the licon.
#   Pins (li1, two or more track crossings each): CLK and CIN along the lower band, P0..P3, G0..G3
#     from their contacts up their own track into the lower pmos row, C1..C4 on the upper pmos
#     output strips above their vias, widened 0.12 onto a track.
package require delab
delab::cell_begin delab130__mcc4_1 19

namespace eval mcc {
    variable wn  0.61    ;# foot, CIN, pass nmos
    variable wg  0.42    ;# generate nmos
    variable wpr 0.42    ;# precharge pmos
    variable wk  0.42    ;# keeper pmos ...
    variable lk  0.55    ;# ... and its length
    variable win 0.42    ;# output inverter nmos
    variable wip 0.42    ;# output inverter pmos
}
# --- student: begin (devices, gates, wiring)
# Poly from a gate column at x to a contact centred at xp, the full contact height (0.33): a 0.15
# bar would leave a notch under 0.21 (poly.2) between column and pad
proc mcc::pad_link {half x xp} {
    set yb [delab::my $half $delab::BAND]
    if {$xp > $x} { set a [expr {$x - 0.075}] } else { set a [expr {$x + 0.075}] }
    delab::rect poly $a [expr {$yb - 0.165}] $xp [expr {$yb + 0.165}]
}
# contact 0.27 out from a chain-end column at x (dir -1 left, +1 right)
proc mcc::end_pad {half x dir} {
    set xp [expr {$x + $dir * 0.27}]
    mcc::pad_link $half $x $xp
    delab::gate_pad $half $xp
    return $xp
}
# Wide strip between the right strip of device dl and the left strip of device dr: diffusion
# between them over the y range both have, li1 across both licon columns
proc mcc::wide {dl dr} {
    set xa [expr {[lindex [delab::sd $dl end] 0] + 0.145}]
    set xb [expr {[lindex [delab::sd $dr 0] 0] - 0.145}]
    set y0 [expr {max([dict get $dl y0], [dict get $dr y0])}]
    set y1 [expr {min([dict get $dl y1], [dict get $dr y1])}]
    set layer [expr {[dict get $dl kind] eq "nfet" ? "ndiff" : "pdiff"}]
    if {$xb > $xa} { delab::rect $layer $xa $y0 $xb $y1 }
    delab::li [expr {$xa - 0.23}] [expr {$y0 - 0.02}] [expr {$xb + 0.23}] [expr {$y1 + 0.02}]
}
# x of the middle of strip i of device d (a wide strip: the middle of its two licon columns)
proc mcc::mid {a b} { expr {([lindex [delab::sd $a end] 0] + [lindex [delab::sd $b 0] 0]) / 2.0} }
# li1 tab on the nmos track (y 0.60) from a run-end strip at x to the track 0.46 further from its
# gate (d = +-0.46 from the gate, i.e. the strip's x + d - +-0.22); returns the tab's via x
proc mcc::tab {x d} {
    set xv [expr {$x + $d - ($d > 0 ? 0.22 : -0.22)}]
    delab::li_at lo [expr {min($x, $xv) - 0.085}] 0.515 [expr {max($x, $xv) + 0.085}] 0.685
    return $xv
}

# CLK poly bar (real y) and a precharge column's run to it from its diffusion edge y
set ybar0 2.35; set ybar1 2.50
proc mcc::to_bar {x yedge} {
    delab::rect poly [expr {$x - 0.075}] [expr {min($yedge, $::ybar0)}] [expr {$x + 0.075}] [expr {max($yedge, $::ybar1)}]
}

# ---------------- lower row: the evaluate network ----------------
# Two diffusion runs (a path through the network's graph, broken once):
#   VGND |CLK| F |CIN| X0 |P0| X1 |G0| F |G1| X2 |P1| X1   and   X2 |P2| X3 |G2| F |G3| X4 |P3| X3
# so every net's strips lie close together: X1, X2, X3 each have two strips a few gates apart.
set cols {F 0.79 CI 1.23 P0 2.07 G0 2.99 G1 3.45 P1 4.37 P2 5.75 G2 6.67 G3 7.13 P3 8.05}
# MPR0 first: the CLK column's poly (gate_poly) then runs from the foot up through MPR0
set PR0 [delab::fet pfethvt lo 0.79 $mcc::wpr]
foreach {k x} $cols {
    set N($k) [delab::fet nfet lo $x [expr {[string match G* $k] ? $mcc::wg : $mcc::wn}]]
    delab::gate_poly lo $x
}
foreach {a b} {CI P0 P0 G0 G0 G1 G1 P1 P2 G2 G2 G3 G3 P3} { mcc::wide $N($a) $N($b) }
mcc::to_bar 0.79 [dict get $PR0 y1]
# contacts: on the column; G0/G1 and G2/G3 (0.46 apart around an F strip) 0.06 apart each (0.17 li1
# between the pads, li.3); CLK's 0.27 out to the left (0.44 from CIN)
foreach {k dx} {CI 0 P0 0 G0 -0.06 G1 0.06 P1 0 P2 0 G2 -0.06 G3 0.06 P3 0} { delab::gate_pad lo [expr {[dict get $N($k) x] + $dx}] }
set xpad(CLK) [mcc::end_pad lo 0.79 -1]
# rails: foot source to VGND, MPR0 source to VPWR
delab::to_rail [delab::sd $N(F) 0] VGND
delab::to_rail [delab::sd $PR0 0] VPWR
# strips (x): F, X0..X4, and the second strips of X1, X2, X3 (the run ends). Gates P0..P3, G0..G3
# sit on routing tracks (x = 0.23 + 0.46 k); an X strip lies between two of them 0.92 apart, so its
# middle is a track too, 0.46 from the gate tracks the pins use: no via of an X strip comes near a
# pin's access points. (An F strip's via stays down on the nmos track.) A run-end strip is 0.22
# from its gate: an li1 tab takes its via out to the next track (over field oxide).
set yn 0.60
set s(F1)  [lindex [delab::sd $N(F) 1] 0]
set s(X0)  [mcc::mid $N(CI) $N(P0)]
set s(X1)  [mcc::mid $N(P0) $N(G0)]
set s(F2)  [mcc::mid $N(G0) $N(G1)]
set s(X2)  [mcc::mid $N(G1) $N(P1)]
set s(X1b) [mcc::tab [lindex [delab::sd $N(P1) 1] 0] 0.46]
set s(X2b) [mcc::tab [lindex [delab::sd $N(P2) 0] 0] -0.46]
set s(X3)  [mcc::mid $N(P2) $N(G2)]
set s(F3)  [mcc::mid $N(G2) $N(G3)]
set s(X4)  [mcc::mid $N(G3) $N(P3)]
set s(X3b) [mcc::tab [lindex [delab::sd $N(P3) 1] 0] 0.46]
# F: stacks on the nmos track, met2 along it
foreach k {F1 F2 F3} { delab::stack_at lo $s($k) $yn }
delab::m2 [list $s(F1) $yn $s(F3) $yn]
# X0: met1 from its strip up to y 1.70 and left to a via on MPR0's drain strip
set xd [lindex [delab::sd $PR0 1] 0]
delab::via_at lo $s(X0) $yn v
delab::via_at lo $xd 1.70 v
delab::m1_at lo [list $s(X0) $yn $s(X0) 1.70 $xd 1.70]
# X1..X4: every strip gets a short stub (mcon on the nmos track, met1 up to a via1 at y 0.98, just
# above F's met2), then met2 straight up to its net's met1 level in the empty pmos part of the row:
# level A (y 1.87) holds X1 and X3, level B (y 2.21) X2 and X4, each net's level short and apart
# from the other net's on it. Nothing else of the cell's met1 lies above y 1.11 there, and its met2
# is vertical: a router reaches every input pin on met1 along y 1.53 or on met2 straight up.
# A 0.14 met1 level at 1.87 and 2.21 with 0.26 via1 pads keeps 0.14 (met1.2) from each other and from
# the VPWR rail (bottom edge 2.48).
array set lvl {X1 1.87 X3 1.87 X2 2.21 X4 2.21}
foreach {k net} {X1 X1 X1b X1 X2 X2 X2b X2 X3 X3 X3b X3 X4 X4} {
    delab::via_at lo $s($k) $yn v
    # as wide as the via's pad: no notch under 0.14 (met1.2) beside it and the via1 pad
    delab::m1_at lo [list $s($k) $yn $s($k) 0.98] 0.23
    delab::v12_at lo $s($k) 0.98
    delab::m2 [list $s($k) 0.98 $s($k) $lvl($net)]
    delab::v12_at lo $s($k) $lvl($net)
}
# ---------------- upper row: precharge, keepers, output inverters ----------------
# the keeper of a slice: pmos at x (L 0.55) and its gate contact on its column
proc mcc::keeper {x} {
    delab::fet pfethvt hi $x $mcc::wk $mcc::lk
    delab::gate hi $x
}
# one slice: shared VPWR strip at q, direction s (+1 right, -1 left); returns the X strip x
proc mcc::slice {q s} {
    set at [list apply {{q s d} { expr {$q + $s * $d} }} $q $s]
    set xpr [{*}$at 0.22]; set xx [{*}$at 0.44]; set xk [{*}$at 0.86]
    set xi [{*}$at 1.50]; set xv [{*}$at 1.33]; set xc [{*}$at 1.72]
    set pr [delab::fet pfethvt hi $xpr $mcc::wpr]
    set ip [delab::fet pfethvt hi $xi $mcc::wip]
    set in [delab::fet nfet    hi $xi $mcc::win]
    # precharge gate down to the CLK bar, across the VPWR rail
    mcc::to_bar $xpr [dict get $pr y0]
    # keeper (shares the X strip with the precharge pmos and the VPWR strip with the inverter)
    mcc::keeper $xk
    # inverter: contact on its column
    delab::gate hi $xi
    set i0 [expr {$s > 0 ? 0 : 1}]
    delab::to_rail [delab::sd $ip $i0] VPWR
    delab::to_rail [delab::sd $in $i0] VGND
    # C: nmos and pmos output strips on met1 (x xc), on to a via on li1 over the keeper's gate
    delab::li_at hi [expr {$xk - 0.085}] 1.075 [expr {$xk + 0.085}] 1.635
    delab::via_at hi $xc 0.60 v
    delab::via_at hi $xc 1.55 v
    # the pmos output strip's li1 on up to 0.17 below the rail's li1: the pin's second track
    delab::li_at hi [expr {$xc - 0.085}] 1.465 [expr {$xc + 0.085}] 2.465
    delab::via_at hi $xk 1.55
    delab::m1_at hi [list $xc 0.60 $xc 1.55 $xk 1.55]
    # X: strip li1 down into the band, via; met1 to a via beside the inverter's contact; stack
    # for the met2 from the lower row
    delab::li_at hi [expr {$xx - 0.085}] 1.075 [expr {$xx + 0.085}] 1.925
    delab::via_at hi $xx 1.16
    delab::via_at hi $xv 1.16
    delab::m1_at hi [list $xx 1.16 $xv 1.16]
    delab::m1_at hi [list $xx 1.16 $xx 1.92]
    delab::stack_at hi $xx 1.92
    return $xx
}
set ux {}
foreach q {2.07 6.67} {
    lappend ux [mcc::slice $q -1] [mcc::slice $q 1]
    # the two precharge devices share the VPWR strip at q
    delab::li [expr {$q - 0.085}] $delab::MID [expr {$q + 0.085}] [delab::my hi 1.925]
}
# CLK bar: from the foot column to the last upper precharge column
delab::rect poly [expr {0.79 - 0.075}] $ybar0 [expr {6.67 + 0.22 + 0.075}] $ybar1
# each upper X column: met2 from its stack (real y 3.52) down to its net's level, and the level in
# met1 from the column to the net's lower strips. Columns left to right serve X2, X1, X3, X4.
set ys [delab::my hi 1.92]
foreach net {X2 X1 X3 X4} x $ux strips {{X2 X2b} {X1 X1b} {X3 X3b} {X4}} {
    delab::m2 [list $x $ys $x $lvl($net)]
    delab::v12_at lo $x $lvl($net)
    set xs [concat $x [lmap k $strips { set s($k) }]]
    delab::m1_at lo [list [tcl::mathfunc::min {*}$xs] $lvl($net) [tcl::mathfunc::max {*}$xs] $lvl($net)]
}
# --- student: end

# pins (li1; two or more routing-track crossings each: x = 0.23 + 0.46k, y = 0.17 + 0.34j)
# CLK, CIN: lower band li1 from the contact out to a second track (x 0.23 and 0.69; 1.15 and 1.61)
delab::pin_at lo CLK input 0.145 1.075 0.775 1.285
delab::pin_at lo CIN input 1.065 1.075 1.695 1.285
# P0..P3, G0..G3: li1 from the contact along the band to a track, then up the track (y 1.19, 1.53)
foreach {name xp t} {P0 2.07 2.07  G0 2.93 2.99  G1 3.51 3.45  P1 4.37 4.37
                     P2 5.75 5.75  G2 6.61 6.67  G3 7.19 7.13  P3 8.05 8.05} {
    delab::li_at lo [expr {min($xp, $t) - 0.085}] 1.075 [expr {max($xp, $t) + 0.085}] 1.285
    delab::pin_at lo $name input [expr {$t - 0.085}] 1.075 [expr {$t + 0.085}] 1.62
}
# C1..C4: the upper pmos output strips above their vias (real y 2.98 .. 3.66: tracks 3.23, 3.57),
# widened 0.12 onto a track
foreach {name x t} {C2 0.35 0.23  C1 3.79 3.91  C3 4.95 4.83  C4 8.39 8.51} {
    delab::pin_at hi $name output [expr {min($x, $t) - 0.085}] 1.78 [expr {max($x, $t) + 0.085}] 2.465
}
delab::cell_end
