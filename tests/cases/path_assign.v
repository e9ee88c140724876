// path_assign.v -- input of check/path.test (written for it, in Yosys's style):
// a direct port connection (assign y2 = n1) and a tied input (1'h0), which
// verilog_to_spice turns into a 0 V source and a rail. y3 never switches.
module path_assign(a, y1, y2, y3);
  input a;
  wire a;
  output y1;
  wire y1;
  output y2;
  wire y2;
  output y3;
  wire y3;
  wire n1;
  cs_inv_1 inst0 (
    .A(a),
    .Y(n1)
  );
  cs_inv_1 inst1 (
    .A(n1),
    .Y(y1)
  );
  cs_inv_1 inst2 (
    .A(1'h0),
    .Y(y3)
  );
  assign y2 = n1;
endmodule
