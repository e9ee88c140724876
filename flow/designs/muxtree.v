// muxtree.v -- the design the MUX2's models are checked on (Liberty -> Yosys
// -> OpenSTA -> SDF -> Icarus -> whole paths in ngspice): two 4:1 mux trees
// on one pair of selects, the second reading the data rotated by one place
// (a small barrel shifter's two outputs):
//   y0 = {s1,s0} picks  na, nb, nc, nd
//   y1 = {s1,s0} picks  nb, nc, nd, q
// na..nd are the data inputs inverted by cs_inv_1 (each a keep_hierarchy
// module, so that Yosys cannot move the inversions past the muxes): every
// mux data pin is driven by another cell of the library, never by a
// primary input's ideal ramp (the MUX2 holds its data pins on gates; the
// select is characterised with them on ideal sources: docs/mux2g.md). q is a cs_aoi22_1,
// ~(a&g | d&e), so an and-or stage drives a data pin too. s0 fans out to the
// four first-level muxes, s1 to the two second-level ones: each select is
// the shared net of a real mux tree. Eight inputs, so the whole-path check
// searches every side state (check/path.tcl max_side_inputs).
(* keep_hierarchy *)
module muxtree_not (input a, output y);
    assign y = ~a;
endmodule

(* keep_hierarchy *)
module muxtree_andor (input a, input g, input d, input e, output y);
    assign y = ~((a & g) | (d & e));
endmodule

module muxtree (input a, input b, input c, input d, input g, input e,
                input s0, input s1, output y0, output y1);
    wire na, nb, nc, nd, q;
    muxtree_not u_na (.a(a), .y(na));
    muxtree_not u_nb (.a(b), .y(nb));
    muxtree_not u_nc (.a(c), .y(nc));
    muxtree_not u_nd (.a(d), .y(nd));
    muxtree_andor u_q (.a(a), .g(g), .d(d), .e(e), .y(q));
    wire m01 = s0 ? nb : na;
    wire m23 = s0 ? nd : nc;
    wire m12 = s0 ? nc : nb;
    wire m3q = s0 ? q : nd;
    assign y0 = s1 ? m23 : m01;
    assign y1 = s1 ? m3q : m12;
endmodule
