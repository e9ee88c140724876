// tests/cases/consume/trimux.v -- written for consume/icarus_tristate.test:
// two cs_einvp_1 on one bus z, enabled by s and by s through an inverter,
// so that s hands the bus from one driver to the other (a three-state mux),
// and an inverter reading the bus (zn), which sees it float in a handover.
module trimux (a, b, s, z, zn);
  input a;
  input b;
  input s;
  output z;
  output zn;
  wire sn;
  cs_inv_1 i0 ( .A(s), .Y(sn) );
  cs_einvp_1 u1 ( .A(a), .TE(s), .Z(z) );
  cs_einvp_1 u2 ( .A(b), .TE(sn), .Z(z) );
  cs_inv_1 i1 ( .A(z), .Y(zn) );
endmodule
