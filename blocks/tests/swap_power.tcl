# swap_power.tcl IN OUT: a damaged copy of our LEF: in every delab130 MACRO the pins VPWR and VGND
# trade names (VPWR now names the outer rails, VGND the middle one). Exit 1 if nothing was swapped.
lassign $argv in out
set h [open $in]; set t [read $h]; close $h
set n 0
set res {}
set inmacro 0
foreach l [split $t \n] {
    if {[regexp {^MACRO delab130__} $l]} { set inmacro 1 }
    if {[regexp {^END delab130__} $l]} { set inmacro 0 }
    if {$inmacro && [regexp {^(\s*(?:PIN|END)\s+)(VPWR|VGND)\s*$} $l -> pre name]} {
        set l "$pre[expr {$name eq "VPWR" ? "VGND" : "VPWR"}]"
        incr n
    }
    lappend res $l
}
set h [open $out w]; puts -nonewline $h [join $res \n]; close $h
puts "swap_power: $n PIN/END lines renamed"
exit [expr {$n ? 0 : 1}]
