/* grazespan_sky130_fd_sc_hd__mux2_1_tt_125C_1v62: written by `graze liberty sky130 tt_125C_1v62 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_125C_1v62") {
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
  lu_table_template ("sky130_fd_sc_hd__mux2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
    index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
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
      capacitance : 0.00181183;
      rise_capacitance : 0.00181189;
      fall_capacitance : 0.00181177;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00219792;
      rise_capacitance : 0.0021981;
      fall_capacitance : 0.00219774;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00414523;
      rise_capacitance : 0.00414942;
      fall_capacitance : 0.00414105;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.114205, 0.117691, 0.120999, 0.133932, 0.158413, 0.205964, 0.300513, 0.500679, 0.931353", \
          "0.116473, 0.119964, 0.123274, 0.136207, 0.16067, 0.208232, 0.302791, 0.502934, 0.933625", \
          "0.121584, 0.125083, 0.128391, 0.141323, 0.165738, 0.213312, 0.307874, 0.508037, 0.93871", \
          "0.13307, 0.136561, 0.139865, 0.152791, 0.177088, 0.224639, 0.31923, 0.519423, 0.950138", \
          "0.15924, 0.162705, 0.166001, 0.178857, 0.202842, 0.250289, 0.344907, 0.545238, 0.976037", \
          "0.209358, 0.213029, 0.216479, 0.229839, 0.25439, 0.30079, 0.395542, 0.595886, 1.02683", \
          "0.247258, 0.251246, 0.254975, 0.269135, 0.294513, 0.341702, 0.43699, 0.637419, 1.06835", \
          "0.274674, 0.279044, 0.283083, 0.298209, 0.324545, 0.372329, 0.467778, 0.668927, 1.09975", \
          "0.34072, 0.346469, 0.351706, 0.371279, 0.403003, 0.454972, 0.552829, 0.753658, 1.18552" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0396901, 0.0427406, 0.0457576, 0.0581415, 0.0842856, 0.141911, 0.271506, 0.559558, 1.1851", \
          "0.0396885, 0.0427476, 0.0457524, 0.0581535, 0.0842847, 0.141912, 0.271487, 0.559553, 1.18514", \
          "0.0396909, 0.0427745, 0.0457452, 0.0581559, 0.0842928, 0.141911, 0.271474, 0.559572, 1.18514", \
          "0.03969, 0.0427716, 0.0457586, 0.0581888, 0.0843065, 0.141931, 0.271503, 0.559578, 1.18508", \
          "0.0398598, 0.0429538, 0.0460012, 0.0583867, 0.0845216, 0.142057, 0.271543, 0.559565, 1.18514", \
          "0.0454794, 0.0484089, 0.0512268, 0.0630459, 0.0880651, 0.143997, 0.272133, 0.559592, 1.18513", \
          "0.0528757, 0.0557041, 0.0583557, 0.0694236, 0.0932629, 0.147954, 0.274317, 0.560004, 1.18512", \
          "0.0597302, 0.0626472, 0.0653654, 0.0760193, 0.0987899, 0.151327, 0.276423, 0.561072, 1.18525", \
          "0.082747, 0.086606, 0.090096, 0.102315, 0.123718, 0.169845, 0.284875, 0.564093, 1.18761" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.305889, 0.310445, 0.314691, 0.330776, 0.358343, 0.403824, 0.479032, 0.61159, 0.869579", \
          "0.307612, 0.312169, 0.316423, 0.332517, 0.360087, 0.405581, 0.480797, 0.613361, 0.871354", \
          "0.311048, 0.315581, 0.319844, 0.335936, 0.363514, 0.409027, 0.484237, 0.616804, 0.874798", \
          "0.319931, 0.324464, 0.328728, 0.344787, 0.372361, 0.417865, 0.49311, 0.625694, 0.883695", \
          "0.344352, 0.348903, 0.353146, 0.3692, 0.396755, 0.442207, 0.517353, 0.649864, 0.907894", \
          "0.407152, 0.411693, 0.415954, 0.431994, 0.459524, 0.504925, 0.580085, 0.712568, 0.970508", \
          "0.48184, 0.486397, 0.49062, 0.506641, 0.534109, 0.579478, 0.654664, 0.787268, 1.04523", \
          "0.555565, 0.560172, 0.564442, 0.580646, 0.608303, 0.653815, 0.729121, 0.861803, 1.11977", \
          "0.809716, 0.815382, 0.820633, 0.839929, 0.87222, 0.923487, 1.00488, 1.1428, 1.4039" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0564152, 0.0600052, 0.0634183, 0.0765236, 0.0988938, 0.136342, 0.204868, 0.346608, 0.662764", \
          "0.0564226, 0.0600118, 0.0633838, 0.0765006, 0.0988723, 0.136336, 0.204855, 0.34662, 0.662693", \
          "0.0564078, 0.0600114, 0.0634224, 0.0765127, 0.0989063, 0.136342, 0.204836, 0.346638, 0.662715", \
          "0.0564372, 0.0599961, 0.0634074, 0.0765244, 0.0989079, 0.136349, 0.204846, 0.346582, 0.662763", \
          "0.0564447, 0.0600328, 0.063451, 0.0765252, 0.0989287, 0.136389, 0.204919, 0.346623, 0.662647", \
          "0.0564989, 0.0600874, 0.0635077, 0.0766145, 0.0991064, 0.136597, 0.205081, 0.346753, 0.662782", \
          "0.0570886, 0.0606846, 0.0641057, 0.0771947, 0.0996516, 0.137087, 0.205421, 0.346964, 0.66287", \
          "0.062556, 0.066111, 0.069381, 0.082153, 0.103776, 0.140186, 0.207226, 0.3479, 0.66316", \
          "0.085284, 0.089291, 0.093183, 0.107586, 0.130821, 0.166819, 0.230714, 0.36577, 0.672682" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.118154, 0.121644, 0.124948, 0.137888, 0.162194, 0.209775, 0.304343, 0.504499, 0.93519", \
          "0.120351, 0.123843, 0.127158, 0.140094, 0.164368, 0.211971, 0.30655, 0.506696, 0.93738", \
          "0.125308, 0.128814, 0.132123, 0.14506, 0.169284, 0.216888, 0.311483, 0.511647, 0.942303", \
          "0.136579, 0.140075, 0.14339, 0.156316, 0.180412, 0.227975, 0.322602, 0.522803, 0.95348", \
          "0.162499, 0.165978, 0.169273, 0.182149, 0.206149, 0.253348, 0.347984, 0.548319, 0.979094", \
          "0.212875, 0.216542, 0.22001, 0.233402, 0.25801, 0.304435, 0.398753, 0.599119, 1.03022", \
          "0.251046, 0.255057, 0.258771, 0.272919, 0.298327, 0.345636, 0.440699, 0.641184, 1.07235", \
          "0.278792, 0.283152, 0.287168, 0.302255, 0.328584, 0.376457, 0.47156, 0.672913, 1.10402", \
          "0.345961, 0.351678, 0.357003, 0.376431, 0.408177, 0.460051, 0.556938, 0.758038, 1.19027" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.039843, 0.0429407, 0.0459224, 0.0582509, 0.0843848, 0.141958, 0.271517, 0.559611, 1.18521", \
          "0.0398505, 0.0429266, 0.0458644, 0.0582351, 0.0843753, 0.141941, 0.271493, 0.559636, 1.1852", \
          "0.0398483, 0.0429135, 0.0458962, 0.0582515, 0.0843902, 0.14195, 0.271493, 0.559627, 1.18514", \
          "0.0398719, 0.042952, 0.0459223, 0.0582735, 0.084405, 0.141973, 0.27152, 0.559625, 1.1852", \
          "0.0400593, 0.0431689, 0.04618, 0.0585228, 0.0846277, 0.14209, 0.271552, 0.559614, 1.18516", \
          "0.0457022, 0.0485815, 0.0514523, 0.0632604, 0.0882366, 0.144069, 0.272164, 0.5596, 1.18522", \
          "0.0531044, 0.0559011, 0.0586097, 0.0695496, 0.0934879, 0.148296, 0.2746, 0.560067, 1.1852", \
          "0.0599391, 0.0628793, 0.0655981, 0.0762369, 0.0988687, 0.151572, 0.276808, 0.561369, 1.18526", \
          "0.08311, 0.086992, 0.090468, 0.102543, 0.123844, 0.169806, 0.284973, 0.564574, 1.18806" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.316225, 0.320776, 0.325041, 0.341123, 0.368693, 0.414174, 0.48936, 0.621874, 0.879929", \
          "0.317615, 0.322174, 0.326437, 0.342533, 0.370112, 0.4156, 0.490798, 0.623317, 0.881369", \
          "0.320457, 0.325011, 0.329266, 0.345351, 0.372947, 0.418438, 0.493649, 0.62618, 0.88424", \
          "0.328508, 0.333041, 0.337298, 0.35337, 0.38093, 0.4264, 0.501613, 0.634158, 0.892202", \
          "0.351853, 0.356398, 0.360644, 0.376706, 0.404248, 0.449693, 0.524818, 0.657314, 0.915383", \
          "0.413726, 0.418258, 0.422528, 0.438564, 0.466083, 0.511482, 0.586608, 0.719078, 0.977109", \
          "0.488035, 0.492551, 0.496792, 0.512836, 0.540287, 0.585641, 0.660789, 0.793357, 1.05136", \
          "0.56167, 0.566272, 0.570568, 0.586777, 0.614398, 0.659888, 0.735171, 0.867814, 1.12583", \
          "0.814858, 0.820461, 0.825667, 0.845081, 0.877423, 0.928769, 1.01027, 1.14858, 1.41018" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0562521, 0.0598404, 0.063272, 0.0766433, 0.0996376, 0.137706, 0.206305, 0.347746, 0.663424", \
          "0.0562552, 0.0598551, 0.0632785, 0.0766445, 0.0996457, 0.137732, 0.20632, 0.347762, 0.66339", \
          "0.0562354, 0.0598479, 0.0632974, 0.0766398, 0.0996594, 0.137717, 0.206279, 0.347779, 0.663437", \
          "0.0562808, 0.0598483, 0.0632739, 0.0766398, 0.0996537, 0.137733, 0.206339, 0.347717, 0.663434", \
          "0.0562805, 0.0598653, 0.063329, 0.0766828, 0.0996976, 0.137772, 0.206373, 0.347762, 0.663388", \
          "0.0563377, 0.0599063, 0.0633936, 0.0767264, 0.0998086, 0.13797, 0.206518, 0.347917, 0.663445", \
          "0.0568868, 0.0604793, 0.06394, 0.0773066, 0.100364, 0.138474, 0.206985, 0.348033, 0.663545", \
          "0.062569, 0.066108, 0.069458, 0.082394, 0.104722, 0.141605, 0.208808, 0.349099, 0.663834", \
          "0.085222, 0.089359, 0.09319, 0.107951, 0.132018, 0.16902, 0.233298, 0.368066, 0.674279" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.125982, 0.129473, 0.132781, 0.145719, 0.169839, 0.216084, 0.310181, 0.51053, 0.941466", \
          "0.128255, 0.131751, 0.13506, 0.147998, 0.172123, 0.218374, 0.312483, 0.512822, 0.943748", \
          "0.133233, 0.136723, 0.140036, 0.152976, 0.177088, 0.22336, 0.317472, 0.517823, 0.948744", \
          "0.143134, 0.146628, 0.149942, 0.162876, 0.186986, 0.233242, 0.327375, 0.527744, 0.958667", \
          "0.164477, 0.167964, 0.171262, 0.184154, 0.208192, 0.254388, 0.348551, 0.548999, 0.979977", \
          "0.20589, 0.209578, 0.213047, 0.226486, 0.251177, 0.297774, 0.392004, 0.592534, 1.02364", \
          "0.240797, 0.244726, 0.248397, 0.262517, 0.288001, 0.335469, 0.430586, 0.631233, 1.06241", \
          "0.267866, 0.272051, 0.275937, 0.290768, 0.317082, 0.365192, 0.460457, 0.661821, 1.09299", \
          "0.338945, 0.344258, 0.349188, 0.367419, 0.397994, 0.449768, 0.546368, 0.7476, 1.18002" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0356529, 0.0387183, 0.0416972, 0.0542404, 0.0807769, 0.13945, 0.270716, 0.559609, 1.18519", \
          "0.0356621, 0.0387362, 0.0417062, 0.054267, 0.0807742, 0.13945, 0.270713, 0.559613, 1.18519", \
          "0.0356692, 0.0387214, 0.0417377, 0.0542389, 0.0807683, 0.139425, 0.270708, 0.559631, 1.18516", \
          "0.0356188, 0.038746, 0.0417026, 0.0542331, 0.0807695, 0.139471, 0.270718, 0.559623, 1.18519", \
          "0.0356554, 0.0387389, 0.0417714, 0.0543906, 0.0808557, 0.139507, 0.270707, 0.559633, 1.1852", \
          "0.0384046, 0.0415602, 0.0445587, 0.0570523, 0.083118, 0.140795, 0.271088, 0.559687, 1.18522", \
          "0.0417516, 0.0448575, 0.0478505, 0.0602883, 0.0861497, 0.143383, 0.272714, 0.560149, 1.1852", \
          "0.0452169, 0.0482783, 0.0513646, 0.063651, 0.08906, 0.145251, 0.274129, 0.561097, 1.18543", \
          "0.060122, 0.063611, 0.066884, 0.079442, 0.103457, 0.155678, 0.278752, 0.563142, 1.18768" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.338789, 0.343342, 0.347589, 0.363658, 0.391213, 0.436695, 0.511898, 0.644418, 0.902373", \
          "0.339785, 0.344322, 0.348577, 0.364656, 0.392231, 0.437713, 0.512927, 0.645449, 0.903413", \
          "0.343544, 0.348086, 0.352347, 0.368427, 0.396003, 0.441514, 0.516734, 0.649258, 0.907227", \
          "0.353338, 0.357888, 0.362144, 0.378215, 0.405788, 0.451301, 0.52655, 0.659072, 0.917034", \
          "0.375731, 0.380281, 0.384517, 0.400584, 0.428144, 0.47361, 0.548771, 0.681329, 0.939334", \
          "0.427667, 0.432222, 0.436465, 0.452507, 0.480035, 0.525466, 0.600637, 0.733148, 0.99115", \
          "0.48782, 0.492321, 0.496568, 0.512609, 0.540086, 0.585489, 0.660702, 0.793302, 1.05129", \
          "0.544835, 0.549542, 0.553973, 0.570446, 0.598454, 0.644286, 0.719826, 0.85261, 1.11066", \
          "0.747676, 0.753061, 0.758038, 0.776929, 0.808669, 0.860108, 0.942509, 1.0819, 1.34448" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0539671, 0.0568406, 0.0595315, 0.0701131, 0.0892776, 0.124388, 0.192247, 0.335394, 0.656518", \
          "0.0539484, 0.0568329, 0.0595423, 0.0700855, 0.0892891, 0.124402, 0.192272, 0.335411, 0.656509", \
          "0.0539483, 0.0568591, 0.0595774, 0.0701309, 0.0892744, 0.124375, 0.19223, 0.335359, 0.656602", \
          "0.0539866, 0.0568495, 0.0595544, 0.0701024, 0.0892896, 0.124407, 0.192214, 0.335414, 0.656595", \
          "0.0539977, 0.0568595, 0.0595751, 0.0701317, 0.0893168, 0.124411, 0.192308, 0.335425, 0.656651", \
          "0.0540089, 0.0568947, 0.059666, 0.0702292, 0.0893872, 0.124557, 0.192454, 0.335509, 0.656706", \
          "0.0541689, 0.0571114, 0.0598498, 0.0703867, 0.089669, 0.124859, 0.192584, 0.335633, 0.656662", \
          "0.057738, 0.0605, 0.063266, 0.07351, 0.092236, 0.126615, 0.193726, 0.336225, 0.656967", \
          "0.070666, 0.073882, 0.076747, 0.088166, 0.108401, 0.144257, 0.211375, 0.350897, 0.665344" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.202037, 0.205535, 0.208853, 0.22181, 0.245914, 0.292102, 0.386137, 0.586514, 1.01751", \
          "0.203513, 0.207019, 0.21034, 0.223294, 0.247408, 0.2936, 0.38765, 0.588042, 1.01907", \
          "0.208058, 0.211557, 0.214877, 0.227836, 0.251949, 0.298149, 0.392211, 0.592599, 1.02365", \
          "0.220932, 0.224437, 0.227757, 0.240726, 0.264828, 0.311048, 0.405095, 0.605499, 1.03652", \
          "0.253107, 0.256617, 0.259937, 0.2729, 0.297006, 0.343211, 0.437237, 0.637626, 1.06863", \
          "0.318461, 0.321973, 0.325307, 0.338287, 0.36242, 0.408623, 0.502661, 0.703021, 1.13403", \
          "0.374155, 0.37767, 0.380996, 0.393979, 0.418033, 0.46425, 0.558309, 0.758655, 1.18966", \
          "0.419638, 0.423177, 0.42653, 0.439572, 0.463747, 0.509837, 0.603642, 0.803992, 1.235", \
          "0.571414, 0.57502, 0.578429, 0.591694, 0.616147, 0.662545, 0.756561, 0.956599, 1.38709" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.035924, 0.0389434, 0.0419517, 0.0544974, 0.0809399, 0.139529, 0.270659, 0.559494, 1.18503", \
          "0.0359357, 0.03899, 0.0420201, 0.0544731, 0.0809699, 0.139553, 0.270695, 0.559532, 1.18509", \
          "0.0359136, 0.0390212, 0.0419825, 0.0545321, 0.0809574, 0.139543, 0.27068, 0.55954, 1.18511", \
          "0.0358574, 0.0389402, 0.0419737, 0.0545399, 0.0809932, 0.139562, 0.270708, 0.559562, 1.18513", \
          "0.0359184, 0.0390088, 0.0419886, 0.0545583, 0.0809946, 0.139554, 0.27072, 0.559589, 1.18514", \
          "0.0360505, 0.0391366, 0.0420938, 0.0546507, 0.0811006, 0.139604, 0.270742, 0.559568, 1.18515", \
          "0.0361137, 0.0392145, 0.0421585, 0.0547061, 0.0811424, 0.139673, 0.27081, 0.55962, 1.18513", \
          "0.0364155, 0.0395536, 0.0424977, 0.0550144, 0.0814812, 0.139483, 0.270498, 0.559555, 1.18515", \
          "0.037605, 0.040699, 0.043638, 0.056187, 0.082468, 0.140464, 0.270724, 0.558804, 1.18454" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.332016, 0.336558, 0.340795, 0.356818, 0.384276, 0.429617, 0.504647, 0.637029, 0.894916", \
          "0.335655, 0.340193, 0.344434, 0.36047, 0.387957, 0.433308, 0.50837, 0.64078, 0.898679", \
          "0.342623, 0.34716, 0.351412, 0.367472, 0.394987, 0.440381, 0.515478, 0.647939, 0.905899", \
          "0.355698, 0.360237, 0.364487, 0.38056, 0.408116, 0.453547, 0.528693, 0.661194, 0.91921", \
          "0.377997, 0.382551, 0.386799, 0.402859, 0.430413, 0.475872, 0.551045, 0.683563, 0.941626", \
          "0.407952, 0.412502, 0.416751, 0.432814, 0.460381, 0.505838, 0.581011, 0.713523, 0.971589", \
          "0.429625, 0.434165, 0.438406, 0.454457, 0.481992, 0.527407, 0.602562, 0.735027, 0.993103", \
          "0.447794, 0.452267, 0.456502, 0.472325, 0.499541, 0.544392, 0.618832, 0.750993, 1.00895", \
          "0.488307, 0.492806, 0.49708, 0.513051, 0.540504, 0.585698, 0.660419, 0.792127, 1.04847" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.053869, 0.0567409, 0.0594347, 0.0699931, 0.0891505, 0.124219, 0.19202, 0.335089, 0.656153", \
          "0.0538975, 0.0567752, 0.0595089, 0.0700029, 0.0891712, 0.12425, 0.192092, 0.335158, 0.656329", \
          "0.0539376, 0.0568014, 0.0595552, 0.0701034, 0.0892469, 0.124327, 0.192133, 0.335217, 0.656464", \
          "0.0539969, 0.0568446, 0.0595708, 0.0701506, 0.0892889, 0.124408, 0.19217, 0.335325, 0.656563", \
          "0.0540132, 0.0568773, 0.0596275, 0.0701613, 0.0893387, 0.124417, 0.192269, 0.335415, 0.656658", \
          "0.05404, 0.0569476, 0.0596348, 0.0702211, 0.0893911, 0.124442, 0.192304, 0.33536, 0.65669", \
          "0.0534548, 0.0564036, 0.0592038, 0.069889, 0.0891897, 0.124433, 0.192284, 0.335491, 0.656607", \
          "0.0531856, 0.056008, 0.0587439, 0.069197, 0.088169, 0.123026, 0.191076, 0.334818, 0.656507", \
          "0.053768, 0.056613, 0.059369, 0.069937, 0.089114, 0.124056, 0.191841, 0.333688, 0.652926" \
          );
        }
      }
    }
  }
}
