# chargesheet::check left out -- what a run leaves out of the written
# library when an accuracy gate misses, by the rule of spec/brief.tcl
# `left_out` (one unit per gate family: a when group, a pin's receiver
# groups, a whole cell):
#
#   left_out_unit   the unit a failing gate's model belongs to, or ""
#   left_out_units  the units of a run's failing gates, each with them
#   left_out_apply  a characterisation dict without the units
#
# A failing gate no rule names (whole paths, sign-off, tools, counts)
# leaves nothing out: it fails the run.

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::check {}

# left_out_rules -- the spec's rule: dict kind -> {what TEXT fields LIST
# patterns LIST}, in the order a gate tries them.
proc ::chargesheet::check::left_out_rules {} {
    return [dict get [spec] left_out]
}

# left_out_item unit -- the text naming a unit (UNMET.md's item column):
# cell `cs_inv_8`; receiver `cs_inv_1 A receiver_capacitance`; when
# `cs_aoi22_1 A1->Y when A2&!B1&!B2`.
proc ::chargesheet::check::left_out_item {unit} {
    switch -- [dict get $unit kind] {
        cell - calibration { return [dict get $unit cell] }
        receiver { return "[dict get $unit cell] [dict get $unit pin] receiver_capacitance" }
        when     { return "[dict get $unit cell] [dict get $unit from]->[dict get $unit to] when [dict get $unit when]" }
        default  { return -code error "left out: unknown unit kind [dict get $unit kind]" }
    }
}

# left_out_unit g ?rules? -- the unit gate g's model belongs to when it
# misses: dict {kind K cell C ?pin P? ?from F to T when W? item TEXT}, or ""
# when no rule names the gate. A gate of the count class never leaves a
# model out (a count is no accuracy figure).
proc ::chargesheet::check::left_out_unit {g {rules ""}} {
    if {$rules eq ""} { set rules [left_out_rules] }
    if {[dict get $g class] eq "count"} { return "" }
    set name [dict get $g name]
    dict for {kind rule} $rules {
        foreach re [dict get $rule patterns] {
            set m [regexp -inline -- $re $name]
            if {![llength $m]} continue
            set fields [dict get $rule fields]
            if {[llength $m] != [llength $fields] + 1} {
                return -code error "spec left_out $kind: pattern {$re} captures [expr {[llength $m] - 1}], its fields name [llength $fields]"
            }
            set unit [dict create kind $kind]
            foreach f $fields v [lrange $m 1 end] { dict set unit $f $v }
            dict set unit item [left_out_item $unit]
            return $unit
        }
    }
    return ""
}

# left_out_units gates corner -- the units of the failing gates (a gate of
# another corner than `corner` is an error: a run leaves out at its own).
# A receiver or when unit of a cell that leaves whole is folded into the
# cell. Result: list of units (left_out_unit) in the gates' order, each
# with corner and gates (its failing gates, as recorded).
proc ::chargesheet::check::left_out_units {gates corner} {
    set rules [left_out_rules]
    set units [dict create]
    foreach g $gates {
        if {[dict get $g pass]} continue
        if {[dict exists $g corner] && [dict get $g corner] ne $corner} {
            return -code error "left out at $corner: gate [gate_label $g] is of another corner"
        }
        set u [left_out_unit $g $rules]
        if {$u eq ""} continue
        set item [dict get $u item]
        if {![dict exists $units $item]} { dict set units $item [dict merge $u [dict create corner $corner gates {}]] }
        dict set units $item gates [linsert [dict get $units $item gates] end $g]
    }
    set whole [left_out_cells [dict values $units]]
    # A part of a cell that leaves whole: its gates go to the cell's unit.
    dict for {item u} $units {
        if {[dict get $u kind] ne "cell" && [dict get $u cell] in $whole} {
            set c [dict get $u cell]
            dict set units $c gates [concat [dict get $units $c gates] [dict get $u gates]]
            dict unset units $item
        }
    }
    return [dict values $units]
}

# left_out_apply char units -- the characterisation dict of one cell
# (flow/cell.tcl's char: pins, arcs, when_groups) without the units of
# that cell: a receiver unit takes the pin's pin-level receiver_capacitance
# and the receiver tables of every timing group from the pin (default and
# when groups); a when unit takes that group from its arc (an arc left with
# no group keeps none). A cell unit: the result is "" (the cell is not
# written). A unit naming a pin, arc or group the cell does not have is an
# error naming it: nothing is left out by a name that missed.
proc ::chargesheet::check::left_out_apply {char units} {
    set name [dict get $char name]
    set rx {receiver_capacitance1_rise receiver_capacitance2_rise receiver_capacitance1_fall receiver_capacitance2_fall}
    foreach u $units {
        if {[dict get $u cell] ne $name} continue
        switch -- [dict get $u kind] {
            cell { return "" }
            receiver {
                set pin [dict get $u pin]
                if {![dict exists $char pins $pin]} {
                    return -code error "left out [dict get $u item]: cell $name has no pin $pin"
                }
                dict unset char pins $pin receiver_capacitance
                set hit 0
                set arcs {}
                foreach a [dict get $char arcs] {
                    if {[dict get $a from] eq $pin} {
                        incr hit
                        foreach k $rx { dict unset a $k }
                        if {[dict exists $a when_groups]} {
                            dict set a when_groups [lmap w [dict get $a when_groups] {
                                foreach k $rx { dict unset w $k }
                                set w
                            }]
                        }
                    }
                    lappend arcs $a
                }
                if {!$hit} { return -code error "left out [dict get $u item]: cell $name has no arc from $pin" }
                dict set char arcs $arcs
            }
            when {
                set hit 0
                set arcs {}
                foreach a [dict get $char arcs] {
                    if {[dict get $a from] eq [dict get $u from] && [dict get $a to] eq [dict get $u to]
                            && [dict exists $a when_groups]} {
                        set keep [lmap w [dict get $a when_groups] {
                            expr {[dict get $w when] eq [dict get $u when] ? [continue] : $w}
                        }]
                        if {[llength $keep] < [llength [dict get $a when_groups]]} { incr hit }
                        if {[llength $keep]} { dict set a when_groups $keep } else { dict unset a when_groups }
                    }
                    lappend arcs $a
                }
                if {!$hit} { return -code error "left out [dict get $u item]: cell $name has no such when group" }
                dict set char arcs $arcs
            }
            default { return -code error "left out: unknown unit kind [dict get $u kind]" }
        }
    }
    return $char
}

# left_out_cells units -- the cells left out whole (their cell unit) among
# units.
proc ::chargesheet::check::left_out_cells {units} {
    return [lmap u $units { expr {[dict get $u kind] eq "cell" ? [dict get $u cell] : [continue]} }]
}

# left_out_pins units cell kind -- the pins of `cell` whose unit of `kind`
# is among units (the checks skip exactly those: a table missing on any
# other pin is an error).
proc ::chargesheet::check::left_out_pins {units cell kind} {
    return [lsort -unique [lmap u $units {
        expr {[dict get $u kind] eq $kind && [dict get $u cell] eq $cell ? [dict get $u pin] : [continue]}
    }]]
}
