/* grazespan_sg13g2_nand3_1_typ_1p20V_27C: written by `graze liberty sg13g2 typ_1p20V_27C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_typ_1p20V_27C") {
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
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_27C") {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_27C";
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand3_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
  }
  cell ("sg13g2_nand3_1") {
    area : 9.072;
    cell_footprint : "nand3";
    pin ("A") {
      direction : input;
      capacitance : 0.00374845;
      rise_capacitance : 0.00374843;
      fall_capacitance : 0.00374848;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0036481;
      rise_capacitance : 0.00369158;
      fall_capacitance : 0.00360462;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00363324;
      rise_capacitance : 0.00368288;
      fall_capacitance : 0.00358359;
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
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0178999, 0.0198371, 0.0241376, 0.0336634, 0.0550402, 0.0793775, 0.10367, 0.159169, 0.214594, 0.46823", \
          "0.0202938, 0.0222579, 0.0266375, 0.0362832, 0.0577887, 0.0821677, 0.106482, 0.162019, 0.217447, 0.471054", \
          "0.0260764, 0.0280299, 0.0324054, 0.0421388, 0.0638057, 0.0882677, 0.112645, 0.168223, 0.223692, 0.477395", \
          "0.0375896, 0.0403015, 0.0457109, 0.0556639, 0.077407, 0.101959, 0.126393, 0.182068, 0.237574, 0.491286", \
          "0.0528309, 0.0572212, 0.06602, 0.0820486, 0.108554, 0.13316, 0.157645, 0.213357, 0.268936, 0.522816", \
          "0.0716326, 0.0785075, 0.0924146, 0.118193, 0.161301, 0.197891, 0.227557, 0.284469, 0.340076, 0.593869", \
          "0.0840045, 0.092835, 0.110807, 0.144454, 0.201608, 0.25056, 0.29026, 0.362459, 0.420655, 0.674522", \
          "0.0921859, 0.102574, 0.123786, 0.163683, 0.232172, 0.29136, 0.339579, 0.427291, 0.497219, 0.755264", \
          "0.102935, 0.116089, 0.143056, 0.194134, 0.282778, 0.360551, 0.424577, 0.541756, 0.63526, 0.937626", \
          "0.107804, 0.123153, 0.154711, 0.214676, 0.319399, 0.411988, 0.48872, 0.630256, 0.743803, 1.10973" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.015483, 0.0180565, 0.0239418, 0.037404, 0.0682203, 0.103433, 0.138694, 0.219226, 0.299826, 0.668087", \
          "0.0154853, 0.0180623, 0.0239502, 0.0374169, 0.0682251, 0.103432, 0.138688, 0.219267, 0.299817, 0.66826", \
          "0.015931, 0.0182474, 0.0239478, 0.0374131, 0.0682167, 0.103469, 0.138702, 0.219287, 0.299784, 0.668118", \
          "0.0234604, 0.024873, 0.0287356, 0.0395022, 0.0682086, 0.103468, 0.138709, 0.21929, 0.299822, 0.668275", \
          "0.0392771, 0.0417718, 0.0468145, 0.0564314, 0.0776366, 0.107308, 0.139852, 0.219306, 0.299741, 0.668243", \
          "0.0656635, 0.0697021, 0.0778942, 0.0929502, 0.118481, 0.141471, 0.165926, 0.23109, 0.303961, 0.668208", \
          "0.0893819, 0.0947239, 0.105636, 0.125745, 0.15949, 0.188623, 0.213055, 0.266738, 0.329259, 0.668779", \
          "0.110079, 0.116529, 0.129576, 0.153908, 0.194835, 0.229837, 0.258635, 0.31293, 0.367507, 0.679251", \
          "0.151103, 0.159483, 0.176544, 0.20853, 0.262918, 0.309636, 0.347636, 0.417593, 0.474715, 0.738203", \
          "0.187601, 0.197591, 0.217917, 0.25621, 0.32154, 0.378095, 0.42427, 0.508507, 0.576371, 0.82602" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0374474, 0.0415143, 0.0506229, 0.0710136, 0.117027, 0.169442, 0.221786, 0.341394, 0.460901, 1.00753", \
          "0.0382523, 0.0424154, 0.0517161, 0.0723765, 0.118652, 0.171189, 0.223593, 0.343263, 0.462805, 1.00948", \
          "0.0418175, 0.0459919, 0.0553772, 0.0762825, 0.12294, 0.175682, 0.228204, 0.348008, 0.467615, 1.0144", \
          "0.0525493, 0.056549, 0.0657422, 0.0865759, 0.133409, 0.186372, 0.239068, 0.359105, 0.478817, 1.02577", \
          "0.0729604, 0.0785897, 0.0902086, 0.112488, 0.158822, 0.211719, 0.264427, 0.38456, 0.504427, 1.05171", \
          "0.101603, 0.109844, 0.126917, 0.159687, 0.217858, 0.271689, 0.323972, 0.443724, 0.563401, 1.11058", \
          "0.124502, 0.134716, 0.155966, 0.197104, 0.27044, 0.336695, 0.393159, 0.512102, 0.631354, 1.1776", \
          "0.143148, 0.154899, 0.179356, 0.22693, 0.312393, 0.389763, 0.455299, 0.581525, 0.700169, 1.24552", \
          "0.177517, 0.191961, 0.22208, 0.280741, 0.387189, 0.484612, 0.56728, 0.724742, 0.856731, 1.40027", \
          "0.205967, 0.222582, 0.257161, 0.324579, 0.447167, 0.560138, 0.656554, 0.840516, 0.994076, 1.55665" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0322097, 0.0373132, 0.0489655, 0.0755254, 0.136145, 0.20545, 0.274762, 0.433196, 0.591538, 1.31592", \
          "0.0322047, 0.0373114, 0.0489587, 0.0755194, 0.136131, 0.20546, 0.274763, 0.433161, 0.591542, 1.31592", \
          "0.0321483, 0.0372776, 0.048957, 0.0755183, 0.136148, 0.20546, 0.274757, 0.433197, 0.591542, 1.31588", \
          "0.0343257, 0.0387262, 0.0493293, 0.0754774, 0.136153, 0.205466, 0.274765, 0.433196, 0.591546, 1.31592", \
          "0.0490679, 0.05348, 0.0619734, 0.0825535, 0.137145, 0.205476, 0.274778, 0.433186, 0.591549, 1.31583", \
          "0.0745221, 0.0804197, 0.0926663, 0.116406, 0.161715, 0.21832, 0.280381, 0.43316, 0.591565, 1.31596", \
          "0.0974101, 0.104818, 0.120053, 0.149228, 0.201824, 0.252579, 0.30652, 0.444298, 0.593794, 1.31598", \
          "0.117303, 0.125835, 0.143476, 0.177339, 0.237611, 0.293497, 0.343539, 0.468843, 0.608131, 1.31589", \
          "0.156786, 0.167364, 0.189146, 0.231258, 0.306536, 0.374801, 0.433358, 0.550567, 0.671331, 1.32227", \
          "0.192125, 0.20433, 0.229478, 0.277927, 0.36512, 0.444489, 0.511849, 0.642545, 0.757452, 1.35686" \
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
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0220985, 0.0240115, 0.0283048, 0.0379014, 0.0594516, 0.0838988, 0.108268, 0.163849, 0.219347, 0.473121", \
          "0.0245304, 0.026473, 0.0308175, 0.040484, 0.062095, 0.086558, 0.110942, 0.16657, 0.222087, 0.475825", \
          "0.0302601, 0.0322212, 0.0366125, 0.0463675, 0.0680809, 0.0926137, 0.117028, 0.172671, 0.228218, 0.481999", \
          "0.0432731, 0.0455419, 0.0501401, 0.0599344, 0.0817465, 0.106342, 0.130804, 0.186517, 0.242056, 0.495861", \
          "0.0628494, 0.0665034, 0.0740293, 0.0883073, 0.112986, 0.137662, 0.162146, 0.217896, 0.273453, 0.527338", \
          "0.0884222, 0.0941897, 0.106164, 0.129152, 0.169121, 0.20397, 0.232657, 0.289138, 0.344731, 0.598521", \
          "0.106294, 0.113746, 0.129295, 0.15943, 0.212468, 0.259076, 0.297375, 0.367854, 0.425419, 0.679152", \
          "0.118972, 0.127743, 0.146138, 0.181935, 0.245598, 0.301969, 0.348482, 0.434034, 0.502765, 0.759983", \
          "0.138029, 0.149154, 0.172592, 0.218482, 0.301042, 0.375209, 0.436951, 0.551106, 0.64296, 0.942535", \
          "0.149871, 0.162878, 0.190307, 0.244202, 0.341755, 0.430055, 0.504056, 0.641988, 0.753468, 1.1155" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.019676, 0.02226, 0.0281879, 0.0417074, 0.0725763, 0.1079, 0.14317, 0.223824, 0.30436, 0.673034", \
          "0.0196686, 0.0222676, 0.0281869, 0.0417133, 0.0725934, 0.107878, 0.143205, 0.223867, 0.304462, 0.67304", \
          "0.0196585, 0.022268, 0.0281883, 0.0417206, 0.0726087, 0.107908, 0.14321, 0.223832, 0.304458, 0.673023", \
          "0.0248402, 0.0267298, 0.0313602, 0.0430205, 0.07263, 0.107923, 0.143196, 0.223855, 0.304351, 0.672991", \
          "0.0410864, 0.043487, 0.0484121, 0.0578046, 0.0806653, 0.111112, 0.144051, 0.223882, 0.304425, 0.67301", \
          "0.0685291, 0.0724149, 0.0802703, 0.0948976, 0.120161, 0.143453, 0.168668, 0.235006, 0.308147, 0.673051", \
          "0.0928649, 0.0980612, 0.108668, 0.128294, 0.161436, 0.190347, 0.214662, 0.269379, 0.332651, 0.673623", \
          "0.113674, 0.119982, 0.132881, 0.156791, 0.197109, 0.231844, 0.260481, 0.314845, 0.370027, 0.683645", \
          "0.15391, 0.162327, 0.179443, 0.211448, 0.265571, 0.31201, 0.349737, 0.419402, 0.476374, 0.741948", \
          "0.188872, 0.199067, 0.219713, 0.258347, 0.32405, 0.380521, 0.426532, 0.510596, 0.578227, 0.828512" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0471614, 0.0511289, 0.0600998, 0.0803412, 0.126243, 0.178614, 0.230939, 0.350523, 0.470019, 1.01663", \
          "0.0487208, 0.0527667, 0.0618706, 0.0822965, 0.128377, 0.18083, 0.233196, 0.352824, 0.472342, 1.01899", \
          "0.0532756, 0.0573591, 0.0665681, 0.0872094, 0.133569, 0.18617, 0.238621, 0.358345, 0.477911, 1.02462", \
          "0.0641335, 0.0681848, 0.077373, 0.0980816, 0.144683, 0.197489, 0.250074, 0.369961, 0.489623, 1.03649", \
          "0.0850264, 0.0900145, 0.10069, 0.122243, 0.168884, 0.221853, 0.274604, 0.394789, 0.514611, 1.06178", \
          "0.114945, 0.122321, 0.137628, 0.16743, 0.222901, 0.277291, 0.330093, 0.450462, 0.570498, 1.11828", \
          "0.137295, 0.146875, 0.166665, 0.204713, 0.272882, 0.336563, 0.393205, 0.513871, 0.63393, 1.18199", \
          "0.155031, 0.166297, 0.189602, 0.234425, 0.314147, 0.386971, 0.450243, 0.577532, 0.697665, 1.24571", \
          "0.188875, 0.202877, 0.23198, 0.288268, 0.389018, 0.480285, 0.557959, 0.708891, 0.840444, 1.3903", \
          "0.218354, 0.234443, 0.267918, 0.332867, 0.449793, 0.556239, 0.646605, 0.819962, 0.967717, 1.53539" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0322157, 0.0373121, 0.0489669, 0.0755226, 0.136131, 0.205443, 0.274757, 0.433165, 0.591519, 1.31592", \
          "0.0322191, 0.0373163, 0.0489594, 0.0755258, 0.136145, 0.20546, 0.274754, 0.433196, 0.591528, 1.31593", \
          "0.0322269, 0.0373236, 0.0489699, 0.0755242, 0.136137, 0.205461, 0.274762, 0.43316, 0.591537, 1.31594", \
          "0.0324765, 0.0374672, 0.0490084, 0.0755286, 0.136151, 0.20546, 0.274751, 0.433202, 0.591537, 1.31592", \
          "0.0422412, 0.0464407, 0.0559186, 0.079262, 0.136492, 0.205476, 0.274762, 0.433172, 0.591525, 1.31594", \
          "0.0650904, 0.0702119, 0.0812358, 0.104307, 0.153306, 0.214152, 0.278703, 0.433212, 0.591571, 1.31597", \
          "0.0889667, 0.0949319, 0.107569, 0.133204, 0.18454, 0.239228, 0.297381, 0.441313, 0.593475, 1.31599", \
          "0.110489, 0.117161, 0.131281, 0.15981, 0.214931, 0.2714, 0.325369, 0.459325, 0.604038, 1.31599", \
          "0.152223, 0.160343, 0.177649, 0.212197, 0.277095, 0.340092, 0.39767, 0.521703, 0.651069, 1.3216", \
          "0.187382, 0.196854, 0.217034, 0.257076, 0.331482, 0.401992, 0.464778, 0.595057, 0.717946, 1.34756" \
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
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0240029, 0.0260483, 0.0305923, 0.0405894, 0.0626522, 0.0874112, 0.11198, 0.167861, 0.223536, 0.477577", \
          "0.0264295, 0.0284896, 0.0330593, 0.0430855, 0.0651743, 0.0899483, 0.114526, 0.170415, 0.226095, 0.480141", \
          "0.0322476, 0.0343077, 0.0388988, 0.0489802, 0.071131, 0.0959384, 0.120531, 0.17644, 0.232098, 0.486217", \
          "0.0460658, 0.0481813, 0.0526086, 0.0626319, 0.0848431, 0.109695, 0.13431, 0.190257, 0.245959, 0.500083", \
          "0.0686734, 0.0720294, 0.0789942, 0.0924258, 0.116234, 0.141111, 0.165742, 0.22167, 0.277388, 0.531493", \
          "0.0993242, 0.104577, 0.115582, 0.137023, 0.175056, 0.208765, 0.236748, 0.293067, 0.348756, 0.602772", \
          "0.121471, 0.128256, 0.142551, 0.170636, 0.221036, 0.26597, 0.303281, 0.372379, 0.429562, 0.683449", \
          "0.137704, 0.145717, 0.162602, 0.195967, 0.256417, 0.310753, 0.356001, 0.439803, 0.507605, 0.764378", \
          "0.163498, 0.173615, 0.195071, 0.237805, 0.316171, 0.387629, 0.447607, 0.559385, 0.649816, 0.947046", \
          "0.181192, 0.192968, 0.218072, 0.268107, 0.360588, 0.445618, 0.517507, 0.652422, 0.762163, 1.12085" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0234549, 0.0260629, 0.0320304, 0.045598, 0.0765284, 0.111916, 0.147254, 0.22799, 0.308565, 0.677337", \
          "0.0234168, 0.0260354, 0.0320042, 0.045597, 0.0765538, 0.111897, 0.147231, 0.227922, 0.308602, 0.677286", \
          "0.0231232, 0.0258421, 0.0319127, 0.045586, 0.0765391, 0.111887, 0.147255, 0.227961, 0.308632, 0.677321", \
          "0.0268295, 0.0289589, 0.0340129, 0.0463159, 0.0765429, 0.111918, 0.147247, 0.227973, 0.308608, 0.67733", \
          "0.0427896, 0.0451108, 0.0499634, 0.0594057, 0.083437, 0.114597, 0.147872, 0.227982, 0.308562, 0.677354", \
          "0.0709067, 0.0746334, 0.0822086, 0.0965474, 0.121578, 0.14523, 0.17122, 0.23838, 0.311941, 0.677377", \
          "0.0959508, 0.100941, 0.111171, 0.130303, 0.163019, 0.191843, 0.216028, 0.271896, 0.335713, 0.677667", \
          "0.117267, 0.12335, 0.135832, 0.159191, 0.198927, 0.233329, 0.261939, 0.316429, 0.372503, 0.687274", \
          "0.157978, 0.166163, 0.182791, 0.214177, 0.267745, 0.313791, 0.351427, 0.420939, 0.478024, 0.744992", \
          "0.192988, 0.202844, 0.223009, 0.261045, 0.326197, 0.38244, 0.42832, 0.512119, 0.579774, 0.83133" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0510648, 0.0550341, 0.0640025, 0.0842489, 0.130155, 0.182525, 0.234847, 0.354432, 0.473929, 1.02054", \
          "0.053147, 0.0571925, 0.0662975, 0.0867273, 0.132802, 0.185255, 0.237621, 0.357249, 0.476766, 1.02341", \
          "0.0583128, 0.0623963, 0.0716097, 0.0922554, 0.13862, 0.191216, 0.24366, 0.36338, 0.482948, 1.02967", \
          "0.0693993, 0.0734467, 0.0826366, 0.103343, 0.149964, 0.202771, 0.255357, 0.375253, 0.4949, 1.04177", \
          "0.0903817, 0.0949185, 0.104879, 0.125801, 0.17241, 0.225362, 0.278086, 0.398212, 0.518015, 1.06515", \
          "0.121165, 0.127246, 0.140204, 0.166663, 0.21931, 0.273417, 0.326201, 0.446572, 0.566621, 1.11427", \
          "0.143779, 0.151701, 0.168281, 0.20097, 0.262713, 0.323702, 0.379791, 0.500674, 0.620774, 1.169", \
          "0.160049, 0.169671, 0.189639, 0.228358, 0.299167, 0.366875, 0.42788, 0.554928, 0.67505, 1.22341", \
          "0.187081, 0.199804, 0.226082, 0.276473, 0.366119, 0.448475, 0.520294, 0.664971, 0.795469, 1.34646", \
          "0.209632, 0.224585, 0.255541, 0.314987, 0.420445, 0.516068, 0.598084, 0.759697, 0.902315, 1.47021" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0322157, 0.0373151, 0.0489657, 0.0755263, 0.136143, 0.20546, 0.274762, 0.433187, 0.5915, 1.31593", \
          "0.0322134, 0.0373131, 0.048968, 0.0755273, 0.136141, 0.205458, 0.274747, 0.433194, 0.591498, 1.31594", \
          "0.0322253, 0.037323, 0.0489697, 0.0755263, 0.136148, 0.205458, 0.274751, 0.433185, 0.591513, 1.31581", \
          "0.0322705, 0.0373531, 0.0489781, 0.0755304, 0.136151, 0.205442, 0.274767, 0.433156, 0.591548, 1.31586", \
          "0.0376803, 0.0421415, 0.0526391, 0.0774575, 0.136241, 0.205449, 0.274777, 0.43321, 0.59154, 1.3159", \
          "0.053744, 0.0588407, 0.0701473, 0.0947276, 0.148001, 0.211786, 0.277839, 0.433247, 0.591575, 1.3159", \
          "0.0734891, 0.0790475, 0.0911727, 0.11691, 0.171365, 0.230824, 0.292282, 0.440293, 0.593574, 1.31593", \
          "0.0935694, 0.0995472, 0.112457, 0.139421, 0.195256, 0.255634, 0.3143, 0.45477, 0.602813, 1.316", \
          "0.137626, 0.144275, 0.158762, 0.188638, 0.248522, 0.311224, 0.371389, 0.504985, 0.641125, 1.32284", \
          "0.177586, 0.184955, 0.201042, 0.234073, 0.298908, 0.364929, 0.427084, 0.563119, 0.695803, 1.34614" \
          );
        }
      }
    }
  }
}
