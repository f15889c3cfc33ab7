# libaudit_liberty.tcl: a small Liberty reader for audit/libaudit (its own: no code from char/).
# A group is a dict: type, args (list), attrs (list of {name value span}: a simple attribute's value is
# its text without quotes; a complex attribute's value is the list of its arguments), groups (list),
# span {first last} (character offsets in the text it was read from). Comments are skipped, except
# that a group keeps the text of the comments directly inside it (comment).
#   lib_text FILE                 the file's text
#   lib_header TEXT               dict: comment (the file's first comment), attrs (the library's simple
#                                 attributes before its first cell)
#   lib_cell_names TEXT           the cells, in file order
#   lib_cell TEXT CELL            the cell's group (parsed), or "" when the file has no such cell
#   lib_attr G NAME ?DEFAULT?     first attribute NAME of group G
#   lib_children G TYPE           the child groups of TYPE
#   lib_table G                   dict: index_1, index_2 (lists of numbers), values (rows of numbers),
#                                 spans (rows of {first last}: each number's place in the text)
#   lib_expr_tcl EXPR             a Liberty boolean expression (! & | ^ ( ), 0, 1, juxtaposition = and)
#                                 as a Tcl expression over the array v(PIN)

proc lib_text {file} { set fh [open $file]; set t [read $fh]; close $fh; return $t }

# tokens of TEXT from FIRST to LAST: {kind text first last}; kind: s (string), w (word), p (punctuation),
# c (comment)
proc lib_tokens {text first last} {
    set re {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\\\n|[A-Za-z0-9_.+\-!&|^'\[\]]+|[{}();:,]}
    set toks {}
    foreach span [regexp -all -indices -inline -start $first -- $re [string range $text 0 $last]] {
        lassign $span a b
        set s [string index $text $a]
        if {$s eq "/"} { set k c } elseif {$s eq "\""} { set k s } elseif {$s eq "\\"} { continue } \
        elseif {[string first $s "{}();:,"] >= 0} { set k p } else { set k w }
        lappend toks [list $k [string range $text $a $b] $a $b]
    }
    return $toks
}

# parse the group whose name token is toks[i]; returns {group next_i}
proc lib_parse_group {toks i} {
    set type [lindex $toks $i 1]
    set first [lindex $toks $i 2]
    incr i                              ;# the opening parenthesis
    set args {}
    for {incr i} {[lindex $toks $i 1] ne ")"} {incr i} {
        set t [lindex $toks $i]
        if {[lindex $t 1] eq ","} continue
        lappend args [string trim [lindex $t 1] \"]
    }
    incr i                              ;# the opening brace
    set attrs {}; set groups {}; set comment ""
    incr i
    while {1} {
        set t [lindex $toks $i]
        lassign $t k s a b
        if {$k eq "c"} { append comment [string range $s 2 end-2] \n; incr i; continue }
        if {$s eq "\}"} { set last $b; incr i; break }
        if {$s eq ";"} { incr i; continue }
        set next [lindex $toks [expr {$i + 1}] 1]
        if {$next eq ":"} {
            # simple attribute: name : value ;
            set v [lindex $toks [expr {$i + 2}]]
            lappend attrs [list $s [string trim [lindex $v 1] \"] [lrange $v 2 3]]
            set i [expr {$i + 3}]
            continue
        }
        # name ( args ) followed by an opening brace (a group) or ";" (a complex attribute)
        set j [expr {$i + 2}]; set vals {}; set spans {}
        while {[lindex $toks $j 1] ne ")"} {
            set v [lindex $toks $j]
            if {[lindex $v 1] ne "," && [lindex $v 0] ne "c"} {
                lappend vals [string trim [lindex $v 1] \"]; lappend spans [lrange $v 2 3]
            }
            incr j
        }
        if {[lindex $toks [expr {$j + 1}] 1] eq "\{"} {
            lassign [lib_parse_group $toks $i] g i
            lappend groups $g
        } else {
            lappend attrs [list $s $vals $spans]
            set i [expr {$j + 1}]
        }
    }
    return [list [dict create type $type args $args attrs $attrs groups $groups span [list $first $last] \
        comment $comment] $i]
}

proc lib_header {text} {
    set comment ""
    regexp {^\s*/\*((?:[^*]|\*+[^*/])*)\*+/} $text -> comment
    set stop [lib_cell_start $text ""]
    if {$stop < 0} { set stop [string length $text] }
    set attrs {}
    foreach {- n v} [regexp -all -inline -line {^\s*([A-Za-z_0-9]+)\s*:\s*"?([^";]*)"?\s*;} [string range $text 0 $stop]] {
        if {![dict exists $attrs $n]} { dict set attrs $n $v }
    }
    return [dict create comment $comment attrs $attrs]
}

# offset of `cell ("CELL")` (any cell when CELL is ""), -1 if none
proc lib_cell_start {text cell} {
    set re [expr {$cell eq "" ? {\mcell\s*\(\s*"?[^")]+"?\s*\)\s*\{} : "\\mcell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\\{"}]
    if {![regexp -indices -- $re $text m]} { return -1 }
    return [lindex $m 0]
}

proc lib_cell_names {text} {
    set names {}
    foreach {- n} [regexp -all -inline {\mcell\s*\(\s*"?([^")]+)"?\s*\)\s*\{} $text] { lappend names $n }
    return $names
}

proc lib_cell {text cell} {
    set a [lib_cell_start $text $cell]
    if {$a < 0} { return "" }
    # the cell's closing brace: count braces outside comments and strings
    set depth 0
    foreach t [lib_tokens $text $a [string length $text]] {
        set s [lindex $t 1]
        if {$s eq "\{"} { incr depth } elseif {$s eq "\}"} { if {[incr depth -1] == 0} { set b [lindex $t 3]; break } }
    }
    return [lindex [lib_parse_group [lib_tokens $text $a $b] 0] 0]
}

proc lib_attr {g name {default ""}} {
    foreach a [dict get $g attrs] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    return $default
}
proc lib_attr_span {g name} {
    foreach a [dict get $g attrs] { if {[lindex $a 0] eq $name} { return [lindex $a 2] } }
    return ""
}
proc lib_children {g type} {
    set out {}
    foreach c [dict get $g groups] { if {[dict get $c type] eq $type} { lappend out $c } }
    return $out
}

# numbers of a comma-separated string argument, with their offsets (the string's span starts at its quote)
proc lib_numbers {s span} {
    set nums {}; set spans {}
    set base [expr {[lindex $span 0] + 1}]
    foreach m [regexp -all -indices -inline {[-+0-9.eE]+} [string trim $s \"]] {
        lappend nums [string range [string trim $s \"] {*}$m]
        lappend spans [list [expr {$base + [lindex $m 0]}] [expr {$base + [lindex $m 1]}]]
    }
    return [list $nums $spans]
}

# the library's table templates (lu_table_template, power_lut_template): name -> dict index_1 index_2
proc lib_templates {text} {
    set stop [lib_cell_start $text ""]
    if {$stop < 0} { set stop [string length $text] }
    set toks [lib_tokens $text 0 $stop]
    set out [dict create]
    for {set i 0} {$i < [llength $toks]} {incr i} {
        if {[lindex $toks $i 1] in {lu_table_template power_lut_template} && [lindex $toks [expr {$i + 1}] 1] eq "("} {
            lassign [lib_parse_group $toks $i] g i
            incr i -1
            set ix [dict create index_1 {} index_2 {}]
            foreach a [dict get $g attrs] {
                lassign $a n vals sps
                if {$n in {index_1 index_2}} { dict set ix $n [lindex [lib_numbers [lindex $vals 0] [lindex $sps 0]] 0] }
            }
            dict set out [lindex [dict get $g args] 0] $ix
        }
    }
    return $out
}

# a table group: its values, with the indices it carries or else its template's (TEMPLATES from
# lib_templates)
proc lib_table {g {templates {}}} {
    set t [dict create index_1 {} index_2 {} values {} spans {}]
    set tpl [lindex [dict get $g args] 0]
    if {[dict exists $templates $tpl]} { set t [dict merge $t [dict get $templates $tpl]] }
    foreach a [dict get $g attrs] {
        lassign $a n vals sps
        switch -- $n {
            index_1 - index_2 { dict set t $n [lindex [lib_numbers [lindex $vals 0] [lindex $sps 0]] 0] }
            values {
                foreach v $vals sp $sps {
                    lassign [lib_numbers $v $sp] nums nsp
                    dict lappend t values $nums
                    dict lappend t spans $nsp
                }
            }
        }
    }
    return $t
}

# a Liberty boolean expression as a Tcl expression over v(PIN)
proc lib_expr_tcl {e} {
    set out ""; set prev ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^*+()]} $e] {
        set operand [regexp {^[A-Za-z_01(!]} $tok]
        # juxtaposition (a space between two operands) means "and"
        if {$operand && $prev in {id )}} { append out " && " }
        switch -regexp -- $tok {
            {^[A-Za-z_]} { append out "\$v($tok)"; set prev id }
            {^[01]$}     { append out $tok; set prev id }
            {^[&*]$}     { append out " && "; set prev op }
            {^[|+]$}     { append out " || "; set prev op }
            {^\^$}       { append out " ^ "; set prev op }
            {^!$}        { append out "!"; set prev op }
            {^\($}       { append out "("; set prev op }
            {^\)$}       { append out ")"; set prev ) }
        }
    }
    return $out
}
# value (0/1) of a Liberty expression in STATE (a dict pin -> 0/1)
proc lib_eval {e state} {
    # the translation is kept (the same expressions are evaluated for many states)
    if {![info exists ::lib_expr_cache($e)]} { set ::lib_expr_cache($e) "([lib_expr_tcl $e]) ? 1 : 0" }
    array set v $state
    return [expr $::lib_expr_cache($e)]
}
