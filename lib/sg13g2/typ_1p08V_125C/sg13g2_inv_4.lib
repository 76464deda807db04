/* grazespan_sg13g2_inv_4_typ_1p08V_125C: written by `graze liberty sg13g2 typ_1p08V_125C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_typ_1p08V_125C") {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_125C") {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_125C";
  voltage_map ("VDD", 1.08);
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
      capacitance : 0.0124906;
      rise_capacitance : 0.0124891;
      fall_capacitance : 0.012492;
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
          "0.0106681, 0.0117151, 0.0145375, 0.0183469, 0.0219923, 0.0323052, 0.0424555, 0.071825, 0.101111, 0.186453, 0.271847, 0.520661, 0.769454", \
          "0.013017, 0.0139802, 0.0167166, 0.0205323, 0.0242236, 0.0346474, 0.044866, 0.074327, 0.103651, 0.189039, 0.274447, 0.523269, 0.772068", \
          "0.0182138, 0.0194844, 0.0224311, 0.0261121, 0.0297569, 0.0402039, 0.0504797, 0.0800589, 0.109445, 0.194909, 0.28035, 0.529196, 0.778017", \
          "0.0242788, 0.026311, 0.031365, 0.0372927, 0.0422049, 0.0533737, 0.0636107, 0.0932238, 0.122661, 0.208212, 0.293702, 0.542615, 0.791437", \
          "0.0284793, 0.0311164, 0.0377354, 0.0455841, 0.0521253, 0.0671288, 0.0787905, 0.108332, 0.137766, 0.223343, 0.308842, 0.557782, 0.806623", \
          "0.0314994, 0.0345992, 0.042442, 0.0518229, 0.0596953, 0.0778554, 0.0920225, 0.123575, 0.152978, 0.238529, 0.324035, 0.572965, 0.821814", \
          "0.036225, 0.0401337, 0.0500982, 0.0621446, 0.0723699, 0.096273, 0.115102, 0.156296, 0.187525, 0.273001, 0.358459, 0.607342, 0.856161", \
          "0.0393909, 0.0439424, 0.0555575, 0.0696812, 0.0817384, 0.110184, 0.132816, 0.182652, 0.220286, 0.307615, 0.393035, 0.641834, 0.890583", \
          "0.0437769, 0.0494206, 0.0639231, 0.0816682, 0.0969279, 0.133331, 0.162687, 0.22835, 0.278406, 0.385605, 0.471435, 0.720036, 0.968683", \
          "0.0461143, 0.0526079, 0.0693164, 0.0898913, 0.107651, 0.15025, 0.184874, 0.263136, 0.323415, 0.453141, 0.54984, 0.798433, 1.04694", \
          "0.0477282, 0.0556641, 0.0761851, 0.101644, 0.123755, 0.177197, 0.221011, 0.321387, 0.399945, 0.571516, 0.700143, 0.97588, 1.22421", \
          "0.046713, 0.055691, 0.079123, 0.108352, 0.133834, 0.195706, 0.246699, 0.364365, 0.457268, 0.662582, 0.817935, 1.14796, 1.40181" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00664552, 0.00781374, 0.0112478, 0.0162396, 0.0212386, 0.0358234, 0.0504099, 0.0929159, 0.135422, 0.259438, 0.383582, 0.745321, 1.10703", \
          "0.00665957, 0.00782838, 0.0112488, 0.0162409, 0.0212371, 0.0358236, 0.0504067, 0.0929145, 0.135427, 0.259444, 0.383575, 0.745316, 1.10705", \
          "0.00986417, 0.0104997, 0.0127866, 0.0168424, 0.0213484, 0.0358202, 0.0504076, 0.0929196, 0.135427, 0.259436, 0.383582, 0.745319, 1.10703", \
          "0.0170483, 0.0182749, 0.0213629, 0.0248936, 0.0278356, 0.0387864, 0.051517, 0.0929217, 0.135422, 0.259446, 0.383587, 0.745321, 1.10702", \
          "0.023034, 0.0246923, 0.0287959, 0.0336211, 0.0376662, 0.0471136, 0.0576237, 0.0943452, 0.135435, 0.259439, 0.383582, 0.745305, 1.10705", \
          "0.0281768, 0.0301849, 0.0351426, 0.041006, 0.0458806, 0.0571946, 0.0663688, 0.0991039, 0.137194, 0.259453, 0.38358, 0.745317, 1.10703", \
          "0.0382483, 0.0408555, 0.0473732, 0.0551248, 0.0616075, 0.076518, 0.0882438, 0.116432, 0.148893, 0.26065, 0.383577, 0.74531, 1.10702", \
          "0.0471554, 0.0502188, 0.057974, 0.0672452, 0.0750319, 0.0930754, 0.107172, 0.138425, 0.166657, 0.2683, 0.384566, 0.745336, 1.10706", \
          "0.0651291, 0.0690134, 0.0789102, 0.0908738, 0.101015, 0.124737, 0.143481, 0.184563, 0.215934, 0.301216, 0.403209, 0.745354, 1.10708", \
          "0.0814393, 0.0859603, 0.0975764, 0.111629, 0.123642, 0.151941, 0.17444, 0.224045, 0.261675, 0.345988, 0.436592, 0.753209, 1.10709", \
          "0.115527, 0.121046, 0.135508, 0.153289, 0.168629, 0.205048, 0.234268, 0.299577, 0.349493, 0.456694, 0.538954, 0.809138, 1.12767", \
          "0.147705, 0.153988, 0.170444, 0.191058, 0.208955, 0.251779, 0.286389, 0.364329, 0.424338, 0.553721, 0.650829, 0.895605, 1.18399" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0101106, 0.0110074, 0.0134253, 0.0166839, 0.0197976, 0.0286023, 0.0372725, 0.0623591, 0.0873735, 0.160282, 0.233235, 0.445784, 0.658327", \
          "0.0124936, 0.0133444, 0.0157286, 0.0190246, 0.022196, 0.0311152, 0.0398394, 0.0650119, 0.0900588, 0.162999, 0.23597, 0.448537, 0.661074", \
          "0.0178181, 0.0189436, 0.021679, 0.0248814, 0.0280364, 0.0370156, 0.0458104, 0.0710723, 0.0961597, 0.169175, 0.242169, 0.454759, 0.667309", \
          "0.0248928, 0.0267086, 0.0312426, 0.0365586, 0.0409595, 0.0509226, 0.0596933, 0.0850217, 0.110162, 0.183189, 0.256187, 0.468813, 0.68139", \
          "0.0302557, 0.0326486, 0.038645, 0.0457364, 0.0516353, 0.0651267, 0.0755896, 0.100993, 0.126131, 0.199191, 0.272169, 0.484725, 0.697329", \
          "0.034411, 0.0372616, 0.04443, 0.0529642, 0.0601027, 0.0765123, 0.0892636, 0.117126, 0.142215, 0.215262, 0.288232, 0.500705, 0.713243", \
          "0.0416379, 0.0452749, 0.0545157, 0.0656349, 0.0750103, 0.0967879, 0.113855, 0.150983, 0.178815, 0.251682, 0.324628, 0.537045, 0.749389", \
          "0.0472703, 0.0515229, 0.0623961, 0.0755466, 0.086705, 0.112819, 0.133443, 0.178567, 0.212452, 0.288302, 0.361148, 0.573479, 0.785808", \
          "0.0571613, 0.0624863, 0.0761961, 0.0929235, 0.107226, 0.141059, 0.168095, 0.228037, 0.273417, 0.36994, 0.444121, 0.656092, 0.868277", \
          "0.0648812, 0.0710741, 0.0870164, 0.10654, 0.12331, 0.163208, 0.195363, 0.26728, 0.322213, 0.439561, 0.526443, 0.738939, 0.950929", \
          "0.0786895, 0.0863445, 0.106069, 0.130465, 0.151548, 0.202122, 0.243277, 0.336597, 0.40885, 0.565194, 0.681576, 0.926979, 1.13828", \
          "0.089832, 0.098562, 0.121173, 0.149326, 0.173733, 0.232671, 0.280925, 0.391143, 0.477251, 0.665469, 0.806658, 1.10445, 1.32647" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00519753, 0.00615584, 0.00892483, 0.0129627, 0.0170076, 0.0288001, 0.0406025, 0.0749844, 0.10936, 0.209668, 0.31009, 0.60268, 0.895233", \
          "0.00519384, 0.00615298, 0.00892476, 0.0129679, 0.0170086, 0.0288043, 0.0405968, 0.0749791, 0.109368, 0.209681, 0.310087, 0.602684, 0.895243", \
          "0.00814647, 0.00861426, 0.0104063, 0.0136005, 0.0171843, 0.0288073, 0.0406034, 0.0749864, 0.109362, 0.209679, 0.310086, 0.602683, 0.895281", \
          "0.014554, 0.0155891, 0.0181554, 0.0211509, 0.0235241, 0.031903, 0.0419192, 0.0749909, 0.109364, 0.209683, 0.310077, 0.602687, 0.895281", \
          "0.0204352, 0.0218608, 0.0253156, 0.0293251, 0.0326332, 0.0402221, 0.0481207, 0.0767979, 0.109444, 0.20968, 0.310102, 0.602683, 0.89527", \
          "0.0255813, 0.0273066, 0.0315688, 0.0364792, 0.0405142, 0.0497184, 0.0569506, 0.081831, 0.111734, 0.209691, 0.310087, 0.602696, 0.895269", \
          "0.0356623, 0.0380229, 0.0437677, 0.0504356, 0.0558879, 0.0682424, 0.0777999, 0.0995219, 0.124085, 0.211679, 0.3101, 0.602689, 0.895262", \
          "0.044614, 0.0474571, 0.0544312, 0.062552, 0.0692512, 0.0843743, 0.0960086, 0.1213, 0.142286, 0.220339, 0.312083, 0.602695, 0.895307", \
          "0.0626976, 0.0664388, 0.0755964, 0.0864065, 0.0953685, 0.115787, 0.131511, 0.165353, 0.190707, 0.254654, 0.332972, 0.603184, 0.895281", \
          "0.079203, 0.0835296, 0.0945002, 0.107457, 0.118268, 0.14308, 0.162294, 0.203665, 0.234449, 0.300642, 0.367758, 0.614137, 0.895398", \
          "0.11356, 0.119049, 0.132986, 0.149761, 0.16396, 0.196765, 0.222447, 0.278238, 0.319801, 0.407457, 0.472829, 0.674487, 0.922463", \
          "0.146035, 0.152236, 0.168398, 0.188143, 0.204967, 0.244222, 0.275222, 0.343011, 0.393822, 0.500796, 0.579588, 0.763925, 0.983291" \
          );
        }
      }
    }
  }
}
