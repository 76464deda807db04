/* grazespan_sky130_fd_sc_hd__mux2_1_tt_m40C_1v62: written by `graze liberty sky130 tt_m40C_1v62 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_m40C_1v62") {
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
      capacitance : 0.00174897;
      rise_capacitance : 0.00174904;
      fall_capacitance : 0.0017489;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00213524;
      rise_capacitance : 0.00213546;
      fall_capacitance : 0.00213501;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00399743;
      rise_capacitance : 0.00399988;
      fall_capacitance : 0.00399499;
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
          "0.112444, 0.120277, 0.135563, 0.165452, 0.225871, 0.352383, 0.62132, 1.19575", \
          "0.115068, 0.122902, 0.138182, 0.168083, 0.22852, 0.355041, 0.623972, 1.1984", \
          "0.121038, 0.128874, 0.144151, 0.174039, 0.234485, 0.361036, 0.629983, 1.20439", \
          "0.134425, 0.142252, 0.157506, 0.187329, 0.24772, 0.374324, 0.643344, 1.21782", \
          "0.164763, 0.17254, 0.187706, 0.217413, 0.277677, 0.404296, 0.673556, 1.24821", \
          "0.225489, 0.233546, 0.249091, 0.279077, 0.33931, 0.465852, 0.735183, 1.31009", \
          "0.321383, 0.330121, 0.346578, 0.377441, 0.438341, 0.56562, 0.834912, 1.40983", \
          "0.462781, 0.473568, 0.492723, 0.526243, 0.58823, 0.71483, 0.984573, 1.56016" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0377712, 0.045665, 0.062334, 0.098526, 0.178316, 0.352945, 0.728304, 1.53167", \
          "0.0377674, 0.0456383, 0.0623214, 0.0985131, 0.178327, 0.352945, 0.72831, 1.53166", \
          "0.0377677, 0.0456604, 0.0623566, 0.0985341, 0.178333, 0.352951, 0.728301, 1.53167", \
          "0.0377638, 0.0456679, 0.0623616, 0.0985391, 0.178346, 0.352942, 0.728311, 1.53167", \
          "0.0378536, 0.0457626, 0.0625074, 0.0986154, 0.178376, 0.352953, 0.728313, 1.53165", \
          "0.0400477, 0.0478278, 0.0643414, 0.0997865, 0.178795, 0.352923, 0.728315, 1.53166", \
          "0.0459951, 0.0533703, 0.0690374, 0.103565, 0.181597, 0.354524, 0.728865, 1.53164", \
          "0.061099, 0.067912, 0.081963, 0.11311, 0.18624, 0.356192, 0.730989, 1.53316" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.366774, 0.375023, 0.389469, 0.413247, 0.451109, 0.511998, 0.6153, 0.80758", \
          "0.368677, 0.376926, 0.391389, 0.415172, 0.453047, 0.513947, 0.617254, 0.809527", \
          "0.372896, 0.381165, 0.395605, 0.419421, 0.457298, 0.51821, 0.621517, 0.813799", \
          "0.384598, 0.39283, 0.407283, 0.431069, 0.468983, 0.529945, 0.633276, 0.825551", \
          "0.41695, 0.425175, 0.439595, 0.46334, 0.501174, 0.561969, 0.66537, 0.857635", \
          "0.4982, 0.506427, 0.520842, 0.544579, 0.582394, 0.643229, 0.746401, 0.938542", \
          "0.68879, 0.696993, 0.711394, 0.735079, 0.772873, 0.833769, 0.937137, 1.12913", \
          "1.10483, 1.11413, 1.13028, 1.15617, 1.19629, 1.25933, 1.36391, 1.55639" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0524471, 0.0567816, 0.0651918, 0.0824317, 0.115402, 0.171129, 0.272644, 0.490269", \
          "0.052464, 0.0567758, 0.0651889, 0.0824367, 0.115391, 0.171129, 0.272652, 0.490132", \
          "0.0524674, 0.0567661, 0.0651795, 0.0824318, 0.11538, 0.171117, 0.272684, 0.490271", \
          "0.0524845, 0.0567876, 0.0651984, 0.0824426, 0.115408, 0.171119, 0.272711, 0.490156", \
          "0.052498, 0.0567925, 0.0652082, 0.0824861, 0.115441, 0.171163, 0.272722, 0.490242", \
          "0.0525607, 0.0568313, 0.0653092, 0.082531, 0.115537, 0.171202, 0.272809, 0.49028", \
          "0.052665, 0.056952, 0.065623, 0.08291, 0.115842, 0.171434, 0.272854, 0.49035", \
          "0.068107, 0.072525, 0.081228, 0.097561, 0.128958, 0.183014, 0.280994, 0.493958" \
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
          "0.115463, 0.123303, 0.138581, 0.16848, 0.228927, 0.355452, 0.624381, 1.19881", \
          "0.118038, 0.125871, 0.141151, 0.171055, 0.231517, 0.358066, 0.626987, 1.2014", \
          "0.123887, 0.131715, 0.147, 0.176895, 0.23736, 0.363951, 0.632891, 1.20728", \
          "0.137077, 0.144906, 0.160171, 0.190002, 0.25041, 0.377047, 0.646081, 1.22053", \
          "0.167181, 0.174965, 0.190145, 0.219843, 0.280125, 0.406775, 0.676048, 1.25069", \
          "0.228037, 0.236114, 0.251708, 0.281715, 0.34197, 0.468516, 0.73787, 1.31279", \
          "0.324107, 0.332847, 0.349304, 0.380197, 0.441238, 0.568764, 0.838052, 1.413", \
          "0.466002, 0.476751, 0.495894, 0.529377, 0.591419, 0.718166, 0.988198, 1.56402" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0377802, 0.0456423, 0.0623325, 0.0985115, 0.178318, 0.352975, 0.728337, 1.53168", \
          "0.0377988, 0.0456791, 0.0623437, 0.0984958, 0.178325, 0.352967, 0.728347, 1.53172", \
          "0.0378025, 0.0456813, 0.0623598, 0.0985253, 0.17832, 0.352982, 0.728347, 1.53169", \
          "0.0377802, 0.0456963, 0.0623733, 0.0985142, 0.17831, 0.352973, 0.728328, 1.53167", \
          "0.0379071, 0.0457919, 0.0624768, 0.0986273, 0.178351, 0.352984, 0.72834, 1.53172", \
          "0.0401792, 0.0479667, 0.0644446, 0.0998926, 0.178823, 0.352971, 0.728334, 1.5317", \
          "0.0459928, 0.0533922, 0.0691231, 0.103775, 0.181956, 0.354801, 0.729012, 1.53171", \
          "0.061076, 0.067831, 0.081879, 0.113144, 0.186328, 0.356495, 0.731534, 1.53348" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.380803, 0.38906, 0.403539, 0.427338, 0.465244, 0.52616, 0.62947, 0.821859", \
          "0.382249, 0.390523, 0.405015, 0.428836, 0.466749, 0.527681, 0.630988, 0.823383", \
          "0.385712, 0.393988, 0.408451, 0.432293, 0.470214, 0.531169, 0.634474, 0.826871", \
          "0.396333, 0.40457, 0.419045, 0.442867, 0.48081, 0.541777, 0.645106, 0.837496", \
          "0.427473, 0.4357, 0.450142, 0.473912, 0.511773, 0.572629, 0.67599, 0.868377", \
          "0.507729, 0.515963, 0.530405, 0.554157, 0.592016, 0.652871, 0.756048, 0.948323", \
          "0.69764, 0.705878, 0.720262, 0.743973, 0.781799, 0.842724, 0.946115, 1.13818", \
          "1.11404, 1.12338, 1.13946, 1.16534, 1.20548, 1.26852, 1.37324, 1.56569" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0525279, 0.0568601, 0.065175, 0.0823979, 0.115745, 0.172343, 0.27423, 0.49117", \
          "0.052539, 0.0568481, 0.0651818, 0.0823872, 0.115734, 0.172364, 0.274232, 0.491271", \
          "0.0525481, 0.0568557, 0.0651751, 0.0823923, 0.115749, 0.172358, 0.274236, 0.491237", \
          "0.0525592, 0.0568691, 0.0651879, 0.0824009, 0.115749, 0.172355, 0.274269, 0.491266", \
          "0.052569, 0.0568893, 0.065229, 0.0824414, 0.115788, 0.172396, 0.274272, 0.491137", \
          "0.0526191, 0.0569175, 0.0652992, 0.0825465, 0.115859, 0.172481, 0.274373, 0.49127", \
          "0.052744, 0.057061, 0.065595, 0.082872, 0.11619, 0.172697, 0.2745, 0.491449", \
          "0.067872, 0.072394, 0.08101, 0.097293, 0.129232, 0.184293, 0.282699, 0.494987" \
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
          "0.119083, 0.1265, 0.141169, 0.170464, 0.230701, 0.357383, 0.626511, 1.20112", \
          "0.121826, 0.129237, 0.143913, 0.173207, 0.233454, 0.360158, 0.629281, 1.20387", \
          "0.127711, 0.135133, 0.149803, 0.179092, 0.239358, 0.366077, 0.635227, 1.2098", \
          "0.140067, 0.147479, 0.162144, 0.191423, 0.25165, 0.378404, 0.647602, 1.2222", \
          "0.167279, 0.174664, 0.189287, 0.218467, 0.278599, 0.405376, 0.674725, 1.24944", \
          "0.223445, 0.231047, 0.245959, 0.275367, 0.335409, 0.462119, 0.731603, 1.30656", \
          "0.320244, 0.328309, 0.343825, 0.373832, 0.434361, 0.561715, 0.831241, 1.40633", \
          "0.473319, 0.482529, 0.49959, 0.531122, 0.592121, 0.718941, 0.989038, 1.56483" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0355974, 0.0435272, 0.0604898, 0.0972679, 0.177982, 0.352981, 0.728326, 1.53171", \
          "0.0356197, 0.0435719, 0.0604762, 0.0972812, 0.177986, 0.352965, 0.72835, 1.53171", \
          "0.0356065, 0.043565, 0.0604696, 0.0972806, 0.177972, 0.352984, 0.728339, 1.53171", \
          "0.0356275, 0.0435799, 0.0604555, 0.0972597, 0.177996, 0.352975, 0.72835, 1.53171", \
          "0.0356473, 0.0435955, 0.0605212, 0.0973247, 0.178004, 0.352975, 0.728354, 1.53172", \
          "0.0371697, 0.0451528, 0.0619133, 0.0982391, 0.178304, 0.352995, 0.728342, 1.53172", \
          "0.0406622, 0.0484128, 0.064891, 0.100735, 0.180384, 0.354406, 0.728911, 1.53174", \
          "0.049301, 0.056694, 0.072118, 0.106077, 0.182961, 0.355592, 0.730719, 1.53305" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.403753, 0.411994, 0.426435, 0.450201, 0.488075, 0.548969, 0.652249, 0.844488", \
          "0.404896, 0.413147, 0.427608, 0.451381, 0.489266, 0.550181, 0.653443, 0.845712", \
          "0.4093, 0.417551, 0.432027, 0.455824, 0.493711, 0.554652, 0.657933, 0.850205", \
          "0.422283, 0.430524, 0.444981, 0.468778, 0.506723, 0.567691, 0.670985, 0.863255", \
          "0.455636, 0.463844, 0.478281, 0.502036, 0.539872, 0.600798, 0.704137, 0.896416", \
          "0.533144, 0.541364, 0.555793, 0.579545, 0.617394, 0.67827, 0.781539, 0.973808", \
          "0.710362, 0.71858, 0.732953, 0.756675, 0.794488, 0.855419, 0.958785, 1.15095", \
          "1.09352, 1.10245, 1.118, 1.14339, 1.18315, 1.24628, 1.35122, 1.54402" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0524732, 0.0567695, 0.0648567, 0.0795483, 0.106283, 0.156644, 0.25822, 0.480524", \
          "0.0524493, 0.0567761, 0.0648637, 0.0795608, 0.1063, 0.156631, 0.258222, 0.480488", \
          "0.0524705, 0.0567748, 0.0648441, 0.079546, 0.10629, 0.156644, 0.258204, 0.480471", \
          "0.0524829, 0.05677, 0.0648731, 0.0795587, 0.106309, 0.156642, 0.258216, 0.480428", \
          "0.0524994, 0.0568102, 0.0649013, 0.0795986, 0.106327, 0.156642, 0.258239, 0.480579", \
          "0.052532, 0.0568665, 0.0649136, 0.0796363, 0.106424, 0.156705, 0.258277, 0.480457", \
          "0.05259, 0.056983, 0.065134, 0.079881, 0.106646, 0.156909, 0.258367, 0.480583", \
          "0.059608, 0.063925, 0.072064, 0.086645, 0.113307, 0.16254, 0.262238, 0.482296" \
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
          "0.222411, 0.22984, 0.244516, 0.273747, 0.333849, 0.460437, 0.729621, 1.3044", \
          "0.224127, 0.231541, 0.246213, 0.275464, 0.335559, 0.462138, 0.731328, 1.30611", \
          "0.229981, 0.237405, 0.252086, 0.281319, 0.341421, 0.46801, 0.737192, 1.31198", \
          "0.246396, 0.253827, 0.268516, 0.297745, 0.357871, 0.484491, 0.75365, 1.32841", \
          "0.286605, 0.294045, 0.308712, 0.337931, 0.398013, 0.524634, 0.793835, 1.36856", \
          "0.378544, 0.385985, 0.400663, 0.429879, 0.489988, 0.616586, 0.885769, 1.46047", \
          "0.566392, 0.573856, 0.58857, 0.61777, 0.677851, 0.804496, 1.0737, 1.64836", \
          "0.907017, 0.914522, 0.929281, 0.958505, 1.01846, 1.14485, 1.41391, 1.98856" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0358978, 0.0438276, 0.0606849, 0.0974204, 0.178012, 0.352957, 0.728314, 1.53167", \
          "0.0358755, 0.0438245, 0.0606689, 0.0974043, 0.178033, 0.352947, 0.728294, 1.53167", \
          "0.0358866, 0.0438432, 0.0606926, 0.0974203, 0.178031, 0.352959, 0.728313, 1.53164", \
          "0.0358901, 0.0437826, 0.0607087, 0.097431, 0.178033, 0.352943, 0.728316, 1.53167", \
          "0.0358664, 0.0438408, 0.0607451, 0.0974181, 0.178037, 0.35296, 0.728315, 1.53167", \
          "0.0359035, 0.0438337, 0.0607886, 0.0974675, 0.178044, 0.352955, 0.728323, 1.53166", \
          "0.035993, 0.043927, 0.060886, 0.097574, 0.178099, 0.353007, 0.728361, 1.53169", \
          "0.036533, 0.044434, 0.061275, 0.097923, 0.178027, 0.3526, 0.728117, 1.53167" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.383597, 0.391806, 0.40619, 0.429868, 0.467645, 0.528475, 0.631763, 0.824148", \
          "0.387954, 0.396176, 0.410586, 0.43429, 0.472077, 0.532919, 0.636196, 0.828594", \
          "0.395949, 0.404192, 0.418641, 0.442382, 0.480214, 0.541057, 0.644356, 0.83675", \
          "0.410092, 0.418337, 0.4328, 0.456588, 0.494455, 0.555343, 0.658661, 0.851064", \
          "0.435663, 0.443896, 0.458351, 0.482142, 0.520025, 0.580933, 0.684273, 0.876681", \
          "0.475632, 0.483871, 0.498323, 0.522099, 0.559975, 0.620887, 0.724236, 0.916617", \
          "0.538837, 0.546911, 0.561064, 0.584603, 0.622272, 0.683072, 0.786314, 0.978599", \
          "0.635299, 0.643478, 0.657783, 0.681404, 0.719042, 0.779615, 0.882323, 1.07317" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0525447, 0.0568578, 0.0649347, 0.0796445, 0.106408, 0.156732, 0.258242, 0.480506", \
          "0.0525315, 0.0568482, 0.0649407, 0.0796493, 0.106388, 0.156673, 0.258161, 0.480517", \
          "0.0525364, 0.0568412, 0.0649482, 0.0796312, 0.106389, 0.156738, 0.258168, 0.480504", \
          "0.0525399, 0.0568707, 0.0649357, 0.0796592, 0.106411, 0.156724, 0.258233, 0.480498", \
          "0.0525692, 0.0568754, 0.0649807, 0.0796821, 0.10644, 0.156739, 0.258233, 0.480494", \
          "0.0526311, 0.0569258, 0.0650227, 0.0796996, 0.106468, 0.156752, 0.258307, 0.480628", \
          "0.051329, 0.055693, 0.063841, 0.078837, 0.105937, 0.156508, 0.258213, 0.480585", \
          "0.052094, 0.056384, 0.064542, 0.079244, 0.105958, 0.156033, 0.256766, 0.477478" \
          );
        }
      }
    }
  }
}
