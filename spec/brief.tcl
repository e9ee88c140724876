# The brief's limits and settings, written once. Values in SI units
# (seconds, farads, ratios). tests/spec.test compares every limit, derate,
# SDC value and corner-RC pair in use with this file.
#
# A gate passes when |got - want| <= max(rel * |want|, abs).
# widen_max: a wider bound needs a measured reason, is one figure for a class
# of arcs, and is at most this many times the brief's.

dict create \
    limits {
        delay      {rel 0.05 abs 2e-12}
        cap        {rel 0.05 abs 0.05e-15}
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
    default_sample {cells {cs_inv_1} corners {tt}}
