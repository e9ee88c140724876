#!/usr/bin/env tclsh
# tests/all.tcl -- run every .test file, each in its own tclsh, in pipeline
# order, and count. tcltest sets no exit code and its summary is per file, so
# this runner reads each file's "Total/Passed/Skipped/Failed" line. A skipped
# test counts as failed (only UNMET.md may hold what is not met); a file that
# dies before its summary counts as one failure.
#
# Usage: tclsh tests/all.tcl ?pattern ...?   (patterns match file tails)
# Last line: "N passed, N failed". Exit status 1 on any failure.

set root [file normalize [file join [file dirname [info script]] ..]]
set order {common kit cells decks pool measure fit write check flow tests}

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

set passed 0
set failed 0
set bad {}
foreach f $files {
    set name [file join [file tail [file dirname $f]] [file tail $f]]
    puts "==== $name"
    flush stdout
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
}

puts ""
if {[llength $bad]} {
    puts "Failures:"
    foreach b $bad { puts "  $b" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
