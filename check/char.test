# The single-value replay's judgement (check/char.tcl, replay_gates) on
# measured values planted for these tests, no simulation: per pin, edge and
# driver the worst side state is gated (the largest cell delay, the largest
# delay-equivalent cap), and capacitance against the larger edge.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check

namespace eval ::ct {}

# ::ct::combos rows -- replay_gates's input: rows {edge driver state target
# ceq} of pin A (output Y), each with the written cap 2 fF and a driven-node
# delay of 100 ps with it.
proc ::ct::combos {rows} {
    set out [dict create]
    foreach r $rows {
        lassign $r edge drv state target ceq
        dict set out [list A Y $edge $drv $state] [dict create cw 2e-15 target $target \
            written_delay 100e-12 lo $ceq hi $ceq cell_slew 80e-12 written_slew 80e-12]
    }
    return $out
}

# ::ct::written -- pin A's written capacitances (2 fF).
proc ::ct::written {} {
    dict create pins {A {capacitance 2e-15 rise_capacitance 2e-15 fall_capacitance 2e-15}}
}

# ::ct::gate r pattern -- the one gate of a replay_gates result matching pattern.
proc ::ct::gate {r pattern} {
    set gs [lmap g [dict get $r gates] { expr {[string match $pattern [dict get $g name]] ? $g : [continue]} }]
    if {[llength $gs] != 1} { return -code error "[llength $gs] gates match $pattern" }
    return [lindex $gs 0]
}

# ::ct::want_past got side k class -- the reference on side + (above got)
# or - (below) at k times the bound away (the bound depends on it): with k
# just over 1 the gate fails, just under it passes.
proc ::ct::want_past {got side k class} {
    set l [::chargesheet::check::limit $class]
    lassign [list [dict get $l rel] [dict get $l abs]] rel abs
    if {$side eq "+"} {
        set w [expr {$got / (1 - $k * $rel)}]
        if {$rel * $w < $abs} { set w [expr {$got + $k * $abs}] }
    } else {
        set w [expr {$got / (1 + $k * $rel)}]
        if {$rel * $w < $abs} { set w [expr {$got - $k * $abs}] }
    }
    return $w
}

test replay-worst-state-both-orders {the replay holds the written cap to the worst side state (largest cell delay, largest delay-equivalent cap) and capacitance to the larger edge, the largest first or last; fails when min and max change places} -body {
    set out {}
    foreach rows {
        {{rise weak s1 120e-12 2.1e-15} {rise weak s2 100e-12 1.9e-15} {rise weak s3 110e-12 2.0e-15}
         {fall weak s1 90e-12 1.7e-15} {fall weak s2 95e-12 1.8e-15}}
        {{rise weak s1 100e-12 1.9e-15} {rise weak s2 110e-12 2.0e-15} {rise weak s3 120e-12 2.1e-15}
         {fall weak s1 90e-12 1.8e-15} {fall weak s2 95e-12 2.3e-15}}
    } {
        set r [::chargesheet::check::replay_gates tc [::ct::written] [::ct::combos $rows]]
        foreach p {{tc A rise replay weak: driven-node*} {tc A rise replay weak: written*} {tc A replay weak: capacitance*}} {
            lappend out [format %.3g [dict get [::ct::gate $r $p] want]]
        }
    }
    set out
} -result {1.2e-10 2.1e-15 2.1e-15 1.2e-10 2.1e-15 2.3e-15}

test replay-one-state-past {the replay over 3 side states: one state just past the bound fails (+: its cell delay or cap above the written cap's; -: every state below, the worst just past), the other states inside; just inside passes; fails when a state is skipped or the least state is gated. Result per case: the delay, written-cap and capacitance gates' pass} -body {
    set out {}
    foreach {what side k} {delay + 1.001 delay + 0.999 delay - 1.001 delay - 0.999
                           cap + 1.001 cap + 0.999 cap - 1.001 cap - 0.999} {
        set targets {99e-12 98e-12 97e-12}
        set ceqs {1.99e-15 1.98e-15 1.97e-15}
        if {$what eq "delay"} {
            set t [::ct::want_past 100e-12 $side $k delay]
            set targets [expr {$side eq "+" ? [list 99e-12 98e-12 $t] : [list $t [expr {$t * 0.95}] [expr {$t * 0.9}]]}]
        } else {
            set c [::ct::want_past 2e-15 $side $k cap]
            set ceqs [expr {$side eq "+" ? [list 1.99e-15 $c 1.97e-15] : [list [expr {$c * 0.9}] [expr {$c * 0.95}] $c]}]
        }
        set rows [lmap s {s1 s2 s3} t $targets c $ceqs { list rise weak $s $t $c }]
        set r [::chargesheet::check::replay_gates tc [::ct::written] [::ct::combos $rows]]
        lappend out [lmap p {{tc A rise replay weak: driven-node*} {tc A rise replay weak: written*} {tc A replay weak: capacitance*}} {
            dict get [::ct::gate $r $p] pass
        }]
    }
    set out
} -result {{0 1 1} {1 1 1} {0 1 1} {1 1 1} {1 0 0} {1 1 1} {1 0 0} {1 1 1}}

cleanupTests
