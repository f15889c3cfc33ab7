# delab130__xor3tg_2: 3-input XOR, transmission-gate version, Y = A ^ B ^ C, double height.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.4 (b) (our reading of it). The drawing
# (circuit, floor plan, sizing and why) is xor3tg_draw in xor3tg_buf.tcl, one
# procedure for drives 2 and 4.
# Drive 2: the first 12-transistor drawing of the TG XOR3 (method-1 first stage) plus a two-inverter
# output buffer,
#   Yi (the TG node) -> I1 (0.61 / 0.96) -> mb -> I2 (2 fingers of 0.61 / 0.96) -> Y   (18 transistors).
# The buffer is outbuf.tcl. delab130__xor3tg_1 (unbuffered) has its own drawing
# with a full-swing first stage; this cell keeps its 14-site footprint and circuit.
# Width: 14 sites (6.44). Pins A, B in the lower row, C in the upper row, Y in the lower row (buffer).
package require delab
delab::cell_begin delab130__xor3tg_2 14
# --- student: begin (place the devices, their gates and the wiring; see xor3tg_buf.tcl)
source [file join [file dirname [info script]] xor3tg_buf.tcl]
xor3tg_draw 2
# --- student: end
delab::cell_end
