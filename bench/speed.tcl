#!/usr/bin/env tclsh
# bench/speed.tcl -- the speed figures, measured side by side in one run and
# repeated; each printed as min / median / max. Not a test: timings depend
# on the machine. Run it on an idle machine, 2 cores for the pool:
#
#   taskset -c 0,1 tclsh bench/speed.tcl ?-repeats 3? ?-report reports/speed.md?
#
# Figures (targets from issue 6):
#   point      time per table point: one `ngspice -b` per point loading the
#              kit's `.lib` section (the way open characterisers run) over
#              the project's batched table deck (>= 30x); for context, also
#              the project's former per-point decks with direct includes
#   floor      characterisation wall time of a cold run over its transient
#              floor: the bare transients' time (ngspice's own "Transient
#              analysis time" of every characterisation deck, rerun as many
#              at a time as the pool has workers) divided by the workers
#              (<= 1.5x)
#   busy       pool busy fraction over a cold run: the jobs' time over
#              workers x the span from the first job's start to the last
#              job's end (>= 0.9)
#   warm       a warm rerun (same build folder) over the cold run, whole
#              main job (<= 5 %)
# Each repeat starts from an empty build folder (cold: sign-off and ngspice
# caches empty), then reruns warm.

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::measure
package require chargesheet::pool

namespace eval ::bench {
    variable root [::chargesheet::common::root]
    variable targets {point {at_least 30} floor {at_most 1.5} busy {at_least 0.9} warm {at_most 0.05}}
}

# stats values -- {min median max}.
proc ::bench::stats {values} {
    set s [lsort -real $values]
    return [list [lindex $s 0] [::chargesheet::fit::median $s] [lindex $s end]]
}

# ngspice_time dir deck -- wall seconds of `ngspice -b deck` run in dir.
proc ::bench::ngspice_time {dir deck} {
    set t [clock microseconds]
    exec env -C $dir ngspice -b $deck > [file join $dir [file rootname $deck].log] 2>@1
    return [expr {([clock microseconds] - $t) / 1e6}]
}

# point_figure work -- one repeat of the per-point comparison: dict
# {batch s/point lib s/point direct s/point}.
proc ::bench::point_figure {work} {
    variable root
    set kit [::chargesheet::kit::load]
    set cell [::chargesheet::cells::describe cs_inv_1]
    set net [file join $root samples cs_inv_1.pex.spice]
    set arc [lindex [::chargesheet::cells::arcs $cell] 0]
    set state [lindex [dict get $arc switching] 0]
    set slews [dict get $kit slews]
    set loads [::chargesheet::measure::load_axis 150e-15]
    file mkdir $work
    ::chargesheet::common::write_file [file join $work .spiceinit] [::chargesheet::pool::spiceinit]
    set points [::chargesheet::fit::points $slews $loads]
    set job [::chargesheet::measure::points_job $kit $cell $net $arc $state rise $points bench]
    ::chargesheet::common::write_file [file join $work batch.sp] [dict get $job deck]
    set batch [expr {[ngspice_time $work batch.sp] / [llength $points]}]
    # Three points of the same table as single decks: direct includes (the
    # project's former decks) and the kit's .lib section.
    set lib ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt\n.temp [dict get $kit temperature]\n"
    set td 0.0
    set tl 0.0
    foreach p {{0 0} {3 3} {6 6}} {
        lassign $p i j
        set v [point_values $kit $cell $net $state [lindex $slews $i] [lindex $loads $j]]
        set d [::chargesheet::decks::render [file join $root tests cases measure nldm_point.sp] $v]
        ::chargesheet::common::write_file [file join $work direct.sp] $d
        set td [expr {$td + [ngspice_time $work direct.sp]}]
        dict set v MODELS $lib
        ::chargesheet::common::write_file [file join $work lib.sp] \
            [::chargesheet::decks::render [file join $root tests cases measure nldm_point.sp] $v]
        set tl [expr {$tl + [ngspice_time $work lib.sp]}]
    }
    return [dict create batch $batch direct [expr {$td / 3}] lib [expr {$tl / 3}]]
}

# point_values kit cell net state slew load -- the values of the former
# per-point NLDM deck (tests/cases/measure/nldm_point.sp), rising input.
proc ::bench::point_values {kit cell net state slew load} {
    set m ::chargesheet::measure
    set oe [${m}::out_edge [dict get $state sense] rise]
    set r [${m}::ramp $kit $slew rise]
    return [dict merge [${m}::dut_values $kit $cell $net] [${m}::window_values $kit $r rise] [dict create \
        FROM A TO Y IN_EDGE rise OUT_EDGE $oe SLEW $slew LOAD $load \
        V0 [dict get $r v0] V1 [dict get $r v1] T0 [dict get $r t0] T1 [dict get $r t1] \
        SIDE_SOURCES "" OTHER_LOADS "" VTH_IN [${m}::level $kit rise input] \
        VTH_OUT [${m}::level $kit $oe output] VSLEW_LO [${m}::level $kit $oe slew_lower] \
        VSLEW_HI [${m}::level $kit $oe slew_upper] SLEW_DERATE [dict get $kit thresholds slew_derate] \
        TSTEP 1e-12 TSTOP [expr {[dict get $r t1] + 0.5e-9 + 1e5 * $load}]]]
}

# main_job build -- run the main job with build folder `build` in a child
# tclsh; the corner's saved result (the run's, the only cell being cs_inv_1).
proc ::bench::main_job {build} {
    variable root
    set t [clock microseconds]
    exec env CHARGESHEET_BUILD=$build tclsh [file join $root bin chargesheet] run -cells cs_inv_1 > [file join [file dirname $build] [file tail $build].log] 2>@1
    set wall [expr {([clock microseconds] - $t) / 1e6}]
    set f [open [file join $build flow tt result.tcl]]
    set r [lindex [read $f] 0]
    close $f
    return [dict create wall $wall result $r]
}

# floor decks workers work -- the bare transients' time of the
# characterisation decks the run rendered (nldm, held, drive: NLDM,
# max_capacitance, held sweep, range), over the workers. Each deck is rerun
# with `rusage trantime` before its `quit` (ngspice's own transient analysis
# time, the loading of models excluded), `workers` at a time, as the pool
# runs them, so that the floor sees the same sharing of the machine.
proc ::bench::floor {deckdir workers work} {
    file delete -force $work
    set decks [lsort [glob -directory $deckdir {nldm.*.sp} {held.*.sp} {drive.*.sp}]]
    set lanes [lrepeat $workers {}]
    set i 0
    foreach f $decks {
        set d [file join $work [incr i]]
        file mkdir $d
        ::chargesheet::common::write_file [file join $d .spiceinit] [::chargesheet::pool::spiceinit]
        set text [regsub -line {^quit$} [::chargesheet::common::read_file $f] "rusage trantime\nquit"]
        ::chargesheet::common::write_file [file join $d floor.sp] $text
        set k [expr {$i % $workers}]
        lset lanes $k [concat [lindex $lanes $k] [list $d]]
    }
    set chans [lmap lane $lanes {
        set cmd [join [lmap d $lane { string cat "cd '$d' && ngspice -b floor.sp > floor.log 2>&1" }] "; "]
        open |[list sh -c $cmd] r
    }]
    foreach c $chans { read $c; close $c }
    set total 0.0
    for {set k 1} {$k <= $i} {incr k} {
        set log [::chargesheet::common::read_file [file join $work $k floor.log]]
        if {![regexp {Transient analysis time = (\S+)} $log -> s]} {
            return -code error "bench: no transient time in [file join $work $k floor.log]"
        }
        set total [expr {$total + $s}]
    }
    return [dict create seconds [expr {$total / $workers}] decks $i]
}

proc ::bench::main {argv} {
    variable root
    variable targets
    set a [::chargesheet::common::parse_key_args bench $argv {-repeats -report} {}]
    set o [dict merge {-repeats 3 -report ""} [dict get $a opts]]
    set base [file join [::chargesheet::common::build bench] [pid]]
    file delete -force $base
    set fig [dict create point {} direct {} floor {} busy {} warm {}]
    set info {}
    for {set k 1} {$k <= [dict get $o -repeats]} {incr k} {
        puts "== repeat $k"
        set p [point_figure [file join $base point$k]]
        dict lappend fig point [expr {[dict get $p lib] / [dict get $p batch]}]
        dict lappend fig direct [expr {[dict get $p direct] / [dict get $p batch]}]
        puts [format "   per point: batch %.4f s, former per-point decks %.3f s, .lib per point %.3f s" \
            [dict get $p batch] [dict get $p direct] [dict get $p lib]]
        set build [file join $base run$k]
        set cold [main_job $build]
        set r [dict get $cold result]
        file copy -force [file join $build flow tt result.tcl] [file join $base cold$k.result.tcl]
        set fl [floor [file join [dict get $r run dir] decks] [dict get $r pool slots] [file join $base floor$k]]
        set ch [dict get $r seconds characterise]
        dict lappend fig floor [expr {$ch / [dict get $fl seconds]}]
        dict lappend fig busy [::chargesheet::pool::busy [dict get $r pool]]
        set warm [main_job $build]
        dict lappend fig warm [expr {[dict get $warm wall] / [dict get $cold wall]}]
        puts [format "   cold %.1f s (sign-off %.1f, characterisation %.1f, write %.1f, checks %.1f), %d decks, %d runs; floor %.2f s over %d decks; warm %.2f s" \
            [dict get $cold wall] [dict get $r seconds signoff] $ch [dict get $r seconds write] \
            [dict get $r seconds checks] [dict get $r pool decks] [llength [dict get $r pool jobs]] \
            [dict get $fl seconds] [dict get $fl decks] [dict get $warm wall]]
        lappend info [dict create cold [dict get $cold wall] seconds [dict get $r seconds] \
            decks [dict get $r pool decks] runs [llength [dict get $r pool jobs]] \
            floor [dict get $fl seconds] warm [dict get $warm wall] point $p]
    }
    set rows {}
    foreach {key what fmt} {
        point  {per table point: one .lib deck per point / batched table deck} %.1fx
        direct {per table point: former per-point decks / batched table deck} %.1fx
        floor  {characterisation wall / transient floor} %.2fx
        busy   {pool busy fraction, cold run} %.3f
        warm   {warm rerun / cold run} %.3f
    } {
        lassign [stats [dict get $fig $key]] lo med hi
        set target ""
        if {[dict exists $targets $key]} {
            lassign [dict get $targets $key] side lim
            set met [expr {$side eq "at_least" ? $med >= $lim : $med <= $lim}]
            set target "[expr {$side eq "at_least" ? ">=" : "<="}] $lim: [expr {$met ? "met" : "NOT MET"}]"
        }
        lappend rows [list $what [format $fmt $lo] [format $fmt $med] [format $fmt $hi] $target]
        puts [format "%-70s %10s %10s %10s  %s" $what [format $fmt $lo] [format $fmt $med] [format $fmt $hi] $target]
    }
    if {[dict get $o -report] ne ""} {
        ::chargesheet::common::write_file [dict get $o -report] [report $rows $info [dict get $o -repeats]]
        puts "report: [dict get $o -report]"
    }
}

# report rows info repeats -- the markdown report.
proc ::bench::report {rows info repeats} {
    set l {}
    lappend l "# Speed (bench/speed.tcl)" ""
    lappend l "Measured [clock format [clock seconds] -format %Y-%m-%d -gmt 1] on [exec nproc] cores, pool of\
        [dict get [::chargesheet::pool::settings] workers] workers; $repeats repeats, each from an\
        empty build folder (cold), then rerun in the same folder (warm). cs_inv_1 at tt. A\
        benchmark, not a test: figures depend on the machine." ""
    lappend l "| figure | min | median | max | target |" "|---|---|---|---|---|"
    foreach r $rows { lappend l "| [join $r { | }] |" }
    lappend l "" "| repeat | cold run | sign-off | characterisation | write | checks | decks (processes) | runs | transient floor | warm run |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    set k 0
    foreach i $info {
        set s [dict get $i seconds]
        lappend l [format "| %d | %.1f s | %.1f s | %.1f s | %.1f s | %.1f s | %d | %d | %.2f s | %.2f s |" \
            [incr k] [dict get $i cold] [dict get $s signoff] [dict get $s characterise] \
            [dict get $s write] [dict get $s checks] [dict get $i decks] [dict get $i runs] \
            [dict get $i floor] [dict get $i warm]]
    }
    set p [dict get [lindex $info 0] point]
    lappend l "" [format "Per point (first repeat): batched table deck %.4f s, the former per-point decks with\
        direct includes %.3f s, one deck per point with the kit's `.lib` section %.3f s." \
        [dict get $p batch] [dict get $p direct] [dict get $p lib]] ""
    lappend l "Definitions: the transient floor is ngspice's own `Transient analysis time` of every\
        characterisation deck of the cold run (NLDM, max_capacitance, held, range), rerun as many\
        at a time as the pool has workers (the same sharing of the machine), summed and divided by\
        the workers; busy is the jobs' time over workers x the span from the first\
        job's start to the last one's end; warm and cold are the whole main job's wall time." ""
    return [join $l \n]
}

::bench::main $argv
