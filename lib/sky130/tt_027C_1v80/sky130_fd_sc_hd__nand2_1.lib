/* grazespan_sky130_fd_sc_hd__nand2_1_tt_027C_1v80: written by `graze liberty sky130 tt_027C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_027C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_027C_1v80") {
    process : 1;
    temperature : 27;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_027C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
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
      capacitance : 0.00248527;
      rise_capacitance : 0.00248552;
      fall_capacitance : 0.00248501;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00241429;
      rise_capacitance : 0.00242933;
      fall_capacitance : 0.00239924;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0271745, 0.0294926, 0.0317687, 0.0365384, 0.0412212, 0.0510873, 0.0608396, 0.0815636, 0.102183, 0.146197, 0.190152, 0.284166, 0.37807, 0.780022", \
          "0.029166, 0.0315262, 0.0338456, 0.0387188, 0.0434924, 0.053512, 0.0633695, 0.0842368, 0.104946, 0.149062, 0.193071, 0.287135, 0.381072, 0.783064", \
          "0.0347388, 0.0370581, 0.0393597, 0.044228, 0.0490303, 0.0591556, 0.069121, 0.0901781, 0.111018, 0.155303, 0.199412, 0.293592, 0.38758, 0.789663", \
          "0.0490966, 0.0513031, 0.0535086, 0.0582276, 0.0629354, 0.072967, 0.0829206, 0.104052, 0.124997, 0.169492, 0.21374, 0.308105, 0.402207, 0.804476", \
          "0.075216, 0.0787863, 0.0821373, 0.0887311, 0.09471, 0.106061, 0.115975, 0.136873, 0.157735, 0.202238, 0.246582, 0.341147, 0.43538, 0.83794", \
          "0.117201, 0.122878, 0.128201, 0.138644, 0.148069, 0.165825, 0.181255, 0.209398, 0.233298, 0.277997, 0.32214, 0.416592, 0.510859, 0.913693", \
          "0.15403, 0.161472, 0.168468, 0.182219, 0.194665, 0.218115, 0.238473, 0.275467, 0.306659, 0.362214, 0.408695, 0.502782, 0.596871, 0.999548", \
          "0.185816, 0.19464, 0.202961, 0.219376, 0.234277, 0.262455, 0.286962, 0.331503, 0.369016, 0.435528, 0.490778, 0.589477, 0.683349, 1.08568", \
          "0.248692, 0.259905, 0.270506, 0.291535, 0.310762, 0.347391, 0.379479, 0.438125, 0.48763, 0.575295, 0.647725, 0.774582, 0.879206, 1.28097", \
          "0.305081, 0.318104, 0.330459, 0.35504, 0.377597, 0.420797, 0.458897, 0.52894, 0.588355, 0.693865, 0.781057, 0.933231, 1.058, 1.47712" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0239043, 0.0268844, 0.0298669, 0.0362536, 0.0426376, 0.0563056, 0.0699719, 0.0992261, 0.128467, 0.191057, 0.253639, 0.387604, 0.521471, 1.09452", \
          "0.023904, 0.0268872, 0.0298681, 0.0362539, 0.0426395, 0.0563106, 0.0699686, 0.0992265, 0.128466, 0.191055, 0.253639, 0.38761, 0.521448, 1.09458", \
          "0.0239072, 0.0268873, 0.0298693, 0.0362586, 0.0426443, 0.056312, 0.069972, 0.0992206, 0.128471, 0.191058, 0.253627, 0.387611, 0.521451, 1.09459", \
          "0.0270447, 0.0294228, 0.0318898, 0.0374364, 0.0432347, 0.0563171, 0.0699734, 0.0992313, 0.128469, 0.191062, 0.253648, 0.387608, 0.521467, 1.09453", \
          "0.0419364, 0.0443295, 0.046604, 0.0508404, 0.0549998, 0.0649753, 0.0759564, 0.101627, 0.129079, 0.191055, 0.25365, 0.387613, 0.521474, 1.09457", \
          "0.0682454, 0.071789, 0.0750835, 0.0815995, 0.0875202, 0.0989028, 0.109081, 0.128614, 0.149924, 0.201487, 0.25793, 0.38764, 0.521495, 1.09459", \
          "0.0918095, 0.0965324, 0.100936, 0.109524, 0.117254, 0.131831, 0.14455, 0.168159, 0.188867, 0.231703, 0.280502, 0.397213, 0.523437, 1.09462", \
          "0.111644, 0.117391, 0.122798, 0.133302, 0.142741, 0.160333, 0.175523, 0.20321, 0.227032, 0.270995, 0.31377, 0.419299, 0.536595, 1.09458", \
          "0.149361, 0.156938, 0.164119, 0.178172, 0.190886, 0.214589, 0.234955, 0.271568, 0.302214, 0.357069, 0.403789, 0.494142, 0.594386, 1.10306", \
          "0.181969, 0.190918, 0.199389, 0.216246, 0.231507, 0.260317, 0.285213, 0.329878, 0.367045, 0.432393, 0.486908, 0.585395, 0.674594, 1.13862" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0211264, 0.0227378, 0.0243323, 0.0277109, 0.0310585, 0.0381691, 0.0452389, 0.0603198, 0.0753625, 0.107518, 0.139655, 0.208414, 0.277107, 0.571199", \
          "0.0227951, 0.0244456, 0.026073, 0.0295116, 0.0329051, 0.0400844, 0.047197, 0.0623332, 0.0774041, 0.109594, 0.141749, 0.210526, 0.279235, 0.573339", \
          "0.027135, 0.0288016, 0.0304548, 0.0339431, 0.0373821, 0.0446418, 0.0518135, 0.067042, 0.0821758, 0.114422, 0.146616, 0.21544, 0.284157, 0.578287", \
          "0.0361886, 0.0383598, 0.0404121, 0.0444821, 0.0481977, 0.0554681, 0.0626775, 0.0779742, 0.0931538, 0.125484, 0.15772, 0.22661, 0.295364, 0.589547", \
          "0.0470808, 0.05039, 0.0535167, 0.0597041, 0.0653482, 0.0761208, 0.0856181, 0.103223, 0.118595, 0.150926, 0.18317, 0.252042, 0.320827, 0.615085", \
          "0.0565299, 0.0616252, 0.0664374, 0.0759396, 0.0846048, 0.1011, 0.115591, 0.142315, 0.165186, 0.20652, 0.241536, 0.31028, 0.37893, 0.672878", \
          "0.0580106, 0.0645925, 0.0708033, 0.0830931, 0.0943002, 0.115655, 0.134414, 0.168941, 0.198439, 0.251534, 0.296224, 0.376137, 0.445267, 0.738754", \
          "0.0550532, 0.0628433, 0.0701875, 0.0847426, 0.0980323, 0.123382, 0.145661, 0.18668, 0.221699, 0.284655, 0.337524, 0.431659, 0.510435, 0.80495", \
          "0.0401923, 0.0501331, 0.0595319, 0.0781564, 0.0952065, 0.127783, 0.156512, 0.209494, 0.254773, 0.336148, 0.404377, 0.525389, 0.626113, 0.955448", \
          "0.019152, 0.030774, 0.04181, 0.063702, 0.083772, 0.122162, 0.156076, 0.218782, 0.272497, 0.369105, 0.450122, 0.593674, 0.712875, 1.09875" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0173324, 0.0193862, 0.0214342, 0.0258294, 0.0302209, 0.0396116, 0.0490024, 0.0690963, 0.0891705, 0.132152, 0.175127, 0.267121, 0.359037, 0.752557", \
          "0.0173289, 0.0193794, 0.0214337, 0.0258326, 0.030214, 0.0396183, 0.0489979, 0.0690913, 0.0891813, 0.132154, 0.175134, 0.267123, 0.359033, 0.752561", \
          "0.0175303, 0.0194561, 0.0214184, 0.0258187, 0.0302118, 0.0396149, 0.049003, 0.0690936, 0.0891827, 0.132155, 0.175122, 0.267114, 0.358987, 0.752532", \
          "0.0236525, 0.0250748, 0.0265401, 0.0298638, 0.0333956, 0.041436, 0.0499523, 0.0691545, 0.0891697, 0.132164, 0.175133, 0.2671, 0.359032, 0.752552", \
          "0.0357379, 0.0379785, 0.0401126, 0.0444021, 0.0484108, 0.0563465, 0.063317, 0.0785037, 0.0952196, 0.13404, 0.175361, 0.267144, 0.359015, 0.752557", \
          "0.0581077, 0.061366, 0.0644207, 0.0704636, 0.0759805, 0.0866095, 0.0961312, 0.114227, 0.130412, 0.161797, 0.195366, 0.275096, 0.361101, 0.752496", \
          "0.0786408, 0.0828569, 0.0867829, 0.0945215, 0.101571, 0.114942, 0.126728, 0.148731, 0.168024, 0.204235, 0.236394, 0.305012, 0.381451, 0.752719", \
          "0.0965944, 0.101563, 0.106248, 0.115463, 0.123805, 0.139589, 0.153468, 0.179082, 0.201218, 0.242172, 0.27808, 0.346056, 0.414879, 0.76084", \
          "0.132133, 0.138529, 0.144536, 0.156442, 0.167209, 0.187605, 0.2055, 0.238246, 0.266241, 0.317043, 0.360563, 0.440629, 0.511175, 0.81385", \
          "0.16387, 0.17141, 0.178514, 0.192534, 0.205277, 0.229498, 0.250687, 0.289537, 0.322648, 0.382219, 0.432714, 0.524257, 0.603308, 0.89507" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0358415, 0.0380439, 0.0402293, 0.044868, 0.0494725, 0.0592554, 0.0689704, 0.0896757, 0.110302, 0.154344, 0.198319, 0.292374, 0.386302, 0.788305", \
          "0.0381519, 0.0403835, 0.0425939, 0.0472797, 0.0519187, 0.0617594, 0.0715134, 0.0922717, 0.11293, 0.157008, 0.201006, 0.295077, 0.389017, 0.79105", \
          "0.0440118, 0.0462597, 0.0484904, 0.0532165, 0.0578917, 0.0678055, 0.0776196, 0.0984674, 0.119186, 0.163341, 0.207383, 0.301505, 0.395474, 0.797536", \
          "0.05833, 0.0605604, 0.06278, 0.0674911, 0.0721679, 0.0820942, 0.0919334, 0.112849, 0.133633, 0.177891, 0.222002, 0.316208, 0.410221, 0.812366", \
          "0.0894948, 0.0923279, 0.0950337, 0.100513, 0.105613, 0.115581, 0.125344, 0.146178, 0.166934, 0.211212, 0.255368, 0.34967, 0.443754, 0.846012", \
          "0.140858, 0.145307, 0.149542, 0.158088, 0.16603, 0.181417, 0.195188, 0.220993, 0.243397, 0.287492, 0.331516, 0.425722, 0.519779, 0.922129", \
          "0.185759, 0.191586, 0.197174, 0.208416, 0.218873, 0.23917, 0.257263, 0.291062, 0.320202, 0.373106, 0.418326, 0.512252, 0.606182, 1.00835", \
          "0.224004, 0.231002, 0.237663, 0.251177, 0.263717, 0.288107, 0.309909, 0.350546, 0.385535, 0.448773, 0.502084, 0.599134, 0.692878, 1.09472", \
          "0.298256, 0.30725, 0.315916, 0.333361, 0.349716, 0.38159, 0.410197, 0.463745, 0.5099, 0.593113, 0.662913, 0.786496, 0.889265, 1.29039", \
          "0.363597, 0.3741, 0.384226, 0.404824, 0.424111, 0.461902, 0.495988, 0.560056, 0.61548, 0.715643, 0.799576, 0.947747, 1.07023, 1.48674" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0316047, 0.0346053, 0.0376049, 0.0440185, 0.0504268, 0.0641423, 0.0778409, 0.107156, 0.136461, 0.199133, 0.261803, 0.395878, 0.529819, 1.10311", \
          "0.0316086, 0.0346084, 0.037607, 0.0440198, 0.0504235, 0.0641434, 0.0778395, 0.107155, 0.136455, 0.199144, 0.261804, 0.395876, 0.529794, 1.10313", \
          "0.0316111, 0.0346076, 0.0376057, 0.0440181, 0.0504311, 0.0641446, 0.0778357, 0.107166, 0.136459, 0.199133, 0.261804, 0.395864, 0.529818, 1.10309", \
          "0.0326133, 0.0353634, 0.0381503, 0.0442256, 0.0504361, 0.0641401, 0.0778449, 0.107161, 0.136462, 0.199145, 0.261792, 0.395863, 0.529819, 1.10314", \
          "0.0449826, 0.04707, 0.0491793, 0.0538885, 0.0588256, 0.0700038, 0.0818368, 0.108609, 0.136719, 0.199143, 0.261809, 0.395887, 0.529797, 1.1031", \
          "0.0719301, 0.0752361, 0.0783848, 0.084628, 0.0903988, 0.101589, 0.111686, 0.132188, 0.154766, 0.20793, 0.265267, 0.395898, 0.529832, 1.10311", \
          "0.0967737, 0.101104, 0.105211, 0.113314, 0.12071, 0.134825, 0.147321, 0.170784, 0.191368, 0.236083, 0.286193, 0.404433, 0.531426, 1.10317", \
          "0.117875, 0.123156, 0.128158, 0.137981, 0.146924, 0.163829, 0.178635, 0.206012, 0.229669, 0.273684, 0.317905, 0.425344, 0.543733, 1.1031", \
          "0.157505, 0.164605, 0.171344, 0.184652, 0.196667, 0.219451, 0.239168, 0.274984, 0.305233, 0.359818, 0.406515, 0.498015, 0.599768, 1.11097", \
          "0.190694, 0.199369, 0.207517, 0.223673, 0.238423, 0.266219, 0.290362, 0.334011, 0.370493, 0.435389, 0.489652, 0.588115, 0.678498, 1.14574" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0247215, 0.0263027, 0.0278766, 0.0312195, 0.0345429, 0.0416256, 0.0486743, 0.0637332, 0.0787642, 0.110908, 0.143038, 0.21179, 0.280488, 0.57457", \
          "0.0268152, 0.0284302, 0.0300304, 0.033419, 0.0367796, 0.0439097, 0.0509908, 0.0660895, 0.0811436, 0.113309, 0.145454, 0.214223, 0.282924, 0.57702", \
          "0.0311523, 0.0327958, 0.0344234, 0.0378663, 0.0412671, 0.0484663, 0.0556, 0.0707733, 0.0858658, 0.118085, 0.150252, 0.219047, 0.287756, 0.581873", \
          "0.039472, 0.0413701, 0.0432103, 0.0469987, 0.0505741, 0.0578815, 0.065085, 0.0803647, 0.095541, 0.127861, 0.160086, 0.228938, 0.297689, 0.591859", \
          "0.0516034, 0.0542598, 0.0567905, 0.0618673, 0.066586, 0.0758603, 0.0843897, 0.101239, 0.116873, 0.149424, 0.181807, 0.25088, 0.319709, 0.61399", \
          "0.0642564, 0.0684517, 0.0724224, 0.0803109, 0.0875345, 0.101381, 0.113645, 0.13656, 0.156672, 0.194892, 0.229688, 0.299597, 0.368764, 0.66369", \
          "0.0683302, 0.0739353, 0.0792344, 0.0897298, 0.099304, 0.117557, 0.133612, 0.163239, 0.188668, 0.235127, 0.275566, 0.352744, 0.423556, 0.719357", \
          "0.0672046, 0.074023, 0.0804614, 0.0931936, 0.104793, 0.126861, 0.146204, 0.181759, 0.212084, 0.266768, 0.313256, 0.399043, 0.475597, 0.774569", \
          "0.0549977, 0.0640839, 0.0726671, 0.0896195, 0.105048, 0.134352, 0.159987, 0.206945, 0.24681, 0.318051, 0.377689, 0.484007, 0.574473, 0.898245", \
          "0.035783, 0.046719, 0.057038, 0.077438, 0.096015, 0.131311, 0.162201, 0.218756, 0.266719, 0.352242, 0.423496, 0.549413, 0.654415, 1.0126" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0173302, 0.0193854, 0.0214368, 0.0258314, 0.0302138, 0.0396173, 0.0489976, 0.0690936, 0.0891787, 0.132159, 0.175119, 0.267106, 0.35903, 0.752497", \
          "0.0173345, 0.0193858, 0.0214403, 0.0258323, 0.0302218, 0.0396166, 0.0489999, 0.0690957, 0.0891689, 0.132154, 0.175132, 0.267117, 0.359016, 0.752503", \
          "0.0173968, 0.0194298, 0.0214602, 0.0258425, 0.03023, 0.0396119, 0.0489957, 0.0690985, 0.0891778, 0.132155, 0.175112, 0.267127, 0.35902, 0.752561", \
          "0.0204534, 0.0221547, 0.0239096, 0.0277927, 0.031784, 0.0405664, 0.0495292, 0.0691523, 0.0891884, 0.132164, 0.175117, 0.26713, 0.358988, 0.752559", \
          "0.0297858, 0.0316969, 0.0335566, 0.0374727, 0.0412816, 0.0493331, 0.0571278, 0.0744077, 0.0926864, 0.133442, 0.175411, 0.267123, 0.359051, 0.752523", \
          "0.0490742, 0.0515379, 0.05389, 0.0586827, 0.0632376, 0.0723104, 0.080838, 0.0981575, 0.114874, 0.15009, 0.18732, 0.272283, 0.360811, 0.752598", \
          "0.0680092, 0.0710191, 0.0738933, 0.0797186, 0.0851535, 0.0958378, 0.105639, 0.124773, 0.142574, 0.178597, 0.21364, 0.290355, 0.372983, 0.753096", \
          "0.0852213, 0.0886918, 0.091978, 0.0986946, 0.104919, 0.117118, 0.128187, 0.149441, 0.16876, 0.206668, 0.242426, 0.316966, 0.393503, 0.758937", \
          "0.120499, 0.124722, 0.128803, 0.137092, 0.144808, 0.159909, 0.173537, 0.199424, 0.222338, 0.265731, 0.304941, 0.38269, 0.457325, 0.791064", \
          "0.152415, 0.15734, 0.161984, 0.171581, 0.180473, 0.198104, 0.213951, 0.243873, 0.270193, 0.319256, 0.362522, 0.44575, 0.522831, 0.842161" \
          );
        }
      }
    }
  }
}
