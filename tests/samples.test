# The committed samples outside the CI sample (spec/brief.tcl ci_sample:
# every committed per-cell Liberty whose cell and corner CI does not
# characterise afresh) get, in CI, what needs no characterisation:
#   - OpenSTA reads the sample with no warning and no error;
#   - its library header matches the kit's (thresholds, derate, units,
#     operating conditions: write::header_mismatch, the comparison
#     merge_liberty makes) and the spec's kit_header;
#   - Yosys maps a small design with it;
#   - a spot check against an independent deck (check/arcs.tcl arc_points
#     -midpoints 2: two off-grid points per arc and edge, every sensitising
#     state, the written tables' bilinear values against the worst state,
#     5 % or 2 ps / 5 % or 0.05 fF) on the committed extracted netlist.
# These are validations of committed files against the project's own
# independent simulation (the spot check) and the tools. Also: every
# reader ignores the provenance line (our Liberty reader, OpenSTA, Yosys,
# Icarus, ngspice), on stamped copies of the samples.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

namespace eval ::samples_test {
    variable build [::chargesheet::common::build tmp samples_test-[pid]]
    file delete -force $build
    file mkdir $build
    variable dir [::chargesheet::common::root samples]
    # Every committed per-cell Liberty outside the CI sample: {cell corner file}.
    variable outside {}
    foreach f [lsort [glob -nocomplain -directory $dir *__*.lib]] {
        set s [::chargesheet::flow::sample_of $f]
        if {[dict get $s kind] ne "liberty"} continue
        if {[dict get $s cell] in [::chargesheet::flow::ci_cells [dict get $s corner]]} continue
        lappend outside [list [dict get $s cell] [dict get $s corner] $f]
    }
    puts "samples outside the CI sample: [join [lmap o $outside { string cat [lindex $o 0] " at " [lindex $o 1] }] {, }]"
}

# design_of cell corner file -- {design liberty what}: the small design Yosys
# maps with the cell's own sample (flow::design_for: a chain of the cell
# alone, generated into this test's build folder).
proc ::samples_test::design_of {cell corner file} {
    set kit [::chargesheet::kit::load -corner $corner]
    set d [::chargesheet::flow::design_for [list $cell] -kit $kit \
        -dir [::chargesheet::common::build tests samples design $cell]]
    return [list $d $file "[dict get $d top] onto [file tail $file]"]
}

# spot cell corner file -- the spot check of a sample: arc_points with
# two midpoints per arc and edge on the committed extracted netlist.
# Result: dict {gates {...} seconds S decks N}.
proc ::samples_test::spot {cell corner file} {
    variable dir
    set written [::chargesheet::write::read_liberty [::chargesheet::common::read_file $file]]
    set kit [::chargesheet::check::kit_of_written [dict get $written header] -written $written]
    set w [::chargesheet::flow::written_cell $written $cell]
    set t [clock milliseconds]
    set r [::chargesheet::check::arc_points $kit [::chargesheet::cells::describe $cell] \
        [file join $dir $cell.pex.spice] $w [dict get $written char_config] -midpoints 2]
    return [dict create gates [dict get $r gates] points [dict get $r points] \
        seconds [expr {([clock milliseconds] - $t) / 1000.0}]]
}

# The four checks, each a list of complaints ({} passes), so that a test
# can feed each a copy of a sample garbled for it (samples-*-garbled).

# sta_faults file build -- OpenSTA reads file: its warnings and errors; a
# read that cannot run is a complaint too.
proc ::samples_test::sta_faults {file build} {
    if {[catch {::chargesheet::consume::sta_read $file -build $build} r]} { return [list "OpenSTA: $r"] }
    if {[dict get $r warnings] + [dict get $r errors] == 0} { return {} }
    return [list "[dict get $r warnings] warnings, [dict get $r errors] errors"]
}

# header_faults kit file -- {KEY GOT WANT ...}: the header of file against
# the kit's (write::header_mismatch) and the spec's kit_header (WANT then
# "spec VALUE"; GOT {} where the file has no KEY).
proc ::samples_test::header_faults {kit file} {
    set h [dict get [::chargesheet::write::read_liberty [::chargesheet::common::read_file $file]] header]
    set bad [::chargesheet::write::header_mismatch $kit $h]
    dict for {k v} [dict get [::chargesheet::check::spec] kit_header] {
        if {![dict exists $h $k] || [dict get $h $k] != $v} { lappend bad $k spec $v }
    }
    return $bad
}

# yosys_faults cell corner file build -- Yosys maps the cell's small design
# (design_of) with file: unmapped cells, no instance of the cell, or a map
# that cannot run, each a complaint.
proc ::samples_test::yosys_faults {cell corner file build} {
    lassign [design_of $cell $corner $file] d lib what
    if {[catch {::chargesheet::consume::yosys_map [dict get $d verilog] [dict get $d top] $lib -build $build} m]} {
        return [list "Yosys: $m"]
    }
    puts "yosys: $what, method [dict get $m method], cells [dict get $m cells]"
    set out {}
    if {[dict get $m unmapped]} { lappend out "[dict get $m unmapped] unmapped cells" }
    if {!([dict exists $m cells $cell] && [dict get $m cells $cell] > 0)} { lappend out "no $cell instance" }
    return $out
}

# spot_faults r -- the complaints of a spot check's result (spot): no
# table point compared, and each failed gate by its name.
proc ::samples_test::spot_faults {r} {
    set out {}
    if {![llength [dict get $r points]]} { lappend out "no table point compared" }
    foreach g [::chargesheet::flow::failed_gates [dict get $r gates]] { lappend out [dict get $g name] }
    return $out
}

# spot_print cell corner r -- the spot check's gates, one line each.
proc ::samples_test::spot_print {cell corner r} {
    puts [format "spot check %s at %s: %.1f s, %d table points" $cell $corner [dict get $r seconds] [llength [dict get $r points]]]
    foreach g [dict get $r gates] {
        if {[dict get $g class] eq "count"} {
            puts "  [dict get $g name]: [dict get $g got]"
        } else {
            puts [format "  %s: %+.2f %% (bound %.3g, %s)" [lindex [split [dict get $g name] :] 0] \
                [expr {100 * [dict get $g rel_err]}] [dict get $g bound] [expr {[dict get $g pass] ? "pass" : "FAIL"}]]
        }
    }
}

# scaled_table text pin table f -- a Liberty text with the `table` of the
# timing group whose related_pin is pin scaled by f (every value).
proc ::samples_test::scaled_table {text pin table f} {
    set i [string first "related_pin : \"$pin\";" $text]
    if {$i < 0} { error "scaled_table: no timing group of pin $pin" }
    set i [string first "$table (" $text $i]
    set a [string first "values (" $text $i]
    set b [string first ");" $text $a]
    if {$i < 0 || $a < 0 || $b < 0} { error "scaled_table: no $table of pin $pin" }
    set block [string range $text $a $b]
    set new [regsub -all {[0-9][0-9.e+-]*} [string map {"values (" "VALUES ("} $block] {[expr {\0 * $f}]}]
    set new [string map {"VALUES (" "values ("} [subst -nobackslashes -novariables $new]]
    return [string replace $text $a $b $new]
}

namespace eval ::samples_test {

foreach o $outside {
    lassign $o cell corner file
    set kit [::chargesheet::kit::load -corner $corner]

    test samples-sta-$cell-$corner "OpenSTA reads [file tail $file] with no warning and no error" -body {
        sta_faults $file [file join $build sta_$cell]
    } -result {}

    test samples-header-$cell-$corner "the header of [file tail $file] is the kit's (thresholds, derate, units, operating conditions) and the spec's kit_header" -body {
        header_faults $kit $file
    } -result {}

    test samples-yosys-$cell-$corner "Yosys maps a small design with [file tail $file]: no unmapped cell, check -assert" -body {
        yosys_faults $cell $corner $file [file join $build yosys_$cell]
    } -result {}

    test samples-spot-$cell-$corner "spot check of [file tail $file] on samples/$cell.pex.spice: two midpoints per arc and edge, every sensitising state, the worst against the bilinear tables (5 % or 2 ps, 5 % or 0.05 fF); timing_sense observed" -body {
        set r [spot $cell $corner $file]
        spot_print $cell $corner $r
        spot_faults $r
    } -result {}
}

# --- each check on a sample garbled for it (cs_nand3_1 at tt) -------------

set pcell cs_nand3_1
set pfile [file join $dir ${pcell}__[dict get [::chargesheet::kit::corners] tt liberty].lib]
set ptext [::chargesheet::common::read_file $pfile]
set pkit [::chargesheet::kit::load -corner tt]

# planted name text -- a garbled copy of the sample, under build.
proc planted {name text} {
    variable build
    variable pfile
    return [::chargesheet::common::write_file [file join $build planted $name [file tail $pfile]] $text]
}

test samples-sta-garbled {OpenSTA's check on a copy of cs_nand3_1's tt sample cut 300 characters short, and on a sample removed: each fails (fails when a read with errors, or none, passes)} -body {
    list [sta_faults [planted cut [string range $ptext 0 end-300]] [file join $build sta_cut]] \
        [llength [sta_faults [file join $build gone.lib] [file join $build sta_gone]]]
} -result {{{0 warnings, 1 errors}} 1}

test samples-header-garbled {the header check on copies with slew_lower_threshold_pct_rise 25 for 20, without slew_derate_from_library, and with nom_temperature 27 for 25 (the kit's, not the spec's): each fails naming the key (fails when a header key is not compared)} -body {
    set moved [planted moved [regsub -line {^(\s*slew_lower_threshold_pct_rise :) 20\.0*;} $ptext {\1 25.0;}]]
    set cut [planted noderate [regsub -line {^\s*slew_derate_from_library :.*\n} $ptext ""]]
    set warm [planted warm [regsub -line {^(\s*nom_temperature :) 25\.0*;} $ptext {\1 27.0;}]]
    lmap f [list $moved $cut $warm] { lsort -unique [lmap {k - -} [header_faults $pkit $f] { set k }] }
} -result {slew_lower_threshold_pct_rise slew_derate_from_library nom_temperature}

test samples-yosys-garbled {the Yosys check on copies with the cell renamed and with its function removed: each fails (fails when a map without the cell, or one that cannot map, passes)} -body {
    set renamed [planted renamed [string map [list "cell (\"$pcell\")" "cell (\"${pcell}_x\")"] $ptext]]
    set nofunc [planted nofunc [regsub -all -line {^\s*function : .*\n} $ptext ""]]
    list [yosys_faults $pcell tt $renamed [file join $build yosys_renamed]] \
        [string match "Yosys: *unmapped cells*" [lindex [yosys_faults $pcell tt $nofunc [file join $build yosys_nofunc]] 0]]
} -result {{{no cs_nand3_1 instance}} 1}

test samples-spot-one-table {the spot check on a copy with B->Y's cell_rise 10 % high (the bound 5 %): that table alone fails, A->Y and C->Y and every other table of B->Y pass (fails when a table is not compared)} -body {
    set f [planted b_rise [scaled_table $ptext B cell_rise 1.1]]
    set r [spot $pcell tt $f]
    spot_print $pcell tt $r
    list [expr {[llength [dict get $r gates]] > 20}] [lsort -unique [lmap m [spot_faults $r] { lindex [split $m :] 0 }]]
} -result {1 {{cs_nand3_1 B->Y cell_rise}}}

# --- the provenance line is a comment to every reader -------------------

# stamped_copy tail kind -- a copy under build of a sample (or of a text)
# stamped with its provenance line.
proc stamped_copy {tail kind text} {
    variable build
    return [::chargesheet::common::write_file [file join $build stamped $tail] \
        [::chargesheet::flow::stamp $kind $text [string repeat 5a 32]]]
}

set lc [dict get [::chargesheet::kit::corners] tt liberty]
set merged [file join $dir chargesheet_sky130a__$lc.lib]

test samples-readers-liberty {a stamped Liberty: our reader gives what it gives unstamped; OpenSTA reads it with no warning} -body {
    set text [::chargesheet::common::read_file $merged]
    set f [stamped_copy [file tail $merged] library $text]
    set r [::chargesheet::consume::sta_read $f -build [file join $build sta_stamped]]
    list [expr {[::chargesheet::write::read_liberty $text] eq [::chargesheet::write::read_liberty [::chargesheet::common::read_file $f]]}] \
        [llength [::chargesheet::flow::stamped [::chargesheet::common::read_file $f]]] \
        [dict get $r warnings] [dict get $r errors]
} -result {1 1 0 0}

test samples-readers-design {stamped Liberty, SDF and Verilog models: Yosys maps with the Liberty, OpenSTA reads the SDF (every arc annotated), Icarus -gspecify gives the SDF's delays} -body {
    set lib [file join $build stamped [file tail $merged]]
    set cells [dict get [::chargesheet::flow::sample_of $lib] cells]
    set d [::chargesheet::flow::design_for $cells]
    set top [dict get $d top]
    set kit [::chargesheet::kit::load -corner tt]
    set m [::chargesheet::consume::yosys_map [dict get $d verilog] $top $lib -build [file join $build yosys_stamped]]
    set sdf [::chargesheet::consume::sdf $kit [dict get $m netlist] $top $lib [dict get $d sdc] -build [file join $build sdf_stamped]]
    set sdffile [stamped_copy ${top}__$lc.sdf sdf [dict get $sdf text]]
    set chars [dict get [::chargesheet::write::read_liberty [::chargesheet::common::read_file $lib]] cells]
    set models [stamped_copy chargesheet_sky130a__$lc.v verilog [::chargesheet::write::verilog $chars]]
    set r [::chargesheet::consume::sta_read $lib -verilog [dict get $m netlist] -top $top -sdc [dict get $d sdc] \
        -sdf $sdffile -build [file join $build sta_sdf_stamped]]
    set ic [::chargesheet::consume::icarus_vs_sdf [dict get $m netlist] $models $sdffile $top -build [file join $build icarus_stamped]]
    list [dict get $m unmapped] [dict get $r warnings] [dict get $r errors] [dict get $r unannotated] \
        [expr {[dict get $ic compared] > 0}] [dict get $ic mismatches] [dict get $ic sdf_messages]
} -result {0 0 0 0 1 0 0}

test samples-readers-spice {a stamped extracted netlist: ngspice gives the same delay, transition and charges as unstamped (one point of the independent deck)} -body {
    set kit [::chargesheet::kit::load -corner tt]
    set cell [::chargesheet::cells::describe cs_inv_1]
    set arc [lindex [::chargesheet::cells::arcs $cell] 0]
    set state [lindex [dict get $arc switching] 0]
    set plain [file join $dir cs_inv_1.pex.spice]
    set text [::chargesheet::common::read_file $plain]
    regsub -all -line {^\* chargesheet inputs sha256 [0-9a-f]{64}\n} $text "" text
    set plain [::chargesheet::common::write_file [file join $build plain cs_inv_1.pex.spice] $text]
    set stamped [stamped_copy cs_inv_1.pex.spice netlist $text]
    set jobs {}
    foreach {k net} [list plain $plain stamped $stamped] {
        lappend jobs [::chargesheet::check::arc_point_job $kit $cell $net $arc $state rise \
            [list [list [lindex [dict get $kit slews] 2] 5e-15]] readers.$k 1e5]
    }
    set res [::chargesheet::pool::run $jobs]
    set a [::chargesheet::check::point_measures $res readers.plain 0]
    set b [::chargesheet::check::point_measures $res readers.stamped 0]
    list [expr {$a eq $b}] [expr {[dict get $a arc_delay] > 0}]
} -result {1 1}

}

file delete -force $::samples_test::build
cleanupTests
