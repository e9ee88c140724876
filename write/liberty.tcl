# chargesheet::write -- Liberty writer.
#
# The library header (units, thresholds, derate, nominal and operating
# conditions, delay model, voltage map) is copied from the kit dict of
# ::chargesheet::kit::load, never retyped. Cell values arrive in SI units and
# are converted to the kit's units here, and only here.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::kit
package provide chargesheet::write 0.1

namespace eval ::chargesheet::write {
    # Library attributes taken from the kit header, in writing order:
    # {name how required}. how: simple, unit (complex unit pair), map
    # (voltage_map entries), opcond (operating_conditions groups).
    variable header_attrs {
        technology                      complex 0
        delay_model                     simple 1
        bus_naming_style                simple 0
        time_unit                       simple 1
        voltage_unit                    simple 1
        current_unit                    simple 1
        pulling_resistance_unit         simple 1
        leakage_power_unit              simple 1
        capacitive_load_unit            unit   1
        input_threshold_pct_rise        simple 1
        input_threshold_pct_fall        simple 1
        output_threshold_pct_rise       simple 1
        output_threshold_pct_fall       simple 1
        slew_lower_threshold_pct_rise   simple 1
        slew_lower_threshold_pct_fall   simple 1
        slew_upper_threshold_pct_rise   simple 1
        slew_upper_threshold_pct_fall   simple 1
        slew_derate_from_library        simple 1
        nom_process                     simple 1
        nom_temperature                 simple 1
        nom_voltage                     simple 1
        voltage_map                     map    1
        operating_conditions            opcond 1
        default_operating_conditions    simple 1
        default_max_transition          simple 0
        default_input_pin_cap           simple 0
        default_output_pin_cap          simple 0
        default_inout_pin_cap           simple 0
        default_fanout_load             simple 0
        default_cell_leakage_power      simple 0
        default_leakage_power_density   simple 0
    }
    # Pin attributes the writer knows, in writing order, with their kind:
    # cap/time are converted from SI, string is quoted, word is bare.
    variable pin_attrs {
        direction         word
        pg_type           word
        voltage_name      string
        capacitance       cap
        rise_capacitance  cap
        fall_capacitance  cap
        max_capacitance   cap
        max_transition    time
        function          string
        three_state       string
        related_power_pin string
        related_ground_pin string
    }
    # Timing tables the writer knows and the unit of their values.
    variable table_kinds {
        cell_rise       time
        rise_transition time
        cell_fall       time
        fall_transition time
    }
    # Arc keys besides the tables.
    variable arc_keys {from to timing_sense timing_type slews loads}
    variable cell_keys {name area pins port_order arcs}
}

# liberty lib -- Liberty text of a library.
#   lib: {name LIBNAME kit KITDICT cells {CHARDICT ...}}, CHARDICT as in
#   tests/cases/char_writer_sample.tcl (SI units).
# Result: the text. Errors name the cell, pin or arc at fault.
proc ::chargesheet::write::liberty {lib} {
    ::chargesheet::common::require_keys "liberty" $lib {name kit cells}
    set kit [dict get $lib kit]
    set libname [dict get $lib name]
    set what "liberty $libname"
    ::chargesheet::common::require_keys "$what: kit" $kit {header units}
    set header [dict get $kit header]
    set units [dict get $kit units]
    check_units $what $header $units

    set seen {}
    foreach c [dict get $lib cells] {
        ::chargesheet::common::require_keys "$what: cell" $c {name pins port_order arcs}
        set n [dict get $c name]
        if {$n in $seen} { return -code error "$what: cell $n given twice" }
        lappend seen $n
    }

    set out "/* $libname: written by chargesheet (write/liberty.tcl).\n"
    if {[dict exists $kit liberty]} {
        append out "   Header copied from [dict get $kit liberty]"
        if {[dict exists $kit corner]} { append out ", corner [dict get $kit corner]" }
        append out ".\n"
    }
    append out "   Cells: [join $seen {, }]. */\n"
    append out "library (\"$libname\") \{\n"
    append out [header_text $what $header]

    # One template per distinct pair of axes, shared by every cell.
    set templates [dict create]
    foreach c [dict get $lib cells] {
        foreach arc [dict get $c arcs] {
            if {![dict exists $arc slews]} continue
            set key [axes_key $arc $units]
            if {![dict exists $templates $key]} {
                lassign $key i1 i2
                set name "cs_del_[llength $i1]x[llength $i2]_[expr {[dict size $templates] + 1}]"
                dict set templates $key $name
                append out "    lu_table_template (\"$name\") \{\n"
                append out "        variable_1 : input_net_transition;\n"
                append out "        variable_2 : total_output_net_capacitance;\n"
                append out "        index_1 (\"[join $i1 {, }]\");\n"
                append out "        index_2 (\"[join $i2 {, }]\");\n"
                append out "    \}\n"
            }
        }
    }
    foreach c [dict get $lib cells] {
        append out [cell_text $c [dict get $kit header] $units $templates]
    }
    append out "\}\n"
    return $out
}

# merge_liberty lib texts -- one Liberty text holding every cell of the
# per-cell Liberty texts (each written by ::chargesheet::write::liberty with
# the same kit). lib: {name LIBNAME kit KITDICT}. Each text is read back and
# its header compared with the kit's, so files of another corner or unit
# system are refused.
proc ::chargesheet::write::merge_liberty {lib texts} {
    ::chargesheet::common::require_keys "merge_liberty" $lib {name kit}
    set kit [dict get $lib kit]
    set what "merge_liberty [dict get $lib name]"
    set items [::chargesheet::kit::parse_liberty \
        "library (x) \{ [header_text $what [dict get $kit header]] \}" $what]
    set want [::chargesheet::kit::header_dict [lindex [groups $items library] 0 1]]
    set cells {}
    set i 0
    foreach text $texts {
        incr i
        set r [read_liberty $text]
        set got [dict get $r header]
        dict for {k v} $want {
            if {![dict exists $got $k] || [dict get $got $k] ne $v} {
                return -code error "$what: file $i ([dict get $r name]) has $k\
                    \"[expr {[dict exists $got $k] ? [dict get $got $k] : {}}]\", the kit \"$v\""
            }
        }
        lappend cells {*}[dict get $r cells]
    }
    return [liberty [dict create name [dict get $lib name] kit $kit cells $cells]]
}

# check_units what header units -- the kit's SI unit factors must agree with
# its own header (a pF/fF slip would otherwise scale every value silently).
proc ::chargesheet::write::check_units {what header units} {
    set h [::chargesheet::kit::units $header $what]
    foreach k {time cap} {
        if {![dict exists $units $k]} { return -code error "$what: kit units have no $k" }
        set u [dict get $units $k]
        if {abs($u - [dict get $h $k]) > 1e-9 * abs([dict get $h $k])} {
            return -code error "$what: kit units $k $u disagrees with the kit header ([dict get $h $k])"
        }
    }
}

# header_text what header -- library-level lines from the kit header.
proc ::chargesheet::write::header_text {what header} {
    variable header_attrs
    set out ""
    foreach {k how req} $header_attrs {
        if {![dict exists $header $k]} {
            if {$req} { return -code error "$what: kit header has no $k" }
            continue
        }
        set v [dict get $header $k]
        switch -- $how {
            simple  { append out "    $k : [lib_value $v];\n" }
            complex { append out "    $k ([join [lmap a $v {lib_value $a}] {, }]);\n" }
            unit    { append out "    $k ([lindex $v 0], [lib_value [lindex $v 1]]);\n" }
            map {
                dict for {n x} $v { append out "    $k (\"[unquote $n]\", $x);\n" }
            }
            opcond {
                dict for {n oc} $v {
                    append out "    $k (\"[unquote $n]\") \{\n"
                    dict for {a x} $oc { append out "        $a : [lib_value $x];\n" }
                    append out "    \}\n"
                }
            }
        }
    }
    return $out
}

# lib_value v -- a number bare, anything else quoted.
proc ::chargesheet::write::lib_value {v} {
    set v [unquote $v]
    if {[string is double -strict $v]} { return $v }
    return "\"$v\""
}

# num x -- a number in kit units as written (6 significant digits).
proc ::chargesheet::write::num {x} {
    return [format %.6g $x]
}

# to_kit what values kind units -- SI number(s) to kit units, formatted;
# kind time|cap. Error naming `what` on a non-number.
proc ::chargesheet::write::to_kit {what values kind units} {
    set f [dict get $units $kind]
    lmap v $values {
        if {![string is double -strict $v] || $v != $v} {
            return -code error "$what: \"$v\" is not a number"
        }
        num [expr {$v / $f}]
    }
}

# axes_key arc units -- {index_1 index_2} of an arc in kit units, checked.
proc ::chargesheet::write::axes_key {arc units} {
    set what "arc [dict get $arc from]->[dict get $arc to]"
    foreach {k kind} {slews time loads cap} {
        set ax [dict get $arc $k]
        if {[llength $ax] < 1} { return -code error "$what: empty $k" }
        for {set i 1} {$i < [llength $ax]} {incr i} {
            if {!([lindex $ax $i] > [lindex $ax $i-1])} {
                return -code error "$what: $k not increasing ($ax)"
            }
        }
        lappend key [to_kit "$what $k" $ax $kind $units]
    }
    return $key
}

# cell_text cell header units templates -- one cell group.
proc ::chargesheet::write::cell_text {cell header units templates} {
    variable pin_attrs
    variable cell_keys
    set name [dict get $cell name]
    foreach k [dict keys $cell] {
        if {$k ni $cell_keys} {
            return -code error "cell $name: no Liberty rule for key $k"
        }
    }
    set pins [dict get $cell pins]
    set order [dict get $cell port_order]
    if {[lsort $order] ne [lsort [dict keys $pins]]} {
        return -code error "cell $name: port_order {$order} does not match pins {[dict keys $pins]}"
    }
    # The primary rails every signal pin relates to.
    set rails [dict create]
    dict for {p a} $pins {
        if {[dict exists $a pg_type]} {
            set t [dict get $a pg_type]
            if {$t eq "primary_power"} { dict set rails related_power_pin $p }
            if {$t eq "primary_ground"} { dict set rails related_ground_pin $p }
        }
    }
    set vmap [dict get $header voltage_map]
    set arcs_by_pin [dict create]
    foreach arc [dict get $cell arcs] {
        ::chargesheet::common::require_keys "cell $name arc" $arc {from to timing_type}
        set to [dict get $arc to]
        set from [dict get $arc from]
        foreach p [list $from $to] {
            if {![dict exists $pins $p]} {
                return -code error "cell $name: arc $from->$to names unknown pin $p"
            }
        }
        dict lappend arcs_by_pin $to $arc
    }

    set out "    cell (\"$name\") \{\n"
    if {[dict exists $cell area]} { append out "        area : [num [dict get $cell area]];\n" }
    foreach p $order {
        set a [dict get $pins $p]
        set what "cell $name pin $p"
        if {[dict exists $a pg_type]} {
            set group pg_pin
            if {![dict exists $a voltage_name]} { dict set a voltage_name $p }
            if {![dict exists $vmap [dict get $a voltage_name]]} {
                return -code error "$what: voltage_name [dict get $a voltage_name] not in the kit's voltage_map"
            }
        } else {
            set group pin
            foreach k {related_power_pin related_ground_pin} {
                if {![dict exists $a $k]} {
                    if {![dict exists $rails $k]} {
                        return -code error "$what: the cell has no pg pin for $k"
                    }
                    dict set a $k [dict get $rails $k]
                }
            }
        }
        foreach k [dict keys $a] {
            if {![dict exists $pin_attrs $k]} {
                return -code error "$what: no Liberty rule for key $k"
            }
        }
        append out "        $group (\"$p\") \{\n"
        dict for {k kind} $pin_attrs {
            if {![dict exists $a $k]} continue
            set v [dict get $a $k]
            switch -- $kind {
                word   { append out "            $k : $v;\n" }
                string { append out "            $k : \"$v\";\n" }
                default { append out "            $k : [to_kit "$what $k" $v $kind $units];\n" }
            }
        }
        if {[dict exists $arcs_by_pin $p]} {
            foreach arc [dict get $arcs_by_pin $p] {
                append out [timing_text "cell $name" $arc $units $templates]
            }
        }
        append out "        \}\n"
    }
    append out "    \}\n"
    return $out
}

# timing_text what arc units templates -- one timing group.
proc ::chargesheet::write::timing_text {what arc units templates} {
    variable table_kinds
    variable arc_keys
    set what "$what arc [dict get $arc from]->[dict get $arc to]"
    foreach k [dict keys $arc] {
        if {$k ni $arc_keys && ![dict exists $table_kinds $k]} {
            return -code error "$what: no Liberty rule for key $k"
        }
    }
    set out "            timing () \{\n"
    append out "                related_pin : \"[dict get $arc from]\";\n"
    if {[dict exists $arc timing_sense]} {
        append out "                timing_sense : [dict get $arc timing_sense];\n"
    }
    append out "                timing_type : [dict get $arc timing_type];\n"
    set tmpl ""
    if {[dict exists $arc slews]} {
        set key [axes_key $arc $units]
        set tmpl [dict get $templates $key]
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
