/* grazespan_sg13g2_inv_4_fast_1p32V_m40C: written by `graze liberty sg13g2 fast_1p32V_m40C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_fast_1p32V_m40C") {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions ("fast_1p32V_m40C") {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : "fast_1p32V_m40C";
  voltage_map ("VDD", 1.32);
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
      capacitance : 0.0134809;
      rise_capacitance : 0.0134808;
      fall_capacitance : 0.0134811;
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
          "0.00644679, 0.00695967, 0.0084106, 0.010406, 0.0123295, 0.0177363, 0.0230252, 0.0382645, 0.0534232, 0.0975699, 0.141721, 0.270359, 0.398991", \
          "0.0088481, 0.00945462, 0.0107882, 0.0127221, 0.014627, 0.0200575, 0.0253843, 0.040691, 0.055889, 0.100069, 0.144244, 0.272883, 0.401514", \
          "0.0116222, 0.0125786, 0.0149634, 0.0177798, 0.0201348, 0.0256302, 0.0309429, 0.0462795, 0.0615139, 0.105763, 0.149957, 0.278627, 0.407262", \
          "0.0150626, 0.0164917, 0.0201087, 0.0244668, 0.0281505, 0.036721, 0.0434813, 0.0592053, 0.074424, 0.118701, 0.16292, 0.291629, 0.420304", \
          "0.0174486, 0.0192336, 0.0237868, 0.0293361, 0.0340655, 0.0452127, 0.0540785, 0.0737093, 0.089193, 0.133428, 0.177649, 0.306368, 0.435037", \
          "0.0191408, 0.0212125, 0.0265065, 0.0329643, 0.0385139, 0.0516861, 0.0622589, 0.085801, 0.103808, 0.148239, 0.192437, 0.32113, 0.449786", \
          "0.0217303, 0.0242901, 0.0308709, 0.038938, 0.0459032, 0.0626034, 0.0761734, 0.106834, 0.130456, 0.18178, 0.225964, 0.354543, 0.483174", \
          "0.0233824, 0.0263261, 0.033914, 0.0432521, 0.0513245, 0.0707793, 0.086677, 0.122959, 0.151202, 0.212712, 0.259563, 0.388105, 0.516627", \
          "0.0254049, 0.0290254, 0.0383683, 0.0499406, 0.0599694, 0.0842494, 0.104228, 0.150329, 0.186737, 0.267161, 0.32818, 0.46413, 0.592559", \
          "0.0261753, 0.0302944, 0.0410139, 0.0543143, 0.0658893, 0.0939588, 0.117134, 0.170911, 0.213686, 0.309234, 0.382334, 0.539799, 0.668578", \
          "0.0257202, 0.0306833, 0.0437109, 0.0600032, 0.0742426, 0.108989, 0.137808, 0.205027, 0.25896, 0.380993, 0.475884, 0.68221, 0.837491", \
          "0.023726, 0.02929, 0.043986, 0.062541, 0.078849, 0.118823, 0.152097, 0.229894, 0.292534, 0.435269, 0.547252, 0.79348, 0.979668" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00348119, 0.00408972, 0.00587291, 0.00848678, 0.0110846, 0.0186931, 0.0262955, 0.0484757, 0.0706491, 0.135336, 0.200102, 0.388776, 0.577492", \
          "0.00459691, 0.00497775, 0.00630584, 0.00855116, 0.0110896, 0.018697, 0.0263043, 0.0484696, 0.0706508, 0.135338, 0.200101, 0.388798, 0.5775", \
          "0.00794934, 0.00857585, 0.0101404, 0.0117567, 0.0135043, 0.0196089, 0.0265194, 0.0484668, 0.070651, 0.135319, 0.200084, 0.388783, 0.577501", \
          "0.0127163, 0.0136749, 0.0160928, 0.0190051, 0.0214485, 0.02714, 0.0322701, 0.0504253, 0.0709874, 0.135348, 0.200079, 0.388784, 0.577441", \
          "0.016975, 0.0182128, 0.0213349, 0.0250983, 0.0282882, 0.0357517, 0.0417218, 0.0571622, 0.0751978, 0.135453, 0.20011, 0.388756, 0.577504", \
          "0.0206987, 0.0221475, 0.0258307, 0.0302744, 0.0340686, 0.0429729, 0.0500762, 0.0660891, 0.0821331, 0.137855, 0.200152, 0.388816, 0.577494", \
          "0.0281174, 0.02993, 0.0346145, 0.0402845, 0.0451329, 0.0566366, 0.0658719, 0.0864975, 0.102549, 0.150268, 0.206103, 0.388822, 0.577457", \
          "0.0348009, 0.0369317, 0.0423473, 0.049017, 0.0547212, 0.0682713, 0.0791938, 0.103784, 0.122808, 0.168079, 0.218717, 0.39039, 0.577461", \
          "0.0485481, 0.0511461, 0.057963, 0.0663571, 0.073554, 0.0907848, 0.104758, 0.136537, 0.161266, 0.215558, 0.259721, 0.410088, 0.582536", \
          "0.0613303, 0.0643284, 0.0721772, 0.0818295, 0.0902575, 0.110426, 0.126829, 0.164275, 0.193682, 0.258241, 0.307791, 0.443654, 0.602406", \
          "0.0886885, 0.0922335, 0.101602, 0.113618, 0.124087, 0.149369, 0.170169, 0.217819, 0.255447, 0.339201, 0.403289, 0.543965, 0.679703", \
          "0.115032, 0.118912, 0.129339, 0.142944, 0.154998, 0.184294, 0.208558, 0.264333, 0.308542, 0.407579, 0.483918, 0.650197, 0.780468" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0062088, 0.00665744, 0.00790613, 0.00959585, 0.0112146, 0.0157417, 0.0201632, 0.0329081, 0.0455977, 0.0825431, 0.119495, 0.227155, 0.334834", \
          "0.00860498, 0.00914364, 0.0103748, 0.0120368, 0.0136562, 0.0182239, 0.0226908, 0.0354961, 0.0482087, 0.0851925, 0.122165, 0.22985, 0.337508", \
          "0.0117563, 0.0125985, 0.0147115, 0.0172122, 0.0192951, 0.0241021, 0.0285706, 0.0414237, 0.0541765, 0.0912072, 0.1282, 0.235911, 0.343586", \
          "0.0159997, 0.0173066, 0.0205912, 0.024525, 0.0278288, 0.0354858, 0.0415044, 0.0550813, 0.0678307, 0.104855, 0.141873, 0.249604, 0.357302", \
          "0.0192334, 0.0208957, 0.0251098, 0.0301878, 0.0344905, 0.0445496, 0.0524962, 0.0699998, 0.0834367, 0.120435, 0.157401, 0.265109, 0.372809", \
          "0.0217483, 0.0236895, 0.0286364, 0.0346263, 0.0397228, 0.0517152, 0.0612544, 0.0823386, 0.098386, 0.136086, 0.173042, 0.280691, 0.388326", \
          "0.0261377, 0.0285747, 0.0348181, 0.0424128, 0.0489124, 0.0643325, 0.0767311, 0.104434, 0.125622, 0.17137, 0.208466, 0.315973, 0.423527", \
          "0.029563, 0.0323956, 0.0396362, 0.0485038, 0.0561265, 0.0742621, 0.0889262, 0.121971, 0.147431, 0.202494, 0.243947, 0.351406, 0.458873", \
          "0.0355522, 0.0390559, 0.0480717, 0.059177, 0.0687607, 0.0917383, 0.110438, 0.15299, 0.186174, 0.258707, 0.313321, 0.431724, 0.539037", \
          "0.0402759, 0.0442903, 0.0546584, 0.0675167, 0.0786228, 0.105407, 0.127307, 0.177429, 0.216775, 0.303505, 0.369246, 0.509909, 0.619397", \
          "0.0486975, 0.053574, 0.0662486, 0.0820775, 0.0958945, 0.129353, 0.15692, 0.220455, 0.27075, 0.382936, 0.469031, 0.65451, 0.793167", \
          "0.055558, 0.061041, 0.075427, 0.093527, 0.10939, 0.14807, 0.180069, 0.254242, 0.31324, 0.445642, 0.548096, 0.770642, 0.937556" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00267839, 0.00316879, 0.00458848, 0.00667596, 0.00873825, 0.0147797, 0.0208234, 0.0384328, 0.0560331, 0.107406, 0.158863, 0.308704, 0.458626", \
          "0.00365481, 0.00394926, 0.00500054, 0.00677653, 0.00874579, 0.0147788, 0.0208242, 0.0384299, 0.0560456, 0.107435, 0.158845, 0.308717, 0.458575", \
          "0.006483, 0.0070037, 0.00828536, 0.0097876, 0.0110848, 0.0157659, 0.0211612, 0.0384382, 0.0560309, 0.107415, 0.158869, 0.308752, 0.458624", \
          "0.0111163, 0.0119321, 0.0139311, 0.0163139, 0.0183101, 0.0230225, 0.0269235, 0.0406986, 0.0566471, 0.10742, 0.158864, 0.308748, 0.458641", \
          "0.0153293, 0.0163854, 0.0190405, 0.022189, 0.0248004, 0.0308851, 0.0357467, 0.0475669, 0.0611732, 0.107862, 0.15887, 0.308752, 0.458595", \
          "0.0190318, 0.0203182, 0.0234955, 0.0272619, 0.0304048, 0.0377071, 0.0434882, 0.0565209, 0.0683001, 0.110794, 0.159245, 0.308766, 0.458647", \
          "0.0264905, 0.0281467, 0.0323018, 0.0372092, 0.0413183, 0.0508803, 0.0584596, 0.0752703, 0.0883234, 0.123903, 0.166515, 0.308781, 0.458674", \
          "0.0332094, 0.0351856, 0.0400936, 0.0459409, 0.0508733, 0.0623055, 0.0713616, 0.0914852, 0.106951, 0.142087, 0.179784, 0.31168, 0.458625", \
          "0.047041, 0.04955, 0.0559, 0.0634735, 0.069858, 0.0847363, 0.0965431, 0.122849, 0.143088, 0.187184, 0.221493, 0.333918, 0.466558", \
          "0.059946, 0.0628477, 0.0702417, 0.0791851, 0.0867758, 0.104481, 0.118561, 0.14997, 0.17418, 0.226863, 0.267068, 0.368821, 0.488868", \
          "0.0874749, 0.0909627, 0.100074, 0.111385, 0.121092, 0.143916, 0.162289, 0.203094, 0.234606, 0.303547, 0.35585, 0.469707, 0.569211", \
          "0.114025, 0.117853, 0.128093, 0.14121, 0.152444, 0.179442, 0.20115, 0.24983, 0.28733, 0.369664, 0.432266, 0.567487, 0.67132" \
          );
        }
      }
    }
  }
}
