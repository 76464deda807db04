/* grazespan_sky130_fd_sc_hd__inv_1_tt_150C_1v62: written by `graze liberty sky130 tt_150C_1v62 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_150C_1v62") {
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
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001071, 0.002293, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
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
      capacitance : 0.00248867;
      rise_capacitance : 0.00248917;
      fall_capacitance : 0.00248817;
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
          index_2 ("0.0005, 0.001071, 0.002293, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.024471, 0.0291278, 0.0387128, 0.0586787, 0.0798106, 0.100858, 0.145866, 0.190826, 0.286981, 0.383185, 0.794887", \
          "0.0262322, 0.0309423, 0.0406755, 0.0608537, 0.0821071, 0.103223, 0.148306, 0.193307, 0.289501, 0.385733, 0.797456", \
          "0.0314203, 0.0360476, 0.0457696, 0.0660772, 0.0874666, 0.108678, 0.153895, 0.198971, 0.29525, 0.391522, 0.803321", \
          "0.0441433, 0.0491571, 0.0585877, 0.0787258, 0.10013, 0.121401, 0.166744, 0.211915, 0.308335, 0.404677, 0.81659", \
          "0.0629981, 0.0710616, 0.0853848, 0.108972, 0.130091, 0.151228, 0.196486, 0.241661, 0.338163, 0.434575, 0.846664", \
          "0.0890026, 0.101439, 0.12384, 0.161008, 0.192189, 0.218381, 0.265388, 0.310272, 0.406481, 0.502793, 0.914835", \
          "0.126652, 0.144659, 0.177812, 0.234546, 0.283204, 0.324369, 0.39744, 0.457815, 0.563462, 0.659193, 1.07016", \
          "0.158514, 0.18057, 0.221459, 0.292525, 0.354586, 0.40777, 0.503097, 0.582298, 0.72073, 0.834243, 1.24698", \
          "0.185583, 0.21076, 0.257567, 0.339426, 0.411597, 0.473984, 0.586904, 0.681414, 0.847348, 0.983459, 1.42487" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001071, 0.002293, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.0218078, 0.0280281, 0.0413419, 0.069834, 0.100338, 0.130826, 0.19616, 0.261499, 0.401308, 0.541207, 1.14006", \
          "0.0218066, 0.0280259, 0.0413383, 0.069834, 0.10034, 0.130823, 0.196159, 0.261485, 0.401311, 0.541237, 1.1401", \
          "0.0218117, 0.0280317, 0.0413396, 0.0698358, 0.100336, 0.130829, 0.196159, 0.261502, 0.401315, 0.541208, 1.14011", \
          "0.0272892, 0.0318722, 0.0429802, 0.0698391, 0.100339, 0.130836, 0.196156, 0.261501, 0.401302, 0.541228, 1.14009", \
          "0.0439824, 0.0495177, 0.0590389, 0.0793151, 0.104878, 0.13259, 0.196163, 0.261507, 0.401323, 0.541226, 1.14012", \
          "0.0694899, 0.0783182, 0.0937961, 0.118959, 0.140001, 0.160999, 0.212421, 0.269423, 0.401803, 0.541262, 1.14013", \
          "0.109422, 0.122994, 0.147549, 0.188, 0.221398, 0.249147, 0.298406, 0.341787, 0.447309, 0.565908, 1.14015", \
          "0.14544, 0.162237, 0.19331, 0.246044, 0.290573, 0.327639, 0.39237, 0.445544, 0.541084, 0.641582, 1.15725", \
          "0.177863, 0.196987, 0.232609, 0.294518, 0.347812, 0.392659, 0.471282, 0.535374, 0.646717, 0.740532, 1.20791" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001071, 0.002293, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.0159524, 0.0185518, 0.0239521, 0.0352794, 0.0473054, 0.0592954, 0.0849427, 0.110586, 0.165429, 0.220309, 0.455156", \
          "0.0179959, 0.0206523, 0.0261458, 0.0375709, 0.0496402, 0.0616571, 0.0873282, 0.112984, 0.167837, 0.222729, 0.457587", \
          "0.0230926, 0.0257648, 0.0313212, 0.0428498, 0.0549884, 0.0670414, 0.0927728, 0.118437, 0.173325, 0.228197, 0.463078", \
          "0.0320154, 0.0359967, 0.0431123, 0.0551374, 0.067319, 0.0794074, 0.105166, 0.130846, 0.185749, 0.240649, 0.475553", \
          "0.0433185, 0.0494902, 0.060572, 0.0790291, 0.0946491, 0.107871, 0.133622, 0.159309, 0.214176, 0.269005, 0.503712", \
          "0.0563763, 0.0658276, 0.0828426, 0.111354, 0.135568, 0.156074, 0.192665, 0.22318, 0.279026, 0.333765, 0.5682", \
          "0.0677417, 0.0820943, 0.107996, 0.151565, 0.188735, 0.220304, 0.276824, 0.323967, 0.407067, 0.475843, 0.715085", \
          "0.0701727, 0.0884535, 0.121552, 0.17741, 0.225232, 0.265922, 0.338936, 0.39996, 0.507692, 0.596854, 0.881912", \
          "0.067776, 0.089118, 0.127949, 0.193762, 0.250211, 0.298347, 0.384838, 0.457243, 0.585247, 0.691273, 1.03015" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001071, 0.002293, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.0112255, 0.0145042, 0.0215322, 0.0366021, 0.052732, 0.0688766, 0.10345, 0.138021, 0.211998, 0.28601, 0.602998", \
          "0.011221, 0.0144965, 0.0215378, 0.0366053, 0.0527437, 0.068858, 0.103452, 0.13802, 0.211981, 0.285997, 0.602919", \
          "0.011998, 0.0148855, 0.0215411, 0.0366005, 0.0527427, 0.0688724, 0.103444, 0.138026, 0.212006, 0.286066, 0.603001", \
          "0.0185309, 0.0212407, 0.0261877, 0.0385041, 0.0532648, 0.0688724, 0.10344, 0.138009, 0.212017, 0.286065, 0.602942", \
          "0.0304149, 0.0343679, 0.0415256, 0.0538048, 0.065023, 0.0774339, 0.107051, 0.139119, 0.212001, 0.286041, 0.602947", \
          "0.05142, 0.0573785, 0.0680136, 0.0858563, 0.101313, 0.114631, 0.139167, 0.163915, 0.224386, 0.291042, 0.603048", \
          "0.0896736, 0.0986412, 0.114622, 0.141232, 0.163976, 0.183423, 0.21882, 0.248873, 0.303634, 0.3545, 0.618773", \
          "0.126752, 0.138285, 0.158895, 0.192937, 0.221852, 0.246546, 0.291169, 0.328975, 0.397042, 0.454824, 0.683086", \
          "0.160639, 0.174308, 0.198777, 0.239175, 0.273313, 0.302292, 0.354599, 0.39875, 0.478036, 0.545065, 0.773354" \
          );
        }
      }
    }
  }
}
