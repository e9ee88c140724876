# Writer unit-test input, written for the tests (NOT a characterisation result):
# the shape of the dict the characterisation writes, in SI units.
dict create \
    name cs_inv_1 \
    area 4.3792 \
    pins {
        A    {direction input capacitance 2.10e-15 rise_capacitance 2.15e-15 fall_capacitance 2.05e-15}
        Y    {direction output function "!A" max_capacitance 60e-15}
        VPWR {direction inout pg_type primary_power}
        VGND {direction inout pg_type primary_ground}
    } \
    port_order {A Y VPWR VGND} \
    arcs {
        {from A to Y timing_sense negative_unate timing_type combinational
         slews {10e-12 100e-12 1500e-12} loads {1e-15 10e-15 60e-15}
         cell_rise       {{20e-12 80e-12 400e-12} {40e-12 100e-12 420e-12} {300e-12 380e-12 700e-12}}
         cell_fall       {{15e-12 60e-12 300e-12} {30e-12 80e-12 320e-12} {250e-12 330e-12 600e-12}}
         rise_transition {{25e-12 150e-12 800e-12} {40e-12 160e-12 810e-12} {200e-12 300e-12 900e-12}}
         fall_transition {{20e-12 110e-12 600e-12} {35e-12 120e-12 610e-12} {180e-12 250e-12 700e-12}}}
    }
