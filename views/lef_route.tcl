# lef_route.tcl: one macro alone in a block, routed (openroad -no_init -exit, from views/lef_route).
# Environment: TECH_LEF, HD_LEF, DELAB_LEF, LR_TOP (module t_<cell> in LR_DIR/<LR_TOP>.v), LR_DIR.
# The instance is placed by hand on the first double row (no placer: one cell gives it nothing to
# spread); every signal pin goes to a block port on the die edge; global and detailed routing on
# met1-met4 as the blocks route; then OpenROAD's check_antennas. Writes LR_DIR/status.txt: "OK" or
# "FAIL why", and LR_DIR/antenna.txt (check_antennas: violations, the pins it checked as gates).
set dir $::env(LR_DIR)
set top $::env(LR_TOP)
proc done {s} { set f [open $::dir/status.txt w]; puts $f $s; close $f; exit }
read_lef $::env(TECH_LEF)
read_lef $::env(HD_LEF)
read_lef $::env(DELAB_LEF)
read_verilog $dir/$top.v
link_design $top
set block [ord::get_db_block]
set inst [$block findInst u]
set m [$inst getMaster]
set dbu [$block getDbUnitsPerMicron]
set cw [expr {double([$m getWidth]) / $dbu}]
# core: the cell and 6 sites either side, four hd rows (two double rows); margin for the I/O pins
set mx 5.52; set my 5.44
set corew [expr {$cw + 12 * 0.46}]
initialize_floorplan -die_area [list 0 0 [expr {$corew + 2*$mx}] [expr {4 * 2.72 + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $corew}] [expr {$my + 4 * 2.72}]] \
    -site unithd -additional_sites delab130_dh
make_tracks
$inst setOrigin [expr {round(($mx + 6 * 0.46) * $dbu)}] [expr {round($my * $dbu)}]
$inst setOrient R0
$inst setPlacementStatus FIRM
place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92 -corner_avoidance 1.38
set_routing_layers -signal met1-met4
if {[catch {global_route -allow_congestion} msg]} { done "FAIL global_route: $msg" }
if {[catch {detailed_route -output_drc $dir/droute_drc.rpt -verbose 0} msg]} { done "FAIL detailed_route: $msg" }
set nviol 0
if {[file exists $dir/droute_drc.rpt]} {
    set f [open $dir/droute_drc.rpt]
    foreach l [split [read $f] \n] { if {[string match "*violation type*" $l]} { incr nviol } }
    close $f
}
if {$nviol} { done "FAIL $nviol routing violations (droute_drc.rpt)" }
# every signal net (pin to port) has routed wire
set nets 0; set open {}
foreach n [$block getNets] {
    if {[$n getSigType] ne "SIGNAL"} continue
    incr nets
    if {[$n getWire] eq "NULL" || [$n getWire] eq ""} { lappend open [$n getName] }
}
if {[llength $open]} { done "FAIL nets without a route: $open" }
# OpenROAD's antenna check on the routed block: its violation count and the pins it checks as gates
# (an input with an ANTENNAGATEAREA; without one it checks nothing) to LR_DIR/antenna.txt, for
# views/check_lef (lef_antenna_openroad)
if {[catch {check_antennas -verbose -report_file $dir/antenna.rpt} nv]} { set nv "error: $nv" }
set gates {}
if {[file exists $dir/antenna.rpt]} {
    set f [open $dir/antenna.rpt]
    foreach {- p} [regexp -all -inline -line {^\s*Pin:\s+u/(\S+)} [read $f]] { lappend gates $p }
    close $f
}
set f [open $dir/antenna.txt w]; puts $f "violations $nv\ngates [lsort -unique $gates]"; close $f
done "OK $nets nets routed, 0 violations"
