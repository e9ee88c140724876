// chain.v -- the design of a sample holding only cs_inv_1 (flow/flow.tcl
// design_for), and the tests' design: the model chain (Liberty -> Yosys -> OpenSTA
// -> SDF -> Icarus). Every inversion is a chain_inv instance: Yosys removes
// double inversions even on (* keep *) wires, so the stage is a
// keep_hierarchy module, mapped first and flattened after. Fan-out differs
// per net (n1 drives three stages, n2..n4 one, outputs carry the SDC load),
// so the delays along the paths differ.
(* keep_hierarchy *)
module chain_inv (input a, output y);
    assign y = ~a;
endmodule

module chain (input a, input b, output y1, output y2, output y3, output y4);
    wire n1, n2, n3, n4;
    chain_inv u1 (.a(a),  .y(n1));
    chain_inv u2 (.a(n1), .y(n2));
    chain_inv u3 (.a(n1), .y(y1));
    chain_inv u4 (.a(n1), .y(n3));
    chain_inv u5 (.a(n2), .y(y2));
    chain_inv u6 (.a(n3), .y(n4));
    chain_inv u7 (.a(n4), .y(y3));
    chain_inv u8 (.a(b),  .y(y4));
endmodule
