/* sky130_fd_sc_hd__inv_2 at tt (1.8 V, 25 C), characterised in ngspice by numthreshwave */
library (numthreshwave_sky130_fd_sc_hd__inv_2_tt) {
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
  lu_table_template (delay_A_Y) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.001011103, 0.002044657, 0.003089686, 0.004134715, 0.006247979, 0.008361243, 0.0126347, 0.01690815, 0.03419174, 0.06914272, 0.1398208, 0.2827463, 0.6210705, 1.364222, 2.996601");
  }
  power_lut_template (energy_A_Y) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
    index_2 ("0.0005, 0.001011103, 0.002044657, 0.003089686, 0.004134715, 0.006247979, 0.008361243, 0.0126347, 0.01690815, 0.03419174, 0.06914272, 0.1398208, 0.2827463, 0.6210705, 1.364222, 2.996601");
  }
  cell (sky130_fd_sc_hd__inv_2) {
    area : 3.7536;
    cell_leakage_power : 0.00295287;
    leakage_power () {
      when : "!A";
      value : 0.000450065;
    }
    leakage_power () {
      when : "A";
      value : 0.00545567;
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
      capacitance : 0.00411234;
      rise_capacitance : 0.0042765;
      fall_capacitance : 0.00329638;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.282366;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011103, 0.002044657, 0.003089686, 0.004134715, 0.006247979, 0.008361243, 0.0126347, 0.01690815, 0.03419174, 0.06914272, 0.1398208, 0.2827463, 0.6210705, 1.364222, 2.996601");
          values ( \
            "0.01309399, 0.01550915, 0.02004632, 0.02435416, 0.02850818, 0.03666673, 0.04466575, 0.06063899, 0.07649723, 0.1403039, 0.2690073, 0.5290856, 1.054878, 2.29958, 5.033879, 11.03993", \
            "0.01555903, 0.0178008, 0.02217915, 0.02645805, 0.03063509, 0.03888611, 0.04697709, 0.06308963, 0.07904011, 0.1430228, 0.271836, 0.5319869, 1.057865, 2.301848, 5.036171, 11.04219", \
            "0.02209187, 0.02414156, 0.02826812, 0.03239926, 0.03649301, 0.04468277, 0.05278349, 0.06897695, 0.08501625, 0.149238, 0.2782406, 0.5385147, 1.064484, 2.308774, 5.043109, 11.04777", \
            "0.03307801, 0.03650561, 0.04223781, 0.04706611, 0.05112771, 0.05911391, 0.06709391, 0.08318131, 0.09920471, 0.1635584, 0.2927957, 0.5532693, 1.079378, 2.324084, 5.058445, 11.0635", \
            "0.04254723, 0.04707013, 0.05459443, 0.06088603, 0.06635313, 0.07584143, 0.08390593, 0.09984233, 0.1157774, 0.1800449, 0.3093598, 0.5699712, 1.096196, 2.341196, 5.075472, 11.08099", \
            "0.0505396, 0.0560034, 0.0650862, 0.0726598, 0.0792161, 0.0905414, 0.1001978, 0.116767, 0.1326169, 0.1967347, 0.3260306, 0.5867121, 1.113022, 2.358013, 5.092446, 11.09814", \
            "0.0657935, 0.0729968, 0.085015, 0.095046, 0.1037184, 0.1186414, 0.1312788, 0.1527225, 0.1707937, 0.2348485, 0.363959, 0.6246479, 1.151074, 2.396274, 5.130737, 11.13663", \
            "0.0790265, 0.0875856, 0.1019771, 0.1140433, 0.1245072, 0.1424999, 0.1577229, 0.1834567, 0.2050136, 0.2732841, 0.4021387, 0.6627378, 1.189181, 2.434451, 5.169012, 11.17501", \
            "0.0926885, 0.1024919, 0.1190966, 0.1331121, 0.1453133, 0.1663399, 0.1841461, 0.2142079, 0.23932, 0.3167519, 0.4454576, 0.7058823, 1.232282, 2.47761, 5.212221, 11.21831", \
            "0.1055218, 0.1163661, 0.13484, 0.1505316, 0.1642444, 0.187956, 0.2080784, 0.2420579, 0.2704191, 0.3574521, 0.4889225, 0.7491367, 1.275451, 2.520785, 5.255432, 11.26159", \
            "0.129658, 0.1422073, 0.1637581, 0.1822329, 0.1984848, 0.2267858, 0.2509367, 0.2918466, 0.3260134, 0.4304466, 0.5761386, 0.8358826, 1.361949, 2.607197, 5.341878, 11.34814", \
            "0.1553913, 0.169497, 0.1938549, 0.2148757, 0.2334742, 0.2660684, 0.2940534, 0.3416954, 0.3816034, 0.5035484, 0.6719554, 0.9341444, 1.459829, 2.704884, 5.439544, 11.44584", \
            "0.1801043, 0.1955193, 0.2222443, 0.2454093, 0.2659863, 0.3022283, 0.3335073, 0.3870263, 0.4320213, 0.5697803, 0.7593823, 1.032641, 1.557882, 2.802686, 5.537239, 11.54355", \
            "0.204119, 0.220671, 0.249459, 0.274496, 0.296801, 0.336227, 0.370401, 0.429137, 0.478714, 0.630954, 0.840274, 1.131303, 1.656074, 2.900576, 5.634987, 11.64126", \
            "0.227623, 0.245182, 0.27581, 0.302517, 0.326362, 0.368635, 0.405397, 0.468834, 0.522581, 0.688199, 0.916027, 1.229782, 1.754388, 2.998444, 5.732759, 11.73899" );
        }
        rise_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011103, 0.002044657, 0.003089686, 0.004134715, 0.006247979, 0.008361243, 0.0126347, 0.01690815, 0.03419174, 0.06914272, 0.1398208, 0.2827463, 0.6210705, 1.364222, 2.996601");
          values ( \
            "0.00866043, 0.01134645, 0.01677559, 0.0222632, 0.02774853, 0.03883721, 0.04992347, 0.07233885, 0.09474996, 0.1853937, 0.368684, 0.7393301, 1.488851, 3.263044, 7.160234, 15.72063", \
            "0.00866003, 0.01134667, 0.0167769, 0.02226445, 0.02774912, 0.03883811, 0.04992409, 0.07233931, 0.09475219, 0.1853941, 0.368684, 0.7393301, 1.488851, 3.263066, 7.160245, 15.72064", \
            "0.00989029, 0.01201445, 0.0168045, 0.02226448, 0.02774899, 0.03883974, 0.04992524, 0.07234007, 0.09475389, 0.1853945, 0.3686841, 0.7393302, 1.488851, 3.263065, 7.160245, 15.72065", \
            "0.01622919, 0.01869294, 0.02224184, 0.0261165, 0.030444, 0.0400153, 0.0502705, 0.0723444, 0.0947528, 0.1853973, 0.3686849, 0.7393308, 1.488851, 3.263067, 7.160247, 15.72065", \
            "0.0215347, 0.0245273, 0.0295947, 0.0339946, 0.037465, 0.045356, 0.0542378, 0.0739545, 0.0950863, 0.1853956, 0.3686876, 0.7393307, 1.488851, 3.263067, 7.160247, 15.72066", \
            "0.0263397, 0.0298724, 0.0357354, 0.0407209, 0.0451709, 0.0527578, 0.0604708, 0.0782423, 0.0977962, 0.1853965, 0.3686877, 0.7393325, 1.488851, 3.26307, 7.160248, 15.72066", \
            "0.0356281, 0.0403373, 0.0479876, 0.0543146, 0.0598375, 0.069488, 0.0779504, 0.0930033, 0.109533, 0.1882454, 0.3686904, 0.7393367, 1.488849, 3.263068, 7.160248, 15.72066", \
            "0.0434595, 0.0491986, 0.0585291, 0.0661739, 0.0727562, 0.0840797, 0.0938196, 0.1108162, 0.1257146, 0.1967623, 0.3687876, 0.7393406, 1.488859, 3.263068, 7.160246, 15.72066", \
            "0.0512631, 0.0579769, 0.0690079, 0.0780506, 0.0857922, 0.0989783, 0.1101437, 0.1293211, 0.1458999, 0.2106293, 0.3724565, 0.7393314, 1.488862, 3.263072, 7.160244, 15.72065", \
            "0.058371, 0.0659015, 0.0784195, 0.0887413, 0.0975744, 0.1125502, 0.1251248, 0.1464596, 0.164648, 0.2275498, 0.380045, 0.7393428, 1.488874, 3.263072, 7.16025, 15.72066", \
            "0.0713579, 0.0801718, 0.0951309, 0.1076666, 0.1184645, 0.1367848, 0.1520657, 0.1775953, 0.1989643, 0.2670115, 0.4034003, 0.741674, 1.488875, 3.263085, 7.160242, 15.72065", \
            "0.0848913, 0.0947897, 0.1118952, 0.126466, 0.1391436, 0.1608087, 0.1789087, 0.2089899, 0.2338641, 0.310984, 0.438691, 0.754753, 1.488876, 3.263104, 7.160246, 15.72065", \
            "0.097736, 0.108483, 0.127293, 0.143537, 0.157794, 0.182385, 0.203042, 0.237389, 0.265611, 0.351704, 0.480213, 0.776269, 1.488871, 3.263067, 7.160257, 15.72065", \
            "0.11015, 0.121581, 0.141802, 0.159447, 0.175061, 0.20221, 0.225174, 0.263492, 0.294945, 0.389808, 0.525725, 0.804062, 1.49224, 3.263097, 7.160254, 15.72066", \
            "0.122277, 0.134267, 0.155687, 0.174538, 0.191315, 0.220732, 0.245785, 0.287781, 0.32231, 0.425759, 0.571113, 0.836732, 1.501769, 3.263172, 7.160269, 15.72067" );
        }
        cell_fall (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011103, 0.002044657, 0.003089686, 0.004134715, 0.006247979, 0.008361243, 0.0126347, 0.01690815, 0.03419174, 0.06914272, 0.1398208, 0.2827463, 0.6210705, 1.364222, 2.996601");
          values ( \
            "0.00764098, 0.00865781, 0.01056575, 0.01238592, 0.01415308, 0.01764963, 0.02109937, 0.02802112, 0.03491356, 0.06271199, 0.1188514, 0.2323379, 0.4618051, 1.004814, 2.197983, 4.818819", \
            "0.00973482, 0.01073597, 0.01266454, 0.01452222, 0.01632387, 0.01987261, 0.02335691, 0.03031881, 0.03723393, 0.06506845, 0.1212283, 0.2347268, 0.4642062, 1.007244, 2.200417, 4.820988", \
            "0.01274519, 0.01439006, 0.01715312, 0.01947016, 0.02147249, 0.02504482, 0.02855843, 0.03556804, 0.04251534, 0.07040815, 0.1266022, 0.2401203, 0.4696145, 1.012754, 2.205929, 4.826504", \
            "0.01593224, 0.01849173, 0.02280269, 0.02643213, 0.02959166, 0.03505691, 0.03971371, 0.04766081, 0.05462111, 0.08254751, 0.1387769, 0.252317, 0.4818258, 1.025016, 2.218194, 4.83895", \
            "0.01736303, 0.02071583, 0.02635993, 0.03111153, 0.03524443, 0.04239973, 0.04849393, 0.05886333, 0.06760563, 0.09637313, 0.1525821, 0.2661181, 0.4956281, 1.038846, 2.232015, 4.852818", \
            "0.0176959, 0.0217136, 0.028486, 0.0341814, 0.0391361, 0.0477106, 0.055009, 0.0674179, 0.0778575, 0.1103118, 0.1664413, 0.2799495, 0.509443, 1.052656, 2.245833, 4.866656", \
            "0.0162736, 0.0215699, 0.0304785, 0.0379629, 0.0444706, 0.0557222, 0.0652916, 0.0815412, 0.0951912, 0.1374008, 0.1979358, 0.3112824, 0.540701, 1.083871, 2.277032, 4.897882", \
            "0.0131752, 0.0195423, 0.0302374, 0.0392265, 0.0470398, 0.0605453, 0.0720297, 0.0915167, 0.1078622, 0.1582996, 0.2290556, 0.3427409, 0.5720256, 1.115116, 2.308244, 4.929099", \
            "0.0085082, 0.0159242, 0.0283775, 0.0388539, 0.0479518, 0.0636925, 0.077075, 0.0997732, 0.1188023, 0.1774212, 0.2593309, 0.3784147, 0.6074746, 1.150442, 2.343511, 4.96434", \
            "0.0030322, 0.0113779, 0.0253959, 0.0371903, 0.0474423, 0.0651874, 0.0802719, 0.1058612, 0.127312, 0.1933011, 0.2852765, 0.4142367, 0.6430007, 1.185811, 2.378794, 4.99959", \
            "-0.0094736, 0.0004747, 0.0172112, 0.0313134, 0.0435888, 0.064856, 0.0829444, 0.1136535, 0.1393897, 0.2184968, 0.3283901, 0.4813876, 0.7142786, 1.256616, 2.449409, 5.070113", \
            "-0.0251807, -0.013706, 0.0056461, 0.0219835, 0.03623, 0.060923, 0.0819724, 0.1177199, 0.1477009, 0.2398277, 0.3675614, 0.5447154, 0.7951274, 1.336823, 2.529252, 5.149795", \
            "-0.0419605, -0.0291692, -0.0075379, 0.0107649, 0.0267471, 0.0544993, 0.0781598, 0.1184003, 0.1521793, 0.2560113, 0.3998323, 0.5987893, 0.8759013, 1.417168, 2.609198, 5.229516", \
            "-0.059482, -0.045527, -0.021864, -0.001804, 0.015752, 0.046247, 0.0723, 0.11663, 0.153875, 0.268433, 0.427055, 0.646104, 0.950325, 1.497685, 2.689216, 5.309272", \
            "-0.07755, -0.062552, -0.037046, -0.015372, 0.003609, 0.036642, 0.064875, 0.11299, 0.153431, 0.277951, 0.450368, 0.688164, 1.017688, 1.578351, 2.769319, 5.389071" );
        }
        fall_transition (delay_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011103, 0.002044657, 0.003089686, 0.004134715, 0.006247979, 0.008361243, 0.0126347, 0.01690815, 0.03419174, 0.06914272, 0.1398208, 0.2827463, 0.6210705, 1.364222, 2.996601");
          values ( \
            "0.00341433, 0.00449113, 0.00667277, 0.00888003, 0.01108726, 0.015551, 0.02001459, 0.02904065, 0.03806649, 0.07457063, 0.1483894, 0.2976656, 0.5995325, 1.314096, 2.88367, 6.331341", \
            "0.00376317, 0.00465532, 0.00667285, 0.00887992, 0.01108725, 0.01555178, 0.02001453, 0.02904176, 0.03806747, 0.07457134, 0.1483896, 0.2976657, 0.5995327, 1.314095, 2.883669, 6.331348", \
            "0.00623155, 0.00730824, 0.00913835, 0.01065807, 0.0123757, 0.01618772, 0.02027289, 0.02904209, 0.03806748, 0.07457289, 0.1483909, 0.297666, 0.5995325, 1.314095, 2.88367, 6.331348", \
            "0.01057718, 0.01217272, 0.01484785, 0.01712883, 0.01915446, 0.02275521, 0.02586217, 0.03266602, 0.040244, 0.0745798, 0.1483938, 0.2976689, 0.5995331, 1.314093, 2.88367, 6.331348", \
            "0.0147497, 0.0168403, 0.0202866, 0.0231742, 0.025713, 0.0301706, 0.0340557, 0.0408727, 0.0470793, 0.0772239, 0.1483914, 0.2976734, 0.5995346, 1.314093, 2.883669, 6.331348", \
            "0.0184508, 0.0209838, 0.0251116, 0.0285377, 0.0315265, 0.0367294, 0.0412341, 0.0490692, 0.0558637, 0.0827098, 0.1491915, 0.2976718, 0.5995399, 1.314096, 2.883669, 6.331346", \
            "0.0259035, 0.0292519, 0.0346853, 0.0391638, 0.0430342, 0.0497071, 0.0554219, 0.0652509, 0.073672, 0.100809, 0.1580396, 0.2977604, 0.5995464, 1.314096, 2.883672, 6.331346", \
            "0.0326171, 0.0366349, 0.0431647, 0.0485314, 0.0531618, 0.0611107, 0.0678753, 0.0794247, 0.0892598, 0.120613, 0.1727991, 0.3020359, 0.5995482, 1.314105, 2.883671, 6.331347", \
            "0.0396729, 0.0443364, 0.0519383, 0.0581807, 0.063576, 0.0728056, 0.0806278, 0.0939331, 0.1051995, 0.1407896, 0.1938167, 0.3124606, 0.5995487, 1.314104, 2.88368, 6.331346", \
            "0.0463493, 0.0515786, 0.0601297, 0.0671641, 0.0732414, 0.0836198, 0.0924085, 0.1073146, 0.1198828, 0.1593591, 0.2170982, 0.3269946, 0.6014162, 1.314114, 2.883683, 6.331355", \
            "0.0589303, 0.0651342, 0.075335, 0.0837594, 0.0910373, 0.1034644, 0.1139881, 0.1317504, 0.1466756, 0.1931442, 0.2601881, 0.3644718, 0.6160336, 1.314135, 2.88371, 6.331359", \
            "0.0723063, 0.0794317, 0.0912316, 0.101012, 0.1094694, 0.1239524, 0.1361779, 0.1568147, 0.1740988, 0.227619, 0.3040277, 0.415623, 0.644517, 1.314135, 2.883732, 6.331382", \
            "0.085099, 0.0930079, 0.1061986, 0.1171857, 0.1267022, 0.1429867, 0.1567708, 0.1800124, 0.1994451, 0.259381, 0.344321, 0.467217, 0.681767, 1.320073, 2.883733, 6.331379", \
            "0.0974907, 0.1060736, 0.120504, 0.13259, 0.143054, 0.161024, 0.176212, 0.201841, 0.223254, 0.289132, 0.381992, 0.515391, 0.72554, 1.334728, 2.883732, 6.331419", \
            "0.109595, 0.118762, 0.134299, 0.147358, 0.158721, 0.17822, 0.19474, 0.222583, 0.245861, 0.317313, 0.417603, 0.560871, 0.774273, 1.356384, 2.883724, 6.331421" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011103, 0.002044657, 0.003089686, 0.004134715, 0.006247979, 0.008361243, 0.0126347, 0.01690815, 0.03419174, 0.06914272, 0.1398208, 0.2827463, 0.6210705, 1.364222, 2.996601");
          values ( \
            "0.009541854, 0.009792333, 0.01012968, 0.0103368, 0.01047188, 0.01063573, 0.01072939, 0.01083555, 0.01088655, 0.01097316, 0.01102308, 0.01104996, 0.01105708, 0.01104074, 0.01106715, 0.01101206", \
            "0.009258642, 0.009428391, 0.009697154, 0.009898677, 0.01005284, 0.01027141, 0.01041475, 0.01058985, 0.01069125, 0.01086462, 0.01096008, 0.01100676, 0.01100848, 0.01105874, 0.01106715, 0.01110206", \
            "0.00909396, 0.009192519, 0.00936248, 0.009505917, 0.009627502, 0.009828967, 0.009985628, 0.01020915, 0.0103581, 0.01065282, 0.01084141, 0.01094736, 0.01099408, 0.01082474, 0.01085115, 0.01110206", \
            "0.009049932, 0.009097407, 0.009185144, 0.009266697, 0.009339149, 0.009470947, 0.009585863, 0.009776427, 0.009926703, 0.01030321, 0.01061293, 0.01081801, 0.01093339, 0.01089674, 0.01092315, 0.01052606", \
            "0.009102689, 0.009123363, 0.009171103, 0.009217016, 0.009263196, 0.009349875, 0.009428468, 0.009572534, 0.009694716, 0.01005121, 0.01041171, 0.01068687, 0.01085959, 0.01095398, 0.01095915, 0.01072946", \
            "0.009182771, 0.009189063, 0.009209371, 0.009234116, 0.009262101, 0.009319207, 0.009375218, 0.009481766, 0.009579216, 0.009889817, 0.01025176, 0.01057397, 0.0107899, 0.01087873, 0.01096161, 0.01081946", \
            "0.009407177, 0.009391778, 0.009372775, 0.009364076, 0.009364701, 0.009374647, 0.009393982, 0.009442151, 0.00949528, 0.009703957, 0.0100221, 0.01036772, 0.01065232, 0.01084709, 0.01094361, 0.01087346", \
            "0.009668698, 0.009633338, 0.009584796, 0.009550735, 0.00953264, 0.009507306, 0.009499612, 0.009503005, 0.009522775, 0.00964519, 0.009891697, 0.01022628, 0.01053583, 0.01077073, 0.0109076, 0.01089146", \
            "0.00999331, 0.009936782, 0.009856398, 0.009798775, 0.00976106, 0.009705306, 0.009670087, 0.009632607, 0.00961934, 0.009657021, 0.009824914, 0.01011594, 0.01042885, 0.01070533, 0.01087406, 0.01090946", \
            "0.01034098, 0.01026327, 0.01015232, 0.01007255, 0.01001666, 0.009929945, 0.009873651, 0.00979915, 0.009757511, 0.009718081, 0.00980903, 0.01004699, 0.01034526, 0.01065245, 0.01083806, 0.01090945", \
            "0.01108454, 0.01096568, 0.0107951, 0.01067249, 0.0105824, 0.0104424, 0.01034453, 0.01020266, 0.01011066, 0.00993401, 0.009880798, 0.009994717, 0.01024521, 0.01053673, 0.01076851, 0.01089685", \
            "0.01197732, 0.01181519, 0.01157871, 0.01140833, 0.01128098, 0.01108644, 0.01094321, 0.01073528, 0.01058964, 0.01027178, 0.010064, 0.01003625, 0.01019657, 0.01046004, 0.01069897, 0.01086085", \
            "0.01290806, 0.01270579, 0.01240671, 0.01218899, 0.0120251, 0.0117726, 0.01158887, 0.01131794, 0.01112406, 0.01067363, 0.01031859, 0.01015025, 0.01020193, 0.01040939, 0.01064742, 0.01083024", \
            "0.01386557, 0.01362667, 0.01326801, 0.01300673, 0.01280468, 0.01249818, 0.01227161, 0.01193876, 0.01169843, 0.01112291, 0.01062833, 0.01031663, 0.01025151, 0.01039474, 0.01061388, 0.01079424", \
            "0.01484346, 0.01457082, 0.01415594, 0.01384805, 0.01361197, 0.01324914, 0.01298297, 0.01258748, 0.01230359, 0.01160848, 0.01097835, 0.0105248, 0.01033811, 0.01035561, 0.01058033, 0.01075824" );
        }
        fall_power (energy_A_Y) {
          index_1 ("0.005, 0.01129391, 0.0255105, 0.05762267, 0.09388989, 0.1301571, 0.2120769, 0.2939966, 0.3865161, 0.4790355, 0.6640745, 0.8730559, 1.082037, 1.291019, 1.5");
          index_2 ("0.0005, 0.001011103, 0.002044657, 0.003089686, 0.004134715, 0.006247979, 0.008361243, 0.0126347, 0.01690815, 0.03419174, 0.06914272, 0.1398208, 0.2827463, 0.6210705, 1.364222, 2.996601");
          values ( \
            "-0.003444391, -0.003261078, -0.003037788, -0.002914849, -0.002841373, -0.002760679, -0.002718631, -0.00267572, -0.002654065, -0.002621612, -0.002603326, -0.002597354, -0.002581288, -0.002573346, -0.00257159, -0.002504052", \
            "-0.003867301, -0.003674268, -0.00339903, -0.003220777, -0.003101347, -0.002953117, -0.002872189, -0.002781632, -0.002735101, -0.002663354, -0.002626456, -0.002608352, -0.002602564, -0.002593272, -0.002590616, -0.002568024", \
            "-0.004270915, -0.00411381, -0.003852234, -0.003652669, -0.003500371, -0.003288619, -0.003153583, -0.002991584, -0.002901097, -0.002751914, -0.002671924, -0.002631104, -0.002611636, -0.002584434, -0.00257996, -0.002593278", \
            "-0.004518181, -0.004426381, -0.004251763, -0.004095199, -0.003958093, -0.003735685, -0.003569653, -0.003341072, -0.003196423, -0.002927504, -0.00276628, -0.002680262, -0.002635666, -0.002607852, -0.002596502, -0.002580948", \
            "-0.004554073, -0.004500973, -0.004387519, -0.004277953, -0.004175281, -0.003990115, -0.003836449, -0.003601693, -0.003435103, -0.003091448, -0.002863534, -0.002732138, -0.002662162, -0.002623246, -0.00260516, -0.002590686", \
            "-0.004519405, -0.004489453, -0.004419505, -0.004342196, -0.004265677, -0.00412076, -0.003989791, -0.003772172, -0.003605977, -0.00322661, -0.002949178, -0.002780432, -0.002687739, -0.002636076, -0.002608508, -0.002598372", \
            "-0.004345652, -0.004353482, -0.004343438, -0.004317266, -0.004284542, -0.00420698, -0.004125566, -0.003968084, -0.003829772, -0.00344846, -0.00310864, -0.002875886, -0.002739993, -0.002659822, -0.002622044, -0.002605284", \
            "-0.004105838, -0.004141604, -0.004179008, -0.004189484, -0.004188458, -0.004161207, -0.004119572, -0.004020321, -0.003918332, -0.003585621, -0.00322915, -0.002955572, -0.002786361, -0.002682031, -0.002632736, -0.002609262", \
            "-0.003790947, -0.003854972, -0.003936567, -0.003982935, -0.004011645, -0.004032561, -0.004029465, -0.003987543, -0.003925443, -0.003666963, -0.003325234, -0.003027896, -0.002829183, -0.002704479, -0.002643662, -0.002614536", \
            "-0.003445437, -0.003534177, -0.003656343, -0.003735417, -0.003790461, -0.003854145, -0.003884493, -0.003894375, -0.003870453, -0.003691894, -0.003386309, -0.003083785, -0.002865453, -0.002723721, -0.002653543, -0.002619738", \
            "-0.002694802, -0.002827678, -0.003022276, -0.003159814, -0.003262936, -0.003404488, -0.003496198, -0.003598241, -0.003643816, -0.003628013, -0.003429726, -0.003152545, -0.002917617, -0.002753889, -0.002668825, -0.002627711", \
            "-0.001786501, -0.001962131, -0.002228225, -0.002424461, -0.002577137, -0.002800121, -0.002954867, -0.003153983, -0.003271415, -0.003430968, -0.003378175, -0.003171734, -0.002947497, -0.002773113, -0.002678203, -0.002632949", \
            "-0.0008383939, -0.001050573, -0.001379769, -0.001628853, -0.001826682, -0.002124186, -0.002339395, -0.002630976, -0.002816791, -0.003146947, -0.00324818, -0.003137212, -0.002949171, -0.0027797, -0.002682918, -0.002635487", \
            "0.00013613, -0.0001082156, -0.0004932723, -0.0007913017, -0.00103021, -0.001398841, -0.001670083, -0.002050316, -0.002303, -0.002799476, -0.003057543, -0.003059777, -0.002925446, -0.002773742, -0.00268101, -0.002634442", \
            "0.001129348, 0.000856622, 0.0004210221, 7.997566e-05, -0.0001984011, -0.0006318877, -0.0009582244, -0.001423238, -0.00174177, -0.002402578, -0.002818397, -0.002944506, -0.002878557, -0.002756845, -0.00267336, -0.002630842" );
        }
      }
    }
  }
}
