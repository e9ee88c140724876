# chargesheet::flow receiver report -- the pin capacitance as a receiver
# model in reports/: per pin and edge the window-1 and window-2 tables,
# switching and held, the Miller part over transition x load, the one
# sentence a delay-calculator writer acts on, the replay tables, and the
# Miller map SVG.

package require Tcl 8.6
package require chargesheet::write
package require chargesheet::check

namespace eval ::chargesheet::flow {}

# ff v / ps v -- a capacitance in fF, a time in ps, as table text.
proc ::chargesheet::flow::ff {v} { return [format %.3f [expr {$v * 1e15}]] }
proc ::chargesheet::flow::ps {v} { return [format %.2f [expr {$v * 1e12}]] }

# table_md title slews loads rows ?fmt? -- a Markdown table of a
# transition x load table in fF (rows by slew).
proc ::chargesheet::flow::table_md {title slews loads rows} {
    set L [list "$title" ""]
    lappend L "| transition \\\\ load | [join [lmap l $loads { string cat [format %.3g [expr {$l * 1e15}]] " fF" }] { | }] |"
    lappend L "|---[string repeat |--- [llength $loads]]|"
    foreach s $slews row $rows {
        lappend L "| [format %.4g [expr {$s * 1e12}]] ps | [join [lmap v $row { ff $v }] { | }] |"
    }
    return [concat $L [list ""]]
}

# miller_exceeds receiver -- where the Miller part of a pin exceeds the
# capacitance tolerance (class cap, against the held value at that point):
# list of dicts {pin to edge window n total max max_rel min slews loads}:
# max/min the largest and smallest Miller part among those points (max_rel
# relative to the held value; 0 where none is positive or negative).
proc ::chargesheet::flow::miller_exceeds {receiver} {
    set lim [::chargesheet::check::limit cap]
    set out {}
    dict for {pin p} $receiver {
        dict for {to a} [dict get $p arcs] {
            set loads [dict get $p loads $to]
            foreach e {rise fall} {
                foreach w {1 2} {
                    set n 0; set big 0.0; set rel 0.0; set low 0.0; set ss {}; set ls {}
                    foreach s [dict get $p slews] row [dict get $a $e miller_c$w] h [dict get $a $e held_c$w] {
                        foreach l $loads m $row {
                            if {abs($m) > max([dict get $lim rel] * $h, [dict get $lim abs])} {
                                incr n
                                lappend ss $s; lappend ls $l
                                if {$m > $big} { set big $m; set rel [expr {$m / $h}] }
                                set low [expr {min($low, $m)}]
                            }
                        }
                    }
                    set total [expr {[llength [dict get $p slews]] * [llength $loads]}]
                    lappend out [dict create pin $pin to $to edge $e window $w n $n total $total \
                        max $big max_rel $rel min $low slews [lsort -real -unique $ss] loads [lsort -real -unique $ls]]
                }
            }
        }
    }
    return $out
}

# miller_sentence receiver -- the one sentence: where the Miller part
# exceeds the capacitance tolerance.
proc ::chargesheet::flow::miller_sentence {receiver} {
    set parts {}
    foreach x [miller_exceeds $receiver] {
        if {![dict get $x n]} continue
        set ss [dict get $x slews]; set ls [dict get $x loads]
        set t [format "%s %s window %d at %d of %d points (input transitions %.3g-%.3g ps, loads %.3g-%.3g fF)" \
            [dict get $x pin] [dict get $x edge] [dict get $x window] [dict get $x n] [dict get $x total] \
            [expr {[lindex $ss 0] * 1e12}] [expr {[lindex $ss end] * 1e12}] \
            [expr {[lindex $ls 0] * 1e15}] [expr {[lindex $ls end] * 1e15}]]
        if {[dict get $x max] > 0} {
            append t [format ", up to %+.3f fF (%+.0f %% of the held value)" \
                [expr {[dict get $x max] * 1e15}] [expr {100 * [dict get $x max_rel]}]]
        }
        if {[dict get $x min] < 0} {
            append t [format ", down to %+.3f fF (fast inputs: the output has barely moved)" [expr {[dict get $x min] * 1e15}]]
        }
        lappend parts $t
    }
    if {![llength $parts]} {
        return "The Miller part stays within the capacitance tolerance (5 % or 0.05 fF) at every characterised point: a held (output-parked) capacitance would time this pin's drivers correctly."
    }
    return "The Miller part exceeds the capacitance tolerance (5 % or 0.05 fF of the held value) on [join $parts {; }]. Where it is positive, a delay calculator that loads the driver with the held (output-parked) capacitance is optimistic: use the receiver tables (C1 up to the delay threshold, C2 after it), or at least the range's maximum."
}

# miller_states result name -- the Miller part per pin, side state and
# edge: each sensitising state's own C1 and C2 (its NLDM transients) at the
# representative condition, less the largest held value there, and the
# range of its window-2 Miller part over the whole table; each holding
# state's own held C1 and C2. Markdown lines.
proc ::chargesheet::flow::miller_states {result name} {
    set c [dict get $result cells $name]
    set L [list "| pin | edge | side state | output | C1 | C2 | Miller C1 | Miller C2 | Miller C2 over the table |" \
        "|---|---|---|---|---|---|---|---|---|"]
    dict for {pin p} [dict get $c receiver] {
        set rep [dict get $p rep]
        set si [lsearch -exact -real [dict get $p slews] [dict get $rep slew]]
        dict for {to a} [dict get $p arcs] {
            set t [dict get $c tables [list $pin $to]]
            foreach e {rise fall} {
                set d [dict get $a $e]
                set h1 [lindex [dict get $d held_c1] $si]
                set h2 [lindex [dict get $d held_c2] $si]
                dict for {label st} [dict get $t states] {
                    set v {}
                    foreach w {1 2} {
                        lappend v [::chargesheet::fit::bilinear [dict get $t slews] [dict get $t loads] \
                            [dict get $st receiver_capacitance${w}_$e] [dict get $rep slew] [dict get $rep load]]
                    }
                    lassign $v c1 c2
                    set m [concat {*}[lmap row [dict get $st receiver_capacitance2_$e] hv [dict get $d held_c2] {
                        lmap x $row { expr {$x - $hv} }
                    }]]
                    set m [lsort -real $m]
                    lappend L [format "| %s | %s | %s | switches | %s | %s | %+.3f | %+.3f | %+.3f .. %+.3f |" \
                        $pin $e $label [ff $c1] [ff $c2] [expr {($c1 - $h1) * 1e15}] [expr {($c2 - $h2) * 1e15}] \
                        [expr {[lindex $m 0] * 1e15}] [expr {[lindex $m end] * 1e15}]]
                }
                dict for {label hc} [dict get $d held_conditions] {
                    lappend L [format "| %s | %s | %s | held | %s | %s | | | |" $pin $e $label \
                        [ff [lindex [dict get $hc c1] $si]] [ff [lindex [dict get $hc c2] $si]]]
                }
            }
        }
    }
    return $L
}

# receiver_section result name -- the Markdown lines of one cell's
# receiver-model section.
proc ::chargesheet::flow::receiver_section {result name} {
    set c [dict get $result cells $name]
    set rc [dict get $c receiver]
    set L {}
    lappend L "### Pin capacitance as a receiver model" ""
    lappend L "Per input edge, two windows of the pin's own swing (the written \`char_config\` states them): window 1" \
        "from the start of the swing to the input delay threshold (C1: the charge a driver must deliver before the pin" \
        "is timed), window 2 from that threshold to the slew threshold that ends the timed swing (C2; 80 % rising," \
        "20 % falling: no timing quantity is measured past it). Each C is that window's charge divided by its voltage" \
        "step. Switching: the output drives the table's load, from the NLDM transients themselves (the written table" \
        "is the largest over sensitising side states); held: the output held (by a holding side state, or by an ideal" \
        "source where none holds it). Miller part = switching - held, per window, edge and point." ""
    lappend L "**[miller_sentence $rc]**" ""
    lappend L "| pin | edge | representative condition | written (C1 there) | held C1 there | range (min, max) |"
    lappend L "|---|---|---|---|---|---|"
    set w [dict get $c char pins]
    dict for {pin p} $rc {
        set si [lsearch -exact -real [dict get $p slews] [dict get $p rep slew]]
        foreach e {rise fall} {
            set hmax 0.0
            dict for {to a} [dict get $p arcs] { set hmax [expr {max($hmax, [lindex [dict get $a $e held_c1] $si])}] }
            lassign [dict get $c range $pin $e] lo hi
            lappend L [format "| %s | %s | %.1f ps, %.3f fF (fan-out of 4) | %s fF | %s fF | %s, %s fF |" \
                $pin $e [expr {[dict get $p rep slew] * 1e12}] [expr {[dict get $p rep load] * 1e15}] \
                [ff [dict get $p ${e}_capacitance]] [ff $hmax] [ff $lo] [ff $hi]]
        }
    }
    lappend L "" "Miller part per pin, side state and edge at the representative condition (fF; Miller = the" \
        "state's own switching value - the largest held value; the last column: its window-2 Miller part over" \
        "the whole transition x load table; held rows: each holding state's own value):" ""
    lappend L {*}[miller_states $result $name] ""
    return $L
}

# receiver_tables result name -- the full receiver tables of one cell (held,
# switching, Miller part; transition x load) as Markdown lines: the
# detailed report, kept in the build folder.
proc ::chargesheet::flow::receiver_tables {result name} {
    set rc [dict get $result cells $name receiver]
    set L {}
    dict for {pin p} $rc {
        dict for {to a} [dict get $p arcs] {
            set slews [dict get $p slews]; set loads [dict get $p loads $to]
            foreach e {rise fall} {
                set d [dict get $a $e]
                lappend L "#### $pin $e (arc $pin -> $to), capacitances in fF" ""
                lappend L "Held by: [join [dict keys [dict get $d held_conditions]] {, }]." ""
                lappend L "| transition | held C1 | held C2 |" "|---|---|---|"
                foreach s $slews h1 [dict get $d held_c1] h2 [dict get $d held_c2] {
                    lappend L "| [format %.4g [expr {$s * 1e12}]] ps | [ff $h1] | [ff $h2] |"
                }
                lappend L ""
                foreach {key title} {c1 "C1, switching" c2 "C2, switching" miller_c1 "Miller part of C1" miller_c2 "Miller part of C2"} {
                    lappend L {*}[table_md "$title:" $slews $loads [dict get $d $key]]
                }
            }
        }
    }
    return $L
}

# replay_summary result name -- per pin and edge: the receiver replay's
# worst driven-node delay and slew error (with its condition) and the
# reported range (not written: docs/measurement.md, "Capacitance ranges") beside the
# smallest and largest delay-equivalent cap the independent check found. Markdown lines.
proc ::chargesheet::flow::replay_summary {result name} {
    set c [dict get $result cells $name]
    set L {}
    lappend L "### Receiver replay and capacitance range (worst condition per pin and edge)" ""
    lappend L "The drivers of spec/brief.tcl (inverters of drive-1 and drive-8 sizes, inputs across the slew axis, 0 to" \
        "10 kOhm, and the cell's own output) drive the pin, loaded by the cell (each sensitising state at the" \
        "smallest, a middle and the largest load of its axis; each holding state) and then by the two-segment" \
        "model (C1 until the node crosses the delay threshold, C2 after). Range: the reported (min, max), not written" \
        "into the Liberty (docs/measurement.md, \"Capacitance ranges\"), beside" \
        "the smallest and largest delay-equivalent cap the independent bisection found over the same conditions." ""
    lappend L "Errors are against each condition's worst side state (the written tables are the worst state); the" \
        "last delay column is the largest error against any state (a faster side state sees the worst state's" \
        "capacitance: pessimistic by that much)." ""
    lappend L "| pin | edge | conditions | worst node delay error | at | worst node slew error | at | delay error, any state | reported range | checked min, max |"
    lappend L "|---|---|---|---|---|---|---|---|---|---|"
    set ranges [dict create]
    foreach r [dict get $c range_check] { dict lappend ranges [list [dict get $r pin] [dict get $r edge]] [dict get $r ceq] }
    dict for {key rs} [replay_groups [dict get $c receiver_replay]] {
        lassign $key pin edge
        set row [list $pin $edge]
        foreach what {delay slew} {
            set w [replay_worst $rs $what]
            if {$what eq "delay"} { lappend row [dict get $w conditions] }
            lappend row [format %+.2f [dict get $w err]] [dict get $w at]
        }
        set any [lmap r $rs { pct [dict get $r model_delay] [dict get $r cell_delay] }]
        lappend row [format "%+.2f .. %+.2f" [::tcl::mathfunc::min {*}$any] [::tcl::mathfunc::max {*}$any]]
        lassign [dict get $c range $pin $edge] lo hi
        set ceqs [expr {[dict exists $ranges $key] ? [dict get $ranges $key] : {}}]
        lappend row "[ff $lo], [ff $hi] fF" [expr {[llength $ceqs]
            ? "[ff [::tcl::mathfunc::min {*}$ceqs]], [ff [::tcl::mathfunc::max {*}$ceqs]] fF" : "-"}]
        lassign $row p e n de da se sa any wr ck
        lappend L "| $p | $e | $n | $de % | $da | $se % | $sa | $any % | $wr | $ck |"
    }
    lappend L ""
    return $L
}

# replay_groups runs -- the receiver replay's runs (a cell's
# receiver_replay) by pin and edge: dict {{PIN EDGE} {RUN ...} ...}, in
# first-seen order.
proc ::chargesheet::flow::replay_groups {runs} {
    set groups [dict create]
    foreach r $runs { dict lappend groups [list [dict get $r pin] [dict get $r edge]] $r }
    return $groups
}

# replay_worst runs what -- the reduction of the replay's gates over one
# pin and edge's runs (what delay or slew: model_WHAT against cell_WHAT,
# gate class WHAT): errors against each condition's worst side state
# (check::rx_worst_states on cell_WHAT). Result: dict {conditions N err E
# at ID within K}: E the signed error in percent largest in magnitude, ID
# its condition, K how many of the N conditions meet the class's limit
# (check::limit: the larger of rel * cell and abs).
proc ::chargesheet::flow::replay_worst {runs what} {
    set lim [::chargesheet::check::limit $what]
    set worst [dict create conditions 0 err 0.0 at "" within 0]
    foreach r [::chargesheet::check::rx_worst_states $runs cell_$what] {
        set got [dict get $r model_$what]; set want [dict get $r cell_$what]
        set e [pct $got $want]
        if {[dict get $worst at] eq "" || abs($e) > abs([dict get $worst err])} {
            dict set worst err $e; dict set worst at [dict get $r id]
        }
        dict incr worst conditions
        dict incr worst within [dict get [::chargesheet::check::compare $got $want $lim] pass]
    }
    return $worst
}

# replay_sections result name -- the receiver replay, range and RC-limited
# tables of one cell, every condition (the detailed report).
proc ::chargesheet::flow::replay_sections {result name} {
    set c [dict get $result cells $name]
    set L {}
    lappend L "### Receiver replay under gate drivers: every condition" ""
    lappend L "The conditions of the summary above, each side state apart; C1 and C2 looked up at the node's own" \
        "transition and the cell's load." ""
    lappend L "| condition | C1 | C2 | node delay, cell | model | error | node slew, cell | model | error |"
    lappend L "|---|---|---|---|---|---|---|---|---|"
    foreach r [dict get $c receiver_replay] {
        lappend L [format "| %s | %s | %s | %s ps | %s ps | %+.2f %% | %s ps | %s ps | %+.2f %% |" \
            [dict get $r id] [ff [dict get $r c1]] [ff [dict get $r c2]] \
            [ps [dict get $r cell_delay]] [ps [dict get $r model_delay]] \
            [pct [dict get $r model_delay] [dict get $r cell_delay]] \
            [ps [dict get $r cell_slew]] [ps [dict get $r model_slew]] \
            [pct [dict get $r model_slew] [dict get $r cell_slew]]]
    }
    lappend L "" "### Capacitance range: delay-equivalent capacitance of every condition" ""
    lappend L "Measured (measure/range.tcl: a swept cap, interpolated) and checked (check/receiver.tcl: an independent" \
        "deck, bisection by count)." ""
    lappend L "| condition | measured | checked |" "|---|---|---|"
    set meas [dict create]
    dict for {pin rg} [dict get $c range] {
        foreach r [dict get $rg conditions] { dict set meas $pin [dict get $r id] [dict get $r ceq] }
    }
    foreach r [dict get $c range_check] {
        set m -
        if {[dict exists $meas [dict get $r pin] [dict get $r id]]} {
            set m [ff [dict get $meas [dict get $r pin] [dict get $r id]]]
        }
        lappend L "| [dict get $r pin] [dict get $r id] | $m fF | [ff [dict get $r ceq]] fF |"
    }
    lappend L "" "### RC-limited pins (ideal ramps through a resistor): where the model is known to break, not gated" ""
    lappend L "| pin | edge | ramp | R | state | node delay, cell | model | error | node slew, cell | model | error |"
    lappend L "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach r [dict get $c rc_limited] {
        lappend L [format "| %s | %s | %.4g ps | %g ohm | %s | %s ps | %s ps | %+.2f %% | %s ps | %s ps | %+.2f %% |" \
            [dict get $r pin] [dict get $r edge] [expr {[dict get $r slew] * 1e12}] [dict get $r r] [dict get $r label] \
            [ps [dict get $r cell_delay]] [ps [dict get $r model_delay]] \
            [pct [dict get $r model_delay] [dict get $r cell_delay]] \
            [ps [dict get $r cell_slew]] [ps [dict get $r model_slew]] \
            [pct [dict get $r model_slew] [dict get $r cell_slew]]]
    }
    lappend L ""
    return $L
}

# pct got want -- signed relative error in percent.
proc ::chargesheet::flow::pct {got want} {
    return [expr {$want != 0 ? 100.0 * ($got - $want) / abs($want) : 0.0}]
}

# miller_svg result name -- the Miller map: one heat map per pin, edge and
# window (transition x load, fF, at map_points), on one shared scale.
proc ::chargesheet::flow::miller_svg {result name} {
    set panels {}
    dict for {pin p} [dict get $result cells $name receiver] {
        dict for {to a} [dict get $p arcs] {
            set li [map_points [llength [dict get $p loads $to]]]
            set si [map_points [llength [dict get $p slews]]]
            set xs [lmap j $li { format "%.3g fF" [expr {[lindex [dict get $p loads $to] $j] * 1e15}] }]
            set ys [lmap i $si { format "%.4g ps" [expr {[lindex [dict get $p slews] $i] * 1e12}] }]
            foreach w {1 2} {
                foreach e {rise fall} {
                    set t [dict get $a $e miller_c$w]
                    lappend panels [dict create title "$pin $e, C$w: switching - held" \
                        xlabel "output load ($to)" ylabel "input transition" xs $xs ys $ys unit fF \
                        values [lmap i $si { lmap j $li { expr {[lindex $t $i $j] * 1e15} } }]]
                }
            }
        }
    }
    return [::chargesheet::write::svg_heatmaps $panels -columns 2 -format %.3f \
        -title "$name: Miller part of the pin capacitance (fF), every other table point"]
}

# map_points n -- the table indices a Miller map shows: every other one
# from the first, and the last (on the slew axis, the kit's own points), so
# that a map stays the size of a 7 x 7 table's.
proc ::chargesheet::flow::map_points {n} {
    set out {}
    for {set i 0} {$i < $n} {incr i 2} { lappend out $i }
    if {[lindex $out end] != $n - 1} { lappend out [expr {$n - 1}] }
    return $out
}
