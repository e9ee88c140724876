/* chargesheet inputs sha256 16609aceabf31e69eebf1419036a621bef2b245ec1f58e06e4d29aa87331260e */
/* chargesheet_sky130a_cs_inv_1__ff_n40C_1v95: written by chargesheet (write/liberty.tcl).
   Header read from the kit's sky130_fd_sc_hd__ff_n40C_1v95.lib (sky130A), corner ff.
   Cells: cs_inv_1. */
library ("chargesheet_sky130a_cs_inv_1__ff_n40C_1v95") {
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
    lu_table_template ("cs_del_13x13_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
        index_2 ("0.0005, 0.000812695, 0.00132095, 0.00214705, 0.0034898, 0.00567229, 0.00921968, 0.0149856, 0.0243574, 0.0395903, 0.0643497, 0.104593, 0.170005");
    }
    cell ("cs_inv_1") {
        area : 5.0048;
        pin ("A") {
            direction : input;
            capacitance : 0.00229153;
            rise_capacitance : 0.00229153;
            fall_capacitance : 0.00225423;
            rise_capacitance_range (0.00179886, 0.00315565);
            fall_capacitance_range (0.00178974, 0.00264038);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.170005;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000812695, 0.00132095, 0.00214705, 0.0034898, 0.00567229, 0.00921968, 0.0149856, 0.0243574, 0.0395903, 0.0643497, 0.104593, 0.170005");
                    values ("0.0188832, 0.0208864, 0.0240789, 0.0291375, 0.0371451, 0.0498637, 0.0702069, 0.102961, 0.15595, 0.241893, 0.381458, 0.608223, 0.976751", \
                            "0.0205335, 0.0224765, 0.0256033, 0.0306107, 0.0386026, 0.0513501, 0.0717524, 0.104574, 0.157623, 0.243612, 0.383208, 0.609994, 0.978535", \
                            "0.0233402, 0.0252004, 0.0282287, 0.033137, 0.0410531, 0.053773, 0.0742014, 0.107081, 0.160196, 0.24624, 0.385879, 0.612694, 0.981254", \
                            "0.0275472, 0.0296537, 0.0325764, 0.0373296, 0.0451007, 0.057713, 0.0780973, 0.110995, 0.164161, 0.250264, 0.389953, 0.616805, 0.985391", \
                            "0.0321197, 0.0346918, 0.0385082, 0.0440262, 0.0516529, 0.0640631, 0.0842983, 0.117127, 0.170295, 0.256437, 0.396174, 0.623068, 0.991686", \
                            "0.0376236, 0.0407291, 0.0453433, 0.0520069, 0.0613816, 0.0741765, 0.0941316, 0.126756, 0.179818, 0.265936, 0.405693, 0.632619, 1.00127", \
                            "0.0443117, 0.048013, 0.0535563, 0.0616135, 0.0729773, 0.0885949, 0.109625, 0.141866, 0.194643, 0.2806, 0.420292, 0.647208, 1.01587", \
                            "0.052807, 0.0570953, 0.0636012, 0.0731975, 0.086899, 0.10585, 0.131424, 0.165503, 0.217746, 0.303303, 0.442748, 0.669537, 1.03814", \
                            "0.0641445, 0.0690079, 0.0764448, 0.087573, 0.10377, 0.126557, 0.157596, 0.198928, 0.253716, 0.338514, 0.477384, 0.7038, 1.07218", \
                            "0.0796628, 0.0851617, 0.0935825, 0.106244, 0.124902, 0.151715, 0.188993, 0.239172, 0.305348, 0.393158, 0.530942, 0.756526, 1.12435", \
                            "0.101223, 0.107453, 0.117002, 0.131365, 0.152582, 0.183393, 0.227171, 0.287432, 0.36782, 0.473122, 0.613868, 0.837875, 1.20449", \
                            "0.131682, 0.138708, 0.149523, 0.165835, 0.189948, 0.225007, 0.275291, 0.346072, 0.442694, 0.570681, 0.737564, 0.963631, 1.32795", \
                            "0.175585, 0.18339, 0.195509, 0.213941, 0.241339, 0.281233, 0.338492, 0.419845, 0.533507, 0.687574, 0.890515, 1.15432, 1.51856");
                }
                rise_transition ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000812695, 0.00132095, 0.00214705, 0.0034898, 0.00567229, 0.00921968, 0.0149856, 0.0243574, 0.0395903, 0.0643497, 0.104593, 0.170005");
                    values ("0.0160961, 0.0187272, 0.0229916, 0.0299254, 0.0411939, 0.0594985, 0.0892539, 0.137614, 0.216223, 0.343989, 0.551661, 0.889208, 1.43786", \
                            "0.0160439, 0.0186839, 0.0229631, 0.0299119, 0.0411874, 0.0594956, 0.0892536, 0.137615, 0.216223, 0.34399, 0.551661, 0.889208, 1.43786", \
                            "0.0169969, 0.0192547, 0.023103, 0.0298775, 0.0411712, 0.0594929, 0.0892533, 0.137615, 0.216223, 0.34399, 0.551661, 0.889209, 1.43786", \
                            "0.0198028, 0.021758, 0.0251577, 0.0310888, 0.0414133, 0.0594758, 0.0892513, 0.137615, 0.216223, 0.34399, 0.551661, 0.889209, 1.43786", \
                            "0.0250979, 0.0266762, 0.0295256, 0.0346814, 0.0439531, 0.0603942, 0.0892352, 0.137615, 0.216223, 0.343989, 0.551661, 0.889208, 1.43786", \
                            "0.0303803, 0.0329312, 0.0367357, 0.0417759, 0.0498199, 0.0645445, 0.0910101, 0.137602, 0.216223, 0.343989, 0.551661, 0.889208, 1.43786", \
                            "0.0371373, 0.0402081, 0.0447733, 0.0513761, 0.0607564, 0.0736887, 0.0974345, 0.140397, 0.216216, 0.343989, 0.551661, 0.889209, 1.43786", \
                            "0.0456656, 0.0493595, 0.0548933, 0.062927, 0.0741973, 0.0897332, 0.111332, 0.150017, 0.220158, 0.343985, 0.551661, 0.889208, 1.43786", \
                            "0.0569126, 0.0611533, 0.0676662, 0.0773309, 0.0910714, 0.109908, 0.135284, 0.170824, 0.234224, 0.349129, 0.55166, 0.889208, 1.43786", \
                            "0.0727443, 0.0773712, 0.0846378, 0.0957607, 0.112131, 0.135083, 0.165968, 0.206938, 0.265077, 0.369317, 0.557923, 0.889208, 1.43786", \
                            "0.0959874, 0.10087, 0.108639, 0.120801, 0.139362, 0.166513, 0.204133, 0.254069, 0.319663, 0.41472, 0.58642, 0.896296, 1.43786", \
                            "0.130719, 0.135759, 0.143868, 0.156752, 0.176855, 0.207398, 0.251778, 0.312631, 0.392568, 0.497024, 0.652779, 0.935866, 1.44517", \
                            "0.183268, 0.188293, 0.196528, 0.209864, 0.23106, 0.26401, 0.313817, 0.385651, 0.483184, 0.610293, 0.776085, 1.03219, 1.49914");
                }
                cell_fall ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000812695, 0.00132095, 0.00214705, 0.0034898, 0.00567229, 0.00921968, 0.0149856, 0.0243574, 0.0395903, 0.0643497, 0.104593, 0.170005");
                    values ("0.0115355, 0.0124515, 0.0139031, 0.0162053, 0.0198467, 0.0256513, 0.0349679, 0.050013, 0.0743938, 0.113972, 0.178267, 0.282749, 0.45256", \
                            "0.0131827, 0.0140804, 0.0155129, 0.0178028, 0.0214526, 0.0272723, 0.036608, 0.0516685, 0.0760604, 0.115647, 0.179947, 0.284432, 0.454247", \
                            "0.0149597, 0.0161425, 0.0178827, 0.0203308, 0.0239469, 0.0297665, 0.0391157, 0.0541921, 0.0785966, 0.118192, 0.182499, 0.286989, 0.456805", \
                            "0.0167032, 0.0181675, 0.0203265, 0.0234158, 0.0277218, 0.0336286, 0.0429649, 0.0580453, 0.0824593, 0.122063, 0.186376, 0.290871, 0.460689", \
                            "0.0182588, 0.0200669, 0.0227389, 0.026572, 0.0319105, 0.0391713, 0.0489057, 0.063953, 0.0883567, 0.127959, 0.192272, 0.296768, 0.466589", \
                            "0.0194087, 0.0216077, 0.0248806, 0.0296061, 0.0362158, 0.0452041, 0.0571904, 0.0730491, 0.0973871, 0.136955, 0.201252, 0.305739, 0.475555", \
                            "0.0198674, 0.0225123, 0.0264576, 0.0321909, 0.040289, 0.0513811, 0.0661968, 0.0856732, 0.111268, 0.150721, 0.214951, 0.3194, 0.489192", \
                            "0.0190482, 0.0222306, 0.0269791, 0.0338834, 0.0436677, 0.0571981, 0.0754312, 0.0994664, 0.130758, 0.171855, 0.235897, 0.340231, 0.509954", \
                            "0.0159457, 0.0197855, 0.0255139, 0.0338386, 0.0456306, 0.0619667, 0.0841608, 0.11369, 0.152248, 0.20213, 0.26802, 0.372061, 0.541602", \
                            "0.0090053, 0.0136295, 0.0205384, 0.0305907, 0.0448305, 0.064537, 0.0913282, 0.127241, 0.174574, 0.235984, 0.315091, 0.42084, 0.589938", \
                            "-0.0041682, 0.001368, 0.0096675, 0.0217791, 0.0389756, 0.0627922, 0.0951409, 0.138505, 0.196074, 0.271435, 0.368768, 0.493808, 0.663964", \
                            "-0.0270921, -0.0205407, -0.0106631, 0.003835, 0.0245213, 0.053272, 0.0923767, 0.144756, 0.214291, 0.305994, 0.425438, 0.579222, 0.776453", \
                            "-0.065002, -0.05739, -0.04581, -0.028652, -0.003962, 0.030583, 0.077778, 0.141107, 0.225112, 0.335914, 0.481374, 0.670134, 0.91263");
                }
                fall_transition ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000812695, 0.00132095, 0.00214705, 0.0034898, 0.00567229, 0.00921968, 0.0149856, 0.0243574, 0.0395903, 0.0643497, 0.104593, 0.170005");
                    values ("0.00676508, 0.00783382, 0.00965727, 0.0125773, 0.0173094, 0.0249626, 0.0373764, 0.0575352, 0.0902907, 0.143527, 0.230053, 0.370691, 0.599282", \
                            "0.00753224, 0.00844237, 0.010001, 0.0126751, 0.0172728, 0.0249481, 0.0373713, 0.0575331, 0.0902887, 0.143528, 0.230053, 0.370691, 0.599282", \
                            "0.00943795, 0.0101848, 0.0114796, 0.0138014, 0.0179021, 0.0250367, 0.0373586, 0.0575323, 0.0902889, 0.143528, 0.230053, 0.370691, 0.599282", \
                            "0.0118318, 0.0128468, 0.0143885, 0.0165442, 0.02003, 0.0264156, 0.0377475, 0.0575218, 0.0902893, 0.143528, 0.230053, 0.370691, 0.599282", \
                            "0.0150117, 0.0162381, 0.0180526, 0.0206998, 0.024522, 0.0300298, 0.0401124, 0.0583053, 0.0902831, 0.143527, 0.230053, 0.370691, 0.599282", \
                            "0.0191847, 0.0206607, 0.0228606, 0.0260572, 0.0305802, 0.0369163, 0.0458998, 0.0620675, 0.0915294, 0.143524, 0.230053, 0.370691, 0.599282", \
                            "0.0248141, 0.026555, 0.0291719, 0.0330188, 0.0384808, 0.0460424, 0.0564045, 0.0709934, 0.0972329, 0.145253, 0.230053, 0.370691, 0.599282", \
                            "0.0326229, 0.0346676, 0.0377362, 0.0422455, 0.0487476, 0.0578664, 0.070277, 0.0870367, 0.110691, 0.153613, 0.232219, 0.370691, 0.599282", \
                            "0.0435781, 0.0459843, 0.0495947, 0.0548932, 0.0625064, 0.0732738, 0.0881996, 0.1083, 0.135186, 0.173583, 0.244153, 0.373142, 0.599282", \
                            "0.0591947, 0.062002, 0.0662378, 0.0724697, 0.0814123, 0.0940159, 0.111597, 0.135731, 0.167967, 0.210849, 0.273437, 0.389791, 0.601738", \
                            "0.0817872, 0.0849981, 0.089906, 0.0971992, 0.107723, 0.122546, 0.143121, 0.171525, 0.210229, 0.261608, 0.329776, 0.432315, 0.624432", \
                            "0.115183, 0.118691, 0.12419, 0.132553, 0.14483, 0.16227, 0.186476, 0.219714, 0.265284, 0.327009, 0.408569, 0.516738, 0.685654", \
                            "0.165604, 0.169121, 0.174892, 0.184067, 0.198027, 0.218334, 0.246819, 0.285925, 0.339235, 0.412011, 0.510082, 0.639237, 0.810781");
                }
                receiver_capacitance1_rise ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000812695, 0.00132095, 0.00214705, 0.0034898, 0.00567229, 0.00921968, 0.0149856, 0.0243574, 0.0395903, 0.0643497, 0.104593, 0.170005");
                    values ("0.00201717, 0.00203418, 0.00205664, 0.00208325, 0.00211092, 0.00213609, 0.00215646, 0.0021715, 0.0021819, 0.00218879, 0.00219323, 0.00219604, 0.0021978", \
                            "0.00211931, 0.00213094, 0.0021475, 0.00216877, 0.00219271, 0.00221601, 0.00223585, 0.002251, 0.00226172, 0.00226891, 0.00227358, 0.00227655, 0.00227841", \
                            "0.0022111, 0.00221658, 0.00222558, 0.00223889, 0.00225589, 0.00227429, 0.00229125, 0.00230494, 0.00231496, 0.00232184, 0.00232636, 0.00232925, 0.00233108", \
                            "0.00229666, 0.00229634, 0.00229759, 0.00230177, 0.00230967, 0.00232057, 0.00233238, 0.00234296, 0.00235125, 0.00235717, 0.00236116, 0.00236376, 0.00236541", \
                            "0.00237694, 0.00237187, 0.00236637, 0.0023618, 0.00235987, 0.00236156, 0.00236617, 0.00237195, 0.00237733, 0.00238158, 0.00238461, 0.00238666, 0.00238799", \
                            "0.00245044, 0.0024422, 0.00243177, 0.00242007, 0.00240916, 0.00240133, 0.00239748, 0.00239694, 0.00239816, 0.00239986, 0.00240141, 0.00240257, 0.00240338", \
                            "0.00250918, 0.00250048, 0.00248882, 0.00247417, 0.00245768, 0.00244172, 0.00242905, 0.00242079, 0.00241651, 0.00241468, 0.00241407, 0.00241394, 0.00241398", \
                            "0.00255328, 0.00254299, 0.0025305, 0.00251611, 0.00249952, 0.00248082, 0.002462, 0.0024465, 0.00243573, 0.00242909, 0.00242527, 0.00242315, 0.00242196", \
                            "0.0025994, 0.00258579, 0.00256909, 0.00255052, 0.00253159, 0.00251284, 0.00249343, 0.00247373, 0.00245665, 0.00244447, 0.00243654, 0.0024316, 0.00242863", \
                            "0.00265002, 0.00263348, 0.00261258, 0.00258865, 0.00256393, 0.00254065, 0.00251978, 0.00249984, 0.0024799, 0.00246244, 0.00244937, 0.00244082, 0.00243533", \
                            "0.00270271, 0.00268499, 0.0026614, 0.00263285, 0.00260196, 0.00257205, 0.00254564, 0.00252317, 0.00250285, 0.00248294, 0.0024653, 0.00245218, 0.0024433", \
                            "0.00275132, 0.00273518, 0.00271211, 0.00268182, 0.00264634, 0.00260973, 0.00257603, 0.00254762, 0.00252439, 0.00250386, 0.00248385, 0.00246643, 0.00245347", \
                            "0.00278963, 0.00277735, 0.00275832, 0.00273073, 0.00269478, 0.00265374, 0.00261297, 0.00257693, 0.00254761, 0.00252415, 0.0025034, 0.00248348, 0.00246641");
                }
                receiver_capacitance2_rise ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000812695, 0.00132095, 0.00214705, 0.0034898, 0.00567229, 0.00921968, 0.0149856, 0.0243574, 0.0395903, 0.0643497, 0.104593, 0.170005");
                    values ("0.00257427, 0.00254541, 0.00251283, 0.00248094, 0.00245364, 0.00243205, 0.0024155, 0.002403, 0.00239376, 0.00238708, 0.00238245, 0.00237933, 0.00237727", \
                            "0.0026743, 0.00263398, 0.00258307, 0.00252656, 0.00247014, 0.0024206, 0.00238184, 0.00235397, 0.00233494, 0.00232245, 0.00231442, 0.00230935, 0.00230614", \
                            "0.00274562, 0.0026918, 0.00262595, 0.00255543, 0.0024859, 0.00242223, 0.00237109, 0.00233312, 0.00230668, 0.00228905, 0.00227763, 0.00227037, 0.0022658", \
                            "0.00287002, 0.00280094, 0.00271627, 0.00262307, 0.00253138, 0.00245003, 0.00238294, 0.00233251, 0.00229737, 0.00227389, 0.00225858, 0.00224873, 0.00224243", \
                            "0.00307338, 0.00296748, 0.00285485, 0.00273567, 0.00261665, 0.00250881, 0.00242005, 0.00235304, 0.00230557, 0.00227343, 0.00225241, 0.0022389, 0.00223027", \
                            "0.00319116, 0.00317584, 0.00309877, 0.00291131, 0.00274707, 0.00260577, 0.00248735, 0.00239625, 0.00233088, 0.00228626, 0.00225689, 0.00223798, 0.00222593", \
                            "0.0031307, 0.00314379, 0.00315627, 0.00313843, 0.00297761, 0.00274834, 0.00259162, 0.00246765, 0.00237709, 0.00231425, 0.00227249, 0.00224546, 0.00222824", \
                            "0.0030696, 0.0030867, 0.00310756, 0.00313016, 0.00313729, 0.00301214, 0.00274138, 0.00257423, 0.00244878, 0.00236048, 0.00230084, 0.00226196, 0.00223712", \
                            "0.00300081, 0.0030235, 0.00305119, 0.003082, 0.0031131, 0.0031319, 0.0030205, 0.00272808, 0.0025556, 0.00243143, 0.00234642, 0.00229022, 0.00225406", \
                            "0.00292146, 0.00294895, 0.00298398, 0.00302393, 0.00306498, 0.00310338, 0.00312753, 0.00301224, 0.00270864, 0.00253664, 0.00241538, 0.00233421, 0.00228145", \
                            "0.0028372, 0.00286674, 0.00290604, 0.00295358, 0.00300498, 0.00305472, 0.00309847, 0.00312476, 0.00299122, 0.00268561, 0.0025177, 0.00240128, 0.0023237", \
                            "0.00275841, 0.00278527, 0.00282374, 0.00287419, 0.0029333, 0.00299429, 0.00305036, 0.00309741, 0.00312222, 0.00295924, 0.00266132, 0.00249853, 0.0023876", \
                            "0.00269599, 0.00271644, 0.00274817, 0.00279411, 0.00285406, 0.00292244, 0.00299036, 0.00305039, 0.00309903, 0.00311881, 0.00291753, 0.00263598, 0.00247979");
                }
                receiver_capacitance1_fall ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000812695, 0.00132095, 0.00214705, 0.0034898, 0.00567229, 0.00921968, 0.0149856, 0.0243574, 0.0395903, 0.0643497, 0.104593, 0.170005");
                    values ("0.00208731, 0.00209108, 0.0020968, 0.00210475, 0.00211447, 0.00212467, 0.00213392, 0.00214134, 0.00214678, 0.00215052, 0.00215299, 0.00215458, 0.00215558", \
                            "0.00217625, 0.00217781, 0.00218047, 0.00218471, 0.00219072, 0.00219796, 0.00220533, 0.00221176, 0.00221675, 0.00222032, 0.00222274, 0.00222432, 0.00222533", \
                            "0.00224059, 0.00224077, 0.00224136, 0.00224273, 0.00224532, 0.00224929, 0.00225413, 0.00225899, 0.00226313, 0.00226628, 0.0022685, 0.00226999, 0.00227095", \
                            "0.00228713, 0.00228654, 0.00228589, 0.0022854, 0.00228547, 0.0022865, 0.00228865, 0.00229151, 0.00229442, 0.00229688, 0.00229875, 0.00230005, 0.00230092", \
                            "0.00232078, 0.00231977, 0.00231846, 0.00231692, 0.00231539, 0.00231429, 0.00231404, 0.00231477, 0.00231614, 0.00231767, 0.002319, 0.00232001, 0.00232072", \
                            "0.0023465, 0.00234519, 0.0023434, 0.00234103, 0.00233828, 0.0023354, 0.00233332, 0.00233212, 0.00233187, 0.00233224, 0.00233284, 0.00233343, 0.00233394", \
                            "0.00236601, 0.00236458, 0.00236256, 0.00235988, 0.00235657, 0.00235284, 0.00234917, 0.00234611, 0.00234395, 0.00234293, 0.00234263, 0.00234269, 0.00234283", \
                            "0.00238117, 0.00237969, 0.00237757, 0.00237471, 0.00237107, 0.00236688, 0.00236234, 0.00235797, 0.00235431, 0.00235173, 0.00235016, 0.00234929, 0.00234889", \
                            "0.0023928, 0.00239133, 0.00238926, 0.00238645, 0.00238284, 0.00237847, 0.00237352, 0.00236836, 0.00236351, 0.00235942, 0.00235649, 0.00235455, 0.00235351", \
                            "0.00240162, 0.00240025, 0.00239829, 0.00239562, 0.00239214, 0.00238785, 0.00238285, 0.00237736, 0.0023718, 0.00236668, 0.00236245, 0.00235934, 0.00235726", \
                            "0.00240932, 0.00240805, 0.00240623, 0.00240374, 0.00240047, 0.00239639, 0.00239153, 0.00238602, 0.00238015, 0.00237433, 0.00236907, 0.00236479, 0.00236163", \
                            "0.00241543, 0.00241427, 0.00241261, 0.00241033, 0.00240732, 0.00240353, 0.00239895, 0.00239365, 0.00238779, 0.00238166, 0.00237569, 0.00237039, 0.00236612", \
                            "0.00242031, 0.00241928, 0.00241779, 0.00241573, 0.00241301, 0.00240954, 0.00240532, 0.00240036, 0.00239474, 0.00238863, 0.00238233, 0.0023763, 0.00237102");
                }
                receiver_capacitance2_fall ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000812695, 0.00132095, 0.00214705, 0.0034898, 0.00567229, 0.00921968, 0.0149856, 0.0243574, 0.0395903, 0.0643497, 0.104593, 0.170005");
                    values ("0.00237585, 0.00237497, 0.00237436, 0.00237455, 0.00237573, 0.00237739, 0.00237865, 0.00237909, 0.00237881, 0.00237818, 0.00237746, 0.00237683, 0.00237636", \
                            "0.00240705, 0.00239978, 0.00239111, 0.00238168, 0.00237244, 0.00236425, 0.00235755, 0.00235237, 0.00234853, 0.00234575, 0.0023438, 0.00234246, 0.00234156", \
                            "0.00243359, 0.00242082, 0.00240571, 0.00238989, 0.00237402, 0.00235947, 0.00234742, 0.00233802, 0.0023312, 0.0023265, 0.00232336, 0.00232132, 0.00232001", \
                            "0.00247852, 0.00245672, 0.002432, 0.00240692, 0.00238302, 0.00236314, 0.00234593, 0.00233301, 0.00232302, 0.00231601, 0.00231139, 0.00230844, 0.00230658", \
                            "0.0025581, 0.00252456, 0.00248577, 0.00244569, 0.00240886, 0.00237779, 0.00235346, 0.0023353, 0.00232205, 0.00231279, 0.00230639, 0.00230217, 0.00229944", \
                            "0.00267238, 0.00262566, 0.00257021, 0.00251145, 0.0024562, 0.00240962, 0.00237314, 0.00234641, 0.00232755, 0.00231455, 0.00230577, 0.00229995, 0.00229612", \
                            "0.00283826, 0.0027665, 0.00268989, 0.00260857, 0.00252942, 0.00246071, 0.00240684, 0.00236776, 0.00234053, 0.00232184, 0.00230937, 0.0023011, 0.00229576", \
                            "0.00308996, 0.00301546, 0.00288616, 0.00274549, 0.00263524, 0.00253876, 0.00246051, 0.00240244, 0.00236202, 0.00233527, 0.00231734, 0.0023056, 0.00229788", \
                            "0.00319773, 0.00318297, 0.00313598, 0.003006, 0.00279529, 0.00265033, 0.00254089, 0.00245696, 0.00239725, 0.00235703, 0.0023304, 0.0023136, 0.00230274", \
                            "0.00320815, 0.00320915, 0.0032074, 0.00318611, 0.00307917, 0.00282958, 0.00265385, 0.00253682, 0.00245057, 0.00239117, 0.00235203, 0.00232664, 0.00231033", \
                            "0.00320422, 0.00320634, 0.00320923, 0.00321205, 0.00320401, 0.00311474, 0.00284227, 0.00264845, 0.00252895, 0.00244329, 0.00238516, 0.00234736, 0.00232341", \
                            "0.00319965, 0.00320156, 0.00320433, 0.00320808, 0.00321268, 0.0032104, 0.00312726, 0.00283502, 0.00263736, 0.00251832, 0.0024345, 0.0023788, 0.00234301", \
                            "0.00319523, 0.00319693, 0.00319941, 0.00320284, 0.00320737, 0.00321299, 0.0032128, 0.00312467, 0.00281357, 0.00262283, 0.00250629, 0.00242563, 0.00237266");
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
