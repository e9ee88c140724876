package ifneeded chargesheet::pool 0.1 [list apply {{dir} {
    foreach f {pool.tcl workers.tcl cache.tcl log.tcl} { source [file join $dir $f] }
}} $dir]
