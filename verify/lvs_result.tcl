# lvs_result.tcl ?-pins? LVS_OUT: judge a netgen LVS report (the text file `netgen lvs` writes) and say why.
# LVS passes only when netgen ends with "Circuits match uniquely", no cell has property errors and
# every device class has as many devices in the layout as in the schematic (circuit 1 = layout,
# circuit 2 = schematic, as verify/lvs and blocks/flow/lvs.tcl call netgen).
# -pins (cell LVS, verify/lvs): also every pin of the top cell pairs with the pin of its own name in
# netgen's pin table; a pin paired with another name, or with none, fails. netgen can pair the pins of
# a circuit symmetric in two inputs either way round; a cell's pins are its interface.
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

# One column of a netgen table row. netgen prints each column with snprintf into 42 characters: a
# longer text is cut, so the " **Mismatch**" after a count often ends early ("**Mis", "**Mismatc") and a
# long class name can cut the count itself.
# The count of a class row: "class (n)" or "class (n->m)" (netgen merged n parallel devices into m
# elements; m is the count netgen compares). Returns {class m}, {} for "(no matching element)", or
# {cut TEXT CLASS} when the row is not one of those (a count cut off, or a form this parser does not
# know; CLASS "" when the name is cut too).
proc class_col {s} {
    set s [string trim $s]
    if {$s eq "(no matching element)"} { return {} }
    if {[regexp {^(\S+) \((?:\d+->)?(\d+)\)(.*)$} $s -> c n rest]} {
        if {[marker_or_none $rest]} { return [list $c $n] }
    }
    set c ""; regexp {^(\S+) \(} $s -> c
    return [list cut $s $c]
}
# what follows a name or count is nothing, netgen's " **Mismatch**", or the start of it (cut)
proc marker_or_none {rest} {
    set rest [string trim $rest]
    return [expr {$rest eq "" || [string first $rest **Mismatch**] == 0}]
}
# One column of a pin table row: {pin NAME} (the name without the marker), {pin ""} when netgen names
# no pin there ("(no matching pin)", "(no pin, node is X)"), {cut TEXT} when it cannot be read.
proc pin_col {s} {
    set s [string trim $s]
    if {[string match "(no *" $s]} { return [list pin ""] }
    if {[regexp {^(\S+)(.*)$} $s -> p rest] && [marker_or_none $rest]} { return [list pin $p] }
    return [list cut $s]
}

# Walk the report. Fills the globals:
#   final     netgen's final result line (without "Final result: "), "" if netgen did not finish
#   props     property errors: {cell device text} (text: "W 0.615 (layout) vs 0.61 (CDL)" or netgen's own)
#   classes   device-class count mismatches: {cell class n_layout n_cdl}
#   unmatched devices netgen could not match, by side: {cell side class instance}
#   ndev      the device count of the last (top) cell compared
#   cut       table rows whose count or pin name netgen's column cut off: {cell text}
#   pins      each cell's pin table: cell -> list of {layout_pin cdl_pin} ("" for no pin)
proc parse {lines} {
    global final props classes unmatched ndev cut pins
    set final ""; set props {}; set classes {}; set unmatched {}; set ndev ""; set cut {}; set pins {}
    set cell ""; set mode ""; set dev ""; set props_on 0
    foreach l $lines {
        if {[regexp {^Final result: (.*)$} $l -> f]} { if {$final eq ""} { set final [string trim $f] }; continue }
        if {$l eq "Subcircuit summary:"} { set mode summary; set head 1; continue }
        if {$l eq "Subcircuit pins:"} { set mode pins; set head 1; continue }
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
            set left [string range $l 0 [expr {$bar - 1}]]
            set right [string range $l [expr {$bar + 1}] end]
            if {$head} {
                # "Circuit 1: cell |Circuit 2: cell": the cell this summary is of
                regexp {^Circuit 2: (\S+)} $right -> cell; set head 0; set n1 {}; set n2 {}; set uncut {}
                continue
            }
            if {[regexp {^Number of devices: (\d+)} $left -> ndev]} {
                # end of the class rows: compare the counts of every class
                foreach c [lsort -unique [concat [dict keys $n1] [dict keys $n2]]] {
                    # a class whose count was cut on one side is not compared (a finding of its own)
                    if {$c in $uncut} continue
                    set a [expr {[dict exists $n1 $c] ? [dict get $n1 $c] : 0}]
                    set b [expr {[dict exists $n2 $c] ? [dict get $n2 $c] : 0}]
                    if {$a != $b} { lappend classes [list $cell $c $a $b] }
                }
                set mode ""; continue
            }
            if {[regexp {^-+$} $left]} continue
            foreach col [list $left $right] n {n1 n2} {
                set r [class_col $col]
                if {[lindex $r 0] eq "cut"} { lappend cut [list $cell [lindex $r 1]]; lappend uncut [lindex $r 2] } \
                elseif {[llength $r]} { dict incr $n {*}$r }
            }
            continue
        }
        if {$mode eq "pins" && $bar >= 0} {
            set left [string range $l 0 [expr {$bar - 1}]]
            set right [string range $l [expr {$bar + 1}] end]
            if {$head} { regexp {^Circuit 2: (\S+)} $right -> pcell; set head 0; dict set pins $pcell {}; continue }
            if {[regexp {^-+$} $left]} continue
            set pair {}
            foreach col [list $left $right] {
                set p [pin_col $col]
                if {[lindex $p 0] eq "cut"} { lappend cut [list $pcell [lindex $p 1]] }
                lappend pair [lindex $p 1]
            }
            dict lappend pins $pcell $pair
            continue
        }
        # a line of dashes alone (no bar) closes a pin table
        if {$mode eq "pins" && [regexp {^-+$} $l]} { set mode ""; continue }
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

set pincheck [expr {[lindex $argv 0] eq "-pins"}]
set fn [lindex $argv end]
if {[catch {open $fn} fh]} { puts "no netgen report"; exit 1 }
set lines [split [read $fh] \n]; close $fh
parse $lines
# the top cell is the one compared last
set top ""
foreach l $lines { if {[regexp {^Circuit 1: \S+\s+\|Circuit 2: (\S+)} $l -> c]} { set top $c } }

# every pin of the top cell paired with the pin of its own name ({layout cdl}, "" for none)
proc pin_findings {top} {
    global pins
    if {![dict exists $pins $top]} { return [list "no pin table of $top in lvs.out"] }
    set f {}
    foreach pair [dict get $pins $top] {
        lassign $pair a b
        if {$a eq $b} continue
        if {$a eq ""} { lappend f "pin $b (CDL): no layout pin" } \
        elseif {$b eq ""} { lappend f "pin $a (layout): not in the CDL" } \
        else { lappend f "pin $a (layout) pairs with $b (CDL)" }
    }
    return $f
}

set out {}
# a row netgen cut before its count or name is not read. After a unique match netgen has paired every
# device with one of its class, so the counts are equal; otherwise the row is a finding of its own
if {![string match "Circuits match uniquely*" $final]} {
    foreach c $cut { lassign $c cell text; lappend out "[where $cell $top]row cut in lvs.out: $text" }
}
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
if {$pincheck} { lappend out {*}[pin_findings $top] }
set ours [llength $out]
foreach p $props { lassign $p cell dev text; lappend out "[where $cell $top]$dev $text" }
if {$final eq ""} {
    set out [linsert $out 0 "netgen did not finish"]
} elseif {![string match "Circuits match uniquely*" $final]} {
    # netgen's own verdict first unless a finding of ours says more
    set v [string tolower [string index $final 0]][string trimright [string range $final 1 end] .]
    set out [expr {$ours ? [linsert $out 1 $v] : [linsert $out 0 $v]}]
} elseif {![llength $out] && [lsearch -glob $lines "*roperty errors*"] >= 0} {
    set out [list "property errors (see lvs.out)"]
}
if {![llength $out]} { puts "$ndev devices match uniquely"; exit 0 }
# the first finding is the value; at most 8 more lines, then a count
puts [join [lrange $out 0 8] \n]
if {[llength $out] > 9} { puts "... [expr {[llength $out] - 9}] more (lvs.out)" }
exit 1
