# lef_antenna.tcl: the LEF's antenna figures against Magic's own (run with tclsh, from views/lef_antenna).
#
#   tclsh views/lef_antenna.tcl LEF MAGICDIR TABLE CELL...
#
# MAGICDIR holds <cell>.lef for every CELL, written by Magic's `lef write -hide` after `extract do
# antenna` (its own net search over the layout: the figures the kit's LEF carries). For every CELL:
#   - the LEF has its MACRO, with the same pins as Magic's;
#   - every ANTENNAGATEAREA / ANTENNADIFFAREA Magic writes for a pin is in the LEF, once, and within
#     TOL_PCT of Magic's value; the LEF has none that Magic has not (power pins have none);
#   - every output pin has ANTENNADIFFAREA and every input pin ANTENNAGATEAREA, whatever Magic says;
#     the one exception is an input whose net Magic finds no gate on (a transmission-gate data input):
#     it must have ANTENNADIFFAREA instead.
# Reads both LEFs itself (no code of the writer, views/lef.tcl and mag.tcl). TABLE gets one line a figure
# (cell pin statement ours magic ratio). Prints one line "lef_antenna  <detail>  PASS|FAIL" (worst
# ratio, and where) and the first problems; exit 1 on FAIL.

# 1 %: the catalogue's fault is one tenth off; Magic prints float32 with six decimals (0.0002 % on
# the smallest figure here), our figures are exact: anything past 1 % is a wrong area, not rounding
set TOL_PCT 1.0
set KINDS {ANTENNAGATEAREA ANTENNADIFFAREA}

lassign $argv lef magicdir table
set cells [lrange $argv 3 end]
set problems {}
proc bad {msg} { lappend ::problems $msg }

# LEF -> dict macro -> pin -> {dir D use U ANTENNAGATEAREA {v...} ANTENNADIFFAREA {v...}}
proc read_lef {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set d [dict create]
    set macro ""; set pin ""
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        switch -- [lindex $w 0] {
            MACRO { set macro [lindex $w 1]; set pin ""; dict set d $macro [dict create] }
            PIN {
                if {$macro eq ""} continue
                set pin [lindex $w 1]
                dict set d $macro $pin [dict create dir "" use "" ANTENNAGATEAREA {} ANTENNADIFFAREA {}]
            }
            OBS { set pin "" }
            END { if {[lindex $w 1] eq $pin} { set pin "" } elseif {[lindex $w 1] eq $macro} { set macro ""; set pin "" } }
            DIRECTION { if {$pin ne ""} { dict set d $macro $pin dir [lindex $w 1] } }
            USE { if {$pin ne ""} { dict set d $macro $pin use [lindex $w 1] } }
            ANTENNAGATEAREA - ANTENNADIFFAREA {
                set k [lindex $w 0]; set v [lindex $w 1]
                if {$pin eq ""} { bad "$file: $k outside a PIN"; continue }
                if {![string is double -strict $v] || $v <= 0 || [lindex $w 2] ne ";" || [llength $w] != 3} {
                    bad "$macro $pin: '$line' is not \"$k <area> ;\""; continue
                }
                dict with d $macro $pin { lappend $k $v }
            }
        }
    }
    return $d
}

set ours [read_lef $lef]
set fh [open $table w]
puts $fh [format "%-22s %-6s %-16s %10s %10s %8s" cell pin statement ours magic ratio]
set worst 0.0; set where "none"; set nfig 0; set npin 0
foreach cell $cells {
    if {![dict exists $ours $cell]} { bad "$cell: no MACRO in $lef"; continue }
    set mf [file join $magicdir $cell.lef]
    if {![file exists $mf]} { bad "$cell: Magic wrote no $cell.lef"; continue }
    set mg [read_lef $mf]
    if {![dict exists $mg $cell]} { bad "$cell: no MACRO $cell in Magic's $cell.lef"; continue }
    set mp [dict get $mg $cell]; set op [dict get $ours $cell]
    foreach pin [lsort -unique [concat [dict keys $mp] [dict keys $op]]] {
        if {![dict exists $op $pin]} { bad "$cell $pin: Magic's pin is not in the LEF"; continue }
        if {![dict exists $mp $pin]} { bad "$cell $pin: not a pin in Magic's LEF"; continue }
        incr npin
        set dir [dict get $op $pin dir]
        # the statement each direction must carry (an input without a gate on its net: diffusion)
        set need ""
        if {[dict get $op $pin use] eq "SIGNAL" && $dir in {INPUT OUTPUT}} {
            set need [dict get {INPUT ANTENNAGATEAREA OUTPUT ANTENNADIFFAREA} $dir]
        }
        if {$dir eq "INPUT" && ![llength [dict get $mp $pin ANTENNAGATEAREA]] && [llength [dict get $mp $pin ANTENNADIFFAREA]]} {
            set need ANTENNADIFFAREA
        }
        foreach k $KINDS {
            set o [dict get $op $pin $k]; set m [dict get $mp $pin $k]
            if {[llength $o] > 1} { bad "$cell $pin: $k written [llength $o] times" }
            if {[llength $m] > 1} { bad "$cell $pin: Magic wrote $k [llength $m] times" }
            set o [lindex $o 0]; set m [lindex $m 0]
            if {$k eq $need && $o eq ""} { bad "$cell $pin: $dir pin without $k" }
            if {$o eq "" && $m eq ""} continue
            if {$m eq ""} { bad "$cell $pin: $k $o, Magic has none"; puts $fh [format "%-22s %-6s %-16s %10s %10s %8s" $cell $pin $k $o - -]; continue }
            if {$o eq ""} { bad "$cell $pin: no $k, Magic's is $m"; puts $fh [format "%-22s %-6s %-16s %10s %10s %8s" $cell $pin $k - $m -]; continue }
            incr nfig
            set r [expr {double($o) / $m}]
            puts $fh [format "%-22s %-6s %-16s %10s %10s %8.5f" $cell $pin $k $o $m $r]
            if {abs($r - 1) >= $worst} { set worst [expr {abs($r - 1)}]; set where "$cell $pin [string range $k 7 10] [format %.5f $r]" }
            if {abs($r - 1) * 100 > $TOL_PCT} { bad "$cell $pin: $k $o vs Magic's $m (ratio [format %.5f $r], limit $TOL_PCT %)" }
        }
    }
}
close $fh
set ok [expr {[llength $problems] == 0 && $nfig > 0}]
puts [format "%-22s %-44s %s" lef_antenna "[llength $cells] cells, $nfig figures = Magic's, worst [format %.3f [expr {100 * $worst}]] % ($where), [llength $problems] problems" [expr {$ok ? "PASS" : "FAIL"}]]
foreach p [lrange $problems 0 9] { puts "    $p" }
exit [expr {!$ok}]
