# plot.tcl: the datasheet's plot, an SVG written as text (sourced by docs/datasheet.tcl).
#   svg_plot HEAD PANELS SERIES LEGEND -> the SVG text
#     HEAD    lines of text above the plot, the first a title, the rest set in (the catalogue's targets
#             and their verdicts)
#     PANELS  {title unit ...}: one panel per quantity, side by side, sharing the load axis
#     SERIES  a list of dicts {corner who points}: who "ours" (solid, filled circles) or "kit" (dashed,
#             open squares); points a list of {load_fF value_1 value_2 ...}, one value a panel
#     LEGEND  the two line styles' names {ours kit} (kit "": no kit curve), the kit's on a line of its own
# The load axis is logarithmic (the Liberty's load indices are geometric); values linear from 0.
# Every plotted point is a line of its own, its coordinates to 0.1 px and its value in its <title>,
# so that a moved point is one changed line (docs/check_datasheets, tests/gates/regen svg).
set PLOT_COLOUR {tt #1f5fbf ss #c0302a ff #2a9a3a}
set GRID {stroke="#cccccc" stroke-width="0.5"}

# axis ticks: 1, 2 or 5 times a power of ten, about n steps from 0 to at least max
proc nice_ticks {max {n 6}} {
    if {$max <= 0} { set max 1 }
    set raw [expr {$max / $n}]
    set p [expr {10 ** floor(log10($raw))}]
    foreach m {1 2 5 10} { if {$m * $p >= $raw} { set step [expr {$m * $p}]; break } }
    set t {}
    for {set k 0} {$k * $step < $max + 1e-9 * $step} {incr k} { lappend t [expr {$k * $step}] }
    lappend t [expr {$k * $step}]
    return $t
}
proc fmt_tick {v} { return [expr {$v == round($v) ? [format %.0f $v] : [format %g $v]}] }
proc xml {s} { return [string map {& &amp; < &lt; > &gt; \" &quot;} $s] }

proc svg_plot {head panels series legend} {
    global PLOT_COLOUR GRID
    set pw 250; set ph 180               ;# px: one panel's plot area
    set ml 52; set gap 78; set mt [expr {18 + 15 * [llength $head]}]
    set np [expr {[llength $panels] / 2}]
    set W [expr {$ml + $np * $pw + ($np - 1) * $gap + 16}]
    set H [expr {$mt + $ph + 78}]
    # the load range over every series: decades that hold it
    set lo 1e9; set hi 0
    foreach s $series { foreach p [dict get $s points] { set lo [expr {min($lo, [lindex $p 0])}]; set hi [expr {max($hi, [lindex $p 0])}] } }
    set L0 [expr {log10($lo)}]; set L1 [expr {log10($hi)}]
    if {$L1 - $L0 < 1} { set L0 [expr {$L1 - 1}] }
    # the load ticks: 1, 2 and 5 times the powers of ten inside the range
    set xt {}
    for {set d [expr {int(floor($L0))}]} {$d <= int(ceil($L1))} {incr d} {
        foreach m {1 2 5} {
            set v [expr {$m * 10.0 ** $d}]
            if {log10($v) >= $L0 - 1e-9 && log10($v) <= $L1 + 1e-9} { lappend xt $v }
        }
    }
    set o {}
    lappend o "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\"\
        font-family=\"sans-serif\" font-size=\"11\">" "<rect width=\"$W\" height=\"$H\" fill=\"#ffffff\"/>"
    set y 16
    foreach l $head { lappend o "<text x=\"[expr {$y == 16 ? 8 : 24}]\" y=\"$y\">[xml $l]</text>"; incr y 15 }
    for {set k 0} {$k < $np} {incr k} {
        lassign [lrange $panels [expr {2 * $k}] [expr {2 * $k + 1}]] title unit
        set x0 [expr {$ml + $k * ($pw + $gap)}]; set y0 [expr {$mt + $ph}]
        set vmax 0
        foreach s $series { foreach p [dict get $s points] { set vmax [expr {max($vmax, [lindex $p [expr {$k + 1}]])}] } }
        set yt [nice_ticks $vmax]
        set top [lindex $yt end]
        # the frame, the value grid and its labels, the load decades
        foreach v $yt {
            set yy [format %.1f [expr {$y0 - $ph * $v / $top}]]
            lappend o "<line x1=\"$x0\" y1=\"$yy\" x2=\"[expr {$x0 + $pw}]\" y2=\"$yy\" $GRID/>"
        }
        foreach v $xt {
            set xx [format %.1f [expr {$x0 + $pw * (log10($v) - $L0) / ($L1 - $L0)}]]
            lappend o "<line x1=\"$xx\" y1=\"$mt\" x2=\"$xx\" y2=\"$y0\" $GRID/>"
        }
        lappend o "<rect x=\"$x0\" y=\"$mt\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"#000000\"/>"
        foreach v $yt {
            set yy [format %.1f [expr {$y0 - $ph * $v / $top + 4}]]
            lappend o "<text x=\"[expr {$x0 - 4}]\" y=\"$yy\" text-anchor=\"end\">[fmt_tick $v]</text>"
        }
        foreach v $xt {
            set xx [format %.1f [expr {$x0 + $pw * (log10($v) - $L0) / ($L1 - $L0)}]]
            lappend o "<text x=\"$xx\" y=\"[expr {$y0 + 14}]\" text-anchor=\"middle\">[fmt_tick $v]</text>"
        }
        lappend o "<text x=\"[expr {$x0 + $pw / 2}]\" y=\"[expr {$y0 + 28}]\" text-anchor=\"middle\">load (fF)</text>" \
            "<text x=\"[expr {$x0 + $pw / 2}]\" y=\"[expr {$mt - 5}]\" text-anchor=\"middle\" font-weight=\"bold\">[xml "$title ($unit)"]</text>"
        # the series: a line through the points, then each point
        foreach s $series {
            set c [dict get $s corner]; set col [dict get $PLOT_COLOUR $c]; set kit [expr {[dict get $s who] eq "kit"}]
            set xy {}
            foreach p [dict get $s points] {
                set v [lindex $p [expr {$k + 1}]]
                lappend xy [list [format %.1f [expr {$x0 + $pw * (log10([lindex $p 0]) - $L0) / ($L1 - $L0)}]] \
                    [format %.1f [expr {$y0 - $ph * $v / $top}]] [lindex $p 0] $v]
            }
            lappend o "<polyline fill=\"none\" stroke=\"$col\" stroke-width=\"1.2\"[expr {$kit ? { stroke-dasharray="5,3"} : ""}]\
                points=\"[join [lmap q $xy { join [lrange $q 0 1] , }] " "]\"/>"
            foreach q $xy {
                lassign $q px py l v
                set t "<title>$c [dict get $s who] [format %.1f $l] fF: [format %.1f $v] $unit</title>"
                if {$kit} {
                    lappend o "<rect x=\"[format %.1f [expr {$px - 2.5}]]\" y=\"[format %.1f [expr {$py - 2.5}]]\" width=\"5\" height=\"5\" fill=\"#ffffff\" stroke=\"$col\">$t</rect>"
                } else {
                    lappend o "<circle cx=\"$px\" cy=\"$py\" r=\"2.5\" fill=\"$col\">$t</circle>"
                }
            }
        }
    }
    # the legend: corners by colour, ours and the kit's by line
    set y [expr {$mt + $ph + 48}]; set x $ml
    foreach c {tt ss ff} {
        lappend o "<line x1=\"$x\" y1=\"[expr {$y - 4}]\" x2=\"[expr {$x + 18}]\" y2=\"[expr {$y - 4}]\" stroke=\"[dict get $PLOT_COLOUR $c]\" stroke-width=\"3\"/>" \
            "<text x=\"[expr {$x + 22}]\" y=\"$y\">$c</text>"
        incr x 52
    }
    lassign $legend ours kit
    incr x 20
    lappend o "<circle cx=\"[expr {$x + 9}]\" cy=\"[expr {$y - 4}]\" r=\"2.5\" fill=\"#000000\"/>" \
        "<line x1=\"$x\" y1=\"[expr {$y - 4}]\" x2=\"[expr {$x + 18}]\" y2=\"[expr {$y - 4}]\" stroke=\"#000000\"/>" \
        "<text x=\"[expr {$x + 22}]\" y=\"$y\">[xml $ours]</text>"
    if {$kit ne ""} {
        set y [expr {$y + 16}]; set x $ml
        lappend o "<line x1=\"$x\" y1=\"[expr {$y - 4}]\" x2=\"[expr {$x + 18}]\" y2=\"[expr {$y - 4}]\" stroke=\"#000000\" stroke-dasharray=\"5,3\"/>" \
            "<rect x=\"[expr {$x + 6.5}]\" y=\"[expr {$y - 6.5}]\" width=\"5\" height=\"5\" fill=\"#ffffff\" stroke=\"#000000\"/>" \
            "<text x=\"[expr {$x + 22}]\" y=\"$y\">[xml $kit]</text>"
    }
    lappend o "</svg>"
    return "[join $o \n]\n"
}
