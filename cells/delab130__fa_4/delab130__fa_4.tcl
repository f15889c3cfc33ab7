# delab130__fa_4: mirror full adder, drive 4 (40 transistors).
#   COUTn = !(A.B + CIN.(A+B))              carry mirror stage (lower row)
#   SUMn  = !(A.B.CIN + COUTn.(A+B+CIN))    sum mirror stage (upper row)
#   COUT = !COUTn, SUM = !SUMn              output inverters (four fingers each)
#   COUT = MAJ(A,B,CIN), SUM = A ^ B ^ CIN
# The drawing (floor plan, sizing and why) is fa_draw in ../delab130__fa_1/fa.tcl, one procedure
# for all drives; its lower row is the carry row of ../delab130__majm_1/majm.tcl. Drive 4: both
# stages 0.61 / 0.96 (the full slots), output inverters 4 x 0.61 / 0.96 (nmos / pmos hvt,
# L = 0.15); each inverter's two output strips are joined by li1 in its gate band.
# Width: 15 sites (6.90): the sum inverter's two extra fingers lengthen the upper row by 0.88.
# Pins A, B, COUT in the lower gate band, CIN and SUM in the upper one.
package require delab
delab::cell_begin delab130__fa_4 15
# --- student: begin (both rows: devices, gates, wiring and pins; see fa.tcl and majm.tcl)
source [file join [file dirname [info script]] .. delab130__fa_1 fa.tcl]
fa_draw 4
# --- student: end
delab::cell_end
