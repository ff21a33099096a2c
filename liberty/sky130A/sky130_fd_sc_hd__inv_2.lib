/* sky130_fd_sc_hd__inv_2 at tt (1.8 V, 25 C), characterised in ngspice by numthreshwave */
library (numthreshwave_sky130_fd_sc_hd__inv_2_tt) {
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
  lu_table_template (delay_A_Y) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.001011104, 0.002044662, 0.003089696, 0.00413473, 0.006248007, 0.008361283, 0.01263477, 0.01690825, 0.02555012, 0.03419199, 0.06914331, 0.1398221, 0.2827493, 0.5406474, 1.033777");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.001011104, 0.002044662, 0.003089696, 0.00413473, 0.006248007, 0.008361283, 0.01263477, 0.01690825, 0.02555012, 0.03419199, 0.06914331, 0.1398221, 0.2827493, 0.5406474, 1.033777");
  }
  cell (sky130_fd_sc_hd__inv_2) {
    area : 3.7536;
    cell_leakage_power : 0.00295287;
    leakage_power () {
      when : "!A";
      value : 0.000450065;
    }
    leakage_power () {
      when : "A";
      value : 0.00545567;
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
      capacitance : 0.00411234;
      rise_capacitance : 0.00411283;
      fall_capacitance : 0.00411184;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 1.03378;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044662, 0.003089696, 0.00413473, 0.006248007, 0.008361283, 0.01263477, 0.01690825, 0.02555012, 0.03419199, 0.06914331, 0.1398221, 0.2827493, 0.5406474, 1.033777");
          values ( \
            "0.01309544, 0.01550916, 0.02004634, 0.0243542, 0.02850824, 0.03666683, 0.04466591, 0.06063943, 0.07649753, 0.1084363, 0.1403061, 0.2690169, 0.5291227, 1.055017, 2.00376, 3.81815", \
            "0.01555992, 0.01780078, 0.02217917, 0.02645809, 0.03063515, 0.03888622, 0.04697725, 0.0630899, 0.07904041, 0.1110907, 0.1430238, 0.2718403, 0.5320058, 1.057935, 2.006772, 3.821168", \
            "0.0220932, 0.02414157, 0.02826814, 0.0323993, 0.03649307, 0.04468288, 0.05278365, 0.06897725, 0.08501665, 0.117209, 0.1492388, 0.2782427, 0.5385231, 1.06452, 2.013433, 3.827845", \
            "0.03308081, 0.03650551, 0.04223781, 0.04706621, 0.05112781, 0.05911401, 0.06709401, 0.08318161, 0.09920501, 0.1314518, 0.1635593, 0.2927978, 0.5532743, 1.079395, 2.028399, 3.842846", \
            "0.04255003, 0.04707013, 0.05459443, 0.06088363, 0.06635313, 0.07584173, 0.08390613, 0.09984253, 0.115778, 0.1479507, 0.1800459, 0.309362, 0.5699762, 1.096207, 2.045285, 3.85977", \
            "0.0505391, 0.0560034, 0.0650863, 0.0726598, 0.0792162, 0.0905415, 0.100198, 0.1167672, 0.1326173, 0.1646874, 0.1967356, 0.3260327, 0.5867171, 1.113034, 2.062168, 3.876687", \
            "0.065788, 0.0729965, 0.085015, 0.0950411, 0.1037185, 0.1186361, 0.131279, 0.1527236, 0.1707947, 0.2029382, 0.2348494, 0.3639612, 0.6246529, 1.151085, 2.100318, 3.914905", \
            "0.079015, 0.0875859, 0.1019771, 0.1140434, 0.1245074, 0.1425001, 0.1577231, 0.183457, 0.2050141, 0.2413892, 0.2732851, 0.4021413, 0.6627428, 1.189193, 2.138492, 3.953132", \
            "0.0926784, 0.1024918, 0.1190966, 0.1331139, 0.1453135, 0.1663406, 0.1841482, 0.2142085, 0.2393205, 0.2814778, 0.3167517, 0.4454598, 0.7058873, 1.232294, 2.181631, 3.996317", \
            "0.1055128, 0.1163665, 0.13484, 0.1505314, 0.1642446, 0.1879575, 0.2080788, 0.2420603, 0.2704236, 0.3178976, 0.3574531, 0.4889247, 0.7491417, 1.275463, 2.224798, 4.039518", \
            "0.1296507, 0.1422069, 0.1637582, 0.182233, 0.198485, 0.2267862, 0.2509372, 0.2918472, 0.3260142, 0.3830961, 0.4304476, 0.5761406, 0.8358876, 1.36196, 2.311206, 4.12595", \
            "0.1553853, 0.1694966, 0.193855, 0.2148747, 0.2334744, 0.2660694, 0.2940534, 0.3416964, 0.3816034, 0.4483044, 0.5035444, 0.6719584, 0.9341494, 1.459841, 2.40891, 4.223607", \
            "0.1800993, 0.1955183, 0.2222443, 0.2454083, 0.2659873, 0.3022303, 0.3335083, 0.3870283, 0.4320283, 0.5073743, 0.5697823, 0.7593853, 1.032646, 1.557893, 2.506744, 4.32132", \
            "0.204115, 0.22067, 0.24946, 0.274496, 0.296799, 0.336227, 0.3704, 0.429138, 0.478715, 0.561946, 0.630945, 0.840277, 1.131308, 1.656086, 2.604666, 4.41908", \
            "0.22762, 0.245182, 0.275811, 0.302518, 0.326362, 0.368635, 0.405397, 0.468835, 0.522582, 0.613064, 0.688201, 0.91603, 1.229787, 1.7544, 2.702591, 4.516889" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044662, 0.003089696, 0.00413473, 0.006248007, 0.008361283, 0.01263477, 0.01690825, 0.02555012, 0.03419199, 0.06914331, 0.1398221, 0.2827493, 0.5406474, 1.033777");
          values ( \
            "0.00865442, 0.01134646, 0.01677561, 0.02226325, 0.02774861, 0.03883736, 0.04992368, 0.07233801, 0.09475051, 0.1400704, 0.1853921, 0.3686856, 0.7393356, 1.488865, 2.841318, 5.42735", \
            "0.00865454, 0.0113466, 0.01677692, 0.02226449, 0.02774919, 0.03883825, 0.04992423, 0.07233971, 0.09475274, 0.1400747, 0.1853954, 0.3686853, 0.7393356, 1.488865, 2.841317, 5.427349", \
            "0.00988295, 0.01201461, 0.01680452, 0.02226453, 0.02774906, 0.0388399, 0.04992548, 0.07234046, 0.09475434, 0.1400758, 0.1853958, 0.3686872, 0.7393371, 1.488865, 2.841318, 5.427349", \
            "0.0162057, 0.0186921, 0.02224183, 0.0261166, 0.030444, 0.0400155, 0.0502707, 0.0723447, 0.0947534, 0.1400761, 0.1853987, 0.3686881, 0.7393379, 1.488867, 2.841317, 5.42735", \
            "0.0215265, 0.0245283, 0.0295948, 0.0339976, 0.0374651, 0.0453541, 0.0542359, 0.0739535, 0.0950834, 0.1400769, 0.1853969, 0.3686906, 0.7393378, 1.488867, 2.841318, 5.427349", \
            "0.0263408, 0.0298727, 0.0357354, 0.0407209, 0.0451709, 0.0527579, 0.060471, 0.0782427, 0.0977967, 0.1404106, 0.1853977, 0.3686907, 0.7393396, 1.488868, 2.841318, 5.42735", \
            "0.0356414, 0.0403374, 0.0479876, 0.0543207, 0.0598376, 0.0694988, 0.0779506, 0.093002, 0.1095276, 0.1471783, 0.1882467, 0.3686935, 0.7393438, 1.488866, 2.841317, 5.427351", \
            "0.0434804, 0.0491993, 0.0585292, 0.066174, 0.0727562, 0.0840799, 0.0938198, 0.1108165, 0.125715, 0.1591631, 0.1967634, 0.3687902, 0.7393477, 1.488876, 2.841316, 5.427351", \
            "0.0512819, 0.0579779, 0.069008, 0.0780533, 0.0857923, 0.0989781, 0.110139, 0.1293214, 0.1459002, 0.176476, 0.2106382, 0.3724595, 0.7393385, 1.488878, 2.841315, 5.42735", \
            "0.0583884, 0.0659023, 0.0784195, 0.0887473, 0.0975745, 0.1125548, 0.1251251, 0.1464595, 0.1646359, 0.1962996, 0.2275505, 0.3800479, 0.7393499, 1.488891, 2.841328, 5.427351", \
            "0.0713736, 0.0801729, 0.0951309, 0.1076667, 0.1184646, 0.1367851, 0.1520661, 0.1775958, 0.1989648, 0.2354386, 0.2670126, 0.403403, 0.741681, 1.488891, 2.841333, 5.427347", \
            "0.0849058, 0.0947917, 0.1118955, 0.1264665, 0.1391435, 0.1608123, 0.1789102, 0.2089905, 0.2338645, 0.275581, 0.311, 0.438694, 0.75476, 1.488891, 2.841352, 5.427369", \
            "0.09775, 0.108483, 0.127292, 0.143535, 0.157794, 0.182385, 0.203042, 0.237391, 0.265619, 0.312501, 0.351705, 0.480216, 0.776275, 1.488887, 2.841339, 5.427347", \
            "0.110163, 0.121583, 0.141802, 0.159439, 0.175054, 0.202207, 0.225176, 0.263493, 0.294945, 0.346844, 0.389845, 0.525727, 0.804068, 1.492255, 2.841365, 5.427385", \
            "0.12229, 0.134267, 0.155688, 0.174537, 0.191314, 0.220731, 0.245785, 0.287781, 0.32231, 0.379076, 0.425761, 0.571116, 0.836738, 1.501786, 2.841472, 5.427348" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044662, 0.003089696, 0.00413473, 0.006248007, 0.008361283, 0.01263477, 0.01690825, 0.02555012, 0.03419199, 0.06914331, 0.1398221, 0.2827493, 0.5406474, 1.033777");
          values ( \
            "0.00764071, 0.00865781, 0.01056576, 0.01238594, 0.01415311, 0.01764967, 0.02109944, 0.02802124, 0.03491373, 0.04882137, 0.06271239, 0.1188528, 0.2323436, 0.4618259, 0.8758757, 1.667622", \
            "0.00973464, 0.01073598, 0.01266454, 0.01452224, 0.0163239, 0.01987266, 0.02335698, 0.03031892, 0.0372341, 0.05116524, 0.06506885, 0.1212292, 0.2347298, 0.4642179, 0.8782824, 1.67003", \
            "0.01274564, 0.01439006, 0.01715313, 0.01947017, 0.02147251, 0.02504486, 0.0285585, 0.03556816, 0.0425155, 0.0564844, 0.07040855, 0.1266031, 0.2401224, 0.4696204, 0.8836969, 1.675447", \
            "0.01593257, 0.01849172, 0.02280271, 0.02643219, 0.02959171, 0.03505701, 0.03971381, 0.04766091, 0.05462121, 0.06860651, 0.08254791, 0.1387778, 0.2523192, 0.4818307, 0.8959163, 1.68767", \
            "0.01736003, 0.02071593, 0.02635993, 0.03110813, 0.03524443, 0.04239983, 0.04849473, 0.05886353, 0.06760563, 0.08245783, 0.09637353, 0.152583, 0.2661203, 0.495633, 0.9097204, 1.701475", \
            "0.0176818, 0.021713, 0.028486, 0.0341814, 0.0391362, 0.0477105, 0.0550092, 0.0674181, 0.0778577, 0.0954967, 0.1103122, 0.1664422, 0.2799516, 0.509448, 0.9235308, 1.715284", \
            "0.0162668, 0.0215698, 0.0304786, 0.0379608, 0.0444706, 0.0557207, 0.0652918, 0.0815423, 0.0951911, 0.118174, 0.1374013, 0.1979368, 0.3112846, 0.5407059, 0.9547513, 1.746487", \
            "0.0131693, 0.0195421, 0.0302374, 0.0392266, 0.0470399, 0.0605455, 0.07203, 0.0915171, 0.1078626, 0.1353533, 0.1583002, 0.2290566, 0.3427431, 0.5720306, 0.9860028, 1.777708", \
            "0.0085029, 0.0159242, 0.0283775, 0.038843, 0.0479519, 0.0636928, 0.0770753, 0.0997735, 0.1188028, 0.1507706, 0.17742, 0.2593319, 0.3784169, 0.6074795, 1.021343, 1.812988", \
            "0.0030274, 0.011378, 0.025396, 0.0371799, 0.0474424, 0.0651832, 0.0802722, 0.1058613, 0.1273114, 0.1633182, 0.1933019, 0.2852778, 0.4142388, 0.6430057, 1.056734, 1.848292", \
            "-0.0094777, 0.0004748, 0.0172113, 0.0313135, 0.043589, 0.0648563, 0.0829448, 0.113654, 0.1393903, 0.1825728, 0.2184977, 0.3283917, 0.4813906, 0.7142836, 1.127597, 1.918962", \
            "-0.0251842, -0.0137058, 0.0056461, 0.0219776, 0.0362302, 0.0609249, 0.0819717, 0.1177205, 0.1477015, 0.1980024, 0.2398269, 0.3675644, 0.5447174, 0.7951324, 1.207887, 1.998905", \
            "-0.0419635, -0.0291691, -0.0075379, 0.0107586, 0.0267473, 0.0544892, 0.0781602, 0.1184013, 0.1521803, 0.2088763, 0.2560133, 0.3998343, 0.5987923, 0.8759063, 1.288342, 2.078961", \
            "-0.059485, -0.045527, -0.021864, -0.001802, 0.015752, 0.046248, 0.072299, 0.11663, 0.153876, 0.216422, 0.268436, 0.427058, 0.646107, 0.950331, 1.368994, 2.159115", \
            "-0.077552, -0.062551, -0.037046, -0.015372, 0.003609, 0.036643, 0.064876, 0.112991, 0.153432, 0.221406, 0.277952, 0.450371, 0.688168, 1.017694, 1.449824, 2.239372" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044662, 0.003089696, 0.00413473, 0.006248007, 0.008361283, 0.01263477, 0.01690825, 0.02555012, 0.03419199, 0.06914331, 0.1398221, 0.2827493, 0.5406474, 1.033777");
          values ( \
            "0.00341407, 0.00449113, 0.00667278, 0.00888006, 0.01108729, 0.01555107, 0.02001467, 0.0290408, 0.03806671, 0.05631919, 0.07457118, 0.1483897, 0.2976679, 0.5995382, 1.144234, 2.185749", \
            "0.00376304, 0.00465533, 0.00667287, 0.00887993, 0.01108728, 0.01555177, 0.02001461, 0.02904192, 0.03806768, 0.05631986, 0.07457188, 0.1483909, 0.2976683, 0.5995381, 1.144233, 2.185749", \
            "0.00623146, 0.00730823, 0.00913836, 0.01065809, 0.01237572, 0.01618776, 0.02027297, 0.02904216, 0.03806761, 0.05631986, 0.07457343, 0.1483921, 0.2976689, 0.5995389, 1.144234, 2.185749", \
            "0.01057809, 0.01217264, 0.01484787, 0.01712885, 0.01915443, 0.02275531, 0.02586222, 0.03266624, 0.0402442, 0.0568842, 0.0745803, 0.1483951, 0.2976718, 0.5995396, 1.144234, 2.18575", \
            "0.0147492, 0.0168403, 0.0202865, 0.0231774, 0.0257126, 0.03017, 0.0340548, 0.0408704, 0.0470761, 0.0613932, 0.0772244, 0.1483927, 0.2976763, 0.5995412, 1.144235, 2.185751", \
            "0.0184623, 0.0209848, 0.0251115, 0.0285377, 0.0315265, 0.0367297, 0.0412343, 0.0490692, 0.0558638, 0.068512, 0.0827102, 0.1491927, 0.2976747, 0.5995464, 1.144236, 2.185752", \
            "0.02591, 0.0292523, 0.0346854, 0.0391648, 0.0430342, 0.0497107, 0.055422, 0.0652482, 0.0736687, 0.0882408, 0.1008094, 0.1580408, 0.2977632, 0.5995535, 1.14424, 2.185756", \
            "0.0326234, 0.0366352, 0.0431648, 0.0485314, 0.0531618, 0.0611107, 0.0678755, 0.0794245, 0.0892599, 0.1061434, 0.1206134, 0.1728, 0.3020385, 0.5995543, 1.144256, 2.185757", \
            "0.0396788, 0.0443361, 0.0519384, 0.0581945, 0.063576, 0.0728048, 0.0806269, 0.0939333, 0.1051997, 0.1244187, 0.1407982, 0.1938176, 0.3124632, 0.5995558, 1.144262, 2.185768", \
            "0.0463551, 0.0515785, 0.0601298, 0.0671787, 0.0732415, 0.0836245, 0.0924086, 0.107312, 0.1198811, 0.1412432, 0.1593596, 0.217099, 0.3269969, 0.6014231, 1.144251, 2.18578", \
            "0.0589357, 0.0651342, 0.0753349, 0.0837595, 0.0910374, 0.1034645, 0.1139883, 0.1317507, 0.1466759, 0.1718936, 0.1931448, 0.2601891, 0.3644742, 0.6160401, 1.144273, 2.185788", \
            "0.0723114, 0.0794315, 0.0912316, 0.1010251, 0.1094695, 0.123948, 0.1361749, 0.1568151, 0.1740992, 0.2032008, 0.2276293, 0.3040291, 0.415624, 0.644522, 1.146434, 2.185795", \
            "0.085104, 0.093008, 0.1061987, 0.1171995, 0.126702, 0.1430038, 0.1567715, 0.180014, 0.1994415, 0.2320775, 0.259382, 0.344323, 0.46722, 0.681771, 1.158618, 2.185812", \
            "0.0974956, 0.1060737, 0.120505, 0.132585, 0.14305, 0.16102, 0.176211, 0.201842, 0.223254, 0.25916, 0.289125, 0.381993, 0.515394, 0.725546, 1.179073, 2.185789", \
            "0.1096, 0.118761, 0.134299, 0.147358, 0.158721, 0.17822, 0.19474, 0.222584, 0.245862, 0.284839, 0.317314, 0.417604, 0.560873, 0.774278, 1.206122, 2.18624" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044662, 0.003089696, 0.00413473, 0.006248007, 0.008361283, 0.01263477, 0.01690825, 0.02555012, 0.03419199, 0.06914331, 0.1398221, 0.2827493, 0.5406474, 1.033777");
          values ( \
            "0.009543006, 0.009792348, 0.01012968, 0.01033676, 0.01047183, 0.01063564, 0.01072944, 0.01083207, 0.01088658, 0.01094348, 0.01097289, 0.01101938, 0.01104016, 0.01104707, 0.01106668, 0.01107517", \
            "0.009259452, 0.009428369, 0.009697156, 0.009898824, 0.01005279, 0.01027132, 0.0104148, 0.01058997, 0.01069128, 0.01080416, 0.01086453, 0.01096178, 0.01101136, 0.01103807, 0.01103428, 0.01103916", \
            "0.00909513, 0.009192515, 0.009362482, 0.009505884, 0.009627453, 0.009828877, 0.009985497, 0.01020927, 0.01035813, 0.01054374, 0.01065292, 0.0108413, 0.01094836, 0.01100387, 0.01101808, 0.01103916", \
            "0.009049356, 0.009097421, 0.009185289, 0.009266664, 0.00933928, 0.009471037, 0.009585912, 0.009776554, 0.00992673, 0.01015112, 0.0103033, 0.01061283, 0.01081721, 0.01093418, 0.01098928, 0.01102116", \
            "0.009102995, 0.009123413, 0.009171105, 0.009217704, 0.009263327, 0.009349931, 0.009429537, 0.009571694, 0.009695341, 0.009896917, 0.01005112, 0.0104116, 0.01068786, 0.01086038, 0.01095017, 0.01100316", \
            "0.009183131, 0.009189077, 0.009209373, 0.009234084, 0.009262052, 0.009319117, 0.009375267, 0.009481714, 0.009579244, 0.009749501, 0.009889909, 0.01025165, 0.01057317, 0.01079069, 0.01091008, 0.01098703", \
            "0.009407195, 0.00939181, 0.009372777, 0.009365303, 0.009364652, 0.009375456, 0.009393851, 0.00944219, 0.009495255, 0.009603042, 0.009703869, 0.010022, 0.01036872, 0.0106531, 0.01082334, 0.01093302", \
            "0.00966823, 0.009633316, 0.009584762, 0.009550703, 0.009532592, 0.009507396, 0.00949948, 0.009503133, 0.009522802, 0.009580038, 0.009645283, 0.009891592, 0.01022548, 0.01053661, 0.01074808, 0.01087902", \
            "0.009993076, 0.009936652, 0.0098564, 0.009801442, 0.009761011, 0.009705215, 0.00966976, 0.009632735, 0.009619368, 0.009627235, 0.009655761, 0.009824809, 0.01011513, 0.01042783, 0.01067049, 0.01082688", \
            "0.01034091, 0.01026317, 0.01015232, 0.01007486, 0.01001679, 0.009932195, 0.009873519, 0.009799052, 0.009757498, 0.009721591, 0.009718533, 0.009808925, 0.01004619, 0.01034605, 0.01060126, 0.01079088", \
            "0.01108472, 0.01096589, 0.01079508, 0.01067246, 0.01058235, 0.01044231, 0.01034458, 0.01020261, 0.01011068, 0.009996412, 0.009934103, 0.009880693, 0.009995715, 0.01024419, 0.01049248, 0.01070274", \
            "0.01197768, 0.01181518, 0.01157869, 0.01141028, 0.01128093, 0.01108617, 0.01094272, 0.01073541, 0.01058966, 0.01039438, 0.01027148, 0.01006402, 0.01003725, 0.01019555, 0.01040355, 0.0106326", \
            "0.01290859, 0.01270577, 0.01240669, 0.01219112, 0.01202505, 0.01177431, 0.01158892, 0.01131771, 0.01112372, 0.01085342, 0.0106739, 0.01031848, 0.01014945, 0.01020271, 0.0103677, 0.01056246", \
            "0.01386638, 0.01362659, 0.01326799, 0.0130067, 0.01280427, 0.01249827, 0.01227148, 0.01193871, 0.01169846, 0.01135706, 0.01112289, 0.01062823, 0.01031763, 0.01025229, 0.01036162, 0.01052832", \
            "0.01484418, 0.01457084, 0.01415593, 0.01384802, 0.01361193, 0.01324923, 0.01298301, 0.01258743, 0.01230362, 0.01189418, 0.01160858, 0.01097825, 0.01052579, 0.01033889, 0.0103241, 0.01049604" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044662, 0.003089696, 0.00413473, 0.006248007, 0.008361283, 0.01263477, 0.01690825, 0.02555012, 0.03419199, 0.06914331, 0.1398221, 0.2827493, 0.5406474, 1.033777");
          values ( \
            "-0.003444265, -0.003261078, -0.003037788, -0.002914849, -0.002841373, -0.002760679, -0.002718631, -0.00267572, -0.002654065, -0.002631944, -0.002621612, -0.00260626, -0.00259874, -0.002594446, -0.002594597, -0.002590814", \
            "-0.003866689, -0.003674268, -0.003399012, -0.003220777, -0.003101347, -0.002953819, -0.002872189, -0.002781632, -0.002735101, -0.002687348, -0.002663354, -0.002626456, -0.002608694, -0.002599864, -0.002596019, -0.002586854", \
            "-0.004270501, -0.004113864, -0.003852234, -0.003652615, -0.003500515, -0.003288583, -0.003153583, -0.002991584, -0.002901115, -0.002803628, -0.002751914, -0.002671924, -0.002631104, -0.0026107, -0.002603346, -0.002597384", \
            "-0.004517551, -0.004426381, -0.004250665, -0.004094875, -0.003958093, -0.003736225, -0.003569635, -0.003341036, -0.003196405, -0.003023876, -0.002927504, -0.002766298, -0.002680262, -0.002635666, -0.002614056, -0.002602946", \
            "-0.004554559, -0.004500919, -0.004387519, -0.004279015, -0.004174939, -0.003990223, -0.003836323, -0.003601045, -0.003434887, -0.003221876, -0.003091448, -0.002863534, -0.002732138, -0.002662162, -0.002628281, -0.002610182", \
            "-0.004520647, -0.004489669, -0.004418497, -0.00434216, -0.004265677, -0.004120832, -0.003989791, -0.003772172, -0.003605977, -0.003375362, -0.003226592, -0.002949178, -0.002780396, -0.002687739, -0.002642226, -0.002617418", \
            "-0.004346066, -0.004353752, -0.004343438, -0.004317536, -0.004284542, -0.004207412, -0.004125566, -0.003968318, -0.0038297, -0.00360884, -0.003448478, -0.003108856, -0.002875886, -0.002739957, -0.002669861, -0.002632466", \
            "-0.004106162, -0.004141622, -0.004179008, -0.004189448, -0.004188458, -0.004161333, -0.004119572, -0.004020159, -0.003918332, -0.003733581, -0.003585621, -0.00322915, -0.002955572, -0.002786073, -0.002695183, -0.00264611", \
            "-0.003791253, -0.00385472, -0.003936567, -0.003983601, -0.004011645, -0.004033083, -0.004029159, -0.003987165, -0.003925425, -0.003790533, -0.003666765, -0.003325234, -0.003027896, -0.002829273, -0.002720297, -0.002660186", \
            "-0.003445689, -0.003534213, -0.003656343, -0.003736407, -0.003790137, -0.003855063, -0.003884493, -0.003893925, -0.003870507, -0.003786574, -0.003691894, -0.003386921, -0.003083767, -0.002865381, -0.002741933, -0.002672912", \
            "-0.002694964, -0.002827678, -0.003022276, -0.003159814, -0.003262936, -0.003404524, -0.003496216, -0.003598187, -0.003643816, -0.003657785, -0.003627977, -0.003429726, -0.003152527, -0.002917599, -0.002775825, -0.002692244", \
            "-0.001786609, -0.001962041, -0.002228243, -0.002425019, -0.002577137, -0.002800265, -0.002954669, -0.003154037, -0.003271415, -0.00338937, -0.003431418, -0.003378175, -0.003171662, -0.002947479, -0.002797247, -0.002705258", \
            "-0.000838473, -0.001050539, -0.001379771, -0.001629435, -0.001826682, -0.00212505, -0.002339395, -0.002630851, -0.002816575, -0.003034915, -0.003147055, -0.003248162, -0.003137266, -0.002949171, -0.002804105, -0.002710297", \
            "0.0001360703, -0.0001082223, -0.0004932741, -0.0007912497, -0.001030329, -0.001398802, -0.001669803, -0.002050316, -0.002303, -0.002618108, -0.002799584, -0.003057543, -0.003059777, -0.002925446, -0.002796545, -0.002706769", \
            "0.001129303, 0.0008568002, 0.0004210203, 7.99708e-05, -0.0001984047, -0.0006318931, -0.0009582298, -0.001423237, -0.001741777, -0.002153025, -0.002402578, -0.002818415, -0.002944506, -0.002878737, -0.002776189, -0.002697157" );
        }
      }
    }
  }
}
