# hostile: the script ends Magic before delab::cell_end (no layout, and no error of its own).
package require delab
delab::cell_begin delab130__xnor2m1_1 7
exit 0
