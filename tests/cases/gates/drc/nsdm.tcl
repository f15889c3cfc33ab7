# DRC gate case nsdm: the lower row's NSDM mask-hint band (-0.19 .. 1.015) split in two at y 0.20,
# GATE_D um apart (both parts wider than nsdm.2, 0.38); the other bands are the template's
package require delab
set d $env(GATE_D)
delab::cell_begin drcgate__nsdm 4
set b [delab::hint_bands]
set ns [dict get $b NSDM]
dict set b NSDM [list [lindex $ns 0] 0.20 [expr {0.20 + $d}] {*}[lrange $ns 1 end]]
proc delab::hint_bands {} [list return $b]
delab::cell_end
