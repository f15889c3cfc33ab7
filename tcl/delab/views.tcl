# views.tcl: finish a cell (flatten, standard-cell device types, boundary, mask hints, ports)
# and write its .mag and .gds into $delab::outdir.

# Properties as Magic stores them, in internal units.
proc delab::cell_properties {} {
    variable H
    set w [u [width]]
    set props [list FIXED_BBOX "0 0 $w [u $H]"]
    foreach {layer ys} [hint_bands] {
        set r {}
        foreach {y0 y1} $ys { lappend r 0 [u $y0] $w [u $y1] }
        lappend props MASKHINTS_$layer [join $r " "]
    }
    return $props
}

proc delab::cell_end {} {
    variable cell; variable devs; variable outdir; variable sctype; variable H
    set draw ${cell}__draw
    set flat ${cell}__flat
    # 1. flatten the generator's device cells into one flat cell
    load $draw
    select top cell
    if {[lsearch [cellname list allcells] $flat] >= 0} { cellname delete $flat }
    flatten $flat
    load $flat
    # 2. the generator's nwell per pfet is replaced by the template's one merged nwell
    select top cell
    erase nwell
    rect nwell -0.19 1.305 [expr {[width] + 0.19}] [expr {$H - 1.305}]
    # 3. standard-cell device types over every gate (Magic then writes areaid.standardc 81/4)
    tech unlock *
    foreach d $devs {
        set l [dict get $d l]
        foreach g [dict get $d gates] {
            rect $sctype([dict get $d kind]) [expr {$g - $l/2}] [dict get $d y0] [expr {$g + $l/2}] [dict get $d y1]
        }
    }
    # 4. ports, boundary, mask hints
    power_pins
    label_pins
    foreach {k v} [cell_properties] { property $k $v }
    # 5. write: the drawing cell is dropped, the flat cell takes the cell's name
    cellname delete $draw
    if {[lsearch [cellname list allcells] $cell] >= 0} { cellname delete $cell }
    cellname rename $flat $cell
    set here [pwd]
    file mkdir $outdir
    cd $outdir
    save $cell
    fix_mag_hints $cell.mag
    # 6. the GDS is written from the saved .mag, reloaded: in the drawing session Magic 8.3.629 drops
    # some MASKHINTS rectangles from the GDS (the upper nsdm band of tgmux2_1, xnor2m2_1, incbit_1,
    # xor3pg_1, xor3tg_1 went missing: nsdm.1 beside a kit fill cell); the reloaded cell writes all
    # of them, and the GDS is then what any later reload of the .mag gives
    cellname delete $cell
    load $cell -silent
    gds write $cell
    cd $here
}

# Magic 8.3.629 saves MASKHINTS_* set from Tcl as empty strings; put the values back into the
# .mag so that a reload gives the same GDS (tested in verify/).
proc delab::fix_mag_hints {mag} {
    set fh [open $mag]; set text [read $fh]; close $fh
    foreach {k v} [cell_properties] {
        if {![string match MASKHINTS_* $k]} continue
        if {[regexp "string $k \[^\n\]*\[0-9\]" $text]} continue
        regsub "string $k\[^\n\]*\n" $text "" text
        regsub "<< end >>" $text "string $k $v\n<< end >>" text
    }
    set fh [open $mag w]; puts -nonewline $fh $text; close $fh
}
