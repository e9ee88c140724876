/* A kit Liberty written for flow/summary.test (maxcap_line): the kit's
   inv_1 with one max_capacitance, in the kit's units (pF). */
library ("kit_inv_1") {
    capacitive_load_unit (1.0, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.2;
        }
    }
}
