# The presence count of midpoint gates (check/presence.tcl): every written
# table of every timing group, three-state groups included, named by a gate
# of its independent midpoint check; and the three-state check's own output
# on a small written cell (tests/cases/tristate_written.tcl), its decks
# answered by a stand-in for the pool (no ngspice: the values are written for this test,
# only which gates the check records is looked at).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check
package require chargesheet::cells

set input [source [::chargesheet::common::root tests cases tristate_written.tcl]]
set tri [dict get $input cell]
set lib [dict create cells [list $tri]]

# gate_name what table -- a midpoint gate's name as table_gates writes it.
proc gate_name {what table} {
    return "$what $table: bilinear table vs independent deck (worst of 4 midpoints, worst of 2 states each)"
}

# all_names -- a gate for every non-scalar table of the test cell's groups.
proc all_names {} {
    set out {}
    foreach t {cell_rise cell_fall rise_transition fall_transition} { lappend out [gate_name "cs_einvp_1 A->Z" $t] }
    foreach t {cell_rise cell_fall rise_transition fall_transition receiver_capacitance1_rise receiver_capacitance2_rise} {
        lappend out [gate_name "cs_einvp_1 TE->Z three_state_enable" $t]
    }
    foreach t {cell_rise cell_fall receiver_capacitance1_fall receiver_capacitance2_fall} {
        lappend out [gate_name "cs_einvp_1 TE->Z three_state_disable" $t]
    }
    return $out
}

proc presence {names {l ""}} {
    if {$l eq ""} { set l $::lib }
    ::chargesheet::check::midpoint_presence $l $names
}

test presence-all {every written table has its gate: nothing missing, the 14 tables counted (the disable's scalar transitions not among them)} -body {
    presence [all_names]
} -result {tables 14 missing {}}

test presence-tristate-removed {the three-state groups' gates removed, the combinational ones kept: each of the 10 three-state tables is missing (in written order, tables by name), the combinational group's none} -body {
    set names [lsearch -all -inline -not -glob [all_names] "*three_state_*"]
    dict get [presence $names] missing
} -result {{cs_einvp_1 TE->Z three_state_enable cell_fall} {cs_einvp_1 TE->Z three_state_enable cell_rise} {cs_einvp_1 TE->Z three_state_enable fall_transition} {cs_einvp_1 TE->Z three_state_enable receiver_capacitance1_rise} {cs_einvp_1 TE->Z three_state_enable receiver_capacitance2_rise} {cs_einvp_1 TE->Z three_state_enable rise_transition} {cs_einvp_1 TE->Z three_state_disable cell_fall} {cs_einvp_1 TE->Z three_state_disable cell_rise} {cs_einvp_1 TE->Z three_state_disable receiver_capacitance1_fall} {cs_einvp_1 TE->Z three_state_disable receiver_capacitance2_fall}}

test presence-one-group {one group of three missing (the disable's), the others present: that group's four tables alone} -body {
    set names [lsearch -all -inline -not -glob [all_names] "*three_state_disable *"]
    dict get [presence $names] missing
} -result {{cs_einvp_1 TE->Z three_state_disable cell_fall} {cs_einvp_1 TE->Z three_state_disable cell_rise} {cs_einvp_1 TE->Z three_state_disable receiver_capacitance1_fall} {cs_einvp_1 TE->Z three_state_disable receiver_capacitance2_fall}}

test presence-one-table {one table's gate of the 14 missing (planted, in each group in turn): that table alone} -body {
    set out {}
    foreach drop [list [gate_name "cs_einvp_1 A->Z" fall_transition] \
            [gate_name "cs_einvp_1 TE->Z three_state_enable" receiver_capacitance2_rise] \
            [gate_name "cs_einvp_1 TE->Z three_state_disable" cell_rise]] {
        lappend out [dict get [presence [lsearch -all -inline -not -exact [all_names] $drop]] missing]
    }
    set out
} -result {{{cs_einvp_1 A->Z fall_transition}} {{cs_einvp_1 TE->Z three_state_enable receiver_capacitance2_rise}} {{cs_einvp_1 TE->Z three_state_disable cell_rise}}}

test presence-none {no gates at all (a run whose checks recorded nothing): every table missing} -body {
    set p [presence {}]
    list [dict get $p tables] [llength [dict get $p missing]]
} -result {14 14}

test presence-other-gate {a gate of the same table but not the midpoint check (the disable's second definition), or of the kind's other group, does not count} -body {
    set names [lsearch -all -inline -not -exact [all_names] [gate_name "cs_einvp_1 TE->Z three_state_disable" cell_fall]]
    lappend names "cs_einvp_1 TE->Z three_state_disable cell_fall: bilinear table vs the second definition (pull 30000 Ohm)"
    set names [lsearch -all -inline -not -exact $names [gate_name "cs_einvp_1 TE->Z three_state_enable" cell_rise]]
    lappend names "cs_einvp_1 TE->Z three_state_disable cell_rise: bilinear table vs independent deck (again)"
    dict get [presence $names] missing
} -result {{cs_einvp_1 TE->Z three_state_enable cell_rise} {cs_einvp_1 TE->Z three_state_disable cell_fall}}

test presence-sense-when {a combinational group's gate may name its sense (an arc written one group per sense); each when group wants its own gates, named by its when} -body {
    set cell [source [::chargesheet::common::root tests cases char_writer_when.tcl]]
    set l [dict create cells [list $cell]]
    set names {}
    foreach t {cell_rise cell_fall rise_transition fall_transition} {
        lappend names [gate_name "tcell_when A->Y negative_unate" $t] [gate_name "tcell_when B->Y" $t] [gate_name "tcell_when C->Y" $t]
        foreach w {!B&C B&!C B&C} { lappend names [gate_name "tcell_when A->Y when $w" $t] }
    }
    set all [presence $names $l]
    set drop [lsearch -all -inline -not -exact $names [gate_name "tcell_when A->Y when B&!C" cell_fall]]
    list $all [dict get [presence $drop $l] missing]
} -result {{tables 24 missing {}} {{tcell_when A->Y when B&!C cell_fall}}}

test presence-unknown-kind {a timing group of a kind no check names is an error naming it, never a pass} -body {
    set c $tri
    dict set c arcs [list [dict merge [lindex [dict get $tri arcs] 0] {timing_type setup_rising}]]
    list [catch {presence [all_names] [dict create cells [list $c]]} m] $m
} -result {1 {check::midpoint_presence: cs_einvp_1 A->Z timing_type setup_rising: no check names its gates}}

# The three-state check itself on the test cell, its decks answered here:
# each point measured as enabled or released in time (the enable's output
# starts at its .ic rail and ends at the other), each AC run at every bias.
proc fake_pool {jobs args} {
    set out [dict create]
    foreach j $jobs {
        set name [dict get $j name]
        if {[string match ac.* $name]} {
            set n [expr {[::chargesheet::check::setting char ac_points] + 1}]
            dict set out $name [dict create deck_path $name points {} \
                sequence [concat {*}[lrepeat $n {cac 1.6e-15}]]]
            continue
        }
        set v0 0.0
        regexp {\.ic v\(\S+\)=(\S+)} [dict get $j deck] -> v0
        dict set out $name [dict create deck_path $name points [lmap p [dict get $j points] {
            dict create t_in 100e-12 t_out 130e-12 t_lo 120e-12 t_hi 140e-12 \
                out_before $v0 out_after [expr {1.8 - $v0}] charge_1 -1.6e-15 charge_2 -1.0e-15 \
                i_before 1e-4 i_after 0.0 t_off 150e-12 t_dep 160e-12
        }]]
    }
    return $out
}

# check_names written -- the gate names three_state_points records on a
# written cell, the pool stood in for; an error is returned as a value.
proc check_names {written} {
    set kit [::chargesheet::kit::load -corner tt]
    set cell [::chargesheet::cells::describe cs_einvp_1]
    set net [::chargesheet::common::root samples cs_einvp_1.pex.spice]
    rename ::chargesheet::pool::run ::chargesheet::pool::run_unstubbed
    proc ::chargesheet::pool::run {jobs args} { fake_pool $jobs }
    set rc [catch {::chargesheet::check::three_state_points $kit $cell $net $written [dict get $::input config]} r]
    rename ::chargesheet::pool::run {}
    rename ::chargesheet::pool::run_unstubbed ::chargesheet::pool::run
    ::chargesheet::check::gates -clear
    if {$rc} { return [list error $r] }
    return [lmap g [dict get $r gates] { dict get $g name }]
}

test presence-tristate-check-output {the three-state check's gates on the test cell name every table of its enable and disable groups (the midpoint loop runs every point: with it run none, 8 of the 10 go missing); the combinational group, which arc_points checks, is missing alone} -body {
    set names [check_names $tri]
    if {[lindex $names 0] eq "error"} { return $names }
    presence $names
} -result {tables 14 missing {{cs_einvp_1 A->Z cell_fall} {cs_einvp_1 A->Z cell_rise} {cs_einvp_1 A->Z fall_transition} {cs_einvp_1 A->Z rise_transition}}}

test presence-tristate-group-dropped {the written disable group removed from the test cell: the check records none of its gates, and the count does not look for them} -body {
    set w $tri
    dict set w arcs [lrange [dict get $tri arcs] 0 1]
    set names [check_names $w]
    if {[lindex $names 0] eq "error"} { return $names }
    list [llength [lsearch -all -glob $names "*three_state_disable*"]] [dict get [presence $names [dict create cells [list $w]]] tables]
} -result {0 10}

test presence-gates-per-cell {the run's gates: one count gate per written cell, want 0; two cells, one table of the second missing (planted): the first passes at 0, the second fails at 1 naming the table; all present both pass; either order of the cells} -body {
    set other [dict replace $tri name cs_einvp_2]
    set names2 [concat [all_names] [lmap n [all_names] { string map {cs_einvp_1 cs_einvp_2} $n }]]
    set drop [string map {cs_einvp_1 cs_einvp_2} [gate_name "cs_einvp_1 TE->Z three_state_enable" cell_fall]]
    set out {}
    foreach cells [list [list $tri $other] [list $other $tri]] {
        ::chargesheet::check::gates -clear
        set gs [::chargesheet::check::presence_gates [dict create cells $cells] [lsearch -all -inline -not -exact $names2 $drop]]
        lappend out [lmap g $gs { list [lindex [dict get $g name] 0] [dict get $g got] [dict get $g pass] [dict get $g note] }]
        lappend out [llength [::chargesheet::check::gates]]
    }
    set gs [::chargesheet::check::presence_gates [dict create cells [list $tri $other]] $names2]
    lappend out [lmap g $gs { dict get $g pass }]
} -result {{{cs_einvp_1 0 1 {}} {cs_einvp_2 1 0 {missing: cs_einvp_2 TE->Z three_state_enable cell_fall}}} 2 {{cs_einvp_2 1 0 {missing: cs_einvp_2 TE->Z three_state_enable cell_fall}} {cs_einvp_1 0 1 {}}} 2 {1 1}}

test presence-gates-name {the gate names the cell and the count of tables looked for} -body {
    dict get [lindex [::chargesheet::check::presence_gates $lib [all_names]] 0] name
} -result {cs_einvp_1 presence: written tables without their midpoint gate (14 tables)}

cleanupTests
