# write_gds.tcl: write a cell's GDS from its accepted .mag, outside the sandbox (Magic batch mode), so
# that the GDS of a grading is the layout the checks read, never a file the student's build wrote.
#   env DELAB_OUT   folder holding <cell>.mag (grade/accept_mag.tcl's copy); the GDS is written there
#   env DELAB_CELL  the cell
# The same steps as delab::cell_end's last ones (a saved .mag reloaded, then written).
cd $env(DELAB_OUT)
load $env(DELAB_CELL) -silent
gds write $env(DELAB_CELL)
quit -noprompt
