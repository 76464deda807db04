/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_m55C_1v62: written by `graze liberty sky130 tt_m55C_1v62 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_m55C_1v62") {
  /* model extrapolation: tt_m55C_1v62 lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.62;
  operating_conditions ("tt_m55C_1v62") {
    process : 1;
    temperature : -55;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_m55C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
  }
  cell ("sky130_fd_sc_hd__a21oi_2") {
    area : 8.758400000;
    cell_footprint : "sky130_fd_sc_hd__a21oi";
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
    pin ("A1") {
      direction : input;
      capacitance : 0.00437701;
      rise_capacitance : 0.00435773;
      fall_capacitance : 0.00439629;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00470625;
      rise_capacitance : 0.00469537;
      fall_capacitance : 0.00471714;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.0045562;
      rise_capacitance : 0.00455593;
      fall_capacitance : 0.00455648;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&!B1) | (!A2&!B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        sdf_cond : "A2&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0928845, 0.0970304, 0.101133, 0.110292, 0.1193, 0.13941, 0.159275, 0.203829, 0.248123, 0.447667, 0.898445, 1.91834", \
          "0.0942215, 0.0984319, 0.102604, 0.111934, 0.12111, 0.141559, 0.161686, 0.206645, 0.251189, 0.451242, 0.90232, 1.92235", \
          "0.0997741, 0.103936, 0.108072, 0.117364, 0.126565, 0.147159, 0.167484, 0.21288, 0.257766, 0.458645, 0.910285, 1.93063", \
          "0.116502, 0.120541, 0.124564, 0.133643, 0.142667, 0.162993, 0.183191, 0.228608, 0.273688, 0.475454, 0.928019, 1.94896", \
          "0.157382, 0.161339, 0.165283, 0.174184, 0.183042, 0.203029, 0.222945, 0.267893, 0.312712, 0.514491, 0.967988, 1.98993", \
          "0.246017, 0.250189, 0.254258, 0.263258, 0.272088, 0.291912, 0.311644, 0.3562, 0.400684, 0.601543, 1.05496, 2.07786", \
          "0.418313, 0.424134, 0.429794, 0.442106, 0.45382, 0.478759, 0.502064, 0.55085, 0.595823, 0.796303, 1.24894, 2.2719", \
          "0.590579, 0.598203, 0.605578, 0.621459, 0.636399, 0.667636, 0.696222, 0.754584, 0.807367, 1.01551, 1.46827, 2.49109", \
          "0.749377, 0.758721, 0.767742, 0.787123, 0.805239, 0.842784, 0.876671, 0.944677, 1.00492, 1.23342, 1.68763, 2.71046" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.056484, 0.0615272, 0.0665641, 0.077972, 0.0893589, 0.115137, 0.140892, 0.199133, 0.25734, 0.520585, 1.1163, 2.4647", \
          "0.0565232, 0.0615543, 0.0665853, 0.0779853, 0.0893614, 0.115136, 0.140886, 0.199137, 0.25734, 0.52057, 1.11632, 2.46467", \
          "0.05657, 0.0615994, 0.0666177, 0.0780071, 0.0893855, 0.115149, 0.140892, 0.199136, 0.257336, 0.520579, 1.11632, 2.46468", \
          "0.0566344, 0.0616421, 0.0666689, 0.0780324, 0.0894073, 0.115158, 0.140903, 0.19914, 0.257332, 0.520574, 1.11632, 2.46469", \
          "0.0567403, 0.0617371, 0.0667465, 0.0780931, 0.0894502, 0.115179, 0.140916, 0.199143, 0.25735, 0.520598, 1.11633, 2.4647", \
          "0.0620457, 0.0666069, 0.0711878, 0.0816911, 0.0923328, 0.116755, 0.141593, 0.199256, 0.257356, 0.520602, 1.11634, 2.46471", \
          "0.0863687, 0.0915345, 0.096622, 0.107786, 0.118555, 0.14195, 0.163924, 0.214836, 0.267765, 0.520916, 1.11632, 2.46471", \
          "0.113548, 0.119485, 0.125303, 0.137896, 0.149948, 0.175561, 0.199746, 0.251003, 0.299422, 0.53458, 1.11636, 2.46474", \
          "0.140226, 0.147022, 0.153595, 0.167712, 0.180971, 0.208904, 0.234793, 0.288953, 0.339495, 0.561271, 1.12047, 2.46479" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0213672, 0.022459, 0.0235316, 0.0259034, 0.0282075, 0.0332502, 0.0381309, 0.0488303, 0.0592552, 0.10517, 0.207312, 0.437207", \
          "0.0238423, 0.0249302, 0.0259982, 0.0283628, 0.0306586, 0.0356928, 0.0405667, 0.0512555, 0.0616767, 0.107594, 0.209732, 0.439624", \
          "0.029762, 0.0308204, 0.0318638, 0.0341856, 0.0364549, 0.0414496, 0.0463039, 0.0569761, 0.0673887, 0.113305, 0.215444, 0.445342", \
          "0.0436359, 0.0447323, 0.0457861, 0.0480694, 0.0501778, 0.0549486, 0.0596731, 0.0702195, 0.080598, 0.126498, 0.228633, 0.458539", \
          "0.0666566, 0.0682761, 0.069823, 0.073176, 0.0763244, 0.082865, 0.0888091, 0.100712, 0.111213, 0.156723, 0.258834, 0.488707", \
          "0.100893, 0.103349, 0.105726, 0.110849, 0.115644, 0.125627, 0.134672, 0.152746, 0.168545, 0.225221, 0.327472, 0.557148", \
          "0.149, 0.15288, 0.156638, 0.164696, 0.172252, 0.187963, 0.202166, 0.230444, 0.255024, 0.342076, 0.479575, 0.712692", \
          "0.183384, 0.188594, 0.193606, 0.204432, 0.214562, 0.235587, 0.254498, 0.292063, 0.324554, 0.438736, 0.616572, 0.889973", \
          "0.206649, 0.213043, 0.219249, 0.232521, 0.244959, 0.270745, 0.293876, 0.339658, 0.379126, 0.516878, 0.72941, 1.05234" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0190003, 0.0201517, 0.021303, 0.023876, 0.0264355, 0.0321657, 0.0378295, 0.0506362, 0.0634143, 0.121427, 0.253464, 0.553147", \
          "0.0187919, 0.0199626, 0.0211066, 0.0237207, 0.0262806, 0.0320291, 0.0377338, 0.0505553, 0.0633524, 0.121411, 0.253526, 0.553254", \
          "0.0181181, 0.0193545, 0.0205572, 0.0232517, 0.0258829, 0.0317426, 0.0375025, 0.050402, 0.0632606, 0.121401, 0.253547, 0.553258", \
          "0.0205134, 0.0214507, 0.0224403, 0.0246354, 0.0268887, 0.0321743, 0.0375498, 0.0500758, 0.0630036, 0.121366, 0.253575, 0.553238", \
          "0.02987, 0.0311425, 0.0323472, 0.0349708, 0.0374238, 0.042567, 0.0472762, 0.0572925, 0.0680382, 0.121764, 0.253514, 0.553258", \
          "0.0470496, 0.0489077, 0.0506879, 0.0545149, 0.0580626, 0.0653786, 0.0719269, 0.0850389, 0.0965481, 0.141328, 0.257183, 0.553155", \
          "0.0785911, 0.0815145, 0.0843291, 0.0903037, 0.0957587, 0.106891, 0.116746, 0.135981, 0.152504, 0.211187, 0.310731, 0.565269", \
          "0.109809, 0.113756, 0.117451, 0.125325, 0.132608, 0.147182, 0.159978, 0.184684, 0.205667, 0.278779, 0.395984, 0.618791", \
          "0.138959, 0.143778, 0.148298, 0.157958, 0.166702, 0.184308, 0.199618, 0.228979, 0.253799, 0.339076, 0.473588, 0.696545" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B1";
        sdf_cond : "A1&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.123501, 0.127444, 0.131371, 0.140237, 0.149039, 0.168862, 0.188588, 0.233027, 0.277316, 0.477069, 0.928228, 1.94853", \
          "0.125655, 0.129646, 0.133613, 0.142554, 0.15142, 0.171369, 0.191177, 0.235752, 0.280122, 0.480044, 0.931304, 1.95165", \
          "0.13207, 0.136085, 0.140082, 0.149098, 0.158032, 0.178114, 0.198046, 0.242833, 0.287363, 0.487633, 0.939129, 1.9596", \
          "0.149178, 0.153175, 0.157159, 0.16614, 0.175067, 0.195152, 0.215112, 0.260026, 0.304684, 0.505401, 0.957309, 1.97804", \
          "0.190243, 0.194214, 0.198174, 0.207107, 0.215978, 0.235984, 0.255884, 0.300694, 0.345313, 0.546201, 0.998591, 2.01977", \
          "0.279869, 0.28383, 0.287778, 0.296676, 0.305522, 0.325449, 0.345279, 0.389956, 0.434471, 0.635074, 1.08757, 2.10923", \
          "0.464441, 0.469385, 0.474257, 0.485027, 0.49547, 0.518151, 0.539767, 0.585699, 0.630267, 0.830886, 1.28322, 2.30517", \
          "0.650265, 0.656444, 0.662489, 0.675781, 0.688551, 0.715973, 0.741756, 0.795874, 0.845955, 1.0505, 1.50321, 2.5254", \
          "0.822381, 0.829749, 0.837001, 0.852798, 0.86794, 0.90012, 0.930068, 0.992057, 1.04857, 1.26925, 1.72288, 2.74529" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0760613, 0.0811933, 0.0863035, 0.097874, 0.109393, 0.135406, 0.161338, 0.219883, 0.278297, 0.542151, 1.13851, 2.48748", \
          "0.0760656, 0.0811953, 0.0863126, 0.0978811, 0.109393, 0.135405, 0.161337, 0.219883, 0.278308, 0.542154, 1.1385, 2.48747", \
          "0.0760733, 0.0812063, 0.086322, 0.097883, 0.109395, 0.135402, 0.161337, 0.219881, 0.278308, 0.542148, 1.13849, 2.48744", \
          "0.0760846, 0.0812184, 0.0863333, 0.0978944, 0.109403, 0.135405, 0.161341, 0.219887, 0.278306, 0.542152, 1.13852, 2.4875", \
          "0.076112, 0.0812424, 0.0863552, 0.097905, 0.109421, 0.135414, 0.161353, 0.219889, 0.278315, 0.542166, 1.1385, 2.48749", \
          "0.0779178, 0.0827934, 0.0877221, 0.0988362, 0.110025, 0.135692, 0.161461, 0.219922, 0.278337, 0.542163, 1.13853, 2.48752", \
          "0.10024, 0.105209, 0.110169, 0.121078, 0.131635, 0.15458, 0.177542, 0.230703, 0.285239, 0.542257, 1.13856, 2.48754", \
          "0.127075, 0.132684, 0.138198, 0.150304, 0.161976, 0.187205, 0.211164, 0.2625, 0.312391, 0.553018, 1.1386, 2.48757", \
          "0.153876, 0.16018, 0.166276, 0.179634, 0.192344, 0.219587, 0.24513, 0.299272, 0.350111, 0.576945, 1.1415, 2.4876" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0257407, 0.0268291, 0.0278967, 0.0302607, 0.0325585, 0.0375904, 0.0424645, 0.0531559, 0.0635766, 0.109486, 0.211626, 0.441512", \
          "0.0285029, 0.0295891, 0.0306573, 0.0330181, 0.0353101, 0.0403432, 0.0452139, 0.0558981, 0.0663166, 0.112223, 0.214362, 0.444251", \
          "0.0344141, 0.0354918, 0.0365509, 0.0389011, 0.0411846, 0.0462036, 0.0510661, 0.0617444, 0.0721585, 0.118066, 0.220207, 0.4501", \
          "0.0471475, 0.0482429, 0.049302, 0.0516042, 0.0538387, 0.0587816, 0.0636138, 0.0742691, 0.0846839, 0.130597, 0.232756, 0.462648", \
          "0.0706762, 0.0720665, 0.0734147, 0.0763221, 0.0790892, 0.0849567, 0.0904377, 0.101923, 0.11261, 0.158725, 0.261043, 0.490996", \
          "0.109427, 0.111464, 0.113447, 0.117736, 0.121766, 0.13023, 0.137934, 0.153517, 0.167404, 0.220497, 0.324361, 0.554861", \
          "0.168907, 0.172136, 0.175286, 0.182043, 0.188413, 0.201705, 0.213796, 0.237979, 0.259122, 0.334962, 0.461468, 0.697708", \
          "0.216272, 0.220639, 0.22487, 0.233999, 0.24261, 0.260498, 0.276724, 0.309035, 0.337141, 0.4365, 0.593844, 0.856522", \
          "0.252361, 0.257779, 0.26301, 0.274304, 0.284896, 0.306982, 0.32697, 0.366609, 0.400959, 0.521359, 0.708336, 1.00408" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0188587, 0.0200309, 0.0211705, 0.0237766, 0.0263328, 0.0320727, 0.0377618, 0.050571, 0.0633777, 0.121428, 0.253518, 0.553252", \
          "0.0187828, 0.0199398, 0.0211075, 0.0236884, 0.0262542, 0.032002, 0.0377072, 0.0505294, 0.0633406, 0.121434, 0.253564, 0.553267", \
          "0.0185599, 0.0197281, 0.0208964, 0.0235197, 0.0261037, 0.0318856, 0.037603, 0.0504477, 0.0632982, 0.121396, 0.253517, 0.55326", \
          "0.0194566, 0.0205382, 0.0216014, 0.0240283, 0.0264643, 0.0320163, 0.0375777, 0.0502987, 0.0631748, 0.121396, 0.253535, 0.553302", \
          "0.0257024, 0.0267771, 0.02786, 0.030223, 0.0325602, 0.0376999, 0.0426817, 0.0540284, 0.0658107, 0.121735, 0.253578, 0.55332", \
          "0.0395244, 0.0409079, 0.042288, 0.0452628, 0.0480973, 0.0542049, 0.0599066, 0.0719232, 0.0834051, 0.133002, 0.25588, 0.553322", \
          "0.0658471, 0.0678969, 0.0699698, 0.0744249, 0.0785633, 0.0872718, 0.0951579, 0.111038, 0.125173, 0.179514, 0.288548, 0.560627", \
          "0.091972, 0.09475, 0.097379, 0.103135, 0.108573, 0.119715, 0.129806, 0.149819, 0.167206, 0.23036, 0.345146, 0.593602", \
          "0.116395, 0.119796, 0.122947, 0.129945, 0.136425, 0.149795, 0.161746, 0.185254, 0.20562, 0.277751, 0.400855, 0.643185" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        sdf_cond : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.093178, 0.0972499, 0.101305, 0.110412, 0.119427, 0.139629, 0.159623, 0.204469, 0.249005, 0.449233, 0.900666, 1.9211", \
          "0.0940969, 0.0981884, 0.102265, 0.111427, 0.120505, 0.140857, 0.160992, 0.206106, 0.250844, 0.451546, 0.903302, 1.92391", \
          "0.0986958, 0.102782, 0.106854, 0.116017, 0.125097, 0.145497, 0.165716, 0.211053, 0.256004, 0.457373, 0.909714, 1.93069", \
          "0.113401, 0.117436, 0.121458, 0.13052, 0.139523, 0.159779, 0.179903, 0.225172, 0.270165, 0.472023, 0.925162, 1.94678", \
          "0.150775, 0.154762, 0.158743, 0.167715, 0.176635, 0.196723, 0.216698, 0.261675, 0.306456, 0.508065, 0.961666, 1.98412", \
          "0.238779, 0.242771, 0.246601, 0.255115, 0.263822, 0.283669, 0.303481, 0.348167, 0.392717, 0.593574, 1.04674, 2.06965", \
          "0.411843, 0.41808, 0.424142, 0.437297, 0.449694, 0.475734, 0.499511, 0.547436, 0.591307, 0.791064, 1.24311, 2.26532", \
          "0.578754, 0.587052, 0.595096, 0.612481, 0.628839, 0.6631, 0.694196, 0.756467, 0.810982, 1.01598, 1.46684, 2.48812", \
          "0.730415, 0.74051, 0.750251, 0.771412, 0.791248, 0.832672, 0.870167, 0.945017, 1.0102, 1.24216, 1.69151, 2.71183" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0760117, 0.0811502, 0.0862768, 0.0978542, 0.109372, 0.135396, 0.161328, 0.219873, 0.278307, 0.542152, 1.13851, 2.48748", \
          "0.0759967, 0.0811364, 0.0862684, 0.0978419, 0.109376, 0.13539, 0.161333, 0.219875, 0.278309, 0.542152, 1.1385, 2.48747", \
          "0.0759717, 0.0811159, 0.0862409, 0.097833, 0.109364, 0.135392, 0.161335, 0.219884, 0.278309, 0.542147, 1.13851, 2.48749", \
          "0.0758806, 0.0810381, 0.0861826, 0.0977901, 0.109331, 0.135386, 0.161324, 0.219885, 0.278313, 0.54214, 1.1385, 2.48748", \
          "0.0751147, 0.0803784, 0.0856234, 0.0973956, 0.109066, 0.135268, 0.161276, 0.219883, 0.278307, 0.542153, 1.13849, 2.4875", \
          "0.0855904, 0.089901, 0.0942235, 0.104246, 0.11442, 0.138059, 0.162406, 0.219403, 0.278172, 0.542154, 1.13852, 2.48751", \
          "0.132555, 0.137534, 0.142376, 0.152897, 0.162716, 0.183337, 0.201771, 0.247122, 0.296141, 0.54253, 1.13856, 2.4875", \
          "0.179672, 0.185977, 0.191994, 0.204852, 0.216811, 0.241545, 0.263912, 0.309001, 0.349661, 0.565008, 1.1386, 2.48749", \
          "0.223081, 0.23043, 0.237526, 0.252591, 0.266528, 0.295174, 0.320745, 0.37166, 0.416504, 0.608999, 1.14432, 2.48761" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0113646, 0.0119136, 0.0124563, 0.0136716, 0.0148707, 0.0175591, 0.0202302, 0.0262433, 0.0322401, 0.0593163, 0.120562, 0.259158", \
          "0.0140104, 0.0145746, 0.0151325, 0.0163696, 0.017589, 0.0203071, 0.0229957, 0.0290296, 0.0350377, 0.0621367, 0.123395, 0.261996", \
          "0.0200286, 0.0206829, 0.0213028, 0.022562, 0.023797, 0.0265428, 0.0292462, 0.0353169, 0.0413418, 0.068476, 0.129748, 0.268355", \
          "0.0297508, 0.0307992, 0.0317942, 0.033885, 0.0357924, 0.0396328, 0.0430104, 0.0495561, 0.0555876, 0.082728, 0.143992, 0.282613", \
          "0.0442593, 0.0459431, 0.047544, 0.0509085, 0.0539761, 0.0601356, 0.065514, 0.0758707, 0.0846288, 0.115036, 0.176156, 0.314704", \
          "0.0649572, 0.0677128, 0.0703254, 0.0758097, 0.0807966, 0.09078, 0.0994661, 0.116091, 0.130042, 0.177383, 0.249272, 0.387335", \
          "0.0907489, 0.0954917, 0.0999629, 0.109271, 0.117675, 0.134337, 0.148695, 0.175911, 0.198528, 0.274183, 0.386374, 0.552745", \
          "0.104486, 0.111231, 0.117571, 0.130725, 0.142517, 0.165729, 0.185554, 0.222774, 0.253427, 0.354701, 0.502751, 0.719275", \
          "0.109157, 0.1178, 0.125908, 0.142667, 0.157641, 0.18695, 0.211829, 0.258194, 0.296089, 0.420036, 0.59911, 0.858464" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.00896175, 0.0097067, 0.0104559, 0.0121509, 0.0138471, 0.0176455, 0.0214003, 0.0296887, 0.0377274, 0.0732326, 0.153139, 0.333838", \
          "0.00896462, 0.00971472, 0.0104593, 0.01216, 0.0138462, 0.0176462, 0.0214039, 0.0296914, 0.0377289, 0.0732368, 0.153113, 0.333847", \
          "0.0103047, 0.0109008, 0.0115142, 0.0129606, 0.0144414, 0.0179218, 0.0214944, 0.0296972, 0.0377315, 0.0732354, 0.153137, 0.333831", \
          "0.0174497, 0.0179435, 0.0184498, 0.0195592, 0.02066, 0.0229455, 0.0256508, 0.0323141, 0.0392418, 0.0732381, 0.153143, 0.333874", \
          "0.0315373, 0.0321196, 0.0327138, 0.034066, 0.0353905, 0.0383657, 0.0411904, 0.0471119, 0.0523842, 0.0791804, 0.153336, 0.333907", \
          "0.0562335, 0.0569867, 0.0577528, 0.0595337, 0.0613027, 0.0652807, 0.0691148, 0.0772055, 0.0845934, 0.111985, 0.169764, 0.334686", \
          "0.103803, 0.104629, 0.105509, 0.107632, 0.109896, 0.11509, 0.120293, 0.131468, 0.141823, 0.181047, 0.246465, 0.37496", \
          "0.1531, 0.153825, 0.154674, 0.156928, 0.159323, 0.16526, 0.171272, 0.184665, 0.1973, 0.245659, 0.32728, 0.457965", \
          "0.200276, 0.200938, 0.201697, 0.203775, 0.206248, 0.212505, 0.219144, 0.234032, 0.248366, 0.303969, 0.39853, 0.550271" \
          );
        }
      }
    }
  }
}
