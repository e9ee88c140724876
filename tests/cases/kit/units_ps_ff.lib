/* Liberty written for kit.test: other units and thresholds than the
   kit's, a multi-line comment, and a cell whose delay tables carry the real
   slew axis while the template carries placeholders. */
library ("units_ps_ff") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    leakage_power_unit : "1uW";
    capacitive_load_unit(1, "ff");
    input_threshold_pct_rise : 40.0;
    input_threshold_pct_fall : 60.0;
    output_threshold_pct_rise : 45.0;
    output_threshold_pct_fall : 55.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_derate_from_library : 0.5;
    nom_process : 1.0;
    nom_temperature : 85.0;
    nom_voltage : 1500.0;
    default_operating_conditions : "typ";
    operating_conditions ("typ") {
        voltage : 1500.0;
        process : 1.0;
        temperature : 85.0;
        tree_type : "balanced_tree";
    }
    voltage_map("VDD", 1500.0);
    voltage_map("VSS", 0.0);
    lu_table_template ("del_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    cell ("tiny_inv") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 2.0; }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_2") {
                    index_1("10, 100, 1000");
                    index_2("1, 10");
                    values("1, 2", \
                        "3, 4", \
                        "5, 6");
                }
                cell_fall ("del_3_2") {
                    index_1("10, 100, 1000");
                    index_2("1, 10");
                    values("1, 2", "3, 4", "5, 6");
                }
            }
        }
    }
    cell ("skewed_inv") {
        pin ("Y") {
            timing () {
                cell_rise ("del_3_2") { index_1("10, 100, 1000"); index_2("1, 10"); values("1, 2", "3, 4", "5, 6"); }
                rise_transition ("del_3_2") { index_1("10, 100, 2000"); index_2("1, 10"); values("1, 2", "3, 4", "5, 6"); }
            }
        }
    }
}
