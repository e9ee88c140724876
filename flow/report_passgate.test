package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The report's page on pins on a transmission gate's diffusion
# (flow/report_passgate.tcl), on made-up range conditions (no tool runs): a
# regression of the project's own text, and the spreads on unequal inputs.

package require chargesheet::flow

# cond edge mode driver load_index ceq_fF ?state? -- one range condition.
proc cond {edge mode driver li ceq {state s1}} {
    dict create edge $edge mode $mode driver $driver load_index $li ceq [expr {$ceq * 1e-15}] label $state
}

test passgate-spread-1 {spread over drivers at one load and over loads behind one driver; the order of the conditions does not matter} -body {
    set cs [list [cond rise switching weak 0 2.0] [cond rise switching strong 0 1.0] \
        [cond rise switching weak 2 2.2] [cond rise switching strong 2 1.1]]
    set a [::chargesheet::flow::ceq_spread $cs]
    set b [::chargesheet::flow::ceq_spread [lreverse $cs]]
    list [expr {$a eq $b}] [format %.3f [expr {[dict get $a lo] * 1e15}]] [format %.3f [expr {[dict get $a hi] * 1e15}]] \
        [format %.3f [dict get $a by_driver]] [format %.3f [dict get $a by_load]]
} -result {1 1.000 2.200 1.000 0.100}

test passgate-spread-2 {lo and hi do not change places when the largest comes first} -body {
    set a [::chargesheet::flow::ceq_spread [list [cond fall switching x 0 3.0] [cond fall switching y 0 0.5]]]
    list [format %.1f [expr {[dict get $a lo] * 1e15}]] [format %.1f [expr {[dict get $a hi] * 1e15}]]
} -result {0.5 3.0}

# result -- a result whose cs_mux2_1 holds range conditions for A0 (two
# states, unequal) and S.
proc result {} {
    set a0 [list [cond rise switching inv1_1k 0 3.0 s1] [cond rise switching inv1_1k 0 3.2 s2] \
        [cond rise switching inv8_fast 0 1.6 s1] [cond rise switching inv8_fast 0 1.5 s2] \
        [cond rise held inv1_1k 1 0.6] [cond rise held inv8_fast 1 0.5]]
    set s [list [cond rise switching inv1_1k 0 3.0] [cond rise switching inv8_fast 0 2.5]]
    dict create cells [dict create cs_mux2_1 [dict create range [dict create \
        A0 [dict create rise {1.5e-15 3.2e-15} conditions $a0] \
        S [dict create rise {2.5e-15 3e-15} conditions $s]]]]
}

test passgate-section-1 {per pin and driver the worst state's figure (3.2 over 3.0, 1.6 over 1.5) and held; the spreads (each driver and load at its worst state) beside the gate pin S} -body {
    set L [::chargesheet::flow::passgate_section [result] cs_mux2_1 -detail]
    lmap l $L { expr {[string match "| A0 *" $l] || [string match "| S *" $l] ? $l : [continue]} }
} -result {{| A0 | rise | inv1_1k | 3.200 fF | - | - | 0.600 fF |} {| A0 | rise | inv8_fast | 1.600 fF | - | - | 0.500 fF |} {| A0 | diffusion | rise | 1.500 .. 3.200 fF | 100.0 % | 0.0 % |} {| S | gate | rise | 2.500 .. 3.000 fF | 20.0 % | 0.0 % |}}

test passgate-section-2 {no lines for a cell without pins on diffusion, nor for one without a description} -body {
    set r [dict create cells [dict create cs_inv_1 [dict create range {}] tnone_1 [dict create range {}]]]
    list [::chargesheet::flow::passgate_section $r cs_inv_1] [::chargesheet::flow::passgate_section $r tnone_1]
} -result {{} {}}

cleanupTests
