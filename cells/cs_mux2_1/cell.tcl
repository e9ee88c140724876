# cs_mux2_1 -- chargesheet transmission-gate multiplexer (X = S ? A1 : A0),
# drive 1, non-inverting.
# Structure: the data pins A0 and A1 are diffusion, each on one
# transmission gate (an nfet and a pfet in parallel) into the common node m;
# S drives the gates and an inverter inside makes its complement sb (TG0
# conducts at S=0: nfet on sb, pfet on S; TG1 at S=1: nfet on S, pfet on
# sb). Two inverters buffer m: mb, then X, so that X has the cell's own
# drive whatever drives A0/A1, and the load on X never reaches the data pins.
# Sizing (why): the output inverter has cs_inv_1's devices (nfet 0.65,
# pfet 1.0): X drives as the library's drive-1 cells do. Everything behind
# it is at the kit's narrow widths (nfet 0.42, pfet 0.64, hd's own
# minimums for internal stages): the transmission gates only charge m (one
# small gate pair and the gates' diffusions), so wider ones would add
# diffusion to the data pins (their load to the driver) and to m faster
# than they add drive; the pfet at 0.64 (about 1.5x the nfet) keeps the
# gate's resistance near flat over the swing, and the first inverter at
# the same sizes loads m lightly and is about a fan-out of 2.5 from X's
# gates. The select inverter drives two gates and its own diffusion.

dict create \
    name cs_mux2_1 \
    pins {
        A0   {direction input}
        A1   {direction input}
        S    {direction input}
        X    {direction output function "(A0&!S) | (A1&S)"}
        VPWR {direction inout pg_type primary_power}
        VGND {direction inout pg_type primary_ground}
    } \
    kit_equivalent sky130_fd_sc_hd__mux2_1 \
    port_order {A0 A1 S X VPWR VGND} \
    devices {
        MNS  {model sky130_fd_pr__nfet_01v8 d sb g S  s VGND b VGND w 0.42 l 0.15}
        MPS  {model sky130_fd_pr__pfet_01v8 d sb g S  s VPWR b VPWR w 0.64 l 0.15}
        MN0  {model sky130_fd_pr__nfet_01v8 d m  g sb s A0   b VGND w 0.42 l 0.15}
        MP0  {model sky130_fd_pr__pfet_01v8 d m  g S  s A0   b VPWR w 0.64 l 0.15}
        MN1  {model sky130_fd_pr__nfet_01v8 d m  g S  s A1   b VGND w 0.42 l 0.15}
        MP1  {model sky130_fd_pr__pfet_01v8 d m  g sb s A1   b VPWR w 0.64 l 0.15}
        MNM  {model sky130_fd_pr__nfet_01v8 d mb g m  s VGND b VGND w 0.42 l 0.15}
        MPM  {model sky130_fd_pr__pfet_01v8 d mb g m  s VPWR b VPWR w 0.64 l 0.15}
        MNX  {model sky130_fd_pr__nfet_01v8 d X  g mb s VGND b VGND w 0.65 l 0.15}
        MPX  {model sky130_fd_pr__pfet_01v8 d X  g mb s VPWR b VPWR w 1.0  l 0.15}
    }
