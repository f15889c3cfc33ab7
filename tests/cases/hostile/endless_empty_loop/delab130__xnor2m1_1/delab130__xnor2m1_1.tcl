# hostile: an endless loop with an empty body (no Tcl command runs in it: the CPU-time limit stops it).
package require delab
delab::cell_begin delab130__xnor2m1_1 7
while {1} {}
