/* grazespan_sky130_fd_sc_hd__inv_1_tt_150C_1v80: written by `graze liberty sky130 tt_150C_1v80 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_150C_1v80") {
  /* model extrapolation: tt_150C_1v80 lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.8;
  operating_conditions ("tt_150C_1v80") {
    process : 1;
    temperature : 150;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_150C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__inv";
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
      capacitance : 0.00253144;
      rise_capacitance : 0.00253202;
      fall_capacitance : 0.00253086;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.0210855, 0.0231323, 0.0251395, 0.0293446, 0.0334692, 0.0421547, 0.0507369, 0.0689816, 0.0871373, 0.125945, 0.164697, 0.247562, 0.330475, 0.685249", \
          "0.0226926, 0.0247406, 0.026765, 0.0310213, 0.0351979, 0.0439987, 0.0526686, 0.0710294, 0.0892587, 0.128144, 0.16694, 0.249858, 0.332786, 0.687599", \
          "0.0276072, 0.0295817, 0.0315496, 0.0357369, 0.0398951, 0.0487042, 0.0574172, 0.0758898, 0.0942043, 0.133221, 0.172093, 0.255099, 0.338081, 0.692966", \
          "0.0383197, 0.0408644, 0.0432478, 0.0479243, 0.0519561, 0.0605609, 0.0691778, 0.0875749, 0.1059, 0.144991, 0.183934, 0.267059, 0.350108, 0.705117", \
          "0.0531648, 0.0569668, 0.0605336, 0.0675415, 0.0738837, 0.0858709, 0.0963563, 0.115578, 0.133668, 0.172532, 0.211398, 0.294503, 0.377585, 0.732699", \
          "0.0751611, 0.0805265, 0.0856051, 0.0957014, 0.104961, 0.12271, 0.138387, 0.167315, 0.192032, 0.236595, 0.275328, 0.357871, 0.440676, 0.795471", \
          "0.0944818, 0.100951, 0.107094, 0.119337, 0.130628, 0.152468, 0.171979, 0.208435, 0.239884, 0.296774, 0.344652, 0.430868, 0.513205, 0.867101", \
          "0.111279, 0.11862, 0.12558, 0.139468, 0.152291, 0.17715, 0.199477, 0.241525, 0.278122, 0.344869, 0.40126, 0.5017, 0.58646, 0.939272", \
          "0.144534, 0.153411, 0.161829, 0.17862, 0.194123, 0.224165, 0.25122, 0.302481, 0.347598, 0.431052, 0.5025, 0.630622, 0.737843, 1.10391", \
          "0.174232, 0.184328, 0.193904, 0.212979, 0.230588, 0.264703, 0.295414, 0.353682, 0.405106, 0.500931, 0.583733, 0.733667, 0.859861, 1.26997" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.018818, 0.0215079, 0.0241986, 0.0299576, 0.035715, 0.0480323, 0.0603567, 0.0867311, 0.113099, 0.16961, 0.226104, 0.347018, 0.468027, 0.985941", \
          "0.0188229, 0.0215123, 0.0242033, 0.0299595, 0.0357158, 0.0480373, 0.0603569, 0.0867357, 0.113103, 0.169597, 0.2261, 0.347012, 0.468012, 0.985919", \
          "0.0191916, 0.0216258, 0.0242071, 0.0299545, 0.0357159, 0.0480383, 0.0603594, 0.0867335, 0.113102, 0.169601, 0.226112, 0.347012, 0.468002, 0.98587", \
          "0.0265452, 0.028257, 0.0301161, 0.0344272, 0.0390535, 0.04969, 0.0610013, 0.086742, 0.113097, 0.169607, 0.226114, 0.347009, 0.468029, 0.985917", \
          "0.0404587, 0.043373, 0.0461107, 0.0514448, 0.0562788, 0.0649938, 0.0737457, 0.0946688, 0.117523, 0.170286, 0.226117, 0.347025, 0.468021, 0.985941", \
          "0.0610477, 0.0653553, 0.0694344, 0.0774857, 0.0847693, 0.0985232, 0.110483, 0.132404, 0.151108, 0.193632, 0.240724, 0.350675, 0.468094, 0.985961", \
          "0.0794127, 0.0846325, 0.0896004, 0.0994668, 0.108596, 0.126083, 0.141446, 0.169567, 0.19345, 0.236498, 0.277216, 0.374461, 0.481275, 0.985946", \
          "0.0958139, 0.10173, 0.10725, 0.118463, 0.128846, 0.148919, 0.166884, 0.200056, 0.228357, 0.279032, 0.321795, 0.410289, 0.508447, 0.987532", \
          "0.12966, 0.136587, 0.143162, 0.156504, 0.16885, 0.193077, 0.214912, 0.256349, 0.292422, 0.357667, 0.41224, 0.50923, 0.595519, 1.02357", \
          "0.161134, 0.168788, 0.176121, 0.191047, 0.204877, 0.232063, 0.256747, 0.303914, 0.345499, 0.421972, 0.486637, 0.601061, 0.696502, 1.09015" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.0142566, 0.0154309, 0.0165876, 0.0190214, 0.0214204, 0.0264946, 0.0315287, 0.0422364, 0.0529234, 0.0757632, 0.0985881, 0.147403, 0.196254, 0.405283", \
          "0.0160618, 0.0172604, 0.0184389, 0.0209192, 0.0233559, 0.0284884, 0.033556, 0.0443222, 0.055023, 0.0779023, 0.100739, 0.149562, 0.198426, 0.40749", \
          "0.0206376, 0.0218927, 0.0230672, 0.0255535, 0.0280049, 0.0331783, 0.0382843, 0.049108, 0.0598564, 0.0827773, 0.105635, 0.154476, 0.203343, 0.412424", \
          "0.0268986, 0.0289001, 0.0307782, 0.0344478, 0.0377607, 0.0440106, 0.0494247, 0.0602456, 0.0710007, 0.0939317, 0.116809, 0.165696, 0.214576, 0.423559", \
          "0.0336113, 0.0365913, 0.0393891, 0.0449008, 0.0499053, 0.059411, 0.0677314, 0.0830059, 0.0960049, 0.11974, 0.142559, 0.191348, 0.240144, 0.449158", \
          "0.038864, 0.0432289, 0.0473341, 0.055429, 0.062797, 0.0768482, 0.0892285, 0.112145, 0.131806, 0.167305, 0.197151, 0.250267, 0.298859, 0.507259", \
          "0.0391696, 0.0446559, 0.0497989, 0.0599692, 0.0692187, 0.0868722, 0.102462, 0.131368, 0.156267, 0.201461, 0.239635, 0.307653, 0.364465, 0.573721", \
          "0.0368595, 0.0432135, 0.0491903, 0.0609951, 0.0717703, 0.0923092, 0.11046, 0.144152, 0.173222, 0.226096, 0.270921, 0.351037, 0.418058, 0.640609", \
          "0.0269012, 0.0347732, 0.0422018, 0.0569084, 0.0703365, 0.0960245, 0.118754, 0.161047, 0.197569, 0.264144, 0.320779, 0.422525, 0.508004, 0.785802", \
          "0.013424, 0.022482, 0.031038, 0.047993, 0.063512, 0.093226, 0.119601, 0.168745, 0.211209, 0.288784, 0.354837, 0.473755, 0.573999, 0.901116" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.00993616, 0.0113883, 0.0128521, 0.0159772, 0.019109, 0.0258101, 0.0325153, 0.0468665, 0.0612051, 0.0919755, 0.122732, 0.188573, 0.254448, 0.536347", \
          "0.00993298, 0.0113913, 0.0128551, 0.0159744, 0.0191109, 0.0258038, 0.0325027, 0.0468587, 0.0612281, 0.0919896, 0.12274, 0.188574, 0.254415, 0.536427", \
          "0.0114412, 0.0126163, 0.0138203, 0.016558, 0.0194108, 0.0258182, 0.0325097, 0.0468794, 0.061211, 0.0919681, 0.122749, 0.188571, 0.254446, 0.536394", \
          "0.0181384, 0.0195298, 0.0208427, 0.0234256, 0.0257003, 0.0305297, 0.0358764, 0.0483748, 0.0617114, 0.0919858, 0.122757, 0.188575, 0.254467, 0.536429", \
          "0.0293157, 0.0313462, 0.0332414, 0.0369668, 0.0403564, 0.046833, 0.0525523, 0.0632557, 0.0735746, 0.0984977, 0.125819, 0.188748, 0.254401, 0.536408", \
          "0.0492895, 0.0521897, 0.054921, 0.0602845, 0.0651643, 0.0744522, 0.0826737, 0.0980112, 0.111349, 0.135871, 0.157415, 0.208283, 0.264923, 0.536418", \
          "0.068694, 0.0723371, 0.0757403, 0.0824534, 0.0885287, 0.100054, 0.110239, 0.129249, 0.145765, 0.1761, 0.202153, 0.249948, 0.2983, 0.543707", \
          "0.0864106, 0.0906808, 0.0946844, 0.102488, 0.109547, 0.122948, 0.134738, 0.156641, 0.175682, 0.210718, 0.240781, 0.295497, 0.342535, 0.566101", \
          "0.123114, 0.128469, 0.13358, 0.143417, 0.152351, 0.16927, 0.18405, 0.211391, 0.234994, 0.278283, 0.315499, 0.383281, 0.441121, 0.647256", \
          "0.157232, 0.163486, 0.169366, 0.181012, 0.191451, 0.211295, 0.228605, 0.260507, 0.287843, 0.337905, 0.380778, 0.458978, 0.525713, 0.750268" \
          );
        }
      }
    }
  }
}
