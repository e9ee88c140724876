# Malformed on purpose (cells/cells.test): output Y has no function.
dict create name cs_bad_nofunc \
    pins {A {direction input} Y {direction output}
          VPWR {direction inout pg_type primary_power} VGND {direction inout pg_type primary_ground}} \
    port_order {A Y VPWR VGND} \
    devices {
        MN {model sky130_fd_pr__nfet_01v8 d Y g A s VGND b VGND w 0.65 l 0.15}
        MP {model sky130_fd_pr__pfet_01v8 d Y g A s VPWR b VPWR w 1.0 l 0.15}
    }
