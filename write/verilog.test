package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

package require chargesheet::write

set sample [source [::chargesheet::common::root tests cases char_writer_sample.tcl]]
set build [::chargesheet::common::build tests write verilog]
file delete -force $build
file mkdir [file join $build tmp]

# sim tag files: compile with iverilog -gspecify and run; the output.
proc sim {tag args} {
    set env [list env TMPDIR=[file join $::build tmp]]
    set out [file join $::build $tag.vvp]
    ::chargesheet::common::run_tool "iverilog $tag" {*}$env iverilog -gspecify -o $out {*}$args
    return [::chargesheet::common::run_tool "vvp $tag" {*}$env vvp -n $out]
}

set models [::chargesheet::write::verilog [list $sample]]
set mfile [::chargesheet::common::write_file [file join $build models.v] $models]

test verilog-1 {timescale 1ns/1fs, one module, the function, one specify path} -body {
    list [regexp -line {^`timescale 1ns/1fs$} $models] \
        [regexp {module cs_inv_1 \(A, Y\);} $models] \
        [regexp {assign Y = ~ A;} $models] \
        [regexp -all -inline {\(A => Y\) = \([^)]*\);} $models]
} -result {1 1 1 {{(A => Y) = (0.020000, 0.015000);}}}

test verilog-2 {the models parse in iverilog and the specify delays act (no SDF), to the fs} -body {
    set tb [::chargesheet::common::write_file [file join $build tb.v] {`timescale 1ns/1fs
module tb;
    reg a; wire y;
    cs_inv_1 u (.A(a), .Y(y));
    initial begin
        $timeformat(-15, 0, "", 0);
        a = 0; #1 a = 1; #1 a = 0; #1 $finish;
    end
    always @(y) $strobe("Y %t %b", $realtime, y);
endmodule
}]
    regexp -all -inline -line {^Y .*$} [sim tb $tb $mfile]
} -result {{Y 20000 1} {Y 1015000 0} {Y 2020000 1}}

test verilog-3 {nominal point: bilinear at slew 55 ps, load 5.5 fF} -body {
    set t [::chargesheet::write::verilog [list $sample] -slew 55e-12 -load 5.5e-15]
    regexp -inline {\(A => Y\) = \([^)]*\);} $t
} -result {{(A => Y) = (0.060000, 0.046250);}}

test verilog-4 {nominal point below the axis: linear extrapolation, as OpenSTA} -body {
    set arc [lindex [dict get $sample arcs] 0]
    format %.4e [::chargesheet::write::table_at $arc cell_rise 5e-12 1e-15]
} -result {1.8889e-11}

test verilog-5 {table_at hits table entries exactly at the axis points} -body {
    set arc [lindex [dict get $sample arcs] 0]
    lmap {s l} {10e-12 1e-15 100e-12 10e-15 1500e-12 60e-15 1500e-12 1e-15} {
        format %.6g [::chargesheet::write::table_at $arc cell_fall $s $l]
    }
} -result {1.5e-11 8e-11 6e-10 2.5e-10}

# The sample's last cell (slews 100..1500 ps, loads 10..60 fF) has four
# different corners: cell_rise 100 420 / 380 700 ps, cell_fall 80 320 /
# 330 600 ps. At slew 1150 ps (fx 0.75) and load 22.5 fF (fy 0.25), off the
# grid on both axes: rise 180 + 0.75 (460 - 180) = 390 ps, fall 140 +
# 0.75 (397.5 - 140) = 333.125 ps.
test verilog-table-last-interval {table_at in the last interval of both axes, off the grid, on a cell whose corners all differ: fails when the last interval is dropped (the one before extrapolated) or the axes change places} -body {
    set arc [lindex [dict get $sample arcs] 0]
    lmap kind {cell_rise cell_fall} {
        format %.6g [expr {[::chargesheet::write::table_at $arc $kind 1150e-12 22.5e-15] / 1e-12}]
    }
} -result {390 333.125}

test verilog-6 {Liberty functions become Verilog with the same truth table (Icarus vs cells::evaluate)} -body {
    set funcs {{!A} {!(A&B)} {(A+B)'} {A^B} {!((A&B)|(C&D))} {A B + C} {A&!B|C'}}
    set v "`timescale 1ns/1fs\nmodule tt;\n    reg A, B, C, D;\n    integer i;\n"
    set k 0
    foreach f $funcs {
        append v "    wire f$k = [::chargesheet::write::verilog_expr $f];\n"
        incr k
    }
    append v "    initial begin\n        for (i = 0; i < 16; i = i + 1) begin\n"
    append v "            {A, B, C, D} = i; #1;\n"
    set wires {}
    for {set j 0} {$j < $k} {incr j} { lappend wires f$j }
    append v "            \$display(\"T %0d[string repeat { %b} $k]\", i, [join $wires {, }]);\n"
    append v "        end\n    end\nendmodule\n"
    set out [sim tt [::chargesheet::common::write_file [file join $build tt.v] $v]]
    set bad {}
    foreach line [regexp -all -inline -line {^T .*$} $out] {
        set vals [lassign $line - i]
        set st [dict create A [expr {($i >> 3) & 1}] B [expr {($i >> 2) & 1}] C [expr {($i >> 1) & 1}] D [expr {$i & 1}]]
        foreach f $funcs got $vals {
            if {[::chargesheet::cells::evaluate $f $st] != $got} { lappend bad "$f at $i" }
        }
    }
    list [llength [regexp -all -inline -line {^T .*$} $out]] $bad
} -result {16 {}}

test verilog-7 {several cells, one module each} -body {
    set c $sample
    dict set c name cs_inv_2
    set t [::chargesheet::write::verilog [list $sample $c]]
    regexp -all -inline {module \S+} $t
} -result {{module cs_inv_1} {module cs_inv_2}}

# tristate_sample -- the writer sample made a tri-state inverter: Y is
# three-state ("!TE"), TE an input, with an enable and a disable group of
# unequal constant tables (ns: enable rise 0.111, fall 0.222; disable rise
# 0.033, fall 0.044).
proc tristate_sample {} {
    global sample
    set c $sample
    dict set c pins Y three_state "!TE"
    dict set c pins TE {direction input capacitance 2e-15}
    dict set c port_order [linsert [dict get $c port_order] 1 TE]
    set a0 [lindex [dict get $c arcs] 0]
    set n [llength [dict get $a0 slews]]; set m [llength [dict get $a0 loads]]
    set const {apply {{n m v} { lrepeat $n [lrepeat $m $v] }}}
    set groups {}
    foreach {kind sense r f} {three_state_enable positive_unate 0.111e-9 0.222e-9 three_state_disable negative_unate 0.033e-9 0.044e-9} {
        lappend groups [dict create from TE to Y timing_type $kind timing_sense $sense \
            slews [dict get $a0 slews] loads [dict get $a0 loads] \
            cell_rise [{*}$const $n $m $r] cell_fall [{*}$const $n $m $f] \
            rise_transition [{*}$const $n $m 0.05e-9] fall_transition [{*}$const $n $m 0.05e-9]]
    }
    dict set c arcs [concat [dict get $c arcs] $groups]
    return $c
}

test verilog-8 {a three-state output: its function through a bufif1 that the three_state condition turns off, and one six-value path from the enable and disable groups in SDF's order 01 10 0z z1 1z z0} -body {
    set t [::chargesheet::write::verilog [list [tristate_sample]]]
    list [regexp {bufif1 \(Y, Y_d, Y_on\);} $t] [regexp {assign Y_on = ~\(~ TE\);} $t] \
        [regexp -line {^\s+\(TE => Y\) = \(([^)]*)\);$} $t -> six] $six
} -result {1 1 1 {0.111000, 0.222000, 0.033000, 0.111000, 0.044000, 0.222000}}

test verilog-8b {a three-state pin pair with an enable group and no disable group is refused, naming the arc} -body {
    set c [tristate_sample]
    dict set c arcs [lrange [dict get $c arcs] 0 end-1]
    ::chargesheet::write::verilog [list $c]
} -returnCodes error -result {verilog: cell cs_inv_1 arc TE->Y: three_state_disable group missing (a six-value path needs both)}

test verilog-9 {a non-combinational arc is refused until it is modelled} -body {
    set c $sample
    dict set c arcs [list [dict replace [lindex [dict get $c arcs] 0] timing_type rising_edge]]
    ::chargesheet::write::verilog [list $c]
} -returnCodes error -match glob -result {verilog: cell cs_inv_1 arc A->Y: timing_type rising_edge not supported yet}

test verilog-when-1 {an arc with when groups: one state-dependent path per group (its sdf_cond), ifnone with the default} -body {
    set wcell [source [::chargesheet::common::root tests cases char_writer_when.tcl]]
    set t [::chargesheet::write::verilog [list $wcell]]
    regexp -all -inline -line {^\s+(?:if \([^)]*\) |ifnone )?\(A => Y\).*$} $t
} -result {{        if (!B & C) (A => Y) = (0.016000, 0.012000);} {        if (B & !C) (A => Y) = (0.018000, 0.013500);} {        if (B & C) (A => Y) = (0.014000, 0.010500);} {        ifnone (A => Y) = (0.020000, 0.015000);}}

test verilog-when-2 {Icarus -gspecify gives each side state its own group's delay, to the fs (no SDF)} -body {
    set wcell [source [::chargesheet::common::root tests cases char_writer_when.tcl]]
    set wf [::chargesheet::common::write_file [file join $build when.v] [::chargesheet::write::verilog [list $wcell]]]
    set tb [::chargesheet::common::write_file [file join $build tb_when.v] {`timescale 1ns/1fs
module tb;
    reg a, b, c; wire y;
    tcell_when u (.A(a), .B(b), .C(c), .Y(y));
    initial begin
        $timeformat(-15, 0, "", 0);
        a = 0; b = 0; c = 1;
        #1 a = 1; #1 a = 0;
        #1 b = 1; c = 0; #1 a = 1; #1 a = 0;
        #1 c = 1; #1 a = 1; #1 a = 0; #1 $finish;
    end
    always @(y) $strobe("Y %t %b", $realtime, y);
endmodule
}]
    # Each state's delays after the input edges at 1, 2 ns (!B&C: fall 12 ps,
    # rise 16 ps), 4, 5 ns (B&!C: 13.5, 18 ps), 7, 8 ns (B&C: 10.5, 14 ps);
    # the first line is the power-up value after the !B&C rise path.
    regexp -all -inline -line {^Y .*$} [sim tb_when $tb $wf]
} -result {{Y 16000 1} {Y 1012000 0} {Y 2016000 1} {Y 4013500 0} {Y 5018000 1} {Y 7010500 0} {Y 8014000 1}}

cleanupTests
