# DRC gate case diff: two n-diffusion blocks (0.42 x 0.61, the full nmos slot 0.275 .. 0.885 of the
# template) in the lower row, GATE_D um apart
package require delab
set d $env(GATE_D)
delab::cell_begin drcgate__diff 4
set x1 0.36
set x2 [expr {$x1 + 0.42 + $d}]
delab::rect ndiff $x1 0.275 [expr {$x1 + 0.42}] $delab::N_TOP
delab::rect ndiff $x2 0.275 [expr {$x2 + 0.42}] $delab::N_TOP
delab::cell_end
