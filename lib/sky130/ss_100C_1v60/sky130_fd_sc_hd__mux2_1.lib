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
      capacitance : 0.0017536;
      rise_capacitance : 0.00175432;
      fall_capacitance : 0.00175288;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00213963;
      rise_capacitance : 0.00214054;
      fall_capacitance : 0.00213872;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00402149;
      rise_capacitance : 0.00402588;
      fall_capacitance : 0.00401711;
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
          "0.158401, 0.167042, 0.184774, 0.217749, 0.27931, 0.402119, 0.662302, 1.22207", \
          "0.160899, 0.169537, 0.187262, 0.220233, 0.281812, 0.404619, 0.664802, 1.22456", \
          "0.166656, 0.175311, 0.192991, 0.225969, 0.287556, 0.41037, 0.670559, 1.23031", \
          "0.179612, 0.188254, 0.205861, 0.238819, 0.300393, 0.423245, 0.683449, 1.24321", \
          "0.208875, 0.217509, 0.234952, 0.267815, 0.32931, 0.452149, 0.712465, 1.2723", \
          "0.274217, 0.282848, 0.299302, 0.332168, 0.393682, 0.516629, 0.777066, 1.3371", \
          "0.383661, 0.393286, 0.411135, 0.444464, 0.508025, 0.63225, 0.892798, 1.45289", \
          "0.534524, 0.546719, 0.568357, 0.604951, 0.673548, 0.799845, 1.06155, 1.6225" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0503465, 0.0578822, 0.0735854, 0.106797, 0.179925, 0.344029, 0.708562, 1.49967", \
          "0.0503074, 0.0579157, 0.073575, 0.106813, 0.179918, 0.344022, 0.708544, 1.49962", \
          "0.0502954, 0.0578957, 0.0735938, 0.106821, 0.17992, 0.344026, 0.708567, 1.49965", \
          "0.0503329, 0.0579278, 0.0736358, 0.106834, 0.179933, 0.34401, 0.708571, 1.49962", \
          "0.0503771, 0.0579433, 0.0737036, 0.106923, 0.179987, 0.344049, 0.708564, 1.49965", \
          "0.052156, 0.059484, 0.0748853, 0.107766, 0.180404, 0.344165, 0.708565, 1.49963", \
          "0.0644613, 0.0710549, 0.0850698, 0.115921, 0.186183, 0.34688, 0.708802, 1.49967", \
          "0.091789, 0.098248, 0.110454, 0.137004, 0.199985, 0.353843, 0.712529, 1.50148" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.464212, 0.475995, 0.497109, 0.532452, 0.589591, 0.682505, 0.843265, 1.15056", \
          "0.466729, 0.478523, 0.499643, 0.534997, 0.592145, 0.685071, 0.845829, 1.15312", \
          "0.47127, 0.483055, 0.504183, 0.539548, 0.596712, 0.689646, 0.850408, 1.15769", \
          "0.481899, 0.493692, 0.514808, 0.55016, 0.607367, 0.700361, 0.861147, 1.16842", \
          "0.509764, 0.521534, 0.542628, 0.57796, 0.635089, 0.727931, 0.88873, 1.19607", \
          "0.580623, 0.592409, 0.613494, 0.648809, 0.705922, 0.798775, 0.959419, 1.26647", \
          "0.751377, 0.763169, 0.784224, 0.819499, 0.876547, 0.969402, 1.13016, 1.43732", \
          "1.12968, 1.14251, 1.1652, 1.20238, 1.26146, 1.35581, 1.51734, 1.82475" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0731705, 0.0807887, 0.0956988, 0.124319, 0.173085, 0.256064, 0.420357, 0.785771", \
          "0.0731702, 0.0807734, 0.0957229, 0.124326, 0.173095, 0.25604, 0.420347, 0.785773", \
          "0.0731684, 0.0807715, 0.0957171, 0.124319, 0.173094, 0.256054, 0.420327, 0.785757", \
          "0.0731693, 0.0807991, 0.0957203, 0.124325, 0.173108, 0.256039, 0.420365, 0.78574", \
          "0.0731853, 0.080812, 0.0957543, 0.124342, 0.173123, 0.256099, 0.420313, 0.785717", \
          "0.0732584, 0.0808601, 0.0958004, 0.12441, 0.173218, 0.256183, 0.42039, 0.785729", \
          "0.073407, 0.081068, 0.096022, 0.124729, 0.173576, 0.256493, 0.42066, 0.785872", \
          "0.090669, 0.098233, 0.112637, 0.140003, 0.187187, 0.266913, 0.42624, 0.787941" \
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
          "0.163825, 0.17246, 0.190008, 0.223025, 0.284632, 0.407455, 0.667639, 1.22741", \
          "0.16626, 0.174909, 0.192436, 0.225451, 0.287074, 0.409908, 0.670083, 1.22985", \
          "0.171869, 0.180526, 0.198013, 0.231034, 0.292673, 0.415511, 0.675697, 1.23545", \
          "0.184587, 0.193229, 0.210592, 0.243593, 0.305217, 0.428115, 0.688304, 1.24806", \
          "0.213507, 0.222142, 0.239297, 0.272208, 0.333739, 0.456606, 0.716932, 1.27677", \
          "0.27874, 0.287368, 0.303826, 0.336357, 0.397905, 0.520858, 0.781308, 1.34134", \
          "0.388902, 0.398507, 0.416344, 0.44902, 0.512755, 0.637135, 0.897716, 1.45781", \
          "0.541061, 0.553323, 0.574918, 0.611305, 0.678966, 0.805402, 1.06751, 1.62874" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.050605, 0.0581302, 0.0737678, 0.106923, 0.179967, 0.344034, 0.708625, 1.49976", \
          "0.0505915, 0.0581331, 0.0737782, 0.106925, 0.179967, 0.344031, 0.708645, 1.49974", \
          "0.0506026, 0.0581287, 0.0737838, 0.106934, 0.179966, 0.344025, 0.70865, 1.49972", \
          "0.050573, 0.0581437, 0.0737972, 0.106945, 0.179976, 0.344041, 0.708649, 1.49975", \
          "0.0506252, 0.0582084, 0.0738657, 0.107047, 0.18003, 0.344062, 0.70864, 1.49975", \
          "0.0523247, 0.0595953, 0.0750541, 0.107867, 0.180408, 0.344158, 0.708637, 1.49977", \
          "0.0646535, 0.071265, 0.0853149, 0.116297, 0.186555, 0.347165, 0.708851, 1.49968", \
          "0.092147, 0.098609, 0.110606, 0.137197, 0.200243, 0.354309, 0.713206, 1.5019" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.480188, 0.491985, 0.513091, 0.548425, 0.605556, 0.698421, 0.859105, 1.16637", \
          "0.482315, 0.494129, 0.515241, 0.550591, 0.607736, 0.700603, 0.861301, 1.16858", \
          "0.486238, 0.498034, 0.519157, 0.554524, 0.611675, 0.704568, 0.865259, 1.17255", \
          "0.49585, 0.507631, 0.528738, 0.564088, 0.621267, 0.714217, 0.874914, 1.18217", \
          "0.522214, 0.533981, 0.555071, 0.590396, 0.647502, 0.740302, 0.901002, 1.20833", \
          "0.59146, 0.603241, 0.624322, 0.659628, 0.71672, 0.809529, 0.970084, 1.2772", \
          "0.760954, 0.772718, 0.793772, 0.829045, 0.886055, 0.978863, 1.13954, 1.4467", \
          "1.13848, 1.15132, 1.17403, 1.21123, 1.27033, 1.36464, 1.52616, 1.83357" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0730032, 0.0805639, 0.095441, 0.124293, 0.174385, 0.258442, 0.422338, 0.78694", \
          "0.0730042, 0.080578, 0.095451, 0.124286, 0.17437, 0.258429, 0.422311, 0.786936", \
          "0.0729867, 0.0805595, 0.0954648, 0.124285, 0.17439, 0.258425, 0.422316, 0.786912", \
          "0.0730029, 0.0805761, 0.09547, 0.124303, 0.174373, 0.258446, 0.422343, 0.786905", \
          "0.0730153, 0.0806148, 0.0954977, 0.124332, 0.174412, 0.258482, 0.4223, 0.786889", \
          "0.073098, 0.0806706, 0.0955296, 0.124388, 0.1745, 0.258578, 0.422403, 0.786961", \
          "0.073207, 0.08083, 0.095785, 0.12465, 0.174838, 0.258891, 0.42267, 0.787028", \
          "0.090338, 0.097989, 0.112354, 0.14003, 0.188785, 0.269686, 0.428495, 0.789333" \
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
          "0.174598, 0.183242, 0.199747, 0.230726, 0.290569, 0.412811, 0.67326, 1.23337", \
          "0.17718, 0.185828, 0.202333, 0.233317, 0.293165, 0.415418, 0.675859, 1.23597", \
          "0.183186, 0.191836, 0.208343, 0.239323, 0.299184, 0.421456, 0.681894, 1.242", \
          "0.195578, 0.204229, 0.220736, 0.251717, 0.311577, 0.433879, 0.694336, 1.25443", \
          "0.221679, 0.230321, 0.246813, 0.277748, 0.337542, 0.459851, 0.720377, 1.28051", \
          "0.278612, 0.287275, 0.303778, 0.334688, 0.394425, 0.51673, 0.777365, 1.33763", \
          "0.382169, 0.391709, 0.409527, 0.44204, 0.50324, 0.626565, 0.887346, 1.44776", \
          "0.543649, 0.555032, 0.575643, 0.611524, 0.675512, 0.799829, 1.0618, 1.62318" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0445796, 0.0522882, 0.0682269, 0.102048, 0.176693, 0.343065, 0.708622, 1.49976", \
          "0.0445898, 0.0522416, 0.068202, 0.102048, 0.176675, 0.343067, 0.708634, 1.49975", \
          "0.0445893, 0.0522378, 0.0682354, 0.102049, 0.176681, 0.343063, 0.708657, 1.49973", \
          "0.0446104, 0.0523007, 0.0682235, 0.102053, 0.176696, 0.343074, 0.708642, 1.49975", \
          "0.0445895, 0.0523075, 0.0682973, 0.10211, 0.176706, 0.343077, 0.708628, 1.49972", \
          "0.0452743, 0.05291, 0.0688172, 0.102381, 0.176827, 0.343118, 0.708639, 1.49977", \
          "0.0509964, 0.0586943, 0.074452, 0.107616, 0.180829, 0.345047, 0.708997, 1.49975", \
          "0.063902, 0.071611, 0.086839, 0.118588, 0.188342, 0.349151, 0.712071, 1.50151" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.514369, 0.526137, 0.547238, 0.582573, 0.639722, 0.732645, 0.893381, 1.20061", \
          "0.51534, 0.527127, 0.54824, 0.583578, 0.640738, 0.73365, 0.894413, 1.20163", \
          "0.519511, 0.531298, 0.552434, 0.587798, 0.644966, 0.7379, 0.898667, 1.20588", \
          "0.531255, 0.543046, 0.564181, 0.599552, 0.656759, 0.749771, 0.910539, 1.21776", \
          "0.560114, 0.571891, 0.592981, 0.628324, 0.685462, 0.778356, 0.939234, 1.24652", \
          "0.625493, 0.637267, 0.658364, 0.693692, 0.750836, 0.843739, 1.00438, 1.3117", \
          "0.775562, 0.787299, 0.808396, 0.843679, 0.900761, 0.993658, 1.15445, 1.46166", \
          "1.09823, 1.11092, 1.13344, 1.17083, 1.23042, 1.3257, 1.48787, 1.79558" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0730378, 0.0796282, 0.0919582, 0.114474, 0.155994, 0.235898, 0.402724, 0.775389", \
          "0.0730296, 0.0796363, 0.0919896, 0.114487, 0.155974, 0.235907, 0.402732, 0.775441", \
          "0.0730266, 0.0796228, 0.0919898, 0.114513, 0.155993, 0.235916, 0.402685, 0.775392", \
          "0.0730361, 0.0796409, 0.0919921, 0.114493, 0.155993, 0.235923, 0.402726, 0.775411", \
          "0.0730468, 0.0796583, 0.092019, 0.114505, 0.156035, 0.235943, 0.402746, 0.775441", \
          "0.0731281, 0.0797279, 0.0920736, 0.114611, 0.156114, 0.235976, 0.402769, 0.775475", \
          "0.073222, 0.07984, 0.092187, 0.114812, 0.156343, 0.236265, 0.402886, 0.77544", \
          "0.081738, 0.088331, 0.100878, 0.123258, 0.164224, 0.242348, 0.406325, 0.776796" \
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
          "0.290028, 0.298701, 0.315232, 0.346206, 0.405971, 0.528167, 0.788643, 1.34887", \
          "0.291803, 0.300468, 0.317003, 0.347969, 0.407754, 0.529952, 0.790441, 1.35067", \
          "0.296936, 0.3056, 0.322139, 0.353124, 0.412887, 0.535094, 0.79558, 1.35583", \
          "0.311185, 0.319859, 0.336389, 0.367356, 0.427156, 0.549369, 0.809846, 1.37008", \
          "0.347266, 0.355939, 0.372475, 0.403438, 0.463196, 0.585322, 0.845814, 1.40602", \
          "0.430753, 0.439426, 0.455965, 0.486937, 0.546715, 0.668872, 0.929241, 1.48943", \
          "0.593, 0.601719, 0.61832, 0.649333, 0.709124, 0.831318, 1.09173, 1.65175", \
          "0.860636, 0.869425, 0.886138, 0.917282, 0.977024, 1.09894, 1.35887, 1.91887" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.044879, 0.0525718, 0.0684389, 0.102253, 0.176785, 0.34303, 0.708531, 1.49958", \
          "0.0448702, 0.0524988, 0.0684914, 0.102284, 0.176783, 0.343053, 0.708559, 1.49963", \
          "0.0448798, 0.0525844, 0.0684908, 0.102269, 0.176785, 0.343053, 0.708564, 1.49963", \
          "0.0448454, 0.0525724, 0.0685097, 0.102263, 0.176801, 0.343055, 0.708575, 1.49966", \
          "0.0448865, 0.0525713, 0.0684727, 0.102284, 0.17681, 0.343039, 0.708575, 1.49964", \
          "0.044921, 0.0525732, 0.0685628, 0.10235, 0.176796, 0.343044, 0.708568, 1.49969", \
          "0.045133, 0.052862, 0.068899, 0.102623, 0.176925, 0.343098, 0.708574, 1.4997", \
          "0.045822, 0.053495, 0.069456, 0.103262, 0.177172, 0.342496, 0.708049, 1.4997" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.49756, 0.509312, 0.530349, 0.565574, 0.622574, 0.715323, 0.875934, 1.18313", \
          "0.501685, 0.513451, 0.534513, 0.569754, 0.626758, 0.719521, 0.880146, 1.18739", \
          "0.510036, 0.5218, 0.542879, 0.578164, 0.635197, 0.72798, 0.88863, 1.19589", \
          "0.52594, 0.537728, 0.558822, 0.594147, 0.651229, 0.744034, 0.904708, 1.21198", \
          "0.556754, 0.568529, 0.589621, 0.624946, 0.682054, 0.774892, 0.935603, 1.24288", \
          "0.606559, 0.61833, 0.63942, 0.674746, 0.731867, 0.824699, 0.985402, 1.29269", \
          "0.680738, 0.692516, 0.713601, 0.748941, 0.806064, 0.898947, 1.05965, 1.36695", \
          "0.791674, 0.803333, 0.824218, 0.859253, 0.915878, 1.00795, 1.16724, 1.47274" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0729475, 0.0795462, 0.091862, 0.114405, 0.155875, 0.235733, 0.402458, 0.7752", \
          "0.0729736, 0.0795655, 0.0919078, 0.114403, 0.155879, 0.235772, 0.402479, 0.775266", \
          "0.0729787, 0.0795872, 0.0919347, 0.114448, 0.15591, 0.235816, 0.402541, 0.775283", \
          "0.073003, 0.0795976, 0.0919496, 0.114457, 0.155939, 0.235794, 0.402595, 0.77528", \
          "0.0730038, 0.0796099, 0.0919633, 0.114445, 0.155971, 0.235847, 0.402622, 0.775399", \
          "0.0730699, 0.0796892, 0.0920323, 0.114532, 0.156026, 0.235882, 0.40264, 0.775412", \
          "0.073101, 0.079711, 0.092096, 0.114626, 0.156145, 0.235942, 0.402754, 0.77536", \
          "0.072421, 0.079021, 0.091325, 0.113692, 0.154992, 0.234363, 0.399652, 0.773097" \
          );
        }
      }
    }
  }
}
