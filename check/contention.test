package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The contention check (check/contention.tcl): no two three-state drivers
# of a net enabled at once, at rest (static: every input state, the Liberty's
# functions) or while an input moves (Icarus with the SDF). No ngspice. The
# library: the committed tt samples (samples/chargesheet_sky130a__tt_025C_1v80,
# its Liberty and Verilog models); the planted designs are in
# tests/cases/contention (each file says what it plants), their SDF made
# here by OpenSTA (consume::sdf) under flow/designs/tribus.sdc. The cases
# whose figures are stated (tribus_overlap) carry their own SDF, made once
# from the same library, so that the figures do not move when the samples
# are published again.

package require chargesheet::check
package require chargesheet::consume
package require chargesheet::kit

set kit [::chargesheet::kit::load -corner tt]
set lc [dict get $kit header default_operating_conditions]
set lib [::chargesheet::common::root samples chargesheet_sky130a__${lc}.lib]
set models [::chargesheet::common::root samples chargesheet_sky130a__${lc}.v]
set sdc [::chargesheet::common::root flow designs tribus.sdc]
set cases [::chargesheet::common::root tests cases contention]
set build [::chargesheet::common::build tests check contention]
file delete -force $build
file mkdir $build

# sdf_of top -- the SDF of tests/cases/contention/<top>.v from OpenSTA.
proc sdf_of {top} {
    global kit lib sdc cases build
    set r [::chargesheet::consume::sdf $kit [file join $cases $top.v] $top $lib $sdc -build [file join $build sdf_$top]]
    ::chargesheet::common::write_file [file join $build $top.sdf] [dict get $r text]
}
# check_case top ?sdf? -- both checks on a planted case.
proc check_case {top {sdf ""}} {
    global lib models cases build
    if {$sdf eq ""} { set sdf [sdf_of $top] }
    ::chargesheet::check::contention $lib [file join $cases $top.v] $models $sdf $top -build [file join $build $top]
}
# nets_of findings -- the nets the findings name, each once.
proc nets_of {findings} { lsort -unique [lmap f $findings { dict get $f net }] }

# ---- the parts

test contention-walk {the walk makes every single-input change from every state once and comes back to state 0 (1, 2 and 3 inputs)} -body {
    lmap n {1 2 3} {
        set w [::chargesheet::check::change_walk $n]
        set v 0
        set seen [dict create]
        foreach i $w {
            dict incr seen [list $v $i]
            set v [expr {$v ^ (1 << $i)}]
        }
        list [llength $w] [dict size $seen] [lsort -unique [dict values $seen]] $v
    }
} -result {{2 2 1 0} {8 8 1 0} {24 24 1 0}}

test contention-overlaps-order {an interval is found whichever driver turns on first, ends when one turns off, and names both; one driver alone is none} -body {
    set a {{0 0} {100 1} {300 0}}
    set b {{0 0} {200 1} {400 0}}
    list [::chargesheet::check::overlaps [dict create u1 $a u2 $b] 0 1000] \
        [::chargesheet::check::overlaps [dict create u1 $b u2 $a] 0 1000] \
        [::chargesheet::check::overlaps [dict create u1 $a u2 {{0 0}}] 0 1000]
} -result {{{200 300 {u1 u2}}} {{200 300 {u1 u2}}} {}}

test contention-overlaps-edges {an overlap open at the start or still open at the end is cut there, not dropped} -body {
    ::chargesheet::check::overlaps [dict create u1 {{0 1} {500 0} {800 1}} u2 {{0 1}}] 100 1000
} -result {{100 500 {u1 u2}} {800 1000 {u1 u2}}}

test contention-unknown {a function of an unknown pin is known only when every completion agrees: an unknown enable counts as on} -body {
    list [::chargesheet::check::eval_unknown {!TE} {TE x}] [::chargesheet::check::eval_unknown {A&B} {A 0 B x}] \
        [::chargesheet::check::eval_unknown {A&B} {A 1 B z}] [::chargesheet::check::eval_unknown {A|B} {A 1 B x}]
} -result {x 0 x 1}

# ---- today's tribus decode (tests/cases/contention/tribus_overlap.v)

set ov [::chargesheet::check::contention $lib [file join $cases tribus_overlap_mapped.v] $models \
    [file join $cases tribus_overlap__${lc}.sdf] tribus_overlap -build [file join $build tribus_overlap]]

test contention-overlap-mapped {Yosys maps tribus_overlap.v onto the samples into the committed netlist the stated figures come from} -body {
    set map [::chargesheet::consume::yosys_map [file join $cases tribus_overlap.v] tribus_overlap $lib \
        -build [file join $build yosys_overlap]]
    set got [::chargesheet::consume::read_netlist [::chargesheet::common::read_file [dict get $map netlist]]]
    set want [::chargesheet::consume::read_netlist [::chargesheet::common::read_file [file join $cases tribus_overlap_mapped.v]]]
    expr {$got eq $want}
} -result 1

test contention-overlap-static {today's decode at rest: in each of the 64 states exactly one driver of y on, none floating: the static check passes} -body {
    set st [dict get $ov static]
    list [dict get $st states] [dict get $st buses] [dict get $st enabled] [dict get $st floating] [llength [dict get $st findings]]
} -result {64 {y {inst10/Z inst7/Z inst8/Z inst9/Z}} {y {min 1 max 1}} {} 0}

# Measured (Icarus 13 with the SDF above): each select's fall hands y over
# with the new driver's enable on before the old one's is off, 125.0 to
# 140.7 ps after s1 falls and 154.8 to 165.6 ps after s0 falls, in every
# state of the other inputs (16 each way: 64 findings); a select's rise is
# clean (the old enable off first).
test contention-overlap-dynamic {today's decode fails the dynamic check: y, 125.0 to 140.7 ps after s1 falls and 154.8 to 165.6 ps after s0 falls, 64 intervals, none on a rise} -body {
    set dy [dict get $ov dynamic]
    set kinds [dict create]
    foreach f [dict get $dy findings] {
        dict incr kinds [list [dict get $f net] [dict get $f input] [dict get $f edge] \
            [format %.1f [dict get $f start_ps]] [format %.1f [dict get $f end_ps]] [llength [dict get $f drivers]]]
    }
    list [dict get $dy changes] [llength [dict get $dy findings]] [lsort [dict keys $kinds]] [lsort -unique [dict values $kinds]]
} -result {384 64 {{y s0 fall 154.8 165.6 2} {y s1 fall 125.0 140.7 2}} 32}

test contention-overlap-gates {today's decode: the static gate passes (0), the dynamic gate fails (64), its note naming design, net, drivers and interval} -body {
    ::chargesheet::check::gates -clear
    set g [::chargesheet::check::contention_gates $ov]
    list [lmap x $g { list [dict get $x got] [dict get $x pass] }] \
        [string match "*tribus_overlap net y: inst* and inst* enabled from * to * ps after s* fall (from *" [dict get [lindex $g 1] note]]
} -result {{{0 1} {64 0}} 1}

# ---- each gate just past its limit on each side, and a planted single net

test contention-static-0 {static gate at its limit: one_dynamic's drivers are exclusive at rest (0 states): passes} -body {
    set r [check_case one_dynamic]
    set g [lindex [::chargesheet::check::contention_gates $r] 0]
    list [dict get $r static states] [dict get $g got] [dict get $g pass]
} -result {2 0 1}

test contention-static-1 {static gate just past: one_static enables both drivers in state ea = eb = 1 (1 state): fails, naming net, drivers and state} -body {
    set r [check_case one_static]
    set g [lindex [::chargesheet::check::contention_gates $r] 0]
    list [dict get $g got] [dict get $g pass] [lmap f [dict get $r static findings] {
        list [dict get $f net] [dict get $f drivers] [dict get $f state]
    }]
} -result {1 0 {{y {u1/Z u2/Z} {ea 1 eb 1}}}}

test contention-dynamic-0 {dynamic gate at its limit: the clean bus (p NOR q against p AND q) has no interval in 64 changes: passes} -body {
    set r [check_case clean]
    set g [lindex [::chargesheet::check::contention_gates $r] 1]
    list [dict get $r dynamic changes] [dict get $g got] [dict get $g pass] [llength [dict get $r static findings]]
} -result {64 0 1 0}

test contention-dynamic-1 {dynamic gate just past: one_dynamic overlaps once, on s rising (u1 on at once, u2 off one inverter later): fails, naming the interval} -body {
    set r [check_case one_dynamic]
    set g [lindex [::chargesheet::check::contention_gates $r] 1]
    list [dict get $g got] [dict get $g pass] [lmap f [dict get $r dynamic findings] {
        list [dict get $f net] [dict get $f drivers] [dict get $f input] [dict get $f edge] \
            [expr {[dict get $f start_ps] == 0 && [dict get $f end_ps] > 0 && [dict get $f end_ps] < 200}]
    }]
} -result {1 0 {{y {u1/Z u2/Z} s rise 1}}}

test contention-planted-dynamic {two buses, one overlapping in motion (y1: s against its complement) and one clean (y2): only y1 is named, on s rising only; at rest both clean} -body {
    set r [check_case twobus_dynamic]
    set dy [dict get $r dynamic findings]
    list [lsort [dict keys [dict get $r static buses]]] [llength [dict get $r static findings]] [nets_of $dy] \
        [lsort -unique [lmap f $dy { list [dict get $f input] [dict get $f edge] }]] [llength $dy]
} -result {{y1 y2} 0 y1 {{s rise}} 16}

test contention-planted-static {two buses, one overlapping at rest (y1: enables of their own) and one clean (y2): only y1 is named, in the 16 states with ea = eb = 1} -body {
    set r [check_case twobus_static]
    set st [dict get $r static findings]
    list [nets_of $st] [llength $st] [lsort -unique [lmap f $st { list [dict get $f state ea] [dict get $f state eb] }]] \
        [dict get $r static enabled] [nets_of [dict get $r dynamic findings]]
} -result {y1 16 {{1 1}} {y1 {min 0 max 2} y2 {min 0 max 1}} y1}

# ---- garbled or missing inputs: an error naming the design, never a pass

test contention-garbled-netlist {a netlist cut short is refused, naming the design} -body {
    ::chargesheet::check::contention $lib [file join $cases garbled.v] $models [file join $cases tribus_overlap__${lc}.sdf] garbled \
        -build [file join $build garbled]
} -returnCodes error -match glob -result {contention garbled (static): netlist garbled.v does not read: *}

test contention-missing-sdf {a missing SDF is refused, naming the design and file} -body {
    ::chargesheet::check::contention $lib [file join $cases one_dynamic.v] $models [file join $build none.sdf] one_dynamic \
        -build [file join $build nosdf]
} -returnCodes error -match glob -result {contention one_dynamic (Icarus with the SDF): SDF file */none.sdf is missing or empty}

test contention-garbled-sdf {an SDF cut short is refused, naming the design} -body {
    set t [::chargesheet::common::read_file [sdf_of one_dynamic]]
    set f [::chargesheet::common::write_file [file join $build cut.sdf] [string range $t 0 [expr {[string length $t] / 2}]]]
    ::chargesheet::check::contention $lib [file join $cases one_dynamic.v] $models $f one_dynamic -build [file join $build cutsdf]
} -returnCodes error -match glob -result {contention one_dynamic (Icarus with the SDF): SDF cut.sdf does not read: *}

test contention-missing-liberty {a missing Liberty is refused} -body {
    ::chargesheet::check::contention [file join $build none.lib] [file join $cases one_dynamic.v] $models \
        [file join $cases tribus_overlap__${lc}.sdf] one_dynamic -build [file join $build nolib]
} -returnCodes error -match glob -result {contention: Liberty */none.lib not found}

test contention-too-many-inputs {a design with more inputs than the check enumerates is refused, naming it and the count} -body {
    ::chargesheet::check::contention_static $lib [file join $cases one_static.v] one_static -max_inputs 1
} -returnCodes error -result {contention one_static (static): 2 inputs, more than the 1 whose states the check enumerates}

test contention-lone-driver {a three-state output that shares no net (a generated chain's cs_einvp_1) needs no enumeration, whatever the inputs: two passing gates, 0 states, 0 changes} -body {
    set f [::chargesheet::common::write_file [file join $build lone.v] \
        "module lone (input a, input e, output y);\n    cs_einvp_1 u1 (.A(a), .TE(e), .Z(y));\nendmodule\n"]
    set st [::chargesheet::check::contention_static $lib $f lone -max_inputs 1]
    set r [::chargesheet::check::contention $lib $f $models "" lone -build [file join $build lone]]
    list [dict get $st states] [dict get $st three_state] [dict get $r dynamic changes] \
        [lmap g [::chargesheet::check::contention_gates $r] { list [dict get $g got] [dict get $g pass] }]
} -result {0 1 0 {{0 1} {0 1}}}

test contention-yosys-buses {the nets with several drivers must be those Yosys reported: another set is an error naming both} -body {
    ::chargesheet::check::contention $lib [file join $cases one_dynamic.v] $models [sdf_of one_dynamic] one_dynamic \
        -buses {z 2} -build [file join $build buses]
} -returnCodes error -result {contention one_dynamic: the netlist's nets with several drivers {y} are not those Yosys reported {z}}

test contention-no-three-state {a design with no three-state output is not enumerated and records no gate} -body {
    set f [::chargesheet::common::write_file [file join $build inv.v] \
        "module inv (input a, output y);\n    cs_inv_1 u1 (.A(a), .Y(y));\nendmodule\n"]
    set r [::chargesheet::check::contention $lib $f $models "" inv -build [file join $build inv]]
    list [dict get $r three_state] [dict get $r static states] [::chargesheet::check::contention_gates $r]
} -result {0 0 {}}

# ---- the timed tribus (flow/designs/tribus.v): the guard

set map [::chargesheet::consume::yosys_map [::chargesheet::common::root flow designs tribus.v] tribus $lib \
    -build [file join $build yosys_tribus]]
set tsdf [::chargesheet::common::write_file [file join $build tribus.sdf] [dict get [::chargesheet::consume::sdf $kit \
    [dict get $map netlist] tribus $lib $sdc -build [file join $build sdf_tribus]] text]]
set tr [::chargesheet::check::contention $lib [dict get $map netlist] $models $tsdf tribus \
    -buses [dict get $map buses] -build [file join $build tribus]]

test contention-tribus-rest {tribus at rest: in each of the 64 states exactly one driver of y on (never two, never none)} -body {
    set st [dict get $tr static]
    list [dict get $st states] [dict get $st enabled] [dict get $st floating] [llength [dict get $st findings]]
} -result {64 {y {min 1 max 1}} {} 0}

test contention-tribus-motion {tribus in motion (Icarus with its SDF on the samples): no interval with two drivers of y enabled in 384 changes; both gates pass} -body {
    set g [::chargesheet::check::contention_gates $tr]
    list [dict get $tr dynamic changes] [llength [dict get $tr dynamic findings]] [lmap x $g { dict get $x pass }]
} -result {384 0 {1 1}}

cleanupTests
