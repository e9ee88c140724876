# report_passgate.tcl -- the report's page on pins that drive a
# transmission gate's diffusion (part of chargesheet::flow, sourced by
# pkgIndex.tcl): per such pin and edge, the delay-equivalent capacitance
# (measure::capacitance_ranges, the grounded cap that gives the driven node
# the cell's delay) under each documented driver of spec/brief.tcl's
# `receiver` block, beside the same figures of the cell's gate pins, so that
# a reader sees how far a pass-gate input moves with its driver and its
# load where a gate input does not.

package require Tcl 8.6

namespace eval ::chargesheet::flow {}

# passgate_pins cell -- the cell's input pins on diffusion (cells::input_kind).
proc ::chargesheet::flow::passgate_pins {cell} {
    return [lmap p [::chargesheet::cells::inputs $cell] {
        expr {[::chargesheet::cells::input_kind $cell $p] eq "diffusion" ? $p : [continue]}
    }]
}

# ceq_spread conds -- over a pin's range conditions of one edge and mode
# (dicts with driver, load_index, ceq), each driver and load taken at its
# worst side state (the largest ceq): {lo hi by_driver by_load} where lo/hi
# are the smallest and largest ceq, by_driver the largest spread over the
# drivers at one load (max/min - 1), by_load the largest over the loads
# behind one driver.
proc ::chargesheet::flow::ceq_spread {conds} {
    set worst [dict create]
    foreach c $conds {
        set k [list [dict get $c driver] [dict get $c load_index]]
        if {![dict exists $worst $k] || [dict get $c ceq] > [dict get $worst $k]} {
            dict set worst $k [dict get $c ceq]
        }
    }
    set byload [dict create]
    set bydrv [dict create]
    dict for {k v} $worst {
        lassign $k drv li
        dict lappend byload $li $v
        dict lappend bydrv $drv $v
    }
    set all [lmap c $conds { dict get $c ceq }]
    set spread {apply {{vs} { expr {[::tcl::mathfunc::max {*}$vs] / [::tcl::mathfunc::min {*}$vs] - 1} }}}
    set d 0.0
    dict for {k vs} $byload { set d [expr {max($d, [{*}$spread $vs])}] }
    set l 0.0
    dict for {k vs} $bydrv { set l [expr {max($l, [{*}$spread $vs])}] }
    return [dict create lo [::tcl::mathfunc::min {*}$all] hi [::tcl::mathfunc::max {*}$all] \
        by_driver $d by_load $l]
}

# passgate_section result name ?-detail? -- Markdown lines: for a cell
# with pins on diffusion, the spread of each pin's delay-equivalent cap
# over the drivers and over the loads beside the cell's gate pins'; with
# -detail also each pin and edge's figure per driver (rows) at the
# smallest, middle and largest load of its output (switching, the worst
# sensitising state) and held off. No lines for any other cell (or one
# without a description).
proc ::chargesheet::flow::passgate_section {result name args} {
    set a [::chargesheet::common::parse_key_args flow::passgate_section $args {} {-detail}]
    set detail [dict get $a opts -detail]
    # A test's cell given as a netlist alone has no description, and no pin on diffusion.
    if {[catch {::chargesheet::cells::describe $name} cell]} { return {} }
    set pins [passgate_pins $cell]
    set c [dict get $result cells $name]
    if {![llength $pins] || ![dict exists $c range]} { return {} }
    set L {}
    lappend L "### Pass-gate inputs: delay-equivalent capacitance against driver and load" ""
    lappend L "[join $pins {, }] drive a transmission gate's diffusion: while it conducts the pin carries the" \
        "node beyond it through the gate's resistance. Each figure is the grounded cap that gives the driven" \
        "node the cell's 50 % delay (measure::capacitance_ranges) behind a driver of spec/brief.tcl" \
        "\`receiver\`; switching: the worst sensitising state at the output's smallest, middle and largest" \
        "load; held: the gate off (the other data pin selected). For these pins the Miller part" \
        "(switching - held, as the brief defines it) is mostly the charge of the node beyond the conducting" \
        "gate, the first inverter's Miller charge among it." ""
    if {$detail} { lappend L {*}[passgate_detail $c $pins] }
    lappend L "Spread of the switching figures: over the drivers at one load, and over the loads behind one" \
        "driver (largest over max/min - 1), beside the cell's gate pins:" ""
    lappend L "| pin | kind | edge | switching range | over drivers | over loads |" "|---|---|---|---|---|---|"
    foreach pin [::chargesheet::cells::inputs $cell] {
        if {![dict exists $c range $pin conditions]} continue
        foreach edge {rise fall} {
            set conds [lmap cond [dict get $c range $pin conditions] {
                expr {[dict get $cond edge] eq $edge && [dict get $cond mode] eq "switching" ? $cond : [continue]}
            }]
            if {![llength $conds]} continue
            set s [ceq_spread $conds]
            lappend L [format "| %s | %s | %s | %s .. %s fF | %.1f %% | %.1f %% |" $pin \
                [::chargesheet::cells::input_kind $cell $pin] $edge [ff [dict get $s lo]] [ff [dict get $s hi]] \
                [expr {100 * [dict get $s by_driver]}] [expr {100 * [dict get $s by_load]}]]
        }
    }
    lappend L ""
    return $L
}

# passgate_detail c pins -- the detail table of passgate_section: per pin,
# edge and driver, the worst state's figure at each load index and held.
proc ::chargesheet::flow::passgate_detail {c pins} {
    set L {}
    lappend L "| pin | edge | driver | switching, smallest load | middle load | largest load | held |"
    lappend L "|---|---|---|---|---|---|---|"
    set rows [dict create]
    foreach pin $pins {
        if {![dict exists $c range $pin conditions]} continue
        foreach cond [dict get $c range $pin conditions] {
            set key [list $pin [dict get $cond edge] [dict get $cond driver]]
            set col [expr {[dict get $cond mode] eq "held" ? "held" : [dict get $cond load_index]}]
            set v [dict get $cond ceq]
            if {![dict exists $rows $key $col] || $v > [dict get $rows $key $col]} {
                dict set rows $key $col $v
            }
        }
    }
    dict for {key cols} $rows {
        lassign $key pin edge drv
        set idx [lsort -integer [lmap k [dict keys $cols] { expr {$k eq "held" ? [continue] : $k} }]]
        set cells [lmap k $idx { string cat [ff [dict get $cols $k]] " fF" }]
        while {[llength $cells] < 3} { lappend cells - }
        lappend L "| $pin | $edge | $drv | [join $cells { | }] | [expr {[dict exists $cols held] ? "[ff [dict get $cols held]] fF" : "-"}] |"
    }
    lappend L ""
    return $L
}
