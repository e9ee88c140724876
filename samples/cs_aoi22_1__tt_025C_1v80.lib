/* chargesheet inputs sha256 b8d2171962a2ebd21c2b7ef92bb34e4be37dfe773abc01d9877ee7588a85ec04 */
/* chargesheet_sky130a_cs_aoi22_1: written by chargesheet (write/liberty.tcl).
   Header read from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib (sky130A), corner tt.
   Cells: cs_aoi22_1. */
library ("chargesheet_sky130a_cs_aoi22_1") {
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
    lu_table_template ("cs_del_7x7_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
    }
    lu_table_template ("cs_rcv_7_1") {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    }
    cell ("cs_aoi22_1") {
        area : 7.5072;
        pin ("A1") {
            direction : input;
            capacitance : 0.00227992;
            rise_capacitance : 0.00227992;
            fall_capacitance : 0.00219448;
            rise_capacitance_range (0.00191536, 0.00252443);
            fall_capacitance_range (0.00142691, 0.00241109);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            receiver_capacitance () {
                receiver_capacitance1_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00210377, 0.00226857, 0.00236373, 0.00241915, 0.00244803, 0.00246221, 0.00246924");
                }
                receiver_capacitance2_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00244036, 0.00244613, 0.00246651, 0.00248405, 0.00245399, 0.0024144, 0.00240444");
                }
                receiver_capacitance1_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00196644, 0.00211477, 0.00219072, 0.00223855, 0.00227285, 0.00228875, 0.00229581");
                }
                receiver_capacitance2_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00244049, 0.00251136, 0.00252235, 0.00257086, 0.00261162, 0.00260748, 0.00257088");
                }
            }
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.0023348;
            rise_capacitance : 0.0023348;
            fall_capacitance : 0.00228529;
            rise_capacitance_range (0.00201468, 0.00275198);
            fall_capacitance_range (0.00180567, 0.00248852);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            receiver_capacitance () {
                receiver_capacitance1_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00218398, 0.00234701, 0.00244119, 0.00249588, 0.0025243, 0.00254513, 0.00255098");
                }
                receiver_capacitance2_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00256754, 0.00263334, 0.00262831, 0.00258569, 0.00252234, 0.0024871, 0.00248065");
                }
                receiver_capacitance1_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00207922, 0.00222332, 0.00230093, 0.00233924, 0.00235877, 0.00236881, 0.00237336");
                }
                receiver_capacitance2_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00248893, 0.00252249, 0.00256314, 0.00264006, 0.0026845, 0.00268192, 0.00264605");
                }
            }
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.00227627;
            rise_capacitance : 0.00227627;
            fall_capacitance : 0.00221829;
            rise_capacitance_range (0.00143434, 0.00258995);
            fall_capacitance_range (0.00142337, 0.00246675);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            receiver_capacitance () {
                receiver_capacitance1_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00192822, 0.00209942, 0.00222149, 0.00230242, 0.00234411, 0.00235926, 0.00236067");
                }
                receiver_capacitance2_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00217467, 0.00217732, 0.00212523, 0.00213574, 0.00212517, 0.00209503, 0.00208813");
                }
                receiver_capacitance1_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00192604, 0.00209167, 0.00217812, 0.00221565, 0.00222757, 0.0022243, 0.00221082");
                }
                receiver_capacitance2_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00228984, 0.00224946, 0.00221501, 0.00227491, 0.0023036, 0.00231255, 0.00231523");
                }
            }
        }
        pin ("B2") {
            direction : input;
            capacitance : 0.00230168;
            rise_capacitance : 0.00230168;
            fall_capacitance : 0.00227785;
            rise_capacitance_range (0.00148669, 0.00276234);
            fall_capacitance_range (0.00173162, 0.00248249);
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            receiver_capacitance () {
                receiver_capacitance1_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00208383, 0.00225302, 0.00236593, 0.00244835, 0.00251337, 0.00254454, 0.00255326");
                }
                receiver_capacitance2_rise ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00257826, 0.00270885, 0.00271515, 0.00265217, 0.00255855, 0.00250672, 0.00249148");
                }
                receiver_capacitance1_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00203809, 0.00219584, 0.00228011, 0.00232683, 0.00235396, 0.00236863, 0.00237569");
                }
                receiver_capacitance2_fall ("cs_rcv_7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00238966, 0.00243751, 0.00248545, 0.00253245, 0.00256003, 0.00257222, 0.00257939");
                }
            }
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.074203;
            function : "!(A1&A2 | B1&B2)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.10064, 0.110745, 0.132897, 0.181453, 0.288774, 0.528086, 1.06418", \
                            "0.10463, 0.114815, 0.137151, 0.186013, 0.293671, 0.53324, 1.06949", \
                            "0.114659, 0.12483, 0.147222, 0.196335, 0.304443, 0.544454, 1.081", \
                            "0.136559, 0.146614, 0.168832, 0.217848, 0.326193, 0.566743, 1.1038", \
                            "0.176804, 0.188628, 0.213555, 0.264221, 0.372418, 0.613245, 1.15095", \
                            "0.234284, 0.250647, 0.284195, 0.349875, 0.474956, 0.719452, 1.2577", \
                            "0.319583, 0.342715, 0.390313, 0.482591, 0.650452, 0.949522, 1.50613");
                }
                rise_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0841615, 0.0976839, 0.128053, 0.196304, 0.34961, 0.693726, 1.46603", \
                            "0.0841581, 0.097681, 0.128053, 0.196304, 0.34961, 0.693726, 1.46603", \
                            "0.0841539, 0.0976776, 0.128049, 0.196302, 0.34961, 0.693726, 1.46603", \
                            "0.0852962, 0.0983347, 0.12828, 0.196324, 0.349609, 0.693725, 1.46603", \
                            "0.10449, 0.115941, 0.14203, 0.2042, 0.351016, 0.693726, 1.46603", \
                            "0.154458, 0.166366, 0.194623, 0.254794, 0.385099, 0.703685, 1.46603", \
                            "0.257464, 0.270046, 0.298146, 0.366907, 0.509576, 0.800869, 1.49929");
                }
                cell_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0502252, 0.055066, 0.0655695, 0.0881722, 0.137056, 0.244409, 0.483098", \
                            "0.0544477, 0.059304, 0.0698357, 0.0924727, 0.141388, 0.248762, 0.487464", \
                            "0.0645599, 0.06943, 0.0800036, 0.102712, 0.151698, 0.259132, 0.497868", \
                            "0.0889892, 0.0940805, 0.104504, 0.126821, 0.175843, 0.283337, 0.52212", \
                            "0.125721, 0.133194, 0.14859, 0.178493, 0.232736, 0.339759, 0.578404", \
                            "0.17012, 0.181065, 0.203814, 0.248401, 0.329655, 0.467674, 0.709466", \
                            "0.215719, 0.231576, 0.264644, 0.32997, 0.450595, 0.657957, 0.993443");
                }
                fall_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0528357, 0.0583689, 0.070871, 0.099075, 0.162627, 0.305945, 0.62845", \
                            "0.0522293, 0.0579144, 0.0705973, 0.0989577, 0.1626, 0.305944, 0.62845", \
                            "0.0517174, 0.0571185, 0.0695953, 0.0985353, 0.162534, 0.305941, 0.62845", \
                            "0.06253, 0.0668091, 0.0769815, 0.101708, 0.16231, 0.305923, 0.62845", \
                            "0.0925616, 0.0980083, 0.109469, 0.132715, 0.181892, 0.309551, 0.628447", \
                            "0.146293, 0.154026, 0.17005, 0.201526, 0.260265, 0.370111, 0.644287", \
                            "0.241049, 0.252507, 0.276039, 0.321625, 0.404684, 0.549048, 0.801222");
                }
                receiver_capacitance1_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00211077, 0.00211434, 0.00211982, 0.00212618, 0.0021315, 0.00213491, 0.00213673", \
                            "0.00226204, 0.0022652, 0.0022706, 0.00227779, 0.00228471, 0.00228959, 0.00229236", \
                            "0.00233692, 0.00233874, 0.00234232, 0.00234811, 0.00235484, 0.00236036, 0.00236379", \
                            "0.00238481, 0.00238458, 0.00238468, 0.002386, 0.00238902, 0.0023926, 0.00239527", \
                            "0.00243147, 0.00242791, 0.00242232, 0.00241687, 0.00241274, 0.00241092, 0.00241071", \
                            "0.00248885, 0.00248324, 0.00247308, 0.00245796, 0.00244209, 0.00242993, 0.00242276", \
                            "0.00254132, 0.00253587, 0.00252557, 0.00250822, 0.00248357, 0.00245861, 0.00244005");
                }
                receiver_capacitance2_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00232094, 0.0023201, 0.00232042, 0.00232308, 0.00232707, 0.00233042, 0.00233246", \
                            "0.00228587, 0.00227603, 0.00226272, 0.00224994, 0.00224135, 0.00223689, 0.00223483", \
                            "0.00232812, 0.00230885, 0.00227861, 0.0022437, 0.00221243, 0.00219196, 0.00218094", \
                            "0.00243791, 0.00240742, 0.0023588, 0.00229656, 0.00223604, 0.00219156, 0.00216369", \
                            "0.00283107, 0.00270702, 0.00257784, 0.00244723, 0.00232805, 0.00223691, 0.00218116", \
                            "0.00314304, 0.00314404, 0.00312655, 0.00289583, 0.00254272, 0.00235924, 0.00224131", \
                            "0.00308248, 0.00308906, 0.00310188, 0.00312364, 0.0030918, 0.00261348, 0.0023796");
                }
                receiver_capacitance1_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00202461, 0.00203259, 0.00204537, 0.00206131, 0.00207628, 0.00208571, 0.00209064", \
                            "0.00216828, 0.00217253, 0.00218014, 0.0021908, 0.00220275, 0.0022119, 0.00221698", \
                            "0.00224542, 0.00224687, 0.00224986, 0.00225509, 0.00226287, 0.0022694, 0.00227393", \
                            "0.00228646, 0.00228691, 0.0022878, 0.00228953, 0.00229267, 0.00229659, 0.00229975", \
                            "0.0023071, 0.00230735, 0.00230781, 0.00230846, 0.0023094, 0.00231091, 0.00231278", \
                            "0.00231662, 0.0023169, 0.00231726, 0.00231818, 0.00231923, 0.00232019, 0.00232118", \
                            "0.00235669, 0.0023544, 0.00235025, 0.0023441, 0.00233733, 0.00233206, 0.002329");
                }
                receiver_capacitance2_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00239853, 0.00239875, 0.00239784, 0.0023943, 0.00239054, 0.00238752, 0.00238518", \
                            "0.00236966, 0.00236953, 0.00236877, 0.00236604, 0.00236078, 0.00235389, 0.00235128", \
                            "0.00233958, 0.00234163, 0.0023439, 0.00234525, 0.00234364, 0.00234057, 0.002337", \
                            "0.00235649, 0.00235425, 0.00235131, 0.00234801, 0.00234442, 0.00234057, 0.00233751", \
                            "0.00264524, 0.00258922, 0.00251439, 0.00244655, 0.00239815, 0.00236875, 0.00235242", \
                            "0.00314027, 0.00306436, 0.00290403, 0.00269794, 0.0025285, 0.00243097, 0.00238005", \
                            "0.00326871, 0.00326629, 0.00325309, 0.00314972, 0.00282005, 0.0025669, 0.00244291");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.110553, 0.119909, 0.140563, 0.186124, 0.286946, 0.524124, 1.05948", \
                            "0.11504, 0.124441, 0.145182, 0.190875, 0.291835, 0.529098, 1.06452", \
                            "0.125923, 0.135342, 0.156142, 0.201972, 0.303135, 0.540482, 1.07605", \
                            "0.149035, 0.158425, 0.17919, 0.22504, 0.326348, 0.563332, 1.09915", \
                            "0.194187, 0.204841, 0.227537, 0.274155, 0.375562, 0.610777, 1.14696", \
                            "0.261584, 0.276163, 0.306558, 0.367214, 0.484109, 0.717998, 1.25474", \
                            "0.361988, 0.382643, 0.425818, 0.511249, 0.669714, 0.95397, 1.5043");
                }
                rise_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0922105, 0.104978, 0.133572, 0.197688, 0.349047, 0.692792, 1.46418", \
                            "0.0922078, 0.104974, 0.13357, 0.197687, 0.349047, 0.692792, 1.46418", \
                            "0.0921915, 0.104961, 0.133563, 0.197685, 0.349047, 0.692792, 1.46418", \
                            "0.0925739, 0.105182, 0.133633, 0.197685, 0.349047, 0.692792, 1.46418", \
                            "0.109601, 0.120524, 0.145744, 0.20466, 0.350581, 0.692791, 1.46418", \
                            "0.159358, 0.171798, 0.198546, 0.255128, 0.384885, 0.702963, 1.46418", \
                            "0.2586, 0.272262, 0.301366, 0.369658, 0.509025, 0.800324, 1.49775");
                }
                cell_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0554156, 0.0602512, 0.0707473, 0.0933384, 0.142214, 0.249561, 0.488247", \
                            "0.059703, 0.0645514, 0.0750693, 0.0976895, 0.146589, 0.253952, 0.492648", \
                            "0.0686355, 0.0735116, 0.0840867, 0.106786, 0.15577, 0.263194, 0.501923", \
                            "0.0885628, 0.0936848, 0.104527, 0.127236, 0.17643, 0.28405, 0.522902", \
                            "0.122388, 0.128977, 0.142668, 0.169977, 0.223336, 0.331755, 0.571051", \
                            "0.166796, 0.176534, 0.196675, 0.235985, 0.307855, 0.436249, 0.6813", \
                            "0.212872, 0.227459, 0.257736, 0.317028, 0.425027, 0.608741, 0.91445");
                }
                fall_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0527921, 0.0583117, 0.0708019, 0.0990148, 0.162603, 0.305943, 0.628449", \
                            "0.0525576, 0.0581261, 0.0706822, 0.0989556, 0.162587, 0.305943, 0.62845", \
                            "0.052231, 0.0577043, 0.0701932, 0.0987587, 0.162553, 0.305941, 0.62845", \
                            "0.0580539, 0.0628353, 0.0740997, 0.100607, 0.162627, 0.305929, 0.62845", \
                            "0.0799519, 0.084915, 0.0958359, 0.119764, 0.174122, 0.30862, 0.628448", \
                            "0.125262, 0.131488, 0.144771, 0.172188, 0.22789, 0.346061, 0.638987", \
                            "0.209403, 0.218174, 0.236555, 0.273257, 0.343179, 0.474802, 0.739608");
                }
                receiver_capacitance1_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00217247, 0.00217398, 0.00217626, 0.00217887, 0.00218104, 0.00218242, 0.00218315", \
                            "0.00232545, 0.00232714, 0.00232995, 0.00233361, 0.00233704, 0.00233943, 0.00234078", \
                            "0.00241551, 0.00241689, 0.00241942, 0.00242317, 0.00242727, 0.00243051, 0.00243249", \
                            "0.00249405, 0.00249482, 0.00249634, 0.00249892, 0.00250229, 0.00250537, 0.0025075", \
                            "0.00258057, 0.00258091, 0.00258161, 0.0025829, 0.0025849, 0.00258726, 0.00258931", \
                            "0.00263397, 0.00263138, 0.00262735, 0.00262263, 0.00261793, 0.00261505, 0.00261405", \
                            "0.00268524, 0.00268217, 0.00267589, 0.00266469, 0.0026501, 0.00263659, 0.00262697");
                }
                receiver_capacitance2_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00258927, 0.00259107, 0.00259413, 0.00259814, 0.00260186, 0.00260446, 0.00260591", \
                            "0.00271379, 0.00271527, 0.00271776, 0.00272103, 0.00272404, 0.00272617, 0.00272733", \
                            "0.00276002, 0.00275195, 0.00274008, 0.00272789, 0.00271862, 0.00271313, 0.00271034", \
                            "0.00275259, 0.00273874, 0.00271604, 0.00268711, 0.00265973, 0.00263847, 0.00262449", \
                            "0.00287419, 0.0028044, 0.00271206, 0.00264921, 0.00259179, 0.0025471, 0.00251983", \
                            "0.00298071, 0.00298117, 0.00297756, 0.00289926, 0.00266709, 0.00257768, 0.00252032", \
                            "0.00291453, 0.00291868, 0.00292725, 0.00294205, 0.00294497, 0.00272628, 0.00257981");
                }
                receiver_capacitance1_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00214116, 0.00214315, 0.00214705, 0.00215141, 0.00215493, 0.00215713, 0.00215829", \
                            "0.00227626, 0.00227759, 0.00228039, 0.00228408, 0.00228757, 0.00228999, 0.00229135", \
                            "0.00234113, 0.00234178, 0.00234305, 0.00234514, 0.00234766, 0.00234978, 0.00235111", \
                            "0.00237255, 0.0023728, 0.00237326, 0.00237407, 0.00237532, 0.00237673, 0.00237783", \
                            "0.00238803, 0.00238817, 0.00238837, 0.00238861, 0.0023891, 0.00238984, 0.00239059", \
                            "0.00239523, 0.00239544, 0.00239583, 0.00239642, 0.0023971, 0.00239774, 0.0023983", \
                            "0.00242319, 0.00242179, 0.00241918, 0.00241515, 0.0024105, 0.00240675, 0.00240452");
                }
                receiver_capacitance2_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00243695, 0.00243974, 0.00244422, 0.00245005, 0.00245559, 0.00245913, 0.00246098", \
                            "0.00241317, 0.00241489, 0.00241759, 0.00242102, 0.00242423, 0.00242619, 0.00242718", \
                            "0.00239936, 0.00240124, 0.00240411, 0.00240768, 0.00241058, 0.00241211, 0.00241275", \
                            "0.00241956, 0.00241806, 0.00241591, 0.00241382, 0.00241261, 0.00241167, 0.00241099", \
                            "0.00262101, 0.00259191, 0.00254861, 0.00250289, 0.00246424, 0.00243872, 0.00242427", \
                            "0.00296327, 0.00290831, 0.00282164, 0.00271187, 0.00258507, 0.00249929, 0.00245163", \
                            "0.00313387, 0.00313081, 0.00311562, 0.00302335, 0.00281086, 0.00263241, 0.00251555");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0711669, 0.081374, 0.103676, 0.15238, 0.259724, 0.498827, 1.03433", \
                            "0.0738683, 0.0841371, 0.106635, 0.155722, 0.263508, 0.502955, 1.03866", \
                            "0.0822475, 0.0923891, 0.114818, 0.164087, 0.272361, 0.512345, 1.04842", \
                            "0.106158, 0.115451, 0.137051, 0.185716, 0.293851, 0.53423, 1.07081", \
                            "0.150847, 0.164012, 0.190682, 0.241254, 0.347223, 0.586528, 1.123", \
                            "0.212275, 0.231077, 0.269671, 0.343736, 0.47529, 0.713609, 1.24677", \
                            "0.304641, 0.329772, 0.382117, 0.485636, 0.676084, 0.999023, 1.54415");
                }
                rise_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.082922, 0.0966803, 0.127353, 0.195807, 0.349046, 0.692792, 1.46418", \
                            "0.0826438, 0.096493, 0.127274, 0.195794, 0.349046, 0.692792, 1.46418", \
                            "0.0813037, 0.0955473, 0.126839, 0.195717, 0.349044, 0.692792, 1.46418", \
                            "0.0871897, 0.0993268, 0.127566, 0.194495, 0.349011, 0.692792, 1.46418", \
                            "0.119307, 0.132312, 0.156465, 0.212258, 0.351423, 0.692785, 1.46418", \
                            "0.17138, 0.189017, 0.22439, 0.290846, 0.41242, 0.709176, 1.46418", \
                            "0.258237, 0.282078, 0.330988, 0.424826, 0.59007, 0.870645, 1.51936");
                }
                cell_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0292903, 0.0337568, 0.0435391, 0.0650077, 0.112549, 0.218649, 0.456417", \
                            "0.0335354, 0.0380645, 0.0479687, 0.0696042, 0.11729, 0.223483, 0.4613", \
                            "0.0440386, 0.0484427, 0.0582702, 0.0800094, 0.12789, 0.234242, 0.472152", \
                            "0.0599643, 0.0668587, 0.0802458, 0.104334, 0.152108, 0.25861, 0.496646", \
                            "0.0782812, 0.0886584, 0.108984, 0.145707, 0.207284, 0.315017, 0.552967", \
                            "0.0956145, 0.110893, 0.140971, 0.195988, 0.289344, 0.438446, 0.683952", \
                            "0.100654, 0.123, 0.166988, 0.24819, 0.387066, 0.612041, 0.961675");
                }
                fall_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0342123, 0.0400175, 0.0529707, 0.0817716, 0.145783, 0.288768, 0.609385", \
                            "0.0340866, 0.0399343, 0.0529302, 0.0817555, 0.14578, 0.288768, 0.609385", \
                            "0.0368177, 0.041703, 0.0533975, 0.0815826, 0.145751, 0.288767, 0.609385", \
                            "0.0524313, 0.0568469, 0.0656973, 0.0882325, 0.146447, 0.288754, 0.609385", \
                            "0.0824169, 0.0879907, 0.0997341, 0.123344, 0.170629, 0.294034, 0.609383", \
                            "0.137257, 0.144674, 0.160449, 0.192106, 0.251275, 0.359657, 0.627404", \
                            "0.239005, 0.249179, 0.270876, 0.314432, 0.396041, 0.539903, 0.789748");
                }
                receiver_capacitance1_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00200242, 0.00203151, 0.00207214, 0.0021141, 0.00214586, 0.00216478, 0.0021745", \
                            "0.0021733, 0.0021953, 0.0022295, 0.00226892, 0.00230157, 0.00232246, 0.00233352", \
                            "0.0022987, 0.00230833, 0.00232649, 0.00235257, 0.00237821, 0.00239653, 0.00240726", \
                            "0.0024099, 0.00240772, 0.00240708, 0.00241194, 0.00242256, 0.00243343, 0.00244104", \
                            "0.00251014, 0.00250043, 0.00248577, 0.00246985, 0.00245974, 0.00245767, 0.00245919", \
                            "0.00259812, 0.00258501, 0.00256336, 0.00253457, 0.00250559, 0.00248503, 0.00247501", \
                            "0.00267987, 0.00266172, 0.00263501, 0.00260208, 0.00256354, 0.0025244, 0.00249729");
                }
                receiver_capacitance2_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00235902, 0.00236696, 0.0023792, 0.00238205, 0.00238624, 0.00238139, 0.00237738", \
                            "0.00248883, 0.00245412, 0.00240573, 0.00236044, 0.00232171, 0.00229659, 0.00228334", \
                            "0.0026153, 0.00255563, 0.00247136, 0.00238033, 0.00230751, 0.00226108, 0.00223647", \
                            "0.00287053, 0.00276423, 0.00261866, 0.00246635, 0.00234492, 0.00226771, 0.00222496", \
                            "0.0033883, 0.00330111, 0.00298583, 0.00269193, 0.00246819, 0.00232586, 0.00224714", \
                            "0.00331517, 0.00333448, 0.00336208, 0.00327153, 0.00275506, 0.00247441, 0.002318", \
                            "0.00320412, 0.0032313, 0.00327149, 0.0033211, 0.00334176, 0.00280604, 0.00248225");
                }
                receiver_capacitance1_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00200278, 0.00201575, 0.00203802, 0.00206869, 0.00209429, 0.00211002, 0.00211823", \
                            "0.00217145, 0.00217784, 0.00219303, 0.00221391, 0.00223334, 0.00224736, 0.00225533", \
                            "0.00228031, 0.00228122, 0.00228435, 0.00229161, 0.00230194, 0.00231105, 0.00231723", \
                            "0.00234726, 0.00234483, 0.00234152, 0.00233858, 0.00233845, 0.00234112, 0.00234412", \
                            "0.0023904, 0.00238688, 0.00238091, 0.00237275, 0.00236453, 0.00235929, 0.00235763", \
                            "0.00242017, 0.00241637, 0.00240977, 0.00239997, 0.002388, 0.00237664, 0.00236877", \
                            "0.00244302, 0.00243925, 0.0024326, 0.00242262, 0.00240973, 0.00239536, 0.00238225");
                }
                receiver_capacitance2_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0023495, 0.00235174, 0.00235555, 0.00235639, 0.00234906, 0.00234563, 0.00234228", \
                            "0.00236696, 0.00235367, 0.00233477, 0.00231434, 0.00229728, 0.00228336, 0.00227708", \
                            "0.0023833, 0.00235931, 0.00232664, 0.0022909, 0.00226041, 0.00224048, 0.00222911", \
                            "0.00250741, 0.00245461, 0.00238492, 0.00231617, 0.00226358, 0.00222988, 0.00221087", \
                            "0.00283649, 0.00272375, 0.0025785, 0.00243177, 0.00232082, 0.0022536, 0.00221721", \
                            "0.0034093, 0.00334712, 0.00309918, 0.00270806, 0.00247391, 0.00232808, 0.00225063", \
                            "0.00348566, 0.00348488, 0.00346739, 0.00337598, 0.00282523, 0.00250385, 0.00233467");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0810687, 0.0905061, 0.111284, 0.156985, 0.25793, 0.495637, 1.03168", \
                            "0.0843278, 0.0938255, 0.114729, 0.160631, 0.261798, 0.499621, 1.03578", \
                            "0.0933354, 0.102812, 0.123734, 0.169766, 0.271186, 0.509191, 1.04556", \
                            "0.116943, 0.126067, 0.146598, 0.192293, 0.293589, 0.531616, 1.06823", \
                            "0.167388, 0.178772, 0.202282, 0.248163, 0.347868, 0.584799, 1.12105", \
                            "0.238085, 0.254439, 0.288478, 0.355216, 0.476757, 0.712888, 1.24577", \
                            "0.342422, 0.364499, 0.411101, 0.504836, 0.680584, 0.99954, 1.54433");
                }
                rise_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0917666, 0.104669, 0.133434, 0.197664, 0.349609, 0.693726, 1.46603", \
                            "0.09155, 0.104522, 0.133369, 0.197652, 0.349608, 0.693726, 1.46603", \
                            "0.0903856, 0.103688, 0.132979, 0.197579, 0.349606, 0.693726, 1.46603", \
                            "0.0935917, 0.105449, 0.132684, 0.19632, 0.349566, 0.693725, 1.46603", \
                            "0.124145, 0.135791, 0.158398, 0.213142, 0.352217, 0.693718, 1.46603", \
                            "0.178326, 0.194396, 0.226863, 0.290967, 0.413303, 0.710398, 1.46603", \
                            "0.264686, 0.287417, 0.333788, 0.422663, 0.589184, 0.87133, 1.51987");
                }
                cell_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0346326, 0.0391531, 0.0489843, 0.0704633, 0.117961, 0.224031, 0.461783", \
                            "0.0388448, 0.0434524, 0.0534278, 0.0750669, 0.122694, 0.228843, 0.466638", \
                            "0.0476334, 0.0522979, 0.0624173, 0.0842963, 0.132155, 0.238462, 0.476346", \
                            "0.0626111, 0.0686156, 0.0807257, 0.104481, 0.152807, 0.259459, 0.497553", \
                            "0.0821894, 0.0911367, 0.108658, 0.140676, 0.197829, 0.307016, 0.545714", \
                            "0.101057, 0.114825, 0.141733, 0.190402, 0.272436, 0.408191, 0.655768", \
                            "0.107097, 0.128154, 0.16938, 0.243959, 0.369068, 0.568442, 0.884694");
                }
                fall_transition ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.0350814, 0.0407713, 0.053521, 0.0820422, 0.145841, 0.28877, 0.609385", \
                            "0.0350602, 0.0407566, 0.053511, 0.0820378, 0.145839, 0.28877, 0.609385", \
                            "0.0362186, 0.041529, 0.0537401, 0.0820389, 0.145842, 0.28877, 0.609385", \
                            "0.0458634, 0.0504777, 0.0606437, 0.085803, 0.146553, 0.288774, 0.609385", \
                            "0.069561, 0.0744813, 0.0852859, 0.108752, 0.161032, 0.292502, 0.609386", \
                            "0.117319, 0.123154, 0.135975, 0.163029, 0.218003, 0.33375, 0.621288", \
                            "0.208731, 0.216097, 0.232517, 0.267073, 0.335131, 0.465005, 0.726306");
                }
                receiver_capacitance1_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00206939, 0.00208746, 0.00211252, 0.00213841, 0.0021579, 0.00216952, 0.00217549", \
                            "0.00223494, 0.00224911, 0.00227083, 0.00229553, 0.00231601, 0.00232915, 0.0023361", \
                            "0.00235628, 0.00236392, 0.00237734, 0.00239554, 0.00241269, 0.00242476, 0.00243189", \
                            "0.00246657, 0.00246911, 0.00247425, 0.00248313, 0.00249421, 0.00250353, 0.00250947", \
                            "0.00257057, 0.0025716, 0.00257346, 0.00257661, 0.00258157, 0.00258736, 0.00259195", \
                            "0.0026686, 0.00266119, 0.0026498, 0.00263629, 0.00262508, 0.0026191, 0.00261749", \
                            "0.00273768, 0.00273031, 0.00271832, 0.00269905, 0.00267243, 0.0026484, 0.00263402");
                }
                receiver_capacitance2_rise ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00259487, 0.00260599, 0.00262118, 0.00262492, 0.00262915, 0.00262611, 0.0026231", \
                            "0.00278189, 0.00278696, 0.00279091, 0.0027827, 0.00277312, 0.00276206, 0.00275508", \
                            "0.00292183, 0.00289307, 0.00285061, 0.00280375, 0.00276554, 0.00274066, 0.00272734", \
                            "0.00299562, 0.00293798, 0.00285903, 0.00277593, 0.00270839, 0.00266454, 0.00263913", \
                            "0.00325183, 0.0031981, 0.0030288, 0.00280538, 0.00266978, 0.00258553, 0.00253799", \
                            "0.00312973, 0.00314258, 0.00315997, 0.00313078, 0.00283016, 0.00263977, 0.00255093", \
                            "0.00303235, 0.00304304, 0.00306034, 0.00308828, 0.00311615, 0.00288153, 0.00263301");
                }
                receiver_capacitance1_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00211117, 0.00211729, 0.00212639, 0.00213648, 0.00214461, 0.00214967, 0.00215233", \
                            "0.00225896, 0.00226226, 0.00226801, 0.00227567, 0.00228294, 0.00228798, 0.00229081", \
                            "0.00233848, 0.00233883, 0.00234001, 0.00234275, 0.00234667, 0.00235022, 0.00235252", \
                            "0.00238336, 0.00238209, 0.00238014, 0.00237814, 0.00237727, 0.00237775, 0.00237863", \
                            "0.00241426, 0.00241209, 0.00240824, 0.00240268, 0.00239675, 0.00239248, 0.00239054", \
                            "0.00243665, 0.00243438, 0.00243013, 0.00242333, 0.00241464, 0.00240595, 0.00239968", \
                            "0.00245384, 0.00245171, 0.00244771, 0.00244108, 0.00243168, 0.00242063, 0.00241032");
                }
                receiver_capacitance2_fall ("cs_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.000579711, 0.00130141, 0.00292156, 0.00655868, 0.0147237, 0.0330537, 0.074203");
                    values ("0.00234219, 0.00234771, 0.00235699, 0.00236848, 0.00237842, 0.00238477, 0.00238812", \
                            "0.00234386, 0.0023388, 0.00233219, 0.00232621, 0.00232249, 0.00232062, 0.00231973", \
                            "0.00237086, 0.00235718, 0.00233618, 0.0023119, 0.00229081, 0.00227738, 0.00227062", \
                            "0.00246711, 0.00243797, 0.00239412, 0.0023434, 0.00229956, 0.00226999, 0.00225306", \
                            "0.00268275, 0.00263577, 0.00255442, 0.00245101, 0.00235844, 0.0022963, 0.00226099", \
                            "0.00318467, 0.00311122, 0.00288529, 0.00267159, 0.00250592, 0.00237266, 0.00229619", \
                            "0.00329549, 0.0032941, 0.00326558, 0.00318569, 0.00276174, 0.00254643, 0.00238334");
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
