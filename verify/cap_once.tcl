# cap_once.tcl: an R+C netlist that counts each net's capacitance once.
# Magic's extresist keeps the lumped capacitance of every net AND adds each resistor node's own
# capacitance to the substrate (about 1.7-1.9x the C-only extraction; ../shared/notes/flow-facts.md).
# cap_once CONLY RCRAW OUT keeps RCRAW's devices and R network and takes the capacitance of every pair
# of nets from CONLY (the C-only extraction of the same layout): the capacitors RCRAW has between the
# nodes of two nets are scaled so that they add up to CONLY's capacitance between those nets (the
# split over the R network's nodes stays RCRAW's, negative capacitors left out); a pair RCRAW lacks gets
# CONLY's capacitor between the nets' own nodes. A node's net is the one RCRAW's resistors join it to
# (cap_netmap), so a node of any name counts in its net. Every net's total then equals CONLY's
# (verify/cap_check.tcl checks it).
# Sourced by verify/extract.tcl (inside Magic) and by verify/cap_check.tcl (tclsh).

# net of a node: the net its R network joins it to (cap_netmap, in ::cap_map while a netlist is read),
# else by extresist's names for a net's nodes, NET.n<k> and NET.t<k>
proc cap_net {node} {
    if {[info exists ::cap_map] && [dict exists $::cap_map $node]} { return [dict get $::cap_map $node] }
    regsub {\.[nt][0-9]+$} $node {} }
# the root of node n in the union-find dict variable upv
proc cap_root {upv n} {
    upvar 1 $upv up
    while {[dict exists $up $n] && [dict get $up $n] ne $n} { set n [dict get $up $n] }
    return $n
}
# node -> net of an R+C netlist: the nodes its resistors join are one net (whatever extresist named
# them), named by the member that is a net of NETS (the C-only extraction's), else by the names' pattern
proc cap_netmap {file nets} {
    set fh [open $file]; set text [read $fh]; close $fh
    set up [dict create]
    foreach l [split $text \n] {
        if {![regexp {^R\S*\s+(\S+)\s+(\S+)\s} $l -> a b]} continue
        foreach n [list $a $b] { if {![dict exists $up $n]} { dict set up $n $n } }
        set ra [cap_root up $a]; set rb [cap_root up $b]
        if {$ra ne $rb} { dict set up $ra $rb }
    }
    set members [dict create]
    foreach n [dict keys $up] { dict lappend members [cap_root up $n] $n }
    set map [dict create]
    dict for {r ns} $members {
        set name ""
        foreach n [lsort $ns] { if {[dict exists $nets $n]} { set name $n; break } }
        if {$name eq ""} { set name [regsub {\.[nt][0-9]+$} [lindex [lsort $ns] 0] {}] }
        foreach n $ns { dict set map $n $name }
    }
    return $map
}
# the nets of a C-only netlist (every node of its capacitors), as a dict
proc cap_netset {file} {
    set d [dict create]
    foreach c [cap_lines $file] { dict set d [lindex $c 0] 1; dict set d [lindex $c 1] 1 }
    return $d
}
# capacitance in farads from a SPICE value (0.26234f, 1.2p, 3e-15, 0)
proc cap_value {v} {
    array set sc {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {[regexp -nocase {^([-+0-9.eE]+)([afpnu])?$} $v -> x s]} {
        return [expr {$x * ($s eq "" ? 1.0 : $sc([string tolower $s]))}]
    }
    error "cap_once: capacitor value '$v'"
}
# the capacitor lines of a netlist: {a b farads} each
proc cap_lines {file} {
    set fh [open $file]; set caps {}
    foreach l [split [read $fh] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} { lappend caps [list $a $b [cap_value $v]] }
    }
    close $fh
    return $caps
}
proc cap_pair {a b} { lsort [list [cap_net $a] [cap_net $b]] }
# total capacitance per net pair {netA netB} (sorted), nets of the nodes
proc cap_pairs {caps} {
    set d [dict create]
    foreach c $caps { lassign $c a b v; if {[cap_net $a] ne [cap_net $b]} { cap_add d [cap_pair $a $b] $v } }
    return $d
}
# add v to the value of key in the dict variable dv
proc cap_add {dv key v} {
    upvar 1 $dv d
    dict set d $key [expr {([dict exists $d $key] ? [dict get $d $key] : 0.0) + $v}]
}

proc cap_once {conly rcraw out} {
    set want [cap_pairs [cap_lines $conly]]
    set ::cap_map [cap_netmap $rcraw [cap_netset $conly]]
    # extresist writes some capacitors from a net's own node to the substrate negative (lod4_1 Y1, Y3
    # -0.04 fF; a 1.30 um li1 stub on Y2 makes Y2's -0.53 fF). Counted in the pair's RCRAW total and then
    # not written (<= 0), it left the pair's other capacitors summing above CONLY's (the stub: VNB-Y2
    # 0.183 fF, C-only 0.093; Y2 +16.7 %). The pair's total is CONLY's; only the positive ones split it.
    set rcc {}
    foreach c [cap_lines $rcraw] { if {[lindex $c 2] > 0} { lappend rcc $c } }
    set have [cap_pairs $rcc]
    set caps {}
    foreach c $rcc {
        lassign $c a b v
        set k [cap_pair $a $b]
        if {[lindex $k 0] eq [lindex $k 1] || ![dict exists $want $k] || [dict get $have $k] <= 0} continue
        lappend caps [list {*}[lsort [list $a $b]] [expr {$v * [dict get $want $k] / [dict get $have $k]}]]
    }
    dict for {k v} $want {
        if {![dict exists $have $k] || [dict get $have $k] <= 0} { lappend caps [list {*}$k $v] }
    }
    # the netlist: every line of RCRAW but its capacitors, which come (in one sorted order) where the
    # first of them stood
    set fh [open $rcraw]; set lines [split [read $fh] \n]; close $fh
    set rest {}; set at -1
    foreach l $lines {
        if {[regexp {^C\S*\s} $l]} { if {$at < 0} { set at [llength $rest] }; continue }
        lappend rest $l
    }
    if {$at < 0} { set at [expr {[llength $rest] - 2}] }
    set i 0; set cl {}
    foreach c [lsort $caps] {
        lassign $c a b v
        if {$v <= 0} continue
        lappend cl [format "C%d %s %s %.6gf" $i $a $b [expr {$v * 1e15}]]; incr i
    }
    set fh [open $out w]; puts -nonewline $fh [join [linsert $rest $at {*}$cl] \n]; close $fh
    unset ::cap_map
}
