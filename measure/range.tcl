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
        set receiver_spec [dict get [source [::chargesheet::common::root spec brief.tcl]] receiver]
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

# drive_job kit cell netlist pin cond d load sweep tag -- one batched deck
# (decks/templates/drive.sp): the condition's driver d into the pin, loaded
# by the cell (load "cell": side inputs at the condition's state, CSWEEP on
# its output swept over `sweep`, the condition group's loads) or by a
# grounded cap (load "cap": CSWEEP on the pin swept over `sweep`).
proc ::chargesheet::measure::drive_job {kit cell netlist pin cond d load sweep tag} {
    set edge [dict get $cond edge]
    set dt [driver_text $kit $cell [dict get $cond driver] $d $edge $pin]
    set se [dict get $dt src_edge]
    set r [ramp $kit [lindex [dict get $kit slews] [dict get $d slew_index]] $se]
    if {$load eq "cell"} {
        set lines [list [side_sources $kit [dict get $cond side]] \
            "CSWEEP [dict get $cond to] 0 [num [lindex $sweep 0]]" \
            "XDUT [dict get $cell port_order] [dict get $cell name]"]
        set note "the cell ([dict get $cond mode] [dict get $cond label])"
        set snote "the load on [dict get $cond to]"
        set stops [lmap c $sweep { expr {[dict get $r t1] + 1e-9 + 20 * ([dict get $d r] + 2e4) * 1e-14} }]
    } else {
        set lines [list "CSWEEP $pin 0 [num [lindex $sweep 0]]"]
        set note "a grounded cap"
        set snote "the grounded cap on $pin"
        set stops [lmap c $sweep { expr {[dict get $r t1] + 1e-9 + 20 * ([dict get $d r] + 2e4) * $c} }]
    }
    set values [dict merge [dut_values $kit $cell $netlist] [dict create \
        PIN $pin EDGE $edge DRIVER_NOTE [dict get $dt note] DRIVER [dict get $dt lines] \
        LOAD_NOTE $note LOAD [join $lines \n] SWEEP_NOTE $snote \
        SWEEP [::chargesheet::decks::vector [lmap c $sweep { num $c }]] STOPS [::chargesheet::decks::vector [lmap t $stops { num $t }]] \
        V0 [dict get $r v0] V1 [dict get $r v1] T0 [dict get $r t0] T1 [dict get $r t1] \
        VTH_SRC [level $kit $se input] VTH_PIN [level $kit $edge input] \
        TSTEP [setting step]]]
    dict unset values PORTS
    return [dict create name "drive.[dict get $cell name].$pin.$tag" \
        points [lmap c $sweep { string cat "CSWEEP " [num $c] }] \
        deck [::chargesheet::decks::render drive.sp $values] \
        models [concat [dict get $kit models files] [list [file normalize $netlist]]]]
}

# capacitance_range kit cell netlist pin loads estimate ?-receiver R? -- the
# pin's delay-equivalent capacitance under every documented condition and,
# per edge, the smallest and largest. loads: dict output -> load axis;
# estimate: the pin's single value (the sweep's centre). Result: dict
#   {rise {lo hi} fall {lo hi} conditions {{id edge driver mode label load
#    node_delay ceq} ...}}
# Batched: per driver and edge, one deck sweeps the grounded caps (the
# driver and the caps do not depend on the cell's state or load), and one
# deck per side state runs the cell at each of its loads.
# A condition whose delay the sweep does not bracket is an error naming it.
proc ::chargesheet::measure::capacitance_range {kit cell netlist pin loads estimate args} {
    set a [::chargesheet::common::parse_key_args measure::capacitance_range $args {-receiver} {}]
    set rcv [dict get [dict merge [dict create -receiver [receiver_spec]] [dict get $a opts]] -receiver]
    set conds [::chargesheet::cells::receiver_conditions $cell $pin $rcv $loads]
    set span [setting range_span]
    set caps [::chargesheet::fit::geometric [expr {$estimate / $span}] [expr {$estimate * $span}] [setting range_caps]]
    # Groups: the conditions that differ only in their load.
    set groups [dict create]
    foreach c $conds {
        dict lappend groups [list [dict get $c edge] [dict get $c driver] [dict get $c to] \
            [dict get $c mode] [dict get $c label]] $c
    }
    set jobs {}
    set capjob [dict create]
    set celljob [dict create]
    set g 0
    dict for {key cs} $groups {
        lassign $key edge drv
        set c0 [lindex $cs 0]
        set d [dict get $rcv drivers $drv]
        if {![dict exists $capjob $edge.$drv]} {
            set j [drive_job $kit $cell $netlist $pin $c0 $d cap $caps $edge.$drv.caps]
            lappend jobs $j
            dict set capjob $edge.$drv [dict get $j name]
        }
        set j [drive_job $kit $cell $netlist $pin $c0 $d cell [lmap c $cs { dict get $c load }] \
            $edge.$drv.cell[incr g]]
        lappend jobs $j
        set k 0
        foreach c $cs { dict set celljob [dict get $c id] [list [dict get $j name] $k]; incr k }
    }
    set res [::chargesheet::pool::run $jobs]
    set out [dict create]
    set rows {}
    foreach c $conds {
        lassign [dict get $celljob [dict get $c id]] cname k
        set target [::chargesheet::pool::point_value [dict get $res $cname] $k node_delay]
        set cr [dict get $res [dict get $capjob [dict get $c edge].[dict get $c driver]]]
        set delays {}
        for {set i 0} {$i < [llength $caps]} {incr i} {
            lappend delays [::chargesheet::pool::point_value $cr $i node_delay]
        }
        if {$target < [lindex $delays 0] || $target > [lindex $delays end]} {
            return -code error "cell [dict get $cell name] pin $pin condition [dict get $c id]:\
                node delay [format %.4g $target] s outside the sweep's\
                [format %.4g [lindex $delays 0]]..[format %.4g [lindex $delays end]] s\
                (caps [format %.4g [lindex $caps 0]]..[format %.4g [lindex $caps end]] F; deck [dict get $res $cname deck_path] point $k)"
        }
        set ceq [::chargesheet::fit::crossing $caps $delays $target]
        lappend rows [dict merge [dict remove $c side] [dict create node_delay $target ceq $ceq]]
        set e [dict get $c edge]
        if {![dict exists $out $e]} {
            dict set out $e [list $ceq $ceq]
        } else {
            lassign [dict get $out $e] lo hi
            dict set out $e [list [expr {min($lo, $ceq)}] [expr {max($hi, $ceq)}]]
        }
    }
    dict set out conditions $rows
    return $out
}
