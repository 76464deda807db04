/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_150C_1v62: written by `graze liberty sky130 tt_150C_1v62 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_150C_1v62") {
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
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
  }
  cell ("sky130_fd_sc_hd__a21oi_2") {
    area : 8.758400000;
    cell_footprint : "sky130_fd_sc_hd__a21oi";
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
    pin ("A1") {
      direction : input;
      capacitance : 0.00480858;
      rise_capacitance : 0.00479146;
      fall_capacitance : 0.00482569;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.0052175;
      rise_capacitance : 0.00521544;
      fall_capacitance : 0.00521956;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00495775;
      rise_capacitance : 0.00495773;
      fall_capacitance : 0.00495776;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&!B1) | (!A2&!B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        sdf_cond : "A2&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0684498, 0.0737355, 0.0853545, 0.0982034, 0.110899, 0.139372, 0.16767, 0.231552, 0.295304, 0.439446, 0.583584, 0.909853, 1.236", \
          "0.0698867, 0.0753131, 0.0871994, 0.100275, 0.113121, 0.141819, 0.170253, 0.23431, 0.298152, 0.442402, 0.586592, 0.9129, 1.2391", \
          "0.0740263, 0.0794896, 0.0915433, 0.104823, 0.117859, 0.146878, 0.175533, 0.23988, 0.303885, 0.448331, 0.592615, 0.919049, 1.24529", \
          "0.0855461, 0.090897, 0.102806, 0.116054, 0.129134, 0.15836, 0.187218, 0.251957, 0.316224, 0.461034, 0.605506, 0.932135, 1.25848", \
          "0.110063, 0.115659, 0.127626, 0.140723, 0.153659, 0.182714, 0.211564, 0.27646, 0.340938, 0.486136, 0.630929, 0.957921, 1.28445", \
          "0.143222, 0.151059, 0.167415, 0.18433, 0.200087, 0.232957, 0.262925, 0.327712, 0.392215, 0.537616, 0.682596, 1.01011, 1.33696", \
          "0.181098, 0.19308, 0.217681, 0.242475, 0.264988, 0.310392, 0.350776, 0.43172, 0.504016, 0.652157, 0.79733, 1.12521, 1.45249", \
          "0.207616, 0.222822, 0.253992, 0.285409, 0.313876, 0.37093, 0.421033, 0.519417, 0.605357, 0.775716, 0.927474, 1.25556, 1.58287", \
          "0.232, 0.249439, 0.285216, 0.321324, 0.354103, 0.419938, 0.47781, 0.59095, 0.688792, 0.880041, 1.04799, 1.38664, 1.71398" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0466655, 0.0535341, 0.069102, 0.0867161, 0.104314, 0.144135, 0.183905, 0.273985, 0.363986, 0.567706, 0.771479, 1.23274, 1.69394", \
          "0.0467248, 0.0535732, 0.0691148, 0.086723, 0.10432, 0.144135, 0.183917, 0.273981, 0.363998, 0.567706, 0.771462, 1.23279, 1.69399", \
          "0.0468279, 0.0536434, 0.0691569, 0.0867458, 0.104326, 0.144139, 0.183908, 0.273983, 0.364001, 0.567687, 0.771476, 1.23276, 1.694", \
          "0.0470388, 0.0538194, 0.0692491, 0.0867944, 0.10436, 0.144152, 0.183922, 0.273974, 0.364008, 0.567689, 0.771467, 1.23281, 1.69393", \
          "0.0519457, 0.0579622, 0.0720391, 0.0884613, 0.105246, 0.144394, 0.18398, 0.273992, 0.364013, 0.567718, 0.771484, 1.23281, 1.69397", \
          "0.0758262, 0.0820423, 0.095853, 0.111035, 0.12512, 0.158756, 0.194272, 0.278231, 0.365092, 0.567718, 0.771489, 1.23278, 1.69392", \
          "0.125157, 0.132444, 0.148577, 0.166022, 0.182806, 0.21884, 0.253067, 0.326397, 0.401919, 0.58545, 0.778452, 1.23283, 1.69406", \
          "0.17542, 0.183482, 0.201429, 0.220999, 0.239769, 0.279987, 0.317628, 0.397229, 0.472272, 0.638334, 0.816891, 1.24685, 1.69588", \
          "0.219723, 0.228149, 0.247499, 0.268728, 0.289339, 0.333425, 0.374596, 0.460758, 0.540494, 0.709004, 0.874927, 1.28289, 1.71528" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0388687, 0.0418891, 0.0484648, 0.0556134, 0.0625554, 0.0778322, 0.0927436, 0.1259, 0.158625, 0.232051, 0.305139, 0.470095, 0.634752", \
          "0.040552, 0.0435815, 0.0501687, 0.0573225, 0.0642743, 0.0795605, 0.0944786, 0.127642, 0.160371, 0.233805, 0.306891, 0.471853, 0.636506", \
          "0.0449029, 0.047944, 0.0545546, 0.0617421, 0.0687148, 0.0840384, 0.0989817, 0.132179, 0.164924, 0.238377, 0.311472, 0.476446, 0.641096", \
          "0.0558423, 0.058814, 0.0653743, 0.0725575, 0.0795427, 0.0949003, 0.109867, 0.143141, 0.175937, 0.249442, 0.322555, 0.48756, 0.652235", \
          "0.0792788, 0.0829493, 0.0905969, 0.0984425, 0.105666, 0.120747, 0.13564, 0.168884, 0.201653, 0.275177, 0.348337, 0.513346, 0.678048", \
          "0.110846, 0.116136, 0.127312, 0.138818, 0.149437, 0.171055, 0.190281, 0.22815, 0.26126, 0.334533, 0.407505, 0.572305, 0.736937", \
          "0.149667, 0.15738, 0.173608, 0.190464, 0.206057, 0.23803, 0.266584, 0.3229, 0.371528, 0.464633, 0.543527, 0.707638, 0.871682", \
          "0.174736, 0.184315, 0.204617, 0.22576, 0.245331, 0.285552, 0.321588, 0.392914, 0.454683, 0.572983, 0.672932, 0.861333, 1.02555", \
          "0.191077, 0.202155, 0.225637, 0.250125, 0.272883, 0.31975, 0.36178, 0.445106, 0.517398, 0.656212, 0.773536, 0.994369, 1.17871" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0368456, 0.0402199, 0.047846, 0.0564364, 0.0649829, 0.0843305, 0.103661, 0.147405, 0.191206, 0.290304, 0.389427, 0.613803, 0.837879", \
          "0.0367774, 0.0401623, 0.0477943, 0.0563947, 0.0649654, 0.084322, 0.10365, 0.147426, 0.191202, 0.290305, 0.389377, 0.613808, 0.837896", \
          "0.0364832, 0.0399226, 0.0476414, 0.0562916, 0.0648977, 0.0842914, 0.103617, 0.147408, 0.191173, 0.290281, 0.389407, 0.613814, 0.838057", \
          "0.0364195, 0.0396976, 0.0472042, 0.0557644, 0.0644598, 0.08414, 0.103574, 0.147421, 0.191181, 0.290317, 0.3894, 0.613792, 0.838061", \
          "0.0479091, 0.0511224, 0.0573467, 0.0642513, 0.0714093, 0.0883181, 0.105921, 0.147741, 0.191164, 0.290293, 0.389472, 0.613781, 0.838074", \
          "0.0717815, 0.0760667, 0.0850109, 0.0941147, 0.102499, 0.119738, 0.135231, 0.169116, 0.205656, 0.294975, 0.390181, 0.613871, 0.837975", \
          "0.115726, 0.121982, 0.134772, 0.147686, 0.15937, 0.182998, 0.203876, 0.24548, 0.282144, 0.356923, 0.43505, 0.630685, 0.842032", \
          "0.156978, 0.16494, 0.181222, 0.197531, 0.21224, 0.241681, 0.267572, 0.318237, 0.362184, 0.448496, 0.524327, 0.695514, 0.884539", \
          "0.193537, 0.203013, 0.222285, 0.241612, 0.258928, 0.293421, 0.323567, 0.382077, 0.432485, 0.530187, 0.615, 0.783808, 0.956003" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B1";
        sdf_cond : "A1&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.087626, 0.0926754, 0.103979, 0.116633, 0.129187, 0.157434, 0.185539, 0.249002, 0.312317, 0.455442, 0.598533, 0.922339, 1.24597", \
          "0.0893522, 0.0944496, 0.105824, 0.118532, 0.131126, 0.159436, 0.187574, 0.251084, 0.314427, 0.457579, 0.60067, 0.924484, 1.24814", \
          "0.0941851, 0.0993308, 0.110807, 0.123606, 0.136285, 0.164714, 0.192945, 0.256569, 0.31997, 0.463195, 0.606332, 0.930196, 1.25387", \
          "0.106189, 0.111348, 0.12288, 0.13575, 0.148489, 0.177047, 0.205363, 0.269167, 0.33269, 0.476063, 0.61928, 0.943221, 1.26693", \
          "0.131332, 0.136479, 0.147978, 0.160817, 0.173544, 0.202123, 0.230498, 0.294396, 0.358003, 0.501582, 0.644908, 0.969047, 1.29283", \
          "0.171538, 0.178184, 0.192495, 0.207753, 0.22225, 0.253011, 0.281593, 0.345554, 0.409253, 0.552971, 0.696447, 1.02079, 1.34474", \
          "0.221347, 0.231008, 0.251514, 0.272956, 0.292932, 0.334403, 0.372242, 0.449634, 0.519776, 0.665528, 0.809248, 1.13396, 1.45822", \
          "0.256587, 0.268759, 0.294564, 0.321492, 0.346497, 0.397985, 0.444349, 0.537585, 0.620504, 0.786952, 0.936436, 1.26146, 1.58581", \
          "0.287223, 0.301092, 0.330579, 0.361413, 0.390104, 0.449241, 0.502513, 0.609075, 0.703005, 0.889297, 1.05445, 1.38941, 1.71386" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0621029, 0.0690086, 0.0846157, 0.102238, 0.119816, 0.159536, 0.199174, 0.288836, 0.378427, 0.580982, 0.783513, 1.24192, 1.7", \
          "0.0621259, 0.069023, 0.0846177, 0.102238, 0.119815, 0.159525, 0.199175, 0.288844, 0.378414, 0.58097, 0.783539, 1.2419, 1.69999", \
          "0.0621489, 0.0690398, 0.084635, 0.102247, 0.119815, 0.15954, 0.199178, 0.288853, 0.378422, 0.580994, 0.783501, 1.24191, 1.69996", \
          "0.0622015, 0.069087, 0.0846628, 0.102258, 0.119834, 0.159545, 0.199181, 0.288847, 0.378421, 0.580964, 0.783528, 1.24192, 1.70006", \
          "0.064433, 0.070904, 0.0857136, 0.102835, 0.120153, 0.159637, 0.199213, 0.28887, 0.378423, 0.581003, 0.78355, 1.24193, 1.70007", \
          "0.0859278, 0.0922604, 0.106245, 0.121037, 0.136016, 0.171172, 0.207474, 0.292151, 0.379134, 0.581018, 0.783535, 1.24193, 1.70003", \
          "0.134194, 0.141685, 0.158008, 0.175572, 0.192463, 0.228623, 0.263052, 0.337183, 0.413851, 0.597899, 0.790303, 1.24194, 1.7", \
          "0.182261, 0.190955, 0.20975, 0.229789, 0.248872, 0.289335, 0.32724, 0.407194, 0.48238, 0.6498, 0.828326, 1.2563, 1.70211", \
          "0.222912, 0.232652, 0.253657, 0.276107, 0.297348, 0.342231, 0.383873, 0.470383, 0.550523, 0.719461, 0.885986, 1.29264, 1.72225" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0452471, 0.048265, 0.054838, 0.0619801, 0.0689203, 0.0841918, 0.0991064, 0.132265, 0.164991, 0.238417, 0.311504, 0.476472, 0.64112", \
          "0.0473831, 0.0504033, 0.05698, 0.0641289, 0.0710709, 0.0863492, 0.101268, 0.134428, 0.167155, 0.240585, 0.313675, 0.478639, 0.643286", \
          "0.052113, 0.0551539, 0.061759, 0.0689303, 0.0758921, 0.091193, 0.106132, 0.139312, 0.172048, 0.245496, 0.318586, 0.483556, 0.648209", \
          "0.0618053, 0.0648359, 0.0714564, 0.0786652, 0.085664, 0.101048, 0.116034, 0.149292, 0.182075, 0.255566, 0.328682, 0.493679, 0.658325", \
          "0.0813947, 0.0848137, 0.0921282, 0.0998668, 0.107209, 0.122726, 0.137783, 0.171206, 0.204095, 0.277719, 0.350914, 0.515981, 0.680707", \
          "0.112141, 0.116641, 0.126172, 0.136108, 0.145388, 0.164728, 0.182535, 0.219496, 0.25357, 0.327632, 0.401043, 0.56633, 0.731137", \
          "0.152437, 0.159136, 0.173223, 0.18781, 0.201298, 0.228834, 0.253443, 0.302481, 0.345884, 0.433266, 0.512402, 0.679565, 0.844872", \
          "0.179013, 0.187556, 0.205607, 0.224325, 0.241585, 0.276857, 0.308239, 0.370044, 0.423608, 0.527916, 0.619416, 0.803839, 0.972301", \
          "0.196978, 0.207023, 0.228232, 0.25024, 0.270604, 0.312214, 0.349278, 0.422154, 0.484977, 0.605671, 0.709255, 0.913018, 1.09493" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0367202, 0.0401035, 0.0477457, 0.0563578, 0.0649356, 0.0842945, 0.103637, 0.147411, 0.191209, 0.2903, 0.389449, 0.613718, 0.838009", \
          "0.036684, 0.0400666, 0.0477138, 0.0563359, 0.0649004, 0.0842689, 0.103625, 0.147415, 0.191195, 0.290294, 0.389377, 0.613776, 0.838039", \
          "0.0365784, 0.039981, 0.0476633, 0.0563016, 0.0648936, 0.0842771, 0.103626, 0.147417, 0.191212, 0.290312, 0.389434, 0.613818, 0.83805", \
          "0.0365559, 0.0398956, 0.0474538, 0.0560818, 0.0647485, 0.0842301, 0.103588, 0.147394, 0.191204, 0.290314, 0.389442, 0.613716, 0.837992", \
          "0.043233, 0.0463476, 0.0530769, 0.0607563, 0.0686381, 0.0868034, 0.10529, 0.147871, 0.19123, 0.290264, 0.389419, 0.613721, 0.837907", \
          "0.0615515, 0.0650092, 0.0726154, 0.0808499, 0.0887942, 0.106139, 0.122965, 0.160794, 0.200508, 0.294028, 0.390445, 0.613848, 0.838109", \
          "0.100315, 0.10479, 0.114304, 0.124354, 0.133855, 0.153835, 0.172545, 0.212229, 0.250119, 0.332946, 0.418983, 0.626122, 0.842066", \
          "0.139093, 0.144549, 0.156221, 0.168278, 0.179475, 0.202837, 0.224129, 0.268071, 0.308623, 0.394725, 0.477599, 0.667015, 0.869815", \
          "0.174001, 0.180484, 0.194022, 0.20799, 0.220941, 0.247471, 0.271373, 0.319707, 0.363643, 0.454306, 0.539695, 0.725108, 0.914882" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        sdf_cond : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0615702, 0.0668253, 0.078484, 0.0914109, 0.10416, 0.132681, 0.160945, 0.2246, 0.288017, 0.431246, 0.574382, 0.89824, 1.22193", \
          "0.0622769, 0.067574, 0.0793398, 0.0923925, 0.105252, 0.133965, 0.162363, 0.226205, 0.289728, 0.433081, 0.576279, 0.900205, 1.22392", \
          "0.0654038, 0.0706974, 0.0824959, 0.0956259, 0.10857, 0.137485, 0.166051, 0.230168, 0.293867, 0.437445, 0.580754, 0.904812, 1.2286", \
          "0.0752833, 0.0804711, 0.0921147, 0.105146, 0.118055, 0.146985, 0.175639, 0.239986, 0.303889, 0.447781, 0.591295, 0.91558, 1.2395", \
          "0.101557, 0.106878, 0.117772, 0.130373, 0.14302, 0.171579, 0.200018, 0.264182, 0.32808, 0.472147, 0.615827, 0.940435, 1.26453", \
          "0.14311, 0.150903, 0.167246, 0.184115, 0.199668, 0.231343, 0.259551, 0.322785, 0.386122, 0.52956, 0.673023, 0.997567, 1.3217", \
          "0.201328, 0.212415, 0.23595, 0.26043, 0.283136, 0.329564, 0.370938, 0.452309, 0.522513, 0.664985, 0.807175, 1.13015, 1.45358", \
          "0.249311, 0.26269, 0.291149, 0.321028, 0.348876, 0.406331, 0.457952, 0.5602, 0.648568, 0.817834, 0.962633, 1.28344, 1.60553", \
          "0.289881, 0.304929, 0.337059, 0.370856, 0.402455, 0.46798, 0.527241, 0.645483, 0.748334, 0.945778, 1.11277, 1.43902, 1.75963" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0618127, 0.0687726, 0.0844698, 0.102152, 0.119766, 0.159521, 0.199172, 0.288858, 0.37841, 0.580986, 0.783535, 1.24191, 1.70005", \
          "0.0617549, 0.0687223, 0.08444, 0.102135, 0.119757, 0.15952, 0.199172, 0.288856, 0.37843, 0.580978, 0.783514, 1.24188, 1.70005", \
          "0.0615787, 0.068585, 0.0843497, 0.102086, 0.119733, 0.159514, 0.199171, 0.288843, 0.378412, 0.580979, 0.78354, 1.24188, 1.70001", \
          "0.0606117, 0.0678555, 0.0839154, 0.101832, 0.119583, 0.159473, 0.199161, 0.288861, 0.378425, 0.580992, 0.783517, 1.24193, 1.69997", \
          "0.0694726, 0.0753063, 0.0888882, 0.104743, 0.121018, 0.159179, 0.198749, 0.288839, 0.378431, 0.581006, 0.783545, 1.24192, 1.70002", \
          "0.0972915, 0.104953, 0.120798, 0.136708, 0.149752, 0.181142, 0.214317, 0.294561, 0.379588, 0.581014, 0.783509, 1.24194, 1.70009", \
          "0.139761, 0.15029, 0.172176, 0.19434, 0.2145, 0.254944, 0.290661, 0.360399, 0.43082, 0.604313, 0.791311, 1.24198, 1.70012", \
          "0.177013, 0.189868, 0.216533, 0.243765, 0.268618, 0.318639, 0.362534, 0.448044, 0.521899, 0.67664, 0.844082, 1.25786, 1.70078", \
          "0.209507, 0.224054, 0.254278, 0.285205, 0.313645, 0.371242, 0.421955, 0.520867, 0.60546, 0.767853, 0.922686, 1.30688, 1.72429" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0154367, 0.0169439, 0.0202452, 0.0238893, 0.0274842, 0.0355335, 0.0435339, 0.0616097, 0.0796535, 0.120446, 0.161246, 0.25358, 0.345882", \
          "0.0176375, 0.0191886, 0.0225753, 0.0262794, 0.0299144, 0.038026, 0.0460618, 0.0641898, 0.08225, 0.123077, 0.163885, 0.256235, 0.348536", \
          "0.0229499, 0.0244987, 0.0279258, 0.03169, 0.035373, 0.0435686, 0.0516657, 0.0698435, 0.0879348, 0.128799, 0.169632, 0.262008, 0.354327", \
          "0.0320038, 0.0343952, 0.039155, 0.0437813, 0.047864, 0.0560927, 0.0642163, 0.0824666, 0.100599, 0.141489, 0.182324, 0.274734, 0.367076", \
          "0.0432259, 0.0469559, 0.0544173, 0.0617039, 0.0681414, 0.0806338, 0.0912462, 0.111236, 0.129324, 0.17017, 0.210995, 0.303365, 0.395554", \
          "0.0558892, 0.0616164, 0.0731124, 0.0843944, 0.0943928, 0.113902, 0.130507, 0.161759, 0.187636, 0.235456, 0.276341, 0.36833, 0.460452", \
          "0.0661459, 0.0749356, 0.0925781, 0.10992, 0.125298, 0.155378, 0.181052, 0.229544, 0.26979, 0.344041, 0.404751, 0.515842, 0.608824", \
          "0.0669773, 0.0782298, 0.100905, 0.123253, 0.143111, 0.182008, 0.215243, 0.278093, 0.330334, 0.426841, 0.505797, 0.650058, 0.767277", \
          "0.06291, 0.076006, 0.102698, 0.129033, 0.152529, 0.198623, 0.238068, 0.312774, 0.3749, 0.489795, 0.583856, 0.755769, 0.895311" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001132, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0147278, 0.0169067, 0.0216863, 0.0268673, 0.0318951, 0.0429626, 0.0538195, 0.0781504, 0.102392, 0.157386, 0.212352, 0.336856, 0.461319", \
          "0.0147265, 0.0169058, 0.021684, 0.0268686, 0.0318941, 0.0429636, 0.053812, 0.0781599, 0.102388, 0.157329, 0.212197, 0.336584, 0.461293", \
          "0.0154597, 0.0173868, 0.0218027, 0.0268691, 0.0318956, 0.0429634, 0.0538115, 0.078158, 0.102417, 0.157285, 0.212318, 0.336846, 0.461298", \
          "0.0236694, 0.0247038, 0.0273695, 0.0311106, 0.0350983, 0.0445778, 0.0545169, 0.0781607, 0.10241, 0.157262, 0.212373, 0.336836, 0.461365", \
          "0.0399986, 0.0415416, 0.0449525, 0.0486391, 0.0521576, 0.0594463, 0.0667789, 0.0856054, 0.10648, 0.157845, 0.212384, 0.336611, 0.461372", \
          "0.0685893, 0.0706905, 0.0753324, 0.0803877, 0.0851748, 0.0952539, 0.104444, 0.122975, 0.139357, 0.179363, 0.225003, 0.33909, 0.461434", \
          "0.119874, 0.122839, 0.129397, 0.136581, 0.143437, 0.157827, 0.170932, 0.197247, 0.220417, 0.265464, 0.304343, 0.392328, 0.493614", \
          "0.168959, 0.172649, 0.180973, 0.190009, 0.198657, 0.216744, 0.233148, 0.26604, 0.294782, 0.35087, 0.398811, 0.490885, 0.575619", \
          "0.213133, 0.217529, 0.227328, 0.238038, 0.248205, 0.269516, 0.288764, 0.327178, 0.360669, 0.42564, 0.481268, 0.587226, 0.677286" \
          );
        }
      }
    }
  }
}
