/* grazespan_sg13g2_nand2_1_typ_1p20V_25C: written by `graze liberty sg13g2 typ_1p20V_25C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_typ_1p20V_25C") {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_25C") {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_25C";
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    cell_footprint : "nand2";
    pin ("A") {
      direction : input;
      capacitance : 0.00374898;
      rise_capacitance : 0.0037484;
      fall_capacitance : 0.00374956;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00364629;
      rise_capacitance : 0.00369243;
      fall_capacitance : 0.00360016;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0153823, 0.0174001, 0.0217985, 0.0314391, 0.0530147, 0.0775419, 0.102051, 0.158098, 0.214167, 0.47087", \
          "0.0176681, 0.0196969, 0.0241629, 0.0339404, 0.0556608, 0.080247, 0.104785, 0.160874, 0.216941, 0.473658", \
          "0.0234592, 0.0254243, 0.0298482, 0.0396884, 0.0615722, 0.0862525, 0.110845, 0.167001, 0.223105, 0.479857", \
          "0.0335993, 0.0366831, 0.0426773, 0.0531862, 0.075108, 0.0998826, 0.124545, 0.180777, 0.23693, 0.493771", \
          "0.0467087, 0.0516648, 0.06136, 0.0785265, 0.106203, 0.131109, 0.155799, 0.212108, 0.268296, 0.525251", \
          "0.062765, 0.0704195, 0.0856046, 0.113053, 0.157913, 0.195419, 0.22568, 0.28331, 0.339537, 0.596476", \
          "0.0733787, 0.0831372, 0.102607, 0.138229, 0.19755, 0.247666, 0.288112, 0.361389, 0.420289, 0.677208", \
          "0.080475, 0.0918919, 0.114751, 0.156841, 0.227719, 0.288264, 0.337327, 0.426292, 0.497072, 0.758144", \
          "0.0900835, 0.10442, 0.133276, 0.186777, 0.278118, 0.357423, 0.422457, 0.541164, 0.635711, 0.940967", \
          "0.094869, 0.111492, 0.145054, 0.207574, 0.315099, 0.40929, 0.487092, 0.630369, 0.745038, 1.11408" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0120987, 0.014667, 0.0205777, 0.0341123, 0.0651313, 0.100619, 0.13617, 0.217519, 0.298916, 0.671654", \
          "0.0120936, 0.0146711, 0.0205809, 0.0341152, 0.0651245, 0.100622, 0.136167, 0.217511, 0.29891, 0.671607", \
          "0.0131511, 0.0152641, 0.0206045, 0.0341163, 0.0651349, 0.100614, 0.136163, 0.217497, 0.298904, 0.671582", \
          "0.0213242, 0.0231668, 0.026585, 0.0367867, 0.0652057, 0.100633, 0.136175, 0.217493, 0.298923, 0.671591", \
          "0.0355493, 0.0384354, 0.0441064, 0.0543973, 0.0753838, 0.104852, 0.137439, 0.217539, 0.29893, 0.671709", \
          "0.0590143, 0.0637438, 0.072998, 0.0894404, 0.116275, 0.139723, 0.164138, 0.229695, 0.303028, 0.671739", \
          "0.0801132, 0.0863037, 0.0985689, 0.120579, 0.156261, 0.186324, 0.211261, 0.26526, 0.328351, 0.672111", \
          "0.0985938, 0.105976, 0.120614, 0.147147, 0.190557, 0.226838, 0.25638, 0.31156, 0.366577, 0.682064", \
          "0.13538, 0.144893, 0.163895, 0.198563, 0.256207, 0.304804, 0.344049, 0.415419, 0.473472, 0.740653", \
          "0.168446, 0.179716, 0.202131, 0.243354, 0.312456, 0.371344, 0.419069, 0.505412, 0.574426, 0.827752" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.023049, 0.0259386, 0.0323109, 0.0464215, 0.0781803, 0.11433, 0.150468, 0.233136, 0.315816, 0.694435", \
          "0.024527, 0.0274763, 0.0339896, 0.0483166, 0.0802775, 0.116516, 0.152698, 0.235413, 0.318115, 0.696768", \
          "0.0292706, 0.0321768, 0.0387007, 0.0531719, 0.0853882, 0.121778, 0.158045, 0.240849, 0.323602, 0.702322", \
          "0.0404547, 0.0439807, 0.0508345, 0.0651539, 0.0974654, 0.133973, 0.170329, 0.253295, 0.336115, 0.714966", \
          "0.056539, 0.0619203, 0.0726335, 0.0921773, 0.125986, 0.162416, 0.198784, 0.281754, 0.364613, 0.743671", \
          "0.0789612, 0.0870631, 0.103325, 0.133283, 0.183794, 0.227637, 0.264615, 0.347265, 0.430005, 0.808687", \
          "0.0966327, 0.106814, 0.127355, 0.165585, 0.230821, 0.28745, 0.334271, 0.422406, 0.504782, 0.882957", \
          "0.110772, 0.122583, 0.146472, 0.191157, 0.268144, 0.335426, 0.391029, 0.494582, 0.580208, 0.957599", \
          "0.136229, 0.150901, 0.180734, 0.236738, 0.33431, 0.420712, 0.492627, 0.626486, 0.735719, 1.12728", \
          "0.156786, 0.17378, 0.20822, 0.273189, 0.386851, 0.488275, 0.57325, 0.732207, 0.86201, 1.29827" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0167632, 0.0202666, 0.0282944, 0.04664, 0.0886487, 0.136711, 0.184803, 0.294935, 0.40509, 0.909732", \
          "0.0167652, 0.0202686, 0.0282903, 0.0466388, 0.0886486, 0.136712, 0.184813, 0.294946, 0.405085, 0.909733", \
          "0.0167415, 0.0202595, 0.0282937, 0.0466422, 0.0886501, 0.136706, 0.184822, 0.294942, 0.405125, 0.909652", \
          "0.0228899, 0.0251956, 0.0312545, 0.0472911, 0.0886555, 0.136714, 0.184828, 0.294952, 0.405129, 0.909683", \
          "0.0367351, 0.0402209, 0.0472198, 0.0602002, 0.093364, 0.137482, 0.184839, 0.294962, 0.405132, 0.909745", \
          "0.0596257, 0.0649756, 0.075532, 0.0946576, 0.127552, 0.16109, 0.199502, 0.298238, 0.40517, 0.909698", \
          "0.0801605, 0.0870272, 0.100696, 0.125506, 0.166936, 0.203676, 0.236164, 0.320917, 0.416783, 0.9098", \
          "0.0981801, 0.106278, 0.122373, 0.151838, 0.201054, 0.243766, 0.27985, 0.355933, 0.442339, 0.910086", \
          "0.134265, 0.144533, 0.165034, 0.202655, 0.26646, 0.321503, 0.366931, 0.452924, 0.527544, 0.938028", \
          "0.166878, 0.178819, 0.202812, 0.247001, 0.322381, 0.387932, 0.441891, 0.542396, 0.626025, 0.996682" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0192837, 0.0212391, 0.0255997, 0.0352922, 0.0570306, 0.0816727, 0.106253, 0.162411, 0.218531, 0.47534", \
          "0.0216333, 0.023616, 0.0280259, 0.0377871, 0.0595856, 0.084252, 0.108847, 0.165029, 0.221158, 0.477978", \
          "0.0273909, 0.0293824, 0.0338243, 0.0436562, 0.0655555, 0.0902756, 0.114897, 0.171108, 0.22725, 0.484108", \
          "0.0398764, 0.0423809, 0.0474433, 0.057305, 0.0792592, 0.104033, 0.12869, 0.184949, 0.241121, 0.498028", \
          "0.0577836, 0.0617874, 0.0699196, 0.0850428, 0.110653, 0.135469, 0.160144, 0.216424, 0.272589, 0.529537", \
          "0.0810923, 0.0873603, 0.100214, 0.124448, 0.165872, 0.201561, 0.230786, 0.287881, 0.34406, 0.600862", \
          "0.097524, 0.105556, 0.122141, 0.153763, 0.208629, 0.256276, 0.295276, 0.366743, 0.424988, 0.681767", \
          "0.109317, 0.118776, 0.138275, 0.175733, 0.241423, 0.299001, 0.346313, 0.433003, 0.502557, 0.762788", \
          "0.127641, 0.139523, 0.16424, 0.211926, 0.296727, 0.372243, 0.434941, 0.550548, 0.643408, 0.945782", \
          "0.139789, 0.153598, 0.182294, 0.238059, 0.337885, 0.427563, 0.502598, 0.642099, 0.754693, 1.11977" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0162348, 0.0188252, 0.024768, 0.0383655, 0.0694887, 0.105058, 0.140649, 0.222074, 0.303502, 0.676471", \
          "0.0162358, 0.0188278, 0.0247724, 0.0383636, 0.0694876, 0.105051, 0.140647, 0.222062, 0.303544, 0.676472", \
          "0.0164308, 0.0188783, 0.0247783, 0.0383777, 0.0694878, 0.105045, 0.140629, 0.222079, 0.303489, 0.676406", \
          "0.0226949, 0.0244323, 0.0288302, 0.040167, 0.0695092, 0.10506, 0.140657, 0.222062, 0.303517, 0.676487", \
          "0.037623, 0.0403384, 0.0457981, 0.0558734, 0.0783205, 0.108635, 0.141644, 0.222096, 0.30351, 0.676403", \
          "0.0623894, 0.06685, 0.0756394, 0.0915085, 0.11796, 0.141653, 0.166902, 0.233466, 0.307342, 0.67646", \
          "0.0840968, 0.0900623, 0.10191, 0.123286, 0.158261, 0.188133, 0.212962, 0.268122, 0.331861, 0.676875", \
          "0.102592, 0.109813, 0.124171, 0.150216, 0.192924, 0.228844, 0.258188, 0.313512, 0.369346, 0.686456", \
          "0.138274, 0.147837, 0.166855, 0.201566, 0.258943, 0.307204, 0.346147, 0.417313, 0.475308, 0.744252", \
          "0.169411, 0.180847, 0.203685, 0.245376, 0.314957, 0.3738, 0.421379, 0.507411, 0.576375, 0.830695" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0277245, 0.0305021, 0.0367233, 0.0506898, 0.0823573, 0.118471, 0.154593, 0.237246, 0.319916, 0.698527", \
          "0.0299843, 0.0328212, 0.0391586, 0.0532803, 0.085083, 0.121256, 0.157408, 0.240094, 0.32278, 0.701423", \
          "0.0355323, 0.0383826, 0.0447809, 0.0590533, 0.0910675, 0.127355, 0.163564, 0.246309, 0.329037, 0.707713", \
          "0.047315, 0.0502724, 0.0566503, 0.0709529, 0.103133, 0.139566, 0.175867, 0.258742, 0.341522, 0.720308", \
          "0.0655266, 0.0698306, 0.0787047, 0.0960721, 0.129368, 0.165929, 0.202359, 0.285458, 0.368407, 0.747413", \
          "0.090103, 0.0970339, 0.110977, 0.136865, 0.182206, 0.224366, 0.261875, 0.345184, 0.428267, 0.807828", \
          "0.10748, 0.116765, 0.135362, 0.169562, 0.227729, 0.279494, 0.324021, 0.412747, 0.496, 0.875766", \
          "0.120869, 0.131966, 0.154242, 0.19527, 0.264734, 0.325499, 0.376758, 0.476491, 0.563685, 0.943778", \
          "0.14602, 0.160037, 0.188376, 0.241113, 0.331173, 0.409679, 0.474854, 0.59806, 0.702135, 1.09751", \
          "0.167574, 0.183815, 0.216732, 0.278363, 0.384535, 0.477628, 0.554883, 0.699478, 0.819531, 1.25109" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0167585, 0.0202623, 0.028294, 0.0466401, 0.0886423, 0.136708, 0.184822, 0.294944, 0.405093, 0.909712", \
          "0.0167666, 0.0202668, 0.0282891, 0.0466357, 0.08865, 0.136709, 0.184814, 0.294924, 0.405091, 0.909699", \
          "0.0167674, 0.020274, 0.028297, 0.0466452, 0.0886442, 0.136714, 0.184812, 0.294939, 0.405094, 0.909698", \
          "0.0187605, 0.0218325, 0.0291347, 0.0466958, 0.0886475, 0.136706, 0.184826, 0.294946, 0.405129, 0.909729", \
          "0.0283698, 0.0317161, 0.0389205, 0.0539857, 0.0912231, 0.137109, 0.184821, 0.294938, 0.405094, 0.909746", \
          "0.0491919, 0.0534158, 0.0622007, 0.079642, 0.114504, 0.152952, 0.194814, 0.297492, 0.405204, 0.909753", \
          "0.0708554, 0.075898, 0.0863328, 0.106635, 0.144943, 0.183846, 0.220984, 0.313595, 0.414067, 0.909786", \
          "0.090611, 0.0963536, 0.10825, 0.131247, 0.173567, 0.214888, 0.253329, 0.338957, 0.432527, 0.910515", \
          "0.128854, 0.136076, 0.151113, 0.18009, 0.23175, 0.279633, 0.322287, 0.411392, 0.495564, 0.932381", \
          "0.160956, 0.169553, 0.187588, 0.222101, 0.282859, 0.337863, 0.385438, 0.481458, 0.569422, 0.975977" \
          );
        }
      }
    }
  }
}
