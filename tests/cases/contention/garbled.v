// garbled.v -- a planted case of check/contention.test: a netlist cut short
// (one_dynamic.v without its last instance's end and endmodule), which the
// check must refuse, never pass.
module garbled (input s, output y);
    wire sn;
    cs_inv_1 i1 (.A(s), .Y(sn));
    cs_einvp_1 u1 (.A(1'b0), .TE(s), .Z(y));
    cs_einvp_1 u2 (.A(1'b1), .TE(sn),
