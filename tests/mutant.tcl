# mutant.tcl -- planted code bugs: apply a patch to a copy of the tree and run
# the tests that guard it, which must fail on value.
#
# A mutant is tests/cases/mutants/NAME.patch: a unified diff against the
# repository root (paths a/... b/...), preceded by a header of "key: value"
# lines, the first of which is "deliberate test bug: <what it breaks>":
#
#   deliberate test bug: rx_linear reads the first interval's slope everywhere
#   guarded by: check/receiver.test rx-linear-off-grid
#   guarded by: check/receiver.test rx-lookup-off-grid   (more may follow)
#
# Every "guarded by" names a test file (relative to the root) and one
# tcltest name; each of them must FAIL on the patched copy, and the copy's run
# must report no error outside them (a patch that breaks loading is no
# mutant). The main suite runs the same tests on the code, where they pass.
#
# Usage as a script: tclsh tests/mutant.tcl PATCH ?PATCH ...?  (prints one
# line per patch, exit 1 if any survives or cannot run). Sourced by
# tests/mutants.test.

namespace eval ::mutant {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable dir [file join $root tests cases mutants]
}

# header path -- dict {bug TEXT guards {{file test} ...}} of a patch file;
# an error naming the file when the first line is not the deliberate-bug line
# or no guard is named.
proc ::mutant::header {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines [split $text \n]
    if {![regexp {^deliberate test bug: (.+)$} [lindex $lines 0] -> bug]} {
        return -code error "mutant $path: first line is not \"deliberate test bug: ...\""
    }
    set guards {}
    foreach line $lines {
        if {[string match "--- *" $line]} break
        if {[regexp {^guarded by: (\S+) (\S+)\s*$} $line -> file test]} {
            lappend guards [list $file $test]
        }
    }
    if {![llength $guards]} {
        return -code error "mutant $path: no \"guarded by: FILE TEST\" line"
    }
    set files [regexp -all -inline -line {^\+\+\+ b/(\S+)} $text]
    set touched [lmap {- f} $files { set f }]
    if {![llength $touched]} { return -code error "mutant $path: no file patched" }
    return [dict create bug $bug guards $guards touched $touched]
}

# copy_tree dest -- the repository's files (no .git, no build) under dest.
proc ::mutant::copy_tree {dest} {
    variable root
    file mkdir $dest
    foreach f [glob -nocomplain -directory $root * .*] {
        if {[file tail $f] in {. .. build .git}} continue
        file copy $f $dest
    }
}

# run path ?-keep? -- apply the patch to a fresh copy and run its guards.
# Result: dict {name verdict detail} with verdict "caught" (every guard
# failed), "survived" (some guard passed) or "error" (the patch does not
# apply, a guard's file or test is missing, or the run died).
proc ::mutant::run {path args} {
    variable root
    set name [file rootname [file tail $path]]
    if {[catch {header $path} h]} { return [dict create name $name verdict error detail $h] }
    set base [file join [expr {[info exists ::env(CHARGESHEET_BUILD)] && $::env(CHARGESHEET_BUILD) ne ""
        ? [file normalize $::env(CHARGESHEET_BUILD)] : [file join $root build]}] mutants]
    set copy [file join $base $name]
    file delete -force $copy
    copy_tree $copy
    set r [apply_and_run $path $name $copy $h]
    if {"-keep" ni $args} { file delete -force $copy }
    return $r
}

proc ::mutant::apply_and_run {path name copy h} {
    variable root
    if {[catch {exec patch -p1 --batch --forward --no-backup-if-mismatch \
            -d $copy -i [file normalize $path] 2>@1} out]} {
        return [dict create name $name verdict error detail "patch does not apply: $out"]
    }
    # The copy's own build folder; the simulation cache is the repository's
    # (keyed by the rendered deck, models and ngspice), unless the patch
    # touches the pool, which writes it.
    set build [file join $copy build]
    file mkdir $build
    set cache [file join $root build cache]
    if {![llength [lsearch -all -glob [dict get $h touched] pool/*]] && [file isdirectory $cache]} {
        file link -symbolic [file join $build cache] $cache
    }
    set byfile [dict create]
    foreach g [dict get $h guards] { dict lappend byfile [lindex $g 0] [lindex $g 1] }
    set survived {}
    set caught {}
    dict for {file tests} $byfile {
        set tf [file join $copy $file]
        if {![file exists $tf]} {
            return [dict create name $name verdict error detail "guard file $file not found"]
        }
        # A guard on the CI sample's result takes the session's (tests/all.tcl
        # hands it on); without one it cannot run here.
        set fh [open $tf]; set text [read $fh]; close $fh
        if {[string match *flow::sample_result* $text]
                && (![info exists ::env(CHARGESHEET_SAMPLE_RESULT)] || $::env(CHARGESHEET_SAMPLE_RESULT) eq "")} {
            return [dict create name $name verdict error detail "guard file $file needs the CI sample's result (CHARGESHEET_SAMPLE_RESULT, tests/all.tcl)"]
        }
        set env [list env CHARGESHEET_BUILD=$build]
        if {[catch {exec {*}$env [info nameofexecutable] $tf -match $tests -verbose bpse 2>@1} out]} {
            # tcltest exits 0 on failures; a non-zero exit is a crash.
            if {![regexp {Total\s+\d+} $out]} {
                return [dict create name $name verdict error detail "guard file $file died: [string range $out end-800 end]"]
            }
        }
        if {![regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $out]} {
            return [dict create name $name verdict error detail "guard file $file: no tcltest summary"]
        }
        set lines [split $out \n]
        foreach test $tests {
            if {"==== $test FAILED" in $lines} {
                # On value: the body returned a result that differs, not an
                # error (a patch that breaks a proc's loading is no mutant).
                set first [lsearch -glob $lines "==== $test *FAILED"]
                set last [lsearch -exact $lines "==== $test FAILED"]
                if {[lsearch -exact [lrange $lines $first $last] "---- Test generated error; Return code was: 1"] >= 0} {
                    return [dict create name $name verdict error detail "guard $file $test failed by an error, not on value"]
                }
                lappend caught $test
            } elseif {"++++ $test PASSED" in $lines} {
                lappend survived $test
            } else {
                return [dict create name $name verdict error detail "guard $file $test did not run (skipped or not found)"]
            }
        }
    }
    if {[llength $survived]} {
        return [dict create name $name verdict survived detail "passed on the patched copy: [join $survived {, }]"]
    }
    return [dict create name $name verdict caught detail "failed on the patched copy: [join $caught {, }]"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bad 0
    foreach p $argv {
        set r [::mutant::run $p]
        puts "[dict get $r name]: [dict get $r verdict]: [dict get $r detail]"
        if {[dict get $r verdict] ne "caught"} { set bad 1 }
    }
    exit $bad
}
