package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

package require chargesheet::write
package require chargesheet::kit

set kit [::chargesheet::kit::load -corner tt]
set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
set build [::chargesheet::common::build tests write liberty]
file delete -force $build
file mkdir $build

proc lib_of {cells {k ""}} {
    if {$k eq ""} { set k $::kit }
    return [dict create name chargesheet_sky130a kit $k cells $cells]
}
# clone: the sample under another name (and optionally another function).
proc clone {name {func ""}} {
    set c $::sample
    dict set c name $name
    if {$func ne ""} { dict set c pins Y function $func }
    return $c
}
# sta_counts text: OpenSTA reads a Liberty text; "warnings errors rc".
proc sta_counts {text tag} {
    set f [::chargesheet::common::write_file [file join $::build $tag.lib] $text]
    set r [::chargesheet::write::run_sta "test $tag" \
        "read_liberty [list $f]\nreport_lib_cell [list [dict get $::sample name]]\n" \
        -build [file join $::build $tag]]
    return [list [dict get $r warnings] [dict get $r errors] [dict get $r rc]]
}
# pin_attr text pin attr: the value written for a pin attribute (the text
# from the pin's opening line to its first closing brace).
proc pin_attr {text pin attr} {
    set i [string first "pin (\"$pin\")" $text]
    set j [string first "\}" $text $i]
    regexp "\\m$attr : (\[^;\]+);" [string range $text $i $j] -> v
    return $v
}

set one [::chargesheet::write::liberty [lib_of [list $sample]]]

test liberty-sta-1 {OpenSTA reads the sample library: no warning, no error} -body {
    sta_counts $one one
} -result {0 0 0}

test liberty-sta-2 {several cells in one file: OpenSTA reads it clean, both cells back} -body {
    set t [::chargesheet::write::liberty [lib_of [list $sample [clone cs_inv_2]]]]
    list [sta_counts $t two] [lmap c [dict get [::chargesheet::write::read_liberty $t] cells] {dict get $c name}]
} -result {{0 0 0} {cs_inv_1 cs_inv_2}}

test liberty-sta-3 {ss and ff kits: OpenSTA reads clean, header of that corner} -body {
    lmap corner {ss ff} {
        set k [::chargesheet::kit::load -corner $corner]
        set t [::chargesheet::write::liberty [lib_of [list $sample] $k]]
        set h [dict get [::chargesheet::write::read_liberty $t] header]
        list [sta_counts $t $corner] [dict get $h default_operating_conditions] [dict get $h nom_voltage]
    }
} -result {{{0 0 0} ss_100C_1v60 1.6000000000} {{0 0 0} ff_n40C_1v95 1.9500000000}}

test liberty-units-1 {capacitance in pF: 2.1e-15 F is written 0.0021} -body {
    list [pin_attr $one A capacitance] [pin_attr $one A rise_capacitance] \
        [pin_attr $one A fall_capacitance] [pin_attr $one Y max_capacitance]
} -result {0.0021 0.00215 0.00205 0.06}

test liberty-units-2 {times in ns: cell_rise [0][0] 20e-12 s is 0.02, slew axis 10 ps is 0.01} -body {
    regexp {cell_rise \("[^"]+"\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \("([^,]+),} $one -> i1 i2 v
    list $i1 $i2 $v
} -result {{0.01, 0.1, 1.5} {0.001, 0.01, 0.06} 0.02}

test liberty-units-3 {a kit whose unit factors disagree with its header (pF taken as fF) is refused} -body {
    set k $kit
    dict set k units cap 1e-15
    ::chargesheet::write::liberty [lib_of [list $sample] $k]
} -returnCodes error -match glob -result {*kit units cap 1e-15 disagrees with the kit header (1e-12)*}

test liberty-header-1 {every header attribute written equals the kit's own, raw} -body {
    set h [dict get [::chargesheet::write::read_liberty $one] header]
    set bad {}
    foreach {k how req} $::chargesheet::write::header_attrs {
        if {![dict exists $kit header $k]} continue
        if {![dict exists $h $k] || [dict get $h $k] ne [dict get $kit header $k]} {
            lappend bad $k
        }
    }
    list $bad [dict get $h default_operating_conditions] [dict get $h capacitive_load_unit] \
        [dict get $h slew_derate_from_library] [dict get $h operating_conditions]
} -result {{} tt_025C_1v80 {1.0000000000 pf} 1.0000000000 {tt_025C_1v80 {voltage 1.8000000000 process 1.0000000000 temperature 25.000000000 tree_type balanced_tree}}}

test liberty-header-2 {the header values match spec/brief.tcl kit_header} -body {
    set spec [source [::chargesheet::common::root spec brief.tcl]]
    set h [dict get [::chargesheet::write::read_liberty $one] header]
    lmap {k v} [dict get $spec kit_header] {
        if {[dict get $h $k] == $v} continue
        list $k [dict get $h $k] $v
    }
} -result {}

test liberty-header-3 {a kit header missing a required attribute is an error naming it} -body {
    set k $kit
    dict unset k header slew_derate_from_library
    ::chargesheet::write::liberty [lib_of [list $sample] $k]
} -returnCodes error -result {liberty chargesheet_sky130a: kit header has no slew_derate_from_library}

test liberty-template-1 {one lu_table_template per pair of axes, with real indices} -body {
    regexp -all -inline {lu_table_template \("[^"]+"\) \{[^\}]*\}} $one
} -result {{lu_table_template ("cs_del_3x3_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.001, 0.01, 0.06");
    }}}

test liberty-template-2 {a cell with other axes gets a second template} -body {
    set c [clone cs_inv_2]
    set arc [lindex [dict get $c arcs] 0]
    dict set arc loads {2e-15 10e-15 60e-15}
    dict set c arcs [list $arc]
    set t [::chargesheet::write::liberty [lib_of [list $sample $c]]]
    regexp -all -inline {cs_del_3x3_\d} $t
} -result {cs_del_3x3_1 cs_del_3x3_2 cs_del_3x3_1 cs_del_3x3_1 cs_del_3x3_1 cs_del_3x3_1 cs_del_3x3_2 cs_del_3x3_2 cs_del_3x3_2 cs_del_3x3_2}

test liberty-cell-1 {pins: pg pins with voltage_name, related rails, timing attributes} -body {
    set c [lindex [dict get [::chargesheet::write::read_liberty $one] cells] 0]
    list [dict get $c pins VPWR] [dict get $c pins VGND] \
        [dict get $c pins A related_power_pin] [dict get $c pins A related_ground_pin] \
        [dict get $c pins Y function] \
        [lmap k {from to timing_sense timing_type} {dict get [lindex [dict get $c arcs] 0] $k}]
} -result {{direction inout pg_type primary_power voltage_name VPWR} {direction inout pg_type primary_ground voltage_name VGND} VPWR VGND !A {A Y negative_unate combinational}}

test liberty-merge-1 {merge_liberty: per-cell files into one, read clean by OpenSTA} -body {
    set t1 [::chargesheet::write::liberty [dict create name cs_inv_1 kit $kit cells [list $sample]]]
    set t2 [::chargesheet::write::liberty [dict create name cs_inv_2 kit $kit cells [list [clone cs_inv_2]]]]
    set m [::chargesheet::write::merge_liberty [dict create name chargesheet_sky130a kit $kit] [list $t1 $t2]]
    set r [::chargesheet::write::read_liberty $m]
    list [sta_counts $m merged] [dict get $r name] [lmap c [dict get $r cells] {dict get $c name}] \
        [::chargesheet::write::diff_cells $sample [lindex [dict get $r cells] 0] -rel 1e-12]
} -result {{0 0 0} chargesheet_sky130a {cs_inv_1 cs_inv_2} {}}

test liberty-merge-2 {merge_liberty refuses a file written at another corner} -body {
    set ss [::chargesheet::kit::load -corner ss]
    set t1 [::chargesheet::write::liberty [dict create name a kit $kit cells [list $sample]]]
    set t2 [::chargesheet::write::liberty [dict create name b kit $ss cells [list [clone cs_inv_2]]]]
    ::chargesheet::write::merge_liberty [dict create name m kit $kit] [list $t1 $t2]
} -returnCodes error -match glob -result {merge_liberty m: file 2 (b) has nom_*}

test liberty-merge-3 {the same cell twice is an error naming it} -body {
    ::chargesheet::write::liberty [lib_of [list $sample $sample]]
} -returnCodes error -result {liberty chargesheet_sky130a: cell cs_inv_1 given twice}

test liberty-err-1 {an unknown pin key is refused, naming cell and pin} -body {
    set c $sample
    dict set c pins A miller 1e-16
    ::chargesheet::write::liberty [lib_of [list $c]]
} -returnCodes error -result {cell cs_inv_1 pin A: no Liberty rule for key miller}

test liberty-err-2 {a table of the wrong shape is refused, naming the arc} -body {
    set c $sample
    set arc [lindex [dict get $c arcs] 0]
    dict set arc cell_fall [lrange [dict get $arc cell_fall] 0 1]
    dict set c arcs [list $arc]
    ::chargesheet::write::liberty [lib_of [list $c]]
} -returnCodes error -result {cell cs_inv_1 arc A->Y: cell_fall has 2 rows, 3 slews}

test liberty-err-3 {a non-number in a table is refused} -body {
    set c $sample
    set arc [lindex [dict get $c arcs] 0]
    dict set c arcs [list [dict replace $arc rise_transition {{1 2 3} {4 nan 6} {7 8 9}}]]
    ::chargesheet::write::liberty [lib_of [list $c]]
} -returnCodes error -result {cell cs_inv_1 arc A->Y rise_transition: "nan" is not a number}

test liberty-err-4 {axes must increase} -body {
    set c $sample
    set arc [lindex [dict get $c arcs] 0]
    dict set c arcs [list [dict replace $arc slews {10e-12 1500e-12 100e-12}]]
    ::chargesheet::write::liberty [lib_of [list $c]]
} -returnCodes error -match glob -result {arc A->Y: slews not increasing*}

test liberty-err-5 {a pg pin whose voltage is not in the kit's voltage_map is refused} -body {
    set c $sample
    dict set c pins VPWR voltage_name VDDX
    ::chargesheet::write::liberty [lib_of [list $c]]
} -returnCodes error -result {cell cs_inv_1 pin VPWR: voltage_name VDDX not in the kit's voltage_map}

test liberty-scalar-1 {a scalar value is written with the scalar template and read back} -body {
    set c $sample
    set arc [lindex [dict get $c arcs] 0]
    dict set c arcs [list [dict replace $arc rise_transition 5e-12]]
    set t [::chargesheet::write::liberty [lib_of [list $c]]]
    set got [lindex [dict get [::chargesheet::write::read_liberty $t] cells] 0]
    list [sta_counts $t scalar] [regexp {rise_transition \(scalar\) \{\s*values \("0.005"\);} $t] \
        [::chargesheet::write::diff_cells $c $got -rel 1e-12]
} -result {{0 0 0} 1 {}}

cleanupTests
