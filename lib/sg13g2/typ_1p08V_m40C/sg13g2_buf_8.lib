/* grazespan_sg13g2_buf_8_typ_1p08V_m40C: written by `graze liberty sg13g2 typ_1p08V_m40C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_typ_1p08V_m40C") {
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
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_m40C") {
    process : 1;
    temperature : -40;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_m40C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_buf_8_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
  }
  cell ("sg13g2_buf_8") {
    area : 23.5872;
    cell_footprint : "buf";
    pin ("A") {
      direction : input;
      capacitance : 0.00959074;
      rise_capacitance : 0.00958991;
      fall_capacitance : 0.00959157;
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0483026, 0.0492477, 0.0519742, 0.0590656, 0.0771075, 0.129246, 0.295105, 0.83291", \
          "0.0513155, 0.052257, 0.0549789, 0.0620748, 0.0801221, 0.132283, 0.298135, 0.835928", \
          "0.0582981, 0.0592391, 0.0619581, 0.0690312, 0.0870459, 0.139234, 0.305119, 0.842899", \
          "0.0744446, 0.0753815, 0.0780853, 0.0851069, 0.103019, 0.155238, 0.321208, 0.859035", \
          "0.110706, 0.111655, 0.114371, 0.121372, 0.139201, 0.191395, 0.357525, 0.895435", \
          "0.173287, 0.174578, 0.178204, 0.186946, 0.206318, 0.258421, 0.424117, 0.961995", \
          "0.268905, 0.270748, 0.275956, 0.288306, 0.312781, 0.366432, 0.531268, 1.06813", \
          "0.407619, 0.41008, 0.417327, 0.435239, 0.470183, 0.532772, 0.695801, 1.23102" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0133204, 0.0139045, 0.0158018, 0.0219591, 0.0429034, 0.114484, 0.349986, 1.11579", \
          "0.0133305, 0.0139131, 0.0158004, 0.0219661, 0.0428955, 0.114491, 0.349993, 1.11579", \
          "0.0133367, 0.013911, 0.0158064, 0.0219792, 0.0429084, 0.114486, 0.349984, 1.11573", \
          "0.0133409, 0.0139294, 0.0158283, 0.0220233, 0.0429367, 0.114498, 0.349994, 1.11579", \
          "0.0147247, 0.0152354, 0.0169244, 0.0226811, 0.0431472, 0.11451, 0.349999, 1.11575", \
          "0.023468, 0.02391, 0.0253798, 0.0301773, 0.0475771, 0.115462, 0.350004, 1.11582", \
          "0.0401535, 0.0406866, 0.0423297, 0.0469984, 0.0612611, 0.121061, 0.351376, 1.11585", \
          "0.06927, 0.069903, 0.072062, 0.078042, 0.092151, 0.139393, 0.356243, 1.11754" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.057477, 0.0584835, 0.0613858, 0.068793, 0.0861747, 0.131478, 0.270737, 0.720539", \
          "0.0602642, 0.0612691, 0.0641699, 0.0715725, 0.0889674, 0.134282, 0.273528, 0.72332", \
          "0.0667894, 0.0677916, 0.0706842, 0.0780626, 0.0954307, 0.140772, 0.280028, 0.729823", \
          "0.0819436, 0.0829409, 0.0858157, 0.0931365, 0.110447, 0.155831, 0.295142, 0.744967", \
          "0.116223, 0.11721, 0.120059, 0.127345, 0.144667, 0.19017, 0.329611, 0.779513", \
          "0.175748, 0.177009, 0.180577, 0.189279, 0.20829, 0.254759, 0.39391, 0.843713", \
          "0.262722, 0.26448, 0.269472, 0.281213, 0.304586, 0.35382, 0.493319, 0.942125", \
          "0.379906, 0.382347, 0.38938, 0.406308, 0.438681, 0.496509, 0.63631, 1.08409" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0151262, 0.0157028, 0.0175153, 0.0230034, 0.0399152, 0.0955229, 0.28086, 0.885442", \
          "0.015121, 0.0157056, 0.0175102, 0.0230047, 0.0399137, 0.0955276, 0.280859, 0.885495", \
          "0.0151236, 0.0157074, 0.0175171, 0.0230084, 0.0399224, 0.0955275, 0.280838, 0.885493", \
          "0.0151388, 0.0157218, 0.017536, 0.0230579, 0.039958, 0.0955375, 0.280863, 0.885499", \
          "0.01586, 0.0163981, 0.0181186, 0.0234909, 0.0401863, 0.0955842, 0.280866, 0.88545", \
          "0.0240178, 0.0244929, 0.0259883, 0.0305415, 0.0453183, 0.0975395, 0.280936, 0.885512", \
          "0.040092, 0.0405979, 0.0420903, 0.0463318, 0.0588515, 0.105641, 0.284014, 0.885778", \
          "0.068185, 0.068831, 0.070785, 0.075826, 0.087772, 0.125976, 0.291551, 0.88936" \
          );
        }
      }
    }
  }
}
