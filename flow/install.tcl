# install.tcl -- a run's results into its corner's folder (part of
# chargesheet::flow, sourced by pkgIndex.tcl). <build>/flow/<corner> holds
# the last result of every cell run at that corner, so that `run -cells X`
# updates X there and keeps the other cells:
#
#   <cell>__<lc>.lib      each cell's Liberty, from the run that last did it
#   <library>__<lc>.lib   the merged library of them all (OpenSTA reads it: a gate)
#   <library>.v           the Verilog models of them all
#   <top>__<lc>.sdf, <top>.mapped.v   the design of the last run
#   result.tcl, report.md the merged result (load) and its report
#
# Every model file written by a run whose gates failed carries those gates
# in a header comment (mark): a gate fails when it does not pass and
# UNMET.md does not list it within its pinned figure. publish refuses a
# marked library. Every gate of the corner's result carries the corner
# (check::tag_gates; its label "tt: NAME" is what UNMET.md rows match and
# what the mark and the reports show), the gates kept from earlier runs
# too.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::write
package require chargesheet::consume
package require chargesheet::check

namespace eval ::chargesheet::flow {}

# gate_cell name cells -- the cell of `cells` a gate belongs to: the one
# whose name starts the gate's name ("cs_inv_1 A rise replay ...") or names
# its Liberty file ("OpenSTA read_liberty cs_inv_1__tt_025C_1v80.lib ...");
# "" for a gate of the run itself (merged library, design, whole paths).
proc ::chargesheet::flow::gate_cell {name cells} {
    foreach c $cells {
        if {[string match "$c *" $name] || [string first "${c}__" $name] >= 0} { return $c }
    }
    return ""
}

# failed_gates gates -- the gates that do not pass (no list lets a failing
# gate through; a model that misses leaves the library instead:
# write_and_check).
proc ::chargesheet::flow::failed_gates {gates} {
    return [lmap g $gates { expr {[dict get $g pass] ? [continue] : $g} }]
}

# written_cells result -- the cells of a (merged) result whose models are
# written: characterised, and not left out whole (write_and_check).
proc ::chargesheet::flow::written_cells {result} {
    set whole [::chargesheet::check::left_out_cells [expr {[dict exists $result left_out] ? [dict get $result left_out] : {}}]]
    return [lmap {n c} [dict get $result cells] { expr {[dict exists $c char] && $n ni $whole ? $n : [continue]} }]
}

# gate_counts gates -- dict {gates N failed N}.
proc ::chargesheet::flow::gate_counts {gates} {
    return [dict create gates [llength $gates] failed [llength [failed_gates $gates]]]
}

# listed_failures gates ?listed? -- the failed gates whose model UNMET.md's
# "Left out of the library" lists at the gate's corner: the unit the gate
# would leave out (check::left_out_unit), or that unit's whole cell, is a
# row of listed (check::left_out_listed; default UNMET.md's rows). A gate
# no rule names (counts, whole paths, tools) is on no listed model.
proc ::chargesheet::flow::listed_failures {gates {listed -}} {
    if {$listed eq "-"} { set listed [::chargesheet::check::left_out_listed] }
    set rows [lmap r $listed { list [dict get $r corner] [dict get $r item] }]
    set rules [::chargesheet::check::left_out_rules]
    return [lmap g [failed_gates $gates] {
        set u [::chargesheet::check::left_out_unit $g $rules]
        set c [expr {[dict exists $g corner] ? [dict get $g corner] : ""}]
        expr {$u ne "" && ([list $c [dict get $u item]] in $rows || [list $c [dict get $u cell]] in $rows)
            ? $g : [continue]}
    }]
}

# verdict gates left_out ?listed? -- the one line that sums up a result,
# in the same words wherever one is summed up: the end of the progress
# (run_end), the gate table on stdout (print_gates) and report.md (report):
#   N gates, F failed (K of them on models UNMET.md lists); L model(s) left out of the library
# The parenthesis stands when a gate failed (K: listed_failures, from
# listed, default UNMET.md's rows); left_out: the result's left-out units.
proc ::chargesheet::flow::verdict {gates left_out {listed -}} {
    set n [gate_counts $gates]
    set text "[dict get $n gates] gates, [dict get $n failed] failed"
    if {[dict get $n failed]} {
        append text " ([llength [listed_failures $gates $listed]] of them on models UNMET.md lists)"
    }
    return "$text; [llength $left_out] model(s) left out of the library"
}

# run_end result ms -- the progress line that ends a job: its wall time
# (ms, milliseconds) and its verdict.
proc ::chargesheet::flow::run_end {result ms} {
    set left [expr {[dict exists $result left_out] ? [dict get $result left_out] : {}}]
    return [format "done (%.0f s): %s" [expr {$ms / 1000.0}] [verdict [dict get $result gates] $left]]
}

# mark kind text failed -- text with a header comment (kind liberty,
# verilog or sdf: its comment syntax) naming each failed gate with its
# figure, reference and bound; text itself when none failed.
proc ::chargesheet::flow::mark {kind text failed} {
    if {![llength $failed]} { return $text }
    set lines [list "FAILED GATES: written by a run in which [llength $failed] gate(s) failed;\
        not for use (chargesheet publish refuses it)."]
    foreach g $failed {
        set c [dict get $g class]
        lappend lines "  [::chargesheet::check::gate_label $g]: got [fmt $c [dict get $g got]], reference\
            [fmt $c [dict get $g want]], bound [fmt $c [dict get $g bound]]"
    }
    switch -- $kind {
        liberty { return "/* [string map {*/ {* /}} [join $lines "\n   "]]\n*/\n$text" }
        verilog - sdf { return "[join [lmap l $lines { string cat "// " $l }] \n]\n$text" }
        default { return -code error "mark: unknown kind $kind (liberty, verilog or sdf)" }
    }
}

# marked text -- the failed-gates lines of a marked file ("" when none).
proc ::chargesheet::flow::marked {text} {
    if {![regexp {^(?:/\* |// )FAILED GATES:[^\n]*((?:\n(?:   |// )  [^\n]*)*)} $text -> rest]} { return "" }
    return [lmap l [lrange [split $rest \n] 1 end] { string trim [string trimleft $l /] }]
}

# split_gates gates cells -- dict {CELL {GATE ...} ... "" {GATE ...}}: the
# gates of each cell (gate_cell) and, under "", the run's own.
proc ::chargesheet::flow::split_gates {gates cells} {
    set out [dict create]
    foreach c [concat $cells [list ""]] { dict set out $c {} }
    foreach g $gates { dict lappend out [gate_cell [dict get $g name] $cells] $g }
    return $out
}

# corner_dir corner ?waveform? -- <build>/flow/<corner>, or
# <build>/flow/<corner>.<waveform> for the results of an input waveform
# other than the declared one (a study: never merged with the declared
# library, never published).
proc ::chargesheet::flow::corner_dir {corner {waveform ""}} {
    if {$waveform eq "" || $waveform eq [::chargesheet::measure::declared_waveform]} {
        return [::chargesheet::common::build flow $corner]
    }
    return [::chargesheet::common::build flow $corner.$waveform]
}

# installed_result corner ?waveform? -- the merged result of a corner's
# folder (corner_dir: the declared waveform's, or waveform's), or "" when
# there is none (or it does not read).
proc ::chargesheet::flow::installed_result {corner {waveform ""}} {
    set f [file join [corner_dir $corner $waveform] result.tcl]
    if {![file exists $f] || [catch {lindex [::chargesheet::common::read_file $f] 0} r]
            || [catch {dict get $r cells}]} {
        return ""
    }
    return $r
}

# install result kit ?-report 0|1? -- mark the run's model files with its failed gates,
# then, under the corner's lock, merge its cells into the corner's folder
# over the last results of the others: per-cell Liberty, the merged library
# (which OpenSTA must read with no warning: a gate of this run), Verilog
# models, the design's SDF and mapped netlist, result.tcl, report.md.
#   result: the run's result (flow::run), with cells {NAME {... ?char?}}
#     (a cell stopped at sign-off has none), files and gates.
# -report 0 writes no report.md (a result written for a test holds too little).
# Result: the run's result with its gates (the new one too), each tagged
# with the corner, also split by cell (cells NAME gates, run_gates) and
# {installed {dir D result F}}.
proc ::chargesheet::flow::install {result kit args} {
    set a [::chargesheet::common::parse_key_args flow::install $args {-report} {}]
    set write_report [dict get [dict merge {-report 1} [dict get $a opts]] -report]
    set corner [dict get $result corner]
    set waveform [expr {[dict exists $result waveform] ? [dict get $result waveform] : ""}]
    set dir [corner_dir $corner $waveform]
    set lc [dict get $kit header default_operating_conditions]
    set library [dict get $result library]
    set work [file join [dict get $result run dir] installed]
    file mkdir $work
    dict set result gates [::chargesheet::check::tag_gates [dict get $result gates] $corner]
    return [with_lock [file join $dir .lock] {
        set prev [installed_result $corner $waveform]
        # Each cell of the run keeps the models the run left out of it.
        set leftout [expr {[dict exists $result left_out] ? [dict get $result left_out] : {}}]
        dict for {name -} [dict get $result cells] {
            dict set result cells $name left_out [lmap u $leftout {
                expr {[dict get $u cell] eq $name ? $u : [continue]}
            }]
        }
        set cells [merged_cells $prev [dict get $result cells] $corner]
        set files [dict create]
        set texts {}
        dict for {name c} $cells {
            if {![dict exists $c char]} continue
            # A cell left out whole has no Liberty of its own.
            set from [expr {[dict exists $result cells $name] ? $result : $prev}]
            if {![dict exists $from files liberty $name]} continue
            set f [dict get $from files liberty $name]
            lappend texts [::chargesheet::common::read_file $f]
            dict set files liberty $name [file join $dir [file tail $f]]
        }
        set libtext ""
        if {[llength $texts]} {
            set libtext [::chargesheet::write::merge_liberty [dict create name [library_name $lc] kit $kit] $texts]
            set lib [::chargesheet::common::write_file [file join $work "${library}__$lc.lib"] $libtext]
            set r [::chargesheet::consume::sta_read $lib -build [file join $work sta]]
            dict lappend result gates [dict replace [::chargesheet::check::count_gate \
                "OpenSTA read_liberty installed ${library}__$lc.lib ([llength $texts] cells): warnings + errors" \
                [expr {[dict get $r warnings] + [dict get $r errors]}] 0] corner $corner]
        }

        # The run's gates by cell; each cell keeps the gates of its last run.
        set own [split_gates [dict get $result gates] [dict keys [dict get $result cells]]]
        dict for {name -} [dict get $result cells] {
            dict set result cells $name gates [dict get $own $name]
            dict set cells $name gates [dict get $own $name]
        }
        dict set result run_gates [dict get $own ""]
        set mgates [concat {*}[lmap {n c} $cells { dict get $c gates }] [dict get $own ""]]

        # Marks: a cell's file carries its own and the run's failed gates;
        # the merged files all the failed gates they stand on.
        set runfailed [failed_gates [dict get $own ""]]
        dict for {name f} [expr {[dict exists $result files liberty] ? [dict get $result files liberty] : {}}] {
            remark liberty $f [concat [failed_gates [dict get $own $name]] $runfailed]
        }
        set allfailed [failed_gates [dict get $result gates]]
        foreach {key kind} {library liberty verilog verilog sdf sdf} {
            if {[dict exists $result files $key]} { remark $kind [dict get $result files $key] $allfailed }
        }

        # The corner's folder.
        set mfailed [failed_gates $mgates]
        dict for {name f} [expr {[dict exists $result files liberty] ? [dict get $result files liberty] : {}}] {
            file copy -force $f [file join $dir [file tail $f]]
        }
        if {$libtext ne ""} {
            dict set files library [::chargesheet::common::write_file [file join $dir "${library}__$lc.lib"] \
                [mark liberty $libtext $mfailed]]
            # The models from the merged Liberty as written (write_models).
            set wcells [dict get [::chargesheet::write::read_liberty $libtext] cells]
            dict set files verilog [::chargesheet::common::write_file [file join $dir "${library}.v"] \
                [mark verilog [::chargesheet::write::verilog $wcells] $mfailed]]
        }
        if {[dict exists $result files sdf]} {
            set top [dict get $result design]
            dict set files sdf [file join $dir [file tail [dict get $result files sdf]]]
            file copy -force [dict get $result files sdf] [dict get $files sdf]
            dict set files mapped [file join $dir $top.mapped.v]
            file copy -force [dict get $result files mapped] [dict get $files mapped]
        }
        set merged [dict merge $result [dict create cells $cells gates $mgates files $files \
            left_out [concat {*}[lmap {n c} $cells { expr {[dict exists $c left_out] ? [dict get $c left_out] : {}} }]]]]
        dict set merged installed [dict create dir $dir result [file join $dir result.tcl]]
        ::chargesheet::common::write_file [file join $dir result.tcl.[pid]] [list $merged]
        file rename -force [file join $dir result.tcl.[pid]] [file join $dir result.tcl]
        if {$write_report} {
            ::chargesheet::common::write_file [file join $dir report.md] [report $merged -detail]
        }
        dict set result installed [dict get $merged installed]
        set result
    }]
}

# merged_cells prev cells corner -- the corner's cells after a run: the
# previous result's in their order, each replaced by the run's where it has
# one, then the run's new ones; the cells spec/brief.tcl names come first,
# in its order (spec_cells), so the merged library's order does not depend
# on the order the cells were run in. A previous cell without its own gates
# (an older result) takes them from the previous gates (gate_cell); a kept
# cell's gates are tagged with the corner (an older result's carry none).
proc ::chargesheet::flow::merged_cells {prev cells corner} {
    set out [dict create]
    if {$prev ne ""} {
        set names [dict keys [dict get $prev cells]]
        set own [split_gates [dict get $prev gates] $names]
        dict for {name c} [dict get $prev cells] {
            if {![dict exists $c gates]} { dict set c gates [dict get $own $name] }
            dict set c gates [::chargesheet::check::tag_gates [dict get $c gates] $corner]
            dict set out $name $c
        }
    }
    dict for {name c} $cells { dict set out $name $c }
    set ordered [dict create]
    foreach name [spec_cells] {
        if {[dict exists $out $name]} { dict set ordered $name [dict get $out $name] }
    }
    return [dict merge $ordered $out]
}

# remark kind path failed -- rewrite a model file with its failed gates
# (mark); a file none failed in is left as written.
proc ::chargesheet::flow::remark {kind path failed} {
    if {![llength $failed]} return
    ::chargesheet::common::write_file $path [mark $kind [::chargesheet::common::read_file $path] $failed]
}
