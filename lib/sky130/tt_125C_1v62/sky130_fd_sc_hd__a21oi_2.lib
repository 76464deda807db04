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
      capacitance : 0.0047607;
      rise_capacitance : 0.00474178;
      fall_capacitance : 0.00477963;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00515589;
      rise_capacitance : 0.00515134;
      fall_capacitance : 0.00516044;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00490475;
      rise_capacitance : 0.00490603;
      fall_capacitance : 0.00490347;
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
          "0.0710308, 0.0738133, 0.0765592, 0.0826855, 0.0887089, 0.102153, 0.115441, 0.145264, 0.174909, 0.241808, 0.308494, 0.459451, 0.610252, 0.951401, 1.29298", \
          "0.072458, 0.0753133, 0.0781329, 0.0844125, 0.0905738, 0.104254, 0.117708, 0.147768, 0.177563, 0.24465, 0.311427, 0.4625, 0.613357, 0.954559, 1.29617", \
          "0.0767456, 0.0796144, 0.0824518, 0.088801, 0.0950409, 0.108933, 0.122586, 0.152987, 0.183015, 0.250414, 0.317371, 0.468649, 0.61961, 0.96092, 1.30258", \
          "0.0889522, 0.0917483, 0.0945288, 0.100767, 0.106943, 0.120781, 0.134466, 0.165055, 0.195294, 0.2631, 0.330347, 0.481999, 0.633161, 0.974705, 1.31646", \
          "0.115837, 0.118681, 0.121471, 0.127678, 0.13377, 0.147389, 0.160895, 0.191274, 0.221477, 0.28943, 0.356862, 0.508955, 0.660424, 1.00236, 1.34435", \
          "0.156114, 0.160065, 0.163905, 0.172271, 0.180236, 0.197229, 0.213129, 0.246447, 0.27689, 0.34462, 0.412048, 0.564283, 0.715973, 1.0584, 1.4007", \
          "0.18592, 0.191005, 0.195932, 0.206561, 0.216575, 0.23757, 0.256862, 0.296455, 0.332385, 0.405833, 0.473424, 0.625704, 0.777508, 1.12021, 1.46278", \
          "0.207409, 0.213533, 0.21946, 0.232216, 0.244179, 0.269073, 0.291693, 0.337381, 0.378155, 0.46016, 0.533645, 0.687033, 0.838898, 1.18174, 1.52453", \
          "0.24295, 0.250962, 0.258711, 0.275378, 0.290976, 0.32334, 0.352569, 0.410845, 0.461832, 0.561686, 0.648865, 0.822361, 0.977777, 1.32093, 1.66386", \
          "0.272767, 0.282194, 0.291287, 0.310838, 0.329146, 0.367148, 0.401488, 0.469984, 0.529746, 0.645621, 0.745243, 0.940048, 1.1112, 1.46051, 1.80361" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.047043, 0.0506011, 0.0541704, 0.062244, 0.0703018, 0.0885583, 0.106807, 0.148078, 0.189315, 0.282654, 0.375824, 0.586879, 0.797793, 1.27504, 1.75292", \
          "0.0470933, 0.0506501, 0.0542067, 0.0622688, 0.0703211, 0.0885703, 0.106809, 0.148076, 0.189321, 0.282656, 0.375803, 0.586901, 0.797824, 1.275, 1.75285", \
          "0.0471986, 0.0507381, 0.0542764, 0.0623181, 0.0703577, 0.0885859, 0.106821, 0.148084, 0.189322, 0.282648, 0.375817, 0.586901, 0.797793, 1.27501, 1.75295", \
          "0.0473651, 0.0508791, 0.0544079, 0.0624157, 0.0704333, 0.0886297, 0.106844, 0.148091, 0.189326, 0.282655, 0.375811, 0.586874, 0.797821, 1.27507, 1.75293", \
          "0.0509283, 0.0541204, 0.0573432, 0.0647232, 0.0722271, 0.089532, 0.107338, 0.148214, 0.189365, 0.282645, 0.37582, 0.586883, 0.797816, 1.27504, 1.75296", \
          "0.0722165, 0.0754912, 0.0787505, 0.0860407, 0.0932246, 0.108615, 0.123648, 0.159589, 0.197123, 0.285309, 0.376163, 0.586911, 0.797852, 1.27508, 1.75286", \
          "0.0953477, 0.0989161, 0.102475, 0.110395, 0.118125, 0.135095, 0.151498, 0.186978, 0.220526, 0.301579, 0.386942, 0.588931, 0.797831, 1.27507, 1.75292", \
          "0.117922, 0.121811, 0.125629, 0.134168, 0.142491, 0.160629, 0.177939, 0.21512, 0.250447, 0.326698, 0.406748, 0.599961, 0.801958, 1.27503, 1.75297", \
          "0.166321, 0.170675, 0.175004, 0.184645, 0.194042, 0.214513, 0.233946, 0.275065, 0.313419, 0.394728, 0.47143, 0.645985, 0.833925, 1.284, 1.75328", \
          "0.21088, 0.215478, 0.220148, 0.230443, 0.240697, 0.262915, 0.284217, 0.329272, 0.370976, 0.457948, 0.538677, 0.710527, 0.885468, 1.31384, 1.76684" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0361734, 0.0376445, 0.0390909, 0.042298, 0.0454254, 0.0522982, 0.0589725, 0.0736409, 0.0879602, 0.119756, 0.151088, 0.221454, 0.291402, 0.449176, 0.606873", \
          "0.0379472, 0.0394215, 0.0408699, 0.0440843, 0.0472138, 0.0540929, 0.0607739, 0.0754496, 0.0897716, 0.121577, 0.15291, 0.223284, 0.293236, 0.451, 0.608719", \
          "0.0424572, 0.043935, 0.045387, 0.0486086, 0.0517454, 0.0586533, 0.0653518, 0.0800586, 0.0944015, 0.126232, 0.157584, 0.227973, 0.297932, 0.455706, 0.613415", \
          "0.0537761, 0.0551924, 0.056599, 0.059752, 0.0628539, 0.0697277, 0.076421, 0.0911441, 0.105511, 0.137405, 0.168802, 0.239239, 0.309222, 0.467036, 0.624754", \
          "0.0769437, 0.0787832, 0.0805629, 0.0844382, 0.0881099, 0.0958261, 0.102907, 0.117462, 0.131709, 0.163546, 0.194908, 0.265369, 0.335369, 0.4932, 0.650938", \
          "0.107552, 0.110245, 0.112865, 0.118579, 0.123985, 0.135424, 0.145925, 0.167254, 0.186147, 0.223243, 0.255322, 0.325498, 0.395329, 0.552977, 0.710626", \
          "0.128855, 0.132242, 0.135547, 0.142782, 0.149621, 0.16411, 0.177455, 0.204645, 0.228751, 0.276022, 0.316616, 0.394311, 0.463944, 0.621232, 0.778618", \
          "0.143664, 0.147626, 0.151486, 0.159903, 0.16792, 0.184899, 0.20054, 0.2325, 0.260907, 0.316627, 0.364434, 0.455693, 0.532631, 0.689918, 0.847068", \
          "0.164915, 0.169884, 0.174741, 0.185373, 0.195429, 0.216918, 0.236765, 0.27735, 0.31354, 0.38472, 0.445917, 0.562587, 0.660577, 0.84449, 1.00271", \
          "0.17681, 0.182657, 0.188286, 0.20065, 0.212445, 0.237491, 0.260699, 0.30826, 0.350774, 0.434446, 0.506518, 0.644182, 0.759762, 0.976074, 1.15615" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0340195, 0.0356307, 0.0372413, 0.0408804, 0.0445064, 0.0526812, 0.0608362, 0.0792483, 0.0976296, 0.139334, 0.180968, 0.275403, 0.369835, 0.583325, 0.79714", \
          "0.0339352, 0.0355499, 0.037172, 0.0408151, 0.0444317, 0.0526197, 0.0607972, 0.0792255, 0.0976324, 0.139311, 0.180992, 0.275438, 0.369806, 0.583366, 0.797151", \
          "0.0335778, 0.0352408, 0.0368745, 0.0405907, 0.044261, 0.0525144, 0.0607029, 0.0791651, 0.0975844, 0.139323, 0.180933, 0.275424, 0.369761, 0.583368, 0.797099", \
          "0.0337425, 0.0352919, 0.0368433, 0.0403744, 0.0439174, 0.0520252, 0.0602121, 0.0789752, 0.0975258, 0.139316, 0.180944, 0.275386, 0.369802, 0.583261, 0.797181", \
          "0.0452022, 0.0467834, 0.0483318, 0.0516835, 0.0546064, 0.061029, 0.0677123, 0.0836042, 0.100271, 0.139739, 0.1809, 0.275445, 0.369855, 0.583335, 0.797182", \
          "0.0685635, 0.0707239, 0.072814, 0.0773066, 0.0815409, 0.0903988, 0.0985442, 0.115196, 0.130295, 0.162152, 0.196417, 0.28082, 0.370904, 0.583274, 0.797239", \
          "0.0911422, 0.0938565, 0.096449, 0.102089, 0.107352, 0.11833, 0.128266, 0.148344, 0.166206, 0.201879, 0.233429, 0.307083, 0.387808, 0.586398, 0.797122", \
          "0.111175, 0.114366, 0.11742, 0.12404, 0.130195, 0.142972, 0.154573, 0.177706, 0.198101, 0.238334, 0.273679, 0.344704, 0.418054, 0.602323, 0.802236", \
          "0.150797, 0.154866, 0.158875, 0.167388, 0.175322, 0.191683, 0.206423, 0.235669, 0.261159, 0.31062, 0.353274, 0.436253, 0.509078, 0.669527, 0.847525", \
          "0.185728, 0.190585, 0.195368, 0.205491, 0.214913, 0.234438, 0.251896, 0.286455, 0.316379, 0.373989, 0.423096, 0.517617, 0.599165, 0.759574, 0.921149" \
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
          "0.0920375, 0.0947075, 0.0973605, 0.103338, 0.109266, 0.122599, 0.135843, 0.165648, 0.195319, 0.262295, 0.329045, 0.480106, 0.630963, 0.972201, 1.31383", \
          "0.0938343, 0.0965254, 0.0992013, 0.105218, 0.111187, 0.124583, 0.137881, 0.167749, 0.197462, 0.264487, 0.331268, 0.482355, 0.633241, 0.974486, 1.31612", \
          "0.09888, 0.1016, 0.104305, 0.110381, 0.116396, 0.129895, 0.143275, 0.173283, 0.203089, 0.270244, 0.337091, 0.488267, 0.63919, 0.98048, 1.32214", \
          "0.111688, 0.114419, 0.117126, 0.123225, 0.129272, 0.142836, 0.156274, 0.186406, 0.216314, 0.283667, 0.350639, 0.50198, 0.652991, 0.994377, 1.33607", \
          "0.139391, 0.142103, 0.144794, 0.150865, 0.156887, 0.170403, 0.18382, 0.213967, 0.243921, 0.31136, 0.378427, 0.529994, 0.681142, 1.02271, 1.3645", \
          "0.188201, 0.191578, 0.194885, 0.202209, 0.209315, 0.224741, 0.239459, 0.270492, 0.300447, 0.367914, 0.435044, 0.586704, 0.737996, 1.07979, 1.42172", \
          "0.226884, 0.231037, 0.235079, 0.244023, 0.252596, 0.271102, 0.288538, 0.325261, 0.359289, 0.429871, 0.497111, 0.648946, 0.800351, 1.1424, 1.48451", \
          "0.256575, 0.261465, 0.266257, 0.276759, 0.28683, 0.308326, 0.328425, 0.370224, 0.408497, 0.487029, 0.558457, 0.710722, 0.862241, 1.20446, 1.54677", \
          "0.306923, 0.313281, 0.319512, 0.333128, 0.346156, 0.373794, 0.399415, 0.451932, 0.499132, 0.59386, 0.678057, 0.847813, 1.00172, 1.34438, 1.68684", \
          "0.347781, 0.35527, 0.36256, 0.378551, 0.393836, 0.426331, 0.456454, 0.518066, 0.573157, 0.682501, 0.778318, 0.968366, 1.13694, 1.48435, 1.82708" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0634374, 0.0670491, 0.0706539, 0.0788185, 0.0869566, 0.105347, 0.123701, 0.16517, 0.206576, 0.30017, 0.39354, 0.604915, 0.816088, 1.29362, 1.77173", \
          "0.0634532, 0.0670635, 0.0706626, 0.0788245, 0.0869573, 0.105357, 0.123704, 0.165177, 0.206567, 0.300175, 0.393531, 0.604904, 0.816086, 1.2936, 1.77179", \
          "0.0634776, 0.0670816, 0.0706864, 0.0788386, 0.08697, 0.105362, 0.123713, 0.165176, 0.206565, 0.300174, 0.393542, 0.604933, 0.816092, 1.29364, 1.77173", \
          "0.0635111, 0.0671149, 0.0707142, 0.078867, 0.0869927, 0.105366, 0.123716, 0.165185, 0.206574, 0.300179, 0.393539, 0.604942, 0.816062, 1.29367, 1.77181", \
          "0.0646026, 0.0680501, 0.0715284, 0.0794889, 0.0874575, 0.105637, 0.123876, 0.16522, 0.206591, 0.300175, 0.393548, 0.604932, 0.816056, 1.29369, 1.77174", \
          "0.0831214, 0.086439, 0.0897272, 0.0969937, 0.103898, 0.119654, 0.135832, 0.173468, 0.212073, 0.301734, 0.393666, 0.604966, 0.816117, 1.29363, 1.7718", \
          "0.105478, 0.109094, 0.112708, 0.120655, 0.128407, 0.145441, 0.161913, 0.197227, 0.2323, 0.315794, 0.402587, 0.606307, 0.816135, 1.29372, 1.77184", \
          "0.127645, 0.131579, 0.13545, 0.143985, 0.152306, 0.170404, 0.187753, 0.225089, 0.260624, 0.33867, 0.420673, 0.616178, 0.819401, 1.29372, 1.77178", \
          "0.174884, 0.179406, 0.183857, 0.193669, 0.203183, 0.223704, 0.243171, 0.284362, 0.322936, 0.40454, 0.481637, 0.65957, 0.849373, 1.30169, 1.77186", \
          "0.217086, 0.222132, 0.227106, 0.238118, 0.248744, 0.271611, 0.293166, 0.338432, 0.380265, 0.467417, 0.548539, 0.721499, 0.898883, 1.33016, 1.78454" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0422486, 0.043716, 0.045161, 0.0483671, 0.0514901, 0.0583585, 0.0650294, 0.0796963, 0.0940145, 0.125811, 0.157143, 0.227512, 0.29746, 0.455235, 0.612936", \
          "0.0444508, 0.0459214, 0.0473682, 0.0505744, 0.0537001, 0.0605711, 0.0672408, 0.0819149, 0.0962315, 0.128032, 0.159368, 0.229738, 0.299688, 0.457465, 0.615171", \
          "0.0492793, 0.050752, 0.0522063, 0.0554251, 0.0585604, 0.0654483, 0.0721369, 0.0868288, 0.101161, 0.132978, 0.16432, 0.234704, 0.30466, 0.462442, 0.620146", \
          "0.0591958, 0.0606547, 0.0620948, 0.0653017, 0.0684373, 0.0753478, 0.0820625, 0.0968164, 0.111197, 0.143076, 0.174455, 0.244879, 0.314853, 0.472652, 0.63037", \
          "0.0787569, 0.0804367, 0.0820853, 0.0857069, 0.0891963, 0.0967022, 0.1038, 0.11881, 0.13324, 0.165279, 0.196758, 0.267302, 0.337346, 0.495222, 0.652971", \
          "0.108873, 0.111144, 0.113355, 0.118183, 0.122795, 0.132557, 0.141661, 0.160561, 0.17788, 0.21372, 0.246681, 0.317731, 0.388021, 0.546124, 0.703985", \
          "0.130944, 0.133831, 0.136639, 0.142783, 0.148602, 0.160966, 0.172341, 0.195626, 0.216506, 0.258554, 0.296275, 0.373503, 0.444779, 0.603441, 0.761537", \
          "0.146349, 0.149784, 0.153113, 0.160392, 0.167286, 0.181939, 0.195389, 0.222834, 0.247249, 0.295587, 0.338024, 0.423052, 0.499677, 0.660303, 0.818782", \
          "0.168265, 0.172719, 0.177039, 0.18645, 0.195446, 0.214414, 0.231908, 0.267464, 0.298972, 0.360686, 0.413711, 0.516285, 0.605528, 0.784285, 0.946994", \
          "0.180568, 0.185804, 0.190944, 0.202137, 0.212786, 0.235394, 0.256221, 0.298553, 0.33609, 0.409424, 0.472145, 0.591905, 0.693706, 0.892205, 1.06879" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0338825, 0.0355011, 0.037106, 0.0407651, 0.0443984, 0.0525793, 0.060765, 0.0792052, 0.0976138, 0.13932, 0.180979, 0.275431, 0.369834, 0.583297, 0.797016", \
          "0.0338363, 0.0354547, 0.0370764, 0.0407252, 0.0443631, 0.0525643, 0.0607289, 0.0791923, 0.0976042, 0.139283, 0.180986, 0.275438, 0.369832, 0.5833, 0.797179", \
          "0.0337148, 0.0353504, 0.0369769, 0.0406556, 0.0442905, 0.0525272, 0.0607086, 0.0791727, 0.0975778, 0.139321, 0.180989, 0.275442, 0.36981, 0.583209, 0.79705", \
          "0.0337955, 0.0353864, 0.0369727, 0.0405747, 0.044152, 0.0523247, 0.0605312, 0.0791128, 0.0975813, 0.139279, 0.180998, 0.275448, 0.369793, 0.583327, 0.797182", \
          "0.0405113, 0.0419868, 0.0434728, 0.0468166, 0.050008, 0.0572448, 0.0646971, 0.0819206, 0.0994344, 0.139869, 0.181035, 0.27546, 0.369854, 0.583385, 0.797187", \
          "0.0584055, 0.0601157, 0.0617746, 0.065501, 0.0691365, 0.0770389, 0.08472, 0.101372, 0.117484, 0.153324, 0.190819, 0.27961, 0.371121, 0.583365, 0.797226", \
          "0.0777731, 0.0797573, 0.0817103, 0.086007, 0.090139, 0.0990247, 0.107423, 0.125448, 0.142361, 0.178965, 0.214177, 0.295733, 0.382115, 0.586327, 0.797104", \
          "0.0958179, 0.0980669, 0.100293, 0.105132, 0.109814, 0.119747, 0.129052, 0.148523, 0.166662, 0.204853, 0.240962, 0.319742, 0.400815, 0.596884, 0.80201", \
          "0.133122, 0.135927, 0.138677, 0.144624, 0.150421, 0.162556, 0.173734, 0.196813, 0.217701, 0.260378, 0.299427, 0.381896, 0.460703, 0.639254, 0.831286", \
          "0.166802, 0.170163, 0.173351, 0.180436, 0.187116, 0.201201, 0.21415, 0.240656, 0.264337, 0.311793, 0.354275, 0.441588, 0.523131, 0.699584, 0.877988" \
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
          "0.0648207, 0.0675948, 0.0703512, 0.0765318, 0.0826316, 0.0962538, 0.109698, 0.139792, 0.169633, 0.236813, 0.303667, 0.454841, 0.605766, 0.94705, 1.28871", \
          "0.0655633, 0.0683581, 0.071142, 0.0773726, 0.0835352, 0.0972858, 0.110851, 0.141143, 0.171129, 0.238508, 0.305474, 0.456783, 0.607773, 0.949127, 1.29081", \
          "0.0688585, 0.0716568, 0.0744411, 0.0806949, 0.0868742, 0.100703, 0.114368, 0.144869, 0.175036, 0.242709, 0.309864, 0.461415, 0.612526, 0.954037, 1.29578", \
          "0.0792823, 0.0820257, 0.0847616, 0.0909288, 0.0970461, 0.110789, 0.124411, 0.154947, 0.185213, 0.253141, 0.320514, 0.472417, 0.623745, 0.965503, 1.30741", \
          "0.107289, 0.109856, 0.112329, 0.118102, 0.123981, 0.137387, 0.150776, 0.180971, 0.211036, 0.278813, 0.346218, 0.498334, 0.649882, 0.991998, 1.3341", \
          "0.155336, 0.159333, 0.163239, 0.171726, 0.179798, 0.196841, 0.21253, 0.244465, 0.273738, 0.340708, 0.407615, 0.559218, 0.710622, 1.05278, 1.39501", \
          "0.193855, 0.198912, 0.203844, 0.214623, 0.224847, 0.246498, 0.266422, 0.306872, 0.342709, 0.413067, 0.479367, 0.630087, 0.780983, 1.12259, 1.46468", \
          "0.225134, 0.23099, 0.236742, 0.249213, 0.261133, 0.28642, 0.309743, 0.357194, 0.39923, 0.481555, 0.552296, 0.702094, 0.852405, 1.19328, 1.53498", \
          "0.283522, 0.290715, 0.297696, 0.313059, 0.327802, 0.359157, 0.38829, 0.447989, 0.501171, 0.605626, 0.695197, 0.866207, 1.01612, 1.35513, 1.69572", \
          "0.333373, 0.341521, 0.34945, 0.366914, 0.383698, 0.419537, 0.452962, 0.521866, 0.583639, 0.705623, 0.810626, 1.01105, 1.17957, 1.51898, 1.85831" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0631911, 0.0668247, 0.0704587, 0.0786625, 0.0868311, 0.105286, 0.123668, 0.165169, 0.206563, 0.300157, 0.393528, 0.604931, 0.816081, 1.29362, 1.77173", \
          "0.0631301, 0.0667746, 0.0704128, 0.0786324, 0.0868125, 0.105272, 0.123661, 0.165167, 0.206559, 0.300175, 0.393525, 0.604933, 0.816078, 1.29365, 1.77181", \
          "0.0629747, 0.0666386, 0.0702948, 0.0785343, 0.0867371, 0.105229, 0.123643, 0.165157, 0.206571, 0.300176, 0.393527, 0.604933, 0.816065, 1.29362, 1.77181", \
          "0.0622716, 0.0660125, 0.069737, 0.0780991, 0.0863983, 0.105037, 0.123529, 0.165137, 0.206569, 0.300177, 0.393543, 0.604942, 0.816059, 1.29366, 1.77172", \
          "0.0689916, 0.0720873, 0.0752389, 0.0824211, 0.089711, 0.10661, 0.123963, 0.164477, 0.206339, 0.300164, 0.393552, 0.604946, 0.816092, 1.29368, 1.77179", \
          "0.0972356, 0.101095, 0.104827, 0.112918, 0.120599, 0.135303, 0.149222, 0.182609, 0.218007, 0.303471, 0.393633, 0.604968, 0.816084, 1.2937, 1.77183", \
          "0.121483, 0.126157, 0.130621, 0.140378, 0.149514, 0.168563, 0.185965, 0.220727, 0.251598, 0.327035, 0.408401, 0.606741, 0.816121, 1.29372, 1.77183", \
          "0.142206, 0.147619, 0.152851, 0.16401, 0.174591, 0.196482, 0.216391, 0.256247, 0.291504, 0.361989, 0.436568, 0.621313, 0.819879, 1.29375, 1.77187", \
          "0.181305, 0.188002, 0.19444, 0.20847, 0.221623, 0.248961, 0.273811, 0.323364, 0.366577, 0.450637, 0.522699, 0.685064, 0.862979, 1.30229, 1.7719", \
          "0.214683, 0.222306, 0.229756, 0.245769, 0.260933, 0.29267, 0.321424, 0.37919, 0.429626, 0.526797, 0.60968, 0.77078, 0.933674, 1.34153, 1.7854" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0147665, 0.0154901, 0.0162023, 0.0177952, 0.019359, 0.0228415, 0.0262823, 0.0340004, 0.0416802, 0.0590187, 0.0763059, 0.115439, 0.154533, 0.242981, 0.331535", \
          "0.0170058, 0.0177526, 0.0184876, 0.0201215, 0.0217205, 0.0252648, 0.028741, 0.0365084, 0.0442251, 0.0616013, 0.0789006, 0.118067, 0.157181, 0.245639, 0.334203", \
          "0.0223791, 0.0231234, 0.023864, 0.0255147, 0.0271352, 0.0307344, 0.0342627, 0.0421204, 0.0498772, 0.0672937, 0.0846323, 0.12384, 0.162961, 0.251443, 0.34002", \
          "0.0312282, 0.0324339, 0.0335871, 0.0360289, 0.0382683, 0.042807, 0.0468037, 0.0547511, 0.0625374, 0.0800384, 0.0974051, 0.136629, 0.175763, 0.264277, 0.35286", \
          "0.0420461, 0.043949, 0.0457664, 0.0496252, 0.0531784, 0.0603873, 0.0667382, 0.0790256, 0.0894427, 0.109027, 0.126344, 0.165495, 0.204613, 0.293038, 0.381617", \
          "0.0534125, 0.0563745, 0.0592092, 0.0652411, 0.070796, 0.0821013, 0.0920924, 0.111494, 0.127937, 0.158733, 0.18413, 0.230986, 0.27044, 0.358502, 0.44694", \
          "0.0585424, 0.062416, 0.0661078, 0.0739605, 0.0812187, 0.0959718, 0.109018, 0.134387, 0.155926, 0.196318, 0.229603, 0.290822, 0.340722, 0.43331, 0.521296", \
          "0.0598665, 0.0644775, 0.0688948, 0.0782685, 0.0869222, 0.104546, 0.120131, 0.150452, 0.176215, 0.224574, 0.264446, 0.337738, 0.397367, 0.506147, 0.596218", \
          "0.0556674, 0.061649, 0.0673443, 0.0795145, 0.0907485, 0.11367, 0.133974, 0.173506, 0.207137, 0.27033, 0.322489, 0.418405, 0.496376, 0.638165, 0.753188", \
          "0.046097, 0.053133, 0.059862, 0.07425, 0.087537, 0.11477, 0.138922, 0.186077, 0.226239, 0.301753, 0.364132, 0.478907, 0.572225, 0.741801, 0.87912" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0138297, 0.0148753, 0.0159188, 0.0182445, 0.0205232, 0.0255223, 0.03036, 0.040981, 0.0513871, 0.074669, 0.097808, 0.150376, 0.202853, 0.321717, 0.440738", \
          "0.0138324, 0.014871, 0.0159154, 0.0182446, 0.0205246, 0.0255237, 0.0303601, 0.0409812, 0.0513866, 0.0746684, 0.0978364, 0.150282, 0.202857, 0.321723, 0.440747", \
          "0.014697, 0.0155983, 0.0165079, 0.0186127, 0.02073, 0.025526, 0.0303638, 0.0409855, 0.0513886, 0.0746649, 0.0978374, 0.150374, 0.202865, 0.321569, 0.440728", \
          "0.0230339, 0.0236124, 0.0242044, 0.0252309, 0.0265626, 0.030056, 0.0338318, 0.0428254, 0.0522198, 0.0746739, 0.0978119, 0.150266, 0.202801, 0.321432, 0.440737", \
          "0.039482, 0.0402146, 0.0409394, 0.0425686, 0.0441612, 0.0477127, 0.0510752, 0.0581829, 0.0649669, 0.0826478, 0.102363, 0.151066, 0.202842, 0.321648, 0.440769", \
          "0.068181, 0.0691836, 0.0701704, 0.0724262, 0.0746456, 0.0794752, 0.0841084, 0.0938085, 0.102647, 0.120485, 0.136235, 0.173659, 0.216633, 0.324402, 0.440805", \
          "0.095175, 0.0963952, 0.0976265, 0.100396, 0.103139, 0.109141, 0.114909, 0.126954, 0.137922, 0.159864, 0.17928, 0.217131, 0.252403, 0.346115, 0.451455", \
          "0.119291, 0.120738, 0.12217, 0.125368, 0.128566, 0.135556, 0.142254, 0.156296, 0.169071, 0.194611, 0.216994, 0.26038, 0.297746, 0.380188, 0.476078", \
          "0.168023, 0.16982, 0.171615, 0.175672, 0.179697, 0.188628, 0.197073, 0.214878, 0.231016, 0.263176, 0.291291, 0.345581, 0.391725, 0.480181, 0.559865", \
          "0.211798, 0.213917, 0.215997, 0.220856, 0.225649, 0.236168, 0.246232, 0.267236, 0.286272, 0.324025, 0.356797, 0.420222, 0.473988, 0.576342, 0.662927" \
          );
        }
      }
    }
  }
}
