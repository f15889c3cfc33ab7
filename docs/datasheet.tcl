# datasheet.tcl CELL: write docs/cells/CELL.md, the cell's one-page datasheet (run with tclsh from the top).
# Reads cells/CELL/CELL.meta, build/cells/CELL/{report.txt,sim_tt.txt,sim_ss.txt} (from verify/check_cell),
# the kit cell's bench results build/kit/<kitcell>/sim_*.txt (from verify/kit_sim) and, when present,
# lib/delab130__tt_025C_1v80.lib for delay against load. The picture docs/cells/CELL.png is rendered by
# docs/render.py.
set cell [lindex $argv 0]
proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc kv {f} {
    set d [dict create]
    if {![file readable $f]} { return $d }
    foreach l [split [readfile $f] \n] { if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k $v } }
    return $d
}
set body ""
foreach line [split [readfile cells/$cell/$cell.meta] \n] { if {![regexp {^\s*#} $line]} { append body $line\n } }
set M [dict create {*}$body]
set rep [readfile build/cells/$cell/report.txt]
set ins [dict get $M inputs]; set outs [dict get $M outputs]
set out {}
lappend out "# $cell" "" [dict get $M title] ""

# size and checks
regexp {boundary\s+(\S+) x (\S+) um} $rep -> w h
lappend out "Size: $w x $h um ([format %.2f [expr {$w * $h}]] um2, [expr {round($w / 0.46)}] sites of\
    0.46 um, double height), [dict get $M transistors] transistors. Checks (verify/check_cell):\
    [expr {[string match "*all checks PASS*" $rep] ? "all PASS" : "SOME FAIL"}]." ""
lappend out "!\[layout\]($cell.png)" ""

# function and truth table
lappend out "## Function" "" "| output | function |" "|---|---|"
foreach {o e} [dict get $M function] { lappend out "| $o | `$e` |" }
lappend out "" "| [join $ins " | "] | [join $outs " | "] |" "|[string repeat "---|" [expr {[llength $ins] + [llength $outs]}]]"
set n [llength $ins]
for {set s 0} {$s < (1 << $n)} {incr s} {
    set row {}; set i 0
    foreach p $ins { set v($p) [expr {($s >> $i) & 1}]; lappend row $v($p); incr i }
    foreach {o e} [dict get $M function] {
        lappend row [expr "([regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$v(\1)}]) & 1"]
    }
    lappend out "| [join $row " | "] |"
}
lappend out ""

# devices
lappend out "## Transistors (W/L in um)" "" "| device | type and W/L |" "|---|---|"
foreach {k sz} [dict get $M sizing] { lappend out "| $k | $sz |" }
lappend out ""

# measured, with the kit's nearest cell on the same bench
set kit [expr {[dict exists $M kit_compare] ? [lindex [dict get $M kit_compare] 0] : ""}]
lappend out "## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)" ""
lappend out "| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle (fJ) | static (pW) |" \
    "|---|---|---|---|---|---|---|"
foreach c {tt ss} {
    foreach {who f} [list $cell build/cells/$cell/sim_$c.txt $kit build/kit/$kit/sim_$c.txt] {
        set d [kv $f]
        if {![dict exists $d function]} { continue }
        lappend out "| $c ([dict get $d vdd] V, [dict get $d temp] C) | $who | [dict get $d min_high] / [dict get $d max_low] |\
            [dict get $d worst_delay_ps] | [dict get $d avg_delay_ps] | [dict get $d energy_fj] | [dict get $d leakage_pw] |"
    }
}
set sw [dict get $M swing]
lappend out "" "Stated swing: [expr {$sw eq "full" ? "full (within 10% of the rails)" : $sw}]."
if {$kit eq "none"} { lappend out "No single kit cell computes this function." } elseif {$kit ne "" && ![file exists build/kit/$kit/sim_tt.txt]} { lappend out "Kit cell $kit: not on this bench (it does not compute the same function with the same pins)." }
lappend out ""

# pin access
lappend out "## Pins (li1) and access points" "" "| pin | access points (x, y um) |" "|---|---|"
foreach l [split $rep \n] {
    if {[regexp {^pin_access_(\S+)\s+(\d+) points (.*?)\s+(PASS|FAIL)$} $l -> p k pts r]} {
        lappend out "| $p | $k: $pts |"
    }
}
lappend out "" "A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon\
    there lies wholly on the pin." ""
set fh [open docs/cells/$cell.md w]; puts $fh [join $out \n]; close $fh
