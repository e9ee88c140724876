// chargesheet inputs sha256 079bae9938df9c54931931e37d9ac512a58ce480fe6812852dff3fb19d63b333
// chargesheet cell models (write/verilog.tcl). Specify delays: cell_rise/cell_fall at
// each arc's smallest slew and load (table entry [0][0]); SDF replaces them.
`timescale 1ns/1fs

`celldefine
module cs_inv_1 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.018883, 0.011536);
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
        if (A2 & !B1 & !B2) (A1 => Y) = (0.059472, 0.032249);
        if (A2 & !B1 & B2) (A1 => Y) = (0.068269, 0.025675);
        if (A2 & B1 & !B2) (A1 => Y) = (0.083308, 0.026203);
        ifnone (A1 => Y) = (0.083308, 0.032249);
        if (A1 & !B1 & !B2) (A2 => Y) = (0.068248, 0.035856);
        if (A1 & !B1 & B2) (A2 => Y) = (0.081637, 0.029221);
        if (A1 & B1 & !B2) (A2 => Y) = (0.091876, 0.029844);
        ifnone (A2 => Y) = (0.091876, 0.035856);
        if (!A1 & !A2 & B2) (B1 => Y) = (0.035356, 0.019453);
        if (!A1 & A2 & B2) (B1 => Y) = (0.043026, 0.019529);
        if (A1 & !A2 & B2) (B1 => Y) = (0.058480, 0.019766);
        ifnone (B1 => Y) = (0.058480, 0.019766);
        if (!A1 & !A2 & B1) (B2 => Y) = (0.043250, 0.023002);
        if (!A1 & A2 & B1) (B2 => Y) = (0.056528, 0.023116);
        if (A1 & !A2 & B1) (B2 => Y) = (0.067072, 0.023327);
        ifnone (B2 => Y) = (0.067072, 0.023327);
    endspecify
endmodule
`endcelldefine
