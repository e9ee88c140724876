package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

package require chargesheet::check
package require chargesheet::kit

set kit [::chargesheet::kit::load -corner tt]
set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
set build [::chargesheet::common::build tests check tools]
file delete -force $build
file mkdir $build
set chain [::chargesheet::common::root flow designs chain.v]
set sdc [::chargesheet::common::root flow designs chain.sdc]

# gate name func ins: a made-up cell of the sample's values with another
# function and inputs (writer test input, not a characterisation).
proc gate {name func ins} {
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
    ::chargesheet::common::write_file [file join $::build $tag.lib] [::chargesheet::write::liberty \
        [dict create name chargesheet_$tag kit $::kit cells $cells]]
}
proc file_in_build {name text} {
    ::chargesheet::common::write_file [file join $::build $name] $text
}

set lib [write_lib one [list $sample]]
set models [file_in_build models.v [::chargesheet::write::verilog [list $sample]]]
set map [::chargesheet::check::yosys_map $chain chain $lib -build [file join $build yosys]]
set netlist [dict get $map netlist]
set sdf_r [::chargesheet::write::sdf $kit $netlist chain $lib $sdc -build [file join $build sdf]]
set sdf [file_in_build chain.sdf [dict get $sdf_r text]]

# ---- OpenSTA

test tools-sta-1 {OpenSTA reads the Liberty: no warning, no error} -body {
    set r [::chargesheet::check::sta_read $lib -build [file join $build sta1]]
    lmap k {warnings errors rc} { dict get $r $k }
} -result {0 0 0}

test tools-sta-2 {an unknown cell in a netlist is counted as a warning (OpenSTA exits 0)} -body {
    set v [file_in_build bad.v "module chain (a, y1);\n  input a;\n  output y1;\n  cs_nosuch u (.A(a), .Y(y1));\nendmodule\n"]
    set r [::chargesheet::check::sta_read $lib -verilog $v -top chain -build [file join $build sta2]]
    lmap k {warnings errors rc} { dict get $r $k }
} -result {1 0 0}

test tools-sta-3 {a file OpenSTA cannot read is counted as an error, exit 1} -body {
    set r [::chargesheet::check::sta_read [file join $build nosuch.lib] -build [file join $build sta3]]
    list [expr {[dict get $r errors] >= 1}] [dict get $r rc]
} -result {1 1}

test tools-sta-4 {our SDF: no warning, every delay arc annotated} -body {
    set r [::chargesheet::check::sta_read $lib -verilog $netlist -top chain -sdc $sdc -sdf $sdf \
        -build [file join $build sta4]]
    lmap k {warnings errors rc annotated unannotated unannotated_arcs unannotated_checks} { dict get $r $k }
} -result {0 0 0 20 0 {} 0}

test tools-sta-5 {an SDF missing one IOPATH and one INTERCONNECT: both counted and listed} -body {
    set t [dict get $sdf_r text]
    regsub {\(IOPATH A Y [^\n]*\)\n} [string range $t [string first "(INSTANCE inst3)" $t] end] "" tail
    set t "[string range $t 0 [string first {(INSTANCE inst3)} $t]-1]$tail"
    regsub {\(INTERCONNECT inst7/Y inst6/A [^\n]*\)\n} $t "" t
    set f [file_in_build missing.sdf $t]
    set r [::chargesheet::check::sta_read $lib -verilog $netlist -top chain -sdc $sdc -sdf $f \
        -build [file join $build sta5]]
    lmap k {warnings annotated unannotated unannotated_arcs} { dict get $r $k }
} -result {0 18 2 {{delay              inst3/A -> inst3/Y} {internal net       inst7/Y -> inst6/A}}}

test tools-sta-6 {an SDF with a wrong CELLTYPE: counted as a warning} -body {
    set f [file_in_build celltype.sdf [string map {{(CELLTYPE "cs_inv_1")} {(CELLTYPE "cs_inv_9")}} [dict get $sdf_r text]]]
    set r [::chargesheet::check::sta_read $lib -verilog $netlist -top chain -sdc $sdc -sdf $f \
        -build [file join $build sta6]]
    expr {[dict get $r warnings] > 0}
} -result 1

test tools-sta-7 {-sdf needs a netlist} -body {
    ::chargesheet::check::sta_read $lib -sdf $sdf
} -returnCodes error -result "sta_read $lib: -sdf needs -verilog"

# ---- Yosys

test tools-yosys-1 {chain.v maps onto the one-cell library: 8 inverters kept, none unmapped (ABC refuses one class; no two-input gate for its mapper: the techmap)} -body {
    lmap k {cells unmapped method} { dict get $map $k }
} -result {{cs_inv_1 8} 0 techmap}

test tools-yosys-2 {the mapped netlist is flat, with plain instance names, and OpenSTA links it clean} -body {
    set n [::chargesheet::check::read_netlist [::chargesheet::common::read_file $netlist]]
    set r [::chargesheet::check::sta_read $lib -verilog $netlist -top chain -sdc $sdc -build [file join $build sta8]]
    list [dict keys $n] [lsort [dict keys [dict get $n chain instances]]] \
        [lmap k {warnings errors} { dict get $r $k }]
} -result {chain {inst0 inst1 inst2 inst3 inst4 inst5 inst6 inst7} {0 0}}

test tools-yosys-3 {a gate the library lacks is an error naming it} -body {
    set v [file_in_build nand.v "module nd (input a, input b, output y);\n  assign y = ~(a & b);\nendmodule\n"]
    ::chargesheet::check::yosys_map $v nd $lib -build [file join $build yosys3]
} -returnCodes error -match glob -result {yosys_map nd onto one.lib: unmapped cells $_NAND_ x1 (method techmap;*}

test tools-yosys-4 {>= 3 cell classes with a buffer: abc -liberty maps the chain (ABC's answer: ok)} -body {
    set l [write_lib four [list $sample [gate cs_buf_1 A A] [gate cs_nand2 "!(A&B)" {A B}] [gate cs_nor2 "!(A|B)" {A B}]]]
    set r [::chargesheet::check::yosys_map $chain chain $l -build [file join $build yosys4]]
    concat [lmap k {cells unmapped method} { dict get $r $k }] [dict get $r abc_liberty status]
} -result {{cs_inv_1 8} 0 abc_liberty ok}

test tools-yosys-5 {3 classes and no buffer (ABC dies on -liberty, recorded): the genlib written from the Liberty maps} -body {
    set l [write_lib nobuf [list $sample [gate cs_nand2 "!(A&B)" {A B}] [gate cs_nor2 "!(A|B)" {A B}]]]
    set v [file_in_build nd2.v "module nd2 (input a, input b, input c, output y, output z);\n  assign y = ~(a & b);\n  assign z = ~(b | c);\nendmodule\n"]
    set r [::chargesheet::check::yosys_map $v nd2 $l -build [file join $build yosys5]]
    list [lsort -stride 2 [dict get $r cells]] [dict get $r method] [dict get $r abc_liberty status]
} -result {{cs_nand2 1 cs_nor2 1} abc_genlib crashed}

test tools-gates-1 {gate matching from Liberty functions, pins permuted where needed} -body {
    set l [write_lib perm [list $sample [gate cs_inv_2 !A A] [gate cs_andn "B&!A" {A B}] [gate cs_aoi "!((A&B)|C)" {C A B}]]]
    set m [::chargesheet::check::gate_matches [::chargesheet::write::read_liberty [::chargesheet::common::read_file $l]]]
    list [dict get $m classes] [dict get $m gates]
} -result {3 {{$_NOT_} {cell cs_inv_1 pins {A A} out Y} {$_ANDNOT_} {cell cs_andn pins {A B B A} out Y} {$_AOI3_} {cell cs_aoi pins {A A B B C C} out Y}}}

test tools-netlist-1 {read_netlist: ports, directions, escaped names, assigns; vectors refused} -body {
    set n [::chargesheet::check::read_netlist {
module top (a, \y.1 );
  input a;
  output \y.1 ;
  wire n;
  assign \y.1 = n;
  cs_inv_1 \u.0 ( .A(a), .Y(n) );
endmodule
}]
    list [dict get $n top] [catch {::chargesheet::check::read_netlist "module t (a);\n input \[1:0\] a;\nendmodule\n"} e] $e
} -result {{ports {a y.1} dirs {a input y.1 output} instances {u.0 {type cs_inv_1 pins {A a Y n}}} assigns {y.1 n}} 1 {read_netlist t: vectors not supported (input [1:0] a)}}

# ---- Icarus against the SDF

test tools-icarus-1 {Icarus path delays equal the SDF sums to the fs, every toggle} -body {
    set r [::chargesheet::check::icarus_vs_sdf $netlist $models $sdf chain -build [file join $build icarus1]]
    list [dict get $r compared] [dict get $r mismatches] [dict get $r sdf_messages] \
        [lsort -unique [lmap p [dict get $r paths] { dict get $p from }]] \
        [lsort -unique [lmap p [dict get $r paths] { dict get $p to }]]
} -result {8 0 0 {a b} {y1 y2 y3 y4}}

test tools-icarus-2 {the SDF sums are OpenSTA's arrival (a -> y3, worst edge) within the SDF's rounding} -body {
    set r [::chargesheet::check::icarus_vs_sdf $netlist $models $sdf chain -build [file join $build icarus2]]
    set worst {0 {}}
    foreach p [dict get $r paths] {
        if {[dict get $p from] eq "a" && [dict get $p to] eq "y3" && [dict get $p sdf_fs] > [lindex $worst 0]} {
            set worst [list [dict get $p sdf_fs] [dict get $p through]]
        }
    }
    set s [::chargesheet::write::run_sta test "read_liberty [list $lib]\nread_verilog [list $netlist]\nlink_design chain\nread_sdc [list $sdc]\nreport_checks -from a -to y3 -path_delay max -digits 9\n" -build [file join $build sta9]]
    regexp {(\S+)\s+data arrival time} [dict get $s log] -> arr
    # Each SDF value is rounded to 1 fs; OpenSTA sums unrounded ones.
    lassign $worst sum through
    set diff [expr {abs($arr * 1e6 - $sum)}]
    list [llength $through] [expr {$diff <= 0.5 * [llength $through]}]
} -result {4 1}

test tools-icarus-3 {with parasitics (non-zero INTERCONNECT, also at an output port) still exact} -body {
    set n [dict get [::chargesheet::check::read_netlist [::chargesheet::common::read_file $netlist]] chain]
    set drv {}
    set loads {}
    dict for {i d} [dict get $n instances] {
        dict for {p net} [dict get $d pins] {
            if {$p eq "Y"} { dict set drv $net $i } else { dict lappend loads $net $i }
        }
    }
    # n1: a driver and three loads on an RC tree; y1: driver to output port.
    set s "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"chain\"\n*DATE \"-\"\n*VENDOR \"chargesheet\"\n*PROGRAM \"tools.test\"\n*VERSION \"1\"\n*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 KOHM\n*L_UNIT 1 HENRY\n\n"
    lassign [dict get $loads n1] l1 l2 l3
    append s "*D_NET n1 0.01\n*CONN\n*I [dict get $drv n1]:Y O\n*I $l1:A I\n*I $l2:A I\n*I $l3:A I\n"
    append s "*CAP\n1 n1:1 0.005\n2 n1:2 0.005\n*RES\n1 [dict get $drv n1]:Y n1:1 1.0\n2 n1:1 $l1:A 1.0\n3 n1:1 n1:2 2.0\n4 n1:2 $l2:A 1.0\n5 n1:2 $l3:A 0.5\n*END\n\n"
    append s "*D_NET y1 0.004\n*CONN\n*I [dict get $drv y1]:Y O\n*P y1 O\n*CAP\n1 y1:1 0.002\n*RES\n1 [dict get $drv y1]:Y y1:1 0.5\n2 y1:1 y1 3.0\n*END\n"
    set spef [file_in_build chain.spef $s]
    set t [dict get [::chargesheet::write::sdf $kit $netlist chain $lib $sdc -spef $spef \
        -build [file join $build sdf_spef]] text]
    set f [file_in_build chain_spef.sdf $t]
    set ic [lsearch -all -inline [lmap e [dict get [lindex [dict get [::chargesheet::write::read_sdf $t] cells] 0] entries] {
        lindex [dict get $e values] 0 1 }] {*e*}]
    set st [::chargesheet::check::sta_read $lib -verilog $netlist -top chain -sdc $sdc -spef $spef -sdf $f \
        -build [file join $build sta10]]
    set r [::chargesheet::check::icarus_vs_sdf $netlist $models $f chain -build [file join $build icarus3]]
    list [llength $ic] [lmap k {warnings unannotated} { dict get $st $k }] \
        [dict get $r compared] [dict get $r mismatches] [dict get $r sdf_messages]
} -result {4 {0 0} 8 0 0}

test tools-icarus-4 {models without a specify path: Icarus cannot annotate, every path mismatches} -body {
    set m [file_in_build nospec.v [regsub {specify.*endspecify\n} [::chargesheet::common::read_file $models] ""]]
    set r [::chargesheet::check::icarus_vs_sdf $netlist $m $sdf chain -build [file join $build icarus4]]
    list [dict get $r compared] [dict get $r mismatches] [expr {[dict get $r sdf_messages] > 0}]
} -result {8 8 1}

test tools-icarus-5 {OpenSTA's own SDF (min::max, no typ) is refused: Icarus would not apply it} -body {
    ::chargesheet::check::icarus_vs_sdf $netlist $models [dict get $sdf_r sta_sdf] chain \
        -build [file join $build icarus5]
} -returnCodes error -match glob -result {icarus_vs_sdf chain: * no typ value in the SDF (Icarus applies typ)}

test tools-icarus-6 {a toggle step shorter than a path is an error, not a wrong delay} -body {
    ::chargesheet::check::icarus_vs_sdf $netlist $models $sdf chain -step 0.1e-9 \
        -build [file join $build icarus6]
} -returnCodes error -match glob -result {icarus_vs_sdf chain: *}

cleanupTests
