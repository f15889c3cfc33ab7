# extract_rc.tcl: the merged block GDS flattened and extracted with R and C as every cell is (Magic batch:
#   magic -dnull -noconsole -rcfile <sky130A.magicrc> extract_rc.tcl </dev/null).
# Environment: EXT_GDS (merged GDS), BLK_TOP, EXT_DIR (working folder).
# The top cell is flattened into <top>_flat (only the top cell's labels kept: the block's own pins name
# nets, so no two nets share a name), saved there, and extracted by verify/extract.tcl, the cells' own
# extraction: <top>_flat.lvs.spice (devices), .c.spice (devices + C), .rc.spice (devices + the R
# network + each net's capacitance once, from the C-only extraction: verify/cap_once.tcl).
set top $::env(BLK_TOP)
cd $::env(EXT_DIR)
if {[catch {
    gds readonly true
    gds read $::env(EXT_GDS)
    load $top
    flatten -dotoplabels ${top}_flat
    load ${top}_flat
    save ${top}_flat
} msg]} {
    puts "EXTRACT-ERROR: $msg"
    quit -noprompt
}
set ::env(DELAB_OUT) [pwd]
set ::env(DELAB_CELL) ${top}_flat
source [file join [file dirname [info script]] .. .. verify extract.tcl]
