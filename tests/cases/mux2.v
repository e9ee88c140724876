// mux2.v -- a design Yosys maps onto the four-cell set only through the
// genlib's derived gates (consume/yosys.test): a 2:1 mux with no complement
// of its select at hand, and a two-input NAND, neither of which is a cell
// of the set as it is (cs_nand3_1 with a pin tied high is the NAND2).
module mux2 (input s, input a, input b, output y, output z);
    assign y = s ? b : a;
    assign z = ~(a & b);
endmodule
