# The brief's limits and settings, written once. Values in SI units
# (seconds, farads, ratios). tests/spec.test compares every limit, derate,
# SDC value and corner-RC pair in use with this file.
#
# A gate passes when |got - want| <= max(rel * |want|, abs). The `slew` class
# is our bar beyond the brief (a delay calculator hands the driven node's slew
# to the next stage), set at the brief's delay figure. The `cap_stack_ac`
# class is the brief's cap figure for the AC confirmation of a held value
# on an input of a series stack, a class of its own so that it can be
# widened alone (check/widen.tcl says why).
# widen_max: a wider bound needs a measured reason, is one figure for a class
# of arcs, and is at most this many times the brief's.
#
# ci_sample: the fixed sample CI characterises from cold with every check: at
# least one cell of each arc kind and each corner the library holds.
#
# receiver: the documented conditions of the pin-capacitance range and of the
# receiver replay. drivers: gate drivers ahead of the pin (inverters with the
# drive-1 and drive-8 device sizes, W/L in um; `cell`: the cell under test's
# own output), the kit slew-axis point at the driver's input, and the series
# resistor (ohm) between driver and pin. load_indices: the receiving cell's
# output loads, as indices into its arc's load axis. rc_limited: ideal ramps
# (slew between the kit's thresholds) through R into the pin, reported only.

dict create \
    limits {
        delay      {rel 0.05 abs 2e-12}
        slew       {rel 0.05 abs 2e-12}
        cap        {rel 0.05 abs 0.05e-15}
        cap_stack_ac {rel 0.05 abs 0.05e-15}
        path       {rel 0.10 abs 0}
        median_extracted {rel 0.10 abs 0}
        median_plain     {rel 0.25 abs 0}
    } \
    widen_max 2 \
    corners {
        tt {liberty tt_025C_1v80 fet tt rc nominal}
    } \
    kit_header {
        slew_derate_from_library 1.0
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80
    } \
    pool {workers 2 threads_per_run 1} \
    sdc {input_transition 50e-12 output_load 4e-15 clock_period 10e-9} \
    default_sample {cells {cs_inv_1 cs_inv_8 cs_nand3_1 cs_aoi22_1} corners {tt}} \
    ci_sample {cells {cs_inv_1 cs_aoi22_1} corners {tt}} \
    receiver {
        drivers {
            inv1_fast {kind inverter wn 0.65 wp 1.0 l 0.15 slew_index 1 r 0}
            inv1_1k   {kind inverter wn 0.65 wp 1.0 l 0.15 slew_index 4 r 1000}
            inv1_10k  {kind inverter wn 0.65 wp 1.0 l 0.15 slew_index 2 r 10000}
            inv8_fast {kind inverter wn 5.2  wp 8.0 l 0.15 slew_index 0 r 0}
            inv8_1k   {kind inverter wn 5.2  wp 8.0 l 0.15 slew_index 6 r 1000}
            inv8_10k  {kind inverter wn 5.2  wp 8.0 l 0.15 slew_index 3 r 10000}
            self      {kind cell slew_index 3 r 0}
        }
        load_indices {0 3 end}
        rc_limited {slews {100e-12 1e-9} r {1000 10000} load_index 3}
    }
