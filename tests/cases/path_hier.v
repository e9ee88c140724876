// path_hier.v -- input of check/path.test: a netlist that is not flat (an
// instance of a module), which path_check must refuse.
module stage(a, y);
  input a;
  output y;
  cs_inv_1 inst0 (.A(a), .Y(y));
endmodule
module path_hier(a, y);
  input a;
  output y;
  stage s0 (.a(a), .y(y));
endmodule
