package ifneeded azuta 0.1 [list source [file join $dir azuta.tcl]]
