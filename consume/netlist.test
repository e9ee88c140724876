package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# The structural Verilog reader, Verilog constants and the side states of a
# path (consume/netlist.tcl). Text only, no tool runs. (The side states on
# a mapped design: consume/icarus.test icarus-shift-4; the cone on a
# made-up design: check/path.test path-sensitise-2.)

package require chargesheet::consume

test netlist-read-1 {read_netlist: ports, directions, escaped names, assigns; vectors refused} -body {
    set n [::chargesheet::consume::read_netlist {
module top (a, \y.1 );
  input a;
  output \y.1 ;
  wire n;
  assign \y.1 = n;
  cs_inv_1 \u.0 ( .A(a), .Y(n) );
endmodule
}]
    list [dict get $n top] [catch {::chargesheet::consume::read_netlist "module t (a);\n input \[1:0\] a;\nendmodule\n"} e] $e
} -result {{ports {a y.1} dirs {a input y.1 output} instances {u.0 {type cs_inv_1 pins {A a Y n}}} assigns {y.1 n}} 1 {read_netlist t: vectors not supported (input [1:0] a)}}

test netlist-const-1 {constant_value: 0 or 1 for a one-bit constant, "" for a net, an error for x} -body {
    list [lmap c {1'b0 1'h1 n1 a} { ::chargesheet::consume::constant_value $c }] \
        [catch {::chargesheet::consume::constant_value 1'bx} e] $e
} -result {{0 1 {} {}} 1 {constant 1'bx: only 1'b0/1'b1 (or 1'h0/1'h1) can be tied to a rail}}

test netlist-side-1 {side_states: every state of the inputs that reach the input's cone, the other inputs at 0, the all-zero state first} -body {
    # y = !(a & b), z = !c: for a, only b reaches a's cone.
    set n [dict get [::chargesheet::consume::read_netlist {
module t (a, b, c, y, z);
  input a, b, c;
  output y, z;
  nd u1 ( .A(a), .B(b), .Y(y) );
  iv u2 ( .A(c), .Y(z) );
endmodule
}] t]
    set dirs {nd {A input B input Y output} iv {A input Y output}}
    list [::chargesheet::consume::side_states $n $dirs a 8] [::chargesheet::consume::side_states $n $dirs a 0]
} -result {{{b 0 c 0} {b 1 c 0}} {{b 0 c 0}}}

cleanupTests
