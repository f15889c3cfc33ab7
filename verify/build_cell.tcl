# Build one cell from its layout script, in Magic batch mode: the student step of every grading.
#   env DELAB_SCRIPT  the cell's layout script (e.g. cells/<cell>/<cell>.tcl)
#   env DELAB_OUT     output folder (under build/): the only folder the script may write
#   env DELAB_CELL    the cell name the script must create
#   env DELAB_DRIVE   optional drive parameter (default 1)
# Writes $DELAB_OUT/<cell>.mag, .gds and build.status ("OK" or "ERROR: <one line>").
#
# The file runs twice:
#  1. as the caller starts it (outside): it runs itself again in Magic inside verify/sandbox (bubblewrap:
#     everything read-only but DELAB_OUT, its own /tmp, no network), waits, and writes build.status
#     from what the inside left and how it ended. The caller's CPU limit (verify/limit) holds inside too.
#  2. inside the sandbox (env DELAB_SANDBOXED): the layout script runs in a child interpreter with a
#     command-count limit (verify/grader_limits.txt: build commands; Magic's Tcl refuses a limit on its
#     own interpreter), the Magic commands reached through aliases. A loop with an empty body runs no
#     command: the caller's CPU-time limit (verify/limit) stops that one. `exit` and `quit` are errors
#     of the script; build.status is written only when the script ends, so anything else that ends
#     Magic early leaves none, and the outside names it ("called exit before delab::cell_end").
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
    set rc [catch {exec [file join $top verify sandbox] $out magic -dnull -noconsole \
        -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] [info script] \
        </dev/null >@stdout 2>@stderr} msg opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        switch [lindex $ec 0] {
            CHILDSTATUS { set code [lindex $ec 2] }
            CHILDKILLED { set code [expr {[lindex $ec 2] eq "SIGXFSZ" ? 153 : [lindex $ec 2] eq "SIGXCPU" ? 152 : 137}] }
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
    if {$code == 152 || $code == 137} {
        # the CPU limit stopped it: verify/limit says so in the log (the status stays absent)
        puts stderr "build_cell: the layout script's Magic was stopped by its CPU-time limit"
        exit $code
    }
    if {$code == 153} {
        set st "ERROR: the build wrote a file larger than the sandbox allows (100 MB, verify/sandbox)"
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
    set fh [open [file join $top verify grader_limits.txt]]; set text [read $fh]; close $fh
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} [lindex [split $l #] 0]]
        if {[lrange $w 0 1] eq [list $kind $key]} { return [lindex $w 2] }
    }
    error "verify/grader_limits.txt has no '$kind $key'"
}
# a Magic command called from the child: Magic's dispatcher wants the bare command name, evaluated in
# its own interpreter (a direct alias fails without a message)
proc build::magic_call {args} { uplevel #0 $args }
proc build::student_exit {args} { error "the script called exit before delab::cell_end" }
proc build::namespaces {ns} {
    set r [list $ns]
    foreach c [namespace children $ns] { lappend r {*}[namespaces $c] }
    return $r
}
set max_commands [build::limit build commands]
if {[catch {
    set i [interp create student]
    # Magic replaces Tcl's load with its own (cells); the child gets Magic's too, Tcl's as tcl_load
    $i eval {rename load tcl_load}
    # every command of Magic's interpreter the child lacks (Magic's, the PDK's), except this file's own
    foreach ns [build::namespaces ::] {
        if {$ns eq "::build"} continue
        foreach c [info commands ${ns}::*] {
            if {[$i eval [list info commands $c]] ne ""} continue
            $i eval [list namespace eval [namespace qualifiers $c] {}]
            interp alias $i $c {} build::magic_call [string range $c 2 end]
        }
    }
    # ending Magic early is an error of the script (and never a missing status)
    foreach c {::exit ::quit ::magic::quit} { interp alias $i $c {} build::student_exit }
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
    interp limit $i commands -value {}
    set used [expr {[$i eval {info cmdcount}] - $c0}]
    puts "build_cell: the layout script ended after $used commands"
    set fh [open [file join $out build.commands] w]; puts $fh $used; close $fh
    if {$rc && [lrange [dict get $opts -errorcode] 0 1] eq {TCL LIMIT}} {
        error "the layout script was stopped after $max_commands Tcl commands (verify/grader_limits.txt): an endless loop?"
    }
    if {$rc} { error $msg }
    if {$used > $max_commands} {
        error "the layout script ran $used Tcl commands, more than the $max_commands of verify/grader_limits.txt"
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
