# cs_nand3_1 layout -- Magic batch script (sky130A magicrc, -dnull -noconsole).
# 3-input NAND on 5 hd sites (2.30 x 2.72 um), devices from
# cells/cs_nand3_1/cell.tcl drawn as two strips (cells/stack.tcl):
#   - tap column on the left (substrate tap to VGND, well tap to VPWR);
#   - nfet strip VGND-C-n2-B-n1-A-Y, no contacts on n2 and n1; n2 at the
#     poly minimum, n1 widened to 0.33 um so that B's gate contact fits
#     between the C and A gates (0.27 um pad, 0.21 um poly each side);
#   - pfet strip Y-C-VPWR-B-Y-A-VPWR, contacted gaps at the licon minimum;
#   - one row of gate contacts between the strips: C left of its gate
#     (over the tap side), B and A right of theirs;
#   - Y in li1: across the top of the nfet strip (over n2, n1), up between
#     C's and B's gate contacts, along the bottom of the pfet strip under
#     the shortened VPWR contacts.
source [file join [file dirname [file normalize [info script]]] .. magic_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. stack.tcl]
namespace eval ::chargesheet::layout {
    set cell [begin cs_nand3_1 5]
    set h [dict get $state height]

    # Top 0.84: 0.235 um below the C gate contact (licon.9, psub counts as p).
    tap psub 0.23 0.32 0.84
    tap nsub 0.23 1.525 2.40

    # Strips share the first gate's x, so C runs straight from nfet to pfet.
    # Y's li1 extends in x: it then stays 0.17 um off the VGND rail and its
    # contact is long enough for two licons.
    set n [stack {MNC MNB MNA} 0.925 0.235 bottom -gap {n1 0.33} \
        -span {VGND {0.295 0.485} Y {0.295 0.825}} -enclose {Y x}]
    set p [stack {MPC MPB MPA} 0.925 2.485 top -left Y \
        -span {Y {1.545 2.385} VPWR {1.835 2.425}}]

    # Gate contacts (licon row at y 1.16: 0.19 um above the nfet, 0.24 below
    # the pfet) and the poly from each nfet gate through its pad to its pfet.
    set pads [dict create C [gate_pad 0.415 1.16] B [gate_pad 1.345 1.16] \
        A [gate_pad 1.845 1.16]]
    foreach {pin ndev pdev} {C MNC MPC B MNB MPB A MNA MPA} {
        gate_join [dict get $n gates $ndev] [dict get $p gates $pdev] [dict get $pads $pin]
    }

    # Rails: VGND contact down, VPWR contacts up.
    foreach box [dict get $n li VGND] {
        lassign $box x0 - x1 y1
        rect locali $x0 0 $x1 $y1
    }
    foreach box [dict get $p li VPWR] {
        lassign $box x0 y0 x1 -
        rect locali $x0 $y0 $x1 $h
    }

    # Y: nfet contact -> across the nfet strip -> riser -> pfet contacts.
    set ny [lindex [dict get $n li Y] 0]
    set py [dict get $p li Y]
    set riser {0.75 0.735 0.92 1.585}
    rect locali [lindex $riser 0] 0.735 [lindex $ny 2] 0.905
    rect locali {*}$riser
    rect locali [lindex $py 0 0] 1.415 [lindex $py end 2] 1.585

    nwell
    foreach pin {A B C} {
        pin $pin locali {*}[dict get $pads $pin li]
    }
    pin Y locali 0.75 1.075 0.92 1.245
    pin VGND metal1 0 -0.24 [dict get $state width] 0.24
    pin VPWR metal1 0 2.48 [dict get $state width] 2.96
    finish
}
quit -noprompt
