package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The generated design (flow/chain.tcl) of a sample no committed design
# fits: its text, its SDC, and Yosys's mapping of every stage onto the cell
# it stands for (Yosys only, no ngspice), on a library merged from the
# committed per-cell Liberty samples (only the functions and areas matter
# to the mapping).

package require chargesheet::flow

set kit [::chargesheet::kit::load -corner tt]
set lc [dict get $kit header default_operating_conditions]
set build [::chargesheet::common::build tests flow chain]
file delete -force $build
file mkdir $build

# mapped cells -- the chain of `cells` mapped by Yosys onto a library of
# those cells: {method {STAGE WANT GOT ...} {CELL N ...}}.
# cell_text c -- the committed per-cell Liberty of c at tt; for a cell the
# library leaves out there (UNMET.md: cs_inv_8, cs_mux2_1), a stand-in MADE
# UP HERE for Yosys mapping only, not a model: cs_inv_1's sample renamed,
# with the drive-8 layout's area (4.60 x 2.72 um), which is what ABC maps
# by; for cs_mux2_1, cs_inv_1's library with its cell replaced by the MUX2's
# pins, function and layout area (5.06 x 2.72 um), no timing.
proc cell_text {c} {
    global lc
    set f [::chargesheet::common::root samples ${c}__$lc.lib]
    if {[file exists $f]} { return [::chargesheet::common::read_file $f] }
    set t [::chargesheet::common::read_file [::chargesheet::common::root samples cs_inv_1__$lc.lib]]
    switch -- $c {
        cs_inv_8 {
            set t [string map {cs_inv_1 cs_inv_8} $t]
            regsub {(\marea\s*:\s*)[0-9.eE+-]+} $t {\112.512} t
            return $t
        }
        cs_mux2_1 {
            set head [string range $t 0 [string first {    cell ("cs_inv_1")} $t]-1]
            set pins {}
            foreach p {A0 A1 S} {
                append pins "        pin (\"$p\") \{\n            direction : input;\n            capacitance : 0.0025;\n\
                    related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n        \}\n"
            }
            return [string cat $head "    cell (\"cs_mux2_1\") \{\n        area : 13.7632;\n" $pins \
                "        pin (\"X\") \{\n            direction : output;\n            function : \"(A0&!S) | (A1&S)\";\n\
                related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n        \}\n" \
                "        pg_pin (\"VPWR\") \{\n            direction : inout;\n            pg_type : primary_power;\n\
                voltage_name : \"VPWR\";\n        \}\n" \
                "        pg_pin (\"VGND\") \{\n            direction : inout;\n            pg_type : primary_ground;\n\
                voltage_name : \"VGND\";\n        \}\n    \}\n\}\n"]
        }
    }
    return -code error "no sample $f"
}

proc mapped {cells} {
    global kit lc build
    set tag [join $cells -]
    set texts [lmap c $cells { cell_text $c }]
    set lib [::chargesheet::common::write_file [file join $build $tag.lib] \
        [::chargesheet::write::merge_liberty [dict create name chain_test kit $kit] $texts]]
    # The generator itself: design_for gives cs_inv_1 alone the committed chain.
    set v [::chargesheet::common::write_file [file join $build $tag.v] [::chargesheet::flow::chain_verilog $cells]]
    set m [::chargesheet::consume::yosys_map $v sample_chain $lib \
        -build [file join $build yosys_$tag]]
    set stages [concat {*}[lmap s [::chargesheet::flow::chain_mapping [dict get $m netlist] $cells] {
        list [dict get $s stage] [dict get $s want] [dict get $s got]
    }]]
    list [dict get $m method] $stages [dict get $m cells]
}

test chain-text-1 {the CI sample's chain: cs_inv_1 drives A1 of cs_aoi22_1, whose side inputs are primary inputs; the inverter stage is an instance (cs_aoi22_1 with inputs tied is an inverter too), the AOI22 stage RTL from its Liberty function} -body {
    set t [::chargesheet::flow::chain_verilog {cs_inv_1 cs_aoi22_1}]
    list [regexp -line {^module sample_chain \(input a, input s2_a2, input s2_b1, input s2_b2, output y\);$} $t] \
        [regexp -line {^    cs_inv_1 u1 \(\.A\(a\), \.Y\(n1\)\);$} $t] \
        [regexp -line {^    sample_chain_cs_aoi22_1 u2 \(\.A1\(n1\), \.A2\(s2_a2\), \.B1\(s2_b1\), \.B2\(s2_b2\), \.Y\(y\)\);$} $t] \
        [regexp -line {^    assign Y = ~ \( A1 & A2 \| B1 & B2 \);$} $t] \
        [regexp {\(\* keep_hierarchy \*\)\nmodule sample_chain_cs_aoi22_1 } $t] \
        [regexp {module sample_chain_cs_inv_1} $t]
} -result {1 1 1 1 1 0}

test chain-text-2 {Liberty functions as Verilog: juxtaposition and * are AND, + is OR, a postfix ' and ! are NOT, constants} -body {
    lmap f {{!A} {A B+C'} {!(A1&A2 | B1&B2)} {(A^B)*1}} { ::chargesheet::flow::verilog_function $f }
} -result {{~ A} {A & B | (~C)} {~ ( A1 & A2 | B1 & B2 )} {( A ^ B ) & 1'b1}}

test chain-text-3 {a stage is an instance when another cell of the sample gives its function, as it is or with inputs tied; RTL otherwise} -body {
    lmap cells {cs_inv_8 {cs_inv_1 cs_inv_8} {cs_inv_8 cs_nand3_1} {cs_nand3_1 cs_aoi22_1} {cs_aoi22_1 cs_nand3_1 cs_inv_8}} {
        lmap s [::chargesheet::flow::chain_stages $cells] { list [dict get $s cell] [dict get $s place] }
    }
} -result {{{cs_inv_8 rtl}} {{cs_inv_1 instance} {cs_inv_8 instance}} {{cs_inv_8 instance} {cs_nand3_1 rtl}} {{cs_nand3_1 rtl} {cs_aoi22_1 rtl}} {{cs_aoi22_1 rtl} {cs_nand3_1 rtl} {cs_inv_8 instance}}}

test chain-sdc {the chain's SDC sets spec/brief.tcl's values in the kit's units, as flow/designs/chain.sdc does} -body {
    set g [::chargesheet::common::read_file [dict get [::chargesheet::flow::design_for {cs_inv_8} -kit $kit -dir [file join $build sdc]] sdc]]
    set h [::chargesheet::common::read_file [::chargesheet::common::root flow designs chain.sdc]]
    set strip {apply {{t} { lmap l [split [string trim $t] \n] { expr {[string match #* $l] ? [continue] : $l} } }}}
    expr {[{*}$strip $g] eq [{*}$strip $h] ? 1 : [{*}$strip $g]}
} -result 1

# Yosys maps the chain of each cell alone onto that cell (RTL through ABC).
foreach cell [dict get [::chargesheet::check::spec] default_sample cells] {
    test chain-map-$cell "Yosys maps the chain of $cell alone (its RTL) onto $cell" -body {
        lrange [mapped [list $cell]] 1 2
    } -result [list [list 1 $cell $cell] [list $cell 1]]
}

test chain-map-ci-sample {Yosys maps the chain of two of the CI sample's cells stage by stage: cs_inv_1 (instance), cs_aoi22_1 (RTL, ABC on the genlib)} -body {
    mapped {cs_inv_1 cs_aoi22_1}
} -result {abc_genlib {1 cs_inv_1 cs_inv_1 2 cs_aoi22_1 cs_aoi22_1} {cs_aoi22_1 1 cs_inv_1 1}}

test chain-map-muxtree {Yosys maps muxtree (the CI sample's design at its MUX2 corner) onto its three cells: its six muxes onto cs_mux2g_1, each data pin driven by cs_inv_1 or cs_aoi22_1, s0 on four selects and s1 on two} -body {
    set texts [lmap c {cs_inv_1 cs_aoi22_1 cs_mux2g_1} { cell_text $c }]
    set lib [::chargesheet::common::write_file [file join $build muxtree.lib] \
        [::chargesheet::write::merge_liberty [dict create name chain_test kit $kit] $texts]]
    set m [::chargesheet::consume::yosys_map [::chargesheet::common::root flow designs muxtree.v] muxtree $lib \
        -build [file join $build yosys_muxtree]]
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file [dict get $m netlist]]] muxtree]
    set drivers [dict create]
    set sel [dict create]
    dict for {inst d} [dict get $n instances] {
        dict for {pin net} [dict get $d pins] { dict set drivers $net [list [dict get $d type] $pin] }
    }
    set data {}
    dict for {inst d} [dict get $n instances] {
        if {[dict get $d type] ne "cs_mux2g_1"} continue
        dict incr sel [dict get $d pins S]
        foreach p {A0 A1} {
            set net [dict get $d pins $p]
            # Which cell drives the data pin (its output pin: Y or X).
            set by ""
            dict for {i2 d2} [dict get $n instances] {
                foreach o {Y X} {
                    if {[dict exists $d2 pins $o] && [dict get $d2 pins $o] eq $net} { set by [dict get $d2 type] }
                }
            }
            lappend data $by
        }
    }
    list [dict get $m unmapped] [lsort -stride 2 [dict get $m cells]] [lsort -unique $data] [lsort -stride 2 $sel]
} -result {0 {cs_aoi22_1 1 cs_inv_1 4 cs_mux2g_1 6} {cs_aoi22_1 cs_inv_1 cs_mux2g_1} {s0 4 s1 2}}

test chain-map-shared {where cells share a function, every stage still lands on its own cell: the drive-8 inverter beside cs_nand3_1 (which ABC took for it as RTL) and beside cs_inv_1} -body {
    list [lindex [mapped {cs_aoi22_1 cs_nand3_1 cs_inv_8}] 1] [lindex [mapped {cs_inv_1 cs_inv_8}] 1]
} -result {{1 cs_aoi22_1 cs_aoi22_1 2 cs_nand3_1 cs_nand3_1 3 cs_inv_8 cs_inv_8} {1 cs_inv_1 cs_inv_1 2 cs_inv_8 cs_inv_8}}

test chain-mapping-wrong {chain_mapping names the cell a stage became (the main job's gate fails on it): the inverter RTL beside cs_nand3_1 becomes cs_nand3_1} -body {
    # The RTL of both stages, written out in this test as the generator would
    # without the instance rule.
    set v [::chargesheet::common::write_file [file join $build wrong.v] [string cat \
        [string map {"cs_inv_8 u1" "sample_chain_cs_inv_8 u1"} [::chargesheet::flow::chain_verilog {cs_inv_8 cs_nand3_1}]] \
        "\n(* keep_hierarchy *)\nmodule sample_chain_cs_inv_8 (input A, output Y);\n    assign Y = ~ A;\nendmodule\n"]]
    set texts [lmap c {cs_inv_8 cs_nand3_1} { cell_text $c }]
    set lib [::chargesheet::common::write_file [file join $build wrong.lib] \
        [::chargesheet::write::merge_liberty [dict create name chain_test kit $kit] $texts]]
    set m [::chargesheet::consume::yosys_map $v sample_chain $lib -build [file join $build yosys_wrong]]
    lmap s [::chargesheet::flow::chain_mapping [dict get $m netlist] {cs_inv_8 cs_nand3_1}] { dict get $s got }
} -result {cs_nand3_1 cs_nand3_1}

test chain-refuse {a cell named twice is refused} -body {
    ::chargesheet::flow::chain_verilog {cs_inv_1 cs_inv_1}
} -returnCodes error -result {flow: the cells cs_inv_1, cs_inv_1 name a cell twice (design_for)}

cleanupTests
