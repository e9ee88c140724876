# chargesheet::measure three_state -- the tables of a three-state output's
# enable and disable arcs (cells::three_state_arcs), from batched decks
# (decks/templates/three_state.sp), one per side state, every table point in
# one ngspice process. The definitions, written into the library's
# char_config (three_state_config) and the README:
#
#   three_state_enable   the enable pin takes the declared input waveform;
#                        the output starts at the rail opposite the level it
#                        is driven to, held there by its load's charge alone
#                        (.ic at the operating point, no driver while
#                        disabled); delay from the pin's 50 % to the output's
#                        50 %, transition between the slew thresholds on the
#                        load, each threshold the output's last crossing of it
#                        (enable_crossings: the pin's edge couples a bump into
#                        the floating output). cell_rise where the output
#                        goes to 1, cell_fall to 0.
#   three_state_disable  the output clamped by an ideal source at
#                        disable_clamp x VDD (so the driven current is the
#                        driver's at mid-swing); delay from the pin's 50 %
#                        to the clamp current falling for the last time to
#                        disable_current_rel of its driven value (the enable
#                        device at the output couples the pin's edge into
#                        it: the first crossing came 2.6x early at tt)
#                        (Liberty's char_config:
#                        three_state_disable_measurement_method current,
#                        three_state_disable_current_threshold_rel,
#                        three_state_disable_monitor_node tri_output_node).
#                        A 50 % current is crossed before the pin's 50 % on
#                        0->Z (the enable gates the pull-down directly:
#                        FIELD-NOTES), so a tenth. The clamp holds the
#                        output: the delay does not depend on the load, and
#                        each table's columns are one run's value. cell_rise
#                        for 0->Z, cell_fall for 1->Z; the output makes no
#                        edge, so its transitions are written as scalar 0
#                        (OpenSTA needs them: FIELD-NOTES, Warning 1210).
#
# Each enable run also integrates the enable pin's charge over its receiver
# windows (measure::windows): its capacitance as the library writes it; a
# disable's charge comes from runs of its own with the output on its load
# and no clamp (three_state_job mode charge).

package require Tcl 8.6

namespace eval ::chargesheet::measure {
    variable settings
    dict set settings disable_clamp 0.5
    dict set settings disable_current_rel 0.1
}

# three_state_config kit -- the char_config attributes that state the
# disable definition (Liberty's names; percent as the thresholds are).
proc ::chargesheet::measure::three_state_config {kit} {
    return [dict create \
        three_state_cap_add_to_load_index true \
        three_state_disable_measurement_method current \
        three_state_disable_current_threshold_rel [expr {100.0 * [setting disable_current_rel]}] \
        three_state_disable_monitor_node tri_output_node]
}

# enable_crossings out oe levels -- the deck lines measuring an enabled
# output's crossings on its edge oe: levels {NAME VOLTS ...} (t_out, t_lo,
# t_hi). The output floats before the edge, and the enable pin's edge
# couples into it through the enable device at the output: at ff on the
# fastest edge and smallest load the bump sits on the lower slew threshold
# (0.396 V against 0.39 V, then back to 0.378 V before the driven edge), so a
# first crossing made the rise transition 59.9 ps where the driven edge
# gives 49.4 ps, a step no table follows (docs/tristate.md). Each crossing
# is therefore the output's last crossing of its level: interpolated, as a
# meas is, between its last sample on the starting side and the next (the
# run stops past the far threshold, which the driven output does not cross
# back; ngspice's td= moves a crossing off its samples and LAST keeps a run
# from stopping). A first crossing is measured too, so an output that never
# crosses fails its deck by name. The same definition at every corner;
# check/three_state.tcl's deck states it in its own lines.
proc ::chargesheet::measure::enable_crossings {out oe levels} {
    set lines {}
    set side [expr {$oe eq "rise" ? "lt" : "gt"}]
    foreach {name v} $levels {
        lappend lines "  meas tran ${name}_first when v($out)=$v $oe=1" \
            "  let ${name}_n = vecmax((v($out) $side $v) * vector(length(time)))" \
            "  let ${name}_m = ${name}_n + 1" \
            "  let $name = time\[${name}_n\] + ($v - v($out)\[${name}_n\]) * (time\[${name}_m\] - time\[${name}_n\]) / (v($out)\[${name}_m\] - v($out)\[${name}_n\])"
    }
    return $lines
}

# three_state_job kit cell netlist arc state points tag -- one batched deck
# of an enable or disable arc in one side state ({side S level L}); points
# {slew load}. Result: a pool job, plus the output's table (cell_rise or
# cell_fall) in `table`.
proc ::chargesheet::measure::three_state_job {kit cell netlist arc state points tag {mode delay}} {
    set from [dict get $arc from]; set to [dict get $arc to]
    set kind [dict get $arc timing_type]
    set in_edge [dict get $arc edge]
    set level [dict get $state level]
    set vdd [dict get $kit vdd]
    set pc [point_columns $kit $cell $to $in_edge $points [expr {$kind eq "three_state_enable"}]]
    foreach k {cols waves labels} { set $k [dict get $pc $k] }
    set w [window_values $kit [lindex $waves 0] $in_edge]
    set windows [join [list \
        "  meas tran q1 integ i(VIN) from=\$&q1a to=\$&q1b" \
        "  meas tran q2 integ i(VIN) from=\$&q2a to=\$&q2b" \
        "  let c1 = -q1 / [dict get $w W1_DV]" \
        "  let c2 = -q2 / [dict get $w W2_DV]"] \n]
    set win_lists [join [lmap c {W1_FROM W1_TO W2_FROM W2_TO} {
        string cat "compose [string tolower $c] values " [::chargesheet::decks::vector [dict get $cols $c]]
    }] \n]
    set win_sets [join [list "  let q1a = w1_from\[k\]" "  let q1b = w1_to\[k\]" \
        "  let q2a = w2_from\[k\]" "  let q2b = w2_to\[k\]"] \n]
    if {$kind eq "three_state_enable"} {
        set oe [expr {$level ? "rise" : "fall"}]
        set table [expr {$level ? "cell_rise" : "cell_fall"}]
        set load_lines "CLOAD $to 0 1e-15\n.ic v($to)=[expr {$level ? 0 : $vdd}]"
        set note "The output starts at [expr {$level ? 0 : $vdd}] V on its load, held by its charge (.ic)."
        set measures [join [list \
            {*}[enable_crossings $to $oe [list t_out [level $kit $oe output] \
                t_lo [level $kit $oe slew_lower] t_hi [level $kit $oe slew_upper]]] \
            $windows \
            "  let delay = t_out - t_in" \
            "  let transition = abs(t_hi - t_lo) / [dict get $kit thresholds slew_derate]" \
            "  print delay transition c1 c2"] \n]
        set alter "  alter CLOAD = load\[k\]"
        set save ""
    } elseif {$mode eq "charge"} {
        # The enable pin's charge as a disable really finds the output:
        # driven at its level on its load, floating after (a clamp at
        # mid-swing changes the enable device's gate charge: -8.5 % against
        # the replay at tt).
        set table ""
        set load_lines "CLOAD $to 0 1e-15"
        set note "The output is driven at its level on its load, and floats after the edge: the pin's charge only."
        set measures [join [list $windows "  print c1 c2"] \n]
        set alter "  alter CLOAD = load\[k\]"
        set save ""
    } else {
        set table [expr {$level ? "cell_fall" : "cell_rise"}]
        set vclamp [expr {[setting disable_clamp] * $vdd}]
        set load_lines "VCLAMP $to 0 DC [num $vclamp]"
        set note "The output is clamped at [num $vclamp] V; the delay ends where the clamp's current falls to\n* [setting disable_current_rel] of its driven value."
        # The driven current flows into the clamp (positive) when the
        # output is driven high, out of it when driven low.
        set cedge [expr {$level ? "fall" : "rise"}]
        set measures [join [list \
            "  meas tran i0 find i(VCLAMP) at=0" \
            "  let ith = [setting disable_current_rel] * i0" \
            "  meas tran t_off when i(VCLAMP)=\$&ith $cedge=LAST" \
            $windows \
            "  let delay = t_off - t_in" \
            "  print delay i0 c1 c2"] \n]
        set alter ""
        set save "i(VCLAMP)"
    }
    set values [dict merge [dut_values $kit $cell $netlist] \
        [dict map {c v} [dict filter $cols key SLEWS LOADS STOPS] { ::chargesheet::decks::vector $v }] \
        [wave_render $kit $waves VIN] [dict create \
        FROM $from TO $to KIND $kind IN_EDGE $in_edge LEVEL $level \
        STATE [::chargesheet::cells::state_label [dict get $state side]] OUTPUT_NOTE $note \
        SIDE_SOURCES [side_sources $kit [dict get $state side]] OUTPUT_LOAD $load_lines \
        LOAD_ALTER $alter SAVE_CURRENT $save \
        VTH_IN [level $kit $in_edge input] MEASURES $measures TSTEP [setting step]]]
    # The window lists ride with the wave lists; their loop lines with the sets.
    dict append values WAVE_LISTS \n$win_lists
    dict append values WAVE_SETS \n$win_sets
    set name "tri.[dict get $cell name].$from.$to.$kind.[expr {$mode eq "charge" ? "q" : ""}]$tag"
    return [dict create name $name table $table points $labels \
        deck [::chargesheet::decks::render three_state.sp $values] \
        models [concat [dict get $kit models files] [list [file normalize $netlist]]]]
}

# three_state kit cell netlist arc slews loads ?tag? -- the enable or disable
# arc's tables on the given axes (tag: a prefix of its decks' names, the
# probes of an axis refinement: refine.tcl): dict {slews loads cell_rise cell_fall
# rise_transition fall_transition receiver_capacitance1_EDGE
# receiver_capacitance2_EDGE states {LABEL {side S level L TABLE ROWS}}}
# (SI; EDGE the enable pin's edge). The disable's delay does not depend on
# the load: its deck runs the slews at the first load and each row repeats
# it; its transitions are scalar 0 (above).
proc ::chargesheet::measure::three_state {kit cell netlist arc slews loads {tag ""}} {
    set kind [dict get $arc timing_type]
    set e [dict get $arc edge]
    set enable [expr {$kind eq "three_state_enable"}]
    set runloads [expr {$enable ? $loads : [lrange $loads 0 0]}]
    set points [::chargesheet::fit::points $slews $runloads]
    set jobs {}
    set meta {}
    set k 0
    set full [::chargesheet::fit::points $slews $loads]
    foreach state [dict get $arc switching] {
        incr k
        set j [three_state_job $kit $cell $netlist $arc $state $points ${tag}s$k]
        lappend jobs [dict remove $j table]
        lappend meta [dict get $j name] [list $state [dict get $j table] delay]
        if {!$enable} {
            # The pin's receiver tables: its charge with the output on its load.
            set j [three_state_job $kit $cell $netlist $arc $state $full ${tag}s$k charge]
            lappend jobs [dict remove $j table]
            lappend meta [dict get $j name] [list $state "" charge]
        }
    }
    set res [::chargesheet::pool::run $jobs]
    set cells [dict create]
    dict for {name m} $meta {
        lassign $m state table mode
        set r [dict get $res $name]
        set label [::chargesheet::cells::state_label [dict get $state side]]
        set nl [expr {$mode eq "charge" ? [llength $loads] : [llength $runloads]}]
        set np [expr {$mode eq "charge" ? [llength $full] : [llength $points]}]
        set qs [expr {$enable || $mode eq "charge" ? [list receiver_capacitance1_$e c1 receiver_capacitance2_$e c2] : {}}]
        if {$mode eq "delay"} { lappend qs $table delay }
        for {set p 0} {$p < $np} {incr p} {
            set i [expr {$p / $nl}]; set j [expr {$p % $nl}]
            foreach {key q} $qs {
                dict set cells $label $key $i $j [::chargesheet::pool::point_value $r $p $q]
            }
            if {$enable} {
                set tk [expr {$table eq "cell_rise" ? "rise_transition" : "fall_transition"}]
                dict set cells $label $tk $i $j [::chargesheet::pool::point_value $r $p transition]
            }
        }
        dict set cells $label "" [dict create side [dict get $state side] level [dict get $state level]]
    }
    set states [dict create]
    dict for {label byk} $cells {
        set st [dict get $byk ""]
        dict for {key c} [dict remove $byk ""] {
            # The disable's delay ran at one load: each row repeats it.
            if {!$enable && [string match cell_* $key]} {
                set rows [lmap row [grid $c [llength $slews] 1] { lrepeat [llength $loads] [lindex $row 0] }]
            } else {
                set rows [grid $c [llength $slews] [llength $loads]]
            }
            dict set st $key $rows
        }
        dict set states $label $st
    }
    set out [dict create slews $slews loads $loads]
    set out [dict merge $out [worst_tables $states]]
    if {!$enable} {
        dict set out rise_transition 0.0
        dict set out fall_transition 0.0
    }
    dict set out states $states
    return $out
}

# enable_pin_caps kit cell kind_tables receiver -- the single pin
# capacitances of each input with no combinational arc (an enable), from
# its own arcs' window-1 receiver tables (kind_tables: "FROM TO KIND" ->
# three_state's result), read bilinearly at the representative condition of
# the cell's other pins (the kit's slew point pincap_slew_index; the largest
# representative load among `receiver`'s pins), the largest over its arcs
# per edge; capacitance the larger edge. Result: dict pin ->
# {rise_capacitance F fall_capacitance F capacitance F}.
proc ::chargesheet::measure::enable_pin_caps {kit cell kind_tables receiver} {
    set slew [lindex [dict get $kit slews] [setting pincap_slew_index]]
    set load 0.0
    dict for {p r} $receiver { set load [expr {max($load, [dict get $r rep load])}] }
    set out [dict create]
    dict for {key t} $kind_tables {
        set pin [lindex $key 0]
        if {[dict exists $receiver $pin]} continue
        foreach e [edges] {
            if {![dict exists $t receiver_capacitance1_$e]} continue
            set v [::chargesheet::fit::bilinear [dict get $t slews] [dict get $t loads] \
                [dict get $t receiver_capacitance1_$e] $slew $load]
            if {![dict exists $out $pin ${e}_capacitance] || $v > [dict get $out $pin ${e}_capacitance]} {
                dict set out $pin ${e}_capacitance $v
            }
        }
    }
    dict for {pin c} $out {
        set missing [lmap e [edges] { expr {[dict exists $c ${e}_capacitance] ? [continue] : $e} }]
        if {[llength $missing]} {
            return -code error "cell [dict get $cell name] pin $pin: no arc measures its [join $missing {, }] edge"
        }
        dict set out $pin capacitance [expr {max([dict get $c rise_capacitance], [dict get $c fall_capacitance])}]
    }
    return $out
}

# output_cap kit cell netlist out -- a three-state output's own capacitance,
# as the other drivers of its bus see it: the output disabled, driven by the
# declared input waveform at the representative slew (pincap_slew_index),
# window 1 of each edge (held_job's deck, decks/templates/pincap.sp), the
# largest over the states of the other inputs that disable it (a data
# input's level decides which internal node the output reaches through the
# stack). Result: dict {rise_capacitance F fall_capacitance F capacitance
# F rise_capacitance_states {F ...} fall_capacitance_states {F ...}}. OpenSTA adds an output pin's capacitance to its own net's load as well
# as to its bus neighbours': the tables of the output are indexed by the
# external load plus this (char_config three_state_cap_add_to_load_index).
proc ::chargesheet::measure::output_cap {kit cell netlist out} {
    set slew [lindex [dict get $kit slews] [setting pincap_slew_index]]
    set others [lsearch -all -inline -not -exact [::chargesheet::cells::inputs $cell] $out]
    set jobs {}
    set meta {}
    set k 0
    foreach s [::chargesheet::cells::states [::chargesheet::cells::inputs $cell]] {
        if {![::chargesheet::cells::disabled $cell $out $s]} continue
        set cond [dict create label "[::chargesheet::cells::state_label $s] (disabled)" side $s source {} liberty 1]
        foreach e [edges] {
            set j [held_job $kit $cell $netlist [dict create from $out to $out] $e $cond [list $slew] z[incr k]]
            lappend jobs $j
            lappend meta [dict get $j name] $e
        }
    }
    if {![llength $jobs]} {
        return -code error "cell [dict get $cell name] output $out: no input state disables it"
    }
    set res [::chargesheet::pool::run $jobs]
    set by [dict create]
    dict for {name e} $meta {
        dict lappend by $e [::chargesheet::pool::point_value [dict get $res $name] 0 c1]
    }
    set out_caps [dict create]
    foreach e [edges] {
        set cs [dict get $by $e]
        dict set out_caps ${e}_capacitance [::tcl::mathfunc::max {*}$cs]
        # Which internal node the output reaches through the stack moves it
        # (tt: 1.58 to 2.78 fF). Not written as a range: OpenSTA would apply
        # the range's low end to the driver's own pin as well, whose tables
        # hold its own capacitance (tribus at tt: min -23 % with the range,
        # +15 % without on the bus's rising paths; see UNMET.md).
        dict set out_caps ${e}_capacitance_states $cs
    }
    dict set out_caps capacitance [expr {max([dict get $out_caps rise_capacitance], [dict get $out_caps fall_capacitance])}]
    return $out_caps
}
