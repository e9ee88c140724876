# cs_einvp_1 -- chargesheet tri-state inverter, drive 1: Z = !A while TE = 1,
# high impedance while TE = 0.
# Structure: two series stacks, A's devices at the output and the enable's
# at the rails (as the hd library's einvp_1): pfet A (Z-np) over pfet teb
# (np-VPWR), nfet A (Z-nn) over nfet TE (nn-VGND); an inverter inside makes
# teb from TE.
# Sizing (why): every stack device has cs_inv_1's width (nfet 0.65, pfet
# 1.0), so A presents the inverter's input load and the output drives as a
# two-high stack does (about half cs_inv_1's current, the price of the
# enable). A's devices next to Z keep the A-to-Z delay from waiting on an
# internal node, and put the enable's devices where they switch the stack's
# far end: disabling cuts the rail, not the output. The enable's inverter
# drives one pfet gate, so it takes the narrow internal sizes (nfet 0.42,
# pfet 0.64) that cs_mux2_1's inner stages use.

dict create \
    name cs_einvp_1 \
    pins {
        A    {direction input}
        TE   {direction input}
        Z    {direction output function "!A" three_state "!TE"}
        VPWR {direction inout pg_type primary_power}
        VGND {direction inout pg_type primary_ground}
    } \
    kit_equivalent sky130_fd_sc_hd__einvp_1 \
    port_order {A TE Z VPWR VGND} \
    devices {
        MPA  {model sky130_fd_pr__pfet_01v8 d Z   g A   s np   b VPWR w 1.0  l 0.15}
        MPE  {model sky130_fd_pr__pfet_01v8 d np  g teb s VPWR b VPWR w 1.0  l 0.15}
        MNA  {model sky130_fd_pr__nfet_01v8 d Z   g A   s nn   b VGND w 0.65 l 0.15}
        MNE  {model sky130_fd_pr__nfet_01v8 d nn  g TE  s VGND b VGND w 0.65 l 0.15}
        MNI  {model sky130_fd_pr__nfet_01v8 d teb g TE  s VGND b VGND w 0.42 l 0.15}
        MPI  {model sky130_fd_pr__pfet_01v8 d teb g TE  s VPWR b VPWR w 0.64 l 0.15}
    }
