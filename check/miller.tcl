# chargesheet::check Miller part -- the receiver model's Miller part
# (switching - held window capacitance, measure/receiver.tcl) against the
# same difference taken from independent decks (their input the written
# driver waveform, stimulus.tcl): the switching charge from
# check/decks/arc_point.sp in every sensitising side state (the largest, as
# the written table is), the held charge from check/decks/held_point.sp in
# every way the output is held (the largest, as the measurement takes),
# each over the windows the written char_config states. One table point per
# pin, output and edge: the one where the measured window-2 Miller part is
# largest. No gate is recorded: tests compare (tests/spine.test).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells
package require chargesheet::pool

namespace eval ::chargesheet::check {}

# held_point_job kit cell netlist arc hold edge slew config name -- one
# held deck: the pin's edge at library transition `slew` with the waveform
# the written library declares (input_wave: the kit's PULSE ramp or a
# PWL), the output held as `hold` (hold_conditions) says, the input's
# charge over the written windows (from the times the input crosses their
# bounds).
proc ::chargesheet::check::held_point_job {kit cell netlist arc hold edge slew config name} {
    set td [setting char settle]
    set from [dict get $arc from]
    set iw [input_wave $kit [dict get $cell name] $from $edge $slew $td]
    lassign [list [dict get $iw v0] [dict get $iw v1]] v0 v1
    if {[dict get $iw kind] eq "ramp"} {
        set t1 [dict get $iw t1]
        # The ramp time as the deck writes it (10 digits), so that the windows
        # fall on the written thresholds of the ramp ngspice runs.
        set tramp [format %.10g [expr {$t1 - $td}]]
        set stop [expr {$t1 + $td}]
        set tr [format %.10g $tramp]
        set source "VIN $from 0 PULSE($v0 $v1 $td $tr $tr [format %.10g [expr {2 * $stop}]]\
            [format %.10g [expr {4 * $stop}]])"
        set at [list apply {{td tramp v0 v1 v} { expr {$td + $tramp * ($v - $v0) / ($v1 - $v0)} }} $td $tramp $v0 $v1]
        set input "PULSE ramp"
    } else {
        set pts [dict get $iw points]
        set stop [expr {[lindex $pts end-1] + $td}]
        set source "VIN $from 0 PWL($pts)"
        set at [list ::chargesheet::check::pwl_time $pts]
        set input "PWL edge (the written driver waveform [wave_label [dict get $iw name]])"
    }
    set hs [sources $kit [dict get $hold side]]
    if {[llength [dict get $hold source]]} {
        lassign [dict get $hold source] out lvl
        append hs "\nVHOLD_$out $out 0 [expr {$lvl ? [dict get $kit vdd] : 0}]"
    }
    set v [dict create FROM $from TO [dict get $arc to] IN_EDGE $edge \
        HOLD_NOTE [dict get $hold label] HOLD_SOURCES $hs INPUT $input SOURCE $source \
        STEP [format %.10g [expr {max([setting char step], $slew / [setting char step_per_slew])}]] \
        STOP [format %.10g $stop]]
    set note {}
    dict for {n w} [config_windows $kit $config $edge] {
        foreach {k end} {A from B to} {
            dict set v Q${n}_$k [format %.12g [{*}$at [dict get $w $end]]]
        }
        lappend note [format "%d: %.3g-%.3g V" $n [dict get $w from] [dict get $w to]]
    }
    dict set v WINDOWS [join $note ", "]
    return [job $kit $cell $netlist $name held_point.sp $v]
}

# miller_points kit cell netlist receiver written config -- per input pin,
# output and edge, at the table point where the measured window-2 Miller
# part is largest: the measured Miller part of both windows beside the
# independent one. receiver: the measurement's dict (pin -> slews, loads,
# arcs -> OUT -> edge -> miller_c1/miller_c2 tables); written: the cell
# read back from the Liberty (max_capacitance sizes the runs).
# Result: list of dicts {pin to edge window slew load measured independent
# switching held}, capacitances in F.
proc ::chargesheet::check::miller_points {kit cell netlist receiver written config} {
    set cname [dict get $cell name]
    set jobs {}
    set plan {}
    foreach arc [::chargesheet::cells::arcs $cell] {
        set pin [dict get $arc from]; set to [dict get $arc to]
        set slews [dict get $receiver $pin slews]
        set loads [dict get $receiver $pin loads $to]
        foreach e {rise fall} {
            lassign [largest_point [dict get $receiver $pin arcs $to $e miller_c2]] i j
            set slew [lindex $slews $i]; set load [lindex $loads $j]
            set sw {}
            set k 0
            foreach state [dict get $arc switching] {
                set name "miller.$cname.$pin.$to.s[incr k].$e"
                lappend jobs [arc_point_job $kit $cell $netlist $arc $state $e [list [list $slew $load]] \
                    $name [settle_resistance $kit $written $to] $config]
                lappend sw $name
            }
            set held {}
            set k 0
            foreach h [hold_conditions $arc $e] {
                set name "miller.$cname.$pin.$to.h[incr k].$e"
                lappend jobs [held_point_job $kit $cell $netlist $arc $h $e $slew $config $name]
                lappend held $name
            }
            lappend plan [list $pin $to $e $i $j $slew $load $sw $held]
        }
    }
    set res [::chargesheet::pool::run $jobs]
    set out {}
    foreach p $plan {
        lassign $p pin to e i j slew load sw held
        set windows [config_windows $kit $config $e]
        foreach w {1 2} {
            set dv [expr {[dict get $windows $w to] - [dict get $windows $w from]}]
            set qs [lmap n $sw { dict get [point_measures $res $n 0] charge_$w }]
            set qh [lmap n $held {
                if {![dict exists $res $n measures charge_$w]} {
                    return -code error "miller check: deck [dict get $res $n deck_path] has no measure charge_$w"
                }
                dict get $res $n measures charge_$w }]
            lappend out [dict merge [dict create pin $pin to $to edge $e window $w slew $slew load $load \
                measured [lindex [dict get $receiver $pin arcs $to $e miller_c$w] $i $j]] \
                [miller_part $qs $qh $dv]]
        }
    }
    return $out
}

# largest_point rows -- {i j} of a table's largest entry (rows by slew), the
# first where several are equal: the point the Miller check runs.
proc ::chargesheet::check::largest_point {rows} {
    set best ""
    set i 0
    foreach row $rows {
        set j 0
        foreach m $row {
            if {$best eq "" || $m > [lindex $best 0]} { set best [list $m $i $j] }
            incr j
        }
        incr i
    }
    return [lrange $best 1 2]
}

# miller_part qs qh dv -- the independent Miller part of one window from the
# input charges (C, as the decks measure them: negative while the input
# charges the pin) over its swing dv (V): the largest switching capacitance
# over the sensitising states (qs) less the largest held one over the
# holding conditions (qh), as the written table and the measurement take
# them. Result: {independent F switching F held F}.
proc ::chargesheet::check::miller_part {qs qh dv} {
    set s [tcl::mathfunc::max {*}[lmap q $qs { expr {-$q / $dv} }]]
    set h [tcl::mathfunc::max {*}[lmap q $qh { expr {-$q / $dv} }]]
    return [dict create independent [expr {$s - $h}] switching $s held $h]
}
