// shift.v -- the design the main job checks every model on (Liberty ->
// Yosys -> OpenSTA -> SDF -> Icarus -> whole paths in ngspice): four bits
// passed or shifted by one place, each with its own enable, and an "any
// set" flag, using every combinational cell of the set:
//   y1..y3 = {a, b, c} & g | {b, c, d} & f   (three and-or stages, each
//                                            cs_aoi22_1 + cs_inv_1)
//   y4     = y1 | y2 | y3                    (cs_nand3_1 on the stages'
//                                            inverted outputs)
// g is the complement of the enable e, made by a cs_inv_8 instantiated here (a
// library cell instance, a black box under `read_liberty -lib`: ABC maps
// for area and would never choose the drive-8 over cs_inv_1) that drives
// the three stages. f is an input of its own, not g's complement: with
// every side input of each cs_aoi22_1 free, every side state its Liberty
// tables were taken over can occur (a mux select and its complement would
// rule some out, and move two pins of one cell at once).
// Reconvergent fan-out: b reaches y4 through two different cells (the
// stages of y1 and y2), c likewise (y2, y3); e reaches y4 through all three
// stages.
module shift (input e, input f, input a, input b, input c, input d,
              output y1, output y2, output y3, output y4);
    wire g;
    cs_inv_8 u_en (.A(e), .Y(g));
    wire m1 = ~((a & g) | (b & f));
    wire m2 = ~((b & g) | (c & f));
    wire m3 = ~((c & g) | (d & f));
    assign y1 = ~m1;
    assign y2 = ~m2;
    assign y3 = ~m3;
    assign y4 = ~(m1 & m2 & m3);
endmodule
