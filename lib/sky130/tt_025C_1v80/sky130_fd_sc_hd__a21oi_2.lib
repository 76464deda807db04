/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_025C_1v80: written by `graze liberty sky130 tt_025C_1v80 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_025C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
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
      capacitance : 0.0046636;
      rise_capacitance : 0.00464432;
      fall_capacitance : 0.00468288;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00505176;
      rise_capacitance : 0.00504311;
      fall_capacitance : 0.0050604;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00482587;
      rise_capacitance : 0.00482545;
      fall_capacitance : 0.00482629;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0636889, 0.0663305, 0.0689349, 0.0747375, 0.0804382, 0.0931137, 0.105598, 0.133547, 0.161276, 0.223826, 0.286213, 0.427252, 0.568267, 0.887442, 1.2065", \
          "0.0649885, 0.0676774, 0.070338, 0.0762664, 0.0820875, 0.0950079, 0.10768, 0.135921, 0.163833, 0.226624, 0.289147, 0.430323, 0.571407, 0.890653, 1.20975", \
          "0.0697778, 0.0724378, 0.0750731, 0.0809818, 0.0868199, 0.0998394, 0.112656, 0.141208, 0.169375, 0.232535, 0.295273, 0.436722, 0.577949, 0.897366, 1.21653", \
          "0.0834297, 0.0859998, 0.0885549, 0.0943048, 0.100015, 0.112845, 0.125569, 0.154125, 0.18242, 0.245929, 0.308959, 0.450832, 0.592308, 0.912003, 1.23129", \
          "0.113498, 0.116134, 0.118715, 0.124456, 0.130096, 0.14271, 0.155225, 0.183434, 0.211527, 0.27491, 0.338034, 0.48029, 0.622061, 0.942226, 1.26177", \
          "0.140915, 0.144057, 0.147125, 0.153862, 0.16035, 0.174355, 0.187395, 0.215594, 0.24355, 0.306722, 0.369727, 0.511927, 0.653836, 0.974234, 1.29399", \
          "0.164506, 0.168083, 0.17156, 0.17914, 0.186379, 0.201839, 0.216357, 0.246977, 0.275227, 0.338317, 0.401249, 0.543373, 0.685272, 1.00582, 1.32571", \
          "0.208899, 0.213518, 0.217981, 0.227616, 0.236692, 0.255708, 0.273164, 0.309057, 0.34177, 0.40927, 0.472324, 0.614409, 0.756305, 1.07705, 1.39711", \
          "0.24535, 0.250959, 0.256375, 0.268009, 0.27892, 0.301566, 0.322071, 0.363432, 0.400341, 0.474973, 0.542558, 0.685388, 0.827329, 1.14811, 1.46836", \
          "0.312247, 0.319804, 0.327082, 0.342715, 0.357325, 0.387441, 0.414474, 0.467969, 0.514473, 0.605155, 0.684443, 0.843205, 0.987577, 1.30876, 1.6292", \
          "0.368559, 0.377729, 0.386549, 0.405474, 0.423136, 0.459559, 0.492187, 0.556556, 0.61203, 0.718471, 0.809393, 0.986799, 1.14385, 1.46936, 1.79011" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.040985, 0.0442577, 0.047531, 0.0549526, 0.062363, 0.0791465, 0.0958912, 0.133785, 0.171604, 0.257257, 0.342854, 0.536534, 0.730227, 1.16887, 1.60733", \
          "0.0410474, 0.0443104, 0.0475694, 0.0549738, 0.0623809, 0.0791532, 0.095906, 0.133789, 0.171618, 0.257247, 0.342843, 0.536507, 0.730261, 1.16888, 1.60729", \
          "0.0411393, 0.0443906, 0.0476445, 0.0550289, 0.0624223, 0.0791738, 0.0959151, 0.133789, 0.171616, 0.257267, 0.342848, 0.536526, 0.730221, 1.1688, 1.60736", \
          "0.0412714, 0.0445028, 0.0477523, 0.0551123, 0.0624852, 0.0792096, 0.0959339, 0.133796, 0.171622, 0.257268, 0.342846, 0.536526, 0.730273, 1.16889, 1.60738", \
          "0.0444571, 0.0473994, 0.0503958, 0.0572361, 0.0641563, 0.080057, 0.0963819, 0.133899, 0.171653, 0.25727, 0.34287, 0.536527, 0.730243, 1.16885, 1.60736", \
          "0.0531401, 0.0561387, 0.0589336, 0.0651476, 0.0714737, 0.0862394, 0.101431, 0.136772, 0.172978, 0.257341, 0.342878, 0.536529, 0.730241, 1.16891, 1.60732", \
          "0.0611109, 0.0642288, 0.0672991, 0.0741604, 0.0808895, 0.0955491, 0.109676, 0.143144, 0.177919, 0.259353, 0.343098, 0.536567, 0.73027, 1.16886, 1.60734", \
          "0.0797915, 0.0831608, 0.0865186, 0.0938965, 0.101116, 0.116847, 0.132047, 0.165085, 0.196553, 0.272106, 0.351342, 0.537908, 0.730317, 1.16886, 1.60742", \
          "0.0983008, 0.102, 0.105619, 0.113579, 0.121347, 0.13805, 0.154008, 0.188177, 0.2208, 0.292114, 0.366947, 0.546163, 0.733068, 1.1689, 1.6074", \
          "0.137997, 0.142318, 0.146639, 0.155968, 0.164982, 0.184115, 0.201973, 0.239378, 0.274165, 0.348227, 0.419249, 0.58233, 0.757405, 1.17485, 1.60737", \
          "0.17515, 0.180052, 0.18481, 0.195328, 0.205375, 0.226755, 0.24658, 0.287626, 0.325033, 0.403028, 0.476209, 0.634777, 0.798211, 1.1972, 1.6166" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0247225, 0.0258344, 0.0269208, 0.0293248, 0.0316607, 0.036768, 0.0417017, 0.0525033, 0.0630056, 0.0862957, 0.109246, 0.160701, 0.211898, 0.327434, 0.442734", \
          "0.0266376, 0.0277451, 0.0288342, 0.0312373, 0.0335712, 0.0386787, 0.0436115, 0.0544145, 0.0649191, 0.0882127, 0.111166, 0.162625, 0.213823, 0.329362, 0.444661", \
          "0.0313854, 0.0324758, 0.0335481, 0.0359283, 0.0382495, 0.0433482, 0.0482801, 0.0590928, 0.0696079, 0.0929175, 0.115878, 0.167348, 0.218556, 0.334101, 0.449402", \
          "0.0430559, 0.0441684, 0.045251, 0.047592, 0.0497614, 0.054622, 0.0594391, 0.0701579, 0.0806628, 0.103997, 0.126978, 0.178475, 0.229687, 0.345249, 0.46056", \
          "0.0602862, 0.0619186, 0.0635056, 0.0669258, 0.0701607, 0.0769378, 0.0831153, 0.095602, 0.106639, 0.129698, 0.152624, 0.204108, 0.255319, 0.370867, 0.486161", \
          "0.0720508, 0.0741081, 0.0761102, 0.0804726, 0.0845908, 0.0932044, 0.101088, 0.116997, 0.131025, 0.158458, 0.182105, 0.233342, 0.284509, 0.400003, 0.515287", \
          "0.0799042, 0.0823327, 0.0846824, 0.0898082, 0.094656, 0.104823, 0.11412, 0.132908, 0.149463, 0.181785, 0.209465, 0.262885, 0.313878, 0.429257, 0.544481", \
          "0.0900668, 0.0931554, 0.09616, 0.102699, 0.108902, 0.121929, 0.133882, 0.158072, 0.17937, 0.220901, 0.256388, 0.323775, 0.380507, 0.495795, 0.610759", \
          "0.0941478, 0.0977889, 0.101319, 0.109027, 0.116357, 0.131793, 0.145947, 0.1746, 0.199872, 0.249145, 0.291165, 0.370776, 0.437491, 0.562828, 0.677446", \
          "0.0917635, 0.0963735, 0.100944, 0.110784, 0.120167, 0.140018, 0.158198, 0.195161, 0.227799, 0.291504, 0.345844, 0.448521, 0.53423, 0.693993, 0.826453", \
          "0.080243, 0.085775, 0.091073, 0.102695, 0.113784, 0.137158, 0.158711, 0.20248, 0.24121, 0.316871, 0.381448, 0.503454, 0.605178, 0.794105, 0.950049" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0231576, 0.0243354, 0.0254994, 0.0281229, 0.0307118, 0.0365876, 0.0424486, 0.0556424, 0.0688113, 0.0987007, 0.128594, 0.196504, 0.264562, 0.418585, 0.572653", \
          "0.0229579, 0.0241494, 0.0253335, 0.0279683, 0.0305921, 0.036506, 0.0423636, 0.0555641, 0.0687789, 0.0986904, 0.128651, 0.196535, 0.264516, 0.418567, 0.572648", \
          "0.022189, 0.02343, 0.0246874, 0.0274624, 0.0301882, 0.0362187, 0.0421526, 0.0554839, 0.0686949, 0.0986169, 0.128642, 0.196481, 0.264448, 0.418641, 0.572642", \
          "0.0251675, 0.0261547, 0.0271504, 0.0294465, 0.031768, 0.0371167, 0.0426349, 0.0553894, 0.0684521, 0.0985644, 0.12862, 0.196531, 0.264533, 0.418595, 0.572626", \
          "0.0363984, 0.0377052, 0.0389826, 0.0417338, 0.0443035, 0.049817, 0.0548835, 0.0651163, 0.0759154, 0.102143, 0.130013, 0.196417, 0.264557, 0.418568, 0.572658", \
          "0.0473663, 0.0489807, 0.050543, 0.053877, 0.0570152, 0.0635632, 0.06954, 0.0817367, 0.0927341, 0.115612, 0.140174, 0.200807, 0.265297, 0.418676, 0.572654", \
          "0.0572151, 0.0590937, 0.0609213, 0.0648062, 0.0684534, 0.076006, 0.082847, 0.0966454, 0.108936, 0.133618, 0.155949, 0.211236, 0.271776, 0.419082, 0.572675", \
          "0.076746, 0.0791767, 0.0815053, 0.0865177, 0.0911723, 0.100731, 0.109354, 0.126501, 0.141457, 0.170849, 0.196614, 0.24797, 0.300421, 0.43298, 0.576766", \
          "0.0938071, 0.0967108, 0.0995217, 0.105482, 0.111048, 0.122458, 0.132627, 0.152748, 0.1702, 0.20397, 0.233107, 0.289905, 0.340147, 0.46053, 0.594147", \
          "0.127223, 0.131073, 0.13475, 0.142626, 0.149868, 0.164835, 0.178166, 0.204233, 0.226598, 0.26922, 0.30533, 0.374024, 0.433112, 0.549288, 0.664706", \
          "0.156447, 0.161085, 0.165524, 0.175031, 0.18381, 0.201778, 0.217767, 0.249011, 0.275663, 0.326236, 0.368492, 0.448118, 0.515345, 0.644951, 0.758315" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0827496, 0.0852094, 0.0876584, 0.0931672, 0.0986422, 0.110955, 0.123172, 0.150684, 0.178068, 0.23993, 0.301667, 0.441248, 0.580807, 0.896656, 1.21237", \
          "0.0846452, 0.0871286, 0.0896053, 0.0951706, 0.100695, 0.11309, 0.125369, 0.152981, 0.180426, 0.242366, 0.304146, 0.443775, 0.58335, 0.899231, 1.21494", \
          "0.0900505, 0.0925559, 0.095049, 0.100666, 0.106235, 0.118725, 0.131094, 0.158852, 0.186404, 0.2485, 0.310369, 0.450108, 0.589747, 0.905684, 1.22144", \
          "0.103919, 0.106415, 0.108896, 0.114497, 0.120057, 0.132551, 0.14494, 0.172778, 0.200426, 0.262703, 0.324708, 0.464631, 0.604379, 0.920435, 1.23626", \
          "0.134048, 0.136529, 0.139006, 0.14457, 0.150095, 0.162521, 0.17486, 0.202622, 0.230233, 0.292528, 0.354618, 0.494735, 0.634616, 0.950882, 1.2668", \
          "0.164377, 0.167137, 0.169867, 0.175944, 0.181813, 0.194428, 0.206785, 0.234512, 0.262094, 0.324342, 0.386396, 0.52655, 0.666508, 0.982883, 1.2989", \
          "0.190356, 0.193392, 0.196395, 0.203034, 0.209497, 0.223576, 0.237061, 0.265727, 0.293341, 0.355598, 0.417664, 0.557831, 0.697815, 1.01429, 1.33037", \
          "0.240563, 0.244286, 0.247943, 0.255965, 0.263718, 0.280403, 0.296155, 0.329454, 0.360469, 0.425465, 0.487647, 0.627929, 0.76803, 1.08477, 1.40097", \
          "0.282644, 0.28707, 0.291384, 0.300849, 0.309944, 0.329317, 0.347431, 0.385137, 0.419739, 0.491223, 0.55692, 0.697643, 0.837849, 1.15475, 1.47118", \
          "0.360206, 0.366042, 0.371769, 0.384271, 0.396185, 0.421482, 0.444838, 0.49259, 0.535332, 0.62103, 0.697502, 0.852642, 0.994963, 1.31241, 1.62914", \
          "0.424565, 0.431637, 0.438528, 0.453612, 0.467999, 0.498437, 0.526493, 0.583542, 0.634134, 0.733883, 0.820978, 0.993698, 1.1481, 1.46971, 1.78684" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0555032, 0.0587936, 0.0620691, 0.0695008, 0.0769103, 0.0936419, 0.110324, 0.147993, 0.185571, 0.270576, 0.355491, 0.547533, 0.739542, 1.17411, 1.60857", \
          "0.0555189, 0.0587999, 0.0620841, 0.0695024, 0.0769163, 0.0936424, 0.110316, 0.147997, 0.185573, 0.270592, 0.355492, 0.547528, 0.739554, 1.1741, 1.60857", \
          "0.0555403, 0.0588162, 0.0621014, 0.0695199, 0.0769185, 0.0936442, 0.11033, 0.147999, 0.185575, 0.270591, 0.355501, 0.547525, 0.739563, 1.17415, 1.60851", \
          "0.0555679, 0.0588545, 0.0621284, 0.0695395, 0.0769351, 0.0936608, 0.110338, 0.147991, 0.185571, 0.270584, 0.355485, 0.547536, 0.739564, 1.17412, 1.60846", \
          "0.0568192, 0.0599336, 0.0630724, 0.0702228, 0.07745, 0.0939333, 0.110479, 0.148042, 0.185592, 0.270592, 0.3555, 0.547501, 0.739546, 1.17414, 1.60853", \
          "0.0636331, 0.0665232, 0.0694716, 0.0761488, 0.0828957, 0.0983508, 0.113972, 0.149847, 0.186242, 0.27062, 0.355517, 0.547553, 0.739536, 1.17413, 1.60856", \
          "0.0718278, 0.0749186, 0.0779971, 0.0848327, 0.0914348, 0.105968, 0.120811, 0.155206, 0.190396, 0.27206, 0.355637, 0.547546, 0.73958, 1.17419, 1.6086", \
          "0.0899809, 0.093342, 0.09661, 0.10394, 0.111067, 0.126757, 0.141933, 0.174823, 0.207107, 0.283642, 0.363052, 0.548733, 0.739547, 1.17417, 1.60858", \
          "0.108394, 0.111968, 0.115488, 0.123329, 0.130911, 0.147436, 0.163284, 0.197449, 0.230217, 0.302401, 0.377795, 0.556688, 0.74224, 1.17419, 1.60865", \
          "0.1483, 0.152462, 0.156572, 0.165697, 0.174328, 0.193033, 0.210642, 0.247844, 0.282598, 0.356964, 0.428119, 0.59204, 0.766285, 1.18047, 1.60868", \
          "0.185199, 0.18997, 0.194662, 0.20489, 0.214752, 0.235668, 0.255093, 0.295708, 0.333034, 0.411158, 0.484452, 0.643471, 0.80691, 1.20315, 1.61858" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0293849, 0.0304907, 0.0315769, 0.0339767, 0.0363079, 0.041408, 0.0463373, 0.0571317, 0.0676356, 0.0909232, 0.113873, 0.165329, 0.216526, 0.332062, 0.447367", \
          "0.0315974, 0.0327033, 0.033789, 0.0361881, 0.0385203, 0.0436222, 0.0485517, 0.0593471, 0.0698479, 0.0931383, 0.116091, 0.167549, 0.218749, 0.334287, 0.449587", \
          "0.0362139, 0.0373163, 0.0383984, 0.0407977, 0.0431271, 0.0482316, 0.0531648, 0.0639706, 0.0744809, 0.0977819, 0.120741, 0.172206, 0.223408, 0.338948, 0.454254", \
          "0.0460908, 0.0472172, 0.0483238, 0.0507079, 0.0529999, 0.0580385, 0.0629505, 0.0737691, 0.0843019, 0.107658, 0.130651, 0.182156, 0.233374, 0.348941, 0.464251", \
          "0.0628774, 0.0642768, 0.0656394, 0.0686058, 0.0714431, 0.0774815, 0.0831316, 0.0950294, 0.106127, 0.129745, 0.152874, 0.204507, 0.255792, 0.371415, 0.486758", \
          "0.0759298, 0.0776731, 0.0793644, 0.0830323, 0.0865319, 0.0938798, 0.100663, 0.114603, 0.127281, 0.153418, 0.177539, 0.229566, 0.281008, 0.396767, 0.512185", \
          "0.0852901, 0.0873496, 0.0893297, 0.0936595, 0.0977665, 0.106398, 0.114329, 0.130477, 0.14489, 0.173913, 0.200105, 0.254249, 0.305977, 0.422031, 0.537528", \
          "0.098823, 0.101481, 0.104045, 0.109651, 0.114965, 0.12615, 0.136385, 0.157136, 0.175484, 0.211513, 0.242814, 0.304864, 0.360768, 0.478538, 0.594523", \
          "0.106087, 0.10925, 0.11234, 0.119025, 0.125377, 0.138758, 0.151016, 0.175821, 0.197699, 0.240365, 0.276947, 0.347515, 0.40913, 0.534046, 0.650822", \
          "0.110159, 0.114304, 0.118341, 0.12712, 0.13547, 0.153056, 0.169186, 0.201773, 0.230477, 0.286222, 0.333658, 0.423366, 0.498881, 0.644328, 0.772958", \
          "0.104604, 0.109567, 0.114407, 0.124941, 0.134956, 0.15608, 0.175472, 0.214653, 0.249177, 0.31613, 0.372996, 0.479914, 0.568992, 0.736329, 0.879179" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0230049, 0.0241801, 0.0253594, 0.02799, 0.0306006, 0.0365058, 0.0423685, 0.0555711, 0.0687703, 0.0986913, 0.128651, 0.196565, 0.264516, 0.418598, 0.572648", \
          "0.0229307, 0.0241221, 0.0252817, 0.0279388, 0.0305672, 0.0364709, 0.0423377, 0.0555587, 0.0687602, 0.0986803, 0.12862, 0.196534, 0.264583, 0.418484, 0.572657", \
          "0.0226576, 0.023859, 0.0250632, 0.0277287, 0.0304042, 0.0363389, 0.0422318, 0.0554978, 0.0687321, 0.0986598, 0.128639, 0.19657, 0.264548, 0.418616, 0.572324", \
          "0.0239007, 0.0250074, 0.0260958, 0.028595, 0.0311063, 0.0368004, 0.0424857, 0.0554996, 0.0686489, 0.0986491, 0.128633, 0.196509, 0.264593, 0.418537, 0.572666", \
          "0.0317477, 0.0328442, 0.0339346, 0.0363502, 0.0387556, 0.0440764, 0.0492487, 0.0607835, 0.0727487, 0.100807, 0.129673, 0.196551, 0.264577, 0.418652, 0.572668", \
          "0.0408025, 0.0420347, 0.0432504, 0.045926, 0.0484812, 0.0541833, 0.0596019, 0.0714134, 0.0828285, 0.108452, 0.135411, 0.199323, 0.265443, 0.418676, 0.57258", \
          "0.0493486, 0.0507372, 0.0520811, 0.0550692, 0.0579256, 0.0641111, 0.0699289, 0.0823179, 0.0940951, 0.119774, 0.144893, 0.205453, 0.269296, 0.419248, 0.572665", \
          "0.066867, 0.0685746, 0.0702512, 0.0739089, 0.0774042, 0.0848123, 0.0916719, 0.105921, 0.118971, 0.146233, 0.171943, 0.227991, 0.286189, 0.427737, 0.575984", \
          "0.0826902, 0.0846918, 0.0866577, 0.0909294, 0.0949884, 0.103526, 0.111447, 0.127567, 0.142155, 0.171684, 0.198757, 0.256201, 0.311727, 0.444315, 0.586278", \
          "0.114661, 0.117242, 0.119746, 0.125241, 0.130455, 0.141362, 0.151302, 0.171447, 0.189299, 0.224447, 0.255485, 0.318175, 0.376096, 0.501667, 0.629658", \
          "0.143339, 0.146373, 0.149433, 0.155959, 0.162151, 0.175081, 0.186909, 0.210597, 0.231354, 0.271978, 0.306896, 0.376162, 0.437946, 0.566773, 0.691317" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.059382, 0.0619473, 0.0644928, 0.070196, 0.0758377, 0.0884425, 0.100876, 0.128703, 0.15628, 0.218379, 0.280245, 0.419964, 0.559588, 0.875506, 1.19124", \
          "0.0603039, 0.062882, 0.0654393, 0.071192, 0.0768806, 0.0895991, 0.102139, 0.130168, 0.157897, 0.220225, 0.282223, 0.422104, 0.561809, 0.877817, 1.1936", \
          "0.064254, 0.0668257, 0.0693774, 0.075117, 0.0808084, 0.093559, 0.106154, 0.134348, 0.162238, 0.224855, 0.287058, 0.427219, 0.567074, 0.883275, 1.19915", \
          "0.0762551, 0.0787658, 0.0812757, 0.0869185, 0.0925391, 0.105161, 0.117689, 0.145823, 0.173733, 0.236513, 0.298904, 0.439405, 0.579496, 0.895995, 1.21204", \
          "0.107086, 0.109491, 0.111774, 0.117108, 0.122535, 0.134887, 0.147225, 0.17505, 0.202758, 0.265307, 0.327641, 0.468255, 0.608529, 0.925367, 1.24166", \
          "0.137342, 0.14049, 0.143533, 0.150202, 0.156542, 0.169945, 0.182167, 0.209566, 0.237068, 0.299295, 0.361423, 0.501825, 0.64206, 0.958982, 1.27538", \
          "0.162707, 0.166398, 0.169988, 0.177849, 0.185308, 0.201018, 0.215472, 0.244899, 0.271985, 0.333919, 0.395851, 0.535973, 0.676063, 0.992923, 1.30933", \
          "0.210353, 0.21508, 0.219693, 0.229759, 0.239291, 0.259452, 0.277913, 0.3153, 0.348366, 0.413282, 0.474772, 0.614268, 0.753973, 1.0704, 1.38669", \
          "0.250507, 0.256087, 0.261505, 0.273349, 0.284608, 0.308368, 0.330176, 0.374312, 0.413241, 0.489275, 0.554573, 0.693371, 0.832688, 1.14856, 1.46457", \
          "0.327878, 0.334852, 0.341686, 0.356631, 0.370884, 0.401044, 0.428866, 0.485342, 0.53519, 0.63239, 0.715397, 0.873206, 1.01216, 1.32676, 1.64199", \
          "0.395701, 0.403757, 0.411627, 0.428843, 0.445362, 0.480421, 0.512869, 0.579079, 0.637754, 0.752465, 0.850342, 1.03583, 1.19152, 1.50635, 1.82075" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0553231, 0.0586304, 0.0619358, 0.0693955, 0.0768265, 0.0936026, 0.110303, 0.147987, 0.185574, 0.270588, 0.355496, 0.547534, 0.73951, 1.17413, 1.60857", \
          "0.0552727, 0.0585928, 0.0618991, 0.0693667, 0.0768119, 0.0935863, 0.110295, 0.147984, 0.185568, 0.270592, 0.355502, 0.547531, 0.739533, 1.17416, 1.60855", \
          "0.0551431, 0.0584677, 0.0617951, 0.0692901, 0.0767546, 0.0935553, 0.11028, 0.147989, 0.185567, 0.27059, 0.35549, 0.547532, 0.739532, 1.17413, 1.60858", \
          "0.0545118, 0.057912, 0.0612928, 0.0689, 0.0764522, 0.093398, 0.110192, 0.147973, 0.185578, 0.270597, 0.355491, 0.547504, 0.739551, 1.17412, 1.60859", \
          "0.0608153, 0.0636235, 0.0664671, 0.0729738, 0.079597, 0.0949262, 0.110667, 0.147457, 0.185408, 0.270587, 0.355508, 0.547504, 0.739572, 1.17409, 1.60859", \
          "0.0752766, 0.0784332, 0.0811432, 0.0866058, 0.0922847, 0.105666, 0.119597, 0.15275, 0.187512, 0.270261, 0.355497, 0.547531, 0.739516, 1.17419, 1.60849", \
          "0.086587, 0.0900116, 0.0933035, 0.100535, 0.107379, 0.120986, 0.133484, 0.16368, 0.195795, 0.273477, 0.355567, 0.547566, 0.739567, 1.17418, 1.60861", \
          "0.110331, 0.114469, 0.118464, 0.126993, 0.135034, 0.151875, 0.167301, 0.198507, 0.226184, 0.294438, 0.368487, 0.54897, 0.739595, 1.17413, 1.6085", \
          "0.130999, 0.135814, 0.140364, 0.150308, 0.159592, 0.178932, 0.196366, 0.231532, 0.262815, 0.326162, 0.393624, 0.561633, 0.742655, 1.17415, 1.60855", \
          "0.169536, 0.175695, 0.181634, 0.194339, 0.206237, 0.230744, 0.252709, 0.296232, 0.334139, 0.408225, 0.472577, 0.618594, 0.780471, 1.18122, 1.6087", \
          "0.201546, 0.208815, 0.21574, 0.230724, 0.244778, 0.273831, 0.299867, 0.351263, 0.395527, 0.48072, 0.553721, 0.697145, 0.843898, 1.2154, 1.61944" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0116123, 0.0121784, 0.0127378, 0.0139822, 0.0152059, 0.0179325, 0.0206244, 0.0266643, 0.0326712, 0.0462332, 0.0597774, 0.0904039, 0.121031, 0.190355, 0.259659", \
          "0.0138217, 0.0144035, 0.0149772, 0.0162551, 0.0175071, 0.020279, 0.0230019, 0.0290857, 0.0351159, 0.0487175, 0.0622751, 0.0929193, 0.123556, 0.19289, 0.262198", \
          "0.0187519, 0.0194588, 0.020131, 0.021532, 0.0227933, 0.025603, 0.0283596, 0.034493, 0.0405628, 0.0542029, 0.067786, 0.0984578, 0.129105, 0.198462, 0.267774", \
          "0.0252923, 0.0264046, 0.0274642, 0.0297071, 0.0317665, 0.0359266, 0.0395892, 0.0467021, 0.052837, 0.0665028, 0.0800968, 0.110792, 0.141451, 0.210821, 0.280144", \
          "0.032182, 0.033934, 0.0356117, 0.0391555, 0.0424187, 0.0490201, 0.0548091, 0.06601, 0.075481, 0.0932951, 0.108123, 0.138741, 0.169366, 0.238657, 0.307962", \
          "0.0352188, 0.0375172, 0.0397134, 0.0443698, 0.0486548, 0.0573273, 0.0649609, 0.0797008, 0.0921521, 0.115469, 0.134744, 0.170383, 0.201065, 0.270225, 0.339461", \
          "0.0359206, 0.0386749, 0.0413119, 0.0468943, 0.0520378, 0.0624456, 0.0715988, 0.089307, 0.104261, 0.132236, 0.155299, 0.197779, 0.232603, 0.30197, 0.371116", \
          "0.0329889, 0.0366164, 0.0400744, 0.0473986, 0.0541454, 0.0678114, 0.0798259, 0.103091, 0.122752, 0.159498, 0.189744, 0.245218, 0.290464, 0.373295, 0.442965", \
          "0.0264795, 0.030836, 0.0349786, 0.0437712, 0.0518516, 0.0682402, 0.0826594, 0.110569, 0.134157, 0.178267, 0.214552, 0.281003, 0.335051, 0.433644, 0.513828", \
          "0.0049854, 0.0106151, 0.0160435, 0.0274969, 0.0381016, 0.0595634, 0.0784735, 0.115105, 0.146081, 0.204035, 0.251697, 0.33889, 0.409653, 0.538184, 0.642193", \
          "-0.02181, -0.015105, -0.008649, 0.00498, 0.01762, 0.043238, 0.065856, 0.109774, 0.146928, 0.216465, 0.273688, 0.37834, 0.463194, 0.617051, 0.741258" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0102648, 0.0110714, 0.0118681, 0.0136566, 0.0154009, 0.0192153, 0.0228963, 0.0309947, 0.0389469, 0.0567955, 0.0745777, 0.114825, 0.155165, 0.246517, 0.337677", \
          "0.010268, 0.0110758, 0.0118748, 0.0136592, 0.0154045, 0.0192186, 0.0229019, 0.0310004, 0.0389429, 0.0567932, 0.0745784, 0.114821, 0.155164, 0.246492, 0.337683", \
          "0.0121729, 0.0127749, 0.0133941, 0.0148516, 0.0163296, 0.0197208, 0.0231283, 0.0310027, 0.0389465, 0.0567905, 0.0745794, 0.114832, 0.155106, 0.246356, 0.337492", \
          "0.0208644, 0.0213428, 0.0218196, 0.0228926, 0.0239772, 0.0262084, 0.0285997, 0.0346904, 0.0413114, 0.0574775, 0.0746107, 0.114826, 0.155214, 0.246412, 0.337494", \
          "0.0358001, 0.0364262, 0.0370472, 0.0384338, 0.0398074, 0.0428488, 0.0457339, 0.0518337, 0.0574121, 0.0694649, 0.0831054, 0.117939, 0.155855, 0.246395, 0.337513", \
          "0.0496357, 0.0503916, 0.0511474, 0.052863, 0.0545389, 0.0582426, 0.0617466, 0.0691548, 0.0759054, 0.089533, 0.101471, 0.13073, 0.164246, 0.248, 0.337518", \
          "0.0618389, 0.0627167, 0.0636044, 0.0655881, 0.0675459, 0.0718158, 0.0759146, 0.084461, 0.0922147, 0.107821, 0.121554, 0.148771, 0.178528, 0.255407, 0.339817", \
          "0.0861224, 0.0872338, 0.088338, 0.0908253, 0.0933141, 0.0987523, 0.103893, 0.114703, 0.12446, 0.143951, 0.160935, 0.193915, 0.222182, 0.286676, 0.360766", \
          "0.107743, 0.108987, 0.110292, 0.113212, 0.116113, 0.122493, 0.128598, 0.141295, 0.152782, 0.175568, 0.195419, 0.233582, 0.266267, 0.328964, 0.394632", \
          "0.151153, 0.152721, 0.154362, 0.158059, 0.161751, 0.169907, 0.177698, 0.194049, 0.208788, 0.237924, 0.263207, 0.311407, 0.352222, 0.429515, 0.494891", \
          "0.190037, 0.191961, 0.193884, 0.198224, 0.202537, 0.212174, 0.221452, 0.240801, 0.258315, 0.292926, 0.322702, 0.379544, 0.427219, 0.517423, 0.592951" \
          );
        }
      }
    }
  }
}
