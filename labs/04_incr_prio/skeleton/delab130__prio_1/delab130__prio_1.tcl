# delab130__prio_1: one bit of a ripple priority arbiter, drive 1:
#   G = R & !HI (grant), HO = R | HI (chain output to the next lower bit).
#   HOn = NOR2(R, HI), HO = !HOn; HIn = !HI, Gn = NAND2(R, HIn), G = !Gn   (18 transistors)
# The drawing (device order, contacts, wiring, sizing and why) is prio_draw in
# ../delab130__prio_1/prio.tcl, one procedure for both drives; the drive sets only widths
# (nmos / pmos hvt, L = 0.15):
#   drive 1: NOR2 0.42 / 0.80, NAND2 + HIn inverter 0.42 / 0.64, output inverters 2 x 0.42 / 0.64
#   drive 2: NOR2 0.52 / 0.96, NAND2 + HIn inverter 0.52 / 0.80, output inverters 2 x 0.61 / 0.96
# Width: 9 sites (4.14). Lower row: NOR2 + HO inverter; upper row: HIn inverter, NAND2, G inverter.
# Pins: R (upper band), HI (lower band), HO (lower output strip), G (upper output strip).
package require delab
delab::cell_begin delab130__prio_1 9
# TODO (student): place the transistors with delab::fet (or fet_sc, the standard-cell
# pitch), join their gates with delab::gate / gate_poly / gate_pad / poly_bar (gate_column
# through both rows), and wire the nets with delab::li, delab::via, delab::m1 and
# delab::to_rail, following the schematic in the handout. The grader's report and hints
# tell you what is still missing.
delab::cell_end
