/* sg13g2_inv_2 at tt (1.2 V, 25 C), characterised in ngspice by numthreshwave */
library (numthreshwave_sg13g2_inv_2_tt) {
  delay_model : "table_lookup";
  technology ("cmos");
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_operating_conditions : tt;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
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
    index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001123824, 0.002525962, 0.005677475, 0.009219222, 0.01276097, 0.02072157, 0.02868218, 0.04657481, 0.06446745, 0.1046838, 0.1449002, 0.2352924, 0.3256847, 0.7320247, 1.215992");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001123824, 0.002525962, 0.005677475, 0.009219222, 0.01276097, 0.02072157, 0.02868218, 0.04657481, 0.06446745, 0.1046838, 0.1449002, 0.2352924, 0.3256847, 0.7320247, 1.215992");
  }
  cell (sg13g2_inv_2) {
    area : 7.2576;
    cell_leakage_power : 120.231;
    leakage_power () {
      when : "!A";
      value : 80.7445;
    }
    leakage_power () {
      when : "A";
      value : 159.718;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00671942;
      rise_capacitance : 0.00671797;
      fall_capacitance : 0.00672087;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.21599;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123824, 0.002525962, 0.005677475, 0.009219222, 0.01276097, 0.02072157, 0.02868218, 0.04657481, 0.06446745, 0.1046838, 0.1449002, 0.2352924, 0.3256847, 0.7320247, 1.215992");
          values ( \
            "0.00988345, 0.01096842, 0.01325455, 0.0180118, 0.02310855, 0.02810588, 0.03920384, 0.0502291, 0.07492652, 0.09958323, 0.1549592, 0.210315, 0.3347097, 0.4591037, 1.018243, 1.684074", \
            "0.0123632, 0.01337492, 0.01558219, 0.02034114, 0.02549582, 0.03054692, 0.04172464, 0.0527984, 0.07755441, 0.1022407, 0.1576487, 0.2130195, 0.3374337, 0.461832, 1.020987, 1.686882", \
            "0.01759446, 0.01896123, 0.02154176, 0.02614484, 0.03126421, 0.0363253, 0.04756543, 0.05869507, 0.08353255, 0.1082676, 0.1637339, 0.2191344, 0.3435813, 0.4679933, 1.027174, 1.693115", \
            "0.02130082, 0.02312646, 0.02663288, 0.03278645, 0.0380746, 0.04309928, 0.05432028, 0.06546358, 0.09034538, 0.1151115, 0.1706242, 0.2260506, 0.3505279, 0.4749549, 1.034158, 1.700134", \
            "0.02410807, 0.0263208, 0.03058007, 0.03805651, 0.04461541, 0.04999981, 0.06118091, 0.07231231, 0.09720161, 0.1219917, 0.177531, 0.2329774, 0.3574796, 0.4819197, 1.041144, 1.707122", \
            "0.02877523, 0.03168483, 0.03733023, 0.04731793, 0.05609243, 0.06339903, 0.07677723, 0.08796013, 0.1128248, 0.1376168, 0.1931927, 0.2486612, 0.3731998, 0.4976625, 1.056927, 1.722925", \
            "0.0322141, 0.0356694, 0.0424108, 0.0544545, 0.065102, 0.0739775, 0.0902097, 0.1034031, 0.1285551, 0.1533332, 0.2089097, 0.2643918, 0.3889439, 0.5134206, 1.072716, 1.738726", \
            "0.0378064, 0.0422102, 0.0508627, 0.0665395, 0.0806027, 0.0924198, 0.1141082, 0.1317244, 0.1633418, 0.1890039, 0.244556, 0.3000312, 0.4245983, 0.549076, 1.108397, 1.774427", \
            "0.0417966, 0.0469374, 0.0570792, 0.0755927, 0.0923584, 0.1065502, 0.1327754, 0.1541529, 0.1925139, 0.2232482, 0.2803158, 0.3357776, 0.4602992, 0.5848023, 1.144106, 1.810142", \
            "0.047922, 0.0543503, 0.0670853, 0.0905538, 0.1120394, 0.1304116, 0.1647849, 0.1931188, 0.2442873, 0.2853144, 0.3582122, 0.4166633, 0.5412083, 0.6656497, 1.224873, 1.890866", \
            "0.0518987, 0.059323, 0.0740844, 0.1014195, 0.126597, 0.1482388, 0.1890123, 0.2229092, 0.2846332, 0.3343741, 0.4228049, 0.4931566, 0.6222076, 0.7466356, 1.305767, 1.971669", \
            "0.0570114, 0.0661505, 0.0844273, 0.1185153, 0.1501473, 0.1775103, 0.2294973, 0.2731573, 0.3537283, 0.4194803, 0.5373023, 0.6311913, 0.7972273, 0.9296433, 1.488729, 2.154432", \
            "0.059295, 0.069731, 0.090707, 0.130035, 0.166713, 0.198549, 0.259309, 0.31062, 0.405984, 0.484492, 0.626442, 0.740209, 0.941595, 1.101289, 1.671916, 2.337378" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123824, 0.002525962, 0.005677475, 0.009219222, 0.01276097, 0.02072157, 0.02868218, 0.04657481, 0.06446745, 0.1046838, 0.1449002, 0.2352924, 0.3256847, 0.7320247, 1.215992");
          values ( \
            "0.00610161, 0.00735068, 0.01014981, 0.01644431, 0.02351934, 0.03059529, 0.04649943, 0.06240614, 0.09815835, 0.1339104, 0.2142682, 0.294626, 0.4752413, 0.6558577, 1.467779, 2.43481", \
            "0.00610171, 0.0073504, 0.01014985, 0.01644434, 0.02352063, 0.03059669, 0.0465016, 0.0624073, 0.09815651, 0.1339091, 0.2142673, 0.2946253, 0.4752414, 0.6558575, 1.46778, 2.43481", \
            "0.00945971, 0.01009579, 0.01192506, 0.01702194, 0.02352613, 0.03059686, 0.04650207, 0.06240832, 0.09815977, 0.1339103, 0.2142659, 0.2946236, 0.4752404, 0.6558567, 1.467779, 2.43481", \
            "0.01311112, 0.01420885, 0.01636992, 0.02016382, 0.02558136, 0.03163911, 0.04652177, 0.06240894, 0.0981604, 0.133913, 0.214268, 0.2946253, 0.4752387, 0.655855, 1.467779, 2.434811", \
            "0.01608795, 0.01740472, 0.01996325, 0.02444827, 0.0289507, 0.0342656, 0.0478214, 0.0626583, 0.0981659, 0.1339128, 0.2142707, 0.2946273, 0.4752383, 0.6558539, 1.467778, 2.434809", \
            "0.0218078, 0.0235821, 0.027002, 0.0330266, 0.0384321, 0.0428792, 0.0539531, 0.0667754, 0.0990127, 0.1339135, 0.2142715, 0.2946272, 0.4752439, 0.6558573, 1.467776, 2.434809", \
            "0.0266663, 0.028829, 0.0330152, 0.0403345, 0.0467723, 0.0522309, 0.0625259, 0.0737002, 0.1029224, 0.1354015, 0.2142704, 0.2946294, 0.4752462, 0.6558603, 1.467772, 2.434806", \
            "0.0360153, 0.0388609, 0.044446, 0.054306, 0.0629296, 0.0700962, 0.0833109, 0.0943196, 0.1182339, 0.1461799, 0.2172644, 0.294716, 0.4752438, 0.6558657, 1.467774, 2.434802", \
            "0.044144, 0.047534, 0.0542117, 0.0661475, 0.0766657, 0.0854062, 0.1013356, 0.1143675, 0.1384203, 0.1627923, 0.2270936, 0.2991477, 0.4752505, 0.6558576, 1.467781, 2.434799", \
            "0.0602697, 0.0645996, 0.0732362, 0.0888257, 0.1027945, 0.1145161, 0.1359383, 0.1532455, 0.1843694, 0.2098003, 0.2631895, 0.3250506, 0.4832847, 0.6563239, 1.467796, 2.434824", \
            "0.0747385, 0.0797964, 0.0899554, 0.1084424, 0.1251332, 0.1392511, 0.1652771, 0.1863921, 0.2240669, 0.2543469, 0.3095155, 0.3635938, 0.5066137, 0.667449, 1.467795, 2.434844", \
            "0.1045162, 0.1107852, 0.1235358, 0.1470969, 0.168623, 0.1869734, 0.221223, 0.249401, 0.300056, 0.340406, 0.412086, 0.470099, 0.589744, 0.727731, 1.469275, 2.434867", \
            "0.132277, 0.139393, 0.15404, 0.181503, 0.206827, 0.228544, 0.269301, 0.303085, 0.364443, 0.413679, 0.500609, 0.569833, 0.695113, 0.815909, 1.495714, 2.434987" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123824, 0.002525962, 0.005677475, 0.009219222, 0.01276097, 0.02072157, 0.02868218, 0.04657481, 0.06446745, 0.1046838, 0.1449002, 0.2352924, 0.3256847, 0.7320247, 1.215992");
          values ( \
            "0.00903162, 0.00990663, 0.01173956, 0.0155223, 0.01956563, 0.02353213, 0.03234935, 0.04111607, 0.06076425, 0.08038523, 0.1244583, 0.1685185, 0.2675349, 0.3665495, 0.8116208, 1.341636", \
            "0.01156103, 0.01239447, 0.01420248, 0.01803803, 0.02215112, 0.02616962, 0.03505672, 0.04386182, 0.06355399, 0.08319651, 0.1272923, 0.1713629, 0.2703921, 0.3694095, 0.814492, 1.344555", \
            "0.01674451, 0.01793097, 0.02021106, 0.02413092, 0.02825274, 0.03230424, 0.04126557, 0.05012376, 0.06988465, 0.08956485, 0.1337036, 0.1777949, 0.276846, 0.3758736, 0.8209718, 1.351062", \
            "0.02070799, 0.0223017, 0.02536528, 0.03073343, 0.03539028, 0.03942179, 0.04838938, 0.05726988, 0.07707558, 0.09678468, 0.1409572, 0.1850674, 0.2841395, 0.3831769, 0.8282906, 1.3584", \
            "0.02381973, 0.02576264, 0.02950129, 0.03605541, 0.04178441, 0.04654551, 0.05559941, 0.06447781, 0.08429831, 0.1040263, 0.148226, 0.1923483, 0.291437, 0.3904828, 0.8356101, 1.365724", \
            "0.02921413, 0.03180743, 0.03682053, 0.04564903, 0.05337473, 0.05978553, 0.07146923, 0.08092383, 0.1007222, 0.1204553, 0.164682, 0.2088264, 0.3079357, 0.406997, 0.8521467, 1.382269", \
            "0.0333687, 0.0364882, 0.0425442, 0.0532766, 0.0627065, 0.0705382, 0.0847948, 0.0963259, 0.1172565, 0.1369679, 0.181187, 0.2253371, 0.3244553, 0.4235238, 0.8686898, 1.398818", \
            "0.0405181, 0.04457, 0.0524902, 0.0666878, 0.0792953, 0.0898244, 0.1090404, 0.1245657, 0.1522771, 0.1744279, 0.2186209, 0.2627399, 0.3618523, 0.4609201, 0.9060783, 1.43621", \
            "0.046015, 0.0508055, 0.0601967, 0.0771588, 0.0923476, 0.105102, 0.1284993, 0.1474507, 0.1812572, 0.208191, 0.2562179, 0.300275, 0.3993236, 0.4983686, 0.9434928, 1.473619", \
            "0.0554509, 0.0615351, 0.073519, 0.0953745, 0.115164, 0.131941, 0.1630192, 0.1884113, 0.2339136, 0.2701574, 0.3341694, 0.3849577, 0.4842256, 0.5831577, 1.028138, 1.558178", \
            "0.0626721, 0.0697692, 0.0837845, 0.1094968, 0.1329254, 0.1529033, 0.1901614, 0.2208195, 0.2761208, 0.3203275, 0.3983931, 0.4601296, 0.5693916, 0.6681706, 1.112894, 1.642816", \
            "0.0750048, 0.0838433, 0.1013963, 0.1338813, 0.1637503, 0.1893893, 0.2376363, 0.2777443, 0.3509293, 0.4100353, 0.5150113, 0.5980643, 0.7439953, 0.8593543, 1.304693, 1.834319", \
            "0.08443, 0.094596, 0.114869, 0.15263, 0.187543, 0.217662, 0.274606, 0.322223, 0.409736, 0.480974, 0.608413, 0.709678, 0.88762, 1.027848, 1.496966, 2.026098" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123824, 0.002525962, 0.005677475, 0.009219222, 0.01276097, 0.02072157, 0.02868218, 0.04657481, 0.06446745, 0.1046838, 0.1449002, 0.2352924, 0.3256847, 0.7320247, 1.215992");
          values ( \
            "0.00441482, 0.00534057, 0.00742108, 0.01209773, 0.01735344, 0.02260933, 0.03442174, 0.04623567, 0.07278909, 0.09934226, 0.1590244, 0.2187064, 0.3528506, 0.4869951, 1.090013, 1.808232", \
            "0.0044211, 0.00534092, 0.00742106, 0.0120976, 0.01735399, 0.02260951, 0.03442349, 0.04623677, 0.07278791, 0.09934143, 0.1590239, 0.2187061, 0.3528506, 0.4869949, 1.090013, 1.808232", \
            "0.00745736, 0.00806757, 0.00927297, 0.01284127, 0.01751754, 0.02260976, 0.03442345, 0.04623712, 0.07279161, 0.09934409, 0.1590224, 0.2187045, 0.3528498, 0.4869944, 1.090013, 1.808232", \
            "0.01052889, 0.0113976, 0.01308055, 0.01602298, 0.01972113, 0.02398481, 0.0346631, 0.04623749, 0.07279015, 0.0993445, 0.1590259, 0.2187071, 0.3528485, 0.4869928, 1.090013, 1.808232", \
            "0.01328244, 0.0143429, 0.01636908, 0.01997509, 0.02318576, 0.0267655, 0.036256, 0.0468684, 0.0727936, 0.0993437, 0.1590255, 0.2187093, 0.3528487, 0.4869918, 1.090013, 1.808231", \
            "0.0187116, 0.0201675, 0.0229212, 0.0276882, 0.0318879, 0.0354545, 0.0428319, 0.0516128, 0.0744146, 0.099521, 0.159026, 0.2187088, 0.3528568, 0.4869989, 1.090009, 1.80823", \
            "0.0234249, 0.0252303, 0.0286416, 0.0345004, 0.0395684, 0.0438068, 0.0517218, 0.0589908, 0.0790298, 0.1020137, 0.1590281, 0.2187105, 0.3528607, 0.4870034, 1.090005, 1.808228", \
            "0.0326215, 0.03508, 0.0397518, 0.0478001, 0.0547025, 0.06037, 0.0706857, 0.079153, 0.0955107, 0.1143127, 0.1641405, 0.2196622, 0.3528574, 0.4870026, 1.090019, 1.808223", \
            "0.040684, 0.0436689, 0.0493813, 0.0592941, 0.0678247, 0.0748238, 0.0874072, 0.0975643, 0.1160383, 0.1320785, 0.1756331, 0.2263047, 0.3530332, 0.4870021, 1.09003, 1.808234", \
            "0.0567648, 0.060708, 0.068305, 0.0816556, 0.0932862, 0.1028673, 0.1200924, 0.133821, 0.1581641, 0.1777544, 0.2145446, 0.2557497, 0.3661376, 0.4898863, 1.090033, 1.808258", \
            "0.0712319, 0.0759325, 0.0850446, 0.1011835, 0.1153463, 0.1271092, 0.1483582, 0.1653087, 0.1951222, 0.2187587, 0.2611362, 0.2970187, 0.3932988, 0.506007, 1.090034, 1.808284", \
            "0.1010182, 0.1070031, 0.11875, 0.139901, 0.1587279, 0.174464, 0.203208, 0.226355, 0.267205, 0.299246, 0.355381, 0.400103, 0.482947, 0.574403, 1.097483, 1.808249", \
            "0.128763, 0.135666, 0.149425, 0.174503, 0.197042, 0.216033, 0.250911, 0.279203, 0.329455, 0.369055, 0.437937, 0.492, 0.588274, 0.668915, 1.135258, 1.809699" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123824, 0.002525962, 0.005677475, 0.009219222, 0.01276097, 0.02072157, 0.02868218, 0.04657481, 0.06446745, 0.1046838, 0.1449002, 0.2352924, 0.3256847, 0.7320247, 1.215992");
          values ( \
            "0.007537618, 0.007662852, 0.007855301, 0.008075299, 0.008188097, 0.008249062, 0.008318412, 0.008352741, 0.008389048, 0.008405912, 0.008423014, 0.008431352, 0.00843853, 0.008442456, 0.008445677, 0.008459892", \
            "0.007333016, 0.007422396, 0.007579804, 0.007815018, 0.007969095, 0.008064981, 0.008185331, 0.00824882, 0.008319326, 0.008353788, 0.008389413, 0.008406151, 0.008422929, 0.008431656, 0.008441755, 0.008411891", \
            "0.007225277, 0.007271842, 0.007365674, 0.007540457, 0.007688412, 0.007798595, 0.007963234, 0.008062973, 0.008185764, 0.008249824, 0.008319937, 0.008354723, 0.008390526, 0.008406454, 0.008430953, 0.008423888", \
            "0.007235378, 0.007259611, 0.007314288, 0.007430175, 0.007544067, 0.007639953, 0.007802577, 0.007914686, 0.008066766, 0.00814982, 0.008251913, 0.00830107, 0.008354523, 0.008379243, 0.008417751, 0.00843401", \
            "0.007287599, 0.0072984, 0.007326907, 0.007400892, 0.007483566, 0.007560182, 0.007703625, 0.007812273, 0.007972637, 0.008072213, 0.00819071, 0.008253067, 0.00832212, 0.008354041, 0.008404549, 0.008423882", \
            "0.007464832, 0.00745516, 0.007444942, 0.007452722, 0.007482726, 0.007519991, 0.007609095, 0.007692013, 0.007839263, 0.007943313, 0.008085609, 0.008164785, 0.008257312, 0.008304419, 0.008379024, 0.008410003", \
            "0.00768152, 0.007656525, 0.007617927, 0.007577875, 0.007567431, 0.007573681, 0.007612884, 0.007664, 0.007776423, 0.007869048, 0.008011833, 0.008099302, 0.008204505, 0.008261606, 0.00835502, 0.008387867", \
            "0.008241016, 0.008188684, 0.008098881, 0.007973257, 0.00789214, 0.007842703, 0.007788817, 0.007773849, 0.00779356, 0.007837453, 0.007938233, 0.008018406, 0.008132765, 0.00819596, 0.008312367, 0.008363446", \
            "0.008853396, 0.008779019, 0.00864694, 0.00844988, 0.008309959, 0.008214565, 0.008081934, 0.008008893, 0.00793947, 0.007925944, 0.007959044, 0.008010379, 0.00808899, 0.008165504, 0.008282915, 0.008339834", \
            "0.01033134, 0.01021888, 0.01001058, 0.00967792, 0.009424123, 0.009238486, 0.008952374, 0.008764543, 0.008511426, 0.008372514, 0.008228275, 0.008180442, 0.008172052, 0.008194955, 0.008269607, 0.008304868", \
            "0.01187673, 0.01173561, 0.01146854, 0.01102512, 0.0106728, 0.01040749, 0.009984814, 0.009694503, 0.009273796, 0.009016522, 0.008694798, 0.008533632, 0.008379316, 0.008335532, 0.008318378, 0.00831576", \
            "0.01547977, 0.01529231, 0.01492828, 0.01429226, 0.01375767, 0.01333839, 0.01264188, 0.01214265, 0.01137829, 0.01087156, 0.01016125, 0.009741535, 0.009224099, 0.008966839, 0.008597585, 0.008468082", \
            "0.01915925, 0.01893888, 0.01850477, 0.017725, 0.01704788, 0.01650198, 0.01556883, 0.01488156, 0.01380243, 0.01306459, 0.01198693, 0.01130903, 0.01041555, 0.009917694, 0.009078777, 0.008711593" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123824, 0.002525962, 0.005677475, 0.009219222, 0.01276097, 0.02072157, 0.02868218, 0.04657481, 0.06446745, 0.1046838, 0.1449002, 0.2352924, 0.3256847, 0.7320247, 1.215992");
          values ( \
            "-0.002531338, -0.002402666, -0.002205844, -0.001992379, -0.001890024, -0.001836939, -0.0017784, -0.001750521, -0.001721614, -0.001708488, -0.001695104, -0.001689088, -0.001682155, -0.001682423, -0.001674529, -0.001642886", \
            "-0.002804999, -0.002700926, -0.00251398, -0.002254135, -0.002098021, -0.002006199, -0.001895988, -0.001840245, -0.001779744, -0.00175128, -0.001721912, -0.001708589, -0.001695189, -0.001689107, -0.001680145, -0.00167668", \
            "-0.002992754, -0.002930643, -0.002802436, -0.002575388, -0.002398564, -0.00227572, -0.002106073, -0.002009745, -0.001896314, -0.001839925, -0.001779201, -0.001750649, -0.001721579, -0.001708344, -0.00168905, -0.00168231", \
            "-0.003023609, -0.002986977, -0.002905268, -0.002737305, -0.002583228, -0.00246238, -0.002274601, -0.00215623, -0.002006382, -0.001926901, -0.001837677, -0.001794857, -0.001749639, -0.001728972, -0.001698446, -0.001688669", \
            "-0.002994656, -0.0029742, -0.002922864, -0.002803766, -0.002680138, -0.002573645, -0.002391722, -0.002266594, -0.002096205, -0.002001134, -0.00189019, -0.001834914, -0.001775982, -0.001748269, -0.001707363, -0.001694269", \
            "-0.00284746, -0.002849924, -0.002843925, -0.002802598, -0.002739167, -0.002672281, -0.0025336, -0.002420304, -0.002242123, -0.002129559, -0.001987727, -0.001912784, -0.001828429, -0.001788062, -0.001725964, -0.001705485", \
            "-0.002648759, -0.002668, -0.002693801, -0.002707614, -0.002690437, -0.002658777, -0.002571108, -0.002484411, -0.002326091, -0.002214101, -0.002059897, -0.001973025, -0.001871696, -0.001821495, -0.001742357, -0.001715799", \
            "-0.002113479, -0.002162087, -0.002243832, -0.002352241, -0.002414283, -0.002445245, -0.002460956, -0.002441783, -0.002364545, -0.002285264, -0.002147908, -0.002056968, -0.001939743, -0.001876591, -0.001771221, -0.001733707", \
            "-0.00151544, -0.001587774, -0.00171483, -0.001900796, -0.002026941, -0.002108664, -0.002210404, -0.002254447, -0.002268344, -0.002239988, -0.002153503, -0.002079795, -0.001969541, -0.001905274, -0.001789056, -0.001746012", \
            "-5.638098e-05, -0.0001688855, -0.000376614, -0.0007075404, -0.0009570247, -0.001136322, -0.001403795, -0.001571331, -0.001779587, -0.001878738, -0.0019538, -0.001959612, -0.001923878, -0.001885793, -0.001792963, -0.001751104", \
            "0.001478078, 0.001335758, 0.001066374, 0.0006185345, 0.0002640316, -8.430955e-07, -0.0004154425, -0.0006925918, -0.001078162, -0.001301186, -0.001554822, -0.00166508, -0.001749067, -0.001766508, -0.001748606, -0.001726934", \
            "0.005067914, 0.00487713, 0.004505895, 0.003856955, 0.003311196, 0.002883108, 0.002175596, 0.001674675, 0.0009235984, 0.0004397728, -0.0002136674, -0.0005834025, -0.001009115, -0.001210927, -0.001492375, -0.001572677", \
            "0.008740779, 0.008515639, 0.008070887, 0.007271939, 0.006577477, 0.006017613, 0.005060816, 0.004359244, 0.003272354, 0.002543324, 0.001507499, 0.0008759683, 7.5039e-05, -0.0003515979, -0.001051082, -0.001291694" );
        }
      }
    }
  }
}
