/* grazespan_sky130_fd_sc_hd__mux2_1_tt_m55C_1v62: written by `graze liberty sky130 tt_m55C_1v62 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_m55C_1v62") {
  /* model extrapolation: tt_m55C_1v62 lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.62;
  operating_conditions ("tt_m55C_1v62") {
    process : 1;
    temperature : -55;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_m55C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__mux2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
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
      capacitance : 0.0017431;
      rise_capacitance : 0.00174318;
      fall_capacitance : 0.00174303;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00212939;
      rise_capacitance : 0.00212969;
      fall_capacitance : 0.00212909;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00398437;
      rise_capacitance : 0.0039865;
      fall_capacitance : 0.00398225;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.111908, 0.115949, 0.119836, 0.12779, 0.135402, 0.16614, 0.228759, 0.360241, 0.639835, 1.23706", \
          "0.114569, 0.11861, 0.122496, 0.13045, 0.138058, 0.168803, 0.231435, 0.362935, 0.642524, 1.23975", \
          "0.120619, 0.124658, 0.128544, 0.136493, 0.144111, 0.174841, 0.23748, 0.36901, 0.648618, 1.24583", \
          "0.134188, 0.138227, 0.142108, 0.150048, 0.157646, 0.188305, 0.250884, 0.382465, 0.662167, 1.25942", \
          "0.164932, 0.168942, 0.172806, 0.180698, 0.188254, 0.21879, 0.281229, 0.412846, 0.692782, 1.29023", \
          "0.226687, 0.230841, 0.23482, 0.242914, 0.25062, 0.281393, 0.343783, 0.475277, 0.755287, 1.35301", \
          "0.325639, 0.330098, 0.33436, 0.342902, 0.350932, 0.382468, 0.445441, 0.57765, 0.85753, 1.45532", \
          "0.408795, 0.413707, 0.418357, 0.427519, 0.43599, 0.468494, 0.531656, 0.663426, 0.944288, 1.54191", \
          "0.476084, 0.481534, 0.486634, 0.496511, 0.505544, 0.539252, 0.602932, 0.734381, 1.01486, 1.6132" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.037968, 0.0420356, 0.0461121, 0.0548214, 0.0635306, 0.101307, 0.184521, 0.366072, 0.755727, 1.58962", \
          "0.0379809, 0.0420887, 0.0461642, 0.0548475, 0.0635128, 0.101329, 0.184538, 0.366075, 0.755714, 1.58963", \
          "0.0379721, 0.0420883, 0.0461699, 0.0548587, 0.0635511, 0.101329, 0.184539, 0.36608, 0.755712, 1.58962", \
          "0.0379697, 0.0420946, 0.0461317, 0.0548591, 0.063559, 0.101334, 0.184548, 0.366083, 0.755726, 1.58963", \
          "0.0380822, 0.0421786, 0.0462693, 0.0549982, 0.0636871, 0.101414, 0.184556, 0.366064, 0.755731, 1.58964", \
          "0.0400918, 0.0441901, 0.0482024, 0.0567834, 0.0653486, 0.10251, 0.184933, 0.366079, 0.75572, 1.58965", \
          "0.0453431, 0.0491931, 0.0530647, 0.0612876, 0.069539, 0.105836, 0.187488, 0.367538, 0.756242, 1.58962", \
          "0.051999, 0.05572, 0.059267, 0.067105, 0.074865, 0.109559, 0.189075, 0.368534, 0.757502, 1.5901", \
          "0.059035, 0.062576, 0.065992, 0.073485, 0.080967, 0.113942, 0.191283, 0.368918, 0.758286, 1.59103" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.375359, 0.379578, 0.383486, 0.391023, 0.397752, 0.421221, 0.458559, 0.518512, 0.619977, 0.808289", \
          "0.377237, 0.381467, 0.385375, 0.392913, 0.39965, 0.423134, 0.460483, 0.520456, 0.621921, 0.810238", \
          "0.381475, 0.385697, 0.389624, 0.397173, 0.403887, 0.427406, 0.464746, 0.524752, 0.626196, 0.814516", \
          "0.393399, 0.397611, 0.401512, 0.409057, 0.415783, 0.439266, 0.476659, 0.53669, 0.638203, 0.8265", \
          "0.426518, 0.430724, 0.434618, 0.442154, 0.448869, 0.472298, 0.509603, 0.569473, 0.67105, 0.859363", \
          "0.509631, 0.513841, 0.517744, 0.525265, 0.531987, 0.555414, 0.592707, 0.652606, 0.753943, 0.942097", \
          "0.704388, 0.7086, 0.712478, 0.719972, 0.726706, 0.750051, 0.78733, 0.847298, 0.948842, 1.13678", \
          "0.92604, 0.930235, 0.934171, 0.941717, 0.948479, 0.971912, 1.00921, 1.06931, 1.17089, 1.35899", \
          "1.13536, 1.14008, 1.14439, 1.15263, 1.15989, 1.18508, 1.22418, 1.28569, 1.38806, 1.57644" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0522013, 0.0544134, 0.0564984, 0.0606476, 0.064594, 0.0811714, 0.113381, 0.168574, 0.268092, 0.479549", \
          "0.0522127, 0.0543921, 0.0564957, 0.0606528, 0.0645839, 0.0811738, 0.113371, 0.168575, 0.268103, 0.479606", \
          "0.0522217, 0.0544172, 0.0564817, 0.0606591, 0.0645846, 0.081183, 0.113377, 0.168577, 0.268112, 0.479625", \
          "0.0522324, 0.0544042, 0.0565079, 0.0606577, 0.0646113, 0.0811729, 0.113407, 0.16858, 0.268108, 0.479505", \
          "0.0522492, 0.0544529, 0.0565271, 0.0606938, 0.0646423, 0.0812026, 0.113429, 0.168584, 0.268155, 0.479549", \
          "0.0522726, 0.0544716, 0.0565683, 0.060709, 0.0646908, 0.0813054, 0.113506, 0.168696, 0.268205, 0.479666", \
          "0.052356, 0.054625, 0.056676, 0.060922, 0.064979, 0.08163, 0.113733, 0.168925, 0.268258, 0.479787", \
          "0.056571, 0.058804, 0.060841, 0.064899, 0.068913, 0.084598, 0.115746, 0.170322, 0.269276, 0.480301", \
          "0.065691, 0.067882, 0.069996, 0.074422, 0.078371, 0.094148, 0.124815, 0.178366, 0.274845, 0.482715" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.114858, 0.118899, 0.122789, 0.130738, 0.138351, 0.169092, 0.231738, 0.363235, 0.642832, 1.24005", \
          "0.117465, 0.121504, 0.125392, 0.133349, 0.14096, 0.171701, 0.23436, 0.365882, 0.645479, 1.24268", \
          "0.123395, 0.127436, 0.131324, 0.139279, 0.146888, 0.177625, 0.240296, 0.371854, 0.651464, 1.24866", \
          "0.136788, 0.140822, 0.144704, 0.15265, 0.16025, 0.190916, 0.253524, 0.385132, 0.664842, 1.26208", \
          "0.167303, 0.171319, 0.175173, 0.183073, 0.190634, 0.221165, 0.283628, 0.415271, 0.695229, 1.29268", \
          "0.229209, 0.233372, 0.237363, 0.24548, 0.253214, 0.284, 0.3464, 0.477917, 0.757936, 1.35569", \
          "0.328341, 0.332812, 0.33708, 0.345628, 0.353669, 0.385223, 0.448317, 0.58078, 0.860673, 1.45846", \
          "0.411753, 0.416667, 0.421301, 0.430467, 0.438932, 0.471434, 0.534701, 0.666651, 0.947827, 1.54542", \
          "0.479317, 0.484752, 0.489844, 0.499706, 0.508715, 0.542402, 0.606152, 0.73776, 1.0185, 1.61699" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0379752, 0.0421013, 0.0461874, 0.054865, 0.0635486, 0.101317, 0.18453, 0.366111, 0.755762, 1.58964", \
          "0.0379984, 0.0420965, 0.0461416, 0.054842, 0.0635544, 0.101314, 0.184527, 0.366112, 0.755767, 1.58968", \
          "0.0379624, 0.0420935, 0.0461871, 0.0548712, 0.0635328, 0.101324, 0.184527, 0.366114, 0.755743, 1.58968", \
          "0.0380122, 0.0420913, 0.0461881, 0.0548654, 0.0635637, 0.101312, 0.184528, 0.366108, 0.755768, 1.58969", \
          "0.0380804, 0.0422131, 0.0462684, 0.0549947, 0.0636557, 0.101398, 0.184566, 0.366106, 0.755743, 1.58967", \
          "0.0402004, 0.044295, 0.0483073, 0.0568964, 0.0654804, 0.102548, 0.184933, 0.366097, 0.755763, 1.58968", \
          "0.0453033, 0.0492322, 0.0531, 0.0613279, 0.0695865, 0.105974, 0.18782, 0.367843, 0.756343, 1.58966", \
          "0.051939, 0.055683, 0.059316, 0.067105, 0.074883, 0.109515, 0.189315, 0.368945, 0.757881, 1.59026", \
          "0.05886, 0.062409, 0.065919, 0.073442, 0.08077, 0.113813, 0.191389, 0.369217, 0.758787, 1.59135" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.389776, 0.394012, 0.397925, 0.405475, 0.412209, 0.435719, 0.473105, 0.533086, 0.634563, 0.822996", \
          "0.391193, 0.395426, 0.399342, 0.406906, 0.413647, 0.437171, 0.474577, 0.534568, 0.636062, 0.82449", \
          "0.394653, 0.398902, 0.402807, 0.410365, 0.417104, 0.440636, 0.478035, 0.538062, 0.63954, 0.827993", \
          "0.405466, 0.409687, 0.413589, 0.42114, 0.427872, 0.45139, 0.488823, 0.548868, 0.650358, 0.838822", \
          "0.437362, 0.441582, 0.445488, 0.453012, 0.45973, 0.483197, 0.520536, 0.580464, 0.681991, 0.870409", \
          "0.51949, 0.523721, 0.527612, 0.535153, 0.541866, 0.565324, 0.602649, 0.662577, 0.763925, 0.952255", \
          "0.713556, 0.71778, 0.721679, 0.729179, 0.735899, 0.759292, 0.796593, 0.856566, 0.958141, 1.14621", \
          "0.935, 0.939249, 0.943148, 0.950732, 0.957409, 0.980887, 1.01827, 1.07832, 1.17999, 1.36814", \
          "1.1448, 1.14947, 1.15381, 1.16201, 1.16931, 1.19452, 1.23362, 1.29508, 1.39749, 1.58587" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0522883, 0.0544714, 0.0565711, 0.0607225, 0.0646, 0.0811323, 0.113603, 0.169682, 0.269647, 0.480599", \
          "0.0522755, 0.0544913, 0.0565579, 0.0607284, 0.0645861, 0.081146, 0.113587, 0.169665, 0.269664, 0.480555", \
          "0.0522809, 0.0544947, 0.0565606, 0.0607201, 0.0646064, 0.0811531, 0.113611, 0.169673, 0.26967, 0.480593", \
          "0.0523046, 0.0545008, 0.0565825, 0.0607306, 0.064617, 0.0811537, 0.113622, 0.16969, 0.269601, 0.480659", \
          "0.0523185, 0.0545075, 0.0565811, 0.0607246, 0.0646441, 0.0811808, 0.113629, 0.169694, 0.269696, 0.480667", \
          "0.0523504, 0.0545513, 0.0566526, 0.0607998, 0.0647155, 0.0812489, 0.113734, 0.169759, 0.269698, 0.48075", \
          "0.052479, 0.054648, 0.05678, 0.060947, 0.065, 0.08162, 0.114038, 0.169993, 0.269885, 0.480819", \
          "0.056351, 0.058492, 0.060613, 0.064785, 0.068714, 0.084358, 0.115789, 0.171362, 0.270753, 0.481174", \
          "0.065406, 0.067731, 0.069856, 0.074167, 0.078216, 0.094019, 0.124924, 0.179365, 0.276399, 0.483646" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.117937, 0.121769, 0.125474, 0.133112, 0.140494, 0.170719, 0.233222, 0.364887, 0.644671, 1.24206", \
          "0.120713, 0.124545, 0.128251, 0.135893, 0.143267, 0.173496, 0.23601, 0.367698, 0.647481, 1.24486", \
          "0.126679, 0.130513, 0.134215, 0.141856, 0.149235, 0.179459, 0.241985, 0.373696, 0.6535, 1.25087", \
          "0.139257, 0.143087, 0.146796, 0.154431, 0.161808, 0.192012, 0.254499, 0.386242, 0.666099, 1.26349", \
          "0.166998, 0.170817, 0.174508, 0.182122, 0.189473, 0.21958, 0.281964, 0.413726, 0.693748, 1.29127", \
          "0.224398, 0.228326, 0.232112, 0.239885, 0.247349, 0.277637, 0.339916, 0.471594, 0.751751, 1.34952", \
          "0.324292, 0.328445, 0.332425, 0.340514, 0.348197, 0.378962, 0.441678, 0.573985, 0.85411, 1.45203", \
          "0.412217, 0.416647, 0.420847, 0.429301, 0.437265, 0.468636, 0.531395, 0.663362, 0.944377, 1.54225", \
          "0.485723, 0.490437, 0.494896, 0.503768, 0.512024, 0.544067, 0.607072, 0.7388, 1.01956, 1.61809" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0360158, 0.0401192, 0.0442553, 0.0530713, 0.0618957, 0.100296, 0.184332, 0.36611, 0.755764, 1.58968", \
          "0.0360196, 0.0401458, 0.0442405, 0.0530325, 0.0618844, 0.10029, 0.184332, 0.366107, 0.755768, 1.58969", \
          "0.0360038, 0.0401374, 0.0442673, 0.0530646, 0.0618962, 0.100284, 0.184317, 0.366113, 0.755745, 1.58967", \
          "0.0359933, 0.0401598, 0.0442708, 0.0530855, 0.0618845, 0.100306, 0.184335, 0.366097, 0.755762, 1.58969", \
          "0.0360027, 0.0401694, 0.0442906, 0.0530989, 0.0619052, 0.100296, 0.184322, 0.366099, 0.755774, 1.58968", \
          "0.0375206, 0.0416216, 0.0457686, 0.0544758, 0.0632331, 0.10117, 0.184604, 0.366147, 0.755789, 1.58968", \
          "0.0406618, 0.044699, 0.0487403, 0.0573161, 0.0659124, 0.103385, 0.186509, 0.367469, 0.756227, 1.58973", \
          "0.044487, 0.048423, 0.052245, 0.060652, 0.069017, 0.105595, 0.187444, 0.368357, 0.757344, 1.59016", \
          "0.048566, 0.052403, 0.056216, 0.064302, 0.072406, 0.10802, 0.188669, 0.368548, 0.758089, 1.59094" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.412818, 0.417031, 0.420935, 0.42847, 0.435187, 0.458656, 0.496011, 0.555963, 0.657408, 0.845689", \
          "0.413936, 0.418157, 0.422065, 0.4296, 0.436338, 0.459826, 0.497181, 0.557162, 0.658616, 0.846903", \
          "0.418337, 0.422547, 0.426482, 0.434031, 0.440768, 0.464272, 0.501643, 0.561641, 0.663094, 0.851402", \
          "0.431541, 0.435769, 0.439666, 0.447208, 0.453936, 0.477429, 0.514874, 0.574898, 0.676358, 0.86466", \
          "0.465857, 0.470071, 0.473971, 0.481495, 0.488214, 0.51166, 0.548976, 0.608955, 0.710496, 0.898818", \
          "0.54571, 0.549922, 0.553824, 0.561345, 0.568069, 0.59151, 0.628838, 0.688764, 0.790235, 0.978533", \
          "0.728104, 0.732329, 0.736196, 0.743707, 0.750417, 0.773826, 0.811128, 0.871102, 0.972669, 1.16084", \
          "0.933374, 0.937625, 0.941554, 0.949163, 0.955875, 0.979406, 1.01685, 1.07694, 1.17858, 1.36678", \
          "1.12733, 1.13185, 1.13601, 1.14405, 1.15124, 1.17596, 1.21485, 1.27655, 1.37916, 1.56774" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0522032, 0.0543966, 0.0564916, 0.0606469, 0.0644918, 0.0790092, 0.105241, 0.154438, 0.253328, 0.469642", \
          "0.0522097, 0.0544136, 0.0564909, 0.0606486, 0.0644882, 0.0789847, 0.105235, 0.154444, 0.25333, 0.469647", \
          "0.0522239, 0.0544174, 0.0564913, 0.0606553, 0.0645171, 0.079009, 0.105256, 0.154442, 0.253391, 0.469547", \
          "0.0522228, 0.0544318, 0.0565039, 0.0606528, 0.0644997, 0.0790105, 0.105261, 0.154462, 0.253396, 0.469652", \
          "0.0522478, 0.0544367, 0.056519, 0.0606572, 0.0645151, 0.0790223, 0.105285, 0.154455, 0.253392, 0.469601", \
          "0.0522639, 0.0544727, 0.0565431, 0.0607293, 0.0645836, 0.0790704, 0.105355, 0.154564, 0.25347, 0.469621", \
          "0.052394, 0.054577, 0.056645, 0.060822, 0.064699, 0.079283, 0.105546, 0.154787, 0.253635, 0.469708", \
          "0.053598, 0.055749, 0.057788, 0.061836, 0.065735, 0.080026, 0.106191, 0.15516, 0.253917, 0.469919", \
          "0.058247, 0.060467, 0.062549, 0.066728, 0.070528, 0.08502, 0.110864, 0.159258, 0.256187, 0.471043" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.224076, 0.227915, 0.231628, 0.239264, 0.24664, 0.276792, 0.339134, 0.470709, 0.75054, 1.34813", \
          "0.225802, 0.22963, 0.233346, 0.240996, 0.248362, 0.278518, 0.340867, 0.472422, 0.752271, 1.34984", \
          "0.231771, 0.235619, 0.239322, 0.246965, 0.254351, 0.284499, 0.346841, 0.478417, 0.758254, 1.35583", \
          "0.248528, 0.252367, 0.256084, 0.263726, 0.271088, 0.301256, 0.363624, 0.495218, 0.775038, 1.3726", \
          "0.289445, 0.293286, 0.296999, 0.304634, 0.312016, 0.342149, 0.404485, 0.536084, 0.815948, 1.41348", \
          "0.383068, 0.38691, 0.390627, 0.398269, 0.405647, 0.435791, 0.498142, 0.629722, 0.909563, 1.50708", \
          "0.578217, 0.582079, 0.585813, 0.593472, 0.600853, 0.630987, 0.693309, 0.824914, 1.10478, 1.70225", \
          "0.767216, 0.771072, 0.774792, 0.782465, 0.789824, 0.819882, 0.88205, 1.01356, 1.29348, 1.89093", \
          "0.937966, 0.941836, 0.945576, 0.953272, 0.960643, 0.990787, 1.05297, 1.18433, 1.46413, 2.06157" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0362779, 0.0403908, 0.0445009, 0.0532947, 0.0620803, 0.100419, 0.184363, 0.36608, 0.755718, 1.58964", \
          "0.0362823, 0.0403767, 0.0445234, 0.053298, 0.0621101, 0.100416, 0.184351, 0.366078, 0.755722, 1.58961", \
          "0.0362833, 0.0404071, 0.0445236, 0.0533147, 0.0621118, 0.100428, 0.184365, 0.366091, 0.75572, 1.58964", \
          "0.0362762, 0.0403821, 0.0444963, 0.0532888, 0.0621139, 0.100425, 0.184347, 0.366092, 0.755708, 1.58962", \
          "0.0362938, 0.0404057, 0.044488, 0.053342, 0.0621308, 0.100431, 0.184359, 0.366097, 0.75574, 1.58964", \
          "0.0362884, 0.0404341, 0.0445465, 0.0533032, 0.06219, 0.100474, 0.184372, 0.366103, 0.755752, 1.58963", \
          "0.036426, 0.040552, 0.044653, 0.053478, 0.062307, 0.100593, 0.184459, 0.366149, 0.755779, 1.58967", \
          "0.036575, 0.0407, 0.044815, 0.053517, 0.062343, 0.100572, 0.184275, 0.366022, 0.75579, 1.58961", \
          "0.036866, 0.040976, 0.045064, 0.053808, 0.062616, 0.100803, 0.184447, 0.365729, 0.755553, 1.58969" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.391034, 0.395238, 0.399119, 0.406614, 0.413323, 0.436689, 0.473935, 0.533831, 0.63528, 0.823736", \
          "0.395511, 0.399734, 0.40363, 0.411148, 0.417848, 0.441248, 0.478512, 0.538412, 0.639864, 0.828289", \
          "0.403637, 0.407863, 0.411766, 0.419313, 0.426029, 0.44947, 0.486771, 0.5467, 0.64816, 0.836591", \
          "0.417851, 0.422079, 0.425988, 0.433526, 0.44026, 0.463737, 0.501091, 0.561043, 0.662533, 0.850967", \
          "0.443696, 0.447926, 0.451829, 0.459353, 0.466076, 0.489568, 0.526927, 0.586909, 0.688427, 0.876858", \
          "0.484797, 0.489026, 0.49292, 0.500457, 0.507189, 0.530666, 0.568022, 0.627975, 0.729518, 0.917914", \
          "0.551038, 0.555196, 0.559015, 0.566426, 0.573059, 0.596367, 0.633628, 0.693505, 0.794969, 0.983255", \
          "0.61083, 0.615, 0.618888, 0.626282, 0.632979, 0.65618, 0.693189, 0.752615, 0.853251, 1.04028", \
          "0.657081, 0.661273, 0.665166, 0.672619, 0.679287, 0.702651, 0.739709, 0.799382, 0.900289, 1.08711" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0522742, 0.0544788, 0.056571, 0.0607291, 0.0645816, 0.0790709, 0.105351, 0.154501, 0.253378, 0.469536", \
          "0.0522851, 0.0544825, 0.0565687, 0.0607285, 0.0645696, 0.0790779, 0.10535, 0.154507, 0.253401, 0.469645", \
          "0.0522834, 0.0544949, 0.0565703, 0.060735, 0.064566, 0.0790902, 0.105346, 0.154528, 0.253421, 0.469604", \
          "0.0522801, 0.0544904, 0.0565762, 0.0607417, 0.0646026, 0.0790997, 0.10537, 0.154562, 0.253423, 0.469546", \
          "0.0523059, 0.0545034, 0.0566009, 0.0607452, 0.0646253, 0.0791354, 0.105361, 0.154552, 0.253394, 0.469674", \
          "0.0523394, 0.0545652, 0.0566432, 0.0607856, 0.0646734, 0.07917, 0.105371, 0.154623, 0.253484, 0.46966", \
          "0.051189, 0.053399, 0.055571, 0.059754, 0.06374, 0.078449, 0.105069, 0.15441, 0.253452, 0.469707", \
          "0.051623, 0.053811, 0.055836, 0.060066, 0.063871, 0.078285, 0.104446, 0.153252, 0.25138, 0.467827", \
          "0.051871, 0.054053, 0.056121, 0.060299, 0.064164, 0.078606, 0.104853, 0.153859, 0.251969, 0.466589" \
          );
        }
      }
    }
  }
}
