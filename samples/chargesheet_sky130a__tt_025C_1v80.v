// chargesheet inputs sha256 8b41d5a30fa6c588f3b95927fe5c344541ef744e725af4d68aaa4cadd559003a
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
        if (A2 & !B1 & !B2) (A1 => Y) = (0.071352, 0.049684);
        if (A2 & !B1 & B2) (A1 => Y) = (0.082275, 0.040011);
        if (A2 & B1 & !B2) (A1 => Y) = (0.099510, 0.040601);
        ifnone (A1 => Y) = (0.099510, 0.049684);
        if (A1 & !B1 & !B2) (A2 => Y) = (0.081163, 0.054876);
        if (A1 & !B1 & B2) (A2 => Y) = (0.097494, 0.045161);
        if (A1 & B1 & !B2) (A2 => Y) = (0.109511, 0.045858);
        ifnone (A2 => Y) = (0.109511, 0.054876);
        if (!A1 & !A2 & B2) (B1 => Y) = (0.042336, 0.028398);
        if (!A1 & A2 & B2) (B1 => Y) = (0.052319, 0.028493);
        if (A1 & !A2 & B2) (B1 => Y) = (0.070024, 0.028786);
        ifnone (B1 => Y) = (0.070024, 0.028786);
        if (!A1 & !A2 & B1) (B2 => Y) = (0.051058, 0.033722);
        if (!A1 & A2 & B1) (B2 => Y) = (0.067596, 0.033854);
        if (A1 & !A2 & B1) (B2 => Y) = (0.080017, 0.034126);
        ifnone (B2 => Y) = (0.080017, 0.034126);
    endspecify
endmodule
`endcelldefine
