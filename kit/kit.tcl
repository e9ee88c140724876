# chargesheet::kit -- what the rest of the pipeline needs to know about the
# kit at one corner: the Liberty header (units, thresholds, operating
# conditions), the real slew axis of the kit's delay tables, and the SPICE
# models as a flat list of .param and absolute .include lines.
#
# The Liberty files are ~12 MB: only the header (up to the first `cell (`) and
# one cell group are read. Model sections are read from the kit's
# combined/sky130.lib.spice, never retyped, and pasted as direct includes
# (the .lib section mechanism loads ~17x slower with identical results).

package require Tcl 8.6
package require chargesheet::common
package provide chargesheet::kit 0.1

namespace eval ::chargesheet::kit {
    variable dir [file dirname [file normalize [info script]]]
    # Where things sit inside $PDK_ROOT/<kit>. The slew axis is read from
    # this cell's delay tables (the templates carry placeholder indices).
    variable layout {
        std_lib    sky130_fd_sc_hd
        liberty    libs.ref/sky130_fd_sc_hd/lib
        model_lib  libs.tech/combined/sky130.lib.spice
        slew_cell  sky130_fd_sc_hd__inv_1
    }
    # RC corner name -> the suffix of the parameters_res_/parameters_cap_
    # files a model section includes for it.
    variable rc_files {nominal nom low low high high}
    variable memo
    array set memo {}
}

# corners -- the corner table, spec/brief.tcl `corners` (common::spec):
# name -> {liberty L fet F rc R}.
proc ::chargesheet::kit::corners {} {
    return [dict get [::chargesheet::common::spec] corners]
}

# corners_known -- the corners of the table in words, each short name with
# its Liberty corner: "tt (tt_025C_1v80), ss (ss_100C_1v60), ...".
proc ::chargesheet::kit::corners_known {} {
    return [join [lmap {c d} [corners] { string cat $c " (" [dict get $d liberty] ")" }] ", "]
}

# corner_name name -- the short name of a corner given by its short name
# (ss) or by the kit's Liberty corner (ss_100C_1v60). An unknown name is an
# input error (errorcode CHARGESHEET INPUT: the command line exits 2)
# naming it and the known corners.
proc ::chargesheet::kit::corner_name {name} {
    set table [corners]
    if {[dict exists $table $name]} { return $name }
    dict for {c d} $table {
        if {[dict get $d liberty] eq $name} { return $c }
    }
    throw {CHARGESHEET INPUT} "unknown corner $name (known: [corners_known])"
}

# default_corner -- the corner used when none is named: the first corner
# of the brief's default sample (spec/brief.tcl `default_sample`).
proc ::chargesheet::kit::default_corner {} {
    return [corner_name [lindex [dict get [::chargesheet::common::spec] default_sample corners] 0]]
}

# load ?-kit sky130A? ?-corner C? ?-pdk_root DIR? -- everything known about
# the kit at one corner, as a dict:
#   kit corner rc liberty library_name header units thresholds vdd
#   temperature slews loads models {section params includes files}
# corner: either name (corner_name), default default_corner; the result's
# corner is the short name. units, slews and loads (the kit's table axes)
# are SI; thresholds are fractions. pdk_root defaults to $PDK_ROOT.
# Memoised per process. An unknown corner, no kit where PDK_ROOT (or
# -pdk_root) points (where) and a missing Liberty file of the corner are
# input errors (errorcode CHARGESHEET INPUT).
proc ::chargesheet::kit::load {args} {
    variable layout
    variable memo
    set a [::chargesheet::common::parse_key_args kit::load $args \
               {-kit -corner -pdk_root} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "kit::load: unexpected arguments [dict get $a rest]"
    }
    set o [dict get $a opts]
    set corner [expr {[dict exists $o -corner] ? [corner_name [dict get $o -corner]] : [default_corner]}]
    set w [where {*}[dict remove $o -corner]]
    set kit [dict get $w kit]
    set pdk_root [dict get $w pdk_root]
    set mkey [list $pdk_root $kit $corner]
    if {[info exists memo(load,$mkey)]} { return $memo(load,$mkey) }

    set model_lib [dict get $w model_lib]
    set c [dict get [corners] $corner]
    set libname [dict get $layout std_lib]__[dict get $c liberty]
    set liberty [file join [dict get $w liberty_dir] $libname.lib]
    if {![file isfile $liberty]} {
        throw {CHARGESHEET INPUT} "kit $kit corner $corner: Liberty file $liberty not found"
    }
    set lib [read_liberty $liberty [dict get $layout slew_cell]]
    if {[dict get $lib library_name] ne $libname} {
        return -code error "kit $kit corner $corner: $liberty names library\
            [dict get $lib library_name], expected $libname"
    }
    set models [model_section $model_lib [dict get $c fet]]
    check_rc $models [dict get $c rc] "kit $kit corner $corner"
    dict set models files [closure [dict get $models includes]]

    # liberty_in_kit: where the Liberty lies under PDK_ROOT, for files
    # that must name no path of this machine.
    set result [dict create kit $kit corner $corner rc [dict get $c rc] \
                    liberty $liberty liberty_in_kit [string range $liberty [string length $pdk_root/] end]]
    set result [dict merge $result $lib [dict create models $models]]
    set memo(load,$mkey) $result
    return $result
}

# where ?-kit sky130A? ?-pdk_root DIR? -- where the kit's files lie
# (kit::load, and readers that start from a written Liberty rather than the
# corner table: check::kit_of_written). Result: dict {kit K pdk_root DIR
# model_lib PATH liberty_dir DIR std_lib NAME slew_cell CELL}. pdk_root
# defaults to the environment variable PDK_ROOT. PDK_ROOT unset or empty,
# or a kit not found under the folder, is an input error (errorcode
# CHARGESHEET INPUT: the command line exits 2) naming the variable or the
# folder and what was looked for.
proc ::chargesheet::kit::where {args} {
    variable layout
    set a [::chargesheet::common::parse_key_args kit::where $args {-kit -pdk_root} {}]
    if {[llength [dict get $a rest]]} {
        return -code error "kit::where: unexpected arguments [dict get $a rest]"
    }
    set o [dict merge {-kit sky130A} [dict get $a opts]]
    set kit [dict get $o -kit]
    set from ""
    if {![dict exists $o -pdk_root]} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            throw {CHARGESHEET INPUT} "the environment variable PDK_ROOT is not set: it must name the folder\
                that holds the kit $kit"
        }
        dict set o -pdk_root $::env(PDK_ROOT)
        set from "PDK_ROOT="
    }
    set pdk_root [file normalize [dict get $o -pdk_root]]
    set kitdir [file join $pdk_root $kit]
    set model_lib [file join $kitdir [dict get $layout model_lib]]
    if {![file isfile $model_lib]} {
        throw {CHARGESHEET INPUT} "kit $kit: not found under $from$pdk_root (looked for\
            $kitdir with [dict get $layout model_lib])"
    }
    return [dict create kit $kit pdk_root $pdk_root model_lib $model_lib \
        liberty_dir [file join $kitdir [dict get $layout liberty]] \
        std_lib [dict get $layout std_lib] slew_cell [dict get $layout slew_cell]]
}

# section_rc models -- the RC corner whose parameters_res_/parameters_cap_
# files a model section (model_section's dict) includes, or an error naming
# the section when it includes none or several (check_rc the other way).
proc ::chargesheet::kit::section_rc {models} {
    variable rc_files
    foreach {rc suffix} $rc_files {
        if {![catch {check_rc $models $rc "section [dict get $models section]"}]} { return $rc }
    }
    return -code error "section [dict get $models section]: includes the parameters\
        files of no one RC corner (known: [dict keys $rc_files])"
}

# model_lines kit -- SPICE text for a deck: the section's .param lines, its
# .include "abs path" lines, and .temp at the corner's temperature.
#   kit: a dict from kit::load.
proc ::chargesheet::kit::model_lines {kit} {
    set m [dict get $kit models]
    set lines [list "* models: [dict get $kit kit] section [dict get $m section]\
        (corner [dict get $kit corner])"]
    dict for {p v} [dict get $m params] { lappend lines ".param $p=$v" }
    foreach f [dict get $m includes] { lappend lines ".include \"$f\"" }
    lappend lines ".temp [dict get $kit temperature]"
    return "[join $lines \n]\n"
}

# read_liberty path cell -- header facts of a Liberty file plus the axes
# of `cell`'s delay tables (slews index_1, loads index_2), as a dict:
#   library_name header units thresholds vdd temperature slews loads
proc ::chargesheet::kit::read_liberty {path cell} {
    set lib [parse_liberty [liberty_header_text $path] $path]
    if {[llength $lib] != 1 || [lindex $lib 0 0] ne "group"
            || [lindex $lib 0 1] ne "library"} {
        return -code error "Liberty $path: no library group in the header"
    }
    lassign [lindex $lib 0 2] libargs items
    set header [header_dict $items]
    set units [units $header $path]
    set thresholds [thresholds $header $path]
    foreach k {nom_voltage nom_temperature} {
        if {![dict exists $header $k]} {
            return -code error "Liberty $path: header has no $k"
        }
    }
    set vdd [expr {double([dict get $header nom_voltage]) * [dict get $units voltage]}]
    set temperature [expr {double([dict get $header nom_temperature])}]
    # The default operating conditions must agree with the nominal values.
    if {[dict exists $header default_operating_conditions]} {
        set oc [dict get $header default_operating_conditions]
        if {![dict exists $header operating_conditions $oc]} {
            return -code error "Liberty $path: default_operating_conditions $oc not defined"
        }
        set g [dict get $header operating_conditions $oc]
        foreach {k v} [list voltage [dict get $header nom_voltage] \
                           temperature [dict get $header nom_temperature]] {
            if {[dict exists $g $k] && [dict get $g $k] != $v} {
                return -code error "Liberty $path: operating_conditions $oc $k\
                    [dict get $g $k] differs from nom_$k $v"
            }
        }
    }
    set axes [table_axes $path $cell]
    set slews [lmap s [dict get $axes index_1] { expr {$s * [dict get $units time]} }]
    set loads [lmap c [dict get $axes index_2] { expr {$c * [dict get $units cap]} }]
    return [dict create library_name [lindex $libargs 0] header $header \
                units $units thresholds $thresholds vdd $vdd \
                temperature $temperature slews $slews loads $loads]
}

# header_dict items -- library-level attributes as raw text: simple
# attributes name -> value, complex ones name -> args (define() left out),
# voltage_map -> {NET value ...}, operating_conditions -> {NAME {attr value}}.
proc ::chargesheet::kit::header_dict {items} {
    set h [dict create]
    foreach it $items {
        lassign $it kind name value
        switch -- $kind {
            simple { dict set h $name $value }
            complex {
                if {$name eq "define"} continue
                if {$name eq "voltage_map"} {
                    dict set h voltage_map {*}$value
                } else {
                    dict set h $name $value
                }
            }
            group {
                if {$name ne "operating_conditions"} continue
                lassign $value gargs gitems
                set g [dict create]
                foreach gi $gitems {
                    if {[lindex $gi 0] eq "simple"} { dict set g {*}[lrange $gi 1 2] }
                }
                dict set h operating_conditions [lindex $gargs 0] $g
            }
        }
    }
    return $h
}

# unit_value text base -- SI value of one Liberty unit string ("1ns",
# "1kohm") whose base unit is `base` (s V A ohm W F); error if not parsable.
proc ::chargesheet::kit::unit_value {text base} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1 k 1e3 K 1e3 M 1e6}
    if {![regexp {^\s*([0-9.eE+-]+)\s*([a-zA-Z]*)\s*$} $text -> num unit]
            || ![string is double -strict $num]} {
        return -code error "unit \"$text\" is not a number and a unit"
    }
    set n [string length $base]
    if {[string length $unit] < $n
            || ![string equal -nocase [string range $unit end-[expr {$n-1}] end] $base]} {
        return -code error "unit \"$text\" is not in $base"
    }
    set p [string range $unit 0 end-$n]
    if {![dict exists $prefixes $p]} {
        return -code error "unit \"$text\": unknown prefix \"$p\""
    }
    return [expr {double($num) * [dict get $prefixes $p]}]
}

# units header path -- dict time cap voltage current resistance power: the SI
# value of one Liberty unit of each, from the header strings.
proc ::chargesheet::kit::units {header path} {
    set u [dict create]
    foreach {key attr base} {
        time time_unit s  voltage voltage_unit V  current current_unit A
        resistance pulling_resistance_unit ohm  power leakage_power_unit W
    } {
        if {![dict exists $header $attr]} {
            return -code error "Liberty $path: header has no $attr"
        }
        if {[catch {unit_value [dict get $header $attr] $base} v]} {
            return -code error "Liberty $path: $attr: $v"
        }
        dict set u $key $v
    }
    if {![dict exists $header capacitive_load_unit]
            || [llength [dict get $header capacitive_load_unit]] != 2} {
        return -code error "Liberty $path: header has no capacitive_load_unit(N, unit)"
    }
    lassign [dict get $header capacitive_load_unit] n cu
    if {[catch {unit_value "$n$cu" F} v]} {
        # Liberty writes the cap unit without the F: "pf", "ff".
        if {[catch {unit_value "$n[string index $cu 0]F" F} v]
                || ![string equal -nocase [string range $cu 1 end] f]} {
            return -code error "Liberty $path: capacitive_load_unit ($n, $cu) not understood"
        }
    }
    dict set u cap $v
    return [dict create time [dict get $u time] cap [dict get $u cap] \
                voltage [dict get $u voltage] current [dict get $u current] \
                resistance [dict get $u resistance] power [dict get $u power]]
}

# thresholds header path -- measurement thresholds as fractions of the
# supply, and the slew derate. A missing attribute is an error (no defaults).
proc ::chargesheet::kit::thresholds {header path} {
    set t [dict create]
    foreach {key attr} {
        input_rise input_threshold_pct_rise  input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise  output_fall output_threshold_pct_fall
        slew_lower_rise slew_lower_threshold_pct_rise
        slew_upper_rise slew_upper_threshold_pct_rise
        slew_lower_fall slew_lower_threshold_pct_fall
        slew_upper_fall slew_upper_threshold_pct_fall
        slew_derate slew_derate_from_library
    } {
        if {![dict exists $header $attr]
                || ![string is double -strict [dict get $header $attr]]} {
            return -code error "Liberty $path: header has no numeric $attr"
        }
        set v [expr {double([dict get $header $attr])}]
        if {[string match *_pct_* $attr]} { set v [expr {$v / 100.0}] }
        dict set t $key $v
    }
    return $t
}

# table_axes path cell -- index_1 (input transition) and index_2 (output
# load) of the cell's delay and transition tables, in Liberty units: dict
# {index_1 L index_2 L}; error if the cell has none or they disagree.
proc ::chargesheet::kit::table_axes {path cell} {
    set off [liberty_find $path "cell (\"$cell\")"]
    if {$off < 0} {
        return -code error "Liberty $path: no cell $cell (needed for the table axes)"
    }
    set axes {}
    set todo [list [liberty_group $path $off]]
    while {[llength $todo]} {
        set todo [lassign $todo it]
        if {[lindex $it 0] ne "group"} continue
        lassign $it - type value
        lassign $value - items
        if {$type in {cell_rise cell_fall rise_transition fall_transition}} {
            foreach gi $items {
                if {[lindex $gi 0] eq "complex" && [lindex $gi 1] in {index_1 index_2}} {
                    set axis {}
                    foreach s [split [lindex $gi 2 0] ,] { lappend axis [string trim $s] }
                    dict lappend axes [lindex $gi 1] [list $type $axis]
                }
            }
        } else {
            lappend todo {*}$items
        }
    }
    set out [dict create]
    foreach index {index_1 index_2} {
        if {![dict exists $axes $index]} {
            return -code error "Liberty $path: cell $cell has no delay table with $index"
        }
        set ref [lindex [dict get $axes $index] 0 1]
        foreach ta [dict get $axes $index] {
            lassign $ta type axis
            if {[llength $axis] != [llength $ref]} {
                return -code error "Liberty $path: cell $cell $type $index differs"
            }
            foreach x $axis r $ref {
                if {![string is double -strict $x] || abs($x - $r) > 1e-6 * abs($r)} {
                    return -code error "Liberty $path: cell $cell $type $index differs ($axis vs $ref)"
                }
            }
        }
        dict set out $index $ref
    }
    return $out
}

# cell_max_capacitance kit cell -- the largest max_capacitance (F) on an
# output pin of one of the kit's cells at the kit dict's corner; an error
# naming the cell when the Liberty has no such cell or value. For a sanity
# ratio beside our own value (the summary page), never for a value we use.
proc ::chargesheet::kit::cell_max_capacitance {kit cell} {
    set path [dict get $kit liberty]
    set off [liberty_find $path "cell (\"$cell\")"]
    if {$off < 0} { return -code error "Liberty $path: no cell $cell" }
    set best ""
    set todo [list [liberty_group $path $off]]
    while {[llength $todo]} {
        set todo [lassign $todo it]
        switch -- [lindex $it 0] {
            group { lappend todo {*}[lindex $it 2 1] }
            simple {
                if {[lindex $it 1] eq "max_capacitance"} {
                    set v [expr {[lindex $it 2] * [dict get $kit units cap]}]
                    if {$best eq "" || $v > $best} { set best $v }
                }
            }
        }
    }
    if {$best eq ""} { return -code error "Liberty $path: cell $cell has no max_capacitance" }
    return $best
}

# liberty_find path needle -- byte offset of the first occurrence of needle
# in the file, or -1. Reads in chunks (the file is ~12 MB).
proc ::chargesheet::kit::liberty_find {path needle} {
    set f [open $path rb]
    try {
        set base 0
        set carry ""
        while {1} {
            set chunk [read $f 1048576]
            if {$chunk eq ""} { return -1 }
            set buf $carry$chunk
            set i [string first $needle $buf]
            if {$i >= 0} { return [expr {$base - [string length $carry] + $i}] }
            set base [expr {$base + [string length $chunk]}]
            set carry [string range $buf end-[string length $needle] end]
        }
    } finally {
        close $f
    }
}

# liberty_header_text path -- the file's text up to its first `cell (`.
proc ::chargesheet::kit::liberty_header_text {path} {
    set f [open $path rb]
    try {
        set text ""
        while {1} {
            set chunk [read $f 65536]
            append text $chunk
            if {[regexp -indices {\mcell\s*\(} $text m]} {
                return [string range $text 0 [lindex $m 0]-1]
            }
            if {$chunk eq ""} {
                return -code error "Liberty $path: no cell group found"
            }
        }
    } finally {
        close $f
    }
}

# liberty_group path offset -- the parsed group starting at byte offset
# (reads more of the file until the group closes).
proc ::chargesheet::kit::liberty_group {path offset} {
    set f [open $path rb]
    try {
        seek $f $offset
        set text ""
        set size 65536
        while {1} {
            set chunk [read $f $size]
            append text $chunk
            set items [parse_liberty $text $path closed]
            if {$closed} { return [lindex $items 0] }
            if {$chunk eq ""} {
                return -code error "Liberty $path: group at offset $offset never closes"
            }
            set size [expr {$size * 2}]
        }
    } finally {
        close $f
    }
}

# close_group stackVar -- pop the innermost open group and append it, as
# {group TYPE {ARGS ITEMS}}, to the items of the group around it.
proc ::chargesheet::kit::close_group {stackVar} {
    upvar 1 $stackVar stack
    lassign [lindex $stack end] type gargs gitems
    set stack [lrange $stack 0 end-1]
    set top [lindex $stack end]
    lset stack end 2 [linsert [lindex $top 2] end [list group $type [list $gargs $gitems]]]
}

# parse_liberty text path ?closedVar? -- Liberty statements as a list of
#   {simple NAME VALUE} {complex NAME ARGS} {group TYPE {ARGS ITEMS}}
# Strings are unquoted. Groups left open at the end of text are closed (the
# header stops at the first cell); closedVar is set to 1 if the first
# top-level group closed within the text.
proc ::chargesheet::kit::parse_liberty {text path {closedVar ""}} {
    if {$closedVar ne ""} { upvar 1 $closedVar closed }
    set closed 0
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set toks [regexp -all -inline {"[^"]*"|[{}():;,]|[^\s{}():;,"]+} $text]
    # stack of {type args items}; the bottom entry is the top level.
    set stack [list [list {} {} {}]]
    set n [llength $toks]
    set i 0
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} {
            if {[llength $stack] < 2} {
                return -code error "Liberty $path: unbalanced \}"
            }
            close_group stack
            incr i
            if {[llength $stack] == 1} { set closed 1; break }
            continue
        }
        if {$t eq ";"} { incr i; continue }
        set next [lindex $toks $i+1]
        if {$next eq ":"} {
            # name : value ;  (value tokens up to ';' or the next statement)
            set j [expr {$i + 2}]
            set v {}
            while {$j < $n && [lindex $toks $j] ni {; "\}"}} {
                lappend v [string trim [lindex $toks $j] \"]
                incr j
                if {[lindex $toks $j] ne ";" && [lindex $toks $j+1] in {: (}} break
            }
            set top [lindex $stack end]
            lset stack end 2 [linsert [lindex $top 2] end [list simple $t [join $v " "]]]
            set i $j
            continue
        }
        if {$next eq "("} {
            set j [expr {$i + 2}]
            set cargs {}
            set cur {}
            while {$j < $n && [lindex $toks $j] ne ")"} {
                set a [lindex $toks $j]
                if {$a eq ","} {
                    lappend cargs [join $cur " "]
                    set cur {}
                } else {
                    lappend cur [string trim $a \"]
                }
                incr j
            }
            if {$j >= $n} break  ;# text cut inside the argument list
            if {[llength $cur] || [llength $cargs]} { lappend cargs [join $cur " "] }
            incr j
            if {[lindex $toks $j] eq "\{"} {
                lappend stack [list $t $cargs {}]
                incr j
            } else {
                set top [lindex $stack end]
                lset stack end 2 [linsert [lindex $top 2] end [list complex $t $cargs]]
            }
            set i $j
            continue
        }
        # Anything else (a truncated statement at the end of a chunk): skip.
        incr i
    }
    # Close groups left open (header text, or a chunk cut short).
    while {[llength $stack] > 1} { close_group stack }
    return [lindex $stack 0 2]
}

# model_section libfile section -- the section's .param values and .include
# paths (absolute, in order) from a .lib file, as a dict
#   section NAME params {NAME VALUE ...} includes {PATH ...}
# Any other statement in the section is an error (nothing is dropped).
proc ::chargesheet::kit::model_section {libfile section} {
    set base [file dirname $libfile]
    set params [dict create]
    set includes {}
    set inside 0
    set found 0
    foreach line [split [::chargesheet::common::read_file $libfile] \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {!$inside} {
            if {[regexp -nocase {^\.lib\s+(\S+)$} $l -> s] && $s eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl\M} $l]} { set inside 0; break }
        if {[regexp -nocase {^\.param\s+(.*)$} $l -> rest]} {
            set pairs [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s=]+)} $rest]
            if {![llength $pairs]} {
                return -code error "$libfile section $section: cannot read \"$l\""
            }
            foreach {- p v} $pairs { dict set params $p $v }
        } elseif {[regexp -nocase {^\.inc(?:lude)?\s+(\S+)$} $l -> p]} {
            lappend includes [::chargesheet::common::resolve_include [string trim $p {"'}] $base]
        } else {
            return -code error "$libfile section $section: unsupported statement \"$l\""
        }
    }
    if {!$found} {
        return -code error "$libfile: no section $section"
    }
    if {$inside} {
        return -code error "$libfile section $section: no .endl"
    }
    return [dict create section $section params $params includes $includes]
}

# check_rc models rc what -- the section must include the parameters_res_ and
# parameters_cap_ files of the corner table's RC corner.
proc ::chargesheet::kit::check_rc {models rc what} {
    variable rc_files
    if {![dict exists $rc_files $rc]} {
        return -code error "$what: unknown RC corner $rc (known: [dict keys $rc_files])"
    }
    set want [dict get $rc_files $rc]
    foreach kind {res cap} {
        set got {}
        foreach f [dict get $models includes] {
            if {[regexp "^parameters_${kind}_(\\w+)\\.spice\$" [file tail $f] -> s]} {
                lappend got $s
            }
        }
        if {$got ne [list $want]} {
            return -code error "$what: corner table says rc $rc but section\
                [dict get $models section] includes parameters_${kind}_{$got}"
        }
    }
}

# closure files -- every file ngspice reads for these includes (common's
# include_closure: one scanner for the kit and the pool's cache keys).
proc ::chargesheet::kit::closure {files} {
    return [::chargesheet::common::include_closure $files]
}
