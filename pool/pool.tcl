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
    # A log line that makes a run fail, whatever the exit status: pattern,
    # then the reason given. The first that matches a line counts.
    variable problem_patterns {
        {failed!}                   {a .meas failed}
        {(?i)timestep too small}    {timestep too small}
        {(?i)^\s*error\M}           {Error in the log}
        {(?i)simulation interrupted} {simulation interrupted}
        {(?i)no simulations run}    {no simulation run}
    }
    variable cache_magic chargesheet-pool-cache-1
    # The shared workers: calls with jobs queued or running (oldest first),
    # busy slots (slot -> call), and every job run (see stats).
    variable active {}
    variable slots [dict create]
    variable stats {}
    variable asked [dict create]
    # Part of every cache key: raise it whenever parse_log reads a log
    # differently, so that no entry parsed the old way is served.
    variable parser_version 2
    # Random draws in a deck's own lines (not comments), and the kit's
    # Monte Carlo switches set on: such a deck needs `.option seed=N` or a
    # `setseed N` in its text.
    variable random_re {(?i)\m(agauss|gauss|aunif|unif)\s*\(|\mmc_(mm|pr)_switch\s*=\s*1\M}
    variable seed_re {(?i)^[ \t]*(\.options?[ \t].*\mseed[ \t]*=[ \t]*\d+|setseed[ \t]+\d+)}
}

# settings -- the pool settings from spec/brief.tcl: {workers N threads_per_run N}.
proc ::chargesheet::pool::settings {} {
    variable memo
    if {![info exists memo(settings)]} {
        set spec [source [::chargesheet::common::root spec brief.tcl]]
        set memo(settings) [dict get $spec pool]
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
        if {[catch {exec ngspice -v 2>@1} out]} {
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
#   rundir [common::build run].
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
    set o [dict merge [dict create -workers [dict get [settings] workers] \
                           -cache [::chargesheet::common::build cache] \
                           -rundir [::chargesheet::common::build run]] [dict get $a opts]]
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

    # Cache keys, one sha256sum call for all jobs.
    set texts {}
    foreach job $jobs {
        set mlines {}
        foreach m [lsort -unique [dict get $job models]] {
            lappend mlines "[dict get $mhash $m]  $m"
        }
        lappend texts [list spiceinit $spiceinit deck [dict get $job deck] \
                           models [join $mlines \n] \
                           outputs [lsort [dict get $job outputs]] version $version \
                           parser $parser_version]
    }
    file mkdir $rundir
    set keys [hash_texts $texts $rundir]
    variable asked
    foreach k $keys { dict set asked $k 1 }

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

# together scripts -- run Tcl scripts (each a list: a command and its
# arguments) side by side, each as a coroutine, so that their pool::run
# calls share the workers: while one stage waits for its last jobs, the
# next stage's jobs keep the workers busy. Result: the scripts' results, in
# order. An error in one is raised after all have ended, naming it.
proc ::chargesheet::pool::together {scripts} {
    variable counter
    set id [incr counter]
    upvar #0 ::chargesheet::pool::together$id T
    # Called inside a coroutine (together nested in together), wait by
    # yielding, so that the outer scripts go on meanwhile.
    array set T [list left [llength $scripts] waiter [info coroutine]]
    set i 0
    foreach script $scripts {
        coroutine ::chargesheet::pool::co$id.$i apply {{id i script} {
            upvar #0 ::chargesheet::pool::together$id T
            set T(code,$i) [catch {uplevel #0 $script} T(result,$i) T(opts,$i)]
            if {[incr T(left) -1] == 0} {
                set T(done) 1
                if {[info exists T(waiting)]} { after 0 [list $T(waiter)] }
            }
        }} $id $i $script
        incr i
    }
    try {
        if {$T(left) > 0} {
            if {$T(waiter) ne ""} {
                set T(waiting) 1
                while {$T(left) > 0} { yield }
            } else {
                vwait ::chargesheet::pool::together${id}(done)
            }
        }
        set out {}
        for {set i 0} {$i < [llength $scripts]} {incr i} {
            if {$T(code,$i) == 1} {
                return -code error -errorcode [dict get $T(opts,$i) -errorcode] \
                    -errorinfo [dict get $T(opts,$i) -errorinfo] \
                    "[lindex $scripts $i 0]: $T(result,$i)"
            }
            lappend out $T(result,$i)
        }
        return $out
    } finally {
        unset T
    }
}

# stats ?-reset? -- what this process asked of the pool since the last
# reset, for reports and the benchmark: dict {jobs {{NAME SLOT START_MS
# END_MS} ...} decks N slots N}: jobs are the runs started (cache misses),
# decks the distinct decks asked for (hits too): the processes a cold run
# starts.
proc ::chargesheet::pool::stats {args} {
    variable stats
    variable asked
    if {$args eq "-reset"} {
        set stats {}
        set asked [dict create]
        return
    }
    if {![info exists asked]} { set asked [dict create] }
    return [dict create jobs $stats decks [dict size $asked] slots [dict get [settings] workers]]
}

# busy stats -- the busy fraction of a stats dict: the jobs' time over
# slots x the span from the first job's start to the last one's end; ""
# when no job ran.
proc ::chargesheet::pool::busy {stats} {
    set jobs [dict get $stats jobs]
    if {![llength $jobs]} { return "" }
    set sum 0
    set t0 [lindex $jobs 0 2]
    set t1 [lindex $jobs 0 3]
    foreach j $jobs {
        lassign $j - - s e
        incr sum [expr {$e - $s}]
        set t0 [expr {min($t0, $s)}]
        set t1 [expr {max($t1, $e)}]
    }
    return [expr {$t1 > $t0 ? double($sum) / ([dict get $stats slots] * ($t1 - $t0)) : 1.0}]
}

# dispatch -- start queued jobs on free workers: the oldest call in
# progress first, each call within its own -workers.
proc ::chargesheet::pool::dispatch {} {
    variable active
    variable slots
    while 1 {
        set started 0
        foreach token $active {
            upvar #0 ::chargesheet::pool::run$token R
            if {$R(stop) || ![llength $R(queue)] || $R(running) >= $R(workers)} continue
            set slot [free_slot]
            if {$slot < 0} return
            if {[catch {start $token $slot} err]} {
                lappend R(errors) "pool: starting a job on w$slot: $err"
                set R(stop) 1
                ended $token
                continue
            }
            set started 1
            break
        }
        if {!$started} return
    }
}

# free_slot -- a worker slot that runs nothing, or -1 when the pool runs
# as many jobs as the largest -workers of the calls in progress (the
# spec's workers at least).
proc ::chargesheet::pool::free_slot {} {
    variable slots
    variable active
    set cap [dict get [settings] workers]
    foreach t $active {
        upvar #0 ::chargesheet::pool::run$t T
        set cap [expr {max($cap, $T(workers))}]
    }
    if {[dict size $slots] >= $cap} { return -1 }
    for {set w 0} {$w < $cap} {incr w} {
        if {![dict exists $slots $w]} { return $w }
    }
    return -1
}

# ended token -- the call has no job running and none to start: wake it.
proc ::chargesheet::pool::ended {token} {
    upvar #0 ::chargesheet::pool::run$token R
    if {$R(running) > 0 || ($R(stop) == 0 && [llength $R(queue)])} return
    variable active
    set i [lsearch -exact $active $token]
    if {$i >= 0} { set active [lreplace $active $i $i] }
    set R(done) 1
    if {$R(waiter) ne ""} { after 0 [list $R(waiter)] }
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

# hash_texts texts dir -- sha256 of each text's UTF-8 bytes, in order, with
# one sha256sum call (temporary files under dir).
proc ::chargesheet::pool::hash_texts {texts dir} {
    if {![llength $texts]} { return {} }
    set tmp [file join $dir hash.[pid].[clock microseconds]]
    file mkdir $tmp
    try {
        set paths {}
        set i 0
        foreach t $texts {
            set p [file join $tmp [incr i]]
            set f [open $p wb]
            puts -nonewline $f [encoding convertto utf-8 $t]
            close $f
            lappend paths $p
        }
        set h [::chargesheet::common::sha256_files $paths]
        return [lmap p $paths { dict get $h $p }]
    } finally {
        file delete -force $tmp
    }
}

# cache_path cache key -- the entry file of a key.
proc ::chargesheet::pool::cache_path {cache key} {
    return [file join $cache [string range $key 0 1] $key.tcl]
}

# cache_load_all cache keys -- one {status payload} per key, status ok,
# missing or corrupt. A corrupt entry (bad header, bad checksum, payload not
# a result for this key) is deleted here.
proc ::chargesheet::pool::cache_load_all {cache keys} {
    variable cache_magic
    set out {}
    set check {}
    set payloads {}
    foreach key $keys {
        set path [cache_path $cache $key]
        if {![file exists $path]} {
            lappend out [list missing {}]
            continue
        }
        set f [open $path r]
        fconfigure $f -encoding utf-8 -translation lf
        set text [read $f]
        close $f
        set nl [string first \n $text]
        set head [string range $text 0 [expr {$nl < 0 ? "end" : $nl - 1}]]
        if {$nl < 0 || [llength $head] != 2 || [lindex $head 0] ne $cache_magic} {
            file delete $path
            lappend out [list corrupt {}]
            continue
        }
        lappend check [llength $out] [lindex $head 1] $path $key
        lappend payloads [string range $text $nl+1 end]
        lappend out [list pending {}]
    }
    set hashes [hash_texts $payloads $cache]
    foreach {i sum path key} $check payload $payloads h $hashes {
        if {$h eq $sum && [valid_payload $payload $key]} {
            lset out $i [list ok $payload]
        } else {
            file delete $path
            lset out $i [list corrupt {}]
        }
    }
    return $out
}

# valid_payload payload key -- 1 if payload is a result dict for key.
proc ::chargesheet::pool::valid_payload {payload key} {
    if {[catch {dict size $payload}]} { return 0 }
    foreach k {key measures sequence files} {
        if {![dict exists $payload $k]} { return 0 }
    }
    if {[dict get $payload key] ne $key} { return 0 }
    if {[catch {dict size [dict get $payload measures]}]
            || [catch {dict size [dict get $payload files]}]} { return 0 }
    dict for {n v} [dict get $payload measures] {
        if {![string is double -strict $v]} { return 0 }
    }
    return 1
}

# cache_store cache key result -- write the entry atomically (temp + rename).
proc ::chargesheet::pool::cache_store {cache key result} {
    variable cache_magic
    set payload [dict create key $key measures [dict get $result measures] \
                     sequence [dict get $result sequence] files [dict get $result files]]
    set sum [lindex [hash_texts [list $payload] $cache] 0]
    set path [cache_path $cache $key]
    file mkdir [file dirname $path]
    set tmp $path.[pid].tmp
    set f [open $tmp w]
    fconfigure $f -encoding utf-8 -translation lf
    puts -nonewline $f "$cache_magic $sum\n$payload"
    close $f
    file rename -force $tmp $path
}

# start token w -- start the call's next queued job on worker slot w.
proc ::chargesheet::pool::start {token w} {
    upvar #0 ::chargesheet::pool::run$token R
    variable slots
    set R(queue) [lassign $R(queue) job]
    set dir [file join $R(workdir) w$w]
    if {![file exists [file join $dir .spiceinit]]} {
        ::chargesheet::common::write_file [file join $dir .spiceinit] $R(spiceinit)
    }
    foreach f [list deck.log {*}[dict get $job outputs]] {
        file delete [file join $dir $f]
    }
    ::chargesheet::common::write_file [file join $dir deck.sp] [dict get $job deck]
    set R(w$w,job) $job
    set R(w$w,log) ""
    if {[catch {open |[list env -C $dir ngspice -b deck.sp < /dev/null 2>@1] r} chan]} {
        return -code error "job [dict get $job name]: could not start ngspice: $chan"
    }
    fconfigure $chan -blocking 0 -translation auto -encoding iso8859-1
    set R(w$w,chan) $chan
    set R(w$w,t0) [clock milliseconds]
    dict set slots $w $token
    incr R(running)
    set R(max_running) [expr {max($R(max_running), $R(running))}]
    lappend R(events) [list start [dict get $job name] w$w [pid $chan]]
    fileevent $chan readable [list ::chargesheet::pool::readable $token $w]
}

# readable token w -- collect worker w's output; on end of file, reap it.
proc ::chargesheet::pool::readable {token w} {
    upvar #0 ::chargesheet::pool::run$token R
    set chan $R(w$w,chan)
    append R(w$w,log) [read $chan]
    if {![eof $chan]} return
    fileevent $chan readable {}
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} err opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set status [lindex $ec 2] }
            CHILDKILLED { set status "killed by [lindex $ec 2]" }
            default { set status $err }
        }
    }
    finish $token $w $status
}

# finish token w status -- worker w's job has ended: judge it, free the
# slot, start what waits and wake the call when it has ended. An error in
# here is recorded, never lost in the event loop (which would leave run
# waiting forever).
proc ::chargesheet::pool::finish {token w status} {
    upvar #0 ::chargesheet::pool::run$token R
    variable slots
    variable stats
    set job $R(w$w,job)
    incr R(running) -1
    dict unset slots $w
    lappend stats [list [dict get $job name] $w $R(w$w,t0) [clock milliseconds]]
    lappend R(events) [list end [dict get $job name] w$w $status]
    if {[catch {judge $token $w $status} err]} {
        lappend R(errors) "pool: job [dict get $job name]: $err"
        set R(stop) 1
    }
    ended $token
    dispatch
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

# split_points sequence n -- a batched run's measures, one dict per point:
# {points problem}; problem is "" when the markers `point = 0` .. n-1 came
# in order, each followed by at least one measure, else why not.
proc ::chargesheet::pool::split_points {sequence n} {
    set points {}
    set cur -1
    set problem ""
    foreach {k v} $sequence {
        if {$k eq "point"} {
            if {$v != [llength $points] && $problem eq ""} {
                set problem "point markers out of order (point $v after [llength $points] points)"
            }
            lappend points [dict create]
            continue
        }
        if {![llength $points]} continue
        lset points end [dict replace [lindex $points end] $k $v]
    }
    if {$problem eq "" && [llength $points] != $n} {
        set problem "[llength $points] of $n points ran"
    }
    if {$problem eq ""} {
        set k [lsearch -exact $points {}]
        if {$k >= 0} { set problem "point $k printed no measure" }
    }
    return [list $points $problem]
}

# point_value result k name -- measure `name` of point k of a batched
# job's result, or an error naming the deck and the point.
proc ::chargesheet::pool::point_value {result k name} {
    set pts [dict get $result points]
    if {$k >= [llength $pts] || ![dict exists [lindex $pts $k] $name]} {
        return -code error "pool: deck [dict get $result deck_path]: point $k has no measure $name"
    }
    return [dict get [lindex $pts $k] $name]
}

# parse_log log -- dict measures {name value} sequence {name value ...}
# problems {line numbers (0-based) that make the run fail} reasons {why}.
# A measure is a whole line `name = number`, optionally followed by
# `key= number` pairs (targ= trig= from= to=), as .meas, meas, print and
# echo print it; a non-finite value is a problem.
proc ::chargesheet::pool::parse_log {log} {
    variable problem_patterns
    set num {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set measures [dict create]
    set sequence {}
    set problems {}
    set reasons {}
    set i -1
    foreach line [split $log \n] {
        incr i
        foreach {re why} $problem_patterns {
            if {[regexp $re $line]} {
                lappend problems $i
                if {$why ni $reasons} { lappend reasons $why }
                break
            }
        }
        if {[regexp {^\s*([A-Za-z_][^\s=]*)\s*=\s*(\S+)((?:\s+\w+\s*=\s*\S+)*)\s*$} \
                 $line -> n v rest]} {
            if {[regexp -nocase {^[-+]?(nan|inf)} $v]} {
                if {[lindex $problems end] != $i} { lappend problems $i }
                if {"non-finite measure" ni $reasons} { lappend reasons "non-finite measure" }
                continue
            }
            if {![regexp "^$num\$" $v]} continue
            set ok 1
            foreach {- x} [regexp -all -inline {\w+\s*=\s*(\S+)} $rest] {
                if {![regexp "^$num\$" $x]} { set ok 0 }
            }
            if {!$ok} continue
            dict set measures $n $v
            lappend sequence $n $v
        }
    }
    # Reasons in the order of problem_patterns, the most telling first.
    set order [concat [dict values $problem_patterns] {{non-finite measure}}]
    set reasons [lmap r $order { if {$r in $reasons} { set r } else continue }]
    return [dict create measures $measures sequence $sequence problems $problems \
                reasons $reasons]
}

# excerpt log problems -- the log lines that matter: each problem line with
# the line after it, or the last 15 lines when there is none.
proc ::chargesheet::pool::excerpt {log problems} {
    set lines [split [string trimright $log \n] \n]
    if {![llength $problems]} {
        return [join [lmap l [lrange $lines end-14 end] { string cat "    | " $l }] \n]
    }
    set keep {}
    foreach i [lrange $problems 0 9] {
        foreach j [list $i [expr {$i + 1}]] {
            if {$j < [llength $lines] && $j ni $keep} { lappend keep $j }
        }
    }
    set out {}
    foreach j [lsort -integer $keep] { lappend out "    | [lindex $lines $j]" }
    if {[llength $problems] > 10} { lappend out "    | ... ([llength $problems] problem lines)" }
    return [join $out \n]
}
