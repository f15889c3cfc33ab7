# rcx.tcl: OpenRCX on a routed database (openroad -exit rcx.tcl), one RC corner.
# Environment: RCX_ODB (the routed .odb), RCX_RULES (the corner's OpenRCX rule file, an rc line of
# verify/limits.txt under $PDK_ROOT/sky130A/libs.tech/openlane/), RCX_SPEF (the SPEF written).
# Prints "rcx: N nets, total C X fF" (the SPEF's *D_NET totals, the figure the report compares across
# RC corners). Exit 1 when the rule file is missing or nothing was extracted.
set rules $::env(RCX_RULES)
if {![file readable $rules]} { puts "rcx: no rule file $rules"; exit 1 }
read_db $::env(RCX_ODB)
# one process corner, the rule file's own (the calibre files hold one corner each)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $::env(RCX_SPEF)
# the SPEF's net totals, in its own capacitance unit
set fh [open $::env(RCX_SPEF)]; set t [read $fh]; close $fh
set unit 1.0
if {[regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)} $t -> n u]} {
    set unit [expr {$n * [dict get {FF 1.0 PF 1e3 NF 1e6 F 1e15} [string toupper $u]]}]
}
set n 0; set c 0.0
foreach {-> v} [regexp -all -line -inline {^\*D_NET\s+\S+\s+(\S+)} $t] { incr n; set c [expr {$c + $v * $unit}] }
if {$n == 0} { puts "rcx: no net extracted"; exit 1 }
puts [format "rcx: %d nets, total C %.2f fF" $n $c]
