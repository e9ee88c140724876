# chargesheet::check receiver -- the written CCS receiver model and the pin
# capacitance ranges against transistor-level runs, under the documented
# conditions (spec/brief.tcl `receiver`, cells::receiver_conditions):
#
#   receiver_replay    a driver (+ R) drives the pin of the cell, then the
#                      same driver drives the two-segment model (C1 until the
#                      pin crosses its delay threshold, C2 after); driven-node
#                      delay (class delay) and slew (class slew), the worst
#                      condition per pin and edge gated
#   capacitance_range  the grounded cap giving each condition's driven-node
#                      delay (a swept cap, by count) against the written
#                      rise/fall_capacitance_range (class cap)
#   rc_limited         ideal ramps through R, cell vs model: reported only
#
# Two decks (built in receiver_decks.tcl): check/decks/receiver.sp, a
# .control loop over points that share a driver and differ in what is swept
# (the cell's load, the model's C1 and C2, a grounded cap, the ramp and
# series R); stimulus and thresholds from
# check/stimulus.tcl. Nothing from measure/ or decks/templates/. Every
# procedure takes ?-receiver DICT? (default: the spec's receiver block);
# receiver_replay and rc_limited also ?-skip PINS?, the pins whose receiver
# model the run left out (check/left_out.tcl). capacitance_range reads the
# range from the `written` dict it is given: the flow gives it the measured
# range it reports (ranges are not written into the Liberty).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::decks
package require chargesheet::pool
package require chargesheet::kit
package require chargesheet::fit

namespace eval ::chargesheet::check {
    # Receiver-check settings:
    #   settle: time before the driver's ramp starts.
    #   step: the smallest max time step; steps: a run's max step is at least
    #     tstop / steps (a run made long by a large cap gets a coarser step).
    #   window, r_drive, tau_factor, cap_floor: tstop = end of the ramp +
    #     window + tau_factor x (r + r_drive) x the largest capacitance in
    #     the deck (at least cap_floor), so that a capacitance written 1000x
    #     too large still crosses every threshold and fails on value.
    #   w_width: width (V) of the tanh step that switches C1 to C2.
    #   sweep_points, sweep_span: capacitance_range's grounded caps per
    #     pin, edge and driver (by count), and the span below the written
    #     min and above the written max.
    variable settings
    dict set settings receiver [dict create settle 20e-12 step 1e-12 steps 5000 \
        window 1e-9 r_drive 2e4 tau_factor 20 cap_floor 10e-15 w_width 0.01 \
        sweep_points 25 sweep_span 2.0]
    # Pool use of the last receiver procedure: {calls N jobs N ran N hits N}.
    variable rx_pool {}
}

# rx_receiver what argv -- the receiver block in use: -receiver DICT, else
# the spec's. Error naming the procedure on any other argument.
proc ::chargesheet::check::rx_receiver {what argv} {
    set a [::chargesheet::common::parse_key_args $what $argv {-receiver -skip} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "$what: unexpected arguments [dict get $a rest]"
    }
    variable rx_pool [dict create calls 0 jobs 0 ran 0 hits 0]
    if {[dict exists $a opts -receiver]} { return [dict get $a opts -receiver] }
    return [dict get [spec] receiver]
}

# rx_skip what argv -- the pins of -skip: those whose receiver model the
# run left out of the written library (check::left_out_pins); a check skips
# exactly them, so a table missing on any other pin stays an error.
proc ::chargesheet::check::rx_skip {what argv} {
    set a [::chargesheet::common::parse_key_args $what $argv {-receiver -skip} {}]
    return [expr {[dict exists $a opts -skip] ? [dict get $a opts -skip] : {}}]
}

# rx_run jobs -- pool::run, counting calls, jobs, runs and cache hits.
proc ::chargesheet::check::rx_run {jobs} {
    variable rx_pool
    set res [::chargesheet::pool::run $jobs]
    set l [::chargesheet::pool::last_run]
    dict incr rx_pool calls
    dict incr rx_pool jobs [llength $jobs]
    dict incr rx_pool ran [dict get $l ran]
    dict incr rx_pool hits [dict get $l hits]
    return $res
}

# rx_num x -- a number as written into a deck (fixed format, so the same
# condition always renders the same text).
proc ::chargesheet::check::rx_num {x} {
    return [format %.6e $x]
}

# rx_other edge -- the opposite edge.
proc ::chargesheet::check::rx_other {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# rx_written_arc cell written pin to -- the written arc pin -> to, or an
# error naming the cell, pin and output. An arc written as one group per
# sense is taken whole: each table the entry-wise largest of its groups'
# (the worst state at each point, as one default group holds it).
proc ::chargesheet::check::rx_written_arc {cell written pin to} {
    set all [lmap a [dict get $written arcs] {
        expr {[dict get $a from] eq $pin && [dict get $a to] eq $to ? $a : [continue]}
    }]
    if {![llength $all]} {
        return -code error "cell [dict get $cell name] pin $pin: no written arc $pin -> $to"
    }
    set groups [lmap a $all {
        expr {[dict exists $a timing_type] && [dict get $a timing_type] ne "combinational" ? [continue] : $a}
    }]
    if {[llength $groups] < 2} { return [lindex [concat $groups $all] 0] }
    set out [lindex $groups 0]
    foreach g [lrange $groups 1 end] {
        dict for {k t} $g {
            if {![regexp {^(cell_|receiver_capacitance|rise_tr|fall_tr)} $k]} continue
            dict set out $k [pointwise_largest [list [dict get $out $k] $t]]
        }
        dict set out timing_sense non_unate
    }
    return [dict remove $out when_groups]
}

# rx_conditions cell written receiver -- every input pin's documented
# conditions: a flat list {pin cond pin cond ...} (cond as
# cells::receiver_conditions gives it, on the written arcs' load axes).
proc ::chargesheet::check::rx_conditions {cell written receiver} {
    set out {}
    foreach pin [::chargesheet::cells::inputs $cell] {
        set loads [dict create]
        foreach a [dict get $written arcs] {
            if {[dict get $a from] eq $pin} { dict set loads [dict get $a to] [dict get $a loads] }
        }
        foreach c [::chargesheet::cells::receiver_conditions $cell $pin $receiver $loads] {
            if {[dict get $c load] eq ""} {
                return -code error "cell [dict get $cell name] pin $pin condition [dict get $c id]: load index [dict get $c load_index] is not on the written load axis of $pin -> [dict get $c to]"
            }
            lappend out $pin $c
        }
    }
    return $out
}

# rx_linear axis values x -- 1-D linear interpolation, extrapolated from the
# end segments (as fit::bracket clamps); one point: its value.
proc ::chargesheet::check::rx_linear {axis values x} {
    if {[llength $axis] == 1} { return [lindex $values 0] }
    set i [::chargesheet::fit::bracket $axis $x]
    set x0 [lindex $axis $i]; set x1 [lindex $axis $i+1]
    set y0 [lindex $values $i]; set y1 [lindex $values $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# rx_lookup cell written pin cond slew -- {c1 c2} of the written receiver
# model for a condition at the pin's transition `slew`; switching: the
# arc's timing-level tables (bilinear at slew and the condition's load);
# held: the pin-level receiver_capacitance (linear in slew). slew "": only
# check that the tables are there. Errors name cell, pin and condition.
proc ::chargesheet::check::rx_lookup {cell written pin cond slew} {
    set edge [dict get $cond edge]
    set what "cell [dict get $cell name] pin $pin condition [dict get $cond id]"
    set out {}
    if {[dict get $cond mode] eq "switching"} {
        set a [rx_written_arc $cell $written $pin [dict get $cond to]]
        foreach k {1 2} {
            set t receiver_capacitance${k}_$edge
            if {![dict exists $a $t]} {
                return -code error "$what: no $t written on arc $pin -> [dict get $cond to]"
            }
            if {$slew ne ""} {
                lappend out [::chargesheet::fit::bilinear [dict get $a slews] [dict get $a loads] \
                    [dict get $a $t] $slew [dict get $cond load]]
            }
        }
        return $out
    }
    if {![dict exists $written pins $pin receiver_capacitance]} {
        return -code error "$what: no pin-level receiver_capacitance written on $pin (a held condition needs it)"
    }
    set rc [dict get $written pins $pin receiver_capacitance]
    foreach k {1 2} {
        set t receiver_capacitance${k}_$edge
        if {![dict exists $rc slews] || ![dict exists $rc $t]} {
            return -code error "$what: pin-level receiver_capacitance of $pin has no [expr {[dict exists $rc slews] ? $t : "slews"}]"
        }
        if {$slew ne ""} { lappend out [rx_linear [dict get $rc slews] [dict get $rc $t] $slew] }
    }
    return $out
}

# rx_worst_gate name class items -- gate the worst of items ({got want
# note}) by |err| / bound, as arc_points does (the first of equal scores);
# the note names it. No items: an error naming the gate.
proc ::chargesheet::check::rx_worst_gate {name class items} {
    set worst {}
    foreach it $items {
        lassign $it got want note
        set c [compare $got $want [limit $class]]
        set s [expr {abs([dict get $c err]) / [dict get $c bound]}]
        if {$worst eq "" || $s > $score} { set score $s; set worst $it }
    }
    if {$worst eq ""} { return -code error "gate \"$name\": no items to judge" }
    lassign $worst got want note
    return [gate $name $class $got $want "worst: $note"]
}

# rx_worst_states runs key -- of the runs that read the same written table
# entry (same pin, edge, driver, output, mode and load index: they differ
# only in the side state), the one with the largest `key` (cell_delay or
# cell_slew). The written tables are the worst state (max), so the model is
# held to the worst state of each condition, as the NLDM tables are: a
# best-state table written for the worst fails, a worst-state table need
# not match a faster state. Result: those runs, in first-seen order.
proc ::chargesheet::check::rx_worst_states {runs key} {
    set best [dict create]
    foreach r $runs {
        set g [list [dict get $r pin] [dict get $r edge] [dict get $r driver] \
            [dict get $r to] [dict get $r mode] [dict get $r load_index]]
        if {![dict exists $best $g] || [dict get $r $key] > [dict get $best $g $key]} {
            dict set best $g $r
        }
    }
    return [dict values $best]
}

# receiver_replay kit cell netlist written ?-receiver DICT? ?-skip PINS? -- per input
# pin, edge and documented condition: the driven node's delay and slew with
# the cell (a) and with the written two-segment receiver model (b), C1/C2
# looked up at the pin's transition measured in (a) and the condition's
# load. Gates per pin and edge (worst condition): delay (class delay), slew
# (class slew), got = model, want = cell. Result: dict {gates {...} runs
# {{id pin edge driver mode label load cell_delay model_delay cell_slew
# model_slew lookup_slew c1 c2} ...} pool {calls jobs ran hits}}.
proc ::chargesheet::check::receiver_replay {kit cell netlist written args} {
    set receiver [rx_receiver receiver_replay $args]
    set skip [rx_skip receiver_replay $args]
    set cname [dict get $cell name]
    set conds {}
    foreach {pin c} [rx_conditions $cell $written $receiver] {
        if {$pin ni $skip} { lappend conds $pin $c }
    }
    foreach {pin c} $conds { rx_lookup $cell $written $pin $c "" }
    set cellruns [rx_cell_round $kit $cell $netlist $receiver $conds]
    set p0 [rx_shared_pin $cell]
    set items {}
    set runs {}
    foreach cr $cellruns {
        lassign $cr pin c drive delay slew
        lassign [rx_lookup $cell $written $pin $c $slew] c1 c2
        # One deck per driver and edge for every pin: the model's values
        # are swept (the driver and the model do not depend on the pin).
        set deck "rx.$cname.[dict get $c edge].[dict get $c driver].model"
        lappend items [list $deck $p0 [dict get $c edge] [rx_drive $kit $cell $receiver $p0 $c] \
            [list model $c1 $c2]]
        lappend runs [dict create id [dict get $c id] pin $pin edge [dict get $c edge] \
            driver [dict get $c driver] to [dict get $c to] mode [dict get $c mode] label [dict get $c label] \
            load [dict get $c load] load_index [dict get $c load_index] cell_delay $delay model_delay {} cell_slew $slew \
            model_slew {} lookup_slew $slew c1 $c1 c2 $c2]
    }
    set runs [lmap r $runs m [rx_sweep $kit $cell $netlist $items] {
        lassign $m d s
        dict set r model_delay $d
        dict set r model_slew $s
        set r
    }]
    variable rx_pool
    return [dict create gates [rx_replay_gates $cname $runs] runs $runs pool $rx_pool]
}

# rx_replay_gates cname runs -- the receiver replay's judgement on measured
# runs ({id pin edge driver to mode load_index cell_delay model_delay
# cell_slew model_slew}, as receiver_replay gives them), no simulation: per
# pin and edge, the model against each condition's worst side state
# (rx_worst_states), the worst condition gated, delay (class delay) then
# slew (class slew). Result: the gates.
proc ::chargesheet::check::rx_replay_gates {cname runs} {
    set groups [dict create]
    foreach r $runs { dict lappend groups [list [dict get $r pin] [dict get $r edge]] $r }
    set gates {}
    dict for {key rs} $groups {
        lassign $key pin edge
        set n [llength $rs]
        foreach {what class md cd} {delay delay model_delay cell_delay slew slew model_slew cell_slew} {
            set worst [rx_worst_states $rs $cd]
            lappend gates [rx_worst_gate \
                "$cname $pin $edge receiver replay: driven-node $what, C1/C2 model vs the worst side state (worst of [llength $worst] conditions, $n runs)" \
                $class [lmap r $worst { list [dict get $r $md] [dict get $r $cd] [dict get $r id] }]]
        }
    }
    return $gates
}

# capacitance_range kit cell netlist written ?-receiver DICT? -- per input
# pin, edge and condition, the delay-equivalent cap: the grounded cap at the
# pin that gives run (a)'s driven-node delay. Per edge and driver one deck
# sweeps a grounded cap for every pin of the cell (geometric, by count:
# sweep_points caps over each pin's min/span to max*span of the written
# range, or more over the span of all pins); each condition's cap is
# read off that sweep where its delay crosses the condition's (linear
# between the neighbouring caps: 7 % apart on a 5x span, where the delay is
# all but linear in the cap). The grounded-cap run depends on the driver
# only, so one sweep serves every side state and load. Gates per pin and
# edge (class cap): the cap clamped into the written range vs the cap
# (worst condition); written min vs the smallest cap; written max vs the
# largest. Result: dict {gates runs {{id pin edge driver mode label load
# ceq cell_delay at_span_end} ...} pool}; at_span_end lo|hi when the
# condition's delay lies beyond that end of the sweep (the cap is clamped
# there), else "". The span is taken from min and max of the pair, so a
# range written swapped is searched over the same span and fails on value.
proc ::chargesheet::check::capacitance_range {kit cell netlist written args} {
    set receiver [rx_receiver capacitance_range $args]
    set cname [dict get $cell name]
    set conds [rx_conditions $cell $written $receiver]
    foreach {pin c} $conds {
        set k [dict get $c edge]_capacitance_range
        if {![dict exists $written pins $pin $k] || [llength [dict get $written pins $pin $k]] != 2} {
            return -code error "cell $cname pin $pin: no $k {min max} written"
        }
    }
    set span [setting receiver sweep_span]
    set n [setting receiver sweep_points]
    set p0 [rx_shared_pin $cell]
    set cellruns [rx_cell_round $kit $cell $netlist $receiver $conds]
    # One sweep per edge and driver for every pin (a driver into a grounded
    # cap does not depend on the pin): from the smallest pin's min / span to
    # the largest pin's max x span, caps no further apart than on any one
    # pin's own sweep of n caps over its span.
    set sweeps [dict create]
    set state {}
    foreach cr $cellruns {
        lassign $cr pin c drive delay
        set edge [dict get $c edge]
        set deck "rx.$cname.$edge.[dict get $c driver].caps"
        lappend state [dict create pin $pin cond $c target $delay deck $deck]
        set range [dict get $written pins $pin ${edge}_capacitance_range]
        set lo [expr {min(abs([lindex $range 0]), abs([lindex $range 1])) / $span}]
        set hi [expr {max(abs([lindex $range 0]), abs([lindex $range 1])) * $span}]
        set ratio [expr {pow($hi / $lo, 1.0 / ($n - 1))}]
        if {[dict exists $sweeps $deck]} {
            set lo [expr {min($lo, [dict get $sweeps $deck lo])}]
            set hi [expr {max($hi, [dict get $sweeps $deck hi])}]
            set ratio [expr {min($ratio, [dict get $sweeps $deck ratio])}]
        }
        dict set sweeps $deck [dict create lo $lo hi $hi ratio $ratio cond $c]
    }
    set items {}
    dict for {deck sw} $sweeps {
        dict with sw {
            set caps [::chargesheet::fit::geometric $lo $hi \
                [expr {max($n, int(ceil(log($hi / $lo) / log($ratio) - 1e-9)) + 1)}]]
        }
        dict set sweeps $deck caps $caps
        dict set sweeps $deck first [llength $items]
        set drive [rx_drive $kit $cell $receiver $p0 [dict get $sw cond]]
        foreach cap $caps { lappend items [list $deck $p0 [dict get $sw cond edge] $drive [list cap $cap]] }
    }
    set got [rx_sweep $kit $cell $netlist $items]
    set state [lmap s $state {
        set sw [dict get $sweeps [dict get $s deck]]
        set first [dict get $sw first]
        set delays [lmap r [lrange $got $first [expr {$first + [llength [dict get $sw caps]] - 1}]] { lindex $r 0 }]
        lassign [rx_cap_for_delay [dict get $sw caps] $delays [dict get $s target]] ceq end
        dict set s ceq $ceq
        dict set s at_span_end $end
    }]
    set runs {}
    foreach s $state {
        set c [dict get $s cond]
        lappend runs [dict create id [dict get $c id] pin [dict get $s pin] edge [dict get $c edge] \
            driver [dict get $c driver] mode [dict get $c mode] label [dict get $c label] \
            load [dict get $c load] ceq [dict get $s ceq] \
            cell_delay [dict get $s target] at_span_end [dict get $s at_span_end]]
    }
    variable rx_pool
    return [dict create gates [rx_range_gates $cname $written $runs] runs $runs pool $rx_pool]
}

# rx_range_gates cname written runs -- the range check's judgement on the
# conditions' delay-equivalent caps (runs: {id pin edge ceq ...}, as
# capacitance_range gives them), no simulation: per pin and edge (class
# cap), the cap clamped into the written rise/fall_capacitance_range vs the
# cap (worst condition), the written min vs the smallest cap, the written
# max vs the largest. Result: the gates.
proc ::chargesheet::check::rx_range_gates {cname written runs} {
    set groups [dict create]
    foreach r $runs { dict lappend groups [list [dict get $r pin] [dict get $r edge]] $r }
    set gates {}
    dict for {key rs} $groups {
        lassign $key pin edge
        lassign [dict get $written pins $pin ${edge}_capacitance_range] lo hi
        set name "$cname $pin ${edge}_capacitance_range"
        set items [lmap r $rs {
            set ceq [dict get $r ceq]
            list [range_nearest $lo $hi $ceq] $ceq [dict get $r id]
        }]
        lappend gates [rx_worst_gate "$name: reported range vs delay-equivalent cap (worst of [llength $rs] conditions)" cap $items]
        set ceqs [lmap r $rs { dict get $r ceq }]
        set min [::tcl::mathfunc::min {*}$ceqs]
        set max [::tcl::mathfunc::max {*}$ceqs]
        lappend gates [gate "$name min vs smallest delay-equivalent cap" cap $lo $min \
            "smallest: [dict get [lindex $rs [lsearch -real $ceqs $min]] id]"]
        lappend gates [gate "$name max vs largest delay-equivalent cap" cap $hi $max \
            "largest: [dict get [lindex $rs [lsearch -real $ceqs $max]] id]"]
    }
    return $gates
}

# rx_cap_for_delay caps delays target -- {cap end}: the cap of a sweep
# (caps increasing, delays their driven-node delays) at which the delay
# reaches target, linear between the neighbouring caps; end is lo or hi
# when target lies beyond that end of the sweep (the cap is clamped there),
# else "". An error if the delays do not increase with the cap.
proc ::chargesheet::check::rx_cap_for_delay {caps delays target} {
    for {set i 1} {$i < [llength $delays]} {incr i} {
        if {[lindex $delays $i] <= [lindex $delays $i-1]} {
            return -code error "receiver range check: the driven-node delay does not grow with the grounded cap ([lindex $caps $i-1] F: [lindex $delays $i-1] s, [lindex $caps $i] F: [lindex $delays $i] s)"
        }
    }
    if {$target <= [lindex $delays 0]} { return [list [lindex $caps 0] lo] }
    if {$target >= [lindex $delays end]} { return [list [lindex $caps end] hi] }
    set i [lsearch -exact -real -sorted -increasing -bisect $delays $target]
    lassign [lrange $caps $i $i+1] c0 c1
    lassign [lrange $delays $i $i+1] d0 d1
    return [list [expr {$c0 + ($c1 - $c0) * ($target - $d0) / ($d1 - $d0)}] ""]
}

# rc_limited kit cell netlist written ?-receiver DICT? ?-skip PINS? -- report only (no
# gate): ideal linear ramps (rc_limited slews, each the time between the
# slew thresholds) through each rc_limited r into the pin, each sensitising
# state, the arc's output at rc_limited load_index; the cell vs the
# two-segment model looked up as receiver_replay does. The ramps stay
# linear whatever driver waveform the written library declares: the
# documented condition (spec/brief.tcl `receiver` rc_limited) states ideal
# ramps. Result: dict {rows {{pin edge slew r label to load cell_delay
# model_delay delay_err cell_slew model_slew slew_err} ...} pool}.
proc ::chargesheet::check::rc_limited {kit cell netlist written args} {
    set receiver [rx_receiver rc_limited $args]
    set skip [rx_skip rc_limited $args]
    set rc [dict get $receiver rc_limited]
    set cname [dict get $cell name]
    set derate [dict get $kit thresholds slew_derate]
    set items {}
    set meta {}
    foreach arc [::chargesheet::cells::arcs $cell] {
        set pin [dict get $arc from]; set to [dict get $arc to]
        if {$pin in $skip} continue
        set axis [dict get [rx_written_arc $cell $written $pin $to] loads]
        set k [::chargesheet::cells::axis_index $axis [dict get $rc load_index]]
        set load [expr {$k eq "" ? "" : [lindex $axis $k]}]
        if {$load eq ""} {
            return -code error "cell $cname pin $pin: rc_limited load_index [dict get $rc load_index] is not on the written load axis of $pin -> $to"
        }
        foreach edge {rise fall} {
            foreach s [dict get $rc slews] {
                foreach r [dict get $rc r] {
                    foreach st [dict get $arc switching] {
                        set label [::chargesheet::cells::state_label [dict get $st side]]
                        set side [string map {" " _ = ""} $label]
                        set id "$edge.s[format %.4g $s].r$r.$to.$side"
                        set c [dict create id $id edge $edge to $to mode switching load $load]
                        rx_lookup $cell $written $pin $c ""
                        set drive [dict create in_edge $edge slew [expr {$s / $derate}] r $r \
                            text [expr {$r == 0 ? "VDRV0 drvin $pin 0" : "RDRV drvin $pin $r"}] \
                            note "an ideal ramp through a resistor"]
                        # A deck per pin, edge, side state and kind of drive (R or none).
                        set deck "rxrc.$cname.$pin.$edge.$to.$side.[expr {$r == 0 ? "direct" : "r"}]"
                        lappend items [list $deck.cell $pin $edge $drive [list cell [dict get $st side] $to $load]]
                        lappend meta [list $pin $c $drive $deck \
                            [dict create pin $pin edge $edge slew $s r $r label $label to $to load $load]]
                    }
                }
            }
        }
    }
    set models {}
    set meta [lmap m $meta cr [rx_sweep $kit $cell $netlist $items] {
        lassign $m pin c drive deck row
        lassign $cr d sl
        lassign [rx_lookup $cell $written $pin $c $sl] c1 c2
        lappend models [list $deck.model $pin [dict get $c edge] $drive [list model $c1 $c2]]
        dict merge $row [dict create cell_delay $d cell_slew $sl]
    }]
    set rows [lmap row $meta mr [rx_sweep $kit $cell $netlist $models] {
        lassign $mr d sl
        dict merge $row [dict create model_delay $d model_slew $sl \
            delay_err [expr {$d - [dict get $row cell_delay]}] \
            slew_err [expr {$sl - [dict get $row cell_slew]}]]
    }]
    variable rx_pool
    return [dict create rows $rows pool $rx_pool]
}
