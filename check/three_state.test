# The three-state check's own logic, no simulation (check/three_state.tcl):
# the pin edge a written sense names, and the order of the two disable
# definitions' edges (which is later, where they disagree). The checks on a
# characterised cell, with their faults, are tests/faults_tristate.test.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check

test tristate-edge {the edge a written sense enables or disables on; an unknown sense is an error naming it} -body {
    list [::chargesheet::check::three_state_edge three_state_enable positive_unate] \
        [::chargesheet::check::three_state_edge three_state_enable negative_unate] \
        [::chargesheet::check::three_state_edge three_state_disable negative_unate] \
        [::chargesheet::check::three_state_edge three_state_disable positive_unate] \
        [catch {::chargesheet::check::three_state_edge three_state_enable non_unate} m] $m
} -result {rise fall fall rise 1 {three_state_enable timing_sense non_unate: an enable or disable group is positive_unate or negative_unate}}

# Release times (ps-sized numbers) per table and point.
proc order {rel lib} { ::chargesheet::check::disable_order $rel $lib }

test tristate-order-later-both-orders {the later edge is 1->Z where cell_fall is the larger, 0->Z where cell_rise is, whichever way round the values stand; agreeing tables count no point} -body {
    set slow_fall {cell_rise {0,0 5 1,0 4} cell_fall {0,0 50 1,0 90}}
    set slow_rise {cell_rise {0,0 50 1,0 90} cell_fall {0,0 5 1,0 4}}
    list [order $slow_fall $slow_fall] [order $slow_rise $slow_rise]
} -result {{disagree 0 later cell_fall} {disagree 0 later cell_rise}}

test tristate-order-swapped {written tables with cell_rise and cell_fall swapped disagree at every point; one point swapped disagrees at that point alone; a tie in the written tables counts} -body {
    set rel {cell_rise {0,0 5 1,0 4 2,0 3} cell_fall {0,0 50 1,0 90 2,0 130}}
    set swapped {cell_rise {0,0 50 1,0 90 2,0 130} cell_fall {0,0 5 1,0 4 2,0 3}}
    set one {cell_rise {0,0 5 1,0 95 2,0 3} cell_fall {0,0 50 1,0 90 2,0 130}}
    set tie {cell_rise {0,0 5 1,0 90 2,0 3} cell_fall {0,0 50 1,0 90 2,0 130}}
    list [dict get [order $rel $swapped] disagree] [dict get [order $rel $one] disagree] [dict get [order $rel $tie] disagree]
} -result {3 1 1}

test tristate-order-missing-point {a point the second definition released on one edge only is not compared} -body {
    set rel {cell_rise {0,0 5} cell_fall {0,0 50 1,0 90}}
    order $rel {cell_rise {0,0 5 1,0 95} cell_fall {0,0 50 1,0 4}}
} -result {disagree 0 later cell_fall}

cleanupTests
