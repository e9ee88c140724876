package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

package require chargesheet::write
package require chargesheet::kit
# OpenSTA reads what is written: consume::sta_read (through consume::sta_run).
package require chargesheet::consume

set kit [::chargesheet::kit::load -corner tt]
set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
set waves [source [::chargesheet::common::root tests cases char_writer_waveform.tcl]]
set ramp [dict get $waves ramp]
set shaped [dict get $waves shaped]
set build [::chargesheet::common::build tests write liberty_waveform]
file delete -force $build
file mkdir $build

# wlib cells wave ?name?: the lib dict with a measure-side driver_waveform.
proc wlib {cells wave {name chargesheet_sky130a}} {
    return [dict create name $name kit $::kit cells $cells driver_waveform $wave]
}
proc clone {name} { dict replace $::sample name $name }
# sta_counts text tag: OpenSTA reads a Liberty text; "warnings errors rc".
proc sta_counts {text tag} {
    set f [::chargesheet::common::write_file [file join $::build $tag.lib] $text]
    set r [::chargesheet::consume::sta_read $f -build [file join $::build $tag]]
    return [list [dict get $r warnings] [dict get $r errors] [dict get $r rc]]
}
# wave_diff wave got: messages where the read-back tables form `got` differs
# from the measure-side wave (times = slew * tau) by more than 1e-9
# relative, one name per edge; empty when they agree.
proc wave_diff {wave got} {
    set out {}
    foreach edge {rise fall} {
        set name [dict get $wave names $edge]
        if {![dict exists $got $name]} { lappend out "$name missing"; continue }
        set g [dict get $got $name]
        set tau [dict get $wave $edge tau]
        set want [dict create slews [dict get $wave slews] levels [dict get $wave $edge levels] \
            times [lmap s [dict get $wave slews] { lmap x $tau { expr {$s * $x} } }]]
        foreach k {slews levels times} {
            foreach w [concat {*}[dict get $want $k]] v [concat {*}[dict get $g $k]] {
                if {$v eq "" || abs($v - $w) > 1e-9 * abs($w)} {
                    lappend out "$name $k: want $w, got $v"
                    break
                }
            }
        }
    }
    return $out
}
# wave_group text name: the normalized_driver_waveform group of that name.
proc wave_group {text name} {
    set re {normalized_driver_waveform \([^)]*\) \{\s*driver_waveform_name : "NAME";[^\}]*\}}
    regexp [string map [list NAME $name] $re] $text g
    return $g
}

set ttext [::chargesheet::write::liberty [wlib [list $sample] $ramp]]
set stext [::chargesheet::write::liberty [wlib [list $sample] $shaped]]

test liberty_waveform-ramp-1 {a ramp: one template and one group named ramp, times in ns, 10 digits} -body {
    # (the values' continuation lines joined: "\ " for backslash-newline)
    regsub -all {\\\n\s*} [wave_group $ttext ramp] {\\ } g
    list [regexp -inline {lu_table_template \("cs_wave[^"]*"\) \{[^\}]*\}} $ttext] $g
} -result {{{lu_table_template ("cs_wave_3x2") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }}} {normalized_driver_waveform ("cs_wave_3x2") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0, 1");
        values ("0, 0.01666666667", \ "0, 0.1666666667", \ "0, 2.5");
    }}}

test liberty_waveform-roundtrip-1 {a ramp: write, read back to 1e-9; the input pin names it, the output pin not; cells unchanged} -body {
    set r [::chargesheet::write::read_liberty $ttext]
    set c [lindex [dict get $r cells] 0]
    list [dict keys [dict get $r driver_waveforms]] [wave_diff $ramp [dict get $r driver_waveforms]] \
        [dict get $c pins A driver_waveform_rise] [dict get $c pins A driver_waveform_fall] \
        [dict exists $c pins Y driver_waveform_rise] [dict exists $c pins VPWR driver_waveform_rise] \
        [::chargesheet::write::diff_cells $sample $c -rel 1e-12]
} -result {ramp {} ramp ramp 0 0 {}}

test liberty_waveform-roundtrip-2 {a shaped waveform, rise and fall distinct: two groups, read back to 1e-9, pins name each} -body {
    set r [::chargesheet::write::read_liberty $stext]
    set c [lindex [dict get $r cells] 0]
    list [dict keys [dict get $r driver_waveforms]] [wave_diff $shaped [dict get $r driver_waveforms]] \
        [dict get $c pins A driver_waveform_rise] [dict get $c pins A driver_waveform_fall] \
        [regexp -all {lu_table_template \("cs_wave_3x7"\)} $stext] \
        [llength [regexp -all -inline {normalized_driver_waveform \("cs_wave_3x7"\)} $stext]]
} -result {{cs_inv3k_rise cs_inv3k_fall} {} cs_inv3k_rise cs_inv3k_fall 1 2}

test liberty_waveform-roundtrip-3 {re-writing the read-back form gives the same text (merge of one file is the file)} -body {
    set m [::chargesheet::write::merge_liberty [dict create name chargesheet_sky130a kit $kit] [list $stext]]
    expr {$m eq $stext}
} -result 1

test liberty_waveform-shape-1 {each row over its index_1 value is the shape tau (the check's interpolation is exact)} -body {
    set g [wave_group $stext cs_inv3k_fall]
    regexp {index_1 \("([^"]+)"\)} $g -> i1
    set rows [regexp -all -inline {"[^"]+"} [lindex [regexp -inline {values \((.*)\);} $g] 1]]
    set bad 0
    foreach s [::chargesheet::write::split_numbers $i1] r $rows {
        foreach v [::chargesheet::write::split_numbers [string trim $r \"]] x [dict get $shaped fall tau] {
            if {abs($v / $s - $x) > 1e-9 * $x} { incr bad }
        }
    }
    set bad
} -result 0

test liberty_waveform-name-1 {one name for both edges with one shape: one group; with two shapes: refused, naming library and waveform} -body {
    set w [dict replace $shaped names {rise cs_one fall cs_one} fall [dict get $shaped rise]]
    set t [::chargesheet::write::liberty [wlib [list $sample] $w]]
    set n [llength [regexp -all -inline {normalized_driver_waveform \(} $t]]
    catch {::chargesheet::write::liberty [wlib [list $sample] [dict replace $shaped names {rise cs_one fall cs_one}]]} e
    list $n [dict keys [dict get [::chargesheet::write::read_liberty $t] driver_waveforms]] $e
} -result {1 cs_one {liberty chargesheet_sky130a: driver_waveform cs_inv3k: rise and fall are both named cs_one but differ}}

test liberty_waveform-order-1 {library level: after the other lu_table_templates, before the first cell; pin attributes after the rails} -body {
    set rt [::chargesheet::write::liberty [dict create name l kit $kit driver_waveform $shaped \
        cells [list [source [::chargesheet::common::root tests cases char_writer_receiver.tcl]]]]]
    set at {}
    foreach s {"lu_table_template (\"cs_del" "lu_table_template (\"cs_rcv" "lu_table_template (\"cs_wave"
               "normalized_driver_waveform (" "cell (\"cs_inv_1\")" "related_ground_pin" "driver_waveform_rise"
               "driver_waveform_fall" "receiver_capacitance ()"} {
        lappend at [string first $s $rt]
    }
    list [expr {-1 ni $at}] [expr {$at eq [lsort -integer $at]}] \
        [string first "lu_table_template" $rt [string first "normalized_driver_waveform" $rt]]
} -result {1 1 -1}

test liberty_waveform-pin-1 {a pin naming a waveform the library does not declare is refused, naming cell, pin and name} -body {
    set c $sample
    dict set c pins A driver_waveform_fall cs_other
    set out {}
    catch {::chargesheet::write::liberty [wlib [list $c] $shaped]} e
    lappend out $e
    catch {::chargesheet::write::liberty [dict create name l kit $kit cells [list $c]]} e
    lappend out $e
} -result {{cell cs_inv_1 pin A: driver_waveform_fall "cs_other" is not a waveform the library declares (it declares cs_inv3k_rise, cs_inv3k_fall)} {cell cs_inv_1 pin A: driver_waveform_fall "cs_other" is not a waveform the library declares (it declares none)}}

test liberty_waveform-pin-2 {a pin's own declared names are kept (not overwritten by the library's)} -body {
    set c $sample
    dict set c pins A driver_waveform_rise cs_inv3k_fall
    set got [lindex [dict get [::chargesheet::write::read_liberty \
        [::chargesheet::write::liberty [wlib [list $c] $shaped]]] cells] 0]
    list [dict get $got pins A driver_waveform_rise] [dict get $got pins A driver_waveform_fall]
} -result {cs_inv3k_fall cs_inv3k_fall}

test liberty_waveform-diff-1 {diff_cells compares the pins' waveform names like other strings} -body {
    set want $sample
    dict set want pins A driver_waveform_rise cs_inv3k_fall
    ::chargesheet::write::diff_cells $want [lindex [dict get [::chargesheet::write::read_liberty $stext] cells] 0]
} -result {{cell cs_inv_1 pin A driver_waveform_rise: want "cs_inv3k_fall", got "cs_inv3k_rise"}}

test liberty_waveform-err-1 {bad waveforms refused, each naming the library, the waveform and the edge} -body {
    set out {}
    foreach change {
        {dict set w rise levels {0.1 0.2 0.5 0.8 0.9 1 1.1}}
        {dict set w fall levels {0 0.1 0.2 0.5 0.8 0.9 0.95}}
        {dict set w rise levels {0 0.1 0.5 0.2 0.8 0.9 1}}
        {dict set w fall tau {0.1 0.5 0.75 1.15 1.75 2.15 3.1}}
        {dict set w rise tau {0 0.55 0.8 0.8 1.8 2.2 3.4}}
        {dict set w fall tau {0 0.5 0.75 1.15 1.75 2.15}}
        {dict set w names {rise cs_inv3k_rise}}
        {dict set w slews {10e-12 1500e-12 100e-12}}
        {dict set w rise tau {0 0.55 x 1.2 1.8 2.2 3.4}}
        {dict unset w fall}
    } {
        set w $shaped
        eval $change
        catch {::chargesheet::write::liberty [wlib [list $sample] $w]} e
        lappend out $e
    }
    join $out \n
} -result {liberty chargesheet_sky130a: driver_waveform cs_inv3k rise: levels must start at 0 (0.1 0.2 0.5 0.8 0.9 1 1.1)
liberty chargesheet_sky130a: driver_waveform cs_inv3k fall: levels must end at 1 (0 0.1 0.2 0.5 0.8 0.9 0.95)
liberty chargesheet_sky130a: driver_waveform cs_inv3k rise: levels not increasing (0 0.1 0.5 0.2 0.8 0.9 1)
liberty chargesheet_sky130a: driver_waveform cs_inv3k fall: tau must start at 0 (0.1 0.5 0.75 1.15 1.75 2.15 3.1)
liberty chargesheet_sky130a: driver_waveform cs_inv3k rise: tau not increasing (0 0.55 0.8 0.8 1.8 2.2 3.4)
liberty chargesheet_sky130a: driver_waveform cs_inv3k fall: tau has 6 values, levels 7
liberty chargesheet_sky130a: driver_waveform cs_inv3k: names must be {rise NAME fall NAME}, got {rise cs_inv3k_rise}
liberty chargesheet_sky130a: driver_waveform cs_inv3k: slews not increasing (10e-12 1500e-12 100e-12)
liberty chargesheet_sky130a: driver_waveform cs_inv3k rise: tau "x" is not a number
liberty chargesheet_sky130a: driver_waveform cs_inv3k: missing fall}

test liberty_waveform-err-2 {the tables form is checked too; both keys at once are refused} -body {
    set tw [dict get [::chargesheet::write::read_liberty $stext] driver_waveforms]
    set bad $tw
    dict set bad cs_inv3k_fall times [lrange [dict get $tw cs_inv3k_fall times] 0 1]
    set out {}
    catch {::chargesheet::write::liberty [dict create name l kit $kit cells [list $sample] driver_waveforms $bad]} e
    lappend out $e
    catch {::chargesheet::write::liberty [dict create name l kit $kit cells [list $sample] \
        driver_waveforms $tw driver_waveform $shaped]} e
    lappend out $e
} -result {{liberty l: driver_waveform "cs_inv3k_fall": times has 2 rows, 3 slews} {liberty l: give driver_waveform or driver_waveforms, not both}}

test liberty_waveform-read-1 {a library that declares none reads back an empty dict} -body {
    dict get [::chargesheet::write::read_liberty [::chargesheet::write::liberty \
        [dict create name l kit $kit cells [list $sample]]]] driver_waveforms
} -result {}

test liberty_waveform-read-2 {the reader refuses a row of another length, naming the library and the waveform} -body {
    ::chargesheet::write::read_liberty [string map {"0, 0.825, 1.2, 1.8, 2.7, 3.3, 5.1" "0, 0.825, 1.2"} $stext]
} -returnCodes error -result {read_liberty chargesheet_sky130a: normalized_driver_waveform "cs_inv3k_rise": a row has 3 values, index_2 7}

test liberty_waveform-read-3 {the kit's own ramp (its placeholder template, cell-level names) reads as s * {0 0.8333 1.6667} to 1e-5} -body {
    set items [::chargesheet::kit::parse_liberty [::chargesheet::kit::liberty_header_text [dict get $kit liberty]] kit]
    set body [lindex [::chargesheet::write::groups $items library] 0 1]
    set tmpl [dict create]
    foreach t [::chargesheet::write::groups $body lu_table_template] {
        set d [::chargesheet::write::attrs [lindex $t 1]]
        dict set tmpl [lindex $t 0 0] [dict filter $d key variable_*]
    }
    set w [::chargesheet::write::read_waveforms $body $tmpl [dict get $kit units] kit]
    set bad 0
    foreach s [dict get $w ramp slews] r [dict get $w ramp times] {
        foreach v $r x {0 0.8333333333 1.666666667} {
            # (the kit's rows are of its slews before rounding: 1e-5)
            if {abs($v - $s * $x) > 1e-5 * $s} { incr bad }
        }
    }
    list [dict keys $w] [dict get $w ramp levels] $bad
} -result {ramp {0.0000000000 0.5000000000 1.0000000000} 0}

test liberty_waveform-merge-1 {merge of two files with the same waveform: declared once, pins keep their names, OpenSTA reads it clean} -body {
    set t1 [::chargesheet::write::liberty [wlib [list $sample] $shaped cs_inv_1]]
    set t2 [::chargesheet::write::liberty [wlib [list [clone cs_inv_2]] $shaped cs_inv_2]]
    set m [::chargesheet::write::merge_liberty [dict create name chargesheet_sky130a kit $kit] [list $t1 $t2]]
    set r [::chargesheet::write::read_liberty $m]
    list [llength [regexp -all -inline {normalized_driver_waveform \(} $m]] \
        [wave_diff $shaped [dict get $r driver_waveforms]] \
        [lmap c [dict get $r cells] { list [dict get $c pins A driver_waveform_rise] [dict get $c pins A driver_waveform_fall] }] \
        [expr {[wave_group $m cs_inv3k_rise] eq [wave_group $t1 cs_inv3k_rise]}] [sta_counts $m merged]
} -result {2 {} {{cs_inv3k_rise cs_inv3k_fall} {cs_inv3k_rise cs_inv3k_fall}} 1 {0 0 0}}

test liberty_waveform-merge-2 {merge refuses files whose waveforms differ (names, or values), naming the file} -body {
    set t1 [::chargesheet::write::liberty [wlib [list $sample] $shaped a]]
    set t2 [::chargesheet::write::liberty [wlib [list [clone cs_inv_2]] $ramp b]]
    set w [dict replace $shaped fall [dict replace [dict get $shaped fall] tau {0 0.5 0.75 1.15 1.75 2.15 3.2}]]
    set t3 [::chargesheet::write::liberty [wlib [list [clone cs_inv_3]] $w c]]
    set t4 [::chargesheet::write::liberty [dict create name d kit $kit cells [list [clone cs_inv_4]]]]
    set out {}
    foreach t [list $t2 $t3] {
        catch {::chargesheet::write::merge_liberty [dict create name m kit $kit] [list $t1 $t]} e
        lappend out $e
    }
    catch {::chargesheet::write::merge_liberty [dict create name m kit $kit] [list $t4 $t1]} e
    lappend out $e
    join $out \n
} -result {merge_liberty m: file 2 (b) declares driver waveforms {ramp}, file 1 (a) {cs_inv3k_rise cs_inv3k_fall}
merge_liberty m: file 2 (c) has driver waveform "cs_inv3k_fall" other than file 1 (a)'s
merge_liberty m: file 2 (a) declares driver waveforms {cs_inv3k_rise cs_inv3k_fall}, file 1 (d) {}}

test liberty_waveform-sta-1 {OpenSTA reads a library with a shaped waveform (and a ramp one) without a warning} -body {
    list [sta_counts $stext shaped] [sta_counts $ttext ramp]
} -result {{0 0 0} {0 0 0}}

test liberty_waveform-sta-2 {OpenSTA does read the group: a short row in it is a warning} -body {
    lrange [sta_counts [string map {"0, 0.825, 1.2, 1.8, 2.7, 3.3, 5.1" "0, 0.825, 1.2"} $stext] shaped_bad] 0 1
} -result {1 0}

cleanupTests
