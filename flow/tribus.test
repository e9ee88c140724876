package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The bus design (flow/designs/tribus.v): chosen for cs_inv_1, cs_aoi22_1
# and cs_einvp_1, mapped by Yosys onto the three cells (its four drivers onto
# the three-state inverter, none with an inverter of its own), exactly one
# driver on in every input state, and OpenSTA linking the mapped netlist
# clean (Yosys and OpenSTA only, no ngspice). The library: the committed tt
# samples of cs_inv_1 and cs_aoi22_1, and a cs_einvp_1 stand-in WRITTEN FOR THIS TEST
# (not a model): cs_inv_1's pin and A->Y tables for A->Z, TE->Z enable and
# disable, the layout's area (6 sites, 2.76 x 2.72 um).

package require chargesheet::flow

set kit [::chargesheet::kit::load -corner tt]
set lc [dict get $kit header default_operating_conditions]
set build [::chargesheet::common::build tests flow tribus]
file delete -force $build
file mkdir $build

set inv [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
    [::chargesheet::common::root samples cs_inv_1__$lc.lib]]]
set aoi [::chargesheet::write::read_liberty [::chargesheet::common::read_file \
    [::chargesheet::common::root samples cs_aoi22_1__$lc.lib]]]
set c [lindex [dict get $inv cells] 0]
set arc [lindex [dict get $c arcs] 0]
set pa [dict get $c pins A]
set einv [dict create name cs_einvp_1 area 7.5072 port_order {A TE Z VPWR VGND} \
    pins [dict create A $pa TE $pa \
        Z [dict replace [dict get $c pins Y] three_state !TE] \
        VPWR [dict get $c pins VPWR] VGND [dict get $c pins VGND]] \
    arcs [list [dict replace $arc to Z] \
        [dict replace $arc from TE to Z timing_type three_state_enable timing_sense positive_unate] \
        [dict replace [dict remove $arc {*}[lsearch -all -inline [dict keys $arc] receiver_*]] \
            from TE to Z timing_type three_state_disable timing_sense negative_unate \
            rise_transition 0.0 fall_transition 0.0]]]
set lib [::chargesheet::common::write_file [file join $build tribus.lib] [::chargesheet::write::liberty \
    [dict create name tribus_test kit $kit char_config [dict get $inv char_config] \
        driver_waveforms [dict get $inv driver_waveforms] \
        cells [list $c [lindex [dict get $aoi cells] 0] $einv]]]]
set written [::chargesheet::write::read_liberty [::chargesheet::common::read_file $lib]]

set design [::chargesheet::flow::design_for {cs_einvp_1 cs_aoi22_1 cs_inv_1}]
set map [::chargesheet::consume::yosys_map [dict get $design verilog] tribus $lib \
    -build [file join $build yosys]]
set netlist [dict get [::chargesheet::consume::read_netlist \
    [::chargesheet::common::read_file [dict get $map netlist]]] tribus]

# evaluate ins -- the mapped netlist's nets in one input state (dict input
# -> 0|1), each cell by its Liberty function; a three-state output drives
# while its three_state is false. Result: dict net -> value, and on
# ON,net the number of three-state drivers on.
proc evaluate {ins} {
    global netlist written
    set funcs [dict create]
    foreach cell [dict get $written cells] {
        dict for {p pa} [dict get $cell pins] {
            if {[dict exists $pa function]} { dict set funcs [dict get $cell name] [dict filter $pa key function three_state] }
        }
    }
    set v [dict merge $ins {1'h1 1 1'h0 0}]
    set todo [dict get $netlist instances]
    # Cells in any order: a cell waits until its inputs are known.
    while {[dict size $todo]} {
        set before [dict size $todo]
        dict for {i d} $todo {
            set f [dict get $funcs [dict get $d type]]
            set st [dict create]
            set out ""
            dict for {p net} [dict get $d pins] {
                if {$p in {Y Z}} { set out $net; continue }
                if {![dict exists $v $net]} { set st ""; break }
                dict set st $p [dict get $v $net]
            }
            if {$st eq ""} continue
            dict unset todo $i
            if {[dict exists $f three_state]} {
                dict incr v ON,$out 0
                if {[::chargesheet::cells::evaluate [dict get $f three_state] $st]} continue
                dict incr v ON,$out
            }
            dict set v $out [::chargesheet::cells::evaluate [dict get $f function] $st]
        }
        if {[dict size $todo] == $before} { return -code error "evaluate: cells waiting on a loop: [dict keys $todo]" }
    }
    return $v
}

test tribus-design {cs_inv_1, cs_aoi22_1 and cs_einvp_1, in any order, get tribus, which must map four cs_einvp_1} -body {
    list [dict get $design top] [dict get $design generated] [dict get $design instances] \
        [file tail [dict get $design sdc]]
} -result {tribus 0 {cs_einvp_1 4} tribus.sdc}

test tribus-map-1 {Yosys maps tribus onto the three cells: four cs_einvp_1 on one bus y, none unmapped, the guard's chains kept (eight cs_aoi22_1, seven cs_inv_1), and the main job's instance gate passes} -body {
    ::chargesheet::check::gates -clear
    ::chargesheet::flow::instances_gates tribus [dict get $design instances] [dict get $map cells]
    set g [lindex [::chargesheet::check::gates] 0]
    list [dict get $map unmapped] [lsort -stride 2 [dict get $map cells]] [dict get $map buses] \
        [dict get $map tristate cell] [dict get $g pass]
} -result {0 {cs_aoi22_1 8 cs_einvp_1 4 cs_inv_1 7} {y 4} cs_einvp_1 1}

test tribus-map-2 {e ? ~x : 1'bz costs no inverter: every cs_einvp_1 has its data input on A and drives y; the inverters are the literal chains' (from s0, s1 and their cs_aoi22_1 stages u, v: the guard, not folded away) and yn} -body {
    set drivers {}
    set invs {}
    dict for {i d} [dict get $netlist instances] {
        set p [dict get $d pins]
        switch -- [dict get $d type] {
            cs_einvp_1 { lappend drivers [list [dict get $p A] [dict get $p Z]] }
            cs_inv_1 { lappend invs [dict get $p A] }
        }
    }
    list [lsort $drivers] [lsort $invs]
} -result {{{a y} {b y} {c y} {d y}} {s0 s1 u0 u1 v0 v1 y}}

test tribus-onehot {in each of the 64 input states exactly one driver is on, y is its data inverted, yn is y inverted} -body {
    set bad {}
    foreach st [::chargesheet::cells::states {a b c d s1 s0}] {
        set v [evaluate $st]
        set want [expr {![dict get $st [lindex {a b c d} [expr {2 * [dict get $st s1] + [dict get $st s0]}]]]}]
        if {[dict get $v ON,y] != 1 || [dict get $v y] != $want || [dict get $v yn] == $want} { lappend bad $st }
    }
    list [llength [::chargesheet::cells::states {a b c d s1 s0}]] $bad
} -result {64 {}}

test tribus-sta {OpenSTA reads the library and the mapped tribus with its SDC and links it with no warning or error; a select's path reaches y through a TE pin (the enable arc)} -body {
    set r [::chargesheet::consume::sta_read $lib -verilog [dict get $map netlist] -top tribus \
        -sdc [dict get $design sdc] -build [file join $build sta]]
    set s [::chargesheet::common::read_file [file join $build sta sta_script.tcl]]
    append s "report_checks -from \[get_ports s0\] -to \[get_ports y\] -fields input_pins\n"
    set p [::chargesheet::consume::sta_run tribus-sta $s -build [file join $build sta_path]]
    list [lmap k {warnings errors rc} { dict get $r $k }] [dict get $p warnings] \
        [regexp {/TE \(cs_einvp_1\)} [dict get $p log]]
} -result {{0 0 0} 0 1}

cleanupTests
