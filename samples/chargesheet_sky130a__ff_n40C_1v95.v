// chargesheet inputs sha256 882f8bb53ca7fe8e67824f4b1571a95ce0224327bc676f4b2e9cde652e3dd228
// chargesheet cell models (write/verilog.tcl). Specify delays: cell_rise/cell_fall at
// each arc's smallest slew and load (table entry [0][0]); SDF replaces them.
`timescale 1ns/1fs

`celldefine
module cs_inv_1 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.018883, 0.011535);
    endspecify
endmodule
`endcelldefine

`celldefine
module cs_inv_8 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.016226, 0.011014);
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
        (A => Y) = (0.028267, 0.026003);
        (B => Y) = (0.036011, 0.033033);
        (C => Y) = (0.040945, 0.036171);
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
        (A1 => Y) = (0.083308, 0.032249);
        (A2 => Y) = (0.091876, 0.035856);
        (B1 => Y) = (0.058480, 0.019766);
        (B2 => Y) = (0.067071, 0.023327);
    endspecify
endmodule
`endcelldefine
