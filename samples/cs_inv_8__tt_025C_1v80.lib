/* chargesheet inputs sha256 92d57816ac556cb6e5737aca054759a711c5a9db5f912fe1fd7a72e1d751d06c */
/* chargesheet_sky130a_cs_inv_8__tt_025C_1v80: written by chargesheet (write/liberty.tcl).
   Header read from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib (sky130A), corner tt.
   Cells: cs_inv_8. */
library ("chargesheet_sky130a_cs_inv_8__tt_025C_1v80") {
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
    lu_table_template ("cs_del_13x17_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
        index_2 ("0.0005, 0.000813686, 0.00132417, 0.00215492, 0.00350685, 0.00570695, 0.00928732, 0.0151139, 0.024596, 0.0400268, 0.0651384, 0.106004, 0.172509, 0.280736, 0.456861, 0.743483, 1.20992");
    }
    cell ("cs_inv_8") {
        area : 12.512;
        pin ("A") {
            direction : input;
            capacitance : 0.0161759;
            rise_capacitance : 0.0161759;
            fall_capacitance : 0.015659;
            rise_capacitance_range (0.0143786, 0.020933);
            fall_capacitance_range (0.0123701, 0.0188865);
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
                cell_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000813686, 0.00132417, 0.00215492, 0.00350685, 0.00570695, 0.00928732, 0.0151139, 0.024596, 0.0400268, 0.0651384, 0.106004, 0.172509, 0.280736, 0.456861, 0.743483, 1.20992");
                    values ("0.0182331, 0.0185299, 0.0190104, 0.0197856, 0.0210396, 0.0230396, 0.0262219, 0.0312597, 0.039231, 0.0518954, 0.0721543, 0.10476, 0.157508, 0.2431, 0.382209, 0.608472, 0.976612", \
                            "0.0200577, 0.0203458, 0.0208103, 0.0215602, 0.0227699, 0.0247197, 0.0278496, 0.0328567, 0.0408372, 0.0535528, 0.0738817, 0.106557, 0.159363, 0.244996, 0.384134, 0.610416, 0.978567", \
                            "0.0231348, 0.0234083, 0.0238517, 0.0245708, 0.0257327, 0.0276162, 0.0306621, 0.035588, 0.0435195, 0.0562397, 0.0766194, 0.109368, 0.162242, 0.24793, 0.387107, 0.613416, 0.981584", \
                            "0.0273711, 0.0277262, 0.0282918, 0.0291809, 0.0304482, 0.0323417, 0.035306, 0.0400963, 0.0478978, 0.0605417, 0.0809186, 0.113716, 0.16666, 0.252414, 0.391643, 0.617988, 0.98618", \
                            "0.0318185, 0.0322575, 0.0329527, 0.0340478, 0.03574, 0.0383001, 0.0420698, 0.0472904, 0.054917, 0.0673766, 0.0876512, 0.120438, 0.173427, 0.259245, 0.398534, 0.624925, 0.99315", \
                            "0.0370399, 0.0375801, 0.038441, 0.039794, 0.0418886, 0.0450571, 0.0497189, 0.0563796, 0.0656335, 0.0781544, 0.0981852, 0.130847, 0.183813, 0.269666, 0.409009, 0.63545, 1.00371", \
                            "0.0431667, 0.0438213, 0.0448665, 0.0465175, 0.0490812, 0.0529792, 0.0587433, 0.0669995, 0.078464, 0.0939715, 0.114634, 0.146996, 0.199805, 0.285612, 0.42497, 0.65145, 1.01975", \
                            "0.0505988, 0.0513687, 0.0526044, 0.0545617, 0.0576212, 0.0623105, 0.0693241, 0.0794702, 0.0936697, 0.112921, 0.138423, 0.172054, 0.224493, 0.310089, 0.449359, 0.675823, 1.04414", \
                            "0.059944, 0.0608325, 0.0622582, 0.0645219, 0.0680843, 0.0735894, 0.0819113, 0.0941416, 0.111512, 0.135333, 0.167016, 0.208338, 0.262619, 0.347746, 0.486718, 0.713025, 1.08128", \
                            "0.071861, 0.07288, 0.0745159, 0.0771215, 0.0812208, 0.0875886, 0.097286, 0.111702, 0.132513, 0.161581, 0.200784, 0.252168, 0.318414, 0.405719, 0.544055, 0.769926, 1.13792", \
                            "0.0871337, 0.0883037, 0.0901832, 0.0931805, 0.0979098, 0.105265, 0.116494, 0.13327, 0.157743, 0.192495, 0.2403, 0.303895, 0.386316, 0.491736, 0.63214, 0.857111, 1.22446", \
                            "0.106982, 0.108324, 0.110482, 0.113928, 0.119376, 0.127868, 0.140863, 0.160331, 0.188852, 0.229716, 0.286863, 0.364454, 0.466534, 0.597722, 0.764651, 0.990873, 1.35692", \
                            "0.133205, 0.134737, 0.137204, 0.14115, 0.147405, 0.157187, 0.17221, 0.194789, 0.227957, 0.275648, 0.342901, 0.435753, 0.560467, 0.723102, 0.930832, 1.19432, 1.55994");
                }
                rise_transition ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000813686, 0.00132417, 0.00215492, 0.00350685, 0.00570695, 0.00928732, 0.0151139, 0.024596, 0.0400268, 0.0651384, 0.106004, 0.172509, 0.280736, 0.456861, 0.743483, 1.20992");
                    values ("0.0120943, 0.0124849, 0.0130979, 0.0141051, 0.0157433, 0.0184354, 0.0228043, 0.0299109, 0.04142, 0.0600255, 0.0901013, 0.138794, 0.217808, 0.346244, 0.555186, 0.895186, 1.44848", \
                            "0.0122096, 0.0125699, 0.0131866, 0.0141781, 0.0158126, 0.0184739, 0.0228374, 0.0299314, 0.0414387, 0.0600384, 0.090108, 0.138796, 0.217808, 0.346243, 0.555186, 0.895186, 1.44848", \
                            "0.0131677, 0.0134907, 0.0139912, 0.0148309, 0.0162337, 0.0187216, 0.0229418, 0.0299617, 0.0414447, 0.0600413, 0.0901099, 0.138796, 0.217806, 0.346243, 0.555186, 0.895186, 1.44848", \
                            "0.0164478, 0.016703, 0.0171024, 0.0177762, 0.0189339, 0.0209462, 0.0244842, 0.030653, 0.0415116, 0.0600182, 0.0900934, 0.138789, 0.217803, 0.346241, 0.555185, 0.895186, 1.44848", \
                            "0.0219571, 0.0223041, 0.0227969, 0.0234073, 0.024311, 0.025865, 0.0287244, 0.0339958, 0.043528, 0.0604417, 0.0900369, 0.138761, 0.217794, 0.346239, 0.555184, 0.895187, 1.44848", \
                            "0.0271601, 0.0275629, 0.0281972, 0.0292043, 0.0307667, 0.0331519, 0.0367092, 0.0410369, 0.0490997, 0.0640987, 0.0911204, 0.138688, 0.21777, 0.346233, 0.555183, 0.895185, 1.44848", \
                            "0.0339967, 0.034486, 0.0352579, 0.0364938, 0.0384014, 0.0412881, 0.0455731, 0.051768, 0.0601695, 0.0729069, 0.0969119, 0.140561, 0.217697, 0.346218, 0.55518, 0.895185, 1.44848", \
                            "0.0426817, 0.043277, 0.0442324, 0.045738, 0.0480893, 0.0516643, 0.0569613, 0.0645504, 0.0751225, 0.0896959, 0.110416, 0.149341, 0.220426, 0.346163, 0.555173, 0.895184, 1.44848", \
                            "0.0540209, 0.0547129, 0.0558329, 0.0576181, 0.0604157, 0.0647542, 0.0712797, 0.0807156, 0.0938539, 0.111586, 0.135411, 0.16967, 0.233332, 0.349706, 0.555142, 0.895182, 1.44848", \
                            "0.0693806, 0.0701637, 0.0714237, 0.0734555, 0.0767027, 0.081778, 0.0895452, 0.101046, 0.117373, 0.139521, 0.168694, 0.207155, 0.263526, 0.368201, 0.559307, 0.895169, 1.44848", \
                            "0.0908464, 0.0917234, 0.0931376, 0.0954137, 0.0990563, 0.104806, 0.113739, 0.127264, 0.14701, 0.174505, 0.211039, 0.25828, 0.319849, 0.412602, 0.585226, 0.899557, 1.44848", \
                            "0.12132, 0.122284, 0.123845, 0.126366, 0.13041, 0.136841, 0.146915, 0.162374, 0.185445, 0.218593, 0.263952, 0.323201, 0.398823, 0.496789, 0.649909, 0.935083, 1.45245", \
                            "0.165282, 0.166332, 0.168033, 0.170791, 0.175237, 0.182348, 0.193575, 0.21097, 0.237279, 0.275927, 0.330591, 0.404248, 0.499162, 0.619302, 0.774936, 1.0285, 1.49996");
                }
                cell_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000813686, 0.00132417, 0.00215492, 0.00350685, 0.00570695, 0.00928732, 0.0151139, 0.024596, 0.0400268, 0.0651384, 0.106004, 0.172509, 0.280736, 0.456861, 0.743483, 1.20992");
                    values ("0.013954, 0.0141268, 0.0144023, 0.0148393, 0.0155458, 0.0166571, 0.0184089, 0.0211579, 0.0255016, 0.0324378, 0.0436354, 0.0618532, 0.0915839, 0.140063, 0.218952, 0.347234, 0.555885", \
                            "0.0156349, 0.0158046, 0.0160758, 0.0165181, 0.0172167, 0.0183306, 0.0200867, 0.0228573, 0.0272342, 0.034215, 0.0454605, 0.0637195, 0.0934825, 0.141981, 0.220882, 0.349169, 0.557823", \
                            "0.018056, 0.0182677, 0.0185978, 0.0191221, 0.0198966, 0.0210525, 0.0228265, 0.0256025, 0.0300009, 0.0370223, 0.0483186, 0.0666325, 0.0964372, 0.144963, 0.223878, 0.352173, 0.560831", \
                            "0.0205734, 0.0208344, 0.0212541, 0.021908, 0.0229234, 0.0244607, 0.0267183, 0.0299219, 0.0343825, 0.0414165, 0.0527532, 0.0711195, 0.100973, 0.149532, 0.228465, 0.35677, 0.565435", \
                            "0.0233643, 0.0236908, 0.0242164, 0.0250373, 0.0263124, 0.028241, 0.0310784, 0.0351299, 0.0407399, 0.0482735, 0.0596043, 0.0779961, 0.107889, 0.156479, 0.235433, 0.36375, 0.572423", \
                            "0.0264141, 0.0268184, 0.0274665, 0.0284867, 0.0300697, 0.0324729, 0.0360211, 0.0411006, 0.0481392, 0.0576373, 0.0701792, 0.0885213, 0.118408, 0.167012, 0.245982, 0.374311, 0.582992", \
                            "0.0296666, 0.0301628, 0.0309545, 0.0322056, 0.0341492, 0.0371082, 0.0414976, 0.0478079, 0.0566022, 0.0684864, 0.0841941, 0.104661, 0.134423, 0.182982, 0.261944, 0.390277, 0.598963", \
                            "0.0329008, 0.0335065, 0.0344712, 0.035994, 0.038364, 0.0419788, 0.0473549, 0.0551207, 0.0660054, 0.0808098, 0.10042, 0.125957, 0.158913, 0.20726, 0.286144, 0.41445, 0.623123", \
                            "0.0356703, 0.0364056, 0.0375747, 0.0394257, 0.0423086, 0.0467058, 0.0532587, 0.0627525, 0.0761134, 0.0943987, 0.11879, 0.150631, 0.191672, 0.24435, 0.322953, 0.451143, 0.659754", \
                            "0.0371557, 0.0380443, 0.0394636, 0.0417103, 0.0452067, 0.0505545, 0.0585329, 0.0701098, 0.0864427, 0.108889, 0.139018, 0.178605, 0.229739, 0.295176, 0.37917, 0.507007, 0.715434", \
                            "0.0361966, 0.0372636, 0.038971, 0.0416766, 0.045902, 0.0523788, 0.062065, 0.0761556, 0.0960821, 0.123536, 0.160532, 0.209447, 0.27301, 0.354506, 0.458308, 0.592301, 0.800251", \
                            "0.03103, 0.0323039, 0.0343437, 0.0375696, 0.0426348, 0.050424, 0.0621191, 0.0792024, 0.10345, 0.136953, 0.182218, 0.242307, 0.320886, 0.422193, 0.5514, 0.715477, 0.929713", \
                            "0.018936, 0.020435, 0.02284, 0.026666, 0.032677, 0.041959, 0.05597, 0.07655, 0.105914, 0.146672, 0.201933, 0.275499, 0.372087, 0.497391, 0.658017, 0.862141, 1.12086");
                }
                fall_transition ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000813686, 0.00132417, 0.00215492, 0.00350685, 0.00570695, 0.00928732, 0.0151139, 0.024596, 0.0400268, 0.0651384, 0.106004, 0.172509, 0.280736, 0.456861, 0.743483, 1.20992");
                    values ("0.0062327, 0.0063999, 0.00670309, 0.00716736, 0.00796801, 0.00926304, 0.0113988, 0.0149005, 0.0206113, 0.0299682, 0.0452476, 0.0701475, 0.1106, 0.176145, 0.282334, 0.454654, 0.734775", \
                            "0.00642689, 0.00660568, 0.00688946, 0.00734664, 0.00810961, 0.0093669, 0.0114665, 0.0149302, 0.0206554, 0.0300128, 0.045299, 0.0701976, 0.110642, 0.176171, 0.282345, 0.454657, 0.734775", \
                            "0.00806142, 0.00819987, 0.0083861, 0.0087621, 0.00935471, 0.0103898, 0.0121753, 0.0152853, 0.0207603, 0.0300663, 0.04536, 0.0702633, 0.110696, 0.176205, 0.282359, 0.45466, 0.734775", \
                            "0.0106643, 0.0108344, 0.0111011, 0.0115332, 0.0122268, 0.0131642, 0.0146254, 0.0172519, 0.0220113, 0.0305117, 0.0454316, 0.0703268, 0.110753, 0.176241, 0.282374, 0.454664, 0.734776", \
                            "0.013854, 0.0140443, 0.0143956, 0.0149211, 0.0157459, 0.0169889, 0.0188814, 0.0216226, 0.0255657, 0.0329635, 0.0464754, 0.070394, 0.110795, 0.17627, 0.282387, 0.454667, 0.734776", \
                            "0.018133, 0.0183855, 0.0187975, 0.019444, 0.0204517, 0.0219815, 0.0242527, 0.0275422, 0.0322516, 0.03881, 0.0505024, 0.0721964, 0.110814, 0.176269, 0.282389, 0.454668, 0.734776", \
                            "0.023868, 0.024189, 0.024686, 0.0254769, 0.0267016, 0.0285719, 0.0313385, 0.0353326, 0.0409575, 0.0487862, 0.0595976, 0.0783909, 0.113502, 0.176213, 0.282361, 0.454662, 0.734776", \
                            "0.0316778, 0.032053, 0.032652, 0.0335983, 0.0350756, 0.0373256, 0.0406812, 0.0455428, 0.0523788, 0.0617798, 0.0746097, 0.0921899, 0.122753, 0.179941, 0.282255, 0.45464, 0.734773", \
                            "0.0424135, 0.0428601, 0.0435748, 0.0447056, 0.046466, 0.0491594, 0.053187, 0.0590391, 0.0673311, 0.0787713, 0.0942238, 0.115008, 0.143432, 0.193511, 0.287123, 0.454546, 0.734766", \
                            "0.0573216, 0.0578538, 0.0587021, 0.0600411, 0.0621482, 0.06537, 0.0701884, 0.0772122, 0.0871871, 0.101037, 0.119833, 0.144904, 0.178295, 0.224219, 0.306694, 0.460483, 0.734715", \
                            "0.0783188, 0.0789461, 0.0799491, 0.0815396, 0.0840361, 0.0878723, 0.0936361, 0.102058, 0.11403, 0.130678, 0.153415, 0.183905, 0.224209, 0.277552, 0.351915, 0.48821, 0.741431", \
                            "0.108186, 0.108904, 0.110063, 0.111938, 0.114862, 0.119394, 0.126256, 0.136349, 0.150749, 0.170778, 0.198139, 0.23503, 0.284045, 0.348402, 0.43329, 0.554256, 0.780007", \
                            "0.151454, 0.152254, 0.153548, 0.155632, 0.158957, 0.164187, 0.172233, 0.184238, 0.201545, 0.225711, 0.258684, 0.303093, 0.362413, 0.440686, 0.542988, 0.677733, 0.875709");
                }
                receiver_capacitance1_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000813686, 0.00132417, 0.00215492, 0.00350685, 0.00570695, 0.00928732, 0.0151139, 0.024596, 0.0400268, 0.0651384, 0.106004, 0.172509, 0.280736, 0.456861, 0.743483, 1.20992");
                    values ("0.0121897, 0.012223, 0.0122751, 0.0123546, 0.012471, 0.0126316, 0.0128347, 0.0130644, 0.0132935, 0.0134953, 0.0136549, 0.0137712, 0.0138509, 0.0139035, 0.0139375, 0.0139595, 0.0139735", \
                            "0.0136732, 0.0136984, 0.0137385, 0.0138012, 0.0138965, 0.0140347, 0.0142208, 0.0144464, 0.014687, 0.0149114, 0.0150966, 0.0152354, 0.0153324, 0.0153971, 0.0154389, 0.0154655, 0.0154826", \
                            "0.0150136, 0.0150283, 0.015052, 0.0150901, 0.0151506, 0.0152439, 0.0153796, 0.01556, 0.0157708, 0.0159839, 0.0161711, 0.0163175, 0.0164227, 0.016494, 0.0165406, 0.0165702, 0.0165889", \
                            "0.0161824, 0.016188, 0.0161974, 0.0162133, 0.0162402, 0.0162856, 0.0163594, 0.0164707, 0.016619, 0.0167876, 0.0169502, 0.0170861, 0.0171881, 0.0172591, 0.0173063, 0.0173367, 0.0173559", \
                            "0.017166, 0.0171654, 0.0171647, 0.0171646, 0.0171666, 0.0171744, 0.0171945, 0.0172369, 0.0173106, 0.0174135, 0.0175294, 0.0176379, 0.0177254, 0.0177894, 0.017833, 0.0178617, 0.0178801", \
                            "0.0179768, 0.0179718, 0.0179641, 0.0179528, 0.0179373, 0.0179182, 0.0178986, 0.0178862, 0.0178919, 0.0179243, 0.0179812, 0.0180489, 0.0181121, 0.0181625, 0.0181989, 0.0182236, 0.0182397", \
                            "0.018653, 0.018644, 0.0186298, 0.0186084, 0.0185776, 0.0185359, 0.0184858, 0.0184326, 0.0183849, 0.018355, 0.0183511, 0.0183701, 0.0184007, 0.0184316, 0.018457, 0.0184755, 0.0184881", \
                            "0.019248, 0.0192363, 0.0192181, 0.0191902, 0.0191489, 0.0190907, 0.0190135, 0.0189204, 0.0188208, 0.0187293, 0.018666, 0.0186348, 0.018627, 0.0186328, 0.018643, 0.0186527, 0.0186603", \
                            "0.0197331, 0.01972, 0.0196995, 0.0196682, 0.0196219, 0.0195559, 0.0194664, 0.0193541, 0.0192224, 0.0190881, 0.0189678, 0.0188758, 0.018818, 0.0187894, 0.0187792, 0.0187768, 0.0187772", \
                            "0.0201268, 0.0201111, 0.020087, 0.0200514, 0.0199988, 0.0199279, 0.0198348, 0.0197184, 0.0195779, 0.0194187, 0.0192574, 0.0191167, 0.0190107, 0.0189406, 0.0188995, 0.0188773, 0.0188659", \
                            "0.0205023, 0.0204821, 0.020451, 0.0204048, 0.0203385, 0.0202495, 0.0201381, 0.0200081, 0.0198648, 0.0197064, 0.0195313, 0.0193565, 0.0192058, 0.019092, 0.0190157, 0.0189683, 0.0189403", \
                            "0.0208918, 0.0208687, 0.0208328, 0.0207766, 0.0206972, 0.0205887, 0.0204508, 0.0202907, 0.0201212, 0.0199501, 0.0197748, 0.0195905, 0.0194096, 0.019255, 0.0191389, 0.01906, 0.0190099", \
                            "0.0212763, 0.0212525, 0.0212152, 0.0211578, 0.0210724, 0.0209518, 0.0207928, 0.0206013, 0.0203925, 0.0201851, 0.0199909, 0.0198056, 0.0196171, 0.0194342, 0.0192794, 0.019164, 0.0190852");
                }
                receiver_capacitance2_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000813686, 0.00132417, 0.00215492, 0.00350685, 0.00570695, 0.00928732, 0.0151139, 0.024596, 0.0400268, 0.0651384, 0.106004, 0.172509, 0.280736, 0.456861, 0.743483, 1.20992");
                    values ("0.0175781, 0.0175729, 0.0175681, 0.0175683, 0.0175848, 0.0176388, 0.0177567, 0.0179525, 0.0182046, 0.0184604, 0.0186709, 0.0188184, 0.0189106, 0.0189646, 0.0189953, 0.0190121, 0.0190232", \
                            "0.0195955, 0.0195538, 0.0194909, 0.0194003, 0.0192795, 0.0191378, 0.0190027, 0.0189145, 0.0188971, 0.0189348, 0.0189875, 0.0190256, 0.0190426, 0.019045, 0.019041, 0.0190356, 0.0190301", \
                            "0.0217061, 0.0216357, 0.0215275, 0.021372, 0.0211435, 0.0208258, 0.0204432, 0.0200291, 0.0196433, 0.0193352, 0.0191123, 0.0189566, 0.0188478, 0.0187723, 0.018721, 0.018687, 0.0186649", \
                            "0.0232674, 0.0231629, 0.0230034, 0.0227687, 0.0224387, 0.0219984, 0.0214572, 0.0208563, 0.0202519, 0.0196892, 0.0192217, 0.0188748, 0.018635, 0.0184776, 0.0183772, 0.0183143, 0.0182754", \
                            "0.0251107, 0.0249584, 0.0247249, 0.0243798, 0.0238947, 0.0232576, 0.022489, 0.0216419, 0.0208004, 0.0200418, 0.0194122, 0.0189352, 0.0185949, 0.0183566, 0.0181971, 0.018092, 0.018024", \
                            "0.0272026, 0.0270718, 0.0268443, 0.0264517, 0.0258199, 0.0249661, 0.0239433, 0.0228065, 0.0216647, 0.0206321, 0.0197802, 0.0191288, 0.0186642, 0.0183467, 0.0181345, 0.0179933, 0.0178992", \
                            "0.0271445, 0.0271599, 0.0271792, 0.0271923, 0.0271531, 0.0268948, 0.0260067, 0.024447, 0.0229553, 0.0215859, 0.0204325, 0.0195456, 0.0189055, 0.0184669, 0.0181761, 0.0179871, 0.0178628", \
                            "0.0261756, 0.0261994, 0.026237, 0.0262956, 0.026384, 0.0265097, 0.0266321, 0.0264022, 0.0248499, 0.0229653, 0.0214448, 0.0202357, 0.0193521, 0.0187387, 0.0183303, 0.0180653, 0.0178946", \
                            "0.0254298, 0.0254528, 0.0254884, 0.0255428, 0.0256265, 0.0257477, 0.0259175, 0.02614, 0.0262509, 0.0250753, 0.0228504, 0.0212478, 0.0200448, 0.0191933, 0.0186151, 0.0182363, 0.0179938", \
                            "0.0248589, 0.0248853, 0.0249253, 0.0249862, 0.025074, 0.0251942, 0.0253541, 0.0255573, 0.0258129, 0.0260402, 0.0250989, 0.0226851, 0.021052, 0.0198581, 0.0190475, 0.0185117, 0.018166", \
                            "0.0243067, 0.0243395, 0.0243913, 0.0244674, 0.0245778, 0.0247262, 0.0249121, 0.0251286, 0.0253707, 0.0256441, 0.0259023, 0.0249868, 0.0224709, 0.0208484, 0.019693, 0.0189302, 0.0184321", \
                            "0.0237148, 0.0237537, 0.0238136, 0.0239035, 0.0240345, 0.0242147, 0.0244436, 0.0247099, 0.0249935, 0.0252786, 0.0255707, 0.0258202, 0.0247771, 0.0222301, 0.0206467, 0.0195526, 0.0188234", \
                            "0.0231029, 0.0231427, 0.0232055, 0.0233011, 0.0234435, 0.0236447, 0.0239092, 0.0242278, 0.0245748, 0.0249187, 0.0252403, 0.0255462, 0.025771, 0.0244888, 0.0219821, 0.0204546, 0.0194153");
                }
                receiver_capacitance1_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000813686, 0.00132417, 0.00215492, 0.00350685, 0.00570695, 0.00928732, 0.0151139, 0.024596, 0.0400268, 0.0651384, 0.106004, 0.172509, 0.280736, 0.456861, 0.743483, 1.20992");
                    values ("0.0126495, 0.0126585, 0.0126729, 0.0126957, 0.0127311, 0.0127841, 0.0128584, 0.0129528, 0.0130585, 0.0131616, 0.0132498, 0.0133179, 0.0133664, 0.0133993, 0.0134208, 0.0134345, 0.0134434", \
                            "0.014152, 0.0141567, 0.0141643, 0.0141766, 0.0141963, 0.0142276, 0.014275, 0.0143419, 0.0144258, 0.0145168, 0.0146018, 0.0146717, 0.0147237, 0.0147599, 0.014784, 0.0147995, 0.0148094", \
                            "0.0153804, 0.0153823, 0.0153854, 0.0153905, 0.0153989, 0.0154128, 0.0154356, 0.0154715, 0.0155233, 0.0155882, 0.0156569, 0.0157191, 0.0157686, 0.0158046, 0.0158292, 0.0158453, 0.0158557", \
                            "0.0163235, 0.0163237, 0.0163242, 0.0163251, 0.0163268, 0.0163301, 0.0163367, 0.0163492, 0.0163715, 0.016406, 0.0164501, 0.0164965, 0.0165375, 0.0165695, 0.0165924, 0.0166079, 0.016618", \
                            "0.0170202, 0.0170193, 0.017018, 0.0170161, 0.0170135, 0.0170101, 0.0170067, 0.0170045, 0.0170061, 0.0170151, 0.0170337, 0.0170598, 0.0170877, 0.0171124, 0.0171315, 0.017145, 0.0171541", \
                            "0.0175224, 0.0175207, 0.0175181, 0.0175142, 0.0175084, 0.0175006, 0.0174902, 0.0174782, 0.0174661, 0.017457, 0.0174543, 0.0174602, 0.0174726, 0.0174872, 0.0175005, 0.0175109, 0.0175182", \
                            "0.0179008, 0.0178984, 0.0178945, 0.0178884, 0.0178792, 0.0178662, 0.0178481, 0.017825, 0.0177987, 0.0177727, 0.0177537, 0.0177419, 0.0177381, 0.0177408, 0.0177466, 0.0177529, 0.017758", \
                            "0.018185, 0.018182, 0.0181774, 0.0181703, 0.0181593, 0.0181426, 0.0181204, 0.0180917, 0.0180568, 0.0180189, 0.0179816, 0.0179495, 0.0179267, 0.0179157, 0.0179125, 0.017913, 0.0179142", \
                            "0.018398, 0.0183948, 0.0183895, 0.0183815, 0.0183693, 0.0183517, 0.018327, 0.0182944, 0.0182543, 0.0182081, 0.0181598, 0.0181143, 0.0180763, 0.0180484, 0.0180308, 0.0180214, 0.0180169", \
                            "0.0185629, 0.0185595, 0.018554, 0.0185456, 0.0185329, 0.0185144, 0.0184885, 0.0184543, 0.0184115, 0.0183613, 0.0183066, 0.0182514, 0.0182008, 0.018159, 0.0181283, 0.0181081, 0.018096", \
                            "0.0186976, 0.0186939, 0.0186882, 0.0186793, 0.018666, 0.0186468, 0.0186201, 0.0185849, 0.0185409, 0.0184889, 0.0184306, 0.0183694, 0.0183098, 0.0182564, 0.018213, 0.0181811, 0.0181597", \
                            "0.018809, 0.0188051, 0.018799, 0.0187896, 0.0187755, 0.0187554, 0.0187278, 0.018692, 0.0186475, 0.018595, 0.0185357, 0.0184717, 0.0184063, 0.0183441, 0.0182896, 0.0182459, 0.0182139", \
                            "0.0189068, 0.0189026, 0.018896, 0.0188858, 0.0188708, 0.0188494, 0.0188205, 0.0187835, 0.0187384, 0.0186859, 0.0186267, 0.0185621, 0.0184942, 0.0184265, 0.0183632, 0.0183086, 0.0182655");
                }
                receiver_capacitance2_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000813686, 0.00132417, 0.00215492, 0.00350685, 0.00570695, 0.00928732, 0.0151139, 0.024596, 0.0400268, 0.0651384, 0.106004, 0.172509, 0.280736, 0.456861, 0.743483, 1.20992");
                    values ("0.0175973, 0.0176037, 0.0176141, 0.0176307, 0.0176571, 0.017699, 0.0177637, 0.0178571, 0.0179755, 0.0181005, 0.0182093, 0.0182895, 0.0183415, 0.0183728, 0.0183908, 0.018401, 0.0184067", \
                            "0.0183976, 0.0183959, 0.0183935, 0.0183904, 0.0183871, 0.0183854, 0.0183891, 0.0184044, 0.0184364, 0.0184819, 0.0185289, 0.0185658, 0.0185889, 0.0186007, 0.0186058, 0.0186075, 0.0186079", \
                            "0.0191611, 0.0191431, 0.0191156, 0.0190751, 0.0190187, 0.0189461, 0.0188608, 0.0187714, 0.0186894, 0.0186246, 0.0185795, 0.0185492, 0.0185277, 0.0185116, 0.0184995, 0.0184907, 0.0184847", \
                            "0.019945, 0.0199015, 0.0198358, 0.01974, 0.0196081, 0.0194418, 0.0192514, 0.0190569, 0.0188595, 0.0186855, 0.0185487, 0.0184497, 0.0183792, 0.0183312, 0.0182995, 0.0182789, 0.0182657", \
                            "0.0210552, 0.0209753, 0.0208545, 0.0206791, 0.0204386, 0.0201329, 0.0197823, 0.0194228, 0.0190868, 0.0188028, 0.0185761, 0.0184007, 0.018274, 0.0181856, 0.0181279, 0.0180911, 0.018068", \
                            "0.0225836, 0.0224681, 0.0222916, 0.0220316, 0.0216687, 0.0211984, 0.0206453, 0.0200644, 0.019519, 0.019059, 0.018701, 0.0184372, 0.0182498, 0.0181199, 0.0180313, 0.0179726, 0.0179344", \
                            "0.0244582, 0.0243089, 0.0240764, 0.0237299, 0.0232475, 0.0226196, 0.0218627, 0.0210373, 0.0202386, 0.0195473, 0.0190019, 0.0186023, 0.0183233, 0.0181337, 0.0180071, 0.0179234, 0.0178681", \
                            "0.0261521, 0.0260892, 0.0259764, 0.0257641, 0.025356, 0.0246009, 0.0234908, 0.0223499, 0.0212616, 0.0202858, 0.0195002, 0.0189243, 0.0185174, 0.0182377, 0.0180546, 0.0179356, 0.0178578", \
                            "0.0264398, 0.0264391, 0.0264352, 0.0264199, 0.0263678, 0.0262025, 0.0256854, 0.0243907, 0.0226762, 0.0213511, 0.0202543, 0.0194202, 0.0188354, 0.0184393, 0.0181771, 0.0180054, 0.0178961", \
                            "0.0263208, 0.0263265, 0.0263348, 0.0263484, 0.0263672, 0.0263868, 0.0263728, 0.0261322, 0.0250161, 0.0228619, 0.0213309, 0.0201799, 0.0193365, 0.0187603, 0.018379, 0.0181283, 0.0179706", \
                            "0.0262003, 0.026207, 0.026218, 0.0262332, 0.0262563, 0.0262908, 0.0263344, 0.0263753, 0.0262772, 0.0253178, 0.0229055, 0.0212347, 0.0200683, 0.0192392, 0.0186856, 0.0183215, 0.0180893", \
                            "0.0260981, 0.026105, 0.0261151, 0.0261316, 0.0261555, 0.0261891, 0.0262372, 0.0263008, 0.0263671, 0.0263346, 0.0254178, 0.0228165, 0.0210994, 0.0199456, 0.019144, 0.0186153, 0.0182731", \
                            "0.0259952, 0.0260027, 0.0260139, 0.0260317, 0.0260571, 0.0260929, 0.0261411, 0.0262023, 0.0262794, 0.0263656, 0.026361, 0.0253843, 0.0226303, 0.0209428, 0.0198194, 0.019053, 0.0185515");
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
