# liberty.tcl: read an NLDM Liberty file and pick table values (tclsh; sourced by views/verilog.tcl and
# docs/datasheet.tcl).
#
# lib::read FILE           -> group tree: {type args attrs groups}
#                             attrs: list of {name value} (simple: value string; complex: list of args)
# lib::arcs TREE CELL      -> list of dicts {from to sense when rise fall} with rise/fall the cell_rise /
#                             cell_fall tables as dicts {slew {...} load {...} values {{...} ...}}
#                             (slew in ns, load in pF, values in ns, whatever the file's units)
# lib::energies TREE CELL  -> list of dicts {from to when rise fall}: each output's internal_power
#                             groups, rise/fall the rise_power / fall_power tables (values in pJ)
# lib::pick TABLE S L      -> {value slew load}: the entry at the slew index nearest S (ns) and the load
#                             index nearest L (pF); on a tie the smaller index

namespace eval lib {}

proc lib::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text          ;# comments
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\\\r?\n} $text " " text            ;# line continuations
    return [regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
}
proc lib::unq {t} {
    if {[string index $t 0] eq "\"" && [string index $t end] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

proc lib::read {file} {
    set fh [open $file]; set text [::read $fh]; close $fh
    set tk [tokens $text]
    set i 0
    set n [llength $tk]
    set tree [parse_group tk i $n]
    if {$tree eq ""} { error "$file: no Liberty group found" }
    return $tree
}

# Parse statements until "}" or the end; returns {attrs groups} (internal) or, at top level, the group.
proc lib::parse_group {tkv iv n {depth 0}} {
    upvar 1 $tkv tk $iv i
    set attrs {}; set groups {}
    while {$i < $n} {
        set t [lindex $tk $i]
        if {$t eq "\}"} { incr i; break }
        if {$t eq ";"} { incr i; continue }
        set name $t; incr i
        set nx [lindex $tk $i]
        if {$nx eq ":"} {
            incr i
            set v {}
            while {$i < $n && [lindex $tk $i] ni {; \}}} { lappend v [unq [lindex $tk $i]]; incr i }
            if {[lindex $tk $i] eq ";"} { incr i }
            lappend attrs [list $name [join $v " "]]
        } elseif {$nx eq "("} {
            incr i
            set args {}
            while {$i < $n && [lindex $tk $i] ne ")"} {
                set a [lindex $tk $i]
                if {$a ne ","} { lappend args [unq $a] }
                incr i
            }
            incr i
            if {[lindex $tk $i] eq "\{"} {
                incr i
                lassign [parse_group tk i $n [expr {$depth + 1}]] a g
                set grp [list $name $args $a $g]
                if {$depth == 0 && ![llength $groups]} { return $grp }
                lappend groups $grp
            } else {
                if {[lindex $tk $i] eq ";"} { incr i }
                lappend attrs [list $name $args]
            }
        } else {
            error "Liberty: unexpected '$nx' after '$name' (token $i)"
        }
    }
    if {$depth == 0} { return "" }
    return [list $attrs $groups]
}

proc lib::attr {g name {def ""}} {
    foreach a [lindex $g 2] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    return $def
}
proc lib::groups {g type} {
    set r {}
    foreach c [lindex $g 3] { if {[lindex $c 0] eq $type} { lappend r $c } }
    return $r
}
proc lib::nums {s} { return [regexp -all -inline {[-+0-9.eE]+} [join $s ,]] }

# unit factors: time to ns, capacitance to pF
proc lib::units {tree} {
    set tu [attr $tree time_unit 1ns]
    if {![regexp {^([0-9.]+)\s*(ps|ns|us)$} $tu -> k u]} { error "Liberty time_unit '$tu' not understood" }
    set tf [expr {$k * [dict get {ps 0.001 ns 1.0 us 1000.0} $u]}]
    set cu [attr $tree capacitive_load_unit {1 pf}]
    lassign $cu k u
    set u [string tolower $u]
    if {![dict exists {ff 1 pf 1} $u]} { error "Liberty capacitive_load_unit '$cu' not understood" }
    set cf [expr {$k * [dict get {ff 0.001 pf 1.0} $u]}]
    return [list $tf $cf]
}

# one table as {slew {...} load {...} values {{row} ...}}, rows over slew, columns over load; the
# values times VF (default TF: a timing table in ns; a power table's energy: VF = CF, pJ a V^2)
proc lib::table {tree tg tf cf {vf ""}} {
    if {$vf eq ""} { set vf $tf }
    set tmpl [lindex $tg 1 0]
    set tpl ""
    foreach t [concat [groups $tree lu_table_template] [groups $tree power_lut_template]] {
        if {[lindex $t 1 0] eq $tmpl} { set tpl $t }
    }
    if {$tpl eq "" && $tmpl ne "scalar"} { error "Liberty: no lu_table_template($tmpl)" }
    set vars {}
    set idx {}
    foreach k {1 2} {
        lappend vars [attr $tpl variable_$k]
        set ix [attr $tg index_$k [attr $tpl index_$k]]
        lappend idx [nums $ix]
    }
    set rows [lmap r [attr $tg values] { nums $r }]
    if {$tmpl eq "scalar"} {
        return [dict create slew 0 load 0 values [list [list [lindex $rows 0 0]]]]
    }
    set map [dict create]
    foreach v $vars ix $idx k {1 2} {
        switch -- $v {
            input_net_transition - input_transition_time { dict set map slew [lmap x $ix { expr {$x * $tf} }]; dict set map slewk $k }
            total_output_net_capacitance   { dict set map load [lmap x $ix { expr {$x * $cf} }]; dict set map loadk $k }
            default { error "Liberty template $tmpl: variable '$v' not supported" }
        }
    }
    if {![dict exists $map slew] || ![dict exists $map load]} { error "Liberty template $tmpl: need slew and load variables" }
    # rows run over index_1; bring to rows = slew
    set vals {}
    foreach r $rows { lappend vals [lmap x $r { expr {$x * $vf} }] }
    if {[dict get $map slewk] == 2} {
        set t {}
        for {set j 0} {$j < [llength [lindex $vals 0]]} {incr j} { lappend t [lmap r $vals { lindex $r $j }] }
        set vals $t
    }
    if {[llength $vals] != [llength [dict get $map slew]] || [llength [lindex $vals 0]] != [llength [dict get $map load]]} {
        error "Liberty table ($tmpl): values do not match its indices"
    }
    return [dict create slew [dict get $map slew] load [dict get $map load] values $vals]
}

proc lib::cell {tree name} {
    foreach c [groups $tree cell] { if {[lindex $c 1 0] eq $name} { return $c } }
    return ""
}

proc lib::arcs {tree cellname} {
    lassign [units $tree] tf cf
    set c [cell $tree $cellname]
    if {$c eq ""} { error "Liberty: no cell($cellname)" }
    set out {}
    foreach p [groups $c pin] {
        foreach pn [lindex $p 1] {
            foreach tg [groups $p timing] {
                set rel [attr $tg related_pin]
                set ttype [attr $tg timing_type combinational]
                if {$ttype ni {combinational combinational_rise combinational_fall}} continue
                set tabs {}
                foreach k {cell_rise cell_fall} {
                    set g [groups $tg $k]
                    dict set tabs $k [expr {[llength $g] ? [table $tree [lindex $g 0] $tf $cf] : ""}]
                }
                foreach r [regexp -all -inline {\S+} $rel] {
                    lappend out [dict create from $r to $pn sense [attr $tg timing_sense] when [attr $tg when] \
                        rise [dict get $tabs cell_rise] fall [dict get $tabs cell_fall]]
                }
            }
        }
    }
    return $out
}

# the internal_power groups of a cell's outputs with tables over slew and load: a list of dicts
# {from to when rise fall}, rise/fall the rise_power / fall_power tables in pJ (voltage_unit 1V)
proc lib::energies {tree cellname} {
    lassign [units $tree] tf cf
    if {[attr $tree voltage_unit 1V] ne "1V"} { error "Liberty voltage_unit '[attr $tree voltage_unit]' not understood" }
    set c [cell $tree $cellname]
    if {$c eq ""} { error "Liberty: no cell($cellname)" }
    set out {}
    foreach p [groups $c pin] {
        if {[attr $p direction] ne "output"} continue
        foreach pg [groups $p internal_power] {
            set tabs {}
            foreach k {rise_power fall_power} {
                set g [groups $pg $k]
                dict set tabs $k [expr {[llength $g] ? [table $tree [lindex $g 0] $tf $cf $cf] : ""}]
            }
            foreach pn [lindex $p 1] {
                lappend out [dict create from [attr $pg related_pin] to $pn when [attr $pg when] \
                    rise [dict get $tabs rise_power] fall [dict get $tabs fall_power]]
            }
        }
    }
    return $out
}

proc lib::nearest {ix x} {
    set best 0
    for {set k 1} {$k < [llength $ix]} {incr k} {
        if {abs([lindex $ix $k] - $x) < abs([lindex $ix $best] - $x) - 1e-12} { set best $k }
    }
    return $best
}
proc lib::pick {t s l} {
    set i [nearest [dict get $t slew] $s]
    set j [nearest [dict get $t load] $l]
    return [list [lindex [dict get $t values] $i $j] [lindex [dict get $t slew] $i] [lindex [dict get $t load] $j]]
}
