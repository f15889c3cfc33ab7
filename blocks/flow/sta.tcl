# sta.tcl: OpenSTA (sta -exit sta.tcl) of one routed block at one corner.
# Environment: BLK_TOP, BLK_OUT (holds <top>_logic.v, the routed netlist without taps and fillers,
# and <top>_sta.spef, parasitics estimated by OpenROAD from global routing, units from spef_units.tcl), STA_CORNER (tt | ss),
# STA_LIBS (the kit's and our Liberty of that corner). Writes <out>/sta_<corner>.txt.
# Constraints (combinational blocks): a virtual clock, inputs and outputs at its edges, inputs driven
# by the kit's inv_2, 5 fF on each output (the cell bench's load). Slack = period - worst path.
set top $::env(BLK_TOP)
set out $::env(BLK_OUT)
set corner $::env(STA_CORNER)
set period 10.0
foreach l $::env(STA_LIBS) { read_liberty $l }
read_verilog $out/${top}_logic.v
link_design $top
read_spef $out/${top}_sta.spef
set ins [all_inputs]
set outs [all_outputs]
create_clock -name vclk -period $period
set_input_delay 0 -clock vclk $ins
set_output_delay 0 -clock vclk $outs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $ins
set_load 0.005 $outs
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
set sf $out/sta_${corner}_slew.txt
report_check_types -max_slew -digits 3 > $sf
set fh [open $sf]; set st [read $fh]; close $fh
set slew ""
if {[regexp -line {^(\S+)\s+([0-9.]+)\s+([0-9.]+)\s+(-?[0-9.]+)} $st -> sp slim sv ss]} { set slew ", worst transition $sv ns at $sp (limit $slim)" }
puts "sta $corner: worst setup slack $ws ns (period $period ns: worst path [format %.3f [expr {$period - $ws}]] ns), hold slack $wsh ns$slew"
