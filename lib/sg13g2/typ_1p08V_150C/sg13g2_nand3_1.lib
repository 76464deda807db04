/* grazespan_sg13g2_nand3_1_typ_1p08V_150C: written by `graze liberty sg13g2 typ_1p08V_150C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_typ_1p08V_150C") {
  /* model extrapolation: typ_1p08V_150C lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_150C") {
    process : 1;
    temperature : 150;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_150C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand3_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
  }
  cell ("sg13g2_nand3_1") {
    area : 9.072;
    cell_footprint : "nand3";
    pin ("A") {
      direction : input;
      capacitance : 0.00371048;
      rise_capacitance : 0.00370992;
      fall_capacitance : 0.00371105;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00361506;
      rise_capacitance : 0.00364508;
      fall_capacitance : 0.00358505;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00359453;
      rise_capacitance : 0.00363218;
      fall_capacitance : 0.00355688;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0215664, 0.0238869, 0.0290629, 0.0406023, 0.0536403, 0.0666093, 0.0962292, 0.125809, 0.19339, 0.260916, 0.569827", \
          "0.0238184, 0.0261855, 0.0314516, 0.0431162, 0.0562259, 0.0692337, 0.0988987, 0.128511, 0.196127, 0.263669, 0.572548", \
          "0.0292557, 0.031616, 0.03691, 0.0486767, 0.0618743, 0.0749506, 0.104693, 0.13433, 0.201985, 0.269549, 0.578517", \
          "0.0408548, 0.0438351, 0.0496631, 0.0614086, 0.0746477, 0.0877607, 0.117596, 0.1473, 0.215034, 0.282633, 0.5916", \
          "0.0554923, 0.0602687, 0.0699023, 0.0876017, 0.103639, 0.117104, 0.146955, 0.17669, 0.244448, 0.312088, 0.621127", \
          "0.0717457, 0.0790976, 0.0940681, 0.122098, 0.147888, 0.169627, 0.210349, 0.243533, 0.311339, 0.378929, 0.687837", \
          "0.0807152, 0.0901008, 0.109298, 0.145531, 0.17921, 0.207862, 0.261916, 0.306087, 0.38683, 0.454901, 0.763543", \
          "0.0852342, 0.0962451, 0.118814, 0.161587, 0.201567, 0.235732, 0.300637, 0.35395, 0.451674, 0.530013, 0.83954", \
          "0.0872225, 0.101101, 0.129682, 0.184127, 0.235386, 0.279422, 0.363733, 0.433684, 0.563018, 0.667115, 1.01152", \
          "0.08299, 0.099109, 0.132419, 0.196204, 0.256417, 0.308366, 0.40821, 0.491495, 0.646469, 0.771938, 1.18077" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0193847, 0.0225421, 0.0297554, 0.0462395, 0.0650966, 0.0839452, 0.127097, 0.170251, 0.268908, 0.367446, 0.818439", \
          "0.0193912, 0.0225421, 0.0297544, 0.0462441, 0.0650994, 0.0839365, 0.127104, 0.17025, 0.268903, 0.367458, 0.818576", \
          "0.0193936, 0.0225461, 0.0297611, 0.0462412, 0.0650953, 0.0839454, 0.127108, 0.170257, 0.268849, 0.367447, 0.818509", \
          "0.0262348, 0.0282499, 0.033525, 0.0475098, 0.0652088, 0.0839456, 0.127088, 0.170261, 0.268857, 0.367481, 0.818594", \
          "0.0441336, 0.0469579, 0.0527566, 0.0635825, 0.0767015, 0.0915913, 0.129534, 0.170507, 0.268866, 0.36751, 0.818594", \
          "0.0741502, 0.0785431, 0.0875286, 0.104393, 0.120168, 0.133736, 0.161874, 0.193931, 0.277467, 0.36938, 0.81864", \
          "0.101861, 0.10761, 0.119343, 0.141331, 0.161784, 0.179264, 0.212788, 0.240972, 0.310891, 0.391232, 0.818678", \
          "0.126369, 0.133253, 0.147266, 0.17356, 0.197961, 0.218781, 0.258537, 0.291693, 0.356621, 0.427766, 0.824388", \
          "0.175341, 0.184386, 0.202781, 0.237088, 0.268931, 0.296074, 0.347729, 0.390581, 0.470687, 0.536774, 0.876433", \
          "0.219403, 0.230125, 0.252067, 0.293263, 0.331369, 0.36375, 0.425395, 0.476474, 0.571781, 0.649715, 0.96048" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0515492, 0.057193, 0.0698403, 0.0981701, 0.130215, 0.162126, 0.234995, 0.307773, 0.474066, 0.64022, 1.40023", \
          "0.0517466, 0.0575003, 0.0703817, 0.0990487, 0.131302, 0.163338, 0.236359, 0.309216, 0.475591, 0.641792, 1.40185", \
          "0.0541681, 0.059962, 0.072984, 0.101977, 0.134504, 0.166742, 0.24002, 0.313018, 0.479557, 0.645838, 1.40604", \
          "0.0632213, 0.0688269, 0.0816207, 0.11055, 0.143209, 0.175578, 0.24908, 0.32226, 0.48906, 0.655487, 1.41592", \
          "0.0850479, 0.0917022, 0.105644, 0.133651, 0.165795, 0.197941, 0.27136, 0.344554, 0.511366, 0.677792, 1.4385", \
          "0.117517, 0.126746, 0.146085, 0.184072, 0.221059, 0.253708, 0.325685, 0.398135, 0.564269, 0.730443, 1.49019", \
          "0.145003, 0.156204, 0.179666, 0.225909, 0.271073, 0.311025, 0.390447, 0.461918, 0.62646, 0.791818, 1.55049", \
          "0.168221, 0.18095, 0.207661, 0.260279, 0.311788, 0.357469, 0.448223, 0.526831, 0.690418, 0.8547, 1.61153", \
          "0.212715, 0.228176, 0.260613, 0.324458, 0.386979, 0.442535, 0.553303, 0.649362, 0.836788, 1.00076, 1.75194", \
          "0.251155, 0.268836, 0.305747, 0.378529, 0.449675, 0.512902, 0.639129, 0.748879, 0.96333, 1.14664, 1.8953" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0470818, 0.0542991, 0.0707771, 0.108341, 0.151221, 0.194082, 0.292133, 0.390158, 0.614273, 0.838272, 1.86291", \
          "0.0470783, 0.0542956, 0.0707772, 0.108342, 0.151225, 0.194085, 0.29213, 0.390156, 0.614274, 0.838276, 1.86294", \
          "0.0470327, 0.0542696, 0.0707697, 0.108343, 0.151232, 0.194081, 0.292124, 0.390164, 0.614258, 0.838241, 1.86296", \
          "0.0475552, 0.054252, 0.0705461, 0.108331, 0.151236, 0.194087, 0.292127, 0.390169, 0.614256, 0.838267, 1.86293", \
          "0.0620793, 0.0672697, 0.0800181, 0.11214, 0.151994, 0.193983, 0.292141, 0.390175, 0.614272, 0.838244, 1.86293", \
          "0.0901937, 0.0976264, 0.113363, 0.144653, 0.176877, 0.21179, 0.298602, 0.39148, 0.614305, 0.838259, 1.86294", \
          "0.1165, 0.125309, 0.143771, 0.180516, 0.217138, 0.249667, 0.326304, 0.41001, 0.617689, 0.838305, 1.86293", \
          "0.140044, 0.149956, 0.170765, 0.211885, 0.252579, 0.289212, 0.364081, 0.440957, 0.63464, 0.84386, 1.86301", \
          "0.187457, 0.199547, 0.224643, 0.273956, 0.322332, 0.365578, 0.452949, 0.530672, 0.702264, 0.890548, 1.86301", \
          "0.230443, 0.244237, 0.272948, 0.329005, 0.383667, 0.43237, 0.530368, 0.61676, 0.790484, 0.963664, 1.87797" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0265783, 0.0289062, 0.034132, 0.0458215, 0.0589914, 0.0720668, 0.101844, 0.131518, 0.199238, 0.26685, 0.575892", \
          "0.0288661, 0.0312217, 0.0364966, 0.0482472, 0.0614504, 0.0745447, 0.104339, 0.134038, 0.201765, 0.26938, 0.578416", \
          "0.0342308, 0.0366101, 0.0419338, 0.0537683, 0.0670366, 0.0801688, 0.110018, 0.139729, 0.207483, 0.275126, 0.584147", \
          "0.0468418, 0.0492911, 0.0546099, 0.0664997, 0.0798106, 0.0929861, 0.122898, 0.152649, 0.220465, 0.288118, 0.597222", \
          "0.0660314, 0.0700707, 0.0784185, 0.0943142, 0.109163, 0.122388, 0.152321, 0.182075, 0.249913, 0.317567, 0.626716", \
          "0.0892812, 0.0955344, 0.108587, 0.133791, 0.157625, 0.17806, 0.216961, 0.24908, 0.316908, 0.384488, 0.693438", \
          "0.104047, 0.112068, 0.128827, 0.161465, 0.19264, 0.219577, 0.271166, 0.313848, 0.392743, 0.46055, 0.769161", \
          "0.113442, 0.122841, 0.142542, 0.181084, 0.218088, 0.250227, 0.312152, 0.363672, 0.459019, 0.536068, 0.845243", \
          "0.124836, 0.136644, 0.161587, 0.210558, 0.257933, 0.299318, 0.37975, 0.447254, 0.573321, 0.675567, 1.01731", \
          "0.128802, 0.142581, 0.171586, 0.22889, 0.28443, 0.333153, 0.428234, 0.508516, 0.65945, 0.782664, 1.18721" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0248438, 0.0280144, 0.0352733, 0.0518406, 0.0707655, 0.0896598, 0.132937, 0.176122, 0.274911, 0.373611, 0.824843", \
          "0.0248487, 0.0280217, 0.0352625, 0.0518358, 0.07077, 0.0896789, 0.132917, 0.176168, 0.27495, 0.373638, 0.824927", \
          "0.0248286, 0.0280076, 0.0352755, 0.0518372, 0.0707728, 0.0896819, 0.132934, 0.176126, 0.274937, 0.373577, 0.825009", \
          "0.0290468, 0.0315495, 0.0375948, 0.0525326, 0.0707944, 0.0896703, 0.132942, 0.176163, 0.274953, 0.373615, 0.824965", \
          "0.0469411, 0.0496338, 0.0552338, 0.0663699, 0.0805137, 0.0960964, 0.13487, 0.176325, 0.274927, 0.37358, 0.825036", \
          "0.0780657, 0.0822949, 0.09099, 0.107415, 0.122894, 0.136321, 0.165352, 0.198185, 0.282843, 0.375187, 0.824852", \
          "0.106157, 0.111788, 0.123275, 0.144875, 0.165048, 0.182266, 0.215497, 0.24384, 0.31512, 0.396322, 0.825084", \
          "0.130584, 0.137375, 0.15119, 0.177256, 0.201454, 0.222087, 0.261539, 0.294437, 0.359993, 0.432047, 0.830519", \
          "0.178492, 0.187487, 0.205797, 0.240252, 0.272156, 0.299302, 0.350901, 0.393701, 0.473616, 0.539659, 0.881595", \
          "0.220936, 0.231695, 0.253777, 0.295252, 0.333551, 0.366177, 0.428202, 0.479433, 0.574644, 0.652679, 0.96496" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.064431, 0.0699692, 0.0824563, 0.1106, 0.142555, 0.174421, 0.247235, 0.31999, 0.486256, 0.652405, 1.41239", \
          "0.065458, 0.071084, 0.0837366, 0.112118, 0.144216, 0.176166, 0.249083, 0.321879, 0.488207, 0.654384, 1.41441", \
          "0.0690602, 0.0747498, 0.0875654, 0.11624, 0.148568, 0.180663, 0.253774, 0.326684, 0.493129, 0.659362, 1.41949", \
          "0.0784646, 0.0841211, 0.0969408, 0.125793, 0.158321, 0.19059, 0.263993, 0.337083, 0.50375, 0.670093, 1.43041", \
          "0.0986771, 0.10509, 0.118378, 0.147021, 0.179515, 0.211841, 0.285435, 0.358731, 0.525723, 0.692267, 1.45292", \
          "0.128534, 0.137214, 0.15546, 0.191861, 0.228482, 0.261759, 0.335053, 0.408223, 0.57523, 0.741917, 1.50297", \
          "0.153814, 0.164501, 0.186858, 0.230866, 0.27414, 0.313035, 0.392915, 0.46606, 0.632567, 0.798967, 1.55986", \
          "0.175903, 0.188087, 0.213594, 0.263739, 0.312781, 0.356487, 0.4449, 0.52401, 0.691016, 0.857015, 1.61713", \
          "0.219877, 0.234673, 0.265671, 0.326578, 0.386015, 0.438746, 0.544188, 0.6367, 0.822789, 0.990587, 1.74829", \
          "0.258216, 0.275165, 0.310637, 0.380269, 0.448104, 0.508184, 0.62788, 0.732193, 0.939184, 1.12183, 1.8814" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0471021, 0.0543067, 0.0707784, 0.108342, 0.151222, 0.194084, 0.292125, 0.390147, 0.614264, 0.838247, 1.86295", \
          "0.0471021, 0.0543123, 0.070781, 0.108337, 0.151225, 0.194085, 0.292131, 0.390165, 0.614274, 0.838245, 1.86294", \
          "0.0471126, 0.0543163, 0.0707832, 0.108341, 0.151232, 0.194079, 0.292134, 0.390148, 0.61428, 0.838254, 1.86296", \
          "0.0472055, 0.0543703, 0.0708013, 0.108348, 0.151233, 0.194089, 0.292137, 0.390151, 0.614285, 0.838278, 1.86296", \
          "0.0556416, 0.0616122, 0.0758802, 0.110247, 0.151414, 0.1941, 0.292143, 0.390168, 0.614293, 0.838248, 1.86295", \
          "0.0828564, 0.0894324, 0.103871, 0.134645, 0.169309, 0.206514, 0.296785, 0.391151, 0.614284, 0.838292, 1.86298", \
          "0.110453, 0.117666, 0.133389, 0.166703, 0.20236, 0.236145, 0.317403, 0.404919, 0.61712, 0.838283, 1.86301", \
          "0.134854, 0.142832, 0.160083, 0.195984, 0.233668, 0.269379, 0.347133, 0.428425, 0.629834, 0.842996, 1.86303", \
          "0.181911, 0.191597, 0.212289, 0.254358, 0.297287, 0.336942, 0.421082, 0.500393, 0.681668, 0.878246, 1.8631", \
          "0.22294, 0.234006, 0.257672, 0.30558, 0.35356, 0.397333, 0.488345, 0.572372, 0.751987, 0.934707, 1.87562" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0286378, 0.0311567, 0.0367445, 0.0490042, 0.0625988, 0.075971, 0.106183, 0.136136, 0.204226, 0.272046, 0.581509", \
          "0.030867, 0.0333919, 0.0390018, 0.0512824, 0.0648896, 0.0782656, 0.108483, 0.138439, 0.206531, 0.27437, 0.583831", \
          "0.0362726, 0.0388006, 0.0444141, 0.0567459, 0.0703837, 0.0837858, 0.114034, 0.143999, 0.21211, 0.279947, 0.589426", \
          "0.049348, 0.0517439, 0.0572283, 0.069502, 0.0831642, 0.0965922, 0.12687, 0.15687, 0.224995, 0.292845, 0.602301", \
          "0.0718014, 0.0755565, 0.0833797, 0.098455, 0.112716, 0.126079, 0.156353, 0.186341, 0.254458, 0.322308, 0.631765", \
          "0.100275, 0.106047, 0.118191, 0.141913, 0.164618, 0.184261, 0.221998, 0.253487, 0.321578, 0.389321, 0.698518", \
          "0.119543, 0.126914, 0.142453, 0.173119, 0.20277, 0.228588, 0.278504, 0.320129, 0.397633, 0.465468, 0.774356", \
          "0.132815, 0.141412, 0.159611, 0.195735, 0.230888, 0.261697, 0.321529, 0.371715, 0.46525, 0.541285, 0.850429", \
          "0.151919, 0.162693, 0.185556, 0.231208, 0.276028, 0.315595, 0.393158, 0.458817, 0.582333, 0.683065, 1.02273", \
          "0.162974, 0.175434, 0.20194, 0.255077, 0.307442, 0.35384, 0.445354, 0.523297, 0.670967, 0.79222, 1.19302" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0298532, 0.0330563, 0.04036, 0.0569877, 0.0759496, 0.0948723, 0.138175, 0.181429, 0.280287, 0.379106, 0.830521", \
          "0.0297832, 0.0330011, 0.0403268, 0.056973, 0.0759367, 0.0948769, 0.138186, 0.181465, 0.28034, 0.379032, 0.830518", \
          "0.0294404, 0.0327453, 0.0401997, 0.056933, 0.0759354, 0.0948634, 0.138177, 0.181445, 0.28033, 0.379082, 0.830508", \
          "0.0322833, 0.0350189, 0.0415248, 0.0571456, 0.075852, 0.0948717, 0.138194, 0.181452, 0.280333, 0.379063, 0.830713", \
          "0.0495972, 0.0522381, 0.0576719, 0.0692414, 0.0841374, 0.100217, 0.139663, 0.181577, 0.280365, 0.379136, 0.830716", \
          "0.0816569, 0.085744, 0.0941346, 0.110132, 0.125354, 0.138554, 0.168449, 0.202051, 0.287656, 0.380576, 0.830602", \
          "0.110544, 0.115946, 0.127052, 0.148102, 0.167912, 0.184911, 0.217852, 0.24633, 0.31881, 0.400785, 0.830802", \
          "0.135459, 0.142004, 0.155399, 0.180849, 0.204616, 0.225034, 0.26408, 0.29689, 0.362828, 0.435915, 0.835862", \
          "0.183953, 0.192581, 0.210326, 0.244065, 0.275522, 0.302421, 0.353695, 0.396257, 0.475971, 0.541987, 0.886187", \
          "0.226397, 0.236802, 0.258215, 0.298744, 0.336647, 0.369114, 0.430854, 0.481979, 0.577038, 0.655003, 0.969062" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0690606, 0.0746074, 0.0871079, 0.115261, 0.147219, 0.179087, 0.251904, 0.324658, 0.490921, 0.657072, 1.41705", \
          "0.0707882, 0.0764223, 0.0890857, 0.117468, 0.149569, 0.181521, 0.254437, 0.327241, 0.493563, 0.65974, 1.41977", \
          "0.075325, 0.0810193, 0.0938404, 0.122535, 0.154862, 0.186961, 0.260069, 0.332979, 0.499425, 0.665653, 1.42578", \
          "0.0853312, 0.0909946, 0.103827, 0.132683, 0.165225, 0.197512, 0.270915, 0.344005, 0.510679, 0.677026, 1.43733", \
          "0.105353, 0.111263, 0.124035, 0.152702, 0.185233, 0.21758, 0.291204, 0.364496, 0.531479, 0.698025, 1.45869", \
          "0.133517, 0.141129, 0.157482, 0.191393, 0.226832, 0.259928, 0.333333, 0.406599, 0.573752, 0.740511, 1.50165", \
          "0.155024, 0.164453, 0.184345, 0.224295, 0.26478, 0.302136, 0.381026, 0.454564, 0.621329, 0.787926, 1.54936", \
          "0.172166, 0.183168, 0.20621, 0.251748, 0.296967, 0.338058, 0.423484, 0.502023, 0.669829, 0.836056, 1.59688", \
          "0.206107, 0.219705, 0.248138, 0.303894, 0.358365, 0.406981, 0.505725, 0.594457, 0.778226, 0.94743, 1.7058", \
          "0.237317, 0.252849, 0.285326, 0.348997, 0.411003, 0.46599, 0.57649, 0.674347, 0.873842, 1.055, 1.81689" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0471023, 0.0543071, 0.0707807, 0.108341, 0.15123, 0.194077, 0.292127, 0.390162, 0.614266, 0.838261, 1.86294", \
          "0.0471055, 0.0543113, 0.0707817, 0.108343, 0.15123, 0.194077, 0.292131, 0.390154, 0.614256, 0.83824, 1.86293", \
          "0.0471127, 0.0543173, 0.0707832, 0.108339, 0.151232, 0.194087, 0.292132, 0.390165, 0.614275, 0.838261, 1.86295", \
          "0.0471362, 0.0543361, 0.0707843, 0.108347, 0.151232, 0.194088, 0.292127, 0.390166, 0.614281, 0.838257, 1.86295", \
          "0.0514377, 0.0579698, 0.0732284, 0.109029, 0.151276, 0.19409, 0.292137, 0.390171, 0.614265, 0.838282, 1.86294", \
          "0.0714763, 0.0782014, 0.0932836, 0.126327, 0.163739, 0.202826, 0.295596, 0.390973, 0.614306, 0.838272, 1.86295", \
          "0.095787, 0.10269, 0.118117, 0.152069, 0.189604, 0.226081, 0.31181, 0.402177, 0.617109, 0.838288, 1.86302", \
          "0.120496, 0.127628, 0.143436, 0.177954, 0.215975, 0.253139, 0.336052, 0.421319, 0.628055, 0.843231, 1.86302", \
          "0.171426, 0.179426, 0.196869, 0.234167, 0.27408, 0.312488, 0.397728, 0.480931, 0.671349, 0.873739, 1.8637", \
          "0.214597, 0.223697, 0.243461, 0.284838, 0.327934, 0.368434, 0.4568, 0.541844, 0.730986, 0.921252, 1.87734" \
          );
        }
      }
    }
  }
}
