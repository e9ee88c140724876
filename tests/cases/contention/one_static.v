// one_static.v -- a planted case of check/contention.test: one bus whose two
// drivers have enables of their own (inputs ea, eb), data tied apart: the
// one state ea = eb = 1 enables both (exactly one static finding).
module one_static (input ea, input eb, output y);
    cs_einvp_1 u1 (.A(1'b0), .TE(ea), .Z(y));
    cs_einvp_1 u2 (.A(1'b1), .TE(eb), .Z(y));
endmodule
