/* Written by muster_card.cells.liberty from characterisation data in build/char/sky130/kit/tt
   (the kit models, sources 40b92586b2022e3e487de20a46aa66ab798eeb4e2fd7826c42c6750efcf2acc3).
   Units, thresholds, conditions, driver waveform and templates come from sky130_fd_sc_hd__tt_025C_1v80. */
library ("muster_card_sky130_kit_tt") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_max_transition : 1.5;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    voltage_map (VSS, 0);
    voltage_map (KAPWR, 1.8);
    voltage_map (LOWLVPWR, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VPWR, 1.8);
    voltage_map (VPWRIN, 1.8);
    lu_table_template ("del_1_18_20") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
    }
    power_lut_template ("power_outputs_18_20") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0, 0.5, 1");
        driver_waveform_name : "ramp";
        values ("0, 0.008333333, 0.01666667", \
            "0, 0.01920882, 0.03841763", \
            "0, 0.04427744, 0.08855488", \
            "0, 0.1020621, 0.2041242", \
            "0, 0.235259, 0.470518", \
            "0, 0.4166667, 0.8333333", \
            "0, 0.5422857, 1.084571", \
            "0, 1.25, 2.5");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        cell_leakage_power : 0.005905624;
        leakage_power () {
            when : "!A";
            value : 0.0009000597;
        }
        leakage_power () {
            when : "A";
            value : 0.01091119;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.008223547;
            rise_capacitance : 0.008226798;
            fall_capacitance : 0.008220296;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.56;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_18_20") {
                    index_1 ("0.01, 0.02305, 0.03809, 0.05313, 0.070473, 0.087815, 0.1225, 0.16245, 0.2024, 0.24235, 0.2823, 0.3744, 0.4665, 0.6507, 0.86302, 1.0754, 1.2877, 1.5");
                    index_2 ("0.0005, 0.0010555, 0.001611, 0.0025063, 0.0034015, 0.005192, 0.0080765, 0.010961, 0.013845, 0.01673, 0.026027, 0.035325, 0.044622, 0.05392, 0.08389, 0.11386, 0.1738, 0.27035, 0.3669, 0.56");
                    values ("0.01387115, 0.01512966, 0.01636695, 0.0183297, 0.02024599, 0.02397689, 0.02979887, 0.03544739, 0.04100251, 0.04651423, 0.06401347, 0.08132252, 0.09855843, 0.1157757, 0.1710995, 0.2263228, 0.3366712, 0.5144224, 0.6920508, 1.047428", \
                        "0.01991339, 0.02104495, 0.02217816, 0.02399694, 0.02578416, 0.02935986, 0.03506457, 0.04068683, 0.04622827, 0.05177053, 0.06937235, 0.08678413, 0.1041079, 0.1213913, 0.1768328, 0.2321277, 0.3425913, 0.5203859, 0.6980719, 1.053474", \
                        "0.02540432, 0.02709175, 0.02862039, 0.03085582, 0.03274182, 0.03620005, 0.04177402, 0.04729563, 0.05281639, 0.05830231, 0.07588047, 0.09331844, 0.110683, 0.1279766, 0.183526, 0.2388781, 0.3494386, 0.5272502, 0.7050216, 1.060429", \
                        "0.02992949, 0.03194625, 0.03378425, 0.03644134, 0.0388307, 0.04307376, 0.04869147, 0.05417554, 0.05961534, 0.06508855, 0.0825794, 0.1000282, 0.1173738, 0.1346968, 0.1902863, 0.2456806, 0.3562732, 0.5341513, 0.7118713, 1.06736", \
                        "0.03453207, 0.03690023, 0.03903264, 0.04214461, 0.0449369, 0.04986689, 0.05658844, 0.06222393, 0.06765351, 0.0730608, 0.09049556, 0.1078636, 0.1252247, 0.1425343, 0.1981323, 0.2535615, 0.3642254, 0.5421215, 0.7199281, 1.07543", \
                        "0.03865807, 0.04134584, 0.04378022, 0.04729548, 0.05046342, 0.05600957, 0.06358283, 0.07006716, 0.07573588, 0.08113245, 0.09847404, 0.1158295, 0.1331435, 0.1504229, 0.2060404, 0.2614959, 0.3721635, 0.5501317, 0.7279775, 1.08336", \
                        "0.0459836, 0.04923334, 0.05218946, 0.05645388, 0.06027702, 0.06699121, 0.07609518, 0.08385075, 0.09074131, 0.09698278, 0.1146416, 0.1318927, 0.1491578, 0.1663976, 0.2219675, 0.2774084, 0.3881148, 0.566102, 0.7439814, 1.099464", \
                        "0.05342669, 0.05725156, 0.06073372, 0.06574279, 0.07024198, 0.07814287, 0.08881957, 0.09791184, 0.1059384, 0.1132127, 0.13327, 0.1505731, 0.1677406, 0.1849809, 0.2404513, 0.2958698, 0.4065271, 0.5846179, 0.762522, 1.117988", \
                        "0.06021662, 0.06452132, 0.06843598, 0.07412554, 0.0792273, 0.08820002, 0.1003113, 0.1106294, 0.1196982, 0.1279271, 0.1504831, 0.1693394, 0.1864656, 0.2036503, 0.2590148, 0.314399, 0.4250454, 0.6030647, 0.7809937, 1.136664", \
                        "0.06655924, 0.0712878, 0.07562566, 0.0818883, 0.08752429, 0.09745815, 0.1109077, 0.1223289, 0.1323922, 0.1414772, 0.166398, 0.1871365, 0.2052744, 0.2224226, 0.2776988, 0.3329986, 0.443597, 0.6216139, 0.7996077, 1.155222", \
                        "0.07256953, 0.07769115, 0.08236601, 0.08917226, 0.09530941, 0.1061151, 0.1207902, 0.1332494, 0.144237, 0.1541732, 0.1812971, 0.2038354, 0.2234906, 0.2412033, 0.2963749, 0.3516509, 0.4622554, 0.6402457, 0.8181141, 1.173782", \
                        "0.08564363, 0.09152302, 0.0968983, 0.1047674, 0.1118887, 0.1244618, 0.1416563, 0.1562762, 0.1691987, 0.180842, 0.2126817, 0.2390249, 0.261955, 0.282492, 0.3397262, 0.3948373, 0.5052298, 0.6832029, 0.8610335, 1.21672", \
                        "0.09795684, 0.1044355, 0.1104057, 0.1191479, 0.1270803, 0.1412252, 0.1605537, 0.1771285, 0.191758, 0.204945, 0.2410407, 0.2708706, 0.2967345, 0.3199074, 0.3829883, 0.4382005, 0.548409, 0.7262576, 0.9039843, 1.259679", \
                        "0.1212019, 0.1286991, 0.1355937, 0.1458092, 0.1550842, 0.1717264, 0.1946997, 0.2145274, 0.2320984, 0.2479999, 0.2916118, 0.3276379, 0.3588686, 0.3867887, 0.4622906, 0.52454, 0.6350824, 0.8125176, 0.9901926, 1.345747", \
                        "0.1465939, 0.1550129, 0.1628501, 0.1743675, 0.1848737, 0.2038258, 0.2302464, 0.2531203, 0.2735457, 0.2920737, 0.3431217, 0.3854365, 0.4220973, 0.4548544, 0.5432802, 0.615719, 0.7352561, 0.9123805, 1.089912, 1.445056", \
                        "0.1710864, 0.1802542, 0.1888294, 0.2014328, 0.2130569, 0.2339598, 0.2631522, 0.2886439, 0.3114798, 0.3323319, 0.3898641, 0.4376707, 0.4792492, 0.5163577, 0.616475, 0.6983304, 0.8325362, 1.012498, 1.18979, 1.544744", \
                        "0.1949063, 0.2047669, 0.2138971, 0.227567, 0.2400313, 0.2626371, 0.2943705, 0.3221077, 0.347029, 0.369828, 0.4331083, 0.4859575, 0.5319452, 0.5730254, 0.6839353, 0.7745151, 0.922564, 1.112808, 1.289804, 1.644447", \
                        "0.2182439, 0.228765, 0.2384506, 0.2529024, 0.2662799, 0.2903343, 0.3242414, 0.3540157, 0.3808541, 0.4054393, 0.473871, 0.5312328, 0.5812726, 0.6260858, 0.7470061, 0.8457493, 1.006786, 1.212195, 1.390032, 1.744479");
                }
                cell_fall ("del_1_18_20") {
                    index_1 ("0.01, 0.02305, 0.03809, 0.05313, 0.070473, 0.087815, 0.1225, 0.16245, 0.2024, 0.24235, 0.2823, 0.3744, 0.4665, 0.6507, 0.86302, 1.0754, 1.2877, 1.5");
                    index_2 ("0.0005, 0.0010555, 0.001611, 0.0025063, 0.0034015, 0.005192, 0.0080765, 0.010961, 0.013845, 0.01673, 0.026027, 0.035325, 0.044622, 0.05392, 0.08389, 0.11386, 0.1738, 0.27035, 0.3669, 0.56");
                    values ("0.008767766, 0.009333852, 0.009884504, 0.01075222, 0.01158477, 0.01320183, 0.0157084, 0.01814304, 0.02052386, 0.02291044, 0.0304595, 0.03797856, 0.0454874, 0.05298318, 0.07708973, 0.1011698, 0.149283, 0.2268059, 0.3044143, 0.4595268", \
                        "0.01147648, 0.01242371, 0.01329402, 0.01456059, 0.01570015, 0.0177105, 0.02038571, 0.02283787, 0.02526028, 0.02766039, 0.03527994, 0.04282812, 0.05034109, 0.05785117, 0.08197905, 0.1060884, 0.154263, 0.2318213, 0.3093109, 0.4644459", \
                        "0.01320339, 0.01444179, 0.01558278, 0.01723452, 0.01874111, 0.02139607, 0.024976, 0.02806611, 0.03078228, 0.03325175, 0.04087195, 0.04844588, 0.05597949, 0.06347759, 0.08762774, 0.1117389, 0.1598989, 0.2374418, 0.3150848, 0.4701117", \
                        "0.01426339, 0.01574838, 0.01711084, 0.01909908, 0.02089232, 0.02406325, 0.02840217, 0.03209422, 0.03536146, 0.03835773, 0.04655081, 0.05411539, 0.06163892, 0.06917682, 0.09330307, 0.1174435, 0.1655999, 0.2431874, 0.3207354, 0.4757668", \
                        "0.01499662, 0.01675248, 0.01833286, 0.02065794, 0.02275184, 0.02646012, 0.03150425, 0.03584152, 0.03964532, 0.0431219, 0.05270035, 0.06070903, 0.06822905, 0.07573362, 0.09987323, 0.1239643, 0.1721669, 0.2497651, 0.327346, 0.4823974", \
                        "0.01539258, 0.01738089, 0.01916444, 0.02178812, 0.02416457, 0.02832609, 0.03404631, 0.03891125, 0.04324289, 0.04715893, 0.0579067, 0.06695207, 0.07484468, 0.08233756, 0.1064937, 0.1305711, 0.178786, 0.2563477, 0.3339053, 0.4890289", \
                        "0.01549623, 0.01787043, 0.02005334, 0.0231954, 0.02604934, 0.031092, 0.03793427, 0.04383496, 0.04901123, 0.05370896, 0.06665613, 0.07740587, 0.08681299, 0.09532506, 0.1197681, 0.1438596, 0.1919727, 0.2695747, 0.3471038, 0.5022032", \
                        "0.01485489, 0.01762707, 0.02018678, 0.02388995, 0.02722495, 0.0331103, 0.04117506, 0.04801319, 0.05406902, 0.05958826, 0.07469968, 0.08727614, 0.09820968, 0.108084, 0.1351135, 0.1591622, 0.2072242, 0.2848125, 0.362323, 0.5174095", \
                        "0.01364431, 0.01680731, 0.01969791, 0.02390371, 0.02765699, 0.03432692, 0.04343103, 0.05116536, 0.05802765, 0.0642677, 0.08133231, 0.09550402, 0.1078706, 0.1189772, 0.1492479, 0.1745251, 0.2225375, 0.3000141, 0.3775469, 0.532602", \
                        "0.01205513, 0.01558196, 0.0187453, 0.02341441, 0.02758024, 0.03494745, 0.04499821, 0.05361494, 0.0611827, 0.06807244, 0.08692255, 0.1026029, 0.1162191, 0.1284703, 0.1618684, 0.1893986, 0.2379555, 0.3153138, 0.3927829, 0.5477135", \
                        "0.01017808, 0.01401133, 0.01746691, 0.02253002, 0.02708591, 0.03512446, 0.04608424, 0.05545024, 0.06369627, 0.07117018, 0.09173964, 0.108753, 0.1236014, 0.1369217, 0.1731216, 0.203155, 0.2532768, 0.3306245, 0.4081029, 0.5630673", \
                        "0.005084043, 0.009527264, 0.01361043, 0.01952218, 0.02486871, 0.03425303, 0.04707852, 0.05802754, 0.06775295, 0.07648188, 0.1005382, 0.120489, 0.137832, 0.1533722, 0.1956821, 0.2304922, 0.2879353, 0.366129, 0.4433466, 0.5982374", \
                        "-0.0007681359, 0.004258825, 0.00882232, 0.01549377, 0.02149441, 0.0321565, 0.04664378, 0.05900181, 0.06998113, 0.07985081, 0.1070583, 0.1295941, 0.1492035, 0.166763, 0.2144233, 0.2537206, 0.318263, 0.4017206, 0.4787888, 0.6334784", \
                        "-0.01395966, -0.00797227, -0.002477926, 0.005509419, 0.01270615, 0.02539858, 0.04280857, 0.05772412, 0.07091282, 0.08280958, 0.1155413, 0.1426801, 0.1663296, 0.1874431, 0.2446592, 0.2917463, 0.3690663, 0.4680456, 0.5501677, 0.7044254", \
                        "-0.03070844, -0.02375959, -0.01741884, -0.008113237, 0.0002720298, 0.01505424, 0.03529593, 0.05265812, 0.06804499, 0.08199808, 0.1203076, 0.1521466, 0.1797429, 0.2044363, 0.2714694, 0.326412, 0.4164257, 0.5315937, 0.6264759, 0.7862749", \
                        "-0.04842306, -0.04069513, -0.03358875, -0.02322897, -0.01385622, 0.002841582, 0.02553688, 0.04516514, 0.06247798, 0.07820851, 0.1215272, 0.1574327, 0.1886473, 0.2166054, 0.2923517, 0.3543308, 0.4560621, 0.5856707, 0.6922081, 0.8683258", \
                        "-0.06683093, -0.05834395, -0.05062982, -0.03927459, -0.028998, -0.01068705, 0.0142905, 0.03581982, 0.05494791, 0.07229378, 0.1200984, 0.1598044, 0.1942559, 0.225161, 0.3089179, 0.3774404, 0.4896397, 0.6326549, 0.7502195, 0.9433569", \
                        "-0.08572916, -0.07663997, -0.06831328, -0.05611966, -0.04495018, -0.02522733, 0.001909253, 0.02521015, 0.0459505, 0.06473643, 0.1167109, 0.1598733, 0.1973958, 0.2310637, 0.3222229, 0.3969226, 0.5189398, 0.6744153, 0.8021128, 1.011359");
                }
                rise_transition ("del_1_18_20") {
                    index_1 ("0.01, 0.02305, 0.03809, 0.05313, 0.070473, 0.087815, 0.1225, 0.16245, 0.2024, 0.24235, 0.2823, 0.3744, 0.4665, 0.6507, 0.86302, 1.0754, 1.2877, 1.5");
                    index_2 ("0.0005, 0.0010555, 0.001611, 0.0025063, 0.0034015, 0.005192, 0.0080765, 0.010961, 0.013845, 0.01673, 0.026027, 0.035325, 0.044622, 0.05392, 0.08389, 0.11386, 0.1738, 0.27035, 0.3669, 0.56");
                    values ("0.007361892, 0.008813504, 0.01028735, 0.01265126, 0.0150076, 0.01972312, 0.02730971, 0.0348905, 0.04246754, 0.05005553, 0.07442313, 0.09886346, 0.1232552, 0.1475814, 0.226289, 0.3048962, 0.4620901, 0.7153819, 0.9686406, 1.475059", \
                        "0.008480662, 0.00957607, 0.01077724, 0.01282704, 0.01501777, 0.01972326, 0.02731975, 0.03488398, 0.04247217, 0.05005017, 0.07440243, 0.0988693, 0.1232188, 0.1476523, 0.2261947, 0.3049169, 0.4621784, 0.7153666, 0.9687085, 1.475351", \
                        "0.01216057, 0.01287474, 0.01371884, 0.01531906, 0.01706981, 0.02092991, 0.02768113, 0.03490057, 0.04245455, 0.05003438, 0.07445551, 0.09884479, 0.1232569, 0.1476421, 0.226203, 0.3049119, 0.462149, 0.7153903, 0.9688216, 1.475453", \
                        "0.01435947, 0.01578364, 0.01713713, 0.01878131, 0.02017013, 0.02344992, 0.02944857, 0.03609844, 0.04302769, 0.05017367, 0.07448402, 0.09885874, 0.1232545, 0.1476477, 0.2262843, 0.304875, 0.462089, 0.7155338, 0.9687019, 1.475532", \
                        "0.01682191, 0.01844252, 0.01990063, 0.02206874, 0.02404286, 0.02716603, 0.03242287, 0.0383924, 0.04473721, 0.05149606, 0.07454934, 0.0988529, 0.1232888, 0.1476483, 0.2262964, 0.3048349, 0.4621929, 0.7155245, 0.9685436, 1.475451", \
                        "0.01919368, 0.02102106, 0.02263731, 0.02496378, 0.02710484, 0.03102205, 0.03597118, 0.04133853, 0.04725812, 0.05354209, 0.07553051, 0.09893499, 0.123285, 0.1476705, 0.2262995, 0.3049298, 0.4621906, 0.7154695, 0.9688192, 1.475318", \
                        "0.02361108, 0.02573894, 0.02761953, 0.03039534, 0.03284347, 0.03727867, 0.04352025, 0.04862592, 0.05371796, 0.05924227, 0.07914837, 0.1009326, 0.1239248, 0.1476056, 0.2262906, 0.3048505, 0.4620515, 0.7155243, 0.9686189, 1.475081", \
                        "0.02817054, 0.03064589, 0.0328849, 0.03610261, 0.03898533, 0.04401472, 0.05095526, 0.05710147, 0.06261712, 0.06745239, 0.08519265, 0.1053111, 0.1268636, 0.1493439, 0.2263432, 0.3048733, 0.4622285, 0.7154098, 0.9685992, 1.475142", \
                        "0.03225586, 0.03506549, 0.03758819, 0.04130161, 0.04452641, 0.05021523, 0.05796916, 0.06463866, 0.07066768, 0.07625516, 0.09265799, 0.1113557, 0.131622, 0.1530577, 0.2270116, 0.3049463, 0.462213, 0.7153811, 0.9688362, 1.475486", \
                        "0.0360134, 0.0391037, 0.04198471, 0.0460421, 0.04966226, 0.05597895, 0.06452503, 0.07176954, 0.07826399, 0.08428879, 0.1011226, 0.1184106, 0.1374598, 0.157791, 0.2289474, 0.3050763, 0.4622099, 0.7153279, 0.9686605, 1.475344", \
                        "0.03951382, 0.0429537, 0.04606285, 0.0505395, 0.05452201, 0.06143933, 0.07070502, 0.07857996, 0.08555947, 0.09198589, 0.1100294, 0.1262531, 0.1441796, 0.163637, 0.232108, 0.3061606, 0.4622835, 0.7155495, 0.9687975, 1.475085", \
                        "0.04687387, 0.05092043, 0.0545637, 0.05990772, 0.0645963, 0.07278982, 0.08373504, 0.09296836, 0.1010355, 0.1084223, 0.1289051, 0.1464597, 0.1626226, 0.179799, 0.2427883, 0.3124472, 0.4627855, 0.715416, 0.9688339, 1.475142", \
                        "0.05359367, 0.05814244, 0.06227613, 0.06828374, 0.07368215, 0.08306186, 0.09559531, 0.106059, 0.1151991, 0.1234975, 0.1462762, 0.1654872, 0.1829019, 0.198949, 0.2569358, 0.3223962, 0.4664353, 0.7155769, 0.9686328, 1.475207", \
                        "0.06594266, 0.07120609, 0.07614156, 0.08327204, 0.08970734, 0.1011327, 0.1164745, 0.129323, 0.1405941, 0.1505525, 0.1779113, 0.2004574, 0.2203802, 0.2387258, 0.29194, 0.3502367, 0.4825614, 0.7185122, 0.9690436, 1.475675", \
                        "0.07921893, 0.0851875, 0.09054772, 0.09881016, 0.1062139, 0.1193898, 0.1374776, 0.1528148, 0.166175, 0.1780952, 0.2103831, 0.2367152, 0.2596783, 0.2803514, 0.3382503, 0.3908785, 0.5111618, 0.7327219, 0.9719527, 1.475234", \
                        "0.09198576, 0.09824918, 0.1042423, 0.1132295, 0.1213839, 0.1360397, 0.1564315, 0.1738402, 0.189073, 0.2028074, 0.2397435, 0.2697616, 0.2955955, 0.3188604, 0.3826358, 0.4369037, 0.5475004, 0.7553243, 0.9843012, 1.475855", \
                        "0.1043325, 0.1110044, 0.1173911, 0.1268898, 0.1356942, 0.1517076, 0.173858, 0.1932107, 0.2100982, 0.2253147, 0.2665785, 0.3000846, 0.3289201, 0.3544446, 0.4241185, 0.4829263, 0.5890969, 0.7844846, 1.004017, 1.480292", \
                        "0.1164473, 0.1234104, 0.1301223, 0.1401217, 0.1494961, 0.1665234, 0.1903942, 0.211113, 0.2297394, 0.2464085, 0.2916803, 0.3285238, 0.3599935, 0.3879629, 0.4633301, 0.5265296, 0.6342297, 0.8188566, 1.028843, 1.490383");
                }
                fall_transition ("del_1_18_20") {
                    index_1 ("0.01, 0.02305, 0.03809, 0.05313, 0.070473, 0.087815, 0.1225, 0.16245, 0.2024, 0.24235, 0.2823, 0.3744, 0.4665, 0.6507, 0.86302, 1.0754, 1.2877, 1.5");
                    index_2 ("0.0005, 0.0010555, 0.001611, 0.0025063, 0.0034015, 0.005192, 0.0080765, 0.010961, 0.013845, 0.01673, 0.026027, 0.035325, 0.044622, 0.05392, 0.08389, 0.11386, 0.1738, 0.27035, 0.3669, 0.56");
                    values ("0.003144976, 0.00362854, 0.004135541, 0.005018871, 0.005964863, 0.007863923, 0.01092088, 0.01396373, 0.01701051, 0.02008246, 0.02992085, 0.03976265, 0.04961652, 0.05944335, 0.09113794, 0.1228548, 0.186303, 0.2885975, 0.3907853, 0.5950026", \
                        "0.005328632, 0.005958841, 0.006535021, 0.007382436, 0.008111111, 0.009425009, 0.01185528, 0.01450941, 0.0173034, 0.02017964, 0.02992732, 0.03977779, 0.0496201, 0.05944961, 0.09114601, 0.122856, 0.1862104, 0.2884066, 0.3907465, 0.5950938", \
                        "0.007353307, 0.008141259, 0.008874613, 0.009929853, 0.01089162, 0.01264024, 0.01502368, 0.01715822, 0.01947589, 0.02195189, 0.03064188, 0.03992129, 0.04959979, 0.05946564, 0.09114524, 0.122912, 0.186377, 0.2885357, 0.3905601, 0.5949708", \
                        "0.009211607, 0.01015372, 0.01100928, 0.0122472, 0.01338325, 0.01539357, 0.01820377, 0.0206303, 0.02281, 0.02493219, 0.0326674, 0.04118308, 0.05028822, 0.05969796, 0.09119829, 0.1229292, 0.1863951, 0.2885593, 0.3907087, 0.5951194", \
                        "0.01118706, 0.01229731, 0.01328196, 0.01473689, 0.01602856, 0.01833379, 0.02149707, 0.02430691, 0.02682199, 0.02912306, 0.0360296, 0.04375549, 0.05217136, 0.06096641, 0.09126458, 0.1229278, 0.1863912, 0.2884113, 0.3905576, 0.5948775", \
                        "0.01302762, 0.0142755, 0.01541959, 0.017034, 0.01851267, 0.02105099, 0.0246261, 0.02768323, 0.03041847, 0.0329545, 0.04009151, 0.04714296, 0.05493309, 0.06318145, 0.09209789, 0.1228623, 0.1863508, 0.2884519, 0.3906958, 0.5948804", \
                        "0.01640487, 0.01793954, 0.01928728, 0.02127599, 0.02300019, 0.02609848, 0.0302662, 0.03381201, 0.03704056, 0.04001304, 0.04827917, 0.0553968, 0.06208547, 0.06946272, 0.09570141, 0.1245992, 0.1864041, 0.2884429, 0.390497, 0.5948749", \
                        "0.01999289, 0.02178395, 0.02339423, 0.0256961, 0.02773748, 0.0313253, 0.03614105, 0.04027987, 0.04394839, 0.04735249, 0.05675138, 0.06477767, 0.07193502, 0.07845217, 0.1022633, 0.1289604, 0.1875844, 0.2883892, 0.3905225, 0.5950133", \
                        "0.02332651, 0.02536701, 0.02721421, 0.02980415, 0.03213835, 0.03618423, 0.041621, 0.04620867, 0.05035723, 0.05405923, 0.06451239, 0.07336346, 0.08125491, 0.08850191, 0.1105014, 0.1352462, 0.1907772, 0.2887182, 0.3907548, 0.5949075", \
                        "0.0265293, 0.02877042, 0.0307926, 0.03368667, 0.03624904, 0.04069407, 0.04671891, 0.05175263, 0.05626874, 0.06042598, 0.07181341, 0.0814267, 0.08990294, 0.09774537, 0.1197513, 0.1429689, 0.1955262, 0.2900614, 0.3907997, 0.595149", \
                        "0.02957748, 0.03206139, 0.03424325, 0.03739312, 0.04017696, 0.04505677, 0.0515571, 0.05709313, 0.06198946, 0.0663661, 0.07866692, 0.08905148, 0.09822007, 0.1065071, 0.1299649, 0.1515702, 0.2015664, 0.2927099, 0.390971, 0.5949715", \
                        "0.03632629, 0.03922494, 0.041797, 0.04547585, 0.048746, 0.05438394, 0.06198129, 0.06842224, 0.07413673, 0.07929908, 0.09336616, 0.1053456, 0.1158122, 0.1253466, 0.1517584, 0.1743893, 0.2189404, 0.3033339, 0.3962785, 0.5951268", \
                        "0.04270028, 0.04595577, 0.04885215, 0.05297008, 0.05671039, 0.06309966, 0.07168042, 0.0789546, 0.08535711, 0.09117969, 0.1070234, 0.1202465, 0.1319462, 0.1424314, 0.1716797, 0.1965237, 0.2397015, 0.3176636, 0.4055976, 0.5969193", \
                        "0.05480572, 0.05858832, 0.0620745, 0.06705326, 0.07141596, 0.07912217, 0.08950673, 0.09814418, 0.1059011, 0.1128537, 0.1318688, 0.1476281, 0.161363, 0.1738047, 0.2082096, 0.2370857, 0.2857556, 0.3557713, 0.434238, 0.6111926", \
                        "0.06804716, 0.072368, 0.07630646, 0.08210683, 0.08713599, 0.09620262, 0.1081838, 0.1184917, 0.127478, 0.1354951, 0.1577283, 0.1761093, 0.1921074, 0.2064591, 0.2460193, 0.2790227, 0.3343285, 0.408292, 0.4778684, 0.6399934", \
                        "0.08071615, 0.08555851, 0.08985564, 0.09628041, 0.102086, 0.1120875, 0.1258285, 0.137334, 0.1474399, 0.1566529, 0.1815977, 0.2023565, 0.2203563, 0.2365324, 0.2806389, 0.3174647, 0.3790039, 0.4601939, 0.5295757, 0.6783538", \
                        "0.09300672, 0.09819124, 0.1029881, 0.1098963, 0.1161639, 0.1273101, 0.1423893, 0.1551792, 0.1662053, 0.176487, 0.2039425, 0.226962, 0.246776, 0.2646165, 0.3129566, 0.3533021, 0.4204001, 0.5085744, 0.58346, 0.7233382", \
                        "0.1050438, 0.1105616, 0.1157026, 0.1232483, 0.1299946, 0.1419306, 0.1582789, 0.1720319, 0.1844139, 0.1953028, 0.2253355, 0.250208, 0.2717954, 0.2911322, 0.3436348, 0.3871152, 0.4595497, 0.5540424, 0.6343532, 0.7731986");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_18_20") {
                    index_1 ("0.01, 0.02305, 0.03809, 0.05313, 0.070473, 0.087815, 0.1225, 0.16245, 0.2024, 0.24235, 0.2823, 0.3744, 0.4665, 0.6507, 0.86302, 1.0754, 1.2877, 1.5");
                    index_2 ("0.0005, 0.0010555, 0.001611, 0.0025063, 0.0034015, 0.005192, 0.0080765, 0.010961, 0.013845, 0.01673, 0.026027, 0.035325, 0.044622, 0.05392, 0.08389, 0.11386, 0.1738, 0.27035, 0.3669, 0.56");
                    values ("0.01835586, 0.0185765, 0.01877537, 0.01906003, 0.0193037, 0.01970156, 0.02016869, 0.02048972, 0.02072743, 0.02090134, 0.02125456, 0.02144714, 0.02156652, 0.02164801, 0.02179075, 0.02185798, 0.02191665, 0.02194407, 0.0219446, 0.0219224", \
                        "0.01808077, 0.01820217, 0.01831314, 0.01848227, 0.01863849, 0.01891312, 0.01928303, 0.01958564, 0.01983052, 0.02003839, 0.02051144, 0.02081147, 0.02101453, 0.02116129, 0.02144041, 0.02158336, 0.02172339, 0.02181173, 0.02184279, 0.0218505", \
                        "0.01802345, 0.01810391, 0.01817759, 0.0182889, 0.01839151, 0.01858434, 0.01886641, 0.01910865, 0.01931654, 0.01950158, 0.0199707, 0.02029939, 0.02054296, 0.02072781, 0.02110328, 0.02130921, 0.02152544, 0.02167388, 0.02173499, 0.02177556", \
                        "0.01803606, 0.01809357, 0.01814658, 0.0182306, 0.01830724, 0.01844942, 0.01866142, 0.01886076, 0.01903711, 0.01919612, 0.01962137, 0.01994591, 0.0201935, 0.0203949, 0.02082218, 0.02107318, 0.02134874, 0.02154511, 0.02163717, 0.02170663", \
                        "0.01808721, 0.01812712, 0.01816334, 0.01822398, 0.01828157, 0.01839181, 0.01854532, 0.01870308, 0.01885253, 0.01898546, 0.01935709, 0.019653, 0.0198968, 0.02009811, 0.02055634, 0.02083952, 0.02116555, 0.02141198, 0.02153178, 0.02162922", \
                        "0.01815224, 0.01818198, 0.01820838, 0.01825443, 0.01829508, 0.01837762, 0.01849786, 0.01861171, 0.01873595, 0.01885285, 0.01918221, 0.01945026, 0.01967567, 0.01986903, 0.02033204, 0.02063554, 0.02099663, 0.02128587, 0.02143063, 0.02155912", \
                        "0.01831365, 0.01832227, 0.01833123, 0.01834989, 0.01837161, 0.01842507, 0.01849364, 0.01856523, 0.01863884, 0.01871504, 0.0189721, 0.01919302, 0.01938401, 0.01955419, 0.01999162, 0.0203044, 0.02071147, 0.02105761, 0.02124042, 0.02141938", \
                        "0.01853058, 0.01852102, 0.01851529, 0.01851129, 0.01851248, 0.01853035, 0.01857612, 0.01861124, 0.01864749, 0.01869434, 0.0188661, 0.01904034, 0.01919381, 0.01933705, 0.01972542, 0.02002221, 0.02044019, 0.02082693, 0.02104966, 0.02127291", \
                        "0.01877177, 0.01874804, 0.0187295, 0.01870579, 0.01869205, 0.01867827, 0.01868843, 0.01870763, 0.01872681, 0.01874001, 0.01883806, 0.01896905, 0.01909514, 0.01921377, 0.0195464, 0.0198233, 0.02022778, 0.02063615, 0.02087534, 0.02113713", \
                        "0.01902811, 0.01899067, 0.0189619, 0.01892323, 0.01889451, 0.01885503, 0.01883259, 0.01883099, 0.01883546, 0.01883929, 0.01887615, 0.01895165, 0.01905546, 0.01914891, 0.01942959, 0.01967587, 0.02005865, 0.02046816, 0.02072462, 0.02101037", \
                        "0.01929683, 0.01924801, 0.01920839, 0.01915457, 0.01911432, 0.01905303, 0.01899687, 0.01897085, 0.01896387, 0.01895857, 0.01894613, 0.01898435, 0.01905315, 0.01912793, 0.01935981, 0.01957285, 0.01993233, 0.02032924, 0.02059061, 0.02089454", \
                        "0.01996506, 0.0198879, 0.01982264, 0.01973643, 0.01966684, 0.01956179, 0.01944709, 0.01936628, 0.01931512, 0.01927694, 0.0192198, 0.01916702, 0.01916567, 0.0191769, 0.01930931, 0.01945239, 0.01973457, 0.02008492, 0.0203478, 0.02067073", \
                        "0.0206808, 0.02057371, 0.02048247, 0.02036572, 0.02027011, 0.02012127, 0.01995403, 0.01983091, 0.01973862, 0.01966977, 0.01953855, 0.0194611, 0.01938748, 0.01934213, 0.01937103, 0.01944567, 0.01963578, 0.01993325, 0.02016229, 0.02048841", \
                        "0.02220267, 0.02204142, 0.02190632, 0.02172544, 0.02157888, 0.0213479, 0.02107612, 0.02087939, 0.02072189, 0.02059148, 0.02030266, 0.02013139, 0.02001794, 0.01990884, 0.01967795, 0.01963357, 0.01965902, 0.01980905, 0.01996861, 0.02024071", \
                        "0.02406499, 0.02384661, 0.02366106, 0.02341327, 0.02320535, 0.02288088, 0.02249799, 0.02221134, 0.02198691, 0.02180108, 0.02136088, 0.02106401, 0.02085998, 0.02070936, 0.02031476, 0.02007145, 0.01991264, 0.01987385, 0.01993048, 0.02009747", \
                        "0.0260014, 0.02573299, 0.0255015, 0.02518955, 0.02492679, 0.02450912, 0.02401604, 0.02364266, 0.02335043, 0.02310729, 0.02252479, 0.02212365, 0.02182376, 0.0215939, 0.02110294, 0.020704, 0.02031154, 0.02010194, 0.02004254, 0.02009302", \
                        "0.02798784, 0.02767398, 0.02740298, 0.02702944, 0.02671469, 0.02620714, 0.02560594, 0.02515569, 0.0247924, 0.02449364, 0.02377397, 0.02327238, 0.02289029, 0.02258063, 0.02193892, 0.0214776, 0.02082588, 0.02044091, 0.02027069, 0.02016005", \
                        "0.03001208, 0.02965756, 0.02934799, 0.02891932, 0.02855423, 0.02796309, 0.0272575, 0.0267189, 0.02628966, 0.0259351, 0.02508837, 0.02448153, 0.02401767, 0.02364532, 0.02282331, 0.02230017, 0.02147, 0.02086046, 0.020577, 0.02033081");
                }
                fall_power ("power_outputs_18_20") {
                    index_1 ("0.01, 0.02305, 0.03809, 0.05313, 0.070473, 0.087815, 0.1225, 0.16245, 0.2024, 0.24235, 0.2823, 0.3744, 0.4665, 0.6507, 0.86302, 1.0754, 1.2877, 1.5");
                    index_2 ("0.0005, 0.0010555, 0.001611, 0.0025063, 0.0034015, 0.005192, 0.0080765, 0.010961, 0.013845, 0.01673, 0.026027, 0.035325, 0.044622, 0.05392, 0.08389, 0.11386, 0.1738, 0.27035, 0.3669, 0.56");
                    values ("-0.007841874, -0.007588594, -0.007368196, -0.007068158, -0.006831592, -0.006478813, -0.006128369, -0.005921017, -0.005782609, -0.005692721, -0.005518041, -0.0054318, -0.005381974, -0.005348666, -0.005290074, -0.005263008, -0.005235637, -0.005220218, -0.005210435, -0.005202267", \
                        "-0.008641259, -0.008441843, -0.008260632, -0.007990962, -0.007754711, -0.007366666, -0.006913454, -0.00660476, -0.006385757, -0.006220125, -0.005898321, -0.005728248, -0.005621701, -0.005551705, -0.0054246, -0.005364423, -0.005303152, -0.005262149, -0.00524066, -0.005222857", \
                        "-0.008973666, -0.008832897, -0.00869235, -0.008477014, -0.008281966, -0.007931451, -0.007486662, -0.007145271, -0.006887186, -0.006685588, -0.006263312, -0.006023229, -0.005869534, -0.005764789, -0.005569132, -0.005474356, -0.005377316, -0.005311032, -0.005277982, -0.005246088", \
                        "-0.009106971, -0.008998498, -0.008892795, -0.008722155, -0.008559418, -0.008263632, -0.007854672, -0.007522648, -0.007258951, -0.007044277, -0.00656603, -0.006277487, -0.006090786, -0.005954614, -0.005703936, -0.005578411, -0.005447665, -0.00535655, -0.005312563, -0.005269199", \
                        "-0.009163677, -0.009081889, -0.008997122, -0.008867025, -0.008736397, -0.008493807, -0.008130625, -0.007830263, -0.007573717, -0.007358993, -0.006849843, -0.006530392, -0.006309128, -0.006150056, -0.005847557, -0.005688703, -0.00552554, -0.005408253, -0.005351009, -0.005295287", \
                        "-0.009165793, -0.009102784, -0.009042871, -0.008933101, -0.008829321, -0.008626038, -0.00831483, -0.008044356, -0.007802959, -0.007592672, -0.007083893, -0.006743493, -0.006501977, -0.006324448, -0.005976865, -0.005793691, -0.005600017, -0.005458945, -0.005389192, -0.005320526", \
                        "-0.009092584, -0.009058833, -0.009022448, -0.008957394, -0.008887164, -0.008745261, -0.008520168, -0.008303525, -0.008101455, -0.00791871, -0.007438304, -0.007087303, -0.006822688, -0.006623159, -0.006210852, -0.005982131, -0.005734453, -0.005552465, -0.005459822, -0.005369283", \
                        "-0.008935766, -0.008925779, -0.008911856, -0.008880362, -0.008843606, -0.00875487, -0.008597333, -0.008435165, -0.008283408, -0.008129916, -0.007710339, -0.00736926, -0.007102537, -0.006893856, -0.006434418, -0.006171146, -0.005874029, -0.005650531, -0.005534482, -0.005419815", \
                        "-0.008733879, -0.008744959, -0.008749033, -0.008744861, -0.008731769, -0.008687407, -0.008583573, -0.008470941, -0.008351603, -0.008231543, -0.0078721, -0.007569792, -0.007317324, -0.007102422, -0.006624142, -0.00633092, -0.005999145, -0.005738157, -0.005604851, -0.00546854", \
                        "-0.008500384, -0.008530217, -0.008550477, -0.008571194, -0.008576735, -0.008568758, -0.008516619, -0.008441752, -0.008355099, -0.00826369, -0.007969256, -0.007697246, -0.00746375, -0.007258607, -0.006783099, -0.006472757, -0.006113469, -0.005822229, -0.005670069, -0.005512697", \
                        "-0.008243229, -0.008292088, -0.0083271, -0.008369536, -0.008395979, -0.008420225, -0.008409939, -0.008369695, -0.008313693, -0.008244961, -0.008010233, -0.007776986, -0.007563708, -0.007375403, -0.006907161, -0.006591533, -0.006208177, -0.005897622, -0.005729798, -0.005555219", \
                        "-0.007593539, -0.00767671, -0.007744171, -0.00783213, -0.007899353, -0.0079902, -0.008067766, -0.008096095, -0.008097709, -0.008081992, -0.007971302, -0.007823861, -0.007666636, -0.007518421, -0.007105404, -0.006798778, -0.006388903, -0.006038341, -0.005844356, -0.005641504", \
                        "-0.006882929, -0.006997337, -0.007092274, -0.00721942, -0.007322266, -0.007474671, -0.007630506, -0.007721856, -0.007775767, -0.007804678, -0.007805142, -0.007735556, -0.007639654, -0.007534384, -0.007202036, -0.006922205, -0.006521772, -0.00614657, -0.005934644, -0.005710707", \
                        "-0.005345662, -0.005513019, -0.005660414, -0.005859185, -0.006025926, -0.006287902, -0.006585086, -0.00679006, -0.006936426, -0.007045693, -0.007245507, -0.007320427, -0.007336268, -0.007318256, -0.007166542, -0.006979957, -0.006650825, -0.006282697, -0.006054569, -0.005802578", \
                        "-0.003455722, -0.003675156, -0.003870198, -0.004140647, -0.004371447, -0.004745367, -0.005188809, -0.00551165, -0.005758194, -0.005952526, -0.006365159, -0.006594749, -0.006729935, -0.006808958, -0.006871624, -0.006813356, -0.00661855, -0.006324162, -0.006108778, -0.005838436", \
                        "-0.001488585, -0.001755469, -0.001989981, -0.002322045, -0.002608419, -0.003081599, -0.003658444, -0.004091201, -0.004431107, -0.004705867, -0.005319604, -0.005696648, -0.005946624, -0.006118247, -0.006394476, -0.006472301, -0.006434274, -0.006252528, -0.006079548, -0.005838359", \
                        "0.0005251742, 0.0002212513, -4.955644e-05, -0.0004355053, -0.00077193, -0.001334062, -0.002032769, -0.002568311, -0.002995571, -0.003346565, -0.004154013, -0.004674253, -0.005035566, -0.005298611, -0.005784759, -0.006002119, -0.006131443, -0.006086094, -0.005977989, -0.005780116", \
                        "0.002575816, 0.002236781, 0.001934779, 0.001499978, 0.001119705, 0.0004759857, -0.0003352767, -0.0009654253, -0.001475253, -0.001899728, -0.002893936, -0.003553776, -0.004023645, -0.00437671, -0.005073231, -0.005430105, -0.005736406, -0.005839103, -0.00580557, -0.005686455");
                }
            }
        }
    }
}
