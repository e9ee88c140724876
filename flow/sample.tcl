# sample.tcl -- the samples the main job runs on (part of chargesheet::flow,
# sourced by pkgIndex.tcl): the CI sample's result, shared by every test of
# one test session (sample_result), and the whole library (`run -all`).
#
# The CI sample (spec/brief.tcl `ci_sample`) is characterised from cold with
# every check once per test session: tests/all.tcl runs it before the first
# test file that calls sample_result and hands the result files to the
# files it runs in CHARGESHEET_SAMPLE_RESULT (a dict corner -> the run's
# result.tcl, or corner -> {error MESSAGE} when the run stopped); a test file
# run alone runs it itself, once per process.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::cells

namespace eval ::chargesheet::flow {
    # corner -> the CI sample's result, in this process.
    variable sample_results [dict create]
    # The environment variable tests/all.tcl hands the result files in.
    variable sample_env CHARGESHEET_SAMPLE_RESULT
}

# ci_sample -- spec/brief.tcl's CI sample: dict corner -> cells.
proc ::chargesheet::flow::ci_sample {} {
    return [dict get [::chargesheet::check::spec] ci_sample]
}

# ci_cells corner -- the CI sample's cells at a corner ({} where it has none).
proc ::chargesheet::flow::ci_cells {corner} {
    set s [ci_sample]
    return [expr {[dict exists $s $corner] ? [dict get $s $corner] : {}}]
}

# sample_corner cell -- the CI sample's first corner that holds `cell`; an
# error naming the cell where none does.
proc ::chargesheet::flow::sample_corner {cell} {
    dict for {c cells} [ci_sample] {
        if {$cell in $cells} { return $c }
    }
    return -code error "flow: the CI sample holds $cell at no corner (spec/brief.tcl ci_sample)"
}

# sample_result ?-corner C? ?-holding CELL? -- the main job's result on the
# CI sample at corner C (either name, kit::corner_name; -holding: the
# sample's first corner that holds CELL; default: the sample's first
# corner): from this process's memory,
# else from the result file CHARGESHEET_SAMPLE_RESULT names for C (when it
# is the sample's and its files are still there), else run now (flow::run)
# and kept for the next caller. A run that stopped is an error, also for
# every later caller (the session does not run it again).
proc ::chargesheet::flow::sample_result {args} {
    variable sample_results
    variable sample_env
    set a [::chargesheet::common::parse_key_args flow::sample_result $args {-corner -holding} {}]
    if {[dict exists $a opts -corner] && [dict exists $a opts -holding]} {
        return -code error "flow::sample_result: -corner or -holding, not both"
    }
    set corner [::chargesheet::kit::corner_name [expr {[dict exists $a opts -corner] ? [dict get $a opts -corner]
        : [dict exists $a opts -holding] ? [sample_corner [dict get $a opts -holding]]
        : [lindex [dict keys [ci_sample]] 0]}]]
    if {![llength [ci_cells $corner]]} {
        return -code error "flow: the CI sample holds no cell at corner $corner (spec/brief.tcl ci_sample)"
    }
    if {![dict exists $sample_results $corner]} {
        if {[catch {sample_from_env $corner} r]} {
            dict set sample_results $corner [list error $r]
        } elseif {$r ne ""} {
            dict set sample_results $corner [list ok $r]
        } elseif {[catch {run -cells [ci_cells $corner] -corner $corner} r]} {
            dict set sample_results $corner [list error "flow: the CI sample's main job at $corner stopped: $r"]
        } else {
            dict set sample_results $corner [list ok $r]
        }
    }
    lassign [dict get $sample_results $corner] status r
    if {$status eq "error"} { return -code error $r }
    return $r
}

# sample_from_env corner -- the CI sample's result at corner from the file
# CHARGESHEET_SAMPLE_RESULT names, or "" when it names none, or a result of
# other cells or corner, or one whose files are gone (a run folder cleaned
# since). A file holding {error MESSAGE} is that error.
proc ::chargesheet::flow::sample_from_env {corner} {
    variable sample_env
    if {![info exists ::env($sample_env)] || [catch {dict get $::env($sample_env) $corner} f]} { return "" }
    if {[lindex $f 0] eq "error"} {
        return -code error "flow: the CI sample's main job at $corner stopped: [lindex $f 1]"
    }
    if {![file exists $f] || [catch {lindex [::chargesheet::common::read_file $f] 0} r]
            || [catch {dict get $r corner} c] || $c ne $corner
            || [lsort [dict keys [dict get $r cells]]] ne [lsort [ci_cells $corner]]} {
        return ""
    }
    dict for {k v} [dict get $r files] {
        foreach p [expr {$k eq "liberty" ? [dict values $v] : [list $v]}] {
            if {![file exists $p]} { return "" }
        }
    }
    return $r
}

# sample_session -- run the CI sample at each of its corners, for a test
# session (tests/all.tcl). Result: the value for CHARGESHEET_SAMPLE_RESULT
# (corner -> the run's result.tcl, or {error MESSAGE}) and the seconds each
# took: dict {env DICT seconds {CORNER S ...}}.
proc ::chargesheet::flow::sample_session {} {
    set env [dict create]
    set seconds [dict create]
    foreach corner [dict keys [ci_sample]] {
        set t [clock milliseconds]
        if {[catch {sample_result -corner $corner} r]} {
            dict set env $corner [list error $r]
        } else {
            dict set env $corner [file join [dict get $r run dir] flow result.tcl]
        }
        dict set seconds $corner [expr {([clock milliseconds] - $t) / 1000.0}]
    }
    return [dict create env $env seconds $seconds]
}

# spec_cells -- the brief's own cells, in the ledger's order (spec/brief.tcl
# `ledger`, the items of kind cell, ids cell.<name>): the order of the merged
# library too.
proc ::chargesheet::flow::spec_cells {} {
    set out {}
    dict for {id item} [dict get [::chargesheet::check::spec] ledger] {
        if {[dict get $item kind] eq "cell" && [regexp {^cell\.(.+)$} $id -> name]} { lappend out $name }
    }
    return $out
}

# all_cells -- the cells of spec_cells that have a description (the others
# are not built yet).
proc ::chargesheet::flow::all_cells {} {
    return [lmap c [spec_cells] { expr {[catch {::chargesheet::cells::dir $c}] ? [continue] : $c} }]
}

# corner_set corner -- the cell set of a corner (either name,
# kit::corner_name; an unknown one is an input error): the cells
# spec/brief.tcl writes there, in its order. The spec writes every cell it
# names that has a description (all_cells) at every corner of its corner
# table (`run -all`; the ledger's `written CELL__{LC}` evidence), and
# UNMET.md says which of them a corner leaves out of its written library.
# A publish holds a corner's whole set (publish, publish_refusal).
proc ::chargesheet::flow::corner_set {corner} {
    ::chargesheet::kit::corner_name $corner
    return [all_cells]
}
