package ifneeded colmatch 0.1 [list source [file join $dir colmatch.tcl]]
