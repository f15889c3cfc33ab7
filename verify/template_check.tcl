# template_check.tcl: template and pin-access checks on a built cell's .mag (run with tclsh).
#
#   tclsh template_check.tcl CELL.mag REPORT
#
# Template: height 5.44 um, width a multiple of 0.46 um; met1 VGND rails 0.48 um on y=0 and y=5.44 and
# the VPWR rail on y=2.72, each across the whole width; standard-cell device types (areaid.standardc)
# and the boundary (FIXED_BBOX); ports VGND VPWR VPB VNB; every signal pin on li1.
# Pin access: a router reaches an li1 pin where a horizontal track (y = 0.17 + 0.34 j, the hd pitch)
# crosses an li1 site track (x = 0.23 + 0.46 k) and an mcon (0.17 um) centred there lies wholly on
# the pin's shape. Every pin needs at least two such points.
# Appends one line per check to REPORT; exit status 1 if any check fails.

set UNIT 0.005   ;# .mag units with magscale 1 2
lassign $argv mag report
# the template's limits (verify/limits.txt), in .mag units
source [file join [file dirname [info script]] limits.tcl]
proc um {x} { return [regsub {(\.\d\d)0$} [format %.3f $x] {\1}] }   ;# 5.44, 5.445
proc units {um} { return [expr {int(round($um / $::UNIT))}] }
set H     [units [limit gate cell_height]]       ;# 1088: two hd rows
set SITE  [units [limit gate site_width]]        ;# 92: the unithd site
set RAIL  [units [limit gate rail_width]]        ;# 96: met1 rail width
set PITCH [units [limit gate pin_track_pitch]]   ;# 68: hd horizontal routing pitch
set NACC  [limit gate pin_access_min]            ;# access points a pin needs
set MCON  17                                     ;# half of the 0.17 um mcon a router drops on a pin
set fails 0
set out {}
proc line {check value ok} {
    global out fails
    lappend out [format "%-22s %-34s %s" $check $value [expr {$ok ? "PASS" : "FAIL"}]]
    if {!$ok} { incr fails }
}
proc finish {} {
    global out fails report
    set fh [open $report a]; puts $fh [join $out \n]; close $fh
    puts [join $out \n]
    exit [expr {$fails ? 1 : 0}]
}
if {![file readable $mag]} { line template "no layout $mag" 0; finish }

# --- read the .mag: rects per layer, labels with their port use and class ---
set layer ""
array set rects {}
set labels {}
set bbox {}
set fh [open $mag]
foreach l [split [read $fh] \n] {
    if {[regexp {^<< (\S+) >>} $l -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
        lappend rects($layer) [list $a $b $c $d]
    } elseif {[regexp {^[fr]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $l -> ly a b c d name]} {
        lappend labels [dict create layer $ly rect [list $a $b $c $d] name $name use "" class ""]
    } elseif {[regexp {^port \d+ \S+ (\S+) (\S+)} $l -> use class] && [llength $labels]} {
        set last [lindex $labels end]
        dict set last use $use; dict set last class $class
        lset labels end $last
    } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
        set bbox [list $a $b $c $d]
    }
}
close $fh

# Magic stores a contact as its own type, present on both planes it joins
array set plane {
    metal1 {metal1 viali via1}
    locali {locali viali polycont ndiffc pdiffc psubdiffcont nsubdiffcont}
}
# Is the rectangle r wholly covered by the union of the rects in list? (slab sweep)
proc covered_by {list r} {
    lassign $r x0 y0 x1 y1
    set ys [list $y0 $y1]; set mine {}
    foreach q $list {
        lassign $q a b c d
        if {$c <= $x0 || $a >= $x1 || $d <= $y0 || $b >= $y1} continue
        lappend mine $q
        if {$b > $y0 && $b < $y1} { lappend ys $b }
        if {$d > $y0 && $d < $y1} { lappend ys $d }
    }
    set ys [lsort -integer -unique $ys]
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set x $x0
        foreach v [lsort -integer -index 0 [lmap q $mine { lassign $q a b c d; if {$b <= $ya && $d >= $yb} { list $a $c } else continue }]] {
            lassign $v a c
            if {$a > $x} break
            if {$c > $x} { set x $c }
        }
        if {$x < $x1} { return 0 }
    }
    return 1
}
# Is the rectangle r wholly covered by the union of the rects of a layer?
proc covered {layer r} {
    global rects plane
    set all {}
    foreach t $plane($layer) { if {[info exists rects($t)]} { lappend all {*}$rects($t) } }
    return [covered_by $all $r]
}

# --- template ---
if {$bbox eq ""} {
    line boundary "no FIXED_BBOX (prBoundary)" 0
    finish
}
lassign $bbox bx0 by0 bx1 by1
set w [expr {($bx1 - $bx0) * $UNIT}]; set h [expr {($by1 - $by0) * $UNIT}]
line boundary "[um $w] x [um $h] um" \
    [expr {$bx0 == 0 && $by0 == 0 && $by1 == $H && ($bx1 % $SITE) == 0 && $bx1 > 0}]
foreach {name yc} [list VGND_bottom 0 VPWR_middle [expr {$H / 2}] VGND_top $H] {
    # the rail width centred on the rail line, the whole width
    line "rail_$name" "met1 [limit gate rail_width] um at y=[format %.2f [expr {$yc*$UNIT}]]" \
        [covered metal1 [list 0 [expr {$yc - $RAIL / 2}] $bx1 [expr {$yc + $RAIL / 2}]]]
}
set sc 0
foreach t {scnmos scpmos scpmoshvt} { if {[info exists rects($t)]} { set sc 1 } }
line areaid_standardc [expr {$sc ? "sc device types present" : "no scnmos/scpmos devices"}] $sc

# --- boundary: no shape of any layer past FIXED_BBOX, but for what the frame itself draws there ---
# The frame (tcl/delab/template.tcl, as the hd cells) puts the rails' met1, li1 and mcons half past the
# bottom and top edges and the nwell 0.19 um past the sides; its mask hints (MASKHINTS_* properties,
# written to GDS) reach past the edges too. The allowance is the frame's own shapes: delab::frame and
# delab::hint_bands are run here for this width with a delab::rect that records instead of painting.
# A shape's part outside the boundary must lie on the frame's shapes of its own layer.
namespace eval delab {}
source [file join [file dirname [file normalize [info script]]] .. tcl delab template.tcl]
array set frame {}
proc delab::rect {layer x0 y0 x1 y1} {
    lappend ::frame($layer) [lsort -integer [list [u $x0] [u $x1]]] [lsort -integer [list [u $y0] [u $y1]]]
}
set delab::nsites [expr {double($bx1) / $SITE}]
delab::frame
foreach {layer ys} [delab::hint_bands] {
    foreach {y0 y1} $ys { delab::rect MASKHINTS_$layer 0 $y0 [delab::width] $y1 }
}
# {x0 x1} {y0 y1} pairs -> rects
foreach k [array names frame] {
    set r {}
    foreach {xs ys} $frame($k) { lappend r [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]] }
    set frame($k) $r
}
# the mask hints of the .mag: its MASKHINTS_* properties, x0 y0 x1 y1 ...
set fh [open $mag]; set magtext [read $fh]; close $fh
foreach {- key vals} [regexp -all -inline -line {^string (MASKHINTS_\S+) (.*)$} $magtext] {
    foreach {a b c d} $vals { if {$d ne ""} { lappend rects($key) [list $a $b $c $d] } }
}
# how far a layer's rects reach past each edge: {x- x+ y- y+}
proc reach {list} {
    global bx0 by0 bx1 by1
    set r {0 0 0 0}
    foreach q $list {
        lassign $q a b c d
        lset r 0 [expr {max([lindex $r 0], $bx0 - $a)}]; lset r 1 [expr {max([lindex $r 1], $c - $bx1)}]
        lset r 2 [expr {max([lindex $r 2], $by0 - $b)}]; lset r 3 [expr {max([lindex $r 3], $d - $by1)}]
    }
    return $r
}
array set alias {locali li1 metal1 met1 viali mcon}
set outside {}; set nall 0
foreach ly [lsort [array names rects]] {
    if {$ly eq "checkpaint"} continue
    set allow [expr {[info exists frame($ly)] ? $frame($ly) : {}}]
    foreach q $rects($ly) {
        incr nall
        lassign $q x0 y0 x1 y1
        if {$x0 >= $bx0 && $y0 >= $by0 && $x1 <= $bx1 && $y1 <= $by1} continue
        # the parts outside: below, above (whole width), left, right (within the boundary's height)
        set parts {}
        if {$y0 < $by0} { lappend parts [list $x0 $y0 $x1 [expr {min($y1, $by0)}]] }
        if {$y1 > $by1} { lappend parts [list $x0 [expr {max($y0, $by1)}] $x1 $y1] }
        set ya [expr {max($y0, $by0)}]; set yb [expr {min($y1, $by1)}]
        if {$x0 < $bx0 && $ya < $yb} { lappend parts [list $x0 $ya [expr {min($x1, $bx0)}] $yb] }
        if {$x1 > $bx1 && $ya < $yb} { lappend parts [list [expr {max($x0, $bx1)}] $ya $x1 $yb] }
        foreach p $parts {
            if {[covered_by $allow $p]} continue
            lappend outside [list $ly $q]
            break
        }
    }
}
if {![llength $outside]} {
    line outside_boundary "none of $nall shapes (frame's excepted)" 1
} else {
    lassign [lindex $outside 0] ly q
    set name [expr {[info exists alias($ly)] ? $alias($ly) : $ly}]
    set far [reach [list $q]]; set ok [reach [expr {[info exists frame($ly)] ? $frame($ly) : {}}]]
    set worst 0
    foreach side {x- x+ y- y+} d $far a $ok { if {$d - $a > $worst} { set worst [expr {$d - $a}]; set s $side; set dd $d; set aa $a } }
    if {$worst == 0} { set s inside; set dd 0; set aa 0 }
    line outside_boundary "[llength $outside] shapes: $name [um [expr {$dd * $UNIT}]] past $s (frame [um [expr {$aa * $UNIT}]])" 0
}

# --- ports ---
array set pw {}
foreach lb $labels {
    set n [dict get $lb name]
    lappend pw($n) [dict get $lb layer]
}
set pp 1; set miss {}
foreach {n ly cnt} {VGND metal1 2 VPWR metal1 1 VPB nwell 1 VNB pwell 1} {
    if {![info exists pw($n)] || [llength [lsearch -all -exact $pw($n) $ly]] < $cnt} {
        set pp 0; lappend miss $n
    }
}
line power_ports [expr {$pp ? "VGND(2) VPWR VPB VNB" : "missing: [join $miss]"}] $pp

# --- signal pins: on li1, covered by li1, access points ---
set nsig 0
foreach lb $labels {
    if {[dict get $lb use] ne "signal"} continue
    incr nsig
    set n [dict get $lb name]
    set r [dict get $lb rect]
    if {[dict get $lb layer] ne "locali"} { line "pin_$n" "on [dict get $lb layer], not li1" 0; continue }
    if {![covered locali $r]} { line "pin_$n" "label not wholly on li1 paint" 0; continue }
    lassign $r x0 y0 x1 y1
    set pts {}
    # site tracks x = SITE/2 + SITE k, routing tracks y = PITCH/2 + PITCH j
    for {set x [expr {$SITE / 2}]} {$x <= $bx1} {incr x $SITE} {
        for {set y [expr {$PITCH / 2}]} {$y <= $by1} {incr y $PITCH} {
            if {$x - $MCON >= $x0 && $x + $MCON <= $x1 && $y - $MCON >= $y0 && $y + $MCON <= $y1} {
                lappend pts "([format %.2f [expr {$x*$UNIT}]],[format %.2f [expr {$y*$UNIT}]])"
            }
        }
    }
    set k [llength $pts]
    line "pin_access_$n" "$k points [join [lrange $pts 0 2] " "][expr {$k > 3 ? " ..." : ""}]" [expr {$k >= $NACC}]
}
if {$nsig == 0} { line signal_pins "no signal pins" 0 }
finish
