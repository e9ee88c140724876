/* chargesheet inputs sha256 ec88df9409b6ed635935db85e4ef9c819d8ba752c488ad8968c11ec38d89ba2b */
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
        three_state_cap_add_to_load_index : true;
        three_state_disable_measurement_method : current;
        three_state_disable_current_threshold_rel : 10.0;
        three_state_disable_monitor_node : tri_output_node;
    }
    lu_table_template ("cs_del_13x12_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
        index_2 ("0.0005, 0.000812559, 0.0013205, 0.00214598, 0.00348747, 0.00566755, 0.00921043, 0.014968, 0.0243249, 0.0395308, 0.0642422, 0.104401");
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
    cell ("cs_inv_1") {
        area : 5.0048;
        pin ("A") {
            direction : input;
            capacitance : 0.00222266;
            rise_capacitance : 0.00222266;
            fall_capacitance : 0.00215162;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            driver_waveform_rise : "inv1_r1k_c20f_rise";
            driver_waveform_fall : "inv1_r1k_c20f_fall";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.104401;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_13x12_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000812559, 0.0013205, 0.00214598, 0.00348747, 0.00566755, 0.00921043, 0.014968, 0.0243249, 0.0395308, 0.0642422, 0.104401");
                    values ("0.0299245, 0.0326472, 0.036944, 0.0437303, 0.0544898, 0.0716827, 0.0993561, 0.144118, 0.216703, 0.334551, 0.525996, 0.837073", \
                            "0.0332744, 0.036097, 0.0404999, 0.0473148, 0.058137, 0.0754067, 0.103152, 0.14797, 0.220594, 0.338471, 0.529935, 0.841023", \
                            "0.0382075, 0.0412254, 0.0459522, 0.0531892, 0.0643934, 0.0817588, 0.109584, 0.154473, 0.227154, 0.345071, 0.536563, 0.84767", \
                            "0.0450357, 0.0484408, 0.0537354, 0.0617537, 0.0738214, 0.0921835, 0.120489, 0.165458, 0.238208, 0.356179, 0.54771, 0.858842", \
                            "0.0539414, 0.0580392, 0.0642247, 0.0735294, 0.0872001, 0.107429, 0.137715, 0.184, 0.256844, 0.374874, 0.566451, 0.877616", \
                            "0.0648934, 0.069988, 0.0776358, 0.0888902, 0.105166, 0.128572, 0.162506, 0.212361, 0.288023, 0.406363, 0.597979, 0.909174", \
                            "0.0776447, 0.0840981, 0.0938031, 0.107926, 0.128124, 0.156508, 0.196279, 0.252742, 0.334841, 0.458552, 0.651044, 0.962245", \
                            "0.0916938, 0.0999123, 0.112285, 0.130326, 0.15595, 0.191491, 0.240254, 0.307267, 0.400982, 0.536023, 0.73823, 1.05153", \
                            "0.106498, 0.116845, 0.132468, 0.155382, 0.188028, 0.233295, 0.294801, 0.377599, 0.489705, 0.644759, 0.866622, 1.19703", \
                            "0.121365, 0.134185, 0.153587, 0.182198, 0.223387, 0.28089, 0.359291, 0.464114, 0.603354, 0.789909, 1.04584, 1.41003", \
                            "0.134612, 0.150285, 0.174115, 0.209501, 0.260666, 0.332743, 0.432013, 0.565514, 0.742141, 0.974779, 1.28413, 1.7059", \
                            "0.142783, 0.161967, 0.191127, 0.234428, 0.297319, 0.386654, 0.510485, 0.679092, 0.903811, 1.19918, 1.58602, 2.09793", \
                            "0.139721, 0.162964, 0.198449, 0.251387, 0.328419, 0.437917, 0.591008, 0.800825, 1.084, 1.45942, 1.95088, 2.59219");
                }
                rise_transition ("cs_del_13x12_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000812559, 0.0013205, 0.00214598, 0.00348747, 0.00566755, 0.00921043, 0.014968, 0.0243249, 0.0395308, 0.0642422, 0.104401");
                    values ("0.0252783, 0.0287934, 0.0345571, 0.0440379, 0.059517, 0.0846876, 0.125612, 0.192144, 0.300277, 0.476018, 0.761625, 1.22578", \
                            "0.0262273, 0.0296351, 0.0352306, 0.0444486, 0.0596877, 0.0846773, 0.125611, 0.192144, 0.300277, 0.476018, 0.761626, 1.22578", \
                            "0.0286922, 0.032068, 0.0375618, 0.0463155, 0.0610215, 0.0854353, 0.125805, 0.192143, 0.300277, 0.476018, 0.761625, 1.22578", \
                            "0.0331316, 0.0364626, 0.0419408, 0.0507411, 0.0651209, 0.0884913, 0.127687, 0.192826, 0.300274, 0.476018, 0.761625, 1.22578", \
                            "0.0402774, 0.0437881, 0.0495121, 0.0585247, 0.0728583, 0.0960104, 0.133767, 0.196672, 0.301945, 0.476104, 0.761625, 1.22578", \
                            "0.0511448, 0.0551834, 0.0613774, 0.0710993, 0.0860043, 0.109422, 0.146933, 0.207981, 0.309383, 0.47962, 0.761997, 1.22578", \
                            "0.0667908, 0.0716453, 0.0789812, 0.0900442, 0.106488, 0.131369, 0.169919, 0.230743, 0.329568, 0.493298, 0.768808, 1.2268", \
                            "0.0883276, 0.0944353, 0.103659, 0.117138, 0.136647, 0.16489, 0.206345, 0.269317, 0.368187, 0.528403, 0.793311, 1.23947", \
                            "0.117319, 0.125206, 0.137095, 0.154323, 0.178823, 0.212997, 0.260854, 0.329682, 0.432791, 0.593677, 0.853646, 1.2827", \
                            "0.157262, 0.167248, 0.182336, 0.204403, 0.235927, 0.279325, 0.338337, 0.419034, 0.533021, 0.70179, 0.96367, 1.38569", \
                            "0.214624, 0.226906, 0.245554, 0.273227, 0.313199, 0.368844, 0.444328, 0.544878, 0.680039, 0.868307, 1.14447, 1.57091", \
                            "0.30008, 0.314829, 0.337516, 0.3715, 0.42088, 0.490956, 0.58723, 0.716259, 0.885816, 1.11098, 1.42129, 1.87307", \
                            "0.433118, 0.45013, 0.476577, 0.517005, 0.577062, 0.663276, 0.783527, 0.947442, 1.16508, 1.44885, 1.82268, 2.33351");
                }
                cell_fall ("cs_del_13x12_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000812559, 0.0013205, 0.00214598, 0.00348747, 0.00566755, 0.00921043, 0.014968, 0.0243249, 0.0395308, 0.0642422, 0.104401");
                    values ("0.0244286, 0.0263012, 0.0292193, 0.0338437, 0.0411855, 0.0529298, 0.0718381, 0.102429, 0.15204, 0.232592, 0.363453, 0.57609", \
                            "0.0279279, 0.0299576, 0.0330819, 0.0379215, 0.0454047, 0.0571896, 0.0761364, 0.106755, 0.156386, 0.236951, 0.367821, 0.580464", \
                            "0.032856, 0.0351458, 0.0386503, 0.0439164, 0.0519748, 0.0642677, 0.0833747, 0.11403, 0.163688, 0.24427, 0.375152, 0.587801", \
                            "0.0394889, 0.0421738, 0.046258, 0.0523155, 0.0613839, 0.0747736, 0.0950411, 0.126278, 0.17596, 0.256563, 0.387456, 0.600114", \
                            "0.0481585, 0.0514128, 0.056356, 0.0636396, 0.0742748, 0.0896207, 0.11206, 0.145486, 0.196601, 0.27724, 0.408136, 0.620796", \
                            "0.0592601, 0.0633284, 0.0694526, 0.0784788, 0.0914227, 0.10978, 0.13579, 0.173231, 0.228221, 0.311827, 0.44293, 0.65556", \
                            "0.0733434, 0.0784992, 0.086218, 0.0975637, 0.113724, 0.136393, 0.167839, 0.211584, 0.273635, 0.364057, 0.500749, 0.714058", \
                            "0.0910448, 0.0976054, 0.107463, 0.121889, 0.142352, 0.17087, 0.209897, 0.263076, 0.336131, 0.438713, 0.587228, 0.810609", \
                            "0.113017, 0.121465, 0.134129, 0.15257, 0.178692, 0.214959, 0.264232, 0.330536, 0.419747, 0.541145, 0.710328, 0.954023", \
                            "0.14021, 0.151041, 0.167233, 0.190824, 0.224409, 0.270745, 0.333613, 0.417547, 0.529103, 0.677831, 0.878847, 1.15741", \
                            "0.173477, 0.187316, 0.208093, 0.238418, 0.281352, 0.340753, 0.421293, 0.528456, 0.669932, 0.856335, 1.10324, 1.4353", \
                            "0.214759, 0.232129, 0.258312, 0.29685, 0.35185, 0.428015, 0.530923, 0.668463, 0.849181, 1.0859, 1.39592, 1.8047", \
                            "0.26625, 0.288031, 0.320929, 0.3693, 0.438559, 0.535576, 0.667637, 0.843253, 1.07524, 1.3777, 1.77182, 2.28587");
                }
                fall_transition ("cs_del_13x12_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000812559, 0.0013205, 0.00214598, 0.00348747, 0.00566755, 0.00921043, 0.014968, 0.0243249, 0.0395308, 0.0642422, 0.104401");
                    values ("0.0156124, 0.0177822, 0.0213568, 0.0271989, 0.0367254, 0.0523321, 0.077708, 0.118936, 0.185928, 0.294796, 0.471716, 0.759232", \
                            "0.016735, 0.0188984, 0.0223515, 0.027997, 0.0372828, 0.0525897, 0.0777296, 0.118935, 0.185928, 0.294796, 0.471716, 0.759231", \
                            "0.0188422, 0.0210209, 0.02455, 0.0301865, 0.0393043, 0.0540381, 0.0785835, 0.119166, 0.185927, 0.294795, 0.471716, 0.759232", \
                            "0.0223751, 0.0246927, 0.0283884, 0.0341275, 0.0433489, 0.0580156, 0.0817626, 0.121116, 0.186624, 0.294794, 0.471716, 0.759232", \
                            "0.0279895, 0.0304965, 0.0344878, 0.0406269, 0.0502393, 0.0651882, 0.088988, 0.127329, 0.190525, 0.296412, 0.471765, 0.759231", \
                            "0.0362953, 0.039218, 0.0437205, 0.0506379, 0.0610416, 0.0768885, 0.10144, 0.139969, 0.201929, 0.303831, 0.47512, 0.759479", \
                            "0.0483406, 0.051879, 0.0572205, 0.0653067, 0.0771705, 0.0947698, 0.12104, 0.16115, 0.223623, 0.323975, 0.4887, 0.765962", \
                            "0.0657373, 0.0701007, 0.0766729, 0.0864264, 0.100516, 0.120969, 0.150499, 0.193903, 0.259369, 0.360898, 0.52361, 0.790274", \
                            "0.091135, 0.0965447, 0.104714, 0.116744, 0.133991, 0.158542, 0.193143, 0.242407, 0.313942, 0.420873, 0.58606, 0.850129", \
                            "0.128252, 0.135201, 0.145621, 0.160733, 0.182153, 0.212263, 0.254155, 0.31222, 0.394041, 0.511707, 0.686398, 0.955361", \
                            "0.183775, 0.192532, 0.20558, 0.224748, 0.252087, 0.289735, 0.341412, 0.41201, 0.508924, 0.64427, 0.83754, 1.12297", \
                            "0.267506, 0.278682, 0.295457, 0.319868, 0.354267, 0.402284, 0.467502, 0.554911, 0.672944, 0.833972, 1.05726, 1.37443", \
                            "0.397252, 0.410905, 0.431797, 0.462765, 0.507007, 0.567948, 0.650518, 0.761587, 0.908267, 1.10463, 1.37127, 1.73903");
                }
                receiver_capacitance1_rise ("cs_del_13x12_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000812559, 0.0013205, 0.00214598, 0.00348747, 0.00566755, 0.00921043, 0.014968, 0.0243249, 0.0395308, 0.0642422, 0.104401");
                    values ("0.0019164, 0.00193733, 0.00196344, 0.00199251, 0.00202108, 0.00204588, 0.00206526, 0.00207924, 0.00208876, 0.00209501, 0.00209901, 0.00210154", \
                            "0.00202112, 0.00203891, 0.00206216, 0.0020895, 0.00211776, 0.00214338, 0.00216403, 0.00217921, 0.00218968, 0.00219659, 0.00220103, 0.00220383", \
                            "0.00210255, 0.00211543, 0.0021332, 0.00215543, 0.00217999, 0.00220357, 0.00222343, 0.00223847, 0.00224902, 0.00225605, 0.0022606, 0.00226349", \
                            "0.00217153, 0.00217907, 0.00219021, 0.00220535, 0.00222365, 0.00224278, 0.00226005, 0.00227379, 0.00228376, 0.00229054, 0.00229498, 0.00229781", \
                            "0.00223206, 0.00223511, 0.00224013, 0.00224792, 0.00225869, 0.0022716, 0.00228468, 0.00229603, 0.00230477, 0.00231095, 0.0023151, 0.00231779", \
                            "0.00228379, 0.00228389, 0.00228456, 0.00228646, 0.00229032, 0.00229647, 0.0023042, 0.00231208, 0.00231886, 0.00232404, 0.00232768, 0.00233011", \
                            "0.00232592, 0.00232422, 0.00232223, 0.00232029, 0.00231904, 0.00231929, 0.00232145, 0.00232507, 0.00232915, 0.0023328, 0.00233563, 0.00233763", \
                            "0.00236214, 0.00235901, 0.00235486, 0.00234981, 0.0023447, 0.00234069, 0.00233807, 0.00233728, 0.00233804, 0.00233955, 0.00234115, 0.00234248", \
                            "0.00239748, 0.00239339, 0.00238779, 0.00238067, 0.00237244, 0.00236399, 0.00235641, 0.00235068, 0.00234743, 0.00234629, 0.00234615, 0.00234644", \
                            "0.00242964, 0.00242512, 0.00241877, 0.0024104, 0.00240019, 0.00238886, 0.00237761, 0.00236767, 0.00235998, 0.00235484, 0.00235188, 0.0023504", \
                            "0.00245648, 0.00245216, 0.00244601, 0.00243761, 0.00242685, 0.00241408, 0.00240028, 0.00238684, 0.00237515, 0.00236605, 0.00235971, 0.00235571", \
                            "0.00247812, 0.00247403, 0.00246831, 0.00246059, 0.00245058, 0.00243814, 0.00242361, 0.00240807, 0.00239309, 0.00238014, 0.00237004, 0.00236288", \
                            "0.00249691, 0.00249272, 0.00248703, 0.00247967, 0.00247048, 0.00245923, 0.00244569, 0.00243007, 0.00241341, 0.00239739, 0.00238356, 0.00237274");
                }
                receiver_capacitance2_rise ("cs_del_13x12_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000812559, 0.0013205, 0.00214598, 0.00348747, 0.00566755, 0.00921043, 0.014968, 0.0243249, 0.0395308, 0.0642422, 0.104401");
                    values ("0.00243998, 0.0024394, 0.00244324, 0.00245322, 0.00246677, 0.00248111, 0.00249097, 0.00249607, 0.00249749, 0.00249696, 0.00249538, 0.00249426", \
                            "0.00251243, 0.00249268, 0.00247062, 0.00245003, 0.00243325, 0.00242056, 0.00241076, 0.00240273, 0.00239603, 0.00239069, 0.00238673, 0.00238396", \
                            "0.00261235, 0.0025794, 0.0025381, 0.00249127, 0.00244547, 0.00240621, 0.00237585, 0.002354, 0.00233887, 0.00232868, 0.00232203, 0.00231777", \
                            "0.00268896, 0.00264714, 0.00259521, 0.00253751, 0.00247935, 0.00242492, 0.002379, 0.00234299, 0.00231737, 0.00230042, 0.00228956, 0.00228273", \
                            "0.00282392, 0.00276565, 0.00269421, 0.00261458, 0.00253388, 0.00246186, 0.00240166, 0.00235633, 0.002323, 0.00229903, 0.00228212, 0.00227062", \
                            "0.00307089, 0.00298119, 0.00287689, 0.00276137, 0.00264581, 0.00254128, 0.00245501, 0.00238917, 0.00234223, 0.00230967, 0.00228687, 0.00227059", \
                            "0.00323255, 0.00321784, 0.00316431, 0.00301539, 0.00283544, 0.00268184, 0.00255378, 0.00245519, 0.00238386, 0.002335, 0.00230224, 0.00227995", \
                            "0.00319098, 0.00319594, 0.00320143, 0.00319968, 0.00313536, 0.00291096, 0.00271686, 0.00256801, 0.00245862, 0.00238275, 0.00233205, 0.00229927", \
                            "0.00313657, 0.00314332, 0.00315261, 0.00316436, 0.00317681, 0.00316597, 0.00298844, 0.0027478, 0.00258262, 0.00246427, 0.00238383, 0.00233177", \
                            "0.00308529, 0.00309274, 0.00310327, 0.00311718, 0.00313416, 0.00315287, 0.00316305, 0.00304558, 0.00277274, 0.00259463, 0.0024702, 0.00238611", \
                            "0.00304193, 0.0030491, 0.00305934, 0.00307329, 0.00309125, 0.00311269, 0.00313546, 0.00315419, 0.0030798, 0.0027949, 0.00260598, 0.00247589", \
                            "0.00300674, 0.00301354, 0.00302305, 0.00303584, 0.00305244, 0.00307307, 0.00309713, 0.00312286, 0.00314604, 0.00310028, 0.00281611, 0.00261749", \
                            "0.00297553, 0.00298251, 0.00299198, 0.00300421, 0.00301948, 0.00303816, 0.00306062, 0.00308653, 0.00311409, 0.00313985, 0.0031136, 0.00283727");
                }
                receiver_capacitance1_fall ("cs_del_13x12_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000812559, 0.0013205, 0.00214598, 0.00348747, 0.00566755, 0.00921043, 0.014968, 0.0243249, 0.0395308, 0.0642422, 0.104401");
                    values ("0.00194121, 0.001952, 0.00196579, 0.0019817, 0.00199789, 0.00201221, 0.00202358, 0.00203224, 0.00203806, 0.00204178, 0.00204417, 0.00204575", \
                            "0.00203826, 0.00204521, 0.00205477, 0.00206669, 0.00207988, 0.00209234, 0.00210299, 0.00211103, 0.00211659, 0.00212036, 0.00212282, 0.00212441", \
                            "0.00210893, 0.00211251, 0.00211781, 0.00212508, 0.00213399, 0.00214338, 0.00215195, 0.00215886, 0.00216392, 0.00216742, 0.00216974, 0.00217124", \
                            "0.00216083, 0.00216204, 0.00216403, 0.0021672, 0.0021717, 0.00217734, 0.00218321, 0.00218845, 0.00219257, 0.00219555, 0.00219757, 0.00219896", \
                            "0.00219947, 0.0021992, 0.00219904, 0.00219923, 0.00220015, 0.00220203, 0.00220477, 0.00220786, 0.00221069, 0.002213, 0.0022147, 0.00221581", \
                            "0.00222877, 0.00222745, 0.00222589, 0.0022242, 0.00222261, 0.00222155, 0.0022214, 0.00222203, 0.0022232, 0.00222443, 0.00222549, 0.00222628", \
                            "0.00225607, 0.00225371, 0.0022506, 0.00224682, 0.00224262, 0.00223853, 0.00223507, 0.00223298, 0.00223216, 0.00223204, 0.00223226, 0.00223278", \
                            "0.00227984, 0.00227686, 0.00227287, 0.0022678, 0.00226189, 0.00225563, 0.00224976, 0.00224481, 0.00224114, 0.00223882, 0.00223757, 0.00223697", \
                            "0.0023016, 0.00229812, 0.00229349, 0.00228764, 0.00228068, 0.00227295, 0.00226508, 0.00225777, 0.00225158, 0.00224696, 0.0022438, 0.00224183", \
                            "0.00232246, 0.00231816, 0.00231262, 0.00230594, 0.00229812, 0.00228947, 0.00228032, 0.00227125, 0.00226295, 0.00225598, 0.00225065, 0.00224692", \
                            "0.00234568, 0.00233998, 0.00233277, 0.00232431, 0.00231506, 0.00230537, 0.00229538, 0.00228523, 0.00227534, 0.00226635, 0.00225883, 0.00225303", \
                            "0.00237342, 0.00236603, 0.00235661, 0.00234557, 0.00233372, 0.00232188, 0.00231047, 0.00229942, 0.00228857, 0.00227814, 0.00226869, 0.00226077", \
                            "0.00240606, 0.00239722, 0.00238562, 0.00237166, 0.00235639, 0.00234114, 0.00232695, 0.0023141, 0.00230224, 0.00229092, 0.00228012, 0.00227034");
                }
                receiver_capacitance2_fall ("cs_del_13x12_1") {
                    index_1 ("0.01, 0.0167847, 0.0281727, 0.0472871, 0.0793701, 0.133221, 0.223607, 0.375318, 0.629961, 1.05737, 1.77477, 2.9789, 5");
                    index_2 ("0.0005, 0.000812559, 0.0013205, 0.00214598, 0.00348747, 0.00566755, 0.00921043, 0.014968, 0.0243249, 0.0395308, 0.0642422, 0.104401");
                    values ("0.00232722, 0.00232891, 0.00233248, 0.00233732, 0.00234248, 0.00234663, 0.00234921, 0.00235052, 0.00235094, 0.00235076, 0.00235028, 0.00234981", \
                            "0.00234188, 0.00233474, 0.0023267, 0.00231865, 0.00231146, 0.00230554, 0.00230092, 0.00229741, 0.00229473, 0.00229269, 0.00229121, 0.00229016", \
                            "0.00237286, 0.0023592, 0.00234247, 0.00232375, 0.0023054, 0.00228955, 0.00227711, 0.00226809, 0.00226184, 0.00225758, 0.00225482, 0.00225304", \
                            "0.0024195, 0.00239807, 0.00237263, 0.00234533, 0.00231741, 0.00229328, 0.00227304, 0.00225741, 0.00224638, 0.00223915, 0.0022346, 0.00223176", \
                            "0.00251839, 0.00248319, 0.00244121, 0.00239661, 0.00235369, 0.00231589, 0.00228593, 0.00226321, 0.00224693, 0.00223568, 0.002228, 0.0022229", \
                            "0.00268983, 0.00263555, 0.00256993, 0.00249795, 0.00242823, 0.00236716, 0.00231891, 0.00228309, 0.0022578, 0.00224052, 0.00222896, 0.00222121", \
                            "0.00298876, 0.00290088, 0.00277828, 0.00266098, 0.00255361, 0.00245842, 0.00238164, 0.00232407, 0.00228314, 0.00225566, 0.00223749, 0.00222557", \
                            "0.00316666, 0.00315082, 0.00310271, 0.00297525, 0.00276261, 0.00260372, 0.0024839, 0.0023927, 0.00232786, 0.00228399, 0.00225548, 0.00223662", \
                            "0.00316228, 0.00316721, 0.00317201, 0.00316656, 0.00310371, 0.00288554, 0.00264845, 0.00250667, 0.002403, 0.00233189, 0.00228552, 0.00225484", \
                            "0.0031344, 0.00314162, 0.00315079, 0.00316178, 0.00317183, 0.00315406, 0.00298574, 0.002688, 0.00252504, 0.00241285, 0.00233659, 0.00228691", \
                            "0.00309963, 0.00310912, 0.00312111, 0.00313514, 0.00315043, 0.00316595, 0.0031689, 0.00305085, 0.00272585, 0.002541, 0.00242152, 0.00234119", \
                            "0.00305554, 0.00306785, 0.00308354, 0.00310188, 0.00312157, 0.00314119, 0.00315996, 0.00317188, 0.00309088, 0.00276279, 0.0025553, 0.00242966", \
                            "0.00300238, 0.00301711, 0.00303644, 0.00305969, 0.0030851, 0.00311041, 0.00313393, 0.00315508, 0.00317177, 0.00311636, 0.00279835, 0.00256859");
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
