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
    index_2 ("0.0005, 0.001173747, 0.002755365, 0.006468202, 0.01518407, 0.02541429, 0.03564451, 0.08367528, 0.1964272, 0.4611118, 1.082457, 1.422279, 4.789502, 16.12857");
  }
  power_lut_template (energy_A_X) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
    index_2 ("0.0005, 0.001173747, 0.002755365, 0.006468202, 0.01518407, 0.02541429, 0.03564451, 0.08367528, 0.1964272, 0.4611118, 1.082457, 1.422279, 4.789502, 16.12857");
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
      rise_capacitance : 0.00621612;
      fall_capacitance : 0.00495824;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 1.1378;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173747, 0.002755365, 0.006468202, 0.01518407, 0.02541429, 0.03564451, 0.08367528, 0.1964272, 0.4611118, 1.082457, 1.422279, 4.789502, 16.12857");
          values ( \
            "0.04146652, 0.04250435, 0.04475218, 0.04942357, 0.05899534, 0.06932945, 0.07929193, 0.1245662, 0.2288973, 0.4726394, 1.044235, 1.356772, 4.454144, 14.88418", \
            "0.04372561, 0.04476309, 0.04701129, 0.05168242, 0.06125069, 0.07158351, 0.08154801, 0.1268402, 0.2311794, 0.4749209, 1.046548, 1.358951, 4.456347, 14.88639", \
            "0.04892994, 0.04996717, 0.05221382, 0.05688128, 0.06642215, 0.07671955, 0.08666345, 0.1319618, 0.236352, 0.4801226, 1.05177, 1.364311, 4.461411, 14.89145", \
            "0.06096091, 0.06198591, 0.06420451, 0.06880821, 0.07823121, 0.08844311, 0.09833601, 0.1436256, 0.2481663, 0.4920701, 1.063789, 1.376319, 4.472925, 14.90282", \
            "0.0820649, 0.0832023, 0.0856123, 0.0904767, 0.1001345, 0.1104176, 0.1203015, 0.1654779, 0.2701105, 0.5142065, 1.086048, 1.398698, 4.49666, 14.92623", \
            "0.1082049, 0.1096833, 0.1127161, 0.1184974, 0.1290776, 0.1397085, 0.1496968, 0.1949054, 0.2995979, 0.5437403, 1.115735, 1.428398, 4.526071, 14.95602", \
            "0.1238904, 0.1256589, 0.1292971, 0.136147, 0.1480542, 0.1592929, 0.1695193, 0.214711, 0.3192741, 0.5635243, 1.135542, 1.44828, 4.545793, 14.97599", \
            "0.1326201, 0.1346138, 0.1387397, 0.1464941, 0.1597655, 0.1717714, 0.1823381, 0.2277089, 0.3320396, 0.5763956, 1.148345, 1.46113, 4.55865, 14.98875", \
            "0.1390193, 0.1413823, 0.1463323, 0.1557023, 0.1716473, 0.1856003, 0.1972443, 0.2436183, 0.3475463, 0.5915623, 1.163709, 1.476603, 4.5742, 15.00429", \
            "0.135112, 0.137712, 0.14325, 0.153864, 0.172001, 0.187726, 0.200657, 0.248785, 0.352495, 0.596198, 1.168341, 1.481508, 4.578894, 15.00897" );
        }
        rise_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173747, 0.002755365, 0.006468202, 0.01518407, 0.02541429, 0.03564451, 0.08367528, 0.1964272, 0.4611118, 1.082457, 1.422279, 4.789502, 16.12857");
          values ( \
            "0.01018293, 0.0110535, 0.01304849, 0.01762196, 0.02839554, 0.04133822, 0.05449486, 0.117158, 0.264968, 0.6119926, 1.426602, 1.872114, 6.286613, 21.15253", \
            "0.01018228, 0.0110541, 0.01304922, 0.01762465, 0.02839769, 0.04133935, 0.05449533, 0.1171581, 0.264968, 0.6119927, 1.426605, 1.872099, 6.286604, 21.15253", \
            "0.01018366, 0.01105377, 0.01304948, 0.01762572, 0.02840325, 0.04134742, 0.0545005, 0.1171595, 0.2649683, 0.6119928, 1.426604, 1.872123, 6.286642, 21.15254", \
            "0.010243, 0.0111156, 0.0131155, 0.0176963, 0.0284627, 0.0413869, 0.0545254, 0.1171614, 0.2649703, 0.6119934, 1.426605, 1.872121, 6.286652, 21.15253", \
            "0.0124074, 0.0132224, 0.0150934, 0.0194098, 0.0297219, 0.0422301, 0.0550914, 0.1172395, 0.2649706, 0.6119971, 1.426603, 1.872124, 6.28665, 21.15254", \
            "0.0172652, 0.018113, 0.0199464, 0.0239026, 0.0331839, 0.0448151, 0.0570827, 0.1181822, 0.2653267, 0.6119985, 1.426613, 1.872124, 6.286654, 21.15254", \
            "0.0216653, 0.0226488, 0.0246945, 0.0287896, 0.0374737, 0.0481673, 0.0596638, 0.1190474, 0.2657992, 0.6123245, 1.426615, 1.872139, 6.286662, 21.15255", \
            "0.025359, 0.0264673, 0.0287371, 0.0331525, 0.0417695, 0.0518119, 0.0626114, 0.1201512, 0.2661105, 0.6126236, 1.426689, 1.872131, 6.286669, 21.15255", \
            "0.032239, 0.033574, 0.036306, 0.041492, 0.050791, 0.060276, 0.070004, 0.123399, 0.266855, 0.613166, 1.427132, 1.872514, 6.286706, 21.15255", \
            "0.037986, 0.039473, 0.042577, 0.048476, 0.058704, 0.068429, 0.077671, 0.127562, 0.267897, 0.613488, 1.427469, 1.872827, 6.286695, 21.15254" );
        }
        cell_fall (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173747, 0.002755365, 0.006468202, 0.01518407, 0.02541429, 0.03564451, 0.08367528, 0.1964272, 0.4611118, 1.082457, 1.422279, 4.789502, 16.12857");
          values ( \
            "0.06682508, 0.06786961, 0.07005877, 0.07428991, 0.08184743, 0.08884113, 0.09487783, 0.1183742, 0.165782, 0.2724701, 0.5219583, 0.6581745, 2.009813, 6.56119", \
            "0.06918079, 0.07022612, 0.07241251, 0.07664931, 0.08420801, 0.09120691, 0.09724381, 0.12075, 0.1681609, 0.2748573, 0.5243527, 0.6606921, 2.011533, 6.563408", \
            "0.07506255, 0.07610345, 0.07828445, 0.08250815, 0.09005175, 0.09704415, 0.1030791, 0.1265879, 0.1740022, 0.2807001, 0.5302024, 0.6665892, 2.017837, 6.5693", \
            "0.08935431, 0.09039381, 0.09256951, 0.09678141, 0.1042963, 0.1112669, 0.117294, 0.1408051, 0.1882359, 0.2949414, 0.5444488, 0.6808603, 2.032338, 6.583759", \
            "0.1229715, 0.1239997, 0.1261591, 0.1303379, 0.1378033, 0.1447493, 0.1507728, 0.1743201, 0.2218162, 0.3285701, 0.5781036, 0.714526, 2.066144, 6.617526", \
            "0.1874841, 0.1887357, 0.1913976, 0.1964799, 0.2052491, 0.2130338, 0.2195579, 0.2442342, 0.2922475, 0.3989924, 0.6485045, 0.7849478, 2.136549, 6.687929", \
            "0.243559, 0.2450156, 0.2481399, 0.2541209, 0.2644532, 0.2734557, 0.2808394, 0.3073508, 0.3566896, 0.4639116, 0.7132207, 0.8496437, 2.201189, 6.75255", \
            "0.2909703, 0.2925743, 0.2960431, 0.3027264, 0.3143015, 0.3244083, 0.3325965, 0.3610747, 0.4116017, 0.5192146, 0.7685996, 0.9050156, 2.256441, 6.807745", \
            "0.3814023, 0.3832483, 0.3872943, 0.3951383, 0.4088323, 0.4208473, 0.4305873, 0.4634203, 0.5169853, 0.6251973, 0.8749213, 1.01128, 2.362251, 6.913688", \
            "0.459215, 0.461236, 0.465687, 0.474368, 0.489637, 0.503129, 0.514025, 0.550613, 0.607557, 0.716754, 0.966046, 1.102587, 2.454037, 7.005005" );
        }
        fall_transition (delay_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173747, 0.002755365, 0.006468202, 0.01518407, 0.02541429, 0.03564451, 0.08367528, 0.1964272, 0.4611118, 1.082457, 1.422279, 4.789502, 16.12857");
          values ( \
            "0.01210038, 0.0127103, 0.01398386, 0.01649406, 0.0214441, 0.02675878, 0.0318866, 0.0553621, 0.1117351, 0.2495206, 0.5773059, 0.7567417, 2.53468, 8.521882", \
            "0.01209947, 0.01270698, 0.01398145, 0.01649518, 0.0214459, 0.0267598, 0.031887, 0.0553623, 0.1117348, 0.2495206, 0.5773057, 0.7567422, 2.534698, 8.521889", \
            "0.0121, 0.0127073, 0.0139815, 0.0164951, 0.0214497, 0.0267645, 0.0318916, 0.0553662, 0.1117362, 0.2495208, 0.5773058, 0.7567419, 2.534703, 8.521891", \
            "0.0120994, 0.0127072, 0.0139829, 0.0165022, 0.0214714, 0.0267936, 0.0319214, 0.05538, 0.1117399, 0.2495241, 0.5773072, 0.7567428, 2.534706, 8.521891", \
            "0.0122032, 0.012818, 0.0141051, 0.0166472, 0.0216391, 0.0269568, 0.0320672, 0.0554559, 0.1117606, 0.2495274, 0.5773123, 0.7567447, 2.534706, 8.521889", \
            "0.0172416, 0.0179142, 0.0193022, 0.0219394, 0.0266902, 0.031528, 0.0362039, 0.0582102, 0.1128683, 0.2496617, 0.57731, 0.7567637, 2.534703, 8.521893", \
            "0.0221674, 0.022934, 0.0245263, 0.0275542, 0.0328097, 0.0376831, 0.0421508, 0.0629191, 0.1159739, 0.2507681, 0.5773485, 0.7567902, 2.534709, 8.521892", \
            "0.0263957, 0.027229, 0.0289685, 0.0323154, 0.0380937, 0.0432823, 0.0477914, 0.067689, 0.1187493, 0.2521593, 0.577867, 0.757005, 2.534751, 8.521907", \
            "0.034404, 0.035316, 0.03726, 0.041121, 0.047882, 0.053849, 0.058818, 0.078225, 0.125583, 0.254855, 0.579143, 0.75808, 2.534707, 8.521922", \
            "0.041063, 0.04201, 0.044073, 0.048277, 0.055788, 0.062413, 0.067868, 0.087886, 0.132768, 0.257726, 0.580299, 0.759085, 2.534982, 8.521967" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173747, 0.002755365, 0.006468202, 0.01518407, 0.02541429, 0.03564451, 0.08367528, 0.1964272, 0.4611118, 1.082457, 1.422279, 4.789502, 16.12857");
          values ( \
            "0.03201228, 0.03218266, 0.03255542, 0.03332094, 0.03470738, 0.03585398, 0.0366575, 0.03839143, 0.03938716, 0.03983465, 0.03998362, 0.04006398, 0.04034855, 0.0403015", \
            "0.031788, 0.03195694, 0.03232952, 0.03308856, 0.0344696, 0.03561584, 0.03642368, 0.03819343, 0.03920356, 0.03964468, 0.03980362, 0.03979398, 0.03998855, 0.0399415", \
            "0.03137706, 0.0315469, 0.03191641, 0.03266484, 0.03398486, 0.0350528, 0.03582392, 0.03761563, 0.03872691, 0.03922168, 0.03940957, 0.03963198, 0.03928655, 0.0392215", \
            "0.03070098, 0.03084381, 0.03115213, 0.03176484, 0.03283718, 0.03372782, 0.03440858, 0.03621538, 0.03764007, 0.03839271, 0.03870952, 0.03882198, 0.03845855, 0.0386815", \
            "0.03003263, 0.03012453, 0.03032341, 0.030741, 0.03154514, 0.03225758, 0.03282543, 0.03451139, 0.03619499, 0.03733043, 0.03788541, 0.03795797, 0.03736055, 0.0379615", \
            "0.03002111, 0.03006009, 0.03015241, 0.03038729, 0.03089659, 0.03141013, 0.03184101, 0.03327104, 0.03498571, 0.03644523, 0.03735905, 0.03752597, 0.03705454, 0.03727053", \
            "0.03062572, 0.0306431, 0.03068268, 0.03080507, 0.03114175, 0.03152317, 0.03186661, 0.03308189, 0.03469661, 0.03628789, 0.03735033, 0.03755144, 0.03811542, 0.03801956", \
            "0.03147622, 0.0314675, 0.03146982, 0.03152632, 0.03173466, 0.03202176, 0.03229897, 0.03335682, 0.03485951, 0.03649309, 0.03773714, 0.03783196, 0.03851253, 0.03876859", \
            "0.03384411, 0.03378265, 0.03370073, 0.03362763, 0.03365363, 0.03378179, 0.03394974, 0.03472826, 0.03603046, 0.03762412, 0.0390169, 0.03937959, 0.04067246, 0.04101569", \
            "0.03657884, 0.03646085, 0.03628821, 0.0360965, 0.03597904, 0.03599038, 0.03608398, 0.03664345, 0.03776751, 0.03928495, 0.04075407, 0.04078394, 0.04096051, 0.04131182" );
        }
        fall_power (energy_A_X) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.1301571, 0.2939966, 0.4790355, 0.6640745, 1.082037, 1.5");
          index_2 ("0.0005, 0.001173747, 0.002755365, 0.006468202, 0.01518407, 0.02541429, 0.03564451, 0.08367528, 0.1964272, 0.4611118, 1.082457, 1.422279, 4.789502, 16.12857");
          values ( \
            "0.05116751, 0.05130089, 0.05160851, 0.05232635, 0.05377643, 0.05497019, 0.05577497, 0.05742035, 0.05834284, 0.05876511, 0.05892365, 0.05898082, 0.05904747, 0.05903243", \
            "0.05072687, 0.05085467, 0.05116769, 0.05188661, 0.05334821, 0.05454233, 0.05535791, 0.05701877, 0.05793892, 0.05836083, 0.05854007, 0.05857114, 0.05857749, 0.05874965", \
            "0.05015303, 0.05027453, 0.05058035, 0.05129027, 0.05271893, 0.05390513, 0.05471189, 0.05638877, 0.05732818, 0.05775351, 0.05793581, 0.05795626, 0.05804091, 0.05795711", \
            "0.04956695, 0.04968539, 0.04998149, 0.05065469, 0.05197805, 0.05308379, 0.05386121, 0.05557175, 0.05659702, 0.05707833, 0.05728961, 0.05732518, 0.05732469, 0.05736761", \
            "0.04910363, 0.04915637, 0.04937561, 0.04990283, 0.05097689, 0.05193665, 0.05265485, 0.05446637, 0.05578738, 0.05649567, 0.05681279, 0.05687194, 0.05692617, 0.05701031", \
            "0.04946183, 0.04939163, 0.04945571, 0.04970645, 0.05039045, 0.05117651, 0.05170733, 0.05353703, 0.0551743, 0.05621685, 0.05675555, 0.05687428, 0.0571094, 0.05717411", \
            "0.05045092, 0.05037208, 0.05031916, 0.05037964, 0.05080624, 0.05132392, 0.05181064, 0.05343226, 0.05515774, 0.05641341, 0.05710313, 0.05724117, 0.05756481, 0.05766606", \
            "0.05165854, 0.05152714, 0.05137702, 0.05127064, 0.05148232, 0.05188462, 0.05227378, 0.05373214, 0.05546446, 0.05682957, 0.05764043, 0.05781261, 0.05819947, 0.05832", \
            "0.0546728, 0.05446023, 0.05413353, 0.05372925, 0.05353863, 0.05369631, 0.05394651, 0.05508015, 0.05672084, 0.05822222, 0.05919528, 0.05940855, 0.059905, 0.06006025", \
            "0.05785105, 0.05758214, 0.0571235, 0.05647856, 0.05596394, 0.05592433, 0.05603198, 0.05690335, 0.05841031, 0.05995453, 0.06103181, 0.06127884, 0.06200465, 0.06219398" );
        }
      }
    }
  }
}
