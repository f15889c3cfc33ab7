# rows_restore.tcl: ORFS hook after pdngen (POST_PDN_TCL, orfs/delab130.mk): the double rows
# orfs/rows_save.tcl removed before tapcell are created again, as they were (name, site, origin,
# orientation, direction, sites, spacing), from $RESULTS_DIR/delab130_rows.txt.
set block [ord::get_db_block]
set site ""
foreach lib [[ord::get_db] getLibs] { set s [$lib findSite delab130_dh]; if {$s ne "NULL" && $s ne ""} { set site $s } }
if {$site eq ""} { error "delab130: no site delab130_dh in the libraries read (ADDITIONAL_LEFS)" }
set fh [open [file join $::env(RESULTS_DIR) delab130_rows.txt]]
set n 0
foreach l [split [read $fh] \n] {
    if {$l eq ""} continue
    lassign $l name orient x y dir count spacing
    odb::dbRow_create $block $name $site $x $y $orient $dir $count $spacing
    incr n
}
close $fh
puts "delab130: $n double rows recreated after pdngen (orfs/rows_restore.tcl)"
