# chargesheet::check arcs -- the written timing groups at points the tables
# never saw: an independent deck (check/decks/arc_point.sp, its input the
# written driver waveform: stimulus.tcl) at every midpoint between grid
# points, both input edges, EVERY sensitising side state. The same
# transients give the input's charge over the receiver windows that the
# written char_config states.
#
#   arc_points  the four NLDM tables and the four receiver tables of the
#               default group, bilinearly interpolated, against the worst
#               state at each midpoint (classes delay and cap; a best-state
#               table written for the worst fails); each `when` group's
#               against the state its `when` names (a swapped `when` fails),
#               its `sdf_cond` against its `when`; timing_sense from the
#               observed edges in every state (count, sense_disagreements: a
#               unate arc seen both ways, a non_unate arc whose states show
#               one sense), a when group's in its own state
#   max_cap     the worse output transition at max_capacitance and the
#               slowest input, every state, vs the kit's max transition

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::decks
package require chargesheet::fit

namespace eval ::chargesheet::check {}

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

# config_windows kit config edge -- the receiver windows of an input edge as
# the written char_config states them (percent of the supply): dict
# {1 {from V to V} 2 {from V to V}}, each running the way the edge moves.
# A missing attribute is an error naming it.
proc ::chargesheet::check::config_windows {kit config edge} {
    set vdd [dict get $kit vdd]
    set out [dict create]
    foreach n {1 2} {
        set v {}
        foreach side {lower upper} {
            set k receiver_capacitance${n}_voltage_${side}_threshold_pct_$edge
            if {![dict exists $config $k]} {
                return -code error "written char_config has no $k"
            }
            lappend v [expr {[dict get $config $k] / 100.0 * $vdd}]
        }
        if {$edge eq "fall"} { set v [lreverse $v] }
        dict set out $n [dict create from [lindex $v 0] to [lindex $v 1]]
    }
    return $out
}

# arc_point_job kit cell netlist arc state in_edge points name rsettle
# ?config? -- one batched independent deck (check/decks/arc_point.sp): every
# point {slew load} in a side state, the input taking `in_edge` with the
# waveform the written library declares for it (input_wave: the kit's
# PULSE ramp, or a PWL altered per point, batched_source); with the
# written char_config, each point also integrates the input's charge over
# its windows, from the times the input crosses their bounds. Each run
# lasts the input's edge, 0.5 ns and rsettle x load (settle_resistance).
proc ::chargesheet::check::arc_point_job {kit cell netlist arc state in_edge points name rsettle {config {}}} {
    set td [setting char settle]
    set from [dict get $arc from]
    set cols [dict create LOADS {} STOPS {} STEPS {} Q1_A {} Q1_B {} Q2_A {} Q2_B {}]
    set waves {}
    set labels {}
    set note "none"
    foreach pt $points {
        lassign $pt slew load
        set iw [input_wave $kit [dict get $cell name] $from $in_edge $slew $td]
        lassign [list [dict get $iw v0] [dict get $iw v1]] v0 v1
        if {[dict get $iw kind] eq "ramp"} {
            # The ramp time as the deck writes it (10 digits), so that the
            # windows fall on the written thresholds of the ramp ngspice runs.
            set tramp [format %.10g [expr {[dict get $iw t1] - $td}]]
            set tend [expr {$td + $tramp}]
            set at [list apply {{td tramp v0 v1 v} { expr {$td + $tramp * ($v - $v0) / ($v1 - $v0)} }} $td $tramp $v0 $v1]
        } else {
            set tend [lindex [dict get $iw points] end-1]
            set at [list ::chargesheet::check::pwl_time [dict get $iw points]]
        }
        set tstop [::chargesheet::decks::stop_time [expr {$tend + 0.5e-9 + $rsettle * $load}]]
        if {[dict get $iw kind] eq "ramp"} {
            dict set iw tramp $tramp
            dict set iw width [expr {2 * $tstop}]
            dict set iw period [expr {4 * $tstop}]
        }
        lappend waves $iw
        # Without a config the charges run over the whole edge (unused).
        set q [dict create Q1_A $td Q1_B $tend Q2_A $td Q2_B $tend]
        if {[dict size $config]} {
            set note {}
            dict for {n w} [config_windows $kit $config $in_edge] {
                foreach {k end} {A from B to} {
                    dict set q Q${n}_$k [{*}$at [dict get $w $end]]
                }
                lappend note [format "%d: %.3g-%.3g V" $n [dict get $w from] [dict get $w to]]
            }
            set note [join $note ", "]
        }
        foreach {col v} [concat [list LOADS $load STOPS $tstop \
                STEPS [expr {max([setting char step], $slew / [setting char step_per_slew])}]] $q] {
            # Window edges to 12 digits: at 10 they missed the written
            # thresholds by up to 2e-9 of the level (deck_setup.tcl: 1e-9).
            dict lappend cols $col [format [expr {[string match Q* $col] ? "%.12g" : "%.10g"}] $v]
        }
        lappend labels [format "transition %.4g s, load %.4g F" $slew $load]
    }
    # The edge the function gives the output: where its stop is set (the
    # observed edge decides the check; another edge runs to the stop time).
    set out_edge [expr {[dict get $state sense] eq "positive" ? $in_edge
                        : ($in_edge eq "rise" ? "fall" : "rise")}]
    set j [job $kit $cell $netlist $name arc_point.sp [dict merge [dict map {c v} $cols { ::chargesheet::decks::vector $v }] \
        [batched_source VIN $from $td $waves] [dict create \
        FROM $from TO [dict get $arc to] IN_EDGE $in_edge \
        STATE [::chargesheet::cells::state_label [dict get $state side]] WINDOWS $note TD $td \
        SIDE_SOURCES [sources $kit [dict get $state side]] \
        VIN_TH [vth $kit input $in_edge] \
        VOUT_TH [expr {0.5 * ([vth $kit output rise] + [vth $kit output fall])}] \
        VR_LO [vth $kit slew_lower rise] VR_HI [vth $kit slew_upper rise] \
        VF_HI [vth $kit slew_upper fall] VF_LO [vth $kit slew_lower fall]]] {} \
        [dict create $from $in_edge [dict get $arc to] $out_edge]]
    dict set j points $labels
    return $j
}

# point_measures res name k -- the measures of point k of a batched check
# deck, each of the arc_point measures present, or an error naming the deck
# and the point.
proc ::chargesheet::check::point_measures {res name k} {
    set r [dict get $res $name]
    set m [lindex [dict get $r points] $k]
    foreach q {out_before out_after arc_delay t_rise_lo t_rise_hi t_fall_hi t_fall_lo charge_1 charge_2} {
        if {![dict exists $m $q]} {
            return -code error "check: deck [dict get $r deck_path]: point $k has no measure $q"
        }
    }
    return $m
}

# window_caps kit config edge r -- {c1 c2}: the run's charges over the
# written windows, each divided by its voltage step.
proc ::chargesheet::check::window_caps {kit config edge r} {
    set out {}
    dict for {n w} [config_windows $kit $config $edge] {
        lappend out [expr {-[dict get $r charge_$n] / ([dict get $w to] - [dict get $w from])}]
    }
    return $out
}

# settle_resistance kit written to -- the resistance (ohm) that sizes a
# check run's settling time: 10 x the kit's max transition over the output's
# written max_capacitance (at that load the output's transition is the max
# transition by definition, so runs last ten of them; a drive-8 output
# settles 8x faster than a drive-1). A max_capacitance written wrong scales
# both the load it is tried at and this, not the window it gets.
proc ::chargesheet::check::settle_resistance {kit written to} {
    set maxtr [expr {[dict get $kit header default_max_transition] * [dict get $kit units time]}]
    set cmax [dict get $written pins $to max_capacitance]
    if {$cmax <= 0} {
        return -code error "cell [dict get $written name] pin $to: max_capacitance $cmax is not positive"
    }
    return [expr {10.0 * $maxtr / $cmax}]
}

# arc_points kit cell netlist written config -- every arc of the written
# cell at every midpoint between its grid points, both input edges, every
# sensitising side state. The output edge is observed; each written table
# (NLDM, and the receiver tables where written) is interpolated bilinearly
# and compared with the worst state at that point. config: the written
# library's char_config (the receiver windows).
# -midpoints N: a spot check of N midpoints per arc and edge instead of
# all, spread along the grid's diagonal (spot_midpoints).
# Result: dict {gates {...} points {...}}: a gate per table (its worst
# point) and a count gate for timing_sense.
proc ::chargesheet::check::arc_points {kit cell netlist written config args} {
    set a [::chargesheet::common::parse_key_args check::arc_points $args {-midpoints} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "check::arc_points: unexpected arguments [dict get $a rest]"
    }
    set spot [expr {[dict exists $a opts -midpoints] ? [dict get $a opts -midpoints] : ""}]
    set cname [dict get $cell name]
    set gates {}
    set points {}
    # One independent run per arc, every state, whatever groups it is written
    # as: the written groups of an arc share its simulation (sims).
    set sims [dict create]
    foreach warc [dict get $written arcs] {
        # Other kinds have their own check (cells::arc_kind ... check).
        if {[dict get $warc timing_type] ne "combinational"} continue
        set from [dict get $warc from]; set to [dict get $warc to]
        set arc [derived_arc $cell $from $to]
        set slews [::chargesheet::fit::midpoints [dict get $warc slews]]
        set loads [::chargesheet::fit::midpoints [dict get $warc loads]]
        set receiver [dict exists $warc receiver_capacitance1_rise]
        set key [list $from $to]
        if {![dict exists $sims $key]} {
            dict set sims $key [arc_sims $kit $cell $netlist $written $config $arc $slews $loads \
                $receiver $spot]
        }
        set sim [dict get $sims $key sim]
        set seen [dict get $sims $key seen]
        # The states this default group holds: every state, or, of an arc
        # written as one group per sense, the states of its own sense.
        set ks [group_states $arc $warc]
        dict set sims $key held [concat [dict get $sims $key held] $ks]
        dict set sims $key groups [expr {[dict get $sims $key groups] + 1}]
        set nstates [llength $ks]
        # The default group against the worst of its states at each point.
        set worst [worst_state [dict filter $sim key {*}$ks]]
        # A group of an arc written per sense names its sense in its gates.
        set gw $warc
        if {[llength $ks] < [llength [dict get $arc switching]] || [dict get $warc timing_sense] ne [dict get $arc timing_sense]} {
            dict set gw per_sense 1
        }
        set g [table_gates $cname $gw $worst $slews $loads \
            "bilinear table vs independent deck (worst of %d midpoints, worst of $nstates states each)"]
        lappend gates {*}[dict get $g gates]
        lappend points {*}[lmap pt [dict get $g points] { dict set pt arc "$from->$to" }]
        set ws [dict get $warc timing_sense]
        lappend gates [count_gate "$cname $from->$to timing_sense $ws: observed edges that disagree ($nstates states)" \
            [sense_disagreements $ws [concat {*}[dict values [dict filter $seen key {*}$ks]]]] 0]
        # Each when group against the state its `when` names.
        if {[dict exists $warc when_groups]} {
            set r [when_group_gates $cname $arc $warc $sim $seen $slews $loads]
            lappend gates {*}[dict get $r gates]
            lappend points {*}[lmap pt [dict get $r points] { dict set pt arc "$from->$to" }]
        }
    }
    # An arc written as one group per sense (or a unate group where the
    # function makes it non_unate): every sensitising state held by exactly
    # one of its default groups.
    dict for {key s} $sims {
        lassign $key from to
        set arc [derived_arc $cell $from $to]
        lappend gates {*}[held_states_gate $cname $from $to [llength [dict get $arc switching]] \
            [dict get $s held] [dict get $s groups]]
    }
    return [dict create gates $gates points $points]
}

# held_states_gate cname from to nstates held groups -- the count gate of
# an arc written as several default groups (or as one that holds fewer than
# its nstates states): every state 1..nstates held by exactly one group.
# held: the states' indices the arc's groups hold, concatenated; groups:
# how many groups. Result: {} for one group holding every state once (the
# ordinary arc, no gate), else a list of the one gate. An index outside
# 1..nstates is an error naming the arc (a garbled group, never a count).
proc ::chargesheet::check::held_states_gate {cname from to nstates held groups} {
    if {![string is integer -strict $nstates] || $nstates < 1
            || ![string is integer -strict $groups] || $groups < 1} {
        return -code error "check::held_states_gate: $cname $from->$to: $nstates states in $groups groups"
    }
    foreach k $held {
        if {![string is integer -strict $k] || $k < 1 || $k > $nstates} {
            return -code error "check::held_states_gate: $cname $from->$to: state \"$k\" is not one of 1..$nstates"
        }
    }
    set all {}
    for {set k 1} {$k <= $nstates} {incr k} { lappend all $k }
    if {$groups == 1 && $held eq $all} { return {} }
    set missing [lmap k $all { expr {$k in $held ? [continue] : $k} }]
    set twice [expr {[llength $held] - [llength [lsort -unique $held]]}]
    list [count_gate "$cname $from->$to timing_sense groups: sensitising states not held by exactly one default group" \
        [expr {[llength $missing] + $twice}] 0 \
        "[llength $missing] of $nstates held by none, $twice held twice"]
}

# arc_sims kit cell netlist written config arc slews loads receiver spot --
# the independent runs of one arc at its midpoints (or `spot` of them), both
# input edges, every sensitising state: dict {sim {K {TABLE {"i,j" V}}}
# seen {K {{K IN_EDGE OUT_EDGE} ...}} held {} groups 0}, K the state's
# index (1..) in the arc's switching order (held and groups: what the
# arc's written default groups hold, filled in by arc_points).
proc ::chargesheet::check::arc_sims {kit cell netlist written config arc slews loads receiver spot} {
    set cname [dict get $cell name]
    set from [dict get $arc from]; set to [dict get $arc to]
    if {$spot eq ""} {
        set grid [::chargesheet::fit::points $slews $loads]
    } else {
        set grid [spot_midpoints $slews $loads $spot]
    }
    set jobs {}
    set meta {}
    set k 0
    set simgrid [lmap pt $grid { list [lindex $pt 0] [external_load $written $to [lindex $pt 1]] }]
    foreach state [dict get $arc switching] {
        incr k
        foreach e {rise fall} {
            set name "point.$cname.$from.$to.s$k.$e"
            lappend jobs [arc_point_job $kit $cell $netlist $arc $state $e $simgrid $name \
                [settle_resistance $kit $written $to] \
                [expr {$receiver ? $config : {}}]]
            lappend meta $name [list $k $e]
        }
    }
    set res [::chargesheet::pool::run $jobs]
    set sim [dict create]
    set seen [dict create]
    dict for {name se} $meta {
        lassign $se state e
        for {set p 0} {$p < [llength $grid]} {incr p} {
            lassign [lindex $grid $p] s l
            set i [lsearch -exact -real $slews $s]; set j [lsearch -exact -real $loads $l]
            set r [point_measures $res $name $p]
            lassign [observed $kit $r] oe tr
            dict lappend seen $state [list $state $e $oe]
            set vals [list cell_$oe [dict get $r arc_delay] ${oe}_transition $tr]
            if {$receiver} {
                lassign [window_caps $kit $config $e $r] c1 c2
                lappend vals receiver_capacitance1_$e $c1 receiver_capacitance2_$e $c2
            }
            foreach {table v} $vals { dict set sim $state $table "$i,$j" $v }
        }
    }
    return [dict create sim $sim seen $seen held {} groups 0]
}

# group_states arc warc -- the indices (1.., the arc's switching order) of
# the states a written default group holds: every state, or, where the
# arc's function makes it non_unate and the group is unate (an arc written
# as one group per sense), the states of the group's sense. A sense other
# than Liberty's three is an error naming the arc.
proc ::chargesheet::check::group_states {arc warc} {
    set ws [dict get $warc timing_sense]
    if {$ws ni {positive_unate negative_unate non_unate}} {
        return -code error "check::group_states: [dict get $arc from]->[dict get $arc to]: timing_sense \"$ws\" is not positive_unate, negative_unate or non_unate"
    }
    set all {}
    set k 0
    foreach st [dict get $arc switching] {
        incr k
        if {[dict get $arc timing_sense] eq "non_unate" && $ws ne "non_unate"
                && "[dict get $st sense]_unate" ne $ws} continue
        lappend all $k
    }
    return $all
}

# worst_state sim -- per table and point the greatest value over the
# states (sim: state -> table -> "i,j" -> value): table -> "i,j" -> value,
# what a default group (the worst state) is held to.
proc ::chargesheet::check::worst_state {sim} {
    set worst [dict create]
    dict for {state tables} $sim {
        dict for {table byp} $tables {
            dict for {ij v} $byp {
                if {![dict exists $worst $table $ij] || $v > [dict get $worst $table $ij]} {
                    dict set worst $table $ij $v
                }
            }
        }
    }
    return $worst
}

# table_gates cname warc sim slews loads label -- a gate per written
# table of a timing group (warc: its tables and axes) against simulated
# values (sim: table -> "i,j" -> value at midpoint slews(i), loads(j)),
# bilinearly interpolated, each gate on its worst point; label: the gate's
# text after the table's name, %d taking the number of midpoints; class:
# the gate class (default: cap for receiver tables, delay for the rest).
# A group marked per_sense (one of an arc's groups per sense) names its
# timing_sense after the arc.
# Result: dict {gates {...} points {{table slew load lib sim err pass} ...}}.
proc ::chargesheet::check::table_gates {cname warc sim slews loads label {class ""}} {
    set what "$cname [dict get $warc from]->[dict get $warc to]"
    if {[dict exists $warc per_sense]} { append what " [dict get $warc timing_sense]" }
    if {[dict exists $warc when]} { append what " when [dict get $warc when]" }
    set gates {}
    set points {}
    dict for {table byp} $sim {
        if {![dict exists $warc $table]} {
            return -code error "$what: no $table written for an observed output"
        }
        set cls [expr {$class ne "" ? $class : [string match receiver_* $table] ? "cap" : "delay"}]
        set worst {}
        dict for {ij v} $byp {
            lassign [split $ij ,] i j
            set s [lindex $slews $i]; set l [lindex $loads $j]
            # A scalar table (a disable's transition) is its value everywhere.
            set t [dict get $warc $table]
            set lib [expr {[string is double -strict $t] ? $t
                : [::chargesheet::fit::bilinear [dict get $warc slews] [dict get $warc loads] $t $s $l]}]
            set c [compare $lib $v [limit $cls]]
            lappend points [dict create table $table slew $s load $l \
                lib $lib sim $v err [dict get $c err] pass [dict get $c pass]]
            # Keep the point with the largest error relative to its bound.
            set score [expr {abs([dict get $c err]) / [dict get $c bound]}]
            if {$worst eq "" || $score > [dict get $worst score]} {
                set worst [dict create score $score lib $lib sim $v s $s l $l]
            }
        }
        lappend gates [gate "$what $table: [format $label [dict size $byp]]" $cls \
            [dict get $worst lib] [dict get $worst sim] \
            [format "worst at slew %.4g ns, load %.4g fF" [expr {[dict get $worst s] * 1e9}] [expr {[dict get $worst l] * 1e15}]]]
    }
    return [dict create gates $gates points $points]
}

# external_load written to load -- the load a check deck hangs on output
# `to` for a written load index: the index less the output's own written
# capacitance where the output is three-state (its tables are indexed by
# the external load plus it: char_config three_state_cap_add_to_load_index,
# as OpenSTA adds an output pin's capacitance to its net), the index
# itself otherwise.
proc ::chargesheet::check::external_load {written to load} {
    if {![dict exists $written pins $to three_state]} { return $load }
    if {![dict exists $written pins $to capacitance]} {
        return -code error "cell [dict get $written name] pin $to: three-state, with no written capacitance"
    }
    return [expr {$load - [dict get $written pins $to capacitance]}]
}

# spot_midpoints slews loads n -- n midpoints {slew load} of the grid
# slews x loads (midpoint axes), spread along its diagonal: the k-th
# (from 0) at index floor((k + 0.5) * size / n) of each axis (2 of 6 x 6:
# indices 1 and 4), so a spot check visits the fast and light corner of the
# table and the slow and heavy one, never a grid point.
proc ::chargesheet::check::spot_midpoints {slews loads n} {
    if {![string is integer -strict $n] || $n < 1} {
        return -code error "check::arc_points: -midpoints must be a positive integer, not \"$n\""
    }
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set i [expr {min([llength $slews] - 1, int(($k + 0.5) * [llength $slews] / $n))}]
        set j [expr {min([llength $loads] - 1, int(($k + 0.5) * [llength $loads] / $n))}]
        lappend out [list [lindex $slews $i] [lindex $loads $j]]
    }
    return [lsort -unique $out]
}

# sense_disagreements sense seen -- how far the observed edges disagree
# with a written timing_sense. seen: list of {STATE IN_EDGE OUT_EDGE}, one
# per simulated point. positive_unate: the observations where the output
# does not follow the input; negative_unate: those where it does;
# non_unate: the senses (positive, negative) that no state shows (a state
# shows a sense when every one of its observations has it), so an arc that
# one side state makes follow and another invert scores 0 and one whose
# states all show one sense scores 1. Another sense is an error naming it.
proc ::chargesheet::check::sense_disagreements {sense seen} {
    switch -- $sense {
        positive_unate - negative_unate {
            set want [expr {$sense eq "positive_unate"}]
            set n 0
            foreach o $seen {
                lassign $o state ie oe
                if {($ie eq $oe) != $want} { incr n }
            }
            return $n
        }
        non_unate {
            set by [dict create]
            foreach o $seen {
                lassign $o state ie oe
                dict set by $state [expr {$ie eq $oe ? "positive" : "negative"}] 1
            }
            set shown {}
            dict for {state s} $by {
                if {[dict size $s] == 1} { lappend shown [dict keys $s] }
            }
            return [llength [lmap s {positive negative} { expr {$s in $shown ? [continue] : $s} }]]
        }
        default { return -code error "timing_sense $sense: not positive_unate, negative_unate or non_unate" }
    }
}

# max_cap kit cell netlist written -- at each output's written
# max_capacitance with the input at the kit's max transition (the slowest
# input a legal net delivers, the condition max_capacitance is stated at),
# the worst output transition over every arc into the output, both edges
# and every sensitising state, against the kit's max transition (class
# delay): one gate per output (the limit is the output's, its worst arc
# sets it).
proc ::chargesheet::check::max_cap {kit cell netlist written} {
    set cname [dict get $cell name]
    set limit [expr {[dict get $kit header default_max_transition] * [dict get $kit units time]}]
    set slew $limit
    set gates {}
    set outs {}
    foreach warc [dict get $written arcs] {
        if {[dict get $warc timing_type] ne "combinational"} continue
        if {[dict get $warc to] ni $outs} { lappend outs [dict get $warc to] }
    }
    foreach to $outs {
        set cmax [external_load $written $to [dict get $written pins $to max_capacitance]]
        set jobs {}
        set froms {}
        set n 0
        foreach warc [dict get $written arcs] {
            if {[dict get $warc to] ne $to || [dict get $warc timing_type] ne "combinational"} continue
            set from [dict get $warc from]
            # An arc written as one group per sense is run once.
            if {$from in $froms} continue
            lappend froms $from
            set arc [derived_arc $cell $from $to]
            set k 0
            foreach state [dict get $arc switching] {
                incr k; incr n
                foreach e {rise fall} {
                    lappend jobs [arc_point_job $kit $cell $netlist $arc $state $e [list [list $slew $cmax]] \
                        "maxcap.$cname.$from.$to.s$k.$e" [settle_resistance $kit $written $to]]
                }
            }
        }
        set res [::chargesheet::pool::run $jobs]
        set measured [lmap j $jobs {
            list [dict get $j name] [lindex [observed $kit [point_measures $res [dict get $j name] 0]] 1]
        }]
        lappend gates [max_cap_gate $cname $to $cmax $slew $limit [llength $froms] $n $measured]
    }
    return $gates
}

# max_cap_gate cname to cmax slew limit narcs nstates measured -- the
# max_capacitance gate of output `to`: the greatest output transition of
# measured ({RUN TRANSITION} per run, RUN a max_cap deck's name, its third
# field the input) against the kit's max transition `limit` (class delay):
# the worst arc sets the output's limit. cmax, slew: the load and input
# transition the runs had (for the note).
proc ::chargesheet::check::max_cap_gate {cname to cmax slew limit narcs nstates measured} {
    set worst 0.0
    set at ""
    foreach m $measured {
        lassign $m name tr
        if {$tr > $worst} { set worst $tr; set at [lindex [split $name .] 2] }
    }
    return [gate "$cname $to max_capacitance: worst transition there vs kit max transition ($narcs arcs, $nstates states)" delay \
        $worst $limit [format "at %.4g fF, input transition %.4g ns; the worst from %s" [expr {$cmax * 1e15}] [expr {$slew * 1e9}] $at]]
}
