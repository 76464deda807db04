/* grazespan_sky130_fd_sc_hd__nand2_1_tt_m55C_1v80: written by `graze liberty sky130 tt_m55C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_m55C_1v80") {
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
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__nand2";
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
    pin ("A") {
      direction : input;
      capacitance : 0.00243133;
      rise_capacitance : 0.00243122;
      fall_capacitance : 0.00243143;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00234959;
      rise_capacitance : 0.00236119;
      fall_capacitance : 0.00233798;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0269933, 0.0293882, 0.0317387, 0.036738, 0.0416481, 0.0521288, 0.0624966, 0.0848448, 0.1071, 0.155268, 0.203297, 0.411775, 0.864011", \
          "0.0292359, 0.0316639, 0.0340537, 0.0391438, 0.0441378, 0.0547697, 0.065247, 0.0877381, 0.110082, 0.158355, 0.206437, 0.415001, 0.867291", \
          "0.035427, 0.0378076, 0.0401709, 0.0452445, 0.0502561, 0.0609757, 0.0715534, 0.0942288, 0.116702, 0.165146, 0.21333, 0.422066, 0.874453", \
          "0.0510725, 0.0533533, 0.0556301, 0.0605649, 0.0654845, 0.0760965, 0.0866457, 0.109377, 0.131945, 0.180593, 0.228917, 0.437946, 0.890499", \
          "0.0821027, 0.0855696, 0.0888153, 0.0952687, 0.1011, 0.112184, 0.122554, 0.145066, 0.167551, 0.216199, 0.264615, 0.473988, 0.926854", \
          "0.13532, 0.140943, 0.146186, 0.156538, 0.165815, 0.183361, 0.198521, 0.226407, 0.250007, 0.298291, 0.346538, 0.555871, 1.00903", \
          "0.227018, 0.236375, 0.245071, 0.262185, 0.277446, 0.306119, 0.330665, 0.375226, 0.412382, 0.478667, 0.533451, 0.742577, 1.19547", \
          "0.311506, 0.324244, 0.336059, 0.359332, 0.380044, 0.4189, 0.452057, 0.512, 0.561651, 0.6495, 0.721321, 0.954739, 1.40683", \
          "0.38609, 0.401682, 0.4162, 0.444746, 0.470183, 0.517867, 0.558527, 0.631893, 0.692497, 0.799264, 0.886108, 1.16308, 1.61883" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0234577, 0.0265181, 0.0295743, 0.0362084, 0.0428401, 0.0572318, 0.0716124, 0.102857, 0.134106, 0.201903, 0.269609, 0.563671, 1.20188", \
          "0.023463, 0.0265185, 0.0295748, 0.0362069, 0.0428441, 0.0572326, 0.0716141, 0.102856, 0.134106, 0.201899, 0.269603, 0.563701, 1.20189", \
          "0.0234654, 0.0265183, 0.0295732, 0.0362106, 0.0428463, 0.0572313, 0.0716167, 0.102859, 0.134108, 0.201912, 0.269609, 0.56369, 1.20188", \
          "0.0256183, 0.0281708, 0.0308074, 0.0367938, 0.0430216, 0.0572387, 0.071624, 0.102864, 0.134113, 0.201915, 0.269602, 0.563698, 1.20184", \
          "0.0387483, 0.0410571, 0.043209, 0.0474086, 0.0520465, 0.0632282, 0.0753827, 0.103867, 0.134118, 0.201917, 0.269618, 0.563706, 1.20188", \
          "0.0642305, 0.0674635, 0.0705261, 0.0766433, 0.0822741, 0.0933145, 0.103247, 0.124483, 0.148746, 0.20749, 0.270977, 0.563714, 1.2019", \
          "0.110913, 0.115914, 0.120541, 0.12977, 0.13808, 0.153987, 0.167922, 0.194233, 0.217267, 0.262187, 0.311691, 0.56962, 1.20196", \
          "0.154992, 0.161706, 0.167936, 0.180177, 0.191104, 0.211769, 0.229637, 0.26278, 0.291139, 0.343857, 0.389796, 0.609622, 1.20277", \
          "0.193965, 0.20227, 0.209893, 0.224929, 0.238252, 0.263321, 0.284758, 0.324075, 0.357395, 0.41824, 0.470347, 0.672132, 1.22052" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0185969, 0.0200439, 0.0214776, 0.0245597, 0.0276156, 0.0341946, 0.0407421, 0.0549127, 0.0690628, 0.099733, 0.130338, 0.263254, 0.551656", \
          "0.0205799, 0.0220634, 0.0235256, 0.0266592, 0.0297513, 0.036386, 0.0429655, 0.0571806, 0.0713541, 0.10205, 0.132669, 0.265602, 0.554026", \
          "0.0255024, 0.0270013, 0.0284851, 0.0316623, 0.0347956, 0.0414975, 0.0481321, 0.0624247, 0.076644, 0.10739, 0.138033, 0.271004, 0.559447", \
          "0.0354409, 0.0374669, 0.0393746, 0.0431963, 0.0466813, 0.0534652, 0.0601215, 0.0744569, 0.0887091, 0.119532, 0.150219, 0.283269, 0.571737", \
          "0.0490266, 0.0521275, 0.0550422, 0.0608756, 0.0661765, 0.0763634, 0.0853046, 0.102031, 0.11654, 0.147305, 0.177974, 0.311068, 0.599593", \
          "0.0655865, 0.0704425, 0.0750002, 0.0840699, 0.0922733, 0.107973, 0.121673, 0.14711, 0.168775, 0.208261, 0.241544, 0.374238, 0.662557", \
          "0.0794292, 0.0872725, 0.0946121, 0.109122, 0.122181, 0.146974, 0.168437, 0.207952, 0.241333, 0.301627, 0.351891, 0.517719, 0.805932", \
          "0.0791785, 0.0897925, 0.0996595, 0.119185, 0.136657, 0.169703, 0.198158, 0.250254, 0.294004, 0.372515, 0.43761, 0.650279, 0.969258", \
          "0.070457, 0.083463, 0.095568, 0.119449, 0.140805, 0.181053, 0.215619, 0.278638, 0.331339, 0.425507, 0.503244, 0.75572, 1.12804" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0145083, 0.0163294, 0.0181366, 0.0220656, 0.0259998, 0.0345154, 0.0430233, 0.061506, 0.0799901, 0.120086, 0.160116, 0.333991, 0.71143", \
          "0.0145115, 0.0163271, 0.018138, 0.0220638, 0.0259977, 0.034516, 0.0430246, 0.0615099, 0.0799913, 0.120077, 0.160097, 0.333978, 0.711414", \
          "0.0148662, 0.0165283, 0.0182418, 0.0220545, 0.0259927, 0.0345203, 0.0430333, 0.061512, 0.0799853, 0.12008, 0.160105, 0.334013, 0.71144", \
          "0.020528, 0.0220758, 0.0233343, 0.0262112, 0.029302, 0.0364736, 0.0440968, 0.0616339, 0.0799968, 0.120083, 0.160133, 0.334028, 0.711407", \
          "0.0318464, 0.0338718, 0.0357947, 0.0397064, 0.043311, 0.0504889, 0.0568997, 0.0706363, 0.0858795, 0.121946, 0.160345, 0.334057, 0.711426", \
          "0.0527726, 0.0557039, 0.0584489, 0.0639644, 0.0689934, 0.0787751, 0.0875017, 0.104182, 0.118993, 0.147899, 0.178925, 0.335792, 0.711451", \
          "0.091034, 0.0954115, 0.0995174, 0.107664, 0.115038, 0.129234, 0.141746, 0.165258, 0.185667, 0.223735, 0.256793, 0.384585, 0.71801", \
          "0.128211, 0.133896, 0.139193, 0.14967, 0.159079, 0.177086, 0.192888, 0.222344, 0.247744, 0.294627, 0.334856, 0.474994, 0.764772", \
          "0.161971, 0.168845, 0.175208, 0.187701, 0.198924, 0.220263, 0.238802, 0.273238, 0.302803, 0.357242, 0.403545, 0.562499, 0.838063" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0354943, 0.0377682, 0.0400256, 0.0448864, 0.0497115, 0.0601011, 0.0704314, 0.0927595, 0.115024, 0.16323, 0.211298, 0.419883, 0.872249", \
          "0.0380809, 0.0403869, 0.0426706, 0.0475744, 0.0524364, 0.062885, 0.0732545, 0.0956337, 0.11793, 0.166174, 0.214262, 0.422884, 0.875257", \
          "0.0445632, 0.0468739, 0.0491685, 0.0541077, 0.0590035, 0.0695193, 0.0799462, 0.102417, 0.124774, 0.173094, 0.221226, 0.429916, 0.882339", \
          "0.0602199, 0.0625131, 0.0647962, 0.0697149, 0.0746028, 0.0851163, 0.0955577, 0.118085, 0.1405, 0.188924, 0.237121, 0.445947, 0.898459", \
          "0.0952885, 0.0980427, 0.100679, 0.106067, 0.111029, 0.121444, 0.131822, 0.154275, 0.176666, 0.22511, 0.273352, 0.482339, 0.934988", \
          "0.157463, 0.161819, 0.165993, 0.174448, 0.182275, 0.197554, 0.211147, 0.236867, 0.259465, 0.307703, 0.355857, 0.564788, 1.01754", \
          "0.264701, 0.271858, 0.27865, 0.292458, 0.305173, 0.329867, 0.351684, 0.392437, 0.427241, 0.490508, 0.543572, 0.752082, 1.20453", \
          "0.363364, 0.373045, 0.382277, 0.400936, 0.418126, 0.451433, 0.480786, 0.535423, 0.581804, 0.665445, 0.734849, 0.964486, 1.41627", \
          "0.450112, 0.46199, 0.473317, 0.496215, 0.517271, 0.558067, 0.594001, 0.66077, 0.717265, 0.8188, 0.902628, 1.17393, 1.62847" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0303048, 0.0333742, 0.0364491, 0.0431093, 0.0497694, 0.0641972, 0.078621, 0.109935, 0.14123, 0.209129, 0.2769, 0.571165, 1.20956", \
          "0.0303065, 0.0333786, 0.0364499, 0.0431107, 0.0497685, 0.0641974, 0.0786269, 0.109936, 0.141232, 0.209125, 0.276903, 0.571171, 1.20957", \
          "0.030308, 0.0333762, 0.0364497, 0.0431143, 0.0497733, 0.0642004, 0.0786262, 0.109936, 0.141235, 0.209126, 0.276903, 0.571169, 1.20956", \
          "0.0307835, 0.0336779, 0.0366165, 0.0431148, 0.0497735, 0.0642051, 0.0786277, 0.109938, 0.141242, 0.209132, 0.276897, 0.571147, 1.20955", \
          "0.0405855, 0.0428056, 0.0450973, 0.0502614, 0.0556471, 0.0679313, 0.0808618, 0.110367, 0.141249, 0.20913, 0.276911, 0.571169, 1.20956", \
          "0.0657272, 0.0689009, 0.0719402, 0.0780657, 0.0837063, 0.0948222, 0.104783, 0.127872, 0.153343, 0.213554, 0.277805, 0.571182, 1.20957", \
          "0.111758, 0.116639, 0.121261, 0.13046, 0.138761, 0.154781, 0.168839, 0.195385, 0.218608, 0.26474, 0.315733, 0.576377, 1.20961", \
          "0.155573, 0.162114, 0.168206, 0.180354, 0.191295, 0.212086, 0.230076, 0.263489, 0.292081, 0.345134, 0.391214, 0.61481, 1.21024", \
          "0.194524, 0.202543, 0.210093, 0.224906, 0.238176, 0.263246, 0.284862, 0.324491, 0.358009, 0.419316, 0.47168, 0.675859, 1.22725" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0216581, 0.0230821, 0.0244955, 0.027547, 0.0305827, 0.0371347, 0.0436667, 0.0578211, 0.0719604, 0.102621, 0.133222, 0.266131, 0.554534", \
          "0.0240044, 0.0254551, 0.026892, 0.0299797, 0.0330442, 0.039633, 0.0461855, 0.0603739, 0.0745314, 0.105209, 0.13582, 0.268743, 0.557157", \
          "0.0289556, 0.030428, 0.031886, 0.0350172, 0.0381135, 0.0447651, 0.0513603, 0.0656001, 0.0797873, 0.110499, 0.141126, 0.274077, 0.562502", \
          "0.0386869, 0.0404316, 0.0421137, 0.0456067, 0.0489279, 0.0557008, 0.0623632, 0.0767065, 0.090967, 0.121771, 0.152438, 0.285467, 0.573928", \
          "0.0541417, 0.056651, 0.0590353, 0.0638666, 0.0683298, 0.0771332, 0.0851417, 0.101028, 0.11574, 0.14678, 0.177607, 0.310897, 0.599481", \
          "0.0753689, 0.0793338, 0.0830833, 0.0906124, 0.0974821, 0.110767, 0.122484, 0.144548, 0.163741, 0.20028, 0.233288, 0.367696, 0.656864", \
          "0.0988322, 0.105417, 0.111598, 0.123928, 0.135088, 0.156424, 0.175007, 0.209377, 0.238544, 0.291523, 0.33619, 0.492525, 0.785156", \
          "0.108235, 0.117345, 0.125877, 0.142805, 0.158048, 0.18696, 0.211958, 0.257808, 0.296359, 0.365626, 0.423107, 0.613909, 0.928342", \
          "0.108092, 0.119517, 0.13019, 0.151295, 0.170219, 0.205963, 0.236696, 0.292775, 0.339596, 0.423196, 0.492121, 0.716633, 1.0649" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0145183, 0.0163281, 0.0181387, 0.0220631, 0.0259961, 0.0345146, 0.043029, 0.0615033, 0.079988, 0.120068, 0.160125, 0.334012, 0.711443", \
          "0.0145171, 0.0163324, 0.0181422, 0.0220725, 0.0259937, 0.0345147, 0.0430277, 0.0615066, 0.0799891, 0.120089, 0.160118, 0.334025, 0.711433", \
          "0.0146077, 0.0163891, 0.0181824, 0.0220904, 0.0260104, 0.0345143, 0.0430213, 0.0615014, 0.0799917, 0.120078, 0.160104, 0.334003, 0.711367", \
          "0.0177239, 0.0192274, 0.0207277, 0.0241461, 0.0276546, 0.035528, 0.0436038, 0.0615655, 0.0800024, 0.1201, 0.160131, 0.33402, 0.711449", \
          "0.0263653, 0.0280819, 0.0297628, 0.0332994, 0.0367164, 0.0439524, 0.0510229, 0.0667079, 0.0833559, 0.121237, 0.160367, 0.33406, 0.711366", \
          "0.0435652, 0.045891, 0.048124, 0.0526554, 0.0568981, 0.0653685, 0.073216, 0.089111, 0.104363, 0.136917, 0.171379, 0.335366, 0.711448", \
          "0.0757786, 0.0791118, 0.0822762, 0.0887312, 0.0946637, 0.106354, 0.116799, 0.136938, 0.154938, 0.190143, 0.223186, 0.365209, 0.716155", \
          "0.107993, 0.112139, 0.116072, 0.124099, 0.131482, 0.145913, 0.158844, 0.1834, 0.204912, 0.245817, 0.282168, 0.42454, 0.744314", \
          "0.138198, 0.143004, 0.147569, 0.156847, 0.165352, 0.182071, 0.196975, 0.225289, 0.249969, 0.29619, 0.336625, 0.486618, 0.790548" \
          );
        }
      }
    }
  }
}
