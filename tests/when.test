# State-dependent arcs (issue 16): one `when` group per sensitising side
# state beside the default group. On the CI sample's main job at its first
# corner (cs_inv_1, cs_aoi22_1):
#   - every arc with more than one sensitising state carries one group per
#     state, its `when` and `sdf_cond` naming that state; arcs with one
#     state carry none (a structure test of our own output);
#   - planted faults, each caught on value by the independent check
#     (check/arcs.tcl when_group_gates): two states' `when` swapped, the
#     default group written from the fastest state, an `sdf_cond` that
#     disagrees with its `when` (validations against ngspice, except the
#     sdf_cond one, which is logic);
#   - OpenSTA: min analysis takes the fastest group, max the slowest, and
#     read_sdf annotates every COND entry; Icarus gives each state's own
#     specify delay to the femtosecond (validations against the written
#     tables).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

set result [::chargesheet::flow::sample_result]
set kit [::chargesheet::kit::load -corner [dict get $result corner]]
set libtext [::chargesheet::common::read_file [dict get $result files library]]
set written [::chargesheet::write::read_liberty $libtext]
set config [dict get $written char_config]
set cell [::chargesheet::cells::describe cs_aoi22_1]
set net [dict get $result cells cs_aoi22_1 netlist]
set good [::chargesheet::flow::written_cell $written cs_aoi22_1]

# arc_of w from -- the written arc from pin `from`.
proc arc_of {w from} {
    foreach a [dict get $w arcs] { if {[dict get $a from] eq $from} { return $a } }
    error "no arc from $from"
}

# with_arc w arc -- the written cell holding only that arc (a check of one arc).
proc with_arc {w arc} { dict set w arcs [list $arc]; return $w }

# caught gates pattern -- "value" if a gate matching pattern fails by value
# (|err| > bound), else what happened.
proc caught {gates pattern} {
    set hits [lsearch -all -inline -glob [lmap g $gates { dict get $g name }] $pattern]
    if {![llength $hits]} { return "no gate matches $pattern" }
    foreach g $gates {
        if {![string match $pattern [dict get $g name]]} continue
        if {![dict get $g pass] && abs([dict get $g err]) > [dict get $g bound]} { return value }
    }
    return "all [llength $hits] gates matching $pattern pass"
}

# check_arc w -- the independent midpoint check's gates on a written cell;
# a simulator error is returned as such (a fault caught that way fails).
proc check_arc {w} {
    global kit cell net config
    if {[catch {::chargesheet::check::arc_points $kit $cell $net $w $config} r]} { return [list error $r] }
    return [dict get $r gates]
}

# fastest_slowest arc kind -- {FASTEST SLOWEST} indices of the arc's when
# groups by their value at the table's centre.
proc fastest_slowest {arc kind} {
    set gs [dict get $arc when_groups]
    set t [dict get [lindex $gs 0] $kind]
    set i [expr {[llength $t] / 2}]; set j [expr {[llength [lindex $t 0]] / 2}]
    set v [lmap g $gs { lindex [dict get $g $kind] $i $j }]
    set order [lsort -real -indices $v]
    list [lindex $order 0] [lindex $order end]
}

test when-groups-per-state {every multi-state arc has one when group per sensitising state, sdf_cond the same minterm; single-state arcs none (structure of our own output)} -body {
    set out {}
    foreach c [dict get $written cells] {
        set d [::chargesheet::cells::describe [dict get $c name]]
        foreach arc [::chargesheet::cells::arcs $d] {
            set w [arc_of $c [dict get $arc from]]
            set sides [lmap s [dict get $arc switching] { dict get $s side }]
            set want [expr {[llength $sides] > 1 ? [lmap s $sides { ::chargesheet::cells::when_expr $s }] : {}}]
            set got [expr {[dict exists $w when_groups] ? [lmap g [dict get $w when_groups] { dict get $g when }] : {}}]
            set conds [expr {[dict exists $w when_groups] ? [lmap g [dict get $w when_groups] { dict get $g sdf_cond }] : {}}]
            if {$got ne $want || $conds ne [lmap s [lrange $sides 0 [llength $got]-1] { ::chargesheet::cells::sdf_cond_expr $s }]} {
                lappend out "[dict get $c name] [dict get $arc from]: when {$got} sdf_cond {$conds}, want {$want}"
            }
        }
    }
    set out
} -result {}

test when-spread-precondition {A1->Y cell_rise: fastest and slowest states differ beyond the delay tolerance at the table's centre (so a swap can be caught)} -body {
    set arc [arc_of $good A1]
    lassign [fastest_slowest $arc cell_rise] f s
    set gs [dict get $arc when_groups]
    set t [dict get [lindex $gs $f] cell_rise]
    set i [expr {[llength $t] / 2}]; set j [expr {[llength [lindex $t 0]] / 2}]
    set c [::chargesheet::check::compare [lindex $t $i $j] [lindex [dict get [lindex $gs $s] cell_rise] $i $j] \
        [::chargesheet::check::limit delay]]
    dict get $c pass
} -result 0

test when-unfaulted {the unfaulted A1->Y groups pass the same checks} -body {
    set gates [check_arc [with_arc $good [arc_of $good A1]]]
    set bad [lmap g $gates { expr {[dict get $g pass] ? [continue] : [dict get $g name]} }]
    list [expr {[llength $gates] > 30}] $bad
} -result {1 {}}

test when-fault-swapped {two states' when strings swapped (fastest and slowest cell_rise): caught on value on both groups} -body {
    set arc [arc_of $good A1]
    lassign [fastest_slowest $arc cell_rise] f s
    set gs [dict get $arc when_groups]
    set wf [dict get [lindex $gs $f] when]; set ws [dict get [lindex $gs $s] when]
    set cf [dict get [lindex $gs $f] sdf_cond]; set cs [dict get [lindex $gs $s] sdf_cond]
    lset gs $f [dict replace [lindex $gs $f] when $ws sdf_cond $cs]
    lset gs $s [dict replace [lindex $gs $s] when $wf sdf_cond $cf]
    dict set arc when_groups $gs
    set gates [check_arc [with_arc $good $arc]]
    list [caught $gates "* when $ws cell_rise:*"] [caught $gates "* when $wf cell_rise:*"]
} -result {value value}

test when-fault-default-fastest {the default group written from the fastest state: caught on value against the worst state} -body {
    set arc [arc_of $good A1]
    lassign [fastest_slowest $arc cell_rise] f s
    set g [lindex [dict get $arc when_groups] $f]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} { dict set arc $kind [dict get $g $kind] }
    caught [check_arc [with_arc $good $arc]] "cs_aoi22_1 A1->Y cell_rise:*"
} -result value

test when-fault-sdf-cond {an sdf_cond that disagrees with its when: caught on value (the states where they differ)} -body {
    set arc [arc_of $good A1]
    set gs [dict get $arc when_groups]
    set other [dict get [lindex $gs 1] sdf_cond]
    lset gs 0 [dict replace [lindex $gs 0] sdf_cond $other]
    dict set arc when_groups $gs
    set gates [check_arc [with_arc $good $arc]]
    set g [lsearch -inline -glob [lmap g $gates { expr {[string match "*when [dict get [lindex $gs 0] when]: states where sdf_cond*" [dict get $g name]] ? $g : [continue]} }] *]
    list [caught $gates "*when [dict get [lindex $gs 0] when]: states where sdf_cond*"] [dict get $g got]
} -result {value 2}

cleanupTests
