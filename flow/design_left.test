package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The gate on the design left after sign-off (flow::design_left), its input
# garbled or removed: a cell that does not exist among the cells left, and
# a committed design whose files are not there. Each must fail the gate,
# never give no design and no gate. No tool runs. (Its sound cases:
# flow/flow.test flow-design-4.)

package require chargesheet::flow

set gen [::chargesheet::common::build tests flow design_left]
file delete -force $gen
set kit [::chargesheet::kit::load -corner tt]

# left made -- design_left's design and the gates it recorded.
proc left {made} {
    ::chargesheet::check::gates -clear
    set d [::chargesheet::flow::design_left $made $::kit [file join $::gen [join $made -]]]
    list $d [lmap g [::chargesheet::check::gates] { list [dict get $g name] [dict get $g pass] [dict get $g note] }]
}

test design-left-unknown-cell {the cells left garbled (a cell no description names, nokit_cell, beside cs_inv_1): no design and a failing gate naming the cell} -body {
    lassign [left {cs_inv_1 nokit_cell}] d gates
    list $d [llength $gates] [lindex $gates 0 0] [lindex $gates 0 1] [string match "*nokit_cell*" [lindex $gates 0 2]]
} -result {{} 1 {design: a design for the cells left after sign-off} 0 1}

test design-left-files-gone {a committed design whose Verilog and SDC are not in flow/designs (a design named for this test, nokit_gone, of cells no other design has): no design and a failing gate naming the missing file} -body {
    set saved $::chargesheet::flow::designs
    dict set ::chargesheet::flow::designs nokit_gone {cells {cs_nand3_1 cs_einvp_1}}
    try {
        lassign [left {cs_einvp_1 cs_nand3_1}] d gates
    } finally {
        set ::chargesheet::flow::designs $saved
    }
    list $d $gates
} -result {{} {{{design: a design for the cells left after sign-off} 0 {design nokit_gone for cs_einvp_1, cs_nand3_1: its verilog nokit_gone.v is missing or empty}}}}

::chargesheet::check::gates -clear
cleanupTests
