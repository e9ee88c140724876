# cs_einvp_1 -- chargesheet tri-state inverter, drive 1: Z = !A while TE = 1,
# high impedance while TE = 0.
# Structure: two series stacks with the enable's devices at the output and
# A's at the rails: pfet teb (Z-np) over pfet A (np-VPWR), nfet TE (Z-nn)
# over nfet A (nn-VGND); an inverter inside makes teb from TE.
# Why the enable at the output (the hd library's einvp_1 puts A there): a
# disabled driver is a load on its bus, and with A's devices at the output
# that load includes the floating stack node A connects it to: measured on
# the schematic at tt, 0.55 to 1.82 fF by A's level and the edge, 3.3x,
# which no pin capacitance can stand for (the bus's whole paths missed by
# 15 %). With the enable's devices there, a disabled output sees their off
# drains only: 0.47 to 0.49 fF whatever A is. The price: A->Z is slower, A's
# edge first moving the stack node (74 -> 96 ps rising, 43 -> 52 ps falling
# at 4 fF, schematic).
# Sizing (why): every stack device has cs_inv_1's width (nfet 0.65, pfet
# 1.0), so A presents the inverter's input load and the output drives as a
# two-high stack does (about half cs_inv_1's current, the price of the
# enable). The enable's inverter drives one pfet gate, so it takes the
# narrow internal sizes (nfet 0.42, pfet 0.64) that cs_mux2_1's inner
# stages use.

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
        MPA  {model sky130_fd_pr__pfet_01v8 d np  g A   s VPWR b VPWR w 1.0  l 0.15}
        MPE  {model sky130_fd_pr__pfet_01v8 d Z   g teb s np   b VPWR w 1.0  l 0.15}
        MNA  {model sky130_fd_pr__nfet_01v8 d nn  g A   s VGND b VGND w 0.65 l 0.15}
        MNE  {model sky130_fd_pr__nfet_01v8 d Z   g TE  s nn   b VGND w 0.65 l 0.15}
        MNI  {model sky130_fd_pr__nfet_01v8 d teb g TE  s VGND b VGND w 0.42 l 0.15}
        MPI  {model sky130_fd_pr__pfet_01v8 d teb g TE  s VPWR b VPWR w 0.64 l 0.15}
    }
