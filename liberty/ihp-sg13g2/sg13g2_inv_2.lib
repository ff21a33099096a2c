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
    index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.02072125, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.2352865, 0.3256761, 0.732003, 1.216019");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.02072125, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.2352865, 0.3256761, 0.732003, 1.216019");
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
      max_capacitance : 1.21602;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.02072125, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.2352865, 0.3256761, 0.732003, 1.216019");
          values ( \
            "0.00988611, 0.01096844, 0.01325453, 0.01801172, 0.0231084, 0.02810564, 0.03920339, 0.05022845, 0.07492342, 0.09958113, 0.1549541, 0.2103062, 0.3346443, 0.4590694, 1.018113, 1.683996", \
            "0.01236831, 0.01337493, 0.01558216, 0.02034106, 0.02549566, 0.03054668, 0.04172419, 0.05279775, 0.07755321, 0.102239, 0.1576455, 0.2130144, 0.3373988, 0.4618108, 1.020908, 1.686501", \
            "0.01759498, 0.01896122, 0.02154174, 0.02614476, 0.03126404, 0.03632506, 0.04756498, 0.05869441, 0.08353135, 0.1082657, 0.1637307, 0.2191298, 0.3435632, 0.4679804, 1.027123, 1.692855", \
            "0.0213012, 0.02312635, 0.02663284, 0.03278635, 0.03807444, 0.04309904, 0.05431978, 0.06546298, 0.09034418, 0.1151104, 0.170621, 0.226046, 0.3505174, 0.4749431, 1.03412, 1.700104", \
            "0.0241088, 0.02632082, 0.03058002, 0.03805641, 0.04461521, 0.04999961, 0.06118051, 0.07231171, 0.09720031, 0.1219899, 0.1775279, 0.2329728, 0.3574714, 0.4819079, 1.041112, 1.707018", \
            "0.02877613, 0.03168483, 0.03733023, 0.04731783, 0.05609213, 0.06339863, 0.07677673, 0.08795943, 0.1128235, 0.1376151, 0.1931895, 0.2486566, 0.3731916, 0.4976507, 1.056897, 1.722942", \
            "0.0322149, 0.0356695, 0.0424108, 0.0544543, 0.0651017, 0.0739771, 0.0902091, 0.1034023, 0.1285539, 0.1533315, 0.2089065, 0.2643872, 0.3889356, 0.5134087, 1.072686, 1.738713", \
            "0.0378071, 0.0422102, 0.0508626, 0.0665393, 0.0806023, 0.0924193, 0.1141075, 0.1317234, 0.1633404, 0.1890021, 0.2445528, 0.3000266, 0.4245901, 0.5490642, 1.108367, 1.774464", \
            "0.041797, 0.0469372, 0.0570791, 0.0755924, 0.0923579, 0.1065496, 0.1327745, 0.1541517, 0.1925122, 0.2232462, 0.2803126, 0.335773, 0.460291, 0.5847905, 1.144076, 1.810178", \
            "0.0479222, 0.0543504, 0.0670852, 0.0905535, 0.1120388, 0.1304108, 0.1647837, 0.1931172, 0.2442851, 0.2853118, 0.3582085, 0.4166587, 0.5412001, 0.6656377, 1.224843, 1.890903", \
            "0.0518987, 0.0593229, 0.0740842, 0.1014191, 0.1265963, 0.1482379, 0.1890108, 0.2229073, 0.2846305, 0.3343709, 0.4228004, 0.4931516, 0.6221996, 0.7466236, 1.305737, 1.971706", \
            "0.0570113, 0.0661505, 0.0844273, 0.1185143, 0.1501463, 0.1775083, 0.2294953, 0.2731553, 0.3537243, 0.4194753, 0.5372963, 0.6311843, 0.7972173, 0.9296313, 1.488699, 2.154466", \
            "0.059295, 0.069731, 0.090706, 0.130034, 0.166712, 0.198547, 0.259307, 0.310617, 0.40598, 0.484487, 0.626435, 0.7402, 0.941583, 1.101275, 1.671886, 2.337415" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.02072125, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.2352865, 0.3256761, 0.732003, 1.216019");
          values ( \
            "0.0061062, 0.00735063, 0.01014977, 0.01644419, 0.02351911, 0.03059495, 0.04649879, 0.06240519, 0.09815539, 0.1339076, 0.2142629, 0.2946185, 0.4752258, 0.6558394, 1.467734, 2.434852", \
            "0.00610596, 0.00735032, 0.01014981, 0.01644422, 0.02352039, 0.03059636, 0.04650096, 0.06240645, 0.09815477, 0.1339065, 0.2142627, 0.2946185, 0.475226, 0.6558392, 1.467734, 2.434856", \
            "0.00945899, 0.0100958, 0.01192504, 0.01702185, 0.02352603, 0.03059653, 0.04650144, 0.06240737, 0.09815803, 0.1339077, 0.2142612, 0.294617, 0.4752255, 0.6558393, 1.467734, 2.434861", \
            "0.01310877, 0.0142077, 0.01636988, 0.02016374, 0.02558116, 0.03163884, 0.04652117, 0.06240799, 0.0981586, 0.1339088, 0.2142634, 0.2946186, 0.4752255, 0.6558379, 1.467734, 2.43486", \
            "0.01608407, 0.01740463, 0.01996328, 0.02444825, 0.02895054, 0.0342654, 0.0478209, 0.0626574, 0.0981642, 0.1339102, 0.2142661, 0.2946206, 0.4752264, 0.6558368, 1.467735, 2.434855", \
            "0.0218019, 0.0235817, 0.0270019, 0.0330265, 0.038432, 0.042879, 0.0539526, 0.0667746, 0.0990109, 0.1339108, 0.214267, 0.2946205, 0.4752319, 0.65584, 1.467732, 2.434859", \
            "0.0266584, 0.0288286, 0.0330151, 0.0403345, 0.0467721, 0.0522307, 0.0625255, 0.0736995, 0.1029208, 0.1353992, 0.2142658, 0.2946228, 0.4752343, 0.6558428, 1.467729, 2.434852", \
            "0.0360077, 0.0388618, 0.0444458, 0.0543059, 0.0629293, 0.070096, 0.0833105, 0.0943189, 0.1182327, 0.1461778, 0.2172602, 0.2947094, 0.4752319, 0.6558492, 1.467731, 2.434855", \
            "0.0441373, 0.0475322, 0.0542118, 0.0661473, 0.0766655, 0.0854058, 0.101335, 0.1143668, 0.1384191, 0.1627903, 0.2270897, 0.2991414, 0.4752383, 0.6558411, 1.467737, 2.434852", \
            "0.0602639, 0.0645994, 0.0732362, 0.0888254, 0.102794, 0.1145156, 0.1359376, 0.1532446, 0.184368, 0.2097987, 0.2631878, 0.3250456, 0.4832736, 0.6563066, 1.467753, 2.434878", \
            "0.0747334, 0.0797969, 0.0899553, 0.1084421, 0.1251326, 0.1392505, 0.1652762, 0.1863911, 0.2240654, 0.2543451, 0.3095126, 0.3635894, 0.5066035, 0.667433, 1.467753, 2.434897", \
            "0.1045115, 0.1107853, 0.123536, 0.1470972, 0.1686226, 0.1869731, 0.221222, 0.249399, 0.300054, 0.340403, 0.412082, 0.470094, 0.589736, 0.727717, 1.469232, 2.43493", \
            "0.132274, 0.139393, 0.15404, 0.181503, 0.206827, 0.228543, 0.269299, 0.303083, 0.364441, 0.413675, 0.500605, 0.569828, 0.695105, 0.815897, 1.495674, 2.43504" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.02072125, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.2352865, 0.3256761, 0.732003, 1.216019");
          values ( \
            "0.00903219, 0.00990662, 0.01173953, 0.01552224, 0.0195655, 0.02353194, 0.03234899, 0.04111555, 0.060763, 0.08038383, 0.1244556, 0.1685131, 0.2674965, 0.3665277, 0.8115366, 1.3414", \
            "0.01156079, 0.01239446, 0.01420246, 0.01803797, 0.02215104, 0.02616943, 0.03505636, 0.0438613, 0.06355303, 0.08319511, 0.1272898, 0.1713593, 0.2703705, 0.3693956, 0.8144409, 1.344251", \
            "0.0167443, 0.01793097, 0.02021103, 0.02413086, 0.02825262, 0.03230404, 0.04126521, 0.05012323, 0.06988365, 0.08956345, 0.133701, 0.1777912, 0.2768353, 0.3758641, 0.8209373, 1.35092", \
            "0.0207078, 0.02230168, 0.02536525, 0.03073334, 0.03539015, 0.0394216, 0.04838898, 0.05726938, 0.07707468, 0.09678328, 0.1409546, 0.1850637, 0.284133, 0.3831675, 0.8282639, 1.358392", \
            "0.02381968, 0.02576254, 0.02950125, 0.03605531, 0.04178431, 0.04654531, 0.05559901, 0.06447721, 0.08429731, 0.1040249, 0.1482235, 0.1923446, 0.2914304, 0.3904734, 0.8355863, 1.365674", \
            "0.02921433, 0.03180743, 0.03682043, 0.04564893, 0.05337453, 0.05978523, 0.07146883, 0.08092333, 0.1007213, 0.1204539, 0.1646795, 0.2088228, 0.3079292, 0.4069876, 0.852123, 1.382293", \
            "0.0333692, 0.0364881, 0.0425442, 0.0532764, 0.0627062, 0.0705379, 0.0847943, 0.0963253, 0.1172555, 0.1369665, 0.1811845, 0.2253334, 0.3244487, 0.4235143, 0.868666, 1.398827", \
            "0.0405205, 0.04457, 0.0524901, 0.0666876, 0.079295, 0.0898239, 0.109039, 0.1245649, 0.1522759, 0.1744265, 0.2186184, 0.2627362, 0.3618458, 0.4609107, 0.9060543, 1.436239", \
            "0.0460172, 0.0508054, 0.0601966, 0.0771586, 0.0923471, 0.1051014, 0.1284985, 0.1474497, 0.1812559, 0.2081892, 0.2562153, 0.3002713, 0.3993169, 0.4983592, 0.9434688, 1.473649", \
            "0.0554527, 0.061535, 0.0735189, 0.0953741, 0.1151634, 0.1319403, 0.1630181, 0.1884099, 0.2339116, 0.2701551, 0.3341662, 0.3849539, 0.484219, 0.5831477, 1.028115, 1.558207", \
            "0.0626736, 0.0697692, 0.0837843, 0.1094964, 0.1329248, 0.1529025, 0.1901601, 0.2208178, 0.2761182, 0.3203247, 0.3983892, 0.4601246, 0.5693856, 0.6681616, 1.11287, 1.642845", \
            "0.0750061, 0.0838433, 0.1013963, 0.1338803, 0.1637493, 0.1893873, 0.2376353, 0.2777413, 0.3509263, 0.4100313, 0.5150063, 0.5980583, 0.7439863, 0.8593443, 1.304669, 1.834348", \
            "0.084431, 0.094596, 0.114868, 0.152629, 0.187542, 0.217661, 0.274604, 0.32222, 0.409732, 0.480969, 0.608406, 0.70967, 0.887611, 1.027836, 1.496942, 2.026127" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.02072125, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.2352865, 0.3256761, 0.732003, 1.216019");
          values ( \
            "0.00441486, 0.00534057, 0.00742106, 0.01209764, 0.01735327, 0.02260908, 0.03442125, 0.04623496, 0.07278746, 0.0993403, 0.1590208, 0.2187013, 0.3528402, 0.4869818, 1.089981, 1.808268", \
            "0.00442142, 0.00534091, 0.00742104, 0.01209751, 0.01735386, 0.02260926, 0.03442301, 0.04623607, 0.07278668, 0.09933957, 0.1590205, 0.2187011, 0.3528402, 0.4869818, 1.08998, 1.808268", \
            "0.00745777, 0.00806756, 0.00927315, 0.01284119, 0.01751728, 0.02260952, 0.03442299, 0.04623643, 0.07279028, 0.09934214, 0.1590189, 0.2186995, 0.3528399, 0.4869816, 1.08998, 1.80827", \
            "0.01052929, 0.01139757, 0.01308053, 0.01602292, 0.019721, 0.02398462, 0.03466256, 0.0462367, 0.07278883, 0.0993425, 0.1590225, 0.2187021, 0.3528397, 0.4869801, 1.08998, 1.808269", \
            "0.0132827, 0.01434193, 0.01636899, 0.01997507, 0.02318572, 0.0267653, 0.0362555, 0.0468678, 0.0727921, 0.0993418, 0.1590221, 0.2187043, 0.3528399, 0.4869791, 1.08998, 1.808265", \
            "0.0187121, 0.0201675, 0.0229211, 0.0276881, 0.0318877, 0.0354544, 0.0428316, 0.0516123, 0.0744134, 0.0995193, 0.1590226, 0.2187038, 0.3528479, 0.4869861, 1.089977, 1.808269", \
            "0.0234265, 0.0252303, 0.0286416, 0.0345003, 0.0395683, 0.0438067, 0.0517215, 0.0589904, 0.0790283, 0.102012, 0.1590247, 0.2187055, 0.3528519, 0.4869906, 1.089973, 1.808262", \
            "0.032619, 0.03508, 0.0397517, 0.0478, 0.0547024, 0.0603697, 0.0706858, 0.0791526, 0.0955099, 0.1143112, 0.1641374, 0.2196574, 0.3528486, 0.4869899, 1.089986, 1.808262", \
            "0.0406818, 0.0436687, 0.0493811, 0.0592939, 0.0678245, 0.0748234, 0.0874067, 0.0975637, 0.1160389, 0.1320773, 0.1756304, 0.2263003, 0.3530235, 0.4869897, 1.089998, 1.808274", \
            "0.056763, 0.0607079, 0.0683049, 0.0816553, 0.0932858, 0.1028668, 0.1200918, 0.1338203, 0.158163, 0.1777531, 0.2145425, 0.2557459, 0.3661301, 0.4898745, 1.09, 1.808298", \
            "0.0712305, 0.0759324, 0.0850445, 0.1011833, 0.1153458, 0.1271087, 0.1483574, 0.1653079, 0.19512, 0.2187571, 0.261134, 0.2970149, 0.3932909, 0.505996, 1.090001, 1.808324", \
            "0.1010163, 0.1070031, 0.1187501, 0.1399003, 0.1587275, 0.174463, 0.203207, 0.226354, 0.267203, 0.299243, 0.355378, 0.400099, 0.482942, 0.574393, 1.097452, 1.808288", \
            "0.128762, 0.135666, 0.149425, 0.174503, 0.197042, 0.216031, 0.25091, 0.279201, 0.329452, 0.369052, 0.437933, 0.491996, 0.588264, 0.668908, 1.135229, 1.809725" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.02072125, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.2352865, 0.3256761, 0.732003, 1.216019");
          values ( \
            "0.007540171, 0.007662858, 0.007855157, 0.00807526, 0.008188138, 0.008249064, 0.008318393, 0.008352702, 0.008388506, 0.008408588, 0.00842394, 0.008431367, 0.008415922, 0.008434425, 0.008421753, 0.008445273", \
            "0.00733689, 0.007422389, 0.007579792, 0.007814979, 0.007969137, 0.008064863, 0.008185313, 0.008248781, 0.008319265, 0.008353825, 0.008390339, 0.008406166, 0.008408721, 0.008428425, 0.00842143, 0.008457271", \
            "0.007226895, 0.007271847, 0.007365674, 0.007540418, 0.007688214, 0.007798597, 0.007963216, 0.008062934, 0.008185822, 0.00824986, 0.008319663, 0.008354738, 0.008385918, 0.008405623, 0.008421429, 0.008253269", \
            "0.007235616, 0.007259856, 0.007314288, 0.007430136, 0.007543989, 0.007639955, 0.007802559, 0.007914647, 0.008066824, 0.008149856, 0.008251639, 0.008301085, 0.008353515, 0.008379612, 0.008413027, 0.008395391", \
            "0.00728756, 0.007298381, 0.007326907, 0.007400853, 0.007483608, 0.007560184, 0.007703607, 0.007812234, 0.007972576, 0.008072249, 0.008190436, 0.008253083, 0.008322312, 0.00835441, 0.008403425, 0.008349262", \
            "0.007464157, 0.007455154, 0.007444942, 0.007452683, 0.007482767, 0.007519994, 0.007609076, 0.007691974, 0.007839201, 0.007943229, 0.008085335, 0.0081648, 0.008257504, 0.008304788, 0.008379099, 0.008395383", \
            "0.007680558, 0.007656519, 0.007617927, 0.007577835, 0.007567353, 0.007573683, 0.007612985, 0.007663961, 0.007776481, 0.007868964, 0.008012759, 0.008099318, 0.008204697, 0.008261974, 0.008355095, 0.008361248", \
            "0.008239993, 0.008188798, 0.008098881, 0.007973218, 0.007892182, 0.007842705, 0.007788919, 0.00777393, 0.007793499, 0.007837489, 0.007939159, 0.008018421, 0.008132957, 0.008196328, 0.008312443, 0.008360827", \
            "0.008852577, 0.008778916, 0.008646964, 0.008449961, 0.00831, 0.008214448, 0.008081916, 0.008008853, 0.007939408, 0.00792598, 0.00795997, 0.008009194, 0.008089182, 0.008165873, 0.00828299, 0.008337215", \
            "0.01033077, 0.01021889, 0.01001048, 0.009678001, 0.009424164, 0.009238488, 0.008952356, 0.008764504, 0.008511485, 0.00837255, 0.008228, 0.008180457, 0.008172244, 0.008194123, 0.008269683, 0.008302249", \
            "0.01187625, 0.01173562, 0.01146856, 0.0110252, 0.01067285, 0.01040749, 0.009984796, 0.009694464, 0.009273854, 0.009016559, 0.008694524, 0.008533646, 0.008379508, 0.0083359, 0.008318454, 0.008313141", \
            "0.01547953, 0.01529231, 0.0149283, 0.01429235, 0.01375771, 0.0133384, 0.01264199, 0.01214261, 0.01137835, 0.0108716, 0.01016218, 0.009740176, 0.009224288, 0.008967206, 0.00859766, 0.008465463", \
            "0.019159, 0.01893888, 0.01850479, 0.01772496, 0.0170478, 0.0165021, 0.01556893, 0.01488164, 0.01380249, 0.01306463, 0.01198666, 0.01130904, 0.01041574, 0.009916859, 0.009078851, 0.008708973" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.02072125, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.2352865, 0.3256761, 0.732003, 1.216019");
          values ( \
            "-0.002530874, -0.002402654, -0.002205844, -0.001992379, -0.001890024, -0.001836939, -0.0017784, -0.001750521, -0.001721086, -0.001708488, -0.001694384, -0.001689004, -0.001673815, -0.001678055, -0.001691245, -0.001627491", \
            "-0.002805015, -0.002700926, -0.00251398, -0.002254135, -0.002098945, -0.002006199, -0.001895976, -0.001840257, -0.001779732, -0.00175128, -0.001721912, -0.001708589, -0.001689993, -0.001688123, -0.001677001, -0.001666012", \
            "-0.002992794, -0.002930643, -0.002802448, -0.002575388, -0.002398996, -0.00227572, -0.002106061, -0.002009757, -0.001896326, -0.001839937, -0.001779201, -0.001750649, -0.001721039, -0.001708344, -0.001689194, -0.001666735", \
            "-0.003023613, -0.002986977, -0.002905268, -0.002737305, -0.002583228, -0.00246238, -0.002274613, -0.00215623, -0.00200661, -0.001926925, -0.001837653, -0.001794869, -0.001749651, -0.001728972, -0.001699706, -0.001689161", \
            "-0.002994708, -0.00297402, -0.002922864, -0.002803766, -0.002680342, -0.002573645, -0.002391734, -0.002266606, -0.002096373, -0.002001122, -0.00189019, -0.001834914, -0.001775994, -0.001748269, -0.001707363, -0.001692278", \
            "-0.002847487, -0.002849924, -0.002843925, -0.002802598, -0.002739179, -0.002672281, -0.002533588, -0.002420316, -0.002242123, -0.002129547, -0.001987739, -0.001912868, -0.001828429, -0.001788074, -0.001725976, -0.001705737", \
            "-0.002648739, -0.002668, -0.002693801, -0.002707614, -0.002690521, -0.002658777, -0.002571108, -0.002484411, -0.002326103, -0.002214101, -0.002059957, -0.001973025, -0.001871696, -0.001821495, -0.001742357, -0.00171532", \
            "-0.002113531, -0.002162075, -0.002243832, -0.002352241, -0.002414283, -0.002445245, -0.00246098, -0.002441783, -0.002364569, -0.002285264, -0.00214792, -0.002057088, -0.001939623, -0.001876663, -0.001771233, -0.001733707", \
            "-0.001515468, -0.001587774, -0.00171483, -0.001900796, -0.002026977, -0.002108652, -0.002210404, -0.002254459, -0.002268344, -0.002239988, -0.002153515, -0.002079771, -0.001969541, -0.00190525, -0.00178902, -0.001746001", \
            "-5.640493e-05, -0.0001688867, -0.0003766116, -0.0007075356, -0.0009570187, -0.001136293, -0.001403783, -0.001571367, -0.001779575, -0.00187869, -0.001953824, -0.001959612, -0.001923902, -0.001885805, -0.001792963, -0.001751104", \
            "0.00147805, 0.001335758, 0.001066377, 0.0006185405, 0.0002640244, -8.271959e-07, -0.0004154293, -0.0006925786, -0.001078149, -0.001301186, -0.00155481, -0.001665104, -0.001749067, -0.001766496, -0.00174857, -0.001726899", \
            "0.005067887, 0.004877106, 0.004505895, 0.003856955, 0.003311004, 0.002883132, 0.00217562, 0.001674699, 0.0009236272, 0.0004398016, -0.0002136074, -0.0005834061, -0.001009097, -0.001210891, -0.001492363, -0.001572629", \
            "0.008740763, 0.008515639, 0.008070887, 0.007271951, 0.006577489, 0.006017637, 0.00506084, 0.00435928, 0.00327239, 0.00254336, 0.001507583, 0.0008760115, 7.507403e-05, -0.0003515679, -0.001051063, -0.001291707" );
        }
      }
    }
  }
}
