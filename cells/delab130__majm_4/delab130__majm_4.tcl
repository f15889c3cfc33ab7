# delab130__majm_4: mirror majority carry, drive 4: COUT = MAJ(A,B,C) = (A & B) | (C & (A | B)).
#   COUTn = !(A.B + C.(A+B))   inverting mirror stage (10 transistors, pull-up = pull-down shape)
#   COUT  = !COUTn             output inverter (four fingers)
# The drawing (device order, contacts, wiring, sizing and why) is majm_draw in
# ../delab130__majm_1/majm.tcl, one procedure for all drives; the drive sets the widths and the
# number of inverter fingers: drive 4: stage 0.61 / 0.96 (the full slots), output inverter
# 4 x 0.61 / 0.96 (nmos / pmos hvt, L = 0.15); the two COUT strips are joined by li1 in the band.
# Width: 13 sites (5.98): the inverter's two extra fingers add 0.88 to the row of majm_1/_2.
# One row (the lower half); the upper half is left empty, as in delab130__majm_1.
# Pins A, B, C in the lower gate band, COUT on the inverter's first output strip.
package require delab
delab::cell_begin delab130__majm_4 13
# --- student: begin (the carry row: devices, gates, wiring and pins; see majm.tcl)
source [file join [file dirname [info script]] .. delab130__majm_1 majm.tcl]
majm_draw 4
# --- student: end
delab::cell_end
