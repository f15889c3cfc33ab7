# delab130__xnor2s_1: 2-input XNOR, static CMOS (12 transistors), all in the lower row.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.2 (b), the static XNOR2 that the two-level
# XOR3 baseline (delab130__xor3s_1) is built from.
#   iA: An = !A, iB: Bn = !B                       two inverters
#   pull-down (A series Bn) parallel (An series B)  Y = !(A.Bn + An.B) = XNOR(A,B), full swing
#   pull-up   (A parallel Bn) series (An parallel B)
# The drawing (device order, sizing and why) is the stage procedure in xnor2s_stage.tcl, shared with
# delab130__xor3s_1 so that it exists once. Sizing: every transistor nmos 0.61 / pmos (hvt) 0.96,
# L = 0.15: the complex gate is all two-high stacks, so it takes the full slots; the inverters match
# (see xnor2s_stage.tcl).
# Width: 11 sites (5.06). The stage spans x = 0.145 (B pin) .. 4.635 (iB's gate pad); x0 = 0.93
# puts the Y strip (x0 + 0.22 = 1.15), the A pin (2.53, 2.99) and the B pin (0.23, 0.69) on the
# routing tracks. The upper row is left empty (rails and wells only), as in delab130__xnor2m1_1.
package require delab
delab::cell_begin delab130__xnor2s_1 11
# --- student: begin (the stage: devices, gates, wiring and pins; see xnor2s_stage.tcl)
source [file join [file dirname [info script]] xnor2s_stage.tcl]
xnor2s_stage lo 0.93 {A A B B Y Y}
# --- student: end
delab::cell_end
