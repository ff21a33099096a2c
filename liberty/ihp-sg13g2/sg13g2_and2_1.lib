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
    index_2 ("0.0005, 0.001040564, 0.002165548, 0.004506783, 0.009379194, 0.01951931, 0.04062219, 0.08453999, 0.1759386, 0.3661508, 0.4654152, 1.028991, 2.275006");
  }
  power_lut_template (energy_A_X) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
    index_2 ("0.0005, 0.001040564, 0.002165548, 0.004506783, 0.009379194, 0.01951931, 0.04062219, 0.08453999, 0.1759386, 0.3661508, 0.4654152, 1.028991, 2.275006");
  }
  lu_table_template (delay_B_X) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
    index_2 ("0.0005, 0.001040564, 0.002165547, 0.004506779, 0.009379184, 0.01951928, 0.04062212, 0.08453983, 0.1759382, 0.3661499, 0.4656789, 1.028907, 2.273347");
  }
  power_lut_template (energy_B_X) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
    index_2 ("0.0005, 0.001040564, 0.002165547, 0.004506779, 0.009379184, 0.01951928, 0.04062212, 0.08453983, 0.1759382, 0.3661499, 0.4656789, 1.028907, 2.273347");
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
      rise_capacitance : 0.00214841;
      fall_capacitance : 0.00212203;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00291747;
      rise_capacitance : 0.00225519;
      fall_capacitance : 0.00216017;
    }
    pin (X) {
      direction : output;
      function : "(A&B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.372326;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165548, 0.004506783, 0.009379194, 0.01951931, 0.04062219, 0.08453999, 0.1759386, 0.3661508, 0.4654152, 1.028991, 2.275006");
          values ( \
            "0.05690505, 0.05947779, 0.06420101, 0.07265377, 0.08794223, 0.1170575, 0.1757138, 0.2968446, 0.5484924, 1.071956, 1.344973, 2.896184, 6.325307", \
            "0.05871426, 0.06128362, 0.06599585, 0.07444181, 0.08972901, 0.1188528, 0.1775254, 0.2986666, 0.550321, 1.07383, 1.346729, 2.897508, 6.32658", \
            "0.06356295, 0.06613045, 0.07083735, 0.07925925, 0.09451575, 0.1236375, 0.1823319, 0.3034924, 0.5551589, 1.07869, 1.351784, 2.902393, 6.33154", \
            "0.07571561, 0.07826461, 0.08293361, 0.09129101, 0.106481, 0.1355948, 0.194348, 0.3155766, 0.5672852, 1.090848, 1.36405, 2.915077, 6.344207", \
            "0.1017437, 0.1044303, 0.1093143, 0.1178811, 0.1331258, 0.1622295, 0.2210235, 0.3423435, 0.5941288, 1.117728, 1.390938, 2.942017, 6.371136", \
            "0.1403961, 0.1436909, 0.1494489, 0.1590057, 0.1750912, 0.204713, 0.2640453, 0.38526, 0.637037, 1.160662, 1.433872, 2.984972, 6.414105", \
            "0.1934134, 0.1976819, 0.2051504, 0.2172424, 0.2358387, 0.266415, 0.3252311, 0.4468226, 0.6990076, 1.222478, 1.495759, 3.046731, 6.475837", \
            "0.266157, 0.271509, 0.281119, 0.297085, 0.321373, 0.3571, 0.417134, 0.538043, 0.789806, 1.314085, 1.587474, 3.138374, 6.567274" );
        }
        rise_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165548, 0.004506783, 0.009379194, 0.01951931, 0.04062219, 0.08453999, 0.1759386, 0.3661508, 0.4654152, 1.028991, 2.275006");
          values ( \
            "0.01638912, 0.01844634, 0.02262749, 0.03124979, 0.0495325, 0.0888568, 0.1725357, 0.3478841, 0.7130995, 1.473217, 1.869889, 4.122068, 9.101496", \
            "0.01639382, 0.01845062, 0.02263044, 0.03125143, 0.04953293, 0.0888565, 0.1725357, 0.3478841, 0.7130996, 1.473221, 1.869897, 4.122068, 9.101498", \
            "0.01639371, 0.01845157, 0.0226339, 0.0312617, 0.0495436, 0.0888588, 0.1725365, 0.3478841, 0.7130996, 1.473221, 1.869899, 4.122074, 9.101501", \
            "0.016422, 0.0184897, 0.022686, 0.0313212, 0.0495877, 0.0888751, 0.1725391, 0.3478857, 0.7130993, 1.47322, 1.869905, 4.122073, 9.101494", \
            "0.0188412, 0.0207528, 0.0246209, 0.0327311, 0.0503345, 0.0890991, 0.1725672, 0.3478895, 0.7131053, 1.473221, 1.869908, 4.122102, 9.10149", \
            "0.0257177, 0.0275331, 0.0310329, 0.0382024, 0.0543642, 0.0918697, 0.1739837, 0.348266, 0.7131124, 1.473227, 1.86991, 4.122104, 9.101509", \
            "0.0372053, 0.0393893, 0.0433401, 0.050233, 0.0638712, 0.0968676, 0.1762808, 0.3503303, 0.7144278, 1.473247, 1.869958, 4.12212, 9.10151", \
            "0.055181, 0.057824, 0.062804, 0.071299, 0.085103, 0.112752, 0.183791, 0.352904, 0.716639, 1.475344, 1.871674, 4.12223, 9.101518" );
        }
        cell_fall (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165548, 0.004506783, 0.009379194, 0.01951931, 0.04062219, 0.08453999, 0.1759386, 0.3661508, 0.4654152, 1.028991, 2.275006");
          values ( \
            "0.0469619, 0.04914542, 0.05312658, 0.06011838, 0.07248705, 0.09576063, 0.1424794, 0.2389216, 0.4392397, 0.8559278, 1.073195, 2.307824, 5.037386", \
            "0.0493421, 0.05152071, 0.05549769, 0.06250093, 0.07488161, 0.09816241, 0.1448804, 0.2413122, 0.4416346, 0.8583493, 1.075645, 2.309804, 5.03942", \
            "0.05499797, 0.05715995, 0.06111015, 0.06808855, 0.08047685, 0.1037827, 0.1505186, 0.246958, 0.4472874, 0.8640135, 1.081403, 2.315742, 5.045317", \
            "0.06842071, 0.07055001, 0.07444681, 0.08136761, 0.09376361, 0.1171528, 0.1639714, 0.2604612, 0.4608176, 0.8775659, 1.095025, 2.329596, 5.05916", \
            "0.0948366, 0.0971653, 0.101359, 0.108653, 0.1213539, 0.1448485, 0.1917589, 0.2883239, 0.4887337, 0.9055068, 1.122978, 2.357637, 5.087199", \
            "0.1320271, 0.1349234, 0.1400128, 0.1484561, 0.1623551, 0.1867984, 0.2342925, 0.3308949, 0.5311811, 0.9479368, 1.165395, 2.399997, 5.129554", \
            "0.180724, 0.1844878, 0.1911113, 0.2018337, 0.2183522, 0.2446986, 0.2925213, 0.3893259, 0.5901436, 1.006466, 1.223994, 2.458408, 5.187885", \
            "0.242086, 0.246897, 0.255546, 0.269808, 0.291422, 0.323171, 0.374051, 0.471105, 0.671428, 1.088329, 1.306051, 2.540301, 5.269447" );
        }
        fall_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165548, 0.004506783, 0.009379194, 0.01951931, 0.04062219, 0.08453999, 0.1759386, 0.3661508, 0.4654152, 1.028991, 2.275006");
          values ( \
            "0.0128395, 0.01444652, 0.01768277, 0.02427329, 0.03799938, 0.06716749, 0.1291819, 0.2593515, 0.5305883, 1.09513, 1.389749, 3.062446, 6.760684", \
            "0.01283834, 0.01444681, 0.0176854, 0.02427517, 0.03799935, 0.06716727, 0.1291818, 0.2593515, 0.5305883, 1.09513, 1.389748, 3.062449, 6.760683", \
            "0.01284547, 0.01445825, 0.01770454, 0.02429553, 0.0380105, 0.0671706, 0.1291825, 0.259352, 0.5305882, 1.095129, 1.38975, 3.062446, 6.760685", \
            "0.0129328, 0.0145576, 0.0178137, 0.0243941, 0.0380663, 0.0671859, 0.1291848, 0.2593538, 0.530589, 1.09513, 1.389748, 3.062445, 6.760683", \
            "0.0157806, 0.0172736, 0.0202943, 0.0263607, 0.0392655, 0.0676104, 0.1292498, 0.259357, 0.5305915, 1.095129, 1.389747, 3.062459, 6.760689", \
            "0.0225602, 0.0240476, 0.0268845, 0.0324589, 0.0443158, 0.0712021, 0.1312213, 0.260038, 0.5305985, 1.095142, 1.389756, 3.062461, 6.76069", \
            "0.0338515, 0.0356032, 0.0387528, 0.044253, 0.0547445, 0.078381, 0.1350241, 0.2625747, 0.532279, 1.095477, 1.389775, 3.06247, 6.760695", \
            "0.051849, 0.054015, 0.057999, 0.064677, 0.075495, 0.096143, 0.146049, 0.267414, 0.535144, 1.097864, 1.3919, 3.06286, 6.760708" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165547, 0.004506779, 0.009379184, 0.01951928, 0.04062212, 0.08453983, 0.1759382, 0.3661499, 0.4656789, 1.028907, 2.273347");
          values ( \
            "0.06134204, 0.063913, 0.06863317, 0.07708083, 0.09236753, 0.1214878, 0.1801476, 0.3012763, 0.5529116, 1.076355, 1.350127, 2.900361, 6.325148", \
            "0.06388176, 0.06645046, 0.07117011, 0.07961291, 0.09490001, 0.1240272, 0.1827016, 0.30384, 0.5554901, 1.079005, 1.35266, 2.902493, 6.327231", \
            "0.06968535, 0.07225375, 0.07696355, 0.08539565, 0.1006698, 0.1297988, 0.1884859, 0.3096321, 0.5612883, 1.084816, 1.358639, 2.908302, 6.333138", \
            "0.08171541, 0.08427671, 0.08897071, 0.09736861, 0.1126027, 0.1417239, 0.2004484, 0.3216322, 0.5733104, 1.096855, 1.370801, 2.921033, 6.345822", \
            "0.1063971, 0.1090517, 0.1138731, 0.1223464, 0.1375928, 0.16673, 0.2255224, 0.3467925, 0.5985289, 1.122096, 1.396024, 2.946099, 6.37088", \
            "0.1453795, 0.1484998, 0.1540723, 0.1635578, 0.1797846, 0.2095325, 0.26865, 0.3898922, 0.6416599, 1.165264, 1.439196, 2.989308, 6.414105", \
            "0.1988928, 0.2029365, 0.2101254, 0.2219656, 0.2407182, 0.2720075, 0.3313171, 0.4528276, 0.7047086, 1.228194, 1.502173, 3.052187, 6.476955", \
            "0.271961, 0.277152, 0.286579, 0.302348, 0.326741, 0.363432, 0.425007, 0.546557, 0.798314, 1.322064, 1.596111, 3.146003, 6.570599" );
        }
        rise_transition (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165547, 0.004506779, 0.009379184, 0.01951928, 0.04062212, 0.08453983, 0.1759382, 0.3661499, 0.4656789, 1.028907, 2.273347");
          values ( \
            "0.0163889, 0.01844643, 0.02262804, 0.031251, 0.04953288, 0.0888563, 0.1725354, 0.3478835, 0.7130978, 1.473214, 1.870945, 4.12174, 9.094866", \
            "0.01639376, 0.01845092, 0.02263063, 0.03125228, 0.0495328, 0.0888559, 0.1725353, 0.3478835, 0.7130979, 1.473217, 1.870943, 4.121741, 9.094868", \
            "0.0163926, 0.0184503, 0.0226323, 0.0312553, 0.0495365, 0.0888571, 0.1725356, 0.3478837, 0.7130976, 1.473217, 1.870953, 4.121765, 9.094873", \
            "0.0163989, 0.0184611, 0.0226511, 0.0312823, 0.0495583, 0.0888647, 0.1725389, 0.3478854, 0.7130983, 1.473217, 1.870961, 4.121761, 9.094869", \
            "0.0177787, 0.0197392, 0.0237301, 0.0320464, 0.0499347, 0.0889792, 0.1725536, 0.347887, 0.7131035, 1.473218, 1.870961, 4.121768, 9.094877", \
            "0.0227633, 0.02476, 0.028677, 0.0365642, 0.0534501, 0.0911371, 0.1734166, 0.3480522, 0.7130998, 1.47323, 1.870968, 4.121773, 9.094883", \
            "0.0329631, 0.0352574, 0.039484, 0.0471354, 0.0622388, 0.0964728, 0.1759204, 0.3494848, 0.7138232, 1.473243, 1.871008, 4.121777, 9.094884", \
            "0.049527, 0.052361, 0.057682, 0.066836, 0.082068, 0.111997, 0.184096, 0.352601, 0.715672, 1.474495, 1.872018, 4.121894, 9.094914" );
        }
        cell_fall (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165547, 0.004506779, 0.009379184, 0.01951928, 0.04062212, 0.08453983, 0.1759382, 0.3661499, 0.4656789, 1.028907, 2.273347");
          values ( \
            "0.05261208, 0.05483591, 0.05889258, 0.06603008, 0.07864523, 0.1022229, 0.1492196, 0.2458739, 0.446371, 0.8632036, 1.081003, 2.315113, 5.041367", \
            "0.05503831, 0.057262, 0.06131768, 0.06846019, 0.08108311, 0.1046656, 0.1516619, 0.2483163, 0.448819, 0.8656848, 1.083585, 2.317057, 5.043363", \
            "0.06083065, 0.06304825, 0.06709375, 0.07422425, 0.08684945, 0.1104449, 0.1574528, 0.2541127, 0.4546222, 0.8715027, 1.089511, 2.323171, 5.049446", \
            "0.07443751, 0.07663341, 0.08064051, 0.08772751, 0.1003457, 0.1239839, 0.1710447, 0.2677409, 0.4682717, 0.8851727, 1.10325, 2.337203, 5.063468", \
            "0.1032241, 0.1055239, 0.1096839, 0.1169142, 0.1296319, 0.1533637, 0.2005242, 0.2973102, 0.497895, 0.9148238, 1.132923, 2.366952, 5.093198", \
            "0.146246, 0.1490564, 0.1540102, 0.1622883, 0.1760741, 0.2005473, 0.2481737, 0.3449723, 0.5455263, 0.9624788, 1.18057, 2.414583, 5.140839", \
            "0.2037403, 0.2073857, 0.2137683, 0.2241163, 0.2402107, 0.2663188, 0.314258, 0.4112818, 0.6122186, 1.028906, 1.247108, 2.480984, 5.207186", \
            "0.277526, 0.282202, 0.290508, 0.304073, 0.324612, 0.355159, 0.405339, 0.502425, 0.703044, 1.120218, 1.33857, 2.572535, 5.298494" );
        }
        fall_transition (delay_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165547, 0.004506779, 0.009379184, 0.01951928, 0.04062212, 0.08453983, 0.1759382, 0.3661499, 0.4656789, 1.028907, 2.273347");
          values ( \
            "0.01351617, 0.01513937, 0.01839221, 0.02498431, 0.03868077, 0.06777778, 0.1296811, 0.2597457, 0.5309178, 1.095422, 1.39082, 3.062465, 6.756022", \
            "0.01351475, 0.01513846, 0.01839251, 0.0249852, 0.03868046, 0.0677773, 0.1296812, 0.2597456, 0.5309179, 1.095422, 1.390817, 3.062467, 6.756022", \
            "0.013519, 0.01514373, 0.01840203, 0.024996, 0.0386877, 0.0677801, 0.1296826, 0.2597463, 0.5309179, 1.095422, 1.39082, 3.062469, 6.756023", \
            "0.0135567, 0.0151924, 0.018463, 0.0250597, 0.0387279, 0.0677934, 0.1296853, 0.2597488, 0.5309183, 1.095423, 1.390817, 3.062469, 6.756022", \
            "0.015397, 0.0169101, 0.0199378, 0.0261524, 0.0393447, 0.0680359, 0.1297479, 0.2597639, 0.5309239, 1.095425, 1.390822, 3.062487, 6.756027", \
            "0.0215277, 0.0230167, 0.025893, 0.0316015, 0.0437406, 0.0709872, 0.1312665, 0.2603152, 0.5310095, 1.095465, 1.39085, 3.06249, 6.756032", \
            "0.032065, 0.0337648, 0.0368263, 0.042304, 0.0530374, 0.0773313, 0.1347191, 0.2625902, 0.5324617, 1.095831, 1.39101, 3.062536, 6.75605", \
            "0.048283, 0.050364, 0.054144, 0.060475, 0.071091, 0.092245, 0.14366, 0.266614, 0.53513, 1.098077, 1.392979, 3.063072, 6.756129" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165548, 0.004506783, 0.009379194, 0.01951931, 0.04062219, 0.08453999, 0.1759386, 0.3661508, 0.4654152, 1.028991, 2.275006");
          values ( \
            "0.00398918, 0.004027039, 0.004098724, 0.004219255, 0.004374958, 0.004507359, 0.004583394, 0.004617871, 0.004625878, 0.004655623, 0.004654124, 0.004713566, 0.004691749", \
            "0.003900078, 0.003937495, 0.00400798, 0.004127287, 0.004282558, 0.004417238, 0.004495074, 0.004530271, 0.004546678, 0.004551223, 0.004555722, 0.004593565, 0.004571749", \
            "0.00377213, 0.003809023, 0.003877684, 0.003990522, 0.004137477, 0.004272758, 0.004357433, 0.004397071, 0.004412277, 0.004419223, 0.004422518, 0.004557561, 0.004547749", \
            "0.003638382, 0.003669857, 0.003727094, 0.003820072, 0.003946796, 0.004081499, 0.00418648, 0.00424597, 0.004274486, 0.004287221, 0.00431091, 0.004401553, 0.004403747", \
            "0.003610704, 0.003627516, 0.003662877, 0.00372792, 0.003829683, 0.003957942, 0.004081311, 0.004169471, 0.004219705, 0.004244456, 0.004242492, 0.004197535, 0.004226474", \
            "0.003894559, 0.00389371, 0.003902015, 0.003932503, 0.003997818, 0.004100784, 0.004223633, 0.004334394, 0.004410781, 0.004456212, 0.004464451, 0.004485494, 0.004478475", \
            "0.004884251, 0.004853417, 0.004821259, 0.004803773, 0.004818117, 0.00487602, 0.004973107, 0.005084111, 0.005180526, 0.005248375, 0.005249159, 0.005277402, 0.005287953", \
            "0.007569486, 0.00748267, 0.007371249, 0.007269737, 0.007205421, 0.007191927, 0.007234189, 0.007319597, 0.007417026, 0.007500477, 0.007573992, 0.007437193, 0.007461665" );
        }
        fall_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165548, 0.004506783, 0.009379194, 0.01951931, 0.04062219, 0.08453999, 0.1759386, 0.3661508, 0.4654152, 1.028991, 2.275006");
          values ( \
            "0.008396603, 0.008461838, 0.008575213, 0.008729649, 0.008874024, 0.008966826, 0.009013912, 0.009038025, 0.009042853, 0.00907113, 0.009062007, 0.009057785, 0.009062467", \
            "0.008307825, 0.008371646, 0.008484204, 0.008641016, 0.008789736, 0.008885046, 0.008931592, 0.008951937, 0.008959512, 0.008965649, 0.008958769, 0.008964987, 0.008971266", \
            "0.00816933, 0.008227944, 0.008331094, 0.008478306, 0.008628838, 0.008734096, 0.008787026, 0.008810059, 0.008819807, 0.008823304, 0.00881323, 0.008776392, 0.008775701", \
            "0.00800005, 0.008045685, 0.008127415, 0.008251155, 0.00840003, 0.0085317, 0.008614259, 0.008655328, 0.008674411, 0.008683068, 0.008676002, 0.00862774, 0.008632033", \
            "0.007947352, 0.007973784, 0.008027951, 0.008122123, 0.008255855, 0.008401973, 0.008522775, 0.00859658, 0.008635931, 0.008654669, 0.008658283, 0.008690782, 0.008683735", \
            "0.008228303, 0.008233639, 0.008254711, 0.008308182, 0.008406459, 0.008541416, 0.008679149, 0.008784634, 0.008848153, 0.008882802, 0.008889543, 0.008904401, 0.00890935", \
            "0.00924167, 0.009212408, 0.009186836, 0.009184243, 0.009225592, 0.009319378, 0.009446635, 0.009569204, 0.00965897, 0.009713336, 0.00972957, 0.009753392, 0.009763889", \
            "0.01197463, 0.01188955, 0.01177842, 0.01167902, 0.01163016, 0.01164719, 0.01172753, 0.01183947, 0.01194536, 0.01201967, 0.01204327, 0.01209893, 0.01211741" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165547, 0.004506779, 0.009379184, 0.01951928, 0.04062212, 0.08453983, 0.1759382, 0.3661499, 0.4656789, 1.028907, 2.273347");
          values ( \
            "0.004027783, 0.004065342, 0.004136369, 0.004255667, 0.004411091, 0.004545315, 0.004622848, 0.0046564, 0.004665815, 0.00470327, 0.004695623, 0.00469034, 0.004692404", \
            "0.003969906, 0.004007178, 0.004077352, 0.004196002, 0.004351451, 0.004487715, 0.004566328, 0.004601301, 0.004618026, 0.004626469, 0.004621221, 0.004594338, 0.004608404", \
            "0.003878043, 0.003915149, 0.003984892, 0.004101226, 0.00425341, 0.004390754, 0.004473087, 0.0045089, 0.004520825, 0.004523708, 0.004508418, 0.004618335, 0.004608404", \
            "0.003763591, 0.00379858, 0.003863054, 0.003968408, 0.004108449, 0.004244016, 0.004338014, 0.0043854, 0.004404635, 0.004412107, 0.00442801, 0.004534327, 0.004524403", \
            "0.003662858, 0.003686942, 0.003733992, 0.003816318, 0.003937207, 0.004075078, 0.004189599, 0.004259703, 0.004294655, 0.004310544, 0.004304394, 0.004282311, 0.00425113", \
            "0.0037029, 0.003710467, 0.003732584, 0.003781411, 0.00386861, 0.003990696, 0.004119497, 0.004220426, 0.004282934, 0.004314703, 0.004321156, 0.004342273, 0.004335133", \
            "0.004267583, 0.004249187, 0.004234153, 0.004235809, 0.004270585, 0.004348431, 0.00446089, 0.004576634, 0.004667275, 0.004724072, 0.00473507, 0.004762187, 0.004772613", \
            "0.006456177, 0.006388806, 0.006306342, 0.006233573, 0.006193745, 0.006201153, 0.006260512, 0.006356358, 0.006456749, 0.006537309, 0.006581118, 0.006549993, 0.00656233" );
        }
        fall_power (energy_B_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.6640745, 1.5");
          index_2 ("0.0005, 0.001040564, 0.002165547, 0.004506779, 0.009379184, 0.01951928, 0.04062212, 0.08453983, 0.1759382, 0.3661499, 0.4656789, 1.028907, 2.273347");
          values ( \
            "0.009780771, 0.009827082, 0.009925564, 0.01007293, 0.01023512, 0.01036722, 0.01046066, 0.01052268, 0.01056524, 0.01060636, 0.01062297, 0.01064972, 0.01067634", \
            "0.009705866, 0.009749381, 0.009847515, 0.009996672, 0.01016176, 0.01029565, 0.01038722, 0.01044954, 0.01049497, 0.01053152, 0.01054398, 0.01057078, 0.01059606", \
            "0.009604031, 0.009640983, 0.00973571, 0.00987997, 0.01004594, 0.01018537, 0.01028152, 0.01034599, 0.0103934, 0.01043127, 0.01044563, 0.01043987, 0.01046201", \
            "0.009487971, 0.009506363, 0.009587302, 0.009714811, 0.009875256, 0.0100293, 0.01014564, 0.01022385, 0.010279, 0.01032155, 0.01034299, 0.01031949, 0.01034554", \
            "0.009445126, 0.009417171, 0.009475405, 0.009578386, 0.009728235, 0.00990012, 0.01005195, 0.01016256, 0.01023869, 0.0102918, 0.010323, 0.01037451, 0.01038605", \
            "0.009707565, 0.009666639, 0.009687303, 0.009740198, 0.009841655, 0.009989249, 0.01016652, 0.01031525, 0.01041879, 0.01049069, 0.01052601, 0.01057331, 0.01059729", \
            "0.01067633, 0.01062404, 0.0106002, 0.01059775, 0.01063807, 0.01073545, 0.01087757, 0.01102534, 0.0111634, 0.0112604, 0.01129868, 0.01135705, 0.0113852", \
            "0.0132835, 0.01319351, 0.01309403, 0.01300283, 0.01295483, 0.01296959, 0.0130531, 0.01318075, 0.01331077, 0.01342327, 0.01349226, 0.01353497, 0.0135679" );
        }
      }
    }
  }
}
