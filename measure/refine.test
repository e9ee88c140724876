# The axis refinement (measure/refine.tcl) on curves with known answers: a
# synthetic measure command stands for the kind's decks, so no simulator
# runs here. The enable arc's refinement on its real decks is measured by
# the main job (docs/tristate.md names the runs).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::measure

namespace eval ::rt {
    # Every point a synthetic measure was asked for, per test (reset by each).
    variable asked {}
}

# rt::measure fs slews loads tag -- a measure proc's result on the axes:
# fs is a dict TABLE -> {s l} lambda body giving the value, every state
# ("A=0", "A=1") the same; the top-level tables the worst (the same).
proc ::rt::measure {fs slews loads {tag ""}} {
    variable asked
    lappend asked {*}$slews
    set out [dict create slews $slews loads $loads]
    set st [dict create side {} level 0]
    dict for {k body} $fs {
        set rows [lmap s $slews { lmap l $loads { apply [list {s l} $body] $s $l } }]
        dict set out $k $rows
        dict set st $k $rows
    }
    dict set out states [dict create A=0 $st A=1 [dict replace $st level 1]]
    return $out
}

# rt::run fs ?options? -- the standard tables of fs on a 4-slew, 2-load
# axis refined on slews: {slews ADDED_COUNT levels probes open}.
set ::rt::slews {10e-12 30e-12 90e-12 270e-12}
set ::rt::loads {1e-15 4e-15}
proc ::rt::run {fs {axis slews} args} {
    variable asked {}
    set t [measure $fs $::rt::slews $::rt::loads]
    set asked {}
    ::chargesheet::measure::refine_axis $t [list ::rt::measure $fs] $axis {*}$args
}

# A value 0 on the standard slew axis and h anywhere else (a bump only the
# probes see): the miss of every probe is |h| against its bound.
proc ::rt::bump {h} {
    return [format {expr {[lsearch -real -exact {%s} $s] >= 0 ? 0.0 : %.17g}} $::rt::slews $h]
}

proc ::rt::fmt {xs} { lmap x $xs { format %.4g [expr {$x * 1e12}] } }

test refine-linear {a curve bilinear interpolation follows needs no split: the standard axis, every interval probed once} -body {
    set r [::rt::run {cell_fall {expr {5e-12 + 0.4 * $s + 2e3 * $l}} fall_transition {expr {8e-12 + 0.9 * $s + 4e3 * $l}}}]
    list [::rt::fmt [dict get $r slews]] [dict get $r refine levels] [dict get $r refine probes] \
        [dict get $r refine inserted] [dict get $r refine open] [expr {[dict get $r refine worst miss] < 1e-9}]
} -result {{10 30 90 270} 1 6 {} 0 1}

test refine-kink-one-interval {a kink inside one interval splits that interval only, each level inside the last split, the tables and every state's on the merged axis} -body {
    # Slope +0.2 below 50 ps, -2.0 above it: 300 ps^2 apart, far over 1 ps.
    set f {expr {$s < 50e-12 ? 20e-12 + 0.2 * $s : 30e-12 - 2.0 * ($s - 50e-12) + 1e3 * $l}}
    set r [::rt::run [list cell_fall $f]]
    set ins [dict get $r refine inserted]
    set first [::chargesheet::measure::refine_thirds 30e-12 90e-12]
    set inside [expr {[llength [lmap x $ins { expr {$x > 30e-12 && $x < 90e-12 ? [continue] : $x} }]] == 0}]
    # Every written value is the curve's at its axis point, in every state.
    set ok 1
    foreach tab [list [dict get $r cell_fall] [dict get $r states A=0 cell_fall] [dict get $r states A=1 cell_fall]] {
        foreach s [dict get $r slews] row $tab {
            foreach l [dict get $r loads] v $row {
                if {abs($v - [apply [list {s l} $f] $s $l]) > 1e-21} { set ok 0 }
            }
        }
    }
    list $inside [::rt::fmt [lrange $ins 0 1]] [::rt::fmt $first] \
        [expr {[llength [dict get $r slews]] == 4 + [llength $ins]}] \
        [expr {[lsort -real [dict get $r slews]] eq [dict get $r slews]}] $ok \
        [dict get $r states A=1 level]
} -result {1 {43.27 62.4} {43.27 62.4} 1 1 1 1}

test refine-load-axis {the same rule on the load axis: a kink in load splits that load interval only} -body {
    set f {expr {$l < 2e-15 ? 10e-12 + 2e3 * $l : 14e-12 + 4e4 * ($l - 2e-15)}}
    set r [::rt::run [list cell_rise $f] loads]
    set ins [dict get $r refine inserted]
    list [expr {[llength $ins] > 0}] \
        [expr {[llength [lmap x $ins { expr {$x > 1e-15 && $x < 4e-15 ? [continue] : $x} }]] == 0}] \
        [::rt::fmt [dict get $r slews]] [expr {[llength [lindex [dict get $r cell_rise] 0]] == 2 + [llength $ins]}] \
        [expr {[lsort -real [dict get $r loads]] eq [dict get $r loads]}]
} -result {1 1 {10 30 90 270} 1 1}

test refine-count-limit {a step no axis follows: the levels stop at their count, each level splitting the one interval holding it} -body {
    set f {expr {$s < 50e-12 ? 0.0 : 200e-12}}
    set out {}
    foreach n {0 1 2 3} {
        set r [::rt::run [list cell_fall $f] slews -levels $n]
        lappend out [list [dict get $r refine levels] [llength [dict get $r refine inserted]] \
            [dict get $r refine open] [dict get $r refine probes]]
    }
    set out
} -result {{0 0 3 0} {1 2 3 6} {2 4 3 12} {3 6 3 18}}

test refine-default-constants {with no options the settings hold: fraction 0.5, levels 3} -body {
    set r [::rt::run [list cell_fall {expr {$s < 50e-12 ? 0.0 : 200e-12}}]]
    list [::chargesheet::measure::setting refine_fraction] [::chargesheet::measure::setting refine_levels] \
        [dict get $r refine levels]
} -result {0.5 3 3}

test refine-fraction-edge-abs {just past the fraction of the 2 ps floor splits every interval, just inside it none (delay class)} -body {
    set out {}
    foreach e {1.000001 0.999999} {
        set r [::rt::run [list cell_fall [::rt::bump [expr {0.5 * 2e-12 * $e}]]] slews -levels 1]
        lappend out [llength [dict get $r refine inserted]]
    }
    set out
} -result {6 0}

test refine-fraction-edge-rel {past the fraction of 5 % of the probe's value (not the table's) splits, inside it not} -body {
    # d / (0.05 (1 ns + d)) = 0.5 e  =>  d = 0.025 e / (1 - 0.025 e) ns.
    set out {}
    foreach e {1.000001 0.999999} {
        set d [expr {0.025 * $e / (1 - 0.025 * $e) * 1e-9}]
        set body [format {expr {[lsearch -real -exact {%s} $s] >= 0 ? 1e-9 : %.17g}} $::rt::slews [expr {1e-9 + $d}]]
        set r [::rt::run [list rise_transition $body] slews -levels 1]
        lappend out [llength [dict get $r refine inserted]]
    }
    set out
} -result {6 0}

test refine-fraction-edge-cap {a receiver table is held to the cap class: just past half of 0.05 fF splits, inside it not} -body {
    set out {}
    foreach e {1.000001 0.999999} {
        set r [::rt::run [list cell_fall {expr {1e-12}} receiver_capacitance1_rise [::rt::bump [expr {0.5 * 0.05e-15 * $e}]]] slews -levels 1]
        lappend out [llength [dict get $r refine inserted]]
    }
    set out
} -result {6 0}

test refine-either-probe {an interval splits when either of its probes misses, in both orders; both become axis points} -body {
    set out {}
    foreach which {0 1} {
        # A bump at one third point of [30, 90] ps only.
        set p [lindex [::chargesheet::measure::refine_thirds 30e-12 90e-12] $which]
        set body [format {expr {abs($s - %.17g) < 1e-18 ? 5e-12 : 0.0}} $p]
        set r [::rt::run [list cell_fall $body] slews -levels 1]
        lappend out [::rt::fmt [dict get $r refine inserted]]
    }
    set out
} -result {{43.27 62.4} {43.27 62.4}}

test refine-worst-left {the largest miss left is the larger of two intervals' (under the fraction), in both orders} -body {
    set out {}
    foreach {a b} {0.3 0.4 0.4 0.3} {
        set p [lindex [::chargesheet::measure::refine_thirds 10e-12 30e-12] 0]
        set q [lindex [::chargesheet::measure::refine_thirds 90e-12 270e-12] 1]
        set body [format {expr {abs($s - %.17g) < 1e-18 ? %.17g : abs($s - %.17g) < 1e-18 ? %.17g : 0.0}} \
            $p [expr {$a * 2e-12}] $q [expr {$b * 2e-12}]]
        set r [::rt::run [list cell_fall $body] slews -levels 1]
        lappend out [format %.3f [dict get $r refine worst miss]] [llength [dict get $r refine inserted]]
    }
    set out
} -result {0.400 0 0.400 0}

test refine-midpoints-unseen {no geometric midpoint of the refined axis is a point the measure ran: the independent check's points stay unseen} -body {
    set f {expr {$s < 50e-12 ? 20e-12 + 0.2 * $s : 30e-12 - 2.0 * ($s - 50e-12)}}
    set r [::rt::run [list cell_fall $f]]
    set seen [concat $::rt::slews $::rt::asked]
    set hits 0
    foreach m [::chargesheet::fit::midpoints [dict get $r slews]] {
        foreach x $seen { if {abs($m - $x) <= 1e-9 * $m} { incr hits } }
    }
    list [expr {[llength [dict get $r refine inserted]] > 0}] $hits
} -result {1 0}

test refine-garbled {garbled tables, axes, probes or options are errors naming what is wrong} -body {
    set t [::rt::measure {cell_fall {expr {1e-12}}} $::rt::slews $::rt::loads]
    set m [list ::rt::measure {cell_fall {expr {1e-12}}}]
    set out {}
    foreach {case script} {
        noaxis {::chargesheet::measure::refine_axis [dict remove $t loads] $m slews}
        short {::chargesheet::measure::refine_axis [dict set t cell_fall [lrange [dict get $t cell_fall] 0 end-1]] $m slews}
        nan {::chargesheet::measure::refine_axis [dict set t cell_fall [lreplace [dict get $t cell_fall] 1 1 {x 1e-12}]] $m slews}
        state {::chargesheet::measure::refine_axis [dict set t states A=0 cell_fall {{1e-12}}] $m slews}
        order {::chargesheet::measure::refine_axis [dict set t slews {10e-12 90e-12 30e-12 270e-12}] $m slews}
        axis {::chargesheet::measure::refine_axis $t $m index_3}
        fraction {::chargesheet::measure::refine_axis $t $m slews -fraction 0}
        levels {::chargesheet::measure::refine_axis $t $m slews -levels two}
        probes {::chargesheet::measure::refine_axis $t [list apply {{s l tag} { ::rt::measure {cell_fall {expr {1e-12}}} [lrange $s 1 end] $l }}] slews}
        notables {::chargesheet::measure::refine_axis [dict remove $t cell_fall states] $m slews}
    } {
        lappend out $case [catch $script e] [regexp {refine} $e]
    }
    set out
} -result {noaxis 1 1 short 1 1 nan 1 1 state 1 1 order 1 1 axis 1 1 fraction 1 1 levels 1 1 probes 1 1 notables 1 1}

test refine-thirds {the third points of an interval are geometric; a reversed interval is an error} -body {
    lassign [::chargesheet::measure::refine_thirds 1.0 8.0] a b
    list [format %.12g $a] [format %.12g $b] [catch {::chargesheet::measure::refine_thirds 2.0 1.0}]
} -result {2 4 1}

cleanupTests
