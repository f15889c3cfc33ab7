# libtext.tcl: just enough Liberty reading for the checks (resim.tcl, damage.tcl): find a cell's group,
# its timing groups, their attributes and tables, by character offsets in the text. Sourced.

# offset of the "{" that opens the group whose header starts at or after `from`, and of its closing "}"
proc lib_block {text open} {
    set depth 0
    set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        set c [string index $text $i]
        if {$c eq "\x7b"} { incr depth } elseif {$c eq "\x7d"} { incr depth -1; if {$depth == 0} { return $i } }
    }
    error "unbalanced braces from offset $open"
}

# {start end} of cell CELL's group body
proc lib_cell {text cell} {
    set re [string cat {cell\s*\(\s*"?} [string map {. \\.} $cell] {"?\s*\)\s*\x7b}]
    if {![regexp -indices $re $text m]} { error "cell $cell not in the Liberty file" }
    set open [lindex $m 1]
    return [list $open [lib_block $text $open]]
}

# top-level groups named `kind` inside the range {a b}: list of {open close argument}
proc lib_groups {text range kind} {
    lassign $range a b
    set res {}
    set i [expr {$a + 1}]
    while {$i < $b} {
        if {![regexp -start $i -indices {[\x7b\x7d]} $text m]} break
        set at [lindex $m 0]
        if {$at >= $b || [string index $text $at] eq "\x7d"} break
        # the header before this opening brace
        set head [string range $text $i [expr {$at - 1}]]
        set close [lib_block $text $at]
        if {[regexp [string cat {(?:^|[;\s/\x7d])} $kind {\s*\(([^()]*)\)\s*$}] $head -> arg]} {
            lappend res [list $at $close [string trim [string trim $arg] \"]]
        }
        set i [expr {$close + 1}]
    }
    return $res
}

# simple attribute `name : value ;` directly inside a range (first match, comments skipped), quotes removed
proc lib_attr {text range name} {
    set body [regsub -all {/\*.*?\*/} [string range $text {*}$range] { }]
    if {[regexp [string cat {(?:^|[;\s\x7b])} $name {\s*:\s*"?([^";]*)"?\s*;}] $body -> v]} { return [string trim $v] }
    return ""
}

# the index_1 and index_2 of the library's template NAME (lu_table_template or power_lut_template)
proc lib_template {text name} {
    set re [string cat {(?:lu_table_template|power_lut_template)\s*\(\s*"?} [string map {. \\.} $name] {"?\s*\)\s*\x7b}]
    if {![regexp -indices $re $text m]} { error "no template $name" }
    set body [string range $text [lindex $m 1] [lib_block $text [lindex $m 1]]]
    set i1 ""; set i2 ""
    regexp {index_1\s*\(\s*"([^"]*)"} $body -> i1
    regexp {index_2\s*\(\s*"([^"]*)"} $body -> i2
    return [list $i1 $i2]
}

# the table `kind` inside a group range: dict index_1 index_2 values (rows) and the character
# ranges of every number in values (for damage.tcl); an index the table does not carry is its
# template's
proc lib_table {text range kind} {
    set g [lindex [lib_groups $text $range $kind] 0]
    if {$g eq ""} { error "no $kind table" }
    set tmpl [lindex $g 2]
    set g [lrange $g 0 1]
    set body [string range $text {*}$g]
    if {![regexp {index_1\s*\(\s*"([^"]*)"} $body -> i1]} { set i1 [lindex [lib_template $text $tmpl] 0] }
    if {![regexp {index_2\s*\(\s*"([^"]*)"} $body -> i2]} { set i2 [lindex [lib_template $text $tmpl] 1] }
    if {![regexp -indices {values\s*\(([^)]*)\)} $body -> vr]} { error "no values in $kind" }
    set base [expr {[lindex $g 0] + [lindex $vr 0]}]
    set vtext [string range $body {*}$vr]
    set rows {}; set spans {}
    foreach q [regexp -all -inline -indices {"[^"]*"} $vtext] {
        set row {}; set rsp {}
        set qs [string range $vtext {*}$q]
        foreach num [regexp -all -inline -indices {[-+0-9.eE]+} $qs] {
            lappend row [string range $qs {*}$num]
            lappend rsp [list [expr {$base + [lindex $q 0] + [lindex $num 0]}] [expr {$base + [lindex $q 0] + [lindex $num 1]}]]
        }
        lappend rows $row; lappend spans $rsp
    }
    proc splitnum {s} { lmap x [split $s ,] { string trim $x } }
    return [dict create index_1 [splitnum $i1] index_2 [splitnum $i2] values $rows spans $spans]
}
