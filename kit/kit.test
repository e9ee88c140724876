package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

package require chargesheet::common
package require chargesheet::kit

set cases [::chargesheet::common::root tests cases kit]
set pdk $::env(PDK_ROOT)
set tmp [::chargesheet::common::build test kit]
file delete -force $tmp
file mkdir $tmp

# close a b rel -- numbers equal within a relative tolerance.
proc close_to {a b {rel 1e-9}} {
    expr {abs($a - $b) <= $rel * max(abs($a), abs($b))}
}
proc all_close {as bs {rel 1e-9}} {
    if {[llength $as] != [llength $bs]} { return 0 }
    foreach a $as b $bs { if {![close_to $a $b $rel]} { return 0 } }
    return 1
}

test kit-load-tt-1 {with no -corner, the default corner (the default sample's, tt): corner table, Liberty file and library name} -body {
    set k [::chargesheet::kit::load]
    list [dict get $k kit] [dict get $k corner] [dict get $k rc] \
        [dict get $k liberty] [dict get $k library_name]
} -result [list sky130A tt nominal \
    $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    sky130_fd_sc_hd__tt_025C_1v80]

test kit-load-tt-2 {tt: raw header attributes as in the kit} -body {
    set h [dict get [::chargesheet::kit::load] header]
    list [dict get $h delay_model] [dict get $h time_unit] [dict get $h voltage_unit] \
        [dict get $h current_unit] [dict get $h pulling_resistance_unit] \
        [dict get $h leakage_power_unit] [dict get $h capacitive_load_unit] \
        [dict get $h input_threshold_pct_rise] [dict get $h slew_upper_threshold_pct_fall] \
        [dict get $h slew_derate_from_library] [dict get $h nom_temperature] \
        [dict get $h default_operating_conditions] [dict get $h default_max_transition] \
        [dict get $h operating_conditions tt_025C_1v80] [dict get $h voltage_map VPWR] \
        [dict get $h voltage_map VGND] [dict exists $h define]
} -result {table_lookup 1ns 1V 1mA 1kohm 1nW {1.0000000000 pf} 50.000000000 80.00000000 1.0000000000 25.000000000 tt_025C_1v80 1.5000000000 {voltage 1.8000000000 process 1.0000000000 temperature 25.000000000 tree_type balanced_tree} 1.8000000000 0.0000000000 0}

test kit-load-tt-3 {tt: units in SI, thresholds as fractions, vdd, temperature} -body {
    set k [::chargesheet::kit::load]
    list [dict get $k units] [dict get $k thresholds] [dict get $k vdd] [dict get $k temperature]
} -match glob -result {{time 1e-9 cap 1e-12 voltage 1.0 current 0.001 resistance 1000.0 power 1e-9} {input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5 slew_lower_rise 0.2 slew_upper_rise 0.8 slew_lower_fall 0.2 slew_upper_fall 0.8 slew_derate 1.0} 1.8 25.0}

test kit-load-tt-4 {tt: slew axis read from inv_1's delay tables, in seconds} -body {
    all_close [dict get [::chargesheet::kit::load] slews] \
        {10e-12 23.0506e-12 53.1329e-12 122.474e-12 282.311e-12 650.743e-12 1500e-12}
} -result 1

test kit-load-ss-ff {ss and ff: vdd, temperature, slew axis end, arc mode} -body {
    set out {}
    foreach c {ss ff} {
        set k [::chargesheet::kit::load -corner $c]
        lappend out $c [dict get $k library_name] [dict get $k vdd] [dict get $k temperature] \
            [format %.6g [expr {[lindex [dict get $k slews] end] * 1e9}]] [dict get $k header default_arc_mode] \
            [dict get $k models section]
    }
    set out
} -result {ss sky130_fd_sc_hd__ss_100C_1v60 1.6 100.0 5 worst_edges ss ff sky130_fd_sc_hd__ff_n40C_1v95 1.95 -40.0 1.5 best_edges ff}

test kit-models-1 {section params and includes equal the kit's own lines (read by sed)} -body {
    set lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice
    set lines [split [exec sed -n {/^\.lib tt$/,/^\.endl tt$/p} $lib] \n]
    set params {}
    set incs {}
    foreach l $lines {
        if {[regexp {^\.param (\w+)=(\S+)$} $l -> p v]} { lappend params $p $v }
        if {[regexp {^\.include (\S+)$} $l -> f]} {
            lappend incs [file join [file dirname $lib] $f]
        }
    }
    set m [dict get [::chargesheet::kit::load] models]
    list [expr {[dict get $m params] eq $params}] [expr {[dict get $m includes] eq $incs}] \
        [llength $incs] [dict get $m params MC_MM_SWITCH]
} -result {1 1 13 0}

test kit-models-2 {files: the include closure, absolute, unique, existing, nested ones in} -body {
    set m [dict get [::chargesheet::kit::load] models]
    set files [dict get $m files]
    set ok 1
    foreach f $files {
        if {[file pathtype $f] ne "absolute" || ![file isfile $f]} { set ok 0 }
    }
    foreach f [dict get $m includes] { if {$f ni $files} { set ok 0 } }
    list $ok [expr {[llength $files] == [llength [lsort -unique $files]]}] \
        [expr {[llength $files] > 100}] \
        [expr {"$pdk/sky130A/libs.tech/combined/corners/all.spice" in $files}] \
        [expr {"$pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice" in $files}]
} -result {1 1 1 1 1}

test kit-model-lines {model_lines: .param lines, absolute .include lines, .temp} -body {
    set k [::chargesheet::kit::load]
    set lines [split [string trimright [::chargesheet::kit::model_lines $k] \n] \n]
    set p [lsearch -all -inline $lines .param*]
    set i [lsearch -all -inline $lines .include*]
    set want {}
    foreach f [dict get $k models includes] { lappend want ".include \"$f\"" }
    list [lindex $p 0] [llength $p] [expr {$i eq $want}] [lindex $lines end]
} -result {{.param MC_MM_SWITCH=0} 5 1 {.temp 25.0}}

test kit-corners {corner table: the spec's (spec/brief.tcl corners, read once by common::spec), three corners} -body {
    set spec [source [::chargesheet::common::root spec brief.tcl]]
    set t [::chargesheet::kit::corners]
    list [dict keys $t] [expr {$t eq [dict get $spec corners]}] \
        [expr {[::chargesheet::common::spec] eq [::chargesheet::common::spec]}] [::chargesheet::kit::default_corner]
} -result {{tt ss ff} 1 1 tt}

test kit-corner-name {either name of a corner gives its short name; kit::load takes either and its result has the short one, memoised as one} -body {
    list [lmap n {tt ss ff tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} { ::chargesheet::kit::corner_name $n }] \
        [dict get [::chargesheet::kit::load -corner ss_100C_1v60] corner] \
        [dict get [::chargesheet::kit::load -corner ss_100C_1v60] library_name] \
        [expr {[::chargesheet::kit::load -corner ss_100C_1v60] eq [::chargesheet::kit::load -corner ss]}]
} -result {{tt ss ff tt ss ff} ss sky130_fd_sc_hd__ss_100C_1v60 1}

test kit-err-nokit {an unknown kit is an input error naming the kit, the environment variable PDK_ROOT it looked under and what it looked for} -body {
    list [catch {::chargesheet::kit::load -kit nokit} e o] $e [dict get $o -errorcode]
} -result [list 1 "kit nokit: not found under PDK_ROOT=$pdk (looked for $pdk/nokit with libs.tech/combined/sky130.lib.spice)" {CHARGESHEET INPUT}]

test kit-err-corner {an unknown corner is an input error listing the known ones by both names} -body {
    list [catch {::chargesheet::kit::load -corner xx} e o] $e [dict get $o -errorcode] \
        [catch {::chargesheet::kit::corner_name tt_025C} e2] [expr {$e2 eq [string map {xx tt_025C} $e]}]
} -result {1 {unknown corner xx (known: tt (tt_025C_1v80), ss (ss_100C_1v60), ff (ff_n40C_1v95))} {CHARGESHEET INPUT} 1 1}

test kit-err-liberty {a missing Liberty file is named} -setup {
    # A kit with the model library but no Liberty files.
    set fake [file join $tmp fakepdk]
    file mkdir $fake/sky130A/libs.tech/combined
    file copy -force $pdk/sky130A/libs.tech/combined/sky130.lib.spice $fake/sky130A/libs.tech/combined/
} -body {
    ::chargesheet::kit::load -pdk_root $fake
} -returnCodes error -result "kit sky130A corner tt: Liberty file $tmp/fakepdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib not found"

test kit-err-pdk-root {no PDK_ROOT (and no -pdk_root) is an input error naming the environment variable, not an option the command line does not have} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    list [catch {::chargesheet::kit::load -corner ss} e o] $e [dict get $o -errorcode]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 {the environment variable PDK_ROOT is not set: it must name the folder that holds the kit sky130A} {CHARGESHEET INPUT}}

test kit-err-option {an unknown option is an error} -body {
    ::chargesheet::kit::load -cornr tt
} -returnCodes error -match glob -result {kit::load: unknown option -cornr*}

test kit-unit-1 {unit strings to SI} -body {
    lmap {t b} {1ns s 1ps s 10ps s 1V V 100mV V 1mA A 1uA A 1kohm ohm 1ohm ohm 1Mohm ohm
        1nW W 1pW W 1pF F 1ff F} { ::chargesheet::kit::unit_value $t $b }
} -result {1e-9 1e-12 1e-11 1.0 0.1 0.001 1e-6 1000.0 1.0 1000000.0 1e-9 1e-12 1e-12 1e-15}

test kit-unit-2 {a unit in the wrong dimension is an error} -body {
    ::chargesheet::kit::unit_value 1ns V
} -returnCodes error -result {unit "1ns" is not in V}

test kit-unit-3 {an unknown prefix is an error} -body {
    ::chargesheet::kit::unit_value 1xs s
} -returnCodes error -result {unit "1xs": unknown prefix "x"}

test kit-liberty-1 {other units and thresholds are read, not assumed} -body {
    set l [::chargesheet::kit::read_liberty $cases/units_ps_ff.lib tiny_inv]
    list [dict get $l library_name] [dict get $l units] [dict get $l thresholds] \
        [dict get $l vdd] [dict get $l temperature] \
        [all_close [dict get $l slews] {10e-12 100e-12 1000e-12}] \
        [dict get $l header capacitive_load_unit] [dict get $l header voltage_map]
} -result {units_ps_ff {time 1e-12 cap 1e-15 voltage 0.001 current 1e-6 resistance 1.0 power 1e-6} {input_rise 0.4 input_fall 0.6 output_rise 0.45 output_fall 0.55 slew_lower_rise 0.1 slew_upper_rise 0.9 slew_lower_fall 0.3 slew_upper_fall 0.7 slew_derate 0.5} 1.5 85.0 1 {1 ff} {VDD 1500.0 VSS 0.0}}

test kit-liberty-2 {a missing threshold is an error naming it and the file} -body {
    ::chargesheet::kit::read_liberty $cases/no_threshold.lib tiny_inv
} -returnCodes error -result "Liberty $cases/no_threshold.lib: header has no numeric slew_upper_threshold_pct_fall"

test kit-liberty-3 {delay tables with different slew axes are an error} -body {
    ::chargesheet::kit::read_liberty $cases/units_ps_ff.lib skewed_inv
} -returnCodes error -match glob -result "Liberty $cases/units_ps_ff.lib: cell skewed_inv rise_transition index_1 differs*"

test kit-liberty-4 {a missing slew cell is an error} -body {
    ::chargesheet::kit::read_liberty $cases/units_ps_ff.lib nocell
} -returnCodes error -result "Liberty $cases/units_ps_ff.lib: no cell nocell (needed for the table axes)"

test kit-liberty-5 {operating conditions that disagree with nom_* are an error} -body {
    ::chargesheet::kit::read_liberty $cases/oc_mismatch.lib tiny_inv
} -returnCodes error -result "Liberty $cases/oc_mismatch.lib: operating_conditions typ temperature 25.0 differs from nom_temperature 85.0"

test kit-section-1 {model_section: params (spaces, braces, quotes) and includes} -body {
    set m [::chargesheet::kit::model_section $cases/closure/section.lib.spice good]
    list [dict get $m params] [lmap f [dict get $m includes] {
        string range $f [string length $cases/closure/] end }]
} -result {{A 1 B {{2*A}} C '3'} {sub/c.spice b.spice}}

test kit-section-2 {a statement the reader does not know is an error, not dropped} -body {
    ::chargesheet::kit::model_section $cases/closure/section.lib.spice bad
} -returnCodes error -result "$cases/closure/section.lib.spice section bad: unsupported statement \".option scale=1u\""

test kit-section-3 {a missing or unclosed section is an error} -body {
    list [catch {::chargesheet::kit::model_section $cases/closure/section.lib.spice nosuch} e1] $e1 \
        [catch {::chargesheet::kit::model_section $cases/closure/section.lib.spice open} e2] $e2
} -result [list 1 "$cases/closure/section.lib.spice: no section nosuch" \
               1 "$cases/closure/section.lib.spice section open: no .endl"]

test kit-rc {an RC corner the section does not include is an error} -body {
    set m [dict get [::chargesheet::kit::load] models]
    ::chargesheet::kit::check_rc $m low "kit sky130A corner tt"
} -returnCodes error -result {kit sky130A corner tt: corner table says rc low but section tt includes parameters_res_{nom}}

test kit-section-rc {section_rc: the RC corner a section's parameter files name; none is an error naming the section} -body {
    set m [dict get [::chargesheet::kit::load] models]
    set bare [dict replace $m includes [lsearch -all -inline -not [dict get $m includes] *parameters_res_*]]
    list [::chargesheet::kit::section_rc $m] [catch {::chargesheet::kit::section_rc $bare} e] $e
} -result {nominal 1 {section tt: includes the parameters files of no one RC corner (known: nominal low high)}}

test kit-where {where: the kit's files from PDK_ROOT, as kit::load finds them; a kit not there is an error naming it} -body {
    set w [::chargesheet::kit::where]
    set k [::chargesheet::kit::load]
    list [dict get $w kit] [expr {[file join [dict get $w liberty_dir] [dict get $k library_name].lib] eq [dict get $k liberty]}] \
        [expr {[file dirname [lindex [dict get $k models includes] 0]] eq [file join [file dirname [dict get $w model_lib]] continuous]}] \
        [dict get $w std_lib] [dict get $w slew_cell] [catch {::chargesheet::kit::where -kit nokit} e] [string match "kit nokit: not found under *" $e]
} -result {sky130A 1 1 sky130_fd_sc_hd sky130_fd_sc_hd__inv_1 1 1}

test kit-closure-1 {closure: relative to the including file, .lib FILE SECTION followed, deduplicated} -body {
    lmap f [::chargesheet::kit::closure [list $cases/closure/top.spice]] {
        string range $f [string length $cases/closure/] end
    }
} -result {top.spice sub/a.spice b.spice lib.spice sub/c.spice}

test kit-closure-2 {a missing nested file names it and who included it} -body {
    ::chargesheet::kit::closure [list $cases/closure/missing.spice]
} -returnCodes error -result "model file $cases/closure/sub/nothere.spice not found (included by $cases/closure/missing.spice)"

# One inverter deck loaded both ways: the direct includes must give the same
# delays as the .lib section (the reason model_lines exists). About 4 s.
test kit-includes-equal-lib {model_lines and .lib give identical inverter delays} -body {
    set k [::chargesheet::kit::load]
    set lib [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    set template [::chargesheet::common::read_file $cases/inv_models.sp]
    set dir [file join $tmp ngspice]
    ::chargesheet::common::write_file $dir/.spiceinit \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set out {}
    foreach {name models} [list inc [::chargesheet::kit::model_lines $k] \
                               lib ".lib \"$lib\" tt\n.temp [dict get $k temperature]\n"] {
        ::chargesheet::common::write_file $dir/$name.sp [string map [list @MODELS@ $models] $template]
        set log [exec env -C $dir ngspice -b $name.sp 2>@1]
        set m {}
        foreach v {tphl tplh} {
            if {[regexp -line "^$v\\s+=\\s+(\\S+)" $log -> x]} { lappend m $x }
        }
        lappend out $m
    }
    list [llength [lindex $out 0]] [expr {[lindex $out 0] eq [lindex $out 1]}]
} -result {2 1}

cleanupTests
