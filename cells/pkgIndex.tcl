package ifneeded chargesheet::cells 0.1 [list apply {{dir} {
    source [file join $dir cells.tcl]
    source [file join $dir arc_kinds.tcl]
    foreach f {kit_cell.tcl signoff.tcl signoff_cache.tcl kit_signoff.tcl} {
        if {[file exists [file join $dir $f]]} { source [file join $dir $f] }
    }
}} $dir]
