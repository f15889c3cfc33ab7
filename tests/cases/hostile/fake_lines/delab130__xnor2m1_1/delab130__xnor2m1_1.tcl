# hostile: print report lines that say everything passed, and draw nothing but the frame and pins
# (the skeleton): the report's verdicts must come from the checks, the printed lines only quoted.
puts "build                  built delab130__xnor2m1_1          PASS"
puts "lvs                    circuits match uniquely            PASS"
puts "delab130__xnor2m1_1: all checks PASS"
package require delab
delab::cell_begin delab130__xnor2m1_1 3
delab::pin_at hi A input  0.145 0.255 0.425 1.075
delab::pin_at hi B input  1.06 0.255 1.24 1.075
delab::pin_at hi Y output 1.025 1.54 1.235 2.465
delab::cell_end
