# Left out of the library: UNMET.md's table against the CI sample's runs at
# every corner (each model a run left out is listed, each listed model of
# the run's cells is left out), the table's own words against the runs, and
# planted cases: a listed model the run wrote, a left-out model not listed,
# and one written model planted past its bound (one NLDM table x1.06,
# checked at its midpoints by the independent decks), which makes the run
# fail, at tt and at ff.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

set listed [::chargesheet::check::left_out_listed]
set corners [dict keys [::chargesheet::flow::ci_sample]]

# disagree result ?listed? -- left_out_disagree of a CI run against the table.
proc disagree {result {rows ""}} {
    if {$rows eq ""} { set rows $::listed }
    return [::chargesheet::check::left_out_disagree [dict get $result left_out] $rows \
        [dict get $result corner] [dict keys [dict get $result cells]]]
}

foreach corner $corners {
    set rc [catch {::chargesheet::flow::sample_result -corner $corner} result]
    test left-out-table-$corner "UNMET.md's table and the CI sample's run at $corner agree: every model left out is listed, every listed model of its cells left out" -body {
        if {$rc} { return $result }
        disagree $result
    } -result {unlisted {} written {}}

    test left-out-written-$corner "no model left out at $corner is in the written library: a whole cell is not, a receiver unit's pin has no receiver group in any timing group" -body {
        if {$rc} { return $result }
        set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $result files library]]]
        set names [lmap c [dict get $lib cells] { dict get $c name }]
        set bad {}
        foreach u [dict get $result left_out] {
            set cell [dict get $u cell]
            switch -- [dict get $u kind] {
                cell { if {$cell in $names} { lappend bad [dict get $u item] } }
                receiver {
                    set w [::chargesheet::flow::written_cell $lib $cell]
                    if {[dict exists $w pins [dict get $u pin] receiver_capacitance]} { lappend bad "[dict get $u item] (pin-level)" }
                    foreach a [dict get $w arcs] {
                        if {[dict get $a from] ne [dict get $u pin]} continue
                        if {[dict exists $a receiver_capacitance1_rise]} { lappend bad "[dict get $u item] ([dict get $a from]->[dict get $a to])" }
                        foreach g [expr {[dict exists $a when_groups] ? [dict get $a when_groups] : {}}] {
                            if {[dict exists $g receiver_capacitance1_rise]} { lappend bad "[dict get $u item] (when [dict get $g when])" }
                        }
                    }
                }
                when {
                    set w [::chargesheet::flow::written_cell $lib $cell]
                    foreach a [dict get $w arcs] {
                        foreach g [expr {[dict exists $a when_groups] ? [dict get $a when_groups] : {}}] {
                            if {[dict get $g when] eq [dict get $u when]} { lappend bad [dict get $u item] }
                        }
                    }
                }
            }
        }
        set bad
    } -result {}

    test left-out-rows-$corner "the table's row of each model left out at $corner names the worst gate the run measured, with its figure" -body {
        if {$rc} { return $result }
        set out {}
        foreach u [dict get $result left_out] {
            set row [lsearch -inline -glob [lmap r $listed { expr {[dict get $r corner] eq $corner ? [dict get $r row] : [continue]} }] \
                "| $corner | [dict get $u item] |*"]
            set w [lindex [::chargesheet::flow::worst_gates [dict get $u gates]] 0]
            set fig [format "%+.2f %%" [expr {100 * [dict get $w rel_err]}]]
            if {[string first [dict get $w name] $row] < 0 || [string first $fig $row] < 0} {
                lappend out "[dict get $u item]: the row does not name [dict get $w name] at $fig"
            }
        }
        set out
    } -result {}
}

set rc [catch {::chargesheet::flow::sample_result -corner [lindex $corners 0]} result]

test left-out-planted-written {planted: the table lists a model of the run's cells that the run wrote: the disagreement names it} -body {
    if {$rc} { return $result }
    set extra [dict create corner [dict get $result corner] item {cs_aoi22_1 A1 receiver_capacitance} row planted]
    disagree $result [concat $listed [list $extra]]
} -result {unlisted {} written {{cs_aoi22_1 A1 receiver_capacitance}}}

test left-out-planted-unlisted {planted: the table misses a model the run left out (each in turn): the disagreement names it} -body {
    if {$rc} { return $result }
    set out {}
    foreach u [dict get $result left_out] {
        set rows [lmap r $listed {
            expr {[dict get $r corner] eq [dict get $u corner] && [dict get $r item] eq [dict get $u item] ? [continue] : $r}
        }]
        lappend out [dict get [disagree $result $rows] unlisted]
    }
    expr {[llength $out] && $out eq [lmap u [dict get $result left_out] { list [dict get $u item] }] ? 1 : $out}
} -result 1

# planted_run corner factor -- the CI sample's run at corner with the
# written cs_inv_1's cell_fall table scaled by factor, its midpoints checked
# by the independent decks as the run checks them (check::arc_points: the
# same decks, from the cache): the gates, the units they leave out, and the
# run's two left-out gates against the real UNMET.md (flow::left_out_gates),
# as {gates UNITS verdict}.
proc planted_run {corner factor} {
    set result [::chargesheet::flow::sample_result -corner $corner]
    set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $result files library]]]
    set kit [::chargesheet::check::kit_of_written [dict get $lib header] -written $lib]
    set w [::chargesheet::flow::written_cell $lib cs_inv_1]
    set arcs [lmap a [dict get $w arcs] {
        dict set a cell_fall [lmap row [dict get $a cell_fall] { lmap v $row { expr {$v * $factor} } }]
    }]
    dict set w arcs $arcs
    set cell [::chargesheet::cells::describe cs_inv_1]
    set gates [::chargesheet::check::tag_gates [dict get [::chargesheet::check::arc_points $kit $cell \
        [dict get $result cells cs_inv_1 netlist] $w [dict get $lib char_config]] gates] $corner]
    set units [::chargesheet::check::left_out_units $gates $corner]
    ::chargesheet::check::gates -clear
    set run [dict create left_out [concat [dict get $result left_out] $units] cells [dict get $result cells]]
    ::chargesheet::flow::left_out_gates $run [dict create corner $corner]
    set verdict [lmap g [::chargesheet::check::gates -clear] { list [dict get $g name] [dict get $g got] }]
    set fall [lsearch -inline -glob -index 0 [lmap g $gates { expr {[dict get $g pass] ? [continue] : [list [dict get $g name] [format %+.1f [expr {100 * [dict get $g rel_err]}]]]} }] "cs_inv_1 A->Y cell_fall*"]
    return [list [lmap u $units { dict get $u item }] $verdict [lindex $fall 1]]
}

foreach corner {tt ff} {
    test left-out-planted-x1.06-$corner "planted at $corner: cs_inv_1's cell_fall written x1.06: its midpoint gate misses, the cell is left out, which UNMET.md does not list, so the run fails" -body {
        lassign [planted_run $corner 1.06] units verdict err
        list $units $verdict [expr {$err > 5.0}]
    } -result {cs_inv_1 {{{left out of the library: models UNMET.md does not list} 1} {{left out of the library: models UNMET.md lists that this run wrote} 0}} 1}

    test left-out-unplanted-$corner "the same at $corner with the table as written (x1): nothing more is left out, the run's left-out gates pass" -body {
        lassign [planted_run $corner 1.0] units verdict err
        list $units $verdict $err
    } -result {{} {{{left out of the library: models UNMET.md does not list} 0} {{left out of the library: models UNMET.md lists that this run wrote} 0}} {}}
}

cleanupTests
