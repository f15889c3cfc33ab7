# delab130__tgmux2_1: carry-skip 2:1 transmission-gate mux, Y = S ? A1 : A0 (10 transistors),
# non-inverting, full swing, double height.
#
#   S inverter (lower row):        Sn = !S
#   TG0 (upper row): nmos gate Sn + pmos gate S   passes A0 to m when S = 0
#   TG1 (upper row): nmos gate S  + pmos gate Sn  passes A1 to m when S = 1
#   output buffer (lower row):     mb = !m,  Y = !mb = m
#
# Why a buffer: in an 8-bit carry-skip adder this mux sits in the carry chain (A0 = the ripple carry
# of a group, A1 = the group's carry-in, S = the group propagate). A bare TG mux has no drive of its
# own: the next group's carry load would hang on A0/A1's drivers through the TG resistance, and the
# RC adds up group after group. Two inverters restore the level and drive the next stage from VPWR
# and VGND; the output keeps the polarity (Y = S ? A1 : A0), so the carry chain needs no inverted
# cells. Swing: the TGs pass both levels fully and the buffer restores, so Y is full swing.
#
# Sizing for SKY130, L = 0.15 (minimum) everywhere, pmos are pfet_01v8_hvt (the kit's hd choice):
#   TG nmos 0.61 / pmos 0.96 (the full slots): each TG is in series with the outside driver of its
#     data input, on the carry path; the widest TG has the lowest on-resistance.
#   S inverter 0.42 / 0.64 (Wp/Wn = 1.5 as the kit's inverters): Sn drives only two TG gates
#     (0.61 + 0.96 um), and S is the group propagate, known early, off the carry path.
#   buffer inverters 0.61 / 0.96 both (about the kit's inv_1, 0.65 / 1.00): the second one drives the
#     output load; the first shares its diffusion (one width per shared strip), and its 1.57 um of
#     gate is a small load on m next to the TGs' own diffusion.
#
# Floorplan (7 sites, 3.22 um), lower-row coordinates, the upper row is the mirror image:
#   gate columns S x=0.81 and Sn x=1.25 run through both rows: S is the S inverter's gate in the
#     lower row and a TG gate in the upper row; Sn has its pad in the lower band at x=1.34 (beside
#     the S inverter's pmos, poly.4: 0.09 from its diffusion), goes up, jogs to x=1.25 under the
#     VPWR rail and is the other TG column. m has its pad in the upper band at x=1.98 and comes down
#     as the first buffer inverter's gate. Poly carries only gate charge on these three nets, so no
#     via or met2 is needed.
#   upper row TG chain (one shared diffusion each for nmos and pmos; a column is the nmos of one TG
#   and the pmos of the other):
#     nmos  A1 |S| m |Sn| A0        pmos  A0 |S| m |Sn| A1
#     strips x = 0.59, 1.03, 1.47. m runs straight through the band on li1 (x=1.03) and on to its pad.
#     A1: li1 from the pin (x=0.23) to the nmos strip x=0.59, met1 over the chain to pmos x=1.47.
#     A0: li1 from the pin to the nmos strip x=1.47, met1 to pmos x=0.59, inside A1's met1.
#   lower row: S inverter (strips 0.59 rails, 1.03 Sn), buffer chain mb |m| VGND/VPWR |mb| Y
#     (x = 1.76, 2.20, 2.64); Y's nmos and pmos strips are joined on met1 so mb's pad can sit
#     between them in the band.
package require delab
set wn  0.61 ;# TG nmos, buffer nmos
set wp  0.96 ;# TG pmos, buffer pmos
set wni 0.42 ;# S inverter nmos
set wpi 0.64 ;# S inverter pmos
delab::cell_begin delab130__tgmux2_1 7

set cs 0.81; set cn 1.25                ;# columns S and Sn
set xn 1.34                             ;# Sn pad (lower band)
set xm 1.98; set xb 2.42                ;# buffer columns m and mb
# --- student: begin (place the devices, their gates and the wiring)
# li1 / via / m1 helpers in lower-row coordinates, mirrored for the upper row (local procs)
namespace eval tgmux {}
proc tgmux::li {half x0 y0 x1 y1} { delab::li $x0 [delab::my $half $y0] $x1 [delab::my $half $y1] }
proc tgmux::via {half x y {dir h}} { delab::via $x [delab::my $half $y] $dir }
proc tgmux::m1 {half pts} {
    set p {}
    foreach {x y} $pts { lappend p $x [delab::my $half $y] }
    delab::m1 $p
}
set yb $delab::BAND

# ---------------- lower row: S inverter, output buffer ----------------
set ni [delab::fet nfet    lo $cs $wni]  ;# VGND | S | Sn     strips 0.59, 1.03
set pi [delab::fet pfethvt lo $cs $wpi]  ;# VPWR | S | Sn
set n1 [delab::fet nfet    lo $xm $wn]   ;# mb | m | VGND     strips 1.76, 2.20
set n2 [delab::fet nfet    lo $xb $wn]   ;# VGND | mb | Y     strip 2.64
set p1 [delab::fet pfethvt lo $xm $wp]   ;# mb | m | VPWR
set p2 [delab::fet pfethvt lo $xb $wp]   ;# VPWR | mb | Y
foreach x [list $cs $xm $xb] { delab::gate_poly lo $x }
delab::to_rail [delab::sd $ni 0] VGND
delab::to_rail [delab::sd $pi 0] VPWR
delab::to_rail [delab::sd $n1 1] VGND
delab::to_rail [delab::sd $p1 1] VPWR
# S pad 0.20 left of the column (the Sn strip x=1.03 crosses the band: li.3 0.17 to the pad's li1);
# full pad-height poly between pad and column (a 0.15 bar would leave a notch, poly.2)
delab::rect poly [expr {$cs - 0.20}] [expr {$yb - 0.165}] $cs [expr {$yb + 0.165}]
delab::gate_pad lo [expr {$cs - 0.20}]
# Sn: the inverter's output strip x=1.03 through the band, li1 right to the Sn pad
delab::li 0.945 0.90 1.115 1.47
delab::li 0.945 1.075 [expr {$xn + 0.165}] 1.285
delab::gate_pad lo $xn
# mb: strip x=1.76 through the band, li1 right to its pad on column xb (0.06 right)
delab::li 1.675 0.90 1.845 1.47
delab::li 1.675 1.075 [expr {$xb + 0.225}] 1.285
delab::gate_pad lo [expr {$xb + 0.06}]
# Y: nmos and pmos strips x=2.64 joined on met1 over mb's pad
tgmux::via lo 2.64 0.60
tgmux::via lo 2.64 1.55
tgmux::m1 lo {2.64 0.60 2.64 1.55}

# ---------------- poly between the rows ----------------
# lower pmos tops: S inverter 1.485 + 0.64 = 2.125, buffer 1.485 + 0.96 = 2.445;
# upper pmos bottom: 5.44 - 2.445 = 2.995
# S: the inverter's column straight on up to the upper band (TG column)
delab::rect poly [expr {$cs - 0.075}] [dict get $pi y1] [expr {$cs + 0.075}] [delab::my hi $yb]
# Sn: up from its pad beside the inverter's pmos, a jog left at y 2.645..2.795 (0.2 from both pmos
# diffusions), up the TG column x=1.25 to the upper band; 0.29 from the S column (poly.2)
delab::rect poly [expr {$xn - 0.075}] $yb [expr {$xn + 0.075}] 2.795
delab::rect poly [expr {$cn - 0.075}] 2.645 [expr {$xn + 0.075}] 2.795
delab::rect poly [expr {$cn - 0.075}] 2.645 [expr {$cn + 0.075}] [delab::my hi $yb]
# m: from its pad in the upper band down to the buffer's first column
delab::rect poly [expr {$xm - 0.075}] [dict get $p1 y1] [expr {$xm + 0.075}] [delab::my hi $yb]

# ---------------- upper row: the two TGs ----------------
set tn1 [delab::fet nfet    hi $cs $wn]  ;# A1 | S | m
set tn0 [delab::fet nfet    hi $cn $wn]  ;# m | Sn | A0
set tp0 [delab::fet pfethvt hi $cs $wp]  ;# A0 | S | m
set tp1 [delab::fet pfethvt hi $cn $wp]  ;# m | Sn | A1
delab::gate_poly hi $cs
delab::gate_poly hi $cn
# m: both middle strips x=1.03 through the band, li1 right over the Sn column to m's pad
tgmux::li hi 0.945 0.90 1.115 1.47
tgmux::li hi 0.945 1.075 [expr {$xm + 0.165}] 1.285
delab::gate_pad hi $xm
# A1: pin strip x=0.23 (li1 left of the pmos chain) down into the band, over to the nmos strip 0.59
tgmux::li hi 0.145 1.075 0.675 1.285
tgmux::li hi 0.145 1.075 0.315 2.465
tgmux::li hi 0.505 0.90 0.675 1.285
# A1 to the pmos strip x=1.47: met1 up from the band at x=0.23 and across at y 2.20 (its via pad
# 0.165 below the VPWR rail's met1, met1.2 0.14)
tgmux::via hi 0.23 1.18 v
tgmux::via hi 1.47 2.20
tgmux::m1 hi {0.23 1.18 0.23 2.20 1.47 2.20}
# A0: its pin li1 (below) on the nmos strip x=1.47; met1 from there (y 0.75) left to x=0.59 and up
# to the pmos strip x=0.59 (y 1.70: 0.315 under A1's met1). 0.175 clear of A1's band via (met1.2).
tgmux::via hi 1.47 0.75
tgmux::via hi 0.59 1.70
tgmux::m1 hi {1.47 0.75 0.59 0.75 0.59 1.70}
# --- student: end

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
# S: li1 in the lower band from the S pad out to the cell edge (tracks x = 0.23, 0.69)
delab::pin S input 0.145 1.075 0.775 1.285
# A1: li1 strip left of the upper pmos chain (tracks y = 3.23, 3.57, 3.91)
delab::pin A1 input 0.145 [delab::my hi 2.465] 0.315 [delab::my hi 1.445]
# A0: li1 from the upper nmos strip x=1.47 out to the right at y 4.93 (tracks x = 1.61, 2.07)
delab::li 1.385 [delab::my hi 0.595] 1.52 [delab::my hi 0.425]
delab::pin A0 input 1.52 [delab::my hi 0.595] 2.155 [delab::my hi 0.425]
# Y: the pmos output strip widened right to the track x=2.99, above its via (tracks y = 1.87, 2.21)
delab::pin Y output 2.555 1.72 3.075 2.445
delab::cell_end
