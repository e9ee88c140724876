// tribus.v -- the design the tri-state inverter's models are checked on
// (Liberty -> Yosys -> OpenSTA -> SDF -> Icarus -> whole paths in ngspice):
// four cs_einvp_1 share one bus net, y, and the bus drives a cell input:
//   y  = {s1,s0} picks  ~a, ~b, ~c, ~d   (four three-state outputs on y)
//   yn = ~y                               (cs_inv_1 reads the bus)
// The enables e0..e3 are the four minterms of {s1,s0}: exclusive, and one
// of them on in every input state (the bus never floats at rest, so yn
// never reads an undriven net). Each is a cs_aoi22_1 as a NOR2 (A2, B2
// tied to 1) of one literal of each select.
//
// The guard (issue 37): while a select moves, the old driver's enable must
// be off before the new one's is on (break before make), or the two fight
// for a while, which no timing arc holds (check/contention.tcl fails such a
// design; the decode this file had until then, one gate to the new enable
// and two to the old one's disable on a select's fall, is the planted case
// tests/cases/contention/tribus_overlap.v). A delayed copy of the selects
// ANDed into each enable would do it, but the enable then waits for the
// later of two branches from one select and OpenSTA's min analysis takes
// the earlier: the whole path would be early by the whole delay. So no
// path reconverges: each literal has one chain of its own from its select,
// and the break comes from the cells' own edges. The enable's NOR rises
// through two series pfets (slow) and falls through an nfet branch (fast);
// each literal's chain holds a cs_aoi22_1 as an inverter (A2 = B2 = 1,
// B1 = 0: one pfet branch in series, a slow rise), placed so that on
// either edge of a select that slow rise lies on the way to the new
// driver's enable and the gate's fall on the way to the old one's:
//   p = s  through  cs_aoi22_1, cs_inv_1            (two inversions)
//   n = ~s through  cs_inv_1, cs_aoi22_1, cs_inv_1  (three inversions)
// Measured in the CI sample's main job at tt, run tt-20261219T201724-24005:
// in Icarus with its SDF the old enable is off at least 52.0 ps (s1
// falling), 56.1 ps (s0 falling), 129.1 and 133.2 ps (rising) before the
// new one is on, and every whole path is within the brief's 10 % (max
// +3.64 %, min -6.15 %; docs/tristate.md). These are library-cell
// instances (black boxes under read_liberty -lib), which Yosys keeps: a
// logic optimiser would fold each chain into an inverter or a wire. The
// drivers are RTL, `e ? ~x : 1'bz`, mapped onto the inverting cell with no
// inverter of its own (consume/yosys.tcl: tribuf, $_TBUF_ onto the
// Liberty's three-state cell). Six inputs, so the whole-path check searches
// every side state (check/path.tcl max_side_inputs).
module tribus (input a, input b, input c, input d, input s0, input s1,
               output y, output yn);
    wire r0, u0, n0, v0, p0;
    wire r1, u1, n1, v1, p1;
    wire e0, e1, e2, e3;
    // s0's literals: n0 = ~s0 (three inversions), p0 = s0 (two).
    cs_inv_1   g_r0 (.A(s0), .Y(r0));
    cs_aoi22_1 g_u0 (.A1(r0), .A2(1'b1), .B1(1'b0), .B2(1'b1), .Y(u0));
    cs_inv_1   g_n0 (.A(u0), .Y(n0));
    cs_aoi22_1 g_v0 (.A1(s0), .A2(1'b1), .B1(1'b0), .B2(1'b1), .Y(v0));
    cs_inv_1   g_p0 (.A(v0), .Y(p0));
    // s1's, the same.
    cs_inv_1   g_r1 (.A(s1), .Y(r1));
    cs_aoi22_1 g_u1 (.A1(r1), .A2(1'b1), .B1(1'b0), .B2(1'b1), .Y(u1));
    cs_inv_1   g_n1 (.A(u1), .Y(n1));
    cs_aoi22_1 g_v1 (.A1(s1), .A2(1'b1), .B1(1'b0), .B2(1'b1), .Y(v1));
    cs_inv_1   g_p1 (.A(v1), .Y(p1));
    // The minterms: e = NOR of the literals that are 1 off the minterm.
    cs_aoi22_1 g_e0 (.A1(p0), .A2(1'b1), .B1(p1), .B2(1'b1), .Y(e0));  // ~s1 & ~s0
    cs_aoi22_1 g_e1 (.A1(n0), .A2(1'b1), .B1(p1), .B2(1'b1), .Y(e1));  // ~s1 &  s0
    cs_aoi22_1 g_e2 (.A1(p0), .A2(1'b1), .B1(n1), .B2(1'b1), .Y(e2));  //  s1 & ~s0
    cs_aoi22_1 g_e3 (.A1(n0), .A2(1'b1), .B1(n1), .B2(1'b1), .Y(e3));  //  s1 &  s0
    assign y = e0 ? ~a : 1'bz;
    assign y = e1 ? ~b : 1'bz;
    assign y = e2 ? ~c : 1'bz;
    assign y = e3 ? ~d : 1'bz;
    assign yn = ~y;
endmodule
