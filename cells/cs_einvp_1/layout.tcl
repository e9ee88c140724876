# cs_einvp_1 layout -- Magic batch script (sky130A magicrc, -dnull -noconsole).
# Tri-state inverter (Z = !A while TE = 1) on 6 hd sites (2.76 x 2.72 um),
# devices from cells/cs_einvp_1/cell.tcl drawn as strips (cells/stack.tcl),
# left to right:
#   - tap column (substrate tap to VGND, well tap to VPWR), TE's pad between
#     the two taps (pin TE);
#   - enable inverter teb-TE-VGND / teb-TE-VPWR: its rail side shares one
#     diffusion with the stacks' rail side (as the kit's einvp_1), the
#     narrower inverter strip meeting the wider stack strip in a step;
#   - stacks, nfet VGND-TE-nn-A-Z and pfet VPWR-teb-np-A-Z. The A gates
#     share one column; the enable gates do not: TE (nfet) turns left under
#     the pfet into the inverter's gate, teb (pfet) sits 0.36 um further
#     right and comes down into a pad over nn, which is left uncontacted and
#     long (0.69 um) to make room for that pad;
#   - one row of gate pads at y 1.16 (0.19 um over ndiff, licon.14; 0.24
#     under pdiff, licon.9 + psdm): TE at the cell's left edge, teb right
#     of its gate, A right of its gate past Z's riser.
# Routing, all li1: teb from the inverter's drains (riser left of its gate)
# along the pad row to teb's pad; Z from the nfet's Z contact across the
# top of the nfet to a riser between teb's and A's pads, up into the pfet's
# Z contact.
# Shared nfet rail node: MNE sits 0.325 um from MNI, 0.075 (poly.4) from
# MNI's poly to the step plus 0.25 (poly.7) diffusion left of MNE above the
# inverter's height; the two strips' VGND contacts would then overlap, so
# only the stack's is kept. Contacts near a rail are shortened so their li1
# stays 0.17 off the rails' li1 (li.3).
source [file join [file dirname [file normalize [info script]]] .. magic_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. stack.tcl]
namespace eval ::chargesheet::layout {
    set cell [begin cs_einvp_1 6]
    set h [dict get $state height]

    # psub tap top 0.84: 0.235 um below TE's pad contact (licon.9).
    tap psub 0.23 0.32 0.84
    tap nsub 0.23 1.525 2.40

    # Enable inverter: gate 0.925 (diffusion 0.27 from the taps, difftap.3),
    # teb on the left. Its VGND contact is replaced by the stack's (below).
    set ni [stack {MNI} 0.925 0.235 bottom -left teb -span {teb {0.335 0.595}}]
    set pi [stack {MPI} 0.925 2.485 top -left teb -span {teb {1.905 2.385}}]
    setbox [lindex [dict get $ni contacts VGND] 0]
    erase ndiffc
    paint ndiff
    setbox [lindex [dict get $ni li VGND] 0]
    erase locali

    # Stacks: MNE 0.325 um right of MNI (header); MPE 0.21 (poly.2) right
    # of TE's rising column; A 0.21 right of teb's pad. nn's length follows.
    set n [stack {MNE MNA} 1.40 0.235 bottom -left VGND -gap {nn 0.69} \
        -span {VGND {0.295 0.595} Z {0.295 0.825}} -enclose {Z x}]
    set p [stack {MPE MPA} 1.76 2.485 top -left VPWR -gap {np 0.33} \
        -span {VPWR {1.635 2.425} Z {1.545 2.425}} -enclose {Z x}]
    # The step in the nfet diffusion: 0.075 um from MNI's poly (poly.4).
    lassign [dict get $ni poly MNI] - - gx1 -
    set ntop [lindex [dict get $ni diff] 3]
    setbox [list $gx1 $ntop [expr {$gx1 + 0.075}] [lindex [dict get $n diff] 3]]
    erase ndiff
    # The pfet diffusion joined from the inverter's to the stack's.
    rect pdiff [lindex [dict get $pi diff] 2] [lindex [dict get $pi diff] 1] \
        [lindex [dict get $p diff] 0] [lindex [dict get $p diff] 3]

    # Rails: sources down to VGND, up to VPWR.
    lassign [lindex [dict get $n li VGND] 0] x0 - x1 y1
    rect locali $x0 0 $x1 $y1
    foreach g [list $pi $p] {
        lassign [lindex [dict get $g li VPWR] 0] x0 y0 x1 -
        rect locali $x0 $y0 $x1 $h
    }

    # TE: inverter gate column nfet to pfet; pad at the left edge joined to
    # it along the pad row; a bar 0.075 over the nfet (poly.4) to MNE.
    lassign [dict get $ni poly MNI] gx0 - gx1 ny1
    rect poly $gx0 $ny1 $gx1 [lindex [dict get $pi poly MPI] 1]
    set tepad [gate_pad 0.25 1.16]
    rect poly 0.25 0.995 $gx1 1.325
    lassign [dict get $n poly MNE] ex0 - ex1 -
    rect poly $gx0 0.96 $ex1 1.11
    rect poly $ex0 [lindex [dict get $n diff] 3] $ex1 1.11

    # teb: MPE's column down into a pad right of it.
    lassign [dict get $p poly MPE] tx0 ty0 tx1 -
    set tebpad [gate_pad [expr {$tx0 + 0.135}] 1.16 y]
    rect poly $tx0 1.16 $tx1 $ty0

    # A: both gates into a pad right of Z's riser.
    set apad [gate_pad 2.50 1.16 y]
    gate_join [dict get $n gates MNA] [dict get $p gates MPA] $apad

    # teb li1: riser from the inverter's nfet drain to its pfet drain, then
    # along the pad row to teb's pad.
    lassign [lindex [dict get $ni li teb] 0] x0 - x1 y1
    rect locali $x0 $y1 $x1 [lindex [dict get $pi li teb] 0 1]
    rect locali $x0 1.075 [lindex [dict get $tebpad li] 2] 1.245

    # Z li1: riser 0.17 right of teb's pad and 0.17 left of A's; joined
    # across the nfet's top and under the pfet's Z contact.
    set zx0 [expr {[lindex [dict get $tebpad li] 2] + 0.17}]
    set zx1 [expr {$zx0 + 0.17}]
    lassign [lindex [dict get $n li Z] 0] nzx0 - - nzy1
    lassign [lindex [dict get $p li Z] 0] pzx0 pzy0 - -
    rect locali $zx0 [expr {$nzy1 - 0.17}] $nzx0 $nzy1
    rect locali $zx0 [expr {$nzy1 - 0.17}] $zx1 [expr {$pzy0 + 0.17}]
    rect locali $zx0 $pzy0 $pzx0 [expr {$pzy0 + 0.17}]

    nwell
    pin TE locali {*}[dict get $tepad li]
    pin A locali {*}[dict get $apad li]
    pin Z locali $zx0 1.075 $zx1 1.245
    pin VGND metal1 0 -0.24 [dict get $state width] 0.24
    pin VPWR metal1 0 2.48 [dict get $state width] 2.96
    finish
}
quit -noprompt
