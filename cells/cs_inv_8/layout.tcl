# cs_inv_8 layout -- Magic batch script (sky130A magicrc, -dnull -noconsole).
# Drive-8 inverter on 10 hd sites (4.60 x 2.72 um): a tap column on the left
# (as cs_inv_1), then one nfet and one pfet diffusion of 8 fingers each from
# the PDK generator (W, L, nf from cells/cs_inv_8/cell.tcl), gates one above
# the other at a 0.44 um pitch. Nine S/D columns with full-length contacts
# (2 cuts nfet, 3 pfet): even columns are sources, in li1 straight to the
# rails; odd columns drains (Y), li1 enclosing the contacts at the sides.
# A: one poly bar between the diffusions joins the gates, a poly contact on
# it over every source column, an li1 bar over the contacts (pin on the
# left pad). Y: mcons on every drain, a met1 strip up each drain column and
# a met1 bar across them above A's li1 (pin on the bar).
source [file join [file dirname [file normalize [info script]]] .. magic_lib.tcl]
namespace eval ::chargesheet::layout {
    set cell [begin cs_inv_8 10]
    set devs [dict get $cell devices]
    set h [dict get $state height]

    tap psub 0.23 0.32 0.845
    tap nsub 0.23 1.525 2.40

    # First S/D column at 0.73: diffusion 0.27 from the tap (difftap.3);
    # first gate 0.22 right of it. min_effl 0: for L < 0.185 the generator
    # stretches the pitch to 0.48 (11 sites); 0.44 keeps licon.11 (0.06).
    set xs0 0.73
    set gen {min_effl 0 diffcov 100}
    set n [fingers MN [dict get $devs MN] [expr {$xs0 + 0.22}] 0.235 bottom {*}$gen]
    set p [fingers MP [dict get $devs MP] [expr {$xs0 + 0.22}] 2.485 top {*}$gen]
    set ntop [lindex [dict get $n diff] 3]
    set pbot [lindex [dict get $p diff] 1]
    set nsd [dict get $n sd]
    set psd [dict get $p sd]
    if {[llength $nsd] != [llength $psd]} {
        error "cell cs_inv_8: MN has [llength $nsd] S/D columns, MP [llength $psd]"
    }

    # Gates: each nfet gate runs up to the pfet gate above it; one poly bar
    # across them all at y 0.995..1.325 (0.11 above the nfet, 0.16 below
    # the pfet), from the first to the last S/D column.
    foreach gn [dict get $n gates] gp [dict get $p gates] {
        lassign $gn gx0 - gx1 -
        if {abs([lindex $gp 0] - $gx0) > 1e-6} {
            error "cell cs_inv_8: MN gate at x $gx0 has no MP gate above it"
        }
        rect poly $gx0 $ntop $gx1 $pbot
    }
    set yb 1.16
    set xlast [expr {([lindex $nsd end 0] + [lindex $nsd end 2]) / 2.0}]
    rect poly [expr {$xs0 - 0.135}] [expr {$yb - 0.165}] \
        [expr {$xlast + 0.135}] [expr {$yb + 0.165}]

    # Drain mcons keep their met1 (0.06 past them) 0.14 from the rails.
    set m1lo [expr {0.24 + 0.14 + 0.06}]
    set m1hi [expr {$h - $m1lo}]
    set pads {}
    set drains {}
    set i 0
    foreach cn $nsd cp $psd {
        set xc [expr {([lindex $cn 0] + [lindex $cn 2]) / 2.0}]
        if {[incr i] % 2} {
            # Source: li1 to the rail; A's poly contact on the bar.
            rect locali [lindex $cn 0] 0 [lindex $cn 2] [lindex $cn 3]
            rect locali [lindex $cp 0] [lindex $cp 1] [lindex $cp 2] $h
            lappend pads [polycontact $xc $yb]
        } else {
            # Drain: li1 clear of the rails' li1, mcons, met1 over them.
            li_side $cn
            li_side $cp
            lassign [mcons $xc [expr {max([lindex $cn 1], $m1lo)}] [lindex $cn 3]] nb -
            lassign [mcons $xc [lindex $cp 1] [expr {min([lindex $cp 3], $m1hi)}]] - pt
            rect metal1 [expr {$xc - 0.115}] [expr {$nb - 0.06}] \
                [expr {$xc + 0.115}] [expr {$pt + 0.06}]
            lappend drains $xc
        }
    }
    # A's li1 bar over the pads. Y's met1 bar 0.40 high above it: over
    # A's li1 it would add A-Y (Miller) coupling.
    rect locali [lindex $pads 0 0] [lindex $pads 0 1] [lindex $pads end 2] [lindex $pads 0 3]
    set ybar [list [expr {[lindex $drains 0] - 0.115}] 1.30 \
        [expr {[lindex $drains end] + 0.115}] 1.70]
    rect metal1 {*}$ybar

    nwell
    pin A locali {*}[lindex $pads 0]
    pin Y metal1 {*}$ybar
    pin VGND metal1 0 -0.24 [dict get $state width] 0.24
    pin VPWR metal1 0 2.48 [dict get $state width] 2.96
    finish
}
quit -noprompt
