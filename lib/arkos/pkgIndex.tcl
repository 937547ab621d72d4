package ifneeded arkos 0.1 [list source [file join $dir arkos.tcl]]
