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
    index_2 ("0.0005, 0.001011104, 0.002044663, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.05166776, 0.06914346, 0.104483, 0.1398225, 0.2112863, 0.2827501");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.001011104, 0.002044663, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.05166776, 0.06914346, 0.104483, 0.1398225, 0.2112863, 0.2827501");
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
      capacitance : 0.0041124;
      rise_capacitance : 0.00411296;
      fall_capacitance : 0.00411184;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.28275;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.05166776, 0.06914346, 0.104483, 0.1398225, 0.2112863, 0.2827501");
          values ( \
            "0.01309544, 0.01550916, 0.02004635, 0.02850825, 0.03666686, 0.04466595, 0.0606395, 0.07649763, 0.1084365, 0.1403063, 0.2046807, 0.2690176, 0.3990817, 0.5291264, 0.7920843, 1.055032", \
            "0.01555992, 0.01780078, 0.02217918, 0.03063517, 0.03888624, 0.04697729, 0.06308997, 0.07904051, 0.1110909, 0.143024, 0.2074675, 0.2718408, 0.401943, 0.5320071, 0.7949847, 1.057942", \
            "0.0220932, 0.02414157, 0.02826814, 0.03649303, 0.0446829, 0.05278369, 0.06897725, 0.08501675, 0.1172093, 0.149239, 0.2138017, 0.2782432, 0.4084204, 0.5385244, 0.8015438, 1.064523", \
            "0.03308081, 0.03650551, 0.04223781, 0.05112781, 0.05911401, 0.06709411, 0.08318241, 0.09920511, 0.131452, 0.1635595, 0.2282592, 0.2927984, 0.4230994, 0.5532756, 0.8163754, 1.079398", \
            "0.04255003, 0.04707013, 0.05459443, 0.06635323, 0.07584173, 0.08390623, 0.09984273, 0.1157781, 0.1479509, 0.1800461, 0.2447762, 0.3093625, 0.4397438, 0.5699775, 0.8331475, 1.09621", \
            "0.0505391, 0.0560034, 0.0650863, 0.0792163, 0.0905415, 0.100198, 0.1167675, 0.1326174, 0.1646876, 0.1967358, 0.2614397, 0.3260324, 0.4564496, 0.5867184, 0.8499409, 1.113036", \
            "0.065788, 0.0729965, 0.0850151, 0.1037185, 0.1186362, 0.1312791, 0.1527237, 0.1707948, 0.2029383, 0.2348496, 0.2994175, 0.3639617, 0.4943669, 0.6246542, 0.8879403, 1.151088", \
            "0.079015, 0.0875859, 0.1019771, 0.1245074, 0.1425001, 0.1577232, 0.1834544, 0.2050142, 0.2413893, 0.2732853, 0.3376877, 0.4021423, 0.5324721, 0.6627441, 0.9260238, 1.189196", \
            "0.0926784, 0.1024918, 0.1190966, 0.1453135, 0.1663402, 0.1841465, 0.2142085, 0.2393207, 0.281478, 0.3167519, 0.381122, 0.4454584, 0.5756683, 0.7058713, 0.9691263, 1.232297", \
            "0.1055128, 0.1163666, 0.13484, 0.1642446, 0.1879576, 0.2080789, 0.2420604, 0.2704238, 0.3178978, 0.3574534, 0.4246976, 0.4889253, 0.6189917, 0.7491437, 1.012335, 1.275465", \
            "0.1296507, 0.1422069, 0.1637582, 0.1984851, 0.2267862, 0.2509373, 0.291847, 0.3260144, 0.3830965, 0.4304476, 0.5096186, 0.5761416, 0.7059186, 0.8358896, 1.098905, 1.361963", \
            "0.1553853, 0.1694967, 0.193855, 0.2334745, 0.2660694, 0.2940544, 0.3416964, 0.3816034, 0.4483044, 0.5035444, 0.5955374, 0.6719594, 0.8044034, 0.9341484, 1.196907, 1.459827", \
            "0.1800993, 0.1955183, 0.2222443, 0.2659873, 0.3022303, 0.3335083, 0.3870283, 0.4320283, 0.5073743, 0.5697823, 0.6735153, 0.7593863, 0.9030903, 1.032647, 1.29512, 1.557896", \
            "0.204115, 0.220671, 0.24946, 0.296799, 0.336228, 0.370402, 0.429139, 0.478715, 0.561946, 0.630945, 0.745577, 0.840266, 0.998167, 1.131311, 1.393495, 1.656071", \
            "0.22762, 0.245182, 0.275811, 0.326362, 0.368636, 0.405397, 0.468837, 0.522583, 0.613064, 0.688202, 0.813021, 0.916031, 1.087348, 1.229788, 1.492002, 1.754402" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.05166776, 0.06914346, 0.104483, 0.1398225, 0.2112863, 0.2827501");
          values ( \
            "0.00865442, 0.01134646, 0.01677562, 0.02774863, 0.0388374, 0.04992374, 0.07233818, 0.09475067, 0.1400707, 0.1853924, 0.2770403, 0.3686866, 0.5540131, 0.7393388, 1.114105, 1.488871", \
            "0.00865454, 0.0113466, 0.01677693, 0.02774922, 0.03883829, 0.04992432, 0.07233978, 0.09475291, 0.1400749, 0.1853957, 0.2770414, 0.3686861, 0.5540113, 0.7393374, 1.114104, 1.48887", \
            "0.00988295, 0.01201461, 0.01680453, 0.02774925, 0.03883989, 0.04992556, 0.07234091, 0.0947545, 0.140076, 0.1853961, 0.2770425, 0.368688, 0.5540135, 0.7393389, 1.114104, 1.488869", \
            "0.0162057, 0.01869211, 0.02224183, 0.0304441, 0.0400156, 0.0502707, 0.0723412, 0.0947534, 0.1400763, 0.185399, 0.2770438, 0.3686888, 0.5540146, 0.7393394, 1.114105, 1.488871", \
            "0.0215265, 0.0245285, 0.0295948, 0.0374651, 0.0453542, 0.0542359, 0.0739535, 0.0950835, 0.1400771, 0.1853973, 0.2770464, 0.3686914, 0.5540153, 0.7393404, 1.114106, 1.488871", \
            "0.0263408, 0.0298727, 0.0357354, 0.0451709, 0.0527579, 0.060471, 0.0782395, 0.0977968, 0.1404108, 0.1853982, 0.2770476, 0.3686878, 0.5540191, 0.7393411, 1.114104, 1.488872", \
            "0.0356414, 0.0403374, 0.0479877, 0.0598376, 0.0694987, 0.0779506, 0.0930022, 0.1095278, 0.1471785, 0.188247, 0.2770478, 0.3686943, 0.5540197, 0.7393463, 1.114107, 1.48887", \
            "0.0434804, 0.0491993, 0.0585292, 0.0727562, 0.0840798, 0.0938198, 0.1108265, 0.125715, 0.1591636, 0.1967638, 0.2799798, 0.368793, 0.5540208, 0.7393503, 1.114105, 1.48888", \
            "0.0512819, 0.0579779, 0.069008, 0.0857923, 0.0989785, 0.1101439, 0.1293215, 0.1459004, 0.1764762, 0.2106384, 0.2881721, 0.3724621, 0.5540331, 0.7393652, 1.114133, 1.488883", \
            "0.0583884, 0.0659023, 0.0784195, 0.0975746, 0.1125549, 0.125125, 0.1464595, 0.164636, 0.1962997, 0.2275507, 0.2999346, 0.3800486, 0.5550788, 0.7393524, 1.11412, 1.488895", \
            "0.0713736, 0.0801729, 0.0951309, 0.1184646, 0.1367852, 0.1520661, 0.1776048, 0.198965, 0.2354395, 0.2670124, 0.3308012, 0.4034036, 0.566253, 0.741683, 1.11411, 1.488895", \
            "0.0849058, 0.0947917, 0.1118955, 0.1391434, 0.1608095, 0.1789093, 0.2089904, 0.2338653, 0.275581, 0.311, 0.373287, 0.438716, 0.589236, 0.75479, 1.114515, 1.488876", \
            "0.09775, 0.108483, 0.127293, 0.157794, 0.182385, 0.203042, 0.23739, 0.26562, 0.312502, 0.351706, 0.419156, 0.480216, 0.619809, 0.776277, 1.121431, 1.488891", \
            "0.110163, 0.121583, 0.141802, 0.175054, 0.202211, 0.225175, 0.263494, 0.294945, 0.346843, 0.389846, 0.462816, 0.525743, 0.656032, 0.804094, 1.135598, 1.492276", \
            "0.12229, 0.134267, 0.155688, 0.191314, 0.220732, 0.245785, 0.287788, 0.322311, 0.379076, 0.425761, 0.504214, 0.571117, 0.696434, 0.83674, 1.155411, 1.501789" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.05166776, 0.06914346, 0.104483, 0.1398225, 0.2112863, 0.2827501");
          values ( \
            "0.00764071, 0.00865781, 0.01056576, 0.01415311, 0.01764968, 0.02109946, 0.02802127, 0.03491377, 0.04882144, 0.06271249, 0.09078683, 0.1188531, 0.1756007, 0.2323442, 0.3470872, 0.4618282", \
            "0.00973464, 0.01073598, 0.01266455, 0.0163239, 0.01987266, 0.023357, 0.03031932, 0.03723414, 0.05116531, 0.06506895, 0.09315631, 0.1212294, 0.1779836, 0.2347303, 0.3494766, 0.4642192", \
            "0.01274564, 0.01439006, 0.01715313, 0.02147252, 0.02504487, 0.02855852, 0.03556873, 0.04251554, 0.05648447, 0.07040865, 0.09851865, 0.1266033, 0.1833699, 0.240123, 0.3548759, 0.4696217", \
            "0.01593257, 0.01849172, 0.02280271, 0.02959172, 0.03505701, 0.03971381, 0.04766121, 0.05462121, 0.06860661, 0.08254801, 0.1106806, 0.1387781, 0.1955583, 0.2523197, 0.3670816, 0.481832", \
            "0.01736003, 0.02071593, 0.02635993, 0.03524453, 0.04239983, 0.04849473, 0.05886363, 0.06760573, 0.08245793, 0.09637363, 0.1244894, 0.1525833, 0.209362, 0.2661209, 0.380883, 0.4956343", \
            "0.0176818, 0.021713, 0.028486, 0.0391362, 0.0477105, 0.0550092, 0.0674177, 0.0778578, 0.0954968, 0.1103123, 0.1383727, 0.1664425, 0.2232016, 0.2799522, 0.394702, 0.5094493", \
            "0.0162668, 0.0215698, 0.0304786, 0.0444707, 0.0557208, 0.0652919, 0.0815423, 0.0951911, 0.1181741, 0.1374015, 0.1697852, 0.197937, 0.254585, 0.3112852, 0.4259879, 0.5407072", \
            "0.0131693, 0.0195421, 0.0302374, 0.0470399, 0.0605455, 0.07203, 0.0915144, 0.1078627, 0.1353533, 0.1583004, 0.1968348, 0.2290568, 0.2861373, 0.3427436, 0.457355, 0.5720319", \
            "0.0085029, 0.0159242, 0.0283775, 0.0479519, 0.0636928, 0.0770754, 0.0997736, 0.1188029, 0.1507708, 0.1774202, 0.2220799, 0.259328, 0.3219569, 0.3784172, 0.4928759, 0.6074729", \
            "0.0030274, 0.011378, 0.025396, 0.0474425, 0.0651832, 0.0802722, 0.1058614, 0.1273116, 0.1633184, 0.1933021, 0.2434906, 0.2852781, 0.3553885, 0.4142394, 0.5285039, 0.6430067", \
            "-0.0094777, 0.0004748, 0.0172113, 0.043589, 0.0648564, 0.0829449, 0.1136513, 0.1393904, 0.1825729, 0.218498, 0.2785186, 0.3283921, 0.4118365, 0.4813916, 0.6000466, 0.7142846", \
            "-0.0251842, -0.0137058, 0.0056462, 0.0362302, 0.0609234, 0.0819729, 0.1177206, 0.1477017, 0.1980027, 0.2398272, 0.3096354, 0.3675604, 0.4642774, 0.5447134, 0.6796004, 0.7951294", \
            "-0.0419635, -0.0291691, -0.0075378, 0.0267474, 0.0544893, 0.0781602, 0.1184013, 0.1521803, 0.2088763, 0.2560133, 0.3346493, 0.3998353, 0.5085323, 0.5987933, 0.7498583, 0.8759083", \
            "-0.059485, -0.045527, -0.021864, 0.015752, 0.046248, 0.0723, 0.11663, 0.153876, 0.216422, 0.268437, 0.355192, 0.427053, 0.546796, 0.646106, 0.812067, 0.950318", \
            "-0.077552, -0.062551, -0.037046, 0.003609, 0.036643, 0.064876, 0.112985, 0.153432, 0.221406, 0.277953, 0.372265, 0.450371, 0.580417, 0.688169, 0.868047, 1.017696" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.05166776, 0.06914346, 0.104483, 0.1398225, 0.2112863, 0.2827501");
          values ( \
            "0.00341407, 0.00449113, 0.00667278, 0.01108731, 0.01555108, 0.02001469, 0.02904085, 0.03806676, 0.05631926, 0.07457134, 0.1114808, 0.1483901, 0.2230293, 0.2976686, 0.4486045, 0.5995403", \
            "0.00376304, 0.00465533, 0.00667287, 0.01108729, 0.01555185, 0.02001463, 0.02904127, 0.03806775, 0.05631993, 0.07457204, 0.1114814, 0.1483913, 0.2230303, 0.297669, 0.4486042, 0.5995398", \
            "0.00623146, 0.00730823, 0.00913837, 0.01237573, 0.01618778, 0.02027299, 0.02904134, 0.0380677, 0.05631993, 0.07457359, 0.111483, 0.1483925, 0.2230308, 0.2976697, 0.4486053, 0.5995406", \
            "0.01057809, 0.01217264, 0.01484788, 0.01915443, 0.0227553, 0.02586231, 0.03266438, 0.0402443, 0.0568843, 0.0745805, 0.1114829, 0.1483954, 0.2230343, 0.2976725, 0.4486068, 0.5995413", \
            "0.0147492, 0.0168403, 0.0202865, 0.0257131, 0.0301699, 0.0340548, 0.0408704, 0.0470762, 0.0613934, 0.0772246, 0.1118174, 0.1483931, 0.223036, 0.297677, 0.4486101, 0.5995428", \
            "0.0184623, 0.0209848, 0.0251115, 0.0315265, 0.0367297, 0.0412343, 0.0490722, 0.0558639, 0.068512, 0.0827104, 0.1146685, 0.149193, 0.2230365, 0.2976755, 0.4486153, 0.5995481", \
            "0.02591, 0.0292523, 0.0346854, 0.0430342, 0.0497107, 0.055422, 0.0652483, 0.0736688, 0.0882408, 0.1008095, 0.1276589, 0.158041, 0.2255181, 0.297764, 0.4486128, 0.599555", \
            "0.0326234, 0.0366352, 0.0431648, 0.0531618, 0.0611106, 0.0678755, 0.0794289, 0.0892601, 0.1061431, 0.1206135, 0.1459862, 0.1728002, 0.2344761, 0.3020392, 0.4486145, 0.5995558", \
            "0.0396788, 0.0443361, 0.0519384, 0.063576, 0.0728057, 0.080628, 0.0939333, 0.1051997, 0.1244187, 0.1407983, 0.1690259, 0.1938257, 0.2496378, 0.3124774, 0.4513577, 0.5995783", \
            "0.0463551, 0.0515785, 0.0601298, 0.0732415, 0.0836246, 0.0924087, 0.107312, 0.1198811, 0.1412433, 0.1593597, 0.190443, 0.2170993, 0.2684867, 0.3269975, 0.458875, 0.6014245", \
            "0.0589357, 0.0651342, 0.075335, 0.0910375, 0.1034645, 0.1139883, 0.1317598, 0.146676, 0.171894, 0.193145, 0.2293668, 0.2601898, 0.3134012, 0.3644748, 0.4837007, 0.6160414", \
            "0.0723114, 0.0794315, 0.0912316, 0.1094696, 0.1239526, 0.1361782, 0.156815, 0.1740993, 0.2032016, 0.2276301, 0.2690125, 0.3040451, 0.364087, 0.415631, 0.522506, 0.644555", \
            "0.085104, 0.093008, 0.1061987, 0.126702, 0.1430038, 0.1567721, 0.1800149, 0.1994423, 0.2320784, 0.259381, 0.305464, 0.344322, 0.410639, 0.467219, 0.569134, 0.681774", \
            "0.0974956, 0.1060737, 0.120505, 0.14305, 0.161024, 0.176212, 0.201843, 0.223254, 0.25916, 0.289125, 0.339597, 0.382003, 0.454107, 0.515407, 0.621143, 0.725591", \
            "0.1096, 0.118761, 0.134299, 0.158721, 0.17822, 0.19474, 0.222599, 0.245862, 0.284839, 0.317314, 0.371864, 0.417605, 0.495148, 0.560874, 0.673755, 0.774279" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.05166776, 0.06914346, 0.104483, 0.1398225, 0.2112863, 0.2827501");
          values ( \
            "0.009543006, 0.009792346, 0.01012967, 0.01047182, 0.01063561, 0.0107294, 0.01083206, 0.01088667, 0.01094351, 0.01097287, 0.01100295, 0.01101889, 0.01103423, 0.01104082, 0.01104882, 0.01105168", \
            "0.009259452, 0.009428368, 0.009697152, 0.01005296, 0.01027129, 0.01041476, 0.01058996, 0.01069137, 0.01080419, 0.01086451, 0.01092825, 0.01096129, 0.01099463, 0.01101202, 0.01102902, 0.01103728", \
            "0.00909513, 0.009192514, 0.009362495, 0.00962744, 0.009829034, 0.009985463, 0.01020944, 0.01035804, 0.01054377, 0.01065289, 0.01077553, 0.01084261, 0.01091202, 0.01094902, 0.0109862, 0.01100488", \
            "0.009049356, 0.009097312, 0.009185141, 0.009339268, 0.009471014, 0.009585877, 0.009776585, 0.009926644, 0.01015133, 0.01030327, 0.01049743, 0.01061414, 0.0107448, 0.01081787, 0.0108944, 0.01093519", \
            "0.009102995, 0.009123358, 0.009171101, 0.009263315, 0.009349907, 0.009429502, 0.009571633, 0.009695435, 0.00989695, 0.01005127, 0.0102683, 0.01041111, 0.01058678, 0.01068673, 0.01079938, 0.01085959", \
            "0.009183149, 0.009188968, 0.009209369, 0.00926204, 0.009319093, 0.009375233, 0.00948177, 0.009579158, 0.009749534, 0.009889881, 0.01010478, 0.01025296, 0.01045197, 0.01057383, 0.01071336, 0.0107899", \
            "0.009407195, 0.009391791, 0.009372755, 0.009364639, 0.009375433, 0.009393997, 0.00944213, 0.009495349, 0.009603075, 0.00970384, 0.009880434, 0.0100233, 0.01022952, 0.01036758, 0.01054672, 0.01065231", \
            "0.00966823, 0.009633369, 0.009584812, 0.009532579, 0.009507373, 0.009499626, 0.009503795, 0.009522716, 0.00958007, 0.009645254, 0.00977697, 0.009892899, 0.01008106, 0.01022614, 0.01041428, 0.01053582", \
            "0.009993076, 0.009936651, 0.009856396, 0.009760998, 0.009705192, 0.009670101, 0.009632495, 0.009619462, 0.009627448, 0.009655732, 0.00973817, 0.009823876, 0.009982058, 0.01010683, 0.01029728, 0.01042911", \
            "0.01034091, 0.01026315, 0.0101523, 0.0100166, 0.009932172, 0.009873665, 0.009798992, 0.009757592, 0.009721443, 0.009718325, 0.009753812, 0.009810232, 0.009932867, 0.01004685, 0.01022396, 0.01034526", \
            "0.01108472, 0.01096589, 0.01079508, 0.01058234, 0.01044229, 0.01034454, 0.01020417, 0.0101106, 0.009996445, 0.009934074, 0.009883405, 0.009880201, 0.009926392, 0.009996376, 0.01013302, 0.0102452", \
            "0.01197768, 0.01181518, 0.01157869, 0.01128092, 0.01108651, 0.01094322, 0.01073535, 0.01058976, 0.01039424, 0.01027146, 0.01013067, 0.01006328, 0.01002257, 0.010034, 0.0101063, 0.01018145", \
            "0.01290859, 0.01270577, 0.01240669, 0.01202503, 0.01177447, 0.01158888, 0.01131765, 0.01112364, 0.01085327, 0.01067388, 0.01044839, 0.01031799, 0.01019387, 0.01015011, 0.01015617, 0.01020192", \
            "0.01386638, 0.01362668, 0.01326799, 0.01280425, 0.01249825, 0.01227162, 0.01193865, 0.01169838, 0.01135691, 0.01112304, 0.0108167, 0.0106275, 0.0104169, 0.01031602, 0.0102451, 0.01024289", \
            "0.01484418, 0.01457084, 0.01415592, 0.01361191, 0.01324921, 0.01298298, 0.01258917, 0.01230353, 0.01189421, 0.01160855, 0.01122408, 0.01097776, 0.01068247, 0.01052465, 0.01038302, 0.0103381" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.05166776, 0.06914346, 0.104483, 0.1398225, 0.2112863, 0.2827501");
          values ( \
            "-0.003444265, -0.003261078, -0.00303777, -0.002841373, -0.002760679, -0.002718631, -0.002675719, -0.002654065, -0.002631944, -0.002621612, -0.002611335, -0.00260626, -0.002601222, -0.00259874, -0.002596278, -0.002595058", \
            "-0.003866689, -0.003674268, -0.003399498, -0.003101059, -0.002953927, -0.002872189, -0.002784151, -0.002735101, -0.002687348, -0.002663354, -0.002638929, -0.002626456, -0.00261456, -0.002608694, -0.002602776, -0.002599864", \
            "-0.004270501, -0.00411381, -0.003853296, -0.003500875, -0.003288583, -0.003153223, -0.002990953, -0.002901115, -0.00280361, -0.002751914, -0.002698563, -0.002671924, -0.002644872, -0.002631104, -0.002617338, -0.0026107", \
            "-0.004517551, -0.004426381, -0.004251745, -0.003958093, -0.003736225, -0.003569923, -0.003340999, -0.003196441, -0.003023858, -0.002927504, -0.002822025, -0.00276628, -0.002709456, -0.00268028, -0.002650602, -0.002635684", \
            "-0.004554559, -0.004500919, -0.004389211, -0.004177459, -0.003990079, -0.003836215, -0.003601009, -0.003434941, -0.003221462, -0.003091394, -0.002945667, -0.002863534, -0.002776704, -0.002732174, -0.002685504, -0.002662162", \
            "-0.004520647, -0.004489651, -0.004418911, -0.004265695, -0.004120832, -0.003988909, -0.003770929, -0.003605977, -0.003375362, -0.003226592, -0.003049509, -0.002949178, -0.002839092, -0.002780396, -0.002719146, -0.002687739", \
            "-0.004346066, -0.004353752, -0.004343348, -0.00428438, -0.004207412, -0.00412544, -0.003968336, -0.0038297, -0.003608858, -0.003448478, -0.003237987, -0.003108856, -0.002958684, -0.002875886, -0.002786394, -0.002739867", \
            "-0.004106162, -0.004141622, -0.004179512, -0.004188458, -0.004161206, -0.004119572, -0.004020554, -0.003918314, -0.003733527, -0.003585621, -0.003370107, -0.003229132, -0.003055398, -0.002955572, -0.002844515, -0.002786361", \
            "-0.003791252, -0.003854954, -0.003936603, -0.004011249, -0.004032561, -0.004029357, -0.003987543, -0.003925479, -0.003790533, -0.003666765, -0.003467847, -0.003324784, -0.003139908, -0.00302768, -0.002899488, -0.002827906", \
            "-0.003445689, -0.003534141, -0.003656631, -0.003790119, -0.003854685, -0.003884493, -0.003893925, -0.003870615, -0.003786538, -0.003691858, -0.003521308, -0.003386327, -0.003201504, -0.003083767, -0.002943893, -0.002865381", \
            "-0.002694964, -0.002827678, -0.003022276, -0.003262936, -0.00340447, -0.003496216, -0.003598798, -0.003644176, -0.003657803, -0.003628013, -0.003529211, -0.003429708, -0.003267798, -0.003152545, -0.003005093, -0.002917599", \
            "-0.001786609, -0.001962041, -0.002228243, -0.002577137, -0.002800481, -0.002954633, -0.003153983, -0.003271415, -0.00338937, -0.003431418, -0.00342492, -0.003377905, -0.003266899, -0.003170709, -0.00303474, -0.002947264", \
            "-0.0008384729, -0.001050539, -0.001379771, -0.00182679, -0.002125176, -0.002339485, -0.002631013, -0.002816575, -0.003034555, -0.003146965, -0.00323666, -0.003248234, -0.003201219, -0.003137212, -0.003027485, -0.002949279", \
            "0.0001360702, -0.0001082183, -0.0004932723, -0.001030268, -0.001398847, -0.001669889, -0.002050316, -0.002303018, -0.002618126, -0.002799584, -0.002983761, -0.003056661, -0.003083932, -0.003059758, -0.002987166, -0.002925071", \
            "0.001129303, 0.0008568002, 0.0004210329, -0.0001983975, -0.0006319038, -0.0009581416, -0.001424027, -0.001741779, -0.002153079, -0.002402596, -0.00268129, -0.002818289, -0.002924867, -0.002944416, -0.00291875, -0.002878737" );
        }
      }
    }
  }
}
