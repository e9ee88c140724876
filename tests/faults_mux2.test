# Planted faults on cs_mux2g_1's models (the MUX2 with every pin on gates,
# its select S->X written as one timing group per sense, each with its
# state's `when` group), each on a copy of the written cell, each caught by
# a value outside its tolerance on its own arc, never by a simulator error
# (every check runs to completion). The faults are planted in the models as
# measured, every entry written (flow::char_liberty, the writer the main
# job uses), as tests/faults.test does: a fault in a table must be caught
# wherever that table is written. The checks rerun the main job's decks
# (the pool's cache serves them): only the written values differ.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

# The CI sample's corner that holds the MUX2.
set result [::chargesheet::flow::sample_result -holding cs_mux2g_1]
set cell [::chargesheet::cells::describe cs_mux2g_1]
set net [dict get $result cells cs_mux2g_1 netlist]
set mkit [::chargesheet::flow::with_waveform [::chargesheet::kit::load -corner [dict get $result corner]] \
    [dict get $result waveform]]
set libtext [::chargesheet::flow::char_liberty $mkit [list [dict get $result cells cs_mux2g_1 char]] faults_mux2]
set library [::chargesheet::write::read_liberty $libtext]
set config [dict get $library char_config]
set kit [::chargesheet::check::kit_of_written [dict get $library header] -written $library]
set good [::chargesheet::flow::written_cell $library cs_mux2g_1]
set loads [dict map {p d} [dict get $result cells cs_mux2g_1 receiver] { dict get $d rep load }]

# caught gates pattern -- "value" if some gate whose name matches fails by
# value (|err| > bound), else a description of what happened.
proc caught {gates pattern} {
    set hits [lsearch -all -inline -glob [lmap g $gates { dict get $g name }] $pattern]
    if {![llength $hits]} { return "no gate matches $pattern" }
    foreach g $gates {
        if {![string match $pattern [dict get $g name]]} continue
        if {![dict get $g pass] && abs([dict get $g err]) > [dict get $g bound]} { return value }
    }
    return "all [llength $hits] gates matching $pattern pass"
}

# run_check script -- the gates a check returns; an error (a simulator
# failure) is reported as such, so a fault caught that way fails the test.
proc run_check {script} {
    if {[catch {uplevel 1 $script} r]} { return [list error $r] }
    if {[dict exists $r gates]} { return [dict get $r gates] }
    return $r
}

# only_arc w from -- the written cell with only the arcs from `from` (the
# checks below run on the arc the fault is planted on).
proc only_arc {w from} {
    dict set w arcs [lmap a [dict get $w arcs] { expr {[dict get $a from] eq $from ? $a : [continue]} }]
    return $w
}

# map_groups w from script -- the written cell with every timing group of
# the arcs from `from` (the default group and each when group) passed
# through `script` (a command prefix taking the group, returning it).
proc map_groups {w from script} {
    set arcs {}
    foreach a [dict get $w arcs] {
        if {[dict get $a from] eq $from} {
            set a [{*}$script $a]
            if {[dict exists $a when_groups]} {
                dict set a when_groups [lmap g [dict get $a when_groups] { {*}$script $g }]
            }
        }
        lappend arcs $a
    }
    dict set w arcs $arcs
    return $w
}

# swap_receiver group -- a timing group with its rising and falling receiver
# tables swapped (window 1 and window 2).
proc swap_receiver {g} {
    foreach n {1 2} {
        set r [dict get $g receiver_capacitance${n}_rise]
        dict set g receiver_capacitance${n}_rise [dict get $g receiver_capacitance${n}_fall]
        dict set g receiver_capacitance${n}_fall $r
    }
    return $g
}

set sgood [only_arc $good S]

test fault-mux2-unfaulted {the unfaulted S->X groups (one per sense, each with its state's when group) and A0->X pass the checks the faults below fail, every state held by exactly one S->X group} -body {
    set gs [run_check {::chargesheet::check::arc_points $kit $cell $net $sgood $config}]
    set ga [run_check {::chargesheet::check::arc_points $kit $cell $net [only_arc $good A0] $config}]
    list [caught $gs "*S->X *receiver_capacitance*"] [caught $gs "*S->X when * cell_*"] \
        [caught $ga "*A0->X timing_sense*"] [caught $gs "*S->X timing_sense groups:*"] \
        [lsort [lmap a [dict get $sgood arcs] { list [dict get $a timing_sense] [llength [dict get $a when_groups]] }]]
} -match glob -result {{all * pass} {all * pass} {all 1 gates matching *A0->X timing_sense* pass} {all 1 gates matching * pass} {{negative_unate 1} {positive_unate 1}}}

test fault-mux2-select-single-values {S's rise_capacitance and fall_capacitance differ by less than the capacitance tolerance at the representative condition: swapping them is within tolerance there (so the swap is caught where they do differ, the receiver tables, below)} -body {
    set r [dict get $good pins S rise_capacitance]
    set f [dict get $good pins S fall_capacitance]
    puts [format "cs_mux2g_1 S at %s: rise_capacitance %.4f fF, fall_capacitance %.4f fF (%+.2f %%)" \
        [dict get $result corner] [expr {$r * 1e15}] [expr {$f * 1e15}] [expr {100 * ($r / $f - 1)}]]
    dict get [::chargesheet::check::compare $r $f [::chargesheet::check::limit cap]] pass
} -result 1

test fault-mux2-select-rise-fall-swapped-tables {S's rising and falling receiver tables swapped (every S->X group): caught on value on S->X} -body {
    set w [map_groups $sgood S swap_receiver]
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}]
    list [caught $gates "*S->X *receiver_capacitance*_rise:*"] [caught $gates "*S->X *receiver_capacitance*_fall:*"]
} -result {value value}

# with_other_when w -- the written cell with S->X's first when group (of
# its first group, positive_unate) written with the second's `when` and
# `sdf_cond` (the negative_unate group's state; its tables and sense
# unchanged).
proc with_other_when {w} {
    set gs [concat {*}[lmap a [dict get $w arcs] {
        expr {[dict get $a from] eq "S" ? [dict get $a when_groups] : [continue]}
    }]]
    set arcs {}
    set done 0
    foreach a [dict get $w arcs] {
        if {[dict get $a from] eq "S" && !$done} {
            set g0 [lindex [dict get $a when_groups] 0]
            foreach k {when sdf_cond} { dict set g0 $k [dict get [lindex $gs 1] $k] }
            dict set a when_groups [lreplace [dict get $a when_groups] 0 0 $g0]
            set done 1
        }
        lappend arcs $a
    }
    dict set w arcs $arcs
    return $w
}

test fault-mux2-when-swapped {S->X's group of one state written with the other state's when: caught on value (its tables against the state it now names)} -body {
    set w [with_other_when $sgood]
    set g0 [lindex [dict get [lindex [dict get $w arcs] 0] when_groups] 0]
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}]
    list [llength [dict get $w arcs]] [dict get $g0 when] [caught $gates "*S->X when [dict get $g0 when] cell_*"] \
        [caught $gates "*S->X when [dict get $g0 when] timing_sense*"]
} -result {2 A0&!A1 value value}

test fault-mux2-select-senses-swapped {S->X's two groups written with each other's timing_sense (the positive state's tables under negative_unate and the reverse): caught on value in each group, by its tables against the state of the sense it names (each group is held to that state, whose observed edges agree with the sense it names: the timing_sense gates cannot see this swap, the tables do)} -body {
    set w [map_groups $sgood S {apply {{g} {
        dict set g timing_sense [expr {[dict get $g timing_sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]
    }}}]
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}]
    list [lmap a [dict get $w arcs] { dict get $a timing_sense }] \
        [caught $gates "*S->X positive_unate cell_*"] [caught $gates "*S->X negative_unate cell_*"]
} -result {{negative_unate positive_unate} value value}

test fault-mux2-select-group-dropped {S->X's negative_unate group left out (the positive one alone): the state it held is held by none} -body {
    set w $sgood
    dict set w arcs [lrange [dict get $sgood arcs] 0 0]
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}]
    set g [lsearch -inline -glob [lmap g $gates { list [dict get $g name] $g }] "*timing_sense groups: sensitising states not held by exactly one*"]
    list [dict get [lindex [dict get $w arcs] 0] timing_sense] [dict get [lindex $g 1] got] [dict get [lindex $g 1] pass]
} -result {positive_unate 1 0}

test fault-mux2-select-one-sense-twice {S->X's two groups both written positive_unate: one state held twice, the other by none, and the relabelled group's tables miss the positive state} -body {
    set w [map_groups $sgood S {apply {{g} { dict set g timing_sense positive_unate }}}]
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}]
    set g [lsearch -inline -glob [lmap g $gates { list [dict get $g name] $g }] "*timing_sense groups: sensitising states not held by exactly one*"]
    list [dict get [lindex $g 1] got] [caught $gates "*S->X *cell_*"]
} -result {2 value}

test fault-mux2-a0-negative-unate {A0->X written negative_unate (every A0->X group): caught on value by the observed edges} -body {
    set w [map_groups [only_arc $good A0] A0 {apply {{g} { dict set g timing_sense negative_unate }}}]
    set gates [run_check {::chargesheet::check::arc_points $kit $cell $net $w $config}]
    list [dict get [lindex [dict get $w arcs] 0] timing_sense] [caught $gates "*A0->X timing_sense*"]
} -result {negative_unate value}

# ---- The select arc's two forms on the CI sample's whole paths (a measured
# figure, the reason for the written form; docs/mux2g.md).

test mux2-select-forms {S->X's two forms timed by OpenSTA on the CI sample's muxtree against one simulation: written one group per sense, every path whose arrival the form changes within the path bound (10 %); as one non_unate group, at least one path beyond it (max analysis, the slower input edge's delay on the faster one)} -body {
    set rows [dict get $result select_forms]
    set changed [lmap p $rows {
        expr {[dict get $p sta] ne "" && [dict get $p other] ne "" && abs([dict get $p sta] - [dict get $p other]) > 1e-15 ? $p : [continue]}
    }]
    set lim [dict get [::chargesheet::check::limit path] rel]
    set within [llength [lmap p $changed { expr {abs([dict get $p err]) <= $lim ? $p : [continue]} }]]
    set beyond [llength [lmap p $changed { expr {abs([dict get $p other_err]) > $lim ? $p : [continue]} }]]
    puts [format "select forms at %s: %d paths changed; per sense within %.0f %%: %d; non_unate beyond it: %d (worst %+.2f %%)" \
        [dict get $result corner] [llength $changed] [expr {100 * $lim}] $within $beyond \
        [expr {100 * [tcl::mathfunc::max {*}[lmap p $changed { dict get $p other_err }]]}]]
    list [expr {[llength $changed] > 0}] [expr {$within == [llength $changed]}] [expr {$beyond > 0}]
} -result {1 1 1}

cleanupTests
