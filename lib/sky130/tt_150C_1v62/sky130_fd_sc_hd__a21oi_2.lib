/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_150C_1v62: written by `graze liberty sky130 tt_150C_1v62 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_150C_1v62") {
  /* model extrapolation: tt_150C_1v62 lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.62;
  operating_conditions ("tt_150C_1v62") {
    process : 1;
    temperature : 150;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_150C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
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
      capacitance : 0.00481028;
      rise_capacitance : 0.00479435;
      fall_capacitance : 0.00482622;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00520771;
      rise_capacitance : 0.00520528;
      fall_capacitance : 0.00521013;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00495106;
      rise_capacitance : 0.00495191;
      fall_capacitance : 0.0049502;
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0687359, 0.0714206, 0.0740692, 0.0799721, 0.0857758, 0.0987224, 0.111523, 0.140233, 0.168778, 0.233188, 0.297386, 0.442716, 0.587888, 0.916302, 1.24516", \
          "0.0701472, 0.0728982, 0.0756155, 0.0816693, 0.0875989, 0.100771, 0.113724, 0.142662, 0.171348, 0.235935, 0.300227, 0.445664, 0.590878, 0.919357, 1.24823", \
          "0.0742497, 0.0770175, 0.0797582, 0.0858803, 0.0919011, 0.105283, 0.118426, 0.147694, 0.176598, 0.24148, 0.305935, 0.451571, 0.596898, 0.92547, 1.25441", \
          "0.0857281, 0.0884299, 0.0911176, 0.0971477, 0.103109, 0.116455, 0.129643, 0.159109, 0.188221, 0.253504, 0.318224, 0.464234, 0.609748, 0.938528, 1.26756", \
          "0.110105, 0.112965, 0.115741, 0.121849, 0.127786, 0.140976, 0.154014, 0.183303, 0.212404, 0.277837, 0.342766, 0.48918, 0.634985, 0.964134, 1.29335", \
          "0.142884, 0.146886, 0.150763, 0.159187, 0.167185, 0.184195, 0.200051, 0.233151, 0.263342, 0.328659, 0.3936, 0.540207, 0.686237, 1.0159, 1.34544", \
          "0.165082, 0.17021, 0.175172, 0.185867, 0.195933, 0.217013, 0.23633, 0.275853, 0.311586, 0.384386, 0.450301, 0.596939, 0.743095, 1.07304, 1.40279", \
          "0.180442, 0.186533, 0.192406, 0.205085, 0.216985, 0.241778, 0.264324, 0.309854, 0.350427, 0.431812, 0.504488, 0.653745, 0.799953, 1.12997, 1.45994", \
          "0.207211, 0.214914, 0.22234, 0.238363, 0.253416, 0.284719, 0.313121, 0.370119, 0.420265, 0.518875, 0.605072, 0.776411, 0.929036, 1.25922, 1.58916", \
          "0.232114, 0.240944, 0.249462, 0.26781, 0.285059, 0.320969, 0.353619, 0.419235, 0.477011, 0.590123, 0.688023, 0.880048, 1.04877, 1.38925, 1.71925" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0466994, 0.0501504, 0.0536123, 0.0614461, 0.069276, 0.0870046, 0.104717, 0.144807, 0.184887, 0.27557, 0.366083, 0.571184, 0.776123, 1.2398, 1.70417", \
          "0.0467544, 0.0502008, 0.0536483, 0.0614705, 0.0692931, 0.087006, 0.104725, 0.144809, 0.184887, 0.275573, 0.366085, 0.571185, 0.776125, 1.2398, 1.70419", \
          "0.0468514, 0.0502869, 0.053724, 0.0615296, 0.0693341, 0.0870237, 0.104729, 0.144821, 0.184874, 0.275572, 0.366084, 0.571162, 0.776108, 1.23984, 1.70418", \
          "0.0470688, 0.0504743, 0.0538952, 0.0616571, 0.0694215, 0.0870762, 0.104769, 0.144831, 0.184894, 0.275554, 0.366098, 0.571177, 0.776137, 1.23984, 1.70411", \
          "0.0519809, 0.0549996, 0.0580449, 0.0650823, 0.0722181, 0.0887443, 0.105642, 0.145069, 0.184943, 0.275576, 0.36609, 0.571193, 0.776133, 1.23981, 1.70417", \
          "0.07568, 0.0788381, 0.081954, 0.0889941, 0.0959134, 0.111241, 0.125452, 0.159402, 0.195221, 0.279799, 0.367186, 0.571182, 0.776138, 1.23986, 1.70413", \
          "0.100643, 0.104102, 0.107521, 0.115168, 0.122644, 0.139171, 0.155093, 0.189656, 0.222291, 0.299184, 0.380903, 0.575034, 0.77627, 1.23984, 1.70417", \
          "0.124492, 0.1282, 0.131894, 0.140119, 0.148147, 0.165778, 0.182702, 0.219079, 0.253665, 0.327721, 0.403813, 0.588813, 0.783082, 1.2398, 1.70415", \
          "0.174416, 0.178485, 0.182478, 0.191533, 0.200467, 0.220169, 0.239156, 0.279675, 0.317689, 0.398049, 0.473655, 0.641355, 0.821214, 1.25372, 1.70606", \
          "0.218227, 0.222509, 0.226696, 0.236504, 0.246106, 0.267455, 0.288197, 0.33255, 0.374122, 0.460993, 0.541479, 0.711609, 0.878927, 1.28957, 1.72519" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0382583, 0.0397672, 0.041255, 0.044553, 0.0477703, 0.0548522, 0.0617284, 0.0768573, 0.0916275, 0.124444, 0.156789, 0.229443, 0.301677, 0.464611, 0.627492", \
          "0.039939, 0.0414553, 0.0429465, 0.046251, 0.0494734, 0.0565591, 0.0634448, 0.0785822, 0.093361, 0.126184, 0.158532, 0.23119, 0.303428, 0.466365, 0.62925", \
          "0.0442836, 0.0458036, 0.0472979, 0.0506159, 0.0538509, 0.0609667, 0.0678734, 0.0830495, 0.0978504, 0.130706, 0.163071, 0.23575, 0.307994, 0.470945, 0.633838", \
          "0.0552331, 0.0567075, 0.0581714, 0.0614425, 0.0646541, 0.0717601, 0.078676, 0.0938806, 0.108704, 0.141637, 0.17405, 0.246779, 0.319043, 0.482025, 0.644927", \
          "0.0784011, 0.0802505, 0.0820502, 0.0859693, 0.0896972, 0.0975161, 0.104717, 0.119675, 0.134412, 0.167302, 0.199686, 0.272434, 0.344719, 0.507716, 0.670643", \
          "0.10927, 0.111978, 0.114573, 0.120289, 0.125709, 0.137198, 0.14779, 0.169356, 0.188531, 0.226271, 0.259132, 0.33161, 0.403718, 0.566485, 0.729385", \
          "0.131198, 0.13456, 0.137837, 0.144946, 0.151752, 0.166196, 0.17955, 0.206827, 0.231162, 0.278998, 0.320245, 0.399486, 0.471308, 0.633708, 0.796315", \
          "0.146907, 0.150777, 0.154559, 0.162846, 0.170753, 0.187561, 0.203149, 0.235024, 0.263465, 0.319598, 0.367984, 0.460757, 0.539226, 0.701388, 0.863672", \
          "0.170854, 0.175635, 0.180367, 0.190696, 0.200611, 0.221624, 0.24115, 0.281256, 0.317171, 0.388211, 0.449642, 0.567503, 0.666963, 0.854353, 1.01711", \
          "0.185989, 0.191659, 0.197049, 0.209032, 0.220489, 0.244925, 0.267657, 0.314312, 0.356133, 0.439144, 0.511005, 0.649258, 0.766013, 0.985676, 1.16928" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0363513, 0.038018, 0.0396867, 0.0434493, 0.0472105, 0.0557135, 0.0641633, 0.0833147, 0.102428, 0.145725, 0.189048, 0.287115, 0.385179, 0.606897, 0.828948", \
          "0.0362778, 0.0379512, 0.0396205, 0.0433886, 0.0471567, 0.0556578, 0.0641477, 0.0833012, 0.102432, 0.145727, 0.189037, 0.287124, 0.385185, 0.606859, 0.828947", \
          "0.035957, 0.0376655, 0.0393537, 0.043189, 0.0470015, 0.0555512, 0.0640736, 0.0832631, 0.102414, 0.14575, 0.189051, 0.287155, 0.385136, 0.606922, 0.828826", \
          "0.0359575, 0.0375836, 0.0392007, 0.0428897, 0.0465874, 0.0550285, 0.0635984, 0.0830967, 0.102345, 0.145734, 0.189046, 0.28711, 0.385204, 0.606876, 0.828778", \
          "0.0475335, 0.0491486, 0.0507342, 0.0540796, 0.056984, 0.0637639, 0.0708015, 0.0874549, 0.10487, 0.146114, 0.188964, 0.287177, 0.385164, 0.606843, 0.828893", \
          "0.0712944, 0.0734868, 0.0756056, 0.0801898, 0.0844718, 0.0935722, 0.101923, 0.119072, 0.134577, 0.167963, 0.203965, 0.292127, 0.386005, 0.606915, 0.828871", \
          "0.094426, 0.0971352, 0.0997395, 0.105428, 0.110758, 0.121838, 0.131946, 0.152491, 0.170817, 0.207648, 0.240426, 0.317876, 0.402371, 0.609577, 0.829025", \
          "0.11504, 0.118208, 0.121269, 0.12786, 0.134047, 0.146853, 0.158535, 0.18211, 0.202965, 0.244402, 0.280888, 0.355001, 0.4321, 0.624646, 0.833192", \
          "0.15605, 0.160105, 0.16405, 0.1724, 0.180303, 0.196579, 0.211271, 0.240646, 0.266432, 0.316953, 0.360636, 0.446701, 0.522101, 0.690701, 0.877266", \
          "0.192448, 0.197285, 0.201915, 0.211917, 0.221217, 0.240428, 0.257708, 0.292165, 0.322159, 0.380596, 0.430663, 0.52812, 0.612421, 0.779903, 0.949596" \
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0890204, 0.0915883, 0.0941463, 0.0999046, 0.105618, 0.118462, 0.131216, 0.159914, 0.188486, 0.252971, 0.317229, 0.462653, 0.6079, 0.936385, 1.26526", \
          "0.0907401, 0.0933334, 0.0959113, 0.101712, 0.107456, 0.120365, 0.133157, 0.16192, 0.190528, 0.255059, 0.319345, 0.464801, 0.610056, 0.938569, 1.26745", \
          "0.0955806, 0.0982025, 0.100806, 0.106662, 0.112458, 0.125455, 0.138335, 0.167224, 0.195921, 0.260571, 0.324922, 0.470464, 0.615748, 0.944293, 1.27322", \
          "0.107709, 0.110336, 0.112953, 0.11883, 0.12465, 0.137719, 0.150663, 0.179678, 0.208467, 0.273305, 0.337779, 0.48347, 0.628843, 0.957492, 1.28644", \
          "0.133305, 0.135926, 0.13853, 0.14439, 0.150197, 0.163229, 0.176155, 0.205193, 0.23404, 0.298968, 0.363529, 0.50943, 0.654942, 0.983755, 1.3128", \
          "0.175239, 0.178603, 0.181907, 0.189219, 0.19629, 0.211638, 0.226241, 0.257158, 0.286125, 0.351101, 0.415746, 0.561783, 0.707423, 1.03646, 1.36565", \
          "0.206204, 0.210365, 0.21443, 0.223389, 0.232002, 0.2505, 0.267913, 0.30446, 0.338231, 0.408197, 0.473085, 0.619277, 0.765039, 1.09433, 1.42366", \
          "0.229039, 0.233933, 0.238721, 0.249197, 0.259241, 0.280714, 0.300757, 0.342394, 0.380447, 0.458313, 0.528896, 0.67649, 0.822365, 1.15177, 1.48128", \
          "0.268569, 0.274739, 0.280763, 0.293988, 0.306623, 0.333594, 0.358673, 0.410316, 0.456866, 0.550504, 0.633769, 0.801364, 0.951991, 1.28167, 1.61125", \
          "0.303317, 0.310357, 0.31724, 0.332344, 0.346812, 0.377709, 0.406493, 0.46585, 0.519322, 0.626269, 0.720508, 0.907859, 1.07399, 1.41208, 1.74172" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0629023, 0.066409, 0.0699088, 0.0778294, 0.0857265, 0.103582, 0.121414, 0.161693, 0.201918, 0.292872, 0.383584, 0.589011, 0.794171, 1.25821, 1.72275", \
          "0.0629168, 0.066422, 0.0699151, 0.0778391, 0.0857331, 0.103595, 0.121422, 0.161696, 0.201918, 0.292871, 0.383595, 0.588996, 0.794143, 1.25824, 1.72277", \
          "0.0629466, 0.0664442, 0.0699361, 0.0778527, 0.085746, 0.103599, 0.121422, 0.161697, 0.201914, 0.292873, 0.383577, 0.589002, 0.794188, 1.25822, 1.72284", \
          "0.0629986, 0.0664894, 0.0699808, 0.0778874, 0.0857672, 0.103617, 0.121436, 0.161707, 0.201929, 0.292858, 0.383601, 0.589017, 0.794191, 1.25824, 1.72285", \
          "0.0649599, 0.0682602, 0.0715624, 0.0790828, 0.0866423, 0.104103, 0.12171, 0.161789, 0.201956, 0.292875, 0.383607, 0.588998, 0.794149, 1.25826, 1.72278", \
          "0.085966, 0.0891923, 0.0923972, 0.0995437, 0.106449, 0.121442, 0.136725, 0.172616, 0.209573, 0.295748, 0.38404, 0.589022, 0.794203, 1.25826, 1.7228", \
          "0.110245, 0.113771, 0.117241, 0.124989, 0.132566, 0.149174, 0.165222, 0.199966, 0.233247, 0.312841, 0.395991, 0.591983, 0.794245, 1.25826, 1.72288", \
          "0.133605, 0.137445, 0.141224, 0.149553, 0.157702, 0.175411, 0.192434, 0.228957, 0.263769, 0.338987, 0.417118, 0.604584, 0.800079, 1.25825, 1.72288", \
          "0.181437, 0.18583, 0.190161, 0.199792, 0.20904, 0.229262, 0.248497, 0.289263, 0.327457, 0.408158, 0.484112, 0.65448, 0.8363, 1.27102, 1.72433", \
          "0.222002, 0.226887, 0.231724, 0.242422, 0.252909, 0.275453, 0.296783, 0.341908, 0.383828, 0.47097, 0.551681, 0.722244, 0.891908, 1.30552, 1.74265" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0444681, 0.0459764, 0.0474609, 0.0507609, 0.0539758, 0.0610496, 0.0679246, 0.0830505, 0.0978231, 0.130641, 0.162986, 0.235641, 0.307869, 0.47081, 0.633698", \
          "0.0465924, 0.0481014, 0.0495897, 0.052889, 0.0561068, 0.0631867, 0.070065, 0.0851958, 0.0999705, 0.132791, 0.165137, 0.237797, 0.310024, 0.472968, 0.635838", \
          "0.0512588, 0.0527752, 0.0542719, 0.0575839, 0.0608125, 0.067916, 0.0748099, 0.0899643, 0.104754, 0.137595, 0.169953, 0.242624, 0.314865, 0.477807, 0.640695", \
          "0.0607813, 0.0622875, 0.0637774, 0.0670897, 0.0703257, 0.0774591, 0.0843872, 0.0996194, 0.11446, 0.147375, 0.179774, 0.252491, 0.324748, 0.487714, 0.650624", \
          "0.079727, 0.08145, 0.0831398, 0.08685, 0.0904212, 0.0981209, 0.105429, 0.120853, 0.135758, 0.168833, 0.201335, 0.27418, 0.346519, 0.50958, 0.672521", \
          "0.108902, 0.111185, 0.113413, 0.118283, 0.12293, 0.132844, 0.142086, 0.161364, 0.179107, 0.215882, 0.249748, 0.32304, 0.395609, 0.558871, 0.721904", \
          "0.130394, 0.133267, 0.136076, 0.142201, 0.148049, 0.160428, 0.171876, 0.195391, 0.216569, 0.259436, 0.298048, 0.377311, 0.45072, 0.614455, 0.777691", \
          "0.14555, 0.148941, 0.152263, 0.159473, 0.166349, 0.180935, 0.194398, 0.221929, 0.246493, 0.295417, 0.338622, 0.425601, 0.504252, 0.669698, 0.833237", \
          "0.167995, 0.172318, 0.176549, 0.185794, 0.194609, 0.213306, 0.230586, 0.265845, 0.29722, 0.358978, 0.41237, 0.516355, 0.607381, 0.790616, 0.957908", \
          "0.181791, 0.186887, 0.191846, 0.202699, 0.213062, 0.235109, 0.255486, 0.297135, 0.334189, 0.407021, 0.469691, 0.590133, 0.693279, 0.895875, 1.0769" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0362078, 0.0378732, 0.0395489, 0.0433436, 0.0471138, 0.0556127, 0.064108, 0.0832728, 0.102423, 0.14575, 0.189046, 0.287136, 0.385109, 0.60682, 0.828937", \
          "0.0361692, 0.0378474, 0.0395222, 0.0433117, 0.0470852, 0.0556038, 0.0640801, 0.0832657, 0.102414, 0.145757, 0.189042, 0.28715, 0.385101, 0.606867, 0.828888", \
          "0.0360593, 0.0377471, 0.0394325, 0.0432389, 0.0470195, 0.0555619, 0.0640693, 0.0832534, 0.10241, 0.145748, 0.189018, 0.287143, 0.385192, 0.606881, 0.828763", \
          "0.0361009, 0.0377521, 0.0394018, 0.0431322, 0.0468439, 0.0553534, 0.0639137, 0.0832008, 0.102365, 0.145764, 0.189054, 0.287142, 0.385171, 0.606941, 0.82891", \
          "0.0429307, 0.0444805, 0.0460105, 0.0494168, 0.0526925, 0.0602692, 0.0680379, 0.0859824, 0.10422, 0.14629, 0.189094, 0.28717, 0.385137, 0.60695, 0.828945", \
          "0.0611719, 0.0629298, 0.0646431, 0.0684919, 0.0721959, 0.0804019, 0.0883044, 0.105521, 0.122273, 0.159663, 0.198732, 0.291195, 0.386427, 0.606909, 0.82892", \
          "0.0811486, 0.0831841, 0.085124, 0.0894986, 0.0936339, 0.102754, 0.111383, 0.129877, 0.1474, 0.185427, 0.221958, 0.307181, 0.397302, 0.609927, 0.828837", \
          "0.099879, 0.102136, 0.104346, 0.109198, 0.113871, 0.123854, 0.13334, 0.15323, 0.171782, 0.211344, 0.248909, 0.331004, 0.415858, 0.620206, 0.833689", \
          "0.138505, 0.141274, 0.143987, 0.149902, 0.155535, 0.167686, 0.1789, 0.202146, 0.22331, 0.267091, 0.307445, 0.393207, 0.475303, 0.662107, 0.862548", \
          "0.17321, 0.176535, 0.179708, 0.186663, 0.193239, 0.207181, 0.220168, 0.246593, 0.270467, 0.318691, 0.362406, 0.452655, 0.537537, 0.721366, 0.908842" \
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0625903, 0.0652679, 0.0679264, 0.0738844, 0.0797601, 0.0928888, 0.105843, 0.134824, 0.163557, 0.228237, 0.292599, 0.438136, 0.583425, 0.911985, 1.2409", \
          "0.063266, 0.0659693, 0.068649, 0.0746629, 0.0805955, 0.0938503, 0.106917, 0.136097, 0.16497, 0.229842, 0.294315, 0.439984, 0.585335, 0.913957, 1.24289", \
          "0.0663854, 0.0690811, 0.0717644, 0.0777867, 0.0837454, 0.0970709, 0.110231, 0.139611, 0.168658, 0.233812, 0.298462, 0.444368, 0.589838, 0.9186, 1.24762", \
          "0.0763195, 0.0789616, 0.0815929, 0.0875238, 0.0934119, 0.106641, 0.119754, 0.149156, 0.178288, 0.243679, 0.30854, 0.454771, 0.600444, 0.929461, 1.2586", \
          "0.10294, 0.105641, 0.108278, 0.113691, 0.119251, 0.132068, 0.14492, 0.173939, 0.202852, 0.26805, 0.33291, 0.479312, 0.625179, 0.954495, 1.28382", \
          "0.145927, 0.149862, 0.15371, 0.162106, 0.170104, 0.18702, 0.202607, 0.234418, 0.262887, 0.327154, 0.391434, 0.537198, 0.682839, 1.0121, 1.3415", \
          "0.179813, 0.184727, 0.18953, 0.200002, 0.210017, 0.231259, 0.250888, 0.290918, 0.326499, 0.396589, 0.460133, 0.604866, 0.749904, 1.07848, 1.40763", \
          "0.207288, 0.212927, 0.218396, 0.230455, 0.241978, 0.266501, 0.289263, 0.335834, 0.377336, 0.459002, 0.529416, 0.673821, 0.818171, 1.14584, 1.47449", \
          "0.258755, 0.265507, 0.27214, 0.286724, 0.300671, 0.330611, 0.358544, 0.416148, 0.467951, 0.570502, 0.659074, 0.828995, 0.97502, 1.30047, 1.62775", \
          "0.302802, 0.310396, 0.317857, 0.334303, 0.350038, 0.383907, 0.415609, 0.481316, 0.540767, 0.659369, 0.76238, 0.960522, 1.12803, 1.45744, 1.78323" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0626182, 0.066146, 0.0696778, 0.077643, 0.0855851, 0.103505, 0.121363, 0.161686, 0.201912, 0.29286, 0.383584, 0.589009, 0.794178, 1.25825, 1.72283", \
          "0.0625546, 0.0660947, 0.0696224, 0.0776024, 0.0855527, 0.103488, 0.121355, 0.161678, 0.201907, 0.292865, 0.383593, 0.588987, 0.794188, 1.25825, 1.7228", \
          "0.0623806, 0.0659389, 0.0694869, 0.0774979, 0.0854691, 0.103447, 0.121334, 0.161682, 0.201918, 0.292863, 0.383589, 0.588985, 0.794188, 1.25825, 1.72283", \
          "0.0614685, 0.0651454, 0.0687895, 0.0769656, 0.0850523, 0.103194, 0.121192, 0.161641, 0.201912, 0.292875, 0.383601, 0.589014, 0.794144, 1.25822, 1.72284", \
          "0.0698552, 0.0728218, 0.0758174, 0.082671, 0.0896485, 0.105792, 0.122375, 0.161234, 0.201563, 0.292864, 0.383589, 0.589016, 0.794164, 1.25823, 1.72284", \
          "0.0977096, 0.101612, 0.105384, 0.113544, 0.12127, 0.136935, 0.150305, 0.182303, 0.216202, 0.297992, 0.384425, 0.588996, 0.794193, 1.25828, 1.72275", \
          "0.120668, 0.125352, 0.129925, 0.139734, 0.149056, 0.168404, 0.186076, 0.221957, 0.252259, 0.324793, 0.402704, 0.592633, 0.794062, 1.25829, 1.72287", \
          "0.140215, 0.145572, 0.150746, 0.162084, 0.172663, 0.194919, 0.215104, 0.255758, 0.29163, 0.361973, 0.433731, 0.610618, 0.80107, 1.25832, 1.72286", \
          "0.177498, 0.184067, 0.190379, 0.204105, 0.217076, 0.244384, 0.269292, 0.319496, 0.36359, 0.449471, 0.52359, 0.680921, 0.851435, 1.27245, 1.72339", \
          "0.210095, 0.21741, 0.22461, 0.240165, 0.25488, 0.285827, 0.314393, 0.372121, 0.423075, 0.522265, 0.607047, 0.770399, 0.928101, 1.31923, 1.74449" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0152336, 0.0159827, 0.0167209, 0.0183608, 0.0199716, 0.0235625, 0.0271082, 0.0350501, 0.0429505, 0.060779, 0.0785607, 0.118811, 0.159022, 0.249973, 0.341049", \
          "0.0174258, 0.0181937, 0.0189511, 0.0206384, 0.0222882, 0.0259363, 0.0295207, 0.0375243, 0.0454588, 0.0633364, 0.0811342, 0.121416, 0.161634, 0.252607, 0.343685", \
          "0.0227051, 0.023475, 0.0242317, 0.0259319, 0.027604, 0.0313115, 0.0349456, 0.0430371, 0.0510166, 0.0689347, 0.0867691, 0.127099, 0.167338, 0.258333, 0.34942", \
          "0.0315081, 0.0327274, 0.033893, 0.0363654, 0.0386391, 0.0432508, 0.0473201, 0.0554568, 0.0634804, 0.081479, 0.0993423, 0.139681, 0.17991, 0.270933, 0.362056", \
          "0.0421848, 0.0440853, 0.0459061, 0.0497758, 0.0533481, 0.0606162, 0.0670361, 0.0795035, 0.0900937, 0.110036, 0.127844, 0.168133, 0.208377, 0.299382, 0.390377", \
          "0.0535861, 0.0565039, 0.0593079, 0.0652735, 0.070786, 0.0820472, 0.0920361, 0.111513, 0.128101, 0.159278, 0.185073, 0.23279, 0.273235, 0.36377, 0.454776", \
          "0.0590831, 0.0628609, 0.0664841, 0.0742003, 0.0813452, 0.0959202, 0.108855, 0.134128, 0.155698, 0.196346, 0.229996, 0.292109, 0.342889, 0.437509, 0.528043", \
          "0.0609749, 0.0654524, 0.0697515, 0.0789053, 0.0873835, 0.104698, 0.120068, 0.150123, 0.175783, 0.224211, 0.264346, 0.338467, 0.398997, 0.509694, 0.601899", \
          "0.0585492, 0.0642744, 0.0697767, 0.0815495, 0.0924415, 0.114771, 0.134631, 0.173498, 0.206731, 0.269518, 0.321636, 0.418019, 0.496764, 0.640556, 0.757542", \
          "0.051205, 0.05789, 0.064328, 0.078159, 0.090942, 0.117288, 0.140766, 0.186845, 0.226312, 0.300947, 0.362957, 0.477725, 0.571561, 0.742942, 0.88227" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0145655, 0.0156487, 0.016715, 0.0191003, 0.0214305, 0.0265436, 0.0315014, 0.0424237, 0.0531441, 0.0771701, 0.101068, 0.155361, 0.209589, 0.33227, 0.454989", \
          "0.0145616, 0.0156462, 0.0167131, 0.0191023, 0.0214296, 0.0265423, 0.0315023, 0.0424247, 0.0531488, 0.0771684, 0.101096, 0.155243, 0.209553, 0.332079, 0.454946", \
          "0.0153716, 0.0163069, 0.0172426, 0.0194184, 0.0215889, 0.0265433, 0.0315042, 0.0424236, 0.0531501, 0.077177, 0.101086, 0.155358, 0.209553, 0.332086, 0.455138", \
          "0.0236749, 0.0242772, 0.0247679, 0.0259229, 0.0273337, 0.0309768, 0.0348517, 0.0441518, 0.0539417, 0.0771793, 0.101095, 0.155267, 0.209528, 0.332309, 0.455193", \
          "0.0399628, 0.0407244, 0.0414841, 0.0432036, 0.0448953, 0.048585, 0.0520837, 0.0593708, 0.0665405, 0.0849907, 0.105429, 0.15586, 0.209575, 0.332303, 0.455213", \
          "0.0685322, 0.0695848, 0.0706184, 0.0729593, 0.0752474, 0.0802766, 0.0850588, 0.0951118, 0.104275, 0.122733, 0.139027, 0.178257, 0.222778, 0.334842, 0.455276", \
          "0.0955438, 0.0968155, 0.0981038, 0.100966, 0.103752, 0.109966, 0.115855, 0.128229, 0.139522, 0.162287, 0.182289, 0.221472, 0.258525, 0.355897, 0.465601", \
          "0.11977, 0.121252, 0.122709, 0.126011, 0.129281, 0.136433, 0.143243, 0.157606, 0.170707, 0.196954, 0.219954, 0.26505, 0.303782, 0.390235, 0.489631", \
          "0.16882, 0.170665, 0.172508, 0.176683, 0.180763, 0.189824, 0.19843, 0.216466, 0.232875, 0.265686, 0.294381, 0.350222, 0.398007, 0.489672, 0.572697", \
          "0.212923, 0.215168, 0.217316, 0.22224, 0.227113, 0.237827, 0.247986, 0.269239, 0.288491, 0.326758, 0.360162, 0.424996, 0.480414, 0.586207, 0.675776" \
          );
        }
      }
    }
  }
}
