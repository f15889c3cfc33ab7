# pgcheck.tcl: the power-pin check of a placed block (OpenROAD odb), sourced by pnr.tcl.
#   pgcheck BLOCK  ->  {count lines}
# For every placed instance and every VPWR/VGND pin shape of its master on a routing layer (LEF PORT rectangles, moved by the
# instance's placement): the shape must overlap (positive area) a special-wire shape (rail or strap)
# of the net its pin is connected to, on the same layer, and must not touch (overlap or abut) any
# special-wire shape of another power net on that layer. count is the number of shapes that fail;
# lines says why, one a shape (at most 50), then a summary line.
# This is what catches the pdngen double-row fault (VPWR followpin rails where our cells have VGND)
# and a cell LEF whose VPWR and VGND are swapped; detailed_route and check_power_grid do not.
# special-wire rectangles of the power nets: dict net -> {layer x0 y0 x1 y1} list (vias by layer)
proc pg_shapes {block} {
    set sw [dict create]
    foreach n [$block getNets] {
        if {[$n getSigType] ni {POWER GROUND}} continue
        dict set sw [$n getName] {}
        foreach w [$n getSWires] {
            foreach b [$w getWires] {
                if {[$b isVia]} {
                    lassign [$b getViaXY] vx vy
                    set v [$b getBlockVia]
                    set boxes [expr {$v ne "NULL" ? [$v getBoxes] : [[$b getTechVia] getBoxes]}]
                    foreach x $boxes {
                        dict lappend sw [$n getName] [list [[$x getTechLayer] getName] \
                            [expr {$vx + [$x xMin]}] [expr {$vy + [$x yMin]}] [expr {$vx + [$x xMax]}] [expr {$vy + [$x yMax]}]]
                    }
                } else {
                    dict lappend sw [$n getName] [list [[$b getTechLayer] getName] \
                        [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
                }
            }
        }
    }
    return $sw
}

# a master rectangle in die coordinates, for an instance placed R0 / MX / MY / R180
proc inst_rect {inst g} {
    set bb [$inst getBBox]
    set bx [$bb xMin]; set by [$bb yMin]
    set W [[$inst getMaster] getWidth]; set H [[$inst getMaster] getHeight]
    set gx0 [$g xMin]; set gy0 [$g yMin]; set gx1 [$g xMax]; set gy1 [$g yMax]
    switch [$inst getOrient] {
        R0   { return [list [expr {$bx+$gx0}] [expr {$by+$gy0}] [expr {$bx+$gx1}] [expr {$by+$gy1}]] }
        MX   { return [list [expr {$bx+$gx0}] [expr {$by+$H-$gy1}] [expr {$bx+$gx1}] [expr {$by+$H-$gy0}]] }
        MY   { return [list [expr {$bx+$W-$gx1}] [expr {$by+$gy0}] [expr {$bx+$W-$gx0}] [expr {$by+$gy1}]] }
        R180 { return [list [expr {$bx+$W-$gx1}] [expr {$by+$H-$gy1}] [expr {$bx+$W-$gx0}] [expr {$by+$H-$gy0}]] }
        default { error "pgcheck: [$inst getName] has orientation [$inst getOrient]" }
    }
}

proc pgcheck {block} {
    set dbu [$block getDbUnitsPerMicron]
    set sw [pg_shapes $block]
    set nets [dict keys $sw]
    set bad 0; set checked 0; set lines {}
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} continue
        foreach it [$inst getITerms] {
            set mt [$it getMTerm]
            set pin [$mt getName]
            if {$pin ni {VPWR VGND}} continue
            set net [$it getNet]
            set own [expr {$net eq "NULL" ? "" : [$net getName]}]
            foreach mp [$mt getMPins] {
                foreach g [$mp getGeometry] {
                    set L [$g getTechLayer]
                    if {$L eq "NULL" || [$L getType] ne "ROUTING"} continue
                    set lay [$L getName]
                    lassign [inst_rect $inst $g] x0 y0 x1 y1
                    incr checked
                    set on 0; set other {}
                    foreach nn $nets {
                        if {![dict exists $sw $nn]} continue
                        foreach s [dict get $sw $nn] {
                            lassign $s sl sx0 sy0 sx1 sy1
                            if {$sl ne $lay} continue
                            if {$nn eq $own} {
                                if {$sx0 < $x1 && $x0 < $sx1 && $sy0 < $y1 && $y0 < $sy1} { set on 1 }
                            } elseif {$sx0 <= $x1 && $x0 <= $sx1 && $sy0 <= $y1 && $y0 <= $sy1} {
                                lappend other $nn
                            }
                        }
                    }
                    if {!$on || [llength $other]} {
                        incr bad
                        if {[llength $lines] < 50} {
                            set why [expr {$own eq "" ? "pin unconnected" : ($on ? "" : "on no $own rail/strap")}]
                            if {[llength $other]} { append why [expr {$why eq "" ? "" : ", "}] "touches [lsort -unique $other]" }
                            lappend lines [format "%s (%s) %s %s %.3f %.3f %.3f %.3f: %s" [$inst getName] \
                                [[$inst getMaster] getName] $pin $lay [expr {$x0/double($dbu)}] \
                                [expr {$y0/double($dbu)}] [expr {$x1/double($dbu)}] [expr {$y1/double($dbu)}] $why]
                        }
                    }
                }
            }
        }
    }
    lappend lines "pgcheck: $checked power pin shapes, $bad not on a rail/strap of their own net only"
    return [list $bad $lines]
}

# pgobs BLOCK -> {count lines}: no shape of the power grid (rails, rings, straps, via pads) overlaps or
# touches, on its layer, an obstruction or a signal pin shape of a placed instance (routing layers).
# A via stack over a cell that draws met2 inside is a short neither the placer nor detailed_route
# reports.
proc pgobs {block} {
    set dbu [$block getDbUnitsPerMicron]
    set sw [pg_shapes $block]
    set all {}
    dict for {n l} $sw { foreach s $l { lappend all [concat $n $s] } }
    set bad 0; set checked 0; set lines {}
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} continue
        set m [$inst getMaster]
        set geos {}
        foreach g [$m getObstructions] { lappend geos [list OBS $g] }
        foreach mt [$m getMTerms] {
            if {[$mt getSigType] in {POWER GROUND}} continue
            foreach mp [$mt getMPins] { foreach g [$mp getGeometry] { lappend geos [list [$mt getName] $g] } }
        }
        foreach pg $geos {
            lassign $pg what g
            set L [$g getTechLayer]
            if {$L eq "NULL" || [$L getType] ne "ROUTING"} continue
            set lay [$L getName]
            lassign [inst_rect $inst $g] x0 y0 x1 y1
            incr checked
            foreach s $all {
                lassign $s n sl sx0 sy0 sx1 sy1
                if {$sl ne $lay} continue
                if {$sx0 <= $x1 && $x0 <= $sx1 && $sy0 <= $y1 && $y0 <= $sy1} {
                    incr bad
                    if {[llength $lines] < 50} {
                        lappend lines [format "%s (%s) %s %s %.3f %.3f %.3f %.3f: touches %s" [$inst getName] \
                            [$m getName] $what $lay [expr {$x0/double($dbu)}] [expr {$y0/double($dbu)}] \
                            [expr {$x1/double($dbu)}] [expr {$y1/double($dbu)}] $n]
                    }
                    break
                }
            }
        }
    }
    lappend lines "pgobs: $checked obstruction and signal pin shapes, $bad touching the power grid"
    return [list $bad $lines]
}
