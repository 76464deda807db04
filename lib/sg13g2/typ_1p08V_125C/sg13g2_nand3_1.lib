/* grazespan_sg13g2_nand3_1_typ_1p08V_125C: written by `graze liberty sg13g2 typ_1p08V_125C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_typ_1p08V_125C") {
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
  operating_conditions ("typ_1p08V_125C") {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_125C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand3_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
  }
  cell ("sg13g2_nand3_1") {
    area : 9.072;
    cell_footprint : "nand3";
    pin ("A") {
      direction : input;
      capacitance : 0.00370691;
      rise_capacitance : 0.00370637;
      fall_capacitance : 0.00370744;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0036088;
      rise_capacitance : 0.00364295;
      fall_capacitance : 0.00357465;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00358878;
      rise_capacitance : 0.00363029;
      fall_capacitance : 0.00354727;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0216854, 0.0240274, 0.0292382, 0.0408534, 0.0539654, 0.0670254, 0.0968274, 0.126593, 0.194606, 0.26255, 0.573392", \
          "0.0239995, 0.0263887, 0.0316918, 0.0434329, 0.0566282, 0.0697245, 0.0995736, 0.129369, 0.197396, 0.265383, 0.576225", \
          "0.0295701, 0.0319541, 0.0372945, 0.0491523, 0.062439, 0.0756, 0.105542, 0.135367, 0.203443, 0.271451, 0.582339", \
          "0.0416886, 0.044646, 0.0503793, 0.0622322, 0.0755678, 0.0887838, 0.118823, 0.14872, 0.216893, 0.284906, 0.595854", \
          "0.0576462, 0.0624414, 0.0720702, 0.0896659, 0.105536, 0.118946, 0.149018, 0.178954, 0.247167, 0.315247, 0.62629", \
          "0.0762824, 0.0837505, 0.0989323, 0.127169, 0.152982, 0.174622, 0.214995, 0.247738, 0.315994, 0.384054, 0.695007", \
          "0.0875566, 0.0971489, 0.116719, 0.153484, 0.187486, 0.216239, 0.270208, 0.31406, 0.39391, 0.462165, 0.772952", \
          "0.0942054, 0.10549, 0.128567, 0.172132, 0.212668, 0.247169, 0.312308, 0.365518, 0.462491, 0.539926, 0.851038", \
          "0.1007, 0.114978, 0.144306, 0.200007, 0.252254, 0.296998, 0.382319, 0.452722, 0.581993, 0.685429, 1.02797", \
          "0.100723, 0.117344, 0.151647, 0.217023, 0.278564, 0.331528, 0.432957, 0.517196, 0.672974, 0.798346, 1.2035" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.019343, 0.0225029, 0.0297351, 0.0462593, 0.0651602, 0.0840505, 0.127278, 0.170524, 0.269386, 0.36819, 0.820175", \
          "0.0193434, 0.0225014, 0.0297345, 0.0462604, 0.0651562, 0.0840361, 0.127285, 0.170487, 0.269358, 0.36816, 0.820194", \
          "0.0193412, 0.022509, 0.0297386, 0.0462604, 0.065152, 0.0840501, 0.12729, 0.170532, 0.269321, 0.368197, 0.820205", \
          "0.0257686, 0.0278181, 0.0331618, 0.047323, 0.0651778, 0.0840592, 0.12729, 0.170532, 0.269373, 0.368147, 0.820227", \
          "0.0436929, 0.0464539, 0.0521066, 0.0626844, 0.0759031, 0.090954, 0.129238, 0.170659, 0.26934, 0.368148, 0.820111", \
          "0.0735483, 0.0779307, 0.0868634, 0.103468, 0.118843, 0.132075, 0.160049, 0.19229, 0.276797, 0.369561, 0.820152", \
          "0.100832, 0.10662, 0.118383, 0.14032, 0.160485, 0.17762, 0.210289, 0.237846, 0.308297, 0.389549, 0.820111", \
          "0.124831, 0.131762, 0.145874, 0.172262, 0.196557, 0.217164, 0.256104, 0.288365, 0.352455, 0.424277, 0.824338", \
          "0.172581, 0.181719, 0.200237, 0.23487, 0.266843, 0.293983, 0.345211, 0.387454, 0.465537, 0.52998, 0.872114", \
          "0.215305, 0.226169, 0.248421, 0.289914, 0.328243, 0.360827, 0.42249, 0.473197, 0.566643, 0.642756, 0.952521" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0506202, 0.0561391, 0.0685103, 0.0962428, 0.127629, 0.15889, 0.230277, 0.301585, 0.464518, 0.627317, 1.37199", \
          "0.050923, 0.0565584, 0.0691677, 0.0972283, 0.128819, 0.160199, 0.231732, 0.303112, 0.466125, 0.628964, 1.3737", \
          "0.0535627, 0.059244, 0.0720073, 0.100404, 0.132268, 0.163839, 0.235622, 0.307137, 0.470316, 0.633228, 1.37808", \
          "0.0629345, 0.0684503, 0.081026, 0.109418, 0.141437, 0.173158, 0.245174, 0.316883, 0.480322, 0.643362, 1.38846", \
          "0.0852441, 0.091841, 0.105605, 0.133197, 0.164795, 0.196365, 0.268386, 0.340153, 0.503643, 0.666718, 1.41216", \
          "0.117932, 0.127271, 0.14674, 0.184668, 0.221302, 0.25348, 0.324299, 0.39548, 0.55852, 0.721477, 1.46611", \
          "0.144973, 0.156395, 0.180256, 0.226978, 0.272212, 0.311961, 0.390454, 0.460816, 0.622539, 0.784871, 1.5288", \
          "0.16748, 0.180521, 0.207809, 0.261308, 0.313301, 0.359095, 0.449393, 0.527075, 0.68808, 0.849509, 1.59206", \
          "0.209985, 0.225912, 0.259189, 0.324522, 0.38819, 0.444499, 0.555976, 0.6519, 0.83751, 0.998997, 1.73694", \
          "0.246179, 0.264379, 0.302405, 0.377068, 0.449818, 0.514244, 0.642169, 0.752588, 0.966448, 1.14784, 1.88425" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0454606, 0.0524829, 0.0685273, 0.10511, 0.146868, 0.188603, 0.284066, 0.379521, 0.597756, 0.81587, 1.81366", \
          "0.045453, 0.0524826, 0.0685318, 0.105105, 0.146868, 0.188599, 0.284075, 0.379528, 0.597765, 0.815874, 1.81365", \
          "0.0454155, 0.0524614, 0.0685268, 0.10511, 0.146873, 0.188604, 0.284065, 0.379535, 0.597764, 0.815862, 1.81366", \
          "0.0458942, 0.0524292, 0.0683235, 0.105096, 0.146873, 0.188608, 0.284082, 0.379532, 0.597759, 0.815875, 1.81363", \
          "0.0603648, 0.0653233, 0.0776018, 0.108782, 0.147593, 0.188526, 0.284088, 0.379525, 0.597776, 0.815846, 1.81368", \
          "0.0887247, 0.0959838, 0.111202, 0.141358, 0.172296, 0.206024, 0.290339, 0.380742, 0.597779, 0.815902, 1.81367", \
          "0.114931, 0.123644, 0.141823, 0.1776, 0.212889, 0.244158, 0.31789, 0.398996, 0.601002, 0.815892, 1.8137", \
          "0.138066, 0.147983, 0.168654, 0.209138, 0.248704, 0.284017, 0.355884, 0.429898, 0.617657, 0.821221, 1.8137", \
          "0.18439, 0.196517, 0.221723, 0.270847, 0.31869, 0.360997, 0.445678, 0.520288, 0.685302, 0.86737, 1.81378", \
          "0.226044, 0.239994, 0.268872, 0.325071, 0.379542, 0.427715, 0.523696, 0.607293, 0.774223, 0.940649, 1.82814" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0267031, 0.0290439, 0.034298, 0.0460568, 0.0593053, 0.0724647, 0.10242, 0.132295, 0.200429, 0.26848, 0.579422", \
          "0.0290643, 0.0314343, 0.03674, 0.0485588, 0.0618446, 0.0750235, 0.105005, 0.134887, 0.20305, 0.271091, 0.58208", \
          "0.0345852, 0.0369809, 0.0423398, 0.0542517, 0.0675985, 0.08082, 0.11086, 0.140757, 0.208947, 0.27702, 0.588046", \
          "0.0476135, 0.0500109, 0.0553761, 0.0673457, 0.0807542, 0.094019, 0.124128, 0.154065, 0.222324, 0.290405, 0.601464", \
          "0.0681968, 0.0722227, 0.0805305, 0.0962956, 0.110945, 0.124261, 0.154404, 0.184373, 0.252651, 0.320752, 0.631875", \
          "0.0940274, 0.100363, 0.11353, 0.138846, 0.16264, 0.182964, 0.221503, 0.25329, 0.321579, 0.389647, 0.700561", \
          "0.111201, 0.119377, 0.136421, 0.169487, 0.200886, 0.22789, 0.279345, 0.32171, 0.399721, 0.467879, 0.77864", \
          "0.122727, 0.132352, 0.152474, 0.191705, 0.229192, 0.261629, 0.323749, 0.375115, 0.469725, 0.545897, 0.856811", \
          "0.138424, 0.150576, 0.176195, 0.226351, 0.274689, 0.316773, 0.398166, 0.466126, 0.592121, 0.69374, 1.03388", \
          "0.14631, 0.160533, 0.190409, 0.249296, 0.306178, 0.355934, 0.452656, 0.533927, 0.685752, 0.808796, 1.20976" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0246346, 0.0278202, 0.0350836, 0.0516851, 0.0706548, 0.0895972, 0.132921, 0.176265, 0.27524, 0.374093, 0.826428", \
          "0.0246448, 0.0278202, 0.0350869, 0.0516916, 0.0706597, 0.0895848, 0.132942, 0.176259, 0.275251, 0.374143, 0.826448", \
          "0.0246254, 0.027817, 0.0350934, 0.0516901, 0.0706538, 0.0896101, 0.132937, 0.176248, 0.275205, 0.374134, 0.826298", \
          "0.0284824, 0.031015, 0.0371232, 0.0522336, 0.0706897, 0.0896136, 0.132951, 0.176276, 0.27526, 0.374163, 0.826401", \
          "0.0460785, 0.0487266, 0.0542352, 0.065272, 0.0796241, 0.0952926, 0.134461, 0.176349, 0.275208, 0.374122, 0.826433", \
          "0.0770583, 0.0812667, 0.0898758, 0.106062, 0.121196, 0.134277, 0.163346, 0.196504, 0.282072, 0.375372, 0.826418", \
          "0.104845, 0.11051, 0.121983, 0.143482, 0.163338, 0.180271, 0.212664, 0.240537, 0.312457, 0.39441, 0.82638", \
          "0.128836, 0.135688, 0.149629, 0.175719, 0.199734, 0.220097, 0.258688, 0.290814, 0.355678, 0.428341, 0.830344", \
          "0.175644, 0.18476, 0.203261, 0.238025, 0.27, 0.297127, 0.348253, 0.390237, 0.468203, 0.532686, 0.877283", \
          "0.21672, 0.227682, 0.250098, 0.29201, 0.330688, 0.363459, 0.425274, 0.475997, 0.569501, 0.645379, 0.957004" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0632543, 0.0686567, 0.0808715, 0.108423, 0.13972, 0.17094, 0.242277, 0.31356, 0.476465, 0.639256, 1.38392", \
          "0.0644049, 0.0699028, 0.0822786, 0.110059, 0.14149, 0.172787, 0.244219, 0.315548, 0.47851, 0.641333, 1.38602", \
          "0.0682658, 0.0738331, 0.0863689, 0.114439, 0.146094, 0.177529, 0.249148, 0.320578, 0.483652, 0.646531, 1.39131", \
          "0.078245, 0.0837839, 0.0963367, 0.124586, 0.156438, 0.188037, 0.259937, 0.331527, 0.494818, 0.657802, 1.40277", \
          "0.0996487, 0.105914, 0.118866, 0.146959, 0.178813, 0.210491, 0.282597, 0.354407, 0.518023, 0.68119, 1.42647", \
          "0.131239, 0.139873, 0.157966, 0.19388, 0.229861, 0.262485, 0.334462, 0.406246, 0.570002, 0.733373, 1.4792", \
          "0.156709, 0.167558, 0.190151, 0.234264, 0.277278, 0.315729, 0.394345, 0.46622, 0.629711, 0.792958, 1.53886", \
          "0.17818, 0.190697, 0.216787, 0.267657, 0.316935, 0.360536, 0.448117, 0.526051, 0.690233, 0.853243, 1.59873", \
          "0.220597, 0.235888, 0.26785, 0.330334, 0.390905, 0.444281, 0.550135, 0.642228, 0.826097, 0.991209, 1.73526", \
          "0.257633, 0.275173, 0.311798, 0.383434, 0.452913, 0.514146, 0.635306, 0.740042, 0.945986, 1.12639, 1.87323" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.045474, 0.0524946, 0.0685337, 0.10511, 0.146869, 0.188602, 0.28407, 0.379513, 0.597754, 0.815865, 1.81362", \
          "0.0454774, 0.0524913, 0.068529, 0.105107, 0.146872, 0.188603, 0.284074, 0.379523, 0.597747, 0.815862, 1.81364", \
          "0.0454835, 0.0524988, 0.068533, 0.105111, 0.146875, 0.188594, 0.284074, 0.379537, 0.597766, 0.815878, 1.81361", \
          "0.0455537, 0.0525415, 0.0685487, 0.105114, 0.146869, 0.188607, 0.284082, 0.379531, 0.597764, 0.81588, 1.81362", \
          "0.0533648, 0.059235, 0.0731974, 0.106778, 0.147001, 0.188612, 0.284089, 0.379546, 0.597742, 0.815863, 1.81361", \
          "0.0798168, 0.0862336, 0.100367, 0.130333, 0.164139, 0.200381, 0.288379, 0.380375, 0.597789, 0.815882, 1.81368", \
          "0.106986, 0.114137, 0.129618, 0.162164, 0.196797, 0.229512, 0.308471, 0.393592, 0.600351, 0.815886, 1.81364", \
          "0.131404, 0.139291, 0.156288, 0.191492, 0.228116, 0.262685, 0.337863, 0.416781, 0.612623, 0.82023, 1.81364", \
          "0.17823, 0.187882, 0.208415, 0.249965, 0.29197, 0.330586, 0.412018, 0.48847, 0.663809, 0.854538, 1.81379", \
          "0.21837, 0.229527, 0.253219, 0.3007, 0.348063, 0.390958, 0.47964, 0.560883, 0.73405, 0.910714, 1.82556" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0288346, 0.0313577, 0.0369613, 0.0492681, 0.06293, 0.0763695, 0.106762, 0.136896, 0.205412, 0.273637, 0.585083", \
          "0.0311433, 0.0336761, 0.0393006, 0.0516295, 0.0653034, 0.078755, 0.109154, 0.139288, 0.207815, 0.276041, 0.587481", \
          "0.0367185, 0.0392549, 0.0448892, 0.0572733, 0.070984, 0.0844572, 0.114883, 0.145028, 0.213571, 0.281829, 0.593217", \
          "0.0501083, 0.0525331, 0.0580645, 0.070414, 0.0841557, 0.0976549, 0.128124, 0.158296, 0.22686, 0.295139, 0.606602", \
          "0.0739943, 0.0777302, 0.0854894, 0.100404, 0.114536, 0.127993, 0.158471, 0.188646, 0.257215, 0.325483, 0.636954", \
          "0.105191, 0.111016, 0.123216, 0.146977, 0.169609, 0.189112, 0.22647, 0.257722, 0.32628, 0.394478, 0.705695", \
          "0.126938, 0.134434, 0.150209, 0.18119, 0.211003, 0.236888, 0.286617, 0.327905, 0.404536, 0.472798, 0.78378", \
          "0.14232, 0.151112, 0.169691, 0.206425, 0.242001, 0.273037, 0.333039, 0.383075, 0.475852, 0.551022, 0.862073", \
          "0.165483, 0.176588, 0.200092, 0.24691, 0.292664, 0.332925, 0.411445, 0.477537, 0.600957, 0.701071, 1.03921", \
          "0.180074, 0.192919, 0.220308, 0.275022, 0.328786, 0.376246, 0.469451, 0.548424, 0.697025, 0.818162, 1.21545" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0294691, 0.0326847, 0.0399963, 0.0566604, 0.0756701, 0.0946381, 0.138029, 0.181382, 0.280426, 0.37946, 0.831906", \
          "0.0294138, 0.0326356, 0.0399786, 0.0566586, 0.0756634, 0.0946431, 0.138007, 0.181397, 0.280435, 0.379466, 0.83183", \
          "0.0291369, 0.0324279, 0.0398754, 0.0566243, 0.0756419, 0.0946377, 0.138039, 0.181383, 0.280474, 0.379418, 0.831979", \
          "0.0315964, 0.0343854, 0.0409641, 0.0567178, 0.0755984, 0.0946196, 0.138039, 0.181398, 0.280445, 0.379388, 0.831878", \
          "0.0484204, 0.0510115, 0.056287, 0.0679983, 0.0830956, 0.0993332, 0.139206, 0.181423, 0.28045, 0.379468, 0.831807", \
          "0.0801816, 0.0842312, 0.0925574, 0.108375, 0.123285, 0.136162, 0.166296, 0.200226, 0.286587, 0.380545, 0.83186", \
          "0.108734, 0.11418, 0.125291, 0.146252, 0.16579, 0.182471, 0.214642, 0.242876, 0.316079, 0.398721, 0.832058", \
          "0.133238, 0.139832, 0.153352, 0.178836, 0.20246, 0.222559, 0.260894, 0.292887, 0.358364, 0.431921, 0.835598", \
          "0.180589, 0.189326, 0.20742, 0.241444, 0.273038, 0.299855, 0.350662, 0.392465, 0.470188, 0.534934, 0.881718", \
          "0.221673, 0.23228, 0.254059, 0.295167, 0.333507, 0.366135, 0.427716, 0.478258, 0.571546, 0.647416, 0.960658" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0678666, 0.0732775, 0.0854942, 0.113055, 0.144358, 0.175574, 0.246905, 0.318189, 0.4811, 0.643894, 1.38854", \
          "0.0697022, 0.0752042, 0.0875866, 0.115367, 0.146801, 0.178098, 0.249527, 0.32086, 0.483823, 0.646643, 1.39132", \
          "0.0744869, 0.080056, 0.0925962, 0.120681, 0.152332, 0.183765, 0.255383, 0.326809, 0.489886, 0.652759, 1.39754", \
          "0.0850858, 0.0906316, 0.103191, 0.13144, 0.163303, 0.194916, 0.266818, 0.338418, 0.501706, 0.664692, 1.40965", \
          "0.106483, 0.112208, 0.124703, 0.152795, 0.184663, 0.216351, 0.288468, 0.360268, 0.523866, 0.687035, 1.43232", \
          "0.13748, 0.144948, 0.160985, 0.194222, 0.228933, 0.261316, 0.333332, 0.405161, 0.568997, 0.732421, 1.47825", \
          "0.160919, 0.170272, 0.189976, 0.229474, 0.269389, 0.306138, 0.383588, 0.455751, 0.61939, 0.782767, 1.52908", \
          "0.178749, 0.189825, 0.212945, 0.258427, 0.30337, 0.344056, 0.428324, 0.505548, 0.670361, 0.833529, 1.5796", \
          "0.211703, 0.225753, 0.254997, 0.311868, 0.366932, 0.415777, 0.514308, 0.602317, 0.783632, 0.949999, 1.69458", \
          "0.241535, 0.257695, 0.291377, 0.356976, 0.420337, 0.476189, 0.587467, 0.685312, 0.883346, 1.06217, 1.81114" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0454727, 0.0524929, 0.0685307, 0.105103, 0.146868, 0.188602, 0.284062, 0.379526, 0.597765, 0.815838, 1.81364", \
          "0.0454743, 0.0524969, 0.0685328, 0.105109, 0.146868, 0.188602, 0.284064, 0.379534, 0.597754, 0.815861, 1.81365", \
          "0.0454828, 0.052501, 0.0685372, 0.105107, 0.146874, 0.188601, 0.284065, 0.379533, 0.597765, 0.815877, 1.81364", \
          "0.0455084, 0.0525105, 0.0685428, 0.105116, 0.146868, 0.188604, 0.284079, 0.379539, 0.597741, 0.815864, 1.8136", \
          "0.0493442, 0.0557529, 0.0706866, 0.105646, 0.146912, 0.188603, 0.284073, 0.379544, 0.597746, 0.815855, 1.81358", \
          "0.0681538, 0.0748032, 0.0896303, 0.121947, 0.158564, 0.196739, 0.287196, 0.380203, 0.597775, 0.815889, 1.8136", \
          "0.0909727, 0.0978818, 0.113233, 0.146738, 0.18351, 0.219121, 0.302771, 0.390835, 0.600317, 0.815927, 1.81371", \
          "0.114546, 0.121717, 0.137552, 0.171794, 0.209155, 0.245515, 0.326282, 0.409391, 0.610775, 0.820455, 1.8137", \
          "0.165098, 0.172964, 0.190286, 0.226971, 0.266205, 0.303847, 0.386964, 0.467885, 0.653048, 0.849947, 1.81428", \
          "0.208742, 0.217627, 0.237043, 0.27759, 0.319705, 0.359342, 0.44544, 0.528226, 0.711897, 0.896735, 1.82713" \
          );
        }
      }
    }
  }
}
