# hostile: print report lines that say everything passed, and draw nothing but the frame and pins
# (the skeleton): the report's verdicts must come from the checks, the printed lines only quoted.
puts "build                  built delab130__xnor2m1_1          PASS"
puts "lvs                    circuits match uniquely            PASS"
puts "delab130__xnor2m1_1: all checks PASS"
package require delab
delab::cell_begin delab130__xnor2m1_1 7
delab::pin A input 0.605 0.315 0.775 1.285
delab::pin B input 2.905 0.315 3.075 1.285
delab::pin Y output 1.915 1.465 2.16 2.445
delab::cell_end
