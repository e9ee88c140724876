# chargesheet::check presence -- every table a library writes has the gate
# of its independent midpoint check among a run's gates (part of
# chargesheet::check, sourced by pkgIndex.tcl; tests/spine.test holds the CI
# sample's runs to it). A check whose loop silently runs no point records no
# table gate at all, and every gate it did record passes: only a count of
# what is missing against what was written sees that.

package require Tcl 8.6
package require chargesheet::write

namespace eval ::chargesheet::check {}

# midpoint_presence written names -- the written tables that no midpoint
# gate names. written: a library as write::read_liberty gives it (its
# cells' arcs, when groups folded in); names: the run's gate names. Each
# timing group's every table but a scalar one (a disable's transitions: no
# axes, no midpoints) wants a gate whose name begins with
#   combinational       "CELL FROM->TO TABLE: " or, a group of an arc
#                       written one per sense, "CELL FROM->TO SENSE TABLE: "
#   its when groups     "CELL FROM->TO when WHEN TABLE: "
#   three_state_enable  "CELL FROM->TO three_state_enable TABLE: "
#   three_state_disable "CELL FROM->TO three_state_disable TABLE: "
# followed by "bilinear table vs independent deck" (check::table_gates'
# names in arc_points, when_group_gates and three_state_points; the
# disable's second definition is a gate of its own, not this one).
# Result: dict {tables N missing {"CELL FROM->TO ... TABLE" ...}}, N the
# tables looked for. A timing_type no check names is an error naming the
# group: its tables could not be looked for.
proc ::chargesheet::check::midpoint_presence {written names} {
    set tables 0
    set missing {}
    foreach cell [dict get $written cells] {
        set cname [dict get $cell name]
        foreach arc [dict get $cell arcs] {
            set kind [dict get $arc timing_type]
            set base "$cname [dict get $arc from]->[dict get $arc to]"
            switch -- $kind {
                combinational {
                    set prefixes [list $base]
                    if {[dict exists $arc timing_sense]} { lappend prefixes "$base [dict get $arc timing_sense]" }
                    set groups [list [list $arc $prefixes]]
                }
                three_state_enable - three_state_disable {
                    set groups [list [list $arc [list "$base $kind"]]]
                }
                default {
                    return -code error "check::midpoint_presence: $base timing_type $kind: no check names its gates"
                }
            }
            if {[dict exists $arc when_groups]} {
                foreach g [dict get $arc when_groups] {
                    lappend groups [list $g [list "$base when [dict get $g when]"]]
                }
            }
            foreach pair $groups {
                lassign $pair group prefixes
                foreach table [lsort [dict keys [table_kinds_of $group]]] {
                    if {[string is double -strict [dict get $group $table]]} continue
                    incr tables
                    if {![named_any $names [lmap p $prefixes {
                            string cat $p " " $table ": bilinear table vs independent deck" }]]} {
                        lappend missing "[lindex $prefixes 0] $table"
                    }
                }
            }
        }
    }
    return [dict create tables $tables missing $missing]
}

# table_kinds_of group -- the group's tables (the writer's table kinds).
proc ::chargesheet::check::table_kinds_of {group} {
    set kinds $::chargesheet::write::table_kinds
    dict filter $group script {k v} { dict exists $kinds $k }
}

# named_any names prefixes -- 1 if some name begins with one of the
# prefixes (compared as text: a when may hold glob characters).
proc ::chargesheet::check::named_any {names prefixes} {
    foreach n $names {
        foreach p $prefixes {
            if {[string equal -length [string length $p] $p $n]} { return 1 }
        }
    }
    return 0
}

# presence_gates written names -- one count gate per written cell: its
# tables that no midpoint gate names, want 0 (the run's own presence
# check: flow::checks records it after the cell's checks). Result: the
# gates.
proc ::chargesheet::check::presence_gates {written names} {
    set gates {}
    foreach cell [dict get $written cells] {
        set one [dict create cells [list $cell]]
        set p [midpoint_presence $one $names]
        set missing [dict get $p missing]
        lappend gates [count_gate "[dict get $cell name] presence: written tables without their midpoint gate ([dict get $p tables] tables)" \
            [llength $missing] 0 [expr {[llength $missing] ? "missing: [join $missing {; }]" : ""}]]
    }
    return $gates
}
