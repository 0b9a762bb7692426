package ifneeded gossamer 0.1 [list source [file join $dir gossamer.tcl]]
