# chargesheet::pool -- run ngspice decks in a small job pool, with a cache.
#
# Thin job control: the Tcl event loop, one `ngspice -b` pipe per worker,
# one run folder per worker (rundir/w0, w1, ...) reused job after job, each
# holding the .spiceinit the pool writes (sky130 compatibility, one thread
# per run). Results are cached by a sha256 over the .spiceinit, the rendered
# deck, the sha256 of every file it reads (its model files and whatever
# they include, nested), the `ngspice -v` version line and the log parser's
# version; a cache entry carries a checksum of its own payload and is never
# trusted when it does not match. A failed run is an error, never a default
# and never cached.
#
# A batched deck runs many points in one process (a .control loop): it
# echoes `point = K` (K from 0) before each point, the job lists the points'
# labels, and each point's measures come back apart; a failure is an error
# naming the deck and the point. A deck that draws random numbers must carry
# its seed in its text, so that the seed is part of the key.

package require Tcl 8.6
package require chargesheet::common
package provide chargesheet::pool 0.1

namespace eval ::chargesheet::pool {
    variable memo
    array set memo {}
    # Events of the last run call (see last_run).
    variable last {}
    variable counter 0
    # Random draws in a deck's own lines (not comments), and the kit's
    # Monte Carlo switches set on: such a deck needs `.option seed=N` or a
    # `setseed N` in its text.
    variable random_re {(?i)\m(agauss|gauss|aunif|unif)\s*\(|\mmc_(mm|pr)_switch\s*=\s*1\M}
    variable seed_re {(?i)^[ \t]*(\.options?[ \t].*\mseed[ \t]*=[ \t]*\d+|setseed[ \t]+\d+)}
    # This process's settings (see configure).
    variable config {rundir ""}
}

# configure ?-rundir DIR? -- this process's pool settings: -rundir is the
# run folder of calls that give none (the main job gives its own run
# folder, so that two runs on one build folder share only the cache; ""
# restores the default, <build>/run). Result: the previous settings, as
# options.
proc ::chargesheet::pool::configure {args} {
    variable config
    set a [::chargesheet::common::parse_key_args pool::configure $args {-rundir} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "pool::configure: unexpected arguments [dict get $a rest]"
    }
    set old [dict create -rundir [dict get $config rundir]]
    dict for {k v} [dict get $a opts] {
        dict set config [string range $k 1 end] [expr {$v eq "" ? "" : [file normalize $v]}]
    }
    return $old
}

# The rest of the package (pkgIndex.tcl sources it): workers.tcl (the
# shared workers and `together`), cache.tcl (cache entries), log.tcl
# (reading an ngspice log).

# settings -- the pool settings from spec/brief.tcl: {workers N threads_per_run N}.
proc ::chargesheet::pool::settings {} {
    variable memo
    if {![info exists memo(settings)]} {
        set memo(settings) [dict get [::chargesheet::common::spec] pool]
    }
    return $memo(settings)
}

# spiceinit -- the text of the .spiceinit written into every worker folder.
proc ::chargesheet::pool::spiceinit {} {
    set threads [dict get [settings] threads_per_run]
    return [join [list \
        "* written by chargesheet::pool: sky130 compatibility, $threads thread(s) per run" \
        "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=$threads" ""] \n]
}

# version -- the `ngspice -v` line naming the version (memoised).
proc ::chargesheet::pool::version {} {
    variable memo
    if {![info exists memo(version)]} {
        if {[catch {exec {*}[::chargesheet::common::child] ngspice -v 2>@1} out]} {
            return -code error "pool: `ngspice -v` failed: $out"
        }
        if {![regexp -line {^.*ngspice-\S+.*$} $out line]} {
            return -code error "pool: no version line in `ngspice -v` output: $out"
        }
        set memo(version) [string trim $line]
    }
    return $memo(version)
}

# last_run -- what the last run call did, for tests and reports:
#   dict workers N ran N (runs started) failed N hits N corrupt N max_running N
#        events {{start NAME wI PID} {end NAME wI EXIT} ...}
proc ::chargesheet::pool::last_run {} {
    variable last
    return $last
}

# run jobs ?-workers N? ?-cache DIR? ?-rundir DIR? -- run ngspice decks.
#   jobs: list of dicts {name NAME deck TEXT models {abs paths} outputs {files}
#         ?points {labels}?}
#     models: every file the deck includes (kit::load's models files, the
#       cell's netlist); every .include/.lib in the deck must be listed
#       (absolute). Files these include, nested, are added here, so that
#       editing any of them changes the cache key.
#     outputs: files the deck writes in its run folder (e.g. wave.dat).
#     points: a batched deck's point labels, in the order it runs them.
#   Defaults: workers from spec/brief.tcl, cache [common::build cache],
#   rundir the configured one (configure) or [common::build run].
# Result: dict NAME -> {measures {name value ...} sequence {name value ...}
#   hit 0|1 corrupt 0|1 key SHA deck_path PATH worker wI|"" files {out text ...}
#   ?points {{name value ...} ...}?}
#   measures: every `name = number` line ngspice printed (.meas, meas, print,
#   echo); a name printed twice keeps its last value in measures, while
#   sequence keeps every line in order (e.g. meas inside a .control loop);
#   points: a batched job's measures, one dict per point (point_value reads
#   one, naming the deck and point when it is missing).
# A deck's .control must end with `quit`, or `ngspice -b` runs the analysis
# again after it. Decks are not edited here.
# A non-zero exit, a failed .meas, an Error line, "timestep too small", a
# missing output, no measure at all or, in a batched deck, a point that did
# not run or failed is an error naming the job, the deck and the point, with
# the log lines that matter; the deck and log are kept in
# rundir/failed/NAME.sp and NAME.log.
proc ::chargesheet::pool::run {jobs args} {
    variable last
    variable counter
    set a [::chargesheet::common::parse_key_args pool::run $args {-workers -cache -rundir} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "pool::run: unexpected arguments [dict get $a rest]"
    }
    variable config
    set rundir [dict get $config rundir]
    if {$rundir eq ""} { set rundir [::chargesheet::common::build run] }
    set o [dict merge [dict create -workers [dict get [settings] workers] \
                           -cache [::chargesheet::common::build cache] \
                           -rundir $rundir] [dict get $a opts]]
    set workers [dict get $o -workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        return -code error "pool::run: -workers must be a positive integer, not \"$workers\""
    }
    set cache [file normalize [dict get $o -cache]]
    set rundir [file normalize [dict get $o -rundir]]

    set jobs [check_jobs $jobs]
    set spiceinit [spiceinit]
    set version [version]
    variable parser_version

    # Hash each model file once for the whole call.
    set models {}
    foreach job $jobs { lappend models {*}[dict get $job models] }
    set models [lsort -unique $models]
    set mhash [::chargesheet::common::sha256_files $models]
    foreach m $models {
        if {![dict exists $mhash $m]} {
            return -code error "pool: could not hash model file $m"
        }
    }

    # Cache keys, one sha256sum call for all jobs. Content-addressed: each
    # include path in the deck stands as its file's sha256 and the models
    # as their sums, so a deck that names the same files elsewhere (another
    # build folder, the committed sample) has the same key.
    set texts {}
    foreach job $jobs {
        set mlines [lsort -unique [lmap m [dict get $job models] { dict get $mhash $m }]]
        lappend texts [list spiceinit $spiceinit deck [key_deck [dict get $job deck] $mhash] \
                           models [join $mlines \n] \
                           outputs [lsort [dict get $job outputs]] version $version \
                           parser $parser_version]
    }
    file mkdir $rundir
    set keys [hash_texts $texts $rundir]
    variable asked
    foreach k $keys job $jobs { dict set asked $k [dict get $job name] }

    # Every job's deck is kept under rundir/decks, hit or not.
    set results [dict create]
    set queue {}
    set corrupt 0
    set entries [cache_load_all $cache $keys]
    foreach job $jobs key $keys entry $entries {
        set name [dict get $job name]
        set deck_path [file join $rundir decks [dict get $job file].sp]
        ::chargesheet::common::write_file $deck_path [dict get $job deck]
        set r [dict create hit 0 corrupt 0 key $key deck_path $deck_path worker {}]
        lassign $entry status payload
        if {$status eq "ok" && [lsort [dict keys [dict get $payload files]]]
                eq [lsort [dict get $job outputs]]} {
            dict set r hit 1
            resolved $key hit
            foreach k {measures sequence files} { dict set r $k [dict get $payload $k] }
            if {[dict exists $job points]} {
                dict set r points [lindex [split_points [dict get $payload sequence] \
                    [llength [dict get $job points]]] 0]
            }
        } else {
            if {$status eq "corrupt"} {
                dict set r corrupt 1
                incr corrupt
            }
            lappend queue [dict merge $job [dict create key $key deck_path $deck_path]]
        }
        dict set results $name $r
    }

    progress
    # Run the misses on the shared workers (see together).
    set token [incr counter]
    upvar #0 ::chargesheet::pool::run$token R
    # Worker folders belong to this process: two runs sharing a build folder
    # (two shells, a test beside the main job) must never share a folder.
    set workdir [file join $rundir p[pid]]
    array set R [list rundir $rundir workdir $workdir cache $cache spiceinit $spiceinit \
                     queue $queue workers $workers running 0 max_running 0 events {} \
                     done [expr {![llength $queue]}] stop 0 errors {} results {} \
                     waiter [info coroutine]]
    try {
        if {!$R(done)} {
            variable active
            lappend active $token
            dispatch
            if {$R(waiter) ne ""} {
                while {!$R(done)} { yield }
            } else {
                vwait ::chargesheet::pool::run${token}(done)
            }
        }
        dict for {name r} $R(results) {
            dict set results $name [dict merge [dict get $results $name] $r]
        }
        set started [llength [lsearch -all -index 0 $R(events) start]]
        set last [dict create workers $workers ran $started \
                      failed [expr {$started - [dict size $R(results)]}] \
                      hits [expr {[llength $jobs] - [llength $queue]}] \
                      corrupt $corrupt max_running $R(max_running) events $R(events)]
        if {[llength $R(errors)]} {
            set msg [join $R(errors) \n]
            set notrun [expr {[llength $queue] - [dict size $R(results)] - [llength $R(errors)]}]
            if {$notrun > 0} { append msg "\n($notrun job(s) not started after the failure)" }
            return -code error -errorcode {CHARGESHEET POOL FAILED} $msg
        }
    } finally {
        variable active
        if {![llength $R(errors)] && ![llength $active]} { file delete -force $R(workdir) }
        unset R
    }
    return $results
}

# key_deck deck mhash -- the deck as its cache key reads it: the path of
# every .include/.inc/.lib line replaced by the sha256 of the file
# (mhash: normalized path -> sum), so that no key holds a path.
proc ::chargesheet::pool::key_deck {deck mhash} {
    set out {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^([ \t]*\.(?:include|inc|lib)[ \t]+)(\S+)(.*)$} $line -> head p tail]} {
            set n [file normalize [string trim $p {"'}]]
            if {[dict exists $mhash $n]} { set line "${head}sha256:[dict get $mhash $n]$tail" }
        }
        lappend out $line
    }
    return [join $out \n]
}

# check_jobs jobs -- jobs with defaults filled in (models, outputs) and a
# file name (name made safe); errors name the job.
proc ::chargesheet::pool::check_jobs {jobs} {
    set out {}
    set names [dict create]
    set files [dict create]
    foreach job $jobs {
        if {[catch {dict size $job}] || ![dict exists $job name] || ![dict exists $job deck]} {
            return -code error "pool: a job is not a dict with name and deck: [string range $job 0 200]"
        }
        set name [dict get $job name]
        set job [dict merge {models {} outputs {}} $job]
        if {[dict exists $names $name]} {
            return -code error "pool: job $name given twice"
        }
        dict set names $name 1
        variable random_re
        variable seed_re
        set own [join [lsearch -all -inline -not -regexp [split [dict get $job deck] \n] {^\s*\*}] \n]
        if {[regexp $random_re $own what] && ![regexp -line $seed_re $own]} {
            return -code error "pool: job $name: the deck draws random numbers ([string trim $what { (}])\
                but carries no seed (.option seed=N or setseed N): the seed must be in the key"
        }
        regsub -all {[^A-Za-z0-9_.+=-]} $name _ file
        if {[dict exists $files $file]} {
            return -code error "pool: jobs [dict get $files $file] and $name map to the same file name $file"
        }
        dict set files $file $name
        dict set job file $file
        set models {}
        foreach m [dict get $job models] {
            if {[file pathtype $m] ne "absolute" || ![file isfile $m]} {
                return -code error "pool: job $name: model file $m not found (absolute paths only)"
            }
            lappend models [file normalize $m]
        }
        if {[catch {::chargesheet::common::include_closure $models} closure]} {
            return -code error "pool: job $name: $closure"
        }
        dict set job models $closure
        foreach f [dict get $job outputs] {
            if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.+-]*$} $f] || $f in {deck.sp deck.log}} {
                return -code error "pool: job $name: output \"$f\" must be a plain file name\
                    (not deck.sp or deck.log)"
            }
        }
        # Every file the deck includes must be in models, or the key misses edits.
        foreach {- kw p sect} [regexp -all -inline -line -nocase \
                {^[ \t]*\.(include|inc|lib)[ \t]+(\S+)(?:[ \t]+(\S+))?} [dict get $job deck]] {
            if {[string equal -nocase $kw lib] && $sect eq ""} continue
            set p [string trim $p {"'}]
            if {[file pathtype $p] ne "absolute"} {
                return -code error "pool: job $name: deck includes relative path $p\
                    (decks run in a worker folder: use absolute paths)"
            }
            if {[file normalize $p] ni $models} {
                return -code error "pool: job $name: deck includes $p, which is not in\
                    its models list (the cache key would not see it change)"
            }
        }
        lappend out $job
    }
    return $out
}

# judge token w status -- read worker w's log and outputs; cache a good
# result, or keep the deck and log under rundir/failed and record the error.
proc ::chargesheet::pool::judge {token w status} {
    upvar #0 ::chargesheet::pool::run$token R
    set job $R(w$w,job)
    set name [dict get $job name]
    set dir [file join $R(workdir) w$w]
    set log $R(w$w,log)
    ::chargesheet::common::write_file [file join $dir deck.log] $log

    set p [parse_log $log]
    set reasons {}
    if {$status ne "0"} { lappend reasons "exit $status" }
    # The log must be this deck's: ngspice echoes the title line (lower case).
    set title [string trim [lindex [split [dict get $job deck] \n] 0]]
    if {$title ne "" && [string first [string tolower $title] [string tolower $log]] < 0} {
        lappend reasons "log does not name the deck's title \"$title\""
    }
    lappend reasons {*}[dict get $p reasons]
    if {![dict size [dict get $p measures]]} { lappend reasons "no measures printed" }
    set points {}
    if {[dict exists $job points]} {
        set labels [dict get $job points]
        lassign [split_points [dict get $p sequence] [llength $labels]] points bad
        if {$bad ne ""} { lappend reasons $bad }
        # The point each problem line belongs to: the last marker above it.
        set lines [split $log \n]
        foreach i [dict get $p problems] {
            for {set k $i} {$k >= 0} {incr k -1} {
                if {[regexp {^\s*point\s*=\s*(\d+)\s*$} [lindex $lines $k] -> pt]} {
                    lappend reasons "at point $pt ([lindex $labels $pt])"
                    break
                }
            }
            break
        }
    }
    set files [dict create]
    foreach f [dict get $job outputs] {
        set path [file join $dir $f]
        if {![file isfile $path]} {
            lappend reasons "output $f not written"
            continue
        }
        set ch [open $path rb]
        dict set files $f [read $ch]
        close $ch
    }
    if {[llength $reasons]} {
        set failed [file join $R(rundir) failed]
        file mkdir $failed
        set fdeck [file join $failed [dict get $job file].sp]
        set flog [file join $failed [dict get $job file].log]
        file copy -force [file join $dir deck.sp] $fdeck
        file copy -force [file join $dir deck.log] $flog
        ::chargesheet::common::write_file [file join $failed .spiceinit] $R(spiceinit)
        lappend R(errors) "pool: job $name failed ([join $reasons {; }]):\
            deck $fdeck, log $flog (rerun: cd [file dirname $fdeck] &&\
            ngspice -b [file tail $fdeck])\n[excerpt $log [dict get $p problems]]"
        set R(stop) 1
        return
    }
    set r [dict create measures [dict get $p measures] sequence [dict get $p sequence] \
               files $files worker w$w]
    if {[dict exists $job points]} { dict set r points $points }
    cache_store $R(cache) [dict get $job key] [dict remove $r points]
    dict set R(results) $name $r
}
