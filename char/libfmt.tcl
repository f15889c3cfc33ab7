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

# ---- measurement files (char.tcl's records), for the writer and the checks ----
# D: head (the header record), arcs (dicts), static (records), probes (dicts), points (dict
# "arc,edge,slew,column" -> record dict), pincaps (dicts), runtime
proc read_data {file} {
    set D [dict create arcs {} static {} probes {} points [dict create] pincaps {}]
    foreach line [split [string trim [read_data_text $file]] \n] {
        switch [lindex $line 0] {
            cell { dict set D head $line }
            arc { dict lappend D arcs [dict create arc [lindex $line 1] {*}[lrange $line 2 end]] }
            static { dict lappend D static $line }
            probe { dict lappend D probes [dict create batch [lindex $line 1] {*}[lrange $line 2 end]] }
            point {
                set r [lrange $line 2 end]
                dict set D points [lindex $line 1],[dict get $r edge],[dict get $r slew],[dict get $r li] $r
            }
            pincap { dict lappend D pincaps [dict create pin [lindex $line 1] {*}[lrange $line 2 end]] }
            runtime_s { dict set D runtime $line }
        }
    }
    return $D
}

# per output, the load index its tables were measured on (char.tcl output_indices): to the smallest
# end load of its probe records, the cell's limit where it has none
proc data_indices {D} {
    set head [dict get $D head]
    set res [dict create]
    foreach o [dict get $head outputs] {
        set ce [dict get $head cap_limit]
        foreach r [dict get $D probes] { if {[dict get $r out] eq $o} { set ce [expr {min($ce, [dict get $r cend])}] } }
        dict set res $o [load_index [format %.7f $ce]]
    }
    return $res
}

# per output, max_capacitance (pF) from the measured transitions: over every arc of the output, both
# edges and every input transition, the smallest load at which the output transition reaches maxtr (s),
# linear between the index points (as STA interpolates); the index's last load where none reaches it.
# Returns dict output -> {value where}: where names the arc, edge and input transition that set it
# ("" when the index's end does)
proc data_max_caps {D lidx maxtr} {
    global SLEWS NLOADS
    set res [dict create]
    dict for {o idx} $lidx { dict set res $o [list [lindex $idx end] ""] }
    set pts [dict get $D points]
    foreach a [dict get $D arcs] {
        set o [dict get $a out]
        set idx [dict get $lidx $o]
        foreach e {r f} {
            foreach s $SLEWS {
                set prev ""
                for {set j 0} {$j < $NLOADS} {incr j} {
                    set t [dict get $pts [dict get $a arc],$e,$s,$j transition]
                    if {$t > $maxtr} {
                        if {$prev eq ""} {
                            set c 0.0
                        } else {
                            set l0 [lindex $idx [expr {$j - 1}]]; set l1 [lindex $idx $j]
                            set c [expr {$l0 + ($maxtr - $prev) * ($l1 - $l0) / ($t - $prev)}]
                        }
                        set sd [dict get $a side]
                        set how "[dict get $a pin] [expr {$e eq "r" ? "rising" : "falling"}][expr {[dict size $sd] ? " when [when_text [dict keys $sd] $sd]" : ""}], $o [dict get $a outdir_$e], input transition [format %g $s] ns"
                        if {$c < [lindex [dict get $res $o] 0]} { dict set res $o [list $c $how] }
                        break
                    }
                    set prev $t
                }
            }
        }
    }
    return $res
}

# the arcs whose energy had not settled at the window's end (char.tcl: settled 0): a list of dicts
# arc pin out side edge outdir points (how many table points) worst (the largest power still drawn,
# W) leak (the end state's static power there, W) window (s)
proc data_unsettled {D} {
    set res {}
    # one pass over the points: per arc and edge, how many unsettled and the worst
    dict for {k r} [dict get $D points] {
        if {[dict get $r settled]} continue
        lassign [split $k ,] nm e
        if {![info exists N($nm,$e)]} { set N($nm,$e) 0; set W($nm,$e) {0 0 0} }
        incr N($nm,$e)
        if {[dict get $r residual_w] > [lindex $W($nm,$e) 0]} { set W($nm,$e) [list [dict get $r residual_w] [dict get $r leak_end_w] [dict get $r window]] }
    }
    foreach a [dict get $D arcs] {
        foreach e {r f} {
            set nm [dict get $a arc]
            if {![info exists N($nm,$e)]} continue
            lassign $W($nm,$e) worst leak win
            lappend res [dict create arc $nm pin [dict get $a pin] out [dict get $a out] side [dict get $a side] \
                edge $e outdir [dict get $a outdir_$e] points $N($nm,$e) worst $worst leak $leak window $win]
        }
    }
    return $res
}
