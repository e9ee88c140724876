# chargesheet::consume OpenSTA -- every OpenSTA session of the project
# goes through one runner, sta_run (a script text, `sta -exit`, the log's
# warnings and errors counted in one place). On it: sta_read (OpenSTA reads
# files; with an SDF, the annotation totals), sta_arrivals (path delays
# asked of OpenSTA for the whole-path check), sta_corners (one session over
# every corner) and the SDF writer (consume/sdf.tcl). Each proc runs the
# tool and counts; the gates are made by the caller (check/, flow/).

package require Tcl 8.6
package require chargesheet::common
package provide chargesheet::consume 0.1

namespace eval ::chargesheet::consume {}

# ------------------------------------------------------------- the runner

# sta_run what script ?-build DIR? -- run `sta -exit` on a script text,
# written to DIR/sta_script.tcl (DIR default <build>/consume/sta_run; the log
# goes to DIR/sta.log). what names the caller in an error.
# Result: dict {log TEXT warnings N errors N rc N script PATH}. OpenSTA
# prints its warnings and errors on stdout ("Warning 198: ..."), exits 0 on
# warnings and 1 on an uncaught error; stderr is kept in the log too.
# Not being able to start sta is an error; a non-zero exit is not.
proc ::chargesheet::consume::sta_run {what script args} {
    set a [::chargesheet::common::parse_key_args sta_run $args {-build} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "sta_run $what: unexpected arguments [dict get $a rest]"
    }
    set o [dict get $a opts]
    set dir [expr {[dict exists $o -build] ? [dict get $o -build]
        : [::chargesheet::common::build consume sta_run]}]
    file mkdir $dir
    set path [file join $dir sta_script.tcl]
    ::chargesheet::common::write_file $path $script
    set rc 0
    if {[catch {exec {*}[::chargesheet::common::child] sta -no_init -no_splash -exit $path 2>@1} log opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {
            return -code error "$what: cannot run sta: $log"
        }
        set rc [lindex $ec 2]
    }
    ::chargesheet::common::write_file [file join $dir sta.log] $log
    set w 0
    set e 0
    foreach line [split $log \n] {
        if {[regexp {^\s*Warning\M} $line]} { incr w }
        if {[regexp {^\s*Error\M} $line]} { incr e }
    }
    return [dict create log $log warnings $w errors $e rc $rc script $path]
}

# ------------------------------------------------------------ reading files

# sta_read liberty ?-more {LIB ...}? ?-verilog V -top T? ?-sdc S? ?-spef P?
# ?-sdf F? ?-build DIR? -- OpenSTA reads the files (sta -exit; -more: more
# Liberty files read after the first, in one session; a netlist needs -top
# for link_design; -sdf and -spef need the netlist).
# Result: dict {warnings N errors N rc N log TEXT} and, with -sdf, also
#   {annotated N unannotated N unannotated_arcs {LINE ...}
#    unannotated_checks N}
# from report_annotated_delay / report_annotated_check -report_unannotated.
# OpenSTA prints warnings and errors on stdout and exits 0 on warnings: the
# counts, not the exit code, are the gate.
proc ::chargesheet::consume::sta_read {liberty args} {
    set a [::chargesheet::common::parse_key_args sta_read $args \
        {-more -verilog -top -sdc -spef -sdf -build} {}]
    set o [dict get $a opts]
    if {[llength [dict get $a rest]]} {
        return -code error "sta_read: unexpected arguments [dict get $a rest]"
    }
    foreach k {-sdc -spef -sdf -top} {
        if {[dict exists $o $k] && ![dict exists $o -verilog]} {
            return -code error "sta_read $liberty: $k needs -verilog"
        }
    }
    if {[dict exists $o -verilog] && ![dict exists $o -top]} {
        return -code error "sta_read $liberty: -verilog needs -top"
    }
    if {![dict exists $o -build]} {
        dict set o -build [::chargesheet::common::build consume sta [file rootname [file tail $liberty]]]
    }
    set s "read_liberty [list [file normalize $liberty]]\n"
    if {[dict exists $o -more]} {
        foreach f [dict get $o -more] { append s "read_liberty [list [file normalize $f]]\n" }
    }
    if {[dict exists $o -verilog]} {
        append s "read_verilog [list [file normalize [dict get $o -verilog]]]\n"
        append s "link_design [list [dict get $o -top]]\n"
    }
    foreach {k cmd} {-sdc read_sdc -spef read_spef -sdf read_sdf} {
        if {[dict exists $o $k]} { append s "$cmd [list [file normalize [dict get $o $k]]]\n" }
    }
    if {[dict exists $o -sdf]} {
        append s "puts \"== annotated delay\"\nreport_annotated_delay -report_unannotated\n"
        append s "puts \"== annotated check\"\nreport_annotated_check -report_unannotated\n"
    }
    set r [sta_run "sta_read $liberty" $s -build [dict get $o -build]]
    set out [dict create warnings [dict get $r warnings] errors [dict get $r errors] \
        rc [dict get $r rc] log [dict get $r log]]
    if {[dict exists $o -sdf]} {
        set out [dict merge $out [annotation_counts [dict get $r log]]]
    }
    return $out
}

# annotation_counts log -- totals of the two annotation reports in a log.
proc ::chargesheet::consume::annotation_counts {log} {
    set d [dict create annotated -1 unannotated -1 unannotated_arcs {} unannotated_checks -1]
    set section ""
    set listing 0
    foreach line [split $log \n] {
        if {[regexp {^== annotated (delay|check)} $line -> section]} { set listing 0; continue }
        if {[regexp {^\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $line -> tot ann not]} {
            if {$section eq "delay"} {
                dict set d annotated $ann
                dict set d unannotated $not
            } elseif {$section eq "check"} {
                dict set d unannotated_checks $not
            }
            continue
        }
        if {[string match "Unannotated Arcs*" $line]} { set listing 1; continue }
        if {$listing && $section eq "delay" && [string trim $line] ne ""} {
            dict lappend d unannotated_arcs [string trim $line]
        }
    }
    if {[dict get $d unannotated] < 0 || [dict get $d unannotated_checks] < 0} {
        return -code error "sta_read: no annotation totals in the OpenSTA log"
    }
    return $d
}

# ---------------------------------------------------------------- arrivals

# sta_arrivals liberty netlist top sdc queries dir -- OpenSTA's path delay
# per query {IN IN_EDGE OUT OUT_EDGE max|min}: find_timing_paths
# -unconstrained with the edges given, the worst path's arrival at its end
# minus at its start (the input delay), the output port's slew for that
# analysis and edge (the port's, i.e. the worst over its paths), the
# instances the worst path goes through, in order, and its points (pins)
# with their arrival from the start.
# Result: dict {results {QUERY {delay s slew s through {INST ...} points
# {{PIN s} ...}} | QUERY {} (no path) ...}
# log TEXT}. Any OpenSTA warning or error is an error naming the design.
proc ::chargesheet::consume::sta_arrivals {liberty netlist top sdc queries dir} {
    set s "read_liberty [list [file normalize $liberty]]\n"
    append s "read_verilog [list [file normalize $netlist]]\n"
    append s "link_design [list $top]\n"
    append s "read_sdc [list [file normalize $sdc]]\n"
    # After read_sdc (the SDC stays in the Liberty's units): times in ps below.
    append s "set_cmd_units -time ps\n"
    # A bus changes value when a driver enables, not when the old one lets
    # go: OpenSTA takes a three-state disable arc (0Z, 1Z) for an output
    # edge, and its min analysis then reports the release as the new
    # value's arrival (tribus at tt: 15 ps where the value comes 130 ps
    # later). The value's arrival is asked with the disable arcs off; the
    # release is each cell's disable group, checked apart.
    append s {foreach c [get_cells *] {
    # (3.1.0 returns the edges as one list element.)
    foreach e [concat {*}[get_timing_edges -of_objects $c]] {
        if {[string match "* tristate disable" [get_property $e full_name]]} { set_disable_timing $e }
    }
}
}
    append s {proc cs_path {in ie out oe an} {
    set pes [find_timing_paths -unconstrained -path_delay $an -${ie}_from [get_ports $in] -${oe}_to [get_ports $out]]
    if {![llength $pes]} { puts "CSPATH [list [list $in $ie $out $oe $an]] none"; return }
    set pts [get_property [lindex $pes 0] points]
    set p0 [lindex $pts 0]
    set p1 [lindex $pts end]
    puts "CSPATH [list [list $in $ie $out $oe $an]] [list [get_full_name [get_property $p0 pin]] \
        [get_property $p0 arrival] [get_full_name [get_property $p1 pin]] [get_property $p1 arrival] \
        [get_property [get_ports $out] slew_${an}_$oe] \
        [lmap pt $pts { list [get_full_name [get_property $pt pin]] [get_property $pt arrival] }]]"
}
}
    foreach q $queries { append s "cs_path [join [lmap x $q { list $x }] { }]\n" }
    set r [sta_run "path_check $top" $s -build $dir]
    if {[dict get $r rc] || [dict get $r warnings] || [dict get $r errors]} {
        return -code error "path_check $top: OpenSTA reported [dict get $r warnings] warnings,\
            [dict get $r errors] errors (exit [dict get $r rc]):\n[dict get $r log]"
    }
    set res [sta_path_answers $top [dict get $r log] $queries "log [dict get $r script]"]
    return [dict create results $res log [dict get $r log]]
}

# sta_path_answers top log queries where -- sta_arrivals's results from the
# CSPATH lines of its OpenSTA log (times in ps there, s here). A line it
# cannot read (not a query and "none", or a query and six fields; an
# arrival, slew or point time that is no number; a point that is no {PIN
# TIME}), an answer to no query asked or to one twice, a path that does not
# run from the query's input to its output, and a query without an answer
# (a log cut short) are errors naming the design and the query or line
# (where: the log, named in the error).
proc ::chargesheet::consume::sta_path_answers {top log queries where} {
    set res [dict create]
    foreach line [split $log \n] {
        if {![string match "CSPATH *" $line]} continue
        if {[catch {llength $line} n] || $n ni {3 8}} {
            return -code error "path_check $top: OpenSTA's line not understood: $line ($where)"
        }
        lassign $line - q pin0 a0 pin1 a1 slew pins
        if {$q ni $queries} {
            return -code error "path_check $top: OpenSTA answers $q, which was not asked ($where)"
        }
        if {[dict exists $res $q]} {
            return -code error "path_check $top: OpenSTA answers $q twice ($where)"
        }
        if {$n == 3} {
            if {$pin0 ne "none"} {
                return -code error "path_check $top: OpenSTA's line for $q not understood: $line ($where)"
            }
            dict set res $q {}
            continue
        }
        foreach {what x} [list "start arrival" $a0 "end arrival" $a1 slew $slew] {
            if {![string is double -strict $x]} {
                return -code error "path_check $top: OpenSTA's $what for $q is no number: $x ($where)"
            }
        }
        foreach pa $pins {
            if {[catch {llength $pa} m] || $m != 2 || ![string is double -strict [lindex $pa 1]]} {
                return -code error "path_check $top: OpenSTA's point $pa of $q is no {PIN TIME} ($where)"
            }
        }
        lassign $q in - out
        if {$pin0 ne $in || $pin1 ne $out} {
            return -code error "path_check $top: OpenSTA's path for $q runs $pin0 -> $pin1"
        }
        # The cells the path goes through: the instances of its pins.
        set through {}
        foreach pa $pins {
            set pin [lindex $pa 0]
            set i [string range $pin 0 [string last / $pin]-1]
            if {$i ne "" && $i ni $through} { lappend through $i }
        }
        dict set res $q [dict create delay [expr {($a1 - $a0) * 1e-12}] slew [expr {$slew * 1e-12}] \
            through $through points [lmap pa $pins {
                list [lindex $pa 0] [expr {([lindex $pa 1] - $a0) * 1e-12}] }]]
    }
    foreach q $queries {
        if {![dict exists $res $q]} {
            return -code error "path_check $top: no OpenSTA answer for $q ($where)"
        }
    }
    return $res
}

# ------------------------------------------------------------ every corner
#
# One OpenSTA session over every corner of the library: each corner's
# merged Liberty and SDF read into a corner of its own, the design linked
# once, and each corner's worst max and min path reported. OpenSTA 3.1.0
# names the per-corner arguments so: `define_corners`, `read_liberty
# -corner C`, `read_sdf -scene C` (read_sdf has no -corner: a corner of
# define_corners is a scene), `report_annotated_delay -scene C` and
# `report_checks -scenes C`.

# sta_corners corners -verilog V -top T -sdc S ?-build DIR? -- the session
# over `corners`, a dict corner -> {liberty FILE sdf FILE}, in that order.
# Result: dict {warnings N errors N rc N log TEXT corners {C {annotated N
# unannotated N max PS min PS} ...}}: per corner the SDF annotation totals
# and the data arrival time (ps) of its worst max and min path.
proc ::chargesheet::consume::sta_corners {corners args} {
    set a [::chargesheet::common::parse_key_args consume::sta_corners $args {-verilog -top -sdc -build} {}]
    set o [dict get $a opts]
    foreach k {-verilog -top -sdc} {
        if {![dict exists $o $k]} { return -code error "consume::sta_corners: $k is required" }
    }
    if {[dict size $corners] < 1} { return -code error "consume::sta_corners: no corner given" }
    if {![dict exists $o -build]} { dict set o -build [::chargesheet::common::build consume sta_corners] }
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
    set r [sta_run "sta_corners [dict keys $corners]" $s -build [dict get $o -build]]
    set per [corner_reports [dict get $r log] [dict keys $corners]]
    return [dict create warnings [dict get $r warnings] errors [dict get $r errors] \
        rc [dict get $r rc] log [dict get $r log] corners $per]
}

# corner_reports log corners -- per corner of the session's log: dict C ->
# {annotated N unannotated N max PS min PS}; an error naming the corner
# whose report is missing.
proc ::chargesheet::consume::corner_reports {log corners} {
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
                && [regexp {^\s*(\S+)\s+data arrival time} $line -> t]} {
            if {![string is double -strict $t]} {
                return -code error "sta_corners: corner $c's $what data arrival time is no number: $t"
            }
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
