# calibrate.tcl -- the calibration job (part of chargesheet::flow, sourced
# by pkgIndex.tcl): the kit's calibration cells (spec/brief.tcl
# `calibration`) through the project's pipeline, each under both netlist
# kinds, their tables against the kit's shipped ones.
#
#   signoff     the kit's .mag: DRC abutted to the kit's tap cell, LVS
#               against the kit's netlist, R+C extraction (cells::kit_signoff)
#   measure     the same characterisation as every cell (flow::characterise),
#               on the kit's own driver waveform (`ramp`, read from the kit's
#               Liberty) and on axes holding every point of the kit's tables
#   write       one Liberty per cell and netlist kind, read by OpenSTA
#   check       the written tables against independent decks (the arc kind's
#               check, as every cell's), then the medians against the kit's
#               tables (check/calibration.tcl): 10 % extracted, 25 % plain
#
# A cell and netlist kind whose gates miss is left out of the calibration
# library (its Liberty is not installed) and stands in UNMET.md's "Left
# out of the library" with its medians and worst point. The job runs in a
# run folder of its own (runs.tcl) and installs into
# <build>/flow/<corner>/calibration (calibration_dir).

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::flow {}

# calibration_dir corner -- where a corner's calibration results are
# installed: <corner_dir>/calibration.
proc ::chargesheet::flow::calibration_dir {corner} {
    return [file join [corner_dir $corner] calibration]
}

# calibration_result corner -- the installed calibration result of a corner,
# or "" when there is none (or it does not read).
proc ::chargesheet::flow::calibration_result {corner} {
    set f [file join [calibration_dir $corner] result.tcl]
    if {![file exists $f] || [catch {lindex [::chargesheet::common::read_file $f] 0} r]
            || [catch {dict get $r cells}]} {
        return ""
    }
    return $r
}

# split_axis points n -- each interval of an axis split into n geometric
# steps (its points kept): measure::slew_axis's rule on any axis.
proc ::chargesheet::flow::split_axis {points n} {
    set out {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {$a <= 0 || $b <= $a} { return -code error "split_axis: axis {$points} does not rise from above 0" }
        for {set k 0} {$k < $n} {incr k} {
            lappend out [expr {$k == 0 ? $a : $a * pow($b / $a, double($k) / $n)}]
        }
    }
    return [lappend out [lindex $points end]]
}

# split_ratio points ratio -- each interval of an axis split into the fewest
# geometric steps no more than ratio apart (its points kept): the load
# axis's rule (measure::load_axis) through given points.
proc ::chargesheet::flow::split_ratio {points ratio} {
    set out {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {$a <= 0 || $b <= $a} { return -code error "split_ratio: axis {$points} does not rise from above 0" }
        set n [expr {max(1, int(ceil(log($b / $a) / log($ratio) - 1e-9)))}]
        for {set k 0} {$k < $n} {incr k} { lappend out [expr {$a * pow($b / $a, double($k) / $n)}] }
    }
    return [lappend out [lindex $points end]]
}

# calibration_axes kit cell timings kitpins ourcap -- per output of a
# calibration cell, the axes its tables are taken on: the kit's own slews
# and loads (its first table into the output; every table of it has the
# same, kit::table_axes) split as the project splits its own (slew_split,
# load_ratio), so the kit's points are points of the written tables.
# Where the kit's output has a capacitance of its own (a three-state
# output: the kit adds it to its load index) the external loads are the
# kit's index less it, the loads the kit simulated; the written index is
# then the external load plus the output's own capacitance measured here
# (ourcap: dict output -> F), and `shifts` says how far one index lies from
# the other (ours - kit's). Result: dict {axes {OUT {slews loads}} shifts
# {OUT F}}.
proc ::chargesheet::flow::calibration_axes {kit cell timings kitpins ourcap} {
    set axes [dict create]
    set shifts [dict create]
    foreach t $timings {
        set to [dict get $t to]
        if {[dict exists $axes $to]} continue
        set tab ""
        dict for {k v} [dict get $t tables] { if {![dict exists $v scalar]} { set tab $v; break } }
        if {$tab eq ""} continue
        set loads [dict get $tab loads]
        set shift 0.0
        if {[dict exists $cell pins $to three_state]} {
            if {![dict exists $kitpins $to capacitance] || ![dict exists $ourcap $to]} {
                return -code error "calibration [dict get $cell name]: three-state output $to has no capacitance of the kit's or of its own"
            }
            set kc [dict get $kitpins $to capacitance]
            set loads [lmap l $loads { expr {$l - $kc} }]
            set shift [expr {[dict get $ourcap $to] - $kc}]
        }
        dict set axes $to [dict create \
            slews [split_axis [dict get $tab slews] [::chargesheet::measure::setting slew_split]] \
            loads [split_ratio $loads [::chargesheet::measure::setting load_ratio]]]
        dict set shifts $to $shift
    }
    foreach o [::chargesheet::cells::outputs $cell] {
        if {![dict exists $axes $o]} { return -code error "calibration [dict get $cell name]: the kit has no table into $o" }
    }
    return [dict create axes $axes shifts $shifts]
}

# kit_driver_waveform kit kitcell -- the driver waveform the kit cell's
# pins declare (driver_waveform_rise/fall in its Liberty); an error when
# they differ, or name one the project cannot drive (measure::waveform_names).
proc ::chargesheet::flow::kit_driver_waveform {kit kitcell} {
    set items [lindex [::chargesheet::kit::cell_group $kit $kitcell] 2 1]
    set r [::chargesheet::kit::group_simple $items driver_waveform_rise]
    set f [::chargesheet::kit::group_simple $items driver_waveform_fall]
    if {$r eq "" || $r ne $f} {
        return -code error "calibration $kitcell: the kit declares driver waveforms \"$r\" (rise) and \"$f\" (fall)"
    }
    if {$r ni [::chargesheet::measure::waveform_names]} {
        return -code error "calibration $kitcell: the kit's driver waveform $r is not one the project drives ([join [::chargesheet::measure::waveform_names] {, }])"
    }
    return $r
}

# calibration_cell_run kit kitcell dir -- sign-off of a kit cell in dir,
# then each netlist kind's characterisation (plain always; extracted unless
# sign-off stopped). Result: dict {signoff {...} kinds {KIND {cell DESC
# netlist PATH char {...} shifts {...}} ...}}.
proc ::chargesheet::flow::calibration_cell_run {kit kitcell dir} {
    set so [::chargesheet::cells::kit_signoff $kitcell -build $dir]
    set drc [dict get $so drc]
    ::chargesheet::check::count_gate "$kitcell Magic DRC drc(full) errors, abutted to the kit's tap cell" [dict get $drc magic] 0
    ::chargesheet::check::count_gate "$kitcell KLayout sky130A_mr.drc items, abutted to the kit's tap cell" [dict get $drc klayout] 0
    set lvs [dict get $so lvs]
    ::chargesheet::check::count_gate "$kitcell Netgen LVS against the kit's netlist: not a unique match" [expr {![dict get $lvs match]}] 0
    ::chargesheet::check::count_gate "$kitcell Netgen LVS against the kit's netlist: property errors" [dict get $lvs property_errors] 0
    set subckts [dict create plain [::chargesheet::cells::kit_netlist $kitcell]]
    if {[dict get $so stopped] eq ""} {
        dict set subckts extracted [::chargesheet::common::read_file [dict get $so pex]]
    } else {
        ::chargesheet::common::say "sign-off $kitcell FAILED ([dict get $so stopped]): its extracted netlist is not characterised"
    }
    set timings [::chargesheet::kit::cell_timings $kit $kitcell]
    set kitpins [::chargesheet::kit::cell_pins $kit $kitcell]
    set kinds [dict create]
    foreach kind [dict get [::chargesheet::check::calibration_spec] netlists] {
        if {![dict exists $subckts $kind]} continue
        set cell [::chargesheet::cells::calibration_cell $kit $kitcell $kind]
        set f [file join $dir [dict get $cell name].spice]
        ::chargesheet::common::write_file $f [::chargesheet::cells::calibration_netlist $cell [dict get $subckts $kind]]
        set net [netlist_store $f]
        set ourcap [dict create]
        foreach o [::chargesheet::cells::outputs $cell] {
            if {[dict exists $cell pins $o three_state]} {
                dict set ourcap $o [dict get [::chargesheet::measure::output_cap $kit $cell $net $o] capacitance]
            }
        }
        set ax [calibration_axes $kit $cell $timings $kitpins $ourcap]
        ::chargesheet::common::say "characterising [dict get $cell name]"
        set ch [characterise $kit $cell $net [dict get $so layout area] [dict get $ax axes]]
        dict set kinds $kind [dict create cell $cell netlist $net char [dict get $ch char] \
            receiver [dict get $ch receiver] shifts [dict get $ax shifts]]
    }
    set pex [expr {[dict get $so pex] eq "" ? "" : [netlist_store [dict get $so pex]]}]
    return [dict create signoff [dict remove $so pex] pex $pex kinds $kinds \
        timings $timings kitpins $kitpins]
}

# calibration_check kit w cell net config timings shifts -- the checks of
# one written calibration cell: its arc kinds' independent checks (as
# every cell's, flow::checks), then the medians against the kit's tables.
# Result: dict {points {...} compare {...}}.
proc ::chargesheet::flow::calibration_check {kit w cell net config timings shifts kind} {
    set points {}
    set done {}
    foreach a [dict get $w arcs] {
        set c [::chargesheet::cells::arc_kind [dict get $a timing_type] check]
        if {$c in $done} continue
        lappend done $c
        lappend points {*}[dict get [$c $kit $cell $net $w $config] points]
    }
    set floor [dict get [::chargesheet::check::calibration_spec] floor]
    set cmp [::chargesheet::check::calibration_compare $w $timings $floor $shifts]
    ::chargesheet::check::calibration_gates [dict get $cell name] $kind $cmp
    return [dict create points $points compare $cmp]
}

# calibration_gate_cell name cells -- the calibration cell of cells a gate
# is named after ("CELL ..."), or "".
proc ::chargesheet::flow::calibration_gate_cell {name cells} {
    foreach c $cells {
        if {[string match "$c *" $name]} { return $c }
    }
    return ""
}

# calibration_units gates cells corner -- the calibration cells that leave
# the library: one unit per cell with a failing gate named after it
# (calibration_gate_cell), in the order of the gates: dict {kind calibration cell C
# item C corner CORNER gates {...}} (check::left_out_units' form, gates
# tagged with the corner).
proc ::chargesheet::flow::calibration_units {gates cells corner} {
    set by [dict create]
    foreach g $gates {
        if {[dict get $g pass]} continue
        set c [calibration_gate_cell [dict get $g name] $cells]
        if {$c eq ""} continue
        dict lappend by $c $g
    }
    return [lmap {c gs} $by {
        dict create kind calibration cell $c item $c corner $corner gates [::chargesheet::check::tag_gates $gs $corner]
    }]
}

# calibrate ?-cells LIST? ?-corner C? -- the calibration job: the cells
# (default: spec calibration `cells`; each must be one of them) at corner C
# (either name; default the spec's first calibration corner), in a run
# folder of its own, installed at the end (calibration_install). Result:
# dict {corner cells {NAME {...}} files {liberty {NAME F}} gates left_out
# run seconds installed}.
proc ::chargesheet::flow::calibrate {args} {
    set spec [::chargesheet::check::calibration_spec]
    set a [::chargesheet::common::parse_key_args flow::calibrate $args {-cells -corner} {}]
    if {[llength [dict get $a rest]]} {
        throw {CHARGESHEET INPUT} "unexpected argument [lindex [dict get $a rest] 0] (name cells with -cells)"
    }
    set o [dict merge [dict create -cells [dict get $spec cells] -corner [lindex [dict get $spec corners] 0]] [dict get $a opts]]
    if {![llength [dict get $o -cells]]} {
        throw {CHARGESHEET INPUT} "-cells names no cell (known calibration cells: [join [dict get $spec cells] {, }])"
    }
    foreach c [dict get $o -cells] {
        if {$c ni [dict get $spec cells]} {
            throw {CHARGESHEET INPUT} "unknown calibration cell \"$c\": not one of spec/brief.tcl calibration cells\
                (known: [join [dict get $spec cells] {, }])"
        }
    }
    set kit [::chargesheet::kit::load -corner [dict get $o -corner]]
    try {
        set waves [lsort -unique [lmap c [dict get $o -cells] { kit_driver_waveform $kit $c }]]
    } on error {msg} {
        throw {CHARGESHEET INPUT} $msg
    }
    if {[llength $waves] != 1} {
        throw {CHARGESHEET INPUT} "the calibration cells [join [dict get $o -cells] {, }] declare driver waveforms\
            [join $waves {, }]: run them apart"
    }
    set corner [dict get $kit corner]
    set run [run_open $corner]
    ::chargesheet::common::say "calibration run [dict get $run id]: [join [dict get $o -cells] {, }] at $corner,\
        pins driven with the kit's driver waveform [lindex $waves 0]"
    return [in_run $run [list ::chargesheet::flow::calibrate_in $run $kit [dict get $o -cells] [lindex $waves 0]]]
}

# calibrate_in run kit cells waveform -- the calibration job's stages in the run's folder.
proc ::chargesheet::flow::calibrate_in {run kit cells waveform} {
    ::chargesheet::check::gates -clear
    ::chargesheet::pool::stats -reset
    set t0 [clock milliseconds]
    set corner [dict get $kit corner]
    stage calibrate waveform
    set kit [with_waveform $kit $waveform]
    set lc [dict get $kit header default_operating_conditions]
    set out [file join [dict get $run dir] calibration]
    file mkdir $out
    # What this run's samples are made from, taken as it starts
    # (provenance.tcl): publish stamps a sample only if the repository
    # holds it still.
    set prov [dict create]
    foreach c $cells {
        foreach kind [dict get [::chargesheet::check::calibration_spec] netlists] {
            set name [::chargesheet::cells::calibration_name $c $kind]
            dict set prov $name [dict get [inputs [dict create kind calibration cell $name corner $corner]] sha256]
        }
        dict set prov $c.pex.spice [dict get [inputs [dict create kind kit_netlist cell $c]] sha256]
    }
    stage calibrate cells
    set got [::chargesheet::pool::together [lmap c $cells {
        list ::chargesheet::flow::calibration_cell_run $kit $c [file join [dict get $run dir] cells $c]
    }]]
    ::chargesheet::check::order_gates 0
    # Write each cell and kind; OpenSTA reads it.
    set made [dict create]
    set scripts {}
    foreach kitcell $cells r $got {
        dict for {kind k} [dict get $r kinds] {
            set cell [dict get $k cell]
            set name [dict get $cell name]
            set text [char_liberty $kit [list [dict get $k char]] [library_name $lc $name]]
            set f [::chargesheet::common::write_file [file join $out "${name}__$lc.lib"] $text]
            set s [::chargesheet::consume::sta_read $f -build [file join $out sta_$name]]
            ::chargesheet::check::count_gate "OpenSTA read_liberty [file tail $f]: warnings + errors" \
                [expr {[dict get $s warnings] + [dict get $s errors]}] 0
            set written [::chargesheet::write::read_liberty $text]
            set ckit [::chargesheet::check::kit_of_written [dict get $written header] -kit [dict get $kit kit] -written $written]
            set w [written_cell $written $name]
            dict set made $name [dict create kit_cell $kitcell netlist_kind $kind liberty $f \
                netlist [dict get $k netlist] char [dict get $k char] receiver [dict get $k receiver] \
                signoff [dict get $r signoff] kitpins [dict get $r kitpins] pex [dict get $r pex] \
                provenance [dict create liberty [dict get $prov $name] netlist [dict get $prov $kitcell.pex.spice]]]
            lappend scripts [list ::chargesheet::flow::calibration_check $ckit $w $cell [dict get $k netlist] \
                [dict get $written char_config] [dict get $r timings] [dict get $k shifts] $kind]
        }
    }
    set from [llength [::chargesheet::check::gates]]
    stage calibrate checks
    set checked [::chargesheet::pool::together $scripts]
    ::chargesheet::check::order_gates $from
    foreach name [dict keys $made] c $checked {
        dict set made $name points [dict get $c points]
        dict set made $name compare [dict get $c compare]
    }
    # What misses leaves the calibration library, its gates kept with it. A
    # calibration cell leaves whole: the library holds a cell and netlist
    # kind with every check of it met, or not at all; a gate of the cell is
    # one named after it (the tools' gates, sign-off's and the counts of
    # the run are not: they fail the run).
    set units [calibration_units [::chargesheet::check::gates] [dict keys $made] $corner]
    set gone [lmap u $units { dict get $u cell }]
    set kept [lmap g [::chargesheet::check::gates_drop 0] {
        expr {![dict get $g pass] && [calibration_gate_cell [dict get $g name] $gone] ne "" ? [continue] : $g}
    }]
    foreach g $kept { ::chargesheet::check::record $g }
    set files [dict create]
    dict for {name m} $made {
        if {$name in $gone} continue
        dict set files liberty $name [dict get $m liberty]
    }
    set left $units
    foreach u $left {
        set w [lindex [worst_gates [dict get $u gates]] 0]
        ::chargesheet::common::say [format "left out of the calibration library: %s (worst %s, %+.2f %%)" \
            [dict get $u item] [dict get $w name] [expr {100 * [dict get $w rel_err]}]]
    }
    set result [dict create corner $corner waveform $waveform kit [dict remove $kit header models] \
        run [dict remove $run cleaned] cells $made files $files left_out $left]
    left_out_gates $result $kit
    dict set result gates [::chargesheet::check::tag_gates [::chargesheet::check::gates] $corner]
    dict set result seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    ::chargesheet::common::write_file [file join $out result.tcl] [list $result]
    stage calibrate install
    set result [calibration_install $result]
    ::chargesheet::common::say "calibration [run_end $result [expr {1000 * [dict get $result seconds]}]]"
    return $result
}

# calibration_install result -- merge a calibration run into the corner's
# calibration folder (calibration_dir), under its lock: each cell of the
# run replaces its previous result, the others keep theirs; the written
# Liberty files are copied in, those of cells left out removed. Result:
# the run's result with installed {dir D result F}.
proc ::chargesheet::flow::calibration_install {result} {
    set corner [dict get $result corner]
    set dir [calibration_dir $corner]
    file mkdir $dir
    return [with_lock [file join $dir .lock] {
        set prev [calibration_result $corner]
        set cells [expr {$prev eq "" ? [dict create] : [dict get $prev cells]}]
        set files [expr {$prev eq "" || ![dict exists $prev files liberty] ? [dict create] : [dict get $prev files liberty]}]
        set gates [dict create]
        set left [dict create]
        if {$prev ne ""} {
            dict for {n c} $cells {
                dict set gates $n [dict get $c gates]
                dict set left $n [dict get $c left_out]
            }
        }
        set own [split_gates [dict get $result gates] [dict keys [dict get $result cells]]]
        dict for {name c} [dict get $result cells] {
            dict set c gates [dict get $own $name]
            dict set c left_out [lmap u [dict get $result left_out] { expr {[dict get $u cell] eq $name ? $u : [continue]} }]
            dict set c run [dict get $result run id]
            dict set cells $name $c
            dict set gates $name [dict get $c gates]
            dict set left $name [dict get $c left_out]
            set f [file join $dir "[file tail [dict get $c liberty]]"]
            if {[dict exists $result files liberty $name]} {
                file copy -force [dict get $c liberty] $f
                dict set files $name $f
            } else {
                file delete $f
                dict unset files $name
            }
        }
        set merged [dict merge $result [dict create cells $cells files [dict create liberty $files] \
            gates [concat {*}[dict values $gates] [dict get $own ""]] left_out [concat {*}[dict values $left]]]]
        dict set merged installed [dict create dir $dir result [file join $dir result.tcl]]
        ::chargesheet::common::write_file [file join $dir result.tcl.[pid]] [list $merged]
        file rename -force [file join $dir result.tcl.[pid]] [file join $dir result.tcl]
        dict set result installed [dict get $merged installed]
        calibration_reports $merged $dir
        set result
    }]
}

# calibration_reports result dir -- the calibration report (report.md) and
# a histogram per netlist kind (calibration_<kind>__<LC>.svg) of a merged
# calibration result, written into dir. Result: the paths.
proc ::chargesheet::flow::calibration_reports {result dir} {
    set lc [corner_lc $result]
    set out [list [::chargesheet::common::write_file [file join $dir report.md] [calibration_report $result]]]
    foreach kind [calibration_kinds_of $result] {
        lappend out [::chargesheet::common::write_file [file join $dir calibration_${kind}__$lc.svg] \
            [calibration_histogram $result $kind]]
    }
    return $out
}

# calibration_publish result ?-dir ROOT? -- copy a corner's installed
# calibration result into the repository (or ROOT): each cell and netlist
# kind written, its Liberty stamped with its provenance line
# (samples/<kitcell>__<kind>__<LC>.lib) and, for an extracted one, its kit
# cell's extraction (samples/<kitcell>.pex.spice); a cell left out loses its
# sample; the report as reports/calibration_<LC>.md and the histograms.
# Refused when a gate failed or a sample's inputs changed since its run.
# Result: the files written.
proc ::chargesheet::flow::calibration_publish {result args} {
    set a [::chargesheet::common::parse_key_args flow::calibration_publish $args {-dir} {}]
    set root [dict get [dict merge [dict create -dir [::chargesheet::common::root]] [dict get $a opts]] -dir]
    if {$result eq ""} {
        return -code error -errorcode {CHARGESHEET FAILED} "publish refused: no calibration result installed"
    }
    set failed [failed_gates [dict get $result gates]]
    if {[llength $failed]} {
        return -code error -errorcode {CHARGESHEET FAILED} "publish refused: [llength $failed] calibration gate(s) failed\
            ([join [lmap g [lrange $failed 0 2] { ::chargesheet::check::gate_label $g }] {; }])"
    }
    set corner [dict get $result corner]
    set lc [corner_lc $result]
    set stale {}
    set put {}
    set written [dict keys [dict get $result files liberty]]
    dict for {name c} [dict get $result cells] {
        set now [dict get [inputs [dict create kind calibration cell $name corner $corner]] sha256]
        if {[dict get $c provenance liberty] ne $now} { lappend stale "$name (run [dict get $c run])" }
        set tail ${name}__$lc.lib
        if {$name ni $written} {
            file delete [file join $root samples $tail]
            continue
        }
        lappend put [list calibration [dict get $result files liberty $name] $tail $now]
        if {[dict get $c netlist_kind] eq "extracted"} {
            set kc [dict get $c kit_cell]
            set nnow [dict get [inputs [dict create kind kit_netlist cell $kc]] sha256]
            if {[dict get $c provenance netlist] ne $nnow} { lappend stale "$kc's extraction (run [dict get $c run])" }
            lappend put [list kit_netlist [dict get $c pex] $kc.pex.spice $nnow]
        }
    }
    # An extraction is a sample while its extracted Liberty is.
    dict for {name c} [dict get $result cells] {
        if {[dict get $c netlist_kind] eq "extracted" && $name ni $written} {
            file delete [file join $root samples [dict get $c kit_cell].pex.spice]
        }
    }
    if {[llength $stale]} {
        return -code error -errorcode {CHARGESHEET FAILED} "publish refused: made from other inputs than the\
            repository holds now: [join $stale {; }]. Run `[republish_command]`"
    }
    file mkdir [file join $root samples] [file join $root reports]
    set out {}
    foreach p $put {
        lassign $p kind from tail hex
        lappend out [::chargesheet::common::write_file [file join $root samples $tail] \
            [stamp $kind [::chargesheet::common::read_file $from] $hex]]
    }
    set dir [dict get $result installed dir]
    lappend out [::chargesheet::common::write_file [file join $root reports calibration_$lc.md] \
        [::chargesheet::common::read_file [file join $dir report.md]]]
    foreach kind [calibration_kinds_of $result] {
        set f calibration_${kind}__$lc.svg
        lappend out [::chargesheet::common::write_file [file join $root reports $f] \
            [::chargesheet::common::read_file [file join $dir $f]]]
    }
    return $out
}
