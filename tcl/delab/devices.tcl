# devices.tcl: transistors from the kit's own generator (magic::gencell), placed in a half-row.
#
# A device is made with no gate contact and no metal (topc/botc 0, via* 0): the template puts every
# gate contact in the npc band between nmos and pmos, and the cell script does the wiring.
# nmos sit against the band from below (lower half), pmos from above; the upper half is mirrored.

namespace eval delab {
    variable gen_of
    array set gen_of {
        nfet    sky130_fd_pr__nfet_01v8
        pfet    sky130_fd_pr__pfet_01v8
        pfethvt sky130_fd_pr__pfet_01v8_hvt
    }
    variable sctype
    array set sctype { nfet scnfet pfet scpfet pfethvt scpfethvt }
}

# Place a transistor.
#   kind  nfet | pfet | pfethvt
#   half  lo (lower row) | hi (upper row, mirrored)
#   x     x of the first gate centre (um)
#   w, l  width and length of one finger (um); nf fingers side by side, sharing diffusion
# Returns a dict: kind half x w l nf, gates {x ...}, sd {{x y0 y1} ...} (li1 strips, left to right),
# y0/y1 (diffusion extent).
# The generator's own rules put a contact 0.06 from the gate (licon.11 of a plain transistor): gate
# pitch l + 0.29. fet_sc (below) draws at the standard-cell pitch.
proc delab::fet {kind half x w {l 0.15} {nf 1}} {
    return [place_fet $kind $half $x $w $l $nf 0.29 {}]
}

# A transistor at the standard-cell contact pitch, as the kit's hd cells draw it: a contact 0.05 from
# a standard-cell gate (licon.11, scnfet/scpfet: 0.05 instead of 0.055), so the gate pitch is l + 0.27
# (0.42 at L 0.15); diffusion 0.04 past the end contacts (licon.5a) and at least 0.06 above and below
# them (licon.5c: 0.06 in one direction). A two-gate chain is then 1.09 wide and fits a 3-site cell
# with 0.145 to each edge (diff spacing 0.27 to the neighbour, difftap.3). Same arguments as
# delab::fet; edge, if given, puts the diffusion edge that faces the gate band at that lower-row y
# (default: against the band, N_TOP / P_BOT).
# The source/drain contacts (and the li1 0.08 above and below them, li.5) stay inside the slot's li1
# (0.17 from the rail li1, li.3); a pmos may then be wider than the slot, up to 1.10 (as the kit's hd
# pmos, 1.0): its diffusion runs on toward the VPWR rail past its contacts (a diffusion of the other
# row mirrored there stays 0.27 away, difftap.3).
proc delab::fet_sc {kind half x w {l 0.15} {nf 1} {edge ""}} {
    variable N_TOP; variable P_BOT; variable N_MAXW; variable P_MAXW
    if {$kind eq "nfet"} {
        if {$w > $N_MAXW + 1e-9} { error "nfet w=$w exceeds the nmos slot ($N_MAXW um)" }
        if {$edge eq ""} { set edge $N_TOP }
        set c [expr {$edge - $w/2.0}]
        set lo [expr {$N_TOP - $N_MAXW - 0.02}]; set hi [expr {$N_TOP + 0.02}]
    } else {
        if {$w > 1.10 + 1e-9} { error "$kind w=$w exceeds 1.10 (the pmos slot and 0.14 toward the rail)" }
        if {$edge eq ""} { set edge $P_BOT }
        set c [expr {$edge + $w/2.0}]
        set lo [expr {$P_BOT - 0.02}]; set hi [expr {$P_BOT + $P_MAXW + 0.02}]
    }
    # contact half-height: 0.06 inside the diffusion, its li1 inside the slot
    set h [expr {min(($w - 0.12)/2.0, $hi - $c - 0.08, $c - $lo - 0.08)}]
    if {$h < 0.085 - 1e-9} { error "$kind w=$w at edge $edge: no room for a contact inside the slot" }
    # the generator draws contacts (w - 2 x 0.04) x diffcov % tall, centred
    set cov [expr {100.0 * 2.0 * $h / ($w - 0.08)}]
    return [place_fet $kind $half $x $w $l $nf 0.27 \
        [list gate_to_diffcont 0.135 diff_extension 0.26 diff_surround 0.04 diffcov $cov] $edge \
        [expr {$h + 0.08}]]
}

# The placement shared by fet and fet_sc: sd = the S/D strip pitch less l (contact + 2 x its distance
# to the gate), gen = extra generator parameters (its layout rules), lih = half the height of the
# li1 over each source/drain contact (default: 0.02 past the diffusion, the generator's own).
proc delab::place_fet {kind half x w l nf sd gen {edge ""} {lih ""}} {
    variable gen_of; variable devs
    variable N_TOP; variable P_BOT; variable N_MAXW; variable P_MAXW
    if {![info exists gen_of($kind)]} { error "unknown device kind '$kind' (nfet, pfet, pfethvt)" }
    if {$half ni {lo hi}} { error "half must be lo or hi, got '$half'" }
    if {$kind eq "nfet"} {
        if {$w > $N_MAXW + 1e-9} { error "nfet w=$w exceeds the nmos slot ($N_MAXW um)" }
        if {$edge eq ""} { set edge $N_TOP }
        set yc [expr {$edge - $w/2.0}]
    } else {
        if {$lih eq "" && $w > $P_MAXW + 1e-9} { error "$kind w=$w exceeds the pmos slot ($P_MAXW um)" }
        if {$edge eq ""} { set edge $P_BOT }
        set yc [expr {$edge + $w/2.0}]
    }
    if {$lih eq ""} { set lih [expr {$w/2.0 + 0.02}] }
    set yc [my $half $yc]
    set name [magic::gencell_makecell sky130::$gen_of($kind) \
        w $w l $l nf $nf m 1 guard 0 topc 0 botc 0 full_metal 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$gen]
    set pitch [expr {$l + $sd}]
    # the generator centres the device on its origin
    set x0 [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set ox [expr {$x + ($nf - 1) * $pitch / 2.0}]
    getcell $name child 0 0 parent [u $ox] [u $yc]
    set gates {}
    set sdl {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$x + $i*$pitch}] }
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sdl [list [expr {$x - $pitch/2.0 + $i*$pitch}] [expr {$yc - $lih}] [expr {$yc + $lih}]]
    }
    set d [dict create kind $kind half $half x $x w $w l $l nf $nf gates $gates sd $sdl \
               y0 [expr {$yc - $w/2.0}] y1 [expr {$yc + $w/2.0}]]
    lappend devs $d
    return $d
}

# li1 strip of source/drain terminal i (0 = leftmost) of device d: {x y0 y1}
proc delab::sd {d i} { return [lindex [dict get $d sd] $i] }

# Gate poly of column x in a half: joins every device of this half with a gate at x and runs on
# into the npc band (to y 1.085 .. 1.235 around the contact centre line).
proc delab::gate_poly {half x} {
    variable devs; variable BAND
    set yb [my $half $BAND]
    set lo [expr {$yb - 0.075}]; set hi [expr {$yb + 0.075}]; set l ""
    foreach d $devs {
        if {[dict get $d half] ne $half} continue
        foreach g [dict get $d gates] {
            if {abs($g - $x) > 1e-6} continue
            set l [dict get $d l]
            # the diffusion edge that faces the band
            set y [expr {([dict get $d kind] eq "nfet") == ($half eq "lo") ? [dict get $d y1] : [dict get $d y0]}]
            if {$y < $lo} { set lo $y }
            if {$y > $hi} { set hi $y }
        }
    }
    if {$l eq ""} { error "no device has a gate at x=$x in half $half" }
    rect poly [expr {$x - $l/2}] $lo [expr {$x + $l/2}] $hi
}

# The poly and licon of a poly contact centred at (x, y) real: licon 0.17 (licon.1); poly encloses it
# by 0.05 and by 0.08 on two sides (licon.8, licon.8a). Its li1 is the caller's.
proc delab::poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Poly contact centred at x in the npc band of a half. Returns its li1 pad {x0 y0 x1 y1}.
proc delab::gate_pad {half x} {
    variable BAND
    poly_contact $x [my $half $BAND]
    # li1 0.08 past the licon on two sides (li.5); 0.21 tall so the routing track y = 1.19 fits on it
    set pad [list [expr {$x - 0.165}] [my $half 1.075] [expr {$x + 0.165}] [my $half 1.285]]
    rect locali {*}$pad
    return $pad
}

# Poly bar in the npc band from x0 to x1 (0.15 wide, under the contact centre line).
proc delab::poly_bar {half x0 x1} {
    variable BAND
    set yb [my $half $BAND]
    rect poly $x0 [expr {$yb - 0.075}] $x1 [expr {$yb + 0.075}]
}

# Gate column plus its contact at x + dx (|dx| <= 0.06 keeps the pad over the gate poly).
proc delab::gate {half x {dx 0.0}} {
    gate_poly $half $x
    return [gate_pad $half [expr {$x + $dx}]]
}

# --- both rows -------------------------------------------------------------------------------------
# A double-height cell holds devices in both rows; only poly and diffusion pass under the VPWR rail
# (li1 and met1 carry the rail there), so a net that both rows need crosses as one of these.

# Gate column through both rows: one poly line at x (real coordinates) joining every device of either
# half whose gate is at x, under the VPWR rail between the rows, so one input drives a lower-row and an
# upper-row device. reach: further y the line must also cover (a contact on it, delab::poly_pad).
# The generator's own poly ends 0.13 past each device (poly.8); the column fills between them.
proc delab::gate_column {x args} {
    variable devs
    set ys $args; set l ""
    foreach d $devs {
        foreach g [dict get $d gates] {
            if {abs($g - $x) > 1e-6} continue
            set l [dict get $d l]
            lappend ys [dict get $d y0] [dict get $d y1]
        }
    }
    if {$l eq ""} { error "gate_column: no device has a gate at x=$x" }
    rect poly [expr {$x - $l/2}] [tcl::mathfunc::min {*}$ys] [expr {$x + $l/2}] [tcl::mathfunc::max {*}$ys]
}

# Poly step: a gate column moving from x0 to x1 at height y (real), 0.15 tall (poly.1a); the two
# column parts meet it. Used where a column must move aside (another column, a diffusion contact).
proc delab::poly_step {x0 x1 y} {
    rect poly [expr {min($x0,$x1) - 0.075}] [expr {$y - 0.075}] [expr {max($x0,$x1) + 0.075}] [expr {$y + 0.075}]
}

# Poly contact centred at (x, y) real, anywhere a poly line runs (delab::gate_pad is the one in a gate
# band): poly 0.27 x 0.33 (licon.8 0.05, licon.8a 0.08 in y), licon 0.17 (licon.1), li1 0.33 x 0.21
# (li.5: 0.08 past the licon on both x sides). Magic writes its npc (licon on poly needs it, 0.1 around)
# and bridges gaps under 0.27 to the gate band's npc. Returns the li1 pad {x0 y0 x1 y1}.
proc delab::poly_pad {x y} {
    poly_contact $x $y
    set pad [list [expr {$x - 0.165}] [expr {$y - 0.105}] [expr {$x + 0.165}] [expr {$y + 0.105}]]
    rect locali {*}$pad
    return $pad
}

# Poly wire: a vertical poly line at x (real) from y0 to y1, 0.15 wide (poly.1a), e.g. the part of a
# gate column that runs beside another row's devices to its contact.
proc delab::poly_line {x y0 y1} { rect poly [expr {$x - 0.075}] $y0 [expr {$x + 0.075}] $y1 }

# p-diffusion contact centred at (x, y) real, away from any device: licon 0.17 (licon.1) on pdiff that
# encloses it by 0.04 in x (licon.5a) and 0.06 in y (licon.5c), li1 0.08 past the licon above and below
# (li.5). With a pdiff strip from a pmos's source/drain diffusion it carries that node under the VPWR
# rail into the other row's pmos region (inside the merged nwell and the psdm band: y 1.485 .. 3.955).
# Returns the li1 pad {x0 y0 x1 y1}.
proc delab::pdiff_pad {x y} {
    rect pdiff [expr {$x - 0.125}] [expr {$y - 0.145}] [expr {$x + 0.125}] [expr {$y + 0.145}]
    rect pdc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set pad [list [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]]
    rect locali {*}$pad
    return $pad
}
