package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

package require chargesheet::write
package require chargesheet::kit

set kit [::chargesheet::kit::load -corner tt]
set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]

proc lib_of {cells} {
    return [dict create name chargesheet_sky130a kit $::kit cells $cells]
}
set one [::chargesheet::write::liberty [lib_of [list $sample]]]

test liberty_read-units-4 {pF written as fF in the file is caught on value by the read-back comparison} -body {
    set bad [string map {"capacitance : 0.0021;" "capacitance : 2.1;"} $one]
    set got [lindex [dict get [::chargesheet::write::read_liberty $bad] cells] 0]
    ::chargesheet::write::diff_cells $sample $got
} -result {{cell cs_inv_1 pin A capacitance: value 0 want 2.10e-15, got 2.1e-12}}

test liberty_read-roundtrip-1 {write then read gives the sample's values back} -body {
    set got [lindex [dict get [::chargesheet::write::read_liberty $one] cells] 0]
    ::chargesheet::write::diff_cells $sample $got -rel 1e-12
} -result {}

test liberty_read-roundtrip-2 {the read-back comparison sees a swapped rise/fall table} -body {
    set c $sample
    set arc [lindex [dict get $c arcs] 0]
    set r [dict get $arc cell_rise]
    dict set arc cell_rise [dict get $arc cell_fall]
    dict set arc cell_fall $r
    dict set c arcs [list $arc]
    set got [lindex [dict get [::chargesheet::write::read_liberty \
        [::chargesheet::write::liberty [lib_of [list $c]]]] cells] 0]
    ::chargesheet::write::diff_cells $sample $got
} -result {{cell cs_inv_1 arc A->Y (combinational) cell_rise: value 0 want 20e-12, got 1.5e-11} {cell cs_inv_1 arc A->Y (combinational) cell_fall: value 0 want 15e-12, got 2.0000000000000002e-11}}

test liberty_read-roundtrip-3 {the reader follows the template's variable order (swapped -> transposed)} -body {
    set t [string map {
        "variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;"
        "variable_1 : total_output_net_capacitance;\n        variable_2 : input_net_transition;"
    } $one]
    set arc [lindex [dict get [lindex [dict get [::chargesheet::write::read_liberty $t] cells] 0] arcs] 0]
    # Each table's index_1 is now read as loads (pF), index_2 as slews (ns),
    # and the rows (by index_1) transposed to rows by slew.
    lmap x [list [dict get $arc slews] [dict get $arc loads] [lindex [dict get $arc cell_rise] 0]] {
        lmap v $x { format %.6g $v }
    }
} -result {{1e-12 1e-11 6e-11} {1e-14 1e-13 1.5e-12} {2e-11 4e-11 3e-10}}

test liberty_read-when-groups {the read-back comparison compares each when group present in both files: none differs after a round trip; one value changed in the second group is the one message, naming its when (fails when the matched group is read as its when string, lindex 1 for 2)} -body {
    set cell [source [::chargesheet::common::root tests cases char_writer_when.tcl]]
    set got [lindex [dict get [::chargesheet::write::read_liberty [::chargesheet::write::liberty [lib_of [list $cell]]]] cells] 0]
    set same [::chargesheet::write::diff_cells $cell $got -rel 1e-9]
    set arcs [dict get $got arcs]
    set k [lsearch -exact [lmap a $arcs { dict get $a from }] A]
    set arc [lindex $arcs $k]
    set gs [dict get $arc when_groups]
    set g [lindex $gs 1]
    set t [dict get $g cell_rise]
    lset t 0 0 [expr {[lindex $t 0 0] * 1.01}]
    dict set g cell_rise $t
    dict set arc when_groups [lreplace $gs 1 1 $g]
    lset arcs $k $arc
    dict set got arcs $arcs
    list $same [lmap m [::chargesheet::write::diff_cells $cell $got -rel 1e-9] { lindex [split $m :] 0 }] [dict get $g when]
} -result {{} {{cell tcell_when arc A->Y (combinational) when "B&!C" cell_rise}} B&!C}

# diff_cells gate: |got - want| <= max(rel*|want|, abs); just past on each side and kind.
# diff_cells gate: |got - want| <= max(rel*|want|, abs); just past on each side and kind.
test liberty_read-gate-1 {diff_cells relative limit: just inside passes, just past fails (+ and -)} -body {
    set out {}
    foreach f {1.0000099 0.9999901 1.0000101 0.9999899} {
        set g $sample
        dict set g pins A capacitance [expr {2.1e-15 * $f}]
        lappend out [llength [::chargesheet::write::diff_cells $sample $g -rel 1e-5]]
    }
    set out
} -result {0 0 1 1}

test liberty_read-gate-2 {diff_cells absolute limit: just inside passes, just past fails (+ and -)} -body {
    set out {}
    foreach d {0.99e-18 -0.99e-18 1.01e-18 -1.01e-18} {
        set g $sample
        dict set g pins A capacitance [expr {2.1e-15 + $d}]
        lappend out [llength [::chargesheet::write::diff_cells $sample $g -rel 0 -abs 1e-18]]
    }
    set out
} -result {0 0 1 1}


test liberty_read-err-1 {a text cut short (library not closed) is refused} -body {
    ::chargesheet::write::read_liberty [string range $one 0 [string first "cell (" $one]]
} -returnCodes error -result {read_liberty: expected one complete library group}

test liberty_read-err-2 {a table kind the reader does not know is refused, naming the arc} -body {
    ::chargesheet::write::read_liberty [string map {"cell_rise (" "rise_power ("} $one]
} -returnCodes error -result {read_liberty cell cs_inv_1 pin Y timing from A: unknown table rise_power}

test liberty_read-units-1 {units come from the file's own header} -body {
    set r [::chargesheet::write::read_liberty $one]
    list [dict get $r name] [dict get $r units time] [dict get $r units cap]
} -result {chargesheet_sky130a 1e-9 1e-12}

# read_err text -- the reader's error on text, or "read" when it reads it.
proc read_err {text} {
    if {[catch {::chargesheet::write::read_liberty $text} m]} { return $m }
    return read
}

test liberty_read-row-width {every row of a table is as long as index_2: a short row 0, a short row 1, a long last row, a row missing are each refused naming the table and the row; the good table reads} -body {
    list [read_err $one] \
        [read_err [string map {{"0.02, 0.08, 0.4"} {"0.02, 0.08"}} $one]] \
        [read_err [string map {{"0.04, 0.1, 0.42"} {"0.04, 0.1"}} $one]] \
        [read_err [string map {{"0.3, 0.38, 0.7"} {"0.3, 0.38, 0.7, 0.9"}} $one]] \
        [read_err [string map [list "\"0.04, 0.1, 0.42\", \\\n" ""] $one]]
} -result {read {read_liberty cell cs_inv_1 pin Y timing from A: cell_rise row 0 has 2 values, index_2 3} {read_liberty cell cs_inv_1 pin Y timing from A: cell_rise row 1 has 2 values, index_2 3} {read_liberty cell cs_inv_1 pin Y timing from A: cell_rise row 2 has 4 values, index_2 3} {read_liberty cell cs_inv_1 pin Y timing from A: cell_rise has 2 rows, index_1 3 values}}

test liberty_read-row-width-transposed {a table indexed loads first is checked as the file has it, before it is turned: a short row 1 is refused, not filled with blanks} -body {
    set t [string map {
        "variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;"
        "variable_1 : total_output_net_capacitance;\n        variable_2 : input_net_transition;"
    } $one]
    list [read_err $t] [read_err [string map {{"0.04, 0.16, 0.81"} {"0.04, 0.16"}} $t]]
} -result {read {read_liberty cell cs_inv_1 pin Y timing from A: rise_transition row 1 has 2 values, index_2 3}}

# with_scalar text kind v -- text with the first table `kind` written as
# a scalar of value v (as the writer writes a disable's transitions).
proc with_scalar {text kind v} {
    set a [string first "$kind (\"cs_del_3x3_1\") \{" $text]
    set b [string first "\}" $text $a]
    string replace $text $a $b "$kind (scalar) \{\n                    values (\"$v\");\n                \}"
}

# scalar_of text kind -- the first arc's table `kind` as read back.
proc scalar_of {text kind} {
    dict get [lindex [dict get [lindex [dict get [::chargesheet::write::read_liberty $text] cells] 0] arcs] 0] $kind
}

test liberty_read-scalar {a scalar table (a disable's transition) reads back as one number in SI, the file's own time unit applied: 0.0125 at 1ns and 12.5 at 1ps are both 12.5 ps; a scalar capacitance takes the capacitive unit (pF)} -body {
    set ns [scalar_of [with_scalar $one rise_transition 0.0125] rise_transition]
    set ps [scalar_of [with_scalar [string map {{time_unit : "1ns";} {time_unit : "1ps";}} $one] fall_transition 12.5] fall_transition]
    set rc [string map {cell_fall receiver_capacitance1_rise} $one]
    set cap [scalar_of [with_scalar $rc receiver_capacitance1_rise 0.0031] receiver_capacitance1_rise]
    list [expr {$ns == 0.0125 * 1e-9}] [expr {$ps == 12.5 * 1e-12}] [format %.6g $ns] [format %.6g $ps] \
        [expr {$cap == 0.0031 * 1e-12}] [format %.6g $cap]
} -result {1 1 1.25e-11 1.25e-11 1 3.1e-15}

cleanupTests
