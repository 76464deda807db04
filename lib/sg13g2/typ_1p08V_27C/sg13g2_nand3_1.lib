/* grazespan_sg13g2_nand3_1_typ_1p08V_27C: written by `graze liberty sg13g2 typ_1p08V_27C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_typ_1p08V_27C") {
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
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_27C") {
    process : 1;
    temperature : 27;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_27C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand3_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
  }
  cell ("sg13g2_nand3_1") {
    area : 9.072;
    cell_footprint : "nand3";
    pin ("A") {
      direction : input;
      capacitance : 0.00370437;
      rise_capacitance : 0.00370451;
      fall_capacitance : 0.00370423;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00359575;
      rise_capacitance : 0.00364529;
      fall_capacitance : 0.00354621;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00357883;
      rise_capacitance : 0.00363534;
      fall_capacitance : 0.00352231;
    }
    pin ("Y") {
      direction : output;
      function : "!(A*B*C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&C";
        sdf_cond : "B&C";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0216825, 0.0240193, 0.0292189, 0.0407976, 0.0668967, 0.0966225, 0.126296, 0.194139, 0.261916, 0.57196", \
          "0.0242253, 0.0266193, 0.0319164, 0.0436313, 0.0698466, 0.0996147, 0.129327, 0.197193, 0.264986, 0.575036", \
          "0.0302996, 0.0326947, 0.0380503, 0.0499083, 0.0763008, 0.106154, 0.135921, 0.20383, 0.271651, 0.581737", \
          "0.0441317, 0.0469354, 0.0523545, 0.0642336, 0.0907727, 0.120767, 0.150593, 0.218592, 0.286459, 0.596572", \
          "0.0648919, 0.0695924, 0.078918, 0.0956978, 0.123838, 0.153885, 0.183795, 0.251881, 0.31981, 0.630086", \
          "0.0924853, 0.100283, 0.115853, 0.144005, 0.189851, 0.228119, 0.259213, 0.327382, 0.395311, 0.705622", \
          "0.125608, 0.138038, 0.163147, 0.209396, 0.285946, 0.35005, 0.401379, 0.493611, 0.566638, 0.876936", \
          "0.146303, 0.162388, 0.195071, 0.256007, 0.358649, 0.445662, 0.515587, 0.641083, 0.739791, 1.07084", \
          "0.159116, 0.178111, 0.216831, 0.289488, 0.413244, 0.519286, 0.605018, 0.759284, 0.880673, 1.26482" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0187873, 0.0218907, 0.0290092, 0.0452691, 0.0824438, 0.124982, 0.167525, 0.264722, 0.361976, 0.806701", \
          "0.0187915, 0.0218916, 0.0290122, 0.0452653, 0.0824321, 0.12496, 0.167503, 0.264745, 0.361977, 0.806674", \
          "0.0187914, 0.0218997, 0.0290045, 0.0452609, 0.0824487, 0.124977, 0.167504, 0.26475, 0.361957, 0.806719", \
          "0.0238958, 0.0259794, 0.031444, 0.0457931, 0.082454, 0.124953, 0.167487, 0.264764, 0.361985, 0.806551", \
          "0.041407, 0.0438497, 0.0488639, 0.0586771, 0.0873224, 0.125923, 0.167539, 0.26474, 0.361947, 0.806717", \
          "0.0718668, 0.0759345, 0.0839834, 0.0987202, 0.124007, 0.151464, 0.184033, 0.269098, 0.362397, 0.806749", \
          "0.123064, 0.130047, 0.143971, 0.168995, 0.209483, 0.243817, 0.272413, 0.333306, 0.405349, 0.807795", \
          "0.16922, 0.178663, 0.197658, 0.232186, 0.288108, 0.334333, 0.371513, 0.440497, 0.499412, 0.843127", \
          "0.209711, 0.221174, 0.244235, 0.28662, 0.356137, 0.413399, 0.458958, 0.541636, 0.608744, 0.91039" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0484946, 0.0536968, 0.0653831, 0.091634, 0.151017, 0.218724, 0.286366, 0.440938, 0.595397, 1.30192", \
          "0.0491781, 0.0545129, 0.0664389, 0.0929872, 0.15265, 0.220481, 0.288183, 0.442823, 0.597313, 1.30388", \
          "0.0526397, 0.058039, 0.0701395, 0.0970433, 0.157154, 0.225218, 0.293038, 0.447814, 0.60237, 1.30904", \
          "0.0634156, 0.0687147, 0.0807382, 0.107763, 0.168248, 0.236585, 0.304629, 0.459654, 0.61434, 1.3212", \
          "0.0888372, 0.0951503, 0.108189, 0.134585, 0.194922, 0.263428, 0.331584, 0.486779, 0.641662, 1.34895", \
          "0.126744, 0.136326, 0.155905, 0.192971, 0.258408, 0.326328, 0.394307, 0.549539, 0.704402, 1.41172", \
          "0.180342, 0.194788, 0.224502, 0.280964, 0.379271, 0.466622, 0.540416, 0.694459, 0.848739, 1.55532", \
          "0.222972, 0.241124, 0.278645, 0.350595, 0.477, 0.589153, 0.682897, 0.860318, 1.01445, 1.71905", \
          "0.257558, 0.278573, 0.322132, 0.406119, 0.554973, 0.687757, 0.798672, 1.00711, 1.18007, 1.88394" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0410665, 0.0475891, 0.0624918, 0.096462, 0.174005, 0.262685, 0.351353, 0.554041, 0.75664, 1.68331", \
          "0.0410643, 0.0475878, 0.0624928, 0.0964615, 0.174007, 0.262693, 0.351352, 0.554024, 0.756642, 1.68339", \
          "0.0410475, 0.0475818, 0.0624925, 0.0964654, 0.17401, 0.262689, 0.351344, 0.554055, 0.756607, 1.6834", \
          "0.0411809, 0.0473422, 0.0623969, 0.0964672, 0.174018, 0.262688, 0.351359, 0.554042, 0.756603, 1.6834", \
          "0.0542261, 0.0587212, 0.0700095, 0.0991233, 0.174004, 0.262697, 0.351348, 0.554032, 0.756608, 1.68336", \
          "0.0842624, 0.0906018, 0.103809, 0.129684, 0.188626, 0.26726, 0.351941, 0.554058, 0.756672, 1.6834", \
          "0.135287, 0.144989, 0.164574, 0.201111, 0.265846, 0.328325, 0.395507, 0.569683, 0.759941, 1.68338", \
          "0.180461, 0.192967, 0.218393, 0.265798, 0.347052, 0.420182, 0.484194, 0.631602, 0.79966, 1.68352", \
          "0.219671, 0.23442, 0.26443, 0.320891, 0.417455, 0.502306, 0.574443, 0.718189, 0.867889, 1.69293" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&C";
        sdf_cond : "A&C";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0265135, 0.0288422, 0.0340728, 0.0457863, 0.0721222, 0.102013, 0.131796, 0.19978, 0.267646, 0.577836", \
          "0.0291328, 0.0314968, 0.0367779, 0.0485568, 0.0749425, 0.104859, 0.134665, 0.202656, 0.270532, 0.580752", \
          "0.0352335, 0.0376206, 0.0429614, 0.054844, 0.0813414, 0.111313, 0.14114, 0.209172, 0.277068, 0.587319", \
          "0.0495397, 0.0519165, 0.0572834, 0.0692422, 0.0958729, 0.125928, 0.155815, 0.223907, 0.291815, 0.602129", \
          "0.0749959, 0.078892, 0.0868569, 0.101828, 0.12905, 0.159171, 0.18909, 0.257231, 0.325188, 0.635568", \
          "0.110527, 0.116977, 0.130227, 0.155174, 0.197621, 0.234125, 0.264688, 0.332877, 0.400837, 0.711161", \
          "0.155964, 0.16637, 0.18794, 0.229075, 0.299886, 0.360843, 0.410357, 0.500317, 0.572345, 0.882611", \
          "0.18649, 0.200064, 0.22839, 0.282913, 0.378114, 0.460837, 0.528254, 0.65051, 0.74754, 1.07661", \
          "0.207233, 0.223366, 0.256999, 0.322299, 0.437328, 0.53829, 0.620913, 0.771213, 0.890323, 1.2707" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0234157, 0.0265416, 0.0336942, 0.0500213, 0.0873018, 0.129898, 0.172526, 0.269828, 0.367122, 0.811955", \
          "0.0234172, 0.0265338, 0.0336842, 0.0500242, 0.0872965, 0.129915, 0.172516, 0.269836, 0.367146, 0.81209", \
          "0.0234056, 0.0265469, 0.0336941, 0.0500243, 0.0873054, 0.129923, 0.172528, 0.269894, 0.367185, 0.812098", \
          "0.02617, 0.0287433, 0.0349408, 0.0501826, 0.087308, 0.129907, 0.172536, 0.26984, 0.367146, 0.812125", \
          "0.0423551, 0.0448282, 0.0498542, 0.0607437, 0.0911386, 0.130565, 0.172563, 0.269847, 0.367177, 0.812087", \
          "0.0731884, 0.0771265, 0.0850368, 0.0996935, 0.125083, 0.154124, 0.187632, 0.273811, 0.367434, 0.812114", \
          "0.125677, 0.13243, 0.145954, 0.170427, 0.210619, 0.244961, 0.27351, 0.335763, 0.409063, 0.813274", \
          "0.172209, 0.181544, 0.200267, 0.234319, 0.28963, 0.335623, 0.372788, 0.441862, 0.501258, 0.847502", \
          "0.212075, 0.223612, 0.246713, 0.289023, 0.358, 0.41492, 0.460384, 0.542911, 0.610029, 0.913805" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0605044, 0.0655933, 0.0771289, 0.103222, 0.16249, 0.230159, 0.297777, 0.452328, 0.606779, 1.31328", \
          "0.062104, 0.0672849, 0.0789698, 0.105258, 0.164709, 0.232456, 0.300115, 0.45471, 0.60918, 1.31571", \
          "0.0668733, 0.072122, 0.0839583, 0.110513, 0.170272, 0.238171, 0.305914, 0.460604, 0.615119, 1.32173", \
          "0.0789365, 0.0841732, 0.0960399, 0.122752, 0.182837, 0.250979, 0.318869, 0.473733, 0.628333, 1.33509", \
          "0.105343, 0.110986, 0.122886, 0.149514, 0.209737, 0.278088, 0.346169, 0.501322, 0.656084, 1.36312", \
          "0.147929, 0.156065, 0.173035, 0.206587, 0.270572, 0.339023, 0.407222, 0.562681, 0.717721, 1.42557", \
          "0.207434, 0.220618, 0.247659, 0.298926, 0.389209, 0.472419, 0.545854, 0.701917, 0.857142, 1.56547", \
          "0.25177, 0.269228, 0.305072, 0.372923, 0.49047, 0.594902, 0.683688, 0.858299, 1.01508, 1.72386", \
          "0.287651, 0.308326, 0.350853, 0.431822, 0.57258, 0.696623, 0.80044, 0.99937, 1.17083, 1.88252" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0410707, 0.0475935, 0.0624924, 0.0964653, 0.174012, 0.262687, 0.351357, 0.554045, 0.756634, 1.6834", \
          "0.0410739, 0.0475889, 0.0624938, 0.0964673, 0.174012, 0.262691, 0.351357, 0.554037, 0.756641, 1.68334", \
          "0.0410783, 0.047598, 0.0624893, 0.0964688, 0.174016, 0.262693, 0.351355, 0.554052, 0.756642, 1.68341", \
          "0.0411045, 0.0476138, 0.0625025, 0.0964724, 0.174023, 0.262698, 0.351362, 0.554038, 0.7566, 1.68339", \
          "0.0464255, 0.0520714, 0.0654113, 0.0971912, 0.174029, 0.262709, 0.351361, 0.554054, 0.756605, 1.68335", \
          "0.0693141, 0.0754015, 0.0886522, 0.116348, 0.182645, 0.26532, 0.351519, 0.554086, 0.756672, 1.68343", \
          "0.117985, 0.125874, 0.142355, 0.175124, 0.239573, 0.308196, 0.381708, 0.56482, 0.759045, 1.68345", \
          "0.165919, 0.175624, 0.195895, 0.235318, 0.308189, 0.380461, 0.448725, 0.609716, 0.787427, 1.68349", \
          "0.207877, 0.219121, 0.242776, 0.288697, 0.371599, 0.450089, 0.521515, 0.675585, 0.837827, 1.69085" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&B";
        sdf_cond : "A&B";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0287077, 0.0311943, 0.0367276, 0.0489256, 0.0758784, 0.106159, 0.136202, 0.204521, 0.272598, 0.583251", \
          "0.0312994, 0.0337995, 0.0393554, 0.0515754, 0.0785498, 0.108836, 0.138889, 0.207211, 0.275303, 0.585945", \
          "0.0374796, 0.0399861, 0.045565, 0.057845, 0.0848755, 0.115194, 0.145258, 0.21361, 0.2817, 0.592361", \
          "0.0520597, 0.0545043, 0.0600351, 0.0723274, 0.0994388, 0.129805, 0.159897, 0.228279, 0.296395, 0.607071", \
          "0.0805782, 0.0841527, 0.0915444, 0.10565, 0.132752, 0.163155, 0.193268, 0.261676, 0.329778, 0.640537", \
          "0.121732, 0.127577, 0.139708, 0.162935, 0.203345, 0.23869, 0.269015, 0.337457, 0.405528, 0.716185", \
          "0.176486, 0.1859, 0.205588, 0.24375, 0.310843, 0.369568, 0.417716, 0.505912, 0.577227, 0.887712", \
          "0.214896, 0.227177, 0.253054, 0.30368, 0.393843, 0.473463, 0.538944, 0.658653, 0.754268, 1.08186", \
          "0.242043, 0.256611, 0.287442, 0.348137, 0.457142, 0.554297, 0.634557, 0.781581, 0.898917, 1.27602" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.027551, 0.0307007, 0.0379077, 0.0542998, 0.091671, 0.13435, 0.17698, 0.274384, 0.371714, 0.81676", \
          "0.0275282, 0.030688, 0.0378997, 0.0543055, 0.0916715, 0.134354, 0.176996, 0.274392, 0.371772, 0.816876", \
          "0.0273813, 0.0305884, 0.0378563, 0.0542945, 0.0916588, 0.134349, 0.176957, 0.274419, 0.371791, 0.81688", \
          "0.0288446, 0.0316621, 0.0383287, 0.0541723, 0.0916777, 0.134344, 0.176985, 0.274448, 0.371803, 0.81684", \
          "0.0437155, 0.046142, 0.0510206, 0.0629535, 0.0946337, 0.134771, 0.177005, 0.274454, 0.371797, 0.816891", \
          "0.0744752, 0.0783147, 0.0860947, 0.100659, 0.126236, 0.156513, 0.19073, 0.277915, 0.372011, 0.816757", \
          "0.12789, 0.134368, 0.147501, 0.171496, 0.211407, 0.245784, 0.274485, 0.337891, 0.412002, 0.818095", \
          "0.175387, 0.184373, 0.202527, 0.235828, 0.290477, 0.336363, 0.373606, 0.442686, 0.502551, 0.85134", \
          "0.215912, 0.227008, 0.249473, 0.290954, 0.359014, 0.415738, 0.461084, 0.543764, 0.610907, 0.916867" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0650921, 0.0701824, 0.0817236, 0.107815, 0.167088, 0.234755, 0.302369, 0.456922, 0.611374, 1.31788", \
          "0.0673242, 0.0725098, 0.0841958, 0.110488, 0.169942, 0.237679, 0.305337, 0.459929, 0.614409, 1.32094", \
          "0.0730036, 0.078254, 0.0900932, 0.116649, 0.176418, 0.24431, 0.31205, 0.466737, 0.621249, 1.32786", \
          "0.0857976, 0.0910298, 0.102897, 0.129605, 0.189717, 0.257857, 0.32575, 0.480616, 0.635229, 1.34196", \
          "0.112387, 0.11761, 0.129372, 0.155976, 0.216176, 0.28453, 0.352589, 0.507723, 0.662486, 1.36952", \
          "0.15663, 0.163501, 0.178323, 0.209178, 0.271692, 0.340066, 0.408235, 0.563677, 0.718691, 1.42623", \
          "0.221153, 0.231807, 0.254016, 0.297527, 0.378855, 0.45838, 0.531027, 0.687192, 0.842379, 1.55096", \
          "0.267126, 0.281825, 0.312153, 0.370118, 0.473075, 0.568493, 0.65269, 0.824604, 0.982011, 1.69077", \
          "0.300303, 0.318515, 0.355925, 0.426937, 0.550714, 0.661951, 0.757662, 0.948107, 1.1181, 1.8309" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0410703, 0.0475935, 0.062492, 0.0964665, 0.174012, 0.262692, 0.351355, 0.55405, 0.756629, 1.68341", \
          "0.041074, 0.0475925, 0.062489, 0.096467, 0.174016, 0.262696, 0.351355, 0.554028, 0.756641, 1.6834", \
          "0.0410783, 0.0475915, 0.0624952, 0.096462, 0.17401, 0.262696, 0.351361, 0.554042, 0.756632, 1.68334", \
          "0.0410803, 0.0476055, 0.0624952, 0.0964725, 0.174013, 0.262682, 0.351363, 0.554058, 0.756625, 1.68341", \
          "0.0433556, 0.049447, 0.0635661, 0.0965814, 0.174018, 0.262705, 0.35137, 0.554067, 0.756614, 1.68333", \
          "0.0582228, 0.06457, 0.0786407, 0.10891, 0.179602, 0.264457, 0.351464, 0.554086, 0.756667, 1.68341", \
          "0.0955973, 0.103042, 0.119038, 0.152409, 0.221842, 0.296978, 0.375008, 0.563343, 0.759256, 1.68346", \
          "0.13885, 0.147626, 0.166028, 0.203019, 0.27623, 0.353316, 0.4278, 0.599794, 0.783554, 1.68349", \
          "0.181137, 0.190887, 0.211496, 0.252374, 0.330379, 0.409948, 0.485698, 0.653387, 0.825019, 1.69229" \
          );
        }
      }
    }
  }
}
