# publish.tcl -- what the repository keeps from a corner's merged result
# (part of chargesheet::flow, sourced by pkgIndex.tcl): the samples
# (samples/) and the corner's reports (reports/), and the refusals that
# keep a publish whole.
#
# A publish writes the merged library of the corner's whole cell set
# (corner_set, spec/brief.tcl) or nothing, and deletes no file: where a
# sample of the corner no longer belongs to its library (a cell left out,
# another design's SDF) it is left in place and named. What cannot
# succeed is refused before anything runs (publish_refusal, at the command
# line): an input waveform other than the declared one, a run that does
# not name every cell of the set, in its order. A run must name them all
# because the samples it publishes are made from its cells together: the merged
# library, the design (flow::design_for the cells written) whose SDF is
# published and whose whole paths are checked; a cell kept from an earlier
# run cannot stand in for one (its decks come from the cache, so running it
# again costs little). The calibration library is another matter: each
# calibration cell is a library of its own, so a cell kept in the corner's
# calibration folder from the repository's current inputs stands in for
# one the run does not name (calibration_refusal).

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::flow {}

# publish_refusal ?-cells LIST? ?-corner C? ?-waveform W? -- why a publish
# of the main job with these options (flow::run's, their defaults
# flow::defaults; C either name) cannot succeed, known before any
# simulation: one line, or "" when nothing stands in its way. Refused:
# another waveform than the one spec/brief.tcl declares (the samples hold
# the declared waveform's library); a run that
# leaves out a cell of the corner's set (corner_set), or names its cells
# in another order than the set's (a generated design chains them in the
# run's order, the library's SDF in the set's: publish would find the SDF
# stale after the run); a corner folder that holds a cell outside the set
# and outside the run (the installed merged library, which publish copies,
# would take it in, or its failed gates would refuse every publish).
proc ::chargesheet::flow::publish_refusal {args} {
    set a [::chargesheet::common::parse_key_args flow::publish_refusal $args {-cells -corner -waveform} {}]
    set o [dict merge [defaults] [dict get $a opts]]
    set cells [dict get $o -cells]
    set corner [::chargesheet::kit::corner_name [dict get $o -corner]]
    set waveform [dict get $o -waveform]
    set declared [::chargesheet::measure::declared_waveform]
    if {$waveform ne $declared} {
        return "publish refused: the samples hold the library of the declared input waveform $declared\
            (spec/brief.tcl input_waveform), and this run drives the pins with $waveform (its results are never published)"
    }
    set set [corner_set $corner]
    set missing [lmap c $set { expr {$c in $cells ? [continue] : $c} }]
    if {[llength $missing]} {
        return "publish refused: a publish writes corner $corner's whole library, the [llength $set] cells of its set\
            (spec/brief.tcl), and this run leaves out [join $missing {, }]: name every one with -cells, or run\
            `tclsh bin/chargesheet run -all -corner $corner -publish` (a cell unchanged since its last run comes from the cache)"
    }
    # The corner's folder orders its cells as the set does (merged_cells),
    # and a generated design chains the run's cells in the run's order: the
    # SDF would be another design's than the library's.
    set order [concat $set [lmap c $cells { expr {$c in $set ? [continue] : $c} }]]
    if {[lrange $cells 0 end] ne $order} {
        return "publish refused: the design whose SDF is published chains the library's cells in the order of corner\
            $corner's set (spec/brief.tcl), and this run names them in another: name them as [join $order { }], or run\
            `tclsh bin/chargesheet run -all -corner $corner -publish`"
    }
    set prev [installed_result $corner]
    if {$prev ne ""} {
        set extra [lmap c [dict keys [dict get $prev cells]] { expr {$c in $set || $c in $cells ? [continue] : $c} }]
        if {[llength $extra]} {
            return "publish refused: [corner_dir $corner] holds [join $extra {, }], outside corner $corner's set\
                (spec/brief.tcl), which its merged library keeps: remove that folder (the next run makes it again)"
        }
    }
    return ""
}

# calibration_refusal ?-cells LIST? ?-corner C? -- why a calibration
# publish after the calibration job with these options (flow::calibrate's:
# by default every calibration cell of spec/brief.tcl at its first
# calibration corner; C either name) cannot succeed, known before any
# simulation: one line, or "" when nothing stands in its way. The
# calibration report and histograms cover the corner's installed
# calibration result, so every calibration cell of spec/brief.tcl, under
# every netlist kind, must be either in the run or installed from the
# repository's current inputs (provenance.tcl): refused, naming the
# others.
proc ::chargesheet::flow::calibration_refusal {args} {
    set spec [::chargesheet::check::calibration_spec]
    set a [::chargesheet::common::parse_key_args flow::calibration_refusal $args {-cells -corner} {}]
    set o [dict merge [dict create -cells [dict get $spec cells] -corner [lindex [dict get $spec corners] 0]] [dict get $a opts]]
    set cells [dict get $o -cells]
    set corner [::chargesheet::kit::corner_name [dict get $o -corner]]
    set prev [calibration_result $corner]
    set missing {}
    foreach c [dict get $spec cells] {
        if {$c in $cells} continue
        foreach kind [dict get $spec netlists] {
            set name [::chargesheet::cells::calibration_name $c $kind]
            if {$prev eq "" || ![dict exists $prev cells $name provenance liberty]
                    || [dict get $prev cells $name provenance liberty]
                        ne [dict get [inputs [dict create kind calibration cell $name corner $corner]] sha256]} {
                lappend missing $c
                break
            }
        }
    }
    if {![llength $missing]} { return "" }
    return "publish refused: a calibration publish covers every calibration cell of spec/brief.tcl at $corner, and\
        this run leaves out [join $missing {, }], which [calibration_dir $corner] does not hold from the repository's\
        current inputs: name them with -cells, or run `tclsh bin/chargesheet calibrate -corner $corner -publish`"
}

# publish result ?-dir DIR? -- copy what the repository keeps from a
# corner's merged result (load): every cell's Liberty and extracted
# netlist, the merged library, the Verilog models and the design's SDF to
# samples/ (each stamped with its provenance line, provenance.tcl), the
# report and SVGs to reports/ (report_texts), under DIR (default: the
# repository). Refused, with an error naming the gates, cells or samples
# and nothing written: when a gate failed that UNMET.md does not list;
# when the result is of another input waveform than the declared one; when
# no cell has models; when a sample was made from other inputs than the
# repository holds now (a cell run before a code change: run them all
# again); when a cell of the corner's set (corner_set) has no models in
# it. Every text is made before the first file is written. No file is
# deleted: the corner's samples that this publish does not write and that
# no longer belong to its library stay where they are (publish_left).
# Result: dict {written {PATH ...} new {PATH ...} replaced {PATH ...}
# unchanged {PATH ...} left {{PATH WHY} ...}} (publish_write).
proc ::chargesheet::flow::publish {result args} {
    set a [::chargesheet::common::parse_key_args flow::publish $args {-dir} {}]
    set root [dict get [dict merge [dict create -dir [::chargesheet::common::root]] [dict get $a opts]] -dir]
    set failed [failed_gates [dict get $result gates]]
    if {[llength $failed]} {
        return -code error -errorcode {CHARGESHEET FAILED} "publish refused: [llength $failed] gate(s) failed\
            ([join [lmap g [lrange $failed 0 2] { ::chargesheet::check::gate_label $g }] {; }][expr {[llength $failed] > 3 ? "; ..." : ""}])"
    }
    set declared [::chargesheet::measure::declared_waveform]
    if {[dict exists $result waveform] && [dict get $result waveform] ni [list "" $declared]} {
        return -code error -errorcode {CHARGESHEET INPUT} "publish refused: the samples hold the library of the\
            declared input waveform $declared, and this result's pins were driven with [dict get $result waveform]"
    }
    set made [lmap {n c} [dict get $result cells] { expr {[dict exists $c char] ? $n : [continue]} }]
    if {![llength $made] || ![dict exists $result files library]} {
        return -code error -errorcode {CHARGESHEET FAILED} "publish refused: no cell has models"
    }
    set lines [publish_lines $result]
    if {[llength [dict get $lines stale]]} {
        return -code error -errorcode {CHARGESHEET FAILED} "publish refused: made from other inputs than the\
            repository holds now: [join [dict get $lines stale] {; }]. Run `[republish_command]`"
    }
    set corner [dict get $result corner]
    set missing [lmap c [corner_set $corner] { expr {$c in $made ? [continue] : $c} }]
    if {[llength $missing]} {
        return -code error -errorcode {CHARGESHEET INPUT} "publish refused: a publish writes corner $corner's whole\
            library, and this result holds no models of [join $missing {, }] (spec/brief.tcl names them):\
            run `tclsh bin/chargesheet run -all -corner $corner -publish`"
    }
    set lc [corner_lc $result]
    set samples [file join $root samples]
    set put [list [list library [dict get $result files library] [file tail [dict get $result files library]] \
        [dict get $lines library]]]
    set written [written_cells $result]
    foreach name $written {
        set f [dict get $result files liberty $name]
        lappend put [list liberty $f [file tail $f] [dict get $lines cells $name liberty]] \
            [list netlist [dict get $result cells $name netlist] $name.pex.spice [dict get $lines cells $name netlist]]
    }
    lappend put [list verilog [dict get $result files verilog] [dict get $result library]__$lc.v [dict get $lines verilog]]
    lappend put [list sdf [dict get $result files sdf] [file tail [dict get $result files sdf]] [dict get $lines sdf]]
    set texts {}
    foreach p $put {
        lassign $p kind from tail hex
        lappend texts [file join $samples $tail] [stamp $kind [::chargesheet::common::read_file $from] $hex]
    }
    lappend texts {*}[report_texts $result $root]
    set left [publish_left $result $samples $texts]
    return [dict merge [publish_write $texts] [dict create left $left]]
}

# publish_left result samples texts -- the samples of the result's corner
# in the folder `samples` that a publish writing `texts` ({PATH TEXT ...})
# leaves as they are although they no longer belong to its library: a
# cell's Liberty the merged library does not hold (left out at the corner,
# or a cell outside its set), another design's SDF, and a cell's extracted
# netlist that no corner's merged library holds once this one is written.
# publish deletes none of them (samples_check names them until they are
# removed). Result: {{PATH WHY} ...}.
proc ::chargesheet::flow::publish_left {result samples texts} {
    variable library
    set lc [corner_lc $result]
    set writes [dict create]
    foreach {path text} $texts { dict set writes [file tail $path] $text }
    set lib ${library}__$lc.lib
    set cells [lmap {- c} [regexp -all -inline {\mcell \("([^"]+)"\)} [dict get $writes $lib]] { set c }]
    set sdf [file tail [dict get $result files sdf]]
    set out {}
    foreach f [lsort [glob -nocomplain -types f -directory $samples *__$lc.lib *__$lc.sdf]] {
        set tail [file tail $f]
        if {[dict exists $writes $tail] || [catch {sample_of $f} s]} continue
        switch -- [dict get $s kind] {
            liberty {
                if {[dict get $s cell] ni $cells} {
                    lappend out [list $f "$lib does not hold [dict get $s cell]"]
                }
            }
            sdf { lappend out [list $f "the design of $lib is [file rootname [file rootname $sdf]] ($sdf)"] }
        }
    }
    # A cell's extracted netlist is a sample while a corner's merged library
    # holds the cell.
    foreach name [lmap {n c} [dict get $result cells] { expr {[dict exists $c char] ? $n : [continue]} }] {
        set f [file join $samples $name.pex.spice]
        if {$name in $cells || [dict exists $writes $name.pex.spice] || ![file isfile $f]} continue
        set held 0
        foreach g [glob -nocomplain -directory $samples ${library}__*.lib] {
            if {[file tail $g] ne $lib && $name in [dict get [sample_of $g] cells]} { set held 1 }
        }
        if {!$held} { lappend out [list $f "no corner's merged library holds $name"] }
    }
    return $out
}

# publish_write texts -- write each file of {PATH TEXT ...} whose text
# differs from what it holds (a file that holds it already is left as it
# is). Result: dict {written {PATH ...} new {PATH ...} replaced {PATH ...}
# unchanged {PATH ...}}: every path, and each by what it was before.
proc ::chargesheet::flow::publish_write {texts} {
    set out [dict create written {} new {} replaced {} unchanged {}]
    foreach {path text} $texts {
        if {![file exists $path]} {
            set how new
        } elseif {[::chargesheet::common::read_file $path] eq $text} {
            set how unchanged
        } else {
            set how replaced
        }
        if {$how ne "unchanged"} { ::chargesheet::common::write_file $path $text }
        dict lappend out written $path
        dict lappend out $how $path
    }
    return $out
}

# publish_snapshot root -- the text of every file under root/samples and
# root/reports: dict PATH -> TEXT, to tell afterwards what a publish that
# reports only the files it wrote (calibration_publish) replaced.
proc ::chargesheet::flow::publish_snapshot {root} {
    set out [dict create]
    foreach d {samples reports} {
        foreach f [glob -nocomplain -types f -directory [file join $root $d] *] {
            dict set out $f [::chargesheet::common::read_file $f]
        }
    }
    return $out
}

# publish_changes before root files -- what a publish that wrote `files`
# under root did, against publish_snapshot's `before`: dict {written
# new replaced unchanged removed}, as publish_write's, and removed: the
# files of before that are gone.
proc ::chargesheet::flow::publish_changes {before root files} {
    set out [dict create written {} new {} replaced {} unchanged {} removed {}]
    foreach f $files {
        set how [expr {![dict exists $before $f] ? "new"
            : [dict get $before $f] eq [::chargesheet::common::read_file $f] ? "unchanged" : "replaced"}]
        dict lappend out written $f
        dict lappend out $how $f
    }
    dict for {f -} $before {
        if {![file exists $f]} { dict lappend out removed $f }
    }
    return $out
}

# publish_said done root -- what a publish did under root (publish's or
# publish_changes' dict), as lines for stdout: a count, then a line per
# file it replaced, wrote new, removed or left in place (paths relative
# to root); the unchanged ones by their count only.
proc ::chargesheet::flow::publish_said {done root} {
    set rel [list [string trimright [file normalize $root] /]/ ""]
    set n [dict create]
    foreach k {written new replaced unchanged removed left} {
        dict set n $k [expr {[dict exists $done $k] ? [llength [dict get $done $k]] : 0}]
    }
    set L [list "published [dict get $n written] files into $root: [dict get $n replaced] replaced,\
        [dict get $n new] new, [dict get $n unchanged] unchanged[expr {[dict get $n removed] ? ", [dict get $n removed] removed" : ""}]"]
    foreach k {replaced new removed} {
        if {![dict get $n $k]} continue
        foreach f [dict get $done $k] { lappend L "  $k [string map $rel [file normalize $f]]" }
    }
    if {[dict get $n left]} {
        foreach l [dict get $done left] {
            lassign $l f why
            lappend L "  left in place, no longer a sample: [string map $rel [file normalize $f]] ($why; remove it)"
        }
    }
    return $L
}
