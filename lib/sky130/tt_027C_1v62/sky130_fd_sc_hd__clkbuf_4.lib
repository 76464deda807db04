/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_027C_1v62: written by `graze liberty sky130 tt_027C_1v62 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_027C_1v62") {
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
  nom_temperature : 27;
  nom_voltage : 1.62;
  operating_conditions ("tt_027C_1v62") {
    process : 1;
    temperature : 27;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_027C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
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
      capacitance : 0.00227634;
      rise_capacitance : 0.00227633;
      fall_capacitance : 0.00227634;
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
          "0.103395, 0.106748, 0.114428, 0.131025, 0.167115, 0.253037, 0.473219, 1.04746", \
          "0.105908, 0.109261, 0.116941, 0.133539, 0.16964, 0.255576, 0.47575, 1.04998", \
          "0.111638, 0.11499, 0.122669, 0.13927, 0.175382, 0.261327, 0.481505, 1.05573", \
          "0.124851, 0.128204, 0.135878, 0.152453, 0.188508, 0.274483, 0.494699, 1.06894", \
          "0.155412, 0.158755, 0.166394, 0.182891, 0.218848, 0.304793, 0.525137, 1.09947", \
          "0.219957, 0.223568, 0.231668, 0.248725, 0.28494, 0.370859, 0.591285, 1.16578", \
          "0.319511, 0.324193, 0.334395, 0.354451, 0.393502, 0.480473, 0.700759, 1.27509", \
          "0.458667, 0.465215, 0.479346, 0.506123, 0.552659, 0.643078, 0.862968, 1.43705" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0256835, 0.0282446, 0.0346706, 0.050843, 0.093351, 0.20945, 0.519554, 1.33257", \
          "0.0256927, 0.0282345, 0.0346697, 0.0508333, 0.0933549, 0.209447, 0.519548, 1.33256", \
          "0.0256954, 0.0282399, 0.0346913, 0.0508503, 0.0933474, 0.209448, 0.519561, 1.33253", \
          "0.0256829, 0.0282501, 0.0347034, 0.0508678, 0.0933731, 0.209449, 0.519543, 1.33257", \
          "0.0257465, 0.0283289, 0.0347716, 0.0509645, 0.0934416, 0.209452, 0.51957, 1.33257", \
          "0.0297388, 0.0321013, 0.0380856, 0.0533449, 0.094555, 0.209656, 0.519556, 1.33258", \
          "0.0422533, 0.044577, 0.050189, 0.0640977, 0.101991, 0.212844, 0.520173, 1.33258", \
          "0.064395, 0.06733, 0.073714, 0.087622, 0.120697, 0.221699, 0.522969, 1.33376" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.127894, 0.131087, 0.138283, 0.153164, 0.182569, 0.244097, 0.391204, 0.771544", \
          "0.130768, 0.133959, 0.141159, 0.15605, 0.185464, 0.246999, 0.394102, 0.774437", \
          "0.137394, 0.140584, 0.147776, 0.16266, 0.19209, 0.253632, 0.400733, 0.781064", \
          "0.152769, 0.155958, 0.163149, 0.178013, 0.207405, 0.268887, 0.416002, 0.796347", \
          "0.188307, 0.191491, 0.198658, 0.213476, 0.24283, 0.304372, 0.451443, 0.831845", \
          "0.269653, 0.272817, 0.279955, 0.29472, 0.32407, 0.385748, 0.533001, 0.913394", \
          "0.42499, 0.429025, 0.437881, 0.455294, 0.487653, 0.551675, 0.699298, 1.07935", \
          "0.676527, 0.682118, 0.694262, 0.717716, 0.758516, 0.830317, 0.981361, 1.36142" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0259074, 0.0278634, 0.0325638, 0.0435286, 0.0698914, 0.138256, 0.325264, 0.826145", \
          "0.0258959, 0.0278678, 0.0325645, 0.0435203, 0.0698926, 0.13826, 0.325275, 0.826179", \
          "0.0259076, 0.0278746, 0.0325595, 0.0435298, 0.0698996, 0.138255, 0.325308, 0.826199", \
          "0.0259125, 0.0278903, 0.0325631, 0.0435422, 0.0699071, 0.138264, 0.325308, 0.826192", \
          "0.0259211, 0.0279006, 0.0326015, 0.043598, 0.0699867, 0.138284, 0.325311, 0.82625", \
          "0.0264307, 0.0284008, 0.033062, 0.044043, 0.0703668, 0.138443, 0.325356, 0.826254", \
          "0.0380314, 0.0400012, 0.0445699, 0.0546795, 0.078901, 0.143309, 0.326483, 0.82627", \
          "0.06021, 0.062633, 0.068124, 0.079388, 0.102569, 0.161175, 0.334897, 0.828456" \
          );
        }
      }
    }
  }
}
