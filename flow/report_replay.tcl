# report_replay.tcl -- reports/replay__LC.svg (part of chargesheet::flow,
# sourced by pkgIndex.tcl): the grounded-cap replay (check::replay) drawn
# for a reader. One panel per cell, pin and edge: the driven node with the
# cell's pin and with a grounded cap of the written capacitance, at the
# condition (driver and side state) whose replay gate is worst, the gap
# between the two curves marked at the library's thresholds (slew lower,
# delay, slew upper), the delay error and the gate's bound in the title.
# It reads the waveforms the replay runs keep in the result (each run's
# `waves`: the cell deck's and the grounded cap deck's wrdata text).

package require Tcl 8.6

namespace eval ::chargesheet::flow {}

# cap_replay_worst runs -- of one pin and edge's replay runs (check::replay's
# runs: dicts with driver, state, cell_delay, cap_delay, ...), the condition
# its gate judges worst. Per driver, check::replay_gates holds the grounded
# cap's delay to the state with the largest cell delay; of the drivers, the
# one whose error is largest against its bound (|err| / bound, the `delay`
# class's limit, as the gate compares) is taken. Result: that run with err
# (s, cap's delay minus the cell's), rel_err, bound (s) and pass added, and
# conditions (the number of runs); an error when runs is empty.
proc ::chargesheet::flow::cap_replay_worst {runs} {
    if {![llength $runs]} { return -code error "cap_replay_worst: no runs" }
    set gated [dict create]
    foreach r $runs {
        set d [dict get $r driver]
        if {![dict exists $gated $d] || [dict get $r cell_delay] > [dict get $gated $d cell_delay]} {
            dict set gated $d $r
        }
    }
    set limit [::chargesheet::check::limit delay]
    set best {}
    set most -1.0
    dict for {d r} $gated {
        set c [::chargesheet::check::compare [dict get $r cap_delay] [dict get $r cell_delay] $limit]
        # The magnitude: a model early by 3 ps is worse than one late by 1 ps.
        set ratio [expr {abs([dict get $c err]) / [dict get $c bound]}]
        if {$ratio > $most} {
            set most $ratio
            set best [dict merge $r [dict filter $c key err rel_err bound pass]]
        }
    }
    dict set best conditions [llength $runs]
    return $best
}

# replay_points text -- a wrdata dump's first two columns (time, the driven
# node) as a flat list {t v ...}; lines that are not numbers are skipped.
proc ::chargesheet::flow::replay_points {text} {
    set pts {}
    foreach line [split $text \n] {
        if {[llength $line] < 2} continue
        lassign $line t v
        if {![string is double -strict $t] || ![string is double -strict $v]} continue
        lappend pts $t $v
    }
    return $pts
}

# replay_crossing pts level edge -- the first time the curve pts ({t v ...})
# crosses level going the edge's way (rise or fall), linear between points
# (as ngspice's meas); "" when it never does.
proc ::chargesheet::flow::replay_crossing {pts level edge} {
    set s [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set pt ""; set pv ""
    foreach {t v} $pts {
        if {$pt ne "" && $s * ($pv - $level) < 0 && $s * ($v - $level) >= 0} {
            return [expr {$pt + ($level - $pv) / ($v - $pv) * ($t - $pt)}]
        }
        set pt $t; set pv $v
    }
    return ""
}

# replay_resample pts t0 t1 n -- the curve pts ({t v ...}, t ascending) at n
# evenly spaced times from t0 to t1, linear between points, held at its
# ends outside them: {t v ...}. The plot then drops the points a reader
# cannot see (write::svg_simplify).
proc ::chargesheet::flow::replay_resample {pts t0 t1 n} {
    set out {}
    set i 0
    set m [expr {[llength $pts] / 2}]
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$t0 + ($t1 - $t0) * $k / ($n - 1.0)}]
        while {$i < $m - 1 && [lindex $pts [expr {2 * ($i + 1)}]] < $t} { incr i }
        lassign [lrange $pts [expr {2 * $i}] [expr {2 * $i + 3}]] ta va tb vb
        if {$tb eq "" || $t <= $ta} {
            set v $va
        } elseif {$t >= $tb} {
            set v $vb
        } else {
            set v [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
        lappend out $t $v
    }
    return $out
}

# replay_panel kit cell pin edge runs -- the plot panel (write::svg_line_panels)
# of one cell's pin and edge: its worst condition (cap_replay_worst), the
# cell's and the written cap's driven node in ps and V, zoomed on the edge
# (from one edge's length before the first threshold crossing to one after
# the last), the thresholds of kit (fractions of its vdd) dotted, and at
# each the model's crossing minus the cell's marked; yspan {lo hi}: the
# curves' voltage range. A condition with no waves kept gives a panel that
# says so.
proc ::chargesheet::flow::replay_panel {kit cell pin edge runs} {
    set w [cap_replay_worst $runs]
    set psf [list apply {{v} { ::chargesheet::write::svg_number %+.2f [expr {$v * 1e12}] }}]
    set figure "delay [{*}$psf [dict get $w err]] ps ([::chargesheet::write::svg_number %+.1f \
        [expr {100 * [dict get $w rel_err]}]] %), bound ±[format %.2f [expr {[dict get $w bound] * 1e12}]] ps"
    # A cell with no side input has the state "-".
    set state [expr {[dict get $w state] in {"" -} ? "" : ", [dict get $w state]"}]
    set where "worst of [dict get $w conditions]: [dict get $w driver] driver$state"
    if {![dict get $w pass]} { append figure ": OVER THE BOUND" }
    set p [dict create title "$cell $pin $edge" notes [list $figure $where] alert [expr {![dict get $w pass]}]]
    if {![llength [dict get $w waves]]} {
        return [dict merge $p [dict create empty "no waveforms kept for this condition"]]
    }
    set vdd [dict get $kit vdd]
    set th [dict get $kit thresholds]
    set cellp [replay_points [dict get $w waves cell]]
    set capp [replay_points [dict get $w waves written]]
    set levels {}
    foreach k {slew_lower input slew_upper} {
        lappend levels [expr {[dict get $th ${k}_$edge] * $vdd}]
    }
    set cross {}
    foreach l $levels {
        lappend cross [list $l [replay_crossing $cellp $l $edge] [replay_crossing $capp $l $edge]]
    }
    set ts [concat {*}[lmap c $cross { lrange $c 1 2 }]]
    set ts [lmap t $ts { expr {$t eq "" ? [continue] : $t} }]
    if {![llength $ts]} {
        return [dict merge $p [dict create empty "the node never crosses a threshold"]]
    }
    set a [tcl::mathfunc::min {*}$ts]; set b [tcl::mathfunc::max {*}$ts]
    set span [expr {max($b - $a, 1e-12)}]
    set t0 [expr {max($a - $span, [lindex $cellp 0], [lindex $capp 0])}]
    set t1 [expr {min($b + $span, [lindex $cellp end-1], [lindex $capp end-1])}]
    set series {}
    set vs {}
    foreach {pts colour dash} [list $cellp "#1f5fbf" "" $capp "#d04020" "5,3"] {
        set ps {}
        foreach {t v} [replay_resample $pts $t0 $t1 120] {
            lappend ps [expr {$t * 1e12}] $v
            lappend vs $v
        }
        set s [dict create colour $colour points $ps]
        if {$dash ne ""} { dict set s dash $dash }
        lappend series $s
    }
    set marks {}
    foreach c $cross {
        lassign $c l tc tm
        if {$tc eq "" || $tm eq ""} continue
        # Text on the side the curves have left (under a rising edge).
        lappend marks [list [expr {$tc * 1e12}] [expr {$tm * 1e12}] $l \
            "[{*}$psf [expr {$tm - $tc}]] ps" [expr {$edge eq "rise"}]]
    }
    return [dict merge $p [dict create series $series guides $levels marks $marks \
        xrange [list [expr {$t0 * 1e12}] [expr {$t1 * 1e12}]] \
        yspan [list [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs]]]]
}

# replay_svg result -- reports/replay__LC.svg: a panel (replay_panel) per
# pin and edge of every cell of the result that has replay runs, in the
# cells' order, the pins' in their runs, rise before fall.
proc ::chargesheet::flow::replay_svg {result} {
    set kit [dict get $result kit]
    set panels {}
    dict for {name c} [dict get $result cells] {
        if {![dict exists $c replay]} continue
        set pins {}
        foreach r [dict get $c replay] {
            if {[dict get $r pin] ni $pins} { lappend pins [dict get $r pin] }
        }
        foreach pin $pins {
            foreach edge {rise fall} {
                set runs [lmap r [dict get $c replay] {
                    expr {[dict get $r pin] eq $pin && [dict get $r edge] eq $edge ? $r : [continue]}
                }]
                if {[llength $runs]} { lappend panels [replay_panel $kit $name $pin $edge $runs] }
            }
        }
    }
    if {![llength $panels]} { return -code error "replay_svg: no cell of the result has replay runs" }
    # One y axis for all: the supply and any over- or undershoot.
    set vdd [dict get $kit vdd]
    set lo 0.0; set hi $vdd
    foreach p $panels {
        if {[dict exists $p yspan]} {
            lassign [dict get $p yspan] a b
            set lo [expr {min($lo, $a)}]; set hi [expr {max($hi, $b)}]
        }
    }
    # The thresholds drawn once when both edges have the same.
    set th [dict get $kit thresholds]
    set pct {}
    foreach e {rise fall} {
        dict set pct $e [join [lmap k {slew_lower input slew_upper} { format %g [expr {100 * [dict get $th ${k}_$e]}] }] {, }]
    }
    set guides {}
    if {[dict get $pct rise] eq [dict get $pct fall]} {
        set guides [lmap k {slew_lower input slew_upper} { expr {[dict get $th ${k}_rise] * $vdd} }]
        set panels [lmap p $panels { dict remove $p guides }]
        set pct [dict get $pct rise]
    } else {
        set pct "rising [dict get $pct rise], falling [dict get $pct fall]"
    }
    return [::chargesheet::write::svg_line_panels $panels -yrange [list $lo $hi] -guides $guides \
        -title "Replay at [corner_lc $result]: each pin and edge at its worst condition" \
        -notes [list "The driven node behind a gate driver through a resistor: the cell's pin against a grounded cap of the written capacitance (x: ps, y: V)." \
            "Dotted: the library's thresholds, $pct % of VDD (slew, delay, slew); at each, the cap's crossing minus the cell's." \
            "Under each title: the delay error (the cap's minus the cell's) at the worst condition (the replay gate's: its driver's slowest state) and the gate's bound."] \
        -legend {{"cell's pin" "#1f5fbf"} {"grounded cap (written)" "#d04020" "5,3"}}]
}
