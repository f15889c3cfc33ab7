# lvs_result.tcl LVS_OUT: judge a netgen LVS report (the text file `netgen lvs` writes) and say why.
# LVS passes only when netgen ends with "Circuits match uniquely", no cell has property errors and
# every device class has as many devices in the layout as in the schematic (circuit 1 = layout,
# circuit 2 = schematic, as verify/lvs and blocks/flow/lvs.tcl call netgen).
# Prints the value for a report line first (short: the report's value column is ~34 characters), e.g.
#   "4 devices match uniquely"   or   "MN2 W 0.615 (layout) vs 0.61 (CDL)"
# then one line per further finding (the caller indents them). Exit 0 on a pass, 1 on a fail.
# Used by verify/lvs (cells, lab graders) and blocks/flow/run_block (merged block): one parser.

# device class without the kit's prefix, e.g. pfet_01v8_hvt
proc short {class} { return [regsub {^sky130_fd_pr__} $class {}] }

# "class:instance" of a netgen device line -> {class instance}
proc split_dev {s} {
    set i [string last : $s]
    return [list [string range $s 0 [expr {$i - 1}]] [string range $s [expr {$i + 1}] end]]
}

# Walk the report. Fills the globals:
#   final     netgen's final result line (without "Final result: "), "" if netgen did not finish
#   props     property errors: {cell device text} (text: "W 0.615 (layout) vs 0.61 (CDL)" or netgen's own)
#   classes   device-class count mismatches: {cell class n_layout n_cdl}
#   unmatched devices netgen could not match, by side: {cell side class instance}
#   ndev      the device count of the last (top) cell compared
proc parse {lines} {
    global final props classes unmatched ndev
    set final ""; set props {}; set classes {}; set unmatched {}; set ndev ""
    set cell ""; set mode ""; set dev ""; set props_on 0
    foreach l $lines {
        if {[regexp {^Final result: (.*)$} $l -> f]} { if {$final eq ""} { set final [string trim $f] }; continue }
        if {$l eq "Subcircuit summary:"} { set mode summary; set head 1; continue }
        if {[string match "NET mismatches*" $l]} { set mode ""; continue }
        if {[string match "DEVICE mismatches*" $l]} { set mode devices; continue }
        # a property error block: "class1:inst1 vs. class2:inst2:", then one indented line a property
        if {[regexp {^(\S+) vs\. (\S+):$} $l -> d1 d2]} {
            set dev [lindex [split_dev $d2] 1]; set props_on 1; continue
        }
        if {$props_on && [regexp {^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)} $l -> p v1 v2]} {
            lappend props [list $cell $dev "[string toupper $p] $v1 (layout) vs $v2 (CDL)"]; continue
        }
        if {$props_on && [regexp {^\s+(\S.*)$} $l -> t]} { lappend props [list $cell $dev $t]; continue }
        set props_on 0
        set bar [string first | $l]
        if {$mode eq "summary" && $bar >= 0} {
            set left [string trim [string range $l 0 [expr {$bar - 1}]]]
            set right [string trim [regsub {\*\*Mismatch.*$} [string range $l [expr {$bar + 1}] end] {}]]
            if {$head} {
                # "Circuit 1: cell |Circuit 2: cell": the cell this summary is of
                regexp {^Circuit 2: (\S+)} $right -> cell; set head 0; set n1 {}; set n2 {}
                continue
            }
            if {[regexp {^Number of devices: (\d+)} $left -> ndev]} {
                # end of the class rows: compare the counts of every class
                foreach c [lsort -unique [concat [dict keys $n1] [dict keys $n2]]] {
                    set a [expr {[dict exists $n1 $c] ? [dict get $n1 $c] : 0}]
                    set b [expr {[dict exists $n2 $c] ? [dict get $n2 $c] : 0}]
                    if {$a != $b} { lappend classes [list $cell $c $a $b] }
                }
                set mode ""; continue
            }
            # "class (n)", or "class (n->m)" when netgen merged parallel devices: m counts
            if {[regexp {^(\S+) \((?:\d+->)?(\d+)\)$} $left -> c n]} { dict incr n1 $c $n }
            if {[regexp {^(\S+) \((?:\d+->)?(\d+)\)$} $right -> c n]} { dict incr n2 $c $n }
            continue
        }
        if {$mode eq "devices" && $bar >= 0} {
            set sides [list [string range $l 0 [expr {$bar - 1}]] [string range $l [expr {$bar + 1}] end]]
            foreach s $sides side {layout CDL} {
                if {[regexp {^\s*Instance: (\S+)} $s -> d]} { lappend unmatched [list $cell $side {*}[split_dev $d]] }
            }
        }
    }
}

# "cell " before a finding of a cell other than the top one (a block: the cell holding the device)
proc where {cell top} { return [expr {$cell eq $top || $cell eq "" ? "" : "$cell "}] }

set fn [lindex $argv 0]
if {[catch {open $fn} fh]} { puts "no netgen report"; exit 1 }
set lines [split [read $fh] \n]; close $fh
parse $lines
# the top cell is the one compared last
set top ""
foreach l $lines { if {[regexp {^Circuit 1: \S+\s+\|Circuit 2: (\S+)} $l -> c]} { set top $c } }

set out {}
foreach c $classes {
    lassign $c cell class a b
    lappend out "[where $cell $top][short $class]: $a (layout) vs $b (CDL)"
}
if {[llength $classes]} {
    # one device on each side unmatched, of different classes: name it by its CDL name
    set lay [lsearch -all -inline -index 1 $unmatched layout]
    set sch [lsearch -all -inline -index 1 $unmatched CDL]
    if {[llength $lay] == 1 && [llength $sch] == 1 && [lindex $lay 0 2] ne [lindex $sch 0 2]} {
        lassign [lindex $sch 0] cell - class inst
        set out [linsert $out 0 "[where $cell $top]$inst is [short [lindex $lay 0 2]], CDL [short $class]"]
    } else {
        foreach u $unmatched { lassign $u cell side class inst; lappend out "unmatched: $side [where $cell $top]$inst ([short $class])" }
    }
}
foreach p $props { lassign $p cell dev text; lappend out "[where $cell $top]$dev $text" }
if {$final eq ""} {
    set out [linsert $out 0 "netgen did not finish"]
} elseif {![string match "Circuits match uniquely*" $final]} {
    # netgen's own verdict first unless a class mismatch says more
    set v [string tolower [string index $final 0]][string trimright [string range $final 1 end] .]
    set out [expr {[llength $classes] ? [linsert $out 1 $v] : [linsert $out 0 $v]}]
} elseif {![llength $out] && [lsearch -glob $lines "*roperty errors*"] >= 0} {
    set out [list "property errors (see lvs.out)"]
}
if {![llength $out]} { puts "$ndev devices match uniquely"; exit 0 }
# the first finding is the value; at most 8 more lines, then a count
puts [join [lrange $out 0 8] \n]
if {[llength $out] > 9} { puts "... [expr {[llength $out] - 9}] more (lvs.out)" }
exit 1
