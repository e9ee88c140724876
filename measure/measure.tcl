# chargesheet::measure -- characterisation measurements of a cell: pin
# capacitance (switching and held, per edge), NLDM tables of each arc, and
# the max_capacitance that keeps the output within the kit's transition limit.
#
# Decks are rendered from decks/templates and run through the pool; every
# number comes from those runs. Thresholds, derate, supply and temperature
# come from the kit dict (chargesheet::kit::load), never retyped.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::decks
package require chargesheet::pool
package require chargesheet::kit
package require chargesheet::fit
package provide chargesheet::measure 0.1

namespace eval ::chargesheet::measure {
    # Settings of the measurement conditions (documented in README):
    #   pincap_slew_index: the kit slew-axis point used as the pin's input
    #     transition; index 1 (23 ps at tt) is the edge a drive-matched gate gives.
    #   pincap_fanout: the switching output drives this many times the pin's
    #     own held capacitance (fan-out of 4, the field's representative load).
    #   settle: time before a ramp starts, so the DC state is established.
    #   step: the transient's maximum step (1 ps: FIELD-NOTES, 0.6 % at worst).
    variable settings [dict create \
        pincap_slew_index 1 \
        pincap_fanout 4 \
        settle 20e-12 \
        step 1e-12 \
        load_points 7 \
        load_span 128.0]
}

# setting name -- one measurement setting.
proc ::chargesheet::measure::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# ramp kit slew edge -- a linear input ramp for the library transition
# `slew`: Liberty's value times slew_derate_from_library is the time between
# the kit's slew thresholds. Result: dict {v0 v1 t0 t1} (volts, seconds).
proc ::chargesheet::measure::ramp {kit slew edge} {
    set th [dict get $kit thresholds]
    set lo [dict get $th slew_lower_$edge]
    set hi [dict get $th slew_upper_$edge]
    set full [expr {$slew * [dict get $th slew_derate] / ($hi - $lo)}]
    set vdd [dict get $kit vdd]
    set t0 [setting settle]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    return [dict create v0 $v0 v1 $v1 t0 $t0 t1 [expr {$t0 + $full}]]
}

# level kit edge kind -- a threshold voltage: kind is input, output,
# slew_lower or slew_upper, edge rise or fall.
proc ::chargesheet::measure::level {kit edge kind} {
    return [expr {[dict get $kit thresholds ${kind}_$edge] * [dict get $kit vdd]}]
}

# dut_values kit cell netlist -- template values every deck shares.
proc ::chargesheet::measure::dut_values {kit cell netlist} {
    return [dict create \
        MODELS [::chargesheet::kit::model_lines $kit] \
        NETLIST [file normalize $netlist] \
        VDD [dict get $kit vdd] \
        CELL [dict get $cell name] \
        PORTS [dict get $cell port_order]]
}

# side_sources kit state -- DC sources holding side inputs at a state dict.
proc ::chargesheet::measure::side_sources {kit state} {
    set lines {}
    dict for {pin v} $state {
        lappend lines "VSIDE_$pin $pin 0 [expr {$v ? [dict get $kit vdd] : 0}]"
    }
    return [join $lines \n]
}

# output_loads cell loads -- a capacitor on each output: loads is a dict
# pin -> farads; outputs not named get none.
proc ::chargesheet::measure::output_loads {cell loads} {
    set lines {}
    foreach o [::chargesheet::cells::outputs $cell] {
        if {[dict exists $loads $o]} {
            lappend lines "CLOAD_$o $o 0 [dict get $loads $o]"
        }
    }
    return [join $lines \n]
}

# edges -- the two input edges.
proc ::chargesheet::measure::edges {} { return {rise fall} }

# out_edge sense in_edge -- the output edge an input edge gives on an arc.
proc ::chargesheet::measure::out_edge {sense in_edge} {
    if {$sense eq "positive"} { return $in_edge }
    return [expr {$in_edge eq "rise" ? "fall" : "rise"}]
}

# pincap_job kit cell netlist pin edge mode side hold_level loads -- one
# pin-capacitance deck as a pool job. mode: switching or held. When the
# output is held with no side input that holds it (an inverter), hold_level
# puts an ideal source on the output at its initial level.
proc ::chargesheet::measure::pincap_job {kit cell netlist pin edge mode side out hold loads tag} {
    set r [ramp $kit [lindex [dict get $kit slews] [setting pincap_slew_index]] $edge]
    set vth [level $kit $edge input]
    set v0 [dict get $r v0]; set v1 [dict get $r v1]
    set outs [output_loads $cell $loads]
    if {$hold ne ""} {
        append outs "\nVHOLD_$out $out 0 [expr {$hold ? [dict get $kit vdd] : 0}]"
    }
    set values [dict merge [dut_values $kit $cell $netlist] [dict create \
        PIN $pin EDGE $edge OUTPUT_MODE $mode \
        V0 $v0 V1 $v1 T0 [dict get $r t0] T1 [dict get $r t1] \
        VTH $vth DV_TH [expr {$vth - $v0}] DV_SWING [expr {$v1 - $v0}] \
        SIDE_SOURCES [side_sources $kit $side] OUTPUT_LOADS $outs \
        TSTEP [setting step] TSTOP [expr {[dict get $r t1] + [setting settle]}]]]
    set name "pincap.[dict get $cell name].$pin.$edge.$mode.$tag"
    return [dict create name $name \
        deck [::chargesheet::decks::render pincap.sp $values] \
        models [concat [dict get $kit models files] [list [file normalize $netlist]]]]
}

# pincap kit cell netlist -- pin capacitance of every input, per edge, with
# the output switching (each sensitising side state; the largest is written)
# and held (by each holding side state, or by an ideal source on the output
# when no side state holds it). Result: dict pin -> {
#   rise {switching F held F miller F swing_switching F swing_held F states {...}}
#   fall {...}  rise_capacitance F  fall_capacitance F  capacitance F
#   conditions {slew s load F}}
# Phase 1 measures the held values; phase 2 loads the switching output with
# pincap_fanout times the pin's held capacitance.
proc ::chargesheet::measure::pincap {kit cell netlist} {
    set arcs [::chargesheet::cells::arcs $cell]
    set result [dict create]
    # Phase 1: held.
    set jobs {}
    set meta {}
    foreach arc $arcs {
        set pin [dict get $arc from]; set out [dict get $arc to]
        foreach e [edges] {
            if {[llength [dict get $arc held]]} {
                set k 0
                foreach h [dict get $arc held] {
                    set j [pincap_job $kit $cell $netlist $pin $e held \
                        [dict get $h side] $out "" {} h[incr k]]
                    lappend jobs $j
                    lappend meta [dict get $j name] [list $pin $e held [dict get $h side]]
                }
            } else {
                # Initial output level: the switching state's value before the edge.
                set s [lindex [dict get $arc switching] 0]
                set before [expr {$e eq "rise" ? 0 : 1}]
                set lvl [expr {[dict get $s sense] eq "positive" ? $before : !$before}]
                set j [pincap_job $kit $cell $netlist $pin $e held \
                    [dict get $s side] $out $lvl {} src]
                lappend jobs $j
                lappend meta [dict get $j name] [list $pin $e held [dict get $s side]]
            }
        }
    }
    set held [collect [::chargesheet::pool::run $jobs] $meta]
    # Phase 2: switching, into a fan-out load of the pin's own held capacitance.
    set jobs {}
    set meta {}
    set loads [dict create]
    foreach arc $arcs {
        set pin [dict get $arc from]; set out [dict get $arc to]
        set ch [max_of [concat {*}[lmap e [edges] {dict values [dict get $held $pin $e]}]]]
        set cl [expr {[setting pincap_fanout] * $ch}]
        dict set loads $pin $cl
        foreach e [edges] {
            set k 0
            foreach s [dict get $arc switching] {
                set j [pincap_job $kit $cell $netlist $pin $e switching \
                    [dict get $s side] $out "" [dict create $out $cl] s[incr k]]
                lappend jobs $j
                lappend meta [dict get $j name] [list $pin $e switching [dict get $s side]]
            }
        }
    }
    set sw [collect [::chargesheet::pool::run $jobs] $meta]
    # Assemble per pin and edge.
    set slew [lindex [dict get $kit slews] [setting pincap_slew_index]]
    foreach pin [dict keys $loads] {
        set p [dict create conditions [dict create slew $slew load [dict get $loads $pin]]]
        foreach e [edges] {
            set h [dict get $held $pin $e]
            set s [dict get $sw $pin $e]
            set hc [max_of [dict values $h]]
            set sc [max_of [dict values $s]]
            dict set p $e [dict create switching $sc held $hc miller [expr {$sc - $hc}] \
                swing_switching [max_of [dict values [dict get $sw swing $pin $e]]] \
                swing_held [max_of [dict values [dict get $held swing $pin $e]]] \
                states_switching $s states_held $h]
        }
        dict set p rise_capacitance [dict get $p rise switching]
        dict set p fall_capacitance [dict get $p fall switching]
        # capacitance: the larger edge, so that a tool reading only it does
        # not time the driver optimistically.
        dict set p capacitance [expr {max([dict get $p rise switching], [dict get $p fall switching])}]
        dict set result $pin $p
    }
    return $result
}

# collect results meta -- fold pool results into dict pin -> edge -> {state c}
# (window to the threshold) plus swing -> pin -> edge -> {state c}.
proc ::chargesheet::measure::collect {results meta} {
    set out [dict create]
    dict for {name m} $meta {
        lassign $m pin e mode side
        set r [dict get $results $name measures]
        dict set out $pin $e $side [dict get $r c_th]
        dict set out swing $pin $e $side [dict get $r c_swing]
    }
    return $out
}

proc ::chargesheet::measure::max_of {values} {
    return [tcl::mathfunc::max {*}$values]
}

# nldm_job kit cell netlist arc state slew load in_edge tag -- one NLDM deck:
# the arc's input ramps with `slew`, its output drives `load`, side inputs
# sit at the sensitising `state`. Other outputs are left unloaded.
proc ::chargesheet::measure::nldm_job {kit cell netlist arc state slew load in_edge tag} {
    set from [dict get $arc from]; set to [dict get $arc to]
    set oe [out_edge [dict get $state sense] $in_edge]
    set r [ramp $kit $slew $in_edge]
    # Long enough for the slowest output the load allows: the ramp, then
    # generous RC settling (100 kOhm covers a drive-1 cell's pull-up).
    set tstop [expr {[dict get $r t1] + 0.5e-9 + 1e5 * $load}]
    set values [dict merge [dut_values $kit $cell $netlist] [dict create \
        FROM $from TO $to IN_EDGE $in_edge OUT_EDGE $oe SLEW $slew LOAD $load \
        V0 [dict get $r v0] V1 [dict get $r v1] T0 [dict get $r t0] T1 [dict get $r t1] \
        SIDE_SOURCES [side_sources $kit [dict get $state side]] \
        OTHER_LOADS "" \
        VTH_IN [level $kit $in_edge input] VTH_OUT [level $kit $oe output] \
        VSLEW_LO [level $kit $oe slew_lower] VSLEW_HI [level $kit $oe slew_upper] \
        SLEW_DERATE [dict get $kit thresholds slew_derate] \
        TSTEP [setting step] TSTOP $tstop]]
    set name "nldm.[dict get $cell name].$from.$to.$in_edge.$tag"
    return [dict create name $name out_edge $oe \
        deck [::chargesheet::decks::render nldm.sp $values] \
        models [concat [dict get $kit models files] [list [file normalize $netlist]]]]
}

# nldm kit cell netlist arc slews loads -- the arc's four tables on the
# given axes: dict {slews loads cell_rise cell_fall rise_transition
# fall_transition} (seconds; rows by slew, columns by load). With several
# sensitising side states, each entry is the largest over them (max delay).
proc ::chargesheet::measure::nldm {kit cell netlist arc slews loads} {
    set jobs {}
    set meta {}
    set k 0
    foreach state [dict get $arc switching] {
        incr k
        set i 0
        foreach s $slews {
            set j 0
            foreach l $loads {
                foreach e [edges] {
                    set job [nldm_job $kit $cell $netlist $arc $state $s $l $e s$k.i$i.j$j]
                    lappend jobs [dict remove $job out_edge]
                    lappend meta [dict get $job name] [list $i $j [dict get $job out_edge]]
                }
                incr j
            }
            incr i
        }
    }
    set res [::chargesheet::pool::run $jobs]
    set best [dict create]
    dict for {name m} $meta {
        lassign $m i j oe
        set r [dict get $res $name measures]
        foreach {key q} [list cell_$oe delay ${oe}_transition transition] {
            set v [dict get $r $q]
            if {![dict exists $best $key $i $j] || $v > [dict get $best $key $i $j]} {
                dict set best $key $i $j $v
            }
        }
    }
    set out [dict create slews $slews loads $loads]
    foreach key {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $best $key]} continue
        set rows {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set row {}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                lappend row [dict get $best $key $i $j]
            }
            lappend rows $row
        }
        dict set out $key $rows
    }
    return $out
}

# transitions kit cell netlist arc slew loads tag -- at each load, the
# larger output transition of the two edges (for max_capacitance).
proc ::chargesheet::measure::transitions {kit cell netlist arc slew loads tag} {
    set jobs {}
    set meta {}
    set state [lindex [dict get $arc switching] 0]
    set j 0
    foreach l $loads {
        foreach e [edges] {
            set job [nldm_job $kit $cell $netlist $arc $state $slew $l $e $tag.j$j]
            lappend jobs [dict remove $job out_edge]
            lappend meta [dict get $job name] $j
        }
        incr j
    }
    set res [::chargesheet::pool::run $jobs]
    set worst [lrepeat [llength $loads] 0.0]
    dict for {name j} $meta {
        set t [dict get $res $name measures transition]
        lset worst $j [expr {max([lindex $worst $j], $t)}]
    }
    return $worst
}

# max_capacitance kit cell netlist arc -- the load at which the worse output
# transition, at the kit's slowest input transition, reaches the kit's
# default_max_transition. Two rounds: a geometric sweep brackets it, a finer
# sweep inside the bracket is interpolated (counts, never time).
# Result: dict {max_capacitance F max_transition s slew s}.
proc ::chargesheet::measure::max_capacitance {kit cell netlist arc} {
    set limit [expr {[dict get $kit header default_max_transition] * [dict get $kit units time]}]
    set slew [lindex [dict get $kit slews] end]
    set loads [::chargesheet::fit::geometric 1e-15 1e-12 10]
    set tr [transitions $kit $cell $netlist $arc $slew $loads mc1]
    set i [lsearch -exact -real -sorted -increasing -bisect $tr $limit]
    if {$i < 0 || $i >= [llength $loads] - 1} {
        return -code error "cell [dict get $cell name]: output transition [lindex $tr 0]..[lindex $tr end] s never crosses the kit's max transition $limit s over 1 fF..1 pF"
    }
    set fine [::chargesheet::fit::geometric [lindex $loads $i] [lindex $loads $i+1] 5]
    set tr2 [transitions $kit $cell $netlist $arc $slew $fine mc2]
    set cmax [::chargesheet::fit::crossing $fine $tr2 $limit]
    return [dict create max_capacitance $cmax max_transition $limit slew $slew]
}

# load_axis cmax -- index_2: load_points values, geometric, ending at the
# max_capacitance and starting load_span times below it.
proc ::chargesheet::measure::load_axis {cmax} {
    return [::chargesheet::fit::geometric [expr {$cmax / [setting load_span]}] $cmax [setting load_points]]
}
