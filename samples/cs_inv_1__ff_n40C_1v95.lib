/* chargesheet inputs sha256 8fe443284ea1da49dd5a7482a1c1ce87911e917abddaca21aa5f78c4aaed4d99 */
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
        three_state_cap_add_to_load_index : true;
        three_state_disable_measurement_method : current;
        three_state_disable_current_threshold_rel : 10.0;
        three_state_disable_monitor_node : tri_output_node;
    }
    lu_table_template ("cs_del_13x13_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
        index_2 ("0.0005, 0.000801313, 0.0012842, 0.0020581, 0.00329836, 0.00528603, 0.00847153, 0.0135767, 0.0217583, 0.0348705, 0.0558843, 0.0895615, 0.143534");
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
    cell ("cs_inv_1") {
        area : 5.0048;
        pin ("A") {
            direction : input;
            capacitance : 0.00227489;
            rise_capacitance : 0.00227489;
            fall_capacitance : 0.00224083;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            driver_waveform_rise : "inv1_r1k_c20f_rise";
            driver_waveform_fall : "inv1_r1k_c20f_fall";
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.143534;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000801313, 0.0012842, 0.0020581, 0.00329836, 0.00528603, 0.00847153, 0.0135767, 0.0217583, 0.0348705, 0.0558843, 0.0895615, 0.143534");
                    values ("0.0206601, 0.022668, 0.0257922, 0.0305379, 0.0379338, 0.0495227, 0.0678002, 0.0968139, 0.143087, 0.217076, 0.335537, 0.525309, 0.829391", \
                            "0.0225711, 0.0246523, 0.0278879, 0.0328024, 0.0403585, 0.0519625, 0.0702869, 0.0993569, 0.14568, 0.21971, 0.3382, 0.527991, 0.832086", \
                            "0.0251039, 0.0273419, 0.0307911, 0.0359444, 0.0438164, 0.0557715, 0.0741722, 0.103283, 0.149659, 0.223735, 0.342261, 0.532077, 0.83619", \
                            "0.0283813, 0.0308446, 0.0345917, 0.0401642, 0.0485647, 0.0610881, 0.0800928, 0.109364, 0.15577, 0.229888, 0.348452, 0.538299, 0.842433", \
                            "0.032465, 0.0352407, 0.0394456, 0.0456373, 0.054783, 0.068288, 0.0882763, 0.11853, 0.165181, 0.23931, 0.357901, 0.547776, 0.851932", \
                            "0.0374816, 0.0406685, 0.0454735, 0.0525133, 0.062779, 0.0776494, 0.0992586, 0.131142, 0.179329, 0.253772, 0.372344, 0.562222, 0.86639", \
                            "0.0436854, 0.0473616, 0.0529016, 0.061011, 0.0727566, 0.0895331, 0.113461, 0.147994, 0.198783, 0.275558, 0.394466, 0.584278, 0.888416", \
                            "0.0516453, 0.0558381, 0.0621744, 0.0715086, 0.0850549, 0.104303, 0.131408, 0.169721, 0.224738, 0.305569, 0.427928, 0.618016, 0.922018", \
                            "0.0623119, 0.0670228, 0.0741398, 0.0847828, 0.100307, 0.122511, 0.15366, 0.197117, 0.25816, 0.345627, 0.474214, 0.669281, 0.973373", \
                            "0.0768486, 0.0821455, 0.090185, 0.102174, 0.119749, 0.145162, 0.181075, 0.231041, 0.300284, 0.397216, 0.536102, 0.740643, 1.05171", \
                            "0.0970759, 0.103029, 0.112057, 0.125578, 0.145444, 0.174149, 0.215229, 0.272816, 0.352429, 0.462301, 0.61589, 0.836269, 1.16167", \
                            "0.125528, 0.132258, 0.14248, 0.157715, 0.180117, 0.212606, 0.25901, 0.324858, 0.416613, 0.542888, 0.716749, 0.959784, 1.30936", \
                            "0.166332, 0.173836, 0.185323, 0.202569, 0.227916, 0.264566, 0.317127, 0.391544, 0.496475, 0.642039, 0.841728, 1.11636, 1.50078");
                }
                rise_transition ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000801313, 0.0012842, 0.0020581, 0.00329836, 0.00528603, 0.00847153, 0.0135767, 0.0217583, 0.0348705, 0.0558843, 0.0895615, 0.143534");
                    values ("0.0169785, 0.0193564, 0.0232198, 0.0295007, 0.0397278, 0.0562571, 0.0829766, 0.125798, 0.194423, 0.304401, 0.480656, 0.763127, 1.21582", \
                            "0.018197, 0.0205856, 0.0243811, 0.0304095, 0.0403689, 0.0566172, 0.0830573, 0.125797, 0.194424, 0.304401, 0.480656, 0.763127, 1.21582", \
                            "0.0200552, 0.0224296, 0.026245, 0.0322841, 0.042, 0.0577527, 0.0837124, 0.125981, 0.194422, 0.304401, 0.480656, 0.763127, 1.21582", \
                            "0.0227345, 0.0252289, 0.0291068, 0.0351875, 0.0448727, 0.0604174, 0.0855842, 0.127049, 0.194733, 0.304401, 0.480656, 0.763127, 1.21582", \
                            "0.0264656, 0.0291469, 0.0331556, 0.0395154, 0.0493096, 0.0648418, 0.089722, 0.129978, 0.196372, 0.304854, 0.480656, 0.763127, 1.21582", \
                            "0.0313764, 0.0343341, 0.0387538, 0.0455558, 0.0557623, 0.0716372, 0.0964981, 0.136263, 0.20081, 0.307275, 0.481257, 0.763127, 1.21582", \
                            "0.0376284, 0.0409934, 0.0460246, 0.0535896, 0.0647006, 0.0813461, 0.106841, 0.146608, 0.210277, 0.313866, 0.48474, 0.763861, 1.21582", \
                            "0.0455608, 0.0494326, 0.0552409, 0.0638801, 0.0764177, 0.0946655, 0.121526, 0.162353, 0.226006, 0.328017, 0.494391, 0.76877, 1.21664", \
                            "0.0561456, 0.0604462, 0.0670059, 0.0769218, 0.0913512, 0.112014, 0.141589, 0.184695, 0.249961, 0.351874, 0.515379, 0.782754, 1.22344", \
                            "0.0710168, 0.0756516, 0.08289, 0.0939247, 0.110336, 0.134082, 0.16765, 0.215174, 0.28409, 0.388335, 0.551537, 0.813746, 1.24354", \
                            "0.0928297, 0.0977309, 0.105398, 0.11729, 0.135453, 0.162266, 0.200789, 0.254755, 0.330667, 0.440577, 0.607028, 0.868435, 1.28913", \
                            "0.125276, 0.130352, 0.138399, 0.150992, 0.170368, 0.199869, 0.243225, 0.305106, 0.391244, 0.512026, 0.687081, 0.952862, 1.37165", \
                            "0.174345, 0.179385, 0.18756, 0.200628, 0.22111, 0.252498, 0.300042, 0.369626, 0.468365, 0.605199, 0.796918, 1.07556, 1.50001");
                }
                cell_fall ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000801313, 0.0012842, 0.0020581, 0.00329836, 0.00528603, 0.00847153, 0.0135767, 0.0217583, 0.0348705, 0.0558843, 0.0895615, 0.143534");
                    values ("0.0126355, 0.0136408, 0.0151515, 0.0174551, 0.0209401, 0.0262886, 0.0346422, 0.0479593, 0.0692435, 0.103311, 0.15788, 0.245315, 0.385429", \
                            "0.0139763, 0.0150942, 0.0167623, 0.0192734, 0.0229891, 0.0285898, 0.0371382, 0.0504596, 0.0717438, 0.105811, 0.160381, 0.247817, 0.387931", \
                            "0.0154826, 0.0167654, 0.0186726, 0.0214868, 0.0255868, 0.0316265, 0.0406014, 0.0542668, 0.0755644, 0.109626, 0.164192, 0.251625, 0.391738", \
                            "0.0170485, 0.0185526, 0.0207889, 0.0240333, 0.0287051, 0.0354124, 0.0451451, 0.0595192, 0.0813698, 0.115446, 0.169995, 0.257417, 0.397523", \
                            "0.0185082, 0.0202917, 0.0229439, 0.0267767, 0.0322362, 0.0399241, 0.0507856, 0.0663971, 0.0893852, 0.124303, 0.178848, 0.266239, 0.406324", \
                            "0.0196626, 0.021783, 0.024934, 0.029502, 0.0359686, 0.0449743, 0.0574635, 0.0749285, 0.0998881, 0.136583, 0.192351, 0.279692, 0.419724", \
                            "0.0202606, 0.0227665, 0.026499, 0.0319175, 0.0396051, 0.0502865, 0.0649391, 0.0850292, 0.112938, 0.152717, 0.211215, 0.300248, 0.440159", \
                            "0.0197945, 0.0227839, 0.027215, 0.0336267, 0.0427425, 0.0554223, 0.0727901, 0.0963521, 0.128427, 0.172826, 0.236085, 0.329263, 0.471385", \
                            "0.0174142, 0.020987, 0.0262618, 0.0339124, 0.0447415, 0.0597748, 0.0803752, 0.108279, 0.145849, 0.196789, 0.267209, 0.367665, 0.516029", \
                            "0.0117064, 0.0159892, 0.0223326, 0.03149, 0.0444059, 0.0623302, 0.0867686, 0.119849, 0.164296, 0.223872, 0.304491, 0.415963, 0.575358", \
                            "0.0005919, 0.0056824, 0.0132603, 0.0242511, 0.0397736, 0.061184, 0.0903672, 0.129634, 0.182317, 0.252729, 0.346856, 0.474169, 0.650439", \
                            "-0.0190667, -0.0130195, -0.0040211, 0.0090439, 0.0276258, 0.0533719, 0.0882701, 0.135188, 0.197743, 0.281178, 0.392311, 0.540681, 0.741445", \
                            "-0.0520097, -0.0449349, -0.0343295, -0.0188231, 0.003241, 0.033992, 0.075951, 0.132092, 0.206848, 0.305919, 0.437567, 0.612562, 0.846093");
                }
                fall_transition ("cs_del_13x13_1") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.000801313, 0.0012842, 0.0020581, 0.00329836, 0.00528603, 0.00847153, 0.0135767, 0.0217583, 0.0348705, 0.0558843, 0.0895615, 0.143534");
                    values ("0.00787788, 0.00890084, 0.0105276, 0.0131411, 0.0172539, 0.0239738, 0.0349015, 0.0526175, 0.0812044, 0.127032, 0.20047, 0.31816, 0.506773", \
                            "0.00884407, 0.00990424, 0.0115299, 0.0141492, 0.018258, 0.0248433, 0.0354698, 0.0529036, 0.0812414, 0.127033, 0.200469, 0.31816, 0.506774", \
                            "0.0102689, 0.0113653, 0.0130811, 0.0157711, 0.0199278, 0.0264862, 0.0369319, 0.0538598, 0.0817125, 0.127092, 0.200469, 0.31816, 0.506773", \
                            "0.0122827, 0.013483, 0.0153263, 0.0181489, 0.0224595, 0.0291225, 0.0395614, 0.0562026, 0.0832279, 0.127813, 0.200547, 0.31816, 0.506773", \
                            "0.0150421, 0.0163886, 0.018437, 0.0215204, 0.0261196, 0.0330633, 0.0437192, 0.060322, 0.0868561, 0.130119, 0.201596, 0.318242, 0.506774", \
                            "0.0187353, 0.0202873, 0.0226251, 0.0260947, 0.0311883, 0.0386707, 0.0498074, 0.0667785, 0.0932371, 0.135622, 0.205009, 0.319712, 0.506839", \
                            "0.0237692, 0.0255433, 0.028228, 0.0321895, 0.0379681, 0.0463132, 0.0583786, 0.0761607, 0.103191, 0.145413, 0.21324, 0.32467, 0.508835", \
                            "0.0307524, 0.0328003, 0.035869, 0.0403713, 0.0469738, 0.0564431, 0.0699493, 0.0892852, 0.11763, 0.160691, 0.228165, 0.336842, 0.515936", \
                            "0.0405213, 0.0428925, 0.046431, 0.0516336, 0.0591464, 0.0699153, 0.0852546, 0.106927, 0.137772, 0.182884, 0.251525, 0.359473, 0.53378", \
                            "0.0543811, 0.0571165, 0.0612265, 0.067254, 0.0759045, 0.0882251, 0.105617, 0.130223, 0.164801, 0.213842, 0.285612, 0.395093, 0.567935", \
                            "0.0743753, 0.0775101, 0.0822183, 0.0891609, 0.0992203, 0.113403, 0.133344, 0.161221, 0.200454, 0.255388, 0.333208, 0.447396, 0.622134", \
                            "0.103607, 0.107115, 0.112481, 0.120467, 0.132012, 0.148498, 0.171464, 0.203425, 0.247855, 0.310157, 0.397193, 0.520595, 0.702318", \
                            "0.147417, 0.151025, 0.15679, 0.165728, 0.178998, 0.197934, 0.224602, 0.261426, 0.312331, 0.38287, 0.481544, 0.619206, 0.814878");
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
