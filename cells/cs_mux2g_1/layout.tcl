# cs_mux2g_1 layout -- Magic batch script (sky130A magicrc, -dnull -noconsole).
# MUX2 with every input pin on gates (X = S ? A1 : A0) on 13 hd sites
# (5.98 x 2.72 um), devices from cells/cs_mux2g_1/cell.tcl drawn as strips
# (cells/stack.tcl), left to right:
#   - tap column (substrate tap to VGND, well tap to VPWR), A0's pad between
#     the two taps (pin A0), joined in poly to its gate (as cs_einvp_1's TE);
#   - A0 inverter and select inverter on one diffusion each, nfet
#     a0b-A0-VGND-S-sb and pfet a0b-A0-VPWR-S-sb: the shared rail node is
#     widened to 0.49 um so that S's pad fits left of its gate, 0.21 from
#     A0's poly (pin S); S's poly ends at that gate (S drives MNS/MPS only);
#   - transmission gates as in cs_mux2_1 (the same geometry, 0.64 um to the
#     right), nfet a0b-sb-m-sbb-a1b, pfet a0b-sbb-m-sb-a1b: a0b, m and a1b
#     run straight up in li1; sbb climbs from the nfet's right gate to the
#     pfet's left gate (the Z that carried S in the 12-site drawing) and
#     turns right under a1b into a pad on the sbb riser; the nfet's left
#     gate (sb) turns left under a0b into a pad on the sb riser, the pfet's
#     right gate (sb) turns right under a1b and sbb into MNB's gate, whose
#     pad met1 brings back to the sb riser;
#   - second select inverter and A1 inverter on one diffusion each, nfet
#     sbb-sb-VGND-A1-a1b and pfet sbb-sb-VPWR-A1-a1b: the shared rail node,
#     0.40 um, holds MNB's pad (y 1.47, right of its gate) and A1's (y 0.93,
#     left of its gate, pin A1), each overlapping its own gate and 0.215
#     from the other (poly.2), their li1 0.17 from the sbb and a1b risers;
#   - output inverter VGND-m-X: m's pad left of its gate; X's drains joined
#     (pin X).
# The second select inverter sits right of the transmission gates because
# MNB can share a rail node only with another 0.42 um nfet, and the A0 and
# select inverters already share theirs; a strip of its own would cost
# about 0.95 um. So sbb reaches the Z from the right, not over the first
# drawing's S bridge from the left.
# met1 besides sb's (y 1.355..1.585, sb riser to MNB's pad): a0b and a1b
# on one track at y 1.805..2.035 (0.22 over sb's), a0b from the A0
# inverter's drain riser to the strip's a0b riser, a1b from the strip's a1b
# riser to the A1 inverter's; m at y 0.38..0.61 (0.14 over the VGND rail)
# from the m riser to the output inverter's pad, rising there to its mcon.
# m's track stays low so that A1's pad keeps room for an mcon of its own.
# Width: 13 sites. The second select inverter lengthens the A1 inverter's
# strip by a gate and a rail node (its right end 0.515 um further right
# than in the 12-site drawing, which had 0.075 to spare); the output
# inverter's diffusion ends at 5.825 um, 0.155 from the edge. 12 sites
# (5.52) would need it 0.44 um further left (0.135 from the edge, half of
# difftap.3): narrowing the first strip's rail node as the second's saves
# about 0.09.
# Contacts not on a rail are shortened so their li1 stays 0.17 off the
# rails' li1 (li.3); gate pads sit 0.19 over ndiff (licon.14) and 0.235
# under pdiff (licon.9 + psdm.5a).
source [file join [file dirname [file normalize [info script]]] .. magic_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. stack.tcl]
namespace eval ::chargesheet::layout {
    set cell [begin cs_mux2g_1 13]
    set h [dict get $state height]
    set nspan {0.335 0.595}
    set pspan {1.905 2.385}

    # psub tap top 0.84: 0.235 um below A0's pad contact (licon.9).
    tap psub 0.23 0.32 0.84
    tap nsub 0.23 1.525 2.40

    # Strips. A0's diffusion starts 0.27 from the taps (difftap.3); the TG
    # strip sits where cs_mux2_1 puts it, 0.64 um further right (the A0 gate
    # and S's pad). The second strip's diffusion starts 0.295 past it (sbb's
    # pad 0.21 from MNB's gate); its shared rail node is 0.40 long, the two
    # pads beside the gates 0.215 from the other gate, and its VGND contact
    # is shortened to keep its li1 0.18 under A1's pad. The output
    # inverter's diffusion is 0.27 from the second strip's (difftap.3).
    set ni [stack {MNA0 MNS} 0.925 0.235 bottom -left a0b -gap {VGND 0.49} \
        -span [list a0b $nspan sb $nspan]]
    set pi [stack {MPA0 MPS} 0.925 2.485 top -left a0b -gap {VPWR 0.49} \
        -span [list a0b $pspan sb $pspan]]
    set nt [stack {MN0 MN1} 2.58 0.235 bottom -left a0b \
        -span [list a0b $nspan m $nspan a1b $nspan]]
    set pt [stack {MP0 MP1} 2.58 2.485 top -left a0b \
        -span [list a0b $pspan m $pspan a1b $pspan]]
    set na [stack {MNB MNA1} 3.985 0.235 bottom -left sbb -gap {VGND 0.40} \
        -span [list sbb $nspan a1b $nspan VGND {0.295 0.505}]]
    set pa [stack {MPB MPA1} 3.985 2.485 top -left sbb -gap {VPWR 0.40} \
        -span [list sbb $pspan a1b $pspan]]
    set nx [stack {MNX} 5.485 0.235 bottom -left VGND -span {X {0.335 0.825}}]
    set px [stack {MPX} 5.485 2.485 top -left VPWR -span {X {1.545 2.385}}]

    # Rails: sources down to VGND, up to VPWR.
    foreach g [list $ni $na $nx] {
        lassign [lindex [dict get $g li VGND] 0] x0 - x1 y1
        rect locali $x0 0 $x1 $y1
    }
    foreach g [list $pi $pa $px] {
        lassign [lindex [dict get $g li VPWR] 0] x0 y0 x1 -
        rect locali $x0 $y0 $x1 $h
    }

    # Risers: each net's nfet contact li1 up to its pfet contact li1.
    foreach {n p net} [list $ni $pi a0b $ni $pi sb $nt $pt a0b $nt $pt m \
            $nt $pt a1b $na $pa sbb $na $pa a1b $nx $px X] {
        lassign [lindex [dict get $n li $net] 0] x0 - x1 y1
        rect locali $x0 $y1 $x1 [lindex [dict get $p li $net] 0 1]
    }

    # Gate columns nfet to pfet (every inverter's).
    foreach {n p nd pd} [list $ni $pi MNA0 MPA0 $ni $pi MNS MPS \
            $na $pa MNB MPB $na $pa MNA1 MPA1 $nx $px MNX MPX] {
        lassign [dict get $n poly $nd] x0 - x1 y0
        rect poly $x0 $y0 $x1 [lindex [dict get $p poly $pd] 1]
    }

    # A0: pad between the taps, joined along the pad row to its gate.
    set a0pad [gate_pad 0.25 1.16]
    rect poly 0.25 0.995 [lindex [dict get $ni poly MNA0] 2] 1.325

    # S: pad left of the select inverter's gate, on that gate only.
    lassign [dict get $ni poly MNS] s0 - s1 -
    set spad [gate_pad [expr {$s0 + 0.075 - 0.22}] 1.16]
    rect poly [expr {$s0 + 0.075 - 0.22}] 0.995 $s1 1.325

    # sbb: Z from the nfet's right TG gate up to the pfet's left one; the
    # nfet's right gate also turns right under a1b into a pad (mirror of
    # sb's lower one) on the sbb riser of the second select inverter.
    lassign [dict get $nt poly MN0] l0 - l1 -
    lassign [dict get $nt poly MN1] r0 - r1 -
    rect poly $l0 1.09 $l1 [lindex [dict get $pt poly MP0] 1]
    rect poly $l0 1.09 $r1 1.24
    rect poly $r0 [lindex [dict get $nt poly MN1] 3] $r1 1.24
    set sbbx [expr {$r1 + 0.48}]
    gate_pad $sbbx 0.93 y
    rect poly $r0 0.73 $sbbx 0.88
    rect locali [expr {$sbbx - 0.085}] 0.765 \
        [lindex [dict get $na li sbb] 0 2] 1.095

    # sb, lower: the nfet's left TG gate turns left into a pad on the sb
    # riser (li1 over the pad's full height: no notch); upper: the pfet's
    # right TG gate turns right, under a1b and sbb, into MNB's gate, whose
    # pad sits right of it (li1 0.17 from the sbb riser).
    set sbx0 [lindex [dict get $ni li sb] 0 0]
    set sbx1 [lindex [dict get $ni li sb] 0 2]
    set sblx [expr {$l0 - 0.505}]
    set sbl [gate_pad $sblx 0.93 y]
    rect poly $sblx 0.73 $l1 0.88
    rect locali $sbx0 0.765 [expr {$sblx + 0.085}] 1.095
    lassign [dict get $na poly MNB] b0 - b1 -
    rect poly $r0 1.45 $r1 [lindex [dict get $pt poly MP1] 1]
    rect poly $r0 1.45 $b1 1.60
    set sbux [expr {$b1 + 0.05}]
    gate_pad $sbux 1.47 y
    # sb's met1: MNB's pad to the sb riser, over a0b, m, a1b and sbb.
    set xsb [expr {($sbx0 + $sbx1) / 2.0}]
    mcon $xsb 1.47
    mcon $sbux 1.47
    rect metal1 [expr {$xsb - 0.145}] 1.355 [expr {$sbux + 0.145}] 1.585

    # A1: pad at y 0.93 overlapping its gate's left edge, li1 0.17 from
    # the a1b riser.
    lassign [dict get $na poly MNA1] a0 - a1 -
    set a1pad [gate_pad [expr {$a0 - 0.05}] 0.93 y]

    # a0b and a1b: one met1 track at y 1.92, each between its two risers.
    set mid {{g net} {
        lassign [lindex [dict get $g li $net] 0] x0 - x1 -
        expr {($x0 + $x1) / 2.0}
    }}
    foreach {xa xb} [list [apply $mid $ni a0b] [apply $mid $nt a0b] \
            [apply $mid $nt a1b] [apply $mid $na a1b]] {
        mcon $xa 1.92
        mcon $xb 1.92
        rect metal1 [expr {$xa - 0.145}] 1.805 [expr {$xb + 0.145}] 2.035
    }

    # m: pad left of the output inverter's gate; met1 from the m riser
    # (mcon in its nfet contact's li1) along y 0.38..0.61, up to the pad.
    lassign [dict get $nx poly MNX] x0 - x1 -
    set mx [expr {$x0 + 0.075 - 0.22}]
    set mpad [gate_pad $mx 1.16]
    rect poly $mx 0.995 $x1 1.325
    set xm [apply $mid $nt m]
    mcon $xm 0.495
    mcon $mx 1.16
    rect metal1 [expr {$xm - 0.145}] 0.38 [expr {$mx + 0.145}] 0.61
    rect metal1 [expr {$mx - 0.145}] 0.38 [expr {$mx + 0.145}] 1.275

    nwell
    pin A0 locali {*}[dict get $a0pad li]
    pin S locali {*}[dict get $spad li]
    pin A1 locali {*}[dict get $a1pad li]
    lassign [lindex [dict get $nx li X] 0] x0 - x1 -
    pin X locali $x0 1.075 $x1 1.245
    pin VGND metal1 0 -0.24 [dict get $state width] 0.24
    pin VPWR metal1 0 2.48 [dict get $state width] 2.96
    finish
}
quit -noprompt
