# delab130__tgmux2_2: carry-skip 2:1 transmission-gate mux, Y = S ? A1 : A0, drive 2 (11 transistors),
# non-inverting, full swing, double height.
#   S inverter Sn = !S; TG0 passes A0 to m when S = 0, TG1 passes A1 when S = 1;
#   output buffer mb = !m, Y = !mb, the second inverter as two fingers.
# The drawing (circuit, floor plan, sizing and why) is tgmux2_draw in ../delab130__tgmux2_1/tgmux2.tcl,
# one procedure for drives 1 and 2. The drive sets only the output inverter: drive 2 two fingers of
# 0.61 / 0.96 (drive 1: one); everything else as in drive 1 (L = 0.15, pmos hvt).
# Width: 8 sites (3.68). Pins S (lower band), A0, A1 (upper row), Y (lower pmos output strip).
package require delab
delab::cell_begin delab130__tgmux2_2 8
# --- student: begin (place the devices, their gates and the wiring; see tgmux2.tcl)
source [file join [file dirname [info script]] .. delab130__tgmux2_1 tgmux2.tcl]
tgmux2_draw 2
# --- student: end
delab::cell_end
