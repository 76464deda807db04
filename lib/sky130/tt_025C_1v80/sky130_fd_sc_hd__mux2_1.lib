/* grazespan_sky130_fd_sc_hd__mux2_1_tt_025C_1v80: written by `graze liberty sky130 tt_025C_1v80 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_025C_1v80") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__mux2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
    index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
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
      capacitance : 0.00180042;
      rise_capacitance : 0.00180038;
      fall_capacitance : 0.00180045;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00218595;
      rise_capacitance : 0.00218603;
      fall_capacitance : 0.00218587;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00411574;
      rise_capacitance : 0.00411823;
      fall_capacitance : 0.00411326;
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
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0908312, 0.0937784, 0.0965916, 0.102436, 0.108185, 0.130508, 0.17371, 0.262279, 0.451465, 0.85881", \
          "0.093078, 0.0960254, 0.0988355, 0.104665, 0.110413, 0.132742, 0.175951, 0.264522, 0.453714, 0.861044", \
          "0.0981041, 0.101051, 0.103864, 0.109664, 0.115411, 0.137728, 0.180938, 0.269533, 0.458724, 0.866054", \
          "0.109394, 0.112347, 0.11516, 0.120893, 0.126629, 0.148882, 0.192055, 0.280679, 0.46994, 0.87729", \
          "0.134897, 0.137829, 0.140624, 0.146326, 0.151701, 0.173822, 0.216916, 0.305567, 0.49498, 0.902488", \
          "0.17616, 0.179292, 0.18226, 0.188247, 0.193856, 0.215923, 0.259741, 0.348544, 0.537967, 0.945613", \
          "0.205042, 0.208447, 0.21164, 0.218014, 0.223877, 0.246332, 0.290672, 0.38004, 0.569738, 0.977387", \
          "0.224406, 0.228146, 0.231585, 0.238394, 0.244599, 0.26768, 0.312714, 0.40206, 0.592229, 0.999911", \
          "0.258613, 0.263605, 0.268157, 0.276986, 0.284849, 0.31233, 0.361439, 0.452053, 0.641376, 1.04964" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0309806, 0.033747, 0.0364641, 0.0423199, 0.0480467, 0.072664, 0.127508, 0.249965, 0.519317, 1.1017", \
          "0.030975, 0.0337428, 0.0364816, 0.042285, 0.0480436, 0.0726755, 0.127508, 0.249976, 0.519319, 1.10162", \
          "0.0309567, 0.0337544, 0.0365104, 0.0422948, 0.04803, 0.0727164, 0.127486, 0.249952, 0.519311, 1.1017", \
          "0.0309783, 0.033761, 0.0365066, 0.0423367, 0.0481011, 0.0727298, 0.127531, 0.249958, 0.519331, 1.10168", \
          "0.0314294, 0.0341968, 0.0369079, 0.0427296, 0.0484456, 0.0730088, 0.127631, 0.250016, 0.519319, 1.1017", \
          "0.0363543, 0.038929, 0.0414739, 0.0470093, 0.0523564, 0.0762407, 0.129694, 0.250738, 0.519321, 1.10172", \
          "0.0421511, 0.0445631, 0.0469597, 0.0520871, 0.0572383, 0.079917, 0.132011, 0.252259, 0.520009, 1.10172", \
          "0.0476049, 0.0499937, 0.0523716, 0.0573459, 0.0621545, 0.0838011, 0.134221, 0.25328, 0.520662, 1.102", \
          "0.066336, 0.069311, 0.072177, 0.077826, 0.082943, 0.10281, 0.147344, 0.258052, 0.521877, 1.10379" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.263693, 0.267589, 0.27123, 0.27834, 0.28471, 0.307292, 0.343851, 0.403566, 0.507646, 0.707802", \
          "0.265238, 0.269141, 0.272779, 0.279886, 0.28627, 0.308865, 0.345434, 0.405156, 0.509244, 0.709392", \
          "0.268731, 0.272643, 0.276263, 0.283374, 0.289758, 0.312356, 0.348926, 0.408654, 0.512747, 0.712901", \
          "0.278556, 0.282459, 0.286071, 0.293178, 0.29956, 0.322138, 0.358711, 0.418459, 0.522555, 0.722723", \
          "0.305951, 0.309848, 0.313466, 0.320579, 0.326935, 0.349493, 0.386013, 0.445673, 0.549751, 0.749949", \
          "0.375134, 0.379047, 0.382662, 0.389744, 0.396109, 0.418642, 0.45514, 0.514799, 0.618803, 0.819073", \
          "0.456099, 0.459979, 0.463588, 0.470665, 0.477021, 0.499529, 0.536008, 0.595716, 0.699828, 0.899948", \
          "0.534495, 0.538546, 0.542346, 0.549705, 0.556258, 0.579152, 0.616011, 0.675929, 0.780177, 0.980324", \
          "0.810514, 0.815714, 0.820443, 0.829819, 0.837977, 0.86647, 0.909705, 0.97573, 1.08487, 1.2882" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0453995, 0.0476574, 0.0497634, 0.0543731, 0.0591548, 0.0774092, 0.108176, 0.161614, 0.26859, 0.505439", \
          "0.0453808, 0.0476502, 0.0497731, 0.0543652, 0.0591545, 0.0774136, 0.108166, 0.161604, 0.268565, 0.505465", \
          "0.0453809, 0.0476356, 0.0497494, 0.0544004, 0.059153, 0.0774162, 0.108187, 0.161622, 0.268613, 0.505432", \
          "0.04542, 0.0476744, 0.0497782, 0.0543984, 0.0591673, 0.0774021, 0.108183, 0.161582, 0.268554, 0.505532", \
          "0.04544, 0.0476978, 0.0497904, 0.054421, 0.0591652, 0.0774757, 0.108215, 0.161637, 0.268597, 0.505595", \
          "0.0454882, 0.0477085, 0.0498018, 0.0544995, 0.059299, 0.0775824, 0.108362, 0.161767, 0.268731, 0.505524", \
          "0.0456348, 0.0480497, 0.0504663, 0.0554546, 0.0601477, 0.078311, 0.108993, 0.162321, 0.269074, 0.50573", \
          "0.050948, 0.05355, 0.055959, 0.060823, 0.065534, 0.083143, 0.112928, 0.164817, 0.270409, 0.506118", \
          "0.070497, 0.073603, 0.076434, 0.082188, 0.087422, 0.107571, 0.139229, 0.189341, 0.28873, 0.516852" \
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
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0937287, 0.0966769, 0.0994964, 0.10524, 0.110997, 0.13334, 0.176558, 0.265142, 0.454342, 0.861665", \
          "0.0959116, 0.0988584, 0.101669, 0.10741, 0.113158, 0.135501, 0.17874, 0.267331, 0.456528, 0.863844", \
          "0.100821, 0.103772, 0.106584, 0.11232, 0.11803, 0.140359, 0.183605, 0.272214, 0.461414, 0.868733", \
          "0.111943, 0.114893, 0.117708, 0.123437, 0.129062, 0.151341, 0.194535, 0.283179, 0.472445, 0.879795", \
          "0.137348, 0.140279, 0.143078, 0.14878, 0.154154, 0.176141, 0.219252, 0.307926, 0.497347, 0.904827", \
          "0.178883, 0.182027, 0.184994, 0.190994, 0.196599, 0.21849, 0.262325, 0.351159, 0.540581, 0.948249", \
          "0.20802, 0.211423, 0.214608, 0.220946, 0.226812, 0.249236, 0.293285, 0.382829, 0.572605, 0.980277", \
          "0.227632, 0.23136, 0.234802, 0.2416, 0.247754, 0.270851, 0.315418, 0.404911, 0.595372, 1.00298", \
          "0.262844, 0.267807, 0.272346, 0.281166, 0.289006, 0.316459, 0.364795, 0.455513, 0.644952, 1.05353" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.031052, 0.0338127, 0.0365911, 0.0423966, 0.048102, 0.0727442, 0.127492, 0.249975, 0.51936, 1.10173", \
          "0.0310611, 0.0338637, 0.0365356, 0.0423927, 0.0481192, 0.0727325, 0.127513, 0.249976, 0.519335, 1.10173", \
          "0.0310692, 0.0338443, 0.0365706, 0.0423713, 0.0481413, 0.0727347, 0.127513, 0.249949, 0.519316, 1.10166", \
          "0.0310723, 0.0338368, 0.0366042, 0.0423877, 0.0481139, 0.0727678, 0.127546, 0.249955, 0.519357, 1.10173", \
          "0.0315412, 0.0342839, 0.0369915, 0.0428133, 0.0485253, 0.0730654, 0.127644, 0.250015, 0.519325, 1.10171", \
          "0.0364235, 0.0389832, 0.0415686, 0.0470458, 0.0525595, 0.0764237, 0.129865, 0.250776, 0.51937, 1.10173", \
          "0.0422394, 0.0446605, 0.047056, 0.0521206, 0.0572946, 0.0799064, 0.13221, 0.252509, 0.52011, 1.10176", \
          "0.0476491, 0.0500893, 0.0523976, 0.057395, 0.0622062, 0.0839336, 0.134361, 0.253615, 0.520978, 1.10216", \
          "0.066403, 0.069407, 0.072213, 0.077875, 0.082895, 0.102893, 0.147482, 0.258369, 0.522168, 1.10429" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.272991, 0.276906, 0.280542, 0.287645, 0.294027, 0.31662, 0.353181, 0.412885, 0.516951, 0.71718", \
          "0.274145, 0.278049, 0.281675, 0.288798, 0.295187, 0.317789, 0.354358, 0.414072, 0.51815, 0.718377", \
          "0.276946, 0.280859, 0.284483, 0.291599, 0.29799, 0.320592, 0.357164, 0.416888, 0.520958, 0.721192", \
          "0.285863, 0.289762, 0.293389, 0.300495, 0.306861, 0.329463, 0.366012, 0.425737, 0.529802, 0.730056", \
          "0.312329, 0.316209, 0.319834, 0.32693, 0.333297, 0.355852, 0.392367, 0.452001, 0.556098, 0.756333", \
          "0.380744, 0.384653, 0.388265, 0.395367, 0.401741, 0.424276, 0.460745, 0.520388, 0.624411, 0.824619", \
          "0.461389, 0.465305, 0.468915, 0.475981, 0.482353, 0.504837, 0.541308, 0.600998, 0.70509, 0.905265", \
          "0.539762, 0.543807, 0.547557, 0.554953, 0.561484, 0.584411, 0.621229, 0.681137, 0.78538, 0.985561", \
          "0.81505, 0.820221, 0.824932, 0.834246, 0.842483, 0.870882, 0.914172, 0.980344, 1.08981, 1.29355" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0454055, 0.0476619, 0.0497648, 0.0542506, 0.0590233, 0.0774966, 0.108887, 0.162713, 0.269552, 0.506043", \
          "0.0454176, 0.0476626, 0.049763, 0.0542613, 0.0590142, 0.0774872, 0.108854, 0.162776, 0.269555, 0.506044", \
          "0.0453787, 0.0476624, 0.0497805, 0.0542636, 0.0589941, 0.0774927, 0.108864, 0.162764, 0.269572, 0.506077", \
          "0.0453988, 0.0476602, 0.0497582, 0.054255, 0.0590483, 0.0775127, 0.108897, 0.162745, 0.269515, 0.506107", \
          "0.045425, 0.0477007, 0.0497728, 0.0543042, 0.0590281, 0.0775435, 0.108936, 0.162839, 0.269564, 0.505951", \
          "0.0454905, 0.0477138, 0.0498112, 0.054351, 0.0591628, 0.077644, 0.109085, 0.162979, 0.269733, 0.506003", \
          "0.0456274, 0.0478991, 0.050328, 0.0553003, 0.0600744, 0.0783168, 0.109708, 0.163472, 0.269992, 0.50634", \
          "0.05097, 0.053478, 0.055899, 0.060858, 0.065534, 0.083307, 0.113713, 0.166049, 0.271458, 0.506894", \
          "0.070459, 0.073467, 0.076355, 0.082144, 0.087375, 0.107459, 0.140271, 0.191247, 0.290592, 0.518317" \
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
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0995801, 0.102533, 0.105345, 0.11108, 0.116493, 0.137896, 0.180413, 0.268912, 0.458246, 0.865721", \
          "0.101828, 0.104774, 0.107586, 0.113325, 0.118737, 0.140137, 0.182667, 0.271166, 0.460506, 0.867974", \
          "0.106454, 0.109405, 0.112216, 0.117953, 0.123364, 0.144768, 0.187297, 0.27581, 0.465159, 0.872608", \
          "0.115962, 0.118911, 0.121728, 0.127464, 0.132876, 0.15425, 0.196759, 0.285283, 0.474656, 0.88213", \
          "0.136617, 0.139561, 0.142366, 0.148088, 0.153488, 0.17481, 0.217238, 0.305774, 0.495257, 0.902814", \
          "0.172904, 0.176047, 0.179018, 0.18504, 0.190673, 0.212615, 0.255605, 0.344271, 0.533859, 0.941581", \
          "0.20137, 0.204705, 0.207868, 0.214193, 0.220059, 0.242584, 0.285858, 0.375003, 0.564867, 0.972668", \
          "0.221712, 0.225293, 0.228649, 0.235314, 0.241445, 0.264625, 0.308287, 0.397363, 0.587705, 0.995503", \
          "0.264041, 0.268651, 0.272941, 0.281327, 0.2888, 0.315506, 0.361779, 0.451249, 0.641038, 1.04967" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0284499, 0.0312454, 0.0339744, 0.0398357, 0.0456327, 0.0705909, 0.12626, 0.249759, 0.519358, 1.10173", \
          "0.0284491, 0.0312385, 0.0339755, 0.0398403, 0.045568, 0.0705948, 0.126257, 0.249749, 0.519313, 1.10173", \
          "0.0284533, 0.0312414, 0.0339731, 0.0398478, 0.045613, 0.0706023, 0.126282, 0.249776, 0.519323, 1.10166", \
          "0.0284296, 0.0312328, 0.033967, 0.0398344, 0.0456417, 0.0706358, 0.126294, 0.249782, 0.519354, 1.10171", \
          "0.0285989, 0.0314059, 0.0341067, 0.0399776, 0.0457966, 0.0707651, 0.126338, 0.249761, 0.519362, 1.10173", \
          "0.0312127, 0.0340115, 0.0366909, 0.0425137, 0.0482484, 0.0729278, 0.127777, 0.250335, 0.519394, 1.10175", \
          "0.0341972, 0.036914, 0.0395821, 0.0452543, 0.0508325, 0.0749993, 0.129193, 0.251417, 0.520055, 1.10181", \
          "0.03734, 0.0400219, 0.0426142, 0.0481429, 0.0536597, 0.0771958, 0.130494, 0.252058, 0.520662, 1.10211", \
          "0.050579, 0.05342, 0.056249, 0.061785, 0.067015, 0.088579, 0.137695, 0.2547, 0.521563, 1.10375" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.291265, 0.295163, 0.298801, 0.305908, 0.312275, 0.334848, 0.371411, 0.431131, 0.535188, 0.735377", \
          "0.292244, 0.296151, 0.299786, 0.306892, 0.313273, 0.335861, 0.372432, 0.432156, 0.53623, 0.736402", \
          "0.29603, 0.299942, 0.303567, 0.310681, 0.317064, 0.339675, 0.376246, 0.43599, 0.540065, 0.740255", \
          "0.306385, 0.310297, 0.313941, 0.321037, 0.32741, 0.350002, 0.386582, 0.446328, 0.550402, 0.750609", \
          "0.331412, 0.335313, 0.338946, 0.346039, 0.352403, 0.374971, 0.411498, 0.471199, 0.575286, 0.775512", \
          "0.390286, 0.394192, 0.397804, 0.404905, 0.411272, 0.43381, 0.470326, 0.530011, 0.63408, 0.834344", \
          "0.457692, 0.461577, 0.46521, 0.47231, 0.478656, 0.50121, 0.537712, 0.597451, 0.701598, 0.901828", \
          "0.52035, 0.524442, 0.528273, 0.535664, 0.542307, 0.565617, 0.602827, 0.663036, 0.76744, 0.967753", \
          "0.755081, 0.759783, 0.764185, 0.772733, 0.7803, 0.806937, 0.84869, 0.914473, 1.02438, 1.22866" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0454021, 0.047665, 0.0497615, 0.0539485, 0.0578329, 0.0723162, 0.0989702, 0.150505, 0.258311, 0.499233", \
          "0.0454097, 0.0476612, 0.049775, 0.0539758, 0.0578064, 0.0723236, 0.0989455, 0.150452, 0.258285, 0.499237", \
          "0.0453885, 0.0476421, 0.0497446, 0.0539753, 0.0578235, 0.072337, 0.0989704, 0.150501, 0.258309, 0.499243", \
          "0.0453966, 0.0476716, 0.0497571, 0.0539908, 0.0578289, 0.0723336, 0.0990007, 0.150507, 0.258325, 0.499274", \
          "0.0454341, 0.0476969, 0.0497916, 0.0540041, 0.0578432, 0.072355, 0.0990216, 0.150542, 0.258332, 0.499216", \
          "0.0454881, 0.0477247, 0.0498516, 0.0540524, 0.0578836, 0.0724602, 0.0991327, 0.15069, 0.258432, 0.499145", \
          "0.0456994, 0.0479774, 0.0501376, 0.0543225, 0.058186, 0.0726541, 0.0993633, 0.150789, 0.258492, 0.499172", \
          "0.049115, 0.051406, 0.053493, 0.057663, 0.06153, 0.075681, 0.101621, 0.152245, 0.259176, 0.499629", \
          "0.06031, 0.062801, 0.065122, 0.069687, 0.074018, 0.089097, 0.116051, 0.166635, 0.271757, 0.507484" \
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
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.168334, 0.171299, 0.17412, 0.179867, 0.185285, 0.206675, 0.24912, 0.337543, 0.526939, 0.934525", \
          "0.169758, 0.172709, 0.175533, 0.181283, 0.186708, 0.208092, 0.250544, 0.338968, 0.528377, 0.935971", \
          "0.17471, 0.177666, 0.180489, 0.186246, 0.191665, 0.213049, 0.255501, 0.343933, 0.533324, 0.940919", \
          "0.188661, 0.191623, 0.194446, 0.200199, 0.205616, 0.227014, 0.269469, 0.357908, 0.547293, 0.954884", \
          "0.222641, 0.225604, 0.228431, 0.234185, 0.239608, 0.260999, 0.303441, 0.391884, 0.581265, 0.988843", \
          "0.291428, 0.294399, 0.297222, 0.302984, 0.30843, 0.329831, 0.372287, 0.460732, 0.650121, 1.0577", \
          "0.35248, 0.35545, 0.358283, 0.36404, 0.369469, 0.390819, 0.433169, 0.521618, 0.711012, 1.11861", \
          "0.403996, 0.406978, 0.409821, 0.415606, 0.421047, 0.442455, 0.484815, 0.573026, 0.762391, 1.17003", \
          "0.584427, 0.587476, 0.590374, 0.596253, 0.60178, 0.623371, 0.665917, 0.754317, 0.943554, 1.35076" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0286853, 0.031489, 0.0341887, 0.0400157, 0.0458528, 0.0707713, 0.126342, 0.249761, 0.519306, 1.10166", \
          "0.0286972, 0.0314622, 0.034192, 0.0400204, 0.0458395, 0.0707944, 0.126349, 0.249777, 0.519318, 1.1017", \
          "0.0286759, 0.0314705, 0.0342144, 0.0400571, 0.0458614, 0.0707756, 0.126363, 0.249774, 0.519311, 1.10163", \
          "0.0286801, 0.0314491, 0.0342087, 0.0400748, 0.045831, 0.0707949, 0.126344, 0.249781, 0.519333, 1.10169", \
          "0.028681, 0.0314355, 0.0342286, 0.040072, 0.0458873, 0.0708271, 0.126376, 0.249787, 0.519317, 1.10168", \
          "0.0287859, 0.0315736, 0.0342994, 0.040157, 0.0459222, 0.0709355, 0.126447, 0.24982, 0.519344, 1.1017", \
          "0.0288666, 0.0316525, 0.0343881, 0.040163, 0.0459781, 0.0708837, 0.126347, 0.249801, 0.519356, 1.10175", \
          "0.0290875, 0.0318619, 0.0345826, 0.0403896, 0.0461392, 0.0711244, 0.126262, 0.249584, 0.519266, 1.10178", \
          "0.030093, 0.032817, 0.035563, 0.041336, 0.047121, 0.071901, 0.127208, 0.249952, 0.518922, 1.10131" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.282709, 0.28659, 0.290201, 0.297301, 0.303648, 0.326154, 0.362606, 0.422226, 0.526234, 0.72638", \
          "0.285984, 0.28988, 0.293492, 0.300586, 0.306954, 0.329481, 0.365952, 0.425587, 0.529634, 0.72981", \
          "0.292138, 0.29605, 0.299659, 0.306768, 0.313142, 0.3357, 0.372196, 0.431844, 0.535908, 0.736125", \
          "0.30368, 0.307571, 0.311205, 0.318302, 0.324677, 0.347255, 0.383787, 0.443459, 0.547529, 0.747767", \
          "0.321324, 0.325209, 0.328833, 0.335943, 0.342315, 0.364878, 0.401415, 0.461112, 0.565193, 0.765435", \
          "0.343263, 0.347156, 0.350802, 0.357888, 0.36426, 0.386837, 0.42338, 0.483084, 0.587188, 0.787397", \
          "0.358936, 0.362797, 0.36633, 0.373306, 0.379564, 0.401784, 0.437903, 0.497351, 0.601318, 0.801508", \
          "0.369561, 0.373404, 0.37697, 0.383965, 0.390258, 0.41258, 0.448666, 0.50767, 0.61075, 0.810557", \
          "0.378538, 0.382413, 0.385992, 0.393062, 0.399408, 0.421873, 0.458219, 0.517622, 0.621222, 0.820322" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.045369, 0.0476182, 0.0497241, 0.0539113, 0.0577865, 0.0722779, 0.0989112, 0.150398, 0.258094, 0.498994", \
          "0.0453835, 0.0476455, 0.0497491, 0.0539458, 0.0577889, 0.072298, 0.0989488, 0.150412, 0.258143, 0.4991", \
          "0.0453771, 0.0476382, 0.0497783, 0.0539716, 0.0578091, 0.0723199, 0.098954, 0.15042, 0.258233, 0.499042", \
          "0.0454231, 0.0476798, 0.0497852, 0.0539894, 0.0578473, 0.0723329, 0.0989576, 0.150424, 0.258253, 0.499222", \
          "0.0454243, 0.0476991, 0.0498032, 0.0540029, 0.0578262, 0.0723606, 0.0989754, 0.150522, 0.258252, 0.499173", \
          "0.0454827, 0.0477315, 0.0498204, 0.0540189, 0.0578879, 0.0723869, 0.0989812, 0.150564, 0.258258, 0.499261", \
          "0.0444863, 0.0467036, 0.0487287, 0.0529206, 0.0567102, 0.0712188, 0.0980655, 0.14997, 0.258109, 0.499138", \
          "0.0447353, 0.0469758, 0.049099, 0.0532653, 0.0571045, 0.0714224, 0.097875, 0.148786, 0.256801, 0.498599", \
          "0.04518, 0.047436, 0.049575, 0.053778, 0.057625, 0.072133, 0.098727, 0.150063, 0.257524, 0.496998" \
          );
        }
      }
    }
  }
}
