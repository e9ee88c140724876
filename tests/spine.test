# The spine: cs_inv_1 at tt from its Magic script to signed-off models. The
# main job runs (cached by the pool) and every gate it records is a test;
# the expected gates must all be there, so a stage cannot drop out quietly.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

set rc [catch {::chargesheet::flow::run} result]

test spine-runs {the main job runs to the end} -body {
    expr {$rc ? $result : "ok"}
} -result ok

if {!$rc} {
    set i 0
    foreach g [dict get $result gates] {
        test gate-[incr i] [dict get $g name] -body {
            set g [lindex [dict get $result gates] [expr {$i - 1}]]
            expr {[dict get $g pass] ? "pass" : "got [dict get $g got] want [dict get $g want] bound [dict get $g bound]"}
        } -result pass
    }

    # Every stage of the issue and every Liberty entry type is gated.
    foreach pattern {
        "cs_inv_1 Magic DRC drc(full) errors"
        "cs_inv_1 KLayout sky130A_mr.drc items"
        "cs_inv_1 Netgen LVS: not a unique match"
        "cs_inv_1 Netgen LVS: property errors"
        "cs_inv_1 A rise held: pincap vs AC"
        "cs_inv_1 A fall held: pincap vs AC"
        "cs_inv_1 A rise replay weak: driven-node delay*"
        "cs_inv_1 A fall replay weak: driven-node delay*"
        "cs_inv_1 A rise replay strong: driven-node delay*"
        "cs_inv_1 A fall replay strong: driven-node delay*"
        "cs_inv_1 A rise replay weak: written rise_capacitance*"
        "cs_inv_1 A fall replay weak: written fall_capacitance*"
        "cs_inv_1 A rise replay strong: written rise_capacitance*"
        "cs_inv_1 A fall replay strong: written fall_capacitance*"
        "cs_inv_1 A replay weak: capacitance*"
        "cs_inv_1 A replay strong: capacitance*"
        "cs_inv_1 A->Y cell_rise: bilinear*"
        "cs_inv_1 A->Y cell_fall: bilinear*"
        "cs_inv_1 A->Y rise_transition: bilinear*"
        "cs_inv_1 A->Y fall_transition: bilinear*"
        "cs_inv_1 A->Y timing_sense negative_unate*"
        "cs_inv_1 Y max_capacitance*"
        "OpenSTA read_liberty cs_inv_1__tt_025C_1v80.lib*"
        "OpenSTA read_liberty chargesheet_sky130a__tt_025C_1v80.lib*"
        "Yosys maps chain*"
        "OpenSTA read_sdf chain__tt_025C_1v80.sdf: warnings*"
        "OpenSTA read_sdf chain__tt_025C_1v80.sdf: unannotated arcs"
        "Icarus -gspecify*"
        "path *"
    } {
        test present-[incr i] "gate present: $pattern" -body {
            expr {[llength [lsearch -all -glob [lmap g [dict get $result gates] { dict get $g name }] $pattern]] > 0}
        } -result 1
    }

    test sample-liberty {the committed sample equals the Liberty written afresh} -body {
        set fresh [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
            [dict get $result files liberty cs_inv_1]]]
        set kept [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
            [::chargesheet::common::root samples cs_inv_1__tt_025C_1v80.lib]]]
        ::chargesheet::write::diff_cells [lindex [dict get $kept cells] 0] [lindex [dict get $fresh cells] 0]
    } -result {}

    test miller-reported {the Miller part is reported per edge as switching - held} -body {
        set p [dict get $result cells cs_inv_1 pincap A]
        lmap e {rise fall} {
            expr {abs([dict get $p $e miller] - ([dict get $p $e switching] - [dict get $p $e held])) < 1e-21}
        }
    } -result {1 1}

    test written-cap {rise_ and fall_capacitance are written apart, capacitance the larger} -body {
        set w [::chargesheet::flow::written_cell [::chargesheet::write::read_liberty \
            [::chargesheet::common::read_file [dict get $result files library]]] cs_inv_1]
        set p [dict get $result cells cs_inv_1 pincap A]
        list [::chargesheet::write::within [dict get $w pins A rise_capacitance] [dict get $p rise switching] 1e-5 0] \
             [::chargesheet::write::within [dict get $w pins A fall_capacitance] [dict get $p fall switching] 1e-5 0] \
             [::chargesheet::write::within [dict get $w pins A capacitance] \
                 [expr {max([dict get $p rise switching], [dict get $p fall switching])}] 1e-5 0]
    } -result {1 1 1}
}

cleanupTests
