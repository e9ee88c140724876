/* chargesheet inputs sha256 7fe40a84d1ff7ec6b95cdcb2e1ef6612e55f61aef4bf7f0712806e07ba1efd40 */
/* chargesheet_sky130a_cs_inv_1__ss_100C_1v60: written by chargesheet (write/liberty.tcl).
   Header read from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib (sky130A), corner ss.
   Cells: cs_inv_1. */
library ("chargesheet_sky130a_cs_inv_1__ss_100C_1v60") {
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
    nom_temperature : 100.00000000;
    nom_voltage : 1.6000000000;
    voltage_map ("VPWR", 1.6000000000);
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.6000000000);
    voltage_map ("LOWLVPWR", 1.6000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.6000000000);
    voltage_map ("VPWRIN", 1.6000000000);
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";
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
    lu_table_template ("cs_del_13x13_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
        index_2 ("0.0005, 0.000791743, 0.00125371, 0.00198524, 0.0031436, 0.00497784, 0.00788235, 0.0124816, 0.0197644, 0.0312967, 0.0495579, 0.0784742, 0.124263");
    }
    cell ("cs_inv_1") {
        area : 5.0048;
        pin ("A") {
            direction : input;
            capacitance : 0.00223358;
            rise_capacitance : 0.00223358;
            fall_capacitance : 0.00215859;
            rise_capacitance_range (0.00188647, 0.00249275);
            fall_capacitance_range (0.00173931, 0.00241915);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.124263;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000791743, 0.00125371, 0.00198524, 0.0031436, 0.00497784, 0.00788235, 0.0124816, 0.0197644, 0.0312967, 0.0495579, 0.0784742, 0.124263");
                    values ("0.0279457, 0.0304978, 0.0344288, 0.0404806, 0.0498285, 0.064366, 0.0871241, 0.12294, 0.179486, 0.2689, 0.4104, 0.634408, 0.989086", \
                            "0.0301846, 0.0327281, 0.0366689, 0.0427583, 0.0521715, 0.0667882, 0.0896268, 0.125512, 0.182111, 0.271562, 0.413088, 0.637113, 0.991801", \
                            "0.0343798, 0.0368773, 0.0407821, 0.0468572, 0.056296, 0.070975, 0.0938995, 0.129871, 0.186543, 0.276049, 0.417615, 0.641667, 0.996373", \
                            "0.0420233, 0.044415, 0.0482072, 0.0541878, 0.0635688, 0.0782462, 0.10122, 0.137272, 0.194029, 0.28361, 0.425233, 0.649325, 1.00406", \
                            "0.0524745, 0.0557573, 0.0605061, 0.0671401, 0.0763314, 0.0908831, 0.113806, 0.149879, 0.206701, 0.296359, 0.438052, 0.6622, 1.01697", \
                            "0.0645722, 0.0689854, 0.0753639, 0.0843225, 0.0965483, 0.112763, 0.135468, 0.171418, 0.228208, 0.317899, 0.45965, 0.683855, 1.03868", \
                            "0.0781779, 0.0840883, 0.0926558, 0.104719, 0.121191, 0.143043, 0.171374, 0.208235, 0.264797, 0.35437, 0.496092, 0.720314, 1.07517", \
                            "0.0927863, 0.100524, 0.111826, 0.127871, 0.149944, 0.179364, 0.217505, 0.265987, 0.327051, 0.416253, 0.557713, 0.781802, 1.1366", \
                            "0.107914, 0.117749, 0.132232, 0.15302, 0.181985, 0.221088, 0.272269, 0.33756, 0.419379, 0.521113, 0.662086, 0.88567, 1.24014", \
                            "0.122777, 0.135011, 0.153125, 0.17934, 0.21631, 0.266997, 0.334458, 0.421685, 0.531769, 0.668463, 0.837088, 1.06141, 1.41498", \
                            "0.135474, 0.150532, 0.172889, 0.205393, 0.251567, 0.315608, 0.402245, 0.516396, 0.662855, 0.846501, 1.07325, 1.35155, 1.7106", \
                            "0.142192, 0.160601, 0.188008, 0.227974, 0.284979, 0.36453, 0.473265, 0.61884, 0.809374, 1.05277, 1.35693, 1.7313, 2.18928", \
                            "0.136377, 0.158633, 0.191918, 0.240691, 0.310574, 0.40853, 0.54317, 0.725088, 0.966814, 1.28191, 1.68363, 2.18498, 2.80113");
                }
                rise_transition ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000791743, 0.00125371, 0.00198524, 0.0031436, 0.00497784, 0.00788235, 0.0124816, 0.0197644, 0.0312967, 0.0495579, 0.0784742, 0.124263");
                    values ("0.0251641, 0.0284972, 0.0337968, 0.0422092, 0.0555568, 0.0767253, 0.110269, 0.16341, 0.247573, 0.380852, 0.591908, 0.926116, 1.45534", \
                            "0.0251122, 0.0284682, 0.0337779, 0.0422002, 0.0555552, 0.0767245, 0.110269, 0.16341, 0.247573, 0.380852, 0.591908, 0.926117, 1.45534", \
                            "0.0249892, 0.0283568, 0.0337056, 0.0421617, 0.0555402, 0.0767199, 0.110269, 0.163411, 0.247573, 0.380852, 0.591908, 0.926116, 1.45534", \
                            "0.0277497, 0.0304656, 0.0350075, 0.042613, 0.055478, 0.0767021, 0.110265, 0.163409, 0.247573, 0.380852, 0.591907, 0.926116, 1.45534", \
                            "0.0362004, 0.0382147, 0.0417874, 0.04805, 0.0589804, 0.0778944, 0.110233, 0.163408, 0.247573, 0.380853, 0.591907, 0.926117, 1.45534", \
                            "0.0491136, 0.0520843, 0.0564386, 0.062371, 0.0709552, 0.0867311, 0.11494, 0.164151, 0.247571, 0.380852, 0.591908, 0.926117, 1.45534", \
                            "0.0664018, 0.0703298, 0.0760129, 0.0840202, 0.0950805, 0.109769, 0.132885, 0.175296, 0.250762, 0.38085, 0.591908, 0.926117, 1.45534", \
                            "0.0897141, 0.0950821, 0.102825, 0.113646, 0.128313, 0.147762, 0.173412, 0.208912, 0.273262, 0.389467, 0.591962, 0.926116, 1.45534", \
                            "0.120729, 0.127953, 0.138465, 0.153261, 0.173353, 0.199713, 0.233531, 0.276771, 0.333716, 0.432096, 0.611591, 0.927242, 1.45534", \
                            "0.163303, 0.172606, 0.186309, 0.205925, 0.233049, 0.269132, 0.315423, 0.373396, 0.445835, 0.538429, 0.689676, 0.967516, 1.45997", \
                            "0.224575, 0.236097, 0.253247, 0.278162, 0.313316, 0.361241, 0.424142, 0.503707, 0.601815, 0.722461, 0.874353, 1.10777, 1.53839", \
                            "0.316637, 0.330473, 0.351264, 0.381843, 0.42568, 0.486743, 0.569116, 0.676324, 0.810875, 0.975287, 1.17525, 1.4241, 1.78719", \
                            "0.4604, 0.476388, 0.500758, 0.537157, 0.590194, 0.665395, 0.769087, 0.907925, 1.08778, 1.31271, 1.58625, 1.91657, 2.32392");
                }
                cell_fall ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000791743, 0.00125371, 0.00198524, 0.0031436, 0.00497784, 0.00788235, 0.0124816, 0.0197644, 0.0312967, 0.0495579, 0.0784742, 0.124263");
                    values ("0.0221368, 0.0238751, 0.0265579, 0.0306873, 0.03707, 0.0469969, 0.0625448, 0.0870206, 0.12567, 0.186784, 0.283504, 0.436624, 0.679064", \
                            "0.0246425, 0.0264016, 0.0291173, 0.0332947, 0.0397355, 0.0497229, 0.0653233, 0.0898403, 0.128518, 0.189653, 0.286387, 0.439516, 0.681962", \
                            "0.0290754, 0.0308325, 0.0335599, 0.0377704, 0.044267, 0.0543241, 0.0699936, 0.0945705, 0.133294, 0.194461, 0.291217, 0.44436, 0.686816", \
                            "0.0366377, 0.0386037, 0.0413558, 0.0455213, 0.05203, 0.0621388, 0.0778801, 0.102529, 0.141315, 0.202529, 0.299317, 0.452483, 0.694953", \
                            "0.0462648, 0.0488801, 0.0526756, 0.0580307, 0.0653786, 0.0754875, 0.0912575, 0.115967, 0.154817, 0.216089, 0.312922, 0.46612, 0.708612", \
                            "0.0583606, 0.0618346, 0.0668838, 0.0740214, 0.0838244, 0.0969304, 0.114037, 0.138719, 0.177597, 0.238916, 0.335795, 0.489028, 0.731547", \
                            "0.0734677, 0.0780649, 0.0847549, 0.0942341, 0.107282, 0.124749, 0.147582, 0.176914, 0.216124, 0.277411, 0.374296, 0.527547, 0.770084", \
                            "0.0922288, 0.098278, 0.107099, 0.119625, 0.136908, 0.160106, 0.190487, 0.229508, 0.278969, 0.342449, 0.439191, 0.592371, 0.834874", \
                            "0.115371, 0.123288, 0.134849, 0.151299, 0.17406, 0.204711, 0.244986, 0.296837, 0.36257, 0.445099, 0.548768, 0.701615, 0.943907", \
                            "0.14374, 0.154026, 0.169077, 0.190543, 0.220331, 0.260579, 0.313671, 0.382288, 0.469523, 0.579115, 0.715828, 0.88601, 1.12764", \
                            "0.17849, 0.191719, 0.211133, 0.238912, 0.277606, 0.33009, 0.399609, 0.489861, 0.605125, 0.750429, 0.931879, 1.15726, 1.43693", \
                            "0.221168, 0.237974, 0.26273, 0.298312, 0.348114, 0.41601, 0.506397, 0.624321, 0.775676, 0.967416, 1.20779, 1.50682, 1.87723", \
                            "0.274263, 0.295259, 0.32636, 0.371349, 0.434739, 0.521737, 0.638284, 0.791237, 0.988641, 1.24006, 1.5569, 1.95275, 2.44406");
                }
                fall_transition ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000791743, 0.00125371, 0.00198524, 0.0031436, 0.00497784, 0.00788235, 0.0124816, 0.0197644, 0.0312967, 0.0495579, 0.0784742, 0.124263");
                    values ("0.0152926, 0.0173909, 0.0207023, 0.0259504, 0.0342525, 0.0473958, 0.0681968, 0.101131, 0.153277, 0.235843, 0.366584, 0.573609, 0.90143", \
                            "0.0152624, 0.0173689, 0.020685, 0.0259423, 0.03425, 0.0473958, 0.0681978, 0.101131, 0.153276, 0.235843, 0.366585, 0.573609, 0.90143", \
                            "0.0153575, 0.0173227, 0.0205907, 0.0258954, 0.0342345, 0.0473923, 0.0681978, 0.10113, 0.153277, 0.235843, 0.366585, 0.573609, 0.90143", \
                            "0.0181785, 0.0197727, 0.0224472, 0.0269621, 0.0345603, 0.0473445, 0.0681916, 0.101129, 0.153277, 0.235844, 0.366585, 0.573609, 0.90143", \
                            "0.0247615, 0.0264714, 0.0290004, 0.0324996, 0.0387528, 0.0497643, 0.06879, 0.101119, 0.153276, 0.235843, 0.366585, 0.573609, 0.90143", \
                            "0.0338959, 0.0360699, 0.0392368, 0.0438014, 0.0502338, 0.0592652, 0.0752768, 0.103868, 0.153392, 0.235843, 0.366585, 0.573609, 0.90143", \
                            "0.0470076, 0.0498124, 0.0538981, 0.0597113, 0.0678004, 0.0788905, 0.0939022, 0.117487, 0.160706, 0.236979, 0.366584, 0.573609, 0.90143", \
                            "0.065835, 0.0694859, 0.0747959, 0.0823238, 0.0927414, 0.106851, 0.125714, 0.150844, 0.186843, 0.252567, 0.370422, 0.573609, 0.90143", \
                            "0.0931884, 0.0979399, 0.104848, 0.114638, 0.128152, 0.146384, 0.170547, 0.202254, 0.243841, 0.300474, 0.400933, 0.583468, 0.90143", \
                            "0.133394, 0.1396, 0.14862, 0.161389, 0.178986, 0.202667, 0.233939, 0.274697, 0.327476, 0.395935, 0.486486, 0.640674, 0.923804", \
                            "0.19323, 0.201309, 0.213086, 0.229788, 0.252803, 0.283719, 0.324414, 0.377243, 0.445246, 0.532471, 0.644738, 0.791043, 1.02848", \
                            "0.283975, 0.294303, 0.309493, 0.331212, 0.361321, 0.401847, 0.455096, 0.523947, 0.612178, 0.724747, 0.86821, 1.05186, 1.2898", \
                            "0.425517, 0.438149, 0.457058, 0.484593, 0.523393, 0.576235, 0.646067, 0.736328, 0.851505, 0.997713, 1.18308, 1.41828, 1.7182");
                }
                receiver_capacitance1_rise ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000791743, 0.00125371, 0.00198524, 0.0031436, 0.00497784, 0.00788235, 0.0124816, 0.0197644, 0.0312967, 0.0495579, 0.0784742, 0.124263");
                    values ("0.00195241, 0.00197087, 0.00199416, 0.00202081, 0.00204806, 0.00207291, 0.00209335, 0.00210883, 0.00211984, 0.00212736, 0.00213236, 0.00213561, 0.00213771", \
                            "0.00204925, 0.00206407, 0.0020836, 0.00210713, 0.00213249, 0.00215674, 0.00217741, 0.00219346, 0.00220506, 0.00221306, 0.0022184, 0.00222189, 0.00222414", \
                            "0.00212711, 0.00213715, 0.00215109, 0.00216896, 0.00218958, 0.00221059, 0.00222949, 0.00224473, 0.00225604, 0.00226397, 0.00226932, 0.00227283, 0.00227511", \
                            "0.00219375, 0.00219915, 0.00220713, 0.00221824, 0.00223229, 0.002248, 0.00226335, 0.00227656, 0.00228683, 0.00229425, 0.00229936, 0.00230275, 0.00230497", \
                            "0.00225112, 0.002253, 0.00225611, 0.00226103, 0.00226822, 0.00227754, 0.00228796, 0.00229797, 0.0023064, 0.00231286, 0.00231747, 0.00232061, 0.0023227", \
                            "0.00229833, 0.00229798, 0.00229786, 0.00229834, 0.00229998, 0.00230326, 0.00230819, 0.00231408, 0.00231989, 0.00232485, 0.00232865, 0.00233137, 0.00233322", \
                            "0.00233671, 0.00233489, 0.00233265, 0.00233023, 0.00232804, 0.00232665, 0.00232662, 0.0023281, 0.00233063, 0.00233349, 0.00233608, 0.00233813, 0.00233961", \
                            "0.00237206, 0.00236894, 0.00236481, 0.00235975, 0.00235414, 0.00234862, 0.00234443, 0.00234191, 0.00234093, 0.00234116, 0.00234204, 0.00234305, 0.00234395", \
                            "0.00240636, 0.00240241, 0.00239705, 0.0023902, 0.00238214, 0.00237347, 0.00236513, 0.00235801, 0.00235272, 0.00234944, 0.00234796, 0.00234753, 0.00234754", \
                            "0.00243707, 0.00243289, 0.00242704, 0.00241934, 0.00240981, 0.00239892, 0.00238755, 0.0023768, 0.00236764, 0.00236064, 0.00235586, 0.00235295, 0.00235134", \
                            "0.00246232, 0.00245836, 0.00245283, 0.00244536, 0.00243576, 0.00242414, 0.00241107, 0.0023976, 0.002385, 0.0023743, 0.00236602, 0.00236016, 0.00235632", \
                            "0.00248294, 0.00247912, 0.0024739, 0.00246702, 0.00245822, 0.00244731, 0.00243433, 0.0024198, 0.00240488, 0.00239092, 0.00237906, 0.00236982, 0.00236315", \
                            "0.00250147, 0.00249746, 0.00249213, 0.00248535, 0.00247706, 0.00246712, 0.00245532, 0.00244154, 0.00242615, 0.00241027, 0.00239536, 0.00238262, 0.00237262");
                }
                receiver_capacitance2_rise ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000791743, 0.00125371, 0.00198524, 0.0031436, 0.00497784, 0.00788235, 0.0124816, 0.0197644, 0.0312967, 0.0495579, 0.0784742, 0.124263");
                    values ("0.00225434, 0.00226033, 0.00227082, 0.00228629, 0.00230498, 0.00232299, 0.00233672, 0.00234495, 0.00234857, 0.00234944, 0.00234907, 0.00234834, 0.00234765", \
                            "0.0023507, 0.00234202, 0.00233328, 0.00232616, 0.0023216, 0.00231902, 0.00231693, 0.0023142, 0.00231072, 0.00230704, 0.00230377, 0.00230119, 0.00229932", \
                            "0.00247462, 0.00245194, 0.00242436, 0.00239417, 0.00236475, 0.00233906, 0.00231836, 0.00230242, 0.00229047, 0.00228173, 0.00227554, 0.0022713, 0.00226846", \
                            "0.00256248, 0.00253482, 0.00250282, 0.00246215, 0.0024165, 0.00237183, 0.0023332, 0.00230362, 0.00228382, 0.0022701, 0.00226094, 0.00225496, 0.0022511", \
                            "0.00267066, 0.0026292, 0.00258039, 0.00252456, 0.00246894, 0.00241562, 0.00237023, 0.00233219, 0.00230271, 0.00228067, 0.00226468, 0.00225372, 0.00224646", \
                            "0.00286675, 0.00280395, 0.00272834, 0.00264432, 0.0025604, 0.00248378, 0.00241796, 0.00236602, 0.00232662, 0.00229788, 0.00227666, 0.00226108, 0.00224987", \
                            "0.00314588, 0.00308956, 0.00297921, 0.00284669, 0.00272021, 0.00260346, 0.00250457, 0.00242571, 0.00236699, 0.00232509, 0.00229563, 0.00227472, 0.00225944", \
                            "0.00316769, 0.00317044, 0.00316727, 0.00313065, 0.00298708, 0.00279723, 0.0026475, 0.00252723, 0.00243629, 0.00237118, 0.00232627, 0.0022957, 0.00227476", \
                            "0.00311862, 0.00312511, 0.00313383, 0.00314452, 0.00314989, 0.00309219, 0.00287048, 0.00268691, 0.0025494, 0.00244857, 0.00237703, 0.00232938, 0.00229776", \
                            "0.00307097, 0.00307793, 0.00308763, 0.0031004, 0.00311618, 0.00313317, 0.00312589, 0.00295026, 0.0027231, 0.00256966, 0.00245981, 0.00238347, 0.00233246", \
                            "0.0030311, 0.00303767, 0.00304687, 0.00305929, 0.00307537, 0.00309467, 0.00311608, 0.00312902, 0.0030157, 0.0027572, 0.00258987, 0.00247163, 0.00239074", \
                            "0.00299796, 0.0030043, 0.00301296, 0.00302438, 0.00303896, 0.00305705, 0.00307855, 0.00310253, 0.00312374, 0.00305953, 0.00279119, 0.00261061, 0.00248445", \
                            "0.00296747, 0.00297414, 0.00298301, 0.00299429, 0.00300807, 0.00302456, 0.00304414, 0.00306699, 0.00309245, 0.00311728, 0.00308683, 0.00282694, 0.00263195");
                }
                receiver_capacitance1_fall ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000791743, 0.00125371, 0.00198524, 0.0031436, 0.00497784, 0.00788235, 0.0124816, 0.0197644, 0.0312967, 0.0495579, 0.0784742, 0.124263");
                    values ("0.00196438, 0.00197342, 0.00198515, 0.00199901, 0.0020136, 0.00202722, 0.00203862, 0.00204731, 0.00205354, 0.00205781, 0.00206064, 0.0020625, 0.00206369", \
                            "0.00205552, 0.00206112, 0.00206885, 0.00207869, 0.00208991, 0.0021012, 0.00211123, 0.00211925, 0.00212517, 0.0021293, 0.00213207, 0.0021339, 0.00213508", \
                            "0.00212172, 0.00212448, 0.00212851, 0.00213409, 0.00214116, 0.00214907, 0.0021568, 0.00216346, 0.00216864, 0.00217239, 0.00217497, 0.0021767, 0.00217782", \
                            "0.00217053, 0.00217133, 0.00217266, 0.00217477, 0.00217792, 0.00218209, 0.00218685, 0.00219153, 0.00219553, 0.00219862, 0.00220085, 0.00220239, 0.00220341", \
                            "0.00220665, 0.00220623, 0.0022058, 0.00220555, 0.00220573, 0.0022066, 0.00220827, 0.00221053, 0.00221292, 0.00221505, 0.00221673, 0.00221796, 0.00221881", \
                            "0.00223478, 0.00223316, 0.00223114, 0.00222901, 0.00222718, 0.00222563, 0.00222469, 0.0022245, 0.00222502, 0.00222591, 0.00222678, 0.00222753, 0.0022281", \
                            "0.0022608, 0.00225847, 0.00225542, 0.0022517, 0.00224748, 0.00224316, 0.00223922, 0.00223608, 0.00223405, 0.00223329, 0.00223308, 0.00223314, 0.0022333", \
                            "0.00228422, 0.00228135, 0.00227754, 0.00227276, 0.00226711, 0.00226097, 0.00225485, 0.0022494, 0.00224495, 0.00224171, 0.00223963, 0.00223844, 0.0022378", \
                            "0.00230547, 0.00230212, 0.00229771, 0.00229225, 0.00228575, 0.00227841, 0.00227072, 0.00226325, 0.00225655, 0.00225102, 0.00224693, 0.00224409, 0.00224227", \
                            "0.00232651, 0.00232227, 0.00231692, 0.00231048, 0.00230308, 0.00229494, 0.00228627, 0.00227742, 0.00226894, 0.00226137, 0.00225512, 0.00225035, 0.00224697", \
                            "0.00235035, 0.00234473, 0.00233767, 0.00232942, 0.0023204, 0.00231103, 0.00230148, 0.00229179, 0.00228213, 0.00227294, 0.00226474, 0.00225794, 0.0022527", \
                            "0.00237901, 0.0023718, 0.00236264, 0.00235187, 0.00234019, 0.00232841, 0.00231708, 0.00230628, 0.00229582, 0.0022856, 0.0022759, 0.00226724, 0.00226002", \
                            "0.00241236, 0.0024039, 0.00239284, 0.00237944, 0.00236453, 0.00234932, 0.00233489, 0.00232179, 0.00230993, 0.00229887, 0.00228826, 0.00227822, 0.0022692");
                }
                receiver_capacitance2_fall ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000791743, 0.00125371, 0.00198524, 0.0031436, 0.00497784, 0.00788235, 0.0124816, 0.0197644, 0.0312967, 0.0495579, 0.0784742, 0.124263");
                    values ("0.00220348, 0.00220846, 0.00221517, 0.00222314, 0.00223123, 0.0022381, 0.00224299, 0.00224589, 0.00224719, 0.00224745, 0.0022472, 0.0022468, 0.00224642", \
                            "0.00224743, 0.00224523, 0.00224281, 0.00224038, 0.00223809, 0.00223595, 0.00223398, 0.00223216, 0.00223051, 0.00222903, 0.00222777, 0.00222678, 0.00222605", \
                            "0.0022994, 0.00229027, 0.00227927, 0.00226717, 0.0022551, 0.0022442, 0.00223518, 0.00222821, 0.00222308, 0.00221939, 0.00221682, 0.00221505, 0.00221388", \
                            "0.00235296, 0.00233763, 0.00232055, 0.00230024, 0.00228052, 0.00226144, 0.00224451, 0.00223144, 0.00222222, 0.00221608, 0.00221195, 0.00220923, 0.00220746", \
                            "0.00244317, 0.00241665, 0.00238525, 0.00235159, 0.00231882, 0.00228988, 0.00226585, 0.0022468, 0.00223248, 0.00222206, 0.00221471, 0.00220966, 0.00220631", \
                            "0.00259381, 0.00255138, 0.00250056, 0.00244505, 0.00238981, 0.00234085, 0.0023011, 0.00227065, 0.00224838, 0.00223257, 0.0022215, 0.00221376, 0.00220845", \
                            "0.00283785, 0.00276065, 0.00267612, 0.00258966, 0.00250365, 0.00242563, 0.00236128, 0.00231216, 0.00227658, 0.00225117, 0.00223385, 0.00222203, 0.00221403", \
                            "0.00311218, 0.00307717, 0.00299841, 0.00284982, 0.00268409, 0.00256126, 0.002459, 0.00237942, 0.00232129, 0.00228087, 0.00225375, 0.00223594, 0.00222345", \
                            "0.00314734, 0.00315016, 0.00314897, 0.00312602, 0.00302724, 0.00280237, 0.00261457, 0.00249048, 0.00239696, 0.00233053, 0.00228603, 0.00225639, 0.00223653", \
                            "0.00312349, 0.0031305, 0.00313935, 0.00314922, 0.00315438, 0.00311759, 0.00292855, 0.0026653, 0.00251812, 0.00241348, 0.00234011, 0.00229111, 0.00225885", \
                            "0.00308937, 0.00309871, 0.00311042, 0.00312409, 0.00313894, 0.00315323, 0.00314941, 0.00302195, 0.00271895, 0.00254393, 0.00242896, 0.00234952, 0.00229656", \
                            "0.00304474, 0.00305676, 0.003072, 0.00308992, 0.00310931, 0.00312882, 0.00314735, 0.00315765, 0.00308068, 0.00277839, 0.00256856, 0.00244422, 0.00235899", \
                            "0.002991, 0.0030051, 0.00302353, 0.00304585, 0.00307066, 0.00309594, 0.00311986, 0.00314131, 0.00315819, 0.00311627, 0.00284017, 0.00259279, 0.00245955");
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
