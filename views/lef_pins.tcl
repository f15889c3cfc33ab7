# lef_pins.tcl: do the LEF's pins sit on the layout's pin shapes? (run with tclsh)
#
#   tclsh views/lef_pins.tcl LEF MAGDIR
#
# MAGDIR holds <cell>/<cell>.mag, built from source. For every MACRO of the LEF:
#   - a built layout of that name exists, and every cell of MAGDIR has a MACRO;
#   - every signal-pin RECT equals a port-label rectangle of that pin on locali (li1) in the .mag, and
#     lies wholly on li1 paint (locali or a contact type carrying li1);
#   - every locali port label of the .mag is a RECT of that pin in the LEF (no pin shape left out);
#   - VPWR and VGND RECTs equal their metal1 port labels, one for one, and lie on met1 paint;
#   - a signal pin's met1 RECTs lie wholly on the met1 of that pin's own net (joined to its li1 label
#     through mcon), and no OBS met1 RECT overlaps the met1 of a signal pin's net (a router must be
#     able to land on every pin).
# Written apart from the writer (its own LEF and .mag reading) so that it checks, not repeats, it.
# Prints one line "lef_pins  <detail>  PASS|FAIL" (and the first problems); exit 1 on FAIL.

lassign $argv lef magdir
set U 200.0   ;# .mag units per micron (magscale 1 2)
set problems {}
# connectivity (poly with its gates, diffusion, li1, met1, met2 nets of a flat .mag) comes from views/mag.tcl
source [file join [file dirname [info script]] mag.tcl]
proc bad {msg} { lappend ::problems $msg }

# --- LEF: macro -> pin -> list of {layer x0 y0 x1 y1} in .mag units ---
set fh [open $lef]; set text [read $fh]; close $fh
set lefpins [dict create]
set macro ""; set pin ""; set layer ""
foreach line [split $text \n] {
    set w [regexp -all -inline {\S+} [lindex [split $line #] 0]]
    switch -- [lindex $w 0] {
        MACRO { set macro [lindex $w 1]; dict set lefpins $macro [dict create] }
        PIN   { set pin [lindex $w 1]; dict set lefpins $macro $pin {} }
        OBS   { set pin "<OBS>"; dict set lefpins $macro $pin {} }
        LAYER { set layer [lindex $w 1] }
        RECT {
            if {$macro eq "" || $pin eq ""} continue
            set r {}
            foreach v [lrange $w 1 4] {
                set u [expr {$v * $U}]
                if {abs($u - round($u)) > 1e-6} { bad "$macro $pin: RECT $v off the 5 nm grid" }
                lappend r [expr {int(round($u))}]
            }
            dict set lefpins $macro $pin [concat [dict get $lefpins $macro $pin] [list [concat $layer $r]]]
        }
        END {
            if {[lindex $w 1] eq $pin} { set pin "" } elseif {[lindex $w 1] eq $macro} { set macro "" }
        }
    }
}

# --- .mag: paint per type, port labels ---
proc readmag {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set paint [dict create]; set labels {}; set sect ""
    foreach l [split $t \n] {
        if {[regexp {^<< (\S+) >>} $l -> sect]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} { dict lappend paint $sect [list $a $b $c $d] }
        if {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $l -> ly a b c d n]} {
            set cur [list $n $ly [list $a $b $c $d]]
        }
        if {[regexp {^port } $l] && [info exists cur]} { lappend labels $cur; unset cur }
    }
    return [list $paint $labels]
}
# Magic types that carry li1 / met1 (sky130A.tech contact section: a contact is on both planes)
array set CARRY {
    li1  {locali viali polycont ndiffc pdiffc psubdiffcont nsubdiffcont}
    met1 {metal1 viali via1}
}
# is rectangle r covered by the union of rects? (every slab between y edges, x intervals joined)
proc covered {rects r} {
    lassign $r x0 y0 x1 y1
    set ys [list $y0 $y1]
    foreach q $rects { foreach y [list [lindex $q 1] [lindex $q 3]] { if {$y > $y0 && $y < $y1} { lappend ys $y } } }
    set ys [lsort -real -unique $ys]
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set ya [lindex $ys $i]; set yb [lindex $ys [expr {$i+1}]]
        set iv {}
        foreach q $rects { lassign $q a b c d; if {$b <= $ya && $d >= $yb && $c > $x0 && $a < $x1} { lappend iv [list $a $c] } }
        set reach $x0
        foreach q [lsort -integer -index 0 $iv] {
            if {[lindex $q 0] > $reach} break
            set reach [expr {max($reach, [lindex $q 1])}]
        }
        if {$reach < $x1} { return 0 }
    }
    return 1
}

set cells [lsort [lmap f [glob -nocomplain -directory $magdir */*.mag] { file rootname [file tail $f] }]]
set nrect 0; set nmac 0
foreach c $cells { if {![dict exists $lefpins $c]} { bad "cell $c has no MACRO" } }
dict for {macro pins} $lefpins {
    set mf [file join $magdir $macro $macro.mag]
    if {![file exists $mf]} { bad "MACRO $macro: no built layout $mf"; continue }
    incr nmac
    lassign [readmag $mf] paint labels
    foreach lay {li1 met1} {
        set P($lay) {}
        foreach t $CARRY($lay) { if {[dict exists $paint $t]} { lappend P($lay) {*}[dict get $paint $t] } }
    }
    # label shapes per pin on the layers the LEF uses for them
    set shapes [dict create]
    foreach lb $labels {
        lassign $lb n ly r
        if {$ly eq "locali" && $n ni {VPWR VGND VPB VNB}} { dict lappend shapes $n [concat li1 $r] }
        if {$ly eq "metal1" && $n in {VPWR VGND}} { dict lappend shapes $n [concat met1 $r] }
    }
    array unset netm1
    set nets [mag::nets [mag::read $mf]]
    set sigm1 {}
    dict for {n rs} $shapes {
        if {$n in {VPWR VGND}} continue
        set netm1($n) {}
        foreach r $rs { lappend netm1($n) {*}[mag::net_rects $nets li1 [lrange $r 1 end] met1] }
        lappend sigm1 {*}$netm1($n)
    }
    dict for {pin rs} $pins {
        if {$pin in {VPB VNB}} continue
        if {$pin eq "<OBS>"} {
            foreach r $rs {
                if {[lindex $r 0] ne "met1"} continue
                lassign [lrange $r 1 end] a0 b0 a1 b1
                foreach q $sigm1 {
                    lassign $q c0 d0 c1 d1
                    if {min($a1,$c1) > max($a0,$c0) && min($b1,$d1) > max($b0,$d0)} {
                        bad "$macro OBS: met1 RECT [lmap v [lrange $r 1 end] {expr {$v/$U}}] covers a signal pin's met1"; break
                    }
                }
            }
            continue
        }
        if {![dict exists $shapes $pin]} { bad "$macro $pin: LEF pin with no li1/met1 port label in the layout"; continue }
        foreach r $rs {
            incr nrect
            set lay [lindex $r 0]
            if {$pin ni {VPWR VGND} && $lay eq "met1"} {
                if {![covered $netm1($pin) [lrange $r 1 end]]} { bad "$macro $pin: met1 RECT [lmap v [lrange $r 1 end] {expr {$v/$U}}] is not on the pin's own net" }
                continue
            }
            if {$pin in {VPWR VGND} ? $lay ne "met1" : $lay ne "li1"} { bad "$macro $pin: RECT on $lay"; continue }
            if {$r ni [dict get $shapes $pin]} { bad "$macro $pin: RECT [lmap v [lrange $r 1 end] {expr {$v/$U}}] is no pin shape of the layout" }
            if {![covered $P($lay) [lrange $r 1 end]]} { bad "$macro $pin: RECT [lmap v [lrange $r 1 end] {expr {$v/$U}}] not wholly on $lay paint" }
        }
    }
    dict for {pin rs} $shapes {
        foreach r $rs {
            if {![dict exists $pins $pin] || $r ni [dict get $pins $pin]} { bad "$macro $pin: layout pin shape [lrange $r 1 end] missing from the LEF" }
        }
    }
}
set ok [expr {[llength $problems] == 0 && $nmac > 0}]
puts [format "%-22s %-44s %s" lef_pins "$nmac macros, $nrect pin rects, [llength $problems] problems" [expr {$ok ? "PASS" : "FAIL"}]]
foreach p [lrange $problems 0 9] { puts "    $p" }
exit [expr {!$ok}]
