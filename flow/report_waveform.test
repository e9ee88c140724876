package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The input waveforms side by side (flow/report_waveform.tcl) and
# `chargesheet compare`, on results written for this test (NOT characterisation
# results): the receiver replay reduced as the gates and replay_summary
# reduce it, the gate counts under the brief's delay and slew limits, the
# whole paths and their per-stage bias, the corner's folder per waveform.
# No tool runs.

package require chargesheet::flow

namespace eval ::report_waveform_test {
    variable build [::chargesheet::common::build tmp report_waveform_test-[pid]]
    file delete -force $build
    variable saved [expr {[info exists ::env(CHARGESHEET_BUILD)] ? [list $::env(CHARGESHEET_BUILD)] : {}}]
    set ::env(CHARGESHEET_BUILD) $build
}

# run edge state load_index cd md cs ms -- one receiver replay run of pin A
# of tcell_1 (driver d1, output Y, switching), times in ps.
proc ::report_waveform_test::run {edge state li cd md cs ms} {
    return [dict create id $edge.d1.Y.switching.$state.l$li pin A edge $edge driver d1 to Y \
        mode switching label $state load 1e-15 load_index $li \
        cell_delay [expr {$cd * 1e-12}] model_delay [expr {$md * 1e-12}] \
        cell_slew [expr {$cs * 1e-12}] model_slew [expr {$ms * 1e-12}]]
}

# stage mean min max -- a per-stage summary of path_summary (errors in %).
proc ::report_waveform_test::stage {mean min max} {
    return [dict create n 2 mean_err [expr {$mean / 100.0}] min_err [expr {$min / 100.0}] \
        max_err [expr {$max / 100.0}] mean_sta 50e-12 mean_sim 50e-12]
}

# path an sta sim -- a whole path of one analysis (ps).
proc ::report_waveform_test::path {an sta sim} {
    set err [expr {$sta eq "" ? "" : ($sta - $sim) / double($sim)}]
    return [dict create from a from_edge rise to y to_edge rise analysis $an \
        sta [expr {$sta eq "" ? "" : $sta * 1e-12}] sim [expr {$sim * 1e-12}] err $err stages 2]
}

# result ?key value ...? -- a corner's result written for this test. tcell_1 pin A:
# rise at load 0 with two side states, s0 the worst (delay +3 %, slew +6 %
# = 3 ps: beyond the slew gate) and s1 faster (+28.75 %: no worst state,
# not counted); rise at load 1, +7.5 % but 1.5 ps (within: 2 ps); fall,
# -6 % = 6 ps (beyond the delay gate). Max paths: -12 % (beyond the 10 %
# path limit), +8 %, and one OpenSTA did not time; one min path, -5 %.
proc ::report_waveform_test::result {args} {
    set rx [list [run rise s0 0 100 103 50 53] [run rise s1 0 80 103 40 53] \
        [run rise s0 1 20 21.5 30 30] [run fall s0 0 100 94 50 50]]
    set ps [dict create \
        max [dict create paths 2 mean_err -0.02 worst_err -0.12 worst {a rise -> y rise} \
            stages [dict create {tcell_1 rise} [stage -1 -3 1] {tcell_1 fall} [stage 2 0 4]]] \
        min [dict create paths 1 mean_err -0.05 worst_err -0.05 worst {a fall -> y fall} \
            stages [dict create {tcell_1 rise} [stage -5 -6 -4]]]]
    set paths [list [path max 88 100] [path max 108 100] [path max "" 100] [path min 95 100]]
    return [dict merge [dict create corner tt cells [dict create tcell_1 [dict create receiver_replay $rx]] \
        path_summary $ps paths $paths design chain] $args]
}

# scaled result f -- result with every receiver_replay model_slew times f.
proc ::report_waveform_test::scaled {result f} {
    dict for {n c} [dict get $result cells] {
        dict set result cells $n receiver_replay [lmap r [dict get $c receiver_replay] {
            dict set r model_slew [expr {[dict get $r model_slew] * $f}]
        }]
    }
    return $result
}

# row lines prefix -- the first Markdown row that starts with prefix.
proc ::report_waveform_test::row {lines prefix} {
    return [lsearch -inline -glob $lines "$prefix*"]
}

test report_waveform-worst-1 {replay_worst: errors against each condition's worst side state (the faster state's +28.75 % is no worst state), the largest in magnitude with its condition, and how many meet the gate: 7.5 % at 1.5 ps is within (2 ps), 6 % at 3 ps of slew is not} -body {
    set g [::chargesheet::flow::replay_groups [dict get [::report_waveform_test::result] cells tcell_1 receiver_replay]]
    lmap k [dict keys $g] {
        list $k {*}[lmap what {delay slew} {
            set w [::chargesheet::flow::replay_worst [dict get $g $k] $what]
            list [dict get $w conditions] [format %+.2f [dict get $w err]] [dict get $w at] [dict get $w within]
        }]
    }
} -result {{{A rise} {2 +7.50 rise.d1.Y.switching.s0.l1 2} {2 +6.00 rise.d1.Y.switching.s0.l0 1}} {{A fall} {1 -6.00 fall.d1.Y.switching.s0.l0 0} {1 +0.00 fall.d1.Y.switching.s0.l0 1}}}

test report_waveform-worst-2 {replay_worst counts against the limits in use (check::limit delay): a condition just within max(rel, abs) counts, one just beyond does not} -body {
    set l [::chargesheet::check::limit delay]
    set big [expr {[dict get $l abs] / [dict get $l rel] * 4}]
    set rs [list [dict create id in pin A edge rise driver d to Y mode m load_index 0 \
            cell_delay $big model_delay [expr {$big * (1 + 0.999 * [dict get $l rel])}]] \
        [dict create id out pin A edge rise driver d to Y mode m load_index 1 \
            cell_delay $big model_delay [expr {$big * (1 + 1.001 * [dict get $l rel])}]] \
        [dict create id small pin A edge rise driver d to Y mode m load_index 2 \
            cell_delay 1e-12 model_delay [expr {1e-12 + 0.999 * [dict get $l abs]}]]]
    dict get [::chargesheet::flow::replay_worst $rs delay] within
} -result 2

test report_waveform-names {a result without a waveform is ramp; the declared one by its name and recipe; two of one name told apart} -body {
    set r [::report_waveform_test::result]
    set s [::report_waveform_test::result waveform inv1_r3k_c20f kit {waveform {recipe {drive-1 inverter, 3 kOhm, 20 fF}}}]
    list [::chargesheet::flow::waveform_name $r] [::chargesheet::flow::waveform_name $s] \
        [::chargesheet::flow::waveform_labels $r $s] [::chargesheet::flow::waveform_labels $r $r] \
        [::chargesheet::flow::waveform_text $r] [::chargesheet::flow::waveform_text $s]
} -result {ramp inv1_r3k_c20f {ramp inv1_r3k_c20f} {{ramp (1)} {ramp (2)}} {**ramp** (linear ramps)} {**inv1_r3k_c20f** (recipe `drive-1 inverter, 3 kOhm, 20 fF`)}}

test report_waveform-self {a result beside itself: every figure twice, the gate totals equal, the stage change zero} -body {
    set r [::report_waveform_test::result]
    set L [::chargesheet::flow::waveform_comparison $r $r]
    list [lindex $L 0] [::report_waveform_test::row $L "**Conditions"] \
        [::report_waveform_test::row $L "| tcell_1 | A | rise"] \
        [::report_waveform_test::row $L "| tcell_1 rise | max"]
} -result {{## Input waveforms side by side at tt: ramp (1) and ramp (2)} {**Conditions within the delay and the slew gate: ramp (1) 2 and 2 of 3; ramp (2) 2 and 2 of 3.**} {| tcell_1 | A | rise | 2 | +7.50 % (rise.d1.Y.switching.s0.l1) | +7.50 % (rise.d1.Y.switching.s0.l1) | +6.00 % (rise.d1.Y.switching.s0.l0) | +6.00 % (rise.d1.Y.switching.s0.l0) | 2 | 2 | 1 | 1 |} {| tcell_1 rise | max | 2 | -1.00 % (-3.00 to +1.00 %) | -1.00 % (-3.00 to +1.00 %) | +0.00 |}}

test report_waveform-scaled {model slews 4 % lower after: the slew columns move (the worst rise now -4 % at load 1, within the gate), the delay columns do not} -body {
    set r [::report_waveform_test::result]
    set s [::report_waveform_test::scaled [::report_waveform_test::result waveform inv1_r3k_c20f] 0.96]
    set L [::chargesheet::flow::waveform_comparison $r $s]
    list [::report_waveform_test::row $L "**Conditions"] \
        [::report_waveform_test::row $L "| tcell_1 | A | rise"] [::report_waveform_test::row $L "| tcell_1 | A | fall"]
} -result {{**Conditions within the delay and the slew gate: ramp 2 and 2 of 3; inv1_r3k_c20f 2 and 3 of 3.**} {| tcell_1 | A | rise | 2 | +7.50 % (rise.d1.Y.switching.s0.l1) | +7.50 % (rise.d1.Y.switching.s0.l1) | +6.00 % (rise.d1.Y.switching.s0.l0) | -4.00 % (rise.d1.Y.switching.s0.l1) | 2 | 2 | 1 | 2 |} {| tcell_1 | A | fall | 1 | -6.00 % (fall.d1.Y.switching.s0.l0) | -6.00 % (fall.d1.Y.switching.s0.l0) | +0.00 % (fall.d1.Y.switching.s0.l0) | -4.00 % (fall.d1.Y.switching.s0.l0) | 0 | 0 | 1 | 1 |}}

test report_waveform-paths {whole paths per analysis: mean, worst with its path, paths beyond the path limit (one of the timed max paths; the untimed one not counted); per-stage bias side by side with the change of its mean; a stage only one side has, a dash} -body {
    set r [::report_waveform_test::result]
    set s [::report_waveform_test::result waveform inv1_r3k_c20f]
    dict set s path_summary max mean_err -0.01
    dict set s path_summary max stages {tcell_1 rise} mean_err 0.005
    dict unset s path_summary min stages {tcell_1 rise}
    set L [::chargesheet::flow::waveform_comparison $r $s]
    list [::report_waveform_test::row $L "| max |"] [::report_waveform_test::row $L "| min |"] \
        [::report_waveform_test::row $L "| tcell_1 rise | max"] [::report_waveform_test::row $L "| tcell_1 rise | min"]
} -result {{| max | 2 | -2.00 % | -1.00 % | -12.00 % (a rise -> y rise) | -12.00 % (a rise -> y rise) | 1 | 1 |} {| min | 1 | -5.00 % | -5.00 % | -5.00 % (a fall -> y fall) | -5.00 % (a fall -> y fall) | 0 | 0 |} {| tcell_1 rise | max | 2 | -1.00 % (-3.00 to +1.00 %) | +0.50 % (-3.00 to +1.00 %) | +1.50 |} {| tcell_1 rise | min | 2 / - | -5.00 % (-6.00 to -4.00 %) | - | - |}}

test report_waveform-missing {a cell only one side characterised: dashes on the other; no design: no path table; two corners: an error} -body {
    set r [::report_waveform_test::result]
    set s [dict remove [::report_waveform_test::result] path_summary paths]
    dict set s cells tcell_1 {stopped "LVS"}
    set L [::chargesheet::flow::waveform_comparison $r $s]
    set r2 [dict remove $r path_summary paths]
    list [::report_waveform_test::row $L "| tcell_1 | A | fall"] [::report_waveform_test::row $L "| max |"] \
        [::report_waveform_test::row [::chargesheet::flow::waveform_comparison $r2 $s] "Neither"] \
        [catch {::chargesheet::flow::waveform_comparison $r [dict replace $r corner ss]} msg] $msg
} -result {{| tcell_1 | A | fall | 1 / - | -6.00 % (fall.d1.Y.switching.s0.l0) | - | +0.00 % (fall.d1.Y.switching.s0.l0) | - | 0 | - | 1 | - |} {| max | 2 / - | -2.00 % | - | -12.00 % (a rise -> y rise) | - | 1 | - |} {Neither result has whole paths.} 1 {waveform_comparison: results of two corners (tt, ss)}}

test report_waveform-other-sample {two results of other designs or other cells (the CI sample's run installed over the library's) are refused, naming what differs} -body {
    set r [::report_waveform_test::result]
    set s [dict replace $r design sample_chain]
    set c $r
    dict set c cells tcell_2 [dict get $r cells tcell_1]
    list [catch {::chargesheet::flow::waveform_comparison $r $s} m1] $m1 \
        [catch {::chargesheet::flow::waveform_comparison $r $c} m2] [string match "*other cells*" $m2]
} -result {1 {waveform_comparison at tt: the two results hold other design (chain; sample_chain): run both on the same sample} 1 1}

test report_waveform-gates-text {the header states the gate limits as the brief's classes give them, not retyped} -body {
    set L [::chargesheet::flow::waveform_comparison [::report_waveform_test::result] [::report_waveform_test::result]]
    set want [format "delay %g %% or %g ps" [expr {100 * [dict get [::chargesheet::check::limit delay] rel]}] \
        [expr {1e12 * [dict get [::chargesheet::check::limit delay] abs]}]]
    expr {[string first $want [join $L " "]] >= 0}
} -result 1

test report_waveform-publish {publish_comparison writes reports/waveforms__LC.md (report_file waveforms) under -dir: the comparison's text} -body {
    set r [::report_waveform_test::result]
    set to [file join $::report_waveform_test::build pub]
    set f [::chargesheet::flow::publish_comparison $r $r -dir $to]
    list [::chargesheet::flow::report_file waveforms [dict replace $r corner ff]] [file tail $f] \
        [expr {[::chargesheet::common::read_file $f] eq [join [::chargesheet::flow::waveform_comparison $r $r] \n]}]
} -result {waveforms__ff_n40C_1v95.md waveforms__tt_025C_1v80.md 1}

test report_waveform-corner-dir {the corner's folder per waveform: "" (and the declared one's name) the corner's own, another <corner>.<waveform>; installed_result reads each} -body {
    set b $::report_waveform_test::build
    set decl [expr {[llength [info commands ::chargesheet::measure::declared_waveform]]
        ? [::chargesheet::flow::corner_dir tt [::chargesheet::measure::declared_waveform]] eq [file join $b flow tt] : 1}]
    set r [::report_waveform_test::result]
    ::chargesheet::common::write_file [file join $b flow tt.ramp result.tcl] [list $r]
    list [::chargesheet::flow::corner_dir tt] [::chargesheet::flow::corner_dir tt ramp] $decl \
        [expr {[::chargesheet::flow::installed_result tt ramp] eq $r}] [::chargesheet::flow::installed_result tt]
} -result [list [file join $::report_waveform_test::build flow tt] [file join $::report_waveform_test::build flow tt.ramp] 1 1 {}]

set ::report_waveform_test::expected [join [::chargesheet::flow::waveform_comparison [::report_waveform_test::result] \
    [::report_waveform_test::scaled [::report_waveform_test::result waveform inv1_r3k_c20f] 0.96]] \n]\n
test report_waveform-cli-1 {compare: the ramp folder's result beside the declared one's, on stdout} -setup {
    set b $::report_waveform_test::build
    ::chargesheet::common::write_file [file join $b flow tt.ramp result.tcl] [list [::report_waveform_test::result]]
    ::chargesheet::common::write_file [file join $b flow tt result.tcl] \
        [list [::report_waveform_test::scaled [::report_waveform_test::result waveform inv1_r3k_c20f] 0.96]]
} -body {
    ::chargesheet::flow::main {compare -corner tt_025C_1v80}
} -output $::report_waveform_test::expected -result 0

test report_waveform-cli-2 {compare: a waveform never installed at the corner is an input error naming its folder} -body {
    ::chargesheet::flow::main {compare -corner tt -waveform step}
} -errorOutput "chargesheet compare: no result at corner tt in [file join $::report_waveform_test::build flow tt.step]\
    (run `tclsh bin/chargesheet run -all -corner tt -waveform step` first)\n" -result 2

namespace eval ::report_waveform_test {
    file delete -force $build
    if {[llength $saved]} { set ::env(CHARGESHEET_BUILD) [lindex $saved 0] } else { unset ::env(CHARGESHEET_BUILD) }
}
cleanupTests
