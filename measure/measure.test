# Measurement code on a linear cell with a known answer and on the kit's
# thresholds. The characterised inverter itself is checked in tests/spine.test,
# a two-input cell's states in tests/receiver.test.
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

set arc [lindex [::chargesheet::cells::arcs $tmiller] 0]
set axes {slews {20e-12 200e-12} loads {2e-15 20e-15}}

test windows-1 {window 1 runs from the start of the swing to the input threshold, window 2 on to the slew threshold ending the swing} -body {
    set vdd [dict get $kit vdd]
    set r [::chargesheet::measure::windows $kit rise]
    set f [::chargesheet::measure::windows $kit fall]
    list [expr {[dict get $r 1 from] == 0}] \
         [expr {[dict get $r 1 to] == [::chargesheet::measure::level $kit rise input]}] \
         [expr {[dict get $r 2 to] == [::chargesheet::measure::level $kit rise slew_upper]}] \
         [expr {[dict get $f 1 from] == $vdd}] \
         [expr {[dict get $f 2 to] == [::chargesheet::measure::level $kit fall slew_lower]}]
} -result {1 1 1 1 1}

test char-config-1 {char_config states the same windows in percent of the supply} -body {
    set c [::chargesheet::measure::char_config $kit]
    list [dict get $c receiver_capacitance1_voltage_lower_threshold_pct_rise] \
         [expr {double([dict get $c receiver_capacitance1_voltage_upper_threshold_pct_rise])}] \
         [expr {double([dict get $c receiver_capacitance2_voltage_upper_threshold_pct_rise])}] \
         [expr {double([dict get $c receiver_capacitance2_voltage_lower_threshold_pct_fall])}] \
         [dict get $c receiver_capacitance1_voltage_upper_threshold_pct_fall]
} -result {0 50.0 80.0 20.0 100}

test nldm-deck-windows {the batched NLDM deck integrates the input charge over both windows of each point's own ramp} -body {
    set j [::chargesheet::measure::points_job $kit $tmiller $tnet $arc \
        [lindex [dict get $arc switching] 0] rise {{60e-12 1e-15} {200e-12 2e-15}} t]
    set out {}
    foreach s {60e-12 200e-12} k {0 1} {
        set r [::chargesheet::measure::ramp $kit $s rise]
        foreach w {w1_from w1_to w2_from w2_to} {
            regexp -line "^compose $w values (.*)\$" [dict get $j deck] -> v
            set $w [lindex $v $k]
        }
        set full [expr {[dict get $r t1] - [dict get $r t0]}]
        lappend out [near $w1_from [dict get $r t0] 1e-9] [near $w1_to [expr {[dict get $r t0] + 0.5 * $full}] 1e-9] \
            [expr {$w2_from == $w1_to}] [near $w2_to [expr {[dict get $r t0] + 0.8 * $full}] 1e-9]
    }
    list $out [regexp {q1 integ i\(VIN\) from=\$&q1a to=\$&q1b} [dict get $j deck]] [dict get $j points]
} -result {{1 1 1 1 1 1 1 1} 1 {{slew 6e-11 load 1e-15} {slew 2e-10 load 2e-15}}}

test receiver-known {a linear cell: C1 = C2 = 3 fF switching at every point, 2.5 fF held, Miller 0.5 fF, per edge} -body {
    set t [::chargesheet::measure::nldm $kit $tmiller $tnet $arc [dict get $axes slews] [dict get $axes loads]]
    set h [::chargesheet::measure::held $kit $tmiller $tnet $arc [dict get $axes slews]]
    set r [::chargesheet::measure::receiver $kit $tmiller [dict create {A Y} $t] [dict create {A Y} $h] -rep_slew [lindex [dict get $axes slews] 1]]
    set out {}
    foreach e {rise fall} {
        foreach w {1 2} {
            set ok 1
            foreach row [dict get $t receiver_capacitance${w}_$e] { foreach v $row { if {![near $v 3e-15 0.005]} { set ok 0 } } }
            foreach v [dict get $h $e c$w] { if {![near $v 2.5e-15 0.005]} { set ok 0 } }
            foreach row [dict get $r A arcs Y $e miller_c$w] { foreach v $row { if {![near $v 0.5e-15 0.02]} { set ok 0 } } }
            lappend out $ok
        }
    }
    lappend out [near [dict get $r A capacitance] 3e-15 0.005] [dict exists $r A receiver_capacitance]
} -result {1 1 1 1 1 0}

test receiver-rep {the single values sit at the representative condition: fan-out of 4 of the held value, kit slew point 1} -body {
    set r [::chargesheet::measure::receiver $kit $tmiller [dict create {A Y} $t] [dict create {A Y} $h] -rep_slew [lindex [dict get $axes slews] 1]]
    list [near [dict get $r A rep load] [expr {4 * 2.5e-15}] 0.005] \
         [expr {[dict get $r A rep slew] == [lindex [dict get $axes slews] 1]}]
} -result {1 1}

# fake_receiver_inputs held_fF -- made-up tables and held sweeps of
# cs_mux2_1 (no simulation): pin -> its held window values (fF), the
# switching tables 3 fF everywhere, so only the representative load differs.
proc fake_receiver_inputs {held} {
    set slews {1e-11 2e-11}
    set loads {1e-15 1e-14}
    set tables [dict create]
    set hs [dict create]
    dict for {pin c} $held {
        set t [dict create slews $slews loads $loads]
        foreach k {receiver_capacitance1_rise receiver_capacitance2_rise receiver_capacitance1_fall receiver_capacitance2_fall} {
            dict set t $k {{3e-15 3e-15} {3e-15 3e-15}}
        }
        dict set tables [list $pin X] $t
        set v [expr {$c * 1e-15}]
        foreach e {rise fall} {
            dict set hs [list $pin X] $e [dict create liberty 1 conditions [dict create s [dict create c1 [list $v $v] c2 [list $v $v]]] \
                c1 [list $v $v] c2 [list $v $v]]
        }
    }
    return [list $tables $hs $slews]
}

test receiver-rep-passgate {a pin on diffusion takes its representative load from the cell's largest gate pin (S: 4 x 2.5 fF), not from its own held diffusion (0.3 fF); a gate pin keeps its own} -body {
    set mux [::chargesheet::cells::describe cs_mux2_1]
    lassign [fake_receiver_inputs {A0 0.3 A1 0.35 S 2.5}] tables hs slews
    set r [::chargesheet::measure::receiver $kit $mux $tables $hs -rep_slew [lindex $slews 1]]
    lmap p {A0 A1 S} { format %.3g [dict get $r $p rep load] }
} -result {1e-14 1e-14 1e-14}

test receiver-rep-passgate-order {with two gate pins of unequal held values the larger sets a diffusion pin's load, in either order} -body {
    set cell [::chargesheet::cells::describe cs_mux2_1]
    lassign [fake_receiver_inputs {A0 0.3 S 2.5}] tables hs slews
    # A made-up second gate pin: S's devices copied onto a pin T of its own.
    dict set cell pins T {direction input}
    dict set cell devices MNT {model sky130_fd_pr__nfet_01v8 d sb g T s VGND b VGND w 0.42 l 0.15}
    set out {}
    foreach pair {{S 2.5 T 1.5} {S 1.5 T 2.5}} {
        lassign [fake_receiver_inputs [concat {A0 0.3} $pair]] tables hs slews
        set r [::chargesheet::measure::receiver $kit $cell $tables $hs -rep_slew [lindex $slews 1]]
        lappend out [format %.3g [dict get $r A0 rep load]]
    }
    set out
} -result {1e-14 1e-14}

test receiver-rep-no-gate-pin {a cell whose every input is on diffusion has no gate pin to size the load: an error naming the cell and the pin} -body {
    set cell [::chargesheet::cells::describe cs_mux2_1]
    lassign [fake_receiver_inputs {A0 0.3}] tables hs slews
    ::chargesheet::measure::receiver $kit $cell $tables $hs -rep_slew [lindex $slews 1]
} -returnCodes error -result {cell cs_mux2_1 pin A0: on diffusion, and no input pin of the cell drives a gate to size its representative load}

test held-ideal-source {with no side input to hold it, an ideal source holds the output at its level before the edge} -body {
    lmap e {rise fall} {
        dict get [lindex [::chargesheet::measure::held_conditions $tmiller $arc $e] 0] source
    }
} -result {{Y 1} {Y 0}}

test range-known {a linear cell: every condition's delay-equivalent capacitance is 3 fF} -body {
    set rcv {drivers {inv1 {kind inverter wn 0.65 wp 1.0 l 0.15 slew_index 1 r 1000}
                      self {kind cell slew_index 2 r 0}} load_indices {0 end}}
    set g [::chargesheet::measure::capacitance_range $kit $tmiller $tnet A [dict create Y [dict get $axes loads]] 3e-15 -receiver $rcv]
    list [llength [dict get $g conditions]] \
         [near [lindex [dict get $g rise] 0] 3e-15 0.01] [near [lindex [dict get $g rise] 1] 3e-15 0.01] \
         [near [lindex [dict get $g fall] 0] 3e-15 0.01] [near [lindex [dict get $g fall] 1] 3e-15 0.01]
} -result {8 1 1 1 1}

test load-axis {from the kit's first load to max_capacitance, neighbours at most load_ratio apart} -body {
    set out {}
    foreach cmax {154.7e-15 1.2e-12 0.8e-15} {
        set a [::chargesheet::measure::load_axis $kit $cmax]
        set worst [tcl::mathfunc::max {*}[lmap x [lrange $a 0 end-1] y [lrange $a 1 end] { expr {$y / $x} }]]
        lappend out [llength $a] [expr {[lindex $a 0] == [lindex [dict get $kit loads] 0]}] \
            [near [lindex $a end] $cmax 1e-12] [expr {$worst <= [::chargesheet::measure::setting load_ratio]}] \
            [expr {$worst > [::chargesheet::measure::setting load_ratio] / 1.2}]
    }
    set out
} -result {13 1 1 1 1 17 1 1 1 1 2 1 1 1 1}

test load-axis-below {a max_capacitance at or below the kit's first load is an error naming both} -body {
    ::chargesheet::measure::load_axis $kit 0.5e-15
} -returnCodes error -result {max_capacitance 5e-16 F is not above the kit's first load 5e-16 F}

test slew-axis {the kit's slews with each interval split: a superset, geometric steps} -body {
    set ks [dict get $kit slews]
    set a [::chargesheet::measure::slew_axis $kit]
    list [llength $ks] [llength $a] [expr {[lmap i {0 2 4 6 8 10 12} { lindex $a $i }] eq $ks}] \
        [near [lindex $a 1] [expr {sqrt([lindex $ks 0] * [lindex $ks 1])}] 1e-12]
} -result {7 13 1 1}

test worst-tables-both-orders {an arc's default tables: per point the largest over the states that have a table, whichever state holds it and in either order; a table one state lacks comes from the others} -body {
    set a [dict create cell_rise {{1.0 5.0} {3.0 2.0}} rise_transition {{7.0}}]
    set b [dict create cell_rise {{2.0 4.0} {1.0 6.0}} cell_fall {{9.0}}]
    list [::chargesheet::measure::worst_tables [dict create s1 $a s2 $b]] \
        [::chargesheet::measure::worst_tables [dict create s2 $b s1 $a]]
} -result {{cell_rise {{2.0 5.0} {3.0 6.0}} cell_fall {{9.0}} rise_transition {{7.0}}} {cell_rise {{2.0 5.0} {3.0 6.0}} cell_fall {{9.0}} rise_transition {{7.0}}}}

test worst-transitions-both-orders {max_capacitance's output transition at each load is the largest over the runs (arcs, states, edges), the largest in the first run at one load, the last at another, a middle one at the third, and the same with the runs reversed: fails when min and max change places or one run is read for all} -body {
    set runs {{3.0 1.0 2.0} {1.0 2.0 5.0} {2.0 4.0 1.0}}
    list [::chargesheet::measure::row_max $runs] \
        [::chargesheet::measure::row_max [lreverse $runs]]
} -result {{3.0 4.0 5.0} {3.0 4.0 5.0}}

cleanupTests
