/* A kit Liberty written for flow/summary.test (maxcap_line): no inv_1
   (the kit's equivalent of cs_inv_1), an inv_2 with one max_capacitance, in the kit's units (pF). */
library ("kit_without_inv_1") {
    capacitive_load_unit (1.0, "pf");
    cell ("sky130_fd_sc_hd__inv_2") {
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.2;
        }
    }
}
