# The README a newcomer reads (flow/docs_readme.tcl): at most 250 lines, its
# section "Two commands" with exactly the main job without -publish and the
# test command .ci/run runs, every relative link of README.md and docs/
# leading to a file. A validation of the real pages, and planted copies
# (in the build folder, never the real files) past each limit.
# Reads files only; no tool runs.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

namespace eval ::readme_test {
    variable root [::chargesheet::common::root]
    variable copy [::chargesheet::common::build tmp readme_test-[pid]]
}

# fresh_copy -- README.md, docs/ and .ci/run copied into the build folder:
# its root.
proc ::readme_test::fresh_copy {} {
    variable root
    variable copy
    file delete -force $copy
    file mkdir [file join $copy .ci]
    file copy [file join $root README.md] [file join $root docs] $copy
    file copy [file join $root .ci run] [file join $copy .ci]
    foreach d {reports samples spec tools tests bin} { file mkdir [file join $copy $d] }
    # The files README links to outside docs/ (their text is not read).
    foreach l [::chargesheet::flow::docs_links $root README.md] {
        set f [file join $copy [lindex $l 1]]
        if {![file exists $f]} { file mkdir [file dirname $f]; close [open $f w] }
    }
    foreach rel [glob -nocomplain -directory [file join $root docs] -tails *.md] {
        foreach l [::chargesheet::flow::docs_links $root docs/$rel] {
            set f [file normalize [file join $copy docs [lindex $l 1]]]
            if {![file exists $f]} { file mkdir [file dirname $f]; close [open $f w] }
        }
    }
    return $copy
}

# readme_lines r n -- the copy's README padded (blank lines before its
# last section) or cut to n lines.
proc ::readme_test::readme_lines {r n} {
    set p [file join $r README.md]
    set lines [split [string trimright [::chargesheet::flow::docs_read $p] \n] \n]
    while {[llength $lines] < $n} { set lines [linsert $lines end-1 ""] }
    ::chargesheet::flow::docs_write $p "[join [lrange $lines 0 [expr {$n - 1}]] \n]\n"
}

# replace r rel from to -- the first `from` of a copied file replaced.
proc ::readme_test::replace {r rel from to} {
    set p [file join $r $rel]
    set t [::chargesheet::flow::docs_read $p]
    set i [string first $from $t]
    if {$i < 0} { return -code error "no \"$from\" in $rel" }
    ::chargesheet::flow::docs_write $p [string replace $t $i [expr {$i + [string length $from] - 1}] $to]
}

namespace eval ::readme_test {

test readme-real {README.md and docs/ as committed: at most 250 lines, two commands (the main job without -publish, the test command of .ci/run), every relative link leading to a file} -body {
    ::chargesheet::flow::readme_check -root $root
} -result {}

test readme-real-commands {the two commands as the README shows them} -body {
    ::chargesheet::flow::readme_commands [::chargesheet::flow::docs_read [file join $root README.md]]
} -result {{tools/setup.sh && tclsh bin/chargesheet run} {tools/setup.sh && tclsh tests/all.tcl}}

test readme-lines-limit {250 lines pass, 251 fail naming the count (fails on the 1,060-line README and when the limit is not held)} -body {
    set r [fresh_copy]
    readme_lines $r 250
    set at [::chargesheet::flow::readme_check -root $r]
    readme_lines $r 251
    set past [::chargesheet::flow::readme_check -root $r]
    list $at $past
} -result {{} {{README.md: 251 lines, more than the brief's 250 (detail goes into docs/)}}}

test readme-commands-count {a third command in "Two commands" fails, and one command alone fails (the README once showed three)} -body {
    set r [fresh_copy]
    replace $r README.md "**2. The tests:**" "**2. The tests:**\n\n    tclsh bin/chargesheet report\n"
    set three [::chargesheet::flow::readme_check -root $r]
    set r [fresh_copy]
    replace $r README.md "    tools/setup.sh && tclsh tests/all.tcl\n" ""
    set one [::chargesheet::flow::readme_check -root $r]
    # (the third command also makes the README 252 lines: that finding too)
    list [lsearch -glob -inline -all $three {*shows 3 commands*} ] [llength [lsearch -glob -all $one {*commands*}]] \
        [string match {*shows 1 commands*} [lindex $one 0]]
} -result {{{README.md: "Two commands" shows 3 commands (tools/setup.sh && tclsh bin/chargesheet run; tclsh bin/chargesheet report; tools/setup.sh && tclsh tests/all.tcl), not two}} 1 1}

test readme-commands-publish {a first command that publishes (rewrites tracked files) or is not the main job fails; a second command other than .ci/run's fails} -body {
    set out {}
    foreach {from to} {
        "tclsh bin/chargesheet run\n" "tclsh bin/chargesheet run -publish\n"
        "tclsh bin/chargesheet run\n" "tclsh bin/chargesheet run -all\n"
        "tclsh bin/chargesheet run\n" "tclsh bin/chargesheet report\n"
        "tclsh tests/all.tcl\n" "tclsh tests/all.tcl -file spec.test\n"
    } {
        set r [fresh_copy]
        replace $r README.md $from $to
        lappend out [llength [::chargesheet::flow::readme_check -root $r]]
    }
    set out
} -result {1 1 1 1}

test readme-links {a link to a page that does not exist fails in README.md and in a docs/ page, naming the page, line and target; an anchor or a web address is no file link} -body {
    set r [fresh_copy]
    set p [file join $r docs speed.md]
    ::chargesheet::flow::docs_write $p "[::chargesheet::flow::docs_read $p]\nSee \[gone\](gone.md), \[here\](#top), \[web\](https://example.org).\n"
    replace $r README.md "(docs/command-line.md)" "(docs/command_line.md)"
    set out [::chargesheet::flow::readme_check -root $r]
    list [llength $out] [string match "README.md:*: link to docs/command_line.md, which does not exist" [lindex $out 0]] \
        [string match "docs/speed.md:*: link to gone.md, which does not exist" [lindex $out 1]]
} -result {2 1 1}

test readme-garbled {no README, no section "Two commands", or a .ci/run without its test line: an error, never a pass} -body {
    set r [fresh_copy]
    replace $r README.md "## Two commands" "## Commands"
    set e1 [catch {::chargesheet::flow::readme_check -root $r} m1]
    set r [fresh_copy]
    ::chargesheet::flow::docs_write [file join $r .ci run] "#!/bin/sh\ntclsh tests/all.tcl\n"
    set e2 [catch {::chargesheet::flow::readme_check -root $r} m2]
    set r [fresh_copy]
    file delete [file join $r README.md]
    set e3 [catch {::chargesheet::flow::readme_check -root $r} m3]
    list $e1 $m1 $e2 [string match ".ci/run: no line*" $m2] $e3 [string match "no README.md under *" $m3]
} -result {1 {README.md: no section "## Two commands"} 1 1 1 1}

file delete -force $copy
}
cleanupTests
