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
    index_2 ("0.0005, 0.0009364924, 0.001345264, 0.001754036, 0.00251966, 0.003285283, 0.006153286, 0.01152501, 0.01655559, 0.02158617, 0.04043057, 0.07572585, 0.1418334, 0.2550171, 0.4585219, 0.8244245");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009364924, 0.001345264, 0.001754036, 0.00251966, 0.003285283, 0.006153286, 0.01152501, 0.01655559, 0.02158617, 0.04043057, 0.07572585, 0.1418334, 0.2550171, 0.4585219, 0.8244245");
  }
  lu_table_template (delay_B_Y) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009357654, 0.00134354, 0.001751314, 0.003277638, 0.006134201, 0.01148035, 0.01648308, 0.02148582, 0.04021138, 0.07525684, 0.1408455, 0.2535512, 0.456445, 0.821696");
  }
  power_lut_template (energy_B_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009357654, 0.00134354, 0.001751314, 0.003277638, 0.006134201, 0.01148035, 0.01648308, 0.02148582, 0.04021138, 0.07525684, 0.1408455, 0.2535512, 0.456445, 0.821696");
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
      max_capacitance : 0.821696;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364924, 0.001345264, 0.001754036, 0.00251966, 0.003285283, 0.006153286, 0.01152501, 0.01655559, 0.02158617, 0.04043057, 0.07572585, 0.1418334, 0.2550171, 0.4585219, 0.8244245");
          values ( \
            "0.01815583, 0.0220486, 0.02548316, 0.02879246, 0.03479635, 0.04066239, 0.06218401, 0.1019741, 0.1390899, 0.1761617, 0.3149143, 0.5746822, 1.061158, 1.893981, 3.391507, 6.083929", \
            "0.02024621, 0.02407703, 0.0275333, 0.0308962, 0.03701849, 0.04299257, 0.06476516, 0.1047447, 0.1419414, 0.1790598, 0.3178891, 0.5777027, 1.064207, 1.897044, 3.394578, 6.086947", \
            "0.02624729, 0.02986408, 0.03320908, 0.03651768, 0.04262453, 0.04863501, 0.07063005, 0.1108878, 0.1482202, 0.1854217, 0.3243974, 0.5843, 1.07086, 1.903759, 3.401307, 6.093796", \
            "0.03938061, 0.04392881, 0.04765041, 0.05085441, 0.05675851, 0.06265491, 0.08456591, 0.1250026, 0.1624957, 0.1998197, 0.3390405, 0.5991108, 1.085773, 1.918751, 3.416331, 6.108878", \
            "0.05075133, 0.05667383, 0.06148893, 0.06582103, 0.07301713, 0.07932603, 0.1009736, 0.1413236, 0.1788584, 0.216238, 0.3556244, 0.6158415, 1.102603, 1.935646, 3.43326, 6.125843", \
            "0.0603853, 0.0675116, 0.0732953, 0.0784795, 0.0870636, 0.0946085, 0.1177343, 0.1579093, 0.1954091, 0.2328007, 0.3722676, 0.6325922, 1.119439, 1.952534, 3.45018, 6.142795", \
            "0.0786734, 0.0880973, 0.0957471, 0.102595, 0.1138954, 0.1237851, 0.1536728, 0.1959361, 0.2332712, 0.270591, 0.4100604, 0.670506, 1.157494, 1.990688, 3.488399, 6.181057", \
            "0.094268, 0.1055774, 0.1147857, 0.1230399, 0.1366623, 0.1485801, 0.1844459, 0.2338395, 0.2715311, 0.3087342, 0.4480682, 0.7085244, 1.195592, 2.028861, 3.526625, 6.219318", \
            "0.1246487, 0.1392686, 0.1512739, 0.1620928, 0.1800309, 0.1957679, 0.2431337, 0.3078268, 0.3551398, 0.3955366, 0.5344544, 0.7947287, 1.281783, 2.115146, 3.612997, 6.305754", \
            "0.1515359, 0.1686882, 0.1828674, 0.1957048, 0.2170968, 0.2359512, 0.2929517, 0.3708229, 0.4274966, 0.4756076, 0.6213496, 0.8812586, 1.368195, 2.201515, 3.699414, 6.392209", \
            "0.1796144, 0.1990984, 0.2152745, 0.2299984, 0.2546314, 0.2764404, 0.3427874, 0.4337914, 0.4999304, 0.5559134, 0.7197324, 0.9792854, 1.465957, 2.299174, 3.79705, 6.489875", \
            "0.2061473, 0.2276213, 0.2455023, 0.2618053, 0.2892063, 0.3135553, 0.3880533, 0.4907963, 0.5655343, 0.6287163, 0.8127483, 1.077567, 1.563889, 2.396961, 3.894756, 6.587563", \
            "0.231607, 0.254831, 0.274211, 0.291915, 0.321727, 0.34831, 0.430057, 0.543448, 0.6261, 0.695955, 0.898864, 1.176043, 1.661962, 2.494826, 3.992502, 6.68528", \
            "0.256272, 0.281067, 0.301821, 0.320754, 0.352763, 0.381323, 0.46961, 0.592756, 0.682759, 0.758838, 0.979543, 1.274656, 1.76016, 2.592699, 4.090297, 6.783021" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364924, 0.001345264, 0.001754036, 0.00251966, 0.003285283, 0.006153286, 0.01152501, 0.01655559, 0.02158617, 0.04043057, 0.07572585, 0.1418334, 0.2550171, 0.4585219, 0.8244245");
          values ( \
            "0.01395973, 0.01854216, 0.0228333, 0.02712426, 0.03515902, 0.04319231, 0.07327845, 0.1296203, 0.1823852, 0.2351496, 0.432797, 0.802984, 1.496337, 2.683439, 4.817849, 8.655529", \
            "0.01395965, 0.01854606, 0.02283441, 0.02712517, 0.03515873, 0.04319222, 0.07327943, 0.1296244, 0.1823885, 0.2351515, 0.432796, 0.8029836, 1.496337, 2.683439, 4.817849, 8.655525", \
            "0.01418383, 0.01854668, 0.02283465, 0.02712466, 0.03516031, 0.04319247, 0.07328014, 0.1296245, 0.182388, 0.2351516, 0.4327983, 0.8029849, 1.496337, 2.683438, 4.817848, 8.65553", \
            "0.02044143, 0.0232942, 0.0263901, 0.0297708, 0.0365859, 0.043847, 0.0732803, 0.1296243, 0.1823897, 0.2351529, 0.4327981, 0.8029846, 1.496338, 2.683439, 4.817849, 8.655527", \
            "0.0270554, 0.0309954, 0.0343019, 0.0368918, 0.0424026, 0.0485417, 0.0746576, 0.1296245, 0.18239, 0.2351509, 0.4327989, 0.8029853, 1.496339, 2.683439, 4.817849, 8.655529", \
            "0.0328719, 0.0373973, 0.0411299, 0.0445723, 0.0502574, 0.0554715, 0.0788057, 0.1302223, 0.1823957, 0.2351546, 0.4328044, 0.8029879, 1.496339, 2.683438, 4.81785, 8.655525", \
            "0.0444, 0.0502457, 0.0549755, 0.0592498, 0.0663971, 0.0728148, 0.0934316, 0.1378938, 0.1852866, 0.2356518, 0.4328033, 0.8029937, 1.496342, 2.683438, 4.81785, 8.655526", \
            "0.054283, 0.0613805, 0.0670661, 0.072178, 0.0805888, 0.0880495, 0.1113355, 0.1507615, 0.1939565, 0.2408505, 0.4328046, 0.8029975, 1.496347, 2.683441, 4.81785, 8.655529", \
            "0.0729912, 0.0825371, 0.0902273, 0.0970584, 0.1082392, 0.1179596, 0.1473188, 0.1893701, 0.2251443, 0.2653858, 0.4388794, 0.8029898, 1.49635, 2.68344, 4.817846, 8.655534", \
            "0.0889076, 0.1003885, 0.1097118, 0.1180777, 0.131732, 0.1436022, 0.1788429, 0.227619, 0.2649144, 0.3001821, 0.4575819, 0.803783, 1.496362, 2.683461, 4.817853, 8.655537", \
            "0.1050808, 0.1182984, 0.1291763, 0.1389782, 0.1551184, 0.1691462, 0.2106696, 0.266903, 0.308855, 0.345738, 0.488282, 0.813766, 1.496363, 2.683489, 4.817861, 8.655527", \
            "0.120098, 0.134729, 0.146875, 0.157883, 0.176178, 0.192151, 0.239527, 0.303006, 0.349526, 0.389879, 0.525885, 0.83246, 1.49635, 2.683439, 4.817883, 8.655542", \
            "0.134351, 0.150173, 0.163405, 0.175454, 0.195582, 0.213311, 0.266104, 0.336597, 0.387636, 0.431437, 0.568343, 0.85763, 1.499482, 2.683472, 4.817898, 8.655535", \
            "0.14806, 0.164912, 0.179079, 0.192049, 0.213825, 0.233051, 0.290877, 0.368086, 0.423543, 0.470785, 0.613993, 0.887955, 1.508781, 2.683613, 4.817931, 8.655562" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364924, 0.001345264, 0.001754036, 0.00251966, 0.003285283, 0.006153286, 0.01152501, 0.01655559, 0.02158617, 0.04043057, 0.07572585, 0.1418334, 0.2550171, 0.4585219, 0.8244245");
          values ( \
            "0.01476052, 0.01737071, 0.01972391, 0.02202586, 0.02626071, 0.03044223, 0.04593568, 0.07476009, 0.1017032, 0.1286318, 0.229467, 0.4182931, 0.7719398, 1.377369, 2.46602, 4.423344", \
            "0.01631892, 0.0189996, 0.02141631, 0.02377292, 0.02808694, 0.03232483, 0.04792733, 0.07682541, 0.1037973, 0.1307425, 0.2316017, 0.4204414, 0.7740971, 1.379557, 2.468209, 4.425552", \
            "0.02068188, 0.02338529, 0.02580961, 0.0281918, 0.03256691, 0.03686345, 0.05261695, 0.08163935, 0.1086634, 0.1356375, 0.2365469, 0.4254156, 0.7790875, 1.38457, 2.473226, 4.4306", \
            "0.0269231, 0.03112191, 0.03459731, 0.03774991, 0.04303121, 0.04773051, 0.06354691, 0.09269431, 0.1197875, 0.1468086, 0.2478, 0.4367183, 0.7904205, 1.395927, 2.484592, 4.441985", \
            "0.03092463, 0.03631953, 0.04078083, 0.04482693, 0.05159843, 0.05761093, 0.07617053, 0.1053657, 0.1324801, 0.1595204, 0.2605578, 0.4495135, 0.8032384, 1.408758, 2.497431, 4.454838", \
            "0.0333579, 0.0397633, 0.0450594, 0.0498492, 0.0578697, 0.0649837, 0.0868863, 0.1181958, 0.1452783, 0.1723127, 0.2733609, 0.4623297, 0.8160692, 1.421598, 2.510276, 4.467687", \
            "0.0357941, 0.0440945, 0.0509474, 0.0571525, 0.06752, 0.0767052, 0.1049039, 0.144652, 0.1744864, 0.2014723, 0.3024143, 0.4913551, 0.8450863, 1.450619, 2.5393, 4.496714", \
            "0.0358519, 0.0457137, 0.0538723, 0.0612413, 0.0735716, 0.0844891, 0.1179637, 0.1649881, 0.2001016, 0.2304309, 0.3316418, 0.5204749, 0.8741538, 1.479668, 2.56834, 4.52575", \
            "0.0315357, 0.0442522, 0.0547705, 0.0643074, 0.0802612, 0.0944, 0.1377371, 0.1984425, 0.2435568, 0.2823298, 0.39822, 0.5865677, 0.9399997, 1.545377, 2.633988, 4.591365", \
            "0.0238799, 0.0388965, 0.0513474, 0.0626132, 0.0815276, 0.0982871, 0.1497802, 0.2219061, 0.2754173, 0.3213026, 0.4577696, 0.6530756, 1.006069, 1.611215, 2.699708, 4.65702", \
            "0.0129706, 0.0301843, 0.0444492, 0.0574097, 0.0791413, 0.0984584, 0.157865, 0.2412104, 0.3030084, 0.3559504, 0.5128984, 0.7286254, 1.080954, 1.685748, 2.774013, 4.731215", \
            "0.0005083, 0.0196364, 0.0354974, 0.0499226, 0.0741327, 0.0956743, 0.1620493, 0.2553593, 0.3245743, 0.3838383, 0.5592343, 0.7992133, 1.156104, 1.760437, 2.848414, 4.805465", \
            "-0.013043, 0.007792, 0.025084, 0.040822, 0.067253, 0.09079, 0.163437, 0.265775, 0.341758, 0.406806, 0.599132, 0.861472, 1.231511, 1.835269, 2.922919, 4.879759", \
            "-0.027408, -0.005021, 0.01359, 0.030507, 0.058988, 0.084327, 0.16271, 0.273344, 0.355577, 0.425984, 0.634043, 0.917263, 1.307149, 1.910228, 2.997514, 4.954111" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364924, 0.001345264, 0.001754036, 0.00251966, 0.003285283, 0.006153286, 0.01152501, 0.01655559, 0.02158617, 0.04043057, 0.07572585, 0.1418334, 0.2550171, 0.4585219, 0.8244245");
          values ( \
            "0.01036612, 0.01350131, 0.01643355, 0.01936442, 0.02484913, 0.03033045, 0.05085806, 0.08928825, 0.1252739, 0.1612587, 0.2960508, 0.5485082, 1.021355, 1.830921, 3.286525, 5.903708", \
            "0.01036165, 0.01349977, 0.01643308, 0.01936453, 0.02485072, 0.03033389, 0.05086057, 0.08928973, 0.1252755, 0.1612597, 0.29605, 0.5485079, 1.021355, 1.830921, 3.286525, 5.903708", \
            "0.01163816, 0.01423836, 0.01683844, 0.01954677, 0.02484311, 0.0303317, 0.05086172, 0.08929194, 0.1252777, 0.1612617, 0.2960512, 0.5485084, 1.021354, 1.830922, 3.286525, 5.903708", \
            "0.01717781, 0.02032631, 0.02301816, 0.02529754, 0.0292988, 0.03364638, 0.0517627, 0.0892922, 0.1252843, 0.1612635, 0.2960549, 0.5485099, 1.021356, 1.830922, 3.286525, 5.903708", \
            "0.0224284, 0.0261142, 0.0292123, 0.0320775, 0.0370169, 0.0415719, 0.0570312, 0.0908413, 0.125379, 0.1612658, 0.2960588, 0.5485137, 1.021359, 1.830923, 3.286526, 5.903708", \
            "0.0272748, 0.0315035, 0.035007, 0.0382273, 0.0437108, 0.0487191, 0.0647918, 0.0953978, 0.1276625, 0.1618174, 0.2960594, 0.5485158, 1.02136, 1.830925, 3.286526, 5.903707", \
            "0.0369344, 0.0423288, 0.046727, 0.0507022, 0.0573847, 0.0633761, 0.0824708, 0.1116721, 0.1395472, 0.1700169, 0.2963774, 0.5485186, 1.021369, 1.830929, 3.286529, 5.903709", \
            "0.0453997, 0.051825, 0.0570293, 0.061717, 0.0695085, 0.0764432, 0.098131, 0.1305774, 0.156812, 0.1842207, 0.3015825, 0.5485258, 1.021379, 1.830929, 3.286534, 5.903713", \
            "0.0621282, 0.0704547, 0.0772092, 0.0832668, 0.0933015, 0.1021321, 0.1292231, 0.1682873, 0.1988001, 0.2263123, 0.328249, 0.5538917, 1.021387, 1.830947, 3.286547, 5.903713", \
            "0.0769829, 0.086839, 0.0948393, 0.102059, 0.1139774, 0.124468, 0.1563936, 0.2015607, 0.2361368, 0.2668738, 0.3668549, 0.5736139, 1.021603, 1.830974, 3.286543, 5.90373", \
            "0.0924477, 0.1037625, 0.1129919, 0.1212957, 0.1350713, 0.1471887, 0.1840098, 0.2355476, 0.2744609, 0.3086328, 0.416259, 0.607152, 1.030579, 1.83097, 3.286568, 5.903736", \
            "0.1069912, 0.1195706, 0.1298553, 0.1391266, 0.1545268, 0.1680928, 0.2093287, 0.266765, 0.309732, 0.347174, 0.463449, 0.648816, 1.049897, 1.830975, 3.286572, 5.903768", \
            "0.120883, 0.134583, 0.145816, 0.155952, 0.172815, 0.187687, 0.232951, 0.295877, 0.342688, 0.383242, 0.507827, 0.695843, 1.076943, 1.833665, 3.286637, 5.903788", \
            "0.134286, 0.149004, 0.16107, 0.172016, 0.190188, 0.206283, 0.255263, 0.323336, 0.373783, 0.417342, 0.549936, 0.745627, 1.109955, 1.843826, 3.286621, 5.90381" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357654, 0.00134354, 0.001751314, 0.003277638, 0.006134201, 0.01148035, 0.01648308, 0.02148582, 0.04021138, 0.07525684, 0.1408455, 0.2535512, 0.456445, 0.821696");
          values ( \
            "0.02656121, 0.03001004, 0.03318388, 0.03631894, 0.04786949, 0.06916993, 0.1087314, 0.1456448, 0.1825194, 0.3204251, 0.5783822, 1.06106, 1.890231, 3.383272, 6.070703", \
            "0.02883582, 0.03233958, 0.03555964, 0.03873234, 0.05038387, 0.07179061, 0.1114307, 0.1483755, 0.185268, 0.3232021, 0.5811777, 1.063871, 1.893188, 3.38623, 6.07381", \
            "0.03475591, 0.03827565, 0.04151664, 0.04471423, 0.05645816, 0.07798795, 0.1177607, 0.1547697, 0.1917014, 0.3297022, 0.5877166, 1.070436, 1.899809, 3.392856, 6.080543", \
            "0.04938401, 0.05281081, 0.05600781, 0.05917001, 0.07086931, 0.09243571, 0.1323154, 0.169401, 0.2063932, 0.3445095, 0.6026024, 1.085368, 1.914789, 3.40785, 6.09559", \
            "0.06424833, 0.06862273, 0.07238603, 0.07589513, 0.08764423, 0.1091137, 0.1489733, 0.1860836, 0.2230971, 0.3612906, 0.6194493, 1.102259, 1.931713, 3.424788, 6.112553", \
            "0.07687, 0.0820806, 0.086563, 0.0907202, 0.104371, 0.1259984, 0.1657765, 0.2028667, 0.2398886, 0.378113, 0.6363154, 1.119162, 1.948637, 3.441727, 6.129512", \
            "0.1009037, 0.1077447, 0.113611, 0.1190603, 0.1368516, 0.1635585, 0.2040609, 0.2410585, 0.27803, 0.416227, 0.6744649, 1.157366, 1.98688, 3.479994, 6.167798", \
            "0.1212883, 0.129522, 0.1365753, 0.1431315, 0.1645044, 0.1964508, 0.2425192, 0.2794877, 0.3163863, 0.4544752, 0.7126865, 1.195603, 2.025138, 3.518272, 6.206088", \
            "0.1602781, 0.1710703, 0.1803386, 0.1889716, 0.2171582, 0.2592415, 0.3194062, 0.3645151, 0.4034807, 0.5412167, 0.7992437, 1.282071, 2.111608, 3.60476, 6.292589", \
            "0.1938933, 0.206724, 0.2177616, 0.2280829, 0.2619111, 0.3125631, 0.3849016, 0.4388726, 0.4852416, 0.6283036, 0.8860196, 1.368704, 2.198156, 3.691285, 6.379112", \
            "0.2282502, 0.2429755, 0.2557014, 0.2676084, 0.3068304, 0.3658844, 0.4503914, 0.5133314, 0.5672514, 0.7269024, 0.9842454, 1.466673, 2.29599, 3.789055, 6.476847", \
            "0.2601753, 0.2765183, 0.2906693, 0.3039403, 0.3478283, 0.4142663, 0.5096963, 0.5807853, 0.6416073, 0.8208893, 1.082669, 1.564768, 2.393915, 3.886864, 6.574612", \
            "0.290427, 0.308191, 0.323594, 0.338065, 0.386067, 0.459106, 0.564471, 0.643075, 0.710291, 0.907915, 1.181245, 1.662976, 2.491909, 3.984707, 6.672409", \
            "0.319445, 0.338471, 0.354978, 0.37055, 0.422248, 0.501273, 0.615767, 0.701352, 0.77455, 0.989444, 1.279932, 1.761288, 2.589907, 4.082603, 6.77023" );
        }
        rise_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357654, 0.00134354, 0.001751314, 0.003277638, 0.006134201, 0.01148035, 0.01648308, 0.02148582, 0.04021138, 0.07525684, 0.1408455, 0.2535512, 0.456445, 0.821696");
          values ( \
            "0.02058555, 0.02519765, 0.0295077, 0.0338107, 0.04989154, 0.07994399, 0.136127, 0.188668, 0.2411916, 0.4377231, 0.8054223, 1.493462, 2.675668, 4.803781, 8.634738", \
            "0.02058552, 0.02519462, 0.02950286, 0.03380609, 0.04988693, 0.07994412, 0.1361279, 0.1886693, 0.2411939, 0.4377248, 0.805422, 1.493462, 2.675668, 4.803781, 8.634736", \
            "0.02058382, 0.02519579, 0.02950277, 0.03380703, 0.04988867, 0.07994002, 0.1361259, 0.1886701, 0.2411953, 0.4377257, 0.8054239, 1.493463, 2.675668, 4.803781, 8.634736", \
            "0.0232595, 0.027151, 0.0309254, 0.0348002, 0.0499722, 0.0799414, 0.1361246, 0.1886668, 0.241196, 0.4377265, 0.8054254, 1.493464, 2.675667, 4.803781, 8.634739", \
            "0.0299972, 0.0334083, 0.0365546, 0.0398501, 0.0531675, 0.0806228, 0.1361268, 0.18867, 0.2411933, 0.4377267, 0.8054261, 1.493465, 2.675668, 4.803781, 8.634733", \
            "0.0359318, 0.0401607, 0.0437486, 0.0469732, 0.058734, 0.0838544, 0.1364075, 0.1886728, 0.2411977, 0.4377274, 0.8054283, 1.493465, 2.675669, 4.803781, 8.634732", \
            "0.048053, 0.0533652, 0.057807, 0.0618827, 0.0751477, 0.096588, 0.1429011, 0.1909115, 0.241485, 0.437732, 0.8054339, 1.493467, 2.675671, 4.803782, 8.634739", \
            "0.0587226, 0.0650677, 0.070305, 0.0751233, 0.0904659, 0.1134633, 0.1546499, 0.1987398, 0.2460613, 0.4377313, 0.8054427, 1.493471, 2.675673, 4.803784, 8.634733", \
            "0.0791846, 0.0876666, 0.0946539, 0.1009798, 0.1208349, 0.1495719, 0.1912854, 0.2282418, 0.269205, 0.4432761, 0.8054436, 1.493499, 2.675683, 4.803788, 8.634743", \
            "0.0963815, 0.1067496, 0.1152623, 0.1230087, 0.1471109, 0.181344, 0.2296055, 0.2666816, 0.3027656, 0.461263, 0.806148, 1.493481, 2.675697, 4.803799, 8.634743", \
            "0.1133777, 0.1256048, 0.1357025, 0.1448465, 0.1733807, 0.2135481, 0.268988, 0.310649, 0.347364, 0.491216, 0.815837, 1.493491, 2.675699, 4.803814, 8.634742", \
            "0.128676, 0.142539, 0.154017, 0.164433, 0.197024, 0.242807, 0.305214, 0.351358, 0.391507, 0.528106, 0.834213, 1.493506, 2.675685, 4.803825, 8.63477", \
            "0.142793, 0.158107, 0.170833, 0.182394, 0.218693, 0.269773, 0.338972, 0.389513, 0.433057, 0.569922, 0.859099, 1.496616, 2.675693, 4.803813, 8.634776", \
            "0.156046, 0.172675, 0.186492, 0.199125, 0.238836, 0.294898, 0.370648, 0.425483, 0.472417, 0.614989, 0.889078, 1.505909, 2.675867, 4.803862, 8.634753" );
        }
        cell_fall (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357654, 0.00134354, 0.001751314, 0.003277638, 0.006134201, 0.01148035, 0.01648308, 0.02148582, 0.04021138, 0.07525684, 0.1408455, 0.2535512, 0.456445, 0.821696");
          values ( \
            "0.01795595, 0.02048398, 0.0227806, 0.02504123, 0.0333618, 0.04874984, 0.07741193, 0.1041971, 0.1309718, 0.2311638, 0.4186495, 0.7695197, 1.372426, 2.457807, 4.41168", \
            "0.01989088, 0.02249627, 0.02485161, 0.02715882, 0.0355857, 0.05105501, 0.07977231, 0.1065792, 0.1333669, 0.2335769, 0.421073, 0.7719495, 1.374857, 2.46024, 4.414067", \
            "0.02400462, 0.02665294, 0.02904617, 0.03139183, 0.03993892, 0.05553356, 0.08434785, 0.1111945, 0.1380039, 0.238252, 0.4257706, 0.7766592, 1.379589, 2.464975, 4.418884", \
            "0.03076892, 0.03416151, 0.03707861, 0.03982481, 0.04919511, 0.06498861, 0.09397281, 0.1208997, 0.1477571, 0.2480888, 0.4356554, 0.7865731, 1.389518, 2.474911, 4.428827", \
            "0.03585873, 0.04011033, 0.04369253, 0.04700113, 0.05791083, 0.07538333, 0.1046933, 0.1317131, 0.1586293, 0.2590654, 0.446696, 0.7976498, 1.400615, 2.48602, 4.439942", \
            "0.0393155, 0.0443897, 0.0486359, 0.052529, 0.0651078, 0.084461, 0.1153396, 0.1424619, 0.1694435, 0.2699963, 0.4577011, 0.8086986, 1.411687, 2.497106, 4.451036", \
            "0.0437141, 0.0504318, 0.0560249, 0.0611239, 0.0773579, 0.1012857, 0.1370134, 0.1662812, 0.1936952, 0.2945753, 0.4824874, 0.8336053, 1.436658, 2.522113, 4.476065", \
            "0.0453181, 0.053477, 0.0602589, 0.0664154, 0.0859304, 0.1143026, 0.155185, 0.1873875, 0.2169198, 0.3190124, 0.5071871, 0.8584568, 1.461595, 2.547098, 4.501077", \
            "0.043452, 0.054414, 0.0634883, 0.0717183, 0.0976423, 0.1349016, 0.1872014, 0.2265639, 0.261232, 0.3732695, 0.5626812, 0.9144307, 1.517818, 2.603468, 4.55753", \
            "0.0373508, 0.0507056, 0.0617475, 0.0717334, 0.103146, 0.1480952, 0.2106606, 0.257089, 0.2972185, 0.4217075, 0.6177616, 0.9701756, 1.573914, 2.659762, 4.613934", \
            "0.0276526, 0.0433591, 0.0563212, 0.0680578, 0.1049166, 0.1575588, 0.2305303, 0.2843244, 0.3304424, 0.4696464, 0.6788214, 1.032861, 1.637113, 2.723246, 4.677586", \
            "0.016146, 0.0339092, 0.0485739, 0.0618517, 0.1035593, 0.1631153, 0.2455293, 0.3060953, 0.3578153, 0.5117893, 0.7352143, 1.09526, 1.700156, 2.786649, 4.741184", \
            "0.003479, 0.023066, 0.039247, 0.053907, 0.099991, 0.165848, 0.256955, 0.323805, 0.380762, 0.54909, 0.787235, 1.157363, 1.763036, 2.849959, 4.804735", \
            "-0.009986, 0.011233, 0.028787, 0.044695, 0.094774, 0.166437, 0.265624, 0.338354, 0.400239, 0.582329, 0.83552, 1.218998, 1.825756, 2.913184, 4.868232" );
        }
        fall_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357654, 0.00134354, 0.001751314, 0.003277638, 0.006134201, 0.01148035, 0.01648308, 0.02148582, 0.04021138, 0.07525684, 0.1408455, 0.2535512, 0.456445, 0.821696");
          values ( \
            "0.01037233, 0.01349878, 0.01642288, 0.01934572, 0.03027566, 0.05072135, 0.08896882, 0.1247553, 0.1605408, 0.294483, 0.5451536, 1.014288, 1.820437, 3.271669, 5.884191", \
            "0.0103774, 0.01350094, 0.01642402, 0.0193465, 0.03027872, 0.05072397, 0.08897003, 0.1247569, 0.160542, 0.2944821, 0.5451531, 1.014289, 1.820436, 3.27167, 5.884191", \
            "0.01084383, 0.01375376, 0.01654349, 0.01940432, 0.03028403, 0.05072502, 0.08897228, 0.1247595, 0.1605436, 0.2944833, 0.5451537, 1.014289, 1.820437, 3.27167, 5.884191", \
            "0.01465755, 0.01742414, 0.01997996, 0.02239229, 0.0319982, 0.051275, 0.0889748, 0.1247615, 0.1605468, 0.2944859, 0.5451561, 1.01429, 1.820437, 3.27167, 5.884192", \
            "0.0190806, 0.0220218, 0.0246642, 0.0272438, 0.036636, 0.0541699, 0.090004, 0.1249261, 0.1605466, 0.2944925, 0.5451566, 1.014292, 1.820437, 3.27167, 5.884191", \
            "0.0233487, 0.0265547, 0.0293772, 0.0320921, 0.0417019, 0.0588211, 0.0925875, 0.1263751, 0.1610996, 0.2944932, 0.5451625, 1.014293, 1.82044, 3.271671, 5.884192", \
            "0.0322426, 0.0360705, 0.0393739, 0.0424867, 0.0530913, 0.0709163, 0.1024734, 0.1333191, 0.1659594, 0.2950013, 0.5451714, 1.014302, 1.820445, 3.271675, 5.884193", \
            "0.0403943, 0.0447795, 0.0485297, 0.0520529, 0.0638082, 0.0828073, 0.1149843, 0.1441524, 0.1745132, 0.2983528, 0.5451634, 1.014313, 1.820452, 3.271679, 5.884196", \
            "0.0572026, 0.0626108, 0.0672409, 0.0715554, 0.0857753, 0.1078493, 0.142778, 0.1727673, 0.201947, 0.3144507, 0.5494038, 1.014321, 1.820467, 3.271682, 5.884202", \
            "0.0726956, 0.0788791, 0.0841789, 0.0891823, 0.1055548, 0.130616, 0.168963, 0.200642, 0.2306592, 0.3391283, 0.5613449, 1.015186, 1.8205, 3.271694, 5.88421", \
            "0.0891632, 0.0960351, 0.1020118, 0.1076169, 0.1261157, 0.1543046, 0.1965749, 0.2305964, 0.2620954, 0.372126, 0.581977, 1.021736, 1.820496, 3.271709, 5.884204", \
            "0.104764, 0.1122195, 0.1187482, 0.1249027, 0.1453049, 0.1763737, 0.222465, 0.258921, 0.292143, 0.405047, 0.608486, 1.033629, 1.820767, 3.271701, 5.88425", \
            "0.119599, 0.127584, 0.134621, 0.141279, 0.163423, 0.197194, 0.24695, 0.285838, 0.320912, 0.437414, 0.639604, 1.050045, 1.824301, 3.271751, 5.884272", \
            "0.133737, 0.142228, 0.149701, 0.15688, 0.180676, 0.216988, 0.270277, 0.311544, 0.348481, 0.469052, 0.673028, 1.070464, 1.831404, 3.27178, 5.884288" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364924, 0.001345264, 0.001754036, 0.00251966, 0.003285283, 0.006153286, 0.01152501, 0.01655559, 0.02158617, 0.04043057, 0.07572585, 0.1418334, 0.2550171, 0.4585219, 0.8244245");
          values ( \
            "0.005396742, 0.005552826, 0.005648264, 0.005713947, 0.005792063, 0.005839687, 0.005922346, 0.005972269, 0.005991367, 0.006000599, 0.006015886, 0.006024042, 0.006018303, 0.006052591, 0.006053013, 0.00607024", \
            "0.00516474, 0.005309952, 0.005415884, 0.005497191, 0.005609471, 0.005686381, 0.005833977, 0.005931229, 0.005969227, 0.005990558, 0.006024239, 0.006043842, 0.006052503, 0.006050791, 0.006053013, 0.00605224", \
            "0.004966182, 0.00506733, 0.005151139, 0.005224023, 0.005338265, 0.00542877, 0.005639037, 0.005807589, 0.005879407, 0.005921078, 0.005990759, 0.006031242, 0.006052503, 0.006056191, 0.006062013, 0.00605224", \
            "0.004856868, 0.004909722, 0.004957351, 0.005001885, 0.005080414, 0.00515121, 0.005356268, 0.005579211, 0.005694367, 0.005767435, 0.005898492, 0.005979178, 0.006027558, 0.006050791, 0.006065613, 0.00607024", \
            "0.004844735, 0.00487482, 0.004903261, 0.004931094, 0.004982143, 0.005031174, 0.00519303, 0.005408432, 0.005538664, 0.005628013, 0.005803777, 0.005921714, 0.005995158, 0.006034313, 0.006056613, 0.00607024", \
            "0.004863185, 0.004880184, 0.004896979, 0.00491525, 0.004949392, 0.004984032, 0.005107214, 0.005296375, 0.005424006, 0.005520309, 0.005721122, 0.00586785, 0.005963013, 0.00601479, 0.006045813, 0.006052239", \
            "0.004944257, 0.004943291, 0.004945039, 0.004948892, 0.004960228, 0.004974504, 0.005038473, 0.005164143, 0.005269201, 0.005357681, 0.005576153, 0.005761922, 0.005894868, 0.005973571, 0.006019638, 0.006053723", \
            "0.0050506, 0.005036981, 0.005028216, 0.005023285, 0.005018727, 0.005019407, 0.005043729, 0.005119641, 0.005195945, 0.005267928, 0.005473917, 0.005675931, 0.005833923, 0.00593379, 0.005996238, 0.006035723", \
            "0.005337088, 0.005299186, 0.005272313, 0.005251039, 0.005221064, 0.005199784, 0.005159144, 0.005152836, 0.005176152, 0.005210494, 0.005350053, 0.005543684, 0.005723344, 0.005855688, 0.005944862, 0.005999722", \
            "0.005660727, 0.005600775, 0.005557, 0.005522118, 0.005470796, 0.005431731, 0.005340572, 0.00527093, 0.005252104, 0.005252768, 0.005319364, 0.00547111, 0.005650564, 0.005793388, 0.005902487, 0.005965205", \
            "0.00605417, 0.00597053, 0.005909781, 0.005859617, 0.005785543, 0.005727866, 0.005586811, 0.005454882, 0.00539513, 0.005364188, 0.005351875, 0.005442417, 0.005599639, 0.005736923, 0.005858311, 0.005947204", \
            "0.006468259, 0.006362191, 0.00628427, 0.006220246, 0.006124158, 0.006048877, 0.00586095, 0.005673021, 0.005576251, 0.005516416, 0.005430604, 0.00545387, 0.00557237, 0.00570544, 0.005823135, 0.005912687", \
            "0.006897576, 0.006770106, 0.006675733, 0.006597795, 0.006480881, 0.006388446, 0.006155069, 0.00591476, 0.00578319, 0.005696016, 0.005541844, 0.005496877, 0.005570556, 0.005687016, 0.00579516, 0.00589617", \
            "0.007338629, 0.007190945, 0.007079437, 0.006989168, 0.00685006, 0.006742577, 0.006465208, 0.006174319, 0.00600972, 0.005896898, 0.005676896, 0.005566174, 0.005585198, 0.005652525, 0.005773409, 0.005878169" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364924, 0.001345264, 0.001754036, 0.00251966, 0.003285283, 0.006153286, 0.01152501, 0.01655559, 0.02158617, 0.04043057, 0.07572585, 0.1418334, 0.2550171, 0.4585219, 0.8244245");
          values ( \
            "-0.0009853587, -0.0009118341, -0.0008693183, -0.0008407649, -0.000806099, -0.0007858598, -0.0007515793, -0.0007328532, -0.0007262762, -0.0007227519, -0.0007173179, -0.0007140922, -0.0007126188, -0.0006786676, -0.0006883199, -0.0007048567", \
            "-0.001188219, -0.001088452, -0.00102266, -0.0009745372, -0.0009134906, -0.0008746988, -0.0008057683, -0.0007633848, -0.0007474262, -0.0007386225, -0.0007257725, -0.0007189108, -0.000714651, -0.0007078385, -0.0007069679, -0.0007135003", \
            "-0.001420037, -0.001317916, -0.001241922, -0.001180301, -0.001094223, -0.001033516, -0.0009101287, -0.000825096, -0.0007924569, -0.0007743308, -0.0007453277, -0.000729097, -0.0007205946, -0.0007157405, -0.0007134353, -0.0007128415", \
            "-0.001602237, -0.001529457, -0.001468571, -0.00141366, -0.001326499, -0.001255843, -0.001086376, -0.0009446232, -0.0008837026, -0.0008471102, -0.0007868572, -0.0007523098, -0.0007327157, -0.0007229551, -0.0007175806, -0.0007144273", \
            "-0.001656603, -0.001608366, -0.001565326, -0.001523217, -0.001452688, -0.001390023, -0.001219552, -0.001050195, -0.0009678747, -0.0009173876, -0.0008297152, -0.0007767339, -0.0007466693, -0.0007304544, -0.0007216864, -0.0007168644", \
            "-0.001664193, -0.001632252, -0.001599854, -0.001569799, -0.001514049, -0.001462646, -0.001306463, -0.00113084, -0.001037371, -0.0009774085, -0.0008675259, -0.0007991511, -0.0007593467, -0.0007378954, -0.0007257382, -0.000719019", \
            "-0.001619944, -0.001609888, -0.001597529, -0.001582798, -0.001552775, -0.001521763, -0.001411733, -0.001252484, -0.001152616, -0.001083005, -0.0009423356, -0.0008451338, -0.0007858228, -0.0007534763, -0.0007343475, -0.0007236359", \
            "-0.001537123, -0.001543643, -0.001543373, -0.001541139, -0.001529682, -0.001514173, -0.00144429, -0.001317742, -0.001224991, -0.001154743, -0.001000449, -0.0008842135, -0.0008094333, -0.0007673532, -0.000742685, -0.0007280909", \
            "-0.001283403, -0.001320488, -0.001344776, -0.001362065, -0.001383195, -0.00139471, -0.001397551, -0.001346537, -0.001288088, -0.001233426, -0.001086139, -0.0009512741, -0.0008533441, -0.0007947807, -0.0007590828, -0.0007380915", \
            "-0.0009771646, -0.001041147, -0.001085417, -0.001121449, -0.001169747, -0.001205047, -0.00126896, -0.001286647, -0.001265873, -0.001235153, -0.001122265, -0.0009916857, -0.0008836991, -0.0008150982, -0.0007716701, -0.0007457377", \
            "-0.0005937674, -0.0006852867, -0.000751858, -0.0008059228, -0.0008842229, -0.0009426942, -0.00107082, -0.001159338, -0.00118036, -0.001178744, -0.001118552, -0.001011134, -0.0009044924, -0.0008306255, -0.0007817607, -0.0007518953", \
            "-0.0001842108, -0.0003005288, -0.0003871107, -0.0004586211, -0.0005647006, -0.0006459959, -0.0008353958, -0.0009915355, -0.001052864, -0.001079798, -0.001079135, -0.001006634, -0.00091218, -0.0008382159, -0.0007878679, -0.000755893", \
            "0.0002435276, 0.0001046231, -2.890082e-07, -8.814762e-05, -0.0002204031, -0.0003237195, -0.0005723665, -0.0007946562, -0.0008947959, -0.0009504846, -0.001011588, -0.0009822315, -0.0009074692, -0.0008397332, -0.0007894859, -0.0007573724", \
            "0.0006846022, 0.0005251308, 0.000403424, 0.0003002171, 0.0001434681, 1.869373e-05, -0.0002877821, -0.0005746073, -0.0007136653, -0.0007974717, -0.0009215078, -0.0009400851, -0.000891989, -0.0008341677, -0.0007877289, -0.0007568304" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357654, 0.00134354, 0.001751314, 0.003277638, 0.006134201, 0.01148035, 0.01648308, 0.02148582, 0.04021138, 0.07525684, 0.1408455, 0.2535512, 0.456445, 0.821696");
          values ( \
            "0.007804477, 0.007838207, 0.007845968, 0.00786566, 0.007895072, 0.007922738, 0.007949469, 0.007972587, 0.007974343, 0.007997853, 0.008020539, 0.008030916, 0.008053825, 0.008064056, 0.008055677", \
            "0.00763517, 0.007682399, 0.007703798, 0.007732251, 0.007788181, 0.007843571, 0.00788993, 0.007920357, 0.007927222, 0.007958253, 0.007984674, 0.008007516, 0.008026824, 0.008037056, 0.008037677", \
            "0.007443528, 0.007493494, 0.007525082, 0.007558266, 0.007641006, 0.007729507, 0.007810591, 0.007858077, 0.007874341, 0.007921785, 0.007957674, 0.007985916, 0.008010624, 0.008020856, 0.008019677", \
            "0.007299542, 0.007331856, 0.007364751, 0.007386999, 0.0074689, 0.007575581, 0.007689056, 0.007758837, 0.007790396, 0.00786811, 0.007923609, 0.00796457, 0.008001624, 0.008015456, 0.008039156", \
            "0.007260538, 0.007276104, 0.007297608, 0.007317953, 0.007385922, 0.007481798, 0.00760028, 0.007670503, 0.007719091, 0.007819834, 0.007893145, 0.007946569, 0.007982409, 0.008010056, 0.008021156", \
            "0.007260536, 0.007266822, 0.007295183, 0.00729406, 0.007347987, 0.007431405, 0.007542125, 0.007624678, 0.007665426, 0.007779479, 0.00786808, 0.007930623, 0.007980024, 0.008002855, 0.008021156", \
            "0.007312301, 0.007316641, 0.007319903, 0.007323625, 0.007339998, 0.007389848, 0.00747654, 0.007539156, 0.007589492, 0.0077109, 0.007816286, 0.007896676, 0.007950465, 0.007989277, 0.008021155", \
            "0.007395009, 0.007393861, 0.007393639, 0.007388284, 0.007388084, 0.007402892, 0.007459582, 0.007527659, 0.007552593, 0.007666874, 0.007778757, 0.007868129, 0.007940423, 0.007976676, 0.008003155", \
            "0.007636149, 0.007624796, 0.00760977, 0.007596875, 0.007562327, 0.007529407, 0.007514488, 0.007528772, 0.007550527, 0.007628216, 0.007729439, 0.007820542, 0.007897833, 0.007952297, 0.007986633", \
            "0.007917968, 0.007897077, 0.007867931, 0.007849979, 0.007786473, 0.007713141, 0.007646063, 0.00764958, 0.007614963, 0.00764457, 0.007714593, 0.007801755, 0.007884621, 0.007935118, 0.007986632", \
            "0.008264791, 0.008233351, 0.008198059, 0.008166667, 0.008073528, 0.007958983, 0.00783911, 0.007772818, 0.00774314, 0.007706688, 0.007732689, 0.007797622, 0.007856457, 0.007919738, 0.00797011", \
            "0.008631944, 0.008590562, 0.008545602, 0.008505331, 0.008384768, 0.008231957, 0.008062353, 0.007967856, 0.007904558, 0.007802587, 0.007778326, 0.007811742, 0.007857369, 0.007907959, 0.007952109", \
            "0.009013772, 0.008962725, 0.008908821, 0.008860347, 0.008713683, 0.008524437, 0.008308261, 0.008177676, 0.008088774, 0.007925239, 0.007846512, 0.007840516, 0.007869537, 0.007904201, 0.007953587", \
            "0.009406728, 0.009346576, 0.009273715, 0.009228047, 0.009056487, 0.008832621, 0.008571172, 0.00843171, 0.008302772, 0.008068725, 0.007931846, 0.007882397, 0.007872017, 0.007903222, 0.007955066" );
        }
        fall_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357654, 0.00134354, 0.001751314, 0.003277638, 0.006134201, 0.01148035, 0.01648308, 0.02148582, 0.04021138, 0.07525684, 0.1408455, 0.2535512, 0.456445, 0.821696");
          values ( \
            "-0.0009006273, -0.0008501931, -0.0008220287, -0.0008029865, -0.0007654424, -0.0007409108, -0.0007273255, -0.0007224818, -0.0007198773, -0.0007158185, -0.0007132588, -0.0007122082, -0.0006885043, -0.0006894067, -0.000719708", \
            "-0.001067833, -0.0009901107, -0.0009410934, -0.0009060923, -0.0008333996, -0.0007826348, -0.0007512205, -0.0007391462, -0.0007323639, -0.0007225019, -0.0007171846, -0.0007128094, -0.0007073683, -0.0007068397, -0.000713786", \
            "-0.001278284, -0.001188849, -0.001126623, -0.001076775, -0.0009603122, -0.0008659603, -0.0008009634, -0.0007752831, -0.0007609551, -0.0007380196, -0.0007251261, -0.0007184902, -0.0007146602, -0.0007127779, -0.0007125314", \
            "-0.001464386, -0.00139405, -0.001336881, -0.001288103, -0.001152176, -0.001013053, -0.0008970888, -0.0008495116, -0.000820472, -0.0007720234, -0.0007442745, -0.0007284028, -0.0007205211, -0.0007161834, -0.0007133773", \
            "-0.001544398, -0.001489683, -0.001443977, -0.001402988, -0.001279724, -0.001130683, -0.0009884459, -0.0009201315, -0.0008795947, -0.0008077947, -0.0007647638, -0.0007402053, -0.0007268109, -0.0007196196, -0.0007158055", \
            "-0.001582484, -0.001537475, -0.001500336, -0.001465682, -0.001357819, -0.001214887, -0.001061085, -0.0009818984, -0.0009325327, -0.0008410101, -0.0007841192, -0.0007510646, -0.0007331521, -0.0007230611, -0.0007175262", \
            "-0.00160882, -0.001577882, -0.001552014, -0.001527826, -0.00144702, -0.001329444, -0.001179951, -0.00109139, -0.001028721, -0.0009074677, -0.0008247036, -0.0007741117, -0.0007466629, -0.0007304842, -0.0007214735", \
            "-0.00159752, -0.001578379, -0.001558666, -0.001541717, -0.001480425, -0.001386593, -0.001253528, -0.001165245, -0.001100667, -0.0009623945, -0.0008607395, -0.0007961219, -0.0007595841, -0.0007382223, -0.000725536", \
            "-0.001499333, -0.001500024, -0.001498107, -0.001492529, -0.001468548, -0.001416456, -0.001326649, -0.001256187, -0.001197318, -0.001052238, -0.0009264337, -0.0008382416, -0.0007850781, -0.000753387, -0.0007348597", \
            "-0.001334009, -0.001355685, -0.001367556, -0.00137648, -0.001387957, -0.001375955, -0.001326807, -0.001278275, -0.001232682, -0.001103494, -0.0009729112, -0.0008704775, -0.000806618, -0.0007665069, -0.0007426984", \
            "-0.001090483, -0.001135661, -0.00116719, -0.001190461, -0.001244243, -0.00127784, -0.00127578, -0.001253359, -0.001225645, -0.001126537, -0.001004031, -0.0008963431, -0.0008240367, -0.0007777278, -0.0007494283", \
            "-0.0008022318, -0.0008713234, -0.0009208252, -0.0009602579, -0.001057706, -0.001140775, -0.001187665, -0.001191669, -0.001183341, -0.001120247, -0.001017662, -0.0009125535, -0.0008364924, -0.0007859193, -0.000754513", \
            "-0.0004806106, -0.0005722131, -0.0006393603, -0.0006948814, -0.0008366333, -0.0009710882, -0.001069732, -0.001102419, -0.001113203, -0.001091144, -0.001014832, -0.0009191069, -0.0008435192, -0.0007909643, -0.0007577419", \
            "-0.0001338045, -0.0002464682, -0.0003309292, -0.0004025859, -0.0005888194, -0.0007762663, -0.0009283344, -0.0009903109, -0.001021473, -0.001043337, -0.0009973485, -0.0009170455, -0.0008457342, -0.0007930682, -0.0007594678" );
        }
      }
    }
  }
}
