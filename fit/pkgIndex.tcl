package ifneeded chargesheet::fit 0.1 [list source [file join $dir fit.tcl]]
