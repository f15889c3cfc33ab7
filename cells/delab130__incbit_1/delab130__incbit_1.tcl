# delab130__incbit_1: one incrementer bit, S = A ^ CI, CO = A & CI (14 transistors, static CMOS),
# double height.
#
#   lower row:  NAND2   nac = !(A & CI)
#               INV     CO  = !nac = A & CI                  (the carry to the next bit)
#   upper row:  OAI21   X   = !((A | CI) & nac) = XNOR(A,CI) ((A|CI) & !(A&CI) is A ^ CI)
#               INV     S   = !X = A ^ CI
# An incrementer bit is a half adder with the second operand replaced by the carry in. The XOR
# reuses the carry's NAND2: (A|CI) & nac needs neither A' nor CI', so no input inverters (an
# XNOR2 + inverter for S plus NAND2 + inverter for CO would take 20 transistors).
# Every stack is two high; every output is a static CMOS stage: full swing.
#
# The carry chain of an n-bit incrementer runs CI -> CO through every bit (NAND2 + INV, two
# stages). CI is the late input, so it drives the NAND2 nmos next to the output node nac (the
# lower nmos, next to VGND, is A's: it is on early and has discharged n1 before CI arrives).
#
# Sizing for SKY130, L = 0.15 (minimum) everywhere, pmos are pfet_01v8_hvt (the kit's hd choice):
#   all nmos 0.61 and all pmos 0.96, the full slots of the template (nmos <= 0.61, pmos <= 0.96):
#   - the NAND2 nmos, the OAI21 nmos (nac in series with A|CI) and the OAI21 pmos (A and CI in
#     series) are two-high stacks: the widest the rows allow.
#   - the two output inverters (CO, S) drive the load: 0.61 / 0.96 is about the kit's inv_1
#     (0.65 / 1.00); CO drives the next bit's CI (two gates and the wire).
#   - devices that share a diffusion strip have one width (the NAND2 pmos with the CO inverter,
#     the OAI21 nac devices with the A/CI pairs).
#
# Floorplan (8 sites, 3.68 um), lower-row coordinates; the upper row is the mirror image:
#   three gate columns run through both rows, 0.44 apart: nac x=0.55, A x=0.99, CI x=1.43.
#     lower row (one shared diffusion):  nmos CO |nac| VGND |A| n1 |CI| nac
#                                        pmos CO |nac| VPWR |A| nac |CI| VPWR
#     upper row (one shared diffusion):  nmos X |nac| k |A| VGND |CI| k
#                                        pmos VPWR |nac| X |A| j |CI| VPWR
#   so A, CI and nac reach the upper row as poly under the VPWR rail: no via, no met2. nac's pad
#   is in the lower band (its drivers are there), A's and CI's pads in the upper band.
#   X has its pad in the upper band at x=2.77 and runs down as the gate of the S inverter, which
#   stands alone in the lower row at the right (strips 2.55 rails, 2.99 S).
#   The band of a 0.44-pitch chain holds pads 0.50 apart at most two in a row (poly.2 0.21 between
#   0.27 poly pads), so the output strips that cannot run through the band (CO, X, k) join on met1.
#   No via sits on a poly-contact licon: X's via lands on li1 extended from its pad (see below).
package require delab
set wn 0.61 ;# all nmos
set wp 0.96 ;# all pmos
delab::cell_begin delab130__incbit_1 8

set cn 0.55; set ca 0.99; set cc 1.43   ;# gate columns nac, A, CI
set xx 2.77                             ;# X column / S inverter gate
set xcp 2.07                            ;# CI pin strip (site track x = 2.07)
# S/D strips of the chains (0.22 either side of a gate)
set s0 [expr {$cn - 0.22}]; set s1 [expr {$cn + 0.22}]; set s2 [expr {$ca + 0.22}]; set s3 [expr {$cc + 0.22}]
set xs [expr {$xx + 0.22}]              ;# S strip
# --- student: begin (place the devices, their gates and the wiring)
# li1 / via / m1 helpers in lower-row coordinates, mirrored for the upper row
namespace eval incbit {}
proc incbit::li {half x0 y0 x1 y1} { delab::li $x0 [delab::my $half $y0] $x1 [delab::my $half $y1] }
proc incbit::via {half x y {dir h}} { delab::via $x [delab::my $half $y] $dir }
proc incbit::m1 {half pts} {
    set p {}
    foreach {x y} $pts { lappend p $x [delab::my $half $y] }
    delab::m1 $p
}
set yb $delab::BAND

# ---------------- devices: nmos and pmos under each column, in both rows ----------------
foreach half {lo hi} {
    foreach c [list $cn $ca $cc] {
        set N($half,$c) [delab::fet nfet    $half $c $wn]
        set P($half,$c) [delab::fet pfethvt $half $c $wp]
    }
}
set ns [delab::fet nfet    lo $xx $wn]  ;# VGND | X | S
set ps [delab::fet pfethvt lo $xx $wp]  ;# VPWR | X | S

# ---------------- poly ----------------
# nac, A, CI: one column each from the lower nmos to the upper nmos, through both rows
foreach c [list $cn $ca $cc] {
    delab::rect poly [expr {$c - 0.075}] [dict get $N(lo,$c) y1] [expr {$c + 0.075}] [dict get $N(hi,$c) y0]
}
# pads: nac in the lower band on its column; A on its column and CI 0.06 right of its column in
# the upper band (0.23 of poly between the two pads and from CI's pad onwards, poly.2 0.21)
delab::gate_pad lo $cn
delab::gate_pad hi $ca
delab::gate_pad hi [expr {$cc + 0.06}]
# X: from its pad in the upper band down under the VPWR rail to the S inverter in the lower row
delab::gate_poly lo $xx
delab::rect poly [expr {$xx - 0.075}] [dict get $ns y1] [expr {$xx + 0.075}] [delab::my hi $yb]
delab::gate_pad hi $xx

# ---------------- lower row: NAND2 + CO inverter ----------------
delab::to_rail [delab::sd $N(lo,$cn) 1] VGND
delab::to_rail [delab::sd $P(lo,$cn) 1] VPWR
delab::to_rail [delab::sd $P(lo,$cc) 1] VPWR
# nac: pmos strip s2 and nmos strip s3 into the band, li1 along the band to the nac pad
delab::li [expr {$cn - 0.165}] 1.075 [expr {$s3 + 0.085}] 1.285
delab::li [expr {$s2 - 0.085}] 1.285 [expr {$s2 + 0.085}] 1.47
delab::li [expr {$s3 - 0.085}] 0.90  [expr {$s3 + 0.085}] 1.075
# CO: nmos and pmos strips s0, joined on met1 over the nac pad's li1
incbit::via lo $s0 0.60
incbit::via lo $s0 1.55
incbit::m1 lo [list $s0 0.60 $s0 1.55]
# S inverter
delab::to_rail [delab::sd $ns 0] VGND
delab::to_rail [delab::sd $ps 0] VPWR
delab::li [expr {$xs - 0.085}] 0.90 [expr {$xs + 0.085}] 1.47

# ---------------- upper row: OAI21 ----------------
delab::to_rail [delab::sd $N(hi,$ca) 1] VGND
delab::to_rail [delab::sd $P(hi,$cn) 0] VPWR
delab::to_rail [delab::sd $P(hi,$cc) 1] VPWR
# k (between the nac nmos and the A|CI pair): nmos strips s1 and s3 on met1
incbit::via hi $s1 0.60 v
incbit::via hi $s3 0.60 v
incbit::m1 hi [list $s1 0.60 $s3 0.60]
# X: nmos strip s0, pmos strip s1 and X's pad on met1: up at s0 (over the A pin's li1), across the
# pmos at y 1.90, down to X's pad. The via must not sit on the pad's licon (Magic would cut the
# mcon to a sliver, with no DRC or LVS error): the pad's li1 is extended 0.25 towards the pmos
# (over the X poly column, no device there) and the via centred 0.29 from the licon, at y 1.45.
incbit::via hi $s0 0.60 v
incbit::via hi $s1 1.90
incbit::li hi [expr {$xx - 0.085}] 1.245 [expr {$xx + 0.085}] 1.535
incbit::via hi $xx 1.45 v
incbit::m1 hi [list $s0 0.60 $s0 1.90 $xx 1.90 $xx 1.45]
# CI: its pad's li1 right along the band to the pin strip
incbit::li hi [expr {$cc + 0.06 - 0.165}] 1.075 [expr {$xcp + 0.085}] 1.285
# --- student: end

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
# A: li1 in the upper band from A's pad out to the cell edge (tracks x = 0.23, 0.69)
delab::li 0.145 [delab::my hi 1.285] [expr {$ca + 0.165}] [delab::my hi 1.075]
delab::pin A input 0.145 [delab::my hi 1.285] 0.78 [delab::my hi 1.075]
# CI: li1 strip from the band down into the free upper nmos area (tracks y = 4.25, 4.59, 4.93)
delab::pin CI input [expr {$xcp - 0.085}] [delab::my hi 1.285] [expr {$xcp + 0.085}] [delab::my hi 0.315]
# CO: the pmos strip s0 above its via, widened left to the track x=0.23 (tracks y = 1.87, 2.21)
delab::pin CO output 0.145 1.72 [expr {$s0 + 0.085}] 2.445
# S: the S inverter's output strip x=2.99, nmos to pmos (tracks y = 0.51 .. 2.21)
delab::pin S output [expr {$xs - 0.085}] 0.275 [expr {$xs + 0.085}] 2.445
delab::cell_end
