/* sky130_fd_sc_hd__and2_4 at tt (1.8 V, 25 C), characterised in ngspice by numthreshwave */
library (numthreshwave_sky130_fd_sc_hd__and2_4_tt) {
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
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001088654, 0.002370335, 0.00516095, 0.01123698, 0.02446636, 0.05327081, 0.115987, 0.2525394, 0.549856, 0.7094915, 2.077113, 6.080972");
  }
  power_lut_template (energy_A_X) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001088654, 0.002370335, 0.00516095, 0.01123698, 0.02446636, 0.05327081, 0.115987, 0.2525394, 0.549856, 0.7094915, 2.077113, 6.080972");
  }
  lu_table_template (delay_B_X) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001088671, 0.002370409, 0.005161192, 0.01123768, 0.02446828, 0.05327581, 0.1159997, 0.252571, 0.5499334, 0.7098556, 2.068601, 6.02814");
  }
  power_lut_template (energy_B_X) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001088671, 0.002370409, 0.005161192, 0.01123768, 0.02446828, 0.05327581, 0.1159997, 0.252571, 0.5499334, 0.7098556, 2.068601, 6.02814");
  }
  cell (sky130_fd_sc_hd__and2_4) {
    area : 8.7584;
    cell_leakage_power : 0.00989778;
    leakage_power () {
      when : "!A&!B";
      value : 0.0109728;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0111358;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0111276;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00635497;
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
      rise_capacitance : 0.00193209;
      fall_capacitance : 0.0016464;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00200992;
      rise_capacitance : 0.00198805;
      fall_capacitance : 0.0016551;
    }
    pin (X) {
      direction : output;
      function : "(A&B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.567587;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088654, 0.002370335, 0.00516095, 0.01123698, 0.02446636, 0.05327081, 0.115987, 0.2525394, 0.549856, 0.7094915, 2.077113, 6.080972");
          values ( \
            "0.08113143, 0.08369453, 0.08855513, 0.09731173, 0.1127731, 0.1409669, 0.1963562, 0.312862, 0.5646465, 1.111843, 1.405542, 3.921564, 11.28735", \
            "0.08314971, 0.08571291, 0.09057301, 0.09933051, 0.114793, 0.1429895, 0.1983649, 0.3148743, 0.5666635, 1.113896, 1.407446, 3.923429, 11.28919", \
            "0.08785055, 0.09041355, 0.09527375, 0.1040298, 0.1194925, 0.1476812, 0.203057, 0.3195745, 0.5713737, 1.118619, 1.412254, 3.927767, 11.2935", \
            "0.09879151, 0.1013544, 0.1062141, 0.1149691, 0.130422, 0.1585705, 0.2139006, 0.3304306, 0.5822691, 1.129546, 1.423252, 3.939206, 11.30499", \
            "0.1241886, 0.1267438, 0.1315857, 0.1403016, 0.1556803, 0.1837235, 0.2389619, 0.3555227, 0.6074823, 1.154865, 1.44862, 3.964544, 11.33044", \
            "0.147984, 0.1507262, 0.1558573, 0.1649482, 0.180748, 0.2090306, 0.264262, 0.3807917, 0.6328195, 1.180288, 1.474068, 3.99028, 11.35617", \
            "0.1660903, 0.1690651, 0.1745454, 0.1840651, 0.2002766, 0.2290259, 0.2846434, 0.4011165, 0.6531366, 1.200654, 1.49445, 4.010798, 11.37662", \
            "0.214927, 0.2188072, 0.225896, 0.2378242, 0.2566123, 0.2871938, 0.3434787, 0.4602496, 0.7125426, 1.260005, 1.553893, 4.070194, 11.43607", \
            "0.2413823, 0.2458513, 0.2541563, 0.2682913, 0.2902773, 0.3237173, 0.3811963, 0.4976393, 0.7498113, 1.29757, 1.591493, 4.1078, 11.47367", \
            "0.253833, 0.258684, 0.267832, 0.283634, 0.308339, 0.344997, 0.404194, 0.520579, 0.772218, 1.320342, 1.614327, 4.130563, 11.49642" );
        }
        rise_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088654, 0.002370335, 0.00516095, 0.01123698, 0.02446636, 0.05327081, 0.115987, 0.2525394, 0.549856, 0.7094915, 2.077113, 6.080972");
          values ( \
            "0.01841724, 0.02028666, 0.0240403, 0.0314737, 0.0465432, 0.0788807, 0.1515871, 0.3145407, 0.6723686, 1.451968, 1.870519, 5.456495, 15.95491", \
            "0.0184289, 0.0202965, 0.0240436, 0.0314748, 0.046543, 0.0788798, 0.1515865, 0.3145407, 0.6723688, 1.451967, 1.870542, 5.456502, 15.95492", \
            "0.0184277, 0.0202981, 0.0240475, 0.0314763, 0.0465455, 0.0788822, 0.151587, 0.3145409, 0.6723688, 1.451968, 1.870549, 5.456543, 15.95492", \
            "0.0184281, 0.020298, 0.0240476, 0.0314764, 0.0465476, 0.0788943, 0.1515965, 0.3145431, 0.6723696, 1.451969, 1.870547, 5.456542, 15.95493", \
            "0.0186677, 0.0205241, 0.0242575, 0.0316695, 0.0467188, 0.079013, 0.1516446, 0.3145517, 0.6723721, 1.451969, 1.870551, 5.456553, 15.95493", \
            "0.0211721, 0.02295, 0.0265375, 0.033732, 0.0483522, 0.0799799, 0.1519506, 0.3145881, 0.6723767, 1.451972, 1.870548, 5.45655, 15.95493", \
            "0.0238038, 0.0255539, 0.0290218, 0.0359198, 0.0502174, 0.081578, 0.1528905, 0.314765, 0.6723842, 1.451981, 1.870558, 5.456561, 15.95493", \
            "0.0337043, 0.035843, 0.0397682, 0.0465828, 0.0593654, 0.0877964, 0.1563064, 0.3167844, 0.6732906, 1.451995, 1.870586, 5.456558, 15.95493", \
            "0.042043, 0.04454, 0.049201, 0.057026, 0.069949, 0.096004, 0.160457, 0.317953, 0.674284, 1.452877, 1.871134, 5.456582, 15.95493", \
            "0.04897, 0.051684, 0.056886, 0.065715, 0.079616, 0.104664, 0.165413, 0.319468, 0.674762, 1.45354, 1.87183, 5.456614, 15.95493" );
        }
        cell_fall (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088654, 0.002370335, 0.00516095, 0.01123698, 0.02446636, 0.05327081, 0.115987, 0.2525394, 0.549856, 0.7094915, 2.077113, 6.080972");
          values ( \
            "0.09193683, 0.09401133, 0.09788703, 0.1045883, 0.1154458, 0.1327764, 0.1618461, 0.2156611, 0.3262073, 0.5650201, 0.6930958, 1.790955, 5.005196", \
            "0.09455871, 0.09663831, 0.1005186, 0.1072247, 0.1180959, 0.1354355, 0.1645103, 0.2183234, 0.3288711, 0.5676925, 0.6958075, 1.793454, 5.007631", \
            "0.1005332, 0.1026087, 0.1064841, 0.1131838, 0.1240496, 0.1413905, 0.1704713, 0.2242882, 0.3348398, 0.5736689, 0.7018176, 1.799539, 5.013804", \
            "0.1145451, 0.1166181, 0.1204882, 0.127176, 0.1380197, 0.1553456, 0.1844321, 0.2382573, 0.3488122, 0.5876436, 0.7158134, 1.81367, 5.027909", \
            "0.1475809, 0.1496521, 0.153514, 0.1601819, 0.170985, 0.1882769, 0.2173759, 0.2712387, 0.3818218, 0.6206674, 0.7488452, 1.84679, 5.061016", \
            "0.1854559, 0.187529, 0.1913952, 0.1980644, 0.208868, 0.2261726, 0.2553167, 0.3092327, 0.4198547, 0.6587224, 0.7869051, 1.884867, 5.099094", \
            "0.2199918, 0.2222553, 0.2264796, 0.2336823, 0.2450916, 0.262825, 0.2921959, 0.3462088, 0.4568417, 0.6957084, 0.8238858, 1.921845, 5.136071", \
            "0.3411421, 0.3440345, 0.3494893, 0.3588477, 0.3736026, 0.3955639, 0.4287226, 0.4851616, 0.5964916, 0.8350036, 0.9631696, 2.060972, 5.275122", \
            "0.4464363, 0.4497763, 0.4561343, 0.4671393, 0.4846183, 0.5105523, 0.5482473, 0.6078853, 0.7202383, 0.9590793, 1.087027, 2.184353, 5.398545", \
            "0.535979, 0.53963, 0.54663, 0.558853, 0.578407, 0.607521, 0.649377, 0.712524, 0.826196, 1.064801, 1.192985, 2.290334, 5.503983" );
        }
        fall_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088654, 0.002370335, 0.00516095, 0.01123698, 0.02446636, 0.05327081, 0.115987, 0.2525394, 0.549856, 0.7094915, 2.077113, 6.080972");
          values ( \
            "0.0172177, 0.0184209, 0.0206633, 0.0246041, 0.0315837, 0.0450114, 0.0728687, 0.1346088, 0.2752157, 0.5881551, 0.7567019, 2.200956, 6.429158", \
            "0.0172181, 0.0184204, 0.0206608, 0.0246015, 0.0315842, 0.0450096, 0.0728671, 0.134608, 0.2752157, 0.5881553, 0.7567023, 2.200967, 6.429163", \
            "0.017218, 0.0184204, 0.0206607, 0.0246019, 0.0315856, 0.0450121, 0.0728699, 0.1346091, 0.275216, 0.5881553, 0.7567022, 2.20097, 6.429165", \
            "0.0172181, 0.0184205, 0.0206615, 0.0246042, 0.0315968, 0.0450258, 0.072876, 0.1346132, 0.2752186, 0.5881561, 0.7567013, 2.200967, 6.429165", \
            "0.0172197, 0.0184252, 0.020673, 0.0246367, 0.0316646, 0.045104, 0.0729207, 0.134624, 0.2752235, 0.5881596, 0.7567037, 2.20097, 6.429163", \
            "0.0178345, 0.018992, 0.021171, 0.0250686, 0.0320243, 0.0453647, 0.073062, 0.1346755, 0.2752297, 0.5881618, 0.7567083, 2.200969, 6.429164", \
            "0.0206392, 0.0218297, 0.0240302, 0.0278169, 0.0343146, 0.0468862, 0.0738433, 0.1349762, 0.2752924, 0.5881708, 0.756726, 2.200975, 6.429167", \
            "0.0312375, 0.0326586, 0.0353654, 0.0400327, 0.0474522, 0.0596368, 0.0840506, 0.1412144, 0.277537, 0.588412, 0.756824, 2.20102, 6.429177", \
            "0.040767, 0.042315, 0.045353, 0.050746, 0.059345, 0.072567, 0.095952, 0.149295, 0.281508, 0.589845, 0.757789, 2.200991, 6.429208", \
            "0.048833, 0.050447, 0.053689, 0.059597, 0.069158, 0.083618, 0.107223, 0.15782, 0.285501, 0.591403, 0.758897, 2.201332, 6.429194" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088671, 0.002370409, 0.005161192, 0.01123768, 0.02446828, 0.05327581, 0.1159997, 0.252571, 0.5499334, 0.7098556, 2.068601, 6.02814");
          values ( \
            "0.08405013, 0.08661323, 0.09147383, 0.1002305, 0.1156923, 0.1438883, 0.1992847, 0.3158079, 0.5676379, 1.114957, 1.409228, 3.908897, 11.19315", \
            "0.08638021, 0.08894351, 0.09380341, 0.1025616, 0.118024, 0.1462227, 0.2016067, 0.3181317, 0.5699563, 1.117276, 1.4114, 3.910845, 11.19517", \
            "0.09086625, 0.09342955, 0.09829015, 0.1070468, 0.1225108, 0.1507053, 0.2060922, 0.3226251, 0.574456, 1.121795, 1.416083, 3.914892, 11.1993", \
            "0.1003359, 0.1028986, 0.1077585, 0.1165135, 0.1319684, 0.1601367, 0.2154997, 0.3320484, 0.5839057, 1.131254, 1.42552, 3.925457, 11.20966", \
            "0.1211466, 0.1237127, 0.1285726, 0.137316, 0.1527328, 0.1808294, 0.2361247, 0.3527026, 0.6046523, 1.152071, 1.446349, 3.946028, 11.23038", \
            "0.1411568, 0.1438773, 0.1489885, 0.1580756, 0.1738621, 0.2021994, 0.2575038, 0.3740767, 0.6260966, 1.173589, 1.467881, 3.967718, 11.25207", \
            "0.1575644, 0.1604269, 0.1657786, 0.1752147, 0.1914206, 0.2201828, 0.2757743, 0.3923186, 0.6443533, 1.191902, 1.486207, 3.986151, 11.27043", \
            "0.2053379, 0.2089007, 0.215433, 0.2265611, 0.2447167, 0.2752312, 0.3317816, 0.4485556, 0.7006646, 1.248214, 1.5426, 4.042524, 11.32684", \
            "0.2327083, 0.2368533, 0.2445443, 0.2576053, 0.2782263, 0.3109363, 0.3687223, 0.4855803, 0.7376123, 1.285216, 1.579639, 4.079576, 11.36388", \
            "0.246372, 0.250917, 0.259478, 0.274148, 0.297179, 0.332366, 0.391629, 0.508704, 0.760501, 1.308213, 1.602699, 4.102605, 11.38687" );
        }
        rise_transition (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088671, 0.002370409, 0.005161192, 0.01123768, 0.02446828, 0.05327581, 0.1159997, 0.252571, 0.5499334, 0.7098556, 2.068601, 6.02814");
          values ( \
            "0.0184169, 0.0202871, 0.0240404, 0.0314744, 0.046545, 0.0788853, 0.1515997, 0.314574, 0.6724515, 1.45217, 1.871467, 5.434182, 15.81639", \
            "0.0184287, 0.0202979, 0.0240456, 0.031476, 0.046545, 0.0788845, 0.1515991, 0.3145737, 0.6724516, 1.452172, 1.87149, 5.434179, 15.81638", \
            "0.0184287, 0.0202978, 0.0240474, 0.0314762, 0.0465464, 0.0788842, 0.151599, 0.3145739, 0.6724517, 1.452172, 1.871501, 5.434181, 15.81639", \
            "0.0184289, 0.0202973, 0.0240472, 0.0314769, 0.0465502, 0.0788932, 0.1516057, 0.3145762, 0.6724521, 1.452172, 1.871504, 5.434188, 15.81639", \
            "0.0186804, 0.0205273, 0.0242442, 0.0316403, 0.0466798, 0.0789832, 0.1516401, 0.3145823, 0.6724554, 1.452174, 1.871504, 5.434237, 15.8164", \
            "0.020228, 0.0221008, 0.025826, 0.033157, 0.0479539, 0.0797581, 0.1518998, 0.3146156, 0.6724577, 1.452177, 1.871506, 5.434231, 15.8164", \
            "0.0217822, 0.0236769, 0.027421, 0.0347389, 0.0494419, 0.0810214, 0.1525892, 0.3147494, 0.6724602, 1.452184, 1.871511, 5.434237, 15.8164", \
            "0.0292026, 0.0312684, 0.0351513, 0.042309, 0.0562554, 0.0862668, 0.1556793, 0.3161325, 0.6729168, 1.45219, 1.871539, 5.434247, 15.81641", \
            "0.036295, 0.038703, 0.043143, 0.050798, 0.064367, 0.092625, 0.159334, 0.317473, 0.673556, 1.452605, 1.871778, 5.434281, 15.81642", \
            "0.042242, 0.044913, 0.049895, 0.058355, 0.072335, 0.0994, 0.1634, 0.319008, 0.674067, 1.452979, 1.872164, 5.434314, 15.81642" );
        }
        cell_fall (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088671, 0.002370409, 0.005161192, 0.01123768, 0.02446828, 0.05327581, 0.1159997, 0.252571, 0.5499334, 0.7098556, 2.068601, 6.02814");
          values ( \
            "0.09936813, 0.101498, 0.1054632, 0.112276, 0.1232805, 0.1407789, 0.1700463, 0.2240497, 0.3347604, 0.5737108, 0.7019148, 1.792885, 4.971622", \
            "0.1019667, 0.1041061, 0.1080806, 0.1149094, 0.1259214, 0.1434261, 0.1726972, 0.2267059, 0.3374134, 0.5763747, 0.7047321, 1.795348, 4.974009", \
            "0.1082104, 0.1103479, 0.1143224, 0.1211495, 0.1321601, 0.1496684, 0.1789433, 0.2329546, 0.3436656, 0.5826339, 0.7110389, 1.801699, 4.980501", \
            "0.1226974, 0.1248357, 0.1288069, 0.1356302, 0.1466333, 0.1641334, 0.1934107, 0.2474283, 0.3581412, 0.5971124, 0.7255403, 1.816372, 4.995128", \
            "0.1561919, 0.1583284, 0.1622951, 0.1691042, 0.1800763, 0.197548, 0.2268354, 0.2808807, 0.3916185, 0.6305995, 0.759037, 1.849955, 5.028696", \
            "0.1944977, 0.1966213, 0.2005678, 0.2073584, 0.2182771, 0.2357418, 0.2650572, 0.3191478, 0.42992, 0.6689291, 0.7973742, 1.888318, 5.067058", \
            "0.2307047, 0.2329787, 0.2371843, 0.2443171, 0.255587, 0.2732251, 0.3026708, 0.3568341, 0.4676265, 0.7066407, 0.8350748, 1.92602, 5.104763", \
            "0.3582857, 0.3612264, 0.3667337, 0.3760898, 0.3906742, 0.4122584, 0.4449996, 0.5012356, 0.6125666, 0.8513166, 0.9797766, 2.070614, 5.249298", \
            "0.4691343, 0.4725543, 0.4790333, 0.4901503, 0.5075603, 0.5330993, 0.5700773, 0.6292613, 0.7415543, 0.9805173, 1.108779, 2.199228, 5.377984", \
            "0.563254, 0.567015, 0.574196, 0.586629, 0.606246, 0.635002, 0.676027, 0.738427, 0.851921, 1.090703, 1.219159, 2.309644, 5.487903" );
        }
        fall_transition (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088671, 0.002370409, 0.005161192, 0.01123768, 0.02446828, 0.05327581, 0.1159997, 0.252571, 0.5499334, 0.7098556, 2.068601, 6.02814");
          values ( \
            "0.0179337, 0.0191416, 0.021376, 0.0252894, 0.0322271, 0.0455766, 0.0733464, 0.1349976, 0.2755203, 0.5884331, 0.7572676, 2.192116, 6.373499", \
            "0.0179376, 0.0191415, 0.0213737, 0.0252912, 0.0322282, 0.0455769, 0.0733463, 0.1349975, 0.2755203, 0.5884331, 0.7572675, 2.192123, 6.3735", \
            "0.0179375, 0.0191417, 0.0213746, 0.0252914, 0.03223, 0.04558, 0.0733502, 0.134999, 0.2755207, 0.5884331, 0.7572676, 2.192126, 6.373502", \
            "0.0179383, 0.0191417, 0.0213747, 0.0252933, 0.0322369, 0.0455905, 0.0733564, 0.1350029, 0.2755229, 0.5884339, 0.7572679, 2.192128, 6.373501", \
            "0.0179387, 0.0191436, 0.0213797, 0.0253127, 0.0322853, 0.0456494, 0.073391, 0.1350154, 0.2755287, 0.5884384, 0.7572713, 2.192124, 6.373501", \
            "0.0181133, 0.0193206, 0.0215636, 0.0255056, 0.0324756, 0.0458036, 0.0734789, 0.1350451, 0.2755339, 0.5884432, 0.7572826, 2.192124, 6.373501", \
            "0.0204222, 0.0215869, 0.0237243, 0.0274018, 0.0339098, 0.046698, 0.0739513, 0.1352343, 0.2755722, 0.5884471, 0.7572812, 2.192133, 6.373503", \
            "0.0308203, 0.0322571, 0.0349296, 0.0394195, 0.0465147, 0.0584612, 0.0830217, 0.140613, 0.277455, 0.588674, 0.757448, 2.192169, 6.373517", \
            "0.040146, 0.041767, 0.044851, 0.050132, 0.058301, 0.070991, 0.094212, 0.148104, 0.281095, 0.589948, 0.758263, 2.192185, 6.373538", \
            "0.048044, 0.049762, 0.05312, 0.05901, 0.068153, 0.081859, 0.104963, 0.156033, 0.284776, 0.591346, 0.759317, 2.192511, 6.373584" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088654, 0.002370335, 0.00516095, 0.01123698, 0.02446636, 0.05327081, 0.115987, 0.2525394, 0.549856, 0.7094915, 2.077113, 6.080972");
          values ( \
            "0.01730179, 0.0173569, 0.01747403, 0.01771486, 0.01816405, 0.01889036, 0.01977756, 0.02050524, 0.02094688, 0.02116239, 0.02126755, 0.02118024, 0.02117871", \
            "0.01725012, 0.0173065, 0.01742543, 0.01766842, 0.01811797, 0.018845, 0.01973436, 0.02046384, 0.02090008, 0.02112639, 0.02115955, 0.02101824, 0.02118966", \
            "0.0171504, 0.01720642, 0.01732355, 0.0175678, 0.01801717, 0.01873952, 0.01962816, 0.02036664, 0.02080694, 0.02101839, 0.02105155, 0.02127024, 0.02118966", \
            "0.01697994, 0.01703488, 0.01715219, 0.01739554, 0.01783483, 0.01851722, 0.01936186, 0.02011305, 0.02059319, 0.02083938, 0.02088955, 0.02141424, 0.02136966", \
            "0.01679346, 0.01683562, 0.01692647, 0.01711889, 0.01746817, 0.01802438, 0.01877156, 0.01956266, 0.0201621, 0.02051637, 0.02058355, 0.02096424, 0.02100966", \
            "0.01677149, 0.01679423, 0.01685053, 0.01698465, 0.01725511, 0.01772008, 0.01839384, 0.01917851, 0.01984846, 0.02028435, 0.02037511, 0.02060706, 0.02064966", \
            "0.01682945, 0.01683688, 0.01686834, 0.01695984, 0.01717449, 0.01757422, 0.01818809, 0.01895359, 0.01967119, 0.02017932, 0.02027754, 0.02042423, 0.0204806", \
            "0.01742633, 0.01738479, 0.01734028, 0.01731471, 0.01737168, 0.01758445, 0.01801454, 0.01866301, 0.01940826, 0.02003711, 0.02024154, 0.02065823, 0.02086249", \
            "0.01834666, 0.01824752, 0.01812508, 0.01801418, 0.01795613, 0.01803318, 0.01832495, 0.01886246, 0.01956395, 0.02025553, 0.02046115, 0.02095184, 0.02107533", \
            "0.0193903, 0.0192323, 0.01902867, 0.01883228, 0.01868837, 0.01865904, 0.01883975, 0.01928185, 0.01993541, 0.02063403, 0.02088953, 0.02121622, 0.02146817" );
        }
        fall_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088654, 0.002370335, 0.00516095, 0.01123698, 0.02446636, 0.05327081, 0.115987, 0.2525394, 0.549856, 0.7094915, 2.077113, 6.080972");
          values ( \
            "0.0235062, 0.02356992, 0.02371248, 0.0240579, 0.02473362, 0.02564441, 0.02643065, 0.02692025, 0.027178, 0.02729661, 0.02733708, 0.02735532, 0.02739422", \
            "0.0234288, 0.02348694, 0.02363418, 0.02398212, 0.02466342, 0.02558195, 0.02637503, 0.02686175, 0.02711302, 0.02722911, 0.02725986, 0.02732742, 0.027344", \
            "0.02326212, 0.02331576, 0.02346048, 0.02380878, 0.02448863, 0.02541419, 0.02621411, 0.02670425, 0.02695192, 0.02706855, 0.0270876, 0.02711574, 0.02714132", \
            "0.02300814, 0.02305908, 0.0231966, 0.02353896, 0.02419505, 0.02509829, 0.02591027, 0.02642003, 0.02667868, 0.02680053, 0.0268221, 0.02685708, 0.02688248", \
            "0.02274569, 0.02275542, 0.02288628, 0.02319336, 0.02376539, 0.02457917, 0.02541131, 0.02600675, 0.02633362, 0.02649578, 0.02652743, 0.02659122, 0.02661554", \
            "0.02266901, 0.02253851, 0.02264507, 0.02291633, 0.02343185, 0.02418713, 0.02502917, 0.02571695, 0.02613634, 0.0263489, 0.02638922, 0.02648832, 0.02651942", \
            "0.02276747, 0.02225717, 0.02226869, 0.02260871, 0.02319587, 0.02396591, 0.02481137, 0.02554847, 0.02603176, 0.02629436, 0.02634761, 0.02646882, 0.02651024", \
            "0.02367341, 0.02355785, 0.02343149, 0.02336327, 0.02348099, 0.02388797, 0.02457395, 0.02535569, 0.02599072, 0.02638634, 0.02647829, 0.02667635, 0.0267518", \
            "0.02493556, 0.02475016, 0.02448808, 0.0242224, 0.02411872, 0.02431384, 0.02484574, 0.02558248, 0.02626954, 0.0267431, 0.02685235, 0.02711526, 0.02721656", \
            "0.02625027, 0.02600962, 0.02564296, 0.02521348, 0.0249181, 0.02494096, 0.0253339, 0.02600079, 0.02670009, 0.02721578, 0.02734839, 0.02767696, 0.02778231" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088671, 0.002370409, 0.005161192, 0.01123768, 0.02446828, 0.05327581, 0.1159997, 0.252571, 0.5499334, 0.7098556, 2.068601, 6.02814");
          values ( \
            "0.01731349, 0.01736818, 0.01748549, 0.01772613, 0.01817509, 0.01890198, 0.01979197, 0.02052349, 0.02097229, 0.0211986, 0.02127594, 0.02138161, 0.02135166", \
            "0.0172737, 0.01733038, 0.01744895, 0.01769157, 0.01814071, 0.0188685, 0.01976137, 0.02049289, 0.02092549, 0.02116359, 0.02118594, 0.02100361, 0.02117166", \
            "0.01719468, 0.01725028, 0.01736741, 0.01761237, 0.01806133, 0.01878678, 0.01968217, 0.02042089, 0.02085934, 0.02107359, 0.02113194, 0.02120161, 0.02118251", \
            "0.0170523, 0.01710736, 0.01722503, 0.01746891, 0.01791157, 0.01861074, 0.01948066, 0.0202339, 0.020696, 0.02092959, 0.02095194, 0.02136361, 0.02136251", \
            "0.01687068, 0.01691782, 0.01702001, 0.01723294, 0.01761817, 0.01822788, 0.01902356, 0.01980973, 0.02035851, 0.02066157, 0.02069993, 0.02100361, 0.02064251", \
            "0.01679453, 0.01682964, 0.0169099, 0.01708237, 0.01740911, 0.01794127, 0.01867294, 0.01946517, 0.02008673, 0.02046554, 0.02052751, 0.02071813, 0.02082251", \
            "0.01678859, 0.01681324, 0.01687368, 0.01701178, 0.01728783, 0.01776106, 0.01843877, 0.01922606, 0.01990225, 0.02032451, 0.02041193, 0.0205896, 0.02065336", \
            "0.01709027, 0.01707567, 0.01706788, 0.01709883, 0.01722864, 0.01752749, 0.01804106, 0.01874243, 0.0194886, 0.02007629, 0.02021393, 0.0205536, 0.02067506", \
            "0.017674, 0.01762125, 0.01755838, 0.01751228, 0.01753571, 0.0177091, 0.01809635, 0.01870645, 0.01943572, 0.02009869, 0.02023556, 0.0208106, 0.02106762", \
            "0.01840156, 0.01830308, 0.01818477, 0.01807423, 0.01801901, 0.01809466, 0.01838255, 0.01890929, 0.01960391, 0.02028317, 0.02042991, 0.02085959, 0.02111102" );
        }
        fall_power (energy_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2120769, 0.2939966, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001088671, 0.002370409, 0.005161192, 0.01123768, 0.02446828, 0.05327581, 0.1159997, 0.252571, 0.5499334, 0.7098556, 2.068601, 6.02814");
          values ( \
            "0.02547954, 0.0255384, 0.0256518, 0.0259461, 0.02656151, 0.02744945, 0.02828501, 0.02884679, 0.02916466, 0.0293351, 0.02937432, 0.029493, 0.02953388", \
            "0.02539458, 0.02545164, 0.02557062, 0.0258714, 0.02648969, 0.02738087, 0.02821913, 0.02878199, 0.02909842, 0.02926742, 0.02931852, 0.02944152, 0.02946548", \
            "0.02529756, 0.02534832, 0.02546622, 0.0257643, 0.02638511, 0.02727881, 0.02812157, 0.02868533, 0.02900248, 0.02917076, 0.02921754, 0.0292779, 0.02933606", \
            "0.02516472, 0.02520162, 0.02531826, 0.02561634, 0.02622383, 0.02710007, 0.02794571, 0.02852567, 0.02885092, 0.02902568, 0.02907534, 0.02915604, 0.02920448", \
            "0.02503043, 0.02502504, 0.02513987, 0.02541617, 0.02596373, 0.02676599, 0.02761145, 0.02825279, 0.02863564, 0.02884316, 0.02890253, 0.029016, 0.029063", \
            "0.02500397, 0.02487905, 0.02497067, 0.02521925, 0.02570057, 0.02644235, 0.02729933, 0.02801987, 0.02848588, 0.02874452, 0.02879762, 0.02894244, 0.0290108", \
            "0.02510999, 0.02463551, 0.02472299, 0.02499749, 0.02551409, 0.02624291, 0.02709647, 0.02786669, 0.02839696, 0.02870132, 0.02877995, 0.02894544, 0.0290108", \
            "0.02602907, 0.02586941, 0.02574665, 0.02567861, 0.02579111, 0.02618459, 0.02686247, 0.02765897, 0.0283516, 0.02879492, 0.02892125, 0.02916737, 0.02926496", \
            "0.0272788, 0.02707, 0.02681746, 0.02655736, 0.02645332, 0.02664196, 0.02715082, 0.02789278, 0.02860684, 0.02913404, 0.02926345, 0.02957874, 0.02970992", \
            "0.02858127, 0.0283282, 0.0279736, 0.02755618, 0.0272644, 0.02727898, 0.0276523, 0.02831505, 0.02903577, 0.02958692, 0.02977137, 0.03016942, 0.03025713" );
        }
      }
    }
  }
}
