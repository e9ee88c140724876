// path_mux.v -- a mapped netlist written for check/path.test: an
// inverting 2:1 mux, y = !(a b | !a c), on cs_aoi22_1 and cs_inv_1. Input
// a reconverges at inst1 (directly and through inst0), so its arrival at y
// depends on the side state (b, c); b and c each follow in two states.
module path_mux (a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire an;
  cs_inv_1 inst0 ( .A(a), .Y(an) );
  cs_aoi22_1 inst1 ( .A1(a), .A2(b), .B1(an), .B2(c), .Y(y) );
endmodule
