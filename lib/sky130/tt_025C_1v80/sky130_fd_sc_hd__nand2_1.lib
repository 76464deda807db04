/* grazespan_sky130_fd_sc_hd__nand2_1_tt_025C_1v80: written by `graze liberty sky130 tt_025C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_025C_1v80") {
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
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__nand2";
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
      capacitance : 0.00250024;
      rise_capacitance : 0.00250041;
      fall_capacitance : 0.00250006;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00242694;
      rise_capacitance : 0.00244159;
      fall_capacitance : 0.00241229;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0250448, 0.0272135, 0.0293393, 0.0338583, 0.0382962, 0.047774, 0.0571551, 0.0773725, 0.0975129, 0.141108, 0.184583, 0.278919, 0.37329, 0.782676", \
          "0.0270743, 0.0292791, 0.0314457, 0.0360619, 0.0405809, 0.0501993, 0.0596732, 0.0800196, 0.100234, 0.143916, 0.187434, 0.281816, 0.376214, 0.785646", \
          "0.0325896, 0.0347602, 0.0369115, 0.0415287, 0.0460816, 0.0557956, 0.0653702, 0.0858842, 0.106216, 0.150042, 0.193645, 0.28812, 0.382566, 0.792073", \
          "0.0464234, 0.0486894, 0.0507507, 0.0552269, 0.0596905, 0.0693313, 0.0789021, 0.0994941, 0.119925, 0.163942, 0.207667, 0.302302, 0.396835, 0.806472", \
          "0.0697392, 0.0733457, 0.0767207, 0.083432, 0.0894862, 0.101062, 0.111098, 0.131487, 0.151856, 0.195892, 0.239705, 0.334522, 0.429176, 0.839069", \
          "0.105608, 0.111354, 0.116736, 0.12742, 0.137027, 0.155269, 0.171047, 0.200016, 0.224464, 0.269587, 0.313229, 0.407954, 0.502637, 0.912739", \
          "0.160924, 0.169805, 0.178176, 0.194912, 0.210076, 0.239048, 0.264174, 0.310238, 0.348829, 0.417734, 0.474491, 0.575966, 0.670298, 1.07998", \
          "0.209409, 0.220608, 0.231225, 0.252555, 0.272048, 0.309584, 0.342423, 0.403068, 0.454076, 0.545096, 0.619749, 0.751476, 0.859586, 1.26977", \
          "0.251686, 0.264694, 0.277001, 0.301861, 0.324642, 0.36878, 0.407665, 0.479998, 0.541216, 0.650851, 0.740834, 0.899167, 1.02833, 1.46028" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.022072, 0.0248847, 0.0276943, 0.0337986, 0.0399067, 0.053143, 0.0663751, 0.0951137, 0.123869, 0.186252, 0.248519, 0.38377, 0.519079, 1.10621", \
          "0.0220739, 0.0248813, 0.0276961, 0.0338014, 0.0399074, 0.0531388, 0.0663814, 0.0951223, 0.123871, 0.186251, 0.248536, 0.383771, 0.519103, 1.10627", \
          "0.0220715, 0.0248852, 0.0276923, 0.0337983, 0.0399052, 0.0531443, 0.0663817, 0.0951193, 0.123872, 0.186247, 0.248537, 0.383772, 0.519105, 1.10626", \
          "0.0261312, 0.0282569, 0.0304928, 0.0356033, 0.040994, 0.0533245, 0.0663865, 0.0951253, 0.123868, 0.186258, 0.248531, 0.383773, 0.519107, 1.10621", \
          "0.041389, 0.0437588, 0.0459999, 0.0505952, 0.0544194, 0.0636085, 0.0738817, 0.0984831, 0.125028, 0.186265, 0.248527, 0.38375, 0.519112, 1.10629", \
          "0.0675879, 0.0711715, 0.0745005, 0.0811518, 0.0871481, 0.0987149, 0.108991, 0.128519, 0.14878, 0.198966, 0.254296, 0.383926, 0.519127, 1.10626", \
          "0.110191, 0.116084, 0.121572, 0.132417, 0.142119, 0.160339, 0.175954, 0.204539, 0.228827, 0.274004, 0.315744, 0.420221, 0.537291, 1.10629", \
          "0.147156, 0.154892, 0.162174, 0.176611, 0.189653, 0.21432, 0.235357, 0.27341, 0.304972, 0.361709, 0.409505, 0.501013, 0.600434, 1.11682", \
          "0.179347, 0.188373, 0.196919, 0.214107, 0.22971, 0.259583, 0.285319, 0.33193, 0.370396, 0.438364, 0.494384, 0.596221, 0.686275, 1.15618" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0220612, 0.0237878, 0.0254972, 0.0291654, 0.0327983, 0.0406088, 0.0483764, 0.0651755, 0.0819414, 0.118272, 0.154529, 0.233218, 0.311955, 0.65353", \
          "0.0237197, 0.0254886, 0.0272362, 0.0309735, 0.0346599, 0.0425517, 0.0503676, 0.0672301, 0.084031, 0.120402, 0.156679, 0.235386, 0.314134, 0.655724", \
          "0.028117, 0.0299093, 0.0316814, 0.0354752, 0.039215, 0.0472001, 0.0550836, 0.0720521, 0.0889226, 0.125369, 0.16168, 0.240439, 0.319201, 0.66083", \
          "0.0378181, 0.0400635, 0.042185, 0.0464453, 0.0502678, 0.0582725, 0.0662047, 0.083261, 0.100189, 0.13672, 0.173094, 0.251927, 0.330725, 0.672422", \
          "0.05052, 0.0539258, 0.0571441, 0.0635867, 0.0694559, 0.0807767, 0.0907382, 0.109397, 0.126299, 0.162861, 0.199256, 0.278082, 0.356918, 0.698698", \
          "0.0642026, 0.0694187, 0.0743316, 0.0841843, 0.0931469, 0.1104, 0.125534, 0.15374, 0.177835, 0.221865, 0.259276, 0.337948, 0.416681, 0.758155", \
          "0.072912, 0.0807896, 0.0882418, 0.103193, 0.116831, 0.143149, 0.166261, 0.20933, 0.24604, 0.312765, 0.368589, 0.469241, 0.553507, 0.893987", \
          "0.0700976, 0.0800885, 0.0895595, 0.108582, 0.125972, 0.159605, 0.189248, 0.244623, 0.291903, 0.377883, 0.449705, 0.578682, 0.685991, 1.04863", \
          "0.06131, 0.073038, 0.084087, 0.106381, 0.126761, 0.166257, 0.201118, 0.266419, 0.322301, 0.424093, 0.509206, 0.661905, 0.78866, 1.20355" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0178901, 0.0200747, 0.0222616, 0.027004, 0.0317475, 0.0420174, 0.0522946, 0.0745894, 0.0968882, 0.145261, 0.193558, 0.298411, 0.403393, 0.858735", \
          "0.0178937, 0.020074, 0.0222673, 0.0270092, 0.0317503, 0.0420208, 0.0522955, 0.0745906, 0.0968766, 0.145266, 0.19357, 0.29843, 0.403362, 0.858739", \
          "0.0179709, 0.020054, 0.0222446, 0.0270026, 0.0317489, 0.0420213, 0.0522894, 0.0745927, 0.0968881, 0.145259, 0.193548, 0.298412, 0.403389, 0.858696", \
          "0.0236601, 0.0251857, 0.0267835, 0.0304715, 0.0343622, 0.0433746, 0.0528659, 0.0745875, 0.0968833, 0.145275, 0.193575, 0.29844, 0.403387, 0.858688", \
          "0.0359213, 0.038248, 0.0404577, 0.044969, 0.0491747, 0.0575673, 0.0648921, 0.0823116, 0.10142, 0.146183, 0.193586, 0.298432, 0.403404, 0.858744", \
          "0.0581526, 0.0615258, 0.0646857, 0.071035, 0.0768096, 0.0880412, 0.0980833, 0.117415, 0.134674, 0.170086, 0.209302, 0.303095, 0.403896, 0.858783", \
          "0.0962299, 0.101361, 0.10617, 0.11576, 0.124469, 0.141132, 0.155735, 0.18299, 0.2065, 0.250535, 0.289045, 0.364997, 0.447124, 0.861543", \
          "0.131498, 0.138042, 0.144196, 0.156499, 0.16763, 0.189076, 0.207812, 0.242603, 0.2723, 0.326721, 0.373198, 0.460108, 0.536729, 0.901244", \
          "0.163062, 0.170731, 0.177945, 0.19241, 0.205522, 0.230847, 0.252997, 0.294159, 0.329159, 0.392936, 0.446673, 0.545688, 0.631293, 0.970196" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0327494, 0.0348201, 0.0368732, 0.0412909, 0.0456716, 0.055096, 0.0644598, 0.0846864, 0.104847, 0.148489, 0.191999, 0.286386, 0.380797, 0.790242", \
          "0.03505, 0.0371444, 0.0392202, 0.0436804, 0.0480937, 0.0575695, 0.0669665, 0.0872387, 0.107426, 0.1511, 0.194625, 0.28903, 0.38345, 0.792925", \
          "0.0408104, 0.0429233, 0.0450184, 0.049515, 0.0539628, 0.0635016, 0.0729532, 0.0933053, 0.113546, 0.157285, 0.200846, 0.295292, 0.389728, 0.799238", \
          "0.0547925, 0.0568849, 0.0589681, 0.0634534, 0.0679006, 0.0774576, 0.0869327, 0.107348, 0.127647, 0.171478, 0.2151, 0.309622, 0.404099, 0.813667", \
          "0.0835518, 0.0864169, 0.089145, 0.0947244, 0.0998937, 0.110049, 0.119456, 0.139798, 0.160074, 0.203922, 0.247586, 0.342184, 0.436715, 0.846378", \
          "0.128653, 0.133154, 0.137467, 0.146247, 0.154356, 0.17022, 0.184334, 0.210973, 0.233949, 0.278087, 0.321633, 0.416135, 0.510645, 0.920374", \
          "0.198037, 0.205129, 0.211888, 0.225729, 0.238581, 0.263781, 0.286215, 0.3284, 0.364522, 0.430174, 0.485051, 0.584639, 0.67886, 1.08808", \
          "0.257394, 0.266439, 0.275151, 0.293022, 0.309728, 0.342586, 0.37199, 0.42758, 0.475295, 0.561933, 0.634008, 0.762553, 0.868901, 1.2782", \
          "0.308248, 0.318812, 0.328982, 0.349931, 0.36954, 0.408414, 0.443379, 0.509834, 0.567131, 0.671499, 0.758306, 0.91272, 1.0397, 1.46895" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0289078, 0.0317281, 0.0345514, 0.0406713, 0.046796, 0.0600651, 0.0733293, 0.102131, 0.130928, 0.193388, 0.25573, 0.391074, 0.526474, 1.11382", \
          "0.0289037, 0.0317306, 0.0345524, 0.0406742, 0.0467966, 0.0600617, 0.0733336, 0.102127, 0.130929, 0.193391, 0.255731, 0.391076, 0.526478, 1.11381", \
          "0.0289109, 0.031732, 0.0345548, 0.0406749, 0.0467956, 0.0600666, 0.0733275, 0.102126, 0.130926, 0.193395, 0.255739, 0.391061, 0.526485, 1.11383", \
          "0.0305398, 0.0330432, 0.0356006, 0.0412688, 0.0470664, 0.0600641, 0.0733391, 0.102128, 0.130928, 0.193383, 0.255742, 0.391071, 0.526475, 1.11382", \
          "0.0439707, 0.0462801, 0.0483896, 0.0526578, 0.0571673, 0.0675861, 0.0786755, 0.104397, 0.131586, 0.193393, 0.255733, 0.391079, 0.526477, 1.11384", \
          "0.0707971, 0.0741406, 0.0773179, 0.0836831, 0.0895348, 0.100935, 0.111154, 0.131202, 0.152659, 0.2044, 0.260601, 0.391132, 0.526503, 1.11385", \
          "0.11579, 0.121228, 0.126356, 0.13654, 0.145743, 0.1633, 0.178555, 0.20678, 0.230967, 0.276152, 0.319147, 0.425437, 0.543541, 1.11384", \
          "0.154185, 0.161555, 0.168475, 0.182243, 0.194749, 0.218449, 0.238925, 0.276227, 0.307485, 0.363902, 0.411742, 0.504088, 0.605025, 1.1238", \
          "0.1863, 0.195239, 0.203593, 0.220357, 0.235523, 0.264591, 0.289622, 0.335299, 0.373251, 0.440667, 0.496551, 0.598442, 0.689489, 1.16239" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0257482, 0.0274445, 0.0291265, 0.0327573, 0.0363642, 0.0441408, 0.0518854, 0.0686607, 0.0854117, 0.121731, 0.157978, 0.236665, 0.315397, 0.656973", \
          "0.0278656, 0.0295966, 0.0313117, 0.0349965, 0.0386435, 0.0464783, 0.0542607, 0.0710804, 0.0878618, 0.12421, 0.160471, 0.239171, 0.31791, 0.659499", \
          "0.0323533, 0.0341172, 0.0358612, 0.0396049, 0.0433004, 0.0512158, 0.0590586, 0.0759645, 0.0927894, 0.129196, 0.165485, 0.244217, 0.322973, 0.664573", \
          "0.0412908, 0.0432864, 0.045223, 0.049246, 0.0530274, 0.0610373, 0.0689538, 0.0859752, 0.10289, 0.139408, 0.175762, 0.254564, 0.333354, 0.675031", \
          "0.0551244, 0.0578764, 0.0604946, 0.065822, 0.0707757, 0.0806597, 0.0897825, 0.108106, 0.125229, 0.161974, 0.198484, 0.277501, 0.356368, 0.698173", \
          "0.0718906, 0.0762084, 0.0802969, 0.0885102, 0.0960246, 0.110567, 0.123433, 0.147816, 0.169306, 0.210998, 0.249101, 0.32858, 0.407774, 0.750177", \
          "0.0846113, 0.0915821, 0.098156, 0.111326, 0.1233, 0.14633, 0.166474, 0.203901, 0.235782, 0.294003, 0.343596, 0.43735, 0.521926, 0.866455", \
          "0.0840845, 0.0933225, 0.102028, 0.119454, 0.135287, 0.165675, 0.192247, 0.241434, 0.283151, 0.358525, 0.421456, 0.535631, 0.633758, 0.996527", \
          "0.077032, 0.08808, 0.098496, 0.119368, 0.138339, 0.174781, 0.206642, 0.265667, 0.315661, 0.405858, 0.480766, 0.615002, 0.727554, 1.12309" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.03813, 0.05221, 0.1133");
          values ( \
          "0.0178906, 0.0200778, 0.0222666, 0.0270043, 0.0317477, 0.042024, 0.0522874, 0.0745877, 0.096884, 0.145262, 0.193551, 0.298444, 0.403392, 0.858693", \
          "0.0178987, 0.0200801, 0.0222634, 0.0270083, 0.0317448, 0.0420226, 0.0522929, 0.0745877, 0.0968803, 0.145259, 0.19357, 0.298417, 0.403395, 0.858708", \
          "0.0179378, 0.0201036, 0.0222851, 0.0270174, 0.031751, 0.0420181, 0.0522934, 0.0745901, 0.0968792, 0.14527, 0.193556, 0.29842, 0.403396, 0.858731", \
          "0.0206343, 0.0224813, 0.024397, 0.0286623, 0.0330214, 0.0427182, 0.0526132, 0.0746008, 0.0968881, 0.145274, 0.193572, 0.298444, 0.403385, 0.858741", \
          "0.0298163, 0.0318182, 0.033796, 0.0379841, 0.0420804, 0.0508294, 0.0593218, 0.0789296, 0.0995327, 0.145995, 0.193607, 0.298462, 0.403396, 0.858745", \
          "0.0488568, 0.0514223, 0.053899, 0.0589681, 0.0637785, 0.0735022, 0.0826603, 0.101599, 0.120028, 0.16011, 0.20306, 0.301697, 0.404051, 0.858781", \
          "0.0845313, 0.0881211, 0.091574, 0.09862, 0.105171, 0.11811, 0.129844, 0.152763, 0.173544, 0.215192, 0.254898, 0.339897, 0.430443, 0.861509", \
          "0.119287, 0.123654, 0.127891, 0.136518, 0.144642, 0.160663, 0.175032, 0.202729, 0.227157, 0.274341, 0.31708, 0.404071, 0.488631, 0.885816", \
          "0.150659, 0.155615, 0.160511, 0.170448, 0.179894, 0.198443, 0.215182, 0.247148, 0.275164, 0.328145, 0.375024, 0.46692, 0.553447, 0.928524" \
          );
        }
      }
    }
  }
}
