package ifneeded chargesheet::kit 0.1 [list source [file join $dir kit.tcl]]
