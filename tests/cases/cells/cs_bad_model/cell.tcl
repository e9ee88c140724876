# Malformed on purpose (cells/cells.test): MN names a 5 V device, not drawable here.
dict create name cs_bad_model \
    pins {A {direction input} Y {direction output function "!A"}
          VPWR {direction inout pg_type primary_power} VGND {direction inout pg_type primary_ground}} \
    port_order {A Y VPWR VGND} \
    devices {
        MN {model sky130_fd_pr__nfet_g5v0d10v5 d Y g A s VGND b VGND w 0.65 l 0.5}
        MP {model sky130_fd_pr__pfet_01v8 d Y g A s VPWR b VPWR w 1.0 l 0.15}
    }
