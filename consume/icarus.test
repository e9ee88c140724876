package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Icarus against the SDF with several switching inputs per cell and
# reconvergent fan-out (consume/icarus.tcl). A netlist and SDF written for it
# (tests/cases/icarus_reconv.*) whose every edge is worked out below, then
# the product's design (flow/designs/shift.v) mapped onto a four-cell
# library of made-up tables (writer test input) with OpenSTA's SDF.

package require chargesheet::consume
package require chargesheet::kit

set kit [::chargesheet::kit::load -corner tt]
set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
set build [::chargesheet::common::build tests consume icarus]
file delete -force $build
file mkdir $build
set cases [::chargesheet::common::root tests cases]

# gate name func ins ?area?: a made-up cell of the sample's values with
# another function and inputs (writer test input, not a characterisation).
proc gate {name func ins {area ""}} {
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
    set c [dict replace $s name $name pins $pins arcs $arcs port_order [concat $ins Y VPWR VGND]]
    if {$area ne ""} { dict set c area $area }
    return $c
}
proc file_in_build {name text} {
    ::chargesheet::common::write_file [file join $::build $name] $text
}
# edges r: each compared edge as {FROM FROM_EDGE TO TO_EDGE FINAL VIA ICARUS_NS SDF_NS}.
proc edges {r} {
    lmap p [dict get $r paths] {
        list [dict get $p from] [dict get $p from_edge] [dict get $p to] [dict get $p to_edge] \
            [dict get $p final] [dict get $p via] \
            [format %.3f [expr {[dict get $p icarus_fs] / 1e6}]] [format %.3f [expr {[dict get $p sdf_fs] / 1e6}]]
    }
}

set rmodels [file_in_build reconv_models.v [::chargesheet::write::verilog \
    [list $sample [gate tnand2 "!(A&B)" {A B}]]]]
set reconv [::chargesheet::consume::icarus_vs_sdf [file join $cases icarus_reconv.v] $rmodels \
    [file join $cases icarus_reconv.sdf] icarus_reconv -build [file join $build reconv]]

# The SDF written for this test (ns): inst0 A->Y rise 0.150 fall 0.120, inst1 rise
# 0.110 fall 0.090; each tnand2 A->Y rise 0.061 fall 0.071, B->Y rise 0.083
# fall 0.097; INTERCONNECT a -> inst2/A rise 0.002 fall 0.003, inst0/Y ->
# inst3/B rise 0.004 fall 0.005.
#   a rises: n1 falls at 0.120, n2 rises at 0.230. y = !(a n2) falls only
#     when both are high: after the later edge, B: 0.230 + 0.097 = 0.327.
#     z = !(a n1) falls at 0.071 (A), then rises when n1's fall reaches B
#     (0.120 + 0.005 + 0.083 = 0.208): a glitch, both edges compared.
#     w = !(a a): both pins in the same fs, the shorter fall (A, 0.071).
#   a falls: y rises after the earlier edge, A: 0.003 + 0.061 = 0.064 (n2's
#     fall at 0.240 changes nothing); z stays high; w rises after A, 0.061.
test icarus-rule-1 {each output edge follows the input edge that made the function change: the later one, the earlier one, a glitch's two edges, the shorter of two in the same fs} -body {
    lsort [edges $reconv]
} -result [lsort {
    {a rise y fall 1 {inst0/A inst1/A inst2/B} 0.327 0.327}
    {a rise z fall 0 inst3/A 0.071 0.071}
    {a rise z rise 1 {inst0/A inst3/B} 0.208 0.208}
    {a rise w fall 1 inst4/A 0.071 0.071}
    {a fall y rise 1 inst2/A 0.064 0.064}
    {a fall w rise 1 inst4/A 0.061 0.061}}]

test icarus-rule-2 {the case written for this test: no mismatch, no SDF message} -body {
    lmap k {compared mismatches sdf_messages} { dict get $reconv $k }
} -result {6 0 0}

test icarus-rule-3 {the tnand2 pins' delays swapped in the SDF: Icarus and the sums move together, each edge still through the pin that decides it} -body {
    # Swap A and B in every tnand2 IOPATH: Icarus then applies the B
    # values to A, so every edge that came in by one pin moves, and the
    # same-fs tie of w goes to B (now the shorter).
    set t [::chargesheet::common::read_file [file join $cases icarus_reconv.sdf]]
    set cells [lmap c [split [string map {" (CELL\n" \x01} $t] \x01] {
        expr {[string match {*"tnand2"*} $c] ? [string map {"IOPATH A Y" "IOPATH B Y" "IOPATH B Y" "IOPATH A Y"} $c] : $c}
    }]
    set t [join $cells " (CELL\n"]
    set f [file_in_build swapped.sdf $t]
    set r [::chargesheet::consume::icarus_vs_sdf [file join $cases icarus_reconv.v] $rmodels $f \
        icarus_reconv -build [file join $build swapped]]
    list [dict get $r mismatches] [lsort [lmap p [dict get $r paths] {
        list [dict get $p to] [dict get $p to_edge] [dict get $p final] [format %.3f [expr {[dict get $p sdf_fs] / 1e6}]]
    }]]
} -result {0 {{w fall 1 0.071} {w rise 1 0.061} {y fall 1 0.301} {y rise 1 0.086} {z fall 0 0.097} {z rise 1 0.186}}}

# ---- the product's design on a four-cell library (made-up tables)

set four [list $sample [gate cs_inv_8 !A A 12.5] [gate cs_nand3_1 "!(A&B&C)" {A B C} 6.3] \
    [gate cs_aoi22_1 "!(A1&A2 | B1&B2)" {A1 A2 B1 B2} 8.8]]
set lib [file_in_build four.lib [::chargesheet::write::liberty [dict create name four kit $kit cells $four]]]
set models [file_in_build four_models.v [::chargesheet::write::verilog $four]]
set shift [::chargesheet::common::root flow designs shift.v]
set sdc [::chargesheet::common::root flow designs shift.sdc]
set map [::chargesheet::consume::yosys_map $shift shift $lib -build [file join $build yosys]]
set netlist [dict get $map netlist]
set sdf [file_in_build shift.sdf [dict get [::chargesheet::consume::sdf $kit $netlist shift $lib $sdc \
    -build [file join $build sdf]] text]]
set ic [::chargesheet::consume::icarus_vs_sdf $netlist $models $sdf shift -build [file join $build shift]]

test icarus-shift-1 {OpenSTA reads the four-cell library and the SDF of shift: no warning, every arc annotated} -body {
    set r [::chargesheet::consume::sta_read $lib -verilog $netlist -top shift -sdc $sdc -sdf $sdf \
        -build [file join $build sta]]
    lmap k {warnings errors rc unannotated unannotated_checks} { dict get $r $k }
} -result {0 0 0 0 0}

test icarus-shift-2 {Icarus equals the SDF to the fs on every output edge of shift, in every side state} -body {
    list [expr {[dict get $ic compared] > 100}] [dict get $ic mismatches] [dict get $ic sdf_messages] \
        [lsort -unique [lmap p [dict get $ic paths] { dict get $p from }]] \
        [lsort -unique [lmap p [dict get $ic paths] { dict get $p to }]]
} -result {1 0 0 {a b c d e f} {y1 y2 y3 y4}}

test icarus-shift-3 {reconvergence: b reaches y4 through the stage of y1 when f is 1 and e is 1, of y2 when e and f are 0, and, when both stages pass b (e 0, f 1), through the one that decides last (y1)} -body {
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file $netlist]] shift]
    set out {}
    foreach p [dict get $ic paths] {
        if {[dict get $p from] ne "b" || [dict get $p to] ne "y4"} continue
        # The mux the edge went through: the cell driving y1's or y2's inverter.
        set mux [lindex [dict get $p through] 0]
        set m [dict get $n instances $mux pins Y]
        set which [lmap {i d} [dict get $n instances] {
            expr {[dict get $d type] eq "cs_inv_1" && [dict get $d pins A] eq $m ? [dict get $d pins Y] : [continue]}
        }]
        lappend out [list [dict get [dict get $p side] e] [dict get [dict get $p side] f] $which]
    }
    lsort -unique $out
} -result {{0 0 y2} {0 1 y1} {1 1 y1}}

test icarus-shift-4 {the side states tried per input: those of the inputs reaching its cone} -body {
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file $netlist]] shift]
    set mods [::chargesheet::consume::read_netlist [::chargesheet::common::read_file $models]]
    set dirs [dict map {t m} $mods { dict get $m dirs }]
    lmap in {e a d} { llength [::chargesheet::consume::side_states $n $dirs $in 8] }
} -result {32 32 32}

# ---- the chain design (flow/designs/chain.v) on a one-cell library (the
# writer sample), OpenSTA's SDF

set cbuild [file join $build chain]
file mkdir $cbuild
proc chain_file {name text} {
    ::chargesheet::common::write_file [file join $::cbuild $name] $text
}
set chain [::chargesheet::common::root flow designs chain.v]
set csdc [::chargesheet::common::root flow designs chain.sdc]
set clib [chain_file one.lib [::chargesheet::write::liberty \
    [dict create name chargesheet_one kit $kit cells [list $sample]]]]
set cmodels [chain_file models.v [::chargesheet::write::verilog [list $sample]]]
set cnetlist [dict get [::chargesheet::consume::yosys_map $chain chain $clib -build [file join $cbuild yosys]] netlist]
set csdf_r [::chargesheet::consume::sdf $kit $cnetlist chain $clib $csdc -build [file join $cbuild sdf]]
set csdf [chain_file chain.sdf [dict get $csdf_r text]]

test icarus-chain-1 {Icarus path delays equal the SDF sums to the fs, every toggle} -body {
    set r [::chargesheet::consume::icarus_vs_sdf $cnetlist $cmodels $csdf chain -build [file join $cbuild icarus1]]
    list [dict get $r compared] [dict get $r mismatches] [dict get $r sdf_messages] \
        [lsort -unique [lmap p [dict get $r paths] { dict get $p from }]] \
        [lsort -unique [lmap p [dict get $r paths] { dict get $p to }]]
} -result {8 0 0 {a b} {y1 y2 y3 y4}}

test icarus-chain-2 {the SDF sums are OpenSTA's arrival (a -> y3, worst edge) within the SDF's rounding} -body {
    set r [::chargesheet::consume::icarus_vs_sdf $cnetlist $cmodels $csdf chain -build [file join $cbuild icarus2]]
    set worst {0 {}}
    foreach p [dict get $r paths] {
        if {[dict get $p from] eq "a" && [dict get $p to] eq "y3" && [dict get $p sdf_fs] > [lindex $worst 0]} {
            set worst [list [dict get $p sdf_fs] [dict get $p through]]
        }
    }
    set s [::chargesheet::consume::sta_run test "read_liberty [list $clib]\nread_verilog [list $cnetlist]\nlink_design chain\nread_sdc [list $csdc]\nreport_checks -from a -to y3 -path_delay max -digits 9\n" -build [file join $cbuild sta9]]
    regexp {(\S+)\s+data arrival time} [dict get $s log] -> arr
    # Each SDF value is rounded to 1 fs; OpenSTA sums unrounded ones.
    lassign $worst sum through
    set diff [expr {abs($arr * 1e6 - $sum)}]
    list [llength $through] [expr {$diff <= 0.5 * [llength $through]}]
} -result {4 1}

test icarus-chain-3 {with parasitics (non-zero INTERCONNECT, also at an output port) still exact} -body {
    set n [dict get [::chargesheet::consume::read_netlist [::chargesheet::common::read_file $cnetlist]] chain]
    set drv {}
    set loads {}
    dict for {i d} [dict get $n instances] {
        dict for {p net} [dict get $d pins] {
            if {$p eq "Y"} { dict set drv $net $i } else { dict lappend loads $net $i }
        }
    }
    # n1: a driver and three loads on an RC tree; y1: driver to output port.
    set s "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"chain\"\n*DATE \"-\"\n*VENDOR \"chargesheet\"\n*PROGRAM \"icarus.test\"\n*VERSION \"1\"\n*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 KOHM\n*L_UNIT 1 HENRY\n\n"
    lassign [dict get $loads n1] l1 l2 l3
    append s "*D_NET n1 0.01\n*CONN\n*I [dict get $drv n1]:Y O\n*I $l1:A I\n*I $l2:A I\n*I $l3:A I\n"
    append s "*CAP\n1 n1:1 0.005\n2 n1:2 0.005\n*RES\n1 [dict get $drv n1]:Y n1:1 1.0\n2 n1:1 $l1:A 1.0\n3 n1:1 n1:2 2.0\n4 n1:2 $l2:A 1.0\n5 n1:2 $l3:A 0.5\n*END\n\n"
    append s "*D_NET y1 0.004\n*CONN\n*I [dict get $drv y1]:Y O\n*P y1 O\n*CAP\n1 y1:1 0.002\n*RES\n1 [dict get $drv y1]:Y y1:1 0.5\n2 y1:1 y1 3.0\n*END\n"
    set spef [chain_file chain.spef $s]
    set t [dict get [::chargesheet::consume::sdf $kit $cnetlist chain $clib $csdc -spef $spef \
        -build [file join $cbuild sdf_spef]] text]
    set f [chain_file chain_spef.sdf $t]
    set ic [lsearch -all -inline [lmap e [dict get [lindex [dict get [::chargesheet::consume::read_sdf $t] cells] 0] entries] {
        lindex [dict get $e values] 0 1 }] {*e*}]
    set st [::chargesheet::consume::sta_read $clib -verilog $cnetlist -top chain -sdc $csdc -spef $spef -sdf $f \
        -build [file join $cbuild sta10]]
    set r [::chargesheet::consume::icarus_vs_sdf $cnetlist $cmodels $f chain -build [file join $cbuild icarus3]]
    list [llength $ic] [lmap k {warnings unannotated} { dict get $st $k }] \
        [dict get $r compared] [dict get $r mismatches] [dict get $r sdf_messages]
} -result {4 {0 0} 8 0 0}

test icarus-chain-4 {models without a specify path: Icarus cannot annotate, every path mismatches} -body {
    set m [chain_file nospec.v [regsub {specify.*endspecify\n} [::chargesheet::common::read_file $cmodels] ""]]
    set r [::chargesheet::consume::icarus_vs_sdf $cnetlist $m $csdf chain -build [file join $cbuild icarus4]]
    list [dict get $r compared] [dict get $r mismatches] [expr {[dict get $r sdf_messages] > 0}]
} -result {8 8 1}

test icarus-chain-5 {OpenSTA's own SDF (min::max, no typ) is refused: Icarus would not apply it} -body {
    ::chargesheet::consume::icarus_vs_sdf $cnetlist $cmodels [dict get $csdf_r sta_sdf] chain \
        -build [file join $cbuild icarus5]
} -returnCodes error -match glob -result {icarus_vs_sdf chain: * no typ value in the SDF (Icarus applies typ)}

test icarus-chain-6 {a toggle step shorter than a path is an error, not a wrong delay} -body {
    ::chargesheet::consume::icarus_vs_sdf $cnetlist $cmodels $csdf chain -step 0.1e-9 \
        -build [file join $cbuild icarus6]
} -returnCodes error -match glob -result {icarus_vs_sdf chain: *}

cleanupTests
