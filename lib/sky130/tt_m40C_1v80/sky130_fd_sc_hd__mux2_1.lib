/* grazespan_sky130_fd_sc_hd__mux2_1_tt_m40C_1v80: written by `graze liberty sky130 tt_m40C_1v80 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_m40C_1v80") {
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
      capacitance : 0.00177915;
      rise_capacitance : 0.00177938;
      fall_capacitance : 0.00177892;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00216492;
      rise_capacitance : 0.00216485;
      fall_capacitance : 0.002165;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00406198;
      rise_capacitance : 0.00406354;
      fall_capacitance : 0.00406042;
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
          "0.0891605, 0.0954954, 0.107734, 0.131352, 0.178464, 0.276469, 0.484549, 0.92883", \
          "0.0915311, 0.0978641, 0.110104, 0.133725, 0.180849, 0.278863, 0.486936, 0.931232", \
          "0.0968608, 0.103195, 0.115427, 0.139043, 0.186159, 0.284191, 0.492286, 0.936559", \
          "0.108848, 0.11517, 0.127377, 0.150914, 0.197963, 0.296026, 0.504203, 0.948548", \
          "0.135598, 0.1419, 0.154063, 0.17752, 0.224457, 0.322536, 0.5309, 0.975416", \
          "0.180185, 0.186856, 0.19955, 0.223587, 0.27101, 0.369026, 0.577417, 1.02213", \
          "0.239816, 0.24705, 0.261059, 0.286234, 0.334076, 0.432434, 0.641398, 1.08611", \
          "0.302851, 0.311674, 0.328897, 0.35813, 0.408346, 0.506589, 0.71483, 1.16036" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0304803, 0.0366408, 0.0496, 0.0774901, 0.139127, 0.274523, 0.566662, 1.19207", \
          "0.0304659, 0.0366169, 0.0495796, 0.0774875, 0.139107, 0.274502, 0.566672, 1.19207", \
          "0.0304552, 0.0366482, 0.0495846, 0.0774841, 0.139133, 0.274519, 0.566691, 1.19209", \
          "0.0304874, 0.036647, 0.0496222, 0.0775075, 0.13914, 0.274511, 0.566698, 1.19206", \
          "0.0307862, 0.0369046, 0.0498644, 0.077698, 0.139214, 0.274496, 0.566686, 1.19207", \
          "0.0340693, 0.03998, 0.0526176, 0.0799584, 0.140521, 0.274841, 0.5667, 1.19208", \
          "0.0421885, 0.0475324, 0.0590364, 0.0845396, 0.14312, 0.27671, 0.567821, 1.19221", \
          "0.058866, 0.064427, 0.075392, 0.097694, 0.150525, 0.278691, 0.568687, 1.19388" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.26926, 0.276177, 0.28834, 0.308404, 0.340538, 0.392575, 0.481592, 0.648487", \
          "0.27083, 0.277749, 0.289918, 0.309992, 0.342137, 0.394188, 0.483213, 0.650112", \
          "0.274622, 0.281544, 0.293705, 0.313788, 0.345937, 0.398004, 0.487019, 0.653918", \
          "0.285597, 0.292505, 0.304655, 0.324723, 0.356885, 0.408954, 0.497981, 0.6649", \
          "0.315974, 0.322856, 0.334987, 0.355026, 0.387117, 0.439107, 0.528164, 0.695097", \
          "0.391509, 0.398398, 0.410527, 0.430522, 0.462601, 0.514599, 0.6035, 0.770471", \
          "0.566765, 0.573739, 0.585952, 0.606017, 0.638173, 0.690295, 0.779354, 0.946142", \
          "0.893783, 0.902959, 0.918719, 0.9437, 0.981423, 1.03874, 1.13194, 1.30146" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.042664, 0.0463444, 0.0531305, 0.0680829, 0.095802, 0.142905, 0.231494, 0.422124", \
          "0.0426535, 0.0463399, 0.0531458, 0.0681162, 0.0957941, 0.142934, 0.231399, 0.422068", \
          "0.0426746, 0.0463378, 0.0531315, 0.0681185, 0.0958, 0.142912, 0.231465, 0.422186", \
          "0.042704, 0.0463527, 0.0531559, 0.0680922, 0.0958166, 0.142955, 0.23145, 0.422049", \
          "0.0427286, 0.04637, 0.0531554, 0.0681387, 0.0958487, 0.143008, 0.231513, 0.422196", \
          "0.0427659, 0.0464, 0.0532573, 0.0682675, 0.0960164, 0.143107, 0.231582, 0.422247", \
          "0.045886, 0.049705, 0.05697, 0.071256, 0.098069, 0.144613, 0.232506, 0.42268", \
          "0.0659, 0.07029, 0.078235, 0.093382, 0.121137, 0.166853, 0.249886, 0.432596" \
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
          "0.0916117, 0.0979527, 0.110192, 0.133822, 0.18095, 0.278965, 0.487049, 0.931332", \
          "0.0939316, 0.100261, 0.112505, 0.136132, 0.183274, 0.281302, 0.489382, 0.933665", \
          "0.0991383, 0.105477, 0.117711, 0.141336, 0.188469, 0.286529, 0.494618, 0.938901", \
          "0.110951, 0.117279, 0.129488, 0.153043, 0.200107, 0.298189, 0.506381, 0.950712", \
          "0.137586, 0.14389, 0.156057, 0.179517, 0.22647, 0.324573, 0.532943, 0.977451", \
          "0.182454, 0.188915, 0.201628, 0.225725, 0.273232, 0.371276, 0.579683, 1.02438", \
          "0.242377, 0.249234, 0.263183, 0.288389, 0.336309, 0.434854, 0.643985, 1.08868", \
          "0.305965, 0.314809, 0.33141, 0.360613, 0.410834, 0.509182, 0.717609, 1.16338" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0305258, 0.036681, 0.0496152, 0.077487, 0.139115, 0.274509, 0.566708, 1.1921", \
          "0.0304961, 0.0366151, 0.0496069, 0.0775011, 0.139096, 0.274541, 0.566717, 1.19209", \
          "0.0305239, 0.0366845, 0.0495815, 0.0774657, 0.139127, 0.27454, 0.566694, 1.19207", \
          "0.0305394, 0.0366911, 0.0496584, 0.0775133, 0.139132, 0.274542, 0.566722, 1.19208", \
          "0.0307979, 0.0369497, 0.0498678, 0.0776694, 0.139195, 0.274539, 0.566703, 1.19209", \
          "0.034152, 0.0400679, 0.0527247, 0.0801616, 0.140684, 0.274889, 0.566708, 1.19211", \
          "0.0421027, 0.0475093, 0.0590973, 0.0845006, 0.143298, 0.277049, 0.568058, 1.19222", \
          "0.059001, 0.064442, 0.075357, 0.097797, 0.150752, 0.278922, 0.568949, 1.19436" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.279596, 0.286522, 0.2987, 0.318794, 0.350955, 0.403029, 0.492084, 0.659047", \
          "0.280731, 0.287666, 0.299854, 0.319949, 0.352124, 0.404208, 0.493259, 0.660237", \
          "0.283791, 0.29073, 0.302906, 0.323004, 0.355199, 0.40728, 0.496343, 0.663312", \
          "0.293833, 0.300742, 0.312904, 0.332987, 0.365159, 0.417244, 0.506329, 0.673276", \
          "0.323243, 0.330155, 0.342294, 0.362346, 0.394461, 0.446511, 0.53559, 0.702542", \
          "0.3981, 0.405006, 0.41714, 0.437167, 0.46926, 0.521277, 0.610261, 0.777249", \
          "0.573087, 0.580036, 0.592247, 0.612351, 0.644507, 0.696662, 0.785786, 0.952628", \
          "0.900638, 0.90978, 0.925495, 0.950445, 0.988172, 1.04562, 1.13907, 1.30886" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.042747, 0.0464016, 0.0532091, 0.0680871, 0.0961802, 0.143904, 0.232542, 0.422726", \
          "0.0427604, 0.0464004, 0.0532043, 0.0680844, 0.0961907, 0.143909, 0.232533, 0.422709", \
          "0.042726, 0.0464007, 0.0532346, 0.06809, 0.0962043, 0.143919, 0.232496, 0.42277", \
          "0.0427543, 0.0463871, 0.0532189, 0.068073, 0.0962218, 0.143916, 0.232551, 0.422848", \
          "0.0427816, 0.0464212, 0.0532424, 0.0681269, 0.0962447, 0.143968, 0.232597, 0.422887", \
          "0.0428367, 0.0464219, 0.0533144, 0.0682437, 0.0963827, 0.144046, 0.232577, 0.42293", \
          "0.045884, 0.049628, 0.056857, 0.071208, 0.098389, 0.145539, 0.233573, 0.423407", \
          "0.065805, 0.070174, 0.078252, 0.093286, 0.121532, 0.167983, 0.251641, 0.434162" \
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
          "0.0961015, 0.10206, 0.113735, 0.136729, 0.183528, 0.28161, 0.489824, 0.934233", \
          "0.0984945, 0.104451, 0.116125, 0.139119, 0.185929, 0.284022, 0.492241, 0.936642", \
          "0.103444, 0.109403, 0.12108, 0.144068, 0.190873, 0.288984, 0.497219, 0.941616", \
          "0.113881, 0.119845, 0.131512, 0.15448, 0.201238, 0.299359, 0.507636, 0.952066", \
          "0.136668, 0.142615, 0.15426, 0.177158, 0.223827, 0.321946, 0.530353, 0.974895", \
          "0.178072, 0.184301, 0.196347, 0.219676, 0.266721, 0.364812, 0.573281, 1.01802", \
          "0.239148, 0.245959, 0.25879, 0.282815, 0.330035, 0.428436, 0.637508, 1.08231", \
          "0.31168, 0.320079, 0.335089, 0.361347, 0.409744, 0.507871, 0.716544, 1.1622" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0285583, 0.0347212, 0.0478475, 0.0761328, 0.138545, 0.274536, 0.566698, 1.1921", \
          "0.0285427, 0.034748, 0.0478471, 0.0761668, 0.138556, 0.274517, 0.566716, 1.1921", \
          "0.0285383, 0.0347474, 0.0478211, 0.0761762, 0.138575, 0.274518, 0.566715, 1.19209", \
          "0.0285535, 0.0347363, 0.0478641, 0.0761707, 0.138561, 0.274539, 0.566721, 1.19209", \
          "0.0287177, 0.034872, 0.0479206, 0.0762576, 0.138583, 0.274539, 0.566714, 1.19211", \
          "0.0307278, 0.0368534, 0.049817, 0.0778461, 0.139622, 0.274833, 0.566755, 1.19212", \
          "0.0352789, 0.0411344, 0.053516, 0.0805845, 0.141214, 0.27627, 0.56772, 1.19223", \
          "0.046214, 0.05187, 0.063345, 0.08817, 0.145307, 0.277307, 0.568613, 1.19386" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.296827, 0.303753, 0.315886, 0.33595, 0.368086, 0.420133, 0.509126, 0.675993", \
          "0.297871, 0.304807, 0.316966, 0.337028, 0.369182, 0.421239, 0.510245, 0.67712", \
          "0.301953, 0.308873, 0.321032, 0.341117, 0.373278, 0.425346, 0.514346, 0.681246", \
          "0.313696, 0.320609, 0.332754, 0.352834, 0.385011, 0.437085, 0.526077, 0.692974", \
          "0.342687, 0.349583, 0.361725, 0.381748, 0.413855, 0.465919, 0.554969, 0.72187", \
          "0.410605, 0.417484, 0.42961, 0.449636, 0.481739, 0.533756, 0.622766, 0.789713", \
          "0.564355, 0.57142, 0.583708, 0.60394, 0.636173, 0.688398, 0.777512, 0.944439", \
          "0.860724, 0.868983, 0.883243, 0.906259, 0.942162, 0.9986, 1.092, 1.26219" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0426894, 0.0463172, 0.0531443, 0.0656166, 0.0885709, 0.132184, 0.220807, 0.414814", \
          "0.042653, 0.0463127, 0.0531395, 0.0656149, 0.0885735, 0.132212, 0.220812, 0.414839", \
          "0.042665, 0.046328, 0.0531654, 0.0656351, 0.0885626, 0.132235, 0.220799, 0.41477", \
          "0.0427134, 0.046345, 0.0531506, 0.0656285, 0.0885944, 0.1322, 0.220816, 0.414702", \
          "0.0427274, 0.0463548, 0.0531954, 0.0656252, 0.0885969, 0.132239, 0.220839, 0.414905", \
          "0.0427591, 0.0463919, 0.0532028, 0.0656994, 0.0886653, 0.132316, 0.220888, 0.414804", \
          "0.044653, 0.048149, 0.05467, 0.066854, 0.089568, 0.132909, 0.221296, 0.415109", \
          "0.054894, 0.058688, 0.065617, 0.078335, 0.10134, 0.14432, 0.231199, 0.42169" \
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
          "0.172954, 0.178937, 0.190627, 0.213588, 0.260278, 0.358273, 0.566548, 1.01108", \
          "0.174461, 0.180436, 0.192122, 0.215094, 0.261785, 0.359789, 0.568052, 1.0126", \
          "0.179971, 0.185957, 0.197633, 0.220607, 0.267295, 0.365299, 0.573565, 1.01811", \
          "0.195341, 0.201319, 0.213014, 0.235978, 0.282677, 0.380687, 0.588942, 1.03347", \
          "0.232412, 0.238387, 0.250088, 0.273047, 0.319739, 0.417778, 0.626052, 1.07055", \
          "0.313384, 0.319362, 0.331073, 0.354031, 0.400715, 0.498723, 0.707019, 1.15155", \
          "0.458611, 0.464605, 0.476323, 0.499253, 0.545779, 0.643728, 0.85203, 1.29658", \
          "0.708002, 0.714099, 0.725937, 0.748968, 0.795632, 0.893559, 1.10162, 1.54591" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0288139, 0.0349611, 0.0480489, 0.076313, 0.138629, 0.274532, 0.566697, 1.19202", \
          "0.0288046, 0.0349588, 0.0480501, 0.0763108, 0.138605, 0.274527, 0.566698, 1.19207", \
          "0.0288127, 0.0349783, 0.0480131, 0.0762817, 0.138629, 0.274532, 0.566701, 1.19204", \
          "0.0288087, 0.0349725, 0.0480553, 0.0763095, 0.138632, 0.274534, 0.5667, 1.19204", \
          "0.0287895, 0.0349823, 0.0480693, 0.0763389, 0.138643, 0.274545, 0.566665, 1.19208", \
          "0.0288335, 0.0350119, 0.0480983, 0.0763993, 0.138635, 0.274556, 0.56672, 1.1921", \
          "0.029024, 0.035211, 0.048194, 0.076406, 0.138547, 0.27449, 0.566719, 1.19206", \
          "0.029815, 0.035954, 0.048877, 0.077068, 0.139085, 0.274519, 0.566307, 1.1919" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.285181, 0.292076, 0.304191, 0.324191, 0.356254, 0.408256, 0.497294, 0.66424", \
          "0.288601, 0.295509, 0.307635, 0.327654, 0.35973, 0.411742, 0.50078, 0.667747", \
          "0.294947, 0.301854, 0.31402, 0.33406, 0.366164, 0.418183, 0.507239, 0.674193", \
          "0.306584, 0.313508, 0.325673, 0.345741, 0.377874, 0.429917, 0.518981, 0.685944", \
          "0.324614, 0.331526, 0.343679, 0.36373, 0.39587, 0.447942, 0.537022, 0.703985", \
          "0.348821, 0.35575, 0.367895, 0.387941, 0.42009, 0.472145, 0.561244, 0.728178", \
          "0.38125, 0.388065, 0.400072, 0.419875, 0.451656, 0.503105, 0.591261, 0.757682", \
          "0.402552, 0.409433, 0.421539, 0.441447, 0.473455, 0.525353, 0.613932, 0.779906" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0427387, 0.0463895, 0.0532032, 0.0656797, 0.0886331, 0.132233, 0.220761, 0.414773", \
          "0.0427469, 0.0463798, 0.0531931, 0.0656828, 0.0886086, 0.13226, 0.220786, 0.414803", \
          "0.0427518, 0.0464004, 0.0532277, 0.0657021, 0.0886485, 0.132275, 0.220812, 0.414752", \
          "0.0427741, 0.0464121, 0.0532258, 0.0657023, 0.088616, 0.132242, 0.22085, 0.414707", \
          "0.0427906, 0.046403, 0.0532591, 0.0657151, 0.0886639, 0.132327, 0.220832, 0.414817", \
          "0.0428048, 0.0464231, 0.0532866, 0.0657104, 0.0886995, 0.132282, 0.22082, 0.41492", \
          "0.0420663, 0.0456809, 0.0524496, 0.0649047, 0.0876294, 0.130763, 0.21931, 0.414076", \
          "0.042521, 0.04614, 0.052976, 0.065514, 0.088493, 0.131916, 0.220058, 0.413058" \
          );
        }
      }
    }
  }
}
