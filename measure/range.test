package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The range's cell runs batched by condition (decks/templates/drive_cell.sp:
# one deck per edge, driver and output, the side inputs' DC sources and the
# load altered before each condition's transient) against the decks they
# ran in before (tests/cases/measure/drive_state.sp: one deck per side
# state, the side inputs fixed, the loads swept). cs_nand3_1's schematic
# netlist (cells::reference_netlist), pin B, in the middle of the stack:
# its sensitising state at two loads and its three holding states, under
# two drivers (an inverter through 1 kOhm and the cell's own output), both
# edges. A consistency test of the batching, not a validation (check/ holds
# those).

package require chargesheet::measure
set kit [::chargesheet::kit::load -corner tt]
set cell [::chargesheet::cells::describe cs_nand3_1]
set net [::chargesheet::common::write_file [::chargesheet::common::build tests measure cs_nand3_1.ref.spice] \
    [::chargesheet::cells::reference_netlist $cell]]
set cases [::chargesheet::common::root tests cases measure]
set spec [::chargesheet::measure::receiver_spec]
set rcv [dict create load_indices {0 end} drivers [dict create \
    inv1_1k [dict get $spec drivers inv1_1k] self [dict get $spec drivers self]]]
set loads [dict create Y [::chargesheet::fit::geometric [expr {60e-15 / 128}] 60e-15 7]]
# The sweep's centre: the conditions' delay-equivalent caps lie within
# 1.2..2.0 fF on this netlist.
set estimate 1.7e-15
# The same transients in both: a difference is ngspice's, not the batching's.
set rel 2e-5

proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

# state_job cs tag -- the former cell deck of conditions cs (one edge,
# driver and side state; their loads swept), rendered from drive_state.sp
# with the values the range gave it then.
proc state_job {cs tag} {
    global kit cell net rcv cases
    set c [lindex $cs 0]
    set d [dict get $rcv drivers [dict get $c driver]]
    set dv [::chargesheet::measure::drive_values $kit $cell $net B [dict get $c edge] [dict get $c driver] $d]
    set stop [::chargesheet::decks::stop_time [expr {[dict get $dv r t1] + 1e-9 + 20 * ([dict get $d r] + 2e4) * 1e-14}]]
    set sweep [lmap x $cs { ::chargesheet::measure::num [dict get $x load] }]
    set values [dict merge [dict remove [dict get $dv values] PORTS SRC_EDGE] [dict create \
        LOAD_NOTE "the cell ([dict get $c mode] [dict get $c label])" \
        LOAD [join [list [::chargesheet::measure::side_sources $kit [dict get $c side]] \
            "CSWEEP Y 0 [lindex $sweep 0]" "XDUT [dict get $cell port_order] cs_nand3_1"] \n] \
        SWEEP_NOTE "the load on Y" SWEEP [::chargesheet::decks::vector $sweep] \
        STOPS [::chargesheet::decks::vector [lrepeat [llength $sweep] [::chargesheet::measure::num $stop]]]]]
    dict create name state.$tag points $sweep deck [::chargesheet::decks::render $cases/drive_state.sp $values -stop 0] \
        models [concat [dict get $kit models files] [list [file normalize $net]]]
}

set range [::chargesheet::measure::capacitance_range $kit $cell $net B $loads $estimate -receiver $rcv]
set range_run [::chargesheet::pool::last_run]
set conds [::chargesheet::cells::receiver_conditions $cell B $rcv $loads]

# The former decks: one per edge, driver and side state.
set groups [dict create]
foreach c $conds {
    dict lappend groups [list [dict get $c edge] [dict get $c driver] [dict get $c label]] $c
}
set old_jobs {}
set old_at [dict create]
set g 0
dict for {key cs} $groups {
    set j [state_job $cs s[incr g]]
    lappend old_jobs $j
    set k 0
    foreach c $cs { dict set old_at [dict get $c id] [list [dict get $j name] $k]; incr k }
}
set old [::chargesheet::pool::run $old_jobs]

test range-sweep-span {a single value sweeps value/2 .. value*2 in range_caps caps; a pair {lo hi} (a pass-gate pin held off) from lo/2 to hi*2, either order, with more caps so that neighbours are no further apart} -body {
    set one [::chargesheet::measure::range_sweep 2e-15]
    set pair [::chargesheet::measure::range_sweep {0.3e-15 2.4e-15}]
    set rev [::chargesheet::measure::range_sweep {2.4e-15 0.3e-15}]
    set ratio {apply {{c} { expr {[lindex $c 1] / [lindex $c 0]} }}}
    list [llength $one] [format %.3g [lindex $one 0]] [format %.3g [lindex $one end]] \
        [expr {$pair eq $rev}] [format %.3g [lindex $pair 0]] [format %.3g [lindex $pair end]] \
        [expr {[llength $pair] > [llength $one]}] [expr {[{*}$ratio $pair] <= [{*}$ratio $one] * (1 + 1e-9)}]
} -result {9 1e-15 4e-15 1 1.5e-16 4.8e-15 1 1}

test range-estimate-passgate {the sweep of a pin on a transmission gate's diffusion reaches down to its smallest held value; a gate pin's is its single value} -body {
    set mux [::chargesheet::cells::describe cs_mux2_1]
    set r [dict create capacitance 2e-15 slews {1e-11 2e-11} rep {slew 2e-11 load 8e-15} arcs [dict create X [dict create \
        rise {held_c1 {0.5e-15 0.31e-15} held_c2 {0.4e-15 0.33e-15}} \
        fall {held_c1 {0.5e-15 0.35e-15} held_c2 {0.4e-15 0.30e-15}}]]]
    list [::chargesheet::measure::range_estimate $mux A0 $r] [::chargesheet::measure::range_estimate $mux S $r]
} -result {{3e-16 2e-15} 2e-15}

test range-ends-both-orders {each edge's range is the smallest and largest delay-equivalent cap over its conditions, the smallest and largest in the middle, first or last, and the same with the conditions reversed: fails when min and max change places or one condition is read for all} -body {
    set rows {}
    foreach e {rise fall rise fall rise fall} c {2.0 6.0 1.0 5.0 3.0 4.0} {
        lappend rows [dict create id $e.$c edge $e ceq $c]
    }
    lmap rs [list $rows [lreverse $rows]] {
        set g [::chargesheet::measure::range_ends $rs]
        list [dict get $g rise] [dict get $g fall]
    }
} -result {{{1.0 3.0} {4.0 6.0}} {{1.0 3.0} {4.0 6.0}}}

test range-batch-decks {the cell runs (the range's last round): one deck per edge and driver instead of one per edge, driver and side state} -body {
    list [llength $conds] [llength $old_jobs] \
        [expr {[dict get $range_run ran] + [dict get $range_run hits]}]
} -result {20 16 4}

test range-batch-same {every condition's node delay and delay-equivalent cap, and both ranges, as the former per-state decks gave them} -body {
    # The grounded-cap decks are the range's own (unchanged by the batching).
    set caps [::chargesheet::fit::geometric [expr {$estimate / 2.0}] [expr {$estimate * 2.0}] 9]
    set cjobs {}
    foreach e {rise fall} {
        foreach drv [dict keys [dict get $rcv drivers]] {
            lappend cjobs [::chargesheet::measure::caps_job $kit $cell $net B $e $drv \
                [dict get $rcv drivers $drv] $caps $e.$drv.caps]
        }
    }
    set cres [::chargesheet::pool::run $cjobs]
    set out {}
    set want [dict create]
    foreach c $conds r [dict get $range conditions] {
        lassign [dict get $old_at [dict get $c id]] name k
        set delay [::chargesheet::pool::point_value [dict get $old $name] $k node_delay]
        set cr [dict get $cres drive.cs_nand3_1.[dict get $c edge].[dict get $c driver].caps]
        set delays [lmap i [lsearch -all $caps *] { ::chargesheet::pool::point_value $cr $i node_delay }]
        set ceq [::chargesheet::fit::crossing $caps $delays $delay]
        lappend out [expr {[dict get $r id] eq [dict get $c id]}] \
            [near [dict get $r node_delay] $delay $rel] [near [dict get $r ceq] $ceq $rel]
        dict lappend want [dict get $c edge] $ceq
    }
    foreach e {rise fall} {
        lassign [dict get $range $e] lo hi
        lappend out [near $lo [tcl::mathfunc::min {*}[dict get $want $e]] $rel] \
            [near $hi [tcl::mathfunc::max {*}[dict get $want $e]] $rel]
    }
    list [llength [dict get $range conditions]] [lsort -unique $out]
} -result {20 1}

test range-cell-stop {a cell deck stops the largest cap's node delay after the later of the source's and the pin's crossings, never before 100 steps} -body {
    lmap {src pin} {200e-12 260e-12 1270e-12 1100e-12 28e-12 40e-12} {
        ::chargesheet::measure::num [::chargesheet::measure::cell_stop 1e-12 $src $pin]
    }
} -result {3.2e-10 1.44e-09 1e-10}

test range-batch-labels {each point of a cell deck is a condition, labelled by its side state and load; each side source is altered per point} -body {
    set cs [lrange $conds 0 4]
    set j [::chargesheet::measure::cell_job $kit $cell $net B inv1_1k [dict get $rcv drivers inv1_1k] $cs 2e-9 t]
    set l0 [::chargesheet::measure::num [lindex [dict get $loads Y] 0]]
    set l6 [::chargesheet::measure::num [lindex [dict get $loads Y] 6]]
    list [expr {[dict get $j points] eq [list "A=1 C=1 load $l0" "A=1 C=1 load $l6" \
            "A=0 C=0 load $l6" "A=0 C=1 load $l6" "A=1 C=0 load $l6"]}] \
        [regexp -line {^compose side_a values 1.8 1.8 0 0 1.8 1.8$} [dict get $j deck]] \
        [regexp -line {^compose side_c values 1.8 1.8 0 1.8 0 0$} [dict get $j deck]] \
        [regexp -all -line {^  alter VSIDE_[AC] dc = side_[ac]\[k\]$} [dict get $j deck]]
} -result {1 1 1 2}

test range-batch-failed-point {a condition whose transient fails names the deck and the condition (a planted negative load)} -body {
    set cs [lrange $conds 0 2]
    lset cs 1 [dict replace [lindex $cs 1] load -3e-15]
    set j [::chargesheet::measure::cell_job $kit $cell $net B inv1_1k [dict get $rcv drivers inv1_1k] $cs 2e-9 planted]
    ::chargesheet::pool::run [list $j]
} -returnCodes error -match glob -result {pool: job drive.cs_nand3_1.B.planted failed (*at point 1 (A=1 C=1 load -3e-15)): deck */failed/drive.cs_nand3_1.B.planted.sp*}

test range-outside-sweep {a condition the grounded caps do not bracket is an error naming the condition, its deck and its point} -body {
    set one [dict create load_indices {0 end} drivers [dict create inv1_1k [dict get $spec drivers inv1_1k]]]
    ::chargesheet::measure::capacitance_range $kit $cell $net B $loads [expr {$estimate * 10}] -receiver $one
} -returnCodes error -match glob -result "cell cs_nand3_1 pin B condition rise.inv1_1k.Y.switching.A1_C1.l0: node delay * outside the sweep's *deck */drive.cs_nand3_1.B.rise.inv1_1k.cell.Y.sp point 0, A=1 C=1 load [::chargesheet::measure::num [lindex [dict get $loads Y] 0]])"

cleanupTests
