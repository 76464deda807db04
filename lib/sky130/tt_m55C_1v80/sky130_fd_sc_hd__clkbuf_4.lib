/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m55C_1v80: written by `graze liberty sky130 tt_m55C_1v80 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m55C_1v80") {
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
  lu_table_template ("sky130_fd_sc_hd__clkbuf_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
  }
  cell ("sky130_fd_sc_hd__clkbuf_4") {
    area : 7.5072000000;
    cell_footprint : "sky130_fd_sc_hd__clkbuf";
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
      capacitance : 0.00224492;
      rise_capacitance : 0.00224515;
      fall_capacitance : 0.00224469;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0818381, 0.0845853, 0.0909402, 0.105052, 0.137143, 0.216035, 0.419209, 0.94764", \
          "0.0842251, 0.086972, 0.0933269, 0.107438, 0.139539, 0.218434, 0.421609, 0.950033", \
          "0.0896637, 0.0924091, 0.0987662, 0.112872, 0.144974, 0.223882, 0.427064, 0.955476", \
          "0.102162, 0.104904, 0.111255, 0.125335, 0.157366, 0.236283, 0.439535, 0.967967", \
          "0.130969, 0.133699, 0.140017, 0.154022, 0.18593, 0.264801, 0.468215, 0.996786", \
          "0.183559, 0.186651, 0.193593, 0.208359, 0.240765, 0.319545, 0.522931, 1.05163", \
          "0.256828, 0.260821, 0.269486, 0.286662, 0.320865, 0.399911, 0.603219, 1.13176", \
          "0.347608, 0.35303, 0.36477, 0.387235, 0.427272, 0.50795, 0.710245, 1.23871" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0200457, 0.0223202, 0.0280912, 0.0429391, 0.0826941, 0.190325, 0.474776, 1.21705", \
          "0.020037, 0.02232, 0.0280923, 0.0429451, 0.0826889, 0.19033, 0.474784, 1.21704", \
          "0.020051, 0.0223088, 0.0281037, 0.0429423, 0.0826886, 0.190324, 0.474771, 1.21701", \
          "0.0200618, 0.0223261, 0.0281215, 0.0429642, 0.0827068, 0.190336, 0.474767, 1.21705", \
          "0.0202143, 0.0224653, 0.0282592, 0.0431067, 0.0827715, 0.190345, 0.47476, 1.21706", \
          "0.0250386, 0.0270942, 0.0323498, 0.0462381, 0.0844011, 0.190696, 0.47478, 1.21704", \
          "0.0353428, 0.0373911, 0.0423799, 0.0548459, 0.0898355, 0.192834, 0.475525, 1.2171", \
          "0.05327, 0.055726, 0.061413, 0.074009, 0.104422, 0.198722, 0.477163, 1.21821" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.116683, 0.119367, 0.125398, 0.137739, 0.161699, 0.210503, 0.324221, 0.61533", \
          "0.119596, 0.122282, 0.128316, 0.140663, 0.164636, 0.213447, 0.327169, 0.618273", \
          "0.126391, 0.129077, 0.135108, 0.147459, 0.171441, 0.220263, 0.333983, 0.62509", \
          "0.142354, 0.145034, 0.151056, 0.163376, 0.187311, 0.236131, 0.349853, 0.640975", \
          "0.179541, 0.182219, 0.188225, 0.200516, 0.224425, 0.273221, 0.386936, 0.678071", \
          "0.264825, 0.267501, 0.273487, 0.285744, 0.30965, 0.358586, 0.472346, 0.763533", \
          "0.433238, 0.436566, 0.443927, 0.458509, 0.485186, 0.53627, 0.650519, 0.941346", \
          "0.729853, 0.734377, 0.744224, 0.763347, 0.797261, 0.855929, 0.973562, 1.26434" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0226311, 0.0242148, 0.027956, 0.0365214, 0.0566613, 0.107871, 0.247773, 0.624732", \
          "0.0226343, 0.0242187, 0.0279548, 0.0365216, 0.0566657, 0.10786, 0.247761, 0.624737", \
          "0.0226371, 0.0242168, 0.0279567, 0.0365297, 0.0566827, 0.10787, 0.247733, 0.624733", \
          "0.0226386, 0.0242294, 0.027971, 0.0365388, 0.0566974, 0.107892, 0.247745, 0.624677", \
          "0.0226518, 0.0242502, 0.0280016, 0.0365878, 0.0567743, 0.107916, 0.247793, 0.624716", \
          "0.0230292, 0.0246284, 0.0283537, 0.0369522, 0.0570817, 0.10806, 0.247827, 0.624748", \
          "0.0327775, 0.0343922, 0.0381761, 0.046455, 0.064953, 0.11293, 0.249191, 0.624887", \
          "0.051075, 0.053011, 0.05736, 0.066712, 0.086162, 0.129813, 0.257174, 0.626808" \
          );
        }
      }
    }
  }
}
