# cs_mux2_1 layout -- Magic batch script (sky130A magicrc, -dnull -noconsole).
# Transmission-gate MUX2 (X = S ? A1 : A0) on 11 hd sites (5.06 x 2.72 um),
# devices from cells/cs_mux2_1/cell.tcl drawn as strips (cells/stack.tcl),
# left to right:
#   - tap column (substrate tap to VGND, well tap to VPWR);
#   - select inverter VGND/VPWR-S-sb; S's pad left of its gate (pin S);
#   - transmission gates, nfet A0-sb-m-S-A1, pfet A0-S-m-sb-A1: A0, m and A1
#     each run straight up in li1 from nfet to pfet (pins A0, A1 on them);
#     the gates cross instead, in poly: S climbs from the nfet's right gate
#     to the pfet's left gate (a Z) and is bridged to the select inverter's
#     gate; the nfet's left gate (sb) turns left under A0 into a pad on the
#     sb riser, the pfet's right gate (sb) turns right under A1 into a pad
#     that met1 brings back to the sb riser over A0, m and A1;
#   - first buffer inverter VGND/VPWR-m-mb: m comes from the m riser in
#     met1 to the pad left of its gate;
#   - output inverter VGND/VPWR-mb-X: mb's pad left of its gate, joined in
#     li1 to the first inverter's drains; X's drains joined (pin X).
# The two inverters are separate strips: their widths differ (one strip,
# one W) and the output inverter's pfet would be too close (licon.9) to a
# pad of m between the two gates if they shared VGND.
# Poly in the gap between the strips (nfet top 0.655, pfet bottom 1.845),
# bottom to top: sb's lower jog 0.73..0.88 (0.075 over the nfet, poly.4)
# and its pad, S's Z 1.09..1.24 and bridge 1.305..1.455, sb's upper jog
# 1.45..1.60, each 0.21 (poly.2) from the poly below it. Gate pads sit
# 0.19 over ndiff (licon.14) and 0.235 under pdiff (licon.9 + psdm.5a).
# Contacts not on a rail are shortened so their li1 stays 0.17 off the
# rails' li1 (li.3). The 11th site is spare: 10 would need 0.2 um less.
source [file join [file dirname [file normalize [info script]]] .. magic_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. stack.tcl]
namespace eval ::chargesheet::layout {
    set cell [begin cs_mux2_1 11]
    set h [dict get $state height]
    set nspan {0.335 0.595}
    set pspan {1.905 2.385}

    tap psub 0.23 0.32 0.845
    tap nsub 0.23 1.525 2.40

    # Strips. The transmission gates start 0.335 um after the select
    # inverter (0.27 difftap.3, widened so that sb's lower pad fits between
    # the S gate, poly.2, and A0's riser, li.3). The first inverter's
    # gate is 0.21 from sb's upper pad; the output inverter's diffusion
    # 0.27 from the first's. The first inverter's VPWR contact is shortened
    # 0.04 to keep its li1 0.17 from sb's upper pad.
    set ns [stack {MNS} 0.925 0.235 bottom -left VGND -span [list sb $nspan]]
    set ps [stack {MPS} 0.925 2.485 top -left VPWR -span [list sb $pspan]]
    set nt [stack {MN0 MN1} 1.94 0.235 bottom -left A0 \
        -span [list A0 $nspan m $nspan A1 $nspan]]
    set pt [stack {MP0 MP1} 1.94 2.485 top -left A0 \
        -span [list A0 $pspan m $pspan A1 $pspan]]
    set nm [stack {MNM} 3.38 0.235 bottom -left VGND -span [list mb $nspan]]
    set pm [stack {MPM} 3.38 2.485 top -left VPWR \
        -span [list mb $pspan VPWR {1.945 2.425}]]
    set nx [stack {MNX} 4.33 0.235 bottom -left VGND -span {X {0.335 0.825}}]
    set px [stack {MPX} 4.33 2.485 top -left VPWR -span {X {1.545 2.385}}]

    # Rails: sources down to VGND, up to VPWR.
    foreach g [list $ns $nm $nx] {
        lassign [lindex [dict get $g li VGND] 0] x0 - x1 y1
        rect locali $x0 0 $x1 $y1
    }
    foreach g [list $ps $pm $px] {
        lassign [lindex [dict get $g li VPWR] 0] x0 y0 x1 -
        rect locali $x0 $y0 $x1 $h
    }

    # Risers: each net's nfet contact li1 up to its pfet contact li1.
    foreach {n p net} [list $ns $ps sb $nt $pt A0 $nt $pt m $nt $pt A1 \
            $nm $pm mb $nx $px X] {
        lassign [lindex [dict get $n li $net] 0] x0 - x1 y1
        rect locali $x0 $y1 $x1 [lindex [dict get $p li $net] 0 1]
    }

    # Gate columns nfet to pfet (select inverter and both buffers).
    foreach {n p dev} [list $ns $ps S $nm $pm M $nx $px X] {
        lassign [dict get $n poly MN$dev] x0 - x1 y0
        rect poly $x0 $y0 $x1 [lindex [dict get $p poly MP$dev] 1]
    }

    # S: pad left of the select inverter's gate, bridge over the gap to the
    # pfet's left TG gate, Z from the nfet's right TG gate up to it.
    set spad [gate_pad 0.705 1.16]
    rect poly 0.705 0.995 1.0 1.325
    lassign [dict get $nt poly MN0] l0 - l1 -
    lassign [dict get $nt poly MN1] r0 - r1 -
    rect poly 0.85 1.305 $l1 1.455
    rect poly $l0 1.09 $l1 [lindex [dict get $pt poly MP0] 1]
    rect poly $l0 1.09 $r1 1.24
    rect poly $r0 [lindex [dict get $nt poly MN1] 3] $r1 1.24

    # sb, lower: the nfet's left TG gate turns left into a pad on the sb
    # riser (li1 over the pad's full height: no notch); upper: the pfet's
    # right TG gate turns right into a pad, li1 0.17 right of A1's riser.
    set sbl [gate_pad 1.36 0.93 y]
    rect poly 1.36 0.73 $l1 0.88
    rect locali [lindex [dict get $ns li sb] 0 0] 0.765 1.445 1.095
    set sbu [gate_pad 2.925 1.525 y]
    rect poly $r0 1.45 $r1 [lindex [dict get $pt poly MP1] 1]
    rect poly $r0 1.45 2.925 1.60
    # sb's met1: upper pad to the sb riser, over A0, m and A1.
    set xsb [expr {([lindex [dict get $ns li sb] 0 0] + [lindex [dict get $ns li sb] 0 2]) / 2.0}]
    mcon $xsb 1.525
    mcon 2.925 1.525
    rect metal1 [expr {$xsb - 0.145}] 1.41 3.07 1.64

    # m: met1 from the m riser to the pad left of the first inverter's gate.
    set xm [expr {([lindex [dict get $nt li m] 0 0] + [lindex [dict get $nt li m] 0 2]) / 2.0}]
    set mpad [gate_pad 3.16 0.93]
    rect poly 3.16 0.765 [lindex [dict get $nm poly MNM] 2] 1.095
    mcon $xm 0.93
    mcon 3.16 0.93
    rect metal1 [expr {$xm - 0.145}] 0.815 3.305 1.045

    # mb: pad left of the output inverter's gate, li1 to the mb riser.
    set mbpad [gate_pad 4.11 1.16]
    rect poly 4.11 0.995 [lindex [dict get $nx poly MNX] 2] 1.325
    rect locali [lindex [dict get $nm li mb] 0 0] 1.075 3.945 1.245

    nwell
    pin S locali {*}[dict get $spad li]
    foreach {pin g} [list A0 $nt A1 $nt X $nx] {
        lassign [lindex [dict get $g li $pin] 0] x0 - x1 -
        pin $pin locali $x0 1.075 $x1 1.245
    }
    pin VGND metal1 0 -0.24 [dict get $state width] 0.24
    pin VPWR metal1 0 2.48 [dict get $state width] 2.96
    finish
}
quit -noprompt
