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
#     between them in the band.#
# Drive: this cell is drive 1. The drawing is tgmux2_draw in tgmux2.tcl, one procedure for drives 1
# and 2 (delab130__tgmux2_2: the output inverter as two fingers).
package require delab
delab::cell_begin delab130__tgmux2_1 7
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.
delab::cell_end
