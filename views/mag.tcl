# mag.tcl: read a flat Magic .mag (sky130A, magscale 1 2) and do rectangle-region arithmetic.
# Sourced by the view writers (tclsh). Coordinates stay integers in .mag units (1 = 0.005 um).

namespace eval mag {
    variable UNIT_NM 5
    # Magic stores a contact as its own type, present on both planes it joins: the routing layers a
    # LEF needs, with every Magic type that carries them (sky130A.tech, "types" and "contact").
    variable carries {
        li1  {locali viali polycont ndiffc pdiffc psubdiffcont nsubdiffcont}
        met1 {metal1 viali via1}
        met2 {metal2 via1 via2}
    }
    # types the LEF does not describe (devices, diffusion, poly, bookkeeping)
    variable ignored {checkpaint ndiff pdiff nsubdiff psubdiff poly scnmos scpmos scpmoshvt nmos pmos pmoshvt}
    # wells: pin shapes of VPB and VNB
    variable wells {nwell pwell}
    # antenna data (sky130A.tech: "connect" joins *poly with allfets, and n-, p-active each with its
    # contacts; the extract section's antenna gate types are the fets, its "tiedown" types the
    # diffusion): a transistor's gate is a fet-type rect, joined to the poly that touches it; a
    # diffusion region joins the li1 above it through its contacts
    variable gates {nmos pmos pmoshvt scnmos scpmos scpmoshvt}
    variable diffs {
        ndiff {ndiff ndiffc nsubdiff nsubdiffcont}
        pdiff {pdiff pdiffc psubdiff psubdiffcont}
    }
}

# Read a .mag: dict with keys rects (type -> list of {x0 y0 x1 y1}), labels (list of dicts: layer rect
# name port use class), props (name -> value), magscale. A cell with subcells (use) is refused.
proc mag::read {file} {
    set fh [open $file]; set text [::read $fh]; close $fh
    set sect ""
    set rects [dict create]
    set labels {}
    set props [dict create]
    set scale ""
    set n 0
    foreach l [split $text \n] {
        incr n
        if {[regexp {^<< (\S+) >>$} $l -> sect]} continue
        if {[regexp {^magscale (\d+) (\d+)$} $l -> a b]} { set scale "$a $b"; continue }
        if {[regexp {^use } $l]} { error "$file:$n: subcell (use) in a cell the views expect flat" }
        switch -- $sect {
            labels {
                if {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \d+ \d+ -?\d+ -?\d+ (\S+)$} $l -> ly a b c d name]
                    || [regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $l -> ly a b c d name]} {
                    lappend labels [dict create layer $ly rect [list $a $b $c $d] name $name port "" use "" class ""]
                } elseif {[regexp {^port (\d+) \S+ (\S+) (\S+)$} $l -> num use class]} {
                    if {![llength $labels]} { error "$file:$n: port line before any label" }
                    set last [lindex $labels end]
                    dict set last port $num; dict set last use $use; dict set last class $class
                    lset labels end $last
                } elseif {$l ne ""} { error "$file:$n: label line not understood: $l" }
            }
            properties {
                if {[regexp {^string (\S+) (.*)$} $l -> k v]} { dict set props $k $v }
            }
            end - "" {}
            default {
                if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> a b c d]} {
                    dict lappend rects $sect [list $a $b $c $d]
                } elseif {$l ne ""} { error "$file:$n: line in << $sect >> not understood: $l" }
            }
        }
    }
    if {$scale ne "1 2"} { error "$file: magscale '$scale', expected '1 2' (1 unit = 5 nm)" }
    return [dict create rects $rects labels $labels props $props]
}

# Every paint type of a .mag must be known: carried onto a LEF layer, a well, or ignored on purpose.
proc mag::check_types {m file} {
    variable carries; variable ignored; variable wells
    set known [concat $ignored $wells]
    dict for {l ts} $carries { lappend known {*}$ts }
    foreach t [dict keys [dict get $m rects]] {
        if {$t ni $known} { error "$file: layer type '$t' is not known to the view writer (views/mag.tcl)" }
    }
}

# All rects of the Magic types that carry a LEF layer (li1, met1, met2) or of one Magic type.
proc mag::layer_rects {m layer} {
    variable carries
    set types [expr {[dict exists $carries $layer] ? [dict get $carries $layer] : [list $layer]}]
    set r {}
    foreach t $types {
        if {[dict exists $m rects $t]} { lappend r {*}[dict get $m rects $t] }
    }
    return $r
}

# Region arithmetic: union of add minus union of sub, as rectangles: horizontal slabs between all y
# edges, x intervals per slab, slabs with the same interval merged upward. The result depends only on
# the region, not on how it was cut into rects: sorted by y0, then x0.
proc mag::region {add {sub {}}} {
    set ys {}
    foreach r [concat $add $sub] { lappend ys [lindex $r 1] [lindex $r 3] }
    set ys [lsort -integer -unique $ys]
    set open [dict create]   ;# "x0 x1" -> y0 of the rectangle growing upward
    set out {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set ya [lindex $ys $i]; set yb [lindex $ys [expr {$i + 1}]]
        set iv [intervals $add $ya $yb]
        set iv [subtract $iv [intervals $sub $ya $yb]]
        set next [dict create]
        foreach x $iv {
            if {[dict exists $open $x]} { dict set next $x [dict get $open $x] } else { dict set next $x $ya }
        }
        dict for {x y0} $open {
            if {![dict exists $next $x]} { lappend out [list [lindex $x 0] $y0 [lindex $x 1] $ya] }
        }
        set open $next
    }
    if {[llength $ys]} {
        dict for {x y0} $open { lappend out [list [lindex $x 0] $y0 [lindex $x 1] [lindex $ys end]] }
    }
    return [lsort -command mag::cmp_rect $out]
}
proc mag::cmp_rect {a b} {
    foreach i {1 0 3 2} {
        set d [expr {[lindex $a $i] - [lindex $b $i]}]
        if {$d} { return [expr {$d < 0 ? -1 : 1}] }
    }
    return 0
}
# merged x intervals {x0 x1} of the rects that span the slab ya..yb
proc mag::intervals {rects ya yb} {
    set iv {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        if {$y0 <= $ya && $y1 >= $yb && $x1 > $x0} { lappend iv [list $x0 $x1] }
    }
    set iv [lsort -integer -index 0 $iv]
    set out {}
    foreach x $iv {
        if {[llength $out] && [lindex $x 0] <= [lindex $out end 1]} {
            lset out end 1 [expr {max([lindex $out end 1], [lindex $x 1])}]
        } else { lappend out $x }
    }
    return $out
}
proc mag::subtract {iv cut} {
    foreach c $cut {
        lassign $c c0 c1
        set n {}
        foreach x $iv {
            lassign $x a b
            if {$c1 <= $a || $c0 >= $b} { lappend n $x; continue }
            if {$a < $c0} { lappend n [list $a $c0] }
            if {$c1 < $b} { lappend n [list $c1 $b] }
        }
        set iv $n
    }
    return $iv
}

# .mag units -> microns, 3 decimals, exact (no float drift: 1 unit = 5 nm)
proc mag::um {n} {
    set nm [expr {$n * $mag::UNIT_NM}]
    set s [expr {$nm < 0 ? "-" : ""}]
    set nm [expr {abs($nm)}]
    return [format "%s%d.%03d" $s [expr {$nm / 1000}] [expr {$nm % 1000}]]
}

# Electrical nets: every rect of poly (with the transistor gates), the two diffusions, li1, met1 and
# met2 (with the contact types that carry them) is a node; two rects of one layer that overlap or share
# an edge are joined (a corner touch is not: Magic does not join it either), and a contact rect joins
# its copies on the layers it carries (polycont: poly-li1, ndiffc/pdiffc: diffusion-li1, viali:
# li1-met1, via1: met1-met2). A gate rect joins the poly beside it, never the diffusion beside it: the
# two sides of a transistor stay apart. Returns a dict: layer -> list of {netid rect type}.
# Union-find over all pairs: cells hold a few hundred rects.
proc mag::nets {m} {
    variable carries; variable gates; variable diffs
    set nodes {}
    set layers [dict merge $carries $diffs [dict create poly [concat poly polycont $gates]]]
    foreach layer {poly ndiff pdiff li1 met1 met2} {
        foreach t [dict get $layers $layer] {
            if {![dict exists $m rects $t]} continue
            foreach r [dict get $m rects $t] { lappend nodes [list $layer $t $r] }
        }
    }
    # sorted by left edge: the pair loop stops at the first rect that starts right of rect i
    set nodes [lsort -integer -index {2 0} $nodes]
    set n [llength $nodes]
    for {set i 0} {$i < $n} {incr i} { set P($i) $i }
    proc find {i} { upvar 1 P P; while {$P($i) != $i} { set P($i) $P($P($i)); set i $P($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $nodes $i] li ti ri
        lassign $ri a0 b0 a1 b1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $nodes $j] lj tj rj
            if {[lindex $rj 0] > $a1} break
            if {$li eq $lj || ($ti eq $tj && $ri eq $rj)} {
                lassign $rj c0 d0 c1 d1
                set ox [expr {min($a1, $c1) - max($a0, $c0)}]
                set oy [expr {min($b1, $d1) - max($b0, $d0)}]
                if {$ox < 0 || $oy < 0 || ($ox == 0 && $oy == 0)} continue
                if {$li ne $lj && ($ox == 0 || $oy == 0)} continue
                set x [find $i]; set y [find $j]
                if {$x != $y} { set P($x) $y }
            }
        }
    }
    set out [dict create]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $nodes $i] layer t r
        dict lappend out $layer [list [find $i] $r $t]
    }
    return $out
}

# The rects of one layer on the net that touches rectangle `at` on layer `atlayer` (a pin label);
# with `types`, only the rects of those Magic types.
proc mag::net_rects {nets atlayer at layer {types *}} {
    lassign $at a0 b0 a1 b1
    set ids {}
    foreach nr [expr {[dict exists $nets $atlayer] ? [dict get $nets $atlayer] : {}}] {
        lassign $nr id r
        lassign $r c0 d0 c1 d1
        if {min($a1, $c1) > max($a0, $c0) && min($b1, $d1) > max($b0, $d0)} { lappend ids $id }
    }
    set out {}
    foreach nr [expr {[dict exists $nets $layer] ? [dict get $nets $layer] : {}}] {
        lassign $nr id r t
        if {$id in $ids && ($types eq "*" || $t in $types)} { lappend out $r }
    }
    return $out
}

# Antenna areas of the net under the pin rects `at` (li1), in .mag units squared (1 = 25e-6 um2):
# {gate diff}. gate: the area of every transistor gate on the net (W x L summed: a gate rect is the
# poly over the channel); diff: the area of the diffusion regions on the net (source/drain with their
# contacts; a region shared by two transistors counts once). Both as region areas: no overlap counted
# twice. The kit's LEF counts the same way (its figures are Magic's `lef write` ones).
proc mag::antenna {nets at} {
    variable gates
    set g {}; set d {}
    foreach r $at {
        lappend g {*}[net_rects $nets li1 $r poly $gates]
        foreach l {ndiff pdiff} { lappend d {*}[net_rects $nets li1 $r $l] }
    }
    return [list [area [region $g]] [area [region $d]]]
}
proc mag::area {rects} {
    set a 0
    foreach r $rects { lassign $r x0 y0 x1 y1; incr a [expr {($x1 - $x0) * ($y1 - $y0)}] }
    return $a
}
# an area in .mag units squared as um2, exact, six decimals (the kit LEF's form): 1 unit2 = 25e-6 um2
proc mag::um2 {a} {
    set u [expr {$a * $mag::UNIT_NM * $mag::UNIT_NM}]
    return [format "%d.%06d" [expr {$u / 1000000}] [expr {$u % 1000000}]]
}
