/* grazespan_sg13g2_nand2_1_typ_1p20V_m40C: written by `graze liberty sg13g2 typ_1p20V_m40C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_typ_1p20V_m40C") {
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
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_m40C") {
    process : 1;
    temperature : -40;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_m40C";
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    cell_footprint : "nand2";
    pin ("A") {
      direction : input;
      capacitance : 0.0037627;
      rise_capacitance : 0.00376215;
      fall_capacitance : 0.00376326;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00365183;
      rise_capacitance : 0.00370416;
      fall_capacitance : 0.00359949;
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
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.014772, 0.0166808, 0.0208473, 0.0299726, 0.0402237, 0.0504075, 0.0736381, 0.0968527, 0.149937, 0.203037, 0.446182", \
          "0.0172, 0.0191251, 0.0233594, 0.0326138, 0.0429493, 0.0531804, 0.0764655, 0.0997049, 0.152838, 0.205939, 0.449125", \
          "0.0232824, 0.0251478, 0.029345, 0.0386672, 0.049092, 0.059393, 0.0827667, 0.106066, 0.159248, 0.212394, 0.455614", \
          "0.0341537, 0.0371079, 0.0428219, 0.0528023, 0.0632398, 0.0735773, 0.0970507, 0.120402, 0.173677, 0.226886, 0.470198", \
          "0.0488613, 0.053742, 0.0631845, 0.0797016, 0.0941675, 0.106076, 0.129686, 0.153088, 0.206423, 0.259665, 0.503104", \
          "0.067333, 0.0751847, 0.0905708, 0.117812, 0.141733, 0.161353, 0.197294, 0.226136, 0.280821, 0.334098, 0.577497", \
          "0.079738, 0.0899405, 0.110096, 0.146323, 0.178513, 0.20503, 0.253626, 0.292479, 0.362442, 0.418387, 0.66186", \
          "0.088192, 0.100252, 0.124191, 0.167597, 0.206556, 0.238847, 0.298245, 0.345788, 0.431219, 0.498725, 0.746326", \
          "0.100085, 0.115425, 0.146055, 0.202186, 0.253261, 0.296052, 0.375654, 0.439817, 0.555244, 0.646198, 0.937119", \
          "0.106548, 0.124439, 0.160357, 0.226572, 0.287252, 0.338445, 0.434428, 0.512403, 0.653402, 0.764709, 1.11824" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0113382, 0.0137596, 0.0193158, 0.0320622, 0.0466612, 0.0612616, 0.0946714, 0.128131, 0.20471, 0.281319, 0.632181", \
          "0.011341, 0.0137526, 0.0193214, 0.0320611, 0.0466625, 0.0612467, 0.0946756, 0.128113, 0.2047, 0.281325, 0.632186", \
          "0.0123178, 0.0143134, 0.0193542, 0.0320659, 0.0466652, 0.0612615, 0.0946704, 0.128109, 0.20472, 0.281298, 0.632205", \
          "0.0201257, 0.0218301, 0.0250348, 0.0345961, 0.0474709, 0.0613214, 0.0946702, 0.128117, 0.204705, 0.28134, 0.632236", \
          "0.0343454, 0.0369727, 0.0421402, 0.0516148, 0.0606747, 0.071103, 0.098679, 0.129335, 0.204692, 0.281353, 0.632226", \
          "0.0583361, 0.0628155, 0.0714666, 0.0865038, 0.0997731, 0.110977, 0.132497, 0.155119, 0.216424, 0.285319, 0.63227", \
          "0.07962, 0.0857118, 0.0975759, 0.11825, 0.136144, 0.150837, 0.178243, 0.201083, 0.250949, 0.30978, 0.632646", \
          "0.0980478, 0.105438, 0.119903, 0.145441, 0.167574, 0.185581, 0.218588, 0.245507, 0.296099, 0.34687, 0.642515", \
          "0.134292, 0.144008, 0.163202, 0.197585, 0.227928, 0.252697, 0.297597, 0.333275, 0.39822, 0.451351, 0.699006", \
          "0.166528, 0.177971, 0.200965, 0.24247, 0.27957, 0.310082, 0.365605, 0.409514, 0.488092, 0.550855, 0.783688" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0228284, 0.0256737, 0.0319381, 0.0457992, 0.0614422, 0.0770086, 0.112533, 0.148051, 0.229295, 0.310559, 0.682687", \
          "0.0244903, 0.0273963, 0.0338071, 0.0478843, 0.0636546, 0.0792916, 0.114903, 0.150463, 0.231753, 0.313037, 0.685195", \
          "0.0296174, 0.0324853, 0.0389115, 0.0531431, 0.0690663, 0.0848184, 0.120576, 0.156217, 0.237602, 0.318931, 0.691156", \
          "0.0418782, 0.0452728, 0.0518434, 0.0659672, 0.0819411, 0.0977581, 0.13365, 0.169413, 0.250952, 0.332369, 0.704718", \
          "0.0603935, 0.065735, 0.0762498, 0.0952175, 0.112404, 0.12812, 0.163993, 0.199775, 0.281369, 0.362868, 0.73544", \
          "0.0865425, 0.094979, 0.11169, 0.141748, 0.168702, 0.191246, 0.233671, 0.269703, 0.351113, 0.432521, 0.804953", \
          "0.106923, 0.117804, 0.139517, 0.179042, 0.214651, 0.244356, 0.299828, 0.345266, 0.430815, 0.511989, 0.884038", \
          "0.123159, 0.135927, 0.16154, 0.208595, 0.25135, 0.287119, 0.353875, 0.408308, 0.508723, 0.591938, 0.963503", \
          "0.152395, 0.16846, 0.200833, 0.261023, 0.316511, 0.363401, 0.451439, 0.523236, 0.654787, 0.760986, 1.14373", \
          "0.176014, 0.194668, 0.232411, 0.302806, 0.368227, 0.423922, 0.529269, 0.615657, 0.774039, 0.901361, 1.32493" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0161822, 0.0195943, 0.027405, 0.0452709, 0.0657222, 0.0861669, 0.132958, 0.179795, 0.28699, 0.394265, 0.885501", \
          "0.0161868, 0.0195904, 0.0274044, 0.0452666, 0.0657227, 0.0861674, 0.132951, 0.179795, 0.286997, 0.394251, 0.885492", \
          "0.0161703, 0.019586, 0.0274119, 0.0452666, 0.0657255, 0.0861727, 0.13295, 0.1798, 0.286992, 0.39427, 0.885481", \
          "0.021535, 0.0238198, 0.0298261, 0.0456721, 0.06573, 0.0861782, 0.132957, 0.1798, 0.286996, 0.394265, 0.885517", \
          "0.0355102, 0.038744, 0.0452014, 0.057403, 0.0727531, 0.0900184, 0.133414, 0.179793, 0.287021, 0.394251, 0.885543", \
          "0.0592048, 0.0643388, 0.0742584, 0.0919008, 0.10809, 0.12225, 0.154626, 0.192376, 0.289345, 0.394263, 0.885484", \
          "0.0800192, 0.086918, 0.100341, 0.123774, 0.144506, 0.161938, 0.195769, 0.226581, 0.309434, 0.403603, 0.885572", \
          "0.0978247, 0.10613, 0.122424, 0.151081, 0.176199, 0.196953, 0.236099, 0.269281, 0.341979, 0.426611, 0.88554", \
          "0.13276, 0.143531, 0.164771, 0.203026, 0.236902, 0.264682, 0.315828, 0.357459, 0.436437, 0.506606, 0.908477", \
          "0.163928, 0.17653, 0.201588, 0.247278, 0.288389, 0.322352, 0.384626, 0.434645, 0.526738, 0.603609, 0.961583" \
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
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0183632, 0.0202162, 0.0243483, 0.033534, 0.043876, 0.0541366, 0.0774869, 0.100784, 0.15399, 0.207155, 0.450464", \
          "0.0208672, 0.0227471, 0.0269251, 0.0361735, 0.0465526, 0.0568335, 0.0802089, 0.103518, 0.156743, 0.209905, 0.453215", \
          "0.0269327, 0.0288201, 0.0330309, 0.0423485, 0.0527843, 0.0630998, 0.0865281, 0.109861, 0.163117, 0.216297, 0.459639", \
          "0.0400589, 0.0424512, 0.047272, 0.0566378, 0.0671023, 0.0774507, 0.100928, 0.124297, 0.177603, 0.230825, 0.47417", \
          "0.0595476, 0.0634526, 0.0713207, 0.0858395, 0.0990954, 0.110244, 0.133783, 0.157172, 0.2105, 0.263727, 0.50716", \
          "0.0857562, 0.0920784, 0.104927, 0.128801, 0.150603, 0.168913, 0.203082, 0.230941, 0.285104, 0.338358, 0.581665", \
          "0.104453, 0.112743, 0.129717, 0.16159, 0.190954, 0.215665, 0.261808, 0.299264, 0.367502, 0.422819, 0.666166", \
          "0.117918, 0.127799, 0.14805, 0.186411, 0.222009, 0.25212, 0.308512, 0.354338, 0.437552, 0.503897, 0.750727", \
          "0.138838, 0.151468, 0.17758, 0.227426, 0.274301, 0.314321, 0.389954, 0.451742, 0.564175, 0.653496, 0.941645", \
          "0.152491, 0.167313, 0.198095, 0.257058, 0.312898, 0.360835, 0.452148, 0.527282, 0.664599, 0.773855, 1.12364" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0150076, 0.017446, 0.023044, 0.0358442, 0.050492, 0.0651276, 0.0986039, 0.13209, 0.208729, 0.285407, 0.636439", \
          "0.0150097, 0.0174489, 0.0230452, 0.0358439, 0.0504824, 0.0651245, 0.0985978, 0.132104, 0.208728, 0.285394, 0.636444", \
          "0.0151871, 0.0174939, 0.0230442, 0.035842, 0.0504929, 0.06513, 0.0985974, 0.132099, 0.20873, 0.285417, 0.636422", \
          "0.0211239, 0.0227583, 0.026861, 0.0375347, 0.0509564, 0.0651579, 0.0985977, 0.132111, 0.208746, 0.285396, 0.636351", \
          "0.0355888, 0.0381316, 0.0432183, 0.0526527, 0.0624629, 0.0735831, 0.102022, 0.133033, 0.208758, 0.285385, 0.636442", \
          "0.0605716, 0.0647659, 0.0730144, 0.0876893, 0.100879, 0.112068, 0.133953, 0.157435, 0.219732, 0.289031, 0.636362", \
          "0.082755, 0.0885483, 0.0998842, 0.119883, 0.137479, 0.152028, 0.17938, 0.202262, 0.253242, 0.312827, 0.636729", \
          "0.101603, 0.108728, 0.122739, 0.147518, 0.169236, 0.187011, 0.219844, 0.246692, 0.297488, 0.349125, 0.646196", \
          "0.13761, 0.147302, 0.166314, 0.200258, 0.23016, 0.25464, 0.299088, 0.334608, 0.39948, 0.452589, 0.702101", \
          "0.168704, 0.180363, 0.203527, 0.245095, 0.282026, 0.312281, 0.367387, 0.411071, 0.489441, 0.552228, 0.785698" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0274287, 0.0301546, 0.0362654, 0.0499866, 0.0655662, 0.081102, 0.116594, 0.152095, 0.233325, 0.314579, 0.686692", \
          "0.0298839, 0.0326658, 0.0388881, 0.0527567, 0.0684255, 0.0840083, 0.119555, 0.155088, 0.236348, 0.317619, 0.689757", \
          "0.0359305, 0.0387221, 0.0449974, 0.0590074, 0.0747962, 0.0904597, 0.126116, 0.161701, 0.243027, 0.324321, 0.696508", \
          "0.04898, 0.0517787, 0.0580118, 0.0720436, 0.087904, 0.103646, 0.139443, 0.175119, 0.256555, 0.337921, 0.710197", \
          "0.0706581, 0.0747735, 0.0832759, 0.0999625, 0.116507, 0.132294, 0.168211, 0.204007, 0.285668, 0.367176, 0.73968", \
          "0.102142, 0.108925, 0.122522, 0.147656, 0.171119, 0.19155, 0.232314, 0.268755, 0.350633, 0.4323, 0.805391", \
          "0.125059, 0.134467, 0.153213, 0.187285, 0.218175, 0.244339, 0.294706, 0.337904, 0.42399, 0.505836, 0.879202", \
          "0.141938, 0.153552, 0.176705, 0.218663, 0.256423, 0.288032, 0.347722, 0.397724, 0.494608, 0.579237, 0.952984", \
          "0.170937, 0.186383, 0.217262, 0.273684, 0.324635, 0.367146, 0.446277, 0.510942, 0.63181, 0.733241, 1.11962", \
          "0.19508, 0.213276, 0.249856, 0.317289, 0.378787, 0.430362, 0.526508, 0.604627, 0.748203, 0.866034, 1.28591" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0161827, 0.0195945, 0.0274045, 0.0452655, 0.0657214, 0.0861635, 0.132958, 0.179797, 0.286993, 0.394255, 0.885513", \
          "0.0161797, 0.0195965, 0.0274065, 0.0452714, 0.0657231, 0.0861619, 0.132952, 0.179794, 0.287007, 0.394264, 0.885458", \
          "0.0161887, 0.019601, 0.0274077, 0.04527, 0.0657261, 0.0861729, 0.132956, 0.179798, 0.287007, 0.39425, 0.885516", \
          "0.0176568, 0.0207146, 0.0279265, 0.04529, 0.0657302, 0.086167, 0.132958, 0.179802, 0.286992, 0.39425, 0.885452", \
          "0.0264041, 0.0296781, 0.0366959, 0.0514186, 0.0692994, 0.0881115, 0.133108, 0.179796, 0.287024, 0.394272, 0.885548", \
          "0.0458623, 0.0501135, 0.0587657, 0.0757661, 0.0931023, 0.109396, 0.147017, 0.188132, 0.288756, 0.394269, 0.885565", \
          "0.0664076, 0.0716665, 0.0823024, 0.102237, 0.121518, 0.139053, 0.176289, 0.212213, 0.302996, 0.401364, 0.885567", \
          "0.0854302, 0.0915939, 0.103981, 0.126942, 0.148494, 0.167563, 0.206838, 0.243501, 0.326467, 0.418013, 0.885727", \
          "0.124338, 0.131864, 0.147525, 0.1768, 0.203824, 0.226891, 0.272122, 0.31224, 0.396482, 0.476889, 0.904021", \
          "0.15815, 0.167025, 0.185414, 0.220346, 0.252596, 0.279918, 0.332145, 0.376635, 0.466523, 0.54951, 0.943709" \
          );
        }
      }
    }
  }
}
