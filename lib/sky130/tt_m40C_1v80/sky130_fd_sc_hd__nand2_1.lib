/* grazespan_sky130_fd_sc_hd__nand2_1_tt_m40C_1v80: written by `graze liberty sky130 tt_m40C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_m40C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_m40C_1v80") {
    process : 1;
    temperature : -40;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_m40C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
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
      capacitance : 0.0024442;
      rise_capacitance : 0.00244454;
      fall_capacitance : 0.00244386;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00236393;
      rise_capacitance : 0.00237627;
      fall_capacitance : 0.00235159;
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
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0265837, 0.0289287, 0.0312331, 0.0361298, 0.0409373, 0.0512033, 0.0613595, 0.0832492, 0.105052, 0.152237, 0.19929, 0.403529, 0.846581", \
          "0.0287854, 0.0311646, 0.0335091, 0.0384966, 0.0433918, 0.0538068, 0.0640679, 0.0860992, 0.107985, 0.155273, 0.202379, 0.4067, 0.849808", \
          "0.034842, 0.037179, 0.0394977, 0.0444754, 0.0493908, 0.0598999, 0.07026, 0.0924754, 0.114491, 0.161943, 0.209146, 0.413637, 0.856822", \
          "0.0501702, 0.0524048, 0.0546389, 0.0594771, 0.0643038, 0.0747134, 0.0850554, 0.107329, 0.129447, 0.177103, 0.224445, 0.429214, 0.872576", \
          "0.0797022, 0.083204, 0.0864818, 0.0929934, 0.0988736, 0.110078, 0.120242, 0.142306, 0.164345, 0.212014, 0.259449, 0.464566, 0.908214", \
          "0.129406, 0.13509, 0.140387, 0.150847, 0.16022, 0.177947, 0.193247, 0.221371, 0.245174, 0.292485, 0.339756, 0.544841, 0.988796", \
          "0.213066, 0.222472, 0.231223, 0.24846, 0.263852, 0.292812, 0.317601, 0.362632, 0.400153, 0.467032, 0.522227, 0.727906, 1.17157", \
          "0.288891, 0.301536, 0.313346, 0.336619, 0.357406, 0.396512, 0.429946, 0.490472, 0.540636, 0.629381, 0.701882, 0.935936, 1.37881", \
          "0.355368, 0.3707, 0.385024, 0.413362, 0.43872, 0.486505, 0.527376, 0.601318, 0.662495, 0.770373, 0.858087, 1.13741, 1.58669" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0231453, 0.0261479, 0.0291452, 0.0356684, 0.0421833, 0.0563219, 0.0704566, 0.101145, 0.131846, 0.198454, 0.264953, 0.553878, 1.18083", \
          "0.0231422, 0.0261419, 0.0291506, 0.0356683, 0.0421869, 0.0563197, 0.0704567, 0.10114, 0.131846, 0.198449, 0.264957, 0.55388, 1.18087", \
          "0.0231433, 0.0261494, 0.0291503, 0.0356654, 0.0421886, 0.0563216, 0.0704532, 0.101146, 0.131845, 0.198461, 0.264962, 0.553891, 1.18088", \
          "0.0256384, 0.0281067, 0.0306583, 0.0364528, 0.0425015, 0.0563286, 0.0704597, 0.101152, 0.131851, 0.198455, 0.264954, 0.553895, 1.18085", \
          "0.0392986, 0.0416105, 0.0438374, 0.0479503, 0.0523756, 0.0631174, 0.0748649, 0.102535, 0.131971, 0.198469, 0.264968, 0.553893, 1.18088", \
          "0.0652271, 0.0684931, 0.071556, 0.0777362, 0.0833734, 0.0944617, 0.104453, 0.124943, 0.148339, 0.205241, 0.266971, 0.553904, 1.18085", \
          "0.111985, 0.117128, 0.121909, 0.131377, 0.139859, 0.155988, 0.17009, 0.19661, 0.219744, 0.264088, 0.311755, 0.561696, 1.18095", \
          "0.15515, 0.162165, 0.168661, 0.181444, 0.192786, 0.214073, 0.232348, 0.266035, 0.294716, 0.347752, 0.393812, 0.606155, 1.18276", \
          "0.192715, 0.201426, 0.209501, 0.225269, 0.239238, 0.265276, 0.287469, 0.327739, 0.361658, 0.423288, 0.475683, 0.67327, 1.20452" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0192399, 0.0207385, 0.0222251, 0.025418, 0.0285816, 0.035393, 0.0421695, 0.0568349, 0.0714795, 0.103218, 0.134889, 0.272433, 0.570881", \
          "0.0211648, 0.0227007, 0.0242184, 0.0274627, 0.0306677, 0.0375388, 0.0443537, 0.0590666, 0.0737356, 0.105502, 0.13719, 0.27475, 0.573198", \
          "0.0259889, 0.0275448, 0.0290821, 0.0323755, 0.0356234, 0.042565, 0.0494371, 0.0642362, 0.0789511, 0.110775, 0.142484, 0.280093, 0.578567", \
          "0.0358882, 0.0379594, 0.0399086, 0.0438173, 0.0473803, 0.0543685, 0.061266, 0.0761162, 0.0908716, 0.122769, 0.154534, 0.292215, 0.590733", \
          "0.0492561, 0.0524262, 0.0554053, 0.0613682, 0.0667892, 0.077205, 0.0863521, 0.103454, 0.118384, 0.150249, 0.181994, 0.319728, 0.618303", \
          "0.0650144, 0.0699678, 0.0746279, 0.0838966, 0.0922804, 0.108338, 0.122346, 0.14836, 0.170518, 0.210906, 0.244956, 0.382281, 0.680667", \
          "0.0766958, 0.0846572, 0.0921121, 0.106905, 0.120204, 0.145512, 0.167463, 0.207871, 0.242018, 0.303691, 0.355088, 0.524675, 0.822607", \
          "0.0742215, 0.0848785, 0.0948285, 0.11456, 0.132273, 0.165867, 0.194895, 0.248073, 0.292797, 0.373107, 0.439684, 0.657223, 0.984316", \
          "0.063661, 0.07658, 0.088695, 0.11264, 0.134123, 0.174865, 0.209979, 0.274159, 0.327962, 0.42423, 0.503746, 0.76198, 1.14276" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0151379, 0.0170128, 0.0189, 0.0229798, 0.0270604, 0.0359004, 0.0447369, 0.0639253, 0.0831227, 0.124766, 0.166317, 0.346898, 0.738825", \
          "0.0151311, 0.0170162, 0.0189027, 0.0229792, 0.0270596, 0.0358974, 0.0447382, 0.063935, 0.0831145, 0.124764, 0.166341, 0.34692, 0.738732", \
          "0.0154268, 0.0171752, 0.0189562, 0.02297, 0.0270592, 0.0359093, 0.044739, 0.0639318, 0.0831241, 0.12477, 0.166342, 0.34693, 0.738768", \
          "0.0211461, 0.0226567, 0.0239709, 0.0269911, 0.030226, 0.0377451, 0.0457215, 0.06402, 0.0831379, 0.124769, 0.166349, 0.346914, 0.738829", \
          "0.0326847, 0.0347583, 0.0367275, 0.0407251, 0.0444469, 0.051826, 0.0584004, 0.072789, 0.0887262, 0.126416, 0.166485, 0.346931, 0.738854", \
          "0.0541034, 0.0570982, 0.0599211, 0.0655549, 0.070708, 0.0807229, 0.0896516, 0.106782, 0.122013, 0.151958, 0.184535, 0.348397, 0.738853", \
          "0.0928667, 0.0973901, 0.101652, 0.110087, 0.117691, 0.132297, 0.145092, 0.1692, 0.190094, 0.229113, 0.263066, 0.396145, 0.744481", \
          "0.129809, 0.135775, 0.141332, 0.152302, 0.162134, 0.180845, 0.197145, 0.227485, 0.253522, 0.301582, 0.342735, 0.48689, 0.789948", \
          "0.162907, 0.170139, 0.176848, 0.190035, 0.201837, 0.224215, 0.24352, 0.279223, 0.309691, 0.365502, 0.412963, 0.576173, 0.86255" \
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
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0349166, 0.0371488, 0.0393614, 0.0441258, 0.0488572, 0.0590398, 0.0691634, 0.0910419, 0.112856, 0.160084, 0.207178, 0.411522, 0.854689", \
          "0.0374493, 0.0397113, 0.0419525, 0.0467608, 0.0515265, 0.0617651, 0.0719283, 0.0938578, 0.115704, 0.162968, 0.21008, 0.414453, 0.857646", \
          "0.0437964, 0.046066, 0.0483189, 0.0531618, 0.0579625, 0.0682715, 0.0784901, 0.100507, 0.122409, 0.16975, 0.216902, 0.421351, 0.864582", \
          "0.0591259, 0.0613788, 0.063619, 0.0684488, 0.0732425, 0.0835546, 0.0937896, 0.115868, 0.137831, 0.185273, 0.23249, 0.437068, 0.880364", \
          "0.0930479, 0.0958263, 0.0984851, 0.103915, 0.108948, 0.119161, 0.129334, 0.15134, 0.173282, 0.220746, 0.26801, 0.472749, 0.916188", \
          "0.151851, 0.15626, 0.160466, 0.169019, 0.176909, 0.192333, 0.206041, 0.231954, 0.254458, 0.301723, 0.348899, 0.553579, 0.997114", \
          "0.251163, 0.258347, 0.265216, 0.279139, 0.291971, 0.316901, 0.338932, 0.380104, 0.415225, 0.479025, 0.53245, 0.737223, 1.18045", \
          "0.340872, 0.350579, 0.359833, 0.378618, 0.395897, 0.429471, 0.459081, 0.514264, 0.561076, 0.645563, 0.715584, 0.945492, 1.38806", \
          "0.418976, 0.430841, 0.442096, 0.464987, 0.486085, 0.527129, 0.563285, 0.6306, 0.687632, 0.790212, 0.874838, 1.14839, 1.59614" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0299798, 0.032999, 0.036015, 0.0425592, 0.0491024, 0.0632787, 0.0774498, 0.108202, 0.138963, 0.205665, 0.27224, 0.561335, 1.18848", \
          "0.0299812, 0.0329983, 0.0360163, 0.0425614, 0.0491033, 0.0632797, 0.0774473, 0.108201, 0.138964, 0.205665, 0.272229, 0.561343, 1.18851", \
          "0.0299793, 0.0330025, 0.0360137, 0.0425585, 0.0491054, 0.0632773, 0.0774467, 0.10821, 0.138961, 0.205661, 0.272231, 0.561329, 1.18851", \
          "0.0306384, 0.0334504, 0.0363098, 0.0426051, 0.0491058, 0.0632864, 0.0774525, 0.108209, 0.138965, 0.205666, 0.272246, 0.561341, 1.18854", \
          "0.0412987, 0.043436, 0.0456096, 0.0505866, 0.0557856, 0.0676716, 0.0802008, 0.108903, 0.138978, 0.205667, 0.27225, 0.561321, 1.18853", \
          "0.0668721, 0.0700866, 0.073125, 0.0792647, 0.0849117, 0.0960319, 0.105985, 0.128205, 0.152769, 0.211154, 0.273703, 0.561359, 1.18854", \
          "0.113518, 0.118482, 0.123135, 0.132461, 0.140878, 0.157049, 0.171215, 0.197867, 0.221165, 0.266453, 0.315591, 0.568349, 1.18853", \
          "0.157168, 0.163883, 0.170182, 0.18259, 0.193734, 0.21489, 0.2332, 0.266962, 0.295842, 0.34919, 0.395414, 0.61113, 1.19012", \
          "0.195447, 0.203726, 0.211437, 0.226719, 0.240353, 0.266097, 0.288222, 0.328587, 0.362593, 0.424503, 0.477134, 0.676861, 1.21118" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0224098, 0.0238845, 0.0253503, 0.0285103, 0.0316532, 0.038435, 0.0451969, 0.0598446, 0.0744767, 0.106207, 0.137872, 0.275407, 0.573853", \
          "0.0247167, 0.0262213, 0.0277097, 0.0309109, 0.0340849, 0.0409086, 0.0476935, 0.062376, 0.077028, 0.108776, 0.140453, 0.278001, 0.576455", \
          "0.0295842, 0.0311111, 0.0326238, 0.0358691, 0.0390774, 0.0459661, 0.0527957, 0.0675383, 0.0822222, 0.114007, 0.145701, 0.283287, 0.581743", \
          "0.0391796, 0.0409678, 0.0426968, 0.0462918, 0.0496971, 0.0566953, 0.063593, 0.0784417, 0.0932052, 0.125086, 0.15683, 0.294483, 0.59298", \
          "0.0543507, 0.0569066, 0.0593366, 0.06426, 0.0688149, 0.077816, 0.0860274, 0.102367, 0.117523, 0.149637, 0.181533, 0.319467, 0.618094", \
          "0.0746548, 0.0787009, 0.0825306, 0.0902089, 0.0972158, 0.110757, 0.122706, 0.145212, 0.164835, 0.202327, 0.236299, 0.375255, 0.67446", \
          "0.0954157, 0.10214, 0.108459, 0.121062, 0.132457, 0.154244, 0.173227, 0.208293, 0.238035, 0.292089, 0.337688, 0.498137, 0.80052", \
          "0.101526, 0.110809, 0.119504, 0.136777, 0.152329, 0.181857, 0.207402, 0.254219, 0.293545, 0.364214, 0.422858, 0.617761, 0.94124", \
          "0.098174, 0.109759, 0.1206, 0.142069, 0.161334, 0.197781, 0.229141, 0.286382, 0.334165, 0.419491, 0.489791, 0.718871, 1.076" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007925, 0.001085, 0.00172, 0.002355, 0.003732, 0.005109, 0.008099, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0151416, 0.0170186, 0.0188966, 0.0229835, 0.0270626, 0.0359064, 0.0447397, 0.0639233, 0.0831214, 0.124752, 0.166323, 0.346899, 0.738833", \
          "0.0151432, 0.0170161, 0.018904, 0.02298, 0.0270587, 0.0359045, 0.0447475, 0.0639343, 0.083125, 0.124748, 0.166334, 0.346918, 0.738838", \
          "0.0152094, 0.0170652, 0.0189322, 0.0229998, 0.0270698, 0.0359103, 0.0447425, 0.0639272, 0.083131, 0.124756, 0.166334, 0.346922, 0.738733", \
          "0.0182561, 0.0198105, 0.0213887, 0.0249593, 0.0286342, 0.0368461, 0.045256, 0.0639873, 0.0831354, 0.124778, 0.166346, 0.346937, 0.738799", \
          "0.0270011, 0.0287749, 0.0304936, 0.0341477, 0.0376887, 0.0451954, 0.0525289, 0.0689411, 0.0863227, 0.125835, 0.166489, 0.346915, 0.73881", \
          "0.0446701, 0.0470239, 0.049296, 0.0539177, 0.0582585, 0.0669249, 0.0749988, 0.0914113, 0.10723, 0.141172, 0.177184, 0.348106, 0.738803", \
          "0.0778813, 0.0812574, 0.0844916, 0.0910413, 0.0970691, 0.108952, 0.119598, 0.140174, 0.158551, 0.194941, 0.22906, 0.377173, 0.743049", \
          "0.110995, 0.115191, 0.119251, 0.127391, 0.134896, 0.149625, 0.16274, 0.187764, 0.20971, 0.251537, 0.288939, 0.436387, 0.770269", \
          "0.141838, 0.14677, 0.151398, 0.160907, 0.169619, 0.186692, 0.201855, 0.230691, 0.255827, 0.303055, 0.344505, 0.499119, 0.816016" \
          );
        }
      }
    }
  }
}
