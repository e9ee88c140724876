package ifneeded chargesheet::measure 0.1 [list source [file join $dir measure.tcl]]
