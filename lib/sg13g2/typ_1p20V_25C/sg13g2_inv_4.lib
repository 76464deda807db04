/* grazespan_sg13g2_inv_4_typ_1p20V_25C: written by `graze liberty sg13g2 typ_1p20V_25C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_typ_1p20V_25C") {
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
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_25C") {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_25C";
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_inv_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.8967");
  }
  cell ("sg13g2_inv_4") {
    area : 10.8864;
    cell_footprint : "inv";
    pin ("A") {
      direction : input;
      capacitance : 0.0126585;
      rise_capacitance : 0.0126568;
      fall_capacitance : 0.0126601;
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
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.8967");
          values ( \
          "0.00903898, 0.00987935, 0.0121825, 0.0183074, 0.0267483, 0.0350419, 0.0589936, 0.082867, 0.152414, 0.221995, 0.627419", \
          "0.0115779, 0.0123437, 0.0145494, 0.0206626, 0.02919, 0.0375451, 0.0615903, 0.0855004, 0.15509, 0.22469, 0.630145", \
          "0.0164391, 0.0175883, 0.0204223, 0.026491, 0.0349977, 0.0433883, 0.0675358, 0.0915077, 0.161179, 0.230808, 0.636313", \
          "0.0223619, 0.024214, 0.0288089, 0.0386095, 0.0487167, 0.0570546, 0.0811997, 0.105213, 0.174969, 0.244642, 0.650232", \
          "0.0265654, 0.0289889, 0.0350499, 0.0481327, 0.0616952, 0.0722384, 0.0968673, 0.120869, 0.190645, 0.260341, 0.665983", \
          "0.0296478, 0.0325149, 0.0397289, 0.0554933, 0.0719561, 0.0847579, 0.112635, 0.136618, 0.206387, 0.276083, 0.681728", \
          "0.0346329, 0.0382629, 0.0474763, 0.0679709, 0.0897888, 0.106877, 0.144103, 0.172133, 0.242056, 0.311738, 0.717332", \
          "0.0381432, 0.0423763, 0.0531527, 0.0773318, 0.103425, 0.124056, 0.169214, 0.20319, 0.277831, 0.347497, 0.753031", \
          "0.0434209, 0.0487098, 0.0622231, 0.0928469, 0.126429, 0.153388, 0.213271, 0.258636, 0.355388, 0.428454, 0.833887", \
          "0.0467518, 0.0528353, 0.0684866, 0.104148, 0.143587, 0.175483, 0.247188, 0.302044, 0.419404, 0.506603, 0.914841", \
          "0.050777, 0.0582322, 0.0775432, 0.121997, 0.171681, 0.212257, 0.304758, 0.37674, 0.532828, 0.649153, 1.09798", \
          "0.052233, 0.060727, 0.082818, 0.134101, 0.191816, 0.23916, 0.347953, 0.433449, 0.621064, 0.762063, 1.28109" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.8967");
          values ( \
          "0.00538581, 0.00633238, 0.00911493, 0.0172417, 0.0291089, 0.040977, 0.0755621, 0.110159, 0.211072, 0.312097, 0.900812", \
          "0.00539875, 0.00633889, 0.00911615, 0.0172432, 0.0291089, 0.0409784, 0.0755687, 0.110152, 0.211077, 0.312075, 0.900792", \
          "0.00926811, 0.00968134, 0.0113141, 0.0177905, 0.0291098, 0.0409788, 0.0755699, 0.110161, 0.211075, 0.312099, 0.900799", \
          "0.0152856, 0.0163959, 0.0191504, 0.0250169, 0.0331985, 0.0429964, 0.07557, 0.110157, 0.21108, 0.312095, 0.900807", \
          "0.020698, 0.0221882, 0.0258931, 0.0337898, 0.0421011, 0.0499757, 0.0782893, 0.110543, 0.211084, 0.3121, 0.900802", \
          "0.0253025, 0.0271162, 0.0316239, 0.0412365, 0.0512547, 0.059205, 0.0840219, 0.113617, 0.211087, 0.312089, 0.900824", \
          "0.0341847, 0.0365767, 0.0425482, 0.0554696, 0.0687827, 0.0791744, 0.102693, 0.127376, 0.214389, 0.312107, 0.900828", \
          "0.0419595, 0.0447912, 0.0519351, 0.0675376, 0.0837943, 0.0963628, 0.124014, 0.146372, 0.224457, 0.315568, 0.900833", \
          "0.0575299, 0.0611226, 0.0702884, 0.090656, 0.112308, 0.129233, 0.16583, 0.193533, 0.261092, 0.33956, 0.900829", \
          "0.0715141, 0.0757609, 0.0864934, 0.110598, 0.136559, 0.157063, 0.201663, 0.235047, 0.307758, 0.376527, 0.901657", \
          "0.100641, 0.105825, 0.119236, 0.149881, 0.183495, 0.210329, 0.269892, 0.314661, 0.409838, 0.481933, 0.936199", \
          "0.127897, 0.133789, 0.149109, 0.184846, 0.224412, 0.256321, 0.327813, 0.382302, 0.497847, 0.583705, 1.0028" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.8967");
          values ( \
          "0.00830583, 0.00899146, 0.0108527, 0.0157219, 0.0224222, 0.0290097, 0.048063, 0.0670565, 0.122407, 0.177787, 0.500501", \
          "0.0108808, 0.0115242, 0.0133337, 0.0182625, 0.0250556, 0.0316962, 0.050821, 0.0698456, 0.125225, 0.180621, 0.503339", \
          "0.0157305, 0.0167254, 0.0191838, 0.0243846, 0.0312087, 0.0378981, 0.0571007, 0.0761734, 0.131615, 0.187033, 0.509796", \
          "0.0222666, 0.0238934, 0.0279296, 0.0365219, 0.0453658, 0.0522692, 0.0715146, 0.0906162, 0.146073, 0.201536, 0.524346", \
          "0.0272214, 0.029385, 0.0347821, 0.0463508, 0.0582748, 0.0674927, 0.0879837, 0.107085, 0.162569, 0.217969, 0.540809", \
          "0.0310243, 0.0336269, 0.0401253, 0.0541834, 0.0687406, 0.079993, 0.10437, 0.123639, 0.179116, 0.234531, 0.5573", \
          "0.0375648, 0.0409188, 0.0493854, 0.0679556, 0.0874666, 0.102626, 0.135408, 0.159929, 0.216589, 0.271977, 0.59452", \
          "0.0425741, 0.0465299, 0.0565447, 0.0787291, 0.102285, 0.12072, 0.160725, 0.190597, 0.254203, 0.309534, 0.631917", \
          "0.0511865, 0.056168, 0.0689121, 0.0974889, 0.128306, 0.152728, 0.206362, 0.246587, 0.331664, 0.394605, 0.716803", \
          "0.0577188, 0.0635472, 0.0784248, 0.112023, 0.1486, 0.17783, 0.242625, 0.291604, 0.395376, 0.47185, 0.801775", \
          "0.0689365, 0.0761638, 0.0947455, 0.137176, 0.183935, 0.221675, 0.306524, 0.371628, 0.510999, 0.613855, 0.994116", \
          "0.077519, 0.085801, 0.107239, 0.156528, 0.211263, 0.255769, 0.356615, 0.434704, 0.603594, 0.729005, 1.18459" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.8967");
          values ( \
          "0.00386186, 0.0045743, 0.0066533, 0.0126913, 0.0215047, 0.030322, 0.0560083, 0.0817113, 0.156671, 0.231707, 0.66899", \
          "0.00398321, 0.00458062, 0.00665135, 0.0126908, 0.0215084, 0.0303196, 0.0560085, 0.0817016, 0.156672, 0.231697, 0.669011", \
          "0.00709461, 0.00764675, 0.00888712, 0.0134117, 0.0215062, 0.0303178, 0.0560175, 0.0817134, 0.156674, 0.231706, 0.668999", \
          "0.0126581, 0.0135485, 0.0157461, 0.0204863, 0.026075, 0.0328697, 0.0561886, 0.0817057, 0.156674, 0.23169, 0.668962", \
          "0.0178244, 0.0190548, 0.0220467, 0.0283166, 0.034877, 0.0402389, 0.0597322, 0.0827317, 0.156672, 0.23169, 0.669021", \
          "0.0223032, 0.0238182, 0.027538, 0.0352439, 0.0431048, 0.0493029, 0.0660192, 0.0866212, 0.1567, 0.231719, 0.66897", \
          "0.0310591, 0.0331268, 0.0382012, 0.048764, 0.0593792, 0.0675228, 0.0855227, 0.101645, 0.162164, 0.232281, 0.668971", \
          "0.0387793, 0.0412751, 0.0474614, 0.0604681, 0.073565, 0.0835395, 0.10506, 0.12165, 0.173915, 0.238078, 0.668999", \
          "0.0542346, 0.0575633, 0.0657261, 0.0832223, 0.101126, 0.11477, 0.143768, 0.165331, 0.213315, 0.265788, 0.669071", \
          "0.0682693, 0.0721793, 0.0819487, 0.103063, 0.124939, 0.141748, 0.177491, 0.203782, 0.259886, 0.305553, 0.673621", \
          "0.0973817, 0.102291, 0.114756, 0.142421, 0.171544, 0.194189, 0.242984, 0.278893, 0.353679, 0.409202, 0.718484", \
          "0.12457, 0.13021, 0.144818, 0.17757, 0.212472, 0.239971, 0.299648, 0.343884, 0.435883, 0.502913, 0.792778" \
          );
        }
      }
    }
  }
}
