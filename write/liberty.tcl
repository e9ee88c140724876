# chargesheet::write -- Liberty writer (templates and tables in
# liberty_tables.tcl, the declared input waveform in liberty_waveform.tcl).
#
# The library header (units, thresholds, derate, nominal and operating
# conditions, delay model, voltage map) is copied from the kit dict of
# ::chargesheet::kit::load, never retyped. Cell values arrive in SI units and
# are converted to the kit's units here (to_kit), and only here.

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
    # cap/time are converted from SI, string is quoted, word is bare,
    # caprange is a complex {lo hi} in farads, receiver the CCS
    # receiver_capacitance group (written after the attributes).
    variable pin_attrs {
        direction         word
        pg_type           word
        voltage_name      string
        capacitance       cap
        rise_capacitance  cap
        fall_capacitance  cap
        rise_capacitance_range caprange
        fall_capacitance_range caprange
        max_capacitance   cap
        max_transition    time
        function          string
        three_state       string
        related_power_pin string
        related_ground_pin string
        driver_waveform_rise string
        driver_waveform_fall string
        receiver_capacitance receiver
    }
    # Timing tables the writer knows, in writing order, and the unit of
    # their values. The CCS receiver tables' rise/fall is the related (input)
    # pin's edge.
    variable table_kinds {
        cell_rise       time
        rise_transition time
        cell_fall       time
        fall_transition time
        receiver_capacitance1_rise cap
        receiver_capacitance2_rise cap
        receiver_capacitance1_fall cap
        receiver_capacitance2_fall cap
    }
    # Arc keys besides the tables; a when group's keys besides its tables
    # (it shares the arc's pins, timing_type and axes).
    variable arc_keys {from to timing_sense timing_type slews loads when_groups}
    variable when_keys {when sdf_cond timing_sense}
    variable cell_keys {name area pins port_order arcs}
}

# liberty lib -- Liberty text of a library.
#   lib: {name LIBNAME kit KITDICT cells {CHARDICT ...} ?char_config CFG?
#         ?driver_waveform WAVE | driver_waveforms TABLES?},
#   CHARDICT as in tests/cases/char_writer_sample.tcl and, with the CCS
#   receiver keys, tests/cases/char_writer_receiver.tcl (SI units); CFG a
#   dict attribute -> value for the char_config group (char_config_text).
#   WAVE: the measure-side waveform dict (the kit's `waveform`); its names
#   are also set on every input pin that names no waveform of its own.
#   TABLES: the tables form read_liberty returns (driver_waveforms), pins
#   as they come (merge_liberty). See liberty_waveform.tcl.
# Result: the text. Errors name the library, waveform, cell, pin or arc at
# fault; a pin naming a waveform the library does not declare is one.
proc ::chargesheet::write::liberty {lib} {
    ::chargesheet::common::require_keys "liberty" $lib {name kit cells}
    set kit [dict get $lib kit]
    set libname [dict get $lib name]
    set what "liberty $libname"
    ::chargesheet::common::require_keys "$what: kit" $kit {header units}
    set header [dict get $kit header]
    set units [dict get $kit units]
    check_units $what $header $units
    set waves [lib_waveforms $what $lib]

    set seen {}
    foreach c [dict get $lib cells] {
        ::chargesheet::common::require_keys "$what: cell" $c {name pins port_order arcs}
        set n [dict get $c name]
        if {$n in $seen} { return -code error "$what: cell $n given twice" }
        lappend seen $n
    }
    if {[dict exists $lib driver_waveform]} {
        dict set lib cells [pins_with_waveform [dict get $lib cells] \
            [dict get $lib driver_waveform names]]
    }

    set out "/* $libname: written by chargesheet (write/liberty.tcl).\n"
    if {[dict exists $kit liberty]} {
        # In the kit's terms only: no path of this machine in a written file.
        append out "   Header read from the kit's [file tail [dict get $kit liberty]]"
        if {[dict exists $kit kit]} { append out " ([dict get $kit kit])" }
        if {[dict exists $kit corner]} { append out ", corner [dict get $kit corner]" }
        append out ".\n"
    }
    append out "   Cells: [join $seen {, }]. */\n"
    append out "library (\"$libname\") \{\n"
    append out [header_text $what $header]
    if {[dict exists $lib char_config]} {
        append out [char_config_text $what [dict get $lib char_config]]
    }
    lassign [templates_text $lib $units] ttext templates
    append out $ttext
    lassign [waveform_text $waves $units] wtext wnames
    append out $wtext
    dict set templates wave $wnames
    foreach c [dict get $lib cells] {
        append out [cell_text $c [dict get $kit header] $units $templates]
    }
    append out "\}\n"
    return $out
}

# merge_liberty lib texts -- one Liberty text holding every cell of the
# per-cell Liberty texts (each written by ::chargesheet::write::liberty with
# the same kit). lib: {name LIBNAME kit KITDICT ?char_config CFG?}. Each text
# is read back and its header compared with the kit's, so files of another
# corner or unit system are refused. char_config: the files' own, which must
# all agree (with CFG too, if given); an error names the file that differs.
# Driver waveforms: the files' own (read_liberty's driver_waveforms), which
# must all agree (same names, equal values), declared once, passed to
# liberty as driver_waveforms; the pins keep their driver_waveform_rise/fall.
proc ::chargesheet::write::merge_liberty {lib texts} {
    ::chargesheet::common::require_keys "merge_liberty" $lib {name kit}
    set kit [dict get $lib kit]
    set what "merge_liberty [dict get $lib name]"
    set cells {}
    set cfg {}
    set from ""
    if {[dict exists $lib char_config]} {
        set cfg [dict get $lib char_config]
        set from "the lib dict"
    }
    set i 0
    foreach text $texts {
        incr i
        set r [read_liberty $text]
        foreach {k got v} [header_mismatch $kit [dict get $r header]] {
            return -code error "$what: file $i ([dict get $r name]) has $k \"$got\", the kit \"$v\""
        }
        set rc [dict get $r char_config]
        if {$from eq ""} {
            set cfg $rc
            set from "file 1 ([dict get $r name])"
        } elseif {![same_config $rc $cfg]} {
            return -code error "$what: file $i ([dict get $r name]) has char_config {$rc}, $from {$cfg}"
        }
        set rw [dict get $r driver_waveforms]
        if {$i == 1} {
            set waves $rw
            set wfrom "file 1 ([dict get $r name])"
        } else {
            set d [waveform_mismatch $rw "file $i ([dict get $r name])" $waves $wfrom]
            if {$d ne ""} { return -code error "$what: $d" }
        }
        lappend cells {*}[dict get $r cells]
    }
    if {!$i} { set waves {} }
    return [liberty [dict create name [dict get $lib name] kit $kit char_config $cfg \
        driver_waveforms $waves cells $cells]]
}

# header_mismatch kit header -- the library attributes of a header read
# back (read_liberty's header) that differ from what the writer takes from
# the kit (thresholds, derate, units, operating conditions, voltage map):
# a flat list {ATTR GOT KIT ...}, GOT "" where absent; empty when all agree.
proc ::chargesheet::write::header_mismatch {kit header} {
    set what "header of [expr {[dict exists $kit library_name] ? [dict get $kit library_name] : "the kit"}]"
    set items [::chargesheet::kit::parse_liberty \
        "library (x) \{ [header_text $what [dict get $kit header]] \}" $what]
    set want [::chargesheet::kit::header_dict [lindex [groups $items library] 0 1]]
    set out {}
    dict for {k v} $want {
        if {![dict exists $header $k] || [dict get $header $k] ne $v} {
            lappend out $k [expr {[dict exists $header $k] ? [dict get $header $k] : {}}] $v
        }
    }
    return $out
}

# same_config a b -- 1 if two char_config dicts hold the same attributes in
# the same order with the same values (as written; lists word by word).
proc ::chargesheet::write::same_config {a b} {
    if {[catch {dict keys $a} ka] || [catch {dict keys $b} kb] || $ka ne $kb} { return 0 }
    dict for {k v} $a {
        if {[lrange $v 0 end] ne [lrange [dict get $b $k] 0 end]} { return 0 }
    }
    return 1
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
        foreach k {driver_waveform_rise driver_waveform_fall} {
            if {![dict exists $a $k]} continue
            set wn [dict get $a $k]
            if {$wn eq "" || ![dict exists $templates wave $wn]} {
                set decl [lsearch -all -inline -not -exact [dict keys [dict get $templates wave]] ""]
                return -code error "$what: $k \"$wn\" is not a waveform the library declares\
                    ([expr {[llength $decl] ? "it declares [join $decl {, }]" : "it declares none"}])"
            }
        }
        append out "        $group (\"$p\") \{\n"
        set rcv ""
        dict for {k kind} $pin_attrs {
            if {![dict exists $a $k]} continue
            set v [dict get $a $k]
            switch -- $kind {
                word   { append out "            $k : $v;\n" }
                string { append out "            $k : \"$v\";\n" }
                caprange { append out "            $k ([join [range_kit "$what $k" $v $units] {, }]);\n" }
                receiver { set rcv [receiver_text $what $v $units $templates] }
                default { append out "            $k : [to_kit "$what $k" $v $kind $units];\n" }
            }
        }
        append out $rcv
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

# range_kit what v units -- a capacitance range {lo hi} (SI) in kit units.
# Error naming `what` unless two numbers with lo <= hi.
proc ::chargesheet::write::range_kit {what v units} {
    if {[catch {llength $v} n] || $n != 2} {
        return -code error "$what: \"$v\" is not two numbers {lo hi}"
    }
    set k [to_kit $what $v cap $units]
    lassign $v lo hi
    if {$lo > $hi} {
        return -code error "$what: lo $lo > hi $hi"
    }
    return $k
}
