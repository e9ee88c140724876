// chargesheet inputs sha256 b84388f9c30f30a60d682a67248400e9b3aefe0b8d0bc3b220abfc1d14ed2bc1
// chargesheet cell models (write/verilog.tcl). Specify delays: cell_rise/cell_fall at
// each arc's smallest slew and load (table entry [0][0]); SDF replaces them.
`timescale 1ns/1fs

`celldefine
module cs_inv_1 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.023739, 0.017199);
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
        (A => Y) = (0.034118, 0.041463);
        (B => Y) = (0.042464, 0.052409);
        (C => Y) = (0.047106, 0.056827);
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
        if (A2 & !B1 & !B2) (A1 => Y) = (0.073332, 0.051511);
        if (A2 & !B1 & B2) (A1 => Y) = (0.084279, 0.041906);
        if (A2 & B1 & !B2) (A1 => Y) = (0.101485, 0.042488);
        ifnone (A1 => Y) = (0.101485, 0.051511);
        if (A1 & !B1 & !B2) (A2 => Y) = (0.083120, 0.056287);
        if (A1 & !B1 & B2) (A2 => Y) = (0.099462, 0.046606);
        if (A1 & B1 & !B2) (A2 => Y) = (0.111472, 0.047296);
        ifnone (A2 => Y) = (0.111472, 0.056287);
        if (!A1 & !A2 & B2) (B1 => Y) = (0.044232, 0.030291);
        if (!A1 & A2 & B2) (B1 => Y) = (0.054186, 0.030369);
        if (A1 & !A2 & B2) (B1 => Y) = (0.071832, 0.030667);
        ifnone (B1 => Y) = (0.071832, 0.030667);
        if (!A1 & !A2 & B1) (B2 => Y) = (0.052922, 0.035131);
        if (!A1 & A2 & B1) (B2 => Y) = (0.069422, 0.035246);
        if (A1 & !A2 & B1) (B2 => Y) = (0.081808, 0.035516);
        ifnone (B2 => Y) = (0.081808, 0.035516);
    endspecify
endmodule
`endcelldefine

`celldefine
module cs_mux2g_1 (A0, A1, S, X);
    input A0;
    input A1;
    input S;
    output X;
    assign X = ( A0 & ~ S ) | ( A1 & S );
    specify
        if (!A1 & !S) (A0 => X) = (0.104093, 0.136728);
        if (A1 & !S) (A0 => X) = (0.104122, 0.136694);
        ifnone (A0 => X) = (0.104122, 0.136728);
        if (!A0 & S) (A1 => X) = (0.104800, 0.137395);
        if (A0 & S) (A1 => X) = (0.104821, 0.137384);
        ifnone (A1 => X) = (0.104821, 0.137395);
        if (!A0 & A1) (S => X) = (0.154805, 0.187061);
        if (A0 & !A1) (S => X) = (0.158315, 0.156624);
        ifnone (S => X) = (0.158315, 0.187061);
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
        (TE => Z) = (0.056330, 0.020187, 0.005113, 0.056330, 0.040898, 0.020187);
        (A => Z) = (0.074913, 0.037910);
    endspecify
endmodule
`endcelldefine
