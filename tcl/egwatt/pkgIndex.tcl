package ifneeded egwatt 0.1 [list source [file join $dir egwatt.tcl]]
