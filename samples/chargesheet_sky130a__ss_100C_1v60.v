// chargesheet inputs sha256 3c5f2e0c1cd46dbf0c10cbc311394056573c57e057cd030c0f5e318cb8bd2ccf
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
        (A => Y) = (0.022547, 0.018798);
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
        if (A2 & !B1 & !B2) (A1 => Y) = (0.094311, 0.083655);
        if (A2 & !B1 & B2) (A1 => Y) = (0.109079, 0.068165);
        if (A2 & B1 & !B2) (A1 => Y) = (0.130554, 0.068920);
        ifnone (A1 => Y) = (0.130554, 0.083655);
        if (A1 & !B1 & !B2) (A2 => Y) = (0.106756, 0.091694);
        if (A1 & !B1 & B2) (A2 => Y) = (0.128136, 0.076164);
        if (A1 & B1 & !B2) (A2 => Y) = (0.144287, 0.077016);
        ifnone (A2 => Y) = (0.144287, 0.091694);
        if (!A1 & !A2 & B2) (B1 => Y) = (0.055894, 0.045730);
        if (!A1 & A2 & B2) (B1 => Y) = (0.069823, 0.045833);
        if (A1 & !A2 & B2) (B1 => Y) = (0.091752, 0.046278);
        ifnone (B1 => Y) = (0.091752, 0.046278);
        if (!A1 & !A2 & B1) (B2 => Y) = (0.066871, 0.054372);
        if (!A1 & A2 & B1) (B2 => Y) = (0.088762, 0.054514);
        if (A1 & !A2 & B1) (B2 => Y) = (0.105336, 0.054934);
        ifnone (B2 => Y) = (0.105336, 0.054934);
    endspecify
endmodule
`endcelldefine
