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
    index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.04043054, 0.07572578, 0.1418332, 0.2550168, 0.4585215, 0.8244239");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.04043054, 0.07572578, 0.1418332, 0.2550168, 0.4585215, 0.8244239");
  }
  lu_table_template (delay_B_Y) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.003277642, 0.00613421, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846, 0.2535518, 0.4564454, 0.8216958");
  }
  power_lut_template (energy_B_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.003277642, 0.00613421, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846, 0.2535518, 0.4564454, 0.8216958");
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
      capacitance : 0.00200623;
      rise_capacitance : 0.00202174;
      fall_capacitance : 0.00199072;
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
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.04043054, 0.07572578, 0.1418332, 0.2550168, 0.4585215, 0.8244239");
          values ( \
            "0.01815583, 0.02204859, 0.02548316, 0.02879246, 0.03479634, 0.04066238, 0.06218399, 0.101974, 0.1390899, 0.1761616, 0.3149148, 0.5746858, 1.061171, 1.894061, 3.391586, 6.084135", \
            "0.02024621, 0.02407703, 0.0275333, 0.0308962, 0.03701848, 0.04299256, 0.06476514, 0.1047446, 0.1419413, 0.1790597, 0.3178889, 0.5777026, 1.064211, 1.897114, 3.394646, 6.087198", \
            "0.02624729, 0.02986408, 0.03320908, 0.03651767, 0.04262453, 0.048635, 0.07063005, 0.1108878, 0.1482202, 0.1854217, 0.3243973, 0.5842994, 1.070859, 1.903787, 3.401334, 6.093894", \
            "0.03938061, 0.04392881, 0.04765041, 0.05085441, 0.05675841, 0.06265481, 0.08456591, 0.1250025, 0.1624957, 0.1998196, 0.3390402, 0.5991103, 1.085772, 1.918757, 3.416335, 6.108914", \
            "0.05075133, 0.05667383, 0.06148893, 0.06582103, 0.07301713, 0.07932603, 0.1009735, 0.1413235, 0.1788583, 0.2162379, 0.3556242, 0.6158409, 1.102602, 1.935644, 3.433257, 6.125856", \
            "0.0603853, 0.0675116, 0.0732953, 0.0784795, 0.0870636, 0.0946084, 0.1177343, 0.1579092, 0.195409, 0.2328006, 0.3722674, 0.6325917, 1.119438, 1.952533, 3.450177, 6.142795", \
            "0.0786734, 0.0880973, 0.0957471, 0.102595, 0.1138954, 0.1237851, 0.1536727, 0.1959361, 0.2332711, 0.2705909, 0.4100602, 0.6705054, 1.157493, 1.990686, 3.488396, 6.181052", \
            "0.094268, 0.1055774, 0.1147857, 0.1230399, 0.1366623, 0.1485801, 0.1844459, 0.2338395, 0.271531, 0.3087341, 0.4480679, 0.7085239, 1.19559, 2.028859, 3.526622, 6.219313", \
            "0.1246487, 0.1392686, 0.1512739, 0.1620928, 0.1800309, 0.1957679, 0.2431337, 0.3078268, 0.3551397, 0.3955365, 0.5344541, 0.7947287, 1.281782, 2.115145, 3.612994, 6.305749", \
            "0.1515359, 0.1686882, 0.1828674, 0.1957048, 0.2170968, 0.2359512, 0.2929516, 0.3708228, 0.4274966, 0.4756076, 0.6213496, 0.8812576, 1.368193, 2.201513, 3.699411, 6.392204", \
            "0.1796144, 0.1990984, 0.2152745, 0.2299984, 0.2546314, 0.2764404, 0.3427874, 0.4337904, 0.4999294, 0.5559124, 0.7197324, 0.9792854, 1.465956, 2.299172, 3.797047, 6.48987", \
            "0.2061473, 0.2276213, 0.2455023, 0.2618053, 0.2892063, 0.3135553, 0.3880533, 0.4907953, 0.5655343, 0.6287163, 0.8127473, 1.077567, 1.563888, 2.396959, 3.894753, 6.587559", \
            "0.231607, 0.254831, 0.274211, 0.291915, 0.321727, 0.34831, 0.430057, 0.543448, 0.6261, 0.695955, 0.898864, 1.176042, 1.661961, 2.494825, 3.992499, 6.685275", \
            "0.256272, 0.281067, 0.301821, 0.320754, 0.352762, 0.381323, 0.46961, 0.592756, 0.682759, 0.758838, 0.979543, 1.274656, 1.760158, 2.592697, 4.090295, 6.783016" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.04043054, 0.07572578, 0.1418332, 0.2550168, 0.4585215, 0.8244239");
          values ( \
            "0.01395973, 0.01854216, 0.02283331, 0.02712425, 0.03515901, 0.0431923, 0.07327835, 0.1296202, 0.1823853, 0.2351494, 0.4327976, 0.8029852, 1.496338, 2.683437, 4.817847, 8.65553", \
            "0.01395965, 0.01854606, 0.02283441, 0.02712517, 0.03515872, 0.0431922, 0.07327934, 0.1296244, 0.1823885, 0.2351513, 0.4327956, 0.8029833, 1.496337, 2.683436, 4.817847, 8.655522", \
            "0.01418383, 0.01854668, 0.02283464, 0.02712465, 0.03516031, 0.04319247, 0.07328015, 0.1296245, 0.1823879, 0.2351514, 0.4327979, 0.8029851, 1.496336, 2.683436, 4.817846, 8.655529", \
            "0.02044143, 0.0232942, 0.0263901, 0.0297708, 0.0365859, 0.043847, 0.0732803, 0.1296242, 0.1823897, 0.2351527, 0.4327977, 0.8029838, 1.496337, 2.683436, 4.817845, 8.655529", \
            "0.0270554, 0.0309954, 0.0343019, 0.0368918, 0.0424027, 0.0485417, 0.0746576, 0.1296244, 0.1823898, 0.2351507, 0.4327986, 0.8029845, 1.496337, 2.683436, 4.817845, 8.655524", \
            "0.0328719, 0.0373973, 0.0411299, 0.0445723, 0.0502574, 0.0554715, 0.0788057, 0.1302222, 0.1823956, 0.2351545, 0.4328041, 0.8029871, 1.496337, 2.683436, 4.817846, 8.655523", \
            "0.0444, 0.0502457, 0.0549755, 0.0592498, 0.0663971, 0.0728148, 0.0934316, 0.1378937, 0.1852865, 0.2356516, 0.432803, 0.8029929, 1.496341, 2.683435, 4.817846, 8.655528", \
            "0.054283, 0.0613805, 0.0670661, 0.072178, 0.0805888, 0.0880495, 0.1113355, 0.1507615, 0.1939564, 0.2408503, 0.4328043, 0.8029967, 1.496345, 2.683439, 4.817846, 8.655521", \
            "0.0729912, 0.0825371, 0.0902273, 0.0970584, 0.1082392, 0.1179597, 0.1473187, 0.1893701, 0.2251442, 0.2653857, 0.4388795, 0.802989, 1.496348, 2.683438, 4.817842, 8.655525", \
            "0.0889076, 0.1003884, 0.1097118, 0.1180777, 0.131732, 0.1436021, 0.1788429, 0.2276191, 0.2649144, 0.3001812, 0.4575821, 0.803783, 1.49636, 2.683457, 4.81785, 8.655529", \
            "0.1050808, 0.1182984, 0.1291763, 0.1389782, 0.1551184, 0.1691462, 0.2106696, 0.266903, 0.308855, 0.345738, 0.488282, 0.813765, 1.496361, 2.683486, 4.817857, 8.655519", \
            "0.120098, 0.134729, 0.146874, 0.157883, 0.176178, 0.192151, 0.239527, 0.303006, 0.349526, 0.389878, 0.525884, 0.832459, 1.496348, 2.683437, 4.817879, 8.655534", \
            "0.134351, 0.150173, 0.163405, 0.175454, 0.195582, 0.21331, 0.266104, 0.336596, 0.387636, 0.431438, 0.568343, 0.857629, 1.499481, 2.683468, 4.817894, 8.655527", \
            "0.14806, 0.164912, 0.179079, 0.192049, 0.213825, 0.233051, 0.290877, 0.368086, 0.423543, 0.470785, 0.613993, 0.887954, 1.50878, 2.68361, 4.817927, 8.655554" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.04043054, 0.07572578, 0.1418332, 0.2550168, 0.4585215, 0.8244239");
          values ( \
            "0.01476052, 0.01737071, 0.01972391, 0.02202586, 0.02626071, 0.03044222, 0.04593567, 0.07476006, 0.1017032, 0.1286317, 0.2294669, 0.4182933, 0.7719426, 1.377422, 2.466071, 4.423465", \
            "0.01631892, 0.01899959, 0.0214163, 0.02377292, 0.02808694, 0.03232482, 0.04792732, 0.07682531, 0.1037972, 0.1307424, 0.2316015, 0.420441, 0.7740974, 1.37958, 2.468231, 4.425627", \
            "0.02068188, 0.02338529, 0.02580961, 0.02819179, 0.03256691, 0.03686344, 0.05261694, 0.08163925, 0.1086633, 0.1356375, 0.2365466, 0.4254153, 0.7790867, 1.384577, 2.473233, 4.430631", \
            "0.0269231, 0.03112191, 0.03459731, 0.03774991, 0.04303121, 0.04773051, 0.06354691, 0.09269431, 0.1197875, 0.1468085, 0.2477998, 0.4367179, 0.7904197, 1.395925, 2.48459, 4.441992", \
            "0.03092463, 0.03631953, 0.04078083, 0.04482693, 0.05159843, 0.05761093, 0.07617053, 0.1053657, 0.13248, 0.1595203, 0.2605576, 0.4495131, 0.8032376, 1.408757, 2.497429, 4.454836", \
            "0.0333579, 0.0397633, 0.0450594, 0.0498492, 0.0578697, 0.0649837, 0.0868863, 0.1181958, 0.1452783, 0.1723126, 0.2733608, 0.4623293, 0.8160684, 1.421596, 2.510274, 4.467684", \
            "0.0357941, 0.0440945, 0.0509474, 0.0571525, 0.06752, 0.0767052, 0.1049038, 0.144652, 0.1744863, 0.2014722, 0.3024141, 0.4913547, 0.8450853, 1.450617, 2.539298, 4.496711", \
            "0.0358519, 0.0457137, 0.0538723, 0.0612413, 0.0735716, 0.084489, 0.1179637, 0.1649881, 0.2001015, 0.2304308, 0.3316417, 0.5204746, 0.8741538, 1.479666, 2.568338, 4.525747", \
            "0.0315357, 0.0442522, 0.0547705, 0.0643074, 0.0802612, 0.0944, 0.137737, 0.1984425, 0.2435567, 0.2823297, 0.3982198, 0.5865677, 0.9399987, 1.545376, 2.633986, 4.591362", \
            "0.0238799, 0.0388965, 0.0513474, 0.0626132, 0.0815276, 0.0982871, 0.1497801, 0.221906, 0.2754172, 0.3213025, 0.4577696, 0.6530746, 1.006069, 1.611214, 2.699706, 4.657016", \
            "0.0129706, 0.0301843, 0.0444491, 0.0574097, 0.0791413, 0.0984583, 0.1578649, 0.2412103, 0.3030084, 0.3559504, 0.5128974, 0.7286244, 1.080954, 1.685747, 2.774011, 4.731212", \
            "0.0005083, 0.0196364, 0.0354974, 0.0499226, 0.0741327, 0.0956743, 0.1620493, 0.2553593, 0.3245743, 0.3838373, 0.5592343, 0.7992123, 1.156103, 1.760435, 2.848412, 4.805461", \
            "-0.013043, 0.007792, 0.025084, 0.040822, 0.067253, 0.09079, 0.163437, 0.265775, 0.341758, 0.406806, 0.599132, 0.861472, 1.23151, 1.835268, 2.922917, 4.879756", \
            "-0.027408, -0.005021, 0.01359, 0.030507, 0.058988, 0.084327, 0.16271, 0.273344, 0.355576, 0.425984, 0.634043, 0.917262, 1.307148, 1.910227, 2.997512, 4.954107" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.04043054, 0.07572578, 0.1418332, 0.2550168, 0.4585215, 0.8244239");
          values ( \
            "0.01036612, 0.01350131, 0.01643355, 0.01936442, 0.02484912, 0.03033045, 0.05085804, 0.08928817, 0.1252738, 0.1612586, 0.2960506, 0.5485083, 1.021355, 1.830921, 3.286524, 5.903705", \
            "0.01036165, 0.01349977, 0.01643308, 0.01936454, 0.02485071, 0.03033388, 0.05086048, 0.08928975, 0.1252754, 0.1612596, 0.2960497, 0.5485073, 1.021354, 1.830921, 3.286524, 5.903705", \
            "0.01163817, 0.01423836, 0.01683844, 0.01954676, 0.0248431, 0.03033169, 0.05086163, 0.08929195, 0.1252776, 0.1612615, 0.2960509, 0.5485079, 1.021353, 1.830919, 3.286523, 5.903705", \
            "0.01717781, 0.02032631, 0.02301817, 0.02529754, 0.0292988, 0.03364638, 0.0517627, 0.0892922, 0.1252843, 0.1612634, 0.2960547, 0.5485095, 1.021355, 1.83092, 3.286522, 5.903704", \
            "0.0224284, 0.0261142, 0.0292123, 0.0320775, 0.0370169, 0.0415719, 0.0570312, 0.0908413, 0.1253789, 0.1612656, 0.2960586, 0.5485133, 1.021357, 1.83092, 3.286523, 5.903704", \
            "0.0272748, 0.0315035, 0.035007, 0.0382273, 0.0437108, 0.0487191, 0.0647919, 0.0953977, 0.1276624, 0.1618174, 0.2960591, 0.5485153, 1.02136, 1.830923, 3.286524, 5.903704", \
            "0.0369344, 0.0423289, 0.046727, 0.0507022, 0.0573847, 0.0633761, 0.0824708, 0.111672, 0.1395471, 0.1700169, 0.2963772, 0.548518, 1.021368, 1.830927, 3.286526, 5.903704", \
            "0.0453997, 0.0518249, 0.0570293, 0.061717, 0.0695085, 0.0764432, 0.0981309, 0.1305774, 0.1568119, 0.1842206, 0.3015823, 0.5485249, 1.021377, 1.830927, 3.286531, 5.903708", \
            "0.0621282, 0.0704547, 0.0772091, 0.0832668, 0.0933015, 0.1021321, 0.1292231, 0.1682874, 0.1988001, 0.2263123, 0.3282488, 0.5538919, 1.021385, 1.830945, 3.286545, 5.903709", \
            "0.0769829, 0.086839, 0.0948393, 0.102059, 0.1139774, 0.124468, 0.1563935, 0.2015607, 0.2361368, 0.2668739, 0.3668551, 0.5736131, 1.021601, 1.830973, 3.286541, 5.903726", \
            "0.0924477, 0.1037625, 0.1129919, 0.1212957, 0.1350713, 0.1471886, 0.1840097, 0.2355476, 0.274461, 0.3086329, 0.416259, 0.607152, 1.030578, 1.830967, 3.286565, 5.903732", \
            "0.1069912, 0.1195706, 0.1298553, 0.1391266, 0.1545268, 0.1680928, 0.2093287, 0.266765, 0.309732, 0.347175, 0.463448, 0.648815, 1.049897, 1.830974, 3.286569, 5.903763", \
            "0.120883, 0.134583, 0.145816, 0.155952, 0.172815, 0.187687, 0.232951, 0.295878, 0.342688, 0.383242, 0.507827, 0.695842, 1.076942, 1.833664, 3.286634, 5.903785", \
            "0.134286, 0.149004, 0.16107, 0.172016, 0.190188, 0.206283, 0.255263, 0.323335, 0.373783, 0.417342, 0.549937, 0.745626, 1.109955, 1.843823, 3.286618, 5.903806" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.003277642, 0.00613421, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846, 0.2535518, 0.4564454, 0.8216958");
          values ( \
            "0.02656121, 0.03001004, 0.03318389, 0.03631895, 0.04786952, 0.06917, 0.1087315, 0.1456449, 0.1825198, 0.3204259, 0.5783865, 1.061077, 1.890465, 3.383502, 6.071258", \
            "0.02883582, 0.03233958, 0.03555965, 0.03873235, 0.0503839, 0.07179071, 0.1114309, 0.1483757, 0.1852683, 0.3232029, 0.5811796, 1.063879, 1.893272, 3.386312, 6.074069", \
            "0.03475591, 0.03827565, 0.04151665, 0.04471424, 0.05645819, 0.07798795, 0.1177609, 0.15477, 0.1917018, 0.3297029, 0.5877183, 1.070439, 1.899843, 3.39289, 6.08065", \
            "0.04938401, 0.05281081, 0.05600781, 0.05917001, 0.07086931, 0.09243581, 0.1323156, 0.1694013, 0.2063935, 0.3445103, 0.602604, 1.085372, 1.9148, 3.40786, 6.095629", \
            "0.06424833, 0.06862273, 0.07238613, 0.07589513, 0.08764423, 0.1091138, 0.1489734, 0.1860839, 0.2230974, 0.3612914, 0.619451, 1.102263, 1.931717, 3.424792, 6.112569", \
            "0.07687, 0.0820806, 0.086563, 0.0907202, 0.104371, 0.1259984, 0.1657767, 0.2028669, 0.2398889, 0.3781138, 0.6363171, 1.119166, 1.948641, 3.44173, 6.129515", \
            "0.1009037, 0.1077447, 0.113611, 0.1190603, 0.1368517, 0.1635585, 0.2040611, 0.2410587, 0.2780304, 0.4162278, 0.6744666, 1.15737, 1.986884, 3.479998, 6.167797", \
            "0.1212883, 0.129522, 0.1365754, 0.1431315, 0.1645045, 0.1964509, 0.2425193, 0.2794879, 0.3163867, 0.454476, 0.7126882, 1.195607, 2.025143, 3.518275, 6.206087", \
            "0.1602781, 0.1710703, 0.1803386, 0.1889716, 0.2171583, 0.2592416, 0.3194065, 0.3645154, 0.403481, 0.5412175, 0.7992457, 1.282074, 2.111612, 3.604763, 6.292588", \
            "0.1938933, 0.206724, 0.2177616, 0.2280829, 0.2619111, 0.3125633, 0.3849018, 0.4388726, 0.4852416, 0.6283046, 0.8860216, 1.368708, 2.19816, 3.691289, 6.379111", \
            "0.2282502, 0.2429756, 0.2557014, 0.2676084, 0.3068304, 0.3658854, 0.4503914, 0.5133314, 0.5672514, 0.7269034, 0.9842474, 1.466677, 2.295994, 3.789058, 6.476846", \
            "0.2601753, 0.2765183, 0.2906693, 0.3039403, 0.3478283, 0.4142663, 0.5096963, 0.5807853, 0.6416083, 0.8208903, 1.082671, 1.564771, 2.393919, 3.886867, 6.574611", \
            "0.290427, 0.308191, 0.323594, 0.338065, 0.386067, 0.459106, 0.564471, 0.643076, 0.710291, 0.907916, 1.181247, 1.66298, 2.491913, 3.984711, 6.672408", \
            "0.319445, 0.338471, 0.354979, 0.37055, 0.422248, 0.501273, 0.615767, 0.701353, 0.774551, 0.989446, 1.279934, 1.761292, 2.589911, 4.082607, 6.770229" );
        }
        rise_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.003277642, 0.00613421, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846, 0.2535518, 0.4564454, 0.8216958");
          values ( \
            "0.02058555, 0.02519765, 0.02950771, 0.03381072, 0.04989158, 0.07994406, 0.1361272, 0.1886685, 0.241192, 0.4377242, 0.8054244, 1.493467, 2.675671, 4.803784, 8.634731", \
            "0.02058552, 0.02519463, 0.02950288, 0.03380611, 0.04988702, 0.0799442, 0.1361281, 0.1886697, 0.2411945, 0.4377259, 0.8054239, 1.493468, 2.675671, 4.803785, 8.634736", \
            "0.02058382, 0.02519579, 0.02950278, 0.03380703, 0.04988876, 0.0799401, 0.1361261, 0.1886705, 0.2411957, 0.4377268, 0.8054263, 1.493468, 2.675671, 4.803784, 8.634737", \
            "0.0232595, 0.027151, 0.0309254, 0.0348003, 0.0499722, 0.0799414, 0.1361248, 0.1886671, 0.2411964, 0.4377276, 0.8054278, 1.493469, 2.675673, 4.803785, 8.634729", \
            "0.0299972, 0.0334083, 0.0365546, 0.0398501, 0.0531675, 0.0806228, 0.1361269, 0.1886704, 0.2411938, 0.4377278, 0.8054284, 1.49347, 2.675673, 4.803786, 8.634736", \
            "0.0359318, 0.0401607, 0.0437487, 0.0469733, 0.0587342, 0.0838545, 0.1364078, 0.1886732, 0.2411982, 0.4377286, 0.8054307, 1.493471, 2.675674, 4.803786, 8.634738", \
            "0.048053, 0.0533652, 0.057807, 0.0618827, 0.0751476, 0.0965881, 0.1429013, 0.1909119, 0.2414854, 0.4377331, 0.8054362, 1.493472, 2.675677, 4.803787, 8.634739", \
            "0.0587226, 0.0650677, 0.0703051, 0.0751234, 0.0904658, 0.1134635, 0.1546501, 0.1987401, 0.2460619, 0.4377324, 0.8054451, 1.493477, 2.675679, 4.80379, 8.634734", \
            "0.0791846, 0.0876666, 0.0946538, 0.1009798, 0.1208349, 0.1495719, 0.1912856, 0.228242, 0.2692054, 0.4432777, 0.805446, 1.493505, 2.675689, 4.803794, 8.634733", \
            "0.0963815, 0.1067496, 0.1152623, 0.1230087, 0.1471109, 0.1813441, 0.2296054, 0.2666814, 0.3027653, 0.4612636, 0.80615, 1.493485, 2.675702, 4.803804, 8.634743", \
            "0.1133777, 0.1256048, 0.1357025, 0.1448464, 0.1733807, 0.213548, 0.268988, 0.310649, 0.347363, 0.491217, 0.815839, 1.493496, 2.675704, 4.803818, 8.634743", \
            "0.128676, 0.142539, 0.154017, 0.164433, 0.197024, 0.242808, 0.305215, 0.351359, 0.391508, 0.528106, 0.834215, 1.493512, 2.67569, 4.80383, 8.634761", \
            "0.142793, 0.158107, 0.170833, 0.182395, 0.218694, 0.269774, 0.338972, 0.389514, 0.433058, 0.569922, 0.859101, 1.49662, 2.675699, 4.803818, 8.634776", \
            "0.156046, 0.172675, 0.186492, 0.199125, 0.238836, 0.294898, 0.370649, 0.425483, 0.472417, 0.61499, 0.88908, 1.505915, 2.675872, 4.803867, 8.634753" );
        }
        cell_fall (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.003277642, 0.00613421, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846, 0.2535518, 0.4564454, 0.8216958");
          values ( \
            "0.01795595, 0.02048398, 0.0227806, 0.02504123, 0.03336182, 0.04874989, 0.07741203, 0.1041973, 0.130972, 0.2311643, 0.4186512, 0.7695245, 1.372446, 2.457826, 4.411732", \
            "0.01989088, 0.02249627, 0.02485162, 0.02715882, 0.03558572, 0.05105506, 0.07977241, 0.1065794, 0.1333671, 0.2335775, 0.4210742, 0.7719528, 1.374877, 2.460259, 4.414166", \
            "0.02400462, 0.02665294, 0.02904617, 0.03139184, 0.03993894, 0.05553361, 0.08434795, 0.1111946, 0.1380042, 0.2382526, 0.4257718, 0.7766617, 1.379592, 2.464977, 4.418886", \
            "0.03076892, 0.03416151, 0.03707861, 0.03982481, 0.04919511, 0.06498861, 0.09397291, 0.1208999, 0.1477573, 0.2480894, 0.4356566, 0.7865757, 1.389521, 2.474914, 4.428827", \
            "0.03585873, 0.04011033, 0.04369253, 0.04700113, 0.05791083, 0.07538333, 0.1046934, 0.1317133, 0.1586295, 0.2590659, 0.4466972, 0.7976524, 1.400618, 2.486022, 4.439941", \
            "0.0393155, 0.0443897, 0.0486359, 0.052529, 0.0651078, 0.0844611, 0.1153397, 0.1424621, 0.1694437, 0.2699969, 0.4577023, 0.8087011, 1.41169, 2.497108, 4.451035", \
            "0.0437141, 0.0504318, 0.0560249, 0.0611239, 0.0773579, 0.1012857, 0.1370135, 0.1662814, 0.1936954, 0.2945759, 0.4824886, 0.8336073, 1.436661, 2.522116, 4.476064", \
            "0.0453181, 0.053477, 0.0602589, 0.0664154, 0.0859304, 0.1143027, 0.1551851, 0.1873877, 0.21692, 0.319013, 0.5071884, 0.8584598, 1.461598, 2.547101, 4.501076", \
            "0.043452, 0.054414, 0.0634883, 0.0717183, 0.0976423, 0.1349017, 0.1872016, 0.2265642, 0.2612323, 0.3732701, 0.5626824, 0.9144327, 1.517821, 2.603471, 4.557529", \
            "0.0373508, 0.0507056, 0.0617475, 0.0717334, 0.103146, 0.1480954, 0.2106608, 0.2570893, 0.2972188, 0.4217082, 0.6177626, 0.9701786, 1.573917, 2.659764, 4.613933", \
            "0.0276526, 0.0433591, 0.0563213, 0.0680579, 0.1049167, 0.1575589, 0.2305306, 0.2843244, 0.3304424, 0.4696474, 0.6788224, 1.032864, 1.637116, 2.723249, 4.677585", \
            "0.016146, 0.0339092, 0.0485739, 0.0618517, 0.1035593, 0.1631153, 0.2455293, 0.3060953, 0.3578153, 0.5117903, 0.7352153, 1.095263, 1.700159, 2.786651, 4.741183", \
            "0.003479, 0.023066, 0.039247, 0.053907, 0.099991, 0.165848, 0.256956, 0.323805, 0.380762, 0.549091, 0.787236, 1.157365, 1.763039, 2.849962, 4.804734", \
            "-0.009986, 0.011233, 0.028787, 0.044695, 0.094775, 0.166437, 0.265624, 0.338355, 0.400239, 0.58233, 0.835521, 1.219, 1.825759, 2.913186, 4.868232" );
        }
        fall_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.003277642, 0.00613421, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846, 0.2535518, 0.4564454, 0.8216958");
          values ( \
            "0.01037233, 0.01349878, 0.01642289, 0.01934573, 0.03027568, 0.05072143, 0.08896898, 0.1247555, 0.1605412, 0.2944837, 0.5451557, 1.014293, 1.820441, 3.271674, 5.884193", \
            "0.0103774, 0.01350095, 0.01642403, 0.01934651, 0.03027874, 0.05072405, 0.08897019, 0.1247571, 0.1605423, 0.2944828, 0.5451547, 1.014293, 1.820441, 3.271674, 5.884192", \
            "0.01084383, 0.01375376, 0.0165435, 0.01940434, 0.03028405, 0.0507251, 0.08897243, 0.1247597, 0.1605439, 0.2944841, 0.5451553, 1.014292, 1.820441, 3.271674, 5.884192", \
            "0.01465754, 0.01742414, 0.01997996, 0.02239228, 0.0319982, 0.0512751, 0.0889749, 0.1247617, 0.1605471, 0.2944867, 0.5451576, 1.014293, 1.820441, 3.271673, 5.884191", \
            "0.0190806, 0.0220218, 0.0246642, 0.0272438, 0.036636, 0.0541699, 0.0900042, 0.1249264, 0.160547, 0.2944933, 0.5451582, 1.014295, 1.820441, 3.271674, 5.884191", \
            "0.0233487, 0.0265547, 0.0293772, 0.0320921, 0.0417019, 0.0588212, 0.0925876, 0.1263753, 0.1610999, 0.294494, 0.5451641, 1.014296, 1.820444, 3.271674, 5.88419", \
            "0.0322426, 0.0360705, 0.0393739, 0.0424868, 0.0530913, 0.0709164, 0.1024735, 0.1333184, 0.1659598, 0.2950019, 0.545173, 1.014306, 1.820449, 3.271678, 5.884192", \
            "0.0403943, 0.0447795, 0.0485297, 0.052053, 0.0638082, 0.0828074, 0.1149844, 0.1441526, 0.1745136, 0.2983536, 0.5451659, 1.014316, 1.820456, 3.271682, 5.884195", \
            "0.0572026, 0.0626108, 0.0672409, 0.0715554, 0.0857754, 0.1078494, 0.1427782, 0.1727675, 0.2019473, 0.3144514, 0.5494053, 1.014325, 1.820471, 3.271685, 5.884201", \
            "0.0726956, 0.0788791, 0.0841788, 0.0891822, 0.1055548, 0.130616, 0.1689631, 0.2006421, 0.2306595, 0.339129, 0.5613474, 1.01519, 1.820504, 3.271697, 5.884209", \
            "0.0891632, 0.0960351, 0.1020118, 0.1076169, 0.1261159, 0.1543047, 0.1965747, 0.2305962, 0.2620961, 0.372127, 0.581975, 1.021739, 1.820499, 3.271712, 5.884204", \
            "0.104764, 0.1122195, 0.1187481, 0.1249027, 0.1453059, 0.1763736, 0.222465, 0.258921, 0.292144, 0.405047, 0.608487, 1.033633, 1.820771, 3.271704, 5.88425", \
            "0.119599, 0.127584, 0.134621, 0.141279, 0.163422, 0.197194, 0.246949, 0.285839, 0.320912, 0.437414, 0.639606, 1.050047, 1.824305, 3.271754, 5.88427", \
            "0.133737, 0.142228, 0.149701, 0.15688, 0.180677, 0.216988, 0.270278, 0.311543, 0.348482, 0.469052, 0.673029, 1.070467, 1.831408, 3.271783, 5.884287" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.04043054, 0.07572578, 0.1418332, 0.2550168, 0.4585215, 0.8244239");
          values ( \
            "0.005396742, 0.005552827, 0.005648264, 0.005713948, 0.005792065, 0.005839672, 0.005922355, 0.00597229, 0.005990682, 0.006000648, 0.006016172, 0.006024268, 0.006029581, 0.006031773, 0.006032681, 0.00603627", \
            "0.00516474, 0.005309953, 0.005415884, 0.005497192, 0.005609473, 0.005686366, 0.005833986, 0.00593125, 0.005969262, 0.005990606, 0.006024345, 0.006042268, 0.006052981, 0.006058773, 0.006061481, 0.006054269", \
            "0.004966182, 0.005067331, 0.00515114, 0.005224024, 0.005338267, 0.005428756, 0.005639046, 0.005807611, 0.005879442, 0.005921126, 0.005990685, 0.006031468, 0.006052981, 0.006064173, 0.006070481, 0.006072269", \
            "0.004856868, 0.004909722, 0.004957352, 0.005001886, 0.005080417, 0.005151214, 0.005356277, 0.005579232, 0.005694402, 0.005767484, 0.005898598, 0.005979405, 0.006028036, 0.006051573, 0.006066881, 0.006072269", \
            "0.004844735, 0.00487482, 0.004903262, 0.004931095, 0.004982146, 0.005031178, 0.005193039, 0.005408453, 0.005538699, 0.005628061, 0.005803883, 0.005921941, 0.005993836, 0.006033295, 0.006056081, 0.006072269", \
            "0.004863185, 0.004880184, 0.00489698, 0.004915252, 0.004949395, 0.004984035, 0.005107223, 0.005296216, 0.005424041, 0.005520358, 0.005721048, 0.005868077, 0.005961691, 0.006015573, 0.006045281, 0.006054269", \
            "0.004944257, 0.004943292, 0.004945039, 0.004948893, 0.00496023, 0.004974507, 0.005038482, 0.005164165, 0.005269236, 0.005357369, 0.005576079, 0.005762149, 0.005893546, 0.005972554, 0.006020905, 0.006055753", \
            "0.0050506, 0.005036981, 0.005028199, 0.005023287, 0.00501873, 0.005019411, 0.005043738, 0.005119482, 0.005195801, 0.005267796, 0.005473843, 0.005676158, 0.005834401, 0.005934572, 0.005995705, 0.006037752", \
            "0.005337088, 0.005299186, 0.005272314, 0.00525104, 0.005221049, 0.005199788, 0.005159153, 0.005152857, 0.005176187, 0.005210363, 0.005349979, 0.005543911, 0.005722022, 0.00585647, 0.00594613, 0.006001751", \
            "0.005660727, 0.005600776, 0.005557001, 0.005522119, 0.005470798, 0.005431735, 0.005340581, 0.005270952, 0.005252139, 0.005252817, 0.00531929, 0.005471337, 0.005651042, 0.00579417, 0.005901954, 0.005967234", \
            "0.00605417, 0.005970531, 0.005909782, 0.005859618, 0.005785527, 0.00572787, 0.00558682, 0.005454904, 0.005395165, 0.005364237, 0.005351981, 0.005440844, 0.005598317, 0.005735905, 0.005859578, 0.005949233", \
            "0.006468259, 0.006362192, 0.006284271, 0.006220247, 0.006124142, 0.006048881, 0.005860779, 0.005673042, 0.005576286, 0.005516465, 0.00543053, 0.005454097, 0.005572848, 0.005704422, 0.005822603, 0.005914716", \
            "0.006897576, 0.006770107, 0.006675734, 0.006597796, 0.006480865, 0.00638845, 0.006155078, 0.005914781, 0.005783225, 0.005696065, 0.005541949, 0.005497103, 0.005569234, 0.005685998, 0.005794627, 0.0058982", \
            "0.007338629, 0.007190946, 0.007079437, 0.006989169, 0.006850062, 0.006742581, 0.006465217, 0.00617434, 0.006009755, 0.005896946, 0.005676822, 0.005566401, 0.005585676, 0.005653307, 0.005774677, 0.005880199" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.04043054, 0.07572578, 0.1418332, 0.2550168, 0.4585215, 0.8244239");
          values ( \
            "-0.0009854199, -0.0009118341, -0.0008693183, -0.0008407649, -0.000806099, -0.0007858598, -0.0007515793, -0.0007328532, -0.0007262762, -0.0007227519, -0.0007173179, -0.0007144144, -0.00071286, -0.0007120378, -0.0007116029, -0.0007113133", \
            "-0.001188217, -0.001088452, -0.001022659, -0.0009745372, -0.0009134906, -0.0008746988, -0.0008057683, -0.0007633848, -0.0007474262, -0.0007386225, -0.0007257725, -0.0007189108, -0.0007152378, -0.0007133321, -0.0007122941, -0.0007116715", \
            "-0.001420037, -0.001317916, -0.001241922, -0.001180301, -0.001094223, -0.001033518, -0.0009101287, -0.000825096, -0.0007924569, -0.0007743308, -0.0007453277, -0.000729097, -0.0007205946, -0.0007162409, -0.0007138655, -0.0007124743", \
            "-0.00160201, -0.001529457, -0.001468557, -0.00141366, -0.001326499, -0.001255843, -0.001086376, -0.0009446232, -0.0008837026, -0.0008471102, -0.0007868572, -0.0007523098, -0.0007327157, -0.0007229551, -0.0007175806, -0.0007144957", \
            "-0.001656534, -0.001608366, -0.001565326, -0.001523217, -0.001452688, -0.001390023, -0.001219554, -0.001050195, -0.0009678747, -0.0009173876, -0.0008297152, -0.0007767339, -0.0007466693, -0.0007304544, -0.0007216864, -0.0007167834", \
            "-0.001664193, -0.001632252, -0.001600081, -0.001569799, -0.001514049, -0.001462646, -0.001306463, -0.00113084, -0.001037374, -0.0009774085, -0.0008675259, -0.0007991511, -0.0007593467, -0.0007378954, -0.0007257382, -0.000719019", \
            "-0.001619944, -0.001609888, -0.001597529, -0.001582798, -0.001552775, -0.001521763, -0.001411733, -0.001252484, -0.001152616, -0.001083005, -0.0009423356, -0.0008451338, -0.0007858228, -0.0007534763, -0.0007343475, -0.0007236359", \
            "-0.001537123, -0.001543643, -0.001543319, -0.001541139, -0.001529682, -0.001514173, -0.00144429, -0.001317742, -0.001224993, -0.001154743, -0.001000449, -0.0008842135, -0.0008094333, -0.0007673532, -0.000742685, -0.0007280909", \
            "-0.001283403, -0.001320488, -0.001344776, -0.001362065, -0.001383195, -0.00139471, -0.001397551, -0.001346537, -0.001288088, -0.001233428, -0.001086249, -0.0009512759, -0.0008533441, -0.0007947807, -0.0007590828, -0.0007380915", \
            "-0.0009771646, -0.001041147, -0.00108542, -0.001121449, -0.001169747, -0.001205047, -0.00126896, -0.001286647, -0.001265761, -0.001235153, -0.001122265, -0.0009916857, -0.0008837837, -0.0008150982, -0.0007716701, -0.0007457377", \
            "-0.0005937692, -0.0006852867, -0.000751858, -0.0008059228, -0.0008842229, -0.0009426942, -0.00107082, -0.001159338, -0.00118036, -0.001178744, -0.001118552, -0.001011134, -0.0009044924, -0.0008306255, -0.0007817607, -0.0007518953", \
            "-0.0001842126, -0.0003005288, -0.0003871107, -0.0004586211, -0.0005647006, -0.0006459959, -0.0008353958, -0.0009915355, -0.001052864, -0.001079798, -0.001079135, -0.001006634, -0.00091218, -0.0008382177, -0.0007878679, -0.000755893", \
            "0.0002435276, 0.0001046231, -2.889488e-07, -8.814762e-05, -0.0002204031, -0.0003237195, -0.0005723665, -0.0007946562, -0.0008947959, -0.0009504846, -0.001011588, -0.0009822315, -0.0009074692, -0.0008397332, -0.0007894859, -0.0007573724", \
            "0.0006846004, 0.0005251308, 0.0004034168, 0.0003002171, 0.0001434683, 1.869391e-05, -0.0002877821, -0.0005746073, -0.0007136923, -0.0007975869, -0.0009215078, -0.0009400851, -0.000891989, -0.0008342001, -0.0007877289, -0.0007568304" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.003277642, 0.00613421, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846, 0.2535518, 0.4564454, 0.8216958");
          values ( \
            "0.007804531, 0.007838206, 0.007845984, 0.007865656, 0.00789506, 0.007922708, 0.007949399, 0.007971933, 0.007974366, 0.00799787, 0.008019806, 0.008041974, 0.008068218, 0.008078752, 0.008092116", \
            "0.00763517, 0.007682398, 0.007703796, 0.007732265, 0.00778817, 0.007843722, 0.00789004, 0.007920424, 0.007927245, 0.00795827, 0.007983942, 0.008007774, 0.008037618, 0.008046352, 0.008056116", \
            "0.007443528, 0.007493492, 0.007525079, 0.007558279, 0.007640994, 0.007729477, 0.007810521, 0.007858144, 0.007874364, 0.007921802, 0.007956942, 0.007986174, 0.008017818, 0.008030152, 0.008056116", \
            "0.007299542, 0.007331855, 0.007364749, 0.007386995, 0.007468888, 0.007575551, 0.007688806, 0.007758904, 0.00779042, 0.007868127, 0.007924677, 0.007964827, 0.008003418, 0.008017552, 0.008039595", \
            "0.007260538, 0.007276102, 0.007297606, 0.007317966, 0.00738591, 0.007481768, 0.00760039, 0.007670569, 0.007719114, 0.007819852, 0.007894212, 0.007946827, 0.007982403, 0.008010352, 0.008039595", \
            "0.007260536, 0.00726682, 0.007295181, 0.007294074, 0.007347993, 0.007431555, 0.007542056, 0.007624744, 0.007665449, 0.007779496, 0.007867347, 0.00792908, 0.007980018, 0.008003152, 0.008021595", \
            "0.007312301, 0.00731664, 0.007319901, 0.007323639, 0.007340004, 0.007389818, 0.00747647, 0.007539222, 0.007589335, 0.007710738, 0.007815553, 0.007896933, 0.007950459, 0.007989573, 0.008021594", \
            "0.007395009, 0.00739386, 0.007393636, 0.00738828, 0.007388072, 0.007402863, 0.007459512, 0.007527546, 0.007552616, 0.007666892, 0.007779824, 0.007868386, 0.007940417, 0.007976973, 0.008003594", \
            "0.007636149, 0.007624795, 0.007609768, 0.007596889, 0.007562315, 0.007529378, 0.007514418, 0.007528658, 0.00755055, 0.007628054, 0.007728707, 0.0078208, 0.007897827, 0.007952593, 0.007987072", \
            "0.007917968, 0.007897076, 0.007867928, 0.007849992, 0.007786461, 0.007713291, 0.007645993, 0.007649647, 0.007614986, 0.007644407, 0.007715661, 0.007802013, 0.007884615, 0.007935414, 0.007987071", \
            "0.008264791, 0.00823335, 0.008198057, 0.00816668, 0.008073516, 0.007958953, 0.00783904, 0.007772885, 0.007743163, 0.007706705, 0.007733756, 0.00779788, 0.007856451, 0.007918235, 0.00797055", \
            "0.008631944, 0.008590561, 0.008545599, 0.008505327, 0.008384756, 0.008231927, 0.008062463, 0.007967923, 0.007904761, 0.007802604, 0.007779394, 0.007812, 0.007857362, 0.007908255, 0.007952549", \
            "0.009013754, 0.008962724, 0.008908819, 0.00886036, 0.008713671, 0.008524407, 0.008308192, 0.008177743, 0.008088797, 0.007925257, 0.007845779, 0.007840774, 0.007869531, 0.007904498, 0.007954027", \
            "0.009406728, 0.009346575, 0.009273712, 0.009228061, 0.009056475, 0.008832592, 0.008571283, 0.008431597, 0.008302796, 0.008068742, 0.007932913, 0.007882654, 0.007872011, 0.007903518, 0.007937505" );
        }
        fall_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.003277642, 0.00613421, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846, 0.2535518, 0.4564454, 0.8216958");
          values ( \
            "-0.0009006273, -0.0008501931, -0.0008220287, -0.0008029865, -0.0007654424, -0.0007409108, -0.0007273255, -0.0007224818, -0.0007198773, -0.0007158185, -0.0007136296, -0.0007124476, -0.0007118089, -0.0007114765, -0.0007112444", \
            "-0.001067833, -0.0009901107, -0.0009410934, -0.0009060923, -0.0008333996, -0.0007826348, -0.0007512205, -0.0007391462, -0.0007323639, -0.0007225019, -0.0007171846, -0.000714325, -0.0007128259, -0.0007120129, -0.0007115144", \
            "-0.001278012, -0.001188849, -0.001126623, -0.001076775, -0.0009603122, -0.0008659603, -0.0008009634, -0.0007752831, -0.0007609551, -0.0007380196, -0.0007251261, -0.0007184902, -0.0007150796, -0.0007132153, -0.000712112", \
            "-0.001464386, -0.001394052, -0.001336881, -0.001288103, -0.001152174, -0.001013053, -0.0008970888, -0.0008495116, -0.0008204702, -0.0007720234, -0.0007442745, -0.0007284028, -0.0007205211, -0.0007161834, -0.0007137409", \
            "-0.001544443, -0.001489683, -0.001443977, -0.001402988, -0.001279724, -0.001130683, -0.0009884459, -0.0009201315, -0.0008795947, -0.0008077947, -0.0007647638, -0.0007402035, -0.0007268109, -0.0007196196, -0.0007156003", \
            "-0.001582254, -0.001537475, -0.001500336, -0.001465682, -0.001357819, -0.001214887, -0.001061083, -0.0009819794, -0.0009325327, -0.0008409849, -0.0007841192, -0.0007510646, -0.0007331521, -0.0007230611, -0.0007175262", \
            "-0.001609002, -0.001577882, -0.001552014, -0.001527826, -0.00144702, -0.001329444, -0.001179951, -0.001091407, -0.001028721, -0.0009076999, -0.0008247144, -0.0007741117, -0.0007466629, -0.0007304842, -0.0007214735", \
            "-0.00159752, -0.001578379, -0.001558666, -0.001541717, -0.001480425, -0.001386593, -0.001253213, -0.001165238, -0.001100669, -0.0009624323, -0.0008607395, -0.0007961219, -0.0007595841, -0.0007382223, -0.000725536", \
            "-0.001499335, -0.001500024, -0.001498107, -0.001492529, -0.001468548, -0.001416456, -0.001326649, -0.001256187, -0.001197241, -0.001052236, -0.0009264229, -0.0008383208, -0.0007850781, -0.0007533852, -0.0007348597", \
            "-0.001334009, -0.001355685, -0.001367556, -0.00137648, -0.001387957, -0.001375953, -0.001326807, -0.001278282, -0.001232682, -0.001103433, -0.0009729094, -0.0008704775, -0.000806618, -0.0007665069, -0.0007426984", \
            "-0.001090485, -0.001135661, -0.00116719, -0.001190461, -0.001243744, -0.001277988, -0.00127578, -0.001253359, -0.001225645, -0.001126537, -0.001004319, -0.0008963431, -0.0008240943, -0.0007777278, -0.0007494283", \
            "-0.0008022318, -0.0008713234, -0.0009208252, -0.0009602579, -0.001057706, -0.001140775, -0.001187665, -0.001191669, -0.001183341, -0.001120247, -0.001017662, -0.0009125517, -0.0008364924, -0.0007859193, -0.000754513", \
            "-0.0004806106, -0.0005722131, -0.0006393603, -0.0006948832, -0.0008366333, -0.0009711548, -0.001069732, -0.001102446, -0.001112945, -0.001091144, -0.001014832, -0.0009191069, -0.0008435192, -0.0007909643, -0.0007577419", \
            "-0.0001338045, -0.0002464682, -0.0003309292, -0.0004025859, -0.0005888194, -0.0007762663, -0.0009283344, -0.0009903109, -0.001021473, -0.001043337, -0.0009973485, -0.0009170455, -0.0008457342, -0.0007931006, -0.0007594678" );
        }
      }
    }
  }
}
