/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m40C_1v80: written by `graze liberty sky130 tt_m40C_1v80 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m40C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_m40C_1v80") {
    process : 1;
    temperature : -40;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_m40C_1v80";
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
      capacitance : 0.0022566;
      rise_capacitance : 0.00225674;
      fall_capacitance : 0.00225646;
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
          "0.0825911, 0.0853454, 0.0917056, 0.105728, 0.137295, 0.214297, 0.41239, 0.927526", \
          "0.0849426, 0.0876968, 0.0940583, 0.108082, 0.139655, 0.216674, 0.41476, 0.92988", \
          "0.0903118, 0.0930643, 0.0994233, 0.113449, 0.145023, 0.222054, 0.420147, 0.935276", \
          "0.10267, 0.105423, 0.111779, 0.125775, 0.157274, 0.234314, 0.432464, 0.947623", \
          "0.131184, 0.133924, 0.140241, 0.154163, 0.185552, 0.262552, 0.46086, 0.976131", \
          "0.183009, 0.186143, 0.193132, 0.207893, 0.239853, 0.316803, 0.515073, 1.03049", \
          "0.253801, 0.257882, 0.266715, 0.284102, 0.31816, 0.395543, 0.593752, 1.10898", \
          "0.337781, 0.343338, 0.355363, 0.378411, 0.418868, 0.498512, 0.695698, 1.21082" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0203406, 0.0225744, 0.0282128, 0.0427249, 0.0813572, 0.186257, 0.464118, 1.18941", \
          "0.0203484, 0.0225714, 0.0282379, 0.0427268, 0.0813469, 0.186265, 0.464113, 1.18941", \
          "0.0203538, 0.0225661, 0.0282298, 0.042724, 0.0813409, 0.186258, 0.464138, 1.18938", \
          "0.0203596, 0.0225843, 0.0282478, 0.0427351, 0.081375, 0.186264, 0.464125, 1.18939", \
          "0.0205294, 0.0227592, 0.0284124, 0.0428912, 0.0814483, 0.186286, 0.464147, 1.18942", \
          "0.0256585, 0.0276854, 0.032811, 0.0462712, 0.0832844, 0.18669, 0.464155, 1.18944", \
          "0.0364259, 0.0385306, 0.0434939, 0.0555907, 0.0892952, 0.189133, 0.464907, 1.18945", \
          "0.055092, 0.057536, 0.063339, 0.075758, 0.105132, 0.195865, 0.466706, 1.19059" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.114922, 0.117639, 0.123734, 0.13621, 0.160497, 0.210167, 0.326332, 0.624101", \
          "0.117781, 0.120501, 0.126602, 0.13908, 0.163382, 0.213056, 0.329219, 0.626988", \
          "0.124447, 0.127165, 0.133262, 0.145746, 0.170056, 0.21974, 0.335909, 0.633674", \
          "0.140101, 0.142811, 0.148897, 0.161351, 0.185614, 0.235291, 0.351467, 0.649242", \
          "0.176538, 0.179248, 0.18532, 0.197742, 0.221976, 0.271635, 0.387819, 0.685622", \
          "0.259954, 0.262658, 0.268729, 0.281143, 0.305383, 0.355183, 0.471399, 0.769267", \
          "0.420501, 0.423973, 0.431567, 0.446531, 0.473836, 0.525987, 0.642806, 0.940264", \
          "0.697741, 0.702468, 0.712747, 0.732616, 0.767418, 0.827427, 0.947667, 1.24517" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0226818, 0.024293, 0.0280878, 0.0367742, 0.0573679, 0.109948, 0.253657, 0.640254", \
          "0.0226803, 0.0242858, 0.028086, 0.0367872, 0.0573662, 0.109957, 0.253659, 0.640279", \
          "0.0226876, 0.0242913, 0.0280824, 0.0367914, 0.0573695, 0.109957, 0.253664, 0.640293", \
          "0.0226982, 0.0243019, 0.0280968, 0.0367999, 0.05738, 0.109973, 0.253669, 0.640279", \
          "0.022706, 0.0243082, 0.0281284, 0.036857, 0.0574818, 0.110001, 0.25367, 0.640312", \
          "0.0233635, 0.0249424, 0.0286986, 0.0373513, 0.0578395, 0.110189, 0.253714, 0.64033", \
          "0.0338115, 0.035496, 0.0392845, 0.0476342, 0.066462, 0.115441, 0.255217, 0.64036", \
          "0.052816, 0.054836, 0.059365, 0.068848, 0.088353, 0.132843, 0.263367, 0.642416" \
          );
        }
      }
    }
  }
}
