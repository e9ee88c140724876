// tribus_overlap.v -- the decode flow/designs/tribus.v had until issue 37,
// kept as a planted case that the contention check (check/contention.tcl)
// must fail: its enables e0..e3 are the minterms of {s1,s0} (cs_inv_1 for the
// complements, cs_aoi22_1 as a NOR2), exclusive in every input state (the
// static check passes), yet while a select falls the new driver's enable
// (one gate from s0 or s1) comes before the old one's disable (two gates),
// and the two drive y at once for a while (the dynamic check fails: the
// intervals in check/contention.test). Renamed (module tribus_overlap) so
// that flow::design_for, which picks flow/designs by their cells, never
// takes it; otherwise the RTL as it was.
module tribus_overlap (input a, input b, input c, input d, input s0, input s1,
               output y, output yn);
    wire e0 = ~s1 & ~s0;
    wire e1 = ~s1 & s0;
    wire e2 = s1 & ~s0;
    wire e3 = s1 & s0;
    assign y = e0 ? ~a : 1'bz;
    assign y = e1 ? ~b : 1'bz;
    assign y = e2 ? ~c : 1'bz;
    assign y = e3 ? ~d : 1'bz;
    assign yn = ~y;
endmodule
