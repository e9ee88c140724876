# Measurement code on a linear cell with a known answer and on the kit's
# thresholds. The characterised inverter itself is checked in tests/spine.test.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::measure

set kit [::chargesheet::kit::load -corner tt]
set tmiller [dict create name tmiller port_order {A Y VPWR VGND} devices {} pins {
    A {direction input} Y {direction output function "!A"}
    VPWR {direction inout pg_type primary_power} VGND {direction inout pg_type primary_ground}}]
set tnet [file join [file dirname [info script]] .. tests cases measure tmiller.spice]

proc near {got want rel} { expr {abs($got - $want) <= $rel * abs($want)} }

test ramp-1 {the ramp's 20-80 % time is the slew times the derate} -body {
    set r [::chargesheet::measure::ramp $kit 60e-12 rise]
    set th [dict get $kit thresholds]
    set full [expr {[dict get $r t1] - [dict get $r t0]}]
    near [expr {$full * ([dict get $th slew_upper_rise] - [dict get $th slew_lower_rise]) / [dict get $th slew_derate]}] 60e-12 1e-12
} -result 1

test ramp-2 {a falling ramp starts at the supply} -body {
    set r [::chargesheet::measure::ramp $kit 60e-12 fall]
    list [dict get $r v0] [dict get $r v1]
} -result [list [dict get $kit vdd] 0]

test level-1 {thresholds come from the kit, not retyped} -body {
    ::chargesheet::measure::level $kit rise input
} -result [expr {[dict get $kit thresholds input_rise] * [dict get $kit vdd]}]

test out-edge {an inverting arc swaps the edge, a following one keeps it} -body {
    list [::chargesheet::measure::out_edge negative rise] [::chargesheet::measure::out_edge positive fall]
} -result {fall fall}

test pincap-known {a linear cell gives its known switching, held and Miller values per edge} -body {
    set r [::chargesheet::measure::pincap $kit $tmiller $tnet]
    set out {}
    foreach e {rise fall} {
        lappend out [near [dict get $r A $e switching] 3.0e-15 0.005] \
                    [near [dict get $r A $e held] 2.5e-15 0.005] \
                    [near [dict get $r A $e miller] 0.5e-15 0.02]
    }
    lappend out [near [dict get $r A capacitance] 3.0e-15 0.005]
} -result {1 1 1 1 1 1 1}

test pincap-load {the switching output drives a fan-out of 4 of the held value} -body {
    set r [::chargesheet::measure::pincap $kit $tmiller $tnet]
    near [dict get $r A conditions load] [expr {4 * 2.5e-15}] 0.005
} -result 1

test pincap-deck {the deck's window ends at the kit's input threshold} -body {
    set j [::chargesheet::measure::pincap_job $kit $tmiller $tnet A rise held {} Y 1 {} t]
    regexp {when v\(A\)=([0-9.]+)} [dict get $j deck] -> v
    expr {$v == [::chargesheet::measure::level $kit rise input]}
} -result 1

test load-axis {seven loads ending at max_capacitance, 128x span} -body {
    set a [::chargesheet::measure::load_axis 128e-15]
    list [llength $a] [near [lindex $a end] 128e-15 1e-12] [near [lindex $a 0] 1e-15 1e-9]
} -result {7 1 1}

cleanupTests
