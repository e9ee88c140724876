package ifneeded chargesheet::measure 0.1 [list apply {{dir} {
    foreach f {measure.tcl receiver.tcl range.tcl waveform.tcl three_state.tcl refine.tcl} {
        if {[file exists [file join $dir $f]]} { source [file join $dir $f] }
    }
}} $dir]
