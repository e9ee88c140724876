package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The command line as a user meets it (flow/cli.tcl): bin/chargesheet
# started as a process on a build folder of this test's own. Help on
# stdout with exit 0, the usage and every input error on stderr as one line
# with exit 2, naming the object and what is known; one verdict in the same
# words on stdout, in report.md and at the end of the progress; the
# progress's decks line names its stage. No ngspice runs but in the
# function tests (one DC deck per cell).

package require chargesheet::flow

namespace eval ::cli_test {
    variable root [::chargesheet::common::root]
    variable bin [file join $root bin chargesheet]
    variable build [::chargesheet::common::build tmp cli_test-[pid]]
    file delete -force $build
    file mkdir $build
}

# cs ?-env {VAR=VALUE ...}? ?-unset {VAR ...}? arg ... -- bin/chargesheet on
# this test's build folder: dict {rc N out STDOUT err STDERR}.
proc ::cli_test::cs {args} {
    variable bin
    variable build
    set unset {}
    set vars [list CHARGESHEET_BUILD=$build]
    while {[lindex $args 0] in {-env -unset}} {
        set args [lassign $args k v]
        if {$k eq "-env"} { lappend vars {*}$v } else { foreach n $v { lappend unset -u $n } }
    }
    set env [list env {*}$unset {*}$vars]
    set errf [file join $build cs.[clock microseconds].err]
    set rc 0
    if {[catch {exec {*}$env [info nameofexecutable] $bin {*}$args 2> $errf} out opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set err [::chargesheet::common::read_file $errf]
    file delete $errf
    # (exec's own words on a non-zero exit are no output of the process.)
    if {$rc != 0} { set out [regsub {\n?child process exited abnormally$} $out ""] }
    return [dict create rc $rc out $out err [string trimright $err \n]]
}

# cell_copy dir name edits -- a copy of cells/cs_inv_1 as cell `name` in
# dir/name: its cell.tcl with the string map edits applied (its name always
# changed), and a layout.tcl that runs cs_inv_1's own script drawing a cell
# of that name (as tests/cases/cells/cs_lvsfault_1 does), so that the copy
# can go through sign-off as cs_inv_1 does. Result: dir.
proc ::cli_test::cell_copy {dir name edits} {
    variable root
    set to [file join $dir $name]
    file mkdir $to
    set text [::chargesheet::common::read_file [file join $root cells cs_inv_1 cell.tcl]]
    ::chargesheet::common::write_file [file join $to cell.tcl] \
        [string map [concat [list "name cs_inv_1" "name $name"] $edits] $text]
    set src [file join $root cells cs_inv_1 layout.tcl]
    ::chargesheet::common::write_file [file join $to layout.tcl] [string map [list @SRC@ [list $src] @NAME@ $name] {
# @NAME@ layout -- cs_inv_1's own script, drawing a cell named @NAME@ (flow/cli.test).
set src @SRC@
set f [open $src]; set text [read $f]; close $f
info script $src
eval [string map {{begin cs_inv_1} {begin @NAME@}} $text]
}]
    return $dir
}

namespace eval ::cli_test {

# --- help: stdout, exit 0 ---------------------------------------------------

test cli-help-subcommand {SUBCOMMAND --help and -h: that subcommand's help on stdout (its usage, every option it takes), exit 0, nothing on stderr (fails when the option is refused as unknown, exit 2)} -body {
    set out {}
    dict for {cmd d} $::chargesheet::flow::commands {
        # (help's own help is the full one: cli-help-full.)
        if {$cmd eq "help"} continue
        foreach h {--help -h} {
            set r [cs $cmd $h]
            set t [dict get $r out]
            set opts [dict keys [dict get $d options]]
            set missing [lmap o $opts { expr {[regexp -line "^\\s+[string map {- \\-} $o]\\M" $t] ? [continue] : $o} }]
            set other [lmap c [dict keys $::chargesheet::flow::commands] {
                expr {$c ne $cmd && [regexp -line "^  $c " $t] ? $c : [continue]}
            }]
            lappend out [list $cmd $h [dict get $r rc] \
                [string match "usage: tclsh bin/chargesheet $cmd ?OPTION ...?\n*" $t] $missing $other \
                [dict get $r err]]
        }
    }
    lsort -unique [lmap o $out { lrange $o 2 end }]
} -result {{0 1 {} {} {}}}

test cli-help-full {help, --help, -h, help --help: the full help on stdout, exit 0, every subcommand in it; help SUBCOMMAND is SUBCOMMAND --help} -body {
    set a [cs help]
    set b [cs --help]
    set c [cs help -h]
    set d [cs help run]
    set e [cs run --help]
    list [dict get $a rc] [dict get $b rc] [dict get $c rc] [dict get $d rc] \
        [expr {[dict get $a out] eq [dict get $b out] && [dict get $b out] eq [dict get $c out]}] \
        [lmap cmd [dict keys $::chargesheet::flow::commands] { regexp -line "^  $cmd " [dict get $a out] }] \
        [expr {[dict get $d out] eq [dict get $e out]}] [dict get $a err]
} -result {0 0 0 0 1 {1 1 1 1 1 1} 1 {}}

test cli-usage-noargs {no arguments: the usage on stderr, one line naming the subcommands, nothing on stdout, exit 2 (fails when the help goes to stdout)} -body {
    set r [cs]
    list [dict get $r rc] [dict get $r out] [llength [split [dict get $r err] \n]] \
        [string match "usage: tclsh bin/chargesheet SUBCOMMAND ?OPTION ...? (subcommands: run, report, compare, calibrate, leftout, help;*" [dict get $r err]]
} -result {2 {} 1 1}

test cli-help-documents {the help documents the progress line's form and the verdict's, and every exit status} -body {
    set t [::chargesheet::flow::help_text]
    list [regexp {"decks D/T so far \(H from the cache\), R running; stage S of N: WHAT"} $t] \
        [regexp {"N gates, F failed \(K of them on models UNMET.md lists\); L model\(s\) left out of the library"} $t] \
        [regexp {exit status: 0 every gate passes} $t] [regexp {3 the run stopped on a tool or simulator error} $t] \
        [regexp {PDK_ROOT unset} $t]
} -result {1 1 1 1 1}

# --- input errors: exit 2, one line on stderr naming the object ----------

test cli-input-errors {each input error exits 2 with one line on stderr naming the object and what is known, no stack, nothing on stdout (fails where today exits 3 "stopped on an error", names a path instead of the known cells, or a -pdk_root option)} -setup {
    set cases [file join $build cases]
    cell_copy $cases cs_syntax_1 [list "    devices \{" "    devices \{\n        MX \{model sky130_fd_pr__nfet_01v8"]
    set nokit [file join $build nokit_root]
    file mkdir $nokit
    set known [join [::chargesheet::cells::known] {, }]
} -body {
    set out {}
    foreach {what opts argv pattern} [list \
            unknown-cell {} {run -cells cs_x_1} \
                "chargesheet run: unknown cell \"cs_x_1\": no cs_x_1/cell.tcl in cells/ (known: $known)" \
            unknown-corner {} {run -corner xx} \
                "chargesheet run: unknown corner xx (known: tt (tt_025C_1v80), ss (ss_100C_1v60), ff (ff_n40C_1v95))" \
            unknown-waveform {} {run -waveform square} \
                "chargesheet run: unknown input waveform square: * (known: ramp, *)" \
            empty-cells {} [list run -cells ""] \
                "chargesheet run: -cells names no cell (known: $known)" \
            no-pdk-root {-unset PDK_ROOT} {run -cells cs_inv_1} \
                "chargesheet run: the environment variable PDK_ROOT is not set: *" \
            pdk-root-without-kit [list -env [list PDK_ROOT=$nokit]] {run -cells cs_inv_1} \
                "chargesheet run: kit sky130A: not found under PDK_ROOT=$nokit (looked for $nokit/sky130A *)" \
            syntax [list -env [list CHARGESHEET_CELL_PATH=$cases]] {run -cells cs_syntax_1} \
                "chargesheet run: cell cs_syntax_1: *[file tail $cases]/cs_syntax_1/cell.tcl line 18: missing close-brace (the \{ opened there is never closed; the command starts at line 8)" \
            calibrate-unknown {} {calibrate -cells foo} \
                "chargesheet calibrate: unknown calibration cell \"foo\": * (known: sky130_fd_sc_hd__*)"] {
        set r [cs {*}$opts {*}$argv]
        set err [dict get $r err]
        lappend out [list $what [dict get $r rc] [llength [split $err \n]] [string match $pattern $err] \
            [string match "*-pdk_root*" $err] [string match "*stopped on an error*" $err] [dict get $r out] \
            [expr {[string match $pattern $err] ? "" : $err}]]
    }
    set out
} -result {{unknown-cell 2 1 1 0 0 {} {}} {unknown-corner 2 1 1 0 0 {} {}} {unknown-waveform 2 1 1 0 0 {} {}} {empty-cells 2 1 1 0 0 {} {}} {no-pdk-root 2 1 1 0 0 {} {}} {pdk-root-without-kit 2 1 1 0 0 {} {}} {syntax 2 1 1 0 0 {} {}} {calibrate-unknown 2 1 1 0 0 {} {}}}

test cli-input-errorcode {the input errors come as CHARGESHEET INPUT from where they are found (cells::describe, kit::where, flow::prepare), not as generic errors} -setup {
    set saved $::env(PDK_ROOT)
} -body {
    set out {}
    foreach script {
        {::chargesheet::cells::describe cs_x_1}
        {::chargesheet::flow::prepare -cells {}}
        {::chargesheet::flow::prepare -cells cs_inv_1 -waveform square}
        {unset ::env(PDK_ROOT); ::chargesheet::kit::where}
    } {
        catch $script msg opts
        set ::env(PDK_ROOT) $saved
        lappend out [dict get $opts -errorcode]
    }
    set out
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {{CHARGESHEET INPUT} {CHARGESHEET INPUT} {CHARGESHEET INPUT} {CHARGESHEET INPUT}}

# --- a function that contradicts the devices -----------------------------

test cli-function-disagree {function_disagree (no ngspice): the simulated levels of an inverter agree with "!A"; with "A" both states disagree, each naming the output, the state and both levels; a level between 10 % and 90 % of the supply is neither} -body {
    set kit [::chargesheet::kit::load -corner tt]
    set inv [::chargesheet::cells::describe cs_inv_1]
    set states [list [dict create state {A 0} outs Y] [dict create state {A 1} outs Y]]
    set bad [dict replace $inv pins [dict replace [dict get $inv pins] Y {direction output function A}]]
    list [::chargesheet::flow::function_disagree $kit $inv $states {{out0 1.8} {out0 1e-6}}] \
        [lmap d [::chargesheet::flow::function_disagree $kit $bad $states {{out0 1.8} {out0 1e-6}}] {
            list [dict get $d out] [dict get $d state] [dict get $d want] [dict get $d got] }] \
        [lmap d [::chargesheet::flow::function_disagree $kit $inv $states {{out0 0.9} {out0 0.0}}] {
            list [dict get $d state] [dict get $d got] }]
} -result {{} {{Y {A 0} 0 1} {Y {A 1} 1 0}} {{{A 0} {}}}}

test cli-function-cells {every cell of cells/ agrees with its own function at DC, at tt (one deck per cell); the three-state inverter only in the states that drive its output} -setup {
    set saved [expr {[info exists ::env(CHARGESHEET_BUILD)] ? [list $::env(CHARGESHEET_BUILD)] : {}}]
    set ::env(CHARGESHEET_BUILD) $build
} -body {
    set kit [::chargesheet::kit::load -corner tt]
    set names {}
    foreach n [::chargesheet::cells::known] {
        if {[file isdirectory [file join $root cells $n]]} { lappend names $n }
    }
    set n [::chargesheet::flow::function_check $kit $names [file join $build function]]
    set einv [::chargesheet::flow::function_job $kit [::chargesheet::cells::describe cs_einvp_1] [file join $build function_einv]]
    list [expr {$n >= 2 * [llength $names]}] [lmap s [dict get $einv states] { dict get $s state }]
} -cleanup {
    if {[llength $saved]} { set ::env(CHARGESHEET_BUILD) [lindex $saved 0] } else { unset ::env(CHARGESHEET_BUILD) }
} -result {1 {{A 0 TE 1} {A 1 TE 1}}}

test cli-function-contradiction {a copy of cs_inv_1 whose function is "A" (cs_bad_1) is a description error before any sign-off or characterisation deck: exit 2, one line naming the cell, the output, the state and both levels (fails when it stops on 45 lines of ngspice .meas failures, exit 3)} -setup {
    set cases [file join $build bad_cells]
    cell_copy $cases cs_bad_1 [list {function "!A"} {function "A"}]
} -body {
    set r [cs -env [list CHARGESHEET_CELL_PATH=$cases] run -cells cs_bad_1 -quiet]
    set runs [glob -nocomplain -directory [file join $build runs] *]
    list [dict get $r rc] [dict get $r err] [dict get $r out] \
        [llength [glob -nocomplain -directory [file join [lindex $runs end] cells] *]]
} -result {2 {chargesheet run: cell cs_bad_1: function "A" of Y: with A=0 the simulated Y is 1 (1.800 V at DC), the function says 0 (2 of 2 input states disagree: the devices of its description contradict its function)} {} 0}

# --- one verdict --------------------------------------------------------------

# gate name class pass corner -- a gate dict as check::gate records it.
proc gate {name class pass corner} {
    return [dict create name $name class $class got 1e-12 want 1e-12 err [expr {$pass ? 0.0 : 1e-12}] \
        rel_err [expr {$pass ? 0.0 : 1.0}] bound 1e-13 pass $pass note "" corner $corner]
}

# grab cmd chan args -- a channel transform that keeps what is written to
# stdout in ::cli_test::printed and passes nothing on (stdout_of).
proc grab {cmd chan args} {
    switch -- $cmd {
        initialize { return {initialize finalize write} }
        write { append ::cli_test::printed [lindex $args 0]; return "" }
    }
}

# stdout_of script -- what script writes to stdout, as text.
proc stdout_of {script} {
    set ::cli_test::printed ""
    flush stdout
    chan push stdout ::cli_test::grab
    try {
        uplevel 1 $script
        flush stdout
    } finally {
        chan pop stdout
    }
    return $::cli_test::printed
}

test cli-verdict-agree {the verdict in the same words under the gate table (stdout), in report.md and at the end of the progress: on a result with failed gates, one on a model UNMET.md lists, and on results without (fails on three wordings of one run)} -body {
    # A model UNMET.md lists as left out whole (a row whose item is a cell).
    set row [lsearch -inline -regexp [lmap r [::chargesheet::check::left_out_listed] {
        list [dict get $r corner] [dict get $r item] }] {^\S+ \S+$}]
    lassign $row corner cell
    set listed [gate "$cell A max_capacitance: written vs independent" delay 0 $corner]
    set path [gate "whole path a->b max: STA vs ngspice" path 0 $corner]
    set ok [gate "$cell A rise replay weak: written" cap 1 $corner]
    set unit [dict create kind receiver cell cs_inv_1 pin A item "cs_inv_1 A receiver_capacitance" corner $corner \
        gates [list [gate "cs_inv_1 A rise receiver replay: driven-node slew" slew 0 $corner]]]
    set out {}
    foreach gates [list [list $ok $listed $path $ok] [list $ok $path] [list $ok]] left [list [list $unit] {} {}] {
        set result [dict create corner $corner gates $gates left_out $left cells {} design "" superseded {} \
            kit [dict create library_name lib vdd 1.8 temperature 25 rc nom]]
        # stdout: the line under the table.
        set lines [split [stdout_of { ::chargesheet::flow::print_gates $gates $left }] \n]
        set stdout [lindex $lines [expr {[llength $gates] + 2}]]
        regexp -line {^\*\*(.*)\*\*$} [::chargesheet::flow::report $result] -> md
        regexp {^done \(\d+ s\): (.*)$} [::chargesheet::flow::run_end $result 12000] -> progress
        lappend out [list [expr {$stdout eq $md && $md eq $progress}] $stdout]
    }
    set out
} -result {{1 {4 gates, 2 failed (1 of them on models UNMET.md lists); 1 model(s) left out of the library}} {1 {2 gates, 1 failed (0 of them on models UNMET.md lists); 0 model(s) left out of the library}} {1 {1 gates, 0 failed; 0 model(s) left out of the library}}}

test cli-verdict-listed {listed_failures: a failed gate counts where UNMET.md lists its unit or its unit's whole cell at the gate's corner; not at another corner, not a passing gate, not a gate no rule names} -body {
    set listed [list [dict create corner tt item cs_inv_8] [dict create corner ss item "cs_nand3_1 A receiver_capacitance"]]
    set gs [list \
        [gate "cs_inv_8 A max_capacitance: x" delay 0 tt] \
        [gate "cs_inv_8 A rise receiver replay: driven-node slew" delay 0 tt] \
        [gate "cs_inv_8 A max_capacitance: x" delay 0 ss] \
        [gate "cs_nand3_1 A fall receiver replay: driven-node delay" delay 0 ss] \
        [gate "cs_nand3_1 A max_capacitance: x" delay 0 ss] \
        [gate "cs_inv_8 A max_capacitance: y" delay 1 tt] \
        [gate "whole path x" path 0 tt]]
    list [lmap g [::chargesheet::flow::listed_failures $gs $listed] { ::chargesheet::check::gate_label $g }] \
        [::chargesheet::flow::verdict $gs {} $listed]
} -result {{{tt: cs_inv_8 A max_capacitance: x} {tt: cs_inv_8 A rise receiver replay: driven-node slew} {ss: cs_nand3_1 A fall receiver replay: driven-node delay}} {7 gates, 6 failed (3 of them on models UNMET.md lists); 0 model(s) left out of the library}}

# --- progress: the decks count names its stage --------------------------------

test cli-progress-stage {the decks line counts the job's decks so far and names the stage of the job it is in (flow::stage: S of N), through every stage of a run (fails when the line says only done/asked)} -body {
    set f [file join $build progress.log]
    set ch [open $f w]
    ::chargesheet::common::progress_to $ch
    foreach {key note asked} {waveform "" 2 function "" 3 cells "" 39 models ", pass 2" 107} {
        ::chargesheet::flow::stage run $key $note
        ::chargesheet::common::decks_progress $asked 1 [expr {$asked - 1}] 0
    }
    ::chargesheet::flow::stage calibrate checks
    ::chargesheet::common::decks_progress 120 0 120 0
    ::chargesheet::common::progress_to ""
    close $ch
    split [string trimright [::chargesheet::common::read_file $f] \n] \n
} -result {{chargesheet: decks 2/2 so far (1 from the cache), 0 running; stage 1 of 5: the input waveform's shape} {chargesheet: decks 3/3 so far (1 from the cache), 0 running; stage 2 of 5: each cell's function at DC} {chargesheet: decks 39/39 so far (1 from the cache), 0 running; stage 3 of 5: sign-off and characterisation} {chargesheet: decks 107/107 so far (1 from the cache), 0 running; stage 4 of 5: writing, tool reads and checks, pass 2} {chargesheet: decks 120/120 so far (0 from the cache), 0 running; stage 3 of 4: checks}}

}

file delete -force $::cli_test::build
cleanupTests
