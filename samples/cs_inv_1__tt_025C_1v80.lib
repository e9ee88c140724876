/* chargesheet inputs sha256 e5062abcd8924c927d3c7bc99ddf106d0378acdd09d4ad041dbf40a547c79f7c */
/* chargesheet_sky130a_cs_inv_1: written by chargesheet (write/liberty.tcl).
   Header read from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib (sky130A), corner tt.
   Cells: cs_inv_1. */
library ("chargesheet_sky130a_cs_inv_1") {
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
    char_config () {
        receiver_capacitance1_voltage_lower_threshold_pct_rise : 0;
        receiver_capacitance1_voltage_upper_threshold_pct_rise : 50.000000000;
        receiver_capacitance2_voltage_lower_threshold_pct_rise : 50.000000000;
        receiver_capacitance2_voltage_upper_threshold_pct_rise : 80.00000000;
        capacitance_voltage_lower_threshold_pct_rise : 0;
        capacitance_voltage_upper_threshold_pct_rise : 50.000000000;
        receiver_capacitance1_voltage_lower_threshold_pct_fall : 50.000000000;
        receiver_capacitance1_voltage_upper_threshold_pct_fall : 100;
        receiver_capacitance2_voltage_lower_threshold_pct_fall : 20.000000000;
        receiver_capacitance2_voltage_upper_threshold_pct_fall : 50.000000000;
        capacitance_voltage_lower_threshold_pct_fall : 50.000000000;
        capacitance_voltage_upper_threshold_pct_fall : 100;
        default_value_selection_method (all, max);
    }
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
            capacitance : 0.00225107;
            rise_capacitance : 0.00225107;
            fall_capacitance : 0.00219337;
            rise_capacitance_range (0.00188413, 0.00258226);
            fall_capacitance_range (0.00176685, 0.00243036);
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
                receiver_capacitance1_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00120861, 0.00271324, 0.00609101, 0.0136739, 0.0306968, 0.0689119, 0.154702");
                    values ("0.00202157, 0.00206814, 0.00211154, 0.00214109, 0.00215736, 0.00216537, 0.0021691", \
                            "0.00217114, 0.00220304, 0.00223939, 0.00226784, 0.0022847, 0.00229325, 0.00229728", \
                            "0.00228326, 0.00229223, 0.00230907, 0.00232753, 0.00234077, 0.00234814, 0.00235176", \
                            "0.00237693, 0.00236782, 0.00236248, 0.00236408, 0.00236907, 0.00237323, 0.00237563", \
                            "0.00246048, 0.00244004, 0.00241656, 0.00239842, 0.00238967, 0.00238729, 0.00238704", \
                            "0.00252309, 0.0025012, 0.0024739, 0.00244254, 0.00241699, 0.00240259, 0.00239613", \
                            "0.00258837, 0.00255585, 0.00252161, 0.0024893, 0.00245489, 0.00242598, 0.00240876");
                }
                receiver_capacitance2_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00120861, 0.00271324, 0.00609101, 0.0136739, 0.0306968, 0.0689119, 0.154702");
                    values ("0.00238142, 0.0023788, 0.00238404, 0.00238584, 0.00238302, 0.00237939, 0.00237689", \
                            "0.00253904, 0.0024559, 0.00238171, 0.00233155, 0.00230391, 0.00229013, 0.00228364", \
                            "0.00267626, 0.00254506, 0.00242565, 0.00233978, 0.00228997, 0.00226364, 0.00225022", \
                            "0.00305158, 0.00278723, 0.00256832, 0.00241095, 0.00231855, 0.00227041, 0.0022464", \
                            "0.00313892, 0.003158, 0.00290289, 0.00259187, 0.00240881, 0.00231109, 0.00226309", \
                            "0.00304472, 0.00308102, 0.0031253, 0.00300527, 0.00260875, 0.00240902, 0.00230885", \
                            "0.00293991, 0.00299409, 0.0030511, 0.00310493, 0.00305192, 0.00262168, 0.00241263");
                }
                receiver_capacitance1_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00120861, 0.00271324, 0.00609101, 0.0136739, 0.0306968, 0.0689119, 0.154702");
                    values ("0.00203407, 0.00205327, 0.00207381, 0.00208921, 0.00209819, 0.00210273, 0.00210487", \
                            "0.00217044, 0.00217773, 0.00218882, 0.00219991, 0.00220759, 0.00221183, 0.00221392", \
                            "0.00224754, 0.00224705, 0.00224843, 0.00225227, 0.00225661, 0.00225966, 0.00226135", \
                            "0.0022938, 0.0022891, 0.00228393, 0.00228106, 0.00228065, 0.00228144, 0.00228222", \
                            "0.00232617, 0.00231959, 0.00231108, 0.00230244, 0.00229602, 0.00229272, 0.00229152", \
                            "0.00235012, 0.00234321, 0.00233363, 0.00232244, 0.00231173, 0.00230372, 0.00229912", \
                            "0.002369, 0.00236193, 0.00235239, 0.00234077, 0.00232807, 0.00231625, 0.00230743");
                }
                receiver_capacitance2_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00120861, 0.00271324, 0.00609101, 0.0136739, 0.0306968, 0.0689119, 0.154702");
                    values ("0.00229931, 0.00230747, 0.00231562, 0.00231959, 0.00231998, 0.00231912, 0.00231831", \
                            "0.00234786, 0.00232469, 0.00230359, 0.0022888, 0.00228009, 0.00227545, 0.00227312", \
                            "0.00242153, 0.00236792, 0.00232244, 0.00229082, 0.0022714, 0.00226101, 0.00225587", \
                            "0.00261133, 0.00249338, 0.00239146, 0.00232318, 0.00228433, 0.00226407, 0.00225372", \
                            "0.00304516, 0.00276685, 0.00255382, 0.00240842, 0.00232476, 0.00228239, 0.00226165", \
                            "0.00319578, 0.00318852, 0.00295164, 0.0025955, 0.0024205, 0.00232683, 0.00228191", \
                            "0.00317614, 0.00318789, 0.0032014, 0.00306417, 0.00262127, 0.0024286, 0.00232906");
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
