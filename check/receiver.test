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

# written cell c range ?pinlevel? -- a written cell dict for these tests: every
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

# Interpolation of the written receiver tables off the grid (rx_linear,
# rx_lookup), no simulation. Each table is g(slew) x h(load) with g and h
# piecewise linear of a different slope per interval, so its bilinear value
# is g(slew) x h(load) and every corner differs; 4 points per axis, so the
# last interval is neither the first nor the second.
namespace eval ::rt {
    variable slews {20e-12 100e-12 300e-12 1e-9}
    variable loads {1e-15 5e-15 20e-15 50e-15}
}

# ::rt::written -- arc A->Y with switching tables C1 = g1 x h1, C2 = g2 x h2
# (fF) on rising A, and the pin-level (held) tables p1, p2 of A.
proc ::rt::written {} {
    set g1 {1.0 1.6 2.0 2.7}; set h1 {1.0 1.2 1.5 2.1}
    set g2 {2.0 2.2 2.9 3.1}; set h2 {1.0 1.4 1.5 1.9}
    set t1 [lmap g $g1 { lmap h $h1 { expr {$g * $h * 1e-15} } }]
    set t2 [lmap g $g2 { lmap h $h2 { expr {$g * $h * 1e-15} } }]
    set arc [dict create from A to Y slews $::rt::slews loads $::rt::loads \
        receiver_capacitance1_rise $t1 receiver_capacitance2_rise $t2]
    set rc [dict create slews $::rt::slews receiver_capacitance1_rise {0.9e-15 1.1e-15 1.6e-15 2.4e-15} \
        receiver_capacitance2_rise {1.2e-15 1.3e-15 1.7e-15 2.5e-15}]
    dict create arcs [list $arc] pins [dict create A [dict create receiver_capacitance $rc]]
}

# ::rt::ff values -- values in fF to 6 digits.
proc ::rt::ff {values} { lmap v $values { format %.6g [expr {$v * 1e15}] } }

test rx-linear-off-grid {rx_linear between grid points in the first, a middle and the last interval of a 4-point axis whose slopes all differ; fails when the last interval is dropped, the first interval's slope is used everywhere, or a constant is read} -body {
    lmap x {60e-12 200e-12 600e-12} {
        format %.6g [::chargesheet::check::rx_linear $::rt::slews {1.0 1.6 2.0 2.7} $x]
    }
} -result {1.3 1.8 2.3}

test rx-lookup-off-grid {rx_lookup off the grid in both axes: the switching C1/C2 at slew and load both in their last interval (g 2.3 x h 1.8, g 2.98571 x h 1.7), both in a first/middle interval; the held C1/C2 in the last and the first slew interval; fails when the axes are swapped, the last interval is dropped or a constant is read} -body {
    set w [::rt::written]
    set cell {name tx}
    set out {}
    foreach {slew load} {600e-12 35e-15 60e-12 10e-15} {
        lappend out [::rt::ff [::chargesheet::check::rx_lookup $cell $w A \
            [dict create id sw edge rise mode switching to Y load $load] $slew]]
    }
    foreach slew {600e-12 60e-12} {
        lappend out [::rt::ff [::chargesheet::check::rx_lookup $cell $w A \
            [dict create id held edge rise mode held to Y load 1e-15] $slew]]
    }
    set out
} -result {{4.14 5.07571} {1.69 3.01} {1.94286 2.04286} {1 1.25}}

test rx-worst-gate-both-orders {rx_worst_gate gates the item with the largest error over its bound, first or last (the others passing); fails when min and max change places} -body {
    set out {}
    foreach items {{{110e-12 100e-12 a} {103e-12 100e-12 b} {101e-12 100e-12 c}}
                   {{101e-12 100e-12 c} {103e-12 100e-12 b} {110e-12 100e-12 a}}} {
        set g [::chargesheet::check::rx_worst_gate t delay $items]
        lappend out [dict get $g got] [dict get $g note] [dict get $g pass]
    }
    set out
} -result {110e-12 {worst: a} 0 110e-12 {worst: a} 0}

test rx-worst-gate-empty {rx_worst_gate with nothing to judge is an error naming the gate, not a pass} -body {
    ::chargesheet::check::rx_worst_gate "tx A rise" delay {}
} -returnCodes error -result {gate "tx A rise": no items to judge}

# ::rt::bound class want -- the gate's bound at a reference.
proc ::rt::bound {class want} {
    set l [::chargesheet::check::limit $class]
    expr {max([dict get $l rel] * abs($want), [dict get $l abs])}
}

# ::rt::want_past got side k class -- the reference on side + (above got)
# or - (below) at k times the bound away (the bound depends on it).
proc ::rt::want_past {got side k class} {
    set l [::chargesheet::check::limit $class]
    lassign [list [dict get $l rel] [dict get $l abs]] rel abs
    if {$side eq "+"} {
        set w [expr {$got / (1 - $k * $rel)}]
        if {$rel * $w < $abs} { set w [expr {$got + $k * $abs}] }
    } else {
        set w [expr {$got / (1 + $k * $rel)}]
        if {$rel * $w < $abs} { set w [expr {$got - $k * $abs}] }
    }
    return $w
}

test rx-replay-one-condition {the receiver replay's judgement (rx_replay_gates) over pin B, then pin A's three driver conditions: one condition's model delay or slew just past the bound on either side fails that gate, the other gates and pin B passing; just inside passes; fails when a condition is skipped or an error below its reference is never the worst. Result per case: A delay, A slew, B delay, B slew} -body {
    set out {}
    foreach {what cond side k} {delay self + 1.001 delay self + 0.999 delay inv8_fast - 1.001 delay inv8_fast - 0.999
                                slew self + 1.001 slew inv1_1k - 1.001 slew inv1_1k - 0.999} {
        set runs {}
        foreach pin {B A} {
            foreach drv {inv1_1k inv8_fast self} cd {100e-12 150e-12 200e-12} cs {80e-12 120e-12 160e-12} {
                set r [dict create id rise.$drv pin $pin edge rise driver $drv to Y mode switching load_index 0 \
                    cell_delay $cd model_delay [expr {$cd * 1.01}] cell_slew $cs model_slew [expr {$cs * 0.99}]]
                if {$pin eq "A" && $drv eq $cond} {
                    set b [::rt::bound $what [dict get $r cell_$what]]
                    dict set r model_$what [expr {[dict get $r cell_$what] + ($side eq "+" ? $k : -$k) * $b}]
                }
                lappend runs $r
            }
        }
        set g [::chargesheet::check::rx_replay_gates tx $runs]
        lappend out [lmap p {{tx A rise*delay*} {tx A rise*slew*} {tx B rise*delay*} {tx B rise*slew*}} {
            lindex [lmap x $g { expr {[string match $p [dict get $x name]] ? [dict get $x pass] : [continue]} }] 0
        }]
    }
    set out
} -result {{0 1 1 1} {1 1 1 1} {0 1 1 1} {1 1 1 1} {1 0 1 1} {1 0 1 1} {1 1 1 1}}

test rx-range-one-condition {the range check's judgement (rx_range_gates) over A falling, then A rising's four conditions spanning the written 2..4 fF: the last condition's cap just past either end fails the range gate and that end's gate, the other end passing; just inside passes; fails when a condition is skipped or a cap above the range is never the worst. Result per case: range, min, max gates of A rise} -body {
    set w [dict create pins [dict create A [dict create rise_capacitance_range {2e-15 4e-15} fall_capacitance_range {2e-15 4e-15}]]]
    set out {}
    foreach {side k} {+ 1.001 + 0.999 - 1.001 - 0.999} {
        set runs {}
        foreach c {2e-15 3.1e-15 4e-15} { lappend runs [dict create id fall.$c pin A edge fall ceq $c] }
        set end [expr {$side eq "+" ? 4e-15 : 2e-15}]
        foreach c [list 2e-15 3e-15 4e-15 [::rt::want_past $end $side $k cap]] id {c1 c2 c3 c4} {
            lappend runs [dict create id $id pin A edge rise ceq $c]
        }
        set g [::chargesheet::check::rx_range_gates tx $w $runs]
        lappend out [lmap x $g { expr {[string match "tx A rise_*" [dict get $x name]] ? [dict get $x pass] : [continue]} }]
    }
    set out
} -result {{0 1 0} {1 1 1} {0 0 1} {1 1 1}}

cleanupTests
