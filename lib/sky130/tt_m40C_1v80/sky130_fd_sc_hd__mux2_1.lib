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
      capacitance : 0.00177817;
      rise_capacitance : 0.00177822;
      fall_capacitance : 0.00177811;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00216431;
      rise_capacitance : 0.0021643;
      fall_capacitance : 0.00216431;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.004064;
      rise_capacitance : 0.00406547;
      fall_capacitance : 0.00406254;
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
          "0.0863233, 0.0924606, 0.104362, 0.127325, 0.173262, 0.269357, 0.475436, 0.919258", \
          "0.0886811, 0.0948204, 0.106722, 0.129686, 0.17564, 0.271739, 0.477814, 0.92162", \
          "0.0939839, 0.100128, 0.112024, 0.134975, 0.180925, 0.277048, 0.483128, 0.926949", \
          "0.105919, 0.112049, 0.123911, 0.146798, 0.192683, 0.288838, 0.49501, 0.938877", \
          "0.132446, 0.138565, 0.150395, 0.173217, 0.219017, 0.315205, 0.521553, 0.965573", \
          "0.176324, 0.182518, 0.194942, 0.218386, 0.264719, 0.360885, 0.567272, 1.01146", \
          "0.233805, 0.2406, 0.25428, 0.279064, 0.325926, 0.422423, 0.629416, 1.07359", \
          "0.291742, 0.300649, 0.316971, 0.346334, 0.396076, 0.492602, 0.698805, 1.14376" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0292475, 0.0351057, 0.0475329, 0.0744453, 0.134506, 0.267553, 0.557794, 1.18429", \
          "0.0292481, 0.0350918, 0.047557, 0.074465, 0.134514, 0.267566, 0.557781, 1.18429", \
          "0.0292434, 0.0351131, 0.0475859, 0.0745009, 0.134524, 0.267582, 0.557819, 1.1843", \
          "0.0292593, 0.0351245, 0.0476155, 0.0744859, 0.134525, 0.267574, 0.557818, 1.18428", \
          "0.029615, 0.0354693, 0.0478314, 0.0746912, 0.134614, 0.267585, 0.557777, 1.18427", \
          "0.0332065, 0.0387837, 0.0508328, 0.0771308, 0.136035, 0.267972, 0.557813, 1.1843", \
          "0.0418627, 0.0469629, 0.0578133, 0.0821015, 0.138819, 0.269813, 0.558951, 1.18447", \
          "0.059407, 0.064732, 0.075257, 0.096535, 0.147308, 0.272203, 0.559679, 1.18615" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.277021, 0.284131, 0.296736, 0.317648, 0.351397, 0.406484, 0.50205, 0.684326", \
          "0.278566, 0.285695, 0.298306, 0.319226, 0.352981, 0.408078, 0.503649, 0.685934", \
          "0.282349, 0.289456, 0.302066, 0.322992, 0.356754, 0.411857, 0.507447, 0.689681", \
          "0.293324, 0.300437, 0.313034, 0.333949, 0.367728, 0.422837, 0.518419, 0.700661", \
          "0.323832, 0.330935, 0.343514, 0.364409, 0.398104, 0.453138, 0.548763, 0.731057", \
          "0.39984, 0.406954, 0.419515, 0.440386, 0.474067, 0.529109, 0.624558, 0.806915", \
          "0.576585, 0.583748, 0.596323, 0.617242, 0.650945, 0.706066, 0.801663, 0.983822", \
          "0.912078, 0.921276, 0.937353, 0.962954, 1.00192, 1.06187, 1.16131, 1.34575" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0433989, 0.0471873, 0.0544744, 0.0704496, 0.0996176, 0.149546, 0.245712, 0.456461", \
          "0.0433708, 0.047162, 0.0544785, 0.0704511, 0.0996205, 0.149581, 0.2457, 0.456416", \
          "0.0433951, 0.0471655, 0.0544845, 0.0704661, 0.0996214, 0.149589, 0.245713, 0.456426", \
          "0.043414, 0.0471969, 0.0544934, 0.0704683, 0.0996263, 0.149587, 0.245732, 0.456499", \
          "0.0434034, 0.0472242, 0.0545006, 0.0704859, 0.099666, 0.1496, 0.245728, 0.456509", \
          "0.0434535, 0.0472482, 0.0545937, 0.0705947, 0.0997806, 0.149706, 0.245827, 0.45653", \
          "0.046077, 0.049983, 0.057691, 0.07294, 0.101402, 0.150925, 0.246529, 0.456887", \
          "0.065797, 0.070251, 0.078793, 0.094673, 0.123851, 0.172004, 0.262422, 0.465728" \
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
          "0.0888462, 0.0949843, 0.106893, 0.129874, 0.175832, 0.271944, 0.478017, 0.921817", \
          "0.0911457, 0.0972926, 0.109199, 0.132172, 0.178149, 0.274264, 0.480346, 0.924144", \
          "0.0963388, 0.102478, 0.114382, 0.137342, 0.183322, 0.279471, 0.485556, 0.929359", \
          "0.1081, 0.114235, 0.126105, 0.149005, 0.194919, 0.291107, 0.497279, 0.941127", \
          "0.134539, 0.140662, 0.152501, 0.175324, 0.221143, 0.317357, 0.523699, 0.967706", \
          "0.178775, 0.184801, 0.197188, 0.220696, 0.267126, 0.363331, 0.569721, 1.01391", \
          "0.236698, 0.243477, 0.256763, 0.281575, 0.32852, 0.425185, 0.63235, 1.07655", \
          "0.295578, 0.304437, 0.320207, 0.349574, 0.399307, 0.495956, 0.702327, 1.14754" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0292937, 0.0351513, 0.0475908, 0.0744753, 0.13452, 0.26759, 0.557809, 1.18432", \
          "0.0293165, 0.0351782, 0.0475849, 0.0744582, 0.1345, 0.267596, 0.557831, 1.18425", \
          "0.0292966, 0.0351772, 0.0475864, 0.0745144, 0.134513, 0.2676, 0.557835, 1.18426", \
          "0.0292935, 0.0351666, 0.0476477, 0.0745384, 0.134542, 0.267603, 0.557804, 1.18431", \
          "0.0296619, 0.0355034, 0.0478724, 0.0747498, 0.1346, 0.267601, 0.557841, 1.1843", \
          "0.0332763, 0.0388695, 0.0509649, 0.0772791, 0.136164, 0.268024, 0.557844, 1.18428", \
          "0.0420082, 0.0470564, 0.0577887, 0.0821541, 0.139009, 0.270154, 0.55917, 1.18448", \
          "0.059393, 0.064759, 0.075032, 0.09648, 0.147308, 0.272344, 0.56006, 1.18656" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.28684, 0.293963, 0.306574, 0.327494, 0.361239, 0.41632, 0.511882, 0.694172", \
          "0.287947, 0.29508, 0.307697, 0.328634, 0.362385, 0.417481, 0.51305, 0.695337", \
          "0.291002, 0.298119, 0.310723, 0.331649, 0.365429, 0.420515, 0.516101, 0.698385", \
          "0.301022, 0.308138, 0.320714, 0.341627, 0.375384, 0.430476, 0.526068, 0.708356", \
          "0.330563, 0.337647, 0.350228, 0.371116, 0.404803, 0.459848, 0.555469, 0.737723", \
          "0.405794, 0.412903, 0.425474, 0.446332, 0.480012, 0.535032, 0.630517, 0.812831", \
          "0.582033, 0.589152, 0.601769, 0.622646, 0.656353, 0.711455, 0.807103, 0.989229", \
          "0.917042, 0.926316, 0.942346, 0.967898, 1.00685, 1.06687, 1.16661, 1.35127" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0433809, 0.0471724, 0.0543553, 0.0703052, 0.0999295, 0.15049, 0.246607, 0.457054", \
          "0.0433726, 0.0471655, 0.0543516, 0.0703006, 0.0999472, 0.150484, 0.246618, 0.456985", \
          "0.043376, 0.0471703, 0.054369, 0.0702999, 0.0999419, 0.150501, 0.246658, 0.457031", \
          "0.0433965, 0.0471806, 0.0543733, 0.0703085, 0.0999439, 0.150503, 0.246682, 0.456952", \
          "0.0434191, 0.0472001, 0.0543699, 0.0703565, 0.0999783, 0.15056, 0.24669, 0.457133", \
          "0.0434525, 0.0471848, 0.0544665, 0.0704506, 0.10012, 0.150637, 0.246791, 0.457177", \
          "0.045972, 0.049901, 0.057546, 0.072792, 0.101701, 0.15185, 0.24741, 0.457437", \
          "0.065678, 0.070177, 0.078679, 0.094512, 0.12427, 0.173266, 0.264095, 0.466736" \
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
          "0.0935362, 0.0992943, 0.110607, 0.132924, 0.178518, 0.274685, 0.480895, 0.92481", \
          "0.0959224, 0.101681, 0.112997, 0.135311, 0.18092, 0.277089, 0.483302, 0.927223", \
          "0.100869, 0.106629, 0.117935, 0.140251, 0.185858, 0.282053, 0.48827, 0.93218", \
          "0.111303, 0.117063, 0.128368, 0.150653, 0.196221, 0.292424, 0.498685, 0.942611", \
          "0.134045, 0.139791, 0.151075, 0.173293, 0.218776, 0.31499, 0.521379, 0.965435", \
          "0.175017, 0.18106, 0.192777, 0.215463, 0.261361, 0.357576, 0.564054, 1.00827", \
          "0.235015, 0.241689, 0.25426, 0.277763, 0.323879, 0.420396, 0.627469, 1.07177", \
          "0.304852, 0.313256, 0.328233, 0.35424, 0.401758, 0.498106, 0.704751, 1.1499" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0272971, 0.0331973, 0.045783, 0.0730777, 0.133894, 0.267595, 0.557813, 1.18428", \
          "0.0273296, 0.0332037, 0.0457787, 0.0731055, 0.133885, 0.267569, 0.557839, 1.18431", \
          "0.027298, 0.0331745, 0.045777, 0.0730981, 0.133911, 0.267573, 0.557835, 1.18429", \
          "0.0272857, 0.0331751, 0.0457724, 0.0731248, 0.133924, 0.267604, 0.557844, 1.18432", \
          "0.0274615, 0.0333089, 0.0459071, 0.0731562, 0.133949, 0.267588, 0.557824, 1.18432", \
          "0.0295738, 0.0354003, 0.0478168, 0.0748673, 0.134988, 0.267954, 0.557856, 1.18434", \
          "0.0344146, 0.03998, 0.0518287, 0.0777466, 0.136617, 0.269305, 0.558885, 1.18451", \
          "0.04591, 0.051319, 0.06242, 0.086025, 0.141099, 0.270453, 0.559602, 1.18601" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.304768, 0.311881, 0.324475, 0.345381, 0.379126, 0.434216, 0.529765, 0.711985", \
          "0.30579, 0.312906, 0.325502, 0.346435, 0.38019, 0.435295, 0.53085, 0.713083", \
          "0.30981, 0.316934, 0.329537, 0.350468, 0.384251, 0.439363, 0.534928, 0.717138", \
          "0.321531, 0.328645, 0.341238, 0.362168, 0.395943, 0.451069, 0.546622, 0.728875", \
          "0.35053, 0.357627, 0.370215, 0.3911, 0.424809, 0.47992, 0.575539, 0.757774", \
          "0.418511, 0.425595, 0.438179, 0.459058, 0.492779, 0.54783, 0.643389, 0.825684", \
          "0.572829, 0.580072, 0.592778, 0.613788, 0.647571, 0.70279, 0.798434, 0.980734", \
          "0.87223, 0.880683, 0.895243, 0.919078, 0.95649, 1.01585, 1.11565, 1.30091" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0433866, 0.0471598, 0.0542827, 0.0674104, 0.0917201, 0.138471, 0.235044, 0.449532", \
          "0.043399, 0.0471651, 0.0543135, 0.0674034, 0.0917184, 0.138467, 0.235059, 0.449492", \
          "0.043394, 0.0471865, 0.0542907, 0.0674329, 0.0917317, 0.138522, 0.235069, 0.449494", \
          "0.0434123, 0.0471916, 0.0543372, 0.0674173, 0.0917458, 0.138513, 0.235008, 0.449651", \
          "0.0434323, 0.0472157, 0.0543569, 0.0674471, 0.0917811, 0.138536, 0.235124, 0.449641", \
          "0.0434571, 0.0472733, 0.0543865, 0.0675, 0.0918619, 0.138642, 0.235106, 0.449727", \
          "0.045002, 0.048576, 0.055506, 0.068402, 0.092559, 0.139088, 0.235493, 0.449901", \
          "0.055049, 0.058915, 0.066214, 0.079616, 0.103926, 0.150026, 0.244893, 0.455706" \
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
          "0.166656, 0.172436, 0.183762, 0.206053, 0.251546, 0.347637, 0.553908, 0.997971", \
          "0.168233, 0.174014, 0.185337, 0.207631, 0.253119, 0.349217, 0.555478, 0.999553", \
          "0.173766, 0.179539, 0.190854, 0.213153, 0.258651, 0.354753, 0.561009, 1.00508", \
          "0.189, 0.194772, 0.206103, 0.228385, 0.273904, 0.370008, 0.576259, 1.02031", \
          "0.225651, 0.231434, 0.24277, 0.265047, 0.31054, 0.406672, 0.612933, 1.05695", \
          "0.304475, 0.310253, 0.321598, 0.343887, 0.389384, 0.485485, 0.69176, 1.13578", \
          "0.44298, 0.448782, 0.46014, 0.482386, 0.527758, 0.623764, 0.830057, 1.27411", \
          "0.676994, 0.68289, 0.694383, 0.716791, 0.76231, 0.858306, 1.06439, 1.50817" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0275303, 0.0334149, 0.0459711, 0.0732068, 0.133954, 0.267583, 0.557808, 1.18428", \
          "0.0275247, 0.0333996, 0.0459743, 0.0732033, 0.133968, 0.267569, 0.557799, 1.18429", \
          "0.0275142, 0.0334041, 0.0459707, 0.0732173, 0.133951, 0.267575, 0.557781, 1.1843", \
          "0.0275292, 0.0334049, 0.0459163, 0.0732291, 0.133948, 0.267597, 0.557807, 1.18425", \
          "0.0275082, 0.033389, 0.0459934, 0.0732413, 0.133967, 0.267581, 0.557825, 1.18426", \
          "0.0275748, 0.033422, 0.046005, 0.0733468, 0.134026, 0.267625, 0.5578, 1.18428", \
          "0.027817, 0.033633, 0.04611, 0.073454, 0.133893, 0.267515, 0.557883, 1.18431", \
          "0.02862, 0.034469, 0.046896, 0.073937, 0.134505, 0.267572, 0.557436, 1.18409" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.292712, 0.299807, 0.312357, 0.333186, 0.36683, 0.421844, 0.517384, 0.699675", \
          "0.296158, 0.303252, 0.31582, 0.336669, 0.370338, 0.425342, 0.520904, 0.703197", \
          "0.302581, 0.309679, 0.322265, 0.34315, 0.376833, 0.431871, 0.527428, 0.709722", \
          "0.314385, 0.321494, 0.334103, 0.354988, 0.388716, 0.443767, 0.539335, 0.721625", \
          "0.333139, 0.340254, 0.352821, 0.373716, 0.407445, 0.462515, 0.558115, 0.740391", \
          "0.35903, 0.366132, 0.378725, 0.399608, 0.433347, 0.488405, 0.584011, 0.766271", \
          "0.395036, 0.402035, 0.414455, 0.435094, 0.468413, 0.522845, 0.617568, 0.799463", \
          "0.425269, 0.432328, 0.444838, 0.46562, 0.499183, 0.554065, 0.649153, 0.830336" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0433654, 0.0471334, 0.0542917, 0.0673886, 0.0917126, 0.138464, 0.234968, 0.449543", \
          "0.0433814, 0.0471463, 0.0542868, 0.0673862, 0.0917137, 0.138466, 0.234945, 0.449529", \
          "0.043376, 0.0471615, 0.0542771, 0.0673612, 0.0916961, 0.13849, 0.235001, 0.44963", \
          "0.0433962, 0.0471472, 0.054287, 0.0673973, 0.0917343, 0.138478, 0.235049, 0.449571", \
          "0.0434052, 0.047172, 0.0543039, 0.0673989, 0.0917579, 0.1385, 0.235024, 0.44961", \
          "0.0434482, 0.0472318, 0.0543606, 0.067412, 0.0917768, 0.138545, 0.234982, 0.449676", \
          "0.0426601, 0.0464386, 0.0535539, 0.0665764, 0.0906317, 0.13693, 0.23363, 0.448956", \
          "0.043134, 0.046932, 0.054073, 0.067203, 0.091521, 0.138027, 0.234178, 0.447487" \
          );
        }
      }
    }
  }
}
