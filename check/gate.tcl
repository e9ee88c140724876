# chargesheet::check gates -- every tolerance check goes through here.
#
# A gate compares a figure with its reference under a limit class of
# spec/brief.tcl: pass when |got - want| <= max(rel * |want|, abs). A class
# may be widened only in check/widen.tcl, with a measured reason, by at most
# the brief's widen_max; tests/spec.test holds the classes in use against
# the brief.

package require Tcl 8.6
package require chargesheet::common
package provide chargesheet::check 0.1

namespace eval ::chargesheet::check {
    # Widened classes: class -> {factor F reason "..."}; empty: none widened.
    variable widened [source [file join [file dirname [info script]] widen.tcl]]
}

# spec -- the brief's limits and settings (spec/brief.tcl): common::spec,
# which reads the file once.
proc ::chargesheet::check::spec {} {
    return [::chargesheet::common::spec]
}

# limit class -- the limit in use for a class: dict {rel R abs A factor F}.
# An unknown class, or a widening beyond widen_max or without a reason, is
# an error naming the class.
proc ::chargesheet::check::limit {class} {
    variable widened
    set limits [dict get [spec] limits]
    if {![dict exists $limits $class]} {
        return -code error "gate class $class: not in spec/brief.tcl (known: [dict keys $limits])"
    }
    set l [dict get $limits $class]
    set f 1.0
    if {[dict exists $widened $class]} {
        set w [dict get $widened $class]
        set f [dict get $w factor]
        if {$f > [dict get [spec] widen_max] || [string trim [dict get $w reason]] eq ""} {
            return -code error "gate class $class: widened by $f (max [dict get [spec] widen_max], reason required)"
        }
    }
    return [dict create rel [expr {[dict get $l rel] * $f}] abs [expr {[dict get $l abs] * $f}] factor $f]
}

# compare got want limit -- the comparator: dict {got want err rel_err
# bound pass}. limit is a dict {rel abs}.
proc ::chargesheet::check::compare {got want limit} {
    set err [expr {double($got) - $want}]
    set bound [expr {max([dict get $limit rel] * abs($want), [dict get $limit abs])}]
    set rel [expr {$want != 0 ? $err / abs($want) : ($err == 0 ? 0.0 : Inf)}]
    return [dict create got $got want $want err $err rel_err $rel bound $bound \
        pass [expr {abs($err) <= $bound}]]
}

# gate name class got want ?note? -- compare under a class and record the
# result (see gates). Result: the compare dict plus name, class, note (a
# main job adds corner: tag_gates).
proc ::chargesheet::check::gate {name class got want {note ""}} {
    variable log
    set r [compare $got $want [limit $class]]
    dict set r name $name
    dict set r class $class
    dict set r note $note
    record $r
    return $r
}

# median_gate name class errors -- the median of relative errors (signed
# fractions) must lie within the class's rel bound on either side.
proc ::chargesheet::check::median_gate {name class errors {note ""}} {
    package require chargesheet::fit
    set m [::chargesheet::fit::median $errors]
    set l [limit $class]
    set r [dict create got $m want 0.0 err $m rel_err $m bound [dict get $l rel] \
        pass [expr {abs($m) <= [dict get $l rel]}] name $name class $class \
        note "median of [llength $errors] errors. $note"]
    record $r
    return $r
}

# count_gate name got want ?note? -- an exact count (DRC errors, tool
# warnings, unannotated arcs): pass when got == want.
proc ::chargesheet::check::count_gate {name got want {note ""}} {
    variable log
    set r [dict create got $got want $want err [expr {$got - $want}] rel_err 0 \
        bound 0 pass [expr {$got == $want}] name $name class count note $note]
    record $r
    return $r
}

# record r -- append a gate to the log, tagged with the coroutine that
# recorded it (see order_gates).
proc ::chargesheet::check::record {r} {
    variable log
    variable tags
    lappend log $r
    lappend tags [info coroutine]
}

# gates ?-clear? -- the gates recorded so far, in order.
proc ::chargesheet::check::gates {args} {
    variable log
    variable tags
    if {![info exists log]} { set log {} ; set tags {} }
    set out $log
    if {"-clear" in $args} { set log {} ; set tags {} }
    return $out
}

# gates_drop from -- forget the gates recorded from index `from` on (a run
# that leaves models out writes and checks again: only the last pass's
# gates stand). Result: the dropped gates.
proc ::chargesheet::check::gates_drop {from} {
    variable log
    variable tags
    set out [lrange $log $from end]
    set log [lrange $log 0 $from-1]
    set tags [lrange $tags 0 $from-1]
    return $out
}

# order_gates from -- put the gates recorded since index `from` by scripts
# run side by side (pool::together, whose coroutines end in .N, N the
# script's place) in the order of the scripts: the order they were recorded
# in follows the jobs' timing, this one does not.
proc ::chargesheet::check::order_gates {from} {
    variable log
    variable tags
    set items {}
    foreach r [lrange $log $from end] t [lrange $tags $from end] {
        set k [expr {[regexp {\.(\d+)$} $t -> n] ? $n : -1}]
        lappend items [list $k $r $t]
    }
    set items [lsort -integer -index 0 $items]
    set log [concat [lrange $log 0 $from-1] [lmap i $items { lindex $i 1 }]]
    set tags [concat [lrange $tags 0 $from-1] [lmap i $items { lindex $i 2 }]]
    return
}

# gate_label g -- a gate's name as shown and as UNMET.md's patterns match
# it: "CORNER: NAME" ("tt: cs_inv_1 A->Y cell_rise: ...") when the gate
# carries its corner (tag_gates), its name alone when it does not (a gate
# made outside a main job, as in unit tests).
proc ::chargesheet::check::gate_label {g} {
    if {[dict exists $g corner] && [dict get $g corner] ne ""} {
        return "[dict get $g corner]: [dict get $g name]"
    }
    return [dict get $g name]
}

# tag_gates gates corner -- the gates, each with `corner` set to corner
# (the short name of the corner they were measured at).
proc ::chargesheet::check::tag_gates {gates corner} {
    return [lmap g $gates { dict set g corner $corner }]
}

# range_nearest lo hi x -- the point of the written range [lo, hi] nearest
# to x (x itself when inside). A range gate compares it, as got, with x, as
# want: a value inside the range scores 0, one outside by its distance.
proc ::chargesheet::check::range_nearest {lo hi x} {
    return [expr {$x < $lo ? $lo : ($x > $hi ? $hi : $x)}]
}
