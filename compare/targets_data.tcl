# targets_data.tcl CATALOGUE OUT: the figures each catalogue cell is judged on (compare/targets.tcl),
# gathered from this run into one text file, a figure a line: "<cell> <key> <value...>".
#   area            um2, the cell's LEF SIZE (lib/delab130.lef, which a test holds equal to the layout's)
#   delay_tt/_ss    worst delay (ps) on the bench of verify/sim.tcl (R+C-extracted netlist, kit inv_2
#   energy_tt/_ss   drivers, 5 fF a output): energy per toggle (fJ), the cell's VPWR plus what its input
#                   drivers draw from their supplies
#                   (a reduced-swing output's to the middle of its stated swing, the catalogue's rule;
#                   a clocked cell's from verify/sim_dynamic.tcl)
#   kit_*           the same of the kit reference (build/kit, compare/kit_refs; kit cells swing fully: timed
#                   at VDD/2), and kit_area its boundary
#   pincap PIN C    every input's capacitance at tt (pF, lib/delab130__tt_025C_1v80.lib)
#   kit_pincap C    the largest input capacitance of the kit reference's cells (the kit's tt Liberty)
#   maxcap OUT C KC full|reduced   every output's max_capacitance at tt, ours and its kit counterpart's
#   dont_use 0|1    the Liberty's dont_use (a lab cell: exempt from the max_capacitance rule)
#   met2 LAYERS     the layers at metal2 and above the cell's .mag holds ("-" for none)
# A cell of cells/ whose build or reference simulation is missing gets a line "<cell> missing <what>".
# targets_data.tcl --layers MAG prints the met2 figure of one .mag (the gate cases, tests/gates/targets).
source [file join [file dirname [file normalize [info script]]] kitref.tcl]
set top $KITREF_TOP
lassign $argv catalogue out
set lef [readfile [file join $top lib delab130.lef]]
set ourlib [file join $top lib delab130__tt_025C_1v80.lib]
set lines {}
proc put {args} { global lines; lappend lines [join $args] }
# the metal2-and-above layers of a .mag: its paint sections and its labels' layers
proc upper_layers {mag} {
    set found {}
    foreach l [split [readfile $mag] \n] {
        if {[regexp {^<< (\S+) >>} $l -> ly] || [regexp {^rlabel (\S+) } $l -> ly]} {
            if {[regexp {^(metal[2-5]|via[1-4]|m[2-5]contact|mimcap2?|mimcapcontact|mim2?cap.*|pad|rdl)$} $ly]} { lappend found $ly }
        }
    }
    return [expr {[llength $found] ? [join [lsort -unique $found] ,] : "-"}]
}
if {$catalogue eq "--layers"} { puts [upper_layers $out]; exit 0 }
foreach l [split [readfile $catalogue] \n] {
    if {![regexp {^cell\s+(\S+)\s+(\S+)} $l -> cell ref]} continue
    set metaf [file join $top cells $cell $cell.meta]
    if {![file exists $metaf]} continue
    set meta [read_meta $metaf]
    put $cell built 1
    if {[regexp "MACRO $cell\\s.*?SIZE (\\S+) BY (\\S+) ;" $lef -> w h]} {
        put $cell area [format %.4f [expr {$w * $h}]]
    } else { put $cell missing "LEF macro" }
    set b [file join $top build cells $cell]
    set dyn [is_dynamic $meta]
    foreach c {tt ss} {
        set s [read_sim [file join $b [expr {$dyn ? "dyn_$c.txt" : "sim_$c.txt"}]]]
        if {[dict exists $s worst_delay_ps] && [dict get $s function] eq "PASS"} {
            # a reduced-swing output timed to the middle of its stated swing (verify/sim.tcl)
            put $cell delay_$c [dict get $s [expr {[dict exists $s worst_delay_swing_ps] ? "worst_delay_swing_ps" : "worst_delay_ps"}]]
            put $cell energy_$c [dict get $s energy_fj]
        } else { put $cell missing "simulation at $c" }
    }
    set mag [file join $b $cell.mag]
    if {[file exists $mag]} { put $cell met2 [upper_layers $mag] } else { put $cell missing "layout" }
    if {[catch {lib_cell_info $ourlib $cell} li]} { put $cell missing "tt Liberty"; continue }
    put $cell dont_use [dict get $li dont_use]
    foreach p [dict get $meta inputs] { put $cell pincap $p [dict get $li cap $p] }
    set swing [expr {[dict exists $meta swing] && [dict get $meta swing] ne "full" ? "reduced" : "full"}]
    put $cell ref $ref
    if {$ref eq "-"} {
        foreach o [dict get $meta outputs] { put $cell maxcap $o [dict get $li maxcap $o] - $swing }
        continue
    }
    # the reference: its figures from build/kit, its Liberty's capacitances, its area from its layout
    if {[catch {ref_match $ref $meta} m]} { put $cell missing "kit reference: $m"; continue }
    foreach c {tt ss} {
        set s [read_sim [file join $top build kit [ref_name $ref] sim_$c.txt]]
        if {[dict exists $s worst_delay_ps] && [dict get $s function] eq "PASS"} {
            put $cell kit_delay_$c [dict get $s worst_delay_ps]
            put $cell kit_energy_$c [dict get $s energy_fj]
        } else { put $cell missing "kit reference simulation at $c (build/kit/[ref_name $ref])" }
    }
    set ka 0.0; set kcap 0.0
    foreach km $m {
        lassign $km k pm
        set ki [lib_cell_info [kit_lib_file] $k]
        regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [readfile [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $k.mag]] -> x0 y0 x1 y1
        set ka [expr {$ka + ($x1 - $x0) * ($y1 - $y0) * 0.005 * 0.005}]
        foreach p [dict get $ki inputs] { set kcap [expr {max($kcap, [dict get $ki cap $p])}] }
        foreach o [dict get $meta outputs] {
            if {[dict exists $pm $o]} { set kmax($o) [dict get $ki maxcap [dict get $pm $o]] }
        }
    }
    put $cell kit_area [format %.4f $ka]
    put $cell kit_pincap [format %.7f $kcap]
    foreach o [dict get $meta outputs] { put $cell maxcap $o [dict get $li maxcap $o] $kmax($o) $swing }
    unset -nocomplain kmax
}
writefile $out "[join $lines \n]\n"
