# sta.tcl: OpenSTA (sta -exit sta.tcl) of one routed design at one sign-off corner.
# Environment:
#   STA_TOP, STA_NETLIST   the top module and its netlist (no taps, fillers or power pins)
#   STA_SPEF               the parasitics OpenRCX extracted with the corner's rule file (rcx.tcl)
#   STA_CORNER, STA_LIBS   the corner and its Liberty files (the kit's and ours of that corner)
#   STA_CHECKS             the checks judged at this corner (setup, hold: the plan, sta_checks.tcl)
#   STA_CLOCK_PORT         optional: the design's clock port (a design with registers: its clock tree is
#                          built, so clock delays are propagated); without it the clock is virtual
#   STA_OUT                folder: sta_<corner>.txt (the worst paths, with the derates),
#                          sta_<corner>_limits.txt (slew, capacitance and fanout violators) and
#                          sta_<corner>_slew.txt (the transition gate)
# Constraints: block_sdc (sta_checks.tcl, every value from the sdc lines of verify/limits.txt). Both
# setup and hold are computed at every corner, without and with the derates (signoff_derates); a
# judged check passes when its worst slack with the derates is >= 0.
# Prints "slack <corner> <check> <with derates> <without>" for setup and hold, then one summary line.
# Exit 1 when a judged check fails, a check has no timed path, a driven net has no parasitics from the
# SPEF, or a transition exceeds its limit (max_transition_check).
source [file join [file dirname [info script]] sta_checks.tcl]
set corner $::env(STA_CORNER)
set judged $::env(STA_CHECKS)
set out $::env(STA_OUT)
foreach l $::env(STA_LIBS) { read_liberty $l }
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_spef $::env(STA_SPEF)
# every driver of a net with a load carries the extraction's parasitics (a SPEF whose names did not
# match would leave nets at zero wire load without a word); a driver whose net has no other pin or
# port (an open output: a tie cell's unused side, a clock-tree dummy load) has no wire to annotate
set unannotated {}
foreach {-> p} [regexp -all -line -inline {^ (\S+)$} [report_text report_parasitic_annotation -report_unannotated]] {
    set pin [get_pins -quiet $p]
    if {$pin eq ""} { set pin [get_ports -quiet $p] }
    set n [expr {$pin eq "" ? "" : [get_nets -quiet -of_objects $pin]}]
    if {$pin eq "" || ($n ni {"" NULL} && [llength [get_pins -quiet -of_objects $n]] + [llength [get_ports -quiet -of_objects $n]] > 1)} {
        lappend unannotated $p
    }
}
set cp [expr {[info exists ::env(STA_CLOCK_PORT)] ? $::env(STA_CLOCK_PORT) : ""}]
block_sdc $cp
if {$cp ne ""} { set_propagated_clock [all_clocks] }

# worst slack of setup (max) and hold (min) paths: a number, or "none" when no path is timed
proc worst {side} {
    if {[regexp {worst slack \S+ (-?[0-9.]+)} [report_text report_worst_slack -$side -digits 4] -> s]} { return $s }
    return none
}
set plain [list setup [worst max] hold [worst min]]
signoff_derates
set derated [list setup [worst max] hold [worst min]]

set f $out/sta_$corner.txt
report_checks -path_delay max -fields {slew cap input_pins} -digits 3 > $f
report_checks -path_delay min -fields {slew cap input_pins} -digits 3 >> $f
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/sta_${corner}_limits.txt
check_setup -verbose -unconstrained_endpoints -no_clock >> $f
report_worst_slack -max -digits 4 >> $f
report_worst_slack -min -digits 4 >> $f

set fail {}
foreach c {setup hold} {
    set d [dict get $derated $c]; set p [dict get $plain $c]
    puts "slack $corner $c $d $p"
    if {$d eq "none" || $p eq "none"} {
        lappend fail "no $c path timed"
    } elseif {$c in $judged && $d < 0} {
        lappend fail "$c slack $d ns < 0"
    }
}
if {[llength $unannotated]} { lappend fail "[llength $unannotated] driven nets without parasitics ([lrange $unannotated 0 2])" }
set mt [max_transition_check $out/sta_${corner}_slew.txt]
if {[lindex $mt 0]} { lappend fail "[lindex $mt 0] transitions over the limit" }
set sum [lmap c $judged { string cat "$c slack [dict get $derated $c] ns (without derates [dict get $plain $c])" }]
if {![llength $sum]} { set sum [list "no check judged here (setup [dict get $derated setup], hold [dict get $derated hold] ns)"] }
puts "sta $corner: [join $sum {, }], [lindex $mt 1][expr {[llength $fail] ? "; FAIL: [join $fail {, }]" : ""}]"
exit [expr {[llength $fail] ? 1 : 0}]
