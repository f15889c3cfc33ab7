# sta_checks.tcl: the block constraints, the sign-off plan and the transition gate (OpenSTA), sourced by
# sta.tcl, by run_block and tests/spec (tclsh: the plan) and by the gates' cases (tests/gates/sta_slew,
# tests/gates/signoff), so all of them run this code.
#   block_sdc ?CLOCK_PORT?  the blocks' SDC, every value from the sdc lines of verify/limits.txt: a
#                           clock (clock, clock_period; virtual, or on CLOCK_PORT for a design with
#                           registers), inputs and outputs at its edges (input_delay, output_delay),
#                           inputs driven by a kit cell (driving_cell), a load on each output (load, pF)
#                           and the design's max transition (max_transition); tests/spec checks the SDC
#                           it writes
#   signoff_plan            the sign-off corners of verify/limits.txt (its corner lines, in order):
#                           {corner rc rule_file checks} each (checks: setup, hold, both or none)
#   signoff_derates         the derate lines of verify/limits.txt on cell and net delays, early and late
#                           (set_timing_derate; tests/spec checks what write_sdc gives back)
#   max_transition_check F  {count line}: the pins whose transition exceeds their limit (the SDC's, or a
#                           Liberty pin's where it is lower), and a line with the worst transition
#                           against its limit; the report goes to file F
source [file join [file dirname [info script]] ../../verify/limits.tcl]

proc block_sdc {{clock_port ""}} {
    set clk [limit sdc clock]
    if {$clock_port eq ""} {
        set ins [all_inputs]
        create_clock -name $clk -period [limit sdc clock_period]
    } else {
        set ins [delete_from_list [all_inputs] [get_ports $clock_port]]
        create_clock -name $clk -period [limit sdc clock_period] [get_ports $clock_port]
    }
    set outs [all_outputs]
    set_input_delay [limit sdc input_delay] -clock $clk $ins
    set_output_delay [limit sdc output_delay] -clock $clk $outs
    # no -pin: OpenSTA drives from the cell's one output (and refuses a cell with several)
    set_driving_cell -lib_cell [limit sdc driving_cell] $ins
    set_load [limit sdc load] $outs
    # every pin and port of the design, whatever its Liberty says (a pin without a limit of its own,
    # like a block's output port, has no other)
    set_max_transition [limit sdc max_transition] [current_design]
}

# the sign-off corners (the corner lines, in order), each with its RC corner, the rule file of that RC
# corner (its rc line) and the checks judged there (its check lines; a corner no check line names is
# timed all the same, its slacks reported, none judged)
proc signoff_plan {} {
    set corners [lmap l [limit_lines corner] { lindex $l 0 }]
    set checks [dict create]
    foreach l [limit_lines check] {
        lassign $l check corner
        if {$corner ni $corners} { error "[limits_file]: check $check at $corner, which has no corner line" }
        dict lappend checks $corner $check
    }
    set plan {}
    foreach cl [limit_lines corner] {
        set c [lindex $cl 0]
        if {[llength $cl] < 5} { error "[limits_file]: corner $c has no RC corner (model VDD temperature RC)" }
        set rc [lindex $cl 4]
        set rl [lsearch -inline -index 0 [limit_lines rc] $rc]
        if {[llength $rl] < 2} { error "[limits_file]: no rc line for RC corner $rc ($c)" }
        lappend plan [list $c $rc [lindex $rl 1] [lsort -unique [expr {[dict exists $checks $c] ? [dict get $checks $c] : {}}]]]
    }
    return $plan
}

# on-chip variation: every early delay (hold) times the early derate, every late one (setup) times the
# late derate, on cell and net delays alike
proc signoff_derates {} {
    foreach side {early late} {
        foreach kind {-cell_delay -net_delay} { set_timing_derate -$side $kind [limit derate $side] }
    }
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

# run as a script (tclsh sta_checks.tcl plan|derates): the plan, one corner a line (corner rc rule_file
# check...), or the derates
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    switch -- [lindex $::argv 0] {
        plan    { foreach p [signoff_plan] { puts [join [concat [lrange $p 0 2] [lindex $p 3]]] } }
        derates { puts "late [limit derate late], early [limit derate early]" }
        default { puts stderr "usage: tclsh sta_checks.tcl plan|derates"; exit 2 }
    }
}
