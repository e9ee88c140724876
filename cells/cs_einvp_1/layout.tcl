# cs_einvp_1 layout -- Magic batch script (sky130A magicrc, -dnull -noconsole).
# Tri-state inverter (Z = !A while TE = 1) on 6 hd sites (2.76 x 2.72 um),
# devices from cells/cs_einvp_1/cell.tcl drawn as strips (cells/stack.tcl),
# left to right:
#   - tap column (substrate tap to VGND, well tap to VPWR), TE's pad between
#     the two taps (pin TE), joined in poly to the inverter's gate;
#   - enable inverter teb-TE-VGND / teb-TE-VPWR: its rail side shares one
#     diffusion with the stacks' rail side (as the kit's einvp_1), the
#     narrower inverter strip meeting the wider stack strip in a step;
#   - stacks, nfet VGND-A-nn-TE-Z and pfet VPWR-A-np-teb-Z. The A gates
#     share one column, its pad on it (pin A); the enable gates do not:
#     MNE (TE) sits 0.215 um right of A (nn at the poly minimum) under its
#     pad, MPE (teb) 0.48 um further right over its own (np long, 0.695);
#   - one row of gate pads at y 1.16 (0.19 um over ndiff, licon.14; 0.24
#     under pdiff, licon.9 + psdm): TE at the cell's left edge, then A, TE
#     (MNE), teb (MPE), each 0.21 (poly.2) from the poly before it.
# Routing: TE crosses A's column in met1, from the left pad to MNE's (over
# the teb riser); teb in li1, a riser from the inverter's nfet drain to its
# pfet drain, then along the bottom of the pfet strip (over A's and MNE's
# pads, under the shortened VPWR contact) into MPE's pad; Z in met1, one
# column over MPE's pad between li1 tabs off the nfet's and the pfet's Z
# contacts (an li1 riser would need 0.51 um between pads, or would pass
# right of MPE's pad closer than 0.085 to the cell edge).
# Width: the three pads past the inverter's gate put MPE at 2.17 um and
# the pfet's Z end at 2.585 (0.175 from the edge); 5 sites (2.30) cannot
# hold them.
# Shared rail nodes: A's gates sit 0.325 um from the inverter's, 0.075
# (poly.4) from its poly to the step plus 0.25 (poly.7) diffusion left of A
# beyond the inverter's width; the two strips' rail contacts would then
# overlap, so only the stack's are kept. Contacts near a rail are shortened
# so their li1 stays 0.17 off the rails' li1 (li.3); the pfet's keep 0.17
# over the teb track, the nfet's Z 0.17 under MNE's and MPE's pads.
source [file join [file dirname [file normalize [info script]]] .. magic_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. stack.tcl]
namespace eval ::chargesheet::layout {
    set cell [begin cs_einvp_1 6]
    set h [dict get $state height]

    # psub tap top 0.84: 0.235 um below TE's pad contact (licon.9).
    tap psub 0.23 0.32 0.84
    tap nsub 0.23 1.525 2.40

    # Enable inverter: gate 0.925 (diffusion 0.27 from the taps, difftap.3),
    # teb on the left. Its rail contacts are replaced by the stacks' (below).
    set ni [stack {MNI} 0.925 0.235 bottom -left teb -span {teb {0.335 0.595}}]
    set pi [stack {MPI} 0.925 2.485 top -left teb -span {teb {1.905 2.385}}]
    foreach {g net dc d} [list $ni VGND ndiffc ndiff $pi VPWR pdiffc pdiff] {
        setbox [lindex [dict get $g contacts $net] 0]
        erase $dc
        paint $d
        setbox [lindex [dict get $g li $net] 0]
        erase locali
    }

    # Stacks: A 0.325 um right of the inverter's gate (header); MNE at the
    # poly minimum past A, MPE 0.21 past MNE's pad. The pfet contacts start
    # 0.17 over the teb track (li1 1.495..1.665); the nfet's Z contact, li1
    # in x, stays 0.17 off the VGND rail and under the pad row's li1 (0.995).
    set n [stack {MNA MNE} 1.40 0.235 bottom -left VGND -gap {nn 0.215} \
        -span {VGND {0.295 0.595} Z {0.295 0.825}} -enclose {Z x}]
    set p [stack {MPA MPE} 1.40 2.485 top -left VPWR -gap {np 0.695} \
        -span {VPWR {1.915 2.425} Z {1.835 2.425}} -enclose {Z x}]
    # The steps in both diffusions: 0.075 um from the inverter's poly
    # (poly.4), beyond the inverter's width.
    lassign [dict get $ni poly MNI] - - gx1 -
    setbox [list $gx1 [lindex [dict get $ni diff] 3] [expr {$gx1 + 0.075}] [lindex [dict get $n diff] 3]]
    erase ndiff
    setbox [list $gx1 [lindex [dict get $p diff] 1] [expr {$gx1 + 0.075}] [lindex [dict get $pi diff] 1]]
    erase pdiff

    # Rails: sources down to VGND, up to VPWR.
    lassign [lindex [dict get $n li VGND] 0] x0 - x1 y1
    rect locali $x0 0 $x1 $y1
    lassign [lindex [dict get $p li VPWR] 0] x0 y0 x1 -
    rect locali $x0 $y0 $x1 $h

    # TE: inverter gate column nfet to pfet; pad at the left edge joined to
    # it along the pad row.
    lassign [dict get $ni poly MNI] gx0 - gx1 ny1
    rect poly $gx0 $ny1 $gx1 [lindex [dict get $pi poly MPI] 1]
    set tepad [gate_pad 0.25 1.16]
    rect poly 0.25 0.995 $gx1 1.325

    # A: both gates through a pad on their column, 0.21 from TE's poly.
    set apad [gate_pad [expr {$gx1 + 0.21 + 0.135}] 1.16 y]
    gate_join [dict get $n gates MNA] [dict get $p gates MPA] $apad

    # MNE (TE) up into a pad over its left edge, MPE (teb) down into a pad
    # over its left edge.
    lassign [dict get $n poly MNE] ex0 - ex1 -
    set mnepad [gate_pad [expr {$ex0 + 0.135}] 1.16 y]
    rect poly $ex0 [lindex [dict get $n diff] 3] $ex1 1.16
    lassign [dict get $p poly MPE] tx0 ty0 tx1 -
    set mpepad [gate_pad [expr {$tx0 + 0.135}] 1.16 y]
    rect poly $tx0 1.16 $tx1 $ty0

    # TE met1: the left pad to MNE's pad.
    set tex [expr {[lindex [dict get $mnepad cut] 0] + 0.085}]
    mcon 0.25 1.16
    mcon $tex 1.16
    rect metal1 0.105 1.045 [expr {$tex + 0.145}] 1.275

    # teb li1: riser from the inverter's nfet drain to its pfet drain; track
    # along the pfet's bottom edge to MPE's pad.
    lassign [lindex [dict get $ni li teb] 0] x0 - x1 y1
    rect locali $x0 $y1 $x1 [lindex [dict get $pi li teb] 0 1]
    lassign [dict get $mpepad li] bx0 - bx1 by1
    rect locali $x0 1.495 $bx1 1.665
    rect locali $bx0 $by1 $bx1 1.495

    # Z met1: one column right of TE's met1 (0.14), from an li1 tab off
    # the nfet's Z contact (0.17 under MPE's pad) to one off the pfet's
    # (0.17 over the teb track).
    set zx0 [expr {$tex + 0.145 + 0.14}]
    set zxc [expr {$zx0 + 0.115}]
    lassign [lindex [dict get $n li Z] 0] - - nzx1 nzy1
    lassign [lindex [dict get $p li Z] 0] pzx0 pzy0 - -
    rect locali $nzx1 [expr {$nzy1 - 0.17}] [expr {$zxc + 0.085}] $nzy1
    rect locali [expr {$zxc - 0.085}] $pzy0 $pzx0 [expr {$pzy0 + 0.17}]
    mcon $zxc [expr {$nzy1 - 0.085}]
    mcon $zxc [expr {$pzy0 + 0.085}]
    rect metal1 $zx0 [expr {$nzy1 - 0.23}] [expr {$zx0 + 0.23}] [expr {$pzy0 + 0.23}]

    nwell
    pin TE locali {*}[dict get $tepad li]
    pin A locali {*}[dict get $apad li]
    pin Z locali {*}[lindex [dict get $p li Z] 0]
    pin VGND metal1 0 -0.24 [dict get $state width] 0.24
    pin VPWR metal1 0 2.48 [dict get $state width] 2.96
    finish
}
quit -noprompt
