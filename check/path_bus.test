# Bus logic of the whole-path check (check/path_netlist.tcl): resolution of
# a net with several three-state drivers, the side states an input times on
# a bus, and the handovers a path's gate note names (check/path.tcl
# path_handover; the class is path, as for any other path). Logic only: no simulation, no OpenSTA.
# Also the whole-path check's judging (check/path.tcl side_extremes,
# path_judge, path_summary) on figures written for these tests.
# The design is tests/cases/path_bus2.v (two cs_einvp_1 on y, enables s and
# ~s); the cells' netlists are their schematics (cells::reference_netlist).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::check
package require chargesheet::cells

set build [::chargesheet::common::build tests check path_bus]
file delete -force $build
file mkdir $build
set nets [dict create]
foreach c {cs_inv_1 cs_einvp_1} {
    dict set nets $c [::chargesheet::common::write_file [file join $build $c.spice] \
        [::chargesheet::cells::reference_netlist [::chargesheet::cells::describe $c]]]
}
set d [::chargesheet::check::design_of [::chargesheet::common::root tests cases path_bus2.v] bus2 $nets]

test bus-resolve {a net's value from its drivers: the one enabled, z with none, x where two disagree or one is unknown} -body {
    lmap v {{0 z} {z 1} {z z} {0 1} {1 1} {x z} {z x 1}} { ::chargesheet::check::resolve $v }
} -result {0 1 z x 1 x x}

test bus-logic {the bus takes the enabled driver's value (Z = !A), in both states of s} -body {
    lmap st {{a 0 b 1 s 1} {a 0 b 1 s 0} {a 1 b 0 s 1} {a 1 b 0 s 0}} {
        dict get [::chargesheet::check::logic_values $d $st] y
    }
} -result {1 0 0 1}

test bus-handovers {an edge of s hands y over (u1 on and u2 off, or back), in both orders; an edge of a does not} -body {
    set v0 [::chargesheet::check::logic_values $d {a 0 b 1 s 0}]
    set v1 [::chargesheet::check::logic_values $d {a 0 b 1 s 1}]
    set w1 [::chargesheet::check::logic_values $d {a 1 b 1 s 1}]
    list [::chargesheet::check::handovers $d $v0 $v1] [::chargesheet::check::handovers $d $v1 $v0] \
        [::chargesheet::check::handovers $d $v1 $w1] [::chargesheet::check::handovers $d $v0 $v0]
} -result {y y {} {}}

# Each term of the verdict apart: a driver turning on with none turning off
# (the bus was floating), and one turning off with none turning on (two
# were on), are no handover; both together are. The states are set on the
# nets directly (s and sn both 0, or both 1).
test bus-handovers-terms {a handover needs a driver turning off and another turning on: either alone is none} -body {
    set off {a 0 b 1 s 0 sn 0 y z}
    set u1 {a 0 b 1 s 1 sn 0 y 1}
    set both {a 0 b 1 s 1 sn 1 y x}
    set u2 {a 0 b 1 s 0 sn 1 y 0}
    list [::chargesheet::check::handovers $d $off $u1] [::chargesheet::check::handovers $d $both $u1] \
        [::chargesheet::check::handovers $d $u2 $u1] [::chargesheet::check::handovers $d $u1 $off]
} -result {{} {} y {}}

test bus-sensitising {s times y through the handover where a != b (y after s rises: !a); a where u1 is on (b, outside a's cone, held at 0); the states carry the handed-over nets} -body {
    set out {}
    foreach in {s a} {
        foreach sens [::chargesheet::check::sensitising $d $in] {
            lappend out $in [dict get $sens side] [dict get $sens outputs] [dict get $sens handovers]
        }
    }
    set out
} -result {s {a 0 b 1} {y 1} y s {a 1 b 0} {y 0} y a {b 0 s 1} {y 0} {}}

test bus-path-handover {a path through the driver of a handed-over net names that net; one through no such driver, or with no handover, does not} -body {
    list [::chargesheet::check::path_handover $d {u0 u2} {y}] [::chargesheet::check::path_handover $d {u1} {y}] \
        [::chargesheet::check::path_handover $d {u0} {y}] [::chargesheet::check::path_handover $d {u1} {}]
} -result {y y {} {}}

test bus-design-garbled {a netlist whose bus driver has no SPICE netlist is refused, naming the cell} -body {
    catch {::chargesheet::check::design_of [::chargesheet::common::root tests cases path_bus2.v] bus2 \
        [dict remove $nets cs_einvp_1]} msg
    string match "*no SPICE netlist given for cell cs_einvp_1*" $msg
} -result 1

# ---- judging whole paths (path_judge, path_summary): figures written for
# these tests, no simulation and no OpenSTA. An OpenSTA answer without
# points and instances needs no design (path_handover, stage_delays).

proc jstate {side sim} {
    dict create side $side handovers {} sim $sim sim_slew 30e-12 deck "deck $side" arrivals {}
}
proc janswer {delay} { dict create delay $delay slew 30e-12 through {} points {} }
set jsdcv {transition {a 50e-12 b 50e-12} load {}}
# judge keys sims ratios -- path_judge on one state per key (sims: KEY ->
# s), OpenSTA's max and min at ratio x the state (ratios: KEY -> {MAX MIN}).
proc judge {keys sims ratios} {
    set st [dict create]
    set res [dict create]
    foreach k $keys {
        dict set st $k [list [jstate {} [dict get $sims $k]]]
        lassign [dict get $ratios $k] rmax rmin
        dict set res [concat $k max] [janswer [expr {$rmax * [dict get $sims $k]}]]
        dict set res [concat $k min] [janswer [expr {$rmin * [dict get $sims $k]}]]
    }
    ::chargesheet::check::path_judge t {} $::jsdcv $keys $st $res
}

test path-judge-side-extremes {max analysis is judged on the slowest side state, min on the fastest, with the slowest first and then last among three unequal states: fails when the slowest and fastest change places} -body {
    set k {a rise y fall}
    set states [list [jstate {b 0 c 0} 200e-12] [jstate {b 1 c 0} 150e-12] [jstate {b 1 c 1} 120e-12]]
    lmap order [list $states [lreverse $states]] {
        set r [::chargesheet::check::path_judge t {} $jsdcv [list $k] [dict create $k $order] \
            [dict create [concat $k max] [janswer 205e-12] [concat $k min] [janswer 118e-12]]]
        lmap p [dict get $r paths] { list [dict get $p analysis] [dict get $p side] [format %.4g [dict get $p sim]] [dict get $p pass] }
    }
} -result [lrepeat 2 {{max {b 0 c 0} 2e-10 1} {min {b 1 c 1} 1.2e-10 1}}]

# Four paths of unequal delays; one of them (first or last, max or min)
# just past 10 % on one side, every other figure just within 10 %.
set jkeys {{a rise y1 rise} {a fall y1 fall} {b rise y2 fall} {b fall y2 rise}}
set jsims [dict create {a rise y1 rise} 100e-12 {a fall y1 fall} 110e-12 {b rise y2 fall} 120e-12 {b fall y2 rise} 130e-12]
foreach {label an which rout rin} {
        max-plus-last max end 1.102 1.098 max-minus-first max 0 0.898 0.902
        min-plus-first min 0 1.102 1.098 min-minus-last min end 0.898 0.902} {
    test path-judge-one-fails-$label "four whole paths, one ($an, [expr {$which eq "end" ? "the last" : "the first"}]) at $rout x ngspice, the rest at $rin x: that one fails, every other passes (fails when a path or an analysis is not judged)" -body {
        set bad [lindex $jkeys $which]
        set ratios [dict create]
        foreach k $jkeys {
            dict set ratios $k [list $rin $rin]
            if {$k eq $bad} { dict set ratios $k [expr {$an eq "max" ? [list $rout $rin] : [list $rin $rout]}] }
        }
        set r [judge $jkeys $jsims $ratios]
        list [llength [dict get $r gates]] \
            [lmap g [dict get $r gates] { expr {[dict get $g pass] ? [continue] : [dict get $g name]} }] \
            [lmap p [dict get $r paths] { expr {[dict get $p pass] ? [continue] : [format %.3f [expr {[dict get $p sta] / [dict get $p sim]}]]} }]
    } -result [list 8 [list "path t [lindex $jkeys $which 0] [lindex $jkeys $which 1] -> [lindex $jkeys $which 2] [lindex $jkeys $which 3] ($an)"] $rout]
}

# jpath from err -- a max path of path_check's result with error err.
proc jpath {from err} {
    dict create from $from from_edge rise to y to_edge fall analysis max sta 100e-12 sim 100e-12 \
        err $err stages 1 err_per_stage $err err_s_per_stage 0.0 stage_delays {}
}

test path-summary-worst-both-orders {the summary's worst path is the largest |err| with its sign and name, whether it comes first or last among unequal errors: fails when the least is taken or the sign is dropped} -body {
    set paths [list [jpath c -0.08] [jpath a 0.02] [jpath b 0.05]]
    lmap order [list $paths [lreverse $paths]] {
        set s [::chargesheet::check::path_summary $order max]
        list [dict get $s worst_err] [dict get $s worst] [dict get $s paths]
    }
} -result [lrepeat 2 {-0.08 {c rise -> y fall} 3}]

cleanupTests
