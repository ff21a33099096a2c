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
    index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.3061045, 0.6606333, 1.425776");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.3061045, 0.6606333, 1.425776");
  }
  lu_table_template (delay_B_Y) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.3040652, 0.6564358, 1.417157");
  }
  power_lut_template (energy_B_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.3040652, 0.6564358, 1.417157");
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
      rise_capacitance : 0.00207176;
      fall_capacitance : 0.00163287;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00201007;
      rise_capacitance : 0.00198243;
      fall_capacitance : 0.0016499;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.140217;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.3061045, 0.6606333, 1.425776");
          values ( \
            "0.01815742, 0.0220486, 0.02548317, 0.02879247, 0.03479635, 0.0406624, 0.06218403, 0.1019733, 0.1390824, 0.1761578, 0.3149015, 0.5746408, 1.06109, 2.269745, 4.878605, 10.50901", \
            "0.02024788, 0.02407701, 0.0275333, 0.03089621, 0.03701849, 0.04299258, 0.06476518, 0.1047447, 0.1419394, 0.1790595, 0.3178845, 0.5776839, 1.064143, 2.272348, 4.881222, 10.51161", \
            "0.02624901, 0.02986409, 0.03320907, 0.03651768, 0.04262454, 0.04863502, 0.07063005, 0.1108878, 0.1482203, 0.1854218, 0.3243977, 0.5842943, 1.070831, 2.279168, 4.888051, 10.51727", \
            "0.03938201, 0.04392881, 0.04765041, 0.05085441, 0.05675851, 0.06265491, 0.08456591, 0.1250026, 0.1624958, 0.1998198, 0.3390407, 0.5991114, 1.085767, 2.294482, 4.903395, 10.53291", \
            "0.05074883, 0.05667373, 0.06149373, 0.06582453, 0.07301823, 0.07932603, 0.1009736, 0.1413236, 0.1788568, 0.2162352, 0.3556247, 0.615842, 1.102604, 2.311596, 4.920429, 10.55035", \
            "0.0603826, 0.0675116, 0.0732953, 0.0784795, 0.0870636, 0.0946085, 0.1177344, 0.1579093, 0.1954092, 0.2328009, 0.3722679, 0.6325927, 1.119441, 2.328425, 4.937407, 10.56749", \
            "0.0786707, 0.0880973, 0.0957461, 0.102595, 0.1138937, 0.1237851, 0.1536728, 0.1959362, 0.2332706, 0.2705885, 0.4100606, 0.6705065, 1.157495, 2.366693, 4.975704, 10.60597", \
            "0.0942654, 0.1055773, 0.1147857, 0.1230399, 0.1366623, 0.1485802, 0.1844459, 0.2338396, 0.2715312, 0.3087344, 0.4480684, 0.7085249, 1.195593, 2.404876, 5.013983, 10.64434", \
            "0.1246454, 0.1392684, 0.1512744, 0.1620928, 0.1800309, 0.1957679, 0.2431338, 0.3078269, 0.3551394, 0.395539, 0.5344546, 0.7947297, 1.281784, 2.491199, 5.100406, 10.73093", \
            "0.1515321, 0.1686883, 0.1828674, 0.1957048, 0.2170968, 0.2359512, 0.2929517, 0.3708229, 0.4274976, 0.4756076, 0.6213506, 0.8812586, 1.368196, 2.577579, 5.186846, 10.81747", \
            "0.1796097, 0.1990984, 0.2152801, 0.2300017, 0.2546304, 0.2764404, 0.3427884, 0.4337914, 0.4999304, 0.5559134, 0.7197324, 0.9792864, 1.465958, 2.675229, 5.2845, 10.91517", \
            "0.2061423, 0.2276213, 0.2455223, 0.2618053, 0.2892123, 0.3135553, 0.3880533, 0.4907963, 0.5655373, 0.6287133, 0.8127483, 1.077568, 1.56389, 2.772981, 5.382194, 11.01286", \
            "0.231604, 0.254831, 0.274211, 0.291912, 0.321745, 0.34831, 0.430057, 0.543448, 0.626101, 0.695955, 0.898865, 1.176044, 1.661963, 2.870828, 5.479913, 11.11058", \
            "0.256269, 0.281068, 0.301821, 0.320754, 0.352763, 0.381323, 0.46961, 0.592756, 0.682759, 0.758838, 0.979543, 1.274657, 1.760161, 2.968616, 5.577662, 11.20831" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.3061045, 0.6606333, 1.425776");
          values ( \
            "0.0139636, 0.01854217, 0.0228333, 0.02712425, 0.03515903, 0.04319232, 0.07327844, 0.129624, 0.1823886, 0.2351517, 0.4327988, 0.8029863, 1.49634, 3.219231, 6.937637, 14.96263", \
            "0.01396368, 0.01854614, 0.02283441, 0.02712518, 0.03515873, 0.04319224, 0.07327942, 0.1296245, 0.1823886, 0.2351518, 0.4327988, 0.8029863, 1.496341, 3.219254, 6.937645, 14.96264", \
            "0.01418845, 0.01854663, 0.02283465, 0.02712465, 0.0351603, 0.04319246, 0.07328023, 0.1296246, 0.1823882, 0.2351517, 0.4327987, 0.8029867, 1.496341, 3.219258, 6.937645, 14.96265", \
            "0.0204469, 0.0232942, 0.02639, 0.0297708, 0.0365859, 0.043847, 0.0732803, 0.1296244, 0.1823899, 0.235153, 0.4327985, 0.8029854, 1.49634, 3.21926, 6.937646, 14.96265", \
            "0.0270577, 0.0309952, 0.0343096, 0.036901, 0.0424017, 0.0485419, 0.0746576, 0.1296245, 0.1823894, 0.2351519, 0.4327993, 0.8029861, 1.496341, 3.219257, 6.937647, 14.96266", \
            "0.0328737, 0.0373974, 0.0411299, 0.0445723, 0.0502575, 0.0554715, 0.0788058, 0.1302223, 0.1823958, 0.2351549, 0.4328048, 0.8029887, 1.49634, 3.219259, 6.937648, 14.96266", \
            "0.0444013, 0.0502456, 0.0549639, 0.0592498, 0.0663903, 0.0728148, 0.0934317, 0.1378938, 0.1852948, 0.2356627, 0.4328038, 0.8029945, 1.496344, 3.219257, 6.937646, 14.96266", \
            "0.0542782, 0.0613801, 0.0670661, 0.072178, 0.0805888, 0.0880495, 0.1113355, 0.1507616, 0.1939566, 0.2408507, 0.432805, 0.8029983, 1.496349, 3.219259, 6.937645, 14.96267", \
            "0.0729809, 0.0825372, 0.0902029, 0.0970585, 0.108221, 0.1179597, 0.1473187, 0.1893702, 0.2251507, 0.2653926, 0.4388803, 0.8029905, 1.496351, 3.219265, 6.937646, 14.96266", \
            "0.0888981, 0.1003881, 0.1097118, 0.1180777, 0.1317321, 0.1436022, 0.178843, 0.22762, 0.2649153, 0.3001829, 0.4575828, 0.803785, 1.496363, 3.219263, 6.937652, 14.96266", \
            "0.1050734, 0.1182986, 0.1291799, 0.1389742, 0.1550927, 0.1691461, 0.2106695, 0.266903, 0.308855, 0.345738, 0.488283, 0.813767, 1.496364, 3.21929, 6.937659, 14.96265", \
            "0.120091, 0.134729, 0.146871, 0.157883, 0.176152, 0.192151, 0.239527, 0.303006, 0.349544, 0.389907, 0.525886, 0.832461, 1.496351, 3.219301, 6.93764, 14.96267", \
            "0.134342, 0.150173, 0.163407, 0.17546, 0.195588, 0.213311, 0.266104, 0.336597, 0.387636, 0.431437, 0.568343, 0.857631, 1.499484, 3.219277, 6.937681, 14.96267", \
            "0.148052, 0.164912, 0.179079, 0.192049, 0.213825, 0.233051, 0.290877, 0.368087, 0.423544, 0.470786, 0.613993, 0.887956, 1.508782, 3.219317, 6.937671, 14.96266" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.3061045, 0.6606333, 1.425776");
          values ( \
            "0.01476051, 0.01737071, 0.01972391, 0.02202586, 0.02626072, 0.03044224, 0.0459357, 0.07476014, 0.1017008, 0.1286317, 0.2294646, 0.4182813, 0.7718922, 1.650559, 3.547112, 7.640179", \
            "0.01631822, 0.0189996, 0.02141632, 0.02377292, 0.02808694, 0.03232483, 0.04792735, 0.07682541, 0.1037969, 0.1307426, 0.2316012, 0.4204363, 0.7740758, 1.65257, 3.549126, 7.642104", \
            "0.02068116, 0.02338529, 0.02580968, 0.0281918, 0.03256692, 0.03686346, 0.05261697, 0.08163935, 0.1086634, 0.1356376, 0.2365471, 0.4254153, 0.77908, 1.657699, 3.554259, 7.646742", \
            "0.02691736, 0.03112192, 0.03459731, 0.03774991, 0.04303121, 0.04773051, 0.06354691, 0.09269431, 0.1197876, 0.1468087, 0.2478001, 0.4367187, 0.7904214, 1.66915, 3.565719, 7.658553", \
            "0.03091793, 0.03631953, 0.04078063, 0.04482673, 0.05159883, 0.05761103, 0.07617053, 0.1053658, 0.1324796, 0.1595183, 0.2605579, 0.4495139, 0.8032393, 1.682058, 3.578596, 7.671561", \
            "0.0333516, 0.0397633, 0.0450589, 0.0498492, 0.0578698, 0.0649837, 0.0868863, 0.1181959, 0.1452784, 0.1723128, 0.2733611, 0.4623301, 0.81607, 1.694879, 3.59146, 7.684474", \
            "0.0357902, 0.0440945, 0.0509564, 0.0571525, 0.0675216, 0.0767052, 0.1049039, 0.1446521, 0.174485, 0.2014721, 0.3024145, 0.4913555, 0.8450873, 1.723923, 3.620506, 7.713572", \
            "0.0358515, 0.0457137, 0.0538723, 0.0612413, 0.0735716, 0.0844891, 0.1179638, 0.1649882, 0.2001017, 0.230431, 0.331642, 0.5204754, 0.8741548, 1.752968, 3.649545, 7.742642", \
            "0.0315394, 0.0442523, 0.0547851, 0.0643074, 0.0802691, 0.0944, 0.1377371, 0.1984426, 0.2435547, 0.2823278, 0.3982203, 0.5865677, 0.9399997, 1.818654, 3.71517, 7.808283", \
            "0.0238867, 0.0388966, 0.0513486, 0.0626132, 0.0815276, 0.0982871, 0.1497802, 0.2219062, 0.2754175, 0.3213028, 0.4577696, 0.6530756, 1.00607, 1.884448, 3.780845, 7.873903", \
            "0.0129811, 0.0301843, 0.0444474, 0.05741, 0.0791591, 0.0984584, 0.157865, 0.2412105, 0.3030094, 0.3559504, 0.5128984, 0.7286254, 1.080955, 1.95891, 3.855073, 7.948044", \
            "0.0005238, 0.019636, 0.0355166, 0.0499226, 0.0741519, 0.0956743, 0.1620493, 0.2553593, 0.3245723, 0.3838423, 0.5592353, 0.7992133, 1.156105, 2.033494, 3.929371, 8.022211", \
            "-0.013028, 0.007792, 0.025084, 0.040821, 0.067277, 0.09079, 0.163437, 0.265775, 0.341758, 0.406807, 0.599132, 0.861473, 1.231512, 2.108204, 4.003728, 8.096412", \
            "-0.027394, -0.005021, 0.013591, 0.030507, 0.058988, 0.084327, 0.16271, 0.273344, 0.355577, 0.425984, 0.634043, 0.917263, 1.30715, 2.182989, 4.078163, 8.170635" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.3061045, 0.6606333, 1.425776");
          values ( \
            "0.01036805, 0.01350131, 0.01643355, 0.01936443, 0.02484913, 0.03033046, 0.05085808, 0.08928864, 0.1252753, 0.1612593, 0.2960511, 0.5485092, 1.021357, 2.196338, 4.732167, 10.20498", \
            "0.01036349, 0.01349976, 0.01643313, 0.01936454, 0.02485071, 0.0303339, 0.05086057, 0.08928982, 0.1252754, 0.1612599, 0.2960511, 0.5485091, 1.021357, 2.196341, 4.732165, 10.20499", \
            "0.01164088, 0.01423834, 0.01683866, 0.01954677, 0.02484311, 0.03033171, 0.05086172, 0.08929203, 0.1252778, 0.1612617, 0.2960514, 0.5485092, 1.021357, 2.196341, 4.732164, 10.20498", \
            "0.0171773, 0.02032631, 0.02301789, 0.02529754, 0.0292988, 0.03364637, 0.0517628, 0.0892923, 0.1252844, 0.1612636, 0.2960552, 0.5485105, 1.021356, 2.19634, 4.732165, 10.20498", \
            "0.0224297, 0.0261141, 0.0292118, 0.0320796, 0.0370145, 0.041572, 0.0570312, 0.0908414, 0.1253792, 0.1612637, 0.296059, 0.5485144, 1.021359, 2.196334, 4.732166, 10.20498", \
            "0.0272764, 0.0315036, 0.0350067, 0.0382272, 0.0437108, 0.048719, 0.0647918, 0.0953979, 0.1276626, 0.1618175, 0.2960596, 0.5485163, 1.021362, 2.19634, 4.732165, 10.20499", \
            "0.0369349, 0.0423288, 0.046722, 0.0507022, 0.0573782, 0.0633762, 0.0824708, 0.1116721, 0.1395452, 0.1700263, 0.2963778, 0.5485191, 1.02137, 2.196336, 4.732166, 10.20498", \
            "0.0454085, 0.0518249, 0.0570302, 0.061717, 0.0695084, 0.0764432, 0.0981309, 0.1305775, 0.156812, 0.1842208, 0.3015827, 0.5485266, 1.02138, 2.196339, 4.732166, 10.20498", \
            "0.0621351, 0.0704545, 0.0771991, 0.0832668, 0.0932927, 0.1021321, 0.1292231, 0.1682874, 0.1988114, 0.2263312, 0.3282494, 0.5538925, 1.021388, 2.196364, 4.732178, 10.20498", \
            "0.0769849, 0.086839, 0.0948385, 0.102059, 0.1139774, 0.1244681, 0.1563937, 0.2015608, 0.2361369, 0.2668737, 0.3668558, 0.5736146, 1.021603, 2.196393, 4.732189, 10.20499", \
            "0.0924441, 0.1037626, 0.1129926, 0.1212962, 0.1350553, 0.1471887, 0.1840098, 0.2355475, 0.2744608, 0.3086327, 0.41626, 0.607153, 1.03058, 2.19636, 4.732201, 10.20498", \
            "0.106979, 0.119571, 0.1298354, 0.1391266, 0.154508, 0.1680927, 0.2093286, 0.266765, 0.309744, 0.347185, 0.463449, 0.648816, 1.049899, 2.196372, 4.73223, 10.20501", \
            "0.120871, 0.134584, 0.145818, 0.155948, 0.17279, 0.187687, 0.232951, 0.295878, 0.342689, 0.383242, 0.507827, 0.695843, 1.076944, 2.196377, 4.732245, 10.20503", \
            "0.134275, 0.149004, 0.16107, 0.172016, 0.190188, 0.206283, 0.255263, 0.323336, 0.373783, 0.417342, 0.549937, 0.745627, 1.109957, 2.198528, 4.732266, 10.20504" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.3040652, 0.6564358, 1.417157");
          values ( \
            "0.02655135, 0.03001004, 0.03318388, 0.03631893, 0.04786945, 0.06916984, 0.1087323, 0.1456412, 0.1825186, 0.3204134, 0.5783341, 1.060843, 2.261929, 4.85491, 10.45279", \
            "0.02882474, 0.03233958, 0.03555907, 0.03873233, 0.05038384, 0.07179051, 0.1114305, 0.1483738, 0.1852674, 0.3231983, 0.5811575, 1.063795, 2.26393, 4.856937, 10.45472", \
            "0.034746, 0.03827566, 0.04151619, 0.04471422, 0.05645812, 0.07798785, 0.1177605, 0.1547695, 0.191701, 0.3297013, 0.5877097, 1.070403, 2.270974, 4.863983, 10.46023", \
            "0.04937781, 0.05281081, 0.05600721, 0.05917001, 0.07086921, 0.09243561, 0.1323152, 0.1694007, 0.2063927, 0.3445085, 0.6026002, 1.085357, 2.286288, 4.8793, 10.47625", \
            "0.06424553, 0.06862283, 0.07238643, 0.07589303, 0.08764413, 0.1091136, 0.1489731, 0.1860802, 0.223094, 0.3612896, 0.6194472, 1.102255, 2.303428, 4.896337, 10.49369", \
            "0.0768711, 0.0820804, 0.0865629, 0.0907202, 0.1043709, 0.1259983, 0.1657763, 0.2028663, 0.239888, 0.378112, 0.6363133, 1.119158, 2.320289, 4.913327, 10.51084", \
            "0.1009102, 0.1077447, 0.113618, 0.1190603, 0.1368516, 0.1635584, 0.2040607, 0.2410553, 0.2780255, 0.416226, 0.6744628, 1.157362, 2.358627, 4.951656, 10.54934", \
            "0.1212974, 0.1295221, 0.1365762, 0.1431314, 0.1645044, 0.1964507, 0.242519, 0.2794874, 0.3163859, 0.4544742, 0.7126843, 1.195599, 2.396885, 4.98997, 10.58772", \
            "0.1602931, 0.1710703, 0.1803328, 0.1889715, 0.2171581, 0.2592414, 0.319406, 0.3645134, 0.4034802, 0.5412157, 0.7992417, 1.282066, 2.48337, 5.076474, 10.67434", \
            "0.193913, 0.2067244, 0.2177613, 0.2280829, 0.261911, 0.3125629, 0.3849012, 0.4388716, 0.4852406, 0.6283026, 0.8860176, 1.3687, 2.569909, 5.162995, 10.76093", \
            "0.2282745, 0.2429755, 0.2557044, 0.2676114, 0.3068304, 0.3658844, 0.4503904, 0.5133304, 0.5672504, 0.7269014, 0.9842434, 1.466669, 2.667704, 5.26074, 10.85867", \
            "0.2602033, 0.2765183, 0.2906603, 0.3039403, 0.3478283, 0.4142663, 0.5096963, 0.5807823, 0.6416093, 0.8208883, 1.082667, 1.564763, 2.765596, 5.358517, 10.95641", \
            "0.290459, 0.30819, 0.323593, 0.338064, 0.386067, 0.459106, 0.56447, 0.643075, 0.71029, 0.907913, 1.181243, 1.662972, 2.86356, 5.45634, 11.05417", \
            "0.319477, 0.338471, 0.354987, 0.37055, 0.422248, 0.501273, 0.615766, 0.701351, 0.774549, 0.989443, 1.27993, 1.761284, 2.961491, 5.554186, 11.15195" );
        }
        rise_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.3040652, 0.6564358, 1.417157");
          values ( \
            "0.02057973, 0.02519764, 0.02950768, 0.03381069, 0.04989149, 0.07994382, 0.1361273, 0.1886695, 0.2411935, 0.4377241, 0.805421, 1.493458, 3.2055, 6.901398, 14.88016", \
            "0.02058069, 0.02519463, 0.0295031, 0.03380608, 0.04988694, 0.07994396, 0.1361276, 0.1886696, 0.2411934, 0.4377241, 0.8054211, 1.493458, 3.205512, 6.901406, 14.88016", \
            "0.02057998, 0.02519578, 0.02950322, 0.03380704, 0.04988858, 0.07993986, 0.1361255, 0.1886696, 0.2411946, 0.4377242, 0.8054217, 1.493458, 3.205508, 6.901406, 14.88017", \
            "0.0232594, 0.027151, 0.0309269, 0.0348002, 0.0499722, 0.0799412, 0.1361243, 0.1886663, 0.2411953, 0.4377251, 0.8054223, 1.493459, 3.205509, 6.901405, 14.88018", \
            "0.0300047, 0.0334084, 0.0365522, 0.0398505, 0.0531674, 0.0806226, 0.1361265, 0.1886741, 0.2411982, 0.4377253, 0.8054239, 1.493459, 3.205507, 6.901404, 14.88018", \
            "0.0359389, 0.0401611, 0.043751, 0.0469732, 0.058734, 0.0838543, 0.1364072, 0.1886724, 0.2411966, 0.437726, 0.8054251, 1.493459, 3.205513, 6.901406, 14.88018", \
            "0.0480543, 0.0533653, 0.0577932, 0.0618828, 0.0751476, 0.0965879, 0.1429008, 0.1909185, 0.2414982, 0.4377307, 0.8054307, 1.49346, 3.205508, 6.901405, 14.88018", \
            "0.0587234, 0.0650676, 0.0703077, 0.0751233, 0.0904658, 0.1134633, 0.1546496, 0.1987393, 0.2460607, 0.4377299, 0.8054395, 1.493465, 3.20551, 6.901405, 14.88018", \
            "0.0791813, 0.087667, 0.0946321, 0.1009797, 0.1208348, 0.1495717, 0.1912853, 0.2282451, 0.2692159, 0.4432744, 0.8054404, 1.493493, 3.205517, 6.901405, 14.88019", \
            "0.0963758, 0.1067495, 0.1152646, 0.1230086, 0.1471107, 0.1813439, 0.2296048, 0.2666809, 0.3027649, 0.4612616, 0.806146, 1.493474, 3.205515, 6.901412, 14.88018", \
            "0.1133702, 0.1256038, 0.1357112, 0.1448542, 0.1733823, 0.2135483, 0.268987, 0.310649, 0.347363, 0.491215, 0.815835, 1.493485, 3.205539, 6.901422, 14.88019", \
            "0.128665, 0.142539, 0.153988, 0.164433, 0.197024, 0.242807, 0.305214, 0.351368, 0.391505, 0.528104, 0.83421, 1.4935, 3.205565, 6.901434, 14.88019", \
            "0.14278, 0.158107, 0.170837, 0.1824, 0.218693, 0.269773, 0.338971, 0.389512, 0.433057, 0.56992, 0.859096, 1.49661, 3.205562, 6.90146, 14.88018", \
            "0.156035, 0.172674, 0.186487, 0.199125, 0.238835, 0.294898, 0.370648, 0.425482, 0.472416, 0.614988, 0.889075, 1.505903, 3.205618, 6.901466, 14.88018" );
        }
        cell_fall (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.3040652, 0.6564358, 1.417157");
          values ( \
            "0.01795592, 0.02048398, 0.02278059, 0.02504122, 0.03336178, 0.04874978, 0.07741183, 0.1041946, 0.1309714, 0.2311616, 0.4186464, 0.7695026, 1.642589, 3.5276, 7.597003", \
            "0.01989095, 0.02249627, 0.02485162, 0.02715881, 0.03558567, 0.05105495, 0.07977211, 0.1065787, 0.1333665, 0.2335755, 0.4210681, 0.7719319, 1.644622, 3.52964, 7.599276", \
            "0.02400564, 0.02665293, 0.02904612, 0.03139182, 0.0399389, 0.0555335, 0.08434775, 0.1111942, 0.1380035, 0.2382513, 0.4257688, 0.7766564, 1.64985, 3.534859, 7.604293", \
            "0.03076807, 0.03416151, 0.03707861, 0.03982481, 0.04919511, 0.06498851, 0.09397271, 0.1208995, 0.1477567, 0.2480881, 0.4356539, 0.7865699, 1.659731, 3.54475, 7.614113", \
            "0.03585613, 0.04011033, 0.04369233, 0.04700093, 0.05791083, 0.07538323, 0.1046932, 0.1317127, 0.1586288, 0.2590647, 0.4466945, 0.7976466, 1.670848, 3.555871, 7.625315", \
            "0.0393129, 0.0443896, 0.0486359, 0.052529, 0.0651078, 0.084461, 0.1153394, 0.1424617, 0.1694431, 0.2699956, 0.4576996, 0.8086953, 1.681921, 3.566965, 7.636418", \
            "0.0437075, 0.0504318, 0.0560242, 0.0611239, 0.0773578, 0.1012856, 0.1370132, 0.1662809, 0.1936948, 0.2945746, 0.4824858, 0.8336013, 1.70691, 3.591993, 7.661476", \
            "0.0453107, 0.0534772, 0.060257, 0.0664154, 0.0859303, 0.1143025, 0.1551848, 0.1873872, 0.2169194, 0.3190117, 0.5071856, 0.8584538, 1.731865, 3.616996, 7.686517", \
            "0.0434546, 0.0544142, 0.063497, 0.0717182, 0.0976422, 0.1349015, 0.1872011, 0.2265613, 0.2612303, 0.3732688, 0.5626797, 0.9144277, 1.788144, 3.673423, 7.743025", \
            "0.0373571, 0.0507056, 0.0617475, 0.0717334, 0.1031459, 0.1480951, 0.2106603, 0.2570886, 0.297218, 0.4217067, 0.6177606, 0.9701726, 1.84431, 3.729791, 7.799489", \
            "0.0276587, 0.0433588, 0.0563213, 0.0680584, 0.1049166, 0.1575586, 0.23053, 0.2843244, 0.3304414, 0.4696454, 0.6788194, 1.032858, 1.907624, 3.793391, 7.863228", \
            "0.0161521, 0.0339104, 0.0485832, 0.0618516, 0.1035593, 0.1631153, 0.2455283, 0.3060973, 0.3578123, 0.5117883, 0.7352123, 1.095257, 1.970799, 3.856932, 7.926935", \
            "0.003486, 0.023065, 0.039248, 0.053906, 0.099991, 0.165848, 0.256955, 0.323804, 0.380761, 0.549089, 0.787233, 1.15736, 2.033838, 3.920406, 7.990611", \
            "-0.009982, 0.011236, 0.028787, 0.044694, 0.094774, 0.166436, 0.265623, 0.338354, 0.400238, 0.582328, 0.835518, 1.218994, 2.096742, 3.983815, 8.054258" );
        }
        fall_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.3040652, 0.6564358, 1.417157");
          values ( \
            "0.01037419, 0.01349878, 0.01642287, 0.01934571, 0.03027563, 0.05072128, 0.08896885, 0.1247564, 0.160541, 0.294482, 0.5451519, 1.014285, 2.181736, 4.702138, 10.14331", \
            "0.01037959, 0.01350089, 0.0164238, 0.01934648, 0.03027869, 0.05072389, 0.08896979, 0.1247564, 0.1605415, 0.2944819, 0.5451518, 1.014286, 2.181753, 4.702143, 10.14332", \
            "0.01084586, 0.01375376, 0.0165438, 0.01940431, 0.03028399, 0.05072494, 0.08897213, 0.1247592, 0.1605431, 0.2944824, 0.545152, 1.014286, 2.181752, 4.702143, 10.14333", \
            "0.01465773, 0.01742414, 0.01998005, 0.02239229, 0.0319982, 0.0512749, 0.0889746, 0.1247612, 0.1605464, 0.2944849, 0.545154, 1.014285, 2.181754, 4.702142, 10.14333", \
            "0.0190872, 0.0220218, 0.0246627, 0.0272447, 0.0366361, 0.05417, 0.0900039, 0.1249269, 0.1605509, 0.2944916, 0.5451546, 1.014288, 2.181747, 4.702142, 10.14334", \
            "0.0233586, 0.0265555, 0.0293773, 0.0320921, 0.0417018, 0.058821, 0.0925873, 0.1263748, 0.1610992, 0.2944923, 0.5451604, 1.014288, 2.181753, 4.702141, 10.14333", \
            "0.0322601, 0.0360696, 0.0393705, 0.0424866, 0.0530913, 0.0709163, 0.1024732, 0.133322, 0.1659641, 0.2950003, 0.5451693, 1.014298, 2.181754, 4.702141, 10.14334", \
            "0.0404121, 0.0447803, 0.0485304, 0.0520529, 0.0638082, 0.0828073, 0.1149841, 0.1441521, 0.1745129, 0.2983519, 0.545162, 1.014308, 2.181754, 4.702142, 10.14333", \
            "0.0572107, 0.0626114, 0.0672239, 0.0715554, 0.0857753, 0.1078492, 0.1427778, 0.1727691, 0.201959, 0.31445, 0.5494025, 1.014317, 2.181757, 4.702154, 10.14333", \
            "0.0726961, 0.0788791, 0.0841804, 0.0891823, 0.1055548, 0.1306159, 0.1689628, 0.2006416, 0.2306589, 0.3391278, 0.5613437, 1.015183, 2.181803, 4.702166, 10.14334", \
            "0.0891565, 0.0960355, 0.1020122, 0.1076121, 0.1261156, 0.1543045, 0.1965741, 0.230595, 0.2620947, 0.372126, 0.581975, 1.021731, 2.181786, 4.70219, 10.14334", \
            "0.1047492, 0.1122196, 0.1187084, 0.1249028, 0.145305, 0.1763739, 0.222464, 0.258933, 0.29216, 0.405046, 0.608484, 1.033626, 2.181801, 4.702197, 10.14334", \
            "0.119574, 0.127583, 0.134623, 0.141279, 0.163423, 0.197194, 0.246948, 0.285839, 0.320911, 0.437412, 0.639602, 1.05004, 2.182128, 4.702192, 10.14335", \
            "0.133698, 0.142227, 0.149698, 0.15688, 0.180676, 0.216988, 0.270277, 0.311543, 0.348481, 0.469051, 0.673026, 1.07046, 2.185469, 4.702249, 10.14339" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.3061045, 0.6606333, 1.425776");
          values ( \
            "0.005396742, 0.005552826, 0.005648263, 0.005713945, 0.00579206, 0.005839683, 0.005922336, 0.005972245, 0.005989529, 0.006003426, 0.006013071, 0.006021994, 0.006048382, 0.006032257, 0.006017882, 0.006051624", \
            "0.005164902, 0.005309952, 0.005415919, 0.005497189, 0.005609468, 0.005686377, 0.005833967, 0.005931205, 0.005969189, 0.005992125, 0.006023583, 0.006043594, 0.006044782, 0.006109657, 0.006107882, 0.006123624", \
            "0.004966452, 0.00506733, 0.005151175, 0.005224021, 0.005338262, 0.005428766, 0.005639027, 0.005807566, 0.005879369, 0.005921205, 0.005990643, 0.006029194, 0.006044782, 0.005967457, 0.005981882, 0.006159624", \
            "0.004857138, 0.004909722, 0.004957386, 0.005001883, 0.005080412, 0.005151224, 0.005356438, 0.005579187, 0.005694508, 0.005767562, 0.005898556, 0.00598073, 0.006025237, 0.006005257, 0.006017882, 0.005835624", \
            "0.004845653, 0.00487482, 0.004902869, 0.004930886, 0.004982078, 0.005031188, 0.0051932, 0.005408408, 0.005538145, 0.005627717, 0.005803841, 0.005921466, 0.005994637, 0.006039126, 0.006035881, 0.005925624", \
            "0.004864193, 0.004880183, 0.004896978, 0.004915249, 0.004949389, 0.004984028, 0.005107384, 0.005296351, 0.005423968, 0.005520256, 0.005721187, 0.005869403, 0.005962492, 0.006005256, 0.006035881, 0.00596419", \
            "0.004945373, 0.004943291, 0.00494484, 0.00494889, 0.004959991, 0.004974518, 0.005038463, 0.00516412, 0.005269103, 0.00535683, 0.005576217, 0.005761675, 0.005894347, 0.005991077, 0.00603707, 0.00600019", \
            "0.005051698, 0.005036981, 0.005028197, 0.005023284, 0.005018725, 0.005019403, 0.005043718, 0.005119617, 0.005195907, 0.005267875, 0.005473981, 0.005675683, 0.005833402, 0.005954855, 0.00601907, 0.00601819", \
            "0.005337754, 0.005299204, 0.005272006, 0.005251037, 0.00522099, 0.00519978, 0.005159134, 0.005152812, 0.005176486, 0.005209671, 0.005349937, 0.005543437, 0.005722822, 0.005888328, 0.005984258, 0.006018189", \
            "0.005661123, 0.005600631, 0.005557, 0.005522116, 0.005470811, 0.005431745, 0.005340562, 0.005270906, 0.005252246, 0.005252895, 0.005319429, 0.005470863, 0.005651842, 0.005832454, 0.005949446, 0.006002754", \
            "0.006054422, 0.005970548, 0.005909745, 0.005859633, 0.005785414, 0.005727862, 0.005586801, 0.005454859, 0.005395272, 0.005364135, 0.005351939, 0.00544217, 0.005599118, 0.00577893, 0.005914635, 0.005984753", \
            "0.006468457, 0.006362137, 0.006283154, 0.006220244, 0.006123633, 0.006048891, 0.00586094, 0.005672997, 0.005576301, 0.005516146, 0.005430561, 0.005453622, 0.005573649, 0.005748183, 0.005879823, 0.005969319", \
            "0.006897738, 0.006770106, 0.006675697, 0.006597739, 0.006479654, 0.00638846, 0.006155059, 0.005914736, 0.005783152, 0.005696144, 0.005541908, 0.005496629, 0.005570035, 0.005728235, 0.005863011, 0.005951318", \
            "0.007338737, 0.007190963, 0.007079436, 0.006989166, 0.006850075, 0.006742573, 0.006465198, 0.006174475, 0.006009862, 0.005897025, 0.005676781, 0.005565926, 0.005586476, 0.00569205, 0.005846199, 0.005933317" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.0009364925, 0.001345265, 0.001754037, 0.00251966, 0.003285284, 0.006153289, 0.01152502, 0.0165556, 0.02158619, 0.04043061, 0.07572592, 0.1418335, 0.3061045, 0.6606333, 1.425776");
          values ( \
            "-0.0009862661, -0.0009118341, -0.0008693183, -0.0008407649, -0.000806099, -0.0007858598, -0.0007515793, -0.0007327596, -0.0007262726, -0.0007223145, -0.0007094015, -0.0007071766, -0.0006897264, -0.0006674217, -0.0006659077, -0.0006839383", \
            "-0.001188538, -0.00108845, -0.001022579, -0.0009745372, -0.0009134924, -0.0008746988, -0.0008057683, -0.0007633848, -0.0007476224, -0.0007386225, -0.0007254827, -0.0007199962, -0.0007100718, -0.0007204479, -0.0007180483, -0.0007258333", \
            "-0.001419947, -0.001317892, -0.001242023, -0.001180301, -0.001094078, -0.001033516, -0.0009101287, -0.000825096, -0.0007924569, -0.0007743308, -0.0007453277, -0.0007293958, -0.0007200006, -0.000715273, -0.0007131216, -0.0007180429", \
            "-0.001602226, -0.00153032, -0.001468825, -0.00141366, -0.001325919, -0.001255843, -0.001086376, -0.0009446232, -0.0008837026, -0.0008471102, -0.0007868572, -0.0007523098, -0.0007327157, -0.0007219799, -0.000715773, -0.0007218804", \
            "-0.001657359, -0.001609079, -0.001565486, -0.001523791, -0.001452107, -0.00139003, -0.001219552, -0.001050195, -0.0009681681, -0.0009169141, -0.0008297152, -0.0007767339, -0.0007466693, -0.0007266505, -0.0007174505, -0.0007129668", \
            "-0.001664995, -0.001631923, -0.001600187, -0.001569799, -0.001513779, -0.001462646, -0.001306463, -0.00113084, -0.001037286, -0.0009774085, -0.0008675259, -0.0007991511, -0.0007593449, -0.0007331385, -0.0007205104, -0.0007159565", \
            "-0.001620386, -0.001609888, -0.001596728, -0.001582798, -0.001552697, -0.001521763, -0.001411733, -0.001252482, -0.001152744, -0.001082442, -0.0009425768, -0.0008451338, -0.0007858228, -0.0007464845, -0.0007270047, -0.0007191081", \
            "-0.001537105, -0.001543896, -0.001543366, -0.001541139, -0.001529684, -0.001514173, -0.00144429, -0.001317742, -0.001224989, -0.001154743, -0.001000506, -0.0008842135, -0.0008094333, -0.0007581755, -0.0007325953, -0.0007213237", \
            "-0.001282995, -0.001320508, -0.001343883, -0.001362065, -0.001382877, -0.00139471, -0.001397551, -0.001346537, -0.001288266, -0.001233522, -0.001086137, -0.0009512849, -0.0008533441, -0.000781629, -0.0007447467, -0.0007263094", \
            "-0.0009767599, -0.001041313, -0.001085372, -0.001121449, -0.001169745, -0.001205047, -0.00126896, -0.001286647, -0.001265761, -0.001235153, -0.001122265, -0.0009916857, -0.0008836973, -0.0007992064, -0.0007539425, -0.000731178", \
            "-0.000593404, -0.0006853137, -0.0007517804, -0.0008059442, -0.0008835211, -0.0009426942, -0.00107082, -0.001159338, -0.00118036, -0.001178744, -0.001118552, -0.001011134, -0.0009044924, -0.0008128834, -0.0007614085, -0.0007352258", \
            "-0.0001838888, -0.000300545, -0.000386621, -0.0004586211, -0.0005640221, -0.0006459959, -0.0008353958, -0.0009915355, -0.00105281, -0.001079794, -0.001079117, -0.001006634, -0.00091218, -0.0008199732, -0.0007661115, -0.000737839", \
            "0.000243792, 0.0001046245, -2.905407e-07, -8.812194e-05, -0.0002198289, -0.0003237195, -0.0005723665, -0.0007946562, -0.0008947959, -0.0009504846, -0.001011588, -0.0009822315, -0.0009074692, -0.0008220878, -0.0007677707, -0.0007388537", \
            "0.0006848288, 0.0005250912, 0.0004034402, 0.0003002171, 0.0001434684, 1.869355e-05, -0.0002877839, -0.0005746091, -0.0007136401, -0.0007974717, -0.0009215078, -0.0009400851, -0.000891989, -0.0008178296, -0.0007659469, -0.0007387291" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.3040652, 0.6564358, 1.417157");
          values ( \
            "0.007826916, 0.00783819, 0.007855021, 0.007865665, 0.007895087, 0.007922776, 0.007949198, 0.007970932, 0.007973824, 0.00798839, 0.008016075, 0.008027487, 0.008067991, 0.008083138, 0.008134534", \
            "0.007657332, 0.007682384, 0.007712714, 0.007732256, 0.007788197, 0.00784361, 0.007890019, 0.007920322, 0.007927242, 0.00795761, 0.00798381, 0.007996887, 0.008006791, 0.008029138, 0.008026534", \
            "0.007465351, 0.007493477, 0.007533835, 0.007558271, 0.007641022, 0.007729545, 0.0078105, 0.007858042, 0.007874361, 0.007921683, 0.00795681, 0.007978887, 0.007920391, 0.007939138, 0.008044534", \
            "0.00732088, 0.007331841, 0.007372906, 0.007386986, 0.007468915, 0.007575439, 0.007688965, 0.007758802, 0.007790417, 0.007868187, 0.007924546, 0.007962941, 0.007958191, 0.007975137, 0.007810534", \
            "0.007282124, 0.007276105, 0.007289357, 0.007308118, 0.007385938, 0.007481656, 0.007600369, 0.007668575, 0.007717081, 0.007819912, 0.007894081, 0.00794674, 0.007987686, 0.007993137, 0.007900534", \
            "0.007281389, 0.007266807, 0.007302648, 0.007294083, 0.007347984, 0.007431443, 0.007542215, 0.007624823, 0.007665446, 0.007779556, 0.007867216, 0.007928994, 0.007970791, 0.007993137, 0.007954534", \
            "0.007330631, 0.007316624, 0.007332592, 0.007323631, 0.007339995, 0.007389886, 0.00747645, 0.00753828, 0.00758815, 0.007710798, 0.007815422, 0.007896847, 0.007963032, 0.007994318, 0.007972533", \
            "0.007412154, 0.007393846, 0.00740002, 0.007388272, 0.0073881, 0.007402931, 0.007459491, 0.007527624, 0.007552613, 0.007666772, 0.007779693, 0.0078683, 0.00795459, 0.007994318, 0.007990533", \
            "0.007651705, 0.007624779, 0.007614171, 0.007596877, 0.007562342, 0.007529446, 0.007514397, 0.007532054, 0.007553179, 0.007628114, 0.007728576, 0.007820713, 0.007916073, 0.007977499, 0.008008532", \
            "0.007932339, 0.007897042, 0.007873024, 0.007849984, 0.007786488, 0.007713179, 0.007645972, 0.007649725, 0.007614983, 0.007644467, 0.007715529, 0.007801926, 0.007904188, 0.007960679, 0.008011082", \
            "0.008278081, 0.008233353, 0.008191643, 0.008158365, 0.008073543, 0.007959021, 0.007839019, 0.007772783, 0.007743161, 0.007706765, 0.007733625, 0.007797793, 0.007876861, 0.00794386, 0.007993081", \
            "0.008644346, 0.008590546, 0.008542019, 0.008505336, 0.008384783, 0.008231995, 0.008062442, 0.007963671, 0.007901973, 0.007802664, 0.007779262, 0.007811913, 0.007876702, 0.007945041, 0.007995631", \
            "0.00902541, 0.008962564, 0.008903073, 0.008853036, 0.008713698, 0.008524475, 0.008308351, 0.008177641, 0.008088614, 0.007925137, 0.007845648, 0.007840687, 0.007885543, 0.007928221, 0.00797763", \
            "0.009417652, 0.009346577, 0.009277733, 0.009228052, 0.009056503, 0.00883248, 0.008571262, 0.008431675, 0.008302793, 0.008068802, 0.007932782, 0.007882568, 0.007884384, 0.007929402, 0.00798018" );
        }
        fall_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.000935765, 0.001343539, 0.001751312, 0.003277633, 0.006134189, 0.01148032, 0.01648304, 0.02148576, 0.04021124, 0.07525655, 0.1408449, 0.3040652, 0.6564358, 1.417157");
          values ( \
            "-0.0009011423, -0.0008501931, -0.0008220287, -0.0008029865, -0.0007654424, -0.0007409108, -0.0007283101, -0.0007228274, -0.0007193589, -0.0007126919, -0.0007064188, -0.0006906514, -0.0006653764, -0.0006746963, -0.0006660068", \
            "-0.001068247, -0.0009900855, -0.000942276, -0.0009060941, -0.0008333996, -0.0007826348, -0.0007512205, -0.0007389914, -0.0007323639, -0.0007220915, -0.0007181908, -0.0007090924, -0.0007181416, -0.0007170179, -0.0007267334", \
            "-0.00127751, -0.00118884, -0.001126301, -0.001076775, -0.000960314, -0.0008659603, -0.0008009634, -0.0007752831, -0.0007609551, -0.0007380196, -0.0007253115, -0.000718339, -0.0007146947, -0.000712993, -0.00071762", \
            "-0.00146538, -0.001394049, -0.001336791, -0.001288103, -0.001152176, -0.001013054, -0.0008970888, -0.0008495116, -0.000820472, -0.0007720252, -0.0007442745, -0.0007284028, -0.0007198032, -0.0007154085, -0.0007208635", \
            "-0.001545555, -0.00148976, -0.001445225, -0.001402772, -0.001279717, -0.001130224, -0.0009884459, -0.0009207723, -0.0008786443, -0.0008077947, -0.0007647656, -0.0007402053, -0.0007235955, -0.0007122746, -0.0007098744", \
            "-0.001582672, -0.001538098, -0.001500111, -0.001465689, -0.001357819, -0.001214887, -0.001061085, -0.0009819812, -0.0009325327, -0.0008410101, -0.000784121, -0.0007510646, -0.0007293724, -0.0007187203, -0.0007153391", \
            "-0.001610126, -0.001579376, -0.001551957, -0.001527908, -0.00144702, -0.001329444, -0.001179953, -0.001090644, -0.001028739, -0.0009077053, -0.0008247144, -0.0007741117, -0.0007407942, -0.0007246565, -0.0007178931", \
            "-0.001598138, -0.001578564, -0.001558732, -0.001540817, -0.001480425, -0.001386593, -0.001253528, -0.001165238, -0.001100667, -0.0009623945, -0.0008607395, -0.0007961219, -0.0007516895, -0.0007295055, -0.0007197937", \
            "-0.001499153, -0.001500085, -0.001496592, -0.001492596, -0.001468548, -0.001416456, -0.001326649, -0.001256379, -0.001197336, -0.001052337, -0.0009264355, -0.0008383226, -0.0007734815, -0.0007407874, -0.000724466", \
            "-0.001334002, -0.001355683, -0.001367671, -0.00137648, -0.001387957, -0.001375955, -0.001327361, -0.001278559, -0.001232682, -0.001103496, -0.000972706, -0.0008704775, -0.0007919681, -0.0007503305, -0.0007294316", \
            "-0.001090364, -0.001135686, -0.001166868, -0.001190885, -0.001243778, -0.00127784, -0.00127578, -0.00125335, -0.001225656, -0.001126541, -0.001004033, -0.0008963449, -0.000807081, -0.0007585397, -0.0007338231", \
            "-0.0008019332, -0.0008712856, -0.0009197414, -0.0009597809, -0.001057705, -0.001140773, -0.001187665, -0.001191636, -0.00118284, -0.001120247, -0.001017664, -0.0009126471, -0.0008181648, -0.0007646699, -0.0007370499", \
            "-0.0004802526, -0.0005722311, -0.0006392376, -0.0006948972, -0.0008366315, -0.0009710882, -0.001070011, -0.001102446, -0.001113203, -0.001091144, -0.001014834, -0.0009191069, -0.0008247342, -0.0007685753, -0.0007390221", \
            "-0.0001334381, -0.0002467778, -0.0003308986, -0.0004025859, -0.0005888194, -0.0007762645, -0.0009283326, -0.0009904801, -0.001021471, -0.001043337, -0.0009973485, -0.0009170455, -0.0008273654, -0.0007704053, -0.0007401915" );
        }
      }
    }
  }
}
