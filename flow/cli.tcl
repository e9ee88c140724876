# cli.tcl -- the command line of bin/chargesheet (part of chargesheet::flow,
# sourced by pkgIndex.tcl): subcommands, their options with defaults, the
# exit status, and errors as one line (the stack with -debug).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::consume

namespace eval ::chargesheet::flow {
    # Exit statuses (also in the help text).
    variable exit_codes {ok 0 failed 1 input 2 error 3}
    # Subcommand -> {options {NAME {value|flag HELP}} help TEXT}.
    variable commands {
        run {
            help "layout, sign-off, characterisation, Liberty, Verilog, SDF, checks and report of\
                  a sample of cells at a corner, in a run folder of its own; installed into\
                  the corner's folder, where the corner's other cells keep their last results.\
                  First each cell's function against its own devices at DC (every input state):\
                  a description that contradicts itself is an input error"
            options {
                -cells       {value "cells to run, a Tcl list"}
                -corner      {value "corner of the kit"}
                -waveform    {value "input waveform every characterised pin is driven with: ramp or a\
                                    shape of spec/brief.tcl input_waveform; another than the declared\
                                    one installs into <corner>.<waveform> and is never published"}
                -all         {flag "the whole library: every cell spec/brief.tcl names that has a\
                                    description, at every corner of its `corners` (or at -corner),\
                                    one main job per corner, then the calibration job (calibrate) at\
                                    the spec's calibration corners among them; not with -cells"}
                -publish     {flag "copy the corner's samples and report into the repository\
                                    (refused when a gate failed; with -all, when one failed at any\
                                    corner). A publish writes the corner's whole library: the run must\
                                    name every cell of the corner's set (every cell spec/brief.tcl names\
                                    that has a description; one unchanged since its last run comes from\
                                    the cache) and drive the declared input waveform, else it is refused\
                                    before anything runs. It names each file it replaces and deletes none"}
                -publish_dir {value "where -publish copies to" "the repository"}
                -quiet       {flag "no progress lines on stderr"}
                -debug       {flag "show the Tcl stack of an error"}
            }
        }
        report {
            help "the corner's last results: every gate, the run that wrote each cell and\
                  where the files are"
            options {
                -corner {value "corner of the kit"}
                -waveform {value "the results of a run with this input waveform (run -waveform)"}
                -debug  {flag "show the Tcl stack of an error"}
            }
        }
        compare {
            help "the corner's installed result with the declared input waveform beside the one\
                  run with another waveform (`run ... -waveform W`): per pin and edge the receiver\
                  replay, the whole paths and their per-stage bias, under both, as Markdown on stdout"
            options {
                -corner   {value "corner of the kit"}
                -waveform {value "the waveform to set beside the declared one" ramp}
                -publish  {flag "also write it to reports/waveforms__LC.md in the repository\
                                 (LC the corner's Liberty label)"}
                -debug    {flag "show the Tcl stack of an error"}
            }
        }
        calibrate {
            help "the kit's calibration cells (spec/brief.tcl `calibration`) through the pipeline,\
                  extracted and plain, their tables against the kit's shipped ones (medians, worst\
                  point, histograms), in a run folder of its own; installed into the corner's\
                  calibration folder"
            options {
                -cells   {value "calibration cells to run, a Tcl list" "spec/brief.tcl calibration cells"}
                -corner  {value "corner of the kit" "the spec's first calibration corner"}
                -publish {flag "copy the calibration samples, report and histograms into the repository\
                                (refused when a gate failed). The report covers every calibration cell:\
                                one the run does not name must be installed from the repository's current\
                                inputs, else it is refused before anything runs"}
                -publish_dir {value "where -publish copies to" "the repository"}
                -quiet   {flag "no progress lines on stderr"}
                -debug   {flag "show the Tcl stack of an error"}
            }
        }
        leftout {
            help "UNMET.md's table \"Left out of the library\" from every corner's installed result:\
                  each model a run left out, the gates it missed and its worst figure, on stdout"
            options {
                -write {flag "also put the table into UNMET.md"}
                -debug {flag "show the Tcl stack of an error"}
            }
        }
        help {
            help "this text (also -h, --help); `help SUBCOMMAND` (also SUBCOMMAND --help or -h) that\
                  subcommand's"
            options {}
        }
    }
    # The options every subcommand takes for its own help.
    variable help_flags {-h --help}
}

# usage_text -- the usage on one line (what `chargesheet` with no
# arguments prints on stderr).
proc ::chargesheet::flow::usage_text {} {
    variable commands
    return "usage: tclsh bin/chargesheet SUBCOMMAND ?OPTION ...? (subcommands: [join [dict keys $commands] {, }];\
        --help lists them all, SUBCOMMAND --help one)"
}

# command_lines cmd -- a subcommand's lines of the help: its name and what it
# does, then each option with its default (the main job's, flow::defaults,
# where the option gives none).
proc ::chargesheet::flow::command_lines {cmd} {
    variable commands
    set defaults [defaults]
    set d [dict get $commands $cmd]
    set L [list [format "  %-8s %s" $cmd [regsub -all {\s+} [dict get $d help] " "]]]
    dict for {opt o} [dict get $d options] {
        lassign $o kind text default
        if {$default eq "" && [dict exists $defaults $opt]} { set default [dict get $defaults $opt] }
        set arg [expr {$kind eq "value" ? " [string toupper [string range $opt 1 end]]" : ""}]
        set text [regsub -all {\s+} $text " "]
        if {$default ne ""} { append text " (default: $default)" }
        if {$opt eq "-corner"} { append text " (either name; known: [::chargesheet::kit::corners_known])" }
        lappend L [format "      %-25s %s" $opt$arg $text]
    }
    return $L
}

# footer_lines ?cmd? -- the help's closing lines: exit statuses, the
# progress lines (for the subcommands that run jobs: run, calibrate; all
# of them without cmd), the environment.
proc ::chargesheet::flow::footer_lines {{cmd ""}} {
    set L [list "" "exit status: 0 every gate passes (a model that misses is left out of the library and must be" \
        "listed in UNMET.md's \"Left out of the library\"), 1 a gate failed," \
        "2 a usage or input error (one line on stderr: an unknown subcommand, option, cell, corner or" \
        "waveform, an empty -cells, PDK_ROOT unset or without the kit, a malformed description or one whose" \
        "devices contradict its function), 3 the run stopped on a tool or simulator error." \
        "The verdict under the gate table (stdout), the progress's last line and report.md say it in the same words:" \
        "\"N gates, F failed (K of them on models UNMET.md lists); L model(s) left out of the library\"."]
    if {$cmd in {"" run calibrate}} {
        lappend L "" "progress (stderr; -quiet for none): a line per stage, and while decks run" \
            "\"decks D/T so far (H from the cache), R running; stage S of N: WHAT\": D of the T ngspice decks the" \
            "job's stages have asked for so far (each stage adds its decks when it plans them, so T grows" \
            "until the last stage), stage S of the job's N. Per main job (one per corner with -all). On a" \
            "terminal one line rewritten in place; elsewhere a line every 25 decks and when all asked have ended."
    }
    lappend L "" "environment: PDK_ROOT (the folder holding the kit sky130A), CHARGESHEET_BUILD (build folder," \
        "default <repository>/build), CHARGESHEET_CELL_PATH (colon-separated folders of more cells, <name>/cell.tcl)."
    return $L
}

# help_text ?cmd? -- the help: subcommands, options with their defaults,
# exit statuses, progress, environment; with cmd, that subcommand's alone.
proc ::chargesheet::flow::help_text {{cmd ""}} {
    variable commands
    if {$cmd ne ""} {
        set L [list "usage: tclsh bin/chargesheet $cmd ?OPTION ...?" ""]
        lappend L {*}[command_lines $cmd]
        return [join [concat $L [footer_lines $cmd]] \n]
    }
    set L [list "chargesheet: pin-capacitance datasheets and timing models of the chargesheet cells on sky130A" "" \
        "usage: tclsh bin/chargesheet SUBCOMMAND ?OPTION ...?" \
        "       tclsh bin/chargesheet SUBCOMMAND --help   (or -h: that subcommand's help)" "" "subcommands:"]
    foreach c [dict keys $commands] { lappend L {*}[command_lines $c] }
    return [join [concat $L [footer_lines]] \n]
}

# cli_options cmd argv -- a subcommand's options as a dict (flags 0/1), or
# a usage error (CHARGESHEET USAGE) naming what is wrong. -h or --help
# among them gives {-help 1} alone: the subcommand's help is asked for
# (even beside a wrong option); `help SUBCOMMAND` gives {-help 1 -of
# SUBCOMMAND}.
proc ::chargesheet::flow::cli_options {cmd argv} {
    variable commands
    variable help_flags
    set opts [dict get $commands $cmd options]
    set keys [lmap {k o} $opts { expr {[lindex $o 0] eq "value" ? $k : [continue]} }]
    set flags [lmap {k o} $opts { expr {[lindex $o 0] eq "flag" ? $k : [continue]} }]
    if {[catch {::chargesheet::common::parse_key_args "chargesheet $cmd" $argv $keys [concat $flags $help_flags]} a]} {
        foreach h $help_flags { if {$h in $argv} { return {-help 1} } }
        # (The help flags are no option to list among the known.)
        throw {CHARGESHEET USAGE} [string map [list " [join $help_flags])" ")"] $a]
    }
    # help SUBCOMMAND: that subcommand's help.
    if {$cmd eq "help" && [llength [dict get $a rest]] == 1} {
        set of [lindex [dict get $a rest] 0]
        if {![dict exists $commands $of]} {
            throw {CHARGESHEET USAGE} "chargesheet help: unknown subcommand \"$of\" (known: [join [dict keys $commands] {, }])"
        }
        return [list -help 1 -of $of]
    }
    foreach h $help_flags {
        if {[dict get $a opts $h]} { return {-help 1} }
    }
    if {[llength [dict get $a rest]]} {
        set hint [expr {$cmd eq "run" ? " (name cells with -cells)" : ""}]
        # (help takes one subcommand: the one after it is the unexpected.)
        set extra [lindex [dict get $a rest] [expr {$cmd eq "help" ? 1 : 0}]]
        throw {CHARGESHEET USAGE} "chargesheet $cmd: unexpected argument $extra$hint"
    }
    return [dict remove [dict get $a opts] {*}$help_flags]
}

# main argv -- run the command line; result: the exit status. Output:
# the gate table on stdout, progress and errors on stderr; the help on
# stdout (exit 0: `help`, -h, --help, SUBCOMMAND --help); with no
# arguments the usage on stderr (exit 2).
proc ::chargesheet::flow::main {argv} {
    variable commands
    variable exit_codes
    set debug [expr {"-debug" in $argv}]
    set cmd [lindex $argv 0]
    if {![llength $argv]} {
        puts stderr [usage_text]
        return [dict get $exit_codes input]
    }
    if {$cmd in {-h --help}} {
        puts [help_text]
        return [dict get $exit_codes ok]
    }
    try {
        if {![dict exists $commands $cmd]} {
            throw {CHARGESHEET USAGE} "chargesheet: unknown subcommand \"$cmd\" (known: [join [dict keys $commands] {, }]; see --help)"
        }
        set o [cli_options $cmd [lrange $argv 1 end]]
        if {$cmd eq "help" || [dict exists $o -help]} {
            set of [expr {[dict exists $o -of] ? [dict get $o -of] : ($cmd eq "help" ? "" : $cmd)}]
            puts [help_text $of]
            return [dict get $exit_codes ok]
        }
        return [cli_$cmd $o]
    } trap {CHARGESHEET USAGE} {msg} {
        puts stderr $msg
        return [dict get $exit_codes input]
    } trap {CHARGESHEET INPUT} {msg opts} {
        puts stderr "chargesheet $cmd: [one_line $msg]"
        if {$debug} { puts stderr [dict get $opts -errorinfo] }
        return [dict get $exit_codes input]
    } trap {CHARGESHEET FAILED} {msg} {
        puts stderr "chargesheet $cmd: $msg"
        return [dict get $exit_codes failed]
    } on error {msg opts} {
        puts stderr "chargesheet $cmd: stopped on an error: $msg"
        if {$debug} { puts stderr [dict get $opts -errorinfo] } else { puts stderr "(-debug shows where)" }
        return [dict get $exit_codes error]
    }
}

# one_line text -- text on one line (its line breaks and the blanks around
# them one space): an input error is one line on stderr.
proc ::chargesheet::flow::one_line {text} {
    return [regsub -all {\s*\n\s*} [string trim $text] " "]
}

# cli_run opts -- `run`: the main job (one per corner with -all), its gate
# table, -publish.
proc ::chargesheet::flow::cli_run {o} {
    variable exit_codes
    set jobs [run_jobs $o]
    # A publish that cannot succeed is refused before anything runs.
    if {[dict get $o -publish]} {
        foreach job $jobs {
            set why [publish_refusal {*}$job]
            if {$why ne ""} { throw {CHARGESHEET INPUT} $why }
        }
    }
    if {![dict get $o -quiet]} { ::chargesheet::common::progress_to stderr }
    set status [dict get $exit_codes ok]
    set corners {}
    set waveform ""
    foreach job $jobs {
        set r [run {*}$job]
        lappend corners [dict get $r corner]
        set waveform [dict get $r waveform]
        set status [expr {max($status, [print_gates [dict get $r gates] [dict get $r left_out]])}]
    }
    if {[llength $corners] > 1} {
        set status [expr {max($status, [corners_session $corners $waveform])}]
    }
    # The whole library holds the calibration cells at the spec's
    # calibration corners (calibrate.tcl).
    set calibrated {}
    if {[dict get $o -all] && $waveform eq [::chargesheet::measure::declared_waveform]} {
        foreach c [dict get [::chargesheet::check::calibration_spec] corners] {
            if {$c ni $corners} continue
            set r [calibrate -corner $c]
            lappend calibrated $c
            set status [expr {max($status, [print_gates [dict get $r gates] [dict get $r left_out]])}]
        }
    }
    if {[dict get $o -publish]} {
        # Failed gates come first: no refusal hides them (exit 1).
        if {$status != 0} {
            throw {CHARGESHEET FAILED} "publish refused: this run's gates failed"
        }
        set root [expr {[dict exists $o -publish_dir] ? [dict get $o -publish_dir] : [::chargesheet::common::root]}]
        foreach corner $corners {
            puts [join [publish_said [publish [installed_result $corner] -dir $root] $root] \n]
        }
        foreach corner $calibrated {
            set before [publish_snapshot $root]
            set files [calibration_publish [calibration_result $corner] -dir $root]
            puts [join [publish_said [publish_changes $before $root $files] $root] \n]
        }
    }
    return $status
}

# cli_calibrate opts -- `calibrate`: the calibration job, its gate table,
# -publish.
proc ::chargesheet::flow::cli_calibrate {o} {
    variable exit_codes
    # A publish that cannot succeed is refused before anything runs.
    if {[dict get $o -publish]} {
        set why [calibration_refusal {*}[dict filter $o key -cells -corner]]
        if {$why ne ""} { throw {CHARGESHEET INPUT} $why }
    }
    if {![dict get $o -quiet]} { ::chargesheet::common::progress_to stderr }
    set r [calibrate {*}[dict filter $o key -cells -corner]]
    set status [print_gates [dict get $r gates] [dict get $r left_out]]
    if {[dict get $o -publish]} {
        if {$status != 0} { throw {CHARGESHEET FAILED} "publish refused: this run's gates failed" }
        set root [expr {[dict exists $o -publish_dir] ? [dict get $o -publish_dir] : [::chargesheet::common::root]}]
        set before [publish_snapshot $root]
        set files [calibration_publish [calibration_result [dict get $r corner]] -dir $root]
        puts [join [publish_said [publish_changes $before $root $files] $root] \n]
    }
    return $status
}

# corners_session corners ?waveform? -- one OpenSTA session over the
# corners' installed results of one input waveform (consume::sta_corners:
# each corner's merged library, the design of the cells written at every
# corner mapped at the first, and each corner's SDF of it: session_files):
# a line per corner on stdout. Result: the exit code, failed when OpenSTA
# warned or left an arc unannotated.
proc ::chargesheet::flow::corners_session {corners {waveform ""}} {
    variable exit_codes
    set files [dict create]
    foreach c $corners {
        set r [installed_result $c $waveform]
        dict set files $c [dict create liberty [dict get $r files library] sdf [dict get $r files sdf] \
            cells [written_cells $r]]
    }
    set dir [::chargesheet::common::build flow sta_corners]
    file delete -force $dir
    set sf [session_files $files $dir]
    set d [dict get $sf design]
    set s [::chargesheet::consume::sta_corners [dict map {c f} [dict get $sf files] { dict remove $f own }] \
        -verilog [dict get $sf netlist] -top [dict get $d top] -sdc [dict get $d sdc] -build [file join $dir session]]
    puts "OpenSTA, one session over [join $corners {, }] on [dict get $d top] ([join [dict get $sf cells] {, }],\
        the cells written at every corner): [dict get $s warnings] warnings, [dict get $s errors] errors"
    dict for {c p} [dict get $s corners] {
        puts [format "  %s: worst max path %.1f ps, worst min path %.1f ps, %d arcs annotated, %d not" \
            $c [dict get $p max] [dict get $p min] [dict get $p annotated] [dict get $p unannotated]]
    }
    return [expr {[session_faults $s] ? [dict get $exit_codes failed] : [dict get $exit_codes ok]}]
}

# session_faults s -- what fails a session of consume::sta_corners: its
# warnings and errors, and every arc left unannotated at any corner.
proc ::chargesheet::flow::session_faults {s} {
    set n [expr {[dict get $s warnings] + [dict get $s errors]}]
    dict for {c p} [dict get $s corners] { incr n [dict get $p unannotated] }
    return $n
}

# run_jobs opts -- the main jobs `run` makes of its options: a list of
# flow::run argument lists. -all: every cell of all_cells at every corner of
# the corner table (kit::corners), or at -corner (either name, given as its
# short name: an unknown one is an input error); a usage error with -cells,
# or when no cell of the spec has a description. Without -all, the options
# as given (flow::prepare resolves the corner).
proc ::chargesheet::flow::run_jobs {o} {
    if {![dict get $o -all]} {
        set args {}
        foreach k {-cells -corner -waveform} { if {[dict exists $o $k]} { lappend args $k [dict get $o $k] } }
        return [list $args]
    }
    if {[dict exists $o -cells]} {
        throw {CHARGESHEET USAGE} "chargesheet run: -all and -cells exclude each other (-all runs every cell of the spec)"
    }
    set cells [all_cells]
    if {![llength $cells]} {
        throw {CHARGESHEET USAGE} "chargesheet run -all: no cell of spec/brief.tcl has a description"
    }
    set corners [expr {[dict exists $o -corner] ? [list [::chargesheet::kit::corner_name [dict get $o -corner]]]
        : [dict keys [::chargesheet::kit::corners]]}]
    set w [expr {[dict exists $o -waveform] ? [list -waveform [dict get $o -waveform]] : {}}]
    return [lmap c $corners { list -cells $cells -corner $c {*}$w }]
}

# cli_report opts -- `report`: the corner's merged result (-corner either
# name: flow::load).
proc ::chargesheet::flow::cli_report {o} {
    set r [load {*}[dict filter $o key -corner -waveform]]
    set status [print_gates [dict get $r gates] [expr {[dict exists $r left_out] ? [dict get $r left_out] : {}}]]
    puts ""
    puts "Corner [dict get $r corner], installed in [dict get $r installed dir]:"
    dict for {name c} [dict get $r cells] {
        set what [expr {[dict exists $c char] ? "models" : "stopped at sign-off: [dict get $c stopped]"}]
        puts "  $name: $what (run [dict get $c run])"
    }
    dict for {k v} [dict get $r files] {
        if {$k eq "liberty"} {
            dict for {n f} $v { puts "  Liberty of $n: $f" }
        } else {
            puts "  $k: $v"
        }
    }
    puts "  result: [dict get $r installed result]"
    puts "  report: [file join [dict get $r installed dir] report.md]"
    puts "  last run folder (decks, logs, failed decks): [dict get $r run dir]"
    return $status
}

# cli_compare opts -- `compare`: waveform_comparison of the corner's result
# with -waveform's (default ramp; installed_result corner W) and with the
# declared waveform's (installed_result corner) on stdout; -publish also
# writes it into the repository (publish_comparison). An input error when
# either result is missing.
proc ::chargesheet::flow::cli_compare {o} {
    variable exit_codes
    set o [dict merge [dict create -corner [::chargesheet::kit::default_corner] -waveform ramp] $o]
    set corner [::chargesheet::kit::corner_name [dict get $o -corner]]
    set w [dict get $o -waveform]
    set rs {}
    foreach wf [list $w ""] {
        set r [installed_result $corner $wf]
        if {$r eq ""} {
            set how [expr {$wf eq "" ? "" : " -waveform $wf"}]
            throw {CHARGESHEET INPUT} "no result at corner $corner in [corner_dir $corner $wf]\
                (run `tclsh bin/chargesheet run -all -corner $corner$how` first)"
        }
        lappend rs $r
    }
    lassign $rs other declared
    puts [join [waveform_comparison $other $declared] \n]
    if {[dict get $o -publish]} {
        puts stderr "written: [publish_comparison $other $declared]"
    }
    return [dict get $exit_codes ok]
}

# print_gates gates ?left_out? -- the gate table and the verdict line
# (verdict) on stdout, then the models left out of the library, one line;
# result: the exit status (failed when a gate fails).
proc ::chargesheet::flow::print_gates {gates {left_out {}}} {
    variable exit_codes
    puts "| gate | figure | reference | error | limit | result |"
    puts "|---|---|---|---|---|---|"
    foreach g $gates { puts [gate_row $g] }
    puts [verdict $gates $left_out]
    if {[llength $left_out]} {
        puts "left out of the library: [join [lmap u $left_out { string cat [dict get $u corner] ": " [dict get $u item] }] {; }]"
    }
    set n [gate_counts $gates]
    return [expr {[dict get $n failed] ? [dict get $exit_codes failed] : [dict get $exit_codes ok]}]
}
