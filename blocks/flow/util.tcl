# util.tcl: block utilisation (OpenROAD odb), sourced by pnr.tcl (its figure) and util_check.tcl (the gate).
#   physical_cell MASTER     1 for a physical-only cell (kit taps and fillers), not counted as logic
#   block_utilisation BLOCK  {cell_um2 core_um2 percent}: the area of the placed logic cells (every
#                            placed instance but taps and fillers) over the core area
#   utilisation_check BLOCK  {ok line}: ok 1 when the utilisation is within gate block_utilisation +-
#                            gate block_utilisation_tol of verify/limits.txt (bounds included)
source [file join [file dirname [info script]] ../../verify/limits.tcl]

proc physical_cell {name} { regexp {__(fill|tap)} $name }

proc block_utilisation {block} {
    set dbu [$block getDbUnitsPerMicron]
    set cells 0.0
    foreach i [$block getInsts] {
        if {![$i isPlaced]} continue
        set m [$i getMaster]
        if {[physical_cell [$m getName]]} continue
        set cells [expr {$cells + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    }
    set c [$block getCoreArea]
    set core [expr {double([$c dx]) * [$c dy] / $dbu / $dbu}]
    if {$core <= 0} { error "utilisation: the block has no core area" }
    return [list $cells $core [expr {100.0 * $cells / $core}]]
}

proc utilisation_check {block} {
    set target [limit gate block_utilisation]
    set tol [limit gate block_utilisation_tol]
    lassign [block_utilisation $block] cells core u
    set ok [expr {$u >= $target - $tol && $u <= $target + $tol}]
    set line [format "utilisation %.2f %% (logic cells %.1f um2 / core %.1f um2), limit %s +- %s %%" \
        $u $cells $core $target $tol]
    return [list $ok $line]
}
