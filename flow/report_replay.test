package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The replay plot (flow/report_replay.tcl) on made-up replay runs (no tool
# runs): the worst condition's choice on unequal errors in either order,
# the threshold crossings, and the SVG's panels, one per cell, pin and edge.

package require chargesheet::flow

# run driver state cell_ps cap_ps ?pin? ?edge? ?waves? -- one replay run
# (check::replay_gates's form), delays in ps.
proc run {driver state cell cap {pin A} {edge rise} {waves {}}} {
    dict create pin $pin to Y edge $edge driver $driver state $state written 2e-15 ceq 2e-15 \
        cell_delay [expr {$cell * 1e-12}] cap_delay [expr {$cap * 1e-12}] \
        cell_slew 30e-12 cap_slew 30e-12 waves $waves
}

# pick runs -- {driver state err_ps bound_ps} of cap_replay_worst's choice.
proc pick {runs} {
    set w [::chargesheet::flow::cap_replay_worst $runs]
    list [dict get $w driver] [dict get $w state] [format %.2f [expr {[dict get $w err] * 1e12}]] \
        [format %.2f [expr {[dict get $w bound] * 1e12}]]
}

test cap-replay-worst-drivers {of two drivers, the one whose error is larger against its bound, in either order: weak +3 ps of 100 ps (bound 5 ps, 0.6) against strong +1.8 ps of 20 ps (bound the 2 ps floor, 0.9), then weak +4.5 ps against strong +1 ps; fails when min and max change places} -body {
    set out {}
    foreach runs [list [list [run weak s1 100 103] [run strong s1 20 21.8]] \
            [list [run weak s1 100 104.5] [run strong s1 20 21]]] {
        lappend out [pick $runs] [pick [lreverse $runs]]
    }
    set out
} -result {{strong s1 1.80 2.00} {strong s1 1.80 2.00} {weak s1 4.50 5.00} {weak s1 4.50 5.00}}

test cap-replay-worst-magnitude {an early model is as bad as a late one: weak -4 ps of 100 ps (0.8 of its bound) beats strong +1 ps of 20 ps (0.5), in either order; fails when the signed error is taken instead of its magnitude} -body {
    set runs [list [run weak s1 100 96] [run strong s1 20 21]]
    list [pick $runs] [pick [lreverse $runs]]
} -result {{weak s1 -4.00 5.00} {weak s1 -4.00 5.00}}

test cap-replay-worst-state {within a driver the gate's state is the slowest cell (check::replay_gates): the grounded cap's 97 ps against s1's 100 ps (-3 ps), not s2's 90 ps (+7 ps), in either order; fails when the fastest state is taken} -body {
    set runs [list [run weak s1 100 97] [run weak s2 90 97]]
    list [pick $runs] [pick [lreverse $runs]] [dict get [::chargesheet::flow::cap_replay_worst $runs] conditions]
} -result {{weak s1 -3.00 5.00} {weak s1 -3.00 5.00} 2}

test cap-replay-worst-pass {the gate's verdict comes along: 5.1 ps over 100 ps is over the 5 ps bound, 4.9 ps within; no runs is an error} -body {
    list [dict get [::chargesheet::flow::cap_replay_worst [list [run weak s1 100 105.1]]] pass] \
        [dict get [::chargesheet::flow::cap_replay_worst [list [run weak s1 100 104.9]]] pass] \
        [catch {::chargesheet::flow::cap_replay_worst {}} e] $e
} -result {0 1 1 {cap_replay_worst: no runs}}

test replay-crossing {first crossing the edge's way, linear between points; a curve that never crosses gives ""} -body {
    set pts {0 0 1 1 2 0 3 1}
    list [::chargesheet::flow::replay_crossing $pts 0.25 rise] [::chargesheet::flow::replay_crossing $pts 0.25 fall] \
        [::chargesheet::flow::replay_crossing $pts 2 rise]
} -result {0.25 1.75 {}}

test replay-resample {evenly spaced, linear between points, held at the ends} -body {
    ::chargesheet::flow::replay_resample {1 0 2 1 4 3} 0 5 6
} -result {0.0 0 1.0 0 2.0 1 3.0 2.0 4.0 3 5.0 3}

# wave t50 edge -- a wrdata dump (time, node) of a smooth edge through 50 %
# of 1.8 V at t50 ps, 1 ps apart over 0..300 ps.
proc wave {t50 edge} {
    set lines {}
    for {set i 0} {$i <= 300} {incr i} {
        set v [expr {1.8 / (1 + exp(-($i - $t50) / 8.0))}]
        if {$edge eq "fall"} { set v [expr {1.8 - $v}] }
        lappend lines [format " %.6e  %.6e" [expr {$i * 1e-12}] $v]
    }
    return [join $lines \n]
}

# replay_result -- a result of three cells: c1 (pin A, two drivers), c2
# (pins A and B, two side states each), c3 stopped before extraction (no
# replay); c2 B rise's model is over the bound, c2 B fall kept no
# waveforms. The cap's edge lags the cell's by the runs' delay error.
proc replay_result {} {
    set cells [dict create]
    foreach {name pins states} {c1 {A} {-} c2 {A B} {s1 s2}} {
        set runs {}
        foreach pin $pins {
            foreach edge {rise fall} {
                foreach drv {weak strong} cell {100 20} {
                    set k 0
                    foreach s $states {
                        set c [expr {$cell - 2 * [incr k]}]
                        # weak: the model 4 % late at the slowest state (c2 B
                        # rise: 6 %, over the bound); strong: 1 ps late.
                        set f [expr {"$name $pin $edge" eq "c2 B rise" ? 1.06 : 1.04}]
                        set cap [expr {$drv eq "weak" ? 98 * $f : 19}]
                        set w [dict create cell [wave [expr {20 + $c}] $edge] written [wave [expr {20 + $cap}] $edge]]
                        if {"$name $pin $edge" eq "c2 B fall"} { set w {} }
                        lappend runs [run $drv $s $c $cap $pin $edge $w]
                    }
                }
            }
        }
        dict set cells $name [dict create replay $runs]
    }
    dict set cells c3 [dict create stopped "LVS"]
    dict create corner tt kit [dict create vdd 1.8 thresholds [dict create \
        input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5 \
        slew_lower_rise 0.2 slew_upper_rise 0.8 slew_lower_fall 0.2 slew_upper_fall 0.8 slew_derate 1.0]] \
        cells $cells
}

# panels svg -- per panel group: {title {note ...} polylines marks}.
proc panels {svg} {
    set out {}
    foreach g [lrange [regexp -all -inline -indices {<g class="panel"} $svg] 0 end] {
        lappend starts [lindex $g 0]
    }
    lappend starts [string length $svg]
    foreach a [lrange $starts 0 end-1] b [lrange $starts 1 end] {
        set t [string range $svg $a $b-1]
        set texts [lmap {- x} [regexp -all -inline {<text[^>]*>([^<]*)</text>} $t] { set x }]
        regexp {<path class="marks" d="([^"]*)"} $t -> m
        lappend out [list [lindex $texts 0] [lrange $texts 1 2] [regexp -all {<polyline } $t] \
            [expr {[info exists m] ? [regexp -all {M} $m] : 0}]]
        unset -nocomplain m
    }
    return $out
}

test replay-svg-panels {one panel per cell, pin and edge of the cells with replay runs (c1 A, c2 A and B; c3 stopped), rise before fall, each titled with its delay error and bound at its worst condition, two curves and a mark at each of the three thresholds; a condition with no waveforms kept gets a panel that says so} -body {
    set svg [::chargesheet::flow::replay_svg [replay_result]]
    list [llength [panels $svg]] {*}[panels $svg] \
        [regexp {no waveforms kept for this condition} $svg]
} -result {6 {{c1 A rise} {{delay +3.92 ps (+4.0 %), bound ±4.90 ps} {worst of 2: weak driver}} 2 3} {{c1 A fall} {{delay +3.92 ps (+4.0 %), bound ±4.90 ps} {worst of 2: weak driver}} 2 3} {{c2 A rise} {{delay +3.92 ps (+4.0 %), bound ±4.90 ps} {worst of 4: weak driver, s1}} 2 3} {{c2 A fall} {{delay +3.92 ps (+4.0 %), bound ±4.90 ps} {worst of 4: weak driver, s1}} 2 3} {{c2 B rise} {{delay +5.88 ps (+6.0 %), bound ±4.90 ps: OVER THE BOUND} {worst of 4: weak driver, s1}} 2 3} {{c2 B fall} {{delay +3.92 ps (+4.0 %), bound ±4.90 ps} {worst of 4: weak driver, s1}} 0 0} 1}

test replay-svg-marks {the mark at the delay threshold is the cap's 50 % crossing minus the cell's, the runs' delay error (+3.92 ps on c1 A rise); the ticks are round: time every 20 ps, volts every 0.5 V on the one y axis every panel uses, with the thresholds dotted on it} -body {
    set svg [::chargesheet::flow::replay_svg [replay_result]]
    regexp {<g class="panel"(.*?)<g class="panel"} $svg -> first
    set texts [lmap {- x} [regexp -all -inline {<text[^>]*>([^<]*)</text>} $first] { set x }]
    regexp {<g id="yaxis">(.*?)</defs>} $svg -> yaxis
    list [lrange $texts end-2 end] [lrange $texts 3 end-3] \
        [lmap {- x} [regexp -all -inline {<text[^>]*>([^<]*)</text>} $yaxis] { set x }] \
        [regexp -all {M40 [0-9.]+h246} $yaxis] [regexp -all {<use xlink:href="#yaxis"/>} $svg]
} -result {{{+3.92 ps} {+3.92 ps} {+3.92 ps}} {100 120 140} {0.0 0.5 1.0 1.5} 3 6}

test replay-svg-none {a result with no replay runs is an error naming it} -body {
    list [catch {::chargesheet::flow::replay_svg [dict create corner tt kit {} cells [dict create c3 {stopped LVS}]]} e] $e
} -result {1 {replay_svg: no cell of the result has replay runs}}

test replay-svg-size {a library's worth (the 7 cells' 17 pins, 34 panels, each at its worst of 6 conditions, the longest names and states) stays under the reports' 60 kB (with a tenth to spare: a real panel of cs_nand3_1 drew about as many bytes)} -body {
    set r [replay_result]
    set one [dict get $r cells c1 replay]
    set cells [dict create]
    foreach {name n} {cs_inv_1 1 cs_inv_8 1 cs_nand3_1 3 cs_aoi22_1 4 cs_mux2_1 3 cs_mux2g_1 3 cs_einvp_1 2} {
        set runs {}
        for {set k 0} {$k < $n} {incr k} {
            foreach x $one {
                foreach s {{A2=1 B1=0 B2=0} {A2=1 B1=0 B2=1} {A2=1 B1=1 B2=0}} {
                    lappend runs [dict replace $x pin A$k state $s]
                }
            }
        }
        dict set cells $name [dict create replay $runs]
    }
    dict set r cells $cells
    set svg [::chargesheet::flow::replay_svg $r]
    set size [string length [encoding convertto utf-8 $svg]]
    list [llength [panels $svg]] [expr {$size * 1.1 < 60 * 1024}]
} -result {34 1}

cleanupTests
