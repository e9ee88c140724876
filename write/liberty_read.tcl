# chargesheet::write -- Liberty reader, good enough for the files this
# package writes: read_liberty gives the writer's dict shape again, in SI
# units, so that tests and value gates compare written entries with
# simulations. The parser, header and unit rules are the kit package's.

package require Tcl 8.6
package require chargesheet::common
package require chargesheet::kit
package provide chargesheet::write 0.1

namespace eval ::chargesheet::write {}

# The statement tree is the kit's (::chargesheet::kit::parse_liberty):
#   {simple NAME VALUE} {complex NAME ARGS} {group TYPE {ARGS ITEMS}}.

# groups items type -- {args items} of each group of that type.
proc ::chargesheet::write::groups {items type} {
    lmap s $items {
        if {[lindex $s 0] ne "group" || [lindex $s 1] ne $type} continue
        lindex $s 2
    }
}

# attrs items -- dict of the simple attributes (the last one wins).
proc ::chargesheet::write::attrs {items} {
    set d [dict create]
    foreach s $items {
        if {[lindex $s 0] eq "simple"} { dict set d [lindex $s 1] [lindex $s 2] }
    }
    return $d
}

# complex items name -- args of each complex attribute called name.
proc ::chargesheet::write::complex {items name} {
    lmap s $items {
        if {[lindex $s 0] ne "complex" || [lindex $s 1] ne $name} continue
        lindex $s 2
    }
}

# unquote t -- a string without surrounding double quotes.
proc ::chargesheet::write::unquote {t} {
    return [string trim $t \"]
}

# read_liberty text -- a Liberty text written by ::chargesheet::write::liberty
# back into dict form, in SI units:
#   {name LIB header {library attributes, raw, as in the kit dict}
#    units {time s cap F ...} char_config {ATTR VALUE ...}
#    driver_waveforms {NAME {slews {S ...} levels {L ...} times {{T ...} ...}} ...}
#    cells {CELLDICT ...}}
# with each CELLDICT as the characterisation dict the writer takes (name area
# pins port_order arcs), pins carrying what the file says (pg pins also
# voltage_name, signal pins related_power_pin/related_ground_pin; capacitance
# ranges as {lo hi}, order not checked; receiver_capacitance as a dict
# {slews {...} receiver_capacitance1_rise {...} ...}). char_config: simple
# values as written, complex ones as lists; empty if the file has none.
# driver_waveforms: the normalized_driver_waveform groups (SI, a row of
# times per slew; liberty_waveform.tcl), an empty dict if none; input pins
# keep their driver_waveform_rise/fall.
proc ::chargesheet::write::read_liberty {text} {
    set top [::chargesheet::kit::parse_liberty $text read_liberty closed]
    set libs [groups $top library]
    if {[llength $libs] != 1 || !$closed} {
        return -code error "read_liberty: expected one complete library group"
    }
    lassign [lindex $libs 0] libargs body
    set libname [lindex $libargs 0]
    set header [::chargesheet::kit::header_dict $body]
    set units [::chargesheet::kit::units $header "read_liberty $libname"]
    set templates [dict create]
    foreach t [groups $body lu_table_template] {
        lassign $t targs tb
        set tv [attrs $tb]
        set td [dict create]
        foreach v {variable_1 variable_2} {
            if {[dict exists $tv $v]} { dict set td $v [dict get $tv $v] }
        }
        foreach ix {index_1 index_2} {
            set a [complex $tb $ix]
            if {[llength $a]} { dict set td $ix [split_numbers [lindex $a 0 0]] }
        }
        dict set templates [lindex $targs 0] $td
    }
    set cells {}
    foreach c [groups $body cell] {
        lappend cells [read_cell $c $templates $units]
    }
    return [dict create name $libname header $header units $units \
        char_config [read_char_config $body $libname] \
        driver_waveforms [read_waveforms $body $templates $units $libname] cells $cells]
}

# read_char_config items libname -- the library's char_config group as a
# dict attribute -> value (simple: as written; complex: the list of args).
proc ::chargesheet::write::read_char_config {items libname} {
    set gs [groups $items char_config]
    if {[llength $gs] > 1} {
        return -code error "read_liberty $libname: [llength $gs] char_config groups"
    }
    set cfg [dict create]
    foreach s [lindex $gs 0 1] {
        lassign $s kind name value
        if {$kind eq "group"} {
            return -code error "read_liberty $libname: char_config group $name not supported"
        }
        dict set cfg $name $value
    }
    return $cfg
}

# split_numbers s -- "1, 2, 3" as a list.
proc ::chargesheet::write::split_numbers {s} {
    lmap x [split $s ,] { string trim $x }
}

# read_cell group templates scale -- one cell group as a characterisation dict.
proc ::chargesheet::write::read_cell {c templates scale} {
    variable pin_attrs
    lassign $c cargs body
    set name [lindex $cargs 0]
    set ca [attrs $body]
    set cell [dict create name $name]
    if {[dict exists $ca area]} { dict set cell area [dict get $ca area] }
    set pins [dict create]
    set order {}
    set arcs {}
    foreach s $body {
        lassign $s skind kind value
        if {$skind ne "group" || $kind ni {pin pg_pin}} continue
        lassign $value pargs pbody
        set pin [lindex $pargs 0]
        lappend order $pin
        set pd [dict create]
        dict for {k v} [attrs $pbody] {
            if {[dict exists $pin_attrs $k]} {
                set v [from_kit $v [dict get $pin_attrs $k] $scale]
            }
            dict set pd $k $v
        }
        set what "cell $name pin $pin"
        dict for {k kind} $pin_attrs {
            if {$kind ne "caprange"} continue
            set a [complex $pbody $k]
            if {![llength $a]} continue
            if {[llength [lindex $a end]] != 2} {
                return -code error "read_liberty $what: $k has [llength [lindex $a end]] values, not 2"
            }
            dict set pd $k [from_kit [lindex $a end] cap $scale]
        }
        set rg [groups $pbody receiver_capacitance]
        if {[llength $rg] > 1} {
            return -code error "read_liberty $what: [llength $rg] receiver_capacitance groups"
        }
        if {[llength $rg]} {
            dict set pd receiver_capacitance [read_receiver [lindex $rg 0] $what $templates $scale]
        }
        dict set pins $pin $pd
        set timings [lmap t [groups $pbody timing] {
            read_timing $t $pin "cell $name pin $pin" $templates $scale
        }]
        lappend arcs {*}[fold_when_groups $timings "cell $name pin $pin"]
    }
    dict set cell pins $pins
    dict set cell port_order $order
    dict set cell arcs $arcs
    return $cell
}

# fold_when_groups timings what -- the timing groups of one pin as the
# writer's arcs: a group with `when` goes into the `when_groups` of the
# group without `when` of the same related pin and timing_type (in file
# order; of several such groups, the one of the when group's own
# timing_sense: an arc written as one group per sense), keeping when,
# sdf_cond, timing_sense and its tables; its axes must be the default
# group's. A conditional group without a default group is an error naming
# the arc.
proc ::chargesheet::write::fold_when_groups {timings what} {
    variable when_keys
    variable table_kinds
    set arcs {}
    foreach a $timings {
        if {![dict exists $a when]} { lappend arcs $a }
    }
    foreach a $timings {
        if {![dict exists $a when]} continue
        set w "read_liberty $what timing from [dict get $a from] when \"[dict get $a when]\""
        set ks [lsearch -all -exact [lmap d $arcs {
            expr {[dict get $d from] eq [dict get $a from]
                && [dict get $d timing_type] eq [dict get $a timing_type]}
        }] 1]
        if {![llength $ks]} { return -code error "$w: no timing group without `when` for this arc" }
        set k [lindex $ks 0]
        if {[llength $ks] > 1} {
            set k [lsearch -inline [lmap i $ks {
                expr {[dict get [lindex $arcs $i] timing_sense] eq [dict get $a timing_sense] ? $i : [continue]}
            }] *]
            if {$k eq ""} {
                return -code error "$w: [llength $ks] timing groups without `when` for this arc, none [dict get $a timing_sense]"
            }
        }
        set d [lindex $arcs $k]
        foreach ax {slews loads} {
            if {[dict exists $a $ax] && (![dict exists $d $ax] || [dict get $d $ax] ne [dict get $a $ax])} {
                return -code error "$w: other $ax than the default group's"
            }
        }
        set g [dict filter $a script {key v} {
            expr {$key in $when_keys || [dict exists $table_kinds $key]}
        }]
        dict lappend d when_groups $g
        lset arcs $k $d
    }
    return $arcs
}

# read_receiver group what templates scale -- a pin-level receiver_capacitance
# group as {slews {S ...} TABLE {C ...} ...} (SI, tables in file order).
proc ::chargesheet::write::read_receiver {g what templates scale} {
    variable receiver_tables
    set r [dict create]
    foreach s [lindex $g 1] {
        lassign $s skind kind value
        if {$skind ne "group"} continue
        if {$kind ni $receiver_tables} {
            return -code error "read_liberty $what: unknown receiver_capacitance table $kind"
        }
        lassign $value targs tb
        set tmpl [lindex $targs 0]
        if {![dict exists $templates $tmpl]} {
            return -code error "read_liberty $what: $kind uses unknown template $tmpl"
        }
        set td [dict get $templates $tmpl]
        if {[dict exists $td variable_2] || ![dict exists $td variable_1]
                || [dict get $td variable_1] ne "input_net_transition"} {
            return -code error "read_liberty $what: $kind template $tmpl is not 1-D on input_net_transition"
        }
        set a [complex $tb index_1]
        if {[llength $a]} { dict set td index_1 [split_numbers [lindex $a 0 0]] }
        set vals [split_numbers [lindex [complex $tb values] 0 0]]
        set idx [dict get $td index_1]
        if {[llength $vals] != [llength $idx]} {
            return -code error "read_liberty $what: $kind has [llength $vals] values, index_1 [llength $idx]"
        }
        set slews [from_kit $idx time $scale]
        if {[dict exists $r slews] && [dict get $r slews] ne $slews} {
            return -code error "read_liberty $what: $kind has other slews than the group's first table"
        }
        dict set r slews $slews
        dict set r $kind [from_kit $vals cap $scale]
    }
    return $r
}

# read_timing group to what templates scale -- one timing group as an arc dict.
proc ::chargesheet::write::read_timing {t to what templates scale} {
    variable table_kinds
    set tb [lindex $t 1]
    set arc [dict create]
    dict for {k v} [attrs $tb] {
        if {$k eq "related_pin"} { set k from }
        dict set arc $k $v
    }
    dict set arc to $to
    if {[dict exists $arc from]} { append what " timing from [dict get $arc from]" }
    foreach g $tb {
        lassign $g gkind kind value
        if {$gkind ne "group"} continue
        if {![dict exists $table_kinds $kind]} {
            return -code error "read_liberty $what: unknown table $kind"
        }
        lassign $value gargs gb
        set tmpl [lindex $gargs 0]
        set rows [lmap r [lindex [complex $gb values] 0] { split_numbers $r }]
        if {$tmpl eq "scalar"} {
            dict set arc $kind [from_kit [lindex $rows 0 0] [dict get $table_kinds $kind] $scale]
            continue
        }
        if {![dict exists $templates $tmpl]} {
            return -code error "read_liberty $what: $kind uses unknown template $tmpl"
        }
        set td [dict get $templates $tmpl]
        foreach ix {index_1 index_2} {
            set a [complex $gb $ix]
            if {[llength $a]} {
                dict set td $ix [split_numbers [lindex $a 0 0]]
            }
        }
        if {![dict exists $td variable_2]} {
            return -code error "read_liberty $what: $kind template $tmpl is not 2-D"
        }
        # As the file has it: a row per index_1 value, each row as long as
        # index_2, every row (a short row anywhere would be read shifted).
        set n1 [llength [dict get $td index_1]]
        set n2 [llength [dict get $td index_2]]
        if {[llength $rows] != $n1} {
            return -code error "read_liberty $what: $kind has [llength $rows] rows, index_1 $n1 values"
        }
        for {set i 0} {$i < [llength $rows]} {incr i} {
            if {[llength [lindex $rows $i]] != $n2} {
                return -code error "read_liberty $what: $kind row $i has [llength [lindex $rows $i]] values, index_2 $n2"
            }
        }
        # Rows follow variable_1; the dict wants rows by slew.
        set v1 [dict get $td variable_1]
        if {$v1 eq "input_net_transition"} {
            set slews [dict get $td index_1]
            set loads [dict get $td index_2]
        } elseif {$v1 eq "total_output_net_capacitance"} {
            set slews [dict get $td index_2]
            set loads [dict get $td index_1]
            set rows [transpose $rows]
        } else {
            return -code error "read_liberty $what: $kind variable_1 $v1 not supported"
        }
        set slews [from_kit $slews time $scale]
        set loads [from_kit $loads cap $scale]
        foreach {key ax} [list slews $slews loads $loads] {
            if {[dict exists $arc $key] && [dict get $arc $key] ne $ax} {
                return -code error "read_liberty $what: $kind has other $key than the arc's first table"
            }
            dict set arc $key $ax
        }
        dict set arc $kind [lmap r $rows { from_kit $r [dict get $table_kinds $kind] $scale }]
    }
    return $arc
}

# transpose rows -- columns of a table as its rows.
proc ::chargesheet::write::transpose {rows} {
    set out {}
    for {set j 0} {$j < [llength [lindex $rows 0]]} {incr j} {
        lappend out [lmap r $rows { lindex $r $j }]
    }
    return $out
}

# from_kit values kind scale -- kit-unit number(s) to SI; kind time|cap
# converts, any other kind (string, word) is returned as is.
proc ::chargesheet::write::from_kit {values kind scale} {
    if {$kind ni {time cap}} { return $values }
    set f [dict get $scale $kind]
    if {[llength $values] == 1} { return [expr {[lindex $values 0] * $f}] }
    lmap v $values { expr {$v * $f} }
}

# within got want rel abs -- 1 if |got - want| <= max(rel*|want|, abs), the
# gate form of spec/brief.tcl.
proc ::chargesheet::write::within {got want rel abs} {
    return [expr {abs($got - $want) <= max($rel * abs($want), $abs)}]
}

# diff_cells want got ?-rel R? ?-abs A? -- differences between two
# characterisation dicts (SI), over the keys of want: numbers compared with
# `within` (default rel 1e-6, the writer's %.6g resolution, abs 0), other
# values exactly; a pin's receiver_capacitance dict key by key (over want's
# keys). Arcs are matched by from, to and timing_type (of an arc written
# as one group per sense, by timing_sense too).
# Result: a list of messages naming cell, pin or arc; empty if they agree.
proc ::chargesheet::write::diff_cells {want got args} {
    variable pin_attrs
    set a [::chargesheet::common::parse_key_args diff_cells $args {-rel -abs} {}]
    set o [dict merge {-rel 1e-6 -abs 0} [dict get $a opts]]
    set tol [list [dict get $o -rel] [dict get $o -abs]]
    set name [dict get $want name]
    set out {}
    foreach k {name area port_order} {
        if {[dict exists $want $k]} {
            lappend out {*}[diff_value "cell $name $k" [dict get $want $k] $got $k $tol]
        }
    }
    dict for {p pa} [dict get $want pins] {
        if {![dict exists $got pins $p]} { lappend out "cell $name: pin $p missing"; continue }
        set gp [dict get $got pins $p]
        dict for {k v} $pa {
            set w "cell $name pin $p $k"
            if {![dict exists $pin_attrs $k] || [dict get $pin_attrs $k] ne "receiver"} {
                lappend out {*}[diff_value $w $v $gp $k $tol]
            } elseif {![dict exists $gp $k]} {
                lappend out "$w: missing"
            } elseif {[catch {dict size [dict get $gp $k]}]} {
                lappend out "$w: got \"[dict get $gp $k]\", not a dict"
            } else {
                dict for {t tv} $v {
                    lappend out {*}[diff_value "$w $t" $tv [dict get $gp $k] $t $tol]
                }
            }
        }
    }
    foreach arc [dict get $want arcs] {
        set id [list [dict get $arc from] [dict get $arc to] [dict get $arc timing_type]]
        set what "cell $name arc [join [lrange $id 0 1] ->] ([lindex $id 2])"
        # Of several groups of one arc (one per sense), the one of want's sense.
        set match {}
        foreach g [dict get $got arcs] {
            if {[list [dict get $g from] [dict get $g to] [dict get $g timing_type]] eq $id
                    && ($match eq "" || [dict get $g timing_sense] eq [dict get $arc timing_sense])} {
                set match $g
            }
        }
        if {$match eq ""} { lappend out "$what: missing"; continue }
        dict for {k v} $arc {
            if {$k eq "when_groups"} {
                lappend out {*}[diff_when_groups $what $v $match $tol]
            } else {
                lappend out {*}[diff_value "$what $k" $v $match $k $tol]
            }
        }
    }
    return $out
}

# diff_when_groups what want got tol -- messages for an arc's when groups,
# matched by their `when`, each key as diff_value compares it.
proc ::chargesheet::write::diff_when_groups {what want got tol} {
    set out {}
    set have [expr {[dict exists $got when_groups] ? [dict get $got when_groups] : {}}]
    if {[llength $have] != [llength $want]} {
        lappend out "$what when_groups: [llength $want] groups, got [llength $have]"
    }
    foreach g $want {
        set w "$what when \"[dict get $g when]\""
        set m [lsearch -inline -exact -index 1 [lmap h $have { list when [dict get $h when] $h }] [dict get $g when]]
        if {$m eq ""} { lappend out "$w: missing"; continue }
        set m [lindex $m 2]
        dict for {k v} $g { lappend out {*}[diff_value "$w $k" $v $m $k $tol] }
    }
    return $out
}

# diff_value what want gotdict key tol -- messages for one value, a number,
# a string or a (nested) list of numbers.
proc ::chargesheet::write::diff_value {what want gotdict key tol} {
    if {![dict exists $gotdict $key]} { return [list "$what: missing"] }
    set got [dict get $gotdict $key]
    set fw [concat {*}[concat {*}$want]]
    set fg [concat {*}[concat {*}$got]]
    set numeric 1
    foreach x $fw { if {![string is double -strict $x]} { set numeric 0; break } }
    if {!$numeric || ![llength $fw]} {
        return [expr {$want eq $got ? {} : [list "$what: want \"$want\", got \"$got\""]}]
    }
    if {[llength $fw] != [llength $fg]} {
        return [list "$what: [llength $fw] values, got [llength $fg]"]
    }
    lassign $tol rel abs
    set i 0
    foreach w $fw g $fg {
        if {![string is double -strict $g] || ![within $g $w $rel $abs]} {
            return [list "$what: value $i want $w, got $g"]
        }
        incr i
    }
    return {}
}
