// one_dynamic.v -- a planted case of check/contention.test: one bus whose
// drivers are enabled by s and by its complement (a cs_inv_1), data tied
// apart. Exclusive at rest (no static finding); s rising turns u1 on at once
// and u2 off one inverter later: exactly one dynamic finding, s falling
// none (u1 off at once, u2 on one inverter later).
module one_dynamic (input s, output y);
    wire sn;
    cs_inv_1 i1 (.A(s), .Y(sn));
    cs_einvp_1 u1 (.A(1'b0), .TE(s), .Z(y));
    cs_einvp_1 u2 (.A(1'b1), .TE(sn), .Z(y));
endmodule
