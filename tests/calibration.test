# The comparison with the kit's shipped tables (check/calibration.tcl) and
# the calibration axes (flow/calibrate.tcl), on cells and kit tables written
# for this test (no simulation): the median gates just inside and just past
# their bounds on each side, a x2 fault on one table kind, the floor of the
# relative error, the worst point in both orders, the when group of each
# kit sense, the load shift of a three-state output, the split axes and
# garbled kit tables.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check
package require chargesheet::flow
package require chargesheet::kit

namespace eval ::ct {
    # The kit's 7x7 axes (o21ai_2 at tt, SI).
    variable slews [lmap s {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} { expr {$s * 1e-9} }]
    variable loads [lmap l {0.0005 0.00127761 0.00326459 0.00834177 0.0213151 0.0544649 0.13917} { expr {$l * 1e-12} }]
    # Each table kind's own base (ps): no two kinds alike.
    variable base {cell_rise 30 cell_fall 25 rise_transition 20 fall_transition 15}
    variable floor 2e-12
}

# mid axis -- the axis with each interval split in two (geometric middle):
# the written tables hold the kit's points at even indices.
proc ::ct::mid {axis} {
    set out {}
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        lappend out $a [expr {sqrt($a * $b)}]
    }
    return [lappend out [lindex $axis end]]
}

# kit_rows kind -- a 7x7 kit table whose entries (and corners) all differ.
proc ::ct::kit_rows {kind} {
    variable base
    set b [dict get $base $kind]
    lmap i {0 1 2 3 4 5 6} { lmap j {0 1 2 3 4 5 6} { expr {($b + 7*$i + 11*$j + $i*$j) * 1e-12} } }
}

# spread e -- 49 signed errors of median e, skewed: 24 just below it, 24
# well above it (mean about e + 0.085, so a mean is not the median).
proc ::ct::spread {e} {
    set out [list $e]
    for {set k 1} {$k <= 24} {incr k} {
        lappend out [expr {$e - 0.001 * $k}] [expr {$e + 0.06 + 0.01 * $k}]
    }
    return $out
}

# grid errs -- 49 errors on the 7x7 points, scattered (point p goes to
# (19 p + 24) mod 49) so that neither the median (the first, at the
# middle point 3,3) nor the worst sits on a corner.
proc ::ct::grid {errs} {
    set g [lrepeat 7 [lrepeat 7 0]]
    set p 0
    foreach e $errs {
        set q [expr {($p * 19 + 24) % 49}]
        lset g [expr {$q / 7}] [expr {$q % 7}] $e
        incr p
    }
    return $g
}

# written kit errgrid -- the 13x13 written table: at the kit's points the
# kit's value times (1 + error); at the points between, a value far off
# (3 to 4 times the kit's), which moves any median if read in their place.
proc ::ct::written {kit errgrid} {
    set out {}
    for {set i 0} {$i < 13} {incr i} {
        set row {}
        for {set j 0} {$j < 13} {incr j} {
            set k [lindex $kit [expr {$i / 2}] [expr {$j / 2}]]
            if {$i % 2 == 0 && $j % 2 == 0} {
                lappend row [expr {$k * (1 + [lindex $errgrid [expr {$i / 2}] [expr {$j / 2}]])}]
            } else {
                lappend row [expr {$k * (3.0 + 0.05 * $i + 0.07 * $j)}]
            }
        }
        lappend out $row
    }
    return $out
}

# cell name kinds -- the written cell (write::read_liberty's form) and the
# kit's timings (kit::cell_timings' form) of one arc A->Y; kinds: dict
# TABLE -> its 49 errors (spread order). Result: {cell timings}.
proc ::ct::cell {name kinds} {
    variable slews
    variable loads
    set arc [dict create from A to Y timing_sense negative_unate timing_type combinational \
        slews [mid $slews] loads [mid $loads]]
    set tables [dict create]
    dict for {kind errs} $kinds {
        set k [kit_rows $kind]
        dict set arc $kind [written $k [grid $errs]]
        dict set tables $kind [dict create slews $slews loads $loads values $k]
    }
    set cell [dict create name $name \
        pins {A {direction input} Y {direction output function !A}} arcs [list $arc]]
    set timings [list [dict create from A to Y timing_sense negative_unate timing_type combinational tables $tables]]
    return [list $cell $timings]
}

# gates name netlist_kind kinds ?double? ?exact? -- the median gates of a
# cell built by `cell`, each as "KIND MEDIAN% PASS" (the recorded log
# cleared). double: a table kind whose written table is multiplied by 2 (a
# planted fault). exact {KIT OURS}: the kit's and the written value at the
# median point (3,3) of every kind, numbers whose error is exactly the bound.
proc ::ct::gates {name netlist_kind kinds {double ""} {exact ""}} {
    variable floor
    lassign [cell $name $kinds] c t
    set arc [lindex [dict get $c arcs] 0]
    if {$double ne ""} {
        dict set arc $double [lmap r [dict get $arc $double] { lmap v $r { expr {2 * $v} } }]
    }
    if {$exact ne ""} {
        set tt [lindex $t 0]
        dict for {kind -} $kinds {
            set rows [dict get $arc $kind]
            lset rows 6 6 [lindex $exact 1]
            dict set arc $kind $rows
            set kt [dict get $tt tables $kind values]
            lset kt 3 3 [lindex $exact 0]
            dict set tt tables $kind values $kt
        }
        set t [list $tt]
    }
    dict set c arcs [list $arc]
    set cmp [::chargesheet::check::calibration_compare $c $t $floor]
    set gs [::chargesheet::check::calibration_gates $name $netlist_kind $cmp]
    ::chargesheet::check::gates -clear
    lmap g $gs {
        regexp {median (\S+): } [dict get $g name] -> kind
        list $kind [format %+.2f [expr {100 * [dict get $g got]}]] [dict get $g pass]
    }
}

# four e -- the four table kinds, each with the errors of spread e.
proc ::ct::four {e} {
    set s [spread $e]
    dict create cell_rise $s cell_fall $s rise_transition $s fall_transition $s
}

# 1. Just inside passes, just past fails, on each side, both netlist kinds.
foreach {nk label err pct expect} {
    extracted plus-inside   0.099  +9.90 1
    extracted plus-past     0.101 +10.10 0
    extracted minus-inside -0.099  -9.90 1
    extracted minus-past   -0.101 -10.10 0
    plain     plus-inside   0.249 +24.90 1
    plain     plus-past     0.251 +25.10 0
    plain     minus-inside -0.249 -24.90 1
    plain     minus-past   -0.251 -25.10 0
} {
    set result [lmap k {cell_rise cell_fall rise_transition fall_transition pooled} { list $k $pct $expect }]
    test calibration-median-past-limit-$nk-$label "a median error of $pct % ($nk, bound [expr {$nk eq {extracted} ? 10 : 25}] %) [expr {$expect ? {passes} : {fails}}] in every table kind and pooled, the kit's points read off a written axis that splits each interval: fails when the bound, its side, the class, the median or the written point read change" \
        -body [list ::ct::gates calib_o21ai $nk [::ct::four $err]] -result $result
}

# The bound itself passes ("at most"): errors of exactly 0.1 and 0.25 (in
# doubles: 165 ps against 150 ps, 75 ps against 60 ps, and below).
foreach {nk label err exact pct} {
    extracted plus   0.1  {150e-12 165e-12} +10.00
    extracted minus -0.1  {150e-12 135e-12} -10.00
    plain     plus   0.25 {60e-12 75e-12}   +25.00
    plain     minus -0.25 {60e-12 45e-12}   -25.00
} {
    set result [lmap k {cell_rise cell_fall rise_transition fall_transition pooled} { list $k $pct 1 }]
    test calibration-median-at-limit-$nk-$label "a median error exactly at the $nk bound ($pct %) passes in every kind and pooled: fails when the gate's <= becomes <" \
        -body [list ::ct::gates calib_o21ai $nk [::ct::four $err] "" $exact] -result $result
}

# 2. A x2 fault on one table kind of a cell whose plain medians pass (each
# kind +20 %, its upper half past 25 %): that kind's median and the pooled
# one (now the others' two-thirds point) fail, the other kinds still pass;
# the first kind doubled, then the last.
test calibration-fault-x2-none {the cell the faults are planted on: every plain median +20 % passes} \
    -body {::ct::gates calib_o21ai plain [::ct::four 0.20]} \
    -result {{cell_rise +20.00 1} {cell_fall +20.00 1} {rise_transition +20.00 1} {fall_transition +20.00 1} {pooled +20.00 1}}
test calibration-fault-x2-first-kind {cell_rise written x2: its median (+140 %) and the pooled one (+34 %) fail, the other kinds pass: fails when a kind's errors are pooled wrongly or a fault does not reach its kind's gate} \
    -body {::ct::gates calib_o21ai plain [::ct::four 0.20] cell_rise} \
    -result {{cell_rise +140.00 0} {cell_fall +20.00 1} {rise_transition +20.00 1} {fall_transition +20.00 1} {pooled +34.00 0}}
test calibration-fault-x2-last-kind {fall_transition written x2: its median (+140 %) and the pooled one (+34 %) fail, the other kinds pass: fails when a kind's errors are pooled wrongly or a fault does not reach its kind's gate} \
    -body {::ct::gates calib_o21ai plain [::ct::four 0.20] fall_transition} \
    -result {{cell_rise +20.00 1} {cell_fall +20.00 1} {rise_transition +20.00 1} {fall_transition +140.00 0} {pooled +34.00 0}}

# 6. One kind of two past the extracted bound, the other inside: exactly
# that kind's gate fails (and the pooled one, past too), in both orders.
test calibration-one-kind-fails-last {cell_fall +12 % fails, cell_rise +5 % passes, pooled +11.95 % fails: fails when one kind's median stands for all or the pooled median is one kind's} \
    -body {::ct::gates calib_o21ai extracted [dict create cell_rise [::ct::spread 0.05] cell_fall [::ct::spread 0.12]]} \
    -result {{cell_rise +5.00 1} {cell_fall +12.00 0} {pooled +11.95 0}}
test calibration-one-kind-fails-first {cell_rise +12 % fails, cell_fall +5 % passes, pooled +11.95 % fails: fails when one kind's median stands for all or the pooled median is one kind's} \
    -body {::ct::gates calib_o21ai extracted [dict create cell_rise [::ct::spread 0.12] cell_fall [::ct::spread 0.05]]} \
    -result {{cell_rise +12.00 0} {cell_fall +5.00 1} {pooled +11.95 0}}

test calibration-gate-names {the gates' names (the ledger and UNMET.md match them): one per kind in the kit's order, then pooled} -body {
    lassign [::ct::cell calib_o21ai [dict create cell_fall [::ct::spread 0.05] rise_transition [::ct::spread 0.05]]] c t
    set gs [::chargesheet::check::calibration_gates calib_o21ai plain [::chargesheet::check::calibration_compare $c $t 2e-12]]
    ::chargesheet::check::gates -clear
    lmap g $gs { list [dict get $g name] [dict get $g class] }
} -result {{{calib_o21ai median cell_fall: project vs the kit's shipped tables} median_plain} {{calib_o21ai median rise_transition: project vs the kit's shipped tables} median_plain} {{calib_o21ai median pooled: project vs the kit's shipped tables} median_plain}}

# 3. kit_errors and kit_median.
test calibration-kit-errors-floor {the denominator is the kit's magnitude floored at 2 ps: a 0.5 ps entry and a -1 ps one are judged against 2 ps, a -5 ps one against 5 ps, a 40 ps one against itself; the sign is the project's side: fails when the floor, the magnitude or the sign is dropped} -body {
    lmap e [::chargesheet::check::kit_errors {1.5e-12 0.0 -4e-12 44e-12 36e-12} {0.5e-12 -1e-12 -5e-12 40e-12 40e-12} 2e-12] {
        format %.4g $e
    }
} -result {0.5 0.5 0.2 0.1 -0.1}

test calibration-kit-errors-unequal-length {lists of unequal length are an error naming both counts: fails when the shorter list is padded or cut} -body {
    ::chargesheet::check::kit_errors {1e-11 2e-11} {1e-11 2e-11 3e-11} 2e-12
} -returnCodes error -result {kit_errors: 2 values of the project against 3 of the kit}

test calibration-kit-errors-not-a-number {a value that is not a number is an error naming its point: fails when it is skipped or read as 0} -body {
    ::chargesheet::check::kit_errors {1e-11 0.1x 3e-11} {1e-11 2e-11 3e-11} 2e-12
} -returnCodes error -result {kit_errors: point 1: "0.1x" against "2e-11" is not a pair of numbers}

test calibration-kit-median-worst-both-orders {the worst point is the largest magnitude, negative against a larger positive median or positive against negatives, first and then last: fails when min and max change places, the sign is compared instead of the magnitude, or the first or last point is taken} -body {
    lmap errs {
        {-0.5 0.3 0.35 0.32 0.31}
        {0.3 0.35 0.32 0.31 -0.5}
        {0.6 -0.2 -0.3 -0.25 0.1}
        {-0.2 -0.3 -0.25 0.1 0.6}
    } {
        set m [::chargesheet::check::kit_median $errs]
        list [format %.4g [dict get $m median]] [dict get $m n] [dict get $m worst] [dict get $m worst_index]
    }
} -result {{0.31 5 -0.5 0} {0.31 5 -0.5 4} {-0.2 5 0.6 0} {-0.2 5 0.6 4}}

test calibration-kit-median-first-of-equals {of two points of equal magnitude the first is the worst: fails when a later equal one replaces it} -body {
    lmap errs {{0.1 0.4 -0.4} {0.1 -0.4 0.4}} {
        set m [::chargesheet::check::kit_median $errs]
        list [dict get $m worst] [dict get $m worst_index]
    }
} -result {{0.4 1} {-0.4 1}}

test calibration-kit-median-even-count {the median of an even count is the mean of the middle two (not the mean of all, not one of the two), in any order: fails when the median is a mean or one middle point} -body {
    lmap errs {{0.1 0.2 0.3 1.0} {1.0 0.3 0.2 0.1} {-1.0 -0.3 0.2 0.1}} {
        format %.4g [dict get [::chargesheet::check::kit_median $errs] median]
    }
} -result {0.25 0.25 -0.1}

test calibration-kit-median-empty {no point compared is an error, not a median of 0: fails when an empty comparison passes} -body {
    ::chargesheet::check::kit_median {}
} -returnCodes error -result {kit_median: no point compared}

# 4. calibration_pairs: the kit's two unate groups of a mux select against
# the written non_unate arc and its when groups of both senses.
namespace eval ::ct {
    variable s2 {1e-11 1e-10}
    variable l2 {1e-15 1e-14}
}
# mux -- a written mux2i-like cell: S->Y non_unate with a positive_unate
# when group (A0&!A1) and a negative_unate one (!A0&A1), tables that
# differ; A0->Y negative_unate.
proc ::ct::mux {} {
    variable s2
    variable l2
    set pos [dict create when A0&!A1 timing_sense positive_unate \
        cell_rise {{11e-12 12e-12} {13e-12 14e-12}} cell_fall {{15e-12 16e-12} {17e-12 18e-12}}]
    set neg [dict create when !A0&A1 timing_sense negative_unate \
        cell_rise {{21e-12 22e-12} {23e-12 24e-12}} cell_fall {{25e-12 26e-12} {27e-12 28e-12}}]
    set s [dict create from S to Y timing_sense non_unate timing_type combinational slews $s2 loads $l2 \
        cell_rise {{31e-12 32e-12} {33e-12 34e-12}} cell_fall {{35e-12 36e-12} {37e-12 38e-12}} \
        when_groups [list $pos $neg]]
    set a0 [dict create from A0 to Y timing_sense negative_unate timing_type combinational slews $s2 loads $l2 \
        cell_rise {{41e-12 42e-12} {43e-12 44e-12}} cell_fall {{45e-12 46e-12} {47e-12 48e-12}}]
    dict create name calib_mux pins {A0 {direction input} A1 {direction input} S {direction input} Y {direction output}} \
        arcs [list $a0 $s]
}
# kit_group from sense tables -- a kit timing group on the 2x2 axes.
proc ::ct::kit_group {from sense tables} {
    variable s2
    variable l2
    set t [dict create]
    dict for {k v} $tables {
        dict set t $k [expr {[llength $v] == 1 ? [dict create scalar $v] : [dict create slews $s2 loads $l2 values $v]}]
    }
    dict create from $from to Y timing_sense $sense timing_type combinational tables $t
}

test calibration-pairs-when-sense {each kit group of the mux select gets the written when group of its own sense (negative: !A0&A1, positive: A0&!A1), the unate A0 arc its own group: fails when the default group or the other sense's group is taken} -body {
    set k {{1e-11 2e-11} {3e-11 4e-11}}
    set timings [list [::ct::kit_group A0 negative_unate [dict create cell_rise $k cell_fall $k]] \
        [::ct::kit_group S negative_unate [dict create cell_rise $k cell_fall $k]] \
        [::ct::kit_group S positive_unate [dict create cell_rise $k cell_fall $k]]]
    lmap p [::chargesheet::check::calibration_pairs [::ct::mux] $timings] {
        list [dict get $p from] [dict get $p sense] [dict get $p group] \
            [dict get $p ours cell_rise values] [lindex [dict get $p ours cell_fall values] 1 1]
    }
} -result {{A0 negative_unate default {{41e-12 42e-12} {43e-12 44e-12}} 48e-12} {S negative_unate {when !A0&A1} {{21e-12 22e-12} {23e-12 24e-12}} 28e-12} {S positive_unate {when A0&!A1} {{11e-12 12e-12} {13e-12 14e-12}} 18e-12}}

test calibration-pairs-no-written-arc {a kit group no written arc matches is an error naming it: fails when it is skipped (nothing compared is no pass)} -body {
    set k {{1e-11 2e-11} {3e-11 4e-11}}
    ::chargesheet::check::calibration_pairs [::ct::mux] [list [::ct::kit_group A1 negative_unate [dict create cell_rise $k]]]
} -returnCodes error -result {calibration calib_mux: the kit's A1->Y combinational group has no written arc}

test calibration-compare-scalar-skipped {a kit scalar table is recorded in skipped, not compared; the 2x2 table beside it is: fails when a scalar is compared, or skipped without a word} -body {
    set k {{1e-11 2e-11} {3e-11 4e-11}}
    set c [::chargesheet::check::calibration_compare [::ct::mux] \
        [list [::ct::kit_group A0 negative_unate [dict create cell_rise $k cell_fall 1.5e-11]]] 2e-12]
    list [lmap r [dict get $c rows] { list [dict get $r table] [llength [dict get $r points]] }] [dict get $c skipped]
} -result {{{cell_rise 4}} {{calib_mux A0->Y combinational cell_fall: the kit's is a scalar 1.5e-11}}}

# 5. A three-state output: the written loads are the kit's plus the shift
# (our output capacitance less the kit's); the enable and disable kinds
# kept apart from the combinational ones.
namespace eval ::ct {
    # The kit's first loads of ebufn_4 (Z's 5.204 fF included) and the shift.
    variable zl {5.7039e-15 6.58256e-15 9.00533e-15}
    variable zshift 0.296e-15
}
# ebuf -- the written cell: loads at the kit's plus the shift, with
# points between holding values far off; at the kit's points the kit's
# value (ebuf_kit) times 1 + 0.01 * (the point's place + 1), 1.1 for
# the enable arc's.
proc ::ct::ebuf {} {
    variable s2
    variable zl
    variable zshift
    set loads {}
    foreach a [lrange $zl 0 end-1] b [lrange $zl 1 end] {
        lappend loads [expr {$a + $zshift}] [expr {sqrt(($a + $zshift) * ($b + $zshift))}]
    }
    lappend loads [expr {[lindex $zl end] + $zshift}]
    set arcs {}
    foreach {from type sense f} {A combinational positive_unate 0.01 TE_B three_state_enable negative_unate 0.1 TE_B three_state_disable positive_unate 0.02} {
        set a [dict create from $from to Z timing_sense $sense timing_type $type slews $s2 loads $loads]
        foreach t {cell_rise cell_fall} {
            set k [ebuf_kit $t]
            dict set a $t [lmap i {0 1} {
                set r {}
                for {set j 0} {$j < 5} {incr j} {
                    lappend r [expr {$j % 2 ? 5 * [lindex $k $i [expr {$j / 2}]]
                        : [lindex $k $i [expr {$j / 2}]] * (1 + $f * (3 * $i + $j / 2 + 1))}]
                }
                set r
            }]
        }
        lappend arcs $a
    }
    dict create name calib_ebuf pins {A {direction input} TE_B {direction input} Z {direction output three_state TE_B}} arcs $arcs
}
# ebuf_kit table -- a kit 2x3 table (corners differ; cell_fall other than cell_rise).
proc ::ct::ebuf_kit {table} {
    set b [expr {$table eq "cell_rise" ? 40 : 60}]
    lmap i {0 1} { lmap j {0 1 2} { expr {($b + 10 * $i + 3 * $j + $i * $j) * 1e-12} } }
}
proc ::ct::ebuf_timings {} {
    variable s2
    variable zl
    lmap {from type sense} {A combinational positive_unate TE_B three_state_enable negative_unate TE_B three_state_disable positive_unate} {
        dict create from $from to Z timing_sense $sense timing_type $type tables [dict create \
            cell_rise [dict create slews $s2 loads $zl values [ebuf_kit cell_rise]] \
            cell_fall [dict create slews $s2 loads $zl values [ebuf_kit cell_fall]]]
    }
}

test calibration-compare-shift {a three-state output is compared at the kit's load plus the shift, each kind apart (enable at +10 % to +60 %, the others 1 % or 2 % steps): fails when the shift is ignored (or of the wrong sign), the written point between is read, or enable and disable are pooled with the combinational kinds} -body {
    set r [catch {::chargesheet::check::calibration_compare [::ct::ebuf] [::ct::ebuf_timings] 2e-12 [list Z $::ct::zshift]} c]
    if {$r} { return [list error $c] }
    lmap row [dict get $c rows] {
        list [dict get $row kind] [lmap pt [dict get $row points] { format %.3g [lindex $pt 4] }]
    }
} -result {{cell_rise {0.01 0.02 0.03 0.04 0.05 0.06}} {cell_fall {0.01 0.02 0.03 0.04 0.05 0.06}} {three_state_enable {0.1 0.2 0.3 0.4 0.5 0.6}} {three_state_enable {0.1 0.2 0.3 0.4 0.5 0.6}} {three_state_disable {0.02 0.04 0.06 0.08 0.1 0.12}} {three_state_disable {0.02 0.04 0.06 0.08 0.1 0.12}}}

test calibration-compare-unshifted-not-on-axis {without the shift the kit's first load is on no written point: an error naming the table and the point, not a nearest point: fails when a point off the axis is read} -body {
    ::chargesheet::check::calibration_compare [::ct::ebuf] [::ct::ebuf_timings] 2e-12
} -returnCodes error -result {calibration calib_ebuf A->Z combinational cell_rise load: the kit's point 5.7039e-15 is not on the written axis}

# 7. The calibration axes: the kit's points kept, geometric steps between.
test calibration-split-axis-geometric {split_axis keeps every point and splits each interval, the last too, into n geometric steps: fails when a point or the last interval is dropped or the steps are linear} -body {
    lmap x [::chargesheet::flow::split_axis {1.0 4.0 16.0 64.0} 2] { format %.6g $x }
} -result {1 2 4 8 16 32 64}

test calibration-split-ratio-last-interval {split_ratio keeps every point, steps no more than the ratio apart in every interval (the last one the widest: 2 -> 20 in 3 steps of 2.154), the fewest such: fails when the last interval or point is dropped or the count rounds down} -body {
    set ax [::chargesheet::flow::split_ratio {1.0 2.0 20.0} 2.5]
    set ratios [lmap a [lrange $ax 0 end-1] b [lrange $ax 1 end] { format %.4g [expr {$b / $a}] }]
    list [lmap x $ax { format %.6g $x }] $ratios [lmap x [::chargesheet::flow::split_ratio {1.0 6.25} 2.5] { format %.6g $x }]
} -result {{1 2 4.30887 9.28318 20} {2 2.154 2.154 2.154} {1 2.5 6.25}}

test calibration-split-bad-axis {an axis that does not rise from above 0 is an error naming it, in split_ratio and split_axis: fails when a falling or zero axis is split silently} -body {
    lmap cmd {
        {::chargesheet::flow::split_ratio {1 3 2} 2.5}
        {::chargesheet::flow::split_ratio {0 1 2} 2.5}
        {::chargesheet::flow::split_axis {1 3 2} 2}
        {::chargesheet::flow::split_axis {0 1 2} 2}
    } { list [catch $cmd m] $m }
} -result {{1 {split_ratio: axis {1 3 2} does not rise from above 0}} {1 {split_ratio: axis {0 1 2} does not rise from above 0}} {1 {split_axis: axis {1 3 2} does not rise from above 0}} {1 {split_axis: axis {0 1 2} does not rise from above 0}}}

# 8. Garbled kit tables (kit::table_si on items parsed from Liberty text
# written for this test).
proc ::ct::table_items {text} {
    lindex [::chargesheet::kit::parse_liberty $text calibration.test] 0 2 1
}

test calibration-kit-table-good {a well-formed 3x2 kit table reads in SI (ns, pF): the reference the garbled ones differ from} -body {
    set t [::chargesheet::kit::table_si [::ct::table_items {cell_rise ("del") {
        index_1("0.01, 0.02, 0.05"); index_2("0.0005, 0.001");
        values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6"); }}] 1e-9 1e-12 "kit cell t A->Y cell_rise"]
    lmap k {slews loads values} { lmap x [concat {*}[dict get $t $k]] { format %.4g $x } }
} -result {{1e-11 2e-11 5e-11} {5e-16 1e-15} {1e-10 2e-10 3e-10 4e-10 5e-10 6e-10}}

test calibration-kit-table-rows-garbled {a kit table whose rows do not match its slews, or a row its loads, is an error naming the table: fails when a missing row or value is read silently} -body {
    lmap text {
        {cell_rise ("del") { index_1("0.01, 0.02, 0.05"); index_2("0.0005, 0.001"); values("0.1, 0.2", "0.3, 0.4"); }}
        {cell_rise ("del") { index_1("0.01, 0.02"); index_2("0.0005, 0.001"); values("0.1, 0.2", "0.3"); }}
    } {
        list [catch {::chargesheet::kit::table_si [::ct::table_items $text] 1e-9 1e-12 "kit cell t A->Y cell_rise"} m] $m
    }
} -result {{1 {kit cell t A->Y cell_rise: 2 rows for 3 slews}} {1 {kit cell t A->Y cell_rise: a row of 1 values for 2 loads}}}

test calibration-kit-table-value-garbled {a kit value "0.1x" is an error naming the table and the text: fails when it is read as a number or skipped} -body {
    ::chargesheet::kit::table_si [::ct::table_items {cell_rise ("del") {
        index_1("0.01, 0.02"); index_2("0.0005, 0.001"); values("0.1, 0.2", "0.3, 0.1x"); }}] 1e-9 1e-12 "kit cell t A->Y cell_rise"
} -returnCodes error -result {kit cell t A->Y cell_rise: "0.1x" is not a number}


# ---- which calibration cells leave (flow/calibrate.tcl calibration_units)

proc ::calunits {order} {
    set g1 [dict create name "kc__plain A->Y cell_rise: bilinear" class delay pass 1 got 1 want 1 rel_err 0 note ""]
    set g2 [dict create name "kc__extracted median cell_fall: project vs the kit's shipped tables" class median_extracted pass 0 got 0.2 want 0 rel_err 0.2 note ""]
    set g3 [dict create name "kc Netgen LVS against the kit's netlist: property errors" class count pass 0 got 1 want 0 rel_err 0 note ""]
    set g4 [dict create name "OpenSTA read_liberty kc__plain__tt_025C_1v80.lib: warnings + errors" class count pass 0 got 1 want 0 rel_err 0 note ""]
    set g5 [dict create name "kc__plain median cell_rise: project vs the kit's shipped tables" class median_plain pass 1 got 0.1 want 0 rel_err 0.1 note ""]
    set gates [expr {$order eq "first" ? [list $g2 $g1 $g3 $g4 $g5] : [list $g1 $g3 $g4 $g5 $g2]}]
    lmap u [::chargesheet::flow::calibration_units $gates {kc__extracted kc__plain} tt] {
        list [dict get $u item] [dict get $u corner] [lmap g [dict get $u gates] { dict get $g name }]
    }
}
foreach order {first last} {
    test calibration-units-one-fails-$order "one calibration cell with a failing gate (the $order gate) leaves, the other stays; a sign-off or OpenSTA gate leaves nothing (it fails the run)" -body {
        ::calunits $order
    } -result {{kc__extracted tt {{kc__extracted median cell_fall: project vs the kit's shipped tables}}}}
}


# ---- a histogram panel (flow/report_calibration.tcl histogram_panel)

foreach order {first last} {
    test calibration-histogram-panel-$order "a panel draws errors beyond 4 x the bound at its ends and names how many, its median from every error unclipped (the outlier $order)" -body {
        set errs {0.02 -0.03 0.05 0.01}
        set errs [expr {$order eq "first" ? [linsert $errs 0 5.0 6.0 7.0 8.0] : [concat $errs {5.0 6.0 7.0 8.0}]}]
        set p [::chargesheet::flow::histogram_panel cell_fall $errs 0.10]
        list [lsort -real [dict get $p errors]] [format %.3f [dict get $p median]] [dict get $p note]
    } -result {{-0.03 0.01 0.02 0.05 0.4 0.4 0.4 0.4} 2.525 {4 beyond +/-40 % drawn at the ends}}
}

cleanupTests
