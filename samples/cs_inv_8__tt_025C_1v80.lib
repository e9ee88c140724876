/* chargesheet inputs sha256 25965f58ed51e39b5463b4e8a8e22aa4e04416909b79240cb515bf66677d5f0f */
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
        index_2 ("0.0005, 0.000805019, 0.00129611, 0.00208678, 0.0033598, 0.0054094, 0.00870934, 0.0140224, 0.0225765, 0.036349, 0.0585233, 0.0942247, 0.151705, 0.244251, 0.393253, 0.633152, 1.0194");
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
    cell ("cs_inv_8") {
        area : 12.512;
        pin ("A") {
            direction : input;
            capacitance : 0.0157567;
            rise_capacitance : 0.0157567;
            fall_capacitance : 0.0153579;
            rise_capacitance_range (0.0143765, 0.020933);
            fall_capacitance_range (0.0123723, 0.0188864);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            driver_waveform_rise : "inv1_r1k_c20f_rise";
            driver_waveform_fall : "inv1_r1k_c20f_fall";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 1.0194;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000805019, 0.00129611, 0.00208678, 0.0033598, 0.0054094, 0.00870934, 0.0140224, 0.0225765, 0.036349, 0.0585233, 0.0942247, 0.151705, 0.244251, 0.393253, 0.633152, 1.0194");
                    values ("0.0199283, 0.020238, 0.0207359, 0.0215193, 0.0227654, 0.0247112, 0.0276949, 0.0323018, 0.0395072, 0.0508332, 0.0687522, 0.0972739, 0.142898, 0.216118, 0.33383, 0.523226, 0.828083", \
                            "0.0219063, 0.0222283, 0.02275, 0.0235721, 0.0248701, 0.0269004, 0.0300136, 0.0348018, 0.0421177, 0.0534704, 0.07144, 0.100018, 0.145693, 0.218951, 0.336687, 0.526101, 0.830969", \
                            "0.0244992, 0.0248539, 0.0254194, 0.0263149, 0.0277262, 0.0299215, 0.0332315, 0.0382809, 0.0459438, 0.0576346, 0.0756403, 0.104269, 0.150001, 0.223306, 0.341078, 0.530516, 0.8354", \
                            "0.027817, 0.0282182, 0.0288541, 0.0298592, 0.0314335, 0.0338522, 0.0374814, 0.0429945, 0.0511842, 0.063483, 0.0820953, 0.11082, 0.156601, 0.229959, 0.347774, 0.537244, 0.84215", \
                            "0.0318859, 0.0323501, 0.0330858, 0.0342437, 0.0360478, 0.0388183, 0.0429409, 0.0491035, 0.0580994, 0.0714034, 0.0910508, 0.120758, 0.166698, 0.2401, 0.35796, 0.547466, 0.852399", \
                            "0.036748, 0.0372965, 0.0381639, 0.0395235, 0.0416361, 0.0448684, 0.0496711, 0.0567449, 0.0669547, 0.0816792, 0.103078, 0.134486, 0.181963, 0.255568, 0.373459, 0.562997, 0.867957", \
                            "0.0425425, 0.0431869, 0.0442076, 0.0458118, 0.0483056, 0.0521141, 0.0577825, 0.0660635, 0.0779208, 0.0947426, 0.118591, 0.152858, 0.203062, 0.278978, 0.397073, 0.58662, 0.891593", \
                            "0.0496, 0.0503484, 0.0515374, 0.0534104, 0.0563319, 0.060804, 0.0674738, 0.0772506, 0.0912139, 0.110843, 0.138203, 0.176532, 0.231283, 0.311468, 0.432919, 0.622604, 0.927548", \
                            "0.0584958, 0.0593578, 0.0607268, 0.0628831, 0.0662462, 0.0714031, 0.0791729, 0.090667, 0.107141, 0.130306, 0.162319, 0.206379, 0.267647, 0.354968, 0.482992, 0.677361, 0.982306", \
                            "0.0698669, 0.0708433, 0.0723878, 0.0748366, 0.0786732, 0.0846049, 0.0935962, 0.106928, 0.126249, 0.153581, 0.191425, 0.243054, 0.313511, 0.411073, 0.550144, 0.754528, 1.06569", \
                            "0.0843962, 0.0855198, 0.087306, 0.0901266, 0.0945364, 0.101337, 0.111638, 0.127023, 0.149487, 0.181476, 0.226154, 0.287242, 0.369845, 0.481966, 0.636997, 0.85823, 1.18461", \
                            "0.103196, 0.104483, 0.106531, 0.10977, 0.114842, 0.122683, 0.134598, 0.152343, 0.178252, 0.215502, 0.267802, 0.339982, 0.437748, 0.569132, 0.747002, 0.993052, 1.3449", \
                            "0.127976, 0.129439, 0.13177, 0.135465, 0.141272, 0.150282, 0.164028, 0.184576, 0.214622, 0.257672, 0.318615, 0.403184, 0.518783, 0.674286, 0.88247, 1.1641, 1.55438");
                }
                rise_transition ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000805019, 0.00129611, 0.00208678, 0.0033598, 0.0054094, 0.00870934, 0.0140224, 0.0225765, 0.036349, 0.0585233, 0.0942247, 0.151705, 0.244251, 0.393253, 0.633152, 1.0194");
                    values ("0.013101, 0.0134334, 0.0139706, 0.0148666, 0.0163098, 0.018662, 0.022517, 0.0288324, 0.0390571, 0.0556019, 0.0821897, 0.124774, 0.193103, 0.302954, 0.479728, 0.76431, 1.22248", \
                            "0.0143227, 0.0146819, 0.0152329, 0.0161307, 0.0175972, 0.0199371, 0.0235956, 0.0296711, 0.0396328, 0.055885, 0.0822106, 0.124767, 0.1931, 0.302952, 0.479727, 0.76431, 1.22248", \
                            "0.0161991, 0.016552, 0.0171148, 0.0180096, 0.0194883, 0.0218378, 0.0255307, 0.0315879, 0.0411395, 0.0569055, 0.0827468, 0.124851, 0.193088, 0.302949, 0.479726, 0.764309, 1.22248", \
                            "0.0188789, 0.0192547, 0.0198443, 0.0207939, 0.0223458, 0.0247676, 0.0284648, 0.0344997, 0.0440257, 0.0593932, 0.0844124, 0.125739, 0.193251, 0.302938, 0.479724, 0.76431, 1.22248", \
                            "0.0226551, 0.0230462, 0.0236887, 0.0247124, 0.0263502, 0.028827, 0.0327321, 0.0389439, 0.0484864, 0.063767, 0.0883126, 0.128363, 0.194637, 0.303187, 0.479718, 0.764308, 1.22248", \
                            "0.0276285, 0.028081, 0.0287923, 0.0299316, 0.0317319, 0.0344608, 0.0386871, 0.0451844, 0.0551186, 0.0705421, 0.094988, 0.134308, 0.198654, 0.305252, 0.480039, 0.764306, 1.22248", \
                            "0.0340315, 0.034551, 0.0353851, 0.0366997, 0.0387578, 0.0418981, 0.0466448, 0.0537957, 0.0644566, 0.0804906, 0.105331, 0.144523, 0.207633, 0.311255, 0.483003, 0.76466, 1.22248", \
                            "0.0421826, 0.0427921, 0.043763, 0.0453034, 0.0477191, 0.0514045, 0.0569168, 0.0651181, 0.0770533, 0.0944576, 0.120424, 0.16031, 0.223208, 0.324671, 0.491803, 0.768789, 1.2228", \
                            "0.0528651, 0.053573, 0.0546924, 0.0564714, 0.0592503, 0.0634979, 0.0699785, 0.0796012, 0.0934534, 0.113176, 0.141518, 0.183309, 0.247289, 0.348351, 0.511706, 0.78151, 1.2284", \
                            "0.0673143, 0.0680984, 0.0693546, 0.0713294, 0.0744607, 0.0793603, 0.086891, 0.0980822, 0.114381, 0.137435, 0.169664, 0.215389, 0.282443, 0.385053, 0.547576, 0.810847, 1.2466", \
                            "0.0873813, 0.0882502, 0.0896409, 0.0918589, 0.0953682, 0.100876, 0.109369, 0.122237, 0.141266, 0.168366, 0.206134, 0.258213, 0.331512, 0.438876, 0.603458, 0.86498, 1.28961", \
                            "0.115916, 0.116859, 0.118364, 0.120776, 0.124628, 0.130726, 0.140246, 0.154806, 0.176502, 0.208155, 0.252575, 0.313647, 0.397092, 0.514133, 0.685878, 0.949962, 1.37098", \
                            "0.156981, 0.158012, 0.159667, 0.162316, 0.166539, 0.173223, 0.183667, 0.199862, 0.224409, 0.260491, 0.312338, 0.384226, 0.48205, 0.614997, 0.801453, 1.07612, 1.50005");
                }
                cell_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000805019, 0.00129611, 0.00208678, 0.0033598, 0.0054094, 0.00870934, 0.0140224, 0.0225765, 0.036349, 0.0585233, 0.0942247, 0.151705, 0.244251, 0.393253, 0.633152, 1.0194");
                    values ("0.0154188, 0.0156055, 0.0159011, 0.0163692, 0.0170995, 0.018233, 0.0199589, 0.0225824, 0.0265992, 0.0327972, 0.042675, 0.0585716, 0.0842402, 0.125675, 0.192425, 0.29982, 0.472621", \
                            "0.0169684, 0.0171758, 0.0175053, 0.0180264, 0.018838, 0.0200922, 0.0219744, 0.0247993, 0.0290642, 0.0355277, 0.0455164, 0.0614348, 0.0871249, 0.128574, 0.195331, 0.30273, 0.475532", \
                            "0.0188554, 0.0190949, 0.0194725, 0.0200685, 0.0209967, 0.022418, 0.0245416, 0.0276982, 0.0323803, 0.0392898, 0.0497485, 0.0658937, 0.0915979, 0.13306, 0.199823, 0.307225, 0.480029", \
                            "0.021065, 0.0213468, 0.0217921, 0.0224922, 0.0235764, 0.0252356, 0.0277148, 0.0313438, 0.0366232, 0.0442809, 0.0555129, 0.0724252, 0.0984877, 0.139943, 0.206706, 0.314108, 0.486911", \
                            "0.0235774, 0.0239177, 0.0244522, 0.0252887, 0.0265791, 0.0285485, 0.0314923, 0.0357651, 0.041903, 0.0506203, 0.0630824, 0.0812621, 0.108519, 0.150464, 0.217197, 0.324587, 0.497385", \
                            "0.0264007, 0.0268068, 0.0274461, 0.0284528, 0.0299989, 0.0323552, 0.0358726, 0.0409747, 0.0482441, 0.0584139, 0.0726428, 0.0927952, 0.122044, 0.165809, 0.233163, 0.340507, 0.513282", \
                            "0.0294954, 0.0299823, 0.0307504, 0.0319491, 0.0338019, 0.0366261, 0.0408421, 0.0469515, 0.0556343, 0.0676956, 0.0843148, 0.107303, 0.139658, 0.186497, 0.256605, 0.364693, 0.537403", \
                            "0.0326884, 0.0332668, 0.0341837, 0.0356208, 0.0378487, 0.041243, 0.0462918, 0.0536032, 0.064007, 0.0784241, 0.0981318, 0.124952, 0.161781, 0.213476, 0.288298, 0.400513, 0.574037", \
                            "0.0356121, 0.0363123, 0.037413, 0.0391416, 0.0418166, 0.0458789, 0.0519079, 0.060695, 0.0731549, 0.0904382, 0.113994, 0.145779, 0.18869, 0.247403, 0.329786, 0.449194, 0.628791", \
                            "0.0375112, 0.0383476, 0.0396719, 0.0417526, 0.0449638, 0.0498581, 0.0571436, 0.0677079, 0.0826463, 0.103413, 0.131667, 0.169673, 0.2205, 0.288796, 0.382117, 0.513225, 0.703726", \
                            "0.03742, 0.0384215, 0.0400079, 0.0424986, 0.0463532, 0.0522098, 0.0609359, 0.0736679, 0.0917216, 0.116661, 0.150674, 0.196305, 0.257087, 0.337907, 0.446239, 0.594284, 0.802775", \
                            "0.033647, 0.0348409, 0.0367366, 0.0397131, 0.0443353, 0.0513849, 0.0619011, 0.0771833, 0.0988796, 0.129054, 0.169977, 0.224953, 0.297963, 0.394582, 0.5226, 0.694054, 0.928621", \
                            "0.0238452, 0.0252542, 0.0274892, 0.0310102, 0.0364932, 0.0448902, 0.0574812, 0.0758792, 0.10203, 0.138279, 0.187795, 0.254021, 0.34204, 0.45812, 0.611056, 0.813303, 1.08423");
                }
                fall_transition ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000805019, 0.00129611, 0.00208678, 0.0033598, 0.0054094, 0.00870934, 0.0140224, 0.0225765, 0.036349, 0.0585233, 0.0942247, 0.151705, 0.244251, 0.393253, 0.633152, 1.0194");
                    values ("0.00711663, 0.00730511, 0.00757289, 0.00804403, 0.00876662, 0.00992563, 0.0118297, 0.0148722, 0.0198208, 0.0279626, 0.0412829, 0.0629717, 0.097964, 0.154087, 0.244029, 0.38836, 0.620373", \
                            "0.0080352, 0.00821268, 0.00851475, 0.00898666, 0.00972981, 0.0109221, 0.0128368, 0.0159101, 0.0208286, 0.0287275, 0.0417789, 0.0631814, 0.0980024, 0.154113, 0.244044, 0.388363, 0.620374", \
                            "0.0094108, 0.00961668, 0.00992092, 0.0104107, 0.011216, 0.0124755, 0.0144613, 0.0175722, 0.0225335, 0.0304303, 0.0431118, 0.0640184, 0.098339, 0.154139, 0.244057, 0.388368, 0.620374", \
                            "0.0114552, 0.0116682, 0.0120141, 0.0125613, 0.0134044, 0.0147699, 0.0168706, 0.0201135, 0.0252272, 0.0331731, 0.045827, 0.0661619, 0.0996225, 0.154602, 0.244056, 0.388369, 0.620375", \
                            "0.0143047, 0.0145497, 0.0149348, 0.0155547, 0.0165145, 0.0179983, 0.0203096, 0.0238054, 0.0291436, 0.0373726, 0.0501292, 0.0703568, 0.102883, 0.156472, 0.244653, 0.388354, 0.620373", \
                            "0.01817, 0.0184562, 0.0189122, 0.0196232, 0.0207304, 0.0224246, 0.0250345, 0.0288961, 0.0346961, 0.0433897, 0.0565704, 0.0769591, 0.109257, 0.161302, 0.247331, 0.389101, 0.62036", \
                            "0.0234036, 0.0237379, 0.0242689, 0.025097, 0.0263761, 0.0283593, 0.0313495, 0.035751, 0.0422224, 0.051693, 0.0656842, 0.0867655, 0.119303, 0.170927, 0.25442, 0.392914, 0.621264", \
                            "0.0305111, 0.0309005, 0.0315132, 0.0324776, 0.0339828, 0.0362853, 0.0397482, 0.0448132, 0.0522272, 0.0628387, 0.0781585, 0.100582, 0.13425, 0.186235, 0.268946, 0.403262, 0.626627", \
                            "0.0402244, 0.0406779, 0.0413983, 0.0425297, 0.0442839, 0.0469727, 0.05098, 0.0569017, 0.0654307, 0.0776163, 0.0948636, 0.119492, 0.155344, 0.209122, 0.292317, 0.425112, 0.641606", \
                            "0.0537411, 0.0542669, 0.0551022, 0.0564132, 0.0584549, 0.0615671, 0.066262, 0.0731709, 0.0830811, 0.0972072, 0.116996, 0.144799, 0.184224, 0.241461, 0.327416, 0.460753, 0.67425", \
                            "0.0725147, 0.0731414, 0.0741328, 0.0756928, 0.0781266, 0.0818398, 0.0873678, 0.0954066, 0.107029, 0.123404, 0.146413, 0.178316, 0.222856, 0.285774, 0.377066, 0.514526, 0.728459", \
                            "0.0992713, 0.0999756, 0.101093, 0.102871, 0.10566, 0.10998, 0.116513, 0.126144, 0.139822, 0.159034, 0.18577, 0.222874, 0.273999, 0.345041, 0.445233, 0.590762, 0.810673", \
                            "0.137909, 0.138696, 0.139954, 0.141957, 0.145111, 0.150011, 0.157481, 0.16872, 0.185049, 0.207931, 0.239332, 0.282522, 0.341947, 0.423473, 0.536444, 0.695759, 0.927689");
                }
                receiver_capacitance1_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000805019, 0.00129611, 0.00208678, 0.0033598, 0.0054094, 0.00870934, 0.0140224, 0.0225765, 0.036349, 0.0585233, 0.0942247, 0.151705, 0.244251, 0.393253, 0.633152, 1.0194");
                    values ("0.0114447, 0.0114797, 0.0115334, 0.0116137, 0.0117289, 0.0118841, 0.0120761, 0.0122895, 0.0125002, 0.0126854, 0.0128325, 0.0129406, 0.0130157, 0.0130658, 0.0130987, 0.0131203, 0.0131341", \
                            "0.012995, 0.0130249, 0.0130716, 0.013143, 0.013249, 0.0133983, 0.013593, 0.0138229, 0.014063, 0.0142843, 0.0144667, 0.0146041, 0.014701, 0.0147663, 0.0148091, 0.0148367, 0.0148548", \
                            "0.0144202, 0.0144399, 0.0144713, 0.0145208, 0.0145971, 0.0147109, 0.0148704, 0.0150742, 0.0153045, 0.0155319, 0.0157294, 0.0158837, 0.0159951, 0.0160712, 0.0161215, 0.0161539, 0.0161745", \
                            "0.0156903, 0.0156993, 0.0157141, 0.0157383, 0.015778, 0.0158418, 0.0159407, 0.0160817, 0.0162602, 0.0164553, 0.0166386, 0.0167901, 0.0169037, 0.0169831, 0.0170362, 0.0170708, 0.0170928", \
                            "0.0167774, 0.0167785, 0.0167807, 0.0167852, 0.0167948, 0.0168141, 0.0168518, 0.0169188, 0.0170215, 0.017154, 0.0172957, 0.017424, 0.0175262, 0.0176006, 0.0176515, 0.0176851, 0.0177068", \
                            "0.0176804, 0.0176764, 0.0176703, 0.0176617, 0.0176506, 0.0176384, 0.0176296, 0.017633, 0.0176602, 0.0177179, 0.0177994, 0.0178877, 0.0179664, 0.0180279, 0.018072, 0.0181019, 0.0181215", \
                            "0.0184173, 0.0184095, 0.0183977, 0.0183801, 0.0183551, 0.0183216, 0.0182809, 0.0182384, 0.0182049, 0.018193, 0.0182088, 0.0182463, 0.0182917, 0.0183334, 0.0183663, 0.0183899, 0.0184059", \
                            "0.0190558, 0.0190449, 0.0190279, 0.0190021, 0.0189642, 0.0189109, 0.0188412, 0.0187579, 0.0186715, 0.0186012, 0.0185571, 0.0185405, 0.0185456, 0.0185613, 0.0185786, 0.0185931, 0.0186039", \
                            "0.0195878, 0.0195753, 0.0195558, 0.0195261, 0.0194823, 0.0194201, 0.0193361, 0.0192306, 0.0191097, 0.0189865, 0.0188782, 0.0187993, 0.0187558, 0.0187396, 0.0187364, 0.0187385, 0.0187419", \
                            "0.0200035, 0.0199898, 0.0199687, 0.0199382, 0.0198913, 0.0198256, 0.0197382, 0.0196264, 0.019491, 0.0193386, 0.0191867, 0.0190564, 0.0189603, 0.018899, 0.0188647, 0.0188475, 0.0188394", \
                            "0.0203813, 0.0203628, 0.0203347, 0.0202932, 0.0202345, 0.0201552, 0.0200555, 0.0199372, 0.0198019, 0.0196485, 0.019478, 0.0193104, 0.0191673, 0.0190608, 0.0189906, 0.0189476, 0.0189225", \
                            "0.0207665, 0.0207442, 0.0207105, 0.0206599, 0.0205877, 0.0204896, 0.0203655, 0.0202207, 0.0200652, 0.0199051, 0.0197368, 0.0195562, 0.0193806, 0.0192318, 0.0191207, 0.0190455, 0.0189981", \
                            "0.0211569, 0.0211336, 0.0210975, 0.0210429, 0.0209626, 0.0208506, 0.0207042, 0.0205287, 0.0203368, 0.0201443, 0.0199607, 0.019781, 0.0195961, 0.0194175, 0.019267, 0.0191547, 0.0190781");
                }
                receiver_capacitance2_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000805019, 0.00129611, 0.00208678, 0.0033598, 0.0054094, 0.00870934, 0.0140224, 0.0225765, 0.036349, 0.0585233, 0.0942247, 0.151705, 0.244251, 0.393253, 0.633152, 1.0194");
                    values ("0.0206071, 0.0205888, 0.0205649, 0.0205389, 0.0205218, 0.0205417, 0.0206321, 0.0208202, 0.0210889, 0.0213856, 0.0216434, 0.0218294, 0.0219477, 0.0220166, 0.0220546, 0.0220746, 0.022086", \
                            "0.0227969, 0.0227281, 0.0226246, 0.0224752, 0.0222732, 0.0220265, 0.0217645, 0.0215475, 0.021414, 0.0213646, 0.0213572, 0.0213593, 0.0213555, 0.0213451, 0.0213325, 0.0213207, 0.0213106", \
                            "0.0246534, 0.024553, 0.0243996, 0.0241741, 0.0238559, 0.0234271, 0.0228999, 0.0223102, 0.0217367, 0.0212489, 0.020883, 0.0206252, 0.0204486, 0.0203305, 0.0202529, 0.0202026, 0.0201705", \
                            "0.0261691, 0.0260234, 0.0258023, 0.0254781, 0.0250207, 0.0244155, 0.0236727, 0.022842, 0.0220063, 0.0212414, 0.0206137, 0.0201463, 0.0198149, 0.0195881, 0.0194381, 0.01934, 0.0192776", \
                            "0.0280605, 0.0278747, 0.0275874, 0.0271645, 0.0265712, 0.0257804, 0.0247976, 0.0236911, 0.0225642, 0.0215236, 0.0206537, 0.0199889, 0.0195167, 0.0191925, 0.0189757, 0.0188308, 0.0187334", \
                            "0.0288593, 0.0288361, 0.0287828, 0.0286632, 0.0283672, 0.0276788, 0.0264338, 0.025017, 0.0235812, 0.0222265, 0.0210718, 0.0201686, 0.0195146, 0.0190647, 0.0187647, 0.0185674, 0.018437", \
                            "0.0277033, 0.0277229, 0.0277532, 0.0277984, 0.0278583, 0.0279122, 0.0278185, 0.0270149, 0.0251149, 0.0233811, 0.02188, 0.0206826, 0.019793, 0.0191706, 0.0187536, 0.0184803, 0.0183023", \
                            "0.026624, 0.0266433, 0.0266758, 0.0267256, 0.0267983, 0.0269033, 0.0270533, 0.027211, 0.0269995, 0.0252004, 0.0231453, 0.0215661, 0.0203619, 0.0195015, 0.0189162, 0.0185304, 0.0182815", \
                            "0.0257869, 0.0258083, 0.0258397, 0.0258894, 0.0259644, 0.0260742, 0.0262219, 0.0264104, 0.0266442, 0.0266968, 0.0251832, 0.022896, 0.0212848, 0.020101, 0.0192785, 0.0187307, 0.0183732", \
                            "0.0251384, 0.0251627, 0.0251995, 0.0252546, 0.0253332, 0.0254435, 0.0255903, 0.0257789, 0.0260123, 0.0262806, 0.0264353, 0.0250531, 0.0226323, 0.0210212, 0.0198795, 0.0191032, 0.0185918", \
                            "0.0245648, 0.0245957, 0.0246423, 0.0247112, 0.0248084, 0.024939, 0.0251053, 0.0253024, 0.0255276, 0.0257866, 0.0260753, 0.0262557, 0.0248438, 0.0223828, 0.0207945, 0.0196966, 0.0189629", \
                            "0.0239604, 0.0239957, 0.0240516, 0.0241347, 0.0242547, 0.0244172, 0.0246241, 0.0248644, 0.0251242, 0.0253916, 0.0256726, 0.0259708, 0.0261319, 0.0245671, 0.0221348, 0.020602, 0.0195431", \
                            "0.0233298, 0.0233687, 0.023429, 0.0235202, 0.0236543, 0.023841, 0.0240846, 0.0243764, 0.0246953, 0.025014, 0.0253183, 0.0256155, 0.0259189, 0.0260385, 0.024246, 0.0218987, 0.0204201");
                }
                receiver_capacitance1_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000805019, 0.00129611, 0.00208678, 0.0033598, 0.0054094, 0.00870934, 0.0140224, 0.0225765, 0.036349, 0.0585233, 0.0942247, 0.151705, 0.244251, 0.393253, 0.633152, 1.0194");
                    values ("0.0121096, 0.0121201, 0.0121366, 0.0121626, 0.0122017, 0.012258, 0.0123359, 0.0124327, 0.0125399, 0.0126432, 0.0127336, 0.0128034, 0.0128531, 0.0128878, 0.0129105, 0.0129253, 0.0129349", \
                            "0.0136924, 0.0136983, 0.0137076, 0.0137226, 0.0137463, 0.0137828, 0.0138367, 0.0139106, 0.0140009, 0.0140971, 0.0141863, 0.0142597, 0.0143158, 0.0143559, 0.014382, 0.0143992, 0.0144102", \
                            "0.0150262, 0.0150286, 0.0150326, 0.0150391, 0.0150497, 0.0150671, 0.0150949, 0.0151376, 0.0151973, 0.01527, 0.0153459, 0.0154138, 0.0154679, 0.0155076, 0.0155358, 0.0155541, 0.015566", \
                            "0.0160669, 0.0160669, 0.0160677, 0.0160688, 0.0160714, 0.0160763, 0.0160854, 0.016102, 0.0161301, 0.0161716, 0.0162229, 0.0162763, 0.0163232, 0.01636, 0.0163861, 0.0164043, 0.016416", \
                            "0.0168402, 0.0168395, 0.0168385, 0.016837, 0.016835, 0.0168327, 0.0168307, 0.0168306, 0.0168354, 0.0168489, 0.0168731, 0.0169047, 0.0169376, 0.0169664, 0.0169889, 0.0170049, 0.0170163", \
                            "0.0173993, 0.0173978, 0.0173957, 0.0173922, 0.0173875, 0.01738, 0.017371, 0.0173607, 0.0173508, 0.0173446, 0.0173456, 0.0173554, 0.0173718, 0.01739, 0.0174065, 0.017419, 0.0174283", \
                            "0.0178102, 0.0178077, 0.0178041, 0.0177984, 0.01779, 0.017778, 0.0177618, 0.0177411, 0.0177183, 0.017698, 0.0176819, 0.017673, 0.0176723, 0.0176776, 0.0176856, 0.0176937, 0.0177008", \
                            "0.0181197, 0.0181168, 0.0181124, 0.0181057, 0.0180957, 0.018081, 0.0180608, 0.0180342, 0.0180023, 0.0179671, 0.0179325, 0.0179032, 0.0178842, 0.0178763, 0.0178744, 0.0178762, 0.0178785", \
                            "0.0183508, 0.0183477, 0.0183428, 0.0183354, 0.0183239, 0.0183076, 0.0182847, 0.0182543, 0.0182167, 0.0181731, 0.0181279, 0.0180849, 0.0180489, 0.0180227, 0.0180067, 0.0179986, 0.0179961", \
                            "0.0185243, 0.018521, 0.0185158, 0.0185078, 0.0184959, 0.0184785, 0.0184543, 0.0184222, 0.0183819, 0.0183344, 0.0182823, 0.0182294, 0.0181806, 0.0181401, 0.0181105, 0.018091, 0.0180795", \
                            "0.0186665, 0.018663, 0.0186576, 0.0186492, 0.0186368, 0.0186187, 0.0185937, 0.0185606, 0.0185191, 0.0184696, 0.0184138, 0.0183549, 0.018297, 0.0182449, 0.0182023, 0.0181708, 0.0181495", \
                            "0.0187828, 0.0187791, 0.0187733, 0.0187644, 0.0187513, 0.0187325, 0.0187067, 0.018673, 0.018631, 0.0185809, 0.018524, 0.0184622, 0.0183988, 0.0183379, 0.0182842, 0.0182408, 0.0182087", \
                            "0.0188833, 0.0188792, 0.018873, 0.0188634, 0.0188494, 0.0188295, 0.0188025, 0.0187678, 0.0187252, 0.0186752, 0.0186184, 0.018556, 0.0184901, 0.0184239, 0.0183616, 0.0183074, 0.0182641");
                }
                receiver_capacitance2_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000805019, 0.00129611, 0.00208678, 0.0033598, 0.0054094, 0.00870934, 0.0140224, 0.0225765, 0.036349, 0.0585233, 0.0942247, 0.151705, 0.244251, 0.393253, 0.633152, 1.0194");
                    values ("0.0197179, 0.0197186, 0.0197204, 0.0197252, 0.0197367, 0.0197615, 0.0198126, 0.0198997, 0.0200198, 0.0201589, 0.0202863, 0.0203861, 0.020451, 0.0204911, 0.0205165, 0.0205305, 0.0205374", \
                            "0.0203825, 0.0203696, 0.0203514, 0.0203256, 0.0202913, 0.0202504, 0.0202098, 0.0201817, 0.0201777, 0.0201983, 0.0202309, 0.020261, 0.0202826, 0.0202941, 0.0202984, 0.0202999, 0.0202994", \
                            "0.0209177, 0.0208855, 0.0208369, 0.0207682, 0.0206741, 0.0205481, 0.0204046, 0.0202489, 0.0200996, 0.0199763, 0.0198865, 0.0198254, 0.0197846, 0.0197565, 0.0197369, 0.0197236, 0.0197146", \
                            "0.021546, 0.0214831, 0.021389, 0.0212538, 0.0210699, 0.020837, 0.0205688, 0.020285, 0.0200064, 0.0197617, 0.0195571, 0.0194023, 0.0192963, 0.0192254, 0.0191794, 0.0191496, 0.0191306", \
                            "0.0226287, 0.0225283, 0.0223769, 0.0221577, 0.0218559, 0.0214707, 0.0210204, 0.0205429, 0.0200915, 0.0196999, 0.0193841, 0.0191446, 0.0189704, 0.0188481, 0.0187652, 0.0187116, 0.0186771", \
                            "0.0241498, 0.0240168, 0.0238158, 0.0235192, 0.0231032, 0.0225575, 0.0219001, 0.0211887, 0.0205011, 0.0198999, 0.0194197, 0.0190587, 0.0188007, 0.018622, 0.0185009, 0.0184199, 0.0183665", \
                            "0.0260699, 0.0259461, 0.0257395, 0.0253972, 0.0248527, 0.0240891, 0.0232061, 0.0222484, 0.0212916, 0.0204272, 0.0197224, 0.0191907, 0.0188108, 0.0185506, 0.0183753, 0.0182592, 0.0181828", \
                            "0.0268597, 0.0268392, 0.0267997, 0.026718, 0.0265408, 0.0261275, 0.0252257, 0.0237851, 0.0224509, 0.0212867, 0.0203093, 0.0195597, 0.0190126, 0.0186324, 0.0183792, 0.0182139, 0.0181059", \
                            "0.0267067, 0.0267114, 0.0267188, 0.0267266, 0.02673, 0.0267086, 0.0265682, 0.0259788, 0.0243773, 0.0225397, 0.021215, 0.0201719, 0.0194076, 0.0188694, 0.0185065, 0.018265, 0.0181126", \
                            "0.0265031, 0.0265087, 0.0265144, 0.0265271, 0.0265473, 0.0265763, 0.026609, 0.0266009, 0.0262724, 0.0247754, 0.0225444, 0.021115, 0.0200429, 0.0192781, 0.0187587, 0.0184079, 0.0181826", \
                            "0.0263391, 0.0263461, 0.0263559, 0.026369, 0.0263902, 0.0264237, 0.026466, 0.0265194, 0.0265623, 0.0263662, 0.024941, 0.0224644, 0.0209794, 0.019909, 0.0191628, 0.0186608, 0.018333", \
                            "0.0262019, 0.0262086, 0.0262184, 0.0262334, 0.0262557, 0.0262871, 0.0263311, 0.02639, 0.0264617, 0.0265308, 0.0263946, 0.0249447, 0.0223276, 0.0208344, 0.0197833, 0.019062, 0.018583", \
                            "0.0260743, 0.0260811, 0.0260913, 0.0261082, 0.0261318, 0.0261654, 0.0262107, 0.0262681, 0.02634, 0.0264253, 0.0265112, 0.0263934, 0.0248279, 0.0221553, 0.0206868, 0.0196657, 0.0189729");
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
