# delab130__mux2i_1: inverting 2:1 mux, Y = !(S ? A1 : A0) (8 transistors), full swing, double height,
# 4 sites.
#
#   select inverter (lower row):   Sn = !S
#   TG0 (upper row): nmos gate Sn + pmos gate S   passes A0 to m when S = 0
#   TG1 (upper row): nmos gate S  + pmos gate Sn  passes A1 to m when S = 1
#   output inverter (lower row):   Y = !m
#
# Why this circuit: the transmission gates pass both levels and the output inverter restores them, so
# Y is full swing and driven from the rails; a data input sees one TG's diffusion and, through it, the
# output inverter's gate (the kit's mux2i_1 is two tri-state inverters and a select inverter, 10
# transistors, each data input on a 1.00 pmos and a 0.65 nmos gate in two-high stacks). Two devices
# fewer than the kit's.
#
# Floor plan (4 sites, 1.84 um; standard-cell contact pitch, delab::fet_sc; x of gate columns and
# source/drain strips; the upper row in lower-row coordinates, mirrored):
#   upper nmos  A0 |Sn| m |S| A1      strips 0.28 0.70 1.12, columns Sn 0.49, S 0.91
#   upper pmos  A1 |Sn| m |S| A0
#   lower pmos  Sn |S| VPWR |m| Y     strips 0.51 0.93 1.35, columns S 0.72, m 1.14
#   lower nmos  Sn |S| VGND |m| Y
# The two TGs share their m strip, so each data input sits on the nmos strip at one end of the chain
# and on the pmos strip at the other: A0, A1 and m cross in the upper row. A1 crosses in the gate band
# on li1 (nmos strip 1.12 down, pmos strip 0.28 up); A0 goes round it, met1 from its nmos strip
# (0.28) straight down to li1 under the pmos chain that comes up into its pmos strip (1.12); m's two
# strips join on a met1 ring through the right side, which also lands on m's gate contact in the band
# at x 1.575. Three poly lines cross the VPWR rail: Sn (its contact in the lower band at x 0.24, left
# of the chain, a line at 0.20 up beside the lower pmos -> upper column 0.49), S (lower column 0.72 ->
# upper 0.91) and m (lower column 1.14 -> the line at 1.575 up to its contact); each steps right
# between the rows, m lowest, then S, then Sn, so no two lines come within 0.21 (poly.2). The lower
# gate band holds, left to right, Sn's contact (on li1 joining both Sn strips round the left), the
# S contact and pin (0.21 from both, poly.2, which sets the lower chain 0.02 right of the upper one)
# and m's column; Y's strips join round the right on the Y pin's li1, clear of the band.
# Why 4 sites: each row holds one two-gate chain of nmos and one of pmos (a three-gate chain fits,
# two chains do not): the TGs share m in the upper row, the inverters share the rails in the lower.
#
# Sizing (measured on the bench, extracted R+C netlist), L = 0.15 everywhere, pmos pfet_01v8_hvt:
#   TGs 0.42 / 0.42 (minimum): a data input drives m through them, and their diffusion is what the
#     input's driver sees besides the output inverter's gate; the narrow TGs keep both small.
#   output inverter 0.52 / 0.79: it drives the load; its pmos is as wide as the rise of the three
#     poly steps between the rows allows (0.36 apart, m's 0.075 over this pmos, Sn's under the TG pmos).
#   select inverter 0.52 / 0.79, as the output inverter: the two share one diffusion (a narrower
#     device beside the wider one leaves the wider one's diffusion 0.01 from its gate's poly, poly.4),
#     and the worst arc is S -> Y (Sn must rise before the nmos of the TG it opens conducts): at
#     0.42 / 0.42 the select inverter gave 201 ps at tt and an energy-delay 0.83x the kit's, now
#     168 ps and 0.71x.
package require delab
delab::cell_begin delab130__mux2i_1 4
# --- student: begin (place the devices, their gates and the wiring)
set wtn 0.42; set wtp 0.42     ;# TG nmos, pmos
set wsn 0.52; set wsp 0.79     ;# select inverter (as wide as the output inverter: one diffusion)
set won 0.52; set wop 0.79     ;# output inverter
set xsn 0.49; set xs 0.91      ;# upper columns Sn, S
set xsl 0.72; set xml 1.14     ;# lower columns S, m
set xmp 1.575                  ;# m's line and its contact (upper band)
set xsnp 0.24; set xsnl 0.20   ;# Sn's contact (lower band) and its line
# the poly steps between the rows: m, S, Sn (0.36 apart: 0.15 poly and 0.21 poly.2)
set ym [expr {1.485 + $wop + 0.15}]
set ys [expr {$ym + 0.36}]
set ysn [expr {$ys + 0.36}]

# ---- devices ----------------------------------------------------------------------------------------
set ns [delab::fet_sc nfet    lo $xsl $wsn]   ;# Sn | S | VGND
set no [delab::fet_sc nfet    lo $xml $won]   ;# VGND | m | Y
set ps [delab::fet_sc pfethvt lo $xsl $wsp]   ;# Sn | S | VPWR
set po [delab::fet_sc pfethvt lo $xml $wop]   ;# VPWR | m | Y
set n0 [delab::fet_sc nfet    hi $xsn $wtn]   ;# A0 | Sn | m
set n1 [delab::fet_sc nfet    hi $xs  $wtn]   ;# m | S | A1
set p1 [delab::fet_sc pfethvt hi $xsn $wtp]   ;# A1 | Sn | m
set p0 [delab::fet_sc pfethvt hi $xs  $wtp]   ;# m | S | A0

# ---- poly ----------------------------------------------------------------------------------------------
# S: the lower column up to its step, the upper column from it; its contact in the lower band
delab::gate_column $xsl [expr {$ys + 0.075}]
delab::poly_step $xsl $xs $ys
delab::gate_column $xs [expr {$ys - 0.075}]
delab::gate_pad lo $xsl
# m: the lower column up to its step, a line up to its contact in the upper band
delab::gate_column $xml [expr {$ym + 0.075}]
delab::poly_step $xml $xmp $ym
delab::poly_line $xmp [expr {$ym - 0.075}] [delab::my hi $delab::BAND]
delab::gate_pad hi $xmp
# Sn: its contact in the lower band left of the chain (x 0.24: its poly 0.105 from the cell edge, half
# of poly.2), a line at x 0.20 up beside the lower pmos (0.11 from its diffusion, poly.4) to its step,
# the upper column from it
delab::poly_contact $xsnp $delab::BAND
delab::poly_line $xsnl [expr {$delab::BAND - 0.165}] [expr {$ysn + 0.075}]
delab::poly_step $xsnl $xsn $ysn
delab::gate_column $xsn [expr {$ysn - 0.075}]

# ---- lower row wiring ----------------------------------------------------------------------------------
delab::to_rail [delab::sd $ns 1] VGND
delab::to_rail [delab::sd $ps 1] VPWR
# Sn: both strips (0.51) and Sn's contact in one li1 C left of the chain (x 0.155 .. 0.325, the
# contact's li1 0.08 above and below its licon, li.5); the S pin holds the band right of it
lassign [delab::sd $ns 0] - y0 -
lassign [delab::sd $ps 0] - - y1
set xr [expr {[lindex [delab::sd $ns 0] 0] + 0.085}]
delab::li 0.155 $y0 $xr [lindex [delab::sd $ns 0] 2]
delab::li 0.155 [lindex [delab::sd $ps 0] 1] $xr $y1
delab::li 0.155 $y0 0.325 $y1
# Y: both output strips (1.35) joined round the right by the pin's li1 (x 1.525 .. 1.755, 0.085 from
# the cell edge, half of li.3), clear of the band, where the S pin runs to the track x 1.15
lassign [delab::sd $no 1] xy y0 y0t
lassign [delab::sd $po 1] - y1b y1
delab::li [expr {$xy - 0.085}] $y0 1.755 $y0t
delab::li [expr {$xy - 0.085}] $y1b 1.755 $y1
delab::li 1.525 $y0 1.755 $y1

# ---- upper row wiring (lower-row coordinates, mirrored) ------------------------------------------------
# A1: the nmos strip (1.12) down into the band, band li1 to the pmos strip (0.28), which comes up
delab::li_at hi 1.035 0.885 1.205 1.075
delab::li_at hi 0.195 1.285 0.365 1.465
# A0: via on the nmos strip (0.28), met1 down to li1 under the pmos chain (y 2.21), into the pmos
# strip (1.12)
delab::via_at hi 0.28 0.675 v
delab::via_at hi 0.28 2.21
delab::m1_at hi {0.28 0.675 0.28 2.21}
delab::li_at hi 0.195 2.105 1.24 2.315
delab::li_at hi 1.035 1.905 1.205 2.105
# m: vias on both m strips (0.70) and on m's contact (1.575), a met1 ring through the right side
delab::via_at hi 0.70 0.675 v
delab::via_at hi 0.70 1.695 v
delab::via_at hi $xmp $delab::BAND
delab::m1_at hi [list 0.70 0.675 $xmp 0.675 $xmp 1.695 0.70 1.695]
# --- student: end

# pins: li1 clear of vias, two routing-track crossings each
delab::pin S input 0.525 1.075 1.235 1.285
delab::pin_at hi A1 input 0.195 1.075 1.24 1.285
delab::pin_at hi A0 input 0.45 2.105 1.24 2.315
delab::pin Y output 1.525 0.425 1.755 2.295
delab::cell_end
