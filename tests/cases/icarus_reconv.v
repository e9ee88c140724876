// icarus_reconv.v -- a mapped netlist written for consume/icarus.test:
// input a reconverges at two-input NANDs (tnand2) through inverters, so
// that an output edge follows the later input edge (y falls after a rises:
// both NAND inputs must be high), the earlier one (y rises after a falls),
// or makes a glitch (z: a rises, then n1 falls), and w has both inputs on
// a (the same femtosecond: Icarus takes the shorter module-path delay).
module icarus_reconv (a, y, z, w);
  input a;
  output y;
  output z;
  output w;
  wire n1;
  wire n2;
  cs_inv_1 inst0 ( .A(a), .Y(n1) );
  cs_inv_1 inst1 ( .A(n1), .Y(n2) );
  tnand2 inst2 ( .A(a), .B(n2), .Y(y) );
  tnand2 inst3 ( .A(a), .B(n1), .Y(z) );
  tnand2 inst4 ( .A(a), .B(a), .Y(w) );
endmodule
