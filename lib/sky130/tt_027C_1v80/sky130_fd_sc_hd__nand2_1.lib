/* grazespan_sky130_fd_sc_hd__nand2_1_tt_027C_1v80: written by `graze liberty sky130 tt_027C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_027C_1v80") {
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
  nom_temperature : 27;
  nom_voltage : 1.8;
  operating_conditions ("tt_027C_1v80") {
    process : 1;
    temperature : 27;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_027C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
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
      capacitance : 0.00250209;
      rise_capacitance : 0.00250253;
      fall_capacitance : 0.00250166;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00242898;
      rise_capacitance : 0.00244401;
      fall_capacitance : 0.00241396;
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
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0250053, 0.0271657, 0.0292886, 0.0337974, 0.0382257, 0.0476831, 0.0570419, 0.0772162, 0.0973126, 0.140813, 0.184191, 0.278315, 0.372489, 0.780985", \
          "0.0270279, 0.0292273, 0.0313884, 0.0359956, 0.0405049, 0.0501011, 0.0595541, 0.0798575, 0.100026, 0.143614, 0.187033, 0.28121, 0.375402, 0.78393", \
          "0.0325275, 0.0346923, 0.0368395, 0.0414472, 0.0459899, 0.0556831, 0.065233, 0.085707, 0.105992, 0.149723, 0.193231, 0.287501, 0.38174, 0.790343", \
          "0.0463072, 0.0485845, 0.0506411, 0.055106, 0.0595638, 0.0691787, 0.0787305, 0.0992783, 0.119662, 0.16358, 0.207216, 0.301638, 0.395959, 0.804714", \
          "0.0694458, 0.0730534, 0.0764327, 0.0831453, 0.089206, 0.10079, 0.110838, 0.131183, 0.151505, 0.195446, 0.239164, 0.333768, 0.428209, 0.837211", \
          "0.10493, 0.110678, 0.116057, 0.126739, 0.136351, 0.154601, 0.170383, 0.199375, 0.223844, 0.268936, 0.312486, 0.406994, 0.501471, 0.910693", \
          "0.159559, 0.1684, 0.176749, 0.19344, 0.208578, 0.237521, 0.262642, 0.308706, 0.347309, 0.416251, 0.473058, 0.57455, 0.668678, 1.07744", \
          "0.207398, 0.218554, 0.229109, 0.250363, 0.269771, 0.307211, 0.339989, 0.400578, 0.451566, 0.542608, 0.617294, 0.749112, 0.857294, 1.26671", \
          "0.24913, 0.262036, 0.274304, 0.299034, 0.321694, 0.365685, 0.40445, 0.476627, 0.537763, 0.647371, 0.737369, 0.895788, 1.02507, 1.4567" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0220459, 0.0248504, 0.0276587, 0.0337525, 0.0398489, 0.0530589, 0.0662752, 0.0949638, 0.123664, 0.185938, 0.248107, 0.383103, 0.518203, 1.10431", \
          "0.0220466, 0.0248503, 0.0276608, 0.0337533, 0.0398492, 0.0530639, 0.0662776, 0.0949686, 0.123667, 0.185925, 0.24811, 0.383101, 0.518206, 1.10434", \
          "0.0220441, 0.0248514, 0.0276576, 0.0337529, 0.0398489, 0.0530636, 0.0662754, 0.0949602, 0.12367, 0.185934, 0.248114, 0.383104, 0.518199, 1.10432", \
          "0.0261462, 0.0282683, 0.0304972, 0.0355862, 0.0409632, 0.0532659, 0.0662823, 0.0949707, 0.12367, 0.185936, 0.24812, 0.383095, 0.518196, 1.1043", \
          "0.0414483, 0.0438184, 0.0460708, 0.0506487, 0.0544891, 0.0636485, 0.073884, 0.0983857, 0.124854, 0.185949, 0.24812, 0.383096, 0.518203, 1.10433", \
          "0.0676117, 0.0712029, 0.0745585, 0.0812084, 0.0872405, 0.0988292, 0.109115, 0.128666, 0.148834, 0.198859, 0.253985, 0.383282, 0.518206, 1.10437", \
          "0.110025, 0.115926, 0.121449, 0.132363, 0.142074, 0.160358, 0.175991, 0.204681, 0.22905, 0.274329, 0.315977, 0.419998, 0.536751, 1.10434", \
          "0.146927, 0.154634, 0.161878, 0.176362, 0.189441, 0.21411, 0.235277, 0.273441, 0.30517, 0.362039, 0.409977, 0.501382, 0.600454, 1.1153", \
          "0.178977, 0.18798, 0.196515, 0.213714, 0.22937, 0.259222, 0.285013, 0.331788, 0.370399, 0.43859, 0.494807, 0.596803, 0.686974, 1.15514" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0221486, 0.0238814, 0.0255982, 0.0292817, 0.0329285, 0.0407691, 0.0485659, 0.0654303, 0.0822593, 0.118732, 0.155125, 0.234119, 0.313154, 0.656045", \
          "0.0237986, 0.0255747, 0.0273286, 0.0310808, 0.0347827, 0.0427053, 0.0505525, 0.067479, 0.0843448, 0.120857, 0.157273, 0.236283, 0.315333, 0.658231", \
          "0.0281839, 0.0299815, 0.0317604, 0.0355707, 0.0393243, 0.0473421, 0.0552568, 0.0722901, 0.0892264, 0.125812, 0.162261, 0.241322, 0.320384, 0.663324", \
          "0.0378766, 0.0401291, 0.0422548, 0.046525, 0.0503558, 0.058391, 0.0663559, 0.0834784, 0.100472, 0.137143, 0.173656, 0.252798, 0.331894, 0.674903", \
          "0.0505662, 0.0539794, 0.0572032, 0.0636611, 0.0695404, 0.0808863, 0.0908713, 0.109573, 0.12654, 0.163243, 0.19978, 0.278913, 0.35804, 0.701136", \
          "0.0642332, 0.0694504, 0.0743673, 0.0842311, 0.0932051, 0.110483, 0.125648, 0.153911, 0.178058, 0.222193, 0.259713, 0.338683, 0.417726, 0.760506", \
          "0.0730089, 0.0808752, 0.0883181, 0.103254, 0.116885, 0.143204, 0.166328, 0.209445, 0.246212, 0.313065, 0.369009, 0.469898, 0.554364, 0.896157", \
          "0.0703644, 0.0803315, 0.0897805, 0.10876, 0.126119, 0.159712, 0.189333, 0.244712, 0.292028, 0.37812, 0.450066, 0.579313, 0.686864, 1.05059", \
          "0.061801, 0.073483, 0.084502, 0.10673, 0.127062, 0.166475, 0.201285, 0.266536, 0.322418, 0.424283, 0.509508, 0.662476, 0.789503, 1.20537" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0179784, 0.0201735, 0.0223709, 0.0271333, 0.0318885, 0.0422076, 0.0525252, 0.074914, 0.0973059, 0.145887, 0.194402, 0.299734, 0.405099, 0.862342", \
          "0.0179789, 0.020175, 0.0223703, 0.0271341, 0.0318937, 0.0422097, 0.0525275, 0.074913, 0.0973108, 0.145897, 0.194403, 0.299728, 0.405133, 0.862425", \
          "0.018053, 0.0201428, 0.0223493, 0.0271261, 0.0318943, 0.0422074, 0.0525299, 0.074909, 0.0973152, 0.145899, 0.194392, 0.299736, 0.405115, 0.862432", \
          "0.0237339, 0.0252721, 0.0268793, 0.0305807, 0.0344915, 0.0435407, 0.0530909, 0.0749115, 0.0973063, 0.14589, 0.19441, 0.299739, 0.405121, 0.862388", \
          "0.0360159, 0.0383441, 0.0405624, 0.0451004, 0.0493189, 0.057741, 0.0650974, 0.0826117, 0.101807, 0.146807, 0.1944, 0.299745, 0.405137, 0.862391", \
          "0.0582378, 0.061624, 0.0647957, 0.0711617, 0.0769696, 0.0882529, 0.0983038, 0.117726, 0.135053, 0.170673, 0.210039, 0.30431, 0.405616, 0.862464", \
          "0.0962911, 0.10143, 0.106249, 0.11586, 0.124592, 0.141311, 0.155967, 0.18333, 0.206936, 0.251127, 0.289786, 0.366137, 0.448718, 0.86522", \
          "0.131566, 0.138111, 0.14427, 0.156582, 0.167726, 0.189216, 0.208004, 0.242916, 0.272724, 0.327357, 0.374031, 0.4613, 0.538213, 0.904647", \
          "0.163171, 0.170833, 0.17804, 0.192502, 0.205616, 0.230967, 0.253156, 0.294428, 0.329548, 0.393565, 0.447531, 0.546928, 0.63288, 0.973583" \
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
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0326907, 0.0347573, 0.0368065, 0.0412152, 0.0455859, 0.05499, 0.0643336, 0.0845163, 0.104634, 0.148179, 0.191596, 0.285774, 0.37998, 0.788541", \
          "0.0349841, 0.0370741, 0.0391454, 0.043595, 0.0480002, 0.0574554, 0.066833, 0.0870609, 0.107204, 0.150782, 0.194212, 0.288413, 0.382621, 0.791206", \
          "0.0407268, 0.0428355, 0.0449261, 0.0494136, 0.0538519, 0.0633705, 0.0728017, 0.0931104, 0.113306, 0.156948, 0.200418, 0.294654, 0.388892, 0.797496", \
          "0.0546677, 0.0567575, 0.058836, 0.0633105, 0.0677497, 0.0772864, 0.0867413, 0.107112, 0.127366, 0.171102, 0.214625, 0.308938, 0.403215, 0.811895", \
          "0.0832689, 0.0861295, 0.0888676, 0.094449, 0.099623, 0.109788, 0.119174, 0.13947, 0.159702, 0.203456, 0.24702, 0.341412, 0.435734, 0.844515", \
          "0.127973, 0.132476, 0.136798, 0.145564, 0.153681, 0.169564, 0.183683, 0.210336, 0.233338, 0.277415, 0.320863, 0.415158, 0.509457, 0.918294", \
          "0.196584, 0.203628, 0.210393, 0.224254, 0.237065, 0.262253, 0.284694, 0.326866, 0.363001, 0.428706, 0.483627, 0.5832, 0.677207, 1.08552", \
          "0.255222, 0.264247, 0.272931, 0.290767, 0.307355, 0.340157, 0.369564, 0.425085, 0.472795, 0.559466, 0.631579, 0.760207, 0.866615, 1.27512", \
          "0.305425, 0.315947, 0.326127, 0.346982, 0.366512, 0.405246, 0.440124, 0.506462, 0.563703, 0.668025, 0.754873, 0.909356, 1.03644, 1.46533" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0288824, 0.0316975, 0.0345156, 0.0406244, 0.0467383, 0.0599794, 0.0732217, 0.10197, 0.13072, 0.193075, 0.255312, 0.390416, 0.525576, 1.11191", \
          "0.0288775, 0.0317, 0.0345167, 0.0406279, 0.0467389, 0.0599855, 0.0732212, 0.101974, 0.130722, 0.193074, 0.255316, 0.390393, 0.525582, 1.1119", \
          "0.0288854, 0.0317009, 0.034519, 0.0406278, 0.0467385, 0.0599875, 0.0732237, 0.101974, 0.130721, 0.193069, 0.255307, 0.390396, 0.525558, 1.11189", \
          "0.0305388, 0.0330449, 0.0355902, 0.0412359, 0.0470257, 0.059989, 0.0732336, 0.10198, 0.130724, 0.193074, 0.255315, 0.390418, 0.525588, 1.1119", \
          "0.0440522, 0.0463542, 0.0484859, 0.0527382, 0.0572318, 0.067607, 0.0786646, 0.1043, 0.131408, 0.193075, 0.255309, 0.390421, 0.525567, 1.11191", \
          "0.0708823, 0.074241, 0.0774067, 0.0837926, 0.0896586, 0.101071, 0.111309, 0.131323, 0.152698, 0.204272, 0.260295, 0.390462, 0.525604, 1.11192", \
          "0.115726, 0.121191, 0.126332, 0.136546, 0.145796, 0.163389, 0.178682, 0.20697, 0.231241, 0.276491, 0.319324, 0.425251, 0.542999, 1.11189", \
          "0.153985, 0.161296, 0.168234, 0.182052, 0.19454, 0.218346, 0.238897, 0.276297, 0.307671, 0.364284, 0.412145, 0.504428, 0.604944, 1.12224", \
          "0.185993, 0.194801, 0.203177, 0.219963, 0.235184, 0.264301, 0.289458, 0.335253, 0.373337, 0.441028, 0.497044, 0.599095, 0.689916, 1.16129" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0258507, 0.0275547, 0.0292441, 0.0328897, 0.0365093, 0.0443158, 0.0520914, 0.0689306, 0.0857469, 0.122204, 0.158591, 0.237576, 0.316612, 0.659497", \
          "0.027963, 0.0297013, 0.0314225, 0.0351217, 0.038785, 0.0466497, 0.0544624, 0.0713474, 0.0881923, 0.12468, 0.161081, 0.240083, 0.319123, 0.66202", \
          "0.0324394, 0.0342103, 0.0359616, 0.0397201, 0.0434302, 0.0513775, 0.0592511, 0.0762217, 0.0931122, 0.129658, 0.166088, 0.245121, 0.324178, 0.667095", \
          "0.0413557, 0.0433578, 0.0453006, 0.0493355, 0.0531302, 0.061171, 0.0691188, 0.0862071, 0.103186, 0.139847, 0.176338, 0.255444, 0.334536, 0.677512", \
          "0.0551477, 0.0579038, 0.0605302, 0.0658697, 0.0708349, 0.0807455, 0.0898969, 0.108281, 0.125466, 0.162351, 0.199003, 0.278319, 0.357491, 0.700603", \
          "0.0718274, 0.0761512, 0.0802408, 0.0884729, 0.0959952, 0.110562, 0.123453, 0.147893, 0.16944, 0.211261, 0.249487, 0.32927, 0.408759, 0.752453", \
          "0.0844261, 0.091391, 0.097964, 0.111135, 0.123119, 0.14616, 0.166322, 0.203811, 0.235731, 0.294068, 0.343778, 0.437799, 0.522648, 0.868455", \
          "0.0839075, 0.0931245, 0.101818, 0.119216, 0.135034, 0.165409, 0.191975, 0.241177, 0.282916, 0.358402, 0.421445, 0.535865, 0.634244, 0.998214", \
          "0.076956, 0.087965, 0.09836, 0.119173, 0.138104, 0.174484, 0.206317, 0.265295, 0.315301, 0.405566, 0.480572, 0.615057, 0.727839, 1.12452" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0179824, 0.0201768, 0.0223715, 0.0271319, 0.0318908, 0.0422081, 0.0525277, 0.0749175, 0.0973039, 0.145896, 0.194407, 0.299699, 0.405113, 0.862374", \
          "0.0179839, 0.0201783, 0.0223725, 0.027135, 0.031888, 0.0422123, 0.052527, 0.0749155, 0.0973133, 0.1459, 0.194395, 0.299732, 0.405133, 0.862372", \
          "0.0180179, 0.0202027, 0.0223905, 0.0271431, 0.0318992, 0.0422138, 0.0525249, 0.0749131, 0.0973106, 0.145902, 0.194403, 0.299724, 0.405126, 0.862426", \
          "0.0207058, 0.022572, 0.0244932, 0.0287765, 0.0331535, 0.042901, 0.0528324, 0.0749316, 0.0973065, 0.145897, 0.194391, 0.299738, 0.405093, 0.862411", \
          "0.0299064, 0.0319137, 0.0338908, 0.0381061, 0.042224, 0.0510032, 0.0595317, 0.0792504, 0.0999667, 0.146606, 0.194442, 0.29974, 0.405096, 0.862433", \
          "0.0489819, 0.0515417, 0.054024, 0.0591185, 0.0639315, 0.073698, 0.0828891, 0.101917, 0.120416, 0.160667, 0.203848, 0.302994, 0.405767, 0.862447", \
          "0.0846926, 0.088295, 0.0917224, 0.0987736, 0.105335, 0.118337, 0.130116, 0.153076, 0.173953, 0.215798, 0.255656, 0.341097, 0.4321, 0.865241", \
          "0.119463, 0.123839, 0.128061, 0.136722, 0.144821, 0.160873, 0.17527, 0.203049, 0.227656, 0.274955, 0.317903, 0.405317, 0.490226, 0.889377", \
          "0.150862, 0.155857, 0.160658, 0.170687, 0.180093, 0.198682, 0.215419, 0.247477, 0.275594, 0.328767, 0.375849, 0.468225, 0.555074, 0.932025" \
          );
        }
      }
    }
  }
}
