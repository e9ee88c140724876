# cell_tables.tcl -- one of the kit's own cells as its Liberty describes it
# (part of chargesheet::kit, sourced by pkgIndex.tcl): its pins (direction,
# function, three_state, pg_type, capacitances) and its timing groups with
# their tables, in SI. The calibration cells (calib/) read their function
# and pins here; their tables are what the project's are compared with,
# never an input of a measurement.

package require Tcl 8.6

namespace eval ::chargesheet::kit {
    # The table kinds of a timing group the comparison reads.
    variable table_kinds {cell_rise cell_fall rise_transition fall_transition}
}

# cell_group kit cell -- the parsed `cell` group of one of the kit's cells
# in the kit dict's Liberty (parse_liberty's form); an error naming the
# cell and the file when the Liberty has none.
proc ::chargesheet::kit::cell_group {kit cell} {
    set path [dict get $kit liberty]
    set off [liberty_find $path "cell (\"$cell\")"]
    if {$off < 0} { return -code error "Liberty $path: no cell $cell" }
    return [liberty_group $path $off]
}

# group_simple items name -- the value of a simple attribute among a
# group's items, or "" when it has none.
proc ::chargesheet::kit::group_simple {items name} {
    foreach it $items {
        if {[lindex $it 0] eq "simple" && [lindex $it 1] eq $name} { return [lindex $it 2] }
    }
    return ""
}

# cell_pins kit cell -- the kit cell's pins: dict pin -> {direction D
# ?function F? ?three_state T? ?pg_type P? ?capacitance C? ?rise_capacitance
# C? ?fall_capacitance C? ?max_capacitance C?} (capacitances in F), the
# pg_pin groups with their pg_type. An error names a pin without direction
# or pg_type, or a capacitance that is not a number.
proc ::chargesheet::kit::cell_pins {kit cell} {
    set g [cell_group $kit $cell]
    set cap [dict get $kit units cap]
    set out [dict create]
    foreach it [lindex $g 2 1] {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ni {pin pg_pin}} continue
        lassign $it - type value
        lassign $value gargs items
        set pin [lindex $gargs 0]
        set a [dict create]
        if {$type eq "pg_pin"} {
            set pt [group_simple $items pg_type]
            if {$pt eq ""} { return -code error "kit cell $cell pg_pin $pin: no pg_type" }
            dict set a direction inout
            dict set a pg_type $pt
        } else {
            set dir [group_simple $items direction]
            if {$dir eq ""} { return -code error "kit cell $cell pin $pin: no direction" }
            dict set a direction $dir
            foreach k {function three_state} {
                set v [group_simple $items $k]
                if {$v ne ""} { dict set a $k $v }
            }
            foreach k {capacitance rise_capacitance fall_capacitance max_capacitance} {
                set v [group_simple $items $k]
                if {$v eq ""} continue
                if {![string is double -strict $v]} {
                    return -code error "kit cell $cell pin $pin: $k \"$v\" is not a number"
                }
                dict set a $k [expr {$v * $cap}]
            }
        }
        dict set out $pin $a
    }
    if {![dict size $out]} { return -code error "kit cell $cell: no pin" }
    return $out
}

# cell_timings kit cell -- the kit cell's timing groups, in file order:
# list of dicts {from F to T timing_sense S timing_type K ?when W? tables
# {KIND TABLE ...}}, TABLE {slews L loads L values ROWS} (SI: seconds,
# farads; rows by slew) or {scalar V} for a scalar table, for each kind of
# table_kinds the group holds. An error names a group without related_pin
# or a table whose rows do not match its axes.
proc ::chargesheet::kit::cell_timings {kit cell} {
    variable table_kinds
    set g [cell_group $kit $cell]
    set ts [dict get $kit units time]
    set cap [dict get $kit units cap]
    set out {}
    foreach it [lindex $g 2 1] {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "pin"} continue
        set to [lindex $it 2 0 0]
        foreach t [lindex $it 2 1] {
            if {[lindex $t 0] ne "group" || [lindex $t 1] ne "timing"} continue
            set items [lindex $t 2 1]
            set from [group_simple $items related_pin]
            if {$from eq ""} { return -code error "kit cell $cell pin $to: a timing group without related_pin" }
            set d [dict create from $from to $to \
                timing_sense [group_simple $items timing_sense] \
                timing_type [expr {[group_simple $items timing_type] eq "" ? "combinational" : [group_simple $items timing_type]}]]
            set when [group_simple $items when]
            if {$when ne ""} { dict set d when $when }
            set tables [dict create]
            foreach tg $items {
                if {[lindex $tg 0] ne "group" || [lindex $tg 1] ni $table_kinds} continue
                dict set tables [lindex $tg 1] [table_si [lindex $tg 2 1] $ts $cap "kit cell $cell $from->$to [lindex $tg 1]"]
            }
            dict set d tables $tables
            lappend out $d
        }
    }
    return $out
}

# table_si items ts cap what -- one table group's items as {slews L loads L
# values ROWS} in SI (index_1 and values times ts, index_2 times cap), or
# {scalar V} for a single value without index. `what` names the table in
# errors.
proc ::chargesheet::kit::table_si {items ts cap what} {
    set c [dict create]
    foreach it $items {
        if {[lindex $it 0] eq "complex"} { dict set c [lindex $it 1] [lindex $it 2] }
    }
    if {![dict exists $c values]} { return -code error "$what: no values" }
    set rows [lmap r [dict get $c values] { lmap v [split $r ,] { num_si [string trim $v] $ts $what } }]
    if {![dict exists $c index_1]} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
            return -code error "$what: values without index_1 is not one scalar"
        }
        return [dict create scalar [lindex $rows 0 0]]
    }
    set slews [lmap v [split [lindex [dict get $c index_1] 0] ,] { num_si [string trim $v] $ts $what }]
    if {![dict exists $c index_2]} { return -code error "$what: index_1 without index_2" }
    set loads [lmap v [split [lindex [dict get $c index_2] 0] ,] { num_si [string trim $v] $cap $what }]
    if {[llength $rows] != [llength $slews]} {
        return -code error "$what: [llength $rows] rows for [llength $slews] slews"
    }
    foreach r $rows {
        if {[llength $r] != [llength $loads]} {
            return -code error "$what: a row of [llength $r] values for [llength $loads] loads"
        }
    }
    return [dict create slews $slews loads $loads values $rows]
}

# num_si text unit what -- a Liberty number times its unit; an error naming
# `what` when the text is not a number.
proc ::chargesheet::kit::num_si {text unit what} {
    if {![string is double -strict $text]} {
        return -code error "$what: \"$text\" is not a number"
    }
    return [expr {$text * $unit}]
}
