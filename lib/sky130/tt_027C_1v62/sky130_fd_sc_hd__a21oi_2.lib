/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_027C_1v62: written by `graze liberty sky130 tt_027C_1v62 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_027C_1v62") {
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
  nom_temperature : 27;
  nom_voltage : 1.62;
  operating_conditions ("tt_027C_1v62") {
    process : 1;
    temperature : 27;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_027C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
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
      capacitance : 0.00455027;
      rise_capacitance : 0.00452835;
      fall_capacitance : 0.00457218;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00492808;
      rise_capacitance : 0.00491889;
      fall_capacitance : 0.00493727;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00471869;
      rise_capacitance : 0.00471914;
      fall_capacitance : 0.00471825;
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0803438, 0.0836473, 0.0869098, 0.0941943, 0.101372, 0.117388, 0.133206, 0.168691, 0.203957, 0.283587, 0.36306, 0.542761, 0.72247, 1.12925, 1.53589", \
          "0.0818478, 0.0852242, 0.0885677, 0.096022, 0.103354, 0.119651, 0.135676, 0.171466, 0.206919, 0.28679, 0.366386, 0.546233, 0.726009, 1.13286, 1.53953", \
          "0.0868929, 0.0902613, 0.0936042, 0.101093, 0.108492, 0.124985, 0.141208, 0.177393, 0.213128, 0.293383, 0.373205, 0.553316, 0.733233, 1.14023, 1.54697", \
          "0.101655, 0.104925, 0.108183, 0.115515, 0.122798, 0.139152, 0.155355, 0.191666, 0.227628, 0.308344, 0.388503, 0.569055, 0.749215, 1.1565, 1.56338", \
          "0.13673, 0.139933, 0.143116, 0.150283, 0.157412, 0.173462, 0.18943, 0.225427, 0.261261, 0.342015, 0.422349, 0.60344, 0.78395, 1.19174, 1.59889", \
          "0.205207, 0.209147, 0.213003, 0.221464, 0.229608, 0.247119, 0.263358, 0.299097, 0.334644, 0.415007, 0.49519, 0.67621, 0.856938, 1.26526, 1.67277", \
          "0.323272, 0.329125, 0.334789, 0.347028, 0.358579, 0.382806, 0.405056, 0.450769, 0.492296, 0.577311, 0.657487, 0.838392, 1.01908, 1.42756, 1.83554", \
          "0.428707, 0.43669, 0.444386, 0.460916, 0.476396, 0.508364, 0.537188, 0.594784, 0.645559, 0.746652, 0.836627, 1.02114, 1.20201, 1.61064, 2.01867", \
          "0.518006, 0.527981, 0.53759, 0.558178, 0.577339, 0.616757, 0.651995, 0.721432, 0.781514, 0.898312, 0.999918, 1.20174, 1.38464, 1.79378, 2.20193" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0498109, 0.0539285, 0.0580403, 0.0673478, 0.0766583, 0.0977093, 0.118721, 0.166236, 0.21368, 0.321088, 0.42841, 0.671311, 0.914276, 1.46438, 2.01429", \
          "0.0498643, 0.0539669, 0.0580692, 0.0673702, 0.0766658, 0.0977142, 0.118725, 0.166238, 0.213674, 0.321079, 0.428428, 0.671311, 0.914273, 1.46438, 2.0143", \
          "0.0499437, 0.0540292, 0.0581244, 0.0674088, 0.0766978, 0.0977269, 0.118731, 0.166236, 0.21367, 0.321085, 0.428428, 0.671322, 0.914302, 1.46437, 2.01431", \
          "0.0500333, 0.0541137, 0.0581976, 0.067466, 0.0767359, 0.0977483, 0.118738, 0.166244, 0.213676, 0.321092, 0.428436, 0.671315, 0.914302, 1.46435, 2.01423", \
          "0.0506068, 0.0546064, 0.0586249, 0.0677588, 0.0769614, 0.0978575, 0.11879, 0.166255, 0.213694, 0.321088, 0.428429, 0.671303, 0.91427, 1.46438, 2.01423", \
          "0.0637973, 0.0675022, 0.0710452, 0.0789402, 0.0869777, 0.105643, 0.124781, 0.169247, 0.214815, 0.321147, 0.428459, 0.671343, 0.914329, 1.46436, 2.01423", \
          "0.0967385, 0.10119, 0.10554, 0.115151, 0.124475, 0.144607, 0.163828, 0.205012, 0.244282, 0.338841, 0.438125, 0.672471, 0.914316, 1.46442, 2.01434", \
          "0.134172, 0.139394, 0.144449, 0.155573, 0.166192, 0.18874, 0.209893, 0.254312, 0.295869, 0.384583, 0.474331, 0.692503, 0.922434, 1.46443, 2.0144", \
          "0.170657, 0.176602, 0.182396, 0.194998, 0.206867, 0.23199, 0.255088, 0.302656, 0.346636, 0.438934, 0.526359, 0.729122, 0.947468, 1.47051, 2.0144" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0284444, 0.0297418, 0.0310137, 0.0338308, 0.036572, 0.042583, 0.0484007, 0.0611715, 0.0736171, 0.101254, 0.128511, 0.189662, 0.250528, 0.3879, 0.524999", \
          "0.030592, 0.0318865, 0.0331599, 0.0359746, 0.0387156, 0.044726, 0.0505465, 0.0633163, 0.0757626, 0.1034, 0.130662, 0.191817, 0.252684, 0.390055, 0.527162", \
          "0.0358383, 0.0371241, 0.0383869, 0.0411968, 0.0439319, 0.0499374, 0.0557562, 0.0685348, 0.0809864, 0.108638, 0.135908, 0.197072, 0.257939, 0.395323, 0.532427", \
          "0.0487977, 0.0499674, 0.05114, 0.0537918, 0.0564255, 0.0623006, 0.0680561, 0.0807777, 0.0932361, 0.120906, 0.148193, 0.209383, 0.270269, 0.407662, 0.544769", \
          "0.0722319, 0.0739631, 0.0756535, 0.07929, 0.0827166, 0.0898835, 0.0964116, 0.109582, 0.121791, 0.149286, 0.176521, 0.237699, 0.298614, 0.436006, 0.573121", \
          "0.104503, 0.107127, 0.109677, 0.115192, 0.120414, 0.131292, 0.141194, 0.161101, 0.178569, 0.212585, 0.241721, 0.302522, 0.363225, 0.500511, 0.637564", \
          "0.143842, 0.147924, 0.151901, 0.16048, 0.168601, 0.185552, 0.200965, 0.23192, 0.258998, 0.311347, 0.355715, 0.439454, 0.509545, 0.647699, 0.784235", \
          "0.165945, 0.171325, 0.176571, 0.1879, 0.198602, 0.221014, 0.241373, 0.282187, 0.317822, 0.386419, 0.444369, 0.552993, 0.643171, 0.810944, 0.95134", \
          "0.176093, 0.182618, 0.189002, 0.202693, 0.215641, 0.242779, 0.267421, 0.316764, 0.359756, 0.442426, 0.512029, 0.642052, 0.749469, 0.948221, 1.11193" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0258255, 0.0272102, 0.0285776, 0.0316888, 0.0347571, 0.0417041, 0.0486181, 0.0642219, 0.0797872, 0.115124, 0.15051, 0.230723, 0.310985, 0.492791, 0.674744", \
          "0.0256797, 0.027068, 0.0284611, 0.0315665, 0.0346759, 0.0416224, 0.0485481, 0.0641493, 0.0797579, 0.115063, 0.150464, 0.230736, 0.311011, 0.4929, 0.674805", \
          "0.0251684, 0.0266018, 0.028042, 0.0312338, 0.0344003, 0.0414418, 0.0484142, 0.0641077, 0.0797007, 0.115106, 0.15051, 0.230658, 0.311068, 0.49282, 0.674799", \
          "0.0260966, 0.0273489, 0.0286482, 0.0315413, 0.0344639, 0.041217, 0.0480328, 0.063775, 0.0795627, 0.115063, 0.150451, 0.230709, 0.311076, 0.492897, 0.674751", \
          "0.0367226, 0.0381313, 0.03952, 0.0424909, 0.0452843, 0.0510695, 0.0564331, 0.0694044, 0.0831183, 0.116009, 0.150512, 0.230755, 0.311034, 0.492986, 0.674861", \
          "0.0576114, 0.0596012, 0.0615486, 0.0657057, 0.0695846, 0.0776253, 0.0848831, 0.0996579, 0.112828, 0.139573, 0.167631, 0.237575, 0.312987, 0.492865, 0.674918", \
          "0.0964872, 0.099596, 0.102539, 0.108868, 0.114701, 0.126694, 0.137333, 0.158378, 0.17658, 0.212058, 0.242774, 0.30319, 0.363007, 0.515431, 0.682214", \
          "0.133913, 0.138007, 0.141973, 0.150284, 0.158059, 0.173708, 0.187548, 0.214489, 0.237538, 0.281507, 0.318896, 0.390764, 0.453126, 0.584856, 0.731214", \
          "0.16764, 0.172736, 0.177508, 0.187689, 0.197089, 0.216069, 0.232681, 0.264909, 0.292119, 0.343729, 0.387006, 0.46908, 0.539249, 0.676039, 0.806821" \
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.103464, 0.106587, 0.109699, 0.116708, 0.123676, 0.139342, 0.1549, 0.189938, 0.224811, 0.303596, 0.382218, 0.559947, 0.737627, 1.13973, 1.54163", \
          "0.105531, 0.108689, 0.111827, 0.118894, 0.125907, 0.14166, 0.157285, 0.192408, 0.227339, 0.306198, 0.384857, 0.562629, 0.74033, 1.14246, 1.54437", \
          "0.111366, 0.114548, 0.117715, 0.124837, 0.131913, 0.147787, 0.163509, 0.198805, 0.23385, 0.312862, 0.391614, 0.569492, 0.747246, 1.14943, 1.55137", \
          "0.126478, 0.129659, 0.132824, 0.139962, 0.147046, 0.16296, 0.178731, 0.214144, 0.249322, 0.328564, 0.407465, 0.585539, 0.763403, 1.16571, 1.56771", \
          "0.161312, 0.164464, 0.167614, 0.174706, 0.181758, 0.197605, 0.213335, 0.248731, 0.283913, 0.363224, 0.442257, 0.62059, 0.798623, 1.20114, 1.60326", \
          "0.232928, 0.236432, 0.239869, 0.247513, 0.254815, 0.270752, 0.286463, 0.321762, 0.356882, 0.436136, 0.515137, 0.693497, 0.871678, 1.27445, 1.67674", \
          "0.360472, 0.365278, 0.369958, 0.380289, 0.390244, 0.411655, 0.431823, 0.474323, 0.513724, 0.595801, 0.674948, 0.853495, 1.03176, 1.43488, 1.83746", \
          "0.476546, 0.482836, 0.488998, 0.502417, 0.515265, 0.54257, 0.567924, 0.620175, 0.667578, 0.764111, 0.851403, 1.03278, 1.21137, 1.61474, 2.01755", \
          "0.575529, 0.583234, 0.59079, 0.607217, 0.622908, 0.656005, 0.686488, 0.748574, 0.803953, 0.9145, 1.0126, 1.20992, 1.39033, 1.79434, 2.19735" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0662865, 0.0704186, 0.0745451, 0.0838657, 0.0931695, 0.114159, 0.135079, 0.182294, 0.229394, 0.335911, 0.4423, 0.682881, 0.923441, 1.46785, 2.01198", \
          "0.0662988, 0.0704286, 0.0745477, 0.083874, 0.0931722, 0.114163, 0.135078, 0.182301, 0.229396, 0.335914, 0.442307, 0.682879, 0.923442, 1.46789, 2.012", \
          "0.0663151, 0.0704354, 0.0745635, 0.0838826, 0.0931757, 0.114167, 0.135082, 0.182302, 0.229396, 0.33592, 0.442306, 0.682883, 0.923445, 1.46786, 2.01204", \
          "0.0663341, 0.0704602, 0.0745723, 0.0838925, 0.0931803, 0.114174, 0.135076, 0.182307, 0.229394, 0.335908, 0.442311, 0.682883, 0.923435, 1.46786, 2.01205", \
          "0.0664693, 0.0705794, 0.0746866, 0.083965, 0.0932443, 0.114195, 0.1351, 0.182314, 0.229409, 0.335935, 0.442317, 0.682863, 0.923452, 1.46788, 2.01199", \
          "0.0755124, 0.0792281, 0.0829277, 0.0913573, 0.0998645, 0.119294, 0.138923, 0.18403, 0.229852, 0.33596, 0.442305, 0.682906, 0.923445, 1.4679, 2.01208", \
          "0.108495, 0.112786, 0.11708, 0.1265, 0.135663, 0.155583, 0.174649, 0.215592, 0.255999, 0.351628, 0.450937, 0.68385, 0.923459, 1.46789, 2.01209", \
          "0.145763, 0.15078, 0.155624, 0.166329, 0.176636, 0.198771, 0.219631, 0.263985, 0.305677, 0.394883, 0.485633, 0.70339, 0.931575, 1.4679, 2.01213", \
          "0.182351, 0.188009, 0.193454, 0.205506, 0.21693, 0.241283, 0.264072, 0.311535, 0.355518, 0.44839, 0.536161, 0.739632, 0.956715, 1.47452, 2.01207" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0338071, 0.0350981, 0.03637, 0.0391813, 0.0419165, 0.0479226, 0.0537366, 0.0665011, 0.0789455, 0.10658, 0.133838, 0.194989, 0.255855, 0.39323, 0.530336", \
          "0.0363346, 0.0376287, 0.0388968, 0.0417096, 0.0444463, 0.0504485, 0.0562643, 0.0690295, 0.081472, 0.109108, 0.136368, 0.197519, 0.258387, 0.395763, 0.53287", \
          "0.0418286, 0.0431214, 0.044395, 0.0472067, 0.0499474, 0.0559553, 0.061774, 0.0745458, 0.0869926, 0.114635, 0.141902, 0.203059, 0.263926, 0.401302, 0.538407", \
          "0.0535242, 0.0547792, 0.0560182, 0.0587787, 0.0614868, 0.0674672, 0.0732828, 0.0860803, 0.0985515, 0.126232, 0.153516, 0.214698, 0.275575, 0.412962, 0.550073", \
          "0.0761045, 0.0776303, 0.0791187, 0.0823692, 0.085484, 0.092151, 0.0984284, 0.111696, 0.1242, 0.152005, 0.179379, 0.240667, 0.301603, 0.439059, 0.576183", \
          "0.112392, 0.11457, 0.116691, 0.121273, 0.125607, 0.134747, 0.14315, 0.160355, 0.175913, 0.20776, 0.236881, 0.298849, 0.360134, 0.497834, 0.635076", \
          "0.162834, 0.166245, 0.169561, 0.17677, 0.183567, 0.197853, 0.210853, 0.23708, 0.260124, 0.305067, 0.343876, 0.420118, 0.488115, 0.629096, 0.767207", \
          "0.197113, 0.201719, 0.206164, 0.215847, 0.225009, 0.244151, 0.261621, 0.296588, 0.327174, 0.386151, 0.436114, 0.530841, 0.611617, 0.770935, 0.914301", \
          "0.218786, 0.224436, 0.229926, 0.241815, 0.253077, 0.276647, 0.298029, 0.340893, 0.378207, 0.449841, 0.510143, 0.622946, 0.717001, 0.896474, 1.05336" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0256787, 0.0270646, 0.028441, 0.0315691, 0.0346677, 0.0416168, 0.048541, 0.0641726, 0.0797688, 0.115113, 0.150508, 0.230711, 0.31095, 0.49298, 0.674846", \
          "0.0256257, 0.0270167, 0.0283839, 0.0315137, 0.0346221, 0.0415948, 0.0485115, 0.0641424, 0.0797438, 0.115106, 0.1505, 0.230714, 0.310965, 0.492981, 0.67484", \
          "0.0254585, 0.0268687, 0.0282507, 0.0314119, 0.0345305, 0.0415299, 0.0484724, 0.0641144, 0.0797333, 0.115105, 0.15051, 0.230737, 0.311059, 0.492903, 0.674807", \
          "0.0257163, 0.027065, 0.0284063, 0.0314426, 0.0344835, 0.0413753, 0.0482755, 0.0640097, 0.0796813, 0.115078, 0.150467, 0.230748, 0.311072, 0.49296, 0.674821", \
          "0.0320011, 0.0332872, 0.0346003, 0.0374635, 0.0402862, 0.0464074, 0.0525187, 0.0669001, 0.0816449, 0.115769, 0.150574, 0.230677, 0.311075, 0.492843, 0.674878", \
          "0.0480601, 0.049597, 0.0511302, 0.0544716, 0.0576693, 0.064643, 0.0712513, 0.0855507, 0.0992099, 0.129279, 0.16051, 0.235141, 0.312686, 0.493042, 0.674819", \
          "0.0807186, 0.082943, 0.0850642, 0.089769, 0.0941875, 0.103505, 0.112031, 0.129606, 0.145532, 0.178447, 0.209189, 0.275579, 0.342602, 0.507115, 0.680416", \
          "0.113564, 0.116387, 0.119204, 0.125166, 0.130843, 0.142619, 0.153281, 0.174811, 0.193793, 0.23162, 0.265316, 0.335245, 0.401449, 0.550003, 0.710355", \
          "0.144182, 0.147577, 0.15092, 0.15808, 0.164813, 0.178811, 0.191372, 0.21657, 0.23836, 0.281165, 0.318433, 0.393157, 0.461836, 0.609964, 0.757468" \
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0749582, 0.0782023, 0.0814179, 0.0886404, 0.0957847, 0.111758, 0.127542, 0.162891, 0.197956, 0.276973, 0.355714, 0.533575, 0.711321, 1.11349, 1.51542", \
          "0.0759445, 0.0792075, 0.0824557, 0.0897347, 0.0969418, 0.113054, 0.128958, 0.164533, 0.199757, 0.279, 0.357871, 0.535885, 0.713709, 1.11596, 1.51794", \
          "0.080045, 0.0833138, 0.0865669, 0.0938652, 0.101091, 0.117281, 0.133284, 0.169083, 0.2045, 0.284066, 0.363154, 0.54145, 0.719429, 1.12185, 1.52391", \
          "0.0926296, 0.0958502, 0.0990554, 0.106283, 0.113456, 0.129567, 0.145539, 0.181364, 0.216882, 0.296728, 0.376063, 0.554754, 0.732981, 1.13571, 1.53794", \
          "0.124866, 0.128009, 0.131145, 0.138244, 0.145308, 0.161228, 0.177042, 0.212617, 0.247994, 0.327741, 0.407135, 0.586102, 0.764591, 1.16776, 1.57023", \
          "0.194844, 0.198885, 0.202835, 0.211393, 0.219517, 0.236598, 0.252134, 0.287119, 0.322179, 0.401444, 0.480544, 0.659247, 0.83773, 1.24113, 1.64388", \
          "0.309583, 0.315954, 0.322163, 0.335518, 0.348217, 0.374689, 0.398812, 0.447268, 0.489712, 0.572415, 0.650846, 0.828635, 1.00659, 1.40943, 1.81204", \
          "0.410148, 0.418535, 0.426649, 0.444343, 0.460998, 0.495909, 0.527591, 0.591022, 0.646314, 0.75291, 0.843293, 1.02225, 1.19953, 1.60152, 2.00365", \
          "0.495933, 0.506008, 0.515789, 0.537056, 0.557085, 0.599063, 0.637245, 0.713432, 0.779778, 0.907212, 1.01469, 1.21666, 1.39373, 1.79472, 2.19632" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0661643, 0.0703107, 0.0744485, 0.0837928, 0.0931178, 0.114129, 0.135064, 0.182298, 0.229399, 0.335918, 0.442288, 0.682863, 0.923443, 1.46786, 2.01421", \
          "0.0661348, 0.0702857, 0.0744254, 0.0837796, 0.0931022, 0.114131, 0.135063, 0.182294, 0.229395, 0.335923, 0.442291, 0.682874, 0.923444, 1.46785, 2.0143", \
          "0.0660572, 0.0702186, 0.0743664, 0.0837346, 0.0930697, 0.114112, 0.135052, 0.182292, 0.229393, 0.335914, 0.442298, 0.68287, 0.923433, 1.46789, 2.01424", \
          "0.0657555, 0.0699517, 0.0741422, 0.0835648, 0.0929503, 0.114053, 0.135031, 0.182298, 0.229396, 0.335927, 0.442309, 0.682881, 0.923433, 1.46788, 2.01431", \
          "0.0670888, 0.0709403, 0.0748149, 0.083664, 0.0926438, 0.113294, 0.134547, 0.182195, 0.229381, 0.335925, 0.442316, 0.682885, 0.92345, 1.46788, 2.0143", \
          "0.0918484, 0.095593, 0.0992313, 0.105963, 0.112931, 0.12945, 0.146765, 0.188151, 0.231713, 0.335578, 0.44231, 0.682884, 0.923428, 1.46787, 2.01432", \
          "0.143134, 0.148199, 0.152994, 0.1634, 0.173174, 0.193428, 0.211824, 0.249212, 0.282617, 0.366617, 0.458744, 0.684501, 0.923442, 1.46795, 2.01433", \
          "0.193099, 0.199524, 0.205745, 0.218882, 0.231147, 0.256264, 0.278695, 0.323388, 0.362751, 0.440344, 0.518179, 0.717239, 0.935916, 1.46798, 2.0144", \
          "0.236723, 0.244549, 0.251973, 0.267811, 0.282421, 0.312211, 0.338597, 0.390437, 0.435286, 0.522794, 0.598921, 0.776096, 0.976266, 1.47648, 2.01443" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0130737, 0.0137138, 0.0143477, 0.0157548, 0.0171445, 0.0202454, 0.0233168, 0.0302163, 0.0370878, 0.0526177, 0.0681219, 0.103198, 0.138279, 0.217697, 0.29709", \
          "0.015548, 0.0162047, 0.0168555, 0.0183028, 0.0197181, 0.0228659, 0.0259661, 0.0329036, 0.0397954, 0.0553537, 0.0708757, 0.105967, 0.141058, 0.22048, 0.299876", \
          "0.0213555, 0.0220212, 0.0226809, 0.0241493, 0.0255921, 0.0287942, 0.0319303, 0.038923, 0.0458441, 0.0614423, 0.0769896, 0.112114, 0.147215, 0.226657, 0.306056", \
          "0.0307917, 0.0319336, 0.0330202, 0.0353083, 0.0374019, 0.0416153, 0.0453075, 0.0525278, 0.0594712, 0.0751153, 0.0906544, 0.125794, 0.160921, 0.240383, 0.319795", \
          "0.0436365, 0.0454785, 0.047231, 0.0509262, 0.0543067, 0.0611034, 0.0670369, 0.0784439, 0.0880577, 0.106086, 0.121667, 0.156774, 0.19182, 0.271247, 0.350654", \
          "0.0591877, 0.0621995, 0.0650619, 0.0710811, 0.0765821, 0.0876151, 0.0972268, 0.115634, 0.131049, 0.159692, 0.183194, 0.226335, 0.262144, 0.341259, 0.420494", \
          "0.0717762, 0.0768516, 0.08164, 0.0917162, 0.100876, 0.119151, 0.134976, 0.165081, 0.190139, 0.236351, 0.273948, 0.342238, 0.397486, 0.497831, 0.579798", \
          "0.0706582, 0.0776224, 0.0842275, 0.0980525, 0.110617, 0.135626, 0.157217, 0.198114, 0.231973, 0.294056, 0.34429, 0.435013, 0.507928, 0.639539, 0.745568", \
          "0.061422, 0.070019, 0.078169, 0.095251, 0.110791, 0.141716, 0.168386, 0.218808, 0.26043, 0.336448, 0.3977, 0.507848, 0.596034, 0.754467, 0.881581" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0111062, 0.0120045, 0.012898, 0.0149324, 0.0169284, 0.0214107, 0.0257759, 0.0353001, 0.0445538, 0.0651642, 0.0856425, 0.13194, 0.17829, 0.283193, 0.388046", \
          "0.0111079, 0.0120082, 0.0129157, 0.0149332, 0.016934, 0.0214171, 0.0257804, 0.0353028, 0.0445541, 0.0651707, 0.0856411, 0.13189, 0.178228, 0.283143, 0.387772", \
          "0.0121586, 0.0129127, 0.0136774, 0.0154519, 0.0172867, 0.0215109, 0.0257842, 0.0353072, 0.0445588, 0.0651691, 0.0856421, 0.131878, 0.178287, 0.28321, 0.387955", \
          "0.020015, 0.0205392, 0.0210524, 0.0222592, 0.0232604, 0.0261756, 0.0294714, 0.0373877, 0.0456376, 0.0652358, 0.0856362, 0.131879, 0.178202, 0.283164, 0.387973", \
          "0.0360505, 0.036656, 0.0372618, 0.0386726, 0.0400667, 0.0431828, 0.0461789, 0.0525004, 0.0583319, 0.0735331, 0.0905819, 0.132917, 0.17829, 0.283172, 0.387991", \
          "0.0644676, 0.0652494, 0.0660304, 0.0678866, 0.0697318, 0.0738687, 0.0778533, 0.0863717, 0.0942096, 0.110009, 0.123869, 0.15567, 0.192588, 0.286573, 0.38805", \
          "0.117071, 0.118107, 0.119194, 0.12169, 0.124233, 0.129984, 0.135589, 0.147572, 0.158674, 0.181063, 0.200794, 0.238995, 0.271808, 0.342362, 0.424285", \
          "0.16843, 0.1697, 0.171044, 0.174138, 0.177337, 0.184593, 0.191647, 0.206691, 0.220557, 0.248487, 0.273076, 0.320738, 0.361572, 0.439378, 0.507459", \
          "0.214979, 0.216548, 0.218141, 0.221893, 0.225664, 0.234311, 0.24266, 0.26039, 0.276584, 0.309317, 0.337903, 0.39341, 0.440546, 0.530805, 0.606672" \
          );
        }
      }
    }
  }
}
