# chargesheet::check calibration -- the project's tables of a calibration
# cell against the kit's shipped tables (the brief: "median error at most
# 10% (extracted netlists) or 25% (plain) against the kit's shipped timing
# tables"). Pure: the written cell as read back (write::read_liberty) and
# the kit's timing groups (kit::cell_timings) in, per-point errors, medians
# and gates out; no simulation.
#
#   kit_errors          per-point signed errors, the denominator floored
#   kit_median          median, count and the worst point of a list of errors
#   calibration_pairs   each kit timing group with the written group it is compared with
#   calibration_compare every kit table point beside the written table's value
#   calibration_gates   the median gates: per table kind and pooled
#
# The error of a point is (project - kit) / max(|kit|, floor): floor is the
# brief's absolute figure for a delay (spec/brief.tcl `calibration floor`,
# 2 ps), so that a kit entry near zero or negative (the kit's disable
# delays at slow edges) is judged against 2 ps instead of its own size,
# where a relative error means nothing. Stated once, here and in the spec.

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::check {}

# calibration_spec -- spec/brief.tcl `calibration`: dict {cells L netlists L
# corners L floor F classes {KIND CLASS ...}}.
proc ::chargesheet::check::calibration_spec {} {
    set c [dict get [spec] calibration]
    ::chargesheet::common::require_keys "spec calibration" $c {cells netlists corners floor classes}
    return $c
}

# kit_errors ours kit floor -- the signed error of each point, (o - k) /
# max(|k|, floor), two lists of equal length (numbers). An error names
# the first point that is not a number, or lists of unequal length.
proc ::chargesheet::check::kit_errors {ours kit floor} {
    if {[llength $ours] != [llength $kit]} {
        return -code error "kit_errors: [llength $ours] values of the project against [llength $kit] of the kit"
    }
    if {![string is double -strict $floor] || $floor <= 0} {
        return -code error "kit_errors: floor $floor is not a number > 0"
    }
    set out {}
    set i 0
    foreach o $ours k $kit {
        if {![string is double -strict $o] || ![string is double -strict $k]} {
            return -code error "kit_errors: point $i: \"$o\" against \"$k\" is not a pair of numbers"
        }
        lappend out [expr {($o - $k) / max(abs($k), $floor)}]
        incr i
    }
    return $out
}

# kit_median errors -- dict {median M n N worst W worst_index I}: the
# median of the signed errors (fit::median: the mean of the middle two of
# an even count) and the point of the largest magnitude (the first of
# equals). No error is no median: an error.
proc ::chargesheet::check::kit_median {errors} {
    package require chargesheet::fit
    if {![llength $errors]} { return -code error "kit_median: no point compared" }
    set wi 0
    for {set i 1} {$i < [llength $errors]} {incr i} {
        if {abs([lindex $errors $i]) > abs([lindex $errors $wi])} { set wi $i }
    }
    return [dict create median [::chargesheet::fit::median $errors] n [llength $errors] \
        worst [lindex $errors $wi] worst_index $wi]
}

# table_kind timing_type table -- the kind a table is counted under: its
# own name for a combinational arc (cell_rise ...), the arc's timing_type
# for a three-state one (the brief keeps enable and disable apart).
proc ::chargesheet::check::table_kind {timing_type table} {
    return [expr {$timing_type eq "combinational" ? $table : $timing_type}]
}

# calibration_pairs cell kit_timings -- each kit timing group (kit::
# cell_timings) with the written group it is compared with: the written
# arc of the same pins and timing_type (of one written per sense, the
# group of the kit group's sense); where the written arc holds `when`
# groups of the kit group's sense and its own sense differs (a non_unate
# arc the kit writes as two unate groups), the largest of those when
# groups, else the arc's own group. Result: list of dicts {from to
# timing_type sense group TEXT kit {TABLE ...} ours {TABLE {slews loads
# values}}}. A kit group no written arc matches is an error naming it:
# nothing compared is no pass.
proc ::chargesheet::check::calibration_pairs {cell kit_timings} {
    set name [dict get $cell name]
    set out {}
    foreach t $kit_timings {
        lassign [list [dict get $t from] [dict get $t to] [dict get $t timing_type] [dict get $t timing_sense]] from to type sense
        # Of an arc written as one group per sense, the group of the kit's.
        set arc ""
        foreach a [dict get $cell arcs] {
            if {[dict get $a from] eq $from && [dict get $a to] eq $to && [dict get $a timing_type] eq $type
                    && ($arc eq "" || [dict get $a timing_sense] eq $sense)} { set arc $a }
        }
        if {$arc eq ""} {
            return -code error "calibration $name: the kit's $from->$to $type group has no written arc"
        }
        set label default
        set groups [list $arc]
        if {[dict get $arc timing_sense] ne $sense && [dict exists $arc when_groups]} {
            set groups [lmap w [dict get $arc when_groups] {
                expr {[dict get $w timing_sense] eq $sense ? $w : [continue]}
            }]
            if {![llength $groups]} {
                return -code error "calibration $name: the kit's $from->$to $sense group has no written when group of that sense"
            }
            set label "when [join [lmap w $groups { dict get $w when }] { | }]"
        }
        set ours [dict create]
        dict for {table kt} [dict get $t tables] {
            if {[dict exists $kt scalar]} continue
            set tabs [lmap g $groups {
                if {![dict exists $g $table]} {
                    return -code error "calibration $name: the kit's $from->$to $type $table has no written table"
                }
                dict get $g $table
            }]
            set rows [pointwise_largest $tabs]
            dict set ours $table [dict create slews [dict get $arc slews] loads [dict get $arc loads] values $rows]
        }
        lappend out [dict create from $from to $to timing_type $type sense $sense group $label \
            kit [dict get $t tables] ours $ours]
    }
    return $out
}

# pointwise_largest tables -- the tables (each rows of numbers, one shape)
# as one, each point the largest of the tables' (the worst of the when
# groups a kit group is compared with). The check package computes it
# itself: it shares nothing with the measuring code it checks.
proc ::chargesheet::check::pointwise_largest {tables} {
    set out [lindex $tables 0]
    foreach t [lrange $tables 1 end] {
        set out [lmap ro $out rt $t { lmap a $ro b $rt { expr {max($a, $b)} } }]
    }
    return $out
}

# axis_position axis x what -- the index of x on an axis (relative
# tolerance 1e-4: the written Liberty rounds its indices, and neighbours
# lie at least 1.2x apart), or an error naming `what` and x: the written tables are
# taken on a superset of the kit's points (calib axes), so every kit
# point is one of theirs.
proc ::chargesheet::check::axis_position {axis x what} {
    set i 0
    foreach a $axis {
        if {abs($a - $x) <= 1e-4 * max(abs($a), abs($x))} { return $i }
        incr i
    }
    return -code error "calibration $what: the kit's point [format %.6g $x] is not on the written axis"
}

# calibration_compare cell kit_timings floor ?shifts? -- every point of
# every kit table (scalar ones aside: recorded in skipped) beside the
# written table's value at the same slew and load (calibration_pairs); a
# load of output O is the kit's index plus shifts O (dict, default 0: the
# two indices of a three-state output differ by the two pin capacitances
# they hold, flow::calibration_axes). Result: dict {rows {{from to
# timing_type sense group table kind points {{slew load kit ours err}
# ...}} ...} skipped {TEXT ...}}.
proc ::chargesheet::check::calibration_compare {cell kit_timings floor {shifts {}}} {
    set name [dict get $cell name]
    set rows {}
    set skipped {}
    foreach p [calibration_pairs $cell $kit_timings] {
        dict for {table kt} [dict get $p kit] {
            set what "$name [dict get $p from]->[dict get $p to] [dict get $p timing_type] $table"
            if {[dict exists $kt scalar]} {
                lappend skipped "$what: the kit's is a scalar [dict get $kt scalar]"
                continue
            }
            set o [dict get $p ours $table]
            set shift [expr {[dict exists $shifts [dict get $p to]] ? [dict get $shifts [dict get $p to]] : 0.0}]
            set pts {}
            set ks {}
            set os {}
            foreach s [dict get $kt slews] row [dict get $kt values] {
                set i [axis_position [dict get $o slews] $s "$what slew"]
                foreach l [dict get $kt loads] v $row {
                    set j [axis_position [dict get $o loads] [expr {$l + $shift}] "$what load"]
                    lappend ks $v
                    lappend os [lindex [dict get $o values] $i $j]
                    lappend pts [list $s $l $v [lindex [dict get $o values] $i $j]]
                }
            }
            set errs [kit_errors $os $ks $floor]
            set pts [lmap pt $pts e $errs { linsert $pt end $e }]
            lappend rows [dict merge [dict remove $p kit ours] [dict create table $table \
                kind [table_kind [dict get $p timing_type] $table] points $pts]]
        }
    }
    return [dict create rows $rows skipped $skipped]
}

# calibration_kinds rows -- the errors of compared rows by table kind, in
# the order the kinds first appear: dict KIND -> {e ...}.
proc ::chargesheet::check::calibration_kinds {rows} {
    set out [dict create]
    foreach r $rows {
        foreach pt [dict get $r points] { dict lappend out [dict get $r kind] [lindex $pt 4] }
    }
    return $out
}

# calibration_gates name netlist_kind compare -- the median gates of one
# calibration cell under one netlist kind (class: spec calibration
# `classes`, the brief's 10 % extracted and 25 % plain): one per table
# kind, then all points pooled. Gate names: "NAME median KIND: project vs
# the kit's shipped tables" (KIND pooled for all). Result: the gates.
proc ::chargesheet::check::calibration_gates {name netlist_kind compare} {
    set classes [dict get [calibration_spec] classes]
    if {![dict exists $classes $netlist_kind]} {
        return -code error "calibration $name: no median class for netlist kind $netlist_kind"
    }
    set class [dict get $classes $netlist_kind]
    set kinds [calibration_kinds [dict get $compare rows]]
    if {![dict size $kinds]} { return -code error "calibration $name: no table compared with the kit's" }
    set out {}
    set all {}
    dict for {kind errs} $kinds {
        set m [kit_median $errs]
        lappend out [median_gate "$name median $kind: project vs the kit's shipped tables" $class $errs \
            [format "worst point %+.1f %%" [expr {100 * [dict get $m worst]}]]]
        lappend all {*}$errs
    }
    set m [kit_median $all]
    lappend out [median_gate "$name median pooled: project vs the kit's shipped tables" $class $all \
        [format "worst point %+.1f %%" [expr {100 * [dict get $m worst]}]]]
    return $out
}
