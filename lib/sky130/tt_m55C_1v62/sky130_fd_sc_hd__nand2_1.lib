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
    index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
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
      capacitance : 0.00235127;
      rise_capacitance : 0.00235132;
      fall_capacitance : 0.00235122;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00226615;
      rise_capacitance : 0.00227918;
      fall_capacitance : 0.00225312;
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
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0386179, 0.0453177, 0.059208, 0.0882177, 0.149535, 0.280132, 0.559182, 1.15613", \
          "0.0410768, 0.0478998, 0.0620335, 0.0913567, 0.152948, 0.283734, 0.562889, 1.15989", \
          "0.0478437, 0.0546313, 0.0688356, 0.0984372, 0.160434, 0.291552, 0.57091, 1.16803", \
          "0.0651942, 0.0717993, 0.0857998, 0.115357, 0.177606, 0.309169, 0.588909, 1.18624", \
          "0.106347, 0.112925, 0.126563, 0.155695, 0.217745, 0.349534, 0.629753, 1.22748", \
          "0.186487, 0.1974, 0.216964, 0.249451, 0.310795, 0.44215, 0.722494, 1.32066", \
          "0.336519, 0.3549, 0.38747, 0.440673, 0.522016, 0.654355, 0.933911, 1.53199", \
          "0.620497, 0.652344, 0.708154, 0.797882, 0.932242, 1.12514, 1.41514, 2.01175" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0341021, 0.0427821, 0.0613633, 0.101126, 0.18625, 0.368398, 0.758103, 1.59204", \
          "0.0341022, 0.0427814, 0.0613645, 0.101129, 0.186249, 0.3684, 0.75811, 1.59203", \
          "0.0341054, 0.042782, 0.0613628, 0.101132, 0.18625, 0.368398, 0.758115, 1.59202", \
          "0.034107, 0.042785, 0.0613682, 0.101127, 0.186254, 0.36839, 0.758112, 1.59204", \
          "0.040198, 0.0470274, 0.0630867, 0.101135, 0.186255, 0.368399, 0.758111, 1.59205", \
          "0.0656799, 0.0722357, 0.0842195, 0.11309, 0.18822, 0.368415, 0.758136, 1.59206", \
          "0.114504, 0.124205, 0.141878, 0.17208, 0.227326, 0.378448, 0.758173, 1.59208", \
          "0.208299, 0.222876, 0.249391, 0.294176, 0.365754, 0.482254, 0.790907, 1.59208" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.020817, 0.0239732, 0.0306458, 0.044801, 0.0749635, 0.139406, 0.277233, 0.572139", \
          "0.0231202, 0.0263244, 0.0330579, 0.0472691, 0.0774721, 0.141938, 0.279778, 0.574684", \
          "0.0286226, 0.0318784, 0.0386894, 0.052991, 0.0832793, 0.147792, 0.285653, 0.580568", \
          "0.0408223, 0.0446864, 0.0517816, 0.0661375, 0.0964802, 0.16108, 0.29899, 0.593925", \
          "0.0598069, 0.0657906, 0.0767273, 0.0954033, 0.126736, 0.191252, 0.329189, 0.624159", \
          "0.0873743, 0.0968432, 0.114015, 0.142981, 0.189004, 0.260187, 0.397696, 0.69249", \
          "0.123788, 0.139353, 0.167213, 0.213363, 0.285246, 0.393291, 0.554208, 0.847773", \
          "0.159516, 0.186373, 0.233602, 0.309991, 0.425862, 0.595516, 0.841596, 1.20117" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0165497, 0.0205722, 0.0291658, 0.0475493, 0.0868732, 0.171001, 0.350987, 0.73616", \
          "0.0165562, 0.0205747, 0.0291676, 0.0475487, 0.0868765, 0.171006, 0.350956, 0.736071", \
          "0.0165329, 0.0205647, 0.0291702, 0.0475526, 0.0868718, 0.170996, 0.351004, 0.73609", \
          "0.0209109, 0.0239339, 0.0310609, 0.0479116, 0.086876, 0.171012, 0.350999, 0.736127", \
          "0.032424, 0.0364347, 0.0440534, 0.0577985, 0.0904806, 0.171023, 0.351022, 0.736164", \
          "0.0538783, 0.0595736, 0.070083, 0.0884435, 0.11968, 0.184416, 0.351434, 0.736141", \
          "0.0945085, 0.102843, 0.11804, 0.144194, 0.187064, 0.25653, 0.389787, 0.739086", \
          "0.174627, 0.186929, 0.209124, 0.246905, 0.308246, 0.405216, 0.558547, 0.837845" \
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
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0506806, 0.0571391, 0.0707881, 0.0996772, 0.161036, 0.291796, 0.57107, 1.16825", \
          "0.0535506, 0.0600785, 0.0738211, 0.102819, 0.164271, 0.295098, 0.57441, 1.1716", \
          "0.0607887, 0.0673503, 0.0811852, 0.110343, 0.171973, 0.302946, 0.582349, 1.17959", \
          "0.0783361, 0.0848834, 0.0987304, 0.127953, 0.189747, 0.320951, 0.600518, 1.19787", \
          "0.119558, 0.126029, 0.139762, 0.168872, 0.23065, 0.361984, 0.64179, 1.23931", \
          "0.20812, 0.216806, 0.233201, 0.262817, 0.324266, 0.455401, 0.735253, 1.33297", \
          "0.373997, 0.388301, 0.415139, 0.461795, 0.537115, 0.668137, 0.947486, 1.54506", \
          "0.686689, 0.710985, 0.756226, 0.834107, 0.957661, 1.14222, 1.42918, 2.02561" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0432394, 0.0519922, 0.0706866, 0.110618, 0.195959, 0.378371, 0.768375, 1.60257", \
          "0.0432398, 0.0519936, 0.0706862, 0.110615, 0.195956, 0.378365, 0.768382, 1.6026", \
          "0.0432386, 0.0519939, 0.0706846, 0.110615, 0.195959, 0.378371, 0.76838, 1.6026", \
          "0.0432467, 0.0519971, 0.0706887, 0.110623, 0.195963, 0.378374, 0.768382, 1.60257", \
          "0.045515, 0.0534308, 0.0710386, 0.110622, 0.195958, 0.378371, 0.768374, 1.60258", \
          "0.0667819, 0.0732531, 0.0865307, 0.118752, 0.196944, 0.378392, 0.768394, 1.60261", \
          "0.113891, 0.123711, 0.141669, 0.172388, 0.23114, 0.386522, 0.768415, 1.60264", \
          "0.202879, 0.218305, 0.246102, 0.292383, 0.365424, 0.484837, 0.798625, 1.60266" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0240882, 0.0272116, 0.0338469, 0.0479673, 0.0781073, 0.142539, 0.280359, 0.575257", \
          "0.0267971, 0.0299531, 0.0366294, 0.0507862, 0.0809561, 0.145402, 0.28323, 0.578136", \
          "0.0325606, 0.0357556, 0.0424885, 0.0567142, 0.0869367, 0.151412, 0.289257, 0.584167", \
          "0.0444244, 0.0479533, 0.054865, 0.0692028, 0.0995454, 0.164101, 0.301983, 0.596913", \
          "0.0651888, 0.0700323, 0.0792258, 0.0961005, 0.127439, 0.192288, 0.330376, 0.625384", \
          "0.0983245, 0.10593, 0.120029, 0.144465, 0.185104, 0.255083, 0.393823, 0.689313", \
          "0.14729, 0.159983, 0.183143, 0.222297, 0.284263, 0.379769, 0.53528, 0.832534", \
          "0.21001, 0.232416, 0.272568, 0.338738, 0.440061, 0.589061, 0.807419, 1.15025" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.016553, 0.0205712, 0.0291665, 0.0475431, 0.0868746, 0.171004, 0.35098, 0.736094", \
          "0.0165586, 0.0205756, 0.0291676, 0.0475471, 0.0868731, 0.171005, 0.35099, 0.73616", \
          "0.0165783, 0.0205866, 0.0291686, 0.0475546, 0.0868779, 0.171005, 0.351, 0.73616", \
          "0.0185607, 0.0221378, 0.0300655, 0.0476994, 0.0868847, 0.170985, 0.350997, 0.736163", \
          "0.0264603, 0.03017, 0.0377199, 0.0532022, 0.0889394, 0.171032, 0.351017, 0.736086", \
          "0.0431654, 0.0478861, 0.0569257, 0.073857, 0.106677, 0.17896, 0.351403, 0.736202", \
          "0.0753312, 0.0820765, 0.094723, 0.116922, 0.155151, 0.225178, 0.374805, 0.738506", \
          "0.139166, 0.149037, 0.167249, 0.198786, 0.250707, 0.33575, 0.486198, 0.799749" \
          );
        }
      }
    }
  }
}
