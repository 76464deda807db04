/* grazespan_sky130_fd_sc_hd__mux2_1_tt_m55C_1v80: written by `graze liberty sky130 tt_m55C_1v80 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_m55C_1v80") {
  /* model extrapolation: tt_m55C_1v80 lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_temperature : -55;
  nom_voltage : 1.8;
  operating_conditions ("tt_m55C_1v80") {
    process : 1;
    temperature : -55;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_m55C_1v80";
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
      capacitance : 0.00177307;
      rise_capacitance : 0.00177297;
      fall_capacitance : 0.00177317;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00215931;
      rise_capacitance : 0.00215933;
      fall_capacitance : 0.00215928;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00405217;
      rise_capacitance : 0.00405364;
      fall_capacitance : 0.00405069;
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
          "0.0853144, 0.0914446, 0.103368, 0.126572, 0.17335, 0.271559, 0.482282, 0.93616", \
          "0.0877053, 0.0938338, 0.105754, 0.128964, 0.175745, 0.273972, 0.484695, 0.938552", \
          "0.0930795, 0.099205, 0.111126, 0.134316, 0.181094, 0.279345, 0.490084, 0.943947", \
          "0.105168, 0.111274, 0.123169, 0.146287, 0.193002, 0.291283, 0.502114, 0.956024", \
          "0.132031, 0.138132, 0.14999, 0.173035, 0.219663, 0.317978, 0.528997, 0.983071", \
          "0.176351, 0.182843, 0.195253, 0.218875, 0.265991, 0.364231, 0.575287, 1.02954", \
          "0.235957, 0.243225, 0.256968, 0.281754, 0.329253, 0.427804, 0.639394, 1.09363", \
          "0.300671, 0.309357, 0.326666, 0.355561, 0.405423, 0.503782, 0.714681, 1.16971" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0289469, 0.0349017, 0.047631, 0.0751968, 0.136704, 0.272686, 0.568733, 1.20776", \
          "0.028939, 0.0349142, 0.0476355, 0.0751819, 0.136686, 0.2727, 0.568728, 1.20776", \
          "0.0289422, 0.0349093, 0.0476295, 0.0752099, 0.136704, 0.272684, 0.568766, 1.20769", \
          "0.0289433, 0.0349284, 0.0476285, 0.0752256, 0.136718, 0.272684, 0.568756, 1.20775", \
          "0.029288, 0.0352382, 0.0479486, 0.0754334, 0.136783, 0.272697, 0.568766, 1.20773", \
          "0.0325494, 0.0382885, 0.0506426, 0.0776607, 0.138099, 0.273009, 0.568758, 1.20777", \
          "0.0406241, 0.0457529, 0.0570513, 0.0820863, 0.140503, 0.274731, 0.569791, 1.20788", \
          "0.057145, 0.062527, 0.073176, 0.095226, 0.147808, 0.276604, 0.570619, 1.20948" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.280403, 0.28736, 0.299697, 0.320193, 0.353263, 0.407277, 0.500881, 0.679025", \
          "0.281938, 0.288906, 0.301254, 0.321748, 0.354836, 0.408863, 0.502473, 0.680629", \
          "0.285758, 0.292716, 0.305064, 0.325561, 0.358664, 0.412682, 0.506284, 0.684458", \
          "0.297021, 0.303965, 0.316299, 0.336782, 0.369891, 0.423914, 0.517542, 0.695668", \
          "0.328269, 0.335213, 0.347512, 0.367974, 0.401012, 0.454987, 0.548665, 0.726802", \
          "0.405915, 0.41288, 0.425155, 0.445605, 0.478635, 0.53259, 0.626068, 0.804309", \
          "0.586439, 0.593379, 0.605721, 0.626154, 0.65918, 0.7132, 0.806824, 0.984828", \
          "0.937092, 0.945953, 0.961376, 0.986142, 1.02409, 1.08259, 1.17979, 1.35986" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0426176, 0.0463296, 0.0533589, 0.0687728, 0.0974803, 0.146708, 0.240505, 0.44541", \
          "0.0426128, 0.0463373, 0.0533564, 0.0687741, 0.0974732, 0.146728, 0.240514, 0.445349", \
          "0.0426232, 0.046316, 0.0533505, 0.0687665, 0.0974835, 0.146721, 0.240521, 0.445519", \
          "0.0426235, 0.0463428, 0.0533537, 0.0687698, 0.0974816, 0.146739, 0.240534, 0.445512", \
          "0.0426609, 0.0463683, 0.0534018, 0.0687814, 0.0975106, 0.146751, 0.240473, 0.445433", \
          "0.0426623, 0.046407, 0.0534585, 0.0688754, 0.0976684, 0.146891, 0.240576, 0.445539", \
          "0.044528, 0.048276, 0.055727, 0.070535, 0.098855, 0.147737, 0.241159, 0.445657", \
          "0.063759, 0.068034, 0.076054, 0.091277, 0.119889, 0.167549, 0.256182, 0.454057" \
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
          "0.0877707, 0.0939021, 0.105835, 0.129049, 0.175844, 0.27407, 0.484801, 0.938659", \
          "0.0901046, 0.09623, 0.108169, 0.131374, 0.178192, 0.276427, 0.487159, 0.941008", \
          "0.0953649, 0.101495, 0.113422, 0.136624, 0.183429, 0.281703, 0.492441, 0.946294", \
          "0.107293, 0.113413, 0.125308, 0.148441, 0.195171, 0.293484, 0.50432, 0.95822", \
          "0.134077, 0.14018, 0.152049, 0.175098, 0.221743, 0.320072, 0.531097, 0.985155", \
          "0.178587, 0.185032, 0.197457, 0.221145, 0.268362, 0.366634, 0.577699, 1.03196", \
          "0.238757, 0.245715, 0.259409, 0.284233, 0.331801, 0.430519, 0.64228, 1.09653", \
          "0.304409, 0.313063, 0.329833, 0.358776, 0.408648, 0.507124, 0.718164, 1.17342" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0290001, 0.0349602, 0.0476632, 0.0752038, 0.136706, 0.2727, 0.56877, 1.20773", \
          "0.0289892, 0.03496, 0.0476699, 0.0751949, 0.136698, 0.272696, 0.568774, 1.20773", \
          "0.0289915, 0.0349433, 0.0476626, 0.0752232, 0.136707, 0.27272, 0.568789, 1.20779", \
          "0.0289964, 0.034949, 0.0476629, 0.0752481, 0.136717, 0.272723, 0.568785, 1.20778", \
          "0.0293117, 0.0352931, 0.0479715, 0.0754479, 0.136779, 0.272719, 0.568783, 1.20774", \
          "0.0326284, 0.0383746, 0.0507309, 0.0778316, 0.138238, 0.273053, 0.568787, 1.20778", \
          "0.0406431, 0.0458279, 0.0569208, 0.0820518, 0.140689, 0.274998, 0.570074, 1.20789", \
          "0.057188, 0.062594, 0.073068, 0.095251, 0.147857, 0.276812, 0.570964, 1.2099" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.290361, 0.297322, 0.309662, 0.330149, 0.363237, 0.417231, 0.510848, 0.689035", \
          "0.291443, 0.298403, 0.310757, 0.331256, 0.364362, 0.41837, 0.511982, 0.690172", \
          "0.294514, 0.301472, 0.313825, 0.334326, 0.36743, 0.421444, 0.515074, 0.693243", \
          "0.304798, 0.311759, 0.324059, 0.344554, 0.377656, 0.431672, 0.525304, 0.703482", \
          "0.335072, 0.342016, 0.354318, 0.374774, 0.4078, 0.46178, 0.555452, 0.733621", \
          "0.411964, 0.418934, 0.431219, 0.451644, 0.484668, 0.538612, 0.632133, 0.810365", \
          "0.591948, 0.598909, 0.611186, 0.631655, 0.66466, 0.718687, 0.812354, 0.990337", \
          "0.942136, 0.951075, 0.966486, 0.991213, 1.02914, 1.08774, 1.18516, 1.36536" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.042602, 0.0462888, 0.0533326, 0.0686189, 0.0977277, 0.147557, 0.241455, 0.446016", \
          "0.0425869, 0.0462907, 0.0533356, 0.0686172, 0.0977367, 0.147539, 0.241422, 0.446061", \
          "0.042605, 0.046285, 0.0533232, 0.0686092, 0.0977341, 0.147559, 0.241448, 0.446023", \
          "0.0426109, 0.0463257, 0.0533501, 0.0686296, 0.0977461, 0.14757, 0.241398, 0.445972", \
          "0.0426031, 0.0463443, 0.05336, 0.0686454, 0.0977903, 0.147592, 0.241478, 0.446121", \
          "0.0426484, 0.0463645, 0.0534226, 0.0687425, 0.0979041, 0.147721, 0.241578, 0.446142", \
          "0.044369, 0.048154, 0.055596, 0.070355, 0.099093, 0.148564, 0.242152, 0.446415", \
          "0.063567, 0.067847, 0.076029, 0.091135, 0.120092, 0.168775, 0.257858, 0.455167" \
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
          "0.0920335, 0.0978, 0.109188, 0.131798, 0.178305, 0.276603, 0.487452, 0.941426", \
          "0.0944522, 0.100218, 0.111603, 0.134214, 0.180728, 0.279044, 0.489896, 0.943862", \
          "0.0994657, 0.10523, 0.116623, 0.139233, 0.185743, 0.284073, 0.494936, 0.948899", \
          "0.110105, 0.115878, 0.127259, 0.149835, 0.196303, 0.294644, 0.505563, 0.959545", \
          "0.133319, 0.139074, 0.150427, 0.172944, 0.219327, 0.31768, 0.528731, 0.982831", \
          "0.175305, 0.181339, 0.193101, 0.216045, 0.262802, 0.361136, 0.572263, 1.02655", \
          "0.237877, 0.244507, 0.257054, 0.280705, 0.327587, 0.426199, 0.637889, 1.09224", \
          "0.314869, 0.323083, 0.337889, 0.363754, 0.411804, 0.510142, 0.721429, 1.17659" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0271506, 0.0331352, 0.0459384, 0.0739452, 0.136219, 0.272699, 0.568768, 1.20777", \
          "0.0271224, 0.0331199, 0.0459865, 0.0739466, 0.136201, 0.272709, 0.568768, 1.20775", \
          "0.027151, 0.0331539, 0.0459806, 0.0739864, 0.136217, 0.272721, 0.56879, 1.20775", \
          "0.0271541, 0.0331336, 0.045981, 0.0739547, 0.136221, 0.27271, 0.568773, 1.20777", \
          "0.0273024, 0.0332791, 0.0460751, 0.0740636, 0.136253, 0.272728, 0.568761, 1.20775", \
          "0.0292923, 0.0352494, 0.0479342, 0.0756792, 0.137243, 0.273047, 0.568818, 1.20773", \
          "0.033808, 0.0394407, 0.0515492, 0.0782224, 0.138712, 0.274346, 0.569736, 1.20793", \
          "0.044634, 0.050087, 0.061216, 0.085712, 0.142647, 0.275192, 0.570517, 1.2094" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.308178, 0.315123, 0.32745, 0.347935, 0.381024, 0.435034, 0.528607, 0.706752", \
          "0.309191, 0.316158, 0.328493, 0.349001, 0.382081, 0.436119, 0.529719, 0.707823", \
          "0.313279, 0.320229, 0.332577, 0.353079, 0.386196, 0.440226, 0.533818, 0.711966", \
          "0.325309, 0.332269, 0.344583, 0.365082, 0.398185, 0.452235, 0.545834, 0.723952", \
          "0.35523, 0.362179, 0.374501, 0.394945, 0.428, 0.48205, 0.575682, 0.753824", \
          "0.425337, 0.432289, 0.444576, 0.465038, 0.49809, 0.552075, 0.64566, 0.823847", \
          "0.584923, 0.591928, 0.604303, 0.624802, 0.657904, 0.711981, 0.805637, 0.983831", \
          "0.900093, 0.908125, 0.922262, 0.945364, 0.981847, 1.03976, 1.1372, 1.31805" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0426169, 0.04633, 0.053337, 0.0662435, 0.0900959, 0.135785, 0.229872, 0.438499", \
          "0.042613, 0.0463305, 0.0533559, 0.0662386, 0.0900982, 0.135805, 0.229764, 0.438472", \
          "0.0426094, 0.0463107, 0.0533327, 0.0662522, 0.0901042, 0.135777, 0.229849, 0.438546", \
          "0.0426275, 0.0463472, 0.0533786, 0.0662548, 0.0901206, 0.135816, 0.229835, 0.438594", \
          "0.0426519, 0.0463684, 0.0533932, 0.0662953, 0.0901357, 0.135831, 0.22992, 0.438423", \
          "0.0426583, 0.0463838, 0.0533788, 0.0663313, 0.090204, 0.135948, 0.22999, 0.438612", \
          "0.043603, 0.047226, 0.05406, 0.066945, 0.090632, 0.1362, 0.230204, 0.438658", \
          "0.05317, 0.05708, 0.064256, 0.077266, 0.101347, 0.146367, 0.238781, 0.443914" \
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
          "0.166094, 0.171879, 0.183272, 0.205856, 0.252243, 0.350469, 0.561381, 1.0155", \
          "0.167709, 0.173491, 0.184893, 0.207476, 0.253867, 0.352094, 0.563003, 1.01712", \
          "0.173379, 0.179172, 0.190556, 0.213144, 0.259546, 0.357756, 0.568682, 1.02278", \
          "0.188933, 0.194715, 0.206131, 0.228697, 0.27511, 0.373344, 0.584249, 1.03834", \
          "0.226246, 0.232027, 0.243439, 0.266008, 0.312408, 0.410664, 0.621596, 1.07565", \
          "0.307336, 0.313126, 0.324537, 0.347102, 0.393502, 0.491733, 0.702679, 1.15675", \
          "0.45221, 0.458005, 0.469429, 0.491962, 0.538235, 0.636393, 0.847337, 1.30143", \
          "0.70106, 0.706957, 0.718509, 0.74117, 0.787566, 0.885687, 1.09643, 1.55026" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0273613, 0.0333425, 0.0461743, 0.0741114, 0.136244, 0.27271, 0.568753, 1.20773", \
          "0.0273638, 0.0333645, 0.0461723, 0.0741091, 0.136259, 0.272686, 0.568745, 1.20772", \
          "0.0273429, 0.0333491, 0.0461467, 0.0740734, 0.136269, 0.272695, 0.568751, 1.20773", \
          "0.0273391, 0.0333492, 0.0461669, 0.0741004, 0.136264, 0.272715, 0.56877, 1.20771", \
          "0.0273696, 0.0333544, 0.0461956, 0.0741056, 0.136247, 0.272722, 0.568771, 1.20776", \
          "0.0273623, 0.033366, 0.0462101, 0.0741707, 0.136324, 0.27273, 0.568756, 1.20777", \
          "0.027573, 0.033577, 0.046328, 0.074261, 0.136206, 0.272659, 0.568825, 1.20776", \
          "0.028361, 0.034293, 0.046994, 0.074829, 0.13682, 0.272629, 0.568388, 1.20755" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.295264, 0.302192, 0.314463, 0.334873, 0.36786, 0.421788, 0.51538, 0.693569", \
          "0.298772, 0.305716, 0.31801, 0.338428, 0.371428, 0.425367, 0.518968, 0.697149", \
          "0.305235, 0.312185, 0.324505, 0.344956, 0.377991, 0.431932, 0.525538, 0.703731", \
          "0.317098, 0.32405, 0.336363, 0.356834, 0.389898, 0.443873, 0.537495, 0.715672", \
          "0.336058, 0.343009, 0.355314, 0.375794, 0.408844, 0.46284, 0.556485, 0.734656", \
          "0.362913, 0.369842, 0.382146, 0.402617, 0.435686, 0.489667, 0.583327, 0.761463", \
          "0.401581, 0.4084, 0.42058, 0.440784, 0.473444, 0.526794, 0.619605, 0.797412", \
          "0.438783, 0.445701, 0.457909, 0.478264, 0.511193, 0.564962, 0.658115, 0.835211" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0425925, 0.0462905, 0.0533012, 0.066219, 0.0900558, 0.135752, 0.229774, 0.438514", \
          "0.0425939, 0.0463132, 0.0533366, 0.0662123, 0.0900833, 0.135759, 0.229797, 0.438495", \
          "0.0426041, 0.0463135, 0.053325, 0.0662287, 0.0900644, 0.135738, 0.229803, 0.438461", \
          "0.0426036, 0.0463221, 0.0533113, 0.0662281, 0.0900908, 0.135715, 0.229752, 0.438439", \
          "0.0426285, 0.0463441, 0.0533302, 0.0662488, 0.0901167, 0.135811, 0.229816, 0.438561", \
          "0.0426589, 0.0463828, 0.0533493, 0.0662258, 0.0901258, 0.135812, 0.2298, 0.438464", \
          "0.0418587, 0.0455968, 0.0525432, 0.0653969, 0.0890234, 0.134293, 0.228485, 0.438097", \
          "0.042336, 0.04603, 0.05309, 0.065993, 0.089845, 0.135402, 0.228979, 0.436601" \
          );
        }
      }
    }
  }
}
