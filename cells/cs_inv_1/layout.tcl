# cs_inv_1 layout -- Magic batch script (sky130A magicrc, -dnull -noconsole).
# Drive-1 inverter on 4 hd sites (1.84 x 2.72 um): a tap column on the left
# (substrate tap to VGND, well tap to VPWR), then one nfet/pfet pair from
# the PDK generators with W/L from cells/cs_inv_1/cell.tcl, gate contact to
# the left of the gate, drains joined by an li1 strip (Y).
source [file join [file dirname [file normalize [info script]]] .. magic_lib.tcl]
namespace eval ::chargesheet::layout {
    set cell [begin cs_inv_1 4]
    set devs [dict get $cell devices]

    tap psub 0.23 0.32 0.845
    tap nsub 0.23 1.525 2.40

    # Gate centre 1.135 um; nfet diffusion from 0.235 up, pfet down from 2.485.
    set xg 1.135
    set n [fet [dict get $devs MN] $xg 0.235 bottom]
    set p [fet [dict get $devs MP] $xg 2.485 top]

    # Gate: poly from the nfet to the pfet, contact pad to the left (A).
    lassign [lindex [dict get $n gates] 0] gx0 - gx1 -
    set ntop [lindex [dict get $n diff] 3]
    set pbot [lindex [dict get $p diff] 1]
    rect poly $gx0 $ntop $gx1 $pbot
    set pad [polycontact [expr {$xg - 0.22}] 1.16]
    rect poly [expr {$xg - 0.22}] 0.995 $gx1 1.325

    # Sources to the rails, drains joined (Y).
    lassign [dict get $n sd] ns nd
    lassign [dict get $p sd] ps pd
    rect locali [lindex $ns 0] 0 [lindex $ns 2] [lindex $ns 3]
    rect locali [lindex $ps 0] [lindex $ps 1] [lindex $ps 2] [dict get $state height]
    rect locali [lindex $nd 0] [lindex $nd 1] [lindex $nd 2] [lindex $pd 3]

    nwell
    pin A locali {*}$pad
    pin Y locali [lindex $nd 0] 1.075 [lindex $nd 2] 1.245
    pin VGND metal1 0 -0.24 [dict get $state width] 0.24
    pin VPWR metal1 0 2.48 [dict get $state width] 2.96
    finish
}
quit -noprompt
