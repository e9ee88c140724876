package ifneeded chargesheet::flow 0.1 [list apply {{dir} {
    source [file join $dir flow.tcl]
    source [file join $dir cell.tcl]
    source [file join $dir runs.tcl]
    source [file join $dir install.tcl]
    source [file join $dir cli.tcl]
    source [file join $dir report.tcl]
    source [file join $dir report_receiver.tcl]
}} $dir]
