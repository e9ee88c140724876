// tests/cases/consume/tribus2.v -- two cs_einvp_1 on one bus, for the SDF writer's three-state test.
module bus (input a, input b, input ea, input eb, output z);
  cs_einvp_1 u1 (.A(a), .TE(ea), .Z(z));
  cs_einvp_1 u2 (.A(b), .TE(eb), .Z(z));
endmodule
