package ifneeded chargesheet::pool 0.1 [list source [file join $dir pool.tcl]]
