# pnr.tcl: OpenROAD batch place and route of one block (openroad -exit pnr.tcl).
# Environment:
#   BLK_TOP, BLK_OUT        top module; folder holding the mapped netlist <top>.v, gets every output
#   TECH_LEF, HD_LEF        the kit's tech LEF and hd cell LEF
#   DELAB_LEF               our LEF (SITE delab130_dh and our macros)
#   BLK_UTIL                core utilisation in percent (default: gate block_utilisation of verify/limits.txt)
#   BLK_PDN_WORKAROUND      1 (default): double rows removed around tapcell/pdngen and recreated after;
#                           0: left in (the pdngen fault: VPWR rails where our cells have VGND)
# Steps, each timed into <out>/pnr_times.txt ("step seconds"); every check that fails makes the run
# exit 1 after writing what it has:
#   floorplan (-site unithd -additional_sites delab130_dh), tracks, I/O pins, taps, power grid,
#   power-pin check (pgcheck.tcl), global + detailed placement, check_placement, fillers,
#   global + detailed routing (0 violations), outputs (DEF, Verilog with power, ODB), figures.
source [file join [file dirname [info script]] pgcheck.tcl]
source [file join [file dirname [info script]] util.tcl]

set top  $::env(BLK_TOP)
set out  $::env(BLK_OUT)
set util [expr {[info exists ::env(BLK_UTIL)] ? $::env(BLK_UTIL) : [limit gate block_utilisation]}]
set workaround [expr {[info exists ::env(BLK_PDN_WORKAROUND)] ? $::env(BLK_PDN_WORKAROUND) : 1}]
set TAP sky130_fd_sc_hd__tapvpwrvgnd_1
set DH  delab130_dh

set tfile [open $out/pnr_times.txt w]
set ::t0 [clock milliseconds]
proc step_done {name} {
    set t [clock milliseconds]
    puts $::tfile [format "%-18s %6.1f" $name [expr {($t - $::t0) / 1000.0}]]
    flush $::tfile
    set ::t0 $t
}
set ::fails {}
proc fail {what} { lappend ::fails $what; puts "PNR-FAIL: $what" }
proc finish {} {
    close $::tfile
    set f [open $::out/pnr_status.txt w]
    if {[llength $::fails]} { puts $f "FAIL [join $::fails {; }]" } else { puts $f OK }
    close $f
    exit [expr {[llength $::fails] ? 1 : 0}]
}

# ---- read
read_lef $::env(TECH_LEF)
read_lef $::env(HD_LEF)
read_lef $::env(DELAB_LEF)
read_verilog $out/$top.v
link_design $top
set block [ord::get_db_block]
step_done read

# ---- floorplan: hd rows plus double rows on our site. initialize_floorplan -utilization rounds the
# core height down to whole rows (a 20-cell block came out at 89 %), so the core is sized here: an even
# number of hd rows (every double row covers two), about square, area >= cell area / utilisation.
set dbu [$block getDbUnitsPerMicron]
set area 0.0
foreach i [$block getInsts] {
    set m [$i getMaster]
    set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
set need [expr {$area / ($util / 100.0)}]
set rows [expr {2 * max(1, round(sqrt($need) / 5.44))}]
set cw [expr {ceil($need / ($rows * 2.72) / 0.46) * 0.46}]
set ch [expr {$rows * 2.72}]
# core margin for the power ring and the I/O pins: whole sites across, whole hd rows up (the rows
# snap to multiples of the row height from the die origin)
set mx 5.52; set my 5.44
initialize_floorplan -die_area [list 0 0 [expr {$cw + 2*$mx}] [expr {$ch + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]] \
    -site unithd -additional_sites $DH
puts [format "floorplan: cell area %.1f um2, core %.2f x %.2f um (%d hd rows), %.1f %%" $area $cw $ch $rows \
    [expr {100.0 * $area / ($cw * $ch)}]]
make_tracks   ;# every routing layer at its tech-LEF pitch and offset
step_done floorplan

# I/O pins on the die edge: inputs and outputs on met2 (bottom/top) and met3 (left/right)
place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92 -corner_avoidance 1.38
step_done pins

# ---- taps and power grid, with the double rows removed around them (flow-facts: pdngen puts VPWR on
# our VGND rails when double rows are present; tapcell places taps in unithd rows only anyway)
proc row_record {r} {
    set o [$r getOrigin]
    return [list [$r getName] [$r getSite] [lindex $o 0] [lindex $o 1] \
        [$r getOrient] [$r getDirection] [$r getSiteCount] [$r getSpacing]]
}
set saved {}
if {$workaround} {
    foreach r [$block getRows] {
        if {[[$r getSite] getName] eq $DH} {
            lappend saved [row_record $r]
            odb::dbRow_destroy $r
        }
    }
    puts "pdn workaround: [llength $saved] double rows removed before tapcell/pdngen"
}
tapcell -distance 14 -tapcell_master $TAP
step_done taps

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins {met3 met4}
# a core ring (met3 across, met4 up) in the die margin and the met1 rails extended to it: every via
# stack of the grid lies outside the rows, never over a cell (a stack's met2/met3 pads over a cell
# that draws met2 inside, like lod4, short the cell's net to the rail: pdngen runs before placement,
# and neither the placer nor detailed_route checks cell obstructions against the power grid)
add_pdn_ring -grid grid -layers {met3 met4} -widths 1.0 -spacings 0.6 -core_offsets 0.6
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins -extend_to_core_ring
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met3 met4}
pdngen

if {$workaround} {
    foreach rec $saved {
        lassign $rec name site x y orient dir n spacing
        odb::dbRow_create $block $name $site $x $y $orient $dir $n $spacing
    }
    puts "pdn workaround: [llength $saved] double rows recreated"
}
step_done pdn

# ---- every VPWR/VGND pin shape of every instance on a rail/strap of its own net only
set pg [pgcheck $block]
set pgf [open $out/pgcheck.txt w]; puts $pgf [join [lindex $pg 1] \n]; close $pgf
if {[lindex $pg 0] != 0} { fail "pgcheck: [lindex $pg 0] power pin shapes not on a rail of their own net (after pdngen)" }
step_done pgcheck

# ---- placement
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
global_placement -density [expr {$util / 100.0 + 0.05}] -skip_io
step_done global_place
detailed_placement
optimize_mirroring
step_done detail_place
if {[catch {check_placement -verbose} msg]} { fail "check_placement: $msg" }
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
if {[catch {check_placement -verbose} msg]} { fail "check_placement after fillers: $msg" }
global_connect
# placed cells again: every power pin on its own net's rail
set pg [pgcheck $block]
set pgf [open $out/pgcheck_placed.txt w]; puts $pgf [join [lindex $pg 1] \n]; close $pgf
if {[lindex $pg 0] != 0} { fail "pgcheck: [lindex $pg 0] power pin shapes not on a rail of their own net (placed)" }
set po [pgobs $block]
set pgf [open $out/pgobs.txt w]; puts $pgf [join [lindex $po 1] \n]; close $pgf
if {[lindex $po 0] != 0} { fail "pgobs: [lindex $po 0] cell obstruction/pin shapes touch the power grid" }
step_done fill_check

# ---- routing
set_routing_layers -signal met1-met4
global_route -allow_congestion -verbose
step_done global_route
write_db $out/${top}_groute.odb
detailed_route -output_drc $out/droute_drc.rpt -verbose 0
step_done detail_route
set nviol 0
if {[file exists $out/droute_drc.rpt]} {
    set f [open $out/droute_drc.rpt]
    foreach l [split [read $f] \n] { if {[string match "*violation type*" $l]} { incr nviol } }
    close $f
}
if {$nviol != 0} { fail "detailed_route: $nviol violations (droute_drc.rpt)" }

# ---- outputs
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/${top}_pwr.v
write_db $out/$top.odb
# the logic netlist (equivalence, timing): no taps, no fillers, and without the power grid's pins
# VPWR/VGND (no logic on them; OpenSTA would list them as unconstrained endpoints)
write_verilog -remove_cells {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8} $out/${top}_logic.v
set fh [open $out/${top}_logic.v]; set v [read $fh]; close $fh
regexp {^(.*?module\s+\S+\s*\()([^)]*)(\);.*)$} $v -> head plist tail
set keep {}
foreach p [split $plist ,] { if {[string trim $p] ni {VPWR VGND}} { lappend keep $p } }
regsub -all -line {^\s*inout\s+(VPWR|VGND);\n} $tail "" tail
set fh [open $out/${top}_logic.v w]; puts -nonewline $fh "$head[join $keep ,]$tail"; close $fh

# ---- figures
set f [open $out/pnr_figures.txt w]
set core [$block getCoreArea]; set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
proc um2 {r dbu} { expr {double([$r dx]) * [$r dy] / $dbu / $dbu} }
set kinds [dict create]
foreach i [$block getInsts] {
    set m [$i getMaster]
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    set n [$m getName]
    if {[physical_cell $n]} { set kind physical } elseif {[string match delab130__* $n]} { set kind ours } else { set kind hd }
    dict incr kinds "$kind $n"
    if {[string match *tapvpwrvgnd* $n]} { set taparea [expr {[info exists taparea] ? $taparea + $a : $a}] }
}
# the utilisation the gate judges (util.tcl; run_block runs util_check.tcl on the written ODB)
lassign [block_utilisation $block] cellarea corearea upct
puts $f "die_um        [format %.2f [expr {[$die dx] / double($dbu)}]] x [format %.2f [expr {[$die dy] / double($dbu)}]]"
puts $f "core_um2      [format %.1f [um2 $core $dbu]]"
puts $f "cell_area_um2 [format %.1f $cellarea]   (logic cells, without taps and fillers)"
puts $f "tap_area_um2  [format %.1f [expr {[info exists taparea] ? $taparea : 0}]]"
puts $f "utilisation   [format %.1f $upct] %   (logic cells / core)"
puts $f "droute_viol   $nviol"
foreach k [lsort [dict keys $kinds]] { puts $f "cell          $k [dict get $kinds $k]" }
close $f
# wire length by layer, into the log (run_block copies it into the report)
report_wire_length -net * -detailed_route -summary
step_done write
finish
