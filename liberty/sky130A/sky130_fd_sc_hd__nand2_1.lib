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
    index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.03100835, 0.04043054, 0.07572578, 0.1418332");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.03100835, 0.04043054, 0.07572578, 0.1418332");
  }
  lu_table_template (delay_B_Y) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.002514478, 0.003277642, 0.00613421, 0.008807289, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846");
  }
  power_lut_template (energy_B_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.002514478, 0.003277642, 0.00613421, 0.008807289, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846");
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
      capacitance : 0.00201033;
      rise_capacitance : 0.00202993;
      fall_capacitance : 0.00199072;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.140846;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.03100835, 0.04043054, 0.07572578, 0.1418332");
          values ( \
            "0.01815583, 0.0220486, 0.02548316, 0.02879246, 0.03479634, 0.04066238, 0.06218399, 0.101974, 0.1390899, 0.1761616, 0.2455507, 0.3149148, 0.5746858, 1.061171", \
            "0.02024621, 0.02407703, 0.0275333, 0.0308962, 0.03701848, 0.04299256, 0.06476514, 0.1047446, 0.1419413, 0.1790597, 0.2484978, 0.3178889, 0.5777027, 1.064212", \
            "0.02624729, 0.02986408, 0.03320908, 0.03651767, 0.04262409, 0.048635, 0.07063005, 0.1108878, 0.1482202, 0.1854217, 0.2549522, 0.3243973, 0.5842996, 1.070859", \
            "0.03938061, 0.04392881, 0.04765041, 0.05085441, 0.05675851, 0.06265491, 0.08456591, 0.1250025, 0.1624957, 0.1998196, 0.2695011, 0.3390402, 0.5991103, 1.085772", \
            "0.05075133, 0.05667383, 0.06148893, 0.06582103, 0.07301713, 0.07932603, 0.1009735, 0.1413235, 0.1788583, 0.2162379, 0.2860123, 0.3556242, 0.615841, 1.102602", \
            "0.0603853, 0.0675116, 0.0732953, 0.0784795, 0.087062, 0.0946085, 0.1177343, 0.1579092, 0.195409, 0.2328006, 0.3026165, 0.3722674, 0.6325917, 1.119438", \
            "0.0786734, 0.0880973, 0.0957471, 0.102595, 0.1138954, 0.1237851, 0.1536727, 0.1959361, 0.2332711, 0.2705909, 0.3403853, 0.4100602, 0.6705055, 1.157493", \
            "0.094268, 0.1055774, 0.1147857, 0.1230399, 0.1366643, 0.1485801, 0.1844459, 0.2338395, 0.271531, 0.3087341, 0.3784242, 0.4480679, 0.7085239, 1.195591", \
            "0.1246487, 0.1392686, 0.1512739, 0.1620928, 0.1800309, 0.1957679, 0.2431337, 0.3078268, 0.3551397, 0.3955365, 0.4649909, 0.5344541, 0.7947287, 1.281782", \
            "0.1515359, 0.1686882, 0.1828674, 0.1957048, 0.2170982, 0.2359512, 0.2929516, 0.3708228, 0.4274966, 0.4756076, 0.5520656, 0.6213496, 0.8812576, 1.368194", \
            "0.1796145, 0.1990984, 0.2152745, 0.2299984, 0.2546314, 0.2764404, 0.3427874, 0.4337904, 0.4999294, 0.5559124, 0.6444354, 0.7197294, 0.9792854, 1.465956", \
            "0.2061473, 0.2276213, 0.2455023, 0.2618053, 0.2892063, 0.3135553, 0.3880533, 0.4907953, 0.5655343, 0.6287163, 0.7283433, 0.8127473, 1.077567, 1.563888", \
            "0.231607, 0.254831, 0.274211, 0.291915, 0.321727, 0.34831, 0.430057, 0.543448, 0.6261, 0.695955, 0.805931, 0.898861, 1.176043, 1.661961", \
            "0.256272, 0.281067, 0.301821, 0.320754, 0.352743, 0.381323, 0.46961, 0.592756, 0.682759, 0.758838, 0.878551, 0.979543, 1.274656, 1.760159" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.03100835, 0.04043054, 0.07572578, 0.1418332");
          values ( \
            "0.01395974, 0.01854216, 0.02283331, 0.02712425, 0.03515901, 0.0431923, 0.07327835, 0.1296202, 0.1823853, 0.2351494, 0.333974, 0.4327976, 0.8029852, 1.496338", \
            "0.01395965, 0.01854606, 0.02283441, 0.02712516, 0.03515872, 0.04319221, 0.07327934, 0.1296244, 0.1823885, 0.2351513, 0.3339739, 0.4327956, 0.8029833, 1.496337", \
            "0.01418383, 0.01854668, 0.02283464, 0.02712465, 0.03515926, 0.04319247, 0.07328014, 0.1296245, 0.1823879, 0.2351514, 0.3339747, 0.432798, 0.8029851, 1.496336", \
            "0.02044143, 0.0232942, 0.0263901, 0.0297708, 0.0365857, 0.043847, 0.0732803, 0.1296243, 0.1823897, 0.2351527, 0.3339746, 0.4327978, 0.8029848, 1.496337", \
            "0.0270554, 0.0309954, 0.0343019, 0.0368918, 0.0424027, 0.0485417, 0.0746576, 0.1296244, 0.1823898, 0.2351507, 0.3339755, 0.4327986, 0.8029845, 1.496337", \
            "0.0328719, 0.0373973, 0.0411299, 0.0445723, 0.0502633, 0.0554715, 0.0788057, 0.1302222, 0.1823956, 0.2351546, 0.3339805, 0.4328041, 0.8029871, 1.496337", \
            "0.0444, 0.0502456, 0.0549755, 0.0592498, 0.0663971, 0.0728148, 0.0934316, 0.1378937, 0.1852865, 0.2356516, 0.3339805, 0.432803, 0.8029929, 1.496341", \
            "0.054283, 0.0613804, 0.0670661, 0.072178, 0.0805993, 0.0880495, 0.1113355, 0.1507615, 0.1939564, 0.2408504, 0.3346097, 0.4328043, 0.8029967, 1.496345", \
            "0.0729913, 0.0825371, 0.0902273, 0.0970584, 0.1082392, 0.1179596, 0.1473187, 0.1893701, 0.2251442, 0.2653857, 0.348809, 0.4388795, 0.8029889, 1.496348", \
            "0.0889076, 0.1003884, 0.1097118, 0.1180777, 0.1317536, 0.1436021, 0.1788429, 0.2276191, 0.2649144, 0.3001811, 0.37485, 0.4575821, 0.803783, 1.49636", \
            "0.1050808, 0.1182984, 0.1291762, 0.1389782, 0.1551184, 0.1691462, 0.2106696, 0.266903, 0.308855, 0.345738, 0.412896, 0.488282, 0.813765, 1.496361", \
            "0.120098, 0.134729, 0.146875, 0.157883, 0.176178, 0.192151, 0.239527, 0.303006, 0.349526, 0.389878, 0.456683, 0.525884, 0.832459, 1.496348", \
            "0.134351, 0.150173, 0.163405, 0.175454, 0.195582, 0.21331, 0.266104, 0.336596, 0.387636, 0.431438, 0.502825, 0.568335, 0.857629, 1.499481", \
            "0.14806, 0.164912, 0.179079, 0.192049, 0.213815, 0.233051, 0.290877, 0.368086, 0.423543, 0.470785, 0.546977, 0.613993, 0.887955, 1.508779" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.03100835, 0.04043054, 0.07572578, 0.1418332");
          values ( \
            "0.01476052, 0.01737071, 0.01972391, 0.02202586, 0.02626071, 0.03044222, 0.04593567, 0.07476006, 0.1017032, 0.1286317, 0.1790533, 0.2294669, 0.4182933, 0.7719427", \
            "0.01631892, 0.01899959, 0.0214163, 0.02377292, 0.02808705, 0.03232482, 0.04792732, 0.07682531, 0.1037972, 0.1307424, 0.1811797, 0.2316015, 0.420441, 0.7740974", \
            "0.02068188, 0.02338529, 0.02580961, 0.02819179, 0.03256681, 0.03686344, 0.05261694, 0.08163925, 0.1086633, 0.1356375, 0.1861069, 0.2365466, 0.4254153, 0.7790867", \
            "0.0269231, 0.03112191, 0.03459731, 0.03774991, 0.04303101, 0.04773051, 0.06354691, 0.09269431, 0.1197875, 0.1468085, 0.1973295, 0.2477998, 0.4367179, 0.7904197", \
            "0.03092463, 0.03631953, 0.04078083, 0.04482693, 0.05159843, 0.05761093, 0.07617053, 0.1053657, 0.13248, 0.1595203, 0.2100694, 0.2605576, 0.4495131, 0.8032376", \
            "0.0333579, 0.0397633, 0.0450594, 0.0498492, 0.0578693, 0.0649837, 0.0868863, 0.1181958, 0.1452783, 0.1723126, 0.2228657, 0.2733608, 0.4623293, 0.8160684", \
            "0.0357941, 0.0440945, 0.0509474, 0.0571525, 0.06752, 0.0767052, 0.1049038, 0.144652, 0.1744863, 0.2014722, 0.2519489, 0.3024141, 0.4913547, 0.8450853", \
            "0.0358519, 0.0457137, 0.0538723, 0.0612413, 0.0735705, 0.084489, 0.1179637, 0.1649881, 0.2001015, 0.2304308, 0.281259, 0.3316417, 0.5204746, 0.8741538", \
            "0.0315357, 0.0442522, 0.0547705, 0.0643074, 0.0802612, 0.0944, 0.137737, 0.1984425, 0.2435567, 0.2823297, 0.3445555, 0.3982198, 0.5865677, 0.9399987", \
            "0.0238799, 0.0388965, 0.0513474, 0.0626132, 0.0815127, 0.0982871, 0.1497801, 0.221906, 0.2754172, 0.3213025, 0.3947271, 0.4577696, 0.6530746, 1.006069", \
            "0.0129706, 0.0301843, 0.0444491, 0.0574097, 0.0791413, 0.0984583, 0.1578649, 0.2412103, 0.3030084, 0.3559504, 0.4404954, 0.5128954, 0.7286244, 1.080954", \
            "0.0005083, 0.0196364, 0.0354974, 0.0499226, 0.0741327, 0.0956743, 0.1620493, 0.2553593, 0.3245743, 0.3838373, 0.4783883, 0.5592343, 0.7992123, 1.156103", \
            "-0.013043, 0.007792, 0.025084, 0.040822, 0.067253, 0.09079, 0.163437, 0.265775, 0.341758, 0.406806, 0.510525, 0.599126, 0.861472, 1.23151", \
            "-0.027408, -0.005021, 0.01359, 0.030507, 0.058966, 0.084327, 0.16271, 0.273344, 0.355576, 0.425984, 0.538227, 0.634043, 0.917262, 1.307148" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.03100835, 0.04043054, 0.07572578, 0.1418332");
          values ( \
            "0.01036612, 0.01350131, 0.01643355, 0.01936442, 0.02484912, 0.03033045, 0.05085804, 0.08928817, 0.1252738, 0.1612586, 0.2286552, 0.2960506, 0.5485083, 1.021355", \
            "0.01036165, 0.01349977, 0.01643308, 0.01936453, 0.02485063, 0.03033388, 0.05086048, 0.08928975, 0.1252754, 0.1612596, 0.2286552, 0.2960497, 0.5485073, 1.021354", \
            "0.01163816, 0.01423836, 0.01683844, 0.01954676, 0.02484364, 0.03033169, 0.05086163, 0.08929195, 0.1252776, 0.1612615, 0.2286562, 0.2960509, 0.5485079, 1.021353", \
            "0.01717781, 0.02032631, 0.02301817, 0.02529754, 0.02929864, 0.03364638, 0.0517627, 0.0892922, 0.1252843, 0.1612634, 0.2286588, 0.2960547, 0.5485095, 1.021355", \
            "0.0224284, 0.0261142, 0.0292123, 0.0320775, 0.0370169, 0.0415719, 0.0570312, 0.0908413, 0.1253789, 0.1612656, 0.2286622, 0.2960586, 0.5485133, 1.021357", \
            "0.0272748, 0.0315035, 0.035007, 0.0382273, 0.0437151, 0.0487191, 0.0647919, 0.0953977, 0.1276624, 0.1618174, 0.2286604, 0.2960591, 0.5485153, 1.02136", \
            "0.0369344, 0.0423288, 0.046727, 0.0507022, 0.0573847, 0.0633761, 0.0824708, 0.111672, 0.1395471, 0.1700169, 0.2314303, 0.2963772, 0.548518, 1.021368", \
            "0.0453997, 0.051825, 0.0570293, 0.061717, 0.069516, 0.0764432, 0.0981309, 0.1305774, 0.1568119, 0.1842206, 0.2407057, 0.3015823, 0.5485249, 1.021377", \
            "0.0621282, 0.0704547, 0.0772091, 0.0832668, 0.0933015, 0.1021321, 0.1292231, 0.1682874, 0.1988001, 0.2263123, 0.2751909, 0.3282488, 0.5538918, 1.021385", \
            "0.0769829, 0.086839, 0.0948393, 0.102059, 0.1139841, 0.124468, 0.1563935, 0.2015607, 0.2361368, 0.2668739, 0.3184932, 0.3668551, 0.5736131, 1.021601", \
            "0.0924477, 0.1037625, 0.1129919, 0.1212957, 0.1350713, 0.1471886, 0.1840097, 0.2355476, 0.274461, 0.3086329, 0.3652902, 0.416266, 0.607152, 1.030578", \
            "0.1069912, 0.1195706, 0.1298552, 0.1391266, 0.1545268, 0.1680928, 0.2093287, 0.266765, 0.309732, 0.347174, 0.408675, 0.463448, 0.648815, 1.049897", \
            "0.120883, 0.134583, 0.145816, 0.155952, 0.172815, 0.187687, 0.232951, 0.295878, 0.342688, 0.383242, 0.449407, 0.507862, 0.695843, 1.076942", \
            "0.134286, 0.149004, 0.16107, 0.172016, 0.190213, 0.206283, 0.255263, 0.323335, 0.373783, 0.417342, 0.487961, 0.549937, 0.745626, 1.109954" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.002514478, 0.003277642, 0.00613421, 0.008807289, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846");
          values ( \
            "0.02656121, 0.03001004, 0.03318389, 0.03631895, 0.04212199, 0.04786952, 0.06917, 0.08897543, 0.1087316, 0.1456449, 0.1825198, 0.3204259, 0.5783865, 1.061077", \
            "0.02883582, 0.03233958, 0.03555965, 0.03873235, 0.04459183, 0.0503839, 0.07179071, 0.09164571, 0.1114309, 0.1483757, 0.1852683, 0.3232029, 0.5811797, 1.063879", \
            "0.03475591, 0.03827565, 0.04151665, 0.04471424, 0.0506207, 0.05645819, 0.07798795, 0.09791835, 0.1177609, 0.15477, 0.1917018, 0.3297029, 0.5877183, 1.070439", \
            "0.04938401, 0.05281081, 0.05600781, 0.05917001, 0.06504401, 0.07086931, 0.09243581, 0.1124215, 0.1323156, 0.1694013, 0.2063936, 0.3445103, 0.602604, 1.085372", \
            "0.06424833, 0.06862273, 0.07238613, 0.07589513, 0.08186643, 0.08764423, 0.1091138, 0.1290793, 0.1489734, 0.1860839, 0.2230974, 0.3612914, 0.619451, 1.102263", \
            "0.07687, 0.0820806, 0.086563, 0.0907202, 0.0978672, 0.104371, 0.1259984, 0.1459066, 0.1657767, 0.2028713, 0.239889, 0.3781138, 0.6363171, 1.119166", \
            "0.1009037, 0.1077447, 0.113611, 0.1190603, 0.1283919, 0.1368517, 0.1635586, 0.1842794, 0.2040611, 0.2410587, 0.2780304, 0.4162278, 0.6744666, 1.15737", \
            "0.1212883, 0.1295221, 0.1365754, 0.1431315, 0.1543483, 0.1645045, 0.1964509, 0.221032, 0.2425193, 0.2794891, 0.3163867, 0.454476, 0.7126882, 1.195607", \
            "0.1602781, 0.1710703, 0.1803387, 0.1889716, 0.2037619, 0.2171583, 0.2592416, 0.2914388, 0.3194065, 0.3645154, 0.403481, 0.5412175, 0.7992457, 1.282074", \
            "0.1938934, 0.206724, 0.2177616, 0.228083, 0.2458114, 0.2619112, 0.3125633, 0.3513127, 0.3849018, 0.4388726, 0.4852416, 0.6283046, 0.8860216, 1.368708", \
            "0.2282502, 0.2429756, 0.2557014, 0.2676084, 0.2881354, 0.3068304, 0.3658854, 0.4111544, 0.4503864, 0.5133314, 0.5672514, 0.7269034, 0.9842474, 1.466677", \
            "0.2601753, 0.2765183, 0.2906693, 0.3039403, 0.3268793, 0.3478283, 0.4142663, 0.4653673, 0.5096963, 0.5807853, 0.6416083, 0.8208903, 1.082671, 1.564771", \
            "0.290427, 0.308191, 0.323594, 0.338065, 0.363123, 0.386067, 0.459106, 0.515483, 0.564467, 0.643076, 0.710291, 0.907916, 1.181247, 1.66298", \
            "0.319445, 0.338471, 0.354979, 0.37055, 0.397517, 0.422248, 0.501273, 0.562478, 0.615767, 0.701353, 0.774551, 0.989446, 1.279934, 1.761292" );
        }
        rise_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.002514478, 0.003277642, 0.00613421, 0.008807289, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846");
          values ( \
            "0.02058555, 0.02519766, 0.02950771, 0.03381072, 0.04185474, 0.04989158, 0.07994406, 0.1080423, 0.1361272, 0.1886685, 0.241192, 0.4377242, 0.8054244, 1.493467", \
            "0.02058552, 0.02519463, 0.02950288, 0.03380611, 0.04184943, 0.04988702, 0.0799442, 0.1080428, 0.1361281, 0.1886697, 0.2411945, 0.4377259, 0.8054238, 1.493468", \
            "0.02058382, 0.02519579, 0.02950277, 0.03380703, 0.04185111, 0.04988875, 0.0799401, 0.1080386, 0.1361261, 0.1886705, 0.2411957, 0.4377268, 0.8054263, 1.493468", \
            "0.0232595, 0.027151, 0.0309254, 0.0348003, 0.0422744, 0.0499722, 0.0799414, 0.1080446, 0.1361248, 0.1886671, 0.2411964, 0.4377276, 0.8054278, 1.493469", \
            "0.0299972, 0.0334083, 0.0365546, 0.0398501, 0.0463429, 0.0531675, 0.0806228, 0.1080445, 0.136127, 0.1886704, 0.2411938, 0.4377278, 0.8054284, 1.49347", \
            "0.0359318, 0.0401607, 0.0437487, 0.0469733, 0.0526638, 0.0587342, 0.0838545, 0.1095046, 0.1364078, 0.1886708, 0.2411982, 0.4377286, 0.8054307, 1.493471", \
            "0.048053, 0.0533652, 0.057807, 0.0618827, 0.0688365, 0.0751476, 0.0965881, 0.1188651, 0.1429013, 0.1909119, 0.2414854, 0.4377331, 0.8054362, 1.493472", \
            "0.0587226, 0.0650677, 0.0703051, 0.0751234, 0.0832074, 0.0904658, 0.1134635, 0.1330806, 0.1546501, 0.1987429, 0.2460618, 0.4377324, 0.8054451, 1.493477", \
            "0.0791846, 0.0876666, 0.0946538, 0.1009798, 0.1115203, 0.1208349, 0.1495719, 0.1716818, 0.1912856, 0.228242, 0.2692054, 0.4432777, 0.805446, 1.493505", \
            "0.0963814, 0.1067496, 0.1152623, 0.1230087, 0.1358389, 0.1471109, 0.1813441, 0.2070785, 0.2296054, 0.2666976, 0.3027653, 0.4612636, 0.80615, 1.493485", \
            "0.1133777, 0.1256048, 0.1357024, 0.1448464, 0.1600351, 0.1733806, 0.213548, 0.24333, 0.268992, 0.310649, 0.347363, 0.491217, 0.815839, 1.493496", \
            "0.128676, 0.142539, 0.154017, 0.164433, 0.181777, 0.197024, 0.242807, 0.276467, 0.305216, 0.351359, 0.391508, 0.528106, 0.834215, 1.493512", \
            "0.142793, 0.158107, 0.170833, 0.182395, 0.201683, 0.218694, 0.269774, 0.307207, 0.338963, 0.389513, 0.433058, 0.569922, 0.859101, 1.49662", \
            "0.156046, 0.172675, 0.186492, 0.199125, 0.220219, 0.238836, 0.294898, 0.335899, 0.370649, 0.425512, 0.472417, 0.61499, 0.88908, 1.505915" );
        }
        cell_fall (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.002514478, 0.003277642, 0.00613421, 0.008807289, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846");
          values ( \
            "0.01808465, 0.02061285, 0.02290955, 0.02517033, 0.02934887, 0.03349099, 0.04887915, 0.0632194, 0.07754143, 0.1043266, 0.1311014, 0.2312937, 0.4187806, 0.7696539", \
            "0.0200273, 0.0226329, 0.02498852, 0.02729587, 0.03153776, 0.03572321, 0.05119273, 0.06556789, 0.07991021, 0.1067173, 0.133505, 0.2337154, 0.4212122, 0.7720908", \
            "0.02416126, 0.02680766, 0.02920084, 0.03154647, 0.03585436, 0.04009403, 0.05568942, 0.07012465, 0.08450395, 0.1113509, 0.1381604, 0.238409, 0.4259284, 0.7768183", \
            "0.0309866, 0.03436221, 0.03726861, 0.04000721, 0.04482661, 0.04935771, 0.06514731, 0.07968371, 0.09413101, 0.1210576, 0.1479157, 0.2482467, 0.435814, 0.7867331", \
            "0.03613543, 0.04035943, 0.04392303, 0.04721823, 0.05288133, 0.05809803, 0.07554843, 0.09032883, 0.1048504, 0.1318696, 0.1587859, 0.2592219, 0.446853, 0.7978081", \
            "0.039644, 0.0446831, 0.0489057, 0.0527805, 0.0593591, 0.0653178, 0.0846387, 0.1006011, 0.1154961, 0.1426175, 0.1695989, 0.2701516, 0.4578566, 0.8088552", \
            "0.0441374, 0.0508084, 0.0563692, 0.0614434, 0.0699837, 0.077618, 0.1014939, 0.120214, 0.1371864, 0.1664408, 0.1938491, 0.2947288, 0.4826413, 0.8337603", \
            "0.0458146, 0.0539182, 0.0606619, 0.066789, 0.0770768, 0.0862335, 0.1145405, 0.1362132, 0.1553746, 0.187559, 0.2170807, 0.3191648, 0.50734, 0.8586108", \
            "0.0440539, 0.0549512, 0.0639799, 0.0721758, 0.0858751, 0.0980162, 0.1351958, 0.1631876, 0.1874306, 0.2267604, 0.2614134, 0.373425, 0.5628324, 0.9145837", \
            "0.0379891, 0.051282, 0.0622811, 0.0722327, 0.0888561, 0.103561, 0.1484274, 0.1820118, 0.2109178, 0.2573117, 0.297419, 0.4218738, 0.6179126, 0.9703276", \
            "0.0282735, 0.0439319, 0.0568573, 0.0685664, 0.0880925, 0.105351, 0.1579164, 0.1971468, 0.2308103, 0.2845694, 0.3306634, 0.4698244, 0.6789744, 1.033013", \
            "0.0167067, 0.0344412, 0.0490794, 0.0623401, 0.0844503, 0.1039913, 0.1634823, 0.2078293, 0.2458293, 0.3063603, 0.3580583, 0.5119783, 0.7353733, 1.095411", \
            "0.003955, 0.023536, 0.039702, 0.054354, 0.078796, 0.100406, 0.166215, 0.215263, 0.257267, 0.324077, 0.381011, 0.549292, 0.787401, 1.157513", \
            "-0.009602, 0.011624, 0.029181, 0.045089, 0.071656, 0.09516, 0.166794, 0.220216, 0.265936, 0.338631, 0.400499, 0.582537, 0.835692, 1.21915" );
        }
        fall_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.002514478, 0.003277642, 0.00613421, 0.008807289, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846");
          values ( \
            "0.01037235, 0.01349882, 0.01642277, 0.01934569, 0.02481222, 0.03027575, 0.05072148, 0.06984651, 0.08896893, 0.1247555, 0.1605413, 0.2944837, 0.5451557, 1.014294", \
            "0.01037697, 0.01350115, 0.01642365, 0.01934667, 0.02481412, 0.03027927, 0.05072383, 0.06984792, 0.08897041, 0.124757, 0.1605422, 0.2944828, 0.5451547, 1.014293", \
            "0.01081235, 0.01373039, 0.01653071, 0.01939805, 0.02482866, 0.03028385, 0.05072524, 0.0698503, 0.08897332, 0.1247597, 0.1605434, 0.2944843, 0.5451552, 1.014292", \
            "0.01456021, 0.01733916, 0.01990423, 0.02231982, 0.0270286, 0.0319572, 0.0512561, 0.0699238, 0.0889741, 0.1247624, 0.1605462, 0.2944872, 0.5451576, 1.014293", \
            "0.0189234, 0.0218796, 0.0245354, 0.0271256, 0.0318731, 0.0365469, 0.0541212, 0.071768, 0.0899855, 0.1249203, 0.1605457, 0.2944932, 0.5451577, 1.014295", \
            "0.0231413, 0.026369, 0.0292052, 0.0319329, 0.0368328, 0.0415799, 0.0587358, 0.0751826, 0.0925453, 0.1263423, 0.1610878, 0.2944942, 0.5451645, 1.014296", \
            "0.0319397, 0.0357969, 0.0391212, 0.0422523, 0.047742, 0.0529045, 0.0707794, 0.0867168, 0.102384, 0.1332593, 0.1659247, 0.2949939, 0.5451728, 1.014306", \
            "0.04001, 0.0444347, 0.0482122, 0.0517584, 0.0578908, 0.0635719, 0.0826305, 0.0989992, 0.1148631, 0.1440565, 0.1744489, 0.2983311, 0.5451663, 1.014316", \
            "0.0566715, 0.0621377, 0.0668094, 0.0711546, 0.0786246, 0.085451, 0.1076024, 0.1257198, 0.1425936, 0.1726261, 0.2018303, 0.3143908, 0.5493899, 1.014324", \
            "0.0720697, 0.0783217, 0.0836681, 0.0887081, 0.0973234, 0.1051659, 0.1303123, 0.1504045, 0.1687445, 0.2004739, 0.2305023, 0.3390411, 0.5613129, 1.015184", \
            "0.0884892, 0.0954297, 0.1014542, 0.1070979, 0.1168228, 0.1256898, 0.1539627, 0.176268, 0.1963262, 0.2303918, 0.261904, 0.371996, 0.581914, 1.021726", \
            "0.1041001, 0.1116163, 0.1181844, 0.1243736, 0.1350772, 0.1448569, 0.1760121, 0.200432, 0.222177, 0.258684, 0.291934, 0.404904, 0.608408, 1.033603", \
            "0.118992, 0.127011, 0.134079, 0.140768, 0.152364, 0.162977, 0.196821, 0.223247, 0.246653, 0.285605, 0.320673, 0.43724, 0.639514, 1.050009", \
            "0.133215, 0.141727, 0.149215, 0.156412, 0.16884, 0.180244, 0.216611, 0.244927, 0.269961, 0.311303, 0.34824, 0.468874, 0.672928, 1.070419" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.03100835, 0.04043054, 0.07572578, 0.1418332");
          values ( \
            "0.005396743, 0.005552827, 0.005648267, 0.005713948, 0.005792065, 0.005839672, 0.005922355, 0.00597229, 0.005990711, 0.006000647, 0.006010771, 0.006016172, 0.006024267, 0.006029579", \
            "0.005164741, 0.005309953, 0.005415887, 0.005497192, 0.005609473, 0.005686366, 0.005833986, 0.00593125, 0.005969291, 0.005990606, 0.006012391, 0.006024344, 0.006042267, 0.006052979", \
            "0.004966182, 0.005067313, 0.005151143, 0.005224024, 0.005338393, 0.005428756, 0.005639046, 0.005807611, 0.005879471, 0.005921126, 0.005965647, 0.005990684, 0.006031467, 0.006052979", \
            "0.004856868, 0.004909722, 0.004957352, 0.005001886, 0.005080457, 0.005151214, 0.005356277, 0.005579232, 0.005694431, 0.005767483, 0.005850143, 0.005898597, 0.005979403, 0.006028034", \
            "0.004844735, 0.00487482, 0.004903262, 0.004931095, 0.004982146, 0.005031178, 0.005193039, 0.005408453, 0.005538699, 0.005628061, 0.005736494, 0.005803882, 0.005921939, 0.005993834", \
            "0.004863185, 0.004880184, 0.00489698, 0.004915251, 0.004949678, 0.004984035, 0.005107223, 0.005296216, 0.005424041, 0.005520357, 0.005641926, 0.005721048, 0.005868075, 0.005961689", \
            "0.004944257, 0.004943274, 0.004945039, 0.004948893, 0.00496023, 0.004974507, 0.005038482, 0.005164165, 0.005269236, 0.005357369, 0.005484704, 0.005576078, 0.005762148, 0.005893544", \
            "0.0050506, 0.005036981, 0.005028199, 0.005023269, 0.005018766, 0.005019393, 0.005043738, 0.005119482, 0.0051958, 0.005267796, 0.005383215, 0.005473842, 0.005676156, 0.005834399", \
            "0.005337088, 0.005299186, 0.005272296, 0.005251022, 0.005221049, 0.005199788, 0.005159153, 0.005152857, 0.005176186, 0.005210363, 0.005281109, 0.005349978, 0.00554391, 0.005722019", \
            "0.005660709, 0.005600776, 0.005557001, 0.005522101, 0.005470888, 0.005431735, 0.005340581, 0.005270951, 0.005252138, 0.005252816, 0.005279592, 0.005319289, 0.005471335, 0.005651039", \
            "0.00605417, 0.005970531, 0.005909782, 0.0058596, 0.005785527, 0.005727852, 0.00558682, 0.005454904, 0.005395165, 0.005364056, 0.005344851, 0.005351669, 0.005440843, 0.005598315", \
            "0.006468241, 0.006362174, 0.006284271, 0.006220247, 0.006124142, 0.006048863, 0.005860779, 0.005673042, 0.005576286, 0.005516464, 0.005455069, 0.005430529, 0.005454095, 0.005572846", \
            "0.006897576, 0.006770089, 0.006675716, 0.006597796, 0.006480865, 0.00638845, 0.006155078, 0.005914781, 0.005783225, 0.005696065, 0.00559638, 0.00554195, 0.005497102, 0.005568977", \
            "0.007338611, 0.007190928, 0.007079419, 0.006989151, 0.006851394, 0.006742563, 0.006465217, 0.00617434, 0.006009755, 0.005896946, 0.005760171, 0.005676822, 0.005566399, 0.005585673" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364923, 0.001345264, 0.001754036, 0.002519659, 0.003285282, 0.006153283, 0.011525, 0.01655558, 0.02158616, 0.03100835, 0.04043054, 0.07572578, 0.1418332");
          values ( \
            "-0.0009854215, -0.0009118341, -0.0008693199, -0.0008407667, -0.0008061006, -0.0007858616, -0.0007515811, -0.0007328568, -0.0007262814, -0.0007227573, -0.000719215, -0.0007173269, -0.0007144306, -0.0007128906", \
            "-0.001188219, -0.001088452, -0.00102266, -0.000974539, -0.0009136722, -0.0008747006, -0.0008057701, -0.0007633884, -0.0007474314, -0.0007386261, -0.0007302634, -0.0007257815, -0.000718927, -0.0007152684", \
            "-0.001420039, -0.001317918, -0.001241924, -0.001180302, -0.001095024, -0.001033518, -0.0009101305, -0.0008250996, -0.0007924621, -0.0007743362, -0.0007556937, -0.0007453367, -0.0007291132, -0.0007206234", \
            "-0.001602012, -0.001529459, -0.001468558, -0.001413662, -0.00132667, -0.001255845, -0.001086377, -0.0009446268, -0.0008837006, -0.0008471156, -0.0008085219, -0.0007868662, -0.000752326, -0.0007327445", \
            "-0.001656536, -0.001608368, -0.001565328, -0.001523219, -0.00145269, -0.001390023, -0.001219556, -0.001050199, -0.0009678783, -0.000917393, -0.0008611233, -0.0008297242, -0.0007767501, -0.0007466999", \
            "-0.001664195, -0.001632252, -0.001600085, -0.001569801, -0.001514383, -0.001462647, -0.001306465, -0.001130844, -0.001037378, -0.0009774139, -0.0009090752, -0.0008675349, -0.0007991673, -0.0007593755", \
            "-0.001619948, -0.001609891, -0.001597531, -0.001582801, -0.001552779, -0.001521765, -0.001411735, -0.001252486, -0.001152619, -0.001083011, -0.0009964003, -0.0009423446, -0.00084515, -0.0007858516", \
            "-0.001537126, -0.001543646, -0.001543322, -0.001541142, -0.001529615, -0.001514175, -0.001444292, -0.001317745, -0.001224998, -0.001154746, -0.001061731, -0.001000456, -0.0008842297, -0.0008094621", \
            "-0.001283408, -0.001320494, -0.00134478, -0.00136207, -0.001383199, -0.001394715, -0.001397556, -0.001346541, -0.001288092, -0.001233432, -0.001149389, -0.001086258, -0.0009512903, -0.0008533729", \
            "-0.0009771698, -0.001041153, -0.001085426, -0.001121456, -0.001170485, -0.001205052, -0.001268965, -0.001286652, -0.00126577, -0.001235161, -0.001175092, -0.001122274, -0.0009917019, -0.0008838107", \
            "-0.000593778, -0.0006852957, -0.0007518652, -0.00080593, -0.0008842301, -0.0009427014, -0.001070827, -0.001159345, -0.001180367, -0.001178751, -0.001152596, -0.001118545, -0.001011151, -0.0009045194", \
            "-0.0001842232, -0.0003005378, -0.0003871197, -0.0004586301, -0.0005647114, -0.0006460049, -0.0008354048, -0.0009915445, -0.001052873, -0.001079807, -0.001090384, -0.001079146, -0.001006649, -0.0009122088", \
            "0.0002435152, 0.0001046116, -3.00269e-07, -8.815878e-05, -0.0002204139, -0.0003237303, -0.0005723773, -0.000794667, -0.0008948067, -0.0009504954, -0.0009982792, -0.001011668, -0.0009821919, -0.0009074962", \
            "0.000684588, 0.0005251182, 0.0004034044, 0.0003002027, 0.0001429224, 1.868113e-05, -0.0002877947, -0.0005746199, -0.0007137083, -0.0007975995, -0.000882789, -0.0009215222, -0.0009401013, -0.000892016" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.002514478, 0.003277642, 0.00613421, 0.008807289, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846");
          values ( \
            "0.007776906, 0.007838206, 0.007827443, 0.007865656, 0.007882919, 0.00789506, 0.007922708, 0.0079396, 0.007949399, 0.007964183, 0.007974366, 0.007997869, 0.008019805, 0.008041971", \
            "0.007608354, 0.007682398, 0.007685617, 0.007732265, 0.007764403, 0.007788169, 0.007843721, 0.007873344, 0.00788986, 0.007912373, 0.007927245, 0.007958269, 0.00798394, 0.008007771", \
            "0.007418161, 0.007493492, 0.007507611, 0.007558279, 0.00760441, 0.007640994, 0.007729477, 0.007780056, 0.007810521, 0.007849582, 0.007874363, 0.007921802, 0.00795694, 0.007986171", \
            "0.007276754, 0.007331855, 0.007348597, 0.007386995, 0.007430963, 0.007468888, 0.007575551, 0.007645877, 0.007688806, 0.007749081, 0.007790419, 0.007868126, 0.007924675, 0.007964824", \
            "0.007239992, 0.007276102, 0.007297606, 0.007317948, 0.007353595, 0.00738591, 0.007481768, 0.007547527, 0.00760039, 0.007670569, 0.007718934, 0.007819851, 0.007894211, 0.007946824", \
            "0.007241594, 0.00726682, 0.007281245, 0.007294055, 0.007321543, 0.007347993, 0.007431555, 0.007500998, 0.007542055, 0.007613867, 0.007665448, 0.007779496, 0.007867346, 0.007929078", \
            "0.00729565, 0.00731664, 0.007319901, 0.007323639, 0.007331167, 0.007339986, 0.007389807, 0.007435708, 0.00747647, 0.007539222, 0.007589335, 0.007710737, 0.007815552, 0.007896931", \
            "0.007379832, 0.00739386, 0.007382181, 0.00738828, 0.007387059, 0.007388072, 0.007402862, 0.007451016, 0.007459512, 0.007509575, 0.007552616, 0.007666891, 0.007779823, 0.007868384", \
            "0.007623224, 0.007624795, 0.007609768, 0.007596868, 0.007577383, 0.007562315, 0.007529377, 0.007516828, 0.007514417, 0.007528658, 0.00755055, 0.007628053, 0.007728706, 0.007820797", \
            "0.007906579, 0.007897058, 0.007858892, 0.007849974, 0.007815116, 0.007786461, 0.007713111, 0.007689298, 0.007645993, 0.007619357, 0.007614986, 0.007644406, 0.007715659, 0.00780201", \
            "0.008254693, 0.00823335, 0.008198039, 0.008166662, 0.008115984, 0.008073516, 0.007958953, 0.007884065, 0.007832708, 0.007772705, 0.007743163, 0.007706705, 0.007733755, 0.007797877", \
            "0.008622837, 0.008590543, 0.008545581, 0.008505327, 0.008440072, 0.008384756, 0.008231927, 0.008134716, 0.008062463, 0.007967923, 0.00790476, 0.007802604, 0.007779392, 0.007811997", \
            "0.009005445, 0.008962706, 0.008908801, 0.008860342, 0.008781202, 0.008713671, 0.008524407, 0.008397022, 0.008302249, 0.008177742, 0.008088797, 0.007925256, 0.007845778, 0.007840771", \
            "0.009399093, 0.009346557, 0.009267264, 0.009228043, 0.00913585, 0.009056475, 0.008832592, 0.008689565, 0.008571282, 0.008414421, 0.008302795, 0.008068742, 0.007932912, 0.007882652" );
        }
        fall_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009357658, 0.00134354, 0.001751315, 0.002514478, 0.003277642, 0.00613421, 0.008807289, 0.01148037, 0.01648312, 0.02148587, 0.04021148, 0.07525706, 0.140846");
          values ( \
            "-0.0009012733, -0.0008510121, -0.0008222481, -0.0008024015, -0.0007794192, -0.0007656026, -0.0007410854, -0.0007322266, -0.0007274353, -0.0007225655, -0.0007199403, -0.0007158545, -0.0007136566, -0.0007124818", \
            "-0.00106833, -0.0009912987, -0.0009414819, -0.0009070859, -0.000862923, -0.0008335742, -0.0007830758, -0.0007628465, -0.0007514707, -0.0007393271, -0.0007324737, -0.0007225325, -0.0007172026, -0.000714352", \
            "-0.001278312, -0.001189329, -0.001126027, -0.001077038, -0.001007929, -0.0009602672, -0.0008657983, -0.0008249501, -0.0008007708, -0.0007751452, -0.0007608453, -0.0007379854, -0.0007251225, -0.00071851", \
            "-0.001465235, -0.001394124, -0.001337338, -0.001288013, -0.001211453, -0.00115223, -0.001013197, -0.0009417973, -0.00089778, -0.0008495104, -0.0008204306, -0.0007720126, -0.0007442763, -0.000728428", \
            "-0.001545739, -0.001492147, -0.001445689, -0.001404527, -0.001336757, -0.001279798, -0.001130528, -0.001045451, -0.0009886871, -0.0009210675, -0.0008798539, -0.0008080521, -0.000764879, -0.0007402863", \
            "-0.001584313, -0.001540664, -0.001501554, -0.001467637, -0.001408807, -0.001358317, -0.00121473, -0.001125038, -0.00106156, -0.0009831674, -0.0009328027, -0.0008413449, -0.000784184, -0.0007511222", \
            "-0.001612416, -0.001581386, -0.001554959, -0.001529937, -0.001488809, -0.001449342, -0.001330575, -0.001246315, -0.00118052, -0.001091369, -0.001029023, -0.0009076117, -0.0008248638, -0.0007742089", \
            "-0.001602994, -0.001582343, -0.001563138, -0.001545878, -0.001513873, -0.001483597, -0.00138878, -0.001315543, -0.001255685, -0.001167192, -0.001101819, -0.0009628697, -0.0008610815, -0.0007963937", \
            "-0.001509944, -0.00151018, -0.001506416, -0.001500472, -0.001488684, -0.00147418, -0.001421735, -0.001374567, -0.001330521, -0.001258273, -0.001199295, -0.001053516, -0.0009273445, -0.0008388248", \
            "-0.001350268, -0.001370735, -0.001381166, -0.001389791, -0.001396012, -0.001398576, -0.001383004, -0.001359307, -0.001333049, -0.001282992, -0.00123662, -0.001105624, -0.0009739858, -0.0008712425", \
            "-0.001113085, -0.001156156, -0.001185372, -0.001208216, -0.001239152, -0.001258146, -0.001289052, -0.001291344, -0.001284547, -0.001259951, -0.001231158, -0.001130223, -0.001006603, -0.0008976697", \
            "-0.0008306716, -0.0008969554, -0.0009449866, -0.0009833483, -0.001037118, -0.001077109, -0.001155396, -0.001185683, -0.001198172, -0.001200872, -0.001190094, -0.001124492, -0.001020641, -0.0009142725", \
            "-0.0005140328, -0.0006033153, -0.0006689001, -0.0007230838, -0.0008015242, -0.0008604689, -0.0009898496, -0.001049856, -0.00108303, -0.001113107, -0.001122656, -0.001096994, -0.001018965, -0.0009213965", \
            "-0.0001713795, -0.000281822, -0.0003645314, -0.0004343847, -0.0005375895, -0.000616408, -0.000797688, -0.0008884971, -0.0009446928, -0.001003668, -0.001032815, -0.00105084, -0.001002201, -0.0009198373" );
        }
      }
    }
  }
}
