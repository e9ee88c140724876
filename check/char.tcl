# chargesheet::check characterisation checks -- each written Liberty entry
# type against an independent simulation: decks under check/decks/ that
# share nothing with the templates under test (decks/templates/).
#
#   ac_held     held pin capacitance vs an AC small-signal run, integrated
#               over the same bias range (class cap)
#   replay      rise/fall_capacitance and capacitance: a driver and series
#               resistor drive the pin, then a grounded cap of the written
#               value; driven-node delay (class delay) and the bisected cap
#               that reproduces it (class cap), per edge and driver
#   arc_points  the four NLDM tables, bilinearly interpolated, at the
#               midpoints between grid points (class delay); timing_sense
#               from the observed output edge (count)
#   max_cap     the worse output transition at max_capacitance and the
#               slowest input transition vs the kit's max transition (delay)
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
    # Independent-check settings (documented in README):
    #   drivers: the replay's inverting drivers, weak and strong, with the
    #     series resistor between driver and pin.
    #   driver_slew_index: kit slew-axis point at the driver's input.
    #   ac_freq, ac_points: AC frequency and bias intervals over the window.
    #   bisect_steps: replay bisection count; bisect_span: search range as a
    #     factor below/above the written value.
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
        settle 20e-12]
}


# deck_path name -- an independent check deck.
proc ::chargesheet::check::deck_path {name} {
    return [file join [::chargesheet::common::root check decks] $name]
}

# job kit netlist name template values -- a pool job with the shared values.
proc ::chargesheet::check::job {kit cell netlist name template values {outputs {}}} {
    set v [dict merge [dict create \
        MODELS [::chargesheet::kit::model_lines $kit] \
        NETLIST [file normalize $netlist] VDD [dict get $kit vdd] \
        CELL [dict get $cell name] PORTS [dict get $cell port_order]] $values]
    return [dict create name $name outputs $outputs \
        deck [::chargesheet::decks::render [deck_path $template] $v] \
        models [concat [dict get $kit models files] [list [file normalize $netlist]]]]
}

# hold_condition cell arc edge -- how the output is held for a pin edge:
# dict {side STATE source {} | {OUT LEVEL}}. A holding side state if the
# function has one, else the first sensitising state with an ideal source
# on the output at its level before the edge.
proc ::chargesheet::check::hold_condition {arc edge} {
    if {[llength [dict get $arc held]]} {
        return [dict create side [dict get [lindex [dict get $arc held] 0] side] source {}]
    }
    set s [lindex [dict get $arc switching] 0]
    set in_before [expr {$edge eq "rise" ? 0 : 1}]
    set out_before [expr {[dict get $s sense] eq "positive" ? $in_before : !$in_before}]
    return [dict create side [dict get $s side] source [list [dict get $arc to] $out_before]]
}

# ac_held kit cell netlist pincap -- per input pin and edge, the AC
# capacitance averaged (trapezoid) over the bias range of the pincap window
# (start level to the input threshold), output held, against the measured
# held value. Result: list of gate dicts.
proc ::chargesheet::check::ac_held {kit cell netlist pincap} {
    set jobs {}
    set meta {}
    set vdd [dict get $kit vdd]
    set n [setting char ac_points]
    foreach arc [::chargesheet::cells::arcs $cell] {
        set pin [dict get $arc from]
        foreach edge {rise fall} {
            set h [hold_condition $arc $edge]
            set v0 [expr {$edge eq "rise" ? 0.0 : $vdd}]
            set v1 [vth $kit input $edge]
            set biases {}
            for {set i 0} {$i <= $n} {incr i} {
                lappend biases [format %.6g [expr {$v0 + ($v1 - $v0) * $i / double($n)}]]
            }
            set hold [sources $kit [dict get $h side]]
            if {[llength [dict get $h source]]} {
                lassign [dict get $h source] out lvl
                append hold "\nVHOLD_$out $out 0 [expr {$lvl ? $vdd : 0}]"
            }
            set name "ac.[dict get $cell name].$pin.$edge"
            lappend jobs [job $kit $cell $netlist $name ac_cap.sp [dict create \
                PIN $pin HOLD_NOTE "[dict get $h side] [dict get $h source]" \
                HOLD_SOURCES $hold BIASES $biases FREQ [setting char ac_freq]]]
            lappend meta $name [list $pin $edge $biases]
        }
    }
    set res [::chargesheet::pool::run $jobs]
    set gates {}
    dict for {name m} $meta {
        lassign $m pin edge biases
        set cs [lmap {k v} [dict get $res $name sequence] {
            expr {$k eq "cac" ? $v : [continue]}
        }]
        if {[llength $cs] != [llength $biases]} {
            return -code error "ac check $name: [llength $cs] values for [llength $biases] bias points (deck [dict get $res $name deck_path])"
        }
        set area 0.0
        for {set i 0} {$i < [llength $cs] - 1} {incr i} {
            set area [expr {$area + 0.5 * ([lindex $cs $i] + [lindex $cs $i+1]) \
                * ([lindex $biases $i+1] - [lindex $biases $i])}]
        }
        set cac [expr {$area / ([lindex $biases end] - [lindex $biases 0])}]
        lappend gates [gate "[dict get $cell name] $pin $edge held: pincap vs AC" cap \
            [dict get $pincap $pin $edge held] $cac \
            "AC at [setting char ac_freq] Hz, [llength $biases] bias points [lindex $biases 0]..[lindex $biases end] V"]
    }
    return $gates
}

# replay_job ... -- one replay deck: load is {cell} or {cap C}.
proc ::chargesheet::check::replay_job {kit cell netlist arc edge drv load outload name {waves ""}} {
    set d [dict get [setting char drivers] $drv]
    set vdd [dict get $kit vdd]
    set pin [dict get $arc from]
    # An inverting driver: its input moves the other way.
    set de [expr {$edge eq "rise" ? "fall" : "rise"}]
    set slew [lindex [dict get $kit slews] [setting char driver_slew_index]]
    set t0 [setting char settle]
    lassign [ramp_points $kit $slew $de $t0] dv0 dv1 dt1
    set full [expr {$dt1 - $t0}]
    if {[lindex $load 0] eq "cell"} {
        set s [lindex [dict get $arc switching] 0]
        set l "[sources $kit [dict get $s side]]\nCOUT [dict get $arc to] 0 $outload\nXDUT [dict get $cell port_order] [dict get $cell name]"
        set note "the cell, output [dict get $arc to] on $outload F"
    } else {
        set l "CPIN $pin 0 [lindex $load 1]"
        set note "a grounded cap [lindex $load 1] F"
    }
    # Long enough for any cap a faulty file might name (a unit off by 1000
    # must fail on value, not on a deck that ended too early); the step
    # grows with it.
    set cpin [expr {[lindex $load 0] eq "cell" ? 0.0 : [lindex $load 1]}]
    set tstop [expr {$t0 + $full + 1e-9 + 20 * ([dict get $d r] + 2e4) * $cpin}]
    set tstep [expr {max([setting char step], $tstop / 5000.0)}]
    set lo [vth $kit slew_lower $edge]; set hi [vth $kit slew_upper $edge]
    lassign [expr {$edge eq "rise" ? [list $lo $hi] : [list $hi $lo]}] vs1 vs2
    set wl ""
    set outs {}
    if {$waves ne ""} {
        set wl "wrdata $waves v($pin) v(drv_in)"
        set outs [list $waves]
    }
    return [job $kit $cell $netlist $name replay.sp [dict create \
        DRIVER $drv WN [dict get $d wn] WP [dict get $d wp] L [dict get $d l] R [dict get $d r] \
        PIN $pin EDGE $edge LOAD_NOTE $note LOAD $l \
        DV0 $dv0 DV1 $dv1 DT0 $t0 DT1 [expr {$t0 + $full}] \
        VTH_DRV [vth $kit input $de] VTH [vth $kit input $edge] VS1 $vs1 VS2 $vs2 \
        TSTEP $tstep TSTOP $tstop WAVES $wl] $outs]
}

# replay kit cell netlist written loads -- for each input pin, edge and
# driver: the driven node's delay with the cell, with a grounded cap of the
# written value (rise_capacitance for a rising pin), and the cap found by
# bisection (bisect_steps, by count) that reproduces the cell's delay.
# loads: dict pin -> the output load used when the pin cap was measured.
# Result: dict {gates {...} runs {...} waves {...}}.
proc ::chargesheet::check::replay {kit cell netlist written loads} {
    set cname [dict get $cell name]
    set combos {}
    set jobs {}
    foreach arc [::chargesheet::cells::arcs $cell] {
        set pin [dict get $arc from]
        foreach edge {rise fall} {
            set cw [dict get $written pins $pin ${edge}_capacitance]
            foreach drv [dict keys [setting char drivers]] {
                set key [list $pin $edge $drv]
                set tag "$cname.$pin.$edge.$drv"
                set waves [expr {$drv eq "weak" ? "replay.dat" : ""}]
                dict set combos $key [dict create arc $arc cw $cw tag $tag \
                    lo [expr {$cw / [setting char bisect_span]}] \
                    hi [expr {$cw * [setting char bisect_span]}]]
                lappend jobs [replay_job $kit $cell $netlist $arc $edge $drv cell \
                    [dict get $loads $pin] "replay.$tag.cell" $waves]
                lappend jobs [replay_job $kit $cell $netlist $arc $edge $drv [list cap $cw] \
                    [dict get $loads $pin] "replay.$tag.written" $waves]
            }
        }
    }
    set res [::chargesheet::pool::run $jobs]
    dict for {key c} $combos {
        set tag [dict get $c tag]
        dict set combos $key target [dict get $res replay.$tag.cell measures node_delay]
        dict set combos $key written_delay [dict get $res replay.$tag.written measures node_delay]
        dict set combos $key cell_slew [dict get $res replay.$tag.cell measures node_slew]
        dict set combos $key written_slew [dict get $res replay.$tag.written measures node_slew]
        if {[dict exists $res replay.$tag.cell files replay.dat]} {
            dict set combos $key waves [list cell [dict get $res replay.$tag.cell files replay.dat] \
                written [dict get $res replay.$tag.written files replay.dat]]
        }
    }
    # Bisection, all combinations stepping together, limited by count.
    for {set k 0} {$k < [setting char bisect_steps]} {incr k} {
        set jobs {}
        dict for {key c} $combos {
            lassign $key pin edge drv
            set mid [expr {sqrt([dict get $c lo] * [dict get $c hi])}]
            dict set combos $key mid $mid
            lappend jobs [replay_job $kit $cell $netlist [dict get $c arc] $edge $drv \
                [list cap [format %.6e $mid]] [dict get $loads $pin] "replay.[dict get $c tag].b$k"]
        }
        set res [::chargesheet::pool::run $jobs]
        dict for {key c} $combos {
            set d [dict get $res replay.[dict get $c tag].b$k measures node_delay]
            if {$d < [dict get $c target]} {
                dict set combos $key lo [dict get $c mid]
            } else {
                dict set combos $key hi [dict get $c mid]
            }
        }
    }
    set gates {}
    set runs {}
    dict for {key c} $combos {
        lassign $key pin edge drv
        set ceq [expr {sqrt([dict get $c lo] * [dict get $c hi])}]
        set d [dict get [setting char drivers] $drv]
        set note "driver $drv (wn [dict get $d wn] wp [dict get $d wp] um, [dict get $d r] ohm)"
        lappend gates [gate "$cname $pin $edge replay $drv: driven-node delay, cap vs cell" delay \
            [dict get $c written_delay] [dict get $c target] $note]
        lappend gates [gate "$cname $pin $edge replay $drv: written ${edge}_capacitance vs delay-equivalent cap" cap \
            [dict get $c cw] $ceq "$note, [setting char bisect_steps] bisection steps"]
        lappend runs [dict create pin $pin edge $edge driver $drv written [dict get $c cw] ceq $ceq \
            cell_delay [dict get $c target] cap_delay [dict get $c written_delay] \
            cell_slew [dict get $c cell_slew] cap_slew [dict get $c written_slew] \
            waves [expr {[dict exists $c waves] ? [dict get $c waves] : {}}]]
    }
    # capacitance (the larger edge) against the larger delay-equivalent cap.
    foreach arc [::chargesheet::cells::arcs $cell] {
        set pin [dict get $arc from]
        foreach drv [dict keys [setting char drivers]] {
            set worst 0.0
            foreach r $runs {
                if {[dict get $r pin] eq $pin && [dict get $r driver] eq $drv} {
                    set worst [expr {max($worst, [dict get $r ceq])}]
                }
            }
            lappend gates [gate "$cname $pin replay $drv: capacitance vs larger delay-equivalent cap" cap \
                [dict get $written pins $pin capacitance] $worst]
        }
    }
    return [dict create gates $gates runs $runs]
}

# derived_arc cell from to -- the arc the cell's function gives, or an
# error naming the cell (a written arc the function does not have).
proc ::chargesheet::check::derived_arc {cell from to} {
    foreach a [::chargesheet::cells::arcs $cell] {
        if {[dict get $a from] eq $from && [dict get $a to] eq $to} { return $a }
    }
    return -code error "cell [dict get $cell name]: written arc $from -> $to is not in the function"
}

# observed kit measures -- {edge transition} of an arc_point run: the output
# edge seen (not assumed) and its transition between the kit's thresholds.
proc ::chargesheet::check::observed {kit r} {
    set derate [dict get $kit thresholds slew_derate]
    if {[dict get $r out_after] > [dict get $r out_before]} {
        return [list rise [expr {([dict get $r t_rise_hi] - [dict get $r t_rise_lo]) / $derate}]]
    }
    return [list fall [expr {([dict get $r t_fall_lo] - [dict get $r t_fall_hi]) / $derate}]]
}

# arc_point_job kit cell netlist arc slew load in_edge name -- one
# independent NLDM point.
proc ::chargesheet::check::arc_point_job {kit cell netlist arc slew load in_edge name} {
    set td [setting char settle]
    lassign [ramp_points $kit $slew $in_edge $td] v0 v1 t1
    set tramp [expr {$t1 - $td}]
    set tstop [expr {$td + $tramp + 0.5e-9 + 1e5 * $load}]
    set s [lindex [dict get $arc switching] 0]
    return [job $kit $cell $netlist $name arc_point.sp [dict create \
        FROM [dict get $arc from] TO [dict get $arc to] IN_EDGE $in_edge \
        V0 $v0 V1 $v1 TD $td TRAMP $tramp PW [expr {2 * $tstop}] PER [expr {4 * $tstop}] \
        SIDE_SOURCES [sources $kit [dict get $s side]] LOAD $load \
        VIN_TH [vth $kit input $in_edge] \
        VOUT_TH [expr {0.5 * ([vth $kit output rise] + [vth $kit output fall])}] \
        VR_LO [vth $kit slew_lower rise] VR_HI [vth $kit slew_upper rise] \
        VF_HI [vth $kit slew_upper fall] VF_LO [vth $kit slew_lower fall] \
        TSTEP [setting char step] TSTOP $tstop TEND [expr {0.99 * $tstop}]]]
}

# arc_points kit cell netlist written -- every arc of the written cell at
# every midpoint between its grid points, both input edges. The output edge
# is observed; the written table for that edge is interpolated bilinearly.
# Result: dict {gates {...} points {...}}: a gate per table (the worst point)
# and a count gate for timing_sense.
proc ::chargesheet::check::arc_points {kit cell netlist written} {
    set cname [dict get $cell name]
    set gates {}
    set points {}
    foreach warc [dict get $written arcs] {
        set from [dict get $warc from]; set to [dict get $warc to]
        set arc [derived_arc $cell $from $to]
        set slews [::chargesheet::fit::midpoints [dict get $warc slews]]
        set loads [::chargesheet::fit::midpoints [dict get $warc loads]]
        set jobs {}
        set meta {}
        set i 0
        foreach s $slews {
            set j 0
            foreach l $loads {
                foreach e {rise fall} {
                    set name "point.$cname.$from.$to.$e.i$i.j$j"
                    lappend jobs [arc_point_job $kit $cell $netlist $arc $s $l $e $name]
                    lappend meta $name [list $s $l $e]
                }
                incr j
            }
            incr i
        }
        set res [::chargesheet::pool::run $jobs]
        set worst [dict create]
        set sense_bad 0
        dict for {name m} $meta {
            lassign $m s l e
            set r [dict get $res $name measures]
            lassign [observed $kit $r] oe tr
            # Sense: a positive_unate arc follows its input, negative inverts.
            set follows [expr {$oe eq $e}]
            set ws [dict get $warc timing_sense]
            if {($ws eq "positive_unate" && !$follows) || ($ws eq "negative_unate" && $follows)} {
                incr sense_bad
            }
            foreach {table sim} [list cell_$oe [dict get $r arc_delay] ${oe}_transition $tr] {
                if {![dict exists $warc $table]} {
                    return -code error "cell $cname arc $from -> $to: no $table written for an observed $oe output"
                }
                set lib [::chargesheet::fit::bilinear [dict get $warc slews] [dict get $warc loads] \
                    [dict get $warc $table] $s $l]
                set c [compare $lib $sim [limit delay]]
                lappend points [dict create arc "$from->$to" table $table slew $s load $l \
                    lib $lib sim $sim err [dict get $c err] pass [dict get $c pass]]
                # Keep the point with the largest error relative to its bound.
                set score [expr {abs([dict get $c err]) / [dict get $c bound]}]
                if {![dict exists $worst $table] || $score > [dict get $worst $table score]} {
                    dict set worst $table [dict create score $score lib $lib sim $sim s $s l $l]
                }
            }
        }
        dict for {table w} $worst {
            lappend gates [gate "$cname $from->$to $table: bilinear table vs independent deck (worst of [expr {[llength $slews] * [llength $loads]}] midpoints)" delay \
                [dict get $w lib] [dict get $w sim] \
                [format "worst at slew %.4g ns, load %.4g fF" [expr {[dict get $w s] * 1e9}] [expr {[dict get $w l] * 1e15}]]]
        }
        lappend gates [count_gate "$cname $from->$to timing_sense [dict get $warc timing_sense]: observed edges that disagree" $sense_bad 0]
    }
    return [dict create gates $gates points $points]
}

# max_cap kit cell netlist written -- at each output's written
# max_capacitance and the kit's slowest input transition, the worse output
# transition against the kit's max transition (class delay).
proc ::chargesheet::check::max_cap {kit cell netlist written} {
    set cname [dict get $cell name]
    set limit [expr {[dict get $kit header default_max_transition] * [dict get $kit units time]}]
    set slew [lindex [dict get $kit slews] end]
    set gates {}
    foreach warc [dict get $written arcs] {
        set to [dict get $warc to]
        set cmax [dict get $written pins $to max_capacitance]
        set arc [derived_arc $cell [dict get $warc from] $to]
        set jobs {}
        foreach e {rise fall} {
            lappend jobs [arc_point_job $kit $cell $netlist $arc $slew $cmax $e "maxcap.$cname.[dict get $warc from].$to.$e"]
        }
        set res [::chargesheet::pool::run $jobs]
        set worst 0.0
        foreach j $jobs {
            lassign [observed $kit [dict get $res [dict get $j name] measures]] oe tr
            set worst [expr {max($worst, $tr)}]
        }
        lappend gates [gate "$cname $to max_capacitance: worse transition there vs kit max transition" delay \
            $worst $limit [format "at %.4g fF, input transition %.4g ns" [expr {$cmax * 1e15}] [expr {$slew * 1e9}]]]
    }
    return $gates
}
