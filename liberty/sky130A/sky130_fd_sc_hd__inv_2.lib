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
    index_2 ("0.0005, 0.001011104, 0.002044663, 0.003089699, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.06914346, 0.1398225, 0.2827501, 0.5406481, 1.033776");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.001011104, 0.002044663, 0.003089699, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.06914346, 0.1398225, 0.2827501, 0.5406481, 1.033776");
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
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.003089699, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.06914346, 0.1398225, 0.2827501, 0.5406481, 1.033776");
          values ( \
            "0.01309544, 0.01550916, 0.02004635, 0.02435421, 0.02850825, 0.03666686, 0.04466595, 0.0606395, 0.07649763, 0.1084365, 0.1403063, 0.2690176, 0.5291264, 1.055032, 2.003935, 3.818319", \
            "0.01555992, 0.01780078, 0.02217918, 0.0264581, 0.03063517, 0.03888624, 0.04697729, 0.06308997, 0.07904051, 0.1110909, 0.143024, 0.2718408, 0.5320071, 1.057942, 2.00686, 3.821251", \
            "0.0220932, 0.02414157, 0.02826814, 0.03239931, 0.03649308, 0.0446829, 0.05278369, 0.06897725, 0.08501675, 0.1172093, 0.149239, 0.2782432, 0.5385244, 1.064523, 2.013471, 3.827879", \
            "0.03308081, 0.03650551, 0.04223781, 0.04706621, 0.05112781, 0.05911401, 0.06709411, 0.08318161, 0.09920511, 0.1314519, 0.1635595, 0.2927984, 0.5532756, 1.079398, 2.028411, 3.842854", \
            "0.04255003, 0.04707013, 0.05459443, 0.06088363, 0.06635323, 0.07584173, 0.08390623, 0.09984253, 0.1157781, 0.1479509, 0.1800461, 0.3093625, 0.5699775, 1.09621, 2.045287, 3.859769", \
            "0.0505391, 0.0560034, 0.0650863, 0.0726598, 0.0792162, 0.0905415, 0.100198, 0.1167673, 0.1326174, 0.1646876, 0.1967358, 0.3260324, 0.5867184, 1.113036, 2.06217, 3.876686", \
            "0.065788, 0.0729965, 0.0850151, 0.0950411, 0.1037185, 0.1186362, 0.131279, 0.1527237, 0.1707948, 0.2029383, 0.2348496, 0.3639617, 0.6246542, 1.151088, 2.100321, 3.914904", \
            "0.079015, 0.0875859, 0.1019771, 0.1140434, 0.1245074, 0.1425001, 0.1577232, 0.1834571, 0.2050142, 0.2413894, 0.2732853, 0.4021419, 0.6627441, 1.189196, 2.138495, 3.953131", \
            "0.0926784, 0.1024918, 0.1190966, 0.1331139, 0.1453135, 0.1663407, 0.1841483, 0.2142086, 0.2393207, 0.281478, 0.3167519, 0.4454603, 0.7058883, 1.232297, 2.181634, 3.996316", \
            "0.1055128, 0.1163665, 0.1348401, 0.1505314, 0.1642446, 0.1879576, 0.2080789, 0.2420604, 0.2704238, 0.3178978, 0.3574534, 0.4889253, 0.7491437, 1.275465, 2.2248, 4.039517", \
            "0.1296507, 0.1422069, 0.1637582, 0.1822331, 0.1984851, 0.2267862, 0.2509373, 0.2918474, 0.3260144, 0.3830964, 0.4304476, 0.5761416, 0.8358896, 1.361963, 2.311209, 4.125949", \
            "0.1553853, 0.1694967, 0.193855, 0.2148747, 0.2334745, 0.2660694, 0.2940534, 0.3416964, 0.3816044, 0.4483044, 0.5035454, 0.6719584, 0.9341514, 1.459844, 2.408913, 4.223606", \
            "0.1800993, 0.1955183, 0.2222443, 0.2454093, 0.2659873, 0.3022303, 0.3335083, 0.3870283, 0.4320283, 0.5073743, 0.5697823, 0.7593863, 1.032647, 1.557896, 2.506747, 4.321319", \
            "0.204115, 0.22067, 0.24946, 0.274496, 0.296799, 0.336228, 0.3704, 0.429138, 0.478715, 0.561946, 0.630945, 0.840278, 1.131309, 1.656088, 2.604669, 4.419079", \
            "0.22762, 0.245182, 0.275811, 0.302518, 0.326362, 0.368636, 0.405398, 0.468836, 0.522583, 0.613064, 0.688202, 0.916031, 1.229788, 1.754402, 2.702594, 4.516888" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.003089699, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.06914346, 0.1398225, 0.2827501, 0.5406481, 1.033776");
          values ( \
            "0.00865442, 0.01134646, 0.01677562, 0.02226327, 0.02774863, 0.0388374, 0.04992374, 0.07233818, 0.09475067, 0.1400707, 0.1853924, 0.3686866, 0.7393388, 1.488871, 2.841322, 5.42735", \
            "0.00865454, 0.0113466, 0.01677693, 0.02226451, 0.02774922, 0.03883829, 0.04992432, 0.07233978, 0.09475291, 0.1400749, 0.1853957, 0.3686861, 0.7393374, 1.48887, 2.841321, 5.427349", \
            "0.00988295, 0.01201461, 0.01680453, 0.02226453, 0.02774909, 0.03883989, 0.04992556, 0.07234054, 0.0947545, 0.140076, 0.1853961, 0.368688, 0.7393389, 1.488869, 2.841321, 5.427349", \
            "0.0162057, 0.0186921, 0.02224183, 0.0261166, 0.0304441, 0.0400156, 0.0502708, 0.0723449, 0.0947534, 0.1400763, 0.185399, 0.3686888, 0.7393394, 1.488871, 2.84132, 5.427348", \
            "0.0215265, 0.0245283, 0.0295948, 0.0339976, 0.0374651, 0.0453542, 0.0542359, 0.0739535, 0.0950835, 0.1400771, 0.1853973, 0.3686914, 0.7393404, 1.488871, 2.841321, 5.427347", \
            "0.0263408, 0.0298727, 0.0357354, 0.0407209, 0.0451709, 0.0527579, 0.060471, 0.0782428, 0.0977968, 0.1404108, 0.1853982, 0.3686878, 0.7393411, 1.488872, 2.841322, 5.427349", \
            "0.0356414, 0.0403374, 0.0479877, 0.0543206, 0.0598376, 0.0694987, 0.0779506, 0.0930022, 0.1095278, 0.1471785, 0.188247, 0.3686943, 0.7393463, 1.48887, 2.841321, 5.427349", \
            "0.0434804, 0.0491994, 0.0585291, 0.066174, 0.0727562, 0.0840798, 0.0938198, 0.1108166, 0.125715, 0.1591633, 0.1967638, 0.368791, 0.7393503, 1.48888, 2.841319, 5.42735", \
            "0.0512819, 0.0579779, 0.069008, 0.0780533, 0.0857923, 0.0989782, 0.110139, 0.1293214, 0.1459004, 0.1764762, 0.2106384, 0.3724602, 0.73934, 1.488883, 2.841319, 5.427348", \
            "0.0583884, 0.0659023, 0.0784195, 0.0887473, 0.0975746, 0.1125548, 0.1251251, 0.1464595, 0.164636, 0.1962997, 0.2275507, 0.3800486, 0.7393524, 1.488895, 2.841331, 5.42735", \
            "0.0713736, 0.0801729, 0.0951309, 0.1076667, 0.1184646, 0.1367852, 0.1520661, 0.1775958, 0.198965, 0.2354384, 0.2670124, 0.4034036, 0.741683, 1.488895, 2.841338, 5.427347", \
            "0.0849058, 0.0947917, 0.1118955, 0.1264665, 0.1391434, 0.1608122, 0.1789101, 0.2089904, 0.2338643, 0.275581, 0.310999, 0.438694, 0.754762, 1.488896, 2.841356, 5.427369", \
            "0.09775, 0.108483, 0.127292, 0.143535, 0.157794, 0.182385, 0.203042, 0.237391, 0.26562, 0.312502, 0.351706, 0.480216, 0.776277, 1.488891, 2.841343, 5.427346", \
            "0.110163, 0.121583, 0.141802, 0.159439, 0.175054, 0.202207, 0.225175, 0.263493, 0.294946, 0.346844, 0.389845, 0.525727, 0.804069, 1.492259, 2.841369, 5.427383", \
            "0.12229, 0.134267, 0.155688, 0.174537, 0.191314, 0.220732, 0.245785, 0.287781, 0.322311, 0.379076, 0.425761, 0.571117, 0.83674, 1.501789, 2.841475, 5.427346" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.003089699, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.06914346, 0.1398225, 0.2827501, 0.5406481, 1.033776");
          values ( \
            "0.00764071, 0.00865781, 0.01056576, 0.01238594, 0.01415311, 0.01764968, 0.02109946, 0.02802127, 0.03491377, 0.04882144, 0.06271249, 0.1188531, 0.2323442, 0.4618282, 0.8759, 1.667645", \
            "0.00973464, 0.01073598, 0.01266455, 0.01452224, 0.0163239, 0.01987266, 0.023357, 0.03031895, 0.03723414, 0.05116531, 0.06506895, 0.1212294, 0.2347303, 0.4642192, 0.8782932, 1.670039", \
            "0.01274564, 0.01439006, 0.01715314, 0.01947017, 0.02147252, 0.02504487, 0.02855852, 0.03556819, 0.04251554, 0.05648447, 0.07040865, 0.1266033, 0.240123, 0.4696217, 0.8837003, 1.675449", \
            "0.01593257, 0.01849172, 0.02280271, 0.0264322, 0.02959172, 0.03505701, 0.03971381, 0.04766101, 0.05462121, 0.06860661, 0.08254801, 0.1387781, 0.2523197, 0.481832, 0.8959174, 1.68767", \
            "0.01736003, 0.02071593, 0.02635993, 0.03110813, 0.03524443, 0.04239983, 0.04849473, 0.05886363, 0.06760573, 0.08245793, 0.09637363, 0.1525833, 0.2661209, 0.4956343, 0.9097214, 1.701474", \
            "0.0176818, 0.021713, 0.028486, 0.0341814, 0.0391362, 0.0477105, 0.0550092, 0.0674181, 0.0778578, 0.0954968, 0.1103123, 0.1664425, 0.2799522, 0.5094493, 0.9235328, 1.715284", \
            "0.0162668, 0.0215698, 0.0304786, 0.0379608, 0.0444707, 0.0557208, 0.0652919, 0.0815423, 0.0951911, 0.1181741, 0.1374015, 0.197937, 0.3112852, 0.5407072, 0.9547523, 1.746487", \
            "0.0131693, 0.0195421, 0.0302374, 0.0392266, 0.0470399, 0.0605455, 0.07203, 0.0915172, 0.1078627, 0.1353534, 0.1583004, 0.2290568, 0.3427436, 0.5720319, 0.9860038, 1.777707", \
            "0.0085029, 0.0159242, 0.0283775, 0.038843, 0.0479519, 0.0636929, 0.0770754, 0.0997736, 0.1188029, 0.1507708, 0.1774202, 0.2593322, 0.3784175, 0.6074808, 1.021344, 1.812988", \
            "0.0030274, 0.011378, 0.025396, 0.0371799, 0.0474425, 0.0651832, 0.0802722, 0.1058614, 0.1273116, 0.1633184, 0.1933021, 0.2852781, 0.4142394, 0.6430067, 1.056735, 1.848292", \
            "-0.0094777, 0.0004748, 0.0172113, 0.0313135, 0.043589, 0.0648564, 0.0829449, 0.1136541, 0.1393904, 0.182573, 0.218498, 0.3283921, 0.4813916, 0.7142846, 1.127599, 1.918961", \
            "-0.0251842, -0.0137058, 0.0056462, 0.0219776, 0.0362302, 0.0609249, 0.0819718, 0.1177207, 0.1477017, 0.1980027, 0.2398272, 0.3675644, 0.5447184, 0.7951334, 1.207888, 1.998905", \
            "-0.0419635, -0.0291691, -0.0075378, 0.0107587, 0.0267474, 0.0544893, 0.0781603, 0.1184013, 0.1521803, 0.2088763, 0.2560133, 0.3998353, 0.5987933, 0.8759083, 1.288343, 2.07896", \
            "-0.059485, -0.045527, -0.021864, -0.001802, 0.015752, 0.046248, 0.072299, 0.116631, 0.153876, 0.216422, 0.268437, 0.427058, 0.646108, 0.950332, 1.368995, 2.159115", \
            "-0.077552, -0.062551, -0.037046, -0.015372, 0.003609, 0.036643, 0.064876, 0.112991, 0.153432, 0.221406, 0.277953, 0.450371, 0.688169, 1.017696, 1.449825, 2.239372" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.003089699, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.06914346, 0.1398225, 0.2827501, 0.5406481, 1.033776");
          values ( \
            "0.00341407, 0.00449113, 0.00667278, 0.00888007, 0.01108731, 0.01555108, 0.02001469, 0.02904085, 0.03806676, 0.05631926, 0.07457134, 0.1483901, 0.2976686, 0.5995403, 1.144235, 2.185749", \
            "0.00376304, 0.00465533, 0.00667287, 0.00887993, 0.01108729, 0.01555185, 0.02001463, 0.02904195, 0.03806775, 0.05631993, 0.07457204, 0.1483913, 0.297669, 0.5995398, 1.144235, 2.18575", \
            "0.00623146, 0.00730823, 0.00913836, 0.0106581, 0.01237573, 0.01618778, 0.02027299, 0.02904219, 0.0380677, 0.05631993, 0.07457359, 0.1483925, 0.2976697, 0.5995406, 1.144235, 2.185749", \
            "0.01057809, 0.01217264, 0.01484788, 0.01712884, 0.01915443, 0.0227553, 0.0258623, 0.03266623, 0.0402443, 0.0568843, 0.0745805, 0.1483954, 0.2976725, 0.5995413, 1.144236, 2.185749", \
            "0.0147492, 0.0168403, 0.0202865, 0.0231774, 0.0257126, 0.03017, 0.0340548, 0.0408704, 0.0470762, 0.0613934, 0.0772246, 0.1483931, 0.297677, 0.5995428, 1.144237, 2.18575", \
            "0.0184623, 0.0209848, 0.0251115, 0.0285376, 0.0315266, 0.0367297, 0.0412342, 0.0490692, 0.0558639, 0.068512, 0.0827104, 0.149193, 0.2976755, 0.5995481, 1.144238, 2.185751", \
            "0.02591, 0.0292523, 0.0346854, 0.0391648, 0.0430342, 0.0497107, 0.0554221, 0.0652483, 0.0736688, 0.0882408, 0.1008095, 0.158041, 0.297764, 0.599555, 1.144241, 2.185755", \
            "0.0326234, 0.0366352, 0.0431648, 0.0485314, 0.0531618, 0.0611106, 0.0678755, 0.0794245, 0.0892601, 0.1061434, 0.1206136, 0.1728002, 0.3020392, 0.5995558, 1.144257, 2.185757", \
            "0.0396788, 0.0443361, 0.0519384, 0.0581945, 0.0635761, 0.0728047, 0.0806269, 0.0939333, 0.1051997, 0.1244188, 0.1407983, 0.1938178, 0.3124638, 0.5995573, 1.144263, 2.185767", \
            "0.0463551, 0.0515785, 0.0601298, 0.0671786, 0.0732415, 0.0836246, 0.0924087, 0.107312, 0.1198811, 0.1412433, 0.1593597, 0.2170993, 0.3269975, 0.6014245, 1.144252, 2.18578", \
            "0.0589357, 0.0651342, 0.075335, 0.0837595, 0.0910375, 0.1034645, 0.1139883, 0.1317508, 0.146676, 0.1718937, 0.193145, 0.2601898, 0.3644748, 0.6160414, 1.144275, 2.185787", \
            "0.0723114, 0.0794315, 0.0912316, 0.1010252, 0.1094695, 0.123948, 0.1361749, 0.1568152, 0.1740993, 0.2032016, 0.2276301, 0.3040288, 0.415624, 0.644523, 1.146436, 2.185795", \
            "0.085104, 0.093008, 0.1061987, 0.1171996, 0.126702, 0.1430038, 0.1567714, 0.1800149, 0.1994413, 0.2320784, 0.259381, 0.344322, 0.46722, 0.681773, 1.15862, 2.185811", \
            "0.0974956, 0.1060737, 0.120505, 0.132585, 0.14305, 0.16102, 0.176211, 0.201842, 0.223254, 0.25916, 0.289125, 0.381993, 0.515394, 0.725547, 1.179075, 2.185788", \
            "0.1096, 0.118761, 0.134299, 0.147358, 0.158721, 0.17822, 0.19474, 0.222585, 0.245862, 0.284839, 0.317313, 0.417605, 0.560874, 0.774279, 1.206123, 2.18624" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.003089699, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.06914346, 0.1398225, 0.2827501, 0.5406481, 1.033776");
          values ( \
            "0.009543006, 0.009792346, 0.01012967, 0.01033676, 0.01047182, 0.01063561, 0.0107294, 0.01083201, 0.01088667, 0.01094351, 0.01097287, 0.01101889, 0.01104082, 0.01105168, 0.01105903, 0.01105805", \
            "0.009259452, 0.009428386, 0.009697152, 0.009898816, 0.01005278, 0.01027129, 0.01041476, 0.01058991, 0.01069137, 0.01080419, 0.01086451, 0.01096129, 0.01101202, 0.01103728, 0.01105003, 0.01105805", \
            "0.00909513, 0.009192514, 0.009362495, 0.009505876, 0.00962744, 0.009829034, 0.009985463, 0.01020921, 0.01035804, 0.01054377, 0.01065289, 0.01084261, 0.01094902, 0.01100488, 0.01103203, 0.01104005", \
            "0.009049356, 0.00909742, 0.009185285, 0.009266656, 0.009339268, 0.009471014, 0.009585877, 0.009776494, 0.009926644, 0.01015115, 0.01030327, 0.01061414, 0.01081787, 0.01093519, 0.01099243, 0.01102205", \
            "0.009102995, 0.009123412, 0.009171101, 0.009217696, 0.009263315, 0.009349907, 0.009429502, 0.009571633, 0.009695615, 0.00989695, 0.01005109, 0.01041111, 0.01068673, 0.01085959, 0.01094973, 0.01100405", \
            "0.009183149, 0.009189076, 0.009209369, 0.009234075, 0.00926204, 0.009319093, 0.009375233, 0.009481834, 0.009579158, 0.009749534, 0.009889881, 0.01025296, 0.01057383, 0.0107899, 0.01090963, 0.01096991", \
            "0.009407195, 0.009391809, 0.009372773, 0.009365295, 0.009364639, 0.009375433, 0.009393997, 0.00944213, 0.009495349, 0.009603075, 0.00970384, 0.0100233, 0.01036758, 0.01065231, 0.0108247, 0.01093391", \
            "0.00966823, 0.009633315, 0.009584758, 0.009550695, 0.009532579, 0.009507373, 0.009499626, 0.009503073, 0.009522716, 0.00958007, 0.009645254, 0.009892899, 0.01022614, 0.01053582, 0.01074763, 0.01087991", \
            "0.009993076, 0.009936651, 0.009856396, 0.009801434, 0.009760998, 0.009705192, 0.009669726, 0.009632675, 0.009619282, 0.009627268, 0.009655732, 0.009826117, 0.0101158, 0.01042884, 0.01067004, 0.01082777", \
            "0.01034091, 0.01026317, 0.01015232, 0.01007485, 0.01001678, 0.009932172, 0.009873665, 0.009798992, 0.009757412, 0.009721623, 0.009718505, 0.009810232, 0.01004685, 0.01034526, 0.01060082, 0.01079177", \
            "0.01108472, 0.01096589, 0.01079508, 0.01067245, 0.01058234, 0.01044229, 0.01034454, 0.01020273, 0.0101106, 0.009996445, 0.009934074, 0.009880201, 0.009994576, 0.0102452, 0.01049203, 0.01070363", \
            "0.01197768, 0.01181518, 0.01157869, 0.01141027, 0.01128092, 0.01108633, 0.01094268, 0.01073535, 0.01058976, 0.01039424, 0.01027146, 0.01006353, 0.01003611, 0.01019656, 0.01040311, 0.01063349", \
            "0.01290859, 0.01270577, 0.01240669, 0.01219111, 0.01202503, 0.01177447, 0.01158888, 0.01131765, 0.01112364, 0.01085327, 0.01067388, 0.01031799, 0.01015011, 0.01020192, 0.01036725, 0.01056335", \
            "0.01386638, 0.01362659, 0.01326799, 0.01300669, 0.01280425, 0.01249825, 0.01227144, 0.01193865, 0.01169838, 0.01135709, 0.01112304, 0.01062773, 0.01031649, 0.0102515, 0.01036117, 0.01052921", \
            "0.01484418, 0.01457084, 0.01415592, 0.01384801, 0.01361191, 0.01324921, 0.01298298, 0.01258755, 0.01230353, 0.01189421, 0.01160855, 0.01097776, 0.01052465, 0.0103381, 0.01032365, 0.01049693" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011104, 0.002044663, 0.003089699, 0.004134734, 0.006248014, 0.008361294, 0.01263479, 0.01690828, 0.02555017, 0.03419206, 0.06914346, 0.1398225, 0.2827501, 0.5406481, 1.033776");
          values ( \
            "-0.003444265, -0.003261078, -0.003037788, -0.002914849, -0.002841373, -0.002760679, -0.002718631, -0.00267572, -0.002654065, -0.002631944, -0.002621612, -0.00260626, -0.00259874, -0.002595058, -0.002593301, -0.002592416", \
            "-0.003866689, -0.003674268, -0.003399012, -0.003220777, -0.003101347, -0.002953927, -0.002872189, -0.002781632, -0.002735101, -0.002687348, -0.002663354, -0.002626456, -0.002608694, -0.002599864, -0.002595749, -0.002593622", \
            "-0.004270501, -0.004113864, -0.003852234, -0.003652597, -0.003500515, -0.003288583, -0.003153583, -0.002991602, -0.002901115, -0.002803628, -0.002751914, -0.002671924, -0.002631104, -0.0026107, -0.002601258, -0.002596358", \
            "-0.004517551, -0.004426381, -0.004250665, -0.004094857, -0.003958093, -0.003736225, -0.003569635, -0.003341036, -0.003196441, -0.003023876, -0.002927504, -0.002766298, -0.002680262, -0.002635666, -0.002614056, -0.002602946", \
            "-0.004554559, -0.004500919, -0.004387519, -0.004279015, -0.004174939, -0.003990223, -0.003836323, -0.003601045, -0.003434887, -0.003221876, -0.003091448, -0.002863534, -0.002732174, -0.002662162, -0.002628281, -0.002610182", \
            "-0.004520647, -0.004489669, -0.004418497, -0.004342394, -0.004265677, -0.004120832, -0.003989791, -0.003772172, -0.003605977, -0.003375362, -0.003226592, -0.002949142, -0.002780396, -0.002687739, -0.002642226, -0.002617418", \
            "-0.004346066, -0.004353752, -0.004343438, -0.004317536, -0.004284542, -0.004207412, -0.004125566, -0.003968318, -0.0038297, -0.00360884, -0.003448478, -0.003108856, -0.002875886, -0.002739867, -0.002669861, -0.002632466", \
            "-0.004106162, -0.004141622, -0.004179008, -0.004189574, -0.004188458, -0.004161207, -0.004119572, -0.004020159, -0.003918188, -0.003733581, -0.003585657, -0.003229132, -0.002955572, -0.002786073, -0.002695183, -0.00264611", \
            "-0.003791253, -0.00385472, -0.003936567, -0.003983601, -0.004011645, -0.004033083, -0.004029159, -0.003987165, -0.003925425, -0.003790533, -0.003666765, -0.003325234, -0.003027896, -0.002829255, -0.002720297, -0.002660186", \
            "-0.003445689, -0.003534213, -0.003656343, -0.003736407, -0.003790137, -0.003855063, -0.003884493, -0.003893925, -0.003870507, -0.003786574, -0.003691894, -0.003386921, -0.003083767, -0.002865471, -0.002741933, -0.002672912", \
            "-0.002694964, -0.002827678, -0.003022276, -0.003159814, -0.003262936, -0.00340447, -0.003496216, -0.003598187, -0.003643816, -0.003657785, -0.003628013, -0.003429708, -0.003152527, -0.002917599, -0.002775825, -0.002692244", \
            "-0.001786609, -0.001962041, -0.002228243, -0.002425019, -0.002577137, -0.002800265, -0.002954669, -0.003154037, -0.003271415, -0.00338937, -0.003431418, -0.003378175, -0.003171662, -0.002947479, -0.002797247, -0.002705258", \
            "-0.000838473, -0.001050539, -0.001379771, -0.001629437, -0.001826682, -0.00212505, -0.002339395, -0.002630851, -0.002816701, -0.003034915, -0.003147055, -0.00324818, -0.003137266, -0.002949171, -0.002804105, -0.002710297", \
            "0.0001360703, -0.0001082223, -0.0004932741, -0.0007912497, -0.001030329, -0.001398804, -0.001669803, -0.002050334, -0.002303018, -0.002618108, -0.002799584, -0.003057543, -0.003059777, -0.002925464, -0.002796401, -0.002706769", \
            "0.001129303, 0.0008568002, 0.0004210203, 7.996864e-05, -0.0001984065, -0.0006319039, -0.0009582316, -0.001423255, -0.001741779, -0.002153025, -0.002402596, -0.002818415, -0.002944506, -0.002878737, -0.002776189, -0.002697157" );
        }
      }
    }
  }
}
