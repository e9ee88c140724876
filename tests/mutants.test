# Planted code bugs (tests/cases/mutants/*.patch, tests/mutant.tcl): each
# patch is applied to a copy of the tree and the tests it names must fail
# there, on value. A patch that no longer applies, names a test that does not
# run, or survives fails here; so does a folder with no patch.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] mutant.tcl]

set patches [lsort [glob -nocomplain -directory $::mutant::dir *.patch]]

test mutants-present {the planted code bugs are there to run} -body {
    expr {[llength $patches] > 0}
} -result 1

foreach p $patches {
    set name [file rootname [file tail $p]]
    test mutant-$name "planted bug $name is caught by the tests it names" -body {
        set r [::mutant::run $p]
        list [dict get $r verdict] [dict get $r detail]
    } -match glob -result {caught *}
}

test mutant-header-garbled {a patch without the deliberate-bug line, or without a guard, is refused by name} -body {
    set tmp [file join [::tcltest::temporaryDirectory] mutant_garbled]
    file mkdir $tmp
    set f [file join $tmp bad.patch]
    set fh [open $f w]; puts $fh "guarded by: x.test y\n--- a/x\n+++ b/x\n"; close $fh
    set a [catch {::mutant::header $f} e1]
    set fh [open $f w]; puts $fh "deliberate test bug: nothing\n--- a/x\n+++ b/x\n"; close $fh
    set b [catch {::mutant::header $f} e2]
    file delete -force $tmp
    list $a [string match "*first line*" $e1] $b [string match "*guarded by*" $e2]
} -result {1 1 1 1}

# meta_patch name guard body -- a patch written for this test into a
# temporary folder: the planted bug of worst_state_min.patch under another
# guard, or with its hunk garbled.
proc meta_patch {name guard {garble 0}} {
    set src [file join $::mutant::dir worst_state_min.patch]
    set fh [open $src]; set text [read $fh]; close $fh
    regsub -line {^guarded by: .*$} $text "guarded by: $guard" text
    if {$garble} { set text [string map {"dict exists $worst" "dict exists $nothing_here"} $text] }
    set dir [file join [::tcltest::temporaryDirectory] mutant_meta]
    file mkdir $dir
    set f [file join $dir $name.patch]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}

test mutant-verdicts {a guard that passes on the patched copy is a survivor; one that does not exist, or a patch that no longer applies, cannot run and is an error, never caught} -body {
    set out {}
    foreach {name guard garble} {
        survivor {check/arcs.test sense-unknown} 0
        noguard {check/arcs.test no-such-test} 0
        nofile {check/none.test worst-state-both-orders} 0
        stale {check/arcs.test worst-state-both-orders} 1
    } {
        lappend out [dict get [::mutant::run [meta_patch $name $guard $garble]] verdict]
    }
    file delete -force [file join [::tcltest::temporaryDirectory] mutant_meta]
    set out
} -result {survived error error error}

cleanupTests
