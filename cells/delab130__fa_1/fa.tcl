# fa.tcl: the mirror full adder, drawn once for delab130__fa_1, _2 and _4 (fa_draw {drive}).
#
# Circuit (32 transistors as drawn: 10 in the carry stage, 14 in the sum stage, two output
# inverters of two fingers each; drive 4: four fingers each, 40 transistors):
#   COUTn = !(A.B + CIN.(A+B))                 carry stage (the majority mirror of majm.tcl)
#   SUMn  = !(A.B.CIN + COUTn.(A+B+CIN))       sum stage, also a mirror: the sum is self-dual,
#     pull-down: VGND -A- s1 -B- s2 -CIN- SUMn          (A.B.CIN)
#                VGND -(A | B | CIN)- s3 -COUTn- SUMn    (COUTn.(A+B+CIN))
#     pull-up:   the same network in pmos between VPWR and SUMn
#   COUT = !COUTn, SUM = !SUMn                  output inverters
#
# Floor plan (double height):
#   lower row: the carry row of majm.tcl (majm_row), unchanged: B2 A2 A1 | B1 C || N N'
#   upper row: the sum stage on the SAME gate columns, then its inverter:
#              B A A | B C |  N  C'  | S S'
#              one Euler path of the sum pull-down, VGND -B- s3 -A- VGND -A- s1 -B- s2 -CIN- SUMn
#              -COUTn- s3 -CIN- VGND, starts with the carry row's B A A B C, so those five gate
#              columns run in poly through both rows (under the VPWR rail): each input is
#              contacted once and drives its carry and its sum transistors. The sum's COUTn gate
#              (N) is the carry inverter's first finger, continued up: COUTn reaches the sum stage
#              in poly, with no contact of its own. Only the second CIN gate (C') is the upper
#              row's alone; it gets a contact in the upper band, joined in met1 to one on the CIN
#              column. The cell needs neither met2 nor a crossing of the rail in metal.
#   S/D strips of the upper row, nmos (pmos): G | s3 | G | s1 wide | s2 | SUMn wide (1.0) | s3 | G
#              wide | inverter G | SUM | G.  Wide strips (two licon columns on one diffusion):
#              s1 sits above the carry's wide x1; SUMn spans the 1.0 break of the lower row (the N
#              column must clear the lower C diffusion, difftap.3); the G strip before the
#              inverter is 0.78 wide so that the inverter's contact and via fit left of it and the
#              inverter keeps its own widths.
#
# Sizing for SKY130 (L = 0.15 everywhere): majm.tcl's, for both stages. Drive 1: stages nmos 0.42 /
# pmos (hvt) 0.64, output inverters 2 x 0.42 / 0.64; drive 2: stages 0.52 / 0.80, inverters 2 x 0.61 /
# 0.96; drive 4: stages 0.61 / 0.96 (the full slots), inverters 4 x 0.61 / 0.96 (kit fa_4: 4 x 0.65 /
# 1.0), each inverter's two output strips joined by li1 in its band, 15 sites. The sum stage has
# a three-high stack (A-B-CIN) in each network but gets no more width than the carry stage: its
# output only drives its own inverter, and every stage transistor is load on A, B and CIN (each
# input drives four of them here); the kit's fa cells use 0.42 / 0.42 to 0.64 as well.
#
# Numbers in um; y given for the lower row and mirrored about y = 2.72 for the upper row.

source [file join [file dirname [info script]] .. delab130__majm_1 majm.tcl]

namespace eval fa {
    variable x0 0.67       ;# B2 column: A pin on tracks 1.15/1.61, B pin on 0.23/0.69, SUM 5.29/5.75
    variable dq6 0.44      ;# N -> C' (upper row, shared s3 strip)
    variable dS  0.78      ;# C' -> S: wide G strip (room for S's contact and via)
}

proc fa_draw {drive} {
    foreach {k v} [majm::sizes $drive] { set $k $v }
    set w [delab::width]
    set yn $majm::yn; set yp1 $majm::yp1; set yp2 $majm::yp2; set yb $majm::yb

    # --- lower row: the carry (B2 A2 A1 | B1 C || N N'), pins A, B, COUT
    set r [majm_row $fa::x0 $drive {form fa db -0.06}]
    foreach k {b2 a2 a1 b1 c n} { set $k [dict get $r $k] }
    set q6 [expr {$n + $fa::dq6}]
    set s  [expr {$q6 + $fa::dS}]
    set nfi [majm::fingers $drive]
    set sl [expr {$s + 0.44 * ($nfi - 1)}]   ;# the sum inverter's last finger
    if {$sl + 0.365 > $w - 0.135} { error "fa: upper row ends at [expr {$sl + 0.365}], past the cell ($w)" }

    # --- upper row devices: the sum stage (N = the carry inverter's column n, C' = q6), inverter
    foreach {k x} [list b2 $b2 a2 $a2 a1 $a1 b1 $b1 c $c q5 $n q6 $q6] {
        set N($k) [delab::fet nfet    hi $x $wn]
        set P($k) [delab::fet pfethvt hi $x $wp]
    }
    # sum inverter fingers s, s2 (, s3, s4 for drive 4), as the carry inverter's
    set inv {}
    for {set k 1} {$k <= $nfi} {incr k} {
        set x [expr {$s + 0.44 * ($k - 1)}]
        set kk [expr {$k == 1 ? "s" : "s$k"}]
        set N($kk) [delab::fet nfet    hi $x $win]
        set P($kk) [delab::fet pfethvt hi $x $wip]
        lappend inv $kk
    }
    foreach x [list $b2 $a2 $a1 $b1 $c $n $q6] { delab::gate_poly hi $x }
    foreach k $inv { delab::gate_poly hi [lindex [dict get $N($k) gates] 0] }

    # --- gate columns through both rows: from the lower pmos (its poly end) to the upper pmos,
    # under the VPWR rail (poly 0.15, poly.1a). N's lower pmos is the carry inverter's.
    set ytop [expr {$delab::H - $delab::P_BOT - $wp}]
    foreach x [list $b2 $a2 $a1 $b1 $c] {
        delab::rect poly [expr {$x - 0.075}] [expr {$delab::P_BOT + $wp}] [expr {$x + 0.075}] $ytop
    }
    delab::rect poly [expr {$n - 0.075}] [expr {$delab::P_BOT + $wip}] [expr {$n + 0.075}] $ytop

    # --- wide strips: s1 (A1 | B1), SUMn (C | N: the diffusion fills the 0.27 break), G (C' | S)
    majm::wide $N(a1) $N(b1)
    majm::wide $P(a1) $P(b1)
    majm::wide $N(c) $N(q5)
    majm::wide $P(c) $P(q5)
    majm::wide $N(q6) $N(s) 0
    majm::wide $P(q6) $P(s) 0

    # --- rails: G strips left of B, between A|A, right of C', and the inverter's outer strips
    set gn [list [delab::sd $N(b2) 0] [delab::sd $N(a2) 1] [delab::sd $N(q6) 1]]
    set gp [list [delab::sd $P(b2) 0] [delab::sd $P(a2) 1] [delab::sd $P(q6) 1]]
    foreach {k -} $inv { lappend gn [delab::sd $N($k) 0]; lappend gp [delab::sd $P($k) 0] }
    lappend gn [delab::sd $N([lindex $inv end]) 1]
    lappend gp [delab::sd $P([lindex $inv end]) 1]
    foreach s_ $gn { delab::to_rail $s_ VGND }
    foreach s_ $gp { delab::to_rail $s_ VPWR }

    # --- gate contacts in the upper band (vias beside the licons, never on them; see majm.tcl)
    # CIN on its column; C' 0.02 left of its column (0.21 from N's column, poly.2)
    delab::gate_pad hi $c
    set xq6 [expr {$q6 - 0.02}]
    delab::gate_pad hi $xq6
    # inverter S + S': poly bar in the band, contact 0.20 left of S (SUM crosses between S and S')
    delab::poly_bar hi $s $sl
    set xs [expr {$s - 0.20}]
    majm::pad_link hi $s $xs
    delab::gate_pad hi $xs

    # --- SUMn: strips C+0.22 and N-0.22 (one wide strip, li1 joined), nmos to pmos through the
    # band at N-0.22; met1 from the pmos strip (upper track at y 1.55 mirrored) to a via beside
    # the inverter's contact
    set xsn [expr {$n - 0.22}]
    majm::cross hi $xsn $wn $wp
    delab::via_at hi $xsn $yp1
    set xsv [expr {$xs - 0.17}]
    delab::via_at hi $xsv $yb v
    delab::m1_at hi [list $xsn $yp1 $xsv $yp1 $xsv $yb]
    # --- SUM: the inverter's middle strip through the band
    set xso [expr {$s + 0.22}]
    majm::cross hi $xso $win $wip
    # drive 4: the second SUM strip (S + 1.10) through the band as well, band li1 joining the two
    if {$nfi == 4} {
        set xso2 [expr {$s + 1.10}]
        majm::cross hi $xso2 $win $wip
        delab::li_at hi [expr {$xso - 0.085}] 1.075 [expr {$xso2 + 0.085}] 1.285
    }

    # --- s3 (nmos strips B2+0.22 and N+0.22) on the nmos track; its pmos twin on the track 1.92
    set xl [expr {$b2 + 0.22}]; set xr [expr {$n + 0.22}]
    foreach y [list $yn $yp2] {
        delab::via_at hi $xl $y
        delab::via_at hi $xr $y
        delab::m1_at hi [list $xl $y $xr $y]
    }
    # --- CIN to C': met1 along the band from a via left of CIN's contact to one left of C''s
    set xcv [expr {$c - 0.17}]; set xq6v [expr {$xq6 - 0.17}]
    delab::via_at hi $xcv $yb v
    delab::via_at hi $xq6v $yb v
    delab::m1_at hi [list $xcv $yb $xq6v $yb]

    # --- pins in the upper band (tracks y = 4.25)
    # CIN: CIN's contact li1 out to the left over the B1 and A1 columns (tracks 2.07, 2.53)
    delab::pin_at hi CIN input [expr {$c - 0.785}] 1.075 [expr {$c + 0.165}] 1.285
    # SUM: from the output strip out to the right over S' (tracks 5.29, 5.75)
    delab::pin_at hi SUM output [expr {$xso - 0.085}] 1.075 [expr {$w - 0.145}] 1.285
    return $r
}
