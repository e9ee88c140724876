// twobus_static.v -- a planted case of check/contention.test: two buses,
// one with an overlap at rest. y1's drivers are enabled by two inputs of
// their own, ea and eb: in every state with both at 1 both drive y1 (a
// static finding on y1 only). y2 is twobus_dynamic.v's clean bus (p NOR q
// against p AND q).
module twobus_static (input a, input b, input ea, input eb, input p, input q, output y1, output y2);
    wire pn, qn, e3, e4;
    cs_einvp_1 u1 (.A(a), .TE(ea), .Z(y1));
    cs_einvp_1 u2 (.A(b), .TE(eb), .Z(y1));
    cs_aoi22_1 g3 (.A1(p), .A2(1'b1), .B1(q), .B2(1'b1), .Y(e3));
    cs_inv_1 i2 (.A(p), .Y(pn));
    cs_inv_1 i3 (.A(q), .Y(qn));
    cs_aoi22_1 g4 (.A1(pn), .A2(1'b1), .B1(qn), .B2(1'b1), .Y(e4));
    cs_einvp_1 u3 (.A(a), .TE(e3), .Z(y2));
    cs_einvp_1 u4 (.A(b), .TE(e4), .Z(y2));
endmodule
