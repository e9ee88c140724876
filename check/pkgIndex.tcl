# Every check/*.tcl belongs to the package (tools.tcl and the lead's gates).
package ifneeded chargesheet::check 0.1 [list apply {{dir} {
    foreach f [lsort [glob -nocomplain -directory $dir *.tcl]] {
        if {[file tail $f] ne "pkgIndex.tcl"} { source $f }
    }
}} $dir]
