# The ledger (spec/brief.tcl `ledger`: every deliverable of the brief) held
# against UNMET.md's "Not built yet" table and the README's "So far". Which
# items are built is derived from the project (files, test names, procs, the
# main job's gates; no simulation): one test per item, named by its id, fails
# when a built item is still listed or an unbuilt one is missing. The
# planted cases run ledger_status and unmet_not_built on made-up inputs.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check
package require chargesheet::flow

set ledger [dict get [::chargesheet::check::spec] ledger]

# main_gates ?result? -- dict corner -> gate names of the main job's result
# at each corner of the CI sample (`result -corner C`, default
# flow::sample_result: the session's run, or run here when this file runs
# alone). A corner whose run stopped is an error naming it: a stopped
# corner is no evidence, never a corner skipped.
proc main_gates {{result ::chargesheet::flow::sample_result}} {
    set out [dict create]
    foreach c [dict keys [::chargesheet::flow::ci_sample]] {
        if {[catch {{*}$result -corner $c} r]} {
            return -code error "ledger: no result of the CI sample at $c: $r"
        }
        dict set out $c [lmap g [dict get $r gates] { dict get $g name }]
    }
    return $out
}

# The evidence: every corner's gates, or none and why (ledger-result fails).
set gates_error ""
if {[catch {main_gates} gates]} {
    set gates_error $gates
    set gates [dict create]
}
set facts [::chargesheet::check::ledger_facts -gates $gates]
set status [::chargesheet::check::ledger_status $ledger $facts]
set listed [::chargesheet::check::unmet_not_built]
set disagree [::chargesheet::check::ledger_disagree $status $listed]

# planted_unmet text -- a made-up UNMET.md in the build folder: its path.
proc planted_unmet {name text} {
    set dir [::chargesheet::common::build tests ledger]
    file mkdir $dir
    set f [file join $dir $name.md]
    ::chargesheet::common::write_file $f $text
    return $f
}

# facts ?key value ...? -- made-up facts: none, with the keys given.
proc facts {args} {
    return [dict merge [dict create files {} tests {} gates {} procs {} \
        corners {tt tt_L ss ss_L} grep {}] $args]
}

# built status -- the ids built in a status dict.
proc built {status} {
    return [dict keys [dict filter $status script {k v} { dict get $v built }]]
}

test ledger-result {the main job's result at every corner of the CI sample is there (its gates are evidence)} -body {
    expr {$gates_error ne "" ? $gates_error : [dict size $gates] > 0 ? "" : "no result: run `tclsh bin/chargesheet run` first"}
} -result {}

test ledger-result-stopped {a corner of the CI sample whose run stopped (a result written for this test: the last corner stops, the others give one gate) is an error naming it, not a corner skipped (fails when a stopped corner is skipped quietly)} -body {
    set last [lindex [dict keys [::chargesheet::flow::ci_sample]] end]
    set stub [list apply {{last - c} {
        if {$c eq $last} { error "the run stopped" }
        return [dict create gates [list [dict create name "g at $c"]]]
    }} $last]
    set ok [list apply {{- c} { dict create gates [list [dict create name "g at $c"]] }}]
    list [catch {main_gates $stub} e] $e [dict size [main_gates $ok]]
} -result [list 1 "ledger: no result of the CI sample at [lindex [dict keys [::chargesheet::flow::ci_sample]] end]: the run stopped" [dict size [::chargesheet::flow::ci_sample]]]

test ledger-brief {the ledger holds the brief's seven own cells (and the MUX2 with gate pins beside the transmission-gate one), three calibration cells extracted and plain, five corners} -body {
    ::chargesheet::check::ledger_validate $ledger
    set by {}
    dict for {id item} $ledger { dict lappend by [dict get $item kind] $id }
    list [dict get $by cell] [llength [dict get $by calibration]] \
        [lmap id [dict get $by corner] { dict get $ledger $id corner }] \
        [expr {[llength [dict get $by format]] > 0}] [expr {[llength [dict get $by acceptance]] > 0}] \
        [expr {[llength [dict get $by fault]] >= 9}]
} -result {{cell.cs_inv_1 cell.cs_inv_8 cell.cs_nand3_1 cell.cs_aoi22_1 cell.cs_mux2_1 cell.cs_mux2g_1 cell.cs_einvp_1 cell.cs_dlxtp_1} 6 {tt ss ff fs sf} 1 1 1}

# One test per item: built and unlisted, or unbuilt and listed.
dict for {id s} $status {
    test ledger-$id "[dict get $ledger $id kind]: [dict get $ledger $id what]" -body {
        expr {[dict exists $disagree $id] ? [dict get $disagree $id] : ""}
    } -result {}
}

test ledger-unmet-known {every row of "Not built yet" is an item of the ledger} -body {
    lmap id [dict keys $listed] { expr {[dict exists $ledger $id] ? [continue] : $id} }
} -result {}

test ledger-unmet-agree {the real UNMET.md and the ledger agree (all items at once)} -body {
    dict values $disagree
} -result {}

test ledger-unmet-no-gate {check::left_out_listed reads no row of "Not built yet"} -body {
    set items [lmap r [::chargesheet::check::left_out_listed] { dict get $r item }]
    lmap id [dict keys $listed] { expr {$id in $items ? $id : [continue]} }
} -result {}

# Planted inputs.

set unmet_head "# Unmet\n## Left out of the library\n| corner | item | note |\n|---|---|---|\n| tt | cs_x | n |\n\n## Not built yet\n\nText.\n\n| id | kind | what | state |\n|---|---|---|---|\n"

test ledger-planted-built-listed {a built item still listed in "Not built yet": fails, naming it} -body {
    set l {a.cell {kind cell what w words w evidence {{file cells/a/cell.tcl}}}}
    set st [::chargesheet::check::ledger_status $l [facts files {cells/a/cell.tcl}]]
    set f [planted_unmet built_listed "$unmet_head| a.cell | cell | w | s |\n"]
    set d [::chargesheet::check::ledger_disagree $st [::chargesheet::check::unmet_not_built $f]]
    list [dict keys $d] [string match "*built*still listed*" [dict get $d a.cell]]
} -result {a.cell 1}

test ledger-planted-unbuilt-missing {an unbuilt item missing from "Not built yet": fails, naming it and what is missing} -body {
    set l {a.cell {kind cell what w words w evidence {{file cells/a/cell.tcl}}}
        b.fault {kind fault what w words w evidence {{test tests/faults.test fault-b}}}}
    set st [::chargesheet::check::ledger_status $l [facts files {cells/a/cell.tcl} tests {tests/faults.test {fault-a}}]]
    set f [planted_unmet unbuilt_missing $unmet_head]
    set d [::chargesheet::check::ledger_disagree $st [::chargesheet::check::unmet_not_built $f]]
    list [dict keys $d] [dict get $d b.fault]
} -result {b.fault {b.fault is not built (no test fault-b in tests/faults.test) and missing from UNMET.md's "Not built yet"}}

test ledger-planted-unknown-row {a row naming no ledger item: fails} -body {
    set l {a.cell {kind cell what w words w evidence {{file x}}}}
    set st [::chargesheet::check::ledger_status $l [facts]]
    set f [planted_unmet unknown "$unmet_head| a.cell | cell | w | s |\n| z.gone | cell | w | s |\n"]
    dict keys [::chargesheet::check::ledger_disagree $st [::chargesheet::check::unmet_not_built $f]]
} -result {z.gone}

test ledger-planted-backquoted {an id in backquotes in "Not built yet" is refused (UNMET.md names items in plain text)} -body {
    set f [planted_unmet backquoted "$unmet_head| `a.cell` | cell | w | s |\n"]
    catch {::chargesheet::check::unmet_not_built $f} e
    string match "*line 13*plain text*" $e
} -result 1

test ledger-planted-figures-apart {unmet_not_built reads only its section; check::left_out_listed only the left-out table} -body {
    set f [planted_unmet apart "$unmet_head| a.cell | cell | w | s |\n\n## Later\n\n| b.x | y |\n|---|---|\n| c.y | z |\n"]
    list [dict keys [::chargesheet::check::unmet_not_built $f]] [lmap u [::chargesheet::check::left_out_listed $f] { list [dict get $u corner] [dict get $u item] }]
} -result {a.cell {{tt cs_x}}}

test ledger-planted-no-section {an UNMET.md without "Not built yet" is an error naming it} -body {
    set f [planted_unmet nosection "# Unmet figures\n"]
    catch {::chargesheet::check::unmet_not_built $f} e
    string match "*no \"## Not built yet\" section" $e
} -result 1

test ledger-planted-twice {an id listed twice is an error} -body {
    set f [planted_unmet twice "$unmet_head| a.cell | cell | w | s |\n| a.cell | cell | w | s |\n"]
    catch {::chargesheet::check::unmet_not_built $f} e
    string match "*a.cell listed twice*" $e
} -result 1

test ledger-planted-corners {a corner is built by its merged library; a cell needs its Liberty at every built corner; a corner not in the table is not built} -body {
    set l {
        corner.tt {kind corner corner tt what w words w evidence {{file samples/lib__{LC}.lib}}}
        corner.ss {kind corner corner ss what w words w evidence {{file samples/lib__{LC}.lib}}}
        corner.fs {kind corner corner fs what w words w evidence {{file samples/lib__{LC}.lib}}}
        cell.a {kind cell what w words w evidence {{file cells/a/cell.tcl} {file samples/a__{LC}.lib}}}
        cell.b {kind cell what w words w evidence {{file cells/b/cell.tcl} {file samples/b__{LC}.lib}}}
    }
    set files {samples/lib__tt_L.lib samples/lib__ss_L.lib cells/a/cell.tcl samples/a__tt_L.lib samples/a__ss_L.lib
        cells/b/cell.tcl samples/b__tt_L.lib}
    set st [::chargesheet::check::ledger_status $l [facts files $files]]
    list [built $st] [dict get $st cell.b why] [dict get $st corner.fs why]
} -result {{corner.tt corner.ss cell.a} {no file samples/b__ss_L.lib} {corner fs is not in the corner table (spec/brief.tcl `corners`)}}

test ledger-planted-no-corner {{LC} evidence with no corner built: not built} -body {
    set l {cell.a {kind cell what w words w evidence {{file samples/a__{LC}.lib}}}}
    dict get [::chargesheet::check::ledger_status $l [facts files {samples/a__tt_L.lib}]] cell.a
} -result {built 0 why {no corner built (for file samples/a__{LC}.lib)}}

test ledger-planted-gates {a gate counts at the item's corner only; an item without a corner takes any corner's} -body {
    set l {
        x.tt {kind acceptance corner tt what w words w evidence {{gate {read_sdf *__{LC}.sdf*}}}}
        x.ss {kind acceptance corner ss what w words w evidence {{gate {Icarus*}}}}
        x.any {kind acceptance what w words w evidence {{gate {Icarus*}}}}
        x.proc {kind acceptance what w words w evidence {{proc ::a::b} {gate {* vs AC}}}}
    }
    set st [::chargesheet::check::ledger_status $l [facts gates {tt {{read_sdf d__tt_L.sdf: w} {Icarus 3}}} procs {::a::b}]]
    list [built $st] [dict get $st x.ss why] [dict get $st x.proc why]
} -result {{x.tt x.any} {no gate Icarus* in the main job's result at ss} {no gate * vs AC in the main job's result}}

test ledger-planted-grep {grep evidence reads the gathered facts; facts gathered without it are an error} -body {
    set l {f.x {kind format what w words w evidence {{grep samples/*.lib {three_state\s*:}}}}}
    set st [::chargesheet::check::ledger_status $l [facts grep [list [list samples/*.lib {three_state\s*:}] 1]]]
    list [built $st] [catch {::chargesheet::check::ledger_status $l [facts]} e] [string match "*no grep*" $e]
} -result {f.x 1 1}

test ledger-planted-malformed {a malformed item is an error naming it} -body {
    set out {}
    foreach l {
        {a.x {kind cell what w words w}}
        {a.x {kind shoe what w words w evidence {{file x}}}}
        {a.x {kind cell what w words w evidence {{grep x}}}}
        {a.x {kind corner what w words w evidence {{file x}}}}
        {A.x {kind cell what w words w evidence {{file x}}}}
    } {
        catch {::chargesheet::check::ledger_validate $l} e
        lappend out [string match "*ledger item*" $e]
    }
    set out
} -result {1 1 1 1 1}

test ledger-facts-real {the gathered facts see this file's tests and the check procs, and no build folder} -body {
    list [expr {"ledger-facts-real" in [dict get $facts tests tests/ledger.test]}] \
        [expr {"::chargesheet::check::ledger_status" in [dict get $facts procs]}] \
        [llength [lsearch -all -glob [dict get $facts files] build/*]] \
        [dict get $facts corners tt]
} -result {1 1 0 tt_025C_1v80}

# README's "So far": its counts and names against the ledger's status.

# so_far text -- the paragraph of a README text that starts "So far:", as
# one line.
proc so_far {text} {
    if {![regexp {(?:^|\n)(So far:.*?)\n\n} $text -> p]} { return -code error "README: no \"So far:\" paragraph" }
    return [string map {\n " "} $p]
}

# readme_disagree text ledger status -- where a README's "So far" and the
# ledger disagree: its counts (items, built, "Not built yet (N items"), each
# built cell (in backquotes) and corner named before "Not built yet", each
# unbuilt one after it, each kind of unbuilt calibration or fault named
# after it. Result: list of complaints.
proc readme_disagree {text ledger status} {
    set p [so_far $text]
    set b [llength [built $status]]
    set want [list [dict size $status] $b [expr {[dict size $status] - $b}]]
    set got [list [expr {[regexp {brief's (\d+) deliverables} $p -> n] ? $n : "none"}] \
        [expr {[regexp {(\d+) are built} $p -> n] ? $n : "none"}] \
        [expr {[regexp {Not built yet \((\d+) items} $p -> n] ? $n : "none"}]]
    set out {}
    if {$got ne $want} { lappend out "counts (items, built, not built): README $got, ledger $want" }
    set i [string first "Not built yet" $p]
    set before [string range $p 0 $i]
    set after [string range $p $i end]
    dict for {id s} $status {
        set item [dict get $ledger $id]
        set part [expr {[dict get $s built] ? $before : $after}]
        switch -- [dict get $item kind] {
            cell { set ok [string match "*`[lindex [split $id .] 1]`*" $part] }
            corner { set ok [regexp "\\m[dict get $item corner]\\M" $part] }
            calibration - fault { set ok [expr {[dict get $s built] || [string match "*[dict get $item kind]*" $after]}] }
            default { set ok 1 }
        }
        if {!$ok} { lappend out "$id ([expr {[dict get $s built] ? "built" : "not built"}]) not named" }
    }
    return $out
}

set readme [::chargesheet::common::read_file [::chargesheet::common::root README.md]]

test ledger-readme {"So far" agrees with the ledger: counts, cells, corners, unbuilt kinds} -body {
    readme_disagree $readme $ledger $status
} -result {}

test ledger-readme-planted {a "So far" with a count off by one, or an unbuilt cell not named, fails} -body {
    set l {cell.a {kind cell what w words w evidence {{file a}}} cell.b {kind cell what w words w evidence {{file b}}}}
    set st [::chargesheet::check::ledger_status $l [facts files {a}]]
    set good "So far: `a`. Of the brief's 2 deliverables, 1 are built. Not built yet (1 items): `b`.\n\n"
    list [readme_disagree $good $l $st] \
        [readme_disagree [string map {"(1 items" "(2 items"} $good] $l $st] \
        [readme_disagree [string map {"`b`" "b"} $good] $l $st]
} -result {{} {{counts (items, built, not built): README 2 1 2, ledger 2 1 1}} {{cell.b (not built) not named}}}

cleanupTests
