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
    index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.006133474, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672717, 0.8080709");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.006133474, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672717, 0.8080709");
  }
  lu_table_template (delay_B_Y) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672646, 0.8080462");
  }
  power_lut_template (energy_B_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672646, 0.8080462");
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
      capacitance : 0.00374858;
      rise_capacitance : 0.00374893;
      fall_capacitance : 0.00374822;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364117;
      rise_capacitance : 0.00369243;
      fall_capacitance : 0.00358991;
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
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.006133474, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672717, 0.8080709");
          values ( \
            "0.01539346, 0.01698144, 0.0200486, 0.02597083, 0.03179038, 0.0375511, 0.06053191, 0.08355203, 0.1065434, 0.1527723, 0.1989852, 0.3849076, 0.7589517, 1.301303, 2.239207", \
            "0.01767752, 0.01927687, 0.02239331, 0.02841761, 0.03431184, 0.04012517, 0.06321258, 0.08628021, 0.1092975, 0.1555539, 0.201781, 0.3877255, 0.7617808, 1.304137, 2.242043", \
            "0.02346344, 0.02500212, 0.02807146, 0.03411356, 0.04006329, 0.04593215, 0.06917135, 0.09231665, 0.1153762, 0.1616856, 0.2079411, 0.3939314, 0.7680108, 1.310378, 2.24829", \
            "0.03360361, 0.03604521, 0.04039711, 0.04760391, 0.05354441, 0.05941011, 0.08274151, 0.1059735, 0.1291026, 0.1754907, 0.2217943, 0.4078655, 0.7819936, 1.324382, 2.262307", \
            "0.04107863, 0.04434043, 0.05014213, 0.05977443, 0.06776923, 0.07468683, 0.09826703, 0.1215257, 0.1446833, 0.1911229, 0.2374608, 0.4235972, 0.7977711, 1.34018, 2.278118", \
            "0.04671, 0.0506437, 0.0576579, 0.0693471, 0.0790541, 0.0874617, 0.1139129, 0.137173, 0.1603394, 0.2068032, 0.2531618, 0.439349, 0.8135498, 1.355978, 2.293928", \
            "0.056018, 0.0611452, 0.0703527, 0.0858432, 0.0987991, 0.110033, 0.1454087, 0.1725198, 0.195868, 0.2423517, 0.2887276, 0.4749721, 0.8492203, 1.391669, 2.329637", \
            "0.0627766, 0.0688451, 0.0797857, 0.0983219, 0.1139321, 0.1275306, 0.1704858, 0.2033847, 0.2307312, 0.2780054, 0.3243933, 0.5106563, 0.8849148, 1.427374, 2.365356", \
            "0.0733876, 0.0811191, 0.0951219, 0.1190389, 0.139385, 0.157247, 0.2143121, 0.2582924, 0.294828, 0.355229, 0.4050683, 0.5914137, 0.9656647, 1.508102, 2.446062", \
            "0.0804937, 0.0895392, 0.1059591, 0.1341249, 0.1582053, 0.1794448, 0.2479212, 0.3011643, 0.3455155, 0.4188521, 0.4792186, 0.6722926, 1.046515, 1.588895, 2.526843", \
            "0.0901103, 0.1014653, 0.1221583, 0.1578393, 0.1885333, 0.2157473, 0.3044653, 0.3744833, 0.4333523, 0.5312343, 0.6119103, 0.8530023, 1.22939, 1.771667, 2.709423", \
            "0.094889, 0.108055, 0.132104, 0.173718, 0.209639, 0.241579, 0.346295, 0.429631, 0.500186, 0.618309, 0.716133, 1.008668, 1.41237, 1.954595, 2.892229" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.006133474, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672717, 0.8080709");
          values ( \
            "0.01207545, 0.01409858, 0.01816447, 0.02634806, 0.03458097, 0.04281731, 0.07595927, 0.1092999, 0.1426403, 0.2097222, 0.2768039, 0.546745, 1.089875, 1.877417, 3.239342", \
            "0.01207563, 0.01410143, 0.01816794, 0.02635319, 0.03458786, 0.04282286, 0.07595748, 0.109297, 0.1426382, 0.2097208, 0.2768028, 0.5467444, 1.089875, 1.877417, 3.239341", \
            "0.01311596, 0.01477451, 0.01835951, 0.02635297, 0.03458866, 0.04282264, 0.07596284, 0.109303, 0.1426391, 0.2097168, 0.2767999, 0.546743, 1.089875, 1.877416, 3.239341", \
            "0.02127441, 0.02273504, 0.02504605, 0.0306147, 0.0371584, 0.044272, 0.075963, 0.1093075, 0.1426449, 0.2097267, 0.2768074, 0.5467385, 1.089872, 1.877414, 3.23934", \
            "0.028891, 0.0307824, 0.0341772, 0.0399869, 0.0449836, 0.0507652, 0.0782954, 0.1095662, 0.1426438, 0.2097268, 0.2768085, 0.5467429, 1.089869, 1.877413, 3.239339", \
            "0.035484, 0.0377844, 0.0418727, 0.0487679, 0.0546545, 0.0597432, 0.0838448, 0.1125184, 0.1435171, 0.209728, 0.2768072, 0.5467497, 1.089864, 1.87741, 3.239337", \
            "0.0481202, 0.0512174, 0.0567234, 0.0658891, 0.073544, 0.0802519, 0.1023594, 0.1261558, 0.1530745, 0.2128359, 0.277099, 0.5467553, 1.089881, 1.8774, 3.23933", \
            "0.0589468, 0.062693, 0.0693945, 0.0805745, 0.089857, 0.0979405, 0.1238277, 0.1452032, 0.1687902, 0.222861, 0.282475, 0.5467523, 1.089894, 1.877413, 3.239323", \
            "0.0800063, 0.0849237, 0.0937621, 0.1086598, 0.1211575, 0.1319795, 0.166114, 0.1926084, 0.2152084, 0.2595193, 0.3103408, 0.550372, 1.089889, 1.877446, 3.239321", \
            "0.0984466, 0.1042958, 0.1148686, 0.1327625, 0.147839, 0.1610185, 0.2025349, 0.2343459, 0.2610856, 0.3064781, 0.3506313, 0.5684092, 1.089898, 1.877461, 3.239373", \
            "0.1351858, 0.1427238, 0.1563922, 0.1797046, 0.1994889, 0.216844, 0.27227, 0.314901, 0.350275, 0.409007, 0.458208, 0.642116, 1.107381, 1.877457, 3.239363", \
            "0.168215, 0.177054, 0.193199, 0.220855, 0.244404, 0.265174, 0.331855, 0.383581, 0.426678, 0.497759, 0.556482, 0.741034, 1.159177, 1.883513, 3.239415" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.006133474, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672717, 0.8080709");
          values ( \
            "0.02306018, 0.02533258, 0.02976597, 0.03840439, 0.04693907, 0.05540623, 0.08925413, 0.1231942, 0.1571016, 0.2252882, 0.2934558, 0.5677167, 1.119493, 1.919556, 3.303127", \
            "0.02454587, 0.02686348, 0.03139755, 0.04020106, 0.04884707, 0.05739223, 0.09140171, 0.1254095, 0.1593525, 0.2275775, 0.2957652, 0.5700578, 1.121851, 1.92192, 3.305495", \
            "0.02927784, 0.03156025, 0.0360844, 0.04496882, 0.05371737, 0.06235345, 0.09659065, 0.1307148, 0.1647278, 0.2330312, 0.3012602, 0.5756184, 1.127446, 1.92753, 3.311114", \
            "0.04046351, 0.04325481, 0.04829401, 0.05698491, 0.06568451, 0.07432841, 0.1087178, 0.1429738, 0.1770822, 0.2455053, 0.3138057, 0.5882905, 1.140187, 1.940302, 3.323904", \
            "0.04943043, 0.05302533, 0.05951453, 0.07058013, 0.07996793, 0.08851453, 0.1227951, 0.1570737, 0.1912189, 0.2597087, 0.3280586, 0.6026416, 1.154604, 1.954748, 3.338368", \
            "0.0565362, 0.060806, 0.0685125, 0.0816297, 0.0928013, 0.1026711, 0.1371457, 0.1713637, 0.2055007, 0.2740078, 0.3423787, 0.617024, 1.169036, 1.969205, 3.35284", \
            "0.0690623, 0.074543, 0.0844686, 0.1014293, 0.1158697, 0.1285805, 0.1698748, 0.2041597, 0.2381699, 0.3065831, 0.3749367, 0.6496051, 1.201673, 2.00188, 3.38554", \
            "0.0789666, 0.0853909, 0.0970654, 0.117119, 0.1342663, 0.1493683, 0.1983092, 0.2371533, 0.2712625, 0.3394744, 0.4077351, 0.6823147, 1.23437, 2.034586, 3.418259", \
            "0.096631, 0.1047033, 0.1194232, 0.1448842, 0.1668304, 0.1862868, 0.2495948, 0.2996504, 0.3421629, 0.4146114, 0.4825256, 0.7565797, 1.308417, 2.108573, 3.492223", \
            "0.1107721, 0.1201456, 0.1372496, 0.1669319, 0.192643, 0.215498, 0.2904417, 0.3499441, 0.4004025, 0.4857696, 0.5580386, 0.8313026, 1.38273, 2.182702, 3.566273", \
            "0.1362413, 0.1479023, 0.1692193, 0.2063373, 0.2385983, 0.2674373, 0.3628453, 0.4394763, 0.5047723, 0.6151493, 0.7079883, 1.001448, 1.551371, 2.350669, 3.733817", \
            "0.156835, 0.170291, 0.194923, 0.237907, 0.275359, 0.308874, 0.420271, 0.510408, 0.58762, 0.718703, 0.829058, 1.170077, 1.720981, 2.519195, 3.901761" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.006133474, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672717, 0.8080709");
          values ( \
            "0.01674631, 0.01949721, 0.02502362, 0.0361287, 0.04729009, 0.05844632, 0.1033242, 0.148464, 0.1936011, 0.2844159, 0.3752292, 0.7406644, 1.47593, 2.542065, 4.385773", \
            "0.01674566, 0.01949807, 0.02502566, 0.03612941, 0.04728988, 0.05844502, 0.1033244, 0.1484639, 0.193601, 0.2844158, 0.3752291, 0.740664, 1.47593, 2.542065, 4.385773", \
            "0.01672006, 0.01948399, 0.02502136, 0.03612976, 0.04729039, 0.0584481, 0.1033251, 0.1484605, 0.1935992, 0.2844151, 0.3752288, 0.7406645, 1.475929, 2.542065, 4.385774", \
            "0.02285297, 0.02464533, 0.0286607, 0.037805, 0.0478718, 0.0584684, 0.1033274, 0.1484667, 0.1936056, 0.2844187, 0.3752292, 0.7406627, 1.475928, 2.542065, 4.385773", \
            "0.0303296, 0.0327197, 0.0371219, 0.0445354, 0.052965, 0.0621736, 0.1035209, 0.1484684, 0.1936047, 0.2844234, 0.3752353, 0.7406663, 1.475927, 2.542064, 4.385772", \
            "0.0366791, 0.0394433, 0.044449, 0.0531915, 0.0605973, 0.0686384, 0.1063167, 0.148807, 0.1936066, 0.2844183, 0.375239, 0.7406696, 1.475929, 2.542062, 4.385771", \
            "0.0490014, 0.0525695, 0.0589559, 0.0697998, 0.0791277, 0.0875231, 0.1191959, 0.1563851, 0.1969717, 0.2844282, 0.3752396, 0.7406772, 1.475936, 2.542066, 4.385769", \
            "0.0595591, 0.0638063, 0.0714247, 0.0842868, 0.0951783, 0.1048448, 0.1371726, 0.1699928, 0.2068509, 0.2883022, 0.3755681, 0.740678, 1.475939, 2.54207, 4.385766", \
            "0.0800696, 0.0855316, 0.0953682, 0.1120667, 0.126201, 0.1385887, 0.1788211, 0.2116463, 0.2422236, 0.3120858, 0.3898675, 0.740678, 1.47595, 2.542083, 4.385784", \
            "0.0980726, 0.1044986, 0.1160891, 0.1358531, 0.1526561, 0.1674383, 0.2150181, 0.2528632, 0.2858007, 0.3480742, 0.4177825, 0.745048, 1.475953, 2.542111, 4.385782", \
            "0.1340869, 0.1422388, 0.156968, 0.182173, 0.20374, 0.222792, 0.28457, 0.333143, 0.374364, 0.445133, 0.507013, 0.789069, 1.476507, 2.542136, 4.385805", \
            "0.166569, 0.176085, 0.193327, 0.222885, 0.248212, 0.270668, 0.34389, 0.401758, 0.450723, 0.533474, 0.604107, 0.86191, 1.497339, 2.542308, 4.385846" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672646, 0.8080462");
          values ( \
            "0.019308, 0.02084176, 0.02386469, 0.02979554, 0.04146423, 0.06459376, 0.08771003, 0.1107675, 0.1570828, 0.2033504, 0.3893795, 0.7634964, 1.305866, 2.243746", \
            "0.02165672, 0.02321411, 0.02627732, 0.03226369, 0.04399398, 0.06717338, 0.09031051, 0.1133794, 0.159707, 0.205981, 0.3920203, 0.7661425, 1.308514, 2.246396", \
            "0.02739898, 0.0289648, 0.03205147, 0.03809039, 0.04989894, 0.07316145, 0.09634145, 0.119436, 0.1657919, 0.2120806, 0.3981438, 0.7722785, 1.314656, 2.252541", \
            "0.03988331, 0.04186541, 0.04549201, 0.05172021, 0.06355561, 0.08689081, 0.1101186, 0.1332501, 0.1796484, 0.2259649, 0.4120741, 0.7862346, 1.328623, 2.266515", \
            "0.04995413, 0.05258233, 0.05739443, 0.06572253, 0.07918123, 0.1025489, 0.1257964, 0.148942, 0.1953648, 0.2416946, 0.4278394, 0.8020226, 1.344421, 2.282319", \
            "0.0577848, 0.0609572, 0.0667743, 0.0768576, 0.0931864, 0.1182796, 0.1415402, 0.16469, 0.2111251, 0.2574628, 0.4436219, 0.8178197, 1.360228, 2.298131", \
            "0.071121, 0.0752895, 0.0829639, 0.0963458, 0.1181143, 0.1511937, 0.1771596, 0.2003735, 0.2468187, 0.2931626, 0.4793268, 0.8535293, 1.395944, 2.333854", \
            "0.0811124, 0.0860754, 0.095243, 0.1113145, 0.1376269, 0.1777579, 0.2092234, 0.2356945, 0.2825831, 0.3289321, 0.5150923, 0.8892678, 1.431682, 2.36959", \
            "0.0975366, 0.1039006, 0.1157036, 0.1365643, 0.1711199, 0.2244663, 0.2664859, 0.3017975, 0.3607145, 0.4097726, 0.5959977, 0.9701157, 1.512459, 2.450341", \
            "0.1093615, 0.1168218, 0.1307022, 0.1553295, 0.1964268, 0.2605263, 0.311392, 0.3542393, 0.42572, 0.4849906, 0.6769866, 1.051067, 1.593314, 2.531135", \
            "0.1277173, 0.1371123, 0.1546383, 0.1858913, 0.2384843, 0.3216773, 0.3886273, 0.4454873, 0.5408443, 0.6199893, 0.8582293, 1.234113, 1.776236, 2.713791", \
            "0.139844, 0.150756, 0.17115, 0.207613, 0.269231, 0.36743, 0.447131, 0.515279, 0.630334, 0.72626, 1.015216, 1.417209, 1.959243, 2.896693" );
        }
        rise_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672646, 0.8080462");
          values ( \
            "0.01621156, 0.01825116, 0.02234626, 0.03057578, 0.04711158, 0.08033992, 0.1137411, 0.1471277, 0.2142785, 0.2814113, 0.5514823, 1.09475, 1.882374, 3.244343", \
            "0.01621056, 0.01825067, 0.02234511, 0.03057496, 0.04711168, 0.08034134, 0.1137425, 0.1471278, 0.2142787, 0.2814116, 0.5514825, 1.094751, 1.882374, 3.244343", \
            "0.01640023, 0.01831719, 0.02234157, 0.03057932, 0.04711298, 0.08034172, 0.1137422, 0.1471291, 0.2142802, 0.2814118, 0.5514826, 1.094751, 1.882375, 3.244344", \
            "0.02265942, 0.02401776, 0.02695126, 0.0334622, 0.0480312, 0.0803485, 0.1137468, 0.1471306, 0.2142817, 0.2814143, 0.5514842, 1.09475, 1.882374, 3.244344", \
            "0.0306541, 0.0324616, 0.0357528, 0.0413596, 0.0535084, 0.0821552, 0.1139001, 0.1471314, 0.2142825, 0.2814173, 0.5514858, 1.09475, 1.882373, 3.244342", \
            "0.0375633, 0.0397225, 0.0436287, 0.050352, 0.061563, 0.0871169, 0.1164403, 0.1478019, 0.2142826, 0.2814122, 0.5514873, 1.09475, 1.882371, 3.244342", \
            "0.050935, 0.0538249, 0.0590181, 0.0678179, 0.0818992, 0.104419, 0.129165, 0.1566453, 0.2170404, 0.2816374, 0.551485, 1.094758, 1.882375, 3.244338", \
            "0.0623205, 0.065853, 0.0721944, 0.0829036, 0.09982, 0.1254623, 0.1473926, 0.1716833, 0.2265767, 0.2866484, 0.5514941, 1.094751, 1.882381, 3.244343", \
            "0.0839796, 0.0887303, 0.0972685, 0.1117084, 0.1344177, 0.1680231, 0.1943438, 0.2168893, 0.2622228, 0.3136948, 0.5548694, 1.094767, 1.882388, 3.244354", \
            "0.1024245, 0.1081705, 0.1185385, 0.136119, 0.163855, 0.2047451, 0.2362892, 0.2628991, 0.308236, 0.3532196, 0.5724983, 1.094776, 1.882394, 3.24437", \
            "0.1380478, 0.1456206, 0.1593328, 0.1826892, 0.219797, 0.274891, 0.317204, 0.352361, 0.410909, 0.460027, 0.645237, 1.111853, 1.882406, 3.244384", \
            "0.169141, 0.178207, 0.194611, 0.222658, 0.26742, 0.33436, 0.385998, 0.428938, 0.499772, 0.558394, 0.743312, 1.16318, 1.888328, 3.244398" );
        }
        cell_fall (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672646, 0.8080462");
          values ( \
            "0.02773179, 0.0299111, 0.03422, 0.04273061, 0.05962707, 0.09340733, 0.1273231, 0.1612158, 0.2293895, 0.2975505, 0.5718023, 1.123573, 1.923603, 3.3071", \
            "0.02999257, 0.03222121, 0.0366153, 0.04524626, 0.0622774, 0.09617141, 0.1301339, 0.164053, 0.2322529, 0.3004278, 0.5747005, 1.126483, 1.926518, 3.310019", \
            "0.03553091, 0.03777284, 0.04220739, 0.05094052, 0.06813405, 0.1021975, 0.1362434, 0.1702128, 0.238469, 0.3066733, 0.5809925, 1.1328, 1.932846, 3.316352", \
            "0.04730961, 0.04965411, 0.05407851, 0.06279541, 0.08006651, 0.114309, 0.148475, 0.1825232, 0.2508742, 0.3191344, 0.5935512, 1.145411, 1.94548, 3.329", \
            "0.05736523, 0.06027103, 0.06572053, 0.07563363, 0.09314943, 0.1274563, 0.161695, 0.1958012, 0.2642329, 0.3325441, 0.6070541, 1.158972, 1.959067, 3.342602", \
            "0.0655204, 0.0689227, 0.075234, 0.0864987, 0.1060386, 0.1405571, 0.17484, 0.208987, 0.2774811, 0.3458341, 0.620428, 1.172401, 1.972521, 3.356073", \
            "0.0796107, 0.0841034, 0.0923355, 0.10667, 0.1305727, 0.1698762, 0.2045438, 0.2387597, 0.3073591, 0.3757899, 0.6505434, 1.202627, 2.002805, 3.386392", \
            "0.0901187, 0.095604, 0.1056057, 0.1228439, 0.1510029, 0.1958239, 0.2338785, 0.2685557, 0.3372557, 0.4057496, 0.6806428, 1.232825, 2.033053, 3.416675", \
            "0.107501, 0.1148465, 0.1282043, 0.151103, 0.187975, 0.2446796, 0.2909069, 0.3316756, 0.4047903, 0.4734629, 0.7486507, 1.30103, 2.101362, 3.485049", \
            "0.1209024, 0.1296888, 0.1456793, 0.1731383, 0.2173581, 0.2847882, 0.3387614, 0.385518, 0.4677046, 0.5409206, 0.8166856, 1.36926, 2.169676, 3.553424", \
            "0.1460783, 0.1571873, 0.1774853, 0.2126143, 0.2697183, 0.3572183, 0.4266743, 0.4859053, 0.5874423, 0.6752943, 0.9702813, 1.523423, 2.324042, 3.707899", \
            "0.167638, 0.1805, 0.204067, 0.245003, 0.311974, 0.415407, 0.497836, 0.567961, 0.687148, 0.788792, 1.119253, 1.677566, 2.478418, 3.862411" );
        }
        fall_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672646, 0.8080462");
          values ( \
            "0.01674825, 0.01949834, 0.02502386, 0.03612874, 0.05844648, 0.1033242, 0.1484639, 0.1936011, 0.2844159, 0.3752292, 0.7406645, 1.475929, 2.542026, 4.38564", \
            "0.01674919, 0.01950001, 0.02502596, 0.03612923, 0.05844495, 0.1033243, 0.148464, 0.1936012, 0.2844159, 0.3752292, 0.7406643, 1.475929, 2.542027, 4.385639", \
            "0.01675534, 0.0195031, 0.02502743, 0.0361302, 0.0584481, 0.1033254, 0.1484613, 0.1935993, 0.2844155, 0.3752289, 0.7406644, 1.475929, 2.542026, 4.38564", \
            "0.0187285, 0.0211342, 0.0261096, 0.0364826, 0.0584516, 0.1033268, 0.1484684, 0.1936048, 0.284419, 0.37523, 0.7406632, 1.475929, 2.542025, 4.385639", \
            "0.0236291, 0.026113, 0.0307952, 0.0400315, 0.0601303, 0.1033481, 0.1484678, 0.1936053, 0.2844203, 0.3752341, 0.7406652, 1.475927, 2.542025, 4.385639", \
            "0.0283231, 0.0309531, 0.0359966, 0.0455191, 0.0639541, 0.1049516, 0.1486054, 0.1936066, 0.2844227, 0.3752386, 0.7406678, 1.475928, 2.542023, 4.385638", \
            "0.038909, 0.0419036, 0.0475246, 0.0578494, 0.0767022, 0.1132676, 0.1535575, 0.195883, 0.2844467, 0.3752378, 0.7406799, 1.475934, 2.542027, 4.385635", \
            "0.0491257, 0.0524728, 0.0586942, 0.0699043, 0.0898141, 0.1257892, 0.1628333, 0.2026202, 0.2873382, 0.3756368, 0.7406724, 1.475936, 2.542033, 4.385636", \
            "0.070748, 0.0747493, 0.0821675, 0.0953786, 0.1180396, 0.1570113, 0.192864, 0.2277911, 0.3041809, 0.3861343, 0.7406806, 1.475966, 2.542047, 4.385642", \
            "0.0904926, 0.0950268, 0.103471, 0.1185201, 0.1440485, 0.186515, 0.2242786, 0.2599718, 0.3303057, 0.4062741, 0.744823, 1.475942, 2.542065, 4.385666", \
            "0.1286383, 0.13438, 0.145058, 0.164073, 0.195907, 0.246992, 0.290213, 0.329488, 0.402851, 0.472621, 0.777602, 1.477206, 2.542102, 4.385698", \
            "0.160635, 0.167486, 0.180286, 0.203018, 0.240845, 0.300499, 0.34966, 0.393302, 0.472365, 0.545574, 0.831373, 1.494609, 2.542264, 4.385765" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.006133474, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672717, 0.8080709");
          values ( \
            "0.00534181, 0.0053936, 0.005461795, 0.005531917, 0.005566816, 0.005587581, 0.005623466, 0.005636645, 0.005643418, 0.005650368, 0.005653918, 0.005659797, 0.005661747, 0.005662608, 0.005663152", \
            "0.005192601, 0.005249959, 0.005336023, 0.005439913, 0.005498655, 0.00553574, 0.005603665, 0.005630764, 0.005645097, 0.005660087, 0.005667838, 0.005678996, 0.005685747, 0.005687807, 0.005688351", \
            "0.005036178, 0.005081922, 0.005161841, 0.005279243, 0.005358732, 0.005414058, 0.005529763, 0.005580602, 0.005608415, 0.005638425, 0.005654596, 0.005680356, 0.005693269, 0.005698604, 0.005700349", \
            "0.0049548, 0.00497753, 0.005024701, 0.005110027, 0.005181846, 0.005241264, 0.005392499, 0.005471396, 0.005520651, 0.005575661, 0.005606312, 0.005656513, 0.005683665, 0.005694998, 0.005701545", \
            "0.004981278, 0.004989953, 0.005010678, 0.005059207, 0.005108301, 0.005154399, 0.005295474, 0.00538464, 0.005443566, 0.005515417, 0.005556668, 0.00562787, 0.005668385, 0.005686189, 0.00569771", \
            "0.005046815, 0.005045698, 0.005049046, 0.005069046, 0.005096633, 0.005128264, 0.005242408, 0.005327022, 0.005388401, 0.005468192, 0.005516744, 0.005602826, 0.00565398, 0.005678185, 0.005691705", \
            "0.005252696, 0.005235654, 0.005211066, 0.005185225, 0.005176903, 0.005178228, 0.005221233, 0.00527665, 0.005326348, 0.005402721, 0.005455614, 0.0055601, 0.005627019, 0.005659134, 0.005679694", \
            "0.005498068, 0.005468522, 0.005422406, 0.005361585, 0.005324602, 0.005302892, 0.005280302, 0.005298192, 0.005326291, 0.00538285, 0.005429165, 0.005534334, 0.005606057, 0.005644554, 0.005669853", \
            "0.006121866, 0.006069937, 0.005984389, 0.005859273, 0.00577133, 0.005705935, 0.005557967, 0.005494408, 0.005466621, 0.005455123, 0.005465746, 0.005528006, 0.005592931, 0.005625981, 0.005653998", \
            "0.006796759, 0.0067272, 0.006609792, 0.006430928, 0.006298813, 0.006197298, 0.005942169, 0.005804762, 0.005722674, 0.005636054, 0.005598772, 0.005580245, 0.005611653, 0.005625285, 0.005650143", \
            "0.008409865, 0.008310743, 0.00813804, 0.007861724, 0.00764717, 0.007474255, 0.007007686, 0.006723059, 0.006528071, 0.006276414, 0.006123923, 0.00586647, 0.005750962, 0.005710226, 0.005674827", \
            "0.0100849, 0.009964027, 0.009750202, 0.0093986, 0.009116617, 0.008884292, 0.008231963, 0.007813886, 0.007516668, 0.00710979, 0.006843634, 0.00632221, 0.00600521, 0.005845368, 0.00577368" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.006133474, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672717, 0.8080709");
          values ( \
            "-0.0004143457, -0.0003768455, -0.0003261966, -0.0002730392, -0.0002459627, -0.0002299298, -0.0002016363, -0.0001908409, -0.0001851502, -0.0001792653, -0.0001762736, -0.0001717605, -0.000169651, -0.0001692227, -0.0001690314", \
            "-0.0005822101, -0.0005354972, -0.0004652187, -0.0003803514, -0.0003320111, -0.0003012288, -0.0002428947, -0.000219702, -0.000207379, -0.0001944213, -0.0001877468, -0.0001775098, -0.0001724566, -0.0001707827, -0.0001698644", \
            "-0.0007591335, -0.0007174903, -0.0006466562, -0.0005439461, -0.000475073, -0.000426816, -0.0003249267, -0.0002796855, -0.0002543123, -0.0002269295, -0.000212653, -0.000190314, -0.0001788757, -0.0001744694, -0.0001719482", \
            "-0.0008633475, -0.0008402569, -0.0007953175, -0.0007153269, -0.0006494534, -0.0005958543, -0.000459147, -0.0003866331, -0.0003425799, -0.0002918259, -0.0002636427, -0.0002172341, -0.0001927782, -0.0001826294, -0.000176704", \
            "-0.0008518523, -0.0008416474, -0.0008190181, -0.0007709633, -0.0007241335, -0.000681301, -0.0005516904, -0.0004703692, -0.0004163084, -0.0003500888, -0.0003113864, -0.0002446019, -0.0002070949, -0.0001909505, -0.0001817443", \
            "-0.0007977271, -0.0007963396, -0.0007894459, -0.0007664136, -0.0007380413, -0.0007084662, -0.0006023419, -0.0005246082, -0.0004685703, -0.0003952083, -0.0003497859, -0.0002683194, -0.0002199584, -0.0001989341, -0.0001863611", \
            "-0.0006133036, -0.0006263294, -0.000645036, -0.0006637097, -0.0006683938, -0.0006654241, -0.0006232958, -0.0005720837, -0.0005266305, -0.00045647, -0.0004076827, -0.000308659, -0.0002441447, -0.0002133379, -0.0001951102", \
            "-0.0003865129, -0.0004112055, -0.0004500325, -0.0005011135, -0.0005317823, -0.0005505195, -0.0005686309, -0.0005516076, -0.0005261487, -0.0004743398, -0.0004319665, -0.0003335282, -0.0002610436, -0.0002248007, -0.0002019046", \
            "0.0002026706, 0.000155625, 7.815993e-05, -3.404443e-05, -0.0001129451, -0.0001717844, -0.0003064973, -0.0003655925, -0.0003920432, -0.0004038669, -0.0003954752, -0.0003398298, -0.0002751138, -0.0002368047, -0.0002104338", \
            "0.0008510057, 0.0007852059, 0.0006741526, 0.0005082954, 0.0003876462, 0.0002938375, 5.829555e-05, -7.018281e-05, -0.0001479322, -0.0002308686, -0.0002673554, -0.0002889026, -0.000259099, -0.0002314434, -0.0002090786", \
            "0.00242215, 0.002323046, 0.002150846, 0.001881251, 0.001675868, 0.001512232, 0.001073992, 0.0008061066, 0.000621546, 0.000381395, 0.0002346198, -1.449293e-05, -0.000127789, -0.0001594472, -0.000170211", \
            "0.004069204, 0.003944979, 0.003725645, 0.003371861, 0.00309434, 0.002867928, 0.002245125, 0.001850133, 0.001567753, 0.001179801, 0.0009244042, 0.0004220504, 0.000114395, -1.480695e-05, -8.590659e-05" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672646, 0.8080462");
          values ( \
            "0.007069484, 0.007104754, 0.007123268, 0.007147858, 0.007176468, 0.007207575, 0.00723402, 0.007240217, 0.007259716, 0.007273606, 0.007306796, 0.00734022, 0.007378719, 0.007393321", \
            "0.006950477, 0.006989703, 0.00702108, 0.007063421, 0.007111596, 0.007158534, 0.00719223, 0.007201376, 0.007224555, 0.007240365, 0.007276795, 0.007312619, 0.007351118, 0.00736572", \
            "0.006805404, 0.006842118, 0.00688299, 0.006943877, 0.007017742, 0.007092151, 0.007140837, 0.007157054, 0.007189153, 0.007209604, 0.007253994, 0.007292217, 0.007333116, 0.007348918", \
            "0.006702592, 0.006718683, 0.00675252, 0.006811272, 0.006897404, 0.006999144, 0.007067543, 0.007093049, 0.007139769, 0.00716944, 0.007227751, 0.007275737, 0.007319911, 0.007336914", \
            "0.006706684, 0.006707623, 0.006724218, 0.00676384, 0.006837153, 0.006938477, 0.007002403, 0.007045923, 0.007101964, 0.007136675, 0.007208868, 0.007262533, 0.007298329, 0.007329709", \
            "0.006754696, 0.006759479, 0.006763416, 0.006774106, 0.006820181, 0.006908468, 0.006988992, 0.007014997, 0.007075919, 0.007114711, 0.007192225, 0.007253252, 0.007305499, 0.007324904", \
            "0.006929081, 0.006925012, 0.006910546, 0.006893456, 0.006885015, 0.006912286, 0.006955579, 0.006992463, 0.007048488, 0.007087941, 0.007171259, 0.00723829, 0.007280874, 0.007316263", \
            "0.007147738, 0.007137816, 0.007108295, 0.007065574, 0.007017552, 0.006986495, 0.007028867, 0.007015565, 0.007055797, 0.007088292, 0.007166054, 0.007229328, 0.007287472, 0.007310252", \
            "0.007717101, 0.007696938, 0.007640219, 0.007549582, 0.007425354, 0.007290423, 0.007222271, 0.007184208, 0.007163889, 0.007165553, 0.007196926, 0.007241726, 0.00727172, 0.007305197", \
            "0.008340202, 0.008312441, 0.008234318, 0.008104686, 0.007915959, 0.007687059, 0.007577839, 0.007467836, 0.00736552, 0.007322058, 0.007279325, 0.007282048, 0.007301811, 0.007310942", \
            "0.00983695, 0.009797129, 0.009683636, 0.009487681, 0.009182096, 0.008770217, 0.008500605, 0.008309293, 0.008053475, 0.007890861, 0.007607781, 0.007462155, 0.007402765, 0.007359396", \
            "0.01139291, 0.01134526, 0.01120651, 0.01096236, 0.01056798, 0.01000545, 0.009623495, 0.009325665, 0.008919684, 0.008647102, 0.008090405, 0.007747277, 0.007584313, 0.007476249" );
        }
        fall_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006017, 0.002024142, 0.004072645, 0.008194303, 0.01648722, 0.02483005, 0.03317287, 0.04995892, 0.06674497, 0.1342932, 0.2702026, 0.4672646, 0.8080462");
          values ( \
            "-0.0003190274, -0.0002979946, -0.0002687333, -0.0002366971, -0.0002093868, -0.0001907353, -0.0001834166, -0.0001795556, -0.0001754983, -0.0001734257, -0.0001703058, -0.0001688923, -0.000168756, -0.0001687332", \
            "-0.0004402188, -0.0004099041, -0.0003643516, -0.0003097578, -0.000258102, -0.0002190481, -0.0002033052, -0.0001948808, -0.0001859816, -0.0001813759, -0.000174296, -0.0001708376, -0.0001698334, -0.0001693034", \
            "-0.0005901792, -0.0005579144, -0.0005046399, -0.0004305822, -0.0003482616, -0.0002774438, -0.0002459675, -0.0002282121, -0.0002090409, -0.00019907, -0.0001833982, -0.0001754146, -0.0001724686, -0.0001708052", \
            "-0.0007219709, -0.0006975449, -0.0006536711, -0.0005829553, -0.0004857871, -0.0003814306, -0.0003272656, -0.0002947986, -0.0002577222, -0.0002371421, -0.0002033335, -0.0001857092, -0.0001785111, -0.000174323", \
            "-0.0007761364, -0.0007578511, -0.0007238491, -0.0006657476, -0.0005773081, -0.0004654647, -0.0004003916, -0.0003571056, -0.0003056112, -0.0002759784, -0.0002252378, -0.0001970236, -0.0001850165, -0.0001782775", \
            "-0.0007961224, -0.0007820237, -0.0007549112, -0.0007075383, -0.0006313279, -0.0005245221, -0.0004553152, -0.0004076298, -0.0003471234, -0.0003103326, -0.0002457765, -0.0002079323, -0.0001917602, -0.0001821347", \
            "-0.0007799587, -0.0007730841, -0.0007584661, -0.0007302585, -0.0006796935, -0.0005966731, -0.0005333508, -0.0004848784, -0.0004166417, -0.0003718901, -0.0002850909, -0.0002306351, -0.0002050374, -0.0001901252", \
            "-0.0007074849, -0.0007080012, -0.0007057252, -0.0006956197, -0.0006688172, -0.0006133622, -0.0005640273, -0.000522383, -0.0004579743, -0.0004121764, -0.0003154508, -0.0002492663, -0.0002171731, -0.0001971989", \
            "-0.0003958802, -0.0004161596, -0.0004467468, -0.0004841854, -0.0005171732, -0.0005297211, -0.0005206469, -0.000505032, -0.0004695848, -0.000436987, -0.0003495568, -0.000275246, -0.0002352923, -0.0002089334", \
            "5.880227e-05, 1.746964e-05, -4.958024e-05, -0.0001420864, -0.0002455719, -0.0003362007, -0.0003737538, -0.0003901586, -0.0003968371, -0.0003892743, -0.0003404364, -0.000279129, -0.0002409904, -0.000213709", \
            "0.001359034, 0.001277638, 0.001137294, 0.0009235749, 0.0006485153, 0.0003567663, 0.0001982241, 9.72373e-05, -2.43648e-05, -9.252099e-05, -0.0001902197, -0.0002135873, -0.0002069527, -0.0001965944", \
            "0.002815105, 0.002706166, 0.002513482, 0.002204733, 0.001776029, 0.001279179, 0.0009897107, 0.0007954561, 0.0005444693, 0.0003882612, 0.0001013767, -5.613495e-05, -0.000114415, -0.0001430443" );
        }
      }
    }
  }
}
