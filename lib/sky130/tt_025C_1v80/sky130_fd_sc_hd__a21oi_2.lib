/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_025C_1v80: written by `graze liberty sky130 tt_025C_1v80 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_025C_1v80") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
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
      capacitance : 0.00466603;
      rise_capacitance : 0.00464718;
      fall_capacitance : 0.00468488;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00504418;
      rise_capacitance : 0.00503551;
      fall_capacitance : 0.00505285;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00482057;
      rise_capacitance : 0.00482066;
      fall_capacitance : 0.00482048;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0639616, 0.0666302, 0.0692595, 0.0751196, 0.0808668, 0.0936605, 0.106268, 0.134489, 0.162504, 0.225664, 0.288584, 0.430988, 0.573232, 0.894972, 1.21714", \
          "0.0652296, 0.0679463, 0.0706312, 0.0766158, 0.0824871, 0.0955274, 0.108326, 0.136841, 0.165045, 0.228451, 0.291506, 0.434065, 0.576372, 0.898204, 1.22038", \
          "0.0699912, 0.0726725, 0.075332, 0.0812959, 0.0871826, 0.100318, 0.11326, 0.142096, 0.17055, 0.234332, 0.297609, 0.440443, 0.582885, 0.904888, 1.22716", \
          "0.0835983, 0.086192, 0.0887713, 0.0945722, 0.100329, 0.113272, 0.126115, 0.154948, 0.183535, 0.247666, 0.31123, 0.454498, 0.5972, 0.919488, 1.24189", \
          "0.113517, 0.116177, 0.118781, 0.124574, 0.130254, 0.14298, 0.155614, 0.184091, 0.21247, 0.276465, 0.340128, 0.483773, 0.626782, 0.949533, 1.2722", \
          "0.140724, 0.143889, 0.146981, 0.153769, 0.160302, 0.174424, 0.187576, 0.216042, 0.244279, 0.30806, 0.371594, 0.515175, 0.658323, 0.981329, 1.30421", \
          "0.164125, 0.167721, 0.171218, 0.178848, 0.186125, 0.201688, 0.216322, 0.247207, 0.275725, 0.339427, 0.402888, 0.546384, 0.689515, 1.01266, 1.33565", \
          "0.208153, 0.212784, 0.217262, 0.226928, 0.23603, 0.255122, 0.272673, 0.308803, 0.341783, 0.409855, 0.473427, 0.61689, 0.760008, 1.08334, 1.40647", \
          "0.244295, 0.249915, 0.255338, 0.267, 0.277924, 0.30062, 0.321207, 0.362756, 0.399906, 0.47508, 0.543152, 0.687325, 0.830484, 1.15385, 1.47721", \
          "0.310714, 0.318269, 0.325557, 0.341179, 0.355768, 0.385891, 0.41295, 0.466571, 0.513215, 0.604313, 0.684002, 0.843999, 0.989531, 1.31327, 1.63682", \
          "0.366905, 0.376043, 0.38484, 0.403714, 0.421319, 0.457681, 0.490267, 0.554645, 0.6102, 0.716904, 0.808087, 0.986601, 1.14471, 1.47267, 1.79651" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0410826, 0.0443837, 0.0476895, 0.0551638, 0.0626367, 0.0795568, 0.096448, 0.134676, 0.172858, 0.259239, 0.345491, 0.540845, 0.73606, 1.17785, 1.62016", \
          "0.0411383, 0.0444369, 0.0477289, 0.0551988, 0.0626543, 0.0795626, 0.096463, 0.134674, 0.17286, 0.259249, 0.3455, 0.540877, 0.73611, 1.17778, 1.62017", \
          "0.0412381, 0.0445163, 0.0477997, 0.0552418, 0.0626978, 0.0795833, 0.0964719, 0.134681, 0.172846, 0.259259, 0.345491, 0.540844, 0.736078, 1.17781, 1.6201", \
          "0.0413674, 0.0446321, 0.0479073, 0.0553306, 0.0627605, 0.07962, 0.0964905, 0.134683, 0.172864, 0.259263, 0.345478, 0.540852, 0.736079, 1.17783, 1.62019", \
          "0.0445616, 0.0475467, 0.0505552, 0.0574661, 0.0644264, 0.0804723, 0.0969385, 0.134794, 0.172875, 0.259254, 0.345507, 0.540879, 0.736095, 1.17786, 1.62015", \
          "0.053197, 0.0562287, 0.0590716, 0.0653602, 0.0717412, 0.0866569, 0.101988, 0.137672, 0.174217, 0.259335, 0.345522, 0.540897, 0.736115, 1.17783, 1.62022", \
          "0.0610892, 0.0642164, 0.0673282, 0.0742522, 0.0811051, 0.0959278, 0.110171, 0.144012, 0.179134, 0.261316, 0.345717, 0.54091, 0.736125, 1.17789, 1.6202", \
          "0.0795708, 0.0829738, 0.0863722, 0.093847, 0.101126, 0.117023, 0.132377, 0.165822, 0.197668, 0.274007, 0.353969, 0.542231, 0.736164, 1.17785, 1.62019", \
          "0.0979353, 0.101657, 0.105323, 0.113376, 0.121172, 0.138066, 0.15417, 0.188714, 0.221711, 0.293865, 0.369411, 0.550418, 0.738865, 1.17784, 1.62026", \
          "0.137274, 0.141679, 0.145983, 0.155378, 0.164463, 0.183775, 0.201792, 0.239554, 0.274729, 0.349606, 0.421368, 0.586383, 0.762978, 1.18373, 1.62032", \
          "0.174239, 0.1791, 0.183894, 0.194417, 0.204581, 0.22606, 0.246083, 0.287416, 0.325201, 0.403998, 0.477896, 0.638302, 0.803583, 1.20596, 1.62929" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0243395, 0.0254408, 0.0265228, 0.0289108, 0.0312261, 0.0362939, 0.0411875, 0.0518964, 0.0623133, 0.0853927, 0.108105, 0.159084, 0.209749, 0.324022, 0.438242", \
          "0.0262541, 0.0273519, 0.0284338, 0.0308191, 0.0331338, 0.0381995, 0.0430908, 0.0538055, 0.0642238, 0.0873033, 0.11002, 0.161002, 0.211668, 0.325941, 0.440168", \
          "0.0310064, 0.0320868, 0.0331492, 0.0355078, 0.0378079, 0.0428592, 0.0477469, 0.0584683, 0.0688963, 0.0919935, 0.114717, 0.165709, 0.216387, 0.330665, 0.444893", \
          "0.0426204, 0.0437349, 0.0448167, 0.0471535, 0.0493226, 0.0541245, 0.0588902, 0.0695073, 0.0799192, 0.10304, 0.125783, 0.176802, 0.227482, 0.34178, 0.456012", \
          "0.0595304, 0.0611606, 0.0627406, 0.0661739, 0.0694047, 0.0761661, 0.0823451, 0.094801, 0.105813, 0.128672, 0.151355, 0.202354, 0.253029, 0.367317, 0.48155", \
          "0.0709538, 0.0730262, 0.0750326, 0.0793765, 0.0834806, 0.0920953, 0.0999698, 0.115858, 0.129874, 0.15723, 0.180758, 0.231502, 0.28214, 0.396363, 0.510567", \
          "0.0784941, 0.0809243, 0.0832893, 0.0884009, 0.0932375, 0.103394, 0.112681, 0.131446, 0.147982, 0.18022, 0.20782, 0.260964, 0.311413, 0.425534, 0.539668", \
          "0.0879739, 0.0910674, 0.0940749, 0.100621, 0.106812, 0.119831, 0.131788, 0.155913, 0.177213, 0.218652, 0.254024, 0.321219, 0.377729, 0.491858, 0.605764", \
          "0.0914692, 0.0951086, 0.0986609, 0.106378, 0.113684, 0.129065, 0.143195, 0.171817, 0.197058, 0.246206, 0.288111, 0.367529, 0.433982, 0.558723, 0.672202", \
          "0.0878505, 0.0925035, 0.0970335, 0.106889, 0.116243, 0.135998, 0.154187, 0.191037, 0.223653, 0.287197, 0.341315, 0.443758, 0.529153, 0.688242, 0.820353", \
          "0.07534, 0.080742, 0.08611, 0.097692, 0.108716, 0.132049, 0.153535, 0.197168, 0.235802, 0.311238, 0.375558, 0.497287, 0.59858, 0.786758, 0.942355" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0228656, 0.0240196, 0.0251916, 0.0277912, 0.03037, 0.0361902, 0.0419847, 0.0550453, 0.0680866, 0.0976909, 0.127289, 0.194558, 0.261901, 0.414432, 0.567119", \
          "0.0226602, 0.0238309, 0.0250079, 0.0276239, 0.0302239, 0.0360801, 0.0418867, 0.0549838, 0.0680343, 0.0976647, 0.127363, 0.194542, 0.261917, 0.414391, 0.567135", \
          "0.0218897, 0.0230809, 0.0243413, 0.0270889, 0.029794, 0.035794, 0.0416897, 0.0548553, 0.0680076, 0.0976441, 0.127334, 0.194583, 0.261916, 0.414448, 0.567146", \
          "0.0249994, 0.0259623, 0.0269201, 0.0291847, 0.0314661, 0.0367911, 0.042185, 0.0548123, 0.0677162, 0.0975636, 0.127297, 0.194568, 0.261941, 0.414472, 0.567129", \
          "0.0361598, 0.0374834, 0.0387452, 0.0415028, 0.0440844, 0.0495448, 0.0546066, 0.0647405, 0.0754369, 0.101348, 0.128809, 0.194571, 0.262039, 0.414416, 0.566811", \
          "0.0470864, 0.0486895, 0.05024, 0.0535789, 0.0567083, 0.0632485, 0.0692155, 0.0813763, 0.0923229, 0.115039, 0.139285, 0.199041, 0.262894, 0.414503, 0.567162", \
          "0.0568823, 0.0587549, 0.0605755, 0.0644649, 0.0681074, 0.0756211, 0.0824709, 0.0962274, 0.108454, 0.133047, 0.1552, 0.209681, 0.269573, 0.415083, 0.566835", \
          "0.0762643, 0.0787038, 0.081042, 0.0860353, 0.0906656, 0.100268, 0.108867, 0.125976, 0.14095, 0.170246, 0.19589, 0.246962, 0.298622, 0.42935, 0.571588", \
          "0.0931807, 0.0961021, 0.0988954, 0.104877, 0.110432, 0.121817, 0.132014, 0.152143, 0.169536, 0.203291, 0.232272, 0.288877, 0.33887, 0.457325, 0.589509", \
          "0.126331, 0.130124, 0.133841, 0.141683, 0.14902, 0.163967, 0.177258, 0.203327, 0.225713, 0.268367, 0.3043, 0.37293, 0.431737, 0.547089, 0.66108", \
          "0.15526, 0.159892, 0.164353, 0.173815, 0.182586, 0.200617, 0.216601, 0.247828, 0.274551, 0.325027, 0.367268, 0.446622, 0.513689, 0.642687, 0.755579" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0843576, 0.0868665, 0.0893604, 0.0949811, 0.100562, 0.113111, 0.12558, 0.15365, 0.181607, 0.244728, 0.307657, 0.450091, 0.592353, 0.914138, 1.23631", \
          "0.086234, 0.0887706, 0.0912948, 0.0969767, 0.102599, 0.115241, 0.127775, 0.155943, 0.183966, 0.247172, 0.310139, 0.452628, 0.594915, 0.916728, 1.23892", \
          "0.0916521, 0.0942072, 0.0967515, 0.102476, 0.108157, 0.12089, 0.133512, 0.161839, 0.189969, 0.253333, 0.316401, 0.458998, 0.601347, 0.923226, 1.24544", \
          "0.105633, 0.108182, 0.110716, 0.11643, 0.122091, 0.134827, 0.147467, 0.175873, 0.204104, 0.267659, 0.330861, 0.473654, 0.616104, 0.938122, 1.2604", \
          "0.136212, 0.138744, 0.141262, 0.146934, 0.152568, 0.165232, 0.177818, 0.206144, 0.234335, 0.297903, 0.361192, 0.504181, 0.64678, 0.968999, 1.29139", \
          "0.167318, 0.170116, 0.172878, 0.17902, 0.184868, 0.197652, 0.210242, 0.238528, 0.266685, 0.330201, 0.393447, 0.536471, 0.679143, 1.00149, 1.32399", \
          "0.194087, 0.197153, 0.200186, 0.206883, 0.213406, 0.227629, 0.241281, 0.27024, 0.298417, 0.361939, 0.425192, 0.568224, 0.710917, 1.03335, 1.3559", \
          "0.246205, 0.249936, 0.253603, 0.261684, 0.269469, 0.286267, 0.302152, 0.335764, 0.367136, 0.432902, 0.49626, 0.639386, 0.782206, 1.10486, 1.42754", \
          "0.290282, 0.294694, 0.299026, 0.308526, 0.317626, 0.337096, 0.355309, 0.393275, 0.428187, 0.500401, 0.566728, 0.710183, 0.853081, 1.17594, 1.49879", \
          "0.372374, 0.378219, 0.383945, 0.396475, 0.40839, 0.433721, 0.457145, 0.505071, 0.548033, 0.634309, 0.711352, 0.868188, 1.01263, 1.33599, 1.65919", \
          "0.441203, 0.44826, 0.455189, 0.47027, 0.484654, 0.515136, 0.543262, 0.60044, 0.651242, 0.751422, 0.838984, 1.01323, 1.16916, 1.49573, 1.81927" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0564787, 0.0598255, 0.0631677, 0.0707398, 0.0782709, 0.0953078, 0.112303, 0.150688, 0.18899, 0.275589, 0.361973, 0.557551, 0.752988, 1.19496, 1.6374", \
          "0.0564924, 0.0598406, 0.0631794, 0.0707476, 0.0782844, 0.0953127, 0.112312, 0.150688, 0.188984, 0.275594, 0.361971, 0.557587, 0.752973, 1.19498, 1.6374", \
          "0.0565138, 0.0598508, 0.0632003, 0.0707579, 0.0782938, 0.0953217, 0.112314, 0.15069, 0.188982, 0.275576, 0.36198, 0.557565, 0.752944, 1.19497, 1.63744", \
          "0.0565375, 0.0598862, 0.0632234, 0.0707759, 0.0783077, 0.0953237, 0.112319, 0.150693, 0.188993, 0.275594, 0.361987, 0.557567, 0.752962, 1.19491, 1.63748", \
          "0.0575804, 0.0607737, 0.0639816, 0.0713384, 0.0787357, 0.0955667, 0.112449, 0.150721, 0.189001, 0.275604, 0.361988, 0.557603, 0.752989, 1.19497, 1.63749", \
          "0.0640761, 0.0670707, 0.0700716, 0.0769165, 0.0838208, 0.0996209, 0.115581, 0.152235, 0.189454, 0.275633, 0.362004, 0.557582, 0.752957, 1.19499, 1.6375", \
          "0.0722199, 0.0753633, 0.078485, 0.0854021, 0.092019, 0.106895, 0.122088, 0.157329, 0.193329, 0.276745, 0.362075, 0.55761, 0.753009, 1.195, 1.63749", \
          "0.0901108, 0.0934972, 0.0967982, 0.104238, 0.111465, 0.127387, 0.142758, 0.176154, 0.209276, 0.287637, 0.368744, 0.558429, 0.752974, 1.19496, 1.63742", \
          "0.108198, 0.111889, 0.115459, 0.123328, 0.131066, 0.147773, 0.163853, 0.198537, 0.231842, 0.305545, 0.382722, 0.565709, 0.755134, 1.19499, 1.6374", \
          "0.14772, 0.151948, 0.156106, 0.165262, 0.174054, 0.192864, 0.21067, 0.248353, 0.283566, 0.359084, 0.431258, 0.599306, 0.77751, 1.20019, 1.63749", \
          "0.18431, 0.18915, 0.193868, 0.204239, 0.214122, 0.235215, 0.254829, 0.295839, 0.333612, 0.412707, 0.48716, 0.648884, 0.816461, 1.22125, 1.64588" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0288942, 0.0299923, 0.0310711, 0.0334546, 0.0357644, 0.0408231, 0.0457113, 0.0564159, 0.0668307, 0.0899096, 0.112622, 0.1636, 0.214268, 0.328539, 0.442763", \
          "0.0310912, 0.0321895, 0.0332668, 0.0356489, 0.0379603, 0.0430203, 0.0479061, 0.0586117, 0.0690288, 0.0921072, 0.114822, 0.165802, 0.216469, 0.330742, 0.444969", \
          "0.0356396, 0.0367339, 0.0378078, 0.0401841, 0.0424945, 0.0475531, 0.0524476, 0.0631572, 0.0735823, 0.0966696, 0.119389, 0.170377, 0.221048, 0.335326, 0.449551", \
          "0.0453056, 0.0464297, 0.0475283, 0.0499215, 0.0521978, 0.0571907, 0.06206, 0.0727709, 0.0832226, 0.106356, 0.129113, 0.180134, 0.230827, 0.345122, 0.459356", \
          "0.061474, 0.062874, 0.0642408, 0.0672005, 0.0700247, 0.0760371, 0.0816689, 0.0935145, 0.104568, 0.12801, 0.150896, 0.202053, 0.252796, 0.36716, 0.48143", \
          "0.0738014, 0.0755447, 0.0772403, 0.0809103, 0.0843948, 0.0917317, 0.0985003, 0.112407, 0.125036, 0.151055, 0.175022, 0.226601, 0.277524, 0.392031, 0.506365", \
          "0.0824434, 0.0844922, 0.0864752, 0.0908071, 0.0949069, 0.103533, 0.111459, 0.127564, 0.141951, 0.170869, 0.19691, 0.250785, 0.301991, 0.41679, 0.53121", \
          "0.094328, 0.0969717, 0.0995574, 0.105154, 0.110463, 0.121646, 0.131894, 0.152618, 0.170953, 0.206897, 0.238057, 0.29985, 0.355436, 0.472139, 0.587046", \
          "0.0999411, 0.103109, 0.106199, 0.112897, 0.119243, 0.132626, 0.144884, 0.169685, 0.191533, 0.234131, 0.270594, 0.340957, 0.402254, 0.526373, 0.64224", \
          "0.100253, 0.104412, 0.108459, 0.117255, 0.125606, 0.143209, 0.159354, 0.191972, 0.220671, 0.276375, 0.323682, 0.41321, 0.488448, 0.633147, 0.761188", \
          "0.090905, 0.095881, 0.100731, 0.111297, 0.121326, 0.142495, 0.161916, 0.201146, 0.235687, 0.30264, 0.359372, 0.466152, 0.554959, 0.721584, 0.863883" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.022703, 0.0238773, 0.0250472, 0.0276541, 0.0302333, 0.0360755, 0.0418867, 0.0549816, 0.0680722, 0.0976925, 0.127356, 0.194576, 0.262011, 0.414344, 0.567131", \
          "0.0226404, 0.0238119, 0.0249744, 0.0275976, 0.0301971, 0.0360457, 0.0418386, 0.05494, 0.0680168, 0.0976798, 0.12733, 0.194552, 0.261918, 0.414454, 0.566996", \
          "0.0223493, 0.0235489, 0.0247332, 0.0273921, 0.0300319, 0.0359035, 0.0417691, 0.0548945, 0.0679826, 0.0976595, 0.127355, 0.194683, 0.262012, 0.414445, 0.567117", \
          "0.0237054, 0.0247761, 0.0258675, 0.0283249, 0.0307986, 0.0364452, 0.0420781, 0.0549188, 0.0679107, 0.0976068, 0.12735, 0.194655, 0.261898, 0.414447, 0.56679", \
          "0.0315569, 0.0326285, 0.0337412, 0.0361613, 0.0385269, 0.0437921, 0.0489539, 0.0603448, 0.0721774, 0.0999303, 0.12849, 0.194619, 0.262048, 0.414478, 0.567162", \
          "0.040602, 0.0418278, 0.0430475, 0.0457079, 0.0482642, 0.0538798, 0.059266, 0.0710279, 0.0824016, 0.107773, 0.134384, 0.1976, 0.262963, 0.414506, 0.567173", \
          "0.0491187, 0.0505063, 0.0518599, 0.0548292, 0.0576599, 0.0638245, 0.0695641, 0.0819275, 0.0937154, 0.119235, 0.144121, 0.203787, 0.266903, 0.415119, 0.567152", \
          "0.0665937, 0.0682951, 0.0699476, 0.0736182, 0.0770695, 0.0844614, 0.0913083, 0.105498, 0.11851, 0.145624, 0.171157, 0.22699, 0.284409, 0.424069, 0.570622", \
          "0.0823353, 0.0843446, 0.0863139, 0.0905882, 0.0946285, 0.103148, 0.111028, 0.127184, 0.14171, 0.171153, 0.198087, 0.255127, 0.310393, 0.441153, 0.581621", \
          "0.11422, 0.116787, 0.11933, 0.124815, 0.13, 0.140902, 0.150826, 0.170976, 0.18878, 0.223824, 0.254733, 0.317156, 0.374606, 0.499224, 0.625257", \
          "0.142793, 0.145909, 0.148908, 0.155465, 0.161584, 0.174553, 0.186402, 0.210049, 0.230822, 0.27134, 0.306162, 0.375034, 0.436483, 0.5646, 0.688438" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0605981, 0.0632126, 0.0658052, 0.0716295, 0.0773771, 0.0902287, 0.102918, 0.131314, 0.159471, 0.222844, 0.285898, 0.428477, 0.570811, 0.892677, 1.21489", \
          "0.0614788, 0.0641129, 0.0667202, 0.0725905, 0.0783861, 0.0913547, 0.104153, 0.132759, 0.161073, 0.224679, 0.287872, 0.43062, 0.573039, 0.894985, 1.21726", \
          "0.0654169, 0.0680433, 0.0706455, 0.0764957, 0.0822954, 0.095293, 0.10815, 0.136923, 0.165399, 0.229304, 0.292707, 0.435744, 0.578323, 0.90047, 1.22282", \
          "0.0774714, 0.0800331, 0.0825904, 0.0883513, 0.0940693, 0.106944, 0.119724, 0.14843, 0.176925, 0.240992, 0.304584, 0.447974, 0.590793, 0.91326, 1.23578", \
          "0.108551, 0.110858, 0.11322, 0.118701, 0.124247, 0.136856, 0.149442, 0.177835, 0.206124, 0.269952, 0.333487, 0.476984, 0.619978, 0.942805, 1.26557", \
          "0.139507, 0.142647, 0.145731, 0.152415, 0.158778, 0.17227, 0.184572, 0.212577, 0.24066, 0.304164, 0.367487, 0.510769, 0.653727, 0.976626, 1.29952", \
          "0.165557, 0.169266, 0.172875, 0.180747, 0.188226, 0.204035, 0.218569, 0.248081, 0.275811, 0.339018, 0.402148, 0.545146, 0.687966, 1.01077, 1.33369", \
          "0.214744, 0.219488, 0.224118, 0.234212, 0.24379, 0.264001, 0.282551, 0.320144, 0.3534, 0.418914, 0.481608, 0.62397, 0.766403, 1.08879, 1.41157", \
          "0.256431, 0.262024, 0.267463, 0.279346, 0.290629, 0.314483, 0.336391, 0.380717, 0.41986, 0.496296, 0.561912, 0.703623, 0.845659, 1.16751, 1.49002", \
          "0.337151, 0.344183, 0.351014, 0.366031, 0.380306, 0.410573, 0.438517, 0.495183, 0.545307, 0.642963, 0.726287, 0.885079, 1.02638, 1.34691, 1.66865", \
          "0.408298, 0.416367, 0.424278, 0.441567, 0.458139, 0.493309, 0.525889, 0.592351, 0.651324, 0.766478, 0.864764, 1.05122, 1.20771, 1.52777, 1.84863" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0563009, 0.0596673, 0.0630329, 0.0706316, 0.078198, 0.095274, 0.112287, 0.150683, 0.188989, 0.27558, 0.361969, 0.557563, 0.752985, 1.19497, 1.63739", \
          "0.0562509, 0.05963, 0.0629982, 0.0706088, 0.0781817, 0.0952656, 0.112285, 0.150683, 0.188991, 0.275588, 0.361978, 0.557591, 0.752981, 1.19495, 1.63741", \
          "0.0561166, 0.0595135, 0.0628969, 0.070533, 0.0781215, 0.0952349, 0.112262, 0.150679, 0.188993, 0.275585, 0.361983, 0.557571, 0.752991, 1.19493, 1.63736", \
          "0.0555265, 0.0589798, 0.0624192, 0.0701586, 0.0778318, 0.0950771, 0.11218, 0.150665, 0.188989, 0.275599, 0.361967, 0.557583, 0.752982, 1.19497, 1.63745", \
          "0.0613715, 0.0642585, 0.0671648, 0.0738471, 0.080629, 0.0963319, 0.112474, 0.150088, 0.188848, 0.275585, 0.361979, 0.557564, 0.752991, 1.19498, 1.6375", \
          "0.0758205, 0.0789891, 0.0814097, 0.0870275, 0.0928583, 0.106631, 0.120938, 0.154922, 0.190581, 0.275303, 0.361988, 0.557603, 0.753013, 1.19495, 1.6375", \
          "0.087081, 0.090547, 0.0938704, 0.101142, 0.108071, 0.121515, 0.134417, 0.165384, 0.198383, 0.277981, 0.36185, 0.557618, 0.752993, 1.19495, 1.63744", \
          "0.110848, 0.115019, 0.119029, 0.127583, 0.135678, 0.152657, 0.168156, 0.19943, 0.227857, 0.297921, 0.373788, 0.558597, 0.753039, 1.19497, 1.6375", \
          "0.131599, 0.136419, 0.141016, 0.150984, 0.160272, 0.179706, 0.197205, 0.232657, 0.264276, 0.328701, 0.397941, 0.570246, 0.755409, 1.195, 1.63755", \
          "0.170305, 0.176427, 0.182376, 0.195131, 0.207062, 0.231648, 0.25371, 0.29744, 0.335565, 0.410138, 0.474941, 0.624963, 0.790868, 1.20072, 1.63757", \
          "0.20243, 0.209702, 0.216677, 0.231708, 0.245796, 0.274888, 0.301032, 0.352574, 0.397083, 0.482705, 0.556138, 0.701565, 0.8522, 1.23266, 1.64663" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0114763, 0.0120351, 0.0125869, 0.0138155, 0.0150217, 0.0177128, 0.0203709, 0.0263362, 0.0322707, 0.0456737, 0.0590361, 0.0892943, 0.119522, 0.187902, 0.256367", \
          "0.0136749, 0.014249, 0.0148143, 0.0160754, 0.017308, 0.0200444, 0.022733, 0.0287399, 0.0346967, 0.0481352, 0.0615135, 0.0917889, 0.122021, 0.190414, 0.258885", \
          "0.0185339, 0.019238, 0.0199084, 0.0213212, 0.0225646, 0.0253336, 0.0280537, 0.034113, 0.0401066, 0.0535813, 0.0669801, 0.0972848, 0.127538, 0.195936, 0.264416", \
          "0.0248607, 0.0259668, 0.0270244, 0.0292604, 0.0313132, 0.03546, 0.0391122, 0.0462061, 0.0523019, 0.0657947, 0.0792049, 0.109517, 0.139784, 0.208209, 0.276689", \
          "0.0312547, 0.0330091, 0.0346809, 0.0382215, 0.0414729, 0.0480553, 0.0538349, 0.0650081, 0.0744645, 0.0922299, 0.107008, 0.137272, 0.167476, 0.235852, 0.304322", \
          "0.0337349, 0.0360323, 0.0382253, 0.0428817, 0.0471514, 0.0558064, 0.0634209, 0.0781335, 0.0905667, 0.113831, 0.133039, 0.168612, 0.198964, 0.267151, 0.335559", \
          "0.0338748, 0.0366295, 0.0392684, 0.0448398, 0.0499682, 0.0603614, 0.0695035, 0.0871795, 0.102118, 0.130029, 0.153016, 0.195403, 0.23013, 0.298686, 0.36699", \
          "0.0296615, 0.0332814, 0.0367371, 0.0440636, 0.0507897, 0.0644448, 0.0764542, 0.0996894, 0.119333, 0.156019, 0.186172, 0.241539, 0.286642, 0.369167, 0.438302", \
          "0.0218524, 0.0262105, 0.0303524, 0.0391443, 0.0472112, 0.0635847, 0.0779988, 0.10589, 0.129465, 0.173514, 0.2097, 0.276037, 0.329935, 0.428189, 0.508234", \
          "-0.0025801, 0.0030418, 0.0085018, 0.0199397, 0.0305227, 0.0519807, 0.0708925, 0.107519, 0.138496, 0.196397, 0.243949, 0.33102, 0.401592, 0.529694, 0.633551", \
          "-0.032331, -0.025601, -0.01915, -0.005524, 0.007106, 0.032721, 0.055349, 0.099254, 0.13643, 0.205931, 0.263038, 0.367575, 0.452228, 0.605614, 0.729609" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0101628, 0.0109599, 0.0117479, 0.0135147, 0.0152395, 0.019004, 0.0226442, 0.0306461, 0.0385019, 0.0561291, 0.0737076, 0.113474, 0.153301, 0.243359, 0.333462", \
          "0.010166, 0.0109641, 0.0117514, 0.013519, 0.0152392, 0.0190077, 0.0226475, 0.0306502, 0.0385041, 0.056133, 0.0737188, 0.113547, 0.153292, 0.24337, 0.333418", \
          "0.0121591, 0.0127423, 0.0133474, 0.014777, 0.0162293, 0.0195582, 0.0229174, 0.0306523, 0.0385038, 0.0561455, 0.0737171, 0.113505, 0.153339, 0.243351, 0.333294", \
          "0.0208695, 0.0213312, 0.0218181, 0.0228811, 0.0239594, 0.0261919, 0.0285187, 0.0345164, 0.0410109, 0.0569129, 0.0737773, 0.11347, 0.153332, 0.243356, 0.333442", \
          "0.0357842, 0.0364001, 0.0370178, 0.0384094, 0.0397707, 0.0427942, 0.0456603, 0.0517358, 0.0573199, 0.0691847, 0.0825974, 0.116893, 0.154159, 0.243382, 0.333477", \
          "0.049614, 0.0503705, 0.0511151, 0.0528292, 0.0545073, 0.0581651, 0.0616769, 0.069035, 0.0757947, 0.0893426, 0.101241, 0.129949, 0.162812, 0.245116, 0.333381", \
          "0.0618235, 0.0627019, 0.063567, 0.0655563, 0.067505, 0.0717675, 0.0758366, 0.0843542, 0.0920582, 0.107671, 0.121302, 0.148296, 0.177385, 0.252875, 0.335961", \
          "0.0861335, 0.0872354, 0.0883298, 0.0908004, 0.0932846, 0.0986938, 0.103831, 0.114553, 0.124277, 0.143694, 0.160633, 0.193539, 0.221594, 0.284896, 0.357846", \
          "0.107764, 0.10901, 0.110302, 0.113213, 0.116094, 0.122444, 0.128528, 0.141181, 0.152631, 0.175371, 0.195054, 0.233188, 0.265733, 0.327879, 0.392492", \
          "0.151204, 0.152745, 0.154413, 0.158099, 0.16177, 0.169868, 0.177631, 0.193936, 0.208649, 0.237702, 0.26286, 0.310897, 0.351616, 0.428723, 0.493846", \
          "0.190132, 0.192051, 0.193918, 0.198283, 0.202606, 0.212217, 0.221388, 0.240748, 0.258214, 0.292715, 0.322348, 0.378996, 0.42665, 0.516375, 0.591782" \
          );
        }
      }
    }
  }
}
