// tribus.v -- the design the tri-state inverter's models are checked on
// (Liberty -> Yosys -> OpenSTA -> SDF -> Icarus -> whole paths in ngspice):
// four cs_einvp_1 share one bus net, y, and the bus drives a cell input:
//   y  = {s1,s0} picks  ~a, ~b, ~c, ~d   (four three-state outputs on y)
//   yn = ~y                               (cs_inv_1 reads the bus)
// The enables e0..e3 are the four minterms of {s1,s0}, decoded by cs_inv_1
// (the complements of s0, s1) and cs_aoi22_1 (as a NOR2, A2 and B2 tied to
// 1): the selects reach the bus through the enable and disable arcs (TE->Z),
// the data through A->Z. The minterms of two bits are mutually exclusive
// and cover every state, so in every input state exactly one driver is on:
// never two at rest, and never none (the bus never floats, so yn never reads
// an undriven net). While a select moves, though, the new driver's enable
// (one gate from s0 or s1) can come before the old one's disable (two
// gates): the two fight for a few tens of ps, which no timing arc holds
// (check/widen.tcl, path_bus_handover, measured on this design).
// Each driver is written `e ? ~x : 1'bz`, which maps onto the inverting cell
// with no inverter of its own (consume/yosys.tcl: tribuf, $_TBUF_ onto the
// Liberty's three-state cell). Six inputs, so the whole-path check searches
// every side state (check/path.tcl max_side_inputs).
module tribus (input a, input b, input c, input d, input s0, input s1,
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
