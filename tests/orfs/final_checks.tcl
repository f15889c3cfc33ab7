# final_checks.tcl: the library's checks on an ORFS run's database (OpenROAD, batch):
#   env ODB   the stage's .odb (6_final.odb; 3_place.odb for a run stopped after placement)
#   env OUT   the report: "pgcheck <n> <summary>", "pgobs ...", then "cells <type> <count>" a type of ours
#   env PWR_V optional: the netlist with its power connections written there (LVS's schematic side)
# pgcheck: every VPWR/VGND pin shape of every placed instance on a rail of its own net and touching no
# other power net's (blocks/flow/pgcheck.tcl, the block flow's check); pgobs: no cell obstruction under
# another net's power shape.
source [file join [file dirname [info script]] .. .. blocks flow pgcheck.tcl]
read_db $env(ODB)
set block [ord::get_db_block]
set fh [open $env(OUT) w]
set pg [pgcheck $block]
puts $fh "pgcheck [lindex $pg 0] [lindex [lindex $pg 1] end]"
set po [pgobs $block]
puts $fh "pgobs [lindex $po 0] [lindex [lindex $po 1] end]"
set n [dict create]
foreach i [$block getInsts] {
    set m [[$i getMaster] getName]
    if {[string match delab130__* $m]} { dict incr n $m }
}
foreach m [lsort [dict keys $n]] { puts $fh "cells $m [dict get $n $m]" }
close $fh
if {[info exists env(PWR_V)]} { write_verilog -include_pwr_gnd $env(PWR_V) }
exit
