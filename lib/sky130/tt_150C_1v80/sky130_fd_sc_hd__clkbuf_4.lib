/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_150C_1v80: written by `graze liberty sky130 tt_150C_1v80 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_150C_1v80") {
  /* model extrapolation: tt_150C_1v80 lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.8;
  operating_conditions ("tt_150C_1v80") {
    process : 1;
    temperature : 150;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_150C_1v80";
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
      capacitance : 0.00242723;
      rise_capacitance : 0.00242747;
      fall_capacitance : 0.00242698;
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
          "0.0913615, 0.0943002, 0.101016, 0.115191, 0.144119, 0.20782, 0.366224, 0.778397", \
          "0.0932336, 0.0961694, 0.102894, 0.117068, 0.146005, 0.209714, 0.368112, 0.780295", \
          "0.0976738, 0.100611, 0.107323, 0.121487, 0.150428, 0.214143, 0.372552, 0.784729", \
          "0.108275, 0.111211, 0.117924, 0.132075, 0.16096, 0.224675, 0.383117, 0.7953", \
          "0.133602, 0.136523, 0.143188, 0.157249, 0.186023, 0.249681, 0.408172, 0.820432", \
          "0.179174, 0.182498, 0.190059, 0.205571, 0.235718, 0.299857, 0.45817, 0.870398", \
          "0.240312, 0.244188, 0.25317, 0.271877, 0.306566, 0.373689, 0.532371, 0.944186", \
          "0.322181, 0.32665, 0.337163, 0.359699, 0.402463, 0.477769, 0.638338, 1.04992" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0249669, 0.0272291, 0.0325574, 0.0449231, 0.0754953, 0.158665, 0.386222, 0.988046", \
          "0.0249734, 0.0272191, 0.0325612, 0.0449222, 0.0755039, 0.158659, 0.386201, 0.988013", \
          "0.0249721, 0.0272313, 0.0325601, 0.0449265, 0.075505, 0.158668, 0.386213, 0.988085", \
          "0.024971, 0.0272282, 0.032562, 0.0449527, 0.0755397, 0.158662, 0.386223, 0.988049", \
          "0.0251731, 0.0274275, 0.0328107, 0.0452007, 0.0757303, 0.158736, 0.386237, 0.988034", \
          "0.0315999, 0.0339682, 0.0394376, 0.0513431, 0.079948, 0.160268, 0.386383, 0.98805", \
          "0.0420892, 0.0448106, 0.0512565, 0.0646936, 0.0923142, 0.167277, 0.388321, 0.98832", \
          "0.058901, 0.061758, 0.068956, 0.085232, 0.115752, 0.184662, 0.394695, 0.99027" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0977234, 0.100545, 0.107123, 0.12131, 0.150162, 0.211498, 0.360149, 0.745703", \
          "0.0998226, 0.102645, 0.109226, 0.123421, 0.152277, 0.21362, 0.362267, 0.747813", \
          "0.10475, 0.107569, 0.114139, 0.128317, 0.157168, 0.218521, 0.36717, 0.752721", \
          "0.116342, 0.119162, 0.125725, 0.139879, 0.168691, 0.229996, 0.378691, 0.764213", \
          "0.14353, 0.146332, 0.152853, 0.166911, 0.195626, 0.256998, 0.405739, 0.791371", \
          "0.195932, 0.198983, 0.206019, 0.220956, 0.250817, 0.312699, 0.461299, 0.846769", \
          "0.266968, 0.270524, 0.278768, 0.296243, 0.330189, 0.396285, 0.546377, 0.931087", \
          "0.360128, 0.364257, 0.373914, 0.394561, 0.434676, 0.508655, 0.661997, 1.04678" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0227277, 0.0248759, 0.0299528, 0.0414367, 0.0684444, 0.139177, 0.333633, 0.85221", \
          "0.0227356, 0.0248728, 0.029947, 0.0414591, 0.0684298, 0.139184, 0.333625, 0.852204", \
          "0.022732, 0.0248867, 0.029968, 0.041465, 0.0684521, 0.139181, 0.333642, 0.852211", \
          "0.0227415, 0.0248784, 0.0299792, 0.0415054, 0.0684752, 0.139201, 0.333647, 0.852204", \
          "0.0228094, 0.0249736, 0.0300824, 0.0416906, 0.0686456, 0.139278, 0.333648, 0.852212", \
          "0.0282459, 0.0304, 0.0354289, 0.0467942, 0.0726064, 0.140892, 0.333874, 0.85215", \
          "0.0395659, 0.0419229, 0.0474772, 0.0595802, 0.0854278, 0.150249, 0.337364, 0.852599", \
          "0.056391, 0.058958, 0.06516, 0.078915, 0.106788, 0.168699, 0.345782, 0.85559" \
          );
        }
      }
    }
  }
}
