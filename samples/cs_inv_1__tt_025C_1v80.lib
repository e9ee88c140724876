/* chargesheet_sky130a: written by chargesheet (write/liberty.tcl).
   Header copied from /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, corner tt.
   Cells: cs_inv_1. */
library ("chargesheet_sky130a") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("LOWLVPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPWRIN", 1.8000000000);
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    default_max_transition : 1.5000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    lu_table_template ("cs_del_7x7_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.00120861, 0.00271324, 0.00609101, 0.0136739, 0.0306968, 0.0689119, 0.154702");
    }
    cell ("cs_inv_1") {
        area : 5.0048;
        pin ("A") {
            direction : input;
            capacitance : 0.0022554;
            rise_capacitance : 0.0022554;
            fall_capacitance : 0.00219478;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.154702;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00120861, 0.00271324, 0.00609101, 0.0136739, 0.0306968, 0.0689119, 0.154702");
                    values ("0.0267057, 0.0366756, 0.0581535, 0.105374, 0.210656, 0.446589, 0.976033", \
                            "0.0311016, 0.0410023, 0.0625995, 0.110037, 0.215492, 0.451524, 0.981019", \
                            "0.0425522, 0.0523026, 0.0736405, 0.121121, 0.226767, 0.462963, 0.992553", \
                            "0.0600645, 0.0751622, 0.100743, 0.147728, 0.253217, 0.489509, 1.01921", \
                            "0.0839248, 0.106897, 0.146435, 0.209422, 0.315753, 0.551424, 1.08097", \
                            "0.118273, 0.150792, 0.209417, 0.306412, 0.455715, 0.696834, 1.22469", \
                            "0.172929, 0.217217, 0.298607, 0.439898, 0.668645, 1.01512, 1.56123");
                }
                rise_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00120861, 0.00271324, 0.00609101, 0.0136739, 0.0306968, 0.0689119, 0.154702");
                    values ("0.0255443, 0.0394596, 0.0707335, 0.140991, 0.298739, 0.652884, 1.44793", \
                            "0.0254552, 0.0394296, 0.0707331, 0.140991, 0.298739, 0.652884, 1.44793", \
                            "0.0304098, 0.041682, 0.0707219, 0.14099, 0.298739, 0.652884, 1.44793", \
                            "0.0473726, 0.0586296, 0.080992, 0.142695, 0.298738, 0.652884, 1.44793", \
                            "0.0742831, 0.091519, 0.120565, 0.171308, 0.305388, 0.652884, 1.44793", \
                            "0.117617, 0.143718, 0.189217, 0.26079, 0.376841, 0.672222, 1.44793", \
                            "0.19732, 0.232147, 0.297851, 0.40952, 0.579508, 0.84394, 1.49897");
                }
                cell_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00120861, 0.00271324, 0.00609101, 0.0136739, 0.0306968, 0.0689119, 0.154702");
                    values ("0.0182661, 0.0239843, 0.0363359, 0.0635752, 0.1244, 0.260764, 0.566805", \
                            "0.0228469, 0.0286052, 0.0410633, 0.0684032, 0.12929, 0.265686, 0.571742", \
                            "0.0317443, 0.0392308, 0.05218, 0.079598, 0.14057, 0.277018, 0.583102", \
                            "0.0427479, 0.0544402, 0.0742672, 0.105822, 0.166737, 0.303203, 0.609306", \
                            "0.054762, 0.072576, 0.103252, 0.152391, 0.227665, 0.36393, 0.669874", \
                            "0.0638455, 0.0904932, 0.136787, 0.2122, 0.328894, 0.504088, 0.810297", \
                            "0.058278, 0.097579, 0.166512, 0.279862, 0.45816, 0.729094, 1.13195");
                }
                fall_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00120861, 0.00271324, 0.00609101, 0.0136739, 0.0306968, 0.0689119, 0.154702");
                    values ("0.0131779, 0.020428, 0.0366444, 0.0729958, 0.154573, 0.337691, 0.748772", \
                            "0.0135939, 0.0203675, 0.0366331, 0.0729955, 0.154573, 0.337691, 0.748772", \
                            "0.0197714, 0.0249639, 0.0382951, 0.0729767, 0.154573, 0.337691, 0.748772", \
                            "0.0321275, 0.0396221, 0.0528934, 0.0801723, 0.154876, 0.337691, 0.748773", \
                            "0.0537619, 0.0649057, 0.0842677, 0.116285, 0.175884, 0.339471, 0.748772", \
                            "0.0937147, 0.109917, 0.138323, 0.18546, 0.260599, 0.393267, 0.754816", \
                            "0.171458, 0.194939, 0.236289, 0.304987, 0.415712, 0.589167, 0.886376");
                }
            }
        }
        pg_pin ("VPWR") {
            direction : inout;
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            direction : inout;
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
    }
}
