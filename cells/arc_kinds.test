package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The arc kinds (cells/arc_kinds.tcl): the table's roles, and the arcs of
# every kind derived from a description (no tool runs).

package require chargesheet::cells

# active_low cell -- cs_einvp_1 made active-low (Z floats while TE = 1): a
# made-up variant, for the enable's edge and sense the other way round.
proc active_low {cell} {
    dict set cell pins Z three_state "TE"
    return $cell
}

set einv [::chargesheet::cells::describe cs_einvp_1]

test arc-kinds-1 {cs_einvp_1: A->Z combinational in the enabled state only (held where Z floats, level z), TE->Z one enable (TE rising, positive_unate) and one disable (TE falling, negative_unate), each in both A states with the level Z is driven to} -body {
    lmap a [::chargesheet::cells::all_arcs $einv] {
        list [dict get $a from] [dict get $a timing_type] [dict get $a timing_sense] \
            [expr {[dict exists $a edge] ? [dict get $a edge] : "-"}] [dict get $a switching] [dict get $a held]
    }
} -result {{A combinational negative_unate - {{side {TE 1} sense negative}} {{side {TE 0} level z}}} {TE three_state_enable positive_unate rise {{side {A 0} level 1} {side {A 1} level 0}} {}} {TE three_state_disable negative_unate fall {{side {A 0} level 1} {side {A 1} level 0}} {}}}

test arc-kinds-2 {active-low: the enable on TE falling (negative_unate), the disable on TE rising (positive_unate); A's switching state TE=0} -body {
    lmap a [::chargesheet::cells::all_arcs [active_low $einv]] {
        list [dict get $a timing_type] [dict get $a timing_sense] [expr {[dict exists $a edge] ? [dict get $a edge] : [dict get $a switching]}]
    }
} -result {{combinational negative_unate {{side {TE 0} sense negative}}} {three_state_enable negative_unate fall} {three_state_disable positive_unate rise}}

test arc-kinds-3 {a cell without three_state: every arc combinational, all_arcs = arcs} -body {
    set c [::chargesheet::cells::describe cs_aoi22_1]
    list [expr {[::chargesheet::cells::all_arcs $c] eq [::chargesheet::cells::arcs $c]}] \
        [lsort -unique [lmap a [::chargesheet::cells::all_arcs $c] { dict get $a timing_type }]]
} -result {1 combinational}

test arc-kinds-4 {each kind names its measurement and check; a role not in the table, and an unknown kind, are errors naming them} -body {
    list [::chargesheet::cells::arc_kind combinational measure] [::chargesheet::cells::arc_kind three_state_disable check] \
        [catch {::chargesheet::cells::arc_kind latch measure} m1] $m1 [catch {::chargesheet::cells::arc_kind combinational colour} m2] $m2
} -result {::chargesheet::measure::nldm ::chargesheet::check::three_state_points 1 {arc kind latch: not one of combinational, three_state_enable, three_state_disable} 1 {arc kind combinational: no role colour}}

test arc-kinds-5 {a three_state naming a pin that is not an input, or one that does not parse, is refused naming the pin} -body {
    set bad1 $einv
    dict set bad1 pins Z three_state "!EN"
    set bad2 $einv
    dict set bad2 pins Z three_state "!(TE"
    list [catch {::chargesheet::cells::validate $bad1} m1] $m1 [catch {::chargesheet::cells::validate $bad2} m2] [string match "cell cs_einvp_1 pin Z: three_state \"!(TE\" does not parse*" $m2]
} -result {1 {cell cs_einvp_1 pin Z: three_state "!EN" names EN, not an input pin} 1 1}

test arc-kinds-6 {the refine role: the enable refines its slew axis (measure/refine.tcl), the other kinds keep the standard axes; every kind names none or axes of a table} -body {
    set out {}
    foreach k {combinational three_state_enable three_state_disable} {
        set r [::chargesheet::cells::arc_kind $k refine]
        lappend out $k $r [expr {$r eq "none" || [llength [lmap a $r { expr {$a in {slews loads} ? [continue] : $a} }]] == 0}]
    }
    set out
} -result {combinational none 1 three_state_enable slews 1 three_state_disable none 1}

cleanupTests
