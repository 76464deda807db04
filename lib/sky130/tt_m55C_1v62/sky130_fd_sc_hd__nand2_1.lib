/* grazespan_sky130_fd_sc_hd__nand2_1_tt_m55C_1v62: written by `graze liberty sky130 tt_m55C_1v62 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_m55C_1v62") {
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
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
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
      capacitance : 0.00236882;
      rise_capacitance : 0.00236943;
      fall_capacitance : 0.00236822;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00228131;
      rise_capacitance : 0.002294;
      fall_capacitance : 0.00226861;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0341168, 0.0400848, 0.0526413, 0.0792393, 0.136329, 0.259622, 0.526899, 1.10679", \
          "0.0366547, 0.0427401, 0.0555092, 0.0823759, 0.139693, 0.263132, 0.53049, 1.11042", \
          "0.0433837, 0.049446, 0.0623006, 0.0894146, 0.147075, 0.270777, 0.538301, 1.11831", \
          "0.0603173, 0.0662159, 0.0788997, 0.106014, 0.163912, 0.288011, 0.555825, 1.13599", \
          "0.0991707, 0.10594, 0.118497, 0.145223, 0.202992, 0.327308, 0.595531, 1.17601", \
          "0.171031, 0.182145, 0.202176, 0.235519, 0.293216, 0.417185, 0.685551, 1.26639", \
          "0.302031, 0.320878, 0.35449, 0.409464, 0.493439, 0.622754, 0.890421, 1.47121", \
          "0.542547, 0.575278, 0.63315, 0.726405, 0.866083, 1.06612, 1.35643, 1.93584" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0299016, 0.0376806, 0.0545683, 0.091198, 0.17074, 0.343214, 0.717579, 1.52993", \
          "0.0298986, 0.0376821, 0.0545715, 0.0911988, 0.17074, 0.343218, 0.717571, 1.52995", \
          "0.0298987, 0.0376817, 0.0545729, 0.0911996, 0.170742, 0.343226, 0.717581, 1.52994", \
          "0.0300396, 0.0376806, 0.0545726, 0.0911992, 0.17074, 0.343218, 0.717586, 1.52994", \
          "0.0388505, 0.0443771, 0.0580281, 0.091569, 0.170746, 0.343231, 0.717593, 1.52996", \
          "0.0653592, 0.0718507, 0.0840109, 0.108406, 0.175179, 0.343247, 0.717609, 1.52994", \
          "0.114765, 0.124484, 0.142284, 0.172797, 0.224359, 0.359964, 0.717621, 1.52996", \
          "0.209231, 0.224095, 0.251164, 0.29695, 0.37002, 0.484841, 0.765932, 1.53004" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.022017, 0.025445, 0.0327806, 0.0485268, 0.0825577, 0.156232, 0.316064, 0.662888", \
          "0.0243165, 0.0278052, 0.035217, 0.0510356, 0.0851204, 0.158822, 0.318672, 0.665505", \
          "0.0298723, 0.0334223, 0.0409317, 0.0568685, 0.0910596, 0.164823, 0.3247, 0.671552", \
          "0.0426193, 0.0466494, 0.054263, 0.0702865, 0.104564, 0.178446, 0.338389, 0.685255", \
          "0.0634404, 0.0696427, 0.0811103, 0.100848, 0.135519, 0.209364, 0.369372, 0.716293", \
          "0.095168, 0.104958, 0.12289, 0.153364, 0.202172, 0.279947, 0.439617, 0.786431", \
          "0.140923, 0.156983, 0.186004, 0.234404, 0.310328, 0.425247, 0.59989, 0.945647", \
          "0.197773, 0.225393, 0.274443, 0.35433, 0.476247, 0.655918, 0.918842, 1.30862" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0173438, 0.0216789, 0.0310928, 0.0514871, 0.0957526, 0.191721, 0.399996, 0.851953", \
          "0.0173454, 0.0216806, 0.0310911, 0.0514872, 0.09575, 0.191724, 0.399959, 0.851978", \
          "0.0173214, 0.0216728, 0.0310969, 0.0514873, 0.0957533, 0.191718, 0.399995, 0.851978", \
          "0.0210907, 0.0244617, 0.0324715, 0.0515952, 0.09576, 0.191722, 0.399963, 0.851996", \
          "0.0327539, 0.0369354, 0.0449262, 0.0600132, 0.0980501, 0.19174, 0.400006, 0.85195", \
          "0.0543515, 0.060249, 0.0712408, 0.0906502, 0.12397, 0.201075, 0.400005, 0.852004", \
          "0.0952226, 0.103813, 0.119673, 0.147187, 0.19274, 0.26759, 0.427713, 0.85227", \
          "0.175506, 0.188242, 0.211424, 0.251105, 0.31621, 0.419922, 0.586195, 0.925221" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.044211, 0.0499924, 0.0623728, 0.0889094, 0.146078, 0.26955, 0.537063, 1.11718", \
          "0.0470919, 0.0529311, 0.0653931, 0.0920139, 0.14926, 0.272783, 0.540321, 1.12046", \
          "0.0542229, 0.0600941, 0.0726361, 0.0993954, 0.156793, 0.280428, 0.548039, 1.1282", \
          "0.0713169, 0.077179, 0.0897379, 0.116569, 0.17411, 0.297936, 0.56568, 1.14593", \
          "0.111346, 0.117118, 0.129561, 0.156288, 0.213825, 0.33777, 0.605701, 1.1861", \
          "0.192032, 0.200871, 0.217686, 0.247338, 0.304556, 0.428324, 0.696293, 1.27682", \
          "0.338706, 0.353415, 0.381198, 0.429583, 0.507556, 0.634383, 0.901867, 1.48225", \
          "0.607565, 0.632721, 0.679859, 0.761152, 0.890087, 1.08201, 1.36833, 1.94752" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0375116, 0.0453447, 0.0623199, 0.0990818, 0.178806, 0.351519, 0.726113, 1.53874", \
          "0.0375104, 0.0453443, 0.0623239, 0.0990819, 0.178806, 0.351515, 0.726119, 1.53874", \
          "0.0375161, 0.0453491, 0.0623257, 0.0990789, 0.178809, 0.351515, 0.726126, 1.53874", \
          "0.0375214, 0.0453487, 0.0623292, 0.0990856, 0.178806, 0.351518, 0.726124, 1.53876", \
          "0.0418084, 0.0484959, 0.0637396, 0.099086, 0.17881, 0.351512, 0.726121, 1.53875", \
          "0.0656986, 0.0722527, 0.084409, 0.111912, 0.181791, 0.351538, 0.726133, 1.53877", \
          "0.112992, 0.122961, 0.141219, 0.172398, 0.226144, 0.36603, 0.726129, 1.53879", \
          "0.202171, 0.218008, 0.246633, 0.294188, 0.36898, 0.485515, 0.771785, 1.53887" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0253972, 0.0287859, 0.0360737, 0.0517824, 0.0857875, 0.159449, 0.319275, 0.666101", \
          "0.0281333, 0.0315633, 0.0389029, 0.0546634, 0.0887042, 0.162385, 0.322222, 0.669044", \
          "0.0340557, 0.0375336, 0.0449475, 0.0607874, 0.0949019, 0.168623, 0.328478, 0.675324", \
          "0.0465068, 0.0502105, 0.0577434, 0.0737138, 0.107962, 0.181775, 0.341681, 0.688548", \
          "0.0690474, 0.0740932, 0.0838259, 0.102018, 0.136891, 0.210996, 0.371125, 0.718067", \
          "0.106503, 0.114367, 0.129095, 0.154887, 0.198591, 0.276249, 0.436967, 0.784378", \
          "0.165221, 0.178308, 0.202434, 0.243482, 0.309042, 0.411573, 0.584367, 0.9331", \
          "0.249863, 0.272953, 0.314684, 0.383837, 0.490427, 0.648216, 0.883157, 1.26582" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0173455, 0.021681, 0.0310937, 0.0514822, 0.0957471, 0.191708, 0.399955, 0.851969", \
          "0.0173469, 0.0216816, 0.0310939, 0.0514852, 0.0957512, 0.191724, 0.399998, 0.851944", \
          "0.017352, 0.0216876, 0.031094, 0.0514821, 0.0957433, 0.191716, 0.399989, 0.851921", \
          "0.0189964, 0.0229112, 0.0317122, 0.0515245, 0.0957584, 0.191717, 0.399977, 0.851948", \
          "0.0266422, 0.0305898, 0.0387822, 0.0561097, 0.0970622, 0.191735, 0.39999, 0.851902", \
          "0.0430923, 0.048062, 0.0576771, 0.0760424, 0.112513, 0.197291, 0.400037, 0.852007", \
          "0.0750255, 0.0820857, 0.0953958, 0.119037, 0.160518, 0.239071, 0.416976, 0.852383", \
          "0.138359, 0.148654, 0.167844, 0.201293, 0.256737, 0.349102, 0.519095, 0.897283" \
          );
        }
      }
    }
  }
}
