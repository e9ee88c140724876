package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The SDF sum Icarus is held to (consume/icarus_sum.tcl), in isolation: no
# simulation, synthetic events on the netlist and SDF written for
# consume/icarus.test (tests/cases/icarus_reconv.*), and a model's assign
# expression evaluated as Icarus would.

package require chargesheet::consume

set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
set build [::chargesheet::common::build tests consume icarus_sum]
file delete -force $build
file mkdir $build
set cases [::chargesheet::common::root tests cases]

# gate name func ins: a made-up cell of the sample's values with another
# function and inputs (writer test input, not a characterisation).
proc gate {name func ins} {
    set s $::sample
    set pins [dict create]
    set arcs {}
    foreach i $ins {
        dict set pins $i [dict get $s pins A]
        lappend arcs [dict replace [lindex [dict get $s arcs] 0] from $i]
    }
    dict set pins Y [dict replace [dict get $s pins Y] function $func]
    dict set pins VPWR [dict get $s pins VPWR]
    dict set pins VGND [dict get $s pins VGND]
    return [dict replace $s name $name pins $pins arcs $arcs port_order [concat $ins Y VPWR VGND]]
}

set rmodels [::chargesheet::common::write_file [file join $build reconv_models.v] \
    [::chargesheet::write::verilog [list $sample [gate tnand2 "!(A&B)" {A B}]]]]

test icarus-sum-1 {the rule in isolation: a NAND's output edge follows the edge that made its function change} -body {
    # Synthetic events (fs), no simulation: a -> A directly and through an
    # inverter chain to B (as in icarus_reconv), one toggle of a at 1000.
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file \
        [file join $cases icarus_reconv.v]]] icarus_reconv]
    set mods [::chargesheet::consume::read_netlist [::chargesheet::common::read_file $rmodels]]
    set sd [::chargesheet::consume::read_sdf [::chargesheet::common::read_file [file join $cases icarus_reconv.sdf]]]
    set ev [dict create a {{0 0} {1000 1}} n1 {{0 1} {121000 0}} n2 {{0 0} {231000 1}} y {{0 1} {328000 0}}]
    set ctx [dict create what test n $n mods $mods drv [::chargesheet::consume::drivers $n $mods] \
        iop [::chargesheet::consume::sdf_delays $sd] ev $ev in a t0 1000 t1 10001000]
    set r [::chargesheet::consume::net_arrival $ctx y 328000 0]
    list [dict get $r sum] [dict get $r via]
} -result {327000 {inst0/A inst1/A inst2/B}}

test icarus-sum-2 {an output edge with no input change behind it is an error naming the cell} -body {
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file \
        [file join $cases icarus_reconv.v]]] icarus_reconv]
    set mods [::chargesheet::consume::read_netlist [::chargesheet::common::read_file $rmodels]]
    set sd [::chargesheet::consume::read_sdf [::chargesheet::common::read_file [file join $cases icarus_reconv.sdf]]]
    # n2 does not move: y cannot fall.
    set ev [dict create a {{0 0} {1000 1}} n1 {{0 1} {121000 0}} n2 {{0 0}} y {{0 1} {328000 0}}]
    set ctx [dict create what test n $n mods $mods drv [::chargesheet::consume::drivers $n $mods] \
        iop [::chargesheet::consume::sdf_delays $sd] ev $ev in a t0 1000 t1 10001000]
    ::chargesheet::consume::net_arrival $ctx y 328000 0
} -returnCodes error -match glob -result {test: inst2/Y went to 0 at * ns with no input change that makes its function 0}

test icarus-sum-value-1 {a model's assign expression evaluated as Icarus would} -body {
    lmap v {{A1 1 A2 1 B1 0 B2 0} {A1 0 A2 1 B1 0 B2 1} {A1 0 A2 0 B1 1 B2 1}} {
        ::chargesheet::consume::verilog_value "~ ( A1 & A2 | B1 & B2 )" $v
    }
} -result {0 1 0}

test icarus-sum-model-1 {a three-state model (bufif1) read and evaluated as Icarus would: z while TE is 0 whatever A is, !A while TE is 1, x where a floating input is driven through} -body {
    set m [::chargesheet::consume::read_models {
module cs_einvp_1 (A, TE, Z); input A; input TE; output Z;
    wire Z_d, Z_on; assign Z_d = ~ A; assign Z_on = ~(~ TE); bufif1 (Z, Z_d, Z_on);
    specify (TE => Z) = (1, 2, 3, 4, 5, 6); endspecify
endmodule}]
    list [dict get $m cs_einvp_1 tristate] [lmap v {{A 0 TE 0} {A 1 TE 0} {A z TE 0} {A 0 TE 1} {A 1 TE 1} {A z TE 1} {A 0 TE z}} {
        ::chargesheet::consume::model_value $m cs_einvp_1 Z $v
    }]
} -result {{Z {prim bufif1 data Z_d en Z_on}} {z z z 1 0 x x}}

test icarus-sum-six-1 {an edge's SDF value: six values by position, an x edge the min or max of two of them; an IOPATH with two values refuses a z edge (naming it), an INTERCONNECT expands them as SDF does} -body {
    set six [lmap v {1 2 3 4 5 6} { list {} ${v}e-12 {} }]
    set two [lmap v {1 2} { list {} ${v}e-12 {} }]
    list [lmap tr {01 10 0z z1 1z z0 0x x1 1x x0 xz zx} { ::chargesheet::consume::transition_value t $six $tr 1 }] \
        [lmap tr {01 10 0z z1 1z z0} { ::chargesheet::consume::transition_value t $two $tr }] \
        [catch {::chargesheet::consume::transition_value "IOPATH u1 TE Z" $two 1z 1} e] $e
} -result {{1000 2000 3000 4000 5000 6000 1000 4000 2000 6000 5000 4000} {1000 2000 1000 1000 2000 2000} 1 {IOPATH u1 TE Z: 2 value(s) for a 1z edge; a three-state path needs six (01 10 0z z1 1z z0)}}

cleanupTests
