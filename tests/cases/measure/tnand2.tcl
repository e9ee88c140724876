# tnand2 -- description of the test NAND (tnand2.spice), in the
# form of cells/<name>/cell.tcl. Test input only: it has no layout.
dict create \
    name tnand2 \
    pins {
        A    {direction input}
        B    {direction input}
        Y    {direction output function "!(A&B)"}
        VPWR {direction inout pg_type primary_power}
        VGND {direction inout pg_type primary_ground}
    } \
    port_order {A B Y VPWR VGND} \
    devices {
        XPA {model sky130_fd_pr__pfet_01v8 d Y g A s VPWR b VPWR w 1.0 l 0.15}
        XPB {model sky130_fd_pr__pfet_01v8 d Y g B s VPWR b VPWR w 1.0 l 0.15}
        XNA {model sky130_fd_pr__nfet_01v8 d Y g A s n1 b VGND w 0.65 l 0.15}
        XNB {model sky130_fd_pr__nfet_01v8 d n1 g B s VGND b VGND w 0.65 l 0.15}
    }
