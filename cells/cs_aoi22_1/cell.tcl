# cs_aoi22_1 -- chargesheet AND-OR-invert 2-2 (Y = !(A1 A2 + B1 B2)), drive 1.
# Sizing (hd practice for drive 1): every input drives one nfet 0.65/0.15
# and one pfet 1.0/0.15, the inverter's pair, so each pin presents the
# inverter's input load. Pull-down: two series pairs in parallel
# (A1-A2, B1-B2; internal nodes na, nb); pull-up: (A1 || A2) in series with
# (B1 || B2) through node np. Either network has two devices in series on
# every path: about half the inverter's drive, the price of unit inputs.
# A1 and B1 are nearest the output.

dict create \
    name cs_aoi22_1 \
    pins {
        A1   {direction input}
        A2   {direction input}
        B1   {direction input}
        B2   {direction input}
        Y    {direction output function "!(A1&A2 | B1&B2)"}
        VPWR {direction inout pg_type primary_power}
        VGND {direction inout pg_type primary_ground}
    } \
    kit_equivalent sky130_fd_sc_hd__a22oi_1 \
    port_order {A1 A2 B1 B2 Y VPWR VGND} \
    devices {
        MNA1 {model sky130_fd_pr__nfet_01v8 d Y  g A1 s na   b VGND w 0.65 l 0.15}
        MNA2 {model sky130_fd_pr__nfet_01v8 d na g A2 s VGND b VGND w 0.65 l 0.15}
        MNB1 {model sky130_fd_pr__nfet_01v8 d Y  g B1 s nb   b VGND w 0.65 l 0.15}
        MNB2 {model sky130_fd_pr__nfet_01v8 d nb g B2 s VGND b VGND w 0.65 l 0.15}
        MPA1 {model sky130_fd_pr__pfet_01v8 d np g A1 s VPWR b VPWR w 1.0 l 0.15}
        MPA2 {model sky130_fd_pr__pfet_01v8 d np g A2 s VPWR b VPWR w 1.0 l 0.15}
        MPB1 {model sky130_fd_pr__pfet_01v8 d Y  g B1 s np   b VPWR w 1.0 l 0.15}
        MPB2 {model sky130_fd_pr__pfet_01v8 d Y  g B2 s np   b VPWR w 1.0 l 0.15}
    }
