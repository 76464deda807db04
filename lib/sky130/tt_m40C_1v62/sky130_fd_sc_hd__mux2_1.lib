/* grazespan_sky130_fd_sc_hd__mux2_1_tt_m40C_1v62: written by `graze liberty sky130 tt_m40C_1v62 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_m40C_1v62") {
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
  nom_temperature : -40;
  nom_voltage : 1.62;
  operating_conditions ("tt_m40C_1v62") {
    process : 1;
    temperature : -40;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_m40C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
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
      capacitance : 0.00174774;
      rise_capacitance : 0.00174781;
      fall_capacitance : 0.00174767;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00213448;
      rise_capacitance : 0.00213459;
      fall_capacitance : 0.00213438;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.0039998;
      rise_capacitance : 0.00400202;
      fall_capacitance : 0.00399757;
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
          "0.108249, 0.115767, 0.130458, 0.159166, 0.217354, 0.339861, 0.602926, 1.16969", \
          "0.110862, 0.118378, 0.133068, 0.161783, 0.219984, 0.342505, 0.60557, 1.17232", \
          "0.116801, 0.124318, 0.139011, 0.167718, 0.225927, 0.348465, 0.611538, 1.17829", \
          "0.130131, 0.137641, 0.152301, 0.180945, 0.239101, 0.36171, 0.624857, 1.19164", \
          "0.160327, 0.167793, 0.182374, 0.210902, 0.268964, 0.391616, 0.654967, 1.22192", \
          "0.220059, 0.227829, 0.242833, 0.27174, 0.329836, 0.452411, 0.715871, 1.28302", \
          "0.31347, 0.322033, 0.338079, 0.367965, 0.426759, 0.550059, 0.81355, 1.38075", \
          "0.448916, 0.459737, 0.478936, 0.51196, 0.572231, 0.69493, 0.958739, 1.52666" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0358715, 0.0432432, 0.0590559, 0.0934661, 0.170161, 0.339514, 0.7075, 1.50175", \
          "0.0358362, 0.0432793, 0.0590299, 0.0934442, 0.170161, 0.339509, 0.707515, 1.50175", \
          "0.0358666, 0.04328, 0.0590788, 0.0934777, 0.170141, 0.339512, 0.707527, 1.50178", \
          "0.0358577, 0.0432862, 0.0590542, 0.0934936, 0.170169, 0.339505, 0.707526, 1.50177", \
          "0.0359488, 0.0434356, 0.0592441, 0.0935984, 0.170182, 0.339494, 0.707533, 1.50179", \
          "0.0383287, 0.0456806, 0.0612435, 0.0949623, 0.170727, 0.3395, 0.707535, 1.50177", \
          "0.0450029, 0.0517988, 0.066444, 0.0990622, 0.173603, 0.341168, 0.708138, 1.50173", \
          "0.061365, 0.067647, 0.080815, 0.109761, 0.178911, 0.342964, 0.7101, 1.50331" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.378877, 0.387386, 0.402411, 0.427247, 0.467083, 0.53168, 0.642884, 0.853594", \
          "0.380758, 0.389272, 0.404309, 0.429159, 0.469017, 0.533615, 0.644831, 0.855546", \
          "0.384947, 0.393454, 0.408501, 0.433343, 0.473227, 0.537838, 0.649047, 0.859744", \
          "0.396638, 0.405136, 0.420165, 0.445004, 0.484896, 0.549568, 0.660798, 0.871516", \
          "0.429115, 0.437608, 0.45261, 0.477409, 0.517217, 0.581724, 0.693026, 0.903735", \
          "0.5109, 0.519379, 0.534391, 0.559181, 0.598973, 0.663517, 0.774572, 0.985147", \
          "0.702777, 0.711265, 0.726229, 0.751, 0.790748, 0.855336, 0.966591, 1.17703", \
          "1.12563, 1.13516, 1.15162, 1.17827, 1.22003, 1.28626, 1.39842, 1.6092" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0535504, 0.0580056, 0.0670509, 0.0854146, 0.120383, 0.179526, 0.290048, 0.531915", \
          "0.0535672, 0.058013, 0.0670589, 0.0854179, 0.120385, 0.179517, 0.29004, 0.531866", \
          "0.0535555, 0.058022, 0.0670428, 0.0854269, 0.120363, 0.179508, 0.290031, 0.531771", \
          "0.0535843, 0.0580357, 0.0670614, 0.0854304, 0.12038, 0.179529, 0.29007, 0.531844", \
          "0.0535795, 0.0580556, 0.0670846, 0.0854597, 0.120418, 0.179512, 0.290058, 0.531919", \
          "0.0536591, 0.0581118, 0.0671561, 0.0855559, 0.120486, 0.179635, 0.290163, 0.531934", \
          "0.05373, 0.05824, 0.067369, 0.085849, 0.120805, 0.179861, 0.290289, 0.532011", \
          "0.068096, 0.072758, 0.081672, 0.099057, 0.132653, 0.18984, 0.29674, 0.534688" \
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
          "0.111376, 0.118891, 0.133585, 0.162315, 0.220518, 0.343051, 0.606115, 1.17286", \
          "0.113927, 0.121453, 0.136145, 0.164877, 0.223103, 0.345646, 0.608706, 1.17544", \
          "0.119758, 0.127274, 0.141973, 0.170694, 0.228928, 0.351511, 0.614576, 1.1813", \
          "0.132903, 0.140419, 0.15509, 0.183741, 0.241934, 0.364566, 0.627729, 1.19449", \
          "0.162875, 0.170347, 0.18494, 0.213485, 0.271555, 0.394241, 0.657621, 1.22454", \
          "0.222808, 0.230598, 0.24565, 0.274597, 0.33271, 0.4553, 0.718778, 1.28596", \
          "0.316615, 0.325165, 0.341206, 0.371149, 0.430057, 0.553587, 0.817111, 1.38433", \
          "0.452985, 0.463773, 0.482994, 0.515938, 0.576262, 0.699146, 0.963202, 1.53131" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0359267, 0.0433446, 0.0590739, 0.0934562, 0.170141, 0.339549, 0.707537, 1.50181", \
          "0.0359272, 0.0433446, 0.0590613, 0.0934712, 0.170162, 0.339538, 0.707561, 1.50182", \
          "0.0359053, 0.0433346, 0.0590689, 0.0934819, 0.170156, 0.339546, 0.707554, 1.5018", \
          "0.0359193, 0.0433566, 0.0591171, 0.0935131, 0.170172, 0.33953, 0.70755, 1.50181", \
          "0.0360361, 0.0434405, 0.0592139, 0.0936069, 0.170183, 0.339544, 0.707571, 1.50183", \
          "0.0384946, 0.0458359, 0.0613979, 0.0950255, 0.170762, 0.339542, 0.70753, 1.50182", \
          "0.0449559, 0.0517898, 0.0665331, 0.0991426, 0.173864, 0.341473, 0.708303, 1.50184", \
          "0.06133, 0.067473, 0.080481, 0.109616, 0.179006, 0.343241, 0.710639, 1.50361" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.392063, 0.400579, 0.415611, 0.440434, 0.480277, 0.54485, 0.656011, 0.866784", \
          "0.393499, 0.402011, 0.417047, 0.44191, 0.481758, 0.546341, 0.657507, 0.8683", \
          "0.396901, 0.405413, 0.420449, 0.445301, 0.485175, 0.549779, 0.660943, 0.871721", \
          "0.407489, 0.416003, 0.431012, 0.455857, 0.495736, 0.560363, 0.671554, 0.882323", \
          "0.438735, 0.447217, 0.462204, 0.487, 0.526797, 0.591306, 0.702531, 0.913284", \
          "0.519412, 0.52791, 0.542893, 0.567688, 0.60747, 0.671981, 0.783007, 0.993693", \
          "0.710423, 0.718909, 0.733899, 0.758626, 0.798361, 0.862922, 0.974158, 1.18461", \
          "1.13274, 1.14224, 1.15868, 1.18535, 1.22709, 1.29336, 1.40557, 1.6163" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.053514, 0.0579747, 0.0668912, 0.0851792, 0.120626, 0.180681, 0.291407, 0.532695", \
          "0.0535069, 0.0579623, 0.0668906, 0.0851844, 0.120632, 0.18069, 0.291418, 0.532746", \
          "0.0535247, 0.0579632, 0.0669029, 0.0852066, 0.120643, 0.18069, 0.291426, 0.532611", \
          "0.053527, 0.0579803, 0.0669032, 0.0852024, 0.120625, 0.180689, 0.291402, 0.532695", \
          "0.053553, 0.0579838, 0.0669344, 0.0852193, 0.120666, 0.180706, 0.291464, 0.532749", \
          "0.0535822, 0.0580192, 0.0669977, 0.0853046, 0.120762, 0.180806, 0.291463, 0.532776", \
          "0.053679, 0.058198, 0.067279, 0.085603, 0.121078, 0.180988, 0.291648, 0.532845", \
          "0.06786, 0.072521, 0.081479, 0.098809, 0.132876, 0.191165, 0.298303, 0.535502" \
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
          "0.115331, 0.122406, 0.13646, 0.164525, 0.222481, 0.345155, 0.608405, 1.17532", \
          "0.118064, 0.125147, 0.139195, 0.167264, 0.225236, 0.347921, 0.611171, 1.17807", \
          "0.123938, 0.131029, 0.145077, 0.173143, 0.231129, 0.353835, 0.617096, 1.18399", \
          "0.13629, 0.143365, 0.157408, 0.185454, 0.243413, 0.366158, 0.629468, 1.19637", \
          "0.163472, 0.170533, 0.184531, 0.212485, 0.270357, 0.393131, 0.656602, 1.22361", \
          "0.21924, 0.226526, 0.240837, 0.269089, 0.326909, 0.449631, 0.713241, 1.28047", \
          "0.31498, 0.322766, 0.33777, 0.366649, 0.424973, 0.548336, 0.812044, 1.37942", \
          "0.465366, 0.474436, 0.491185, 0.52181, 0.580844, 0.703691, 0.967873, 1.53599" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0336579, 0.0411189, 0.0571261, 0.0921063, 0.169727, 0.339547, 0.707539, 1.50183", \
          "0.0336587, 0.0411049, 0.0570998, 0.0921033, 0.169718, 0.339549, 0.70756, 1.50181", \
          "0.0336492, 0.0411497, 0.0571261, 0.0921201, 0.169729, 0.33955, 0.707541, 1.50182", \
          "0.033635, 0.0410825, 0.0571512, 0.0921381, 0.169743, 0.339548, 0.707544, 1.50181", \
          "0.0336897, 0.0411645, 0.0571975, 0.0921663, 0.16974, 0.339543, 0.707545, 1.50182", \
          "0.0352831, 0.0427321, 0.0586282, 0.0931639, 0.170092, 0.339607, 0.707583, 1.50181", \
          "0.0389807, 0.0462429, 0.0618415, 0.0957484, 0.172167, 0.341024, 0.70814, 1.50184", \
          "0.048347, 0.055162, 0.069686, 0.101723, 0.175116, 0.34218, 0.709898, 1.50324" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.416174, 0.424683, 0.439699, 0.464524, 0.504371, 0.56897, 0.680152, 0.890808", \
          "0.41727, 0.425791, 0.440798, 0.465664, 0.505505, 0.570134, 0.681326, 0.891997", \
          "0.421618, 0.430134, 0.445163, 0.470039, 0.509929, 0.574554, 0.685749, 0.896426", \
          "0.434548, 0.443057, 0.458081, 0.482941, 0.522859, 0.587524, 0.698735, 0.9094", \
          "0.467896, 0.476392, 0.491393, 0.516194, 0.556017, 0.620652, 0.731937, 0.942621", \
          "0.545514, 0.554013, 0.569004, 0.593823, 0.633643, 0.698204, 0.809387, 1.0201", \
          "0.722944, 0.731443, 0.746413, 0.771198, 0.810974, 0.875589, 0.986851, 1.19747", \
          "1.10872, 1.11791, 1.13396, 1.16024, 1.20188, 1.26846, 1.38101, 1.59206" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0535742, 0.0580271, 0.0664456, 0.0818613, 0.110304, 0.164412, 0.275627, 0.522875", \
          "0.0535541, 0.0580256, 0.0664435, 0.0818913, 0.110311, 0.164394, 0.275612, 0.522865", \
          "0.0535699, 0.0580081, 0.0664324, 0.0818925, 0.110306, 0.164451, 0.275637, 0.522839", \
          "0.0535873, 0.0580264, 0.0664466, 0.0819091, 0.110333, 0.164429, 0.275696, 0.522863", \
          "0.0535973, 0.0580323, 0.0664625, 0.0819354, 0.110341, 0.164489, 0.27564, 0.5228", \
          "0.0536448, 0.0580636, 0.0665145, 0.0819809, 0.110408, 0.164523, 0.275776, 0.522958", \
          "0.053762, 0.058183, 0.066697, 0.082153, 0.11063, 0.164768, 0.275893, 0.522954", \
          "0.0602, 0.06467, 0.073064, 0.088535, 0.116743, 0.169723, 0.279038, 0.524437" \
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
          "0.212901, 0.219997, 0.234052, 0.262065, 0.319886, 0.442477, 0.705795, 1.27289", \
          "0.214706, 0.221803, 0.235859, 0.263863, 0.321698, 0.444282, 0.707605, 1.27468", \
          "0.220616, 0.227714, 0.241753, 0.269778, 0.327591, 0.450194, 0.713517, 1.2806", \
          "0.236919, 0.244016, 0.25809, 0.286089, 0.343939, 0.46655, 0.729851, 1.29691", \
          "0.276655, 0.283759, 0.297803, 0.32581, 0.383627, 0.50624, 0.769565, 1.33661", \
          "0.367286, 0.374396, 0.388462, 0.416457, 0.474293, 0.596899, 0.860184, 1.42722", \
          "0.547982, 0.555061, 0.569113, 0.597125, 0.654951, 0.77759, 1.04091, 1.60787", \
          "0.870756, 0.877938, 0.892087, 0.920129, 0.97786, 1.1003, 1.3634, 1.93036" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0339134, 0.0413509, 0.0572738, 0.0922319, 0.169768, 0.33952, 0.707494, 1.50179", \
          "0.0339062, 0.0413553, 0.057291, 0.0922527, 0.169775, 0.339502, 0.707511, 1.50179", \
          "0.0339104, 0.0413546, 0.0573249, 0.0922447, 0.169764, 0.339514, 0.707528, 1.50178", \
          "0.0338983, 0.0413908, 0.0572884, 0.0922529, 0.169774, 0.339503, 0.707523, 1.50178", \
          "0.0339161, 0.0413783, 0.0573425, 0.0922533, 0.169771, 0.339507, 0.707504, 1.50177", \
          "0.033938, 0.0413964, 0.0573382, 0.0922974, 0.16979, 0.339532, 0.707549, 1.50175", \
          "0.033952, 0.041427, 0.057491, 0.092398, 0.169867, 0.339578, 0.707559, 1.5018", \
          "0.034632, 0.042052, 0.057972, 0.092829, 0.169907, 0.33913, 0.707263, 1.50181" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.3952, 0.403661, 0.418613, 0.443327, 0.48304, 0.547524, 0.658656, 0.869448", \
          "0.399587, 0.408074, 0.423036, 0.447763, 0.487497, 0.55199, 0.66313, 0.873913", \
          "0.407666, 0.416162, 0.431162, 0.455945, 0.49571, 0.560214, 0.671363, 0.882156", \
          "0.42196, 0.430455, 0.445465, 0.470278, 0.510094, 0.574637, 0.685799, 0.896595", \
          "0.448245, 0.456738, 0.471746, 0.496556, 0.53637, 0.600943, 0.712125, 0.922925", \
          "0.490037, 0.498527, 0.513531, 0.538338, 0.578151, 0.642699, 0.753914, 0.964702", \
          "0.556846, 0.565175, 0.580011, 0.604679, 0.644425, 0.708907, 0.82006, 1.03076", \
          "0.662961, 0.671377, 0.686256, 0.710932, 0.750466, 0.814674, 0.925147, 1.1342" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0535108, 0.0579612, 0.0663869, 0.0818244, 0.110273, 0.164404, 0.275593, 0.522801", \
          "0.053514, 0.0579715, 0.0664001, 0.0818435, 0.110271, 0.164399, 0.275545, 0.522809", \
          "0.053516, 0.05798, 0.0663885, 0.0818452, 0.110266, 0.16437, 0.275559, 0.522772", \
          "0.0535326, 0.0579832, 0.0664123, 0.0818444, 0.110274, 0.164387, 0.275586, 0.522796", \
          "0.0535457, 0.0580092, 0.0664174, 0.0818766, 0.1103, 0.164429, 0.275586, 0.522798", \
          "0.0536019, 0.0580115, 0.066478, 0.0819072, 0.110346, 0.164476, 0.27567, 0.522915", \
          "0.052504, 0.057002, 0.065665, 0.081371, 0.11008, 0.164333, 0.275636, 0.522711", \
          "0.0531, 0.057557, 0.065991, 0.081372, 0.109765, 0.163611, 0.274023, 0.51974" \
          );
        }
      }
    }
  }
}
