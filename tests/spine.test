# The spine: the CI sample (spec/brief.tcl ci_sample) at its corner from
# each cell's Magic script to signed-off models. The main job's result is
# the test session's (flow::sample_result: run once, from cold in CI) and
# every gate it records is a test; the expected gates must all be there, so
# a stage cannot drop out quietly.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

# Every corner of the CI sample is judged: each gate of each corner's main
# job is a test, and must pass (no list lets a failing gate through: a model
# that misses leaves the library and UNMET.md lists it, two count gates of
# the run hold that).
set i 0
foreach corner [dict keys [::chargesheet::flow::ci_sample]] {
    set rcs($corner) [catch {::chargesheet::flow::sample_result -corner $corner} rs($corner)]
    test spine-runs-$corner "the main job runs to the end at $corner" -body {
        expr {$rcs($corner) ? $rs($corner) : "ok"}
    } -result ok
    if {$rcs($corner)} continue
    foreach g [dict get $rs($corner) gates] {
        test gate-[incr i] [::chargesheet::check::gate_label $g] -body {
            if {[dict get $g pass]} { return pass }
            string cat "got [dict get $g got] want [dict get $g want] bound [dict get $g bound]" \
                [expr {[dict get $g note] eq "" ? "" : ": [dict get $g note]"}]
        } -result pass
    }
    foreach u [dict get $rs($corner) left_out] {
        puts "left out of the library at $corner: [dict get $u item] ([llength [dict get $u gates]] gate(s) missed)"
    }

    # Every stage of the issue and every Liberty entry type is gated, for
    # every cell of the sample written, every pin and arc, both edges; a
    # pin whose receiver model the run left out has no receiver gates.
    set result $rs($corner)
    set lc [dict get [::chargesheet::kit::corners] $corner liberty]
    set leftout [dict get $result left_out]
    set patterns {}
    foreach name [dict keys [dict get $result cells]] {
        set cell [::chargesheet::cells::describe $name]
        foreach p {"Magic DRC drc(full) errors" "KLayout sky130A_mr.drc items"
                   "Netgen LVS: not a unique match" "Netgen LVS: property errors"} {
            lappend patterns "$name $p"
        }
        if {$name in [::chargesheet::check::left_out_cells $leftout]} continue
        set skip [::chargesheet::check::left_out_pins $leftout $name receiver]
        foreach arc [::chargesheet::cells::arcs $cell] {
            set pin [dict get $arc from]; set to [dict get $arc to]
            set rx [expr {$pin ni $skip}]
            foreach e {rise fall} {
                if {$rx} { foreach c {C1 C2} { lappend patterns "$name $pin $e held $c *vs AC" } }
                foreach d {weak strong} {
                    lappend patterns "$name $pin $e replay $d: driven-node delay*" \
                        "$name $pin $e replay $d: written ${e}_capacitance*"
                }
                if {$rx} {
                    lappend patterns "$name $pin $e receiver replay: driven-node delay*" \
                        "$name $pin $e receiver replay: driven-node slew*"
                }
                lappend patterns "$name $pin ${e}_capacitance_range: reported range vs*" \
                    "$name $pin ${e}_capacitance_range min vs*" "$name $pin ${e}_capacitance_range max vs*"
            }
            foreach d {weak strong} { lappend patterns "$name $pin replay $d: capacitance*" }
            # An arc whose states show both senses is written one group per
            # sense (flow::written_groups): each group's gates name its sense.
            set senses [lsort -unique [lmap st [dict get $arc switching] { dict get $st sense }]]
            set groups [expr {[dict get $arc timing_sense] eq "non_unate" && [llength $senses] == 2
                ? {{positive_unate } {negative_unate }} : {{}}}]
            foreach gr $groups {
                foreach t {cell_rise cell_fall rise_transition fall_transition} {
                    lappend patterns "$name $pin->$to $gr$t: bilinear*"
                }
                if {$rx} {
                    foreach t {receiver_capacitance1_rise receiver_capacitance2_rise
                               receiver_capacitance1_fall receiver_capacitance2_fall} {
                        lappend patterns "$name $pin->$to $gr$t: bilinear*"
                    }
                }
                set ws [expr {$gr eq "" ? [dict get $arc timing_sense] : [string trim $gr]}]
                lappend patterns "$name $pin->$to timing_sense $ws*"
            }
            if {[llength $groups] > 1} {
                lappend patterns "$name $pin->$to timing_sense groups: sensitising states not held by exactly one*"
            }
            # One max_capacitance gate per output, over its arcs.
            if {"$name $to max_capacitance*" ni $patterns} { lappend patterns "$name $to max_capacitance*" }
        }
        # Each three-state group (check/three_state.tcl): its tables at their
        # midpoints (a disable's transitions are scalar), its sense, the
        # disable's second definition; each three-state output's own
        # capacitance while disabled.
        foreach arc [::chargesheet::cells::three_state_arcs $cell] {
            set pin [dict get $arc from]; set to [dict get $arc to]
            set kind [dict get $arc timing_type]; set e [dict get $arc edge]
            set tables {cell_rise cell_fall}
            if {$kind eq "three_state_enable"} { lappend tables rise_transition fall_transition }
            if {$pin ni $skip} { lappend tables receiver_capacitance1_$e receiver_capacitance2_$e }
            foreach t $tables { lappend patterns "$name $pin->$to $kind $t: bilinear table vs independent deck*" }
            lappend patterns "$name $pin->$to $kind timing_sense [dict get $arc timing_sense]*"
            if {$kind eq "three_state_disable"} {
                lappend patterns "$name $pin->$to $kind *: bilinear table vs the second definition*"
            }
        }
        foreach out [::chargesheet::cells::outputs $cell] {
            if {![dict exists $cell pins $out three_state]} continue
            foreach e {"rise " "fall " ""} { lappend patterns "$name $out ${e}output capacitance*" }
        }
        lappend patterns "OpenSTA read_liberty ${name}__$lc.lib*" \
            "$name presence: written tables without their midpoint gate*"
    }
    set top [file rootname [file tail [dict get $result files sdf]]]
    regsub {__.*$} $top {} top
    lappend patterns "OpenSTA read_liberty chargesheet_sky130a__$lc.lib*" \
        "Yosys maps $top*" "OpenSTA read_sdf ${top}__$lc.sdf: warnings*" \
        "OpenSTA read_sdf ${top}__$lc.sdf: unannotated arcs" "Icarus -gspecify*" "path *" \
        "left out of the library: models UNMET.md does not list" \
        "left out of the library: models UNMET.md lists that this run wrote"
    if {[dict size [dict get $result files liberty]] > 1} {
        lappend patterns "OpenSTA read_liberty of the [dict size [dict get $result files liberty]] per-cell files together*"
    }
    if {$top eq $::chargesheet::flow::chain_top} { lappend patterns "Yosys maps $top: stages not on their own cell" }
    # A design with a bus (several three-state drivers on a net) is signed
    # off by the contention gates, static and in Icarus (check/contention.tcl).
    if {[dict size [dict get $result mapping buses]]} {
        lappend patterns "contention $top: input states with two three-state drivers of a net enabled*" \
            "contention $top: intervals with two three-state drivers of a net enabled*"
    }
    foreach pattern $patterns {
        test present-[incr i] "gate present at $corner: $pattern" -body {
            expr {[llength [lsearch -all -glob [lmap g [dict get $rs($corner) gates] { dict get $g name }] $pattern]] > 0}
        } -result 1
    }
    # From what was written: every table of every timing group the merged
    # library holds (combinational, its when groups, three_state_enable and
    # three_state_disable) has its midpoint gate (check/presence.tcl).
    test present-tables-$corner "every written table of every timing group at $corner, three-state groups included, has its midpoint gate" -body {
        set written [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $rs($corner) files library]]]
        set p [::chargesheet::check::midpoint_presence $written [lmap g [dict get $rs($corner) gates] { dict get $g name }]]
        list [expr {[dict get $p tables] > 0}] [dict get $p missing]
    } -result {1 {}}
}

# The rest on the sample's first corner.
set corner [lindex [dict keys [::chargesheet::flow::ci_sample]] 0]
set rc $rcs($corner)
set result $rs($corner)
if {!$rc} {
    set top [file rootname [file tail [dict get $result files sdf]]]
    regsub {__.*$} $top {} top

    test mapped-every-cell {the design is mapped onto every cell of the sample} -body {
        set mapped [::chargesheet::consume::read_netlist [::chargesheet::common::read_file [dict get $result files mapped]]]
        set types [lsort -unique [lmap {i d} [dict get $mapped $top instances] { dict get $d type }]]
        expr {$types eq [lsort [dict keys [dict get $result files liberty]]] ? 1 : $types}
    } -result 1

    test cold-processes {a cold run of cs_inv_1 starts fewer ngspice processes than the 265 of one deck per point: one per distinct deck, batched} -body {
        set n [llength [lsearch -all -glob [dict get $result pool names] *.cs_inv_1.*]]
        puts "ngspice decks of cs_inv_1 (processes of a cold run): $n; all cells and the design: [dict get $result pool decks]"
        expr {$n > 0 && $n < 265}
    } -result 1

    test sample-liberty {the committed samples of the sample's cells (each cell's file, and the cell in the merged library) equal the Liberty written afresh} -body {
        set out {}
        set files [dict get $result files liberty]
        dict set files merged [dict get $result files library]
        dict for {name f} $files {
            set fresh [::chargesheet::write::read_liberty [::chargesheet::common::read_file $f]]
            set kept [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
                [::chargesheet::common::root samples [file tail $f]]]]
            foreach c [dict get $fresh cells] {
                set d [::chargesheet::write::diff_cells [::chargesheet::flow::written_cell $kept [dict get $c name]] $c]
                if {$d ne ""} { lappend out "$name: $d" }
            }
        }
        set out
    } -result {}

    test miller-independent {the Miller part (switching - held window capacitance, per window and edge) of every pin, at its table point of the largest window-2 Miller part, against independent decks (check/miller.tcl) within the cap class; the part checked is beyond that class's bound somewhere, so a dropped Miller part fails here} -body {
        # The models as measured, every cell (a cell left out of the
        # library still reports its Miller part): flow::char_liberty, the
        # main job's writer.
        set mkit [::chargesheet::flow::with_waveform [::chargesheet::kit::load -corner [dict get $result corner]] \
            [dict get $result waveform]]
        set lib [::chargesheet::write::read_liberty [::chargesheet::flow::char_liberty $mkit \
            [lmap {n c} [dict get $result cells] { dict get $c char }] spine_full]]
        set kit [::chargesheet::check::kit_of_written [dict get $lib header] -written $lib]
        set bad {}
        set beyond 0
        dict for {name c} [dict get $result cells] {
            if {![dict exists $c receiver]} continue
            set pts [::chargesheet::check::miller_points $kit [::chargesheet::cells::describe $name] \
                [dict get $c netlist] [dict get $c receiver] [::chargesheet::flow::written_cell $lib $name] \
                [dict get $lib char_config]]
            foreach p $pts {
                set r [::chargesheet::check::compare [dict get $p measured] [dict get $p independent] \
                    [::chargesheet::check::limit cap]]
                puts [format "Miller %s %s->%s %s C%d at %.4g ns, %.4g fF: measured %.4f fF, independent %.4f fF (switching %.4f - held %.4f)" \
                    $name [dict get $p pin] [dict get $p to] [dict get $p edge] [dict get $p window] \
                    [expr {[dict get $p slew] * 1e9}] [expr {[dict get $p load] * 1e15}] \
                    [expr {[dict get $p measured] * 1e15}] [expr {[dict get $p independent] * 1e15}] \
                    [expr {[dict get $p switching] * 1e15}] [expr {[dict get $p held] * 1e15}]]
                if {![dict get $r pass]} { lappend bad "$name [dict get $p pin] [dict get $p edge] C[dict get $p window]: [format %+.2f%% [expr {100 * [dict get $r rel_err]}]]" }
                if {![dict get [::chargesheet::check::compare 0.0 [dict get $p independent] [::chargesheet::check::limit cap]] pass]} { incr beyond }
            }
        }
        list [expr {$beyond > 0}] $bad
    } -result {1 {}}

    test written-cap {rise_ and fall_capacitance are the measured receiver tables' C1 at the representative condition, capacitance the larger} -body {
        set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $result files library]]]
        set w [::chargesheet::flow::written_cell $lib cs_inv_1]
        set rx [dict get $result cells cs_inv_1 receiver A]
        set rep [dict get $rx rep]
        set out {}
        foreach e {rise fall} {
            set t [::chargesheet::fit::bilinear [dict get $rx slews] [dict get $rx loads Y] \
                [dict get $rx arcs Y $e c1] [dict get $rep slew] [dict get $rep load]]
            lappend out [::chargesheet::write::within [dict get $w pins A ${e}_capacitance] $t 1e-5 0]
        }
        lappend out [::chargesheet::write::within [dict get $w pins A capacitance] \
            [expr {max([dict get $w pins A rise_capacitance], [dict get $w pins A fall_capacitance])}] 1e-5 0]
    } -result {1 1 1}

    test reported-range {the reported range holds the measured delay-equivalent capacitance of every condition, and no more; no range is written into the Liberty (docs/measurement.md, "Capacitance ranges")} -body {
        set text [::chargesheet::common::read_file [dict get $result files library]]
        set rg [dict get $result cells cs_inv_1 range A]
        set out {}
        foreach e {rise fall} {
            set cs [lmap c [dict get $rg conditions] { expr {[dict get $c edge] eq $e ? [dict get $c ceq] : [continue]} }]
            lassign [dict get $rg $e] lo hi
            lappend out [llength $cs] [::chargesheet::write::within $lo [tcl::mathfunc::min {*}$cs] 1e-5 0] \
                [::chargesheet::write::within $hi [tcl::mathfunc::max {*}$cs] 1e-5 0]
        }
        lappend out [regexp {capacitance_range} $text]
    } -result {21 1 1 21 1 1 0}

    test char-config-written {the library states the receiver windows in char_config} -body {
        set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $result files library]]]
        set c [dict get $lib char_config]
        lmap k {receiver_capacitance1_voltage_lower_threshold_pct_rise receiver_capacitance1_voltage_upper_threshold_pct_rise
                receiver_capacitance2_voltage_lower_threshold_pct_rise receiver_capacitance2_voltage_upper_threshold_pct_rise
                receiver_capacitance1_voltage_lower_threshold_pct_fall receiver_capacitance1_voltage_upper_threshold_pct_fall
                receiver_capacitance2_voltage_lower_threshold_pct_fall receiver_capacitance2_voltage_upper_threshold_pct_fall} {
            expr {double([dict get $c $k])}
        }
    } -result {0.0 50.0 50.0 80.0 50.0 100.0 20.0 50.0}

    # The cells written at this corner: all but those left out whole.
    set whole [::chargesheet::check::left_out_cells [dict get $result left_out]]
    set written_cells [lmap n [dict keys [dict get $result cells]] { expr {$n in $whole ? [continue] : $n} }]

    test percell-together {OpenSTA reads every per-cell Liberty of the run together with no warning (each its own library name), one per cell written} -body {
        set fs [dict values [dict get $result files liberty]]
        set r [::chargesheet::consume::sta_read [lindex $fs 0] -more [lrange $fs 1 end] \
            -build [::chargesheet::common::build tests spine percell]]
        list [expr {[lsort [dict keys [dict get $result files liberty]]] eq [lsort $written_cells]}] \
            [lsort -unique [lmap f $fs { dict get [::chargesheet::write::read_liberty [::chargesheet::common::read_file $f]] name }]] \
            [dict get $r warnings] [dict get $r errors]
    } -match glob -result {1 {chargesheet_sky130a_*} 0 0}

    test percell-together-planted {planted: two per-cell files under one library name give OpenSTA's warning, so the gate above can fail} -body {
        set dir [::chargesheet::common::build tests spine percell_planted]
        file mkdir $dir
        set fs {}
        foreach f [dict values [dict get $result files liberty]] {
            set text [::chargesheet::common::read_file $f]
            regsub {library \("[^"]+"\)} $text {library ("chargesheet_sky130a")} text
            lappend fs [::chargesheet::common::write_file [file join $dir [file tail $f]] $text]
        }
        set r [::chargesheet::consume::sta_read [lindex $fs 0] -more [lrange $fs 1 end] -build [file join $dir sta]]
        expr {[dict get $r warnings] + [dict get $r errors] > 0}
    } -result 1

    # Last: a run of cs_inv_1 alone installs into the same corner.
    test keep-other-cells {-cells cs_inv_1 updates cs_inv_1 in the corner's merged library and keeps the sample's other cells' last results, value for value} -body {
        set one [::chargesheet::flow::run -cells cs_inv_1 -corner [dict get $result corner]]
        set m [::chargesheet::flow::load -corner [dict get $result corner]]
        set merged [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $m files library]]]
        set full [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $result files library]]]
        set diffs {}
        foreach name $written_cells {
            set d [::chargesheet::write::diff_cells [::chargesheet::flow::written_cell $full $name] \
                [::chargesheet::flow::written_cell $merged $name]]
            if {$d ne ""} { lappend diffs "$name: $d" }
        }
        set others [lsearch -all -inline -not -exact [dict keys [dict get $result cells]] cs_inv_1]
        # The merged library holds every cell of the corner but those left out whole.
        set mwhole [::chargesheet::check::left_out_cells [dict get $m left_out]]
        list [expr {[lsort [lmap n [dict keys [dict get $m cells]] { expr {$n in $mwhole ? [continue] : $n} }]]
                eq [lsort [lmap c [dict get $merged cells] { dict get $c name }]]}] \
            [expr {[llength [lmap n [dict keys [dict get $result cells]] { expr {[dict exists $m cells $n] ? $n : [continue]} }]] == [dict size [dict get $result cells]]}] \
            [expr {[dict get $m cells cs_inv_1 run] eq [dict get $one run id]}] \
            [expr {[llength $others] > 0}] \
            [lsort -unique [lmap n $others { expr {[dict get $m cells $n run] eq [dict get $result run id]} }]] \
            [dict get $m design] $diffs
    } -result {1 1 1 1 1 chain {}}
}

cleanupTests
