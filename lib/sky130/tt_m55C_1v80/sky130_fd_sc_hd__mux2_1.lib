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
      capacitance : 0.00177409;
      rise_capacitance : 0.00177411;
      fall_capacitance : 0.00177407;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00215999;
      rise_capacitance : 0.00216016;
      fall_capacitance : 0.00215983;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00405027;
      rise_capacitance : 0.00405183;
      fall_capacitance : 0.00404872;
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
          "0.088224, 0.0945653, 0.106879, 0.130821, 0.178945, 0.279428, 0.492858, 0.94862", \
          "0.0906254, 0.0969687, 0.10928, 0.133218, 0.181361, 0.281851, 0.495284, 0.951036", \
          "0.096026, 0.102363, 0.114668, 0.138607, 0.186735, 0.287245, 0.5007, 0.956454", \
          "0.108164, 0.114495, 0.126764, 0.15063, 0.198682, 0.299225, 0.512772, 0.968583", \
          "0.13525, 0.141561, 0.153791, 0.177558, 0.22551, 0.326068, 0.539799, 0.995789", \
          "0.180599, 0.18726, 0.199989, 0.224298, 0.272667, 0.373139, 0.586893, 1.04307", \
          "0.242378, 0.249939, 0.263819, 0.289119, 0.337778, 0.43856, 0.652857, 1.10901", \
          "0.311752, 0.321221, 0.338521, 0.367457, 0.418027, 0.518506, 0.732138, 1.18914" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0302504, 0.0365672, 0.0498293, 0.0785109, 0.141876, 0.280711, 0.579763, 1.21977", \
          "0.0302424, 0.0365463, 0.0498532, 0.0785263, 0.14188, 0.280726, 0.579747, 1.21979", \
          "0.0302474, 0.0365474, 0.0498177, 0.0785266, 0.141863, 0.280699, 0.579775, 1.21981", \
          "0.030286, 0.0365348, 0.0498855, 0.0785664, 0.141888, 0.280707, 0.579774, 1.21976", \
          "0.0305521, 0.0368216, 0.0500805, 0.0787071, 0.141952, 0.280718, 0.579782, 1.2198", \
          "0.0335909, 0.0396373, 0.0525821, 0.0808435, 0.143181, 0.280985, 0.579782, 1.2198", \
          "0.0409192, 0.0464668, 0.0583872, 0.0847896, 0.145436, 0.282715, 0.580792, 1.21989", \
          "0.056902, 0.062491, 0.073458, 0.09673, 0.15198, 0.284178, 0.581744, 1.22159" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.27241, 0.279175, 0.291063, 0.310719, 0.34222, 0.393254, 0.480461, 0.643629", \
          "0.273972, 0.280733, 0.292629, 0.312294, 0.343811, 0.394854, 0.482063, 0.645248", \
          "0.277811, 0.284575, 0.296466, 0.316146, 0.347659, 0.398707, 0.48592, 0.649099", \
          "0.289049, 0.295796, 0.30768, 0.327342, 0.358882, 0.40992, 0.497137, 0.660313", \
          "0.320167, 0.326889, 0.338756, 0.35838, 0.389846, 0.440837, 0.528099, 0.691294", \
          "0.397311, 0.404075, 0.415907, 0.435515, 0.466967, 0.517957, 0.605037, 0.768294", \
          "0.576457, 0.583252, 0.595124, 0.614787, 0.646271, 0.697351, 0.78456, 0.947619", \
          "0.918768, 0.927533, 0.942733, 0.966787, 1.00347, 1.05946, 1.15053, 1.31608" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0418771, 0.0454521, 0.0522049, 0.0665035, 0.0937036, 0.140183, 0.226642, 0.412024", \
          "0.0418903, 0.045452, 0.0522036, 0.0665023, 0.093745, 0.140193, 0.226628, 0.411956", \
          "0.0418871, 0.0454799, 0.0522027, 0.0665067, 0.093721, 0.140194, 0.22663, 0.411942", \
          "0.0418961, 0.0454809, 0.0521924, 0.0665011, 0.0937342, 0.140202, 0.226604, 0.411921", \
          "0.0419248, 0.0455126, 0.0522039, 0.0665402, 0.0937604, 0.140205, 0.226663, 0.411981", \
          "0.0419393, 0.0455323, 0.0522795, 0.0666686, 0.0939119, 0.14036, 0.226751, 0.41208", \
          "0.044318, 0.047969, 0.055065, 0.068953, 0.095434, 0.141479, 0.227441, 0.412381", \
          "0.063749, 0.06787, 0.075595, 0.090094, 0.117176, 0.162477, 0.244056, 0.422007" \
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
          "0.0906165, 0.0969586, 0.109274, 0.133221, 0.181362, 0.281862, 0.495291, 0.951035", \
          "0.0929607, 0.0992954, 0.111612, 0.135562, 0.183721, 0.284231, 0.497665, 0.953409", \
          "0.0982391, 0.104584, 0.116897, 0.140833, 0.188988, 0.289519, 0.502971, 0.958715", \
          "0.110219, 0.116553, 0.128832, 0.152704, 0.20077, 0.301331, 0.514889, 0.970673", \
          "0.137196, 0.143504, 0.155742, 0.179524, 0.227484, 0.328051, 0.541788, 0.997775", \
          "0.182598, 0.189276, 0.202033, 0.226401, 0.274873, 0.375348, 0.589123, 1.04532", \
          "0.244491, 0.252076, 0.265924, 0.291244, 0.340005, 0.440948, 0.655379, 1.11156", \
          "0.314793, 0.323707, 0.340997, 0.369887, 0.4205, 0.521085, 0.734876, 1.1921" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0302894, 0.0365957, 0.0498666, 0.0785159, 0.141867, 0.280722, 0.579783, 1.21982", \
          "0.0302904, 0.0365982, 0.0498725, 0.0785279, 0.141876, 0.280718, 0.579798, 1.21983", \
          "0.0302825, 0.0366004, 0.0498727, 0.0785449, 0.141864, 0.280743, 0.579789, 1.21982", \
          "0.0302873, 0.0365941, 0.0498966, 0.0785703, 0.141893, 0.28072, 0.57978, 1.21984", \
          "0.0305692, 0.0368632, 0.0500992, 0.0787323, 0.141926, 0.280722, 0.579808, 1.21984", \
          "0.0336222, 0.0397294, 0.0527919, 0.0809799, 0.143289, 0.281002, 0.579792, 1.21979", \
          "0.0409602, 0.0464896, 0.0583603, 0.0847936, 0.145606, 0.283041, 0.581072, 1.21988", \
          "0.056774, 0.062481, 0.073485, 0.096727, 0.151905, 0.284491, 0.582078, 1.222" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.282896, 0.289665, 0.301588, 0.32126, 0.352795, 0.403857, 0.491091, 0.654336", \
          "0.284003, 0.290777, 0.302699, 0.32239, 0.353938, 0.405015, 0.492265, 0.655499", \
          "0.28711, 0.293885, 0.305806, 0.325496, 0.357056, 0.408119, 0.495382, 0.658617", \
          "0.297395, 0.304148, 0.316052, 0.335732, 0.367276, 0.418361, 0.505624, 0.668857", \
          "0.327553, 0.334304, 0.346183, 0.365823, 0.397309, 0.448342, 0.535641, 0.698869", \
          "0.404043, 0.4108, 0.422676, 0.442283, 0.473765, 0.52476, 0.611925, 0.775217", \
          "0.582871, 0.58966, 0.601549, 0.621188, 0.652679, 0.70378, 0.791105, 0.954168", \
          "0.925739, 0.934507, 0.949559, 0.973681, 1.01037, 1.06639, 1.15775, 1.32349" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0419349, 0.0455344, 0.0522619, 0.0664733, 0.0940354, 0.141083, 0.22768, 0.412679", \
          "0.0419444, 0.0455088, 0.052267, 0.0664727, 0.0940319, 0.141079, 0.227673, 0.412693", \
          "0.0419512, 0.0455072, 0.052264, 0.0664664, 0.0940305, 0.141091, 0.227647, 0.41265", \
          "0.041946, 0.0455178, 0.0522754, 0.066499, 0.094067, 0.14109, 0.227686, 0.412737", \
          "0.0419437, 0.0455687, 0.0522893, 0.0665062, 0.0941143, 0.141133, 0.227704, 0.412845", \
          "0.0420143, 0.045569, 0.052357, 0.0666525, 0.0942391, 0.141206, 0.227773, 0.412811", \
          "0.044292, 0.04788, 0.055006, 0.06884, 0.095718, 0.142315, 0.228474, 0.413165", \
          "0.063592, 0.067737, 0.075554, 0.08991, 0.11735, 0.16355, 0.245802, 0.423349" \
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
          "0.0946617, 0.100651, 0.112442, 0.135827, 0.183713, 0.284281, 0.497851, 0.953718", \
          "0.097079, 0.103079, 0.114864, 0.138244, 0.18614, 0.286722, 0.500293, 0.956151", \
          "0.102104, 0.108092, 0.119879, 0.143274, 0.19116, 0.291765, 0.505344, 0.9612", \
          "0.112759, 0.118747, 0.130533, 0.153888, 0.201726, 0.302333, 0.515981, 0.971859", \
          "0.136017, 0.142003, 0.15375, 0.177032, 0.224779, 0.325386, 0.539157, 0.995164", \
          "0.178436, 0.184676, 0.196807, 0.220484, 0.268574, 0.369128, 0.582973, 1.03917", \
          "0.24208, 0.248857, 0.261694, 0.285979, 0.334148, 0.435014, 0.649374, 1.10567", \
          "0.321721, 0.329959, 0.344817, 0.371061, 0.420132, 0.520666, 0.734674, 1.19182" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0285019, 0.0347716, 0.048225, 0.0773667, 0.141444, 0.280727, 0.57978, 1.21982", \
          "0.0284962, 0.0347902, 0.0482273, 0.0773729, 0.141425, 0.280715, 0.579797, 1.21982", \
          "0.0285008, 0.034809, 0.0482165, 0.0773418, 0.141422, 0.28074, 0.579781, 1.2198", \
          "0.0284934, 0.0348206, 0.0482044, 0.0773707, 0.141448, 0.280716, 0.5798, 1.2198", \
          "0.0286343, 0.0348903, 0.0483455, 0.0774586, 0.141447, 0.280747, 0.579812, 1.21979", \
          "0.030528, 0.0367933, 0.0500906, 0.0790115, 0.142376, 0.28101, 0.57982, 1.21982", \
          "0.0347488, 0.0406994, 0.0535259, 0.0813278, 0.143743, 0.28238, 0.580772, 1.21992", \
          "0.045079, 0.050801, 0.06259, 0.088114, 0.147411, 0.283156, 0.581595, 1.2215" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.299982, 0.30674, 0.318628, 0.338274, 0.369787, 0.420816, 0.507996, 0.671134", \
          "0.301033, 0.307812, 0.319705, 0.339361, 0.370895, 0.42193, 0.509122, 0.672285", \
          "0.305153, 0.311929, 0.323832, 0.343501, 0.375037, 0.426088, 0.51329, 0.67645", \
          "0.317234, 0.323972, 0.335857, 0.355524, 0.387072, 0.438132, 0.525335, 0.688477", \
          "0.347144, 0.353881, 0.365749, 0.385375, 0.416852, 0.467924, 0.555165, 0.718314", \
          "0.417184, 0.423931, 0.435786, 0.455389, 0.486874, 0.537866, 0.625071, 0.788294", \
          "0.576319, 0.583109, 0.595069, 0.614779, 0.646356, 0.697492, 0.784752, 0.94797", \
          "0.888385, 0.896307, 0.910058, 0.932394, 0.96741, 1.02244, 1.11368, 1.27983" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0418585, 0.0454646, 0.0522038, 0.0644662, 0.0869678, 0.12962, 0.215861, 0.404603", \
          "0.0418661, 0.0454606, 0.0521875, 0.0644819, 0.0869809, 0.129664, 0.215894, 0.404482", \
          "0.0418899, 0.0454501, 0.0522044, 0.0644884, 0.0869981, 0.129669, 0.21595, 0.404491", \
          "0.041869, 0.0454813, 0.0522045, 0.0644783, 0.0869947, 0.129668, 0.215894, 0.404684", \
          "0.0419015, 0.04551, 0.0522234, 0.064491, 0.0870351, 0.129682, 0.216011, 0.404633", \
          "0.0419416, 0.0455305, 0.0522948, 0.0645758, 0.0871368, 0.129755, 0.215942, 0.404639", \
          "0.043203, 0.04663, 0.053259, 0.065392, 0.087729, 0.13021, 0.216245, 0.404796", \
          "0.053053, 0.05673, 0.063595, 0.075963, 0.098699, 0.140705, 0.225407, 0.410734" \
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
          "0.172603, 0.178609, 0.19041, 0.213756, 0.261532, 0.362012, 0.57562, 1.03164", \
          "0.174152, 0.180151, 0.191958, 0.215307, 0.263073, 0.363567, 0.57717, 1.03318", \
          "0.179786, 0.185804, 0.197609, 0.22095, 0.26873, 0.369213, 0.582821, 1.03883", \
          "0.195486, 0.2015, 0.213309, 0.236652, 0.284426, 0.384934, 0.598539, 1.05453", \
          "0.233233, 0.239251, 0.251046, 0.274395, 0.32216, 0.42269, 0.636313, 1.09228", \
          "0.316402, 0.322423, 0.334236, 0.35758, 0.405319, 0.505832, 0.719483, 1.17545", \
          "0.468114, 0.474142, 0.485945, 0.509248, 0.556837, 0.657322, 0.870974, 1.32697", \
          "0.732604, 0.73872, 0.750647, 0.774052, 0.821768, 0.922134, 1.13556, 1.59138" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0286966, 0.0349884, 0.0484431, 0.0774984, 0.141482, 0.28071, 0.579774, 1.21979", \
          "0.0287041, 0.0349951, 0.0484315, 0.0774922, 0.14149, 0.280738, 0.579778, 1.2198", \
          "0.0287321, 0.0350023, 0.0484391, 0.0774909, 0.14148, 0.280713, 0.579756, 1.2198", \
          "0.0287293, 0.0350394, 0.0484346, 0.077486, 0.141483, 0.280736, 0.579771, 1.21981", \
          "0.0287379, 0.0350183, 0.0484124, 0.0775346, 0.141509, 0.280748, 0.579774, 1.21981", \
          "0.0287612, 0.0350566, 0.0484913, 0.0775603, 0.141548, 0.280763, 0.579801, 1.21981", \
          "0.028941, 0.035211, 0.048596, 0.077605, 0.141467, 0.280664, 0.579799, 1.21984", \
          "0.029636, 0.035886, 0.049215, 0.078194, 0.141978, 0.280734, 0.579455, 1.21965" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.287551, 0.294284, 0.306128, 0.32572, 0.357155, 0.408138, 0.495367, 0.658598", \
          "0.291029, 0.297774, 0.309646, 0.329246, 0.360693, 0.411683, 0.498914, 0.662148", \
          "0.297413, 0.304171, 0.316058, 0.335709, 0.367176, 0.418186, 0.505423, 0.668669", \
          "0.309095, 0.315852, 0.327743, 0.34741, 0.378924, 0.429949, 0.517207, 0.680444", \
          "0.327346, 0.334084, 0.345971, 0.365627, 0.397137, 0.448195, 0.535474, 0.698697", \
          "0.352518, 0.35926, 0.371151, 0.390787, 0.422307, 0.473351, 0.560643, 0.723855", \
          "0.38762, 0.394283, 0.406024, 0.425444, 0.456587, 0.507049, 0.59342, 0.756125", \
          "0.416051, 0.42277, 0.434576, 0.454123, 0.485516, 0.536362, 0.623185, 0.78543" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0419515, 0.0455028, 0.0522534, 0.064536, 0.0870391, 0.1297, 0.215938, 0.404653", \
          "0.0419491, 0.0455087, 0.0522688, 0.0645434, 0.0870627, 0.12969, 0.215894, 0.404456", \
          "0.0419471, 0.0455322, 0.0522581, 0.0645564, 0.0870761, 0.129728, 0.215929, 0.404682", \
          "0.0419589, 0.0455176, 0.0522654, 0.0645583, 0.0870713, 0.129709, 0.215909, 0.404539", \
          "0.0419804, 0.0455709, 0.0522974, 0.0645576, 0.0870758, 0.129733, 0.215864, 0.40458", \
          "0.0420071, 0.0455835, 0.0523193, 0.0645672, 0.0871248, 0.12975, 0.215926, 0.40474", \
          "0.0412653, 0.0448465, 0.0515337, 0.0637613, 0.0860638, 0.128198, 0.214517, 0.403945", \
          "0.041708, 0.045292, 0.052031, 0.06435, 0.086822, 0.129239, 0.215164, 0.402831" \
          );
        }
      }
    }
  }
}
