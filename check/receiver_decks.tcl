# chargesheet::check receiver decks -- how receiver.tcl's runs are built
# and batched (part of chargesheet::check): a condition's driver, the
# batched receiver.sp deck (points sharing a driver, the swept values in
# `compose` lists) and the cell runs every receiver procedure shares
# through the cache. The deck's source (drvin) stays a linear ramp
# whatever driver waveform the written library declares: it feeds a gate
# driver, or (rc_limited) a resistor or the pin itself, under the
# documented conditions (spec/brief.tcl `receiver`), which state linear
# ramps; the arc checks' ideal sources follow the declared waveform
# (stimulus.tcl).

package require Tcl 8.6

namespace eval ::chargesheet::check {}

# rx_drive kit cell receiver pin cond -- how a condition's driver moves the
# pin: dict {text in_edge slew r note}. text: the driver's lines, input on
# node drvin (the deck's ramp), output on the pin itself (r 0) or through
# RDRV; in_edge: the ramp's edge; slew: its library transition.
proc ::chargesheet::check::rx_drive {kit cell receiver pin cond} {
    set name [dict get $cond driver]
    set what "cell [dict get $cell name] pin $pin condition [dict get $cond id]"
    if {![dict exists $receiver drivers $name]} {
        return -code error "$what: driver $name not in the receiver block"
    }
    set d [dict get $receiver drivers $name]
    set r [dict get $d r]
    set out [expr {$r == 0 ? $pin : "drvout"}]
    set slew [lindex [dict get $kit slews] [dict get $d slew_index]]
    if {$slew eq ""} {
        return -code error "$what: driver $name slew_index [dict get $d slew_index] is not on the kit's slew axis"
    }
    switch -- [dict get $d kind] {
        inverter {
            set in_edge [rx_other [dict get $cond edge]]
            set lines [list \
                "XDN $out drvin VGND VGND sky130_fd_pr__nfet_01v8 w=[dict get $d wn] l=[dict get $d l]" \
                "XDP $out drvin VPWR VPWR sky130_fd_pr__pfet_01v8 w=[dict get $d wp] l=[dict get $d l]"]
            set note "driver $name: inverter wn [dict get $d wn] wp [dict get $d wp] l [dict get $d l] um"
        }
        cell {
            set sd [::chargesheet::cells::self_driver $cell [dict get $cond edge]]
            set in_edge [dict get $sd in_edge]
            set lines {}
            set ports {}
            foreach p [dict get $cell port_order] {
                if {[dict exists $cell pins $p pg_type]} {
                    lappend ports $p
                } elseif {$p eq [dict get $sd from]} {
                    lappend ports drvin
                } elseif {$p eq [dict get $sd to]} {
                    lappend ports $out
                } elseif {[dict exists $sd side $p]} {
                    lappend ports drvside_$p
                    lappend lines "VDSIDE_$p drvside_$p 0 [expr {[dict get $sd side $p] ? [dict get $kit vdd] : 0}]"
                } else {
                    lappend ports drvopen_$p
                }
            }
            lappend lines "XDRV $ports [dict get $cell name]"
            set note "driver $name: the cell [dict get $sd from] -> [dict get $sd to]\
                ([::chargesheet::cells::state_label [dict get $sd side]])"
        }
        default {
            return -code error "$what: driver $name has unknown kind [dict get $d kind]"
        }
    }
    if {$r != 0} { lappend lines "RDRV drvout $pin $r" }
    return [dict create text [join $lines \n] in_edge $in_edge slew $slew r $r \
        note "$note, $r ohm, ramp [format %.4g $slew] s (kit slew index [dict get $d slew_index])"]
}

# rx_tstop kit drive cmax -- {tstop tstep} of a run whose largest
# capacitance is cmax (at least cap_floor): long enough for a capacitance
# written 1000x too large to cross every threshold and fail on value.
proc ::chargesheet::check::rx_tstop {kit drive cmax} {
    set t0 [setting receiver settle]
    lassign [ramp_points $kit [dict get $drive slew] [dict get $drive in_edge] $t0] - - dt1
    set cmax [expr {max([setting receiver cap_floor], $cmax)}]
    set tstop [::chargesheet::decks::stop_time [expr {$dt1 + [setting receiver window] \
        + [setting receiver tau_factor] * ([dict get $drive r] + [setting receiver r_drive]) * $cmax}]]
    return [list $tstop [expr {max([setting receiver step], $tstop / [setting receiver steps])}]]
}

# rx_driver_lines drive -- the driver's lines with RDRV's value as R: two
# drives whose lines agree here differ at most in the series resistor.
proc ::chargesheet::check::rx_driver_lines {drive} {
    return [regsub -line {^(RDRV \S+ \S+) \S+$} [dict get $drive text] {\1 R}]
}

# rx_job kit cell netlist name pin edge points -- one batched receiver.sp
# deck: a transient per point {drive load}, in a .control loop. The points
# share the driver (up to its series resistor) and the kind of load; what
# differs is swept: the driver's ramp, RDRV, and the load's value:
#   {cell SIDE TO CLOAD}  the cell, side inputs at SIDE (each VSTATE
#                         source swept), TO on CLOAD (swept)
#   {model C1 C2}         the two-segment receiver model (CRX1 and FRX2's
#                         gain swept)
#   {cap C}               a grounded cap (CPIN swept)
# tstop and step grow with the largest capacitance of each point.
proc ::chargesheet::check::rx_job {kit cell netlist name pin edge points} {
    set t0 [setting receiver settle]
    lassign [lindex $points 0] drive load
    set kind [lindex $load 0]
    set cols [dict create ramp_end {} stop {} step {}]
    set labels {}
    foreach pt $points {
        lassign $pt d l
        if {[lindex $l 0] ne $kind || [rx_driver_lines $d] ne [rx_driver_lines $drive]
                || [dict get $d in_edge] ne [dict get $drive in_edge]
                || ($kind eq "cell" && ([lindex $l 2] ne [lindex $load 2]
                    || [lsort [dict keys [lindex $l 1]]] ne [lsort [dict keys [lindex $load 1]]]))} {
            return -code error "receiver check $name: the points of one deck must share the driver and the load but for the swept values"
        }
        lassign [ramp_points $kit [dict get $d slew] [dict get $d in_edge] $t0] - - dt1
        set cmax 0.0
        switch -- $kind {
            cell {
                dict lappend cols cload [rx_num [lindex $l 3]]
                dict for {p v} [lindex $l 1] {
                    dict lappend cols side_$p [expr {$v ? [dict get $kit vdd] : 0}]
                }
                set what "[::chargesheet::cells::state_label [lindex $l 1]], [lindex $l 2] on [rx_num [lindex $l 3]] F"
            }
            model {
                lassign $l - c1 c2
                set cmax [expr {max(abs($c1), abs($c2))}]
                dict lappend cols c1 [rx_num $c1]
                dict lappend cols gain [rx_num [expr {($c2 - $c1) * 1e15}]]
                set what "C1 [rx_num $c1] F, C2 [rx_num $c2] F"
            }
            cap {
                set cmax [expr {abs([lindex $l 1])}]
                dict lappend cols cpin [rx_num [lindex $l 1]]
                set what "cap [rx_num [lindex $l 1]] F"
            }
            default { return -code error "receiver check $name: unknown load $kind" }
        }
        if {[dict get $d r] != 0} { dict lappend cols rdrv [dict get $d r] }
        lassign [rx_tstop $kit $d $cmax] tstop tstep
        dict lappend cols ramp_end [rx_num $dt1]
        dict lappend cols stop [format %.6g $tstop]
        dict lappend cols step [format %.4g $tstep]
        lappend labels "ramp [format %.4g [dict get $d slew]] s, [dict get $d r] ohm, $what"
    }
    switch -- $kind {
        cell {
            lassign $load - side to
            set text "[sources $kit $side]\nCLOAD $to 0 1e-15\nXDUT [dict get $cell port_order] [dict get $cell name]"
            set note "the cell, side inputs on VSTATE_*, with $to on CLOAD"
            set alters [list "alter CLOAD = cload\[k\]"]
            foreach p [dict keys $side] { lappend alters "alter VSTATE_$p = side_$p\[k\]" }
        }
        model {
            # (C2-C1) w(v) dv/dt, w = 0.5 (1 +- tanh(x/a)), x = v - vth,
            # drawn as d/dt of its charge (C2-C1) * 0.5 (x +- a ln cosh(x/a))
            # (ln cosh written so that it cannot overflow): the normalised
            # charge on a behavioural source, a 1 fF capacitor carries its
            # derivative and a CCCS of gain (C2-C1)/1 fF draws it from the
            # pin. The current `(C2-C1)*w*ddt(v)` stalled on "timestep too
            # small" when C2 was 1000x C1 (a planted unit fault), and at 1 ps
            # steps missed the fine-step slew by 0.7 % where this form
            # missed by 0.02 %.
            set sign [expr {$edge eq "rise" ? "+" : "-"}]
            set a [setting receiver w_width]
            set x "(v($pin)-[vth $kit input $edge])"
            set q "0.5*($x${sign}$a*(abs($x/$a)+ln(1+exp(-2*abs($x/$a)))))"
            set text [join [list "CRX1 $pin 0 1e-15" "BRXQ rxq 0 V=$q" \
                "CRXQ rxq rxqm 1e-15" "VRXQ rxqm 0 0" "FRX2 $pin 0 VRXQ 1"] \n]
            set note "the receiver model: C1 on CRX1, (C2-C1) / 1 fF as FRX2's gain"
            set alters [list "alter CRX1 = c1\[k\]" "alter FRX2 gain = gain\[k\]"]
        }
        cap {
            set text "CPIN $pin 0 1e-15"
            set note "a grounded cap CPIN"
            set alters [list "alter CPIN = cpin\[k\]"]
        }
    }
    if {[dict get $drive r] != 0} { lappend alters "alter RDRV = rdrv\[k\]" }
    set lines [list "* The points, an entry each: [join [dict keys $cols] {, }]."]
    dict for {c v} $cols { lappend lines "compose $c values [::chargesheet::decks::vector $v]" }
    lassign [ramp_points $kit [dict get $drive slew] [dict get $drive in_edge] $t0] dv0 dv1
    set lo [vth $kit slew_lower $edge]; set hi [vth $kit slew_upper $edge]
    lassign [expr {$edge eq "rise" ? [list $lo $hi] : [list $hi $lo]}] vs1 vs2
    set j [job $kit $cell $netlist $name receiver.sp [dict create \
        PIN $pin EDGE $edge DRIVE_NOTE [dict get $drive note] LOAD_NOTE $note \
        SWEEP_NOTE "[join [dict keys $cols] {, }]" \
        DRIVE_EDGE [dict get $drive in_edge] DRIVER [dict get $drive text] LOAD $text \
        DV0 $dv0 DV1 $dv1 DT0 $t0 POINTS [join $lines \n] \
        ALTERS [join [lmap l $alters { string cat "  " $l }] \n] \
        VTH_DRV [vth $kit input [dict get $drive in_edge]] VTH [vth $kit input $edge] \
        VS1 $vs1 VS2 $vs2]]
    dict set j points $labels
    return $j
}

# rx_sweep kit cell netlist items -- run receiver.sp points, batched: items
# are {deck pin edge drive load}; the items naming one deck become its
# points (rx_job), in order. One pool call. Result: {delay slew} per item,
# in order: the driven-node delay, and the pin's transition between the
# slew thresholds / derate.
proc ::chargesheet::check::rx_sweep {kit cell netlist items} {
    set decks [dict create]
    set where {}
    foreach it $items {
        lassign $it deck pin edge drive load
        if {![dict exists $decks $deck]} { dict set decks $deck [list $pin $edge {}] }
        set pts [lindex [dict get $decks $deck] 2]
        lappend where [list $deck [llength $pts]]
        lappend pts [list $drive $load]
        dict set decks $deck [list $pin $edge $pts]
    }
    set jobs {}
    dict for {deck d} $decks {
        lassign $d pin edge pts
        lappend jobs [rx_job $kit $cell $netlist $deck $pin $edge $pts]
    }
    set res [rx_run $jobs]
    set derate [dict get $kit thresholds slew_derate]
    return [lmap w $where {
        lassign $w deck k
        set r [dict get $res $deck]
        list [::chargesheet::pool::point_value $r $k node_delay] \
            [expr {[::chargesheet::pool::point_value $r $k node_slew] / $derate}]
    }]
}

# rx_shared_pin cell -- the node name of the decks that every input pin of
# the cell shares (a driver into a grounded cap or into the receiver model
# does not depend on the pin): the first input of the cell's port order.
proc ::chargesheet::check::rx_shared_pin {cell} {
    foreach p [dict get $cell port_order] {
        if {[dict get $cell pins $p direction] eq "input" && ![dict exists $cell pins $p pg_type]} {
            return $p
        }
    }
    return -code error "cell [dict get $cell name]: no input pin"
}

# rx_deck cell pin cond what -- the name of the batched deck a condition's
# run belongs to: conditions that differ only in their side state and load
# share one (a DC operating point is solved afresh for every transient).
proc ::chargesheet::check::rx_deck {cell pin cond what} {
    return "rx.[dict get $cell name].$pin.[dict get $cond edge].[dict get $cond driver].[dict get $cond to].$what"
}

# rx_cell_round kit cell netlist receiver conds -- run (a) of every
# condition (driver + R + the cell), one pool call, a deck per driver, edge
# and output; the same deck texts in every procedure, so the cache
# serves them once. Result: list of {pin cond drive delay slew}, in the
# order of conds.
proc ::chargesheet::check::rx_cell_round {kit cell netlist receiver conds} {
    set items {}
    set meta {}
    foreach {pin c} $conds {
        set drive [rx_drive $kit $cell $receiver $pin $c]
        lappend items [list [rx_deck $cell $pin $c cell] $pin [dict get $c edge] $drive \
            [list cell [dict get $c side] [dict get $c to] [dict get $c load]]]
        lappend meta [list $pin $c $drive]
    }
    return [lmap m $meta r [rx_sweep $kit $cell $netlist $items] { concat $m $r }]
}
