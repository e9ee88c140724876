# chargesheet::check three_state -- the written enable and disable groups of
# a three-state output at points the tables never saw: an independent deck
# (check/decks/tristate_point.sp, its input the written driver waveform:
# stimulus.tcl) per group and side state, at every midpoint of the slew axis
# (and, for the enable, of the load axis). Beside them, the three-state
# kind's check also runs the disable's second definition
# (three_state_voltage.tcl) and the disabled output's own capacitance
# against AC (three_state_output.tcl).
#
#   enable   the output starts at the rail opposite the level the state
#            drives it to (.ic), on the load; the pin takes the edge the
#            written timing_sense says enables (positive_unate: rising).
#            The tables (delay class) against the delay from the pin's
#            threshold to the output's and the transition between the slew
#            thresholds, each the output's last crossing of its level
#            (the pin's edge couples a bump into the floating output, and
#            at ff it sits on the lower slew threshold); a count gate of
#            the states where that edge did not
#            enable the output (it was driven before the edge, or never).
#            The disable run measures the clamp current's least value, so it
#            is never stopped early (decks/stop.tcl): the current's fall
#            comes after the pin's crossing, which a stop would cut. An
#            output the edge found undriven (a written sense that is wrong)
#            gets no crossing measure (t_off -1): a fault is caught on its
#            count, never on a failed measure.
#   disable  the output clamped at the check's own clamp level; the pin
#            takes the edge the written sense says disables; the delay ends
#            where the clamp current falls to the written char_config's
#            three_state_disable_current_threshold_rel of its value before
#            the edge, for the last time. The tables (delay class) against
#            it; a count gate of
#            the states where that edge did not release a driven output.

package require Tcl 8.6

namespace eval ::chargesheet::check {
    # clamp: the disable run's output clamp, a fraction of VDD (the
    # definition docs/measurement.md states; char_config has no attribute for it).
    # driven: the least clamp current (A) that counts as driven.
    variable settings
    # pull, travel: the second disable definition's pull resistor (Ohm, to
    # VDD/2) and the fraction of the way to VDD/2 that ends its delay
    # (three_state_voltage).
    dict set settings three_state [dict create clamp 0.5 driven 1e-6 pull 30e3 travel 0.75]
}

# three_state_edge kind sense -- the pin edge a written timing_sense says
# enables (three_state_enable) or disables (three_state_disable) the output.
proc ::chargesheet::check::three_state_edge {kind sense} {
    set pos [expr {$sense eq "positive_unate"}]
    if {$sense ni {positive_unate negative_unate}} {
        return -code error "$kind timing_sense $sense: an enable or disable group is positive_unate or negative_unate"
    }
    if {$kind eq "three_state_enable"} { return [expr {$pos ? "rise" : "fall"}] }
    return [expr {$pos ? "rise" : "fall"}]
}

# last_crossings out level levels -- the enable deck's lines measuring the
# output's last crossing of each level ({NAME VOLTS ...}) on its way to
# `level` (1 rising, 0 falling): between its last sample on the starting
# side of the level and the next, interpolated as a meas is (the pin's edge
# couples a bump into the floating output, which at ff sits on the lower
# slew threshold: a first crossing is not the driven edge's). A first
# crossing is measured as well (NAME_once), so that an output that never
# crosses fails its deck by name. Each NAME is printed.
proc ::chargesheet::check::last_crossings {out level levels} {
    set lines {}
    set cmp [expr {$level ? "lt" : "gt"}]
    foreach {t v} $levels {
        lappend lines "    meas tran ${t}_once when v($out)=$v cross=1" \
            "    let i0 = vecmax((v($out) $cmp $v) * vector(length(time)))" \
            "    let i1 = i0 + 1" \
            "    let $t = time\[i0\] + (time\[i1\] - time\[i0\]) * ($v - v($out)\[i0\]) / (v($out)\[i1\] - v($out)\[i0\])" \
            "    print $t"
    }
    return $lines
}

# three_state_job kit cell netlist warc state edge points name config ?mode?
# -- one batched independent deck of a written enable/disable group in a
# side state ({side S level L}). mode: delay (the group's definition: the
# enable from a charged output, the disable into the clamp), charge (a
# disable's pin charge, the output on its load) or voltage (the disable's
# second definition, three_state_voltage).
proc ::chargesheet::check::three_state_job {kit cell netlist warc state edge points name config {mode delay}} {
    set td [setting char settle]
    set from [dict get $warc from]; set to [dict get $warc to]
    set kind [dict get $warc timing_type]
    set level [dict get $state level]
    set vdd [dict get $kit vdd]
    set cols [dict create LOADS {} STOPS {} STEPS {}]
    set waves {}
    # The pin's charge over the written receiver windows (as arc_point_job),
    # the times its source passes each window's bounds.
    set qcols [dict create]
    set cw [config_windows $kit $config $edge]
    foreach pt $points {
        lassign $pt slew load
        set iw [input_wave $kit [dict get $cell name] $from $edge $slew $td]
        if {[dict get $iw kind] eq "ramp"} {
            set tramp [format %.10g [expr {[dict get $iw t1] - $td}]]
            set tend [expr {$td + $tramp}]
            set at [list apply {{td tramp v0 v1 v} { expr {$td + $tramp * ($v - $v0) / ($v1 - $v0)} }} \
                $td $tramp [dict get $iw v0] [dict get $iw v1]]
        } else {
            set tend [lindex [dict get $iw points] end-1]
            set at [list ::chargesheet::check::pwl_time [dict get $iw points]]
        }
        dict for {n w} $cw {
            foreach {k end} {a from b to} { dict lappend qcols q${n}_$k [format %.12g [{*}$at [dict get $w $end]]] }
        }
        set tstop [::chargesheet::decks::stop_time [expr {$tend + 1e-9 + ($kind eq "three_state_enable" ? 2e5 * $load : 0)}]]
        if {[dict get $iw kind] eq "ramp"} {
            dict set iw tramp $tramp
            dict set iw width [expr {2 * $tstop}]
            dict set iw period [expr {4 * $tstop}]
        }
        lappend waves $iw
        foreach {col v} [list LOADS $load STOPS $tstop \
                STEPS [expr {max([setting char step], $slew / [setting char step_per_slew])}]] {
            dict lappend cols $col [format %.10g $v]
        }
    }
    set charges [join [concat \
        [lmap {k v} $qcols { string cat "compose $k values " [::chargesheet::decks::vector $v] }] \
        [list "  let win1_from = q1_a\[n\]" "  let win1_to = q1_b\[n\]" "  let win2_from = q2_a\[n\]" "  let win2_to = q2_b\[n\]" \
            "  meas tran charge_1 integ i(VIN) from=\$&win1_from to=\$&win1_to" \
            "  meas tran charge_2 integ i(VIN) from=\$&win2_from to=\$&win2_to"]] \n]
    if {$mode eq "voltage"} {
        # The second definition: a weak pull to mid-supply, no load; the
        # output's first arrival `travel` of the way from its driven level
        # to VDD/2 (three_state_voltage).
        set vm [format %.6g [expr {$vdd / 2.0}]]
        set tr [setting three_state travel]
        set r [format %.6g [setting three_state pull]]
        set output "RPULL $to MID $r\nVMID MID 0 DC $vm"
        set note "The output is pulled to $vm V through $r Ohm, with no load; the delay ends where it\n* has come $tr of the way from its driven level to $vm V, the first time."
        lassign [expr {$level ? {min fall <} : {max rise >}}] far oe cmp
        set measures [join [list \
            "  meas tran v_before find v($to) at=[format %.6g [expr {$td / 2}]]" \
            "  meas tran v_far $far v($to) from=$td" \
            "  let v_step = v_before + $tr * ($vm - v_before)" \
            "  let away = abs(v_before - $vm)" \
            "  if (away > [format %.6g [expr {0.25 * $vdd}]]) & (v_far $cmp v_step)" \
            "    meas tran t_dep when v($to)=\$&v_step $oe=1" \
            "  else" \
            "    let t_dep = -1" \
            "    print t_dep" \
            "  end"] \n]
        set alter ""
        set action disables
        set dirs [dict create $from $edge]
    } elseif {$mode eq "charge"} {
        # A disable's charge: the output driven on the load, floating after.
        set output "CL $to 0 1e-15"
        set note "The output is driven at its level on the load and floats after the edge: the pin's charge only."
        set measures ""
        set alter "  alter CL = cl\[n\]"
        set action disables
        set dirs [dict create $from $edge]
    } elseif {$kind eq "three_state_enable"} {
        set v0 [expr {$level ? 0 : $vdd}]
        set oe [expr {$level ? "rise" : "fall"}]
        set output "CL $to 0 1e-15\n.ic v($to)=$v0"
        set note "The output starts at $v0 V on the load, held by its charge (.ic)."
        # Crossings are measured only where the output waited at its start
        # for the edge and then passed the far slew threshold (a written
        # sense that is wrong finds it driven, or cuts it off half-way).
        set measures [join [list \
            "  meas tran out_before find v($to) at=$td" \
            "  let out_after = v($to)\[length(v($to)) - 1\]" \
            "  print out_after" \
            "  meas tran v_far [expr {$level ? "max" : "min"}] v($to) from=$td" \
            "  let waited = abs(out_before - $v0)" \
            "  let short = [expr {$level ? "[vth $kit slew_upper rise] - v_far" : "v_far - [vth $kit slew_lower fall]"}]" \
            "  if (waited < [expr {0.1 * $vdd}]) & (short < 0)" \
            {*}[last_crossings $to $level [list t_out [vth $kit output $oe] \
                t_lo [vth $kit slew_lower $oe] t_hi [vth $kit slew_upper $oe]]] \
            "  else" \
            "    let t_out = -1" \
            "    let t_lo = -1" \
            "    let t_hi = -1" \
            "    print t_out t_lo t_hi" \
            "  end"] \n]
        set alter "  alter CL = cl\[n\]"
        set action enables
        set dirs [dict create $from $edge $to $oe]
    } else {
        set rel [expr {[dict get $config three_state_disable_current_threshold_rel] / 100.0}]
        set vc [format %.6g [expr {[setting three_state clamp] * $vdd}]]
        set output "VCLAMP $to 0 DC $vc"
        set note "The output is clamped at $vc V; the delay ends where the clamp current falls to $rel of its\n* value before the edge (the written char_config)."
        set measures [join [list \
            "  meas tran i_before find i(VCLAMP) at=[format %.6g [expr {$td / 2}]]" \
            "  let i_after = i(VCLAMP)\[length(i(VCLAMP)) - 1\]" \
            "  print i_after" \
            "  let i_th = $rel * i_before" \
            "  let i_abs = abs(i_before)" \
            "  if i_abs > [setting three_state driven]" \
            "    meas tran t_off when i(VCLAMP)=\$&i_th cross=LAST" \
            "  else" \
            "    let t_off = -1" \
            "    print t_off" \
            "  end" \
            "  meas tran i_least min i(VCLAMP)"] \n]
        set alter ""
        set action disables
        set dirs [dict create $from $edge]
    }
    # The window lists go with the source's, the window bounds are set
    # before the run (its stop reads them: decks/stop.tcl), the charges
    # measured after it.
    set lines [split $charges \n]
    set lists [lmap line $lines { expr {[string match compose* $line] ? $line : [continue]} }]
    set lets [lmap line $lines { expr {[string match "  let *" $line] ? $line : [continue]} }]
    set meas [lmap line $lines { expr {[string match "  meas *" $line] ? $line : [continue]} }]
    set src [batched_source VIN $from $td $waves]
    dict append src SOURCE_LISTS \n[join $lists \n]
    set alter [join [concat [list $alter] $lets] \n]
    set measures [join [concat [list $measures] $meas] \n]
    set j [job $kit $cell $netlist $name tristate_point.sp [dict merge \
        [dict map {c v} $cols { ::chargesheet::decks::vector $v }] \
        $src [dict create \
        FROM $from TO $to KIND $kind SENSE [dict get $warc timing_sense] IN_EDGE $edge ACTION $action \
        STATE [::chargesheet::cells::state_label [dict get $state side]] OUTPUT_NOTE $note \
        SIDE_SOURCES [sources $kit [dict get $state side]] OUTPUT $output LOAD_ALTER $alter \
        VIN_TH [vth $kit input $edge] MEASURES $measures]] {} $dirs]
    dict set j points [lmap pt $points { format "transition %.4g s, load %.4g F" {*}$pt }]
    return $j
}

# three_state_jobs kit cell netlist warc arc edge points tag config mode --
# a three_state_job per switching state of the derived arc, named
# tripoint.CELL.FROM.TO.KIND.<tag><n> (n from 1).
proc ::chargesheet::check::three_state_jobs {kit cell netlist warc arc edge points tag config mode} {
    set base "tripoint.[dict get $cell name].[dict get $warc from].[dict get $warc to].[dict get $warc timing_type]"
    set jobs {}
    set k 0
    foreach state [dict get $arc switching] {
        lappend jobs [three_state_job $kit $cell $netlist $warc $state $edge $points $base.$tag[incr k] $config $mode]
    }
    return $jobs
}

# three_state_points kit cell netlist written config -- every written
# enable and disable group of the cell at the midpoints of its axes (the
# disable's at the first load midpoint: its delay does not depend on the
# load), every side state (cells::three_state_arcs). Result: dict {gates
# {...} points {...}}: a gate per table (its worst point against the worst
# state there) and a count gate per group for its sense.
proc ::chargesheet::check::three_state_points {kit cell netlist written config} {
    set cname [dict get $cell name]
    set derived [dict create]
    foreach a [::chargesheet::cells::three_state_arcs $cell] {
        dict set derived [list [dict get $a from] [dict get $a to] [dict get $a timing_type]] $a
    }
    set gates {}
    set points {}
    foreach warc [dict get $written arcs] {
        set kind [dict get $warc timing_type]
        if {$kind ni {three_state_enable three_state_disable}} continue
        set from [dict get $warc from]; set to [dict get $warc to]
        if {![dict exists $derived [list $from $to $kind]]} {
            return -code error "cell $cname: written $kind group $from -> $to is not in the description's three_state"
        }
        set arc [dict get $derived [list $from $to $kind]]
        set edge [three_state_edge $kind [dict get $warc timing_sense]]
        set slews [::chargesheet::fit::midpoints [dict get $warc slews]]
        set loads [::chargesheet::fit::midpoints [dict get $warc loads]]
        if {$kind eq "three_state_disable"} { set loads [lrange $loads 0 0] }
        set grid [::chargesheet::fit::points $slews $loads]
        set simgrid [lmap pt $grid { list [lindex $pt 0] [external_load $written $to [lindex $pt 1]] }]
        set jobs [three_state_jobs $kit $cell $netlist $warc $arc $edge $simgrid s $config delay]
        set res [::chargesheet::pool::run $jobs]
        set sim [dict create]
        set wrong 0
        foreach state [dict get $arc switching] j $jobs {
            set r [dict get $res [dict get $j name]]
            set level [dict get $state level]
            set bad 0
            for {set p 0} {$p < [llength $grid]} {incr p} {
                lassign [lindex $grid $p] s l
                set ij "[lsearch -exact -real $slews $s],[lsearch -exact -real $loads $l]"
                set m [lindex [dict get $r points] $p]
                if {$kind eq "three_state_enable"} {
                    set vdd [dict get $kit vdd]
                    set v0 [expr {$level ? 0 : $vdd}]
                    # Enabled by the edge: at the opposite rail before it, past the
                    # output threshold toward the level at the run's end (a run
                    # stops once its last threshold is crossed: decks/stop.tcl).
                    if {abs([dict get $m out_before] - $v0) > 0.1 * $vdd
                            || abs([dict get $m out_after] - $level * $vdd) > 0.5 * $vdd} { set bad 1; continue }
                    set tr [expr {abs([dict get $m t_hi] - [dict get $m t_lo]) / [dict get $kit thresholds slew_derate]}]
                    set t [expr {$level ? "rise" : "fall"}]
                    dict set sim $state cell_$t $ij [expr {[dict get $m t_out] - [dict get $m t_in]}]
                    dict set sim $state ${t}_transition $ij $tr
                    lassign [window_caps $kit $config $edge $m] c1 c2
                    dict set sim $state receiver_capacitance1_$edge $ij $c1
                    dict set sim $state receiver_capacitance2_$edge $ij $c2
                } else {
                    set i0 [dict get $m i_before]
                    if {abs($i0) < [setting three_state driven]
                            || abs([dict get $m i_after]) > 0.5 * abs($i0)} { set bad 1; continue }
                    dict set sim $state cell_[expr {$level ? "fall" : "rise"}] $ij [expr {[dict get $m t_off] - [dict get $m t_in]}]
                }
            }
            incr wrong $bad
        }
        set nstates [llength [dict get $arc switching]]
        # Named "CELL FROM->TO KIND TABLE: ..." (the kind keeps the enable's
        # and the disable's tables apart; spec/brief.tcl left_out reads it).
        set label "bilinear table vs independent deck (worst of %d midpoints, worst of $nstates states each)"
        set sets [list $sim $slews $loads]
        if {$kind eq "three_state_disable"} {
            # The pin's charge on a disable: the output on the load, every
            # midpoint of both axes (a deck of its own per state).
            set qloads [::chargesheet::fit::midpoints [dict get $warc loads]]
            set qgrid [::chargesheet::fit::points $slews $qloads]
            set qsim [lmap pt $qgrid { list [lindex $pt 0] [external_load $written $to [lindex $pt 1]] }]
            set jobs [three_state_jobs $kit $cell $netlist $warc $arc $edge $qsim q $config charge]
            set res [::chargesheet::pool::run $jobs]
            set charge [dict create]
            foreach state [dict get $arc switching] j $jobs {
                set r [dict get $res [dict get $j name]]
                for {set p 0} {$p < [llength $qgrid]} {incr p} {
                    lassign [lindex $qgrid $p] s l
                    set ij "[lsearch -exact -real $slews $s],[lsearch -exact -real $qloads $l]"
                    lassign [window_caps $kit $config $edge [lindex [dict get $r points] $p]] c1 c2
                    dict set charge $state receiver_capacitance1_$edge $ij $c1
                    dict set charge $state receiver_capacitance2_$edge $ij $c2
                }
            }
            lappend sets $charge $slews $qloads
        }
        # The written group (the worst state) against the worst state.
        foreach {bysim sl ld} $sets {
            set worst [worst_state $bysim]
            # A table measured on the written edge that the group lacks (a
            # wrong sense measures the other edge's): counted, not an error.
            set missing [lmap t [dict keys $worst] { expr {[dict exists $warc $t] ? [continue] : $t} }]
            if {[llength $missing]} {
                lappend gates [count_gate "$cname $from->$to $kind: tables measured on the written edge that\
                    the group lacks ([join $missing {, }])" [llength $missing] 0]
                set worst [dict remove $worst {*}$missing]
            }
            set g [table_gates $cname [dict replace $warc to "$to $kind"] $worst $sl $ld $label]
            lappend gates {*}[dict get $g gates]
            lappend points {*}[lmap pt [dict get $g points] { dict set pt arc "$from->$to $kind" }]
        }
        if {$kind eq "three_state_disable"} {
            lappend gates {*}[three_state_voltage $kit $cell $netlist $written $warc $arc $edge $slews \
                [lindex $loads 0] $config]
        }
        lappend gates [count_gate "$cname $from->$to $kind timing_sense [dict get $warc timing_sense]: states the written edge did not [expr {$kind eq "three_state_enable" ? "enable" : "disable"}] ($nstates states)" $wrong 0]
    }
    lappend gates {*}[three_state_output_caps $kit $cell $netlist $written $config]
    return [dict create gates $gates points $points]
}
