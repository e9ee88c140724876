package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

package require chargesheet::write
package require chargesheet::kit
# OpenSTA reads what is written: through the one runner, consume::sta_run.
package require chargesheet::consume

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
# sta_counts text tag ?cell?: OpenSTA reads a Liberty text and reports the
# cell (default the sample's); "warnings errors rc".
proc sta_counts {text tag {cell ""}} {
    if {$cell eq ""} { set cell [dict get $::sample name] }
    set f [::chargesheet::common::write_file [file join $::build $tag.lib] $text]
    set r [::chargesheet::consume::sta_run "test $tag" \
        "read_liberty [list $f]\nreport_lib_cell [list $cell]\n" \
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

test liberty-header-4 {the header comment names the kit's Liberty in kit terms only: its file, the kit, the corner; no path} -body {
    set c [lindex [split $one \n] 1]
    list $c [string match "*/*" [string map {{/* } {} { */} {}} $c]]
} -result {{   Header read from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib (sky130A), corner tt.} 0}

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

test liberty-template-refined {one cell whose enable group has a slew axis of its own (a refined axis, 4 points where the other groups have 3): a template per axis, each table on its own, OpenSTA reads it clean and the reader gives the axes back} -body {
    set rows3 {{20e-12 80e-12 400e-12} {40e-12 100e-12 420e-12} {300e-12 380e-12 700e-12}}
    set rows4 {{20e-12 80e-12 400e-12} {30e-12 90e-12 410e-12} {40e-12 100e-12 420e-12} {300e-12 380e-12 700e-12}}
    set c [dict create name cs_tri_t area 7.5 port_order {A TE Y VPWR VGND} pins {
        A  {direction input capacitance 2.1e-15 rise_capacitance 2.1e-15 fall_capacitance 2.1e-15}
        TE {direction input capacitance 3.0e-15 rise_capacitance 3.0e-15 fall_capacitance 3.0e-15}
        Y  {direction output function "!A" three_state "!TE" max_capacitance 60e-15
            capacitance 1.5e-15 rise_capacitance 1.5e-15 fall_capacitance 1.5e-15}
        VPWR {direction inout pg_type primary_power}
        VGND {direction inout pg_type primary_ground}}]
    set ax3 {slews {10e-12 100e-12 1500e-12} loads {1e-15 10e-15 60e-15}}
    dict set c arcs [list \
        [dict merge {from A to Y timing_sense negative_unate timing_type combinational} $ax3 \
            [dict create cell_rise $rows3 cell_fall $rows3 rise_transition $rows3 fall_transition $rows3]] \
        [dict create from TE to Y timing_sense positive_unate timing_type three_state_enable \
            slews {10e-12 40e-12 100e-12 1500e-12} loads {1e-15 10e-15 60e-15} \
            cell_rise $rows4 cell_fall $rows4 rise_transition $rows4 fall_transition $rows4] \
        [dict merge {from TE to Y timing_sense negative_unate timing_type three_state_disable} $ax3 \
            [dict create cell_rise $rows3 cell_fall $rows3 rise_transition 0.0 fall_transition 0.0]]]
    set t [::chargesheet::write::liberty [lib_of [list $c]]]
    set back [dict get [lindex [dict get [::chargesheet::write::read_liberty $t] cells] 0] arcs]
    list [regexp -all -inline {lu_table_template \("cs_del_[^"]+"\)} $t] \
        [regexp -all -inline {cell_rise \("cs_del_[^"]+"\)} $t] \
        [lmap a $back { list [dict get $a timing_type] [llength [dict get $a slews]] [llength [dict get $a cell_rise]] }] \
        [sta_counts $t refined cs_tri_t]
} -result {{{lu_table_template ("cs_del_3x3_1")} {lu_table_template ("cs_del_4x3_2")}} {{cell_rise ("cs_del_3x3_1")} {cell_rise ("cs_del_4x3_2")} {cell_rise ("cs_del_3x3_1")}} {{combinational 3 3} {three_state_enable 4 4} {three_state_disable 3 3}} {0 0 0}}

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

# CCS receiver model and capacitance ranges (tests/cases/char_writer_receiver.tcl,
# written for this test) and the library-level char_config group.
set rcv [source [::chargesheet::common::root tests cases char_writer_receiver.tcl]]
set cfg {
    receiver_capacitance1_voltage_lower_threshold_pct_rise 0
    receiver_capacitance1_voltage_upper_threshold_pct_rise 50
    receiver_capacitance2_voltage_lower_threshold_pct_rise 50
    receiver_capacitance2_voltage_upper_threshold_pct_rise 100
    default_value_selection_method {nldm_delay max}
}
proc rcv_lib {cells {name chargesheet_sky130a}} {
    return [dict create name $name kit $::kit char_config $::cfg cells $cells]
}
# rcv_arc key value: the receiver sample with one arc key replaced.
proc rcv_arc {key value} {
    set c $::rcv
    dict set c arcs [list [dict replace [lindex [dict get $c arcs] 0] $key $value]]
    return $c
}
set rtext [::chargesheet::write::liberty [rcv_lib [list $rcv]]]

test liberty-rcv-1 {round trip of every new key: write, read_liberty, diff_cells gives nothing; char_config back} -body {
    set r [::chargesheet::write::read_liberty $rtext]
    set c [lindex [dict get $r cells] 0]
    list [::chargesheet::write::diff_cells $rcv $c -rel 1e-12] [dict get $r char_config] \
        [dict keys [dict get $c pins A receiver_capacitance]] \
        [llength [dict get [lindex [dict get $c arcs] 0] receiver_capacitance2_fall]]
} -result {{} {receiver_capacitance1_voltage_lower_threshold_pct_rise 0 receiver_capacitance1_voltage_upper_threshold_pct_rise 50 receiver_capacitance2_voltage_lower_threshold_pct_rise 50 receiver_capacitance2_voltage_upper_threshold_pct_rise 100 default_value_selection_method {nldm_delay max}} {slews receiver_capacitance1_rise receiver_capacitance2_rise receiver_capacitance1_fall receiver_capacitance2_fall} 3}

test liberty-rcv-2 {OpenSTA reads char_config, ranges, pin and timing receiver tables: 0 warnings, 0 errors} -body {
    sta_counts [::chargesheet::write::liberty [rcv_lib [list $rcv [dict replace $rcv name cs_inv_2]]]] rcv
} -result {0 0 0}

test liberty-rcv-3 {any subset of the receiver tables: OpenSTA reads it clean, read back equal} -body {
    set c $rcv
    dict set c arcs [list [dict remove [lindex [dict get $c arcs] 0] \
        receiver_capacitance1_rise receiver_capacitance2_fall]]
    dict set c pins A receiver_capacitance [dict remove [dict get $c pins A receiver_capacitance] \
        receiver_capacitance2_rise receiver_capacitance2_fall]
    set t [::chargesheet::write::liberty [lib_of [list $c]]]
    list [sta_counts $t rcv_subset] [::chargesheet::write::diff_cells $c \
        [lindex [dict get [::chargesheet::write::read_liberty $t] cells] 0] -rel 1e-12] \
        [dict get [::chargesheet::write::read_liberty $t] char_config]
} -result {{0 0 0} {} {}}

test liberty-rcv-4 {kit units in the text: ranges, pin-level receiver values, timing receiver rows (pF)} -body {
    set i [string first "pin (\"A\")" $rtext]
    regexp {receiver_capacitance1_rise \("cs_rcv_4_1"\) \{\s*index_1 \("([^"]+)"\);\s*values \("([^"]+)"\);} \
        [string range $rtext $i end] -> pi pv
    regexp {receiver_capacitance2_fall \("cs_del_3x3_1"\) \{\s*index_1 \("[^"]+"\);\s*index_2 \("[^"]+"\);\s*values \("([^"]+)"} \
        $rtext -> tv
    list [lindex [regexp -inline {rise_capacitance_range \([^)]*\);} $rtext] 0] \
        [lindex [regexp -inline {fall_capacitance_range \([^)]*\);} $rtext] 0] $pi $pv $tv
} -result {{rise_capacitance_range (0.00201, 0.00245);} {fall_capacitance_range (0.00195, 0.0023);} {0.01, 0.04, 0.2, 1.5} {0.0021, 0.00212, 0.00218, 0.00225} {0.00212, 0.00215, 0.00218}}

test liberty-rcv-5 {writing order: header, char_config, templates; pin attributes, ranges, receiver group, timing; delay then receiver tables} -body {
    set at {}
    foreach s {"default_leakage_power_density" "char_config ()" "lu_table_template (" "cell (\"cs_inv_1\")"
               "fall_capacitance :" "rise_capacitance_range" "fall_capacitance_range" "related_ground_pin"
               "receiver_capacitance ()" "timing ()" "fall_transition (" "receiver_capacitance1_rise (\"cs_del"
               "receiver_capacitance2_rise (\"cs_del" "receiver_capacitance1_fall (\"cs_del"
               "receiver_capacitance2_fall (\"cs_del"} {
        lappend at [string first $s $rtext]
    }
    list [expr {-1 ni $at}] [expr {$at eq [lsort -integer $at]}] \
        [regexp -inline {char_config \(\) \{[^\}]*\}} $rtext]
} -result {1 1 {{char_config () {
        receiver_capacitance1_voltage_lower_threshold_pct_rise : 0;
        receiver_capacitance1_voltage_upper_threshold_pct_rise : 50;
        receiver_capacitance2_voltage_lower_threshold_pct_rise : 50;
        receiver_capacitance2_voltage_upper_threshold_pct_rise : 100;
        default_value_selection_method (nldm_delay, max);
    }}}}

test liberty-rcv-6 {one 1-D cs_rcv template per receiver axis, shared across cells; another axis gets another} -body {
    set c3 [dict replace $rcv name cs_inv_3]
    dict set c3 pins A receiver_capacitance slews {10e-12 40e-12 200e-12 1000e-12}
    set t [::chargesheet::write::liberty [rcv_lib [list $rcv [dict replace $rcv name cs_inv_2] $c3]]]
    list [regexp -all -inline {lu_table_template \("cs_rcv[^"]*"\) \{[^\}]*\}} $t] \
        [llength [regexp -all -inline {\("cs_rcv_4_1"\) \{\s*index} $t]] \
        [llength [regexp -all -inline {\("cs_rcv_4_2"\) \{\s*index} $t]]
} -result {{{lu_table_template ("cs_rcv_4_1") {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.04, 0.2, 1.5");
    }} {lu_table_template ("cs_rcv_4_2") {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.04, 0.2, 1");
    }}} 8 4}

test liberty-rcv-7 {merge_liberty keeps char_config, ranges and receiver tables; OpenSTA reads it clean} -body {
    set t1 [::chargesheet::write::liberty [rcv_lib [list $rcv] cs_inv_1]]
    set t2 [::chargesheet::write::liberty [rcv_lib [list [dict replace $rcv name cs_inv_2]] cs_inv_2]]
    set m [::chargesheet::write::merge_liberty [dict create name chargesheet_sky130a kit $kit] [list $t1 $t2]]
    set r [::chargesheet::write::read_liberty $m]
    list [sta_counts $m rcv_merged] [expr {[dict get $r char_config] eq [dict get [::chargesheet::write::read_liberty $t1] char_config]}] \
        [lmap c [dict get $r cells] {::chargesheet::write::diff_cells [dict replace $rcv name [dict get $c name]] $c -rel 1e-12}]
} -result {{0 0 0} 1 {{} {}}}

test liberty-rcv-8 {merge_liberty: files whose char_config differ are refused, naming the file} -body {
    set t1 [::chargesheet::write::liberty [rcv_lib [list $rcv] a]]
    set t2 [::chargesheet::write::liberty [lib_of [list [clone cs_inv_2]]]]
    ::chargesheet::write::merge_liberty [dict create name m kit $kit] [list $t1 $t2]
} -returnCodes error -match glob -result {merge_liberty m: file 2 (chargesheet_sky130a) has char_config {}, file 1 (a) {receiver_capacitance1_*}}

test liberty-rcv-9 {merge_liberty: a char_config in its lib dict must agree with every file} -body {
    set t1 [::chargesheet::write::liberty [rcv_lib [list $rcv] a]]
    list [dict get [::chargesheet::write::read_liberty [::chargesheet::write::merge_liberty \
            [dict create name m kit $kit char_config $cfg] [list $t1]]] char_config default_value_selection_method] \
        [catch {::chargesheet::write::merge_liberty [dict create name m kit $kit char_config {x 1}] [list $t1]} e] $e
} -match glob -result {{nldm_delay max} 1 {merge_liberty m: file 1 (a) has char_config {receiver_capacitance1_*}, the lib dict {x 1}}}

test liberty-rcv-err-1 {a range with lo > hi is refused, naming cell, pin and attribute} -body {
    set c $rcv
    dict set c pins A rise_capacitance_range {2.45e-15 2.01e-15}
    ::chargesheet::write::liberty [lib_of [list $c]]
} -returnCodes error -result {cell cs_inv_1 pin A rise_capacitance_range: lo 2.45e-15 > hi 2.01e-15}

test liberty-rcv-err-2 {a range that is not two numbers is refused, naming cell, pin and attribute} -body {
    set out {}
    foreach v {{1.9e-15 x} {2e-15} {1e-15 2e-15 3e-15}} {
        set c $rcv
        dict set c pins A fall_capacitance_range $v
        catch {::chargesheet::write::liberty [lib_of [list $c]]} e
        lappend out $e
    }
    set out
} -result {{cell cs_inv_1 pin A fall_capacitance_range: "x" is not a number} {cell cs_inv_1 pin A fall_capacitance_range: "2e-15" is not two numbers {lo hi}} {cell cs_inv_1 pin A fall_capacitance_range: "1e-15 2e-15 3e-15" is not two numbers {lo hi}}}

test liberty-rcv-err-3 {a timing receiver table with a wrong row count or row length is refused, naming the arc and table} -body {
    set t [dict get [lindex [dict get $rcv arcs] 0] receiver_capacitance2_fall]
    set out {}
    foreach v [list [lrange $t 0 1] [lreplace $t 1 1 [lrange [lindex $t 1] 0 1]]] {
        catch {::chargesheet::write::liberty [lib_of [list [rcv_arc receiver_capacitance2_fall $v]]]} e
        lappend out $e
    }
    set out
} -result {{cell cs_inv_1 arc A->Y: receiver_capacitance2_fall has 2 rows, 3 slews} {cell cs_inv_1 arc A->Y: receiver_capacitance2_fall row has 2 values, 3 loads}}

test liberty-rcv-err-4 {a pin-level receiver list whose length differs from slews is refused, naming cell, pin and table} -body {
    set c $rcv
    dict set c pins A receiver_capacitance receiver_capacitance2_rise {2.3e-15 2.33e-15 2.38e-15}
    ::chargesheet::write::liberty [lib_of [list $c]]
} -returnCodes error -result {cell cs_inv_1 pin A receiver_capacitance: receiver_capacitance2_rise has 3 values, 4 slews}

test liberty-rcv-err-5 {pin-level receiver dict: unknown key, no table, slews not increasing, a non-number} -body {
    set r [dict get $rcv pins A receiver_capacitance]
    set out {}
    foreach v [list [dict replace $r receiver_capacitance3_rise {1 2 3 4}] [dict create slews [dict get $r slews]] \
            [dict replace $r slews {10e-12 40e-12 20e-12 1e-9}] \
            [dict replace $r receiver_capacitance1_fall {1e-15 2e-15 nan 3e-15}]] {
        set c $rcv
        dict set c pins A receiver_capacitance $v
        catch {::chargesheet::write::liberty [lib_of [list $c]]} e
        lappend out $e
    }
    set out
} -result {{cell cs_inv_1 pin A receiver_capacitance: no Liberty rule for key receiver_capacitance3_rise} {cell cs_inv_1 pin A receiver_capacitance: no table (one of receiver_capacitance1_rise, receiver_capacitance2_rise, receiver_capacitance1_fall, receiver_capacitance2_fall)} {cell cs_inv_1 pin A receiver_capacitance: slews not increasing (10e-12 40e-12 20e-12 1e-9)} {cell cs_inv_1 pin A receiver_capacitance receiver_capacitance1_fall: "nan" is not a number}}

test liberty-rcv-err-6 {a char_config value neither one number or name nor 2+ words is refused, naming it; one name is a simple attribute} -body {
    set out {}
    foreach v {{} a-b {a "b c"}} {
        catch {::chargesheet::write::liberty [dict create name l kit $kit char_config [list p $v] cells [list $sample]]} e
        lappend out $e
    }
    set t [::chargesheet::write::liberty [dict create name l kit $kit char_config {p current} cells [list $sample]]]
    lappend out [regexp {\n\s+p : current;\n} $t]
} -result {{liberty l: char_config p "" is neither one number or name nor a list of 2 or more numbers or names} {liberty l: char_config p "a-b" is neither one number or name nor a list of 2 or more numbers or names} {liberty l: char_config p "a "b c"" is neither one number or name nor a list of 2 or more numbers or names} 1}

test liberty-rcv-read-1 {the reader refuses a pin-level receiver table whose values differ from its index, naming cell and pin} -body {
    set bad [string map {"values (\"0.0021, 0.00212, 0.00218, 0.00225\")" "values (\"0.0021, 0.00212, 0.00218\")"} $rtext]
    ::chargesheet::write::read_liberty $bad
} -returnCodes error -result {read_liberty cell cs_inv_1 pin A: receiver_capacitance1_rise has 3 values, index_1 4}

test liberty-rcv-read-2 {the reader refuses a timing table on a 1-D template, naming the arc} -body {
    set bad [string map {"receiver_capacitance2_rise (\"cs_del_3x3_1\")" "receiver_capacitance2_rise (\"cs_rcv_4_1\")"} $rtext]
    ::chargesheet::write::read_liberty $bad
} -returnCodes error -result {read_liberty cell cs_inv_1 pin Y timing from A: receiver_capacitance2_rise template cs_rcv_4_1 is not 2-D}

test liberty-rcv-diff-1 {a range swapped in the text is caught on value (the reader does not check order)} -body {
    set bad [string map {"rise_capacitance_range (0.00201, 0.00245)" "rise_capacitance_range (0.00245, 0.00201)"} $rtext]
    ::chargesheet::write::diff_cells $rcv [lindex [dict get [::chargesheet::write::read_liberty $bad] cells] 0]
} -result {{cell cs_inv_1 pin A rise_capacitance_range: value 0 want 2.01e-15, got 2.45e-15}}

test liberty-rcv-diff-2 {pin-level receiver tables compared key by key, numerically} -body {
    set g $rcv
    dict set g pins A receiver_capacitance receiver_capacitance1_fall {1.95e-15 1.98e-15 2.02e-15 2.09e-15}
    dict set g pins A receiver_capacitance receiver_capacitance2_rise {2.3000000001e-15 2.33e-15 2.38e-15 2.45e-15}
    set h $rcv
    dict set h pins A receiver_capacitance [dict remove [dict get $h pins A receiver_capacitance] receiver_capacitance2_fall]
    list [::chargesheet::write::diff_cells $rcv $g] [::chargesheet::write::diff_cells $rcv $h]
} -result {{{cell cs_inv_1 pin A receiver_capacitance receiver_capacitance1_fall: value 3 want 2.08e-15, got 2.09e-15}} {{cell cs_inv_1 pin A receiver_capacitance receiver_capacitance2_fall: missing}}}

test liberty-rcv-diff-3 {timing receiver tables swapped in the text are caught on value} -body {
    set bad [string map {"receiver_capacitance1_rise (\"cs_del" "receiver_capacitance1_fall (\"cs_del"
                         "receiver_capacitance1_fall (\"cs_del" "receiver_capacitance1_rise (\"cs_del"} $rtext]
    ::chargesheet::write::diff_cells $rcv [lindex [dict get [::chargesheet::write::read_liberty $bad] cells] 0]
} -result {{cell cs_inv_1 arc A->Y (combinational) receiver_capacitance1_rise: value 0 want 2.05e-15, got 1.96e-15} {cell cs_inv_1 arc A->Y (combinational) receiver_capacitance1_fall: value 0 want 1.96e-15, got 2.05e-15}}

# ---- state-dependent timing groups (when, sdf_cond)

set wcell [source [::chargesheet::common::root tests cases char_writer_when.tcl]]
set wtext [::chargesheet::write::liberty [lib_of [list $wcell]]]

test liberty-when-1 {an arc's default group first, then one group per state with when and sdf_cond; OpenSTA reads it clean} -body {
    set i [string first "pin (\"Y\")" $wtext]
    set heads [regexp -all -inline {related_pin : "A";\s+timing_sense : \S+;\s+timing_type : \S+;(?:\s+when : "[^"]*";\s+sdf_cond : "[^"]*";)?} [string range $wtext $i end]]
    list [llength $heads] [lmap h $heads { regexp {when : "([^"]*)"} $h -> w; expr {[info exists w] ? $w : "-"} }] \
        [llength [regexp -all -inline {related_pin : "B"} $wtext]] [sta_counts $wtext when tcell_when]
} -result {4 {- !B&C B&!C B&C} 1 {0 0 0}}

test liberty-when-2 {round trip: the when groups read back into the arc's when_groups, diff_cells gives nothing} -body {
    set got [lindex [dict get [::chargesheet::write::read_liberty $wtext] cells] 0]
    list [::chargesheet::write::diff_cells $wcell $got] \
        [lmap g [dict get [lindex [dict get $got arcs] 0] when_groups] { dict get $g sdf_cond }]
} -result {{} {{!B & C} {B & !C} {B & C}}}

test liberty-when-3 {diff_cells sees a when group's table changed and a group missing} -body {
    set g $wcell
    set arc [lindex [dict get $g arcs] 0]
    set gs [dict get $arc when_groups]
    lset gs 1 [dict replace [lindex $gs 1] cell_rise {{1e-12 1e-12} {1e-12 1e-12}}]
    dict set arc when_groups [lrange $gs 0 1]
    dict set g arcs [lreplace [dict get $g arcs] 0 0 $arc]
    ::chargesheet::write::diff_cells $wcell $g
} -result {{cell tcell_when arc A->Y (combinational) when_groups: 3 groups, got 2} {cell tcell_when arc A->Y (combinational) when "B&!C" cell_rise: value 0 want 1.8e-11, got 1e-12} {cell tcell_when arc A->Y (combinational) when "B&C": missing}}

test liberty-when-4 {merge_liberty keeps the when groups} -body {
    set m [::chargesheet::write::merge_liberty [dict create name m kit $kit] [list $wtext $one]]
    set got [lindex [dict get [::chargesheet::write::read_liberty $m] cells] 0]
    list [::chargesheet::write::diff_cells $wcell $got] [sta_counts $m when_merged]
} -result {{} {0 0 0}}

test liberty-when-err-1 {a when group: an unknown key, no sdf_cond, the same when twice; each refused naming the arc} -body {
    set out {}
    foreach change {
        {lset gs 0 [dict replace [lindex $gs 0] index_3 1]}
        {lset gs 0 [dict remove [lindex $gs 0] sdf_cond]}
        {lset gs 1 [dict replace [lindex $gs 1] when [dict get [lindex $gs 0] when]]}
    } {
        set c $wcell
        set arc [lindex [dict get $c arcs] 0]
        set gs [dict get $arc when_groups]
        eval $change
        dict set arc when_groups $gs
        dict set c arcs [lreplace [dict get $c arcs] 0 0 $arc]
        catch {::chargesheet::write::liberty [lib_of [list $c]]} m
        lappend out $m
    }
    set out
} -match glob -result {{cell tcell_when arc A->Y: no Liberty rule for key index_3 in a when group} {cell tcell_when arc A->Y when group*sdf_cond*} {cell tcell_when arc A->Y: when "!B&C" given twice}}

test liberty-when-read-1 {a conditional group without a default group is refused by the reader, naming the arc} -body {
    # Drop the default group of A->Y: from its opening line to the first group with a when.
    set i [string first "related_pin : \"A\"" $wtext]
    set i [string last "timing () \{" $wtext $i]
    set j [string first "related_pin : \"A\"" $wtext [expr {$i + 40}]]
    set j [string last "timing () \{" $wtext $j]
    catch {::chargesheet::write::read_liberty [string replace $wtext $i [expr {$j - 1}] ""]} m
    set m
} -result {read_liberty cell tcell_when pin Y timing from A when "!B&C": no timing group without `when` for this arc}

cleanupTests
