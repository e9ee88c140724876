package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Yosys onto the four-cell set (consume/yosys.tcl, its genlib consume/genlib.tcl): what ABC answers to
# `abc -liberty` (recorded, and the reason the genlib is used), the genlib
# and its derived gates generated from the Liberty, the product's design
# mapped with every cell kind and none unmapped, and a design that needs a
# derived gate mapped back onto its cell with the pin on a rail, which
# OpenSTA, the SDF and Icarus then take as they are; tri-state logic onto
# a three-state cell by a techmap generated from its Liberty (a bus, the
# inverting form at no inverter, renamed stand-ins), and the errors of a
# library without one and of a bus with a plain driver. The library: the
# four cells' names and functions on the writer sample's tables (writer
# test input, not a characterisation), areas in the cells' order.

package require chargesheet::consume
package require chargesheet::kit

set kit [::chargesheet::kit::load -corner tt]
set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
set build [::chargesheet::common::build tests consume yosys]
file delete -force $build
file mkdir $build
set cases [::chargesheet::common::root tests cases]

# gate name func ins area ?scales?: a made-up cell of the sample's values
# with another function, inputs and area; each input's delay tables times
# its scale (default 1), so that the pins of a stack differ.
proc gate {name func ins area {scales {}}} {
    set s $::sample
    set pins [dict create]
    set arcs {}
    foreach i $ins k [expr {[llength $scales] ? $scales : [lrepeat [llength $ins] 1]}] {
        dict set pins $i [dict get $s pins A]
        set arc [dict replace [lindex [dict get $s arcs] 0] from $i]
        foreach t {cell_rise cell_fall} {
            dict set arc $t [lmap r [dict get $arc $t] { lmap v $r { expr {$v * $k} } }]
        }
        lappend arcs $arc
    }
    dict set pins Y [dict replace [dict get $s pins Y] function $func]
    dict set pins VPWR [dict get $s pins VPWR]
    dict set pins VGND [dict get $s pins VGND]
    return [dict replace $s name $name pins $pins arcs $arcs port_order [concat $ins Y VPWR VGND] area $area]
}
proc file_in_build {name text} {
    ::chargesheet::common::write_file [file join $::build $name] $text
}

# Stacks: the pin nearest the output is the fastest (A; A1 and B1).
set four [list $sample [gate cs_inv_8 !A A 12.5] [gate cs_nand3_1 "!(A&B&C)" {A B C} 6.3 {1.0 1.1 1.2}] \
    [gate cs_aoi22_1 "!(A1&A2 | B1&B2)" {A1 A2 B1 B2} 8.8 {1.0 1.1 1.0 1.1}]]
set lib [file_in_build four.lib [::chargesheet::write::liberty [dict create name four kit $kit cells $four]]]
set models [file_in_build four_models.v [::chargesheet::write::verilog $four]]
set shift [::chargesheet::common::root flow designs shift.v]
set map [::chargesheet::consume::yosys_map $shift shift $lib -build [file join $build shift]]

test yosys-abc-1 {ABC's answer to abc -liberty on the four cells (no buffer) is recorded: the genlib reader's warnings, then a crash in &nf} -body {
    set a [dict get $map abc_liberty]
    list [dict get $a status] [dict get $a signal] [dict get $a exit] [dict get $a last_command] \
        [dict get $a yosys] \
        [expr {"Warnings: genlib library reader cannot detect the buffer gate." in [dict get $a messages]}] \
        [expr {"Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate." in [dict get $a messages]}]
} -result {crashed SIGSEGV 139 &nf {ERROR: ABC failed with status B} 1 1}

test yosys-four-1 {shift maps onto the four cells by the genlib: every cell kind present, none unmapped, Yosys's check -assert passed} -body {
    list [dict get $map method] [dict get $map unmapped] [lsort -stride 2 [dict get $map cells]] \
        [regexp {Executing CHECK pass.*Found and reported 0 problems} [dict get $map log]]
} -result {abc_genlib 0 {cs_aoi22_1 3 cs_inv_1 3 cs_inv_8 1 cs_nand3_1 1} 1}

test yosys-four-2 {the mapped shift: three and-or stages, their inverters, the flag's NAND3 on the stages, the drive-8 instantiated in the RTL on the enable e} -body {
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file [dict get $map netlist]]] shift]
    set out {}
    dict for {i d} [dict get $n instances] {
        set t [dict get $d type]
        set ins [lsort [lmap {p net} [dict get $d pins] { expr {$p eq "Y" ? [continue] : $net} }]]
        # Internal nets by what drives them: m<k> for a mux output.
        lappend out [list $t [llength $ins] [regexp -all -line {^e$} [join $ins \n]]]
    }
    lsort $out
} -result {{cs_aoi22_1 4 0} {cs_aoi22_1 4 0} {cs_aoi22_1 4 0} {cs_inv_1 1 0} {cs_inv_1 1 0} {cs_inv_1 1 0} {cs_inv_8 1 1} {cs_nand3_1 3 0}}

test yosys-four-3 {each and-or stage gets the enable f and g (e's complement from the drive-8)} -body {
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file [dict get $map netlist]]] shift]
    lsort -unique [lmap {i d} [dict get $n instances] {
        expr {[dict get $d type] eq "cs_aoi22_1" ? [lsort [lsearch -all -inline -regexp [dict values [dict get $d pins]] {^[fg]$}]] : [continue]}
    }]
} -result {{f g}}

test yosys-genlib-1 {the genlib: one gate per function class, derived gates where a tie gives a class the cells lack (the pins at the foot of a stack tied), cs_inv_8 left to cs_inv_1} -body {
    set t [::chargesheet::common::read_file [dict get $map genlib]]
    list [regexp -all -inline -line {^GATE \S+} $t] [dict keys [dict get $map left_out]] [dict get $map derived]
} -result {{{GATE ZERO} {GATE ONE} {GATE cs_inv_1} {GATE cs_nand3_1} {GATE cs_nand3_1__C_1} {GATE cs_aoi22_1} {GATE cs_aoi22_1__A2_1} {GATE cs_aoi22_1__A2_1__B2_1}} cs_inv_8 {cs_nand3_1__C_1 {cell cs_nand3_1 ties {C 1}} cs_aoi22_1__A2_1 {cell cs_aoi22_1 ties {A2 1}} cs_aoi22_1__A2_1__B2_1 {cell cs_aoi22_1 ties {A2 1 B2 1}}}}

test yosys-genlib-2 {gate functions: the Liberty's for a cell as it is, a sum of products for a derived gate; phases from the function} -body {
    set t [::chargesheet::common::read_file [dict get $map genlib]]
    list [regexp -inline -line {^GATE cs_aoi22_1 .*$} $t] [regexp -inline -line {^GATE cs_nand3_1__C_1 .*$} $t] \
        [regexp -inline -line {^GATE cs_aoi22_1__A2_1__B2_1 .*$} $t] \
        [lsort -unique [regexp -all -inline {INV|NONINV|UNKNOWN} $t]]
} -result {{{GATE cs_aoi22_1 8.8 Y=!(A1*A2+B1*B2);}} {{GATE cs_nand3_1__C_1 6.3 Y=!(A*B);}} {{GATE cs_aoi22_1__A2_1__B2_1 8.8 Y=(!A1*!B1);}} INV}

test yosys-genlib-3 {without a derived gate ABC's map cannot run: a genlib of the four cells as they are fails with ABC's own words} -body {
    # The generated genlib with the derived gates removed, through the
    # same ABC script.
    set g [file_in_build plain.genlib [regsub -all {GATE (\S+__\S+)[^\n]*\n(    PIN[^\n]*\n)*} \
        [::chargesheet::common::read_file [dict get $map genlib]] ""]]
    set dir [file join $build plain]
    set r [::chargesheet::consume::yosys_run "test" $dir "read_liberty -lib [list $lib]\nread_verilog [list $shift]\nsynth -top shift\nabc -genlib [list $g] -script [list [file join $build shift map.abc]]\n"]
    list [expr {[dict get $r rc] != 0}] [regexp {Could not match both phases of AIG node} [dict get $r log]]
} -result {1 1}

set mux [::chargesheet::consume::yosys_map [file join $cases mux2.v] mux2 $lib -build [file join $build mux2]]

test yosys-derived-1 {a design that needs NAND2, AOI21 and NOR2: derived gates mapped back onto cs_nand3_1 and cs_aoi22_1 with the tied pins on 1'h1} -body {
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file [dict get $mux netlist]]] mux2]
    set ties {}
    dict for {i d} [dict get $n instances] {
        dict for {p net} [dict get $d pins] {
            if {[string match {1'*} $net]} { lappend ties [list [dict get $d type] $p $net] }
        }
    }
    list [dict get $mux method] [dict get $mux unmapped] [lsort -unique [dict keys [dict get $mux cells]]] [lsort $ties]
} -result {abc_genlib 0 {cs_aoi22_1 cs_inv_1 cs_nand3_1} {{cs_aoi22_1 A2 1'h1} {cs_aoi22_1 A2 1'h1} {cs_aoi22_1 B2 1'h1} {cs_nand3_1 C 1'h1}}}

test yosys-derived-2 {tied pins: OpenSTA reads the netlist and its SDF with no warning and every arc annotated; Icarus equals the SDF} -body {
    set sdc [::chargesheet::common::root flow designs chain.sdc]
    set nl [dict get $mux netlist]
    set sdf [file_in_build mux2.sdf [dict get [::chargesheet::consume::sdf $kit $nl mux2 $lib $sdc \
        -build [file join $build mux2_sdf]] text]]
    set r [::chargesheet::consume::sta_read $lib -verilog $nl -top mux2 -sdc $sdc -sdf $sdf -build [file join $build mux2_sta]]
    set ic [::chargesheet::consume::icarus_vs_sdf $nl $models $sdf mux2 -build [file join $build mux2_icarus]]
    list [lmap k {warnings errors unannotated} { dict get $r $k }] \
        [expr {[dict get $ic compared] > 0}] [dict get $ic mismatches] [dict get $ic sdf_messages]
} -result {{0 0 0} 1 0 0}

test yosys-one-1 {an inverter-only library: ABC refuses it (one class), the genlib has no two-input gate, the techmap maps} -body {
    set l1 [file_in_build one.lib [::chargesheet::write::liberty [dict create name one kit $kit cells [list $sample]]]]
    set r [::chargesheet::consume::yosys_map [::chargesheet::common::root flow designs chain.v] chain $l1 \
        -build [file join $build one]]
    list [dict get $r method] [dict get $r cells] [dict get $r abc_liberty status] \
        [expr {"Library with only 1 cell classes cannot be used." in [dict get $r abc_liberty messages]}]
} -result {techmap {cs_inv_1 8} error 1}

# ---- the chain design on a one-cell library (the writer sample) and
# made-up libraries of its values with other functions

set cbuild [file join $build chain]
file mkdir $cbuild
set chain [::chargesheet::common::root flow designs chain.v]
set csdc [::chargesheet::common::root flow designs chain.sdc]

# cgate name func ins: a made-up cell of the sample's values with another
# function and inputs (writer test input, not a characterisation).
proc cgate {name func ins} {
    set s $::sample
    set pins [dict create]
    set arcs {}
    foreach i $ins {
        dict set pins $i [dict get $s pins A]
        lappend arcs [dict replace [lindex [dict get $s arcs] 0] from $i]
    }
    dict set pins Y [dict replace [dict get $s pins Y] function $func]
    dict set pins VPWR [dict get $s pins VPWR]
    dict set pins VGND [dict get $s pins VGND]
    return [dict replace $s name $name pins $pins arcs $arcs port_order [concat $ins Y VPWR VGND]]
}
proc write_lib {tag cells} {
    ::chargesheet::common::write_file [file join $::cbuild $tag.lib] [::chargesheet::write::liberty \
        [dict create name chargesheet_$tag kit $::kit cells $cells]]
}
proc chain_file {name text} {
    ::chargesheet::common::write_file [file join $::cbuild $name] $text
}

set clib [write_lib one [list $sample]]
set cmap [::chargesheet::consume::yosys_map $chain chain $clib -build [file join $cbuild yosys]]
set cnetlist [dict get $cmap netlist]

test yosys-chain-1 {chain.v maps onto the one-cell library: 8 inverters kept, none unmapped (ABC refuses one class; no two-input gate for its mapper: the techmap)} -body {
    lmap k {cells unmapped method} { dict get $cmap $k }
} -result {{cs_inv_1 8} 0 techmap}

test yosys-chain-2 {the mapped netlist is flat, with plain instance names, and OpenSTA links it clean} -body {
    set n [::chargesheet::consume::read_netlist [::chargesheet::common::read_file $cnetlist]]
    set r [::chargesheet::consume::sta_read $clib -verilog $cnetlist -top chain -sdc $csdc -build [file join $cbuild sta8]]
    list [dict keys $n] [lsort [dict keys [dict get $n chain instances]]] \
        [lmap k {warnings errors} { dict get $r $k }]
} -result {chain {inst0 inst1 inst2 inst3 inst4 inst5 inst6 inst7} {0 0}}

# The stage-on-own-cell gate (flow/flow.tcl, through flow::chain_mapping)
# and yosys_map's cell count read the mapped netlist with read_netlist.
test yosys-netlist-garbled {Yosys's mapped netlist garbled (cut short inside its module, or one instance's output connection without its parentheses) is an error naming what it cannot read, never a netlist with its module or a pin gone} -body {
    set t [::chargesheet::common::read_file $cnetlist]
    set cut [string range $t 0 [string first "inst5" $t]-1]
    set garbled [regsub {\.Y\((\w+)\)} $t {.Y \1}]
    list [expr {$garbled ne $t}] \
        [list [catch {::chargesheet::consume::read_netlist $cut} m1] \
            [string match "read_netlist: text outside module ... endmodule (cut short?): module chain*" $m1]] \
        [list [catch {::chargesheet::consume::read_netlist $garbled} m2] \
            [string match "read_netlist chain: instance inst*: connections not understood: *.Y *" $m2]]
} -result {1 {1 1} {1 1}}

test yosys-chain-3 {a gate the library lacks is an error naming it} -body {
    set v [chain_file nand.v "module nd (input a, input b, output y);\n  assign y = ~(a & b);\nendmodule\n"]
    ::chargesheet::consume::yosys_map $v nd $clib -build [file join $cbuild yosys3]
} -returnCodes error -match glob -result {yosys_map nd onto one.lib: unmapped cells $_NAND_ x1 (method techmap;*}

test yosys-chain-4 {>= 3 cell classes with a buffer: abc -liberty maps the chain (ABC's answer: ok)} -body {
    set l [write_lib four [list $sample [cgate cs_buf_1 A A] [cgate cs_nand2 "!(A&B)" {A B}] [cgate cs_nor2 "!(A|B)" {A B}]]]
    set r [::chargesheet::consume::yosys_map $chain chain $l -build [file join $cbuild yosys4]]
    concat [lmap k {cells unmapped method} { dict get $r $k }] [dict get $r abc_liberty status]
} -result {{cs_inv_1 8} 0 abc_liberty ok}

test yosys-chain-5 {3 classes and no buffer (ABC dies on -liberty, recorded): the genlib written from the Liberty maps} -body {
    set l [write_lib nobuf [list $sample [cgate cs_nand2 "!(A&B)" {A B}] [cgate cs_nor2 "!(A|B)" {A B}]]]
    set v [chain_file nd2.v "module nd2 (input a, input b, input c, output y, output z);\n  assign y = ~(a & b);\n  assign z = ~(b | c);\nendmodule\n"]
    set r [::chargesheet::consume::yosys_map $v nd2 $l -build [file join $cbuild yosys5]]
    list [lsort -stride 2 [dict get $r cells]] [dict get $r method] [dict get $r abc_liberty status]
} -result {{cs_nand2 1 cs_nor2 1} abc_genlib crashed}

test yosys-gates-1 {gate matching from Liberty functions, pins permuted where needed} -body {
    set l [write_lib perm [list $sample [cgate cs_inv_2 !A A] [cgate cs_andn "B&!A" {A B}] [cgate cs_aoi "!((A&B)|C)" {C A B}]]]
    set m [::chargesheet::consume::gate_matches [::chargesheet::write::read_liberty [::chargesheet::common::read_file $l]]]
    list [dict get $m classes] [dict get $m gates]
} -result {3 {{$_NOT_} {cell cs_inv_1 pins {A A} out Y} {$_ANDNOT_} {cell cs_andn pins {A B B A} out Y} {$_AOI3_} {cell cs_aoi pins {A A B B C C} out Y}}}

# ---- tri-state logic: $_TBUF_ onto the library's three-state cell, the
# techmap generated from its three_state and function

# tgate name d e z func three area: a made-up three-state cell of the
# sample's values (writer test input, not a characterisation): data pin d,
# enable pin e, output z with the function and three_state given; d->z
# combinational, e->z three_state_enable and three_state_disable on the
# sample's tables (the disable arc with scalar transitions, as written for a
# measured one).
proc tgate {name d e z func three area} {
    set s $::sample
    set arc [lindex [dict get $s arcs] 0]
    set inv [::chargesheet::cells::evaluate $func [dict create $d 0]]
    set on1 [expr {![::chargesheet::cells::evaluate $three [dict create $e 1]]}]
    set pins [dict create $d [dict get $s pins A] $e [dict get $s pins A] \
        $z [dict replace [dict get $s pins Y] function $func three_state $three] \
        VPWR [dict get $s pins VPWR] VGND [dict get $s pins VGND]]
    set sense {positive_unate negative_unate}
    set arcs [list [dict replace $arc from $d to $z timing_sense [lindex $sense $inv]] \
        [dict replace $arc from $e to $z timing_type three_state_enable timing_sense [lindex $sense [expr {!$on1}]]] \
        [dict replace $arc from $e to $z timing_type three_state_disable timing_sense [lindex $sense $on1] \
            rise_transition 0.0 fall_transition 0.0]]
    return [dict replace $s name $name pins $pins arcs $arcs port_order [list $d $e $z VPWR VGND] area $area]
}
# The layout's area (6 sites, 2.76 x 2.72 um).
set einv [tgate cs_einvp_1 A TE Z !A !TE 7.5072]
set tlib [file_in_build tri.lib [::chargesheet::write::liberty [dict create name tri kit $kit cells [concat $four [list $einv]]]]]
# y: the inverting form; z: the plain one.
set tv [file_in_build tri2.v "module tri2 (input a, input b, input en, output y, output z);\n    assign y = en ? ~a : 1'bz;\n    assign z = en ? b : 1'bz;\nendmodule\n"]
# inst type pins, one per instance of a mapped netlist, sorted.
proc insts {map top} {
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file [dict get $map netlist]]] $top]
    lsort [lmap {i d} [dict get $n instances] { list [dict get $d type] [dict get $d pins] }]
}

test yosys-tri-match-1 {the three-state cell read from the Liberty: data and enable pins and which of them the cell inverts; the smaller area wins; a cell with two data inputs is none} -body {
    set ebufn [tgate xx_ebufn D OE_N Q D OE_N 9.0]
    set tnand [tgate xx_tnand A TE Z "!(A&B)" !TE 5.0]
    dict set tnand pins B [dict get $tnand pins A]
    dict set tnand port_order {A B TE Z VPWR VGND}
    lmap cells [list [list $sample $einv] [list $ebufn] [list $ebufn $einv] [list $sample $tnand] $four] {
        ::chargesheet::consume::tbuf_match [dict create cells $cells]
    }
} -result {{cell cs_einvp_1 out Z data A data_inv 1 enable TE enable_inv 0} {cell xx_ebufn out Q data D data_inv 0 enable OE_N enable_inv 1} {cell cs_einvp_1 out Z data A data_inv 1 enable TE enable_inv 0} {} {}}

set tmap [::chargesheet::consume::yosys_map $tv tri2 $tlib -build [file join $build tri2]]

test yosys-tri-inv-1 {en ? ~a : 1'bz maps onto cs_einvp_1 with A on a, no inverter; en ? b : 1'bz costs the one inverter on b (genlib method)} -body {
    list [dict get $tmap method] [lsort -stride 2 [dict get $tmap cells]] [insts $tmap tri2] [dict get $tmap buses]
} -result {abc_genlib {cs_einvp_1 2 cs_inv_1 1} {{cs_einvp_1 {A _0_ TE en Z z}} {cs_einvp_1 {A a TE en Z y}} {cs_inv_1 {A b Y _0_}}} {}}

test yosys-tri-inv-2 {the same on an inverter-only library with the three-state cell (techmap method, no ABC): opt_expr folds the inverted pin's $_NOT_ into ~a} -body {
    set l [file_in_build tri_one.lib [::chargesheet::write::liberty [dict create name tri_one kit $kit cells [list $sample $einv]]]]
    set m [::chargesheet::consume::yosys_map $tv tri2 $l -build [file join $build tri2_one]]
    list [dict get $m method] [insts $m tri2]
} -result {techmap {{cs_einvp_1 {A _0_ TE en Z z}} {cs_einvp_1 {A a TE en Z y}} {cs_inv_1 {A b Y _0_}}}}

test yosys-tri-techmap-1 {the $_TBUF_ techmap is generated from the Liberty: the cell, its pins, a $_NOT_ on the pin the cell inverts} -body {
    regexp -all -inline -line {^\s*(?:module|\\\$_NOT_|cs_einvp_1).*$} [::chargesheet::common::read_file [dict get $tmap tristate_map]]
} -result {{module \$_TBUF_ (A, E, Y);} {    \$_NOT_ not_A (.A(A), .Y(a_n));} {    cs_einvp_1 _TECHMAP_REPLACE_ (.A(a_n), .TE(E), .Z(Y));}}

test yosys-tri-renamed-1 {stand-ins of other names and pins map too: an inverting one (I, EN, ZN) as cs_einvp_1 does; an active-low buffer (D, OE_N, Q) takes the inverters its Liberty asks for (on a, and one on en for both)} -body {
    lmap c [list [tgate xx_tinv I EN ZN !I !EN 7.5] [tgate xx_ebufn D OE_N Q D OE_N 7.5]] {
        set name [dict get $c name]
        set l [file_in_build $name.lib [::chargesheet::write::liberty [dict create name $name kit $kit cells [concat $four [list $c]]]]]
        set m [::chargesheet::consume::yosys_map $tv tri2 $l -build [file join $build tri2_$name]]
        list [lsort -stride 2 [dict get $m cells]] [dict get $m tristate]
    }
} -result {{{cs_inv_1 1 xx_tinv 2} {cell xx_tinv out ZN data I data_inv 1 enable EN enable_inv 0}} {{cs_inv_1 2 xx_ebufn 2} {cell xx_ebufn out Q data D data_inv 0 enable OE_N enable_inv 1}}}

test yosys-tri-bus-1 {four drivers on one net are a bus (Yosys's check warns of conflicting drivers; every one is a three-state output)} -body {
    set v [file_in_build bus4.v "module bus4 (input a, input b, input c, input d, input s0, input s1, output y);\n    assign y = (~s1 & ~s0) ? ~a : 1'bz;\n    assign y = (~s1 & s0) ? ~b : 1'bz;\n    assign y = (s1 & ~s0) ? ~c : 1'bz;\n    assign y = (s1 & s0) ? ~d : 1'bz;\nendmodule\n"]
    set m [::chargesheet::consume::yosys_map $v bus4 $tlib -build [file join $build bus4]]
    list [dict get $m buses] [dict get $m cells cs_einvp_1] \
        [regexp {multiple conflicting drivers for bus4\.\\y:} [dict get $m log]]
} -result {{y 4} 4 1}

test yosys-tri-conflict-1 {a three-state output and a plain driver on one net stay an error, in Yosys's check's words} -body {
    set v [file_in_build fight.v "module fight (input a, input b, input en, output y);\n    assign y = en ? ~a : 1'bz;\n    assign y = ~b;\nendmodule\n"]
    catch {::chargesheet::consume::yosys_map $v fight $tlib -build [file join $build fight]} e
    set lines [split $e \n]
    list [lindex $lines 0] [lindex $lines 1] [lsort [lmap l [lrange $lines 2 end] { regsub {cell \S+} [string trim $l] {cell *} }]]
} -result {{yosys_map fight onto tri.lib: Yosys's check found 1 problem(s) besides three-state buses (method abc_genlib):} {multiple conflicting drivers for fight.\y:} {{port Y[0] of cell * (cs_inv_1)} {port Z[0] of cell * (cs_einvp_1)}}}

test yosys-tri-none-1 {tri-state logic on a library without a three-state cell: an error naming the design, not a silent ~a} -body {
    ::chargesheet::consume::yosys_map $tv tri2 $lib -build [file join $build tri2_none]
} -returnCodes error -match glob -result {yosys_map tri2 onto four.lib: the design has tri-state logic (2 $_TBUF_ after tribuf) and the library has no three-state cell*}

test yosys-tri-same-1 {a library with a three-state cell maps shift (no tri-state logic) to the same netlist as the four cells alone} -body {
    set m [::chargesheet::consume::yosys_map $shift shift $tlib -build [file join $build shift_tri]]
    set strip {apply {{f} { regsub {^/\*[^*]*\*/} [::chargesheet::common::read_file $f] "" }}}
    list [dict get $m method] [expr {[{*}$strip [dict get $m netlist]] eq [{*}$strip [dict get $map netlist]]}] \
        [dict get $m buses]
} -result {abc_genlib 1 {}}

# mcell name area ins out func ?three_state? -- a cell as read_liberty gives
# it, with only what mux_match reads (pins with direction, function, area).
proc mcell {name area ins out func {tri ""}} {
    set pins [dict create]
    foreach p $ins { dict set pins $p [dict create direction input] }
    dict set pins $out [dict create direction output function $func]
    if {$tri ne ""} { dict set pins $out three_state $tri }
    dict set pins VPWR [dict create direction inout pg_type primary_power]
    return [dict create name $name area $area pins $pins]
}

test yosys-mux-match-1 {the 2:1 mux cell read from the Liberty's function, its select and data pins in any pin order and naming; of two the smaller area wins (both orders); a three-input non-mux, a three-state mux and a two-input cell are none} -body {
    set g [mcell cs_mux2g_1 16.2656 {A0 A1 S} X "(A0&!S) | (A1&S)"]
    set d [mcell xx_mux 13.0 {D1 SEL D0} Z "(SEL&D1)|(!SEL&D0)"]
    set aoi [mcell xx_aoi21 6.0 {A1 A2 B1} Y "!((A1&A2) | B1)"]
    set tm [mcell xx_tmux 5.0 {A0 A1 S} X "(A0&!S) | (A1&S)" "!S"]
    set nand [mcell xx_nand2 4.0 {A B} Y "!(A&B)"]
    lmap cells [list [list $g] [list $d] [list $g $d] [list $d $g] [list $aoi $tm $nand]] {
        ::chargesheet::consume::mux_match [dict create cells $cells]
    }
} -result {{cell cs_mux2g_1 out X a A0 b A1 s S} {cell xx_mux out Z a D0 b D1 s SEL} {cell xx_mux out Z a D0 b D1 s SEL} {cell xx_mux out Z a D0 b D1 s SEL} {}}

test yosys-mux-techmap-1 {the $_MUX_ techmap is generated from the match: Y = S ? B : A onto the cell's data pins in that order and its select} -body {
    set t [::chargesheet::consume::mux_techmap {cell xx_mux out Z a D0 b D1 s SEL} x.lib]
    list [regexp {module \\\$_MUX_ \(A, B, S, Y\);} $t] [regexp {xx_mux _TECHMAP_REPLACE_ \(\.D0\(A\), \.D1\(B\), \.SEL\(S\), \.Z\(Y\)\);} $t]
} -result {1 1}

cleanupTests
