package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# Whole paths: OpenSTA's arrival on every path of the chain design against
# ngspice on the same netlist built from the extracted cell, within 10 %
# (gate class path); planted Liberty faults fail on value; the gate gets
# got = STA, want = ngspice, and fails just past 10 % on each side.
# The Liberty has real tables: the CI sample's characterisation of cs_inv_1
# (receiver model and capacitance ranges, max_capacitance, load_axis,
# nldm). With ranges written, OpenSTA's min analysis reads the smallest pin
# capacitance; min is gated within 10 % of the fastest side state, on both
# sides, as max is of the slowest.

package require chargesheet::check
package require chargesheet::consume
package require chargesheet::kit
package require chargesheet::flow

set build [::chargesheet::common::build tests check path]
file delete -force $build
file mkdir $build
set cases [::chargesheet::common::root tests cases]
set chain [::chargesheet::common::root flow designs chain.v]
set sdc [::chargesheet::common::root flow designs chain.sdc]
# cs_inv_1's extracted netlist and characterisation: the test session's
# main job on the CI sample (flow::sample_result).
set ci [::chargesheet::flow::sample_result -corner tt]
set pex [dict get $ci cells cs_inv_1 netlist]
set netlists [dict create cs_inv_1 $pex]
set char [dict get $ci cells cs_inv_1 char]
# The checks' kit, as the main job's: the sample's written header and input
# waveform (the path decks drive the primary inputs with it); every Liberty
# written here declares that waveform.
set cilib [::chargesheet::write::read_liberty [::chargesheet::common::read_file [dict get $ci files library]]]
set kit [::chargesheet::check::kit_of_written [dict get $cilib header] -written $cilib]
set waveform [dict get $ci kit waveform]

# write_lib tag char -- a Liberty of one cell in the build folder.
proc write_lib {tag char} {
    ::chargesheet::common::write_file [file join $::build $tag.lib] [::chargesheet::write::liberty \
        [dict create name chargesheet_$tag kit $::kit cells [list $char] driver_waveform $::waveform]]
}
# with_tables char body -- the cell with each arc's delay tables changed:
# body runs with rise and fall (the cell_rise, cell_fall rows) and returns
# the new pair.
proc with_tables {char body} {
    set arcs {}
    foreach arc [dict get $char arcs] {
        set rise [dict get $arc cell_rise]
        set fall [dict get $arc cell_fall]
        lassign [apply [list {rise fall} $body] $rise $fall] rise fall
        lappend arcs [dict replace $arc cell_rise $rise cell_fall $fall]
    }
    return [dict replace $char arcs $arcs]
}
proc scaled {rows k} { lmap r $rows { lmap v $r { expr {$v * $k} } } }
proc run_check {tag lib} {
    ::chargesheet::check::path_check $::kit $lib $::mapped chain $::sdc $::netlists \
        -build [file join $::build $tag]
}
# path r from edge to analysis -- one path dict of a result.
proc path {r from edge to an} {
    foreach p [dict get $r paths] {
        if {[dict get $p from] eq $from && [dict get $p from_edge] eq $edge
                && [dict get $p to] eq $to && [dict get $p analysis] eq $an} { return $p }
    }
    return -code error "no path $from $edge -> $to ($an)"
}
proc brief {r} {
    lmap p [dict get $r paths] {
        list [dict get $p from] [dict get $p from_edge] [dict get $p to] [dict get $p to_edge] \
            [dict get $p analysis] [dict get $p pass]
    }
}

set lib [write_lib real $char]
set map [::chargesheet::consume::yosys_map $chain chain $lib -build [file join $build yosys]]
set mapped [dict get $map netlist]
set good [run_check good $lib]
set good_pool [::chargesheet::pool::last_run]

# ---- the SPICE side of the netlist

test path-spice-1 {the mapped chain as a subckt of the extracted cell, in the description's port order} -body {
    set t [::chargesheet::check::verilog_to_spice $mapped chain $netlists]
    set lines [lmap l [split [string trim $t] \n] { if {[string match "\\**" $l]} continue; set l }]
    list [lrange $lines 0 1] [lsort [lrange $lines 2 end-1]] [lindex $lines end]
} -result [list [list ".include \"$pex\"" ".subckt chain a b y1 y2 y3 y4 VPWR VGND"] [lsort {
    {Xinst0 b y4 VPWR VGND cs_inv_1} {Xinst1 n4 y3 VPWR VGND cs_inv_1} {Xinst2 n3 n4 VPWR VGND cs_inv_1}
    {Xinst3 n2 y2 VPWR VGND cs_inv_1} {Xinst4 n1 n3 VPWR VGND cs_inv_1} {Xinst5 n1 y1 VPWR VGND cs_inv_1}
    {Xinst6 n1 n2 VPWR VGND cs_inv_1} {Xinst7 a n1 VPWR VGND cs_inv_1}}] ".ends chain"]

test path-warm {the same netlist checked from another folder (each run has its own) starts no ngspice process: no deck names the folder} -body {
    set copy [file join $build elsewhere [file tail $mapped]]
    file mkdir [file dirname $copy]
    file copy -force $mapped $copy
    ::chargesheet::check::path_check $kit $lib $copy chain $sdc $netlists -build [file join $build warm]
    set p [::chargesheet::pool::last_run]
    list [dict get $p ran] [expr {[dict get $p hits] == [dict get $good_pool ran] + [dict get $good_pool hits]}]
} -result {0 1}

test path-spice-2 {an assign becomes a 0 V source, a constant input a rail} -body {
    set t [::chargesheet::check::verilog_to_spice [file join $cases path_assign.v] path_assign $netlists]
    list [regexp -line {^Vassign_y2 y2 n1 0$} $t] [regexp -line {^Xinst2 VGND y3 VPWR VGND cs_inv_1$} $t]
} -result {1 1}

test path-assign-1 {path_check through an assign: both paths, both edges, max and min within 10 %; the tied output is not timed} -body {
    set r [::chargesheet::check::path_check $kit $lib [file join $cases path_assign.v] path_assign \
        $sdc $netlists -build [file join $build assign]]
    lsort [brief $r]
} -result {{a fall y1 fall max 1} {a fall y1 fall min 1} {a fall y2 rise max 1} {a fall y2 rise min 1} {a rise y1 rise max 1} {a rise y1 rise min 1} {a rise y2 fall max 1} {a rise y2 fall min 1}}

# read_netlist (consume/netlist.tcl) cannot yet read a file of two modules (its
# module regexp is greedy: Tcl's ARE takes greediness from the first
# quantifier), so the refusal may come from there; either way it is an error.
test path-refuse-1 {a netlist that is not flat is refused} -body {
    ::chargesheet::check::verilog_to_spice [file join $cases path_hier.v] path_hier $netlists
} -returnCodes error -match regexp -result {instance s0 is of module stage: flatten the netlist first}

test path-refuse-2 {a cell without a SPICE netlist is refused, naming the cell} -body {
    ::chargesheet::check::verilog_to_spice $mapped chain {}
} -returnCodes error -match glob -result {*no SPICE netlist given for cell cs_inv_1*}

test path-refuse-3 {a subckt whose ports are not in the description's order is refused} -body {
    ::chargesheet::check::verilog_to_spice $mapped chain \
        [dict create cs_inv_1 [file join $cases path_swapped_ports.spice]]
} -returnCodes error -match glob -result {cell cs_inv_1: .subckt ports in * are {Y A VPWR VGND}, the description's port_order is {A Y VPWR VGND}}

test path-refuse-4 {an SDC command the simulation does not follow is refused} -body {
    ::chargesheet::check::path_check $kit $lib $mapped chain [file join $cases path_driving_cell.sdc] \
        $netlists -build [file join $build drv]
} -returnCodes error -match glob -result {SDC path_driving_cell.sdc: command set_driving_cell is not supported*}

test path-sensitise-1 {side states: every state of the inputs reaching the cone in which some output follows the input} -body {
    # A made-up two-cell design (NAND into y, NOR into z), no simulation.
    set d [dict create top t ins {a b} outs {y z} \
        module {ports {a b y z} dirs {a input b input y output z output}
            instances {u1 {type nd pins {A a B b Y y}} u2 {type nr pins {A a B b Y z}}} assigns {}} \
        cells {nd {pins {A {direction input} B {direction input} Y {direction output function "!(A&B)"}}}
               nr {pins {A {direction input} B {direction input} Y {direction output function "!(A|B)"}}}}]
    lmap s [::chargesheet::check::sensitising $d a] { list [dict get $s side] [dict get $s outputs] }
} -result {{{b 0} {z 0}} {{b 1} {y 0}}}

test path-sensitise-2 {an input outside the cone is held at 0, not searched; both states of one that reaches it are kept, even when they move the same output} -body {
    # y = !(a & b) and z = !c: c never meets a's cone; for input a, b's two
    # states: b = 1 moves y, b = 0 moves nothing.
    set d [dict create top t ins {a b c} outs {y z} \
        module {ports {a b c y z} dirs {a input b input c input y output z output}
            instances {u1 {type nd pins {A a B b Y y}} u2 {type iv pins {A c Y z}}} assigns {}} \
        cells {nd {pins {A {direction input} B {direction input} Y {direction output function "!(A&B)"}}}
               iv {pins {A {direction input} Y {direction output function "!A"}}}}]
    list [lmap s [::chargesheet::check::sensitising $d a] { list [dict get $s side] [dict get $s outputs] }] \
        [lmap s [::chargesheet::check::sensitising $d b] { dict get $s side }] \
        [::chargesheet::consume::cone_side_inputs [dict get $d module] \
            {nd {A input B input Y output} iv {A input Y output}} c]
} -result {{{{b 1 c 0} {y 0}}} {{a 1 c 0}} {}}

# ---- side states on a reconvergent mux (tests/cases/path_mux.v) with the
# cells' schematic netlists (cells::reference_netlist) and a Liberty of the
# writer sample's tables (written for the tests: the figures are not gated here, the
# handling of the states is).

# mux_gate name func ins: a made-up cell of the sample's values.
proc mux_gate {name func ins} {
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
set sample [source [file join $cases char_writer_sample.tcl]]
set muxlib [::chargesheet::common::write_file [file join $build mux.lib] [::chargesheet::write::liberty \
    [dict create name mux kit $kit cells [list $sample [mux_gate cs_aoi22_1 "!(A1&A2 | B1&B2)" {A1 A2 B1 B2}]]]]]
set muxnets [dict create]
foreach c {cs_inv_1 cs_aoi22_1} {
    dict set muxnets $c [::chargesheet::common::write_file [file join $build $c.ref.spice] \
        [::chargesheet::cells::reference_netlist [::chargesheet::cells::describe $c]]]
}
set muxv [file join $cases path_mux.v]
set mux [::chargesheet::check::path_check $kit $muxlib $muxv path_mux $sdc $muxnets -build [file join $build mux]]
# mux_brief r: the paths, as {FROM EDGE TO EDGE ANALYSIS N_STATES}.
proc mux_brief {r} {
    lmap p [dict get $r paths] {
        list [dict get $p from] [dict get $p from_edge] [dict get $p to] [dict get $p to_edge] \
            [dict get $p analysis] [llength [dict get $p states]]
    }
}

test path-mux-1 {the mux's side states per input: a in the two that let it through (one per output edge), b and c in both states of the input that does not select them} -body {
    set d [::chargesheet::check::design_of $muxv path_mux $muxnets]
    lmap in {a b c} { lmap s [::chargesheet::check::sensitising $d $in] { dict get $s side } }
} -result {{{b 0 c 1} {b 1 c 0}} {{a 1 c 0} {a 1 c 1}} {{a 0 b 0} {a 0 b 1}}}

test path-mux-2 {one path per input, edge, output edge and analysis, with every state simulated} -body {
    lsort [mux_brief $mux]
} -result [lsort [concat {*}[lmap an {max min} { list \
    [list a rise y fall $an 1] [list a rise y rise $an 1] [list a fall y rise $an 1] [list a fall y fall $an 1] \
    [list b rise y fall $an 2] [list b fall y rise $an 2] [list c rise y fall $an 2] [list c fall y rise $an 2] }]]]

test path-mux-3 {max analysis is gated on the slowest state, min on the fastest, both two-sided (class path): its arrival, side and deck are the path's, the gate's want is it, every state is listed with its error} -body {
    set bad {}
    foreach p [dict get $mux paths] g [dict get $mux gates] {
        set f [expr {[dict get $p analysis] eq "max" ? "max" : "min"}]
        set slow [tcl::mathfunc::$f {*}[lmap st [dict get $p states] { dict get $st sim }]]
        if {[dict get $p sim] != $slow || [dict get $g want] != $slow || [dict get $g class] ne "path"
                || [dict exists $g side]
                || [dict get $p side] ne [dict get [lindex [lmap x [dict get $p states] {
                    expr {[dict get $x sim] == $slow ? $x : [continue]} }] 0] side]} {
            lappend bad [lrange [lindex [mux_brief [dict create paths [list $p]]] 0] 0 3]
        }
        foreach x [dict get $p states] {
            if {abs([dict get $x err] - ([dict get $p sta] - [dict get $x sim]) / [dict get $x sim]) > 1e-12} {
                lappend bad "[dict get $p from] state err"
            }
        }
    }
    set bad
} -result {}

test path-mux-4 {the states differ: b's arrival at y depends on c, c's on b (the other branch's devices)} -body {
    lmap in {b c} {
        set p [path $mux $in rise y max]
        # (path: the first max path of the input's rising edge to y)
        set sims [lmap st [dict get $p states] { dict get $st sim }]
        expr {[tcl::mathfunc::max {*}$sims] > [tcl::mathfunc::min {*}$sims]}
    }
} -result {1 1}

test path-mux-5 {stages and per-stage errors: OpenSTA's cells, err / stages; each stage's OpenSTA delay beside the simulated one, summing to the path} -body {
    set bad {}
    foreach p [dict get $mux paths] {
        set n [dict get $p stages]
        if {$n != [llength [dict get $p through]] || $n != [llength [dict get $p stage_delays]]} { lappend bad "$p stages" }
        if {abs([dict get $p err_per_stage] - [dict get $p err] / $n) > 1e-12} { lappend bad "[dict get $p from] per stage" }
        if {abs([dict get $p err_s] - ([dict get $p sta] - [dict get $p sim])) > 1e-18} { lappend bad "[dict get $p from] err_s" }
        set sta [tcl::mathop::+ 0.0 {*}[lmap s [dict get $p stage_delays] { dict get $s sta }]]
        set sim [tcl::mathop::+ 0.0 {*}[lmap s [dict get $p stage_delays] { dict get $s sim }]]
        if {abs($sta - [dict get $p sta]) > 1e-15} { lappend bad "[dict get $p from] sta sum" }
        if {abs($sim - [dict get $p sim]) > 0.5e-12} { lappend bad "[dict get $p from] sim sum $sim [dict get $p sim]" }
    }
    list [lsort -unique [lmap p [dict get $mux paths] { list [dict get $p from] [dict get $p to_edge] [dict get $p stages] }]] $bad
} -result {{{a fall 1} {a fall 2} {a rise 1} {a rise 2} {b fall 1} {b rise 1} {c fall 1} {c rise 1}} {}}

test path-mux-6 {the summary: mean signed error and the worst (largest |err|, with its sign and path) over the max paths, mean per-stage errors} -body {
    set maxp [lmap p [dict get $mux paths] { expr {[dict get $p analysis] eq "max" ? $p : [continue]} }]
    set errs [lmap p $maxp { dict get $p err }]
    set worst [lindex [lsort -real -command {apply {{a b} { expr {abs($a) < abs($b) ? 1 : (abs($a) > abs($b) ? -1 : 0)} }}} $errs] 0]
    set s [dict get $mux summary max]
    list [dict get $s paths] [expr {abs([dict get $s mean_err] - [tcl::mathop::+ 0.0 {*}$errs] / [llength $errs]) < 1e-12}] \
        [expr {[dict get $s worst_err] == $worst}] [expr {[dict get $s worst] ne ""}] \
        [expr {abs([dict get $s mean_err_per_stage] - [tcl::mathop::+ 0.0 {*}[lmap p $maxp { dict get $p err_per_stage }]] / 8) < 1e-12}] \
        [dict get $mux summary min paths]
} -result {8 1 1 1 1 8}

test path-mux-7 {the summary's stages per cell and output edge: every simulated stage of the max paths counted once per path, with its mean error} -body {
    set st [dict get $mux summary max stages]
    set n 0
    set bad {}
    foreach p [dict get $mux paths] {
        if {[dict get $p analysis] ne "max"} continue
        foreach x [dict get $p stage_delays] { if {[dict get $x sim] ne ""} { incr n } }
    }
    dict for {k v} $st {
        if {!([dict get $v min_err] <= [dict get $v mean_err] && [dict get $v mean_err] <= [dict get $v max_err])} { lappend bad $k }
    }
    list [lsort [dict keys $st]] [expr {$n == [tcl::mathop::+ {*}[lmap {k v} $st { dict get $v n }]]}] $bad
} -result {{{cs_aoi22_1 fall} {cs_aoi22_1 rise} {cs_inv_1 fall} {cs_inv_1 rise}} 1 {}}

# ---- the chain, real tables

test path-chain-1 {every input -> output path of the chain, both edges, max and min: each within 10 % (no capacitance range written: docs/measurement.md, "Capacitance ranges"; with the ranges, min a fall -> y1 fall missed it)} -body {
    lsort [brief $good]
} -result [lsort {
    {a rise y1 rise max 1} {a rise y2 fall max 1} {a rise y3 rise max 1}
    {a fall y1 fall max 1} {a fall y2 rise max 1} {a fall y3 fall max 1}
    {a rise y1 rise min 1} {a rise y2 fall min 1} {a rise y3 rise min 1}
    {a fall y1 fall min 1} {a fall y2 rise min 1} {a fall y3 fall min 1}
    {b rise y4 fall max 1} {b fall y4 rise max 1} {b rise y4 fall min 1} {b fall y4 rise min 1}}]

test path-chain-2 {each path has a gate of class path with got = STA, want = ngspice; each passes} -body {
    set bad {}
    foreach p [dict get $good paths] g [dict get $good gates] {
        if {[dict get $g class] ne "path" || [dict get $g got] != [dict get $p sta]
                || [dict get $g want] != [dict get $p sim]} {
            lappend bad [dict get $g name]
        }
    }
    list [llength [dict get $good gates]] $bad [lsort -unique [lmap g [dict get $good gates] { dict get $g pass }]]
} -result {16 {} 1}

test path-chain-min {min analysis is gated two-sided (class path, no side), each path's early arrival not later than its max arrival} -body {
    set out {}
    foreach p [dict get $good paths] g [dict get $good gates] {
        if {[dict get $p analysis] ne "min"} continue
        set m [path $good [dict get $p from] [dict get $p from_edge] [dict get $p to] max]
        lappend out [list [dict get $g class] [dict exists $g side] [expr {[dict get $p sta] <= [dict get $m sta]}]]
    }
    lsort -unique $out
} -result {{path 0 1}}

test path-chain-3 {the figures are delays of a plausible size (10 ps .. 1 ns) and slews were measured} -body {
    set bad {}
    foreach p [dict get $good paths] {
        foreach k {sta sim sta_slew sim_slew} {
            if {!([dict get $p $k] > 10e-12 && [dict get $p $k] < 1e-9)} { lappend bad "[brief [dict create paths [list $p]]] $k" }
        }
    }
    set bad
} -result {}

# ---- planted faults: the simulations are the good run's (cache hits), so
# a failure can only come from the value.

test path-fault-swap {cell_rise and cell_fall swapped: the one-stage paths fail on value, with no new simulation} -body {
    set r [run_check swap [write_lib swap [with_tables $char { list $fall $rise }]]]
    set pool [::chargesheet::pool::last_run]
    set sims [lmap p [dict get $r paths] { dict get $p sim }]
    list [dict get [path $r b rise y4 max] pass] [dict get [path $r b fall y4 max] pass] \
        [expr {[dict get [path $r b rise y4 max] err] > 0.10}] \
        [expr {[dict get [path $r b fall y4 max] err] < -0.10}] \
        [dict get $pool ran] [dict get $pool hits] \
        [expr {$sims eq [lmap p [dict get $good paths] { dict get $p sim }]}]
} -result {0 0 1 1 0 4 1}

test path-fault-x2 {delays doubled: every path fails on value, with no new simulation} -body {
    set r [run_check x2 [write_lib x2 [with_tables $char { list [scaled $rise 2] [scaled $fall 2] }]]]
    set pool [::chargesheet::pool::last_run]
    list [lsort -unique [lmap p [dict get $r paths] { dict get $p pass }]] \
        [lsort -unique [lmap p [dict get $r paths] { expr {[dict get $p err] > 0.5} }]] \
        [dict get $pool ran]
} -result {0 1 0}

test path-fault-netlist {the simulation reads the netlist given: the plain (unextracted) inverter under the extracted cell's Liberty fails every path on value} -body {
    # The schematic netlist: the LVS reference derived from the description.
    set plain [::chargesheet::common::write_file [file join $build cs_inv_1.plain.spice] \
        [::chargesheet::cells::reference_netlist [::chargesheet::cells::describe cs_inv_1]]]
    set r [::chargesheet::check::path_check $kit $lib $mapped chain $sdc \
        [dict create cs_inv_1 $plain] -build [file join $build plain]]
    list [lsort -unique [lmap p [dict get $r paths] { dict get $p pass }]] \
        [lsort -unique [lmap p [dict get $r paths] { expr {[dict get $p err] > 0.10} }]] \
        [expr {[lmap p [dict get $r paths] { dict get $p sta }] eq [lmap p [dict get $good paths] { dict get $p sta }]}]
} -result {0 1 1}

# ---- the gate just past 10 %, on each side, through the whole check,
# for max and for min analysis (a min fault just past the limit on either
# side fails). Scaling both delay tables by k scales every STA path delay
# by exactly k (the transition tables, hence the slews, are unchanged), so
# k places one path's STA figure at a chosen ratio to ngspice. With got =
# STA and want = ngspice, +10.2 % fails; with the order swapped it would
# pass (bound 0.1 * 1.102 * sim), so the plus side also checks the order.

foreach {from edge to an} {b fall y4 max a rise y3 max a rise y3 min b rise y4 min} {
    foreach {label ratio expect} {plus_out 1.102 0 plus_in 1.098 1 minus_out 0.898 0 minus_in 0.902 1} {
        test path-limit-$from$edge$to-$an-$label "path gate ($an) at $ratio x ngspice on $from $edge -> $to: pass $expect" -body {
            set g [path $good $from $edge $to $an]
            set k [expr {$ratio * [dict get $g sim] / [dict get $g sta]}]
            set r [run_check lim [write_lib lim [with_tables $char "list \[scaled \$rise $k\] \[scaled \$fall $k\]"]]]
            set p [path $r $from $edge $to $an]
            list [dict get $p pass] [format %.3f [expr {[dict get $p sta] / [dict get $p sim]}]] \
                [expr {[dict get $p sim] == [dict get $g sim]}]
        } -result [list $expect [format %.3f $ratio] 1]
    }
}

test path-gate-order {the gate takes STA as got and ngspice as want: the bound is 10 % of ngspice} -body {
    list [dict get [::chargesheet::check::path_gate x 110.5e-12 100e-12] pass] \
        [dict get [::chargesheet::check::path_gate x 100e-12 110.5e-12] pass] \
        [expr {abs([dict get [::chargesheet::check::path_gate x 110.5e-12 100e-12] bound] - 10e-12) < 1e-18}]
} -result {0 1 1}

cleanupTests
