/* chargesheet inputs sha256 afd2fe3b2eb0f82f6884ede76b9b3c57de42467f86b1b797d9b274c13ee1ed7d */
/* chargesheet_sky130a_cs_nand3_1: written by chargesheet (write/liberty.tcl).
   Header read from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib (sky130A), corner tt.
   Cells: cs_nand3_1. */
library ("chargesheet_sky130a_cs_nand3_1") {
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
        index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
    }
    lu_table_template ("cs_rcv_7_1") {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    }
    cell ("cs_nand3_1") {
        area : 6.256;
        pin ("A") {
            direction : input;
            capacitance : 0.0022715;
            rise_capacitance : 0.0022715;
            fall_capacitance : 0.00219996;
            rise_capacitance_range (0.00190594, 0.0024752);
            fall_capacitance_range (0.00141236, 0.00248233);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            receiver_capacitance () {
                receiver_capacitance1_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00203455, 0.00220683, 0.00230663, 0.00235209, 0.00236448, 0.00235837, 0.00234491");
                }
                receiver_capacitance2_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00224274, 0.00218431, 0.00205298, 0.00193241, 0.00185638, 0.00182616, 0.00181179");
                }
                receiver_capacitance1_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00156086, 0.00167015, 0.00173102, 0.00176232, 0.00177742, 0.00178427, 0.00178811");
                }
                receiver_capacitance2_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00211978, 0.00220971, 0.00225259, 0.00227569, 0.00228064, 0.00228191, 0.00228374");
                }
            }
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00238725;
            rise_capacitance : 0.00238725;
            fall_capacitance : 0.00234366;
            rise_capacitance_range (0.00203031, 0.00273176);
            fall_capacitance_range (0.00150771, 0.00260254);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            receiver_capacitance () {
                receiver_capacitance1_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00220139, 0.00237716, 0.00247531, 0.00253239, 0.00257988, 0.00261244, 0.0026209");
                }
                receiver_capacitance2_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.0025262, 0.00260692, 0.00265481, 0.00264732, 0.002601, 0.00256061, 0.00255168");
                }
                receiver_capacitance1_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00203571, 0.00223404, 0.00234217, 0.0023974, 0.00242461, 0.0024367, 0.00244293");
                }
                receiver_capacitance2_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00261618, 0.00263919, 0.00264208, 0.00264635, 0.00264685, 0.00264827, 0.00266409");
                }
            }
        }
        pin ("C") {
            direction : input;
            capacitance : 0.00238149;
            rise_capacitance : 0.00238149;
            fall_capacitance : 0.00234718;
            rise_capacitance_range (0.00203463, 0.00279242);
            fall_capacitance_range (0.00183151, 0.00257066);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            receiver_capacitance () {
                receiver_capacitance1_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00221473, 0.00239444, 0.00249261, 0.00254429, 0.00257473, 0.00259881, 0.00260529");
                }
                receiver_capacitance2_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00263092, 0.00269588, 0.00269088, 0.00264446, 0.00258013, 0.00254841, 0.00253669");
                }
                receiver_capacitance1_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00211048, 0.00226484, 0.00234936, 0.00239318, 0.00241462, 0.00242457, 0.00242903");
                }
                receiver_capacitance2_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00255916, 0.00260888, 0.00263673, 0.00264864, 0.00264988, 0.00265037, 0.00265077");
                }
            }
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.128312;
            function : "!(A&B&C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.0355711, 0.0437304, 0.0615193, 0.100696, 0.187945, 0.383364, 0.821812", \
                            "0.0400028, 0.0482313, 0.0661823, 0.105564, 0.192976, 0.388492, 0.82699", \
                            "0.0511931, 0.0592841, 0.0772136, 0.116749, 0.204376, 0.400054, 0.838644", \
                            "0.072957, 0.0838768, 0.103968, 0.143194, 0.230838, 0.426662, 0.865375", \
                            "0.102047, 0.118925, 0.150208, 0.203338, 0.293096, 0.488526, 0.927159", \
                            "0.140201, 0.164981, 0.212172, 0.294471, 0.426167, 0.63355, 1.07078", \
                            "0.191723, 0.226783, 0.294229, 0.415428, 0.617723, 0.93075, 1.40675");
                }
                rise_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.0373208, 0.0488662, 0.0748109, 0.133092, 0.263957, 0.557775, 1.21739", \
                            "0.0372706, 0.0488446, 0.074805, 0.13309, 0.263956, 0.557775, 1.21739", \
                            "0.0394255, 0.0497101, 0.0747446, 0.133084, 0.263956, 0.557775, 1.21739", \
                            "0.0567493, 0.064226, 0.0837018, 0.135018, 0.263953, 0.557775, 1.21739", \
                            "0.090089, 0.101896, 0.123977, 0.165118, 0.273478, 0.557774, 1.21739", \
                            "0.145463, 0.163685, 0.197818, 0.255972, 0.352474, 0.587274, 1.21739", \
                            "0.243484, 0.26919, 0.319448, 0.409342, 0.554058, 0.779741, 1.29634");
                }
                cell_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.043907, 0.0544631, 0.0777634, 0.129392, 0.24461, 0.502808, 1.0822", \
                            "0.0474237, 0.0581, 0.0815998, 0.133441, 0.248811, 0.507096, 1.08653", \
                            "0.0565858, 0.0672023, 0.0908255, 0.14294, 0.25857, 0.517024, 1.09655", \
                            "0.077196, 0.089515, 0.113244, 0.16526, 0.281123, 0.539817, 1.11949", \
                            "0.104181, 0.122377, 0.156993, 0.218331, 0.333968, 0.592604, 1.17237", \
                            "0.135887, 0.162049, 0.212513, 0.302797, 0.453744, 0.716125, 1.29502", \
                            "0.16961, 0.206485, 0.277814, 0.407298, 0.628438, 0.985767, 1.58172");
                }
                fall_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.0476764, 0.0617955, 0.0931857, 0.163076, 0.319472, 0.670356, 1.45797", \
                            "0.0474812, 0.0616783, 0.0931469, 0.163073, 0.319471, 0.670356, 1.45797", \
                            "0.0475299, 0.0611108, 0.0928485, 0.163042, 0.319471, 0.670356, 1.45797", \
                            "0.0595229, 0.0703933, 0.0969785, 0.162848, 0.319464, 0.670356, 1.45797", \
                            "0.0863029, 0.10023, 0.128037, 0.183179, 0.322727, 0.670355, 1.45797", \
                            "0.13522, 0.153741, 0.190012, 0.25718, 0.381666, 0.684141, 1.45797", \
                            "0.226977, 0.251928, 0.300622, 0.390936, 0.550441, 0.8332, 1.49903");
                }
                receiver_capacitance1_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.0020566, 0.00208117, 0.00211108, 0.00213742, 0.00215485, 0.00216436, 0.00216902", \
                            "0.00221249, 0.00223117, 0.00225659, 0.00228143, 0.00229909, 0.00230908, 0.00231407", \
                            "0.0023078, 0.00231605, 0.00232984, 0.00234672, 0.00236074, 0.00236942, 0.00237395", \
                            "0.00237977, 0.00237829, 0.00237859, 0.00238268, 0.00238913, 0.00239458, 0.00239788", \
                            "0.00244226, 0.00243394, 0.00242297, 0.00241315, 0.00240876, 0.0024084, 0.00240917", \
                            "0.00249965, 0.00248849, 0.00247117, 0.00245041, 0.00243262, 0.0024221, 0.00241743", \
                            "0.00254542, 0.00253366, 0.00251615, 0.00249221, 0.00246487, 0.00244226, 0.00242846");
                }
                receiver_capacitance2_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.00225109, 0.00226332, 0.00227971, 0.00229226, 0.00229693, 0.00229692, 0.00229578", \
                            "0.00226343, 0.00223919, 0.00221061, 0.00218543, 0.00216795, 0.00215749, 0.00215186", \
                            "0.00230176, 0.00225959, 0.00220784, 0.00215759, 0.0021215, 0.00210076, 0.00209055", \
                            "0.00243835, 0.00236029, 0.00226884, 0.00218727, 0.00212987, 0.00209592, 0.00207749", \
                            "0.00285063, 0.0026483, 0.00245797, 0.00229467, 0.00218284, 0.00211868, 0.00208528", \
                            "0.00325363, 0.00323958, 0.00300933, 0.00254897, 0.002316, 0.00218265, 0.00211425", \
                            "0.00319617, 0.00321537, 0.00324316, 0.00320281, 0.00261839, 0.00233234, 0.00218518");
                }
                receiver_capacitance1_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.00199547, 0.0020195, 0.0020495, 0.00207645, 0.0020943, 0.00210405, 0.00210884", \
                            "0.00214889, 0.00216458, 0.00218654, 0.0022089, 0.00222606, 0.00223601, 0.00224104", \
                            "0.00224926, 0.00225372, 0.00226279, 0.00227546, 0.00228723, 0.00229549, 0.00229996", \
                            "0.00232253, 0.00231893, 0.00231592, 0.00231602, 0.00231946, 0.00232361, 0.00232652", \
                            "0.00237798, 0.0023711, 0.00236105, 0.00235032, 0.00234304, 0.00234037, 0.00234002", \
                            "0.00241878, 0.00241118, 0.00239899, 0.00238327, 0.00236745, 0.00235603, 0.00235001", \
                            "0.0024503, 0.00244227, 0.0024302, 0.00241385, 0.00239443, 0.00237571, 0.00236209");
                }
                receiver_capacitance2_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.00240371, 0.00240289, 0.00239619, 0.00239041, 0.00238237, 0.00237693, 0.00237409", \
                            "0.00245601, 0.00243142, 0.00240174, 0.00237395, 0.00235509, 0.00234379, 0.00233805", \
                            "0.00249578, 0.00246026, 0.00241638, 0.00237516, 0.00234523, 0.00232711, 0.00231792", \
                            "0.00261079, 0.00254655, 0.00247081, 0.00240357, 0.00235628, 0.00232799, 0.00231287", \
                            "0.00289413, 0.00276346, 0.0026204, 0.00249021, 0.00239991, 0.00234765, 0.00232029", \
                            "0.00325678, 0.00322044, 0.00299319, 0.00268803, 0.0025077, 0.00240028, 0.00234446", \
                            "0.00323043, 0.00324367, 0.00326024, 0.00317, 0.00273723, 0.00252069, 0.00240229");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.0439109, 0.0520669, 0.0699114, 0.109184, 0.196506, 0.391858, 0.829988", \
                            "0.0483903, 0.05662, 0.0745868, 0.113995, 0.201421, 0.396834, 0.834996", \
                            "0.0594646, 0.0676604, 0.0856714, 0.125224, 0.212809, 0.408337, 0.846563", \
                            "0.0845132, 0.0940724, 0.112408, 0.151751, 0.239351, 0.434976, 0.873283", \
                            "0.120802, 0.135487, 0.163657, 0.213371, 0.301741, 0.496962, 0.935135", \
                            "0.169418, 0.191223, 0.233932, 0.310793, 0.437428, 0.64218, 1.07892", \
                            "0.236807, 0.267594, 0.328708, 0.442153, 0.636438, 0.94284, 1.41518");
                }
                rise_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.0452191, 0.0566805, 0.082474, 0.140568, 0.271278, 0.564909, 1.2241", \
                            "0.0451301, 0.0566256, 0.0824515, 0.140563, 0.271278, 0.564909, 1.2241", \
                            "0.045693, 0.0565599, 0.0823191, 0.140542, 0.271278, 0.564908, 1.2241", \
                            "0.0596407, 0.0680292, 0.0889124, 0.141676, 0.271268, 0.564908, 1.2241", \
                            "0.0943255, 0.105593, 0.127099, 0.169071, 0.279525, 0.564906, 1.2241", \
                            "0.150646, 0.168419, 0.201717, 0.258975, 0.355659, 0.592865, 1.2241", \
                            "0.244083, 0.27087, 0.322183, 0.412253, 0.556534, 0.782271, 1.30136");
                }
                cell_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.0551, 0.0656553, 0.0889158, 0.140495, 0.25568, 0.51386, 1.09324", \
                            "0.0589421, 0.0696328, 0.0930847, 0.144851, 0.260167, 0.518422, 1.09784", \
                            "0.0672409, 0.0780495, 0.101728, 0.15379, 0.269354, 0.527765, 1.10726", \
                            "0.0849532, 0.0969821, 0.121344, 0.173777, 0.289767, 0.5485, 1.12818", \
                            "0.112226, 0.128546, 0.159979, 0.219219, 0.336687, 0.59608, 1.1762", \
                            "0.144203, 0.16866, 0.215302, 0.297918, 0.439668, 0.705481, 1.28675", \
                            "0.176669, 0.212289, 0.280522, 0.402338, 0.606533, 0.939384, 1.54033");
                }
                fall_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.0484033, 0.0622631, 0.0933638, 0.163098, 0.319472, 0.670356, 1.45797", \
                            "0.0483922, 0.0622557, 0.0933622, 0.163098, 0.319472, 0.670356, 1.45797", \
                            "0.0484741, 0.062288, 0.0933758, 0.1631, 0.319472, 0.670356, 1.45797", \
                            "0.0554962, 0.067508, 0.0960583, 0.163297, 0.319472, 0.670356, 1.45797", \
                            "0.0779632, 0.0905991, 0.117476, 0.176139, 0.32216, 0.670356, 1.45797", \
                            "0.123551, 0.1389, 0.170246, 0.232373, 0.361069, 0.67982, 1.45797", \
                            "0.211253, 0.230842, 0.270695, 0.347975, 0.493522, 0.781789, 1.48494");
                }
                receiver_capacitance1_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.00218229, 0.00219968, 0.0022208, 0.00223936, 0.00225165, 0.00225835, 0.00226164", \
                            "0.00234287, 0.00235645, 0.00237471, 0.00239241, 0.00240492, 0.002412, 0.00241552", \
                            "0.00244279, 0.00245035, 0.00246206, 0.00247535, 0.00248615, 0.00249268, 0.00249603", \
                            "0.00252608, 0.0025289, 0.00253397, 0.00254131, 0.00254882, 0.00255423, 0.0025573", \
                            "0.00261254, 0.00261393, 0.00261612, 0.00261928, 0.00262329, 0.00262708, 0.00262966", \
                            "0.002694, 0.00268803, 0.00268035, 0.00267332, 0.00266914, 0.00266801, 0.00266826", \
                            "0.0027567, 0.00274905, 0.00273577, 0.00271697, 0.00269817, 0.00268484, 0.0026777");
                }
                receiver_capacitance2_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.00247642, 0.00249264, 0.00251069, 0.00252285, 0.00252697, 0.00252674, 0.00252589", \
                            "0.0025827, 0.00258942, 0.00259469, 0.0025953, 0.00259253, 0.00258908, 0.00258644", \
                            "0.00268019, 0.00266655, 0.00264946, 0.00263298, 0.00262049, 0.00261261, 0.00260824", \
                            "0.00274367, 0.00270269, 0.00265312, 0.00260847, 0.00257602, 0.00255576, 0.00254447", \
                            "0.00300185, 0.00284195, 0.00270182, 0.00259079, 0.00251645, 0.00247393, 0.00245145", \
                            "0.00334014, 0.00331934, 0.00314506, 0.00273434, 0.00255792, 0.00246592, 0.00241913", \
                            "0.00325438, 0.00326696, 0.00328787, 0.0032695, 0.00282542, 0.00256147, 0.00246277");
                }
                receiver_capacitance1_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.00215191, 0.00216358, 0.00217792, 0.00219076, 0.0021994, 0.00220418, 0.00220655", \
                            "0.00231457, 0.00232297, 0.00233491, 0.00234726, 0.00235651, 0.00236197, 0.00236476", \
                            "0.00240469, 0.00240728, 0.0024125, 0.00241989, 0.00242686, 0.00243156, 0.00243414", \
                            "0.00246361, 0.00246145, 0.00245932, 0.00245898, 0.00246069, 0.00246289, 0.00246445", \
                            "0.00250866, 0.00250383, 0.00249644, 0.00248805, 0.00248184, 0.00247919, 0.00247852", \
                            "0.00254484, 0.0025393, 0.00252993, 0.00251708, 0.00250375, 0.0024937, 0.00248818", \
                            "0.00257487, 0.0025693, 0.00255983, 0.00254587, 0.00252865, 0.00251194, 0.00249971");
                }
                receiver_capacitance2_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.00254636, 0.00255054, 0.00255727, 0.00256406, 0.00256838, 0.0025704, 0.00257122", \
                            "0.00255465, 0.00254278, 0.00252924, 0.00251814, 0.00251093, 0.00250672, 0.00250446", \
                            "0.00259712, 0.00257308, 0.0025415, 0.00250966, 0.0024865, 0.00247302, 0.00246628", \
                            "0.00271213, 0.00266722, 0.002607, 0.00254628, 0.00250013, 0.00247201, 0.00245691", \
                            "0.00293532, 0.00287303, 0.00277013, 0.00265006, 0.00255551, 0.00249699, 0.00246564", \
                            "0.00332919, 0.00326995, 0.00304288, 0.00286082, 0.00268609, 0.00256306, 0.00249614", \
                            "0.00333116, 0.00333991, 0.00334988, 0.00324684, 0.00291272, 0.00271123, 0.00256922");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.0486746, 0.0570771, 0.0753091, 0.115029, 0.202671, 0.398031, 0.835615", \
                            "0.0532432, 0.0616862, 0.0799797, 0.119766, 0.207456, 0.402845, 0.840444", \
                            "0.0644619, 0.0728901, 0.091218, 0.131087, 0.218859, 0.414305, 0.851935", \
                            "0.0912885, 0.100215, 0.118136, 0.157824, 0.245556, 0.441021, 0.878673", \
                            "0.133073, 0.146611, 0.172991, 0.220501, 0.308194, 0.503213, 0.94065", \
                            "0.190123, 0.210245, 0.250168, 0.323303, 0.446116, 0.648763, 1.0847", \
                            "0.270666, 0.298946, 0.355994, 0.463861, 0.651822, 0.95262, 1.42148");
                }
                rise_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.0525958, 0.0639312, 0.0894452, 0.147042, 0.277021, 0.569462, 1.22621", \
                            "0.0524261, 0.0638233, 0.0893996, 0.147033, 0.277021, 0.569462, 1.22621", \
                            "0.0521744, 0.0632862, 0.0891469, 0.14699, 0.277019, 0.569462, 1.22621", \
                            "0.0634658, 0.0724402, 0.094133, 0.147595, 0.276999, 0.569462, 1.22621", \
                            "0.098345, 0.109163, 0.130109, 0.172688, 0.28429, 0.569457, 1.22621", \
                            "0.155729, 0.172854, 0.205197, 0.261462, 0.357936, 0.596201, 1.22621", \
                            "0.247725, 0.27419, 0.325042, 0.414483, 0.558041, 0.783102, 1.30217");
                }
                cell_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.0597469, 0.0702922, 0.0935367, 0.1451, 0.260274, 0.51845, 1.09783", \
                            "0.0634858, 0.0741637, 0.0975949, 0.14934, 0.264643, 0.522891, 1.1023", \
                            "0.0709121, 0.0817079, 0.105357, 0.15739, 0.272935, 0.531336, 1.11083", \
                            "0.0855606, 0.0971086, 0.121224, 0.173542, 0.28945, 0.548139, 1.1278", \
                            "0.108615, 0.122679, 0.151159, 0.208288, 0.325502, 0.584665, 1.16467", \
                            "0.136497, 0.157249, 0.196945, 0.269088, 0.403104, 0.668248, 1.24896", \
                            "0.157589, 0.189308, 0.249438, 0.355392, 0.533233, 0.84374, 1.44295");
                }
                fall_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.048502, 0.0623247, 0.0933892, 0.163101, 0.319472, 0.670356, 1.45797", \
                            "0.048518, 0.062332, 0.0933909, 0.163101, 0.319472, 0.670356, 1.45797", \
                            "0.0486358, 0.0624032, 0.0934155, 0.163103, 0.319471, 0.670356, 1.45797", \
                            "0.0530226, 0.0657663, 0.0952646, 0.163312, 0.319473, 0.670356, 1.45797", \
                            "0.0687584, 0.081473, 0.10967, 0.172552, 0.321988, 0.670357, 1.45797", \
                            "0.108035, 0.121582, 0.150468, 0.212527, 0.350236, 0.679361, 1.45797", \
                            "0.193068, 0.208733, 0.241743, 0.3091, 0.448406, 0.754072, 1.48348");
                }
                receiver_capacitance1_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.00218125, 0.00219613, 0.00221412, 0.0022299, 0.00224031, 0.00224598, 0.00224877", \
                            "0.00234218, 0.00235416, 0.00237028, 0.00238586, 0.00239687, 0.00240309, 0.0024062", \
                            "0.00244419, 0.00245089, 0.00246133, 0.00247322, 0.00248276, 0.00248858, 0.0024916", \
                            "0.0025339, 0.0025364, 0.00254091, 0.00254745, 0.00255413, 0.00255895, 0.00256169", \
                            "0.00262588, 0.00262681, 0.00262841, 0.0026309, 0.00263427, 0.00263754, 0.0026398", \
                            "0.00266565, 0.00266593, 0.00266655, 0.00266756, 0.00266885, 0.00267045, 0.00267197", \
                            "0.00275491, 0.00274747, 0.00273443, 0.00271696, 0.00270112, 0.00269079, 0.00268559");
                }
                receiver_capacitance2_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.00260469, 0.00261895, 0.00263487, 0.00264521, 0.00264834, 0.00264783, 0.00264677", \
                            "0.00274671, 0.0027513, 0.00275441, 0.00275359, 0.00275004, 0.0027462, 0.00274342", \
                            "0.00279519, 0.00279488, 0.0027927, 0.00278796, 0.00278229, 0.00277758, 0.00277449", \
                            "0.00288025, 0.00284997, 0.00281479, 0.00278065, 0.00275537, 0.00273882, 0.00272955", \
                            "0.00306069, 0.00296204, 0.00284968, 0.00275651, 0.00269269, 0.00265568, 0.00263598", \
                            "0.00322714, 0.00321553, 0.00314804, 0.00292149, 0.00275104, 0.00266189, 0.00261628", \
                            "0.00308837, 0.00310068, 0.003122, 0.00313745, 0.00297688, 0.00274561, 0.00265177");
                }
                receiver_capacitance1_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.00218747, 0.00219127, 0.00219596, 0.00220019, 0.00220305, 0.00220464, 0.00220542", \
                            "0.00233713, 0.00234003, 0.00234412, 0.00234838, 0.00235158, 0.00235348, 0.00235445", \
                            "0.00241085, 0.00241168, 0.00241343, 0.00241598, 0.00241844, 0.00242012, 0.00242105", \
                            "0.00245296, 0.00245166, 0.00245028, 0.00244941, 0.00244951, 0.00245001, 0.00245044", \
                            "0.00248444, 0.00248122, 0.00247693, 0.0024716, 0.00246725, 0.00246501, 0.00246414", \
                            "0.00251089, 0.00250729, 0.00250143, 0.00249295, 0.00248378, 0.00247665, 0.00247253", \
                            "0.0025326, 0.00252922, 0.00252335, 0.00251406, 0.00250205, 0.00249011, 0.00248124");
                }
                receiver_capacitance2_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00100243, 0.00225039, 0.00505195, 0.0113412, 0.0254602, 0.0571563, 0.128312");
                    values ("0.00249049, 0.0024938, 0.00249894, 0.00250452, 0.00250877, 0.00251128, 0.00251257", \
                            "0.00248681, 0.00248159, 0.00247616, 0.00247246, 0.00247074, 0.00247011, 0.00246988", \
                            "0.00252284, 0.00250914, 0.00248973, 0.00246963, 0.00245573, 0.00244792, 0.00244395", \
                            "0.00261019, 0.00258345, 0.00254506, 0.00250342, 0.00246991, 0.00244864, 0.00243677", \
                            "0.00278569, 0.00274294, 0.00267383, 0.00259038, 0.00251871, 0.0024714, 0.00244532", \
                            "0.00318267, 0.00310014, 0.00288567, 0.00276295, 0.00263041, 0.00253002, 0.00247278", \
                            "0.00322402, 0.00322859, 0.00323043, 0.00310672, 0.00281743, 0.00265885, 0.002538");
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
