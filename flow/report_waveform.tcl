# chargesheet::flow waveform report -- one corner's library characterised
# twice, with one input waveform and with another (linear ramps and the
# declared normalized_driver_waveform), side by side: per pin and edge the
# receiver replay's driven-node delay and slew errors, and the whole paths
# with their per-stage bias, each under both waveforms (part of
# chargesheet::flow, sourced by pkgIndex.tcl; `chargesheet compare`).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::check

namespace eval ::chargesheet::flow {}

# waveform_name result -- the name of the input waveform a result was
# characterised with: its `waveform`, "ramp" when it carries none (a result
# from before the declared waveforms).
proc ::chargesheet::flow::waveform_name {result} {
    if {[dict exists $result waveform] && [dict get $result waveform] ne ""} {
        return [dict get $result waveform]
    }
    return ramp
}

# waveform_text result -- the words that describe a result's input
# waveform: its name and its kit's recipe (`kit waveform recipe`), or
# "linear ramps" for a ramp result that carries none.
proc ::chargesheet::flow::waveform_text {result} {
    set name [waveform_name $result]
    if {[dict exists $result kit waveform recipe] && [dict size [dict get $result kit waveform recipe]]} {
        set r [dict get $result kit waveform recipe]
        if {[dict exists $r driver] && [dict exists $r r] && [dict exists $r c]} {
            return [format "**%s** (driver %s through %g kOhm into %g fF, its crossings at %d levels of the swing,\
                scaled per table transition)" $name [dict get $r driver] [expr {[dict get $r r] / 1e3}] \
                [expr {[dict get $r c] * 1e15}] [llength [dict get $r levels]]]
        }
        return "**$name** (recipe \`$r\`)"
    }
    return "**$name** ([expr {$name eq "ramp" ? "linear ramps" : "the result carries no recipe"}])"
}

# waveform_labels a b -- the column labels of two results: their waveform
# names, "NAME (1)" and "NAME (2)" when the names are the same.
proc ::chargesheet::flow::waveform_labels {a b} {
    set la [waveform_name $a]; set lb [waveform_name $b]
    if {$la eq $lb} { return [list "$la (1)" "$lb (2)"] }
    return [list $la $lb]
}

# limit_text class -- a gate class's limit as text ("5 % or 2 ps": the
# larger applies), read from the limit in use (check::limit).
proc ::chargesheet::flow::limit_text {class} {
    set l [::chargesheet::check::limit $class]
    set t [format "%g %%" [expr {100 * [dict get $l rel]}]]
    if {[dict get $l abs] > 0} { append t [format " or %g ps" [expr {1e12 * [dict get $l abs]}]] }
    return $t
}

# both a b -- one figure of both sides: "a" when they are equal, else "a / b".
proc ::chargesheet::flow::both {a b} {
    if {$a eq $b} { return $a }
    return "$a / $b"
}

# waveform_comparison ramp shaped -- the comparison of two results of one
# corner (the installed result dicts: flow::installed_result), the first
# before (as a rule with -waveform ramp), the second after (the declared
# waveform), as Markdown lines: a header naming both waveforms, per cell,
# pin and edge the receiver replay (waveform_replay_lines), and the whole
# paths (waveform_path_lines). An error when the corners differ.
proc ::chargesheet::flow::waveform_comparison {ramp shaped} {
    set corner [dict get $shaped corner]
    if {[dict get $ramp corner] ne $corner} {
        return -code error "waveform_comparison: results of two corners ([dict get $ramp corner], $corner)"
    }
    # The same cells and design, or the paths and pins compare nothing.
    foreach k {design cells} {
        set a [expr {[dict exists $ramp $k] ? [lsort [expr {$k eq "cells" ? [dict keys [dict get $ramp $k]] : [dict get $ramp $k]}]] : ""}]
        set b [expr {[dict exists $shaped $k] ? [lsort [expr {$k eq "cells" ? [dict keys [dict get $shaped $k]] : [dict get $shaped $k]}]] : ""}]
        if {$a ne $b} {
            return -code error "waveform_comparison at $corner: the two results hold other $k ($a; $b): run both on the same sample"
        }
    }
    lassign [waveform_labels $ramp $shaped] l1 l2
    set L [list "## Input waveforms side by side at $corner: $l1 and $l2" ""]
    lappend L "The corner's library characterised twice, each time checked by the same independent" \
        "simulations: before with [waveform_text $ramp]," \
        "after with [waveform_text $shaped]." \
        "Each figure below stands under both, before on the left." ""
    lappend L {*}[waveform_replay_lines $ramp $shaped [list $l1 $l2]]
    lappend L {*}[waveform_path_lines $ramp $shaped [list $l1 $l2]]
    return $L
}

# waveform_cells a b -- the cell names of two results: b's in its order,
# then those only a has.
proc ::chargesheet::flow::waveform_cells {a b} {
    set names [dict keys [dict get $b cells]]
    foreach n [dict keys [dict get $a cells]] { if {$n ni $names} { lappend names $n } }
    return $names
}

# replay_of result name -- a cell's receiver replay by pin and edge
# (replay_groups); empty when the result has no such cell or it was not
# characterised.
proc ::chargesheet::flow::replay_of {result name} {
    if {![dict exists $result cells $name receiver_replay]} { return {} }
    return [replay_groups [dict get $result cells $name receiver_replay]]
}

# waveform_replay_lines ramp shaped labels -- per cell, pin and edge: the
# receiver replay's worst driven-node delay and slew error (with its
# condition) and how many conditions meet each gate, under both results
# (replay_worst: the reduction of replay_summary and of the gates), and
# the totals over the library. Markdown lines; "-" where a side has no
# replay of that pin and edge.
proc ::chargesheet::flow::waveform_replay_lines {ramp shaped labels} {
    lassign $labels l1 l2
    set L [list "### Receiver replay: driven-node delay and slew, worst condition per pin and edge" ""]
    lappend L "The drivers of spec/brief.tcl drive each input pin loaded by the cell and then by the written" \
        "two-segment model (replay_summary of the full report). Errors are the model's against each condition's" \
        "worst side state, the largest in magnitude with its condition; within the gate: the conditions whose" \
        "error is within the class's limit (delay [limit_text delay], slew [limit_text slew], the larger applies)." ""
    set rows {}
    set tot [dict create]
    foreach name [waveform_cells $ramp $shaped] {
        set g1 [replay_of $ramp $name]; set g2 [replay_of $shaped $name]
        set keys [dict keys $g2]
        foreach k [dict keys $g1] { if {$k ni $keys} { lappend keys $k } }
        foreach key $keys {
            set cols [dict create]
            foreach side {1 2} g [list $g1 $g2] {
                foreach what {delay slew} {
                    if {![dict exists $g $key]} {
                        dict set cols $side n -
                        dict set cols $side $what -; dict set cols $side in_$what -
                        continue
                    }
                    set w [replay_worst [dict get $g $key] $what]
                    dict set cols $side n [dict get $w conditions]
                    dict set cols $side $what [format "%+.2f %% (%s)" [dict get $w err] [dict get $w at]]
                    dict set cols $side in_$what [dict get $w within]
                    dict incr tot "$side $what" [dict get $w within]
                    if {$what eq "delay"} { dict incr tot "$side n" [dict get $w conditions] }
                }
            }
            lappend rows [join [list "" $name {*}$key [both [dict get $cols 1 n] [dict get $cols 2 n]] \
                [dict get $cols 1 delay] [dict get $cols 2 delay] [dict get $cols 1 slew] [dict get $cols 2 slew] \
                [dict get $cols 1 in_delay] [dict get $cols 2 in_delay] \
                [dict get $cols 1 in_slew] [dict get $cols 2 in_slew] ""] " | "]
        }
    }
    if {![llength $rows]} { return [concat $L [list "Neither result has a receiver replay." ""]] }
    foreach side {1 2} label $labels {
        foreach k {n delay slew} { if {![dict exists $tot "$side $k"]} { dict set tot "$side $k" 0 } }
        lappend sums [format "%s %d and %d of %d" $label [dict get $tot "$side delay"] \
            [dict get $tot "$side slew"] [dict get $tot "$side n"]]
    }
    lappend L "**Conditions within the delay and the slew gate: [join $sums {; }].**" ""
    lappend L "| cell | pin | edge | conditions | node delay error, $l1 | node delay error, $l2 |\
        node slew error, $l1 | node slew error, $l2 | within the delay gate, $l1 | $l2 |\
        within the slew gate, $l1 | $l2 |"
    lappend L "|---|---|---|---|---|---|---|---|---|---|---|---|"
    return [concat $L [lmap r $rows { string trim $r }] [list ""]]
}

# path_figures result an -- one analysis's whole paths (max or min) of a
# result: dict {paths N mean E worst E at TEXT beyond K}, E signed
# fractions from path_summary, K the paths (with an OpenSTA figure) whose
# error lies outside the path class's limit (check::limit path, against the
# path's reference state); "" when the result has none.
proc ::chargesheet::flow::path_figures {result an} {
    if {![dict exists $result path_summary $an] || [dict get $result path_summary $an paths] == 0} { return "" }
    set sm [dict get $result path_summary $an]
    set lim [::chargesheet::check::limit path]
    set beyond 0
    foreach p [expr {[dict exists $result paths] ? [dict get $result paths] : {}}] {
        if {[dict get $p analysis] ne $an || [dict get $p sta] eq ""} continue
        incr beyond [expr {![dict get [::chargesheet::check::compare [dict get $p sta] [dict get $p sim] $lim] pass]}]
    }
    return [dict create paths [dict get $sm paths] mean [dict get $sm mean_err] worst [dict get $sm worst_err] \
        at [dict get $sm worst] beyond $beyond]
}

# stage_text s -- a per-stage summary (path_summary AN stages KEY) as
# "mean % (min to max %)".
proc ::chargesheet::flow::stage_text {s} {
    return [format "%+.2f %% (%+.2f to %+.2f %%)" [expr {100 * [dict get $s mean_err]}] \
        [expr {100 * [dict get $s min_err]}] [expr {100 * [dict get $s max_err]}]]
}

# waveform_path_lines ramp shaped labels -- the whole paths under both
# results: per analysis the path count, the mean and worst signed error and
# the paths beyond the path limit (path_figures); per cell, output edge and
# analysis (max, then min) the per-stage bias (path_summary AN stages:
# mean, min and max stage error) and the change of its mean. Markdown
# lines.
proc ::chargesheet::flow::waveform_path_lines {ramp shaped labels} {
    lassign $labels l1 l2
    set L [list "### Whole paths: OpenSTA vs ngspice" ""]
    set rows {}
    foreach an {max min} {
        set f1 [path_figures $ramp $an]; set f2 [path_figures $shaped $an]
        if {$f1 eq "" && $f2 eq ""} continue
        set row [list $an]
        lappend row [both [expr {$f1 eq "" ? "-" : [dict get $f1 paths]}] [expr {$f2 eq "" ? "-" : [dict get $f2 paths]}]]
        foreach k {mean worst beyond} {
            foreach f [list $f1 $f2] {
                if {$f eq ""} { lappend row -; continue }
                lappend row [switch -- $k {
                    mean    { format "%+.2f %%" [expr {100 * [dict get $f mean]}] }
                    worst   { format "%+.2f %% (%s)" [expr {100 * [dict get $f worst]}] [dict get $f at] }
                    beyond  { dict get $f beyond }
                }]
            }
        }
        lappend rows "| [join $row { | }] |"
    }
    if {![llength $rows]} { return [concat $L [list "Neither result has whole paths." ""]] }
    lappend L "Error = (STA - ngspice) / ngspice, max analysis against the path's slowest state, min against its" \
        "fastest (the full report's design section); beyond: outside the path limit ([limit_text path])." ""
    lappend L "| analysis | paths | mean signed error, $l1 | $l2 | worst, $l1 | $l2 | beyond the limit, $l1 | $l2 |" \
        "|---|---|---|---|---|---|---|---|" {*}$rows ""
    lappend L "Per-stage bias per cell and output edge (each stage once per path it is on): the mean stage error" \
        "with its range, and the change of the mean in points." ""
    lappend L "| cell, output edge | analysis | stages | $l1 | $l2 | change of the mean |" "|---|---|---|---|---|---|"
    set keys {}
    foreach r [list $shaped $ramp] {
        foreach an {max min} {
            if {![dict exists $r path_summary $an stages]} continue
            foreach k [dict keys [dict get $r path_summary $an stages]] { if {$k ni $keys} { lappend keys $k } }
        }
    }
    foreach k $keys {
        foreach an {max min} {
            set a [expr {[dict exists $ramp path_summary $an stages $k] ? [dict get $ramp path_summary $an stages $k] : ""}]
            set b [expr {[dict exists $shaped path_summary $an stages $k] ? [dict get $shaped path_summary $an stages $k] : ""}]
            if {$a eq "" && $b eq ""} continue
            set d -
            if {$a ne "" && $b ne ""} {
                set d [format "%+.2f" [expr {100 * ([dict get $b mean_err] - [dict get $a mean_err])}]]
            }
            lappend L "| $k | $an | [both [expr {$a eq "" ? "-" : [dict get $a n]}] [expr {$b eq "" ? "-" : [dict get $b n]}]]\
                | [expr {$a eq "" ? "-" : [stage_text $a]}] | [expr {$b eq "" ? "-" : [stage_text $b]}] | $d |"
        }
    }
    lappend L ""
    return $L
}

# publish_comparison ramp shaped ?-dir DIR? -- write waveform_comparison to
# DIR/reports (default: the repository) under the corner's name
# (report_file waveforms: waveforms__LC.md). Result: the file written.
proc ::chargesheet::flow::publish_comparison {ramp shaped args} {
    set a [::chargesheet::common::parse_key_args flow::publish_comparison $args {-dir} {}]
    set root [dict get [dict merge [dict create -dir [::chargesheet::common::root]] [dict get $a opts]] -dir]
    set dir [file join $root reports]
    file mkdir $dir
    return [::chargesheet::common::write_file [file join $dir [report_file waveforms $shaped]] \
        [join [waveform_comparison $ramp $shaped] \n]]
}
