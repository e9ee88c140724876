# log.tcl -- reading an ngspice log (part of chargesheet::pool, sourced by
# pool.tcl): measures, the lines that make a run fail, and a batched deck's
# points.

namespace eval ::chargesheet::pool {
    # A log line that makes a run fail, whatever the exit status: pattern,
    # then the reason given. The first that matches a line counts.
    variable problem_patterns {
        {failed!}                   {a .meas failed}
        {(?i)timestep too small}    {timestep too small}
        {(?i)^\s*error\M}           {Error in the log}
        {(?i)simulation interrupted} {simulation interrupted}
        {(?i)no simulations run}    {no simulation run}
        {(?i)too many iterations without convergence} {no convergence}
    }
    # Part of every cache key: raise it whenever parse_log reads a log
    # differently, so that no entry parsed the old way is served.
    # 3: a run stopped on its own condition is not interrupted.
    # 4: nor when the pause met a time step being retried (below).
    variable parser_version 4
}

# split_points sequence n -- a batched run's measures, one dict per point:
# {points problem}; problem is "" when the markers `point = 0` .. n-1 came
# in order, each followed by at least one measure, else why not.
proc ::chargesheet::pool::split_points {sequence n} {
    set points {}
    set cur -1
    set problem ""
    foreach {k v} $sequence {
        if {$k eq "point"} {
            if {$v != [llength $points] && $problem eq ""} {
                set problem "point markers out of order (point $v after [llength $points] points)"
            }
            lappend points [dict create]
            continue
        }
        if {![llength $points]} continue
        lset points end [dict replace [lindex $points end] $k $v]
    }
    if {$problem eq "" && [llength $points] != $n} {
        set problem "[llength $points] of $n points ran"
    }
    if {$problem eq ""} {
        set k [lsearch -exact $points {}]
        if {$k >= 0} { set problem "point $k printed no measure" }
    }
    return [list $points $problem]
}

# point_value result k name -- measure `name` of point k of a batched
# job's result, or an error naming the deck and the point.
proc ::chargesheet::pool::point_value {result k name} {
    set pts [dict get $result points]
    if {$k >= [llength $pts] || ![dict exists [lindex $pts $k] $name]} {
        return -code error "pool: deck [dict get $result deck_path]: point $k has no measure $name"
    }
    return [dict get [lindex $pts $k] $name]
}

# parse_log log -- dict measures {name value} sequence {name value ...}
# problems {line numbers (0-based) that make the run fail} reasons {why}.
# "simulation interrupted" right after ngspice's "condition met: stop" is a
# run that stopped at its last measured crossing (decks/stop.tcl), not a
# problem; any other interruption is. Between the two ngspice says why the
# analysis returned: "pause requested", or, when the pause met a time step
# being retried after a rejected Newton iteration, that step's "Too many
# iterations without convergence" (a strong driver at ff, -40 C: the same
# deck unstopped converges and measures the same values to every digit).
# Anywhere else that message is a problem.
# A measure is a whole line `name = number`, optionally followed by
# `key= number` pairs (targ= trig= from= to=), as .meas, meas, print and
# echo print it; a non-finite value is a problem.
proc ::chargesheet::pool::parse_log {log} {
    variable problem_patterns
    set num {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set measures [dict create]
    set sequence {}
    set problems {}
    set reasons {}
    set i -1
    set stopped 0
    foreach line [split $log \n] {
        incr i
        # (A progress line ending in a carriage return may precede it.)
        if {[regexp {(?:^|\r)\s*\d+\s*:\s*condition met: stop\M} $line]} {
            set stopped 1
            continue
        }
        if {$stopped} {
            # Between the two, ngspice prints only why it returned.
            if {[string trim $line] eq ""
                    || [regexp {^doAnalyses: (pause requested|Too many iterations without convergence)\s*$} $line]} continue
            set stopped 0
            if {[regexp {(?i)simulation interrupted} $line]} continue
        }
        foreach {re why} $problem_patterns {
            if {[regexp $re $line]} {
                lappend problems $i
                if {$why ni $reasons} { lappend reasons $why }
                break
            }
        }
        if {[regexp {^\s*([A-Za-z_][^\s=]*)\s*=\s*(\S+)((?:\s+\w+\s*=\s*\S+)*)\s*$} \
                 $line -> n v rest]} {
            if {[regexp -nocase {^[-+]?(nan|inf)} $v]} {
                if {[lindex $problems end] != $i} { lappend problems $i }
                if {"non-finite measure" ni $reasons} { lappend reasons "non-finite measure" }
                continue
            }
            if {![regexp "^$num\$" $v]} continue
            set ok 1
            foreach {- x} [regexp -all -inline {\w+\s*=\s*(\S+)} $rest] {
                if {![regexp "^$num\$" $x]} { set ok 0 }
            }
            if {!$ok} continue
            dict set measures $n $v
            lappend sequence $n $v
        }
    }
    # Reasons in the order of problem_patterns, the most telling first.
    set order [concat [dict values $problem_patterns] {{non-finite measure}}]
    set reasons [lmap r $order { if {$r in $reasons} { set r } else continue }]
    return [dict create measures $measures sequence $sequence problems $problems \
                reasons $reasons]
}

# excerpt log problems -- the log lines that matter: each problem line with
# the line after it, or the last 15 lines when there is none.
proc ::chargesheet::pool::excerpt {log problems} {
    set lines [split [string trimright $log \n] \n]
    if {![llength $problems]} {
        return [join [lmap l [lrange $lines end-14 end] { string cat "    | " $l }] \n]
    }
    set keep {}
    foreach i [lrange $problems 0 9] {
        foreach j [list $i [expr {$i + 1}]] {
            if {$j < [llength $lines] && $j ni $keep} { lappend keep $j }
        }
    }
    set out {}
    foreach j [lsort -integer $keep] { lappend out "    | [lindex $lines $j]" }
    if {[llength $problems] > 10} { lappend out "    | ... ([llength $problems] problem lines)" }
    return [join $out \n]
}
