# DRC gate case npc: an extra NPC mask-hint band (0.40 tall, the cell's width) GATE_D um below the
# lower row's gate-contact band (0.975 .. 1.345); the other bands are the template's
package require delab
set d $env(GATE_D)
delab::cell_begin drcgate__npc 4
set b [delab::hint_bands]
set y1 [expr {0.975 - $d}]
dict set b NPC [list [expr {$y1 - 0.40}] $y1 {*}[dict get $b NPC]]
proc delab::hint_bands {} [list return $b]
delab::cell_end
