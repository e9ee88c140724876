# The when-group gates (check/when.tcl, when_group_gates) on made-up
# simulations, no ngspice: groups holding their own states pass; a `when`
# swapped, naming two states or a non-sensitising one, and an `sdf_cond`
# true in one state more than its `when` fail, each with its case just
# inside and just past the limit. specify_states runs on the CI sample in
# tests/state_dependent.test.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check

namespace eval ::wt {
    variable cell [::chargesheet::cells::describe cs_aoi22_1]
    variable arc [lindex [::chargesheet::cells::arcs $cell] 0]
    variable slews {1e-11 2e-11}
    variable loads {1e-15 2e-15}
}

# ::wt::case values ?change? -- when_group_gates on arc A1->Y whose three
# states simulate `values` (ps, one per state, every midpoint alike) and
# whose written groups hold them too, after `change` (a script on the group
# list gs). Result: the failing gates, each by its name's tail after the
# last colon.
proc ::wt::case {values {change ""}} {
    variable arc
    set mids {1.5e-11}
    set ml {1.5e-15}
    set gs {}
    set sim [dict create]
    set seen [dict create]
    set k 0
    foreach st [dict get $arc switching] v $values {
        incr k
        set x [expr {$v * 1e-12}]
        lappend gs [dict create when [::chargesheet::cells::when_expr [dict get $st side]] \
            sdf_cond [::chargesheet::cells::sdf_cond_expr [dict get $st side]] timing_sense negative_unate \
            cell_rise [list [list $x $x] [list $x $x]]]
        dict set sim $k cell_rise "0,0" $x
        dict set seen $k [list [list $k fall rise]]
    }
    eval $change
    set warc [dict create from A1 to Y slews $::wt::slews loads $::wt::loads when_groups $gs]
    set r [::chargesheet::check::when_group_gates cs_aoi22_1 $arc $warc $sim $seen $mids $ml]
    lmap g [dict get $r gates] { expr {[dict get $g pass] ? [continue] : [lindex [split [dict get $g name] :] end]} }
}

test when-gates-sound {groups that hold their own states pass every when gate} -body {
    ::wt::case {170 200 210}
} -result {}

test when-gates-swapped {two states' when strings swapped: the two groups fail on cell_rise; just inside the bound (200 against 209.8, 4.9 %) passes; just past, the group holding 210.2 against its state's 200 (+5.1 %) fails and the one holding 200 against 210.2 (-4.85 % of 210.2) passes} -body {
    set swap {
        set w0 [dict get [lindex $gs 0] when]; set c0 [dict get [lindex $gs 0] sdf_cond]
        lset gs 0 [dict replace [lindex $gs 0] when [dict get [lindex $gs 2] when] sdf_cond [dict get [lindex $gs 2] sdf_cond]]
        lset gs 2 [dict replace [lindex $gs 2] when $w0 sdf_cond $c0]
    }
    list [llength [::wt::case {170 200 210} $swap]] [::wt::case {200 200 209.8} $swap] [llength [::wt::case {200 200 210.2} $swap]]
} -result {2 {} 1}

test when-gates-names-two {a when true in two states (a side input left out) fails; so does one naming a state that does not sensitise} -body {
    list [::wt::case {170 200 210} { lset gs 0 [dict replace [lindex $gs 0] when "A2&!B1" sdf_cond "A2 & !B1"] }] \
        [::wt::case {170 200 210} { lset gs 0 [dict replace [lindex $gs 0] when "A2&B1&B2" sdf_cond "A2 & B1 & B2"] }]
} -result {{{ names one sensitising state of {A2 B1 B2}}} {{ names one sensitising state of {A2 B1 B2}}}}

test when-gates-sdf-cond {an sdf_cond true in one state more than its when fails (just past: 1 state); the same minterm in another form passes} -body {
    list [::wt::case {170 200 210} { lset gs 0 [dict replace [lindex $gs 0] sdf_cond "A2 & !B1"] }] \
        [::wt::case {170 200 210} { lset gs 0 [dict replace [lindex $gs 0] sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"] }]
} -result {{{ states where sdf_cond "A2 & !B1" and when differ}} {}}

test when-gates-bounds {a group's table against its own state, each side and each kind just inside and just past: relative at 200 ps (5 %), absolute at 30 ps (the 2 ps floor)} -body {
    set out {}
    foreach {sim got} {200 209.8 200 210.2 200 190.2 200 189.8 30 31.9 30 32.1 30 28.1 30 27.9} {
        set x [expr {$got * 1e-12}]
        set change "lset gs 0 \[dict replace \[lindex \$gs 0\] cell_rise {{$x $x} {$x $x}}\]"
        lappend out [llength [::wt::case [list $sim 250 300] $change]]
    }
    set out
} -result {0 1 0 1 0 1 0 1}

cleanupTests
