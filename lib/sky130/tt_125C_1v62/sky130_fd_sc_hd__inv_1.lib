/* grazespan_sky130_fd_sc_hd__inv_1_tt_125C_1v62: written by `graze liberty sky130 tt_125C_1v62 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_125C_1v62") {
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
  nom_voltage : 1.62;
  operating_conditions ("tt_125C_1v62") {
    process : 1;
    temperature : 125;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_125C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.01829, 0.02511, 0.05496, 0.1203");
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
      capacitance : 0.00249589;
      rise_capacitance : 0.00249634;
      fall_capacitance : 0.00249544;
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
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.01829, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0224114, 0.0267787, 0.0359949, 0.0556426, 0.0981177, 0.144475, 0.190789, 0.393399, 0.836757", \
          "0.0242636, 0.0286904, 0.0380402, 0.0578758, 0.100504, 0.146921, 0.193269, 0.395922, 0.839319", \
          "0.029484, 0.0338376, 0.0431909, 0.0631518, 0.105985, 0.15251, 0.198913, 0.401672, 0.845125", \
          "0.0414895, 0.0466348, 0.0559033, 0.0757372, 0.118658, 0.165306, 0.211793, 0.414708, 0.85824", \
          "0.0578976, 0.0661357, 0.0809141, 0.105326, 0.148134, 0.194735, 0.241238, 0.444307, 0.887989", \
          "0.0777921, 0.0907223, 0.114231, 0.153271, 0.213331, 0.26252, 0.308832, 0.511621, 0.955287", \
          "0.100606, 0.119551, 0.15489, 0.215586, 0.3112, 0.388953, 0.452372, 0.665437, 1.1083", \
          "0.115293, 0.138583, 0.182396, 0.259108, 0.383232, 0.4858, 0.569762, 0.837413, 1.28221", \
          "0.125079, 0.151668, 0.201924, 0.290668, 0.43665, 0.559143, 0.660127, 0.982836, 1.45688" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.01829, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0200338, 0.0259474, 0.0388985, 0.0672332, 0.129207, 0.197078, 0.264927, 0.561953, 1.2121", \
          "0.0200342, 0.025947, 0.0388978, 0.0672332, 0.129204, 0.197072, 0.264941, 0.561953, 1.21205", \
          "0.0200494, 0.0259494, 0.038898, 0.0672354, 0.129208, 0.197079, 0.264931, 0.561947, 1.21208", \
          "0.0265545, 0.0306565, 0.0411083, 0.0672815, 0.129216, 0.197073, 0.264945, 0.561955, 1.2121", \
          "0.0432817, 0.0487826, 0.0587208, 0.0780518, 0.131414, 0.197085, 0.264934, 0.56197, 1.21207", \
          "0.0691908, 0.0781029, 0.0938653, 0.119474, 0.161894, 0.214579, 0.273472, 0.561985, 1.21206", \
          "0.109367, 0.123434, 0.149052, 0.191037, 0.253927, 0.304842, 0.349326, 0.586551, 1.21215", \
          "0.145254, 0.162805, 0.195629, 0.251336, 0.336256, 0.40343, 0.458009, 0.66425, 1.22701", \
          "0.177266, 0.197387, 0.235267, 0.301268, 0.404675, 0.486793, 0.552801, 0.766815, 1.27632" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.01829, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0166667, 0.019499, 0.0255058, 0.0383659, 0.0662204, 0.0966408, 0.127041, 0.260041, 0.55111", \
          "0.018789, 0.0216897, 0.0278045, 0.0407785, 0.0687112, 0.0991684, 0.129581, 0.262604, 0.553688", \
          "0.0241237, 0.0270429, 0.0332388, 0.0463448, 0.0743986, 0.104903, 0.135337, 0.26839, 0.559513", \
          "0.0344354, 0.0385442, 0.0460003, 0.0592703, 0.0874475, 0.117997, 0.148443, 0.281564, 0.572633", \
          "0.0489556, 0.0553349, 0.0669607, 0.0864986, 0.11744, 0.147996, 0.178479, 0.311499, 0.602517", \
          "0.0692105, 0.079008, 0.0969157, 0.127178, 0.17491, 0.214358, 0.247032, 0.379808, 0.670479", \
          "0.096672, 0.111602, 0.138954, 0.185347, 0.258988, 0.320074, 0.370608, 0.535243, 0.825385", \
          "0.117144, 0.136197, 0.171199, 0.23085, 0.325878, 0.404966, 0.470545, 0.684188, 1.00141", \
          "0.132697, 0.155004, 0.196156, 0.266483, 0.378976, 0.472827, 0.550768, 0.805058, 1.17596" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.01829, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0115708, 0.015104, 0.0228587, 0.0398395, 0.0770027, 0.117713, 0.158414, 0.336545, 0.72653", \
          "0.0115742, 0.0150985, 0.0228529, 0.0398423, 0.0770119, 0.117713, 0.15842, 0.33653, 0.726568", \
          "0.0120869, 0.0152746, 0.0228577, 0.0398474, 0.0770069, 0.117716, 0.15842, 0.336585, 0.726525", \
          "0.0182971, 0.0210265, 0.026514, 0.0409643, 0.0770224, 0.117705, 0.158413, 0.336593, 0.726577", \
          "0.0301596, 0.0342309, 0.0416671, 0.0544542, 0.0828996, 0.11936, 0.158551, 0.336585, 0.726585", \
          "0.0510747, 0.05721, 0.0683266, 0.087154, 0.117677, 0.145526, 0.176794, 0.337823, 0.726602", \
          "0.088935, 0.0982099, 0.115028, 0.143214, 0.188211, 0.226281, 0.258423, 0.38521, 0.731162", \
          "0.125549, 0.137519, 0.159189, 0.195392, 0.252705, 0.300849, 0.341299, 0.477639, 0.775284", \
          "0.15891, 0.173207, 0.198978, 0.241869, 0.309481, 0.366021, 0.413383, 0.572, 0.847072" \
          );
        }
      }
    }
  }
}
