/* grazespan_sky130_fd_sc_hd__mux2_1_ss_100C_1v60: written by `graze liberty sky130 ss_100C_1v60 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_ss_100C_1v60") {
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
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map ("VPWR", 1.6);
  voltage_map ("VPB", 1.6);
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
      capacitance : 0.0017545;
      rise_capacitance : 0.00175528;
      fall_capacitance : 0.00175372;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00214028;
      rise_capacitance : 0.0021414;
      fall_capacitance : 0.00213916;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00401905;
      rise_capacitance : 0.0040234;
      fall_capacitance : 0.00401471;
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
          "0.163187, 0.17219, 0.190597, 0.22416, 0.286798, 0.411403, 0.673029, 1.23112", \
          "0.1657, 0.174681, 0.193091, 0.226659, 0.289308, 0.41392, 0.67555, 1.23362", \
          "0.171492, 0.180439, 0.19885, 0.23241, 0.295073, 0.419701, 0.681333, 1.2394", \
          "0.184503, 0.193367, 0.211772, 0.245315, 0.307965, 0.432614, 0.694269, 1.25233", \
          "0.213881, 0.222729, 0.240994, 0.274444, 0.336992, 0.461624, 0.723399, 1.28156", \
          "0.279725, 0.288558, 0.305853, 0.339306, 0.401836, 0.526538, 0.788436, 1.34682", \
          "0.391734, 0.401466, 0.41952, 0.453994, 0.518393, 0.644219, 0.9062, 1.46467", \
          "0.548668, 0.560834, 0.582256, 0.620085, 0.688913, 0.816597, 1.07975, 1.63903" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0517187, 0.0595922, 0.0758119, 0.109947, 0.18449, 0.350433, 0.715026, 1.49931", \
          "0.0517516, 0.0596085, 0.0758157, 0.109968, 0.184495, 0.350428, 0.715044, 1.49932", \
          "0.0517698, 0.0595798, 0.0757862, 0.109942, 0.184487, 0.35044, 0.715053, 1.49936", \
          "0.0517788, 0.0596232, 0.0758379, 0.109987, 0.184492, 0.35044, 0.715051, 1.49932", \
          "0.0517767, 0.0596179, 0.0758744, 0.110083, 0.184562, 0.350453, 0.715036, 1.49935", \
          "0.0531836, 0.0608786, 0.0768877, 0.110725, 0.184903, 0.350561, 0.715048, 1.49936", \
          "0.0645127, 0.0713963, 0.0862905, 0.118373, 0.190319, 0.35309, 0.715209, 1.49931", \
          "0.090597, 0.096822, 0.109578, 0.13775, 0.203005, 0.359714, 0.718826, 1.50117" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.450296, 0.461748, 0.482089, 0.515924, 0.570172, 0.657646, 0.806695, 1.08656", \
          "0.452808, 0.464271, 0.484621, 0.518462, 0.572728, 0.6602, 0.809253, 1.08911", \
          "0.457354, 0.468821, 0.489174, 0.523029, 0.577295, 0.664792, 0.813857, 1.09369", \
          "0.467999, 0.47945, 0.499798, 0.533645, 0.587955, 0.675499, 0.824582, 1.10442", \
          "0.495749, 0.507194, 0.527519, 0.561335, 0.615575, 0.702978, 0.852059, 1.13199", \
          "0.566151, 0.577592, 0.59792, 0.631722, 0.685938, 0.773354, 0.922298, 1.20198", \
          "0.7357, 0.747133, 0.767414, 0.801175, 0.855339, 0.942753, 1.09182, 1.37157", \
          "1.10714, 1.1198, 1.14204, 1.17809, 1.23465, 1.3241, 1.47429, 1.75437" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0718407, 0.0787866, 0.0928496, 0.119795, 0.166183, 0.244156, 0.39438, 0.723237", \
          "0.0718449, 0.0787872, 0.0928361, 0.119769, 0.166178, 0.244182, 0.394439, 0.723161", \
          "0.071828, 0.0787811, 0.0928531, 0.119785, 0.166163, 0.244165, 0.394426, 0.723235", \
          "0.0718469, 0.078814, 0.0928385, 0.119803, 0.166185, 0.244163, 0.394426, 0.723182", \
          "0.0718383, 0.0788287, 0.0928891, 0.119814, 0.166208, 0.2442, 0.394456, 0.723166", \
          "0.071941, 0.0788781, 0.0929256, 0.119893, 0.166294, 0.244303, 0.394527, 0.72328", \
          "0.072031, 0.079122, 0.093162, 0.120202, 0.166698, 0.244652, 0.394709, 0.723367", \
          "0.09055, 0.097896, 0.111339, 0.137068, 0.182055, 0.25685, 0.401733, 0.726258" \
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
          "0.168447, 0.17731, 0.195638, 0.229228, 0.291888, 0.416509, 0.67814, 1.23621", \
          "0.170903, 0.179761, 0.198072, 0.231663, 0.294336, 0.41897, 0.680593, 1.23866", \
          "0.176536, 0.185397, 0.203678, 0.237253, 0.299958, 0.4246, 0.686237, 1.24428", \
          "0.1893, 0.198155, 0.216302, 0.24987, 0.312547, 0.437238, 0.698899, 1.25696", \
          "0.218323, 0.227175, 0.245123, 0.278603, 0.341177, 0.465823, 0.727597, 1.28575", \
          "0.283996, 0.292826, 0.309725, 0.343204, 0.405745, 0.530466, 0.792364, 1.35074", \
          "0.396509, 0.406247, 0.424298, 0.45807, 0.52264, 0.648609, 0.91061, 1.46908", \
          "0.55444, 0.566502, 0.587919, 0.62449, 0.693378, 0.821187, 1.08477, 1.64431" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0519082, 0.0597524, 0.0759251, 0.110014, 0.184504, 0.350434, 0.715135, 1.49939", \
          "0.0519081, 0.0597543, 0.0759318, 0.11002, 0.184502, 0.350414, 0.715138, 1.49941", \
          "0.0519489, 0.0597693, 0.0759041, 0.110035, 0.184504, 0.350407, 0.715109, 1.49944", \
          "0.0519523, 0.0597661, 0.075914, 0.110045, 0.184512, 0.350432, 0.715139, 1.4994", \
          "0.0519697, 0.0598098, 0.0759947, 0.110109, 0.184572, 0.35045, 0.715141, 1.49943", \
          "0.0533307, 0.0610368, 0.0770041, 0.110791, 0.184896, 0.350547, 0.715131, 1.49943", \
          "0.0647167, 0.0716587, 0.0864928, 0.118636, 0.190676, 0.353345, 0.715332, 1.49943", \
          "0.090897, 0.097113, 0.109796, 0.137674, 0.203221, 0.360054, 0.719593, 1.50157" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.467183, 0.478651, 0.499015, 0.532879, 0.587157, 0.67464, 0.823681, 1.10356", \
          "0.469313, 0.480785, 0.501164, 0.535047, 0.589339, 0.676824, 0.825873, 1.10573", \
          "0.473243, 0.48472, 0.505104, 0.538985, 0.593301, 0.680808, 0.829858, 1.10975", \
          "0.482888, 0.494346, 0.514706, 0.548579, 0.602911, 0.690473, 0.839529, 1.11941", \
          "0.509169, 0.520634, 0.540968, 0.574816, 0.629081, 0.716502, 0.865544, 1.14547", \
          "0.578054, 0.589522, 0.60986, 0.643694, 0.697922, 0.785355, 0.934274, 1.21402", \
          "0.746505, 0.757951, 0.778257, 0.81206, 0.866225, 0.953664, 1.10271, 1.38244", \
          "1.1181, 1.13076, 1.153, 1.18902, 1.24569, 1.33514, 1.48529, 1.76545" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0719294, 0.0787444, 0.0927883, 0.119906, 0.167503, 0.246623, 0.39663, 0.724615", \
          "0.0719403, 0.0787569, 0.0927948, 0.119897, 0.167498, 0.246628, 0.396625, 0.724611", \
          "0.0719371, 0.0787696, 0.0927993, 0.119899, 0.167495, 0.246602, 0.396605, 0.724564", \
          "0.0719538, 0.0787856, 0.0928068, 0.119898, 0.167522, 0.246644, 0.396602, 0.72456", \
          "0.0719306, 0.0787865, 0.092812, 0.11992, 0.167541, 0.246643, 0.396618, 0.724559", \
          "0.0720322, 0.0788233, 0.0928681, 0.119988, 0.167624, 0.246753, 0.396668, 0.724627", \
          "0.07212, 0.079079, 0.093176, 0.120257, 0.168011, 0.247117, 0.396915, 0.724767", \
          "0.090543, 0.097616, 0.111275, 0.137147, 0.183434, 0.259567, 0.404179, 0.727696" \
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
          "0.17922, 0.188072, 0.204932, 0.236563, 0.297553, 0.421669, 0.683583, 1.24201", \
          "0.181805, 0.190658, 0.207518, 0.239152, 0.300146, 0.42427, 0.686179, 1.24461", \
          "0.18782, 0.196676, 0.213536, 0.245166, 0.306177, 0.430318, 0.692225, 1.25065", \
          "0.200232, 0.209089, 0.225946, 0.257578, 0.318586, 0.442757, 0.704691, 1.26309", \
          "0.226352, 0.235204, 0.252046, 0.283632, 0.34457, 0.468743, 0.730747, 1.28919", \
          "0.283441, 0.29231, 0.309152, 0.34069, 0.401546, 0.525697, 0.787818, 1.34643", \
          "0.388152, 0.397836, 0.415915, 0.448963, 0.511196, 0.636262, 0.898512, 1.45729", \
          "0.552543, 0.563952, 0.584614, 0.620767, 0.685507, 0.811494, 1.07492, 1.6346" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0460558, 0.0540052, 0.0705082, 0.105295, 0.181374, 0.34956, 0.715129, 1.49941", \
          "0.0460518, 0.0540611, 0.0705178, 0.105293, 0.181383, 0.349575, 0.715137, 1.4994", \
          "0.0460716, 0.0540529, 0.070507, 0.105276, 0.181387, 0.349564, 0.715118, 1.49945", \
          "0.0460865, 0.0540864, 0.0704978, 0.105318, 0.181373, 0.349567, 0.715129, 1.49944", \
          "0.0461042, 0.0540478, 0.0704973, 0.105317, 0.181419, 0.349583, 0.715135, 1.49942", \
          "0.0466702, 0.0545695, 0.0709408, 0.105595, 0.181537, 0.349585, 0.715152, 1.49945", \
          "0.0522054, 0.0602248, 0.0765142, 0.11068, 0.185393, 0.351451, 0.715438, 1.49946", \
          "0.064543, 0.072444, 0.088153, 0.120885, 0.192374, 0.355542, 0.71858, 1.50122" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.500066, 0.511511, 0.531837, 0.56566, 0.619917, 0.707401, 0.856433, 1.13624", \
          "0.501071, 0.512521, 0.53286, 0.566692, 0.620973, 0.708435, 0.857484, 1.13729", \
          "0.505299, 0.516758, 0.537107, 0.570965, 0.625245, 0.71275, 0.86179, 1.1416", \
          "0.5171, 0.528557, 0.548909, 0.582761, 0.637084, 0.724658, 0.873719, 1.1535", \
          "0.545958, 0.557402, 0.577734, 0.61155, 0.665803, 0.753237, 0.902423, 1.1823", \
          "0.611254, 0.622694, 0.643027, 0.676838, 0.731085, 0.818568, 0.967501, 1.24738", \
          "0.761117, 0.772571, 0.792852, 0.826639, 0.880847, 0.968301, 1.11737, 1.3972", \
          "1.08107, 1.09348, 1.11534, 1.15134, 1.20825, 1.29845, 1.44927, 1.7297" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0718369, 0.0781384, 0.0898556, 0.11115, 0.150078, 0.224274, 0.376484, 0.711924", \
          "0.0718428, 0.0781434, 0.0898601, 0.111151, 0.15009, 0.224284, 0.376481, 0.711865", \
          "0.0718333, 0.0781359, 0.089879, 0.111156, 0.150094, 0.224299, 0.376518, 0.711866", \
          "0.0718511, 0.0781621, 0.0898871, 0.111184, 0.150113, 0.22433, 0.376468, 0.71195", \
          "0.0718699, 0.0781631, 0.0899062, 0.111182, 0.150126, 0.224345, 0.376514, 0.711939", \
          "0.0719385, 0.0782253, 0.0899508, 0.111285, 0.150215, 0.224428, 0.376556, 0.711897", \
          "0.072, 0.078292, 0.090127, 0.111493, 0.150499, 0.224694, 0.376668, 0.712026", \
          "0.081236, 0.087555, 0.099385, 0.120648, 0.159039, 0.231499, 0.38082, 0.713728" \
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
          "0.301073, 0.309963, 0.326857, 0.358486, 0.419415, 0.543464, 0.805406, 1.36395", \
          "0.302758, 0.311646, 0.328539, 0.360175, 0.421103, 0.54517, 0.807101, 1.36567", \
          "0.307814, 0.316705, 0.333588, 0.365241, 0.426162, 0.550232, 0.812169, 1.37074", \
          "0.322124, 0.331016, 0.347904, 0.379523, 0.440486, 0.564563, 0.826488, 1.38505", \
          "0.358607, 0.367497, 0.384389, 0.416015, 0.476933, 0.600904, 0.862876, 1.42141", \
          "0.443356, 0.452252, 0.469149, 0.500782, 0.561707, 0.685737, 0.947571, 1.50608", \
          "0.612776, 0.621698, 0.638648, 0.670305, 0.731234, 0.855279, 1.11716, 1.67553", \
          "0.897895, 0.906896, 0.923938, 0.955693, 1.01657, 1.14027, 1.4018, 1.96012" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.046393, 0.0543075, 0.0707635, 0.10553, 0.181492, 0.349539, 0.715009, 1.49928", \
          "0.0463709, 0.0543863, 0.070822, 0.105544, 0.181507, 0.349552, 0.715048, 1.49933", \
          "0.0463445, 0.054365, 0.0708112, 0.105526, 0.181501, 0.349562, 0.715028, 1.49933", \
          "0.0464126, 0.0543961, 0.0707956, 0.105555, 0.181519, 0.349564, 0.715052, 1.49935", \
          "0.0463738, 0.0543582, 0.0708107, 0.105533, 0.181524, 0.349551, 0.715063, 1.49935", \
          "0.0464557, 0.0544227, 0.070905, 0.105581, 0.181519, 0.349575, 0.715033, 1.49934", \
          "0.046635, 0.05469, 0.071206, 0.105919, 0.181629, 0.349591, 0.715085, 1.49939", \
          "0.047282, 0.05525, 0.071733, 0.106445, 0.181726, 0.349029, 0.714584, 1.49944" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.483782, 0.495207, 0.515491, 0.549243, 0.603397, 0.690761, 0.839731, 1.11953", \
          "0.48789, 0.499335, 0.519637, 0.553403, 0.607564, 0.694949, 0.843927, 1.12376", \
          "0.496187, 0.507634, 0.527962, 0.561766, 0.615952, 0.703355, 0.852357, 1.13222", \
          "0.51194, 0.523407, 0.54376, 0.577604, 0.631836, 0.719263, 0.868288, 1.1482", \
          "0.542264, 0.553725, 0.574066, 0.607922, 0.662183, 0.749642, 0.898698, 1.17861", \
          "0.590184, 0.60165, 0.621989, 0.655839, 0.71012, 0.797564, 0.946614, 1.22652", \
          "0.660065, 0.671518, 0.691853, 0.72572, 0.78, 0.867471, 1.01655, 1.29641", \
          "0.7614, 0.772754, 0.792948, 0.826472, 0.880286, 0.967048, 1.11482, 1.39267" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.071884, 0.0781946, 0.0899179, 0.111206, 0.150113, 0.224297, 0.376355, 0.711763", \
          "0.0719137, 0.0782153, 0.0899243, 0.111211, 0.150134, 0.224306, 0.376394, 0.711803", \
          "0.0719205, 0.0782345, 0.0899674, 0.111235, 0.150174, 0.224348, 0.37647, 0.711849", \
          "0.0719226, 0.0782496, 0.089984, 0.111281, 0.150206, 0.224354, 0.376484, 0.711921", \
          "0.071946, 0.0782614, 0.0899952, 0.111303, 0.150191, 0.224391, 0.376494, 0.71196", \
          "0.0720301, 0.0783246, 0.0900407, 0.111355, 0.150291, 0.224428, 0.37658, 0.711861", \
          "0.072041, 0.078322, 0.090101, 0.11133, 0.150365, 0.224517, 0.376662, 0.711982", \
          "0.071368, 0.077752, 0.089459, 0.110617, 0.149331, 0.223084, 0.373535, 0.709303" \
          );
        }
      }
    }
  }
}
