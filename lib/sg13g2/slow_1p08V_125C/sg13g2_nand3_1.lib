/* grazespan_sg13g2_nand3_1_slow_1p08V_125C: written by `graze liberty sg13g2 slow_1p08V_125C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_slow_1p08V_125C") {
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
      capacitance : 0.00355682;
      rise_capacitance : 0.00355655;
      fall_capacitance : 0.0035571;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00345004;
      rise_capacitance : 0.00349563;
      fall_capacitance : 0.00340444;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.0034311;
      rise_capacitance : 0.00348438;
      fall_capacitance : 0.00337782;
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
          "0.0273055, 0.0302495, 0.036843, 0.0516041, 0.0849641, 0.122988, 0.16098, 0.247804, 0.334555, 0.731359", \
          "0.0298137, 0.0328256, 0.0395361, 0.0544425, 0.0879279, 0.126008, 0.164018, 0.250856, 0.337634, 0.734439", \
          "0.0357644, 0.0388114, 0.0456098, 0.0606789, 0.0943596, 0.13253, 0.170596, 0.257491, 0.344285, 0.741126", \
          "0.0498768, 0.0528787, 0.0596586, 0.0748274, 0.108707, 0.147026, 0.185162, 0.27216, 0.359002, 0.75592", \
          "0.0737466, 0.0788427, 0.0889899, 0.107335, 0.141358, 0.179769, 0.218006, 0.305102, 0.392005, 0.789066", \
          "0.105753, 0.114212, 0.131141, 0.161866, 0.21212, 0.254318, 0.2926, 0.379786, 0.466717, 0.863811", \
          "0.14524, 0.158794, 0.186205, 0.236759, 0.320573, 0.3909, 0.447364, 0.549198, 0.636317, 1.03332", \
          "0.170939, 0.188509, 0.224283, 0.291077, 0.403624, 0.499041, 0.575811, 0.713871, 0.822815, 1.22525", \
          "0.187796, 0.208536, 0.250958, 0.330687, 0.466603, 0.583036, 0.677114, 0.846648, 0.980265, 1.41756" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0246422, 0.0286144, 0.0377121, 0.0584903, 0.106002, 0.160362, 0.214749, 0.339063, 0.463304, 1.03163", \
          "0.0246477, 0.0286183, 0.0377106, 0.0584955, 0.105995, 0.160383, 0.214756, 0.339041, 0.463305, 1.03168", \
          "0.0246422, 0.0286185, 0.0377128, 0.0584973, 0.106003, 0.16038, 0.214754, 0.339064, 0.463283, 1.03159", \
          "0.0277498, 0.0308739, 0.0386835, 0.0585001, 0.106021, 0.160389, 0.214759, 0.339029, 0.463297, 1.03162", \
          "0.0458186, 0.0485667, 0.0539305, 0.0677911, 0.10809, 0.160369, 0.214737, 0.339028, 0.463277, 1.03161", \
          "0.0792693, 0.083659, 0.0924799, 0.108885, 0.138596, 0.178428, 0.224067, 0.339891, 0.463307, 1.03172", \
          "0.135955, 0.143491, 0.158524, 0.185747, 0.230476, 0.269123, 0.302017, 0.388456, 0.489879, 1.03184", \
          "0.18711, 0.197324, 0.21786, 0.25532, 0.316401, 0.367588, 0.409317, 0.487799, 0.569137, 1.04736", \
          "0.23195, 0.244296, 0.269285, 0.315352, 0.391024, 0.453925, 0.50451, 0.597275, 0.673656, 1.09651" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0620516, 0.0686405, 0.0835203, 0.117068, 0.193137, 0.279929, 0.366649, 0.564845, 0.762903, 1.66888", \
          "0.0625192, 0.0692558, 0.0843879, 0.118253, 0.194603, 0.281522, 0.368303, 0.566567, 0.764654, 1.67068", \
          "0.0653963, 0.0722553, 0.0876424, 0.121921, 0.198756, 0.285897, 0.372807, 0.571206, 0.769366, 1.67549", \
          "0.0750694, 0.0818798, 0.0972941, 0.131859, 0.20921, 0.29665, 0.383761, 0.582448, 0.780713, 1.68707", \
          "0.10098, 0.108172, 0.122925, 0.157042, 0.23444, 0.322205, 0.409519, 0.608387, 0.806786, 1.71357", \
          "0.142329, 0.152968, 0.174868, 0.216816, 0.294876, 0.382134, 0.469356, 0.668393, 0.866942, 1.77354", \
          "0.20085, 0.216727, 0.249525, 0.312282, 0.422889, 0.522631, 0.609605, 0.807166, 1.00517, 1.91141", \
          "0.247091, 0.267001, 0.308252, 0.387791, 0.52876, 0.655118, 0.761718, 0.967618, 1.16421, 2.06842", \
          "0.284342, 0.30736, 0.355182, 0.447824, 0.613137, 0.761837, 0.886938, 1.12443, 1.32562, 2.22668" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0541967, 0.0625769, 0.0817157, 0.125354, 0.224979, 0.338899, 0.452801, 0.713204, 0.97345, 2.164", \
          "0.0541956, 0.0625766, 0.0817132, 0.125359, 0.224981, 0.338905, 0.452801, 0.713196, 0.973445, 2.16398", \
          "0.0541793, 0.0625679, 0.081717, 0.125361, 0.224982, 0.338906, 0.452794, 0.7132, 0.973449, 2.16403", \
          "0.0538883, 0.0623989, 0.0816683, 0.125358, 0.224987, 0.338909, 0.452811, 0.71319, 0.97343, 2.16404", \
          "0.0635559, 0.0700719, 0.0860317, 0.125956, 0.224982, 0.338916, 0.452817, 0.713215, 0.973463, 2.16405", \
          "0.0964472, 0.103939, 0.119731, 0.151057, 0.233472, 0.339971, 0.452818, 0.713229, 0.973447, 2.16407", \
          "0.15284, 0.163715, 0.185896, 0.228155, 0.30534, 0.388515, 0.482285, 0.719328, 0.973434, 2.16408", \
          "0.203204, 0.217084, 0.245554, 0.299247, 0.393322, 0.480508, 0.560374, 0.766615, 0.99687, 2.16413", \
          "0.246934, 0.263275, 0.296804, 0.360174, 0.470343, 0.569553, 0.655589, 0.841794, 1.05105, 2.16446" \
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
          "0.0335095, 0.036475, 0.0431527, 0.0581236, 0.0918108, 0.130055, 0.168181, 0.255195, 0.342056, 0.739115", \
          "0.0361126, 0.0391103, 0.0458369, 0.0608656, 0.0946047, 0.132874, 0.171015, 0.258036, 0.344916, 0.741984", \
          "0.042118, 0.0451512, 0.0519459, 0.0670825, 0.100937, 0.139253, 0.17743, 0.264483, 0.351367, 0.748442", \
          "0.056116, 0.0591685, 0.0660311, 0.0812872, 0.115294, 0.153717, 0.191944, 0.279061, 0.365979, 0.763094", \
          "0.0845395, 0.0887911, 0.097509, 0.11393, 0.148068, 0.18656, 0.22484, 0.312034, 0.399001, 0.796215", \
          "0.125138, 0.132171, 0.146626, 0.17392, 0.220552, 0.261275, 0.299612, 0.386846, 0.473813, 0.870996", \
          "0.178126, 0.189529, 0.213115, 0.258119, 0.335714, 0.402659, 0.457141, 0.556518, 0.64361, 1.04063", \
          "0.214698, 0.229574, 0.260605, 0.32043, 0.424827, 0.51559, 0.589628, 0.724214, 0.831284, 1.23272", \
          "0.240196, 0.25789, 0.294857, 0.366543, 0.492908, 0.603738, 0.694478, 0.859626, 0.990854, 1.42505" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0306555, 0.0346527, 0.0437978, 0.0646623, 0.112327, 0.16682, 0.221274, 0.345738, 0.470099, 1.03883", \
          "0.0306605, 0.0346523, 0.0437946, 0.0646638, 0.112318, 0.166815, 0.221285, 0.345728, 0.470104, 1.03881", \
          "0.0306643, 0.0346573, 0.0438011, 0.0646705, 0.112335, 0.166811, 0.221263, 0.345754, 0.470089, 1.0388", \
          "0.0318755, 0.0354826, 0.0440324, 0.0646866, 0.112331, 0.166813, 0.221289, 0.345724, 0.470117, 1.03877", \
          "0.0471469, 0.0497791, 0.0557618, 0.0715931, 0.113726, 0.166849, 0.22127, 0.345762, 0.47013, 1.03875", \
          "0.080826, 0.0851182, 0.0938215, 0.110204, 0.141297, 0.182813, 0.229444, 0.346339, 0.47014, 1.03884", \
          "0.138872, 0.146145, 0.160753, 0.187461, 0.231964, 0.270671, 0.304179, 0.392764, 0.495279, 1.03889", \
          "0.190537, 0.200594, 0.22084, 0.257754, 0.318218, 0.369153, 0.410924, 0.489892, 0.572931, 1.05381", \
          "0.234918, 0.24729, 0.272301, 0.318085, 0.393246, 0.455845, 0.506281, 0.599015, 0.675834, 1.10228" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0774764, 0.0839636, 0.0986975, 0.132091, 0.208045, 0.294792, 0.381496, 0.579665, 0.777708, 1.68368", \
          "0.0788485, 0.085433, 0.100324, 0.133916, 0.210055, 0.296873, 0.383618, 0.581841, 0.779898, 1.6859", \
          "0.0831783, 0.0898604, 0.104946, 0.138843, 0.215307, 0.302292, 0.389116, 0.587431, 0.785541, 1.69161", \
          "0.0946205, 0.101329, 0.11652, 0.150687, 0.227561, 0.314817, 0.401796, 0.600294, 0.798505, 1.70471", \
          "0.120699, 0.127356, 0.142444, 0.176589, 0.253748, 0.341283, 0.428482, 0.627285, 0.825662, 1.73217", \
          "0.166343, 0.175591, 0.195101, 0.234418, 0.312473, 0.400158, 0.487534, 0.686712, 0.885405, 1.79269", \
          "0.230831, 0.245349, 0.275292, 0.332705, 0.43603, 0.533793, 0.622124, 0.821551, 1.02041, 1.92829", \
          "0.279127, 0.298208, 0.337539, 0.41254, 0.544284, 0.663589, 0.766859, 0.974631, 1.17367, 2.08175", \
          "0.317994, 0.340534, 0.387088, 0.476192, 0.632623, 0.772419, 0.891063, 1.12289, 1.32729, 2.23565" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0542082, 0.0625835, 0.0817201, 0.12536, 0.22498, 0.338892, 0.452805, 0.713203, 0.973435, 2.16403", \
          "0.0542095, 0.0625858, 0.0817167, 0.12536, 0.224983, 0.338905, 0.452803, 0.713179, 0.973442, 2.16402", \
          "0.0542141, 0.0625895, 0.0817223, 0.125355, 0.224983, 0.338898, 0.452799, 0.713206, 0.973461, 2.16402", \
          "0.054229, 0.0625998, 0.0817249, 0.125365, 0.224986, 0.338898, 0.452811, 0.713203, 0.973465, 2.16402", \
          "0.0573588, 0.0649701, 0.0827628, 0.125421, 0.224989, 0.338903, 0.452804, 0.7132, 0.973451, 2.16401", \
          "0.0809633, 0.0884042, 0.104718, 0.139938, 0.229593, 0.339197, 0.452825, 0.71323, 0.973484, 2.16405", \
          "0.133465, 0.142526, 0.161729, 0.200898, 0.280581, 0.372398, 0.472491, 0.717271, 0.973519, 2.16402", \
          "0.186087, 0.197006, 0.220046, 0.265678, 0.353018, 0.442681, 0.529855, 0.750754, 0.989855, 2.16404", \
          "0.232352, 0.24504, 0.27163, 0.323908, 0.420925, 0.516024, 0.604666, 0.806609, 1.02908, 2.16438" \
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
          "0.0364039, 0.0395873, 0.0466775, 0.0622999, 0.0968106, 0.135563, 0.17402, 0.261472, 0.348609, 0.746218", \
          "0.0389265, 0.0421236, 0.0492314, 0.0648738, 0.0994023, 0.138164, 0.176614, 0.264074, 0.351218, 0.748821", \
          "0.0449862, 0.0481915, 0.0553192, 0.0710177, 0.105599, 0.14439, 0.18286, 0.27033, 0.357468, 0.755106", \
          "0.0592065, 0.0623928, 0.0695323, 0.0852802, 0.119957, 0.1588, 0.197302, 0.284815, 0.371973, 0.769605", \
          "0.0902715, 0.0942064, 0.102351, 0.118192, 0.152841, 0.191741, 0.230268, 0.317801, 0.404992, 0.802665", \
          "0.136955, 0.143353, 0.15664, 0.182146, 0.22666, 0.266649, 0.305193, 0.392741, 0.479883, 0.877522", \
          "0.200138, 0.210456, 0.232036, 0.27388, 0.347497, 0.41205, 0.465117, 0.562664, 0.649898, 1.04721", \
          "0.245303, 0.258818, 0.287256, 0.342855, 0.441824, 0.529245, 0.601194, 0.733023, 0.838614, 1.23943", \
          "0.27792, 0.293957, 0.327841, 0.394546, 0.5144, 0.621112, 0.709247, 0.870942, 1.0002, 1.43186" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0361315, 0.0401701, 0.0493704, 0.0703153, 0.11804, 0.172583, 0.227114, 0.351679, 0.476083, 1.04496", \
          "0.0361115, 0.0401486, 0.0493576, 0.0703061, 0.118036, 0.1726, 0.227085, 0.351644, 0.476075, 1.04507", \
          "0.0359892, 0.0400583, 0.0493073, 0.0703003, 0.118053, 0.172578, 0.227104, 0.35166, 0.47611, 1.04502", \
          "0.0361209, 0.0399897, 0.049021, 0.0702143, 0.118052, 0.172612, 0.227105, 0.351676, 0.476099, 1.04503", \
          "0.0488639, 0.0515794, 0.0583251, 0.0753516, 0.118884, 0.172636, 0.227134, 0.351635, 0.47608, 1.04496", \
          "0.0825604, 0.0867627, 0.0953399, 0.111641, 0.143852, 0.186758, 0.234181, 0.352103, 0.476155, 1.04506", \
          "0.141459, 0.148481, 0.162647, 0.188867, 0.233056, 0.271851, 0.305977, 0.396375, 0.499811, 1.04515", \
          "0.194222, 0.203912, 0.223471, 0.259593, 0.319435, 0.370213, 0.41201, 0.491532, 0.575922, 1.05931", \
          "0.23929, 0.251264, 0.275538, 0.320376, 0.394574, 0.456922, 0.507303, 0.600225, 0.677352, 1.10698" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0835665, 0.0900539, 0.104788, 0.138185, 0.214137, 0.300889, 0.387591, 0.585762, 0.783804, 1.68978", \
          "0.085659, 0.0922432, 0.10714, 0.140738, 0.216868, 0.303693, 0.390433, 0.588656, 0.786715, 1.69271", \
          "0.0909995, 0.0976838, 0.112771, 0.146673, 0.223142, 0.310122, 0.396952, 0.595255, 0.793369, 1.69943", \
          "0.103497, 0.110206, 0.125393, 0.15956, 0.236455, 0.323716, 0.410695, 0.609192, 0.8074, 1.7136", \
          "0.129794, 0.136426, 0.15151, 0.185659, 0.262802, 0.350342, 0.437538, 0.636348, 0.834722, 1.74123", \
          "0.176633, 0.184738, 0.20236, 0.239518, 0.316916, 0.404564, 0.49192, 0.691091, 0.889742, 1.79678", \
          "0.245035, 0.25695, 0.28199, 0.331835, 0.427361, 0.522821, 0.61119, 0.810526, 1.00938, 1.9175", \
          "0.294405, 0.310544, 0.344, 0.408656, 0.52608, 0.637647, 0.737769, 0.945385, 1.14433, 2.05254", \
          "0.330137, 0.349977, 0.390961, 0.469286, 0.608089, 0.735686, 0.847494, 1.07414, 1.27962, 2.18791" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0542109, 0.0625814, 0.0817175, 0.125355, 0.224976, 0.338901, 0.452805, 0.713182, 0.973448, 2.16399", \
          "0.0542128, 0.0625824, 0.0817199, 0.125358, 0.224979, 0.338905, 0.452807, 0.713193, 0.973435, 2.16404", \
          "0.0542135, 0.0625894, 0.0817208, 0.12536, 0.224978, 0.338902, 0.452808, 0.713187, 0.973435, 2.16402", \
          "0.054226, 0.0625944, 0.0817236, 0.125362, 0.224979, 0.338898, 0.452809, 0.713208, 0.973456, 2.16399", \
          "0.0550513, 0.0630539, 0.0818724, 0.125379, 0.224995, 0.33891, 0.452818, 0.713213, 0.973439, 2.16404", \
          "0.0700639, 0.077927, 0.0952336, 0.13397, 0.227691, 0.339005, 0.45282, 0.713208, 0.973475, 2.16403", \
          "0.109435, 0.118256, 0.137479, 0.178392, 0.265283, 0.363909, 0.468156, 0.716951, 0.973545, 2.16402", \
          "0.156169, 0.166158, 0.187593, 0.23163, 0.321791, 0.418728, 0.513472, 0.744544, 0.98847, 2.16411", \
          "0.202097, 0.213229, 0.236706, 0.284319, 0.378526, 0.477558, 0.573002, 0.789853, 1.02131, 2.16537" \
          );
        }
      }
    }
  }
}
