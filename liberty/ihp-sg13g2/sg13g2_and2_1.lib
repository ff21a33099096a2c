/* sg13g2_and2_1 at tt (1.2 V, 25 C), characterised in ngspice by numthreshwave */
library (numthreshwave_sg13g2_and2_1_tt) {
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
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
    index_2 ("0.0005, 0.001040568, 0.002165563, 0.00450683, 0.009379324, 0.01951964, 0.04062303, 0.08454203, 0.1759434, 0.3661621, 0.5824805, 0.9265936");
  }
  power_lut_template (energy_A_X) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
    index_2 ("0.0005, 0.001040568, 0.002165563, 0.00450683, 0.009379324, 0.01951964, 0.04062303, 0.08454203, 0.1759434, 0.3661621, 0.5824805, 0.9265936");
  }
  lu_table_template (delay_B_X) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
    index_2 ("0.0005, 0.001040567, 0.002165561, 0.004506824, 0.009379308, 0.0195196, 0.04062293, 0.08454179, 0.1759429, 0.3661608, 0.582475, 0.9265797");
  }
  power_lut_template (energy_B_X) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
    index_2 ("0.0005, 0.001040567, 0.002165561, 0.004506824, 0.009379308, 0.0195196, 0.04062293, 0.08454179, 0.1759429, 0.3661608, 0.582475, 0.9265797");
  }
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 130.839;
    leakage_power () {
      when : "!A&!B";
      value : 114.414;
    }
    leakage_power () {
      when : "!A&B";
      value : 131.193;
    }
    leakage_power () {
      when : "A&!B";
      value : 109.149;
    }
    leakage_power () {
      when : "A&B";
      value : 168.602;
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
      capacitance : 0.00299984;
      rise_capacitance : 0.00299989;
      fall_capacitance : 0.00299979;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00291747;
      rise_capacitance : 0.00295072;
      fall_capacitance : 0.00288422;
    }
    pin (X) {
      direction : output;
      function : "(A&B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.92658;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040568, 0.002165563, 0.00450683, 0.009379324, 0.01951964, 0.04062303, 0.08454203, 0.1759434, 0.3661621, 0.5824805, 0.9265936");
          values ( \
            "0.05689045, 0.0594778, 0.06420107, 0.07265393, 0.08794263, 0.1170584, 0.1757252, 0.2968716, 0.5485285, 1.072074, 1.667336, 2.614372", \
            "0.05870724, 0.06128364, 0.0659959, 0.07444201, 0.08972941, 0.1188537, 0.1775277, 0.2986753, 0.550346, 1.073894, 1.669203, 2.616239", \
            "0.06355895, 0.06613045, 0.07083735, 0.07925945, 0.09451615, 0.1236383, 0.1823344, 0.3034982, 0.5551751, 1.07873, 1.674064, 2.621098", \
            "0.07571161, 0.07826461, 0.08293361, 0.09129121, 0.1064814, 0.1355958, 0.1943503, 0.3155822, 0.5672985, 1.090873, 1.686229, 2.633267", \
            "0.1017269, 0.1044294, 0.1093144, 0.117881, 0.1331262, 0.1622305, 0.2210258, 0.3423491, 0.5941421, 1.117759, 1.713122, 2.66017", \
            "0.1403737, 0.143691, 0.149449, 0.1590059, 0.1750921, 0.204714, 0.2640476, 0.3852657, 0.6370504, 1.160693, 1.756064, 2.703116", \
            "0.1934026, 0.197682, 0.2051504, 0.2172426, 0.2358392, 0.266416, 0.3252334, 0.4468286, 0.6990206, 1.222509, 1.817927, 2.764933", \
            "0.266148, 0.271509, 0.281119, 0.297086, 0.321374, 0.357101, 0.417137, 0.538049, 0.789819, 1.314116, 1.909726, 2.856511" );
        }
        rise_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040568, 0.002165563, 0.00450683, 0.009379324, 0.01951964, 0.04062303, 0.08454203, 0.1759434, 0.3661621, 0.5824805, 0.9265936");
          values ( \
            "0.01638833, 0.01844635, 0.02262755, 0.03125001, 0.04953302, 0.0888581, 0.172539, 0.3478921, 0.7131186, 1.473266, 2.337725, 3.71289", \
            "0.01638835, 0.01845049, 0.0226305, 0.03125165, 0.04953345, 0.0888578, 0.172539, 0.3478921, 0.7131186, 1.473266, 2.337726, 3.712891", \
            "0.01638854, 0.0184516, 0.022634, 0.0312619, 0.0495441, 0.0888602, 0.1725398, 0.3478922, 0.7131187, 1.473265, 2.337725, 3.712891", \
            "0.0164167, 0.0184897, 0.0226861, 0.0313214, 0.0495881, 0.0888764, 0.1725424, 0.3478939, 0.7131182, 1.473266, 2.337725, 3.712891", \
            "0.0188386, 0.0207528, 0.0246211, 0.0327312, 0.050335, 0.0891004, 0.1725705, 0.3478977, 0.7131242, 1.473268, 2.337727, 3.712892", \
            "0.0257178, 0.0275331, 0.031033, 0.0382025, 0.0543648, 0.091871, 0.173987, 0.3482742, 0.7131313, 1.473272, 2.337728, 3.712893", \
            "0.0372065, 0.039389, 0.04334, 0.0502332, 0.0638715, 0.0968688, 0.1762841, 0.3503381, 0.7144467, 1.473292, 2.337731, 3.712912", \
            "0.055186, 0.057825, 0.062804, 0.071299, 0.085104, 0.112753, 0.183795, 0.352912, 0.716658, 1.475389, 2.339037, 3.713002" );
        }
        cell_fall (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040568, 0.002165563, 0.00450683, 0.009379324, 0.01951964, 0.04062303, 0.08454203, 0.1759434, 0.3661621, 0.5824805, 0.9265936");
          values ( \
            "0.0469707, 0.04914544, 0.05312663, 0.06011851, 0.07248736, 0.09576143, 0.1424813, 0.2389197, 0.4392559, 0.8560112, 1.329842, 2.08368", \
            "0.04935423, 0.05152072, 0.05549774, 0.06250106, 0.07488191, 0.09816311, 0.1448823, 0.2413169, 0.4416504, 0.8583984, 1.332263, 2.086098", \
            "0.0550095, 0.05715996, 0.06111025, 0.06808865, 0.08047715, 0.1037833, 0.1505205, 0.2469624, 0.4472982, 0.8640478, 1.337928, 2.091763", \
            "0.06843351, 0.07055011, 0.07444691, 0.08136771, 0.09376391, 0.1171535, 0.1639733, 0.2604657, 0.4608283, 0.8775908, 1.351485, 2.105322", \
            "0.0948439, 0.0971653, 0.101359, 0.1086531, 0.1213542, 0.1448493, 0.1917606, 0.2883284, 0.4887444, 0.9055318, 1.379435, 2.133277", \
            "0.1320302, 0.1349235, 0.1400129, 0.1484562, 0.1623555, 0.1867992, 0.2342943, 0.3308994, 0.5311917, 0.9479618, 1.421845, 2.175675", \
            "0.1807246, 0.1844879, 0.1911115, 0.2018339, 0.2183526, 0.2446994, 0.2925231, 0.3893304, 0.5901536, 1.006491, 1.480377, 2.234109", \
            "0.242082, 0.246897, 0.255546, 0.269808, 0.291423, 0.323172, 0.374053, 0.471109, 0.671439, 1.088354, 1.562349, 2.31569" );
        }
        fall_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040568, 0.002165563, 0.00450683, 0.009379324, 0.01951964, 0.04062303, 0.08454203, 0.1759434, 0.3661621, 0.5824805, 0.9265936");
          values ( \
            "0.01284071, 0.01444653, 0.01768282, 0.02427342, 0.03799983, 0.06716848, 0.1291841, 0.2593573, 0.5306024, 1.095163, 1.7372, 2.75854", \
            "0.01284149, 0.01444686, 0.01768546, 0.0242753, 0.0379997, 0.06716825, 0.1291843, 0.2593576, 0.5306024, 1.095163, 1.7372, 2.758541", \
            "0.01284818, 0.01445822, 0.01770461, 0.02429566, 0.0380108, 0.0671716, 0.1291851, 0.2593579, 0.5306026, 1.095163, 1.7372, 2.75854", \
            "0.0129358, 0.0145581, 0.0178138, 0.0243943, 0.0380667, 0.0671869, 0.1291873, 0.2593599, 0.5306034, 1.095163, 1.737199, 2.758541", \
            "0.0157834, 0.0172735, 0.0202943, 0.0263608, 0.0392658, 0.0676114, 0.1292523, 0.2593631, 0.5306058, 1.095163, 1.7372, 2.758541", \
            "0.0225619, 0.0240476, 0.0268844, 0.0324591, 0.0443161, 0.0712031, 0.1312237, 0.260044, 0.5306124, 1.095177, 1.73721, 2.758544", \
            "0.0338517, 0.0356033, 0.0387529, 0.0442532, 0.054745, 0.0783817, 0.1350266, 0.2625809, 0.5322929, 1.095511, 1.737235, 2.758571", \
            "0.051848, 0.054015, 0.057999, 0.064677, 0.075494, 0.096145, 0.146051, 0.26742, 0.535158, 1.097898, 1.738811, 2.759139" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040567, 0.002165561, 0.004506824, 0.009379308, 0.0195196, 0.04062293, 0.08454179, 0.1759429, 0.3661608, 0.582475, 0.9265797");
          values ( \
            "0.06133108, 0.06391302, 0.06863323, 0.07708103, 0.09236793, 0.1214887, 0.1801583, 0.3013014, 0.5529564, 1.076495, 1.671716, 2.61873", \
            "0.06388032, 0.06645051, 0.07117021, 0.07961301, 0.09490041, 0.1240281, 0.1827039, 0.3038466, 0.5555122, 1.079057, 1.674364, 2.621374", \
            "0.06967235, 0.07225375, 0.07696355, 0.08539575, 0.1006703, 0.1297997, 0.188488, 0.3096375, 0.5613029, 1.084849, 1.680175, 2.627183", \
            "0.08170871, 0.08427671, 0.08897071, 0.09736871, 0.1126031, 0.1417248, 0.2004507, 0.3216376, 0.5733233, 1.096877, 1.692216, 2.639227", \
            "0.1063965, 0.1090519, 0.1138731, 0.1223466, 0.1375931, 0.166731, 0.2255246, 0.346798, 0.5985417, 1.122126, 1.717468, 2.664485", \
            "0.1453732, 0.1485, 0.1540724, 0.163558, 0.1797849, 0.2095334, 0.2686523, 0.3898976, 0.6416728, 1.165294, 1.76064, 2.707662", \
            "0.1988888, 0.202936, 0.2101255, 0.2219658, 0.2407186, 0.2720085, 0.3313193, 0.4528336, 0.7047206, 1.228221, 1.823588, 2.770577", \
            "0.271957, 0.277152, 0.286579, 0.302348, 0.326742, 0.363433, 0.425009, 0.546563, 0.798327, 1.322094, 1.917586, 2.864329" );
        }
        rise_transition (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040567, 0.002165561, 0.004506824, 0.009379308, 0.0195196, 0.04062293, 0.08454179, 0.1759429, 0.3661608, 0.582475, 0.9265797");
          values ( \
            "0.01638837, 0.01844645, 0.02262811, 0.03125122, 0.04953331, 0.0888575, 0.1725385, 0.3478911, 0.7131162, 1.47326, 2.337704, 3.712835", \
            "0.01638833, 0.01845102, 0.02263069, 0.0312524, 0.0495334, 0.0888572, 0.1725385, 0.3478912, 0.7131163, 1.47326, 2.337704, 3.712836", \
            "0.0163885, 0.0184504, 0.0226324, 0.0312554, 0.0495369, 0.0888583, 0.1725388, 0.3478915, 0.7131169, 1.47326, 2.337704, 3.712835", \
            "0.0163951, 0.0184613, 0.0226511, 0.0312826, 0.0495588, 0.0888659, 0.1725422, 0.3478932, 0.7131164, 1.47326, 2.337705, 3.712835", \
            "0.01778, 0.0197393, 0.0237301, 0.0320466, 0.0499353, 0.0889805, 0.1725569, 0.3478949, 0.7131217, 1.473262, 2.337705, 3.712836", \
            "0.0227687, 0.0247608, 0.0286771, 0.0365643, 0.0534504, 0.0911384, 0.1734198, 0.3480599, 0.7131189, 1.473273, 2.337713, 3.71284", \
            "0.0329707, 0.0352576, 0.0394838, 0.0471355, 0.0622393, 0.096474, 0.1759245, 0.3494918, 0.7138423, 1.47328, 2.337737, 3.712863", \
            "0.049537, 0.052359, 0.057682, 0.066837, 0.082068, 0.111997, 0.184099, 0.352609, 0.71569, 1.474539, 2.338515, 3.712967" );
        }
        cell_fall (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040567, 0.002165561, 0.004506824, 0.009379308, 0.0195196, 0.04062293, 0.08454179, 0.1759429, 0.3661608, 0.582475, 0.9265797");
          values ( \
            "0.05261988, 0.05483592, 0.05889262, 0.06603021, 0.07864553, 0.1022237, 0.1492213, 0.2458806, 0.4463958, 0.863296, 1.337197, 2.091106", \
            "0.0550441, 0.05726201, 0.06131773, 0.06846031, 0.08108341, 0.1046663, 0.1516637, 0.2483209, 0.4488346, 0.8657368, 1.339679, 2.093584", \
            "0.06083675, 0.06304825, 0.06709385, 0.07422435, 0.08684975, 0.1104457, 0.1574545, 0.2541171, 0.4546326, 0.8715365, 1.345498, 2.099402", \
            "0.07444281, 0.07663341, 0.08064051, 0.08772761, 0.100346, 0.1239846, 0.1710465, 0.2677452, 0.468282, 0.8851966, 1.359172, 2.113078", \
            "0.1032256, 0.1055239, 0.1096839, 0.1169144, 0.1296322, 0.1533645, 0.200526, 0.2973145, 0.4979052, 0.9148478, 1.388835, 2.142746", \
            "0.1462399, 0.1490561, 0.1540103, 0.1622884, 0.1760744, 0.200548, 0.2481755, 0.3449766, 0.5455365, 0.9625028, 1.436482, 2.19039", \
            "0.2037184, 0.2073857, 0.2137683, 0.2241165, 0.2402111, 0.2663195, 0.3142598, 0.4112861, 0.6122286, 1.02893, 1.502975, 2.256812", \
            "0.277503, 0.282202, 0.290508, 0.304073, 0.324612, 0.35516, 0.405341, 0.50243, 0.703054, 1.120242, 1.59446, 2.347999" );
        }
        fall_transition (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040567, 0.002165561, 0.004506824, 0.009379308, 0.0195196, 0.04062293, 0.08454179, 0.1759429, 0.3661608, 0.582475, 0.9265797");
          values ( \
            "0.0135173, 0.01513938, 0.01839225, 0.02498444, 0.03868112, 0.06777867, 0.1296836, 0.2597517, 0.5309315, 1.095455, 1.737466, 2.758772", \
            "0.01351763, 0.01513839, 0.01839255, 0.02498533, 0.03868081, 0.0677782, 0.1296835, 0.2597513, 0.5309315, 1.095455, 1.737466, 2.758772", \
            "0.01352078, 0.01514373, 0.018402, 0.0249961, 0.0386881, 0.0677811, 0.129685, 0.2597521, 0.5309317, 1.095454, 1.737466, 2.758772", \
            "0.0135593, 0.0151924, 0.0184631, 0.0250598, 0.0387283, 0.0677944, 0.1296877, 0.2597546, 0.5309321, 1.095455, 1.737466, 2.758771", \
            "0.0153994, 0.0169101, 0.0199378, 0.0261526, 0.0393451, 0.0680369, 0.1297502, 0.2597697, 0.5309377, 1.095458, 1.737468, 2.758774", \
            "0.0215307, 0.0230173, 0.025893, 0.0316016, 0.0437409, 0.0709881, 0.1312688, 0.260321, 0.5310236, 1.095497, 1.737486, 2.758785", \
            "0.0320687, 0.0337646, 0.0368263, 0.0423041, 0.0530377, 0.0773323, 0.1347213, 0.2625965, 0.5324757, 1.095864, 1.737609, 2.758852", \
            "0.048285, 0.050364, 0.054144, 0.060475, 0.07109, 0.092246, 0.143662, 0.26662, 0.535144, 1.09811, 1.739147, 2.759497" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040568, 0.002165563, 0.00450683, 0.009379324, 0.01951964, 0.04062303, 0.08454203, 0.1759434, 0.3661621, 0.5824805, 0.9265936");
          values ( \
            "0.003987276, 0.004027046, 0.004098727, 0.004219248, 0.004374892, 0.004507354, 0.004583385, 0.004618536, 0.004632096, 0.004638078, 0.004646232, 0.004642492", \
            "0.003898847, 0.00393749, 0.004007971, 0.004127279, 0.004282492, 0.004417234, 0.004495065, 0.004529736, 0.004544496, 0.004550477, 0.004552631, 0.004558492", \
            "0.003771367, 0.003809017, 0.003877686, 0.003990527, 0.004137531, 0.004272754, 0.004357424, 0.004396535, 0.004412495, 0.004419677, 0.004420627, 0.004426491", \
            "0.003637714, 0.003669984, 0.003727096, 0.003820065, 0.00394685, 0.004081495, 0.004186471, 0.004245435, 0.004273505, 0.004286475, 0.004291019, 0.004294487", \
            "0.003609376, 0.003627451, 0.00366288, 0.003728021, 0.003829737, 0.003957938, 0.004081422, 0.004168935, 0.004219923, 0.00424491, 0.004253801, 0.004259592", \
            "0.003893651, 0.003893705, 0.003902005, 0.003932508, 0.003997872, 0.00410078, 0.004223624, 0.004333858, 0.004410999, 0.004455466, 0.00447096, 0.004475581", \
            "0.004883823, 0.004853412, 0.004821261, 0.004803766, 0.004818171, 0.004876016, 0.004973218, 0.005084776, 0.005180745, 0.005248829, 0.005260468, 0.005282904", \
            "0.007569178, 0.00748264, 0.007371252, 0.00726979, 0.007205355, 0.007191923, 0.0072343, 0.007320262, 0.007417247, 0.007499733, 0.00766676, 0.007547785" );
        }
        fall_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040568, 0.002165563, 0.00450683, 0.009379324, 0.01951964, 0.04062303, 0.08454203, 0.1759434, 0.3661621, 0.5824805, 0.9265936");
          values ( \
            "0.008398005, 0.008461838, 0.008575213, 0.008729649, 0.008874024, 0.008966826, 0.009013864, 0.009035589, 0.009045565, 0.009050394, 0.009048407, 0.009050697", \
            "0.008310835, 0.008371634, 0.008484216, 0.008641016, 0.008789736, 0.008885046, 0.008931592, 0.008951913, 0.0089607, 0.008964569, 0.008961357, 0.008962124", \
            "0.008172448, 0.008227944, 0.008331094, 0.008478306, 0.008628838, 0.008734108, 0.008787026, 0.008810059, 0.008819663, 0.008823748, 0.008823594, 0.008824386", \
            "0.008003504, 0.008045817, 0.008127415, 0.008251155, 0.00840003, 0.0085317, 0.008614259, 0.008655328, 0.008674411, 0.008683068, 0.008685814, 0.008687497", \
            "0.007949521, 0.007973784, 0.008027951, 0.008122123, 0.008255867, 0.008401973, 0.008522799, 0.008596568, 0.008635931, 0.008654669, 0.008660908, 0.008664771", \
            "0.008229704, 0.008233639, 0.008254711, 0.008308182, 0.008406471, 0.008541428, 0.008679173, 0.008784634, 0.008848153, 0.008882802, 0.008894531, 0.008902018", \
            "0.009242532, 0.009212408, 0.009186824, 0.009184243, 0.009225568, 0.00931939, 0.009446635, 0.009569204, 0.009658958, 0.009713372, 0.009738338, 0.00975136", \
            "0.01197506, 0.01188955, 0.01177842, 0.01167902, 0.01163016, 0.01164719, 0.01172753, 0.01183947, 0.01194538, 0.01201967, 0.01204753, 0.01208603" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040567, 0.002165561, 0.004506824, 0.009379308, 0.0195196, 0.04062293, 0.08454179, 0.1759429, 0.3661608, 0.582475, 0.9265797");
          values ( \
            "0.004026024, 0.004065349, 0.004136372, 0.004255674, 0.004411033, 0.00454533, 0.004622406, 0.00465718, 0.004669908, 0.004676767, 0.004688861, 0.004686514", \
            "0.003968483, 0.004007173, 0.004077356, 0.00419601, 0.004351512, 0.00448773, 0.004566246, 0.004600881, 0.004613719, 0.004619167, 0.004628859, 0.004626513", \
            "0.003876883, 0.003915156, 0.003984895, 0.004101233, 0.004253472, 0.004390769, 0.004473005, 0.00450848, 0.004521318, 0.004526006, 0.004524456, 0.004530512", \
            "0.003762839, 0.003798587, 0.003863058, 0.003968416, 0.00410851, 0.004244031, 0.004338053, 0.00438498, 0.004403928, 0.004410805, 0.004414049, 0.004410509", \
            "0.003662598, 0.003686961, 0.003733984, 0.003816326, 0.003937148, 0.004075093, 0.004189517, 0.004259283, 0.004293949, 0.004310442, 0.004315632, 0.004314504", \
            "0.003702412, 0.003710498, 0.003732587, 0.003781418, 0.003868551, 0.003990711, 0.004119536, 0.004220006, 0.004282228, 0.004314601, 0.004325194, 0.004327608", \
            "0.004267502, 0.00424917, 0.004234108, 0.004235804, 0.004270647, 0.004348446, 0.004460929, 0.004577415, 0.004667769, 0.00472397, 0.004743908, 0.004750937", \
            "0.006456073, 0.006388789, 0.006306346, 0.006233509, 0.006193686, 0.006201168, 0.00626043, 0.006355938, 0.006457244, 0.006537209, 0.006639016, 0.006570721" );
        }
        fall_power (energy_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040567, 0.002165561, 0.004506824, 0.009379308, 0.0195196, 0.04062293, 0.08454179, 0.1759429, 0.3661608, 0.582475, 0.9265797");
          values ( \
            "0.009753084, 0.009827118, 0.009925564, 0.01007293, 0.01023512, 0.01036722, 0.01045885, 0.01052196, 0.0105693, 0.01060649, 0.01063617, 0.01064462", \
            "0.00967861, 0.009749393, 0.009847515, 0.009996684, 0.01016177, 0.01029565, 0.01038722, 0.01044965, 0.01049619, 0.01053459, 0.01056634, 0.0105727", \
            "0.009578419, 0.009640995, 0.00973571, 0.00987997, 0.01004594, 0.01018537, 0.01028152, 0.01034599, 0.01039324, 0.01043186, 0.01046738, 0.01047325", \
            "0.009464676, 0.009506387, 0.009587302, 0.009714811, 0.009875256, 0.0100293, 0.01014564, 0.01022385, 0.010279, 0.01032155, 0.01036023, 0.01036665", \
            "0.009424879, 0.009417207, 0.009475417, 0.009578398, 0.009728235, 0.009900132, 0.01005196, 0.01016256, 0.01023869, 0.01029181, 0.01033458, 0.01034313", \
            "0.009691721, 0.009666699, 0.009687303, 0.009740198, 0.009841655, 0.009989249, 0.01016652, 0.01031528, 0.01041879, 0.01049069, 0.01054102, 0.01055281", \
            "0.01066376, 0.01062393, 0.0106002, 0.01059775, 0.01063807, 0.01073545, 0.01087757, 0.01102534, 0.0111634, 0.01126042, 0.01131715, 0.01133293", \
            "0.01327499, 0.01319351, 0.01309391, 0.01300283, 0.01295483, 0.01296959, 0.0130531, 0.01318075, 0.01331077, 0.01342327, 0.01352765, 0.01354909" );
        }
      }
    }
  }
}
