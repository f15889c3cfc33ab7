# delab130__xnor2m2_2: 2-input XNOR, method 2, drive 2 (16 transistors, full swing), double height,
# 8 sites.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.3 (b) (our reading of it): the
# drive-1 circuit (delab130__xnor2m2_1, 10 transistors; its Y node is Yi here) plus a two-inverter
# output buffer, Yi -> I1 -> mb -> I2 (2 fingers) -> Y. Drive 1 stays unbuffered (the paper's cell).
# The drawing: the core is xnor2m2_draw 2 in ../delab130__xnor2m2_1/xnor2m2.tcl (its lower row keeps
# x > 1.95 free), the buffer xnor2m2_2_buffer in xnor2m2_2.tcl (lower row, its input a gate column
# from the core's Y node in the upper row). Pins A, B in the upper gate band, Y in the lower row.
# Doubling the transmission gates instead of buffering would double the load on A and B and still
# leave Y driven through the inputs' drivers.
package require delab
delab::cell_begin delab130__xnor2m2_2 8
# --- student: begin (place the devices, their gates and the wiring; see xnor2m2.tcl, xnor2m2_2.tcl)
source [file join [file dirname [info script]] .. delab130__xnor2m2_1 xnor2m2.tcl]
source [file join [file dirname [info script]] xnor2m2_2.tcl]
xnor2m2_draw 2
xnor2m2_2_buffer
# --- student: end
delab::cell_end
