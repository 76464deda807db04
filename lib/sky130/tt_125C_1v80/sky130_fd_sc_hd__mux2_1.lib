/* grazespan_sky130_fd_sc_hd__mux2_1_tt_125C_1v80: written by `graze liberty sky130 tt_125C_1v80 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_125C_1v80") {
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
  nom_temperature : 125;
  nom_voltage : 1.8;
  operating_conditions ("tt_125C_1v80") {
    process : 1;
    temperature : 125;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_125C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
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
      capacitance : 0.00183544;
      rise_capacitance : 0.00183546;
      fall_capacitance : 0.00183541;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.0022212;
      rise_capacitance : 0.00222108;
      fall_capacitance : 0.00222132;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00419121;
      rise_capacitance : 0.00419445;
      fall_capacitance : 0.00418797;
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
          "0.0991856, 0.10512, 0.116367, 0.137304, 0.178024, 0.258971, 0.428217, 0.789181", \
          "0.101258, 0.107189, 0.118437, 0.139383, 0.180087, 0.261033, 0.430281, 0.791258", \
          "0.105872, 0.111806, 0.123055, 0.143993, 0.184653, 0.265606, 0.434862, 0.79583", \
          "0.116253, 0.122187, 0.133427, 0.15434, 0.194886, 0.27586, 0.445156, 0.806133", \
          "0.139942, 0.145837, 0.157007, 0.177807, 0.21783, 0.298794, 0.468215, 0.82931", \
          "0.178486, 0.184781, 0.196531, 0.217985, 0.258332, 0.338827, 0.508231, 0.869603", \
          "0.220182, 0.227619, 0.240971, 0.264132, 0.305488, 0.386459, 0.556611, 0.917953", \
          "0.244927, 0.254168, 0.27089, 0.298908, 0.344394, 0.428187, 0.597837, 0.959269" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0346342, 0.0400428, 0.0511107, 0.0739402, 0.123508, 0.233879, 0.476915, 1.00096", \
          "0.0346453, 0.0400651, 0.0511052, 0.0739285, 0.123514, 0.233886, 0.476909, 1.00103", \
          "0.0346432, 0.0400419, 0.0510871, 0.0739547, 0.123498, 0.233899, 0.476922, 1.00103", \
          "0.0346316, 0.0400522, 0.0511403, 0.0739739, 0.123526, 0.233905, 0.476888, 1.00096", \
          "0.0350782, 0.0405108, 0.0515357, 0.0742791, 0.123726, 0.233945, 0.476927, 1.001", \
          "0.0407878, 0.0460224, 0.0566372, 0.0785987, 0.126654, 0.235188, 0.476979, 1.00101", \
          "0.0517272, 0.0573592, 0.0678911, 0.0885082, 0.133556, 0.239124, 0.479071, 1.00168", \
          "0.06767, 0.074807, 0.087701, 0.109655, 0.151376, 0.248326, 0.481894, 1.00364" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.240779, 0.247987, 0.261189, 0.284003, 0.321814, 0.384217, 0.492824, 0.700964", \
          "0.242209, 0.249418, 0.262626, 0.285444, 0.323264, 0.38568, 0.494281, 0.702423", \
          "0.245198, 0.252409, 0.265615, 0.288427, 0.326262, 0.388675, 0.497289, 0.705428", \
          "0.253449, 0.260649, 0.273834, 0.296638, 0.33445, 0.396869, 0.505483, 0.713636", \
          "0.276716, 0.283904, 0.297092, 0.319861, 0.357637, 0.420006, 0.528557, 0.736719", \
          "0.336895, 0.344075, 0.357223, 0.379965, 0.417701, 0.480068, 0.588686, 0.796939", \
          "0.467863, 0.475575, 0.4895, 0.513288, 0.552403, 0.615995, 0.725206, 0.933512", \
          "0.676617, 0.685714, 0.702273, 0.730049, 0.774447, 0.844056, 0.958986, 1.17098" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0465425, 0.0522742, 0.0630808, 0.0818119, 0.113386, 0.170423, 0.285778, 0.53911", \
          "0.0465432, 0.0522816, 0.0630556, 0.0818112, 0.113393, 0.170405, 0.285835, 0.539207", \
          "0.0465295, 0.0522941, 0.0630668, 0.0818071, 0.113394, 0.170428, 0.285768, 0.539203", \
          "0.0465203, 0.052262, 0.063087, 0.0818313, 0.113412, 0.170456, 0.28586, 0.539232", \
          "0.0465684, 0.0523136, 0.0630979, 0.0818793, 0.113476, 0.170519, 0.28584, 0.539189", \
          "0.0466405, 0.0524043, 0.0632797, 0.082066, 0.113768, 0.170728, 0.285936, 0.539249", \
          "0.0568641, 0.0626518, 0.0733552, 0.091859, 0.12257, 0.177462, 0.289687, 0.540781", \
          "0.075799, 0.082582, 0.094688, 0.114995, 0.146487, 0.200021, 0.30866, 0.552889" \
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
          "0.102473, 0.108413, 0.119664, 0.140608, 0.181132, 0.26208, 0.431341, 0.792283", \
          "0.104475, 0.110406, 0.121656, 0.142613, 0.183117, 0.264065, 0.433327, 0.794283", \
          "0.10895, 0.114886, 0.12614, 0.147082, 0.187529, 0.268498, 0.437762, 0.79872", \
          "0.119132, 0.125067, 0.136312, 0.157234, 0.197534, 0.278523, 0.447825, 0.808799", \
          "0.142656, 0.148554, 0.15973, 0.180543, 0.220298, 0.30127, 0.470686, 0.831784", \
          "0.18137, 0.187672, 0.199438, 0.220942, 0.261389, 0.341921, 0.511339, 0.872724", \
          "0.223323, 0.230769, 0.244124, 0.267228, 0.308653, 0.389741, 0.560145, 0.921519", \
          "0.248681, 0.25792, 0.27457, 0.302581, 0.347967, 0.430771, 0.600553, 0.962233" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0347721, 0.0401505, 0.0511664, 0.0739694, 0.123525, 0.233885, 0.476948, 1.00104", \
          "0.0347452, 0.0401892, 0.0511979, 0.0739837, 0.123505, 0.233895, 0.476956, 1.00108", \
          "0.034759, 0.0401889, 0.0511632, 0.0740006, 0.123533, 0.233891, 0.476959, 1.00109", \
          "0.0347764, 0.0401727, 0.0512206, 0.0740429, 0.123568, 0.233876, 0.476926, 1.00105", \
          "0.0351929, 0.0406342, 0.0516139, 0.0744017, 0.12378, 0.233969, 0.476966, 1.00104", \
          "0.0409241, 0.0461601, 0.0568052, 0.0788361, 0.126827, 0.235258, 0.477006, 1.00106", \
          "0.0519027, 0.0574974, 0.0680244, 0.0886326, 0.13361, 0.239512, 0.479404, 1.00182", \
          "0.067863, 0.074876, 0.087722, 0.109766, 0.151478, 0.248452, 0.482246, 1.00407" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.249566, 0.256785, 0.27001, 0.292834, 0.330666, 0.39308, 0.50167, 0.709853", \
          "0.25066, 0.25789, 0.271113, 0.293947, 0.33179, 0.394209, 0.502808, 0.710991", \
          "0.253083, 0.260304, 0.27352, 0.296357, 0.334204, 0.396636, 0.505234, 0.713424", \
          "0.260554, 0.267761, 0.280962, 0.303764, 0.341579, 0.404002, 0.512618, 0.720798", \
          "0.28296, 0.290156, 0.303346, 0.326142, 0.36393, 0.426294, 0.534859, 0.743022", \
          "0.342512, 0.349699, 0.362853, 0.385629, 0.423361, 0.485729, 0.594329, 0.802596", \
          "0.473272, 0.480973, 0.494955, 0.51883, 0.558082, 0.621691, 0.730944, 0.939299", \
          "0.681636, 0.690795, 0.70722, 0.735112, 0.779594, 0.849361, 0.964588, 1.17709" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0465051, 0.0522628, 0.0632442, 0.0823826, 0.114445, 0.171592, 0.286814, 0.539778", \
          "0.0465057, 0.0522783, 0.0632314, 0.0824011, 0.114424, 0.1716, 0.286794, 0.539698", \
          "0.0465076, 0.0522774, 0.0632304, 0.0823911, 0.114448, 0.171536, 0.286823, 0.539836", \
          "0.0464749, 0.0522663, 0.0632501, 0.0824009, 0.114478, 0.171578, 0.286862, 0.539769", \
          "0.0465155, 0.0523038, 0.0632537, 0.0824611, 0.114538, 0.171665, 0.286775, 0.53983", \
          "0.0466059, 0.0524099, 0.0633936, 0.0826541, 0.114784, 0.171911, 0.286973, 0.539913", \
          "0.0569365, 0.0627604, 0.0737284, 0.092781, 0.124052, 0.179039, 0.290882, 0.541365", \
          "0.075854, 0.082617, 0.095278, 0.116181, 0.14836, 0.202099, 0.31075, 0.554853" \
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
          "0.109235, 0.115171, 0.126421, 0.147361, 0.187275, 0.267723, 0.437087, 0.798234", \
          "0.111235, 0.117165, 0.128418, 0.149362, 0.189273, 0.269731, 0.439099, 0.800227", \
          "0.115344, 0.121283, 0.132533, 0.153478, 0.193391, 0.273853, 0.443219, 0.804343", \
          "0.123467, 0.129399, 0.140648, 0.161582, 0.201475, 0.281947, 0.451342, 0.812496", \
          "0.141019, 0.146938, 0.15815, 0.179013, 0.218834, 0.299288, 0.468759, 0.829978", \
          "0.170646, 0.176977, 0.188816, 0.210432, 0.250993, 0.331764, 0.501277, 0.862621", \
          "0.206856, 0.214049, 0.227144, 0.250308, 0.292057, 0.373486, 0.543836, 0.905402", \
          "0.228256, 0.237074, 0.253042, 0.280152, 0.325546, 0.408699, 0.578744, 0.941001" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0314922, 0.0369554, 0.0479521, 0.0709871, 0.121307, 0.233021, 0.476905, 1.00106", \
          "0.0315413, 0.0369772, 0.0479505, 0.0709915, 0.121312, 0.233018, 0.476938, 1.00106", \
          "0.0315244, 0.0369723, 0.047987, 0.0709799, 0.12128, 0.233014, 0.476927, 1.00107", \
          "0.0315315, 0.0369478, 0.0479987, 0.071027, 0.1213, 0.233039, 0.476926, 1.00104", \
          "0.031658, 0.0370951, 0.0481864, 0.0711788, 0.121408, 0.233069, 0.476966, 1.00103", \
          "0.0347383, 0.0402832, 0.051246, 0.0740485, 0.12353, 0.233994, 0.4771, 1.00112", \
          "0.0412646, 0.0469267, 0.0579098, 0.0799779, 0.127711, 0.236678, 0.478792, 1.00179", \
          "0.053749, 0.060304, 0.07228, 0.094121, 0.138688, 0.242284, 0.480853, 1.00374" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.267452, 0.274645, 0.28784, 0.310636, 0.348451, 0.41085, 0.519423, 0.727585", \
          "0.268311, 0.275515, 0.288721, 0.311523, 0.34935, 0.411752, 0.520324, 0.728521", \
          "0.271612, 0.278819, 0.292016, 0.314839, 0.352668, 0.415084, 0.523674, 0.731847", \
          "0.279823, 0.287027, 0.30021, 0.323011, 0.360852, 0.42327, 0.531862, 0.740068", \
          "0.298688, 0.305874, 0.319053, 0.341847, 0.379629, 0.44199, 0.550607, 0.758832", \
          "0.344236, 0.351421, 0.364567, 0.387318, 0.42507, 0.487445, 0.596057, 0.804295", \
          "0.439683, 0.447355, 0.46142, 0.485526, 0.525128, 0.589592, 0.699442, 0.908074", \
          "0.610777, 0.6194, 0.635121, 0.662023, 0.705823, 0.77582, 0.891958, 1.10534" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0457961, 0.0505379, 0.0594898, 0.0755884, 0.104881, 0.160661, 0.276463, 0.53343", \
          "0.0458126, 0.0505759, 0.0594839, 0.075648, 0.104858, 0.160663, 0.276476, 0.533292", \
          "0.0458124, 0.0505745, 0.0594779, 0.0756316, 0.104909, 0.160635, 0.276468, 0.53342", \
          "0.0457823, 0.0505456, 0.0595052, 0.0756592, 0.104882, 0.160705, 0.276436, 0.533419", \
          "0.0458323, 0.0505985, 0.0594926, 0.075672, 0.104948, 0.160724, 0.276432, 0.533454", \
          "0.0458799, 0.0506792, 0.0596325, 0.0757872, 0.105098, 0.160848, 0.276589, 0.533395", \
          "0.0521254, 0.0569694, 0.0660666, 0.082477, 0.111599, 0.166281, 0.279653, 0.53465", \
          "0.063341, 0.068741, 0.078539, 0.095952, 0.126394, 0.181826, 0.294081, 0.544641" \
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
          "0.173297, 0.179254, 0.190526, 0.21146, 0.251312, 0.331697, 0.501083, 0.862279", \
          "0.174519, 0.180472, 0.191747, 0.212687, 0.252544, 0.332945, 0.50235, 0.863582", \
          "0.178729, 0.184686, 0.195962, 0.216902, 0.256769, 0.337162, 0.506573, 0.867816", \
          "0.191093, 0.197051, 0.208323, 0.229274, 0.26913, 0.349529, 0.518928, 0.880172", \
          "0.221525, 0.227488, 0.238764, 0.259708, 0.299576, 0.379959, 0.549355, 0.910607", \
          "0.277736, 0.28371, 0.295033, 0.316012, 0.355894, 0.436289, 0.60568, 0.966901", \
          "0.366155, 0.372163, 0.38352, 0.404539, 0.44435, 0.524524, 0.69375, 1.05501", \
          "0.512957, 0.519084, 0.530622, 0.551836, 0.591864, 0.672269, 0.841441, 1.20224" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0317213, 0.0372083, 0.0481855, 0.0711877, 0.121412, 0.233017, 0.476845, 1.00094", \
          "0.0318126, 0.0372394, 0.0481763, 0.0712033, 0.121418, 0.233039, 0.476892, 1.001", \
          "0.0317519, 0.0372256, 0.0482279, 0.0711855, 0.121433, 0.233052, 0.476918, 1.00103", \
          "0.0317875, 0.0372506, 0.0482167, 0.0712297, 0.121433, 0.23305, 0.476924, 1.00104", \
          "0.0318077, 0.0371809, 0.0482891, 0.0712367, 0.121453, 0.233044, 0.476926, 1.00103", \
          "0.032007, 0.0373531, 0.0484765, 0.0714103, 0.121559, 0.233125, 0.476923, 1.00098", \
          "0.0323591, 0.0377689, 0.0487958, 0.0716855, 0.121565, 0.232762, 0.476675, 1.00109", \
          "0.033246, 0.038738, 0.049736, 0.072508, 0.122449, 0.233355, 0.476542, 1.00042" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.263404, 0.27059, 0.283752, 0.30649, 0.344203, 0.406478, 0.514956, 0.722992", \
          "0.266564, 0.273756, 0.286932, 0.309685, 0.347408, 0.409713, 0.518208, 0.726273", \
          "0.272511, 0.279718, 0.292901, 0.315681, 0.353446, 0.415781, 0.524324, 0.73245", \
          "0.283302, 0.290513, 0.303707, 0.326514, 0.364314, 0.426692, 0.535275, 0.743439", \
          "0.298331, 0.305534, 0.318742, 0.341538, 0.379357, 0.44175, 0.550349, 0.758548", \
          "0.313974, 0.321197, 0.334384, 0.357217, 0.395038, 0.457451, 0.566057, 0.774256", \
          "0.328317, 0.335497, 0.348542, 0.37112, 0.408563, 0.470299, 0.577748, 0.785339", \
          "0.316166, 0.323344, 0.33655, 0.359234, 0.397008, 0.459117, 0.5672, 0.774392" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0457831, 0.0505031, 0.0594319, 0.0755675, 0.1048, 0.160515, 0.276241, 0.533175", \
          "0.0458141, 0.0505624, 0.0594801, 0.0756266, 0.104829, 0.160571, 0.276264, 0.533224", \
          "0.0458442, 0.0506184, 0.0595086, 0.0756594, 0.104932, 0.160641, 0.27642, 0.533325", \
          "0.0458684, 0.0506213, 0.0595774, 0.075694, 0.104943, 0.160683, 0.276511, 0.533326", \
          "0.0458995, 0.0506884, 0.0596047, 0.0757364, 0.104993, 0.160766, 0.276486, 0.533498", \
          "0.0459168, 0.050694, 0.0596047, 0.0757623, 0.105068, 0.160782, 0.276567, 0.533508", \
          "0.0453269, 0.0501099, 0.0589283, 0.0749775, 0.104047, 0.159352, 0.274688, 0.532507", \
          "0.045809, 0.050569, 0.05953, 0.075748, 0.105018, 0.160498, 0.27593, 0.53126" \
          );
        }
      }
    }
  }
}
