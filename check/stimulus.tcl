# chargesheet::check stimulus -- the checks' own stimulus and thresholds,
# written apart from measure/ on purpose: a fault in the characterisation's
# ramp, waveform, threshold or side-input code must not hide in both sides
# of a check. One copy serves every check (char.tcl, arcs.tcl, miller.tcl,
# path_decks.tcl, receiver_decks.tcl): the ramp, and the input waveform the
# written Liberty declares (input_wave, below).

package require Tcl 8.6

namespace eval ::chargesheet::check {
    variable settings
}

# setting group name -- one check setting (groups: char, path; each file
# documents its own).
proc ::chargesheet::check::setting {group name} {
    variable settings
    return [dict get $settings $group $name]
}

# vth kit kind edge -- a threshold voltage of the kit: kind input, output,
# slew_lower or slew_upper.
proc ::chargesheet::check::vth {kit kind edge} {
    return [expr {[dict get $kit thresholds ${kind}_$edge] * [dict get $kit vdd]}]
}

# sources kit state -- DC sources holding pins at a state dict (0/1).
proc ::chargesheet::check::sources {kit state} {
    set lines {}
    dict for {pin v} $state {
        lappend lines "VSTATE_$pin $pin 0 [expr {$v ? [dict get $kit vdd] : 0}]"
    }
    return [join $lines \n]
}

# ramp_points kit slew edge t0 -- {v0 v1 t1} of a linear ramp from t0 whose
# time between the kit's slew thresholds is the library transition `slew`
# times slew_derate (Liberty: library value x derate = measured time).
proc ::chargesheet::check::ramp_points {kit slew edge t0} {
    set th [dict get $kit thresholds]
    set full [expr {$slew * [dict get $th slew_derate] \
        / ([dict get $th slew_upper_$edge] - [dict get $th slew_lower_$edge])}]
    set vdd [dict get $kit vdd]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    return [list $v0 $v1 [expr {$t0 + $full}]]
}

# ------------------------------------------------------- the input waveform
#
# The written Liberty declares the waveform its tables were characterised
# with (normalized_driver_waveform). Every check deck whose ideal source
# drives a characterised pin drives it with that waveform, rendered here
# from the file as read back: the check kit's driver_waveforms (NAME ->
# {slews {s ...} levels {...} times {{s ...} ...}}, SI) and waveform_names
# (CELL -> PIN -> EDGE -> NAME), check::kit_of_written -written. A kit
# without them (kit::load's) declares none: Liberty's default linear ramp.
# Normalised voltage: the fraction of the swing completed, 0 at the starting
# rail and 1 at the final one, for either edge; a row gives the time of each
# level after the edge starts. (The measurement's waveform code is never
# used: a fault in it must not hide in both sides.)

namespace eval ::chargesheet::check {
    # Relative tolerance of the written waveform's numbers (the writer's 6
    # digits): a linear waveform whose full swing takes the kit ramp's time
    # within it is that ramp; a slew within 1e-9 of an axis end is on it.
    variable wave_rel 1e-5
}

# pin_waveform kit cell pin edge -- the waveform the written library
# declares for a pin's edge: the pin's driver_waveform_<edge> (the check kit
# resolves a pin's or cell's driver_waveform into it), else the library's
# unnamed waveform (entry ""), else Liberty's default linear ramp. Result:
# dict {name NAME ramp 0|1 slews levels times} (ramp 1: the kit's linear
# ramp, ramp_points; the default has only name "" and ramp). cell "": no
# pin (a net that drives none). Errors name the pin: a cell the kit's
# written library lacks, a name it does not declare, a malformed waveform.
proc ::chargesheet::check::pin_waveform {kit cell pin edge} {
    set what "cell $cell pin $pin"
    set waves [expr {[dict exists $kit driver_waveforms] ? [dict get $kit driver_waveforms] : {}}]
    set name ""
    if {$cell ne "" && [dict exists $kit waveform_names]} {
        if {![dict exists $kit waveform_names $cell]} {
            return -code error "$what: cell $cell is not in the written Liberty of the check kit"
        }
        if {[dict exists $kit waveform_names $cell $pin $edge]} {
            set name [dict get $kit waveform_names $cell $pin $edge]
        }
    }
    if {![dict exists $waves $name]} {
        if {$name eq ""} { return [dict create name "" ramp 1] }
        return -code error "$what: driver_waveform_$edge \"$name\" is not declared by the written\
            library (its normalized_driver_waveforms: [expr {[dict size $waves] ? [dict keys $waves] : "none"}])"
    }
    set w [dict get $waves $name]
    wave_check $w "$what: driver waveform \"$name\""
    return [dict merge $w [dict create name $name ramp [wave_is_ramp $kit $w $edge]]]
}

# wave_check w what -- an error naming `what` unless w is a waveform the
# checks can render: slews positive and increasing, levels increasing from
# exactly 0 to exactly 1, a row per slew, each row a time per level, from
# exactly 0, increasing.
proc ::chargesheet::check::wave_check {w what} {
    foreach k {slews levels times} {
        if {![dict exists $w $k]} { return -code error "$what: no $k" }
    }
    set s [dict get $w slews]; set l [dict get $w levels]; set t [dict get $w times]
    if {![llength $s] || [llength $t] != [llength $s]} {
        return -code error "$what: [llength $t] rows for [llength $s] slews"
    }
    if {[llength $l] < 2 || [lindex $l 0] != 0 || [lindex $l end] != 1} {
        return -code error "$what: levels {$l} do not run from 0 to 1"
    }
    foreach {list name} [list $s slews $l levels] {
        for {set i 1} {$i < [llength $list]} {incr i} {
            if {[lindex $list $i] <= [lindex $list $i-1]} {
                return -code error "$what: $name {$list} do not increase"
            }
        }
    }
    if {[lindex $s 0] <= 0} { return -code error "$what: slew [lindex $s 0] is not positive" }
    foreach row $t slew $s {
        if {[llength $row] != [llength $l] || [lindex $row 0] != 0} {
            return -code error "$what: row {$row} at slew $slew is not a time per level from 0"
        }
        for {set i 1} {$i < [llength $row]} {incr i} {
            if {[lindex $row $i] <= [lindex $row $i-1]} {
                return -code error "$what: row {$row} at slew $slew does not increase"
            }
        }
    }
}

# wave_is_ramp kit w edge -- 1 if every row of waveform w is a straight
# line (its levels {0 1}, or each level at its time's fraction of the
# row's last, within wave_rel) whose full swing takes the kit ramp's time
# at that slew (ramp_points) within wave_rel: the decks then render the
# ramp as they always have.
proc ::chargesheet::check::wave_is_ramp {kit w edge} {
    variable wave_rel
    foreach slew [dict get $w slews] row [dict get $w times] {
        set end [lindex $row end]
        foreach l [dict get $w levels] t $row {
            if {abs($l - $t / $end) > $wave_rel} { return 0 }
        }
        set full [lindex [ramp_points $kit $slew $edge 0.0] 2]
        if {abs($end - $full) > $wave_rel * $full} { return 0 }
    }
    return 1
}

# wave_row w slew what -- the times of waveform w's levels at library
# transition `slew` (s): linear interpolation between the rows of the two
# slews around it (a slew within 1e-9 of one: its row). Outside the slew
# axis an error naming `what` (the pin).
proc ::chargesheet::check::wave_row {w slew what} {
    set s [dict get $w slews]
    set n [llength $s]
    for {set i 0} {$i < $n} {incr i} {
        if {abs($slew - [lindex $s $i]) <= 1e-9 * [lindex $s $i]} {
            return [lindex [dict get $w times] $i]
        }
    }
    if {$slew < [lindex $s 0] || $slew > [lindex $s end]} {
        return -code error [format "%s: transition %.6g s is outside the slew axis (%.6g .. %.6g s) of driver waveform \"%s\"" \
            $what $slew [lindex $s 0] [lindex $s end] [dict get $w name]]
    }
    set i 0
    while {[lindex $s $i+1] < $slew} { incr i }
    set f [expr {($slew - [lindex $s $i]) / ([lindex $s $i+1] - [lindex $s $i])}]
    return [lmap a [lindex [dict get $w times] $i] b [lindex [dict get $w times] $i+1] {
        expr {$a + $f * ($b - $a)}
    }]
}

# input_wave kit cell pin edge slew td -- the source of a pin's edge at
# library transition `slew` starting at td (s), as a deck writes it:
#   {kind ramp name N v0 V v1 V t1 S}   the kit's linear ramp (ramp_points)
#   {kind pwl name N v0 V v1 V points {T V ...}}   PWL points (0, v0), (td,
#       v0), then (td + t(l), v0 + (v1 - v0) l) for each level l > 0, times
#       to 12 digits (td as given) and volts to 10.
# Errors name the pin (pin_waveform, wave_row).
proc ::chargesheet::check::input_wave {kit cell pin edge slew td} {
    set w [pin_waveform $kit $cell $pin $edge]
    lassign [ramp_points $kit $slew $edge $td] v0 v1 t1
    if {[dict get $w ramp]} {
        return [dict create kind ramp name [dict get $w name] v0 $v0 v1 $v1 t1 $t1]
    }
    set pts [list 0 $v0 $td $v0]
    foreach l [lrange [dict get $w levels] 1 end] t [lrange [wave_row $w $slew "cell $cell pin $pin"] 1 end] {
        lappend pts [format %.12g [expr {$td + $t}]] [format %.10g [expr {$v0 + ($v1 - $v0) * $l}]]
    }
    return [dict create kind pwl name [dict get $w name] v0 $v0 v1 $v1 points $pts]
}

# pwl_time points v -- the time (s) at which PWL points {T V ...} (from
# their second point on, so a level of the first point gives the time the
# source leaves it) first reach v, by exact inversion of the segment it
# falls in; an error when v is outside the swing.
proc ::chargesheet::check::pwl_time {points v} {
    lassign [lrange $points 2 3] t0 v0
    foreach {t1 v1} [lrange $points 4 end] {
        if {$v == $v0} { return [expr {double($t0)}] }
        if {$v == $v1} { return [expr {double($t1)}] }
        if {($v - $v0) * ($v - $v1) < 0} {
            return [expr {$t0 + ($t1 - $t0) * ($v - $v0) / double($v1 - $v0)}]
        }
        lassign [list $t1 $v1] t0 v0
    }
    if {$v == $v0} { return [expr {double($t0)}] }
    return -code error "PWL {$points}: $v V is outside its swing"
}

# batched_source src pin td waves -- the input source `src` on `pin` of a
# batched deck, which alters it per point in a .control loop
# (check/decks/arc_point.sp). waves: per point, input_wave's dict, a ramp's
# with tramp, width and period (s, as written). Result: the template's
# values INPUT SOURCE SOURCE_NOTE SOURCE_LISTS SOURCE_VECTOR SOURCE_ALTER.
#   ramp  a PULSE and its vector `pulse`, rise and fall time, width and
#         period set per point (lists tramp, width, period)
#   pwl   a PWL whose source line holds placeholder times 1, 2, 3 ... s
#         after td (replaced before any transient), and its vector `wave`,
#         each moving breakpoint's time set per point (lists wt1, wt2 ...,
#         one `let wave[i] = wtK[n]` line each), then `alter @SRC[pwl] =
#         wave` (the form deck_read.tcl's deck_source reads)
proc ::chargesheet::check::batched_source {src pin td waves} {
    set w0 [lindex $waves 0]
    lassign [list [dict get $w0 v0] [dict get $w0 v1]] v0 v1
    set lists [dict create]
    if {[dict get $w0 kind] eq "ramp"} {
        foreach w $waves {
            foreach k {tramp width period} { dict lappend lists $k [format %.10g [dict get $w $k]] }
        }
        set vector "$v0 $v1 $td 1e-9 1e-9 1e-6 2e-6"
        set source "$src $pin 0 PULSE($vector)"
        set alter [list "let pulse\[3\] = tramp\[n\]" "let pulse\[4\] = tramp\[n\]" \
            "let pulse\[5\] = width\[n\]" "let pulse\[6\] = period\[n\]" "alter @$src\[pulse\] = pulse"]
        set v [dict create INPUT PULSE SOURCE_NOTE "ramp time (s), pulse width and period (s)" \
            SOURCE_VECTOR "compose pulse values $vector"]
    } else {
        set base [lrange [dict get $w0 points] 0 3]
        set alter {}
        set k 0
        foreach {t lv} [lrange [dict get $w0 points] 4 end] {
            incr k
            lappend base $k $lv
            lappend alter "let wave\[[expr {2 * $k + 2}]\] = wt$k\[n\]"
            foreach w $waves { dict lappend lists wt$k [lindex [dict get $w points] [expr {2 * $k + 2}]] }
        }
        lappend alter "alter @$src\[pwl\] = wave"
        set source "$src $pin 0 PWL($base)"
        set v [dict create INPUT "PWL (the written driver waveform [wave_label [dict get $w0 name]])" \
            SOURCE_NOTE "the input's moving breakpoint times (s: wt1 .. wt$k)" \
            SOURCE_VECTOR "compose wave values $base"]
    }
    return [dict merge $v [dict create SOURCE $source \
        SOURCE_LISTS [join [lmap {k l} $lists { string cat "compose $k values " [::chargesheet::decks::vector $l] }] \n] \
        SOURCE_ALTER [join [lmap l $alter { string cat "  " $l }] \n]]]
}

# wave_label name ?kind? -- a driver waveform's name as the decks' notes
# and errors give it (kind: input_wave's; "" with kind ramp is Liberty's
# default ramp).
proc ::chargesheet::check::wave_label {name {kind pwl}} {
    if {$name ne ""} { return $name }
    return [expr {$kind eq "ramp" ? "(default linear ramp)" : "(unnamed)"}]
}
