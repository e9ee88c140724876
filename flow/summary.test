package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The summary page (flow/summary.tcl) and what publish writes, on results
# written for this test (NOT a characterisation result): gates grouped by cell, arc
# kind and check, each group's worst gate beside its limit, the Miller
# headline. No tool runs.

package require chargesheet::flow

namespace eval ::summary_test {
    variable build [::chargesheet::common::build tmp summary_test-[pid]]
    file delete -force $build
}

# gate name class got want -- a gate written for this test through the project's
# comparator (count: an exact count).
proc ::summary_test::gate {name class got want} {
    if {$class eq "count"} {
        return [dict create name $name class count got $got want $want err [expr {$got - $want}] \
            rel_err 0 bound 0 pass [expr {$got == $want}] note ""]
    }
    set r [::chargesheet::check::compare $got $want [::chargesheet::check::limit $class]]
    return [dict merge $r [dict create name $name class $class note ""]]
}

# table v -- a 2 x 2 table of one value.
proc ::summary_test::table {v} { return [list [list $v $v] [list $v $v]] }

# rx -- a receiver of pin A (one arc to Y, 2 slews x 2 loads): switching C
# 2 fF everywhere; the Miller part of rising C2 largest (+0.5 fF, 25 %) at
# the second slew and first load, lowest -0.1 fF (-5 %).
proc ::summary_test::rx {} {
    set e [dict create c1 [table 2e-15] c2 [table 2e-15] miller_c1 [table 0.1e-15] \
        miller_c2 {{0.0 -0.1e-15} {0.5e-15 0.2e-15}}]
    set f [dict create c1 [table 2e-15] c2 [table 2e-15] miller_c1 [table 0.0] miller_c2 [table 0.0]]
    return [dict create A [dict create slews {10e-12 100e-12} loads {Y {1e-15 4e-15}} \
        arcs [dict create Y [dict create rise $e fall $f]]]]
}

# result -- a corner's result written for this test: tcell_1 (pins A and EN; arcs
# A->Y combinational, EN->Y three_state_enable) and the run's own gates.
proc ::summary_test::result {} {
    set char [dict create name tcell_1 arcs [list \
        [dict create from A to Y timing_type combinational] \
        [dict create from EN to Y timing_type three_state_enable]]]
    set gates [list \
        [gate "tcell_1 Magic DRC drc(full) errors" count 0 0] \
        [gate "tcell_1 A->Y cell_rise: bilinear table vs independent deck (worst of 4 midpoints)" delay 102e-12 100e-12] \
        [gate "tcell_1 A->Y cell_fall: bilinear table vs independent deck (worst of 4 midpoints)" delay 96e-12 100e-12] \
        [gate "tcell_1 EN->Y cell_rise: bilinear table vs independent deck (worst of 4 midpoints)" delay 110e-12 100e-12] \
        [gate "tcell_1 A rise receiver replay: driven-node slew, C1/C2 model vs the worst side state" slew 90e-12 100e-12] \
        [gate "tcell_1 A rise replay weak: written rise_capacitance vs delay-equivalent cap" cap 2.05e-15 2e-15] \
        [gate "tcell_1 oddity: a check the summary does not know" count 1 1] \
        [gate "OpenSTA read_liberty chargesheet_sky130a__tt_025C_1v80.lib: warnings + errors" count 2 0] \
        [gate "path chain a rise -> y1 rise (max)" path 105e-12 100e-12] \
        [gate "path chain a rise -> y1 rise (min)" path 92e-12 100e-12]]
    # At its corner, as the main job tags them.
    set gates [::chargesheet::check::tag_gates $gates tt]
    return [dict create corner tt kit [dict create library_name kit__tt_025C_1v80 vdd 1.8 temperature 25.0 rc nominal] \
        design chain gates $gates \
        path_summary [dict create max [dict create paths 1 mean_err 0.05 worst_err 0.05 worst {a rise -> y1 rise}]] \
        cells [dict create tcell_1 [dict create layout {width 1.84 height 2.72} char $char receiver [rx]]]]
}

namespace eval ::summary_test {

test summary-kind-1 {every gate name the flow writes falls in its check; an unknown one in "other"} -body {
    lmap n {"cs_x Magic DRC drc(full) errors" "cs_x KLayout sky130A_mr.drc items" "cs_x Netgen LVS: property errors"
            "cs_x A->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each)"
            "cs_x A->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints)"
            "cs_x A->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints)"
            "cs_x A1 rise held C2 (A2=0 B1=0 B2=0): pincap at the slowest transition vs AC"
            "cs_x A rise replay weak: driven-node delay, cap vs cell" "cs_x A replay strong: capacitance vs larger delay-equivalent cap"
            "cs_x A fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs)"
            "cs_x A rise_capacitance_range: written range vs delay-equivalent cap (worst of 21 conditions)"
            "cs_x Y max_capacitance: worst transition there vs kit max transition (1 arcs, 1 states)"
            "cs_x A->Y timing_sense negative_unate: observed edges that disagree (1 states)"
            "OpenSTA read_sdf chain__tt_025C_1v80.sdf: unannotated arcs" "Yosys maps chain onto chargesheet_sky130a: unmapped cells"
            "Icarus -gspecify path delays that differ from the SDF (8 paths)"
            "contention tribus: intervals with two three-state drivers of a net enabled (Icarus with the SDF, 384 single-input changes)"
            "path chain a rise -> y1 rise (max)" "path chain a rise -> y1 rise (min): early arrival not later than ngspice"
            "cs_t TE->Z three_state_disable cell_fall: bilinear table vs the second definition (pull 30000 Ohm to VDD/2, 0.75 of the way)"
            "cs_t Z rise output capacitance: written vs AC while disabled (window 1, worst of 2 states)"
            "cs_x something new"} {
        ::chargesheet::flow::check_kind $n
    }
} -result {sign-off sign-off sign-off {NLDM midpoints} {NLDM midpoints} {receiver tables} AC replay replay {receiver replay} range max_capacitance timing_sense tools tools tools contention {whole paths max} {whole paths min} {second definition} AC other}

test summary-arc-1 {a gate's arc kind: its arc's timing_type, the kinds of its pin's arcs, or "cell"} -body {
    set char [dict create arcs [list [dict create from D to Q timing_type setup_rising] \
        [dict create from D to Q timing_type hold_rising] [dict create from G to Q timing_type combinational]]]
    lmap n {"cs_l G->Q cell_rise: x" "cs_l D rise replay weak: y" "cs_l D->Q cell_rise: z" "cs_l Magic DRC drc(full) errors"
            "OpenSTA read_liberty cs_l__tt_025C_1v80.lib: w"} {
        ::chargesheet::flow::arc_kind $n cs_l $char
    }
} -result {combinational hold_rising/setup_rising hold_rising/setup_rising cell cell}

test summary-use-1 {a gate's error relative to its bound: |err|/bound on either side, a count 0 or Inf} -body {
    lmap g [list [gate a delay 110e-12 100e-12] [gate b delay 90e-12 100e-12] \
            [gate c path 80e-12 100e-12] [gate d path 120e-12 100e-12] \
            [gate e count 0 0] [gate f count 3 0]] {
        set u [::chargesheet::flow::gate_use $g]
        if {$u == Inf} { set u } else { format %.2f $u }
    }
} -result {2.00 2.00 2.00 2.00 0.00 Inf}

test summary-1 {per cell, arc kind and check: the worst gate (its name without the cell and the corner: the page is one corner's) beside its bound, pass / FAIL; a new arc kind is a row of its own; the cell's checks whose gates are all counts at their want share one row} -body {
    set t [::chargesheet::flow::summary [result]]
    set rows [lmap l [split $t \n] { expr {[string match "| *" $l] && ![string match "|---*" $l] ? $l : [continue]} }]
    join $rows \n
} -result {| arc kind | check | gates | worst gate | figure | error | bound | err/bound | result |
| cell | counts: sign-off, other | 2 | every one at its want | - | 0 | = want | 0.00 | pass |
| combinational | NLDM midpoints | 2 | A->Y cell_fall | 96.000 ps (ref 100.000 ps) | -4.00 % | ±5.000 ps | 0.80 | pass |
| combinational | replay | 1 | A rise replay weak | 2.0500 fF (ref 2.0000 fF) | +2.50 % | ±0.1000 fF | 0.50 | pass |
| combinational | receiver replay | 1 | A rise receiver replay | 90.000 ps (ref 100.000 ps) | -10.00 % | ±5.000 ps | 2.00 | **FAIL** 1 |
| three_state_enable | NLDM midpoints | 1 | EN->Y cell_rise | 110.000 ps (ref 100.000 ps) | +10.00 % | ±5.000 ps | 2.00 | **FAIL** 1 |
| pin | edge | C1 | C2 |
| A | rise | +5.0 % (+0.100 fF) at 10 ps, 1 fF; lowest +5.0 % | +25.0 % (+0.500 fF) at 100 ps, 1 fF; lowest -5.0 % |
| A | fall | +0.0 % (+0.000 fF) at 10 ps, 1 fF; lowest +0.0 % | +0.0 % (+0.000 fF) at 10 ps, 1 fF; lowest +0.0 % |
| check | gates | worst gate | figure | error | bound | err/bound | result |
| tools | 1 | OpenSTA read_liberty chargesheet_sky130a__tt_025C_1v80.lib | 2 (want 0) | 2 | = 0 | - | **FAIL** 1 |
| whole paths max | 1 | path chain a rise -> y1 rise (max) | 105.000 ps (ref 100.000 ps) | +5.00 % | ±10.000 ps | 0.50 | pass |
| whole paths min | 1 | path chain a rise -> y1 rise (min) | 92.000 ps (ref 100.000 ps) | -8.00 % | ±10.000 ps | 0.80 | pass |}

test summary-2 {the page's head: corner, kit corner, the gate counts and where the full report is; no path of this machine} -body {
    set t [::chargesheet::flow::summary [result]]
    list [string match "# chargesheet at tt (kit__tt_025C_1v80): summary*" $t] \
        [regexp {\*\*10 gates on what was written: 3 failed. 0 model\(s\) left out of\s+the library\*\*} $t] \
        [regexp {`build/flow/tt/report.md`} $t] [regexp {\[miller_tcell_1__tt_025C_1v80.svg\]\(miller_tcell_1__tt_025C_1v80.svg\)} $t] \
        [regexp {\n- Whole paths, max analysis: 1 paths, mean signed error \+5.00 %, worst \+5.00 % \(a rise -> y1 rise\)} $t] \
        [string first [::chargesheet::common::root] $t]
} -result {1 1 1 1 1 -1}

test summary-worst-gates {worst_gates: the largest error relative to its bound first, whichever order the gates come in, and whatever their signs and classes} -body {
    set a [gate a delay 104e-12 100e-12]
    set b [gate b cap 0.90e-15 1.0e-15]
    set c [gate c slew 93e-12 100e-12]
    list [lmap g [::chargesheet::flow::worst_gates [list $a $b $c]] { dict get $g name }] \
        [lmap g [::chargesheet::flow::worst_gates [list $c $b $a]] { dict get $g name }]
} -result {{b c a} {b c a}}

test summary-left-out {the page names each model left out with its worst gate, and the cell left out whole among the cells not written} -body {
    set r [result]
    dict set r left_out [list [dict create kind receiver cell tcell_1 pin A item {tcell_1 A receiver_capacitance} corner tt \
        gates [list [dict replace [gate "tcell_1 A rise receiver replay: driven-node slew" slew 90e-12 100e-12] corner tt]]]]
    set t [::chargesheet::flow::summary $r]
    list [regexp {1 model\(s\) left out} $t] \
        [regexp {\| tcell_1 A receiver_capacitance \| receiver \| 1 \| tt: tcell_1 A rise receiver replay: driven-node slew \| 90.000 ps \(ref 100.000 ps\) \| -10.00 % \|} $t]
} -result {1 1}

test summary-lc-1 {the corner label of a result is the corner table's; an unknown corner is an error naming it} -body {
    list [::chargesheet::flow::corner_lc [dict create corner tt]] \
        [::chargesheet::flow::corner_lc [dict create corner ss]] \
        [catch {::chargesheet::flow::corner_lc [dict create corner xx]} e] [string match "corner xx: not in the corner table, spec/brief.tcl `corners`*" $e]
} -result {tt_025C_1v80 ss_100C_1v60 1 1}

# publishable corner -- a result written for this test at a corner, every gate passing.
proc ::summary_test::publishable {corner} {
    set r [result]
    dict set r corner $corner
    dict set r gates [::chargesheet::check::tag_gates [lmap g [dict get $r gates] { expr {[dict get $g pass] ? $g : [continue]} }] $corner]
    # One replay run (check::replay_gates's form) and the kit's thresholds,
    # which the replay plot reads.
    dict set r kit thresholds [dict create input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5 \
        slew_lower_rise 0.2 slew_upper_rise 0.8 slew_lower_fall 0.2 slew_upper_fall 0.8 slew_derate 1.0]
    dict set r cells tcell_1 replay [list [dict create pin A to Y edge rise driver weak state - \
        written 2e-15 ceq 2e-15 cell_delay 10e-12 cap_delay 9e-12 cell_slew 12e-12 cap_slew 11e-12 \
        waves [dict create cell "0 0\n1e-11 0.9\n2e-11 1.8" written "0 0\n1e-11 1.0\n2e-11 1.8"]]]
    # Two checked midpoints, for the histogram of the corner's own checks.
    dict set r cells tcell_1 points [list \
        [dict create table cell_rise slew 2e-11 load 1e-15 lib 41e-12 sim 40e-12 err 1e-12 pass 1 arc A->Y] \
        [dict create table cell_fall slew 2e-11 load 1e-15 lib 29e-12 sim 30e-12 err -1e-12 pass 1 arc A->Y]]
    return $r
}

test summary-publish-1 {publish's reports: the corner's summary page and the SVGs in reports/, each named by the corner's label, no spine.md} -body {
    set r [publishable tt]
    set to [file join $build published]
    set copied [::chargesheet::flow::publish_reports $r $to]
    list [lsort [glob -tails -directory [file join $to reports] *]] \
        [expr {[::chargesheet::common::read_file [file join $to reports summary_tt_025C_1v80.md]] eq [::chargesheet::flow::summary $r]}]
} -result {{histograms_tt_025C_1v80.svg miller_tcell_1__tt_025C_1v80.svg replay__tt_025C_1v80.svg summary_tt_025C_1v80.md} 1}

test summary-publish-2 {publish's reports at two corners stand side by side: a summary page and SVGs per corner, each page at its own corner, linking its own corner's Miller map} -body {
    set to [file join $build published2]
    set copied [concat [::chargesheet::flow::publish_reports [publishable tt] $to] [::chargesheet::flow::publish_reports [publishable ss] $to]]
    set ss [::chargesheet::common::read_file [file join $to reports summary_ss_100C_1v60.md]]
    list [llength $copied] [lsort [glob -tails -directory [file join $to reports] *]] \
        [string match "# chargesheet at ss *" $ss] [regexp {\(miller_tcell_1__ss_100C_1v60.svg\)} $ss] \
        [regexp {\(miller_tcell_1__tt} $ss] [regexp {`build/flow/ss/report.md`} $ss]
} -result {8 {histograms_ss_100C_1v60.svg histograms_tt_025C_1v80.svg miller_tcell_1__ss_100C_1v60.svg miller_tcell_1__tt_025C_1v80.svg replay__ss_100C_1v60.svg replay__tt_025C_1v80.svg summary_ss_100C_1v60.md summary_tt_025C_1v80.md} 1 1 0 1}

test summary-checks-histogram {the own checks' histogram judges each point as its gate does: over max(|deck|, 2 ps / 5 %), points just inside the 2 ps floor and 5 % within, just past them outside, each side} -body {
    set pts {}
    foreach {lib sim} {11.99e-12 10e-12  8.01e-12 10e-12  104.99e-12 100e-12  95.01e-12 100e-12
            12.01e-12 10e-12  7.99e-12 10e-12  105.01e-12 100e-12  94.99e-12 100e-12} {
        lappend pts [dict create table cell_rise slew 1e-11 load 1e-15 lib $lib sim $sim err [expr {$lib - $sim}] pass 1 arc A->Y]
    }
    set r [dict create corner tt cells [dict create tcell_1 [dict create points $pts]]]
    regexp -inline {\d+ of \d+ within} [::chargesheet::flow::checks_histogram $r]
} -result {{4 of 8 within}}

test summary-checks-histogram-none {a result whose cells hold no checked point has no histogram: an error, never an empty one} -body {
    ::chargesheet::flow::checks_histogram [dict create corner tt cells [dict create tcell_1 {}]]
} -returnCodes error -result {checks histogram: no cell of the result has checked points}

test summary-when-1 {what the default group hid: per arc with when groups, the fastest state at the table's centre and the largest shortfall over the table (a regression of our own output on a cell written for the tests)} -body {
    set c [source [::chargesheet::common::root tests cases char_writer_when.tcl]]
    lrange [::chargesheet::flow::state_spread_lines $c] 7 end
} -result {{| A->Y | cell_rise | 3 | B&C | 100.00 ps | 70.00 ps | 30.0 % | 30.0 % |} {| A->Y | cell_fall | 3 | B&C | 80.00 ps | 56.00 ps | 30.0 % | 30.0 % |} {}}

test summary-when-2 {no when groups, no lines} -body {
    ::chargesheet::flow::state_spread_lines [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
} -result {}

# maxcap kit -- maxcap_line of cs_inv_1 (its kit_equivalent: the kit's
# inv_1) with Y's max_capacitance 100 fF, against the kit Liberty lib.
proc maxcap {lib {name cs_inv_1}} {
    set kit [dict create liberty $lib units {cap 1e-12}]
    return [::chargesheet::flow::maxcap_line $kit $name {pins {A {capacitance 1e-15} Y {max_capacitance 0.1e-12}}}]
}

test summary-maxcap-ratio {max_capacitance beside the kit's equivalent cell's, as a ratio (a kit Liberty written for this test: inv_1 200 fF)} -body {
    maxcap [::chargesheet::common::root tests cases summary kit_inv_1.lib]
} -result {max_capacitance, with the input at the kit's max transition: Y 100.0 fF (the kit's sky130_fd_sc_hd__inv_1: 200.0 fF, ratio 0.50).}

test summary-maxcap-not-read {a ratio that cannot be made names what is missing: the kit's equivalent cell not in its Liberty, the Liberty removed, no description of the cell (fails when the ratio is left out silently on an error)} -body {
    set gone [file join $build gone kit.lib]
    list [maxcap [::chargesheet::common::root tests cases summary kit_without_inv_1.lib]] \
        [maxcap $gone] [maxcap [::chargesheet::common::root tests cases summary kit_inv_1.lib] nosuch_cell]
} -result {{max_capacitance, with the input at the kit's max transition: Y 100.0 fF. No ratio: the kit's sky130_fd_sc_hd__inv_1 not read from kit_without_inv_1.lib: Liberty kit_without_inv_1.lib: no cell sky130_fd_sc_hd__inv_1.} {max_capacitance, with the input at the kit's max transition: Y 100.0 fF. No ratio: the kit's sky130_fd_sc_hd__inv_1 not read from kit.lib: couldn't open "kit.lib": no such file or directory.} {max_capacitance, with the input at the kit's max transition: Y 100.0 fF. No ratio: no description of nosuch_cell.}}

file delete -force $build
}
test summary-zero-counts {checks of one arc kind whose gates are all counts at their want share one row, naming them and counting their gates; a count that failed, or one off its want, keeps its own row; one such check alone keeps its own row} -body {
    set g [list \
        [dict create name "Magic DRC drc(full) errors" class count got 0 want 0 err 0 rel_err 0 bound 0 pass 1 note ""] \
        [dict create name "OpenSTA read_liberty x.lib" class count got 0 want 0 err 0 rel_err 0 bound 0 pass 1 note ""] \
        [dict create name "Liberty x.lib equals its cell in y.lib" class count got 2 want 0 err 2 rel_err 0 bound 0 pass 0 note ""]]
    set all [::chargesheet::flow::summary_table $g "" {} {}]
    set one [::chargesheet::flow::summary_table [lrange $g 0 0] "" {} {}]
    list [lrange $all 2 end] [lrange $one 2 end]
} -result {{{| counts: sign-off, tools | 2 | every one at its want | - | 0 | = want | 0.00 | pass |} {| per-cell = merged | 1 | Liberty x.lib equals its cell in y.lib | 2 (want 0) | 2 | = 0 | - | pass |}} {{| sign-off | 1 | Magic DRC drc(full) errors | 0 (want 0) | 0 | = 0 | 0.00 | pass |}}}

cleanupTests
