# Writer unit-test input, WRITTEN FOR THE TESTS (NOT a measured waveform, not from
# any simulation): two measure-side driver waveform dicts (the kit's
# `waveform`, see write/liberty_waveform.tcl) on the slews of
# char_writer_sample.tcl, SI seconds.
#   ramp    Liberty's linear ramp, one name for both edges: levels {0 1},
#           tau {0 derate/(0.8-0.2)}.
#   shaped  distinct rise and fall shapes, each with tau(0.8) - tau(0.2) = 1
#           (the kit's slew_derate at 20/80 thresholds).
dict create \
    ramp {
        name ramp kind ramp recipe {}
        slews {10e-12 100e-12 1500e-12}
        names {rise ramp fall ramp}
        rise {levels {0 1} tau {0 1.6666666667}}
        fall {levels {0 1} tau {0 1.6666666667}}
    } \
    shaped {
        name cs_inv3k kind shaped recipe {written for the tests}
        slews {10e-12 100e-12 1500e-12}
        names {rise cs_inv3k_rise fall cs_inv3k_fall}
        rise {levels {0 0.1 0.2 0.5 0.8 0.9 1} tau {0 0.55 0.8 1.2 1.8 2.2 3.4}}
        fall {levels {0 0.1 0.2 0.5 0.8 0.9 1} tau {0 0.5 0.75 1.15 1.75 2.15 3.1}}
    }
