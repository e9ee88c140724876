# Run safety and the command line, as a user meets them: bin/chargesheet
# started as a process on a build folder of this test's own. User errors
# exit 2 with one line; a killed run leaves no tool running and its folder
# is cleaned by the next run; two runs started 0.3 s apart on one build
# folder both pass; planted sign-off faults stop their cell before
# extraction and mark the models; -cells X keeps the other cells.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

namespace eval ::runs_test {
    variable root [::chargesheet::common::root]
    variable bin [file join $root bin chargesheet]
    variable build [::chargesheet::common::build tmp runs_test-[pid]]
    variable cases [file join $root tests cases cells]
    file delete -force $build
    file mkdir $build
}

# cs ?-env {VAR VALUE ...}? arg ... -- bin/chargesheet on this test's build
# folder: dict {rc N out STDOUT err STDERR}.
proc ::runs_test::cs {args} {
    variable bin
    variable build
    set env [list CHARGESHEET_BUILD=$build]
    if {[lindex $args 0] eq "-env"} {
        lappend env {*}[lindex $args 1]
        set args [lrange $args 2 end]
    }
    set errf [file join $build cs.[clock microseconds].err]
    set rc 0
    if {[catch {exec env {*}$env [info nameofexecutable] $bin {*}$args 2> $errf} out opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set err [::chargesheet::common::read_file $errf]
    file delete $errf
    return [dict create rc $rc out $out err [string trimright $err \n]]
}

# children pid -- the processes whose parent is pid: dict PID -> command.
proc ::runs_test::children {pid} {
    set out [dict create]
    foreach f [glob -nocomplain /proc/\[0-9\]*/stat] {
        if {[catch {::chargesheet::common::read_file $f} s]} continue
        set i [string last ")" $s]
        set comm [string range $s [string first "(" $s]+1 $i-1]
        set rest [string range $s $i+2 end]
        if {[lindex $rest 1] == $pid} { dict set out [file tail [file dirname $f]] $comm }
    }
    return $out
}

# running pid -- 1 while pid is a process that is not a zombie.
proc ::runs_test::running {pid} {
    if {[catch {::chargesheet::common::read_file /proc/$pid/stat} s]} { return 0 }
    return [expr {[lindex [string range $s [string last ")" $s]+2 end] 0] ne "Z"}]
}

# wait_for script tries -- evaluate script every 50 ms until it is true,
# at most `tries` times (a count). Result: 1 if it came true.
proc ::runs_test::wait_for {script tries} {
    for {set i 0} {$i < $tries} {incr i} {
        if {[uplevel 1 [list expr $script]]} { return 1 }
        after 50
    }
    return 0
}

namespace eval ::runs_test {

# --- user errors: exit 2, one line, no stack ----------------------------

test runs-usage-1 {each user error exits 2 with one line on stderr naming what is wrong, and no stack} -body {
    set empty [file join $build nokit_root]
    file mkdir [file join $empty nokit]
    set out {}
    foreach {what envs argv pattern} [list \
            positional {} {run cs_x_1} "*unexpected argument cs_x_1*-cells*" \
            unknown-cell {} {run -cells cs_x_1} "*unknown cell \"cs_x_1\": * (known: cs_aoi22_1, *)" \
            malformed-cell [list CHARGESHEET_CELL_PATH=$cases] {run -cells cs_bad_nofunc} "*cell cs_bad_nofunc pin Y: output with no function*" \
            unknown-corner {} {run -corner xx} "chargesheet run: unknown corner xx (known: tt (tt_025C_1v80), ss (ss_100C_1v60), ff (ff_n40C_1v95))" \
            unknown-corner-all {} {run -all -corner xx} "chargesheet run: unknown corner xx (known: *)" \
            unknown-corner-report {} {report -corner xx} "chargesheet report: unknown corner xx (known: *)" \
            no-kit [list PDK_ROOT=$empty] {run -cells cs_inv_1} "*kit sky130A: not found under*" \
            unknown-option {} {run -frob 1} "*unknown option -frob*" \
            missing-value {} {run -cells} "*-cells needs a value*" \
            unknown-subcommand {} {frob} "*unknown subcommand \"frob\"*" \
            no-result {} {report} "*no result at corner tt*" \
            no-result-label {} {report -corner ss_100C_1v60} "*no result at corner ss in */flow/ss *-corner ss*"] {
        set r [cs -env $envs {*}$argv]
        set err [dict get $r err]
        lappend out [list $what [dict get $r rc] [llength [split $err \n]] [string match $pattern $err] \
            [string match "*while executing*" $err]]
    }
    set out
} -result {{positional 2 1 1 0} {unknown-cell 2 1 1 0} {malformed-cell 2 1 1 0} {unknown-corner 2 1 1 0} {unknown-corner-all 2 1 1 0} {unknown-corner-report 2 1 1 0} {no-kit 2 1 1 0} {unknown-option 2 1 1 0} {missing-value 2 1 1 0} {unknown-subcommand 2 1 1 0} {no-result 2 1 1 0} {no-result-label 2 1 1 0}}

test runs-usage-2 {-debug shows the stack of the same error} -body {
    set r [cs run -cells cs_x_1 -debug]
    list [dict get $r rc] [string match "*while executing*" [dict get $r err]]
} -result {2 1}

test runs-usage-3 {--help lists the subcommands and their options with defaults, and the exit statuses} -body {
    set r [cs --help]
    set t [dict get $r out]
    list [dict get $r rc] [regexp -line {^  run } $t] [regexp -line {^  report } $t] [regexp -line {^  leftout } $t] \
        [regexp -line {^\s+-cells CELLS .*\(default: cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1 cs_mux2_1 cs_mux2g_1 cs_einvp_1\)} $t] \
        [regexp -line {^\s+-corner CORNER .*\(default: tt\)} $t] [regexp -line {^\s+-publish } $t] \
        [regexp {1 a gate failed,\s+2 a usage or input error} $t]
} -result {0 1 1 1 1 1 1 1}

test runs-usage-leftout {leftout with no result at any corner is an input error (exit 2), one line naming what to run; an unknown option a usage error} -body {
    set r [cs leftout]
    set u [cs leftout -nokit]
    list [dict get $r rc] [string match "*no corner has a result (run `tclsh bin/chargesheet run -all` first)*" [dict get $r err]] \
        [dict get $u rc]
} -result {2 1 2}

# --- two runs on one build folder ----------------------------------------

test runs-two-1 {two cold runs started 0.3 s apart on one build folder (sign-off, decks and install overlapping) both pass} -body {
    set chans {}
    foreach i {1 2} {
        set errfile($i) [file join $build two$i.err]
        lappend chans [open |[list env CHARGESHEET_BUILD=$build [info nameofexecutable] $bin run \
            -cells cs_inv_1 2> $errfile($i)] r]
        if {$i == 1} { after 300 }
    }
    set out {}
    foreach ch $chans i {1 2} {
        set text [read $ch]
        set rc [expr {[catch {close $ch} m o] ? [lindex [dict get $o -errorcode] 2] : 0}]
        set e [::chargesheet::common::read_file $errfile($i)]
        # A run that stopped shows why in the log (its stderr is gone after).
        if {$rc != 0} {
            puts "runs-two-1: run $i exited $rc; its stderr ends:\n[join [lrange [split [string trimright $e \n] \n] end-15 end] \n]"
        }
        lappend out [list $rc [regexp -line {^\d+ gates, \d+ failed} $text]]
        variable progress$i $e
    }
    set out
} -result {{0 1} {0 1}}

test runs-two-2 {progress: one line per stage and the decks count with cache hits, on stderr, plain text (no carriage return or escape when not a terminal)} -body {
    lmap i {1 2} {
        set e [set progress$i]
        list [regexp -line {^chargesheet: run tt-\d{8}T\d{6}-\d+: cs_inv_1 at tt, pins driven with input waveform \w+$} $e] \
            [regexp -line {^chargesheet: sign-off cs_inv_1 passed} $e] \
            [regexp -line {^chargesheet: decks \d+/\d+ so far \(\d+ from the cache\), \d+ running; stage [1-5] of 5: .+$} $e] \
            [regexp -line {^chargesheet: installing into } $e] \
            [regexp -line {^chargesheet: done \(\d+ s\): \d+ gates, \d+ failed(?: \(\d+ of them on models UNMET.md lists\))?; \d+ model\(s\) left out of the library$} $e] \
            [regexp {[\r\x1b]} $e]
    }
} -result {{1 1 1 1 1 0} {1 1 1 1 1 0}}

test runs-two-3 {both runs ended ok in folders of their own; the corner holds cs_inv_1 from one of them} -body {
    set ended [lmap d [glob -directory [file join $build runs] *] {
        dict get [::chargesheet::common::read_file [file join $d ended]] status
    }]
    set r [lindex [::chargesheet::common::read_file [file join $build flow tt result.tcl]] 0]
    list $ended [dict keys [dict get $r cells]] \
        [expr {[dict get $r cells cs_inv_1 run] in [lmap d [glob -directory [file join $build runs] *] { file tail $d }]}]
} -result {{ok ok} cs_inv_1 1}

# --- a killed run ---------------------------------------------------------

# cs_nand3_1 is not in the cache yet: its decks run while cs_inv_1's are hits.
test runs-kill-1 {SIGTERM to the main job ends the ngspice (and Magic, KLayout) processes it started; its folder is left unended} -body {
    set log [file join $build killed.log]
    set pid [exec env CHARGESHEET_BUILD=$build [info nameofexecutable] $bin run -cells {cs_inv_1 cs_nand3_1} \
        > $log 2>@1 &]
    set seen [wait_for {"ngspice" in [dict values [children $pid]]} 2400]
    set kids [dict keys [children $pid]]
    exec kill -TERM $pid
    set ended [wait_for {![running $pid]} 200]
    set gone [wait_for {![llength [lmap k $kids { expr {[running $k] ? $k : [continue]} }]]} 200]
    variable killed [glob -nocomplain -tails -directory [file join $build runs] *-$pid]
    list $seen [expr {[llength $kids] > 0}] $ended $gone [llength $killed] \
        [file exists [file join $build runs $killed owner]] [file exists [file join $build runs $killed ended]]
} -result {1 1 1 1 1 1 0}

# --- sign-off failures stop the cell, mark the models --------------------

test runs-signoff-1 {planted DRC and LVS faults stop their cells before extraction: exit 1, the gates printed FAIL (by their label, the corner first; at once on stderr too), cs_inv_1 goes on; this run removed the killed run's folder} -body {
    variable F [cs -env [list CHARGESHEET_CELL_PATH=$cases] run -cells {cs_inv_1 cs_drcfault_1 cs_lvsfault_1}]
    set out [dict get $F out]
    set err [dict get $F err]
    list [dict get $F rc] \
        [regexp -line {^\| tt: cs_drcfault_1 Magic DRC drc\(full\) errors \| [1-9]\d* .*\*\*FAIL\*\* \|$} $out] \
        [regexp -line {^\| tt: cs_drcfault_1 KLayout sky130A_mr.drc items \| [1-9]\d* .*\*\*FAIL\*\* \|$} $out] \
        [regexp -line {^\| tt: cs_lvsfault_1 Netgen LVS: property errors \| 1 .*\*\*FAIL\*\* \|$} $out] \
        [regexp -line {^\| tt: cs_lvsfault_1 Magic DRC drc\(full\) errors \| 0 .* pass \|$} $out] \
        [regexp -line {^chargesheet:   \| tt: cs_drcfault_1 Magic DRC drc\(full\) errors \| [1-9]\d* .*\*\*FAIL\*\* \|$} $err] \
        [regexp -line {sign-off cs_drcfault_1 FAILED \(Magic DRC \d+ errors, KLayout DRC \d+ items\): stopped before extraction} $err] \
        [regexp -line {sign-off cs_lvsfault_1 FAILED \(LVS property errors\): stopped before extraction} $err] \
        [regexp -line {^chargesheet: characterised cs_inv_1$} $err] \
        [regexp -line "^chargesheet: removed \\d+ old run folder\\(s\\): .*$killed" $err] \
        [file exists [file join $build runs $killed]]
} -result {1 1 1 1 1 1 1 1 1 1 0}

test runs-signoff-2 {the stopped cells ran no extraction and have no models; cs_inv_1 has} -body {
    set r [lindex [::chargesheet::common::read_file [file join $build flow tt result.tcl]] 0]
    set run [dict get $r run dir]
    list [file exists [file join $run cells cs_drcfault_1 extract_rc.log]] \
        [file exists [file join $run cells cs_lvsfault_1 extract_rc.log]] \
        [file exists [file join $run cells cs_inv_1 cs_inv_1.mag]] \
        [dict exists $r cells cs_drcfault_1 char] [dict exists $r cells cs_inv_1 char] \
        [dict keys [dict get $r files liberty]]
} -result {0 0 1 0 1 cs_inv_1}

test runs-signoff-3 {the failed run's merged Liberty, Verilog and SDF carry its failed gates in a header comment; publish refuses the corner's result (its failed gates) and writes nothing} -body {
    set dir [file join $build flow tt]
    set want [list "tt: cs_drcfault_1 Magic DRC drc(full) errors*" "tt: cs_drcfault_1 KLayout sky130A_mr.drc items*" \
        "tt: cs_lvsfault_1 Netgen LVS: property errors*"]
    set out {}
    foreach f [list chargesheet_sky130a__tt_025C_1v80.lib chargesheet_sky130a.v chain__tt_025C_1v80.sdf] {
        set names [::chargesheet::flow::marked [::chargesheet::common::read_file [file join $dir $f]]]
        lappend out [llength $names] [llength [lmap p $want { expr {[lsearch -glob $names $p] >= 0 ? 1 : [continue]} }]]
    }
    set r [lindex [::chargesheet::common::read_file [file join $dir result.tcl]] 0]
    lappend out [catch {::chargesheet::flow::publish $r -dir [file join $build published]} msg opts] \
        [dict get $opts -errorcode] [string match "publish refused: * gate(s) failed (tt: *" $msg] \
        [file exists [file join $build published]]
} -result {3 3 3 3 3 3 1 {CHARGESHEET FAILED} 1 0}

test runs-signoff-4 {OpenSTA reads the marked merged library with no warning (the mark is a comment)} -body {
    set r [::chargesheet::consume::sta_read [file join $build flow tt chargesheet_sky130a__tt_025C_1v80.lib] \
        -build [file join $build sta_marked]]
    list [dict get $r warnings] [dict get $r errors]
} -result {0 0}

# --- -cells X keeps the other cells; report ------------------------------

test runs-keep-1 {-cells cs_inv_1 updates cs_inv_1 and keeps the stopped cells' last results (still failing: the merged library stays marked)} -body {
    set before [lindex [::chargesheet::common::read_file [file join $build flow tt result.tcl]] 0]
    set r [cs run -cells cs_inv_1 -quiet]
    set after [lindex [::chargesheet::common::read_file [file join $build flow tt result.tcl]] 0]
    set lib [::chargesheet::common::read_file [file join $build flow tt chargesheet_sky130a__tt_025C_1v80.lib]]
    list [dict get $r rc] [dict keys [dict get $after cells]] \
        [expr {[dict get $after cells cs_inv_1 run] ne [dict get $before cells cs_inv_1 run]}] \
        [expr {[dict get $after cells cs_drcfault_1 run] eq [dict get $before cells cs_drcfault_1 run]}] \
        [llength [::chargesheet::flow::marked $lib]]
} -result {0 {cs_inv_1 cs_drcfault_1 cs_lvsfault_1} 1 1 3}

test runs-report-1 {report prints the corner's gates, each cell's run and where the files are; exit 1 while a kept cell fails} -body {
    set r [cs report]
    set t [dict get $r out]
    list [dict get $r rc] [regexp -line {^\| tt: cs_drcfault_1 Magic DRC drc\(full\) errors .*\*\*FAIL\*\*} $t] \
        [regexp -line {^  cs_inv_1: models \(run tt-\d{8}T\d{6}-\d+\)$} $t] \
        [regexp -line {^  cs_lvsfault_1: stopped at sign-off: LVS property errors} $t] \
        [regexp -line "^  library: [file join $build flow tt chargesheet_sky130a__tt_025C_1v80.lib]$" $t] \
        [regexp -line {^  last run folder \(decks, logs, failed decks\): } $t]
} -result {1 1 1 1 1 1}

}

file delete -force $::runs_test::build
cleanupTests
