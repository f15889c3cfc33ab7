# Extract a cell in Magic batch mode.
#   env DELAB_OUT   folder with <cell>.mag (extraction files are written there, never beside a source)
#   env DELAB_CELL  cell name
#   env DELAB_PATH  optional: a folder to add to Magic's search path (kit cells read at run time)
# Writes <cell>.lvs.spice (devices only, for netgen), <cell>.c.spice (devices + C),
# <cell>.rc_raw.spice (devices + R + C as extresist writes it: each net's capacitance counted about
# twice) and <cell>.rc.spice (devices + R network + each net pair's capacitance once, from the C-only
# extraction: verify/cap_once.tcl). Every figure of the project comes from <cell>.rc.spice.
set out $env(DELAB_OUT)
set cell $env(DELAB_CELL)
if {[info exists env(DELAB_PATH)]} { addpath $env(DELAB_PATH) }
cd $out
load $cell
# keep every .ext in the build folder, even for a kit cell read from $PDK_ROOT
extract path $out

# 1. devices only, for LVS (ext2spice lvs drops the parasitics)
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice -o $cell.lvs.spice

# 2. devices + coupling and area capacitance, from the same .ext
ext2spice cthresh 0
ext2spice -o $cell.c.spice

# 3. devices + R + C
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $cell.rc_raw.spice

# Magic writes the capacitors in hash order, different from run to run (the same set of elements).
# ngspice's numbers depend slightly on element order (mcc4_1's clock delay moved by 0.3 %), so the
# capacitors are written in one order: nodes of each sorted, lines sorted, numbered again.
proc canon_caps {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set caps {}; set first -1; set rest {}
    foreach l $lines {
        if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s+(.+)$} $l -> a b v]} {
            if {$first < 0} { set first [llength $rest] }
            lappend caps [list {*}[lsort [list $a $b]] $v]
            continue
        }
        lappend rest $l
    }
    if {$first < 0} return
    set i 0; set out {}
    foreach c [lsort -unique $caps] { lappend out "C$i [join $c]"; incr i }
    set fh [open $file w]; puts -nonewline $fh [join [linsert $rest $first {*}$out] \n]; close $fh
}
canon_caps $cell.c.spice

# 4. the R network of (3) with the capacitance of (2), each net's once
source [file join [file dirname [info script]] cap_once.tcl]
cap_once $cell.c.spice $cell.rc_raw.spice $cell.rc.spice
quit -noprompt
