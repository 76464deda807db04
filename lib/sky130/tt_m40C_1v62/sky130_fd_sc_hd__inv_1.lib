/* grazespan_sky130_fd_sc_hd__inv_1_tt_m40C_1v62: written by `graze liberty sky130 tt_m40C_1v62 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_m40C_1v62") {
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
  nom_voltage : 1.62;
  operating_conditions ("tt_m40C_1v62") {
    process : 1;
    temperature : -40;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_m40C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.01051, 0.02251, 0.0482, 0.1032");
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
      capacitance : 0.00230476;
      rise_capacitance : 0.00230454;
      fall_capacitance : 0.00230499;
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
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.01051, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.0320476, 0.0352997, 0.038501, 0.045245, 0.0518888, 0.0659268, 0.0798371, 0.138927, 0.264945, 0.534383, 1.11105", \
          "0.0344957, 0.0377685, 0.0409967, 0.0478076, 0.0545271, 0.0687057, 0.0827233, 0.142066, 0.268264, 0.537803, 1.11452", \
          "0.0415444, 0.0447565, 0.0479439, 0.0547064, 0.0614105, 0.0756227, 0.089715, 0.149334, 0.275822, 0.545558, 1.12239", \
          "0.0590446, 0.0621776, 0.0652978, 0.071945, 0.0785625, 0.0926589, 0.106691, 0.166345, 0.293127, 0.563168, 1.1402", \
          "0.0983851, 0.102204, 0.105745, 0.112499, 0.118995, 0.132904, 0.146801, 0.206172, 0.332919, 0.603235, 1.18058", \
          "0.171241, 0.177546, 0.183368, 0.194576, 0.204518, 0.222944, 0.238755, 0.297927, 0.424217, 0.69439, 1.27196", \
          "0.30551, 0.316254, 0.326128, 0.345024, 0.361663, 0.392202, 0.418104, 0.502474, 0.632706, 0.902126, 1.47933", \
          "0.436084, 0.451066, 0.464782, 0.490956, 0.513906, 0.555789, 0.591127, 0.705079, 0.867926, 1.13782, 1.71438", \
          "0.555021, 0.57382, 0.591016, 0.623715, 0.652309, 0.704349, 0.748093, 0.888249, 1.0865, 1.37423, 1.95001" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.01051, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.0277284, 0.0319167, 0.0361052, 0.0450708, 0.0540344, 0.0732297, 0.0924217, 0.174597, 0.350663, 0.727569, 1.53447", \
          "0.0277282, 0.0319171, 0.0361066, 0.0450696, 0.0540366, 0.0732284, 0.0924225, 0.174599, 0.350665, 0.727559, 1.53447", \
          "0.0277247, 0.0319182, 0.0361078, 0.0450735, 0.0540367, 0.0732313, 0.092423, 0.174597, 0.350665, 0.727573, 1.53446", \
          "0.0279669, 0.0319345, 0.0361124, 0.0450748, 0.0540394, 0.0732324, 0.0924245, 0.174601, 0.350661, 0.727568, 1.53447", \
          "0.03694, 0.0397951, 0.0428319, 0.0498494, 0.0573622, 0.0745177, 0.0926921, 0.174605, 0.350673, 0.727577, 1.53448", \
          "0.062543, 0.0662266, 0.0696699, 0.0764301, 0.0825601, 0.0946564, 0.108408, 0.178319, 0.350684, 0.727581, 1.53447", \
          "0.110529, 0.116025, 0.121148, 0.131057, 0.139977, 0.156709, 0.171369, 0.224365, 0.365185, 0.72763, 1.53445", \
          "0.158453, 0.165527, 0.172103, 0.184833, 0.196176, 0.217458, 0.235946, 0.298837, 0.414726, 0.737966, 1.53448", \
          "0.203188, 0.211571, 0.219377, 0.234455, 0.247893, 0.272986, 0.294683, 0.368061, 0.482997, 0.770889, 1.53451" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.01051, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.0123382, 0.0133358, 0.0143245, 0.0164146, 0.0184867, 0.0228908, 0.0272789, 0.0459941, 0.0860101, 0.171648, 0.354956", \
          "0.0149135, 0.0159311, 0.0169344, 0.0190505, 0.021139, 0.0255659, 0.0299636, 0.0487111, 0.0887491, 0.174389, 0.357684", \
          "0.020911, 0.0219684, 0.0229793, 0.0251137, 0.0272199, 0.0316742, 0.036091, 0.054877, 0.0949378, 0.180589, 0.363907", \
          "0.0309279, 0.0326746, 0.0342977, 0.0374485, 0.0402653, 0.045549, 0.0501251, 0.0688803, 0.108958, 0.194627, 0.377941", \
          "0.0458154, 0.0486152, 0.0512119, 0.056243, 0.0607385, 0.0691065, 0.0763363, 0.100508, 0.140856, 0.226428, 0.409705", \
          "0.0667898, 0.0713845, 0.0756308, 0.0838074, 0.0910573, 0.104505, 0.116036, 0.154201, 0.210688, 0.298711, 0.481642", \
          "0.0918584, 0.0997714, 0.106996, 0.120815, 0.132955, 0.155196, 0.174061, 0.235487, 0.324685, 0.452958, 0.645296", \
          "0.103928, 0.115127, 0.125338, 0.144733, 0.161627, 0.192339, 0.218131, 0.301085, 0.419598, 0.587864, 0.827932", \
          "0.10655, 0.120836, 0.133819, 0.158368, 0.179693, 0.218164, 0.250287, 0.352538, 0.496771, 0.699443, 0.986275" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.01051, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.00830109, 0.00954001, 0.0107796, 0.0134386, 0.016103, 0.0217992, 0.0274942, 0.0518653, 0.104113, 0.215987, 0.455503", \
          "0.00829826, 0.00954186, 0.0107776, 0.0134424, 0.0160992, 0.0217957, 0.0274882, 0.0518714, 0.104122, 0.215968, 0.455527", \
          "0.00945985, 0.0104698, 0.0115248, 0.0138726, 0.0163267, 0.0217958, 0.0275002, 0.0518896, 0.104135, 0.216027, 0.455536", \
          "0.0151254, 0.0162692, 0.0173235, 0.0194226, 0.0212764, 0.0254625, 0.030068, 0.052206, 0.104122, 0.21603, 0.455458", \
          "0.0254619, 0.0271339, 0.0286927, 0.0317454, 0.0345152, 0.0397609, 0.0443773, 0.0616358, 0.106258, 0.216045, 0.455486", \
          "0.0447563, 0.0472488, 0.0495651, 0.0540928, 0.0581664, 0.0658462, 0.0725679, 0.0955442, 0.132151, 0.223575, 0.455595", \
          "0.0825499, 0.0862626, 0.0897074, 0.0963963, 0.102358, 0.113662, 0.1235, 0.157082, 0.208941, 0.28837, 0.477366", \
          "0.121898, 0.126655, 0.131011, 0.139476, 0.147026, 0.161174, 0.173512, 0.2156, 0.28064, 0.379608, 0.544359", \
          "0.159414, 0.165073, 0.170325, 0.180261, 0.189101, 0.205642, 0.219973, 0.268848, 0.34452, 0.459714, 0.633825" \
          );
        }
      }
    }
  }
}
