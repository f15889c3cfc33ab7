# libfmt.tcl: Liberty-side helpers for the writer and the checks (not used by the bench, so that
# editing them does not invalidate the measurements). Sourced after common.tcl.

# Verilog/Tcl expression -> Liberty function string. Operators: ! ~ & && | || ^ ?: and parentheses;
# `c ? a : b` becomes (c&a) | (!c&b). A small recursive-descent parser (lowest precedence first).
proc liberty_function {e} {
    set ::LF_tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|&&|\|\||[!~&|^?:()]} $e]
    set ::LF_pos 0
    set r [LF_ternary]
    if {$::LF_pos != [llength $::LF_tok]} { error "function \"$e\": unexpected [lindex $::LF_tok $::LF_pos]" }
    return $r
}
proc LF_peek {} { lindex $::LF_tok $::LF_pos }
proc LF_next {} { set t [lindex $::LF_tok $::LF_pos]; incr ::LF_pos; return $t }
proc LF_ternary {} {
    set c [LF_or]
    if {[LF_peek] ne "?"} { return $c }
    LF_next
    set a [LF_ternary]
    if {[LF_next] ne ":"} { error "function: ? without :" }
    set b [LF_ternary]
    foreach v {c a b} { if {![regexp {^!?[A-Za-z_][A-Za-z0-9_]*$} [set $v]]} { set $v "([set $v])" } }
    return "($c&$a) | (!$c&$b)"
}
proc LF_or {} {
    set l [LF_xor]
    while {[LF_peek] in {| ||}} { LF_next; set l "$l | [LF_xor]" }
    return $l
}
proc LF_xor {} {
    set l [LF_and]
    while {[LF_peek] eq "^"} { LF_next; set l "$l ^ [LF_and]" }
    return $l
}
proc LF_and {} {
    set l [LF_unary]
    while {[LF_peek] in {& &&}} { LF_next; set l "$l&[LF_unary]" }
    return $l
}
proc LF_unary {} {
    set t [LF_next]
    if {$t in {! ~}} { return "![LF_unary]" }
    if {$t eq "("} {
        set r [LF_ternary]
        if {[LF_next] ne ")"} { error "function: missing )" }
        return "($r)"
    }
    if {![regexp {^[A-Za-z_]} $t]} { error "function: unexpected $t" }
    return $t
}

# bilinear interpolation in a table (rows: slew index, columns: load index), as STA does inside a table
proc interp2 {xs ys table x y} {
    set i [expr {[llength $xs] - 2}]
    for {set k 0} {$k < [llength $xs] - 1} {incr k} { if {$x <= [lindex $xs [expr {$k+1}]]} { set i $k; break } }
    set j [expr {[llength $ys] - 2}]
    for {set k 0} {$k < [llength $ys] - 1} {incr k} { if {$y <= [lindex $ys [expr {$k+1}]]} { set j $k; break } }
    set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i+1}]]
    set y0 [lindex $ys $j]; set y1 [lindex $ys [expr {$j+1}]]
    set u [expr {($x - $x0) / ($x1 - $x0)}]
    set v [expr {($y - $y0) / ($y1 - $y0)}]
    set q00 [lindex $table $i $j]; set q01 [lindex $table $i [expr {$j+1}]]
    set q10 [lindex $table [expr {$i+1}] $j]; set q11 [lindex $table [expr {$i+1}] [expr {$j+1}]]
    return [expr {(1-$u)*(1-$v)*$q00 + (1-$u)*$v*$q01 + $u*(1-$v)*$q10 + $u*$v*$q11}]
}
