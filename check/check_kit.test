# The check kit (check/check_kit.tcl): the corner the independent checks
# simulate, built from a written Liberty's header, not from the kit dict
# the measurement used. On a sound file it is kit::load's at that corner
# (so the check decks render as before and keep their cache keys); it
# follows the header where the header says otherwise, and ignores the
# corner table. With -written it also holds the file's input waveforms.
# No simulation.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check
package require chargesheet::write

namespace eval ::ck {
    variable written [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
        [::chargesheet::common::root samples chargesheet_sky130a__tt_025C_1v80.lib]]]
    variable header [dict get $written header]
    variable keys {kit corner rc liberty liberty_in_kit library_name units thresholds vdd temperature slews models}
}

# ::ck::differ a b -- the keys of `keys` on which two kit dicts differ.
proc ::ck::differ {a b} {
    variable keys
    lmap k $keys { expr {[dict get $a $k] eq [dict get $b $k] ? [continue] : $k} }
}

namespace eval ::ck {

test check-kit-tt {from the written library at tt: kit::load's kit on every key the checks read, the same model lines, the written header's default_max_transition} -body {
    set ck [::chargesheet::check::kit_of_written $header]
    set k [::chargesheet::kit::load -corner tt]
    list [differ $ck $k] [expr {[::chargesheet::kit::model_lines $ck] eq [::chargesheet::kit::model_lines $k]}] \
        [dict get $ck header default_max_transition]
} -result {{} 1 1.5000000000}

test check-kit-ss-ff {from the kit's own header at ss and ff (the header a written file copies): kit::load's kit at that corner} -body {
    lmap c {ss ff} {
        set k [::chargesheet::kit::load -corner $c]
        list $c [differ [::chargesheet::check::kit_of_written [dict get $k header]] $k]
    }
} -result {{ss {}} {ff {}}}

test check-kit-follows-header {the header decides: temperature, supply, a threshold; another label takes its section and its kit Liberty's slew axis} -body {
    set h [dict replace $header nom_temperature 27 nom_voltage 1.7 input_threshold_pct_rise 45]
    set ck [::chargesheet::check::kit_of_written $h]
    set ff [::chargesheet::check::kit_of_written [dict replace $header default_operating_conditions ff_n40C_1v95]]
    list [dict get $ck temperature] [dict get $ck vdd] [dict get $ck thresholds input_rise] \
        [string match "*\n.temp 27.0\n" [::chargesheet::kit::model_lines $ck]] \
        [dict get $ff corner] [dict get $ff models section] \
        [expr {[dict get $ff slews] eq [dict get [::chargesheet::kit::load -corner ff] slews]}]
} -result {27.0 1.7 0.45 1 ff ff 1}

test check-kit-not-corner-table {the corner table pointing tt at the ff FET section moves the measurement's kit, not the check kit} -body {
    array set saved [array get ::chargesheet::kit::memo]
    set spec [::chargesheet::common::spec]
    try {
        dict set ::chargesheet::common::spec corners tt fet ff
        array unset ::chargesheet::kit::memo load,*
        list [dict get [::chargesheet::kit::load -corner tt] models section] \
            [dict get [::chargesheet::check::kit_of_written $header] models section]
    } finally {
        set ::chargesheet::common::spec $spec
        array unset ::chargesheet::kit::memo
        array set ::chargesheet::kit::memo [array get saved]
    }
} -result {ff tt}

test check-kit-max-transition {default_max_transition: the kit's for the label where the written header has none} -body {
    dict get [::chargesheet::check::kit_of_written [dict remove $header default_max_transition]] header default_max_transition
} -result 1.5000000000

test check-kit-written {-written: the same kit plus the input waveforms the file declares (check/stimulus.test renders them): the library's driver_waveforms (the declared shape, one per edge) and every written cell's input pins' names; a pin's planted name replaces its own} -body {
    set n [dict get [::chargesheet::common::spec] input_waveform declared]
    set ck [::chargesheet::check::kit_of_written $header -written $written]
    set w [dict replace $written driver_waveforms [dict merge [dict get $written driver_waveforms] \
        {s {slews 1 levels {0 1} times {{0 2}}}}]]
    dict set w cells [lmap c [dict get $w cells] {
        if {[dict exists $c pins A]} { dict set c pins A driver_waveform_rise s }
        set c
    }]
    set names [dict get [::chargesheet::check::kit_of_written $header -written $w] waveform_names]
    list [differ $ck [::chargesheet::check::kit_of_written $header]] \
        [expr {[lsort [dict keys [dict get $ck driver_waveforms]]] eq [list ${n}_fall ${n}_rise]}] \
        [expr {[dict get $ck waveform_names cs_inv_1] eq [list A [list rise ${n}_rise fall ${n}_fall]]}] \
        [expr {[dict get $names cs_inv_1] eq [list A [list rise s fall ${n}_fall]]}] \
        [lsort [dict keys [dict get $names cs_aoi22_1]]]
} -result {{} 1 1 1 {A1 A2 B1 B2}}

test check-kit-errors {a header without its label, supply or a threshold, a label with no process corner or no kit Liberty: errors naming it} -body {
    lmap h [list [dict remove $header default_operating_conditions] [dict remove $header nom_voltage] \
            [dict remove $header slew_upper_threshold_pct_fall] \
            [dict replace $header default_operating_conditions typical] \
            [dict replace $header default_operating_conditions xx_025C_1v80]] {
        catch {::chargesheet::check::kit_of_written $h} msg
        regsub {/\S+/} $msg {.../} msg
        set msg
    }
} -result {{Liberty as written: header has no default_operating_conditions} {Liberty as written: header has no nom_voltage} {Liberty as written: header has no numeric slew_upper_threshold_pct_fall} {corner label "typical": no process corner before its first underscore} {Liberty as written: corner xx_025C_1v80 has no kit Liberty .../sky130_fd_sc_hd__xx_025C_1v80.lib}}

}

cleanupTests
