# cs_aoi22_1 layout -- Magic batch script (sky130A magicrc, -dnull -noconsole).
# AND-OR-invert 2-2 on 6 hd sites (2.76 x 2.72 um), devices from
# cells/cs_aoi22_1/cell.tcl drawn as two strips (cells/stack.tcl):
#   - tap column on the left (substrate tap to VGND, well tap to VPWR);
#   - nfet strip Y-A1-na-A2-VGND-B2-nb-B1-Y, no contacts on na and nb;
#   - pfet strip np-A1-VPWR-A2-np-B2-Y-B1-np (the one order of the four
#     pfets that matches the nfet gates);
#   - one row of gate contacts between the strips: A1 left of its gate, A2
#     and B2 on theirs, B1 right of its gate. Two inner pads need 1.32 um
#     between the outer gates (pads 0.27, poly 0.21 around each): the rail
#     gaps give it, nfet VGND widened to 0.45 um, pfet VPWR to 0.31 um, so
#     na and nb stay at the poly minimum and Y's diffusion is not enlarged;
#   - Y in li1: the two nfet Y contacts joined across the top of the nfet
#     strip (over na, nb and the shortened VGND contact), a riser over the
#     B1 gate to the pfet's Y contact; np joined along the bottom of the
#     pfet strip (under VPWR) and along its top (over Y).
source [file join [file dirname [file normalize [info script]]] .. magic_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. stack.tcl]
namespace eval ::chargesheet::layout {
    set cell [begin cs_aoi22_1 6]
    set h [dict get $state height]

    # psub tap top 0.84: 0.235 um below A1's gate contact row (licon.9).
    tap psub 0.23 0.32 0.84
    tap nsub 0.23 1.525 2.40

    # li1 extending in x keeps Y's contacts 0.17 um off the VGND rail and
    # the VGND contact's top low enough for the Y link above it.
    set n [stack {MNA1 MNA2 MNB2 MNB1} 0.925 0.235 bottom -gap {VGND 0.45} \
        -span {Y {0.295 0.825} VGND {0.295 0.465}} -enclose {Y x VGND x}]
    # Y's contact (li1 in x) stays 0.17 um below the np link over it; node 4
    # (np, right end) starts 0.17 um above the Y riser's top (li1 at 1.795).
    set p [stack {MPA1 MPA2 MPB2 MPB1} 0.925 2.485 top -gap {VPWR 0.31} \
        -span {np {1.575 2.385} Y {1.545 2.125} VPWR {1.915 2.425} 4 {1.875 2.385}} \
        -enclose {Y x}]

    # Gate contacts at y 1.16 (0.19 um above the nfet, 0.24 below the pfet).
    # B2 and B1 enclose in y: B2 sits 0.23 um from A2's li1, B1 next to the
    # Y riser.
    set pads [dict create A1 [gate_pad 0.845 1.16] A2 [gate_pad 1.345 1.16] \
        B2 [gate_pad 1.825 1.16 y] B1 [gate_pad 2.505 1.16 y]]
    foreach pin {A1 A2 B2 B1} {
        gate_join [dict get $n gates MN$pin] [dict get $p gates MP$pin] [dict get $pads $pin]
    }

    # Rails: the VGND contact down, the VPWR contact up.
    lassign [lindex [dict get $n li VGND] 0] x0 - x1 y1
    rect locali [expr {$x0 + 0.08}] 0 [expr {$x1 - 0.08}] $y1
    lassign [lindex [dict get $p li VPWR] 0] x0 y0 x1 -
    rect locali $x0 $y0 $x1 $h

    # Y: both nfet contacts joined above the VGND contact (top level with
    # their li1: no notch beside the riser), riser between B2's and B1's
    # pads up into the pfet Y contact's li1, brought down to 1.495 (0.17 um
    # over B2's pad). The inner corners of that step are 0.174 um apart
    # (li.1 0.17), and the riser ends low enough for two licons on node 4.
    set ny [dict get $n li Y]
    rect locali [lindex $ny 0 0] 0.655 [lindex $ny end 2] 0.825
    rect locali 2.08 0.655 2.25 1.625
    lassign [lindex [dict get $p li Y] 0] x0 y0 x1 -
    rect locali $x0 1.495 $x1 $y0

    # np: left end to middle under VPWR, middle to right end over Y.
    set np [dict get $p li np]
    rect locali [lindex $np 0 0] 1.495 [lindex $np 1 2] 1.665
    rect locali [lindex $np 1 0] 2.295 [lindex $np 2 2] 2.465

    nwell
    foreach pin {A1 A2 B1 B2} {
        pin $pin locali {*}[dict get $pads $pin li]
    }
    pin Y locali 2.08 0.995 2.25 1.325
    pin VGND metal1 0 -0.24 [dict get $state width] 0.24
    pin VPWR metal1 0 2.48 [dict get $state width] 2.96
    finish
}
quit -noprompt
