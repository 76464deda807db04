/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_150C_1v62: written by `graze liberty sky130 tt_150C_1v62 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_150C_1v62") {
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
      capacitance : 0.00237702;
      rise_capacitance : 0.00237722;
      fall_capacitance : 0.00237683;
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
          "0.103461, 0.106885, 0.114633, 0.130849, 0.163961, 0.237372, 0.420682, 0.896308", \
          "0.105607, 0.109032, 0.116782, 0.133004, 0.166125, 0.239545, 0.42286, 0.898495", \
          "0.110601, 0.114022, 0.121767, 0.137972, 0.171105, 0.244543, 0.427844, 0.903463", \
          "0.122284, 0.125707, 0.133449, 0.149645, 0.182721, 0.256165, 0.439492, 0.915148", \
          "0.149775, 0.153182, 0.160891, 0.17701, 0.209995, 0.283416, 0.466838, 0.942559", \
          "0.204699, 0.208545, 0.217077, 0.234285, 0.268109, 0.341697, 0.525075, 1.00085", \
          "0.281583, 0.286409, 0.297194, 0.318515, 0.357086, 0.43355, 0.617262, 1.09266", \
          "0.383412, 0.389302, 0.402721, 0.430083, 0.478502, 0.562747, 0.747558, 1.22285" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0284997, 0.0309616, 0.0369148, 0.0510024, 0.0865035, 0.183056, 0.445789, 1.13707", \
          "0.0284925, 0.030978, 0.0369066, 0.0510194, 0.0865109, 0.183073, 0.445776, 1.13708", \
          "0.0284783, 0.030987, 0.0369157, 0.0509989, 0.0865103, 0.183072, 0.445791, 1.13709", \
          "0.0285226, 0.0309941, 0.0369128, 0.0510248, 0.0865416, 0.183078, 0.445799, 1.13704", \
          "0.0285814, 0.0310497, 0.0370648, 0.0511889, 0.0866622, 0.183098, 0.445771, 1.1371", \
          "0.0346031, 0.0370132, 0.0427276, 0.0558505, 0.0893567, 0.183881, 0.445861, 1.1371", \
          "0.0472384, 0.0503148, 0.0570319, 0.0707282, 0.101669, 0.190269, 0.447361, 1.13712", \
          "0.066127, 0.069838, 0.078373, 0.095618, 0.127231, 0.206483, 0.452643, 1.13892" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.119302, 0.122612, 0.130226, 0.146338, 0.178621, 0.246499, 0.409612, 0.830878", \
          "0.121666, 0.124978, 0.132595, 0.148716, 0.181009, 0.24889, 0.412, 0.833232", \
          "0.127177, 0.130487, 0.138095, 0.154199, 0.186482, 0.254379, 0.417483, 0.838738", \
          "0.140015, 0.14332, 0.150921, 0.167011, 0.199271, 0.26711, 0.430222, 0.851465", \
          "0.169901, 0.173197, 0.180774, 0.196791, 0.228974, 0.296878, 0.460064, 0.881402", \
          "0.235421, 0.238861, 0.246691, 0.262981, 0.295343, 0.363404, 0.52668, 0.947938", \
          "0.335749, 0.33995, 0.349472, 0.369052, 0.406081, 0.47819, 0.642603, 1.06303", \
          "0.471113, 0.476232, 0.488025, 0.512271, 0.557511, 0.638565, 0.806985, 1.22786" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0266548, 0.0290305, 0.0346097, 0.0472487, 0.0770123, 0.15456, 0.367186, 0.933312", \
          "0.0266584, 0.0290259, 0.0346101, 0.0472547, 0.0770135, 0.154553, 0.367184, 0.933314", \
          "0.0266599, 0.0290261, 0.034611, 0.0472486, 0.0770122, 0.154541, 0.367165, 0.933309", \
          "0.0266582, 0.0290482, 0.0346324, 0.0472802, 0.0770414, 0.154566, 0.367189, 0.933319", \
          "0.0266802, 0.029081, 0.0346671, 0.0473644, 0.0771575, 0.154628, 0.367204, 0.933267", \
          "0.0299212, 0.0322363, 0.0376335, 0.0497671, 0.0786293, 0.155183, 0.367298, 0.933255", \
          "0.0426467, 0.0452395, 0.0512481, 0.0640016, 0.0919896, 0.163977, 0.369844, 0.933442", \
          "0.062798, 0.065848, 0.072889, 0.08783, 0.117116, 0.184275, 0.379719, 0.936611" \
          );
        }
      }
    }
  }
}
