# DRC gate case nwell: a tab GATE_D um wide hanging from the merged nwell (bottom edge y 1.305) 0.6 um
# down into the lower row (nwell width). The cell is 6 sites wide and the tab 0.96 from its left edge,
# so that two tabs of the abutment array (the cell beside its mirror image) stay 1.27 apart (nwell.2a).
# delab::cell_end repaints the template's nwell over the whole cell, so the tab is painted into the
# written cell, which is then saved and written the way cell_end writes it (its .mag hints put back,
# GDS from the reloaded .mag)
package require delab
set d $env(GATE_D)
set c drcgate__nwell
delab::cell_begin $c 6
delab::cell_end
set here [pwd]
cd $delab::outdir
load $c
delab::rect nwell 0.96 0.705 [expr {0.96 + $d}] 1.305
save $c
delab::fix_mag_hints $c.mag
cellname delete $c
load $c -silent
gds write $c
cd $here
