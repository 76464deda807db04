/* grazespan_sky130_fd_sc_hd__inv_1_tt_m55C_1v62: written by `graze liberty sky130 tt_m55C_1v62 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_m55C_1v62") {
  /* model extrapolation: tt_m55C_1v62 lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.62;
  operating_conditions ("tt_m55C_1v62") {
    process : 1;
    temperature : -55;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_m55C_1v62";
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
      capacitance : 0.00232022;
      rise_capacitance : 0.00232027;
      fall_capacitance : 0.00232018;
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
          "0.0273263, 0.0329162, 0.0447742, 0.0701149, 0.124931, 0.244526, 0.505987, 1.07818", \
          "0.0299001, 0.0355276, 0.0475126, 0.0730583, 0.12807, 0.247796, 0.509325, 1.08154", \
          "0.0368905, 0.0424434, 0.0543887, 0.0800386, 0.13528, 0.255226, 0.516895, 1.0892", \
          "0.0539745, 0.0593902, 0.0711566, 0.0966786, 0.151975, 0.272172, 0.534076, 1.10652", \
          "0.0899494, 0.0973244, 0.110449, 0.135658, 0.190724, 0.310924, 0.573058, 1.14574", \
          "0.153726, 0.166023, 0.1877, 0.222897, 0.279692, 0.399491, 0.661541, 1.23438", \
          "0.267554, 0.288621, 0.325349, 0.383918, 0.471475, 0.601457, 0.862812, 1.43537", \
          "0.471365, 0.508207, 0.571766, 0.67171, 0.81822, 1.02552, 1.31995, 1.89116" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0233306, 0.0306406, 0.0466436, 0.0816667, 0.158268, 0.326038, 0.693155, 1.49678", \
          "0.0233293, 0.03064, 0.0466458, 0.0816661, 0.15827, 0.326042, 0.693168, 1.49677", \
          "0.0233328, 0.0306412, 0.0466466, 0.0816665, 0.158271, 0.326036, 0.693157, 1.49677", \
          "0.0244386, 0.0310322, 0.0466444, 0.0816668, 0.158276, 0.326032, 0.693154, 1.49673", \
          "0.0360536, 0.0406561, 0.0524444, 0.0830017, 0.158278, 0.326035, 0.693149, 1.49673", \
          "0.061111, 0.0681616, 0.0810404, 0.104016, 0.165343, 0.326061, 0.693189, 1.49679", \
          "0.108565, 0.11929, 0.138448, 0.170418, 0.222002, 0.348392, 0.693229, 1.49676", \
          "0.199544, 0.216173, 0.245743, 0.294304, 0.369911, 0.487156, 0.753026, 1.49736" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0129967, 0.0151808, 0.019852, 0.0299155, 0.0517979, 0.0996286, 0.204241, 0.433204", \
          "0.0156435, 0.0178715, 0.0226012, 0.0327127, 0.054637, 0.102488, 0.207106, 0.436073", \
          "0.021882, 0.0241336, 0.0289133, 0.039093, 0.0610715, 0.10896, 0.213601, 0.442581", \
          "0.0332425, 0.0367327, 0.0430107, 0.0537005, 0.0756822, 0.123609, 0.228275, 0.457271", \
          "0.0513048, 0.0568459, 0.0667888, 0.0832874, 0.109125, 0.156893, 0.261494, 0.490491", \
          "0.0798217, 0.0888371, 0.104838, 0.131066, 0.171609, 0.232343, 0.336951, 0.565654", \
          "0.122609, 0.137959, 0.164715, 0.20756, 0.27232, 0.367582, 0.506488, 0.736414", \
          "0.178602, 0.206174, 0.253171, 0.326236, 0.433101, 0.585868, 0.803734, 1.11696" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.00867051, 0.0113758, 0.0173211, 0.0303284, 0.0587897, 0.1211, 0.257524, 0.556155", \
          "0.00867444, 0.011377, 0.0173237, 0.0303288, 0.0587807, 0.121105, 0.25752, 0.556132", \
          "0.009526, 0.0118497, 0.0173783, 0.030331, 0.0587912, 0.12112, 0.257542, 0.556159", \
          "0.0149667, 0.0172321, 0.0214554, 0.0320191, 0.0588028, 0.121131, 0.257524, 0.556152", \
          "0.0251173, 0.0284578, 0.0345615, 0.0450188, 0.0657477, 0.121781, 0.257511, 0.556078", \
          "0.0439426, 0.048919, 0.0579486, 0.0732345, 0.0979149, 0.141481, 0.260418, 0.556159", \
          "0.0807647, 0.0880865, 0.101367, 0.12377, 0.159827, 0.216117, 0.310048, 0.564975", \
          "0.155832, 0.166901, 0.186309, 0.218878, 0.271202, 0.353407, 0.479773, 0.68439" \
          );
        }
      }
    }
  }
}
