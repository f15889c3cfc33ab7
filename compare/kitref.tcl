# kitref.tcl: a cell's kit reference, as the catalogue (../shared/spec/catalogue.txt) names it: one
# sky130_fd_sc_hd cell of the same function, or a composition of such cells, one per output ('+').
# What the Liberty files say of a cell (pins, functions, capacitances, area, dont_use), and which kit
# pin each of our pins stands for, found from the functions themselves (no hand-written pin map).
# Sourced by compare/kit_refs, compare/targets_data.tcl and compare/kit_sim's function check.
set KITREF_TOP [file dirname [file dirname [file normalize [info script]]]]
source [file join $KITREF_TOP char common.tcl]
source [file join $KITREF_TOP char libtext.tcl]

proc kit_lib_file {} {
    global env
    return [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}
# Liberty text, read once a process
proc lib_text {file} {
    global LIBTEXT
    if {![info exists LIBTEXT($file)]} { set LIBTEXT($file) [readfile $file] }
    return $LIBTEXT($file)
}

# what a Liberty file says of one cell: dict area, dont_use, inputs, outputs (in the file's order),
# function (output -> expression, Liberty syntax, which eval_fn reads), cap (input -> pF),
# maxcap (output -> pF)
proc lib_cell_info {file cell} {
    set text [lib_text $file]
    set c [lib_cell $text $cell]
    set d [dict create area [lib_attr $text $c area] dont_use [expr {[lib_attr $text $c dont_use] eq "true"}] \
        inputs {} outputs {} function {} cap {} rcap {} maxcap {}]
    foreach pg [lib_groups $text $c pin] {
        set r [lrange $pg 0 1]; set p [lindex $pg 2]
        switch [lib_attr $text $r direction] {
            input  {
                dict lappend d inputs $p
                dict set d cap $p [lib_attr $text $r capacitance]
                set rc [lib_attr $text $r rise_capacitance]
                dict set d rcap $p [expr {$rc eq "" ? [dict get $d cap $p] : $rc}]
            }
            output {
                dict lappend d outputs $p
                dict set d function $p [lib_attr $text $r function]
                dict set d maxcap $p [lib_attr $text $r max_capacitance]
            }
        }
    }
    return $d
}

# a bench result (verify/sim.tcl's sim_<corner>.txt: "key value" lines) as a dict; empty if missing
proc read_sim {f} {
    set d [dict create]
    if {![file readable $f]} { return $d }
    foreach l [split [readfile $f] \n] { if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k $v } }
    return $d
}

# the kit cells of a reference ("a+b" -> {a b}); "-" is no reference
proc ref_cells {ref} { expr {$ref eq "-" ? {} : [split $ref +]} }
# a reference's folder name under build/kit: the kit cell itself, or its cells joined (letters, digits, _)
proc ref_name {ref} {
    set cs [ref_cells $ref]
    if {[llength $cs] == 1} { return [lindex $cs 0] }
    return kitset_[join [lmap c $cs { string map {sky130_fd_sc_hd__ ""} $c }] __]
}

# every ordering of k elements out of list l
proc arrangements {l k} {
    if {$k == 0} { return [list {}] }
    set res {}
    foreach x $l {
        foreach rest [arrangements [lsearch -all -inline -not -exact $l $x] [expr {$k - 1}]] {
            lappend res [concat [list $x] $rest]
        }
    }
    return $res
}
# do expressions e1 (over pins p1) and e2 (over pins p2, p2[i] standing for p1[i]) agree everywhere?
proc same_fn {e1 p1 e2 p2} {
    for {set s 0} {$s < (1 << [llength $p1])} {incr s} {
        set v1 [state_dict $p1 $s]; set v2 [state_dict $p2 $s]
        if {[eval_fn $e1 $v1] != [eval_fn $e2 $v2]} { return 0 }
    }
    return 1
}
# A reference against one of our cells (its .meta dict): for a single kit cell, its outputs matched to
# ours in any order; for a composition, kit cell i computes our output i. Returns a list, one entry a kit
# cell: {kitcell {ourpin kitpin ...}} (inputs and outputs), or an error naming what does not match.
# An input of ours that a kit cell of a composition does not use is left out of that cell's map.
proc ref_match {ref meta} {
    set cs [ref_cells $ref]
    set outs [dict get $meta outputs]; set fn [dict get $meta function]
    if {[llength $cs] == 1} {
        set k [lindex $cs 0]
        set ki [lib_cell_info [kit_lib_file] $k]
        if {[llength [dict get $ki outputs]] != [llength $outs]} {
            error "$k has [llength [dict get $ki outputs]] outputs, the cell [llength $outs]"
        }
        # every pairing of outputs, the inputs matched once for all of them
        foreach operm [arrangements [dict get $ki outputs] [llength $outs]] {
            set m [match_outputs $outs $fn $operm [dict get $ki function] [dict get $meta inputs] [dict get $ki inputs]]
            if {$m ne ""} { return [list [list $k $m]] }
        }
        error "$k computes another function"
    }
    if {[llength $cs] != [llength $outs]} { error "$ref: [llength $cs] kit cells for [llength $outs] outputs" }
    set res {}
    foreach k $cs o $outs {
        set ki [lib_cell_info [kit_lib_file] $k]
        if {[llength [dict get $ki outputs]] != 1} { error "$k of $ref has more than one output" }
        set ko [lindex [dict get $ki outputs] 0]
        # the inputs our output depends on
        set used [lmap p [dict get $meta inputs] { expr {[regexp "\\m$p\\M" [dict get $fn $o]] ? $p : [continue]} }]
        set m [match_outputs [list $o] $fn [list $ko] [dict get $ki function] $used [dict get $ki inputs]]
        if {$m eq ""} { error "$k of $ref does not compute $o" }
        lappend res [list $k $m]
    }
    return $res
}
# every output of ours (outs, functions fn over ins) against the kit outputs kouts in that order
# (functions kfn over kins), one input map for all: a dict ourpin -> kitpin, or "". Orderings that keep
# a pin's name come first, so an identity map is found when there is one.
proc match_outputs {outs fn kouts kfn ins kins} {
    if {[llength $ins] != [llength $kins]} { return "" }
    set perms [arrangements $ins [llength $ins]]
    set perms [lsort -integer -decreasing -index 0 [lmap q $perms {
        list [llength [lmap x $q y $kins {expr {$x eq $y ? 1 : [continue]}}]] $q }]]
    foreach perm [lmap q $perms {lindex $q 1}] {
        set ok 1
        foreach o $outs ko $kouts {
            if {![same_fn [dict get $fn $o] $perm [dict get $kfn $ko] $kins]} { set ok 0; break }
        }
        if {!$ok} continue
        set m [dict create]
        foreach a $perm b $kins { dict set m $a $b }
        foreach o $outs ko $kouts { dict set m $o $ko }
        return $m
    }
    return ""
}

# tclsh kitref.tcl same META KITCELL PINMAP: exit 0 when the cell of META computes KITCELL's function
# (its Liberty function) with each of our pins standing for the kit pin PINMAP names ("Y=X ...";
# unnamed pins keep their names)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]] && [lindex $argv 0] eq "same"} {
    lassign $argv - metaf kit pinmap
    set meta [read_meta $metaf]
    set ki [lib_cell_info [kit_lib_file] $kit]
    set map [dict create]
    foreach p $pinmap { lassign [split $p =] a b; dict set map $a $b }
    set kp [lmap p [dict get $meta inputs] { expr {[dict exists $map $p] ? [dict get $map $p] : $p} }]
    if {[lsort $kp] ne [lsort [dict get $ki inputs]]} { puts "$kit: inputs [dict get $ki inputs], mapped [join $kp]"; exit 1 }
    foreach o [dict get $meta outputs] {
        set ko [expr {[dict exists $map $o] ? [dict get $map $o] : $o}]
        if {![dict exists $ki function $ko] || ![same_fn [dict get $meta function $o] [dict get $meta inputs] [dict get $ki function $ko] $kp]} {
            puts "$kit: $ko is not [dict get $meta function $o]"; exit 1
        }
    }
    exit 0
}
