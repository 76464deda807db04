/* grazespan_sky130_fd_sc_hd__inv_1_tt_150C_1v62: written by `graze liberty sky130 tt_150C_1v62 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_150C_1v62") {
  /* model extrapolation: tt_150C_1v62 lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.62;
  operating_conditions ("tt_150C_1v62") {
    process : 1;
    temperature : 150;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_150C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__inv";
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
      capacitance : 0.00251924;
      rise_capacitance : 0.00251956;
      fall_capacitance : 0.00251893;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.021983, 0.0262522, 0.0352566, 0.0544506, 0.0752299, 0.0959402, 0.141226, 0.186463, 0.285463, 0.384377, 0.817479", \
          "0.0237436, 0.0280673, 0.0372035, 0.0565781, 0.077453, 0.0982191, 0.143562, 0.188834, 0.287865, 0.386788, 0.819914", \
          "0.0287475, 0.0329917, 0.0421248, 0.0616192, 0.0826054, 0.103455, 0.148902, 0.194229, 0.293321, 0.392281, 0.825452", \
          "0.0398765, 0.045074, 0.0543306, 0.0736788, 0.0946894, 0.115581, 0.161134, 0.206537, 0.305736, 0.404744, 0.838008", \
          "0.0540157, 0.0622618, 0.0771256, 0.101774, 0.123069, 0.143851, 0.189332, 0.234738, 0.333988, 0.433043, 0.866425", \
          "0.0698803, 0.0824669, 0.105619, 0.144569, 0.177573, 0.205052, 0.254436, 0.2996, 0.398579, 0.49754, 0.930809", \
          "0.079732, 0.0954028, 0.124658, 0.174986, 0.218266, 0.254456, 0.319344, 0.372516, 0.472435, 0.571121, 1.00396", \
          "0.0861843, 0.104143, 0.137927, 0.196873, 0.248268, 0.291572, 0.369531, 0.433408, 0.546579, 0.645172, 1.07743", \
          "0.0947355, 0.116619, 0.158033, 0.231314, 0.296498, 0.352248, 0.453924, 0.537865, 0.686688, 0.807464, 1.24429", \
          "0.098803, 0.123722, 0.170989, 0.255063, 0.330552, 0.395712, 0.515854, 0.616018, 0.794584, 0.939707, 1.41203" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0198428, 0.0256518, 0.0383781, 0.0662234, 0.0966785, 0.127133, 0.19382, 0.260519, 0.406513, 0.552413, 1.19129", \
          "0.0198418, 0.0256474, 0.0383756, 0.0662235, 0.0966816, 0.127134, 0.19382, 0.260508, 0.406516, 0.552415, 1.19132", \
          "0.0199569, 0.0256481, 0.0383795, 0.0662283, 0.0966825, 0.12713, 0.193828, 0.260506, 0.406512, 0.552395, 1.19129", \
          "0.0271808, 0.031075, 0.0411116, 0.0664609, 0.0966837, 0.127137, 0.19383, 0.260518, 0.406516, 0.552412, 1.19133", \
          "0.0438085, 0.0494891, 0.0597461, 0.0785825, 0.103142, 0.130125, 0.193866, 0.260528, 0.40652, 0.552415, 1.19129", \
          "0.0686602, 0.0778665, 0.0942407, 0.120869, 0.143379, 0.16346, 0.214306, 0.271262, 0.407669, 0.55242, 1.19136", \
          "0.0896297, 0.101565, 0.123257, 0.158938, 0.188478, 0.21298, 0.258225, 0.306498, 0.426938, 0.559526, 1.19135", \
          "0.107584, 0.12146, 0.147129, 0.190299, 0.226286, 0.255867, 0.308591, 0.353087, 0.460833, 0.582543, 1.19134", \
          "0.143279, 0.160242, 0.192294, 0.248036, 0.296044, 0.335748, 0.405829, 0.462533, 0.564235, 0.667235, 1.21213", \
          "0.175549, 0.194792, 0.231355, 0.296234, 0.353373, 0.401317, 0.486732, 0.555622, 0.676272, 0.775491, 1.26867" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0171592, 0.0200739, 0.0262585, 0.0394793, 0.0538146, 0.0681083, 0.0993615, 0.130601, 0.198955, 0.267255, 0.566321", \
          "0.0192126, 0.0221981, 0.0284937, 0.0418342, 0.0562325, 0.0705544, 0.101839, 0.133097, 0.201462, 0.26978, 0.568868", \
          "0.0244375, 0.0274386, 0.0338131, 0.0472955, 0.0617621, 0.0761346, 0.107473, 0.138762, 0.207171, 0.275456, 0.574587", \
          "0.0346557, 0.0388237, 0.0464099, 0.0600095, 0.0745496, 0.0889747, 0.120377, 0.151652, 0.22008, 0.288443, 0.587504", \
          "0.0490671, 0.0554595, 0.0671735, 0.0869775, 0.103965, 0.118545, 0.149938, 0.181261, 0.24969, 0.317955, 0.616985", \
          "0.0696103, 0.0792844, 0.0970664, 0.127355, 0.153508, 0.175569, 0.215643, 0.248926, 0.317117, 0.385331, 0.683965", \
          "0.0858634, 0.09822, 0.120965, 0.159791, 0.193431, 0.221903, 0.273722, 0.316747, 0.394036, 0.462028, 0.760324", \
          "0.0987974, 0.113312, 0.140081, 0.185832, 0.225554, 0.259208, 0.320612, 0.371675, 0.463409, 0.538984, 0.836857", \
          "0.121973, 0.140312, 0.174285, 0.232584, 0.283343, 0.32645, 0.405278, 0.471046, 0.58943, 0.686992, 1.01066", \
          "0.14061, 0.161992, 0.201641, 0.270034, 0.329718, 0.380474, 0.473468, 0.551188, 0.691351, 0.807023, 1.18359" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0119603, 0.0155982, 0.0236047, 0.0411331, 0.060308, 0.0794842, 0.12148, 0.163486, 0.255422, 0.347275, 0.749669", \
          "0.011963, 0.0156027, 0.023609, 0.0411283, 0.0603102, 0.0794778, 0.121468, 0.163484, 0.255428, 0.347282, 0.749716", \
          "0.0124306, 0.0157379, 0.023609, 0.0411374, 0.0603058, 0.0794839, 0.121484, 0.163484, 0.255441, 0.347325, 0.749711", \
          "0.0186997, 0.021459, 0.0272011, 0.042201, 0.0603864, 0.0794909, 0.121491, 0.163496, 0.255414, 0.347298, 0.749713", \
          "0.0305404, 0.0347119, 0.0423848, 0.0555971, 0.0695295, 0.0852301, 0.12302, 0.163596, 0.255433, 0.34734, 0.749669", \
          "0.0515472, 0.057726, 0.0690296, 0.0883105, 0.105255, 0.119873, 0.148926, 0.181497, 0.261495, 0.348405, 0.74969", \
          "0.0717329, 0.079573, 0.0938748, 0.118167, 0.139401, 0.157613, 0.191392, 0.22031, 0.288252, 0.365314, 0.749722", \
          "0.0899951, 0.0992726, 0.116069, 0.14447, 0.169219, 0.190372, 0.22955, 0.262857, 0.326264, 0.395153, 0.754075", \
          "0.12754, 0.139448, 0.160952, 0.197112, 0.228361, 0.254956, 0.304114, 0.345638, 0.422097, 0.48675, 0.797142", \
          "0.161953, 0.176029, 0.201533, 0.244251, 0.280892, 0.312067, 0.369358, 0.417708, 0.506464, 0.581235, 0.868278" \
          );
        }
      }
    }
  }
}
