# datasheet.tcl CELL: write docs/cells/CELL.md (or $DOCS_OUT/CELL.md), the cell's one-page datasheet (run with tclsh from the top).
# Reads cells/CELL/CELL.meta, build/cells/CELL/{report.txt,sim_tt.txt,sim_ss.txt} (from verify/check_cell),
# the kit cell's bench results build/kit/<kitcell>/sim_*.txt (from compare/kit_sim) and, when present,
# lib/delab130__tt_025C_1v80.lib for delay against load. The picture docs/cells/CELL.png is rendered by
# docs/render.py.
set cell [lindex $argv 0]
set HDLIB $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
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
# (a | inside a table cell is escaped, or Markdown splits the cell there)
foreach {o e} [dict get $M function] { lappend out "| $o | `[string map {| \\|} $e]` |" }
set n [llength $ins]
# a truth table up to 5 inputs (32 rows): a page; beyond that the expressions say it
if {$n <= 5} {
    lappend out "" "| [join $ins " | "] | [join $outs " | "] |" "|[string repeat "---|" [expr {[llength $ins] + [llength $outs]}]]"
} else {
    lappend out "" "($n inputs: the truth table has [expr {1 << $n}] rows; the expressions above are the function.)"
}
for {set s 0} {$n <= 5 && $s < (1 << $n)} {incr s} {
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
set dynamic [expr {[dict exists $M kind] && [dict get $M kind] eq "dynamic"}]
lappend out "## Measured (R+C-extracted layout, kit inv_2 drivers, 5 fF load)" ""
if {!$dynamic} {
    lappend out "| corner | cell | high / low (V) | worst delay (ps) | avg delay (ps) | energy/toggle, with the drivers' (fJ) | static (pW) |" \
        "|---|---|---|---|---|---|---|"
}
foreach c [expr {$dynamic ? {} : {tt ss}}] {
    foreach {who f} [list $cell build/cells/$cell/sim_$c.txt $kit build/kit/$kit/sim_$c.txt] {
        set d [kv $f]
        if {![dict exists $d function]} { continue }
        lappend out "| $c ([dict get $d vdd] V, [dict get $d temp] C) | $who | [dict get $d min_high] / [dict get $d max_low] |\
            [dict get $d worst_delay_ps] | [dict get $d avg_delay_ps] | [dict get $d energy_fj] | [dict get $d leakage_pw] |"
    }
}
# a clocked cell: its own bench (verify/sim_dynamic.tcl), the report's lines as they are
if {$dynamic} {
    lappend out "Clocked cell: precharge while [dict get $M clock] = 0, evaluate while [dict get $M clock] = 1; its\
        bench (verify/sim_dynamic.tcl, R+C extraction, kit inv_2 drivers, 5 fF loads) runs every valid input\
        pattern through a precharge/evaluate cycle, and holds the dynamic nodes against leakage." "" \
        "| check | measured | result |" "|---|---|---|"
    set last ""
    foreach l [split $rep \n] {
        if {[regexp {^((?:sim|keeper)_\S+)\s+(.*?)\s+(PASS|FAIL|info)$} $l -> k dv r]} {
            lappend out "| $k | $dv | $r |"; set last $k
        } elseif {$last ne "" && [regexp {^\s{10,}(\S.*)$} $l -> dv]} {
            lappend out "| | [string trim $dv] | |"
        } else { set last "" }
    }
}
set sw [dict get $M swing]
lappend out "" "Stated swing: [expr {$sw eq "full" ? "full (within 10% of the rails)" : $sw}]."
if {$kit eq "none"} { lappend out "No single kit cell computes this function." } elseif {$kit ne "" && ![file exists build/kit/$kit/sim_tt.txt]} { lappend out "Kit cell $kit: not on this bench (it does not compute the same function with the same pins)." }
lappend out ""

# from the Liberty: worst delay against load at every corner, for every drive of the family, beside
# the kit's nearest cell (its own Liberty, interpolated at our load points), leakage and pin capacitance
source views/liberty.tcl
set LIBS {tt {delab130__tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80} ss {delab130__ss_100C_1v60 sky130_fd_sc_hd__ss_100C_1v60}
          ff {delab130__ff_n40C_1v95 sky130_fd_sc_hd__ff_n40C_1v95}}
set SLEW 0.1224745   ;# ns: the middle input transition index of our tables
# linear interpolation over an index (clamped extrapolation is not needed: only inside the range)
proc interp1 {ix vs x} {
    set n [llength $ix]
    if {$x <= [lindex $ix 0]} { set k 0 } elseif {$x >= [lindex $ix end]} { set k [expr {$n - 2}] } else {
        for {set k 0} {$k < $n - 2 && [lindex $ix [expr {$k + 1}]] < $x} {incr k} {}
    }
    set x0 [lindex $ix $k]; set x1 [lindex $ix [expr {$k + 1}]]
    set f [expr {($x - $x0) / ($x1 - $x0)}]
    return [expr {[lindex $vs $k] + $f * ([lindex $vs [expr {$k + 1}]] - [lindex $vs $k])}]
}
proc interp2 {t s l} {
    set col [lmap row [dict get $t values] { interp1 [dict get $t load] $row $l }]
    return [interp1 [dict get $t slew] $col $s]
}
# worst (over arcs, rise and fall) cell delay at slew s and load l, ns
proc worst_delay {arcs s l} {
    set w 0
    foreach a $arcs { foreach k {rise fall} { if {[dict get $a $k] ne ""} { set w [expr {max($w, [interp2 [dict get $a $k] $s $l])}] } } }
    return $w
}
# one cell's group out of a big Liberty file, parsed alone (the kit's files are 13 MB)
proc lib_one {file cellname} {
    set fh [open $file]; set t [read $fh]; close $fh
    set i [string first "cell (\"$cellname\")" $t]
    if {$i < 0} { set i [string first "cell(\"$cellname\")" $t] }
    if {$i < 0} { return "" }
    set ob [format %c 123]; set cb [format %c 125]   ;# the braces, kept out of this script's own parsing
    set depth 0; set j [string first $ob $t $i]
    for {set k $j} {$k < [string length $t]} {incr k} {
        set ch [string index $t $k]
        if {$ch eq $ob} { incr depth } elseif {$ch eq $cb} { incr depth -1; if {!$depth} break }
    }
    set head [string range $t 0 [expr {[string first "cell (" $t] - 1}]]
    set tmp [file join build docs $cellname.[pid].lib]
    file mkdir [file dirname $tmp]
    set fh [open $tmp w]; puts $fh "$head[string range $t $i $k]\n$cb"; close $fh
    set tree [lib::read $tmp]
    file delete $tmp
    return $tree
}
regexp {^(.*)_(\d+)$} $cell -> family drive
set drives [lsort -dictionary [lmap d [glob -nocomplain -directory cells -type d ${family}_*] { file tail $d }]]
if {[file exists lib/delab130__tt_025C_1v80.lib]} {
    lappend out "## From the Liberty (NLDM, our ngspice runs on the R+C extraction)" ""
    lappend out "Worst cell delay over all arcs (rise and fall) in ps, at input transition $SLEW ns, against\
        output load; every drive of the family[expr {$kit in {"" none} ? "" : ", and the kit's $kit from its own Liberty at the same points"}]." ""
    foreach {corner names} $LIBS {
        lassign $names ours kitlib
        set lf lib/$ours.lib
        if {![file exists $lf]} continue
        set tree [lib::read $lf]
        if {[catch {lib::arcs $tree $cell} myarcs] || ![llength $myarcs]} {
            lappend out "$corner: $cell is not in lib/$ours.lib." ""; continue
        }
        set loads [dict get [dict get [lindex $myarcs 0] rise] load]
        lappend out "| $corner | [join [lmap l $loads { format "%.1f fF" [expr {$l * 1000}] }] " | "] | leakage (nW) | max pin cap (fF) |" \
            "|---[string repeat "|---" [llength $loads]]|---|---|"
        set rows $drives
        if {$kit ni {"" none}} { lappend rows $kit }
        foreach c $rows {
            if {$c eq $kit} {
                set t [lib_one $HDLIB/$kitlib.lib $kit]
                if {$t eq ""} continue
            } else { set t $tree }
            if {[catch {lib::arcs $t $c} arcs]} continue
            set cg [lib::cell $t $c]
            set leak [lib::attr $cg cell_leakage_power]
            set lf_ [lindex [lib::units $t] 1]
            set pc 0
            foreach p [lib::groups $cg pin] {
                if {[lib::attr $p direction] eq "input"} { set pc [expr {max($pc, [lib::attr $p capacitance 0] * $lf_)}] }
            }
            set name [expr {$c eq $cell ? "**$c**" : $c}]
            lappend out "| $name | [join [lmap l $loads { format %.0f [expr {1000 * [worst_delay $arcs $SLEW $l]}] }] " | "] | [format %.3f $leak] | [format %.2f [expr {$pc * 1000}]] |"
        }
        lappend out ""
    }
    lappend out "Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction,\
        which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come\
        from its own characterization and do not follow the installed models: on these models the kit's\
        inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit\
        Liberty states about a thousandfold rise." ""
}

# pin access
lappend out "## Pins (li1) and access points" "" "| pin | access points (x, y um) |" "|---|---|"
foreach l [split $rep \n] {
    if {[regexp {^pin_access_(\S+)\s+(\d+) points (.*?)\s+(PASS|FAIL)$} $l -> p k pts r]} {
        lappend out "| $p | $k: $pts |"
    }
}
lappend out "" "A point counts where a 0.34 um-pitch routing track crosses a 0.46 um site track and an mcon\
    there lies wholly on the pin." ""
# DOCS_OUT: the folder written (docs/cells; docs/check_datasheets writes build/docs/cells to compare)
set dir [expr {[info exists env(DOCS_OUT)] ? $env(DOCS_OUT) : "docs/cells"}]
set fh [open $dir/$cell.md w]; puts $fh [join $out \n]; close $fh
