# The receiver checks (check/receiver.tcl) on cells with a known answer:
# tmiller (linear: 2 fF to ground, 0.5 fF to an ideal inverting output, so
# the receiver capacitance is 3 fF for C1 and C2, both edges, whatever the
# driver) and tnand2 (transistors; a held side state gives a smaller
# delay-equivalent cap than the switching one). A reduced receiver block
# keeps the run count down; the decks and sweeps are the real ones.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check
package require chargesheet::kit
package require chargesheet::cells

set kit [::chargesheet::kit::load -corner tt]
set cases [file normalize [file join [file dirname [info script]] .. tests cases measure]]
set tmiller [dict create name tmiller port_order {A Y VPWR VGND} devices {} pins {
    A {direction input} Y {direction output function "!A"}
    VPWR {direction inout pg_type primary_power} VGND {direction inout pg_type primary_ground}}]
set tnet [file join $cases tmiller.spice]
set nand [source [file join $cases tnand2.tcl]]
set nnet [file join $cases tnand2.spice]

# Drivers: an inverter through R, a strong inverter with r 0 (driver output
# is the pin), and the cell itself (r 0). One load index keeps it short.
set rx {
    drivers {
        inv1_1k   {kind inverter wn 0.65 wp 1.0 l 0.15 slew_index 2 r 1000}
        inv8_fast {kind inverter wn 5.2  wp 8.0 l 0.15 slew_index 0 r 0}
        self      {kind cell slew_index 3 r 0}
    }
    load_indices {end}
    rc_limited {slews {100e-12 1e-9} r {1000 10000} load_index 1}
}

# written cell c range ?pinlevel? -- a hand-made written cell dict: every
# receiver table c (F) on a small axis, both ranges `range`; pinlevel 1
# adds the pin-level (held) table.
proc written {cell c range {pinlevel 1}} {
    set axis {20e-12 200e-12 1e-9}
    set arcs {}
    set pins [dict create]
    foreach pin [::chargesheet::cells::inputs $cell] {
        foreach out [::chargesheet::cells::outputs $cell] {
            set a [dict create from $pin to $out timing_sense negative_unate \
                timing_type combinational slews $axis loads {1e-15 10e-15 50e-15}]
            foreach k {1 2} {
                foreach e {rise fall} { dict set a receiver_capacitance${k}_$e [lrepeat 3 [lrepeat 3 $c]] }
            }
            lappend arcs $a
        }
        dict set pins $pin [dict create rise_capacitance_range $range fall_capacitance_range $range]
        if {$pinlevel} {
            set rc [dict create slews $axis]
            foreach k {1 2} {
                foreach e {rise fall} { dict set rc receiver_capacitance${k}_$e [lrepeat 3 $c] }
            }
            dict set pins $pin receiver_capacitance $rc
        }
    }
    return [dict create arcs $arcs pins $pins]
}

# passes r ?pattern? -- {name pass} of the result's gates matching pattern.
proc passes {r {pattern *}} {
    set out {}
    foreach g [dict get $r gates] {
        if {[string match $pattern [dict get $g name]]} { lappend out [dict get $g pass] }
    }
    return $out
}

test rx-replay-pass {3 fF tables: delay and slew gates pass on both edges, every condition run} -body {
    set r [::chargesheet::check::receiver_replay $kit $tmiller $tnet \
        [written $tmiller 3e-15 {2.9e-15 3.1e-15}] -receiver $rx]
    list [passes $r] [llength [dict get $r runs]] [lsort -unique [lmap x [dict get $r runs] {
        expr {abs([dict get $x model_delay] - [dict get $x cell_delay]) < 0.2e-12}}]]
} -result {{1 1 1 1} 6 1}

test rx-range-pass {a range around 3 fF: every range gate passes; run (a) comes from the cache; the grounded-cap sweep is a process per pin, edge and driver} -body {
    set r [::chargesheet::check::capacitance_range $kit $tmiller $tnet \
        [written $tmiller 3e-15 {2.9e-15 3.1e-15}] -receiver $rx]
    set groups [lsort -unique [lmap x [dict get $r runs] { list [dict get $x pin] [dict get $x edge] [dict get $x driver] }]]
    list [passes $r] [lsort -unique [lmap x [dict get $r runs] {
        expr {abs([dict get $x ceq] - 3e-15) < 0.03e-15}}]] \
        [expr {[dict get [::chargesheet::pool::last_run] ran] + [dict get [::chargesheet::pool::last_run] hits] == [llength $groups]}] \
        [dict get $r pool calls]
} -result {{1 1 1 1 1 1} 1 1 2}

test rx-cap-for-delay {the range check's cap off a sweep: linear between neighbours, clamped and flagged past either end, an error if the delay does not grow with the cap} -body {
    set caps {1e-15 2e-15 3e-15}
    set delays {10e-12 20e-12 30e-12}
    list [::chargesheet::check::rx_cap_for_delay $caps $delays 25e-12] \
        [::chargesheet::check::rx_cap_for_delay $caps $delays 5e-12] \
        [::chargesheet::check::rx_cap_for_delay $caps $delays 35e-12] \
        [catch {::chargesheet::check::rx_cap_for_delay $caps {10e-12 9e-12 30e-12} 20e-12}]
} -result {{2.5e-15 {}} {1e-15 lo} {3e-15 hi} 1}

test rx-worst-states {the replay holds each condition to its slowest side state: runs that read the same table entry (pin, edge, driver, output, mode, load index) are one condition} -body {
    set runs {}
    foreach {id mode li side d} {a switching 0 s1 10 b switching 0 s2 12 c switching 3 s1 11 d held 3 h1 9 e held 3 h2 8} {
        lappend runs [dict create id $id pin A edge rise driver x to Y mode $mode load_index $li label $side cell_delay $d]
    }
    lmap r [::chargesheet::check::rx_worst_states $runs cell_delay] { dict get $r id }
} -result {b c d}

test rx-replay-2f {2 fF tables: the delay gates fail on value} -body {
    set r [::chargesheet::check::receiver_replay $kit $tmiller $tnet \
        [written $tmiller 2e-15 {2.9e-15 3.1e-15}] -receiver $rx]
    passes $r *delay*
} -result {0 0}

test rx-range-high {a range of 3.3..3.6 fF fails the range gates} -body {
    set r [::chargesheet::check::capacitance_range $kit $tmiller $tnet \
        [written $tmiller 3e-15 {3.3e-15 3.6e-15}] -receiver $rx]
    passes $r
} -result {0 0 0 0 0 0}

test rx-1000x {tables and range 1000x too large (pF as fF): every gate fails on value, no error} -body {
    set w [written $tmiller 3e-12 {2.9e-12 3.1e-12}]
    set a [::chargesheet::check::receiver_replay $kit $tmiller $tnet $w -receiver $rx]
    set b [::chargesheet::check::capacitance_range $kit $tmiller $tnet $w -receiver $rx]
    # C2 alone 1000x: the model's capacitance jumps 1000x at the threshold.
    set arc [lindex [dict get $w arcs] 0]
    foreach e {rise fall} { dict set arc receiver_capacitance1_$e [lrepeat 3 [lrepeat 3 3e-15]] }
    dict set w arcs [list $arc]
    set c [::chargesheet::check::receiver_replay $kit $tmiller $tnet $w -receiver $rx]
    list [passes $a] [passes $b] [lsort -unique [lmap x [dict get $b runs] { dict get $x at_span_end }]] \
        [passes $c]
} -result {{0 0 0 0} {0 0 0 0 0 0} lo {0 0 0 0}}

test rx-swapped {min and max swapped fails the min and max gates on value; in order (same span) they pass} -body {
    # tnand2 A falling: held (B=0) about 1.28 fF, switching about 1.84 fF.
    set one {drivers {inv1_1k {kind inverter wn 0.65 wp 1.0 l 0.15 slew_index 2 r 1000}}
        load_indices {end}}
    set out {}
    foreach range {{1.85e-15 1.28e-15} {1.28e-15 1.85e-15}} {
        set r [::chargesheet::check::capacitance_range $kit $nand $nnet [written $nand 2e-15 $range] -receiver $one]
        lappend out [passes $r "tnand2 A fall_capacitance_range m*"]
    }
    set out
} -result {{0 0} {1 1}}

test rx-rc-limited {rc_limited reports cell vs model rows and records no gate} -body {
    set before [llength [::chargesheet::check::gates]]
    set r [::chargesheet::check::rc_limited $kit $tmiller $tnet [written $tmiller 3e-15 {2.9e-15 3.1e-15}] -receiver $rx]
    list [llength [dict get $r rows]] [expr {[llength [::chargesheet::check::gates]] - $before}] \
        [lsort -unique [lmap x [dict get $r rows] { expr {abs([dict get $x delay_err]) < 0.1e-12} }]]
} -result {8 0 1}

test rx-no-pinlevel {a held condition without the pin-level table is an error naming the pin, before any run} -body {
    ::chargesheet::check::receiver_replay $kit $nand $nnet [written $nand 2e-15 {1e-15 2e-15} 0] -receiver $rx
} -returnCodes error -match glob -result {cell tnand2 pin A condition *held*: no pin-level receiver_capacitance written on A*}

test rx-no-range {a missing range is an error naming the pin} -body {
    set w [written $tmiller 3e-15 {2.9e-15 3.1e-15}]
    dict unset w pins A fall_capacitance_range
    ::chargesheet::check::capacitance_range $kit $tmiller $tnet $w -receiver $rx
} -returnCodes error -result {cell tmiller pin A: no fall_capacitance_range {min max} written}

test rx-no-table {a missing arc table is an error naming pin and condition} -body {
    set w [written $tmiller 3e-15 {2.9e-15 3.1e-15}]
    dict set w arcs [list [dict remove [lindex [dict get $w arcs] 0] receiver_capacitance2_rise]]
    ::chargesheet::check::receiver_replay $kit $tmiller $tnet $w -receiver $rx
} -returnCodes error -match glob -result {cell tmiller pin A condition rise.*: no receiver_capacitance2_rise written on arc A -> Y}

test rx-deck-window {a model deck's stop time and step grow with its capacitance} -body {
    set c [lindex [::chargesheet::cells::receiver_conditions $tmiller A $rx {Y {1e-15 10e-15 50e-15}}] 0]
    set d [::chargesheet::check::rx_drive $kit $tmiller $rx A $c]
    set out {}
    foreach cap {3e-15 3e-12} {
        set j [::chargesheet::check::rx_job $kit $tmiller $tnet t A rise [list [list $d [list model $cap $cap]]]]
        regexp -line {^compose step values (\S+)} [dict get $j deck] -> step
        regexp -line {^compose stop values (\S+)} [dict get $j deck] -> stop
        lappend out $step $stop
    }
    lassign $out s1 t1 s2 t2
    list [expr {$t2 > 20 * 2e4 * 3e-12}] [expr {$s2 > $s1}] [expr {$t1 < 10e-9}]
} -result {1 1 1}

cleanupTests
