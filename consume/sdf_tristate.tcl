# sdf_tristate.tcl -- the six-value IOPATH of a three-state output (part
# of chargesheet::consume, sourced by pkgIndex.tcl).
#
# OpenSTA's write_sdf (3.1.0) keeps only the enable arc of a three-state
# pin, as two values: the disable delays are lost and the arcs read back
# unannotated, without a warning (FIELD-NOTES). So the delays of every
# enable/disable arc pair are asked of OpenSTA's own delay calculation
# (report_dcalc, in the same session that writes the SDF) and the IOPATH is
# written again with six values, in SDF's order (01)(10)(0z)(z1)(1z)(z0):
# 01 and z1 the enable's rising delay, 10 and z0 its falling one, 0z and 1z
# the disable's. Each value is (min::max) from report_dcalc -min and -max.

package require Tcl 8.6

namespace eval ::chargesheet::consume {}

# tristate_pairs liberty -- the pin pairs of every cell with enable and
# disable arcs in a Liberty file (the project's reader): dict cell ->
# {{FROM TO} ...}.
proc ::chargesheet::consume::tristate_pairs {liberty} {
    set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file $liberty]]
    set out [dict create]
    foreach c [dict get $lib cells] {
        foreach a [dict get $c arcs] {
            if {[dict get $a timing_type] ni {three_state_enable three_state_disable}} continue
            set pair [list [dict get $a from] [dict get $a to]]
            if {![dict exists $out [dict get $c name]] || $pair ni [dict get $out [dict get $c name]]} {
                dict lappend out [dict get $c name] $pair
            }
        }
    }
    return $out
}

# tristate_queries netlist top pairs digits -- the OpenSTA lines that print,
# between markers, the enable and disable delays of every three-state pin
# pair of every instance of top (pairs: tristate_pairs), at max and at min.
# Result: dict {script TEXT items {{INST FROM TO} ...}}.
proc ::chargesheet::consume::tristate_queries {netlist top pairs digits} {
    set n [dict get [read_netlist [::chargesheet::common::read_file $netlist]] $top]
    set script ""
    set items {}
    dict for {inst d} [dict get $n instances] {
        set type [dict get $d type]
        if {![dict exists $pairs $type]} continue
        foreach pair [dict get $pairs $type] {
            lassign $pair from to
            lappend items [list $inst $from $to]
            foreach an {max min} {
                append script "puts \"@@dcalc $inst $from $to $an\"\n"
                append script "report_dcalc -from [list $inst/$from] -to [list $inst/$to] -$an -digits $digits\n"
            }
        }
    }
    return [dict create script $script items $items]
}

# tristate_delays log -- the delays report_dcalc printed after each marker
# of tristate_queries: dict {INST FROM TO} -> {max {0Z D 1Z D Z1 D Z0 D}
# min {...}} (the log's time unit). A marked query that shows an arc
# without its delay is an error naming it.
proc ::chargesheet::consume::tristate_delays {log} {
    set out [dict create]
    set key ""
    set arc ""
    foreach line [split $log \n] {
        if {[regexp {^@@dcalc (\S+) (\S+) (\S+) (max|min)$} $line -> inst from to an]} {
            set key [list $inst $from $to]
            set cur $an
            set arc ""
            continue
        }
        if {$key eq ""} continue
        if {[regexp {^\S+ [v^] -> \S+ ([01]Z|Z[01])\s*$} $line -> tr]} {
            set arc $tr
            continue
        }
        if {$arc ne "" && [regexp {^Delay = ([-0-9.eE+]+)} $line -> d]} {
            dict set out $key $cur $arc $d
            set arc ""
        }
    }
    return $out
}

# tristate_iopaths tree delays -- the SDF tree (parse_sdf) with the IOPATH
# of every pair in delays (tristate_delays) written with six values. A pair
# whose four transitions are not all known at min and max, or that has no
# IOPATH in the tree, is an error naming it.
proc ::chargesheet::consume::tristate_iopaths {tree delays} {
    set done [dict create]
    set cells {}
    foreach n [children $tree] {
        if {[head $n] ne "CELL"} { lappend cells $n; continue }
        set inst ""
        foreach c [children $n] {
            if {[head $c] eq "INSTANCE"} { set inst [lindex [children $c] 1 1] }
        }
        lappend cells [tristate_rewrite $n $inst $delays done]
    }
    dict for {key d} $delays {
        if {![dict exists $done $key]} {
            return -code error "sdf: three-state pair [join $key { }] has no IOPATH in OpenSTA's SDF"
        }
    }
    return [list L $cells]
}

# tristate_rewrite node inst delays doneVar -- node with its IOPATHs of
# instance inst's three-state pairs rewritten (tristate_iopaths).
proc ::chargesheet::consume::tristate_rewrite {node inst delays doneVar} {
    upvar 1 $doneVar done
    if {[lindex $node 0] ne "L"} { return $node }
    if {[head $node] eq "IOPATH"} {
        set kids [children $node]
        set key [list $inst [lindex $kids 1 1] [lindex $kids 2 1]]
        if {![dict exists $delays $key]} { return $node }
        set vals {}
        foreach tr {Z1 Z0 0Z Z1 1Z Z0} {
            set v {}
            foreach an {min max} {
                if {![dict exists $delays $key $an $tr]} {
                    return -code error "sdf: three-state pair [join $key { }]: no $an $tr delay from report_dcalc"
                }
                lappend v [dict get $delays $key $an $tr]
            }
            lappend vals [list L [list [list A "[lindex $v 0]::[lindex $v 1]"]]]
        }
        dict set done $key 1
        return [list L [concat [lrange $kids 0 2] $vals]]
    }
    return [list L [lmap c [children $node] { tristate_rewrite $c $inst $delays done }]]
}
