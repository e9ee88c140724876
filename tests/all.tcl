#!/usr/bin/env tclsh
# tests/all.tcl -- run every .test file, each in its own tclsh, in pipeline
# order, and count. tcltest sets no exit code and its summary is per file, so
# this runner reads each file's "Total/Passed/Skipped/Failed" line. A skipped
# test counts as failed (only UNMET.md may hold what is not met); a file that
# dies before its summary counts as one failure.
#
# The CI sample's main job (spec/brief.tcl ci_sample, flow::sample_result)
# runs once, here, before the first file that reads its result; the files
# get its result files in CHARGESHEET_SAMPLE_RESULT (a file run alone runs
# it itself). Each file's wall time is printed when it ends, and all of
# them, with the main job's, in a table before the summary.
#
# Usage: tclsh tests/all.tcl ?pattern ...?   (patterns match file tails)
# Last line: "N passed, N failed". Exit status 1 on any failure.

set root [file normalize [file join [file dirname [info script]] ..]]
set order {common kit cells decks pool measure fit write consume check flow tests}

set files {}
foreach dir $order {
    foreach f [lsort [glob -nocomplain -directory [file join $root $dir] *.test]] {
        if {[llength $argv]} {
            set hit 0
            foreach p $argv {
                # A folder name selects its files (an unquoted glob may expand to one).
                if {$p eq $dir || [string match $p [file tail $f]]} { set hit 1 }
            }
            if {!$hit} continue
        }
        lappend files $f
    }
}

# sample_session -- run the CI sample's main job in this process (progress
# on stderr) and hand its result files to the test files; result: its
# seconds per corner.
proc sample_session {} {
    global root
    lappend ::auto_path $root
    package require chargesheet::flow
    puts "==== CI sample main job: [join [lmap {c cells} [::chargesheet::flow::ci_sample] {
        string cat [join $cells {, }] " at " $c }] {; }]"
    flush stdout
    ::chargesheet::common::progress_to stderr
    set s [::chargesheet::flow::sample_session]
    ::chargesheet::common::progress_to ""
    set ::env($::chargesheet::flow::sample_env) [dict get $s env]
    dict for {corner r} [dict get $s env] {
        if {[lindex $r 0] eq "error"} { puts "CI sample at $corner: [lindex $r 1]" }
    }
    return [dict get $s seconds]
}

set passed 0
set failed 0
set bad {}
set times {}
set sample_done [info exists ::env(CHARGESHEET_SAMPLE_RESULT)]
set t_all [clock milliseconds]
foreach f $files {
    set name [file join [file tail [file dirname $f]] [file tail $f]]
    set fh [open $f]
    set text [read $fh]
    close $fh
    if {!$sample_done && [string match *flow::sample_result* $text]} {
        set t0 [clock milliseconds]
        dict for {corner sec} [sample_session] {
            lappend times [list "CI sample main job ($corner)" [format %.0f $sec]]
        }
        set sec [expr {([clock milliseconds] - $t0) / 1000.0}]
        puts "==== CI sample main job ([format %.0f $sec] s)"
        set sample_done 1
    }
    puts "==== $name"
    flush stdout
    set t0 [clock milliseconds]
    set chan [open |[list [info nameofexecutable] $f -verbose e 2>@1] r]
    set out ""
    while {[gets $chan line] >= 0} {
        puts $line
        flush stdout
        append out $line \n
    }
    set rc 0
    if {[catch {close $chan}]} { set rc 1 }
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $out -> t p s x]} {
        incr passed $p
        incr failed [expr {$s + $x}]
        if {$s + $x > 0} { lappend bad "$name: $x failed, $s skipped" }
        if {$rc && $s + $x == 0} {
            incr failed
            lappend bad "$name: exited non-zero"
        }
    } else {
        incr failed
        lappend bad "$name: no tcltest summary (died?)"
    }
    set sec [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend times [list $name [format %.0f $sec]]
    puts "==== $name ([format %.0f $sec] s)"
    flush stdout
}

puts ""
puts "Wall time (s):"
foreach t $times { puts [format "  %6s  %s" [lindex $t 1] [lindex $t 0]] }
puts [format "  %6s  %s" [format %.0f [expr {([clock milliseconds] - $t_all) / 1000.0}]] total]
puts ""
if {[llength $bad]} {
    puts "Failures:"
    foreach b $bad { puts "  $b" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
