/* grazespan_sky130_fd_sc_hd__mux2_1_tt_150C_1v62: written by `graze liberty sky130 tt_150C_1v62 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_150C_1v62") {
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
      capacitance : 0.00182115;
      rise_capacitance : 0.00182141;
      fall_capacitance : 0.00182089;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00220717;
      rise_capacitance : 0.00220723;
      fall_capacitance : 0.0022071;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00416458;
      rise_capacitance : 0.00416824;
      fall_capacitance : 0.00416093;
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
          "0.114858, 0.118353, 0.121663, 0.134567, 0.15847, 0.204851, 0.297178, 0.491893, 0.910713", \
          "0.117086, 0.12058, 0.123891, 0.136792, 0.160703, 0.20707, 0.299407, 0.494108, 0.912932", \
          "0.12209, 0.125586, 0.128895, 0.141801, 0.165703, 0.212033, 0.304375, 0.499072, 0.91788", \
          "0.133322, 0.136815, 0.140127, 0.153017, 0.176895, 0.223122, 0.315496, 0.510235, 0.92906", \
          "0.158965, 0.162435, 0.16573, 0.178559, 0.20234, 0.248232, 0.340621, 0.535476, 0.954396", \
          "0.207795, 0.211474, 0.214949, 0.228307, 0.252678, 0.298288, 0.38999, 0.584954, 1.00422", \
          "0.244235, 0.248237, 0.251995, 0.266215, 0.291494, 0.337949, 0.430513, 0.625488, 1.04473", \
          "0.270301, 0.274716, 0.278754, 0.293998, 0.320325, 0.367497, 0.460079, 0.655769, 1.07491", \
          "0.331869, 0.337482, 0.342812, 0.362445, 0.39444, 0.44627, 0.540459, 0.736038, 1.15587" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0402653, 0.0433489, 0.046336, 0.0585883, 0.0841586, 0.140272, 0.266422, 0.547599, 1.15938", \
          "0.040267, 0.0433112, 0.0463516, 0.0585968, 0.0841695, 0.14026, 0.266437, 0.547589, 1.15936", \
          "0.0402704, 0.0433776, 0.0462996, 0.0585939, 0.0841966, 0.140256, 0.266411, 0.54763, 1.15939", \
          "0.0402649, 0.043381, 0.0462961, 0.058614, 0.0842299, 0.140262, 0.266411, 0.547629, 1.15935", \
          "0.0404286, 0.043542, 0.0465632, 0.0588891, 0.0844874, 0.1404, 0.266478, 0.547634, 1.15941", \
          "0.0463466, 0.0493042, 0.0521978, 0.0638874, 0.0883029, 0.142661, 0.267169, 0.547603, 1.15942", \
          "0.0537765, 0.0568122, 0.0596022, 0.0707804, 0.0940237, 0.147, 0.269688, 0.548194, 1.15942", \
          "0.0604225, 0.0636414, 0.0665582, 0.0776229, 0.0999274, 0.150768, 0.272025, 0.549424, 1.15956", \
          "0.082497, 0.086681, 0.090493, 0.1038, 0.125925, 0.170895, 0.28173, 0.552825, 1.1619" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.298624, 0.303089, 0.307286, 0.323241, 0.350855, 0.396829, 0.473351, 0.608883, 0.8736", \
          "0.300286, 0.304753, 0.308963, 0.324916, 0.352535, 0.398516, 0.475048, 0.610578, 0.875304", \
          "0.303553, 0.308036, 0.312228, 0.328191, 0.355815, 0.401807, 0.478343, 0.61388, 0.878605", \
          "0.312029, 0.3165, 0.320696, 0.33665, 0.36426, 0.410242, 0.486793, 0.622342, 0.887059", \
          "0.335416, 0.339884, 0.34407, 0.360009, 0.387587, 0.433536, 0.510012, 0.645499, 0.910232", \
          "0.395869, 0.400336, 0.404531, 0.420454, 0.448022, 0.493904, 0.570378, 0.705855, 0.970572", \
          "0.467989, 0.472426, 0.476608, 0.492478, 0.519984, 0.565839, 0.642339, 0.777915, 1.0426", \
          "0.537616, 0.542193, 0.546488, 0.562699, 0.590534, 0.636682, 0.713398, 0.849097, 1.1138", \
          "0.773066, 0.778481, 0.783557, 0.802625, 0.834773, 0.886443, 0.969372, 1.11059, 1.37875" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0573356, 0.0609259, 0.0643351, 0.0772342, 0.0993566, 0.137277, 0.208088, 0.354927, 0.682292", \
          "0.0573471, 0.0609321, 0.0643255, 0.0772222, 0.0993434, 0.137243, 0.208118, 0.354943, 0.68234", \
          "0.0573537, 0.0609497, 0.0643137, 0.0772215, 0.0993466, 0.137274, 0.208123, 0.354948, 0.682278", \
          "0.0573561, 0.0609586, 0.0643601, 0.0772517, 0.0993785, 0.137289, 0.208131, 0.354945, 0.682347", \
          "0.0573644, 0.060974, 0.0643718, 0.0772793, 0.0994046, 0.137341, 0.208192, 0.35501, 0.682303", \
          "0.0574138, 0.0610321, 0.0644091, 0.0773434, 0.0995697, 0.137582, 0.208366, 0.355065, 0.682402", \
          "0.0584932, 0.0620735, 0.0654179, 0.0782834, 0.100379, 0.138325, 0.20883, 0.355402, 0.68251", \
          "0.06454, 0.06813, 0.071476, 0.084025, 0.105448, 0.142062, 0.211111, 0.356497, 0.682873", \
          "0.087601, 0.091572, 0.095267, 0.109085, 0.131274, 0.167491, 0.234332, 0.374794, 0.69299" \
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
          "0.118908, 0.122411, 0.125717, 0.13863, 0.162552, 0.208736, 0.301076, 0.495785, 0.914587", \
          "0.12106, 0.124548, 0.127871, 0.140779, 0.164707, 0.210867, 0.30323, 0.497924, 0.916738", \
          "0.125906, 0.129406, 0.132718, 0.145636, 0.169545, 0.215675, 0.308037, 0.502742, 0.921548", \
          "0.136921, 0.140424, 0.143737, 0.156639, 0.180531, 0.22651, 0.3189, 0.513653, 0.932461", \
          "0.162306, 0.165786, 0.169088, 0.181935, 0.20573, 0.25133, 0.343733, 0.538598, 0.95751", \
          "0.211384, 0.215062, 0.218536, 0.231936, 0.256368, 0.302013, 0.393727, 0.588711, 1.00802", \
          "0.248105, 0.252116, 0.255879, 0.270074, 0.295374, 0.341944, 0.434691, 0.629681, 1.04895", \
          "0.274421, 0.278821, 0.282909, 0.298107, 0.324434, 0.371665, 0.464458, 0.660342, 1.07947", \
          "0.33717, 0.342861, 0.348124, 0.367689, 0.399693, 0.451447, 0.545529, 0.740832, 1.16134" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0404717, 0.0435315, 0.0465227, 0.0587397, 0.0842721, 0.140305, 0.266454, 0.54769, 1.15946", \
          "0.0404773, 0.0435109, 0.0465366, 0.0587163, 0.0842741, 0.14032, 0.266442, 0.547682, 1.15943", \
          "0.0404765, 0.0434979, 0.0465337, 0.0587513, 0.0842388, 0.140329, 0.26645, 0.547665, 1.15942", \
          "0.0404664, 0.0435104, 0.0465501, 0.0587731, 0.0843027, 0.140326, 0.266444, 0.547681, 1.15942", \
          "0.0406565, 0.0437942, 0.0467757, 0.0590321, 0.0845394, 0.140485, 0.266473, 0.547698, 1.15942", \
          "0.0465384, 0.0495719, 0.052412, 0.0640823, 0.0885634, 0.142785, 0.267256, 0.547662, 1.15949", \
          "0.0539824, 0.0569781, 0.0598024, 0.0709803, 0.0942661, 0.147337, 0.269979, 0.548305, 1.15949", \
          "0.0606402, 0.0638351, 0.0667464, 0.0777598, 0.10001, 0.151001, 0.272413, 0.549737, 1.15963", \
          "0.082895, 0.087052, 0.090802, 0.104094, 0.126113, 0.170924, 0.281874, 0.553406, 1.16256" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.30862, 0.313092, 0.317296, 0.333257, 0.360872, 0.406842, 0.483341, 0.618825, 0.88361", \
          "0.309964, 0.314438, 0.318648, 0.334611, 0.36224, 0.408219, 0.484733, 0.620215, 0.885007", \
          "0.312671, 0.317143, 0.321345, 0.337314, 0.364941, 0.410936, 0.48745, 0.622941, 0.887728", \
          "0.320347, 0.324825, 0.329012, 0.344959, 0.372567, 0.418523, 0.495053, 0.630531, 0.895322", \
          "0.342691, 0.347156, 0.35135, 0.367285, 0.394871, 0.440806, 0.517253, 0.652679, 0.917483", \
          "0.402252, 0.40673, 0.410904, 0.426834, 0.454396, 0.500271, 0.576718, 0.712157, 0.976951", \
          "0.47399, 0.478466, 0.482631, 0.49851, 0.526004, 0.571855, 0.648322, 0.783851, 1.0486", \
          "0.543587, 0.548169, 0.552473, 0.568688, 0.596537, 0.642664, 0.719341, 0.855002, 1.11975", \
          "0.777857, 0.783309, 0.788415, 0.807518, 0.839737, 0.891473, 0.974509, 1.1161, 1.38486" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0572198, 0.060849, 0.0643152, 0.0775139, 0.100205, 0.138596, 0.209417, 0.356047, 0.682843", \
          "0.0572219, 0.0608497, 0.0643244, 0.0775356, 0.100198, 0.138575, 0.209394, 0.356027, 0.682965", \
          "0.0572376, 0.0608603, 0.0642907, 0.0775147, 0.10019, 0.138592, 0.209433, 0.355977, 0.682927", \
          "0.0572181, 0.0608586, 0.0643432, 0.0775505, 0.100235, 0.138596, 0.209435, 0.356046, 0.682952", \
          "0.0572436, 0.0609089, 0.0643546, 0.0775584, 0.100275, 0.13868, 0.209495, 0.356068, 0.682947", \
          "0.0572528, 0.0609305, 0.0643869, 0.0776185, 0.100421, 0.138848, 0.209669, 0.356165, 0.682901", \
          "0.0583891, 0.0619844, 0.0654151, 0.0785183, 0.101219, 0.139659, 0.210181, 0.356453, 0.68314", \
          "0.064626, 0.068291, 0.071724, 0.084564, 0.106553, 0.143609, 0.212515, 0.357591, 0.683484", \
          "0.087573, 0.091738, 0.095471, 0.109848, 0.132943, 0.169785, 0.23654, 0.37716, 0.694578" \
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
          "0.126846, 0.130341, 0.133653, 0.146561, 0.17048, 0.215914, 0.307626, 0.502493, 0.921557", \
          "0.129056, 0.13255, 0.135866, 0.148775, 0.172695, 0.218126, 0.30985, 0.50472, 0.92378", \
          "0.13387, 0.137371, 0.140679, 0.15359, 0.177516, 0.222949, 0.314685, 0.509558, 0.928589", \
          "0.143405, 0.146903, 0.150213, 0.163128, 0.187033, 0.232471, 0.324224, 0.519106, 0.938159", \
          "0.163922, 0.167405, 0.170714, 0.183574, 0.207413, 0.252784, 0.344563, 0.539524, 0.958621", \
          "0.203273, 0.206975, 0.210452, 0.223903, 0.248433, 0.294292, 0.386157, 0.581189, 1.00042", \
          "0.236002, 0.239938, 0.243659, 0.257796, 0.283185, 0.329944, 0.422771, 0.617968, 1.03723", \
          "0.261092, 0.265282, 0.269221, 0.284092, 0.310366, 0.357851, 0.45088, 0.64681, 1.06608", \
          "0.325206, 0.330506, 0.335446, 0.353783, 0.384469, 0.435967, 0.530728, 0.72655, 1.14703" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0362773, 0.0393188, 0.0422486, 0.0545859, 0.0804793, 0.137543, 0.265394, 0.547664, 1.1594", \
          "0.0362284, 0.0393203, 0.0422418, 0.0546057, 0.0804569, 0.13753, 0.265411, 0.547652, 1.15942", \
          "0.0362386, 0.0393205, 0.0422526, 0.0546243, 0.08047, 0.137536, 0.265413, 0.54767, 1.15939", \
          "0.0362987, 0.0393291, 0.0423044, 0.054628, 0.0804725, 0.137539, 0.265406, 0.547669, 1.15945", \
          "0.0363475, 0.0393665, 0.0423304, 0.0546707, 0.0805933, 0.137597, 0.26544, 0.547689, 1.15946", \
          "0.0392234, 0.042366, 0.045278, 0.0575661, 0.0830523, 0.139066, 0.265866, 0.547748, 1.15946", \
          "0.0427283, 0.0457762, 0.0488524, 0.0610778, 0.0863572, 0.141848, 0.267686, 0.548308, 1.15947", \
          "0.0462207, 0.049407, 0.0523733, 0.0646656, 0.0895614, 0.144037, 0.269209, 0.549317, 1.15973", \
          "0.060995, 0.06463, 0.067969, 0.08083, 0.104814, 0.155599, 0.274737, 0.551748, 1.16209" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.330627, 0.335094, 0.339288, 0.355221, 0.382819, 0.428783, 0.505302, 0.640779, 0.905428", \
          "0.33158, 0.336035, 0.340247, 0.356189, 0.383797, 0.429766, 0.506295, 0.641773, 0.906444", \
          "0.335187, 0.339668, 0.34386, 0.359816, 0.387443, 0.433427, 0.50995, 0.645437, 0.910099", \
          "0.344373, 0.348853, 0.353036, 0.368983, 0.396601, 0.442592, 0.51913, 0.654627, 0.919314", \
          "0.364985, 0.369447, 0.373638, 0.389581, 0.417171, 0.463131, 0.539613, 0.675113, 0.939842", \
          "0.413195, 0.417639, 0.421839, 0.43776, 0.465325, 0.511239, 0.58771, 0.723182, 0.987922", \
          "0.46943, 0.473883, 0.478061, 0.493977, 0.521473, 0.567361, 0.643894, 0.77947, 1.04418", \
          "0.5211, 0.52576, 0.530133, 0.546687, 0.575101, 0.621746, 0.698823, 0.834704, 1.09951", \
          "0.706019, 0.711259, 0.716232, 0.734896, 0.766834, 0.818899, 0.903021, 1.04585, 1.31556" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0538694, 0.0568026, 0.0595833, 0.0703346, 0.0900268, 0.126242, 0.196302, 0.3443, 0.676457", \
          "0.0538773, 0.0567892, 0.0595709, 0.0703581, 0.0900502, 0.12622, 0.196293, 0.344288, 0.676561", \
          "0.0538987, 0.0568061, 0.0595689, 0.0703358, 0.0900519, 0.126231, 0.196312, 0.344349, 0.67654", \
          "0.0539029, 0.0568109, 0.0596005, 0.0703703, 0.0900639, 0.12625, 0.196319, 0.344315, 0.676519", \
          "0.053895, 0.0568561, 0.0595915, 0.07037, 0.0901234, 0.1263, 0.19637, 0.344326, 0.676517", \
          "0.0539886, 0.0569069, 0.0596925, 0.0704684, 0.0902129, 0.126468, 0.196451, 0.344393, 0.676659", \
          "0.0543255, 0.0572583, 0.0600179, 0.0707851, 0.0905659, 0.126798, 0.19678, 0.344538, 0.676722", \
          "0.058516, 0.061566, 0.064321, 0.074956, 0.094328, 0.129572, 0.198582, 0.345515, 0.677074", \
          "0.071447, 0.074733, 0.077788, 0.089298, 0.110145, 0.147314, 0.216728, 0.36109, 0.686114" \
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
          "0.200131, 0.203643, 0.206962, 0.219891, 0.243789, 0.289153, 0.380821, 0.575704, 0.994818", \
          "0.201569, 0.205082, 0.208396, 0.221334, 0.245239, 0.290613, 0.382288, 0.577198, 0.996347", \
          "0.205921, 0.209438, 0.212761, 0.225692, 0.249603, 0.29498, 0.386658, 0.581574, 1.00073", \
          "0.218359, 0.221869, 0.225194, 0.238125, 0.262042, 0.307415, 0.39911, 0.594013, 1.01318", \
          "0.249461, 0.252968, 0.256293, 0.269229, 0.29314, 0.338513, 0.430169, 0.625079, 1.04423", \
          "0.310477, 0.314002, 0.317336, 0.330305, 0.354235, 0.399627, 0.491301, 0.686144, 1.10529", \
          "0.361262, 0.364789, 0.368119, 0.381084, 0.404925, 0.450284, 0.541976, 0.736835, 1.156", \
          "0.402347, 0.405893, 0.409253, 0.422274, 0.446267, 0.491561, 0.582925, 0.777769, 1.19693", \
          "0.539401, 0.54302, 0.54644, 0.559691, 0.583973, 0.629576, 0.721263, 0.91583, 1.33432" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0365342, 0.0396079, 0.0425309, 0.0548381, 0.0806726, 0.137622, 0.265365, 0.547546, 1.15928", \
          "0.0365655, 0.039615, 0.0424961, 0.0548697, 0.0806822, 0.137657, 0.265402, 0.54757, 1.15933", \
          "0.0365693, 0.0396118, 0.0425285, 0.0548166, 0.0806747, 0.137654, 0.265394, 0.547608, 1.15938", \
          "0.0365877, 0.0395563, 0.0426002, 0.0548938, 0.0806969, 0.137663, 0.265409, 0.54763, 1.1594", \
          "0.0365997, 0.0396269, 0.0425577, 0.0548951, 0.0807478, 0.137677, 0.265426, 0.547634, 1.1594", \
          "0.0367213, 0.039789, 0.0427313, 0.0550964, 0.0808569, 0.137711, 0.265457, 0.547655, 1.15942", \
          "0.0368438, 0.0399004, 0.0428156, 0.0551261, 0.0808833, 0.137702, 0.265525, 0.54765, 1.15942", \
          "0.037091, 0.0401622, 0.0431754, 0.0555251, 0.0812102, 0.137647, 0.265158, 0.547518, 1.15948", \
          "0.03825, 0.041358, 0.04428, 0.05662, 0.082295, 0.138631, 0.265543, 0.546966, 1.1586" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.32547, 0.329936, 0.334121, 0.350008, 0.377515, 0.423352, 0.499708, 0.635058, 0.899663", \
          "0.328953, 0.33342, 0.337608, 0.353521, 0.38104, 0.426886, 0.503256, 0.638622, 0.903242", \
          "0.335806, 0.340286, 0.344464, 0.360394, 0.387961, 0.433832, 0.510231, 0.64564, 0.910303", \
          "0.34872, 0.353193, 0.357384, 0.373328, 0.400926, 0.446848, 0.52329, 0.658748, 0.923482", \
          "0.370415, 0.374885, 0.37908, 0.395023, 0.422613, 0.468564, 0.545046, 0.680523, 0.94529", \
          "0.399028, 0.40349, 0.407675, 0.423614, 0.45122, 0.497178, 0.573661, 0.709138, 0.97393", \
          "0.419529, 0.423967, 0.428127, 0.444061, 0.471601, 0.517512, 0.593944, 0.729374, 0.994166", \
          "0.436632, 0.441059, 0.445192, 0.460949, 0.488211, 0.53359, 0.609271, 0.744352, 1.00901", \
          "0.47412, 0.478534, 0.482698, 0.498623, 0.52606, 0.571804, 0.647847, 0.782513, 1.04558" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0537892, 0.0567169, 0.0594879, 0.0702274, 0.0899103, 0.126077, 0.196094, 0.344002, 0.676239", \
          "0.0538258, 0.0567306, 0.0595202, 0.070272, 0.0899585, 0.126096, 0.196113, 0.344088, 0.676274", \
          "0.0538763, 0.0567885, 0.0595308, 0.0702947, 0.0900004, 0.126175, 0.196203, 0.344126, 0.67638", \
          "0.0539038, 0.0568376, 0.0596114, 0.0703773, 0.0900675, 0.126243, 0.196258, 0.344232, 0.676505", \
          "0.0539331, 0.056854, 0.0596322, 0.0703863, 0.0900914, 0.126292, 0.196312, 0.344332, 0.676615", \
          "0.053994, 0.0568862, 0.0597072, 0.0704486, 0.0901315, 0.126302, 0.196378, 0.344375, 0.676542", \
          "0.0532164, 0.0562134, 0.0590116, 0.0699561, 0.089816, 0.126147, 0.196238, 0.344357, 0.676697", \
          "0.0531121, 0.0560115, 0.058802, 0.0694839, 0.088995, 0.124902, 0.195062, 0.343579, 0.676379", \
          "0.053744, 0.056627, 0.059376, 0.070231, 0.08998, 0.126102, 0.195822, 0.342831, 0.67317" \
          );
        }
      }
    }
  }
}
