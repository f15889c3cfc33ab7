# delab130__xnor2m2_2: 2-input XNOR, method 2, drive 2 (16 transistors, full swing), double height.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.3 (b) (our reading of it). The drawing is
# xnor2m2_2_draw in xnor2m2_2.tcl: the method-2 core (10 transistors; its Y node is Yi here) plus a
# two-inverter output buffer, Yi -> I1 (0.61 / 0.96) -> mb -> I2 (2 fingers of 0.61 / 0.96) -> Y.
# Drive 1 (delab130__xnor2m2_1) stays unbuffered (the paper's cell); the buffer is
# ../delab130__xor3tg_2/outbuf.tcl.
# Width: 11 sites (5.06). Pins A, B in the upper gate band, Y in the lower row (the buffer's output).
package require delab
delab::cell_begin delab130__xnor2m2_2 11
# --- student: begin (place the devices, their gates and the wiring; see xnor2m2_2.tcl)
source [file join [file dirname [info script]] xnor2m2_2.tcl]
xnor2m2_2_draw
# --- student: end
delab::cell_end
