# pins.tcl: signal pins on li1 and the power ports.
#
# A signal pin is an li1 rectangle made a port. A router reaches it where a 0.34 um-pitch
# horizontal track (y = 0.17 + 0.34 j) crosses an li1 site track (x = 0.23 + 0.46 k) and an mcon
# centred there lies wholly on the pin: draw every pin to hold at least two such points.

# Declare a signal pin: li1 rectangle (um), class input|output|inout.
proc delab::pin {name class x0 y0 x1 y1} {
    variable pins
    if {$class ni {input output inout}} { error "pin $name: class must be input, output or inout" }
    rect locali $x0 $y0 $x1 $y1
    lappend pins [list $name $class signal locali $x0 $y0 $x1 $y1]
}

# A signal pin in lower-row coordinates, mirrored for half hi (stored with y0 < y1).
proc delab::pin_at {half name class x0 y0 x1 y1} {
    set ya [my $half $y0]; set yb [my $half $y1]
    pin $name $class $x0 [expr {min($ya,$yb)}] $x1 [expr {max($ya,$yb)}]
}

# Power ports: VGND on both outer met1 rails, VPWR on the middle rail, VPB on nwell, VNB on pwell.
proc delab::power_pins {} {
    variable pins; variable H; variable MID
    set w [width]
    lappend pins [list VGND inout ground metal1 0 -0.24 $w 0.24]
    lappend pins [list VGND inout ground metal1 0 [expr {$H-0.24}] $w [expr {$H+0.24}]]
    lappend pins [list VPWR inout power  metal1 0 [expr {$MID-0.24}] $w [expr {$MID+0.24}]]
    lappend pins [list VPB  inout power  nwell  0.145 [expr {$MID-0.085}] 0.315 [expr {$MID+0.085}]]
    lappend pins [list VNB  inout ground pwell  0.145 0.0 0.315 0.17]
}

# Write the labels and ports of all pins into the current cell (after flattening).
proc delab::label_pins {} {
    variable pins
    set idx 0
    array set num {}
    foreach p $pins {
        lassign $p name class use layer x0 y0 x1 y1
        if {![info exists num($name)]} { set num($name) [incr idx] }
        box values [u $x0] [u $y0] [u $x1] [u $y1]
        label $name FreeSans 0.1um 0 0 0 c $layer
        port make $num($name)
        port class $class
        port use $use
    }
}
