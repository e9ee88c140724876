# chargesheet::check corners -- one OpenSTA session over every corner of
# the library (part of chargesheet::check, sourced by pkgIndex.tcl): each
# corner's merged Liberty and SDF read into a corner of its own, the design
# linked once, and each corner's worst max and min path reported.
#
# OpenSTA 3.1.0 names the per-corner arguments so: `define_corners`,
# `read_liberty -corner C`, `read_sdf -scene C` (read_sdf has no -corner:
# a corner of define_corners is a scene), `report_annotated_delay -scene C`
# and `report_checks -scenes C`.

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::check {}

# sta_corners corners -verilog V -top T -sdc S ?-build DIR? -- the session
# over `corners`, a dict corner -> {liberty FILE sdf FILE}, in that order.
# Result: dict {warnings N errors N rc N log TEXT corners {C {annotated N
# unannotated N max PS min PS} ...}}: per corner the SDF annotation totals
# and the data arrival time (ps) of its worst max and min path.
proc ::chargesheet::check::sta_corners {corners args} {
    set a [::chargesheet::common::parse_key_args check::sta_corners $args {-verilog -top -sdc -build} {}]
    set o [dict get $a opts]
    foreach k {-verilog -top -sdc} {
        if {![dict exists $o $k]} { return -code error "check::sta_corners: $k is required" }
    }
    if {[dict size $corners] < 1} { return -code error "check::sta_corners: no corner given" }
    if {![dict exists $o -build]} { dict set o -build [::chargesheet::common::build check sta_corners] }
    set s "define_corners [dict keys $corners]\n"
    dict for {c f} $corners {
        append s "read_liberty -corner $c [list [file normalize [dict get $f liberty]]]\n"
    }
    append s "read_verilog [list [file normalize [dict get $o -verilog]]]\n"
    append s "link_design [list [dict get $o -top]]\n"
    append s "read_sdc [list [file normalize [dict get $o -sdc]]]\n"
    dict for {c f} $corners {
        append s "read_sdf -scene $c [list [file normalize [dict get $f sdf]]]\n"
    }
    # Reports in ps, whatever the libraries' time unit.
    append s "set_cmd_units -time ps\n"
    dict for {c f} $corners {
        append s "puts \"== corner $c annotation\"\nreport_annotated_delay -scene $c\n"
        foreach m {max min} {
            append s "puts \"== corner $c $m\"\nreport_checks -scenes $c -path_delay $m -digits 4\n"
        }
    }
    set r [::chargesheet::write::run_sta "sta_corners [dict keys $corners]" $s -build [dict get $o -build]]
    set per [corner_reports [dict get $r log] [dict keys $corners]]
    return [dict create warnings [dict get $r warnings] errors [dict get $r errors] \
        rc [dict get $r rc] log [dict get $r log] corners $per]
}

# corner_reports log corners -- per corner of the session's log: dict C ->
# {annotated N unannotated N max PS min PS}; an error naming the corner
# whose report is missing.
proc ::chargesheet::check::corner_reports {log corners} {
    set out [dict create]
    set cur ""
    foreach line [split $log \n] {
        if {[regexp {^== corner (\S+) (annotation|max|min)$} $line -> c what]} {
            set cur [list $c $what]
            continue
        }
        if {$cur eq ""} continue
        lassign $cur c what
        if {$what eq "annotation" && [regexp {^\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $line -> tot ann not]} {
            dict set out $c annotated $ann
            dict set out $c unannotated $not
        } elseif {$what ne "annotation" && ![dict exists $out $c $what]
                && [regexp {^\s*(-?[\d.]+)\s+data arrival time} $line -> t]} {
            dict set out $c $what [expr {double($t)}]
        }
    }
    foreach c $corners {
        foreach k {annotated max min} {
            if {![dict exists $out $c $k]} {
                return -code error "sta_corners: corner $c has no $k report in the OpenSTA log"
            }
        }
    }
    return $out
}
