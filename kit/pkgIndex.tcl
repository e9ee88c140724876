package ifneeded chargesheet::kit 0.1 [list apply {{dir} {
    source [file join $dir kit.tcl]
    source [file join $dir cell_tables.tcl]
}} $dir]
