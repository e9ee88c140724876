// path_bus2.v -- two cs_einvp_1 on one net, their enables s and ~s: a bus
// whose driver every edge of s hands over (check/path_bus.test). Written
// as Yosys writes a mapped netlist, which is what the path check reads.
module bus2(a, b, s, y);
  input a;
  input b;
  input s;
  output y;
  wire sn;
  cs_inv_1 u0 (
    .A(s),
    .Y(sn)
  );
  cs_einvp_1 u1 (
    .A(a),
    .TE(s),
    .Z(y)
  );
  cs_einvp_1 u2 (
    .A(b),
    .TE(sn),
    .Z(y)
  );
endmodule
