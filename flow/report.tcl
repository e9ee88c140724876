# chargesheet::flow report -- the full report (build/flow/<corner>/report.md),
# the Miller SVGs from a flow result (report_receiver.tcl writes the
# receiver sections, report_replay.tcl the replay plot), and the report
# files `publish` (publish.tcl) copies into the repository with the
# samples: the summary page (summary.tcl) and the SVGs.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::write
package require chargesheet::pool
package require chargesheet::check

namespace eval ::chargesheet::flow {}

# fmt class value -- a figure in the unit its class reads best in.
proc ::chargesheet::flow::fmt {class v} {
    switch -- $class {
        delay - slew - path - disable_voltage { return [format "%.3f ps" [expr {$v * 1e12}]] }
        cap - cap_stack_ac { return [format "%.4f fF" [expr {$v * 1e15}]] }
        median_extracted - median_plain { return [format "%.2f %%" [expr {$v * 100}]] }
        default      { return $v }
    }
}

# gate_row g -- one Markdown table row of a gate, named by its label
# (check::gate_label: "tt: NAME" for a gate of a corner's run).
proc ::chargesheet::flow::gate_row {g} {
    set c [dict get $g class]
    if {$c eq "count"} {
        set err [dict get $g err]
        set bound "= [dict get $g want]"
    } else {
        set err [format "%+.2f %%" [expr {100 * [dict get $g rel_err]}]]
        set bound "±[fmt $c [dict get $g bound]]"
    }
    set mark [expr {[dict get $g pass] ? "pass" : "**FAIL**"}]
    return "| [::chargesheet::check::gate_label $g] | [fmt $c [dict get $g got]] | [fmt $c [dict get $g want]] | $err | $bound | $mark |"
}

# cost_lines result -- what the run cost: ngspice decks (each a process when
# the cache is cold), runs started now, sign-off from its cache or not,
# stage wall times and the pool's busy fraction.
proc ::chargesheet::flow::cost_lines {result} {
    if {![dict exists $result pool]} { return {} }
    set p [dict get $result pool]
    set s [dict get $result seconds]
    set hits [lmap {n c} [dict get $result cells] { expr {[dict get $c signoff_hit] ? $n : [continue]} }]
    set busy [::chargesheet::pool::busy $p]
    return [list [format "This run: %d ngspice decks (the processes a cold run starts: a table, a sweep or a\
        bisection per process), %d run now, the rest from the cache; sign-off %s. Wall time %.1f s:\
        sign-off %.1f, characterisation %.1f, writing and tool reads %.1f, checks %.1f%s." \
        [dict get $p decks] [llength [dict get $p jobs]] \
        [expr {[llength $hits] ? "from its cache ([join $hits {, }])" : "run"}] \
        [dict get $s total] [dict get $s signoff] [dict get $s characterise] [dict get $s write] \
        [dict get $s checks] [expr {$busy eq "" ? "" : [format "; the pool's %d workers were busy %.0f %% of the span of its runs" [dict get $p slots] [expr {100 * $busy}]]}]] ""]
}

# report result ?-detail? -- the Markdown text of the full report; with
# -detail also every receiver table and every replay and range condition
# (the build folder's report.md, which install writes).
proc ::chargesheet::flow::report {result args} {
    set a [::chargesheet::common::parse_key_args flow::report $args {} {-detail}]
    set detail [dict get $a opts -detail]
    set k [dict get $result kit]
    set L {}
    lappend L "# chargesheet full report: [join [dict keys [dict get $result cells]] {, }] at [dict get $result corner]" ""
    lappend L "Written by \`tclsh bin/chargesheet run\` from the project's own runs (ngspice, Magic, Netgen," \
        "KLayout, OpenSTA, Yosys, Icarus). Kit corner [dict get $k library_name]: VDD [dict get $k vdd] V," \
        "[dict get $k temperature] C, RC [dict get $k rc]. Every gate: figure beside reference and limit." ""
    set gates [dict get $result gates]
    set leftout [expr {[dict exists $result left_out] ? [dict get $result left_out] : {}}]
    lappend L "**[verdict $gates $leftout]**" "" \
        "(The gates are those on what was written: a model left out takes its gates with it, below.)" ""
    lappend L {*}[left_out_lines $leftout]
    lappend L {*}[superseded_lines $result]
    lappend L {*}[cost_lines $result]
    set whole [::chargesheet::check::left_out_cells $leftout]

    dict for {name c} [dict get $result cells] {
        lappend L "## $name" ""
        set lay [dict get $c layout]
        lappend L [format "Layout %.2f x %.2f um (%.4f um2); Magic DRC %d, KLayout %d; LVS %s." \
            [dict get $lay width] [dict get $lay height] [dict get $lay area] \
            [dict get $c drc magic] [dict get $c drc klayout] \
            [expr {[dict get $c lvs pass] ? "unique match, no property errors" : "FAILED"}]] ""
        if {![dict exists $c char]} {
            lappend L "**Stopped before extraction: [dict get $c stopped].** No models." ""
            continue
        }
        lappend L {*}[receiver_section $result $name]
        lappend L {*}[passgate_section $result $name -detail]
        lappend L "!\[Miller map of $name\]([report_file miller $result $name])" ""
        if {$detail} { lappend L {*}[receiver_tables $result $name] }
        if {$name in $whole} {
            if {![dict exists $c checked_pass]} {
                lappend L "**Left out of the library at this corner** (above): its measurement is shown, no model of it is\
                    written, so no check of a written model ran on it." ""
                continue
            }
            lappend L "**Left out of the library at this corner** (above): no model of it is written; the checks below\
                ran on its model as measured, in pass [dict get $c checked_pass] of writing and checking, before it left." ""
        }
        lappend L "### Replay of rise/fall_capacitance (grounded cap of the written value vs the cell)" ""
        lappend L "The brief's acceptance: a driver through a resistor (weak: drive-1 sizes, 1 kOhm; strong: drive-8, 100 Ohm)," \
            "the cell's output on the representative load; every sensitising state." ""
        lappend L "| pin | edge | driver | state | written | delay-equivalent cap | node delay, cell | node delay, cap | node slew, cell | node slew, cap |"
        lappend L "|---|---|---|---|---|---|---|---|---|---|"
        foreach r [dict get $c replay] {
            lappend L [format "| %s | %s | %s | %s | %.4f fF | %.4f fF | %.3f ps | %.3f ps | %.3f ps | %.3f ps |" \
                [dict get $r pin] [dict get $r edge] [dict get $r driver] [dict get $r state] \
                [expr {[dict get $r written] * 1e15}] [expr {[dict get $r ceq] * 1e15}] \
                [expr {[dict get $r cell_delay] * 1e12}] [expr {[dict get $r cap_delay] * 1e12}] \
                [expr {[dict get $r cell_slew] * 1e12}] [expr {[dict get $r cap_slew] * 1e12}]]
        }
        if {$name eq [lindex [dict keys [dict get $result cells]] 0]} {
            lappend L "" "!\[replay waveforms\]([report_file replay $result])"
        }
        lappend L ""
        lappend L {*}[replay_summary $result $name]
        if {$detail} { lappend L {*}[replay_sections $result $name] }
        dict for {o m} [dict get $c maxcap] {
            lappend L [format "max_capacitance of %s: %.2f fF, where the worse output transition reaches the kit's %.3f ns at a %.3f ns input." \
                $o [expr {[dict get $m max_capacitance] * 1e15}] [expr {[dict get $m max_transition] * 1e9}] \
                [expr {[dict get $m slew] * 1e9}]] ""
        }
    }
    if {[dict get $result design] ne ""} { lappend L {*}[design_lines $result] }
    lappend L "" "## Gates" ""
    lappend L "| gate | figure | reference | error | limit | result |" "|---|---|---|---|---|---|"
    foreach g $gates { lappend L [gate_row $g] }
    lappend L ""
    return [join $L \n]
}

# design_lines result -- the report's design section: how Yosys mapped the
# design (ABC's answer to -liberty), and the whole paths, OpenSTA against
# ngspice, with the mean signed error beside the worst and per stage.
proc ::chargesheet::flow::design_lines {result} {
    set top [dict get $result design]
    set m [dict get $result mapping]
    set from [expr {[dict exists $result design_from] ? [dict get $result design_from] : "flow/designs/$top.v"}]
    set L [list "## The design: $top ($from)" ""]
    set ans [dict get $m abc_liberty]
    set said [join [lrange [dict get $ans messages] 0 3] "; "]
    lappend L "Mapped by Yosys onto [join [lmap {c n} [dict get $m cells] { string cat "$n $c" }] {, }]\
        (method [dict get $m method]). ABC's answer to \`abc -liberty\`: [dict get $ans status]\
        [expr {[dict exists $ans signal] && [dict get $ans signal] ne "" ? "([dict get $ans signal], in [dict get $ans last_command])" : ""}];\
        it said: $said." ""
    lappend L "### Whole paths: OpenSTA vs ngspice on the extracted cells" ""
    lappend L "Every state of the inputs that reach the moving input's cone is simulated. Max analysis is gated" \
        "within 10 % of the slowest state (so no state is later than OpenSTA by more); min analysis, which takes" \
        "each arc's fastest \`when\` group and each pin's capacitance range at its minimum, within 10 % of the" \
        "fastest state, both sides (UNMET.md lists the paths it misses). Error = (STA - ngspice) / ngspice:" \
        "negative is OpenSTA early (fast); for min, against the fastest state." ""
    foreach an {max min} {
        if {![dict exists $result path_summary $an]} continue
        set sm [dict get $result path_summary $an]
        if {[dict get $sm paths] == 0} continue
        lappend L [format "**%s analysis: mean signed error %+.2f %%, worst %+.2f %% (%s), over %d paths; per stage %+.2f %% (%+.2f ps).**" \
            $an [expr {100 * [dict get $sm mean_err]}] [expr {100 * [dict get $sm worst_err]}] [dict get $sm worst] \
            [dict get $sm paths] [expr {100 * [dict get $sm mean_err_per_stage]}] [expr {1e12 * [dict get $sm mean_err_s_per_stage]}]] ""
    }
    lappend L {*}[select_form_lines $result -rows] {*}[select_stage_lines $result -table]
    if {[dict exists $result path_summary max stages]} {
        lappend L "Per cell and output edge (each stage once per path it is on): OpenSTA's stage delay beside the" \
            "simulated one, min analysis against the path's fastest state, max against its slowest (means over" \
            "the stages, with the range of the stage errors)." ""
        lappend L "| cell, output edge | stages | min: OpenSTA | fastest state | error (range) | max: OpenSTA | slowest state | error (range) |" \
            "|---|---|---|---|---|---|---|---|"
        dict for {k st} [dict get $result path_summary max stages] {
            set row [list $k [dict get $st n]]
            foreach an {min max} {
                if {![dict exists $result path_summary $an stages $k]} { lappend row - - -; continue }
                set s [dict get $result path_summary $an stages $k]
                lappend row [format "%.2f ps" [expr {1e12 * [dict get $s mean_sta]}]] \
                    [format "%.2f ps" [expr {1e12 * [dict get $s mean_sim]}]] \
                    [format "%+.2f %% (%+.2f to %+.2f %%)" [expr {100 * [dict get $s mean_err]}] \
                        [expr {100 * [dict get $s min_err]}] [expr {100 * [dict get $s max_err]}]]
            }
            lappend L "| [join $row { | }] |"
        }
        lappend L ""
    }
    lappend L "| path | analysis | states | STA | ngspice | error | stages | error / stage |" "|---|---|---|---|---|---|---|---|"
    foreach p [dict get $result paths] {
        if {[dict get $p sta] eq ""} continue
        lappend L [format "| %s %s -> %s %s | %s | %d | %.3f ps | %.3f ps | %+.2f %% | %d | %+.2f %% |" \
            [dict get $p from] [dict get $p from_edge] [dict get $p to] [dict get $p to_edge] [dict get $p analysis] \
            [llength [dict get $p states]] [expr {[dict get $p sta] * 1e12}] [expr {[dict get $p sim] * 1e12}] \
            [expr {100.0 * [dict get $p err]}] [dict get $p stages] [expr {100.0 * [dict get $p err_per_stage]}]]
    }
    lappend L ""
    return $L
}

# report_file kind result ?cell? -- the name of a corner's report file in
# reports/ (kind summary, replay, miller, the Miller map of a cell, or
# waveforms, the input waveforms side by side: report_waveform.tcl): each
# carries the corner's label LC (corner_lc), so that every corner's reports
# stand side by side: summary_LC.md, replay__LC.svg, miller_CELL__LC.svg,
# waveforms__LC.md.
proc ::chargesheet::flow::report_file {kind result {cell ""}} {
    set lc [corner_lc $result]
    switch -- $kind {
        summary   { return summary_$lc.md }
        replay    { return replay__$lc.svg }
        miller    { return miller_${cell}__$lc.svg }
        waveforms { return waveforms__$lc.md }
        default   { return -code error "report_file: unknown kind $kind (summary, replay, miller or waveforms)" }
    }
}

# publish_reports result root -- the corner's summary page, the replay plot
# and each characterised cell's Miller map, written to root/reports under
# the corner's names (report_file). Result: the files written.
proc ::chargesheet::flow::publish_reports {result root} {
    set copied {}
    foreach {path text} [report_texts $result $root] {
        lappend copied [::chargesheet::common::write_file $path $text]
    }
    return $copied
}

# report_texts result root -- what publish_reports writes, made and not
# written: {PATH TEXT ...}, each under root/reports by the corner's names
# (report_file): the summary page, the replay plot, each characterised
# cell's Miller map and the histogram of the corner's own checks.
proc ::chargesheet::flow::report_texts {result root} {
    set made [lmap {n c} [dict get $result cells] { expr {[dict exists $c char] ? $n : [continue]} }]
    set dir [file join $root reports]
    set out [list [file join $dir [report_file summary $result]] [summary $result]]
    lappend out [file join $dir [report_file replay $result]] [replay_svg $result]
    foreach name $made {
        lappend out [file join $dir [report_file miller $result $name]] [miller_svg $result $name]
    }
    # The error histogram of the corner's own checks (report_calibration.tcl).
    lappend out [file join $dir histograms_[corner_lc $result].svg] [checks_histogram $result]
    return $out
}
