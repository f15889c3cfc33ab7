# lvs.tcl: netgen batch LVS of a routed block (netgen -batch source lvs.tcl).
# Environment: BLK_TOP; LVS_LAYOUT (Magic's extracted SPICE of the merged GDS); LVS_VERILOG (the routed
# netlist with power pins, from OpenROAD); LVS_CDL (the kit's CDL and our cells' hand CDL, the
# schematics of the cells); LVS_SETUP (the kit's netgen setup); LVS_OUT (report file); LVS_LAYOUT_TOP
# (optional: the layout's top cell when it is not named BLK_TOP, a flattened copy's).
set top $::env(BLK_TOP)
set ltop [expr {[info exists ::env(LVS_LAYOUT_TOP)] ? $::env(LVS_LAYOUT_TOP) : $top}]
set l [readnet spice $::env(LVS_LAYOUT)]
set s -1
foreach c $::env(LVS_CDL) {
    if {$s < 0} { set s [readnet spice $c] } else { readnet spice $c $s }
}
readnet verilog $::env(LVS_VERILOG) $s
lvs "$l $ltop" "$s $top" $::env(LVS_SETUP) $::env(LVS_OUT) -json
