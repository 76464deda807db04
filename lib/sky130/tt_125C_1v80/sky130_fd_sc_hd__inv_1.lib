/* grazespan_sky130_fd_sc_hd__inv_1_tt_125C_1v80: written by `graze liberty sky130 tt_125C_1v80 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_125C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_125C_1v80") {
    process : 1;
    temperature : 125;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_125C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.04004, 0.05496, 0.1203");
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
      capacitance : 0.00253796;
      rise_capacitance : 0.00253831;
      fall_capacitance : 0.00253761;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0193237, 0.0231314, 0.0311421, 0.0481379, 0.0847934, 0.164691, 0.252044, 0.339318, 0.721472", \
          "0.0210172, 0.024846, 0.0329575, 0.0501295, 0.0869452, 0.166944, 0.254335, 0.341629, 0.723807", \
          "0.0259525, 0.0296627, 0.0376998, 0.0549362, 0.0919307, 0.172103, 0.259567, 0.346901, 0.729135", \
          "0.0357732, 0.040718, 0.0496477, 0.0666276, 0.103595, 0.183916, 0.271474, 0.358868, 0.741181", \
          "0.0482725, 0.055806, 0.0695807, 0.0928168, 0.131028, 0.211123, 0.298701, 0.386116, 0.768546", \
          "0.0644252, 0.0752632, 0.0956011, 0.130809, 0.187081, 0.274077, 0.361204, 0.448421, 0.830625", \
          "0.0868608, 0.10178, 0.130104, 0.180603, 0.264769, 0.395603, 0.502441, 0.591712, 0.972355", \
          "0.104558, 0.122616, 0.156922, 0.218272, 0.32243, 0.489144, 0.626835, 0.740316, 1.1342", \
          "0.118632, 0.139172, 0.178181, 0.247954, 0.366956, 0.56082, 0.72338, 0.857893, 1.29716" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0172933, 0.0224137, 0.0336184, 0.0581398, 0.111769, 0.229202, 0.357755, 0.486185, 1.04878", \
          "0.0172955, 0.0224142, 0.0336205, 0.0581396, 0.111764, 0.229211, 0.357753, 0.48622, 1.04878", \
          "0.0179922, 0.0225718, 0.0336218, 0.0581425, 0.111765, 0.229207, 0.35774, 0.486203, 1.04879", \
          "0.0261302, 0.0292715, 0.0376158, 0.059082, 0.111763, 0.229213, 0.357759, 0.486225, 1.04872", \
          "0.0397651, 0.0453864, 0.0555611, 0.0729799, 0.116753, 0.229216, 0.357766, 0.486231, 1.04874", \
          "0.0604752, 0.0690467, 0.084799, 0.111064, 0.152444, 0.244573, 0.361361, 0.486304, 1.04878", \
          "0.0949592, 0.106786, 0.129395, 0.169398, 0.233281, 0.329543, 0.422655, 0.526696, 1.04964", \
          "0.128295, 0.142323, 0.169329, 0.218387, 0.30042, 0.425078, 0.52619, 0.616695, 1.08334", \
          "0.159314, 0.174856, 0.205156, 0.260567, 0.355516, 0.504299, 0.624008, 0.722762, 1.14959" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0147379, 0.0172463, 0.022558, 0.0338974, 0.0584075, 0.111909, 0.170424, 0.228878, 0.484865", \
          "0.016619, 0.0191829, 0.0245887, 0.0360402, 0.0606392, 0.114182, 0.172713, 0.231176, 0.487197", \
          "0.0214955, 0.02404, 0.0294811, 0.0410263, 0.0657429, 0.119382, 0.177915, 0.236401, 0.492418", \
          "0.0290186, 0.0330231, 0.0403452, 0.0527556, 0.0775127, 0.131175, 0.189774, 0.24825, 0.504287", \
          "0.0385394, 0.0445142, 0.0555692, 0.0744794, 0.104663, 0.158358, 0.216886, 0.275299, 0.531199", \
          "0.0500597, 0.0588442, 0.0751345, 0.103275, 0.148894, 0.219304, 0.278983, 0.337225, 0.592658", \
          "0.0621286, 0.0749471, 0.0987676, 0.140066, 0.207568, 0.313333, 0.400899, 0.473457, 0.733251", \
          "0.0680226, 0.0839295, 0.113663, 0.165408, 0.250289, 0.384024, 0.495569, 0.588399, 0.89356", \
          "0.070349, 0.088673, 0.123033, 0.18305, 0.28181, 0.437885, 0.56856, 0.677654, 1.03749" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0101213, 0.0132195, 0.0200295, 0.0349597, 0.0676091, 0.13915, 0.217442, 0.295695, 0.638328", \
          "0.0101236, 0.0132187, 0.0200378, 0.0349621, 0.0676086, 0.139144, 0.217447, 0.29568, 0.638331", \
          "0.0113543, 0.0139363, 0.0201564, 0.0349542, 0.0676185, 0.139133, 0.217416, 0.295676, 0.638308", \
          "0.0179512, 0.0206999, 0.0256708, 0.0374506, 0.0677204, 0.139141, 0.217445, 0.295688, 0.638273", \
          "0.0291088, 0.0331287, 0.0405456, 0.0533557, 0.0772179, 0.140491, 0.217472, 0.295693, 0.638355", \
          "0.0488966, 0.0547299, 0.0654681, 0.084026, 0.114492, 0.166388, 0.230293, 0.300749, 0.638411", \
          "0.0855451, 0.0941214, 0.109784, 0.136522, 0.180462, 0.250499, 0.310077, 0.364676, 0.653136", \
          "0.121705, 0.132577, 0.1524, 0.186109, 0.240802, 0.327958, 0.401904, 0.464497, 0.716219", \
          "0.155244, 0.167938, 0.191147, 0.230717, 0.294405, 0.395152, 0.480841, 0.553266, 0.805068" \
          );
        }
      }
    }
  }
}
