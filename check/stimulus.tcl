# chargesheet::check stimulus -- the checks' own stimulus and thresholds,
# written apart from measure/ on purpose: a fault in the characterisation's
# ramp, threshold or side-input code must not hide in both sides of a check.
# One copy serves every check (char.tcl, path.tcl).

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
