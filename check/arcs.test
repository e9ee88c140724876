# The timing_sense gate (check/arcs.tcl, sense_disagreements) on planted
# observations {STATE IN_EDGE OUT_EDGE}, no simulation: a unate arc seen
# both ways fails, a non_unate arc whose states show one sense only fails;
# each with its case just past the limit (one observation, one state).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check

namespace eval ::at {}

# ::at::seen state sense ?points? -- a state's observations, both input
# edges, every point showing `sense` (positive: the output follows).
proc ::at::seen {state sense {points 4}} {
    set out {}
    foreach e {rise fall} {
        set o [expr {$sense eq "positive" ? $e : ($e eq "rise" ? "fall" : "rise")}]
        for {set p 0} {$p < $points} {incr p} { lappend out [list $state $e $o] }
    }
    return $out
}

# ::at::pass sense seen -- whether the count gate arc_points records passes.
proc ::at::pass {sense seen} {
    dict get [::chargesheet::check::count_gate t [::chargesheet::check::sense_disagreements $sense $seen] 0] pass
}

test sense-non-unate-one-sense {non_unate with every state showing the same sense fails (either sense); one state each way passes} -body {
    list [::at::pass non_unate [concat [::at::seen 1 positive] [::at::seen 2 positive] [::at::seen 3 positive]]] \
        [::at::pass non_unate [concat [::at::seen 1 negative] [::at::seen 2 negative]]] \
        [::at::pass non_unate [concat [::at::seen 1 positive] [::at::seen 2 negative]]] \
        [::at::pass non_unate [concat [::at::seen 1 negative] [::at::seen 2 negative] [::at::seen 3 positive]]]
} -result {0 0 1 1}

test sense-non-unate-mixed-state {non_unate: a state whose own observations disagree shows no sense; with only such states and one-sense states the other sense is missing} -body {
    set mixed [concat [lrange [::at::seen 1 positive] 0 3] [lrange [::at::seen 1 negative] 4 end]]
    list [::at::pass non_unate [concat $mixed [::at::seen 2 positive]]] \
        [::at::pass non_unate [concat $mixed [::at::seen 2 positive] [::at::seen 3 negative]]] \
        [::chargesheet::check::sense_disagreements non_unate $mixed]
} -result {0 1 2}

test sense-positive-one-state-negative {positive_unate: one state negative fails; just past: one observation inverted fails; all following passes} -body {
    set one [::at::seen 2 positive]
    lset one 0 [list 2 rise fall]
    list [::at::pass positive_unate [concat [::at::seen 1 positive] [::at::seen 2 negative]]] \
        [::at::pass positive_unate [concat [::at::seen 1 positive] $one]] \
        [::at::pass positive_unate [concat [::at::seen 1 positive] [::at::seen 2 positive]]] \
        [::chargesheet::check::sense_disagreements positive_unate [concat [::at::seen 1 positive] [::at::seen 2 negative]]]
} -result {0 0 1 8}

test sense-negative-one-state-positive {negative_unate: one state positive fails; one observation following fails; all inverting passes} -body {
    set one [::at::seen 2 negative]
    lset one end [list 2 fall fall]
    list [::at::pass negative_unate [concat [::at::seen 1 negative] [::at::seen 2 positive]]] \
        [::at::pass negative_unate [concat [::at::seen 1 negative] $one]] \
        [::at::pass negative_unate [concat [::at::seen 1 negative] [::at::seen 2 negative]]]
} -result {0 0 1}

test sense-unknown {a sense the gate does not know is an error naming it} -body {
    ::chargesheet::check::sense_disagreements sideways {}
} -returnCodes error -match glob -result {timing_sense sideways: not*}

# ---- when groups (when_group_gates) on made-up simulations: no ngspice.

namespace eval ::at {
    variable cell [::chargesheet::cells::describe cs_aoi22_1]
    variable arc [lindex [::chargesheet::cells::arcs $cell] 0]
    variable slews {1e-11 2e-11}
    variable loads {1e-15 2e-15}
}

# ::at::case values ?change? -- when_group_gates on arc A1->Y whose three
# states simulate `values` (ps, one per state, every midpoint alike) and
# whose written groups hold them too, after `change` (a script on the group
# list gs). Result: {GATE-NAME-TAIL PASS ...} of the failing gates only.
proc ::at::case {values {change ""}} {
    variable arc
    set mids {1.5e-11}
    set ml {1.5e-15}
    set gs {}
    set sim [dict create]
    set seen [dict create]
    set k 0
    foreach st [dict get $arc switching] v $values {
        incr k
        set x [expr {$v * 1e-12}]
        lappend gs [dict create when [::chargesheet::cells::when_expr [dict get $st side]] \
            sdf_cond [::chargesheet::cells::sdf_cond_expr [dict get $st side]] timing_sense negative_unate \
            cell_rise [list [list $x $x] [list $x $x]]]
        dict set sim $k cell_rise "0,0" $x
        dict set seen $k [list [list $k fall rise]]
    }
    eval $change
    set warc [dict create from A1 to Y slews $::at::slews loads $::at::loads when_groups $gs]
    set r [::chargesheet::check::when_group_gates cs_aoi22_1 $arc $warc $sim $seen $mids $ml]
    lmap g [dict get $r gates] { expr {[dict get $g pass] ? [continue] : [lindex [split [dict get $g name] :] end]} }
}

test when-gates-sound {groups that hold their own states pass every when gate} -body {
    ::at::case {170 200 210}
} -result {}

test when-gates-swapped {two states' when strings swapped: the two groups fail on cell_rise; just inside the bound (200 against 209.8, 4.9 %) passes; just past, the group holding 210.2 against its state's 200 (+5.1 %) fails and the one holding 200 against 210.2 (-4.85 % of 210.2) passes} -body {
    set swap {
        set w0 [dict get [lindex $gs 0] when]; set c0 [dict get [lindex $gs 0] sdf_cond]
        lset gs 0 [dict replace [lindex $gs 0] when [dict get [lindex $gs 2] when] sdf_cond [dict get [lindex $gs 2] sdf_cond]]
        lset gs 2 [dict replace [lindex $gs 2] when $w0 sdf_cond $c0]
    }
    list [llength [::at::case {170 200 210} $swap]] [::at::case {200 200 209.8} $swap] [llength [::at::case {200 200 210.2} $swap]]
} -result {2 {} 1}

test when-gates-names-two {a when true in two states (a side input left out) fails; so does one naming a state that does not sensitise} -body {
    list [::at::case {170 200 210} { lset gs 0 [dict replace [lindex $gs 0] when "A2&!B1" sdf_cond "A2 & !B1"] }] \
        [::at::case {170 200 210} { lset gs 0 [dict replace [lindex $gs 0] when "A2&B1&B2" sdf_cond "A2 & B1 & B2"] }]
} -result {{{ names one sensitising state of {A2 B1 B2}}} {{ names one sensitising state of {A2 B1 B2}}}}

test when-gates-sdf-cond {an sdf_cond true in one state more than its when fails (just past: 1 state); the same minterm in another form passes} -body {
    list [::at::case {170 200 210} { lset gs 0 [dict replace [lindex $gs 0] sdf_cond "A2 & !B1"] }] \
        [::at::case {170 200 210} { lset gs 0 [dict replace [lindex $gs 0] sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"] }]
} -result {{{ states where sdf_cond "A2 & !B1" and when differ}} {}}

cleanupTests
