# check/left_out.tcl: which model a failing gate leaves out of the written
# library (the rule of spec/brief.tcl `left_out`), and the characterisation
# dict without it. Unit tests on gate names as the checks write them
# (copied from a main job's result) and on the writer's made-up cell
# (tests/cases/char_writer_when.tcl, with receiver tables added here).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check

namespace eval ::lt {}

# ::lt::gate name class ?pass? -- a gate of that name and class, failing by
# default (got 1.2 x want, beyond every class's bound).
proc ::lt::gate {name class {pass 0}} {
    if {$class eq "count"} { return [dict create name $name class count got 1 want 0 err 1 rel_err 0 bound 0 pass $pass note ""] }
    set r [::chargesheet::check::compare 1.2e-12 1e-12 [::chargesheet::check::limit $class]]
    return [dict replace $r name $name class $class note "" pass $pass]
}

# Gate names of each family, as the checks name them.
set ::lt::names {
    when     {cs_aoi22_1 A1->Y when A2&!B1&!B2 cell_rise: bilinear table vs independent deck (worst of 144 midpoints, worst of 3 states each)} delay
    receiver {cs_aoi22_1 A1->Y when A2&!B1&!B2 receiver_capacitance2_fall: bilinear table vs independent deck (worst of 144 midpoints, worst of 3 states each)} cap
    receiver {cs_inv_1 A->Y receiver_capacitance1_rise: bilinear table vs independent deck (worst of 144 midpoints, worst of 1 states each)} cap
    receiver {cs_inv_1 A rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs)} slew
    receiver {cs_inv_1 A fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs)} delay
    receiver {cs_nand3_1 B fall held C2 (A=0 C=0): pincap at the slowest transition vs AC} cap_stack_ac
    cell     {cs_inv_1 A->Y cell_fall: bilinear table vs independent deck (worst of 144 midpoints, worst of 1 states each)} delay
    cell     {cs_inv_1 A->Y fall_transition: bilinear table vs independent deck (worst of 144 midpoints, worst of 1 states each)} delay
    cell     {cs_inv_8 A rise replay weak: driven-node delay, cap vs cell} delay
    cell     {cs_inv_8 A fall replay strong: written fall_capacitance vs delay-equivalent cap} cap
    cell     {cs_inv_8 A replay weak: capacitance vs larger delay-equivalent cap} cap
    cell     {cs_inv_1 Y max_capacitance: worst transition there vs kit max transition (1 arcs, 1 states)} delay
    -        {path chain a fall -> y3 fall (max)} path
    -        {cs_inv_1 A rise_capacitance_range: reported range vs delay-equivalent cap (worst of 21 conditions)} cap
    -        {cs_inv_1 A->Y timing_sense negative_unate: observed edges that disagree (1 states)} count
    -        {cs_inv_1 Magic DRC drc(full) errors} count
    -        {waveform inv1_r1k_c20f rise: written normalized_driver_waveform vs independent deck (worst of 23 levels)} slew
}

test left-out-unit-families {each family's gates name its unit; whole paths, the reported range, counts and the waveform name none (they fail the run)} -body {
    set out {}
    foreach {want name class} $::lt::names {
        set u [::chargesheet::check::left_out_unit [::lt::gate $name $class]]
        set got [expr {$u eq "" ? "-" : [dict get $u kind]}]
        if {$got ne $want} { lappend out "$name: $got, want $want" }
    }
    set out
} -result {}

test left-out-unit-fields {a unit names its cell and pin, arc and when; the item text} -body {
    lmap {want name class} [lrange $::lt::names 0 17] {
        dict get [::chargesheet::check::left_out_unit [::lt::gate $name $class]] item
    }
} -result {{cs_aoi22_1 A1->Y when A2&!B1&!B2} {cs_aoi22_1 A1 receiver_capacitance} {cs_inv_1 A receiver_capacitance} {cs_inv_1 A receiver_capacitance} {cs_inv_1 A receiver_capacitance} {cs_nand3_1 B receiver_capacitance}}

test left-out-unit-count-never {a count gate whose name a pattern matches leaves nothing out (a count is no accuracy figure)} -body {
    ::chargesheet::check::left_out_unit [::lt::gate {cs_inv_1 A->Y cell_fall: bilinear x} count]
} -result {}

test left-out-units {units of failing gates only, one per item with all its gates, in order; a cell leaving whole takes its parts' gates whichever comes first; gates of another corner are an error} -body {
    set g [list \
        [::lt::gate {cs_inv_1 A rise receiver replay: driven-node slew, x} slew] \
        [::lt::gate {cs_inv_1 A fall receiver replay: driven-node slew, x} slew] \
        [::lt::gate {cs_aoi22_1 A1->Y cell_rise: bilinear x} delay 1] \
        [::lt::gate {cs_inv_8 A rise receiver replay: driven-node slew, x} slew] \
        [::lt::gate {cs_inv_8 A rise replay weak: driven-node delay, cap vs cell} delay] \
        [::lt::gate {cs_inv_8 A replay weak: capacitance vs larger delay-equivalent cap} cap] \
        [::lt::gate {path chain a fall -> y3 fall (max)} path]]
    set us [::chargesheet::check::left_out_units [::chargesheet::check::tag_gates $g tt] tt]
    set rc [catch {::chargesheet::check::left_out_units [::chargesheet::check::tag_gates $g ss] tt} msg]
    list [lmap u $us { list [dict get $u item] [dict get $u corner] [llength [dict get $u gates]] }] \
        $rc [string match "left out at tt: gate ss: *another corner" $msg]
} -result {{{{cs_inv_1 A receiver_capacitance} tt 2} {cs_inv_8 tt 3}} 1 1}

test left-out-units-order {a cell unit before its parts takes their gates too} -body {
    set g [list [::lt::gate {cs_inv_8 A rise replay weak: driven-node delay, cap vs cell} delay] \
        [::lt::gate {cs_inv_8 A rise receiver replay: driven-node slew, x} slew]]
    lmap u [::chargesheet::check::left_out_units $g tt] { list [dict get $u item] [llength [dict get $u gates]] }
} -result {{cs_inv_8 2}}

# ::lt::char -- the writer's made-up when cell with receiver tables on the
# pin A (pin-level), on the arc A->Y and its three when groups, and on B->Y.
proc ::lt::char {} {
    set c [source [::chargesheet::common::root tests cases char_writer_when.tcl]]
    set t {{1e-15 2e-15} {3e-15 4e-15}}
    set rx {receiver_capacitance1_rise receiver_capacitance2_rise receiver_capacitance1_fall receiver_capacitance2_fall}
    dict set c pins A receiver_capacitance [dict create slews {10e-12 100e-12} \
        receiver_capacitance1_rise {1e-15 2e-15} receiver_capacitance2_rise {1e-15 2e-15} \
        receiver_capacitance1_fall {1e-15 2e-15} receiver_capacitance2_fall {1e-15 2e-15}]
    dict set c arcs [lmap a [dict get $c arcs] {
        foreach k $rx { dict set a $k $t }
        if {[dict exists $a when_groups]} {
            dict set a when_groups [lmap w [dict get $a when_groups] { foreach k $rx { dict set w $k $t }; set w }]
        }
        set a
    }]
    return $c
}

# ::lt::has_rx char -- per arc (FROM->TO) and its when groups: which carry receiver tables.
proc ::lt::has_rx {c} {
    set out {}
    foreach a [dict get $c arcs] {
        set g [expr {[dict exists $a when_groups] ? [lmap w [dict get $a when_groups] { dict exists $w receiver_capacitance1_rise }] : {}}]
        lappend out "[dict get $a from]->[dict get $a to]" [dict exists $a receiver_capacitance2_fall] $g
    }
    return $out
}

test left-out-apply-receiver {a receiver unit takes the pin-level group and the receiver tables of every group from the pin (default and when), and nothing else} -body {
    set c [::lt::char]
    set u [::chargesheet::check::left_out_unit [::lt::gate {tcell_when A rise receiver replay: driven-node slew, x} slew]]
    set w [::chargesheet::check::left_out_apply $c [list $u]]
    list [::lt::has_rx $c] [::lt::has_rx $w] [dict exists $w pins A receiver_capacitance] \
        [dict get $w pins A capacitance] [dict get [lindex [dict get $w arcs] 0] cell_rise] \
        [expr {[::chargesheet::check::left_out_apply $c {}] eq $c}]
} -result {{A->Y 1 {1 1 1} B->Y 1 {} C->Y 1 {}} {A->Y 0 {0 0 0} B->Y 1 {} C->Y 1 {}} 0 2.1e-15 {{20e-12 80e-12} {40e-12 100e-12}} 1}

test left-out-apply-when {a when unit takes that group only; the last group gone, the arc keeps its default group and no when_groups} -body {
    set c [::lt::char]
    set u [::chargesheet::check::left_out_unit [::lt::gate {tcell_when A->Y when B&!C cell_fall: bilinear x} delay]]
    set w [::chargesheet::check::left_out_apply $c [list $u]]
    set us [lmap k {!B&C B&!C B&C} { ::chargesheet::check::left_out_unit [::lt::gate "tcell_when A->Y when $k cell_fall: bilinear x" delay] }]
    set all [::chargesheet::check::left_out_apply $c $us]
    list [lmap g [dict get [lindex [dict get $w arcs] 0] when_groups] { dict get $g when }] \
        [dict exists [lindex [dict get $all arcs] 0] when_groups] [dict exists [lindex [dict get $all arcs] 0] cell_rise]
} -result {{!B&C B&C} 0 1}

test left-out-apply-cell {a cell unit: the cell is not written (""); another cell's unit leaves it as it is} -body {
    set c [::lt::char]
    list [::chargesheet::check::left_out_apply $c [list [dict create kind cell cell tcell_when item tcell_when]]] \
        [expr {[::chargesheet::check::left_out_apply $c [list [dict create kind cell cell other item other]]] eq $c}]
} -result {{} 1}

test left-out-apply-missed {a unit naming a pin, arc or group the cell lacks is an error naming it: nothing leaves by a name that missed} -body {
    set c [::lt::char]
    set out {}
    foreach u [list [dict create kind receiver cell tcell_when pin Z item {tcell_when Z receiver_capacitance}] \
            [dict create kind receiver cell tcell_when pin Y item {tcell_when Y receiver_capacitance}] \
            [dict create kind when cell tcell_when from A to Y when {!B&!C} item {tcell_when A->Y when !B&!C}] \
            [dict create kind when cell tcell_when from B to Y when {A&C} item {tcell_when B->Y when A&C}] \
            [dict create kind nokit cell tcell_when item x]] {
        lappend out [catch {::chargesheet::check::left_out_apply $c [list $u]} msg] [string match "left out*" $msg]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

test left-out-pins {the pins of a cell whose unit of a kind is left out, and the cells left out whole, for the checks to skip} -body {
    set us [list [dict create kind receiver cell a pin X] [dict create kind receiver cell a pin W] \
        [dict create kind receiver cell b pin X] [dict create kind cell cell a]]
    list [::chargesheet::check::left_out_pins $us a receiver] [::chargesheet::check::left_out_pins $us b receiver] \
        [::chargesheet::check::left_out_pins $us c receiver] [::chargesheet::check::left_out_cells $us] \
        [::chargesheet::check::left_out_cells [lrange $us 0 2]]
} -result {{W X} X {} a {}}

test left-out-rule-spec {the spec's rule: when, receiver, cell, in that order, each with what, fields and patterns; every pattern captures as many as its fields name; calibration last, with no pattern (the calibration job names its units: flow/calibrate.tcl)} -body {
    set out {}
    dict for {k r} [::chargesheet::check::left_out_rules] {
        foreach re [dict get $r patterns] {
            lappend out [expr {[lindex [regexp -about $re] 0] == [llength [dict get $r fields]]}]
        }
    }
    list [dict keys [::chargesheet::check::left_out_rules]] [lsort -unique $out] \
        [dict get [::chargesheet::check::left_out_rules] calibration patterns]
} -result {{when receiver cell calibration} 1 {}}

cleanupTests
