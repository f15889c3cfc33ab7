# delab130__xnor2m2_1: 2-input XNOR, method 2 (10 transistors, transmission gates, full swing).
# Paper: ../shared/refs/000_d97db321846068f4.txt, fig. 2.3 (b) (our reading of it):
#   two inverters make An = A', Bn = B'                               (4T)
#   P1 VPWR -A- n1,  P2 n1 -B- Y   series pull-up: the strong 1 at AB=00   (2T)
#   TG1 = N1 A -B- Y  + P3 A -Bn- Y   passes A when B=1 (full 0 at AB=01, full 1 at AB=11)
#   TG2 = N2 B -A- Y  + P4 B -An- Y   passes B when A=1 (full 0 at AB=10, full 1 at AB=11)
# Floor plan (double height, 7 sites):
#   lower row: the two inverters as one chain  An |A| VGND/VPWR |B| Bn
#   upper row: nmos chain  B |A| Y |B| A  (N2, N1);  pmos chain  VPWR |A| n1 |B| Y |Bn| A  (P1, P2, P3)
#              and P4 (Y |An| B) on its own at the left.
#   The gate columns A and B run in poly through both rows (under the VPWR rail); An and Bn go up
#   from their poly contacts in the lower band to the pmos gates of the upper row (Bn with a jog
#   between the rows). A and B have their poly contacts and pins in the upper band; Y, A and B are
#   joined to their upper-row diffusions in met1. The Y pin is P4's Y terminal (li1).
# Sizing: TG and pull-up devices take the full slots (nmos 0.61, pmos 0.96) since Y is driven only
# through them; the inverters only drive one TG pmos gate each: 0.42 / 0.65. L = 0.15 everywhere.
package require delab
set wn 0.61 ;# TG nmos
set wp 0.96 ;# TG and pull-up pmos
set wni 0.42 ;# inverter nmos
set wpi 0.65 ;# inverter pmos
delab::cell_begin delab130__xnor2m2_1 7

set X 1.50                      ;# first S/D strip of the chains
set xa [expr {$X + 0.22}]       ;# gate column A
set xb [expr {$X + 0.66}]       ;# gate column B
set xbn [expr {$X + 1.10}]      ;# Bn gate (P3), upper row only
set xan [expr {$X - 0.88}]      ;# An gate (P4) and its contact in the lower band
set xbnp [expr {$X + 1.32}]     ;# Bn contact in the lower band
set xap [expr {$X - 0.42}]      ;# A contact in the upper band

# --- student: begin (place the devices, their gates and the wiring)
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

# --- student: end
# ---- pins -----------------------------------------------------------------------------
delab::pin A input  0.145 4.155 [expr {$xap+0.165}] 4.365
delab::pin B input  [expr {$X-0.085}] 4.155 [expr {$xb+0.165}] 4.365
delab::pin Y output 0.145 3.06 [expr {$xy4+0.085}] 3.90
delab::cell_end
