// chargesheet inputs sha256 4b877286b8b759f9021595eaed47fff7e3d0ec82ae1b5c22ac02d53c6e1c4042
// chargesheet cell models (write/verilog.tcl). Specify delays: cell_rise/cell_fall at
// each arc's smallest slew and load (table entry [0][0]); SDF replaces them.
`timescale 1ns/1fs

`celldefine
module cs_inv_1 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.027946, 0.022137);
    endspecify
endmodule
`endcelldefine

`celldefine
module cs_inv_8 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.022547, 0.018797);
    endspecify
endmodule
`endcelldefine

`celldefine
module cs_nand3_1 (A, B, C, Y);
    input A;
    input B;
    input C;
    output Y;
    assign Y = ~ ( A & B & C );
    specify
        (A => Y) = (0.040975, 0.067051);
        (B => Y) = (0.051126, 0.086474);
        (C => Y) = (0.056046, 0.093723);
    endspecify
endmodule
`endcelldefine

`celldefine
module cs_aoi22_1 (A1, A2, B1, B2, Y);
    input A1;
    input A2;
    input B1;
    input B2;
    output Y;
    assign Y = ~ ( A1 & A2 | B1 & B2 );
    specify
        (A1 => Y) = (0.130554, 0.083655);
        (A2 => Y) = (0.144287, 0.091694);
        (B1 => Y) = (0.091752, 0.046278);
        (B2 => Y) = (0.105336, 0.054934);
    endspecify
endmodule
`endcelldefine
