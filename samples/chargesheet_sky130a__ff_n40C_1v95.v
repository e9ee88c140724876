// chargesheet inputs sha256 ac3f1727fddf89f0ec1c953d6d81f62c9ced64c10729acf33439856a600cf653
// chargesheet cell models (write/verilog.tcl). Specify delays: cell_rise/cell_fall at
// each arc's smallest slew and load (table entry [0][0]); SDF replaces them.
`timescale 1ns/1fs

`celldefine
module cs_inv_1 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.020660, 0.012635);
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
        (A => Y) = (0.030181, 0.027610);
        (B => Y) = (0.037906, 0.034252);
        (C => Y) = (0.042814, 0.037095);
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
        if (A2 & !B1 & !B2) (A1 => Y) = (0.061429, 0.033811);
        if (A2 & !B1 & B2) (A1 => Y) = (0.070236, 0.027419);
        if (A2 & B1 & !B2) (A1 => Y) = (0.085261, 0.027929);
        ifnone (A1 => Y) = (0.085261, 0.033811);
        if (A1 & !B1 & !B2) (A2 => Y) = (0.070186, 0.036924);
        if (A1 & !B1 & B2) (A2 => Y) = (0.083567, 0.030364);
        if (A1 & B1 & !B2) (A2 => Y) = (0.093801, 0.030982);
        ifnone (A2 => Y) = (0.093801, 0.036924);
        if (!A1 & !A2 & B2) (B1 => Y) = (0.037298, 0.020996);
        if (!A1 & A2 & B2) (B1 => Y) = (0.044937, 0.021057);
        if (A1 & !A2 & B2) (B1 => Y) = (0.060337, 0.021309);
        ifnone (B1 => Y) = (0.060337, 0.021309);
        if (!A1 & !A2 & B1) (B2 => Y) = (0.045140, 0.024056);
        if (!A1 & A2 & B1) (B2 => Y) = (0.058389, 0.024158);
        if (A1 & !A2 & B1) (B2 => Y) = (0.068869, 0.024374);
        ifnone (B2 => Y) = (0.068869, 0.024374);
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
        if (!A1 & !S) (A0 => X) = (0.074327, 0.093793);
        if (A1 & !S) (A0 => X) = (0.074333, 0.093782);
        ifnone (A0 => X) = (0.074333, 0.093793);
        if (!A0 & S) (A1 => X) = (0.074678, 0.093941);
        if (A0 & S) (A1 => X) = (0.074684, 0.093940);
        ifnone (A1 => X) = (0.074684, 0.093941);
        if (!A0 & A1) (S => X) = (0.112905, 0.132931);
        if (A0 & !A1) (S => X) = (0.117509, 0.109525);
        ifnone (S => X) = (0.117509, 0.132931);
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
        (TE => Z) = (0.042901, 0.014426, 0.004095, 0.042901, 0.034044, 0.014426);
        (A => Z) = (0.062821, 0.025202);
    endspecify
endmodule
`endcelldefine
