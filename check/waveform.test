# The written input waveform against an independent simulation of its recipe
# (check/waveform.tcl), on the committed libraries: every corner passes;
# planted on a copy, a time axis x2, the rising and falling shapes swapped
# and a name no recipe makes each fail on value (or refuse, naming it); the
# gate just past its limit on each side, relative (the slow levels) and
# absolute (the 2 ps floor at the fastest level), fails, just within passes.
# A ramp is held to the linear ramp itself (no simulation).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check
package require chargesheet::write
package require chargesheet::measure

namespace eval ::wv {
    variable lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
        [::chargesheet::common::root samples chargesheet_sky130a__tt_025C_1v80.lib]]]
    variable kit [::chargesheet::check::kit_of_written [dict get $lib header] -written $lib]
    variable name [dict get [::chargesheet::common::spec] input_waveform declared]
}

# ::wv::gates lib -- name -> pass of each gate of waveform_shape on lib.
proc ::wv::gates {lib} {
    variable kit
    set out {}
    foreach g [::chargesheet::check::waveform_shape $kit $lib] {
        regexp {^waveform (\S+ \S+):} [dict get $g name] -> k
        lappend out $k [dict get $g pass]
    }
    return $out
}

# ::wv::rows lib name body -- lib with the rows of waveform `name` mapped
# by body (a lambda of the row list and the levels).
proc ::wv::rows {lib name body} {
    set w [dict get $lib driver_waveforms $name]
    dict set w times [lmap row [dict get $w times] { apply [list {row levels} $body] $row [dict get $w levels] }]
    dict set lib driver_waveforms $name $w
    return $lib
}

namespace eval ::wv {

test waveform-corners {the committed library of every corner: each edge of the declared waveform passes} -body {
    set out {}
    foreach c {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
        set l [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
            [::chargesheet::common::root samples chargesheet_sky130a__$c.lib]]]
        set k [::chargesheet::check::kit_of_written [dict get $l header] -written $l]
        lappend out [lsort -unique [lmap g [::chargesheet::check::waveform_shape $k $l] { dict get $g pass }]]
    }
    set out
} -result {1 1 1}

test waveform-x2 {the time axis written x2: both edges fail} -body {
    gates [rows [rows $lib ${name}_rise {lmap v $row { expr {2 * $v} }}] ${name}_fall {lmap v $row { expr {2 * $v} }}]
} -result [list "${name}_rise rise" 0 "${name}_fall fall" 0]

test waveform-swapped {the rising shape written as the falling one and back: both fail} -body {
    set w $lib
    dict set w driver_waveforms ${name}_rise [dict get $lib driver_waveforms ${name}_fall]
    dict set w driver_waveforms ${name}_fall [dict get $lib driver_waveforms ${name}_rise]
    gates $w
} -result [list "${name}_rise rise" 0 "${name}_fall fall" 0]

test waveform-just-past-rel {the slowest row scaled by 1.049 and 0.951 passes, by 1.051 and 0.949 fails (relative, the slow levels)} -body {
    lmap k {1.049 0.951 1.051 0.949} {
        dict get [gates [rows $lib ${name}_rise "lmap v \$row { expr {$k * \$v} }"]] "${name}_rise rise"
    }
} -result {1 1 0 0}

test waveform-just-past-abs {the fastest level (1 % of the swing, about 23 ps at 1.5 ns: 5 % is under the 2 ps floor) moved by +-1.9 ps passes, by +-2.1 ps fails (absolute)} -body {
    set w [dict get $lib driver_waveforms ${name}_rise]
    set i [lsearch -exact [dict get $w levels] 0.01]
    lmap d {1.9e-12 -1.9e-12 2.1e-12 -2.1e-12} {
        set times [dict get $w times]
        lset times end $i [expr {[lindex $times end $i] + $d}]
        dict get [gates [dict replace $lib driver_waveforms [dict replace [dict get $lib driver_waveforms] \
            ${name}_rise [dict replace $w times $times]]]] "${name}_rise rise"
    }
} -result {1 1 0 0}

test waveform-ramp {a library declaring Liberty's ramp is held to the linear ramp: the kit's ramp passes, its time axis x2 fails} -body {
    set r [::chargesheet::measure::driver_waveform [::chargesheet::kit::load -corner tt] ramp \
        [dict get $lib driver_waveforms ${name}_rise slews]]
    set w [dict create slews [dict get $r slews] levels [dict get $r rise levels] \
        times [lmap s [dict get $r slews] { lmap t [dict get $r rise tau] { expr {$s * $t} } }]]
    set l [dict replace $lib driver_waveforms [dict create ramp $w]]
    list [gates $l] [gates [rows $l ramp {lmap v $row { expr {2 * $v} }}]]
} -result {{{ramp rise} 1 {ramp fall} 1} {{ramp rise} 0 {ramp fall} 0}}

test waveform-unknown {a written waveform no recipe of the spec makes is refused, naming it} -body {
    ::chargesheet::check::waveform_shape $kit [dict replace $lib driver_waveforms \
        [dict create nokit_wave [dict get $lib driver_waveforms ${name}_rise]]]
} -returnCodes error -match glob -result {written waveform nokit_wave: no recipe*}

}
cleanupTests
