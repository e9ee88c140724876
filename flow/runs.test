package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Run folders (flow/runs.tcl), no tool runs: owners alive or not, which
# folders the next run cleans, the install lock. Folders written for this test in a
# build folder of this test's own.

package require chargesheet::flow

namespace eval ::runs_unit {
    variable build [::chargesheet::common::build tmp runs_unit-[pid]]
    file delete -force $build
    set ::env(CHARGESHEET_BUILD) $build
    # No process has this pid: pids stay below pid_max.
    variable dead [string trim [::chargesheet::common::read_file /proc/sys/kernel/pid_max]]
}

# fake id ?owner? ?ended? -- a run folder written for this test.
proc ::runs_unit::fake {id {owner ""} {ended 0}} {
    set dir [file join [::chargesheet::flow::runs_dir] $id]
    file mkdir $dir
    if {$owner ne ""} { ::chargesheet::common::write_file [file join $dir owner] $owner }
    if {$ended} { ::chargesheet::common::write_file [file join $dir ended] {status ok} }
    return $dir
}

namespace eval ::runs_unit {

test runs-owner-1 {this process is alive; the same pid with another start time (a recycled pid) is not; no such pid is not} -body {
    set me [::chargesheet::flow::owner_text]
    list [::chargesheet::flow::alive $me] [::chargesheet::flow::alive [dict replace $me start 0]] \
        [::chargesheet::flow::alive [list pid $dead start 1]] [::chargesheet::flow::proc_start $dead] \
        [::chargesheet::flow::alive {}]
} -result {1 0 0 {} 0}

test runs-clean-1 {clean_runs deletes killed runs (owner gone or recycled, or no owner and no process), keeps live ones and the newest 3 ended per corner} -body {
    set me [::chargesheet::flow::owner_text]
    fake tt-20261201T000000-$dead [list pid $dead start 1]
    fake tt-20261201T000001-[pid] [dict replace $me start 0]
    fake tt-20261201T000002-$dead
    fake tt-20261201T000003-[pid] $me
    fake tt-20261201T000004-[pid]
    foreach s {10 11 12 13 14} { fake tt-20261201T0000$s-$dead [list pid $dead start 1] 1 }
    fake ss-20261201T000010-$dead [list pid $dead start 1] 1
    fake not-a-run
    set gone [lsort [::chargesheet::flow::clean_runs]]
    list $gone [lsort [glob -tails -directory [::chargesheet::flow::runs_dir] *]]
} -result [list [lsort [list tt-20261201T000000-$::runs_unit::dead tt-20261201T000001-[pid] \
    tt-20261201T000002-$::runs_unit::dead tt-20261201T000010-$::runs_unit::dead \
    tt-20261201T000011-$::runs_unit::dead]] \
    [lsort [list not-a-run ss-20261201T000010-$::runs_unit::dead tt-20261201T000003-[pid] \
    tt-20261201T000004-[pid] tt-20261201T000012-$::runs_unit::dead \
    tt-20261201T000013-$::runs_unit::dead tt-20261201T000014-$::runs_unit::dead]]]

test runs-open-1 {run_open makes a folder named by corner, stamp and pid, holding its owner; run_close marks it ended} -body {
    set r [::chargesheet::flow::run_open tt]
    ::chargesheet::flow::run_close $r ok
    list [regexp "^tt-\\d{8}T\\d{6}-[pid]\$" [dict get $r id]] \
        [::chargesheet::flow::alive [::chargesheet::common::read_file [file join [dict get $r dir] owner]]] \
        [dict get [::chargesheet::common::read_file [file join [dict get $r dir] ended]] status]
} -result {1 1 ok}

test runs-lock-1 {with_lock runs the script holding the lock and removes it; a lock whose owner is gone is broken} -body {
    set lock [file join $build locks a.lock]
    file mkdir [file dirname $lock]
    ::chargesheet::common::write_file $lock [list pid $dead start 1]
    set got [::chargesheet::flow::with_lock $lock {
        list held [::chargesheet::flow::alive [::chargesheet::common::read_file $lock]]
    }]
    list $got [file exists $lock]
} -result {{held 1} 0}

test runs-lock-2 {a live lock is waited for a count of tries, then an error naming its owner; an error in the script frees the lock} -body {
    set lock [file join $build locks b.lock]
    ::chargesheet::common::write_file $lock [::chargesheet::flow::owner_text]
    set saved $::chargesheet::flow::lock_tries
    set ::chargesheet::flow::lock_tries 3
    set rc [catch {::chargesheet::flow::with_lock $lock { set x 1 }} msg]
    set ::chargesheet::flow::lock_tries $saved
    file delete $lock
    set rc2 [catch {::chargesheet::flow::with_lock $lock { error boom }} msg2]
    list $rc [string match "*still held after 3 tries (owner: pid [pid] *" $msg] $rc2 $msg2 [file exists $lock]
} -result {1 1 1 boom 0}

}

file delete -force $::runs_unit::build
cleanupTests
