/* grazespan_sg13g2_nand2_1_slow_1p08V_125C: written by `graze liberty sg13g2 slow_1p08V_125C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_slow_1p08V_125C") {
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
  operating_conditions ("slow_1p08V_125C") {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : "slow_1p08V_125C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    cell_footprint : "nand2";
    pin ("A") {
      direction : input;
      capacitance : 0.00355689;
      rise_capacitance : 0.00355694;
      fall_capacitance : 0.00355685;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00344716;
      rise_capacitance : 0.00349612;
      fall_capacitance : 0.0033982;
    }
    pin ("Y") {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0233888, 0.0264311, 0.033158, 0.0480855, 0.0649645, 0.0817713, 0.120152, 0.158533, 0.246333, 0.334163, 0.736315", \
          "0.0257159, 0.0288396, 0.0356963, 0.050803, 0.0677781, 0.0846345, 0.123071, 0.161481, 0.249314, 0.337156, 0.739305", \
          "0.0315144, 0.0346398, 0.0415827, 0.0568699, 0.073968, 0.0909139, 0.129458, 0.167922, 0.255817, 0.343689, 0.745893", \
          "0.045291, 0.0487193, 0.055536, 0.0708603, 0.0880827, 0.10512, 0.143806, 0.182361, 0.270357, 0.35829, 0.760567", \
          "0.0659481, 0.0717963, 0.0831271, 0.102965, 0.120623, 0.137683, 0.176478, 0.215111, 0.303238, 0.391213, 0.793665", \
          "0.0932878, 0.102945, 0.12177, 0.154879, 0.183845, 0.207573, 0.251018, 0.289685, 0.37787, 0.465913, 0.868377", \
          "0.126425, 0.141632, 0.17177, 0.225927, 0.274002, 0.313557, 0.385898, 0.443631, 0.547289, 0.635535, 1.03791", \
          "0.147808, 0.167339, 0.206349, 0.277454, 0.341518, 0.394732, 0.49274, 0.571138, 0.711557, 0.822052, 1.22997", \
          "0.161804, 0.184728, 0.230718, 0.315193, 0.392045, 0.456398, 0.575802, 0.67183, 0.844115, 0.979521, 1.42221" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0191938, 0.0231749, 0.0323095, 0.0532242, 0.0771918, 0.101159, 0.156008, 0.21093, 0.336628, 0.462418, 1.03835", \
          "0.0191955, 0.0231759, 0.0323062, 0.0532249, 0.0771922, 0.101152, 0.156011, 0.210929, 0.336626, 0.4624, 1.03829", \
          "0.0191961, 0.0231757, 0.0323118, 0.0532256, 0.0771949, 0.101161, 0.156017, 0.210918, 0.336641, 0.462418, 1.03833", \
          "0.0240035, 0.0267693, 0.0340494, 0.053236, 0.0771977, 0.101157, 0.156012, 0.210928, 0.336645, 0.462403, 1.03836", \
          "0.0417599, 0.0448964, 0.0511859, 0.0641946, 0.0828737, 0.103774, 0.156028, 0.210938, 0.336652, 0.462422, 1.03837", \
          "0.0721203, 0.0773222, 0.0873862, 0.105249, 0.121493, 0.135806, 0.175216, 0.220829, 0.337517, 0.462424, 1.03839", \
          "0.122824, 0.131683, 0.148939, 0.178978, 0.205067, 0.226504, 0.266494, 0.299914, 0.386855, 0.489194, 1.03843", \
          "0.168662, 0.180501, 0.203856, 0.245193, 0.281143, 0.310363, 0.363569, 0.406502, 0.486517, 0.568746, 1.05348", \
          "0.209066, 0.223321, 0.251481, 0.302087, 0.346586, 0.382819, 0.448408, 0.500581, 0.595443, 0.673158, 1.10233" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0376037, 0.0422602, 0.0526423, 0.0758697, 0.102226, 0.12849, 0.188498, 0.24852, 0.385857, 0.523228, 1.15233", \
          "0.0387241, 0.0435096, 0.0541069, 0.0776087, 0.104106, 0.130456, 0.190555, 0.25062, 0.388002, 0.525395, 1.15453", \
          "0.0429429, 0.0477813, 0.0585605, 0.0823843, 0.10909, 0.135559, 0.195832, 0.255992, 0.393473, 0.530908, 1.16012", \
          "0.0548686, 0.0595699, 0.0702436, 0.0941891, 0.121116, 0.147761, 0.208246, 0.268501, 0.406157, 0.543679, 1.17304", \
          "0.0783647, 0.0850479, 0.0983575, 0.122921, 0.149697, 0.176358, 0.237022, 0.297453, 0.435257, 0.572807, 1.20234", \
          "0.111475, 0.121911, 0.142651, 0.180328, 0.214575, 0.243599, 0.303764, 0.36403, 0.50185, 0.639524, 1.26887", \
          "0.157343, 0.173291, 0.205264, 0.263954, 0.317389, 0.362323, 0.44688, 0.516701, 0.654936, 0.792049, 1.42099", \
          "0.192949, 0.213136, 0.253859, 0.329409, 0.39885, 0.457525, 0.568004, 0.658734, 0.826896, 0.96671, 1.59373", \
          "0.22111, 0.244639, 0.292212, 0.381008, 0.463222, 0.533038, 0.66505, 0.773591, 0.974084, 1.13716, 1.76756" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0282586, 0.0340326, 0.0472635, 0.0775027, 0.112135, 0.146759, 0.225988, 0.305299, 0.486852, 0.668489, 1.50035", \
          "0.0282579, 0.0340342, 0.0472629, 0.0775013, 0.112137, 0.146758, 0.225986, 0.305294, 0.486856, 0.66849, 1.50034", \
          "0.0282598, 0.0340371, 0.0472643, 0.077507, 0.112135, 0.146761, 0.225983, 0.305295, 0.486853, 0.668489, 1.50033", \
          "0.0299236, 0.0349138, 0.0472318, 0.0775037, 0.112136, 0.146762, 0.225989, 0.305308, 0.486846, 0.668494, 1.50037", \
          "0.0458629, 0.0502724, 0.0587368, 0.0824267, 0.113487, 0.146753, 0.225996, 0.30531, 0.486865, 0.66848, 1.50035", \
          "0.0755129, 0.0818938, 0.0945324, 0.117994, 0.140832, 0.166468, 0.23344, 0.307121, 0.486868, 0.668512, 1.50038", \
          "0.125665, 0.135858, 0.155913, 0.191571, 0.223635, 0.250911, 0.304375, 0.359886, 0.508847, 0.674911, 1.50037", \
          "0.170849, 0.18428, 0.210763, 0.258101, 0.30021, 0.335296, 0.401613, 0.457694, 0.580571, 0.723783, 1.50042", \
          "0.210613, 0.22652, 0.258211, 0.315276, 0.366211, 0.408473, 0.487321, 0.552385, 0.67694, 0.801445, 1.5168" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0291623, 0.0321944, 0.0389784, 0.0541194, 0.0711953, 0.0881506, 0.126752, 0.165277, 0.253275, 0.341218, 0.743633", \
          "0.0315991, 0.0346619, 0.0414904, 0.0566964, 0.0738067, 0.090782, 0.129407, 0.167941, 0.255954, 0.343895, 0.746341", \
          "0.0374929, 0.0405983, 0.0475135, 0.0628158, 0.0799945, 0.0970107, 0.135689, 0.174248, 0.262293, 0.350254, 0.752706", \
          "0.0516135, 0.0546875, 0.0616164, 0.077022, 0.0942797, 0.111347, 0.150108, 0.188713, 0.276819, 0.364808, 0.767316", \
          "0.0780291, 0.0827517, 0.0922734, 0.109792, 0.127086, 0.144192, 0.183012, 0.221657, 0.309816, 0.397834, 0.800395", \
          "0.114925, 0.122704, 0.138446, 0.167521, 0.193991, 0.216177, 0.257863, 0.296553, 0.384717, 0.472739, 0.875219", \
          "0.162535, 0.175007, 0.200503, 0.248288, 0.292191, 0.329072, 0.397808, 0.45348, 0.55458, 0.642707, 1.04501", \
          "0.195348, 0.21157, 0.244854, 0.308003, 0.366729, 0.416435, 0.509547, 0.585097, 0.721888, 0.830479, 1.23722", \
          "0.218431, 0.237534, 0.277018, 0.352396, 0.423094, 0.483324, 0.596831, 0.689362, 0.857161, 0.990137, 1.42964" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0251363, 0.0291535, 0.0383508, 0.0593695, 0.0834247, 0.107462, 0.162442, 0.217443, 0.34331, 0.469199, 1.04549", \
          "0.0251371, 0.0291522, 0.0383514, 0.0593682, 0.083423, 0.107465, 0.162441, 0.217443, 0.343305, 0.46921, 1.04557", \
          "0.0251313, 0.0291526, 0.0383537, 0.0593672, 0.0834287, 0.107464, 0.162446, 0.217444, 0.343323, 0.469178, 1.04555", \
          "0.0272705, 0.0307139, 0.0390087, 0.059396, 0.0834252, 0.107462, 0.162446, 0.217443, 0.343328, 0.469209, 1.04551", \
          "0.0432193, 0.0463266, 0.0524375, 0.0676462, 0.0876579, 0.109293, 0.162481, 0.217456, 0.343333, 0.469204, 1.04554", \
          "0.0741447, 0.0791078, 0.0889035, 0.106622, 0.122853, 0.138284, 0.179538, 0.226228, 0.343982, 0.469192, 1.04558", \
          "0.126575, 0.135063, 0.151666, 0.180964, 0.206713, 0.22803, 0.268037, 0.30204, 0.39111, 0.494652, 1.04558", \
          "0.172853, 0.184482, 0.207415, 0.247931, 0.283387, 0.312305, 0.365227, 0.408118, 0.488611, 0.572443, 1.06004", \
          "0.212503, 0.226767, 0.254977, 0.305208, 0.349207, 0.385178, 0.450335, 0.502368, 0.597239, 0.675299, 1.10808" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0446933, 0.0492159, 0.059426, 0.0824962, 0.10878, 0.135012, 0.194982, 0.254988, 0.392303, 0.52967, 1.15876", \
          "0.0469257, 0.05154, 0.0619033, 0.0851492, 0.111526, 0.137813, 0.197838, 0.257868, 0.395216, 0.532597, 1.1617", \
          "0.05262, 0.0573062, 0.0678199, 0.0913039, 0.117841, 0.144222, 0.204372, 0.264463, 0.401874, 0.539289, 1.16845", \
          "0.0657896, 0.0704548, 0.0810021, 0.104681, 0.131402, 0.157902, 0.218235, 0.278441, 0.415987, 0.553463, 1.18272", \
          "0.0920089, 0.0975524, 0.109227, 0.132945, 0.159739, 0.186358, 0.246913, 0.307267, 0.445054, 0.582654, 1.21212", \
          "0.131599, 0.140031, 0.157175, 0.189819, 0.221426, 0.249686, 0.310443, 0.370967, 0.509022, 0.646836, 1.27695", \
          "0.18414, 0.198337, 0.226683, 0.278533, 0.325967, 0.36645, 0.445124, 0.513283, 0.653413, 0.791516, 1.42206", \
          "0.221902, 0.240985, 0.279164, 0.348863, 0.412036, 0.465125, 0.565581, 0.649759, 0.812652, 0.954845, 1.58612", \
          "0.251894, 0.274656, 0.320359, 0.404387, 0.480809, 0.544934, 0.665341, 0.764715, 0.952613, 1.11216, 1.75026" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0282594, 0.034036, 0.047263, 0.0775039, 0.112135, 0.146759, 0.225988, 0.305303, 0.486839, 0.668467, 1.50037", \
          "0.0282635, 0.0340353, 0.0472621, 0.0775039, 0.112137, 0.14676, 0.225991, 0.305303, 0.486856, 0.668473, 1.50037", \
          "0.0282677, 0.0340406, 0.0472661, 0.0775025, 0.112138, 0.146757, 0.225987, 0.305304, 0.48685, 0.668488, 1.50036", \
          "0.0283237, 0.0340675, 0.0472695, 0.0775068, 0.112134, 0.146764, 0.225989, 0.305304, 0.48685, 0.668489, 1.50037", \
          "0.035906, 0.0405199, 0.051719, 0.0791743, 0.112311, 0.14677, 0.225988, 0.305315, 0.486852, 0.668497, 1.50038", \
          "0.0579101, 0.0637164, 0.0760194, 0.101377, 0.128692, 0.158062, 0.230187, 0.306231, 0.486876, 0.668507, 1.50036", \
          "0.105432, 0.113245, 0.129251, 0.160037, 0.190564, 0.218731, 0.279235, 0.342207, 0.501904, 0.673118, 1.50042", \
          "0.153379, 0.163052, 0.182858, 0.220345, 0.255968, 0.28772, 0.353121, 0.414101, 0.553232, 0.707881, 1.50058", \
          "0.195745, 0.207103, 0.230455, 0.274473, 0.315704, 0.35153, 0.423133, 0.487722, 0.625047, 0.764494, 1.51337" \
          );
        }
      }
    }
  }
}
