# Planted faults on cs_einvp_1's enable and disable groups, each on a copy
# of the written cell, each caught by a value outside its tolerance on its
# own arc by the independent decks (check/three_state.tcl), never by a
# simulator error: the enable and disable groups swapped, the enable's
# cell_rise and cell_fall swapped, a disable table x2, the TE->Z senses
# flipped. The checks rerun the main job's decks where the fault leaves
# them alike (the pool's cache serves them).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

# The CI sample's corner that holds the tri-state inverter.
set result [::chargesheet::flow::sample_result -holding cs_einvp_1]
set cell [::chargesheet::cells::describe cs_einvp_1]
set net [dict get $result cells cs_einvp_1 netlist]
set mkit [::chargesheet::flow::with_waveform [::chargesheet::kit::load -corner [dict get $result corner]] \
    [dict get $result waveform]]
set libtext [::chargesheet::flow::char_liberty $mkit [list [dict get $result cells cs_einvp_1 char]] faults_tristate]
set library [::chargesheet::write::read_liberty $libtext]
set config [dict get $library char_config]
set kit [::chargesheet::check::kit_of_written [dict get $library header] -written $library]
set good [::chargesheet::flow::written_cell $library cs_einvp_1]

# caught gates pattern -- "value" if some gate whose name matches fails by
# value (|err| > bound), else a description of what happened.
proc caught {gates pattern} {
    if {[lindex $gates 0] eq "error"} { return "the check stopped: [lindex $gates 1]" }
    set hits [lsearch -all -inline -glob [lmap g $gates { dict get $g name }] $pattern]
    if {![llength $hits]} { return "no gate matches $pattern" }
    foreach g $gates {
        if {![string match $pattern [dict get $g name]]} continue
        if {![dict get $g pass] && abs([dict get $g err]) > [dict get $g bound]} { return value }
    }
    return "all [llength $hits] gates matching $pattern pass"
}

# run_check w -- the three-state check's gates on written cell w; an error
# (a simulator failure) is reported as such, so a fault caught that way
# fails the test.
proc run_check {w} {
    global kit cell net config
    if {[catch {::chargesheet::check::three_state_points $kit $cell $net $w $config} r]} { return [list error $r] }
    return [dict get $r gates]
}

# with_groups w script -- w with each enable/disable group passed through
# script (a command prefix taking and returning the group).
proc with_groups {w script} {
    dict set w arcs [lmap a [dict get $w arcs] {
        expr {[dict get $a timing_type] in {three_state_enable three_state_disable} ? [{*}$script $a] : $a}
    }]
    return $w
}

test fault-tristate-unfaulted {the written enable and disable groups pass the checks the faults below fail} -body {
    set g [run_check $good]
    list [caught $g "*three_state_enable cell_*"] [caught $g "*three_state_disable cell_*"] [caught $g "*timing_sense*"]
} -match glob -result {{all * pass} {all * pass} {all * pass}}

test fault-tristate-kinds-swapped {the enable and disable groups swapped (each group's tables under the other's timing_type and sense): caught on value} -body {
    set w [with_groups $good {apply {{a} {
        dict set a timing_type [expr {[dict get $a timing_type] eq "three_state_enable" ? "three_state_disable" : "three_state_enable"}]
        dict set a timing_sense [expr {[dict get $a timing_sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]
        set a
    }}}]
    set g [run_check $w]
    list [caught $g "*three_state_enable cell_*"] [caught $g "*three_state_disable cell_*"]
} -result {value value}

test fault-tristate-enable-rise-fall {the enable's cell_rise and cell_fall swapped: caught on value} -body {
    set w [with_groups $good {apply {{a} {
        if {[dict get $a timing_type] eq "three_state_enable"} {
            set r [dict get $a cell_rise]
            dict set a cell_rise [dict get $a cell_fall]
            dict set a cell_fall $r
        }
        set a
    }}}]
    set g [run_check $w]
    list [caught $g "*three_state_enable cell_rise*"] [caught $g "*three_state_enable cell_fall*"]
} -result {value value}

test fault-tristate-disable-x2 {a disable table doubled: caught on value} -body {
    set w [with_groups $good {apply {{a} {
        if {[dict get $a timing_type] eq "three_state_disable"} {
            dict set a cell_fall [lmap row [dict get $a cell_fall] { lmap v $row { expr {2 * $v} } }]
        }
        set a
    }}}]
    caught [run_check $w] "*three_state_disable cell_fall*"
} -result value

test fault-tristate-disable-x2-second {a disable table doubled: the second, independent definition alone catches it on value (check/three_state.tcl three_state_voltage)} -body {
    set w [with_groups $good {apply {{a} {
        if {[dict get $a timing_type] eq "three_state_disable"} {
            dict set a cell_fall [lmap row [dict get $a cell_fall] { lmap v $row { expr {2 * $v} } }]
        }
        set a
    }}}]
    set g [run_check $w]
    list [caught $g "*three_state_disable cell_fall: bilinear table vs the second definition*"] \
        [caught [run_check $good] "*three_state_disable*second definition*"]
} -match glob -result {value {all * pass}}

test fault-tristate-disable-rise-fall {the disable's cell_rise (0->Z) and cell_fall (1->Z) swapped: the second definition releases the other edge later (a count, on value), and the clamp check misses both tables} -body {
    set w [with_groups $good {apply {{a} {
        if {[dict get $a timing_type] eq "three_state_disable"} {
            set r [dict get $a cell_rise]
            dict set a cell_rise [dict get $a cell_fall]
            dict set a cell_fall $r
        }
        set a
    }}}]
    set g [run_check $w]
    list [caught $g "*three_state_disable: slew midpoints where the written tables release the other edge*"] \
        [caught $g "*three_state_disable cell_rise: bilinear table vs independent deck*"] \
        [caught $g "*three_state_disable cell_fall: bilinear table vs independent deck*"]
} -result {value value value}

test fault-tristate-disable-garbled {the written disable group without its cell_rise table: caught by count gates naming it (the clamp check and the second definition), never a pass, never a simulator error} -body {
    set w [with_groups $good {apply {{a} {
        if {[dict get $a timing_type] eq "three_state_disable"} { set a [dict remove $a cell_rise] }
        set a
    }}}]
    set g [run_check $w]
    list [caught $g "*three_state_disable: tables measured on the written edge that the group lacks (cell_rise)"] \
        [caught $g "*three_state_disable: tables the second definition needs that the group lacks (cell_rise)"]
} -result {value value}

test fault-tristate-output-cap {Z's own capacitance (what the bus's other drivers see) x2 on its rise value, or its single value written as the smaller edge's halved: each caught on value by the AC check of the disabled output; unfaulted, all pass} -body {
    set x2 $good
    dict set x2 pins Z rise_capacitance [expr {2 * [dict get $good pins Z rise_capacitance]}]
    set half $good
    dict set half pins Z capacitance [expr {0.5 * min([dict get $good pins Z rise_capacitance], [dict get $good pins Z fall_capacitance])}]
    list [caught [run_check $good] "*Z*output capacitance: written*"] \
        [caught [run_check $x2] "*Z rise output capacitance: written*"] \
        [caught [run_check $half] "*Z output capacitance: written capacitance*"]
} -match glob -result {{all * pass} value value}

test fault-tristate-output-cap-garbled {Z's fall_capacitance missing: a count gate naming it fails, never a pass or an error} -body {
    set w $good
    dict set w pins Z [dict remove [dict get $good pins Z] fall_capacitance]
    caught [run_check $w] "*Z fall output capacitance: *: no fall_capacitance written"
} -result value

test fault-tristate-sense-flipped {TE->Z's senses flipped (the enable negative_unate, the disable positive_unate): the written edge enables and disables nothing; caught on value} -body {
    set w [with_groups $good {apply {{a} {
        dict set a timing_sense [expr {[dict get $a timing_sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]
        set a
    }}}]
    set g [run_check $w]
    list [caught $g "*three_state_enable timing_sense*"] [caught $g "*three_state_disable timing_sense*"]
} -result {value value}

cleanupTests
