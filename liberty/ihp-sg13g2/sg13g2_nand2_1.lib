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
    index_2 ("0.0005, 0.001006018, 0.002024144, 0.004072649, 0.006133482, 0.008194315, 0.01648725, 0.0248301, 0.03317294, 0.04995904, 0.06674514, 0.1342936, 0.2702035, 0.4672725, 0.8080709");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006018, 0.002024144, 0.004072649, 0.006133482, 0.008194315, 0.01648725, 0.0248301, 0.03317294, 0.04995904, 0.06674514, 0.1342936, 0.2702035, 0.4672725, 0.8080709");
  }
  lu_table_template (delay_B_Y) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006018, 0.002024145, 0.004072653, 0.008194325, 0.01648728, 0.02483014, 0.033173, 0.04995914, 0.06674527, 0.1342939, 0.2702042, 0.4672661, 0.8080467");
  }
  power_lut_template (energy_B_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001006018, 0.002024145, 0.004072653, 0.008194325, 0.01648728, 0.02483014, 0.033173, 0.04995914, 0.06674527, 0.1342939, 0.2702042, 0.4672661, 0.8080467");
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
      max_capacitance : 0.808047;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024144, 0.004072649, 0.006133482, 0.008194315, 0.01648725, 0.0248301, 0.03317294, 0.04995904, 0.06674514, 0.1342936, 0.2702035, 0.4672725, 0.8080709");
          values ( \
            "0.01539346, 0.01698144, 0.02004861, 0.02597084, 0.0317904, 0.03755114, 0.060532, 0.08355213, 0.1065436, 0.1527727, 0.1989857, 0.3849071, 0.7589464, 1.301222, 2.239125", \
            "0.01767752, 0.01927687, 0.02239332, 0.02841762, 0.03431186, 0.0401252, 0.06321266, 0.08628031, 0.1092977, 0.1555542, 0.2017815, 0.3877266, 0.7617814, 1.3041, 2.242006", \
            "0.02346344, 0.02500212, 0.02807147, 0.03411357, 0.04006331, 0.04593219, 0.06917145, 0.09231675, 0.1153765, 0.1616858, 0.2079416, 0.3939325, 0.7680134, 1.310365, 2.248276", \
            "0.03360361, 0.03604521, 0.04039711, 0.04760391, 0.05354441, 0.05941021, 0.08274161, 0.1059736, 0.1291028, 0.1754911, 0.2217948, 0.4078666, 0.7819961, 1.324384, 2.262307", \
            "0.04107863, 0.04434043, 0.05014213, 0.05977443, 0.06776923, 0.07468693, 0.09826713, 0.1215259, 0.1446835, 0.1911232, 0.2374612, 0.4235983, 0.7977737, 1.340182, 2.278118", \
            "0.04671, 0.0506437, 0.057658, 0.0693472, 0.0790541, 0.0874617, 0.1139132, 0.1371731, 0.1603396, 0.2068035, 0.2531623, 0.4393501, 0.8135524, 1.35598, 2.293928", \
            "0.056018, 0.0611452, 0.0703527, 0.0858433, 0.0987992, 0.110033, 0.1454089, 0.1725199, 0.1958682, 0.2423521, 0.2887281, 0.4749733, 0.8492223, 1.391671, 2.329637", \
            "0.0627766, 0.0688451, 0.0797857, 0.0983219, 0.1139321, 0.1275307, 0.170486, 0.2033849, 0.2307314, 0.2780057, 0.3243938, 0.5106575, 0.8849168, 1.427376, 2.365356", \
            "0.0733876, 0.0811191, 0.0951219, 0.1190389, 0.139385, 0.1572471, 0.2143123, 0.2582927, 0.2948283, 0.3552294, 0.4050688, 0.5914147, 0.9656677, 1.508104, 2.446062", \
            "0.0804937, 0.0895392, 0.1059592, 0.134125, 0.1582054, 0.179445, 0.2479215, 0.3011646, 0.3455159, 0.4188526, 0.4792186, 0.6722936, 1.046517, 1.588897, 2.526844", \
            "0.0901103, 0.1014653, 0.1221583, 0.1578393, 0.1885343, 0.2157473, 0.3044653, 0.3744843, 0.4333533, 0.5312353, 0.6119113, 0.8530033, 1.229392, 1.77167, 2.709423", \
            "0.094889, 0.108055, 0.132104, 0.173718, 0.209639, 0.241579, 0.346295, 0.429632, 0.500186, 0.61831, 0.716133, 1.00867, 1.412372, 1.954597, 2.892229" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024144, 0.004072649, 0.006133482, 0.008194315, 0.01648725, 0.0248301, 0.03317294, 0.04995904, 0.06674514, 0.1342936, 0.2702035, 0.4672725, 0.8080709");
          values ( \
            "0.01207545, 0.01409858, 0.01816448, 0.02634807, 0.03458101, 0.04281735, 0.07595934, 0.1093002, 0.1426406, 0.2097227, 0.2768046, 0.5467463, 1.089879, 1.877418, 3.239341", \
            "0.01207563, 0.01410143, 0.01816795, 0.0263532, 0.0345879, 0.04282292, 0.07595755, 0.1092973, 0.1426385, 0.2097213, 0.2768035, 0.546746, 1.089879, 1.877417, 3.239341", \
            "0.01311596, 0.01477452, 0.01835952, 0.02635299, 0.03458865, 0.04282263, 0.075963, 0.1093033, 0.1426394, 0.2097173, 0.2768006, 0.5467446, 1.089878, 1.877418, 3.23934", \
            "0.02127441, 0.02273504, 0.02504604, 0.0306147, 0.0371584, 0.0442721, 0.0759632, 0.1093077, 0.1426453, 0.2097272, 0.2768081, 0.5467402, 1.089876, 1.877418, 3.23934", \
            "0.028891, 0.0307824, 0.0341771, 0.0399869, 0.0449836, 0.0507652, 0.0782955, 0.1095664, 0.1426441, 0.2097272, 0.2768092, 0.5467445, 1.089872, 1.877416, 3.239339", \
            "0.035484, 0.0377844, 0.0418728, 0.0487679, 0.0546546, 0.0597433, 0.0838449, 0.1125186, 0.1435174, 0.2097285, 0.2768079, 0.5467513, 1.089868, 1.877413, 3.239337", \
            "0.0481202, 0.0512174, 0.0567234, 0.0658891, 0.0735441, 0.0802519, 0.1023595, 0.126156, 0.1530747, 0.2128363, 0.2770997, 0.5467569, 1.089885, 1.877404, 3.23933", \
            "0.0589468, 0.062693, 0.0693945, 0.0805745, 0.0898569, 0.0979406, 0.1238278, 0.1452033, 0.1687905, 0.2228614, 0.2824757, 0.5467539, 1.089897, 1.877416, 3.239324", \
            "0.0800063, 0.0849237, 0.0937621, 0.1086598, 0.1211576, 0.1319795, 0.1661141, 0.1926086, 0.2152086, 0.2595196, 0.3103413, 0.5503735, 1.089893, 1.877449, 3.239321", \
            "0.0984466, 0.1042958, 0.1148687, 0.1327626, 0.1478391, 0.1610185, 0.2025351, 0.2343462, 0.2610854, 0.3064777, 0.3506318, 0.5684106, 1.089901, 1.877465, 3.239373", \
            "0.1351858, 0.1427238, 0.1563921, 0.1797056, 0.1994888, 0.216844, 0.272271, 0.314901, 0.350275, 0.409007, 0.458209, 0.642117, 1.107384, 1.87746, 3.239363", \
            "0.168215, 0.177054, 0.193199, 0.220855, 0.244404, 0.265174, 0.331856, 0.38358, 0.426678, 0.49776, 0.556482, 0.741035, 1.159179, 1.883515, 3.239415" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024144, 0.004072649, 0.006133482, 0.008194315, 0.01648725, 0.0248301, 0.03317294, 0.04995904, 0.06674514, 0.1342936, 0.2702035, 0.4672725, 0.8080709");
          values ( \
            "0.02306018, 0.02533259, 0.02976597, 0.03840441, 0.04693911, 0.05540628, 0.08925423, 0.1231944, 0.1571019, 0.2252887, 0.293456, 0.5677209, 1.119492, 1.91945, 3.303021", \
            "0.02454587, 0.02686348, 0.03139755, 0.04020108, 0.04884711, 0.05739228, 0.09140181, 0.1254097, 0.1593528, 0.2275781, 0.2957659, 0.5700595, 1.121854, 1.921865, 3.305439", \
            "0.02927784, 0.03156025, 0.03608441, 0.04496884, 0.05371741, 0.06235345, 0.09659085, 0.130715, 0.164728, 0.2330318, 0.3012608, 0.57562, 1.12745, 1.92751, 3.311091", \
            "0.04046351, 0.04325481, 0.04829401, 0.05698491, 0.06568461, 0.07432841, 0.1087179, 0.142974, 0.1770825, 0.2455058, 0.3138064, 0.5882922, 1.140191, 1.9403, 3.3239", \
            "0.04943043, 0.05302533, 0.05951453, 0.07058013, 0.07996803, 0.08851453, 0.1227952, 0.1570739, 0.1912192, 0.2597092, 0.3280593, 0.6026433, 1.154608, 1.954752, 3.338368", \
            "0.0565362, 0.060806, 0.0685125, 0.0816297, 0.0928013, 0.1026712, 0.1371458, 0.1713639, 0.205501, 0.2740083, 0.3423794, 0.6170257, 1.16904, 1.969208, 3.35284", \
            "0.0690623, 0.074543, 0.0844686, 0.1014293, 0.1158697, 0.1285806, 0.169875, 0.2041599, 0.2381702, 0.3065836, 0.3749374, 0.6496067, 1.201677, 2.001883, 3.38554", \
            "0.0789666, 0.0853909, 0.0970654, 0.117119, 0.1342663, 0.1493684, 0.1983094, 0.2371535, 0.2712628, 0.3394749, 0.4077358, 0.6823163, 1.234374, 2.034589, 3.418259", \
            "0.096631, 0.1047033, 0.1194232, 0.1448843, 0.1668305, 0.1862869, 0.249595, 0.2996507, 0.3421632, 0.414612, 0.4825263, 0.7565807, 1.308421, 2.108577, 3.492223", \
            "0.1107721, 0.1201456, 0.1372496, 0.166932, 0.1926431, 0.2154982, 0.2904419, 0.3499444, 0.4004029, 0.4857706, 0.5580396, 0.8313046, 1.382734, 2.182705, 3.566273", \
            "0.1362413, 0.1479023, 0.1692193, 0.2063373, 0.2385983, 0.2674373, 0.3628453, 0.4394763, 0.5047723, 0.6151503, 0.7079893, 1.00145, 1.551375, 2.350673, 3.733817", \
            "0.156835, 0.170291, 0.194924, 0.237907, 0.275359, 0.308874, 0.420271, 0.510409, 0.587621, 0.718704, 0.82906, 1.170078, 1.720984, 2.519198, 3.901761" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024144, 0.004072649, 0.006133482, 0.008194315, 0.01648725, 0.0248301, 0.03317294, 0.04995904, 0.06674514, 0.1342936, 0.2702035, 0.4672725, 0.8080709");
          values ( \
            "0.01674631, 0.01949721, 0.02502363, 0.03612872, 0.04729013, 0.0584464, 0.1033245, 0.1484642, 0.1936015, 0.2844166, 0.3752301, 0.7406667, 1.475934, 2.542069, 4.385772", \
            "0.01674566, 0.01949808, 0.02502567, 0.03612944, 0.04728987, 0.058445, 0.1033246, 0.1484642, 0.1936014, 0.2844165, 0.3752302, 0.7406664, 1.475934, 2.542068, 4.385773", \
            "0.01672006, 0.01948399, 0.02502137, 0.03612985, 0.04729048, 0.05844818, 0.1033252, 0.1484609, 0.1935996, 0.2844158, 0.3752298, 0.7406669, 1.475934, 2.542068, 4.385772", \
            "0.02285297, 0.02464533, 0.0286607, 0.037805, 0.0478718, 0.0584685, 0.1033275, 0.148467, 0.193606, 0.2844194, 0.3752301, 0.7406651, 1.475934, 2.542069, 4.385773", \
            "0.0303296, 0.0327197, 0.0371219, 0.0445354, 0.0529651, 0.0621735, 0.103521, 0.1484686, 0.1936051, 0.2844241, 0.3752363, 0.7406687, 1.475931, 2.542068, 4.385772", \
            "0.0366791, 0.0394433, 0.044449, 0.0531915, 0.0605974, 0.0686384, 0.1063169, 0.1488073, 0.193607, 0.2844189, 0.37524, 0.7406719, 1.475933, 2.542065, 4.385771", \
            "0.0490014, 0.0525695, 0.0589559, 0.0697999, 0.0791278, 0.0875232, 0.119196, 0.1563854, 0.196972, 0.2844289, 0.3752405, 0.7406796, 1.475941, 2.542071, 4.385769", \
            "0.0595591, 0.0638063, 0.0714247, 0.0842868, 0.0951784, 0.1048449, 0.1371727, 0.1699931, 0.2068514, 0.2883029, 0.375569, 0.7406804, 1.475943, 2.542075, 4.385766", \
            "0.0800696, 0.0855316, 0.0953682, 0.1120668, 0.1262011, 0.1385888, 0.1788212, 0.2116465, 0.2422239, 0.3120864, 0.3898681, 0.7406803, 1.475955, 2.542087, 4.385784", \
            "0.0980726, 0.1044986, 0.1160891, 0.1358532, 0.1526562, 0.1674384, 0.2150182, 0.252864, 0.2858015, 0.3480748, 0.4177831, 0.745049, 1.475959, 2.542114, 4.385783", \
            "0.1340869, 0.1422388, 0.156968, 0.182172, 0.20374, 0.222792, 0.28457, 0.333144, 0.374364, 0.445134, 0.507014, 0.789072, 1.476512, 2.54214, 4.385805", \
            "0.166569, 0.176085, 0.193327, 0.222884, 0.248212, 0.270669, 0.343891, 0.401758, 0.450723, 0.533475, 0.604108, 0.861912, 1.497343, 2.542313, 4.385846" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024145, 0.004072653, 0.008194325, 0.01648728, 0.02483014, 0.033173, 0.04995914, 0.06674527, 0.1342939, 0.2702042, 0.4672661, 0.8080467");
          values ( \
            "0.019308, 0.02084176, 0.0238647, 0.02979556, 0.04146429, 0.06459391, 0.08771023, 0.1107679, 0.1570834, 0.2033512, 0.3893811, 0.7634955, 1.305779, 2.243658", \
            "0.02165672, 0.02321411, 0.02627732, 0.03226372, 0.04399404, 0.06717353, 0.09031071, 0.1133798, 0.1597076, 0.2059818, 0.3920222, 0.7661452, 1.308478, 2.246359", \
            "0.02739898, 0.02896481, 0.03205148, 0.03809041, 0.049899, 0.07316165, 0.09634175, 0.1194363, 0.1657925, 0.2120814, 0.3981457, 0.7722829, 1.314645, 2.252528", \
            "0.03988331, 0.04186541, 0.04549201, 0.05172021, 0.06355571, 0.08689091, 0.1101188, 0.1332504, 0.179649, 0.2259657, 0.4120761, 0.786239, 1.328627, 2.266516", \
            "0.04995413, 0.05258233, 0.05739443, 0.06572263, 0.07918133, 0.102549, 0.1257966, 0.1489424, 0.1953654, 0.2416955, 0.4278414, 0.802027, 1.344426, 2.282321", \
            "0.0577848, 0.0609572, 0.0667743, 0.0768576, 0.0931864, 0.1182798, 0.1415405, 0.1646904, 0.2111257, 0.2574637, 0.4436239, 0.8178241, 1.360232, 2.298132", \
            "0.071121, 0.0752895, 0.0829639, 0.0963458, 0.1181144, 0.1511939, 0.1771599, 0.2003739, 0.2468193, 0.2931634, 0.4793288, 0.8535333, 1.395948, 2.333856", \
            "0.0811124, 0.0860754, 0.095243, 0.1113146, 0.137627, 0.1777581, 0.2092238, 0.2356949, 0.2825837, 0.3289329, 0.5150942, 0.8892728, 1.431686, 2.369591", \
            "0.0975366, 0.1039006, 0.1157036, 0.1365632, 0.1711201, 0.2244666, 0.2664863, 0.301798, 0.3607152, 0.4097734, 0.5959997, 0.9701197, 1.512463, 2.450342", \
            "0.1093615, 0.1168218, 0.1307022, 0.1553296, 0.196427, 0.2605267, 0.3113925, 0.3542399, 0.4257208, 0.4849916, 0.6769886, 1.051071, 1.593318, 2.531137", \
            "0.1277173, 0.1371123, 0.1546383, 0.1858923, 0.2384853, 0.3216773, 0.3886283, 0.4454873, 0.5408453, 0.6199903, 0.8582313, 1.234117, 1.77624, 2.713792", \
            "0.139844, 0.150756, 0.17115, 0.207613, 0.269231, 0.36743, 0.447132, 0.51528, 0.630336, 0.726262, 1.015218, 1.417213, 1.959247, 2.896694" );
        }
        rise_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024145, 0.004072653, 0.008194325, 0.01648728, 0.02483014, 0.033173, 0.04995914, 0.06674527, 0.1342939, 0.2702042, 0.4672661, 0.8080467");
          values ( \
            "0.01621156, 0.01825116, 0.02234626, 0.03057581, 0.04711166, 0.08034006, 0.1137415, 0.1471281, 0.2142794, 0.2814125, 0.5514852, 1.094757, 1.88238, 3.244345", \
            "0.01621056, 0.01825067, 0.02234513, 0.03057499, 0.04711176, 0.08034158, 0.1137429, 0.1471284, 0.2142796, 0.2814128, 0.5514853, 1.094757, 1.88238, 3.244345", \
            "0.01640023, 0.01831719, 0.02234158, 0.03057935, 0.04711306, 0.08034196, 0.1137425, 0.1471296, 0.2142811, 0.2814131, 0.5514855, 1.094757, 1.88238, 3.244345", \
            "0.02265942, 0.02401776, 0.02695136, 0.0334622, 0.0480313, 0.0803487, 0.1137472, 0.1471312, 0.2142825, 0.2814156, 0.5514869, 1.094756, 1.88238, 3.244345", \
            "0.0306541, 0.0324616, 0.0357528, 0.0413597, 0.0535085, 0.0821554, 0.1139005, 0.1471319, 0.2142834, 0.2814185, 0.5514887, 1.094756, 1.88238, 3.244345", \
            "0.0375633, 0.0397225, 0.0436287, 0.0503521, 0.0615631, 0.087117, 0.1164406, 0.1478024, 0.2142835, 0.2814134, 0.5514901, 1.094758, 1.882377, 3.244344", \
            "0.050935, 0.0538249, 0.059018, 0.0678179, 0.0818993, 0.1044192, 0.1291652, 0.1566458, 0.2170412, 0.2816386, 0.5514878, 1.094764, 1.882382, 3.24434", \
            "0.0623205, 0.065853, 0.0721944, 0.0829036, 0.0998201, 0.1254625, 0.1473929, 0.1716838, 0.2265775, 0.2866496, 0.5514973, 1.094757, 1.882388, 3.244344", \
            "0.0839796, 0.0887303, 0.0972685, 0.1117081, 0.1344178, 0.1680233, 0.1943441, 0.2168896, 0.2622235, 0.3136958, 0.5548725, 1.094773, 1.882395, 3.244356", \
            "0.1024245, 0.1081705, 0.1185385, 0.1361191, 0.163855, 0.2047454, 0.2362895, 0.2628996, 0.3082365, 0.3532199, 0.5725013, 1.094782, 1.8824, 3.244372", \
            "0.1380478, 0.1456206, 0.1593327, 0.1826901, 0.219798, 0.274891, 0.317205, 0.352361, 0.410909, 0.460029, 0.645239, 1.111859, 1.882412, 3.244386", \
            "0.169141, 0.178207, 0.194611, 0.222658, 0.267421, 0.33436, 0.385999, 0.42894, 0.499773, 0.558395, 0.743314, 1.163186, 1.888334, 3.2444" );
        }
        cell_fall (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024145, 0.004072653, 0.008194325, 0.01648728, 0.02483014, 0.033173, 0.04995914, 0.06674527, 0.1342939, 0.2702042, 0.4672661, 0.8080467");
          values ( \
            "0.02773179, 0.02991111, 0.03422001, 0.04273064, 0.05962716, 0.09340763, 0.1273234, 0.1612164, 0.2293904, 0.2975525, 0.5718148, 1.123581, 1.923483, 3.30698", \
            "0.02999257, 0.03222122, 0.03661531, 0.04524629, 0.06227749, 0.09617161, 0.1301343, 0.1640536, 0.2322538, 0.300429, 0.5747034, 1.126486, 1.926482, 3.309982", \
            "0.03553091, 0.03777284, 0.04220741, 0.05094055, 0.06813415, 0.1021978, 0.1362439, 0.1702133, 0.23847, 0.3066746, 0.5809954, 1.132806, 1.93284, 3.316344", \
            "0.04730961, 0.04965411, 0.05407851, 0.06279551, 0.08006661, 0.1143092, 0.1484754, 0.1825237, 0.2508751, 0.3191357, 0.593554, 1.145417, 1.945484, 3.329", \
            "0.05736523, 0.06027103, 0.06572053, 0.07563363, 0.09314953, 0.1274565, 0.1616953, 0.1958018, 0.2642338, 0.3325454, 0.6070569, 1.158978, 1.959073, 3.342605", \
            "0.0655204, 0.0689227, 0.075234, 0.0864988, 0.1060387, 0.1405574, 0.1748404, 0.2089875, 0.277482, 0.3458354, 0.6204308, 1.172408, 1.972527, 3.356075", \
            "0.0796107, 0.0841034, 0.0923355, 0.10667, 0.1305728, 0.1698764, 0.2045442, 0.2387602, 0.30736, 0.3757911, 0.6505463, 1.202634, 2.002811, 3.386394", \
            "0.0901187, 0.095604, 0.1056057, 0.122844, 0.151003, 0.1958242, 0.2338789, 0.2685562, 0.3372566, 0.4057508, 0.6806457, 1.232832, 2.033059, 3.416677", \
            "0.107501, 0.1148465, 0.1282044, 0.1511031, 0.1879751, 0.2446799, 0.2909073, 0.3316762, 0.4047912, 0.4734642, 0.7486537, 1.301036, 2.101368, 3.485051", \
            "0.1209024, 0.1296888, 0.1456794, 0.1731384, 0.2173583, 0.2847886, 0.3387619, 0.3855187, 0.4677056, 0.5409216, 0.8166886, 1.369266, 2.169682, 3.553426", \
            "0.1460783, 0.1571873, 0.1774853, 0.2126143, 0.2697183, 0.3572183, 0.4266753, 0.4859063, 0.5874433, 0.6752953, 0.9702843, 1.523429, 2.324049, 3.707901", \
            "0.167638, 0.1805, 0.204067, 0.245003, 0.311974, 0.415407, 0.497837, 0.567962, 0.687149, 0.788794, 1.119256, 1.677573, 2.478424, 3.862413" );
        }
        fall_transition (delay_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024145, 0.004072653, 0.008194325, 0.01648728, 0.02483014, 0.033173, 0.04995914, 0.06674527, 0.1342939, 0.2702042, 0.4672661, 0.8080467");
          values ( \
            "0.01674825, 0.01949834, 0.02502387, 0.03612878, 0.05844655, 0.1033246, 0.1484645, 0.1936018, 0.284417, 0.3752309, 0.7406683, 1.475938, 2.542034, 4.385641", \
            "0.01674919, 0.01950001, 0.02502598, 0.03612927, 0.05844512, 0.1033246, 0.1484645, 0.1936019, 0.2844171, 0.3752309, 0.7406682, 1.475938, 2.542034, 4.385642", \
            "0.01675534, 0.01950311, 0.02502745, 0.03613029, 0.05844827, 0.1033257, 0.1484618, 0.1936, 0.2844167, 0.3752306, 0.7406683, 1.475938, 2.542033, 4.385642", \
            "0.0187285, 0.0211342, 0.0261097, 0.0364827, 0.0584517, 0.1033271, 0.1484689, 0.1936056, 0.2844202, 0.3752317, 0.740667, 1.475937, 2.542033, 4.385642", \
            "0.0236291, 0.026113, 0.0307952, 0.0400315, 0.0601305, 0.1033484, 0.1484682, 0.193606, 0.2844214, 0.3752357, 0.7406691, 1.475936, 2.542033, 4.385641", \
            "0.0283231, 0.0309531, 0.0359966, 0.0455191, 0.0639542, 0.1049518, 0.1486058, 0.1936073, 0.2844238, 0.3752403, 0.7406716, 1.475936, 2.542032, 4.38564", \
            "0.038909, 0.0419036, 0.0475246, 0.0578493, 0.0767023, 0.1132679, 0.1535579, 0.1958836, 0.284448, 0.3752394, 0.7406838, 1.475943, 2.542035, 4.385637", \
            "0.0491257, 0.0524728, 0.0586943, 0.0699044, 0.0898143, 0.1257893, 0.1628338, 0.2026208, 0.2873393, 0.3756384, 0.7406762, 1.475945, 2.542042, 4.385638", \
            "0.070748, 0.0747494, 0.0821674, 0.0953787, 0.1180397, 0.1570116, 0.1928644, 0.2277916, 0.304182, 0.3861367, 0.7406844, 1.475974, 2.542056, 4.385645", \
            "0.0904926, 0.0950268, 0.103471, 0.1185201, 0.1440487, 0.1865151, 0.2242792, 0.2599723, 0.3303073, 0.4062754, 0.744827, 1.47595, 2.542074, 4.385669", \
            "0.1286383, 0.13438, 0.145058, 0.164073, 0.195907, 0.246992, 0.290214, 0.329489, 0.402852, 0.472622, 0.777606, 1.477214, 2.542111, 4.385701", \
            "0.160635, 0.167486, 0.180286, 0.203018, 0.240845, 0.3005, 0.349661, 0.393302, 0.472366, 0.545576, 0.831377, 1.494617, 2.542271, 4.385768" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024144, 0.004072649, 0.006133482, 0.008194315, 0.01648725, 0.0248301, 0.03317294, 0.04995904, 0.06674514, 0.1342936, 0.2702035, 0.4672725, 0.8080709");
          values ( \
            "0.00534181, 0.0053936, 0.005461793, 0.005531923, 0.005566804, 0.005587563, 0.005623421, 0.005636568, 0.005643429, 0.005650425, 0.005653903, 0.005659209, 0.005660416, 0.005661453, 0.005663138", \
            "0.005192601, 0.005249959, 0.00533602, 0.005439918, 0.005498642, 0.005535722, 0.00560362, 0.005630687, 0.005645108, 0.005660145, 0.005667822, 0.005679608, 0.005684415, 0.005675851, 0.005678737", \
            "0.005036178, 0.005081921, 0.005161839, 0.005279248, 0.00535872, 0.00541416, 0.005529838, 0.005580645, 0.005608426, 0.005638483, 0.00565458, 0.005679767, 0.005693137, 0.005693849, 0.005696735", \
            "0.0049548, 0.004977529, 0.005024699, 0.005110032, 0.005181834, 0.005241246, 0.005392454, 0.005471319, 0.005520662, 0.005575599, 0.005606296, 0.005655925, 0.005683534, 0.005695043, 0.005701531", \
            "0.004981278, 0.004989952, 0.005010676, 0.005059212, 0.005108409, 0.005154381, 0.005295549, 0.005384683, 0.005443457, 0.005515354, 0.005556652, 0.005628481, 0.005668253, 0.005686234, 0.005697696", \
            "0.005046815, 0.005045697, 0.005049044, 0.005069051, 0.00509662, 0.005128246, 0.005242483, 0.005326945, 0.005388412, 0.00546825, 0.005516728, 0.005602238, 0.005653849, 0.005678229, 0.005691691", \
            "0.005252696, 0.005235653, 0.005211063, 0.005185231, 0.005176891, 0.00517821, 0.005221308, 0.005276573, 0.005326359, 0.005402659, 0.005455718, 0.005559511, 0.005626887, 0.005659179, 0.00567968", \
            "0.005498068, 0.005468521, 0.005422403, 0.005361579, 0.00532459, 0.005302874, 0.005280257, 0.005298234, 0.005326302, 0.005382908, 0.005429149, 0.005534946, 0.005605925, 0.005644599, 0.005669839", \
            "0.006121866, 0.006069936, 0.005984399, 0.005859278, 0.005771317, 0.005705917, 0.005557921, 0.005494331, 0.005466632, 0.005455061, 0.00546573, 0.005527418, 0.005592799, 0.005626025, 0.005653984", \
            "0.006796759, 0.006727199, 0.00660979, 0.006430921, 0.006298801, 0.00619728, 0.005942124, 0.005804805, 0.005722685, 0.005636111, 0.005598636, 0.005580857, 0.005611522, 0.00562533, 0.005650129", \
            "0.008409865, 0.008310742, 0.008138038, 0.007861718, 0.007647158, 0.007474237, 0.007007761, 0.006722981, 0.006528082, 0.006276472, 0.006123907, 0.005865882, 0.00575083, 0.00571027, 0.005674813", \
            "0.0100849, 0.009964026, 0.009750199, 0.009398593, 0.009116605, 0.008884274, 0.008231918, 0.007813929, 0.007516679, 0.007109848, 0.006843618, 0.006321622, 0.006005079, 0.005845413, 0.005773666" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024144, 0.004072649, 0.006133482, 0.008194315, 0.01648725, 0.0248301, 0.03317294, 0.04995904, 0.06674514, 0.1342936, 0.2702035, 0.4672725, 0.8080709");
          values ( \
            "-0.0004143457, -0.0003768455, -0.0003261966, -0.0002730392, -0.0002459627, -0.0002299298, -0.0002016363, -0.0001908409, -0.0001851502, -0.0001792653, -0.0001779788, -0.0001733253, -0.0001689286, -0.0001628747, -0.0001644389", \
            "-0.0005822101, -0.0005354972, -0.0004652187, -0.0003803514, -0.0003320111, -0.0003012288, -0.0002428935, -0.000219702, -0.000207379, -0.0001944213, -0.0001877468, -0.0001775098, -0.0001729786, -0.0001648403, -0.0001649828", \
            "-0.0007591335, -0.0007174903, -0.0006466562, -0.0005439461, -0.0004751306, -0.0004268172, -0.0003249267, -0.0002796855, -0.0002543123, -0.0002269295, -0.0002126518, -0.000190314, -0.0001788757, -0.0001720718, -0.000170963", \
            "-0.0008633487, -0.0008402569, -0.0007953175, -0.0007153269, -0.0006494522, -0.0005958543, -0.0004591374, -0.0003866331, -0.0003425799, -0.0002918259, -0.0002636427, -0.0002172341, -0.0001927782, -0.0001829534, -0.0001765528", \
            "-0.0008518523, -0.0008416474, -0.0008190181, -0.0007709621, -0.0007241335, -0.000681301, -0.0005516904, -0.000470368, -0.0004163168, -0.0003500888, -0.0003113852, -0.0002446019, -0.0002070949, -0.0001909505, -0.0001817443", \
            "-0.0007977271, -0.0007963396, -0.0007894459, -0.0007664136, -0.0007380401, -0.0007084662, -0.0006023419, -0.000524607, -0.0004685691, -0.0003952071, -0.0003497847, -0.0002683182, -0.0002199584, -0.0001989341, -0.0001863611", \
            "-0.0006133036, -0.0006263294, -0.000645036, -0.0006637097, -0.0006683938, -0.0006654121, -0.0006232958, -0.0005720837, -0.0005266305, -0.00045647, -0.0004076539, -0.0003086578, -0.0002441435, -0.0002133379, -0.0001951102", \
            "-0.0003865165, -0.0004112055, -0.0004500325, -0.0005011135, -0.0005317835, -0.0005505195, -0.0005686309, -0.000551562, -0.0005261487, -0.0004743398, -0.0004320049, -0.0003335451, -0.0002610424, -0.0002248007, -0.0002019046", \
            "0.0002026706, 0.000155625, 7.815981e-05, -3.404467e-05, -0.0001129455, -0.0001717844, -0.0003064973, -0.0003655925, -0.0003920432, -0.0004038669, -0.0003954656, -0.0003398287, -0.0002751871, -0.0002368047, -0.0002104338", \
            "0.0008510057, 0.0007852059, 0.0006741526, 0.0005082942, 0.000387645, 0.0002938375, 5.829495e-05, -7.017621e-05, -0.0001479334, -0.0002308686, -0.0002673794, -0.0002888786, -0.000259099, -0.0002314434, -0.0002090786", \
            "0.00242215, 0.002323046, 0.002150846, 0.001881251, 0.001675856, 0.00151222, 0.001073991, 0.0008061054, 0.0006215448, 0.0003813938, 0.0002346186, -1.448645e-05, -0.000127789, -0.0001594472, -0.000170211", \
            "0.004069204, 0.003944979, 0.003725645, 0.003371861, 0.00309434, 0.002867928, 0.002245113, 0.001850145, 0.001567741, 0.001179799, 0.0009244018, 0.0004220492, 0.0001143939, -1.480725e-05, -8.590659e-05" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024145, 0.004072653, 0.008194325, 0.01648728, 0.02483014, 0.033173, 0.04995914, 0.06674527, 0.1342939, 0.2702042, 0.4672661, 0.8080467");
          values ( \
            "0.007069484, 0.007104753, 0.007123276, 0.007147846, 0.007176436, 0.007207617, 0.007234007, 0.007240268, 0.007259759, 0.007273642, 0.007306974, 0.007340307, 0.007376509, 0.007390194", \
            "0.006950477, 0.006989714, 0.007021076, 0.007063409, 0.007111685, 0.007158575, 0.007192216, 0.007201307, 0.007224598, 0.007240401, 0.007276974, 0.007311506, 0.007339308, 0.007354194", \
            "0.006805404, 0.006842117, 0.006882986, 0.006943865, 0.007017711, 0.007092193, 0.007140824, 0.007156985, 0.007189076, 0.007209519, 0.007254172, 0.007292304, 0.007329706, 0.007344592", \
            "0.006702592, 0.006718694, 0.006752528, 0.006811261, 0.006897373, 0.006999066, 0.007067529, 0.00709286, 0.007139812, 0.007169475, 0.007227929, 0.007275824, 0.007320101, 0.007336187", \
            "0.006706684, 0.006707622, 0.006724214, 0.006763828, 0.006837122, 0.006938398, 0.00700239, 0.007045974, 0.007101887, 0.007136591, 0.007209046, 0.00726262, 0.007298519, 0.007330183", \
            "0.006754696, 0.00675949, 0.006763412, 0.006774094, 0.00682027, 0.00690839, 0.006988978, 0.007014928, 0.007075842, 0.007114747, 0.007192403, 0.007253339, 0.007304489, 0.007325378", \
            "0.006929081, 0.006925011, 0.006910542, 0.006893444, 0.006884984, 0.006912327, 0.006955566, 0.006992513, 0.007048411, 0.007087977, 0.007171437, 0.007238377, 0.007279864, 0.007316737", \
            "0.007147738, 0.007137815, 0.007108291, 0.007065563, 0.007017521, 0.006986537, 0.007028853, 0.007015616, 0.00705584, 0.007088328, 0.007166232, 0.007229415, 0.007287662, 0.007310726", \
            "0.007717101, 0.007696937, 0.007640215, 0.00754957, 0.007425442, 0.007290344, 0.007222377, 0.007184259, 0.007163932, 0.007165588, 0.007197104, 0.007241813, 0.00727191, 0.007305671", \
            "0.008340202, 0.00831244, 0.008234326, 0.008104674, 0.007915928, 0.007687101, 0.007577825, 0.007467767, 0.007365563, 0.007321973, 0.007278303, 0.007282135, 0.007302001, 0.007311416", \
            "0.00983695, 0.009797128, 0.009683632, 0.009487669, 0.009182185, 0.008770138, 0.008500591, 0.008309344, 0.008053399, 0.007890897, 0.00760676, 0.007462242, 0.007402955, 0.007358669", \
            "0.01139291, 0.01134526, 0.01120651, 0.01096235, 0.01056795, 0.01000537, 0.009623481, 0.009325716, 0.008919607, 0.008647018, 0.008090584, 0.007747365, 0.007584503, 0.007475523" );
        }
        fall_power (energy_B_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001006018, 0.002024145, 0.004072653, 0.008194325, 0.01648728, 0.02483014, 0.033173, 0.04995914, 0.06674527, 0.1342939, 0.2702042, 0.4672661, 0.8080467");
          values ( \
            "-0.0003190274, -0.0002979946, -0.0002687333, -0.0002366971, -0.0002093868, -0.0001907353, -0.0001834166, -0.0001795556, -0.0001754983, -0.0001751394, -0.0001719103, -0.0001682287, -0.0001625724, -0.0001643483", \
            "-0.0004402164, -0.0004099041, -0.0003643516, -0.0003097578, -0.000258102, -0.0002190481, -0.0002033052, -0.0001948808, -0.0001859816, -0.0001813759, -0.000174296, -0.000171368, -0.0001641754, -0.0001644818", \
            "-0.0005901792, -0.0005579144, -0.0005046399, -0.0004305858, -0.0003482604, -0.0002774426, -0.0002459663, -0.0002282121, -0.0002090409, -0.00019907, -0.0001833982, -0.0001754146, -0.0001700086, -0.0001697407", \
            "-0.0007219721, -0.0006975449, -0.0006536699, -0.0005829553, -0.0004857871, -0.0003814294, -0.0003272656, -0.0002947986, -0.0002577222, -0.0002371409, -0.0002033335, -0.0001857081, -0.0001788915, -0.0001741502", \
            "-0.0007761364, -0.0007578511, -0.0007238491, -0.0006657464, -0.0005773069, -0.0004654647, -0.0004003904, -0.0003571044, -0.0003056136, -0.0002759784, -0.0002252378, -0.0001970236, -0.0001850165, -0.0001782775", \
            "-0.0007961224, -0.0007820237, -0.0007549112, -0.0007075383, -0.0006313279, -0.0005245209, -0.0004553152, -0.0004075818, -0.0003471222, -0.0003103278, -0.0002457765, -0.0002079323, -0.0001917602, -0.0001821347", \
            "-0.0007799587, -0.0007730841, -0.0007584661, -0.0007302585, -0.0006796935, -0.0005966719, -0.0005333508, -0.0004848772, -0.0004166417, -0.0003719309, -0.0002850897, -0.0002306351, -0.0002050374, -0.0001901252", \
            "-0.0007074885, -0.0007080012, -0.0007057252, -0.0006956197, -0.0006688172, -0.0006133622, -0.0005639817, -0.0005223818, -0.0004579731, -0.0004121956, -0.0003154508, -0.0002492651, -0.0002171731, -0.0001971989", \
            "-0.0003958802, -0.0004161596, -0.0004467468, -0.0004841854, -0.0005171732, -0.0005297247, -0.0005206469, -0.000505032, -0.0004695848, -0.0004369858, -0.0003495557, -0.0002752448, -0.0002352923, -0.0002089334", \
            "5.880227e-05, 1.746952e-05, -4.958036e-05, -0.0001420864, -0.0002455719, -0.0003361995, -0.0003737454, -0.0003901586, -0.0003968371, -0.0003892971, -0.0003404136, -0.0002791278, -0.0002409904, -0.000213709", \
            "0.001359034, 0.001277638, 0.001137294, 0.0009235749, 0.0006485141, 0.0003567651, 0.0001982217, 9.723598e-05, -2.4366e-05, -9.252195e-05, -0.0001902197, -0.0002135873, -0.0002069527, -0.0001965944", \
            "0.002815105, 0.002706166, 0.002513482, 0.002204733, 0.001776029, 0.001279167, 0.0009897107, 0.0007954537, 0.0005444669, 0.0003882588, 0.0001013751, -5.613579e-05, -0.0001144152, -0.0001430443" );
        }
      }
    }
  }
}
