#!/usr/bin/env tclsh
# tools/figures.tcl ?-check? -- make the generated figure blocks of README.md
# and docs/*.md afresh from the committed reports (flow/docs_figures.tcl),
# after a publish has written them:
#
#   tclsh bin/chargesheet run -all -publish
#   tclsh tools/figures.tcl
#
# Each block sits between `<!-- figures:NAME ... -->` and
# `<!-- /figures:NAME -->`; nothing outside the markers changes. Prints the
# pages it rewrote. -check writes nothing and exits 1 when a block differs
# from what the reports give (tests/docs_figures.test holds the same).

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

set check [expr {"-check" in $argv}]
foreach a $argv {
    if {$a ne "-check"} {
        puts stderr "usage: tclsh tools/figures.tcl ?-check?"
        exit 2
    }
}
if {[catch {::chargesheet::flow::docs_figures_write -check $check} changed]} {
    puts stderr "figures: $changed"
    exit 3
}
if {$check} {
    if {[llength $changed]} {
        puts "figures: blocks out of date in [join $changed {, }] (run tclsh tools/figures.tcl)"
        exit 1
    }
    puts "figures: every block agrees with the committed reports"
    exit 0
}
puts [expr {[llength $changed] ? "figures: rewrote [join $changed {, }]" : "figures: every block was up to date"}]
exit 0
