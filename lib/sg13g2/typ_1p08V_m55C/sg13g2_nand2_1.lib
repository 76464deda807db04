/* grazespan_sg13g2_nand2_1_typ_1p08V_m55C: written by `graze liberty sg13g2 typ_1p08V_m55C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_typ_1p08V_m55C") {
  /* model extrapolation: typ_1p08V_m55C lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_m55C") {
    process : 1;
    temperature : -55;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_m55C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    cell_footprint : "nand2";
    pin ("A") {
      direction : input;
      capacitance : 0.00372021;
      rise_capacitance : 0.00372031;
      fall_capacitance : 0.0037201;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00359658;
      rise_capacitance : 0.00365714;
      fall_capacitance : 0.00353602;
    }
    pin ("Y") {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0179857, 0.0202912, 0.0253384, 0.0364761, 0.0490439, 0.0615432, 0.0900835, 0.118615, 0.183895, 0.249185, 0.398749, 0.548097", \
          "0.0205981, 0.0229498, 0.0281049, 0.0393875, 0.0520307, 0.0645763, 0.093166, 0.121723, 0.187026, 0.252318, 0.401917, 0.551278", \
          "0.0270325, 0.029361, 0.0345448, 0.0459504, 0.058709, 0.0713264, 0.0999992, 0.128603, 0.193962, 0.25929, 0.408884, 0.558279", \
          "0.0410616, 0.0440658, 0.0497352, 0.0611228, 0.0739401, 0.0866213, 0.115417, 0.144091, 0.209542, 0.274911, 0.424571, 0.573959", \
          "0.0623512, 0.0674733, 0.0772867, 0.0942573, 0.108986, 0.121667, 0.150515, 0.179247, 0.244777, 0.310198, 0.45995, 0.609409", \
          "0.0792968, 0.0863848, 0.0999528, 0.123325, 0.143505, 0.159958, 0.190411, 0.219151, 0.284704, 0.350141, 0.499912, 0.649373", \
          "0.0925022, 0.101298, 0.11816, 0.147172, 0.17216, 0.192462, 0.229386, 0.259176, 0.324738, 0.390192, 0.539935, 0.689405", \
          "0.114908, 0.126971, 0.150184, 0.190274, 0.22478, 0.252736, 0.30334, 0.343432, 0.415419, 0.480898, 0.630627, 0.780061", \
          "0.131446, 0.146212, 0.174786, 0.224411, 0.267228, 0.301915, 0.364565, 0.414068, 0.502176, 0.571635, 0.72142, 0.870862", \
          "0.157779, 0.177443, 0.215873, 0.283492, 0.342338, 0.390174, 0.476614, 0.544758, 0.665454, 0.759579, 0.9267, 1.0761", \
          "0.175736, 0.199296, 0.245665, 0.328073, 0.400467, 0.459602, 0.566698, 0.651211, 0.800687, 0.916873, 1.12165, 1.2816" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0137702, 0.0167031, 0.0234503, 0.038891, 0.0565851, 0.0742773, 0.114781, 0.155328, 0.248131, 0.340998, 0.55377, 0.766265", \
          "0.0137695, 0.0167029, 0.0234468, 0.0388915, 0.0565764, 0.07428, 0.114779, 0.155317, 0.248142, 0.340965, 0.553708, 0.766241", \
          "0.0138027, 0.0167086, 0.0234535, 0.0388933, 0.0565845, 0.074278, 0.114774, 0.155325, 0.248126, 0.341, 0.553743, 0.766168", \
          "0.019821, 0.0215275, 0.0263095, 0.0395634, 0.0565952, 0.0742895, 0.114773, 0.155332, 0.248138, 0.341009, 0.553744, 0.766188", \
          "0.0352598, 0.0378045, 0.0429086, 0.05234, 0.0647186, 0.0790278, 0.115651, 0.155325, 0.248122, 0.340992, 0.553788, 0.766278", \
          "0.0499851, 0.0533667, 0.0599983, 0.0720119, 0.0830091, 0.0940276, 0.124663, 0.159692, 0.248162, 0.340987, 0.5538, 0.766247", \
          "0.0631356, 0.0673236, 0.0754028, 0.0897413, 0.102737, 0.113868, 0.139552, 0.1705, 0.251868, 0.341178, 0.553799, 0.766284", \
          "0.0890906, 0.0950148, 0.106254, 0.125549, 0.142508, 0.156693, 0.183646, 0.207743, 0.275166, 0.353622, 0.554241, 0.766251", \
          "0.111657, 0.119152, 0.133367, 0.157446, 0.17813, 0.195169, 0.227009, 0.253476, 0.310803, 0.379838, 0.56392, 0.766918", \
          "0.155357, 0.165985, 0.186324, 0.220501, 0.249232, 0.27237, 0.314456, 0.348531, 0.411957, 0.466799, 0.618908, 0.797086", \
          "0.193283, 0.206562, 0.232057, 0.275389, 0.311806, 0.340726, 0.392525, 0.433773, 0.508945, 0.570483, 0.70092, 0.85766" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0303251, 0.034086, 0.0423995, 0.0608908, 0.081826, 0.10268, 0.150309, 0.197943, 0.306929, 0.415943, 0.665691, 0.915171", \
          "0.0319414, 0.035809, 0.044325, 0.0630676, 0.0841432, 0.10507, 0.152787, 0.200464, 0.309494, 0.41853, 0.668299, 0.91778", \
          "0.0372116, 0.041088, 0.04971, 0.0687136, 0.0899754, 0.111029, 0.158909, 0.206669, 0.31579, 0.424864, 0.674674, 0.924183", \
          "0.0511018, 0.054842, 0.0633324, 0.0823848, 0.103806, 0.124989, 0.173054, 0.220936, 0.330222, 0.439384, 0.689295, 0.938838", \
          "0.0771977, 0.0830211, 0.0944607, 0.115013, 0.136302, 0.157494, 0.205702, 0.253705, 0.363119, 0.472369, 0.722408, 0.97203", \
          "0.0988971, 0.106763, 0.1221, 0.149362, 0.17384, 0.195, 0.243076, 0.291081, 0.400599, 0.509879, 0.759903, 1.0096", \
          "0.116524, 0.126196, 0.144987, 0.178172, 0.207647, 0.232274, 0.280837, 0.328744, 0.438235, 0.547553, 0.79758, 1.04718", \
          "0.148132, 0.161293, 0.18686, 0.231793, 0.271311, 0.30397, 0.36467, 0.41463, 0.523776, 0.633016, 0.883087, 1.13263", \
          "0.173142, 0.18923, 0.220583, 0.275734, 0.324123, 0.36391, 0.437336, 0.49695, 0.609819, 0.718826, 0.968741, 1.21829", \
          "0.217099, 0.238529, 0.280645, 0.355316, 0.420974, 0.474869, 0.573655, 0.652996, 0.797285, 0.913824, 1.16295, 1.41223", \
          "0.251652, 0.277305, 0.328062, 0.41895, 0.499341, 0.565409, 0.686417, 0.783253, 0.95812, 1.09775, 1.35808, 1.60683" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0214567, 0.0259897, 0.0363691, 0.0601008, 0.0872797, 0.114455, 0.176632, 0.238873, 0.381359, 0.523908, 0.850538, 1.17678", \
          "0.0214604, 0.02599, 0.0363662, 0.0601009, 0.0872841, 0.114457, 0.176639, 0.238878, 0.381357, 0.523922, 0.850524, 1.17676", \
          "0.0214613, 0.0259883, 0.0363722, 0.0601047, 0.0872855, 0.114459, 0.17664, 0.238885, 0.381355, 0.523907, 0.85053, 1.17678", \
          "0.0235012, 0.027261, 0.0366017, 0.0601111, 0.0872891, 0.114453, 0.176638, 0.238878, 0.381375, 0.52392, 0.850536, 1.17679", \
          "0.0378868, 0.0413768, 0.048166, 0.065687, 0.0892825, 0.114824, 0.176652, 0.238896, 0.381383, 0.523903, 0.850538, 1.17679", \
          "0.0524523, 0.0567404, 0.0653321, 0.0813707, 0.100362, 0.122262, 0.178259, 0.238901, 0.381364, 0.523939, 0.850537, 1.17681", \
          "0.0656887, 0.0707867, 0.0808101, 0.0992734, 0.116803, 0.135452, 0.185697, 0.241946, 0.381381, 0.523928, 0.85056, 1.17682", \
          "0.0920936, 0.0989924, 0.112239, 0.135604, 0.156984, 0.175562, 0.215759, 0.263072, 0.38769, 0.524306, 0.850549, 1.17684", \
          "0.115047, 0.123698, 0.1401, 0.168323, 0.193389, 0.214683, 0.256349, 0.296269, 0.407163, 0.533521, 0.850594, 1.17686", \
          "0.159116, 0.171388, 0.194512, 0.233432, 0.266695, 0.294011, 0.345574, 0.389114, 0.47966, 0.585197, 0.867253, 1.17815", \
          "0.196716, 0.212074, 0.241195, 0.290245, 0.331504, 0.364802, 0.426053, 0.476556, 0.57332, 0.663073, 0.913505, 1.20077" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0220603, 0.0243244, 0.0293811, 0.0406527, 0.05336, 0.0659736, 0.0946867, 0.123333, 0.188767, 0.254159, 0.403863, 0.553347", \
          "0.0247816, 0.0270721, 0.0321754, 0.0435048, 0.0562432, 0.0688749, 0.0976091, 0.126267, 0.191716, 0.257107, 0.406816, 0.556296", \
          "0.0312821, 0.0335987, 0.038755, 0.050163, 0.0629659, 0.0756328, 0.104411, 0.133093, 0.19856, 0.26397, 0.413695, 0.56317", \
          "0.0465259, 0.048925, 0.0540549, 0.0655164, 0.0783646, 0.0910691, 0.119912, 0.148637, 0.214158, 0.279595, 0.429346, 0.578853", \
          "0.0727137, 0.0768109, 0.0850121, 0.099995, 0.113601, 0.126336, 0.155216, 0.183967, 0.249519, 0.314963, 0.464751, 0.614271", \
          "0.0943355, 0.0999544, 0.111208, 0.1317, 0.150168, 0.165577, 0.195252, 0.22401, 0.289582, 0.355026, 0.504785, 0.654301", \
          "0.111677, 0.118625, 0.132548, 0.157896, 0.180705, 0.199669, 0.234845, 0.264136, 0.329718, 0.395159, 0.544886, 0.694388", \
          "0.142142, 0.151664, 0.170788, 0.2057, 0.237091, 0.263133, 0.311212, 0.349909, 0.420546, 0.48601, 0.635705, 0.785139", \
          "0.165497, 0.177202, 0.20078, 0.243969, 0.282858, 0.31514, 0.374598, 0.422319, 0.508236, 0.576871, 0.726599, 0.87599", \
          "0.204367, 0.220098, 0.252053, 0.311063, 0.364531, 0.408983, 0.49093, 0.556539, 0.674117, 0.766606, 0.932004, 1.08143", \
          "0.232323, 0.251446, 0.290249, 0.362435, 0.428307, 0.483285, 0.5848, 0.666145, 0.811658, 0.925775, 1.12811, 1.28702" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0177302, 0.020693, 0.0274779, 0.0429847, 0.0607277, 0.0784704, 0.11904, 0.15963, 0.252507, 0.345444, 0.558275, 0.770854", \
          "0.0177273, 0.0206894, 0.0274804, 0.0429803, 0.0607343, 0.0784721, 0.119038, 0.159619, 0.252525, 0.34543, 0.558294, 0.770896", \
          "0.0177193, 0.0206922, 0.0274837, 0.0429899, 0.0607371, 0.0784625, 0.119039, 0.159633, 0.252527, 0.34543, 0.55824, 0.770911", \
          "0.0209857, 0.0233097, 0.0289974, 0.0432575, 0.0607514, 0.0784803, 0.119045, 0.159639, 0.252512, 0.345424, 0.558295, 0.770861", \
          "0.0355577, 0.0381769, 0.0433877, 0.0536641, 0.0672376, 0.0822035, 0.119636, 0.159653, 0.25254, 0.34544, 0.558312, 0.770842", \
          "0.0499209, 0.0533472, 0.0601085, 0.0723808, 0.0837395, 0.0957604, 0.127667, 0.163367, 0.25256, 0.34547, 0.558311, 0.770928", \
          "0.0628856, 0.0670832, 0.0752538, 0.0898563, 0.103097, 0.114323, 0.141619, 0.173449, 0.255791, 0.345543, 0.558332, 0.770889", \
          "0.0888815, 0.0946841, 0.10583, 0.125304, 0.142501, 0.15687, 0.184136, 0.209135, 0.278041, 0.357323, 0.558669, 0.770898", \
          "0.111759, 0.119037, 0.132971, 0.157014, 0.177898, 0.195099, 0.227276, 0.253975, 0.312747, 0.382835, 0.568001, 0.77149", \
          "0.156291, 0.166575, 0.186342, 0.220059, 0.248774, 0.272036, 0.314433, 0.348719, 0.412496, 0.468103, 0.621785, 0.800824", \
          "0.194685, 0.207619, 0.232564, 0.275249, 0.311363, 0.340319, 0.392313, 0.433763, 0.509308, 0.571078, 0.702861, 0.860645" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0358419, 0.0394576, 0.0475945, 0.0659343, 0.0868025, 0.107627, 0.155222, 0.202841, 0.311811, 0.420818, 0.670561, 0.920034", \
          "0.0384702, 0.0421608, 0.050429, 0.0689347, 0.0898955, 0.110768, 0.158414, 0.206064, 0.315058, 0.424076, 0.673836, 0.923314", \
          "0.0450771, 0.0488042, 0.0571708, 0.0758592, 0.0969623, 0.117923, 0.16569, 0.213396, 0.322454, 0.4315, 0.681288, 0.93078", \
          "0.0600925, 0.0637781, 0.072128, 0.0909105, 0.112124, 0.133176, 0.181107, 0.228909, 0.338097, 0.447209, 0.697058, 0.946583", \
          "0.0898829, 0.0944355, 0.104004, 0.123149, 0.144392, 0.165515, 0.213587, 0.261515, 0.370917, 0.480142, 0.730117, 0.979706", \
          "0.116403, 0.122256, 0.134275, 0.157579, 0.180465, 0.201625, 0.249772, 0.297768, 0.40729, 0.516645, 0.766868, 1.0166", \
          "0.138676, 0.145845, 0.160353, 0.187755, 0.214015, 0.23734, 0.285923, 0.33398, 0.443585, 0.553005, 0.803319, 1.05316", \
          "0.179365, 0.189419, 0.209457, 0.246076, 0.279785, 0.308791, 0.36581, 0.415733, 0.525601, 0.635144, 0.88561, 1.13551", \
          "0.211595, 0.224366, 0.249655, 0.295193, 0.336221, 0.370837, 0.437262, 0.494028, 0.60747, 0.717206, 0.967869, 1.21786", \
          "0.266803, 0.285144, 0.321257, 0.385571, 0.442354, 0.489237, 0.576445, 0.648307, 0.785039, 0.90213, 1.15354, 1.40383", \
          "0.308017, 0.331191, 0.376959, 0.458207, 0.529561, 0.587986, 0.695114, 0.781705, 0.942229, 1.07607, 1.33884, 1.58963" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0214539, 0.0259889, 0.0363702, 0.0601034, 0.0872831, 0.114457, 0.176634, 0.238885, 0.381359, 0.523922, 0.850529, 1.1768", \
          "0.0214602, 0.0259911, 0.0363707, 0.0601026, 0.0872803, 0.114449, 0.176635, 0.238882, 0.38137, 0.523918, 0.850492, 1.17675", \
          "0.0214603, 0.0259908, 0.0363718, 0.0601043, 0.0872837, 0.114459, 0.176638, 0.238877, 0.381372, 0.523914, 0.850515, 1.17676", \
          "0.0215267, 0.0260229, 0.0363787, 0.0601027, 0.0872815, 0.114458, 0.176642, 0.238889, 0.381375, 0.523921, 0.850541, 1.17675", \
          "0.0282874, 0.0322395, 0.0408857, 0.0621033, 0.0878012, 0.11448, 0.176644, 0.238887, 0.38136, 0.523918, 0.850534, 1.17677", \
          "0.037263, 0.0417924, 0.0513497, 0.0708497, 0.0938959, 0.118336, 0.177309, 0.238902, 0.381365, 0.523935, 0.85055, 1.17679", \
          "0.0464044, 0.0513913, 0.0617847, 0.0825953, 0.104072, 0.126445, 0.181806, 0.24057, 0.381399, 0.523948, 0.850549, 1.17681", \
          "0.0667237, 0.0728534, 0.0851778, 0.108655, 0.13197, 0.153557, 0.201717, 0.254513, 0.385561, 0.524215, 0.850581, 1.17684", \
          "0.0863593, 0.0935474, 0.107834, 0.134137, 0.159291, 0.182096, 0.23028, 0.277587, 0.399055, 0.53076, 0.850559, 1.17686", \
          "0.127982, 0.137512, 0.156029, 0.188918, 0.218762, 0.244624, 0.297016, 0.345169, 0.451058, 0.567752, 0.863314, 1.17824", \
          "0.166637, 0.178214, 0.200679, 0.24009, 0.274819, 0.304144, 0.361474, 0.412549, 0.520181, 0.62486, 0.897087, 1.19553" \
          );
        }
      }
    }
  }
}
