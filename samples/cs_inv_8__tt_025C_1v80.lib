/* chargesheet inputs sha256 abe30dc600269ecbec821dafd84fa6b20409057ff57a0852c572bb52172030a2 */
/* chargesheet_sky130a_cs_inv_8: written by chargesheet (write/liberty.tcl).
   Header read from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib (sky130A), corner tt.
   Cells: cs_inv_8. */
library ("chargesheet_sky130a_cs_inv_8") {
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
        index_2 ("0.00945253, 0.0212202, 0.0476377, 0.106943, 0.240079, 0.53896, 1.20992");
    }
    cell ("cs_inv_8") {
        area : 12.512;
        pin ("A") {
            direction : input;
            capacitance : 0.0161391;
            rise_capacitance : 0.0161391;
            fall_capacitance : 0.015647;
            rise_capacitance_range (0.0148837, 0.0204187);
            fall_capacitance_range (0.0125949, 0.0187627);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 1.20992;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00945253, 0.0212202, 0.0476377, 0.106943, 0.240079, 0.53896, 1.20992");
                    values ("0.026367, 0.0364166, 0.0580675, 0.105506, 0.210964, 0.447026, 0.976612", \
                            "0.030803, 0.0407061, 0.0624493, 0.110116, 0.215767, 0.451942, 0.981584", \
                            "0.0422345, 0.0522054, 0.0735296, 0.121188, 0.227042, 0.4634, 0.99315", \
                            "0.0589943, 0.0746027, 0.100693, 0.147741, 0.253399, 0.489867, 1.01975", \
                            "0.0822792, 0.105626, 0.145673, 0.209189, 0.315718, 0.551537, 1.08128", \
                            "0.116993, 0.149363, 0.207942, 0.30521, 0.455025, 0.696458, 1.22446", \
                            "0.172879, 0.216569, 0.297145, 0.437709, 0.666327, 1.01331, 1.55994");
                }
                rise_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00945253, 0.0212202, 0.0476377, 0.106943, 0.240079, 0.53896, 1.20992");
                    values ("0.0230073, 0.0373266, 0.0691616, 0.13991, 0.298004, 0.652575, 1.44848", \
                            "0.023138, 0.0373612, 0.0691747, 0.139913, 0.298003, 0.652575, 1.44848", \
                            "0.0288591, 0.0400355, 0.0692046, 0.139878, 0.297997, 0.652575, 1.44848", \
                            "0.0457626, 0.0575764, 0.0798507, 0.141607, 0.297962, 0.652572, 1.44848", \
                            "0.0715632, 0.089432, 0.119291, 0.170505, 0.304684, 0.652555, 1.44848", \
                            "0.11414, 0.140269, 0.18646, 0.259252, 0.376376, 0.672081, 1.44848", \
                            "0.194083, 0.228169, 0.29345, 0.40577, 0.577519, 0.844039, 1.49996");
                }
                cell_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00945253, 0.0212202, 0.0476377, 0.106943, 0.240079, 0.53896, 1.20992");
                    values ("0.018488, 0.0239662, 0.0358353, 0.0622725, 0.121846, 0.255707, 0.555885", \
                            "0.0229071, 0.028448, 0.0404548, 0.0670534, 0.126735, 0.260638, 0.560831", \
                            "0.031203, 0.0388509, 0.0517137, 0.0784183, 0.138233, 0.272201, 0.572423", \
                            "0.0416884, 0.0536397, 0.0736188, 0.105082, 0.164739, 0.298718, 0.598963", \
                            "0.0535452, 0.0715946, 0.102353, 0.151286, 0.225949, 0.359666, 0.659754", \
                            "0.0624892, 0.0893298, 0.135548, 0.210459, 0.326131, 0.499622, 0.800251", \
                            "0.056589, 0.095936, 0.164581, 0.277027, 0.453622, 0.721932, 1.12086");
                }
                fall_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00945253, 0.0212202, 0.0476377, 0.106943, 0.240079, 0.53896, 1.20992");
                    values ("0.0114918, 0.0185795, 0.0345927, 0.0707191, 0.151559, 0.331729, 0.734775", \
                            "0.0122592, 0.0187581, 0.0346949, 0.0708341, 0.151632, 0.331745, 0.734775", \
                            "0.0189598, 0.0241164, 0.0369143, 0.0709641, 0.151709, 0.331764, 0.734776", \
                            "0.0314622, 0.0390499, 0.0522752, 0.0788552, 0.152105, 0.331749, 0.734776", \
                            "0.0533639, 0.0645173, 0.0837781, 0.115444, 0.173752, 0.333677, 0.734766", \
                            "0.0938923, 0.109962, 0.138026, 0.184541, 0.258715, 0.388631, 0.741431", \
                            "0.172591, 0.19565, 0.236368, 0.304023, 0.413205, 0.584509, 0.875709");
                }
                receiver_capacitance1_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00945253, 0.0212202, 0.0476377, 0.106943, 0.240079, 0.53896, 1.20992");
                    values ("0.0128427, 0.0132259, 0.0135575, 0.0137729, 0.013889, 0.013946, 0.0139735", \
                            "0.0153854, 0.0157052, 0.0160549, 0.0163197, 0.0164742, 0.0165522, 0.0165889", \
                            "0.0171956, 0.0172848, 0.0174546, 0.0176397, 0.0177713, 0.0178442, 0.0178801", \
                            "0.0184839, 0.018398, 0.0183506, 0.0183706, 0.0184221, 0.018464, 0.0184881", \
                            "0.0194627, 0.0192637, 0.0190425, 0.0188745, 0.018796, 0.0187779, 0.0187772", \
                            "0.0201335, 0.0199095, 0.0196451, 0.0193535, 0.0191243, 0.0189969, 0.0189403", \
                            "0.0207864, 0.0204565, 0.020114, 0.0198022, 0.0194909, 0.0192357, 0.0190852");
                }
                receiver_capacitance2_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00945253, 0.0212202, 0.0476377, 0.106943, 0.240079, 0.53896, 1.20992");
                    values ("0.0177624, 0.0181251, 0.0185425, 0.0188205, 0.0189504, 0.0190022, 0.0190232", \
                            "0.0204286, 0.0197535, 0.0192464, 0.0189542, 0.0187936, 0.0187078, 0.0186649", \
                            "0.0224593, 0.0210498, 0.0197991, 0.0189279, 0.0184229, 0.0181563, 0.018024", \
                            "0.0259575, 0.0233988, 0.0211458, 0.0195319, 0.0185887, 0.018103, 0.0178628", \
                            "0.0259246, 0.0262682, 0.0241869, 0.0212225, 0.0194333, 0.0184677, 0.0179938", \
                            "0.0249189, 0.0252949, 0.0257505, 0.0249431, 0.0213138, 0.0193964, 0.0184321", \
                            "0.0239201, 0.0244685, 0.0250365, 0.0255517, 0.0252529, 0.0214, 0.0194153");
                }
                receiver_capacitance1_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00945253, 0.0212202, 0.0476377, 0.106943, 0.240079, 0.53896, 1.20992");
                    values ("0.0128615, 0.0130261, 0.0131952, 0.0133189, 0.0133902, 0.0134262, 0.0134434", \
                            "0.0154366, 0.0155059, 0.0156129, 0.0157201, 0.0157944, 0.0158355, 0.0158557", \
                            "0.0170066, 0.017005, 0.0170206, 0.0170603, 0.017105, 0.0171366, 0.0171541", \
                            "0.0178473, 0.0178068, 0.0177651, 0.0177417, 0.0177394, 0.0177487, 0.017758", \
                            "0.018326, 0.0182671, 0.0181909, 0.0181135, 0.0180561, 0.0180269, 0.0180169", \
                            "0.018619, 0.0185552, 0.0184686, 0.0183683, 0.0182726, 0.0182009, 0.0181597", \
                            "0.0188193, 0.0187529, 0.0186654, 0.0185609, 0.018448, 0.0183435, 0.0182655");
                }
                receiver_capacitance2_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00945253, 0.0212202, 0.0476377, 0.106943, 0.240079, 0.53896, 1.20992");
                    values ("0.0177665, 0.0179378, 0.0181422, 0.0182907, 0.0183645, 0.0183949, 0.0184067", \
                            "0.0188576, 0.0187128, 0.0186064, 0.0185487, 0.0185163, 0.0184962, 0.0184847", \
                            "0.0197691, 0.0191839, 0.0187146, 0.018398, 0.0182102, 0.0181134, 0.018068", \
                            "0.0218329, 0.0204722, 0.0193352, 0.0185963, 0.0181865, 0.0179747, 0.0178681", \
                            "0.0256542, 0.0231516, 0.0209303, 0.0194075, 0.0185494, 0.0181118, 0.0178961", \
                            "0.026336, 0.0263459, 0.0245443, 0.0212103, 0.0194724, 0.0185437, 0.0180893", \
                            "0.0261431, 0.0262542, 0.0263905, 0.025346, 0.0213962, 0.0195233, 0.0185515");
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
