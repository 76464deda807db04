/* grazespan_sky130_fd_sc_hd__mux2_1_tt_150C_1v80: written by `graze liberty sky130 tt_150C_1v80 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_150C_1v80") {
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
  lu_table_template ("sky130_fd_sc_hd__mux2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
  }
  cell ("sky130_fd_sc_hd__mux2_1") {
    area : 11.260800000;
    cell_footprint : "sky130_fd_sc_hd__mux2";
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
    pin ("A0") {
      direction : input;
      capacitance : 0.00184397;
      rise_capacitance : 0.00184432;
      fall_capacitance : 0.00184363;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00222966;
      rise_capacitance : 0.00222977;
      fall_capacitance : 0.00222955;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00420823;
      rise_capacitance : 0.00421107;
      fall_capacitance : 0.0042054;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S";
        sdf_cond : "!S";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.100396, 0.106346, 0.117605, 0.138466, 0.17818, 0.25777, 0.423587, 0.777087", \
          "0.102427, 0.108377, 0.119638, 0.140502, 0.180199, 0.259791, 0.425608, 0.779103", \
          "0.106942, 0.112892, 0.124151, 0.145007, 0.184662, 0.264255, 0.430072, 0.783591", \
          "0.117102, 0.123047, 0.134304, 0.155142, 0.194679, 0.274304, 0.440152, 0.793694", \
          "0.140358, 0.146266, 0.157446, 0.178161, 0.217447, 0.296765, 0.462721, 0.816364", \
          "0.178181, 0.184488, 0.196253, 0.217639, 0.257527, 0.336558, 0.502457, 0.856315", \
          "0.218777, 0.226182, 0.239583, 0.262757, 0.303807, 0.383333, 0.54993, 0.903757", \
          "0.242548, 0.251642, 0.268168, 0.296258, 0.341833, 0.423409, 0.589853, 0.943675" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.035158, 0.0406006, 0.0515826, 0.0741309, 0.122723, 0.230827, 0.469362, 0.984838", \
          "0.0351631, 0.0406125, 0.0516022, 0.0741369, 0.1227, 0.230829, 0.469405, 0.984846", \
          "0.0351652, 0.0406228, 0.0516007, 0.0741464, 0.122715, 0.230836, 0.469401, 0.984799", \
          "0.0351318, 0.0406782, 0.0516193, 0.0741781, 0.122748, 0.230826, 0.46939, 0.984859", \
          "0.0356266, 0.0410969, 0.0521239, 0.0745924, 0.123009, 0.230939, 0.469385, 0.984867", \
          "0.0413415, 0.0466984, 0.0573857, 0.0790736, 0.126135, 0.232299, 0.46956, 0.984882", \
          "0.0521228, 0.0579492, 0.0687611, 0.0894506, 0.133584, 0.236758, 0.471856, 0.98557", \
          "0.067988, 0.075185, 0.088333, 0.111112, 0.152837, 0.247461, 0.47549, 0.987703" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.237783, 0.244914, 0.258061, 0.280941, 0.319216, 0.382902, 0.494308, 0.708599", \
          "0.239161, 0.246305, 0.259446, 0.282331, 0.320626, 0.384313, 0.495725, 0.710015", \
          "0.242017, 0.24916, 0.262301, 0.285194, 0.323488, 0.387188, 0.498601, 0.712893", \
          "0.249922, 0.257041, 0.270171, 0.293048, 0.331327, 0.395013, 0.506429, 0.720722", \
          "0.272305, 0.279434, 0.292545, 0.315396, 0.35364, 0.417273, 0.528625, 0.742953", \
          "0.330616, 0.337733, 0.350849, 0.373646, 0.411843, 0.475491, 0.586924, 0.801333", \
          "0.455755, 0.463366, 0.477217, 0.501118, 0.540748, 0.605829, 0.717982, 0.932446", \
          "0.654719, 0.663498, 0.679663, 0.707237, 0.751631, 0.822237, 0.939922, 1.15809" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0477693, 0.0535013, 0.0641547, 0.0827895, 0.114872, 0.173966, 0.294029, 0.557402", \
          "0.0477791, 0.0535042, 0.0641698, 0.0827687, 0.114867, 0.173982, 0.293964, 0.557403", \
          "0.0477988, 0.053542, 0.0641859, 0.0827731, 0.114894, 0.173981, 0.294032, 0.557198", \
          "0.047781, 0.0535244, 0.0641568, 0.0827978, 0.114882, 0.174024, 0.29402, 0.557307", \
          "0.0478226, 0.0535442, 0.0642193, 0.0828125, 0.11497, 0.174065, 0.294002, 0.557353", \
          "0.0479331, 0.0537137, 0.0644181, 0.0830976, 0.115291, 0.174341, 0.294171, 0.557459", \
          "0.0587666, 0.0644973, 0.0750926, 0.0933187, 0.12446, 0.181555, 0.298347, 0.559067", \
          "0.077895, 0.084433, 0.096127, 0.115391, 0.146649, 0.202538, 0.316348, 0.571179" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S";
        sdf_cond : "S";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.103779, 0.109739, 0.121003, 0.141872, 0.181354, 0.260953, 0.426777, 0.780256", \
          "0.105745, 0.111695, 0.122964, 0.143833, 0.183294, 0.2629, 0.428713, 0.782211", \
          "0.110107, 0.116066, 0.127332, 0.148192, 0.18766, 0.2672, 0.433038, 0.786511", \
          "0.120072, 0.126024, 0.137284, 0.158126, 0.197553, 0.277024, 0.442878, 0.796396", \
          "0.143147, 0.14906, 0.160251, 0.18098, 0.220275, 0.299285, 0.465261, 0.819074", \
          "0.181141, 0.187438, 0.199224, 0.220656, 0.260662, 0.339725, 0.505643, 0.859535", \
          "0.222001, 0.229397, 0.242763, 0.265903, 0.307001, 0.386683, 0.553517, 0.907439", \
          "0.246337, 0.255367, 0.271917, 0.299995, 0.345453, 0.426841, 0.592877, 0.947364" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0352679, 0.0407195, 0.0516902, 0.0742082, 0.122749, 0.230849, 0.469415, 0.98487", \
          "0.03528, 0.0408019, 0.0516684, 0.0741984, 0.122724, 0.230844, 0.46941, 0.984897", \
          "0.0352678, 0.0407935, 0.0517038, 0.0742106, 0.122759, 0.23083, 0.469408, 0.984837", \
          "0.035267, 0.0408108, 0.0517618, 0.07425, 0.12279, 0.230836, 0.469416, 0.984902", \
          "0.0357488, 0.0411773, 0.0522045, 0.074628, 0.122983, 0.23094, 0.469444, 0.984917", \
          "0.0414925, 0.0468487, 0.0575074, 0.0793483, 0.126346, 0.23235, 0.469586, 0.984916", \
          "0.0523337, 0.0580431, 0.0688835, 0.0896468, 0.13386, 0.237094, 0.472139, 0.985743", \
          "0.068177, 0.075267, 0.088482, 0.111095, 0.15267, 0.247629, 0.475937, 0.988175" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.246352, 0.253513, 0.266664, 0.289555, 0.327859, 0.391548, 0.502948, 0.717274", \
          "0.247428, 0.254574, 0.267743, 0.290638, 0.32895, 0.392648, 0.504043, 0.718389", \
          "0.249742, 0.256885, 0.270048, 0.29295, 0.331264, 0.394964, 0.506369, 0.720686", \
          "0.256891, 0.264012, 0.27715, 0.300033, 0.338308, 0.402004, 0.513418, 0.72777", \
          "0.278428, 0.285571, 0.29869, 0.321548, 0.359811, 0.42345, 0.534815, 0.749192", \
          "0.336129, 0.343276, 0.356364, 0.379186, 0.417397, 0.48104, 0.592452, 0.806871", \
          "0.461032, 0.468644, 0.482552, 0.506538, 0.546279, 0.611454, 0.723631, 0.938188", \
          "0.659389, 0.668279, 0.684443, 0.711997, 0.756469, 0.827291, 0.945299, 1.16397" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0477738, 0.053592, 0.0644372, 0.0834435, 0.11587, 0.175056, 0.294887, 0.557846", \
          "0.0477783, 0.0535838, 0.0644382, 0.0834216, 0.115897, 0.175039, 0.294907, 0.557946", \
          "0.0477715, 0.0535784, 0.0644666, 0.0834381, 0.115893, 0.17508, 0.294964, 0.557976", \
          "0.0477816, 0.0535838, 0.06443, 0.0834383, 0.115928, 0.175099, 0.294922, 0.558", \
          "0.0478121, 0.0536221, 0.0644557, 0.0835123, 0.11597, 0.175164, 0.295005, 0.557995", \
          "0.0479399, 0.0537803, 0.0646883, 0.0837596, 0.116289, 0.175455, 0.295122, 0.55802", \
          "0.0589681, 0.0648021, 0.0756999, 0.0943601, 0.12598, 0.183011, 0.29944, 0.559749", \
          "0.078222, 0.084857, 0.096878, 0.116766, 0.148507, 0.204605, 0.318318, 0.57296" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "!A0&A1";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.110672, 0.116621, 0.127883, 0.148751, 0.188196, 0.267163, 0.433048, 0.786748", \
          "0.112606, 0.118556, 0.129822, 0.15069, 0.190137, 0.26911, 0.435, 0.788679", \
          "0.116567, 0.122518, 0.133783, 0.154652, 0.194103, 0.273082, 0.438973, 0.792658", \
          "0.124344, 0.130295, 0.141559, 0.162409, 0.201837, 0.280827, 0.446753, 0.800458", \
          "0.141163, 0.147099, 0.158318, 0.179095, 0.218442, 0.297426, 0.463426, 0.817158", \
          "0.169192, 0.175544, 0.18741, 0.20898, 0.24912, 0.328455, 0.494488, 0.84835", \
          "0.202955, 0.210097, 0.223261, 0.246416, 0.287866, 0.367948, 0.534814, 0.888929", \
          "0.221265, 0.229917, 0.245778, 0.272966, 0.318345, 0.400592, 0.5674, 0.922224" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0321452, 0.0375368, 0.0484763, 0.0710598, 0.1203, 0.229802, 0.46939, 0.984869", \
          "0.0321366, 0.0375632, 0.0484771, 0.0710504, 0.1203, 0.229806, 0.46938, 0.984881", \
          "0.0321464, 0.0375279, 0.048427, 0.0710649, 0.120325, 0.2298, 0.469411, 0.984851", \
          "0.0321429, 0.0374933, 0.0484952, 0.0710924, 0.120335, 0.229811, 0.469395, 0.984901", \
          "0.0323045, 0.0377291, 0.0486471, 0.0712526, 0.120426, 0.229826, 0.469397, 0.984914", \
          "0.0353681, 0.0409498, 0.0519769, 0.0743314, 0.122746, 0.230865, 0.469617, 0.984917", \
          "0.0418948, 0.0477347, 0.0588291, 0.0806116, 0.127356, 0.233846, 0.471522, 0.985738", \
          "0.054339, 0.061089, 0.073313, 0.095392, 0.139668, 0.240669, 0.474243, 0.987981" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.264012, 0.27113, 0.284267, 0.307127, 0.345412, 0.409069, 0.520442, 0.73476", \
          "0.26482, 0.271959, 0.285091, 0.307964, 0.346265, 0.409931, 0.521311, 0.735619", \
          "0.267975, 0.2751, 0.288248, 0.311136, 0.349426, 0.413114, 0.524495, 0.73882", \
          "0.275555, 0.282669, 0.295809, 0.318686, 0.356967, 0.420655, 0.532043, 0.746368", \
          "0.292831, 0.299954, 0.313078, 0.33594, 0.374184, 0.437811, 0.549218, 0.763583", \
          "0.335525, 0.342644, 0.355737, 0.378549, 0.416755, 0.480414, 0.591825, 0.806201", \
          "0.424942, 0.43256, 0.44657, 0.470798, 0.510958, 0.576946, 0.68987, 0.90472", \
          "0.587399, 0.595906, 0.611485, 0.638271, 0.682375, 0.753618, 0.872663, 1.09223" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0462065, 0.0510444, 0.0601177, 0.0766728, 0.106894, 0.16473, 0.284973, 0.551872", \
          "0.0462314, 0.0510528, 0.0601039, 0.0766426, 0.106885, 0.164731, 0.284977, 0.551719", \
          "0.0462049, 0.051065, 0.0601286, 0.0766962, 0.106897, 0.164735, 0.284903, 0.55187", \
          "0.0462477, 0.0510614, 0.0601073, 0.0767004, 0.106922, 0.16478, 0.285026, 0.55185", \
          "0.0462668, 0.0510802, 0.0601597, 0.0767216, 0.106993, 0.164773, 0.285049, 0.551827", \
          "0.0463595, 0.0511855, 0.0602897, 0.0768729, 0.107222, 0.165012, 0.285114, 0.551907", \
          "0.0530803, 0.0580421, 0.0673466, 0.0840887, 0.114302, 0.171219, 0.28874, 0.553356", \
          "0.064019, 0.069448, 0.079591, 0.09733, 0.128707, 0.186423, 0.303103, 0.56353" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "A0&!A1";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.17287, 0.178842, 0.190121, 0.210981, 0.250361, 0.32927, 0.495178, 0.848935", \
          "0.174051, 0.180025, 0.191307, 0.212171, 0.251565, 0.330479, 0.496405, 0.850193", \
          "0.1781, 0.18407, 0.195362, 0.216221, 0.255627, 0.334541, 0.500469, 0.854259", \
          "0.190078, 0.196053, 0.207339, 0.228203, 0.26761, 0.346528, 0.512475, 0.866252", \
          "0.219502, 0.225476, 0.236766, 0.257629, 0.297015, 0.375936, 0.541866, 0.895645", \
          "0.272299, 0.278302, 0.289635, 0.310536, 0.349967, 0.428892, 0.594808, 0.948566", \
          "0.355261, 0.361292, 0.372658, 0.393595, 0.432974, 0.511676, 0.67736, 1.03113", \
          "0.49466, 0.500801, 0.512346, 0.533496, 0.573108, 0.652052, 0.817756, 1.17106" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0324039, 0.0377731, 0.0487135, 0.0712381, 0.120422, 0.229791, 0.469328, 0.984777", \
          "0.0324093, 0.037803, 0.0487248, 0.0712519, 0.120441, 0.229817, 0.469345, 0.984778", \
          "0.0323695, 0.0377653, 0.0487273, 0.071293, 0.12046, 0.229827, 0.469397, 0.984848", \
          "0.0323755, 0.0377663, 0.0487311, 0.071284, 0.120463, 0.229837, 0.469384, 0.984871", \
          "0.0323977, 0.0378112, 0.0487647, 0.0713013, 0.120468, 0.229847, 0.46942, 0.98487", \
          "0.0325228, 0.0379728, 0.0489838, 0.0715639, 0.120589, 0.229887, 0.469446, 0.984864", \
          "0.0329563, 0.0383699, 0.0492636, 0.0718215, 0.120612, 0.229477, 0.469083, 0.984923", \
          "0.033887, 0.039327, 0.050268, 0.072812, 0.121619, 0.230102, 0.469061, 0.98412" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.261064, 0.268184, 0.281283, 0.304096, 0.342269, 0.405837, 0.517117, 0.731301", \
          "0.264066, 0.271195, 0.284314, 0.307125, 0.345319, 0.408896, 0.520185, 0.734399", \
          "0.269935, 0.277064, 0.290201, 0.31305, 0.351263, 0.414874, 0.526195, 0.740448", \
          "0.280617, 0.287747, 0.300884, 0.323766, 0.362027, 0.425667, 0.537038, 0.751342", \
          "0.295211, 0.30235, 0.315485, 0.338361, 0.376642, 0.440315, 0.551698, 0.766032", \
          "0.310082, 0.317212, 0.330367, 0.353252, 0.391551, 0.455231, 0.566632, 0.78097", \
          "0.323412, 0.330462, 0.343504, 0.36617, 0.40406, 0.46708, 0.577327, 0.791049", \
          "0.310529, 0.317625, 0.330723, 0.35355, 0.391745, 0.455195, 0.566105, 0.779407" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0461932, 0.0510119, 0.0600831, 0.0766288, 0.106811, 0.164619, 0.284753, 0.551529", \
          "0.04622, 0.0510101, 0.0600999, 0.0766239, 0.106835, 0.164625, 0.284764, 0.551685", \
          "0.0462827, 0.05109, 0.0601567, 0.0766961, 0.106916, 0.164746, 0.284865, 0.551775", \
          "0.0463137, 0.0511229, 0.0601998, 0.0767414, 0.106961, 0.164766, 0.284991, 0.551828", \
          "0.046342, 0.0511805, 0.0602332, 0.0767817, 0.107002, 0.164795, 0.285046, 0.551877", \
          "0.0463119, 0.0511327, 0.0601909, 0.0767594, 0.107061, 0.164901, 0.285112, 0.552021", \
          "0.0457871, 0.0505947, 0.0596081, 0.0760924, 0.106087, 0.163478, 0.283155, 0.55083", \
          "0.046306, 0.051127, 0.060228, 0.076778, 0.107115, 0.164826, 0.28448, 0.549626" \
          );
        }
      }
    }
  }
}
