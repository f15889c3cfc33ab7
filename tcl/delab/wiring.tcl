# wiring.tcl: li1, met1 and met2 wires, the li1-met1 via (mcon) and the met1-met2 via (via1), in
# microns. The *_at procedures take lower-row coordinates and mirror them about the VPWR rail for
# half hi (delab::my).

# li1 rectangle
proc delab::li {x0 y0 x1 y1} { rect locali $x0 $y0 $x1 $y1 }

# A Manhattan path of points {x y x y ...} drawn as rectangles of width w, ends extended by w/2.
proc delab::path {layer w pts} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $pts 0 end-2] {xb yb} [lrange $pts 2 end] {
        if {$xb eq ""} break
        if {abs($xa - $xb) > 1e-9 && abs($ya - $yb) > 1e-9} {
            error "path segment ($xa,$ya)-($xb,$yb) is not horizontal or vertical"
        }
        rect $layer [expr {min($xa,$xb) - $h}] [expr {min($ya,$yb) - $h}] \
                    [expr {max($xa,$xb) + $h}] [expr {max($ya,$yb) + $h}]
    }
}

# li1 wire, 0.17 wide (li.1)
proc delab::li_path {pts {w 0.17}} { path locali $w $pts }

# met1 wire, 0.14 wide (met1.1); vias give it their own wider pad
proc delab::m1 {pts {w 0.14}} { path metal1 $w $pts }

# li1-met1 via at (x,y): mcon 0.17 (ct.1) on li1, met1 pad enclosing it by 0.03 and by 0.06 on
# the two ends along dir (ct.4): dir h = pad 0.29 x 0.23, v = 0.23 x 0.29.
proc delab::via {x y {dir h}} {
    rect locali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect viali  [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    if {$dir eq "h"} { set ex 0.145; set ey 0.115 } else { set ex 0.115; set ey 0.145 }
    rect metal1 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
}

# met2 wire, 0.14 wide (met2.1), real coordinates
proc delab::m2 {pts} { path metal2 0.14 $pts }

# met1-met2 via at (x,y): via1 0.26 square (cut 0.15, via.1a, enclosed 0.055, via.4a), met1 0.32 x
# 0.26 and met2 0.26 x 0.32 (the 0.03 end extensions of via.5a and the met2 via rule); no li1
proc delab::v12 {x y} {
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}

# --- lower-row coordinates, mirrored for half hi
# li1 rectangle
proc delab::li_at {half x0 y0 x1 y1} { li $x0 [my $half $y0] $x1 [my $half $y1] }
# li1-met1 via (delab::via)
proc delab::via_at {half x y {dir h}} { via $x [my $half $y] $dir }
# met1 path {x y x y ...}, 0.14 wide unless w is given (delab::m1)
proc delab::m1_at {half pts {w 0.14}} {
    set p {}
    foreach {x y} $pts { lappend p $x [my $half $y] }
    m1 $p $w
}
# met1-met2 via (delab::v12)
proc delab::v12_at {half x y} { v12 $x [my $half $y] }
# li1 -> met1 -> met2 stack: an mcon (via, dir h) under a via1 (v12)
proc delab::stack_at {half x y} { via_at $half $x $y; v12_at $half $x $y }

# Join an S/D strip {x y0 y1} to a rail with li1: "VGND" (nearest outer rail) or "VPWR".
proc delab::to_rail {strip rail} {
    variable H; variable MID
    lassign $strip x y0 y1
    if {$rail eq "VPWR"} { set yr $MID } elseif {$y0 > $MID} { set yr $H } else { set yr 0 }
    rect locali [expr {$x-0.085}] [expr {min($y0,$yr)}] [expr {$x+0.085}] [expr {max($y1,$yr)}]
}
