# Malformed on purpose (cells/cells.test): the function names Q, no pin.
dict create name cs_bad_func \
    pins {A {direction input} B {direction input} Y {direction output function "!(A&Q)"}
          VPWR {direction inout pg_type primary_power} VGND {direction inout pg_type primary_ground}} \
    port_order {A B Y VPWR VGND} \
    devices {
        MNA {model sky130_fd_pr__nfet_01v8 d Y g A s n1 b VGND w 0.65 l 0.15}
        MNB {model sky130_fd_pr__nfet_01v8 d n1 g B s VGND b VGND w 0.65 l 0.15}
        MPA {model sky130_fd_pr__pfet_01v8 d Y g A s VPWR b VPWR w 1.0 l 0.15}
        MPB {model sky130_fd_pr__pfet_01v8 d Y g B s VPWR b VPWR w 1.0 l 0.15}
    }
