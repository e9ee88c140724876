# chargesheet::check second disable definition -- a three-state disable
# timed by a criterion of its own, independent of the written clamp current
# (part of chargesheet::check, sourced by pkgIndex.tcl; called from
# three_state_points, its decks three_state_job's mode voltage).

package require Tcl 8.6

namespace eval ::chargesheet::check {}

# three_state_voltage kit cell netlist written warc arc edge slews load config
# -- the disable by a second, independent definition: per side state the
# output pulled to VDD/2 through the setting `pull` (30 kOhm, weak against
# a drive-1 output: the driven level stays within a quarter of the swing of
# its rail), no load, the pin's edge at each slew midpoint. The delay ends
# where the output has come `travel` (3/4) of the way from its driven level
# to VDD/2, less the time that takes behind an ideal switch (R C ln 4, C
# the output's written capacitance in its direction): when, held quasi-
# statically against the pull, the driver's current has fallen to 1/4.
# Not the written criterion (the clamp current falling to 10 %), so not
# held to the delay class: class disable_voltage is half the error a
# factor of 2 makes (measured on cs_einvp_1's extracted netlist: 1->Z -2
# to +20 % of the written table at tt and ss, the most at the fastest
# edges, where the RC time is most of it). Its gates: at every slew
# midpoint both definitions release the same edge later (a count: a
# swapped edge); the later edge's written table (at `load`) within class
# disable_voltage of it (a factor of 2); a count of states the edge left
# driven. The earlier edge is held by the clamp check alone: its output
# departs while the pin's device is still weakening (a few ps, negative
# at slow edges).
# Result: list of gates.
proc ::chargesheet::check::three_state_voltage {kit cell netlist written warc arc edge slews load config} {
    set cname [dict get $cell name]
    set from [dict get $warc from]; set to [dict get $warc to]
    set vdd [dict get $kit vdd]
    set tr [setting three_state travel]
    set r [setting three_state pull]
    set what "$cname $from->$to three_state_disable"
    set jobs [three_state_jobs $kit $cell $netlist $warc $arc $edge [lmap s $slews { list $s 0 }] v $config voltage]
    set res [::chargesheet::pool::run $jobs]
    # Per state, table and slew midpoint ("i,0") the release time.
    set bystate [dict create]
    set kept 0
    foreach state [dict get $arc switching] j $jobs {
        set level [dict get $state level]
        set table [expr {$level ? "cell_fall" : "cell_rise"}]
        set ck [expr {$level ? "fall_capacitance" : "rise_capacitance"}]
        if {![dict exists $written pins $to $ck]} { set ck capacitance }
        set cap [dict get $written pins $to $ck]
        set pts [dict get $res [dict get $j name] points]
        set bad 0
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set m [lindex $pts $i]
            if {[dict get $m t_dep] < 0} { set bad 1; continue }
            dict set bystate [dict get $j name] $table "$i,0" \
                [expr {[dict get $m t_dep] - [dict get $m t_in] - $r * $cap * log(1.0 / (1.0 - $tr))}]
        }
        incr kept $bad
    }
    set gates [list [count_gate "$what: states the edge left driven under the second definition's pull\
        ([llength $jobs] states)" $kept 0]]
    # The latest release over the states, as the written group is the worst.
    set rel [worst_state $bystate]
    if {[dict size $rel] < 2} {
        lappend gates [count_gate "$what: edges the second definition released (both 0->Z and 1->Z)" [dict size $rel] 2]
        return $gates
    }
    # The written tables at the same points.
    set lib [dict create]
    set lacks [lmap t {cell_rise cell_fall} { expr {[dict exists $warc $t] ? [continue] : $t} }]
    if {[llength $lacks]} {
        lappend gates [count_gate "$what: tables the second definition needs that the group lacks\
            ([join $lacks {, }])" [llength $lacks] 0]
        return $gates
    }
    foreach table {cell_rise cell_fall} {
        for {set i 0} {$i < [llength $slews]} {incr i} {
            dict set lib $table "$i,0" [::chargesheet::fit::bilinear [dict get $warc slews] [dict get $warc loads] \
                [dict get $warc $table] [lindex $slews $i] $load]
        }
    }
    set order [disable_order $rel $lib]
    lappend gates [count_gate "$what: slew midpoints where the written tables release the other edge\
        later than the second definition ([llength $slews] midpoints)" [dict get $order disagree] 0]
    set t [dict get $order later]
    set sim [dict create $t [dict get $rel $t]]
    set g [table_gates $cname [dict replace $warc to "$to three_state_disable"] $sim $slews [list $load] \
        "bilinear table vs the second definition (pull [format %g $r] Ohm to VDD/2, [format %g $tr] of the way,\
        less its RC time; the later edge; worst of %d midpoints, worst of [llength $jobs] states each)" disable_voltage]
    lappend gates {*}[dict get $g gates]
    return $gates
}

# disable_order release written -- which edge the two disable definitions
# release later: release (the second definition) and written (the tables
# at the same points), each table (cell_rise 0->Z, cell_fall 1->Z) -> point
# -> s. Result: dict {disagree N later TABLE}: the points where the two
# order the edges differently (or either ties them), and the edge the
# second definition releases later over all its points (the sum of
# cell_fall - cell_rise).
proc ::chargesheet::check::disable_order {release written} {
    set disagree 0
    set sum 0.0
    dict for {ij vr} [dict get $release cell_rise] {
        if {![dict exists $release cell_fall $ij]} continue
        set vd [expr {[dict get $release cell_fall $ij] - $vr}]
        set wd [expr {[dict get $written cell_fall $ij] - [dict get $written cell_rise $ij]}]
        if {$vd * $wd <= 0} { incr disagree }
        set sum [expr {$sum + $vd}]
    }
    return [dict create disagree $disagree later [expr {$sum > 0 ? "cell_fall" : "cell_rise"}]]
}
