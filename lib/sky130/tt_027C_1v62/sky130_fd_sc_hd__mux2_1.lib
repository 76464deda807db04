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
    index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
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
      capacitance : 0.00177377;
      rise_capacitance : 0.00177428;
      fall_capacitance : 0.00177325;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00216;
      rise_capacitance : 0.00216031;
      fall_capacitance : 0.00215968;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00405994;
      rise_capacitance : 0.00406345;
      fall_capacitance : 0.00405642;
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
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.1105, 0.117946, 0.132145, 0.158899, 0.211086, 0.318805, 0.549356, 1.04591", \
          "0.112962, 0.120407, 0.134607, 0.161364, 0.213563, 0.321289, 0.551843, 1.04838", \
          "0.118539, 0.125982, 0.140179, 0.166937, 0.219141, 0.326885, 0.557442, 1.05398", \
          "0.131053, 0.138491, 0.152665, 0.179372, 0.231542, 0.339338, 0.569939, 1.06651", \
          "0.159402, 0.166801, 0.180902, 0.207511, 0.259603, 0.367435, 0.598209, 1.0949", \
          "0.215182, 0.222294, 0.236637, 0.263831, 0.316163, 0.423993, 0.65486, 1.15175", \
          "0.295666, 0.303631, 0.318716, 0.347662, 0.401347, 0.51004, 0.741321, 1.23819", \
          "0.395301, 0.405658, 0.423933, 0.457355, 0.514788, 0.623979, 0.855081, 1.35309" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0368286, 0.0434447, 0.0573149, 0.0872503, 0.153893, 0.302567, 0.628832, 1.33366", \
          "0.0368032, 0.0434463, 0.0572933, 0.0872229, 0.153897, 0.302552, 0.628844, 1.33365", \
          "0.036802, 0.0434572, 0.0573264, 0.0872685, 0.153883, 0.302567, 0.628866, 1.33364", \
          "0.0368185, 0.0434418, 0.0573233, 0.0872842, 0.153906, 0.302566, 0.628856, 1.33366", \
          "0.036986, 0.0435854, 0.0575507, 0.0874272, 0.153982, 0.302565, 0.628837, 1.33367", \
          "0.0405774, 0.0469258, 0.0604357, 0.0894849, 0.154951, 0.302768, 0.628842, 1.33366", \
          "0.0510436, 0.0566223, 0.0688845, 0.0960836, 0.159345, 0.305366, 0.6298, 1.33366", \
          "0.073492, 0.078983, 0.090135, 0.113699, 0.169932, 0.309241, 0.631677, 1.33558" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.344339, 0.353273, 0.369135, 0.395484, 0.437959, 0.507139, 0.627328, 0.857749", \
          "0.346216, 0.355164, 0.371039, 0.397401, 0.439881, 0.509077, 0.629266, 0.859713", \
          "0.350175, 0.359126, 0.375009, 0.40136, 0.44386, 0.513059, 0.633259, 0.863712", \
          "0.360737, 0.36968, 0.385526, 0.411901, 0.454411, 0.523658, 0.64384, 0.874312", \
          "0.38974, 0.398681, 0.414507, 0.44084, 0.483274, 0.552373, 0.67261, 0.903056", \
          "0.46316, 0.47208, 0.487914, 0.514244, 0.556647, 0.625782, 0.745854, 0.976228", \
          "0.636651, 0.645571, 0.661359, 0.687632, 0.730012, 0.799197, 0.919436, 1.14979", \
          "0.987456, 0.998231, 1.01704, 1.04721, 1.09371, 1.16685, 1.29026, 1.52162" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0546226, 0.0600897, 0.0711984, 0.0924991, 0.128769, 0.190684, 0.313082, 0.584987", \
          "0.0546416, 0.0600814, 0.0712041, 0.0924987, 0.12879, 0.190675, 0.313094, 0.585002", \
          "0.0546337, 0.0600963, 0.071203, 0.0925215, 0.128769, 0.190662, 0.313066, 0.584947", \
          "0.0546579, 0.0601032, 0.0712132, 0.0925246, 0.128797, 0.190659, 0.313121, 0.585021", \
          "0.0546675, 0.0601409, 0.0712208, 0.0925488, 0.128832, 0.190706, 0.313153, 0.585016", \
          "0.0546848, 0.0601805, 0.0712895, 0.0926132, 0.128965, 0.190823, 0.313225, 0.585015", \
          "0.055515, 0.061115, 0.072164, 0.093356, 0.129591, 0.191367, 0.313594, 0.585108", \
          "0.077642, 0.083611, 0.094601, 0.115484, 0.151124, 0.20991, 0.326306, 0.590929" \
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
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.113906, 0.121361, 0.135576, 0.162353, 0.214569, 0.322305, 0.55286, 1.0494", \
          "0.116296, 0.123756, 0.137974, 0.164748, 0.216983, 0.324722, 0.555281, 1.05181", \
          "0.121747, 0.129192, 0.143407, 0.170184, 0.222429, 0.330192, 0.560749, 1.05726", \
          "0.13404, 0.141492, 0.155685, 0.182419, 0.234619, 0.34244, 0.573043, 1.06959", \
          "0.162264, 0.169555, 0.183678, 0.210302, 0.262416, 0.370264, 0.601061, 1.09774", \
          "0.21835, 0.225473, 0.239581, 0.266833, 0.319183, 0.427029, 0.657906, 1.1548", \
          "0.299372, 0.307318, 0.322047, 0.350905, 0.404693, 0.513617, 0.745011, 1.24187", \
          "0.400115, 0.410516, 0.428698, 0.461407, 0.518834, 0.62819, 0.859562, 1.35792" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0369285, 0.0435176, 0.0574213, 0.0872963, 0.153903, 0.302567, 0.628908, 1.3337", \
          "0.0369232, 0.0435034, 0.05741, 0.0872824, 0.1539, 0.302563, 0.628904, 1.33372", \
          "0.0369241, 0.0435205, 0.0574133, 0.0872848, 0.15391, 0.302568, 0.628909, 1.3337", \
          "0.0369052, 0.0435365, 0.0574625, 0.0873173, 0.153916, 0.302562, 0.628915, 1.3337", \
          "0.0370912, 0.043727, 0.0576177, 0.0874557, 0.153995, 0.302587, 0.628916, 1.33369", \
          "0.040715, 0.0470646, 0.0606476, 0.0896634, 0.155011, 0.302793, 0.628888, 1.33372", \
          "0.051074, 0.0566782, 0.0689158, 0.0962488, 0.159576, 0.305757, 0.630044, 1.33367", \
          "0.073661, 0.079073, 0.090086, 0.113572, 0.170048, 0.309444, 0.632179, 1.33609" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.356239, 0.365183, 0.381049, 0.407404, 0.449872, 0.519036, 0.639181, 0.869665", \
          "0.357728, 0.366681, 0.382555, 0.408924, 0.451404, 0.52058, 0.640727, 0.87122", \
          "0.361001, 0.369956, 0.385828, 0.412202, 0.454703, 0.52388, 0.644034, 0.874521", \
          "0.370551, 0.379488, 0.395339, 0.42171, 0.464221, 0.533414, 0.653581, 0.884068", \
          "0.398364, 0.407301, 0.423135, 0.449447, 0.491879, 0.560958, 0.681143, 0.911636", \
          "0.470715, 0.479641, 0.49547, 0.521779, 0.56419, 0.633299, 0.753323, 0.983751", \
          "0.643429, 0.652329, 0.668143, 0.694385, 0.736754, 0.805914, 0.92613, 1.15649", \
          "0.993711, 1.00452, 1.02337, 1.05355, 1.10003, 1.17324, 1.29697, 1.52844" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.054594, 0.0599407, 0.0710069, 0.0924945, 0.129672, 0.192246, 0.314432, 0.585776", \
          "0.0545859, 0.0599161, 0.0710052, 0.0925, 0.129674, 0.192266, 0.314445, 0.585771", \
          "0.0546149, 0.0599358, 0.0710328, 0.0924841, 0.129665, 0.19227, 0.314463, 0.585748", \
          "0.0546356, 0.0599364, 0.0710316, 0.0925218, 0.129687, 0.192278, 0.314405, 0.585736", \
          "0.054637, 0.059975, 0.0710633, 0.0925326, 0.129722, 0.19231, 0.314477, 0.585796", \
          "0.0546914, 0.0600442, 0.0711084, 0.0926206, 0.12981, 0.192419, 0.314537, 0.585813", \
          "0.055398, 0.06096, 0.071968, 0.093319, 0.130462, 0.192908, 0.314772, 0.58596", \
          "0.077525, 0.083212, 0.094338, 0.115371, 0.152052, 0.212184, 0.328341, 0.592215" \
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
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.120559, 0.127429, 0.140743, 0.16648, 0.218018, 0.325751, 0.556528, 1.05327", \
          "0.123115, 0.129984, 0.143305, 0.169039, 0.220583, 0.328328, 0.559101, 1.05585", \
          "0.128648, 0.135517, 0.148838, 0.174577, 0.22613, 0.333898, 0.564672, 1.06139", \
          "0.139983, 0.146855, 0.160172, 0.18589, 0.237431, 0.345223, 0.576032, 1.07276", \
          "0.164762, 0.171609, 0.184888, 0.210531, 0.261996, 0.369823, 0.600746, 1.09756", \
          "0.214719, 0.221852, 0.235542, 0.261629, 0.313214, 0.421028, 0.65208, 1.14907", \
          "0.296102, 0.303931, 0.318626, 0.345814, 0.398286, 0.506836, 0.738316, 1.23541", \
          "0.409186, 0.418864, 0.436227, 0.46629, 0.520747, 0.62932, 0.86093, 1.35916" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.033751, 0.0404346, 0.0545154, 0.0849259, 0.152708, 0.302514, 0.628905, 1.33365", \
          "0.0337635, 0.0404114, 0.0544519, 0.0849418, 0.1527, 0.302532, 0.628882, 1.33369", \
          "0.0337595, 0.0404517, 0.0544737, 0.0849446, 0.152709, 0.302518, 0.628913, 1.33366", \
          "0.033766, 0.0404555, 0.0545297, 0.0849536, 0.152714, 0.302528, 0.628916, 1.33368", \
          "0.0338026, 0.0404756, 0.054529, 0.0850082, 0.152737, 0.302544, 0.628907, 1.33367", \
          "0.0358271, 0.0424638, 0.0564822, 0.0864908, 0.153401, 0.302667, 0.628928, 1.33371", \
          "0.0409509, 0.0474325, 0.0610676, 0.0904303, 0.156267, 0.304583, 0.629811, 1.33379", \
          "0.053795, 0.059958, 0.07272, 0.099849, 0.161978, 0.306671, 0.631561, 1.33557" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.379833, 0.388776, 0.404622, 0.430962, 0.473448, 0.542628, 0.66279, 0.893233", \
          "0.380913, 0.389872, 0.405729, 0.432098, 0.474576, 0.543784, 0.663936, 0.894393", \
          "0.385117, 0.394068, 0.409936, 0.436302, 0.478811, 0.54802, 0.668198, 0.898615", \
          "0.39692, 0.405864, 0.421732, 0.448097, 0.490639, 0.559875, 0.680076, 0.910487", \
          "0.425882, 0.4348, 0.450659, 0.476977, 0.519432, 0.588613, 0.708888, 0.939329", \
          "0.492941, 0.501866, 0.517711, 0.54403, 0.58648, 0.655659, 0.775782, 1.00625", \
          "0.646772, 0.655717, 0.671498, 0.697809, 0.74021, 0.809436, 0.929702, 1.16011", \
          "0.954855, 0.965113, 0.982986, 1.01221, 1.05833, 1.13168, 1.25585, 1.4881" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0545969, 0.0594763, 0.0685599, 0.0852772, 0.116192, 0.17577, 0.299927, 0.577206", \
          "0.0546405, 0.059469, 0.068573, 0.0852703, 0.116184, 0.175766, 0.299857, 0.577237", \
          "0.0546186, 0.0594646, 0.0685695, 0.0852715, 0.116204, 0.175785, 0.299904, 0.57721", \
          "0.0546249, 0.0594516, 0.0685805, 0.0852739, 0.1162, 0.175775, 0.299879, 0.577209", \
          "0.054656, 0.0594823, 0.068582, 0.0853266, 0.116226, 0.175795, 0.299935, 0.57725", \
          "0.0547147, 0.0595628, 0.0686377, 0.085345, 0.116309, 0.175856, 0.299932, 0.577269", \
          "0.054924, 0.059808, 0.068926, 0.085591, 0.116559, 0.176185, 0.300174, 0.577254", \
          "0.066179, 0.071224, 0.080474, 0.09744, 0.128269, 0.187053, 0.308637, 0.581394" \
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
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.208706, 0.215595, 0.228934, 0.254646, 0.306086, 0.413757, 0.644588, 1.14147", \
          "0.210351, 0.217255, 0.230588, 0.256311, 0.307748, 0.415416, 0.646261, 1.14315", \
          "0.215681, 0.222573, 0.235904, 0.261628, 0.313072, 0.420747, 0.651585, 1.14846", \
          "0.230521, 0.237413, 0.250751, 0.276471, 0.327931, 0.43561, 0.666433, 1.16332", \
          "0.267039, 0.273939, 0.28727, 0.312979, 0.364414, 0.472088, 0.702913, 1.19975", \
          "0.348592, 0.355484, 0.36884, 0.394558, 0.445994, 0.553683, 0.784466, 1.28131", \
          "0.494857, 0.501772, 0.515141, 0.54082, 0.592131, 0.699833, 0.930648, 1.42745", \
          "0.735065, 0.742098, 0.755639, 0.781508, 0.832996, 0.940538, 1.17102, 1.66752" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0340215, 0.0406895, 0.0546917, 0.0850868, 0.152763, 0.302482, 0.628823, 1.33361", \
          "0.0340151, 0.040696, 0.0546944, 0.0851065, 0.152769, 0.302506, 0.62886, 1.33363", \
          "0.0340309, 0.0406726, 0.0547521, 0.085095, 0.152775, 0.302512, 0.628859, 1.3336", \
          "0.0340177, 0.0406806, 0.0547368, 0.085122, 0.152762, 0.302491, 0.628863, 1.33365", \
          "0.0340489, 0.0406834, 0.0548098, 0.0851329, 0.152779, 0.302525, 0.628872, 1.33362", \
          "0.0340478, 0.0407278, 0.0548063, 0.0851903, 0.152811, 0.302513, 0.628892, 1.33361", \
          "0.034264, 0.04096, 0.05495, 0.085187, 0.152709, 0.302571, 0.628897, 1.33369", \
          "0.035202, 0.041831, 0.055799, 0.086032, 0.15321, 0.302312, 0.628338, 1.33342" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.365629, 0.37454, 0.390335, 0.416586, 0.458935, 0.528004, 0.648098, 0.878543", \
          "0.369536, 0.378478, 0.394287, 0.420555, 0.462915, 0.532004, 0.65211, 0.88259", \
          "0.377021, 0.385955, 0.401801, 0.428099, 0.4705, 0.539597, 0.659726, 0.890223", \
          "0.390848, 0.399794, 0.415635, 0.44198, 0.484409, 0.553547, 0.673681, 0.904175", \
          "0.415623, 0.424563, 0.440399, 0.466739, 0.509182, 0.578333, 0.6985, 0.929007", \
          "0.45226, 0.461191, 0.477029, 0.503371, 0.545817, 0.614968, 0.735114, 0.96559", \
          "0.505945, 0.514742, 0.530269, 0.556215, 0.598236, 0.667131, 0.787131, 1.01757", \
          "0.57471, 0.583561, 0.599315, 0.625513, 0.667696, 0.736403, 0.855822, 1.08459" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0545567, 0.0594255, 0.0684814, 0.085205, 0.116129, 0.175638, 0.299717, 0.577057", \
          "0.0546099, 0.0594415, 0.0685379, 0.0852344, 0.11614, 0.175681, 0.299747, 0.57713", \
          "0.0546133, 0.0594396, 0.0685452, 0.0852473, 0.116136, 0.175731, 0.29984, 0.577155", \
          "0.0546182, 0.0594544, 0.0685573, 0.0852497, 0.116188, 0.17571, 0.29984, 0.577057", \
          "0.054648, 0.0594763, 0.0685657, 0.0852976, 0.116194, 0.175769, 0.299799, 0.577184", \
          "0.0546905, 0.0595311, 0.0686211, 0.0852809, 0.116242, 0.175833, 0.299906, 0.577141", \
          "0.053587, 0.058379, 0.067359, 0.084063, 0.115233, 0.175267, 0.299579, 0.577203", \
          "0.05427, 0.059123, 0.068205, 0.084927, 0.115775, 0.175062, 0.298222, 0.573689" \
          );
        }
      }
    }
  }
}
