// chargesheet inputs sha256 2e8fbf32cb63eacc258b32d13e6e9a088d130de490d6e89c0ad8d581dd6f56de
// chargesheet cell models (write/verilog.tcl). Specify delays: cell_rise/cell_fall at
// each arc's smallest slew and load (table entry [0][0]); SDF replaces them.
`timescale 1ns/1fs

`celldefine
module cs_inv_1 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.029924, 0.024429);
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
        (A => Y) = (0.042869, 0.069114);
        (B => Y) = (0.053009, 0.088561);
        (C => Y) = (0.057946, 0.095730);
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
        if (A2 & !B1 & !B2) (A1 => Y) = (0.096260, 0.085691);
        if (A2 & !B1 & B2) (A1 => Y) = (0.111051, 0.070225);
        if (A2 & B1 & !B2) (A1 => Y) = (0.132491, 0.070978);
        ifnone (A1 => Y) = (0.132491, 0.085691);
        if (A1 & !B1 & !B2) (A2 => Y) = (0.108712, 0.093677);
        if (A1 & !B1 & B2) (A2 => Y) = (0.130115, 0.078171);
        if (A1 & B1 & !B2) (A2 => Y) = (0.146259, 0.079012);
        ifnone (A2 => Y) = (0.146259, 0.093677);
        if (!A1 & !A2 & B2) (B1 => Y) = (0.057711, 0.047781);
        if (!A1 & A2 & B2) (B1 => Y) = (0.071612, 0.047868);
        if (A1 & !A2 & B2) (B1 => Y) = (0.093478, 0.048313);
        ifnone (B1 => Y) = (0.093478, 0.048313);
        if (!A1 & !A2 & B1) (B2 => Y) = (0.068687, 0.056321);
        if (!A1 & A2 & B1) (B2 => Y) = (0.090536, 0.056448);
        if (A1 & !A2 & B1) (B2 => Y) = (0.107098, 0.056865);
        ifnone (B2 => Y) = (0.107098, 0.056865);
    endspecify
endmodule
`endcelldefine

`celldefine
module cs_einvp_1 (A, TE, Z);
    input A;
    input TE;
    output Z;
    wire Z_d, Z_on;
    assign Z_d = ~ A;
    assign Z_on = ~(~ TE);
    bufif1 (Z, Z_d, Z_on);
    specify
        (TE => Z) = (0.082806, 0.030300, 0.006273, 0.082806, 0.053157, 0.030300);
        (A => Z) = (0.098640, 0.062314);
    endspecify
endmodule
`endcelldefine
