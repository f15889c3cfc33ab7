# datasheet.tcl CELL: write docs/cells/CELL.md (or $DOCS_OUT/CELL.md), the cell's one-page datasheet (run with tclsh from the top).
# Reads cells/CELL/CELL.meta, build/cells/CELL/{report.txt,sim_tt.txt,sim_ss.txt} (from verify/check_cell),
# the kit cell's bench results build/kit/<kitcell>/sim_*.txt (from compare/kit_sim) and, when present,
# lib/delab130__*.lib and the kit's Liberty for delay and energy against load, and the catalogue's verdicts
# on the cell's targets (build/docs/targets_verdicts.txt: compare/targets.tcl --verdicts, written by
# docs/make_datasheets). Writes CELL.md and CELL.svg (the plot, docs/plot.tcl); the picture CELL.png is
# rendered by docs/render.py.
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
lappend out "!\[layout\]($cell.png)" "" "The layout in the kit's colours and fills (its KLayout layer properties), 70 pixels a um:\
    pin names at their labels, the cell boundary in white, the two rows (ROW 1 below the shared VPWR rail at\
    y = 2.72 um, ROW 2 above it, mirrored) bracketed on the right." ""
set plotat [llength $out]   ;# the targets and the plot go here, once the Liberty is read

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
source docs/plot.tcl
set LIBS {tt {delab130__tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80} ss {delab130__ss_100C_1v60 sky130_fd_sc_hd__ss_100C_1v60}
          ff {delab130__ff_n40C_1v95 sky130_fd_sc_hd__ff_n40C_1v95}}
set SLEW 0.1224745   ;# ns: the middle input transition index of our tables
# linear interpolation over an index (only inside the range: the callers never read past an index's end)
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
# the table's entry: worst_delay in ps, or "-" where a table of the row ends below the load (another
# drive, or the kit's cell, whose index stops short of ours: never extrapolated)
proc table_delay {arcs s l} {
    foreach a $arcs { foreach k {rise fall} {
        if {[dict get $a $k] ne "" && [lindex [dict get [dict get $a $k] load] end] < $l * (1 - 1e-9)} { return - }
    } }
    return [format %.0f [expr {1000 * [worst_delay $arcs $s $l]}]]
}
# some cells' groups out of a big Liberty file, parsed alone (the kit's files are 13 MB); "" if none is there
proc lib_one {file cellnames} {
    set fh [open $file]; set t [read $fh]; close $fh
    set ob [format %c 123]; set cb [format %c 125]   ;# the braces, kept out of this script's own parsing
    set groups ""
    foreach cellname $cellnames {
        set i [string first "cell (\"$cellname\")" $t]
        if {$i < 0} { set i [string first "cell(\"$cellname\")" $t] }
        if {$i < 0} continue
        set depth 0; set j [string first $ob $t $i]
        for {set k $j} {$k < [string length $t]} {incr k} {
            set ch [string index $t $k]
            if {$ch eq $ob} { incr depth } elseif {$ch eq $cb} { incr depth -1; if {!$depth} break }
        }
        append groups [string range $t $i $k] \n
    }
    if {$groups eq ""} { return "" }
    set head [string range $t 0 [expr {[string first "cell (" $t] - 1}]]
    set tmp [file join build docs [lindex $cellnames 0].[pid].lib]
    file mkdir [file dirname $tmp]
    set fh [open $tmp w]; puts $fh "$head$groups$cb"; close $fh
    set tree [lib::read $tmp]
    file delete $tmp
    return $tree
}
# worst (over output groups) energy per output edge at slew s and load l as STA counts it, pJ: the mean of
# a group's rise and fall internal energy (both Liberty files take 1/2 C VDD^2 out of each edge) plus the
# 1/2 l vdd^2 an edge moves on the load
proc worst_energy {groups s l vdd} {
    set w ""
    foreach g $groups {
        if {[dict get $g rise] eq "" || [dict get $g fall] eq ""} continue
        set e [expr {([interp2 [dict get $g rise] $s $l] + [interp2 [dict get $g fall] $s $l]) / 2}]
        if {$w eq "" || $e > $w} { set w $e }
    }
    return [expr {($w eq "" ? 0 : $w) + 0.5 * $l * $vdd * $vdd}]
}
# the load points of a plotted curve: the load index (pF) of the table that ends first, so that no
# arc is read beyond its own index
proc plot_loads {arcs} {
    set best ""
    foreach a $arcs { foreach k {rise fall} {
        if {[dict get $a $k] eq ""} continue
        set ix [dict get [dict get $a $k] load]
        if {$best eq "" || [lindex $ix end] < [lindex $best end]} { set best $ix }
    } }
    return $best
}
# one curve of the plot: {load_fF worst_delay_ps energy_fJ} at each load point of the cells' arcs, or at
# the loads AT (pF) up to the end of their index (the kit's curve at our points: compared load by load)
proc curve {tree cells s {at ""}} {
    set arcs {}; set ens {}
    foreach c $cells { lappend arcs {*}[lib::arcs $tree $c]; lappend ens {*}[lib::energies $tree $c] }
    set vdd [lib::attr $tree nom_voltage]
    set ix [plot_loads $arcs]
    if {$at ne ""} { set ix [lmap l $at { expr {$l <= [lindex $ix end] * (1 + 1e-9) ? $l : [continue]} }] }
    return [lmap l $ix { list [expr {$l * 1000}] [expr {1000 * [worst_delay $arcs $s $l]}] [expr {1000 * [worst_energy $ens $s $l $vdd]}] }]
}
# the catalogue's reference and its verdicts on the cell's targets (compare/targets.tcl --verdicts)
set vf build/docs/targets_verdicts.txt
if {![file readable $vf]} { puts stderr "datasheet.tcl: no $vf (docs/make_datasheets writes it)"; exit 1 }
set V [dict create]
foreach l [split [readfile $vf] \n] { if {[lindex $l 0] eq $cell} { dict set V [lindex $l 1] [lrange $l 2 end] } }
set ref [expr {[dict exists $V ref] ? [lindex [dict get $V ref] 0] : "-"}]
set refcells [expr {$ref eq "-" ? {} : [split $ref +]}]
set short [string map {sky130_fd_sc_hd__ ""} $ref]
set series {}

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
        # the load index of the cell's table that ends first (as the plot): no output is read past its own
        set loads [plot_loads $myarcs]
        lappend out "| $corner | [join [lmap l $loads { format "%.1f fF" [expr {$l * 1000}] }] " | "] | leakage (nW) | max pin cap (fF) |" \
            "|---[string repeat "|---" [llength $loads]]|---|---|"
        set rows $drives
        if {$kit ni {"" none}} { lappend rows $kit }
        # the kit's cells this page reads (the nearest cell, the catalogue's reference), in one pass
        set kittree [lib_one $HDLIB/$kitlib.lib [lsort -unique [concat [expr {$kit in {"" none} ? {} : $kit}] $refcells]]]
        set pts [curve $tree $cell $SLEW]
        lappend series [dict create corner $corner who ours points $pts]
        if {[llength $refcells]} {
            if {[catch {curve $kittree $refcells $SLEW [lmap p $pts { expr {[lindex $p 0] / 1000} }]} pts]} { puts stderr "datasheet.tcl: $ref at $corner: $pts"; exit 1 }
            lappend series [dict create corner $corner who kit points $pts]
        }
        foreach c $rows {
            if {$c eq $kit} {
                set t $kittree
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
            lappend out "| $name | [join [lmap l $loads { table_delay $arcs $SLEW $l }] " | "] | [format %.3f $leak] | [format %.2f [expr {$pc * 1000}]] |"
        }
        lappend out ""
    }
    lappend out "Kit leakage is the kit Liberty's own (its units: nW). Our tables come from the R+C extraction,\
        which over-counts capacitance, so they are pessimistic beside the kit's. The kit's leakage figures come\
        from its own characterization and do not follow the installed models: on these models the kit's\
        inv_1 schematic (input low) leaks 3.5 pW at tt 25 C and 7.1 pW at ss 100 C, where the kit\
        Liberty states about a thousandfold rise." ""
}

# the catalogue's targets, their verdicts and the plot, under the layout
if {[llength $series]} {
    set head [list "$cell: the catalogue's targets[expr {$ref eq "-" ? " (no kit reference)" : ", against the kit's $short"}]"]
    set tl {}; set rows {}
    foreach {k what unit} {area "area (LEF SIZE)" " um2" edp_tt "EDP over the kit's, tt" "" edp_ss "EDP over the kit's, ss" ""} {
        if {![dict exists $V $k]} continue
        lassign [dict get $V $k] m lim ok
        lappend tl "$what: $m$unit, at most $lim$unit: $ok"
        lappend rows "| $what | $lim$unit | $m$unit | $ok |"
    }
    if {[dict exists $V missing]} { lappend tl "not judged, no [dict get $V missing]" }
    if {![llength $tl]} { lappend tl "not in the catalogue: no targets" }
    lappend head {*}$tl
    set svg [svg_plot $head [list "worst delay" ps "energy per output edge" fJ] $series \
        [list "$cell, our Liberty" [expr {$ref eq "-" ? "" : "the kit's $short, its own Liberty[expr {[llength $refcells] > 1 ? ", worst of the set" : ""}]"}]]]
    set fh [open [file join [expr {[info exists env(DOCS_OUT)] ? $env(DOCS_OUT) : "docs/cells"}] $cell.svg] w]
    puts -nonewline $fh $svg; close $fh
    set sec [list "## Against the kit" "" "The catalogue's targets[expr {$ref eq "-" ? "" : " against $ref"}], judged by compare/targets.tcl on the\
        project's bench (EDP: worst delay x energy per toggle, ours over the kit's):" ""]
    if {[llength $rows]} {
        lappend sec "| target | at most | measured | verdict |" "|---|---|---|---|" {*}$rows ""
    } else { lappend sec [lindex $tl 0] "" }
    lappend sec "!\[worst delay and energy against load at tt, ss and ff, ours and the kit's\]($cell.svg)" "" \
        "From the Liberty files at input transition $SLEW ns: the worst cell delay over all arcs (rise and\
        fall), and the energy per output edge as STA counts it (the worst output group's mean of rise and\
        fall internal energy, plus 1/2 C VDD^2 of the load). Ours counts in the energy its input drivers\
        deliver into the pins (char/write_lib.tcl); the kit's does not. Our curve at our load index points (of\
        the output whose index ends first), the kit's at the same loads within its own index[expr {[llength $refcells] > 1 ? "; the kit set's curve the worst of its cells" : ""}]." ""
    set out [linsert $out $plotat {*}$sec]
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
