# workers.tcl -- the pool's shared workers (part of chargesheet::pool,
# sourced by pool.tcl): calls in progress queue their jobs, free worker slots
# take the oldest call's next job, and `together` runs several callers side
# by side as coroutines, so that one stage's last jobs and the next stage's
# first share the workers.

namespace eval ::chargesheet::pool {
    # Calls with jobs queued or running (oldest first), busy slots (slot ->
    # call), every job run and every deck asked for (see stats).
    variable active {}
    variable slots [dict create]
    variable stats {}
    variable asked [dict create]
    # Keys asked for since the last reset that are resolved: key -> hit
    # (from the cache) or ran (a run ended); and how many were hits.
    variable resolved [dict create]
    variable nhits 0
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
# END_MS} ...} decks N names {NAME ...} slots N}: jobs are the runs started
# (cache misses), decks the distinct decks asked for (hits too): the
# processes a cold run starts; names their names.
proc ::chargesheet::pool::stats {args} {
    variable stats
    variable asked
    variable resolved
    variable nhits
    if {$args eq "-reset"} {
        set stats {}
        set asked [dict create]
        set resolved [dict create]
        set nhits 0
        return
    }
    if {![info exists asked]} { set asked [dict create] }
    return [dict create jobs $stats decks [dict size $asked] names [lsort [dict values $asked]] \
        slots [dict get [settings] workers]]
}

# resolved key how -- a deck asked for is resolved (hit or ran), for the
# progress count.
proc ::chargesheet::pool::resolved {key how} {
    variable resolved
    variable nhits
    if {[dict exists $resolved $key]} return
    dict set resolved $key $how
    if {$how eq "hit"} { incr nhits }
}

# progress -- the decks count on the main job's progress line
# (common::decks_progress): asked, from the cache, run, running now.
proc ::chargesheet::pool::progress {} {
    variable asked
    variable resolved
    variable nhits
    variable slots
    if {![info exists asked]} { set asked [dict create] }
    ::chargesheet::common::decks_progress [dict size $asked] $nhits \
        [expr {[dict size $resolved] - $nhits}] [dict size $slots]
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
    if {[catch {open |[list {*}[::chargesheet::common::child] env -C $dir ngspice -b deck.sp \
            < /dev/null 2>@1] r} chan]} {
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
    resolved [dict get $job key] ran
    ended $token
    dispatch
    progress
}
