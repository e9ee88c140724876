package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Every transient template stops at its last measured crossing
# (decks/stop.tcl). Per template, a deck the project's own builders render
# for cs_nand3_1 (side inputs, so every template's side sources are in
# play) runs stopped and unstopped (decks::without_stops), and every
# printed measure must be the same to the digits ngspice prints. A
# consistency test of the stop, not a validation. The planted 1000x
# capacitances that must still fail on value run through these stopped
# decks: check/receiver.test rx-1000x, tests/faults.test fault-pf-as-ff and
# fault-receiver-pf-as-ff.

package require chargesheet::measure
package require chargesheet::check
package require chargesheet::pool

set kit [::chargesheet::kit::load]
set cell [::chargesheet::cells::describe cs_nand3_1]
# The committed netlist without its provenance line: the main job's file.
package require chargesheet::flow
set net [::chargesheet::flow::sample_netlist cs_nand3_1]
set arc [lindex [::chargesheet::cells::arcs $cell] 0]
set state [lindex [dict get $arc switching] 0]
set slews [dict get $kit slews]
set loads [::chargesheet::fit::geometric [expr {150e-15 / 128}] 150e-15 7]
set area [::chargesheet::common::build test stop]
file delete -force $area

# same job -- run the job stopped and unstopped: {stops same values}, stops
# the number of stop commands in its deck, same 1 when every measure of
# every point printed the same, values the number of values compared.
# arc_point's out_after is the level at the run's last point (wherever the
# run stopped): there the edge it shows against out_before must be the same.
proc same {job} {
    global area
    set plain [dict replace $job name [dict get $job name].plain \
        deck [::chargesheet::decks::without_stops [dict get $job deck]]]
    set res [::chargesheet::pool::run [list $job $plain] -cache $area/cache -rundir $area/run]
    set a [edges [dict get $res [dict get $job name] sequence]]
    set b [edges [dict get $res [dict get $plain name] sequence]]
    set stops [regexp -all -line {^\s*stop when } [dict get $job deck]]
    list $stops [expr {$a eq $b}] [expr {[llength $a] / 2}]
}

# edges sequence -- the sequence with each out_after replaced by the edge it
# shows against the out_before before it.
proc edges {sequence} {
    set out {}
    foreach {k v} $sequence {
        if {$k eq "out_before"} { set before $v }
        if {$k eq "out_after"} { set v [expr {$v > $before ? "rise" : "fall"}] }
        lappend out $k $v
    }
    return $out
}

test stop-nldm {nldm.sp: fastest and slowest input, lightest and heaviest load} -body {
    set pts [list [list [lindex $slews 0] 1e-15] [list [lindex $slews end] 1e-15] \
        [list [lindex $slews 3] 60e-15]]
    lassign [same [::chargesheet::measure::points_job $kit $cell $net $arc $state rise $pts t]] s ok n
    list $s $ok [expr {$n >= 3 * 7}]
} -result {1 1 1}

test stop-pincap {pincap.sp measures over fixed windows only: no stop, its stop time follows them (the held sweep, both ends of the slew axis)} -body {
    set cond [lindex [::chargesheet::measure::held_conditions $cell $arc fall] 0]
    lassign [same [::chargesheet::measure::held_job $kit $cell $net $arc fall $cond \
        [list [lindex $slews 0] [lindex $slews end]] t]] s ok n
    list $s $ok [expr {$n >= 2 * 3}]
} -result {0 1 1}

test stop-drive {drive.sp and drive_cell.sp: a grounded-cap sweep and the cell behind a 10 kOhm driver} -body {
    set rcv [::chargesheet::measure::receiver_spec]
    set d [dict get $rcv drivers inv1_10k]
    set caps {1e-15 8e-15}
    set jp [::chargesheet::measure::caps_job $kit $cell $net A rise inv1_10k $d $caps tp]
    set conds [::chargesheet::cells::receiver_conditions $cell A $rcv [dict create Y $loads]]
    set cs {}
    foreach c $conds { if {[string match rise.inv1_10k.* [dict get $c id]]} { lappend cs $c } }
    set jc [::chargesheet::measure::cell_job $kit $cell $net A inv1_10k $d [lrange $cs 0 1] 2e-9 tc]
    list {*}[lrange [same $jp] 0 1] {*}[lrange [same $jc] 0 1]
} -result {1 1 1 1}

test stop-arc-point {arc_point.sp: both input edges; the edge observed is the same} -body {
    set out {}
    foreach e {rise fall} {
        set j [::chargesheet::check::arc_point_job $kit $cell $net $arc $state $e \
            [list [list [lindex $slews 1] 2e-15] [list [lindex $slews end] 30e-15]] ap$e 1e5]
        lappend out {*}[lrange [same $j] 0 1]
    }
    set out
} -result {1 1 1 1}

test stop-replay {replay.sp and replay_bisect.sp: the cell and the bisected cap behind the weak driver} -body {
    set jr [::chargesheet::check::replay_job $kit $cell $net $arc rise weak [dict get $state side] 5e-15 rp]
    set jb [::chargesheet::check::replay_bisect_job $kit $cell $net $arc rise weak 2e-15 {3e-11 4e-11} rb]
    list {*}[lrange [same $jr] 0 1] {*}[lrange [same $jb] 0 1]
} -result {1 1 2 1}

test stop-receiver {receiver.sp: the cell, the receiver model and a grounded cap} -body {
    set rcv [::chargesheet::measure::receiver_spec]
    set c [lindex [::chargesheet::cells::receiver_conditions $cell A $rcv [dict create Y $loads]] 0]
    set d [::chargesheet::check::rx_drive $kit $cell $rcv A $c]
    set out {}
    foreach load [list [list cell [dict get $state side] Y 5e-15] {model 2e-15 3e-15} {cap 2e-15}] k {0 1 2} {
        lappend out {*}[lrange [same [::chargesheet::check::rx_job $kit $cell $net rx$k A [dict get $c edge] \
            [list [list $d $load]]]] 0 1]
    }
    set out
} -result {1 1 1 1 1 1}

test stop-path {path.sp measures LAST crossings and end levels: it gets no stop} -body {
    set t [::chargesheet::common::read_file [::chargesheet::check::deck_path path.sp]]
    set v [dict create POINTS [join [list {echo "point = 0"} "tran 1e-12 2e-9" \
        "meas tran d0 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=LAST" \
        "meas tran e0 find v(y) at=2e-9" "destroy all"] \n]]
    foreach n [::chargesheet::decks::placeholders $t] { if {$n ne "POINTS"} { dict set v $n x } }
    regexp -all -line {^\s*stop when } [::chargesheet::decks::render [::chargesheet::check::deck_path path.sp] $v]
} -result 0

cleanupTests
