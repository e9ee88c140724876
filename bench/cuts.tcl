#!/usr/bin/env tclsh
# bench/cuts.tcl -- what each speed cut saves and how far it moves a value:
# every deck of a run folder is run as the run rendered it and with one cut
# undone, side by side, and every printed measure compared. Not a test:
# timings depend on the machine. Run it on an idle machine:
#
#   taskset -c 0,1 tclsh bench/cuts.tcl RUNDIR ?-workers 2? ?-cut {stop step klu_save}? ?-match {GLOB ...}? ?-report FILE?
#
# RUNDIR: a run folder (build/runs/<id>) whose decks/ the main job wrote.
# Cuts, each undone by a text transform of the deck:
#   stop      stop at the last measured crossing (decks/stop.tcl):
#             without_stops
#   step      per-point maximum step max(1 ps, transition / 200) of the
#             checks' arc_point decks (midpoints, max_capacitance): every
#             point's step back to the 1 ps of before
#   klu_save  `.options klu` and `.save` of the measured nodes on path
#             decks: both lines removed
# Per cut and deck kind: decks, measures compared, seconds with and without
# the cut (the decks run `workers` at a time), the largest relative change
# of any measure and where; -report writes the table as markdown.

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::decks
package require chargesheet::pool

namespace eval ::bench {}
source [file join [file dirname [info script]] lanes.tcl]

# undo cut text -- the deck text with `cut` undone, or "" when the cut does
# not touch this deck.
proc ::bench::undo {cut text} {
    switch -- $cut {
        stop { set out [::chargesheet::decks::without_stops $text] }
        step {
            # arc_point decks only (receiver decks step by their stop time).
            if {![regexp {^\* arc_point:} $text]} { return "" }
            set out [join [lmap l [split $text \n] {
                if {[regexp {^(compose t?step values )(.*)$} $l -> head vals]} {
                    set l "$head[lrepeat [llength $vals] 1e-12]"
                }
                set l
            }] \n]
        }
        klu_save {
            if {![regexp {^\* path:} $text]} { return "" }
            set out [join [lsearch -all -inline -not -regexp [split $text \n] {^\.(options klu|save )}] \n]
        }
        default { return -code error "bench: unknown cut $cut (stop, step, klu_save)" }
    }
    return [expr {$out eq $text ? "" : $out}]
}


# add var kind key x -- add x to the entry key of kind in the dict var.
proc ::bench::add {var kind key x} {
    upvar 1 $var d
    dict set d $kind $key [expr {([dict exists $d $kind $key] ? [dict get $d $kind $key] : 0) + $x}]
}

# compare a b -- {worst where count}: the largest relative difference
# between two logs' measure sequences (by position), where it is, and how
# many values were compared. Differing sequences are an error. out_after
# (arc_point.sp) is the level at the run's last point, wherever the run
# stopped: the edge it shows against out_before is compared instead.
proc ::bench::compare {a b} {
    set sa [dict get [::chargesheet::pool::parse_log $a] sequence]
    set sb [dict get [::chargesheet::pool::parse_log $b] sequence]
    if {[llength $sa] != [llength $sb]} {
        return -code error "measures differ in number: [llength $sa] vs [llength $sb]"
    }
    set worst 0.0
    set where ""
    set n 0
    foreach {ka va} $sa {kb vb} $sb {
        if {$ka ne $kb} { return -code error "measure $ka vs $kb" }
        if {$ka eq "point"} continue
        if {$ka eq "out_before"} { set before [list $va $vb] }
        if {$ka eq "out_after"} {
            lassign $before ba bb
            if {($va > $ba) != ($vb > $bb)} { return [list 1.0 "out_after: the edge differs" 1] }
            continue
        }
        incr n
        set d [expr {abs($va - $vb) / max(abs($vb), 1e-30)}]
        if {$d > $worst} { set worst $d; set where "$ka $va vs $vb" }
    }
    return [list $worst $where $n]
}

# measure_cut rundir cut workers match -- run the decks the cut touches
# (of those whose name matches a glob of the list match) with and without
# it: dict kind -> {decks values with without worst {change where}}.
proc ::bench::measure_cut {rundir cut workers match} {
    set pairs {}
    set undone {}
    foreach f [lsort -unique [concat {*}[lmap m $match { glob -nocomplain -directory [file join $rundir decks] $m.sp }]]] {
        set text [::chargesheet::common::read_file $f]
        set u [undo $cut $text]
        if {$u eq ""} continue
        set name [file rootname [file tail $f]]
        lappend pairs $name $text
        lappend undone $name $u
    }
    set work [file join [::chargesheet::common::build bench] cuts.[pid]]
    set with [run_all $pairs $workers $work/with]
    set without [run_all $undone $workers $work/without]
    set kinds [dict create]
    dict for {name r} $with {
        set kind [lindex [split $name .] 0]
        foreach log [list [dict get $r log] [dict get $without $name log]] {
            set p [::chargesheet::pool::parse_log $log]
            if {[llength [dict get $p problems]]} {
                return -code error "bench: deck $name failed: [dict get $p reasons] ($work)"
            }
        }
        lassign [compare [dict get $r log] [dict get $without $name log]] d where n
        add kinds $kind with [dict get $r seconds]
        add kinds $kind without [dict get $without $name seconds]
        add kinds $kind decks 1
        add kinds $kind values $n
        if {![dict exists $kinds $kind worst] || $d > [lindex [dict get $kinds $kind worst] 0]} {
            dict set kinds $kind worst [list $d "$name: $where"]
        }
    }
    file delete -force $work
    return $kinds
}

proc ::bench::main {argv} {
    set a [::chargesheet::common::parse_key_args cuts $argv {-workers -cut -match -report} {}]
    set o [dict merge {-workers 2 -cut {stop step klu_save} -match * -report ""} [dict get $a opts]]
    lassign [dict get $a rest] rundir
    set rows {}
    foreach cut [dict get $o -cut] {
        set kinds [measure_cut $rundir $cut [dict get $o -workers] [dict get $o -match]]
        set all {decks 0 values 0 with 0.0 without 0.0}
        set worst {0.0 ""}
        dict for {kind k} $kinds {
            lappend rows [list $cut $kind {*}[lmap key {decks values with without} { dict get $k $key }] {*}[dict get $k worst]]
            foreach key {decks values with without} { dict set all $key [expr {[dict get $all $key] + [dict get $k $key]}] }
            if {[lindex [dict get $k worst] 0] >= [lindex $worst 0]} { set worst [dict get $k worst] }
        }
        lappend rows [list $cut all {*}[dict values $all] {*}$worst]
    }
    set lines [list "| cut | deck kind | decks | measures | with the cut | without | saving | largest change | where |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach r $rows {
        lassign $r cut kind decks values with without change where
        if {$change == 0} { set where "every value the same" }
        puts [format "%-9s %-8s %5d %7d %8.1f s %8.1f s %6.1f %% %10.3g  %s" $cut $kind $decks $values \
            $with $without [expr {100.0 * (1 - $with / $without)}] $change $where]
        lappend lines [format "| %s | %s | %d | %d | %.1f s | %.1f s | %.1f %% | %.3g | %s |" $cut $kind \
            $decks $values $with $without [expr {100.0 * (1 - $with / $without)}] $change $where]
    }
    if {[dict get $o -report] ne ""} {
        ::chargesheet::common::write_file [dict get $o -report] [join $lines \n]\n
    }
}

::bench::main $argv
