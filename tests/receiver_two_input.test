# The receiver model on a two-input cell: tests/cases/measure/tnand2.spice,
# a NAND written for the tests (transistors only). Its side input B=0 holds the
# output while A moves, so the held value is a condition a user meets: it
# must come out clearly below the switching one, reach the Liberty as the
# pin-level receiver_capacitance group, and every check must visit every
# state (sensitising and holding). Small axes and two drivers keep it short;
# the interpolation figures of these coarse axes are not gated here (the
# characterised cells' are, in tests/spine.test).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::flow

set kit [::chargesheet::kit::load -corner tt]
set cases [::chargesheet::common::root tests cases measure]
set cell [source [file join $cases tnand2.tcl]]
set net [file join $cases tnand2.spice]
set rcv {
    drivers {
        inv1_1k {kind inverter wn 0.65 wp 1.0 l 0.15 slew_index 3 r 1000}
        self    {kind cell slew_index 2 r 0}
    }
    load_indices {0 end}
    rc_limited {slews {100e-12} r {1000} load_index 1}
}
set slews [lmap i {0 2 4 6} { lindex [dict get $kit slews] $i }]
::chargesheet::check::gates -clear

# Characterise: max_capacitance, NLDM + receiver tables, held sweep, ranges.
set pins [dict get $cell pins]
set tables [dict create]; set held [dict create]; set warcs {}; set loads [dict create]
foreach arc [::chargesheet::cells::arcs $cell] {
    set from [dict get $arc from]; set to [dict get $arc to]
    if {![dict exists $loads $to]} {
        set mc [::chargesheet::measure::max_capacitance $kit $cell $net [list $arc]]
        dict set pins $to max_capacitance [dict get $mc max_capacitance]
        dict set loads $to [::chargesheet::fit::geometric [expr {[dict get $mc max_capacitance] / 64}] \
            [dict get $mc max_capacitance] 3]
    }
    set t [::chargesheet::measure::nldm $kit $cell $net $arc $slews [dict get $loads $to]]
    dict set tables [list $from $to] $t
    dict set held [list $from $to] [::chargesheet::measure::held $kit $cell $net $arc $slews]
    lappend warcs [dict merge [dict create from $from to $to timing_sense [dict get $arc timing_sense] \
        timing_type combinational] [dict remove $t states]]
}
set receiver [::chargesheet::measure::receiver $kit $cell $tables $held -rep_slew [lindex $slews 1]]
set ranges [dict create]
dict for {p r} $receiver {
    foreach k {capacitance rise_capacitance fall_capacitance receiver_capacitance} {
        if {[dict exists $r $k]} { dict set pins $p $k [dict get $r $k] }
    }
    dict set ranges $p [::chargesheet::measure::capacitance_range $kit $cell $net $p $loads \
        [dict get $r capacitance] -receiver $rcv]
    foreach e {rise fall} { dict set pins $p ${e}_capacitance_range [dict get $ranges $p $e] }
}
set char [dict create name tnand2 area 1.0 pins $pins port_order [dict get $cell port_order] arcs $warcs]
set build [::chargesheet::common::build tests receiver]
set libfile [::chargesheet::common::write_file [file join $build tnand2.lib] [::chargesheet::write::liberty \
    [dict create name t kit $kit cells [list $char] char_config [::chargesheet::measure::char_config $kit]]]]
set lib [::chargesheet::write::read_liberty [::chargesheet::common::read_file $libfile]]
set w [lindex [dict get $lib cells] 0]
set config [dict get $lib char_config]

test held-below-switching {pin A with B=0 holding Y: the held window-2 capacitance is clearly below the switching one at the slowest input (each edge)} -body {
    set a [dict get $receiver A arcs Y]
    set lim [::chargesheet::check::limit cap]
    lmap e {rise fall} {
        set sw [lindex [dict get $a $e c2] end 0]
        set h [lindex [dict get $a $e held_c2] end]
        expr {$sw - $h > 2 * max([dict get $lim rel] * $h, [dict get $lim abs])}
    }
} -result {1 1}

test held-by-side-state {the output is held by the side input (B=0 for A, A=0 for B), not by an ideal source} -body {
    lmap p {A B} {
        set a [dict get $receiver $p arcs Y rise]
        list [dict keys [dict get $a held_conditions]] [dict get $a held_liberty]
    }
} -result {{B=0 1} {A=0 1}}

test held-in-liberty {the held values reach the Liberty as the pin-level receiver_capacitance group, and OpenSTA reads it with no warning} -body {
    set r [::chargesheet::consume::sta_read $libfile -build [file join $build sta]]
    set pl [dict get $w pins A receiver_capacitance]
    list [expr {[llength [dict get $pl receiver_capacitance2_rise]] == [llength $slews]}] \
        [::chargesheet::write::within [lindex [dict get $pl receiver_capacitance2_rise] end] \
            [lindex [dict get $receiver A arcs Y rise held_c2] end] 1e-5 0] \
        [dict get $r warnings] [dict get $r errors]
} -result {1 1 0 0}

test range-covers-held {the range covers the held conditions: its minimum is a held condition's delay-equivalent cap} -body {
    set out {}
    foreach e {rise fall} {
        set byid [lmap c [dict get $ranges A conditions] {
            expr {[dict get $c edge] eq $e ? [list [dict get $c mode] [dict get $c ceq]] : [continue]}
        }]
        set lo [lindex [dict get $ranges A $e] 0]
        set minmode [lindex [lsort -real -index 1 $byid] 0 0]
        lappend out [lsort -unique [lmap x $byid { lindex $x 0 }]] $minmode
    }
    set out
} -result {{held switching} held {held switching} held}

# The checks, each on every state.
set ac [::chargesheet::check::ac_held $kit $cell $net $receiver $config]
set rr [::chargesheet::check::receiver_replay $kit $cell $net $w -receiver $rcv]
set cr [::chargesheet::check::capacitance_range $kit $cell $net $w -receiver $rcv]
set ap [::chargesheet::check::arc_points $kit $cell $net $w $config]
set mc [::chargesheet::check::max_cap $kit $cell $net $w]

test ac-every-hold {the AC check runs every hold condition of every pin, both windows and edges} -body {
    lsort [lmap g $ac { regexp {^tnand2 (\S+) (\S+) held (C\d) \(([^)]*)\)} [dict get $g name] -> p e c h; list $p $e $c $h }]
} -result [lsort {{A rise C1 B=0} {A rise C2 B=0} {A fall C1 B=0} {A fall C2 B=0}
    {B rise C1 A=0} {B rise C2 A=0} {B fall C1 A=0} {B fall C2 A=0}}]

# A rising with B=0: the stack node between the nfets is charged through
# the A device acting as a source follower during the transient, while the
# AC linearises around the leakage-biased DC point where that node is frozen
# (check/char.tcl ac_freq): 1.34 fF transient vs 1.41 fF AC, about 5 %.
test ac-values {AC agrees with every held value but the follower-charged window (A rise C2), which stays within twice the bound} -body {
    set out {}
    foreach g $ac {
        set follower [string match "tnand2 A rise held C2 *" [dict get $g name]]
        if {$follower} {
            lappend out [expr {abs([dict get $g err]) < 2 * [dict get $g bound]}]
        } elseif {![dict get $g pass]} {
            lappend out "[dict get $g name]: [dict get $g rel_err]"
        }
    }
    set out
} -result 1

test replay-every-state {the receiver replay visits the sensitising and the holding state of each pin, both edges} -body {
    lsort -unique [lmap r [dict get $rr runs] { list [dict get $r pin] [dict get $r edge] [dict get $r mode] [dict get $r label] }]
} -result [lsort {{A rise switching B=1} {A rise held B=0} {A fall switching B=1} {A fall held B=0}
    {B rise switching A=1} {B rise held A=0} {B fall switching A=1} {B fall held A=0}}]

test replay-held-values {under the held conditions the replay's model is the written pin-level group: its driven-node delay matches the cell's within the delay class} -body {
    set lim [::chargesheet::check::limit delay]
    lsort -unique [lmap r [dict get $rr runs] {
        if {[dict get $r mode] ne "held"} continue
        dict get [::chargesheet::check::compare [dict get $r model_delay] [dict get $r cell_delay] $lim] pass
    }]
} -result 1

test fault-held-group-x2 {the pin-level receiver_capacitance written x2: the held conditions' replay delay fails on value, no simulator error} -body {
    set w2 $w
    dict for {k v} [dict get $w pins A receiver_capacitance] {
        if {$k ne "slews"} { dict set w2 pins A receiver_capacitance $k [lmap x $v { expr {2 * $x} }] }
    }
    set rc [catch {::chargesheet::check::receiver_replay $kit $cell $net $w2 -receiver $rcv} r2]
    if {$rc} { return "error: $r2" }
    set lim [::chargesheet::check::limit delay]
    lsort -unique [lmap r [dict get $r2 runs] {
        if {[dict get $r mode] ne "held" || [dict get $r pin] ne "A"} continue
        dict get [::chargesheet::check::compare [dict get $r model_delay] [dict get $r cell_delay] $lim] pass
    }]
} -result 0

test range-every-state {the range check visits every condition the measurement did, and its gates pass} -body {
    set m [lsort [concat {*}[lmap p {A B} { lmap c [dict get $ranges $p conditions] { string cat $p . [dict get $c id] } }]]]
    set c [lsort [lmap r [dict get $cr runs] { string cat [dict get $r pin] . [dict get $r id] }]]
    list [expr {$m eq $c}] [llength $c] [lsort -unique [lmap g [dict get $cr gates] { dict get $g pass }]]
} -result {1 24 1}

test arcs-every-state {the midpoint, sense and max_capacitance checks run every sensitising state (one per NAND input)} -body {
    list [llength [lsearch -all -glob [lmap g [dict get $ap gates] { dict get $g name }] "*worst of 1 states each*"]] \
        [lsort -unique [lmap g $mc { dict get $g pass }]]
} -result {16 1}

cleanupTests
