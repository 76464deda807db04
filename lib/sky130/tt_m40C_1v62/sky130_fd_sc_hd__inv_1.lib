/* grazespan_sky130_fd_sc_hd__inv_1_tt_m40C_1v62: written by `graze liberty sky130 tt_m40C_1v62 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_m40C_1v62") {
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
  nom_voltage : 1.62;
  operating_conditions ("tt_m40C_1v62") {
    process : 1;
    temperature : -40;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_m40C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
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
      capacitance : 0.00233442;
      rise_capacitance : 0.00233445;
      fall_capacitance : 0.0023344;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0267596, 0.0321987, 0.043732, 0.0683806, 0.121693, 0.238012, 0.492319, 1.04886", \
          "0.0292696, 0.034755, 0.0464235, 0.0712724, 0.124771, 0.241217, 0.49559, 1.05216", \
          "0.0361, 0.0415156, 0.0531537, 0.0781147, 0.131848, 0.248509, 0.503008, 1.05965", \
          "0.0528299, 0.0581016, 0.0695585, 0.0944037, 0.148208, 0.265117, 0.519844, 1.07662", \
          "0.0871507, 0.0946383, 0.10801, 0.132573, 0.186152, 0.30308, 0.55804, 1.11504", \
          "0.146656, 0.159179, 0.181226, 0.216936, 0.273297, 0.38983, 0.644709, 1.20187", \
          "0.250233, 0.271716, 0.309151, 0.36877, 0.457641, 0.587688, 0.841873, 1.39875", \
          "0.430075, 0.467543, 0.532333, 0.634189, 0.783311, 0.99379, 1.28974, 1.84524" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.022867, 0.0299935, 0.0456039, 0.0797626, 0.154478, 0.318104, 0.6762, 1.45998", \
          "0.0228673, 0.0299919, 0.0456, 0.079764, 0.15448, 0.318115, 0.676194, 1.46001", \
          "0.0228701, 0.0299931, 0.0456049, 0.0797645, 0.154481, 0.31811, 0.6762, 1.46001", \
          "0.0243086, 0.0306193, 0.0456084, 0.0797671, 0.154485, 0.318119, 0.676208, 1.46001", \
          "0.0367537, 0.0413657, 0.0524372, 0.0816284, 0.154491, 0.318121, 0.676188, 1.46", \
          "0.062552, 0.069623, 0.0825181, 0.10499, 0.163273, 0.318141, 0.676223, 1.46002", \
          "0.111356, 0.122149, 0.141395, 0.173488, 0.225165, 0.344922, 0.676578, 1.46001", \
          "0.203987, 0.221074, 0.251216, 0.300319, 0.376521, 0.494287, 0.746939, 1.46214" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0133002, 0.015542, 0.0203272, 0.0306325, 0.0530337, 0.101987, 0.209066, 0.443413", \
          "0.0159065, 0.0181937, 0.0230436, 0.0334008, 0.0558425, 0.104823, 0.211906, 0.446269", \
          "0.0220698, 0.024382, 0.0292848, 0.039715, 0.0622158, 0.11124, 0.218347, 0.452724", \
          "0.033338, 0.0368905, 0.0432852, 0.0541892, 0.0767059, 0.125763, 0.232904, 0.46729", \
          "0.0509792, 0.0566353, 0.0667847, 0.0835993, 0.109875, 0.158801, 0.26586, 0.500244", \
          "0.0782016, 0.0874343, 0.103809, 0.130612, 0.17194, 0.233754, 0.340756, 0.574821", \
          "0.117457, 0.133211, 0.160645, 0.204549, 0.270762, 0.367929, 0.509264, 0.744359", \
          "0.164717, 0.192836, 0.240964, 0.315909, 0.425442, 0.5817, 0.803983, 1.12271" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.00890648, 0.0116843, 0.0177748, 0.0311156, 0.0602979, 0.124221, 0.264078, 0.570278", \
          "0.00891335, 0.0116856, 0.017779, 0.0311202, 0.0603041, 0.124203, 0.264101, 0.57026", \
          "0.0097353, 0.0121286, 0.0178146, 0.0311098, 0.0603005, 0.124212, 0.264064, 0.570254", \
          "0.0152738, 0.0175661, 0.0218692, 0.0327474, 0.0603117, 0.124231, 0.264098, 0.570236", \
          "0.025711, 0.0290904, 0.0352761, 0.0458746, 0.0671389, 0.12482, 0.264083, 0.570235", \
          "0.045143, 0.0501771, 0.0593186, 0.0747916, 0.0997639, 0.144437, 0.266728, 0.570347", \
          "0.0830715, 0.0905472, 0.10401, 0.126737, 0.163221, 0.220232, 0.316343, 0.578648", \
          "0.159322, 0.170898, 0.191112, 0.224456, 0.277683, 0.360944, 0.489011, 0.697996" \
          );
        }
      }
    }
  }
}
