# cs_inv_8 -- chargesheet inverter, drive 8: eight times cs_inv_1's devices
# (nfet 8 x 0.65 = 5.2 um, pfet 8 x 1.0 = 8.0 um, L 0.15) drawn as nf 8
# fingers each, so the cell stays one hd row high; w is the device's total
# width, nf its number of fingers (each w/nf wide).

dict create \
    name cs_inv_8 \
    pins {
        A    {direction input}
        Y    {direction output function "!A"}
        VPWR {direction inout pg_type primary_power}
        VGND {direction inout pg_type primary_ground}
    } \
    kit_equivalent sky130_fd_sc_hd__inv_8 \
    port_order {A Y VPWR VGND} \
    devices {
        MN {model sky130_fd_pr__nfet_01v8 d Y g A s VGND b VGND w 5.2 l 0.15 nf 8}
        MP {model sky130_fd_pr__pfet_01v8 d Y g A s VPWR b VPWR w 8.0 l 0.15 nf 8}
    }
