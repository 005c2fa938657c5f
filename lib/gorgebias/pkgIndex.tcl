package ifneeded gorgebias 0.1 [list source [file join $dir gorgebias.tcl]]
