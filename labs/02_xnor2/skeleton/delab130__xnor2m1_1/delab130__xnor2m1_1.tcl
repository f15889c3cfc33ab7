# delab130__xnor2m1_1: 2-input XNOR, method 1 (4 transistors), in the lower row, 4 sites.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.3 (a), table II.
#   P1 VPWR -A- n1,  P2 n1 -B- Y   series pull-up: the strong 1 at AB=00
#   N1 A -B- Y                     passes A when B=1 (good 0 at AB=01)
#   N2 B -A- Y                     passes B when A=1 (good 0 at AB=10; at AB=11 a weak 1, VDD - Vtn)
# Floor plan: two shared-diffusion chains at the standard-cell contact pitch (delab::fet_sc, 0.42),
# gate A at x = 0.95 and B at 1.37, against the right edge:
#   nmos  B |A| Y |B| A      (N2, N1; strips at 0.74, 1.16, 1.58)
#   pmos  VPWR |A| n1 |B| Y  (P1, P2; n1 needs no wire)
# Each pass nmos has the other input's net on its outer strip (A next to gate B), so A and B cross:
# B goes in li1 through the gate band to its contact right of gate B; A goes in met1 under it, from
# the A strip to its contact at the left end of a poly bar (x = 0.26), where the A pin is. Y joins the
# nmos middle strip to the pmos right strip in met1 over the band, with a branch to its pin in the
# free corner left of the pmos chain. A pin is li1 clear of every contact (a label over a contact is
# clipped to one tile type).
# Why one row: the four devices all touch Y (and P1/P2 share n1), so a second row would need Y to pass
# under the VPWR rail in diffusion or poly; a 3-site cell (two 2-gate chains fit it) leaves the gate
# band no room for the two crossing inputs and Y: 4 sites is the smallest this circuit routes in.
# Sizing for SKY130 (the paper: 32 nm, Wn 48 nm, Wp 64 nm): L = 0.15 (minimum) everywhere; the pass
# nmos carry Y's edges both ways, the series pmos the 00 pull-up (two in series, so wider).
package require delab
set wn 0.61 ;# pass nmos
set wp 0.96 ;# series pmos
delab::cell_begin delab130__xnor2m1_1 4

# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.

# pins: each holds at least two routing-track crossings (x = 0.23 + 0.46k, y = 0.17 + 0.34j)
delab::pin A input  0.145 0.30 0.425 0.99
delab::pin B input  0.605 1.075 1.695 1.285
delab::pin Y output 0.145 1.705 0.465 2.45
delab::cell_end
