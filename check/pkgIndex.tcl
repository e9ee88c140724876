# Every check/*.tcl belongs to the package: the gates (gate.tcl, widened
# classes in widen.tcl), the independent simulations that compare with what
# was written (char.tcl, arcs.tcl, three_state.tcl with three_state_voltage.tcl and
# three_state_output.tcl, receiver.tcl, miller.tcl; whole paths:
# path.tcl, path_decks.tcl, path_netlist.tcl; the declared input waveform
# against its recipe: waveform.tcl), the deck and kit checks,
# the brief's ledger (ledger.tcl) and the count of written tables with no
# midpoint gate (presence.tcl), the bus contention sign-off
# (contention.tcl, contention_dynamic.tcl). The tools that read the written models
# (OpenSTA, Yosys, SDF, Icarus) are chargesheet::consume's, which check/
# may call; consume/ never calls check/.
package ifneeded chargesheet::check 0.1 [list apply {{dir} {
    foreach f [lsort [glob -nocomplain -directory $dir *.tcl]] {
        if {[file tail $f] ne "pkgIndex.tcl"} { source $f }
    }
}} $dir]
