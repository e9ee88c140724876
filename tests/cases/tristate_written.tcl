# Check unit-test input, written for the tests (NOT a characterisation
# result): cs_einvp_1 as a read-back Liberty cell holds it (write::read_liberty's
# shape, SI units), on 3x3 axes (2x2 midpoints), with its combinational
# group, its three_state_enable group (TE rise enables) and its
# three_state_disable group (TE fall disables; scalar transitions, receiver
# tables of the falling edge); and the char_config the checks read (the
# committed sample's windows and disable threshold). Result: dict {cell
# CELL config CONFIG}.
apply {{} {
    set slews {10e-12 100e-12 1000e-12}
    set loads {2e-15 10e-15 50e-15}
    set t {{20e-12 40e-12 90e-12} {30e-12 50e-12 100e-12} {120e-12 140e-12 200e-12}}
    set c {{3.0e-15 3.1e-15 3.2e-15} {3.3e-15 3.4e-15 3.5e-15} {3.6e-15 3.7e-15 3.8e-15}}
    set axes [dict create from TE to Z slews $slews loads $loads]
    set cell [dict create name cs_einvp_1 \
        pins {
            A    {direction input capacitance 2.3e-15}
            TE   {direction input capacitance 3.4e-15}
            Z    {direction output function "!A" three_state "!TE" max_capacitance 75e-15
                  capacitance 1.6e-15 rise_capacitance 1.5e-15 fall_capacitance 1.6e-15}
            VPWR {direction inout pg_type primary_power}
            VGND {direction inout pg_type primary_ground}
        } \
        port_order {A TE Z VPWR VGND} \
        arcs [list \
            [dict create from A to Z timing_sense negative_unate timing_type combinational \
                slews $slews loads $loads cell_rise $t cell_fall $t rise_transition $t fall_transition $t] \
            [dict merge $axes [dict create timing_sense positive_unate timing_type three_state_enable \
                cell_rise $t cell_fall $t rise_transition $t fall_transition $t \
                receiver_capacitance1_rise $c receiver_capacitance2_rise $c]] \
            [dict merge $axes [dict create timing_sense negative_unate timing_type three_state_disable \
                cell_rise $t cell_fall $t rise_transition 0.0 fall_transition 0.0 \
                receiver_capacitance1_fall $c receiver_capacitance2_fall $c]]]]
    set config [dict create \
        receiver_capacitance1_voltage_lower_threshold_pct_rise 0 \
        receiver_capacitance1_voltage_upper_threshold_pct_rise 50 \
        receiver_capacitance2_voltage_lower_threshold_pct_rise 50 \
        receiver_capacitance2_voltage_upper_threshold_pct_rise 80 \
        receiver_capacitance1_voltage_lower_threshold_pct_fall 50 \
        receiver_capacitance1_voltage_upper_threshold_pct_fall 100 \
        receiver_capacitance2_voltage_lower_threshold_pct_fall 20 \
        receiver_capacitance2_voltage_upper_threshold_pct_fall 50 \
        three_state_disable_current_threshold_rel 10.0]
    dict create cell $cell config $config
}}
