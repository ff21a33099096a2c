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
    index_2 ("0.0005, 0.001123825, 0.002525967, 0.005677491, 0.009219255, 0.01276102, 0.02072166, 0.02868231, 0.04657507, 0.06446782, 0.1046845, 0.1449011, 0.2352941, 0.3256872, 0.732031, 1.216004");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001123825, 0.002525967, 0.005677491, 0.009219255, 0.01276102, 0.02072166, 0.02868231, 0.04657507, 0.06446782, 0.1046845, 0.1449011, 0.2352941, 0.3256872, 0.732031, 1.216004");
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
      capacitance : 0.00671938;
      rise_capacitance : 0.00671793;
      fall_capacitance : 0.00672083;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.216;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123825, 0.002525967, 0.005677491, 0.009219255, 0.01276102, 0.02072166, 0.02868231, 0.04657507, 0.06446782, 0.1046845, 0.1449011, 0.2352941, 0.3256872, 0.732031, 1.216004");
          values ( \
            "0.00988345, 0.01096842, 0.01325456, 0.01801182, 0.0231086, 0.02810595, 0.03920396, 0.05022929, 0.07492687, 0.09958373, 0.1549601, 0.2103163, 0.334717, 0.4591083, 1.018261, 1.684226", \
            "0.0123632, 0.01337492, 0.0155822, 0.02034116, 0.02549587, 0.03054698, 0.04172476, 0.05279859, 0.07755481, 0.1022412, 0.1576496, 0.2130209, 0.337437, 0.4618354, 1.020998, 1.686967", \
            "0.01759446, 0.01896123, 0.02154177, 0.02614486, 0.03126426, 0.03632537, 0.04756556, 0.05869526, 0.08353285, 0.108268, 0.1637348, 0.2191357, 0.3435836, 0.4679967, 1.027182, 1.693158", \
            "0.02130082, 0.02312647, 0.02663289, 0.03278647, 0.03807464, 0.04309935, 0.05432038, 0.06546378, 0.09034568, 0.115112, 0.1706251, 0.2260519, 0.3505303, 0.4749583, 1.034167, 1.700151", \
            "0.02410807, 0.02632081, 0.03058008, 0.03805661, 0.04461541, 0.04999991, 0.06118111, 0.07231251, 0.09720191, 0.1219922, 0.177532, 0.2329787, 0.3574819, 0.4819231, 1.041153, 1.707144", \
            "0.02877523, 0.03168483, 0.03733023, 0.04731803, 0.05609243, 0.06339903, 0.07677743, 0.08796033, 0.1128251, 0.1376173, 0.1931936, 0.2486625, 0.3732022, 0.4976659, 1.056936, 1.722941", \
            "0.0322141, 0.0356694, 0.0424109, 0.0544546, 0.0651021, 0.0739776, 0.0902099, 0.1034033, 0.1285554, 0.1533337, 0.2089106, 0.2643931, 0.3889462, 0.513424, 1.072725, 1.738743", \
            "0.0378064, 0.0422102, 0.0508627, 0.0665396, 0.0806028, 0.0924199, 0.1141085, 0.1317246, 0.1633422, 0.1890044, 0.2445569, 0.3000326, 0.4246007, 0.5490794, 1.108405, 1.774443", \
            "0.0417966, 0.0469374, 0.0570792, 0.0755928, 0.0923585, 0.1065504, 0.1327757, 0.1541532, 0.1925144, 0.2232488, 0.2803167, 0.335779, 0.4603016, 0.5848058, 1.144114, 1.810158", \
            "0.047922, 0.0543503, 0.0670854, 0.090554, 0.1120396, 0.1304119, 0.1647853, 0.1931192, 0.244288, 0.2853152, 0.3582132, 0.4166647, 0.5412107, 0.6656537, 1.224882, 1.890883", \
            "0.0518987, 0.059323, 0.0740844, 0.1014197, 0.1265972, 0.1482391, 0.1890127, 0.2229098, 0.284634, 0.334375, 0.4228062, 0.4931586, 0.6222106, 0.7466386, 1.305776, 1.971685", \
            "0.0570114, 0.0661505, 0.0844273, 0.1185153, 0.1501473, 0.1775103, 0.2294973, 0.2731583, 0.3537293, 0.4194813, 0.5373043, 0.6311933, 0.7972303, 0.9296463, 1.488737, 2.154448", \
            "0.059295, 0.069731, 0.090707, 0.130035, 0.166713, 0.198549, 0.25931, 0.310621, 0.405985, 0.484493, 0.626444, 0.740211, 0.941598, 1.101293, 1.671924, 2.337394" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123825, 0.002525967, 0.005677491, 0.009219255, 0.01276102, 0.02072166, 0.02868231, 0.04657507, 0.06446782, 0.1046845, 0.1449011, 0.2352941, 0.3256872, 0.732031, 1.216004");
          values ( \
            "0.00610161, 0.00735068, 0.01014982, 0.01644434, 0.0235194, 0.03059538, 0.04649961, 0.06240637, 0.09815882, 0.1339111, 0.2142695, 0.2946279, 0.4752453, 0.6558628, 1.467792, 2.434835", \
            "0.00610171, 0.0073504, 0.01014986, 0.01644436, 0.02352069, 0.03059679, 0.04650179, 0.06240762, 0.09815697, 0.1339098, 0.2142687, 0.2946272, 0.475245, 0.6558625, 1.467793, 2.434834", \
            "0.00945971, 0.01009579, 0.01192507, 0.01702197, 0.02352616, 0.03059696, 0.04650222, 0.06240854, 0.09816024, 0.1339111, 0.2142672, 0.2946256, 0.4752438, 0.6558616, 1.467792, 2.434834", \
            "0.01311112, 0.01420886, 0.01636993, 0.02016384, 0.02558143, 0.03163917, 0.04652202, 0.06240916, 0.0981609, 0.1339137, 0.2142694, 0.2946272, 0.4752422, 0.6558601, 1.467791, 2.434834", \
            "0.01608795, 0.01740472, 0.01996324, 0.02444824, 0.02895076, 0.0342657, 0.0478216, 0.0626585, 0.0981664, 0.1339136, 0.214272, 0.2946292, 0.4752418, 0.6558588, 1.467791, 2.434834", \
            "0.0218078, 0.0235821, 0.027002, 0.0330265, 0.0384322, 0.0428792, 0.0539533, 0.0667757, 0.0990131, 0.1339142, 0.2142729, 0.2946291, 0.4752473, 0.6558622, 1.467789, 2.434832", \
            "0.0266663, 0.028829, 0.0330153, 0.0403346, 0.0467723, 0.052231, 0.062526, 0.0737005, 0.1029228, 0.1354023, 0.2142717, 0.2946314, 0.4752496, 0.6558651, 1.467785, 2.43483", \
            "0.0360153, 0.0388609, 0.044446, 0.0543061, 0.0629296, 0.0700963, 0.083311, 0.0943197, 0.1182343, 0.1461805, 0.2172657, 0.294718, 0.4752473, 0.6558715, 1.467786, 2.434825", \
            "0.044144, 0.047534, 0.0542118, 0.0661476, 0.0766658, 0.0854062, 0.1013358, 0.1143677, 0.1384206, 0.1627928, 0.2270948, 0.2991495, 0.475254, 0.6558624, 1.467794, 2.434822", \
            "0.0602697, 0.0645996, 0.0732363, 0.0888258, 0.1027945, 0.1145163, 0.1359385, 0.1532458, 0.1843698, 0.2098008, 0.2631904, 0.3250527, 0.4832885, 0.6563284, 1.467809, 2.434847", \
            "0.0747385, 0.0797964, 0.0899555, 0.1084424, 0.1251332, 0.1392513, 0.1652774, 0.1863925, 0.2240674, 0.2543473, 0.3095166, 0.3635957, 0.5066163, 0.667454, 1.467808, 2.434868", \
            "0.1045162, 0.1107852, 0.1235358, 0.1470968, 0.1686238, 0.1869742, 0.221223, 0.249401, 0.300057, 0.340406, 0.412087, 0.4701, 0.589746, 0.727735, 1.469286, 2.434891", \
            "0.132277, 0.139393, 0.15404, 0.181503, 0.206828, 0.228545, 0.269301, 0.303085, 0.364445, 0.41368, 0.500611, 0.569836, 0.695115, 0.815913, 1.495725, 2.435011" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123825, 0.002525967, 0.005677491, 0.009219255, 0.01276102, 0.02072166, 0.02868231, 0.04657507, 0.06446782, 0.1046845, 0.1449011, 0.2352941, 0.3256872, 0.732031, 1.216004");
          values ( \
            "0.00903162, 0.00990663, 0.01173956, 0.01552232, 0.01956567, 0.02353219, 0.03234945, 0.04111622, 0.06076452, 0.08038563, 0.1244591, 0.1685196, 0.267539, 0.3665524, 0.8116329, 1.341736", \
            "0.01156103, 0.01239447, 0.01420248, 0.01803805, 0.02215118, 0.02616967, 0.03505682, 0.04386197, 0.06355427, 0.08319691, 0.127293, 0.171364, 0.270394, 0.3694122, 0.8144998, 1.344605", \
            "0.01674451, 0.01793097, 0.02021107, 0.02413094, 0.02825278, 0.03230429, 0.04126567, 0.05012391, 0.06988485, 0.08956535, 0.1337043, 0.1777959, 0.2768479, 0.3758762, 0.8209786, 1.351089", \
            "0.02070799, 0.0223017, 0.02536529, 0.03073345, 0.03539032, 0.03942185, 0.04838948, 0.05727008, 0.07707588, 0.09678508, 0.1409579, 0.1850685, 0.2841414, 0.3831796, 0.8282975, 1.358413", \
            "0.02381973, 0.02576265, 0.0295013, 0.03605541, 0.04178441, 0.04654561, 0.05559951, 0.06447791, 0.08429861, 0.1040268, 0.1482267, 0.1923493, 0.2914389, 0.3904855, 0.8356169, 1.365737", \
            "0.02921413, 0.03180743, 0.03682053, 0.04564913, 0.05337483, 0.05978563, 0.07146943, 0.08092393, 0.1007225, 0.1204557, 0.1646828, 0.2088275, 0.3079376, 0.4069997, 0.8521536, 1.382282", \
            "0.0333687, 0.0364882, 0.0425443, 0.0532766, 0.0627066, 0.0705383, 0.0847949, 0.0963261, 0.1172568, 0.1369683, 0.1811877, 0.2253382, 0.3244572, 0.4235265, 0.8686966, 1.398831", \
            "0.0405181, 0.04457, 0.0524902, 0.0666879, 0.0792954, 0.0898245, 0.1090406, 0.124566, 0.1522774, 0.1744284, 0.2186217, 0.2627409, 0.3618542, 0.4609228, 0.9060853, 1.436222", \
            "0.046015, 0.0508056, 0.0601968, 0.0771589, 0.0923477, 0.1051021, 0.1284995, 0.147451, 0.1812576, 0.2081915, 0.2562186, 0.300276, 0.3993255, 0.4983713, 0.9434998, 1.473632", \
            "0.0554509, 0.0615351, 0.0735191, 0.0953746, 0.1151642, 0.1319413, 0.1630195, 0.1884117, 0.2339142, 0.2701581, 0.3341703, 0.3849588, 0.4842274, 0.5831597, 1.028145, 1.558191", \
            "0.0626721, 0.0697692, 0.0837845, 0.1094969, 0.1329256, 0.1529036, 0.1901618, 0.22082, 0.2761214, 0.3203284, 0.3983943, 0.4601306, 0.5693936, 0.6681736, 1.112901, 1.642829", \
            "0.0750048, 0.0838433, 0.1013963, 0.1338813, 0.1637513, 0.1893893, 0.2376373, 0.2777443, 0.3509303, 0.4100363, 0.5150133, 0.5980663, 0.7439973, 0.8593573, 1.3047, 1.834332", \
            "0.08443, 0.094596, 0.114869, 0.15263, 0.187543, 0.217663, 0.274607, 0.322224, 0.409737, 0.480975, 0.608415, 0.70968, 0.887622, 1.027851, 1.496973, 2.026111" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123825, 0.002525967, 0.005677491, 0.009219255, 0.01276102, 0.02072166, 0.02868231, 0.04657507, 0.06446782, 0.1046845, 0.1449011, 0.2352941, 0.3256872, 0.732031, 1.216004");
          values ( \
            "0.00441482, 0.00534058, 0.00742109, 0.01209775, 0.01735349, 0.0226094, 0.03442187, 0.04623587, 0.07278938, 0.09934281, 0.1590254, 0.2187079, 0.3528533, 0.4869988, 1.090023, 1.80825", \
            "0.0044211, 0.00534092, 0.00742107, 0.01209762, 0.01735403, 0.02260958, 0.03442362, 0.04623697, 0.0727883, 0.09934198, 0.1590249, 0.2187075, 0.3528531, 0.4869986, 1.090022, 1.80825", \
            "0.00745736, 0.00806757, 0.00927298, 0.01284128, 0.01751761, 0.02260984, 0.03442361, 0.04623736, 0.072792, 0.09934464, 0.1590233, 0.218706, 0.3528524, 0.486998, 1.090022, 1.80825", \
            "0.01052889, 0.01139761, 0.01308055, 0.016023, 0.01972117, 0.02398487, 0.03466315, 0.04623763, 0.07279054, 0.099345, 0.1590269, 0.2187085, 0.352851, 0.4869965, 1.090021, 1.80825", \
            "0.01328244, 0.0143429, 0.01636907, 0.01997517, 0.02318579, 0.0267655, 0.036256, 0.0468686, 0.072794, 0.0993442, 0.1590264, 0.2187107, 0.3528513, 0.4869955, 1.090022, 1.808249", \
            "0.0187116, 0.0201675, 0.0229211, 0.0276881, 0.0318879, 0.0354545, 0.042832, 0.0516129, 0.074415, 0.0995216, 0.1590269, 0.2187102, 0.3528593, 0.4870025, 1.090018, 1.808248", \
            "0.0234249, 0.0252304, 0.0286417, 0.0345005, 0.0395685, 0.0438069, 0.0517219, 0.0589909, 0.0790301, 0.1020142, 0.1590291, 0.2187119, 0.3528633, 0.4870071, 1.090015, 1.808246", \
            "0.0326215, 0.03508, 0.0397517, 0.0478002, 0.0547027, 0.0603701, 0.0706858, 0.0791531, 0.095511, 0.1143131, 0.1641412, 0.2196636, 0.35286, 0.4870062, 1.090028, 1.808239", \
            "0.040684, 0.0436689, 0.0493812, 0.0592941, 0.0678247, 0.0748238, 0.0874073, 0.0975645, 0.1160383, 0.1320789, 0.1756339, 0.2263059, 0.3530358, 0.487006, 1.090039, 1.808251", \
            "0.0567648, 0.0607079, 0.068305, 0.0816556, 0.0932862, 0.1028673, 0.1200926, 0.1338213, 0.1581644, 0.1777548, 0.2145452, 0.2557507, 0.3661405, 0.4898901, 1.090041, 1.808275", \
            "0.0712319, 0.0759325, 0.0850445, 0.1011837, 0.1153463, 0.1271093, 0.1483584, 0.165309, 0.1951225, 0.2187591, 0.2611374, 0.2970198, 0.3933006, 0.50601, 1.090042, 1.808302", \
            "0.1010182, 0.1070031, 0.1187499, 0.1399009, 0.1587288, 0.174464, 0.203208, 0.226355, 0.267205, 0.299246, 0.355382, 0.400104, 0.482948, 0.574405, 1.097492, 1.808267", \
            "0.128763, 0.135666, 0.149425, 0.174503, 0.197042, 0.216032, 0.250912, 0.279203, 0.329455, 0.369056, 0.437937, 0.492002, 0.588276, 0.668918, 1.135267, 1.809717" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123825, 0.002525967, 0.005677491, 0.009219255, 0.01276102, 0.02072166, 0.02868231, 0.04657507, 0.06446782, 0.1046845, 0.1449011, 0.2352941, 0.3256872, 0.732031, 1.216004");
          values ( \
            "0.007537618, 0.007662851, 0.007855306, 0.008075276, 0.00818817, 0.008249112, 0.008318399, 0.008352665, 0.008389045, 0.008405983, 0.008423257, 0.008431166, 0.008439657, 0.008442496, 0.008447474, 0.008454891", \
            "0.007333016, 0.007422394, 0.007579809, 0.007814995, 0.007969169, 0.008064911, 0.008185318, 0.008248864, 0.008319324, 0.00835386, 0.008389656, 0.008407165, 0.008424056, 0.008431696, 0.008442352, 0.00844289", \
            "0.007225277, 0.007271841, 0.00736568, 0.007540434, 0.007688366, 0.007798645, 0.007963222, 0.008062897, 0.008185761, 0.008249896, 0.00832018, 0.008354537, 0.008390453, 0.008406494, 0.008430351, 0.008442887", \
            "0.007235378, 0.007259609, 0.007314293, 0.007430152, 0.007544021, 0.007639883, 0.007802565, 0.00791461, 0.008066883, 0.008149891, 0.008250956, 0.008300884, 0.00835445, 0.008379283, 0.008417149, 0.008429009", \
            "0.007287599, 0.007298398, 0.0073269, 0.007400869, 0.007483639, 0.007560112, 0.007703613, 0.007812197, 0.007972635, 0.008072164, 0.008190953, 0.008252881, 0.008322046, 0.008354081, 0.008405147, 0.008418881", \
            "0.007464832, 0.007455159, 0.007444935, 0.007452699, 0.007482679, 0.007520042, 0.007609082, 0.007691937, 0.007839261, 0.007943024, 0.008085852, 0.008164599, 0.008257239, 0.008304459, 0.008379621, 0.008405002", \
            "0.00768152, 0.007656524, 0.00761792, 0.007577851, 0.007567385, 0.007573731, 0.007612871, 0.007663924, 0.00777642, 0.007869119, 0.008012076, 0.008100316, 0.008204432, 0.008261645, 0.008355617, 0.008394866", \
            "0.008241016, 0.008188695, 0.008098887, 0.007973234, 0.007892094, 0.007842753, 0.007788924, 0.007773893, 0.007793558, 0.007837524, 0.007938476, 0.00801822, 0.008132692, 0.008195999, 0.008311765, 0.008358445", \
            "0.008853396, 0.008779017, 0.008646933, 0.008449856, 0.008310032, 0.008214496, 0.008081922, 0.008008817, 0.007939468, 0.007926015, 0.007959287, 0.008010193, 0.008088917, 0.008165544, 0.008282312, 0.008334833", \
            "0.01033134, 0.01021888, 0.01001057, 0.009678016, 0.009424076, 0.009238536, 0.008952361, 0.008764587, 0.008511424, 0.008372586, 0.008228518, 0.008181456, 0.008171979, 0.008194995, 0.008269005, 0.008311867", \
            "0.01187673, 0.01173561, 0.01146853, 0.01102522, 0.01067288, 0.01040754, 0.009984801, 0.009694547, 0.009273793, 0.009016594, 0.008695041, 0.008533446, 0.008380443, 0.008335572, 0.008318976, 0.008310759", \
            "0.01547977, 0.01529231, 0.01492827, 0.01429236, 0.01375774, 0.01333832, 0.01264187, 0.0121427, 0.01137828, 0.01087163, 0.0101615, 0.009741175, 0.009224309, 0.008966879, 0.008596983, 0.008463081", \
            "0.01915925, 0.01893888, 0.01850476, 0.01772498, 0.01704783, 0.01650203, 0.01556882, 0.01488161, 0.01380243, 0.01306466, 0.01198718, 0.01130884, 0.01041547, 0.009916535, 0.009079375, 0.008706591" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123825, 0.002525967, 0.005677491, 0.009219255, 0.01276102, 0.02072166, 0.02868231, 0.04657507, 0.06446782, 0.1046845, 0.1449011, 0.2352941, 0.3256872, 0.732031, 1.216004");
          values ( \
            "-0.002531338, -0.002402666, -0.002205832, -0.001992379, -0.001890024, -0.001836939, -0.0017784, -0.001750521, -0.001721614, -0.001708488, -0.001695104, -0.001689088, -0.001683091, -0.001680455, -0.001676713, -0.001675862", \
            "-0.002804999, -0.002700926, -0.00251398, -0.002254135, -0.002097877, -0.002006199, -0.001895988, -0.001840245, -0.001779744, -0.00175128, -0.001721912, -0.001708589, -0.001695189, -0.001689107, -0.001680445, -0.001678024", \
            "-0.002992754, -0.002930643, -0.002802436, -0.002575388, -0.002398516, -0.00227572, -0.002106061, -0.002009757, -0.001896314, -0.001839925, -0.001779201, -0.001750649, -0.001721579, -0.001708344, -0.00168905, -0.001683162", \
            "-0.003023609, -0.002986977, -0.002905268, -0.002737305, -0.002583228, -0.00246238, -0.002274601, -0.00215623, -0.002006382, -0.001926901, -0.001837677, -0.001794857, -0.001749639, -0.00172896, -0.001698446, -0.001688669", \
            "-0.002994656, -0.0029742, -0.002922864, -0.002803766, -0.002680114, -0.002573645, -0.002391722, -0.002266594, -0.002096361, -0.002001134, -0.001890178, -0.001834914, -0.001775982, -0.001748269, -0.001707363, -0.001694269", \
            "-0.00284746, -0.002849924, -0.002843925, -0.002802598, -0.002739167, -0.002672281, -0.0025336, -0.002420304, -0.002242123, -0.002129547, -0.001987715, -0.001912784, -0.001828429, -0.001788062, -0.001725964, -0.001705485", \
            "-0.002648759, -0.002668, -0.002693801, -0.002707614, -0.002690425, -0.002658777, -0.002571108, -0.002484411, -0.002326091, -0.002214101, -0.002059933, -0.001973025, -0.001871684, -0.001821495, -0.001742357, -0.001715799", \
            "-0.002113479, -0.002162087, -0.002243844, -0.002352241, -0.002414283, -0.002445245, -0.002460956, -0.002441783, -0.002364557, -0.002285264, -0.002147896, -0.002056968, -0.001939755, -0.001876555, -0.001771221, -0.001733707", \
            "-0.00151544, -0.001587774, -0.00171483, -0.001900796, -0.002026941, -0.002108664, -0.002210404, -0.002254459, -0.002268344, -0.002239988, -0.002153503, -0.002079795, -0.001969541, -0.00190525, -0.001789056, -0.001746012", \
            "-5.638098e-05, -0.0001688855, -0.000376614, -0.0007075416, -0.0009570511, -0.001136323, -0.001403819, -0.001571331, -0.001779863, -0.001878738, -0.00195386, -0.001959612, -0.001923878, -0.001885793, -0.001792939, -0.001751104", \
            "0.001478078, 0.001335758, 0.001066373, 0.0006185321, 0.0002640304, -8.462735e-07, -0.0004154461, -0.0006925954, -0.001078172, -0.001301186, -0.001554822, -0.00166514, -0.001749139, -0.0017664, -0.001748606, -0.001726934", \
            "0.005067914, 0.00487713, 0.004505895, 0.003856943, 0.003311184, 0.002883108, 0.002175596, 0.001674663, 0.00092359, 0.0004397644, -0.0002136746, -0.0005834085, -0.00100912, -0.001210903, -0.001492375, -0.001572653", \
            "0.008740779, 0.008515639, 0.008070887, 0.007271927, 0.006577477, 0.006017613, 0.005060804, 0.004359232, 0.003272342, 0.002543312, 0.001507487, 0.0008759563, 7.498681e-05, -0.0003516075, -0.001051087, -0.001291694" );
        }
      }
    }
  }
}
