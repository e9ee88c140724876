# left_out.tcl -- UNMET.md's table "Left out of the library" from the runs
# (part of chargesheet::flow, sourced by pkgIndex.tcl). Each corner's
# installed result keeps the models its runs left out (write_and_check),
# each with the gates it missed; left_out_rows makes one table row per
# model and corner from them, and `tclsh bin/chargesheet leftout -write`
# puts the table into UNMET.md, so that the table's figures are the runs'
# own. Every run holds its left-out models to the table (the gates of
# left_out_gates); tests/left_out.test holds the committed table to the CI
# sample's runs.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::check

namespace eval ::chargesheet::flow {}

# left_out_row u -- one Markdown row of a left-out model (a unit of
# check::left_out_units, with its corner and gates): corner, item, the
# family's gates missed (by check kind), the worst gate's figure and
# condition, and what the unit takes out of the library.
proc ::chargesheet::flow::left_out_row {u} {
    set gates [worst_gates [dict get $u gates]]
    # The worst figure: of its accuracy gates where it has any (a
    # calibration cell leaves with its counts too: calibrate.tcl).
    set figures [lmap g $gates { expr {[dict get $g class] eq "count" ? [continue] : $g} }]
    set w [lindex [expr {[llength $figures] ? $figures : $gates}] 0]
    set c [dict get $w class]
    set unit [expr {[string match cap* $c] ? "cap" : $c}]
    set kinds [lsort -unique [lmap g $gates { check_kind [dict get $g name] }]]
    set measured [format "%s: %s, reference %s (%+.2f %%, bound ±%s)%s" \
        [dict get $w name] [fmt $unit [dict get $w got]] [fmt $unit [dict get $w want]] \
        [expr {100 * [dict get $w rel_err]}] [fmt $unit [dict get $w bound]] \
        [expr {[dict get $w note] eq "" ? "" : "; [string map {| /} [dict get $w note]]"}]]
    set what [dict get [::chargesheet::check::left_out_rules] [dict get $u kind] what]
    return "| [dict get $u corner] | [dict get $u item] | [join $kinds {, }] ([llength $gates] gates) | $measured | $what |"
}

# left_out_rows ?corners? -- the table's rows from each corner's installed
# results, the main job's and the calibration job's (default: every corner
# of the corner table that has one), in the corner table's order, each
# result's cells in their order. Result: dict
# {rows {LINE ...} corners {C ...}} (corners: those read).
proc ::chargesheet::flow::left_out_rows {{corners ""}} {
    if {$corners eq ""} { set corners [dict keys [::chargesheet::kit::corners]] }
    set rows {}
    set read {}
    foreach corner $corners {
        set got 0
        # The main job's result, then the calibration job's (calibrate.tcl).
        foreach r [list [installed_result $corner] [calibration_result $corner]] {
            if {$r eq ""} continue
            set got 1
            foreach u [expr {[dict exists $r left_out] ? [dict get $r left_out] : {}}] {
                lappend rows [left_out_row $u]
            }
        }
        if {$got} { lappend read $corner }
    }
    return [dict create rows $rows corners $read]
}

# left_out_table rows -- the table's Markdown lines (header and rows).
proc ::chargesheet::flow::left_out_table {rows} {
    return [concat [list "| corner | item | gates missed | measured at its worst condition | what leaves the library |" \
        "|---|---|---|---|---|"] $rows]
}

# left_out_write rows ?path? -- UNMET.md (or path) with the table of its
# "Left out of the library" section replaced by rows (the section's text
# before and after the table is kept). Result: the path.
proc ::chargesheet::flow::left_out_write {rows {path ""}} {
    if {$path eq ""} { set path [::chargesheet::common::root UNMET.md] }
    set heading "## $::chargesheet::check::left_out_heading"
    set lines [split [::chargesheet::check::unmet_text $path] \n]
    set i [lsearch -exact $lines $heading]
    if {$i < 0} { return -code error "$path: no section \"$heading\"" }
    set end [llength $lines]
    for {set k [expr {$i + 1}]} {$k < [llength $lines]} {incr k} {
        if {[string match "## *" [lindex $lines $k]]} { set end $k; break }
    }
    set body [lrange $lines $i+1 $end-1]
    set first [lsearch -glob $body "|*"]
    if {$first < 0} { return -code error "$path: section \"$heading\" holds no table" }
    set last $first
    while {$last + 1 < [llength $body] && [string match "|*" [lindex $body $last+1]]} { incr last }
    set body [concat [lrange $body 0 $first-1] [left_out_table $rows] [lrange $body $last+1 end]]
    set text [join [concat [lrange $lines 0 $i] $body [lrange $lines $end end]] \n]
    set f [open $path w]
    chan configure $f -encoding utf-8
    try { puts -nonewline $f $text } finally { close $f }
    return $path
}

# cli_leftout opts -- `leftout`: the table from the installed results on
# stdout; -write puts it into UNMET.md. An input error when no corner has a
# result.
proc ::chargesheet::flow::cli_leftout {o} {
    variable exit_codes
    set t [left_out_rows]
    if {![llength [dict get $t corners]]} {
        throw {CHARGESHEET INPUT} "no corner has a result (run `tclsh bin/chargesheet run -all` first)"
    }
    puts [join [left_out_table [dict get $t rows]] \n]
    puts "\n(from the installed results at [join [dict get $t corners] {, }])"
    if {[dict get $o -write]} { puts stderr "written: [left_out_write [dict get $t rows]]" }
    return [dict get $exit_codes ok]
}
