/* sg13g2_buf_8 at tt (1.2 V, 25 C), characterised in ngspice by numthreshwave */
library (numthreshwave_sg13g2_buf_8_tt) {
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
  lu_table_template (delay_A_X) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001256605, 0.003158114, 0.007937005, 0.01994737, 0.05013193, 0.1259921, 0.3166447, 0.7957948, 2, 3.735523, 12.78181, 43.73541");
  }
  power_lut_template (energy_A_X) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001256605, 0.003158114, 0.007937005, 0.01994737, 0.05013193, 0.1259921, 0.3166447, 0.7957948, 2, 3.735523, 12.78181, 43.73541");
  }
  cell (sg13g2_buf_8) {
    area : 23.5872;
    cell_leakage_power : 661.427;
    leakage_power () {
      when : "!A";
      value : 761.687;
    }
    leakage_power () {
      when : "A";
      value : 561.167;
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
      capacitance : 0.00968846;
      rise_capacitance : 0.00753003;
      fall_capacitance : 0.0071565;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 2.98501;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001256605, 0.003158114, 0.007937005, 0.01994737, 0.05013193, 0.1259921, 0.3166447, 0.7957948, 2, 3.735523, 12.78181, 43.73541");
          values ( \
            "0.03825207, 0.03878661, 0.04004198, 0.04281306, 0.04857541, 0.06057699, 0.08767913, 0.1537171, 0.3187401, 0.7330362, 1.329921, 4.442012, 15.0903", \
            "0.04088517, 0.04142032, 0.04267477, 0.04544318, 0.05119051, 0.06318246, 0.09029491, 0.1563563, 0.3213831, 0.7356949, 1.332323, 4.443875, 15.09218", \
            "0.04702974, 0.04756445, 0.04881761, 0.05158012, 0.05730762, 0.06926155, 0.09637925, 0.1624735, 0.3275163, 0.7418444, 1.338765, 4.449287, 15.09759", \
            "0.06133831, 0.06186561, 0.06310231, 0.06583071, 0.07149481, 0.08337071, 0.1104817, 0.1766567, 0.3417812, 0.7561506, 1.353186, 4.464076, 15.11269", \
            "0.0890583, 0.0896782, 0.0910983, 0.0941758, 0.1002883, 0.112393, 0.1393544, 0.205486, 0.3706904, 0.7851158, 1.382221, 4.494807, 15.14256", \
            "0.1295438, 0.1303537, 0.1321854, 0.136187, 0.1439257, 0.157764, 0.1852594, 0.2511752, 0.4159924, 0.8303228, 1.427395, 4.53967, 15.18788", \
            "0.1863624, 0.18733, 0.1895874, 0.194672, 0.2048692, 0.222662, 0.2529636, 0.3184304, 0.4827766, 0.8964866, 1.493462, 4.605315, 15.2535", \
            "0.2306713, 0.2317143, 0.2341773, 0.2398723, 0.2516903, 0.2728513, 0.3072533, 0.3734423, 0.5370193, 0.9504313, 1.546922, 4.658654, 15.30678", \
            "0.265691, 0.266779, 0.269355, 0.275425, 0.28833, 0.312048, 0.350427, 0.418497, 0.581667, 0.994606, 1.591408, 4.702445, 15.35044" );
        }
        rise_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001256605, 0.003158114, 0.007937005, 0.01994737, 0.05013193, 0.1259921, 0.3166447, 0.7957948, 2, 3.735523, 12.78181, 43.73541");
          values ( \
            "0.01113577, 0.01148592, 0.0123546, 0.01449441, 0.01985638, 0.03389175, 0.07092999, 0.1658838, 0.4051805, 1.0067, 1.87363, 6.392507, 21.85492", \
            "0.01113668, 0.01148669, 0.01235524, 0.01449544, 0.0198587, 0.03389322, 0.07092997, 0.1658837, 0.4051806, 1.0067, 1.873643, 6.392521, 21.85492", \
            "0.01113672, 0.01148691, 0.01235605, 0.01449831, 0.01986918, 0.03390412, 0.0709324, 0.1658841, 0.4051806, 1.0067, 1.873628, 6.392507, 21.85492", \
            "0.011208, 0.0115616, 0.0124391, 0.014593, 0.0199614, 0.0339563, 0.0709415, 0.1658852, 0.4051812, 1.006701, 1.87364, 6.392512, 21.85492", \
            "0.0150106, 0.0153169, 0.0160744, 0.0179106, 0.0225381, 0.0352501, 0.0712243, 0.1658906, 0.4051855, 1.006702, 1.873648, 6.392558, 21.85492", \
            "0.0230104, 0.0233458, 0.0241916, 0.0261608, 0.0305063, 0.0413407, 0.0741001, 0.1666785, 0.4052488, 1.006711, 1.873656, 6.392569, 21.85492", \
            "0.0362339, 0.0365835, 0.0375114, 0.039801, 0.0448531, 0.0550574, 0.0824392, 0.1696392, 0.4064971, 1.006973, 1.873695, 6.39258, 21.85492", \
            "0.047901, 0.048234, 0.049167, 0.051581, 0.057237, 0.068374, 0.093141, 0.173959, 0.408043, 1.007711, 1.873955, 6.392557, 21.85493", \
            "0.057947, 0.058259, 0.059176, 0.061631, 0.067648, 0.079835, 0.104062, 0.179466, 0.409851, 1.008569, 1.87444, 6.392606, 21.85494" );
        }
        cell_fall (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001256605, 0.003158114, 0.007937005, 0.01994737, 0.05013193, 0.1259921, 0.3166447, 0.7957948, 2, 3.735523, 12.78181, 43.73541");
          values ( \
            "0.04593792, 0.04649893, 0.04781519, 0.05070259, 0.0565442, 0.06785213, 0.09095133, 0.1442104, 0.2758247, 0.6057167, 1.08074, 3.557919, 12.0339", \
            "0.04839429, 0.04895417, 0.05026745, 0.05315125, 0.05899154, 0.07030231, 0.09340961, 0.1466711, 0.2782787, 0.6081794, 1.083135, 3.55977, 12.03602", \
            "0.0542077, 0.05476625, 0.05607619, 0.05894955, 0.06476685, 0.07605905, 0.09917745, 0.1524547, 0.28407, 0.6139796, 1.089122, 3.564958, 12.04154", \
            "0.06785081, 0.06840521, 0.06970451, 0.07255121, 0.07831521, 0.08956431, 0.1127169, 0.1660591, 0.2977147, 0.6276456, 1.102918, 3.579744, 12.05593", \
            "0.095734, 0.0963352, 0.0977406, 0.1007937, 0.1068569, 0.1183622, 0.1416018, 0.195002, 0.3267199, 0.6566904, 1.131999, 3.60906, 12.08516", \
            "0.1359583, 0.1366923, 0.1384241, 0.1422167, 0.1496081, 0.1628125, 0.1874408, 0.2413615, 0.3727664, 0.7025477, 1.177825, 3.655134, 12.13101", \
            "0.1893527, 0.1902248, 0.1923243, 0.1970376, 0.2064905, 0.2230181, 0.2507762, 0.3055555, 0.4369456, 0.7663156, 1.241321, 3.718108, 12.19398", \
            "0.2285063, 0.2294533, 0.2317483, 0.2370193, 0.2478933, 0.2672953, 0.2986953, 0.3553483, 0.4863303, 0.8155983, 1.290141, 3.766534, 12.2424", \
            "0.257892, 0.258879, 0.261299, 0.266925, 0.278791, 0.300433, 0.335252, 0.394486, 0.52564, 0.854376, 1.329444, 3.805288, 12.28078" );
        }
        fall_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001256605, 0.003158114, 0.007937005, 0.01994737, 0.05013193, 0.1259921, 0.3166447, 0.7957948, 2, 3.735523, 12.78181, 43.73541");
          values ( \
            "0.01252355, 0.01285112, 0.01364586, 0.01552846, 0.0199286, 0.030514, 0.05728862, 0.1267787, 0.3041817, 0.7508839, 1.394742, 4.750919, 16.23493", \
            "0.0125236, 0.01284963, 0.01364445, 0.01552933, 0.01993157, 0.03051581, 0.05728889, 0.1267787, 0.3041818, 0.7508843, 1.394751, 4.750929, 16.23493", \
            "0.01252407, 0.01285009, 0.01364525, 0.01553339, 0.01994377, 0.0305292, 0.0572927, 0.1267799, 0.3041821, 0.7508839, 1.39474, 4.750921, 16.23493", \
            "0.0125437, 0.0128726, 0.0136758, 0.0155824, 0.0200143, 0.0305919, 0.0573145, 0.1267828, 0.304183, 0.7508848, 1.394741, 4.750938, 16.23493", \
            "0.0155604, 0.0158504, 0.0165598, 0.0182492, 0.0221692, 0.0319034, 0.0577674, 0.1268435, 0.3041835, 0.7508879, 1.394757, 4.750969, 16.23494", \
            "0.0236404, 0.0239396, 0.0246709, 0.0263741, 0.0300952, 0.0387862, 0.0624146, 0.128786, 0.3044929, 0.7508871, 1.394765, 4.750975, 16.23493", \
            "0.0371059, 0.0374159, 0.0381858, 0.0400713, 0.0441793, 0.0523677, 0.072634, 0.1340286, 0.3070938, 0.7517299, 1.394773, 4.750979, 16.23493", \
            "0.048834, 0.049143, 0.049914, 0.051889, 0.056427, 0.065181, 0.083906, 0.14035, 0.309448, 0.753234, 1.395717, 4.750971, 16.23494", \
            "0.05884, 0.059147, 0.059912, 0.061923, 0.066755, 0.076266, 0.094717, 0.147465, 0.312312, 0.754789, 1.39677, 4.751047, 16.23495" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001256605, 0.003158114, 0.007937005, 0.01994737, 0.05013193, 0.1259921, 0.3166447, 0.7957948, 2, 3.735523, 12.78181, 43.73541");
          values ( \
            "0.02408445, 0.02414835, 0.02430805, 0.02468909, 0.025494, 0.02671739, 0.02775744, 0.02827739, 0.02848764, 0.02854733, 0.02857951, 0.02880921, 0.02885923", \
            "0.0238298, 0.0238943, 0.02405089, 0.02442893, 0.02521992, 0.02643347, 0.02750184, 0.02804099, 0.02824523, 0.02830972, 0.0283995, 0.0283292, 0.02837923", \
            "0.02343775, 0.02350106, 0.02365656, 0.02402128, 0.02475695, 0.02587486, 0.02696543, 0.02758776, 0.02782858, 0.02791372, 0.02818349, 0.02772918, 0.02777923", \
            "0.02299215, 0.02303844, 0.02315339, 0.02342643, 0.02399038, 0.02492049, 0.02602462, 0.02686813, 0.02728952, 0.0274481, 0.02769145, 0.02676915, 0.02717922", \
            "0.02315563, 0.0231644, 0.02318887, 0.02329583, 0.02361139, 0.02427438, 0.02527264, 0.026276, 0.02693452, 0.02723688, 0.02722337, 0.02724907, 0.02729921", \
            "0.02503765, 0.02497343, 0.02484202, 0.02468835, 0.02465136, 0.02492691, 0.02562285, 0.02659749, 0.02745205, 0.02796165, 0.02813519, 0.02796889, 0.02909924", \
            "0.03087056, 0.03068175, 0.03027458, 0.02958835, 0.0288832, 0.02853967, 0.02871448, 0.02939151, 0.03025345, 0.03094245, 0.03111078, 0.03120848, 0.03148435", \
            "0.0379849, 0.03772325, 0.03713452, 0.03601832, 0.03459593, 0.03362431, 0.0333196, 0.03366775, 0.03440604, 0.03514489, 0.03552866, 0.03614779, 0.03626954", \
            "0.04522212, 0.04491942, 0.04421789, 0.04280914, 0.04077066, 0.03915932, 0.03841673, 0.0384525, 0.03904368, 0.03975292, 0.04066186, 0.03960756, 0.03973474" );
        }
        fall_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001256605, 0.003158114, 0.007937005, 0.01994737, 0.05013193, 0.1259921, 0.3166447, 0.7957948, 2, 3.735523, 12.78181, 43.73541");
          values ( \
            "0.0362602, 0.03631334, 0.03646538, 0.0368693, 0.03777264, 0.03910425, 0.04020383, 0.04079375, 0.04105208, 0.04115539, 0.04119392, 0.04087263, 0.04111272", \
            "0.03599907, 0.0360491, 0.03619706, 0.03660409, 0.0374964, 0.03883197, 0.03994907, 0.04053754, 0.04078988, 0.04089151, 0.040925, 0.04016138, 0.0407994", \
            "0.03563977, 0.03568802, 0.0358313, 0.03621757, 0.03705408, 0.03833385, 0.03948275, 0.04012006, 0.04039376, 0.04050234, 0.04044834, 0.03987324, 0.04009885", \
            "0.03527254, 0.03530845, 0.03541981, 0.03572521, 0.03639564, 0.03751652, 0.03873766, 0.03956218, 0.03996019, 0.04012614, 0.04012215, 0.03977181, 0.03982237", \
            "0.03555782, 0.03554927, 0.03556019, 0.03567071, 0.03605219, 0.03689059, 0.03809002, 0.03915873, 0.03978727, 0.04008749, 0.04019635, 0.04047733, 0.04040427", \
            "0.03772568, 0.03762953, 0.03745109, 0.03722046, 0.03715458, 0.03753521, 0.0384581, 0.03960023, 0.04046001, 0.04092416, 0.04108477, 0.04133107, 0.04123213", \
            "0.04386039, 0.04366318, 0.04322302, 0.04243883, 0.04154939, 0.04116022, 0.04150303, 0.04241734, 0.04338151, 0.04403039, 0.0442652, 0.04447778, 0.04453633", \
            "0.05107678, 0.05082225, 0.0502267, 0.04906091, 0.04743444, 0.04627019, 0.04605738, 0.04664808, 0.04756111, 0.04829265, 0.0486009, 0.04891893, 0.0490712", \
            "0.05833027, 0.05804013, 0.05735134, 0.0559375, 0.05374079, 0.05183819, 0.05110964, 0.05138196, 0.0521821, 0.05293224, 0.05327376, 0.05356506, 0.05365996" );
        }
      }
    }
  }
}
