# Build one cell from its layout script, in Magic batch mode: the student step of every grading.
#   env DELAB_SCRIPT  the cell's layout script (e.g. cells/<cell>/<cell>.tcl)
#   env DELAB_OUT     output folder (under build/): the only folder the script may write
#   env DELAB_CELL    the cell name the script must create
#   env DELAB_DRIVE   optional drive parameter (default 1)
# Writes $DELAB_OUT/<cell>.mag, .gds and build.status ("OK" or "ERROR: <one line>").
#
# The file runs twice:
#  1. as the caller starts it (outside): it runs itself again in Magic inside grade/sandbox (bubblewrap:
#     only the system, the kit, the repository's sources and the student's own folder visible, all
#     read-only but DELAB_OUT; its own /tmp, no network), waits, and writes build.status from what the
#     inside left and how it ended. The caller's CPU limit (verify/limit) holds inside too.
#  2. inside the sandbox (env DELAB_SANDBOXED): the layout script runs in a child interpreter with a
#     command-count limit (grade/grader_limits.txt: build commands; Magic's Tcl refuses a limit on its
#     own interpreter). The child reaches Magic's interpreter only through the commands of
#     grade/child_commands.txt, none of which stores or runs a script; every other Magic command, and
#     Tcl's commands that start a program or wait (exec, open of a pipeline, after, vwait, update,
#     socket, interp, load, chan pipe, stdin), are refused with a line naming the command. So the script
#     can only spend CPU: a loop with an empty body runs no command, and the caller's CPU-time limit
#     (verify/limit) stops it; no verdict waits on the wall clock. `exit` and `quit` are errors of the
#     script; build.status is written only when the script ends, so anything else that ends Magic early
#     leaves none, and the outside names it ("called exit before delab::cell_end").
set top [file normalize [file join [file dirname [info script]] ..]]
set out [file normalize $env(DELAB_OUT)]
file mkdir $out
set statusfile [file join $out build.status]
namespace eval build {}
proc build::status {msg} {
    set fh [open $::statusfile w]; puts $fh $msg; close $fh
}

# ---- 1. outside: the sandboxed run and its status ---------------------------------------------------
if {![info exists env(DELAB_SANDBOXED)]} {
    file delete -force $statusfile
    set env(DELAB_SANDBOXED) 1
    set rc [catch {exec [file join $top grade sandbox] $out magic -dnull -noconsole \
        -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] [info script] \
        </dev/null >@stdout 2>@stderr} msg opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        switch [lindex $ec 0] {
            CHILDSTATUS { set code [lindex $ec 2] }
            CHILDKILLED {
                # SIGXCPU, then SIGKILL: the CPU-time limit (verify/limit); SIGXFSZ: the file size
                # limit; another signal: Magic crashed on something the script did
                set sig [lindex $ec 2]
                set code [expr {$sig eq "SIGXFSZ" ? 153 : $sig in {SIGXCPU SIGKILL} ? 152 : 139}]
            }
            default     { set code 1 }
        }
    }
    # what the inside wrote: its first line, printable characters only (it is the student's process)
    set st ""
    if {[file isfile $statusfile] && [file type $statusfile] eq "file"} {
        set fh [open $statusfile]; set st [string trim [gets $fh]]; close $fh
        set st [string range [regsub -all {[^[:print:]]} $st ""] 0 199]
    }
    file delete -force $statusfile
    if {$code == 152} {
        # the CPU limit stopped it: verify/limit says so in the log (the status stays absent)
        puts stderr "build_cell: the layout script's Magic was stopped by its CPU-time limit"
        exit $code
    }
    if {$code != 0 && $st eq "OK"} {
        # the inside writes OK only as its last step before a clean quit: an OK left by a process that
        # then ended badly is the script's own
        set st ""
    }
    if {$code == 153} {
        set st "ERROR: the build wrote a file larger than the sandbox allows (100 MB, grade/sandbox)"
    } elseif {$code == 139} {
        set st "ERROR: Magic was killed by $sig while running the layout script (build.log)"
    } elseif {$st eq "" && $code == 0} {
        set st "ERROR: the script called exit before delab::cell_end"
    } elseif {$st eq ""} {
        set st "ERROR: the sandboxed build ended with exit status $code and no status (build.log)"
    }
    build::status $st
    quit -noprompt
}

# ---- 2. inside the sandbox: the layout script in a child interpreter ---------------------------------
# this file's own procedures live in ::build: the child gets no alias to them
namespace eval build {
    variable top $::top
}
# the grader's limits (KIND KEY VALUE)
proc build::limit {kind key} {
    variable top
    set fh [open [file join $top grade grader_limits.txt]]; set text [read $fh]; close $fh
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} [lindex [split $l #] 0]]
        if {[lrange $w 0 1] eq [list $kind $key]} { return [lindex $w 2] }
    }
    error "grade/grader_limits.txt has no '$kind $key'"
}
# the commands of Magic's interpreter the child may call (grade/child_commands.txt: Magic's drawing,
# editing, cell, label, property and file commands, none of which stores or runs a Tcl script; the kit's
# device generator through build::gencell). Each is passed as an alias: the command runs in Magic's
# interpreter, with the arguments as words (never as a script).
proc build::child_commands {} {
    variable top
    set fh [open [file join $top grade child_commands.txt]]; set text [read $fh]; close $fh
    set r {}
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} [lindex [split $l #] 0]]
        if {[llength $w]} { lappend r [lindex $w 0] }
    }
    return $r
}
# why a command is refused (one line, naming it): Magic's and Tcl's commands that store or run a script
# outside the child (its command limit would not hold), start a program, wait without using CPU (the
# CPU limit would not hold: only the wall-clock hang guard would), or reach another interpreter
proc build::why {c} {
    switch -- $c {
        tag - macro - imacro { return "it stores a Tcl script that Magic runs later in its own interpreter, outside the layout script's limits" }
        exec - shell         { return "it starts a program" }
        socket               { return "it opens a network connection" }
        after - vwait - update - sleep { return "it waits or runs the event loop (a layout script only draws)" }
        interp - tcl_load - unload { return "it reaches another interpreter or loads a library" }
        "chan pipe"          { return "it makes a pipe (reading it waits for ever)" }
        default              { return "it is not one of the drawing commands a layout script may call (grade/child_commands.txt)" }
    }
}
proc build::refused {c args} { error "$c: refused: [why $c]" }
# a Magic command called from the child: Magic's dispatcher wants the bare command name, evaluated in
# its own interpreter (a direct alias fails without a message)
proc build::magic_call {args} { uplevel #0 $args }
proc build::student_exit {args} { error "the script called exit before delab::cell_end" }
# the kit's device generator (magic::gencell_makecell, a procedure of Magic's interpreter): a
# sky130_fd_pr device with a draw procedure, every parameter one of the device's own or one of the
# generator's layout rules (sky130::ruleset, e.g. the contact-to-gate distance that gives the standard-
# cell contact pitch), with a number for its value, so that nothing of the script's becomes a command there
proc build::gencell {name args} {
    if {![regexp {^sky130::(sky130_fd_pr__[a-z0-9_]+)$} $name -> dev]
        || [info procs ::sky130::${dev}_draw] eq "" || [info procs ::sky130::${dev}_defaults] eq ""} {
        error "magic::gencell_makecell: refused: '$name' is not a device of the kit's generator (sky130::sky130_fd_pr__...)"
    }
    if {[llength $args] % 2} { error "magic::gencell_makecell: parameters come in name value pairs" }
    set known [dict merge $::sky130::ruleset [::sky130::${dev}_defaults]]
    foreach {k v} $args {
        if {![dict exists $known $k]} { error "magic::gencell_makecell: refused: $dev has no parameter '$k'" }
        if {![string is double -strict $v]} { error "magic::gencell_makecell: refused: $k '$v' is not a number" }
    }
    return [::magic::gencell_makecell $name {*}$args]
}
# open and source in the child: plain files only (a pipeline starts a program; a FIFO, a device or the
# read end of a pipe of Magic's own waits)
proc build::plain_file {c name} {
    if {[string index $name 0] eq "|"} { error "$c: refused: [why exec] (a command pipeline)" }
    if {![catch {file stat $name st}] && $st(type) ni {file}} {
        error "$c: refused: $name is a $st(type), not a file"
    }
}
# interp in the child: `interp issafe` and aliases of the child to itself (Tcl's package loader uses
# both); a child of the child, or any other interpreter, would run outside its limits
proc build::child_interp {i args} {
    if {$args ne "issafe" && !([lindex $args 0] eq "alias" && [llength $args] >= 5
                                && [lindex $args 1] eq "" && [lindex $args 3] eq "")} {
        refused interp
    }
    interp invokehidden $i interp {*}$args
}
proc build::child_open {i name args} { plain_file open $name; interp invokehidden $i open $name {*}$args }
proc build::child_source {i args} { plain_file source [lindex $args end]; interp invokehidden $i source {*}$args }

set max_commands [build::limit build commands]
if {[catch {
    file delete -force $statusfile
    set i [interp create student]
    # Magic replaces Tcl's load with its own (cells): the child's own Tcl load is refused below
    $i eval {rename load tcl_load}
    # the child's Tcl commands that start a program, wait, or reach past the child: refused
    foreach c {after vwait update exec socket tcl_load unload} {
        $i hide $c
        interp alias $i $c {} build::refused $c
    }
    $i eval {rename ::tcl::chan::pipe {}}
    interp alias $i ::tcl::chan::pipe {} build::refused "chan pipe"
    foreach c {open source interp} { $i hide $c; interp alias $i $c {} build::child_$c $i }
    # stdin is not the script's to read (it is /dev/null here)
    catch {$i eval {close stdin}}
    # the Magic commands of grade/child_commands.txt; every other command of Magic's interpreter's
    # global namespace the child lacks is refused with a line naming it
    set passed {}
    foreach c [build::child_commands] {
        if {$c eq "magic::gencell_makecell"} {
            $i eval {namespace eval ::magic {}}
            interp alias $i ::$c {} build::gencell
        } else {
            if {[info commands ::$c] eq ""} { error "grade/child_commands.txt names '$c', which Magic lacks" }
            interp alias $i ::$c {} build::magic_call $c
        }
        lappend passed $c
    }
    foreach c [info commands ::*] {
        set c [string range $c 2 end]
        if {$c in $passed || [$i eval [list info commands ::$c]] ne ""} continue
        interp alias $i ::$c {} build::refused $c
    }
    # ending Magic early is an error of the script (and never a missing status)
    foreach c {::exit ::quit} { interp alias $i $c {} build::student_exit }
    # what the child reaches in Magic's interpreter: one line a command, "name target" (read by
    # tests/gates/child_commands)
    set fh [open [file join $out child_commands.txt] w]
    foreach c [lsort [$i aliases]] { puts $fh "[string trimleft $c :] [lindex [$i alias $c] 0]" }
    close $fh
    $i eval [list lappend auto_path [file join $top tcl]]
    $i eval {package require delab}
    $i eval [list set delab::outdir $out]
    if {[info exists env(DELAB_DRIVE)]} { $i eval [list set delab::param(drive) $env(DELAB_DRIVE)] }
    if {![file readable $env(DELAB_SCRIPT)]} { error "no layout script $env(DELAB_SCRIPT)" }
    # the limit stops a runaway script (Tcl looks at it every few dozen commands); the count after it
    # ends holds the script to the limit exactly
    set c0 [$i eval {info cmdcount}]
    interp limit $i commands -value [expr {$c0 + $max_commands}]
    puts "build_cell: the layout script [file tail $env(DELAB_SCRIPT)] starts (its output follows)"
    set rc [catch {$i eval [list uplevel #0 [list source $env(DELAB_SCRIPT)]]} msg opts]
    if {$rc && [lrange [dict get $opts -errorcode] 0 1] eq {TCL LIMIT}} {
        error "the layout script was stopped after $max_commands Tcl commands (grade/grader_limits.txt): an endless loop?"
    }
    # the grader's own reads of the child below get 100 commands more (a trace the script left on
    # what they read runs under the limit too)
    interp limit $i commands -value [expr {$c0 + $max_commands + 100}]
    set used [expr {[$i eval {info cmdcount}] - $c0}]
    puts "build_cell: the layout script ended after $used commands"
    set fh [open [file join $out build.commands] w]; puts $fh $used; close $fh
    if {$rc} { error $msg }
    if {$used > $max_commands} {
        error "the layout script ran $used Tcl commands, more than the $max_commands of grade/grader_limits.txt"
    }
    set drawn [$i eval {set delab::cell}]
    if {$drawn ne $env(DELAB_CELL)} {
        error "the script drew cell '$drawn', expected '$env(DELAB_CELL)'"
    }
    if {![file exists [file join $out $env(DELAB_CELL).gds]]} {
        error "the script did not call delab::cell_end (no GDS written)"
    }
} msg]} {
    build::status "ERROR: [lindex [split $msg \n] 0]"
} else {
    build::status OK
}
quit -noprompt
