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
    index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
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
      capacitance : 0.00180102;
      rise_capacitance : 0.00180086;
      fall_capacitance : 0.00180118;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00218657;
      rise_capacitance : 0.00218663;
      fall_capacitance : 0.00218652;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00411373;
      rise_capacitance : 0.00411628;
      fall_capacitance : 0.00411118;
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.093235, 0.096252, 0.0991337, 0.10525, 0.111102, 0.133784, 0.177562, 0.266883, 0.455807, 0.859077", \
          "0.09549, 0.0985042, 0.101391, 0.107492, 0.113343, 0.136026, 0.17981, 0.26914, 0.458064, 0.861324", \
          "0.100545, 0.103556, 0.106443, 0.112514, 0.118362, 0.141043, 0.184828, 0.274167, 0.463092, 0.866356", \
          "0.111882, 0.114901, 0.117786, 0.123798, 0.129632, 0.152254, 0.195981, 0.285359, 0.474346, 0.877631", \
          "0.13756, 0.14056, 0.143425, 0.149227, 0.154841, 0.177381, 0.221029, 0.310406, 0.499553, 0.903003", \
          "0.179796, 0.182982, 0.186003, 0.192074, 0.197771, 0.220397, 0.264713, 0.354175, 0.543343, 0.946966", \
          "0.209836, 0.213269, 0.216478, 0.222886, 0.228818, 0.251838, 0.296597, 0.386661, 0.576064, 0.979669", \
          "0.23041, 0.234112, 0.237574, 0.244361, 0.250599, 0.274228, 0.319603, 0.40961, 0.599504, 1.00313", \
          "0.269929, 0.274819, 0.279344, 0.288125, 0.295882, 0.323194, 0.37277, 0.463785, 0.652794, 1.05709" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0319135, 0.0347367, 0.0375899, 0.0435352, 0.0494837, 0.0746598, 0.130251, 0.253339, 0.521256, 1.09561", \
          "0.0319147, 0.0347266, 0.0376024, 0.043544, 0.0494265, 0.074688, 0.13025, 0.253345, 0.521257, 1.09561", \
          "0.0319032, 0.0347262, 0.0375893, 0.0435381, 0.0494809, 0.0746952, 0.130253, 0.25335, 0.52125, 1.09561", \
          "0.0319127, 0.0347918, 0.0375643, 0.0435908, 0.0494966, 0.0747297, 0.130276, 0.253352, 0.521261, 1.0956", \
          "0.0322666, 0.0351403, 0.0379867, 0.0439399, 0.0498457, 0.0749676, 0.130354, 0.253387, 0.521254, 1.09562", \
          "0.036817, 0.0394803, 0.0421844, 0.0479183, 0.0535942, 0.0780067, 0.132296, 0.254009, 0.521262, 1.09561", \
          "0.0421963, 0.0447408, 0.0472309, 0.052599, 0.057966, 0.0813839, 0.134516, 0.255527, 0.521926, 1.09563", \
          "0.0473695, 0.0498994, 0.0523785, 0.0575326, 0.0626379, 0.0850619, 0.136542, 0.2565, 0.522597, 1.09598", \
          "0.065632, 0.06867, 0.071568, 0.077305, 0.082505, 0.102965, 0.148627, 0.261049, 0.52369, 1.09767" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.256705, 0.260528, 0.264077, 0.27097, 0.277144, 0.298836, 0.333656, 0.390069, 0.486949, 0.670131", \
          "0.25827, 0.262086, 0.265645, 0.27254, 0.278716, 0.300415, 0.335246, 0.391667, 0.488549, 0.671724", \
          "0.261769, 0.265588, 0.269132, 0.276027, 0.282204, 0.30392, 0.338746, 0.395176, 0.492073, 0.675265", \
          "0.271569, 0.275389, 0.278927, 0.285811, 0.291985, 0.313674, 0.348515, 0.404969, 0.501852, 0.685014", \
          "0.298823, 0.302641, 0.306192, 0.313052, 0.319226, 0.340889, 0.375672, 0.432019, 0.528904, 0.712124", \
          "0.367558, 0.371369, 0.374908, 0.381804, 0.387958, 0.409585, 0.444338, 0.500712, 0.597519, 0.780741", \
          "0.447903, 0.451711, 0.455247, 0.462107, 0.468255, 0.489887, 0.52463, 0.581045, 0.677971, 0.861099", \
          "0.524735, 0.52874, 0.532462, 0.539655, 0.546078, 0.568356, 0.603575, 0.66031, 0.757432, 0.940579", \
          "0.792602, 0.797711, 0.802497, 0.811738, 0.81985, 0.847709, 0.889651, 0.952808, 1.05514, 1.24174" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0448768, 0.0470207, 0.0490663, 0.0530546, 0.0575722, 0.0749199, 0.104229, 0.15448, 0.252803, 0.467153", \
          "0.0448634, 0.0470308, 0.0490642, 0.0530475, 0.057563, 0.0749034, 0.10421, 0.154469, 0.252837, 0.467215", \
          "0.0448777, 0.0470434, 0.049049, 0.0530681, 0.0575832, 0.0749112, 0.104235, 0.154501, 0.252872, 0.467252", \
          "0.0448844, 0.0470582, 0.0490777, 0.0530705, 0.0575951, 0.0749067, 0.104238, 0.154508, 0.25277, 0.467271", \
          "0.0449094, 0.0470707, 0.0490941, 0.053102, 0.057615, 0.0749483, 0.104289, 0.154593, 0.252933, 0.467244", \
          "0.0449548, 0.0471225, 0.0491402, 0.0531808, 0.0577193, 0.075033, 0.104436, 0.154711, 0.252917, 0.4673", \
          "0.0452479, 0.0476266, 0.0499516, 0.0545421, 0.058929, 0.0760387, 0.105242, 0.155316, 0.253369, 0.467494", \
          "0.050874, 0.05333, 0.055661, 0.060315, 0.06466, 0.081354, 0.109674, 0.158411, 0.255006, 0.467989", \
          "0.070653, 0.073575, 0.076337, 0.081749, 0.086977, 0.10591, 0.136439, 0.183884, 0.274431, 0.480013" \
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0960707, 0.0990876, 0.101966, 0.107973, 0.11383, 0.136524, 0.180322, 0.269655, 0.458572, 0.861825", \
          "0.0982546, 0.101269, 0.104157, 0.110148, 0.116002, 0.138694, 0.182504, 0.271841, 0.460774, 0.864029", \
          "0.103192, 0.106208, 0.109091, 0.115041, 0.120889, 0.14358, 0.187382, 0.276741, 0.465677, 0.868932", \
          "0.114352, 0.117371, 0.120252, 0.126132, 0.131973, 0.15461, 0.198363, 0.287743, 0.476751, 0.880037", \
          "0.139909, 0.142909, 0.145773, 0.151578, 0.157072, 0.179578, 0.223229, 0.312629, 0.501791, 0.90522", \
          "0.182353, 0.185538, 0.188565, 0.194644, 0.200352, 0.222665, 0.267085, 0.356583, 0.545769, 0.949374", \
          "0.212545, 0.215963, 0.219179, 0.225565, 0.231489, 0.254181, 0.298922, 0.38918, 0.578636, 0.982259", \
          "0.233247, 0.236956, 0.240407, 0.247188, 0.253377, 0.276679, 0.321924, 0.41209, 0.602237, 1.00586", \
          "0.273387, 0.278301, 0.282812, 0.29146, 0.299226, 0.326399, 0.37529, 0.46641, 0.655585, 1.06013" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0319921, 0.0348019, 0.0376684, 0.0436258, 0.0494891, 0.0747092, 0.130244, 0.253342, 0.52129, 1.09557", \
          "0.0319644, 0.0348232, 0.0376726, 0.0436448, 0.0494689, 0.0746962, 0.130251, 0.253331, 0.521284, 1.09558", \
          "0.0319845, 0.034818, 0.0376727, 0.0436285, 0.0495453, 0.0747049, 0.130224, 0.253337, 0.521272, 1.09561", \
          "0.0319728, 0.0348346, 0.0376475, 0.0436507, 0.049551, 0.0747427, 0.130256, 0.253329, 0.521293, 1.09559", \
          "0.0323599, 0.0351877, 0.0380448, 0.0439743, 0.0498198, 0.07495, 0.130391, 0.253343, 0.521295, 1.09558", \
          "0.036898, 0.0395856, 0.0422895, 0.0479893, 0.0536766, 0.0782235, 0.132426, 0.254066, 0.521295, 1.09564", \
          "0.0422433, 0.0447947, 0.0472906, 0.0527202, 0.0580818, 0.0814715, 0.134719, 0.255801, 0.522068, 1.09563", \
          "0.0474058, 0.0499585, 0.0523843, 0.0575509, 0.0627314, 0.0850399, 0.136671, 0.256856, 0.52291, 1.09607", \
          "0.065625, 0.068768, 0.071616, 0.077142, 0.082445, 0.102846, 0.148821, 0.261174, 0.524037, 1.09814" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.266415, 0.270245, 0.273803, 0.280704, 0.286884, 0.308607, 0.343454, 0.399878, 0.496776, 0.680033", \
          "0.267578, 0.271402, 0.274959, 0.281872, 0.288051, 0.309787, 0.344647, 0.401084, 0.497985, 0.681229", \
          "0.270403, 0.274231, 0.277786, 0.284687, 0.290871, 0.312617, 0.347474, 0.403917, 0.500832, 0.684088", \
          "0.279324, 0.283137, 0.286681, 0.293569, 0.299746, 0.321459, 0.356315, 0.412772, 0.509671, 0.692909", \
          "0.305654, 0.309469, 0.313014, 0.3199, 0.326074, 0.347764, 0.382556, 0.438912, 0.535822, 0.719099", \
          "0.373709, 0.377526, 0.38107, 0.387956, 0.394136, 0.415778, 0.450548, 0.506929, 0.603791, 0.787022", \
          "0.453852, 0.457688, 0.461194, 0.468072, 0.474245, 0.495871, 0.530636, 0.587062, 0.683991, 0.867193", \
          "0.530776, 0.534768, 0.538502, 0.545712, 0.552154, 0.574385, 0.609631, 0.666386, 0.763503, 0.94672", \
          "0.798735, 0.803925, 0.808614, 0.817813, 0.825967, 0.853872, 0.895811, 0.959107, 1.0617, 1.24877" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0449466, 0.0471204, 0.049127, 0.0531237, 0.0575348, 0.0750198, 0.104958, 0.15571, 0.253932, 0.467975", \
          "0.0449465, 0.0471237, 0.0491322, 0.0531326, 0.05755, 0.075053, 0.104956, 0.155695, 0.253927, 0.467965", \
          "0.044928, 0.0471184, 0.0491423, 0.0531401, 0.0575473, 0.0750507, 0.104952, 0.155732, 0.253937, 0.467909", \
          "0.0449548, 0.0471073, 0.0491505, 0.0531175, 0.0575503, 0.0750618, 0.104964, 0.155732, 0.253895, 0.467828", \
          "0.0449815, 0.0471472, 0.0491563, 0.0531392, 0.0576054, 0.0750822, 0.10503, 0.155788, 0.254005, 0.468022", \
          "0.0450225, 0.0471908, 0.0492195, 0.053195, 0.0576995, 0.0752361, 0.105192, 0.155937, 0.254081, 0.468033", \
          "0.0452463, 0.0475266, 0.0497896, 0.0544246, 0.0588692, 0.0761443, 0.105928, 0.156476, 0.254447, 0.468088", \
          "0.050864, 0.053282, 0.055631, 0.06029, 0.064741, 0.081622, 0.110502, 0.159654, 0.256123, 0.468988", \
          "0.070626, 0.073535, 0.076337, 0.081906, 0.086974, 0.10587, 0.137424, 0.185755, 0.276513, 0.481621" \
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.101907, 0.104928, 0.10781, 0.113647, 0.119174, 0.140961, 0.184082, 0.273336, 0.462422, 0.86582", \
          "0.104153, 0.107171, 0.110054, 0.115897, 0.121419, 0.143205, 0.18634, 0.275597, 0.464682, 0.868068", \
          "0.108789, 0.111809, 0.114686, 0.120534, 0.12605, 0.147839, 0.190975, 0.280249, 0.469341, 0.872743", \
          "0.118307, 0.121325, 0.124207, 0.130048, 0.13557, 0.157336, 0.200437, 0.289724, 0.478831, 0.882245", \
          "0.139011, 0.142019, 0.144895, 0.150717, 0.156226, 0.177928, 0.220949, 0.310243, 0.499472, 0.90298", \
          "0.175723, 0.178918, 0.18195, 0.188062, 0.19379, 0.216073, 0.259623, 0.348999, 0.538301, 0.941995", \
          "0.204721, 0.208111, 0.21131, 0.217702, 0.223647, 0.246463, 0.290251, 0.380116, 0.569707, 0.973443", \
          "0.225673, 0.229262, 0.23265, 0.23936, 0.245534, 0.268951, 0.313089, 0.402867, 0.592938, 0.996727", \
          "0.270796, 0.275379, 0.279694, 0.287944, 0.295418, 0.322009, 0.368462, 0.458577, 0.648073, 1.05266" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0293664, 0.0322733, 0.0351192, 0.0410844, 0.0470557, 0.0726475, 0.129071, 0.253149, 0.52129, 1.09558", \
          "0.0293801, 0.0322728, 0.0351178, 0.041109, 0.0470512, 0.0726537, 0.129055, 0.253153, 0.52128, 1.0956", \
          "0.0293767, 0.0322653, 0.0350806, 0.0411069, 0.0470881, 0.0726586, 0.129065, 0.253172, 0.521288, 1.09563", \
          "0.0293841, 0.032272, 0.0350984, 0.0411032, 0.0470992, 0.0726759, 0.129083, 0.253172, 0.521291, 1.09565", \
          "0.0295277, 0.0324048, 0.0352305, 0.0411936, 0.0472207, 0.0727332, 0.129092, 0.253171, 0.521249, 1.09563", \
          "0.0320651, 0.0349244, 0.0377495, 0.043682, 0.0496284, 0.0749029, 0.130536, 0.253665, 0.521316, 1.09567", \
          "0.0348532, 0.0376694, 0.0404483, 0.0462565, 0.0520393, 0.0768783, 0.131848, 0.254821, 0.521983, 1.09568", \
          "0.0378279, 0.0406365, 0.0433345, 0.0490264, 0.0546571, 0.0788604, 0.133101, 0.255441, 0.522578, 1.09604", \
          "0.050696, 0.053646, 0.05643, 0.062098, 0.067351, 0.089634, 0.139861, 0.257849, 0.523572, 1.09771" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.284143, 0.287962, 0.291505, 0.29839, 0.304569, 0.326257, 0.36107, 0.417484, 0.514346, 0.697531", \
          "0.285133, 0.288961, 0.292511, 0.299408, 0.305588, 0.327299, 0.362118, 0.418545, 0.515407, 0.698596", \
          "0.288963, 0.292781, 0.296328, 0.303228, 0.309406, 0.331123, 0.365961, 0.422398, 0.519271, 0.702459", \
          "0.299339, 0.303166, 0.306697, 0.313591, 0.31977, 0.341478, 0.376323, 0.432776, 0.529637, 0.712849", \
          "0.324363, 0.328173, 0.331723, 0.338591, 0.344752, 0.366432, 0.401234, 0.457624, 0.554511, 0.737755", \
          "0.383158, 0.386996, 0.390514, 0.397391, 0.40355, 0.425206, 0.459984, 0.516368, 0.61326, 0.796509", \
          "0.450408, 0.454222, 0.457739, 0.464613, 0.470781, 0.492451, 0.527223, 0.583691, 0.680634, 0.863888", \
          "0.51224, 0.516254, 0.520022, 0.527259, 0.533671, 0.556244, 0.591834, 0.648857, 0.746147, 0.9295", \
          "0.74372, 0.748427, 0.752822, 0.761214, 0.768651, 0.794424, 0.834643, 0.897319, 1.00022, 1.18778" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0448764, 0.047051, 0.0490644, 0.0530532, 0.056717, 0.070438, 0.0955317, 0.143565, 0.242428, 0.460437", \
          "0.0448629, 0.0470328, 0.0490644, 0.0530628, 0.056732, 0.0704479, 0.0955449, 0.143527, 0.242388, 0.460363", \
          "0.0448765, 0.0470484, 0.049041, 0.0530697, 0.0567375, 0.0704708, 0.0955596, 0.143573, 0.242413, 0.460403", \
          "0.0448708, 0.0470504, 0.0490731, 0.0530716, 0.0567294, 0.0704717, 0.0955684, 0.143611, 0.242491, 0.460336", \
          "0.0448659, 0.0470687, 0.0490964, 0.0530957, 0.0567647, 0.0705056, 0.0956037, 0.143626, 0.24251, 0.4605", \
          "0.0449523, 0.0470598, 0.0491487, 0.0531465, 0.0568261, 0.0705985, 0.0956903, 0.143775, 0.242586, 0.460494", \
          "0.0453525, 0.0475486, 0.0495149, 0.0535564, 0.0571958, 0.0708788, 0.0960008, 0.14395, 0.242696, 0.460581", \
          "0.048894, 0.051101, 0.053131, 0.057197, 0.060788, 0.074254, 0.09863, 0.145585, 0.243637, 0.460779", \
          "0.06051, 0.062935, 0.065114, 0.069562, 0.073632, 0.08802, 0.113161, 0.160282, 0.256595, 0.469807" \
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.173767, 0.176798, 0.179691, 0.185549, 0.191074, 0.212853, 0.255905, 0.345085, 0.534203, 0.937729", \
          "0.175117, 0.17815, 0.181046, 0.186894, 0.192433, 0.214202, 0.257265, 0.346451, 0.535568, 0.939113", \
          "0.180062, 0.183096, 0.185992, 0.191845, 0.197378, 0.219156, 0.262211, 0.3514, 0.540513, 0.944049", \
          "0.19414, 0.197169, 0.200067, 0.205924, 0.211452, 0.233233, 0.276296, 0.365486, 0.554602, 0.958107", \
          "0.228544, 0.23158, 0.23447, 0.24033, 0.245867, 0.267638, 0.31069, 0.399888, 0.589002, 0.992517", \
          "0.299724, 0.302762, 0.305666, 0.31153, 0.317078, 0.338866, 0.381922, 0.471107, 0.66024, 1.06375", \
          "0.363884, 0.366922, 0.369817, 0.375691, 0.381226, 0.402923, 0.445934, 0.535134, 0.724267, 1.12779", \
          "0.418539, 0.421589, 0.424499, 0.43039, 0.435938, 0.457724, 0.500675, 0.589654, 0.778768, 1.18232", \
          "0.612648, 0.615766, 0.618725, 0.624707, 0.630332, 0.652292, 0.695414, 0.784551, 0.973459, 1.3767" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0296297, 0.0325282, 0.0353693, 0.0413649, 0.0473015, 0.0728169, 0.129149, 0.253142, 0.521235, 1.09557", \
          "0.0296253, 0.0325215, 0.0353352, 0.0413199, 0.047263, 0.0728002, 0.129146, 0.253175, 0.52124, 1.09555", \
          "0.0296438, 0.0325226, 0.0353435, 0.0413627, 0.0472858, 0.0728346, 0.129136, 0.253144, 0.521226, 1.09556", \
          "0.0296293, 0.0325236, 0.0353697, 0.0413801, 0.0473162, 0.0727936, 0.129155, 0.253179, 0.521251, 1.09562", \
          "0.0296183, 0.0325139, 0.03536, 0.0413361, 0.0473186, 0.0728653, 0.129159, 0.253155, 0.521256, 1.09562", \
          "0.0297152, 0.0325906, 0.0354151, 0.041416, 0.0473976, 0.072958, 0.129195, 0.253196, 0.521288, 1.09558", \
          "0.0297939, 0.0326507, 0.0354731, 0.0414712, 0.0473508, 0.072945, 0.129153, 0.253252, 0.521295, 1.09559", \
          "0.0300146, 0.032865, 0.0356964, 0.0417087, 0.0476322, 0.0731161, 0.129022, 0.252992, 0.521223, 1.09568", \
          "0.03094, 0.03382, 0.036607, 0.042608, 0.048517, 0.0739, 0.129919, 0.253225, 0.520729, 1.09523" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.275753, 0.279564, 0.283098, 0.289965, 0.296125, 0.317758, 0.352501, 0.408834, 0.505682, 0.688855", \
          "0.279014, 0.282836, 0.286373, 0.293264, 0.299424, 0.321069, 0.355831, 0.412194, 0.509056, 0.692281", \
          "0.285113, 0.28894, 0.292479, 0.299367, 0.305546, 0.327223, 0.362016, 0.418389, 0.515283, 0.698518", \
          "0.296465, 0.300283, 0.303833, 0.310723, 0.316903, 0.338607, 0.373428, 0.429829, 0.526725, 0.709992", \
          "0.31336, 0.31718, 0.320726, 0.327614, 0.333782, 0.35549, 0.390321, 0.446729, 0.543644, 0.726882", \
          "0.33358, 0.33739, 0.340945, 0.347851, 0.354003, 0.375712, 0.410547, 0.466961, 0.563901, 0.747143", \
          "0.347559, 0.351334, 0.354821, 0.36158, 0.367627, 0.38898, 0.423303, 0.479383, 0.576117, 0.75933", \
          "0.356005, 0.359826, 0.363306, 0.370091, 0.376186, 0.397628, 0.432061, 0.487829, 0.583704, 0.766384", \
          "0.355295, 0.359102, 0.362649, 0.369518, 0.375623, 0.397252, 0.431902, 0.48804, 0.584514, 0.766729" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0448879, 0.0470402, 0.0490807, 0.0530781, 0.0567357, 0.0704536, 0.0955431, 0.14353, 0.24232, 0.460225", \
          "0.0449282, 0.0470794, 0.049119, 0.0530896, 0.0567832, 0.0705117, 0.0955938, 0.143544, 0.242385, 0.4603", \
          "0.0449225, 0.0470909, 0.0491243, 0.053145, 0.056801, 0.0705138, 0.0955858, 0.143617, 0.242451, 0.460306", \
          "0.0449498, 0.0471054, 0.0491465, 0.0531315, 0.0568152, 0.0705385, 0.0956352, 0.14361, 0.242441, 0.460347", \
          "0.0449579, 0.0471395, 0.049127, 0.0531669, 0.0568357, 0.0705413, 0.095662, 0.143661, 0.242393, 0.460411", \
          "0.0449451, 0.0471673, 0.0491958, 0.0531804, 0.0568451, 0.0705786, 0.0956519, 0.143736, 0.242444, 0.460439", \
          "0.0439809, 0.0461672, 0.0481841, 0.0521474, 0.0557073, 0.0693145, 0.0945721, 0.142976, 0.242191, 0.460347", \
          "0.0443275, 0.0464171, 0.0484545, 0.0524912, 0.0560707, 0.0697288, 0.0945236, 0.142117, 0.240806, 0.459584", \
          "0.04473, 0.046908, 0.048915, 0.052887, 0.05663, 0.070334, 0.095419, 0.143345, 0.241753, 0.458512" \
          );
        }
      }
    }
  }
}
