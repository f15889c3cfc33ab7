# extract.tcl: Magic batch extraction of the merged block GDS for LVS.
#   magic -dnull -noconsole -rcfile <sky130A.magicrc> extract.tcl </dev/null
# Environment: EXT_GDS (merged GDS), BLK_TOP, EXT_DIR (working folder; gets the .ext files and
# <top>.spice). Hierarchical extraction (one subcircuit a cell), labels from the GDS text layers.
set gds $::env(EXT_GDS)
set top $::env(BLK_TOP)
cd $::env(EXT_DIR)
if {[catch {
    gds readonly true
    gds read $gds
    load $top
    select top cell
    extract all
    ext2spice lvs
    ext2spice -o $top.spice
} msg]} {
    puts "EXTRACT-ERROR: $msg"
}
quit -noprompt
