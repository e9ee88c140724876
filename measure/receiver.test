# The receiver model's largest values (measure/receiver.tcl) on tables and
# held sweeps written for this test (no simulation): each largest value in
# the first item and then in the last, so that a least value, or one item
# read for all, fails.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::measure

set kit [::chargesheet::kit::load -corner tt]
# One input pin A into two outputs (two arcs); no devices, so A is a gate pin.
set trx [dict create name trx port_order {A Y Z VPWR VGND} devices {} pins {
    A {direction input} Y {direction output function "!A"} Z {direction output function "A"}
    VPWR {direction inout pg_type primary_power} VGND {direction inout pg_type primary_ground}}]
set slews {1e-11 2e-11}

# rx_inputs arcs -- tables and held sweeps of pin A: arcs is a list of
# {TO SW HELD}, SW: edge -> the switching value (fF, the same at every
# point and window), HELD: edge -> the held values per slew (fF, both
# windows). Result: {tables held}, as measure::receiver takes them.
proc rx_inputs {arcs} {
    set tables [dict create]
    set hs [dict create]
    foreach {to sw held} $arcs {
        set t [dict create slews $::slews loads {1e-15 1e-13}]
        foreach e {rise fall} {
            set v [expr {[dict get $sw $e] * 1e-15}]
            foreach w {1 2} { dict set t receiver_capacitance${w}_$e [list [list $v $v] [list $v $v]] }
            set hv [lmap x [dict get $held $e] { expr {$x * 1e-15} }]
            dict set hs [list A $to] $e [dict create liberty 1 \
                conditions [dict create s [dict create c1 $hv c2 $hv]] c1 $hv c2 $hv]
        }
        dict set tables [list A $to] $t
    }
    return [list $tables $hs]
}

# fF x -- a capacitance in fF, 3 digits.
proc fF {x} { format %.3g [expr {$x * 1e15}] }

set flat {rise 3 fall 3}

test receiver-rep-load-held-max {the representative load is a fan-out of the pin's largest held window-1 value at the rep slew over its arcs and edges, the largest first (Y rise) then last (Z fall): fails when min and max change places or one arc or edge is read for all} -body {
    set out {}
    foreach arcs [list \
            [list Y $flat {rise {5 2.0} fall {5 1.0}} Z $flat {rise {5 1.2} fall {5 1.5}}] \
            [list Y $flat {rise {0.1 1.0} fall {0.1 1.2}} Z $flat {rise {0.1 1.5} fall {0.1 2.0}}]] {
        lassign [rx_inputs $arcs] tables hs
        set r [::chargesheet::measure::receiver $kit $trx $tables $hs -rep_slew 2e-11]
        lappend out [fF [expr {[dict get $r A rep load] / [::chargesheet::measure::setting pincap_fanout]}]]
    }
    set out
} -result {2 2}

test receiver-capacitance-larger-edge {rise_capacitance and fall_capacitance are the largest over the arcs, and capacitance the larger of the two, with fall > rise and then rise > fall, each edge's largest on the first arc and then on the last: fails when min and max change places} -body {
    set held {rise {1 1} fall {1 1}}
    set out {}
    foreach arcs [list [list Y {rise 3 fall 2} $held Z {rise 1 fall 4} $held] \
            [list Y {rise 2 fall 3} $held Z {rise 4 fall 1} $held]] {
        lassign [rx_inputs $arcs] tables hs
        set r [::chargesheet::measure::receiver $kit $trx $tables $hs -rep_slew 2e-11]
        lappend out [lmap k {rise_capacitance fall_capacitance capacitance} { fF [dict get $r A $k] }]
    }
    set out
} -result {{3 4 4} {4 3 4}}

test receiver-pin-tables-held-max {the pin-level receiver tables are per slew the largest held value over the arcs, the largest on the first arc at one slew and on the last at the other: fails when min and max change places} -body {
    lassign [rx_inputs [list Y $flat {rise {1 3} fall {4 1}} Z $flat {rise {2 1} fall {3 2}}]] tables hs
    set r [::chargesheet::measure::receiver $kit $trx $tables $hs -rep_slew 2e-11]
    lmap k {receiver_capacitance1_rise receiver_capacitance2_rise receiver_capacitance1_fall receiver_capacitance2_fall} {
        lmap v [dict get $r A receiver_capacitance $k] { fF $v }
    }
} -result {{2 3} {2 3} {4 2} {4 2}}

test held-worst-both-orders {the held values the measurement takes are per slew and window the largest over the holding conditions, whichever condition holds it and in either order: fails when min and max change places or one condition is read for all} -body {
    set h1 {c1 {1.0 3.0} c2 {5.0 2.0}}
    set h2 {c1 {2.0 1.0} c2 {4.0 6.0}}
    list [::chargesheet::measure::held_worst [dict create h1 $h1 h2 $h2]] \
        [::chargesheet::measure::held_worst [dict create h2 $h2 h1 $h1]]
} -result {{c1 {2.0 3.0} c2 {5.0 6.0}} {c1 {2.0 3.0} c2 {5.0 6.0}}}

cleanupTests
