/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_m55C_1v80: written by `graze liberty sky130 tt_m55C_1v80 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_m55C_1v80") {
  /* model extrapolation: tt_m55C_1v80 lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_temperature : -55;
  nom_voltage : 1.8;
  operating_conditions ("tt_m55C_1v80") {
    process : 1;
    temperature : -55;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_m55C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
  }
  cell ("sky130_fd_sc_hd__a21oi_2") {
    area : 8.758400000;
    cell_footprint : "sky130_fd_sc_hd__a21oi";
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00451286;
      rise_capacitance : 0.00449482;
      fall_capacitance : 0.00453091;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00486001;
      rise_capacitance : 0.00484991;
      fall_capacitance : 0.00487012;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00468508;
      rise_capacitance : 0.00468514;
      fall_capacitance : 0.00468502;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&!B1) | (!A2&!B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        sdf_cond : "A2&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.068828, 0.0718928, 0.0749194, 0.0816668, 0.0882871, 0.103015, 0.117521, 0.149972, 0.182174, 0.254748, 0.327033, 0.49062, 0.654006, 1.02359, 1.39364", \
          "0.0701274, 0.0732224, 0.0762852, 0.0831335, 0.0898661, 0.104847, 0.119568, 0.152374, 0.184808, 0.257688, 0.330146, 0.493928, 0.657416, 1.0271, 1.3972", \
          "0.0755853, 0.0786134, 0.0816245, 0.0883949, 0.0950949, 0.110101, 0.12492, 0.158019, 0.190722, 0.264044, 0.33678, 0.500915, 0.664588, 1.03448, 1.40468", \
          "0.0912292, 0.0941613, 0.0970807, 0.103663, 0.1102, 0.124932, 0.139583, 0.172567, 0.205332, 0.278959, 0.351995, 0.516625, 0.680592, 1.05087, 1.42125", \
          "0.127057, 0.129957, 0.132834, 0.139306, 0.145729, 0.16021, 0.174634, 0.207186, 0.239664, 0.312998, 0.386045, 0.550975, 0.715266, 1.08606, 1.45678", \
          "0.196933, 0.200588, 0.204158, 0.211985, 0.219503, 0.235727, 0.251023, 0.283606, 0.31588, 0.388815, 0.461548, 0.626133, 0.790434, 1.16156, 1.53258", \
          "0.264503, 0.269038, 0.273436, 0.282974, 0.292013, 0.311166, 0.328993, 0.36624, 0.400763, 0.474002, 0.54669, 0.711123, 0.875313, 1.24638, 1.61753", \
          "0.325231, 0.33065, 0.335897, 0.347206, 0.357845, 0.380085, 0.400472, 0.442259, 0.480264, 0.55864, 0.631602, 0.79611, 0.960249, 1.33135, 1.70257", \
          "0.447357, 0.454667, 0.461694, 0.476804, 0.490901, 0.520045, 0.5463, 0.598658, 0.644787, 0.736653, 0.818713, 0.987739, 1.15218, 1.52334, 1.89467", \
          "0.556587, 0.565605, 0.574303, 0.592909, 0.61021, 0.645792, 0.67763, 0.740348, 0.794701, 0.900289, 0.99222, 1.17635, 1.34368, 1.71545, 2.08688" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0430433, 0.046746, 0.0504531, 0.0588635, 0.0672456, 0.0862338, 0.105196, 0.148088, 0.190942, 0.287899, 0.384684, 0.603938, 0.823005, 1.3188, 1.81522", \
          "0.0430928, 0.0467892, 0.0504949, 0.058882, 0.0672679, 0.0862446, 0.105201, 0.148097, 0.190935, 0.287892, 0.384673, 0.603945, 0.823055, 1.31881, 1.81522", \
          "0.0431625, 0.0468519, 0.0505483, 0.0589256, 0.0672941, 0.0862527, 0.105212, 0.148091, 0.190942, 0.2879, 0.384664, 0.603928, 0.823052, 1.3188, 1.81514", \
          "0.0432259, 0.0469223, 0.0505988, 0.0589582, 0.0673174, 0.0862778, 0.105226, 0.148102, 0.190935, 0.287907, 0.38469, 0.603952, 0.823056, 1.31879, 1.81518", \
          "0.044294, 0.0477983, 0.05137, 0.0594982, 0.0677002, 0.0864459, 0.10531, 0.148111, 0.190938, 0.28791, 0.384675, 0.603957, 0.823047, 1.31881, 1.81518", \
          "0.0566318, 0.0601272, 0.0635874, 0.0711845, 0.0784027, 0.09506, 0.11214, 0.151985, 0.19284, 0.287986, 0.384706, 0.603964, 0.823065, 1.31875, 1.81515", \
          "0.0707841, 0.0745689, 0.0782905, 0.0865333, 0.0945228, 0.112026, 0.12895, 0.165598, 0.203704, 0.293729, 0.386786, 0.603977, 0.82309, 1.31884, 1.81525", \
          "0.0851271, 0.0892319, 0.0932524, 0.102059, 0.110589, 0.128956, 0.146436, 0.184317, 0.220387, 0.305465, 0.394811, 0.605747, 0.823064, 1.31884, 1.81518", \
          "0.116518, 0.121369, 0.12611, 0.136423, 0.146128, 0.166757, 0.185977, 0.22631, 0.264302, 0.346194, 0.427371, 0.624545, 0.831775, 1.31887, 1.81534", \
          "0.14628, 0.151809, 0.157313, 0.169027, 0.18005, 0.203089, 0.224159, 0.267501, 0.307471, 0.391859, 0.472501, 0.657004, 0.854405, 1.3258, 1.81533" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0188407, 0.0197834, 0.0207104, 0.0227466, 0.0247206, 0.029027, 0.033179, 0.0422445, 0.0510473, 0.0705253, 0.0896806, 0.132672, 0.175408, 0.271826, 0.368228", \
          "0.0210544, 0.0219887, 0.022906, 0.0249327, 0.0268956, 0.0311893, 0.0353338, 0.0443887, 0.0531874, 0.0726651, 0.0918206, 0.134817, 0.177554, 0.273971, 0.37038", \
          "0.0264564, 0.0273462, 0.0282263, 0.0301896, 0.0321077, 0.036342, 0.0404547, 0.0494831, 0.0582747, 0.0777502, 0.0969115, 0.139911, 0.182655, 0.279081, 0.375476", \
          "0.0382402, 0.0392681, 0.0402763, 0.042427, 0.0444413, 0.0486469, 0.0525707, 0.0614116, 0.0701391, 0.0895808, 0.108736, 0.151743, 0.194489, 0.290912, 0.387318", \
          "0.0548483, 0.0563705, 0.0578448, 0.0610234, 0.0639941, 0.0702033, 0.0758559, 0.0871893, 0.0971701, 0.116918, 0.135944, 0.178893, 0.221621, 0.318022, 0.414409", \
          "0.0752377, 0.0775131, 0.0797357, 0.0845222, 0.0890216, 0.0984496, 0.107019, 0.124199, 0.139253, 0.168485, 0.193424, 0.240977, 0.283453, 0.37967, 0.47595", \
          "0.0872765, 0.0902316, 0.0931002, 0.0993055, 0.105167, 0.117371, 0.12848, 0.150762, 0.170264, 0.207988, 0.240026, 0.300705, 0.351571, 0.449857, 0.545894", \
          "0.0934626, 0.0970118, 0.100462, 0.107891, 0.114892, 0.129533, 0.142814, 0.169448, 0.192725, 0.237675, 0.275743, 0.347571, 0.40749, 0.51958, 0.616198", \
          "0.0954225, 0.100109, 0.104691, 0.114529, 0.12379, 0.143148, 0.1607, 0.195793, 0.226359, 0.285175, 0.334759, 0.427818, 0.505038, 0.648398, 0.767078", \
          "0.087197, 0.092916, 0.098481, 0.110448, 0.12171, 0.145215, 0.16652, 0.208994, 0.245912, 0.316692, 0.376153, 0.487385, 0.579292, 0.749152, 0.889158" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0171592, 0.0181461, 0.0191173, 0.0213082, 0.0234698, 0.0283045, 0.0330981, 0.0438915, 0.0546241, 0.0790308, 0.10354, 0.159139, 0.214813, 0.340892, 0.467277", \
          "0.0168821, 0.017886, 0.0188826, 0.021093, 0.0232669, 0.0281528, 0.03298, 0.0437969, 0.0545963, 0.0790121, 0.103454, 0.159151, 0.214815, 0.340915, 0.46718", \
          "0.0164092, 0.017392, 0.0183487, 0.0205436, 0.0227135, 0.0277489, 0.032679, 0.0436199, 0.0544955, 0.0789934, 0.103506, 0.159098, 0.214833, 0.340991, 0.467273", \
          "0.020593, 0.021383, 0.0221258, 0.0238218, 0.025577, 0.0296977, 0.033965, 0.0440359, 0.0544537, 0.0788759, 0.103383, 0.159107, 0.214821, 0.340917, 0.467281", \
          "0.0300512, 0.031226, 0.0323492, 0.0347939, 0.0370956, 0.0419095, 0.0463028, 0.0552006, 0.0635626, 0.0840644, 0.106029, 0.159225, 0.214808, 0.340894, 0.467258", \
          "0.0476632, 0.049409, 0.0510958, 0.0546658, 0.0580042, 0.0648771, 0.0710578, 0.0834006, 0.0942352, 0.115633, 0.134346, 0.177502, 0.225135, 0.342478, 0.467248", \
          "0.0643134, 0.0666178, 0.0687828, 0.0734357, 0.0777279, 0.0865346, 0.0943738, 0.109883, 0.123357, 0.149389, 0.1718, 0.215555, 0.256568, 0.360581, 0.474985", \
          "0.0793097, 0.0820365, 0.0846435, 0.0902151, 0.0953353, 0.105808, 0.115148, 0.133398, 0.14908, 0.17923, 0.204915, 0.254349, 0.297108, 0.390911, 0.496288", \
          "0.10995, 0.113546, 0.117018, 0.124368, 0.131145, 0.14486, 0.15696, 0.18046, 0.200458, 0.238448, 0.270448, 0.331033, 0.382242, 0.481623, 0.57218", \
          "0.137906, 0.142389, 0.146553, 0.15549, 0.163686, 0.180282, 0.194712, 0.222734, 0.2464, 0.291125, 0.328431, 0.398428, 0.457367, 0.569607, 0.666422" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B1";
        sdf_cond : "A1&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0922764, 0.095141, 0.0980062, 0.10445, 0.11084, 0.12524, 0.13955, 0.171776, 0.203886, 0.276392, 0.348682, 0.512308, 0.675736, 1.0454, 1.41549", \
          "0.0943063, 0.0972139, 0.100105, 0.106612, 0.113071, 0.127573, 0.141968, 0.174328, 0.206524, 0.279142, 0.351487, 0.515187, 0.678647, 1.04834, 1.41845", \
          "0.100367, 0.103287, 0.1062, 0.11275, 0.119242, 0.13384, 0.148325, 0.180856, 0.213175, 0.28599, 0.358455, 0.522302, 0.685841, 1.05562, 1.42577", \
          "0.116274, 0.119169, 0.122064, 0.128578, 0.135038, 0.149606, 0.164077, 0.196662, 0.229066, 0.302065, 0.374674, 0.538749, 0.702423, 1.07237, 1.44259", \
          "0.152395, 0.155266, 0.158132, 0.164605, 0.171037, 0.185514, 0.199928, 0.232378, 0.264702, 0.337674, 0.410352, 0.574615, 0.738447, 1.10861, 1.47901", \
          "0.227531, 0.230743, 0.233918, 0.240967, 0.247843, 0.262593, 0.277015, 0.309417, 0.341687, 0.414527, 0.487098, 0.651306, 0.815196, 1.18556, 1.5561", \
          "0.301803, 0.30558, 0.309285, 0.31749, 0.325412, 0.342637, 0.35907, 0.394219, 0.427147, 0.500095, 0.572714, 0.736925, 0.900873, 1.27133, 1.64194", \
          "0.369478, 0.373843, 0.378119, 0.387506, 0.396547, 0.416022, 0.434399, 0.473197, 0.509327, 0.58511, 0.65788, 0.82223, 0.986202, 1.35684, 1.72754", \
          "0.506598, 0.512264, 0.517836, 0.529958, 0.541552, 0.56624, 0.58916, 0.636449, 0.679407, 0.767203, 0.847072, 1.01427, 1.17857, 1.54947, 1.92046", \
          "0.629691, 0.636602, 0.643354, 0.658075, 0.672091, 0.701798, 0.729174, 0.785056, 0.834968, 0.9348, 1.02365, 1.20418, 1.37034, 1.74185, 2.11307" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0591831, 0.0629468, 0.0667127, 0.0752149, 0.0836875, 0.102827, 0.121907, 0.164977, 0.207959, 0.305151, 0.402098, 0.621608, 0.840874, 1.33681, 1.83346", \
          "0.0591891, 0.0629568, 0.0667146, 0.0752202, 0.0836963, 0.10283, 0.121901, 0.164977, 0.207969, 0.305145, 0.4021, 0.6216, 0.840864, 1.33687, 1.83347", \
          "0.0592096, 0.0629756, 0.066733, 0.0752331, 0.0837014, 0.102833, 0.121904, 0.164986, 0.20797, 0.305153, 0.40209, 0.62162, 0.840875, 1.33684, 1.83344", \
          "0.0592286, 0.0629913, 0.0667464, 0.0752405, 0.0837049, 0.102839, 0.121913, 0.164985, 0.207977, 0.30516, 0.402087, 0.621592, 0.840881, 1.33687, 1.83347", \
          "0.059425, 0.0631698, 0.0669031, 0.0753495, 0.0837975, 0.102876, 0.121938, 0.164992, 0.20798, 0.305171, 0.402095, 0.621631, 0.840872, 1.3369, 1.83348", \
          "0.0684631, 0.0718275, 0.0752043, 0.0828788, 0.0905654, 0.10822, 0.126052, 0.167069, 0.208753, 0.305205, 0.402134, 0.621606, 0.840921, 1.33685, 1.83344", \
          "0.0823563, 0.0860695, 0.0897187, 0.0978226, 0.105772, 0.123235, 0.139931, 0.178166, 0.217504, 0.309245, 0.403282, 0.62167, 0.840922, 1.33693, 1.83353", \
          "0.0964584, 0.100444, 0.104313, 0.112905, 0.121213, 0.13939, 0.156905, 0.194901, 0.231945, 0.319406, 0.410131, 0.62277, 0.840954, 1.3369, 1.83351", \
          "0.128076, 0.132641, 0.137108, 0.146865, 0.15616, 0.176295, 0.195221, 0.235582, 0.273863, 0.356489, 0.439781, 0.639612, 0.848285, 1.337, 1.83355", \
          "0.158334, 0.163536, 0.168559, 0.179522, 0.190002, 0.212118, 0.232725, 0.275816, 0.31597, 0.401148, 0.482394, 0.670102, 0.869408, 1.34287, 1.83365" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0226956, 0.023634, 0.0245539, 0.0265873, 0.0285548, 0.0328504, 0.0369962, 0.0460509, 0.0548524, 0.0743248, 0.0934802, 0.136472, 0.179208, 0.275629, 0.372033", \
          "0.0250921, 0.0260276, 0.0269467, 0.0289753, 0.0309374, 0.0352319, 0.0393726, 0.0484244, 0.0572192, 0.0766924, 0.0958462, 0.138841, 0.181579, 0.277996, 0.374401", \
          "0.0301404, 0.031059, 0.0319614, 0.0339627, 0.0359097, 0.0401815, 0.0443105, 0.0533528, 0.0621494, 0.0816218, 0.10078, 0.143775, 0.186516, 0.28294, 0.379345", \
          "0.0406385, 0.0416192, 0.0425743, 0.0446712, 0.0466832, 0.0509812, 0.0550682, 0.0640807, 0.0728731, 0.0923748, 0.111546, 0.154564, 0.197319, 0.293747, 0.390153", \
          "0.057934, 0.0592296, 0.0604923, 0.0632265, 0.0657978, 0.0712411, 0.0762642, 0.0866715, 0.0962604, 0.116372, 0.135688, 0.17888, 0.221689, 0.318209, 0.414641", \
          "0.0818174, 0.0837521, 0.085624, 0.0896987, 0.0935407, 0.101578, 0.108922, 0.123766, 0.136889, 0.162867, 0.185785, 0.232526, 0.276038, 0.373072, 0.46974", \
          "0.0980856, 0.100602, 0.103047, 0.10834, 0.11333, 0.123799, 0.133343, 0.152582, 0.169512, 0.202445, 0.230716, 0.285678, 0.334135, 0.434148, 0.531395", \
          "0.108509, 0.111536, 0.114481, 0.120852, 0.126858, 0.13946, 0.150925, 0.174015, 0.194258, 0.233505, 0.266904, 0.330636, 0.385078, 0.493164, 0.592239", \
          "0.119796, 0.123851, 0.127783, 0.136301, 0.144345, 0.161169, 0.176483, 0.207191, 0.234004, 0.28567, 0.329307, 0.411408, 0.479866, 0.609255, 0.721294", \
          "0.120553, 0.125529, 0.130358, 0.140814, 0.150682, 0.171309, 0.190049, 0.227539, 0.260161, 0.322775, 0.375409, 0.473836, 0.555199, 0.706435, 0.833352" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0170325, 0.0180154, 0.0190024, 0.0211947, 0.0233614, 0.028224, 0.0330237, 0.0438334, 0.0546268, 0.0790608, 0.103494, 0.159098, 0.214815, 0.340847, 0.467043", \
          "0.0169202, 0.0179131, 0.0188951, 0.021098, 0.0232717, 0.028134, 0.0329583, 0.0437846, 0.0545872, 0.0790132, 0.103508, 0.159069, 0.214806, 0.340921, 0.46729", \
          "0.0166381, 0.0176335, 0.0186271, 0.0208413, 0.0230488, 0.0279698, 0.0328283, 0.0436964, 0.0545247, 0.0790214, 0.10345, 0.159121, 0.214816, 0.340959, 0.467255", \
          "0.0187492, 0.0195951, 0.0204204, 0.0223736, 0.0243401, 0.0288566, 0.0334435, 0.0439146, 0.0544983, 0.0789652, 0.103495, 0.159122, 0.214806, 0.340918, 0.467258", \
          "0.0261903, 0.02713, 0.0280345, 0.0300853, 0.0320823, 0.0364616, 0.0407466, 0.0501793, 0.0595359, 0.0818879, 0.105013, 0.159333, 0.214832, 0.340942, 0.467259", \
          "0.0413706, 0.0426425, 0.043904, 0.0466093, 0.049188, 0.054681, 0.0598149, 0.0704965, 0.0804248, 0.101662, 0.122214, 0.170029, 0.22094, 0.342268, 0.467379", \
          "0.0559869, 0.0576021, 0.0591788, 0.0626027, 0.0658566, 0.0726958, 0.0789473, 0.091758, 0.103252, 0.126588, 0.148115, 0.194465, 0.240159, 0.352791, 0.472244", \
          "0.0691869, 0.0711082, 0.0729712, 0.077026, 0.0808292, 0.0888811, 0.0962074, 0.11097, 0.124058, 0.150024, 0.173171, 0.221112, 0.26686, 0.37138, 0.48488", \
          "0.096364, 0.0988688, 0.101288, 0.106505, 0.111467, 0.121742, 0.131149, 0.149829, 0.166141, 0.19787, 0.225162, 0.279201, 0.327885, 0.431211, 0.53297", \
          "0.121596, 0.124585, 0.127474, 0.133789, 0.139695, 0.151965, 0.162944, 0.185005, 0.204073, 0.240863, 0.272251, 0.33276, 0.385418, 0.493326, 0.595525" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        sdf_cond : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0684942, 0.0714718, 0.0744341, 0.0810911, 0.0876631, 0.102386, 0.116942, 0.149543, 0.181886, 0.25469, 0.327136, 0.490944, 0.65446, 1.02421, 1.39434", \
          "0.069498, 0.0724877, 0.0754632, 0.0821542, 0.088768, 0.103601, 0.118273, 0.151093, 0.183609, 0.256685, 0.329299, 0.493316, 0.656939, 1.02681, 1.397", \
          "0.0741415, 0.0771117, 0.0800726, 0.0867363, 0.0933347, 0.108166, 0.122857, 0.15581, 0.188477, 0.261864, 0.334713, 0.499069, 0.662886, 1.03299, 1.40331", \
          "0.0880778, 0.0910071, 0.0939144, 0.100487, 0.107016, 0.121711, 0.136305, 0.169136, 0.201775, 0.27525, 0.348257, 0.512973, 0.67706, 1.04754, 1.41807", \
          "0.122709, 0.125567, 0.128422, 0.134893, 0.141328, 0.15586, 0.17032, 0.202895, 0.235342, 0.308558, 0.381467, 0.546207, 0.710445, 1.0813, 1.4521", \
          "0.19759, 0.201285, 0.204894, 0.212736, 0.220168, 0.235869, 0.250217, 0.282295, 0.314498, 0.387307, 0.459922, 0.624264, 0.788334, 1.15915, 1.53011", \
          "0.267026, 0.271828, 0.276504, 0.286653, 0.296266, 0.31646, 0.334954, 0.372371, 0.405409, 0.477717, 0.550072, 0.71403, 0.877848, 1.24837, 1.61923", \
          "0.328194, 0.333928, 0.339515, 0.351649, 0.363121, 0.38721, 0.40922, 0.453517, 0.492518, 0.568734, 0.640788, 0.804368, 0.967963, 1.33816, 1.70884", \
          "0.449647, 0.457217, 0.46461, 0.480575, 0.495654, 0.527209, 0.555987, 0.613645, 0.664108, 0.761701, 0.844719, 1.00962, 1.17265, 1.54212, 1.91238", \
          "0.557603, 0.566779, 0.57562, 0.594869, 0.61302, 0.651025, 0.685589, 0.754751, 0.815072, 0.931265, 1.02953, 1.2154, 1.37836, 1.74701, 2.1168" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0590797, 0.0628605, 0.06664, 0.0751634, 0.0836547, 0.102807, 0.121892, 0.164976, 0.207973, 0.305144, 0.402085, 0.621621, 0.840889, 1.33686, 1.83347", \
          "0.0590535, 0.0628416, 0.0666212, 0.0751521, 0.0836412, 0.102796, 0.121895, 0.164981, 0.207971, 0.305152, 0.402083, 0.621609, 0.840863, 1.33682, 1.83349", \
          "0.0589771, 0.0627787, 0.0665607, 0.0751125, 0.0836152, 0.102783, 0.121889, 0.164977, 0.207969, 0.305161, 0.402088, 0.621621, 0.840857, 1.33687, 1.83347", \
          "0.0586925, 0.0625313, 0.0663501, 0.0749564, 0.0835032, 0.102737, 0.12186, 0.164974, 0.207961, 0.305165, 0.402111, 0.621596, 0.840898, 1.33684, 1.83349", \
          "0.0602848, 0.0637746, 0.0672979, 0.0753284, 0.0834458, 0.102171, 0.12139, 0.164892, 0.207953, 0.305169, 0.402097, 0.621625, 0.840867, 1.3369, 1.8334", \
          "0.0824421, 0.0858429, 0.0892009, 0.0957302, 0.10206, 0.117131, 0.132927, 0.170661, 0.21035, 0.304894, 0.40211, 0.621646, 0.84092, 1.33685, 1.83342", \
          "0.106374, 0.110317, 0.114134, 0.122438, 0.13029, 0.146832, 0.161882, 0.193804, 0.228501, 0.313589, 0.404455, 0.621634, 0.840946, 1.33693, 1.83351", \
          "0.128583, 0.133157, 0.137521, 0.146918, 0.155719, 0.174171, 0.190988, 0.225431, 0.256307, 0.333234, 0.417366, 0.623312, 0.840904, 1.33692, 1.83352", \
          "0.173625, 0.179346, 0.18492, 0.196763, 0.207725, 0.230381, 0.25075, 0.291518, 0.32759, 0.399283, 0.470676, 0.653005, 0.852459, 1.33701, 1.83354", \
          "0.213605, 0.220521, 0.227089, 0.241134, 0.25412, 0.280779, 0.304492, 0.351344, 0.392248, 0.472596, 0.542968, 0.705652, 0.888771, 1.34494, 1.83362" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0101252, 0.0106128, 0.0110941, 0.0121687, 0.0132252, 0.0155856, 0.0179221, 0.0231756, 0.0284053, 0.0402244, 0.0520098, 0.0787086, 0.105382, 0.165729, 0.226154", \
          "0.0124673, 0.012968, 0.0134616, 0.0145601, 0.0156398, 0.0180337, 0.0203944, 0.0256773, 0.0309262, 0.0427655, 0.054562, 0.0812679, 0.107949, 0.168298, 0.228727", \
          "0.0173509, 0.0180118, 0.0186403, 0.0199646, 0.0211777, 0.0236058, 0.0259899, 0.0313037, 0.036573, 0.0484395, 0.0602546, 0.0869773, 0.113664, 0.174024, 0.234459", \
          "0.0238986, 0.0249404, 0.025932, 0.0280239, 0.0299359, 0.0337963, 0.037184, 0.0437555, 0.0493467, 0.0612101, 0.0730223, 0.0997457, 0.126438, 0.186806, 0.247243", \
          "0.0316416, 0.033288, 0.0348539, 0.0381634, 0.0411927, 0.0472974, 0.0526462, 0.0629584, 0.0716816, 0.0881064, 0.101773, 0.128701, 0.155328, 0.215624, 0.276034", \
          "0.0380225, 0.0406658, 0.0431819, 0.0484793, 0.0533152, 0.0630366, 0.0715368, 0.0878808, 0.101643, 0.127327, 0.14848, 0.187577, 0.219705, 0.281141, 0.341327", \
          "0.037822, 0.0414078, 0.0448184, 0.0519504, 0.0584472, 0.0714437, 0.0827621, 0.104426, 0.122602, 0.156406, 0.184139, 0.235069, 0.276627, 0.352872, 0.415676", \
          "0.0335262, 0.0379533, 0.0421587, 0.0509489, 0.0589243, 0.0748377, 0.088627, 0.114922, 0.136903, 0.177642, 0.21096, 0.271959, 0.321547, 0.412122, 0.486059", \
          "0.0150909, 0.0212424, 0.0270529, 0.0392096, 0.0501877, 0.0719692, 0.0907335, 0.126243, 0.155708, 0.209921, 0.253985, 0.33422, 0.399112, 0.516955, 0.612657", \
          "-0.010836, -0.003125, 0.004155, 0.019324, 0.033024, 0.060095, 0.083338, 0.127099, 0.163206, 0.229254, 0.282661, 0.379425, 0.457349, 0.598403, 0.71252" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.00827381, 0.00894431, 0.00962114, 0.0111379, 0.0126424, 0.0159603, 0.0191616, 0.0261663, 0.033028, 0.0484086, 0.063718, 0.0983659, 0.133049, 0.211409, 0.289971", \
          "0.00827812, 0.00895104, 0.00962444, 0.0111444, 0.0126476, 0.0159657, 0.0191645, 0.0261704, 0.0330279, 0.0484106, 0.0637139, 0.0983783, 0.133048, 0.211458, 0.289963", \
          "0.0106288, 0.0110817, 0.0115549, 0.0127132, 0.0139337, 0.0167756, 0.0196574, 0.0262542, 0.0330316, 0.0484115, 0.0637243, 0.0984064, 0.133048, 0.211443, 0.289973", \
          "0.0186714, 0.0191108, 0.0195511, 0.0205313, 0.0215263, 0.023662, 0.0256138, 0.0305989, 0.0360768, 0.0495762, 0.0640098, 0.0983794, 0.132995, 0.211417, 0.289963", \
          "0.032054, 0.0326261, 0.0331973, 0.0344873, 0.0357759, 0.0385855, 0.0412876, 0.0469082, 0.0520306, 0.0624249, 0.0736567, 0.102728, 0.134441, 0.211447, 0.289975", \
          "0.0560473, 0.0567876, 0.0575242, 0.0592506, 0.0609893, 0.0648618, 0.0685724, 0.0764498, 0.0836356, 0.0980917, 0.110611, 0.13487, 0.15929, 0.223024, 0.294273", \
          "0.0794882, 0.0803327, 0.0811868, 0.0831984, 0.0852744, 0.089914, 0.0944616, 0.104137, 0.113053, 0.130866, 0.146525, 0.176742, 0.202588, 0.256089, 0.317973", \
          "0.101065, 0.101967, 0.102916, 0.105106, 0.107399, 0.112643, 0.117834, 0.128964, 0.139207, 0.159893, 0.177971, 0.212911, 0.242766, 0.299496, 0.35319", \
          "0.14601, 0.146961, 0.148087, 0.150611, 0.153314, 0.159582, 0.165812, 0.17943, 0.192104, 0.217839, 0.240351, 0.284254, 0.321392, 0.392176, 0.451688", \
          "0.187629, 0.188693, 0.189831, 0.192761, 0.195779, 0.202809, 0.209972, 0.225494, 0.240135, 0.269801, 0.296087, 0.347049, 0.390348, 0.472601, 0.54166" \
          );
        }
      }
    }
  }
}
