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

# select_form_lines result -- the whole paths whose OpenSTA arrival depends
# on how an arc with both senses (a MUX2's select) is written: as one group
# per sense (written, gated) and as one non_unate default group (measured
# beside it on the same simulation, flow::other_form_paths). Per analysis
# the worst error of each form over those paths; with -rows, each path
# too (the full report; the summary page keeps the worst). Empty where the
# result holds no such arc.
proc ::chargesheet::flow::select_form_lines {result args} {
    set a [::chargesheet::common::parse_key_args select_form_lines $args {} {-rows}]
    if {[llength [dict get $a rest]]} {
        return -code error "select_form_lines: unexpected arguments [dict get $a rest]"
    }
    if {![dict exists $result select_forms]} { return {} }
    set rows {}
    set worst [dict create]
    foreach p [dict get $result select_forms] {
        set sta [dict get $p sta]; set other [dict get $p other]
        if {$sta ne "" && $other ne "" && abs($sta - $other) <= 1e-15} continue
        set an [dict get $p analysis]
        foreach form {err other_err} {
            set e [dict get $p $form]
            if {$e eq ""} continue
            if {![dict exists $worst $an $form] || abs($e) > abs([dict get $worst $an $form])} {
                dict set worst $an $form $e
            }
        }
        lappend rows [format "| %s %s -> %s %s | %s | %.2f | %s | %s |" [dict get $p from] [dict get $p from_edge] \
            [dict get $p to] [dict get $p to_edge] $an [expr {[dict get $p sim] * 1e12}] \
            [form_cell $sta [dict get $p err]] [form_cell $other [dict get $p other_err]]]
    }
    if {![llength $rows]} { return {} }
    set when ""
    if {[dict exists $result select_forms_pass]} {
        lassign [dict get $result select_forms_pass] pass last
        if {$pass != $last} {
            set when " Measured in pass $pass of writing and checking, before a model the select's cell needs left (above)."
        }
    }
    set L [list "Arcs with both senses (a MUX2's select), OpenSTA against ngspice on the paths the form\
        changes: written as **one group per sense** (each with its state's \`when\` group), and as **one\
        non_unate group** (measured on the same simulation, not written).$when" ""]
    foreach an {max min} {
        if {![dict exists $worst $an]} continue
        set w [dict merge {err "" other_err ""} [dict get $worst $an]]
        lappend L [format "- %s: one group per sense worst %s; one non_unate group worst %s." $an \
            [pct_or_none [dict get $w err]] [pct_or_none [dict get $w other_err]]]
    }
    if {![dict get $a opts -rows]} { return [concat $L [list ""]] }
    lappend L "" "| path | analysis | ngspice (ps) | per sense: OpenSTA (ps), error | non_unate: OpenSTA (ps), error |" \
        "|---|---|---|---|---|" {*}$rows ""
    return $L
}

# form_cell sta err -- "ps (err %)", or "no path" where OpenSTA gave none.
proc ::chargesheet::flow::form_cell {sta err} {
    if {$sta eq ""} { return "no path" }
    return [format "%.2f (%+.2f %%)" [expr {$sta * 1e12}] [expr {100 * $err}]]
}

# pct_or_none e -- a signed percentage, or "none".
proc ::chargesheet::flow::pct_or_none {e} {
    if {$e eq ""} { return "none" }
    return [format "%+.2f %%" [expr {100 * $e}]]
}

# select_stage_lines result -- the select's own stage on whole paths: each
# stage through an arc written as one group per sense (a MUX2's S -> X), its
# OpenSTA delay (the tables, characterised with the data pins on ideal
# sources) against its simulated delay on the path (the data pins held by
# the design's cells), per analysis and output edge: the number of stages
# and the smallest and largest error; without -table, one line over all of
# them (the summary page). Empty where there is none.
proc ::chargesheet::flow::select_stage_lines {result args} {
    set o [::chargesheet::common::parse_key_args select_stage_lines $args {} {-table}]
    if {[llength [dict get $o rest]]} {
        return -code error "select_stage_lines: unexpected arguments [dict get $a rest]"
    }
    set split [dict create]
    dict for {name c} [dict get $result cells] {
        if {![dict exists $c char]} continue
        set seen [dict create]
        foreach a [dict get $c char arcs] {
            set k [list [dict get $a from] [dict get $a to]]
            if {[dict exists $seen $k]} { dict set split [list $name {*}$k] 1 }
            dict set seen $k 1
        }
    }
    if {![dict size $split] || ![dict exists $result paths]} { return {} }
    set by [dict create]
    foreach p [dict get $result paths] {
        foreach st [dict get $p stage_delays] {
            if {![dict exists $split [list [dict get $st cell] [dict get $st from] [dict get $st to]]]
                    || [dict get $st sim] eq ""} continue
            set e [expr {([dict get $st sta] - [dict get $st sim]) / [dict get $st sim]}]
            dict lappend by [list [dict get $st cell] [dict get $st from] [dict get $st to] \
                [dict get $p analysis] [dict get $st edge]] $e
        }
    }
    if {![dict size $by]} { return {} }
    if {![dict get $o opts -table]} {
        set all [concat {*}[dict values $by]]
        return [list [format "- Select stages (%d): the tables (data pins on ideal sources) against the simulated\
            stage (data pins held by the design's cells), %+.2f to %+.2f %% (every path: the full report)." \
            [llength $all] [expr {100 * [tcl::mathfunc::min {*}$all]}] \
            [expr {100 * [tcl::mathfunc::max {*}$all]}]] ""]
    }
    set rows {}
    foreach k [lsort [dict keys $by]] {
        lassign $k cell from to an edge
        set es [dict get $by $k]
        lappend rows [format "| %s %s -> %s %s | %s | %d | %+.2f %% | %+.2f %% |" $cell $from $to $edge $an \
            [llength $es] [expr {100 * [tcl::mathfunc::min {*}$es]}] [expr {100 * [tcl::mathfunc::max {*}$es]}]]
    }
    return [list "The select's own stages on the paths above: OpenSTA's delay (the tables, characterised with the\
        data pins on ideal sources) against the simulated stage (the data pins held by the design's cells):" "" \
        "| stage | analysis | stages | smallest error | largest error |" "|---|---|---|---|---|" {*}$rows ""]
}
