# util_check.tcl: the utilisation gate on a placed design (openroad -exit util_check.tcl).
# Environment: UTIL_ODB, an OpenROAD database (run_block: the routed block), or UTIL_LEFS (tech LEF
# first) and UTIL_DEF, a placed DEF. Prints one line (util.tcl: utilisation_check); exit 0 inside
# gate block_utilisation +- block_utilisation_tol of verify/limits.txt, 1 outside it.
source [file join [file dirname [info script]] util.tcl]
if {[info exists ::env(UTIL_ODB)]} {
    read_db $::env(UTIL_ODB)
} else {
    foreach l $::env(UTIL_LEFS) { read_lef $l }
    read_def $::env(UTIL_DEF)
}
lassign [utilisation_check [ord::get_db_block]] ok line
puts "util: [expr {$ok ? {PASS} : {FAIL}}] $line"
exit [expr {$ok ? 0 : 1}]
