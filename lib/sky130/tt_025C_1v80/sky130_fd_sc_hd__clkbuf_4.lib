/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_025C_1v80: written by `graze liberty sky130 tt_025C_1v80 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_025C_1v80") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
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
      capacitance : 0.00230982;
      rise_capacitance : 0.00231033;
      fall_capacitance : 0.00230931;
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
          "0.08556, 0.0883795, 0.094817, 0.108678, 0.138612, 0.209115, 0.389019, 0.856594", \
          "0.0877583, 0.0905761, 0.0970155, 0.110878, 0.140815, 0.211325, 0.391224, 0.858805", \
          "0.0927972, 0.0956141, 0.102049, 0.115915, 0.145855, 0.216378, 0.396283, 0.86386", \
          "0.104509, 0.107327, 0.11376, 0.127595, 0.157472, 0.228007, 0.40795, 0.875554", \
          "0.131697, 0.134502, 0.1409, 0.154665, 0.18444, 0.254928, 0.435002, 0.902712", \
          "0.179911, 0.183232, 0.190558, 0.205495, 0.236194, 0.306846, 0.486841, 0.954634", \
          "0.240647, 0.245025, 0.254584, 0.273026, 0.307066, 0.378998, 0.559057, 1.02659", \
          "0.302396, 0.30819, 0.320986, 0.345669, 0.388139, 0.464944, 0.644377, 1.11174" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0218943, 0.0240135, 0.0293036, 0.0425601, 0.0773532, 0.172481, 0.427148, 1.09322", \
          "0.0219062, 0.0239978, 0.0293183, 0.0425696, 0.0773613, 0.172491, 0.427167, 1.0932", \
          "0.0218978, 0.0240218, 0.029322, 0.0425774, 0.0773673, 0.172493, 0.427174, 1.09324", \
          "0.0218993, 0.0240179, 0.0293052, 0.0425753, 0.0773902, 0.172501, 0.42718, 1.09326", \
          "0.0221514, 0.0242683, 0.0295451, 0.0427933, 0.0774927, 0.172526, 0.427189, 1.09324", \
          "0.0285499, 0.0304817, 0.0352876, 0.0473446, 0.080207, 0.173287, 0.427174, 1.09322", \
          "0.0405623, 0.0428618, 0.0480323, 0.0594347, 0.0889503, 0.177138, 0.428246, 1.09341", \
          "0.05923, 0.062299, 0.069054, 0.082434, 0.109577, 0.187936, 0.430954, 1.09473" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.108313, 0.111169, 0.117587, 0.130759, 0.156583, 0.210048, 0.336764, 0.662865", \
          "0.110935, 0.113794, 0.120214, 0.13339, 0.159228, 0.212699, 0.339397, 0.66554", \
          "0.117037, 0.11989, 0.126307, 0.13948, 0.165326, 0.218811, 0.345511, 0.671654", \
          "0.131332, 0.134185, 0.140594, 0.153743, 0.179544, 0.232993, 0.359729, 0.685875", \
          "0.164637, 0.167482, 0.173871, 0.186973, 0.212727, 0.266205, 0.392957, 0.719152", \
          "0.238944, 0.241933, 0.248583, 0.26193, 0.287845, 0.341483, 0.468278, 0.794523", \
          "0.366347, 0.37019, 0.378727, 0.395475, 0.42557, 0.482436, 0.610244, 0.935974", \
          "0.567772, 0.572788, 0.58398, 0.606148, 0.644997, 0.710641, 0.841984, 1.16762" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0230354, 0.024824, 0.0289672, 0.038378, 0.0608722, 0.119284, 0.279414, 0.707945", \
          "0.0230421, 0.0248248, 0.0289719, 0.0383733, 0.060869, 0.119273, 0.279403, 0.708038", \
          "0.0230494, 0.024832, 0.0289635, 0.0383839, 0.0608756, 0.119293, 0.279374, 0.708046", \
          "0.0230522, 0.0248381, 0.0289804, 0.0384007, 0.0609128, 0.119305, 0.279431, 0.708053", \
          "0.0230753, 0.0248572, 0.0290153, 0.0384915, 0.0609978, 0.119322, 0.279398, 0.708041", \
          "0.0256873, 0.0273866, 0.0312783, 0.0402226, 0.0620496, 0.119769, 0.279477, 0.708097", \
          "0.0373648, 0.039422, 0.0439814, 0.0532098, 0.0732825, 0.126864, 0.281795, 0.708178", \
          "0.056596, 0.059191, 0.065108, 0.076711, 0.097834, 0.145951, 0.290474, 0.710852" \
          );
        }
      }
    }
  }
}
