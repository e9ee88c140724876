# runs.tcl -- run folders (part of chargesheet::flow, sourced by
# pkgIndex.tcl). Every main job works in a folder of its own under
# <build>/runs, so that two runs on one build folder (two shells, the tests
# beside the main job) share only the caches, which are written atomically,
# and the corner's installed results (install.tcl), updated under a lock.
#
# A run folder is named <corner>-<stamp>-<pid>. It holds `owner` (the pid and
# the process's start time from /proc, which tells a live owner from a
# recycled pid) and, once the run has ended in any way but a kill, `ended`.
# Tcl cannot trap SIGINT or SIGTERM: a killed run leaves its folder with no
# `ended` (its tools die with it, see common::child), and the next run
# deletes it. Of the ended runs the newest keep_ended per corner are kept,
# for their decks, logs and failed decks.

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::flow {
    # Ended run folders kept per corner (a count).
    variable keep_ended 3
    # Tries at the install lock, 100 ms apart (a count of tries).
    variable lock_tries 3000
}

# proc_start pid -- the start time of process pid (clock ticks since boot,
# field 22 of /proc/PID/stat), or "" when there is no such process.
proc ::chargesheet::flow::proc_start {pid} {
    if {![string is integer -strict $pid]
            || [catch {::chargesheet::common::read_file /proc/$pid/stat} stat]} {
        return ""
    }
    # The command name (field 2) may hold spaces: count from its ")".
    set rest [string range $stat [string last ")" $stat]+2 end]
    return [lindex $rest 19]
}

# owner_text -- this process as an owner: dict {pid P start T}.
proc ::chargesheet::flow::owner_text {} {
    return [list pid [pid] start [proc_start [pid]]]
}

# alive owner -- 1 if the process an owner dict names still runs (same pid,
# same start time), else 0.
proc ::chargesheet::flow::alive {owner} {
    if {[catch {dict get $owner pid} p] || [catch {dict get $owner start} t]} { return 0 }
    set now [proc_start $p]
    return [expr {$now ne "" && $now eq $t}]
}

# runs_dir -- <build>/runs.
proc ::chargesheet::flow::runs_dir {} {
    return [::chargesheet::common::build runs]
}

# run_open corner -- clean the runs folder (clean_runs), then make this
# run's folder. Result: dict {id ID dir PATH corner C cleaned {ID ...}}.
proc ::chargesheet::flow::run_open {corner} {
    set cleaned [clean_runs]
    set stamp [clock format [clock seconds] -format %Y%m%dT%H%M%S]
    set id $corner-$stamp-[pid]
    set dir [file join [runs_dir] $id]
    file delete -force $dir
    file mkdir $dir
    ::chargesheet::common::write_file [file join $dir owner] [owner_text]
    return [dict create id $id dir $dir corner $corner cleaned $cleaned]
}

# run_close run status -- mark the run ended (status ok or error).
proc ::chargesheet::flow::run_close {run status} {
    ::chargesheet::common::write_file [file join [dict get $run dir] ended] \
        [list status $status at [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S]]
}

# in_run run cmd -- the command prefix cmd called with the run's folder as
# the pool's run folder (pool::configure -rundir), the run marked ended ok
# or error after it (run_close), the pool's setting restored. Result: the
# command's; its error passes through.
proc ::chargesheet::flow::in_run {run cmd} {
    set before [::chargesheet::pool::configure -rundir [dict get $run dir]]
    try {
        set result [{*}$cmd]
    } on error {msg opts} {
        run_close $run error
        return -options $opts $msg
    } finally {
        ::chargesheet::pool::configure {*}$before
    }
    run_close $run ok
    return $result
}

# clean_runs -- delete the folders of killed runs (no `ended`, owner not
# running) and the ended runs beyond the newest keep_ended of each corner.
# Folders of live runs are never touched. Result: the ids deleted.
proc ::chargesheet::flow::clean_runs {} {
    variable keep_ended
    set gone {}
    set ended [dict create]
    foreach dir [lsort [glob -nocomplain -type d -directory [runs_dir] *]] {
        set id [file tail $dir]
        if {![regexp {^(.+)-(\d{8}T\d{6})-(\d+)$} $id -> corner stamp pid]} continue
        if {[file exists [file join $dir ended]]} {
            dict lappend ended $corner $dir
            continue
        }
        set of [file join $dir owner]
        set owner [expr {[file exists $of] && ![catch {::chargesheet::common::read_file $of} t] ? $t : ""}]
        # A folder made a moment ago may not hold its owner yet: its pid runs.
        if {$owner eq "" ? [proc_start $pid] ne "" : [alive $owner]} continue
        file delete -force $dir
        lappend gone $id
    }
    dict for {corner dirs} $ended {
        foreach dir [lrange [lsort -command ::chargesheet::flow::by_stamp $dirs] 0 end-$keep_ended] {
            file delete -force $dir
            lappend gone [file tail $dir]
        }
    }
    return $gone
}

# by_stamp a b -- order run folders by their stamp, then pid.
proc ::chargesheet::flow::by_stamp {a b} {
    regexp -- {-(\d{8}T\d{6})-(\d+)$} $a -> sa pa
    regexp -- {-(\d{8}T\d{6})-(\d+)$} $b -> sb pb
    set c [string compare $sa $sb]
    return [expr {$c != 0 ? $c : $pa - $pb}]
}

# with_lock path script -- evaluate script in the caller while holding the
# lock file path (created exclusively, holding its owner). A lock whose
# owner no longer runs is broken; a live one is waited for, lock_tries times
# 100 ms, then an error naming its owner. Result: the script's.
proc ::chargesheet::flow::with_lock {path script} {
    variable lock_tries
    file mkdir [file dirname $path]
    set empty 0
    for {set i 0} {$i < $lock_tries} {incr i} {
        if {![catch {open $path {WRONLY CREAT EXCL}} ch]} {
            puts -nonewline $ch [owner_text]
            close $ch
            break
        }
        set owner [expr {[catch {::chargesheet::common::read_file $path} t] ? "" : $t}]
        # No owner written after 20 tries: its maker died between the two.
        if {($owner ne "" && ![alive $owner]) || ($owner eq "" && [incr empty] > 20)} {
            file delete $path
            set empty 0
            continue
        }
        after 100
    }
    if {$i == $lock_tries} {
        return -code error "flow: lock $path still held after $lock_tries tries (owner: $owner)"
    }
    try {
        return [uplevel 1 $script]
    } finally {
        file delete $path
    }
}
