# The three-state measurement's own logic (measure/three_state.tcl), no
# simulation: its decks' measures are answered here (a stand-in for the
# pool, values written for this test per deck and point), so that what is looked at is how
# the tables and the output's capacitance are put together from them: which
# state's run fills which table, the worst of the states at each point (in
# both orders), a disable's rows repeated over the loads, its scalar
# transitions, the output capacitance as the largest over the disabling
# states and the larger edge. The measured cell is tests/spine.test's and
# tests/faults_tristate.test's.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::measure
package require chargesheet::cells

set kit [::chargesheet::kit::load -corner tt]
set cell [::chargesheet::cells::describe cs_einvp_1]
set net [::chargesheet::common::root samples cs_einvp_1.pex.spice]
lassign [::chargesheet::cells::three_state_arcs $cell] enable disable

# fake: job name -> measure -> one value per point (the pool's answers).
set fake [dict create]

proc fake_pool {jobs args} {
    set out [dict create]
    foreach j $jobs {
        set name [dict get $j name]
        if {![dict exists $::fake $name]} { return -code error "fake pool: no answers for $name" }
        set qs [dict get $::fake $name]
        set pts {}
        for {set p 0} {$p < [llength [dict get $j points]]} {incr p} {
            lappend pts [dict map {q vs} $qs { lindex $vs $p }]
        }
        dict set out $name [dict create deck_path $name points $pts]
    }
    return $out
}

# stubbed script -- script's result, run with the pool stood in for; an
# error is returned as a value ({error MESSAGE}), so that a test fails on it.
proc stubbed {script} {
    rename ::chargesheet::pool::run ::chargesheet::pool::run_unstubbed
    proc ::chargesheet::pool::run {jobs args} { fake_pool $jobs }
    set rc [catch {uplevel 1 $script} r]
    rename ::chargesheet::pool::run {}
    rename ::chargesheet::pool::run_unstubbed ::chargesheet::pool::run
    return [expr {$rc ? [list error $r] : $r}]
}

# ps / ff -- lists in ps and fF as SI values.
proc ps {args} { lmap v $args { expr {$v * 1e-12} } }
proc ff {args} { lmap v $args { expr {$v * 1e-15} } }

# shown r -- a measured result's tables, times in ps, capacitances in fF
# (a scalar as it is).
proc shown {r} {
    if {[lindex $r 0] eq "error"} { return $r }
    dict map {k v} [dict remove $r states slews loads] {
        set f [expr {[string match receiver_* $k] ? 1e15 : 1e12}]
        if {[string is double -strict $v]} { set v } else { lmap row $v { lmap x $row { format %.4g [expr {$x * $f}] } } }
    }
}

set slews [ps 10 100]
set loads [ff 2 10 50]
set tri tri.cs_einvp_1.TE.Z

test tristate-arcs {the measured cell's enable arc rises TE in A=0 (Z to 1) and A=1 (Z to 0); its disable falls TE} -body {
    list [dict get $enable timing_type] [dict get $enable edge] [lmap s [dict get $enable switching] { list [dict get $s side] [dict get $s level] }] \
        [dict get $disable timing_type] [dict get $disable edge]
} -result {three_state_enable rise {{{A 0} 1} {{A 1} 0}} three_state_disable fall}

test tristate-config {the char_config of the disable definition: Liberty's names, the current threshold in percent} -body {
    ::chargesheet::measure::three_state_config $kit
} -result {three_state_cap_add_to_load_index true three_state_disable_measurement_method current three_state_disable_current_threshold_rel 10.0 three_state_disable_monitor_node tri_output_node}

# The enable on 2 slews x 3 loads: point p is slew p/3, load p%3. State 1
# (A=0) drives Z to 1: cell_rise, rise_transition; state 2 (A=1): cell_fall,
# fall_transition. The receiver tables, both states: the larger at each
# point, state 1 ahead at odd points, state 2 at even ones.
proc enable_fake {c1a c1b} {
    set e $::tri.three_state_enable
    dict create \
        $e.s1 [dict create delay [ps 10 11 12 20 21 22] transition [ps 1 2 3 4 5 6] c1 $c1a c2 [ff 7 7 7 7 7 9]] \
        $e.s2 [dict create delay [ps 30 31 32 40 41 42] transition [ps 7 8 9 10 11 12] c1 $c1b c2 [ff 8 8 8 8 8 8]]
}

test tristate-enable-tables {the enable's tables: each state's delay and transition in its own table, rows by slew, columns by load; each receiver table the larger state's at every point, whichever state holds it, in both orders} -body {
    set out {}
    foreach {a b} [list [ff 1 5 1 5 1 5] [ff 4 2 4 2 4 2] [ff 4 2 4 2 4 2] [ff 1 5 1 5 1 5]] {
        set ::fake [enable_fake $a $b]
        set r [stubbed { ::chargesheet::measure::three_state $kit $cell $net $enable $slews $loads }]
        lappend out [shown $r]
    }
    list [expr {[lindex $out 0] eq [lindex $out 1]}] [lindex $out 0]
} -result {1 {cell_rise {{10 11 12} {20 21 22}} cell_fall {{30 31 32} {40 41 42}} rise_transition {{1 2 3} {4 5 6}} fall_transition {{7 8 9} {10 11 12}} receiver_capacitance1_rise {{4 5 4} {5 4 5}} receiver_capacitance2_rise {{8 8 8} {8 8 9}}}}

test tristate-enable-states {the enable's per-state tables are kept under each side state, unmixed} -body {
    set ::fake [enable_fake [ff 1 5 1 5 1 5] [ff 4 2 4 2 4 2]]
    set r [stubbed { ::chargesheet::measure::three_state $kit $cell $net $enable $slews $loads }]
    lmap label [dict keys [dict get $r states]] {
        set st [dict get $r states $label]
        list $label [dict get $st level] [lmap row [dict get $st receiver_capacitance1_rise] { lmap x $row { format %.4g [expr {$x * 1e15}] } }]
    }
} -result {{A=0 1 {{1 5 1} {5 1 5}}} {A=1 0 {{4 2 4} {2 4 2}}}}

# The disable: its delay decks run the slews at the first load (p is the
# slew); state 1 (A=0, Z at 1 releases: cell_fall), state 2 (cell_rise).
# Its charge decks run the whole grid, each state.
proc disable_fake {c1a c1b} {
    set d $::tri.three_state_disable
    dict create \
        $d.s1 [dict create delay [ps 50 60]] $d.s2 [dict create delay [ps 70 80]] \
        $d.qs1 [dict create c1 $c1a c2 [ff 6 6 6 6 6 6]] $d.qs2 [dict create c1 $c1b c2 [ff 5 5 5 5 5 7]]
}

test tristate-disable-tables {the disable's delay repeats its one load's value along every row; its transitions are scalar 0; each receiver table the larger state's at every point, in both orders} -body {
    set out {}
    foreach {a b} [list [ff 3 1 3 1 3 1] [ff 2 4 2 4 2 4] [ff 2 4 2 4 2 4] [ff 3 1 3 1 3 1]] {
        set ::fake [disable_fake $a $b]
        set r [stubbed { ::chargesheet::measure::three_state $kit $cell $net $disable $slews $loads }]
        lappend out [shown $r]
    }
    list [expr {[lindex $out 0] eq [lindex $out 1]}] [lindex $out 0]
} -result {1 {cell_rise {{70 70 70} {80 80 80}} cell_fall {{50 50 50} {60 60 60}} receiver_capacitance1_fall {{3 4 3} {4 3 4}} receiver_capacitance2_fall {{6 6 6} {6 6 7}} rise_transition 0.0 fall_transition 0.0}}

# output_cap: Z disabled (TE=0) with A=0 (z1 rise, z2 fall) and A=1 (z3
# rise, z4 fall), window 1 at the representative slew.
proc out_fake {r1 f2 r3 f4} {
    set h held.cs_einvp_1.Z.Z
    dict create $h.rise.z1 [dict create c1 [ff $r1]] $h.fall.z2 [dict create c1 [ff $f2]] \
        $h.rise.z3 [dict create c1 [ff $r3]] $h.fall.z4 [dict create c1 [ff $f4]]
}

test tristate-output-cap-both-orders {Z's own capacitance: each edge the largest over the states that disable it, first or second, and capacitance the larger edge, rise or fall} -body {
    set out {}
    foreach v {{2.0 1.8 2.5 1.6} {2.5 1.6 2.0 1.8} {1.0 3.0 1.2 2.0} {1.2 2.0 1.0 3.0}} {
        set ::fake [out_fake {*}$v]
        set r [stubbed { ::chargesheet::measure::output_cap $kit $cell $net Z }]
        if {[lindex $r 0] eq "error"} { return $r }
        lappend out [lmap k {rise_capacitance fall_capacitance capacitance} { format %.4g [expr {[dict get $r $k] * 1e15}] }]
    }
    set out
} -result {{2.5 1.8 2.5} {2.5 1.8 2.5} {1.2 3 3} {1.2 3 3}}

test tristate-output-cap-states {each edge's value in every disabling state is kept, in state order} -body {
    set ::fake [out_fake 2.0 1.8 2.5 1.6]
    set r [stubbed { ::chargesheet::measure::output_cap $kit $cell $net Z }]
    lmap k {rise_capacitance_states fall_capacitance_states} { lmap x [dict get $r $k] { format %.4g [expr {$x * 1e15}] } }
} -result {{2 2.5} {1.8 1.6}}

test tristate-output-cap-never-disabled {an output no input state disables is an error naming the cell and the output} -body {
    set c $cell
    dict set c pins Z three_state "TE&!TE"
    stubbed { ::chargesheet::measure::output_cap $kit $c $net Z }
} -result {error {cell cs_einvp_1 output Z: no input state disables it}}

# enable_pin_caps: TE's single capacitances from its arcs' window-1
# receiver tables (constant here: the reading point does not matter), the
# largest arc per edge; A has a receiver model of its own and is skipped.
proc const {v} { lrepeat 2 [lrepeat 3 [lindex [ff $v] 0]] }
proc pin_caps {tables} {
    set kt [dict create]
    foreach {key t} $tables { dict set kt $key [dict merge [dict create slews $::slews loads $::loads] $t] }
    set receiver [dict create A [dict create rep [dict create load [lindex [ff 8] 0]]]]
    set r [::chargesheet::measure::enable_pin_caps $::kit $::cell $kt $receiver]
    dict map {p d} $r { dict map {k v} $d { format %.4g [expr {$v * 1e15}] } }
}

test tristate-enable-pin-caps-both-orders {an enable pin's rise and fall capacitance are the largest of its arcs' window-1 receiver values, whichever arc comes first; capacitance the larger edge, either one; a pin with a receiver model of its own is not taken} -body {
    set en [list receiver_capacitance1_rise [const 3.0] receiver_capacitance1_fall [const 1.0]]
    set dis [list receiver_capacitance1_rise [const 4.0] receiver_capacitance1_fall [const 2.0]]
    set a [list receiver_capacitance1_rise [const 9.0] receiver_capacitance1_fall [const 9.0]]
    set big_fall [list receiver_capacitance1_fall [const 6.0]]
    list [pin_caps [list "TE Z three_state_enable" $en "TE Z three_state_disable" $dis "A Z combinational" $a]] \
        [pin_caps [list "TE Z three_state_disable" $dis "TE Z three_state_enable" $en]] \
        [pin_caps [list "TE Z three_state_enable" $en "TE Z three_state_disable" $big_fall]]
} -result {{TE {rise_capacitance 4 fall_capacitance 2 capacitance 4}} {TE {rise_capacitance 4 fall_capacitance 2 capacitance 4}} {TE {rise_capacitance 3 fall_capacitance 6 capacitance 6}}}

test tristate-enable-pin-caps-edge-missing {an enable pin no arc measures on one edge is an error naming the cell, the pin and the edge} -body {
    list [catch {pin_caps [list "TE Z three_state_enable" [list receiver_capacitance1_rise [const 3.0]]]} m] $m
} -result {1 {cell cs_einvp_1 pin TE: no arc measures its fall edge}}

cleanupTests
