# DRC gate case psdm: the PSDM mask-hint band (1.355 .. 4.085, both rows' pmos) split in two at
# y 1.80, GATE_D um apart; the other bands are the template's. The gap lies where the kit tap cells
# beside it have psdm (their psdm stops at 2.53 and 2.91 around the VPWR rail: a gap there would
# meet their edges 0.03 off and flag psdm.1/psdm.2 for that, not for the case)
package require delab
set d $env(GATE_D)
delab::cell_begin drcgate__psdm 4
set b [delab::hint_bands]
set ps [dict get $b PSDM]
dict set b PSDM [list [lindex $ps 0] 1.80 [expr {1.80 + $d}] [lindex $ps 1]]
proc delab::hint_bands {} [list return $b]
delab::cell_end
