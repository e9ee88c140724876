# chargesheet::measure receiver -- the pin's receiver model: the held sweep
# (output held, every input transition of the slew axis), the Miller part
# (switching - held, per window, edge and point) and the single pin
# capacitances at the representative condition, read off the tables.
# The switching capacitances come from the NLDM transients (measure.tcl).

package require Tcl 8.6

namespace eval ::chargesheet::measure {}

# held_conditions cell arc edge -- how the output is held while the arc's
# input takes `edge`: each holding side state, or, where none holds it (an
# inverter), the first sensitising state with an ideal source on the output
# at its level before the edge. Result: list of dicts {label side source
# liberty}: source {} or {OUT LEVEL}; liberty 1 where the condition is one a
# user meets (a side input holds the output), 0 for the measuring device.
proc ::chargesheet::measure::held_conditions {cell arc edge} {
    set out {}
    foreach h [dict get $arc held] {
        lappend out [dict create label [::chargesheet::cells::state_label [dict get $h side]] \
            side [dict get $h side] source {} liberty 1]
    }
    if {[llength $out]} { return $out }
    set s [lindex [dict get $arc switching] 0]
    set in_before [expr {$edge eq "rise" ? 0 : 1}]
    set lvl [expr {[dict get $s sense] eq "positive" ? $in_before : !$in_before}]
    set to [dict get $arc to]
    return [list [dict create label "$to=$lvl (ideal source)" side [dict get $s side] \
        source [list $to $lvl] liberty 0]]
}

# held_job kit cell netlist arc edge cond slews tag -- one batched held
# deck (decks/templates/pincap.sp): every input transition of `slews` in a
# .control loop, the output held as `cond` says.
proc ::chargesheet::measure::held_job {kit cell netlist arc edge cond slews tag} {
    set pin [dict get $arc from]
    set hold ""
    if {[llength [dict get $cond source]]} {
        lassign [dict get $cond source] out lvl
        set hold "VHOLD_$out $out 0 [expr {$lvl ? [dict get $kit vdd] : 0}]"
    }
    set cols [dict create SLEWS {} STOPS {} W1_FROM {} W1_TO {} W2_FROM {} W2_TO {}]
    set waves {}
    foreach slew $slews {
        set r [input_wave $kit $slew $edge]
        lappend waves $r
        set w [window_values $kit $r $edge]
        foreach {col v} [list SLEWS $slew \
                STOPS [::chargesheet::decks::stop_time [expr {[dict get $r t1] + [setting settle]}]] \
                W1_FROM [dict get $w W1_FROM] W1_TO [dict get $w W1_TO] \
                W2_FROM [dict get $w W2_FROM] W2_TO [dict get $w W2_TO]] {
            dict lappend cols $col [num $v]
        }
    }
    set w [window_values $kit [lindex $waves 0] $edge]
    set values [dict merge [dut_values $kit $cell $netlist] [dict map {c v} $cols { ::chargesheet::decks::vector $v }] \
        [dict remove [wave_render $kit $waves VIN] WAVE_NOTE] [dict create \
        PIN $pin EDGE $edge HOLD_NOTE [dict get $cond label] \
        W1_DV [dict get $w W1_DV] W2_DV [dict get $w W2_DV] \
        SIDE_SOURCES [side_sources $kit [dict get $cond side]] OUTPUT_HOLD $hold \
        TSTEP [setting step]]]
    return [dict create name "held.[dict get $cell name].$pin.[dict get $arc to].$edge.$tag" \
        points [lmap s $slews { string cat "slew " [num $s] }] \
        deck [::chargesheet::decks::render pincap.sp $values] \
        models [concat [dict get $kit models files] [list [file normalize $netlist]]]]
}

# held kit cell netlist arc slews -- window 1 and 2 capacitances of the
# arc's input with the output held, at every input transition: one batched
# deck per edge and holding condition. Result: dict
# edge -> {c1 {per slew} c2 {per slew} liberty 0|1
#   conditions {LABEL {c1 {...} c2 {...}} ...}}
# c1/c2 are the largest over the holding conditions.
proc ::chargesheet::measure::held {kit cell netlist arc slews} {
    set jobs {}
    set meta {}
    foreach e [edges] {
        set k 0
        foreach cond [held_conditions $cell $arc $e] {
            set j [held_job $kit $cell $netlist $arc $e $cond $slews h[incr k]]
            lappend jobs $j
            lappend meta [dict get $j name] [list $e [dict get $cond label] [dict get $cond liberty]]
        }
    }
    set res [::chargesheet::pool::run $jobs]
    set out [dict create]
    dict for {name m} $meta {
        lassign $m e label liberty
        dict set out $e liberty $liberty
        foreach w {c1 c2} {
            set v {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                lappend v [::chargesheet::pool::point_value [dict get $res $name] $i $w]
            }
            dict set out $e conditions $label $w $v
        }
    }
    foreach e [edges] {
        dict for {w v} [held_worst [dict get $out $e conditions]] { dict set out $e $w $v }
    }
    return $out
}

# held_worst conditions -- the held window values the measurement takes:
# per window, at each slew, the largest over the holding conditions
# (conditions: LABEL -> {c1 {per slew} c2 {per slew}}). Result: {c1 L c2 L}.
proc ::chargesheet::measure::held_worst {conditions} {
    set out [dict create]
    foreach w {c1 c2} {
        set rows [lmap {label c} $conditions { dict get $c $w }]
        dict set out $w [row_max $rows]
    }
    return $out
}

# receiver kit cell tables held ?-rep_slew S? -- the receiver model of every
# input pin.
#   tables: dict "FROM TO" -> the arc's nldm result; held: dict "FROM TO"
#   -> the arc's held result (same axes' slews). -rep_slew: the input
#   transition of the single values, a point of the tables' slews (default
#   the kit's slew point pincap_slew_index).
# Result: dict pin -> {
#   rep {slew S load F}  rise_capacitance F  fall_capacitance F  capacitance F
#   slews L  loads {TO L ...}
#   arcs {TO {rise {c1 T c2 T held_c1 L held_c2 L miller_c1 T miller_c2 T
#                   held_conditions {LABEL {c1 L c2 L} ...} held_liberty 0|1}
#             fall {...}} ...}
#   ?receiver_capacitance {slews L receiver_capacitance1_rise L ...}?}
# Miller part = switching - held, per window, edge and point. The single
# values are window 1 of the largest state at the representative condition
# (the kit's slew point pincap_slew_index; a fan-out-of-pincap_fanout load of the pin's largest
# held window-1 value there, the cell's largest gate pin's for a pin on
# diffusion), read bilinearly off the written tables; the
# pin-level tables only where a side input holds the output.
proc ::chargesheet::measure::receiver {kit cell tables held args} {
    set a [::chargesheet::common::parse_key_args measure::receiver $args {-rep_slew} {}]
    set rep_slew [expr {[dict exists $a opts -rep_slew] ? [dict get $a opts -rep_slew]
        : [lindex [dict get $kit slews] [setting pincap_slew_index]]}]
    set out [dict create]
    dict for {key t} $tables {
        lassign $key from to
        set h [dict get $held $key]
        set slews [dict get $t slews]
        set a [dict create]
        foreach e [edges] {
            set d [dict create held_liberty [dict get $h $e liberty] \
                held_conditions [dict get $h $e conditions]]
            foreach w {1 2} {
                set sw [dict get $t receiver_capacitance${w}_$e]
                set hc [dict get $h $e c$w]
                dict set d c$w $sw
                dict set d held_c$w $hc
                dict set d miller_c$w [lmap row $sw hv $hc { lmap v $row { expr {$v - $hv} } }]
            }
            dict set a $e $d
        }
        dict set out $from arcs $to $a
        dict set out $from slews $slews
        dict set out $from loads $to [dict get $t loads]
    }
    # The held window-1 value of each pin at the representative slew: the
    # load of the representative condition is a fan-out of it. A pin on a
    # transmission gate's diffusion held off sees its diffusion only, which
    # is no gate input: its condition takes the largest of the cell's gate
    # pins (the cell driving copies of its own gate inputs).
    set hmax [dict create]
    set gmax 0.0
    dict for {pin p} $out {
        # The kit's point is on every table's axis (slew_axis keeps them).
        set si [lsearch -exact -real [dict get $p slews] $rep_slew]
        if {$si < 0} {
            return -code error "pin $pin: the representative slew $rep_slew is not on its tables' axis"
        }
        set h 0.0
        dict for {to a} [dict get $p arcs] {
            foreach e [edges] {
                set h [expr {max($h, [lindex [dict get $a $e held_c1] $si])}]
            }
        }
        dict set hmax $pin $h
        if {[::chargesheet::cells::input_kind $cell $pin] ne "diffusion"} {
            set gmax [expr {max($gmax, $h)}]
        }
    }
    dict for {pin p} $out {
        set si [lsearch -exact -real [dict get $p slews] $rep_slew]
        set slew [lindex [dict get $p slews] $si]
        set h [dict get $hmax $pin]
        if {[::chargesheet::cells::input_kind $cell $pin] eq "diffusion"} {
            if {$gmax <= 0} {
                return -code error "cell [dict get $cell name] pin $pin: on diffusion, and no input pin of the cell drives a gate to size its representative load"
            }
            set h $gmax
        }
        set load [expr {[setting pincap_fanout] * $h}]
        dict set p rep [dict create slew $slew load $load]
        foreach e [edges] {
            set c 0.0
            dict for {to a} [dict get $p arcs] {
                set v [::chargesheet::fit::bilinear [dict get $p slews] [dict get $p loads $to] \
                    [dict get $a $e c1] $slew $load]
                set c [expr {max($c, $v)}]
            }
            dict set p ${e}_capacitance $c
        }
        # capacitance: the larger edge, so that a tool reading only it does
        # not time the driver optimistically.
        dict set p capacitance [expr {max([dict get $p rise_capacitance], [dict get $p fall_capacitance])}]
        set pl [dict create slews [dict get $p slews]]
        dict for {to a} [dict get $p arcs] {
            foreach e [edges] {
                if {![dict get $a $e held_liberty]} continue
                foreach w {1 2} {
                    set k receiver_capacitance${w}_$e
                    set v [dict get $a $e held_c$w]
                    if {[dict exists $pl $k]} {
                        set v [lmap x [dict get $pl $k] y $v { expr {max($x, $y)} }]
                    }
                    dict set pl $k $v
                }
            }
        }
        if {[dict size $pl] > 1} { dict set p receiver_capacitance $pl }
        dict set out $pin $p
    }
    return $out
}

# range_estimate cell pin r -- where a pin's capacitance range sweep is
# centred (range_sweep): its single value, or for a pin on a transmission
# gate's diffusion {the smallest held value, the single value}: held off,
# such a pin sees its diffusion only, a few times below its switching value.
# r: the pin's receiver model (receiver); held values at its rep slew.
proc ::chargesheet::measure::range_estimate {cell pin r} {
    set c [dict get $r capacitance]
    if {[::chargesheet::cells::input_kind $cell $pin] ne "diffusion"} { return $c }
    set si [lsearch -exact -real [dict get $r slews] [dict get $r rep slew]]
    set lo $c
    dict for {to a} [dict get $r arcs] {
        foreach e [edges] {
            foreach w {held_c1 held_c2} {
                set lo [expr {min($lo, [lindex [dict get $a $e $w] $si])}]
            }
        }
    }
    return [list $lo $c]
}
