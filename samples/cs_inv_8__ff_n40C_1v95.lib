/* chargesheet inputs sha256 f969e30aee480a2181de648fe858e49c6ae249d642939185b249d9aedda823e7 */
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
        index_2 ("0.0005, 0.000809868, 0.00131177, 0.00212472, 0.00344149, 0.0055743, 0.00902889, 0.0146244, 0.0236877, 0.0383678, 0.0621457, 0.10066, 0.163042, 0.264085, 0.427747, 0.692837, 1.12221");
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
        values ("0, 0.0001743735421, 0.0003487470841, 0.0007332509679, 0.00132200178, 0.001924276748, 0.002541024577, 0.003173326239, 0.003822557896, 0.004490354833, 0.005178947527, 0.00589141416, 0.006632564389, 0.007410183849, 0.008236711517, 0.009130201645, 0.01011601917, 0.01123193192, 0.01254102458, 0.014160755, 0.01635483671, 0.01996405202, 0.02460136173, 0.02806444761, 0.03152753349", \
                "0, 0.0002647408865, 0.000529481773, 0.00111325095, 0.002007115982, 0.002921513929, 0.003857885154, 0.004817870829, 0.0058035603, 0.006817436321, 0.007862885293, 0.008944580634, 0.01006982456, 0.01125043753, 0.01250530489, 0.01386183735, 0.01535854494, 0.01705276832, 0.01904028515, 0.02149942467, 0.02483056729, 0.03031022233, 0.03735077144, 0.04260856694, 0.04786636244", \
                "0, 0.0004019414769, 0.0008038829538, 0.001690187476, 0.003047293422, 0.00443557336, 0.005857214112, 0.007314707381, 0.008811225304, 0.01035053731, 0.01193778479, 0.01358006312, 0.01528845887, 0.01708091838, 0.01898611425, 0.0210456626, 0.02331803114, 0.02589027699, 0.02890781411, 0.03264138991, 0.03769887991, 0.04601833774, 0.05670761488, 0.06469023561, 0.07267285634", \
                "0, 0.0006102446228, 0.001220489246, 0.002566114417, 0.004626530308, 0.006734275877, 0.008892671252, 0.01110549944, 0.01337757652, 0.01571462539, 0.01812445192, 0.02061782865, 0.02321158764, 0.02593297581, 0.02882552509, 0.03195241888, 0.03540242532, 0.03930771822, 0.04388907125, 0.04955754461, 0.05723604075, 0.069866995, 0.08609590958, 0.09821546344, 0.1103350173", \
                "0, 0.0009264971974, 0.001852994395, 0.003895975035, 0.007024178835, 0.0102242404, 0.01350120048, 0.01686080257, 0.02031035864, 0.02385855743, 0.0275172501, 0.03130279194, 0.03524073804, 0.03937245574, 0.04376403693, 0.0485114091, 0.05374934348, 0.05967851155, 0.06663410048, 0.07524019791, 0.08689799035, 0.1060747979, 0.1307141693, 0.1491145488, 0.1675149284", \
                "0, 0.001406643464, 0.002813286928, 0.005915018238, 0.01066437684, 0.01552283264, 0.0204980387, 0.02559871504, 0.03083596294, 0.03622297398, 0.04177774107, 0.0475250954, 0.05350383572, 0.05977676748, 0.06644423393, 0.07365187584, 0.08160430805, 0.09060619768, 0.1011664387, 0.1142325448, 0.131931851, 0.1610468134, 0.1984552489, 0.2263914086, 0.2543275682", \
                "0, 0.002135622519, 0.004271245038, 0.008980417905, 0.0161910846, 0.02356738704, 0.03112094441, 0.03886499578, 0.04681639558, 0.05499517178, 0.06342864194, 0.07215450578, 0.0812316691, 0.09075548567, 0.1008783006, 0.1118212316, 0.1238949331, 0.137561963, 0.1535949444, 0.1734324307, 0.2003042271, 0.2445077307, 0.3013027177, 0.3437165157, 0.3861303136", \
                "0, 0.003242406265, 0.006484812531, 0.01363450845, 0.02458209429, 0.03578115641, 0.04724933561, 0.05900673209, 0.07107893506, 0.08349635197, 0.09630045768, 0.1095484897, 0.1233298818, 0.1377894046, 0.153158356, 0.1697724475, 0.18810333, 0.2088532813, 0.2331953356, 0.2633135748, 0.3041116467, 0.3712235616, 0.4574524809, 0.5218471775, 0.5862418742", \
                "0, 0.004922756904, 0.009845513807, 0.0207004814, 0.03732156444, 0.05432444929, 0.07173591895, 0.08958649039, 0.1079150142, 0.1267676563, 0.1462073855, 0.1663211023, 0.1872445885, 0.2091976413, 0.2325314265, 0.2577556357, 0.2855863487, 0.3170897932, 0.3540469189, 0.3997736904, 0.4617150307, 0.5636071489, 0.6945235033, 0.7922902269, 0.8900569506", \
                "0, 0.007473929011, 0.01494785802, 0.03142830969, 0.05666311148, 0.08247758025, 0.108912379, 0.1360138399, 0.1638409475, 0.1924637927, 0.2219779773, 0.2525154371, 0.2842823218, 0.3176123361, 0.3530386343, 0.3913350508, 0.4335887671, 0.4814185732, 0.537528379, 0.6069526163, 0.7009944692, 0.8556912119, 1.054453726, 1.202887128, 1.351320529", \
                "0, 0.01134723619, 0.02269447238, 0.04771579346, 0.0860283404, 0.1252209624, 0.1653553957, 0.2065019837, 0.2487502793, 0.2922066975, 0.337016385, 0.3833796524, 0.4316094848, 0.4822125269, 0.5359982363, 0.5941414809, 0.658292866, 0.7309101073, 0.8160983957, 0.9215012188, 1.064279551, 1.29914671, 1.600916394, 1.826274283, 2.051632172", \
                "0, 0.0172278444, 0.03445568879, 0.07244409576, 0.1306117928, 0.1901156563, 0.2510494167, 0.3135198724, 0.3776629863, 0.4436403219, 0.5116722472, 0.5820628819, 0.6552874128, 0.732115049, 0.8137747428, 0.9020502272, 0.9994475196, 1.109698026, 1.239034417, 1.399061352, 1.615833335, 1.972418393, 2.430577637, 2.772725327, 3.114873017", \
                "0, 0.02615603131, 0.05231206262, 0.1099876452, 0.1983002669, 0.2886415122, 0.3811536866, 0.4759989359, 0.5733836844, 0.6735532249, 0.776842129, 0.8837121239, 0.9948846584, 1.111527577, 1.235506728, 1.369530247, 1.517402875, 1.684789788, 1.881153687, 2.124113249, 2.453225507, 2.994607802, 3.69020426, 4.209667142, 4.729130023");
    }
    normalized_driver_waveform ("cs_wave_13x25") {
        driver_waveform_name : "inv1_r1k_c20f_fall";
        index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
        index_2 ("0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1");
        values ("0, 0.0002526033855, 0.000505206771, 0.001103733607, 0.001862713404, 0.002521623077, 0.003188599521, 0.003865057956, 0.004551683796, 0.005249459371, 0.005959802679, 0.006685021088, 0.007428728966, 0.008196415158, 0.008998513461, 0.009855403085, 0.01080307508, 0.01189017427, 0.01318859952, 0.01482888431, 0.01709812461, 0.02091181692, 0.02589199963, 0.02963898223, 0.03338596482", \
                "0, 0.000383512564, 0.000767025128, 0.001675732512, 0.002828045998, 0.003828429021, 0.004841059336, 0.005868085591, 0.006910548406, 0.007969939195, 0.00904841082, 0.01014946642, 0.01127859347, 0.01244412535, 0.01366190308, 0.01496286718, 0.01640166072, 0.01805213819, 0.02002345934, 0.02251380531, 0.0259590567, 0.03174915691, 0.03931026953, 0.04499908838, 0.05068790723", \
                "0, 0.0005822659598, 0.00116453192, 0.002544172189, 0.004293666159, 0.005812492491, 0.007349913211, 0.008909190492, 0.01049190425, 0.01210031882, 0.01373770276, 0.01540937471, 0.01712366599, 0.01889322872, 0.02074211344, 0.02271729543, 0.02490173625, 0.02740756511, 0.03040051321, 0.03418146806, 0.03941220311, 0.0482029927, 0.05968261268, 0.06831963237, 0.07695665207", \
                "0, 0.000884020912, 0.001768041824, 0.003862670282, 0.006518826336, 0.008824772986, 0.01115895043, 0.01352631143, 0.01592925468, 0.01837121799, 0.02085716385, 0.0233951672, 0.02599787704, 0.02868450234, 0.03149155765, 0.03449036285, 0.03780687369, 0.0416113295, 0.04615535043, 0.05189575668, 0.0598372808, 0.07318383095, 0.0906126776, 0.1037257678, 0.1168388579", \
                "0, 0.001342155042, 0.002684310084, 0.005864456739, 0.009897136501, 0.01339811468, 0.01694195395, 0.02053617379, 0.024184416, 0.02789189998, 0.03166615998, 0.0355194557, 0.03947099133, 0.04354993069, 0.04781171159, 0.05236461466, 0.05739987082, 0.06317594407, 0.07007485395, 0.0787901627, 0.0908472945, 0.1111105477, 0.1375717027, 0.1574805079, 0.177389313", \
                "0, 0.002037711094, 0.004075422188, 0.008903642413, 0.01502621099, 0.02034152991, 0.02572192216, 0.03117880412, 0.03671770491, 0.04234654883, 0.04807677464, 0.05392699552, 0.05992636797, 0.06611916965, 0.07258956833, 0.07950195982, 0.08714667822, 0.09591613345, 0.1063903222, 0.1196222371, 0.1379278355, 0.1686922812, 0.2088666183, 0.2390929274, 0.2693192364", \
                "0, 0.003093734703, 0.006187469407, 0.01351786698, 0.02281339614, 0.03088332648, 0.03905205377, 0.04733691081, 0.05574629212, 0.0642922287, 0.07299208733, 0.08187412728, 0.09098261514, 0.100384775, 0.1102083938, 0.1207030637, 0.1323095818, 0.1456237204, 0.1615260538, 0.1816152777, 0.2094075713, 0.2561153865, 0.3171096763, 0.3630004709, 0.4088912655", \
                "0, 0.004697058912, 0.009394117824, 0.02052348494, 0.03463641066, 0.04688857247, 0.05929073264, 0.07186920667, 0.08463673951, 0.09761159722, 0.1108201469, 0.1243052931, 0.1381342436, 0.1524090613, 0.1673237584, 0.1832572782, 0.20087886, 0.2210930346, 0.2452367326, 0.2757371721, 0.3179327878, 0.3888468708, 0.4814513764, 0.5511250189, 0.6207986614", \
                "0, 0.007131271436, 0.01426254287, 0.03115961384, 0.05258644837, 0.07118819326, 0.09001767192, 0.1091148377, 0.1284990404, 0.1481980124, 0.1682517854, 0.1887254988, 0.2097211903, 0.231393816, 0.2540379334, 0.27822887, 0.304982693, 0.335672699, 0.3723286719, 0.4186357158, 0.4826988656, 0.5903635945, 0.7309596309, 0.8367410712, 0.9425225114", \
                "0, 0.01082698527, 0.02165397054, 0.04730778838, 0.07983887683, 0.1080807997, 0.1366684772, 0.1656625681, 0.1950924502, 0.2250002278, 0.2554466785, 0.2865306999, 0.3184072095, 0.3513114679, 0.3856906846, 0.4224183448, 0.4630370831, 0.5096318937, 0.5652844772, 0.6355897076, 0.7328529777, 0.8963139319, 1.109772532, 1.270374201, 1.43097587", \
                "0, 0.01643798849, 0.03287597698, 0.07182469188, 0.1212147709, 0.1640928566, 0.2074958818, 0.251515941, 0.2961976368, 0.3416048939, 0.3878299875, 0.4350230678, 0.4834193374, 0.5333759789, 0.5855719645, 0.6413334569, 0.703002549, 0.7737447678, 0.8582388818, 0.9649792661, 1.11264849, 1.360821848, 1.684903752, 1.928736021, 2.17256829", \
                "0, 0.02495683558, 0.04991367116, 0.1090472248, 0.1840332902, 0.2491325776, 0.3150288497, 0.3818619285, 0.4496995315, 0.5186387117, 0.588819565, 0.660470056, 0.7339472788, 0.8097935229, 0.8890396322, 0.9736990417, 1.067327614, 1.174731383, 1.30301385, 1.465071526, 1.689269064, 2.066056144, 2.558090726, 2.928286986, 3.298483245", \
                "0, 0.03789050782, 0.07578101565, 0.1655600411, 0.2794070106, 0.3782434616, 0.4782899281, 0.5797586934, 0.6827525694, 0.7874189057, 0.8939704019, 1.002753163, 1.114309345, 1.229462274, 1.349777019, 1.478310463, 1.620461263, 1.783526141, 1.978289928, 2.224332646, 2.564718691, 3.136772537, 3.883799945, 4.445847334, 5.007894723");
    }
    cell ("cs_inv_8") {
        area : 12.512;
        pin ("A") {
            direction : input;
            capacitance : 0.0159509;
            rise_capacitance : 0.0159509;
            fall_capacitance : 0.015661;
            rise_capacitance_range (0.0141943, 0.0242634);
            fall_capacitance_range (0.0116728, 0.0199747);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            driver_waveform_rise : "inv1_r1k_c20f_rise";
            driver_waveform_fall : "inv1_r1k_c20f_fall";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 1.12221;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000809868, 0.00131177, 0.00212472, 0.00344149, 0.0055743, 0.00902889, 0.0146244, 0.0236877, 0.0383678, 0.0621457, 0.10066, 0.163042, 0.264085, 0.427747, 0.692837, 1.12221");
                    values ("0.0176451, 0.0179327, 0.0184004, 0.0191417, 0.0203164, 0.0221574, 0.025059, 0.0295329, 0.036512, 0.0475702, 0.0651638, 0.0933007, 0.138541, 0.211547, 0.3296, 0.520679, 0.830092", \
                            "0.0193195, 0.0196317, 0.0201269, 0.020915, 0.0221445, 0.0240649, 0.0270737, 0.0317155, 0.0388949, 0.0499806, 0.0676015, 0.0957933, 0.141088, 0.214139, 0.332225, 0.523326, 0.832753", \
                            "0.0214988, 0.0218388, 0.0223805, 0.0232295, 0.0245576, 0.0266326, 0.0298634, 0.0347689, 0.0422618, 0.0537229, 0.0714703, 0.0996869, 0.145034, 0.218138, 0.336265, 0.527396, 0.836843", \
                            "0.0242357, 0.0246167, 0.0252255, 0.0261883, 0.027679, 0.0299857, 0.0335348, 0.0388429, 0.0468909, 0.058925, 0.0773043, 0.105757, 0.151123, 0.224272, 0.342444, 0.533612, 0.843084", \
                            "0.0276339, 0.0280694, 0.0287656, 0.0298661, 0.0315791, 0.0341987, 0.0381915, 0.0441278, 0.0529423, 0.0659433, 0.0853289, 0.114807, 0.16052, 0.233674, 0.351877, 0.543078, 0.852578", \
                            "0.0318988, 0.0323952, 0.0331885, 0.0344466, 0.0364154, 0.039422, 0.0439866, 0.0507517, 0.0606652, 0.0750455, 0.096045, 0.127196, 0.17452, 0.248108, 0.36629, 0.5575, 0.867016", \
                            "0.0374849, 0.03804, 0.0389283, 0.0403407, 0.0425578, 0.0459715, 0.0511911, 0.0589527, 0.0702815, 0.0865416, 0.109867, 0.143674, 0.193672, 0.269713, 0.38836, 0.579504, 0.888996", \
                            "0.0450937, 0.0457023, 0.0466753, 0.0482245, 0.050672, 0.0544982, 0.0603833, 0.0691964, 0.0821825, 0.100815, 0.12727, 0.164875, 0.219137, 0.299349, 0.421626, 0.613159, 0.922516", \
                            "0.0555265, 0.0562027, 0.0572848, 0.0590109, 0.0617349, 0.0659859, 0.0725069, 0.0823975, 0.0971265, 0.118488, 0.148841, 0.191534, 0.251874, 0.338814, 0.467488, 0.66423, 0.973744", \
                            "0.0699612, 0.0707083, 0.0719065, 0.0738186, 0.0768443, 0.0815812, 0.0888857, 0.0999547, 0.116429, 0.140691, 0.17551, 0.224542, 0.29305, 0.389574, 0.528721, 0.735174, 1.05188", \
                            "0.0901004, 0.0909369, 0.0922791, 0.0944199, 0.0978058, 0.103097, 0.111246, 0.123667, 0.14221, 0.169412, 0.208977, 0.265267, 0.34398, 0.453479, 0.607574, 0.830171, 1.16154", \
                            "0.118526, 0.119455, 0.120948, 0.123335, 0.127124, 0.133073, 0.142273, 0.15623, 0.177069, 0.207779, 0.252273, 0.316322, 0.406778, 0.532566, 0.707101, 0.952788, 1.30881", \
                            "0.159468, 0.160485, 0.162122, 0.164747, 0.168934, 0.175548, 0.185852, 0.201608, 0.225177, 0.259764, 0.310076, 0.382235, 0.4853, 0.62999, 0.83038, 1.10808, 1.49964");
                }
                rise_transition ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000809868, 0.00131177, 0.00212472, 0.00344149, 0.0055743, 0.00902889, 0.0146244, 0.0236877, 0.0383678, 0.0621457, 0.10066, 0.163042, 0.264085, 0.427747, 0.692837, 1.12221");
                    values ("0.0116835, 0.0120054, 0.0125105, 0.0133455, 0.0146687, 0.0168247, 0.0203888, 0.026279, 0.0359905, 0.051828, 0.0775892, 0.119171, 0.186311, 0.294909, 0.47073, 0.755485, 1.21669", \
                            "0.012934, 0.0132561, 0.0137751, 0.0146142, 0.0159545, 0.0181331, 0.0217182, 0.0273734, 0.0367637, 0.0522786, 0.0777174, 0.119162, 0.186306, 0.294907, 0.47073, 0.755485, 1.2167", \
                            "0.0147936, 0.0151445, 0.0156916, 0.0165571, 0.0179082, 0.0200912, 0.0236823, 0.0293486, 0.0386066, 0.0535632, 0.0784681, 0.119398, 0.186291, 0.294904, 0.470729, 0.755485, 1.21669", \
                            "0.0173575, 0.0177213, 0.0182992, 0.0191855, 0.0206208, 0.0229247, 0.0266373, 0.0323476, 0.0415624, 0.0564043, 0.0804985, 0.120563, 0.18666, 0.294891, 0.470727, 0.755485, 1.21669", \
                            "0.0207078, 0.0211222, 0.0217465, 0.0227479, 0.0243097, 0.0268037, 0.030681, 0.036649, 0.046045, 0.060888, 0.0847526, 0.123662, 0.18841, 0.295409, 0.470719, 0.755484, 1.21669", \
                            "0.024952, 0.0254064, 0.0261329, 0.0272665, 0.0290451, 0.0318263, 0.0361024, 0.0425483, 0.0523707, 0.0676663, 0.0915448, 0.130066, 0.193044, 0.297957, 0.471384, 0.75548, 1.21669", \
                            "0.0303714, 0.0308805, 0.0316985, 0.0329872, 0.034999, 0.0381641, 0.0430122, 0.0502482, 0.0610102, 0.0771278, 0.101795, 0.14039, 0.20266, 0.304769, 0.475, 0.756259, 1.21669", \
                            "0.0377073, 0.0382478, 0.0391097, 0.0405003, 0.0427309, 0.0462788, 0.0517782, 0.0600241, 0.072184, 0.0899725, 0.116167, 0.155975, 0.218357, 0.31912, 0.484877, 0.761271, 1.21751", \
                            "0.0481134, 0.0486697, 0.0495836, 0.0510546, 0.0534406, 0.0572558, 0.0632322, 0.0725169, 0.0863928, 0.106556, 0.135564, 0.177893, 0.242116, 0.342943, 0.506092, 0.775428, 1.22431", \
                            "0.063272, 0.0638529, 0.0647984, 0.0663251, 0.0687764, 0.0727505, 0.0791427, 0.0892404, 0.104677, 0.127646, 0.160597, 0.207496, 0.275652, 0.379149, 0.542165, 0.806574, 1.24441", \
                            "0.085388, 0.0859899, 0.0869723, 0.0885621, 0.0911381, 0.0953094, 0.102006, 0.112623, 0.129398, 0.154904, 0.192454, 0.245761, 0.321148, 0.430649, 0.597345, 0.86113, 1.28994", \
                            "0.118171, 0.118784, 0.119782, 0.121406, 0.124058, 0.128377, 0.135377, 0.146597, 0.164284, 0.191925, 0.23364, 0.294435, 0.380058, 0.500798, 0.676556, 0.945166, 1.37218", \
                            "0.16754, 0.168131, 0.169098, 0.170684, 0.173307, 0.177644, 0.184794, 0.196451, 0.215117, 0.244356, 0.28956, 0.357248, 0.455014, 0.591921, 0.784896, 1.06696, 1.50004");
                }
                cell_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000809868, 0.00131177, 0.00212472, 0.00344149, 0.0055743, 0.00902889, 0.0146244, 0.0236877, 0.0383678, 0.0621457, 0.10066, 0.163042, 0.264085, 0.427747, 0.692837, 1.12221");
                    values ("0.0118223, 0.0119655, 0.012202, 0.0125788, 0.0131662, 0.0140691, 0.0154455, 0.0175384, 0.020715, 0.0256134, 0.0333012, 0.0457354, 0.0659534, 0.0988278, 0.152168, 0.238547, 0.378387", \
                            "0.0127777, 0.0129461, 0.0132142, 0.0136371, 0.0142985, 0.0153143, 0.016842, 0.0191449, 0.0225756, 0.0277484, 0.0356906, 0.0481736, 0.0683982, 0.101279, 0.154621, 0.241001, 0.380841", \
                            "0.0137696, 0.0139669, 0.0142803, 0.0147733, 0.0155424, 0.0167223, 0.0184897, 0.0211039, 0.0249319, 0.0305802, 0.0389937, 0.0519046, 0.0722036, 0.105079, 0.158417, 0.244793, 0.384632", \
                            "0.0146721, 0.0149074, 0.0152833, 0.0158783, 0.0167965, 0.0181923, 0.0202901, 0.0233493, 0.0277676, 0.0341189, 0.0433375, 0.0570295, 0.0779892, 0.110937, 0.16425, 0.250614, 0.390444", \
                            "0.0154147, 0.0156959, 0.0161404, 0.0168456, 0.0179419, 0.0196156, 0.0221124, 0.0257644, 0.030975, 0.0383251, 0.0487359, 0.0637301, 0.0859133, 0.11983, 0.173183, 0.259505, 0.399313", \
                            "0.0158958, 0.0162268, 0.0167531, 0.0175848, 0.0188797, 0.0208642, 0.0238261, 0.0281746, 0.0343759, 0.0430564, 0.0551208, 0.0720287, 0.0962557, 0.132039, 0.186767, 0.273068, 0.412816", \
                            "0.0158414, 0.0162341, 0.0168598, 0.0178458, 0.0193796, 0.0217189, 0.025226, 0.0303736, 0.0377311, 0.0480481, 0.0622612, 0.0818114, 0.109048, 0.147992, 0.205547, 0.293741, 0.433377", \
                            "0.0147116, 0.0151782, 0.0159202, 0.0170888, 0.0189095, 0.0216945, 0.0258667, 0.0319569, 0.0406617, 0.0528772, 0.0697344, 0.0927157, 0.124121, 0.167756, 0.230178, 0.322644, 0.464741", \
                            "0.0115835, 0.0121409, 0.01303, 0.0144306, 0.016612, 0.0199366, 0.0248927, 0.0321328, 0.0424808, 0.056932, 0.0768842, 0.104099, 0.14094, 0.191128, 0.260827, 0.360744, 0.509262", \
                            "0.0050321, 0.0056882, 0.0067364, 0.008394, 0.0109819, 0.0149459, 0.0208817, 0.0295484, 0.041868, 0.0590946, 0.0827428, 0.114973, 0.158573, 0.217357, 0.297311, 0.408453, 0.568282", \
                            "-0.0070209, -0.006248, -0.0050138, -0.0030601, -9e-06, 0.004666, 0.011713, 0.0220664, 0.0368497, 0.0574196, 0.085652, 0.1239, 0.175559, 0.245065, 0.338546, 0.465691, 0.642729", \
                            "-0.0277286, -0.0268306, -0.0253952, -0.0231174, -0.0195435, -0.0140298, -0.0057041, 0.0065444, 0.0241719, 0.0488714, 0.0826471, 0.128362, 0.189713, 0.27207, 0.382505, 0.530853, 0.732772", \
                            "-0.0617323, -0.0607137, -0.0590794, -0.0564743, -0.0523636, -0.0459723, -0.0362321, -0.0217653, -0.000884, 0.028526, 0.069098, 0.123843, 0.197208, 0.295051, 0.425893, 0.600961, 0.836038");
                }
                fall_transition ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000809868, 0.00131177, 0.00212472, 0.00344149, 0.0055743, 0.00902889, 0.0146244, 0.0236877, 0.0383678, 0.0621457, 0.10066, 0.163042, 0.264085, 0.427747, 0.692837, 1.12221");
                    values ("0.00557899, 0.00571237, 0.00594837, 0.00625334, 0.00681703, 0.00770638, 0.00915549, 0.0114835, 0.0152305, 0.0213958, 0.0316232, 0.0484894, 0.0760956, 0.120781, 0.192877, 0.30926, 0.497436", \
                            "0.00646566, 0.00658741, 0.00684835, 0.00718246, 0.00776166, 0.00872481, 0.0101875, 0.0125322, 0.0163042, 0.0224041, 0.0323308, 0.048895, 0.0762056, 0.120802, 0.192888, 0.309264, 0.497437", \
                            "0.00777991, 0.00793751, 0.00819391, 0.00858006, 0.00921036, 0.0102012, 0.0117672, 0.0142033, 0.0180456, 0.0241565, 0.0339877, 0.0500499, 0.0768201, 0.120936, 0.192897, 0.309267, 0.497437", \
                            "0.00964666, 0.00981193, 0.010113, 0.0105433, 0.0112494, 0.0123474, 0.0140474, 0.0166631, 0.0206749, 0.026938, 0.036782, 0.0526329, 0.0785715, 0.121808, 0.19303, 0.309263, 0.497437", \
                            "0.0121844, 0.0123913, 0.0127165, 0.0132317, 0.0140453, 0.0152984, 0.0172197, 0.0201068, 0.024436, 0.0310033, 0.0411024, 0.0569527, 0.082476, 0.124349, 0.194216, 0.309377, 0.497432", \
                            "0.0157138, 0.0159402, 0.0163214, 0.0169103, 0.0178468, 0.0192756, 0.0214613, 0.0247384, 0.0295739, 0.0366968, 0.0473206, 0.0635592, 0.0890321, 0.130136, 0.197848, 0.31097, 0.497512", \
                            "0.0206191, 0.0208858, 0.0213115, 0.0219933, 0.023056, 0.0246799, 0.0271688, 0.0308951, 0.0363738, 0.0443375, 0.0559078, 0.0730065, 0.0990808, 0.140057, 0.206358, 0.316136, 0.499618", \
                            "0.027446, 0.0277557, 0.0282506, 0.0290284, 0.0302447, 0.0321178, 0.0349676, 0.0391818, 0.0453916, 0.0544074, 0.0673694, 0.0860289, 0.113487, 0.155366, 0.221385, 0.328596, 0.50691", \
                            "0.0370597, 0.0374095, 0.037967, 0.0388549, 0.0402489, 0.0424072, 0.0456703, 0.0505192, 0.0575988, 0.0677923, 0.0824742, 0.103409, 0.133387, 0.177426, 0.244753, 0.351343, 0.525041", \
                            "0.0508375, 0.0512328, 0.0518669, 0.0528689, 0.0544381, 0.0568864, 0.0606423, 0.066235, 0.0743509, 0.0860382, 0.102632, 0.126349, 0.159991, 0.208019, 0.278624, 0.386972, 0.559346", \
                            "0.0708841, 0.0713194, 0.0720142, 0.0731247, 0.0748868, 0.0776585, 0.0819083, 0.0882744, 0.0976727, 0.111103, 0.130149, 0.156977, 0.195097, 0.248972, 0.32579, 0.439038, 0.61358", \
                            "0.100462, 0.100909, 0.101633, 0.102803, 0.104692, 0.107729, 0.112498, 0.119764, 0.130478, 0.146019, 0.167982, 0.198774, 0.241915, 0.302972, 0.389022, 0.511753, 0.693559", \
                            "0.145002, 0.145427, 0.146113, 0.147235, 0.149089, 0.152164, 0.157194, 0.165213, 0.177451, 0.195274, 0.220685, 0.256253, 0.305755, 0.374847, 0.47236, 0.609535, 0.805663");
                }
                receiver_capacitance1_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000809868, 0.00131177, 0.00212472, 0.00344149, 0.0055743, 0.00902889, 0.0146244, 0.0236877, 0.0383678, 0.0621457, 0.10066, 0.163042, 0.264085, 0.427747, 0.692837, 1.12221");
                    values ("0.0115883, 0.0116215, 0.011673, 0.0117508, 0.0118635, 0.012017, 0.0122084, 0.0124223, 0.0126335, 0.0128185, 0.0129648, 0.0130715, 0.013145, 0.0131938, 0.0132255, 0.0132459, 0.0132588", \
                            "0.0132403, 0.013266, 0.0133066, 0.0133697, 0.0134651, 0.0136024, 0.0137851, 0.014005, 0.0142378, 0.0144541, 0.0146327, 0.0147671, 0.0148615, 0.0149249, 0.0149662, 0.0149926, 0.0150096", \
                            "0.0148147, 0.0148279, 0.0148498, 0.0148849, 0.0149414, 0.0150299, 0.0151606, 0.0153358, 0.0155421, 0.015752, 0.0159378, 0.0160845, 0.0161909, 0.0162635, 0.0163115, 0.0163422, 0.0163617", \
                            "0.0162686, 0.0162696, 0.0162721, 0.0162777, 0.0162904, 0.0163175, 0.0163703, 0.0164606, 0.016591, 0.016747, 0.0169026, 0.0170361, 0.0171381, 0.0172103, 0.0172588, 0.0172903, 0.0173104", \
                            "0.0175579, 0.0175501, 0.0175383, 0.0175214, 0.0174991, 0.0174735, 0.0174521, 0.0174484, 0.0174773, 0.0175433, 0.0176332, 0.0177255, 0.0178045, 0.0178643, 0.0179061, 0.0179338, 0.0179518", \
                            "0.0186756, 0.0186614, 0.0186395, 0.0186064, 0.0185587, 0.0184942, 0.0184154, 0.0183329, 0.0182651, 0.0182289, 0.0182302, 0.0182581, 0.018296, 0.0183312, 0.0183587, 0.0183782, 0.0183914", \
                            "0.0196067, 0.0195891, 0.0195619, 0.0195205, 0.0194597, 0.0193743, 0.0192607, 0.0191238, 0.0189772, 0.0188452, 0.0187495, 0.0186991, 0.0186816, 0.018681, 0.0186865, 0.0186928, 0.0186981", \
                            "0.0202949, 0.020273, 0.0202396, 0.0201902, 0.0201207, 0.0200266, 0.0199069, 0.0197612, 0.0195885, 0.0194027, 0.0192304, 0.0190967, 0.0190095, 0.0189598, 0.0189342, 0.0189213, 0.0189152", \
                            "0.0208878, 0.0208595, 0.0208164, 0.0207517, 0.0206629, 0.020541, 0.0203898, 0.020218, 0.0200373, 0.0198517, 0.0196549, 0.0194653, 0.0193103, 0.0192053, 0.0191385, 0.0190985, 0.019075", \
                            "0.0214609, 0.0214284, 0.0213785, 0.0213033, 0.0211947, 0.0210446, 0.0208527, 0.0206323, 0.0204021, 0.0201807, 0.0199802, 0.0197853, 0.0195946, 0.0194339, 0.0193194, 0.0192451, 0.0191981", \
                            "0.0219785, 0.0219481, 0.0219003, 0.021827, 0.0217167, 0.0215576, 0.0213443, 0.0210831, 0.0207956, 0.0205136, 0.0202605, 0.0200453, 0.0198521, 0.0196634, 0.0195039, 0.0193875, 0.0193097", \
                            "0.0224083, 0.022384, 0.022345, 0.0222837, 0.0221885, 0.0220443, 0.0218375, 0.0215637, 0.0212389, 0.0208965, 0.0205752, 0.0203023, 0.0200789, 0.0198829, 0.0196985, 0.0195423, 0.0194274", \
                            "0.0227259, 0.0227083, 0.0226806, 0.0226367, 0.0225665, 0.0224549, 0.0222836, 0.0220351, 0.0217084, 0.0213299, 0.0209467, 0.0205999, 0.0203138, 0.0200863, 0.0198927, 0.0197127, 0.0195606");
                }
                receiver_capacitance2_rise ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000809868, 0.00131177, 0.00212472, 0.00344149, 0.0055743, 0.00902889, 0.0146244, 0.0236877, 0.0383678, 0.0621457, 0.10066, 0.163042, 0.264085, 0.427747, 0.692837, 1.12221");
                    values ("0.0223875, 0.0223315, 0.0222482, 0.0221322, 0.0219853, 0.0218246, 0.0216963, 0.0216456, 0.0216928, 0.0218037, 0.0219283, 0.0220244, 0.0220867, 0.0221221, 0.0221404, 0.0221489, 0.0221554", \
                            "0.0250977, 0.0249957, 0.0248403, 0.0246101, 0.0242829, 0.0238548, 0.0233485, 0.0228157, 0.022344, 0.0219791, 0.0217245, 0.021554, 0.0214409, 0.0213659, 0.0213164, 0.021284, 0.0212631", \
                            "0.0270514, 0.0268981, 0.0266639, 0.0263168, 0.0258249, 0.025172, 0.0243669, 0.0234796, 0.0226035, 0.021837, 0.0212329, 0.0207944, 0.0204939, 0.0202943, 0.0201652, 0.0200828, 0.0200311", \
                            "0.0290466, 0.0288503, 0.0285451, 0.0280911, 0.0274529, 0.0266007, 0.0255418, 0.0243276, 0.0230874, 0.0219584, 0.0210295, 0.020337, 0.0198518, 0.0195272, 0.019315, 0.0191796, 0.019091", \
                            "0.0295086, 0.029494, 0.0294589, 0.0293689, 0.0291268, 0.0284813, 0.0271627, 0.0256017, 0.0240498, 0.0225734, 0.0213167, 0.0203448, 0.0196475, 0.0191737, 0.0188627, 0.0186637, 0.0185362", \
                            "0.0278499, 0.0278805, 0.0279273, 0.0279979, 0.0281027, 0.0282261, 0.0282228, 0.0275434, 0.0255218, 0.0236563, 0.0220619, 0.020776, 0.0198271, 0.0191681, 0.018729, 0.0184454, 0.0182647", \
                            "0.0263116, 0.0263433, 0.026393, 0.0264705, 0.0265889, 0.0267555, 0.0269834, 0.0272618, 0.0272163, 0.0254679, 0.0232389, 0.021601, 0.0203419, 0.0194412, 0.0188308, 0.0184294, 0.0181737", \
                            "0.0252308, 0.0252687, 0.0253241, 0.0254104, 0.025532, 0.0256963, 0.0259092, 0.0261813, 0.0265174, 0.0267212, 0.0253058, 0.0228375, 0.0212026, 0.0199913, 0.0191468, 0.0185832, 0.0182178", \
                            "0.0243227, 0.0243698, 0.0244415, 0.0245495, 0.0247049, 0.0249122, 0.0251677, 0.0254583, 0.0257718, 0.0261088, 0.0263719, 0.0250713, 0.0224848, 0.0208689, 0.01971, 0.0189188, 0.0183985", \
                            "0.0234445, 0.0234971, 0.0235792, 0.0237063, 0.0238869, 0.0241365, 0.0244553, 0.0248228, 0.0252079, 0.0255765, 0.0259267, 0.0261696, 0.0247857, 0.0221833, 0.0205949, 0.0194887, 0.0187465", \
                            "0.022627, 0.0226789, 0.022757, 0.0228788, 0.0230628, 0.0233277, 0.0236835, 0.0241178, 0.0245959, 0.0250679, 0.0254882, 0.0258505, 0.0260497, 0.0244553, 0.0218988, 0.0203689, 0.0193133", \
                            "0.0219473, 0.0219877, 0.022052, 0.0221536, 0.0223125, 0.0225522, 0.0228959, 0.0233523, 0.0238947, 0.0244655, 0.0250001, 0.0254554, 0.0258261, 0.0259605, 0.0240659, 0.0216322, 0.0201664", \
                            "0.0214457, 0.0214735, 0.021518, 0.0215905, 0.0217071, 0.021892, 0.0221779, 0.0225917, 0.0231361, 0.0237678, 0.0244074, 0.0249831, 0.0254571, 0.0258288, 0.0258721, 0.0236433, 0.0213838");
                }
                receiver_capacitance1_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000809868, 0.00131177, 0.00212472, 0.00344149, 0.0055743, 0.00902889, 0.0146244, 0.0236877, 0.0383678, 0.0621457, 0.10066, 0.163042, 0.264085, 0.427747, 0.692837, 1.12221");
                    values ("0.0123697, 0.012376, 0.0123861, 0.0124022, 0.0124276, 0.0124662, 0.0125219, 0.0125954, 0.0126812, 0.0127693, 0.0128478, 0.0129094, 0.0129545, 0.0129858, 0.0130067, 0.01302, 0.0130292", \
                            "0.014058, 0.0140608, 0.0140654, 0.014073, 0.0140854, 0.0141057, 0.014138, 0.0141862, 0.0142506, 0.0143252, 0.0143987, 0.0144633, 0.0145123, 0.0145477, 0.0145715, 0.0145869, 0.0145969", \
                            "0.0154723, 0.0154729, 0.015474, 0.0154758, 0.0154791, 0.0154853, 0.0154968, 0.0155177, 0.015552, 0.0156001, 0.0156561, 0.0157107, 0.0157567, 0.0157917, 0.0158171, 0.0158335, 0.0158446", \
                            "0.0165606, 0.01656, 0.0165591, 0.0165577, 0.016556, 0.0165542, 0.016553, 0.0165546, 0.0165628, 0.0165817, 0.016612, 0.0166489, 0.0166856, 0.0167157, 0.0167383, 0.0167545, 0.016765", \
                            "0.0173585, 0.0173573, 0.0173555, 0.0173526, 0.0173484, 0.0173424, 0.0173346, 0.0173256, 0.0173174, 0.0173139, 0.0173192, 0.0173341, 0.0173546, 0.0173759, 0.0173936, 0.0174072, 0.0174164", \
                            "0.0179275, 0.0179259, 0.0179232, 0.0179192, 0.0179131, 0.0179041, 0.0178915, 0.0178756, 0.0178579, 0.0178408, 0.0178274, 0.0178222, 0.0178253, 0.017834, 0.0178444, 0.0178535, 0.0178604", \
                            "0.0183336, 0.0183318, 0.0183289, 0.0183244, 0.018317, 0.0183063, 0.0182912, 0.0182707, 0.0182454, 0.0182163, 0.0181869, 0.0181628, 0.0181494, 0.0181446, 0.018146, 0.0181499, 0.0181535", \
                            "0.0186172, 0.0186153, 0.0186123, 0.0186075, 0.0186001, 0.0185893, 0.0185736, 0.018552, 0.018524, 0.0184903, 0.0184527, 0.0184158, 0.0183849, 0.0183631, 0.0183509, 0.0183459, 0.0183448", \
                            "0.018817, 0.0188152, 0.0188121, 0.0188074, 0.0188, 0.0187892, 0.0187736, 0.0187519, 0.0187233, 0.0186878, 0.0186466, 0.0186026, 0.0185604, 0.0185252, 0.0184998, 0.0184837, 0.0184747", \
                            "0.0189596, 0.0189578, 0.0189549, 0.0189504, 0.0189433, 0.0189328, 0.0189177, 0.0188966, 0.0188687, 0.0188334, 0.0187915, 0.0187447, 0.0186964, 0.0186514, 0.0186139, 0.0185862, 0.0185681", \
                            "0.019062, 0.0190603, 0.0190576, 0.0190534, 0.0190469, 0.0190372, 0.0190231, 0.0190034, 0.018977, 0.0189435, 0.0189029, 0.0188561, 0.0188055, 0.0187546, 0.0187081, 0.0186699, 0.0186417", \
                            "0.0191408, 0.0191392, 0.0191368, 0.0191329, 0.019127, 0.0191181, 0.0191051, 0.0190869, 0.0190624, 0.0190312, 0.0189929, 0.018948, 0.0188978, 0.0188447, 0.0187924, 0.0187454, 0.0187073", \
                            "0.0191994, 0.019198, 0.0191958, 0.0191924, 0.019187, 0.019179, 0.0191672, 0.0191507, 0.0191285, 0.0190999, 0.0190645, 0.0190225, 0.0189746, 0.018922, 0.0188674, 0.0188145, 0.0187677");
                }
                receiver_capacitance2_fall ("cs_del_13x17_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000809868, 0.00131177, 0.00212472, 0.00344149, 0.0055743, 0.00902889, 0.0146244, 0.0236877, 0.0383678, 0.0621457, 0.10066, 0.163042, 0.264085, 0.427747, 0.692837, 1.12221");
                    values ("0.0209467, 0.0209407, 0.0209318, 0.0209193, 0.0209034, 0.0208871, 0.0208789, 0.0208936, 0.0209418, 0.0210215, 0.021111, 0.0211881, 0.0212442, 0.0212801, 0.0213036, 0.0213154, 0.0213256", \
                            "0.0215761, 0.0215568, 0.0215275, 0.0214849, 0.021425, 0.0213474, 0.0212561, 0.0211631, 0.0210868, 0.0210409, 0.0210236, 0.021023, 0.021027, 0.0210286, 0.021029, 0.0210283, 0.0210272", \
                            "0.0219744, 0.0219308, 0.0218656, 0.021772, 0.0216446, 0.0214841, 0.0212969, 0.0210956, 0.0208973, 0.0207216, 0.0205873, 0.0204918, 0.0204288, 0.0203875, 0.0203607, 0.0203432, 0.020332", \
                            "0.0226639, 0.0225822, 0.0224594, 0.0222826, 0.0220416, 0.0217386, 0.0213913, 0.0210327, 0.0206971, 0.0204063, 0.0201695, 0.0199874, 0.0198581, 0.0197696, 0.0197118, 0.0196752, 0.0196522", \
                            "0.0238292, 0.0237108, 0.0235324, 0.0232695, 0.0229047, 0.0224348, 0.0218836, 0.0213053, 0.0207601, 0.0202967, 0.0199291, 0.0196554, 0.019459, 0.0193222, 0.019231, 0.0191706, 0.0191317", \
                            "0.0254381, 0.0252801, 0.0250365, 0.0246789, 0.0241893, 0.0235632, 0.0228115, 0.0219922, 0.0211952, 0.0204994, 0.019948, 0.0195387, 0.0192486, 0.0190497, 0.0189169, 0.018829, 0.0187721", \
                            "0.0269692, 0.0269026, 0.0267827, 0.0265576, 0.0261287, 0.0253398, 0.0241991, 0.023073, 0.0220048, 0.0210439, 0.0202585, 0.0196688, 0.0192467, 0.0189575, 0.0187648, 0.0186391, 0.0185582", \
                            "0.0270387, 0.0270381, 0.0270345, 0.0270215, 0.0269751, 0.0268138, 0.0262952, 0.02497, 0.0232342, 0.0219436, 0.0208713, 0.0200421, 0.0194442, 0.0190348, 0.0187628, 0.0185803, 0.0184639", \
                            "0.0267816, 0.0267851, 0.0267908, 0.0268007, 0.0268175, 0.0268366, 0.0268254, 0.0266022, 0.0255104, 0.0233382, 0.0218318, 0.0207021, 0.0198615, 0.019274, 0.018882, 0.0186274, 0.0184612", \
                            "0.0266246, 0.0266278, 0.0266326, 0.0266414, 0.0266537, 0.0266727, 0.0266992, 0.0267274, 0.0266398, 0.0257463, 0.0233475, 0.0216959, 0.0205484, 0.0197193, 0.01915, 0.0187759, 0.0185346", \
                            "0.0265223, 0.0265263, 0.0265324, 0.0265386, 0.0265516, 0.0265697, 0.0265948, 0.0266292, 0.0266683, 0.0266322, 0.0258013, 0.023236, 0.0215293, 0.0203923, 0.0195879, 0.0190483, 0.0186934", \
                            "0.0264458, 0.0264489, 0.0264529, 0.0264602, 0.0264707, 0.026486, 0.0265078, 0.0265381, 0.026584, 0.0266328, 0.026617, 0.0257493, 0.0230389, 0.0213575, 0.0202472, 0.0194737, 0.0189604", \
                            "0.026384, 0.0263867, 0.0263906, 0.026397, 0.0264063, 0.0264203, 0.0264402, 0.0264676, 0.0265038, 0.026553, 0.0266118, 0.0266014, 0.0256143, 0.0227954, 0.0211861, 0.0201117, 0.0193733");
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
