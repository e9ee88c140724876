# cs_inv_1 -- chargesheet inverter, drive 1. The description every stage
# reads: pins with their Liberty direction and function, and the devices
# (sky130_fd_pr models; W and L in um, as the combined models' scale=1u wants).
# Bodies tie to the rails: the cell carries its own taps. kit_equivalent:
# the kit's cell of the same function and drive, whose max_capacitance the
# summary page shows beside ours as a sanity ratio (never a value we use).

dict create \
    name cs_inv_1 \
    pins {
        A    {direction input}
        Y    {direction output function "!A"}
        VPWR {direction inout pg_type primary_power}
        VGND {direction inout pg_type primary_ground}
    } \
    kit_equivalent sky130_fd_sc_hd__inv_1 \
    port_order {A Y VPWR VGND} \
    devices {
        MN {model sky130_fd_pr__nfet_01v8 d Y g A s VGND b VGND w 0.65 l 0.15}
        MP {model sky130_fd_pr__pfet_01v8 d Y g A s VPWR b VPWR w 1.0 l 0.15}
    }
