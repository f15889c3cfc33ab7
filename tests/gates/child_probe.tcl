# child_probe.tcl: does a Magic command run a script or a program it is given? (Magic batch mode, in a
# scratch folder; tests/gates/child_commands runs it on the commands the grader passes into a layout
# script's child interpreter.)
#   env PROBE_LIST  a file: one command a line
#   env PROBE_OUT   the verdicts: one line a command, "name clean" or "name runs ..."
# Each command is called with a probe in the place of its 1st, 2nd, 3rd and 4th argument (the ones before
# it "x", then "paint"): one line that is a Tcl script marking that it ran and a shell command making
# a file.
# A mark set by the call itself: the command runs the script at once. Then every command of the list
# is called once with no argument, and a cell is loaded, drawn, saved and written (what a layout script
# does): a mark set now was stored by the command and run later, the way Magic's `tag` runs its
# script after the tagged command.
set fh [open $env(PROBE_LIST)]; set cmds [regexp -all -inline {\S+} [read $fh]]; close $fh
proc mark {c k} { return "probe_[regsub -all {[^A-Za-z0-9]} $c _]_$k" }
array set verdict {}
# an edit cell with a box, as a layout script has one (without, Magic 8.3.629's `select box ...` crashes)
load probe_cell; box 0 0 100 100
foreach c $cmds {
    for {set k 0} {$k < 4} {incr k} {
        set m [mark $c $k]
        # the arguments before the probe: "x", or the name of a command the drawing below runs (a
        # script may be stored for a command, as `tag box SCRIPT`)
        # one probe for both: Tcl sets the mark (and fails on touch), a shell makes the file
        foreach w {x paint} { catch {$c {*}[lrepeat $k $w] "set ::probe_hit\\($m\\) 1; touch $m.prog"} }
        if {[info exists ::probe_hit($m)]} { set verdict($c) "runs a Tcl script given as argument [expr {$k + 1}] at once"; break }
        if {[file exists $m.prog]} { set verdict($c) "starts a program given as argument [expr {$k + 1}]"; break }
    }
}
# what a layout script does after: every command once, then a cell drawn, saved and written
foreach c $cmds { catch {$c} }
catch { load probe_cell; box 0 0 100 100; paint metal1; label A; select area; save probe_cell; gds write probe_cell }
foreach c $cmds {
    if {[info exists verdict($c)]} continue
    for {set k 0} {$k < 4} {incr k} {
        set m [mark $c $k]
        if {[info exists ::probe_hit($m)]} { set verdict($c) "stores a Tcl script given as argument [expr {$k + 1}] and runs it later"; break }
        if {[file exists $m.prog]} { set verdict($c) "stores a program given as argument [expr {$k + 1}] and starts it later"; break }
    }
}
set fh [open $env(PROBE_OUT) w]
foreach c $cmds { puts $fh "$c [expr {[info exists verdict($c)] ? $verdict($c) : "clean"}]" }
close $fh
quit -noprompt
