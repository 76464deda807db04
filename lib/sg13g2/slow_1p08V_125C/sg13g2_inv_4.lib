/* grazespan_sg13g2_inv_4_slow_1p08V_125C: written by `graze liberty sg13g2 slow_1p08V_125C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_slow_1p08V_125C") {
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
  nom_voltage : 1.08;
  operating_conditions ("slow_1p08V_125C") {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : "slow_1p08V_125C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_inv_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
  }
  cell ("sg13g2_inv_4") {
    area : 10.8864;
    cell_footprint : "inv";
    pin ("A") {
      direction : input;
      capacitance : 0.0118944;
      rise_capacitance : 0.0118931;
      fall_capacitance : 0.0118956;
    }
    pin ("Y") {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0131717, 0.0144952, 0.0180637, 0.0274765, 0.0405693, 0.0534963, 0.0909549, 0.12833, 0.237274, 0.346295, 0.663936, 0.981547", \
          "0.0155786, 0.0168416, 0.0203671, 0.0299064, 0.0431397, 0.0561439, 0.0936967, 0.131108, 0.240095, 0.349128, 0.666784, 0.984403", \
          "0.0218895, 0.0230465, 0.0263844, 0.0358436, 0.0491738, 0.0622604, 0.099952, 0.137436, 0.246501, 0.355567, 0.673253, 0.990887", \
          "0.0313317, 0.0335276, 0.0389093, 0.0501012, 0.0633294, 0.0764392, 0.114257, 0.151817, 0.261008, 0.370127, 0.687878, 1.00554", \
          "0.0383003, 0.0412913, 0.0486367, 0.0640703, 0.079739, 0.092788, 0.130596, 0.168196, 0.277452, 0.386602, 0.704399, 1.02208", \
          "0.0435032, 0.0471595, 0.0561693, 0.0751561, 0.0944692, 0.109305, 0.147056, 0.184656, 0.293946, 0.403116, 0.720935, 1.03863", \
          "0.052022, 0.0568693, 0.0689122, 0.0946354, 0.120914, 0.141071, 0.184451, 0.222009, 0.331294, 0.440488, 0.758322, 1.07601", \
          "0.0582021, 0.0639506, 0.0784016, 0.109652, 0.141874, 0.166635, 0.219722, 0.259521, 0.368766, 0.47795, 0.795796, 1.11345", \
          "0.0679135, 0.0752843, 0.0939246, 0.135034, 0.178288, 0.211832, 0.283918, 0.337329, 0.453697, 0.562836, 0.880617, 1.19827", \
          "0.0745373, 0.0831573, 0.105067, 0.153892, 0.206027, 0.246855, 0.335176, 0.400677, 0.538242, 0.647854, 0.965537, 1.28315", \
          "0.0840565, 0.0948165, 0.122357, 0.184636, 0.252409, 0.306389, 0.424958, 0.513723, 0.700084, 0.836411, 1.15776, 1.47521", \
          "0.089544, 0.101956, 0.133845, 0.206567, 0.286553, 0.350875, 0.49398, 0.602258, 0.830679, 0.997612, 1.35015, 1.66761" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00829477, 0.00976515, 0.0140713, 0.026645, 0.0449872, 0.0633307, 0.116793, 0.170248, 0.32622, 0.482341, 0.937259, 1.39217", \
          "0.00829267, 0.00976233, 0.0140723, 0.0266446, 0.0449892, 0.0633304, 0.11679, 0.170252, 0.326217, 0.482334, 0.937256, 1.39217", \
          "0.00969948, 0.0107821, 0.014336, 0.0266476, 0.0449871, 0.0633325, 0.11679, 0.170254, 0.326221, 0.482342, 0.937249, 1.39217", \
          "0.0176025, 0.0188378, 0.0217306, 0.0300003, 0.0457362, 0.0633359, 0.116794, 0.170256, 0.326221, 0.482343, 0.937257, 1.39217", \
          "0.0245114, 0.0261325, 0.0301523, 0.0387593, 0.0512225, 0.0663242, 0.1168, 0.170254, 0.326226, 0.482336, 0.937251, 1.39218", \
          "0.0305439, 0.0325644, 0.0374818, 0.0480304, 0.0594342, 0.0724613, 0.118489, 0.170256, 0.326223, 0.482349, 0.93724, 1.39216", \
          "0.042157, 0.0449555, 0.0517795, 0.065979, 0.0805998, 0.0921449, 0.129808, 0.175361, 0.326217, 0.482352, 0.937266, 1.39218", \
          "0.0520848, 0.0555611, 0.0640598, 0.081652, 0.0993697, 0.113207, 0.14704, 0.187281, 0.327563, 0.482348, 0.937251, 1.39215", \
          "0.0714675, 0.0760868, 0.0876061, 0.111879, 0.136209, 0.154651, 0.194872, 0.227615, 0.346629, 0.487224, 0.93729, 1.39217", \
          "0.0885788, 0.0940933, 0.107938, 0.137733, 0.167924, 0.190733, 0.239383, 0.276306, 0.379685, 0.506841, 0.937291, 1.39221", \
          "0.123154, 0.130192, 0.148047, 0.187568, 0.228796, 0.260314, 0.326765, 0.375564, 0.480994, 0.583649, 0.960762, 1.39311", \
          "0.154758, 0.162916, 0.183833, 0.230949, 0.281007, 0.319836, 0.402325, 0.462355, 0.588681, 0.685667, 1.01813, 1.41715" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0123758, 0.0134989, 0.0165195, 0.0244923, 0.0356017, 0.0465757, 0.0783885, 0.110141, 0.202708, 0.29534, 0.565238, 0.835119", \
          "0.0147589, 0.0158591, 0.0189041, 0.0270473, 0.0382898, 0.0493275, 0.0812205, 0.113005, 0.205602, 0.298248, 0.568157, 0.838045", \
          "0.0210189, 0.0220886, 0.025001, 0.0331579, 0.0445292, 0.0556558, 0.0876605, 0.119486, 0.212159, 0.304821, 0.574767, 0.844657", \
          "0.030558, 0.0325421, 0.0374215, 0.0477223, 0.0590715, 0.0702501, 0.102405, 0.134307, 0.227, 0.319686, 0.589687, 0.859596", \
          "0.0380773, 0.0407752, 0.0474274, 0.0614504, 0.0757527, 0.0870483, 0.119206, 0.151151, 0.243926, 0.336592, 0.606552, 0.876488", \
          "0.0439269, 0.0472365, 0.0554025, 0.0726611, 0.0902369, 0.10374, 0.136126, 0.168072, 0.26089, 0.353579, 0.623418, 0.893394", \
          "0.0539995, 0.058419, 0.0694133, 0.0928541, 0.116796, 0.135159, 0.17458, 0.206481, 0.299261, 0.391984, 0.66183, 0.931577", \
          "0.06171, 0.0670265, 0.0803106, 0.108906, 0.138315, 0.160888, 0.209239, 0.245155, 0.337771, 0.430465, 0.700341, 0.970048", \
          "0.0748942, 0.0817584, 0.0991193, 0.137118, 0.176807, 0.207478, 0.273265, 0.321917, 0.425221, 0.517701, 0.787447, 1.05717", \
          "0.0849249, 0.0930003, 0.113566, 0.159069, 0.207169, 0.244634, 0.325395, 0.385147, 0.5104, 0.605247, 0.874688, 1.14432", \
          "0.10188, 0.112139, 0.138295, 0.197015, 0.26023, 0.310164, 0.419131, 0.500341, 0.670389, 0.794524, 1.07231, 1.34157", \
          "0.114759, 0.126675, 0.157166, 0.226232, 0.301424, 0.361333, 0.493528, 0.592881, 0.801691, 0.953932, 1.27074, 1.53936" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00640097, 0.00757834, 0.0110119, 0.0210321, 0.0356504, 0.0502757, 0.0928828, 0.135497, 0.259812, 0.384249, 0.746839, 1.10945", \
          "0.00639533, 0.00758169, 0.0110164, 0.0210326, 0.0356523, 0.0502722, 0.0928843, 0.135496, 0.259817, 0.384254, 0.746841, 1.10944", \
          "0.00785394, 0.00866531, 0.0113985, 0.0210332, 0.0356554, 0.0502749, 0.0928893, 0.135497, 0.259813, 0.384245, 0.746862, 1.10944", \
          "0.0147905, 0.015822, 0.0183891, 0.0246677, 0.0367076, 0.0503604, 0.0928902, 0.135498, 0.259821, 0.384245, 0.746853, 1.10945", \
          "0.0212442, 0.0226515, 0.0260809, 0.0333851, 0.0425108, 0.0539211, 0.0930099, 0.135504, 0.259822, 0.384264, 0.746869, 1.10946", \
          "0.0269974, 0.0287539, 0.0329836, 0.0418029, 0.0509881, 0.0603946, 0.0954179, 0.135636, 0.259825, 0.384266, 0.746858, 1.10945", \
          "0.0383062, 0.0407682, 0.0466978, 0.058748, 0.0708881, 0.0804029, 0.107767, 0.14229, 0.259823, 0.384273, 0.746863, 1.10945", \
          "0.0481273, 0.0512099, 0.05866, 0.0737332, 0.0885884, 0.100006, 0.125866, 0.155292, 0.262679, 0.384277, 0.746878, 1.10944", \
          "0.0673949, 0.0716726, 0.0819969, 0.103134, 0.123775, 0.139245, 0.172387, 0.197674, 0.284829, 0.392395, 0.746904, 1.10948", \
          "0.0843707, 0.0896379, 0.10233, 0.128637, 0.154549, 0.173833, 0.214329, 0.244515, 0.320205, 0.415143, 0.747705, 1.10948", \
          "0.118918, 0.125671, 0.142513, 0.17839, 0.214525, 0.241568, 0.297653, 0.338235, 0.424279, 0.497252, 0.77974, 1.11393", \
          "0.15037, 0.158328, 0.178398, 0.221924, 0.266568, 0.300373, 0.370702, 0.421097, 0.525392, 0.603237, 0.843397, 1.1465" \
          );
        }
      }
    }
  }
}
