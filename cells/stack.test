package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Diffusion strips (cells/stack.tcl): the order, nets and contacts of a
# strip derived from a description, its geometry against the rules, errors
# naming the cell and the devices, all in plain Tcl (the painting proc is
# not called); then cs_nand3_1 and cs_aoi22_1, drawn with strips, signed
# off (cached).

package require chargesheet::cells
source [file join [file dirname [info script]] stack.tcl]

namespace eval ::stack_test {
    variable nand3 [::chargesheet::cells::describe cs_nand3_1]
    variable aoi22 [::chargesheet::cells::describe cs_aoi22_1]
}

# nodes plan -- a plan's nodes as {net contact} pairs, left to right.
proc ::stack_test::nodes {plan} {
    lmap n [dict get $plan nodes] { list [dict get $n net] [dict get $n contact] }
}

# toy devices -- a description named cs_toy with pins A B Y VGND and the
# given devices (not validated: the strip code reads only what it needs).
proc ::stack_test::toy {devices} {
    dict create name cs_toy devices $devices pins {
        A {direction input} B {direction input} Y {direction output function "!(A&B)"}
        VGND {direction inout pg_type primary_ground}
    }
}

# nfet from d g s -- a device dict of a toy strip (0.65/0.15 nfet).
proc ::stack_test::nfet {d g s} {
    dict create model sky130_fd_pr__nfet_01v8 d $d g $g s $s b VGND w 0.65 l 0.15
}

namespace eval ::stack_test {

# --- topology ---------------------------------------------------------------

test stack-1.1 {nand3 nfet strip: VGND-C-n2-B-n1-A-Y, no contact on n2 and n1} -body {
    nodes [::chargesheet::layout::strip_plan $nand3 {MNC MNB MNA}]
} -result {{VGND 1} {n2 0} {n1 0} {Y 1}}

test stack-1.2 {nand3 pfets in parallel: every node contacted; -left picks the end} -body {
    list [nodes [::chargesheet::layout::strip_plan $nand3 {MPC MPB MPA}]] \
        [nodes [::chargesheet::layout::strip_plan $nand3 {MPC MPB MPA} -left Y]]
} -result {{{VPWR 1} {Y 1} {VPWR 1} {Y 1}} {{Y 1} {VPWR 1} {Y 1} {VPWR 1}}}

test stack-1.3 {aoi22: nfet Y-A1-na-A2-VGND-B2-nb-B1-Y; the one pfet chain, np contacted where it recurs} -body {
    list [nodes [::chargesheet::layout::strip_plan $aoi22 {MNA1 MNA2 MNB2 MNB1}]] \
        [nodes [::chargesheet::layout::strip_plan $aoi22 {MPA1 MPA2 MPB2 MPB1}]]
} -result {{{Y 1} {na 0} {VGND 1} {nb 0} {Y 1}} {{np 1} {VPWR 1} {np 1} {Y 1} {np 1}}}

test stack-1.4 {a series node is contacted when it is a pin or has a third terminal} -body {
    set two [toy [dict create M1 [nfet Y A x] M2 [nfet x B VGND]]]
    set pin [toy [dict create M1 [nfet Y A B] M2 [nfet B A VGND]]]
    set third [toy [dict create M1 [nfet Y A x] M2 [nfet x B VGND] M3 [nfet Y x VGND]]]
    lmap cell [list $two $pin $third] {
        nodes [::chargesheet::layout::strip_plan $cell {M1 M2}]
    }
} -result {{{Y 1} {x 0} {VGND 1}} {{Y 1} {B 1} {VGND 1}} {{Y 1} {x 1} {VGND 1}}}

test stack-1.5 {the plan carries model, W and each gate's L from the description} -body {
    set p [::chargesheet::layout::strip_plan $aoi22 {MPA1 MPA2}]
    list [dict get $p cell] [dict get $p model] [dict get $p w] [dict get $p l] [dict get $p devices]
} -result {cs_aoi22_1 sky130_fd_pr__pfet_01v8 1.0 {0.15 0.15} {MPA1 MPA2}}

# --- errors ---------------------------------------------------------------

test stack-2.1 {neighbours sharing no net: the error names the cell and both devices} -body {
    ::chargesheet::layout::strip_plan $aoi22 {MNA1 MNB2}
} -returnCodes error -result {cell cs_aoi22_1: stack: devices MNA1 (na/Y) and MNB2 (VGND/nb) share no net}

test stack-2.2 {an unknown or repeated device is an error naming the cell and the device} -body {
    list [catch {::chargesheet::layout::strip_plan $nand3 {MNC MNX}} e1] $e1 \
        [catch {::chargesheet::layout::strip_plan $nand3 {MNC MNB MNC}} e2] $e2
} -result {1 {cell cs_nand3_1: stack: no device MNX in the description} 1 {cell cs_nand3_1: stack: device MNC listed twice}}

test stack-2.3 {one strip, one model and one W} -body {
    set wide $nand3
    dict set wide devices MNB w 0.84
    list [catch {::chargesheet::layout::strip_plan $nand3 {MNA MPA}} e1] $e1 \
        [catch {::chargesheet::layout::strip_plan $wide {MNC MNB MNA}} e2] $e2
} -result {1 {cell cs_nand3_1: stack: device MPA is sky130_fd_pr__pfet_01v8, MNA is sky130_fd_pr__nfet_01v8: one strip, one model} 1 {cell cs_nand3_1: stack: device MNB has w 0.84, MNC has 0.65: one strip, one W}}

test stack-2.4 {pairs that share a net but no orientation chains them; an impossible -left} -body {
    # M2 shares only x with each neighbour, and x faces one side only.
    set cell [toy [dict create M1 [nfet x A Y] M2 [nfet x B w] M3 [nfet x A VGND]]]
    list [catch {::chargesheet::layout::strip_plan $cell {M1 M2 M3}} e1] $e1 \
        [catch {::chargesheet::layout::strip_plan $nand3 {MNC MNB MNA} -left Y} e2] $e2
} -result {1 {cell cs_toy: stack: no orientation of M1 M2 M3 joins every neighbour on one net} 1 {cell cs_nand3_1: stack: no orientation of MNC MNB MNA joins every neighbour on one net with Y on the left}}

# --- geometry ---------------------------------------------------------------

test stack-3.1 {nand3 nfet geometry: ends 0.265, uncontacted gaps 0.21, contacts at licon.11 from the gates} -body {
    set g [::chargesheet::layout::strip_place \
        [::chargesheet::layout::strip_plan $nand3 {MNC MNB MNA}] 0.925 0.235 bottom]
    list [dict get $g diff] [dict values [dict get $g gates]] \
        [dict get $g contacts] [dict keys [dict get $g li]] \
        [dict get $g poly MNB]
} -result {{0.585 0.235 1.985 0.885} {{0.85 0.235 1.0 0.885} {1.21 0.235 1.36 0.885} {1.57 0.235 1.72 0.885}} {VGND {{0.625 0.295 0.795 0.825}} Y {{1.775 0.295 1.945 0.825}}} {VGND Y} {1.21 0.105 1.36 1.015}}

test stack-3.2 {contacted gaps 0.28 with the contact centred; a top-aligned strip hangs from y} -body {
    set g [::chargesheet::layout::strip_place \
        [::chargesheet::layout::strip_plan $nand3 {MPC MPB MPA} -left Y] 0.925 2.485 top]
    list [dict get $g diff] [lmap n [dict get $g nodes] { dict get $n x }] \
        [lindex [dict get $g contacts VPWR] 0]
} -result {{0.585 1.485 2.125 2.485} {{0.585 0.85} {1.0 1.28} {1.43 1.71} {1.86 2.125}} {1.055 1.545 1.225 2.425}}

test stack-3.3 {-gap widens a gap (by net or node index); below the rule it is an error naming the node} -body {
    set plan [::chargesheet::layout::strip_plan $nand3 {MNC MNB MNA}]
    set a [::chargesheet::layout::strip_place $plan 0.925 0.235 bottom -gap {n1 0.33}]
    set b [::chargesheet::layout::strip_place $plan 0.925 0.235 bottom -gap {2 0.33}]
    list [dict get $a gates MNA] [expr {$a eq $b}] \
        [catch {::chargesheet::layout::strip_place $plan 0.925 0.235 bottom -gap {n2 0.2}} e] $e
} -result {{1.69 0.235 1.84 0.885} 1 1 {cell cs_nand3_1: stack: gap 0.2 um at node 1 (n2) is below the minimum 0.21 um}}

test stack-3.4 {-span sets a contact's height (inside the diffusion, 0.17 or more); -enclose x puts li1 beside it} -body {
    set plan [::chargesheet::layout::strip_plan $nand3 {MNC MNB MNA}]
    set g [::chargesheet::layout::strip_place $plan 0.925 0.235 bottom \
        -span {VGND {0.295 0.485}} -enclose {Y x}]
    list [dict get $g li VGND] [dict get $g li Y] \
        [catch {::chargesheet::layout::strip_place $plan 0.925 0.235 bottom -span {Y {0.2 0.8}}} e] $e
} -result {{{0.625 0.215 0.795 0.565}} {{1.695 0.295 2.025 0.825}} 1 {cell cs_nand3_1: stack: contact span 0.2 0.8 at node 3 (Y) must lie within 0.295..0.825 and be 0.17 um or more}}

# --- sign-off ---------------------------------------------------------------

test stack-4.1 {cs_nand3_1 and cs_aoi22_1 sign off: 5 and 6 sites, DRC 0/0, LVS unique match without property errors, devices as described} -body {
    lmap name {cs_nand3_1 cs_aoi22_1} {
        set r [::chargesheet::cells::signoff_cached $name \
            -build [::chargesheet::common::build cells $name]]
        set sites [expr {round([dict get $r layout width] / 0.46)}]
        # Extracted devices: model, W and L as described (order free).
        set got {}
        foreach line [split [::chargesheet::common::read_file [dict get $r pex]] \n] {
            if {[regexp {^X\S*(?:\s+\S+){4}\s+(\S+).*\sw=(\S+)\s+l=(\S+)} $line -> m w l]} {
                lappend got [list $m [expr {double($w)}] [expr {double($l)}]]
            }
        }
        set want [lmap d [dict values [dict get [::chargesheet::cells::describe $name] devices]] {
            list [dict get $d model] [expr {double([dict get $d w])}] [expr {double([dict get $d l])}]
        }]
        list $name $sites [dict get $r layout height] \
            [dict get $r drc magic] [dict get $r drc klayout] \
            [dict get $r lvs match] [dict get $r lvs property_errors] [dict get $r lvs pass] \
            [expr {[lsort $got] eq [lsort $want]}]
    }
} -result {{cs_nand3_1 5 2.72 0 0 1 0 1 1} {cs_aoi22_1 6 2.72 0 0 1 0 1 1}}

# Netgen reports "Netlists match uniquely." here, then fails on the pins.
test stack-4.2 {LVS sees the order of a stack: nand3 against a reference with A and B swapped fails} -setup {
    set dir [::chargesheet::common::build tmp stack_test-[pid]]
    file delete -force $dir
    ::chargesheet::cells::layout cs_nand3_1 -build $dir
} -body {
    set swapped $nand3
    dict set swapped devices MNA g B
    dict set swapped devices MNB g A
    set ref [::chargesheet::common::write_file [file join $dir swapped.spice] \
        [::chargesheet::cells::reference_netlist $swapped]]
    set r [::chargesheet::cells::lvs cs_nand3_1 -build $dir -reference $ref]
    list [dict get $r match] [dict get $r pass]
} -cleanup {
    file delete -force $dir
} -result {0 0}

}

cleanupTests
