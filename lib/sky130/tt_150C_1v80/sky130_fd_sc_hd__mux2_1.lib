/* grazespan_sky130_fd_sc_hd__mux2_1_tt_150C_1v80: written by `graze liberty sky130 tt_150C_1v80 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_150C_1v80") {
  /* model extrapolation: tt_150C_1v80 lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_temperature : 150;
  nom_voltage : 1.8;
  operating_conditions ("tt_150C_1v80") {
    process : 1;
    temperature : 150;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_150C_1v80";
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
      capacitance : 0.00184275;
      rise_capacitance : 0.00184271;
      fall_capacitance : 0.00184279;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00222913;
      rise_capacitance : 0.00222944;
      fall_capacitance : 0.00222882;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00421074;
      rise_capacitance : 0.00421351;
      fall_capacitance : 0.00420797;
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
          "0.0982296, 0.104115, 0.115316, 0.136105, 0.175803, 0.255873, 0.42432, 0.786546", \
          "0.100244, 0.106138, 0.117339, 0.13813, 0.17781, 0.257881, 0.426324, 0.788552", \
          "0.104739, 0.110629, 0.12183, 0.142619, 0.182257, 0.262331, 0.430778, 0.792986", \
          "0.114849, 0.120733, 0.131934, 0.152692, 0.19223, 0.272331, 0.440805, 0.803037", \
          "0.137937, 0.143781, 0.154901, 0.175546, 0.214852, 0.294607, 0.463184, 0.825501", \
          "0.174699, 0.180998, 0.192761, 0.214132, 0.254093, 0.333629, 0.502162, 0.86471", \
          "0.212759, 0.220236, 0.23378, 0.257135, 0.298385, 0.378447, 0.547664, 0.910205", \
          "0.23107, 0.240213, 0.257014, 0.285622, 0.331789, 0.413847, 0.582977, 0.945526" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0345054, 0.0399664, 0.0508292, 0.0731964, 0.121934, 0.231211, 0.474784, 1.00556", \
          "0.0345218, 0.0399669, 0.050841, 0.0732284, 0.121938, 0.2312, 0.47479, 1.00553", \
          "0.0345486, 0.0399909, 0.0508547, 0.0732251, 0.121932, 0.231228, 0.474823, 1.00553", \
          "0.0345337, 0.0399781, 0.0508561, 0.0732884, 0.121957, 0.231218, 0.474778, 1.0055", \
          "0.0350711, 0.0404976, 0.0513598, 0.0736907, 0.122241, 0.231283, 0.474816, 1.00556", \
          "0.0412315, 0.0465147, 0.0569445, 0.0784722, 0.12555, 0.232729, 0.47499, 1.00553", \
          "0.052423, 0.0582752, 0.0690772, 0.0894432, 0.133464, 0.2373, 0.477248, 1.00626", \
          "0.069013, 0.076032, 0.089269, 0.112097, 0.153375, 0.248406, 0.480971, 1.00835" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.243934, 0.25122, 0.264748, 0.288484, 0.328607, 0.396025, 0.515851, 0.750258", \
          "0.24532, 0.252608, 0.266139, 0.28988, 0.330015, 0.397435, 0.51727, 0.751687", \
          "0.248179, 0.255463, 0.269004, 0.292738, 0.332875, 0.400307, 0.520138, 0.754562", \
          "0.256101, 0.263374, 0.27689, 0.300622, 0.340742, 0.408165, 0.528001, 0.762413", \
          "0.278631, 0.285899, 0.299412, 0.323113, 0.363196, 0.430568, 0.550328, 0.784781", \
          "0.337365, 0.344653, 0.358125, 0.381795, 0.42184, 0.489209, 0.609046, 0.843574", \
          "0.465298, 0.472979, 0.487166, 0.511809, 0.553127, 0.621665, 0.742041, 0.976595", \
          "0.671021, 0.679978, 0.696346, 0.724472, 0.770387, 0.844384, 0.970092, 1.20813" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0490408, 0.0549085, 0.0658684, 0.0851349, 0.118895, 0.182163, 0.312841, 0.603466", \
          "0.0490348, 0.0549008, 0.0658953, 0.0851426, 0.118897, 0.182149, 0.312863, 0.603445", \
          "0.0490404, 0.0549272, 0.0658937, 0.0851522, 0.118926, 0.182158, 0.312837, 0.60351", \
          "0.0490484, 0.0549273, 0.0659058, 0.0851641, 0.118918, 0.182183, 0.312893, 0.603506", \
          "0.0490676, 0.0549487, 0.0658921, 0.0852389, 0.118973, 0.182256, 0.312924, 0.603441", \
          "0.0491352, 0.055052, 0.0660864, 0.0854466, 0.11927, 0.182492, 0.313011, 0.603462", \
          "0.0594808, 0.0653278, 0.0761885, 0.094975, 0.127779, 0.188879, 0.316421, 0.604863", \
          "0.078978, 0.085487, 0.097273, 0.116714, 0.149408, 0.209481, 0.33376, 0.615782" \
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
          "0.101692, 0.107583, 0.118797, 0.139601, 0.179094, 0.259172, 0.427614, 0.789834", \
          "0.103638, 0.109537, 0.120743, 0.141554, 0.181031, 0.261098, 0.429549, 0.791769", \
          "0.10799, 0.113884, 0.125099, 0.145898, 0.185378, 0.265397, 0.433856, 0.796065", \
          "0.117902, 0.123795, 0.134998, 0.155788, 0.195234, 0.275177, 0.443659, 0.805883", \
          "0.140834, 0.146686, 0.157821, 0.178485, 0.217808, 0.297281, 0.465867, 0.8284", \
          "0.177857, 0.18414, 0.195917, 0.217337, 0.257425, 0.337009, 0.505564, 0.868139", \
          "0.216409, 0.223838, 0.237379, 0.260696, 0.302001, 0.382211, 0.551657, 0.914313", \
          "0.235737, 0.244889, 0.261655, 0.290206, 0.336325, 0.418425, 0.587073, 0.950225" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0347233, 0.0401118, 0.0509455, 0.0733024, 0.121982, 0.231218, 0.474862, 1.00561", \
          "0.0347001, 0.0400822, 0.050958, 0.0732752, 0.121966, 0.231239, 0.474823, 1.00557", \
          "0.0346768, 0.0400825, 0.0509769, 0.0733203, 0.121992, 0.231234, 0.474858, 1.00561", \
          "0.0347277, 0.0400797, 0.0509509, 0.0733356, 0.122015, 0.231234, 0.474858, 1.00556", \
          "0.0352668, 0.0406684, 0.051484, 0.0737947, 0.122282, 0.231317, 0.474852, 1.00562", \
          "0.0413813, 0.0466361, 0.0571795, 0.0786893, 0.125748, 0.23288, 0.47502, 1.00557", \
          "0.0526353, 0.0584532, 0.0691259, 0.0896106, 0.133539, 0.237616, 0.477613, 1.00639", \
          "0.069231, 0.076221, 0.08938, 0.112065, 0.153727, 0.248587, 0.481326, 1.00883" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.252237, 0.259527, 0.273066, 0.296804, 0.336932, 0.404328, 0.52411, 0.758588", \
          "0.253298, 0.260593, 0.274127, 0.297879, 0.338013, 0.405421, 0.525209, 0.759661", \
          "0.255601, 0.262887, 0.276427, 0.300176, 0.340317, 0.407738, 0.527529, 0.761995", \
          "0.262761, 0.27003, 0.283558, 0.307276, 0.347383, 0.414787, 0.534593, 0.769066", \
          "0.284417, 0.291697, 0.305206, 0.328909, 0.368993, 0.436342, 0.5561, 0.790596", \
          "0.342488, 0.349745, 0.363233, 0.38691, 0.42694, 0.494292, 0.614077, 0.848636", \
          "0.469928, 0.477645, 0.491814, 0.51654, 0.557988, 0.626568, 0.746969, 0.981563", \
          "0.674424, 0.683336, 0.699774, 0.727999, 0.77394, 0.8481, 0.974141, 1.21273" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0489702, 0.0549478, 0.0661415, 0.0858246, 0.119893, 0.183206, 0.313686, 0.603894", \
          "0.0489852, 0.0549337, 0.0661366, 0.0858159, 0.119921, 0.183197, 0.313704, 0.603874", \
          "0.0489864, 0.0549536, 0.0661649, 0.0858274, 0.119889, 0.183186, 0.313717, 0.603912", \
          "0.0489689, 0.05496, 0.0661798, 0.085845, 0.119952, 0.183205, 0.313742, 0.604017", \
          "0.0489923, 0.054992, 0.0661673, 0.0859118, 0.12001, 0.183252, 0.313776, 0.604", \
          "0.0490885, 0.055113, 0.0663505, 0.0861273, 0.120316, 0.183495, 0.313811, 0.604027", \
          "0.0596216, 0.0656182, 0.0768028, 0.096085, 0.12933, 0.190279, 0.317575, 0.605397", \
          "0.079219, 0.085929, 0.098052, 0.118165, 0.151272, 0.211375, 0.335739, 0.617512" \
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
          "0.10859, 0.114478, 0.125689, 0.146489, 0.18596, 0.265383, 0.433906, 0.796303", \
          "0.110514, 0.116412, 0.127622, 0.148422, 0.187899, 0.267324, 0.435837, 0.798233", \
          "0.114466, 0.120365, 0.131574, 0.152377, 0.191858, 0.271286, 0.43981, 0.802196", \
          "0.122238, 0.128135, 0.139343, 0.160132, 0.19959, 0.279041, 0.447572, 0.80998", \
          "0.139004, 0.144888, 0.156055, 0.176769, 0.21616, 0.295608, 0.464199, 0.826658", \
          "0.166607, 0.172915, 0.18476, 0.206323, 0.246529, 0.32637, 0.495027, 0.85758", \
          "0.199179, 0.206355, 0.219542, 0.24281, 0.284439, 0.365066, 0.534531, 0.897377", \
          "0.21464, 0.223343, 0.239417, 0.266962, 0.312814, 0.395737, 0.565224, 0.928652" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0315449, 0.036836, 0.047672, 0.0701317, 0.119516, 0.230187, 0.474854, 1.00556", \
          "0.0314841, 0.0368137, 0.047694, 0.0701422, 0.119522, 0.230183, 0.474805, 1.00558", \
          "0.0314843, 0.0368711, 0.0476673, 0.0701441, 0.119515, 0.230161, 0.474857, 1.00555", \
          "0.0315467, 0.0368677, 0.0476849, 0.0701288, 0.11954, 0.23017, 0.474858, 1.00551", \
          "0.0317741, 0.0370872, 0.0479468, 0.0703437, 0.119631, 0.230226, 0.474871, 1.00561", \
          "0.0349441, 0.0403567, 0.0512332, 0.0735028, 0.122011, 0.231299, 0.475044, 1.00561", \
          "0.0416943, 0.0474718, 0.0584428, 0.0802023, 0.126866, 0.234308, 0.47689, 1.00642", \
          "0.054284, 0.06103, 0.073444, 0.095475, 0.139667, 0.241307, 0.47962, 1.00863" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.270268, 0.277532, 0.291049, 0.31477, 0.354885, 0.422287, 0.542073, 0.7765", \
          "0.271068, 0.278338, 0.291869, 0.315602, 0.355728, 0.423131, 0.542925, 0.777366", \
          "0.274188, 0.281471, 0.294996, 0.318747, 0.358877, 0.426295, 0.546091, 0.780538", \
          "0.281769, 0.289032, 0.302559, 0.326279, 0.366414, 0.433836, 0.55364, 0.788083", \
          "0.299055, 0.306338, 0.319841, 0.343545, 0.38364, 0.451001, 0.570821, 0.805292", \
          "0.341817, 0.349066, 0.362538, 0.386211, 0.42626, 0.493644, 0.613459, 0.847952", \
          "0.432542, 0.440289, 0.454668, 0.479668, 0.521617, 0.591139, 0.712232, 0.947091", \
          "0.597985, 0.606489, 0.622399, 0.649971, 0.695774, 0.770598, 0.897786, 1.13718" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0468945, 0.0518613, 0.0612486, 0.0786581, 0.110721, 0.172785, 0.30394, 0.598429", \
          "0.0468912, 0.051836, 0.061285, 0.0786118, 0.110731, 0.172827, 0.303969, 0.598476", \
          "0.0469379, 0.0518878, 0.0612988, 0.0786658, 0.110685, 0.172841, 0.303992, 0.5985", \
          "0.0469533, 0.0519029, 0.0612645, 0.0786677, 0.110763, 0.172834, 0.303962, 0.598351", \
          "0.0469727, 0.0519403, 0.0613514, 0.0787112, 0.11079, 0.172833, 0.303969, 0.598529", \
          "0.0469817, 0.0520085, 0.061423, 0.0788243, 0.110985, 0.173066, 0.30408, 0.598467", \
          "0.0535091, 0.0585564, 0.0682133, 0.085726, 0.117746, 0.17865, 0.307231, 0.599724", \
          "0.064421, 0.069876, 0.080301, 0.098727, 0.13186, 0.193858, 0.321086, 0.609376" \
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
          "0.168513, 0.174429, 0.185652, 0.206433, 0.245844, 0.325213, 0.493752, 0.856214", \
          "0.169752, 0.175659, 0.186883, 0.207676, 0.247088, 0.326465, 0.495014, 0.857508", \
          "0.173805, 0.179724, 0.190938, 0.211736, 0.251146, 0.330536, 0.499099, 0.861599", \
          "0.185673, 0.191591, 0.202817, 0.223615, 0.263038, 0.342412, 0.510972, 0.87348", \
          "0.214549, 0.220465, 0.231692, 0.252484, 0.291912, 0.371289, 0.539848, 0.902327", \
          "0.264944, 0.270875, 0.282154, 0.302993, 0.342452, 0.421835, 0.590381, 0.952856", \
          "0.342633, 0.348604, 0.359923, 0.380808, 0.420207, 0.499373, 0.667679, 1.03016", \
          "0.470684, 0.476771, 0.48828, 0.509393, 0.549036, 0.628457, 0.796804, 1.15878" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0317309, 0.0371062, 0.0478967, 0.0703227, 0.119607, 0.230155, 0.474756, 1.00541", \
          "0.0317926, 0.0370756, 0.0479127, 0.0703205, 0.119638, 0.230172, 0.474769, 1.00551", \
          "0.0317946, 0.0371233, 0.0479471, 0.0703397, 0.119634, 0.230193, 0.474792, 1.00554", \
          "0.0317867, 0.0371265, 0.0479588, 0.0703589, 0.11964, 0.230205, 0.474832, 1.00554", \
          "0.031796, 0.0371131, 0.0479858, 0.0704263, 0.119644, 0.23022, 0.474817, 1.00552", \
          "0.0319205, 0.0372646, 0.0481371, 0.0706367, 0.119782, 0.230247, 0.474867, 1.00555", \
          "0.0323893, 0.0377027, 0.0485317, 0.0709664, 0.1198, 0.229872, 0.474484, 1.00553", \
          "0.033394, 0.038733, 0.049515, 0.071911, 0.12078, 0.230441, 0.47452, 1.00491" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.267456, 0.274724, 0.288206, 0.311857, 0.351874, 0.419141, 0.538818, 0.773152", \
          "0.270465, 0.27774, 0.291228, 0.3149, 0.354916, 0.422205, 0.541886, 0.776237", \
          "0.276377, 0.283646, 0.297153, 0.320857, 0.360893, 0.428218, 0.547932, 0.782325", \
          "0.287239, 0.294516, 0.30804, 0.331768, 0.371842, 0.439198, 0.558965, 0.793394", \
          "0.302615, 0.309901, 0.323409, 0.347142, 0.38724, 0.454623, 0.574407, 0.80885", \
          "0.319352, 0.326626, 0.340162, 0.363898, 0.404007, 0.471405, 0.591208, 0.825687", \
          "0.336865, 0.344055, 0.357453, 0.380963, 0.420669, 0.487356, 0.605963, 0.840031", \
          "0.334213, 0.341427, 0.354904, 0.378574, 0.418606, 0.485746, 0.604968, 0.838304" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0468482, 0.0518152, 0.0611673, 0.0785264, 0.110593, 0.172632, 0.303751, 0.598266", \
          "0.0468634, 0.051828, 0.0611929, 0.0785486, 0.110633, 0.172681, 0.303788, 0.598302", \
          "0.0469069, 0.0518645, 0.0612778, 0.0786276, 0.110673, 0.17273, 0.303841, 0.598379", \
          "0.0469519, 0.0519135, 0.0612866, 0.0786815, 0.110748, 0.172787, 0.303934, 0.598442", \
          "0.0470109, 0.05197, 0.0613304, 0.0787145, 0.110787, 0.172798, 0.304008, 0.598548", \
          "0.0469937, 0.0519535, 0.0613547, 0.0787526, 0.110843, 0.172875, 0.303965, 0.598595", \
          "0.0464145, 0.0513534, 0.0607326, 0.0779632, 0.109793, 0.171141, 0.302329, 0.597826", \
          "0.046956, 0.051925, 0.061325, 0.078701, 0.110913, 0.172806, 0.303251, 0.596114" \
          );
        }
      }
    }
  }
}
