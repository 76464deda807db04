/* grazespan_sg13g2_nand3_1_fast_1p32V_m40C: written by `graze liberty sg13g2 fast_1p32V_m40C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_fast_1p32V_m40C") {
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
  lu_table_template ("sg13g2_nand3_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
  }
  cell ("sg13g2_nand3_1") {
    area : 9.072;
    cell_footprint : "nand3";
    pin ("A") {
      direction : input;
      capacitance : 0.003955;
      rise_capacitance : 0.00395378;
      fall_capacitance : 0.00395622;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00386242;
      rise_capacitance : 0.00389986;
      fall_capacitance : 0.00382498;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00384978;
      rise_capacitance : 0.00389262;
      fall_capacitance : 0.00380695;
    }
    pin ("Y") {
      direction : output;
      function : "!(A*B*C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&C";
        sdf_cond : "B&C";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0119245, 0.0125581, 0.013181, 0.0145755, 0.0159531, 0.0190217, 0.0220508, 0.0288867, 0.0356614, 0.0511024, 0.0665037, 0.101718, 0.136877, 0.217261, 0.297601", \
          "0.0142553, 0.0148927, 0.0155106, 0.01692, 0.018315, 0.0214281, 0.0244778, 0.0313752, 0.03819, 0.0536814, 0.0691166, 0.104322, 0.139523, 0.219951, 0.300363", \
          "0.0196214, 0.0203702, 0.0210817, 0.0224876, 0.0238597, 0.0269674, 0.0300386, 0.0369639, 0.0437982, 0.0593505, 0.0748123, 0.110101, 0.145301, 0.225709, 0.306185", \
          "0.0267386, 0.0279171, 0.0290449, 0.031458, 0.0336756, 0.0381992, 0.0421575, 0.0497916, 0.0566494, 0.0722296, 0.0877373, 0.123021, 0.158281, 0.238746, 0.31922", \
          "0.0351804, 0.0369785, 0.0387082, 0.0424203, 0.0458675, 0.052945, 0.0592087, 0.0714506, 0.0817648, 0.101131, 0.117139, 0.15249, 0.187697, 0.268189, 0.348644", \
          "0.040441, 0.042735, 0.0449299, 0.0496753, 0.054083, 0.0631864, 0.0712788, 0.0872304, 0.100781, 0.12633, 0.147248, 0.185828, 0.221082, 0.30156, 0.381991", \
          "0.0436896, 0.0463781, 0.0489505, 0.0545197, 0.0597031, 0.0704145, 0.079965, 0.0988683, 0.115004, 0.145637, 0.170816, 0.217078, 0.254497, 0.335013, 0.415477", \
          "0.0472747, 0.0506662, 0.0539308, 0.0609629, 0.0675283, 0.0811349, 0.0932926, 0.117464, 0.138223, 0.177961, 0.210926, 0.271841, 0.320995, 0.41065, 0.491127", \
          "0.0480079, 0.0519503, 0.055741, 0.0639619, 0.0716304, 0.0875454, 0.101807, 0.130177, 0.154622, 0.201597, 0.240763, 0.313697, 0.372832, 0.480357, 0.566727", \
          "0.0443152, 0.0492519, 0.0540174, 0.0643131, 0.0739392, 0.0939815, 0.111971, 0.147896, 0.178943, 0.238861, 0.28914, 0.383525, 0.460822, 0.602338, 0.715866", \
          "0.03663, 0.042339, 0.047852, 0.05982, 0.070972, 0.094289, 0.115244, 0.157208, 0.193523, 0.263826, 0.322976, 0.434471, 0.52623, 0.695624, 0.831925" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.00971171, 0.0105286, 0.0113575, 0.0132487, 0.0151373, 0.0194495, 0.0237675, 0.0336364, 0.0435016, 0.0660816, 0.0886543, 0.140285, 0.191853, 0.309859, 0.427711", \
          "0.00971647, 0.0105361, 0.0113674, 0.0132518, 0.0151423, 0.0194468, 0.0237704, 0.033639, 0.0434867, 0.0660479, 0.0885817, 0.140174, 0.191873, 0.309904, 0.42788", \
          "0.0121123, 0.0126747, 0.0132638, 0.0147262, 0.01625, 0.0199866, 0.0239648, 0.0336178, 0.0434721, 0.0660813, 0.0886581, 0.140297, 0.191888, 0.309757, 0.427924", \
          "0.0199177, 0.0206463, 0.0213486, 0.0228771, 0.0243011, 0.0270439, 0.0299438, 0.037389, 0.0457549, 0.0664553, 0.0886482, 0.140285, 0.191787, 0.309804, 0.427937", \
          "0.0327027, 0.0338226, 0.0348916, 0.0372099, 0.0393512, 0.0438149, 0.0477655, 0.0556581, 0.0624325, 0.0782235, 0.0962171, 0.142342, 0.192054, 0.309904, 0.427895", \
          "0.0443406, 0.0457613, 0.0471526, 0.0501321, 0.0529052, 0.0586412, 0.0637603, 0.0738322, 0.0825895, 0.0993911, 0.114422, 0.153967, 0.198685, 0.310419, 0.428004", \
          "0.0545231, 0.0562238, 0.0578796, 0.0614147, 0.0646942, 0.0714823, 0.0775437, 0.0895558, 0.09986, 0.119599, 0.136162, 0.171664, 0.211781, 0.31576, 0.428539", \
          "0.0747055, 0.0769347, 0.0790398, 0.0836674, 0.0879324, 0.0967201, 0.104514, 0.119953, 0.133166, 0.158645, 0.179816, 0.219932, 0.254406, 0.343694, 0.444511", \
          "0.0926526, 0.0952854, 0.0978112, 0.10329, 0.108354, 0.118811, 0.12808, 0.146417, 0.162069, 0.192165, 0.217284, 0.264345, 0.303439, 0.384234, 0.475412", \
          "0.12876, 0.132206, 0.135441, 0.142482, 0.149101, 0.162699, 0.174683, 0.198501, 0.218775, 0.257456, 0.289732, 0.350331, 0.400245, 0.493333, 0.572803", \
          "0.161636, 0.1656, 0.169443, 0.177746, 0.185606, 0.201746, 0.216113, 0.244409, 0.268552, 0.31457, 0.352801, 0.424511, 0.483341, 0.59308, 0.68295" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0257475, 0.0271969, 0.0286321, 0.031862, 0.0350451, 0.0422051, 0.049276, 0.0652728, 0.0811578, 0.117372, 0.153508, 0.236043, 0.318506, 0.507053, 0.695606", \
          "0.0266692, 0.0281323, 0.029586, 0.0328733, 0.0361107, 0.0433894, 0.0505546, 0.0667076, 0.0826934, 0.119034, 0.155242, 0.237858, 0.320355, 0.508946, 0.697513", \
          "0.0305078, 0.0319325, 0.0333554, 0.036593, 0.0398126, 0.0470977, 0.0543053, 0.0705836, 0.0866792, 0.123202, 0.159527, 0.242274, 0.324826, 0.513517, 0.702081", \
          "0.0404416, 0.0420966, 0.0437005, 0.0471985, 0.0503129, 0.0573533, 0.0644258, 0.0805693, 0.0966441, 0.133228, 0.169636, 0.252559, 0.335217, 0.524016, 0.712653", \
          "0.0550451, 0.0573606, 0.0596045, 0.0644963, 0.0691027, 0.0787838, 0.0875727, 0.105428, 0.121296, 0.157478, 0.193699, 0.276502, 0.359161, 0.548021, 0.736755", \
          "0.0671491, 0.0699447, 0.0726582, 0.0785918, 0.0841988, 0.0960388, 0.106835, 0.128757, 0.148025, 0.186139, 0.222032, 0.304368, 0.386834, 0.575495, 0.764201", \
          "0.0773201, 0.0804949, 0.0835681, 0.0902954, 0.0966477, 0.1101, 0.122409, 0.147526, 0.16967, 0.213373, 0.251025, 0.332885, 0.41501, 0.603361, 0.791864", \
          "0.0966748, 0.100525, 0.104238, 0.112376, 0.120071, 0.136306, 0.151177, 0.181641, 0.208705, 0.262462, 0.308773, 0.398626, 0.480053, 0.66734, 0.85529", \
          "0.113211, 0.117584, 0.121834, 0.131102, 0.139853, 0.158323, 0.175212, 0.209778, 0.24052, 0.301919, 0.355126, 0.458282, 0.546074, 0.732436, 0.919655", \
          "0.145191, 0.150573, 0.155727, 0.167051, 0.177726, 0.20019, 0.220722, 0.262598, 0.299772, 0.374022, 0.438794, 0.565671, 0.673674, 0.881498, 1.0675", \
          "0.17324, 0.179358, 0.185247, 0.198163, 0.210345, 0.236021, 0.259434, 0.307206, 0.349541, 0.433882, 0.507412, 0.652038, 0.776136, 1.01493, 1.21692" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0225815, 0.0243793, 0.0261854, 0.0302897, 0.0343908, 0.0437582, 0.0531104, 0.0744816, 0.0958262, 0.144651, 0.193463, 0.305102, 0.416631, 0.671818, 0.926984", \
          "0.0225656, 0.0243752, 0.0261704, 0.0302868, 0.0343972, 0.0437669, 0.0531178, 0.0744834, 0.0958293, 0.144647, 0.193471, 0.305094, 0.416627, 0.671832, 0.926972", \
          "0.0223979, 0.0241783, 0.026014, 0.0302021, 0.03435, 0.0437502, 0.0531172, 0.0744822, 0.0958178, 0.144664, 0.193476, 0.305087, 0.416663, 0.671708, 0.926935", \
          "0.0282044, 0.02953, 0.0309035, 0.0341381, 0.0374985, 0.045566, 0.0540371, 0.074414, 0.0958301, 0.144653, 0.193476, 0.305111, 0.416635, 0.671833, 0.926984", \
          "0.0402583, 0.0421564, 0.0439962, 0.0480164, 0.0518683, 0.0600747, 0.0669497, 0.0836262, 0.101665, 0.146206, 0.193531, 0.305105, 0.416655, 0.671837, 0.926964", \
          "0.0508806, 0.053116, 0.0552613, 0.0599923, 0.0644585, 0.073972, 0.0827175, 0.100844, 0.116785, 0.156389, 0.199439, 0.305512, 0.416678, 0.671734, 0.926999", \
          "0.0603654, 0.0628283, 0.0652383, 0.0705161, 0.0755171, 0.0861374, 0.0959027, 0.115971, 0.134061, 0.171458, 0.211202, 0.310669, 0.41738, 0.671732, 0.927041", \
          "0.0794456, 0.0824139, 0.0852703, 0.0915128, 0.0974152, 0.109942, 0.121483, 0.145345, 0.166709, 0.20969, 0.247635, 0.336245, 0.433011, 0.673358, 0.927078", \
          "0.0966475, 0.0999679, 0.103237, 0.110317, 0.116998, 0.131049, 0.143972, 0.170659, 0.194634, 0.242916, 0.285321, 0.371705, 0.461115, 0.686347, 0.929542", \
          "0.131544, 0.135677, 0.139679, 0.148269, 0.156439, 0.173419, 0.188915, 0.220687, 0.24906, 0.306471, 0.357039, 0.45719, 0.545016, 0.746247, 0.966664", \
          "0.163512, 0.168196, 0.17282, 0.182755, 0.191977, 0.211549, 0.229244, 0.265221, 0.297084, 0.361349, 0.418165, 0.530989, 0.629004, 0.827329, 1.03103" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&C";
        sdf_cond : "A&C";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.014669, 0.0152876, 0.0159004, 0.0172876, 0.018651, 0.0217326, 0.0247733, 0.0316455, 0.0384671, 0.0539717, 0.069427, 0.104675, 0.139848, 0.220275, 0.30071", \
          "0.016973, 0.0176023, 0.0182263, 0.0196311, 0.021015, 0.0241228, 0.0271849, 0.034091, 0.0409366, 0.0564736, 0.0719296, 0.1072, 0.142383, 0.222821, 0.303235", \
          "0.0224858, 0.0231076, 0.0237281, 0.0251368, 0.0265323, 0.0296647, 0.0327504, 0.0396941, 0.0465661, 0.062146, 0.0776363, 0.112906, 0.148113, 0.228576, 0.309021", \
          "0.0318625, 0.0328392, 0.0337908, 0.0358537, 0.0377771, 0.0417895, 0.0453821, 0.0525578, 0.0594473, 0.07504, 0.0905548, 0.125893, 0.161116, 0.241572, 0.322022", \
          "0.0437234, 0.0452303, 0.0466953, 0.0498787, 0.0528777, 0.0591526, 0.0648082, 0.0760914, 0.0857764, 0.104276, 0.120043, 0.155386, 0.190602, 0.271049, 0.351495", \
          "0.0518471, 0.0537622, 0.0556242, 0.0597002, 0.063542, 0.0716131, 0.0789344, 0.0936429, 0.10635, 0.130728, 0.150927, 0.188795, 0.224042, 0.304502, 0.384868", \
          "0.0574949, 0.0597365, 0.0619275, 0.066684, 0.0711905, 0.0806964, 0.0893355, 0.106771, 0.12192, 0.151092, 0.175412, 0.220541, 0.257484, 0.337942, 0.418334", \
          "0.0657001, 0.0685386, 0.0712717, 0.0772819, 0.0829736, 0.0950089, 0.105992, 0.128229, 0.147697, 0.185522, 0.217291, 0.276693, 0.325004, 0.41369, 0.494148", \
          "0.0704843, 0.073749, 0.0769535, 0.0839523, 0.0905704, 0.10462, 0.117427, 0.143496, 0.166344, 0.210999, 0.248748, 0.319793, 0.377814, 0.484065, 0.569818", \
          "0.0749354, 0.0790585, 0.0830135, 0.0917705, 0.100074, 0.117661, 0.133769, 0.166588, 0.19546, 0.252217, 0.300466, 0.392218, 0.467936, 0.607584, 0.720016", \
          "0.074641, 0.079401, 0.084016, 0.094132, 0.103762, 0.124182, 0.142913, 0.181065, 0.21476, 0.281028, 0.337593, 0.445637, 0.53545, 0.702298, 0.837306" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0127314, 0.0135579, 0.0143829, 0.0162859, 0.0181594, 0.0225085, 0.0268342, 0.0367221, 0.0466015, 0.0692206, 0.0917943, 0.143433, 0.195032, 0.313042, 0.430988", \
          "0.0127338, 0.0135593, 0.0143904, 0.0162811, 0.0181722, 0.0224918, 0.0268288, 0.0367228, 0.0466072, 0.0692035, 0.0917766, 0.143434, 0.195049, 0.312886, 0.430944", \
          "0.0140523, 0.0147477, 0.0154335, 0.0170915, 0.0187801, 0.0227708, 0.0268647, 0.0367282, 0.0466089, 0.069217, 0.0917957, 0.143347, 0.194987, 0.313041, 0.431019", \
          "0.0216453, 0.0223315, 0.023, 0.0244556, 0.0257165, 0.0286716, 0.0318726, 0.0397729, 0.0483884, 0.0695138, 0.0918146, 0.143446, 0.19504, 0.31308, 0.430926", \
          "0.035173, 0.0362072, 0.0372381, 0.0394281, 0.041475, 0.0457228, 0.0495751, 0.0573015, 0.0639682, 0.0804017, 0.0987226, 0.145281, 0.195076, 0.313078, 0.43101", \
          "0.0472422, 0.0486218, 0.0499422, 0.052796, 0.0554632, 0.0610007, 0.0659674, 0.0758196, 0.084373, 0.100857, 0.116275, 0.156439, 0.201245, 0.313445, 0.430946", \
          "0.0576258, 0.0592967, 0.0608651, 0.064304, 0.0674963, 0.0741056, 0.0799922, 0.0917516, 0.101871, 0.121334, 0.137734, 0.173633, 0.214158, 0.318553, 0.43173", \
          "0.0778521, 0.080016, 0.0820935, 0.0865506, 0.0907508, 0.0994133, 0.107123, 0.122415, 0.135485, 0.16061, 0.181652, 0.221333, 0.256131, 0.345821, 0.447546", \
          "0.0954594, 0.0980773, 0.100529, 0.105906, 0.11092, 0.121254, 0.130467, 0.148719, 0.16437, 0.194241, 0.219263, 0.266147, 0.304795, 0.386147, 0.477927", \
          "0.130426, 0.133848, 0.137067, 0.144125, 0.150673, 0.164189, 0.176174, 0.19997, 0.220287, 0.25909, 0.291478, 0.35213, 0.401852, 0.494266, 0.573906", \
          "0.161724, 0.165688, 0.169649, 0.178035, 0.185879, 0.201995, 0.216327, 0.24473, 0.268912, 0.315187, 0.353709, 0.425671, 0.484767, 0.594299, 0.684114" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0328032, 0.0342043, 0.035598, 0.0387526, 0.0418767, 0.0489422, 0.0559515, 0.0718709, 0.0877163, 0.123884, 0.159994, 0.242514, 0.324958, 0.513495, 0.702043", \
          "0.0342974, 0.0357229, 0.0371393, 0.0403487, 0.0435216, 0.0506847, 0.0577667, 0.0737997, 0.0897166, 0.125975, 0.162139, 0.244713, 0.327183, 0.515761, 0.704289", \
          "0.038483, 0.0399031, 0.0413169, 0.0445278, 0.0477208, 0.0549385, 0.0620809, 0.0782386, 0.0942566, 0.130662, 0.166915, 0.249593, 0.332113, 0.520743, 0.709325", \
          "0.0477168, 0.0492238, 0.0506731, 0.0538971, 0.0570653, 0.0642354, 0.071359, 0.0875521, 0.103634, 0.140184, 0.176547, 0.259389, 0.342008, 0.530742, 0.719373", \
          "0.0609796, 0.0630629, 0.0650879, 0.0695306, 0.0737507, 0.0827721, 0.0911685, 0.10889, 0.125023, 0.161601, 0.198039, 0.281047, 0.363791, 0.552729, 0.741413", \
          "0.0715306, 0.074118, 0.0766276, 0.0821098, 0.0872857, 0.098233, 0.108268, 0.128962, 0.14767, 0.186306, 0.222718, 0.305732, 0.388531, 0.57753, 0.766294", \
          "0.0802353, 0.083221, 0.086109, 0.0924145, 0.0983603, 0.110911, 0.12237, 0.145821, 0.166753, 0.209321, 0.247724, 0.330694, 0.413447, 0.6025, 0.791276", \
          "0.0974331, 0.101062, 0.104583, 0.112265, 0.119503, 0.134788, 0.148726, 0.177182, 0.202429, 0.252946, 0.297404, 0.387521, 0.470435, 0.659255, 0.847991", \
          "0.112783, 0.116915, 0.120917, 0.129651, 0.137887, 0.155263, 0.171126, 0.203478, 0.232134, 0.289345, 0.339317, 0.438858, 0.527392, 0.716584, 0.905081", \
          "0.14274, 0.147797, 0.152691, 0.163374, 0.173441, 0.194674, 0.214, 0.253359, 0.28815, 0.357347, 0.417534, 0.536056, 0.639084, 0.846019, 1.03536", \
          "0.16862, 0.174414, 0.180023, 0.192286, 0.203836, 0.228201, 0.250375, 0.295487, 0.335302, 0.414264, 0.482688, 0.616959, 0.732936, 0.96214, 1.16481" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0225934, 0.0243877, 0.0261893, 0.0302935, 0.034394, 0.0437524, 0.0531103, 0.0744807, 0.0958059, 0.144661, 0.193464, 0.305079, 0.416632, 0.671819, 0.926991", \
          "0.0225906, 0.0243878, 0.0261926, 0.0302967, 0.0343999, 0.0437555, 0.0531144, 0.0744827, 0.0958259, 0.144655, 0.193472, 0.305062, 0.416633, 0.671822, 0.926837", \
          "0.022619, 0.0244068, 0.0261977, 0.0303016, 0.0344066, 0.0437684, 0.0531198, 0.0744857, 0.0958252, 0.144656, 0.193489, 0.305058, 0.416614, 0.671836, 0.926991", \
          "0.0253286, 0.0268983, 0.0284777, 0.0321489, 0.0358686, 0.0445444, 0.0533874, 0.0745056, 0.0958361, 0.144637, 0.193495, 0.305087, 0.416652, 0.671835, 0.927011", \
          "0.036167, 0.0378565, 0.0395417, 0.0432797, 0.0469333, 0.0550021, 0.0624448, 0.0806398, 0.0998405, 0.145855, 0.193539, 0.305101, 0.416683, 0.671812, 0.927017", \
          "0.0472756, 0.0491095, 0.0509037, 0.0549553, 0.0588612, 0.067463, 0.0757106, 0.0938982, 0.110984, 0.153236, 0.198037, 0.305545, 0.416629, 0.671867, 0.926856", \
          "0.0576745, 0.0596527, 0.0615649, 0.0658505, 0.0699999, 0.0791431, 0.0878732, 0.106781, 0.124844, 0.164552, 0.206703, 0.309759, 0.41758, 0.671875, 0.927012", \
          "0.0784331, 0.0807062, 0.0829113, 0.0878325, 0.0925431, 0.102873, 0.112632, 0.133589, 0.153164, 0.195127, 0.234942, 0.328767, 0.429595, 0.673804, 0.927095", \
          "0.0961257, 0.0987124, 0.101234, 0.106808, 0.112188, 0.123765, 0.134563, 0.157405, 0.178657, 0.223508, 0.26535, 0.356171, 0.450669, 0.683991, 0.92971", \
          "0.130811, 0.133964, 0.137039, 0.143924, 0.150486, 0.164525, 0.177559, 0.204656, 0.22926, 0.280207, 0.326879, 0.424615, 0.516392, 0.72908, 0.95848", \
          "0.161703, 0.165448, 0.168926, 0.176764, 0.18441, 0.200584, 0.215352, 0.246306, 0.273921, 0.330534, 0.381461, 0.486871, 0.583759, 0.792106, 1.00743" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&B";
        sdf_cond : "A&B";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0157532, 0.0164166, 0.0170733, 0.018548, 0.0199955, 0.023229, 0.0263885, 0.0334735, 0.0404338, 0.0561644, 0.0717424, 0.107195, 0.142447, 0.223059, 0.30354", \
          "0.0180689, 0.0187385, 0.0194011, 0.0208892, 0.0223446, 0.0255937, 0.0287671, 0.0358695, 0.0428326, 0.0585818, 0.0741787, 0.109628, 0.144897, 0.225501, 0.305913", \
          "0.0237117, 0.0243574, 0.0249986, 0.0264622, 0.0279112, 0.0311639, 0.0343483, 0.0414754, 0.048467, 0.0642335, 0.0798369, 0.115308, 0.1506, 0.231144, 0.311646", \
          "0.0345554, 0.0354676, 0.0363521, 0.038285, 0.0400906, 0.043883, 0.0473152, 0.0544032, 0.0613878, 0.0771819, 0.0927889, 0.128282, 0.163608, 0.244189, 0.324653", \
          "0.0489421, 0.0503288, 0.0516763, 0.0546326, 0.0574135, 0.063297, 0.0686345, 0.079367, 0.0886769, 0.106651, 0.122346, 0.157819, 0.193123, 0.273706, 0.354189", \
          "0.0592389, 0.0610028, 0.0627057, 0.0664567, 0.070031, 0.0775613, 0.0844568, 0.09842, 0.110603, 0.134146, 0.153883, 0.191288, 0.226598, 0.307144, 0.387524", \
          "0.0667671, 0.068807, 0.0707981, 0.0751806, 0.0793336, 0.0881944, 0.0962965, 0.112822, 0.127314, 0.155498, 0.179165, 0.223477, 0.260101, 0.340649, 0.421069", \
          "0.0786847, 0.0812219, 0.0837259, 0.0892023, 0.0944056, 0.105544, 0.115805, 0.136801, 0.155365, 0.191811, 0.222724, 0.280895, 0.328476, 0.416422, 0.496921", \
          "0.0868126, 0.0897893, 0.0926626, 0.0989882, 0.105027, 0.11793, 0.129854, 0.154349, 0.176084, 0.219031, 0.255679, 0.325119, 0.382259, 0.487384, 0.572633", \
          "0.0983695, 0.102041, 0.105589, 0.113447, 0.120919, 0.136964, 0.151806, 0.182433, 0.209688, 0.263944, 0.310576, 0.40001, 0.474435, 0.612372, 0.723947", \
          "0.104931, 0.109043, 0.113195, 0.122254, 0.130888, 0.149346, 0.166459, 0.201865, 0.233476, 0.296524, 0.350934, 0.455963, 0.543983, 0.708512, 0.842405" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0154531, 0.0162883, 0.0171087, 0.0190244, 0.0209345, 0.0252835, 0.0296122, 0.0395316, 0.0494257, 0.0720449, 0.0946607, 0.146418, 0.197968, 0.315945, 0.434096", \
          "0.0153287, 0.0161819, 0.017022, 0.0189519, 0.020892, 0.0252636, 0.0295967, 0.0395322, 0.0494112, 0.0720622, 0.0947138, 0.146416, 0.197937, 0.316024, 0.433939", \
          "0.0160423, 0.0168064, 0.0175639, 0.0193272, 0.0211176, 0.0252801, 0.0295269, 0.0395143, 0.0494238, 0.0720891, 0.0946818, 0.146423, 0.197919, 0.315945, 0.433976", \
          "0.0231912, 0.0238579, 0.0245097, 0.0257962, 0.0271193, 0.0303401, 0.0337358, 0.0420616, 0.0508979, 0.0722434, 0.0947286, 0.146423, 0.198047, 0.315958, 0.433961", \
          "0.0372, 0.0382029, 0.039179, 0.0412944, 0.043257, 0.0474017, 0.0511548, 0.0587209, 0.0654891, 0.0824435, 0.101186, 0.147883, 0.198114, 0.316004, 0.433874", \
          "0.0497323, 0.051042, 0.0523086, 0.0550653, 0.0576345, 0.0630244, 0.0678264, 0.0775175, 0.0859585, 0.102323, 0.118137, 0.158959, 0.203846, 0.316405, 0.433947", \
          "0.0604441, 0.0620266, 0.0635406, 0.0668362, 0.0699507, 0.0763445, 0.0821264, 0.0936353, 0.103597, 0.122904, 0.139296, 0.175648, 0.216597, 0.321365, 0.434816", \
          "0.0811267, 0.083183, 0.0851828, 0.0894954, 0.0935626, 0.101969, 0.109519, 0.12454, 0.137471, 0.162444, 0.183283, 0.222939, 0.257796, 0.348553, 0.450209", \
          "0.0989911, 0.101441, 0.103827, 0.109002, 0.113874, 0.123933, 0.132936, 0.150922, 0.166414, 0.196081, 0.221022, 0.267589, 0.306277, 0.388081, 0.480111", \
          "0.133985, 0.137192, 0.140374, 0.147148, 0.153392, 0.166547, 0.178351, 0.201754, 0.221884, 0.260564, 0.293031, 0.353521, 0.403362, 0.495845, 0.575463", \
          "0.165089, 0.168944, 0.17259, 0.180704, 0.188255, 0.203939, 0.217898, 0.245902, 0.269877, 0.315949, 0.354589, 0.426806, 0.486027, 0.595524, 0.685579" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0355326, 0.0369362, 0.0383259, 0.0414818, 0.0446068, 0.0516762, 0.0586837, 0.0746017, 0.0904456, 0.126611, 0.162727, 0.245245, 0.327687, 0.51624, 0.704742", \
          "0.0374315, 0.038857, 0.0402743, 0.0434857, 0.0466562, 0.0538192, 0.0608973, 0.0769316, 0.0928477, 0.12911, 0.165269, 0.247842, 0.33031, 0.518886, 0.707412", \
          "0.0417992, 0.0432204, 0.0446319, 0.0478507, 0.0510421, 0.058262, 0.0654034, 0.0815687, 0.097581, 0.133986, 0.170239, 0.252912, 0.335436, 0.524072, 0.712644", \
          "0.0507001, 0.0521166, 0.0535212, 0.0566992, 0.0598555, 0.0670201, 0.0741525, 0.0903432, 0.106415, 0.142973, 0.179335, 0.262165, 0.344786, 0.533537, 0.722168", \
          "0.0636284, 0.0654149, 0.0671665, 0.0710712, 0.0748481, 0.0831225, 0.0910307, 0.108215, 0.124326, 0.160901, 0.197333, 0.280327, 0.36307, 0.551975, 0.74071", \
          "0.073296, 0.0754596, 0.0775693, 0.0822225, 0.0866718, 0.0962638, 0.105274, 0.124464, 0.142392, 0.180716, 0.217145, 0.300177, 0.38298, 0.571966, 0.760743", \
          "0.080482, 0.0830167, 0.085476, 0.0908679, 0.0959801, 0.106876, 0.116976, 0.13815, 0.157633, 0.198676, 0.236914, 0.320108, 0.402907, 0.591972, 0.780751", \
          "0.0928451, 0.0960898, 0.09923, 0.106074, 0.112514, 0.126065, 0.138424, 0.163779, 0.186534, 0.233281, 0.275795, 0.36499, 0.448421, 0.637374, 0.826169", \
          "0.103475, 0.107238, 0.110878, 0.118808, 0.126269, 0.141955, 0.156194, 0.185175, 0.21088, 0.26281, 0.309256, 0.405114, 0.493232, 0.683244, 0.871933", \
          "0.125754, 0.130339, 0.134781, 0.144467, 0.15359, 0.172795, 0.190258, 0.225698, 0.256938, 0.319065, 0.373444, 0.482847, 0.581121, 0.785794, 0.976415", \
          "0.145341, 0.150613, 0.155711, 0.166836, 0.177308, 0.199364, 0.219383, 0.260029, 0.295789, 0.366553, 0.427916, 0.549489, 0.6569, 0.877067, 1.07866" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0225853, 0.0243922, 0.0261885, 0.0302969, 0.0344003, 0.043765, 0.0531049, 0.0744777, 0.095824, 0.144637, 0.193476, 0.305079, 0.416603, 0.671784, 0.926903", \
          "0.0225988, 0.0243864, 0.0261929, 0.0302912, 0.0343945, 0.0437658, 0.0531043, 0.0744791, 0.0958132, 0.144656, 0.193447, 0.305064, 0.416598, 0.67174, 0.926869", \
          "0.022601, 0.0244051, 0.0261989, 0.0303057, 0.0344053, 0.0437694, 0.0531217, 0.0744661, 0.095824, 0.144656, 0.193489, 0.305061, 0.416621, 0.671828, 0.926887", \
          "0.0238203, 0.0254966, 0.0271833, 0.0310606, 0.0349565, 0.0439468, 0.0531713, 0.0744842, 0.0958332, 0.144669, 0.193484, 0.305063, 0.416672, 0.671788, 0.926935", \
          "0.0309772, 0.032692, 0.0344261, 0.0383205, 0.0421552, 0.0507425, 0.0589459, 0.0784331, 0.098481, 0.145517, 0.193522, 0.305126, 0.416683, 0.671856, 0.92691", \
          "0.0394864, 0.0412702, 0.0430198, 0.0470253, 0.0509715, 0.0598261, 0.0684679, 0.0878274, 0.106476, 0.150975, 0.197061, 0.30564, 0.416701, 0.67174, 0.926971", \
          "0.048621, 0.0504514, 0.0522378, 0.0563379, 0.0603449, 0.0692943, 0.0780722, 0.0976229, 0.11676, 0.15949, 0.203689, 0.309183, 0.417769, 0.671761, 0.926886", \
          "0.0698382, 0.0717134, 0.0736113, 0.0778636, 0.0820139, 0.0912223, 0.100173, 0.120106, 0.139581, 0.183038, 0.225697, 0.324283, 0.427988, 0.674166, 0.927087", \
          "0.0895886, 0.0916211, 0.0936363, 0.0981228, 0.102572, 0.112295, 0.121652, 0.142162, 0.162006, 0.206209, 0.249357, 0.34601, 0.444767, 0.683302, 0.930692", \
          "0.126802, 0.129249, 0.131661, 0.137228, 0.142497, 0.154043, 0.164965, 0.188096, 0.209692, 0.256242, 0.30096, 0.400057, 0.496855, 0.72013, 0.955586", \
          "0.158411, 0.16125, 0.164112, 0.170504, 0.176638, 0.18997, 0.202495, 0.228725, 0.252753, 0.30287, 0.349781, 0.451667, 0.550487, 0.770676, 0.995031" \
          );
        }
      }
    }
  }
}
