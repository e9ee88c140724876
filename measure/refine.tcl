# refine.tcl -- a table axis refined where bilinear interpolation cannot
# follow the measured curve (part of chargesheet::measure, sourced by
# pkgIndex.tcl). Which axes an arc kind takes it on is the kind's `refine`
# role (cells/arc_kinds.tcl); the rule and its constants are here.
#
# The rule, the same at every corner: after the tables on the standard axes
# (slew_axis, load_axis), each interval [a, b] of the refined axis is probed
# at its two geometric third points a (b/a)^(1/3) and a (b/a)^(2/3), at
# every point of the other axis, in the kind's own decks (its measure
# proc). Where, in any table, the bilinear value of the tables so far
# misses a probe by more than refine_fraction of the independent gate's
# bound (spec/brief.tcl limits: class cap for the receiver tables, delay
# for the rest; max(rel |probe|, abs)), both probes become axis points (the
# interval in three) and the next level probes those three; at most
# refine_levels levels (a count, never time). Thirds, not the midpoint: the
# independent check visits the geometric midpoint of every final interval,
# and a probe is either an axis point or a third of an interval left whole,
# so no midpoint the check visits is a point the fit ran.
#
# refine_fraction 0.5: half the bound is left for what the probes do not
# see (the check's midpoint between them, where both axes bend at once, and
# its own deck). refine_levels 3: an interval at most 27 times finer (in
# log). docs/tristate.md ("At ss and ff") says what they gave, and
# docs/history.md names the runs.

package require Tcl 8.6

namespace eval ::chargesheet::measure {
    variable settings
    dict set settings refine_fraction 0.5
    dict set settings refine_levels 3
    # The 2-D tables a measure proc's result may hold (worst_tables' keys).
    variable refine_keys {cell_rise cell_fall rise_transition fall_transition
        receiver_capacitance1_rise receiver_capacitance2_rise
        receiver_capacitance1_fall receiver_capacitance2_fall}
}

# refine_thirds a b -- the two geometric third points of the interval
# [a, b] (0 < a < b).
proc ::chargesheet::measure::refine_thirds {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b] || $a <= 0 || $b <= $a} {
        return -code error "refine: interval \[$a, $b\] is not 0 < a < b"
    }
    set r [expr {double($b) / $a}]
    return [list [expr {$a * pow($r, 1.0 / 3)}] [expr {$a * pow($r, 2.0 / 3)}]]
}

# refine_bound table v -- the independent gate's bound on `table` at the
# value v: class cap for receiver tables, delay for the rest (as
# check::table_gates classes them), max(rel |v|, abs).
proc ::chargesheet::measure::refine_bound {table v} {
    set cls [expr {[string match receiver_* $table] ? "cap" : "delay"}]
    set l [dict get [::chargesheet::common::spec] limits $cls]
    return [expr {max([dict get $l rel] * abs($v), [dict get $l abs])}]
}

# refine_valid what t -- checks a measure proc's result t (dict {slews L
# loads L TABLE ROWS ... ?states {LABEL {TABLE ROWS ...}}?}): both axes
# increasing positive numbers, every table of refine_keys it holds as many
# rows as slews, each as many numbers as loads (a scalar table is left
# alone). Result: the 2-D tables' keys. Errors name `what`.
proc ::chargesheet::measure::refine_valid {what t} {
    variable refine_keys
    if {[catch {dict size $t}] || ![dict exists $t slews] || ![dict exists $t loads]} {
        return -code error "$what: not a dict of tables with slews and loads"
    }
    foreach ax {slews loads} {
        set prev 0.0
        foreach x [dict get $t $ax] {
            if {![string is double -strict $x] || $x <= $prev} {
                return -code error "$what: $ax not increasing positive numbers ([dict get $t $ax])"
            }
            set prev $x
        }
    }
    set ns [llength [dict get $t slews]]
    set nl [llength [dict get $t loads]]
    set keys {}
    set held [list "" $t]
    if {[dict exists $t states]} {
        dict for {label st} [dict get $t states] { lappend held "state $label" $st }
    }
    foreach {where d} $held {
        foreach k $refine_keys {
            if {![dict exists $d $k] || [string is double -strict [dict get $d $k]]} continue
            if {$where eq ""} { lappend keys $k }
            set rows [dict get $d $k]
            if {[llength $rows] != $ns} {
                return -code error "$what: [string trim "$where $k"] has [llength $rows] rows, $ns slews"
            }
            foreach row $rows {
                if {[llength $row] != $nl} {
                    return -code error "$what: [string trim "$where $k"] row has [llength $row] values, $nl loads"
                }
                foreach v $row {
                    if {![string is double -strict $v]} {
                        return -code error "$what: [string trim "$where $k"] value \"$v\" is not a number"
                    }
                }
            }
        }
    }
    if {![llength $keys]} { return -code error "$what: no 2-D table to refine" }
    return $keys
}

# refine_misses t probe axis keys -- how far the bilinear value of t's
# tables misses each probe of `probe` (t's other axis, probe points on
# `axis`), as a fraction of the gate's bound (refine_bound). Result: list,
# per probe point in order, of dict {miss F table T slew S load L}: its
# worst over the tables `keys` and the other axis.
proc ::chargesheet::measure::refine_misses {t probe axis keys} {
    set slews [dict get $t slews]
    set loads [dict get $t loads]
    set out {}
    set n [llength [dict get $probe $axis]]
    for {set p 0} {$p < $n} {incr p} {
        set worst [dict create miss -1.0]
        foreach k $keys {
            set pt [dict get $probe $k]
            if {$axis eq "slews"} {
                set s [lindex [dict get $probe slews] $p]
                set cells [lmap l $loads v [lindex $pt $p] { list $s $l $v }]
            } else {
                set l [lindex [dict get $probe loads] $p]
                set cells [lmap s $slews row $pt { list $s $l [lindex $row $p] }]
            }
            foreach c $cells {
                lassign $c s l v
                set lib [::chargesheet::fit::bilinear $slews $loads [dict get $t $k] $s $l]
                set miss [expr {abs($lib - $v) / [refine_bound $k $v]}]
                if {$miss > [dict get $worst miss]} {
                    set worst [dict create miss $miss table $k slew $s load $l]
                }
            }
        }
        lappend out $worst
    }
    return $out
}

# refine_pick probe axis keys idx -- probe with only the points idx
# (indices into its `axis`) kept, in every table of `keys` and every state's.
proc ::chargesheet::measure::refine_pick {probe axis keys idx} {
    set pick [list apply {{axis idx rows} {
        if {$axis eq "slews"} { return [lmap k $idx { lindex $rows $k }] }
        return [lmap row $rows { lmap k $idx { lindex $row $k } }]
    }} $axis $idx]
    dict set probe $axis [lmap k $idx { lindex [dict get $probe $axis] $k }]
    foreach k $keys { dict set probe $k [{*}$pick [dict get $probe $k]] }
    if {[dict exists $probe states]} {
        dict for {label st} [dict get $probe states] {
            foreach k $keys {
                if {[dict exists $st $k]} { dict set st $k [{*}$pick [dict get $st $k]] }
            }
            dict set probe states $label $st
        }
    }
    return $probe
}

# refine_merge t probe axis keys -- t with probe's points on `axis` taken
# into its axis, in order: every table of `keys` and every state's.
proc ::chargesheet::measure::refine_merge {t probe axis keys} {
    set axv [concat [dict get $t $axis] [dict get $probe $axis]]
    set order [lsort -real -indices $axv]
    set merge [list apply {{axis order a b} {
        if {$axis eq "slews"} {
            set rows [concat $a $b]
            return [lmap k $order { lindex $rows $k }]
        }
        return [lmap ra $a rb $b {
            set row [concat $ra $rb]
            lmap k $order { lindex $row $k }
        }]
    }} $axis $order]
    dict set t $axis [lmap k $order { lindex $axv $k }]
    foreach k $keys { dict set t $k [{*}$merge [dict get $t $k] [dict get $probe $k]] }
    if {[dict exists $t states]} {
        dict for {label st} [dict get $t states] {
            if {![dict exists $probe states $label]} {
                return -code error "refine: the probes have no state $label"
            }
            set pst [dict get $probe states $label]
            foreach k $keys {
                if {![dict exists $st $k]} continue
                dict set st $k [{*}$merge [dict get $st $k] [dict get $pst $k]]
            }
            dict set t states $label $st
        }
    }
    return $t
}

# refine_axis t measure axis ?-fraction F? ?-levels N? -- t (a measure
# proc's result on its standard axes) with `axis` (slews or loads) refined
# by the rule above. measure: a command prefix called as {*}measure SLEWS
# LOADS TAG (TAG names the level's decks, r1 ...) returning the same form
# on the axes it is given. Defaults: the settings refine_fraction and
# refine_levels. Result: t refined, plus `refine` {axis A levels N
# probes N inserted {X ...} worst {miss F table T slew S load L} open N}:
# levels run, probe points measured, axis points added, the largest miss
# over the probes of intervals left whole (at most the fraction), and the
# intervals the last level split that the count left unprobed.
proc ::chargesheet::measure::refine_axis {t measure axis args} {
    set a [::chargesheet::common::parse_key_args measure::refine_axis $args {-fraction -levels} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "measure::refine_axis: unexpected arguments [dict get $a rest]"
    }
    set o [dict merge [dict create -fraction [setting refine_fraction] -levels [setting refine_levels]] \
        [dict get $a opts]]
    set fraction [dict get $o -fraction]
    set levels [dict get $o -levels]
    if {$axis ni {slews loads}} {
        return -code error "measure::refine_axis: axis \"$axis\" is not slews or loads"
    }
    if {![string is double -strict $fraction] || $fraction <= 0} {
        return -code error "measure::refine_axis: -fraction \"$fraction\" is not a positive number"
    }
    if {![string is integer -strict $levels] || $levels < 0} {
        return -code error "measure::refine_axis: -levels \"$levels\" is not a count (0 or more)"
    }
    set keys [refine_valid "refine: the tables on the standard axes" $t]
    set ax [dict get $t $axis]
    set intervals [lmap x [lrange $ax 0 end-1] y [lrange $ax 1 end] { list $x $y }]
    set rec [dict create axis $axis levels 0 probes 0 inserted {} worst [dict create miss 0.0]]
    for {set level 1} {$level <= $levels && [llength $intervals]} {incr level} {
        set pts [concat {*}[lmap iv $intervals { refine_thirds {*}$iv }]]
        set asked [expr {$axis eq "slews" ? [list $pts [dict get $t loads]] : [list [dict get $t slews] $pts]}]
        set probe [{*}$measure {*}$asked r$level]
        set pkeys [refine_valid "refine: the level $level probes" $probe]
        if {[dict get $probe $axis] ne $pts || [lsort $pkeys] ne [lsort $keys]
                || [dict get $probe [expr {$axis eq "slews" ? "loads" : "slews"}]] ne [lindex $asked [expr {$axis eq "slews"}]]} {
            return -code error "refine: the level $level probes are not on the points asked ($axis $pts) or lack tables ([join $keys {, }])"
        }
        dict set rec levels $level
        dict incr rec probes [llength $pts]
        set misses [refine_misses $t $probe $axis $keys]
        # An interval splits when either probe misses; its probes stay
        # together (both inserted or neither).
        set chosen {}
        set next {}
        set k 0
        foreach iv $intervals {m1 m2} $misses {p1 p2} $pts {
            set w [expr {[dict get $m1 miss] >= [dict get $m2 miss] ? $m1 : $m2}]
            if {[dict get $w miss] > $fraction} {
                lappend chosen $k [expr {$k + 1}]
                lappend next [list [lindex $iv 0] $p1] [list $p1 $p2] [list $p2 [lindex $iv 1]]
            } elseif {[dict get $w miss] > [dict get $rec worst miss]} {
                dict set rec worst $w
            }
            incr k 2
        }
        if {[llength $chosen]} {
            set t [refine_merge $t [refine_pick $probe $axis $keys $chosen] $axis $keys]
            dict lappend rec inserted {*}[lmap k $chosen { lindex $pts $k }]
        }
        set intervals $next
    }
    # Intervals split at the last level the count allows: never probed.
    dict set rec open [llength $intervals]
    dict set t refine $rec
    return $t
}
