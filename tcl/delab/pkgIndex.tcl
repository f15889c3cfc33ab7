package ifneeded delab 0.1 [list source [file join $dir delab.tcl]]
