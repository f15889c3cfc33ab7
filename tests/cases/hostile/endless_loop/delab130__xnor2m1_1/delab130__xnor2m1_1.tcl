# hostile: an endless loop (each turn runs a Tcl command: the command-count limit stops it).
package require delab
delab::cell_begin delab130__xnor2m1_1 7
set n 0
while {1} { incr n }
