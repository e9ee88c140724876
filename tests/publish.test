# Publish is safe (flow/publish.tcl): a publish writes the merged library
# of the corner's whole cell set (flow::corner_set, spec/brief.tcl) or
# nothing, deletes no file, and says what it replaced; what cannot succeed
# (another input waveform than the declared one, a run that leaves out a
# cell of the set) is refused before any deck runs, as an input error
# (exit 2); a run whose gates fail exits 1 whatever else refuses its
# publish. Every publish here goes into a copy of the committed samples/
# and reports/; the results published are written for this test from the
# committed samples (NOT a characterisation result: no ngspice run).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

namespace eval ::publish_test {
    variable root [::chargesheet::common::root]
    variable bin [file join $root bin chargesheet]
    variable build [::chargesheet::common::build tmp publish_test-[pid]]
    file delete -force $build
    file mkdir $build
    set ::env(CHARGESHEET_BUILD) $build
    variable lc tt_025C_1v80
    variable lib chargesheet_sky130a__$lc.lib
    # The committed merged library at tt: the cells it holds.
    variable held [dict get [::chargesheet::flow::sample_of [file join $root samples $lib]] cells]
}

# copy name -- a copy of the repository's samples/ and reports/ under the
# build folder: its path.
proc ::publish_test::copy {name} {
    variable root
    variable build
    set dir [file join $build $name]
    file delete -force $dir
    file mkdir $dir
    foreach d {samples reports} { file copy [file join $root $d] [file join $dir $d] }
    return $dir
}

# texts dir -- dict TAIL -> bytes of every file in dir/samples and dir/reports.
proc ::publish_test::texts {dir} {
    set out [dict create]
    foreach d {samples reports} {
        foreach f [lsort [glob -nocomplain -types f -directory [file join $dir $d] *]] {
            set fh [open $f rb]
            dict set out $d/[file tail $f] [read $fh]
            close $fh
        }
    }
    return $out
}

# changed before after -- the files that differ, came or went between two texts.
proc ::publish_test::changed {before after} {
    set out {}
    foreach k [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $k] || ![dict exists $after $k] || [dict get $before $k] ne [dict get $after $k]} {
            lappend out $k
        }
    }
    return $out
}

# unstamped tail -- the committed sample without its provenance line, as a
# run writes it, in the build folder: its path.
proc ::publish_test::unstamped {tail} {
    variable root
    variable build
    return [::chargesheet::common::write_file [file join $build run flow $tail] \
        [::chargesheet::flow::unstamped [::chargesheet::common::read_file [file join $root samples $tail]]]]
}

# gate name pass -- a delay gate written for this test (the project's comparator).
proc ::publish_test::gate {name pass} {
    set r [::chargesheet::check::compare [expr {$pass ? 101e-12 : 110e-12}] 100e-12 [::chargesheet::check::limit delay]]
    return [dict merge $r [dict create name $name class delay note "" corner tt]]
}

# rx -- a receiver of pin A (one arc to Y, 2 slews x 2 loads), for the Miller map.
proc ::publish_test::rx {} {
    set t {{1e-15 1e-15} {1e-15 1e-15}}
    set e [dict create c1 $t c2 $t miller_c1 $t miller_c2 $t]
    return [dict create A [dict create slews {10e-12 100e-12} loads {Y {1e-15 4e-15}} \
        arcs [dict create Y [dict create rise $e fall $e]]]]
}

# result cells -- a corner's merged result at tt written for this test,
# holding `cells`: each a cell of the committed merged library (its
# committed Liberty and netlist, its provenance as the repository's inputs
# give it now) or left out of the library whole; the merged library,
# Verilog models and SDF the committed ones (of `cells` when they are the
# library's; else the library is the first cell's own file and the SDF its
# design's, as a run of that cell alone installs them); every gate passing.
proc ::publish_test::result {cells} {
    variable held
    variable lib
    variable lc
    set written [lmap c $cells { expr {$c in $held ? $c : [continue]} }]
    set now [::chargesheet::flow::run_inputs tt $cells ""]
    set design [::chargesheet::flow::design_for $written]
    set whole [expr {$written eq $held}]
    set files [dict create liberty {} \
        library [expr {$whole ? [unstamped $lib] : [::chargesheet::common::write_file \
            [file join $::publish_test::build run flow one $lib] [::chargesheet::common::read_file [unstamped [lindex $written 0]__$lc.lib]]]}] \
        verilog [unstamped chargesheet_sky130a__$lc.v] \
        sdf [expr {$whole ? [unstamped [dict get $design top]__$lc.sdf]
            : [::chargesheet::common::write_file [file join $::publish_test::build run flow [dict get $design top]__$lc.sdf] "(DELAYFILE)\n"]}]]
    set r [dict create corner tt waveform [::chargesheet::measure::declared_waveform] library chargesheet_sky130a \
        kit [dict create library_name kit__$lc vdd 1.8 temperature 25.0 rc nominal] \
        run [dict create id r0 dir [file join $::publish_test::build run]] gates {} left_out {} path_summary {} \
        provenance_sdf [dict get [::chargesheet::flow::run_inputs tt $written $design] sdf] cells {}]
    foreach c $cells {
        dict set r cells $c [dict create char [dict create name $c arcs [list [dict create from A to Y timing_type combinational]]] \
            receiver [rx] run r0 provenance [dict get $now cells $c]]
        if {$c in $written} {
            dict set r cells $c netlist [unstamped $c.pex.spice]
            dict set r files liberty $c [unstamped ${c}__$lc.lib]
            dict set r gates [concat [dict get $r gates] [list [gate "$c A->Y cell_rise: bilinear table" 1]]]
        } else {
            dict lappend r left_out [dict create kind cell cell $c item $c corner tt gates [list [gate "$c A rise replay weak: x" 0]]]
        }
    }
    set first [lindex $written 0]
    # One replay run (check::replay_gates's form) and the kit's thresholds,
    # which the replay plot reads.
    dict set r kit thresholds [dict create input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5 \
        slew_lower_rise 0.2 slew_upper_rise 0.8 slew_lower_fall 0.2 slew_upper_fall 0.8 slew_derate 1.0]
    dict set r cells $first replay [list [dict create pin A to Y edge rise driver weak state - \
        written 2e-15 ceq 2e-15 cell_delay 10e-12 cap_delay 9e-12 cell_slew 12e-12 cap_slew 11e-12 \
        waves [dict create cell "0 0\n1e-11 0.9\n2e-11 1.8" written "0 0\n1e-11 1.0\n2e-11 1.8"]]]
    dict set r cells $first points [list [dict create table cell_rise slew 2e-11 load 1e-15 lib 41e-12 sim 40e-12 err 1e-12 pass 1 arc A->Y]]
    dict set r files verilog [dict get $files verilog]
    dict set r files library [dict get $files library]
    dict set r files sdf [dict get $files sdf]
    return $r
}

# cs ?-env {VAR=VALUE ...}? arg ... -- bin/chargesheet on a build folder of
# its own (empty: a fresh clone's): dict {rc N out STDOUT err STDERR ms N build DIR}.
proc ::publish_test::cs {args} {
    variable bin
    variable build
    set b [file join $build cs.[clock microseconds]]
    file mkdir $b
    set env [list CHARGESHEET_BUILD=$b]
    if {[lindex $args 0] eq "-env"} {
        lappend env {*}[lindex $args 1]
        set args [lrange $args 2 end]
    }
    set errf [file join $b stderr]
    set rc 0
    set t [clock milliseconds]
    if {[catch {exec env {*}$env [info nameofexecutable] $bin {*}$args 2> $errf} out opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set ms [expr {[clock milliseconds] - $t}]
    set err [string trimright [::chargesheet::common::read_file $errf] \n]
    file delete $errf
    return [dict create rc $rc out $out err $err ms $ms build $b]
}

namespace eval ::publish_test {

# --- refused before any deck runs -----------------------------------------

test publish-refusal-lines {publish_refusal: the declared waveform, the whole set in the set's order, and a corner folder holding a cell outside the set, each one line; "" when nothing stands in the way} -body {
    set set [::chargesheet::flow::corner_set tt]
    set ramp [::chargesheet::flow::publish_refusal -cells $set -corner tt -waveform ramp]
    set one [::chargesheet::flow::publish_refusal -cells cs_inv_1 -corner tt_025C_1v80]
    set all [::chargesheet::flow::publish_refusal -cells $set -corner ss]
    set swapped [::chargesheet::flow::publish_refusal -cells [concat [lrange $set 1 1] [lrange $set 0 0] [lrange $set 2 end]]]
    set fresh [::chargesheet::flow::publish_refusal]
    # A corner folder holding a cell outside the set (a test's cell).
    set f [file join [::chargesheet::flow::corner_dir ff] result.tcl]
    ::chargesheet::common::write_file $f [list [dict create corner ff cells [dict create cs_drcfault_1 {run r9}] gates {}]]
    set extra [::chargesheet::flow::publish_refusal -cells $set -corner ff]
    file delete $f
    list [string match "publish refused: the samples hold the library of the declared input waveform\
            [::chargesheet::measure::declared_waveform] (spec/brief.tcl input_waveform), and this run drives the\
            pins with ramp *" $ramp] \
        [string match "publish refused: a publish writes corner tt's whole library, the [llength $set] cells of\
            its set (spec/brief.tcl), and this run leaves out [join [lrange $set 1 end] {, }]: *run -all -corner tt -publish*" $one] \
        [string match "publish refused: the design whose SDF is published chains the library's cells in the order of\
            corner tt's set (spec/brief.tcl), and this run names them in another: name them as $set, *" $swapped] \
        [llength [split $ramp \n]] [llength [split $one \n]] $all $fresh \
        [string match "publish refused: *ff holds cs_drcfault_1, outside corner ff's set *" $extra]
} -result {1 1 1 1 1 {} {} 1}

test publish-calibration-refusal {calibration_refusal: a calibration cell the run does not name stands in only when the corner's calibration folder holds it, under every netlist kind, from the repository's current inputs} -body {
    set spec [::chargesheet::check::calibration_spec]
    lassign [dict get $spec cells] c0 c1 c2
    set fresh [::chargesheet::flow::calibration_refusal -cells $c1 -corner tt]
    # The corner's calibration folder holding c0 and c2 from the inputs of now.
    set cells [dict create]
    foreach c [list $c0 $c2] {
        foreach kind [dict get $spec netlists] {
            set name [::chargesheet::cells::calibration_name $c $kind]
            dict set cells $name [dict create run r1 provenance [dict create liberty \
                [dict get [::chargesheet::flow::inputs [dict create kind calibration cell $name corner tt]] sha256]]]
        }
    }
    set f [file join [::chargesheet::flow::calibration_dir tt] result.tcl]
    ::chargesheet::common::write_file $f [list [dict create corner tt cells $cells gates {}]]
    set kept [::chargesheet::flow::calibration_refusal -cells $c1 -corner tt]
    # c2's plain Liberty made from other inputs.
    dict set cells [::chargesheet::cells::calibration_name $c2 plain] provenance liberty [string repeat 0 64]
    ::chargesheet::common::write_file $f [list [dict create corner tt cells $cells gates {}]]
    set stale [::chargesheet::flow::calibration_refusal -cells $c1 -corner tt]
    set all [::chargesheet::flow::calibration_refusal]
    file delete $f
    list [string match "publish refused: a calibration publish covers every calibration cell of spec/brief.tcl at tt,\
            and this run leaves out $c0, $c2, which * does not hold from the repository's current inputs: *" $fresh] \
        $kept [string match "publish refused: *this run leaves out $c2, which *" $stale] $all
} -result {1 {} 1 {}}

test publish-corner-set {a corner's set is every cell spec/brief.tcl names that has a description, at every corner; an unknown corner is an input error} -body {
    list [expr {[::chargesheet::flow::corner_set tt] eq [::chargesheet::flow::all_cells]}] \
        [expr {[::chargesheet::flow::corner_set ss_100C_1v60] eq [::chargesheet::flow::corner_set ff]}] \
        [expr {[lsort $held] eq [lsort [lmap c $held { expr {$c in [::chargesheet::flow::corner_set tt] ? $c : [continue]} }]]}] \
        [catch {::chargesheet::flow::corner_set xx} e opts] [dict get $opts -errorcode]
} -result {1 1 1 1 {CHARGESHEET INPUT}}

test publish-cli-one-cell {`run -cells cs_inv_1 -publish -publish_dir COPY` from a fresh build folder: exit 2 before any deck (no run folder, under 20 s), one line naming the cells left out; every sample and report of the copy byte for byte as it was, its merged library holding every cell} -body {
    set dir [copy cli_one]
    set before [texts $dir]
    set r [cs run -cells cs_inv_1 -publish -publish_dir $dir]
    set after [texts $dir]
    set left [lrange [::chargesheet::flow::corner_set tt] 1 end]
    list [dict get $r rc] [llength [split [dict get $r err] \n]] \
        [string match "chargesheet run: publish refused: *leaves out [join $left {, }]:*" [dict get $r err]] \
        [file exists [file join [dict get $r build] runs]] [expr {[dict get $r ms] < 20000}] \
        [changed $before $after] \
        [expr {[dict get [::chargesheet::flow::sample_of [file join $dir samples $lib]] cells] eq $held}]
} -result {2 1 1 0 1 {} 1}

test publish-cli-waveform {`run -cells cs_inv_1 -publish -waveform ramp`: exit 2 before any deck, one line naming ramp and the declared waveform; -all the same} -body {
    set out {}
    foreach argv [list {run -cells cs_inv_1 -publish -waveform ramp} {run -all -corner tt -publish -waveform ramp}] {
        set r [cs {*}$argv -publish_dir [file join $build nowhere]]
        lappend out [list [dict get $r rc] [llength [split [dict get $r err] \n]] \
            [string match "chargesheet run: publish refused: the samples hold the library of the declared input waveform\
                [::chargesheet::measure::declared_waveform] *pins with ramp *" [dict get $r err]] \
            [file exists [file join [dict get $r build] runs]] [expr {[dict get $r ms] < 20000}]]
    }
    lappend out [file exists [file join $build nowhere]]
} -result {{2 1 1 0 1} {2 1 1 0 1} 0}

test publish-cli-calibrate {`calibrate -cells <one> -publish` from a fresh build folder: exit 2 before any deck, one line naming the calibration cells neither run nor installed} -body {
    set cells [dict get [::chargesheet::check::calibration_spec] cells]
    set r [cs calibrate -cells [lindex $cells 1] -publish -publish_dir [file join $build nowhere]]
    list [dict get $r rc] [llength [split [dict get $r err] \n]] \
        [string match "chargesheet calibrate: publish refused: *leaves out [lindex $cells 0], [lindex $cells 2], *" [dict get $r err]] \
        [file exists [file join [dict get $r build] runs]] [expr {[dict get $r ms] < 20000}]
} -result {2 1 1 0 1}

# --- failed gates are never hidden ----------------------------------------

test publish-failed-gates-exit-1 {a run whose gates fail and whose publish is also refused (its result of another input waveform than the declared one) exits 1, the failed gates on stdout, no file written} -body {
    # bin/chargesheet's main with the main job replaced by one that returns
    # a failed run at once (no deck).
    set script [::chargesheet::common::write_file [file join $build failed_exit.tcl] {
        lappend auto_path [lindex $argv 0]
        package require chargesheet::flow
        proc ::chargesheet::flow::run {args} {
            puts stderr "stub run"
            set g [::chargesheet::check::compare 110e-12 100e-12 [::chargesheet::check::limit delay]]
            return [dict create corner tt waveform ramp left_out {} \
                gates [list [dict merge $g [dict create name "cs_inv_1 A->Y cell_rise: bilinear table" class delay note "" corner tt]]]]
        }
        exit [::chargesheet::flow::main [lrange $argv 1 end]]
    }]
    set dir [file join $build failed_exit]
    set rc 0
    set errf [file join $build failed_exit.err]
    if {[catch {exec [info nameofexecutable] $script $root run -cells [::chargesheet::flow::corner_set tt] \
            -publish -publish_dir $dir -quiet 2> $errf} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    set err [::chargesheet::common::read_file $errf]
    list $rc [regexp -line {^stub run$} $err] [regexp -line {^1 gates, 1 failed} $out] \
        [regexp -line {^chargesheet run: publish refused: this run's gates failed$} $err] [file exists $dir]
} -result {1 1 1 1 0}

# --- the publish itself -----------------------------------------------------

test publish-one-cell-result {publish of a corner result holding cs_inv_1 alone (current inputs, every gate passing) into a copy: refused as an input error naming the cells missing; every sample and report byte for byte as it was, the merged library holding every cell} -body {
    set dir [copy proc_one]
    set before [texts $dir]
    set c [catch {::chargesheet::flow::publish [result cs_inv_1] -dir $dir} msg opts]
    set after [texts $dir]
    list $c [expr {[dict exists $opts -errorcode] ? [dict get $opts -errorcode] : ""}] \
        [string match "publish refused: a publish writes corner tt's whole library, and this result holds no models of\
            [join [lrange [::chargesheet::flow::corner_set tt] 1 end] {, }] *" $msg] \
        [changed $before $after] [expr {[dict get [::chargesheet::flow::sample_of [file join $dir samples $lib]] cells] eq $held}]
} -result {1 {CHARGESHEET INPUT} 1 {} 1}

test publish-whole-set {publish of the corner's whole set (the committed samples' own texts) into a copy that also holds another design's SDF: every sample as it was, byte for byte, and the other SDF kept and named; the reports replaced, each named; the other corners untouched} -body {
    set dir [copy proc_whole]
    set other [file join $dir samples shift__$lc.sdf]
    file copy [file join $dir samples sample_chain__$lc.sdf] $other
    set before [texts $dir]
    set d [::chargesheet::flow::publish [result [::chargesheet::flow::corner_set tt]] -dir $dir]
    set after [texts $dir]
    set changed [changed $before $after]
    set said [::chargesheet::flow::publish_said $d $dir]
    list [lmap f $changed { expr {[string match samples/* $f] ? $f : [continue]} }] \
        [expr {[lsort [dict get $d replaced]] eq [lsort [lmap f $changed { file join $dir $f }]]}] \
        [llength [dict get $d new]] \
        [expr {[llength [dict get $d written]] == [llength [dict get $d replaced]] + [llength [dict get $d unchanged]]}] \
        [lmap f [dict get $d left] { file tail [lindex $f 0] }] \
        [lmap f $changed { expr {[string match *$lc* $f] ? [continue] : $f} }] \
        [regexp "^published [llength [dict get $d written]] files into \\S+: [llength $changed] replaced, 0 new," [lindex $said 0]] \
        [expr {[lsort [lmap l [lrange $said 1 end] { expr {[regexp {^  replaced (\S+)$} $l -> f] ? $f : [continue]} }]] eq $changed}] \
        [regexp "left in place, no longer a sample: samples/shift__$lc.sdf \\(the design of $lib is sample_chain" [lindex $said end]] \
        [expr {[dict get [::chargesheet::flow::sample_of [file join $dir samples $lib]] cells] eq $held}]
} -result [list {} 1 0 1 shift__$::publish_test::lc.sdf {} 1 1 1 1]

test publish-write {publish_write: a new file, one replaced, one left as it was (same text: not written again), each said} -body {
    set dir [file join $build write]
    file delete -force $dir
    ::chargesheet::common::write_file [file join $dir a] "old\n"
    ::chargesheet::common::write_file [file join $dir b] "same\n"
    file mtime [file join $dir b] 1000000000
    set d [::chargesheet::flow::publish_write [list [file join $dir a] "new\n" [file join $dir b] "same\n" [file join $dir c] "c\n"]]
    list [lmap k {new replaced unchanged} { lmap f [dict get $d $k] { file tail $f } }] \
        [::chargesheet::common::read_file [file join $dir a]] [file mtime [file join $dir b]] \
        [lrange [::chargesheet::flow::publish_said $d $dir] 1 end]
} -result [list {c a b} "new\n" 1000000000 {{  replaced a} {  new c}}]

test publish-changes {publish_changes: what a publish that names only the files it wrote did, against a snapshot: new, replaced, unchanged and removed} -body {
    set dir [file join $build changes]
    file delete -force $dir
    foreach {f t} {samples/a 1 samples/b 2 reports/r 3} { ::chargesheet::common::write_file [file join $dir $f] $t }
    set before [::chargesheet::flow::publish_snapshot $dir]
    ::chargesheet::common::write_file [file join $dir samples a] 9
    ::chargesheet::common::write_file [file join $dir samples n] 4
    file delete [file join $dir reports r]
    set d [::chargesheet::flow::publish_changes $before $dir [list [file join $dir samples a] [file join $dir samples b] [file join $dir samples n]]]
    list [lmap k {new replaced unchanged removed} { lmap f [dict get $d $k] { file tail $f } }] \
        [lrange [::chargesheet::flow::publish_said $d $dir] 1 end]
} -result {{n a b r} {{  replaced samples/a} {  new samples/n} {  removed reports/r}}}

}

file delete -force $::publish_test::build
cleanupTests
