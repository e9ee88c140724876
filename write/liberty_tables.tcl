# chargesheet::write -- Liberty writer, templates and tables: the library's
# char_config group and lu_table_templates, the timing groups (NLDM delay
# and CCS receiver tables) and the pin-level CCS receiver_capacitance group.
# Values arrive in SI units and are converted with to_kit (liberty.tcl).

package require Tcl 8.6
package require chargesheet::common
package provide chargesheet::write 0.1

namespace eval ::chargesheet::write {
    # Tables of the pin-level receiver_capacitance group, in writing order:
    # 1-D over input_net_transition, values in farads.
    variable receiver_tables {
        receiver_capacitance1_rise receiver_capacitance2_rise
        receiver_capacitance1_fall receiver_capacitance2_fall
    }
}

# char_config_text what cfg -- the library-level char_config group.
#   cfg: dict attribute -> value, in writing order; a value that is one
#   number or one name (an enumerated value: `current`) is written as a
#   simple attribute (as given), a list of 2+ words (numbers or names) as a
#   complex one `name (a, b);`.
# Result: the group's text, "" for an empty dict. Errors name the attribute.
proc ::chargesheet::write::char_config_text {what cfg} {
    if {[catch {dict size $cfg} n]} {
        return -code error "$what: char_config is not a dict {attribute value ...}"
    }
    if {!$n} { return "" }
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set word {^[A-Za-z_][A-Za-z0-9_]*$}
    set out "    char_config () \{\n"
    dict for {k v} $cfg {
        if {![regexp $word $k]} {
            return -code error "$what: char_config attribute \"$k\" is not a Liberty name"
        }
        if {[catch {llength $v} len]} { set len 0 }
        if {$len == 1 && ([regexp $number [lindex $v 0]] || [regexp $word [lindex $v 0]])} {
            append out "        $k : [lindex $v 0];\n"
            continue
        }
        set ok [expr {$len >= 2}]
        if {$ok} {
            foreach a $v {
                if {![regexp $number $a] && ![regexp $word $a]} { set ok 0 }
            }
        }
        if {!$ok} {
            return -code error "$what: char_config $k \"$v\" is neither one number or name\
                nor a list of 2 or more numbers or names"
        }
        append out "        $k ([join $v {, }]);\n"
    }
    append out "    \}\n"
    return $out
}

# check_axis what name ax -- error unless ax is a non-empty increasing list.
proc ::chargesheet::write::check_axis {what name ax} {
    if {[llength $ax] < 1} { return -code error "$what: empty $name" }
    for {set i 1} {$i < [llength $ax]} {incr i} {
        if {!([lindex $ax $i] > [lindex $ax $i-1])} {
            return -code error "$what: $name not increasing ($ax)"
        }
    }
}

# axes_key arc units -- {index_1 index_2} of an arc in kit units, checked.
proc ::chargesheet::write::axes_key {arc units} {
    set what "arc [dict get $arc from]->[dict get $arc to]"
    foreach {k kind} {slews time loads cap} {
        set ax [dict get $arc $k]
        set key_k [to_kit "$what $k" $ax $kind $units]
        check_axis $what $k $ax
        lappend key $key_k
    }
    return $key
}

# receiver_check what r units -- checks a pin-level receiver_capacitance
# dict {slews {S ...} receiver_capacitance1_rise {C ...} ...} (SI; any
# non-empty subset of the four tables, each as long as slews).
# what: "cell NAME pin PIN". Result: index_1 in kit units as written.
proc ::chargesheet::write::receiver_check {what r units} {
    variable receiver_tables
    set what "$what receiver_capacitance"
    if {[catch {dict size $r}] || ![dict exists $r slews]} {
        return -code error "$what: not a dict {slews {...} TABLE {...} ...}"
    }
    set ntab 0
    foreach k [dict keys $r] {
        if {$k ne "slews" && $k ni $receiver_tables} {
            return -code error "$what: no Liberty rule for key $k"
        }
    }
    set slews [dict get $r slews]
    set index [to_kit "$what slews" $slews time $units]
    check_axis $what slews $slews
    foreach k $receiver_tables {
        if {![dict exists $r $k]} continue
        incr ntab
        set v [dict get $r $k]
        if {[llength $v] != [llength $slews]} {
            return -code error "$what: $k has [llength $v] values, [llength $slews] slews"
        }
        to_kit "$what $k" $v cap $units
    }
    if {!$ntab} { return -code error "$what: no table (one of [join $receiver_tables {, }])" }
    return $index
}

# templates_text lib units -- the library's lu_table_templates, one per
# distinct axis, shared by every cell and pin.
# Result: {TEXT TEMPLATES}; TEMPLATES is the dict
#   del {{INDEX_1 INDEX_2} NAME ...}  2-D, input_net_transition x
#                                     total_output_net_capacitance (arcs)
#   rcv {INDEX_1 NAME ...}            1-D, input_net_transition (pin-level
#                                     receiver_capacitance)
# with indices in kit units as written.
proc ::chargesheet::write::templates_text {lib units} {
    set del [dict create]
    set rcv [dict create]
    set out ""
    foreach c [dict get $lib cells] {
        foreach arc [dict get $c arcs] {
            if {![dict exists $arc slews]} continue
            set key [axes_key $arc $units]
            if {[dict exists $del $key]} continue
            lassign $key i1 i2
            set name "cs_del_[llength $i1]x[llength $i2]_[expr {[dict size $del] + 1}]"
            dict set del $key $name
            append out "    lu_table_template (\"$name\") \{\n"
            append out "        variable_1 : input_net_transition;\n"
            append out "        variable_2 : total_output_net_capacitance;\n"
            append out "        index_1 (\"[join $i1 {, }]\");\n"
            append out "        index_2 (\"[join $i2 {, }]\");\n"
            append out "    \}\n"
        }
    }
    foreach c [dict get $lib cells] {
        dict for {p a} [dict get $c pins] {
            if {![dict exists $a receiver_capacitance]} continue
            set i1 [receiver_check "cell [dict get $c name] pin $p" \
                [dict get $a receiver_capacitance] $units]
            if {[dict exists $rcv $i1]} continue
            set name "cs_rcv_[llength $i1]_[expr {[dict size $rcv] + 1}]"
            dict set rcv $i1 $name
            append out "    lu_table_template (\"$name\") \{\n"
            append out "        variable_1 : input_net_transition;\n"
            append out "        index_1 (\"[join $i1 {, }]\");\n"
            append out "    \}\n"
        }
    }
    return [list $out [dict create del $del rcv $rcv]]
}

# receiver_text what r units templates -- the pin-level receiver_capacitance
# group. what: "cell NAME pin PIN"; r as receiver_check takes it.
proc ::chargesheet::write::receiver_text {what r units templates} {
    variable receiver_tables
    set i1 [receiver_check $what $r $units]
    set tmpl [dict get $templates rcv $i1]
    set out "            receiver_capacitance () \{\n"
    foreach k $receiver_tables {
        if {![dict exists $r $k]} continue
        set v [to_kit "$what receiver_capacitance $k" [dict get $r $k] cap $units]
        append out "                $k (\"$tmpl\") \{\n"
        append out "                    index_1 (\"[join $i1 {, }]\");\n"
        append out "                    values (\"[join $v {, }]\");\n"
        append out "                \}\n"
    }
    append out "            \}\n"
    return $out
}

# timing_text what arc units templates -- the arc's timing groups: its own
# (default) group, then, where the arc has `when_groups`, one group per
# side state with its `when` and `sdf_cond` (Liberty: a group without `when`
# is what a tool that ignores conditions uses; OpenSTA takes the slowest
# condition for max, the fastest for min).
proc ::chargesheet::write::timing_text {what arc units templates} {
    variable table_kinds
    variable arc_keys
    variable when_keys
    set what "$what arc [dict get $arc from]->[dict get $arc to]"
    foreach k [dict keys $arc] {
        if {$k ni $arc_keys && ![dict exists $table_kinds $k]} {
            return -code error "$what: no Liberty rule for key $k"
        }
    }
    set groups {}
    if {[dict exists $arc when_groups]} { set groups [dict get $arc when_groups] }
    set out [timing_group_text $what [dict remove $arc when_groups] $units $templates]
    set shared [dict filter $arc script {k v} { expr {$k in {from to timing_type slews loads}} }]
    set seen {}
    foreach g $groups {
        foreach k [dict keys $g] {
            if {$k ni $when_keys && ![dict exists $table_kinds $k]} {
                return -code error "$what: no Liberty rule for key $k in a when group"
            }
        }
        ::chargesheet::common::require_keys "$what when group" $g {when sdf_cond}
        if {[dict get $g when] in $seen} {
            return -code error "$what: when \"[dict get $g when]\" given twice"
        }
        lappend seen [dict get $g when]
        append out [timing_group_text "$what when [dict get $g when]" [dict merge $shared $g] $units $templates]
    }
    return $out
}

# timing_group_text what arc units templates -- one timing group: the
# arc's attributes, then its tables in table_kinds order (delay tables,
# then the CCS receiver tables), each a scalar or rows by slew, columns by
# load.
proc ::chargesheet::write::timing_group_text {what arc units templates} {
    variable table_kinds
    set out "            timing () \{\n"
    append out "                related_pin : \"[dict get $arc from]\";\n"
    if {[dict exists $arc timing_sense]} {
        append out "                timing_sense : [dict get $arc timing_sense];\n"
    }
    append out "                timing_type : [dict get $arc timing_type];\n"
    foreach k {when sdf_cond} {
        if {[dict exists $arc $k]} { append out "                $k : \"[dict get $arc $k]\";\n" }
    }
    set tmpl ""
    if {[dict exists $arc slews]} {
        set key [axes_key $arc $units]
        set tmpl [dict get $templates del $key]
        set ns [llength [dict get $arc slews]]
        set nl [llength [dict get $arc loads]]
    }
    dict for {kind vk} $table_kinds {
        if {![dict exists $arc $kind]} continue
        set t [dict get $arc $kind]
        if {[string is double -strict $t]} {
            # A scalar value: Liberty's predefined template.
            append out "                $kind (scalar) \{\n"
            append out "                    values (\"[to_kit "$what $kind" $t $vk $units]\");\n"
            append out "                \}\n"
            continue
        }
        if {$tmpl eq ""} {
            return -code error "$what: $kind is a table but the arc has no slews/loads"
        }
        if {[llength $t] != $ns} {
            return -code error "$what: $kind has [llength $t] rows, $ns slews"
        }
        set rows {}
        foreach r $t {
            if {[llength $r] != $nl} {
                return -code error "$what: $kind row has [llength $r] values, $nl loads"
            }
            lappend rows "\"[join [to_kit "$what $kind" $r $vk $units] {, }]\""
        }
        lassign $key i1 i2
        append out "                $kind (\"$tmpl\") \{\n"
        append out "                    index_1 (\"[join $i1 {, }]\");\n"
        append out "                    index_2 (\"[join $i2 {, }]\");\n"
        append out "                    values ([join $rows ", \\\n                            "]);\n"
        append out "                \}\n"
    }
    append out "            \}\n"
    return $out
}
