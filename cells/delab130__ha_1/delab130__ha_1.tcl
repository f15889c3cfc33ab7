# delab130__ha_1: half adder, SUM = A ^ B, COUT = A & B (14 transistors, static CMOS), double height.
#
#   lower row:  NAND2   nab  = !(A & B)
#               INV     COUT = !nab = A & B
#   upper row:  OAI21   X    = !((A | B) & nab) = XNOR(A,B)     ((A|B) & !(A&B) is A ^ B)
#               INV     SUM  = !X = A ^ B
# The XOR reuses the NAND2 of the carry: (A|B) & nab needs no A' or B', so no input inverters
# (the 12T XNOR2 + inverter for SUM plus NAND2 + inverter for COUT would take 20 transistors).
# Every stack is two high; every output is a static CMOS stage: full swing.
#
# Sizing for SKY130, L = 0.15 (minimum) everywhere, pmos are pfet_01v8_hvt (the kit's hd choice):
#   all nmos 0.61 and all pmos 0.96, the full slots of the template:
#   - NAND2 nmos and OAI21 nmos (nab in series with A|B) and OAI21 pmos (A and B in series) are
#     two-high stacks: the widest the rows allow.
#   - the two output inverters (COUT, SUM) drive the load: 0.61 / 0.96 is about the kit's inv_1
#     (0.65 / 1.00).
#   - the NAND2 pmos and the COUT inverter share one diffusion with each other (one width per
#     shared strip), and so do the OAI21 nab devices with the A/B pairs.
#
# Floorplan (8 sites, 3.68 um), lower-row coordinates; the upper row is the mirror image:
#   three gate columns run through both rows, 0.44 apart: nab x=0.55, A x=0.99, B x=1.43.
#     lower row (one shared diffusion):  nmos COUT |nab| VGND |A| n1 |B| nab
#                                        pmos COUT |nab| VPWR |A| nab |B| VPWR
#     upper row (one shared diffusion):  nmos X |nab| k |A| VGND |B| k
#                                        pmos VPWR |nab| X |A| j |B| VPWR
#   so A, B and nab reach the upper row as poly under the VPWR rail: no via, no met2. nab's pad is
#   in the lower band (its drivers are there), A's and B's pads in the upper band.
#   X has its pad in the upper band at x=2.77 and runs down as the gate of the SUM inverter, which
#   stands alone in the lower row at the right (strips 2.55 rails, 2.99 SUM).
#   The band of a 0.44-pitch chain holds only pads set 0.23 poly apart (poly.2 0.21), so the output
#   strips that cannot run through the band (COUT, X, k) are joined on met1.
package require delab
set wn 0.61 ;# all nmos
set wp 0.96 ;# all pmos
delab::cell_begin delab130__ha_1 8

set cn 0.55; set ca 0.99; set cb 1.43   ;# gate columns nab, A, B
set xx 2.77                             ;# X column / SUM inverter gate
set xbp 2.07                            ;# B pin strip (site track)
# S/D strips of the chains
set s0 [expr {$cn - 0.22}]; set s1 [expr {$cn + 0.22}]; set s2 [expr {$ca + 0.22}]; set s3 [expr {$cb + 0.22}]
set xs [expr {$xx + 0.22}]              ;# SUM strip
# --- student: begin (place the devices, their gates and the wiring)
# li1 / via / m1 helpers in lower-row coordinates, mirrored for the upper row (local procs)
namespace eval ha {}
proc ha::li {half x0 y0 x1 y1} { delab::li $x0 [delab::my $half $y0] $x1 [delab::my $half $y1] }
proc ha::via {half x y {dir h}} { delab::via $x [delab::my $half $y] $dir }
proc ha::m1 {half pts} {
    set p {}
    foreach {x y} $pts { lappend p $x [delab::my $half $y] }
    delab::m1 $p
}
set yb $delab::BAND

# ---------------- devices ----------------
foreach half {lo hi} {
    foreach c [list $cn $ca $cb] {
        set N($half,$c) [delab::fet nfet    $half $c $wn]
        set P($half,$c) [delab::fet pfethvt $half $c $wp]
    }
}
set ns [delab::fet nfet    lo $xx $wn]  ;# VGND | X | SUM
set ps [delab::fet pfethvt lo $xx $wp]  ;# VPWR | X | SUM

# ---------------- poly ----------------
# nab, A, B: one column each from the lower nmos to the upper nmos, through both rows
foreach c [list $cn $ca $cb] {
    delab::rect poly [expr {$c - 0.075}] [dict get $N(lo,$c) y1] [expr {$c + 0.075}] [dict get $N(hi,$c) y0]
}
# pads: nab in the lower band on its column; A on its column and B 0.06 right of its column in the
# upper band (0.23 poly between the pads and from each pad to the next column, poly.2 0.21)
delab::gate_pad lo $cn
delab::gate_pad hi $ca
delab::gate_pad hi [expr {$cb + 0.06}]
# X: from its pad in the upper band down to the SUM inverter in the lower row
delab::gate_poly lo $xx
delab::rect poly [expr {$xx - 0.075}] [dict get $ns y1] [expr {$xx + 0.075}] [delab::my hi $yb]
delab::gate_pad hi $xx

# ---------------- lower row: NAND2 + COUT inverter ----------------
delab::to_rail [delab::sd $N(lo,$cn) 1] VGND
delab::to_rail [delab::sd $P(lo,$cn) 1] VPWR
delab::to_rail [delab::sd $P(lo,$cb) 1] VPWR
# nab: pmos strip s2 and nmos strip s3 into the band, li1 along the band to the nab pad
delab::li [expr {$cn - 0.165}] 1.075 [expr {$s3 + 0.085}] 1.285
delab::li [expr {$s2 - 0.085}] 1.285 [expr {$s2 + 0.085}] 1.47
delab::li [expr {$s3 - 0.085}] 0.90  [expr {$s3 + 0.085}] 1.075
# COUT: nmos and pmos strips s0 on met1 over the nab pad's li1
ha::via lo $s0 0.60
ha::via lo $s0 1.55
ha::m1 lo [list $s0 0.60 $s0 1.55]
# SUM inverter
delab::to_rail [delab::sd $ns 0] VGND
delab::to_rail [delab::sd $ps 0] VPWR
delab::li [expr {$xs - 0.085}] 0.90 [expr {$xs + 0.085}] 1.47

# ---------------- upper row: OAI21 ----------------
delab::to_rail [delab::sd $N(hi,$ca) 1] VGND
delab::to_rail [delab::sd $P(hi,$cn) 0] VPWR
delab::to_rail [delab::sd $P(hi,$cb) 1] VPWR
# k (the node between nab and the A|B pair): nmos strips s1 and s3 on met1
ha::via hi $s1 0.60 v
ha::via hi $s3 0.60 v
ha::m1 hi [list $s1 0.60 $s3 0.60]
# X: nmos strip s0, pmos strip s1 and the X pad on met1: up at s0 (over the A pin's li1), across
# the pmos at y 1.90, down onto the pad
ha::via hi $s0 0.60 v
ha::via hi $s1 1.90
ha::via hi $xx 1.18 v
ha::m1 hi [list $s0 0.60 $s0 1.90 $xx 1.90 $xx 1.18]
# B: its pad's li1 right along the band to the pin strip
ha::li hi [expr {$cb + 0.06 - 0.165}] 1.075 [expr {$xbp + 0.085}] 1.285
# --- student: end

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
# A: li1 in the upper band from A's pad out to the cell edge (tracks x = 0.23, 0.69)
delab::li 0.145 [delab::my hi 1.285] [expr {$ca + 0.165}] [delab::my hi 1.075]
delab::pin A input 0.145 [delab::my hi 1.285] 0.78 [delab::my hi 1.075]
# B: li1 strip from the band down into the free upper nmos area (tracks y = 4.25, 4.59, 4.93)
delab::pin B input [expr {$xbp - 0.085}] [delab::my hi 1.285] [expr {$xbp + 0.085}] [delab::my hi 0.315]
# COUT: the pmos strip s0 above its via, widened left to the track x=0.23 (tracks y = 1.87, 2.21)
delab::pin COUT output 0.145 1.72 [expr {$s0 + 0.085}] 2.445
# SUM: the SUM inverter's output strip x=2.99, nmos to pmos (tracks y = 0.51 .. 2.21)
delab::pin SUM output [expr {$xs - 0.085}] 0.275 [expr {$xs + 0.085}] 2.445
delab::cell_end
