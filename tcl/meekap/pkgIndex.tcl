package ifneeded meekap 0.1 [list source [file join $dir meekap.tcl]]
