# chargesheet::flow summary -- reports/summary_<LC>.md, the one page per
# corner a reader needs at a glance: per cell and arc kind, every check's
# worst gate beside its limit, and the Miller part's headline per pin and
# edge. The full tables stay in the build folder (report.tcl, report.md).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::check

namespace eval ::chargesheet::flow {
    # The check kinds of the summary, in the order it lists them: a gate
    # belongs to the first whose pattern (a regexp on the gate's name)
    # matches; a gate none matches is listed as "other", never dropped.
    variable check_kinds {
        sign-off          {Magic DRC|KLayout |Netgen LVS}
        "second definition" {the second definition}
        "NLDM midpoints"  {(cell_rise|cell_fall|rise_transition|fall_transition|constraint\S*): bilinear}
        "receiver tables" {receiver_capacitance\d_(rise|fall): bilinear}
        AC                {vs AC$|output capacitance: written}
        replay            {replay (weak|strong):}
        "receiver replay" {receiver replay:}
        range             {capacitance_range}
        max_capacitance   {max_capacitance:}
        timing_sense      {timing_sense}
        "when groups"     {when \S+: (names one|states where sdf_cond)}
        "per-cell = merged" {^Liberty \S+ equals its cell in }
        "deck setup"      {^deck setup:}
        "input waveform"  {^waveform \S+ \S+: written normalized_driver_waveform}
        tools             {^(OpenSTA|Yosys|Icarus) }
        contention        {^contention }
        presence          {presence: written tables without their midpoint gate}
        "left out"        {^left out of the library: }
        "kit medians"     {median \S+: project vs the kit's shipped tables}
        "whole paths max" {^path .*\(max\)}
        "whole paths min" {^path .*\(min\)}
    }
}

# check_kind name -- the check kind of a gate (check_kinds), or "other".
proc ::chargesheet::flow::check_kind {name} {
    variable check_kinds
    dict for {kind re} $check_kinds {
        if {[regexp -- $re $name]} { return $kind }
    }
    return other
}

# arc_kind name cell char -- the arc kind (Liberty timing_type) a gate of
# `cell` checks: the arc its name gives ("cs_x A1->Y cell_rise: ..."), or
# the kinds of the arcs from the pin it names ("cs_x A1 rise replay ...",
# joined by "/"), or "cell" for a gate of the whole cell (sign-off, tools).
proc ::chargesheet::flow::arc_kind {name cell char} {
    if {![string match "$cell *" $name]} { return cell }
    set words [split [string range $name [string length "$cell "] end] " :"]
    set word [lindex $words 0]
    if {![regexp {^(\S+)->(\S+)$} $word -> from to]} { set from $word; set to "" }
    set kinds {}
    foreach a [expr {[dict exists $char arcs] ? [dict get $char arcs] : {}}] {
        if {[dict get $a from] eq $from && ($to eq "" || [dict get $a to] eq $to)} {
            lappend kinds [dict get $a timing_type]
        }
    }
    # A gate that names its group's kind after the arc ("A->Z
    # three_state_enable cell_rise: ...") is of that kind alone.
    if {[lindex $words 1] in $kinds} { return [lindex $words 1] }
    return [expr {[llength $kinds] ? [join [lsort -unique $kinds] /] : "cell"}]
}

# gate_use g -- a gate's error relative to its bound: |err| / bound; a count
# 0 when met, Inf when not.
proc ::chargesheet::flow::gate_use {g} {
    if {[dict get $g class] eq "count" || [dict get $g bound] == 0} {
        return [expr {[dict get $g err] == 0 ? 0.0 : Inf}]
    }
    return [expr {abs([dict get $g err]) / double([dict get $g bound])}]
}

# left_out_lines units -- Markdown lines: the models left out of the
# library (check::left_out_units), each with its gates' count and worst
# gate; none: one line saying so.
proc ::chargesheet::flow::left_out_lines {units} {
    if {![llength $units]} { return [list "Left out of the library: nothing." ""] }
    set L [list "Left out of the library (each model whose accuracy gate missed; the gates below check what was\
        written):" "" "| item | unit | gates missed | worst gate | figure | error | bound |" "|---|---|---|---|---|---|---|"]
    foreach u $units {
        set w [lindex [worst_gates [dict get $u gates]] 0]
        set c [dict get $w class]
        set unit [expr {[string match cap* $c] ? "cap" : $c}]
        lappend L [format "| %s | %s | %d | %s | %s (ref %s) | %+.2f %% | ±%s |" [dict get $u item] [dict get $u kind] \
            [llength [dict get $u gates]] [::chargesheet::check::gate_label $w] [fmt $unit [dict get $w got]] \
            [fmt $unit [dict get $w want]] [expr {100 * [dict get $w rel_err]}] [fmt $unit [dict get $w bound]]]
    }
    return [concat $L [list ""]]
}

# superseded_lines result -- Markdown lines: what a pass before the last
# (on the library with the models since left out) missed beyond those
# models, which no unit leaves out: the count per check kind and the worst;
# none: nothing.
proc ::chargesheet::flow::superseded_lines {result} {
    if {![dict exists $result superseded]} { return {} }
    set L {}
    foreach p [dict get $result superseded] {
        set gs [dict get $p gates]
        if {![llength $gs]} continue
        set w [lindex [worst_gates $gs] 0]
        set kinds [dict create]
        foreach g $gs { dict incr kinds [check_kind [dict get $g name]] }
        lappend L [format "Before leaving those out (pass %d, the library as measured%s): %d more gate(s) missed, %s;\
            worst %s, %+.2f %%. The gates above are on what was written." [dict get $p pass] \
            [expr {[dict get $p design] eq "" ? "" : ", design [dict get $p design]"}] [llength $gs] \
            [join [lmap {k n} $kinds { string cat "$n " $k }] ", "] [::chargesheet::check::gate_label $w] \
            [expr {100 * [dict get $w rel_err]}]] ""
    }
    return $L
}

# summary_row kind check gates failed cell -- the Markdown row of one check:
# its gate count, the worst gate (largest gate_use) with its figure, error
# and bound, and pass or FAIL. failed: the labels of the run's failed gates
# (failed_gates; check::gate_label), as dict keys.
# cell: the gates' cell, whose name the worst gate is shown without, as
# it is without its corner ("A->Y cell_rise").
proc ::chargesheet::flow::summary_row {kind check gates failed cell} {
    set worst ""
    foreach g $gates {
        if {$worst eq "" || [gate_use $g] > [gate_use $worst]} { set worst $g }
    }
    set nfail [llength [lmap g $gates { expr {[dict exists $failed [::chargesheet::check::gate_label $g]] ? 1 : [continue]} }]]
    set result [expr {$nfail ? "**FAIL** $nfail" : "pass"}]
    set c [dict get $worst class]
    set u [expr {[string match cap* $c] ? "cap" : $c}]
    # The worst gate's name without its cell and its explanation.
    set short [dict get $worst name]
    if {$cell ne "" && [string match "$cell *" $short]} { set short [string range $short [string length "$cell "] end] }
    regsub { vs .*$} [lindex [split $short :] 0] "" short
    # Without its corner too: the page is one corner's.
    set short [string trim $short]
    set use [gate_use $worst]
    if {$c eq "count"} {
        set fig "[dict get $worst got] (want [dict get $worst want])"
        set err [dict get $worst err]
        set bound "= [dict get $worst want]"
    } else {
        set fig "[fmt $u [dict get $worst got]] (ref [fmt $u [dict get $worst want]])"
        set err [format "%+.2f %%" [expr {100 * [dict get $worst rel_err]}]]
        set b [fmt $u [dict get $worst bound]]
        set bound "±$b"
    }
    set ratio -
    if {$use != Inf} { set ratio [format %.2f $use] }
    set row "| $check | [llength $gates] | [string trim $short] | $fig | $err | $bound | $ratio | $result |"
    return [expr {$kind eq "" ? $row : "| $kind $row"}]
}

# summary_table gates cell char failed -- the rows of one cell's gates (cell
# "": the run's own, which have no arc kind), keyed by arc kind ("cell"
# first) and check kind.
proc ::chargesheet::flow::summary_table {gates cell char failed} {
    variable check_kinds
    set groups [dict create]
    foreach g $gates {
        set kind [expr {$cell eq "" ? "" : [arc_kind [dict get $g name] $cell $char]}]
        dict lappend groups [list $kind [check_kind [dict get $g name]]] $g
    }
    set order [concat [dict keys $check_kinds] other]
    set keys [lsort -command [list apply {{order a b} {
        lassign $a ka ca; lassign $b kb cb
        if {$ka ne $kb} {
            if {$ka eq "cell"} { return -1 }
            if {$kb eq "cell"} { return 1 }
            return [string compare $ka $kb]
        }
        return [expr {[lsearch -exact $order $ca] - [lsearch -exact $order $cb]}]
    }} $order] [dict keys $groups]]
    # The run's own gates (cell "") check no arc: no arc kind column.
    set L [list "| check | gates | worst gate | figure | error | bound | err/bound | result |" \
        "|---|---|---|---|---|---|---|---|"]
    if {$cell ne ""} { set L [lmap l $L p {"| arc kind " "|---"} { string cat $p $l }] }
    # Per arc kind, the checks whose every gate is a count at its want
    # (sign-off, tools, ...) share one row: the page stays short.
    set zero [dict create]
    foreach k $keys {
        if {[zero_counts [dict get $groups $k]]} { dict lappend zero [lindex $k 0] $k }
    }
    set done {}
    foreach k $keys {
        set kind [lindex $k 0]
        if {[dict exists $zero $kind] && [llength [dict get $zero $kind]] > 1 && $k in [dict get $zero $kind]} {
            if {$kind in $done} continue
            lappend done $kind
            lappend L [zero_counts_row $kind [dict get $zero $kind] $groups $cell]
            continue
        }
        lappend L [summary_row $kind [lindex $k 1] [dict get $groups $k] $failed $cell]
    }
    return $L
}

# zero_counts gates -- 1 when every gate is a count that passed at its want.
proc ::chargesheet::flow::zero_counts {gates} {
    foreach g $gates {
        if {[dict get $g class] ne "count" || ![dict get $g pass] || [dict get $g got] != [dict get $g want]} { return 0 }
    }
    return 1
}

# zero_counts_row kind keys groups cell -- one row for the checks `keys`
# (each {kind check}) of one arc kind whose gates are all counts at their
# want: the checks named, their gates counted.
proc ::chargesheet::flow::zero_counts_row {kind keys groups cell} {
    set n 0
    foreach k $keys { incr n [llength [dict get $groups $k]] }
    set row "| counts: [join [lmap k $keys { lindex $k 1 }] {, }] | $n | every one at its want | - | 0 | = want | 0.00 | pass |"
    return [expr {$cell eq "" ? $row : "| $kind $row"}]
}

# miller_headline receiver -- per pin and edge, the largest Miller share
# (Miller part / switching value) of C1 and of C2 over the transition x
# load table, where it is, and its lowest (negative: fast inputs, the
# output has barely moved). Markdown rows "| pin | edge | C1 | C2 |".
proc ::chargesheet::flow::miller_headline {receiver} {
    set L {}
    dict for {pin p} $receiver {
        foreach e {rise fall} {
            set cols {}
            foreach w {1 2} {
                set hi ""; set lo ""
                dict for {to a} [dict get $p arcs] {
                    foreach s [dict get $p slews] crow [dict get $a $e c$w] mrow [dict get $a $e miller_c$w] {
                        foreach l [dict get $p loads $to] cv $crow mv $mrow {
                            set sh [expr {$cv != 0 ? $mv / $cv : 0.0}]
                            set at [list $sh $mv $s $l $to]
                            if {$hi eq "" || $sh > [lindex $hi 0]} { set hi $at }
                            if {$lo eq "" || $sh < [lindex $lo 0]} { set lo $at }
                        }
                    }
                }
                lassign $hi sh mv s l to
                set out [expr {[dict size [dict get $p arcs]] > 1 ? " ($to)" : ""}]
                lappend cols [format "%+.1f %% (%+.3f fF) at %.0f ps, %.3g fF%s; lowest %+.1f %%" \
                    [expr {100 * $sh}] [expr {1e15 * $mv}] [expr {1e12 * $s}] [expr {1e15 * $l}] $out \
                    [expr {100 * [lindex $lo 0]}]]
            }
            lappend L "| $pin | $e | [join $cols { | }] |"
        }
    }
    return $L
}

# corner_lc result -- the corner label of a result (the kit Liberty's name,
# e.g. tt_025C_1v80), from the one corner table (kit::corners, the spec's
# `corners`).
proc ::chargesheet::flow::corner_lc {result} {
    set corner [dict get $result corner]
    set corners [::chargesheet::kit::corners]
    if {![dict exists $corners $corner liberty]} {
        return -code error "corner $corner: not in the corner table, spec/brief.tcl `corners` ([dict keys $corners])"
    }
    return [dict get $corners $corner liberty]
}

# maxcap_line kit name char -- each output's max_capacitance (taken with the
# input at the kit's max transition) beside the kit's equivalent cell's
# (the description's kit_equivalent), as a ratio: a sanity figure, no gate.
# A ratio that cannot be made is said, naming what is missing (no
# description, or the kit's figure not read), never left out silently.
proc ::chargesheet::flow::maxcap_line {kit name char} {
    set eq ""
    set why ""
    if {[catch {::chargesheet::cells::describe $name} d]} {
        set why "no description of $name"
    } elseif {[dict exists $d kit_equivalent]} {
        set eq [dict get $d kit_equivalent]
    }
    set theirs ""
    if {$eq ne "" && [catch {::chargesheet::kit::cell_max_capacitance $kit $eq} theirs]} {
        # The kit's file by its name only: a report holds no path of this machine.
        set lib [expr {[dict exists $kit liberty] ? [dict get $kit liberty] : ""}]
        set why "the kit's $eq not read from [file tail $lib]: [string map [list $lib [file tail $lib]] $theirs]"
        set theirs ""
    }
    set parts {}
    dict for {pin p} [expr {[dict exists $char pins] ? [dict get $char pins] : {}}] {
        if {![dict exists $p max_capacitance]} continue
        set ours [dict get $p max_capacitance]
        set t [format "%s %.1f fF" $pin [expr {$ours * 1e15}]]
        if {$theirs ne ""} {
            append t [format " (the kit's %s: %.1f fF, ratio %.2f)" $eq [expr {$theirs * 1e15}] [expr {$ours / $theirs}]]
        }
        lappend parts $t
    }
    if {![llength $parts]} { return "" }
    return "max_capacitance, with the input at the kit's max transition: [join $parts {; }].[expr {$why eq "" ? "" : " No ratio: $why."}]"
}

# state_spread_lines char -- what an arc's default group (the worst side
# state) hides: per arc with when groups and delay table, the state that
# is fastest at the table's centre, the default's value there beside it
# (a group with one when group, of an arc written per sense, is its state),
# and the largest shortfall (default - state) / default of any state at any
# point of the table (of 40 ps where the default is below it: the delay
# floor over its bound); an arc whose shortfall stays under 0.05 %
# everywhere hides nothing and has no row. Empty when no arc has a row.
proc ::chargesheet::flow::state_spread_lines {char} {
    # Near zero (a slow input at ff) a share means nothing: below the delay
    # class's floor over its relative bound (2 ps / 5 % = 40 ps) the
    # shortfall is taken of that.
    set lim [::chargesheet::check::limit delay]
    set floor [expr {[dict get $lim abs] / [dict get $lim rel]}]
    set rows {}
    foreach a [expr {[dict exists $char arcs] ? [dict get $char arcs] : {}}] {
        # A group of an arc written per sense with one state hides nothing.
        if {![dict exists $a when_groups] || [llength [dict get $a when_groups]] < 2} continue
        foreach kind {cell_rise cell_fall} {
            set t [dict get $a $kind]
            set i [expr {[llength $t] / 2}]; set j [expr {[llength [lindex $t 0]] / 2}]
            set dc [lindex $t $i $j]
            set fast ""
            set worst 0.0
            foreach g [dict get $a when_groups] {
                set gt [dict get $g $kind]
                set v [lindex $gt $i $j]
                if {$fast eq "" || $v < [lindex $fast 1]} { set fast [list [dict get $g when] $v] }
                foreach rd $t rg $gt {
                    foreach d $rd x $rg {
                        set worst [expr {max($worst, ($d - $x) / max($d, $floor))}]
                    }
                }
            }
            # An arc whose states all hold the default's values (the MUX2's
            # data arcs) hides nothing: no row.
            if {$worst < 0.0005} continue
            lappend rows [format "| %s->%s | %s | %d | %s | %.2f ps | %.2f ps | %.1f %% | %.1f %% |" \
                [dict get $a from] [dict get $a to] $kind [llength [dict get $a when_groups]] [lindex $fast 0] \
                [expr {$dc * 1e12}] [expr {[lindex $fast 1] * 1e12}] \
                [expr {100 * ($dc - [lindex $fast 1]) / $dc}] [expr {100 * $worst}]]
        }
    }
    if {![llength $rows]} { return {} }
    return [list "State-dependent arcs: one \`when\` group per sensitising side state beside the default group" \
        "(the worst state, for tools that ignore conditions). At the table's centre, the fastest state against the" \
        "default, and the largest shortfall of any state at any point (of 40 ps where the default is smaller: the" \
        "delay class's floor over its bound): what min analysis would lose without them." "" \
        "| arc | table | states | fastest at centre | default | fastest | below default | largest over the table |" \
        "|---|---|---|---|---|---|---|---|" {*}$rows ""]
}

# summary_runs result -- the sentence naming the run(s) whose figures the
# page shows (" Made by run ID." or " Made by runs ID (CELL, ...), ..."):
# each cell's last run, which the corner's folder keeps, and the run of the
# library's own gates (design, whole paths) where no cell names it. ""
# when the result names no run. flow/docs_figures.tcl reads it, so that
# README.md and docs/ name the run each figure came from.
proc ::chargesheet::flow::summary_runs {result} {
    set by [dict create]
    dict for {name c} [dict get $result cells] {
        if {[dict exists $c run] && [dict get $c run] ne ""} { dict lappend by [dict get $c run] $name }
    }
    if {![catch {dict get $result run id} last] && $last ne "" && ![dict exists $by $last]} {
        dict set by $last {}
    }
    if {![dict size $by]} { return "" }
    if {[dict size $by] == 1} { return " Made by run [lindex [dict keys $by] 0]." }
    set parts [lmap {id cells} $by {
        string cat $id " (" [expr {[llength $cells] ? [join $cells {, }] : "the library's own gates"}] ")"
    }]
    return " Made by runs [join $parts {, }]."
}

# summary result -- the Markdown text of reports/summary_<LC>.md from a
# corner's merged result (load): the gates of what was written, and the
# models left out of the library with the gates they missed.
proc ::chargesheet::flow::summary {result} {
    set k [dict get $result kit]
    set corner [dict get $result corner]
    set cells [dict get $result cells]
    set gates [dict get $result gates]
    set failedset [dict create]
    foreach g [failed_gates $gates] { dict set failedset [::chargesheet::check::gate_label $g] 1 }
    set failed [dict size $failedset]
    set leftout [expr {[dict exists $result left_out] ? [dict get $result left_out] : {}}]
    set whole [::chargesheet::check::left_out_cells $leftout]
    set written [lmap n [dict keys $cells] { expr {$n in $whole || ![dict exists $cells $n char] ? [continue] : $n} }]
    set L {}
    lappend L "# chargesheet at $corner ([dict get $k library_name]): summary" ""
    lappend L "VDD [dict get $k vdd] V, [dict get $k temperature] C, RC [dict get $k rc]; cells written:\
        [join $written {, }][expr {[llength $whole] ? "; left out of the library: [join $whole {, }]" : ""}].\
        Written by \`tclsh bin/chargesheet run -publish\` from the project's own runs.\
        **[llength $gates] gates on what was written: $failed failed. [llength $leftout] model(s) left out of\
        the library** (below, and \[UNMET.md\](../UNMET.md)).[summary_runs $result]" ""
    lappend L {*}[left_out_lines $leftout]
    lappend L {*}[superseded_lines $result]
    lappend L "Per cell, arc kind (Liberty timing_type; \"cell\": the whole cell) and check: the worst gate\
        (largest error relative to its bound), its figure\
        beside the reference, and the result (pass or FAIL).\
        The full tables (every receiver table, replay and range condition, every path) are in the build\
        folder: \`build/flow/$corner/report.md\`, written by every run. Per cell and pin, the Miller part\
        (switching - held) as a share of the switching C1 and C2: the largest over the transition x load\
        table, and the lowest." ""
    set own [split_gates [dict get $result gates] [dict keys $cells]]
    dict for {name c} $cells {
        set char [expr {[dict exists $c char] ? [dict get $c char] : {}}]
        set kinds [dict create]
        foreach a [expr {[dict exists $char arcs] ? [dict get $char arcs] : {}}] { dict incr kinds [dict get $a timing_type] }
        set arcs [join [lmap {t m} [lsort -stride 2 $kinds] { string cat "$m $t" }] {, }]
        lappend L "## $name" ""
        if {[dict exists $c layout]} {
            set lay [dict get $c layout]
            lappend L [format "%.2f x %.2f um; arcs: %s." [dict get $lay width] [dict get $lay height] \
                [expr {$arcs eq "" ? "none (no models)" : $arcs}]] ""
        }
        set parts [lmap u $leftout { expr {[dict get $u cell] eq $name && [dict get $u kind] ne "cell" ? [dict get $u item] : [continue]} }]
        if {$name in $whole} {
            lappend L "**Left out of the library at this corner** (above): no model of it is written; its sign-off\
                and measurement are shown." ""
        } elseif {[llength $parts]} {
            lappend L "Left out of the library at this corner (above): [join $parts {; }]." ""
        }
        if {![dict exists $c char]} {
            lappend L "**Stopped before extraction: [dict get $c stopped].**" ""
        } else {
            set m [maxcap_line [dict get $result kit] $name $char]
            if {$m ne ""} { lappend L $m "" }
            # A cell left out whole: its measurements are in the full report
            # (the page stays short), its Miller map is linked below.
            if {$name ni $whole} {
                lappend L {*}[state_spread_lines $char]
                lappend L {*}[passgate_section $result $name]
            }
        }
        if {[llength [dict get $own $name]]} {
            lappend L {*}[summary_table [dict get $own $name] $name $char $failedset] ""
        }
        if {[dict exists $c receiver] && $name in $whole} {
            lappend L "Miller part: map \[[report_file miller $result $name]\]([report_file miller $result $name]);\
                the measurements of a cell left out whole are in the full report (\`build/flow/$corner/report.md\`)." ""
        } elseif {[dict exists $c receiver]} {
            lappend L "Miller part (as above), map \[[report_file miller $result $name]\]([report_file miller $result $name]):" ""
            lappend L "| pin | edge | C1 | C2 |" "|---|---|---|---|"
            lappend L {*}[miller_headline [dict get $c receiver]] ""
        }
    }
    if {[llength [dict get $own ""]]} {
        set top [dict get $result design]
        lappend L "## Library and design[expr {$top ne "" ? " ($top)" : ""}]" ""
        foreach an {max min} {
            if {![dict exists $result path_summary $an paths] || [dict get $result path_summary $an paths] == 0} continue
            set sm [dict get $result path_summary $an]
            lappend L [format "- Whole paths, %s analysis: %d paths, mean signed error %+.2f %%, worst %+.2f %% (%s)." \
                $an [dict get $sm paths] [expr {100 * [dict get $sm mean_err]}] \
                [expr {100 * [dict get $sm worst_err]}] [dict get $sm worst]]
        }
        lappend L "" {*}[select_form_lines $result] {*}[select_stage_lines $result]
        lappend L {*}[summary_table [dict get $own ""] "" {} $failedset] ""
    }
    lappend L "Speed: \[speed.md\](speed.md). Not yet met or not yet built: \[UNMET.md\](../UNMET.md)." ""
    return [join $L \n]
}
