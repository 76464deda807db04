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
    index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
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
      capacitance : 0.00225712;
      rise_capacitance : 0.00225716;
      fall_capacitance : 0.00225708;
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
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0827939, 0.0855354, 0.0918748, 0.105929, 0.137819, 0.216218, 0.418379, 0.94582", \
          "0.0851932, 0.0879363, 0.0942736, 0.108331, 0.140229, 0.218632, 0.420797, 0.948229", \
          "0.0906703, 0.0934115, 0.0997508, 0.113805, 0.145699, 0.224121, 0.426292, 0.953722", \
          "0.103278, 0.106018, 0.112355, 0.126378, 0.158209, 0.23663, 0.438862, 0.966324", \
          "0.132414, 0.135143, 0.141442, 0.155398, 0.187105, 0.265489, 0.467874, 0.995437", \
          "0.186675, 0.189773, 0.196694, 0.211409, 0.243617, 0.321903, 0.524261, 1.05196", \
          "0.263815, 0.267817, 0.276508, 0.293719, 0.327801, 0.406391, 0.608667, 1.13621", \
          "0.363371, 0.368832, 0.380628, 0.403228, 0.443319, 0.523687, 0.724921, 1.25237" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0200568, 0.0223021, 0.0280028, 0.0426802, 0.0820071, 0.188934, 0.472136, 1.21345", \
          "0.0200573, 0.0223083, 0.0279941, 0.0426644, 0.0820008, 0.188932, 0.47211, 1.21347", \
          "0.0200704, 0.0223095, 0.0280061, 0.0426852, 0.0819948, 0.188938, 0.472123, 1.21349", \
          "0.0200799, 0.0223022, 0.0280159, 0.0427017, 0.0820141, 0.188944, 0.472133, 1.21345", \
          "0.0202239, 0.0224575, 0.0281602, 0.0428295, 0.0820791, 0.188955, 0.472116, 1.21344", \
          "0.0250644, 0.027088, 0.0322742, 0.045923, 0.083699, 0.189298, 0.472156, 1.21348", \
          "0.0354422, 0.0374618, 0.0424975, 0.0547677, 0.0892506, 0.19146, 0.472852, 1.21349", \
          "0.05338, 0.055912, 0.061587, 0.074159, 0.104044, 0.197495, 0.474509, 1.21463" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.109852, 0.112459, 0.118329, 0.130426, 0.154155, 0.203144, 0.318661, 0.616178", \
          "0.112737, 0.115342, 0.121214, 0.133318, 0.157058, 0.206054, 0.321568, 0.619082", \
          "0.119434, 0.122039, 0.127914, 0.140017, 0.16377, 0.212774, 0.328292, 0.6258", \
          "0.135126, 0.137729, 0.143587, 0.155663, 0.179366, 0.228371, 0.343899, 0.641432", \
          "0.171593, 0.174189, 0.180034, 0.192067, 0.215745, 0.264754, 0.380282, 0.67784", \
          "0.254773, 0.257382, 0.263241, 0.275293, 0.299004, 0.348163, 0.463717, 0.761331", \
          "0.412684, 0.416017, 0.423366, 0.437949, 0.464718, 0.516262, 0.632502, 0.929692", \
          "0.685057, 0.689605, 0.699462, 0.718695, 0.752643, 0.811767, 0.931174, 1.22836" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0214433, 0.0230097, 0.0267206, 0.035339, 0.0558011, 0.108163, 0.25138, 0.63697", \
          "0.0214502, 0.0230124, 0.0267174, 0.0353319, 0.0558036, 0.108184, 0.251382, 0.636924", \
          "0.0214465, 0.0230104, 0.0267247, 0.0353416, 0.0558086, 0.108172, 0.251369, 0.636926", \
          "0.0214548, 0.0230175, 0.026728, 0.0353473, 0.0558339, 0.108166, 0.251351, 0.636995", \
          "0.0214721, 0.0230388, 0.026759, 0.0354255, 0.0559139, 0.108238, 0.251401, 0.637006", \
          "0.0223835, 0.023875, 0.0274935, 0.0360352, 0.0563327, 0.1084, 0.25141, 0.636962", \
          "0.0324712, 0.0340834, 0.0378818, 0.0461932, 0.06491, 0.113809, 0.253083, 0.637166", \
          "0.050837, 0.052773, 0.057138, 0.066571, 0.085953, 0.130499, 0.260754, 0.639308" \
          );
        }
      }
    }
  }
}
