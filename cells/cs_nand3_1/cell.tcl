# cs_nand3_1 -- chargesheet 3-input NAND, drive 1.
# Sizing (hd practice for drive 1): every input drives one nfet 0.65/0.15
# and one pfet 1.0/0.15, the inverter's pair, so each pin presents the
# inverter's input load. The pull-up (one pfet) matches cs_inv_1; the
# pull-down is three nfets in series, so the falling output is slower than
# the inverter's (about 3x the channel resistance): the NLDM says by how much.
# A is nearest the output (smallest Miller-free delay), C nearest VGND.
# Internal nodes of the nfet stack: n1 (A-B), n2 (B-C).

dict create \
    name cs_nand3_1 \
    pins {
        A    {direction input}
        B    {direction input}
        C    {direction input}
        Y    {direction output function "!(A&B&C)"}
        VPWR {direction inout pg_type primary_power}
        VGND {direction inout pg_type primary_ground}
    } \
    kit_equivalent sky130_fd_sc_hd__nand3_1 \
    port_order {A B C Y VPWR VGND} \
    devices {
        MNA {model sky130_fd_pr__nfet_01v8 d Y  g A s n1   b VGND w 0.65 l 0.15}
        MNB {model sky130_fd_pr__nfet_01v8 d n1 g B s n2   b VGND w 0.65 l 0.15}
        MNC {model sky130_fd_pr__nfet_01v8 d n2 g C s VGND b VGND w 0.65 l 0.15}
        MPA {model sky130_fd_pr__pfet_01v8 d Y  g A s VPWR b VPWR w 1.0 l 0.15}
        MPB {model sky130_fd_pr__pfet_01v8 d Y  g B s VPWR b VPWR w 1.0 l 0.15}
        MPC {model sky130_fd_pr__pfet_01v8 d Y  g C s VPWR b VPWR w 1.0 l 0.15}
    }
