# Bus logic of the whole-path check (check/path_netlist.tcl): resolution of
# a net with several three-state drivers, the side states an input times on
# a bus, and the handovers that put a path into class path_bus_handover
# (check/path.tcl path_handover). Logic only: no simulation, no OpenSTA.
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

test bus-path-handover {a path through the driver of a handed-over net is judged in class path_bus_handover; one through no such driver, or with no handover, is not} -body {
    list [::chargesheet::check::path_handover $d {u0 u2} {y}] [::chargesheet::check::path_handover $d {u1} {y}] \
        [::chargesheet::check::path_handover $d {u0} {y}] [::chargesheet::check::path_handover $d {u1} {}]
} -result {y y {} {}}

test bus-design-garbled {a netlist whose bus driver has no SPICE netlist is refused, naming the cell} -body {
    catch {::chargesheet::check::design_of [::chargesheet::common::root tests cases path_bus2.v] bus2 \
        [dict remove $nets cs_einvp_1]} msg
    string match "*no SPICE netlist given for cell cs_einvp_1*" $msg
} -result 1

cleanupTests
