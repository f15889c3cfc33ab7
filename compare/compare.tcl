# compare.tcl ENTRY...: side-by-side table of cells on the same bench, at tt and ss.
#   ENTRY = "name|folder with sim_tt.txt and sim_ss.txt|area um2|transistors"
# Prints area, transistor count, swing, worst/average delay, energy per toggle, EDP and static power.
proc readsim {f} {
    set d [dict create]
    if {![file readable $f]} { return $d }
    set fh [open $f]
    foreach l [split [read $fh] \n] { if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k $v } }
    close $fh
    return $d
}
set fmt "%-26s %7s %3s  %-5s %-13s %9s %9s %8s %10s %8s"
foreach corner {tt ss} {
    set first 1
    foreach e $argv {
        lassign [split $e |] name dir area nt
        set s [readsim [file join $dir sim_$corner.txt]]
        if {$first} {
            set v [expr {[dict exists $s vdd] ? [dict get $s vdd] : "?"}]
            puts [format "%s corner (%s V, %s C), R+C-extracted netlists, kit inv_2 drivers, %s fF load" \
                $corner $v [expr {[dict exists $s temp] ? [dict get $s temp] : "?"}] \
                [expr {[dict exists $s load_ff] ? [dict get $s load_ff] : "?"}]]
            puts [format $fmt cell area_um2 T func "high/low V" worst_ps avg_ps E_fJ EDP_fJps P_stat_pW]
            set first 0
        }
        if {![dict exists $s function]} { puts [format "%-26s (no simulation result)" $name]; continue }
        puts [format $fmt $name $area $nt [dict get $s function] \
            "[dict get $s min_high]/[dict get $s max_low]" [dict get $s worst_delay_ps] \
            [dict get $s avg_delay_ps] [dict get $s energy_fj] [dict get $s edp_fj_ps] [dict get $s leakage_pw]]
    }
    puts ""
}
