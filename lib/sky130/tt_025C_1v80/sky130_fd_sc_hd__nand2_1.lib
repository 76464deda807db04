/* grazespan_sky130_fd_sc_hd__nand2_1_tt_025C_1v80: written by `graze liberty sky130 tt_025C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_025C_1v80") {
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
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__nand2";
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
    pin ("A") {
      direction : input;
      capacitance : 0.00248346;
      rise_capacitance : 0.00248389;
      fall_capacitance : 0.00248303;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00241203;
      rise_capacitance : 0.00242686;
      fall_capacitance : 0.0023972;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0272309, 0.0295551, 0.0318381, 0.0366202, 0.0413151, 0.0512093, 0.0609857, 0.0817654, 0.102441, 0.146574, 0.190641, 0.284907, 0.379057, 0.782077", \
          "0.0292266, 0.0315935, 0.0339203, 0.038804, 0.0435915, 0.0536384, 0.0635214, 0.0844458, 0.105209, 0.149444, 0.193569, 0.287887, 0.38207, 0.785149", \
          "0.0348154, 0.0371404, 0.0394487, 0.0443286, 0.0491445, 0.0592963, 0.0692884, 0.0904013, 0.111298, 0.155701, 0.199928, 0.294357, 0.388599, 0.791765", \
          "0.049212, 0.0514241, 0.0536348, 0.058368, 0.0630864, 0.0731467, 0.0831255, 0.104313, 0.125315, 0.169931, 0.214298, 0.308914, 0.403265, 0.806598", \
          "0.0755245, 0.0790928, 0.0824456, 0.0890329, 0.0950093, 0.106351, 0.11627, 0.137225, 0.158144, 0.202769, 0.24723, 0.342039, 0.436542, 0.840179", \
          "0.117916, 0.123596, 0.12892, 0.13936, 0.148786, 0.166532, 0.181952, 0.210084, 0.233966, 0.278735, 0.322994, 0.417704, 0.512225, 0.916136", \
          "0.155148, 0.1626, 0.169607, 0.18338, 0.195826, 0.21929, 0.239638, 0.276614, 0.307798, 0.363317, 0.409786, 0.50413, 0.598471, 1.00225", \
          "0.18729, 0.196147, 0.204489, 0.220935, 0.235859, 0.264062, 0.288585, 0.333121, 0.370618, 0.437094, 0.492307, 0.59106, 0.68519, 1.08861", \
          "0.250875, 0.262122, 0.272768, 0.293897, 0.313192, 0.34991, 0.382059, 0.440755, 0.490282, 0.577906, 0.650307, 0.777085, 0.881646, 1.28446", \
          "0.307864, 0.320979, 0.333379, 0.358101, 0.380743, 0.42412, 0.462317, 0.532498, 0.591993, 0.697532, 0.784696, 0.936796, 1.06148, 1.48112" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0239441, 0.0269324, 0.029921, 0.0363217, 0.0427235, 0.0564272, 0.070113, 0.0994379, 0.128747, 0.19147, 0.254193, 0.388471, 0.522606, 1.097", \
          "0.0239454, 0.0269338, 0.0299239, 0.0363249, 0.0427246, 0.0564222, 0.0701128, 0.0994339, 0.128748, 0.191478, 0.254202, 0.388468, 0.522625, 1.09703", \
          "0.0239483, 0.0269367, 0.0299255, 0.0363286, 0.0427274, 0.0564279, 0.0701106, 0.0994313, 0.12875, 0.191478, 0.254197, 0.388478, 0.522639, 1.09705", \
          "0.0270373, 0.0294255, 0.0319124, 0.0374724, 0.0432991, 0.0564288, 0.0701157, 0.0994356, 0.128739, 0.191468, 0.254207, 0.388465, 0.522618, 1.09705", \
          "0.041877, 0.0442792, 0.04655, 0.0507643, 0.0549322, 0.0649815, 0.0760089, 0.101763, 0.129324, 0.191482, 0.254214, 0.388484, 0.522637, 1.09705", \
          "0.0682353, 0.0717312, 0.0750384, 0.0815412, 0.0874435, 0.0988033, 0.108975, 0.128502, 0.149933, 0.201702, 0.258387, 0.388505, 0.522655, 1.09706", \
          "0.0918545, 0.0965551, 0.100954, 0.109538, 0.117243, 0.13175, 0.144425, 0.167982, 0.188681, 0.231677, 0.280687, 0.39782, 0.524489, 1.09705", \
          "0.111771, 0.117546, 0.122891, 0.133398, 0.142748, 0.160306, 0.175435, 0.203086, 0.226849, 0.270728, 0.313704, 0.419685, 0.5374, 1.09703", \
          "0.149656, 0.157276, 0.164396, 0.178486, 0.191098, 0.214777, 0.235086, 0.271518, 0.302093, 0.356782, 0.403424, 0.493934, 0.594586, 1.1051", \
          "0.182403, 0.191382, 0.199873, 0.216645, 0.23196, 0.260714, 0.285471, 0.330054, 0.367011, 0.432106, 0.486536, 0.584906, 0.674407, 1.14011" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.021044, 0.022647, 0.024236, 0.027601, 0.0309355, 0.0380204, 0.0450614, 0.0600845, 0.0750684, 0.107101, 0.139115, 0.207607, 0.276045, 0.569013", \
          "0.022721, 0.0243635, 0.0259858, 0.0294098, 0.0327894, 0.0399415, 0.0470245, 0.0621041, 0.0771168, 0.109182, 0.141216, 0.209726, 0.278171, 0.571156", \
          "0.0270709, 0.0287328, 0.0303787, 0.0338527, 0.0372799, 0.0445097, 0.0516531, 0.0668232, 0.0818954, 0.114024, 0.14609, 0.21465, 0.283101, 0.576108", \
          "0.0361319, 0.0382984, 0.0403447, 0.0444043, 0.0481162, 0.0553578, 0.0625387, 0.0777754, 0.0928956, 0.125101, 0.157211, 0.225837, 0.294332, 0.587385", \
          "0.0470402, 0.0503431, 0.0534616, 0.0596398, 0.0652702, 0.0760191, 0.0854948, 0.103056, 0.118381, 0.150588, 0.182703, 0.251313, 0.319836, 0.612961", \
          "0.0565185, 0.0616112, 0.0664169, 0.0759098, 0.0845626, 0.101034, 0.115494, 0.142164, 0.164985, 0.20622, 0.241149, 0.309634, 0.378022, 0.670839", \
          "0.0579981, 0.0645836, 0.0707961, 0.0830846, 0.0942865, 0.115622, 0.134357, 0.168827, 0.198271, 0.251249, 0.295837, 0.375556, 0.444453, 0.736809", \
          "0.0550086, 0.0628099, 0.0701631, 0.0847296, 0.0980242, 0.12337, 0.145633, 0.186604, 0.221567, 0.284402, 0.337161, 0.431079, 0.509663, 0.803098", \
          "0.0400063, 0.0499732, 0.0593984, 0.078062, 0.0951415, 0.127756, 0.156499, 0.209472, 0.254714, 0.335978, 0.404089, 0.524852, 0.625344, 0.953817", \
          "0.018762, 0.030432, 0.041503, 0.063463, 0.083583, 0.122055, 0.156018, 0.218765, 0.272476, 0.369009, 0.449916, 0.59321, 0.712163, 1.09715" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0172482, 0.0192865, 0.0213379, 0.0257119, 0.0300775, 0.0394369, 0.0487764, 0.0687856, 0.0887872, 0.131582, 0.17436, 0.265931, 0.357483, 0.749303", \
          "0.0172484, 0.0192921, 0.0213388, 0.0257109, 0.0300843, 0.0394336, 0.0487835, 0.0687788, 0.088783, 0.131571, 0.174354, 0.265937, 0.357484, 0.74929", \
          "0.0174559, 0.0193715, 0.0213137, 0.0256942, 0.0300782, 0.0394388, 0.0487803, 0.0687941, 0.0887881, 0.131565, 0.174359, 0.265969, 0.357472, 0.749316", \
          "0.0235719, 0.0250077, 0.0264588, 0.0297632, 0.0332768, 0.0412761, 0.0497512, 0.0688579, 0.0887819, 0.131589, 0.174379, 0.265975, 0.357436, 0.749276", \
          "0.0356511, 0.0378797, 0.0399971, 0.0442843, 0.048272, 0.0561785, 0.0631282, 0.0782478, 0.0948626, 0.133454, 0.174607, 0.265971, 0.357469, 0.749281", \
          "0.0580186, 0.0612576, 0.0643025, 0.0703319, 0.0758288, 0.086423, 0.095901, 0.11393, 0.130063, 0.161317, 0.194691, 0.273966, 0.359624, 0.749363", \
          "0.0785729, 0.0827767, 0.0866912, 0.0944038, 0.101425, 0.114748, 0.126487, 0.148413, 0.167642, 0.20368, 0.23573, 0.303993, 0.38004, 0.749518", \
          "0.0965446, 0.101504, 0.106176, 0.115366, 0.123681, 0.139411, 0.153236, 0.178749, 0.200799, 0.241587, 0.277365, 0.345032, 0.413474, 0.75774", \
          "0.132101, 0.138495, 0.144496, 0.15639, 0.167135, 0.187478, 0.205315, 0.237943, 0.265826, 0.316431, 0.359777, 0.439556, 0.509781, 0.810811", \
          "0.163838, 0.171381, 0.178488, 0.192503, 0.205234, 0.229418, 0.250556, 0.289283, 0.322277, 0.381614, 0.431898, 0.523073, 0.601819, 0.892189" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0359227, 0.0381294, 0.040321, 0.0449712, 0.0495874, 0.0593967, 0.0691375, 0.0898971, 0.110579, 0.154737, 0.198833, 0.293133, 0.387312, 0.790398", \
          "0.0382391, 0.0404763, 0.0426939, 0.0473911, 0.0520424, 0.0619083, 0.0716878, 0.0925014, 0.113214, 0.15741, 0.201525, 0.295844, 0.39004, 0.793139", \
          "0.0441168, 0.0463708, 0.0486065, 0.0533446, 0.0580322, 0.0679722, 0.0778122, 0.0987153, 0.119488, 0.163761, 0.20792, 0.302294, 0.396509, 0.79964", \
          "0.0584781, 0.0607123, 0.0629366, 0.0676613, 0.0723494, 0.0823031, 0.0921672, 0.113138, 0.133977, 0.178354, 0.222584, 0.317042, 0.411306, 0.814529", \
          "0.089803, 0.092624, 0.0953345, 0.100807, 0.105903, 0.11588, 0.12567, 0.14656, 0.167372, 0.211771, 0.256044, 0.350598, 0.444923, 0.848268", \
          "0.141587, 0.146008, 0.15025, 0.158795, 0.166727, 0.182117, 0.195876, 0.221663, 0.244063, 0.288259, 0.332402, 0.426861, 0.521168, 0.924606", \
          "0.186887, 0.192724, 0.198318, 0.20959, 0.220038, 0.240322, 0.258424, 0.292197, 0.321329, 0.374206, 0.41945, 0.513628, 0.607814, 1.01106", \
          "0.225556, 0.232541, 0.239265, 0.252752, 0.265317, 0.289736, 0.311515, 0.352144, 0.387126, 0.450339, 0.503611, 0.60075, 0.69474, 1.09767", \
          "0.30061, 0.309613, 0.318279, 0.335843, 0.352202, 0.384142, 0.412787, 0.466355, 0.512515, 0.595722, 0.665488, 0.789017, 0.891711, 1.29391", \
          "0.366563, 0.377138, 0.387326, 0.408, 0.427372, 0.465291, 0.499451, 0.563624, 0.619127, 0.719291, 0.803225, 0.9513, 1.07373, 1.4908" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0316481, 0.0346555, 0.0376629, 0.0440926, 0.0505165, 0.0642566, 0.0779841, 0.107379, 0.136745, 0.19956, 0.262365, 0.396748, 0.530983, 1.10561", \
          "0.0316541, 0.0346601, 0.0376647, 0.0440932, 0.0505161, 0.0642629, 0.0779921, 0.107378, 0.136737, 0.199568, 0.262362, 0.396731, 0.530959, 1.1056", \
          "0.0316557, 0.0346575, 0.0376663, 0.0440933, 0.0505192, 0.0642644, 0.0779866, 0.107384, 0.136746, 0.199561, 0.262369, 0.396727, 0.53097, 1.10557", \
          "0.0326239, 0.0353875, 0.0381854, 0.0442803, 0.0505193, 0.0642688, 0.0779955, 0.107378, 0.136748, 0.199575, 0.262378, 0.396742, 0.530982, 1.10559", \
          "0.044904, 0.0469883, 0.0491091, 0.0538332, 0.0587959, 0.0700341, 0.0819047, 0.108768, 0.136982, 0.199582, 0.262367, 0.396758, 0.531003, 1.10557", \
          "0.0718561, 0.0751391, 0.0782763, 0.0845311, 0.0902796, 0.101455, 0.111567, 0.13214, 0.154806, 0.208174, 0.265715, 0.396782, 0.531019, 1.10557", \
          "0.0967014, 0.101069, 0.105128, 0.113217, 0.120622, 0.134701, 0.147178, 0.170609, 0.19117, 0.236075, 0.286387, 0.405056, 0.532518, 1.10565", \
          "0.117885, 0.123173, 0.128151, 0.137966, 0.146854, 0.163757, 0.178539, 0.205831, 0.229462, 0.273444, 0.317879, 0.425759, 0.544586, 1.1056", \
          "0.157674, 0.164859, 0.171572, 0.184846, 0.196864, 0.219495, 0.239144, 0.274855, 0.305047, 0.359489, 0.406139, 0.497824, 0.599957, 1.11312", \
          "0.191088, 0.199743, 0.207895, 0.224096, 0.238745, 0.266455, 0.290545, 0.334026, 0.370506, 0.435109, 0.489235, 0.587606, 0.678116, 1.14724" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0246204, 0.0261973, 0.0277648, 0.031095, 0.0344067, 0.04146, 0.0484814, 0.0634845, 0.0784567, 0.110474, 0.142481, 0.210978, 0.279403, 0.572372", \
          "0.0267217, 0.0283302, 0.0299241, 0.0332988, 0.0366461, 0.0437481, 0.0508023, 0.0658433, 0.0808376, 0.112881, 0.144904, 0.213406, 0.281846, 0.574804", \
          "0.0310701, 0.0327079, 0.0343286, 0.0377575, 0.0411445, 0.0483158, 0.0554221, 0.0705351, 0.0855708, 0.117664, 0.149707, 0.218239, 0.286692, 0.579686", \
          "0.0394111, 0.0413031, 0.0431373, 0.0469129, 0.0504783, 0.0577576, 0.0649333, 0.0801516, 0.0952723, 0.127467, 0.159567, 0.228161, 0.296641, 0.589696", \
          "0.0515835, 0.0542359, 0.0567598, 0.0618266, 0.0665318, 0.0757832, 0.0842863, 0.101081, 0.116664, 0.149087, 0.181349, 0.250152, 0.318723, 0.611882", \
          "0.06433, 0.0685199, 0.0724835, 0.0803624, 0.0875709, 0.101391, 0.113632, 0.136499, 0.15656, 0.194667, 0.229349, 0.299007, 0.367909, 0.661708", \
          "0.068496, 0.074095, 0.0793899, 0.0898739, 0.0994371, 0.117668, 0.133702, 0.163277, 0.188659, 0.235008, 0.275338, 0.352276, 0.422846, 0.717537", \
          "0.0674354, 0.0742511, 0.0806854, 0.0934165, 0.105011, 0.127062, 0.146381, 0.181889, 0.212159, 0.266736, 0.313118, 0.398681, 0.474993, 0.772884", \
          "0.055261, 0.064368, 0.0729587, 0.0899295, 0.105373, 0.134692, 0.160329, 0.207267, 0.247087, 0.318225, 0.377739, 0.483866, 0.574106, 0.896871", \
          "0.035971, 0.046949, 0.057291, 0.077746, 0.096358, 0.131709, 0.162627, 0.2192, 0.26715, 0.352601, 0.423764, 0.549453, 0.654257, 1.01145" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.017251, 0.0192898, 0.0213392, 0.0257124, 0.0300835, 0.0394356, 0.0487821, 0.068788, 0.0887753, 0.131573, 0.174372, 0.265963, 0.35747, 0.749291", \
          "0.0172515, 0.0192918, 0.021341, 0.0257101, 0.0300839, 0.039432, 0.0487771, 0.0687912, 0.0887821, 0.13157, 0.174357, 0.265945, 0.357486, 0.749309", \
          "0.0173151, 0.0193396, 0.0213645, 0.0257261, 0.0300885, 0.0394396, 0.0487824, 0.0687934, 0.0887916, 0.131586, 0.174377, 0.265936, 0.357478, 0.749276", \
          "0.020372, 0.0220772, 0.0238183, 0.0276863, 0.0316552, 0.0403991, 0.0493196, 0.0688373, 0.0887798, 0.131587, 0.174383, 0.265973, 0.357468, 0.749318", \
          "0.0296988, 0.0316, 0.033469, 0.0373498, 0.0411659, 0.0491665, 0.0569431, 0.0741183, 0.0923029, 0.1329, 0.174672, 0.265986, 0.357505, 0.749264", \
          "0.0489627, 0.0514218, 0.0537612, 0.058565, 0.0630822, 0.0721334, 0.080611, 0.0978597, 0.11451, 0.149546, 0.186601, 0.271151, 0.359268, 0.749361", \
          "0.0678687, 0.0708779, 0.0737434, 0.0795627, 0.0849576, 0.0956222, 0.105404, 0.124469, 0.142179, 0.17807, 0.212945, 0.289255, 0.371486, 0.749747", \
          "0.0850734, 0.0885088, 0.0918361, 0.0985121, 0.104726, 0.116894, 0.127932, 0.149114, 0.168352, 0.206077, 0.241704, 0.315922, 0.392132, 0.755768", \
          "0.120336, 0.124563, 0.128633, 0.1369, 0.144593, 0.159668, 0.17329, 0.19907, 0.221911, 0.265142, 0.304113, 0.381581, 0.455829, 0.788019", \
          "0.152238, 0.157122, 0.161799, 0.171331, 0.180322, 0.197885, 0.213669, 0.243585, 0.269776, 0.318645, 0.361745, 0.444612, 0.521379, 0.839115" \
          );
        }
      }
    }
  }
}
