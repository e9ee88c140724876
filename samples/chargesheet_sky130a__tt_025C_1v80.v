// chargesheet inputs sha256 72b69a857d25acafd043396609345f6a36c899c87a0fa730f0ec2d4a56437bce
// chargesheet cell models (write/verilog.tcl). Specify delays: cell_rise/cell_fall at
// each arc's smallest slew and load (table entry [0][0]); SDF replaces them.
`timescale 1ns/1fs

`celldefine
module cs_inv_1 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.021769, 0.015427);
    endspecify
endmodule
`endcelldefine

`celldefine
module cs_inv_8 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.018233, 0.013954);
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
        (A => Y) = (0.032196, 0.039597);
        (B => Y) = (0.040557, 0.050773);
        (C => Y) = (0.045206, 0.055425);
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
        (A1 => Y) = (0.099510, 0.049684);
        (A2 => Y) = (0.109511, 0.054876);
        (B1 => Y) = (0.070024, 0.028786);
        (B2 => Y) = (0.080016, 0.034126);
    endspecify
endmodule
`endcelldefine
