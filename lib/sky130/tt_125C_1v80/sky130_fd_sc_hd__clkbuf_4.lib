/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_125C_1v80: written by `graze liberty sky130 tt_125C_1v80 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_125C_1v80") {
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
      capacitance : 0.00239366;
      rise_capacitance : 0.00239409;
      fall_capacitance : 0.00239323;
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
          "0.0892907, 0.0922163, 0.0988706, 0.112893, 0.141778, 0.206242, 0.367491, 0.786015", \
          "0.091225, 0.0941496, 0.100805, 0.114833, 0.143724, 0.208193, 0.36944, 0.787965", \
          "0.0957521, 0.0986759, 0.105325, 0.119342, 0.148243, 0.212722, 0.373981, 0.792473", \
          "0.106467, 0.10939, 0.116039, 0.13004, 0.158881, 0.223366, 0.384648, 0.803177", \
          "0.131784, 0.134691, 0.141298, 0.155213, 0.183946, 0.248379, 0.409739, 0.828344", \
          "0.175755, 0.179145, 0.186762, 0.202182, 0.232275, 0.297172, 0.458395, 0.877017", \
          "0.230794, 0.234831, 0.244081, 0.262988, 0.297568, 0.365126, 0.526591, 0.944892", \
          "0.294647, 0.299346, 0.310345, 0.333567, 0.376524, 0.451626, 0.614193, 1.03212" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0242871, 0.0265033, 0.0317352, 0.0441028, 0.075304, 0.160223, 0.391254, 0.999038", \
          "0.0243014, 0.0265051, 0.0317381, 0.0441183, 0.0753003, 0.160229, 0.391249, 0.999061", \
          "0.024297, 0.0265025, 0.0317373, 0.044119, 0.0752983, 0.160213, 0.391279, 0.999012", \
          "0.0243216, 0.0264968, 0.0317745, 0.0441494, 0.075336, 0.160238, 0.391267, 0.999024", \
          "0.0245251, 0.0267714, 0.0320422, 0.0444373, 0.0755282, 0.160297, 0.391295, 0.999039", \
          "0.0312456, 0.0335208, 0.0388329, 0.0504639, 0.0795519, 0.161754, 0.391382, 0.99905", \
          "0.0418988, 0.0446589, 0.0510094, 0.0640414, 0.0913902, 0.168105, 0.393182, 0.999356", \
          "0.058215, 0.0613, 0.068674, 0.084915, 0.114506, 0.183898, 0.398194, 1.00097" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.10184, 0.104712, 0.111342, 0.125434, 0.15368, 0.212951, 0.355276, 0.722731", \
          "0.104072, 0.106946, 0.11358, 0.127674, 0.15593, 0.215206, 0.35753, 0.724995", \
          "0.109299, 0.112166, 0.118794, 0.132876, 0.161134, 0.220422, 0.362752, 0.730209", \
          "0.121594, 0.124461, 0.13108, 0.145144, 0.173357, 0.232607, 0.374946, 0.742443", \
          "0.150409, 0.153264, 0.159859, 0.173844, 0.201977, 0.261284, 0.403681, 0.771271", \
          "0.209527, 0.212613, 0.219664, 0.234411, 0.263357, 0.32298, 0.465294, 0.832761", \
          "0.296301, 0.299974, 0.308368, 0.325935, 0.359285, 0.423075, 0.566836, 0.933541", \
          "0.419696, 0.423993, 0.43395, 0.455016, 0.495393, 0.567558, 0.714701, 1.08147" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0231887, 0.0252944, 0.0302003, 0.0412398, 0.0669772, 0.134122, 0.318744, 0.810786", \
          "0.023194, 0.0252945, 0.0302226, 0.0412451, 0.0669733, 0.134108, 0.31873, 0.810784", \
          "0.0231825, 0.0253034, 0.0302284, 0.0412421, 0.0669688, 0.134135, 0.318718, 0.810764", \
          "0.0231929, 0.0253098, 0.0302293, 0.0412763, 0.0670039, 0.134123, 0.318746, 0.810772", \
          "0.0232251, 0.0253603, 0.0303042, 0.0414227, 0.0671516, 0.134205, 0.318777, 0.810796", \
          "0.0279212, 0.0300118, 0.0348995, 0.0456215, 0.0701445, 0.135402, 0.318926, 0.810815", \
          "0.0393426, 0.0416751, 0.0471471, 0.0588318, 0.0831545, 0.144524, 0.322099, 0.811097", \
          "0.056496, 0.059074, 0.065376, 0.079033, 0.105729, 0.163383, 0.330741, 0.813921" \
          );
        }
      }
    }
  }
}
