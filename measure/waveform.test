# The library's input waveform (measure/waveform.tcl): the shape from a
# recipe's crossings, its normalisation, the PWL every characterisation deck
# drives a pin with, and the ramp that renders the decks of before the
# waveform was declared, byte for byte (regression: goldens rendered by the
# code before this change, tests/cases/decks/*_ramp.sp).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::measure
package require chargesheet::cells

set kit [::chargesheet::kit::load -corner tt]
set cases [file normalize [file join [file dirname [info script]] .. tests cases]]
proc near {got want rel} { expr {abs($got - $want) <= $rel * abs($want)} }

# A made-up shape: crossings of an RC edge, tau = 100 ps (t = -tau ln(1 - l)).
set levels {0.01 0.05 0.2 0.5 0.8 0.95 0.99}
set times [lmap l $levels { expr {-100e-12 * log(1.0 - $l)} }]

test shape-1 {tau starts at 0 and its time between the slew thresholds is the derate} -body {
    set s [::chargesheet::measure::shape_from_crossings $kit rise $levels $times t]
    set lv [dict get $s levels]; set tau [dict get $s tau]
    list [lindex $lv 0] [lindex $lv end] [lindex $tau 0] \
        [near [expr {[lindex $tau [lsearch $lv 0.8]] - [lindex $tau [lsearch $lv 0.2]]}] \
            [dict get $kit thresholds slew_derate] 1e-12]
} -result {0 1 0.0 1}

test shape-2 {the ends are extrapolated linearly from the two nearest levels} -body {
    set s [::chargesheet::measure::shape_from_crossings $kit rise $levels $times t]
    set tau [dict get $s tau]
    # Level 1 from 0.95 and 0.99: the last step again, scaled by 0.01/0.04.
    set last [expr {[lindex $tau end-1] + ([lindex $tau end-1] - [lindex $tau end-2]) * 0.01 / 0.04}]
    near [lindex $tau end] $last 1e-12
} -result 1

test shape-3 {a falling edge's slew thresholds are read as fractions of its swing} -body {
    set s [::chargesheet::measure::shape_from_crossings $kit fall $levels $times t]
    set lv [dict get $s levels]; set tau [dict get $s tau]
    near [expr {[lindex $tau [lsearch $lv 0.8]] - [lindex $tau [lsearch $lv 0.2]]}] 1.0 1e-12
} -result 1

test shape-err-1 {crossings that do not rise are refused, naming the waveform} -body {
    ::chargesheet::measure::shape_from_crossings $kit rise $levels [lreverse $times] myshape
} -returnCodes error -match glob -result {input waveform myshape rise: levels and crossings must rise*}

test shape-err-2 {a shape without the slew thresholds among its levels is refused} -body {
    ::chargesheet::measure::shape_from_crossings $kit rise {0.1 0.5 0.9} {1e-12 2e-12 3e-12} myshape
} -returnCodes error -match glob -result {input waveform myshape: the slew thresholds * are not among its levels}

test ramp-1 {ramp: levels 0 and 1, its full swing the slew over the thresholds' span} -body {
    set w [::chargesheet::measure::driver_waveform $kit ramp {1e-11 1e-10}]
    list [dict get $w names] [dict get $w rise levels] [format %.6f [lindex [dict get $w rise tau] 1]]
} -result {{rise ramp fall ramp} {0 1} 1.666667}

test unknown-1 {a waveform that is neither ramp nor a shape of the spec is refused} -body {
    ::chargesheet::measure::driver_waveform $kit nokit_wave {1e-11}
} -returnCodes error -match glob -result {input waveform nokit_wave: not ramp and not a shape*}

test input-wave-1 {the PWL holds v0 until the settle time, then the levels at slew x tau} -body {
    set k $kit
    dict set k waveform [dict create name t kind shaped names {rise t fall t} \
        rise [::chargesheet::measure::shape_from_crossings $kit rise $levels $times t] \
        fall [::chargesheet::measure::shape_from_crossings $kit fall $levels $times t]]
    set w [::chargesheet::measure::input_wave $k 100e-12 fall]
    set p [dict get $w points]
    list [lrange $p 0 3] [lindex $p end] [near [dict get $w t1] [expr {[lindex $p end-1]}] 1e-15] \
        [expr {[llength $p] / 2}]
} -result [list [list 0 [dict get $kit vdd] 20e-12 [dict get $kit vdd]] 0 1 10]

test wave-time-1 {a window bound is the exact time the PWL passes its voltage} -body {
    set k $kit
    dict set k waveform [dict create name t kind shaped names {rise t fall t} \
        rise [::chargesheet::measure::shape_from_crossings $kit rise $levels $times t] \
        fall [::chargesheet::measure::shape_from_crossings $kit fall $levels $times t]]
    set w [::chargesheet::measure::input_wave $k 100e-12 rise]
    set vdd [dict get $kit vdd]
    # 0.5 and 0.8 of the swing are breakpoints; 0.35 lies halfway between 0.2 and 0.5.
    set p [dict get $w points]
    set t20 [lindex $p 8]; set t50 [lindex $p 10]
    list [near [::chargesheet::measure::wave_time $w [expr {0.5 * $vdd}]] $t50 1e-12] \
        [near [::chargesheet::measure::wave_time $w [expr {0.35 * $vdd}]] [expr {($t20 + $t50) / 2}] 1e-12]
} -result {1 1}

# A source written for this test whose segments all differ in slope (after
# the settle: 0.3 V in 10 ps, 0.9 V in 20 ps, 0.6 V in 40 ps, the last),
# rising and falling; each voltage lies inside a segment, off its ends.
test wave-time-last-interval {wave_time inside the first, a middle and the last segment of a PWL of different slopes, both edges: fails when the last segment is dropped (its voltage given the end time)} -body {
    set rise [dict create v0 0.0 v1 1.8 points {0 0.0 20e-12 0.0 30e-12 0.3 50e-12 1.2 90e-12 1.8}]
    set fall [dict create v0 1.8 v1 0.0 points {0 1.8 20e-12 1.8 30e-12 1.5 50e-12 0.6 90e-12 0.0}]
    list [lmap v {0.15 0.75 1.5} { format %.6g [expr {[::chargesheet::measure::wave_time $rise $v] / 1e-12}] }] \
        [lmap v {1.65 1.05 0.3} { format %.6g [expr {[::chargesheet::measure::wave_time $fall $v] / 1e-12}] }]
} -result {{25 40 70} {25 40 70}}

# The goldens' model lines and netlist path are replaced by markers (no path
# of this machine in a committed file).
proc golden_decks {kit} {
    set cell [::chargesheet::cells::describe cs_inv_1]
    set arc [lindex [::chargesheet::cells::arcs $cell] 0]
    set st [lindex [dict get $arc switching] 0]
    set j [::chargesheet::measure::points_job $kit $cell NETLIST.spice $arc $st fall {{1e-11 1e-15} {1e-10 5e-15}} g]
    set h [::chargesheet::measure::held_job $kit $cell NETLIST.spice $arc rise \
        [lindex [::chargesheet::measure::held_conditions $cell $arc rise] 0] {1e-11 1e-10} g]
    set map [list [::chargesheet::kit::model_lines $kit] "* MODELS\n" [file normalize NETLIST.spice] NETLIST.spice]
    return [list nldm [string map $map [dict get $j deck]] pincap [string map $map [dict get $h deck]]]
}

test ramp-golden-1 {a ramp renders the NLDM and held decks of before the declared waveform, byte for byte (regression)} -body {
    set k $kit
    dict set k waveform [::chargesheet::measure::driver_waveform $kit ramp {1e-11 1e-10}]
    set out {}
    foreach {n text} [golden_decks $k] {
        lappend out $n [expr {$text eq [::chargesheet::common::read_file [file join $cases decks ${n}_ramp.sp]]}]
    }
    set out
} -result {nldm 1 pincap 1}

test shaped-deck-1 {a shaped waveform moves every breakpoint per point: one list and one let line each} -body {
    set k $kit
    dict set k waveform [dict create name t kind shaped names {rise t fall t} \
        rise [::chargesheet::measure::shape_from_crossings $kit rise $levels $times t] \
        fall [::chargesheet::measure::shape_from_crossings $kit fall $levels $times t]]
    set text [dict get [golden_decks $k] nldm]
    list [regexp -all -line {^compose wave_t\d+ values} $text] [regexp -all -line {^  let wave\[\d+\] = wave_t\d+\[k\]$} $text] \
        [regexp -line {^  alter @VIN\[pwl\] = wave$} $text]
} -result {8 8 1}

cleanupTests
