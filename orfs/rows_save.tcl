# rows_save.tcl: ORFS hook before tapcell (PRE_TAPCELL_TCL, orfs/delab130.mk). pdngen with double-height
# rows present puts VPWR on rails that must be VGND (a VPWR-VGND short that routing and the grid check
# do not report), and tapcell places the kit's taps in unithd rows only: the double rows (our site,
# delab130_dh) are written to $RESULTS_DIR/delab130_rows.txt and removed here, and orfs/rows_restore.tcl
# recreates them after pdngen (each ORFS stage is its own OpenROAD process: the rows travel in a file).
set block [ord::get_db_block]
set fh [open [file join $::env(RESULTS_DIR) delab130_rows.txt] w]
set n 0
foreach r [$block getRows] {
    if {[[$r getSite] getName] ne "delab130_dh"} continue
    lassign [$r getOrigin] x y
    puts $fh [list [$r getName] [$r getOrient] $x $y [$r getDirection] [$r getSiteCount] [$r getSpacing]]
    odb::dbRow_destroy $r
    incr n
}
close $fh
puts "delab130: $n double rows removed before tapcell and pdngen (orfs/rows_save.tcl)"
