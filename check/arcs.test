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

test worst-state-both-orders {worst_state takes per table and point the greatest over the states, whichever state holds it and in either order; min in its place fails} -body {
    set a {cell_rise {0,0 1.0 0,1 5.0} cell_fall {0,0 3.0}}
    set b {cell_rise {0,0 2.0 0,1 4.0} cell_fall {0,0 2.5}}
    list [::chargesheet::check::worst_state [dict create s1 $a s2 $b]] \
        [::chargesheet::check::worst_state [dict create s2 $b s1 $a]]
} -result {{cell_rise {0,0 2.0 0,1 5.0} cell_fall {0,0 3.0}} {cell_rise {0,0 2.0 0,1 5.0} cell_fall {0,0 3.0}}}

test sense-unknown {a sense the gate does not know is an error naming it} -body {
    ::chargesheet::check::sense_disagreements sideways {}
} -returnCodes error -match glob -result {timing_sense sideways: not*}

cleanupTests
