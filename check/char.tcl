# chargesheet::check characterisation checks -- each written Liberty entry
# type against an independent simulation: decks under check/decks/ that
# share nothing with the templates under test (decks/templates/).
#
#   ac_held     held pin capacitance of each receiver window at the slow end
#               of the slew axis (quasi-static) vs an AC small-signal run,
#               integrated over the same bias range, every hold condition
#               (class cap)
#   replay      rise/fall_capacitance and capacitance: a driver and series
#               resistor drive the pin, then a grounded cap of the written
#               value; driven-node delay (class delay) and the cap that
#               reproduces it, bisected inside ngspice (class cap), per edge
#               and driver, the worst of every sensitising side state
# arcs.tcl checks the timing groups (NLDM and receiver tables at midpoints,
# timing_sense, max_capacitance); receiver.tcl the receiver model under
# gate drivers and the capacitance range.
#
# The written values come from the Liberty file read back
# (chargesheet::write::read_liberty), so a fault in writing is caught too.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::decks
package require chargesheet::pool
package require chargesheet::kit
package require chargesheet::fit

namespace eval ::chargesheet::check {
    # Independent-check settings (documented in docs/settings.md):
    #   drivers: the replay's inverting drivers, weak and strong, with the
    #     series resistor between driver and pin.
    #   driver_slew_index: kit slew-axis point at the driver's input.
    #   ac_freq, ac_points: AC frequency and bias intervals over the window.
    #     At 1 MHz a node behind an off device (pA: time constant ~10 us)
    #     stays frozen, as in a ns transient, while nodes behind conducting
    #     channels follow. Measured on tnand2 A (B=0 holds Y): a stack node
    #     that a transient charges through a source follower (A rising,
    #     window 2) is frozen in AC at its leakage-biased DC point: 1.41 fF
    #     at 1 MHz and 1 GHz, 1.32 fF at 1 Hz and 1 kHz and in a 1.5 to 50 ns
    #     transient; at 1 kHz the falling windows, where the node really is
    #     frozen, then miss by 6.5 %. No single frequency follows both.
    #   bisect_steps: replay bisection count; bisect_span: search range as a
    #     factor below/above the written value.
    #   step: the transient's maximum step; step_per_slew: a midpoint's
    #     maximum step is the larger of step and its input transition over
    #     this.
    variable settings
    dict set settings char [dict create \
        drivers {
            weak   {wn 0.65 wp 1.0 l 0.15 r 1000}
            strong {wn 5.2  wp 8.0 l 0.15 r 100}
        } \
        driver_slew_index 2 \
        ac_freq 1e6 \
        ac_points 18 \
        bisect_steps 12 \
        bisect_span 2.0 \
        step 1e-12 \
        step_per_slew 200 \
        settle 20e-12]
}


# deck_path name -- an independent check deck.
proc ::chargesheet::check::deck_path {name} {
    return [file join [::chargesheet::common::root check decks] $name]
}

# job kit cell netlist name template values ?outputs? ?directions? -- a pool
# job with the shared values; directions: the edge of each node the deck
# measures with cross=1 (decks::render).
proc ::chargesheet::check::job {kit cell netlist name template values {outputs {}} {directions {}}} {
    set v [dict merge [dict create \
        MODELS [::chargesheet::kit::model_lines $kit] \
        NETLIST [file normalize $netlist] VDD [dict get $kit vdd] \
        CELL [dict get $cell name] PORTS [dict get $cell port_order]] $values]
    return [dict create name $name outputs $outputs \
        deck [::chargesheet::decks::render [deck_path $template] $v -directions $directions] \
        models [concat [dict get $kit models files] [list [file normalize $netlist]]]]
}

# hold_conditions arc edge -- how the output is held for a pin edge: each
# holding side state of the function, or, where none holds it, the first
# sensitising state with an ideal source on the output at its level before
# the edge. Result: list of dicts {label side source {} | {OUT LEVEL}}.
proc ::chargesheet::check::hold_conditions {arc edge} {
    set out {}
    foreach h [dict get $arc held] {
        lappend out [dict create label [::chargesheet::cells::state_label [dict get $h side]] \
            side [dict get $h side] source {}]
    }
    if {[llength $out]} { return $out }
    set s [lindex [dict get $arc switching] 0]
    set in_before [expr {$edge eq "rise" ? 0 : 1}]
    set out_before [expr {[dict get $s sense] eq "positive" ? $in_before : !$in_before}]
    set to [dict get $arc to]
    return [list [dict create label "$to=$out_before (ideal source)" side [dict get $s side] \
        source [list $to $out_before]]]
}

# stacked_input cell pin -- 1 if a device the pin drives has a drain or
# source on an internal node (a series stack), from the description.
proc ::chargesheet::check::stacked_input {cell pin} {
    set ports [dict get $cell port_order]
    dict for {m d} [dict get $cell devices] {
        if {[dict get $d g] ne $pin} continue
        if {[dict get $d d] ni $ports || [dict get $d s] ni $ports} { return 1 }
    }
    return 0
}

# ac_biases window -- the AC check's bias points over a receiver window
# ({from V to V}): ac_points equal intervals, both ends included.
proc ::chargesheet::check::ac_biases {window} {
    set n [setting char ac_points]
    set v0 [dict get $window from]; set v1 [dict get $window to]
    set biases {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend biases [format %.6g [expr {$v0 + ($v1 - $v0) * $i / double($n)}]]
    }
    return $biases
}

# ac_mean cs biases -- the capacitances cs at the bias points averaged over
# their range (trapezoid): the charge over the window divided by its step.
proc ::chargesheet::check::ac_mean {cs biases} {
    set area 0.0
    for {set i 0} {$i < [llength $cs] - 1} {incr i} {
        set area [expr {$area + 0.5 * ([lindex $cs $i] + [lindex $cs $i+1]) \
            * ([lindex $biases $i+1] - [lindex $biases $i])}]
    }
    return [expr {$area / ([lindex $biases end] - [lindex $biases 0])}]
}

# ac_held kit cell netlist receiver config -- per input pin, edge, receiver
# window and hold condition: the AC capacitance averaged (trapezoid) over the
# window's bias range (as the written char_config states it), against the
# held value measured at the slowest input transition, where the pin moves
# slowly enough to be quasi-static (class cap; cap_stack_ac on an input of a
# series stack, stacked_input). receiver: the measurement's dict (pin
# -> arcs -> OUT -> edge -> held_conditions -> LABEL -> {c1 {..} c2 {..}}).
# skip: the pins whose receiver model (and so their held values) the run
# left out of the written library (check/left_out.tcl).
# Result: list of gate dicts.
proc ::chargesheet::check::ac_held {kit cell netlist receiver config {skip {}}} {
    set jobs {}
    set meta {}
    set vdd [dict get $kit vdd]
    foreach arc [::chargesheet::cells::arcs $cell] {
        set pin [dict get $arc from]
        if {$pin in $skip} continue
        set to [dict get $arc to]
        foreach edge {rise fall} {
            set windows [config_windows $kit $config $edge]
            set k 0
            foreach h [hold_conditions $arc $edge] {
                incr k
                set hold [sources $kit [dict get $h side]]
                if {[llength [dict get $h source]]} {
                    lassign [dict get $h source] out lvl
                    append hold "\nVHOLD_$out $out 0 [expr {$lvl ? $vdd : 0}]"
                }
                # Both windows' bias points in one deck, window 1's first.
                set name "ac.[dict get $cell name].$pin.$to.$edge.h$k"
                set all {}
                dict for {w win} $windows {
                    set biases [ac_biases $win]
                    lappend meta [list $name [llength $all] $pin $to $edge [dict get $h label] $w $biases]
                    lappend all {*}$biases
                }
                lappend jobs [job $kit $cell $netlist $name ac_cap.sp [dict create \
                    PIN $pin HOLD_NOTE [dict get $h label] \
                    HOLD_SOURCES $hold BIASES $all FREQ [setting char ac_freq]]]
            }
        }
    }
    set res [::chargesheet::pool::run $jobs]
    set gates {}
    set slew [lindex [dict get $kit slews] end]
    foreach m $meta {
        lassign $m name first pin to edge label w biases
        set all [lmap {k v} [dict get $res $name sequence] {
            expr {$k eq "cac" ? $v : [continue]}
        }]
        set cs [lrange $all $first [expr {$first + [llength $biases] - 1}]]
        if {[llength $cs] != [llength $biases]} {
            return -code error "ac check $name window $w: [llength $cs] values for [llength $biases] bias points (deck [dict get $res $name deck_path])"
        }
        set cac [ac_mean $cs $biases]
        set conds [dict get $receiver $pin arcs $to $edge held_conditions]
        if {![dict exists $conds $label]} {
            return -code error "cell [dict get $cell name] pin $pin $edge: no held value measured for hold condition $label (measured: [dict keys $conds])"
        }
        set held [lindex [dict get $conds $label c$w] end]
        lappend gates [gate "[dict get $cell name] $pin $edge held C$w ($label): pincap at the slowest transition vs AC" \
            [expr {[stacked_input $cell $pin] ? "cap_stack_ac" : "cap"}] \
            $held $cac \
            [format "input transition %.4g ns; AC at %g Hz, %d bias points %s..%s V" \
                [expr {$slew * 1e9}] [setting char ac_freq] [llength $biases] [lindex $biases 0] [lindex $biases end]]]
    }
    return $gates
}

# replay_drive kit arc edge drv waves -- what both replay decks share: the
# driver, the pin's edge and thresholds and the waveform dump. Result: dict
# {values PLACEHOLDERS outs FILES d DRIVER t0 S dt1 S} (an inverting
# driver: its input ramps the other way, t0 to dt1). The driver's input
# stays a linear ramp whatever driver waveform the library declares: it
# feeds a gate driver (a documented condition), not a characterised pin.
proc ::chargesheet::check::replay_drive {kit arc edge drv waves} {
    set d [dict get [setting char drivers] $drv]
    set pin [dict get $arc from]
    set de [expr {$edge eq "rise" ? "fall" : "rise"}]
    set slew [lindex [dict get $kit slews] [setting char driver_slew_index]]
    set t0 [setting char settle]
    lassign [ramp_points $kit $slew $de $t0] dv0 dv1 dt1
    set lo [vth $kit slew_lower $edge]; set hi [vth $kit slew_upper $edge]
    lassign [expr {$edge eq "rise" ? [list $lo $hi] : [list $hi $lo]}] vs1 vs2
    set wl ""
    set outs {}
    if {$waves ne ""} {
        # The driven node only: the report plots it (flow::replay_panel).
        set wl "wrdata $waves v($pin)"
        set outs [list $waves]
    }
    return [dict create d $d t0 $t0 dt1 $dt1 outs $outs values [dict create \
        DRIVER $drv WN [dict get $d wn] WP [dict get $d wp] L [dict get $d l] R [dict get $d r] \
        PIN $pin EDGE $edge DRIVE_EDGE $de DV0 $dv0 DV1 $dv1 DT0 $t0 \
        VTH_DRV [vth $kit input $de] VTH [vth $kit input $edge] VS1 $vs1 VS2 $vs2 WAVES $wl]]
}

# replay_job kit cell netlist arc edge drv side outload name ?waves? -- one
# replay deck (check/decks/replay.sp): the driver drives the cell, side
# inputs at `side`, the arc's output on outload. (The grounded cap of the
# written value runs in replay_bisect_job's deck.)
proc ::chargesheet::check::replay_job {kit cell netlist arc edge drv side outload name {waves ""}} {
    set r [replay_drive $kit $arc $edge $drv $waves]
    set t0 [dict get $r t0]
    set full [expr {[dict get $r dt1] - $t0}]
    set l "[sources $kit $side]\nCOUT [dict get $arc to] 0 $outload\nXDUT [dict get $cell port_order] [dict get $cell name]"
    set note "the cell, output [dict get $arc to] on $outload F"
    lassign [replay_window [dict get $r d]] after
    set tstop [::chargesheet::decks::stop_time [expr {$t0 + $full + $after}]]
    return [job $kit $cell $netlist $name replay.sp [dict merge [dict get $r values] [dict create \
        LOAD_NOTE $note LOAD $l DT1 [expr {$t0 + $full}] \
        TSTEP [setting char step] TSTOP $tstop]] [dict get $r outs]]
}

# replay_window d -- {after tau steps} of a replay run with driver d: it
# lasts the ramp, then `after` s plus `tau` s per farad on the pin (long
# enough for any cap a faulty file might name: a unit off by 1000 must fail
# on value, not on a deck that ended too early), with a step of at least
# tstop / steps.
proc ::chargesheet::check::replay_window {d} {
    return [list 1e-9 [expr {20 * ([dict get $d r] + 2e4)}] 5000]
}

# replay_bisect_job kit cell netlist arc edge drv cw targets name ?waves? --
# one check/decks/replay_bisect.sp deck: the driver drives a grounded cap
# of the written value cw (point 0), then bisects the cap for each target
# delay (points 1 ...), bisect_steps steps by count over cw/bisect_span ..
# cw*bisect_span.
proc ::chargesheet::check::replay_bisect_job {kit cell netlist arc edge drv cw targets name {waves ""}} {
    set r [replay_drive $kit $arc $edge $drv $waves]
    set dt1 [dict get $r dt1]
    set span [setting char bisect_span]
    lassign [replay_window [dict get $r d]] after tau steps
    set j [job $kit $cell $netlist $name replay_bisect.sp [dict merge [dict get $r values] [dict create \
        CW [format %.6e $cw] \
        LO [format %.6e [expr {$cw / $span}]] HI [format %.6e [expr {$cw * $span}]] \
        STEPS [setting char bisect_steps] TARGETS [::chargesheet::decks::vector [lmap t $targets { format %.7e $t }]] \
        DT1 $dt1 TBASE [format %.6e [expr {$dt1 + $after}]] TAU [format %.6e $tau] \
        TSTEP_MIN [setting char step] STEPS_PER_RUN $steps]] [dict get $r outs]]
    dict set j points [concat [list "written [format %.6e $cw] F"] \
        [lmap t $targets { format "target %.6g s" $t }]]
    return $j
}

# replay kit cell netlist written loads -- for each input pin, edge and
# driver: the driven node's delay with the cell (a deck per state), with a
# grounded cap of the written value (rise_capacitance for a rising pin),
# and the cap found by bisection (bisect_steps, by count, inside ngspice:
# one deck per pin, edge and driver, a point per state) that reproduces the
# cell's delay. loads: dict pin -> the output load used when the pin cap was
# measured. Result: dict {gates {...} runs {...}}.
proc ::chargesheet::check::replay {kit cell netlist written loads} {
    set cname [dict get $cell name]
    set combos {}
    set jobs {}
    set groups [dict create]
    # An input with no combinational arc (an enable) is replayed in the
    # states of its enable arc (the output driven or floating by its edge).
    set arcs [::chargesheet::cells::arcs $cell]
    set covered [lsort -unique [lmap a $arcs { dict get $a from }]]
    foreach a [::chargesheet::cells::all_arcs $cell] {
        if {[dict get $a timing_type] ne "three_state_enable" || [dict get $a from] in $covered} continue
        lappend arcs $a
        lappend covered [dict get $a from]
    }
    foreach arc $arcs {
        set pin [dict get $arc from]
        set to [dict get $arc to]
        foreach edge {rise fall} {
            set cw [dict get $written pins $pin ${edge}_capacitance]
            foreach drv [dict keys [setting char drivers]] {
                set wtag "$cname.$pin.$edge.$drv"
                # The driven node's waveform is dumped once the runs say
                # which state is the slowest (flow::cap_replay_worst plots
                # each pin and edge at its worst condition): a deck that
                # dumps runs to its end, one that does not stops at its
                # last crossing (decks/stop.tcl).
                set waves replay.dat
                dict set groups $wtag [dict create arc $arc edge $edge drv $drv cw $cw waves $waves keys {}]
                set k 0
                foreach s [dict get $arc switching] {
                    set tag "$cname.$pin.$to.$edge.$drv.s[incr k]"
                    set label [::chargesheet::cells::state_label [dict get $s side]]
                    set key [list $pin $to $edge $drv $label]
                    dict set combos $key [dict create arc $arc cw $cw tag $tag wtag $wtag side [dict get $s side]]
                    dict set groups $wtag keys [linsert [dict get $groups $wtag keys] end $key]
                    lappend jobs [replay_job $kit $cell $netlist $arc $edge $drv [dict get $s side] \
                        [dict get $loads $pin] "replay.$tag.cell"]
                }
            }
        }
    }
    set res [::chargesheet::pool::run $jobs]
    dict for {key c} $combos {
        set tag [dict get $c tag]
        dict set combos $key target [dict get $res replay.$tag.cell measures node_delay]
        dict set combos $key cell_slew [dict get $res replay.$tag.cell measures node_slew]
    }
    set jobs {}
    dict for {wtag g} $groups {
        set targets [lmap key [dict get $g keys] { dict get $combos $key target }]
        lappend jobs [replay_bisect_job $kit $cell $netlist [dict get $g arc] [dict get $g edge] \
            [dict get $g drv] [dict get $g cw] $targets "replay.$wtag.bisect" [dict get $g waves]]
        # The state the gate holds (the largest cell delay, replay_gates)
        # run again, its driven node dumped: the one the report plots.
        set slowest [lindex [lsort -real -decreasing -index 1 [lmap key [dict get $g keys] {
            list $key [dict get $combos $key target] }]] 0 0]
        dict set groups $wtag slowest $slowest
        set c [dict get $combos $slowest]
        lappend jobs [replay_job $kit $cell $netlist [dict get $g arc] [dict get $g edge] [dict get $g drv] \
            [dict get $c side] [dict get $loads [dict get $g arc from]] "replay.[dict get $c tag].wave" [dict get $g waves]]
    }
    set bres [::chargesheet::pool::run $jobs]
    dict for {wtag g} $groups {
        set r [dict get $bres replay.$wtag.bisect]
        set slowest [dict get $g slowest]
        set k 0
        foreach key [dict get $g keys] {
            incr k
            set c [dict get $combos $key]
            dict set c written_delay [::chargesheet::pool::point_value $r 0 node_delay]
            dict set c written_slew [::chargesheet::pool::point_value $r 0 node_slew]
            dict set c lo [::chargesheet::pool::point_value $r $k lo]
            dict set c hi [::chargesheet::pool::point_value $r $k hi]
            if {$key eq $slowest} {
                dict set c waves [list cell [dict get $bres replay.[dict get $c tag].wave files replay.dat] \
                    written [dict get $r files replay.dat]]
            }
            dict unset c side
            dict set combos $key $c
        }
    }
    return [replay_gates $cname $written $combos]
}

# replay_gates cname written combos -- the replay's judgement on measured
# values, no simulation. combos: dict {pin to edge driver state} -> {cw
# target written_delay lo hi cell_slew written_slew ?waves?} (target: the
# cell's driven-node delay in that state; written_delay: with the grounded
# written cap; lo, hi: the bisection's bracket of the delay-equivalent cap).
# Per pin, edge and driver the worst state is gated; capacitance per pin and
# driver against the larger edge. Result: dict {gates {...} runs {...}}.
proc ::chargesheet::check::replay_gates {cname written combos} {
    # Per pin, edge and driver, the worst state: the largest cell delay and
    # the largest delay-equivalent cap (the written value is the largest).
    set runs {}
    set worst [dict create]
    dict for {key c} $combos {
        lassign $key pin to edge drv label
        set ceq [expr {sqrt([dict get $c lo] * [dict get $c hi])}]
        lappend runs [dict create pin $pin to $to edge $edge driver $drv state $label \
            written [dict get $c cw] ceq $ceq \
            cell_delay [dict get $c target] cap_delay [dict get $c written_delay] \
            cell_slew [dict get $c cell_slew] cap_slew [dict get $c written_slew] \
            waves [expr {[dict exists $c waves] ? [dict get $c waves] : {}}]]
        set w [list $pin $edge $drv]
        if {![dict exists $worst $w]} {
            dict set worst $w [dict create cw [dict get $c cw] cap_delay [dict get $c written_delay] \
                target [dict get $c target] ceq $ceq n 0]
        }
        set v [dict get $worst $w]
        dict set v target [expr {max([dict get $v target], [dict get $c target])}]
        dict set v ceq [expr {max([dict get $v ceq], $ceq)}]
        dict incr v n
        dict set worst $w $v
    }
    set gates {}
    dict for {w v} $worst {
        lassign $w pin edge drv
        set d [dict get [setting char drivers] $drv]
        set note "driver $drv (wn [dict get $d wn] wp [dict get $d wp] um, [dict get $d r] ohm), worst of [dict get $v n] states"
        lappend gates [gate "$cname $pin $edge replay $drv: driven-node delay, cap vs cell" delay \
            [dict get $v cap_delay] [dict get $v target] $note]
        lappend gates [gate "$cname $pin $edge replay $drv: written ${edge}_capacitance vs delay-equivalent cap" cap \
            [dict get $v cw] [dict get $v ceq] "$note, [setting char bisect_steps] bisection steps"]
    }
    # capacitance (the larger edge) against the larger delay-equivalent cap.
    set pins [lsort -unique [lmap r $runs { dict get $r pin }]]
    foreach pin $pins {
        foreach drv [dict keys [setting char drivers]] {
            set big 0.0
            foreach r $runs {
                if {[dict get $r pin] eq $pin && [dict get $r driver] eq $drv} {
                    set big [expr {max($big, [dict get $r ceq])}]
                }
            }
            lappend gates [gate "$cname $pin replay $drv: capacitance vs larger delay-equivalent cap" cap \
                [dict get $written pins $pin capacitance] $big]
        }
    }
    return [dict create gates $gates runs $runs]
}

