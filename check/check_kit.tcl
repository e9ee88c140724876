# chargesheet::check check kit -- the corner the independent checks
# simulate, taken from the WRITTEN Liberty, not from the kit dict the
# measurement used: a corner table that points a corner at another FET
# section, or a temperature or supply planted in the measurement alone,
# then shows as check decks that disagree with the tables on value.
#
#   process corner  the header's default_operating_conditions up to its
#                   first underscore (tt_025C_1v80: tt), the section of the
#                   kit's combined/sky130.lib.spice (kit::model_section)
#   temperature     nom_temperature
#   supply          nom_voltage in the header's voltage unit
#   thresholds      the header's delay and slew thresholds and derate
#   slews           the slew axis of the kit's own Liberty for that label
#                   (the written file does not hold it)
#   input waveform  (-written) the normalized_driver_waveforms and the
#                   pins' driver_waveform_rise/fall (stimulus.tcl)

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::kit

namespace eval ::chargesheet::check {
    # (pdk_root kit label) -> the kit's own Liberty facts, read once.
    variable kit_liberty_memo [dict create]
}

# process_corner label -- the process corner a Liberty corner label names
# (tt_025C_1v80: tt), or an error naming the label.
proc ::chargesheet::check::process_corner {label} {
    if {![regexp {^([A-Za-z]+)_} $label -> p]} {
        return -code error "corner label \"$label\": no process corner before its first underscore"
    }
    return $p
}

# kit_of_written header ?-kit sky130A? ?-pdk_root DIR? ?-written LIB? --
# the check kit: a dict shaped like kit::load's (kit corner rc liberty
# liberty_in_kit library_name header units thresholds vdd temperature slews
# models), built from a written Liberty's header (write::read_liberty's
# `header`, raw attributes). corner is the label's process corner; header
# is the written one, with the kit's default_max_transition where the
# written file has none. An attribute the checks need and the header lacks
# is an error naming it. -written: the same file read back whole
# (read_liberty's dict); the kit then also holds the input waveforms it
# declares (kit_waveforms: driver_waveforms, waveform_names), which every
# check deck's ideal input source follows (stimulus.tcl). Without it the
# kit declares none: Liberty's default linear ramp everywhere.
proc ::chargesheet::check::kit_of_written {header args} {
    variable kit_liberty_memo
    set a [::chargesheet::common::parse_key_args check::kit_of_written $args {-kit -pdk_root -written} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "check::kit_of_written: unexpected arguments [dict get $a rest]"
    }
    set where [::chargesheet::kit::where {*}[dict remove [dict get $a opts] -written]]
    set what "as written"
    foreach k {default_operating_conditions nom_voltage nom_temperature} {
        if {![dict exists $header $k]} { return -code error "Liberty $what: header has no $k" }
    }
    set label [dict get $header default_operating_conditions]
    set process [process_corner $label]
    set libname [dict get $where std_lib]__$label
    set liberty [file join [dict get $where liberty_dir] $libname.lib]
    if {![file isfile $liberty]} {
        return -code error "Liberty $what: corner $label has no kit Liberty $liberty"
    }
    set mkey [list [dict get $where pdk_root] [dict get $where kit] $label]
    if {![dict exists $kit_liberty_memo $mkey]} {
        dict set kit_liberty_memo $mkey [::chargesheet::kit::read_liberty $liberty [dict get $where slew_cell]]
    }
    set kl [dict get $kit_liberty_memo $mkey]
    if {![dict exists $header default_max_transition]} {
        dict set header default_max_transition [dict get $kl header default_max_transition]
    }
    foreach k {nom_voltage nom_temperature} {
        if {![string is double -strict [dict get $header $k]]} {
            return -code error "Liberty $what: $k \"[dict get $header $k]\" is not a number"
        }
    }
    set units [::chargesheet::kit::units $header $what]
    set models [::chargesheet::kit::model_section [dict get $where model_lib] $process]
    dict set models files [::chargesheet::kit::closure [dict get $models includes]]
    set in_kit [string range $liberty [string length [dict get $where pdk_root]/] end]
    set waves [expr {[dict exists $a opts -written] ? [kit_waveforms [dict get $a opts -written]] : {}}]
    return [dict create kit [dict get $where kit] corner $process \
        rc [::chargesheet::kit::section_rc $models] \
        liberty $liberty liberty_in_kit $in_kit library_name $libname header $header \
        units $units thresholds [::chargesheet::kit::thresholds $header $what] \
        vdd [expr {double([dict get $header nom_voltage]) * [dict get $units voltage]}] \
        temperature [expr {double([dict get $header nom_temperature])}] \
        slews [dict get $kl slews] models $models {*}$waves]
}

# kit_waveforms written -- the input waveforms a written library read back
# (write::read_liberty's dict) declares, as the check kit holds them:
# {driver_waveforms {NAME {slews levels times} ...} waveform_names {CELL
# {PIN {EDGE NAME ...} ...} ...}}. driver_waveforms: the library's, as read
# ("" for an unnamed one; empty when it declares none); waveform_names:
# every written cell (empty for a cell without names), for each input pin
# and edge its driver_waveform_<edge>, else its driver_waveform, else the
# cell's driver_waveform_<edge> or driver_waveform.
proc ::chargesheet::check::kit_waveforms {written} {
    set waves [expr {[dict exists $written driver_waveforms] ? [dict get $written driver_waveforms] : {}}]
    set names [dict create]
    foreach c [dict get $written cells] {
        set cname [dict get $c name]
        dict set names $cname {}
        dict for {pin pa} [dict get $c pins] {
            if {[dict exists $pa pg_type]
                || ([dict exists $pa direction] && [dict get $pa direction] ne "input")} continue
            foreach e {rise fall} {
                foreach {d k} [list $pa driver_waveform_$e $pa driver_waveform \
                        $c driver_waveform_$e $c driver_waveform] {
                    if {[dict exists $d $k]} {
                        dict set names $cname $pin $e [string trim [dict get $d $k] \"]
                        break
                    }
                }
            }
        }
    }
    return [dict create driver_waveforms $waves waveform_names $names]
}
