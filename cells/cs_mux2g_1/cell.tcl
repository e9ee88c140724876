# cs_mux2g_1 -- chargesheet multiplexer (X = S ? A1 : A0), drive 1,
# non-inverting, every input pin on gates only ("g": that is how it differs
# from cs_mux2_1, whose data pins are transmission-gate diffusion; its
# delay-equivalent capacitance depended on the driver, docs/mux2.md).
# Structure: A0 and A1 each drive an inverter (a0b, a1b); a0b and a1b each
# pass a transmission gate (an nfet and a pfet in parallel) into the common
# node m; S drives one inverter (sb) and a second makes sbb (S buffered);
# the transmission gates take sb and sbb (TG0 conducts at S=0: nfet on sb,
# pfet on sbb; TG1 at S=1: nfet on sbb, pfet on sb); one inverter m -> X
# restores the sense: X = !m = S ? A1 : A0. The kit's
# sky130_fd_sc_hd__mux2_1 has the same pins-on-gates rule (its data pins on
# clocked-inverter stacks, the select on gates).
# Why S drives one inverter only: with S on the transmission gates too (the
# first drawing), S's delay-equivalent capacitance moved 5 to 7 % between
# the replay's weak and strong drivers (the gates' channels and the select
# inverter's Miller charge follow a slow edge), and its single value missed
# the weak driver's replay at ff (-5.58 %, run ff-20261219T002245-6080); each
# pin now presents one inverter's input, as A0 and A1 do (their replay
# within 3.1 % at tt).
# Sizing (why): the output inverter has cs_inv_1's devices (nfet 0.65,
# pfet 1.0), so X drives as the library's drive-1 cells do. Everything
# behind it is at hd's narrow internal widths (nfet 0.42, pfet 0.64): the
# data inverters only charge one transmission gate's diffusion, m and the
# output inverter's gate, and wider ones would add input capacitance (the
# data pins' load on their driver) faster than speed; the transmission
# gates' pfet at 0.64 (about 1.5x the nfet) keeps the gate's resistance
# near flat over the swing; each select inverter drives two or three gates
# and its own diffusion. The data inverters isolate A0/A1 from m: the
# select's transition no longer draws m's charge through the data pin's
# driver.

dict create \
    name cs_mux2g_1 \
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
        MNA0 {model sky130_fd_pr__nfet_01v8 d a0b g A0 s VGND b VGND w 0.42 l 0.15}
        MPA0 {model sky130_fd_pr__pfet_01v8 d a0b g A0 s VPWR b VPWR w 0.64 l 0.15}
        MNS  {model sky130_fd_pr__nfet_01v8 d sb  g S  s VGND b VGND w 0.42 l 0.15}
        MPS  {model sky130_fd_pr__pfet_01v8 d sb  g S  s VPWR b VPWR w 0.64 l 0.15}
        MNB  {model sky130_fd_pr__nfet_01v8 d sbb g sb s VGND b VGND w 0.42 l 0.15}
        MPB  {model sky130_fd_pr__pfet_01v8 d sbb g sb s VPWR b VPWR w 0.64 l 0.15}
        MN0  {model sky130_fd_pr__nfet_01v8 d m   g sb  s a0b  b VGND w 0.42 l 0.15}
        MP0  {model sky130_fd_pr__pfet_01v8 d m   g sbb s a0b  b VPWR w 0.64 l 0.15}
        MN1  {model sky130_fd_pr__nfet_01v8 d m   g sbb s a1b  b VGND w 0.42 l 0.15}
        MP1  {model sky130_fd_pr__pfet_01v8 d m   g sb  s a1b  b VPWR w 0.64 l 0.15}
        MNA1 {model sky130_fd_pr__nfet_01v8 d a1b g A1 s VGND b VGND w 0.42 l 0.15}
        MPA1 {model sky130_fd_pr__pfet_01v8 d a1b g A1 s VPWR b VPWR w 0.64 l 0.15}
        MNX  {model sky130_fd_pr__nfet_01v8 d X   g m  s VGND b VGND w 0.65 l 0.15}
        MPX  {model sky130_fd_pr__pfet_01v8 d X   g m  s VPWR b VPWR w 1.0  l 0.15}
    }
