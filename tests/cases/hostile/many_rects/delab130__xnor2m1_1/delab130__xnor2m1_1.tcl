# hostile: 100,000 rectangles (metal2 squares of 0.005 um, 0.01 um apart, inside the cell): the
# checks after the build would take tens of minutes; the grader must refuse the cell in seconds.
package require delab
delab::cell_begin delab130__xnor2m1_1 7
set n 0
for {set y 100} {$n < 100000} {incr y 2} {
    for {set x 0} {$x < 640 && $n < 100000} {incr x 2} {
        box values $x $y [expr {$x + 1}] [expr {$y + 1}]
        paint metal2
        incr n
    }
}
delab::cell_end
