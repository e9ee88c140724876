# report_calibration.tcl -- the calibration report and the error
# histograms (part of chargesheet::flow, sourced by pkgIndex.tcl):
# every median beside its bound, the worst point, the pin capacitances
# beside the kit's, and what explains the gaps, measured (extraction:
# extracted against plain; the representative pin-capacitance window
# against the kit's values; the three-state disable convention). The
# histograms: one per netlist kind against the kit's tables, and one of the
# project's own checks (independent decks against the written tables,
# every cell of a corner's main job).

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::write

namespace eval ::chargesheet::flow {}

# calib_pct x -- a fraction as a signed percentage with one decimal.
proc ::chargesheet::flow::calib_pct {x} { return [format "%+.1f %%" [expr {100.0 * $x}]] }

# calibration_kinds_of result -- the netlist kinds the result's cells hold,
# in the spec's order.
proc ::chargesheet::flow::calibration_kinds_of {result} {
    set have [lsort -unique [lmap {n c} [dict get $result cells] { dict get $c netlist_kind }]]
    return [lmap k [dict get [::chargesheet::check::calibration_spec] netlists] { expr {$k in $have ? $k : [continue]} }]
}

# calibration_medians c -- one calibration cell's medians: dict KIND ->
# {median M n N worst W at TEXT} per table kind, then pooled (kit_median
# over its compared rows; `at` names the worst point's arc, table, slew
# and load).
proc ::chargesheet::flow::calibration_medians {c} {
    set out [dict create]
    set all {}
    set where [dict create]
    foreach r [dict get $c compare rows] {
        foreach pt [dict get $r points] {
            lassign $pt s l k o e
            set at [format "%s->%s %s %s, slew %.4g ns, load %.4g pF (kit %.4g ns, project %.4g ns)" \
                [dict get $r from] [dict get $r to] [dict get $r timing_type] [dict get $r table] \
                [expr {$s * 1e9}] [expr {$l * 1e12}] [expr {$k * 1e9}] [expr {$o * 1e9}]]
            dict lappend where [dict get $r kind] [list $e $at]
            lappend all [list $e $at]
        }
    }
    dict set where pooled $all
    dict for {kind pts} $where {
        set m [::chargesheet::check::kit_median [lmap p $pts { lindex $p 0 }]]
        dict set out $kind [dict merge $m [dict create at [lindex $pts [dict get $m worst_index] 1]]]
    }
    return $out
}

# calibration_report result -- the Markdown text of a corner's calibration
# report (reports/calibration_<LC>.md).
proc ::chargesheet::flow::calibration_report {result} {
    set spec [::chargesheet::check::calibration_spec]
    set lc [corner_lc $result]
    set lines [list "# Calibration against the kit's shipped tables, $lc" ""]
    lappend lines "Run [dict get $result run id] (`tclsh bin/chargesheet calibrate -corner [dict get $result corner]`):\
        the kit's cells [join [lsort -unique [lmap {n c} [dict get $result cells] { dict get $c kit_cell }]] {, }]\
        through the project's pipeline, the pins driven with the kit's own driver waveform\
        `[dict get $result waveform]` (its Liberty's driver_waveform_rise/fall), every point of each\
        kit table (7 x 7) compared with the written table at the same slew and load (the written\
        tables are taken on a superset of the kit's points: each interval split as the project's own)." ""
    lappend lines "The error of a point is (project - kit) / max(|kit|, [format %g [expr {[dict get $spec floor] * 1e12}]] ps):\
        a kit entry near zero or negative (the disable delays) is judged against the brief's absolute\
        floor instead of its own size. Bounds: median within ±10 % (extracted), ±25 % (plain),\
        per table kind and pooled; enable and disable kept apart. A three-state output's load index\
        holds its own capacitance, in the kit's tables and the project's\
        (`three_state_cap_add_to_load_index`): the project simulates the kit's external loads (its\
        index less the kit's Z capacitance) and compares the two tables point by point at the same\
        external load." ""
    lappend lines "| cell | netlist | table kind | points | median | bound | worst point | where | verdict |" \
        "|---|---|---|---|---|---|---|---|---|"
    set bound [dict create extracted 10 plain 25]
    dict for {name c} [dict get $result cells] {
        if {![dict exists $c compare]} continue
        set b [dict get $bound [dict get $c netlist_kind]]
        dict for {kind m} [calibration_medians $c] {
            set ok [expr {abs([dict get $m median]) <= $b / 100.0}]
            lappend lines "| [dict get $c kit_cell] | [dict get $c netlist_kind] | $kind | [dict get $m n] |\
                [calib_pct [dict get $m median]] | ±$b % | [calib_pct [dict get $m worst]] | [dict get $m at] |\
                [expr {$ok ? "pass" : "**miss**"}] |"
        }
    }
    lappend lines "" "## Per arc" "" "Median (worst point) of each table of each compared group:" "" \
        "| cell | netlist | arc | group | cell_rise | cell_fall | rise_transition | fall_transition |" \
        "|---|---|---|---|---|---|---|---|"
    dict for {name c} [dict get $result cells] {
        if {![dict exists $c compare]} continue
        set groups [dict create]
        foreach r [dict get $c compare rows] {
            set m [::chargesheet::check::kit_median [lmap pt [dict get $r points] { lindex $pt 4 }]]
            dict set groups [list [dict get $r from]->[dict get $r to] [dict get $r timing_type] [dict get $r sense] \
                [dict get $r group]] [dict get $r table] \
                "[calib_pct [dict get $m median]] ([calib_pct [dict get $m worst]])"
        }
        dict for {g tabs} $groups {
            lassign $g arc type sense group
            set cols [lmap t {cell_rise cell_fall rise_transition fall_transition} {
                expr {[dict exists $tabs $t] ? [dict get $tabs $t] : "-"}
            }]
            lappend lines "| [dict get $c kit_cell] | [dict get $c netlist_kind] | $arc $type $sense | $group | [join $cols { | }] |"
        }
        foreach s [dict get $c compare skipped] { lappend lines "| [dict get $c kit_cell] | [dict get $c netlist_kind] | $s, not compared | | | | | |" }
    }
    lappend lines {*}[calibration_gaps $result]
    lappend lines "" "## Left out of the calibration library" ""
    if {![llength [dict get $result left_out]]} {
        lappend lines "None."
    } else {
        foreach u [dict get $result left_out] { lappend lines "- [left_out_row $u]" }
    }
    lappend lines "" "Histograms: [join [lmap k [calibration_kinds_of $result] { string cat "`reports/calibration_${k}__$lc.svg`" }] {, }]." ""
    return [join $lines \n]
}

# calibration_gaps result -- the report's section on what explains the
# gaps, from the run's own figures: extracted against plain (the median
# ratio of the two tables at the kit's points, per table kind), each pin's
# capacitance beside the kit's (the single value written, at the
# representative condition), and the disable delays beside the kit's.
proc ::chargesheet::flow::calibration_gaps {result} {
    set lines [list "" "## What explains the gaps (measured)" "" "### Extraction: extracted against plain" ""]
    set by [dict create]
    dict for {name c} [dict get $result cells] {
        if {[dict exists $c compare]} { dict set by [dict get $c kit_cell] [dict get $c netlist_kind] $c }
    }
    lappend lines "Median of (extracted - plain) / plain over the kit's points, per table kind:" "" \
        "| cell | table kind | extracted vs plain |" "|---|---|---|"
    dict for {kc kinds} $by {
        if {![dict exists $kinds extracted] || ![dict exists $kinds plain]} {
            lappend lines "| $kc | - | not both netlist kinds in this run |"
            continue
        }
        set ratio [dict create]
        foreach re [dict get $kinds extracted compare rows] rp [dict get $kinds plain compare rows] {
            foreach pe [dict get $re points] pp [dict get $rp points] {
                set p [lindex $pp 3]
                if {abs($p) < 1e-15} continue
                dict lappend ratio [dict get $re kind] [expr {([lindex $pe 3] - $p) / abs($p)}]
            }
        }
        dict for {k rs} $ratio {
            lappend lines "| $kc | $k | [calib_pct [::chargesheet::fit::median $rs]] |"
        }
    }
    lappend lines "" "### Pin capacitance beside the kit's" "" \
        "The project writes each pin's capacitance at its representative condition (the kit slew axis'\
        point [::chargesheet::measure::setting pincap_slew_index], the output loaded with\
        [::chargesheet::measure::setting pincap_fanout] x the pin's held capacitance), from the charge\
        the input draws over its swing (docs/measurement.md, \"Pin capacitance\"); the kit states no condition for\
        its values." "" \
        "| cell | netlist | pin | edge | project | kit | project vs kit |" "|---|---|---|---|---|---|---|"
    dict for {name c} [dict get $result cells] {
        dict for {p a} [dict get $c char pins] {
            if {[dict get $a direction] ne "input" || [dict exists $a pg_type]} continue
            foreach e {rise fall} {
                if {![dict exists $a ${e}_capacitance] || ![dict exists $c kitpins $p ${e}_capacitance]} continue
                set o [dict get $a ${e}_capacitance]
                set k [dict get $c kitpins $p ${e}_capacitance]
                lappend lines [format "| %s | %s | %s | %s | %.4f fF | %.4f fF | %s |" [dict get $c kit_cell] \
                    [dict get $c netlist_kind] $p $e [expr {$o * 1e15}] [expr {$k * 1e15}] [calib_pct [expr {($o - $k) / $k}]]]
            }
        }
    }
    lappend lines "" "### The three-state disable" "" \
        "The project's disable delay is TE's 50 % to the clamp current falling for the last time to\
        10 % (docs/tristate.md); the kit states no definition. The medians of its tables (cell_fall\
        1->Z, cell_rise 0->Z) and the project's over the kit's points:" "" "| cell | netlist | table | kit median | project median |" "|---|---|---|---|---|"
    set any 0
    dict for {name c} [dict get $result cells] {
        if {![dict exists $c compare]} continue
        foreach r [dict get $c compare rows] {
            if {[dict get $r timing_type] ne "three_state_disable"} continue
            set any 1
            lappend lines [format "| %s | %s | %s | %.1f ps | %.1f ps |" [dict get $c kit_cell] [dict get $c netlist_kind] \
                [dict get $r table] [expr {1e12 * [::chargesheet::fit::median [lmap pt [dict get $r points] { lindex $pt 2 }]]}] \
                [expr {1e12 * [::chargesheet::fit::median [lmap pt [dict get $r points] { lindex $pt 3 }]]}]]
        }
    }
    if {!$any} { lappend lines "| - | - | no three-state cell in this run | | |" }
    return $lines
}

# histogram_panel label errors bound -- one histogram panel of errors:
# its median from every error, the errors drawn clipped to 4 x the bound
# (a kit entry near zero gives a few points of hundreds of %, which would
# make every bin as wide as the bound), the count clipped named in the
# panel's note.
proc ::chargesheet::flow::histogram_panel {label errors bound} {
    set r [expr {4.0 * $bound}]
    set n 0
    set drawn [lmap e $errors {
        if {abs($e) > $r} { incr n; expr {$e > 0 ? $r : -$r} } else { set e }
    }]
    set p [dict create label $label errors $drawn median [::chargesheet::fit::median $errors] bound $bound]
    if {$n} { dict set p note [format "%d beyond +/-%g %% drawn at the ends" $n [expr {100 * $r}]] }
    return $p
}

# calibration_histogram result kind -- the SVG of one netlist kind's errors
# against the kit's tables, a panel per table kind, its median and bound
# marked.
proc ::chargesheet::flow::calibration_histogram {result kind} {
    set classes [dict get [::chargesheet::check::calibration_spec] classes]
    set bound [dict get [::chargesheet::check::limit [dict get $classes $kind]] rel]
    set errs [dict create]
    dict for {name c} [dict get $result cells] {
        if {[dict get $c netlist_kind] ne $kind || ![dict exists $c compare]} continue
        dict for {k es} [::chargesheet::check::calibration_kinds [dict get $c compare rows]] {
            dict lappend errs $k {*}$es
        }
    }
    if {![dict size $errs]} { return -code error "calibration histogram: no $kind cell compared" }
    set panels [lmap {k es} $errs { histogram_panel $k $es $bound }]
    set lc [corner_lc $result]
    return [::chargesheet::write::svg_histogram $panels \
        -title "$kind netlists against the kit's tables, $lc (run [dict get $result run id])" \
        -xlabel "(project - kit) / max(|kit|, 2 ps)"]
}

# checks_histogram result -- the SVG of the project's own checks at a
# corner: every written table's midpoint against its independent deck, every
# cell of the main job's installed result (cells' `points`), a panel per
# table; each error over max(|deck|, abs / rel) of its class, so that the
# bound line is the gate's.
proc ::chargesheet::flow::checks_histogram {result} {
    set errs [dict create]
    set delay [::chargesheet::check::limit delay]
    set cap [::chargesheet::check::limit cap]
    dict for {name c} [dict get $result cells] {
        if {![dict exists $c points]} continue
        foreach p [dict get $c points] {
            set t [dict get $p table]
            set l [expr {[string match receiver_* $t] ? $cap : $delay}]
            set s [dict get $p sim]
            dict lappend errs $t [expr {[dict get $p err] / max(abs($s), [dict get $l abs] / [dict get $l rel])}]
        }
    }
    if {![dict size $errs]} { return -code error "checks histogram: no cell of the result has checked points" }
    set panels [lmap {t es} $errs { histogram_panel $t $es [dict get $delay rel] }]
    set lc [corner_lc $result]
    return [::chargesheet::write::svg_histogram $panels \
        -title "Written tables against independent decks, every midpoint, $lc" \
        -xlabel "(table - deck) / max(|deck|, floor / 5 %)"]
}
