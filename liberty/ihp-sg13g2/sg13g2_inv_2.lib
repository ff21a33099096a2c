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
    index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.07575628, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.5");
    index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.3256761, 0.732003, 0.918236, 2.167357, 5.11572");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.07575628, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.5");
    index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.3256761, 0.732003, 0.918236, 2.167357, 5.11572");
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
      rise_capacitance : 0.00536276;
      fall_capacitance : 0.00530769;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.734294;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.07575628, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.3256761, 0.732003, 0.918236, 2.167357, 5.11572");
          values ( \
            "0.00988611, 0.01096844, 0.01325453, 0.01801172, 0.0231084, 0.02810564, 0.05022845, 0.07492342, 0.09958113, 0.1549436, 0.2103062, 0.4590694, 1.018113, 1.274165, 2.993069, 7.050113", \
            "0.01236831, 0.01337493, 0.01558216, 0.02034106, 0.02549566, 0.03054668, 0.05279775, 0.07755321, 0.102239, 0.1576412, 0.2130144, 0.4618108, 1.020908, 1.276871, 2.995313, 7.052415", \
            "0.01759498, 0.01896122, 0.02154174, 0.02614476, 0.03126404, 0.03632506, 0.05869441, 0.08353135, 0.1082657, 0.1637307, 0.2191298, 0.4679804, 1.027123, 1.283225, 3.001379, 7.058472", \
            "0.0213012, 0.02312635, 0.02663284, 0.03278635, 0.03807449, 0.04309898, 0.06546298, 0.09034218, 0.1151104, 0.170621, 0.226046, 0.4749431, 1.03412, 1.290334, 3.00915, 7.065696", \
            "0.0241088, 0.02632082, 0.03058002, 0.03805641, 0.04461521, 0.04999961, 0.07231171, 0.09720031, 0.1219899, 0.1775279, 0.2329728, 0.4819079, 1.041112, 1.297312, 3.015773, 7.072859", \
            "0.02665507, 0.02924077, 0.03423857, 0.04303937, 0.05075947, 0.05719097, 0.08011377, 0.1049951, 0.129787, 0.1853471, 0.2408078, 0.4897774, 1.049005, 1.305257, 3.024107, 7.08088", \
            "0.02877613, 0.03168483, 0.03733023, 0.04731783, 0.05609233, 0.06339863, 0.08795943, 0.1128245, 0.1376151, 0.1931858, 0.2486542, 0.4976507, 1.056897, 1.313162, 3.032026, 7.088858", \
            "0.0322149, 0.0356695, 0.0424108, 0.0544543, 0.0651017, 0.0739771, 0.1034023, 0.1285539, 0.1533315, 0.2088951, 0.2643872, 0.5134087, 1.072686, 1.328955, 3.047674, 7.104759", \
            "0.0378071, 0.0422102, 0.0508626, 0.0665393, 0.0806042, 0.0924193, 0.1317234, 0.1633403, 0.1890021, 0.2445538, 0.3000229, 0.5490642, 1.108367, 1.364667, 3.08359, 7.140575", \
            "0.041797, 0.0469372, 0.0570791, 0.0755924, 0.0923579, 0.1065496, 0.1541517, 0.1925122, 0.2232462, 0.2803142, 0.335773, 0.5847905, 1.144076, 1.400378, 3.119259, 7.176353", \
            "0.0479222, 0.0543504, 0.0670852, 0.0905535, 0.1120396, 0.1304108, 0.1931172, 0.2442831, 0.2853118, 0.3582092, 0.4166584, 0.6656377, 1.224843, 1.481118, 3.200031, 7.257123", \
            "0.0518987, 0.0593229, 0.0740842, 0.1014191, 0.1265963, 0.1482379, 0.2229073, 0.2846305, 0.3343709, 0.422803, 0.4931516, 0.7466236, 1.305737, 1.561938, 3.280787, 7.337857", \
            "0.0549452, 0.0632984, 0.0799526, 0.1109191, 0.1395636, 0.1642771, 0.2502144, 0.3220404, 0.3803064, 0.4842464, 0.5669274, 0.8381584, 1.397177, 1.653328, 3.37204, 7.429059", \
            "0.0570113, 0.0661505, 0.0844273, 0.1185143, 0.1501483, 0.1775083, 0.2731553, 0.3537283, 0.4194753, 0.5373003, 0.6311813, 0.9296313, 1.488699, 1.744814, 3.463344, 7.520271", \
            "0.059295, 0.069731, 0.090706, 0.130034, 0.166712, 0.198547, 0.310617, 0.40598, 0.484487, 0.626428, 0.7402, 1.101275, 1.671886, 1.927935, 3.646082, 7.702772" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.07575628, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.3256761, 0.732003, 0.918236, 2.167357, 5.11572");
          values ( \
            "0.0061062, 0.00735063, 0.01014977, 0.01644419, 0.02351911, 0.03059495, 0.06240519, 0.09815539, 0.1339076, 0.214261, 0.2946185, 0.6558394, 1.467734, 1.839841, 4.335739, 10.22699", \
            "0.00610596, 0.00735032, 0.01014981, 0.01644422, 0.02352039, 0.03059636, 0.06240645, 0.09815477, 0.1339065, 0.214261, 0.2946185, 0.6558392, 1.467734, 1.839851, 4.335739, 10.22698", \
            "0.00945899, 0.0100958, 0.01192504, 0.01702185, 0.02352603, 0.03059653, 0.06240737, 0.09815803, 0.1339077, 0.2142612, 0.294617, 0.6558393, 1.467734, 1.839852, 4.335759, 10.22699", \
            "0.01310877, 0.0142077, 0.01636988, 0.02016374, 0.02558158, 0.03163974, 0.06240799, 0.0981609, 0.1339088, 0.2142634, 0.2946186, 0.6558379, 1.467734, 1.839848, 4.335763, 10.22698", \
            "0.01608407, 0.01740463, 0.01996328, 0.02444825, 0.02895054, 0.0342654, 0.0626574, 0.0981642, 0.1339102, 0.2142661, 0.2946206, 0.6558368, 1.467735, 1.839848, 4.335758, 10.22698", \
            "0.01908438, 0.0206414, 0.0236428, 0.0289881, 0.0336427, 0.0382378, 0.064248, 0.0981681, 0.1339146, 0.2142698, 0.2946229, 0.6558342, 1.467734, 1.839849, 4.335764, 10.22699", \
            "0.0218019, 0.0235817, 0.0270019, 0.0330265, 0.038435, 0.0428803, 0.0667746, 0.0990153, 0.1339108, 0.2142688, 0.2946238, 0.65584, 1.467732, 1.839847, 4.335762, 10.22698", \
            "0.0266584, 0.0288286, 0.0330151, 0.0403345, 0.0467721, 0.0522307, 0.0736995, 0.1029208, 0.1353992, 0.2142813, 0.2946228, 0.6558428, 1.467729, 1.839843, 4.335751, 10.22698", \
            "0.0360077, 0.0388618, 0.0444458, 0.0543059, 0.0629254, 0.070096, 0.0943189, 0.1182396, 0.1461778, 0.2172678, 0.2947186, 0.6558492, 1.467731, 1.839846, 4.335762, 10.22698", \
            "0.0441373, 0.0475322, 0.0542118, 0.0661473, 0.0766655, 0.0854058, 0.1143668, 0.1384191, 0.1627903, 0.2271098, 0.2991414, 0.6558411, 1.467737, 1.839857, 4.33574, 10.22699", \
            "0.0602639, 0.0645994, 0.0732362, 0.0888254, 0.1027915, 0.1145156, 0.1532446, 0.1843569, 0.2097987, 0.2631912, 0.3250556, 0.6563064, 1.467753, 1.839878, 4.335747, 10.22698", \
            "0.0747334, 0.0797969, 0.0899553, 0.1084421, 0.1251326, 0.1392505, 0.1863911, 0.2240654, 0.2543451, 0.3095073, 0.3635894, 0.667433, 1.467753, 1.839905, 4.33577, 10.22697", \
            "0.0899829, 0.0957051, 0.1072797, 0.1284985, 0.1477753, 0.1641609, 0.2194644, 0.2639612, 0.2994344, 0.363004, 0.415469, 0.692879, 1.467757, 1.83995, 4.335789, 10.22696", \
            "0.1045115, 0.1107853, 0.123536, 0.1470972, 0.1686239, 0.1869731, 0.249399, 0.300034, 0.340403, 0.412094, 0.470081, 0.727717, 1.469232, 1.839906, 4.335807, 10.22692", \
            "0.132274, 0.139393, 0.15404, 0.181503, 0.206827, 0.228543, 0.303083, 0.364441, 0.413675, 0.500587, 0.569828, 0.815897, 1.495674, 1.847344, 4.335779, 10.227" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.07575628, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.3256761, 0.732003, 0.918236, 2.167357, 5.11572");
          values ( \
            "0.00903219, 0.00990662, 0.01173953, 0.01552224, 0.0195655, 0.02353194, 0.04111555, 0.060763, 0.08038383, 0.1244494, 0.1685131, 0.3665277, 0.8115366, 1.015245, 2.383514, 5.612894", \
            "0.01156079, 0.01239446, 0.01420246, 0.01803797, 0.02215104, 0.02616943, 0.0438613, 0.06355303, 0.08319511, 0.1272883, 0.1713593, 0.3693956, 0.8144409, 1.01821, 2.385821, 5.615247", \
            "0.0167443, 0.01793097, 0.02021103, 0.02413086, 0.02825262, 0.03230404, 0.05012323, 0.06988365, 0.08956345, 0.133701, 0.1777912, 0.3758641, 0.8209373, 1.024829, 2.392547, 5.621961", \
            "0.0207078, 0.02230168, 0.02536525, 0.03073334, 0.03539015, 0.03942179, 0.05726938, 0.07707238, 0.09678328, 0.1409546, 0.1850637, 0.3831675, 0.8282639, 1.03222, 2.400392, 5.629483", \
            "0.02381968, 0.02576254, 0.02950125, 0.03605531, 0.04178431, 0.04654531, 0.06447721, 0.08429731, 0.1040249, 0.1482205, 0.1923446, 0.3904734, 0.8355863, 1.039537, 2.407515, 5.636917", \
            "0.02672867, 0.02901627, 0.03342807, 0.04117657, 0.04794947, 0.05357227, 0.07267617, 0.09249377, 0.1122269, 0.1564437, 0.2005757, 0.3987288, 0.8438537, 1.047836, 2.416028, 5.645258", \
            "0.02921433, 0.03180743, 0.03682043, 0.04564893, 0.05337443, 0.05978553, 0.08092333, 0.100721, 0.1204539, 0.1646782, 0.2088169, 0.4069876, 0.852123, 1.056114, 2.424314, 5.653573", \
            "0.0333692, 0.0364881, 0.0425442, 0.0532764, 0.0627062, 0.0705379, 0.0963253, 0.1172555, 0.1369665, 0.1811821, 0.2253334, 0.4235143, 0.868666, 1.072662, 2.44078, 5.670181", \
            "0.0405205, 0.04457, 0.0524901, 0.0666876, 0.079295, 0.0898239, 0.1245649, 0.1522756, 0.1744265, 0.2186179, 0.2627362, 0.4609107, 0.9060543, 1.110057, 2.47828, 5.707638", \
            "0.0460172, 0.0508054, 0.0601966, 0.0771586, 0.0923471, 0.1051014, 0.1474497, 0.1812559, 0.2081892, 0.2562152, 0.3002713, 0.4983592, 0.9434688, 1.14747, 2.515672, 5.745075", \
            "0.0554527, 0.061535, 0.0735189, 0.0953741, 0.1151618, 0.1319403, 0.1884099, 0.2339146, 0.2701551, 0.3341659, 0.3849494, 0.5831477, 1.028115, 1.232063, 2.600211, 5.829587", \
            "0.0626736, 0.0697692, 0.0837843, 0.1094964, 0.1329248, 0.1529025, 0.2208178, 0.2761182, 0.3203247, 0.3983926, 0.4601246, 0.6681616, 1.11287, 1.316722, 2.684785, 5.914109", \
            "0.0693434, 0.0773801, 0.0933004, 0.1226505, 0.149535, 0.1725449, 0.2513918, 0.3162064, 0.3683024, 0.4605154, 0.5333874, 0.7643944, 1.2087, 1.412524, 2.780362, 6.009586", \
            "0.0750061, 0.0838433, 0.1013963, 0.1338803, 0.1637423, 0.1893873, 0.2777413, 0.3509253, 0.4100313, 0.5150063, 0.5980493, 0.8593443, 1.304669, 1.508408, 2.876029, 6.105136", \
            "0.084431, 0.094596, 0.114868, 0.152629, 0.187542, 0.217661, 0.32222, 0.409732, 0.480969, 0.608421, 0.70967, 1.027836, 1.496942, 1.700452, 3.067351, 6.296177" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.07575628, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.3256761, 0.732003, 0.918236, 2.167357, 5.11572");
          values ( \
            "0.00441486, 0.00534057, 0.00742106, 0.01209764, 0.01735327, 0.02260908, 0.04623496, 0.07278746, 0.0993403, 0.15902, 0.2187013, 0.4869818, 1.089981, 1.366352, 3.220068, 7.595515", \
            "0.00442142, 0.00534091, 0.00742104, 0.01209751, 0.01735386, 0.02260926, 0.04623607, 0.07278668, 0.09933957, 0.15902, 0.2187011, 0.4869818, 1.08998, 1.366358, 3.220077, 7.59552", \
            "0.00745777, 0.00806756, 0.00927315, 0.01284119, 0.01751728, 0.02260952, 0.04623643, 0.07279028, 0.09934214, 0.1590189, 0.2186995, 0.4869816, 1.08998, 1.366353, 3.22008, 7.595518", \
            "0.01052929, 0.01139757, 0.01308053, 0.01602292, 0.01972131, 0.023985, 0.0462367, 0.07279206, 0.0993425, 0.1590225, 0.2187021, 0.4869801, 1.08998, 1.366351, 3.220078, 7.595518", \
            "0.0132827, 0.01434193, 0.01636899, 0.01997507, 0.02318572, 0.0267653, 0.0468678, 0.0727921, 0.0993418, 0.1590241, 0.2187043, 0.4869791, 1.08998, 1.36635, 3.220077, 7.595518", \
            "0.0161109, 0.017374, 0.0197728, 0.0239686, 0.0277181, 0.0308763, 0.0488078, 0.0731172, 0.0993439, 0.1590256, 0.2187064, 0.4869794, 1.089979, 1.366351, 3.220079, 7.595515", \
            "0.0187121, 0.0201675, 0.0229211, 0.0276881, 0.0318888, 0.0354566, 0.0516123, 0.0744225, 0.0995193, 0.1590264, 0.2187107, 0.4869861, 1.089977, 1.366351, 3.22008, 7.595517", \
            "0.0234265, 0.0252303, 0.0286416, 0.0345003, 0.0395683, 0.0438067, 0.0589904, 0.0790283, 0.102012, 0.1590355, 0.2187055, 0.4869906, 1.089973, 1.366349, 3.220068, 7.595516", \
            "0.032619, 0.03508, 0.0397517, 0.0478, 0.0546997, 0.0603697, 0.0791526, 0.0955079, 0.1143112, 0.1641456, 0.2196618, 0.4869899, 1.089986, 1.366351, 3.220075, 7.595513", \
            "0.0406818, 0.0436687, 0.0493811, 0.0592939, 0.0678245, 0.0748234, 0.0975637, 0.1160389, 0.1320773, 0.175634, 0.2263003, 0.4869897, 1.089998, 1.366368, 3.220065, 7.595519", \
            "0.056763, 0.0607079, 0.0683049, 0.0816553, 0.0932737, 0.1028668, 0.1338203, 0.1581518, 0.1777531, 0.2145436, 0.2557563, 0.4898746, 1.09, 1.366392, 3.220076, 7.595507", \
            "0.0712305, 0.0759324, 0.0850445, 0.1011833, 0.1153458, 0.1271087, 0.1653079, 0.19512, 0.2187571, 0.2611291, 0.2970149, 0.505996, 1.090001, 1.366428, 3.220107, 7.595497", \
            "0.0864856, 0.0918848, 0.1024264, 0.1212409, 0.1378888, 0.1517628, 0.1971861, 0.2327487, 0.2606994, 0.310091, 0.349957, 0.535864, 1.090214, 1.366399, 3.220101, 7.595481", \
            "0.1010163, 0.1070031, 0.1187501, 0.1399003, 0.1587126, 0.174463, 0.226354, 0.267183, 0.299243, 0.355379, 0.400118, 0.574392, 1.097452, 1.366646, 3.220104, 7.595499", \
            "0.128762, 0.135666, 0.149425, 0.174503, 0.197042, 0.216031, 0.279201, 0.329452, 0.369052, 0.437911, 0.491996, 0.668908, 1.135229, 1.385593, 3.220128, 7.595585" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.07575628, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.3256761, 0.732003, 0.918236, 2.167357, 5.11572");
          values ( \
            "0.007540171, 0.007662858, 0.007855157, 0.00807526, 0.008188138, 0.008249064, 0.008352702, 0.008388506, 0.008408588, 0.008416913, 0.008431367, 0.008434425, 0.008421753, 0.008456297, 0.008437639, 0.008429125", \
            "0.00733689, 0.007422389, 0.007579792, 0.007814979, 0.007969137, 0.008064863, 0.008248781, 0.008319265, 0.008353825, 0.008388112, 0.008406166, 0.008428425, 0.00842143, 0.008456296, 0.008437637, 0.008453125", \
            "0.007226895, 0.007271847, 0.007365674, 0.007540418, 0.007688214, 0.007798597, 0.008062934, 0.008185822, 0.00824986, 0.008319709, 0.008354738, 0.008405623, 0.008421429, 0.008336293, 0.008449635, 0.008465123", \
            "0.007235616, 0.007259856, 0.007314288, 0.007430136, 0.00754411, 0.007640227, 0.007914647, 0.008066059, 0.008149856, 0.008251639, 0.008301085, 0.008379612, 0.008413027, 0.008388999, 0.00838106, 0.008093121", \
            "0.00728756, 0.007298381, 0.007326907, 0.007400853, 0.007483608, 0.007560184, 0.007812234, 0.007972576, 0.008072249, 0.008191302, 0.008253083, 0.00835441, 0.008403425, 0.008372287, 0.008245628, 0.00818912", \
            "0.007368797, 0.007368816, 0.007375897, 0.007413447, 0.007467458, 0.007523268, 0.007736889, 0.00789586, 0.007998122, 0.008131885, 0.008205254, 0.008328399, 0.008392301, 0.008388994, 0.008405057, 0.008273118", \
            "0.007464157, 0.007455154, 0.007444942, 0.007452683, 0.007482672, 0.007520176, 0.007691974, 0.007838648, 0.007943229, 0.008084008, 0.008163426, 0.008304788, 0.008379099, 0.008376991, 0.008393055, 0.008285116", \
            "0.007680558, 0.007656519, 0.007617927, 0.007577835, 0.007567353, 0.007573683, 0.007663961, 0.007776481, 0.007868964, 0.008006488, 0.008099318, 0.008261974, 0.008355095, 0.008360272, 0.008305614, 0.008333112", \
            "0.008239993, 0.008188798, 0.008098881, 0.007973218, 0.007891937, 0.007842705, 0.00777393, 0.007793865, 0.007837489, 0.007938723, 0.008016504, 0.008196328, 0.008312443, 0.008328973, 0.008395643, 0.008369103", \
            "0.008852577, 0.008778916, 0.008646964, 0.008449961, 0.00831, 0.008214448, 0.008008853, 0.007939408, 0.00792598, 0.007958455, 0.008009194, 0.008165873, 0.00828299, 0.008312239, 0.008341581, 0.008369094", \
            "0.01033077, 0.01021889, 0.01001048, 0.009678001, 0.009424163, 0.009238488, 0.008764504, 0.008511051, 0.00837255, 0.008229241, 0.008180899, 0.008194123, 0.008269683, 0.008282034, 0.008352815, 0.008387212", \
            "0.01187625, 0.01173562, 0.01146856, 0.0110252, 0.01067285, 0.01040749, 0.009694464, 0.009273854, 0.009016559, 0.008695181, 0.008533646, 0.0083359, 0.008318454, 0.008300165, 0.008341507, 0.008381331", \
            "0.01366421, 0.01349777, 0.01317791, 0.01263015, 0.01218048, 0.01183425, 0.01087174, 0.01027452, 0.009890087, 0.009372147, 0.009079066, 0.0086039, 0.008430179, 0.008368178, 0.008360574, 0.008369308", \
            "0.01547953, 0.01529231, 0.0149283, 0.01429235, 0.01375784, 0.0133384, 0.01214261, 0.01137845, 0.0108716, 0.01016224, 0.009741833, 0.008966815, 0.00859766, 0.008513248, 0.008399152, 0.008375424", \
            "0.019159, 0.01893888, 0.01850479, 0.01772496, 0.0170478, 0.0165021, 0.01488164, 0.01380249, 0.01306463, 0.01198661, 0.01130904, 0.009916859, 0.009078851, 0.008886896, 0.008533339, 0.008405517" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.04156659, 0.05762267, 0.07575628, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.5");
          index_2 ("0.0005, 0.001123821, 0.002525945, 0.005677419, 0.00921911, 0.0127608, 0.0286817, 0.04657394, 0.06446618, 0.1046815, 0.1448968, 0.3256761, 0.732003, 0.918236, 2.167357, 5.11572");
          values ( \
            "-0.002530874, -0.002402654, -0.002205844, -0.001992379, -0.001890024, -0.001836939, -0.001750521, -0.001721086, -0.001708488, -0.001689522, -0.001689004, -0.001678055, -0.001691245, -0.001699094, -0.00161514, -0.001606872", \
            "-0.002805015, -0.002700926, -0.00251398, -0.002254135, -0.002098945, -0.002006199, -0.001840257, -0.001779732, -0.00175128, -0.001721479, -0.001708589, -0.001688123, -0.001677001, -0.001668112, -0.001656734, -0.001655784", \
            "-0.002992794, -0.002930643, -0.002802448, -0.002575388, -0.002398996, -0.00227572, -0.002009757, -0.001896326, -0.001839937, -0.001779214, -0.001750649, -0.001708344, -0.001689194, -0.001688622, -0.001691885, -0.001692289", \
            "-0.003023613, -0.002986977, -0.002905268, -0.002737305, -0.002583216, -0.002462272, -0.00215623, -0.002005926, -0.001926925, -0.001837653, -0.001794869, -0.001728972, -0.001699706, -0.001693778, -0.001681362, -0.001681933", \
            "-0.002994708, -0.00297402, -0.002922864, -0.002803766, -0.002680342, -0.002573645, -0.002266606, -0.002096373, -0.002001122, -0.001889884, -0.001834914, -0.001748269, -0.001707363, -0.001703257, -0.001678235, -0.001673762", \
            "-0.002930416, -0.002922568, -0.002896697, -0.002820702, -0.002729225, -0.002642635, -0.002357447, -0.002178212, -0.002071576, -0.001941744, -0.001875561, -0.001768777, -0.001716723, -0.00170781, -0.001687387, -0.001678106", \
            "-0.002847487, -0.002849924, -0.002843925, -0.002802598, -0.002739177, -0.002672314, -0.00242028, -0.002242024, -0.002129547, -0.001987957, -0.00191215, -0.001788074, -0.001725976, -0.001715756, -0.001690975, -0.001682151", \
            "-0.002648739, -0.002668, -0.002693801, -0.002707614, -0.002690521, -0.002658777, -0.002484411, -0.002326103, -0.002214101, -0.002059639, -0.001973025, -0.001821495, -0.001742357, -0.001729359, -0.001696754, -0.001683796", \
            "-0.002113531, -0.002162075, -0.002243832, -0.002352241, -0.002414189, -0.002445245, -0.002441783, -0.002364508, -0.002285264, -0.002147951, -0.002056942, -0.001876591, -0.001771233, -0.001752381, -0.001708127, -0.001689403", \
            "-0.001515468, -0.001587774, -0.00171483, -0.001900796, -0.002026977, -0.002108652, -0.002254459, -0.002268344, -0.002239988, -0.002153392, -0.002079771, -0.00190525, -0.00178902, -0.0017676, -0.00171553, -0.001692633", \
            "-5.640493e-05, -0.0001688867, -0.0003766116, -0.0007075356, -0.0009568569, -0.001136293, -0.001571367, -0.001779837, -0.00187869, -0.001953754, -0.001959361, -0.001885793, -0.001792963, -0.001772486, -0.001719847, -0.001695531", \
            "0.00147805, 0.001335758, 0.001066377, 0.0006185405, 0.0002640244, -8.271959e-07, -0.0006925786, -0.001078149, -0.001301186, -0.001554966, -0.001665104, -0.001766496, -0.00174857, -0.001738262, -0.001707925, -0.001690892", \
            "0.003257992, 0.003089082, 0.002763923, 0.002207018, 0.001749838, 0.001398839, 0.0004395821, -0.0001330156, -0.0004896774, -0.0009449662, -0.001183403, -0.00153272, -0.001645522, -0.001656957, -0.001673875, -0.001677086", \
            "0.005067887, 0.004877106, 0.004505895, 0.003856955, 0.003310945, 0.002883132, 0.001674699, 0.0009240786, 0.0004398016, -0.0002136304, -0.0005833456, -0.001210891, -0.001492363, -0.001534148, -0.001620697, -0.001654689", \
            "0.008740763, 0.008515639, 0.008070887, 0.007271951, 0.006577489, 0.006017637, 0.00435928, 0.00327239, 0.00254336, 0.001507423, 0.0008760115, -0.0003515679, -0.001051063, -0.001173316, -0.001456752, -0.001582989" );
        }
      }
    }
  }
}
