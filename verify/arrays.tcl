# Place a built cell in the two DRC arrangements and run Magic's full DRC on each.
#   env DELAB_OUT  folder holding <cell>.mag (from build_cell.tcl); env DELAB_CELL  the cell
# Arrangements (written as <cell>__taps and <cell>__abut, .mag and .gds, into DELAB_OUT):
#   taps: kit tap column | cell | kit tap column  (a tap column = tapvpwrvgnd_1 in both rows)
#   abut: row 1: taps | fill | cell | cell mirrored in X | kit inv_1 in each row | cell flipped | fill | taps
#         row 2 (stacked on row 1): taps | cell | fill | cell rotated 180 | taps
#   (fill = the kit's fill_1 in both rows, as the placer's filler step puts it: no implant, so an
#   implant of ours that stops short of the cell edge leaves a notch KLayout flags, nsdm.1 / psdm.1)
# Writes drc.txt: one line per arrangement "<name> <error count>", then the errors.
set out $env(DELAB_OUT)
set cell $env(DELAB_CELL)
set TAP sky130_fd_sc_hd__tapvpwrvgnd_1
set INV sky130_fd_sc_hd__inv_1
set FILL sky130_fd_sc_hd__fill_1
proc u {x} { return [expr {int(round($x * 200.0))}] }
snap internal
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
cd $out
load $cell
set bb [property FIXED_BBOX]
set W [expr {[lindex $bb 2] / 200.0}]
set H 5.44

# place cell c with its lower-left at (x,y) um; orient: 0, h (mirror in X), v (flip), 180
proc place {c x y {orient 0}} {
    global H
    load $c -silent
    set bb [property FIXED_BBOX]
    set w [expr {[lindex $bb 2] / 200.0}]
    set h [expr {[lindex $bb 3] / 200.0}]
    load $::arr
    switch $orient {
        0   { getcell $c child 0 0 parent [u $x] [u $y] }
        h   { getcell $c h child 0 0 parent [u [expr {$x + $w}]] [u $y] }
        v   { getcell $c v child 0 0 parent [u $x] [u [expr {$y + $h}]] }
        180 { getcell $c 180 child 0 0 parent [u [expr {$x + $w}]] [u [expr {$y + $h}]] }
    }
    return [expr {$x + $w}]
}
# a double-height column of kit cells: one in the lower row, the same flipped in the upper row
proc kitcol {c x y} { place $c $x $y 0; return [place $c $x [expr {$y + 2.72}] v] }

set report {}
proc run_drc {name} {
    global report
    load $name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n 0; set lines {}
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        foreach b $boxes {
            lappend lines [format "  %-60s at %s" $why [join [lmap v $b {format %.3f [expr {$v/200.0}]}] " "]]
        }
    }
    lappend report "$name $n" {*}$lines
    save $name
    gds write $name
}

set arr ${cell}__taps
load $arr -silent
set x [kitcol $TAP 0 0]
set x [place $cell $x 0]
kitcol $TAP $x 0
run_drc $arr

set arr ${cell}__abut
load $arr -silent
set x [kitcol $TAP 0 0]
set x [kitcol $FILL $x 0]
set x [place $cell $x 0]
set x [place $cell $x 0 h]
set x [kitcol $INV $x 0]
set x [place $cell $x 0 v]
set x [kitcol $FILL $x 0]
kitcol $TAP $x 0
set x [kitcol $TAP 0 $H]
set x [place $cell $x $H]
set x [kitcol $FILL $x $H]
set x [place $cell $x $H 180]
kitcol $TAP $x $H
run_drc $arr

set fh [open drc.txt w]; puts $fh [join $report \n]; close $fh
quit -noprompt
