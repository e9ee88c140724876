package ifneeded chargesheet::common 0.1 [list source [file join $dir common.tcl]]
