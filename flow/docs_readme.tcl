# docs_readme.tcl -- what a newcomer meets first (part of chargesheet::flow,
# sourced by pkgIndex.tcl): the README read in minutes, its two commands,
# and the links of README.md and docs/ that lead somewhere.
#
# readme_check holds the README to the brief (issue 31): at most
# readme_max_lines lines; a section "## Two commands" with exactly two
# commands, the main job on the default sample without -publish (it must
# change no tracked file) and the test command `.ci/run` runs; and every
# relative link of README.md and docs/*.md naming a file that exists.
# tests/readme.test holds it on the real pages and on planted copies.

package require Tcl 8.6

namespace eval ::chargesheet::flow {
    # The brief's "at most ~250 lines" (issue 31), held as 250.
    variable readme_max_lines 250
}

# readme_commands text -- the commands of the README's section
# "## Two commands": its indented code lines (four spaces), in order. An
# error when the section is not there (a check that cannot run fails).
proc ::chargesheet::flow::readme_commands {text} {
    set in 0
    set cmds {}
    foreach l [split $text \n] {
        if {[string match "## *" $l]} {
            if {$in} { return $cmds }
            set in [expr {$l eq "## Two commands"}]
        } elseif {$in && [regexp {^    (\S.*)$} $l -> c]} {
            lappend cmds [string trim $c]
        }
    }
    if {!$in} { return -code error "README.md: no section \"## Two commands\"" }
    return $cmds
}

# ci_test_command root -- the command .ci/run runs as the README's test
# command: the parenthesised line it tees into its log. An error when
# .ci/run holds none.
proc ::chargesheet::flow::ci_test_command {root} {
    set p [file join $root .ci run]
    if {![file isfile $p]} { return -code error "no .ci/run under $root" }
    if {![regexp -line {^\( (.+) \) 2>&1 \| tee } [docs_read $p] -> c]} {
        return -code error ".ci/run: no line \"( COMMAND ) 2>&1 | tee ...\" naming the test command"
    }
    return $c
}

# docs_links root rel -- the relative link targets of one page (Markdown
# `](target)`, anchors dropped; http(s) and mailto links and bare anchors
# skipped): a list of {line target}.
proc ::chargesheet::flow::docs_links {root rel} {
    set out {}
    set n 0
    foreach l [split [docs_read [file join $root $rel]] \n] {
        incr n
        foreach {- target} [regexp -all -inline {\]\(([^)\s]+)\)} $l] {
            if {[regexp {^(?:[a-z]+:|#)} $target]} continue
            lappend out [list $n [lindex [split $target #] 0]]
        }
    }
    return $out
}

# readme_check ?-root DIR? -- where README.md and docs/ break the brief: a
# list of one-line findings, {} when none. Errors (never an empty list)
# when README.md, its section "## Two commands" or .ci/run's test command
# is missing.
proc ::chargesheet::flow::readme_check {args} {
    variable readme_max_lines
    set a [::chargesheet::common::parse_key_args flow::readme_check $args {-root} {}]
    set root [dict get [dict merge [dict create -root [::chargesheet::common::root]] [dict get $a opts]] -root]
    set p [file join $root README.md]
    if {![file isfile $p]} { return -code error "no README.md under $root" }
    set text [docs_read $p]
    set out {}
    set lines [llength [split [string trimright $text \n] \n]]
    if {$lines > $readme_max_lines} {
        lappend out "README.md: $lines lines, more than the brief's $readme_max_lines (detail goes into docs/)"
    }
    set cmds [readme_commands $text]
    if {[llength $cmds] != 2} {
        lappend out "README.md: \"Two commands\" shows [llength $cmds] commands ([join $cmds {; }]), not two"
    } else {
        lassign $cmds main tests
        if {![regexp {(?:^|&& )tclsh bin/chargesheet run(?: |$)} $main]} {
            lappend out "README.md: the first command \"$main\" is not the main job (tclsh bin/chargesheet run)"
        }
        if {[regexp -- {-publish|-all} $main]} {
            lappend out "README.md: the first command \"$main\" publishes or runs the whole library (it must change no tracked file)"
        }
        set ci [ci_test_command $root]
        if {$tests ne $ci} {
            lappend out "README.md: the second command \"$tests\" is not the one .ci/run runs (\"$ci\")"
        }
    }
    foreach rel [concat README.md [lmap f [lsort [glob -nocomplain -directory [file join $root docs] *.md]] {
            string cat docs/ [file tail $f] }]] {
        set base [file dirname [file join $root $rel]]
        foreach link [docs_links $root $rel] {
            lassign $link n target
            if {$target eq "" || [file exists [file join $base $target]]} continue
            lappend out "$rel:$n: link to $target, which does not exist"
        }
    }
    return $out
}
