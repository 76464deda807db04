/* grazespan_sky130_fd_sc_hd__mux2_1_tt_027C_1v62: written by `graze liberty sky130 tt_027C_1v62 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_027C_1v62") {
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
  nom_temperature : 27;
  nom_voltage : 1.62;
  operating_conditions ("tt_027C_1v62") {
    process : 1;
    temperature : 27;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_027C_1v62";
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
      capacitance : 0.00177474;
      rise_capacitance : 0.00177529;
      fall_capacitance : 0.00177419;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.0021607;
      rise_capacitance : 0.00216097;
      fall_capacitance : 0.00216043;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00405762;
      rise_capacitance : 0.00406103;
      fall_capacitance : 0.00405422;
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
          "0.11415, 0.121784, 0.136298, 0.163664, 0.216938, 0.326381, 0.558348, 1.05366", \
          "0.116622, 0.124253, 0.138769, 0.166143, 0.219421, 0.328875, 0.56084, 1.05615", \
          "0.122226, 0.129854, 0.144365, 0.171742, 0.225028, 0.334507, 0.566471, 1.06176", \
          "0.134793, 0.142421, 0.156916, 0.184235, 0.23748, 0.346997, 0.579026, 1.07435", \
          "0.163302, 0.170883, 0.185302, 0.212504, 0.265656, 0.375197, 0.6074, 1.10287", \
          "0.219682, 0.227066, 0.241982, 0.269684, 0.322994, 0.432515, 0.664808, 1.16049", \
          "0.302591, 0.310617, 0.326492, 0.35577, 0.410317, 0.520701, 0.753314, 1.24901", \
          "0.407995, 0.41827, 0.4367, 0.470707, 0.528474, 0.639096, 0.871693, 1.36847" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0380563, 0.044994, 0.0594128, 0.0902698, 0.158366, 0.309003, 0.636085, 1.33653", \
          "0.0380885, 0.0449793, 0.0594168, 0.090264, 0.158389, 0.309009, 0.636052, 1.33651", \
          "0.0381095, 0.0449962, 0.0594025, 0.0902828, 0.158366, 0.309001, 0.63606, 1.33649", \
          "0.038114, 0.0449612, 0.0594453, 0.090309, 0.158408, 0.309012, 0.636061, 1.33651", \
          "0.0382169, 0.045158, 0.0596077, 0.0904282, 0.158456, 0.309003, 0.636082, 1.33652", \
          "0.0414757, 0.0481753, 0.0622372, 0.0923297, 0.159309, 0.309185, 0.636073, 1.3365", \
          "0.0510073, 0.0570853, 0.069983, 0.0984666, 0.163526, 0.311681, 0.637011, 1.33649", \
          "0.072284, 0.078109, 0.089592, 0.114461, 0.173176, 0.315263, 0.638943, 1.33857" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.334344, 0.343027, 0.358303, 0.383528, 0.423877, 0.489061, 0.60061, 0.810711", \
          "0.33624, 0.344933, 0.360211, 0.385446, 0.425812, 0.491004, 0.602558, 0.812663", \
          "0.340228, 0.348912, 0.364186, 0.389436, 0.429808, 0.495019, 0.606555, 0.81668", \
          "0.350771, 0.359444, 0.374712, 0.399949, 0.440341, 0.505602, 0.617142, 0.827272", \
          "0.379632, 0.38829, 0.403545, 0.428748, 0.46906, 0.534165, 0.645764, 0.855899", \
          "0.452552, 0.461204, 0.476458, 0.501625, 0.541921, 0.607075, 0.718509, 0.928582", \
          "0.624749, 0.633397, 0.648605, 0.673766, 0.714028, 0.779236, 0.89085, 1.10082", \
          "0.966905, 0.977678, 0.996173, 1.02548, 1.07027, 1.13975, 1.25497, 1.46649" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0537005, 0.0585856, 0.0690622, 0.0891812, 0.123745, 0.18193, 0.293982, 0.538856", \
          "0.0536753, 0.0585645, 0.0690687, 0.0891967, 0.123742, 0.181916, 0.294009, 0.538861", \
          "0.0536954, 0.0585868, 0.0690452, 0.0892016, 0.123727, 0.181946, 0.294041, 0.538867", \
          "0.053717, 0.0586073, 0.0690867, 0.0892147, 0.123733, 0.181963, 0.294044, 0.538723", \
          "0.0537099, 0.0586114, 0.0690988, 0.0892394, 0.123785, 0.182002, 0.294077, 0.538843", \
          "0.053763, 0.0586677, 0.0691861, 0.0893272, 0.12391, 0.182122, 0.29414, 0.538889", \
          "0.054873, 0.060044, 0.070407, 0.090214, 0.124701, 0.182727, 0.294591, 0.539076", \
          "0.077793, 0.083359, 0.093824, 0.11343, 0.147481, 0.202916, 0.309009, 0.546466" \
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
          "0.11745, 0.125088, 0.139611, 0.166991, 0.220284, 0.329744, 0.561714, 1.057", \
          "0.119855, 0.12749, 0.142009, 0.169395, 0.22271, 0.332173, 0.564145, 1.05942", \
          "0.125317, 0.132955, 0.147473, 0.174854, 0.22817, 0.33767, 0.569638, 1.06491", \
          "0.137667, 0.1453, 0.159802, 0.187132, 0.240406, 0.349951, 0.581981, 1.07729", \
          "0.165906, 0.173499, 0.187929, 0.215151, 0.26831, 0.377868, 0.610084, 1.10553", \
          "0.22265, 0.229954, 0.244714, 0.27245, 0.325782, 0.435318, 0.667612, 1.16331", \
          "0.30589, 0.3139, 0.329275, 0.358581, 0.413233, 0.523841, 0.756568, 1.25225", \
          "0.412023, 0.422297, 0.440298, 0.473859, 0.531653, 0.642425, 0.87532, 1.37236" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0381646, 0.045037, 0.059452, 0.0902876, 0.158377, 0.309015, 0.636126, 1.33657", \
          "0.038171, 0.0450401, 0.0594572, 0.0902736, 0.158379, 0.309018, 0.636118, 1.33657", \
          "0.038191, 0.0450538, 0.0594226, 0.0902944, 0.158384, 0.309012, 0.636122, 1.33654", \
          "0.0381972, 0.0450412, 0.0594721, 0.0903169, 0.158396, 0.309014, 0.636115, 1.33657", \
          "0.0383059, 0.0452235, 0.0596067, 0.0904153, 0.158447, 0.309008, 0.636106, 1.33657", \
          "0.0416018, 0.0483613, 0.062415, 0.0924403, 0.159343, 0.309185, 0.636117, 1.33657", \
          "0.0510514, 0.0571029, 0.0700541, 0.0985495, 0.163794, 0.312083, 0.637191, 1.33655", \
          "0.072291, 0.077999, 0.089554, 0.11441, 0.173179, 0.315464, 0.639514, 1.33895" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.346872, 0.355569, 0.370862, 0.396122, 0.436491, 0.501706, 0.613238, 0.823438", \
          "0.348379, 0.357083, 0.372383, 0.397647, 0.438042, 0.503256, 0.614808, 0.824992", \
          "0.351679, 0.360389, 0.375685, 0.400952, 0.44136, 0.506592, 0.618152, 0.828342", \
          "0.361232, 0.369917, 0.385203, 0.41047, 0.450891, 0.516137, 0.627693, 0.837884", \
          "0.388946, 0.397614, 0.41288, 0.438098, 0.478447, 0.543562, 0.655156, 0.865357", \
          "0.460885, 0.469564, 0.484806, 0.510011, 0.550333, 0.615495, 0.726919, 0.937039", \
          "0.632527, 0.641157, 0.656393, 0.681546, 0.721847, 0.787056, 0.898687, 1.10873", \
          "0.975201, 0.985889, 1.00436, 1.03371, 1.07851, 1.14809, 1.26366, 1.47532" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0537454, 0.0585456, 0.0690222, 0.0892781, 0.124672, 0.183626, 0.295492, 0.539779", \
          "0.053741, 0.0585756, 0.0690286, 0.08929, 0.124668, 0.183576, 0.295539, 0.539778", \
          "0.0537679, 0.0585566, 0.0690436, 0.0892703, 0.12466, 0.183627, 0.295526, 0.539768", \
          "0.0537771, 0.058571, 0.0690295, 0.0892946, 0.124675, 0.183637, 0.295516, 0.539622", \
          "0.0537784, 0.0585867, 0.0690492, 0.0893352, 0.124707, 0.183606, 0.2956, 0.539774", \
          "0.0538425, 0.0586547, 0.0691407, 0.0894128, 0.124838, 0.183784, 0.295711, 0.539822", \
          "0.054715, 0.059933, 0.070235, 0.090259, 0.12561, 0.184441, 0.295949, 0.539924", \
          "0.077625, 0.083056, 0.093634, 0.113406, 0.148499, 0.205056, 0.311215, 0.547743" \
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
          "0.123791, 0.13086, 0.144523, 0.170904, 0.22357, 0.333066, 0.565255, 1.06077", \
          "0.126352, 0.133418, 0.147078, 0.173464, 0.226144, 0.335642, 0.567838, 1.06333", \
          "0.131895, 0.138962, 0.152627, 0.17901, 0.231698, 0.341217, 0.573418, 1.06891", \
          "0.143237, 0.150303, 0.163967, 0.190339, 0.243003, 0.352552, 0.584779, 1.08029", \
          "0.168045, 0.175091, 0.188712, 0.214997, 0.267586, 0.377156, 0.609506, 1.1051", \
          "0.218396, 0.22571, 0.239717, 0.266397, 0.319049, 0.428582, 0.661052, 1.15683", \
          "0.300901, 0.308868, 0.323796, 0.351491, 0.404978, 0.515235, 0.748097, 1.244", \
          "0.416954, 0.426591, 0.443922, 0.474254, 0.52944, 0.639606, 0.872634, 1.36969" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0350951, 0.0420252, 0.0566298, 0.0880189, 0.15727, 0.309016, 0.636133, 1.33655", \
          "0.0350692, 0.0420092, 0.0565706, 0.088001, 0.157276, 0.309017, 0.636129, 1.33651", \
          "0.03507, 0.0420522, 0.0566409, 0.0880354, 0.157254, 0.309014, 0.636105, 1.33651", \
          "0.0350804, 0.0420071, 0.0566573, 0.0880275, 0.157279, 0.309018, 0.636124, 1.33655", \
          "0.0350895, 0.0420313, 0.0566908, 0.0880952, 0.15729, 0.309017, 0.63613, 1.33654", \
          "0.0371098, 0.0439999, 0.0585173, 0.0894379, 0.157851, 0.309124, 0.636151, 1.33659", \
          "0.0419212, 0.0487434, 0.0628728, 0.0931967, 0.16071, 0.311059, 0.637018, 1.33662", \
          "0.05413, 0.060645, 0.073784, 0.102134, 0.166092, 0.313026, 0.63889, 1.33846" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.369611, 0.378286, 0.39356, 0.418771, 0.459132, 0.524316, 0.635845, 0.845913", \
          "0.37074, 0.379431, 0.39471, 0.419937, 0.460301, 0.525508, 0.637017, 0.847098", \
          "0.374967, 0.38366, 0.39894, 0.424175, 0.464567, 0.529771, 0.641322, 0.851398", \
          "0.386813, 0.395492, 0.410765, 0.436011, 0.476424, 0.541687, 0.653234, 0.863302", \
          "0.415765, 0.424419, 0.439684, 0.464887, 0.505211, 0.570404, 0.682034, 0.89214", \
          "0.482719, 0.491392, 0.506641, 0.531848, 0.572169, 0.637345, 0.748842, 0.958957", \
          "0.636278, 0.644941, 0.660168, 0.685351, 0.725668, 0.790905, 0.902529, 1.11264", \
          "0.940922, 0.9509, 0.968332, 0.996465, 1.04064, 1.1102, 1.22592, 1.43834" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0536689, 0.0583212, 0.0669866, 0.0828355, 0.11187, 0.167286, 0.280615, 0.530349", \
          "0.0537043, 0.0583346, 0.0669739, 0.0828306, 0.111872, 0.167281, 0.280602, 0.530221", \
          "0.0537032, 0.058323, 0.066998, 0.0828187, 0.111896, 0.167297, 0.280583, 0.530263", \
          "0.053717, 0.0583082, 0.0669961, 0.0828392, 0.111903, 0.167283, 0.280589, 0.530297", \
          "0.0537036, 0.0583603, 0.0670291, 0.0828414, 0.111961, 0.167339, 0.280614, 0.530295", \
          "0.0537674, 0.0584174, 0.0670751, 0.0829411, 0.112021, 0.167392, 0.280695, 0.530272", \
          "0.054056, 0.058692, 0.06742, 0.083242, 0.112366, 0.167716, 0.280778, 0.53029", \
          "0.065874, 0.070821, 0.079543, 0.095507, 0.124549, 0.179154, 0.29021, 0.535415" \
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
          "0.216386, 0.22348, 0.237162, 0.26353, 0.316116, 0.425515, 0.657762, 1.1534", \
          "0.21797, 0.225062, 0.238749, 0.265119, 0.317692, 0.427114, 0.659347, 1.15503", \
          "0.223244, 0.230349, 0.244028, 0.270403, 0.322975, 0.432405, 0.664631, 1.16029", \
          "0.238207, 0.245313, 0.259002, 0.28537, 0.337959, 0.447386, 0.679623, 1.17528", \
          "0.275186, 0.282286, 0.295966, 0.322331, 0.374881, 0.484297, 0.716542, 1.21216", \
          "0.358575, 0.365677, 0.379371, 0.405738, 0.458298, 0.567722, 0.799929, 1.29554", \
          "0.512147, 0.519261, 0.532969, 0.559223, 0.611764, 0.72121, 0.953446, 1.44898", \
          "0.769267, 0.776487, 0.790355, 0.816839, 0.869387, 0.978671, 1.21053, 1.7059" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0353739, 0.0423134, 0.0568686, 0.088221, 0.157338, 0.308989, 0.63605, 1.33645", \
          "0.0353625, 0.0423299, 0.0568844, 0.0882192, 0.157351, 0.309, 0.636058, 1.33652", \
          "0.0353674, 0.0422966, 0.0568488, 0.0881962, 0.157334, 0.308991, 0.636078, 1.33649", \
          "0.0353644, 0.0422994, 0.056898, 0.0881916, 0.157356, 0.309003, 0.636086, 1.33651", \
          "0.0353828, 0.0423045, 0.056941, 0.088191, 0.157351, 0.30898, 0.636094, 1.33648", \
          "0.0354253, 0.0423563, 0.056933, 0.0882886, 0.15736, 0.308986, 0.63611, 1.33652", \
          "0.035578, 0.042507, 0.057092, 0.088404, 0.157379, 0.309089, 0.636137, 1.33648", \
          "0.03647, 0.043365, 0.057892, 0.089112, 0.157805, 0.308688, 0.635494, 1.33633" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.35579, 0.364433, 0.379661, 0.404806, 0.445061, 0.51017, 0.62167, 0.831816", \
          "0.35969, 0.368349, 0.383587, 0.408756, 0.449031, 0.514153, 0.62566, 0.835836", \
          "0.367086, 0.375782, 0.391052, 0.416244, 0.456546, 0.521694, 0.633222, 0.843415", \
          "0.380773, 0.389452, 0.404739, 0.429961, 0.470308, 0.535487, 0.647028, 0.857242", \
          "0.404799, 0.413483, 0.428761, 0.453993, 0.494356, 0.559546, 0.671109, 0.881315", \
          "0.43958, 0.448247, 0.463532, 0.488764, 0.529124, 0.594307, 0.705865, 0.916075", \
          "0.489424, 0.497949, 0.512937, 0.537775, 0.577591, 0.642422, 0.753759, 0.963808", \
          "0.548155, 0.556776, 0.571923, 0.597037, 0.637139, 0.701928, 0.81282, 1.0215" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0537437, 0.0583765, 0.0670264, 0.0828766, 0.11195, 0.167304, 0.280502, 0.530178", \
          "0.053729, 0.0584032, 0.067061, 0.0828808, 0.111939, 0.167335, 0.280584, 0.530282", \
          "0.0537667, 0.0583983, 0.0670716, 0.0828986, 0.11198, 0.167361, 0.280643, 0.530286", \
          "0.0537889, 0.0584262, 0.0670905, 0.0829126, 0.111977, 0.167357, 0.280598, 0.530319", \
          "0.0538099, 0.0584224, 0.067082, 0.0829546, 0.11203, 0.167382, 0.280681, 0.530342", \
          "0.0538527, 0.0584925, 0.0671265, 0.0829936, 0.112089, 0.167465, 0.280645, 0.530363", \
          "0.052755, 0.05736, 0.065958, 0.081593, 0.110864, 0.16662, 0.280457, 0.530233", \
          "0.053409, 0.058055, 0.066774, 0.082592, 0.111592, 0.166737, 0.279222, 0.526839" \
          );
        }
      }
    }
  }
}
