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

# TODO (student): place the transistors with delab::fet, join their gates with
# delab::gate / gate_poly / gate_pad / poly_bar, and wire the nets with delab::li, delab::via,
# delab::m1 and delab::to_rail, following the schematic in the handout. The grader's report
# and hints tell you what is still missing.

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
delab::pin A input  0.605 0.315 0.775 1.285
delab::pin B input  2.905 0.315 3.075 1.285
delab::pin Y output 1.915 1.465 2.16 2.445
delab::cell_end
