# Extract a cell from its GDS in Magic batch mode, for LVS of the layout as written (verify/lvs_gds).
#   env DELAB_OUT   a scratch folder holding only <cell>.gds: no .mag of the cell can be found from it
#   env DELAB_CELL  cell name (the GDS's structure)
# Writes <cell>.gds.spice (devices only, as ext2spice lvs) and the .ext files in DELAB_OUT; devices,
# connectivity and ports come from the GDS layers as Magic's GDS input style reads them (hvtp makes a
# pfet_01v8_hvt, a label on a pin layer makes a port), never from the .mag the GDS was written from.
set out $env(DELAB_OUT)
set cell $env(DELAB_CELL)
cd $out
gds read $cell.gds
# a GDS without the structure: stop, no netlist (load would make an empty cell)
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "ERROR: no structure $cell in $cell.gds"
    quit -noprompt
}
load $cell
extract path $out
# devices and connectivity only: parasitics are not LVS's
extract no all
extract all
ext2spice lvs
ext2spice -o $cell.gds.spice
quit -noprompt
