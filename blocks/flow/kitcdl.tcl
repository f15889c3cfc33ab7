# kitcdl.tcl KIT_CDL OUT CELL...: the kit's CDL subcircuits of CELL... (and the subcircuits they
# instantiate) with each MOSFET written as Magic's extraction names it, for netgen: the CDL line
#   M<name> d g s b nfet_01v8 m=K w=W l=L ...   becomes   XM<name> d g s b sky130_fd_pr__nfet_01v8 w=W l=L m=K
# (m only when K > 1). Nothing else changes: nets, devices, sizes are the kit's schematic.
lassign $argv kit out
set want [lrange $argv 2 end]
set h [open $kit]; set text [read $h]; close $h
# join continuation lines
regsub -all {\n\+} $text { } text
set subs [dict create]
set cur ""
foreach l [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name]} { set cur $name; dict set subs $cur [list $l]; continue }
    if {$cur eq ""} continue
    dict lappend subs $cur $l
    if {[regexp -nocase {^\.ends} $l]} { set cur "" }
}
set done {}
set outl {}
proc emit {c} {
    global subs done outl
    if {$c in $done} return
    if {![dict exists $subs $c]} { error "kitcdl: no subcircuit $c in the kit CDL" }
    lappend done $c
    foreach l [dict get $subs $c] {
        if {[regexp {^X\S*\s.*\s(\S+)\s*$} $l -> sub] && [dict exists $subs $sub]} { emit $sub }
        if {[regexp {^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $l -> n d g s b model params]} {
            set w ""; set len ""; set m 1
            regexp {\mw=(\S+)} $params -> w
            regexp {\ml=(\S+)} $params -> len
            regexp {\mm=(\S+)} $params -> m
            if {$w eq "" || $len eq ""} { error "kitcdl: $c: no w/l in: $l" }
            set l "X$n $d $g $s $b sky130_fd_pr__$model w=$w l=$len"
            if {$m != 1} { append l " m=$m" }
        }
        lappend outl $l
    }
}
foreach c $want { emit $c }
set h [open $out w]
puts $h "* written by blocks/flow/kitcdl.tcl from the kit's CDL ([file tail $kit]): MOSFETs as X devices"
puts $h [join $outl \n]
close $h
