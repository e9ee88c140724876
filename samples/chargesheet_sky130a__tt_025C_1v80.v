// chargesheet inputs sha256 db44fb5bfabc7e10d421315f6a46e10b39a0425907e533596bcb84ba8b00ccc2
// chargesheet cell models (write/verilog.tcl). Specify delays: cell_rise/cell_fall at
// each arc's smallest slew and load (table entry [0][0]); SDF replaces them.
`timescale 1ns/1fs

`celldefine
module cs_inv_1 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.026706, 0.018266);
    endspecify
endmodule
`endcelldefine

`celldefine
module cs_inv_8 (A, Y);
    input A;
    output Y;
    assign Y = ~ A;
    specify
        (A => Y) = (0.026367, 0.018488);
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
        (A => Y) = (0.035571, 0.043907);
        (B => Y) = (0.043911, 0.055100);
        (C => Y) = (0.048675, 0.059747);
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
        (A1 => Y) = (0.100640, 0.050225);
        (A2 => Y) = (0.110553, 0.055416);
        (B1 => Y) = (0.071167, 0.029290);
        (B2 => Y) = (0.081069, 0.034633);
    endspecify
endmodule
`endcelldefine
