package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Installing runs into the corner's folder (flow/install.tcl): gates by
# cell, the failed-gates mark, and -cells X keeping the other cells, on
# results written for this test from the writer's sample cell (tests/cases, NOT a
# characterisation result) under two names. OpenSTA reads the merged
# library; no ngspice run.

package require chargesheet::flow

namespace eval ::install_test {
    variable build [::chargesheet::common::build tmp install_test-[pid]]
    file delete -force $build
    set ::env(CHARGESHEET_BUILD) $build
    variable kit [::chargesheet::kit::load -corner tt]
    variable sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
}

# gate name pass -- a count gate written for this test.
proc ::install_test::gate {name pass} {
    return [dict create name $name class count got [expr {!$pass}] want 0 err [expr {!$pass}] \
        rel_err 0 bound 0 pass $pass note ""]
}

# fake_run id cells gates -- a run's result written for this test: each cell the
# sample under that name, its Liberty written in the run's folder.
proc ::install_test::fake_run {id cells gates} {
    variable build
    variable kit
    variable sample
    set dir [file join $build runs $id]
    set result [dict create corner tt library chargesheet_sky130a run [dict create id $id dir $dir] \
        cells {} files {} gates $gates design ""]
    foreach name $cells {
        set char [dict replace $sample name $name]
        set text [::chargesheet::write::liberty [dict create name chargesheet_sky130a kit $kit cells [list $char]]]
        dict set result files liberty $name [::chargesheet::common::write_file \
            [file join $dir flow ${name}__tt_025C_1v80.lib] $text]
        dict set result cells $name [dict create char $char run $id stopped ""]
    }
    return $result
}

namespace eval ::install_test {

test install-gate-cell-1 {a gate belongs to the cell that starts its name or whose Liberty it names; the run's own gates to none} -body {
    set cells {cs_inv_1 cs_inv_10}
    lmap n {"cs_inv_1 A rise replay weak: x" "cs_inv_10 A->Y cell_rise: y" "OpenSTA read_liberty cs_inv_1__tt_025C_1v80.lib: w"
            "OpenSTA read_liberty chargesheet_sky130a__tt_025C_1v80.lib: w" "path chain a rise -> y4 fall (max)"} {
        ::chargesheet::flow::gate_cell $n $cells
    }
} -result {cs_inv_1 cs_inv_10 cs_inv_1 {} {}}

test install-failed-1 {a failed gate is one that does not pass: no list lets a failing gate through} -body {
    lmap g [::chargesheet::flow::failed_gates [list [gate "a fails" 0] [gate "b passes" 1] [gate "c fails" 0]]] {
        dict get $g name
    }
} -result {{a fails} {c fails}}

test install-mark-1 {mark puts the failed gates in a header comment of each format, marked reads them back; none failed leaves the text as written} -body {
    set failed [list [gate "x A->Y cell_rise */ odd" 0] [gate "y drc" 0]]
    set out {}
    foreach {kind text} {liberty "library (x) {}\n" verilog "module m; endmodule\n" sdf "(DELAYFILE)\n"} {
        set m [::chargesheet::flow::mark $kind $text $failed]
        lappend out [string match "*$text" $m] [llength [::chargesheet::flow::marked $m]] \
            [expr {[::chargesheet::flow::mark $kind $text {}] eq $text}]
    }
    lappend out [regexp {\*/ odd} [::chargesheet::flow::mark liberty "x" $failed]]
} -result {1 2 1 1 2 1 1 2 1 0}

test install-keep-1 {a run of tcell_a, then one of tcell_b with a failing gate: the corner holds both, each from its own run; the run's and the merged files are marked, tcell_a's own file is not} -body {
    ::chargesheet::check::gates -clear
    set r1 [::chargesheet::flow::install [fake_run r1 tcell_a [list [gate "tcell_a A->Y cell_rise: z" 1]]] $kit -report 0]
    set r2 [::chargesheet::flow::install [fake_run r2 tcell_b [list [gate "tcell_b A->Y cell_rise: z" 0] \
        [gate "path p" 1]]] $kit -report 0]
    set m [::chargesheet::flow::installed_result tt]
    set dir [::chargesheet::flow::corner_dir tt]
    set lib [::chargesheet::common::read_file [file join $dir chargesheet_sky130a__tt_025C_1v80.lib]]
    list [dict keys [dict get $m cells]] [dict get $m cells tcell_a run] [dict get $m cells tcell_b run] \
        [lmap c [dict get [::chargesheet::write::read_liberty $lib] cells] { dict get $c name }] \
        [::chargesheet::flow::marked $lib] \
        [llength [::chargesheet::flow::marked [::chargesheet::common::read_file [dict get $r2 files liberty tcell_b]]]] \
        [llength [::chargesheet::flow::marked [::chargesheet::common::read_file [file join $dir tcell_a__tt_025C_1v80.lib]]]] \
        [regexp -all {module tcell_} [::chargesheet::common::read_file [file join $dir chargesheet_sky130a.v]]] \
        [lmap g [dict get $r2 run_gates] { dict get $g name }]
} -result {{tcell_a tcell_b} r1 r2 {tcell_a tcell_b} {{tt: tcell_b A->Y cell_rise: z: got 1, reference 0, bound 0}} 1 0 2 {{path p} {OpenSTA read_liberty installed chargesheet_sky130a__tt_025C_1v80.lib (2 cells): warnings + errors}}}

test install-keep-2 {OpenSTA read the installed merged library with no warning: a gate of each run} -body {
    lmap g [::chargesheet::check::gates] { list [dict get $g name] [dict get $g pass] }
} -result {{{OpenSTA read_liberty installed chargesheet_sky130a__tt_025C_1v80.lib (1 cells): warnings + errors} 1} {{OpenSTA read_liberty installed chargesheet_sky130a__tt_025C_1v80.lib (2 cells): warnings + errors} 1}}

test install-keep-3 {tcell_b run again with its gate passing: the merged library is no longer marked, tcell_a is kept from r1} -body {
    ::chargesheet::flow::install [fake_run r3 tcell_b [list [gate "tcell_b A->Y cell_rise: z" 1]]] $kit -report 0
    set m [::chargesheet::flow::installed_result tt]
    set lib [::chargesheet::common::read_file [file join [::chargesheet::flow::corner_dir tt] chargesheet_sky130a__tt_025C_1v80.lib]]
    list [dict get $m cells tcell_a run] [dict get $m cells tcell_b run] [::chargesheet::flow::marked $lib] \
        [llength [::chargesheet::flow::failed_gates [dict get $m gates]]]
} -result {r1 r3 {} 0}

test install-corner-1 {every gate of the corner's result carries the corner: the runs' gates, the install's own, and a kept cell's gates from an older result that carried none} -body {
    # The corner's result as an older install left it: no gate tagged.
    set f [file join [::chargesheet::flow::corner_dir tt] result.tcl]
    set m [::chargesheet::flow::installed_result tt]
    dict set m gates [lmap g [dict get $m gates] { dict remove $g corner }]
    dict for {n c} [dict get $m cells] { dict set m cells $n gates [lmap g [dict get $c gates] { dict remove $g corner }] }
    ::chargesheet::common::write_file $f [list $m]
    set r [::chargesheet::flow::install [fake_run r5 tcell_b [list [gate "tcell_b A->Y cell_rise: z" 1]]] $kit -report 0]
    set m [::chargesheet::flow::installed_result tt]
    list [lsort -unique [lmap g [dict get $m gates] { dict get $g corner }]] \
        [lsort -unique [lmap g [dict get $m cells tcell_a gates] { dict get $g corner }]] \
        [lsort -unique [lmap g [dict get $r gates] { dict get $g corner }]] \
        [::chargesheet::check::gate_label [lindex [dict get $m cells tcell_a gates] 0]]
} -result {tt tt tt {tt: tcell_a A->Y cell_rise: z}}

test install-counts-1 {gate_counts: all and failed} -body {
    ::chargesheet::flow::gate_counts [list [gate "a fails" 0] [gate "b fails" 0] [gate "c passes" 1]]
} -result {gates 3 failed 2}

test install-left-out-1 {a cell the run left out whole keeps its measurement and its left-out unit, is not in the merged library, and a kept cell stays in it} -body {
    set r [fake_run r6 tcell_b [list [gate "tcell_b A->Y cell_rise: z" 1]]]
    dict unset r files liberty tcell_b
    dict set r left_out [list [dict create kind cell cell tcell_b item tcell_b corner tt gates {}]]
    ::chargesheet::flow::install $r $kit -report 0
    set m [::chargesheet::flow::installed_result tt]
    set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $m files library]]]
    list [lmap c [dict get $lib cells] { dict get $c name }] [dict exists $m files liberty tcell_b] \
        [lmap u [dict get $m left_out] { dict get $u item }] [lmap u [dict get $m cells tcell_b left_out] { dict get $u item }] \
        [dict exists $m cells tcell_b char]
} -result {tcell_a 0 tcell_b tcell_b 1}

test install-publish-1 {publish refuses a merged result with a failed gate, naming it, and copies nothing} -body {
    set m [::chargesheet::flow::installed_result tt]
    dict set m gates [concat [dict get $m gates] [list [gate "tcell_a planted failure" 0]]]
    set to [file join $build published]
    list [catch {::chargesheet::flow::publish $m -dir $to} msg opts] $msg [dict get $opts -errorcode] [file exists $to]
} -result {1 {publish refused: 1 gate(s) failed (tcell_a planted failure)} {CHARGESHEET FAILED} 0}


# Our reader refuses a bad per-cell file before OpenSTA sees it, so the
# fault is planted in the merged text the writer returns (a writer fault).
test install-keep-4 {the installed-library gate fails on value when the merged library makes OpenSTA warn (related_pin planted as Q: 2 warnings), and the merged library names it} -setup {
    rename ::chargesheet::write::merge_liberty ::chargesheet::write::merge_liberty_unplanted
    proc ::chargesheet::write::merge_liberty {args} {
        string map {{related_pin : "A"} {related_pin : "Q"}} [::chargesheet::write::merge_liberty_unplanted {*}$args]
    }
} -body {
    ::chargesheet::check::gates -clear
    ::chargesheet::flow::install [fake_run r4 tcell_b [list [gate "tcell_b A->Y cell_rise: z" 1]]] $kit -report 0
    set g [lindex [::chargesheet::check::gates] end]
    set lib [::chargesheet::common::read_file [file join [::chargesheet::flow::corner_dir tt] chargesheet_sky130a__tt_025C_1v80.lib]]
    list [dict get $g pass] [dict get $g got] [llength [::chargesheet::flow::marked $lib]] \
        [string match "tt: OpenSTA read_liberty installed *" [lindex [::chargesheet::flow::marked $lib] 0]]
} -cleanup {
    rename ::chargesheet::write::merge_liberty {}
    rename ::chargesheet::write::merge_liberty_unplanted ::chargesheet::write::merge_liberty
} -result {0 4 1 1}

}

file delete -force $::install_test::build
cleanupTests
