/* chargesheet inputs sha256 d9cc59a85118a797d1fa3d26f0f41756e94a0ce198f7e4f033b49519cdf7fcf5 */
/* chargesheet_sky130a_cs_inv_8__ss_100C_1v60: written by chargesheet (write/liberty.tcl).
   Header read from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib (sky130A), corner ss.
   Cells: cs_inv_8. */
library ("chargesheet_sky130a_cs_inv_8__ss_100C_1v60") {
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
    lu_table_template ("cs_del_13x17_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
        index_2 ("0.0005, 0.000802789, 0.00128894, 0.00206949, 0.00332273, 0.0053349, 0.00856559, 0.0137527, 0.022081, 0.0354528, 0.0569223, 0.0913931, 0.146739, 0.2356, 0.378274, 0.607349, 0.975145");
    }
    cell ("cs_inv_8") {
        area : 12.512;
        pin ("A") {
            direction : input;
            capacitance : 0.0163532;
            rise_capacitance : 0.0163532;
            fall_capacitance : 0.0157669;
            rise_capacitance_range (0.0145636, 0.0197799);
            fall_capacitance_range (0.0131308, 0.0189773);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.975145;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000802789, 0.00128894, 0.00206949, 0.00332273, 0.0053349, 0.00856559, 0.0137527, 0.022081, 0.0354528, 0.0569223, 0.0913931, 0.146739, 0.2356, 0.378274, 0.607349, 0.975145");
                    values ("0.0225473, 0.0229141, 0.0235064, 0.0244418, 0.0259147, 0.0282335, 0.0318405, 0.037454, 0.0461917, 0.0598872, 0.0815217, 0.115907, 0.170819, 0.258743, 0.399732, 0.625979, 0.989159", \
                            "0.0248933, 0.0252472, 0.0258167, 0.026722, 0.0281633, 0.0304402, 0.0340326, 0.0396564, 0.0484517, 0.062239, 0.0839695, 0.118439, 0.173415, 0.261384, 0.402405, 0.628672, 0.991864", \
                            "0.0294085, 0.0297435, 0.0302834, 0.0311442, 0.0325246, 0.0347235, 0.0382275, 0.0437865, 0.0525682, 0.0664011, 0.0882198, 0.122789, 0.177853, 0.26589, 0.406958, 0.633257, 0.99647", \
                            "0.0365664, 0.0370022, 0.0376865, 0.0387497, 0.0403088, 0.0425156, 0.0458955, 0.0512848, 0.059919, 0.0736863, 0.0955274, 0.130177, 0.185339, 0.273464, 0.4146, 0.640947, 1.00419", \
                            "0.0444008, 0.0449802, 0.045892, 0.0473084, 0.0494695, 0.0526987, 0.0573997, 0.0640449, 0.0728982, 0.086403, 0.108107, 0.142746, 0.197971, 0.286184, 0.427403, 0.653816, 1.01711", \
                            "0.0533641, 0.0541374, 0.055356, 0.0572468, 0.0601384, 0.0644666, 0.0707661, 0.0796646, 0.0918508, 0.108105, 0.12981, 0.164228, 0.21939, 0.307634, 0.44892, 0.675403, 1.03875", \
                            "0.0632265, 0.0642335, 0.0658188, 0.0682901, 0.0720869, 0.0778015, 0.0861819, 0.0980857, 0.114437, 0.136238, 0.164602, 0.201027, 0.255852, 0.343949, 0.485208, 0.711717, 1.07511", \
                            "0.073927, 0.0751885, 0.0771813, 0.0803009, 0.0851211, 0.0924355, 0.103272, 0.118865, 0.140562, 0.169748, 0.207852, 0.256546, 0.318001, 0.40562, 0.546578, 0.772946, 1.13629", \
                            "0.0850608, 0.0866096, 0.0890591, 0.0929044, 0.0988709, 0.107982, 0.121607, 0.141463, 0.16954, 0.207951, 0.258791, 0.324196, 0.406681, 0.509771, 0.650588, 0.876416, 1.23942", \
                            "0.0957375, 0.0976205, 0.100602, 0.10529, 0.112582, 0.123758, 0.140564, 0.165262, 0.200629, 0.24985, 0.316275, 0.403182, 0.513872, 0.652285, 0.824029, 1.05155, 1.41361", \
                            "0.103789, 0.106069, 0.109685, 0.115376, 0.124246, 0.137875, 0.158441, 0.188807, 0.232592, 0.294203, 0.37874, 0.491635, 0.638192, 0.823686, 1.0544, 1.33935, 1.70819", \
                            "0.105289, 0.108034, 0.112391, 0.119261, 0.129993, 0.146535, 0.171586, 0.208722, 0.262505, 0.338622, 0.444052, 0.587042, 0.776552, 1.02138, 1.33015, 1.71302, 2.18449", \
                            "0.093881, 0.097136, 0.102313, 0.110496, 0.123324, 0.143188, 0.173438, 0.218548, 0.284242, 0.377675, 0.507771, 0.685675, 0.924861, 1.24026, 1.64666, 2.15836, 2.79189");
                }
                rise_transition ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000802789, 0.00128894, 0.00206949, 0.00332273, 0.0053349, 0.00856559, 0.0137527, 0.022081, 0.0354528, 0.0569223, 0.0913931, 0.146739, 0.2356, 0.378274, 0.607349, 0.975145");
                    values ("0.0159197, 0.0163839, 0.0171277, 0.0183145, 0.0202448, 0.0233246, 0.0282621, 0.0361485, 0.0487269, 0.0687677, 0.100727, 0.151777, 0.233504, 0.364562, 0.574912, 0.912613, 1.4548", \
                            "0.0159636, 0.0164145, 0.0171569, 0.0183591, 0.0202736, 0.0233534, 0.0282836, 0.0361694, 0.0487484, 0.0687883, 0.100739, 0.151781, 0.233505, 0.364562, 0.574911, 0.912612, 1.4548", \
                            "0.0166146, 0.0169898, 0.0176233, 0.0186959, 0.020487, 0.0234578, 0.0283191, 0.0361696, 0.0487417, 0.0687847, 0.100739, 0.15178, 0.233503, 0.364561, 0.574911, 0.912612, 1.4548", \
                            "0.021508, 0.0217833, 0.0222455, 0.0230298, 0.0243369, 0.0265977, 0.0305039, 0.0372389, 0.0488345, 0.0687194, 0.100697, 0.151762, 0.233495, 0.364558, 0.574911, 0.912612, 1.4548", \
                            "0.0306197, 0.0310126, 0.0316491, 0.0326351, 0.0341089, 0.0357416, 0.0385241, 0.0437836, 0.0534338, 0.0706495, 0.100679, 0.151692, 0.233473, 0.364551, 0.574909, 0.912612, 1.4548", \
                            "0.0412047, 0.0417181, 0.0425174, 0.0437702, 0.0456857, 0.0485716, 0.0528328, 0.0589781, 0.0667329, 0.0807103, 0.106619, 0.15294, 0.233387, 0.364531, 0.574904, 0.912611, 1.4548", \
                            "0.055815, 0.0564968, 0.0575729, 0.0592511, 0.0618172, 0.0656511, 0.0712437, 0.0791606, 0.0901208, 0.105117, 0.126034, 0.165548, 0.237581, 0.364433, 0.57489, 0.912609, 1.4548", \
                            "0.0753358, 0.0762431, 0.0776781, 0.0799136, 0.0833392, 0.0885231, 0.0961116, 0.106847, 0.121505, 0.140985, 0.16665, 0.200921, 0.26192, 0.374608, 0.575036, 0.9126, 1.4548", \
                            "0.102231, 0.103377, 0.105189, 0.108047, 0.112487, 0.119253, 0.129301, 0.143739, 0.163675, 0.190132, 0.224221, 0.267815, 0.324426, 0.419459, 0.59651, 0.914008, 1.4548", \
                            "0.140809, 0.142212, 0.144444, 0.147961, 0.153457, 0.161915, 0.17466, 0.193336, 0.219738, 0.25554, 0.302091, 0.360783, 0.434255, 0.528062, 0.677033, 0.95598, 1.45957", \
                            "0.198141, 0.199821, 0.202494, 0.206723, 0.213358, 0.22364, 0.23929, 0.262552, 0.296118, 0.342859, 0.405367, 0.485549, 0.585223, 0.708201, 0.863381, 1.09837, 1.53862", \
                            "0.286196, 0.288156, 0.291281, 0.296245, 0.304074, 0.316293, 0.335061, 0.363281, 0.404605, 0.463329, 0.544048, 0.650904, 0.786848, 0.954427, 1.15923, 1.41512, 1.78804", \
                            "0.426286, 0.42847, 0.431965, 0.437547, 0.446425, 0.460434, 0.482252, 0.515567, 0.565144, 0.636809, 0.737367, 0.874226, 1.05424, 1.28226, 1.56208, 1.90199, 2.32352");
                }
                cell_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000802789, 0.00128894, 0.00206949, 0.00332273, 0.0053349, 0.00856559, 0.0137527, 0.022081, 0.0354528, 0.0569223, 0.0913931, 0.146739, 0.2356, 0.378274, 0.607349, 0.975145");
                    values ("0.0187975, 0.0190429, 0.0194308, 0.0200425, 0.0210074, 0.0225174, 0.0248641, 0.0285146, 0.0342105, 0.043188, 0.0574822, 0.080397, 0.117223, 0.176369, 0.271234, 0.423366, 0.667465", \
                            "0.0211647, 0.0214045, 0.0217929, 0.0224034, 0.0233721, 0.0248958, 0.0272722, 0.0309734, 0.0367434, 0.0458076, 0.0601871, 0.083175, 0.120056, 0.179234, 0.274116, 0.426257, 0.670362", \
                            "0.025609, 0.0258493, 0.0262329, 0.0268375, 0.0277952, 0.0293052, 0.0316781, 0.0354021, 0.0412282, 0.0503854, 0.0648727, 0.0879629, 0.124923, 0.184151, 0.27906, 0.431218, 0.675333", \
                            "0.0318267, 0.0321671, 0.0326981, 0.0335266, 0.0347953, 0.0366964, 0.0394726, 0.0432753, 0.0490922, 0.0582916, 0.0728705, 0.0960726, 0.13313, 0.192426, 0.287376, 0.439559, 0.68369", \
                            "0.0396005, 0.0400501, 0.040758, 0.0418595, 0.0435489, 0.0460823, 0.0497865, 0.0550436, 0.06228, 0.0719211, 0.0864802, 0.109738, 0.146879, 0.206249, 0.301251, 0.453469, 0.697624", \
                            "0.0495496, 0.0501418, 0.0510755, 0.0525313, 0.0547615, 0.0581152, 0.0630296, 0.0700211, 0.0796694, 0.0926016, 0.109553, 0.1328, 0.169919, 0.229328, 0.324381, 0.476641, 0.720827", \
                            "0.0621521, 0.0629278, 0.0641478, 0.0660503, 0.0689756, 0.0733804, 0.0798508, 0.0890873, 0.101873, 0.119069, 0.141622, 0.170702, 0.208725, 0.268011, 0.363059, 0.515345, 0.759555", \
                            "0.077804, 0.0788113, 0.0803999, 0.0828813, 0.0866958, 0.0924491, 0.100923, 0.11305, 0.129903, 0.152656, 0.182613, 0.221275, 0.2705, 0.333241, 0.428045, 0.580259, 0.824444", \
                            "0.0970269, 0.0983297, 0.100383, 0.103594, 0.108538, 0.116014, 0.127049, 0.142894, 0.164987, 0.194948, 0.234554, 0.285854, 0.351262, 0.433828, 0.537744, 0.689526, 0.933501", \
                            "0.12045, 0.12212, 0.124757, 0.128882, 0.135244, 0.144884, 0.159157, 0.179722, 0.208515, 0.247723, 0.299812, 0.367596, 0.454346, 0.564009, 0.701619, 0.873918, 1.11721", \
                            "0.149081, 0.151194, 0.154532, 0.159761, 0.167851, 0.180149, 0.198434, 0.224907, 0.262161, 0.313149, 0.381228, 0.470264, 0.584778, 0.730119, 0.912786, 1.14107, 1.42606", \
                            "0.184443, 0.187072, 0.191231, 0.197762, 0.207898, 0.223378, 0.246517, 0.280227, 0.327976, 0.393746, 0.482089, 0.598272, 0.748503, 0.940171, 1.1821, 1.48502, 1.86259", \
                            "0.229136, 0.232336, 0.23741, 0.245403, 0.257863, 0.277002, 0.305821, 0.348155, 0.408631, 0.492618, 0.606278, 0.756761, 0.952519, 1.20368, 1.52243, 1.92337, 2.42422");
                }
                fall_transition ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000802789, 0.00128894, 0.00206949, 0.00332273, 0.0053349, 0.00856559, 0.0137527, 0.022081, 0.0354528, 0.0569223, 0.0913931, 0.146739, 0.2356, 0.378274, 0.607349, 0.975145");
                    values ("0.0094105, 0.00968653, 0.0101175, 0.0108175, 0.0119413, 0.0137652, 0.0166932, 0.0214112, 0.0290088, 0.041233, 0.0608732, 0.0923617, 0.142707, 0.223083, 0.351521, 0.557189, 0.887074", \
                            "0.00942767, 0.00971361, 0.0101314, 0.0108318, 0.0119766, 0.0137871, 0.0167236, 0.0214596, 0.0290707, 0.0413108, 0.0609604, 0.0924452, 0.142772, 0.223121, 0.351536, 0.557192, 0.887075", \
                            "0.0104398, 0.0106713, 0.0110077, 0.011593, 0.0125656, 0.0141587, 0.0168889, 0.021544, 0.0291445, 0.0414043, 0.0610717, 0.0925553, 0.142861, 0.223173, 0.351557, 0.557197, 0.887074", \
                            "0.0146958, 0.0149112, 0.01522, 0.0156733, 0.01639, 0.0175906, 0.0197073, 0.0234837, 0.0301132, 0.0415982, 0.0611696, 0.0926673, 0.142953, 0.223229, 0.35158, 0.557202, 0.887075", \
                            "0.0204174, 0.0206986, 0.0211351, 0.0218359, 0.0228968, 0.0245092, 0.0269066, 0.030264, 0.0354471, 0.045121, 0.0624876, 0.0927166, 0.142996, 0.223263, 0.351595, 0.557205, 0.887076", \
                            "0.0287385, 0.0291078, 0.0296753, 0.0305683, 0.0319369, 0.0339869, 0.0370176, 0.041377, 0.0475425, 0.0559797, 0.0701806, 0.0965758, 0.143378, 0.223214, 0.351583, 0.557203, 0.887075", \
                            "0.0407287, 0.0411973, 0.0419429, 0.0430912, 0.0448594, 0.0475147, 0.0514133, 0.056986, 0.064772, 0.0754609, 0.0900488, 0.11156, 0.151946, 0.22488, 0.35148, 0.557185, 0.887074", \
                            "0.0581561, 0.0587627, 0.0597178, 0.0612057, 0.0634867, 0.0669185, 0.0719489, 0.0791519, 0.0891685, 0.102805, 0.12111, 0.1456, 0.179708, 0.241973, 0.356203, 0.557073, 0.887065", \
                            "0.0836697, 0.084454, 0.0856908, 0.0876108, 0.0905619, 0.0950017, 0.101526, 0.110849, 0.12382, 0.141426, 0.164915, 0.195909, 0.236787, 0.29186, 0.388545, 0.568166, 0.886959", \
                            "0.121611, 0.122611, 0.124189, 0.126654, 0.130451, 0.136191, 0.14465, 0.156767, 0.173623, 0.196482, 0.226883, 0.266776, 0.318771, 0.38665, 0.476419, 0.627441, 0.910626", \
                            "0.178701, 0.179962, 0.181958, 0.185087, 0.189935, 0.197304, 0.208242, 0.223998, 0.245992, 0.275822, 0.315392, 0.367132, 0.434211, 0.520858, 0.633132, 0.780294, 1.01717", \
                            "0.266457, 0.267996, 0.270442, 0.2743, 0.280327, 0.289588, 0.303505, 0.323807, 0.35244, 0.391493, 0.443319, 0.510842, 0.59797, 0.709915, 0.853591, 1.03877, 1.28034", \
                            "0.405617, 0.407373, 0.41018, 0.414653, 0.421734, 0.432816, 0.44983, 0.475229, 0.511816, 0.562535, 0.630453, 0.719076, 0.832987, 0.978539, 1.16434, 1.40174, 1.70655");
                }
                receiver_capacitance1_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000802789, 0.00128894, 0.00206949, 0.00332273, 0.0053349, 0.00856559, 0.0137527, 0.022081, 0.0354528, 0.0569223, 0.0913931, 0.146739, 0.2356, 0.378274, 0.607349, 0.975145");
                    values ("0.0120353, 0.0120714, 0.012127, 0.0122102, 0.01233, 0.0124928, 0.0126967, 0.012927, 0.0131584, 0.0133653, 0.0135321, 0.0136561, 0.0137428, 0.0138012, 0.0138393, 0.0138643, 0.0138809", \
                            "0.0137044, 0.0137324, 0.0137763, 0.0138435, 0.013944, 0.0140872, 0.014278, 0.0145088, 0.0147569, 0.0149921, 0.0151902, 0.0153421, 0.0154504, 0.0155241, 0.0155725, 0.0156038, 0.0156238", \
                            "0.0151362, 0.0151522, 0.0151777, 0.0152178, 0.01528, 0.0153737, 0.0155081, 0.0156856, 0.0158951, 0.0161113, 0.0163064, 0.0164631, 0.0165785, 0.0166585, 0.0167118, 0.0167464, 0.0167684", \
                            "0.0163089, 0.0163157, 0.0163266, 0.0163443, 0.0163727, 0.0164178, 0.0164878, 0.0165904, 0.0167269, 0.0168858, 0.0170449, 0.0171833, 0.0172908, 0.017368, 0.0174205, 0.0174551, 0.0174773", \
                            "0.0172127, 0.0172142, 0.0172167, 0.0172211, 0.0172287, 0.0172421, 0.0172658, 0.017306, 0.0173693, 0.0174572, 0.0175605, 0.0176628, 0.0177502, 0.0178171, 0.0178644, 0.0178964, 0.0179174", \
                            "0.0178852, 0.0178835, 0.0178809, 0.0178773, 0.0178725, 0.0178672, 0.0178629, 0.0178632, 0.0178735, 0.0179, 0.0179446, 0.0180016, 0.0180598, 0.01811, 0.0181484, 0.0181757, 0.0181942", \
                            "0.0183849, 0.018381, 0.0183748, 0.0183656, 0.0183523, 0.0183344, 0.0183118, 0.0182864, 0.0182623, 0.0182455, 0.0182418, 0.0182538, 0.0182777, 0.0183059, 0.0183316, 0.018352, 0.0183667", \
                            "0.0188125, 0.0188066, 0.0187975, 0.0187834, 0.0187626, 0.0187329, 0.0186928, 0.0186423, 0.0185849, 0.0185273, 0.0184841, 0.0184579, 0.0184472, 0.0184491, 0.0184577, 0.0184679, 0.0184768", \
                            "0.019168, 0.0191611, 0.0191504, 0.019134, 0.0191095, 0.019074, 0.0190249, 0.0189613, 0.0188851, 0.018802, 0.0187212, 0.0186516, 0.0185991, 0.0185664, 0.018553, 0.0185494, 0.0185498", \
                            "0.0194614, 0.0194543, 0.0194432, 0.0194261, 0.0194005, 0.0193632, 0.0193108, 0.0192412, 0.0191542, 0.0190535, 0.0189473, 0.0188462, 0.0187597, 0.0186937, 0.018649, 0.0186221, 0.0186076", \
                            "0.019694, 0.0196869, 0.019676, 0.0196592, 0.0196342, 0.0195981, 0.0195476, 0.0194799, 0.0193931, 0.0192879, 0.0191688, 0.0190451, 0.0189288, 0.0188298, 0.0187536, 0.0187, 0.0186655", \
                            "0.0198884, 0.0198809, 0.0198695, 0.0198521, 0.0198265, 0.0197901, 0.0197407, 0.0196762, 0.0195951, 0.0194958, 0.0193785, 0.0192472, 0.0191118, 0.0189847, 0.0188767, 0.018793, 0.0187332", \
                            "0.0200711, 0.020063, 0.0200505, 0.0200317, 0.0200039, 0.0199649, 0.0199126, 0.0198464, 0.0197665, 0.019673, 0.0195646, 0.0194399, 0.0193014, 0.0191583, 0.0190238, 0.0189092, 0.0188199");
                }
                receiver_capacitance2_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000802789, 0.00128894, 0.00206949, 0.00332273, 0.0053349, 0.00856559, 0.0137527, 0.022081, 0.0354528, 0.0569223, 0.0913931, 0.146739, 0.2356, 0.378274, 0.607349, 0.975145");
                    values ("0.0163567, 0.0163782, 0.0164139, 0.0164734, 0.0165716, 0.0167282, 0.0169599, 0.0172648, 0.0176077, 0.0179315, 0.0181901, 0.0183703, 0.0184845, 0.0185533, 0.0185939, 0.0186172, 0.0186302", \
                            "0.0180426, 0.0180272, 0.0180055, 0.0179777, 0.017948, 0.0179288, 0.0179425, 0.0180127, 0.018143, 0.0183031, 0.0184473, 0.018547, 0.0186016, 0.0186255, 0.0186336, 0.018635, 0.0186339", \
                            "0.0201187, 0.0200704, 0.0199967, 0.0198878, 0.0197345, 0.0195333, 0.0192952, 0.0190507, 0.0188389, 0.0186829, 0.0185764, 0.0184995, 0.0184382, 0.0183887, 0.0183506, 0.0183231, 0.0183043", \
                            "0.0218529, 0.0217797, 0.021669, 0.0215065, 0.0212807, 0.0209795, 0.0206029, 0.0201375, 0.0196398, 0.0191745, 0.0188002, 0.0185276, 0.0183347, 0.0182034, 0.0181165, 0.0180601, 0.0180241", \
                            "0.0236248, 0.0235059, 0.0233264, 0.023064, 0.0226958, 0.0222154, 0.0216382, 0.0209963, 0.0203528, 0.0197507, 0.0192337, 0.0188115, 0.0184859, 0.0182463, 0.0180815, 0.0179729, 0.017903", \
                            "0.0260253, 0.0258772, 0.025643, 0.0252862, 0.0247754, 0.0240907, 0.0232435, 0.0222933, 0.0213372, 0.0204577, 0.0197173, 0.0191383, 0.0187081, 0.0183977, 0.0181744, 0.0180135, 0.0179003", \
                            "0.0267555, 0.0267589, 0.0267573, 0.0267403, 0.0266679, 0.0264056, 0.025646, 0.0243252, 0.0229632, 0.0216883, 0.0205887, 0.0197258, 0.0190896, 0.0186405, 0.0183314, 0.0181182, 0.0179666", \
                            "0.026094, 0.0261046, 0.0261203, 0.0261463, 0.0261888, 0.0262481, 0.0263164, 0.0262716, 0.0254419, 0.0235986, 0.0220227, 0.0207447, 0.0197722, 0.0190871, 0.0186178, 0.0183056, 0.0180954", \
                            "0.0255778, 0.0255888, 0.0256048, 0.0256316, 0.0256732, 0.0257337, 0.0258183, 0.0259331, 0.0260618, 0.0259185, 0.0242358, 0.0223199, 0.0208912, 0.0198375, 0.019111, 0.0186268, 0.0183048", \
                            "0.0251464, 0.025158, 0.0251772, 0.0252056, 0.0252484, 0.0253104, 0.0253967, 0.0255119, 0.0256565, 0.0258252, 0.0259179, 0.0248302, 0.0225873, 0.021025, 0.0199096, 0.0191396, 0.0186357", \
                            "0.0247932, 0.0248052, 0.0248235, 0.0248517, 0.0248936, 0.0249535, 0.0250375, 0.0251497, 0.0252931, 0.0254668, 0.0256631, 0.0258359, 0.0252166, 0.0228478, 0.021167, 0.0199858, 0.0191846", \
                            "0.0244878, 0.0245009, 0.0245209, 0.0245504, 0.0245934, 0.0246543, 0.0247367, 0.0248437, 0.0249785, 0.0251428, 0.0253365, 0.0255516, 0.0257642, 0.0254472, 0.0231085, 0.0213144, 0.0200721", \
                            "0.0241982, 0.0242116, 0.0242323, 0.0242635, 0.0243095, 0.0243742, 0.0244609, 0.0245711, 0.0247045, 0.024859, 0.0250393, 0.025247, 0.0254776, 0.0257099, 0.0255826, 0.0233802, 0.0214664");
                }
                receiver_capacitance1_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000802789, 0.00128894, 0.00206949, 0.00332273, 0.0053349, 0.00856559, 0.0137527, 0.022081, 0.0354528, 0.0569223, 0.0913931, 0.146739, 0.2356, 0.378274, 0.607349, 0.975145");
                    values ("0.0123376, 0.0123531, 0.0123772, 0.0124142, 0.0124691, 0.0125468, 0.0126492, 0.0127715, 0.0129014, 0.0130232, 0.0131251, 0.0132029, 0.0132583, 0.013296, 0.0133208, 0.0133369, 0.0133472", \
                            "0.0140399, 0.0140485, 0.0140622, 0.0140837, 0.0141169, 0.0141668, 0.014238, 0.0143316, 0.0144415, 0.0145546, 0.0146565, 0.0147385, 0.0147991, 0.0148413, 0.0148695, 0.0148878, 0.0148996", \
                            "0.0153723, 0.0153759, 0.0153817, 0.0153909, 0.0154055, 0.0154284, 0.0154635, 0.0155148, 0.0155834, 0.0156639, 0.0157454, 0.0158172, 0.0158736, 0.0159144, 0.0159425, 0.015961, 0.015973", \
                            "0.0163313, 0.0163322, 0.0163336, 0.016336, 0.0163399, 0.0163464, 0.0163574, 0.0163755, 0.016404, 0.0164444, 0.0164934, 0.0165434, 0.0165873, 0.0166215, 0.0166461, 0.016663, 0.016674", \
                            "0.0169916, 0.0169906, 0.0169892, 0.016987, 0.0169841, 0.0169806, 0.016977, 0.0169747, 0.0169758, 0.0169835, 0.0169997, 0.017023, 0.0170487, 0.0170721, 0.0170906, 0.0171041, 0.0171133", \
                            "0.0174571, 0.0174542, 0.0174496, 0.0174427, 0.0174327, 0.0174187, 0.0174013, 0.0173831, 0.0173657, 0.0173505, 0.0173407, 0.0173386, 0.0173436, 0.0173527, 0.0173625, 0.0173708, 0.0173771", \
                            "0.0178317, 0.0178271, 0.0178201, 0.0178094, 0.0177939, 0.0177722, 0.017743, 0.0177073, 0.0176658, 0.0176231, 0.0175838, 0.0175526, 0.0175342, 0.017527, 0.0175255, 0.0175267, 0.0175287", \
                            "0.018133, 0.0181272, 0.0181182, 0.0181047, 0.0180849, 0.018057, 0.0180197, 0.0179728, 0.0179178, 0.0178581, 0.0177986, 0.0177447, 0.0177007, 0.0176689, 0.0176489, 0.0176378, 0.0176322", \
                            "0.0183872, 0.0183797, 0.0183683, 0.0183512, 0.0183266, 0.0182927, 0.0182482, 0.0181932, 0.0181286, 0.018057, 0.0179825, 0.0179102, 0.0178457, 0.0177926, 0.0177532, 0.0177264, 0.0177094", \
                            "0.0186322, 0.0186221, 0.0186068, 0.0185841, 0.0185517, 0.0185078, 0.018452, 0.0183856, 0.0183108, 0.0182302, 0.0181459, 0.018061, 0.0179802, 0.0179084, 0.0178494, 0.0178048, 0.0177734", \
                            "0.0189018, 0.0188889, 0.0188691, 0.0188397, 0.0187975, 0.01874, 0.0186668, 0.018581, 0.0184876, 0.0183921, 0.0182971, 0.0182033, 0.0181115, 0.018025, 0.0179484, 0.0178854, 0.0178371", \
                            "0.0192047, 0.0191897, 0.0191665, 0.0191315, 0.0190806, 0.0190099, 0.018918, 0.0188079, 0.0186873, 0.0185657, 0.0184502, 0.018343, 0.018242, 0.0181455, 0.0180553, 0.0179753, 0.0179092", \
                            "0.0195271, 0.0195115, 0.0194873, 0.0194503, 0.0193953, 0.0193167, 0.0192108, 0.0190789, 0.0189287, 0.0187735, 0.0186259, 0.0184932, 0.0183758, 0.0182693, 0.0181696, 0.0180767, 0.0179943");
                }
                receiver_capacitance2_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000802789, 0.00128894, 0.00206949, 0.00332273, 0.0053349, 0.00856559, 0.0137527, 0.022081, 0.0354528, 0.0569223, 0.0913931, 0.146739, 0.2356, 0.378274, 0.607349, 0.975145");
                    values ("0.0166375, 0.0166519, 0.0166748, 0.0167108, 0.0167666, 0.0168507, 0.0169704, 0.0171255, 0.0173006, 0.0174681, 0.0176036, 0.0176981, 0.0177569, 0.0177908, 0.0178096, 0.0178201, 0.0178258", \
                            "0.0175442, 0.0175473, 0.0175525, 0.017561, 0.0175752, 0.0175984, 0.0176353, 0.0176895, 0.0177591, 0.0178331, 0.0178972, 0.0179424, 0.0179685, 0.0179806, 0.0179848, 0.0179855, 0.0179849", \
                            "0.0184651, 0.0184481, 0.0184225, 0.0183857, 0.0183353, 0.0182711, 0.0181965, 0.0181188, 0.0180473, 0.0179892, 0.0179456, 0.0179133, 0.0178885, 0.0178688, 0.0178536, 0.0178424, 0.0178346", \
                            "0.0194873, 0.0194413, 0.0193729, 0.0192745, 0.0191411, 0.0189743, 0.0187723, 0.0185558, 0.0183428, 0.0181443, 0.0179834, 0.0178689, 0.0177861, 0.0177287, 0.0176903, 0.0176651, 0.0176488", \
                            "0.0210005, 0.0209134, 0.0207827, 0.0205934, 0.0203329, 0.0200002, 0.0196071, 0.0191928, 0.0187955, 0.018451, 0.0181726, 0.0179585, 0.0178002, 0.0176865, 0.0176095, 0.0175587, 0.017526", \
                            "0.0231107, 0.0229853, 0.0227957, 0.0225161, 0.0221231, 0.0216052, 0.0209766, 0.0202871, 0.0196095, 0.0190149, 0.0185401, 0.0181835, 0.0179281, 0.0177498, 0.0176273, 0.0175437, 0.0174875", \
                            "0.0254636, 0.025386, 0.025252, 0.0250133, 0.0245869, 0.0238685, 0.022897, 0.0218802, 0.0208716, 0.0199532, 0.0191972, 0.0186241, 0.0182067, 0.0179241, 0.0177374, 0.0176111, 0.0175259", \
                            "0.0259568, 0.0259602, 0.0259625, 0.0259598, 0.0259339, 0.0258237, 0.0254625, 0.0244687, 0.0227783, 0.0213637, 0.0202156, 0.0193272, 0.0186796, 0.0182334, 0.0179274, 0.0177329, 0.0176019", \
                            "0.025734, 0.0257459, 0.0257645, 0.0257925, 0.0258328, 0.0258942, 0.0259461, 0.0259248, 0.0254868, 0.0238476, 0.0217971, 0.0204487, 0.0194423, 0.0187323, 0.0182532, 0.0179361, 0.0177299", \
                            "0.0254432, 0.0254604, 0.0254867, 0.0255248, 0.025579, 0.0256522, 0.0257469, 0.02586, 0.0259635, 0.0258782, 0.0247261, 0.0222328, 0.0206539, 0.0195553, 0.018792, 0.0182825, 0.0179507", \
                            "0.0250685, 0.0250903, 0.0251238, 0.0251732, 0.0252439, 0.0253401, 0.0254618, 0.0256044, 0.0257612, 0.0259181, 0.0259948, 0.0252821, 0.0227001, 0.020845, 0.0196644, 0.0188541, 0.0183181", \
                            "0.0246044, 0.0246294, 0.0246701, 0.0247296, 0.0248157, 0.0249342, 0.0250878, 0.0252708, 0.0254708, 0.0256699, 0.0258626, 0.0260124, 0.0256081, 0.0231696, 0.0210272, 0.019773, 0.0189191", \
                            "0.0240992, 0.0241251, 0.0241653, 0.0242269, 0.0243184, 0.0244492, 0.0246253, 0.024845, 0.0250952, 0.0253542, 0.0256007, 0.0258223, 0.0260052, 0.0258008, 0.023613, 0.0212053, 0.0198824");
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
