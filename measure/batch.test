package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Batching (a .control loop over every point of a table in one ngspice
# process) against the per-point decks the project ran before
# (tests/cases/measure/*_point.sp: one transient per process, values written
# into the deck), at a few points of each kind of deck whose numbers reach
# the Liberty: NLDM and switching receiver tables, the held sweep and the
# range's drive runs. cs_inv_1's extracted sample netlist. A consistency
# test of the batching, not a validation (check/ holds those).

package require chargesheet::measure
set kit [::chargesheet::kit::load]
set cell [::chargesheet::cells::describe cs_inv_1]
# The committed netlist without its provenance line: the main job's file.
package require chargesheet::flow
set net [::chargesheet::flow::sample_netlist cs_inv_1]
set arc [lindex [::chargesheet::cells::arcs $cell] 0]
set state [lindex [dict get $arc switching] 0]
set cases [::chargesheet::common::root tests cases measure]
set slews [dict get $kit slews]
set loads [::chargesheet::fit::geometric [expr {150e-15 / 128}] 150e-15 7]
# The batch differs from the point decks in the digits ngspice substitutes
# into `meas ... from=$&x` (6): a few parts per million of a window.
set rel 2e-5

proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

# point_job template name values ?drop? -- a per-point deck with the kit's
# models and the cell's netlist; drop: shared values the template lacks.
# Rendered as it ran before: without a stop at the last crossing, so that
# the batched decks, which stop there, are held to the whole run.
proc point_job {template name values {drop {}}} {
    global kit cell net cases
    set v [dict remove [dict merge [::chargesheet::measure::dut_values $kit $cell $net] $values] {*}$drop]
    dict create name $name deck [::chargesheet::decks::render $cases/$template $v -stop 0] \
        models [concat [dict get $kit models files] [list [file normalize $net]]]
}

# nldm_point slew load edge -- the per-point NLDM deck as it was rendered.
proc nldm_point {slew load edge} {
    global kit arc state
    set oe [::chargesheet::measure::out_edge [dict get $state sense] $edge]
    set r [::chargesheet::measure::ramp $kit $slew $edge]
    set lvl [list ::chargesheet::measure::level $kit]
    point_job nldm_point.sp "pt.$edge.$slew.$load" [dict merge \
        [::chargesheet::measure::window_values $kit $r $edge] [dict create \
        FROM A TO Y IN_EDGE $edge OUT_EDGE $oe SLEW $slew LOAD $load \
        V0 [dict get $r v0] V1 [dict get $r v1] T0 [dict get $r t0] T1 [dict get $r t1] \
        SIDE_SOURCES "" OTHER_LOADS "" \
        VTH_IN [{*}$lvl $edge input] VTH_OUT [{*}$lvl $oe output] \
        VSLEW_LO [{*}$lvl $oe slew_lower] VSLEW_HI [{*}$lvl $oe slew_upper] \
        SLEW_DERATE [dict get $kit thresholds slew_derate] TSTEP 1e-12 \
        TSTOP [expr {[dict get $r t1] + 0.5e-9 + 1e5 * $load}]]]
}

set table [::chargesheet::measure::nldm $kit $cell $net $arc $slews $loads]
set table_run [::chargesheet::pool::last_run]

test batch-table-processes {a 7x7 table costs two ngspice processes per side state, one per edge} -body {
    list [llength $slews] [llength $loads] \
        [expr {[dict get $table_run ran] + [dict get $table_run hits]}] \
        [expr {2 * [llength [dict get $arc switching]]}]
} -result {7 7 2 2}

test batch-nldm {NLDM and switching receiver tables: the batch equals per-point decks at three points, both edges} -body {
    set pts {{0 0} {3 4} {6 6}}
    set jobs {}
    foreach p $pts {
        lassign $p i j
        foreach e {rise fall} { lappend jobs [nldm_point [lindex $slews $i] [lindex $loads $j] $e] }
    }
    set res [::chargesheet::pool::run $jobs]
    set out {}
    foreach p $pts {
        lassign $p i j
        foreach e {rise fall} {
            set oe [::chargesheet::measure::out_edge [dict get $state sense] $e]
            set m [dict get $res "pt.$e.[lindex $slews $i].[lindex $loads $j]" measures]
            foreach {key q} [list cell_$oe delay ${oe}_transition transition \
                    receiver_capacitance1_$e c1 receiver_capacitance2_$e c2] {
                lappend out [near [lindex [dict get $table $key] $i $j] [dict get $m $q] $rel]
            }
        }
    }
    lsort -unique $out
} -result 1

test batch-held {held sweep: the batch equals per-point decks at two input transitions, both edges} -body {
    set h [::chargesheet::measure::held $kit $cell $net $arc $slews]
    set out {}
    foreach e {rise fall} {
        set cond [lindex [::chargesheet::measure::held_conditions $cell $arc $e] 0]
        lassign [dict get $cond source] o lvl
        foreach i {1 5} {
            set s [lindex $slews $i]
            set r [::chargesheet::measure::ramp $kit $s $e]
            set j [point_job pincap_point.sp held.$e.$i [dict merge \
                [::chargesheet::measure::window_values $kit $r $e] [dict create \
                PIN A EDGE $e HOLD_NOTE [dict get $cond label] \
                V0 [dict get $r v0] V1 [dict get $r v1] T0 [dict get $r t0] T1 [dict get $r t1] \
                SIDE_SOURCES "" OUTPUT_HOLD "VHOLD_$o $o 0 [expr {$lvl ? [dict get $kit vdd] : 0}]" \
                TSTEP 1e-12 TSTOP [expr {[dict get $r t1] + 20e-12}]]]]
            set m [dict get [::chargesheet::pool::run [list $j]] held.$e.$i measures]
            foreach w {c1 c2} {
                lappend out [near [lindex [dict get $h $e $w] $i] [dict get $m $w] $rel]
            }
        }
    }
    lsort -unique $out
} -result 1

test batch-drive {range drive runs: the batch equals per-point decks, the cell at two loads and two grounded caps} -body {
    set rcv [::chargesheet::measure::receiver_spec]
    set conds [::chargesheet::cells::receiver_conditions $cell A $rcv [dict create Y $loads]]
    set c [lindex $conds [lsearch -glob [lmap x $conds { dict get $x id }] rise.inv1_10k.*]]
    set d [dict get $rcv drivers inv1_10k]
    set cl [list [lindex $loads 0] [lindex $loads 6]]
    set caps {1.5e-15 3e-15}
    # The cell deck's transients stop as the range stops them (cell_stop:
    # twice the largest cap's node delay), the per-point decks' after the
    # former 10 fF's settling: the runs agree up to the pin's crossing.
    set jp [::chargesheet::measure::caps_job $kit $cell $net A rise inv1_10k $d $caps tp]
    set rp [dict get [::chargesheet::pool::run [list $jp]] [dict get $jp name]]
    set tstop [::chargesheet::measure::cell_stop 1e-12 [::chargesheet::pool::point_value $rp 1 t_src] \
        [::chargesheet::pool::point_value $rp 1 t_pin]]
    set jc [::chargesheet::measure::cell_job $kit $cell $net A inv1_10k $d \
        [lmap l $cl { dict replace $c load $l }] $tstop tc]
    set res [dict merge [::chargesheet::pool::run [list $jc]] [dict create [dict get $jp name] $rp]]
    set dt [::chargesheet::measure::driver_text $kit $cell inv1_10k $d rise A]
    set se [dict get $dt src_edge]
    set r [::chargesheet::measure::ramp $kit [lindex $slews [dict get $d slew_index]] $se]
    set jobs {}
    foreach kind {cell cell cap cap} v [concat $cl $caps] k {0 1 0 1} {
        if {$kind eq "cell"} {
            set load "CLOAD Y 0 $v\nXDUT [dict get $cell port_order] cs_inv_1"
            set cmax 1e-14
        } else {
            set load "CPIN A 0 $v"
            set cmax $v
        }
        lappend jobs [point_job drive_point.sp dp.$kind.$k [dict create \
            PIN A EDGE rise DRIVER_NOTE [dict get $dt note] DRIVER [dict get $dt lines] \
            LOAD_NOTE $kind LOAD $load \
            V0 [dict get $r v0] V1 [dict get $r v1] T0 [dict get $r t0] T1 [dict get $r t1] \
            VTH_SRC [::chargesheet::measure::level $kit $se input] \
            VTH_PIN [::chargesheet::measure::level $kit rise input] TSTEP 1e-12 \
            TSTOP [expr {[dict get $r t1] + 1e-9 + 20 * (1e4 + 2e4) * $cmax}]] PORTS]
    }
    set pres [::chargesheet::pool::run $jobs]
    set out {}
    foreach kind {cell cell cap cap} k {0 1 0 1} job [list [dict get $jc name] [dict get $jc name] \
            [dict get $jp name] [dict get $jp name]] {
        lappend out [near [::chargesheet::pool::point_value [dict get $res $job] $k node_delay] \
            [dict get $pres dp.$kind.$k measures node_delay] $rel]
    }
    list $out [expr {$tstop < 1e-9}] [dict get $jc points]
} -result [list {1 1 1 1} 1 [list "load [::chargesheet::measure::num [lindex $loads 0]]" \
    "load [::chargesheet::measure::num [lindex $loads 6]]"]]

cleanupTests
