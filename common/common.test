package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The shared helpers: progress lines (a file stands for stderr redirected
# to a log) and the child prefix that ties a tool's life to this process.

package require chargesheet::common

namespace eval ::common_test {
    variable tmp [::chargesheet::common::build tmp common_test-[pid]]
    file delete -force $tmp
    file mkdir $tmp
}

namespace eval ::common_test {

test common-progress-1 {off by default: nothing is written} -body {
    ::chargesheet::common::say "stage"
    ::chargesheet::common::decks_progress 10 0 10 0
} -result {}

test common-progress-2 {into a file (not a terminal): a stage line, then a decks line every 25 decks done and when all asked have ended, plain text} -body {
    set f [file join $tmp progress.log]
    set ch [open $f w]
    ::chargesheet::common::progress_to $ch
    ::chargesheet::common::say "sign-off x passed"
    for {set d 1} {$d <= 60} {incr d} {
        ::chargesheet::common::decks_progress 60 10 [expr {$d - 10 < 0 ? 0 : $d - 10}] [expr {$d < 60 ? 2 : 0}]
    }
    ::chargesheet::common::progress_to ""
    close $ch
    set t [::chargesheet::common::read_file $f]
    list [split [string trimright $t \n] \n] [regexp {[\r\x1b]} $t]
} -result {{{chargesheet: sign-off x passed} {chargesheet: decks 25/60 so far (10 from the cache), 2 running} {chargesheet: decks 50/60 so far (10 from the cache), 2 running} {chargesheet: decks 60/60 so far (10 from the cache), 0 running}} 0}

test common-progress-3 {the stage set by progress_stage ends every decks line; progress_to starts with none} -body {
    set f [file join $tmp progress3.log]
    set ch [open $f w]
    ::chargesheet::common::progress_to $ch
    ::chargesheet::common::progress_stage "stage 2 of 5: each cell's function at DC"
    ::chargesheet::common::decks_progress 3 2 1 0
    ::chargesheet::common::progress_to $ch
    ::chargesheet::common::decks_progress 4 2 2 0
    ::chargesheet::common::progress_to ""
    close $ch
    split [string trimright [::chargesheet::common::read_file $f] \n] \n
} -result {{chargesheet: decks 3/3 so far (2 from the cache), 0 running; stage 2 of 5: each cell's function at DC} {chargesheet: decks 4/4 so far (2 from the cache), 0 running}}

test common-spec-1 {the spec (spec/brief.tcl) is read once per process: every later call returns the dict held, the file is not read again} -body {
    set first [::chargesheet::common::spec]
    # Tamper with the copy held: a second read of the file would undo it.
    set saved $::chargesheet::common::spec
    set ::chargesheet::common::spec [dict replace $saved widen_max held]
    set again [dict get [::chargesheet::common::spec] widen_max]
    set ::chargesheet::common::spec $saved
    list [expr {$first eq [source [::chargesheet::common::root spec brief.tcl]]}] $again \
        [dict keys [dict get [::chargesheet::common::spec] corners]]
} -result {1 held {tt ss ff}}

test common-child-1 {tools start under setpriv with a parent-death signal: the child's status shows it} -body {
    # /proc/self/status of the child itself has no PdeathSig line; ask
    # setpriv's own report of the setting instead.
    set prefix [::chargesheet::common::child]
    list [lrange $prefix 0 1] [string trim [exec {*}$prefix setpriv --dump | grep -i "parent death"]]
} -result {{setpriv --pdeathsig} {Parent death signal: KILL}}

}

file delete -force $::common_test::tmp
cleanupTests
