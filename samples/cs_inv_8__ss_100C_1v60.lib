/* chargesheet inputs sha256 4b122c3027b394b57dbf38e7da7d7aaa7726c371b20f1c399c2345e17bdbbeba */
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
    lu_table_template ("cs_del_13x16_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
        index_2 ("0.0005, 0.000819039, 0.00134165, 0.00219773, 0.00360005, 0.00589717, 0.00966003, 0.0158239, 0.0259208, 0.0424603, 0.0695533, 0.113934, 0.186632, 0.305719, 0.500791, 0.820335");
    }
    lu_table_template ("cs_wave_13x25") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25");
    }
    normalized_driver_waveform ("cs_wave_13x25") {
        driver_waveform_name : "inv1_r1k_c20f_rise";
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
        index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
        values ("0, 0.0001384109578, 0.0002768219156, 0.0006301317968, 0.001226859886, 0.001834595976, 0.002454212999, 0.003086821803, 0.003733757665, 0.004396834303, 0.00507859614, 0.005782866334, 0.006515716705, 0.007286528998, 0.008108956108, 0.009002222564, 0.009993268805, 0.01112210534, 0.012454213, 0.01411172409, 0.01636848378, 0.02009803379, 0.02490524482, 0.02850023617, 0.03209522753", \
                "0, 0.0002323186404, 0.0004646372807, 0.001057657317, 0.002059247513, 0.003079314308, 0.004119322893, 0.005181137791, 0.006267000228, 0.007379954472, 0.008524271262, 0.009706367655, 0.01093643502, 0.01223022033, 0.01361063956, 0.01510996051, 0.01677340189, 0.01866812015, 0.02090402289, 0.02368610554, 0.02747400896, 0.03373394678, 0.04180270627, 0.04783679141, 0.05387087656", \
                "0, 0.0003899410391, 0.0007798820782, 0.001775251407, 0.003456395552, 0.005168552206, 0.006914180656, 0.00869641046, 0.01051900346, 0.01238706938, 0.01430777655, 0.01629189584, 0.0183565332, 0.02052811955, 0.02284511877, 0.02536169156, 0.02815373641, 0.03133397371, 0.03508688066, 0.03975653693, 0.04611443829, 0.05662158766, 0.07016479907, 0.08029286037, 0.09042092167", \
                "0, 0.0006545052803, 0.001309010561, 0.002979710529, 0.005801464613, 0.008675272338, 0.01160526155, 0.01459668513, 0.01765585721, 0.02079135434, 0.02401520835, 0.02734549786, 0.03081093474, 0.03445588254, 0.03834490184, 0.04256889986, 0.04725527013, 0.05259321073, 0.05889236155, 0.06673025083, 0.07740181292, 0.09503777337, 0.1177696802, 0.1347693518, 0.1517690234", \
                "0, 0.001098569156, 0.002197138312, 0.005001362372, 0.009737599186, 0.01456120661, 0.01947911312, 0.02450013551, 0.02963487192, 0.03489771783, 0.04030886835, 0.04589866792, 0.05171530865, 0.05783325352, 0.06436086572, 0.07145073052, 0.07931667444, 0.08827626129, 0.09884921312, 0.1120048952, 0.1299168194, 0.1595182952, 0.1976731772, 0.2262066595, 0.2547401419", \
                "0, 0.001843924621, 0.003687849242, 0.00839467881, 0.01634435009, 0.02444067105, 0.032695271, 0.04112294874, 0.04974149299, 0.05857506627, 0.06765756563, 0.07703992359, 0.08680302952, 0.09707186797, 0.1080283242, 0.1199285092, 0.1331313263, 0.1481697995, 0.165916271, 0.1879977995, 0.2180625777, 0.267748016, 0.331790162, 0.3796829963, 0.4275758307", \
                "0, 0.003094965904, 0.006189931809, 0.01409018807, 0.02743344586, 0.04102285024, 0.05487792061, 0.06902349628, 0.08348943502, 0.0983162928, 0.1135609647, 0.1293089392, 0.1456959865, 0.162931889, 0.1813219348, 0.2012959981, 0.2234564858, 0.2486980608, 0.2784849206, 0.3155480289, 0.3660107552, 0.4494061042, 0.5568987078, 0.637285231, 0.7176717543", \
                "0, 0.005194812386, 0.01038962477, 0.02364998057, 0.04604625988, 0.06885568925, 0.09211103144, 0.1158539785, 0.1401346459, 0.1650211057, 0.1906088546, 0.2170413827, 0.2445465762, 0.2734765491, 0.3043437189, 0.3378696168, 0.3750653661, 0.4174326331, 0.4674290314, 0.5296384063, 0.6143386594, 0.7543153847, 0.9347386674, 1.069665164, 1.204591661", \
                "0, 0.008719350539, 0.01743870108, 0.03969584568, 0.07728738808, 0.1155723916, 0.1546058475, 0.194457735, 0.2352121712, 0.2769834134, 0.3199317503, 0.3642980259, 0.4104647411, 0.4590229094, 0.5108326099, 0.5671049129, 0.629536961, 0.7006492601, 0.7845668475, 0.8889835821, 1.031150641, 1.266097747, 1.568933293, 1.795403728, 2.021874163", \
                "0, 0.01463515945, 0.02927031889, 0.06662824579, 0.1297244838, 0.1939846747, 0.2595011199, 0.3263912769, 0.3947963342, 0.4649080687, 0.53699552, 0.6114629375, 0.6889523373, 0.7704557167, 0.857416692, 0.9518680073, 1.056658264, 1.176018052, 1.31687112, 1.49213137, 1.730754369, 2.125105799, 2.633405871, 3.013529472, 3.393653074", \
                "0, 0.02456476156, 0.04912952312, 0.1118339009, 0.217739412, 0.32559859, 0.4355663604, 0.547839873, 0.6626561091, 0.7803369616, 0.9013340071, 1.026325768, 1.156389854, 1.293191307, 1.439153203, 1.597687454, 1.773575368, 1.973917889, 2.21033636, 2.504506457, 2.905029395, 3.566938743, 4.420108134, 5.058136416, 5.696164697", \
                "0, 0.04123124022, 0.08246248044, 0.1877099609, 0.3654692915, 0.5465077953, 0.7310855103, 0.9195333468, 1.112249071, 1.30977297, 1.512863004, 1.722658052, 1.940966849, 2.170584123, 2.415576935, 2.68167208, 2.976894844, 3.313163959, 3.70998551, 4.20374149, 4.876007632, 5.987003286, 7.419023379, 8.489935354, 9.56084733", \
                "0, 0.0692054789, 0.1384109578, 0.3150658984, 0.6134299431, 0.917297988, 1.2271065, 1.543410901, 1.866878832, 2.198417151, 2.53929807, 2.891433167, 3.257858353, 3.643264499, 4.054478054, 4.501111282, 4.996634403, 5.561052669, 6.2271065, 7.055862046, 8.184241888, 10.0490169, 12.45262241, 14.25011809, 16.04761377");
    }
    normalized_driver_waveform ("cs_wave_13x25") {
        driver_waveform_name : "inv1_r1k_c20f_fall";
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
        index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
        values ("0, 0.0001700754496, 0.0003401508991, 0.0007574993224, 0.00143692023, 0.002123279014, 0.002817044468, 0.003518769741, 0.004229151801, 0.004949103345, 0.005679841301, 0.006423156491, 0.007181793919, 0.007960496839, 0.008768253929, 0.009622164418, 0.01055083996, 0.01159512371, 0.01281704447, 0.01432880166, 0.01637913963, 0.01975884071, 0.0241101348, 0.02736335137, 0.03061656793", \
                "0, 0.0002854665398, 0.0005709330797, 0.001271439888, 0.002411827499, 0.003563860127, 0.004728324628, 0.005906149446, 0.007098504423, 0.008306921491, 0.009533443229, 0.01078107548, 0.01205442564, 0.01336145513, 0.01471725117, 0.01615051431, 0.01770926834, 0.0194620673, 0.02151302463, 0.02405046372, 0.0274918945, 0.03316462137, 0.04046813796, 0.04592856437, 0.05138899077", \
                "0, 0.0004791484618, 0.0009582969236, 0.002134080116, 0.004048192257, 0.005981850268, 0.007936374867, 0.009913324427, 0.01191466249, 0.01394296038, 0.0160016465, 0.01809576609, 0.02023305255, 0.02242686893, 0.02470253875, 0.02710823515, 0.02972456489, 0.03266659418, 0.03610907487, 0.04036810304, 0.04614445871, 0.05566598917, 0.06792475948, 0.0770899489, 0.08625513833", \
                "0, 0.0008042374791, 0.001608474958, 0.003581994621, 0.006794779062, 0.01004037071, 0.01332098634, 0.01663924166, 0.01999843241, 0.02340287448, 0.02685832236, 0.03037324433, 0.03396062072, 0.03764288101, 0.04146253004, 0.04550042511, 0.04989186241, 0.05482997745, 0.06060808634, 0.06775674768, 0.07745220137, 0.09343382765, 0.1140098355, 0.1293933532, 0.1447768709", \
                "0, 0.001349890544, 0.002699781088, 0.006012279697, 0.01140485024, 0.01685248677, 0.02235891011, 0.02792851062, 0.03356682013, 0.03928108274, 0.04508095721, 0.0509806573, 0.05700197015, 0.06318254301, 0.06959371911, 0.07637121521, 0.08374212225, 0.09203061285, 0.1017290101, 0.113727842, 0.130001395, 0.1568261163, 0.191362381, 0.2171831934, 0.2430040058", \
                "0, 0.002265762147, 0.004531524293, 0.01009148172, 0.019142795, 0.02828653535, 0.0375289481, 0.04687740236, 0.05634118321, 0.06593244967, 0.0756674138, 0.0855699331, 0.09567657676, 0.1060505349, 0.1168115557, 0.1281874366, 0.140559345, 0.1544713976, 0.1707499481, 0.1908897286, 0.2182045361, 0.2632292518, 0.3211976269, 0.3645373032, 0.4078769796", \
                "0, 0.003803006105, 0.00760601221, 0.0169382151, 0.03213054219, 0.04747800505, 0.06299108623, 0.07868215454, 0.09456679467, 0.1106654152, 0.1270052274, 0.1436262754, 0.1605899393, 0.1780022817, 0.1960642956, 0.2151583319, 0.235924167, 0.2592750828, 0.2865980862, 0.3204020352, 0.3662490276, 0.4418215095, 0.5391194913, 0.6118636909, 0.6846078905", \
                "0, 0.006383237758, 0.01276647552, 0.02843031307, 0.0539302027, 0.0796904833, 0.1057287496, 0.1320657621, 0.1587276796, 0.1857487569, 0.2131746678, 0.2410726248, 0.269545653, 0.2987717753, 0.3290883528, 0.3611371505, 0.3959920151, 0.4351858641, 0.4810467496, 0.537785718, 0.6147385928, 0.7415848577, 0.9048967574, 1.026995831, 1.149094904", \
                "0, 0.01071409003, 0.02142818006, 0.04771950306, 0.09052037052, 0.1337582971, 0.177462815, 0.2216687705, 0.2664200698, 0.3117742092, 0.3578078506, 0.4046338087, 0.4524250079, 0.5014802549, 0.5523658013, 0.6061588319, 0.664661769, 0.7304475729, 0.807423815, 0.9026586221, 1.031821918, 1.244729905, 1.518844463, 1.723784419, 1.928724375", \
                "0, 0.01798326781, 0.03596653562, 0.08009570585, 0.1519356344, 0.2245091531, 0.2978658309, 0.3720641561, 0.447177824, 0.5233033404, 0.6005693797, 0.6791652979, 0.7593813436, 0.8417190542, 0.9271288657, 1.017418799, 1.115614165, 1.226033596, 1.355235831, 1.515084501, 1.731881087, 2.08924054, 2.549333324, 2.893318683, 3.237304043", \
                "0, 0.03018448056, 0.06036896113, 0.1344387072, 0.2550202917, 0.3768331896, 0.499960601, 0.6245006972, 0.7505771741, 0.8783520143, 1.008041195, 1.139962545, 1.274603239, 1.412805097, 1.556163403, 1.707712874, 1.872531423, 2.057867771, 2.274730601, 2.543032732, 2.906920564, 3.506739773, 4.278994394, 4.85636551, 5.433736626", \
                "0, 0.05066377567, 0.1013275513, 0.2256514731, 0.4280441674, 0.6325035855, 0.8391693765, 1.048206318, 1.25982203, 1.474288395, 1.691967925, 1.913394087, 2.13938459, 2.371352403, 2.611975163, 2.866346559, 3.142989715, 3.454071403, 3.818069376, 4.268406726, 4.879181905, 5.885961059, 7.182168056, 8.151268738, 9.120369421", \
                "0, 0.08503772479, 0.1700754496, 0.3787496612, 0.7184601152, 1.061639507, 1.408522234, 1.75938487, 2.1145759, 2.474551672, 2.839920651, 3.211578246, 3.590896959, 3.980248419, 4.384126964, 4.811082209, 5.275419979, 5.797561856, 6.408522234, 7.164400829, 8.189569816, 9.879420355, 12.0550674, 13.68167568, 15.30828396");
    }
    cell ("cs_inv_8") {
        area : 12.512;
        pin ("A") {
            direction : input;
            capacitance : 0.0160515;
            rise_capacitance : 0.0160515;
            fall_capacitance : 0.015557;
            rise_capacitance_range (0.0145637, 0.0197873);
            fall_capacitance_range (0.0131296, 0.018968);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            driver_waveform_rise : "inv1_r1k_c20f_rise";
            driver_waveform_fall : "inv1_r1k_c20f_fall";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.820335;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_13x16_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000819039, 0.00134165, 0.00219773, 0.00360005, 0.00589717, 0.00966003, 0.0158239, 0.0259208, 0.0424603, 0.0695533, 0.113934, 0.186632, 0.305719, 0.500791, 0.820335");
                    values ("0.0244992, 0.024893, 0.0255363, 0.0265663, 0.0282149, 0.03084, 0.0350026, 0.0415979, 0.0520791, 0.0688813, 0.0960302, 0.140159, 0.212161, 0.32989, 0.522583, 0.838131", \
                            "0.0274532, 0.0278775, 0.0285615, 0.0296546, 0.0313915, 0.0341377, 0.0384668, 0.045142, 0.0556734, 0.0725548, 0.0997827, 0.143978, 0.216029, 0.333789, 0.526503, 0.842063", \
                            "0.0317105, 0.0321778, 0.0329359, 0.0341535, 0.0360823, 0.0390527, 0.0436854, 0.0508505, 0.061851, 0.0788956, 0.106197, 0.150475, 0.222592, 0.340401, 0.533148, 0.84873", \
                            "0.0374262, 0.0379672, 0.0388416, 0.0402424, 0.042465, 0.0458871, 0.0511133, 0.0591198, 0.0710313, 0.089165, 0.117098, 0.16144, 0.233637, 0.351511, 0.544305, 0.859919", \
                            "0.0445953, 0.0452621, 0.0463275, 0.0480202, 0.050687, 0.0548284, 0.0610571, 0.0703472, 0.0839492, 0.104071, 0.134037, 0.179887, 0.252216, 0.370161, 0.563011, 0.878666", \
                            "0.0529803, 0.0538226, 0.0551766, 0.0573322, 0.0606906, 0.0658188, 0.0735654, 0.0848636, 0.101179, 0.124544, 0.158238, 0.207787, 0.283166, 0.401521, 0.594425, 0.910119", \
                            "0.0624485, 0.063511, 0.0652163, 0.0679318, 0.0721922, 0.0787135, 0.0884669, 0.102714, 0.122976, 0.151355, 0.19105, 0.247345, 0.329348, 0.453331, 0.647266, 0.962979", \
                            "0.0728761, 0.0742089, 0.0763262, 0.0797056, 0.0850231, 0.0932175, 0.105517, 0.123579, 0.14919, 0.184755, 0.233531, 0.300568, 0.394387, 0.52998, 0.733906, 1.05188", \
                            "0.0839416, 0.0855457, 0.0881316, 0.0922662, 0.0987902, 0.108883, 0.124226, 0.1469, 0.179316, 0.224481, 0.285997, 0.368925, 0.481389, 0.637311, 0.861308, 1.19671", \
                            "0.0947593, 0.0966967, 0.0998268, 0.104843, 0.112786, 0.125157, 0.144016, 0.17202, 0.212551, 0.269577, 0.347741, 0.452659, 0.592486, 0.780307, 1.03889, 1.40866", \
                            "0.103552, 0.105896, 0.109683, 0.115754, 0.125375, 0.140379, 0.163323, 0.197673, 0.247724, 0.318702, 0.417197, 0.550438, 0.727628, 0.961948, 1.27471, 1.70292", \
                            "0.10657, 0.109395, 0.113964, 0.121302, 0.132959, 0.151196, 0.17916, 0.221028, 0.282227, 0.369825, 0.492133, 0.659782, 0.88467, 1.18186, 1.57286, 2.09254", \
                            "0.097915, 0.101275, 0.106719, 0.115484, 0.129459, 0.151425, 0.185292, 0.236286, 0.311107, 0.418208, 0.56892, 0.776962, 1.05947, 1.43644, 1.93264, 2.58327");
                }
                rise_transition ("cs_del_13x16_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000819039, 0.00134165, 0.00219773, 0.00360005, 0.00589717, 0.00966003, 0.0158239, 0.0259208, 0.0424603, 0.0695533, 0.113934, 0.186632, 0.305719, 0.500791, 0.820335");
                    values ("0.0163851, 0.0168463, 0.0176138, 0.01887, 0.0209467, 0.0243773, 0.0300123, 0.0393005, 0.0544962, 0.0792196, 0.119457, 0.185081, 0.292352, 0.467942, 0.755527, 1.22659", \
                            "0.0179656, 0.0184274, 0.0191585, 0.0203361, 0.0222782, 0.0255159, 0.0309159, 0.0398872, 0.0547744, 0.0792376, 0.11945, 0.185077, 0.29235, 0.467942, 0.755527, 1.22659", \
                            "0.0206005, 0.0210613, 0.0218154, 0.0230541, 0.0250123, 0.0282024, 0.0335447, 0.0421001, 0.0563086, 0.0801392, 0.119695, 0.185052, 0.292343, 0.46794, 0.755527, 1.22659", \
                            "0.0249756, 0.0254534, 0.0262245, 0.0275146, 0.0296336, 0.0328858, 0.0380988, 0.0467174, 0.060635, 0.083432, 0.121707, 0.185808, 0.292318, 0.467934, 0.755526, 1.22659", \
                            "0.0317587, 0.032273, 0.0331211, 0.0344985, 0.0367345, 0.0402484, 0.045728, 0.0546163, 0.0684951, 0.0910756, 0.128033, 0.189829, 0.294107, 0.468028, 0.755522, 1.22659", \
                            "0.0415621, 0.0421881, 0.0431904, 0.0447739, 0.0472986, 0.0513166, 0.0574463, 0.0669825, 0.0815293, 0.104514, 0.141284, 0.201417, 0.301753, 0.471667, 0.755911, 1.22659", \
                            "0.0550844, 0.0558619, 0.057112, 0.0591211, 0.0622587, 0.0670629, 0.0744366, 0.0853484, 0.101655, 0.126205, 0.164113, 0.224106, 0.322141, 0.485561, 0.762816, 1.22759", \
                            "0.073391, 0.0743594, 0.0759514, 0.0784954, 0.0824773, 0.0885771, 0.0977946, 0.11133, 0.130879, 0.158918, 0.199989, 0.262347, 0.360609, 0.520793, 0.787468, 1.24023", \
                            "0.0986364, 0.0998561, 0.101823, 0.104986, 0.109991, 0.117714, 0.129463, 0.146752, 0.171265, 0.205513, 0.253327, 0.321944, 0.424736, 0.585808, 0.847764, 1.28336", \
                            "0.134828, 0.136305, 0.138694, 0.142532, 0.148613, 0.158173, 0.172848, 0.194638, 0.225946, 0.269456, 0.328702, 0.409661, 0.523877, 0.693254, 0.957381, 1.38597", \
                            "0.1882, 0.18997, 0.192843, 0.197475, 0.204864, 0.21648, 0.234369, 0.2612, 0.30051, 0.355827, 0.431533, 0.532673, 0.668704, 0.858301, 1.13725, 1.57051", \
                            "0.269854, 0.2719, 0.275222, 0.280606, 0.289278, 0.303068, 0.32459, 0.357318, 0.405494, 0.47448, 0.570363, 0.699808, 0.870682, 1.09815, 1.41223, 1.8715", \
                            "0.399167, 0.40147, 0.405228, 0.41134, 0.421228, 0.437064, 0.462019, 0.500611, 0.558753, 0.643248, 0.762122, 0.925726, 1.1444, 1.43111, 1.81012, 2.32984");
                }
                cell_fall ("cs_del_13x16_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000819039, 0.00134165, 0.00219773, 0.00360005, 0.00589717, 0.00966003, 0.0158239, 0.0259208, 0.0424603, 0.0695533, 0.113934, 0.186632, 0.305719, 0.500791, 0.820335");
                    values ("0.0208786, 0.0211505, 0.021587, 0.0222878, 0.0234068, 0.0251758, 0.0279143, 0.0322012, 0.0390402, 0.0500851, 0.0680935, 0.0976016, 0.145987, 0.225212, 0.354819, 0.566933", \
                            "0.023778, 0.0240756, 0.0245582, 0.025327, 0.0265516, 0.028474, 0.0314648, 0.0360401, 0.0431429, 0.0542624, 0.0723284, 0.101888, 0.150309, 0.229551, 0.359167, 0.571287", \
                            "0.0277873, 0.028136, 0.0286959, 0.0295893, 0.031002, 0.0332136, 0.0366198, 0.0417262, 0.0494512, 0.0612415, 0.0796207, 0.10923, 0.157693, 0.23696, 0.366588, 0.578716", \
                            "0.0331606, 0.0335871, 0.0342723, 0.0353674, 0.0370774, 0.0397151, 0.0437395, 0.049717, 0.058548, 0.0715813, 0.0912628, 0.121682, 0.17016, 0.249444, 0.379087, 0.591222", \
                            "0.0402643, 0.0407901, 0.0416365, 0.0429886, 0.0451156, 0.0483893, 0.0532959, 0.0605751, 0.0710641, 0.0861604, 0.108197, 0.140885, 0.19104, 0.270388, 0.400027, 0.612167", \
                            "0.0495332, 0.0501932, 0.0512564, 0.0529487, 0.0556099, 0.0597121, 0.065847, 0.0748591, 0.087745, 0.105953, 0.131646, 0.168471, 0.222609, 0.305156, 0.435088, 0.6472", \
                            "0.0614241, 0.0622619, 0.0636053, 0.0657489, 0.0691203, 0.0742982, 0.0820335, 0.0933506, 0.109463, 0.131997, 0.163122, 0.206367, 0.267669, 0.357173, 0.49296, 0.705908", \
                            "0.0763463, 0.0774167, 0.0791338, 0.0818682, 0.0861508, 0.0927181, 0.102524, 0.116889, 0.137248, 0.165562, 0.204256, 0.256954, 0.329367, 0.431168, 0.579017, 0.802366", \
                            "0.0947981, 0.0961535, 0.0983349, 0.101796, 0.107216, 0.115578, 0.128151, 0.146486, 0.172395, 0.208371, 0.257208, 0.322987, 0.411595, 0.532384, 0.701149, 0.945211", \
                            "0.117263, 0.118991, 0.121774, 0.126205, 0.13316, 0.143855, 0.159882, 0.183202, 0.216427, 0.262356, 0.324614, 0.407916, 0.518872, 0.667132, 0.868054, 1.14744", \
                            "0.144811, 0.146968, 0.150446, 0.156005, 0.164768, 0.178318, 0.19875, 0.228662, 0.271102, 0.329791, 0.409609, 0.515957, 0.656768, 0.842814, 1.08997, 1.42348", \
                            "0.179174, 0.18186, 0.186193, 0.193117, 0.204037, 0.22094, 0.246487, 0.284274, 0.338441, 0.413702, 0.515579, 0.652101, 0.831996, 1.06843, 1.37908, 1.79007", \
                            "0.222378, 0.225664, 0.230974, 0.239488, 0.252974, 0.273975, 0.305935, 0.353226, 0.42117, 0.516745, 0.647413, 0.821766, 1.05267, 1.35484, 1.75001, 2.26718");
                }
                fall_transition ("cs_del_13x16_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000819039, 0.00134165, 0.00219773, 0.00360005, 0.00589717, 0.00966003, 0.0158239, 0.0259208, 0.0424603, 0.0695533, 0.113934, 0.186632, 0.305719, 0.500791, 0.820335");
                    values ("0.0100608, 0.0103382, 0.0107868, 0.0115106, 0.012704, 0.0146801, 0.0179901, 0.0234805, 0.0325787, 0.0476534, 0.0724327, 0.112911, 0.178857, 0.28627, 0.461561, 0.74824", \
                            "0.0112679, 0.0115414, 0.0119995, 0.0127568, 0.0139733, 0.0159532, 0.0192353, 0.0245381, 0.0333675, 0.0481089, 0.0725916, 0.11298, 0.178906, 0.286294, 0.461568, 0.748241", \
                            "0.0133847, 0.0136767, 0.0141774, 0.0149708, 0.016264, 0.0182993, 0.0216155, 0.0269938, 0.0357388, 0.049925, 0.0737412, 0.113408, 0.178951, 0.286318, 0.461575, 0.748241", \
                            "0.01686, 0.0172042, 0.017739, 0.0186054, 0.0199971, 0.0221694, 0.0256851, 0.0312846, 0.0400943, 0.0543014, 0.077393, 0.115686, 0.179854, 0.286326, 0.461575, 0.748241", \
                            "0.0221576, 0.0225333, 0.0231502, 0.0241485, 0.0257388, 0.028213, 0.0320335, 0.0380574, 0.0472964, 0.0618471, 0.0849797, 0.122372, 0.184079, 0.288149, 0.461635, 0.748237", \
                            "0.0299151, 0.0303672, 0.0310997, 0.0322741, 0.0341528, 0.0370626, 0.041474, 0.0482237, 0.0583553, 0.0737742, 0.0976915, 0.135203, 0.195824, 0.295867, 0.465183, 0.748514", \
                            "0.0410973, 0.0416525, 0.0425505, 0.0439841, 0.0462404, 0.0497416, 0.0550191, 0.062916, 0.0745423, 0.0917201, 0.117342, 0.15645, 0.217594, 0.316266, 0.479088, 0.755198", \
                            "0.0572718, 0.0579592, 0.0590706, 0.0608404, 0.0636278, 0.067918, 0.0743693, 0.0839391, 0.0977631, 0.117759, 0.146588, 0.189044, 0.253215, 0.353176, 0.514238, 0.77987", \
                            "0.0809177, 0.0817973, 0.0832047, 0.0854475, 0.0889451, 0.0942844, 0.102251, 0.114031, 0.130897, 0.154951, 0.188787, 0.237108, 0.307428, 0.412892, 0.576648, 0.839954", \
                            "0.116035, 0.117104, 0.118821, 0.121569, 0.125916, 0.132652, 0.142809, 0.157649, 0.178593, 0.208095, 0.249134, 0.306187, 0.386819, 0.503162, 0.676607, 0.945133", \
                            "0.168903, 0.170251, 0.172428, 0.175901, 0.181368, 0.1898, 0.202444, 0.221036, 0.24775, 0.284726, 0.335422, 0.404846, 0.500583, 0.634708, 0.826987, 1.1123", \
                            "0.249567, 0.251213, 0.25388, 0.258164, 0.264966, 0.275569, 0.291675, 0.315346, 0.348905, 0.395865, 0.460079, 0.546224, 0.662919, 0.822848, 1.04539, 1.36289", \
                            "0.376888, 0.378747, 0.381787, 0.386736, 0.394729, 0.407457, 0.427245, 0.457007, 0.500027, 0.559787, 0.640909, 0.750625, 0.895986, 1.0912, 1.35741, 1.72602");
                }
                receiver_capacitance1_rise ("cs_del_13x16_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000819039, 0.00134165, 0.00219773, 0.00360005, 0.00589717, 0.00966003, 0.0158239, 0.0259208, 0.0424603, 0.0695533, 0.113934, 0.186632, 0.305719, 0.500791, 0.820335");
                    values ("0.0113587, 0.011398, 0.0114592, 0.0115511, 0.0116827, 0.0118582, 0.0120703, 0.0122983, 0.012514, 0.0126952, 0.0128332, 0.0129307, 0.012996, 0.0130385, 0.013066, 0.0130838", \
                            "0.0131231, 0.0131578, 0.0132126, 0.0132972, 0.013423, 0.0135991, 0.0138252, 0.014084, 0.0143437, 0.0145724, 0.0147524, 0.0148823, 0.0149705, 0.0150282, 0.0150649, 0.0150882", \
                            "0.0146516, 0.0146737, 0.0147094, 0.0147662, 0.0148544, 0.0149858, 0.0151684, 0.0153966, 0.015646, 0.0158816, 0.0160769, 0.0162228, 0.0163239, 0.0163907, 0.0164335, 0.0164604", \
                            "0.0159329, 0.0159428, 0.0159591, 0.0159859, 0.0160297, 0.0160999, 0.0162074, 0.0163586, 0.016545, 0.0167414, 0.0169183, 0.0170582, 0.0171588, 0.0172268, 0.0172709, 0.0172988", \
                            "0.0169443, 0.0169468, 0.016951, 0.0169585, 0.0169719, 0.0169958, 0.0170379, 0.0171078, 0.0172108, 0.0173389, 0.0174711, 0.0175865, 0.0176752, 0.0177376, 0.017779, 0.0178058", \
                            "0.0177019, 0.0177005, 0.0176984, 0.0176955, 0.0176922, 0.0176897, 0.0176914, 0.0177038, 0.0177354, 0.0177911, 0.0178655, 0.0179433, 0.0180109, 0.0180623, 0.0180983, 0.0181222", \
                            "0.0182597, 0.0182557, 0.0182497, 0.0182404, 0.018227, 0.018209, 0.0181874, 0.0181653, 0.0181494, 0.018148, 0.018166, 0.0182, 0.0182395, 0.0182751, 0.0183027, 0.0183221", \
                            "0.0187068, 0.0187008, 0.0186912, 0.0186764, 0.0186539, 0.0186219, 0.0185787, 0.0185262, 0.0184737, 0.0184332, 0.0184065, 0.0183979, 0.0184048, 0.0184195, 0.0184351, 0.018448", \
                            "0.0190821, 0.019075, 0.0190638, 0.0190462, 0.0190196, 0.0189809, 0.0189275, 0.0188594, 0.0187805, 0.0186992, 0.0186258, 0.0185696, 0.0185392, 0.0185288, 0.0185281, 0.0185313", \
                            "0.0193929, 0.0193855, 0.0193735, 0.0193548, 0.0193263, 0.0192844, 0.0192257, 0.0191482, 0.0190537, 0.0189487, 0.0188443, 0.0187522, 0.0186812, 0.018634, 0.0186072, 0.0185942", \
                            "0.0196406, 0.0196332, 0.0196214, 0.0196031, 0.0195752, 0.0195344, 0.0194768, 0.0193994, 0.0193011, 0.019185, 0.0190595, 0.0189376, 0.0188316, 0.0187494, 0.0186925, 0.0186572", \
                            "0.0198419, 0.0198342, 0.0198221, 0.0198035, 0.0197757, 0.0197356, 0.0196805, 0.0196078, 0.0195154, 0.0194023, 0.0192715, 0.019132, 0.0189979, 0.0188821, 0.0187923, 0.018729", \
                            "0.020026, 0.0200177, 0.0200046, 0.0199844, 0.0199545, 0.0199122, 0.0198553, 0.0197831, 0.0196953, 0.0195908, 0.0194679, 0.019328, 0.0191796, 0.0190374, 0.018915, 0.0188198");
                }
                receiver_capacitance2_rise ("cs_del_13x16_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000819039, 0.00134165, 0.00219773, 0.00360005, 0.00589717, 0.00966003, 0.0158239, 0.0259208, 0.0424603, 0.0695533, 0.113934, 0.186632, 0.305719, 0.500791, 0.820335");
                    values ("0.0189365, 0.0189541, 0.0189862, 0.0190449, 0.019154, 0.0193434, 0.0196392, 0.020033, 0.0204669, 0.0208577, 0.0211508, 0.0213416, 0.021454, 0.0215173, 0.0215519, 0.0215707", \
                            "0.0206586, 0.0206186, 0.0205593, 0.0204774, 0.0203752, 0.0202743, 0.0202123, 0.0202277, 0.020324, 0.020457, 0.0205712, 0.0206409, 0.0206718, 0.0206798, 0.0206783, 0.0206739", \
                            "0.0227025, 0.0226226, 0.0224968, 0.0223087, 0.022047, 0.0216916, 0.021261, 0.0208137, 0.020424, 0.0201282, 0.0199222, 0.019778, 0.0196772, 0.0196067, 0.0195591, 0.019528", \
                            "0.0241338, 0.024022, 0.0238501, 0.0235938, 0.0232274, 0.0227353, 0.022138, 0.0214786, 0.0208087, 0.0201957, 0.0196918, 0.0193276, 0.0190843, 0.0189291, 0.0188319, 0.018772", \
                            "0.025978, 0.0258191, 0.0255727, 0.0252047, 0.0246811, 0.023989, 0.0231481, 0.0222249, 0.0213085, 0.0204875, 0.0198272, 0.0193307, 0.0189722, 0.01872, 0.0185449, 0.0184295", \
                            "0.0277456, 0.0276864, 0.0275726, 0.0273387, 0.0268583, 0.0259922, 0.0248567, 0.0235898, 0.0223209, 0.0211777, 0.0202377, 0.0195311, 0.0190339, 0.018694, 0.0184612, 0.0182983", \
                            "0.0270716, 0.027082, 0.0270957, 0.027117, 0.0271443, 0.0271443, 0.0269252, 0.0258497, 0.0240569, 0.022461, 0.0211147, 0.0200833, 0.0193455, 0.0188441, 0.0185125, 0.0182921", \
                            "0.026344, 0.026354, 0.0263707, 0.0263982, 0.0264369, 0.026495, 0.0265808, 0.0266645, 0.0263907, 0.0245741, 0.0226243, 0.0211146, 0.0200046, 0.0192404, 0.0187381, 0.0184123", \
                            "0.0257763, 0.025787, 0.025805, 0.0258332, 0.0258771, 0.0259424, 0.0260326, 0.0261488, 0.0262887, 0.0263339, 0.0251037, 0.0228002, 0.0211566, 0.0199788, 0.0191911, 0.0186807", \
                            "0.0253002, 0.0253125, 0.0253325, 0.0253635, 0.0254109, 0.0254803, 0.0255777, 0.0257051, 0.0258611, 0.0260346, 0.0261749, 0.0254236, 0.0229436, 0.0212009, 0.0199851, 0.0191694", \
                            "0.0249062, 0.0249185, 0.0249385, 0.0249692, 0.0250153, 0.0250836, 0.0251793, 0.0253073, 0.0254699, 0.0256617, 0.0258682, 0.0260524, 0.0255982, 0.0230915, 0.0212594, 0.0200016", \
                            "0.0245805, 0.0245937, 0.0246144, 0.0246458, 0.0246925, 0.0247595, 0.0248512, 0.0249719, 0.0251252, 0.0253124, 0.0255287, 0.0257586, 0.0259742, 0.0257015, 0.0232394, 0.0213282", \
                            "0.0242816, 0.0242954, 0.0243172, 0.0243505, 0.0244, 0.0244703, 0.0245647, 0.0246859, 0.0248318, 0.025005, 0.0252089, 0.0254422, 0.0256895, 0.0259219, 0.0257683, 0.0233884");
                }
                receiver_capacitance1_fall ("cs_del_13x16_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000819039, 0.00134165, 0.00219773, 0.00360005, 0.00589717, 0.00966003, 0.0158239, 0.0259208, 0.0424603, 0.0695533, 0.113934, 0.186632, 0.305719, 0.500791, 0.820335");
                    values ("0.0118741, 0.0118923, 0.0119212, 0.0119643, 0.0120299, 0.0121216, 0.0122391, 0.0123731, 0.0125075, 0.0126256, 0.0127204, 0.0127882, 0.012834, 0.0128653, 0.0128845, 0.0128965", \
                            "0.0136601, 0.013671, 0.0136887, 0.0137168, 0.0137606, 0.0138259, 0.013917, 0.0140315, 0.0141576, 0.0142778, 0.0143789, 0.0144547, 0.0145083, 0.0145449, 0.0145675, 0.0145818", \
                            "0.0150963, 0.0151009, 0.0151086, 0.0151211, 0.0151413, 0.0151737, 0.0152233, 0.0152939, 0.015383, 0.0154793, 0.0155686, 0.0156407, 0.0156938, 0.0157302, 0.0157542, 0.0157692", \
                            "0.0161475, 0.0161487, 0.0161507, 0.0161542, 0.01616, 0.01617, 0.0161872, 0.0162155, 0.016259, 0.0163154, 0.0163767, 0.0164325, 0.0164768, 0.0165087, 0.0165305, 0.0165455", \
                            "0.0168719, 0.016871, 0.0168696, 0.0168678, 0.0168655, 0.016863, 0.0168614, 0.0168628, 0.0168708, 0.016889, 0.0169169, 0.0169494, 0.0169799, 0.0170048, 0.0170227, 0.0170349", \
                            "0.0173705, 0.0173676, 0.0173632, 0.0173568, 0.0173479, 0.0173364, 0.0173221, 0.0173062, 0.0172915, 0.0172814, 0.0172794, 0.0172863, 0.0172987, 0.0173118, 0.0173232, 0.0173317", \
                            "0.0177696, 0.0177651, 0.017758, 0.0177472, 0.017731, 0.0177082, 0.0176783, 0.0176412, 0.0176, 0.0175602, 0.0175277, 0.0175099, 0.0175026, 0.0175021, 0.0175049, 0.0175083", \
                            "0.0180807, 0.018075, 0.0180658, 0.0180516, 0.0180304, 0.0180005, 0.0179605, 0.0179106, 0.0178533, 0.0177931, 0.0177363, 0.0176884, 0.0176533, 0.0176316, 0.0176203, 0.0176153", \
                            "0.0183423, 0.0183348, 0.0183231, 0.0183054, 0.0182794, 0.0182433, 0.0181958, 0.0181368, 0.0180681, 0.0179935, 0.0179184, 0.017849, 0.0177909, 0.0177474, 0.017718, 0.0177", \
                            "0.018586, 0.018576, 0.0185604, 0.018537, 0.0185034, 0.0184576, 0.0183993, 0.01833, 0.0182519, 0.0181676, 0.0180803, 0.017995, 0.0179175, 0.0178529, 0.0178039, 0.0177697", \
                            "0.01885, 0.018837, 0.0188167, 0.018786, 0.0187417, 0.0186814, 0.0186055, 0.0185175, 0.018423, 0.0183266, 0.01823, 0.0181341, 0.0180422, 0.0179595, 0.0178908, 0.0178382", \
                            "0.0191475, 0.019132, 0.0191077, 0.0190706, 0.0190161, 0.0189406, 0.0188436, 0.0187299, 0.0186084, 0.0184888, 0.018376, 0.0182699, 0.0181683, 0.0180722, 0.0179862, 0.0179147", \
                            "0.0194684, 0.0194519, 0.0194259, 0.0193857, 0.0193253, 0.0192391, 0.0191244, 0.0189845, 0.0188306, 0.0186771, 0.0185354, 0.0184094, 0.0182962, 0.0181906, 0.0180919, 0.0180037");
                }
                receiver_capacitance2_fall ("cs_del_13x16_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000819039, 0.00134165, 0.00219773, 0.00360005, 0.00589717, 0.00966003, 0.0158239, 0.0259208, 0.0424603, 0.0695533, 0.113934, 0.186632, 0.305719, 0.500791, 0.820335");
                    values ("0.0184554, 0.0184667, 0.0184868, 0.01852, 0.0185766, 0.0186697, 0.0188098, 0.0189952, 0.0191995, 0.0193841, 0.0195247, 0.0196165, 0.0196703, 0.0197025, 0.0197182, 0.0197264", \
                            "0.0191886, 0.019182, 0.0191724, 0.0191593, 0.019146, 0.0191375, 0.019143, 0.0191731, 0.0192253, 0.0192845, 0.0193339, 0.0193661, 0.0193824, 0.0193893, 0.0193903, 0.019389", \
                            "0.0199023, 0.0198705, 0.0198211, 0.0197533, 0.0196574, 0.0195318, 0.0193834, 0.019232, 0.0190971, 0.0189915, 0.0189155, 0.0188625, 0.0188251, 0.0187987, 0.0187805, 0.0187683", \
                            "0.020774, 0.020708, 0.0206079, 0.0204615, 0.0202586, 0.0200005, 0.0197043, 0.0193886, 0.0190935, 0.018834, 0.0186243, 0.018475, 0.0183761, 0.0183126, 0.0182725, 0.0182472", \
                            "0.0223089, 0.0221967, 0.0220249, 0.0217723, 0.0214199, 0.0209661, 0.0204356, 0.0198819, 0.0193663, 0.0189323, 0.0185933, 0.0183444, 0.0181695, 0.01805, 0.0179708, 0.0179197", \
                            "0.0245409, 0.0243878, 0.0241467, 0.0237844, 0.0232746, 0.0226047, 0.021801, 0.0209298, 0.020098, 0.0193862, 0.018831, 0.0184287, 0.0181529, 0.0179655, 0.0178407, 0.0177585", \
                            "0.0262574, 0.0262204, 0.0261489, 0.0260043, 0.025707, 0.0250785, 0.0239248, 0.0225775, 0.0213609, 0.0202879, 0.0194282, 0.0187843, 0.0183384, 0.0180463, 0.017861, 0.0177347", \
                            "0.0262149, 0.026228, 0.0262382, 0.0262529, 0.0262631, 0.0262458, 0.0260572, 0.0252826, 0.0234309, 0.0216976, 0.0204112, 0.019446, 0.0187579, 0.0182931, 0.0179833, 0.017791", \
                            "0.025904, 0.025917, 0.0259338, 0.0259638, 0.0260084, 0.0260763, 0.0261475, 0.0261857, 0.0259012, 0.0243346, 0.0219999, 0.0205313, 0.0194697, 0.0187405, 0.0182578, 0.0179466", \
                            "0.0255792, 0.0255959, 0.0256226, 0.0256621, 0.0257187, 0.0257949, 0.0258935, 0.026011, 0.0261297, 0.0261015, 0.0249755, 0.0222904, 0.0206357, 0.0195061, 0.0187427, 0.0182448", \
                            "0.0251898, 0.0252119, 0.0252463, 0.0252978, 0.025372, 0.025473, 0.0255989, 0.0257453, 0.0259044, 0.0260638, 0.026151, 0.0253722, 0.0225768, 0.0207342, 0.0195503, 0.0187579", \
                            "0.0247217, 0.0247484, 0.0247897, 0.024853, 0.0249445, 0.0250708, 0.0252325, 0.0254218, 0.0256232, 0.0258193, 0.0260081, 0.0261508, 0.0256142, 0.0228497, 0.0208275, 0.0195977", \
                            "0.0242088, 0.0242361, 0.0242793, 0.0243463, 0.0244468, 0.0245901, 0.0247811, 0.025014, 0.0252707, 0.0255272, 0.0257641, 0.0259749, 0.0261451, 0.0257701, 0.0231013, 0.0209171");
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
