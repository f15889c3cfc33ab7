# sta_checks.tcl: the block constraints and the transition gate (OpenSTA), sourced by sta.tcl and by
# the gate's cases (tests/gates/sta_slew), so both run this code.
#   block_sdc               the combinational blocks' SDC, every value from the sdc lines of
#                           verify/limits.txt: a virtual clock (clock, clock_period), inputs and outputs
#                           at its edges (input_delay, output_delay), inputs driven by a kit cell
#                           (driving_cell), a load on each output (load, pF) and the design's max
#                           transition (max_transition); tests/spec checks the SDC it writes
#   max_transition_check F  {count line}: the pins whose transition exceeds their limit (the SDC's, or a
#                           Liberty pin's where it is lower), and a line with the worst transition
#                           against its limit; the report goes to file F
source [file join [file dirname [info script]] ../../verify/limits.tcl]

proc block_sdc {} {
    set ins [all_inputs]
    set outs [all_outputs]
    set clk [limit sdc clock]
    create_clock -name $clk -period [limit sdc clock_period]
    set_input_delay [limit sdc input_delay] -clock $clk $ins
    set_output_delay [limit sdc output_delay] -clock $clk $outs
    # no -pin: OpenSTA drives from the cell's one output (and refuses a cell with several)
    set_driving_cell -lib_cell [limit sdc driving_cell] $ins
    set_load [limit sdc load] $outs
    # every pin and port of the design, whatever its Liberty says (a pin without a limit of its own,
    # like a block's output port, has no other)
    set_max_transition [limit sdc max_transition] [current_design]
}

# rows of a report_check_types -max_slew report: {pin limit slew slack} each
proc slew_rows {text} {
    set rows {}
    foreach {-> p l s k} [regexp -all -line -inline {^(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+\((?:MET|VIOLATED)\)} $text] {
        lappend rows [list $p $l $s $k]
    }
    return $rows
}

# the text a report command prints
proc report_text {args} {
    sta::redirect_string_begin
    set r [catch {uplevel 1 $args} m]
    set t [sta::redirect_string_end]
    if {$r} { error $m }
    return $t
}

proc max_transition_check {file} {
    # the worst pin (least slack against its limit), then every violator
    set worst [slew_rows [report_text report_check_types -max_slew -digits 3]]
    set viol [slew_rows [report_text report_check_types -max_slew -violators -digits 3]]
    set fh [open $file w]
    puts $fh "max transition: limit [limit sdc max_transition] ns (sdc max_transition, verify/limits.txt) on the design"
    puts $fh "       pin limit slew slack (ns)"
    foreach r [lrange $worst 0 0] { puts $fh "worst  $r" }
    foreach r $viol { puts $fh "over   $r" }
    close $fh
    if {![llength $worst]} { return [list 1 "max_transition: no pin checked"] }
    lassign [lindex $worst 0] p l s k
    return [list [llength $viol] "max_transition: worst $s ns at $p (limit $l ns), [llength $viol] pins over"]
}
