# arc_kinds.tcl -- the kinds of timing arc, one table (part of
# chargesheet::cells, sourced by pkgIndex.tcl).
#
# A kind enters through this table and nowhere else: it names how its arcs
# are derived from the description, the Liberty timing_type and sense it is
# written with, the stimulus deck and the measurement that fill its tables,
# its SDF form and the independent check that judges it. The stages ask the
# table (arc_kind), never the kind's name. A role whose proc is not built yet
# is "": a stage that needs it stops with an error naming the kind and role.
#
#   derive    proc (cells::) giving the cell's arcs of this kind
#   stimulus  the deck template of its measurement (decks/templates/)
#   measure   proc filling its tables: kit cell netlist arc slews loads
#             (and TAG, naming its decks, where `refine` names an axis)
#   held      proc measuring its input with the output held ("" for none)
#   sdf       the SDF IOPATH form: 2 (rise fall, OpenSTA's write_sdf) or 6
#             (01 10 0z z1 1z z0, the project's writer)
#   check     proc of the independent check of its written tables
#   receiver  1 when its input's capacitance is measured as a receiver
#             (the replay, the range, the Miller part)
#   refine    the axes its tables are refined on where bilinear
#             interpolation cannot follow the measured curve
#             (measure::refine_axis, measure/refine.tcl: the rule and its
#             constants), in order; none for the standard axes alone. The
#             enable's: a slow pin edge moves the output once the enable
#             device passes its threshold, well before the pin's 50 %
#             (docs/tristate.md, "At ss and ff").

package require Tcl 8.6

namespace eval ::chargesheet::cells {
    variable arc_kinds {
        combinational {
            derive arcs stimulus nldm.sp
            measure ::chargesheet::measure::nldm held ::chargesheet::measure::held
            sdf 2 check ::chargesheet::check::arc_points receiver 1
            refine none
        }
        three_state_enable {
            derive three_state_arcs stimulus three_state.sp
            measure ::chargesheet::measure::three_state held ""
            sdf 6 check ::chargesheet::check::three_state_points receiver 0
            refine slews
        }
        three_state_disable {
            derive three_state_arcs stimulus three_state.sp
            measure ::chargesheet::measure::three_state held ""
            sdf 6 check ::chargesheet::check::three_state_points receiver 0
            refine none
        }
    }
}

# arc_kind kind role -- one role of an arc kind (the table above); an
# unknown kind or role, or a role not built yet, is an error naming both.
proc ::chargesheet::cells::arc_kind {kind role} {
    variable arc_kinds
    if {![dict exists $arc_kinds $kind]} {
        return -code error "arc kind $kind: not one of [join [dict keys $arc_kinds] {, }]"
    }
    if {![dict exists $arc_kinds $kind $role]} {
        return -code error "arc kind $kind: no role $role"
    }
    set v [dict get $arc_kinds $kind $role]
    if {$v eq ""} {
        return -code error "arc kind $kind: its $role is not built yet"
    }
    return $v
}

# all_arcs cell -- the cell's arcs of every kind, each with its
# timing_type: the combinational arcs first (cells::arcs), then each other
# kind's, in the table's order.
proc ::chargesheet::cells::all_arcs {cell} {
    variable arc_kinds
    set out {}
    set done {}
    dict for {kind k} $arc_kinds {
        set derive [dict get $k derive]
        if {$derive in $done} continue
        lappend done $derive
        lappend out {*}[$derive $cell]
    }
    return $out
}

# three_state_arcs cell -- the enable and disable arcs of every three-state
# output: for each input of its three_state condition and each state of the
# other inputs where that input alone decides the output's enable, one
# three_state_enable arc (the input's edge that enables it) and one
# three_state_disable arc (the other edge). Each state names the level the
# output is driven to while enabled. Liberty's convention: the enable is
# positive_unate where a rising input enables, negative_unate where a
# falling one does; the disable the opposite. Result: list of dicts {from to
# timing_type timing_sense edge rise|fall switching {{side S level 0|1} ...}
# held {}}.
proc ::chargesheet::cells::three_state_arcs {cell} {
    set ins [inputs $cell]
    set out {}
    foreach o [outputs $cell] {
        if {![dict exists $cell pins $o three_state]} continue
        set ts [dict get $cell pins $o three_state]
        set func [dict get $cell pins $o function]
        set enables [lmap p $ins { expr {[regexp "\\m$p\\M" $ts] ? $p : [continue]} }]
        foreach p $enables {
            set side [lsearch -all -inline -not -exact $ins $p]
            set by [dict create]
            foreach s [states $side] {
                set z0 [disabled $cell $o [dict merge $s [list $p 0]]]
                set z1 [disabled $cell $o [dict merge $s [list $p 1]]]
                if {$z0 == $z1} continue
                # The value of p that enables, and the level then driven.
                set on [expr {$z0 ? 1 : 0}]
                set level [evaluate $func [dict merge $s [list $p $on]]]
                dict lappend by $on [dict create side $s level $level]
            }
            dict for {on states} $by {
                set rising [expr {$on == 1}]
                lappend out [dict create from $p to $o timing_type three_state_enable \
                    timing_sense [expr {$rising ? "positive_unate" : "negative_unate"}] \
                    edge [expr {$rising ? "rise" : "fall"}] switching $states held {}]
                lappend out [dict create from $p to $o timing_type three_state_disable \
                    timing_sense [expr {$rising ? "negative_unate" : "positive_unate"}] \
                    edge [expr {$rising ? "fall" : "rise"}] switching $states held {}]
            }
        }
    }
    return $out
}
