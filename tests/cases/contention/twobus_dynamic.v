// twobus_dynamic.v -- a planted case of check/contention.test: two buses,
// one with an overlap only while an input moves. y1's drivers are enabled by
// s and by its complement (a cs_inv_1): exclusive at rest, but on s rising
// u1 turns on at once and u2 off one inverter later (an interval of
// contention on y1 only, none on s falling). y2's are enabled by p NOR q and
// by p AND q (a cs_aoi22_1 and, through two cs_inv_1, another): no
// single-input change hands y2 from one to the other (it floats between),
// so y2 is clean at rest and in motion.
module twobus_dynamic (input a, input b, input s, input p, input q, output y1, output y2);
    wire sn, pn, qn, e3, e4;
    cs_inv_1 i1 (.A(s), .Y(sn));
    cs_einvp_1 u1 (.A(a), .TE(s), .Z(y1));
    cs_einvp_1 u2 (.A(b), .TE(sn), .Z(y1));
    cs_aoi22_1 g3 (.A1(p), .A2(1'b1), .B1(q), .B2(1'b1), .Y(e3));
    cs_inv_1 i2 (.A(p), .Y(pn));
    cs_inv_1 i3 (.A(q), .Y(qn));
    cs_aoi22_1 g4 (.A1(pn), .A2(1'b1), .B1(qn), .B2(1'b1), .Y(e4));
    cs_einvp_1 u3 (.A(a), .TE(e3), .Z(y2));
    cs_einvp_1 u4 (.A(b), .TE(e4), .Z(y2));
endmodule
