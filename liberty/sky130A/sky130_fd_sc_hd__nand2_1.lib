/* sky130_fd_sc_hd__nand2_1 at tt (1.8 V, 25 C), characterised in ngspice by numthreshwave */
library (numthreshwave_sky130_fd_sc_hd__nand2_1_tt) {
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
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.2550173, 0.4585223, 0.8244252");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.2550173, 0.4585223, 0.8244252");
  }
  lu_table_template (delay_B_Y) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.2535506, 0.4564447, 0.821697");
  }
  power_lut_template (energy_B_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.2535506, 0.4564447, 0.821697");
  }
  cell (sky130_fd_sc_hd__nand2_1) {
    area : 3.7536;
    cell_leakage_power : 0.0014899;
    leakage_power () {
      when : "!A&!B";
      value : 6.20253e-05;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00022502;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.000216877;
    }
    leakage_power () {
      when : "A&B";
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
      capacitance : 0.00205628;
      rise_capacitance : 0.00205641;
      fall_capacitance : 0.00205615;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00201007;
      rise_capacitance : 0.00202174;
      fall_capacitance : 0.00199839;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.821697;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.2550173, 0.4585223, 0.8244252");
          values ( \
            "0.01815742, 0.0220486, 0.02548317, 0.02879247, 0.03479635, 0.0406624, 0.06218403, 0.1019733, 0.1390824, 0.1761578, 0.3149015, 0.5746408, 1.06109, 1.893811, 3.39134, 6.083891", \
            "0.02024788, 0.02407701, 0.0275333, 0.03089621, 0.03701849, 0.04299258, 0.06476518, 0.1047447, 0.1419394, 0.1790595, 0.3178845, 0.5776839, 1.064143, 1.896604, 3.394141, 6.086558", \
            "0.02624901, 0.02986409, 0.03320907, 0.03651768, 0.04262454, 0.04863502, 0.07063005, 0.1108878, 0.1482203, 0.1854218, 0.3243977, 0.5842943, 1.070831, 1.903437, 3.400991, 6.09272", \
            "0.03938201, 0.04392881, 0.04765041, 0.05085441, 0.05675851, 0.06265491, 0.08456591, 0.1250026, 0.1624958, 0.1998198, 0.3390407, 0.5991114, 1.085767, 1.918603, 3.416183, 6.108412", \
            "0.05074883, 0.05667373, 0.06148893, 0.06582103, 0.07301713, 0.07932603, 0.1009736, 0.1413236, 0.1788585, 0.2162381, 0.3556247, 0.615842, 1.102604, 1.935629, 3.433174, 6.125548", \
            "0.0603826, 0.0675116, 0.0732953, 0.0784795, 0.0870636, 0.0946085, 0.1177344, 0.1579093, 0.1954092, 0.2328009, 0.3722679, 0.6325927, 1.119441, 1.952479, 3.450126, 6.142582", \
            "0.0786707, 0.0880973, 0.0957471, 0.102595, 0.1138954, 0.1237851, 0.1536728, 0.1959362, 0.2332712, 0.2705911, 0.4100607, 0.6705065, 1.157495, 1.99069, 3.488385, 6.180945", \
            "0.0942654, 0.1055773, 0.1147857, 0.1230399, 0.1366623, 0.1485802, 0.1844459, 0.2338396, 0.2715312, 0.3087344, 0.4480684, 0.7085249, 1.195593, 2.028862, 3.526629, 6.219257", \
            "0.1246454, 0.1392684, 0.1512739, 0.1620928, 0.180031, 0.1957679, 0.2431338, 0.3078269, 0.3551399, 0.3955367, 0.5344546, 0.7947297, 1.281784, 2.115148, 3.613, 6.305758", \
            "0.1515321, 0.1686883, 0.1828674, 0.1957048, 0.2170968, 0.2359512, 0.2929517, 0.3708229, 0.4274976, 0.4756076, 0.6213506, 0.8812586, 1.368196, 2.201517, 3.699417, 6.392214", \
            "0.1796097, 0.1990984, 0.2152746, 0.2299984, 0.2546314, 0.2764404, 0.3427884, 0.4337914, 0.4999304, 0.5559134, 0.7197324, 0.9792864, 1.465958, 2.299176, 3.797053, 6.48988", \
            "0.2061423, 0.2276213, 0.2455023, 0.2618053, 0.2892063, 0.3135553, 0.3880533, 0.4907963, 0.5655343, 0.6287163, 0.8127483, 1.077568, 1.56389, 2.396963, 3.894759, 6.587569", \
            "0.231604, 0.254831, 0.274211, 0.291915, 0.321727, 0.34831, 0.430057, 0.543448, 0.626101, 0.695955, 0.898865, 1.176044, 1.661963, 2.494828, 3.992505, 6.685285", \
            "0.256269, 0.281068, 0.301821, 0.320754, 0.352763, 0.381323, 0.46961, 0.592756, 0.682759, 0.758838, 0.979543, 1.274657, 1.760161, 2.592701, 4.090301, 6.783026" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.2550173, 0.4585223, 0.8244252");
          values ( \
            "0.0139636, 0.01854217, 0.0228333, 0.02712425, 0.03515903, 0.04319232, 0.07327844, 0.129624, 0.1823886, 0.2351517, 0.4327988, 0.8029863, 1.49634, 2.683431, 4.817845, 8.655518", \
            "0.01396368, 0.01854614, 0.02283441, 0.02712518, 0.03515873, 0.04319224, 0.07327942, 0.1296245, 0.1823886, 0.2351518, 0.4327988, 0.8029863, 1.496341, 2.683442, 4.817853, 8.655525", \
            "0.01418845, 0.01854663, 0.02283465, 0.02712465, 0.0351603, 0.04319246, 0.07328023, 0.1296246, 0.1823882, 0.2351517, 0.4327987, 0.8029867, 1.496341, 2.683438, 4.817855, 8.655528", \
            "0.0204469, 0.0232942, 0.02639, 0.0297708, 0.0365859, 0.043847, 0.0732803, 0.1296244, 0.1823899, 0.235153, 0.4327985, 0.8029854, 1.49634, 2.683446, 4.817856, 8.655534", \
            "0.0270577, 0.0309952, 0.0343019, 0.0368918, 0.0424027, 0.0485417, 0.0746576, 0.1296245, 0.18239, 0.235151, 0.4327993, 0.8029861, 1.496341, 2.683441, 4.817854, 8.655546", \
            "0.0328737, 0.0373974, 0.0411299, 0.0445723, 0.0502575, 0.0554715, 0.0788058, 0.1302223, 0.1823958, 0.2351549, 0.4328048, 0.8029887, 1.49634, 2.683444, 4.817855, 8.65554", \
            "0.0444013, 0.0502456, 0.0549755, 0.0592498, 0.0663971, 0.0728148, 0.0934317, 0.1378938, 0.1852867, 0.2356519, 0.4328037, 0.8029945, 1.496344, 2.683441, 4.817856, 8.655541", \
            "0.0542782, 0.0613801, 0.0670661, 0.072178, 0.0805888, 0.0880495, 0.1113355, 0.1507616, 0.1939566, 0.2408507, 0.432805, 0.8029983, 1.496349, 2.683444, 4.817854, 8.655533", \
            "0.0729809, 0.0825372, 0.0902275, 0.0970585, 0.1082393, 0.1179597, 0.1473187, 0.1893702, 0.2251444, 0.2653859, 0.4388802, 0.8029905, 1.496351, 2.683443, 4.817851, 8.655542", \
            "0.0888981, 0.1003881, 0.1097118, 0.1180777, 0.1317321, 0.1436022, 0.178843, 0.22762, 0.2649153, 0.3001829, 0.4575828, 0.803785, 1.496363, 2.683463, 4.817858, 8.655545", \
            "0.1050734, 0.1182986, 0.129176, 0.1389782, 0.1551184, 0.1691461, 0.2106695, 0.266903, 0.308855, 0.345738, 0.488283, 0.813767, 1.496364, 2.683491, 4.817865, 8.655536", \
            "0.120091, 0.134729, 0.146875, 0.157883, 0.176178, 0.192151, 0.239527, 0.303006, 0.349526, 0.389879, 0.525885, 0.832461, 1.496351, 2.683441, 4.817888, 8.65555", \
            "0.134342, 0.150173, 0.163405, 0.175454, 0.195582, 0.213311, 0.266104, 0.336597, 0.387636, 0.431437, 0.568343, 0.857631, 1.499484, 2.683474, 4.817902, 8.655543", \
            "0.148052, 0.164912, 0.179079, 0.192049, 0.213825, 0.233051, 0.290877, 0.368087, 0.423544, 0.470786, 0.613993, 0.887956, 1.508782, 2.683616, 4.817936, 8.65557" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.2550173, 0.4585223, 0.8244252");
          values ( \
            "0.01476051, 0.01737071, 0.01972391, 0.02202586, 0.02626072, 0.03044224, 0.0459357, 0.07476014, 0.1017008, 0.1286317, 0.2294646, 0.4182813, 0.7718922, 1.377304, 2.465953, 4.423256", \
            "0.01631822, 0.0189996, 0.02141632, 0.02377292, 0.02808694, 0.03232483, 0.04792735, 0.07682541, 0.1037969, 0.1307426, 0.2316012, 0.4204363, 0.7740758, 1.37938, 2.468035, 4.425216", \
            "0.02068116, 0.02338529, 0.02580968, 0.0281918, 0.03256692, 0.03686346, 0.05261697, 0.08163935, 0.1086634, 0.1356376, 0.2365471, 0.4254153, 0.77908, 1.384454, 2.473112, 4.43026", \
            "0.02691736, 0.03112192, 0.03459731, 0.03774991, 0.04303121, 0.04773051, 0.06354691, 0.09269431, 0.1197876, 0.1468087, 0.2478001, 0.4367187, 0.7904214, 1.395878, 2.484545, 4.441829", \
            "0.03091793, 0.03631953, 0.04078083, 0.04482703, 0.05159843, 0.05761093, 0.07617053, 0.1053658, 0.1324801, 0.1595205, 0.2605579, 0.4495139, 0.8032393, 1.408758, 2.497409, 4.454744", \
            "0.0333516, 0.0397633, 0.0450589, 0.0498492, 0.0578698, 0.0649837, 0.0868863, 0.1181959, 0.1452784, 0.1723128, 0.2733611, 0.4623301, 0.81607, 1.421587, 2.510267, 4.467627", \
            "0.0357902, 0.0440945, 0.0509474, 0.0571525, 0.06752, 0.0767052, 0.1049039, 0.1446521, 0.1744865, 0.2014724, 0.3024145, 0.4913555, 0.8450873, 1.45062, 2.539303, 4.49669", \
            "0.0358515, 0.0457137, 0.0538723, 0.0612413, 0.0735716, 0.0844891, 0.1179638, 0.1649882, 0.2001017, 0.230431, 0.331642, 0.5204754, 0.8741548, 1.479669, 2.568343, 4.525747", \
            "0.0315394, 0.0442523, 0.0547707, 0.0643074, 0.0802612, 0.0944, 0.1377371, 0.1984426, 0.2435569, 0.2823299, 0.3982202, 0.5865677, 0.9399997, 1.545379, 2.63399, 4.591369", \
            "0.0238867, 0.0388966, 0.0513486, 0.0626132, 0.0815276, 0.0982871, 0.1497802, 0.2219062, 0.2754175, 0.3213028, 0.4577696, 0.6530756, 1.00607, 1.611216, 2.69971, 4.657023", \
            "0.0129811, 0.0301843, 0.0444489, 0.0574098, 0.0791414, 0.0984584, 0.157865, 0.2412105, 0.3030094, 0.3559504, 0.5128984, 0.7286254, 1.080955, 1.68575, 2.774015, 4.731219", \
            "0.0005238, 0.019636, 0.0354973, 0.0499226, 0.0741327, 0.0956743, 0.1620493, 0.2553593, 0.3245753, 0.3838383, 0.5592353, 0.7992133, 1.156105, 1.760438, 2.848416, 4.805468", \
            "-0.013028, 0.007792, 0.025085, 0.040822, 0.067253, 0.09079, 0.163437, 0.265775, 0.341758, 0.406807, 0.599132, 0.861473, 1.231512, 1.835271, 2.922922, 4.879763", \
            "-0.027394, -0.005021, 0.013591, 0.030507, 0.058988, 0.084327, 0.16271, 0.273344, 0.355577, 0.425984, 0.634043, 0.917263, 1.30715, 1.91023, 2.997516, 4.954114" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.2550173, 0.4585223, 0.8244252");
          values ( \
            "0.01036805, 0.01350131, 0.01643355, 0.01936443, 0.02484913, 0.03033046, 0.05085808, 0.08928864, 0.1252753, 0.1612593, 0.2960511, 0.5485092, 1.021357, 1.83093, 3.286532, 5.903716", \
            "0.01036349, 0.01349976, 0.01643313, 0.01936454, 0.02485071, 0.0303339, 0.05086057, 0.08928982, 0.1252754, 0.1612599, 0.2960511, 0.5485091, 1.021357, 1.83093, 3.286533, 5.903717", \
            "0.01164088, 0.01423834, 0.01683866, 0.01954677, 0.02484311, 0.03033171, 0.05086172, 0.08929203, 0.1252778, 0.1612617, 0.2960514, 0.5485092, 1.021357, 1.83093, 3.286532, 5.903719", \
            "0.0171773, 0.02032631, 0.02301789, 0.02529754, 0.0292988, 0.03364637, 0.0517628, 0.0892923, 0.1252844, 0.1612636, 0.2960552, 0.5485105, 1.021356, 1.830926, 3.28653, 5.903717", \
            "0.0224297, 0.0261141, 0.0292123, 0.0320775, 0.0370169, 0.0415719, 0.0570312, 0.0908414, 0.125379, 0.1612658, 0.296059, 0.5485144, 1.021359, 1.830925, 3.286531, 5.903719", \
            "0.0272764, 0.0315036, 0.0350067, 0.0382272, 0.0437108, 0.048719, 0.0647918, 0.0953979, 0.1276626, 0.1618175, 0.2960596, 0.5485163, 1.021362, 1.83093, 3.286532, 5.903716", \
            "0.0369349, 0.0423288, 0.046727, 0.0507022, 0.0573846, 0.0633762, 0.0824708, 0.1116721, 0.1395472, 0.1700171, 0.2963777, 0.5485191, 1.02137, 1.830931, 3.286531, 5.903719", \
            "0.0454085, 0.0518249, 0.0570302, 0.061717, 0.0695084, 0.0764432, 0.0981309, 0.1305775, 0.156812, 0.1842208, 0.3015827, 0.5485266, 1.02138, 1.83093, 3.286537, 5.903718", \
            "0.0621351, 0.0704545, 0.0772086, 0.0832668, 0.0933016, 0.1021321, 0.1292231, 0.1682874, 0.1988002, 0.2263124, 0.3282491, 0.5538925, 1.021388, 1.830948, 3.28655, 5.903718", \
            "0.0769849, 0.086839, 0.0948385, 0.102059, 0.1139774, 0.1244681, 0.1563937, 0.2015608, 0.2361369, 0.2668737, 0.3668558, 0.5736146, 1.021603, 1.830976, 3.286546, 5.903736", \
            "0.0924441, 0.1037626, 0.1129919, 0.1212957, 0.1350714, 0.1471887, 0.1840098, 0.2355475, 0.2744608, 0.3086327, 0.41626, 0.607153, 1.03058, 1.830971, 3.286571, 5.903742", \
            "0.106979, 0.119571, 0.1298548, 0.1391266, 0.1545268, 0.1680927, 0.2093286, 0.266765, 0.309732, 0.347174, 0.463448, 0.648816, 1.049899, 1.830977, 3.286575, 5.903773", \
            "0.120871, 0.134584, 0.145816, 0.155952, 0.172815, 0.187687, 0.232951, 0.295878, 0.342689, 0.383242, 0.507827, 0.695843, 1.076944, 1.833668, 3.286641, 5.903794", \
            "0.134275, 0.149004, 0.16107, 0.172016, 0.190188, 0.206283, 0.255263, 0.323336, 0.373783, 0.417342, 0.549937, 0.745627, 1.109957, 1.843827, 3.286625, 5.903815" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.2535506, 0.4564447, 0.821697");
          values ( \
            "0.02655135, 0.03001004, 0.03318388, 0.03631893, 0.04786945, 0.06916984, 0.1087323, 0.1456412, 0.1825186, 0.3204134, 0.5783341, 1.060843, 1.890205, 3.383242, 6.071011", \
            "0.02882474, 0.03233958, 0.03555907, 0.03873233, 0.05038384, 0.07179051, 0.1114305, 0.1483738, 0.1852674, 0.3231983, 0.5811575, 1.063795, 1.892651, 3.38571, 6.073137", \
            "0.034746, 0.03827566, 0.04151619, 0.04471422, 0.05645812, 0.07798785, 0.1177605, 0.1547695, 0.191701, 0.3297013, 0.5877097, 1.070403, 1.899444, 3.392498, 6.079271", \
            "0.04937781, 0.05281081, 0.05600721, 0.05917001, 0.07086921, 0.09243561, 0.1323152, 0.1694007, 0.2063927, 0.3445085, 0.6026002, 1.085357, 1.914631, 3.407696, 6.095108", \
            "0.06424553, 0.06862283, 0.07238623, 0.07589513, 0.08764413, 0.1091136, 0.1489731, 0.1860833, 0.2230966, 0.3612896, 0.6194472, 1.102255, 1.93169, 3.424698, 6.11226", \
            "0.0768711, 0.0820804, 0.0865629, 0.0907202, 0.1043709, 0.1259983, 0.1657763, 0.2028663, 0.239888, 0.378112, 0.6363133, 1.119158, 1.948577, 3.44167, 6.129303", \
            "0.1009102, 0.1077447, 0.1136098, 0.1190603, 0.1368516, 0.1635584, 0.2040607, 0.2410581, 0.2780296, 0.416226, 0.6744628, 1.157362, 1.986875, 3.479976, 6.167691", \
            "0.1212974, 0.1295221, 0.1365762, 0.1431314, 0.1645044, 0.1964507, 0.242519, 0.2794874, 0.3163859, 0.4544742, 0.7126843, 1.195599, 2.025134, 3.51827, 6.206031", \
            "0.1602931, 0.1710703, 0.1803386, 0.1889715, 0.2171581, 0.2592414, 0.319406, 0.3645147, 0.4034802, 0.5412157, 0.7992417, 1.282066, 2.111604, 3.604758, 6.292598", \
            "0.193913, 0.2067244, 0.2177613, 0.2280829, 0.261911, 0.3125629, 0.3849012, 0.4388716, 0.4852406, 0.6283026, 0.8860176, 1.3687, 2.198151, 3.691283, 6.379119", \
            "0.2282745, 0.2429755, 0.2557004, 0.2676084, 0.3068304, 0.3658844, 0.4503904, 0.5133304, 0.5672504, 0.7269014, 0.9842434, 1.466669, 2.295985, 3.789053, 6.476854", \
            "0.2602033, 0.2765183, 0.2906683, 0.3039403, 0.3478283, 0.4142663, 0.5096963, 0.5807843, 0.6416073, 0.8208883, 1.082667, 1.564763, 2.39391, 3.886862, 6.57462", \
            "0.290459, 0.30819, 0.323596, 0.338065, 0.386067, 0.459106, 0.56447, 0.643075, 0.71029, 0.907913, 1.181243, 1.662972, 2.491904, 3.984705, 6.672417", \
            "0.319477, 0.338471, 0.354987, 0.37055, 0.422248, 0.501273, 0.615766, 0.701351, 0.774549, 0.989443, 1.27993, 1.761284, 2.589903, 4.082601, 6.770238" );
        }
        rise_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.2535506, 0.4564447, 0.821697");
          values ( \
            "0.02057973, 0.02519764, 0.02950768, 0.03381069, 0.04989149, 0.07994382, 0.1361273, 0.1886695, 0.2411935, 0.4377241, 0.805421, 1.493458, 2.675665, 4.803778, 8.634736", \
            "0.02058069, 0.02519463, 0.0295031, 0.03380608, 0.04988694, 0.07994396, 0.1361276, 0.1886696, 0.2411934, 0.4377241, 0.8054211, 1.493458, 2.675663, 4.803779, 8.634744", \
            "0.02057998, 0.02519578, 0.02950322, 0.03380704, 0.04988858, 0.07993986, 0.1361255, 0.1886696, 0.2411946, 0.4377242, 0.8054217, 1.493458, 2.675666, 4.803781, 8.634753", \
            "0.0232594, 0.027151, 0.0309269, 0.0348002, 0.0499722, 0.0799412, 0.1361243, 0.1886663, 0.2411953, 0.4377251, 0.8054223, 1.493459, 2.675661, 4.803779, 8.634747", \
            "0.0300047, 0.0334084, 0.0365547, 0.0398502, 0.0531674, 0.0806226, 0.1361265, 0.1886695, 0.2411926, 0.4377253, 0.8054239, 1.493459, 2.675661, 4.803779, 8.634751", \
            "0.0359389, 0.0401611, 0.043751, 0.0469732, 0.058734, 0.0838543, 0.1364072, 0.1886724, 0.2411966, 0.437726, 0.8054251, 1.493459, 2.675663, 4.80378, 8.634746", \
            "0.0480543, 0.0533653, 0.0578065, 0.0618828, 0.0751476, 0.0965879, 0.1429008, 0.190911, 0.2414844, 0.4377306, 0.8054307, 1.49346, 2.675665, 4.803779, 8.634752", \
            "0.0587234, 0.0650676, 0.0703077, 0.0751233, 0.0904658, 0.1134633, 0.1546496, 0.1987393, 0.2460607, 0.4377299, 0.8054395, 1.493465, 2.675667, 4.803782, 8.634746", \
            "0.0791813, 0.087667, 0.0946539, 0.1009797, 0.1208348, 0.1495717, 0.1912853, 0.2282404, 0.2692044, 0.4432746, 0.8054404, 1.493493, 2.675677, 4.803786, 8.63475", \
            "0.0963758, 0.1067495, 0.1152646, 0.1230086, 0.1471107, 0.1813439, 0.2296048, 0.2666809, 0.3027649, 0.4612616, 0.806146, 1.493474, 2.67569, 4.803796, 8.63475", \
            "0.1133702, 0.1256038, 0.1357027, 0.1448465, 0.1733808, 0.2135483, 0.268987, 0.310649, 0.347363, 0.491215, 0.815835, 1.493485, 2.675692, 4.803811, 8.634749", \
            "0.128665, 0.142539, 0.154016, 0.164433, 0.197024, 0.242807, 0.305214, 0.351358, 0.391507, 0.528104, 0.83421, 1.4935, 2.67568, 4.803822, 8.634777", \
            "0.14278, 0.158107, 0.170834, 0.182394, 0.218693, 0.269773, 0.338971, 0.389512, 0.433057, 0.56992, 0.859096, 1.49661, 2.675686, 4.80381, 8.634793", \
            "0.156035, 0.172674, 0.186487, 0.199125, 0.238835, 0.294898, 0.370648, 0.425482, 0.472416, 0.614988, 0.889075, 1.505903, 2.67586, 4.803859, 8.63477" );
        }
        cell_fall (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.2535506, 0.4564447, 0.821697");
          values ( \
            "0.01795592, 0.02048398, 0.02278059, 0.02504122, 0.03336178, 0.04874978, 0.07741183, 0.1041946, 0.1309714, 0.2311616, 0.4186464, 0.7695026, 1.372436, 2.457732, 4.411595", \
            "0.01989095, 0.02249627, 0.02485162, 0.02715881, 0.03558567, 0.05105495, 0.07977211, 0.1065787, 0.1333665, 0.2335755, 0.4210681, 0.7719319, 1.374766, 2.459805, 4.413838", \
            "0.02400564, 0.02665293, 0.02904612, 0.03139182, 0.0399389, 0.0555335, 0.08434775, 0.1111942, 0.1380035, 0.2382513, 0.4257688, 0.7766564, 1.379578, 2.464993, 4.418736", \
            "0.03076807, 0.03416151, 0.03707861, 0.03982481, 0.04919511, 0.06498851, 0.09397271, 0.1208995, 0.1477567, 0.2480881, 0.4356539, 0.7865699, 1.389508, 2.4749, 4.428799", \
            "0.03585613, 0.04011033, 0.04369253, 0.04700113, 0.05791083, 0.07538323, 0.1046932, 0.1317128, 0.1586289, 0.2590647, 0.4466945, 0.7976466, 1.400611, 2.486013, 4.439919", \
            "0.0393129, 0.0443896, 0.0486359, 0.052529, 0.0651078, 0.084461, 0.1153394, 0.1424617, 0.1694431, 0.2699956, 0.4576996, 0.8086953, 1.411681, 2.497101, 4.451029", \
            "0.0437075, 0.0504318, 0.0560248, 0.0611239, 0.0773578, 0.1012856, 0.1370132, 0.166281, 0.1936948, 0.2945746, 0.4824858, 0.8336013, 1.436654, 2.522112, 4.476063", \
            "0.0453107, 0.0534772, 0.060257, 0.0664154, 0.0859303, 0.1143025, 0.1551848, 0.1873872, 0.2169194, 0.3190117, 0.5071856, 0.8584538, 1.461591, 2.547097, 4.501081", \
            "0.0434546, 0.0544142, 0.0634881, 0.0717182, 0.0976422, 0.1349015, 0.1872011, 0.2265636, 0.2612316, 0.3732688, 0.5626797, 0.9144277, 1.517815, 2.603467, 4.557535", \
            "0.0373571, 0.0507056, 0.0617475, 0.0717334, 0.1031459, 0.1480951, 0.2106603, 0.2570886, 0.297218, 0.4217067, 0.6177606, 0.9701726, 1.573911, 2.65976, 4.613939", \
            "0.0276587, 0.0433588, 0.0563212, 0.0680578, 0.1049165, 0.1575586, 0.23053, 0.2843244, 0.3304414, 0.4696454, 0.6788194, 1.032858, 1.637109, 2.723245, 4.677591", \
            "0.0161521, 0.0339104, 0.0485741, 0.0618516, 0.1035593, 0.1631153, 0.2455283, 0.3060943, 0.3578143, 0.5117883, 0.7352123, 1.095257, 1.700153, 2.786647, 4.74119", \
            "0.003486, 0.023065, 0.039247, 0.053907, 0.099991, 0.165848, 0.256955, 0.323804, 0.380761, 0.549089, 0.787233, 1.15736, 1.763033, 2.849958, 4.80474", \
            "-0.009982, 0.011236, 0.028787, 0.044694, 0.094774, 0.166436, 0.265623, 0.338354, 0.400238, 0.582328, 0.835518, 1.218994, 1.825753, 2.913182, 4.868238" );
        }
        fall_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.2535506, 0.4564447, 0.821697");
          values ( \
            "0.01037419, 0.01349878, 0.01642287, 0.01934571, 0.03027563, 0.05072128, 0.08896885, 0.1247564, 0.160541, 0.294482, 0.5451519, 1.014285, 1.820424, 3.271662, 5.884186", \
            "0.01037959, 0.01350089, 0.0164238, 0.01934648, 0.03027869, 0.05072389, 0.08896979, 0.1247564, 0.1605415, 0.2944819, 0.5451518, 1.014286, 1.820438, 3.27167, 5.884203", \
            "0.01084586, 0.01375376, 0.0165438, 0.01940431, 0.03028399, 0.05072494, 0.08897213, 0.1247592, 0.1605431, 0.2944824, 0.545152, 1.014286, 1.820435, 3.271671, 5.884206", \
            "0.01465773, 0.01742414, 0.01998005, 0.02239229, 0.0319982, 0.0512749, 0.0889746, 0.1247612, 0.1605464, 0.2944849, 0.545154, 1.014285, 1.820438, 3.27167, 5.884202", \
            "0.0190872, 0.0220218, 0.0246642, 0.0272438, 0.0366361, 0.05417, 0.0900039, 0.1249258, 0.1605462, 0.2944916, 0.5451546, 1.014288, 1.820433, 3.27167, 5.884205", \
            "0.0233586, 0.0265555, 0.0293773, 0.0320921, 0.0417018, 0.058821, 0.0925873, 0.1263748, 0.1610992, 0.2944923, 0.5451604, 1.014288, 1.820437, 3.271671, 5.884205", \
            "0.0322601, 0.0360696, 0.0393735, 0.0424866, 0.0530913, 0.0709163, 0.1024732, 0.1333188, 0.1659591, 0.2950003, 0.5451693, 1.014298, 1.82044, 3.271674, 5.884205", \
            "0.0404121, 0.0447803, 0.0485304, 0.0520529, 0.0638082, 0.0828073, 0.1149841, 0.1441521, 0.1745129, 0.2983519, 0.545162, 1.014308, 1.820447, 3.271676, 5.884205", \
            "0.0572107, 0.0626114, 0.067242, 0.0715554, 0.0857753, 0.1078492, 0.1427778, 0.1727669, 0.2019467, 0.3144499, 0.5494025, 1.014317, 1.820463, 3.271679, 5.88421", \
            "0.0726961, 0.0788791, 0.0841804, 0.0891823, 0.1055548, 0.1306159, 0.1689628, 0.2006416, 0.2306589, 0.3391278, 0.5613437, 1.015183, 1.820495, 3.271691, 5.884217", \
            "0.0891565, 0.0960355, 0.1020117, 0.1076169, 0.1261157, 0.1543045, 0.1965741, 0.230595, 0.2620947, 0.372126, 0.581975, 1.021731, 1.820491, 3.271706, 5.884212", \
            "0.1047492, 0.1122196, 0.1187487, 0.1249028, 0.145305, 0.1763739, 0.222464, 0.25892, 0.292144, 0.405046, 0.608484, 1.033626, 1.820763, 3.271698, 5.884258", \
            "0.119574, 0.127583, 0.13462, 0.141279, 0.163423, 0.197194, 0.246948, 0.285839, 0.320911, 0.437412, 0.639602, 1.05004, 1.824297, 3.271748, 5.884279", \
            "0.133698, 0.142227, 0.149698, 0.15688, 0.180676, 0.216988, 0.270277, 0.311543, 0.348481, 0.469051, 0.673026, 1.07046, 1.8314, 3.271777, 5.884296" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.2550173, 0.4585223, 0.8244252");
          values ( \
            "0.005396742, 0.005552826, 0.005648263, 0.005713945, 0.00579206, 0.005839683, 0.005922336, 0.005972245, 0.005989529, 0.006003426, 0.006013071, 0.006021994, 0.006048382, 0.006028338, 0.006022832, 0.00603203", \
            "0.005164902, 0.005309952, 0.005415919, 0.005497189, 0.005609468, 0.005686377, 0.005833967, 0.005931205, 0.005969189, 0.005992125, 0.006023583, 0.006043594, 0.006044782, 0.006080538, 0.006078632, 0.00614003", \
            "0.004966452, 0.00506733, 0.005151175, 0.005224021, 0.005338262, 0.005428766, 0.005639027, 0.005807566, 0.005879369, 0.005921205, 0.005990643, 0.006029194, 0.006044782, 0.005967138, 0.005976032, 0.00612203", \
            "0.004857138, 0.004909722, 0.004957386, 0.005001883, 0.005080412, 0.005151224, 0.005356438, 0.005579187, 0.005694508, 0.005767562, 0.005898556, 0.00598073, 0.006025237, 0.006012138, 0.006026432, 0.00596003", \
            "0.004845653, 0.00487482, 0.00490326, 0.004931092, 0.004982141, 0.005031188, 0.0051932, 0.005408408, 0.005538626, 0.00562814, 0.005803841, 0.005921466, 0.005994637, 0.00602986, 0.006035432, 0.00597803", \
            "0.004864193, 0.004880183, 0.004896978, 0.004915249, 0.004949389, 0.004984028, 0.005107384, 0.005296351, 0.005423968, 0.005520256, 0.005721187, 0.005869403, 0.005962492, 0.006001338, 0.006031832, 0.00601403", \
            "0.004945373, 0.004943291, 0.004945038, 0.00494889, 0.004960225, 0.004974518, 0.005038463, 0.00516412, 0.005269343, 0.005357628, 0.005576217, 0.005761675, 0.005894347, 0.005972719, 0.006014657, 0.006015513", \
            "0.005051698, 0.005036981, 0.005028197, 0.005023284, 0.005018725, 0.005019403, 0.005043718, 0.005119617, 0.005195907, 0.005267875, 0.005473981, 0.005675683, 0.005833402, 0.005934737, 0.005996656, 0.006015513", \
            "0.005337754, 0.005299204, 0.005272294, 0.005251037, 0.005221062, 0.00519978, 0.005159134, 0.005152812, 0.005176114, 0.005210442, 0.005349937, 0.005543437, 0.005722822, 0.005856635, 0.005945281, 0.005997512", \
            "0.005661123, 0.005600631, 0.005557, 0.005522116, 0.005470811, 0.005431745, 0.005340562, 0.005270906, 0.005252246, 0.005252895, 0.005319429, 0.005470863, 0.005651842, 0.005792535, 0.005901105, 0.005980995", \
            "0.006054422, 0.005970548, 0.005909781, 0.005859615, 0.00578554, 0.005727862, 0.005586801, 0.005454859, 0.005395272, 0.005364135, 0.005351939, 0.00544217, 0.005599118, 0.00573607, 0.00585873, 0.005944994", \
            "0.006468457, 0.006362137, 0.00628427, 0.006220244, 0.006124155, 0.006048891, 0.00586094, 0.005672997, 0.005576213, 0.005516363, 0.005430668, 0.005453622, 0.005573649, 0.005704587, 0.005823554, 0.005910477", \
            "0.006897738, 0.006770106, 0.006675733, 0.006597793, 0.006480878, 0.00638846, 0.006155059, 0.005914736, 0.005783152, 0.005696144, 0.005541908, 0.005496629, 0.005570035, 0.005686163, 0.005795579, 0.00589396", \
            "0.007338737, 0.007190963, 0.007079436, 0.006989166, 0.006850075, 0.006742573, 0.006465198, 0.006174475, 0.006009862, 0.005897025, 0.005676781, 0.005565926, 0.005586476, 0.005653472, 0.005773828, 0.005875959" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.2550173, 0.4585223, 0.8244252");
          values ( \
            "-0.0009862661, -0.0009118341, -0.0008693183, -0.0008407649, -0.000806099, -0.0007858598, -0.0007515793, -0.0007327596, -0.0007262726, -0.0007223145, -0.0007094015, -0.0007071766, -0.0006897264, -0.000673525, -0.0006789977, -0.0006668065", \
            "-0.001188538, -0.00108845, -0.001022579, -0.0009745372, -0.0009134924, -0.0008746988, -0.0008057683, -0.0007633848, -0.0007476224, -0.0007386225, -0.0007254827, -0.0007199962, -0.0007100718, -0.0007089509, -0.0007111313, -0.0007096771", \
            "-0.001419947, -0.001317892, -0.001242023, -0.001180301, -0.001094078, -0.001033516, -0.0009101287, -0.000825096, -0.0007924569, -0.0007743308, -0.0007453277, -0.0007293958, -0.0007200006, -0.0007203809, -0.0007163495, -0.0006919507", \
            "-0.001602226, -0.00153032, -0.001468825, -0.00141366, -0.001325919, -0.001255843, -0.001086376, -0.0009446232, -0.0008837026, -0.0008471102, -0.0007868572, -0.0007523098, -0.0007327157, -0.0007202371, -0.0007142056, -0.0007104403", \
            "-0.001657359, -0.001609079, -0.001565215, -0.001523217, -0.001452688, -0.001390023, -0.001219552, -0.001050195, -0.0009678747, -0.0009173876, -0.0008297152, -0.0007767339, -0.0007466693, -0.0007299234, -0.0007209952, -0.000714726", \
            "-0.001664995, -0.001631923, -0.001600187, -0.001569799, -0.001513779, -0.001462646, -0.001306463, -0.00113084, -0.001037286, -0.0009774085, -0.0008675259, -0.0007991511, -0.0007593449, -0.0007378738, -0.0007250686, -0.000718245", \
            "-0.001620386, -0.001609888, -0.001597527, -0.001582798, -0.001552775, -0.001521763, -0.001411733, -0.001252482, -0.001152616, -0.001083005, -0.0009423356, -0.0008451338, -0.0007858228, -0.0007534763, -0.0007343475, -0.0007236431", \
            "-0.001537105, -0.001543896, -0.001543366, -0.001541139, -0.001529684, -0.001514173, -0.00144429, -0.001317742, -0.001224989, -0.001154743, -0.001000506, -0.0008842135, -0.0008094333, -0.0007673532, -0.000742685, -0.0007283753", \
            "-0.001282995, -0.001320508, -0.00134479, -0.001362065, -0.001383195, -0.00139471, -0.001397551, -0.001346537, -0.001288086, -0.001233426, -0.001086139, -0.0009512849, -0.0008533441, -0.0007947789, -0.0007590828, -0.0007380915", \
            "-0.0009767599, -0.001041313, -0.001085372, -0.001121449, -0.001169745, -0.001205047, -0.00126896, -0.001286647, -0.001265761, -0.001235153, -0.001122265, -0.0009916857, -0.0008836973, -0.0008150982, -0.0007716701, -0.0007457377", \
            "-0.000593404, -0.0006853137, -0.0007517374, -0.0008059228, -0.0008842229, -0.0009426942, -0.00107082, -0.001159338, -0.00118036, -0.001178744, -0.001118552, -0.001011134, -0.0009044924, -0.0008306255, -0.0007817607, -0.0007518953", \
            "-0.0001838888, -0.000300545, -0.0003871107, -0.0004586211, -0.0005647024, -0.0006459959, -0.0008353958, -0.0009915355, -0.001052864, -0.001079798, -0.001079135, -0.001006634, -0.00091218, -0.0008381781, -0.0007878679, -0.000755893", \
            "0.000243792, 0.0001046245, -3.600538e-07, -8.81685e-05, -0.0002204031, -0.0003237195, -0.0005723665, -0.0007946562, -0.0008947959, -0.0009504846, -0.001011588, -0.0009822315, -0.0009074692, -0.0008397494, -0.0007894859, -0.0007573724", \
            "0.0006848288, 0.0005250912, 0.0004034402, 0.0003002171, 0.0001434684, 1.869355e-05, -0.0002877839, -0.0005746091, -0.0007136401, -0.0007974717, -0.0009215078, -0.0009400851, -0.000891989, -0.0008341677, -0.0007877289, -0.0007568304" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.2535506, 0.4564447, 0.821697");
          values ( \
            "0.007826916, 0.00783819, 0.007855021, 0.007865665, 0.007895087, 0.007922776, 0.007949198, 0.007970932, 0.007973824, 0.00798839, 0.008016075, 0.008027487, 0.008063047, 0.008073951, 0.008106344", \
            "0.007657332, 0.007682384, 0.007712714, 0.007732256, 0.007788197, 0.00784361, 0.007890019, 0.007920322, 0.007927242, 0.00795761, 0.00798381, 0.007996887, 0.008032447, 0.008043351, 0.008070344", \
            "0.007465351, 0.007493477, 0.007533835, 0.007558271, 0.007641022, 0.007729545, 0.0078105, 0.007858042, 0.007874361, 0.007921683, 0.00795681, 0.007978887, 0.007911847, 0.007926351, 0.008034344", \
            "0.00732088, 0.007331841, 0.007372906, 0.007386986, 0.007468915, 0.007575439, 0.007688965, 0.007758802, 0.007790417, 0.007868187, 0.007924546, 0.007962941, 0.007962247, 0.007978551, 0.007927823", \
            "0.007282124, 0.007276105, 0.007297612, 0.007317958, 0.007385938, 0.007481656, 0.007600369, 0.007670468, 0.007718931, 0.007819912, 0.007894081, 0.00794674, 0.007977232, 0.007987551, 0.007945823", \
            "0.007281389, 0.007266807, 0.007302648, 0.007294083, 0.007347984, 0.007431443, 0.007542215, 0.007624823, 0.007665446, 0.007779556, 0.007867216, 0.007928994, 0.007967647, 0.00798935, 0.007981823", \
            "0.007330631, 0.007316624, 0.007319673, 0.007323631, 0.007339995, 0.007389886, 0.00747645, 0.0075393, 0.007589332, 0.007710798, 0.007815422, 0.007896847, 0.007950688, 0.007984772, 0.007999822", \
            "0.007412154, 0.007393846, 0.00740002, 0.007388272, 0.0073881, 0.007402931, 0.007459491, 0.007527624, 0.007552613, 0.007666772, 0.007779693, 0.0078683, 0.007940646, 0.007977571, 0.007999822", \
            "0.007651705, 0.007624779, 0.007609756, 0.007596877, 0.007562342, 0.007529446, 0.007514397, 0.007528737, 0.007550548, 0.007628114, 0.007728576, 0.007820713, 0.007896256, 0.007953192, 0.0080013", \
            "0.007932339, 0.007897042, 0.007873024, 0.007849984, 0.007786488, 0.007713179, 0.007645972, 0.007649725, 0.007614983, 0.007644467, 0.007715529, 0.007801926, 0.007883044, 0.007934213, 0.007983299", \
            "0.008278081, 0.008233353, 0.008198063, 0.008166672, 0.008073543, 0.007959021, 0.007839019, 0.007772783, 0.007743161, 0.007706765, 0.007733625, 0.007797793, 0.007856679, 0.007918833, 0.007966778", \
            "0.008644346, 0.008590546, 0.008545587, 0.008505336, 0.008384783, 0.008231995, 0.008062442, 0.007967821, 0.007904578, 0.007802484, 0.007779262, 0.007811913, 0.007857591, 0.007908854, 0.007948777", \
            "0.00902541, 0.008962564, 0.008908807, 0.008860352, 0.008713698, 0.008524475, 0.008308351, 0.008177641, 0.008088614, 0.007925137, 0.007845648, 0.007840687, 0.007869759, 0.007903296, 0.007950255", \
            "0.009417652, 0.009346577, 0.009277733, 0.009228052, 0.009056503, 0.00883248, 0.008571262, 0.008431675, 0.008302793, 0.008068802, 0.007932782, 0.007882568, 0.00787224, 0.007902317, 0.007951733" );
        }
        fall_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.2535506, 0.4564447, 0.821697");
          values ( \
            "-0.0009011423, -0.0008501931, -0.0008220287, -0.0008029865, -0.0007654424, -0.0007409108, -0.0007283101, -0.0007228274, -0.0007193589, -0.0007126919, -0.0007064188, -0.0006906514, -0.0006787807, -0.0007456189, -0.0006665522", \
            "-0.001068247, -0.0009900855, -0.000942276, -0.0009060941, -0.0008333996, -0.0007826348, -0.0007512205, -0.0007389914, -0.0007323639, -0.0007220915, -0.0007181908, -0.0007090924, -0.0007110205, -0.0007512223, -0.0007058552", \
            "-0.00127751, -0.00118884, -0.001126301, -0.001076775, -0.000960314, -0.0008659603, -0.0008009634, -0.0007752831, -0.0007609551, -0.0007380196, -0.0007253115, -0.000718339, -0.000717362, -0.0007107025, -0.0006922166", \
            "-0.00146538, -0.001394049, -0.001336791, -0.001288103, -0.001152176, -0.001013054, -0.0008970888, -0.0008495116, -0.000820472, -0.0007720252, -0.0007442745, -0.0007284028, -0.0007176843, -0.0007223106, -0.0007096585", \
            "-0.001545555, -0.00148976, -0.001444784, -0.001402988, -0.001279724, -0.001130224, -0.0009884459, -0.0009201333, -0.0008795947, -0.0008077947, -0.0007647656, -0.0007402053, -0.0007262709, -0.000721965, -0.0007136059", \
            "-0.001582672, -0.001538098, -0.001500111, -0.001465689, -0.001357819, -0.001214887, -0.001061085, -0.0009819812, -0.0009325327, -0.0008410101, -0.000784121, -0.0007510646, -0.0007327417, -0.0007245101, -0.0007165416", \
            "-0.001610126, -0.001579376, -0.001552111, -0.001527908, -0.00144702, -0.001329444, -0.001179953, -0.001091392, -0.001028723, -0.0009077017, -0.0008247144, -0.0007741117, -0.0007466629, -0.0007304842, -0.0007211783", \
            "-0.001598138, -0.001578564, -0.001558732, -0.001540817, -0.001480425, -0.001386593, -0.001253528, -0.001165238, -0.001100667, -0.0009623945, -0.0008607395, -0.0007961219, -0.0007595859, -0.0007382223, -0.0007258276", \
            "-0.001499153, -0.001500085, -0.00149751, -0.001492596, -0.001468548, -0.001416456, -0.001326649, -0.001256108, -0.001197318, -0.001052238, -0.0009264355, -0.0008383226, -0.0007850781, -0.000753387, -0.0007348597", \
            "-0.001334002, -0.001355683, -0.001367671, -0.00137648, -0.001387957, -0.001375955, -0.001327361, -0.001278559, -0.001232682, -0.001103496, -0.000972706, -0.0008704775, -0.000806618, -0.0007665069, -0.0007426984", \
            "-0.001090364, -0.001135686, -0.00116719, -0.001190461, -0.001244241, -0.00127784, -0.00127578, -0.00125335, -0.001225656, -0.001126541, -0.001004033, -0.0008963449, -0.0008240367, -0.0007777278, -0.0007494283", \
            "-0.0008019332, -0.0008712856, -0.000920899, -0.0009597809, -0.001057705, -0.001140773, -0.001187665, -0.001191669, -0.001183341, -0.001120233, -0.001017664, -0.0009126471, -0.0008364924, -0.0007859193, -0.000754513", \
            "-0.0004802526, -0.0005722311, -0.0006393801, -0.0006948814, -0.0008366315, -0.0009710882, -0.001070011, -0.001102446, -0.001113203, -0.001091144, -0.001014834, -0.0009191069, -0.0008435192, -0.0007909337, -0.0007577419", \
            "-0.0001334381, -0.0002467778, -0.0003308986, -0.0004025859, -0.0005888194, -0.0007762645, -0.0009283326, -0.0009904801, -0.001021471, -0.001043337, -0.0009973485, -0.0009170455, -0.0008457342, -0.0007931006, -0.0007594678" );
        }
      }
    }
  }
}
