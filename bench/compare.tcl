#!/usr/bin/env tclsh
# bench/compare.tcl -- two main-job runs of the same cells side by side:
# what a change that no deck transform can undo (more runs per process, a
# shared sweep) saved and what it moved. Not a test.
#
#   tclsh bench/compare.tcl OLD_CORNER_DIR NEW_CORNER_DIR ?-report FILE?
#
# A corner folder is build/flow/<corner>/ of a cold run (result.tcl, the
# Liberty files). Printed: processes and ngspice CPU per deck kind (the
# pool's jobs, as bench/speed.tcl counts them); per gate family (the gate
# name up to its first colon, cell and pin dropped) the largest change of a
# gate's relative error; per Liberty file, the numbers that differ and the
# largest relative change.

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::common

namespace eval ::bench {}

# result dir -- the run's result dict.
proc ::bench::result {dir} {
    return [lindex [::chargesheet::common::read_file [file join $dir result.tcl]] 0]
}

# kinds result -- dict kind -> {n N cpu S} of the run's pool jobs.
proc ::bench::kinds {result} {
    set out [dict create]
    foreach j [dict get $result pool jobs] {
        lassign $j name - t0 t1
        set k [lindex [split $name .] 0]
        foreach {key x} [list n 1 cpu [expr {($t1 - $t0) / 1000.0}]] {
            dict set out $k $key [expr {([dict exists $out $k $key] ? [dict get $out $k $key] : 0) + $x}]
        }
    }
    return $out
}

# family name -- a gate's family: its name up to the first colon, the cell,
# pin and arc words dropped (cs_nand3_1 A->Y cell_rise: ... -> cell_rise).
proc ::bench::family {name} {
    set head [lindex [split $name :] 0]
    return [join [lmap w $head { if {[regexp {^(cs_|[A-Z][A-Z0-9]*(->|$))} $w]} continue; set w }] " "]
}

# gate_changes old new -- dict family -> {change where}: the largest
# change of the size of a gate's relative error (got against want), in
# percentage points (a worst-of gate may name another point of near the
# same error, of the other sign).
proc ::bench::gate_changes {old new} {
    set index [dict create]
    foreach g [dict get $old gates] { dict set index [dict get $g name] $g }
    set out [dict create]
    foreach g [dict get $new gates] {
        set n [dict get $g name]
        if {![dict exists $index $n] || ![dict exists $g rel_err]} continue
        set a [dict get $index $n rel_err]
        set b [dict get $g rel_err]
        if {![string is double -strict $a] || ![string is double -strict $b]} continue
        set d [expr {100.0 * abs(abs($b) - abs($a))}]
        set f [family $n]
        if {![dict exists $out $f] || $d > [lindex [dict get $out $f] 0]} {
            dict set out $f [list $d [format "%s: %.3f %% -> %.3f %%" $n [expr {100 * $a}] [expr {100 * $b}]]]
        }
    }
    return $out
}

# liberty_numbers path -- the numbers of a Liberty file in order, its
# comments and date lines left out.
proc ::bench::liberty_numbers {path} {
    set text [regsub -all {/\*.*?\*/} [::chargesheet::common::read_file $path] ""]
    set text [regsub -all -line {^\s*(date|revision)\s.*$} $text ""]
    return [regexp -all -inline {[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?} $text]
}

proc ::bench::main {argv} {
    set a [::chargesheet::common::parse_key_args compare $argv {-report} {}]
    lassign [dict get $a rest] olddir newdir
    set old [result $olddir]
    set new [result $newdir]
    set l [list "| deck kind | processes before | after | CPU before | after |" "|---|---|---|---|---|"]
    set ko [kinds $old]
    set kn [kinds $new]
    foreach k [lsort -unique [concat [dict keys $ko] [dict keys $kn]]] {
        set row [list $k]
        foreach key {n cpu} {
            foreach d [list $ko $kn] {
                lappend row [expr {[dict exists $d $k $key] ? [dict get $d $k $key] : 0}]
            }
        }
        lappend l [format "| %s | %d | %d | %.1f s | %.1f s |" {*}$row]
    }
    lappend l "" "| gate family | largest change of its error (points) | where |" "|---|---|---|"
    dict for {f c} [gate_changes $old $new] {
        if {[lindex $c 0] == 0} continue
        lappend l [format "| %s | %.4f | %s |" $f {*}$c]
    }
    lappend l "" "| Liberty | numbers | differing | largest change |" "|---|---|---|---|"
    foreach f [lsort [glob -directory $newdir *.lib]] {
        set na [liberty_numbers [file join $olddir [file tail $f]]]
        set nb [liberty_numbers $f]
        if {[llength $na] != [llength $nb]} {
            lappend l "| [file tail $f] | [llength $na] vs [llength $nb] | (the files differ in shape) | |"
            continue
        }
        set n 0
        set worst 0.0
        foreach x $na y $nb {
            if {$x == $y} continue
            incr n
            set worst [expr {max($worst, abs($y - $x) / max(abs($x), 1e-30))}]
        }
        lappend l [format "| %s | %d | %d | %.3g |" [file tail $f] [llength $na] $n $worst]
    }
    puts [join $l \n]
    set o [dict get $a opts]
    if {[dict exists $o -report]} { ::chargesheet::common::write_file [dict get $o -report] [join $l \n]\n }
}

::bench::main $argv
