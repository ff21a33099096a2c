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
    index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.3384658, 0.7389299, 1.613213");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.3384658, 0.7389299, 1.613213");
  }
  lu_table_template (delay_B_Y) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.3391349, 0.7395293, 1.612643");
  }
  power_lut_template (energy_B_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.3391349, 0.7395293, 1.612643");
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
      rise_capacitance : 0.00274392;
      fall_capacitance : 0.00265809;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00365419;
      rise_capacitance : 0.00288093;
      fall_capacitance : 0.00267744;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.270718;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.3384658, 0.7389299, 1.613213");
          values ( \
            "0.01539261, 0.01698143, 0.02004856, 0.02597069, 0.03179014, 0.03755075, 0.06053103, 0.1065399, 0.1527555, 0.198974, 0.3848739, 0.7588459, 0.9466103, 2.048685, 4.45477", \
            "0.01767785, 0.01927685, 0.02239327, 0.02841747, 0.03431159, 0.04012481, 0.0632117, 0.1092954, 0.1555458, 0.2017747, 0.3877054, 0.7617195, 0.9494437, 2.051232, 4.45734", \
            "0.02345902, 0.0250021, 0.02807142, 0.03411342, 0.04006304, 0.0459318, 0.06917045, 0.1153741, 0.1616819, 0.2079362, 0.3939194, 0.7679717, 0.9557842, 2.057561, 4.463662", \
            "0.03359481, 0.03604521, 0.04039711, 0.04760381, 0.05354421, 0.05940981, 0.08274061, 0.1291005, 0.1754872, 0.2217894, 0.4078542, 0.7819679, 0.9698371, 2.071807, 4.477918", \
            "0.04107253, 0.04434043, 0.05014213, 0.05977423, 0.06776913, 0.07468623, 0.09826613, 0.1446811, 0.1911162, 0.2374544, 0.4235859, 0.7977454, 0.9856604, 2.087818, 4.493825", \
            "0.0467059, 0.0506437, 0.0576578, 0.0693469, 0.0790537, 0.0874612, 0.113912, 0.1603373, 0.2067954, 0.2531569, 0.4393376, 0.8135241, 1.001451, 2.103557, 4.509684", \
            "0.0560158, 0.0611453, 0.0703526, 0.0858429, 0.098794, 0.1100323, 0.1454076, 0.1958659, 0.242346, 0.288721, 0.4749608, 0.8491943, 1.037127, 2.139348, 4.545458", \
            "0.0627742, 0.0688452, 0.0797855, 0.0983215, 0.1139315, 0.1275299, 0.1704844, 0.2307289, 0.2780044, 0.3243883, 0.510645, 0.8848888, 1.072834, 2.175063, 4.581215", \
            "0.0733851, 0.0811192, 0.0951217, 0.1190384, 0.1393807, 0.157246, 0.2143102, 0.2948249, 0.3552247, 0.4050653, 0.5914027, 0.9656387, 1.153551, 2.255771, 4.661931", \
            "0.080491, 0.0895387, 0.1059589, 0.1341244, 0.1582044, 0.1794436, 0.247919, 0.3455117, 0.4188484, 0.4792126, 0.6722816, 1.046489, 1.234376, 2.33655, 4.742669", \
            "0.0901073, 0.1014653, 0.1221583, 0.1578383, 0.1885333, 0.2157463, 0.3044623, 0.4333473, 0.5312263, 0.6118993, 0.8529893, 1.229364, 1.417235, 2.5192, 4.925103", \
            "0.094886, 0.108055, 0.132103, 0.173717, 0.209637, 0.241577, 0.346292, 0.50018, 0.618304, 0.716123, 1.008653, 1.412344, 1.600255, 2.701959, 5.107716" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.3384658, 0.7389299, 1.613213");
          values ( \
            "0.01207803, 0.01409857, 0.01816441, 0.02634787, 0.03458063, 0.0428168, 0.07595801, 0.1426365, 0.2097133, 0.276795, 0.546726, 1.089835, 1.362667, 2.963019, 6.456896", \
            "0.01208006, 0.01410138, 0.01816788, 0.02635301, 0.03458752, 0.04282236, 0.07595621, 0.1426352, 0.2097133, 0.276795, 0.5467262, 1.089835, 1.36267, 2.963028, 6.456899", \
            "0.01312085, 0.01477452, 0.01835946, 0.02635278, 0.03458826, 0.04282208, 0.07596158, 0.142636, 0.2097117, 0.2767927, 0.5467262, 1.089835, 1.362663, 2.963027, 6.456894", \
            "0.0212734, 0.02273499, 0.02504599, 0.0306145, 0.0371581, 0.0442716, 0.0759617, 0.1426419, 0.2097216, 0.2768001, 0.546722, 1.089835, 1.362664, 2.96303, 6.456896", \
            "0.0288852, 0.0307825, 0.0341771, 0.0399867, 0.0449846, 0.050766, 0.0782942, 0.1426407, 0.2097225, 0.2767986, 0.5467265, 1.089832, 1.362666, 2.96303, 6.456896", \
            "0.0354743, 0.037785, 0.0418727, 0.0487678, 0.0546543, 0.0597429, 0.0838438, 0.1435141, 0.2097273, 0.2768001, 0.5467332, 1.089826, 1.362664, 2.963013, 6.456895", \
            "0.0481055, 0.0512181, 0.0567233, 0.0658888, 0.0735327, 0.0802515, 0.1023586, 0.1530719, 0.2128337, 0.2770879, 0.5467388, 1.089843, 1.362671, 2.963025, 6.456896", \
            "0.0589301, 0.0626931, 0.0693944, 0.0805742, 0.0898566, 0.0979401, 0.1238267, 0.1687879, 0.222864, 0.2824685, 0.5467356, 1.089857, 1.362688, 2.963018, 6.456895", \
            "0.0799912, 0.084923, 0.093762, 0.1086594, 0.1211371, 0.1319789, 0.1661129, 0.2152065, 0.2595223, 0.310343, 0.5503561, 1.089846, 1.362695, 2.963027, 6.45688", \
            "0.0984324, 0.1042941, 0.1148686, 0.1327622, 0.1478384, 0.1610177, 0.2025337, 0.2610832, 0.3064657, 0.3506263, 0.5683944, 1.089861, 1.362753, 2.963069, 6.456871", \
            "0.1351724, 0.1427168, 0.1563923, 0.1797051, 0.1994629, 0.216843, 0.272268, 0.350272, 0.409012, 0.458232, 0.642103, 1.107346, 1.366637, 2.963083, 6.456906", \
            "0.168203, 0.177053, 0.193199, 0.220854, 0.244403, 0.265173, 0.331854, 0.426675, 0.497709, 0.556475, 0.741023, 1.159145, 1.399614, 2.963212, 6.456979" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.3384658, 0.7389299, 1.613213");
          values ( \
            "0.02305553, 0.02533257, 0.0297659, 0.03840419, 0.04693872, 0.05540571, 0.08925283, 0.1571012, 0.2252731, 0.2934458, 0.5676758, 1.119354, 1.396387, 3.022235, 6.571627", \
            "0.02454175, 0.02686346, 0.03139748, 0.04020087, 0.04884671, 0.05739171, 0.09140041, 0.1593494, 0.2275698, 0.2957587, 0.5700317, 1.12176, 1.398665, 3.024197, 6.573556", \
            "0.02927624, 0.03156023, 0.03608433, 0.04496862, 0.053717, 0.06235295, 0.09658935, 0.1647247, 0.2330255, 0.3012528, 0.5755986, 1.127387, 1.404438, 3.029741, 6.579171", \
            "0.04046211, 0.04325481, 0.04829391, 0.05698471, 0.06568421, 0.07432781, 0.1087165, 0.1770791, 0.2455001, 0.3137984, 0.5882737, 1.140146, 1.417288, 3.042881, 6.592314", \
            "0.04943043, 0.05302533, 0.05951443, 0.07057993, 0.07996763, 0.08851413, 0.1227938, 0.1912158, 0.2597027, 0.3280513, 0.6026248, 1.154566, 1.431765, 3.057636, 6.60692", \
            "0.0565405, 0.060806, 0.0685123, 0.0816294, 0.0928009, 0.1026705, 0.1371444, 0.2054976, 0.2739978, 0.3423714, 0.6170072, 1.168998, 1.446207, 3.072007, 6.621459", \
            "0.0690725, 0.0745428, 0.0844684, 0.1014289, 0.1158719, 0.1285798, 0.1698734, 0.2381668, 0.3065776, 0.3749248, 0.6495883, 1.201635, 1.478877, 3.104831, 6.65424", \
            "0.0789811, 0.0853908, 0.0970652, 0.1171186, 0.1342656, 0.1493674, 0.1983076, 0.2712594, 0.3394673, 0.4077278, 0.6822979, 1.234332, 1.511577, 3.137517, 6.687001", \
            "0.0966456, 0.1047032, 0.119423, 0.1448837, 0.1668444, 0.1862857, 0.2495927, 0.3421592, 0.414607, 0.4825165, 0.7565627, 1.308379, 1.585589, 3.211513, 6.760986", \
            "0.1107854, 0.1201455, 0.1372493, 0.1669313, 0.192642, 0.2154967, 0.2904392, 0.4003981, 0.4857606, 0.5580316, 0.8312866, 1.382692, 1.659803, 3.285573, 6.834984", \
            "0.1362523, 0.1479023, 0.1692193, 0.2063363, 0.2386123, 0.2674353, 0.3628413, 0.5047663, 0.6151423, 0.7079763, 1.001432, 1.551334, 1.828111, 3.453173, 7.002273", \
            "0.156845, 0.170291, 0.194923, 0.237906, 0.275357, 0.308872, 0.420267, 0.587613, 0.718701, 0.829047, 1.170059, 1.720943, 1.997252, 3.62118, 7.169771" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.3384658, 0.7389299, 1.613213");
          values ( \
            "0.01674582, 0.01949719, 0.02502354, 0.03612844, 0.04728963, 0.05844572, 0.1033226, 0.193597, 0.2844084, 0.3752193, 0.7406415, 1.475877, 1.845235, 4.011727, 8.741541", \
            "0.01674623, 0.01949806, 0.02502558, 0.03612916, 0.04728943, 0.05844433, 0.1033227, 0.1935969, 0.2844085, 0.3752193, 0.7406413, 1.475877, 1.845233, 4.011734, 8.741556", \
            "0.0167196, 0.01948397, 0.02502128, 0.03612954, 0.04728994, 0.05844741, 0.1033234, 0.193595, 0.2844085, 0.375219, 0.7406413, 1.475877, 1.845231, 4.011733, 8.741554", \
            "0.02285501, 0.02464531, 0.0286606, 0.0378047, 0.0478713, 0.0584678, 0.1033257, 0.1936014, 0.2844118, 0.3752195, 0.7406403, 1.475877, 1.845233, 4.011732, 8.741541", \
            "0.030331, 0.0327196, 0.0371219, 0.0445351, 0.0529665, 0.0621751, 0.1035191, 0.1936005, 0.2844155, 0.3752255, 0.7406439, 1.475875, 1.845226, 4.01172, 8.741543", \
            "0.0366823, 0.0394434, 0.044449, 0.0531913, 0.0605979, 0.0686378, 0.1063152, 0.1936025, 0.284422, 0.3752294, 0.7406481, 1.475878, 1.845234, 4.01173, 8.741542", \
            "0.0490084, 0.0525697, 0.0589558, 0.0697995, 0.0791192, 0.0875226, 0.1191946, 0.1969678, 0.2844259, 0.3752329, 0.7406548, 1.475885, 1.845235, 4.011719, 8.741543", \
            "0.0595613, 0.0638061, 0.0714247, 0.0842865, 0.0951779, 0.1048442, 0.1371715, 0.2068476, 0.2883296, 0.3755584, 0.7406555, 1.475888, 1.845239, 4.011726, 8.741546", \
            "0.0800684, 0.0855316, 0.095368, 0.1120663, 0.1261892, 0.138588, 0.1788197, 0.2422206, 0.3120804, 0.3898761, 0.7406565, 1.475899, 1.845259, 4.01173, 8.741532", \
            "0.0980727, 0.1044986, 0.1160888, 0.1358527, 0.1526556, 0.1674374, 0.2150165, 0.2857986, 0.3480744, 0.4177742, 0.745027, 1.475903, 1.845291, 4.011746, 8.741555", \
            "0.134088, 0.1422389, 0.1569682, 0.182172, 0.203725, 0.222791, 0.284568, 0.37436, 0.445124, 0.507004, 0.789051, 1.476457, 1.845327, 4.011804, 8.74156", \
            "0.166571, 0.176085, 0.193327, 0.222884, 0.248211, 0.270667, 0.343888, 0.450719, 0.533446, 0.6041, 0.861893, 1.497291, 1.849882, 4.011878, 8.741618" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.3391349, 0.7395293, 1.612643");
          values ( \
            "0.01930604, 0.02084175, 0.02386465, 0.02979543, 0.04146394, 0.06459304, 0.1107657, 0.1570715, 0.2033429, 0.3893519, 0.7633887, 0.9528727, 2.054921, 4.457809", \
            "0.02165479, 0.0232141, 0.02627728, 0.03226358, 0.04399369, 0.06717266, 0.1133777, 0.1597011, 0.2059761, 0.3920035, 0.7660858, 0.9556402, 2.057148, 4.460081", \
            "0.02739881, 0.02896479, 0.03205143, 0.03809028, 0.04989865, 0.07316075, 0.1194342, 0.1657889, 0.2120765, 0.3981339, 0.7722446, 0.9619033, 2.063497, 4.466406", \
            "0.03988501, 0.04186541, 0.04549201, 0.05172011, 0.06355541, 0.08689011, 0.1332483, 0.1796455, 0.2259609, 0.4120649, 0.7862137, 0.9759291, 2.077724, 4.480634", \
            "0.04995933, 0.05258233, 0.05739433, 0.06572243, 0.07918103, 0.1025481, 0.1489403, 0.1953599, 0.2416904, 0.4278302, 0.8020017, 0.9917574, 2.093735, 4.496533", \
            "0.057791, 0.0609572, 0.0667742, 0.0768574, 0.093186, 0.1182789, 0.164688, 0.2111144, 0.2574588, 0.4436127, 0.8177988, 1.007562, 2.109478, 4.51239", \
            "0.0711284, 0.0752897, 0.0829638, 0.0963456, 0.1181138, 0.1511928, 0.2003718, 0.2468136, 0.2931541, 0.4793176, 0.8535083, 1.043276, 2.145283, 4.548166", \
            "0.0811201, 0.0860756, 0.0952429, 0.1113142, 0.1376263, 0.1777568, 0.2356926, 0.2825823, 0.328928, 0.515083, 0.8892468, 1.079015, 2.181014, 4.583931", \
            "0.0975442, 0.1039007, 0.1157034, 0.136564, 0.1711191, 0.2244648, 0.3017951, 0.3607084, 0.4097734, 0.5959887, 0.9700947, 1.159818, 2.261775, 4.664667", \
            "0.1093691, 0.1168217, 0.130702, 0.1553291, 0.1964259, 0.2605246, 0.3542363, 0.4257192, 0.4849856, 0.6769776, 1.051046, 1.240714, 2.342578, 4.745426", \
            "0.1277253, 0.1371123, 0.1546383, 0.1858913, 0.2384833, 0.3216753, 0.4454833, 0.5408363, 0.6199813, 0.8582193, 1.234092, 1.423724, 2.525328, 4.927921", \
            "0.139851, 0.150756, 0.17115, 0.207613, 0.269229, 0.367427, 0.515275, 0.630328, 0.726253, 1.015204, 1.417188, 1.606883, 2.708146, 5.110531" );
        }
        rise_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.3391349, 0.7395293, 1.612643");
          values ( \
            "0.01621389, 0.01825114, 0.0223462, 0.03057563, 0.04711117, 0.08033889, 0.1471253, 0.2142755, 0.2814058, 0.5514691, 1.094719, 1.370265, 2.9705, 6.459869", \
            "0.01621251, 0.01825065, 0.02234506, 0.0305748, 0.04711127, 0.08034031, 0.1471253, 0.2142756, 0.2814057, 0.5514692, 1.09472, 1.370268, 2.970507, 6.459871", \
            "0.01640333, 0.01831719, 0.02234152, 0.03057917, 0.0471126, 0.08034069, 0.1471266, 0.214276, 0.281406, 0.5514692, 1.094719, 1.370267, 2.970512, 6.459871", \
            "0.02266153, 0.02401774, 0.02695129, 0.0334621, 0.0480309, 0.0803475, 0.1471282, 0.2142775, 0.2814086, 0.5514708, 1.094719, 1.370269, 2.97051, 6.459867", \
            "0.0306542, 0.0324616, 0.0357528, 0.0413595, 0.0535082, 0.0821542, 0.1471289, 0.2142825, 0.2814105, 0.5514724, 1.09472, 1.370266, 2.970511, 6.45987", \
            "0.0375644, 0.0397226, 0.0436287, 0.0503519, 0.0615628, 0.087116, 0.1478027, 0.214291, 0.2814064, 0.5514738, 1.09472, 1.370271, 2.970515, 6.459869", \
            "0.0509378, 0.0538245, 0.059018, 0.0678177, 0.0818989, 0.1044183, 0.1566432, 0.2170402, 0.2816406, 0.5514714, 1.094728, 1.370273, 2.970506, 6.459868", \
            "0.0623248, 0.0658531, 0.0721944, 0.0829035, 0.0998195, 0.1254616, 0.1716814, 0.2265829, 0.286643, 0.5514806, 1.094721, 1.37028, 2.970514, 6.45987", \
            "0.0839821, 0.0887303, 0.0972684, 0.1117081, 0.1344173, 0.1680222, 0.2168877, 0.2622165, 0.3136898, 0.5548574, 1.094737, 1.370304, 2.970522, 6.459861", \
            "0.1024257, 0.1081705, 0.1185384, 0.1361188, 0.1638544, 0.2047441, 0.2628971, 0.3082171, 0.3532148, 0.5724864, 1.094745, 1.37031, 2.970512, 6.45988", \
            "0.1380465, 0.1456208, 0.1593319, 0.1826895, 0.219797, 0.27489, 0.352358, 0.41092, 0.460054, 0.645227, 1.111825, 1.373996, 2.970553, 6.459903", \
            "0.169138, 0.178206, 0.194611, 0.222658, 0.267418, 0.334358, 0.428936, 0.499743, 0.55839, 0.743303, 1.163155, 1.40636, 2.970682, 6.459938" );
        }
        cell_fall (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.3391349, 0.7395293, 1.612643");
          values ( \
            "0.02772774, 0.02991109, 0.03421994, 0.04273045, 0.05962666, 0.09340383, 0.1612253, 0.22938, 0.2975494, 0.571763, 1.123424, 1.403176, 3.028773, 6.573416", \
            "0.02998961, 0.0322212, 0.03661524, 0.0452461, 0.06227698, 0.09617031, 0.1640505, 0.2322445, 0.3004206, 0.5746779, 1.126417, 1.406055, 3.031321, 6.575924", \
            "0.03553285, 0.03777283, 0.04220734, 0.05094036, 0.06813365, 0.1021965, 0.1702102, 0.2384648, 0.3066674, 0.5809769, 1.132755, 1.412519, 3.037677, 6.582337", \
            "0.04731151, 0.04965411, 0.05407841, 0.06279531, 0.08006611, 0.1143079, 0.1825206, 0.25087, 0.3191285, 0.5935375, 1.145378, 1.425261, 3.050736, 6.595413", \
            "0.05736603, 0.06027103, 0.06572053, 0.07563343, 0.09314893, 0.1274552, 0.1957987, 0.2642279, 0.3325382, 0.6070404, 1.158941, 1.438847, 3.064421, 6.609036", \
            "0.0655191, 0.0689226, 0.0752339, 0.0864985, 0.1060382, 0.1405561, 0.2089844, 0.2774755, 0.3458282, 0.6204143, 1.17237, 1.452289, 3.077841, 6.622528", \
            "0.0796112, 0.0841033, 0.0923354, 0.1066697, 0.1305722, 0.169875, 0.2387571, 0.3073546, 0.3757825, 0.6505298, 1.202596, 1.482548, 3.108217, 6.652905", \
            "0.0901228, 0.095604, 0.1056056, 0.1228436, 0.1510023, 0.1958226, 0.2685531, 0.3372505, 0.4057436, 0.6806292, 1.232795, 1.51277, 3.138478, 6.683229", \
            "0.1075055, 0.1148466, 0.1282042, 0.1511027, 0.1879741, 0.244678, 0.3316727, 0.4047876, 0.4734578, 0.7486367, 1.300999, 1.58102, 3.206861, 6.751671", \
            "0.1209103, 0.129689, 0.1456791, 0.1731378, 0.2173571, 0.2847863, 0.3855147, 0.4676996, 0.5409146, 0.8166716, 1.369229, 1.649278, 3.275231, 6.820091", \
            "0.1460843, 0.1571873, 0.1774853, 0.2126133, 0.2697173, 0.3572153, 0.4859013, 0.5874313, 0.6752863, 0.9702683, 1.523392, 1.803537, 3.429688, 6.974642", \
            "0.167643, 0.1805, 0.204066, 0.245002, 0.311972, 0.415404, 0.567957, 0.68715, 0.788784, 1.119239, 1.677536, 1.957834, 3.584183, 7.129226" );
        }
        fall_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.3391349, 0.7395293, 1.612643");
          values ( \
            "0.01674781, 0.01949832, 0.0250238, 0.03612853, 0.05844584, 0.1033229, 0.1935977, 0.2844093, 0.3752212, 0.7406459, 1.475886, 1.848854, 4.014974, 8.738461", \
            "0.01675015, 0.0195, 0.02502589, 0.03612901, 0.05844442, 0.1033229, 0.1935978, 0.2844097, 0.375221, 0.740646, 1.475886, 1.848853, 4.014975, 8.738467", \
            "0.01675616, 0.0195031, 0.02502737, 0.03612997, 0.05844757, 0.103324, 0.1935959, 0.2844097, 0.375221, 0.7406459, 1.475887, 1.848851, 4.01497, 8.738467", \
            "0.018729, 0.0211342, 0.0261096, 0.0364824, 0.058451, 0.1033254, 0.1936015, 0.2844134, 0.3752221, 0.7406445, 1.475887, 1.848854, 4.014967, 8.738472", \
            "0.0236294, 0.026113, 0.0307951, 0.0400314, 0.0601299, 0.1033467, 0.1936019, 0.2844171, 0.3752262, 0.7406475, 1.475886, 1.848847, 4.014962, 8.738465", \
            "0.0283246, 0.0309538, 0.0359968, 0.0455189, 0.0639535, 0.1049502, 0.1936034, 0.2844162, 0.3752308, 0.7406491, 1.475887, 1.848854, 4.014975, 8.738462", \
            "0.0389102, 0.0419035, 0.0475246, 0.0578491, 0.0767018, 0.1132664, 0.1958797, 0.2844452, 0.3752397, 0.7406623, 1.475894, 1.848851, 4.01496, 8.738467", \
            "0.0491297, 0.0524726, 0.0586942, 0.0699041, 0.0898136, 0.125788, 0.2026171, 0.2873478, 0.375629, 0.7406537, 1.475895, 1.848858, 4.014967, 8.738468", \
            "0.0707432, 0.0747496, 0.0821674, 0.0953784, 0.1180389, 0.1570102, 0.2277884, 0.3041907, 0.3861457, 0.7406629, 1.475925, 1.848884, 4.01497, 8.738456", \
            "0.0904816, 0.0950263, 0.1034709, 0.1185198, 0.144048, 0.1865137, 0.2599688, 0.3303165, 0.4062675, 0.744806, 1.475901, 1.848909, 4.014988, 8.738477", \
            "0.1286269, 0.134379, 0.145057, 0.164073, 0.195907, 0.24699, 0.329486, 0.402861, 0.472619, 0.777586, 1.477166, 1.848897, 4.015002, 8.73849", \
            "0.160624, 0.167487, 0.180286, 0.203017, 0.240844, 0.300498, 0.393298, 0.47235, 0.545569, 0.831359, 1.494569, 1.854423, 4.0151, 8.738522" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.3384658, 0.7389299, 1.613213");
          values ( \
            "0.005342058, 0.005393606, 0.005461794, 0.005531913, 0.00556682, 0.005587642, 0.005623442, 0.005643199, 0.005651897, 0.005651224, 0.005654942, 0.005644004, 0.005681881, 0.005663971, 0.005661031", \
            "0.005192825, 0.005249965, 0.005336021, 0.005439908, 0.005498659, 0.005535681, 0.005603641, 0.005645118, 0.005658976, 0.005667303, 0.005677741, 0.005675203, 0.005655479, 0.00571317, 0.00570903", \
            "0.005035442, 0.005081915, 0.005161839, 0.005279251, 0.005358617, 0.00541412, 0.005529859, 0.005608436, 0.005638453, 0.005654541, 0.005679101, 0.005689926, 0.005672277, 0.005606367, 0.005613028", \
            "0.004953608, 0.004977535, 0.005024699, 0.005110023, 0.005181851, 0.005241205, 0.005392475, 0.005520672, 0.005575507, 0.005606378, 0.005656458, 0.005682722, 0.005678271, 0.005635161, 0.00565096", \
            "0.004980397, 0.004989946, 0.005010676, 0.005059203, 0.005108441, 0.005154251, 0.00529557, 0.005443467, 0.005514441, 0.005555974, 0.005627814, 0.005668641, 0.005675659, 0.005690998, 0.005674956", \
            "0.005046103, 0.005045763, 0.005049056, 0.005069041, 0.005096637, 0.005128325, 0.005242504, 0.005388422, 0.005465574, 0.005516689, 0.005602771, 0.005654237, 0.005663857, 0.005668748, 0.005674952", \
            "0.005252115, 0.005235647, 0.005211064, 0.005185233, 0.005176302, 0.00517829, 0.005221329, 0.005326369, 0.005402404, 0.005454397, 0.005560044, 0.005626075, 0.005641248, 0.005676271, 0.005686942", \
            "0.005497452, 0.005468527, 0.005422404, 0.005361581, 0.005324606, 0.005302953, 0.005280278, 0.005326313, 0.005382143, 0.00542911, 0.005534279, 0.005606313, 0.005624227, 0.005665117, 0.005686932", \
            "0.00612119, 0.006069943, 0.005984387, 0.00585928, 0.005770732, 0.005705996, 0.005557943, 0.005466522, 0.005455165, 0.0054654, 0.005527951, 0.005593187, 0.005603621, 0.005650099, 0.005676846", \
            "0.006796227, 0.006727206, 0.006609791, 0.006430995, 0.006298817, 0.006197359, 0.005942146, 0.005722576, 0.005636354, 0.005598597, 0.00558019, 0.00561191, 0.005607358, 0.005645848, 0.00566676", \
            "0.008409489, 0.008310628, 0.008138038, 0.007861672, 0.007646819, 0.007474317, 0.007007782, 0.006528093, 0.006276463, 0.006123876, 0.005866414, 0.005751218, 0.005725156, 0.005693748, 0.005670582", \
            "0.01008462, 0.009964033, 0.009750224, 0.009398547, 0.009116621, 0.008884233, 0.00823194, 0.007516689, 0.007109438, 0.006843459, 0.006322153, 0.006004266, 0.005929595, 0.005758492, 0.005698404" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.002024127, 0.004072598, 0.006133387, 0.008194177, 0.01648691, 0.0331721, 0.04995764, 0.06674317, 0.1342891, 0.2701933, 0.3384658, 0.7389299, 1.613213");
          values ( \
            "-0.0004149385, -0.0003768455, -0.0003261966, -0.0002730404, -0.0002459639, -0.000229931, -0.0002014551, -0.0001843954, -0.0001769038, -0.000176696, -0.0001696473, -0.0001639473, -0.0001456213, -0.0001346519, -0.0001413607", \
            "-0.0005825725, -0.0005355476, -0.0004652199, -0.0003803526, -0.0003320123, -0.0003012312, -0.0002428959, -0.000207379, -0.0001934638, -0.0001872848, -0.0001770741, -0.0001674874, -0.0001690032, -0.0001460315, -0.0001459085", \
            "-0.0007593495, -0.0007174879, -0.0006466574, -0.0005439521, -0.0004751234, -0.0004268184, -0.0003249291, -0.0002543147, -0.0002266032, -0.0002126542, -0.0001894584, -0.0001775796, -0.0001690767, -0.0001673641, -0.0001659377", \
            "-0.0008635851, -0.0008402581, -0.0007953175, -0.0007153281, -0.0006494498, -0.0005958567, -0.0004591506, -0.0003425835, -0.0002918592, -0.000263645, -0.0002172365, -0.000192639, -0.0001876119, -0.0001683253, -0.0001644044", \
            "-0.0008519243, -0.0008416474, -0.0008190193, -0.0007709645, -0.0007241342, -0.0006812851, -0.0005517828, -0.0004163192, -0.0003500775, -0.0003113944, -0.0002446079, -0.0002070961, -0.0001989322, -0.0001828323, -0.0001746684", \
            "-0.0007976719, -0.0007963396, -0.0007894471, -0.0007664136, -0.0007380245, -0.0007084686, -0.0006023455, -0.0004685739, -0.0003949816, -0.0003497943, -0.0002683218, -0.0002199596, -0.000209733, -0.0001872161, -0.0001773385", \
            "-0.0006129496, -0.000626315, -0.000645036, -0.0006637109, -0.0006684122, -0.0006654121, -0.0006232958, -0.0005265633, -0.0004564455, -0.0004074837, -0.0003086625, -0.0002441471, -0.0002296607, -0.0001974477, -0.0001827499", \
            "-0.0003862164, -0.0004112055, -0.0004500313, -0.0005011123, -0.0005317607, -0.0005505207, -0.0005686309, -0.0005262003, -0.0004741654, -0.0004320193, -0.0003335498, -0.000261046, -0.0002443788, -0.0002050415, -0.0001867007", \
            "0.0002029382, 0.0001556346, 7.813185e-05, -3.403087e-05, -0.0001127645, -0.0001717808, -0.0003064937, -0.0003920167, -0.0004038103, -0.000395346, -0.0003398586, -0.0002751486, -0.0002579308, -0.0002139781, -0.0001915342", \
            "0.0008512577, 0.0007852095, 0.0006741538, 0.000508299, 0.0003876498, 0.0002938423, 5.831403e-05, -0.0001479274, -0.0002306836, -0.0002673806, -0.0002888798, -0.0002591002, -0.0002474935, -0.0002125493, -0.0001914057", \
            "0.002422304, 0.002323046, 0.002150846, 0.001881251, 0.001676186, 0.001512244, 0.001074012, 0.0006215604, 0.0003814216, 0.0002348268, -1.448534e-05, -0.0001277865, -0.0001444134, -0.0001692126, -0.0001734202", \
            "0.004069322, 0.003944979, 0.003725645, 0.003371873, 0.003094352, 0.00286794, 0.002245137, 0.001567741, 0.001179678, 0.0009244246, 0.0004220517, 0.0001144338, 5.215175e-05, -7.74661e-05, -0.000131543" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.3391349, 0.7395293, 1.612643");
          values ( \
            "0.007106533, 0.007104734, 0.007123274, 0.007147793, 0.007176495, 0.007207586, 0.007240752, 0.007267866, 0.007273907, 0.007304426, 0.007317553, 0.007350738, 0.007400197, 0.007423948", \
            "0.00698648, 0.006989708, 0.007021074, 0.007063356, 0.007111623, 0.007158544, 0.007201311, 0.007234505, 0.007240306, 0.007275625, 0.007303152, 0.007293137, 0.007360596, 0.007387947", \
            "0.00684013, 0.006842099, 0.006882985, 0.006943812, 0.00701777, 0.007092162, 0.007156989, 0.007200123, 0.007209544, 0.007254024, 0.00728995, 0.007291935, 0.007253794, 0.007291945", \
            "0.006735001, 0.006718664, 0.006752526, 0.006811207, 0.006897321, 0.006999035, 0.007092744, 0.007152298, 0.00716938, 0.007227781, 0.007275871, 0.007288329, 0.007294588, 0.007315941", \
            "0.006736852, 0.006707605, 0.006724215, 0.006763895, 0.006837061, 0.006938487, 0.007045978, 0.007099982, 0.007135137, 0.007208898, 0.007262666, 0.007276517, 0.007321237, 0.007327937", \
            "0.006782915, 0.00675946, 0.00676341, 0.006774161, 0.006820209, 0.006908359, 0.007014932, 0.007089346, 0.007114771, 0.007192255, 0.007253386, 0.007282317, 0.007310489, 0.007341867", \
            "0.006954207, 0.006925029, 0.006910552, 0.006893511, 0.006885043, 0.006912296, 0.006992517, 0.007048725, 0.007087361, 0.007171289, 0.007238424, 0.007256507, 0.00731011, 0.007353857", \
            "0.007170913, 0.007137784, 0.00710829, 0.007065629, 0.00701758, 0.006986506, 0.00701562, 0.007079119, 0.007088352, 0.007167284, 0.007229462, 0.00726309, 0.007317662, 0.007353847", \
            "0.007736915, 0.007696942, 0.007640213, 0.007549517, 0.007425381, 0.007290433, 0.007184143, 0.007168807, 0.007170005, 0.007196956, 0.007241859, 0.007249676, 0.007300739, 0.007343759", \
            "0.008357738, 0.008312434, 0.008234324, 0.00810474, 0.007915986, 0.00768707, 0.007467891, 0.007406118, 0.007322118, 0.007278155, 0.007282181, 0.007290223, 0.007321201, 0.007345671", \
            "0.009851083, 0.00979711, 0.009683654, 0.009487736, 0.009182123, 0.008770227, 0.008309348, 0.008047716, 0.007888366, 0.007607811, 0.007462288, 0.007430425, 0.007377676, 0.007361489", \
            "0.01140488, 0.01134526, 0.01120653, 0.01096229, 0.01056801, 0.01000546, 0.00932572, 0.008940961, 0.008647043, 0.008090434, 0.00774741, 0.007683685, 0.007479464, 0.007401308" );
        }
        fall_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006014, 0.00202413, 0.004072606, 0.008194201, 0.01648697, 0.03317225, 0.04995788, 0.06674351, 0.1342898, 0.270195, 0.3391349, 0.7395293, 1.612643");
          values ( \
            "-0.0003196754, -0.0002979946, -0.0002687333, -0.0002366971, -0.000209388, -0.0001906057, -0.0001788452, -0.0001731095, -0.0001738193, -0.0001682262, -0.0001630147, -0.0001434496, -0.0001343314, -0.0001381097", \
            "-0.0004407504, -0.0004099497, -0.0003643516, -0.000309759, -0.0002581032, -0.0002190493, -0.0001948808, -0.0001850109, -0.0001809127, -0.0001738544, -0.0001657016, -0.000165461, -0.0001452465, -0.000146368", \
            "-0.0005905824, -0.0005579072, -0.0005046399, -0.0004305822, -0.0003482652, -0.000277445, -0.0002282133, -0.0002086725, -0.0001990712, -0.0001824009, -0.0001743094, -0.0001664258, -0.0001662284, -0.0001653017", \
            "-0.0007224077, -0.0006975448, -0.0006536711, -0.0005829565, -0.0004857883, -0.000381391, -0.000294801, -0.0002577338, -0.0002371433, -0.0002033347, -0.0001856456, -0.000181653, -0.0001657501, -0.0001632805", \
            "-0.000776638, -0.0007578511, -0.0007238491, -0.0006657476, -0.0005773177, -0.0004654671, -0.0003571032, -0.0003056306, -0.000275969, -0.0002252402, -0.0001970248, -0.0001908983, -0.0001789424, -0.0001725448", \
            "-0.0007965364, -0.0007820357, -0.000754916, -0.0007075359, -0.0006313291, -0.0005245185, -0.0004076334, -0.0003467413, -0.000310335, -0.0002457777, -0.0002079334, -0.0002000922, -0.000182682, -0.0001751417", \
            "-0.0007800199, -0.0007730756, -0.0007584661, -0.0007302585, -0.0006796947, -0.0005966743, -0.0004848808, -0.0004166905, -0.0003717859, -0.0002850932, -0.0002306362, -0.0002184601, -0.000192001, -0.0001801302", \
            "-0.0007072509, -0.0007080012, -0.0007057252, -0.0006956209, -0.0006688184, -0.0006133646, -0.000522383, -0.0004579038, -0.00041218, -0.0003154712, -0.0002492674, -0.0002343275, -0.0001999853, -0.0001842343", \
            "-0.0003954062, -0.0004161536, -0.0004467468, -0.0004841842, -0.0005171756, -0.0005297211, -0.0005050452, -0.0004695403, -0.0004373611, -0.0003495592, -0.0002752172, -0.0002568155, -0.0002123933, -0.0001905325", \
            "5.921964e-05, 1.744025e-05, -4.957964e-05, -0.0001420852, -0.0002455695, -0.0003361995, -0.0003901574, -0.0003966159, -0.0003892983, -0.000340416, -0.0002791385, -0.000262166, -0.0002177102, -0.0001933472", \
            "0.001359463, 0.001277626, 0.001137295, 0.0009235785, 0.0006485346, 0.0003567723, 9.724353e-05, -2.43579e-05, -9.246324e-05, -0.0001902184, -0.000213598, -0.0002116976, -0.0001982146, -0.0001860381", \
            "0.002815427, 0.002706178, 0.002513482, 0.002204745, 0.001776029, 0.001279191, 0.0007954681, 0.0005444354, 0.000388272, 0.0001014074, -5.615064e-05, -8.529627e-05, -0.0001401033, -0.0001596582" );
        }
      }
    }
  }
}
