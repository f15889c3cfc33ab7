# hostile: a script that waits 300 s without using CPU: only the wall-clock hang guard (10x the CPU
# limit) would stop it, so its verdict would depend on the wall clock. `after` is refused at once.
package require delab
after 300000
delab::cell_begin delab130__xnor2m1_1 7
delab::cell_end
