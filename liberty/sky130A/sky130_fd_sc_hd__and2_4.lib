/* sky130_fd_sc_hd__and2_4 at tt (1.8 V, 25 C), characterised in ngspice by numthreshwave */
library (numthreshwave_sky130_fd_sc_hd__and2_4_tt) {
  delay_model : "table_lookup";
  technology ("cmos");
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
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
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : tt;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  lu_table_template (delay_A_X) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001088664, 0.002370379, 0.005161093, 0.01123739, 0.02446749, 0.05327377, 0.1159945, 0.252558, 0.5499018, 0.8857551, 1.426731");
  }
  power_lut_template (energy_A_X) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001088664, 0.002370379, 0.005161093, 0.01123739, 0.02446749, 0.05327377, 0.1159945, 0.252558, 0.5499018, 0.8857551, 1.426731");
  }
  lu_table_template (delay_B_X) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001088665, 0.002370383, 0.005161107, 0.01123743, 0.0244676, 0.05327405, 0.1159952, 0.2525599, 0.5499062, 0.8857487, 1.426699");
  }
  power_lut_template (energy_B_X) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001088665, 0.002370383, 0.005161107, 0.01123743, 0.0244676, 0.05327405, 0.1159952, 0.2525599, 0.5499062, 0.8857487, 1.426699");
  }
  cell (sky130_fd_sc_hd__and2_4) {
    area : 8.7584;
    cell_leakage_power : 0.00989778;
    leakage_power () {
      when : "!A&!B";
      value : 0.0109728;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0111358;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0111276;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00635497;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00205628;
      rise_capacitance : 0.00205635;
      fall_capacitance : 0.00205621;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00200992;
      rise_capacitance : 0.00202169;
      fall_capacitance : 0.00199815;
    }
    pin (X) {
      direction : output;
      function : "(A&B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 1.4267;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088664, 0.002370379, 0.005161093, 0.01123739, 0.02446749, 0.05327377, 0.1159945, 0.252558, 0.5499018, 0.8857551, 1.426731");
          values ( \
            "0.08116443, 0.08369463, 0.08855533, 0.09731213, 0.1127741, 0.1409692, 0.1963412, 0.3128521, 0.5646964, 1.112, 1.72988, 2.725157", \
            "0.08316231, 0.08571301, 0.09057321, 0.09933091, 0.1147939, 0.1429918, 0.1983704, 0.3148859, 0.5667059, 1.114008, 1.731929, 2.727206", \
            "0.08786245, 0.09041355, 0.09527395, 0.1040302, 0.1194933, 0.1476835, 0.2030625, 0.3195884, 0.5714094, 1.118714, 1.736654, 2.731929", \
            "0.09880401, 0.1013544, 0.1062142, 0.1149695, 0.1304229, 0.1585728, 0.2139061, 0.3304445, 0.5823035, 1.129632, 1.747591, 2.742869", \
            "0.1241939, 0.1267439, 0.1315859, 0.140302, 0.1556813, 0.1837258, 0.2389675, 0.3555371, 0.6075167, 1.154949, 1.772949, 2.768254", \
            "0.1479908, 0.150726, 0.1558574, 0.1649487, 0.180749, 0.2090329, 0.2642675, 0.3808056, 0.6328539, 1.180372, 1.798409, 2.793739", \
            "0.1660984, 0.1690649, 0.1745455, 0.1840654, 0.2002776, 0.2290282, 0.2846489, 0.4011304, 0.6531711, 1.200739, 1.818801, 2.81415", \
            "0.2149554, 0.2188073, 0.2258963, 0.2378247, 0.2566134, 0.2871961, 0.3434843, 0.4602636, 0.7125776, 1.260089, 1.878251, 2.873622", \
            "0.2414053, 0.2458503, 0.2541563, 0.2682913, 0.2902783, 0.3237203, 0.3812013, 0.4976533, 0.7498453, 1.297654, 1.915826, 2.911239", \
            "0.253852, 0.258683, 0.267832, 0.283634, 0.30834, 0.345, 0.404199, 0.520593, 0.772252, 1.320426, 1.938789, 2.933979" );
        }
        rise_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088664, 0.002370379, 0.005161093, 0.01123739, 0.02446749, 0.05327377, 0.1159945, 0.252558, 0.5499018, 0.8857551, 1.426731");
          values ( \
            "0.0184144, 0.02028674, 0.0240404, 0.0314741, 0.0465442, 0.0788835, 0.151595, 0.3145604, 0.6724174, 1.452088, 2.332724, 3.751204", \
            "0.0184144, 0.0202961, 0.0240437, 0.0314752, 0.046544, 0.0788826, 0.151594, 0.3145603, 0.6724175, 1.452088, 2.332725, 3.751205", \
            "0.0184144, 0.0202978, 0.0240476, 0.0314767, 0.0465466, 0.078885, 0.1515946, 0.3145605, 0.6724176, 1.452088, 2.332725, 3.751205", \
            "0.0184144, 0.0202977, 0.0240477, 0.0314768, 0.0465486, 0.078897, 0.1516041, 0.3145626, 0.6724176, 1.452089, 2.332726, 3.751205", \
            "0.0186536, 0.0205238, 0.0242576, 0.0316699, 0.0467197, 0.0790157, 0.1516522, 0.3145723, 0.6724211, 1.45209, 2.332725, 3.751206", \
            "0.0211598, 0.0229515, 0.026537, 0.0337325, 0.0483532, 0.0799826, 0.1519581, 0.3146077, 0.6724266, 1.452092, 2.332729, 3.751207", \
            "0.023793, 0.0255523, 0.029022, 0.0359203, 0.0502184, 0.0815807, 0.152898, 0.3147846, 0.6724332, 1.452101, 2.332731, 3.751208", \
            "0.033704, 0.0358431, 0.0397682, 0.0465831, 0.0593662, 0.087799, 0.156315, 0.316804, 0.6733395, 1.452115, 2.332754, 3.75122", \
            "0.042052, 0.044544, 0.049202, 0.057026, 0.06995, 0.096007, 0.160463, 0.317973, 0.674332, 1.452996, 2.332902, 3.751241", \
            "0.048985, 0.051683, 0.056887, 0.065717, 0.079617, 0.104666, 0.165419, 0.319487, 0.674811, 1.45366, 2.333649, 3.751293" );
        }
        cell_fall (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088664, 0.002370379, 0.005161093, 0.01123739, 0.02446749, 0.05327377, 0.1159945, 0.252558, 0.5499018, 0.8857551, 1.426731");
          values ( \
            "0.09194293, 0.09401133, 0.09788713, 0.1045886, 0.1154465, 0.1327777, 0.1618488, 0.2156657, 0.3262276, 0.5650821, 0.8347067, 1.269017", \
            "0.09457491, 0.09663861, 0.1005187, 0.107225, 0.1180965, 0.1354368, 0.164513, 0.2183296, 0.3288896, 0.5677418, 0.8373801, 1.271688", \
            "0.1005486, 0.1026087, 0.1064841, 0.1131841, 0.1240501, 0.1413917, 0.1704739, 0.2242943, 0.3348549, 0.5737063, 0.843358, 1.277666", \
            "0.1145637, 0.1166181, 0.1204884, 0.1271763, 0.1380204, 0.1553469, 0.1844349, 0.2382635, 0.3488272, 0.5876803, 0.8573353, 1.291642", \
            "0.1476022, 0.1496521, 0.1535141, 0.1601822, 0.1709857, 0.1882782, 0.2173786, 0.2712449, 0.3818369, 0.6207041, 0.8903638, 1.324674", \
            "0.1854768, 0.18753, 0.1913953, 0.1980647, 0.2088686, 0.2261739, 0.2553195, 0.3092389, 0.4198698, 0.6587591, 0.9284263, 1.36274", \
            "0.2200057, 0.2222568, 0.2264797, 0.2336826, 0.2450922, 0.2628263, 0.2921987, 0.346215, 0.4568573, 0.6957452, 0.9654038, 1.399719", \
            "0.3411387, 0.3440339, 0.3494895, 0.3588482, 0.3736035, 0.3955655, 0.4287256, 0.4851676, 0.5965066, 0.8350406, 1.104671, 1.538868", \
            "0.4464283, 0.4497783, 0.4561343, 0.4671393, 0.4846193, 0.5105543, 0.5482503, 0.6078923, 0.7202543, 0.9591163, 1.228352, 1.66241", \
            "0.535966, 0.53963, 0.546631, 0.558854, 0.578408, 0.607523, 0.64938, 0.712531, 0.826211, 1.064838, 1.334436, 1.768143" );
        }
        fall_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088664, 0.002370379, 0.005161093, 0.01123739, 0.02446749, 0.05327377, 0.1159945, 0.252558, 0.5499018, 0.8857551, 1.426731");
          values ( \
            "0.0172136, 0.0184209, 0.0206634, 0.0246043, 0.0315841, 0.0450125, 0.0728715, 0.1346167, 0.2752353, 0.5882032, 0.9428384, 1.514136", \
            "0.0172135, 0.0184205, 0.0206609, 0.0246016, 0.0315846, 0.0450108, 0.0728699, 0.1346155, 0.2752351, 0.5882033, 0.9428382, 1.514136", \
            "0.0172136, 0.0184204, 0.0206608, 0.0246021, 0.031586, 0.0450132, 0.0728727, 0.1346166, 0.2752355, 0.5882035, 0.9428381, 1.514136", \
            "0.0172136, 0.0184204, 0.0206616, 0.0246044, 0.0315972, 0.045027, 0.0728788, 0.1346207, 0.2752382, 0.5882042, 0.9428387, 1.514137", \
            "0.0172159, 0.0184252, 0.0206731, 0.0246369, 0.031665, 0.0451052, 0.0729236, 0.1346315, 0.2752431, 0.5882074, 0.9428426, 1.514138", \
            "0.0178291, 0.0189919, 0.0211711, 0.0250688, 0.0320247, 0.0453657, 0.0730649, 0.134683, 0.2752491, 0.5882095, 0.9428417, 1.514144", \
            "0.0206347, 0.0218292, 0.0240303, 0.0278171, 0.034315, 0.0468873, 0.073846, 0.1349837, 0.275314, 0.5882186, 0.9428633, 1.514149", \
            "0.0312313, 0.0326589, 0.0353656, 0.0400329, 0.0474525, 0.0596375, 0.0840537, 0.1412224, 0.277556, 0.588461, 0.942959, 1.514196", \
            "0.040764, 0.042316, 0.045353, 0.050745, 0.059345, 0.072568, 0.095955, 0.149301, 0.281526, 0.589893, 0.943519, 1.514217", \
            "0.048834, 0.050447, 0.053689, 0.059597, 0.069158, 0.083619, 0.107226, 0.157827, 0.285519, 0.591451, 0.944511, 1.514882" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088665, 0.002370383, 0.005161107, 0.01123743, 0.0244676, 0.05327405, 0.1159952, 0.2525599, 0.5499062, 0.8857487, 1.426699");
          values ( \
            "0.08408173, 0.08661323, 0.09147383, 0.1002303, 0.1156917, 0.1438869, 0.1992615, 0.315775, 0.5676194, 1.11493, 1.732848, 2.728074", \
            "0.08639111, 0.08894351, 0.09380341, 0.1025614, 0.1180234, 0.1462213, 0.2016034, 0.3181208, 0.5699418, 1.117247, 1.735151, 2.730369", \
            "0.09087605, 0.09342945, 0.09829005, 0.1070466, 0.1225102, 0.1507041, 0.206089, 0.3226168, 0.5744363, 1.121742, 1.739677, 2.7349", \
            "0.1003413, 0.1028985, 0.1077584, 0.1165133, 0.1319678, 0.1601354, 0.2154964, 0.3320401, 0.5838852, 1.131204, 1.749139, 2.744365", \
            "0.1211501, 0.1237126, 0.1285725, 0.1373158, 0.1527323, 0.180828, 0.2361214, 0.3526948, 0.6046319, 1.152021, 1.769981, 2.765223", \
            "0.1411695, 0.1438769, 0.1489884, 0.1580753, 0.1738615, 0.202198, 0.2575005, 0.3740684, 0.6260762, 1.173539, 1.791527, 2.786789", \
            "0.1575826, 0.1604267, 0.1657785, 0.1752144, 0.19142, 0.2201814, 0.275771, 0.3923104, 0.6443328, 1.191852, 1.809863, 2.80514", \
            "0.2053813, 0.2089011, 0.2154328, 0.2265607, 0.2447161, 0.2752298, 0.3317783, 0.4485466, 0.7006446, 1.248164, 1.866268, 2.861571", \
            "0.2327463, 0.2368533, 0.2445443, 0.2576053, 0.2782263, 0.3109353, 0.3687193, 0.4855723, 0.7375923, 1.285166, 1.903279, 2.898622", \
            "0.246405, 0.250917, 0.259477, 0.274148, 0.297179, 0.332364, 0.391626, 0.508696, 0.760481, 1.308163, 1.926436, 2.921642" );
        }
        rise_transition (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088665, 0.002370383, 0.005161107, 0.01123743, 0.0244676, 0.05327405, 0.1159952, 0.2525599, 0.5499062, 0.8857487, 1.426699");
          values ( \
            "0.01841442, 0.020287, 0.0240403, 0.0314742, 0.0465444, 0.0788837, 0.1515955, 0.3145622, 0.6724222, 1.4521, 2.332708, 3.751121", \
            "0.0184144, 0.0202969, 0.0240455, 0.0314758, 0.0465444, 0.0788828, 0.1515945, 0.3145621, 0.6724222, 1.452099, 2.332708, 3.751121", \
            "0.0184144, 0.0202967, 0.0240473, 0.031476, 0.0465459, 0.0788825, 0.1515944, 0.3145622, 0.6724224, 1.4521, 2.332708, 3.751121", \
            "0.0184144, 0.0202964, 0.0240471, 0.0314767, 0.0465496, 0.0788916, 0.1516013, 0.3145645, 0.6724229, 1.4521, 2.332708, 3.751121", \
            "0.0186686, 0.0205274, 0.0242442, 0.03164, 0.0466792, 0.0789815, 0.1516356, 0.3145685, 0.6724262, 1.452102, 2.33271, 3.751121", \
            "0.0202154, 0.0221005, 0.025826, 0.0331567, 0.0479533, 0.0797564, 0.1518953, 0.3146039, 0.6724285, 1.452105, 2.332711, 3.751123", \
            "0.0217693, 0.0236761, 0.0274213, 0.0347387, 0.0494415, 0.0810209, 0.1525848, 0.3147378, 0.672431, 1.452113, 2.332715, 3.751125", \
            "0.0291944, 0.031268, 0.0351512, 0.0423086, 0.0562549, 0.0862653, 0.155675, 0.3161208, 0.6728876, 1.452119, 2.332735, 3.751139", \
            "0.036298, 0.038703, 0.043142, 0.050797, 0.064367, 0.092624, 0.159329, 0.317461, 0.673527, 1.452533, 2.332822, 3.75119", \
            "0.042251, 0.044913, 0.049896, 0.058354, 0.072334, 0.099399, 0.163396, 0.318996, 0.674037, 1.452908, 2.3333, 3.751256" );
        }
        cell_fall (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088665, 0.002370383, 0.005161107, 0.01123743, 0.0244676, 0.05327405, 0.1159952, 0.2525599, 0.5499062, 0.8857487, 1.426699");
          values ( \
            "0.09935253, 0.1014979, 0.1054631, 0.1122758, 0.1232801, 0.1407781, 0.1700447, 0.2240507, 0.3347564, 0.5737127, 0.8433797, 1.27772", \
            "0.1019851, 0.1041062, 0.1080805, 0.1149092, 0.1259211, 0.1434253, 0.1726956, 0.2267022, 0.3374073, 0.5763633, 0.8460483, 1.280384", \
            "0.1082273, 0.1103495, 0.1143224, 0.1211493, 0.1321596, 0.1496676, 0.1789417, 0.2329509, 0.3436566, 0.5826126, 0.8523094, 1.286644", \
            "0.1227165, 0.1248357, 0.1288068, 0.13563, 0.1466329, 0.1641326, 0.1934091, 0.2474246, 0.3581322, 0.5970906, 0.8667894, 1.301123", \
            "0.156212, 0.1583283, 0.1622951, 0.169104, 0.1800759, 0.1975472, 0.2268338, 0.280877, 0.3916095, 0.6305776, 0.9002808, 1.334619", \
            "0.1944674, 0.1966155, 0.2005678, 0.2073583, 0.2182767, 0.2357411, 0.2650556, 0.3191438, 0.429911, 0.6689072, 0.9386213, 1.372963", \
            "0.2306828, 0.2329796, 0.2371842, 0.2443169, 0.2555866, 0.2732243, 0.3026692, 0.3568304, 0.4676175, 0.7066189, 0.9763218, 1.410667", \
            "0.3582386, 0.3612261, 0.3667336, 0.3760893, 0.3906737, 0.4122575, 0.4449976, 0.5012316, 0.6125576, 0.8512946, 1.121022, 1.555267", \
            "0.4690703, 0.4725533, 0.4790333, 0.4901503, 0.5075603, 0.5330973, 0.5700763, 0.6292573, 0.7415453, 0.9804953, 1.249876, 1.684029", \
            "0.563184, 0.567018, 0.574196, 0.586628, 0.606245, 0.635, 0.676025, 0.738423, 0.851912, 1.090681, 1.360319, 1.794177" );
        }
        fall_transition (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088665, 0.002370383, 0.005161107, 0.01123743, 0.0244676, 0.05327405, 0.1159952, 0.2525599, 0.5499062, 0.8857487, 1.426699");
          values ( \
            "0.0179334, 0.0191417, 0.0213759, 0.0252892, 0.0322269, 0.0455759, 0.0733447, 0.1349933, 0.2755086, 0.5884038, 0.9430027, 1.514257", \
            "0.0179334, 0.0191415, 0.0213737, 0.0252911, 0.0322279, 0.0455761, 0.0733446, 0.1349931, 0.2755086, 0.5884039, 0.9430022, 1.514258", \
            "0.0179335, 0.0191413, 0.0213746, 0.0252913, 0.0322298, 0.0455793, 0.0733486, 0.1349945, 0.2755091, 0.5884042, 0.9430019, 1.514257", \
            "0.0179334, 0.0191417, 0.0213746, 0.0252932, 0.0322365, 0.0455899, 0.0733547, 0.1349984, 0.2755113, 0.5884052, 0.9430029, 1.514258", \
            "0.0179344, 0.0191437, 0.0213797, 0.0253126, 0.032285, 0.0456488, 0.0733894, 0.135011, 0.2755172, 0.5884099, 0.9430034, 1.51426", \
            "0.0181164, 0.0193213, 0.0215636, 0.0255055, 0.0324753, 0.0458029, 0.0734772, 0.1350375, 0.2755224, 0.5884147, 0.9430166, 1.514259", \
            "0.0204266, 0.0215875, 0.0237244, 0.0274018, 0.0339095, 0.0466973, 0.0739497, 0.1352299, 0.2755606, 0.5884176, 0.9430296, 1.514267", \
            "0.0308222, 0.0322576, 0.0349295, 0.0394193, 0.0465145, 0.0584598, 0.0830208, 0.140609, 0.277448, 0.588645, 0.943153, 1.514339", \
            "0.040158, 0.041768, 0.044851, 0.050131, 0.0583, 0.07099, 0.09421, 0.1481, 0.281083, 0.58992, 0.943655, 1.5144", \
            "0.048057, 0.049764, 0.05312, 0.05901, 0.068153, 0.081859, 0.104962, 0.15603, 0.284765, 0.591318, 0.944566, 1.514966" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088664, 0.002370379, 0.005161093, 0.01123739, 0.02446749, 0.05327377, 0.1159945, 0.252558, 0.5499018, 0.8857551, 1.426731");
          values ( \
            "0.01726751, 0.01735686, 0.01747407, 0.01771493, 0.01816396, 0.01889029, 0.01977339, 0.02049712, 0.02094216, 0.02117614, 0.02125935, 0.02131284", \
            "0.01721976, 0.01730574, 0.01742547, 0.01766849, 0.01811806, 0.01884511, 0.01973379, 0.02046292, 0.02090076, 0.02112214, 0.02120535, 0.02125884", \
            "0.0171275, 0.01720566, 0.01732359, 0.01756787, 0.01801726, 0.01873963, 0.01962939, 0.02036572, 0.02080761, 0.02103214, 0.02109735, 0.02115084", \
            "0.01696824, 0.01703466, 0.01715223, 0.01739561, 0.01783474, 0.01851715, 0.01936128, 0.02011392, 0.02059387, 0.02083513, 0.02091735, 0.02097084", \
            "0.01679189, 0.01683541, 0.01692651, 0.01711878, 0.01746808, 0.01802449, 0.01877098, 0.01956354, 0.02016277, 0.02051212, 0.02062935, 0.02070084", \
            "0.01677385, 0.01679383, 0.01685039, 0.01698473, 0.01725502, 0.01771984, 0.01839507, 0.01917758, 0.01984914, 0.0202801, 0.02044526, 0.02054141", \
            "0.01683054, 0.01683649, 0.01686838, 0.01695974, 0.01717458, 0.01757434, 0.01818931, 0.01895446, 0.01967006, 0.02017507, 0.02035935, 0.02048998", \
            "0.01742273, 0.01738476, 0.01734032, 0.01731479, 0.01737159, 0.01758439, 0.01801576, 0.01866189, 0.01940894, 0.02003286, 0.02035935, 0.02055168", \
            "0.01834486, 0.01824731, 0.01812511, 0.01801426, 0.01795605, 0.01803312, 0.01832438, 0.01886154, 0.01956464, 0.02025128, 0.02059677, 0.02081652", \
            "0.0193885, 0.01923226, 0.01902871, 0.01883217, 0.01868828, 0.01865897, 0.01884097, 0.01928273, 0.0199343, 0.02062979, 0.02118733, 0.02123049" );
        }
        fall_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088664, 0.002370379, 0.005161093, 0.01123739, 0.02446749, 0.05327377, 0.1159945, 0.252558, 0.5499018, 0.8857551, 1.426731");
          values ( \
            "0.02317788, 0.02356992, 0.02371248, 0.0240579, 0.02473362, 0.02564441, 0.02643065, 0.02691971, 0.02717512, 0.02730003, 0.02733382, 0.02736226", \
            "0.02312568, 0.02348712, 0.02363418, 0.02398212, 0.02466342, 0.02558195, 0.02637503, 0.02686175, 0.0271132, 0.02723415, 0.02727172, 0.02729656", \
            "0.0230085, 0.02331756, 0.02346048, 0.02380878, 0.02448881, 0.02541419, 0.02621411, 0.02670425, 0.02695192, 0.02706927, 0.02710648, 0.02713078", \
            "0.02283786, 0.02305908, 0.0231966, 0.02353914, 0.02419505, 0.02509829, 0.02591063, 0.02641985, 0.02667868, 0.02680053, 0.02683972, 0.02686366", \
            "0.02267298, 0.02275542, 0.02288628, 0.02319336, 0.02376539, 0.02457935, 0.02541131, 0.02600675, 0.02633362, 0.02649578, 0.0265492, 0.0265816", \
            "0.02264219, 0.02253743, 0.02264507, 0.02291633, 0.02342897, 0.02418713, 0.02503061, 0.02571695, 0.02613616, 0.0263489, 0.02641855, 0.02646496", \
            "0.02275523, 0.02225735, 0.02226833, 0.02260889, 0.02319605, 0.02396609, 0.02481119, 0.02554739, 0.02603176, 0.02629454, 0.02638324, 0.02643904", \
            "0.02366855, 0.02355893, 0.02343221, 0.02336327, 0.02348117, 0.02388761, 0.02457503, 0.02535479, 0.02599198, 0.0263867, 0.02654505, 0.02662929", \
            "0.02493034, 0.02474926, 0.02448808, 0.0242224, 0.02411872, 0.02431384, 0.02484574, 0.02558248, 0.02626846, 0.0267431, 0.02692866, 0.02705193", \
            "0.02624524, 0.02600962, 0.02564296, 0.02521348, 0.0249181, 0.02494096, 0.0253339, 0.02600205, 0.02670117, 0.0272165, 0.02743766, 0.02757609" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088665, 0.002370383, 0.005161107, 0.01123743, 0.0244676, 0.05327405, 0.1159952, 0.2525599, 0.5499062, 0.8857487, 1.426699");
          values ( \
            "0.01727885, 0.0173682, 0.01748539, 0.01772623, 0.01817499, 0.018902, 0.01978866, 0.02051276, 0.02095789, 0.02119678, 0.02128012, 0.02134501", \
            "0.01724262, 0.01732932, 0.01744885, 0.01769149, 0.01814079, 0.01886834, 0.01976166, 0.02049116, 0.02092729, 0.02114377, 0.02122612, 0.02127301", \
            "0.01717124, 0.01724994, 0.01736749, 0.01761247, 0.01806141, 0.0187868, 0.01968246, 0.02042096, 0.02085754, 0.02107177, 0.02113612, 0.02120101", \
            "0.01704203, 0.0171072, 0.01722511, 0.01746883, 0.01791147, 0.01861058, 0.01948096, 0.02023397, 0.020696, 0.02092777, 0.02101012, 0.02105701", \
            "0.01687018, 0.01691802, 0.01701992, 0.01723286, 0.01761825, 0.01822772, 0.01902385, 0.01980979, 0.02035851, 0.02065975, 0.02075812, 0.02082558", \
            "0.01679796, 0.01682984, 0.0169098, 0.01708228, 0.01740865, 0.01794111, 0.01867324, 0.01946524, 0.02008673, 0.02046373, 0.02059203, 0.02066358", \
            "0.01679328, 0.01681344, 0.01687377, 0.01701169, 0.01728773, 0.01776054, 0.01843907, 0.01922432, 0.01990225, 0.0203227, 0.02048811, 0.02057615", \
            "0.01708955, 0.01707569, 0.01706797, 0.01709892, 0.01722854, 0.01752751, 0.01804136, 0.01874249, 0.0194904, 0.02007447, 0.02030811, 0.02045785", \
            "0.01767472, 0.01762127, 0.01755846, 0.0175122, 0.0175358, 0.01770912, 0.01809665, 0.01870652, 0.01943571, 0.02009687, 0.02036712, 0.02070469", \
            "0.0184021, 0.01830292, 0.01818467, 0.01807433, 0.01801891, 0.0180945, 0.01838284, 0.01890936, 0.01960391, 0.02028134, 0.0204881, 0.02104666" );
        }
        fall_power (energy_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088665, 0.002370383, 0.005161107, 0.01123743, 0.0244676, 0.05327405, 0.1159952, 0.2525599, 0.5499062, 0.8857487, 1.426699");
          values ( \
            "0.02508156, 0.0255384, 0.0256518, 0.0259461, 0.02656151, 0.02744945, 0.02828501, 0.02884769, 0.02916628, 0.02933798, 0.02940994, 0.0294436", \
            "0.02503296, 0.02545344, 0.02557044, 0.0258714, 0.02648969, 0.02738087, 0.02821913, 0.02878199, 0.02909896, 0.02926868, 0.0293437, 0.02937538", \
            "0.02498472, 0.02534778, 0.02546406, 0.0257643, 0.02638511, 0.02727881, 0.02812157, 0.02868533, 0.02900248, 0.02917112, 0.02924668, 0.02927818", \
            "0.02493918, 0.02520162, 0.02531826, 0.02561634, 0.02622383, 0.02710007, 0.02794571, 0.02852621, 0.02885092, 0.0290255, 0.02910358, 0.02913526", \
            "0.02491506, 0.02502504, 0.02513987, 0.02541617, 0.02596373, 0.02676599, 0.02761145, 0.02825279, 0.0286351, 0.02884316, 0.02893546, 0.02897506", \
            "0.02493413, 0.02487437, 0.02497067, 0.02521925, 0.02570039, 0.02644253, 0.02729915, 0.02801897, 0.02848552, 0.0287438, 0.02883775, 0.02890378", \
            "0.02506517, 0.02463407, 0.02472371, 0.02499749, 0.02551409, 0.02624291, 0.02709647, 0.02786651, 0.02839786, 0.02870114, 0.02882602, 0.0288874", \
            "0.02600027, 0.02586941, 0.02574665, 0.02567843, 0.02579111, 0.02618603, 0.02686319, 0.02765915, 0.0283516, 0.02879492, 0.02899089, 0.02908719", \
            "0.02725288, 0.02707, 0.02681746, 0.02655736, 0.02645332, 0.02664196, 0.02715082, 0.0278926, 0.02860738, 0.02913404, 0.02935056, 0.02950047", \
            "0.02855878, 0.02832856, 0.0279736, 0.02755618, 0.0272644, 0.02727898, 0.0276523, 0.02831487, 0.02903577, 0.02958692, 0.02987162, 0.03001725" );
        }
      }
    }
  }
}
