* cs_inv_1 -- hand-written LVS reference (schematic view). Sizes in um.
.subckt cs_inv_1 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends cs_inv_1
