// clean.v -- a planted case of check/contention.test: the clean bus of
// twobus_dynamic.v alone (p NOR q against p AND q): no finding of either
// kind, the floor of both gates.
module clean (input a, input b, input p, input q, output y);
    wire pn, qn, e3, e4;
    cs_aoi22_1 g3 (.A1(p), .A2(1'b1), .B1(q), .B2(1'b1), .Y(e3));
    cs_inv_1 i2 (.A(p), .Y(pn));
    cs_inv_1 i3 (.A(q), .Y(qn));
    cs_aoi22_1 g4 (.A1(pn), .A2(1'b1), .B1(qn), .B2(1'b1), .Y(e4));
    cs_einvp_1 u3 (.A(a), .TE(e3), .Z(y));
    cs_einvp_1 u4 (.A(b), .TE(e4), .Z(y));
endmodule
