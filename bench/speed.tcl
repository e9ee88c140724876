#!/usr/bin/env tclsh
# bench/speed.tcl -- the speed figures of the whole default sample (the main
# job with no -cells), cold, then warm; each printed as min / median / max
# over the repeats. Not a test: timings depend on the machine. Run it on an
# idle machine, 2 cores for the pool:
#
#   taskset -c 0,1 tclsh bench/speed.tcl ?-repeats 1? ?-report reports/speed.md?
#       ?-cuts FILE? ?-compare FILE?
#
# -cuts and -compare embed the tables bench/cuts.tcl and bench/compare.tcl
# wrote (each cut's saving and largest value change).
#
# Figures (targets from issues 6 and 13):
#   cold       wall time of the cold main job on the default sample (<= 360 s)
#   floor      characterisation wall (first characterisation job's start to
#              the last one's end) over its transient floor: ngspice's own
#              "Transient analysis time" of every characterisation deck the
#              run ran, rerun as many at a time as the pool has workers,
#              divided by the workers (<= 1.2x)
#   checks     the checks stage's wall time (result.tcl `seconds checks`:
#              independent checks and whole paths) over the cold wall (<= 0.5)
#   point      time per table point: one `ngspice -b` per point loading the
#              kit's `.lib` section over the batched table deck (>= 30x);
#              also the project's former per-point decks, for context
#   busy       pool busy fraction over the cold run (>= 0.9)
#   warm       warm rerun (same build folder) over the cold run (<= 5 %)
# Beside them, the cost: ngspice CPU (sum of the pool jobs' durations) and
# processes by deck kind (a job name's first field), by group and by cell
# (its second field). Each repeat starts from an empty build folder.

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::measure
package require chargesheet::pool
package require chargesheet::check
source [file join [file dirname [info script]] lanes.tcl]

namespace eval ::bench {
    variable root [::chargesheet::common::root]
    variable targets {cold {at_most 360} floor {at_most 1.2} checks {at_most 0.5}
        point {at_least 30} busy {at_least 0.9} warm {at_most 0.05}}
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

# point_figure work -- one repeat of the per-point comparison on cs_inv_1's
# first arc: dict {batch s/point lib s/point direct s/point}.
proc ::bench::point_figure {work} {
    variable root
    set kit [::chargesheet::kit::load]
    set cell [::chargesheet::cells::describe cs_inv_1]
    set net [file join $root samples cs_inv_1.pex.spice]
    set arc [lindex [::chargesheet::cells::arcs $cell] 0]
    set state [lindex [dict get $arc switching] 0]
    set slews [dict get $kit slews]
    set loads [::chargesheet::fit::geometric [expr {150e-15 / 128}] 150e-15 7]
    file mkdir $work
    ::chargesheet::common::write_file [file join $work .spiceinit] [::chargesheet::pool::spiceinit]
    set points [::chargesheet::fit::points $slews $loads]
    set job [::chargesheet::measure::points_job $kit $cell $net $arc $state rise $points bench]
    ::chargesheet::common::write_file [file join $work batch.sp] [dict get $job deck]
    set batch [expr {[ngspice_time $work batch.sp] / [llength $points]}]
    # Three points of the same table as single decks: direct includes (the
    # project's former decks) and the kit's .lib section.
    set lib ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" [dict get $kit models section]\n.temp [dict get $kit temperature]\n"
    set tmpl [file join $root tests cases measure nldm_point.sp]
    set td 0.0
    set tl 0.0
    foreach p {{0 0} {3 3} {6 6}} {
        lassign $p i j
        set v [point_values $kit $cell $net $state [lindex $slews $i] [lindex $loads $j]]
        ::chargesheet::common::write_file [file join $work direct.sp] [::chargesheet::decks::render $tmpl $v]
        set td [expr {$td + [ngspice_time $work direct.sp]}]
        dict set v MODELS $lib
        ::chargesheet::common::write_file [file join $work lib.sp] [::chargesheet::decks::render $tmpl $v]
        set tl [expr {$tl + [ngspice_time $work lib.sp]}]
    }
    return [dict create batch $batch direct [expr {$td / 3}] lib [expr {$tl / 3}]]
}

# host_reference work -- the median seconds of 9 runs of one fixed deck:
# the kit's models, cs_inv_1's sample netlist and an operating point, what
# every process pays before its first transient. Every other figure scales
# with it: the same code ran its cold job in 338 s and in 480 s within two
# hours on one host whose reference went from 0.17 to 0.21 s.
proc ::bench::host_reference {work} {
    variable root
    set kit [::chargesheet::kit::load]
    file mkdir $work
    ::chargesheet::common::write_file [file join $work .spiceinit] [::chargesheet::pool::spiceinit]
    set net [file join $root samples cs_inv_1.pex.spice]
    ::chargesheet::common::write_file [file join $work ref.sp] [join [list "* host reference" \
        [::chargesheet::kit::model_lines $kit] ".include \"$net\"" "VPWR VPWR 0 [dict get $kit vdd]" \
        "VGND VGND 0 0" "VIN A 0 0" "XDUT A Y VPWR VGND cs_inv_1" \
        ".control" "op" "print v(Y)" "quit" ".endc" ".end"] \n]
    set t {}
    for {set i 0} {$i < 9} {incr i} { lappend t [ngspice_time $work ref.sp] }
    return [::chargesheet::fit::median [lsort -real $t]]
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

# main_job build tag -- the main job on the default sample (no -cells) with
# build folder `build`, in a child tclsh, its progress in build.tag.log:
# dict {wall s status 0|1 result DICT}. Exit 1 (a gate failed) still
# measures; any other status is an error.
proc ::bench::main_job {build tag} {
    variable root
    set log [file join [file dirname $build] [file tail $build].$tag.log]
    set t [clock microseconds]
    set status 0
    if {[catch {exec env CHARGESHEET_BUILD=$build tclsh [file join $root bin chargesheet] run \
            > $log 2>@1} err opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS" || [lindex $ec 2] != 1} {
            return -code error "bench: main job failed ($ec), see $log"
        }
        set status 1
    }
    set wall [expr {([clock microseconds] - $t) / 1e6}]
    set r [lindex [::chargesheet::common::read_file [file join $build flow [::chargesheet::kit::default_corner] result.tcl]] 0]
    return [dict create wall $wall status $status result $r]
}

# kind_groups kinds -- dict kind -> characterisation|checks|paths: path is
# the whole paths; a kind whose name prefix `"KIND.` is written in measure/
# is characterisation; any other (check/) is a check.
proc ::bench::kind_groups {kinds} {
    variable root
    set src [join [lmap f [glob [file join $root measure *.tcl]] { ::chargesheet::common::read_file $f }] \n]
    set out [dict create]
    foreach k $kinds {
        dict set out $k [expr {$k eq "path" ? "paths"
            : [string first "\"$k." $src] >= 0 ? "characterisation" : "checks"}]
    }
    return $out
}

# cost result cells -- ngspice CPU of the run's pool jobs (t1 - t0, the
# processes started; cache hits cost nothing): dict {all {n N cpu S}
# kinds {KIND {group G n N cpu S}} groups {G {n cpu kinds}} cells {CELL
# {n cpu characterisation checks}} other {NAME {n cpu}} span {t0 t1} of the
# characterisation jobs}.
proc ::bench::cost {result cells} {
    set jobs [dict get $result pool jobs]
    set groups [kind_groups [lsort -unique [lmap j $jobs { lindex [split [lindex $j 0] .] 0 }]]]
    set c [dict create all {n 0 cpu 0.0} kinds {} groups {} cells {} other {} span {}]
    foreach g {characterisation checks paths} { dict set c groups $g {n 0 cpu 0.0 kinds {}} }
    foreach n $cells { dict set c cells $n {n 0 cpu 0.0 characterisation 0.0 checks 0.0} }
    foreach j $jobs {
        lassign $j name - t0 t1
        lassign [split $name .] kind owner
        set g [dict get $groups $kind]
        set s [expr {($t1 - $t0) / 1000.0}]
        foreach key [list all [list kinds $kind] [list groups $g]] {
            set c [tally $c $key $s [list group $g]]
        }
        if {$kind ni [dict get $c groups $g kinds]} {
            dict set c groups $g kinds [linsert [dict get $c groups $g kinds] end $kind]
        }
        set c [tally $c [expr {$owner in $cells ? [list cells $owner] : [list other "$kind.$owner"]}] $s {}]
        if {$owner in $cells && $g ne "paths"} {
            dict set c cells $owner $g [expr {[dict get $c cells $owner $g] + $s}]
        }
        if {$g eq "characterisation"} {
            set sp [dict get $c span]
            if {$sp ne ""} { lassign $sp a b; set t0 [expr {min($a, $t0)}]; set t1 [expr {max($b, $t1)}] }
            dict set c span [list $t0 $t1]
        }
    }
    return $c
}

# tally d path s init -- d with one more process of s seconds at key path
# (created as init with n 0, cpu 0.0 where absent).
proc ::bench::tally {d path s init} {
    if {![dict exists $d {*}$path n]} { dict set d {*}$path [dict merge $init {n 0 cpu 0.0}] }
    dict set d {*}$path n [expr {[dict get $d {*}$path n] + 1}]
    dict set d {*}$path cpu [expr {[dict get $d {*}$path cpu] + $s}]
    return $d
}

# floor deckdir names workers work -- the bare transients' time of the
# characterisation decks run (job names `names`, kept in deckdir), over the
# workers. Each deck is rerun with `rusage trantime` before its `quit`
# (ngspice's own transient analysis time, model loading excluded),
# `workers` at a time as the pool runs them, so the floor sees the same
# sharing of the machine. Result: dict {seconds S decks N}.
proc ::bench::floor {deckdir names workers work} {
    set pairs {}
    foreach name $names {
        # The pool's file name for a job (pool::check_jobs).
        set f [file join $deckdir [regsub -all {[^A-Za-z0-9_.+=-]} $name _].sp]
        lappend pairs $name [regsub -line {^\s*quit\s*$} [::chargesheet::common::read_file $f] "rusage trantime\nquit"]
    }
    set total 0.0
    dict for {name r} [run_all $pairs $workers $work] {
        if {![regexp {Transient analysis time = (\S+)} [dict get $r log] -> s]} {
            return -code error "bench: no transient time in the log of $name (under $work)"
        }
        set total [expr {$total + $s}]
    }
    return [dict create seconds [expr {$total / $workers}] decks [llength $names]]
}

# repeat base k cells -- one repeat in base: the per-point figure, the cold
# main job, its cost and floor, the warm rerun. Result: dict of figures
# (fig: one value per target key) and info for the report.
proc ::bench::repeat {base k cells} {
    set host [host_reference [file join $base host$k]]
    puts [format "   host reference %.3f s" $host]
    set p [point_figure [file join $base point$k]]
    puts [format "   per point: batch %.4f s, former per-point decks %.3f s, .lib per point %.3f s" \
        [dict get $p batch] [dict get $p direct] [dict get $p lib]]
    set build [file join $base run$k]
    puts "   cold main job ([join $cells {, }]) in $build ..."
    set cold [main_job $build cold]
    set r [dict get $cold result]
    file copy -force [file join $build flow [::chargesheet::kit::default_corner] result.tcl] [file join $base cold$k.result.tcl]
    set c [cost $r $cells]
    set chnames [lmap j [dict get $r pool jobs] {
        set n [lindex $j 0]
        expr {[dict get $c kinds [lindex [split $n .] 0] group] eq "characterisation" ? $n : [continue]}
    }]
    set workers [dict get $r pool slots]
    puts "   floor: rerunning [llength $chnames] characterisation decks ..."
    set fl [floor [file join [dict get $r run dir] decks] $chnames $workers [file join $base floor$k]]
    set chwall [expr {([lindex [dict get $c span] 1] - [lindex [dict get $c span] 0]) / 1000.0}]
    set warm [main_job $build warm]
    set s [dict get $r seconds]
    set wall [dict get $cold wall]
    set fig [dict create host $host cold $wall floor [expr {$chwall / [dict get $fl seconds]}] \
        checks [expr {[dict get $s checks] / $wall}] point [expr {[dict get $p lib] / [dict get $p batch]}] \
        direct [expr {[dict get $p direct] / [dict get $p batch]}] busy [::chargesheet::pool::busy [dict get $r pool]] \
        warm [expr {[dict get $warm wall] / $wall}] \
        checks_cpu [expr {([dict get $c groups checks cpu] + [dict get $c groups paths cpu]) / [dict get $c all cpu]}]]
    set gates [dict get $r gates]
    set info [dict create cold $wall status [dict get $cold status] seconds $s chwall $chwall \
        cells_wall [expr {[dict get $s total] - [dict get $s write] - [dict get $s checks]}] \
        decks [dict get $r pool decks] floor [dict get $fl seconds] floor_decks [dict get $fl decks] \
        workers $workers warm [dict get $warm wall] point $p cost $c \
        warm_runs [llength [dict get $warm result pool jobs]] \
        gates [llength $gates] failing [llength [lmap g $gates { expr {[dict get $g pass] ? [continue] : 1} }]]]
    puts [format "   cold %.1f s (exit %d; %s), %d processes, %.1f s ngspice CPU; characterisation %.1f s, floor %.2f s; warm %.2f s (%d processes)" \
        $wall [dict get $cold status] [join [lmap {key v} $s { format "%s %.1f" $key $v }] ", "] \
        [dict get $c all n] [dict get $c all cpu] $chwall [dict get $fl seconds] [dict get $warm wall] \
        [llength [dict get $warm result pool jobs]]]
    return [dict create fig $fig info $info]
}

proc ::bench::main {argv} {
    variable targets
    set a [::chargesheet::common::parse_key_args bench $argv {-repeats -report -cuts -compare} {}]
    set o [dict merge {-repeats 1 -report "" -cuts "" -compare ""} [dict get $a opts]]
    set cells [dict get [::chargesheet::check::spec] default_sample cells]
    set base [file join [::chargesheet::common::build bench] [pid]]
    file delete -force $base
    set fig [dict create]
    set info {}
    for {set k 1} {$k <= [dict get $o -repeats]} {incr k} {
        puts "== repeat $k"
        set one [repeat $base $k $cells]
        dict for {key v} [dict get $one fig] { dict lappend fig $key $v }
        lappend info [dict get $one info]
    }
    set rows {}
    foreach {key what fmt} {
        host   {host reference: one process loading the kit's models, an operating point (s)} %.3f
        cold   {cold main job, default sample, wall (s)} %.1f
        floor  {characterisation wall / transient floor} %.2fx
        checks {checks stage wall / cold wall} %.3f
        checks_cpu {checks and paths ngspice CPU / all ngspice CPU} %.3f
        point  {per table point: one .lib deck per point / batched table deck} %.1fx
        direct {per table point: former per-point decks / batched table deck} %.1fx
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
        puts [format "%-64s %9s %9s %9s  %s" $what [format $fmt $lo] [format $fmt $med] [format $fmt $hi] $target]
    }
    set text [report $rows $info $cells [dict get $o -repeats]]
    append text [fragments [dict get $o -cuts] [dict get $o -compare]]
    puts \n[join [lrange [split $text \n] [lsearch [split $text \n] "## Cost*"] end] \n]
    if {[dict get $o -report] ne ""} {
        ::chargesheet::common::write_file [dict get $o -report] $text
        puts "report: [dict get $o -report]"
    }
}

# fragments cuts compare -- the report's sections on the cuts: the tables
# bench/cuts.tcl -report and bench/compare.tcl -report wrote (files, each
# optional), with what they are.
proc ::bench::fragments {cuts compare} {
    set l {}
    if {$cuts ne ""} {
        lappend l "## Each cut: its saving and the largest value it moves (bench/cuts.tcl)" "" \
            "Every deck a cut touches, from a cold run's folder, run with the cut and with it undone\
            (a text transform of the deck: the stop removed, the per-point step back to 1 ps, KLU and\
            the saves removed), two at a time; every printed measure of every point compared\
            (out_after, the output's level at the run's last point, by the edge it shows)." "" \
            [string trim [::chargesheet::common::read_file $cuts]] ""
    }
    if {$compare ne ""} {
        lappend l "## Whole runs before and after (bench/compare.tcl)" "" \
            "The cuts no transform undoes (more runs per process: path states, both AC windows, the\
            model runs and grounded-cap sweeps of every pin in one deck per driver and edge): two\
            cold runs of the default sample, before this work and after it, by deck kind; the\
            gates' errors and the written Liberty compared." "" \
            [string trim [::chargesheet::common::read_file $compare]] ""
    }
    return [join $l \n]
}

# report rows info cells repeats -- the markdown report; the cost tables
# are the first repeat's.
proc ::bench::report {rows info cells repeats} {
    set i1 [lindex $info 0]
    set l {}
    lappend l "# Speed (bench/speed.tcl)" ""
    lappend l "Measured [clock format [clock seconds] -format %Y-%m-%d -gmt 1] on [exec nproc] cores, pool of\
        [dict get $i1 workers] workers; $repeats repeat(s), each the whole default sample\
        ([join $cells {, }] at [::chargesheet::kit::default_corner], `chargesheet run` with no -cells) from an empty build folder\
        (cold), then rerun in the same folder (warm). A benchmark, not a test: figures depend on\
        the machine." ""
    lappend l "| figure | min | median | max | target |" "|---|---|---|---|---|"
    foreach r $rows { lappend l "| [join $r { | }] |" }
    set keys [dict keys [dict get $i1 seconds]]
    lappend l "" "| repeat | cold run | exit | [join $keys { | }] | cells phase | characterisation | transient floor | processes | decks asked | gates failing | warm run (processes) |" \
        "|[string repeat ---| [expr {[llength $keys] + 10}]]"
    set k 0
    foreach i $info {
        lappend l [format "| %d | %.1f s | %d | %s | %.1f s | %.1f s | %.1f s (%d decks) | %d | %d | %d of %d | %.1f s (%d) |" \
            [incr k] [dict get $i cold] [dict get $i status] \
            [join [lmap key $keys { format "%.1f s" [dict get $i seconds $key] }] " | "] \
            [dict get $i cells_wall] [dict get $i chwall] [dict get $i floor] [dict get $i floor_decks] \
            [dict get $i cost all n] [dict get $i decks] [dict get $i failing] [dict get $i gates] [dict get $i warm] \
            [dict get $i warm_runs]]
    }
    set c [dict get $i1 cost]
    set all [dict get $c all cpu]
    lappend l "" "## Cost (repeat 1): ngspice CPU and processes" ""
    lappend l "All: [dict get $c all n] processes, [format %.1f $all] s of ngspice CPU." ""
    lappend l "| group | deck kinds | processes | CPU | share |" "|---|---|---|---|---|"
    dict for {g d} [dict get $c groups] {
        lappend l [format "| %s | %s | %d | %.1f s | %.1f %% |" $g [join [dict get $d kinds] ", "] \
            [dict get $d n] [dict get $d cpu] [expr {100 * [dict get $d cpu] / $all}]]
    }
    lappend l "" "| deck kind | group | processes | CPU | CPU per process | share |" "|---|---|---|---|---|---|"
    foreach {kind d} [lsort -stride 2 -index {1 5} -real -decreasing [dict get $c kinds]] {
        lappend l [format "| %s | %s | %d | %.1f s | %.2f s | %.1f %% |" $kind [dict get $d group] [dict get $d n] \
            [dict get $d cpu] [expr {[dict get $d cpu] / [dict get $d n]}] [expr {100 * [dict get $d cpu] / $all}]]
    }
    lappend l "" "| cell | processes | characterisation CPU | checks CPU | CPU | share |" "|---|---|---|---|---|---|"
    dict for {n d} [dict get $c cells] {
        lappend l [format "| %s | %d | %.1f s | %.1f s | %.1f s | %.1f %% |" $n [dict get $d n] \
            [dict get $d characterisation] [dict get $d checks] [dict get $d cpu] [expr {100 * [dict get $d cpu] / $all}]]
    }
    dict for {n d} [dict get $c other] {
        lappend l [format "| %s (per design, not a cell) | %d | | | %.1f s | %.1f %% |" $n [dict get $d n] \
            [dict get $d cpu] [expr {100 * [dict get $d cpu] / $all}]]
    }
    set p [dict get $i1 point]
    lappend l "" [format "Per point (first repeat, cs_inv_1): batched table deck %.4f s, the former per-point\
        decks with direct includes %.3f s, one deck per point with the kit's `.lib` section %.3f s." \
        [dict get $p batch] [dict get $p direct] [dict get $p lib]] ""
    lappend l "Definitions. Stage seconds are result.tcl's `seconds`; `signoff` and `characterise` are\
        summed over the cells, which run side by side, so they overlap; the cells phase is total -\
        write - checks (wall). Characterisation wall is the span from the first characterisation\
        job's start to the last one's end; its transient floor is ngspice's own `Transient analysis\
        time` of every characterisation deck the cold run ran, rerun as many at a time as the pool\
        has workers, summed and divided by the workers. The checks figure with a target is the\
        checks stage's wall (independent checks and whole paths, run side by side) over the cold\
        main job's wall; the CPU share beside it is for information. CPU is the sum over the pool's\
        jobs (ngspice processes started; cache hits are not processes) of end - start, grouped by\
        the job name's first field (deck kind) and, per cell, its second field. Groups:\
        characterisation = the kinds measure/ makes (nldm: NLDM, receiver and max_capacitance\
        sweeps; held; drive: range); checks = the kinds check/ makes (ac, point, maxcap: the\
        max_capacitance check of check/arcs.tcl, replay, rx, rxrc); paths = path (per design)." ""
    lappend l "Busy is the jobs' time over workers x the span from the first job's start to the last\
        one's end; warm and cold are the whole main job's wall time, measured around the child tclsh.\
        A warm run starts no process unless the tree changed between the two runs (a deck, template\
        or the log parser: the cache keys move); its processes are given beside it." ""
    return [join $l \n]
}

::bench::main $argv
