# template.tcl: the double-height frame (two sky130_fd_sc_hd rows, the upper one flipped).
#
#   y = 5.44  VGND  met1 rail 0.48 wide  -+
#             nmos (upper half)           | upper row: an hd row flipped about y = 2.72
#             pmos                        |
#   y = 2.72  VPWR  met1 rail (shared)   -+
#             pmos                        | lower row: an hd row as the kit draws it
#             nmos                        |
#   y = 0     VGND  met1 rail            -+
#
# One merged nwell spans both pmos regions. Implants, hvtp and npc are full-width bands
# (mask hints) placed where the kit's hd cells have them, so our cells abut kit cells.

namespace eval delab {
    # frame (um)
    variable SITE     0.46     ;# unithd site width
    variable H        5.44     ;# double height = 2 x 2.72
    variable MID      2.72     ;# VPWR rail centre
    variable RAIL_M1  0.48     ;# met1 rail width (sow)
    variable RAIL_LI  0.17     ;# li1 rail width, as the hd cells
    # device slots in the lower half (the upper half is the mirror image about MID)
    variable N_TOP    0.885    ;# nmos diff top edge: li1 strip ends 0.02 above, 0.17 below the gate band (li.3)
    variable P_BOT    1.485    ;# pmos diff bottom edge: nwell encloses pdiff by 0.18 (diff/tap.8)
    variable N_MAXW   0.61     ;# nmos diff bottom >= 0.275: its li1 stays 0.17 from the VGND li1 rail (li.3)
    variable P_MAXW   0.96     ;# pmos li1 top <= 2.465: 0.17 below the VPWR li1 rail (li.3)
    variable BAND     1.16     ;# poly-contact centre: licon 1.075..1.245 inside npc 0.975..1.345 (licon.9 npc 0.1)
}

# microns -> Magic internal units (after "snap internal" with magscale 1 2: 1 unit = 5 nm)
proc delab::u {x} { return [expr {int(round($x * 200.0))}] }

# y of a lower-half coordinate in the given half (hi = mirrored about the VPWR rail)
proc delab::my {half y} {
    variable H
    if {$half eq "hi"} { return [expr {$H - $y}] }
    return $y
}

# paint a rectangle (um) on a Magic layer
proc delab::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

proc delab::width {} { variable SITE; variable nsites; return [expr {$nsites * $SITE}] }

# Start a new cell of nsites sites and draw its frame.
proc delab::cell_begin {name nsites} {
    variable cell $name
    variable devs {}
    variable pins {}
    variable nport 0
    set ::delab::nsites $nsites
    if {![string is integer -strict $nsites] || $nsites < 2} {
        error "cell width must be a whole number of sites (>= 2), got '$nsites'"
    }
    snap internal
    # draw into a fresh cell of our own: never load an older <name>.mag from disk (stale geometry)
    set draw ${name}__draw
    if {[lsearch [cellname list allcells] $draw] >= 0} { cellname delete $draw }
    cellname create $draw
    load $draw -silent
    frame
}

# The frame: rails, mcons on the site grid, wells. Implant bands are properties (see views.tcl).
proc delab::frame {} {
    variable H; variable MID; variable RAIL_M1; variable RAIL_LI; variable SITE; variable nsites
    set w [width]
    foreach y [list 0 $MID $H] {
        rect metal1 0 [expr {$y - $RAIL_M1/2}] $w [expr {$y + $RAIL_M1/2}]
        rect locali 0 [expr {$y - $RAIL_LI/2}] $w [expr {$y + $RAIL_LI/2}]
        # one mcon per site, centred on x = 0.23 + 0.46 k, as the hd cells (ct.1: 0.17 square)
        for {set k 0} {$k < $nsites} {incr k} {
            set xc [expr {$SITE/2 + $k*$SITE}]
            rect viali [expr {$xc-0.085}] [expr {$y-0.085}] [expr {$xc+0.085}] [expr {$y+0.085}]
        }
    }
    # one merged nwell: 1.305 .. 4.135, 0.19 past both cell edges (as the hd cells)
    rect nwell -0.19 1.305 [expr {$w + 0.19}] [expr {$H - 1.305}]
    # pwell under the nmos regions (body of every nmos, port VNB)
    rect pwell 0 0 $w 1.305
    rect pwell 0 [expr {$H - 1.305}] $w $H
}

# Mask-hint bands (um), the same x-extent as the cell: {layer y0 y1 ...}
proc delab::hint_bands {} {
    variable H
    return [list \
        NSDM [list -0.19 1.015  [expr {$H-1.015}] [expr {$H+0.19}]] \
        PSDM [list 1.355 [expr {$H-1.355}]] \
        HVTP [list 1.25 [expr {$H-1.25}]] \
        NPC  [list 0.975 1.345 [expr {$H-1.345}] [expr {$H-0.975}]] ]
}
