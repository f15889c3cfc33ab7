# delab130__xnor2m1_1: 2-input XNOR, method 1 (4 transistors), all in the lower row.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.3 (a), table II.
#   P1 VPWR -A- n1,  P2 n1 -B- Y   series pull-up: the strong 1 at AB=00
#   N1 A -B- Y                     passes A when B=1 (good 0 at AB=01)
#   N2 B -A- Y                     passes B when A=1 (good 0 at AB=10; at AB=11 a weak 1, VDD - Vtn)
# Sizing for SKY130 (the paper: 32 nm, Wn 48 nm, Wp 64 nm): the nmos pass devices take the full nmos
# slot, 0.61 um, so Y charges and discharges fast through them; the two series pmos get 0.96 um each
# (the full pmos slot) so that the 00 pull-up is not the slow edge. L = 0.15 (minimum) everywhere.
package require delab
set wn 0.61 ;# pass nmos
set wp 0.96 ;# series pmos
delab::cell_begin delab130__xnor2m1_1 7

# --- student: begin (place the devices, their gates and the wiring)
# one shared-diffusion chain of two gates per row: gate A at x=1.34, gate B at x=1.78
set xa 1.34; set xb 1.78
set n2 [delab::fet nfet    lo $xa $wn]   ;# B | A | Y     terminals at x = 1.12, 1.56, 2.00
set n1 [delab::fet nfet    lo $xb $wn]   ;# Y | B | A
set p1 [delab::fet pfethvt lo $xa $wp]   ;# VPWR | A | n1
set p2 [delab::fet pfethvt lo $xb $wp]   ;# n1 | B | Y

# gate contacts: A's pad left of the chain, B's right of it, joined by poly bars in the npc band
delab::gate_poly lo $xa
delab::gate_poly lo $xb
delab::poly_bar lo 0.69 $xa
delab::poly_bar lo $xb 2.79
delab::gate_pad lo 0.69
delab::gate_pad lo 2.79

# VPWR to the pmos outer source
delab::to_rail [delab::sd $p1 0] VPWR
# Y: nmos middle (x=1.56) up into the band, across to x=2.00 and up to the pmos drain, all li1
delab::li 1.475 0.90 1.645 1.285
delab::li 1.475 1.075 2.085 1.285
delab::li 1.915 1.075 2.085 1.47
# B: nmos left terminal (x=1.12) up into the band, then met1 over Y to the pin at x=2.99
delab::li 1.035 0.90 1.205 1.285
delab::li 1.035 1.075 1.305 1.285
delab::via 1.17 1.18
delab::via 2.99 1.18
delab::m1 {1.17 1.18 2.99 1.18}
# A: met1 from the pin (x=0.69) to the nmos right terminal (x=2.00), above the VGND rail (met1.2)
delab::via 0.69 0.50
delab::via 2.00 0.50
delab::m1 {0.69 0.50 2.00 0.50}

# --- student: end

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
delab::pin A input  0.605 0.315 0.775 1.285
delab::pin B input  2.905 0.315 3.075 1.285
delab::pin Y output 1.915 1.465 2.16 2.445
delab::cell_end
