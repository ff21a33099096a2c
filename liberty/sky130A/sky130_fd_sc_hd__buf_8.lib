/* sky130_fd_sc_hd__buf_8 at tt (1.8 V, 25 C), characterised in ngspice by numthreshwave */
library (numthreshwave_sky130_fd_sc_hd__buf_8_tt) {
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
  lu_table_template (delay_A_X) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001173773, 0.002755487, 0.006468635, 0.01518542, 0.02541695, 0.03564848, 0.08368647, 0.1964579, 0.461194, 1.082674, 2.212822");
  }
  power_lut_template (energy_A_X) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001173773, 0.002755487, 0.006468635, 0.01518542, 0.02541695, 0.03564848, 0.08368647, 0.1964579, 0.461194, 1.082674, 2.212822");
  }
  cell (sky130_fd_sc_hd__buf_8) {
    area : 15.0144;
    cell_leakage_power : 0.0162397;
    leakage_power () {
      when : "!A";
      value : 0.0224964;
    }
    leakage_power () {
      when : "A";
      value : 0.00998302;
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
      capacitance : 0.00616894;
      rise_capacitance : 0.00616933;
      fall_capacitance : 0.00616856;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 2.21282;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173773, 0.002755487, 0.006468635, 0.01518542, 0.02541695, 0.03564848, 0.08368647, 0.1964579, 0.461194, 1.082674, 2.212822");
          values ( \
            "0.04146631, 0.04250439, 0.04475234, 0.04942408, 0.05899675, 0.06933208, 0.07929573, 0.1245766, 0.2289275, 0.4727252, 1.044501, 2.083977", \
            "0.0437256, 0.04476332, 0.04701146, 0.05168293, 0.0612521, 0.07158611, 0.08155181, 0.1268507, 0.2312078, 0.4750003, 1.046772, 2.0863", \
            "0.04892949, 0.04996727, 0.05221399, 0.0568818, 0.06642355, 0.07672215, 0.08666725, 0.1319722, 0.2363802, 0.4801983, 1.051977, 2.091547", \
            "0.06095961, 0.06198581, 0.06420461, 0.06880881, 0.07823261, 0.08844571, 0.09833981, 0.143636, 0.2481946, 0.4921458, 1.063989, 2.103594", \
            "0.0820685, 0.0832024, 0.0856125, 0.0904772, 0.1001359, 0.1104202, 0.1203053, 0.1654883, 0.2701395, 0.5142823, 1.086248, 2.125911", \
            "0.1082262, 0.1096836, 0.1127163, 0.118498, 0.1290791, 0.1397111, 0.1497006, 0.1949159, 0.2996263, 0.543816, 1.115935, 2.155665", \
            "0.1239062, 0.1256587, 0.1292974, 0.1361477, 0.1480558, 0.1592936, 0.1695209, 0.2147214, 0.3193024, 0.5636001, 1.135742, 2.17556", \
            "0.1326324, 0.1346138, 0.1387399, 0.1464945, 0.1597673, 0.1717743, 0.182342, 0.2277192, 0.332068, 0.5764716, 1.148545, 2.188414", \
            "0.1390273, 0.1413803, 0.1463313, 0.1557033, 0.1716493, 0.1856033, 0.1972453, 0.2436283, 0.3475743, 0.5916383, 1.163909, 2.203835", \
            "0.135115, 0.137714, 0.143251, 0.153865, 0.172004, 0.18773, 0.200661, 0.248796, 0.352523, 0.596274, 1.168541, 2.208782" );
        }
        rise_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173773, 0.002755487, 0.006468635, 0.01518542, 0.02541695, 0.03564848, 0.08368647, 0.1964579, 0.461194, 1.082674, 2.212822");
          values ( \
            "0.01016426, 0.01105354, 0.01304864, 0.01762248, 0.02839724, 0.04134154, 0.05449994, 0.1171727, 0.2650081, 0.6121004, 1.426888, 2.908544", \
            "0.01016426, 0.01105373, 0.01304937, 0.01762518, 0.0283994, 0.04134277, 0.05450051, 0.1171728, 0.2650082, 0.6121005, 1.426888, 2.908551", \
            "0.0101643, 0.01105359, 0.01304969, 0.01762634, 0.02840497, 0.04135085, 0.0545057, 0.1171741, 0.2650086, 0.6121005, 1.426889, 2.908551", \
            "0.0102243, 0.0111159, 0.0131156, 0.0176969, 0.0284644, 0.0413901, 0.0545306, 0.117176, 0.2650105, 0.6121014, 1.426889, 2.908552", \
            "0.0123902, 0.0132228, 0.0150936, 0.0194102, 0.0297235, 0.0422334, 0.0550964, 0.1172541, 0.2650107, 0.612105, 1.426889, 2.908551", \
            "0.0172505, 0.0181136, 0.0199464, 0.0239026, 0.0331854, 0.0448182, 0.0570875, 0.1181966, 0.2653667, 0.6121058, 1.426897, 2.908555", \
            "0.0216629, 0.022649, 0.0246946, 0.0287902, 0.0374753, 0.0481696, 0.0596668, 0.1190618, 0.2658392, 0.6124328, 1.426901, 2.908559", \
            "0.0253648, 0.0264657, 0.028738, 0.0331525, 0.0417709, 0.0518135, 0.0626156, 0.1201654, 0.2661506, 0.6127309, 1.426973, 2.908571", \
            "0.032253, 0.033571, 0.03631, 0.041492, 0.050793, 0.060279, 0.070003, 0.123412, 0.266895, 0.613275, 1.427417, 2.908594", \
            "0.038001, 0.039472, 0.042578, 0.048476, 0.058705, 0.06843, 0.077673, 0.127577, 0.267937, 0.613596, 1.427755, 2.909019" );
        }
        cell_fall (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173773, 0.002755487, 0.006468635, 0.01518542, 0.02541695, 0.03564848, 0.08368647, 0.1964579, 0.461194, 1.082674, 2.212822");
          values ( \
            "0.06682899, 0.06786965, 0.07005893, 0.07429036, 0.08184843, 0.08884283, 0.09488013, 0.1183792, 0.1657946, 0.2725112, 0.5220663, 0.9756849", \
            "0.06919366, 0.07022613, 0.07241271, 0.07664971, 0.08420901, 0.09120891, 0.09724601, 0.120755, 0.1681734, 0.2748903, 0.5244466, 0.9780954", \
            "0.07507855, 0.07610345, 0.07828455, 0.08250855, 0.09005275, 0.09704595, 0.1030813, 0.1265929, 0.1740147, 0.2807332, 0.5302897, 0.9839502", \
            "0.08936921, 0.09039381, 0.09256971, 0.09678181, 0.1042974, 0.1112685, 0.1172962, 0.1408102, 0.1882484, 0.2949745, 0.5445359, 0.9982021", \
            "0.1229622, 0.1239997, 0.1261593, 0.1303384, 0.137804, 0.144751, 0.1507751, 0.1743259, 0.2218287, 0.3286032, 0.5781908, 1.031867", \
            "0.1874312, 0.1887364, 0.191396, 0.1964807, 0.2052503, 0.213037, 0.2195603, 0.2442394, 0.29226, 0.3990254, 0.6485917, 1.102279", \
            "0.243495, 0.2450193, 0.248139, 0.2541217, 0.2644546, 0.2734769, 0.2808451, 0.3073562, 0.3567023, 0.4639446, 0.7133077, 1.166931", \
            "0.2908856, 0.2925697, 0.2960437, 0.3027273, 0.3143032, 0.3244106, 0.3325995, 0.3610806, 0.4116145, 0.5192476, 0.7686866, 1.222291", \
            "0.3813023, 0.3832493, 0.3872943, 0.3951413, 0.4088343, 0.4208543, 0.4305883, 0.4634243, 0.5169983, 0.6252303, 0.8750093, 1.328287", \
            "0.459114, 0.461239, 0.465687, 0.474369, 0.489639, 0.503133, 0.514029, 0.550621, 0.607571, 0.716787, 0.966133, 1.419966" );
        }
        fall_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173773, 0.002755487, 0.006468635, 0.01518542, 0.02541695, 0.03564848, 0.08368647, 0.1964579, 0.461194, 1.082674, 2.212822");
          values ( \
            "0.01209638, 0.01271031, 0.01398395, 0.01649436, 0.02144484, 0.02676017, 0.0318885, 0.0553675, 0.1117507, 0.2495638, 0.5774202, 1.174166", \
            "0.01209637, 0.01270705, 0.01398154, 0.01649539, 0.0214466, 0.0267604, 0.0318889, 0.0553678, 0.1117504, 0.2495639, 0.5774202, 1.174166", \
            "0.0120964, 0.0127074, 0.0139816, 0.0164953, 0.0214505, 0.0267658, 0.0318935, 0.0553717, 0.1117519, 0.2495642, 0.5774206, 1.174167", \
            "0.0120966, 0.0127074, 0.013983, 0.0165025, 0.0214721, 0.0267953, 0.0319233, 0.0553864, 0.1117555, 0.2495674, 0.577422, 1.174167", \
            "0.0122028, 0.0128181, 0.0141052, 0.0166475, 0.0216391, 0.0269577, 0.0320692, 0.0554613, 0.1117763, 0.2495706, 0.5774266, 1.174169", \
            "0.0172481, 0.0179131, 0.019303, 0.0219398, 0.0266909, 0.0315295, 0.0362057, 0.0582152, 0.1128837, 0.2497049, 0.5774253, 1.174177", \
            "0.022179, 0.0229328, 0.0245267, 0.0275545, 0.0328105, 0.0376982, 0.0421527, 0.0629238, 0.115989, 0.2508108, 0.5774628, 1.174188", \
            "0.0264165, 0.0272299, 0.0289686, 0.0323156, 0.0380941, 0.0432838, 0.0477931, 0.0676935, 0.1187651, 0.2522016, 0.577981, 1.17421", \
            "0.034428, 0.035316, 0.037261, 0.041123, 0.047882, 0.053853, 0.058823, 0.07823, 0.125597, 0.254898, 0.579257, 1.174797", \
            "0.041085, 0.042009, 0.044073, 0.048278, 0.055789, 0.062415, 0.067871, 0.087893, 0.132783, 0.257769, 0.580414, 1.175672" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173773, 0.002755487, 0.006468635, 0.01518542, 0.02541695, 0.03564848, 0.08368647, 0.1964579, 0.461194, 1.082674, 2.212822");
          values ( \
            "0.03201534, 0.03218257, 0.03255538, 0.03332098, 0.03470749, 0.03585417, 0.03665777, 0.03839297, 0.03938684, 0.03983999, 0.04003589, 0.04010396", \
            "0.03178674, 0.03195775, 0.03232948, 0.03308896, 0.03446899, 0.03561603, 0.03642395, 0.03819497, 0.03920324, 0.03964642, 0.03981989, 0.03981596", \
            "0.03137706, 0.03154717, 0.03191638, 0.03266506, 0.03398497, 0.03505281, 0.03582419, 0.03761537, 0.03872659, 0.03921982, 0.03940784, 0.03947396", \
            "0.03070116, 0.03084427, 0.03115138, 0.0317656, 0.03283729, 0.03372783, 0.03440885, 0.03621512, 0.03764154, 0.03839265, 0.03870779, 0.03880796", \
            "0.03003749, 0.03012517, 0.03032356, 0.03074104, 0.03154525, 0.03225831, 0.03282552, 0.03451112, 0.03619466, 0.03733037, 0.03788369, 0.03810596", \
            "0.03001895, 0.03006036, 0.03015237, 0.03038733, 0.03089706, 0.03141032, 0.03184127, 0.03327258, 0.03498539, 0.03644697, 0.03735733, 0.03772796", \
            "0.03063058, 0.03064266, 0.03068283, 0.03080511, 0.03114222, 0.03152264, 0.0318658, 0.03308162, 0.03469633, 0.03628784, 0.03734861, 0.03783555", \
            "0.03148288, 0.03146687, 0.0314696, 0.03152636, 0.03173477, 0.03202141, 0.03229905, 0.03335656, 0.03485955, 0.03649306, 0.03773543, 0.03815995", \
            "0.03385041, 0.03378274, 0.03370159, 0.03362749, 0.03365374, 0.03378216, 0.03394874, 0.03472799, 0.03603014, 0.03762416, 0.03901524, 0.03981317", \
            "0.03658406, 0.03646167, 0.03628818, 0.03609654, 0.03597897, 0.03599039, 0.03608371, 0.03664318, 0.03776719, 0.03928491, 0.0407686, 0.04039192" );
        }
        fall_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173773, 0.002755487, 0.006468635, 0.01518542, 0.02541695, 0.03564848, 0.08368647, 0.1964579, 0.461194, 1.082674, 2.212822");
          values ( \
            "0.05102136, 0.05130089, 0.05160869, 0.05232653, 0.05377661, 0.05497037, 0.05577533, 0.05742053, 0.05833978, 0.05876781, 0.05895551, 0.05904159", \
            "0.05060466, 0.05085503, 0.05116769, 0.05189093, 0.05334587, 0.05454575, 0.05535827, 0.05701895, 0.0579391, 0.05836083, 0.05854385, 0.05862021", \
            "0.05005871, 0.05027489, 0.05058035, 0.05129027, 0.05271893, 0.05390567, 0.05471207, 0.05638733, 0.05732836, 0.05775369, 0.05793581, 0.05800227", \
            "0.04952087, 0.04969187, 0.04998167, 0.05065487, 0.05197823, 0.05308523, 0.05386157, 0.05557283, 0.05659702, 0.05707851, 0.05728961, 0.05736795", \
            "0.04908329, 0.04915637, 0.04937561, 0.04990301, 0.05097761, 0.05193701, 0.05265503, 0.05446691, 0.05578756, 0.05649495, 0.05681297, 0.05694261", \
            "0.04943069, 0.04939091, 0.04945535, 0.04971311, 0.05039045, 0.05117579, 0.05170751, 0.05353703, 0.0551752, 0.05621721, 0.05675555, 0.0569903", \
            "0.05041798, 0.05037316, 0.0503188, 0.05037964, 0.05080624, 0.05133688, 0.05181352, 0.05343262, 0.0551554, 0.05641377, 0.05710331, 0.05739899", \
            "0.051622, 0.0515266, 0.05137432, 0.051271, 0.05147782, 0.05188354, 0.05227396, 0.05373412, 0.05546176, 0.05682813, 0.05764169, 0.05800783", \
            "0.05464185, 0.05446059, 0.05413353, 0.05372925, 0.05353863, 0.05369595, 0.05394579, 0.05507709, 0.05672102, 0.05822276, 0.0591942, 0.05965313", \
            "0.05782622, 0.05758088, 0.0571235, 0.05647856, 0.05596394, 0.05592469, 0.05603216, 0.05690371, 0.05841031, 0.05995471, 0.06103217, 0.06155777" );
        }
      }
    }
  }
}
