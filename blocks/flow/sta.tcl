# sta.tcl: OpenSTA (sta -exit sta.tcl) of one routed block at one corner.
# Environment: BLK_TOP, BLK_OUT (holds <top>_logic.v, the routed netlist without taps and fillers,
# and <top>_sta.spef, parasitics estimated by OpenROAD from global routing, units from spef_units.tcl), STA_CORNER (tt | ss),
# STA_LIBS (the kit's and our Liberty of that corner). Writes <out>/sta_<corner>.txt.
# Constraints (combinational blocks, block_sdc in sta_checks.tcl, every value from the sdc lines of
# verify/limits.txt): a virtual clock, inputs and outputs at its edges, inputs driven by the kit's
# inv_2, 5 fF on each output (the cell bench's load), the design's max transition. Slack = period -
# worst path.
# Exit 1 when a transition exceeds its limit (max_transition_check, sta_checks.tcl) or no path is timed.
source [file join [file dirname [info script]] sta_checks.tcl]
set top $::env(BLK_TOP)
set out $::env(BLK_OUT)
set corner $::env(STA_CORNER)
set period [limit sdc clock_period]
foreach l $::env(STA_LIBS) { read_liberty $l }
read_verilog $out/${top}_logic.v
link_design $top
read_spef $out/${top}_sta.spef
block_sdc
set f $out/sta_$corner.txt
report_checks -path_delay max -fields {slew cap input_pins} -digits 3 > $f
report_checks -path_delay min -digits 3 >> $f
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $f
check_setup -verbose -unconstrained_endpoints -no_clock >> $f
report_worst_slack -max -digits 3 >> $f
report_worst_slack -min -digits 3 >> $f
# one line for the block report
set fh [open $f]; set t [read $fh]; close $fh
set ws NA; set wsh NA
regexp {worst slack max (-?[0-9.]+)} $t -> ws
regexp {worst slack min (-?[0-9.]+)} $t -> wsh
if {![string is double -strict $ws]} { puts "sta $corner: no constrained path (worst slack $ws)"; exit 1 }
# the worst transition against its limit, violated or not: the margin a student reads in the report
set mt [max_transition_check $out/sta_${corner}_slew.txt]
puts "sta $corner: worst setup slack $ws ns (period $period ns: worst path [format %.3f [expr {$period - $ws}]] ns), hold slack $wsh ns, [lindex $mt 1]"
if {[lindex $mt 0]} { exit 1 }
