# limits.tcl: `limit KIND KEY` returns a value of verify/limits.txt (the one place the checks' limits
# are written; a test compares it with the sign-off spec), `limit_lines KIND` every line of a kind in
# file order ({key values} each: a kind like check has several lines of one key, a corner line several
# values). Source it from tclsh, OpenROAD or Magic.
# DELAB_LIMITS names another file of the same format instead (the spec test's cases: a copy with one
# value changed; tests/spec reads the same file, so a changed value cannot pass unseen).
proc limits_file {} {
    if {[info exists ::env(DELAB_LIMITS)] && $::env(DELAB_LIMITS) ne ""} { return $::env(DELAB_LIMITS) }
    return [file join $::delab_limits_dir limits.txt]
}
proc limits_read {} {
    if {![info exists ::delab_limit_lines]} {
        set fh [open [limits_file]]
        set ::delab_limit_lines {}
        foreach l [split [read $fh] \n] {
            set w [regexp -all -inline {\S+} [lindex [split $l #] 0]]
            if {[llength $w] >= 3} { lappend ::delab_limit_lines $w }
        }
        close $fh
    }
    return $::delab_limit_lines
}
proc limit {kind key} {
    foreach w [limits_read] {
        if {[lindex $w 0] eq $kind && [lindex $w 1] eq $key} { return [lindex $w 2] }
    }
    error "[limits_file] has no '$kind $key'"
}
proc limit_lines {kind} {
    set r {}
    foreach w [limits_read] { if {[lindex $w 0] eq $kind} { lappend r [lrange $w 1 end] } }
    return $r
}
set ::delab_limits_dir [file dirname [file normalize [info script]]]
