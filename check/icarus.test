package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Icarus against the SDF with several switching inputs per cell and
# reconvergent fan-out (check/icarus.tcl). A hand-written netlist and SDF
# (tests/cases/icarus_reconv.*) whose every edge is worked out below, then
# the product's design (flow/designs/shift.v) mapped onto a four-cell
# library of made-up tables (writer test input) with OpenSTA's SDF.

package require chargesheet::check
package require chargesheet::kit

set kit [::chargesheet::kit::load -corner tt]
set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
set build [::chargesheet::common::build tests check icarus]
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
set reconv [::chargesheet::check::icarus_vs_sdf [file join $cases icarus_reconv.v] $rmodels \
    [file join $cases icarus_reconv.sdf] icarus_reconv -build [file join $build reconv]]

# The hand-written SDF (ns): inst0 A->Y rise 0.150 fall 0.120, inst1 rise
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

test icarus-rule-2 {the hand-written case: no mismatch, no SDF message} -body {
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
    set r [::chargesheet::check::icarus_vs_sdf [file join $cases icarus_reconv.v] $rmodels $f \
        icarus_reconv -build [file join $build swapped]]
    list [dict get $r mismatches] [lsort [lmap p [dict get $r paths] {
        list [dict get $p to] [dict get $p to_edge] [dict get $p final] [format %.3f [expr {[dict get $p sdf_fs] / 1e6}]]
    }]]
} -result {0 {{w fall 1 0.071} {w rise 1 0.061} {y fall 1 0.301} {y rise 1 0.086} {z fall 0 0.097} {z rise 1 0.186}}}

test icarus-rule-4 {the rule in isolation: a NAND's output edge follows the edge that made its function change} -body {
    # Synthetic events (fs), no simulation: a -> A directly and through an
    # inverter chain to B (as in icarus_reconv), one toggle of a at 1000.
    set n [dict get [::chargesheet::check::read_netlist [::chargesheet::common::read_file \
        [file join $cases icarus_reconv.v]]] icarus_reconv]
    set mods [::chargesheet::check::read_netlist [::chargesheet::common::read_file $rmodels]]
    set sd [::chargesheet::write::read_sdf [::chargesheet::common::read_file [file join $cases icarus_reconv.sdf]]]
    set ev [dict create a {{0 0} {1000 1}} n1 {{0 1} {121000 0}} n2 {{0 0} {231000 1}} y {{0 1} {328000 0}}]
    set ctx [dict create what test n $n mods $mods drv [::chargesheet::check::drivers $n $mods] \
        iop [::chargesheet::check::sdf_delays $sd] ev $ev in a t0 1000 t1 10001000]
    set r [::chargesheet::check::net_arrival $ctx y 328000 0]
    list [dict get $r sum] [dict get $r via]
} -result {327000 {inst0/A inst1/A inst2/B}}

test icarus-rule-5 {an output edge with no input change behind it is an error naming the cell} -body {
    set n [dict get [::chargesheet::check::read_netlist [::chargesheet::common::read_file \
        [file join $cases icarus_reconv.v]]] icarus_reconv]
    set mods [::chargesheet::check::read_netlist [::chargesheet::common::read_file $rmodels]]
    set sd [::chargesheet::write::read_sdf [::chargesheet::common::read_file [file join $cases icarus_reconv.sdf]]]
    # n2 does not move: y cannot fall.
    set ev [dict create a {{0 0} {1000 1}} n1 {{0 1} {121000 0}} n2 {{0 0}} y {{0 1} {328000 0}}]
    set ctx [dict create what test n $n mods $mods drv [::chargesheet::check::drivers $n $mods] \
        iop [::chargesheet::check::sdf_delays $sd] ev $ev in a t0 1000 t1 10001000]
    ::chargesheet::check::net_arrival $ctx y 328000 0
} -returnCodes error -match glob -result {test: inst2/Y went to 0 at * ns with no input change that makes its function 0}

test icarus-value-1 {a model's assign expression evaluated as Icarus would} -body {
    lmap v {{A1 1 A2 1 B1 0 B2 0} {A1 0 A2 1 B1 0 B2 1} {A1 0 A2 0 B1 1 B2 1}} {
        ::chargesheet::check::verilog_value "~ ( A1 & A2 | B1 & B2 )" $v
    }
} -result {0 1 0}

# ---- the product's design on a four-cell library (made-up tables)

set four [list $sample [gate cs_inv_8 !A A 12.5] [gate cs_nand3_1 "!(A&B&C)" {A B C} 6.3] \
    [gate cs_aoi22_1 "!(A1&A2 | B1&B2)" {A1 A2 B1 B2} 8.8]]
set lib [file_in_build four.lib [::chargesheet::write::liberty [dict create name four kit $kit cells $four]]]
set models [file_in_build four_models.v [::chargesheet::write::verilog $four]]
set shift [::chargesheet::common::root flow designs shift.v]
set sdc [::chargesheet::common::root flow designs shift.sdc]
set map [::chargesheet::check::yosys_map $shift shift $lib -build [file join $build yosys]]
set netlist [dict get $map netlist]
set sdf [file_in_build shift.sdf [dict get [::chargesheet::write::sdf $kit $netlist shift $lib $sdc \
    -build [file join $build sdf]] text]]
set ic [::chargesheet::check::icarus_vs_sdf $netlist $models $sdf shift -build [file join $build shift]]

test icarus-shift-1 {OpenSTA reads the four-cell library and the SDF of shift: no warning, every arc annotated} -body {
    set r [::chargesheet::check::sta_read $lib -verilog $netlist -top shift -sdc $sdc -sdf $sdf \
        -build [file join $build sta]]
    lmap k {warnings errors rc unannotated unannotated_checks} { dict get $r $k }
} -result {0 0 0 0 0}

test icarus-shift-2 {Icarus equals the SDF to the fs on every output edge of shift, in every side state} -body {
    list [expr {[dict get $ic compared] > 100}] [dict get $ic mismatches] [dict get $ic sdf_messages] \
        [lsort -unique [lmap p [dict get $ic paths] { dict get $p from }]] \
        [lsort -unique [lmap p [dict get $ic paths] { dict get $p to }]]
} -result {1 0 0 {a b c d e f} {y1 y2 y3 y4}}

test icarus-shift-3 {reconvergence: b reaches y4 through the stage of y1 when f is 1 and e is 1, of y2 when e and f are 0, and, when both stages pass b (e 0, f 1), through the one that decides last (y1)} -body {
    set n [dict get [::chargesheet::check::read_netlist [::chargesheet::common::read_file $netlist]] shift]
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
    set n [dict get [::chargesheet::check::read_netlist [::chargesheet::common::read_file $netlist]] shift]
    set mods [::chargesheet::check::read_netlist [::chargesheet::common::read_file $models]]
    set dirs [dict map {t m} $mods { dict get $m dirs }]
    lmap in {e a d} { llength [::chargesheet::check::side_states $n $dirs $in 8] }
} -result {32 32 32}

cleanupTests
