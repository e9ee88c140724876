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
    # A gate passes, or fails on a figure that UNMET.md lists (the one list
    # of figures not yet met, printed by CI; no release while it holds a row).
    set unmet [::chargesheet::check::unmet]
    set i 0
    foreach g [dict get $result gates] {
        test gate-[incr i] [dict get $g name] -body {
            set g [lindex [dict get $result gates] [expr {$i - 1}]]
            if {[dict get $g pass]} {
                set r pass
            } elseif {[::chargesheet::check::unmet_row $g $unmet] ne ""} {
                puts "UNMET (listed): [::chargesheet::flow::gate_row $g]"
                set r pass
            } else {
                set r "got [dict get $g got] want [dict get $g want] bound [dict get $g bound]"
            }
            set r
        } -result pass
    }
    foreach u $unmet {
        test unmet-[incr i] "UNMET.md row still unmet: [lindex $u 0]" -body {
            set failing [lmap g [dict get $result gates] {
                expr {![dict get $g pass] && [string match [lindex $u 0] [dict get $g name]] ? 1 : [continue]}
            }]
            expr {[llength $failing] ? "unmet" : "no failing gate matches: the figure is met, remove the row"}
        } -result unmet
    }

    # Every stage of the issue and every Liberty entry type is gated.
    foreach pattern {
        "cs_inv_1 Magic DRC drc(full) errors"
        "cs_inv_1 KLayout sky130A_mr.drc items"
        "cs_inv_1 Netgen LVS: not a unique match"
        "cs_inv_1 Netgen LVS: property errors"
        "cs_inv_1 A rise held C1 *vs AC"
        "cs_inv_1 A rise held C2 *vs AC"
        "cs_inv_1 A fall held C1 *vs AC"
        "cs_inv_1 A fall held C2 *vs AC"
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
        "cs_inv_1 A->Y receiver_capacitance1_rise: bilinear*"
        "cs_inv_1 A->Y receiver_capacitance2_rise: bilinear*"
        "cs_inv_1 A->Y receiver_capacitance1_fall: bilinear*"
        "cs_inv_1 A->Y receiver_capacitance2_fall: bilinear*"
        "cs_inv_1 A->Y timing_sense negative_unate*"
        "cs_inv_1 A rise receiver replay: driven-node delay*"
        "cs_inv_1 A rise receiver replay: driven-node slew*"
        "cs_inv_1 A fall receiver replay: driven-node delay*"
        "cs_inv_1 A fall receiver replay: driven-node slew*"
        "cs_inv_1 A rise_capacitance_range: written range vs*"
        "cs_inv_1 A rise_capacitance_range min vs*"
        "cs_inv_1 A rise_capacitance_range max vs*"
        "cs_inv_1 A fall_capacitance_range: written range vs*"
        "cs_inv_1 A fall_capacitance_range min vs*"
        "cs_inv_1 A fall_capacitance_range max vs*"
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

    test cold-processes {a cold run starts fewer ngspice processes than the 265 of one deck per point: one per distinct deck, batched} -body {
        set n [dict get $result pool decks]
        puts "ngspice decks (processes of a cold run): $n"
        expr {$n > 0 && $n < 265}
    } -result 1

    test batch-liberty {batching left the written Liberty unchanged in value: every entry within 1e-4 of the one written by one deck per point (tests/cases/flow, the last per-point run; a regression test, to retire when the characterisation itself changes)} -body {
        set fresh [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
            [dict get $result files liberty cs_inv_1]]]
        set old [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
            [::chargesheet::common::root tests cases flow cs_inv_1__tt_025C_1v80.per_point.lib]]]
        ::chargesheet::write::diff_cells [lindex [dict get $old cells] 0] [lindex [dict get $fresh cells] 0] -rel 1e-4
    } -result {}

    test sample-liberty {the committed sample equals the Liberty written afresh} -body {
        set fresh [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
            [dict get $result files liberty cs_inv_1]]]
        set kept [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
            [::chargesheet::common::root samples cs_inv_1__tt_025C_1v80.lib]]]
        ::chargesheet::write::diff_cells [lindex [dict get $kept cells] 0] [lindex [dict get $fresh cells] 0]
    } -result {}

    test miller-reported {the Miller part is reported per window, edge and point as switching - held} -body {
        set a [dict get $result cells cs_inv_1 receiver A arcs Y]
        set out {}
        foreach e {rise fall} {
            foreach w {1 2} {
                set ok 1
                foreach srow [dict get $a $e c$w] mrow [dict get $a $e miller_c$w] h [dict get $a $e held_c$w] {
                    foreach sv $srow mv $mrow {
                        if {abs($mv - ($sv - $h)) > 1e-21} { set ok 0 }
                    }
                }
                lappend out $ok
            }
        }
        set out
    } -result {1 1 1 1}

    test written-cap {rise_ and fall_capacitance are the written receiver tables' C1 at the representative condition, capacitance the larger} -body {
        set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $result files library]]]
        set w [::chargesheet::flow::written_cell $lib cs_inv_1]
        set rep [dict get $result cells cs_inv_1 receiver A rep]
        set arc [lindex [dict get $w arcs] 0]
        set out {}
        foreach e {rise fall} {
            set t [::chargesheet::fit::bilinear [dict get $arc slews] [dict get $arc loads] \
                [dict get $arc receiver_capacitance1_$e] [dict get $rep slew] [dict get $rep load]]
            lappend out [::chargesheet::write::within [dict get $w pins A ${e}_capacitance] $t 1e-5 0]
        }
        lappend out [::chargesheet::write::within [dict get $w pins A capacitance] \
            [expr {max([dict get $w pins A rise_capacitance], [dict get $w pins A fall_capacitance])}] 1e-5 0]
    } -result {1 1 1}

    test written-range {the written range holds the measured delay-equivalent capacitance of every condition, and no more} -body {
        set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $result files library]]]
        set w [::chargesheet::flow::written_cell $lib cs_inv_1]
        set rg [dict get $result cells cs_inv_1 range A]
        set out {}
        foreach e {rise fall} {
            set cs [lmap c [dict get $rg conditions] { expr {[dict get $c edge] eq $e ? [dict get $c ceq] : [continue]} }]
            lassign [dict get $w pins A ${e}_capacitance_range] lo hi
            lappend out [llength $cs] [::chargesheet::write::within $lo [tcl::mathfunc::min {*}$cs] 1e-5 0] \
                [::chargesheet::write::within $hi [tcl::mathfunc::max {*}$cs] 1e-5 0]
        }
        set out
    } -result {21 1 1 21 1 1}

    test char-config-written {the library states the receiver windows in char_config} -body {
        set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $result files library]]]
        set c [dict get $lib char_config]
        lmap k {receiver_capacitance1_voltage_lower_threshold_pct_rise receiver_capacitance1_voltage_upper_threshold_pct_rise
                receiver_capacitance2_voltage_lower_threshold_pct_rise receiver_capacitance2_voltage_upper_threshold_pct_rise
                receiver_capacitance1_voltage_lower_threshold_pct_fall receiver_capacitance1_voltage_upper_threshold_pct_fall
                receiver_capacitance2_voltage_lower_threshold_pct_fall receiver_capacitance2_voltage_upper_threshold_pct_fall} {
            expr {double([dict get $c $k])}
        }
    } -result {0.0 50.0 50.0 80.0 50.0 100.0 20.0 50.0}
}

cleanupTests
