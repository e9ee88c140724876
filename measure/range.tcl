# chargesheet::measure range -- rise_capacitance_range and
# fall_capacitance_range: the smallest and largest delay-equivalent
# capacitance of a pin over the documented receiver conditions (spec/brief.tcl
# `receiver`: gate drivers ahead of the pin, the cell's side states and
# output loads; cells::receiver_conditions lists them).
#
# Delay-equivalent capacitance: the grounded cap that gives the driven node
# the delay the cell's pin gives it. One sweep of caps per condition, by
# count, interpolated (the delay grows smoothly with the cap).

package require Tcl 8.6

namespace eval ::chargesheet::measure {
    # range_caps: caps swept per condition, geometric over range_span below
    # and above the pin's own single value.
    variable settings
    dict set settings range_caps 9
    dict set settings range_span 2.0
}

# receiver_spec -- the spec's receiver block (spec/brief.tcl), read once.
proc ::chargesheet::measure::receiver_spec {} {
    variable receiver_spec
    if {![info exists receiver_spec]} {
        set receiver_spec [dict get [::chargesheet::common::spec] receiver]
    }
    return $receiver_spec
}

# driver_text kit cell name d edge pin -- the driver d (a spec driver named
# name) ahead of pin `pin` for a pin edge: its netlist lines and
# its source edge: dict {lines TEXT src_edge E note TEXT}. The driver's output
# node is the pin itself when its series resistor is 0.
proc ::chargesheet::measure::driver_text {kit cell name d edge pin} {
    set r [dict get $d r]
    set out [expr {$r > 0 ? "drv" : $pin}]
    set lines {}
    switch -- [dict get $d kind] {
        inverter {
            set src_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
            foreach {dev model w b} [list N nfet [dict get $d wn] VGND P pfet [dict get $d wp] VPWR] {
                lappend lines "XDRV$dev $out src $b $b sky130_fd_pr__${model}_01v8 w=$w l=[dict get $d l]"
            }
            set note "an inverter (wn [dict get $d wn] wp [dict get $d wp] um)"
        }
        cell {
            set sd [::chargesheet::cells::self_driver $cell $edge]
            set src_edge [dict get $sd in_edge]
            set ports {}
            foreach p [dict get $cell port_order] {
                if {[dict exists $cell pins $p pg_type]} {
                    lappend ports $p
                } elseif {$p eq [dict get $sd from]} {
                    lappend ports src
                } elseif {$p eq [dict get $sd to]} {
                    lappend ports $out
                } else {
                    lappend ports drv_$p
                }
            }
            dict for {p v} [dict get $sd side] {
                lappend lines "VDRV_$p drv_$p 0 [expr {$v ? [dict get $kit vdd] : 0}]"
            }
            lappend lines "XDRV $ports [dict get $cell name]"
            set note "the cell's own output ([dict get $sd from] -> [dict get $sd to])"
        }
        default { return -code error "receiver driver $name: unknown kind [dict get $d kind]" }
    }
    if {$r > 0} { lappend lines "RSER drv $pin $r" }
    return [dict create lines [join $lines \n] src_edge $src_edge \
        note "$name: $note, input transition index [dict get $d slew_index], $r ohm"]
}

# drive_values kit cell netlist pin edge name d -- the template values a
# range deck shares whatever loads the pin: the driver d (a spec driver
# named name) ahead of pin `pin` for a pin edge, its source ramp and the
# thresholds. Result: {values DICT r RAMP} (r: the source ramp, measure::ramp).
proc ::chargesheet::measure::drive_values {kit cell netlist pin edge name d} {
    set dt [driver_text $kit $cell $name $d $edge $pin]
    set se [dict get $dt src_edge]
    set r [ramp $kit [lindex [dict get $kit slews] [dict get $d slew_index]] $se]
    set values [dict merge [dut_values $kit $cell $netlist] [dict create \
        PIN $pin EDGE $edge SRC_EDGE $se DRIVER_NOTE [dict get $dt note] DRIVER [dict get $dt lines] \
        V0 [dict get $r v0] V1 [dict get $r v1] T0 [dict get $r t0] T1 [dict get $r t1] \
        VTH_SRC [level $kit $se input] VTH_PIN [level $kit $edge input] \
        TSTEP [setting step]]]
    return [dict create values $values r $r]
}

# drive_stop r d c -- the stop time of a drive run whose source ramp is r
# (measure::ramp) and driver d, the pin loaded by c farads: the ramp, then
# 1 ns and 20 time constants of the series resistor plus 20 kOhm into c.
proc ::chargesheet::measure::drive_stop {r d c} {
    return [::chargesheet::decks::stop_time [expr {[dict get $r t1] + 1e-9 + 20 * ([dict get $d r] + 2e4) * $c}]]
}

# caps_job kit cell netlist pin edge name d caps tag -- one batched deck
# (decks/templates/drive.sp): the driver d (spec driver `name`) into the
# node `pin` loaded by a grounded cap CSWEEP, one point per value of `caps`.
# Named by the cell and the tag (a sweep may serve every pin).
proc ::chargesheet::measure::caps_job {kit cell netlist pin edge name d caps tag} {
    set dv [drive_values $kit $cell $netlist $pin $edge $name $d]
    set stops [lmap c $caps { drive_stop [dict get $dv r] $d $c }]
    set values [dict merge [dict get $dv values] [dict create \
        LOAD_NOTE "a grounded cap" LOAD "CSWEEP $pin 0 [num [lindex $caps 0]]" \
        SWEEP_NOTE "the grounded cap on $pin" \
        SWEEP [::chargesheet::decks::vector [lmap c $caps { num $c }]] \
        STOPS [::chargesheet::decks::vector [lmap t $stops { num $t }]]]]
    dict unset values PORTS
    return [dict create name "drive.[dict get $cell name].$tag" \
        points [lmap c $caps { string cat "CSWEEP " [num $c] }] \
        deck [::chargesheet::decks::render drive.sp $values] \
        models [concat [dict get $kit models files] [list [file normalize $netlist]]]]
}

# condition_label cond -- a range condition as a batched deck's point
# label: its side state and load, e.g. "A2=1 B1=0 B2=0 load 3.3e-15".
proc ::chargesheet::measure::condition_label {cond} {
    set load "load [num [dict get $cond load]]"
    if {![dict size [dict get $cond side]]} { return $load }
    return "[::chargesheet::cells::state_label [dict get $cond side]] $load"
}

# cell_stop step t_src t_pin -- the stop time (s) of a cell deck whose
# driver, loaded by the sweep's largest grounded cap, brings the pin to its
# threshold at t_pin, its source crossing at t_src (earlier or later: a
# strong driver on a slow ramp switches before the ramp's midpoint): the
# later crossing plus the node delay's magnitude (a pin slower than the
# largest cap is outside the sweep, an error), and at least 100 steps of
# `step`. From 100 steps on, ngspice's first step (the smaller of step and
# tstop / 100, over 10) and its largest step (the smaller of step and
# tstop / 50) do not depend on the stop time, nor does the run up to the
# pin's crossing.
proc ::chargesheet::measure::cell_stop {step t_src t_pin} {
    set t [expr {max($t_src, $t_pin) + abs($t_pin - $t_src)}]
    return [::chargesheet::decks::stop_time [expr {max($t, 100 * $step)}]]
}

# cell_job kit cell netlist pin name d conds tstop tag -- one batched deck
# (decks/templates/drive_cell.sp): the driver d (spec driver `name`) into
# the pin loaded by the cell, one point per condition of `conds` (dicts of
# cells::receiver_conditions, all of one edge, driver and output): the side
# inputs' DC sources altered to the condition's state, CLOAD on the output
# to its load, a transient to tstop (cell_stop). Points are labelled by
# condition_label.
proc ::chargesheet::measure::cell_job {kit cell netlist pin name d conds tstop tag} {
    set c0 [lindex $conds 0]
    set edge [dict get $c0 edge]
    set to [dict get $c0 to]
    set sides [dict keys [dict get $c0 side]]
    set vdd [dict get $kit vdd]
    foreach c $conds {
        if {[dict get $c edge] ne $edge || [dict get $c driver] ne $name || [dict get $c to] ne $to} {
            return -code error "cell [dict get $cell name] pin $pin: condition [dict get $c id]\
                is not of deck $tag (edge $edge, driver $name, output $to)"
        }
        if {[lsort [dict keys [dict get $c side]]] ne [lsort $sides]} {
            return -code error "cell [dict get $cell name] pin $pin: condition [dict get $c id]\
                sets side inputs {[dict keys [dict get $c side]]}, deck $tag sets {$sides}"
        }
    }
    set levels {}
    set alters {}
    foreach p $sides {
        set v [string tolower side_$p]
        set vs [lmap c $conds { expr {[dict get $c side $p] ? $vdd : 0} }]
        lappend levels "compose $v values [::chargesheet::decks::vector $vs]"
        lappend alters "  alter VSIDE_$p dc = $v\[k\]"
    }
    set dv [drive_values $kit $cell $netlist $pin $edge $name $d]
    set values [dict merge [dict get $dv values] [dict create \
        OUT $to SIDE_SOURCES [side_sources $kit [dict get $c0 side]] \
        LOAD0 [num [dict get $c0 load]] SIDE_LEVELS [join $levels \n] \
        SIDE_ALTERS [join $alters \n] \
        LOADS [::chargesheet::decks::vector [lmap c $conds { num [dict get $c load] }]] \
        TSTOP [num $tstop]]]
    return [dict create name "drive.[dict get $cell name].$pin.$tag" \
        points [lmap c $conds { condition_label $c }] \
        deck [::chargesheet::decks::render drive_cell.sp $values] \
        models [concat [dict get $kit models files] [list [file normalize $netlist]]]]
}

# capacitance_range kit cell netlist pin loads estimate ?-receiver R? -- the
# pin's delay-equivalent capacitance under every documented condition and,
# per edge, the smallest and largest: capacitance_ranges for one pin
# (estimate: range_sweep).
proc ::chargesheet::measure::capacitance_range {kit cell netlist pin loads estimate args} {
    return [dict get [capacitance_ranges $kit $cell $netlist [dict create $pin $estimate] $loads {*}$args] $pin]
}

# range_sweep estimate -- the grounded caps a pin's sweep tries: from the
# estimate's smallest value / range_span to its largest x range_span,
# geometric. estimate: the pin's single value, or {lo hi} where its
# conditions reach further (a pass-gate pin held off sees its diffusion
# only: a few times below its switching value); at least range_caps caps,
# more over a wider span, so that neighbours are never further apart than
# on one value's sweep.
proc ::chargesheet::measure::range_sweep {estimate} {
    set span [setting range_span]
    set n [setting range_caps]
    set lo [expr {min([lindex $estimate 0], [lindex $estimate end]) / $span}]
    set hi [expr {max([lindex $estimate 0], [lindex $estimate end]) * $span}]
    set ratio [expr {pow($span * $span, 1.0 / ($n - 1))}]
    set n [expr {max($n, 1 + int(ceil(log($hi / $lo) / log($ratio) - 1e-9)))}]
    return [::chargesheet::fit::geometric $lo $hi $n]
}

# capacitance_ranges kit cell netlist estimates loads ?-receiver R? -- per
# pin of `estimates` (dict pin -> its single value or {lo hi}: range_sweep),
# its delay-equivalent capacitance under every documented condition
# and, per edge, the smallest and largest. loads: dict output -> load axis.
# Result: dict pin -> {rise {lo hi} fall {lo hi} conditions {{id edge
# driver mode label load node_delay ceq} ...}}.
# Batched, in two rounds: per driver and edge, one deck sweeps the grounded
# caps of every pin, each pin's own caps in turn (a driver into a grounded
# cap does not depend on the pin or on the cell's state or load; the node
# takes the first pin's name); then per pin, driver, edge and output, one
# deck runs the cell under each condition (side state x load) in turn, a
# point labelled by condition_label, its transients stopped by the pin's
# largest cap's crossing (cell_stop).
# A condition whose delay the pin's sweep does not bracket is an error
# naming it.
proc ::chargesheet::measure::capacitance_ranges {kit cell netlist estimates loads args} {
    set a [::chargesheet::common::parse_key_args measure::capacitance_ranges $args {-receiver} {}]
    set rcv [dict get [dict merge [dict create -receiver [receiver_spec]] [dict get $a opts]] -receiver]
    set node [lindex [dict keys $estimates] 0]
    set cname [dict get $cell name]
    # Round 1: the shared sweeps. sweeps: edge.driver -> {caps {...} first
    # {pin index ...}}, a pin's caps from its index on.
    set conds [dict create]
    set caps [dict create]
    set sweeps [dict create]
    dict for {pin estimate} $estimates {
        dict set conds $pin [::chargesheet::cells::receiver_conditions $cell $pin $rcv $loads]
        dict set caps $pin [range_sweep $estimate]
        foreach c [dict get $conds $pin] {
            set key [dict get $c edge].[dict get $c driver]
            if {![dict exists $sweeps $key]} { dict set sweeps $key [dict create caps {} first {} cond $c] }
            if {[dict exists $sweeps $key first $pin]} continue
            dict set sweeps $key first $pin [llength [dict get $sweeps $key caps]]
            dict set sweeps $key caps [concat [dict get $sweeps $key caps] [dict get $caps $pin]]
        }
    }
    set jobs {}
    dict for {key sw} $sweeps {
        set c [dict get $sw cond]
        set drv [dict get $c driver]
        set j [caps_job $kit $cell $netlist $node [dict get $c edge] $drv [dict get $rcv drivers $drv] \
            [dict get $sw caps] $key.caps]
        dict set sweeps $key job [dict get $j name]
        lappend jobs $j
    }
    set res [::chargesheet::pool::run $jobs]
    # Round 2: the cell runs. Groups: the conditions of a pin that share a
    # driver, an edge and an output.
    set jobs {}
    set celljob [dict create]
    dict for {pin cs} $conds {
        set groups [dict create]
        foreach c $cs { dict lappend groups [list [dict get $c edge] [dict get $c driver] [dict get $c to]] $c }
        dict for {key gcs} $groups {
            lassign $key edge drv to
            set sw [dict get $sweeps $edge.$drv]
            set cr [dict get $res [dict get $sw job]]
            set last [expr {[dict get $sw first $pin] + [llength [dict get $caps $pin]] - 1}]
            set tstop [cell_stop [setting step] [::chargesheet::pool::point_value $cr $last t_src] \
                [::chargesheet::pool::point_value $cr $last t_pin]]
            set j [cell_job $kit $cell $netlist $pin $drv [dict get $rcv drivers $drv] $gcs $tstop $edge.$drv.cell.$to]
            lappend jobs $j
            set k 0
            foreach c $gcs { dict set celljob $pin [dict get $c id] [list [dict get $j name] $k]; incr k }
        }
    }
    set res [dict merge $res [::chargesheet::pool::run $jobs]]
    set result [dict create]
    dict for {pin cs} $conds {
        set rows {}
        set pcaps [dict get $caps $pin]
        set n [llength $pcaps]
        foreach c $cs {
            lassign [dict get $celljob $pin [dict get $c id]] job k
            set target [::chargesheet::pool::point_value [dict get $res $job] $k node_delay]
            set sw [dict get $sweeps [dict get $c edge].[dict get $c driver]]
            set cr [dict get $res [dict get $sw job]]
            set first [dict get $sw first $pin]
            set delays {}
            for {set i 0} {$i < $n} {incr i} {
                lappend delays [::chargesheet::pool::point_value $cr [expr {$first + $i}] node_delay]
            }
            if {$target < [lindex $delays 0] || $target > [lindex $delays end]} {
                return -code error "cell $cname pin $pin condition [dict get $c id]:\
                    node delay [format %.4g $target] s outside the sweep's\
                    [format %.4g [lindex $delays 0]]..[format %.4g [lindex $delays end]] s\
                    (caps [format %.4g [lindex $pcaps 0]]..[format %.4g [lindex $pcaps end]] F;\
                    deck [dict get $res $job deck_path] point $k, [condition_label $c])"
            }
            set ceq [::chargesheet::fit::crossing $pcaps $delays $target]
            lappend rows [dict merge [dict remove $c side] [dict create node_delay $target ceq $ceq]]
        }
        set out [range_ends $rows]
        dict set out conditions $rows
        dict set result $pin $out
    }
    return $result
}

# range_ends rows -- per edge, the smallest and largest delay-equivalent
# capacitance over the conditions (rows: dicts with edge and ceq): dict
# edge -> {lo hi}, edges in the order they first appear.
proc ::chargesheet::measure::range_ends {rows} {
    set out [dict create]
    foreach r $rows {
        set e [dict get $r edge]
        set ceq [dict get $r ceq]
        if {![dict exists $out $e]} {
            dict set out $e [list $ceq $ceq]
        } else {
            lassign [dict get $out $e] lo hi
            dict set out $e [list [expr {min($lo, $ceq)}] [expr {max($hi, $ceq)}]]
        }
    }
    return $out
}
