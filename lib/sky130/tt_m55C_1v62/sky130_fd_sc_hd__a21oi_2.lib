/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_m55C_1v62: written by `graze liberty sky130 tt_m55C_1v62 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_m55C_1v62") {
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
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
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
      capacitance : 0.00437476;
      rise_capacitance : 0.00435486;
      fall_capacitance : 0.00439465;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00471534;
      rise_capacitance : 0.004704;
      fall_capacitance : 0.00472667;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.0045619;
      rise_capacitance : 0.00456113;
      fall_capacitance : 0.00456267;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0922237, 0.0963085, 0.100347, 0.118258, 0.157655, 0.245176, 0.441921, 0.886357, 1.89219", \
          "0.0936155, 0.0977607, 0.101874, 0.120123, 0.160108, 0.248268, 0.445515, 0.890241, 1.89622", \
          "0.0992215, 0.103322, 0.107398, 0.125643, 0.165973, 0.2549, 0.452955, 0.898223, 1.9045", \
          "0.115994, 0.119976, 0.123945, 0.141802, 0.181755, 0.270907, 0.469838, 0.916019, 1.92288", \
          "0.15698, 0.16088, 0.16477, 0.182286, 0.221629, 0.31007, 0.50903, 0.95614, 1.96396", \
          "0.246012, 0.250127, 0.254141, 0.271737, 0.310738, 0.398462, 0.596522, 1.04356, 2.05234", \
          "0.419304, 0.425081, 0.430691, 0.454522, 0.502243, 0.594732, 0.792424, 1.23871, 2.24759", \
          "0.592507, 0.600095, 0.607442, 0.638132, 0.697537, 0.80752, 1.01297, 1.45939, 2.46813", \
          "0.752187, 0.7615, 0.770501, 0.807896, 0.879, 1.00624, 1.2322, 1.6801, 2.68883" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0559471, 0.0609124, 0.0658823, 0.0883658, 0.139163, 0.253875, 0.51339, 1.10063, 2.43013", \
          "0.0559847, 0.0609465, 0.0658982, 0.0883713, 0.139163, 0.253868, 0.513397, 1.10064, 2.43017", \
          "0.0560438, 0.0609862, 0.0659385, 0.0883841, 0.139168, 0.253868, 0.513397, 1.10065, 2.43017", \
          "0.0561027, 0.0610406, 0.0659823, 0.088414, 0.139164, 0.253876, 0.513399, 1.10064, 2.43015", \
          "0.0561908, 0.0611349, 0.0660614, 0.0884547, 0.139176, 0.253878, 0.513395, 1.10065, 2.43013", \
          "0.0614838, 0.0659739, 0.0704841, 0.0913211, 0.139879, 0.2539, 0.513419, 1.10066, 2.43013", \
          "0.0861112, 0.0912037, 0.09619, 0.117721, 0.162324, 0.264392, 0.513734, 1.10069, 2.43022", \
          "0.113676, 0.119544, 0.125271, 0.149535, 0.198513, 0.296353, 0.527497, 1.10072, 2.43018", \
          "0.140664, 0.147303, 0.153824, 0.180921, 0.234012, 0.336811, 0.55441, 1.10489, 2.43023" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.021772, 0.022876, 0.023961, 0.0286845, 0.0387163, 0.0600627, 0.106521, 0.209868, 0.442529", \
          "0.0242473, 0.0253468, 0.0264276, 0.0311371, 0.0411551, 0.0624887, 0.108948, 0.212294, 0.444969", \
          "0.0301648, 0.0312352, 0.0322924, 0.0369405, 0.0469048, 0.0682185, 0.114673, 0.218024, 0.450719", \
          "0.0441073, 0.0452033, 0.0462688, 0.0506724, 0.0602958, 0.0814617, 0.127908, 0.231255, 0.463936", \
          "0.0675119, 0.0691193, 0.0706866, 0.0771732, 0.0896701, 0.112146, 0.158218, 0.261526, 0.494196", \
          "0.102538, 0.104985, 0.107364, 0.117281, 0.136308, 0.170202, 0.227053, 0.330376, 0.562837", \
          "0.152318, 0.156184, 0.159915, 0.175521, 0.205424, 0.258283, 0.345498, 0.483474, 0.718849", \
          "0.188515, 0.193706, 0.198705, 0.219631, 0.259516, 0.329553, 0.443926, 0.622251, 0.896632", \
          "0.213574, 0.219931, 0.226123, 0.25178, 0.300622, 0.385808, 0.523759, 0.736766, 1.06083" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0192953, 0.0204585, 0.0216283, 0.026811, 0.0383319, 0.0641886, 0.122872, 0.256551, 0.559805", \
          "0.0191029, 0.0202793, 0.021449, 0.0266655, 0.0382368, 0.0641392, 0.122906, 0.256523, 0.559758", \
          "0.0184428, 0.0196923, 0.0209064, 0.0262726, 0.0380266, 0.0640554, 0.122881, 0.25652, 0.559682", \
          "0.0206718, 0.021641, 0.0226299, 0.0271923, 0.0380212, 0.0638089, 0.122859, 0.256552, 0.559824", \
          "0.0300562, 0.0313044, 0.0325419, 0.0376326, 0.0474934, 0.0686082, 0.123185, 0.256426, 0.559758", \
          "0.0473148, 0.0491802, 0.0509698, 0.0583523, 0.0722451, 0.0969903, 0.142219, 0.259822, 0.559759", \
          "0.0790519, 0.0819844, 0.0848005, 0.0962051, 0.117201, 0.153009, 0.21187, 0.312361, 0.570756", \
          "0.11044, 0.114312, 0.118102, 0.133194, 0.160589, 0.206303, 0.279633, 0.397307, 0.623322", \
          "0.139762, 0.144491, 0.149109, 0.167403, 0.20036, 0.254575, 0.340056, 0.475007, 0.699823" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.119786, 0.123611, 0.127413, 0.144545, 0.182881, 0.268826, 0.462484, 0.899838, 1.88919", \
          "0.121984, 0.12585, 0.129692, 0.14696, 0.185489, 0.271643, 0.465461, 0.902908, 1.8923", \
          "0.128417, 0.132303, 0.136181, 0.153583, 0.192364, 0.278868, 0.473017, 0.910686, 1.9002", \
          "0.145436, 0.149312, 0.153174, 0.170542, 0.20936, 0.296114, 0.490693, 0.928756, 1.91851", \
          "0.186101, 0.18995, 0.193791, 0.211064, 0.249742, 0.336371, 0.531126, 0.969648, 1.95983", \
          "0.274469, 0.278312, 0.28214, 0.299359, 0.337894, 0.424302, 0.618786, 1.05742, 2.04808", \
          "0.454594, 0.459484, 0.464315, 0.485282, 0.528947, 0.617409, 0.811947, 1.25048, 2.24144", \
          "0.635025, 0.641175, 0.64719, 0.673096, 0.725835, 0.828702, 1.02857, 1.46751, 2.45875", \
          "0.80148, 0.808868, 0.81609, 0.846979, 0.908791, 1.02621, 1.24396, 1.68423, 2.67576" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0738144, 0.0787871, 0.0837588, 0.106166, 0.156572, 0.270003, 0.526122, 1.10494, 2.41462", \
          "0.0738247, 0.0787988, 0.0837583, 0.106167, 0.156571, 0.270007, 0.526118, 1.10494, 2.41464", \
          "0.0738334, 0.078804, 0.0837667, 0.106169, 0.156574, 0.270016, 0.526107, 1.10492, 2.4146", \
          "0.0738377, 0.0788186, 0.0837791, 0.106176, 0.156573, 0.270007, 0.526127, 1.10492, 2.41464", \
          "0.073868, 0.0788387, 0.0837986, 0.106196, 0.156579, 0.270026, 0.52613, 1.10494, 2.41466", \
          "0.0762096, 0.0809122, 0.0856625, 0.107177, 0.156775, 0.270043, 0.526139, 1.10496, 2.41465", \
          "0.0993512, 0.104257, 0.109106, 0.130181, 0.174713, 0.278353, 0.526303, 1.10498, 2.41466", \
          "0.126817, 0.13235, 0.13776, 0.161107, 0.209404, 0.307648, 0.539226, 1.10504, 2.41473", \
          "0.154183, 0.160318, 0.166347, 0.192018, 0.243935, 0.34664, 0.565351, 1.10955, 2.41477" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0262693, 0.0273686, 0.0284493, 0.0331616, 0.043177, 0.0645114, 0.110963, 0.214308, 0.446981", \
          "0.0290485, 0.0301474, 0.031225, 0.0359348, 0.045943, 0.0672714, 0.113724, 0.217068, 0.449736", \
          "0.0350294, 0.0361214, 0.0371929, 0.0418822, 0.0518755, 0.0731934, 0.119647, 0.222999, 0.455669", \
          "0.047996, 0.0490874, 0.0501406, 0.0547213, 0.0646147, 0.0859175, 0.132382, 0.235758, 0.468445", \
          "0.0722211, 0.0736032, 0.0749558, 0.0806532, 0.0920374, 0.114317, 0.160979, 0.264501, 0.497251", \
          "0.11255, 0.114607, 0.116593, 0.124917, 0.141093, 0.17065, 0.224001, 0.328945, 0.562204", \
          "0.175611, 0.178857, 0.182003, 0.195116, 0.220521, 0.265878, 0.341925, 0.468986, 0.707496", \
          "0.226968, 0.231321, 0.235537, 0.25327, 0.287365, 0.347847, 0.44742, 0.605237, 0.869352", \
          "0.267016, 0.2724, 0.277612, 0.29951, 0.341538, 0.415549, 0.5362, 0.723675, 1.02073" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.019172, 0.0203488, 0.0215147, 0.0267169, 0.0382783, 0.0641317, 0.122879, 0.256527, 0.559752", \
          "0.019096, 0.0202781, 0.0214323, 0.0266413, 0.038203, 0.0641118, 0.12289, 0.256526, 0.559801", \
          "0.0188822, 0.020059, 0.0212449, 0.0265008, 0.0381317, 0.0640764, 0.122858, 0.25655, 0.559768", \
          "0.0196527, 0.0207579, 0.0218405, 0.0267785, 0.0380525, 0.0639684, 0.122864, 0.256523, 0.559787", \
          "0.0258362, 0.0269342, 0.0280133, 0.0327414, 0.0429642, 0.0664102, 0.123145, 0.256528, 0.559759", \
          "0.0396861, 0.0410983, 0.0424695, 0.0483451, 0.0601816, 0.083809, 0.133993, 0.258626, 0.559589", \
          "0.0661049, 0.0682796, 0.0702803, 0.0788884, 0.0955305, 0.125646, 0.180214, 0.290371, 0.566731", \
          "0.092442, 0.095213, 0.097882, 0.109057, 0.130304, 0.16777, 0.231309, 0.346468, 0.598282", \
          "0.117033, 0.120386, 0.123617, 0.137032, 0.162428, 0.20629, 0.278583, 0.402164, 0.647056" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0902327, 0.0941815, 0.0981088, 0.115679, 0.154631, 0.241201, 0.435311, 0.872922, 1.8624", \
          "0.0912372, 0.0952002, 0.0991495, 0.116836, 0.156071, 0.24309, 0.437648, 0.875568, 1.86521", \
          "0.0959067, 0.0998674, 0.103811, 0.121503, 0.160869, 0.248312, 0.443511, 0.881984, 1.87197", \
          "0.110584, 0.114497, 0.118392, 0.135916, 0.175057, 0.262487, 0.458166, 0.897401, 1.88801", \
          "0.147749, 0.151614, 0.155469, 0.172821, 0.21166, 0.298606, 0.494061, 0.933752, 1.92516", \
          "0.235003, 0.238967, 0.242859, 0.259493, 0.297888, 0.384319, 0.579042, 1.01833, 2.01017", \
          "0.404156, 0.410379, 0.416415, 0.441835, 0.491363, 0.581627, 0.775226, 1.21341, 2.20459", \
          "0.566685, 0.574924, 0.582935, 0.616609, 0.681664, 0.797736, 0.998668, 1.43563, 2.42588", \
          "0.713925, 0.723986, 0.73374, 0.774636, 0.853322, 0.992565, 1.22298, 1.6588, 2.64806" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0737655, 0.0787475, 0.0837174, 0.10615, 0.156564, 0.270014, 0.526123, 1.10493, 2.43017", \
          "0.0737539, 0.0787357, 0.0837106, 0.106144, 0.156568, 0.270015, 0.52611, 1.10492, 2.43018", \
          "0.073717, 0.0787094, 0.0836913, 0.106136, 0.156564, 0.270006, 0.526124, 1.10493, 2.43019", \
          "0.0736215, 0.078628, 0.0836187, 0.106106, 0.156566, 0.270007, 0.526127, 1.10495, 2.43017", \
          "0.0727308, 0.0778898, 0.0829891, 0.105782, 0.1565, 0.270013, 0.52613, 1.10495, 2.43011", \
          "0.084522, 0.0886357, 0.092768, 0.112126, 0.158198, 0.269831, 0.526136, 1.10497, 2.4302", \
          "0.131768, 0.136771, 0.141552, 0.161674, 0.200183, 0.290152, 0.527031, 1.105, 2.43022", \
          "0.178973, 0.185172, 0.191152, 0.215843, 0.262523, 0.346526, 0.552428, 1.10498, 2.43023", \
          "0.222354, 0.229682, 0.23673, 0.265589, 0.319379, 0.414051, 0.599228, 1.11304, 2.4303" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0115197, 0.0120767, 0.0126283, 0.0150813, 0.0205215, 0.0327007, 0.0601842, 0.12234, 0.263039", \
          "0.0141782, 0.014754, 0.0153193, 0.0178161, 0.0233061, 0.0355223, 0.0630285, 0.125191, 0.265896", \
          "0.0202624, 0.0209199, 0.0215251, 0.0240597, 0.0295999, 0.0418727, 0.0694165, 0.131595, 0.272311", \
          "0.0302225, 0.0312733, 0.0322722, 0.0362864, 0.043527, 0.0562146, 0.0837649, 0.145955, 0.286673", \
          "0.0452622, 0.04695, 0.0485542, 0.0550067, 0.0665796, 0.085734, 0.116295, 0.178367, 0.319011", \
          "0.0671656, 0.0699265, 0.0725449, 0.0830404, 0.101752, 0.132382, 0.179854, 0.251972, 0.392182", \
          "0.0956885, 0.100438, 0.10491, 0.122661, 0.153734, 0.203641, 0.279452, 0.391936, 0.558764", \
          "0.112488, 0.119246, 0.125598, 0.150595, 0.1937, 0.261638, 0.363142, 0.511511, 0.728594", \
          "0.120239, 0.128895, 0.137009, 0.168804, 0.223068, 0.30741, 0.431607, 0.611044, 0.871056" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.002564, 0.005805, 0.01314, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.00906609, 0.00983262, 0.0105868, 0.0140208, 0.0216867, 0.0382443, 0.0742863, 0.155375, 0.33891", \
          "0.00907684, 0.00983334, 0.0105903, 0.0140257, 0.02169, 0.0382463, 0.0742869, 0.15539, 0.338824", \
          "0.0103412, 0.0109556, 0.0115786, 0.0145658, 0.0217505, 0.038249, 0.0742881, 0.155372, 0.338825", \
          "0.017413, 0.0179184, 0.0184174, 0.0206297, 0.0257393, 0.0396695, 0.0742889, 0.155335, 0.338839", \
          "0.0315324, 0.0321075, 0.0327156, 0.0354107, 0.0412284, 0.0524152, 0.0798491, 0.155416, 0.338803", \
          "0.0562706, 0.0570235, 0.0577982, 0.0613652, 0.0692072, 0.0847009, 0.112166, 0.171154, 0.339553", \
          "0.103847, 0.10467, 0.105548, 0.109982, 0.120415, 0.142029, 0.181349, 0.246948, 0.37787", \
          "0.15317, 0.15394, 0.154783, 0.159423, 0.171418, 0.19747, 0.246038, 0.327935, 0.459462", \
          "0.200372, 0.200959, 0.201735, 0.206397, 0.219296, 0.24856, 0.304369, 0.399192, 0.551544" \
          );
        }
      }
    }
  }
}
