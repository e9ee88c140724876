/* chargesheet inputs sha256 2aaa89defb1237534d800b3e38839529c6d4a3f812fe9f854ba46344dd0236df */
/* chargesheet_sky130a_cs_inv_1__tt_025C_1v80: written by chargesheet (write/liberty.tcl).
   Header read from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib (sky130A), corner tt.
   Cells: cs_inv_1. */
library ("chargesheet_sky130a_cs_inv_1__tt_025C_1v80") {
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
    lu_table_template ("cs_del_13x13_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
        index_2 ("0.0005, 0.000806332, 0.00130034, 0.00209701, 0.00338178, 0.00545367, 0.00879494, 0.0141833, 0.0228729, 0.0368863, 0.0594851, 0.0959295, 0.154702");
    }
    cell ("cs_inv_1") {
        area : 5.0048;
        pin ("A") {
            direction : input;
            capacitance : 0.00225492;
            rise_capacitance : 0.00225492;
            fall_capacitance : 0.00219462;
            rise_capacitance_range (0.00183729, 0.00262041);
            fall_capacitance_range (0.00174445, 0.00243944);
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
                cell_rise ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000806332, 0.00130034, 0.00209701, 0.00338178, 0.00545367, 0.00879494, 0.0141833, 0.0228729, 0.0368863, 0.0594851, 0.0959295, 0.154702");
                    values ("0.0217688, 0.0239321, 0.0273315, 0.0326489, 0.0409883, 0.0541445, 0.0750612, 0.108532, 0.162309, 0.248884, 0.388403, 0.613335, 0.976033", \
                            "0.0234686, 0.025598, 0.0289672, 0.0342809, 0.0426484, 0.0558584, 0.0768414, 0.110374, 0.164199, 0.25081, 0.390353, 0.615301, 0.978009", \
                            "0.0263325, 0.0284033, 0.0317105, 0.0369787, 0.0453294, 0.0585646, 0.0796043, 0.113204, 0.16709, 0.253748, 0.393325, 0.618296, 0.981019", \
                            "0.0310271, 0.0330042, 0.0362068, 0.0413702, 0.0496428, 0.0628488, 0.0839089, 0.117563, 0.171513, 0.258229, 0.39785, 0.622851, 0.985595", \
                            "0.0368679, 0.0394419, 0.0432263, 0.0484152, 0.0565305, 0.0696229, 0.0906315, 0.124296, 0.178293, 0.265067, 0.40474, 0.629781, 0.992553", \
                            "0.0435542, 0.0467428, 0.0514239, 0.0581023, 0.067379, 0.0802856, 0.101137, 0.134721, 0.188711, 0.27552, 0.415239, 0.640324, 1.00313", \
                            "0.0513237, 0.0552809, 0.0611005, 0.0694069, 0.0809139, 0.0964638, 0.117514, 0.150886, 0.204755, 0.291527, 0.431262, 0.656378, 1.01921", \
                            "0.0603413, 0.0651851, 0.0723573, 0.0826556, 0.0969787, 0.116323, 0.141877, 0.17593, 0.229504, 0.316095, 0.455749, 0.680846, 1.04369", \
                            "0.0709995, 0.0768052, 0.0854792, 0.0980708, 0.115765, 0.139821, 0.171642, 0.212972, 0.267684, 0.353864, 0.493244, 0.718195, 1.08097", \
                            "0.0840563, 0.0908816, 0.101148, 0.116211, 0.137678, 0.167287, 0.20683, 0.258312, 0.324377, 0.41197, 0.55076, 0.775301, 1.13783", \
                            "0.100474, 0.108431, 0.120435, 0.138154, 0.163671, 0.19942, 0.247969, 0.311912, 0.394217, 0.498978, 0.639085, 0.86277, 1.22469", \
                            "0.121491, 0.130743, 0.144725, 0.165412, 0.195349, 0.23771, 0.296183, 0.374616, 0.476837, 0.607344, 0.77259, 0.99692, 1.35758", \
                            "0.148886, 0.159612, 0.17586, 0.199952, 0.234892, 0.284538, 0.353737, 0.448149, 0.573563, 0.735706, 0.941522, 1.2013, 1.56123");
                }
                rise_transition ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000806332, 0.00130034, 0.00209701, 0.00338178, 0.00545367, 0.00879494, 0.0141833, 0.0228729, 0.0368863, 0.0594851, 0.0959295, 0.154702");
                    values ("0.0190052, 0.0218301, 0.0263945, 0.0337545, 0.0456462, 0.0648328, 0.0957853, 0.145711, 0.226236, 0.356097, 0.565525, 0.903264, 1.44793", \
                            "0.0189461, 0.0217911, 0.0263674, 0.0337447, 0.045643, 0.0648296, 0.0957837, 0.145712, 0.226236, 0.356097, 0.565525, 0.903264, 1.44793", \
                            "0.0190404, 0.0217341, 0.0263057, 0.0337125, 0.0456296, 0.0648263, 0.0957838, 0.145712, 0.226236, 0.356097, 0.565525, 0.903263, 1.44793", \
                            "0.0211879, 0.0234847, 0.0273804, 0.0340406, 0.0455863, 0.0648161, 0.0957831, 0.145712, 0.226235, 0.356097, 0.565524, 0.903264, 1.44793", \
                            "0.0258688, 0.0277431, 0.0310418, 0.0368733, 0.047129, 0.0649995, 0.0957722, 0.145711, 0.226236, 0.356097, 0.565525, 0.903264, 1.44793", \
                            "0.0328887, 0.0352932, 0.0384838, 0.0432876, 0.052158, 0.0681646, 0.0965192, 0.145705, 0.226236, 0.356097, 0.565525, 0.903263, 1.44793", \
                            "0.0409607, 0.0438604, 0.0481407, 0.0543374, 0.062587, 0.0764036, 0.101754, 0.147148, 0.226233, 0.356097, 0.565525, 0.903263, 1.44793", \
                            "0.0513085, 0.054922, 0.0602358, 0.0678043, 0.0783477, 0.0926486, 0.114631, 0.155274, 0.228454, 0.356096, 0.565525, 0.903264, 1.44793", \
                            "0.064303, 0.0688126, 0.0754664, 0.0849588, 0.0980539, 0.115694, 0.139374, 0.174872, 0.240579, 0.359098, 0.565525, 0.903264, 1.44793", \
                            "0.080993, 0.0864354, 0.0945999, 0.106425, 0.122885, 0.144958, 0.173922, 0.212142, 0.269903, 0.376686, 0.569185, 0.903263, 1.44793", \
                            "0.103346, 0.109705, 0.119358, 0.133615, 0.153919, 0.181625, 0.217994, 0.264808, 0.325778, 0.420058, 0.594129, 0.90729, 1.44793", \
                            "0.134515, 0.141731, 0.152795, 0.169388, 0.193569, 0.22751, 0.273095, 0.331958, 0.406743, 0.50351, 0.657693, 0.941949, 1.45182", \
                            "0.179129, 0.187158, 0.19958, 0.218421, 0.246328, 0.286471, 0.342111, 0.41585, 0.509903, 0.628416, 0.781985, 1.03436, 1.49897");
                }
                cell_fall ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000806332, 0.00130034, 0.00209701, 0.00338178, 0.00545367, 0.00879494, 0.0141833, 0.0228729, 0.0368863, 0.0594851, 0.0959295, 0.154702");
                    values ("0.0154274, 0.016672, 0.0186232, 0.0216738, 0.0264615, 0.0340268, 0.0460812, 0.0653987, 0.0964613, 0.146493, 0.227132, 0.357148, 0.566805", \
                            "0.0171987, 0.0184456, 0.0204045, 0.023475, 0.0282908, 0.0358905, 0.0479746, 0.067316, 0.0983966, 0.14844, 0.229086, 0.359109, 0.568768", \
                            "0.0200619, 0.0212737, 0.0232056, 0.026273, 0.0311079, 0.0387386, 0.050858, 0.0702303, 0.101333, 0.151392, 0.23205, 0.362078, 0.571742", \
                            "0.0235498, 0.0251254, 0.0274365, 0.0306642, 0.0354663, 0.0431112, 0.0552604, 0.0746639, 0.105795, 0.155874, 0.236545, 0.366583, 0.576253", \
                            "0.0274004, 0.0293698, 0.0322603, 0.0363773, 0.0420803, 0.0498529, 0.0620037, 0.0814294, 0.112585, 0.162686, 0.243374, 0.373424, 0.583102", \
                            "0.0315948, 0.0340515, 0.0376623, 0.0428169, 0.0499574, 0.059592, 0.0723699, 0.0917772, 0.122939, 0.173055, 0.253757, 0.383817, 0.593502", \
                            "0.0360178, 0.03906, 0.0435483, 0.0499745, 0.0589021, 0.0709584, 0.0868786, 0.107645, 0.138758, 0.188855, 0.269555, 0.399617, 0.609306", \
                            "0.0404828, 0.0442199, 0.0497503, 0.0577042, 0.0688047, 0.0838516, 0.103748, 0.129598, 0.162976, 0.212974, 0.293621, 0.423657, 0.633332", \
                            "0.0446184, 0.049195, 0.0559725, 0.0657446, 0.0794403, 0.0981076, 0.122899, 0.15516, 0.196601, 0.249858, 0.330331, 0.460262, 0.669874", \
                            "0.0477681, 0.0533542, 0.0616363, 0.0735951, 0.0903934, 0.113381, 0.14409, 0.184247, 0.235902, 0.301754, 0.386427, 0.516073, 0.725505", \
                            "0.0487485, 0.0555506, 0.0656507, 0.0802564, 0.100803, 0.12898, 0.166772, 0.216483, 0.280746, 0.362758, 0.466779, 0.601311, 0.810297", \
                            "0.045815, 0.0540518, 0.0663128, 0.0840863, 0.10915, 0.143592, 0.189895, 0.251049, 0.330585, 0.432573, 0.562033, 0.725724, 0.939741", \
                            "0.036259, 0.046149, 0.060926, 0.082433, 0.112877, 0.154849, 0.211426, 0.286342, 0.384183, 0.510422, 0.671394, 0.875001, 1.13195");
                }
                fall_transition ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000806332, 0.00130034, 0.00209701, 0.00338178, 0.00545367, 0.00879494, 0.0141833, 0.0228729, 0.0368863, 0.0594851, 0.0959295, 0.154702");
                    values ("0.00972931, 0.0112195, 0.0136207, 0.0174644, 0.0236418, 0.0335873, 0.0496091, 0.0754373, 0.117081, 0.184232, 0.29252, 0.467151, 0.748772", \
                            "0.00967936, 0.0111663, 0.0135703, 0.0174305, 0.023625, 0.0335796, 0.0496074, 0.0754366, 0.11708, 0.184232, 0.29252, 0.467151, 0.748772", \
                            "0.010657, 0.0118938, 0.0139802, 0.0175242, 0.0235863, 0.0335712, 0.0496055, 0.0754372, 0.117081, 0.184232, 0.29252, 0.467151, 0.748772", \
                            "0.0132751, 0.0142452, 0.0159817, 0.0190475, 0.0244135, 0.0336924, 0.0495936, 0.0754341, 0.11708, 0.184232, 0.29252, 0.467151, 0.748773", \
                            "0.0168445, 0.0181676, 0.0201289, 0.0228713, 0.027399, 0.0356179, 0.0501639, 0.0754224, 0.117081, 0.184231, 0.29252, 0.467151, 0.748772", \
                            "0.0215836, 0.0231601, 0.0254962, 0.0289021, 0.033777, 0.0407893, 0.0535842, 0.0766457, 0.117069, 0.184232, 0.29252, 0.467151, 0.748773", \
                            "0.0278469, 0.029779, 0.0326326, 0.0367384, 0.0425365, 0.0506157, 0.0619624, 0.0822021, 0.119133, 0.184226, 0.29252, 0.467151, 0.748773", \
                            "0.0361764, 0.0385324, 0.0420215, 0.0470432, 0.0540852, 0.0637654, 0.0769566, 0.0952591, 0.127705, 0.187279, 0.292518, 0.467151, 0.748772", \
                            "0.0474513, 0.0502964, 0.0545163, 0.0606226, 0.0692179, 0.081001, 0.0968683, 0.118148, 0.147565, 0.200068, 0.296647, 0.467151, 0.748772", \
                            "0.0629659, 0.0663954, 0.0714808, 0.0788425, 0.0892362, 0.103568, 0.122888, 0.148525, 0.182539, 0.229806, 0.315275, 0.472334, 0.748773", \
                            "0.0845468, 0.0886774, 0.0948117, 0.103685, 0.116208, 0.133502, 0.156955, 0.188163, 0.229163, 0.283195, 0.359309, 0.498953, 0.754816", \
                            "0.114955, 0.119901, 0.127276, 0.137983, 0.153095, 0.173935, 0.202205, 0.240047, 0.289935, 0.355041, 0.440547, 0.563582, 0.792204", \
                            "0.158456, 0.164268, 0.173032, 0.185872, 0.204105, 0.229283, 0.263362, 0.308957, 0.369437, 0.448638, 0.551553, 0.686545, 0.886376");
                }
                receiver_capacitance1_rise ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000806332, 0.00130034, 0.00209701, 0.00338178, 0.00545367, 0.00879494, 0.0141833, 0.0228729, 0.0368863, 0.0594851, 0.0959295, 0.154702");
                    values ("0.00198361, 0.0020019, 0.00202548, 0.00205286, 0.00208093, 0.00210632, 0.00212685, 0.00214207, 0.00215267, 0.00215973, 0.00216432, 0.00216725, 0.0021691", \
                            "0.00207339, 0.00208777, 0.00210723, 0.00213112, 0.00215704, 0.00218166, 0.00220233, 0.00221805, 0.00222916, 0.00223665, 0.00224153, 0.00224466, 0.00224664", \
                            "0.00215008, 0.00215971, 0.00217355, 0.00219179, 0.00221307, 0.00223467, 0.00225378, 0.00226884, 0.00227976, 0.00228721, 0.00229212, 0.00229528, 0.00229728", \
                            "0.00221845, 0.00222341, 0.00223124, 0.0022427, 0.00225758, 0.00227423, 0.00229018, 0.0023035, 0.00231353, 0.00232056, 0.00232526, 0.00232831, 0.00233025", \
                            "0.00228034, 0.00228136, 0.00228376, 0.00228847, 0.00229616, 0.00230646, 0.0023178, 0.00232827, 0.00233671, 0.00234289, 0.00234714, 0.00234995, 0.00235176", \
                            "0.00233616, 0.00233419, 0.00233227, 0.00233121, 0.00233204, 0.00233548, 0.00234116, 0.0023477, 0.00235378, 0.00235864, 0.00236216, 0.00236456, 0.00236614", \
                            "0.00238572, 0.00238132, 0.00237609, 0.00237059, 0.00236576, 0.0023628, 0.00236244, 0.00236428, 0.00236721, 0.00237017, 0.00237261, 0.0023744, 0.00237563", \
                            "0.00243276, 0.00242671, 0.00241875, 0.00240927, 0.0023992, 0.00239002, 0.00238346, 0.00238022, 0.00237932, 0.00237976, 0.00238067, 0.00238157, 0.00238228", \
                            "0.00247478, 0.00246808, 0.0024589, 0.00244721, 0.00243365, 0.00241964, 0.00240724, 0.00239784, 0.00239186, 0.00238874, 0.00238746, 0.00238709, 0.00238704", \
                            "0.00250874, 0.00250177, 0.00249254, 0.00248078, 0.00246629, 0.00244981, 0.00243306, 0.00241822, 0.00240701, 0.00239958, 0.00239513, 0.00239267, 0.00239134", \
                            "0.00254057, 0.00253204, 0.00252131, 0.00250872, 0.00249438, 0.002478, 0.00245969, 0.00244118, 0.00242503, 0.00241277, 0.00240447, 0.00239926, 0.00239613", \
                            "0.0025755, 0.00256487, 0.00255151, 0.00253604, 0.00251944, 0.0025024, 0.0024845, 0.00246508, 0.00244552, 0.0024287, 0.002416, 0.00240728, 0.00240169", \
                            "0.00261418, 0.00260174, 0.0025857, 0.00256677, 0.00254638, 0.00252615, 0.00250686, 0.00248779, 0.00246744, 0.00244742, 0.00243038, 0.00241758, 0.00240876");
                }
                receiver_capacitance2_rise ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000806332, 0.00130034, 0.00209701, 0.00338178, 0.00545367, 0.00879494, 0.0141833, 0.0228729, 0.0368863, 0.0594851, 0.0959295, 0.154702");
                    values ("0.00239525, 0.00238705, 0.00238066, 0.00237828, 0.00237998, 0.00238335, 0.00238563, 0.00238579, 0.00238433, 0.00238215, 0.00237999, 0.00237819, 0.00237689", \
                            "0.00251451, 0.00248962, 0.00246051, 0.00243046, 0.00240306, 0.00238033, 0.00236247, 0.00234891, 0.00233882, 0.00233148, 0.00232628, 0.0023227, 0.00232033", \
                            "0.00260723, 0.00257384, 0.00253204, 0.00248231, 0.00243411, 0.00239063, 0.00235567, 0.00232988, 0.00231191, 0.00229985, 0.00229194, 0.00228686, 0.00228364", \
                            "0.00267442, 0.00263314, 0.00258074, 0.00252138, 0.00246152, 0.00240861, 0.00236356, 0.00232789, 0.00230226, 0.00228478, 0.00227325, 0.00226596, 0.00226131", \
                            "0.00279383, 0.00273513, 0.00266497, 0.00258762, 0.00250984, 0.00244013, 0.00238174, 0.00233683, 0.00230463, 0.00228241, 0.00226724, 0.002257, 0.00225022", \
                            "0.00297972, 0.00289807, 0.00280251, 0.00269754, 0.00259314, 0.00249906, 0.00242111, 0.00236132, 0.00231809, 0.00228837, 0.00226834, 0.00225485, 0.00224575", \
                            "0.00319258, 0.00314586, 0.0030278, 0.00286513, 0.00272302, 0.00259495, 0.00248809, 0.00240548, 0.00234576, 0.00230455, 0.00227687, 0.00225857, 0.0022464", \
                            "0.00317481, 0.00318123, 0.00317842, 0.00312045, 0.00292327, 0.00273706, 0.00259171, 0.00247645, 0.00239214, 0.00233371, 0.0022945, 0.00226869, 0.0022518", \
                            "0.00311526, 0.00312647, 0.00314142, 0.00315699, 0.00314185, 0.00296802, 0.00273787, 0.00258134, 0.00246362, 0.00238051, 0.00232423, 0.00228712, 0.00226309", \
                            "0.00306498, 0.00307654, 0.00309189, 0.00311138, 0.00313427, 0.00313953, 0.00298559, 0.0027299, 0.00256757, 0.00244969, 0.002369, 0.00231562, 0.00228107", \
                            "0.00301563, 0.00302983, 0.00304765, 0.00306859, 0.00309239, 0.00311914, 0.00313298, 0.00298267, 0.00271525, 0.00255264, 0.0024364, 0.00235882, 0.00230885", \
                            "0.00295985, 0.00297753, 0.00299976, 0.00302552, 0.0030531, 0.00308143, 0.00311093, 0.00312741, 0.00296599, 0.00269691, 0.00253618, 0.00242468, 0.00235", \
                            "0.00289693, 0.00291766, 0.00294435, 0.00297589, 0.00300985, 0.00304353, 0.00307567, 0.00310736, 0.00312295, 0.00293859, 0.00267602, 0.0025196, 0.00241263");
                }
                receiver_capacitance1_fall ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000806332, 0.00130034, 0.00209701, 0.00338178, 0.00545367, 0.00879494, 0.0141833, 0.0228729, 0.0368863, 0.0594851, 0.0959295, 0.154702");
                    values ("0.00202057, 0.00202684, 0.00203557, 0.00204665, 0.00205906, 0.0020712, 0.00208165, 0.00208974, 0.00209556, 0.00209952, 0.00210213, 0.00210381, 0.00210487", \
                            "0.00210422, 0.00210782, 0.00211318, 0.00212058, 0.00212968, 0.00213942, 0.00214847, 0.00215588, 0.00216141, 0.00216528, 0.00216786, 0.00216954, 0.00217061", \
                            "0.00216667, 0.0021683, 0.00217092, 0.00217492, 0.00218047, 0.0021872, 0.00219415, 0.00220034, 0.00220525, 0.00220882, 0.00221126, 0.00221288, 0.00221392", \
                            "0.00221344, 0.00221377, 0.00221447, 0.00221586, 0.00221829, 0.00222189, 0.00222632, 0.00223085, 0.00223479, 0.00223783, 0.00224002, 0.0022415, 0.00224248", \
                            "0.00224852, 0.002248, 0.00224746, 0.00224708, 0.00224717, 0.00224808, 0.00224994, 0.00225247, 0.00225513, 0.00225744, 0.00225922, 0.00226049, 0.00226135", \
                            "0.00227489, 0.00227384, 0.00227255, 0.00227104, 0.00226959, 0.00226851, 0.00226806, 0.00226855, 0.00226968, 0.00227101, 0.00227225, 0.0022732, 0.00227388", \
                            "0.00229717, 0.0022956, 0.00229341, 0.00229072, 0.00228767, 0.00228457, 0.00228229, 0.00228105, 0.00228062, 0.00228079, 0.00228127, 0.00228181, 0.00228222", \
                            "0.0023155, 0.00231362, 0.00231099, 0.00230763, 0.00230369, 0.00229953, 0.00229544, 0.00229196, 0.00228949, 0.00228811, 0.00228772, 0.00228776, 0.00228785", \
                            "0.00233063, 0.00232854, 0.00232567, 0.00232195, 0.00231742, 0.00231231, 0.00230702, 0.00230209, 0.00229799, 0.00229501, 0.00229312, 0.00229205, 0.00229152", \
                            "0.00234336, 0.00234123, 0.00233829, 0.00233445, 0.00232965, 0.00232409, 0.00231808, 0.00231207, 0.00230661, 0.00230212, 0.00229883, 0.00229664, 0.0022953", \
                            "0.00235476, 0.00235258, 0.0023496, 0.0023457, 0.00234084, 0.00233506, 0.00232864, 0.00232193, 0.00231542, 0.00230962, 0.00230492, 0.00230145, 0.00229912", \
                            "0.00236475, 0.00236251, 0.00235948, 0.00235556, 0.0023507, 0.00234492, 0.00233837, 0.00233131, 0.00232413, 0.0023173, 0.00231133, 0.00230655, 0.00230304", \
                            "0.00237396, 0.0023716, 0.00236846, 0.00236447, 0.00235956, 0.00235383, 0.00234733, 0.00234021, 0.00233271, 0.00232522, 0.00231823, 0.00231221, 0.00230743");
                }
                receiver_capacitance2_fall ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000806332, 0.00130034, 0.00209701, 0.00338178, 0.00545367, 0.00879494, 0.0141833, 0.0228729, 0.0368863, 0.0594851, 0.0959295, 0.154702");
                    values ("0.00229449, 0.00229657, 0.00229991, 0.00230459, 0.00230994, 0.00231471, 0.002318, 0.00231966, 0.0023201, 0.00231983, 0.0023193, 0.00231875, 0.00231831", \
                            "0.00233074, 0.00232615, 0.00232086, 0.00231538, 0.00231023, 0.0023057, 0.00230184, 0.00229862, 0.00229603, 0.00229399, 0.00229243, 0.0022913, 0.00229051", \
                            "0.00236795, 0.00235812, 0.00234585, 0.00233217, 0.00231847, 0.00230614, 0.00229601, 0.00228829, 0.00228268, 0.00227875, 0.00227608, 0.00227429, 0.00227312", \
                            "0.00240801, 0.00239181, 0.00237213, 0.00235085, 0.00233186, 0.00231279, 0.00229671, 0.00228434, 0.00227574, 0.00226988, 0.00226596, 0.00226341, 0.00226178", \
                            "0.00247365, 0.0024475, 0.00241663, 0.00238442, 0.00235411, 0.00232782, 0.00230608, 0.00228969, 0.00227714, 0.00226844, 0.00226242, 0.00225844, 0.00225587", \
                            "0.00257701, 0.00253789, 0.00249164, 0.00244255, 0.00239597, 0.00235599, 0.00232425, 0.00230044, 0.00228318, 0.00227113, 0.00226285, 0.00225726, 0.00225353", \
                            "0.00271909, 0.00266534, 0.00260099, 0.0025309, 0.00246278, 0.00240352, 0.00235616, 0.00232087, 0.00229573, 0.00227844, 0.00226683, 0.00225896, 0.00225372", \
                            "0.002954, 0.00286507, 0.00275762, 0.00265696, 0.00256065, 0.00247459, 0.00240523, 0.00235347, 0.00231703, 0.00229198, 0.00227497, 0.00226368, 0.00225633", \
                            "0.00315292, 0.00311509, 0.00302695, 0.00286296, 0.00269978, 0.00257888, 0.00247932, 0.00240342, 0.00234905, 0.0023124, 0.00228805, 0.0022721, 0.00226165", \
                            "0.00319473, 0.00319292, 0.00317978, 0.00312373, 0.00295667, 0.00272877, 0.0025865, 0.00247823, 0.00239913, 0.00234429, 0.00230796, 0.00228465, 0.00226972", \
                            "0.00318901, 0.00319237, 0.00319638, 0.00319683, 0.00316704, 0.00301367, 0.00274339, 0.00258543, 0.00247319, 0.00239325, 0.00233927, 0.0023044, 0.00228191", \
                            "0.00317891, 0.00318259, 0.00318759, 0.00319395, 0.0031999, 0.00318458, 0.00303961, 0.00274336, 0.00257791, 0.002465, 0.00238631, 0.00233428, 0.00230055", \
                            "0.00316787, 0.00317178, 0.00317703, 0.0031837, 0.00319175, 0.0032002, 0.00319091, 0.00304356, 0.00273221, 0.00256685, 0.00245537, 0.00237905, 0.00232906");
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
