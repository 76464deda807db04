/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_125C_1v62: written by `graze liberty sky130 tt_125C_1v62 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_125C_1v62") {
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
  nom_voltage : 1.62;
  operating_conditions ("tt_125C_1v62") {
    process : 1;
    temperature : 125;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_125C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
  }
  cell ("sky130_fd_sc_hd__a21oi_2") {
    area : 8.758400000;
    cell_footprint : "sky130_fd_sc_hd__a21oi";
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
    pin ("A1") {
      direction : input;
      capacitance : 0.0047579;
      rise_capacitance : 0.00473883;
      fall_capacitance : 0.00477697;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00516445;
      rise_capacitance : 0.00516051;
      fall_capacitance : 0.00516838;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00491144;
      rise_capacitance : 0.00491207;
      fall_capacitance : 0.0049108;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&!B1) | (!A2&!B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        sdf_cond : "A2&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0707125, 0.0734713, 0.0761897, 0.0822635, 0.0882418, 0.101578, 0.114753, 0.14431, 0.173682, 0.240004, 0.306182, 0.455829, 0.605476, 0.944213, 1.28282", \
          "0.0721683, 0.0750031, 0.0777969, 0.0840213, 0.0901343, 0.103703, 0.117038, 0.146834, 0.17635, 0.242855, 0.309129, 0.458885, 0.608587, 0.947376, 1.28602", \
          "0.0764972, 0.0793378, 0.0821544, 0.088448, 0.0946452, 0.108424, 0.121953, 0.152089, 0.181835, 0.248643, 0.315095, 0.465061, 0.614867, 0.95375, 1.29245", \
          "0.0887451, 0.0915193, 0.0942751, 0.100462, 0.106597, 0.120328, 0.133894, 0.164213, 0.194174, 0.261385, 0.328124, 0.478448, 0.628452, 0.967557, 1.30638", \
          "0.115759, 0.118579, 0.121351, 0.127512, 0.133557, 0.147075, 0.160467, 0.190591, 0.220518, 0.287879, 0.354802, 0.505573, 0.655879, 0.995375, 1.33438", \
          "0.156421, 0.160351, 0.164174, 0.172495, 0.180423, 0.197313, 0.213103, 0.24617, 0.276355, 0.34351, 0.410432, 0.561348, 0.711876, 1.05188, 1.39121", \
          "0.186551, 0.191633, 0.196546, 0.207145, 0.217144, 0.238071, 0.25727, 0.296633, 0.332306, 0.405216, 0.472322, 0.623294, 0.773923, 1.11424, 1.45378", \
          "0.208232, 0.214366, 0.22029, 0.233037, 0.245006, 0.269873, 0.292434, 0.337946, 0.378488, 0.459977, 0.533019, 0.685137, 0.835856, 1.17628, 1.5161", \
          "0.243835, 0.251885, 0.259647, 0.276351, 0.292004, 0.324436, 0.353685, 0.411947, 0.462817, 0.562321, 0.649142, 0.821491, 0.975853, 1.31665, 1.65659", \
          "0.273292, 0.282769, 0.291909, 0.311551, 0.329971, 0.368138, 0.402585, 0.471227, 0.531016, 0.646778, 0.746216, 0.940021, 1.11023, 1.45732, 1.79745" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0469923, 0.0505283, 0.0540616, 0.062078, 0.0700911, 0.0882197, 0.106325, 0.1473, 0.188211, 0.280851, 0.373458, 0.582941, 0.792569, 1.26701, 1.74141", \
          "0.0470421, 0.0505707, 0.0540988, 0.0621007, 0.0701029, 0.0882278, 0.106334, 0.147302, 0.188219, 0.280857, 0.373447, 0.582971, 0.792551, 1.267, 1.74135", \
          "0.0471445, 0.0506591, 0.0541748, 0.0621535, 0.0701408, 0.0882411, 0.106346, 0.147304, 0.188215, 0.280865, 0.373457, 0.58297, 0.79257, 1.26705, 1.74137", \
          "0.0473129, 0.0507991, 0.054308, 0.062253, 0.0702158, 0.0882906, 0.10637, 0.147308, 0.188222, 0.280855, 0.37344, 0.582941, 0.792572, 1.26703, 1.74137", \
          "0.0508745, 0.0540264, 0.057232, 0.0645592, 0.0720123, 0.0892006, 0.106862, 0.147432, 0.188247, 0.280858, 0.37346, 0.582989, 0.79255, 1.26703, 1.74142", \
          "0.0723202, 0.0755697, 0.0787774, 0.0859917, 0.0930933, 0.10834, 0.123229, 0.158836, 0.196042, 0.283542, 0.373803, 0.582963, 0.792589, 1.26701, 1.74146", \
          "0.0957021, 0.0992541, 0.102759, 0.11058, 0.118242, 0.135023, 0.151254, 0.186367, 0.21955, 0.299859, 0.384642, 0.585059, 0.792616, 1.26706, 1.74141", \
          "0.118503, 0.122378, 0.126147, 0.134562, 0.142826, 0.160773, 0.177906, 0.214713, 0.249625, 0.325144, 0.404531, 0.596081, 0.796712, 1.26707, 1.74143", \
          "0.167321, 0.171635, 0.175929, 0.18549, 0.194865, 0.215137, 0.234412, 0.275156, 0.313111, 0.393574, 0.46967, 0.642394, 0.828945, 1.27606, 1.7418", \
          "0.212266, 0.216872, 0.221486, 0.231805, 0.241886, 0.264131, 0.285191, 0.329906, 0.371209, 0.45737, 0.537272, 0.707376, 0.880746, 1.30615, 1.75551" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0367673, 0.0382486, 0.0397086, 0.0429418, 0.0461, 0.0530423, 0.0597789, 0.074593, 0.0890519, 0.121181, 0.152885, 0.224006, 0.294786, 0.454531, 0.61396", \
          "0.0385428, 0.0400288, 0.0414885, 0.0447293, 0.047891, 0.0548385, 0.0615791, 0.0764021, 0.0908656, 0.123004, 0.154711, 0.22584, 0.296622, 0.456376, 0.615793", \
          "0.0430597, 0.0445475, 0.0460129, 0.0492639, 0.052434, 0.0594109, 0.0661741, 0.0810261, 0.0955121, 0.127674, 0.159398, 0.230544, 0.301332, 0.461093, 0.620525", \
          "0.0543611, 0.0557964, 0.0572204, 0.060414, 0.0635547, 0.0705043, 0.0772689, 0.0921463, 0.106654, 0.138886, 0.17065, 0.241848, 0.312666, 0.472443, 0.631882", \
          "0.0778413, 0.0796685, 0.0814542, 0.0853348, 0.0890272, 0.0967642, 0.103849, 0.118511, 0.132914, 0.165099, 0.196837, 0.268058, 0.338907, 0.498707, 0.658152", \
          "0.109142, 0.111858, 0.114456, 0.120179, 0.125601, 0.137061, 0.147582, 0.168957, 0.187905, 0.225097, 0.257416, 0.328367, 0.39904, 0.55867, 0.71806", \
          "0.131127, 0.134528, 0.137844, 0.145039, 0.151905, 0.166434, 0.179843, 0.207079, 0.231229, 0.278664, 0.319415, 0.397423, 0.467861, 0.627121, 0.786246", \
          "0.146553, 0.150501, 0.154358, 0.162787, 0.170823, 0.18785, 0.203557, 0.235588, 0.26407, 0.319953, 0.367977, 0.459575, 0.536872, 0.696034, 0.854863", \
          "0.169057, 0.174006, 0.178887, 0.189475, 0.199641, 0.221162, 0.241122, 0.281829, 0.318107, 0.389535, 0.451008, 0.568118, 0.666555, 0.85141, 1.011", \
          "0.182073, 0.187867, 0.1935, 0.205885, 0.217732, 0.242906, 0.266235, 0.313962, 0.356588, 0.440614, 0.513083, 0.651243, 0.767326, 0.984723, 1.16548" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0345063, 0.0361316, 0.0377552, 0.0414366, 0.0450913, 0.0533596, 0.0616035, 0.0802275, 0.0987932, 0.140919, 0.183074, 0.278501, 0.373954, 0.589874, 0.806015", \
          "0.034431, 0.0360618, 0.0376829, 0.0413636, 0.0450371, 0.053326, 0.0615735, 0.0802065, 0.0988014, 0.140938, 0.183038, 0.278487, 0.373967, 0.59005, 0.805955", \
          "0.0340915, 0.0357629, 0.0374248, 0.041158, 0.0448762, 0.0532045, 0.0615018, 0.0801456, 0.0987721, 0.140903, 0.183056, 0.278502, 0.373963, 0.590058, 0.805997", \
          "0.0341571, 0.0357337, 0.0373081, 0.0408797, 0.0444945, 0.0527141, 0.061009, 0.0799693, 0.0987093, 0.140927, 0.183088, 0.278511, 0.37393, 0.590046, 0.805842", \
          "0.0455529, 0.0471507, 0.048696, 0.0520532, 0.0549381, 0.0614767, 0.0682572, 0.0843974, 0.10128, 0.141314, 0.183021, 0.278433, 0.373994, 0.589998, 0.806028", \
          "0.0690229, 0.0711579, 0.0732783, 0.0777787, 0.0820237, 0.090919, 0.0991139, 0.115811, 0.130936, 0.163169, 0.198062, 0.283566, 0.374895, 0.590099, 0.806065", \
          "0.0917526, 0.0944719, 0.0970884, 0.102724, 0.107981, 0.118977, 0.128904, 0.149072, 0.166964, 0.202823, 0.234656, 0.309206, 0.391313, 0.592582, 0.806103", \
          "0.111899, 0.115103, 0.118168, 0.124767, 0.130972, 0.143766, 0.155362, 0.178544, 0.199021, 0.239392, 0.274822, 0.346401, 0.420826, 0.607739, 0.810389", \
          "0.151783, 0.155929, 0.159882, 0.168408, 0.176337, 0.192759, 0.207507, 0.236802, 0.26228, 0.31191, 0.354739, 0.438033, 0.511154, 0.674043, 0.854403", \
          "0.186892, 0.191856, 0.196579, 0.206741, 0.216239, 0.235674, 0.253207, 0.287774, 0.31779, 0.375503, 0.424921, 0.519581, 0.601571, 0.763652, 0.927166" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B1";
        sdf_cond : "A1&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.090494, 0.0931146, 0.0957272, 0.101604, 0.107443, 0.120565, 0.133582, 0.162886, 0.192042, 0.25788, 0.32357, 0.472064, 0.620523, 0.956474, 1.29229", \
          "0.0923006, 0.0949426, 0.0975768, 0.103497, 0.109373, 0.122554, 0.13562, 0.164984, 0.194178, 0.260069, 0.325787, 0.474309, 0.622778, 0.958755, 1.29457", \
          "0.0973351, 0.100008, 0.102666, 0.108642, 0.114565, 0.127844, 0.140991, 0.17049, 0.199779, 0.265784, 0.331573, 0.480182, 0.628686, 0.964696, 1.30054", \
          "0.11003, 0.11271, 0.115379, 0.121373, 0.127327, 0.140677, 0.153887, 0.183507, 0.212888, 0.279089, 0.345003, 0.493765, 0.642352, 0.97847, 1.31435", \
          "0.137267, 0.139937, 0.142588, 0.148562, 0.154488, 0.167793, 0.180985, 0.210622, 0.240054, 0.306345, 0.372356, 0.521323, 0.670037, 1.00635, 1.34231", \
          "0.184382, 0.18773, 0.191024, 0.198303, 0.205373, 0.220694, 0.235292, 0.266108, 0.295563, 0.361889, 0.427963, 0.577052, 0.725924, 1.06244, 1.39854", \
          "0.221016, 0.225162, 0.229199, 0.238096, 0.246677, 0.265092, 0.282445, 0.318935, 0.352693, 0.422711, 0.488916, 0.638181, 0.787159, 1.12394, 1.4602", \
          "0.24862, 0.253502, 0.258289, 0.26878, 0.278834, 0.300303, 0.320327, 0.361946, 0.399984, 0.477972, 0.548896, 0.698854, 0.847969, 1.18491, 1.52141", \
          "0.294341, 0.30071, 0.306926, 0.320545, 0.333542, 0.361166, 0.386737, 0.43913, 0.486164, 0.580446, 0.664251, 0.832708, 0.984947, 1.32239, 1.65902", \
          "0.330859, 0.338321, 0.345617, 0.361585, 0.376852, 0.409285, 0.4393, 0.500777, 0.555708, 0.664659, 0.760147, 0.949028, 1.11647, 1.45986, 1.79679" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0625635, 0.0661167, 0.0696632, 0.0777034, 0.0857231, 0.103856, 0.121934, 0.162773, 0.203513, 0.295711, 0.387776, 0.595974, 0.804195, 1.27538, 1.7463", \
          "0.0625779, 0.0661314, 0.06968, 0.0777141, 0.0857295, 0.103859, 0.121929, 0.162771, 0.203519, 0.295697, 0.387775, 0.595999, 0.804196, 1.27537, 1.74628", \
          "0.062601, 0.0661463, 0.0696973, 0.0777238, 0.0857454, 0.10386, 0.121935, 0.162777, 0.203526, 0.295712, 0.38778, 0.595993, 0.804176, 1.27537, 1.74628", \
          "0.0626429, 0.0661859, 0.0697244, 0.0777536, 0.0857586, 0.103879, 0.121947, 0.162776, 0.203519, 0.295701, 0.387777, 0.595986, 0.804189, 1.27538, 1.74623", \
          "0.0639456, 0.067326, 0.0707161, 0.078478, 0.0863267, 0.10418, 0.12211, 0.162828, 0.203545, 0.295723, 0.387785, 0.59599, 0.804172, 1.27532, 1.74624", \
          "0.082979, 0.0862468, 0.0895093, 0.0967485, 0.103627, 0.119048, 0.134865, 0.171754, 0.209577, 0.297612, 0.387954, 0.596024, 0.804204, 1.27533, 1.74628", \
          "0.105707, 0.109265, 0.112807, 0.12068, 0.128386, 0.145227, 0.161468, 0.196497, 0.230745, 0.312514, 0.397751, 0.597831, 0.804225, 1.27542, 1.74633", \
          "0.128149, 0.132049, 0.135864, 0.144326, 0.152561, 0.170517, 0.187652, 0.224547, 0.259663, 0.336326, 0.416701, 0.60846, 0.808183, 1.27543, 1.74629", \
          "0.175794, 0.180318, 0.184705, 0.194469, 0.203853, 0.224291, 0.243533, 0.284413, 0.322592, 0.403333, 0.479682, 0.65374, 0.840074, 1.28464, 1.74673", \
          "0.218212, 0.223148, 0.228202, 0.239091, 0.24963, 0.272395, 0.293841, 0.338788, 0.380231, 0.466732, 0.547096, 0.717837, 0.89163, 1.31492, 1.76121" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0430099, 0.0444893, 0.0459475, 0.0491799, 0.0523338, 0.0592726, 0.066008, 0.080818, 0.0952748, 0.127406, 0.159111, 0.230238, 0.301019, 0.460768, 0.620184", \
          "0.0452226, 0.0467035, 0.0481631, 0.0513974, 0.0545539, 0.0614944, 0.0682286, 0.0830465, 0.097505, 0.129638, 0.161348, 0.232476, 0.30326, 0.463006, 0.622431", \
          "0.050118, 0.0516046, 0.0530723, 0.0563229, 0.0594897, 0.0664484, 0.0732011, 0.0880418, 0.102513, 0.134664, 0.166381, 0.23752, 0.30831, 0.46806, 0.627485", \
          "0.0602014, 0.0616785, 0.0631374, 0.066377, 0.0695494, 0.0765363, 0.0833203, 0.0982271, 0.112746, 0.144964, 0.176719, 0.247901, 0.318708, 0.478489, 0.637919", \
          "0.080403, 0.0820927, 0.0837472, 0.0873825, 0.0908848, 0.0984354, 0.105573, 0.120661, 0.13524, 0.167619, 0.199481, 0.270786, 0.34167, 0.50152, 0.660987", \
          "0.112103, 0.114384, 0.116578, 0.121415, 0.12602, 0.135834, 0.144951, 0.163899, 0.1813, 0.217318, 0.250476, 0.322257, 0.393381, 0.553459, 0.713025", \
          "0.135991, 0.138881, 0.141697, 0.147812, 0.153667, 0.166018, 0.177398, 0.200733, 0.221647, 0.263852, 0.301787, 0.379401, 0.451346, 0.611975, 0.771769", \
          "0.15323, 0.156654, 0.159986, 0.167235, 0.174173, 0.188808, 0.20229, 0.229725, 0.254172, 0.302621, 0.34527, 0.43066, 0.507768, 0.670047, 0.830223", \
          "0.179308, 0.183735, 0.188057, 0.197462, 0.20643, 0.225417, 0.242893, 0.278438, 0.309953, 0.371713, 0.424902, 0.527799, 0.617479, 0.797413, 0.961186", \
          "0.195779, 0.201036, 0.206119, 0.217311, 0.227967, 0.250512, 0.271299, 0.313635, 0.351132, 0.424518, 0.487395, 0.607373, 0.709569, 0.909223, 1.08669" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0343684, 0.0360048, 0.0376282, 0.0413229, 0.0450025, 0.0532789, 0.0615374, 0.0801843, 0.0987866, 0.140897, 0.183073, 0.278435, 0.373889, 0.590046, 0.805922", \
          "0.0343305, 0.0359562, 0.0376012, 0.0412909, 0.0449601, 0.0532697, 0.0615309, 0.080176, 0.098785, 0.140899, 0.183028, 0.278487, 0.373969, 0.590052, 0.805879", \
          "0.0342249, 0.0358715, 0.0375098, 0.041211, 0.0449072, 0.0532182, 0.0615001, 0.080161, 0.09877, 0.140927, 0.18307, 0.278474, 0.373883, 0.589879, 0.805786", \
          "0.0342232, 0.0358367, 0.0374451, 0.0410879, 0.0447222, 0.053024, 0.0613458, 0.0800983, 0.0987595, 0.140912, 0.183075, 0.27843, 0.373973, 0.590002, 0.80599", \
          "0.040795, 0.0423028, 0.0438006, 0.0471473, 0.0503325, 0.0577085, 0.0652708, 0.0827032, 0.100443, 0.141394, 0.183084, 0.278515, 0.373959, 0.589975, 0.805831", \
          "0.0587176, 0.0604115, 0.0620873, 0.0658589, 0.0694799, 0.0775049, 0.0852072, 0.101954, 0.11817, 0.154378, 0.192429, 0.282313, 0.375069, 0.590027, 0.806064", \
          "0.0781266, 0.0801397, 0.0820718, 0.086397, 0.090497, 0.0994351, 0.10797, 0.125995, 0.143094, 0.179879, 0.215301, 0.297965, 0.3855, 0.5926, 0.806052", \
          "0.0962458, 0.0985032, 0.100704, 0.105614, 0.110241, 0.120208, 0.129553, 0.149114, 0.167245, 0.205684, 0.242155, 0.321483, 0.403792, 0.602761, 0.810358", \
          "0.133661, 0.136485, 0.139206, 0.145216, 0.15095, 0.163048, 0.174285, 0.197439, 0.21838, 0.261239, 0.300517, 0.383409, 0.46292, 0.643764, 0.838713", \
          "0.167476, 0.170792, 0.17406, 0.181097, 0.187828, 0.201851, 0.214884, 0.241348, 0.265071, 0.312725, 0.355254, 0.443133, 0.525178, 0.702949, 0.883949" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        sdf_cond : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0636908, 0.0664226, 0.0691317, 0.0752097, 0.0812085, 0.0946139, 0.107831, 0.13741, 0.166729, 0.232764, 0.298558, 0.447161, 0.595669, 0.931692, 1.26752", \
          "0.0644601, 0.0672132, 0.0699463, 0.0760809, 0.082135, 0.0956651, 0.108998, 0.138775, 0.168232, 0.234461, 0.300364, 0.449098, 0.597668, 0.933749, 1.2696", \
          "0.0677721, 0.0705222, 0.0732585, 0.0794059, 0.0854891, 0.0990971, 0.112522, 0.142508, 0.172143, 0.238659, 0.304745, 0.453713, 0.602399, 0.938629, 1.27457", \
          "0.0781377, 0.080838, 0.0835291, 0.089594, 0.0956159, 0.109138, 0.122532, 0.152546, 0.18228, 0.249046, 0.315348, 0.464649, 0.613558, 0.950034, 1.2861", \
          "0.105858, 0.108558, 0.110965, 0.116593, 0.122361, 0.135535, 0.148699, 0.178382, 0.20792, 0.274539, 0.340873, 0.490387, 0.639505, 0.976324, 1.31258", \
          "0.152449, 0.156442, 0.160347, 0.168816, 0.176867, 0.193864, 0.209481, 0.241278, 0.270117, 0.33594, 0.401788, 0.550802, 0.699769, 1.03662, 1.37301", \
          "0.18935, 0.194395, 0.199316, 0.210073, 0.220292, 0.241903, 0.261752, 0.302055, 0.337751, 0.407724, 0.472945, 0.621085, 0.769552, 1.10588, 1.44214", \
          "0.21904, 0.224871, 0.230609, 0.243055, 0.254963, 0.28021, 0.303444, 0.350742, 0.392643, 0.474635, 0.54513, 0.692487, 0.840395, 1.176, 1.51185", \
          "0.273895, 0.281021, 0.287989, 0.30334, 0.318044, 0.349343, 0.378395, 0.437909, 0.490934, 0.595031, 0.684386, 0.854646, 1.00273, 1.33649, 1.67125", \
          "0.32022, 0.328265, 0.336209, 0.353711, 0.370395, 0.406175, 0.439511, 0.508207, 0.56975, 0.691385, 0.796183, 0.995818, 1.16378, 1.49897, 1.83249" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0623084, 0.0658931, 0.0694665, 0.0775493, 0.0856074, 0.103786, 0.121895, 0.162763, 0.203513, 0.295691, 0.387776, 0.595974, 0.804156, 1.2753, 1.74629", \
          "0.0622519, 0.065841, 0.069421, 0.0775125, 0.0855778, 0.103767, 0.121879, 0.162759, 0.203519, 0.295704, 0.387777, 0.59599, 0.80419, 1.27538, 1.74632", \
          "0.0620967, 0.0657013, 0.069301, 0.077416, 0.0855042, 0.103731, 0.121868, 0.162757, 0.203516, 0.295708, 0.387777, 0.595991, 0.804148, 1.27534, 1.74623", \
          "0.0613462, 0.0650441, 0.068717, 0.0769684, 0.0851516, 0.103528, 0.121753, 0.162722, 0.203515, 0.295715, 0.387766, 0.596004, 0.804198, 1.27536, 1.74623", \
          "0.0685246, 0.0715746, 0.0746223, 0.0816696, 0.0888095, 0.105392, 0.122389, 0.162145, 0.203272, 0.295694, 0.387786, 0.596005, 0.804204, 1.27534, 1.74624", \
          "0.0967909, 0.100648, 0.104369, 0.112403, 0.120025, 0.134923, 0.148511, 0.181168, 0.215801, 0.299504, 0.388043, 0.596003, 0.804212, 1.27539, 1.74627", \
          "0.121039, 0.125704, 0.130168, 0.139887, 0.148966, 0.168008, 0.185319, 0.220166, 0.250335, 0.324121, 0.403887, 0.598304, 0.804162, 1.27541, 1.74633", \
          "0.141721, 0.147135, 0.152342, 0.163469, 0.174042, 0.195894, 0.215689, 0.255375, 0.290437, 0.359997, 0.433003, 0.613906, 0.808772, 1.27538, 1.74636", \
          "0.1807, 0.18736, 0.193851, 0.207789, 0.22095, 0.248257, 0.273067, 0.322485, 0.365506, 0.449082, 0.520989, 0.679897, 0.854208, 1.28556, 1.74636", \
          "0.21398, 0.221644, 0.22908, 0.245147, 0.260264, 0.29187, 0.32059, 0.378217, 0.428449, 0.52533, 0.607851, 0.767556, 0.927069, 1.32696, 1.76223" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0149648, 0.0156985, 0.0164208, 0.0180407, 0.0196268, 0.0231599, 0.0266475, 0.0344699, 0.0422562, 0.0598313, 0.0773743, 0.117043, 0.156716, 0.246507, 0.336271", \
          "0.0172149, 0.0179755, 0.0187215, 0.020379, 0.0220015, 0.0255981, 0.0291251, 0.0370033, 0.0448234, 0.0624374, 0.0799988, 0.119689, 0.159381, 0.249188, 0.338963", \
          "0.0226193, 0.0233759, 0.0241246, 0.0257998, 0.0274477, 0.0311022, 0.0346804, 0.0426518, 0.0505164, 0.068166, 0.0857714, 0.125515, 0.165217, 0.255051, 0.344833", \
          "0.0317173, 0.0329286, 0.0340854, 0.0365348, 0.0387843, 0.0433348, 0.0473449, 0.0553699, 0.0632608, 0.081008, 0.098635, 0.138407, 0.178117, 0.267986, 0.357782", \
          "0.0430808, 0.0449876, 0.0468091, 0.0506757, 0.0542411, 0.0614718, 0.0678327, 0.080151, 0.090583, 0.110206, 0.127795, 0.167496, 0.207212, 0.297018, 0.386798", \
          "0.0557041, 0.0586724, 0.0615112, 0.0675398, 0.0731101, 0.084439, 0.094445, 0.113872, 0.130335, 0.161199, 0.18668, 0.233648, 0.273515, 0.362961, 0.452628", \
          "0.0622715, 0.0661454, 0.0698417, 0.0777004, 0.0849689, 0.0997406, 0.112797, 0.138193, 0.159749, 0.200209, 0.233597, 0.294935, 0.345011, 0.438325, 0.527553", \
          "0.0650365, 0.0696447, 0.074053, 0.0834548, 0.0921132, 0.109754, 0.125344, 0.155693, 0.18147, 0.229887, 0.269869, 0.343288, 0.403099, 0.512249, 0.603018", \
          "0.064103, 0.0700796, 0.0757934, 0.0879495, 0.0992145, 0.122134, 0.142441, 0.181995, 0.215629, 0.27887, 0.331147, 0.427192, 0.505367, 0.647629, 0.762865", \
          "0.057784, 0.064845, 0.071578, 0.085913, 0.099274, 0.126502, 0.150675, 0.197827, 0.237974, 0.313536, 0.376036, 0.490929, 0.584471, 0.75457, 0.89211" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0139894, 0.0150425, 0.0161036, 0.0184595, 0.0207733, 0.0258412, 0.0307454, 0.0415078, 0.0520458, 0.0756357, 0.0991091, 0.152348, 0.205472, 0.326177, 0.446639", \
          "0.0139911, 0.0150497, 0.0161032, 0.0184626, 0.0207723, 0.0258427, 0.0307462, 0.041509, 0.0520464, 0.075639, 0.0991184, 0.152357, 0.205478, 0.325996, 0.446747", \
          "0.0147914, 0.0156944, 0.0166422, 0.0187825, 0.0209237, 0.0258451, 0.0307493, 0.0415123, 0.0520489, 0.075631, 0.0991277, 0.152329, 0.205544, 0.326082, 0.446726", \
          "0.0230088, 0.0235968, 0.0241351, 0.0252095, 0.0265919, 0.0301885, 0.0340237, 0.0432205, 0.0528148, 0.0756307, 0.0991384, 0.152307, 0.205514, 0.326219, 0.446739", \
          "0.0395122, 0.0402449, 0.0409641, 0.0426024, 0.0442203, 0.0477809, 0.0511615, 0.0582243, 0.0651795, 0.0832572, 0.103359, 0.152863, 0.205489, 0.326219, 0.446816", \
          "0.0682326, 0.069245, 0.0702463, 0.072506, 0.0747266, 0.0795897, 0.0842281, 0.0939557, 0.102792, 0.120704, 0.136466, 0.174812, 0.218566, 0.328513, 0.446821", \
          "0.0952447, 0.0964782, 0.0976993, 0.100482, 0.103229, 0.109265, 0.115045, 0.127133, 0.138099, 0.160152, 0.179593, 0.217449, 0.25362, 0.349208, 0.456731", \
          "0.119389, 0.120825, 0.122247, 0.125452, 0.12868, 0.135678, 0.142411, 0.156489, 0.169276, 0.194869, 0.217297, 0.260978, 0.298376, 0.382775, 0.480459", \
          "0.168149, 0.169895, 0.171731, 0.175817, 0.179858, 0.18876, 0.197282, 0.215098, 0.231205, 0.263521, 0.291669, 0.346073, 0.392584, 0.481603, 0.56244", \
          "0.211877, 0.214034, 0.216174, 0.221008, 0.225788, 0.236354, 0.246421, 0.267429, 0.286527, 0.324326, 0.357284, 0.420778, 0.47491, 0.577548, 0.664669" \
          );
        }
      }
    }
  }
}
