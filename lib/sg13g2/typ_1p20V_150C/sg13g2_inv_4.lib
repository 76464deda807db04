/* grazespan_sg13g2_inv_4_typ_1p20V_150C: written by `graze liberty sg13g2 typ_1p20V_150C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_typ_1p20V_150C") {
  /* model extrapolation: typ_1p20V_150C lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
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
  nom_temperature : 150;
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_150C") {
    process : 1;
    temperature : 150;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_150C";
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_inv_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
  }
  cell ("sg13g2_inv_4") {
    area : 10.8864;
    cell_footprint : "inv";
    pin ("A") {
      direction : input;
      capacitance : 0.0126535;
      rise_capacitance : 0.0126533;
      fall_capacitance : 0.0126537;
    }
    pin ("Y") {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00912046, 0.00998207, 0.0123539, 0.0155831, 0.0186834, 0.0274249, 0.0360176, 0.0608416, 0.0855817, 0.15766, 0.229769, 0.439874, 0.649964", \
          "0.0113762, 0.0121643, 0.0144154, 0.017615, 0.0207273, 0.029555, 0.0382068, 0.0631177, 0.0878972, 0.160019, 0.23215, 0.442268, 0.652358", \
          "0.0152446, 0.0164579, 0.0194924, 0.022883, 0.0259182, 0.0346965, 0.0433707, 0.0683669, 0.0931979, 0.165388, 0.237541, 0.447698, 0.657797", \
          "0.0195179, 0.021318, 0.0258863, 0.0313894, 0.0360425, 0.0468987, 0.0555777, 0.0805181, 0.105357, 0.177604, 0.2498, 0.459992, 0.670115", \
          "0.0225314, 0.0247745, 0.0305046, 0.0374826, 0.0434402, 0.057493, 0.0686953, 0.094545, 0.119332, 0.19153, 0.263707, 0.473919, 0.684046", \
          "0.0247032, 0.0272943, 0.033941, 0.0420558, 0.049026, 0.065603, 0.0789217, 0.108697, 0.133448, 0.205566, 0.277708, 0.487878, 0.697999", \
          "0.0280902, 0.0312904, 0.0395262, 0.0496428, 0.0583694, 0.0793373, 0.0963873, 0.134975, 0.164839, 0.23748, 0.309523, 0.519518, 0.72958", \
          "0.0303288, 0.0340115, 0.0434925, 0.0551716, 0.0652821, 0.0896605, 0.10962, 0.15521, 0.190767, 0.269578, 0.341526, 0.551328, 0.761278", \
          "0.0333187, 0.0378193, 0.0494765, 0.0638966, 0.0764288, 0.106808, 0.131839, 0.189671, 0.23539, 0.336674, 0.414183, 0.623654, 0.833322", \
          "0.0347865, 0.0399021, 0.0532208, 0.0697836, 0.0842188, 0.119298, 0.148304, 0.215668, 0.269335, 0.389398, 0.481599, 0.696262, 0.905694", \
          "0.0353978, 0.0415685, 0.0576925, 0.0779401, 0.0956635, 0.138984, 0.174957, 0.25905, 0.326587, 0.479658, 0.598865, 0.859316, 1.06986", \
          "0.034121, 0.041042, 0.059247, 0.082276, 0.102556, 0.152249, 0.1937, 0.290925, 0.369322, 0.548161, 0.688671, 0.998398, 1.23406" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0057195, 0.00671933, 0.00966006, 0.0139347, 0.0182203, 0.0307157, 0.0432215, 0.079651, 0.116087, 0.222374, 0.32877, 0.638808, 0.948831", \
          "0.00591684, 0.00673481, 0.00966081, 0.0139309, 0.0182215, 0.0307156, 0.0432162, 0.0796522, 0.116083, 0.222379, 0.328757, 0.638812, 0.948846", \
          "0.0102621, 0.0108607, 0.0124835, 0.0155799, 0.0191102, 0.0307221, 0.0432199, 0.0796528, 0.116088, 0.22238, 0.328772, 0.638786, 0.94885", \
          "0.0160177, 0.0172544, 0.0204035, 0.0241911, 0.0273018, 0.0358642, 0.0460327, 0.079754, 0.116082, 0.222381, 0.328767, 0.638802, 0.948849", \
          "0.0213233, 0.0228685, 0.0268445, 0.0316782, 0.0358174, 0.0456075, 0.0539784, 0.0834732, 0.116948, 0.222377, 0.328784, 0.63881, 0.948807", \
          "0.0260045, 0.0278053, 0.0324471, 0.038104, 0.0429505, 0.0545317, 0.0638875, 0.0902025, 0.12099, 0.222386, 0.328774, 0.638792, 0.948847", \
          "0.0353715, 0.0376599, 0.0434834, 0.0506133, 0.0567291, 0.0713961, 0.0833329, 0.110515, 0.136785, 0.227482, 0.329041, 0.638813, 0.948866", \
          "0.0438316, 0.0464793, 0.0532962, 0.0615854, 0.0687368, 0.0858427, 0.0998551, 0.131857, 0.157314, 0.239645, 0.334433, 0.638802, 0.948837", \
          "0.0613065, 0.0645681, 0.0730643, 0.0834903, 0.0924902, 0.114061, 0.131688, 0.172332, 0.204454, 0.280282, 0.363015, 0.642499, 0.948884", \
          "0.0775125, 0.081288, 0.0910459, 0.103152, 0.113648, 0.138776, 0.159378, 0.206802, 0.244517, 0.329263, 0.40395, 0.661324, 0.951839", \
          "0.11216, 0.116654, 0.128524, 0.143496, 0.156517, 0.188111, 0.213996, 0.273744, 0.32134, 0.429024, 0.513161, 0.737512, 0.996288", \
          "0.145655, 0.150501, 0.163676, 0.180722, 0.195802, 0.23242, 0.262588, 0.332274, 0.387789, 0.513744, 0.612609, 0.838045, 1.073" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00880781, 0.00956491, 0.0116389, 0.0144523, 0.0171427, 0.0247317, 0.0321889, 0.0537445, 0.075226, 0.137815, 0.200446, 0.382908, 0.565353", \
          "0.0110656, 0.0117725, 0.0137835, 0.0165943, 0.0193194, 0.0270006, 0.0345108, 0.0561447, 0.0776604, 0.140288, 0.202928, 0.385409, 0.567868", \
          "0.0151357, 0.0162196, 0.0189368, 0.0220715, 0.0247402, 0.032412, 0.0399602, 0.061662, 0.0832097, 0.145905, 0.208575, 0.391076, 0.573533", \
          "0.0202229, 0.0218651, 0.0260302, 0.0310325, 0.0352514, 0.0450573, 0.0527967, 0.0744626, 0.0960277, 0.158702, 0.221359, 0.403888, 0.586372", \
          "0.0240733, 0.0261465, 0.0314485, 0.0378609, 0.0433143, 0.0561126, 0.0662746, 0.0892217, 0.110725, 0.173362, 0.235976, 0.418428, 0.600887", \
          "0.0270457, 0.0294758, 0.0356638, 0.0431965, 0.0496217, 0.0648106, 0.076952, 0.103946, 0.125581, 0.188121, 0.250701, 0.433015, 0.615452", \
          "0.0322189, 0.0352383, 0.0430025, 0.0524949, 0.0606428, 0.0800626, 0.0957393, 0.130974, 0.158083, 0.2217, 0.284148, 0.466292, 0.648498", \
          "0.0362287, 0.0397043, 0.0487049, 0.0597407, 0.0692486, 0.0920111, 0.110487, 0.152338, 0.184758, 0.255572, 0.317824, 0.499739, 0.681846", \
          "0.0431244, 0.0474412, 0.0585873, 0.072339, 0.0842457, 0.112898, 0.136331, 0.189938, 0.231948, 0.324336, 0.394463, 0.575756, 0.757556", \
          "0.0485009, 0.0534417, 0.0662373, 0.0821166, 0.0958804, 0.129176, 0.15652, 0.219414, 0.269037, 0.37906, 0.46301, 0.652234, 0.833621", \
          "0.0579438, 0.0639434, 0.0795395, 0.0990295, 0.116047, 0.157483, 0.1917, 0.271034, 0.334139, 0.475654, 0.584892, 0.821939, 1.00659", \
          "0.065526, 0.072242, 0.089941, 0.112151, 0.13168, 0.17944, 0.219043, 0.311315, 0.385083, 0.551558, 0.681032, 0.964094, 1.17812" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00448015, 0.00530902, 0.00770537, 0.0111882, 0.0146691, 0.0248528, 0.0350334, 0.0647044, 0.0943748, 0.180929, 0.267596, 0.520093, 0.7726", \
          "0.00463856, 0.00532122, 0.00771012, 0.0111895, 0.0146685, 0.0248544, 0.0350272, 0.0647053, 0.0943681, 0.18093, 0.267578, 0.52009, 0.772583", \
          "0.00823036, 0.00890222, 0.0103189, 0.0127516, 0.0155656, 0.0248553, 0.0350362, 0.0647005, 0.0943708, 0.180947, 0.267589, 0.520103, 0.772547", \
          "0.0140191, 0.0150557, 0.0176555, 0.0207629, 0.0233953, 0.0300567, 0.0380101, 0.064932, 0.094382, 0.180946, 0.267603, 0.520102, 0.77256", \
          "0.0193467, 0.0207186, 0.0241292, 0.0281614, 0.0315689, 0.0395557, 0.0460639, 0.0689649, 0.0955812, 0.180936, 0.267596, 0.520098, 0.772599", \
          "0.0240801, 0.0257082, 0.0297716, 0.0346027, 0.038654, 0.0481441, 0.0557332, 0.075882, 0.0999856, 0.181007, 0.267608, 0.52007, 0.772605", \
          "0.0336237, 0.0357264, 0.0409909, 0.0472566, 0.0525141, 0.0648355, 0.0746438, 0.0967083, 0.11635, 0.187222, 0.268351, 0.520082, 0.77257", \
          "0.042242, 0.0447357, 0.0510009, 0.0584443, 0.0647113, 0.0793388, 0.0910024, 0.117176, 0.137555, 0.200191, 0.27489, 0.520129, 0.772604", \
          "0.0600242, 0.0632083, 0.0712412, 0.0808483, 0.0889633, 0.107911, 0.123011, 0.156905, 0.183167, 0.242363, 0.305252, 0.525901, 0.772647", \
          "0.0765467, 0.0802596, 0.0896624, 0.10102, 0.110619, 0.133166, 0.151102, 0.191352, 0.222573, 0.291442, 0.347797, 0.547071, 0.778078", \
          "0.111776, 0.116302, 0.127972, 0.142352, 0.15466, 0.183751, 0.206993, 0.259023, 0.299337, 0.388425, 0.456805, 0.627086, 0.827813", \
          "0.145673, 0.150603, 0.163943, 0.180651, 0.195037, 0.229258, 0.256843, 0.318727, 0.366608, 0.472298, 0.553469, 0.731791, 0.908395" \
          );
        }
      }
    }
  }
}
