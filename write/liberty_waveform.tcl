# chargesheet::write -- the library's declared input waveform in Liberty:
# normalized_driver_waveform groups (with their lu_table_template,
# input_net_transition x normalized_voltage) and the pins'
# driver_waveform_rise / driver_waveform_fall.
#
# One form inside the writer, the TABLES form, which is also what
# read_liberty returns as `driver_waveforms`:
#   {NAME {slews {S ...} levels {L ...} times {{T ...} ...}} ...}
# SI seconds; a row of times per slew, one time per level; NAME "" is the
# library's unnamed (default) waveform. The measure-side dict (the kit's
# `waveform`: name kind recipe slews names {rise N fall N} rise {levels tau}
# fall {levels tau}) enters through waveform_tables (times = slew * tau);
# merge_liberty passes the files' tables form as it was read back.
#
# Written: slews as the delay tables' axes (kit time units, 6 digits, so the
# axes agree), levels and times to 10 digits; each row is its shape
# (times / slew) scaled to the slew as written, so that row / index_1 is the
# shape exactly and a re-write of a read-back waveform gives the same text.

package require Tcl 8.6
package require chargesheet::common
package provide chargesheet::write 0.1

namespace eval ::chargesheet::write {}

# wave_num x -- a waveform level or time as written (10 significant digits).
proc ::chargesheet::write::wave_num {x} {
    return [format %.10g $x]
}

# wave_rising what name list ?first? -- error unless list is numbers, strictly
# increasing, and (when first is given) starting at first.
proc ::chargesheet::write::wave_rising {what name list {first ""}} {
    foreach x $list {
        if {![string is double -strict $x] || $x != $x} {
            return -code error "$what: $name \"$x\" is not a number"
        }
    }
    if {[llength $list] < 2} {
        return -code error "$what: $name has [llength $list] values, at least 2 needed"
    }
    if {$first ne "" && [lindex $list 0] != $first} {
        return -code error "$what: $name must start at $first ([join $list { }])"
    }
    for {set i 1} {$i < [llength $list]} {incr i} {
        if {!([lindex $list $i] > [lindex $list $i-1])} {
            return -code error "$what: $name not increasing ([join $list { }])"
        }
    }
}

# waveform_tables what wave -- the measure-side waveform dict (file header)
# as the tables form, one entry per distinct name of wave's `names`.
#   what: "liberty LIB". Checks: names has rise and fall; each edge's levels
#   start at 0, end at 1 and increase; tau starts at 0, increases and is as
#   long as levels; slews are positive and increase; one name for both edges
#   only with the same levels and tau. Errors name the library, the waveform
#   and the edge.
proc ::chargesheet::write::waveform_tables {what wave} {
    if {[catch {dict size $wave}]} {
        return -code error "$what: driver_waveform is not a dict"
    }
    set wn [expr {[dict exists $wave name] ? [dict get $wave name] : "?"}]
    set what "$what: driver_waveform $wn"
    ::chargesheet::common::require_keys $what $wave {name slews names rise fall}
    set names [dict get $wave names]
    if {[catch {dict size $names}] || [lsort [dict keys $names]] ne {fall rise}} {
        return -code error "$what: names must be {rise NAME fall NAME}, got {$names}"
    }
    set slews [dict get $wave slews]
    wave_rising $what slews $slews
    if {!([lindex $slews 0] > 0)} {
        return -code error "$what: slews must be positive ([join $slews { }])"
    }
    set out [dict create]
    foreach edge {rise fall} {
        set w "$what $edge"
        set e [dict get $wave $edge]
        ::chargesheet::common::require_keys $w $e {levels tau}
        set levels [dict get $e levels]
        set tau [dict get $e tau]
        wave_rising $w levels $levels 0
        if {[lindex $levels end] != 1} {
            return -code error "$w: levels must end at 1 ([join $levels { }])"
        }
        wave_rising $w tau $tau 0
        if {[llength $tau] != [llength $levels]} {
            return -code error "$w: tau has [llength $tau] values, levels [llength $levels]"
        }
        set name [dict get $names $edge]
        if {$name eq "" || [string first \" $name] >= 0} {
            return -code error "$w: \"$name\" is not a waveform name"
        }
        set t [dict create slews $slews levels $levels \
            times [lmap s $slews { lmap x $tau { expr {$s * $x} } }]]
        if {[dict exists $out $name] && ![same_waveforms [list $name [dict get $out $name]] [list $name $t]]} {
            return -code error "$what: rise and fall are both named $name but differ"
        }
        dict set out $name $t
    }
    return $out
}

# waveform_check what waves -- error unless waves is the tables form:
# per name, slews positive and increasing, levels from 0 to 1 increasing,
# one row of times per slew, as long as levels, from 0 increasing.
# what: "liberty LIB"; errors name it and the waveform.
proc ::chargesheet::write::waveform_check {what waves} {
    if {[catch {dict size $waves}]} {
        return -code error "$what: driver_waveforms is not a dict {NAME {slews levels times} ...}"
    }
    dict for {name t} $waves {
        set w "$what: driver_waveform \"$name\""
        if {[string first \" $name] >= 0} { return -code error "$w: not a waveform name" }
        if {[catch {dict keys $t} ks] || [lsort $ks] ne {levels slews times}} {
            return -code error "$w: not a dict {slews {...} levels {...} times {...}}"
        }
        set slews [dict get $t slews]
        set levels [dict get $t levels]
        wave_rising $w slews $slews
        if {!([lindex $slews 0] > 0)} {
            return -code error "$w: slews must be positive ([join $slews { }])"
        }
        wave_rising $w levels $levels 0
        if {[lindex $levels end] != 1} {
            return -code error "$w: levels must end at 1 ([join $levels { }])"
        }
        set rows [dict get $t times]
        if {[llength $rows] != [llength $slews]} {
            return -code error "$w: times has [llength $rows] rows, [llength $slews] slews"
        }
        foreach r $rows s $slews {
            if {[llength $r] != [llength $levels]} {
                return -code error "$w: times row at slew $s has [llength $r] values, [llength $levels] levels"
            }
            wave_rising "$w at slew $s" times $r 0
        }
    }
}

# lib_waveforms what lib -- the library's waveforms in the tables form,
# checked, from lib's `driver_waveform` (measure-side) or `driver_waveforms`
# (tables form); an empty dict when it has neither. Both is an error.
proc ::chargesheet::write::lib_waveforms {what lib} {
    set one [dict exists $lib driver_waveform]
    set two [dict exists $lib driver_waveforms]
    if {$one && $two} {
        return -code error "$what: give driver_waveform or driver_waveforms, not both"
    }
    set waves [dict create]
    if {$one} { set waves [waveform_tables $what [dict get $lib driver_waveform]] }
    if {$two} { set waves [dict get $lib driver_waveforms] }
    waveform_check $what $waves
    return $waves
}

# pins_with_waveform cells names -- the cells with driver_waveform_rise /
# driver_waveform_fall set from names {rise NAME fall NAME} on every input
# pin (direction input, not a pg pin) that does not name its own.
proc ::chargesheet::write::pins_with_waveform {cells names} {
    lmap c $cells {
        set pins [dict get $c pins]
        dict for {p a} $pins {
            if {[dict exists $a pg_type] || ![dict exists $a direction]
                    || [dict get $a direction] ne "input"} continue
            foreach edge {rise fall} {
                if {![dict exists $a driver_waveform_$edge]} {
                    dict set pins $p driver_waveform_$edge [dict get $names $edge]
                }
            }
        }
        dict replace $c pins $pins
    }
}

# waveform_text waves units -- library-level text of the waveforms (tables
# form, checked): one lu_table_template per size (cs_wave_<n1>x<n2>,
# placeholder axes 1..n as the kit's), then one normalized_driver_waveform
# group per name, in the dict's order.
# Result: {TEXT {NAME TEMPLATE ...}}.
proc ::chargesheet::write::waveform_text {waves units} {
    set f [dict get $units time]
    set sizes {}
    set names [dict create]
    set groups ""
    dict for {name t} $waves {
        set slews [dict get $t slews]
        set levels [dict get $t levels]
        set tmpl "cs_wave_[llength $slews]x[llength $levels]"
        if {$tmpl ni $sizes} { lappend sizes $tmpl }
        dict set names $name $tmpl
        set index [lmap s $slews { num [expr {$s / $f}] }]
        set rows {}
        foreach r [dict get $t times] s $slews k $index {
            lappend rows "\"[join [lmap x $r { wave_num [expr {$k * ($x / $s)}] }] {, }]\""
        }
        append groups "    normalized_driver_waveform (\"$tmpl\") \{\n"
        if {$name ne ""} { append groups "        driver_waveform_name : \"$name\";\n" }
        append groups "        index_1 (\"[join $index {, }]\");\n"
        append groups "        index_2 (\"[join [lmap l $levels { wave_num $l }] {, }]\");\n"
        append groups "        values ([join $rows ", \\\n                "]);\n"
        append groups "    \}\n"
    }
    set out ""
    foreach tmpl $sizes {
        regexp {_(\d+)x(\d+)$} $tmpl -> n1 n2
        set i1 {}
        set i2 {}
        for {set i 1} {$i <= $n1} {incr i} { lappend i1 $i }
        for {set i 1} {$i <= $n2} {incr i} { lappend i2 $i }
        append out "    lu_table_template (\"$tmpl\") \{\n"
        append out "        variable_1 : input_net_transition;\n"
        append out "        variable_2 : normalized_voltage;\n"
        append out "        index_1 (\"[join $i1 {, }]\");\n"
        append out "        index_2 (\"[join $i2 {, }]\");\n"
        append out "    \}\n"
    }
    return [list "$out$groups" $names]
}

# read_waveforms items templates scale libname -- the library's
# normalized_driver_waveform groups in the tables form (SI; levels as
# written); an unnamed group under the name "". Each must use a template on
# input_net_transition x normalized_voltage and have a values row per
# index_1 value, one value per index_2 value; a name given twice is an error.
proc ::chargesheet::write::read_waveforms {items templates scale libname} {
    set out [dict create]
    foreach g [groups $items normalized_driver_waveform] {
        lassign $g gargs gb
        set a [attrs $gb]
        set name [expr {[dict exists $a driver_waveform_name] ? [dict get $a driver_waveform_name] : ""}]
        set w "read_liberty $libname: normalized_driver_waveform \"$name\""
        if {[dict exists $out $name]} { return -code error "$w: declared twice" }
        set tmpl [lindex $gargs 0]
        if {![dict exists $templates $tmpl]} {
            return -code error "$w: unknown template $tmpl"
        }
        set td [dict get $templates $tmpl]
        foreach {v want} {variable_1 input_net_transition variable_2 normalized_voltage} {
            if {![dict exists $td $v] || [dict get $td $v] ne $want} {
                return -code error "$w: template $tmpl $v is not $want"
            }
        }
        foreach ix {index_1 index_2} {
            set c [complex $gb $ix]
            if {[llength $c]} { dict set td $ix [split_numbers [lindex $c 0 0]] }
        }
        set rows [lmap r [lindex [complex $gb values] 0] { split_numbers $r }]
        set slews [dict get $td index_1]
        set levels [dict get $td index_2]
        if {[llength $rows] != [llength $slews]} {
            return -code error "$w: [llength $rows] rows, index_1 [llength $slews]"
        }
        foreach r $rows {
            if {[llength $r] != [llength $levels]} {
                return -code error "$w: a row has [llength $r] values, index_2 [llength $levels]"
            }
        }
        dict set out $name [dict create slews [lmap s $slews { expr {$s * [dict get $scale time]} }] \
            levels $levels times [lmap r $rows { lmap x $r { expr {$x * [dict get $scale time]} } }]]
    }
    return $out
}

# same_waveforms a b -- 1 if two tables forms declare the same names (in
# any order) with numerically equal slews, levels and times.
proc ::chargesheet::write::same_waveforms {a b} {
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} { return 0 }
    dict for {name t} $a {
        foreach k {slews levels times} {
            set x [concat {*}[dict get $t $k]]
            set y [concat {*}[dict get $b $name $k]]
            if {[llength $x] != [llength $y]} { return 0 }
            foreach u $x v $y { if {$u != $v} { return 0 } }
        }
    }
    return 1
}

# waveform_mismatch a alabel b blabel -- "" if two tables forms agree
# (same_waveforms), else what differs, naming both sides by their labels:
# the names each declares, or the first name whose values differ.
proc ::chargesheet::write::waveform_mismatch {a alabel b blabel} {
    if {[same_waveforms $a $b]} { return "" }
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} {
        return "$alabel declares driver waveforms {[dict keys $a]}, $blabel {[dict keys $b]}"
    }
    dict for {name t} $a {
        if {![same_waveforms [list $name $t] [list $name [dict get $b $name]]]} {
            return "$alabel has driver waveform \"$name\" other than $blabel's"
        }
    }
}
