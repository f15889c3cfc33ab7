# Build one cell from its layout script, in Magic batch mode.
#   env DELAB_SCRIPT  the cell's layout script (e.g. cells/<cell>/<cell>.tcl)
#   env DELAB_OUT     output folder (under build/)
#   env DELAB_CELL    the cell name the script must create
#   env DELAB_DRIVE   optional drive parameter (default 1)
# Writes $DELAB_OUT/<cell>.mag, .gds and build.status ("OK" or "ERROR: <one line>").
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
set out $env(DELAB_OUT)
file mkdir $out
proc status {msg} {
    set fh [open [file join $::out build.status] w]; puts $fh $msg; close $fh
}
status "ERROR: the build did not finish"
if {[catch {
    package require delab
    set delab::outdir $out
    if {[info exists env(DELAB_DRIVE)]} { set delab::param(drive) $env(DELAB_DRIVE) }
    if {![file readable $env(DELAB_SCRIPT)]} { error "no layout script $env(DELAB_SCRIPT)" }
    uplevel #0 [list source $env(DELAB_SCRIPT)]
    if {$delab::cell ne $env(DELAB_CELL)} {
        error "the script drew cell '$delab::cell', expected '$env(DELAB_CELL)'"
    }
    if {![file exists [file join $out $env(DELAB_CELL).gds]]} {
        error "the script did not call delab::cell_end (no GDS written)"
    }
} msg]} {
    status "ERROR: [lindex [split $msg \n] 0]"
} else {
    status OK
}
quit -noprompt
