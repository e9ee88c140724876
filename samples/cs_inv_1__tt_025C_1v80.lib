/* chargesheet inputs sha256 0501b9a678dcaa138cbef26ae77e1a937fc0d0bf477b14c85db25b0bc75d629b */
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
        three_state_cap_add_to_load_index : true;
        three_state_disable_measurement_method : current;
        three_state_disable_current_threshold_rel : 10.0;
        three_state_disable_monitor_node : tri_output_node;
    }
    lu_table_template ("cs_del_13x13_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
        index_2 ("0.0005, 0.000794866, 0.00126362, 0.00200882, 0.00319348, 0.00507678, 0.00807072, 0.0128303, 0.0203967, 0.0324252, 0.0515474, 0.0819465, 0.130273");
    }
    lu_table_template ("cs_wave_13x25") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25");
    }
    normalized_driver_waveform ("cs_wave_13x25") {
        driver_waveform_name : "inv1_r1k_c20f_rise";
        index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
        index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
        values ("0, 0.0001519250139, 0.0003038500279, 0.0006543788523, 0.001239004288, 0.001835923815, 0.002446081709, 0.003070635593, 0.003710990724, 0.004369039462, 0.005047350675, 0.005749739562, 0.006482138463, 0.007253897614, 0.008078672279, 0.008975603775, 0.009971507359, 0.01110632019, 0.01244608171, 0.01411394509, 0.0163864444, 0.02014545169, 0.02499462144, 0.02862244241, 0.03225026338", \
                "0, 0.0002306586332, 0.0004613172663, 0.0009935041487, 0.00188110587, 0.002787372973, 0.003713739095, 0.004661961783, 0.005634174557, 0.006633250473, 0.007663089688, 0.008729484593, 0.0098414419, 0.01101315751, 0.0122653634, 0.01362712067, 0.01513914133, 0.01686205956, 0.01889613909, 0.021428356, 0.02487855535, 0.03058563057, 0.03794783405, 0.04345573696, 0.04896363987", \
                "0, 0.0003501962726, 0.0007003925452, 0.001508382517, 0.002855979224, 0.004231914549, 0.005638365105, 0.007077999281, 0.008554056278, 0.0100708981, 0.01163444615, 0.01325349468, 0.01494171809, 0.01672066924, 0.01862182432, 0.02068930524, 0.02298492275, 0.02560073441, 0.02868896511, 0.03253349028, 0.03777173753, 0.04643647487, 0.05761410209, 0.06597644709, 0.0743387921", \
                "0, 0.0005316828558, 0.001063365712, 0.002290090407, 0.004336068966, 0.00642507242, 0.008560405394, 0.01074611915, 0.01298713158, 0.01529006526, 0.01766391032, 0.02012201856, 0.02268515105, 0.02538603025, 0.02827244466, 0.03141138199, 0.03489668601, 0.03886812238, 0.04355680539, 0.04939372681, 0.05734665628, 0.07050182855, 0.08747217697, 0.1001682443, 0.1128643117", \
                "0, 0.0008072216573, 0.001614443315, 0.003476904612, 0.006583189093, 0.009754795647, 0.01299674149, 0.01631517739, 0.0197175699, 0.02321397369, 0.02681803787, 0.03055003372, 0.03444148148, 0.03854206166, 0.04292432864, 0.04768998578, 0.05298151033, 0.05901109999, 0.06612964149, 0.07499148333, 0.08706593116, 0.107038627, 0.1328036721, 0.152079337, 0.1713550019", \
                "0, 0.001225554779, 0.002451109559, 0.005278769501, 0.009994849351, 0.01481010367, 0.01973214978, 0.02477032603, 0.02993596841, 0.0352443423, 0.04071617032, 0.04638222909, 0.05229037384, 0.05851603143, 0.06516935669, 0.07240475955, 0.08043855442, 0.08959290795, 0.1004005498, 0.1138549368, 0.1321868251, 0.1625101355, 0.201627612, 0.2308926633, 0.2601577146", \
                "0, 0.001860686416, 0.003721372831, 0.008014439556, 0.01517458112, 0.02248529333, 0.02995814113, 0.03760730237, 0.04544998779, 0.05350937391, 0.06181692265, 0.07041936031, 0.07938934262, 0.08884138564, 0.09894273088, 0.1099278097, 0.1221250392, 0.1360235459, 0.1524321411, 0.1728591311, 0.2006913391, 0.246729405, 0.3061191266, 0.3505505011, 0.3949818757", \
                "0, 0.002824984864, 0.005649969728, 0.01216791301, 0.02303878913, 0.03413826897, 0.04548391095, 0.05709724061, 0.06900438812, 0.08124054119, 0.09385346686, 0.1069141073, 0.1205327719, 0.1348833246, 0.1502196796, 0.1668977619, 0.1854161907, 0.2065175814, 0.231429911, 0.2624431634, 0.304699379, 0.374596616, 0.4647649878, 0.5322228676, 0.5996807474", \
                "0, 0.004289010261, 0.008578020522, 0.01847383482, 0.03497845395, 0.05183014882, 0.06905557735, 0.0866874205, 0.1047653502, 0.12334279, 0.1424922616, 0.1623214726, 0.1829978992, 0.2047855089, 0.228069805, 0.2533911677, 0.2815066214, 0.3135436359, 0.3513665773, 0.3984521953, 0.4626073505, 0.5687282612, 0.7056256573, 0.8080430338, 0.9104604104", \
                "0, 0.006511749177, 0.01302349835, 0.02804772462, 0.05310570619, 0.07869063219, 0.1048429758, 0.1316123546, 0.159059, 0.1872640218, 0.2163375257, 0.2464430372, 0.277834826, 0.310913658, 0.3462648198, 0.3847087387, 0.4273947598, 0.4760346534, 0.5334589758, 0.604946269, 0.7023492253, 0.8634662921, 1.071309466, 1.226803677, 1.382297889", \
                "0, 0.009886413934, 0.01977282787, 0.04258324575, 0.08062733674, 0.1194714571, 0.159177055, 0.1998194618, 0.2414901237, 0.2843121847, 0.328452812, 0.3741602772, 0.421820623, 0.4720423095, 0.5257139435, 0.5840811327, 0.6488888613, 0.7227360118, 0.809920055, 0.9184550972, 1.066336399, 1.310951167, 1.626507494, 1.862585404, 2.098663314", \
                "0, 0.01500996349, 0.03001992698, 0.06465164904, 0.1224117651, 0.181386519, 0.2416692038, 0.3033741907, 0.366640317, 0.4316545453, 0.4986706756, 0.5680656441, 0.640425557, 0.7166742035, 0.7981607032, 0.8867761895, 0.9851699698, 1.097287775, 1.229654204, 1.394436604, 1.618956127, 1.990340409, 2.469431106, 2.827854376, 3.186277646", \
                "0, 0.02278875209, 0.04557750418, 0.09815682785, 0.1858506432, 0.2753885723, 0.3669122564, 0.460595339, 0.5566486086, 0.6553559194, 0.7571026012, 0.8624609343, 0.9723207695, 1.088084642, 1.211800842, 1.346340566, 1.495726104, 1.665948028, 1.866912256, 2.117091764, 2.45796666, 3.021817753, 3.749193216, 4.293366361, 4.837539507");
    }
    normalized_driver_waveform ("cs_wave_13x25") {
        driver_waveform_name : "inv1_r1k_c20f_fall";
        index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
        index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
        values ("0, 0.0002038501608, 0.0004077003217, 0.00089429962, 0.00156612513, 0.002243311661, 0.002928186563, 0.003621307292, 0.004323327807, 0.005035147429, 0.00575800221, 0.006493720564, 0.007245289961, 0.008018120699, 0.00882200675, 0.009675714765, 0.01061085443, 0.01167247392, 0.01292818656, 0.01449827137, 0.01665017364, 0.02023424433, 0.02488403073, 0.02837228679, 0.03186054285", \
                "0, 0.0003094934682, 0.0006189869364, 0.001357761455, 0.002377753818, 0.003405885496, 0.004445689967, 0.005498013583, 0.00656384921, 0.007644562233, 0.008742029275, 0.009859026309, 0.01100008903, 0.01217343157, 0.01339392353, 0.01469005718, 0.01610982363, 0.01772161681, 0.01962808997, 0.02201185553, 0.02527895963, 0.03072043911, 0.03777993082, 0.0430759407, 0.04837195058", \
                "0, 0.0004698868517, 0.0009397737034, 0.002061414282, 0.003610012393, 0.005170967977, 0.006749645718, 0.008347330587, 0.009965529996, 0.01160631693, 0.01327254057, 0.01496841552, 0.01670082808, 0.0184822493, 0.02033525488, 0.02230310308, 0.02445865612, 0.02690575275, 0.02980024572, 0.03341938541, 0.03837964926, 0.04664114724, 0.05735918388, 0.06539982339, 0.07344046291", \
                "0, 0.0007134021768, 0.001426804354, 0.003129726722, 0.005480874151, 0.00785078322, 0.01024759882, 0.01267327185, 0.01513009093, 0.01762120335, 0.02015093485, 0.02272568424, 0.02535590656, 0.02806053592, 0.0308738477, 0.03386151842, 0.03713417061, 0.04084945665, 0.04524399882, 0.05073873043, 0.05826961369, 0.07081257083, 0.08708514931, 0.09929278975, 0.1115004302", \
                "0, 0.001083115021, 0.002166230042, 0.004751673228, 0.008321276994, 0.01191936541, 0.01555830438, 0.01924105582, 0.02297109441, 0.02675319848, 0.03059393556, 0.03450302054, 0.0384963267, 0.04260260053, 0.04687388025, 0.0514098785, 0.05637854675, 0.06201923898, 0.06869120438, 0.07703352031, 0.08846720111, 0.1075104081, 0.1322160716, 0.1507501877, 0.1692843037", \
                "0, 0.001644426631, 0.003288853263, 0.007214171947, 0.01263368085, 0.01809643624, 0.02362121249, 0.02921250652, 0.03487559369, 0.04061772869, 0.04644888255, 0.0523838048, 0.05844659487, 0.06468089678, 0.07116571693, 0.07805244289, 0.08559606497, 0.09415997956, 0.1042896125, 0.1169552355, 0.1343142867, 0.1632264115, 0.2007354945, 0.228874698, 0.2570139015", \
                "0, 0.00249663446, 0.00499326892, 0.01095284517, 0.01918096092, 0.02747473523, 0.03586267211, 0.04435159893, 0.05294952499, 0.06166746462, 0.07052055627, 0.07953119324, 0.08873596427, 0.09820113145, 0.1080466455, 0.118502349, 0.1299553786, 0.1429574571, 0.1583366721, 0.1775661288, 0.2039213367, 0.247816884, 0.304764678, 0.3474867453, 0.3902088125", \
                "0, 0.003790512201, 0.007581024401, 0.01662914371, 0.02912147035, 0.04171348301, 0.05444845786, 0.06733676058, 0.08039055125, 0.09362655238, 0.1070677479, 0.1207481364, 0.1347232687, 0.1490937471, 0.1640416867, 0.1799160458, 0.1973045938, 0.2170449836, 0.2403944579, 0.2695895569, 0.3096033188, 0.3762476796, 0.4627085978, 0.527571324, 0.5924340501", \
                "0, 0.005754914275, 0.01150982855, 0.025247062, 0.04421343517, 0.06333115582, 0.08266592767, 0.1022334883, 0.1220522997, 0.1421477506, 0.1625547362, 0.1833248746, 0.2045425054, 0.2263603673, 0.2490549548, 0.2731560711, 0.2995560926, 0.3295267786, 0.3649769277, 0.409302149, 0.4700527171, 0.5712349751, 0.70250356, 0.8009808657, 0.8994581713", \
                "0, 0.008737344053, 0.01747468811, 0.03833111259, 0.06712662889, 0.09615192707, 0.1255067612, 0.1552150246, 0.1853047471, 0.215814475, 0.2467971875, 0.2783312533, 0.3105447202, 0.3436694821, 0.3781253245, 0.414716616, 0.4547981984, 0.5003009084, 0.5541227612, 0.6214191083, 0.7136530826, 0.8672720868, 1.066569372, 1.216081608, 1.365593844", \
                "0, 0.01326540652, 0.02653081304, 0.05819592176, 0.1019144966, 0.145981936, 0.1905496908, 0.2356540371, 0.2813375307, 0.3276586943, 0.3746979632, 0.4225743201, 0.4714821725, 0.5217735918, 0.5740859139, 0.6296403653, 0.6904939246, 0.7595780699, 0.8412926908, 0.9434648609, 1.083498395, 1.316729286, 1.619310881, 1.846306702, 2.073302524", \
                "0, 0.02014009011, 0.04028018023, 0.08835546101, 0.1547308137, 0.2216358271, 0.2893004401, 0.3577797285, 0.4271383024, 0.4974650133, 0.5688819814, 0.6415698512, 0.7158237802, 0.7921782979, 0.8716010339, 0.9559461052, 1.048336502, 1.153222915, 1.27728544, 1.432407464, 1.645012181, 1.999112988, 2.45850491, 2.803139377, 3.147773843", \
                "0, 0.03057752412, 0.06115504825, 0.134144943, 0.2349187696, 0.3364967491, 0.4392279844, 0.5431960938, 0.6484991711, 0.7552721144, 0.8637003315, 0.9740580846, 1.086793494, 1.202718105, 1.323301013, 1.451357215, 1.591628165, 1.750871089, 1.939227984, 2.174740706, 2.497526046, 3.03513665, 3.73260461, 4.255843019, 4.779081428");
    }
    cell ("cs_inv_1") {
        area : 5.0048;
        pin ("A") {
            direction : input;
            capacitance : 0.00223845;
            rise_capacitance : 0.00223845;
            fall_capacitance : 0.00218359;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            driver_waveform_rise : "inv1_r1k_c20f_rise";
            driver_waveform_fall : "inv1_r1k_c20f_fall";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.130273;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000794866, 0.00126362, 0.00200882, 0.00319348, 0.00507678, 0.00807072, 0.0128303, 0.0203967, 0.0324252, 0.0515474, 0.0819465, 0.130273");
                    values ("0.0237389, 0.0258482, 0.0290582, 0.0340275, 0.0417197, 0.0536838, 0.072436, 0.102014, 0.148851, 0.223175, 0.341238, 0.528867, 0.827105", \
                            "0.0259734, 0.0281674, 0.0315123, 0.0366325, 0.0443618, 0.0563685, 0.0751766, 0.104806, 0.151687, 0.226042, 0.344128, 0.53177, 0.830017", \
                            "0.0290223, 0.0313562, 0.0348837, 0.0402657, 0.0483244, 0.0605538, 0.0794041, 0.109088, 0.156018, 0.230414, 0.348529, 0.536192, 0.834452", \
                            "0.0329653, 0.0355036, 0.039373, 0.0451978, 0.0537485, 0.0665717, 0.0859258, 0.115657, 0.162636, 0.237078, 0.355229, 0.542918, 0.841196", \
                            "0.0378994, 0.0407956, 0.0451435, 0.0515774, 0.0609719, 0.0747328, 0.0950983, 0.125698, 0.172762, 0.247242, 0.365431, 0.553149, 0.851449", \
                            "0.043903, 0.047291, 0.0523065, 0.0596673, 0.0702538, 0.0854443, 0.107468, 0.139732, 0.18817, 0.262761, 0.380973, 0.568716, 0.867037", \
                            "0.0510526, 0.055068, 0.0609748, 0.0695926, 0.0818299, 0.0991193, 0.123551, 0.158596, 0.209676, 0.286357, 0.404676, 0.59242, 0.890746", \
                            "0.0595154, 0.0642706, 0.0712967, 0.0814994, 0.0959219, 0.116061, 0.144009, 0.183009, 0.238538, 0.319352, 0.440738, 0.628541, 0.926833", \
                            "0.0696252, 0.0752105, 0.0835397, 0.0956424, 0.112777, 0.136588, 0.169256, 0.213978, 0.27586, 0.363628, 0.491387, 0.683544, 0.981797", \
                            "0.0820257, 0.0885617, 0.0983118, 0.112509, 0.13282, 0.161089, 0.199771, 0.252133, 0.323153, 0.420938, 0.55941, 0.761304, 1.06551", \
                            "0.0976683, 0.105222, 0.116513, 0.133102, 0.156897, 0.190283, 0.236173, 0.298206, 0.381394, 0.493578, 0.647691, 0.865915, 1.18493", \
                            "0.117627, 0.126407, 0.139526, 0.15874, 0.186402, 0.22551, 0.279602, 0.35316, 0.451708, 0.583069, 0.75967, 1.00217, 1.34593", \
                            "0.143541, 0.1537, 0.16892, 0.191271, 0.223413, 0.268805, 0.332123, 0.418757, 0.535609, 0.691185, 0.897787, 1.17518, 1.55644");
                }
                rise_transition ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000794866, 0.00126362, 0.00200882, 0.00319348, 0.00507678, 0.00807072, 0.0128303, 0.0203967, 0.0324252, 0.0515474, 0.0819465, 0.130273");
                    values ("0.0195034, 0.0221063, 0.0263067, 0.0330779, 0.0439213, 0.0613339, 0.089074, 0.133174, 0.20329, 0.314757, 0.491964, 0.77368, 1.22153", \
                            "0.0206486, 0.0231206, 0.0271402, 0.0337311, 0.0443541, 0.0615184, 0.0890692, 0.133173, 0.20329, 0.314756, 0.491964, 0.773679, 1.22154", \
                            "0.0224004, 0.0248986, 0.0289398, 0.035397, 0.0456246, 0.0623835, 0.0895021, 0.133217, 0.20329, 0.314756, 0.491964, 0.77368, 1.22153", \
                            "0.0251598, 0.0276836, 0.0317365, 0.0381813, 0.048377, 0.0646179, 0.0910045, 0.13399, 0.203404, 0.314756, 0.491964, 0.77368, 1.22154", \
                            "0.0290625, 0.031748, 0.0360029, 0.0425273, 0.0527571, 0.0689059, 0.0946554, 0.136428, 0.204659, 0.31495, 0.491964, 0.77368, 1.22153", \
                            "0.0345954, 0.0375096, 0.0420638, 0.0488421, 0.0594519, 0.0756721, 0.101289, 0.142123, 0.208459, 0.316866, 0.492232, 0.773679, 1.22153", \
                            "0.0419787, 0.0452768, 0.0503197, 0.0577485, 0.0689899, 0.0858088, 0.111662, 0.152312, 0.217157, 0.322622, 0.495045, 0.773999, 1.22154", \
                            "0.0514881, 0.0553644, 0.0611801, 0.0696471, 0.0820837, 0.100159, 0.127052, 0.168196, 0.232722, 0.335742, 0.503599, 0.778016, 1.22186", \
                            "0.063549, 0.0681634, 0.0750558, 0.0850382, 0.0993626, 0.119642, 0.148734, 0.19162, 0.256952, 0.359412, 0.523213, 0.790559, 1.22747", \
                            "0.0791702, 0.0846229, 0.0927622, 0.104586, 0.12152, 0.145131, 0.177979, 0.224505, 0.29265, 0.396314, 0.559087, 0.819709, 1.2457", \
                            "0.100124, 0.106386, 0.115792, 0.129728, 0.1497, 0.177675, 0.216078, 0.268746, 0.34273, 0.450786, 0.615228, 0.873918, 1.28882", \
                            "0.129222, 0.136282, 0.147013, 0.162979, 0.186195, 0.219191, 0.264634, 0.326308, 0.410103, 0.527261, 0.698396, 0.959252, 1.37049", \
                            "0.170918, 0.1787, 0.190591, 0.20857, 0.235094, 0.273165, 0.326703, 0.399642, 0.497748, 0.630297, 0.815363, 1.08623, 1.50008");
                }
                cell_fall ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000794866, 0.00126362, 0.00200882, 0.00319348, 0.00507678, 0.00807072, 0.0128303, 0.0203967, 0.0324252, 0.0515474, 0.0819465, 0.130273");
                    values ("0.0171988, 0.0184755, 0.0203993, 0.0233278, 0.027774, 0.0346415, 0.0454417, 0.0625071, 0.0895583, 0.132507, 0.200744, 0.309197, 0.481591", \
                            "0.0192151, 0.0206063, 0.0226706, 0.0257866, 0.0304555, 0.0375263, 0.0483583, 0.0654368, 0.0924972, 0.135453, 0.203693, 0.312149, 0.484545", \
                            "0.0217119, 0.023264, 0.0255618, 0.0289984, 0.0340289, 0.0415047, 0.0527268, 0.0699025, 0.0969719, 0.139932, 0.208177, 0.316635, 0.489033", \
                            "0.02469, 0.0264833, 0.0291232, 0.033007, 0.0386051, 0.0467689, 0.0586814, 0.076525, 0.103786, 0.146747, 0.214992, 0.323451, 0.495849", \
                            "0.0281248, 0.030233, 0.0333372, 0.0378457, 0.0442766, 0.0534318, 0.0665176, 0.0855142, 0.113859, 0.157129, 0.225361, 0.333811, 0.506203", \
                            "0.0319557, 0.0344679, 0.0381689, 0.0435006, 0.0510553, 0.0616369, 0.0764102, 0.0973137, 0.127519, 0.172487, 0.241156, 0.349574, 0.521945", \
                            "0.0360937, 0.0391058, 0.0435393, 0.0499161, 0.0589163, 0.071393, 0.088533, 0.112198, 0.145444, 0.193344, 0.264614, 0.373584, 0.545896", \
                            "0.0403902, 0.0440058, 0.0493159, 0.0569834, 0.0677737, 0.0826704, 0.102931, 0.130422, 0.168071, 0.220747, 0.296556, 0.409437, 0.582375", \
                            "0.0445347, 0.048866, 0.0552669, 0.064498, 0.0774532, 0.0953418, 0.119559, 0.152073, 0.195796, 0.255383, 0.338615, 0.458445, 0.637162", \
                            "0.0479256, 0.0531804, 0.0609127, 0.072009, 0.0876284, 0.109128, 0.138223, 0.177085, 0.228774, 0.2979, 0.391876, 0.523154, 0.71243", \
                            "0.0496046, 0.0559176, 0.0652433, 0.0786859, 0.0975509, 0.123434, 0.158468, 0.205163, 0.266937, 0.348587, 0.457431, 0.605287, 0.812121", \
                            "0.0479838, 0.0556305, 0.0668861, 0.0830505, 0.10583, 0.137169, 0.179345, 0.235615, 0.309833, 0.407359, 0.535761, 0.706684, 0.938979", \
                            "0.0406082, 0.0497862, 0.0633492, 0.0829012, 0.110362, 0.14811, 0.199191, 0.266956, 0.356405, 0.473554, 0.626814, 0.828169, 1.09613");
                }
                fall_transition ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000794866, 0.00126362, 0.00200882, 0.00319348, 0.00507678, 0.00807072, 0.0128303, 0.0203967, 0.0324252, 0.0515474, 0.0819465, 0.130273");
                    values ("0.010558, 0.0119388, 0.0140791, 0.0175188, 0.0230348, 0.031916, 0.0461522, 0.0689503, 0.105214, 0.162855, 0.254485, 0.400149, 0.631715", \
                            "0.01148, 0.0128627, 0.0150239, 0.0184685, 0.0238643, 0.0325059, 0.0464898, 0.0690353, 0.105212, 0.162856, 0.254485, 0.400149, 0.631715", \
                            "0.0129372, 0.0143793, 0.0165565, 0.0200318, 0.0254381, 0.0340066, 0.0475616, 0.0696635, 0.105395, 0.162855, 0.254485, 0.400149, 0.631715", \
                            "0.0150837, 0.016598, 0.0188867, 0.0224672, 0.0279777, 0.0365644, 0.0500283, 0.0714755, 0.10644, 0.163163, 0.254485, 0.400149, 0.631715", \
                            "0.018119, 0.0197723, 0.0222424, 0.0260408, 0.0317693, 0.0405766, 0.0541082, 0.0753928, 0.109335, 0.164799, 0.254946, 0.400149, 0.631715", \
                            "0.0222829, 0.0241304, 0.0269012, 0.0310497, 0.0372062, 0.0464084, 0.060381, 0.0817821, 0.115448, 0.169272, 0.25741, 0.400784, 0.631715", \
                            "0.0278841, 0.0300235, 0.033193, 0.0378619, 0.0446911, 0.0546648, 0.0693937, 0.091492, 0.125351, 0.178671, 0.264156, 0.404395, 0.632532", \
                            "0.0354005, 0.0378887, 0.0415644, 0.0469737, 0.0547575, 0.0659114, 0.081954, 0.105347, 0.140318, 0.193911, 0.278459, 0.414403, 0.637718", \
                            "0.0455862, 0.0484959, 0.0528126, 0.0591252, 0.0681211, 0.0809205, 0.0989159, 0.124507, 0.161584, 0.216906, 0.301796, 0.435993, 0.652398", \
                            "0.0595795, 0.063002, 0.0680892, 0.0754671, 0.0859936, 0.100792, 0.121475, 0.150267, 0.190888, 0.249525, 0.337037, 0.471591, 0.684752", \
                            "0.0790556, 0.083132, 0.0891205, 0.0977728, 0.110129, 0.127384, 0.151377, 0.184443, 0.230194, 0.294429, 0.387038, 0.525489, 0.73889", \
                            "0.106239, 0.111075, 0.118256, 0.128629, 0.143153, 0.163446, 0.191356, 0.229766, 0.282278, 0.354609, 0.455946, 0.602092, 0.821169", \
                            "0.145174, 0.150754, 0.159098, 0.171362, 0.188828, 0.212863, 0.245685, 0.290348, 0.351329, 0.434312, 0.548302, 0.707909, 0.938551");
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
