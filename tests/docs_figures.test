# The figures README.md and docs/*.md quote, held to the committed reports
# (flow/docs_figures.tcl):
#   - every generated block (between `<!-- figures:NAME ... -->` and
#     `<!-- /figures:NAME -->`) equals what docs_block makes from the
#     committed reports now, as tests/ledger.test holds UNMET.md to the
#     ledger;
#   - every figure written in a table row or sentence that names a run id
#     appears in a committed report (reports/, samples/) that names that
#     run, and a run id that no committed report names fails
#     (docs/history.md alone is not checked: it records runs whose outputs
#     are not committed).
# The planted cases work on a copy of the pages and reports in the build
# folder, never on the real files. Reads files only; no tool runs.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

namespace eval ::docs_figures_test {
    variable root [::chargesheet::common::root]
    variable copy [::chargesheet::common::build tmp docs_figures_test-[pid]]
    # The blocks each page must hold (a block removed is a figure no longer
    # made from the reports).
    variable required {
        README.md          {corners library calibration}
        docs/speed.md      {speed}
        docs/known-limits.md {left_out}
        docs/measurement.md {states}
        docs/calibration.md {calibration}
        docs/tristate.md   {gates.cs_einvp_1.tt gates.cs_einvp_1.ss gates.cs_einvp_1.ff}
        docs/mux2g.md      {gates.cs_mux2g_1.tt gates.cs_mux2g_1.ff}
    }
}

# fresh_copy -- a copy of the pages and the committed reports in the build
# folder: its root.
proc ::docs_figures_test::fresh_copy {} {
    variable root
    variable copy
    file delete -force $copy
    file mkdir [file join $copy docs]
    file copy [file join $root README.md] $copy
    foreach f [::chargesheet::flow::docs_page_list $root] {
        if {[string match docs/* $f]} { file copy [file join $root $f] [file join $copy docs] }
    }
    foreach d {reports samples} {
        file mkdir [file join $copy $d]
        foreach f [::chargesheet::flow::docs_committed $root] {
            if {[string match $d/* $f]} { file copy [file join $root $f] [file join $copy $d] }
        }
    }
    return $copy
}

# edit root rel from to -- replace the first `from` in a copied page.
proc ::docs_figures_test::edit {root rel from to} {
    set p [file join $root $rel]
    set t [::chargesheet::flow::docs_read $p]
    set i [string first $from $t]
    if {$i < 0} { return -code error "no \"$from\" in $rel" }
    ::chargesheet::flow::docs_write $p [string replace $t $i [expr {$i + [string length $from] - 1}] $to]
}

# append_to root rel text -- a paragraph appended to a copied page.
proc ::docs_figures_test::append_to {root rel text} {
    set p [file join $root $rel]
    ::chargesheet::flow::docs_write $p "[::chargesheet::flow::docs_read $p]\n$text\n"
}

# stale root -- the pages of root whose blocks differ from what the
# reports of root give.
proc ::docs_figures_test::stale {root} {
    ::chargesheet::flow::docs_figures_write -root $root -check 1
}

# calibration_run root -- the run the committed calibration report names
# and one pooled median it writes: {run cell netlist median}.
proc ::docs_figures_test::calibration_run {root} {
    set t [::chargesheet::flow::docs_read [file join $root reports calibration_tt_025C_1v80.md]]
    regexp -line {^Run (\S+) } $t -> run
    regexp -line {^\| (\S+) \| (\S+) \| pooled \| \d+ \| ([-+][\d.]+) %} $t -> cell netlist median
    return [list $run $cell $netlist $median]
}

namespace eval ::docs_figures_test {

# The real pages.

foreach rel [::chargesheet::flow::docs_page_list $root] {
    set text [::chargesheet::flow::docs_read [file join $root $rel]]
    if {![llength [::chargesheet::flow::docs_blocks_in $text]]} continue
    test docs-figures-blocks-$rel "$rel: every generated block equals what flow/docs_figures.tcl makes from the committed reports (run tclsh tools/figures.tcl after a publish)" -body {
        set out {}
        foreach b [::chargesheet::flow::docs_blocks_in $text] {
            lassign $b name first last
            set want [list "" {*}[::chargesheet::flow::docs_block $name -prefix [::chargesheet::flow::docs_prefix $rel] -root $root] ""]
            set got [lrange [split $text \n] [expr {$first + 1}] [expr {$last - 1}]]
            if {$got ne $want} { lappend out "$name differs" }
        }
        set out
    } -result {}
}

test docs-figures-required {each page holds the blocks it must (a block taken out is a figure no longer made from the reports)} -body {
    set out {}
    dict for {rel names} $required {
        set have [lmap b [::chargesheet::flow::docs_blocks_in [::chargesheet::flow::docs_read [file join $root $rel]]] { lindex $b 0 }]
        foreach n $names { if {$n ni $have} { lappend out "$rel: no block $n" } }
    }
    set out
} -result {}

test docs-figures-runs {every figure of README.md and docs/ in a row or sentence that names a run id appears in a committed report naming that run; every run id named is in a committed report (docs/history.md aside)} -body {
    join [::chargesheet::flow::docs_figures_check -root $root] \n
} -result {}

test docs-figures-history {docs/history.md exists and says at its head that it records runs whose outputs are not committed and are not re-checked} -body {
    set t [::chargesheet::flow::docs_read [file join $root docs history.md]]
    regsub -all {\s+} [string range $t 0 600] " " head
    string match "*records runs whose outputs are not committed and are not re-checked*" $head
} -result 1

test docs-figures-run-ids {the committed reports name the runs the blocks quote: the calibration report its run, and each block that names a run names one a committed report holds} -body {
    lassign [calibration_run $root] run
    set blocks [::chargesheet::flow::docs_block calibration -root $root]
    list [regexp $::chargesheet::flow::docs_run_re $run] [string match "Run $run,*" [lindex $blocks 0]]
} -result {1 1}

# Planted, on a copy.

test docs-figures-planted-copy {the copy as made agrees: no stale block, no figure against its run} -body {
    set r [fresh_copy]
    list [stale $r] [::chargesheet::flow::docs_figures_check -root $r]
} -result {{} {}}

test docs-figures-planted-block {a figure changed inside a generated block (README's pooled median) makes the block stale, and tools/figures.tcl writes it back (fails when a block is not compared)} -body {
    set r [fresh_copy]
    lassign [calibration_run $r] run cell netlist median
    set changed [format %+.1f [expr {$median + 0.1}]]
    edit $r README.md "| $cell | $netlist | $median %" "| $cell | $netlist | $changed %"
    set before [stale $r]
    ::chargesheet::flow::docs_figures_write -root $r
    list $before [stale $r] [string first "| $cell | $netlist | $median %" [::chargesheet::flow::docs_read [file join $r README.md]]]
} -match glob -result {README.md {} [0-9]*}

test docs-figures-planted-sentence {a figure in a sentence naming the calibration run, 0.1 off the report's, fails naming the page, the figure and the run; the report's own figure passes (fails when figures are not read)} -body {
    set r [fresh_copy]
    lassign [calibration_run $r] run cell netlist median
    set wrong [format %+.1f [expr {$median + 0.1}]]
    append_to $r docs/calibration.md "The pooled median of $cell ($netlist) is $median % in run $run."
    set ok [::chargesheet::flow::docs_figures_check -root $r]
    append_to $r docs/speed.md "The pooled median of $cell ($netlist) is $wrong % in run $run."
    set bad [::chargesheet::flow::docs_figures_check -root $r]
    list $ok [llength $bad] [string match "docs/speed.md:*: $wrong (run $run) appears in none of reports/*" [lindex $bad 0]]
} -result {{} 1 1}

test docs-figures-planted-sign {a figure written with the other sign fails (a swapped sense or edge reads as a sign)} -body {
    set r [fresh_copy]
    lassign [calibration_run $r] run cell netlist median
    set flipped [expr {[string index $median 0] eq "-" ? "+[string range $median 1 end]" : "-[string range $median 1 end]"}]
    append_to $r docs/speed.md "The pooled median of $cell ($netlist) is $flipped % in run $run."
    llength [::chargesheet::flow::docs_figures_check -root $r]
} -result 1

test docs-figures-planted-unknown-run {a run id no committed report names fails, in a sentence and in a table row; the same sentence in docs/history.md passes} -body {
    set r [fresh_copy]
    append_to $r docs/history.md "An earlier pass gave 9.99 % (run tt-20991231T235959-1)."
    set hist [::chargesheet::flow::docs_figures_check -root $r]
    append_to $r docs/speed.md "An earlier pass gave 9.99 % (run tt-20991231T235959-1)."
    append_to $r README.md "| a row | tt-20991231T235959-2 | 1.0 |"
    set bad [::chargesheet::flow::docs_figures_check -root $r]
    list $hist [llength $bad] [string match "*run tt-20991231T235959-1 is named by no committed report*" [lindex $bad 1]] \
        [string match "README.md:*: run tt-20991231T235959-2 is named by no committed report*" [lindex $bad 0]]
} -result {{} 2 1 1}

test docs-figures-planted-no-reports {with no committed report at all the check fails (a check that cannot run is no pass)} -body {
    set r [fresh_copy]
    file delete -force [file join $r reports] [file join $r samples]
    list [::chargesheet::flow::docs_figures_check -root $r] [catch {::chargesheet::flow::docs_block corners -root $r} e] \
        [string match "figures: no report reports/summary_*" $e]
} -result {{{no committed report under reports/ or samples/: no figure can be checked}} 1 1}

test docs-figures-planted-summary-run {a summary page that names another run than it did (flow::summary_runs): the blocks name it per cell and corner, their figures are then checked against that page, and a changed figure fails both checks} -body {
    set r [fresh_copy]
    set page [file join $r reports summary_tt_025C_1v80.md]
    set t [::chargesheet::flow::docs_read $page]
    # The page's own run sentence (flow::summary_runs) made another run's.
    regsub {(model\(s\) left out of\s+the library\*\* \(below, and \[UNMET\.md\]\(\.\./UNMET\.md\)\)\.)( Made by runs? [^\n]*)?} $t {\1 Made by run tt-20990101T000000-7.} t
    ::chargesheet::flow::docs_write $page $t
    set stale_before [stale $r]
    ::chargesheet::flow::docs_figures_write -root $r
    set readme [::chargesheet::flow::docs_read [file join $r README.md]]
    set rows [regexp -all -line {^\| `\S+` \| tt \| .*\| tt-20990101T000000-7 \|$} $readme]
    set clean [::chargesheet::flow::docs_figures_check -root $r]
    # The corners row at tt: its count of gates one more than the page's.
    regexp -line {^\| \[tt\]\([^)]*\) \|.*\| (\d+), \d+ failed \|} $readme -> gates
    edit $r README.md "| $gates, " "| [expr {$gates + 1}], "
    set bad [::chargesheet::flow::docs_figures_check -root $r]
    list $stale_before [expr {$rows >= 5}] $clean [llength $bad] [string match "README.md:*: [expr {$gates + 1}] (run tt-20990101T000000-7) appears in none of reports/summary_tt_025C_1v80.md" [lindex $bad 0]] [stale $r]
} -result {{README.md docs/mux2g.md docs/tristate.md} 1 {} 1 1 README.md}

test docs-figures-summary-runs {flow::summary_runs names one run for a page of one run, each run with its cells for several, the library's own gates where no cell names the last run, and nothing where the result names no run} -body {
    set one [dict create cells [dict create a [dict create run tt-1] b [dict create run tt-1]] run [dict create id tt-1 dir x]]
    set two [dict create cells [dict create a [dict create run tt-1] b [dict create run tt-2]] run [dict create id tt-3 dir x]]
    set none [dict create cells [dict create a [dict create]]]
    list [::chargesheet::flow::summary_runs $one] [::chargesheet::flow::summary_runs $two] [::chargesheet::flow::summary_runs $none]
} -result {{ Made by run tt-1.} { Made by runs tt-1 (a), tt-2 (b), tt-3 (the library's own gates).} {}}

test docs-figures-units {a page's units: each table row and heading, each sentence of a paragraph or list item with the line it starts on; code and marker comments skipped} -body {
    set t "# Title\n\nFirst 1.5 %. Second\nline 2.\n\n    code 7\n\n- item 3. Next 4.\n| a | 5 |\n<!-- figures:x -->\n"
    ::chargesheet::flow::docs_units $t
} -result {{1 {# Title}} {3 {First 1.5 %.}} {3 {Second line 2.}} {8 {- item 3.}} {8 {Next 4.}} {9 {| a | 5 |}}}

test docs-figures-numbers {numbers: signs kept, thousands commas and trailing zeros dropped; digits inside names, code, links, dates and run ids are no numbers} -body {
    ::chargesheet::flow::docs_numbers {At tt (-9.01 %, ±3.313 ps), 1,167 s; 2x, cs_inv_1, 1e-9, x1.06; (+15.60 %) `run 5` [a](b/c1.md) 2026-12-17 tt-20261219T023032-30015 0.50.}
} -result {{- 9.01} {{} 3.313} {{} 1167} {+ 15.6} {{} 0.5}}

test docs-figures-malformed {an unknown block, a block without its closing marker, and a block with the wrong fields are errors naming them} -body {
    list [catch {::chargesheet::flow::docs_block nosuch} e1] [string match "*unknown block \"nosuch\"*" $e1] \
        [catch {::chargesheet::flow::docs_blocks_in "<!-- figures:speed -->\ntext\n"} e2] [string match "*speed not closed*" $e2] \
        [catch {::chargesheet::flow::docs_block gates.cs_inv_1} e3] [string match "*takes 2 fields*" $e3]
} -result {1 1 1 1 1 1}

file delete -force $copy
}
cleanupTests
