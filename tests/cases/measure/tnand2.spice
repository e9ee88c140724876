* tnand2 -- a two-input NAND written for the tests, transistors only (no layout): the
* small two-input cell of the receiver tests. A drives the nfet next to the
* output; B=0 holds Y high while A switches. Sizes in um (scale=1u models).
.subckt tnand2 A B Y VPWR VGND
XPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNA Y A n1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB n1 B VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends tnand2
