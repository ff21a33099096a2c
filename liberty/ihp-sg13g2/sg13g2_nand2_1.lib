/* sg13g2_nand2_1 at tt (1.2 V, 25 C), characterised in ngspice by numthreshwave */
library (numthreshwave_sg13g2_nand2_1_tt) {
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
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0248295, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.4672636, 0.8080708");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0248295, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.4672636, 0.8080708");
  }
  lu_table_template (delay_B_Y) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.02482961, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.4672581, 0.8080465");
  }
  power_lut_template (energy_B_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.02482961, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.4672581, 0.8080465");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 77.3711;
    leakage_power () {
      when : "!A&!B";
      value : 47.1808;
    }
    leakage_power () {
      when : "!A&B";
      value : 64.9355;
    }
    leakage_power () {
      when : "A&!B";
      value : 38.3106;
    }
    leakage_power () {
      when : "A&B";
      value : 159.057;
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
      capacitance : 0.0037486;
      rise_capacitance : 0.00374895;
      fall_capacitance : 0.00374824;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00365419;
      rise_capacitance : 0.00369244;
      fall_capacitance : 0.00361593;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.808046;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0248295, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.4672636, 0.8080708");
          values ( \
            "0.01539261, 0.01698143, 0.02004856, 0.02597069, 0.03179014, 0.03755075, 0.06053103, 0.08354713, 0.1065399, 0.1527652, 0.198974, 0.3848739, 0.7588459, 1.301004, 2.238925", \
            "0.01767785, 0.01927685, 0.02239327, 0.02841747, 0.03431159, 0.04012481, 0.0632117, 0.08627871, 0.1092954, 0.1555503, 0.2017747, 0.3877054, 0.7617195, 1.303778, 2.241721", \
            "0.02345902, 0.0250021, 0.02807142, 0.03411342, 0.04006304, 0.0459318, 0.06917045, 0.09231515, 0.1153741, 0.1616819, 0.2079362, 0.3939194, 0.7679717, 1.31016, 2.248105", \
            "0.03359481, 0.03604521, 0.04039711, 0.04760381, 0.05354421, 0.05940981, 0.08274061, 0.105972, 0.1291005, 0.1754872, 0.2217894, 0.4078542, 0.7819679, 1.324277, 2.262228", \
            "0.04107253, 0.04434043, 0.05014213, 0.05977423, 0.06776893, 0.07468643, 0.09826613, 0.1215242, 0.1446811, 0.1911193, 0.2374558, 0.4235859, 0.7977454, 1.340153, 2.278077", \
            "0.0467059, 0.0506437, 0.0576578, 0.0693469, 0.0790537, 0.0874612, 0.113912, 0.1371715, 0.1603373, 0.2067996, 0.2531569, 0.4393376, 0.8135241, 1.355933, 2.293907", \
            "0.0560158, 0.0611453, 0.0703526, 0.0858429, 0.0987986, 0.1100323, 0.1454076, 0.1725182, 0.1958659, 0.2423482, 0.2887226, 0.4749608, 0.8491943, 1.391647, 2.329637", \
            "0.0627742, 0.0688452, 0.0797855, 0.0983215, 0.1139315, 0.1275299, 0.1704844, 0.2033828, 0.2307289, 0.2780019, 0.3243883, 0.510645, 0.8848888, 1.427351, 2.365356", \
            "0.0733851, 0.0811192, 0.0951217, 0.1190384, 0.1393842, 0.157246, 0.2143102, 0.2582899, 0.2948249, 0.3552249, 0.4050634, 0.5914027, 0.9656387, 1.508079, 2.446062", \
            "0.080491, 0.0895387, 0.1059589, 0.1341244, 0.1582044, 0.1794436, 0.247919, 0.3011612, 0.3455117, 0.4188471, 0.4792126, 0.6722816, 1.046489, 1.588872, 2.526843", \
            "0.0901073, 0.1014653, 0.1221583, 0.1578383, 0.1885323, 0.2157463, 0.3044623, 0.3744793, 0.4333473, 0.5312273, 0.6119023, 0.8529893, 1.229364, 1.771645, 2.709423", \
            "0.094886, 0.108055, 0.132103, 0.173717, 0.209637, 0.241577, 0.346292, 0.429627, 0.50018, 0.618301, 0.716123, 1.008653, 1.412344, 1.954573, 2.892229" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0248295, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.4672636, 0.8080708");
          values ( \
            "0.01207803, 0.01409857, 0.01816441, 0.02634787, 0.03458063, 0.0428168, 0.07595801, 0.1092956, 0.1426365, 0.2097157, 0.276795, 0.546726, 1.089835, 1.877371, 3.239336", \
            "0.01208006, 0.01410138, 0.01816788, 0.02635301, 0.03458752, 0.04282236, 0.07595621, 0.1092949, 0.1426352, 0.2097157, 0.276795, 0.5467262, 1.089835, 1.877379, 3.239335", \
            "0.01312085, 0.01477452, 0.01835946, 0.02635278, 0.03458826, 0.04282208, 0.07596158, 0.1093009, 0.142636, 0.2097117, 0.2767927, 0.5467262, 1.089835, 1.877377, 3.239334", \
            "0.0212734, 0.02273499, 0.02504599, 0.0306145, 0.0371581, 0.0442716, 0.0759617, 0.1093053, 0.1426419, 0.2097216, 0.2768001, 0.546722, 1.089835, 1.877371, 3.239334", \
            "0.0288852, 0.0307825, 0.0341771, 0.0399867, 0.0449833, 0.0507648, 0.0782942, 0.1095641, 0.1426407, 0.2097216, 0.2768014, 0.5467265, 1.089832, 1.87738, 3.239332", \
            "0.0354743, 0.037785, 0.0418727, 0.0487678, 0.0546543, 0.0597429, 0.0838438, 0.1125165, 0.1435141, 0.2097229, 0.2768001, 0.5467332, 1.089826, 1.877371, 3.239334", \
            "0.0481055, 0.0512181, 0.0567233, 0.0658888, 0.0735438, 0.0802515, 0.1023586, 0.1261542, 0.1530719, 0.212831, 0.277092, 0.5467388, 1.089843, 1.877368, 3.23933", \
            "0.0589301, 0.0626931, 0.0693944, 0.0805742, 0.0898566, 0.0979401, 0.1238267, 0.1452017, 0.1687879, 0.2228566, 0.2824685, 0.5467356, 1.089857, 1.87738, 3.239323", \
            "0.0799912, 0.084923, 0.093762, 0.1086594, 0.121157, 0.1319789, 0.1661129, 0.1926069, 0.2152065, 0.2595155, 0.3103352, 0.550356, 1.089846, 1.877414, 3.239321", \
            "0.0984324, 0.1042941, 0.1148686, 0.1327622, 0.1478384, 0.1610177, 0.2025337, 0.234344, 0.2610832, 0.3064746, 0.3506263, 0.5683944, 1.089861, 1.877429, 3.239373", \
            "0.1351724, 0.1427168, 0.1563923, 0.1797051, 0.1994877, 0.216843, 0.272268, 0.314898, 0.350272, 0.409003, 0.458203, 0.642103, 1.107346, 1.877425, 3.239363", \
            "0.168203, 0.177053, 0.193199, 0.220854, 0.244403, 0.265173, 0.331854, 0.383578, 0.426675, 0.497755, 0.556475, 0.741023, 1.159145, 1.883482, 3.239415" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0248295, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.4672636, 0.8080708");
          values ( \
            "0.02305553, 0.02533257, 0.0297659, 0.03840419, 0.04693872, 0.05540571, 0.08925283, 0.123194, 0.1571012, 0.2252836, 0.2934458, 0.5676758, 1.119354, 1.9192, 3.302955", \
            "0.02454175, 0.02686346, 0.03139748, 0.04020087, 0.04884671, 0.05739171, 0.09140041, 0.125408, 0.1593494, 0.2275731, 0.2957587, 0.5700317, 1.12176, 1.921276, 3.305069", \
            "0.02927624, 0.03156023, 0.03608433, 0.04496862, 0.053717, 0.06235295, 0.09658935, 0.1307127, 0.1647247, 0.233026, 0.3012528, 0.5755986, 1.127387, 1.927204, 3.310817", \
            "0.04046211, 0.04325481, 0.04829391, 0.05698471, 0.06568421, 0.07432781, 0.1087165, 0.1429716, 0.1770791, 0.2455001, 0.3137984, 0.5882737, 1.140146, 1.940148, 3.323786", \
            "0.04943043, 0.05302533, 0.05951443, 0.07057993, 0.07996763, 0.08851393, 0.1227938, 0.1570715, 0.1912158, 0.2597035, 0.3280513, 0.6026248, 1.154566, 1.954701, 3.338305", \
            "0.0565405, 0.060806, 0.0685123, 0.0816294, 0.0928009, 0.1026705, 0.1371444, 0.1713614, 0.2054976, 0.2740026, 0.3423714, 0.6170072, 1.168998, 1.969131, 3.352801", \
            "0.0690725, 0.0745428, 0.0844684, 0.1014289, 0.1158691, 0.1285798, 0.1698734, 0.2041575, 0.2381668, 0.3065779, 0.3749294, 0.6495883, 1.201635, 2.001847, 3.38553", \
            "0.0789811, 0.0853908, 0.0970652, 0.1171186, 0.1342656, 0.1493674, 0.1983076, 0.237151, 0.2712594, 0.3394692, 0.4077278, 0.6822979, 1.234332, 2.034553, 3.418259", \
            "0.0966456, 0.1047032, 0.119423, 0.1448837, 0.1668295, 0.1862857, 0.2495927, 0.2996475, 0.3421592, 0.4146063, 0.4825183, 0.7565627, 1.308379, 2.108541, 3.492223", \
            "0.1107854, 0.1201455, 0.1372493, 0.1669313, 0.192642, 0.2154967, 0.2904392, 0.3499406, 0.4003981, 0.4857636, 0.5580316, 0.8312866, 1.382692, 2.182669, 3.566273", \
            "0.1362523, 0.1479023, 0.1692193, 0.2063363, 0.2385973, 0.2674353, 0.3628413, 0.4394713, 0.5047663, 0.6151423, 0.7079793, 1.001432, 1.551334, 2.350636, 3.733817", \
            "0.156845, 0.170291, 0.194923, 0.237906, 0.275357, 0.308872, 0.420267, 0.510403, 0.587613, 0.718694, 0.829047, 1.170059, 1.720943, 2.519162, 3.901761" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0248295, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.4672636, 0.8080708");
          values ( \
            "0.01674582, 0.01949719, 0.02502354, 0.03612844, 0.04728963, 0.05844572, 0.1033226, 0.1484609, 0.193597, 0.2844089, 0.3752193, 0.7406415, 1.475877, 2.542022, 4.38577", \
            "0.01674623, 0.01949806, 0.02502558, 0.03612916, 0.04728943, 0.05844433, 0.1033227, 0.1484611, 0.1935969, 0.2844088, 0.3752193, 0.7406413, 1.475877, 2.542024, 4.38577", \
            "0.0167196, 0.01948397, 0.02502128, 0.03612954, 0.04728994, 0.05844741, 0.1033234, 0.1484576, 0.193595, 0.2844082, 0.375219, 0.7406413, 1.475877, 2.542026, 4.385769", \
            "0.02285501, 0.02464531, 0.0286606, 0.0378047, 0.0478713, 0.0584678, 0.1033257, 0.1484638, 0.1936014, 0.2844118, 0.3752195, 0.7406403, 1.475877, 2.542025, 4.385767", \
            "0.030331, 0.0327196, 0.0371219, 0.0445351, 0.0529647, 0.062173, 0.1035192, 0.1484655, 0.1936005, 0.2844165, 0.3752255, 0.7406439, 1.475875, 2.542016, 4.385765", \
            "0.0366823, 0.0394434, 0.044449, 0.0531913, 0.0605979, 0.0686378, 0.1063152, 0.1488041, 0.1936025, 0.2844113, 0.3752294, 0.7406481, 1.475878, 2.542023, 4.385764", \
            "0.0490084, 0.0525697, 0.0589558, 0.0697995, 0.0791274, 0.0875226, 0.1191946, 0.1563826, 0.1969678, 0.2844213, 0.3752298, 0.7406548, 1.475885, 2.542023, 4.385765", \
            "0.0595613, 0.0638061, 0.0714247, 0.0842865, 0.0951779, 0.1048442, 0.1371715, 0.1699904, 0.2068476, 0.2882957, 0.3755584, 0.7406555, 1.475888, 2.542027, 4.385767", \
            "0.0800684, 0.0855316, 0.095368, 0.1120663, 0.1262006, 0.138588, 0.1788197, 0.2116442, 0.2422206, 0.3120801, 0.3898594, 0.7406555, 1.475899, 2.542039, 4.385784", \
            "0.0980727, 0.1044986, 0.1160888, 0.1358527, 0.1526556, 0.1674374, 0.2150165, 0.2528605, 0.2857986, 0.3480691, 0.4177742, 0.745027, 1.475903, 2.542066, 4.385782", \
            "0.134088, 0.1422389, 0.1569682, 0.182172, 0.203739, 0.222791, 0.284568, 0.33314, 0.37436, 0.445128, 0.507007, 0.789051, 1.476457, 2.542091, 4.385805", \
            "0.166571, 0.176085, 0.193327, 0.222884, 0.248211, 0.270667, 0.343888, 0.401755, 0.450719, 0.533469, 0.6041, 0.861893, 1.497291, 2.542264, 4.385847" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.02482961, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.4672581, 0.8080465");
          values ( \
            "0.01930604, 0.02084175, 0.02386465, 0.02979543, 0.04146394, 0.06459304, 0.08770783, 0.1107657, 0.1570785, 0.2033429, 0.3893519, 0.7633887, 1.305517, 2.243389", \
            "0.02165479, 0.0232141, 0.02627728, 0.03226358, 0.04399369, 0.06717266, 0.09030931, 0.1133777, 0.1597041, 0.2059761, 0.3920035, 0.7660858, 1.308089, 2.24601", \
            "0.02739881, 0.02896479, 0.03205143, 0.03809028, 0.04989865, 0.07316075, 0.09634025, 0.1194342, 0.1657889, 0.2120765, 0.3981339, 0.7722446, 1.31443, 2.252348", \
            "0.03988501, 0.04186541, 0.04549201, 0.05172011, 0.06355541, 0.08689011, 0.1101174, 0.1332483, 0.1796455, 0.2259609, 0.4120649, 0.7862137, 1.328522, 2.266437", \
            "0.04995933, 0.05258233, 0.05739433, 0.06572243, 0.07918103, 0.1025481, 0.1257951, 0.1489403, 0.1953619, 0.2416906, 0.4278302, 0.8020017, 1.344399, 2.28228", \
            "0.057791, 0.0609572, 0.0667742, 0.0768574, 0.093186, 0.1182789, 0.141539, 0.164688, 0.2111222, 0.2574588, 0.4436127, 0.8177988, 1.360188, 2.298111", \
            "0.0711284, 0.0752897, 0.0829638, 0.0963456, 0.1181138, 0.1511928, 0.1771584, 0.2003718, 0.2468158, 0.2931586, 0.4793176, 0.8535083, 1.395926, 2.333855", \
            "0.0811201, 0.0860756, 0.0952429, 0.1113142, 0.1376263, 0.1777568, 0.209222, 0.2356926, 0.2825802, 0.328928, 0.515083, 0.8892468, 1.431664, 2.36959", \
            "0.0975442, 0.1039007, 0.1157034, 0.136564, 0.1711191, 0.2244648, 0.2664839, 0.3017951, 0.3607112, 0.4097686, 0.5959887, 0.9700947, 1.512441, 2.450342", \
            "0.1093691, 0.1168217, 0.130702, 0.1553291, 0.1964259, 0.2605246, 0.3113895, 0.3542363, 0.425716, 0.4849856, 0.6769776, 1.051046, 1.593296, 2.531136", \
            "0.1277253, 0.1371123, 0.1546383, 0.1858913, 0.2384833, 0.3216753, 0.3886243, 0.4454833, 0.5408383, 0.6199823, 0.8582193, 1.234092, 1.776218, 2.713791", \
            "0.139851, 0.150756, 0.17115, 0.207613, 0.269229, 0.367427, 0.447127, 0.515275, 0.630328, 0.726253, 1.015204, 1.417188, 1.959225, 2.896694" );
        }
        rise_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.02482961, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.4672581, 0.8080465");
          values ( \
            "0.01621389, 0.01825114, 0.0223462, 0.03057563, 0.04711117, 0.08033889, 0.1137398, 0.1471253, 0.2142745, 0.2814058, 0.5514691, 1.094719, 1.882339, 3.244342", \
            "0.01621251, 0.01825065, 0.02234506, 0.0305748, 0.04711127, 0.08034031, 0.1137408, 0.1471253, 0.2142745, 0.2814057, 0.5514692, 1.09472, 1.882347, 3.244343", \
            "0.01640333, 0.01831719, 0.02234152, 0.03057917, 0.0471126, 0.08034069, 0.1137403, 0.1471266, 0.214276, 0.281406, 0.5514692, 1.094719, 1.882348, 3.244341", \
            "0.02266153, 0.02401774, 0.02695129, 0.0334621, 0.0480309, 0.0803475, 0.1137451, 0.1471282, 0.2142775, 0.2814086, 0.5514708, 1.094719, 1.88235, 3.244341", \
            "0.0306542, 0.0324616, 0.0357528, 0.0413595, 0.0535082, 0.0821542, 0.1138984, 0.1471289, 0.2142784, 0.2814115, 0.5514724, 1.09472, 1.882346, 3.244341", \
            "0.0375644, 0.0397226, 0.0436287, 0.0503519, 0.0615628, 0.087116, 0.1164388, 0.1478027, 0.2142785, 0.2814064, 0.5514738, 1.09472, 1.882347, 3.24434", \
            "0.0509378, 0.0538245, 0.059018, 0.0678177, 0.0818989, 0.1044183, 0.1291636, 0.1566432, 0.2170365, 0.2816317, 0.5514715, 1.094728, 1.882349, 3.244339", \
            "0.0623248, 0.0658531, 0.0721944, 0.0829035, 0.0998195, 0.1254616, 0.1473914, 0.1716814, 0.2265731, 0.286643, 0.5514806, 1.094721, 1.882355, 3.244344", \
            "0.0839821, 0.0887303, 0.0972684, 0.1117081, 0.1344173, 0.1680222, 0.1943426, 0.2168877, 0.2622198, 0.3136901, 0.5548574, 1.094737, 1.882363, 3.244355", \
            "0.1024257, 0.1081705, 0.1185384, 0.1361188, 0.1638544, 0.2047441, 0.2362877, 0.2628971, 0.3082338, 0.3532148, 0.5724864, 1.094745, 1.882368, 3.244371", \
            "0.1380465, 0.1456208, 0.1593319, 0.1826895, 0.219797, 0.27489, 0.317202, 0.352358, 0.410905, 0.460024, 0.645226, 1.111825, 1.88238, 3.244385", \
            "0.169138, 0.178206, 0.194611, 0.222658, 0.267418, 0.334358, 0.385996, 0.428936, 0.49977, 0.55839, 0.743303, 1.163155, 1.888305, 3.2444" );
        }
        cell_fall (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.02482961, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.4672581, 0.8080465");
          values ( \
            "0.02772774, 0.02991109, 0.03421994, 0.04273045, 0.05962666, 0.09340383, 0.1273302, 0.1612253, 0.2293949, 0.2975494, 0.571763, 1.123424, 1.923225, 3.30696", \
            "0.02998961, 0.0322212, 0.03661524, 0.0452461, 0.06227698, 0.09617031, 0.1301257, 0.1640505, 0.2322488, 0.3004206, 0.5746779, 1.126417, 1.925921, 3.30969", \
            "0.03553285, 0.03777283, 0.04220734, 0.05094036, 0.06813365, 0.1021965, 0.1362416, 0.1702102, 0.2384649, 0.3066674, 0.5809769, 1.132755, 1.932653, 3.316057", \
            "0.04731151, 0.04965411, 0.05407841, 0.06279531, 0.08006611, 0.1143079, 0.1484732, 0.1825206, 0.25087, 0.3191285, 0.5935375, 1.145378, 1.945418, 3.328962", \
            "0.05736603, 0.06027103, 0.06572053, 0.07563343, 0.09314893, 0.1274552, 0.1616932, 0.1957987, 0.2642286, 0.3325382, 0.6070404, 1.158941, 1.959034, 3.342577", \
            "0.0655191, 0.0689226, 0.0752339, 0.0864985, 0.1060382, 0.1405561, 0.1748382, 0.2089844, 0.2774768, 0.3458282, 0.6204143, 1.17237, 1.972476, 3.356056", \
            "0.0796112, 0.0841033, 0.0923354, 0.1066697, 0.1305722, 0.169875, 0.204542, 0.2387571, 0.3073549, 0.3757839, 0.6505298, 1.202596, 2.002779, 3.386388", \
            "0.0901228, 0.095604, 0.1056056, 0.1228436, 0.1510023, 0.1958226, 0.2338766, 0.2685531, 0.3372515, 0.4057436, 0.6806292, 1.232795, 2.033027, 3.416676", \
            "0.1075055, 0.1148466, 0.1282042, 0.1511027, 0.1879741, 0.244678, 0.2909046, 0.3316727, 0.404786, 0.473457, 0.7486367, 1.300999, 2.101336, 3.48505", \
            "0.1209103, 0.129689, 0.1456791, 0.1731378, 0.2173571, 0.2847863, 0.3387588, 0.3855147, 0.4676996, 0.5409146, 0.8166716, 1.369229, 2.16965, 3.553425", \
            "0.1460843, 0.1571873, 0.1774853, 0.2126133, 0.2697173, 0.3572153, 0.4266713, 0.4859013, 0.5874363, 0.6752873, 0.9702683, 1.523392, 2.324016, 3.7079", \
            "0.167643, 0.1805, 0.204066, 0.245002, 0.311972, 0.415404, 0.497832, 0.567957, 0.687141, 0.788784, 1.119239, 1.677536, 2.478391, 3.862412" );
        }
        fall_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.02482961, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.4672581, 0.8080465");
          values ( \
            "0.01674781, 0.01949832, 0.0250238, 0.03612853, 0.05844584, 0.1033229, 0.1484614, 0.1935977, 0.2844102, 0.3752212, 0.7406459, 1.475886, 2.541995, 4.385634", \
            "0.01675015, 0.0195, 0.02502589, 0.03612901, 0.05844442, 0.1033229, 0.1484615, 0.1935978, 0.2844102, 0.375221, 0.740646, 1.475886, 2.541997, 4.385639", \
            "0.01675616, 0.0195031, 0.02502737, 0.03612997, 0.05844757, 0.103324, 0.1484589, 0.1935959, 0.2844099, 0.375221, 0.7406459, 1.475887, 2.541994, 4.385638", \
            "0.018729, 0.0211342, 0.0261096, 0.0364824, 0.058451, 0.1033254, 0.1484661, 0.1936015, 0.2844134, 0.3752221, 0.7406445, 1.475887, 2.541996, 4.385637", \
            "0.0236294, 0.026113, 0.0307951, 0.0400314, 0.0601299, 0.1033467, 0.1484654, 0.1936019, 0.2844146, 0.3752262, 0.7406475, 1.475886, 2.541986, 4.385635", \
            "0.0283246, 0.0309538, 0.0359968, 0.0455189, 0.0639535, 0.1049502, 0.148603, 0.1936034, 0.284417, 0.3752308, 0.7406491, 1.475887, 2.541997, 4.385634", \
            "0.0389102, 0.0419035, 0.0475246, 0.0578491, 0.0767018, 0.1132664, 0.1535553, 0.1958797, 0.2844411, 0.37523, 0.7406623, 1.475894, 2.541991, 4.385633", \
            "0.0491297, 0.0524726, 0.0586942, 0.0699041, 0.0898136, 0.125788, 0.1628314, 0.2026171, 0.2873328, 0.375629, 0.7406537, 1.475895, 2.541999, 4.385638", \
            "0.0707432, 0.0747496, 0.0821674, 0.0953784, 0.1180389, 0.1570102, 0.1928622, 0.2277884, 0.304176, 0.3861272, 0.7406629, 1.475925, 2.542013, 4.385643", \
            "0.0904816, 0.0950263, 0.1034709, 0.1185198, 0.144048, 0.1865137, 0.2242763, 0.2599688, 0.3303015, 0.4062675, 0.744806, 1.475901, 2.54203, 4.385668", \
            "0.1286269, 0.134379, 0.145057, 0.164073, 0.195907, 0.24699, 0.290211, 0.329486, 0.402846, 0.472614, 0.777586, 1.477166, 2.542067, 4.385699", \
            "0.160624, 0.167487, 0.180286, 0.203017, 0.240844, 0.300498, 0.349658, 0.393298, 0.472361, 0.545569, 0.831359, 1.494569, 2.542228, 4.385767" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0248295, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.4672636, 0.8080708");
          values ( \
            "0.005342058, 0.005393606, 0.005461794, 0.005531913, 0.00556682, 0.005587642, 0.005623442, 0.005636464, 0.005643199, 0.005649811, 0.005651224, 0.005654942, 0.005644004, 0.005674258, 0.005676401", \
            "0.005192825, 0.005249965, 0.005336021, 0.005439908, 0.005498659, 0.005535681, 0.005603641, 0.005630703, 0.005645118, 0.00566013, 0.005667303, 0.005677741, 0.005675203, 0.005703057, 0.005704", \
            "0.005035442, 0.005081915, 0.005161839, 0.005279251, 0.005358617, 0.00541412, 0.005529859, 0.00558066, 0.005608436, 0.005638469, 0.005654541, 0.005679101, 0.005689926, 0.005649054, 0.005655998", \
            "0.004953608, 0.004977535, 0.005024699, 0.005110023, 0.005181851, 0.005241205, 0.005392475, 0.005471334, 0.005520672, 0.005575585, 0.005606378, 0.005656458, 0.005682722, 0.005674248, 0.005682394", \
            "0.004980397, 0.004989946, 0.005010676, 0.005059203, 0.005108305, 0.005154341, 0.00529545, 0.005384698, 0.005443467, 0.00551546, 0.005556613, 0.005627814, 0.005668641, 0.005684639, 0.005686959", \
            "0.005046103, 0.005045763, 0.005049056, 0.005069041, 0.005096637, 0.005128325, 0.005242504, 0.005326961, 0.005388422, 0.005468115, 0.005516689, 0.005602771, 0.005654237, 0.005670635, 0.005686954", \
            "0.005252115, 0.005235647, 0.005211064, 0.005185233, 0.005176907, 0.00517829, 0.005221329, 0.005276589, 0.005326369, 0.005402645, 0.005455679, 0.005560044, 0.005626075, 0.005658784, 0.005679743", \
            "0.005497452, 0.005468527, 0.005422404, 0.005361581, 0.005324606, 0.005302953, 0.005280278, 0.00529825, 0.005326313, 0.005382894, 0.00542911, 0.005534279, 0.005606313, 0.005644204, 0.005669902", \
            "0.00612119, 0.006069943, 0.005984387, 0.00585928, 0.005771334, 0.005705996, 0.005557943, 0.005494347, 0.005466522, 0.005455047, 0.005465691, 0.005527951, 0.005593187, 0.005625631, 0.005654047", \
            "0.006796227, 0.006727206, 0.006609791, 0.006430995, 0.006298817, 0.006197359, 0.005942146, 0.005804821, 0.005722576, 0.005636097, 0.005598597, 0.00558019, 0.00561191, 0.005624935, 0.005650192", \
            "0.008409489, 0.008310628, 0.008138038, 0.007861672, 0.007647174, 0.007474317, 0.007007782, 0.006722997, 0.006528093, 0.006276458, 0.006123989, 0.005866414, 0.005751218, 0.005709875, 0.005674876", \
            "0.01008462, 0.009964033, 0.009750224, 0.009398547, 0.009116621, 0.008884233, 0.00823194, 0.007813945, 0.007516689, 0.007109833, 0.006843459, 0.006322153, 0.006004266, 0.005845018, 0.005773729" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0248295, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.4672636, 0.8080708");
          values ( \
            "-0.0004149385, -0.0003768455, -0.0003261966, -0.0002730404, -0.0002459639, -0.000229931, -0.0002014551, -0.0001896853, -0.0001843954, -0.0001778853, -0.000176696, -0.0001696473, -0.0001639473, -0.0001099011, -0.0001311689", \
            "-0.0005825725, -0.0005355476, -0.0004652199, -0.0003803526, -0.0003320123, -0.0003012312, -0.0002428959, -0.0002195436, -0.000207379, -0.0001941837, -0.0001872848, -0.0001770741, -0.0001674874, -0.0001752492, -0.0001571766", \
            "-0.0007593495, -0.0007174879, -0.0006466574, -0.0005439521, -0.0004751234, -0.0004268184, -0.0003249291, -0.0002796903, -0.0002543147, -0.0002269307, -0.0002126542, -0.0001894584, -0.0001775796, -0.000185993, -0.0001727341", \
            "-0.0008635851, -0.0008402581, -0.0007953175, -0.0007153281, -0.0006494498, -0.0005958567, -0.0004591506, -0.0003866367, -0.0003425835, -0.0002918283, -0.000263645, -0.0002172365, -0.000192639, -0.000182525, -0.0001757139", \
            "-0.0008519243, -0.0008416474, -0.0008190193, -0.0007709645, -0.0007241263, -0.0006813034, -0.0005517, -0.0004703728, -0.0004163192, -0.000349988, -0.0003113888, -0.0002446079, -0.0002070961, -0.0001905124, -0.0001809271", \
            "-0.0007976719, -0.0007963396, -0.0007894471, -0.0007664136, -0.0007380245, -0.0007084686, -0.0006023455, -0.0005246106, -0.0004685739, -0.0003952119, -0.0003497943, -0.0002683218, -0.0002199596, -0.0001992246, -0.0001856891", \
            "-0.0006129496, -0.000626315, -0.000645036, -0.0006637109, -0.0006683938, -0.0006654121, -0.0006232958, -0.0005720873, -0.0005265633, -0.0004564724, -0.0004076959, -0.0003086625, -0.0002441471, -0.0002133379, -0.000194995", \
            "-0.0003862164, -0.0004112055, -0.0004500313, -0.0005011123, -0.0005317607, -0.0005505207, -0.0005686309, -0.0005515848, -0.0005262003, -0.0004743146, -0.0004320193, -0.0003335498, -0.000261046, -0.0002248007, -0.0002019046", \
            "0.0002029382, 0.0001556346, 7.813185e-05, -3.403087e-05, -0.0001129289, -0.0001717808, -0.0003064937, -0.0003656141, -0.0003920167, -0.0004039017, -0.0003954668, -0.0003398442, -0.0002751486, -0.0002368059, -0.0002104338", \
            "0.0008512577, 0.0007852095, 0.0006741538, 0.000508299, 0.0003876498, 0.0002938423, 5.831403e-05, -7.01737e-05, -0.0001479274, -0.0002308638, -0.0002673806, -0.0002888798, -0.0002591002, -0.0002314434, -0.0002090786", \
            "0.002422304, 0.002323046, 0.002150846, 0.001881251, 0.001675868, 0.001512244, 0.001074012, 0.000806121, 0.0006215604, 0.0003814094, 0.0002346318, -1.448534e-05, -0.0001277865, -0.000159446, -0.000170211", \
            "0.004069322, 0.003944979, 0.003725645, 0.003371873, 0.003094352, 0.00286794, 0.002245137, 0.001850169, 0.001567741, 0.001179813, 0.0009244246, 0.0004220517, 0.0001144338, -1.480396e-05, -8.590658e-05" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.02482961, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.4672581, 0.8080465");
          values ( \
            "0.007106533, 0.007104734, 0.007123274, 0.007147793, 0.007176495, 0.007207586, 0.007235613, 0.007240752, 0.007259173, 0.007273907, 0.007304426, 0.007317553, 0.00737248, 0.007383397", \
            "0.00698648, 0.006989708, 0.007021074, 0.007063356, 0.007111623, 0.007158544, 0.007192262, 0.007201311, 0.007224612, 0.007240306, 0.007275625, 0.007303152, 0.007348478, 0.007365397", \
            "0.00684013, 0.006842099, 0.006882985, 0.006943812, 0.00701777, 0.007092162, 0.00714087, 0.007156989, 0.007189091, 0.007209544, 0.007254024, 0.00728995, 0.007280076, 0.007300595", \
            "0.006735001, 0.006718664, 0.006752526, 0.006811207, 0.006897321, 0.006999035, 0.007067455, 0.007092744, 0.007139826, 0.00716938, 0.007227781, 0.007275871, 0.007298071, 0.00731739", \
            "0.006736852, 0.006707605, 0.006724215, 0.006763895, 0.006837061, 0.006938487, 0.007002316, 0.007045978, 0.007102022, 0.007136616, 0.007208898, 0.007262666, 0.007296889, 0.007319786", \
            "0.006782915, 0.00675946, 0.00676341, 0.006774161, 0.006820209, 0.006908359, 0.006989025, 0.007014932, 0.007075857, 0.007114771, 0.007192255, 0.007253386, 0.007299259, 0.007319781", \
            "0.006954207, 0.006925029, 0.006910552, 0.006893511, 0.006885043, 0.006912296, 0.006955612, 0.006992517, 0.007048306, 0.007088002, 0.007172489, 0.007238424, 0.007280634, 0.00731714", \
            "0.007170913, 0.007137784, 0.00710829, 0.007065629, 0.00701758, 0.006986506, 0.0070289, 0.00701562, 0.007055854, 0.007088352, 0.007167284, 0.007229462, 0.007287232, 0.007309929", \
            "0.007736915, 0.007696942, 0.007640213, 0.007549517, 0.007425381, 0.007290433, 0.007222304, 0.007184143, 0.007163946, 0.007165613, 0.007196956, 0.007241859, 0.00727148, 0.007306074", \
            "0.008357738, 0.008312434, 0.008234324, 0.00810474, 0.007915986, 0.00768707, 0.007577872, 0.007467891, 0.007365457, 0.007322118, 0.007278155, 0.007282181, 0.007301571, 0.007310619", \
            "0.009851083, 0.00979711, 0.009683654, 0.009487736, 0.009182123, 0.008770227, 0.008500638, 0.008309348, 0.008053413, 0.007890922, 0.007607811, 0.007462288, 0.007402525, 0.007359072", \
            "0.01140488, 0.01134526, 0.01120653, 0.01096229, 0.01056801, 0.01000546, 0.009623408, 0.00932572, 0.008919622, 0.008647043, 0.008090434, 0.00774741, 0.007584073, 0.007475926" );
        }
        fall_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.02482961, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.4672581, 0.8080465");
          values ( \
            "-0.0003196754, -0.0002979946, -0.0002687333, -0.0002366971, -0.000209388, -0.0001906057, -0.0001823222, -0.0001788452, -0.0001741579, -0.0001738193, -0.0001682262, -0.0001630147, -0.0001233348, -0.0001283699", \
            "-0.0004407504, -0.0004099497, -0.0003643516, -0.000309759, -0.0002581032, -0.0002190493, -0.0002031708, -0.0001948808, -0.0001857703, -0.0001809127, -0.0001738544, -0.0001657016, -0.0001742171, -0.0001567068", \
            "-0.0005905824, -0.0005579072, -0.0005046399, -0.0004305822, -0.0003482652, -0.000277445, -0.0002459687, -0.0002282133, -0.0002090409, -0.0001990712, -0.0001824009, -0.0001743094, -0.0001843762, -0.0001713559", \
            "-0.0007224077, -0.0006975448, -0.0006536711, -0.0005829565, -0.0004857883, -0.000381391, -0.000327268, -0.000294801, -0.0002577234, -0.0002371433, -0.0002033347, -0.0001856456, -0.0001783659, -0.0001733221", \
            "-0.000776638, -0.0007578511, -0.0007238491, -0.0006657476, -0.0005773177, -0.0004654671, -0.000400394, -0.0003571032, -0.0003056172, -0.0002759808, -0.0002252402, -0.0001970248, -0.0001846924, -0.0001773415", \
            "-0.0007965364, -0.0007820357, -0.000754916, -0.0007075359, -0.0006313291, -0.0005245185, -0.0004553188, -0.0004076334, -0.0003471246, -0.000310335, -0.0002457777, -0.0002079334, -0.000191963, -0.0001814326", \
            "-0.0007800199, -0.0007730756, -0.0007584661, -0.0007302585, -0.0006796947, -0.0005966743, -0.0005333544, -0.0004848808, -0.0004167197, -0.0003719345, -0.0002850932, -0.0002306362, -0.0002050386, -0.0001900412", \
            "-0.0007072509, -0.0007080012, -0.0007057252, -0.0006956209, -0.0006688184, -0.0006133646, -0.0005640489, -0.000522383, -0.0004579743, -0.00041218, -0.0003154712, -0.0002492674, -0.0002171744, -0.0001971989", \
            "-0.0003954062, -0.0004161536, -0.0004467468, -0.0004841842, -0.0005171756, -0.0005297211, -0.0005206601, -0.0005050452, -0.0004695776, -0.0004370122, -0.0003495712, -0.0002752172, -0.0002352935, -0.0002089334", \
            "5.921964e-05, 1.744025e-05, -4.957964e-05, -0.0001420852, -0.0002455695, -0.0003361995, -0.0003737514, -0.0003901574, -0.0003968251, -0.0003892983, -0.000340416, -0.0002791385, -0.0002409916, -0.000213709", \
            "0.001359463, 0.001277626, 0.001137295, 0.0009235785, 0.0006485346, 0.0003567723, 0.0001982302, 9.724353e-05, -2.435293e-05, -9.251655e-05, -0.0001901909, -0.000213598, -0.0002069538, -0.0001965944", \
            "0.002815427, 0.002706178, 0.002513482, 0.002204745, 0.001776029, 0.001279191, 0.0009897227, 0.0007954681, 0.0005444813, 0.000388272, 0.0001014074, -5.615064e-05, -0.0001144139, -0.0001430443" );
        }
      }
    }
  }
}
