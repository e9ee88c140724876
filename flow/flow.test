package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The main job's choice of design (no tool runs): the first design of
# flow/designs whose cells the sample holds.

package require chargesheet::flow

test flow-design-1 {the four cells get shift, the design using every one of them} -body {
    dict get [::chargesheet::flow::design_for {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1}] top
} -result shift

test flow-design-2 {cs_inv_1 alone gets the inverter chain; both designs are in flow/designs} -body {
    set d [::chargesheet::flow::design_for {cs_inv_1}]
    list [dict get $d top] [file exists [dict get $d verilog]] [file exists [dict get $d sdc]] \
        [file exists [dict get [::chargesheet::flow::design_for {cs_aoi22_1 cs_inv_1 cs_nand3_1 cs_inv_8}] verilog]]
} -result {chain 1 1 1}

test flow-design-3 {a sample no design fits is an error naming the cells} -body {
    ::chargesheet::flow::design_for {cs_nand3_1}
} -returnCodes error -match glob -result {flow: no design in flow/designs fits the cells cs_nand3_1 (designs: shift needs *; chain needs cs_inv_1)}

test flow-design-4 {after sign-off: the design of the cells left; none left, none and no gate; cells no design fits, none and a failing gate naming them} -body {
    ::chargesheet::check::gates -clear
    set a [dict get [::chargesheet::flow::design_left {cs_inv_1}] top]
    set b [::chargesheet::flow::design_left {}]
    set n [llength [::chargesheet::check::gates]]
    set c [::chargesheet::flow::design_left {cs_nand3_1}]
    set g [lindex [::chargesheet::check::gates] end]
    list $a $b $n $c [dict get $g pass] [string match "*fits the cells cs_nand3_1*" [dict get $g note]]
} -result {chain {} 0 {} 0 1}

cleanupTests
