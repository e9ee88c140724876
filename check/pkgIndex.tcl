# Every check/*.tcl belongs to the package (the gates, the independent
# checks, the tool gates: tools.tcl, yosys.tcl, icarus.tcl; whole paths:
# path.tcl, path_decks.tcl, path_netlist.tcl; the brief's ledger: ledger.tcl).
package ifneeded chargesheet::check 0.1 [list apply {{dir} {
    foreach f [lsort [glob -nocomplain -directory $dir *.tcl]] {
        if {[file tail $f] ne "pkgIndex.tcl"} { source $f }
    }
}} $dir]
