/* grazespan_sg13g2_inv_4_typ_1p08V_m40C: written by `graze liberty sg13g2 typ_1p08V_m40C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_typ_1p08V_m40C") {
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
  nom_temperature : -40;
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_m40C") {
    process : 1;
    temperature : -40;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_m40C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_inv_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
  }
  cell ("sg13g2_inv_4") {
    area : 10.8864;
    cell_footprint : "inv";
    pin ("A") {
      direction : input;
      capacitance : 0.012529;
      rise_capacitance : 0.0125272;
      fall_capacitance : 0.0125308;
    }
    pin ("Y") {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0106866, 0.0117002, 0.0144306, 0.0180863, 0.0215783, 0.0314749, 0.0412233, 0.0694532, 0.0976112, 0.179676, 0.261791, 0.501045, 0.740273", \
          "0.0134262, 0.0143824, 0.0170428, 0.0207183, 0.0242574, 0.0342625, 0.0440765, 0.0723881, 0.100579, 0.182679, 0.264808, 0.504075, 0.743313", \
          "0.0199376, 0.0210658, 0.023608, 0.0271924, 0.0307192, 0.0407694, 0.0506421, 0.079072, 0.107322, 0.189498, 0.271654, 0.510949, 0.750194", \
          "0.029461, 0.0313745, 0.0360362, 0.0413789, 0.0457472, 0.0559542, 0.0658267, 0.0943222, 0.122632, 0.204904, 0.287113, 0.526465, 0.76573", \
          "0.0426166, 0.0459135, 0.0539476, 0.0631298, 0.0705835, 0.0872703, 0.10001, 0.129234, 0.157554, 0.239889, 0.322134, 0.561531, 0.800846", \
          "0.0521381, 0.0566564, 0.0677151, 0.0804022, 0.0907155, 0.113738, 0.131208, 0.168431, 0.197208, 0.279534, 0.36179, 0.601195, 0.840491", \
          "0.0590602, 0.0645794, 0.0781627, 0.093845, 0.106629, 0.135197, 0.156843, 0.202758, 0.236613, 0.319271, 0.401514, 0.640932, 0.880179", \
          "0.0699436, 0.0772455, 0.0954138, 0.116652, 0.134121, 0.173426, 0.203283, 0.26642, 0.312651, 0.409259, 0.491498, 0.730871, 0.970096", \
          "0.0773205, 0.0860118, 0.107793, 0.133517, 0.15485, 0.20321, 0.24015, 0.318378, 0.375523, 0.494191, 0.581541, 0.82086, 1.06008", \
          "0.0875375, 0.0987015, 0.126876, 0.160547, 0.188806, 0.253854, 0.304186, 0.411639, 0.49031, 0.652909, 0.770473, 1.02443, 1.26355", \
          "0.093053, 0.106119, 0.139299, 0.179251, 0.213004, 0.291436, 0.352809, 0.485048, 0.582382, 0.7836, 0.92861, 1.22756, 1.46731" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00619935, 0.00729141, 0.0105181, 0.0152158, 0.0199262, 0.0336629, 0.0474053, 0.0874444, 0.127487, 0.244302, 0.361235, 0.701994, 1.04273", \
          "0.00618553, 0.00730018, 0.0105174, 0.0152187, 0.0199291, 0.033667, 0.0474054, 0.0874417, 0.127485, 0.244309, 0.361248, 0.701997, 1.04272", \
          "0.00817132, 0.0088554, 0.0112656, 0.0153717, 0.0199273, 0.0336677, 0.0474062, 0.0874451, 0.127493, 0.244313, 0.361251, 0.701996, 1.04272", \
          "0.0149888, 0.0159934, 0.018529, 0.0213537, 0.0243748, 0.0352953, 0.0477821, 0.0874507, 0.127492, 0.244315, 0.361245, 0.701979, 1.04271", \
          "0.0269693, 0.0286151, 0.0326291, 0.0373192, 0.0412363, 0.0504291, 0.0590203, 0.0910443, 0.12806, 0.244323, 0.361238, 0.702007, 1.04271", \
          "0.0381702, 0.0404904, 0.0460863, 0.052421, 0.0575921, 0.0694623, 0.0789491, 0.104551, 0.136156, 0.244469, 0.361256, 0.702014, 1.04272", \
          "0.0478485, 0.0508053, 0.0578866, 0.065814, 0.0721907, 0.0865297, 0.0977409, 0.123169, 0.150196, 0.248901, 0.361292, 0.702008, 1.04271", \
          "0.0665606, 0.0707181, 0.080778, 0.0920655, 0.101052, 0.120743, 0.13562, 0.168093, 0.193426, 0.273723, 0.372663, 0.702034, 1.04273", \
          "0.0827194, 0.0878784, 0.100465, 0.114721, 0.126125, 0.150889, 0.16927, 0.208458, 0.238259, 0.310788, 0.398042, 0.704586, 1.04272", \
          "0.114772, 0.121567, 0.138614, 0.158423, 0.174512, 0.209734, 0.235691, 0.289271, 0.328503, 0.413408, 0.483516, 0.743499, 1.0517", \
          "0.14347, 0.151581, 0.172075, 0.196237, 0.216135, 0.260447, 0.293345, 0.360669, 0.408896, 0.510492, 0.587909, 0.812072, 1.09107" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0100685, 0.0109359, 0.0132436, 0.0163071, 0.0192282, 0.0274851, 0.0356276, 0.0592111, 0.0827432, 0.15134, 0.219987, 0.419992, 0.619997", \
          "0.0129046, 0.0137345, 0.0160265, 0.0191475, 0.0221278, 0.0304993, 0.0386982, 0.0623588, 0.0859132, 0.154534, 0.22319, 0.42321, 0.623209", \
          "0.0196875, 0.0206675, 0.0229478, 0.0260254, 0.0290223, 0.0374842, 0.045751, 0.0694998, 0.0931009, 0.161779, 0.230442, 0.430466, 0.630476", \
          "0.0304582, 0.0321665, 0.0363083, 0.0410264, 0.0448618, 0.0536565, 0.0619603, 0.0858257, 0.10948, 0.178189, 0.246865, 0.446931, 0.646917", \
          "0.0465101, 0.0495428, 0.0568972, 0.0652291, 0.0719497, 0.0868451, 0.0980869, 0.12305, 0.146754, 0.215572, 0.284246, 0.484221, 0.684176", \
          "0.0591319, 0.0633839, 0.0737245, 0.0854724, 0.0949444, 0.115836, 0.1315, 0.164434, 0.189031, 0.257853, 0.326588, 0.526506, 0.726373", \
          "0.0689835, 0.0742563, 0.0871646, 0.101889, 0.113784, 0.140035, 0.15967, 0.200718, 0.230554, 0.300221, 0.368958, 0.568922, 0.768734", \
          "0.0860574, 0.0931954, 0.110847, 0.131257, 0.147863, 0.184707, 0.212297, 0.269695, 0.311073, 0.396162, 0.464875, 0.664856, 0.864687", \
          "0.0992937, 0.107888, 0.129342, 0.154414, 0.174995, 0.220991, 0.255558, 0.327538, 0.37927, 0.484947, 0.560932, 0.760792, 0.960645", \
          "0.12237, 0.133519, 0.161637, 0.195036, 0.222833, 0.285993, 0.334096, 0.434932, 0.507401, 0.654547, 0.759206, 0.977814, 1.1775", \
          "0.140409, 0.153542, 0.186878, 0.226801, 0.260337, 0.337487, 0.396938, 0.52272, 0.613554, 0.797788, 0.928264, 1.19283, 1.3947" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00476428, 0.00564167, 0.00820461, 0.0119147, 0.015632, 0.0264832, 0.0373316, 0.0689534, 0.100577, 0.192839, 0.285182, 0.554276, 0.823369", \
          "0.0047696, 0.00564514, 0.00819567, 0.0119188, 0.0156325, 0.0264788, 0.0373295, 0.0689511, 0.100581, 0.192836, 0.285174, 0.554281, 0.823339", \
          "0.00647768, 0.00700259, 0.00887295, 0.0120667, 0.0156378, 0.0264863, 0.0373295, 0.0689522, 0.100583, 0.19284, 0.28519, 0.554282, 0.823348", \
          "0.0124491, 0.0132692, 0.0153051, 0.0176437, 0.0198344, 0.0280977, 0.0377901, 0.0689613, 0.100585, 0.192842, 0.28518, 0.554292, 0.823336", \
          "0.0237812, 0.0251849, 0.0285336, 0.0323426, 0.0354611, 0.0426389, 0.0488083, 0.0728093, 0.101396, 0.192852, 0.285182, 0.554298, 0.823353", \
          "0.0346856, 0.036723, 0.0414957, 0.0467617, 0.0509691, 0.0603821, 0.0677258, 0.086246, 0.109775, 0.193275, 0.285192, 0.554272, 0.823401", \
          "0.0442669, 0.0469029, 0.0530628, 0.0597658, 0.0650419, 0.0765901, 0.0853852, 0.104771, 0.123793, 0.198318, 0.285489, 0.554278, 0.823365", \
          "0.0628265, 0.0667168, 0.0758245, 0.0856764, 0.0933307, 0.109572, 0.121522, 0.146905, 0.166215, 0.223643, 0.298246, 0.554319, 0.823434", \
          "0.0788442, 0.0837537, 0.0954686, 0.108264, 0.118186, 0.13908, 0.154115, 0.185221, 0.208263, 0.260748, 0.324136, 0.558502, 0.823455", \
          "0.110236, 0.116937, 0.13343, 0.151945, 0.166562, 0.197453, 0.219353, 0.263019, 0.294068, 0.359503, 0.40993, 0.599865, 0.835656", \
          "0.138266, 0.146423, 0.166407, 0.189622, 0.208205, 0.248202, 0.276703, 0.332779, 0.371598, 0.451101, 0.510184, 0.66931, 0.877566" \
          );
        }
      }
    }
  }
}
