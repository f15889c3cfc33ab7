# spef_units.tcl IN OUT: OpenROAD's estimated SPEF (estimate_parasitics -spef_file) gives its units as
# "*T_UNIT 1 S" and "*C_UNIT 1 F", which OpenSTA does not read (warning 1641/1642, units unknown).
# Written again in NS and FF: capacitances (the *D_NET totals and the *CAP entries) times 1e15;
# resistances stay in ohms; the file has no delays. Exit 1 if the units are not the ones expected.
lassign $argv in out
set h [open $in]; set lines [split [read $h] \n]; close $h
set res {}; set sec ""; set seen 0
foreach l $lines {
    if {[regexp {^\*T_UNIT\s+1\s+S\s*$} $l]} { lappend res "*T_UNIT 1 NS"; incr seen; continue }
    if {[regexp {^\*C_UNIT\s+1\s+F\s*$} $l]} { lappend res "*C_UNIT 1 FF"; incr seen; continue }
    if {[regexp {^\*(CONN|CAP|RES|END)\M} $l -> s]} { set sec $s }
    if {[regexp {^(\*D_NET\s+\S+\s+)(\S+)\s*$} $l -> a v]} {
        set l "$a[format %.6g [expr {$v * 1e15}]]"
    } elseif {$sec eq "CAP" && [regexp {^(\d+\s+.*\s)(\S+)\s*$} $l -> a v] && [string is double -strict $v]} {
        set l "$a[format %.6g [expr {$v * 1e15}]]"
    }
    lappend res $l
}
if {$seen != 2} { puts "spef_units: expected *T_UNIT 1 S and *C_UNIT 1 F in $in"; exit 1 }
set h [open $out w]; puts -nonewline $h [join $res \n]; close $h
