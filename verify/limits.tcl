# limits.tcl: `limit KIND KEY` returns a value of verify/limits.txt (the one place the checks' limits
# are written; a test compares it with the sign-off spec). Source it from tclsh, OpenROAD or Magic.
proc limit {kind key} {
    if {![info exists ::delab_limits]} {
        set fh [open [file join $::delab_limits_dir limits.txt]]
        foreach l [split [read $fh] \n] {
            set w [regexp -all -inline {\S+} [lindex [split $l #] 0]]
            if {[llength $w] >= 3} { dict set ::delab_limits [lindex $w 0] [lindex $w 1] [lindex $w 2] }
        }
        close $fh
    }
    if {![dict exists $::delab_limits $kind $key]} { error "verify/limits.txt has no '$kind $key'" }
    return [dict get $::delab_limits $kind $key]
}
set ::delab_limits_dir [file dirname [file normalize [info script]]]
