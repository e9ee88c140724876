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
#                      delay (bisection by count) against the written
#                      rise/fall_capacitance_range (class cap)
#   rc_limited         ideal ramps through R, cell vs model: reported only
#
# Two decks: check/decks/receiver.sp, a .control loop over points that share
# a driver and differ in what is swept (the cell's load, the model's C1 and
# C2, a grounded cap, the ramp and series R), and receiver_bisect.sp, the
# range's bisection inside ngspice; stimulus and thresholds from
# check/stimulus.tcl. Nothing from measure/ or decks/templates/. Every
# procedure takes ?-receiver DICT? (default: the spec's receiver block).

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
    #   bisect_steps, bisect_span: capacitance_range bisection count, and
    #     the span below the written min and above the written max.
    variable settings
    dict set settings receiver [dict create settle 20e-12 step 1e-12 steps 5000 \
        window 1e-9 r_drive 2e4 tau_factor 20 cap_floor 10e-15 w_width 0.01 \
        bisect_steps 12 bisect_span 2.0]
    # Pool use of the last receiver procedure: {calls N jobs N ran N hits N}.
    variable rx_pool {}
}

# rx_receiver what argv -- the receiver block in use: -receiver DICT, else
# the spec's. Error naming the procedure on any other argument.
proc ::chargesheet::check::rx_receiver {what argv} {
    set a [::chargesheet::common::parse_key_args $what $argv {-receiver} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "$what: unexpected arguments [dict get $a rest]"
    }
    variable rx_pool [dict create calls 0 jobs 0 ran 0 hits 0]
    if {[dict exists $a opts -receiver]} { return [dict get $a opts -receiver] }
    return [dict get [spec] receiver]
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

# rx_same a b -- 1 if a and b agree to the 7 digits ngspice prints.
proc ::chargesheet::check::rx_same {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}]
}

# rx_other edge -- the opposite edge.
proc ::chargesheet::check::rx_other {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# rx_written_arc cell written pin to -- the written arc pin -> to, or an
# error naming the cell, pin and output.
proc ::chargesheet::check::rx_written_arc {cell written pin to} {
    foreach a [dict get $written arcs] {
        if {[dict get $a from] eq $pin && [dict get $a to] eq $to} { return $a }
    }
    return -code error "cell [dict get $cell name] pin $pin: no written arc $pin -> $to"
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

# rx_drive kit cell receiver pin cond -- how a condition's driver moves the
# pin: dict {text in_edge slew r note}. text: the driver's lines, input on
# node drvin (the deck's ramp), output on the pin itself (r 0) or through
# RDRV; in_edge: the ramp's edge; slew: its library transition.
proc ::chargesheet::check::rx_drive {kit cell receiver pin cond} {
    set name [dict get $cond driver]
    set what "cell [dict get $cell name] pin $pin condition [dict get $cond id]"
    if {![dict exists $receiver drivers $name]} {
        return -code error "$what: driver $name not in the receiver block"
    }
    set d [dict get $receiver drivers $name]
    set r [dict get $d r]
    set out [expr {$r == 0 ? $pin : "drvout"}]
    set slew [lindex [dict get $kit slews] [dict get $d slew_index]]
    if {$slew eq ""} {
        return -code error "$what: driver $name slew_index [dict get $d slew_index] is not on the kit's slew axis"
    }
    switch -- [dict get $d kind] {
        inverter {
            set in_edge [rx_other [dict get $cond edge]]
            set lines [list \
                "XDN $out drvin VGND VGND sky130_fd_pr__nfet_01v8 w=[dict get $d wn] l=[dict get $d l]" \
                "XDP $out drvin VPWR VPWR sky130_fd_pr__pfet_01v8 w=[dict get $d wp] l=[dict get $d l]"]
            set note "driver $name: inverter wn [dict get $d wn] wp [dict get $d wp] l [dict get $d l] um"
        }
        cell {
            set sd [::chargesheet::cells::self_driver $cell [dict get $cond edge]]
            set in_edge [dict get $sd in_edge]
            set lines {}
            set ports {}
            foreach p [dict get $cell port_order] {
                if {[dict exists $cell pins $p pg_type]} {
                    lappend ports $p
                } elseif {$p eq [dict get $sd from]} {
                    lappend ports drvin
                } elseif {$p eq [dict get $sd to]} {
                    lappend ports $out
                } elseif {[dict exists $sd side $p]} {
                    lappend ports drvside_$p
                    lappend lines "VDSIDE_$p drvside_$p 0 [expr {[dict get $sd side $p] ? [dict get $kit vdd] : 0}]"
                } else {
                    lappend ports drvopen_$p
                }
            }
            lappend lines "XDRV $ports [dict get $cell name]"
            set note "driver $name: the cell [dict get $sd from] -> [dict get $sd to]\
                ([::chargesheet::cells::state_label [dict get $sd side]])"
        }
        default {
            return -code error "$what: driver $name has unknown kind [dict get $d kind]"
        }
    }
    if {$r != 0} { lappend lines "RDRV drvout $pin $r" }
    return [dict create text [join $lines \n] in_edge $in_edge slew $slew r $r \
        note "$note, $r ohm, ramp [format %.4g $slew] s (kit slew index [dict get $d slew_index])"]
}

# rx_tstop kit drive cmax -- {tstop tstep} of a run whose largest
# capacitance is cmax (at least cap_floor): long enough for a capacitance
# written 1000x too large to cross every threshold and fail on value.
proc ::chargesheet::check::rx_tstop {kit drive cmax} {
    set t0 [setting receiver settle]
    lassign [ramp_points $kit [dict get $drive slew] [dict get $drive in_edge] $t0] - - dt1
    set cmax [expr {max([setting receiver cap_floor], $cmax)}]
    set tstop [expr {$dt1 + [setting receiver window] + [setting receiver tau_factor] \
        * ([dict get $drive r] + [setting receiver r_drive]) * $cmax}]
    return [list $tstop [expr {max([setting receiver step], $tstop / [setting receiver steps])}]]
}

# rx_driver_lines drive -- the driver's lines with RDRV's value as R: two
# drives whose lines agree here differ at most in the series resistor.
proc ::chargesheet::check::rx_driver_lines {drive} {
    return [regsub -line {^(RDRV \S+ \S+) \S+$} [dict get $drive text] {\1 R}]
}

# rx_job kit cell netlist name pin edge points -- one batched receiver.sp
# deck: a transient per point {drive load}, in a .control loop. The points
# share the driver (up to its series resistor) and the kind of load; what
# differs is swept: the driver's ramp, RDRV, and the load's value:
#   {cell SIDE TO CLOAD}  the cell, side inputs at SIDE, TO on CLOAD (swept)
#   {model C1 C2}         the two-segment receiver model (CRX1 and FRX2's
#                         gain swept)
#   {cap C}               a grounded cap (CPIN swept)
# tstop and step grow with the largest capacitance of each point.
proc ::chargesheet::check::rx_job {kit cell netlist name pin edge points} {
    set t0 [setting receiver settle]
    lassign [lindex $points 0] drive load
    set kind [lindex $load 0]
    set cols [dict create ramp_end {} stop {} step {}]
    set labels {}
    foreach pt $points {
        lassign $pt d l
        if {[lindex $l 0] ne $kind || [rx_driver_lines $d] ne [rx_driver_lines $drive]
                || [dict get $d in_edge] ne [dict get $drive in_edge]
                || ($kind eq "cell" && [lrange $l 0 2] ne [lrange $load 0 2])} {
            return -code error "receiver check $name: the points of one deck must share the driver and the load but for the swept values"
        }
        lassign [ramp_points $kit [dict get $d slew] [dict get $d in_edge] $t0] - - dt1
        set cmax 0.0
        switch -- $kind {
            cell {
                dict lappend cols cload [rx_num [lindex $l 3]]
                set what "[lindex $l 2] on [rx_num [lindex $l 3]] F"
            }
            model {
                lassign $l - c1 c2
                set cmax [expr {max(abs($c1), abs($c2))}]
                dict lappend cols c1 [rx_num $c1]
                dict lappend cols gain [rx_num [expr {($c2 - $c1) * 1e15}]]
                set what "C1 [rx_num $c1] F, C2 [rx_num $c2] F"
            }
            cap {
                set cmax [expr {abs([lindex $l 1])}]
                dict lappend cols cpin [rx_num [lindex $l 1]]
                set what "cap [rx_num [lindex $l 1]] F"
            }
            default { return -code error "receiver check $name: unknown load $kind" }
        }
        if {[dict get $d r] != 0} { dict lappend cols rdrv [dict get $d r] }
        lassign [rx_tstop $kit $d $cmax] tstop tstep
        dict lappend cols ramp_end [rx_num $dt1]
        dict lappend cols stop [format %.6g $tstop]
        dict lappend cols step [format %.4g $tstep]
        lappend labels "ramp [format %.4g [dict get $d slew]] s, [dict get $d r] ohm, $what"
    }
    switch -- $kind {
        cell {
            lassign $load - side to
            set text "[sources $kit $side]\nCLOAD $to 0 1e-15\nXDUT [dict get $cell port_order] [dict get $cell name]"
            set note "the cell ([::chargesheet::cells::state_label $side]) with $to on CLOAD"
            set alters [list "alter CLOAD = cload\[k\]"]
        }
        model {
            # (C2-C1) w(v) dv/dt, w = 0.5 (1 +- tanh(x/a)), x = v - vth,
            # drawn as d/dt of its charge (C2-C1) * 0.5 (x +- a ln cosh(x/a))
            # (ln cosh written so that it cannot overflow): the normalised
            # charge on a behavioural source, a 1 fF capacitor carries its
            # derivative and a CCCS of gain (C2-C1)/1 fF draws it from the
            # pin. The current `(C2-C1)*w*ddt(v)` stalled on "timestep too
            # small" when C2 was 1000x C1 (a planted unit fault), and at 1 ps
            # steps missed the fine-step slew by 0.7 % where this form
            # missed by 0.02 %.
            set sign [expr {$edge eq "rise" ? "+" : "-"}]
            set a [setting receiver w_width]
            set x "(v($pin)-[vth $kit input $edge])"
            set q "0.5*($x${sign}$a*(abs($x/$a)+ln(1+exp(-2*abs($x/$a)))))"
            set text [join [list "CRX1 $pin 0 1e-15" "BRXQ rxq 0 V=$q" \
                "CRXQ rxq rxqm 1e-15" "VRXQ rxqm 0 0" "FRX2 $pin 0 VRXQ 1"] \n]
            set note "the receiver model: C1 on CRX1, (C2-C1) / 1 fF as FRX2's gain"
            set alters [list "alter CRX1 = c1\[k\]" "alter FRX2 gain = gain\[k\]"]
        }
        cap {
            set text "CPIN $pin 0 1e-15"
            set note "a grounded cap CPIN"
            set alters [list "alter CPIN = cpin\[k\]"]
        }
    }
    if {[dict get $drive r] != 0} { lappend alters "alter RDRV = rdrv\[k\]" }
    set lines [list "* The points, an entry each: [join [dict keys $cols] {, }]."]
    dict for {c v} $cols { lappend lines "compose $c values [padded $v]" }
    lassign [ramp_points $kit [dict get $drive slew] [dict get $drive in_edge] $t0] dv0 dv1
    set lo [vth $kit slew_lower $edge]; set hi [vth $kit slew_upper $edge]
    lassign [expr {$edge eq "rise" ? [list $lo $hi] : [list $hi $lo]}] vs1 vs2
    set j [job $kit $cell $netlist $name receiver.sp [dict create \
        PIN $pin EDGE $edge DRIVE_NOTE [dict get $drive note] LOAD_NOTE $note \
        SWEEP_NOTE "[join [dict keys $cols] {, }]" \
        DRIVE_EDGE [dict get $drive in_edge] DRIVER [dict get $drive text] LOAD $text \
        DV0 $dv0 DV1 $dv1 DT0 $t0 POINTS [join $lines \n] \
        ALTERS [join [lmap l $alters { string cat "  " $l }] \n] \
        VTH_DRV [vth $kit input [dict get $drive in_edge]] VTH [vth $kit input $edge] \
        VS1 $vs1 VS2 $vs2]]
    dict set j points $labels
    return $j
}

# rx_bisect_job kit cell netlist name pin edge drive targets -- one
# receiver_bisect.sp deck: for each target {delay lo hi}, bisect_steps
# steps on a grounded cap driven by `drive` (geometric midpoints by count).
proc ::chargesheet::check::rx_bisect_job {kit cell netlist name pin edge drive targets} {
    set t0 [setting receiver settle]
    lassign [ramp_points $kit [dict get $drive slew] [dict get $drive in_edge] $t0] dv0 dv1 dt1
    # tstop = tbase + tau * max(C, cap_floor), as rx_tstop.
    set tau [expr {[setting receiver tau_factor] * ([dict get $drive r] + [setting receiver r_drive])}]
    set tbase [expr {$dt1 + [setting receiver window]}]
    set j [job $kit $cell $netlist $name receiver_bisect.sp [dict create \
        PIN $pin EDGE $edge DRIVE_NOTE [dict get $drive note] \
        DRIVE_EDGE [dict get $drive in_edge] DRIVER [dict get $drive text] \
        DV0 $dv0 DV1 $dv1 DT0 $t0 DT1 [rx_num $dt1] \
        TARGETS [padded [lmap t $targets { rx_num [lindex $t 0] }]] \
        LOS [padded [lmap t $targets { rx_num [lindex $t 1] }]] \
        HIS [padded [lmap t $targets { rx_num [lindex $t 2] }]] \
        STEPS [setting receiver bisect_steps] \
        TBASE [rx_num $tbase] TAU [rx_num $tau] CAP_FLOOR [setting receiver cap_floor] \
        TSTEP_MIN [setting receiver step] STEPS_PER_RUN [setting receiver steps] \
        VTH_DRV [vth $kit input [dict get $drive in_edge]] VTH [vth $kit input $edge]]]
    dict set j points [lmap t $targets { format "target %.6g s" [lindex $t 0] }]
    return $j
}


# rx_sweep kit cell netlist items -- run receiver.sp points, batched: items
# are {deck pin edge drive load}; the items naming one deck become its
# points (rx_job), in order. One pool call. Result: {delay slew} per item,
# in order: the driven-node delay, and the pin's transition between the
# slew thresholds / derate.
proc ::chargesheet::check::rx_sweep {kit cell netlist items} {
    set decks [dict create]
    set where {}
    foreach it $items {
        lassign $it deck pin edge drive load
        if {![dict exists $decks $deck]} { dict set decks $deck [list $pin $edge {}] }
        set pts [lindex [dict get $decks $deck] 2]
        lappend where [list $deck [llength $pts]]
        lappend pts [list $drive $load]
        dict set decks $deck [list $pin $edge $pts]
    }
    set jobs {}
    dict for {deck d} $decks {
        lassign $d pin edge pts
        lappend jobs [rx_job $kit $cell $netlist $deck $pin $edge $pts]
    }
    set res [rx_run $jobs]
    set derate [dict get $kit thresholds slew_derate]
    return [lmap w $where {
        lassign $w deck k
        set r [dict get $res $deck]
        list [::chargesheet::pool::point_value $r $k node_delay] \
            [expr {[::chargesheet::pool::point_value $r $k node_slew] / $derate}]
    }]
}

# rx_deck cell pin cond what -- the name of the batched deck a condition's
# run belongs to: conditions that differ only in their load share one.
proc ::chargesheet::check::rx_deck {cell pin cond what} {
    set side [string map {" " _ = ""} [dict get $cond label]]
    return "rx.[dict get $cell name].$pin.[dict get $cond edge].[dict get $cond driver].[dict get $cond to].[dict get $cond mode].$side.$what"
}

# rx_cell_round kit cell netlist receiver conds -- run (a) of every
# condition (driver + R + the cell), one pool call, a deck per driver, edge
# and side state; the same deck texts in every procedure, so the cache
# serves them once. Result: list of {pin cond drive delay slew}, in the
# order of conds.
proc ::chargesheet::check::rx_cell_round {kit cell netlist receiver conds} {
    set items {}
    set meta {}
    foreach {pin c} $conds {
        set drive [rx_drive $kit $cell $receiver $pin $c]
        lappend items [list [rx_deck $cell $pin $c cell] $pin [dict get $c edge] $drive \
            [list cell [dict get $c side] [dict get $c to] [dict get $c load]]]
        lappend meta [list $pin $c $drive]
    }
    return [lmap m $meta r [rx_sweep $kit $cell $netlist $items] { concat $m $r }]
}

# rx_worst_gate name class items -- gate the worst of items ({got want
# note}) by |err| / bound, as arc_points does; the note names it.
proc ::chargesheet::check::rx_worst_gate {name class items} {
    set score -1.0
    foreach it $items {
        lassign $it got want note
        set c [compare $got $want [limit $class]]
        set s [expr {abs([dict get $c err]) / [dict get $c bound]}]
        if {$s > $score} { set score $s; set worst $it }
    }
    lassign $worst got want note
    return [gate $name $class $got $want "worst: $note"]
}

# receiver_replay kit cell netlist written ?-receiver DICT? -- per input
# pin, edge and documented condition: the driven node's delay and slew with
# the cell (a) and with the written two-segment receiver model (b), C1/C2
# looked up at the pin's transition measured in (a) and the condition's
# load. Gates per pin and edge (worst condition): delay (class delay), slew
# (class slew), got = model, want = cell. Result: dict {gates {...} runs
# {{id pin edge driver mode label load cell_delay model_delay cell_slew
# model_slew lookup_slew c1 c2} ...} pool {calls jobs ran hits}}.
proc ::chargesheet::check::receiver_replay {kit cell netlist written args} {
    set receiver [rx_receiver receiver_replay $args]
    set cname [dict get $cell name]
    set conds [rx_conditions $cell $written $receiver]
    foreach {pin c} $conds { rx_lookup $cell $written $pin $c "" }
    set cellruns [rx_cell_round $kit $cell $netlist $receiver $conds]
    set items {}
    set runs {}
    foreach cr $cellruns {
        lassign $cr pin c drive delay slew
        lassign [rx_lookup $cell $written $pin $c $slew] c1 c2
        # One deck per driver and edge: the model's values are swept.
        set deck "rx.$cname.$pin.[dict get $c edge].[dict get $c driver].model"
        lappend items [list $deck $pin [dict get $c edge] $drive [list model $c1 $c2]]
        lappend runs [dict create id [dict get $c id] pin $pin edge [dict get $c edge] \
            driver [dict get $c driver] mode [dict get $c mode] label [dict get $c label] \
            load [dict get $c load] cell_delay $delay model_delay {} cell_slew $slew \
            model_slew {} lookup_slew $slew c1 $c1 c2 $c2]
    }
    set groups [dict create]
    set runs [lmap r $runs m [rx_sweep $kit $cell $netlist $items] {
        lassign $m d s
        dict set r model_delay $d
        dict set r model_slew $s
        dict lappend groups [list [dict get $r pin] [dict get $r edge]] $r
        set r
    }]
    set gates {}
    dict for {key rs} $groups {
        lassign $key pin edge
        set n [llength $rs]
        foreach {what class md cd} {delay delay model_delay cell_delay slew slew model_slew cell_slew} {
            lappend gates [rx_worst_gate \
                "$cname $pin $edge receiver replay: driven-node $what, C1/C2 model vs cell (worst of $n conditions)" \
                $class [lmap r $rs { list [dict get $r $md] [dict get $r $cd] [dict get $r id] }]]
        }
    }
    variable rx_pool
    return [dict create gates $gates runs $runs pool $rx_pool]
}

# capacitance_range kit cell netlist written ?-receiver DICT? -- per input
# pin, edge and condition, the delay-equivalent cap: the grounded cap at the
# pin that gives run (a)'s driven-node delay, by bisection (bisect_steps, by
# count, geometric midpoints, all conditions in one pool call per step) over
# min/span .. max*span of the written range. Gates per pin and edge (class
# cap): the cap clamped into the written range vs the cap (worst
# condition); written min vs the smallest cap; written max vs the largest.
# Result: dict {gates runs {{id pin edge driver mode label load ceq
# cell_delay at_span_end} ...} pool}; at_span_end lo|hi when the bisection
# never left that end of the span (the cap lies beyond it), else "".
# The span is taken from min and max of the pair, so a range written
# swapped is searched over the same span and fails on value.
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
    set span [setting receiver bisect_span]
    set state {}
    foreach cr [rx_cell_round $kit $cell $netlist $receiver $conds] {
        lassign $cr pin c drive delay
        set range [dict get $written pins $pin [dict get $c edge]_capacitance_range]
        set lo [expr {min(abs([lindex $range 0]), abs([lindex $range 1])) / $span}]
        set hi [expr {max(abs([lindex $range 0]), abs([lindex $range 1])) * $span}]
        lappend state [dict create pin $pin cond $c drive $drive target $delay \
            lo $lo hi $hi lo0 $lo hi0 $hi]
    }
    # The bisection runs inside ngspice: a deck per pin, edge and driver,
    # a point per condition (its target delay and span).
    set decks [dict create]
    set where {}
    foreach s $state {
        set c [dict get $s cond]
        set deck "rx.$cname.[dict get $s pin].[dict get $c edge].[dict get $c driver].bisect"
        if {![dict exists $decks $deck]} {
            dict set decks $deck [list [dict get $s pin] [dict get $c edge] [dict get $s drive] {}]
        }
        lassign [dict get $decks $deck] p e d targets
        lappend where [list $deck [llength $targets]]
        lappend targets [list [dict get $s target] [dict get $s lo] [dict get $s hi]]
        dict set decks $deck [list $p $e $d $targets]
    }
    set jobs {}
    dict for {deck v} $decks {
        lassign $v p e d targets
        lappend jobs [rx_bisect_job $kit $cell $netlist $deck $p $e $d $targets]
    }
    set res [rx_run $jobs]
    set state [lmap s $state w $where {
        lassign $w deck k
        dict set s lo [::chargesheet::pool::point_value [dict get $res $deck] $k lo]
        dict set s hi [::chargesheet::pool::point_value [dict get $res $deck] $k hi]
        dict set s deck [dict get $res $deck deck_path]
    }]
    set runs {}
    set groups [dict create]
    foreach s $state {
        set c [dict get $s cond]
        set r [dict create id [dict get $c id] pin [dict get $s pin] edge [dict get $c edge] \
            driver [dict get $c driver] mode [dict get $c mode] label [dict get $c label] \
            load [dict get $c load] ceq [expr {sqrt([dict get $s lo] * [dict get $s hi])}] \
            cell_delay [dict get $s target] at_span_end [expr {
                [rx_same [dict get $s lo] [dict get $s lo0]] ? "lo" :
                [rx_same [dict get $s hi] [dict get $s hi0]] ? "hi" : ""}]]
        lappend runs $r
        dict lappend groups [list [dict get $s pin] [dict get $c edge]] $r
    }
    set gates {}
    dict for {key rs} $groups {
        lassign $key pin edge
        lassign [dict get $written pins $pin ${edge}_capacitance_range] lo hi
        set name "$cname $pin ${edge}_capacitance_range"
        set items [lmap r $rs {
            set ceq [dict get $r ceq]
            list [range_nearest $lo $hi $ceq] $ceq [dict get $r id]
        }]
        lappend gates [rx_worst_gate "$name: written range vs delay-equivalent cap (worst of [llength $rs] conditions)" cap $items]
        set ceqs [lmap r $rs { dict get $r ceq }]
        set min [::tcl::mathfunc::min {*}$ceqs]
        set max [::tcl::mathfunc::max {*}$ceqs]
        lappend gates [gate "$name min vs smallest delay-equivalent cap" cap $lo $min \
            "smallest: [dict get [lindex $rs [lsearch -real $ceqs $min]] id]"]
        lappend gates [gate "$name max vs largest delay-equivalent cap" cap $hi $max \
            "largest: [dict get [lindex $rs [lsearch -real $ceqs $max]] id]"]
    }
    variable rx_pool
    return [dict create gates $gates runs $runs pool $rx_pool]
}

# rc_limited kit cell netlist written ?-receiver DICT? -- report only (no
# gate): ideal linear ramps (rc_limited slews, each the time between the
# slew thresholds) through each rc_limited r into the pin, each sensitising
# state, the arc's output at rc_limited load_index; the cell vs the
# two-segment model looked up as receiver_replay does. Result: dict {rows
# {{pin edge slew r label to load cell_delay model_delay delay_err cell_slew
# model_slew slew_err} ...} pool}.
proc ::chargesheet::check::rc_limited {kit cell netlist written args} {
    set receiver [rx_receiver rc_limited $args]
    set rc [dict get $receiver rc_limited]
    set cname [dict get $cell name]
    set derate [dict get $kit thresholds slew_derate]
    set items {}
    set meta {}
    foreach arc [::chargesheet::cells::arcs $cell] {
        set pin [dict get $arc from]; set to [dict get $arc to]
        set axis [dict get [rx_written_arc $cell $written $pin $to] loads]
        set load [lindex $axis [dict get $rc load_index]]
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
