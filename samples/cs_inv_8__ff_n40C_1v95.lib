/* chargesheet inputs sha256 b873c687f74a2420f5254fdc00737990445aac2a56777759da6760916f18bfe7 */
/* chargesheet_sky130a_cs_inv_8__ff_n40C_1v95: written by chargesheet (write/liberty.tcl).
   Header read from the kit's sky130_fd_sc_hd__ff_n40C_1v95.lib (sky130A), corner ff.
   Cells: cs_inv_8. */
library ("chargesheet_sky130a_cs_inv_8__ff_n40C_1v95") {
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
    nom_temperature : -40.000000000;
    nom_voltage : 1.9500000000;
    voltage_map ("KAPWR", 1.9500000000);
    voltage_map ("LOWLVPWR", 1.9500000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.9500000000);
    voltage_map ("VPWR", 1.9500000000);
    voltage_map ("VPWRIN", 1.9500000000);
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ff_n40C_1v95";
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
        index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
        index_2 ("0.0005, 0.00081841, 0.00133959, 0.00219267, 0.00358901, 0.00587456, 0.0096156, 0.015739, 0.0257619, 0.0421677, 0.0690209, 0.112975, 0.18492, 0.30268, 0.495433, 0.810935, 1.32735");
    }
    cell ("cs_inv_8") {
        area : 12.512;
        pin ("A") {
            direction : input;
            capacitance : 0.0163558;
            rise_capacitance : 0.0163558;
            fall_capacitance : 0.0160189;
            rise_capacitance_range (0.0141914, 0.0242601);
            fall_capacitance_range (0.0116738, 0.0199676);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 1.32735;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00081841, 0.00133959, 0.00219267, 0.00358901, 0.00587456, 0.0096156, 0.015739, 0.0257619, 0.0421677, 0.0690209, 0.112975, 0.18492, 0.30268, 0.495433, 0.810935, 1.32735");
                    values ("0.0162263, 0.0164921, 0.0169224, 0.0176315, 0.0187763, 0.0206362, 0.0236316, 0.0284447, 0.0361494, 0.048487, 0.0683215, 0.100391, 0.152525, 0.237574, 0.376582, 0.603979, 0.976102", \
                            "0.0180351, 0.0182906, 0.0187088, 0.0193829, 0.0204843, 0.0222725, 0.0251855, 0.0299217, 0.0375824, 0.0499282, 0.0698165, 0.101956, 0.154156, 0.239257, 0.378301, 0.605722, 0.977861", \
                            "0.0209722, 0.0212276, 0.0216391, 0.0223049, 0.0233729, 0.0250997, 0.0279108, 0.0325195, 0.0400667, 0.0523507, 0.072244, 0.104437, 0.156706, 0.241869, 0.380962, 0.608416, 0.980577", \
                            "0.0241973, 0.0245479, 0.025109, 0.025998, 0.0273841, 0.0294839, 0.0323731, 0.0368517, 0.0442119, 0.0563374, 0.0761482, 0.108341, 0.160658, 0.245886, 0.385035, 0.612532, 0.984722", \
                            "0.0278674, 0.0282894, 0.028963, 0.0300315, 0.0316957, 0.0342356, 0.0380092, 0.0434737, 0.050924, 0.0627816, 0.0823865, 0.114476, 0.166781, 0.252048, 0.39125, 0.618795, 0.991022", \
                            "0.0324024, 0.0328981, 0.033696, 0.034965, 0.0369521, 0.039998, 0.0445432, 0.0511301, 0.060415, 0.0730518, 0.0922896, 0.124119, 0.176291, 0.261523, 0.400747, 0.62833, 1.00059", \
                            "0.0383008, 0.0388624, 0.0397697, 0.041224, 0.0435192, 0.0470839, 0.0524796, 0.0603867, 0.0716029, 0.0870738, 0.107917, 0.139266, 0.191105, 0.276152, 0.415303, 0.642877, 1.01515", \
                            "0.0463421, 0.0469681, 0.0479775, 0.0495991, 0.0521734, 0.0562091, 0.0624105, 0.0716867, 0.0850966, 0.103798, 0.129165, 0.163001, 0.214212, 0.298817, 0.437699, 0.665137, 1.03736", \
                            "0.0574557, 0.058149, 0.0592704, 0.0610695, 0.0639376, 0.0684448, 0.0754199, 0.0860013, 0.101643, 0.123958, 0.154641, 0.195738, 0.250231, 0.333999, 0.472265, 0.699309, 1.0713", \
                            "0.0728157, 0.0735906, 0.0748422, 0.0768593, 0.0800705, 0.0851274, 0.0929592, 0.104879, 0.122684, 0.148667, 0.185289, 0.235055, 0.301074, 0.388642, 0.525754, 0.751921, 1.12333", \
                            "0.0942721, 0.0951372, 0.0965394, 0.0987995, 0.10241, 0.108106, 0.116945, 0.130405, 0.150531, 0.180134, 0.222792, 0.282274, 0.362318, 0.46775, 0.608615, 0.833139, 1.20329", \
                            "0.12473, 0.125688, 0.127245, 0.12976, 0.133793, 0.140186, 0.150158, 0.165403, 0.188226, 0.221796, 0.270509, 0.339942, 0.435806, 0.563773, 0.731479, 0.958743, 1.32651", \
                            "0.168806, 0.169851, 0.171551, 0.174308, 0.17875, 0.185839, 0.19699, 0.214182, 0.24008, 0.278241, 0.333591, 0.413043, 0.525274, 0.678897, 0.88263, 1.14872, 1.51684");
                }
                rise_transition ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00081841, 0.00133959, 0.00219267, 0.00358901, 0.00587456, 0.0096156, 0.015739, 0.0257619, 0.0421677, 0.0690209, 0.112975, 0.18492, 0.30268, 0.495433, 0.810935, 1.32735");
                    values ("0.0103808, 0.0107202, 0.0112702, 0.0122035, 0.0137196, 0.0162155, 0.0203138, 0.0270475, 0.0380379, 0.0559316, 0.0850345, 0.132443, 0.209834, 0.336377, 0.543439, 0.88234, 1.43704", \
                            "0.010633, 0.0109575, 0.0114919, 0.0123841, 0.0138582, 0.0163015, 0.020374, 0.0270705, 0.0380508, 0.0559388, 0.0850388, 0.132443, 0.209834, 0.336376, 0.543438, 0.882339, 1.43704", \
                            "0.0124509, 0.0127003, 0.0131194, 0.0138367, 0.0150464, 0.0171325, 0.0207355, 0.0271806, 0.0380655, 0.0559361, 0.0850353, 0.132441, 0.209832, 0.336376, 0.543438, 0.882339, 1.43704", \
                            "0.0161932, 0.0163942, 0.0167267, 0.0172834, 0.0182749, 0.0200182, 0.0231299, 0.0286917, 0.0385169, 0.0559309, 0.0850127, 0.13243, 0.209828, 0.336374, 0.543438, 0.88234, 1.43704", \
                            "0.0203511, 0.0207066, 0.0212683, 0.0221587, 0.0235838, 0.0253564, 0.0279223, 0.0326609, 0.0413961, 0.0571264, 0.0849899, 0.132398, 0.209817, 0.336372, 0.543437, 0.88234, 1.43704", \
                            "0.024744, 0.0251629, 0.0258221, 0.0268885, 0.0285447, 0.0310835, 0.0348957, 0.0401425, 0.0476206, 0.0616147, 0.0871006, 0.132371, 0.209791, 0.336365, 0.543436, 0.882339, 1.43704", \
                            "0.0304362, 0.0309171, 0.031705, 0.032956, 0.0349232, 0.0379602, 0.0425053, 0.0491146, 0.058516, 0.0711094, 0.0938959, 0.135561, 0.209756, 0.33635, 0.543434, 0.882339, 1.43704", \
                            "0.0381426, 0.0386732, 0.0395352, 0.0409335, 0.0431749, 0.0467078, 0.0521159, 0.0600753, 0.0713475, 0.0869251, 0.108149, 0.145621, 0.214163, 0.336295, 0.543426, 0.882338, 1.43704", \
                            "0.0491423, 0.0496899, 0.0505958, 0.0520768, 0.05449, 0.0583753, 0.0645059, 0.0738549, 0.0874386, 0.106277, 0.131753, 0.16683, 0.228763, 0.341973, 0.543385, 0.882336, 1.43704", \
                            "0.0651679, 0.0657493, 0.0666894, 0.0682333, 0.0707569, 0.0748553, 0.0814652, 0.0918948, 0.107722, 0.130418, 0.161351, 0.202544, 0.260109, 0.362796, 0.550168, 0.88232, 1.43704", \
                            "0.088764, 0.0893573, 0.0903271, 0.0919238, 0.0945393, 0.098817, 0.105772, 0.116937, 0.134468, 0.160851, 0.198181, 0.248287, 0.314347, 0.408815, 0.579373, 0.889805, 1.43704", \
                            "0.123812, 0.124414, 0.125404, 0.127033, 0.129719, 0.134143, 0.141392, 0.153144, 0.171887, 0.201059, 0.244478, 0.305097, 0.385487, 0.490899, 0.646437, 0.930038, 1.4445", \
                            "0.176511, 0.177106, 0.178088, 0.17971, 0.182401, 0.186872, 0.19429, 0.206483, 0.226195, 0.2574, 0.305497, 0.37627, 0.473816, 0.601981, 0.769744, 1.02702, 1.49881");
                }
                cell_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00081841, 0.00133959, 0.00219267, 0.00358901, 0.00587456, 0.0096156, 0.015739, 0.0257619, 0.0421677, 0.0690209, 0.112975, 0.18492, 0.30268, 0.495433, 0.810935, 1.32735");
                    values ("0.0110136, 0.0111424, 0.0113491, 0.0116789, 0.0122136, 0.0130566, 0.0143879, 0.0164872, 0.0198181, 0.025171, 0.0338567, 0.0480735, 0.0714271, 0.109776, 0.172603, 0.275394, 0.443565", \
                            "0.0123435, 0.0124971, 0.0127391, 0.0131039, 0.0136676, 0.0145395, 0.0158871, 0.0179955, 0.0213421, 0.0267156, 0.0354306, 0.0496753, 0.073053, 0.111418, 0.174252, 0.277046, 0.44522", \
                            "0.0134901, 0.0136786, 0.0139831, 0.0144655, 0.0152096, 0.0163446, 0.0180206, 0.0203923, 0.0237876, 0.0291712, 0.0379057, 0.0521805, 0.0755842, 0.113968, 0.176812, 0.27961, 0.447786", \
                            "0.0144847, 0.0147203, 0.0151008, 0.0157017, 0.0166378, 0.0180587, 0.0201564, 0.0231616, 0.0273574, 0.0330471, 0.041777, 0.0560632, 0.0794868, 0.117886, 0.180739, 0.283542, 0.45172", \
                            "0.0152628, 0.0155484, 0.0160109, 0.0167436, 0.0178905, 0.019644, 0.0222529, 0.0259991, 0.0312226, 0.038328, 0.0478158, 0.0620612, 0.085471, 0.123869, 0.186723, 0.289527, 0.457706", \
                            "0.0157039, 0.0160495, 0.016603, 0.0174837, 0.0188611, 0.0209767, 0.0241451, 0.0287483, 0.0352214, 0.0440363, 0.0558073, 0.0713384, 0.0946425, 0.132987, 0.195819, 0.298612, 0.466785", \
                            "0.0154758, 0.0158882, 0.0165538, 0.0176094, 0.0192625, 0.0217995, 0.0256043, 0.0311576, 0.0390442, 0.0499098, 0.0644581, 0.0836307, 0.108745, 0.146902, 0.209644, 0.312393, 0.480543", \
                            "0.0139204, 0.0144179, 0.0152155, 0.0164849, 0.0184713, 0.021521, 0.02609, 0.0327667, 0.0422562, 0.0554433, 0.0733132, 0.0969539, 0.127835, 0.168234, 0.230711, 0.333333, 0.50141", \
                            "0.0100234, 0.0106164, 0.0115757, 0.0130973, 0.0154789, 0.019141, 0.0246332, 0.0326595, 0.0440746, 0.0599504, 0.0816213, 0.110618, 0.148644, 0.198027, 0.262974, 0.365252, 0.53314", \
                            "0.0021414, 0.0028475, 0.0039852, 0.0057938, 0.0086419, 0.0130299, 0.019631, 0.0292956, 0.043058, 0.0621931, 0.0883144, 0.123496, 0.170129, 0.230909, 0.309506, 0.414122, 0.58154", \
                            "-0.0120487, -0.0112202, -0.0098822, -0.0077473, -0.0043783, 0.0008389, 0.0087261, 0.0203269, 0.0369086, 0.060008, 0.0915351, 0.133985, 0.190612, 0.265143, 0.361846, 0.486568, 0.655634", \
                            "-0.0360321, -0.0350767, -0.0335312, -0.0310531, -0.0271245, -0.021002, -0.0116731, 0.0021523, 0.0220445, 0.0498876, 0.0879839, 0.139264, 0.207636, 0.298232, 0.416856, 0.570253, 0.767741", \
                            "-0.074995, -0.073918, -0.072172, -0.069359, -0.064872, -0.057819, -0.046956, -0.030675, -0.007006, 0.026391, 0.072332, 0.134333, 0.216969, 0.326425, 0.470779, 0.659021, 0.901848");
                }
                fall_transition ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00081841, 0.00133959, 0.00219267, 0.00358901, 0.00587456, 0.0096156, 0.015739, 0.0257619, 0.0421677, 0.0690209, 0.112975, 0.18492, 0.30268, 0.495433, 0.810935, 1.32735");
                    values ("0.00468923, 0.00479508, 0.00501311, 0.00536191, 0.00593892, 0.00685351, 0.00844543, 0.0110682, 0.0154205, 0.0226035, 0.0344435, 0.0539097, 0.0857844, 0.13781, 0.222625, 0.361039, 0.587299", \
                            "0.00570846, 0.00581478, 0.00599611, 0.00622876, 0.0067168, 0.00749943, 0.00888754, 0.0112646, 0.0155057, 0.0226434, 0.0344873, 0.0539507, 0.0858199, 0.137835, 0.222635, 0.361042, 0.5873", \
                            "0.00752444, 0.00764383, 0.00787695, 0.00818049, 0.00869583, 0.00940907, 0.0105766, 0.0126187, 0.016333, 0.0229246, 0.0345492, 0.0539997, 0.0858629, 0.137864, 0.222648, 0.361045, 0.5873", \
                            "0.00966299, 0.00980899, 0.0100894, 0.0104864, 0.0111213, 0.0120854, 0.0135371, 0.0156466, 0.0187965, 0.0246209, 0.0352338, 0.0540634, 0.0859033, 0.137892, 0.222661, 0.361048, 0.5873", \
                            "0.0125148, 0.0127138, 0.0130183, 0.0135145, 0.0142858, 0.0154727, 0.0172284, 0.0197924, 0.0234851, 0.0286715, 0.0380031, 0.0552338, 0.0859358, 0.137904, 0.222668, 0.36105, 0.587301", \
                            "0.0164243, 0.0166562, 0.0170177, 0.0176042, 0.0185156, 0.0199263, 0.0220527, 0.025161, 0.0295621, 0.0357058, 0.044288, 0.05945, 0.0876114, 0.137875, 0.222655, 0.361047, 0.5873", \
                            "0.0218609, 0.0221293, 0.0225528, 0.023235, 0.0243025, 0.0259521, 0.0284452, 0.032131, 0.0374261, 0.0447829, 0.0548754, 0.0688928, 0.0937866, 0.140047, 0.222587, 0.361032, 0.587299", \
                            "0.0294697, 0.0297781, 0.0302765, 0.0310668, 0.0323161, 0.0342422, 0.0371515, 0.0414454, 0.047676, 0.0564969, 0.0685932, 0.0849704, 0.107789, 0.148923, 0.225193, 0.36097, 0.587292", \
                            "0.040246, 0.0406022, 0.0411659, 0.0420764, 0.0435236, 0.0457647, 0.0491722, 0.0541981, 0.0614674, 0.0718124, 0.086285, 0.105934, 0.132314, 0.169519, 0.237748, 0.363846, 0.587261", \
                            "0.0557785, 0.0561766, 0.0568178, 0.0578596, 0.0595044, 0.062085, 0.0660382, 0.0719181, 0.0804358, 0.0925214, 0.109483, 0.132982, 0.16463, 0.206893, 0.267803, 0.381259, 0.590095", \
                            "0.0785487, 0.078976, 0.0796666, 0.0808008, 0.082621, 0.0855162, 0.0900277, 0.0968462, 0.10682, 0.121009, 0.140849, 0.168408, 0.206294, 0.256981, 0.324469, 0.424741, 0.613687", \
                            "0.112438, 0.11287, 0.113571, 0.114729, 0.116633, 0.119741, 0.124716, 0.132447, 0.144009, 0.160661, 0.183994, 0.21625, 0.260744, 0.321511, 0.402347, 0.509876, 0.676042", \
                            "0.163689, 0.16407, 0.164707, 0.165778, 0.167604, 0.170693, 0.175853, 0.184246, 0.197292, 0.216611, 0.244051, 0.282031, 0.334109, 0.405587, 0.502656, 0.631218, 0.80236");
                }
                receiver_capacitance1_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00081841, 0.00133959, 0.00219267, 0.00358901, 0.00587456, 0.0096156, 0.015739, 0.0257619, 0.0421677, 0.0690209, 0.112975, 0.18492, 0.30268, 0.495433, 0.810935, 1.32735");
                    values ("0.0123263, 0.0123568, 0.012405, 0.0124794, 0.0125897, 0.0127438, 0.012941, 0.013166, 0.0133914, 0.0135899, 0.0137465, 0.01386, 0.0139374, 0.0139882, 0.0140206, 0.0140414, 0.0140544", \
                            "0.0139311, 0.0139515, 0.0139842, 0.0140365, 0.0141178, 0.014239, 0.014407, 0.0146161, 0.0148437, 0.0150587, 0.0152374, 0.0153716, 0.0154653, 0.0155276, 0.0155677, 0.015593, 0.0156091", \
                            "0.0154318, 0.0154398, 0.0154532, 0.015476, 0.0155147, 0.0155792, 0.0156808, 0.015826, 0.0160061, 0.0161961, 0.0163677, 0.0165042, 0.0166031, 0.0166704, 0.0167142, 0.0167421, 0.0167596", \
                            "0.0167882, 0.0167859, 0.0167828, 0.0167796, 0.0167785, 0.0167849, 0.0168093, 0.0168647, 0.0169586, 0.0170821, 0.0172122, 0.017327, 0.0174157, 0.0174786, 0.0175207, 0.0175478, 0.017565", \
                            "0.0179784, 0.0179686, 0.0179535, 0.0179311, 0.0178999, 0.0178602, 0.0178181, 0.017786, 0.0177807, 0.0178115, 0.017871, 0.0179401, 0.0180023, 0.0180504, 0.0180843, 0.0181069, 0.0181215", \
                            "0.0190098, 0.0189943, 0.01897, 0.018933, 0.0188787, 0.018804, 0.0187095, 0.0186041, 0.0185081, 0.0184434, 0.0184164, 0.0184209, 0.0184411, 0.0184641, 0.0184834, 0.0184975, 0.0185071", \
                            "0.0198436, 0.0198251, 0.0197963, 0.0197527, 0.0196887, 0.0195988, 0.0194795, 0.0193324, 0.0191707, 0.0190178, 0.0188973, 0.0188239, 0.0187887, 0.0187764, 0.0187743, 0.0187754, 0.0187774", \
                            "0.0204766, 0.0204522, 0.0204146, 0.0203588, 0.0202798, 0.0201748, 0.020045, 0.0198967, 0.0197214, 0.0195285, 0.019341, 0.0191922, 0.0190907, 0.0190294, 0.0189961, 0.0189781, 0.0189686", \
                            "0.0210608, 0.0210303, 0.0209846, 0.0209146, 0.0208114, 0.0206734, 0.0205023, 0.0203122, 0.0201169, 0.0199247, 0.0197272, 0.019532, 0.0193662, 0.0192521, 0.0191787, 0.0191341, 0.0191077", \
                            "0.021618, 0.0215856, 0.0215344, 0.0214548, 0.0213389, 0.0211768, 0.0209677, 0.020725, 0.0204724, 0.0202351, 0.0200233, 0.0198261, 0.0196322, 0.0194658, 0.0193453, 0.0192672, 0.0192178", \
                            "0.0221148, 0.0220852, 0.0220385, 0.0219642, 0.0218514, 0.0216863, 0.0214607, 0.0211809, 0.0208714, 0.0205682, 0.0202993, 0.0200748, 0.019877, 0.0196849, 0.0195217, 0.0194023, 0.0193224", \
                            "0.0225114, 0.0224886, 0.0224521, 0.0223933, 0.0223, 0.0221558, 0.0219449, 0.02166, 0.0213167, 0.0209535, 0.0206146, 0.0203274, 0.0200942, 0.0198948, 0.019708, 0.0195495, 0.0194331", \
                            "0.0227937, 0.022779, 0.0227548, 0.0227149, 0.0226486, 0.0225408, 0.0223719, 0.0221211, 0.0217849, 0.0213889, 0.0209853, 0.020623, 0.0203263, 0.0200928, 0.019896, 0.0197137, 0.0195603");
                }
                receiver_capacitance2_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00081841, 0.00133959, 0.00219267, 0.00358901, 0.00587456, 0.0096156, 0.015739, 0.0257619, 0.0421677, 0.0690209, 0.112975, 0.18492, 0.30268, 0.495433, 0.810935, 1.32735");
                    values ("0.0191209, 0.0190835, 0.019028, 0.0189512, 0.0188562, 0.0187606, 0.018699, 0.0187081, 0.018794, 0.0189221, 0.0190454, 0.0191373, 0.019196, 0.0192299, 0.0192485, 0.019258, 0.0192669", \
                            "0.0218558, 0.0217804, 0.0216672, 0.0214958, 0.021249, 0.0209211, 0.0205338, 0.0201484, 0.0198259, 0.0195979, 0.01945, 0.0193535, 0.0192875, 0.0192414, 0.0192095, 0.0191881, 0.0191756", \
                            "0.0238689, 0.0237553, 0.0235808, 0.0233214, 0.0229472, 0.0224629, 0.0218735, 0.0212121, 0.0205539, 0.0199773, 0.019522, 0.0191959, 0.0189752, 0.0188312, 0.01874, 0.0186831, 0.0186483", \
                            "0.025817, 0.0256596, 0.0254161, 0.0250527, 0.024535, 0.0238424, 0.022993, 0.0220508, 0.0211078, 0.0202564, 0.0195676, 0.0190576, 0.0187029, 0.0184661, 0.018312, 0.0182132, 0.0181507", \
                            "0.0276808, 0.0275872, 0.0274122, 0.0270772, 0.026464, 0.0255336, 0.024432, 0.0232094, 0.0219587, 0.0208094, 0.0198597, 0.0191409, 0.0186373, 0.0182939, 0.0180731, 0.0179318, 0.0178419", \
                            "0.0269908, 0.0270209, 0.0270649, 0.0271214, 0.0271681, 0.0270799, 0.0264415, 0.0248252, 0.0232054, 0.0217362, 0.0204836, 0.0195113, 0.0188131, 0.018337, 0.0180266, 0.0178284, 0.0177034", \
                            "0.0257132, 0.0257493, 0.0258057, 0.0258923, 0.0260224, 0.0262087, 0.0264385, 0.0264577, 0.0251819, 0.0230606, 0.0214669, 0.0201865, 0.0192385, 0.0185804, 0.018145, 0.0178642, 0.0176873", \
                            "0.0247691, 0.0248116, 0.024877, 0.0249749, 0.0251149, 0.0253045, 0.0255485, 0.0258518, 0.0261212, 0.0253003, 0.0228561, 0.0211857, 0.0199206, 0.0190214, 0.0184129, 0.0180168, 0.0177645", \
                            "0.0239192, 0.0239703, 0.0240504, 0.0241709, 0.0243432, 0.0245764, 0.0248667, 0.025198, 0.0255534, 0.0258883, 0.0252516, 0.0226321, 0.02093, 0.0197001, 0.0188519, 0.0182906, 0.0179304", \
                            "0.0230904, 0.0231446, 0.0232309, 0.0233616, 0.0235558, 0.0238262, 0.0241748, 0.0245803, 0.0250051, 0.025416, 0.0257734, 0.0251143, 0.022384, 0.02071, 0.0195129, 0.018715, 0.018197", \
                            "0.0223427, 0.0223931, 0.0224717, 0.0225947, 0.022782, 0.0230575, 0.0234326, 0.0238985, 0.0244136, 0.0249207, 0.0253735, 0.0257235, 0.0249017, 0.0221176, 0.0204838, 0.0193534, 0.0186044", \
                            "0.0217383, 0.0217753, 0.0218365, 0.021934, 0.0220893, 0.022329, 0.0226805, 0.0231552, 0.0237273, 0.0243323, 0.0248979, 0.0253771, 0.0257012, 0.0246003, 0.0218412, 0.0202714, 0.0192062", \
                            "0.0213043, 0.0213293, 0.0213704, 0.0214377, 0.0215473, 0.0217252, 0.0220065, 0.0224245, 0.0229861, 0.0236455, 0.024316, 0.0249174, 0.0254079, 0.025684, 0.0242122, 0.021569, 0.0200734");
                }
                receiver_capacitance1_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00081841, 0.00133959, 0.00219267, 0.00358901, 0.00587456, 0.0096156, 0.015739, 0.0257619, 0.0421677, 0.0690209, 0.112975, 0.18492, 0.30268, 0.495433, 0.810935, 1.32735");
                    values ("0.0130021, 0.0130071, 0.0130151, 0.0130281, 0.0130493, 0.0130826, 0.0131325, 0.013201, 0.0132835, 0.0133688, 0.0134453, 0.0135061, 0.0135501, 0.0135802, 0.0136, 0.0136126, 0.0136208", \
                            "0.0145943, 0.0145963, 0.0145995, 0.0146049, 0.014614, 0.0146294, 0.014655, 0.0146951, 0.0147514, 0.0148191, 0.0148876, 0.0149472, 0.0149931, 0.0150258, 0.0150477, 0.015062, 0.015071", \
                            "0.0158792, 0.0158794, 0.0158798, 0.0158806, 0.0158823, 0.0158859, 0.0158934, 0.015908, 0.0159342, 0.0159738, 0.0160222, 0.0160708, 0.0161123, 0.0161437, 0.0161657, 0.0161803, 0.0161897", \
                            "0.0168513, 0.0168506, 0.0168495, 0.0168478, 0.0168454, 0.0168425, 0.0168394, 0.016838, 0.0168413, 0.0168535, 0.0168765, 0.0169067, 0.0169373, 0.0169633, 0.0169828, 0.0169964, 0.0170054", \
                            "0.0175569, 0.0175557, 0.0175537, 0.0175507, 0.0175461, 0.0175396, 0.0175307, 0.0175202, 0.0175096, 0.0175023, 0.0175025, 0.0175118, 0.0175274, 0.0175443, 0.0175589, 0.0175699, 0.0175776", \
                            "0.0180643, 0.0180627, 0.01806, 0.0180558, 0.0180493, 0.0180396, 0.0180256, 0.0180076, 0.017986, 0.0179652, 0.017949, 0.0179401, 0.0179398, 0.017945, 0.0179523, 0.0179592, 0.0179646", \
                            "0.0184266, 0.0184247, 0.0184215, 0.0184165, 0.0184088, 0.0183975, 0.0183819, 0.0183604, 0.0183332, 0.0183018, 0.0182697, 0.0182423, 0.0182243, 0.0182167, 0.0182155, 0.0182172, 0.0182195", \
                            "0.01868, 0.018678, 0.0186748, 0.0186699, 0.0186623, 0.0186507, 0.0186341, 0.0186109, 0.0185811, 0.0185455, 0.018506, 0.0184671, 0.0184337, 0.0184096, 0.0183958, 0.0183888, 0.0183856", \
                            "0.0188604, 0.0188584, 0.0188554, 0.0188504, 0.0188428, 0.0188315, 0.018815, 0.0187922, 0.018762, 0.0187249, 0.0186819, 0.0186362, 0.0185924, 0.0185553, 0.0185284, 0.0185109, 0.0185011", \
                            "0.0189893, 0.0189873, 0.0189843, 0.0189794, 0.0189717, 0.0189604, 0.0189446, 0.0189226, 0.0188934, 0.0188567, 0.0188133, 0.0187649, 0.0187152, 0.0186689, 0.0186304, 0.018602, 0.0185831", \
                            "0.0190862, 0.0190845, 0.0190818, 0.0190775, 0.0190708, 0.0190607, 0.019046, 0.0190253, 0.0189978, 0.0189628, 0.0189207, 0.0188724, 0.0188204, 0.0187683, 0.0187209, 0.0186821, 0.0186535", \
                            "0.0191588, 0.0191572, 0.0191547, 0.0191508, 0.0191447, 0.0191355, 0.0191219, 0.019103, 0.0190775, 0.019045, 0.0190053, 0.018959, 0.0189074, 0.0188531, 0.0187998, 0.0187523, 0.0187139", \
                            "0.0192129, 0.0192115, 0.0192093, 0.0192057, 0.0192003, 0.019192, 0.0191798, 0.0191627, 0.0191396, 0.0191099, 0.0190733, 0.01903, 0.0189807, 0.0189268, 0.0188711, 0.0188175, 0.0187704");
                }
                receiver_capacitance2_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00081841, 0.00133959, 0.00219267, 0.00358901, 0.00587456, 0.0096156, 0.015739, 0.0257619, 0.0421677, 0.0690209, 0.112975, 0.18492, 0.30268, 0.495433, 0.810935, 1.32735");
                    values ("0.0184431, 0.0184439, 0.0184452, 0.0184472, 0.0184509, 0.0184581, 0.0184735, 0.0185056, 0.0185612, 0.0186356, 0.0187124, 0.0187762, 0.0188215, 0.0188504, 0.018868, 0.0188784, 0.0188842", \
                            "0.0192484, 0.0192411, 0.0192299, 0.0192132, 0.0191897, 0.0191588, 0.0191221, 0.0190854, 0.0190589, 0.019051, 0.0190594, 0.0190735, 0.0190852, 0.019092, 0.019095, 0.019096, 0.019096", \
                            "0.0199502, 0.0199243, 0.0198852, 0.0198281, 0.0197492, 0.0196504, 0.0195329, 0.0194065, 0.0192852, 0.0191774, 0.019094, 0.0190364, 0.0189984, 0.0189732, 0.0189564, 0.0189452, 0.018938", \
                            "0.0207764, 0.0207176, 0.020629, 0.020501, 0.0203278, 0.0201128, 0.0198701, 0.019622, 0.0193942, 0.0191938, 0.019031, 0.0189024, 0.0188128, 0.0187536, 0.0187157, 0.0186916, 0.0186765", \
                            "0.0220101, 0.0219129, 0.021765, 0.0215489, 0.0212514, 0.0208741, 0.0204423, 0.020002, 0.0195999, 0.0192674, 0.0190094, 0.0188168, 0.0186781, 0.0185812, 0.018516, 0.0184735, 0.0184465", \
                            "0.0235774, 0.0234489, 0.0232515, 0.0229586, 0.0225458, 0.0220059, 0.0213659, 0.020691, 0.0200607, 0.019532, 0.0191246, 0.0188303, 0.0186247, 0.0184844, 0.0183903, 0.0183281, 0.0182876", \
                            "0.0255562, 0.0254209, 0.0251938, 0.0248197, 0.0242387, 0.0234795, 0.0226252, 0.0217062, 0.0208095, 0.0200342, 0.0194299, 0.0189933, 0.0186912, 0.018486, 0.0183507, 0.0182626, 0.0182056", \
                            "0.0265837, 0.0265601, 0.0265121, 0.0264103, 0.0261779, 0.025639, 0.0245229, 0.0230893, 0.0218829, 0.0208211, 0.0199583, 0.0193205, 0.0188783, 0.0185848, 0.0183938, 0.0182672, 0.0181856", \
                            "0.026559, 0.0265623, 0.0265674, 0.0265739, 0.0265746, 0.0265328, 0.0262972, 0.0253835, 0.0234727, 0.0219342, 0.0207646, 0.0198621, 0.019222, 0.0187892, 0.0185097, 0.0183327, 0.0182171", \
                            "0.026453, 0.0264575, 0.0264619, 0.0264715, 0.026485, 0.0265049, 0.0265238, 0.0264554, 0.0258002, 0.0237067, 0.0218836, 0.0206637, 0.0197616, 0.0191368, 0.0187239, 0.0184601, 0.0182952", \
                            "0.0263939, 0.0263985, 0.0264049, 0.0264146, 0.0264285, 0.0264469, 0.0264721, 0.026504, 0.0264933, 0.0259594, 0.0237349, 0.0217574, 0.0205315, 0.0196502, 0.0190544, 0.0186686, 0.0184209", \
                            "0.0263568, 0.0263592, 0.0263639, 0.0263713, 0.026382, 0.0263972, 0.0264199, 0.0264552, 0.026498, 0.0265101, 0.0259895, 0.0235913, 0.0215953, 0.0203903, 0.0195421, 0.0189792, 0.0186162", \
                            "0.026322, 0.0263247, 0.026329, 0.0263351, 0.026345, 0.0263593, 0.0263799, 0.0264084, 0.0264459, 0.0264979, 0.0265217, 0.0259355, 0.0233286, 0.0214149, 0.0202474, 0.0194396, 0.0189086");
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
