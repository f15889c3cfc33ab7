# delab: Magic Tcl package that draws the delab130 double-height cells.
#
# A cell script does:
#   package require delab
#   delab::cell_begin delab130__xnor2m1_1 6     ;# name, width in 0.46 um sites
#   set n1 [delab::fet nfet lo 0.92 0.61]       ;# devices from magic::gencell
#   ... delab::gate, delab::li, delab::m1, delab::via, delab::pin ...
#   ... delab::li_at lo|hi ..., via_at, m1_at, pin_at ...  ;# lower-row y, mirrored for hi
#   delab::cell_end
# All numbers are microns. The cell is written into $delab::outdir (build/...).

package provide delab 0.1

namespace eval delab {
    variable dir [file dirname [info script]]
    variable outdir [pwd]      ;# where cell_end writes .mag and .gds
    variable param             ;# per-build parameters (e.g. drive), set by the builder
    array set param {drive 1}
    variable cell ""           ;# cell being drawn
    variable nsites 0
    variable devs {}           ;# list of device dicts placed in this cell
    variable nport 0
    variable pins {}           ;# list of {name class use x0 y0 x1 y1}
}

foreach f {template.tcl devices.tcl wiring.tcl pins.tcl views.tcl} {
    source [file join $delab::dir $f]
}
