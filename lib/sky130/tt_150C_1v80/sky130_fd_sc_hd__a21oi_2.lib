/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_150C_1v80: written by `graze liberty sky130 tt_150C_1v80 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_150C_1v80") {
  /* model extrapolation: tt_150C_1v80 lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_temperature : 150;
  nom_voltage : 1.8;
  operating_conditions ("tt_150C_1v80") {
    process : 1;
    temperature : 150;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_150C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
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
      capacitance : 0.00489933;
      rise_capacitance : 0.00488471;
      fall_capacitance : 0.00491395;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00530586;
      rise_capacitance : 0.00530406;
      fall_capacitance : 0.00530767;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00503809;
      rise_capacitance : 0.00503927;
      fall_capacitance : 0.00503692;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0578031, 0.0600884, 0.0623455, 0.0673448, 0.0722484, 0.0831606, 0.0939183, 0.118006, 0.141921, 0.195849, 0.249571, 0.371149, 0.492602, 0.767306, 1.04237", \
          "0.0589653, 0.0613085, 0.0636163, 0.068744, 0.0737569, 0.0848821, 0.0957967, 0.120109, 0.144169, 0.198282, 0.252105, 0.373797, 0.495286, 0.770054, 1.04514", \
          "0.0627213, 0.0650565, 0.0673664, 0.0725264, 0.0775934, 0.0888704, 0.099935, 0.124557, 0.148837, 0.203246, 0.257242, 0.379146, 0.500749, 0.775631, 1.05077", \
          "0.0728733, 0.075147, 0.0774031, 0.082454, 0.0874492, 0.0986321, 0.109696, 0.134415, 0.158848, 0.213606, 0.267857, 0.39012, 0.5119, 0.786989, 1.06225", \
          "0.0910698, 0.093762, 0.0963862, 0.102156, 0.107703, 0.119291, 0.130323, 0.154859, 0.179217, 0.234011, 0.288394, 0.411021, 0.533083, 0.808573, 1.08399", \
          "0.103585, 0.10677, 0.109862, 0.116591, 0.12301, 0.13671, 0.149557, 0.176589, 0.201277, 0.255951, 0.310329, 0.432995, 0.55519, 0.830954, 1.10655", \
          "0.112605, 0.116262, 0.119792, 0.127473, 0.134744, 0.150136, 0.164425, 0.194131, 0.221458, 0.277898, 0.332193, 0.454862, 0.577091, 0.852977, 1.12872", \
          "0.128042, 0.132541, 0.136894, 0.146309, 0.155197, 0.173868, 0.191037, 0.226183, 0.257966, 0.322716, 0.381459, 0.50477, 0.626928, 0.902838, 1.17865", \
          "0.141734, 0.146846, 0.151783, 0.1625, 0.172577, 0.193754, 0.213155, 0.252737, 0.288277, 0.359961, 0.424228, 0.555391, 0.677476, 0.953123, 1.22892", \
          "0.172472, 0.178562, 0.184503, 0.197261, 0.209283, 0.234464, 0.257516, 0.304429, 0.346431, 0.430561, 0.505186, 0.655133, 0.789713, 1.06871, 1.34398", \
          "0.201916, 0.208829, 0.215525, 0.229919, 0.243497, 0.27189, 0.297809, 0.350416, 0.397382, 0.491187, 0.574087, 0.739577, 0.886824, 1.18494, 1.46086" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0403464, 0.0432668, 0.0461833, 0.0528095, 0.0594353, 0.0744283, 0.0894379, 0.123386, 0.157317, 0.234129, 0.310808, 0.484499, 0.658111, 1.0509, 1.44415", \
          "0.0404146, 0.0433232, 0.0462362, 0.0528406, 0.0594505, 0.0744442, 0.0894402, 0.123386, 0.157305, 0.234126, 0.310787, 0.484525, 0.658092, 1.05094, 1.44423", \
          "0.0405329, 0.0434211, 0.0463247, 0.0529135, 0.0595079, 0.0744653, 0.0894455, 0.123376, 0.157313, 0.234133, 0.310808, 0.484511, 0.658148, 1.05092, 1.44417", \
          "0.0409482, 0.0437966, 0.0466501, 0.053157, 0.0596913, 0.0745745, 0.0895045, 0.123409, 0.157331, 0.234121, 0.310815, 0.484535, 0.65814, 1.05088, 1.44415", \
          "0.0497016, 0.0520031, 0.0543817, 0.0599151, 0.0656257, 0.0789917, 0.0927614, 0.124802, 0.157754, 0.234146, 0.310809, 0.484547, 0.658127, 1.0509, 1.44417", \
          "0.0622617, 0.0648575, 0.0674302, 0.0732421, 0.0790296, 0.0913876, 0.10361, 0.133092, 0.163972, 0.236553, 0.311195, 0.484545, 0.658163, 1.05093, 1.44417", \
          "0.0737056, 0.0764012, 0.0790795, 0.0851371, 0.0911332, 0.104442, 0.117489, 0.145459, 0.174216, 0.243457, 0.315578, 0.484778, 0.658129, 1.05098, 1.4443", \
          "0.0981135, 0.101016, 0.103902, 0.110392, 0.116847, 0.131115, 0.145064, 0.175429, 0.204623, 0.268174, 0.334838, 0.494928, 0.661586, 1.05099, 1.44431", \
          "0.120975, 0.123933, 0.126865, 0.133613, 0.140321, 0.155305, 0.170015, 0.202013, 0.232725, 0.298954, 0.362223, 0.513881, 0.674287, 1.05318, 1.44428", \
          "0.165581, 0.168751, 0.171912, 0.179211, 0.186468, 0.202756, 0.218855, 0.254119, 0.28789, 0.36022, 0.428396, 0.574458, 0.72246, 1.08004, 1.45497", \
          "0.203134, 0.206597, 0.210056, 0.217878, 0.22574, 0.243505, 0.260836, 0.298959, 0.33534, 0.413165, 0.48617, 0.640541, 0.786045, 1.12535, 1.48625" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0335687, 0.0348774, 0.0361681, 0.0390225, 0.0418055, 0.0479245, 0.0538616, 0.0669102, 0.0796446, 0.107922, 0.13579, 0.198395, 0.260649, 0.401099, 0.541522", \
          "0.0350466, 0.0363591, 0.0376516, 0.0405176, 0.0433067, 0.0494369, 0.0553813, 0.0684425, 0.0811817, 0.109468, 0.13734, 0.199956, 0.262207, 0.402653, 0.543092", \
          "0.0389225, 0.0402405, 0.0415349, 0.0444116, 0.0472125, 0.0533683, 0.0593403, 0.0724394, 0.0852047, 0.113526, 0.141416, 0.204053, 0.266317, 0.406784, 0.54722", \
          "0.0492186, 0.0504269, 0.0516394, 0.0543826, 0.0571037, 0.0631781, 0.0691247, 0.0822246, 0.0950183, 0.123402, 0.151331, 0.214012, 0.276306, 0.4168, 0.557252", \
          "0.0671807, 0.0689208, 0.0706015, 0.0742791, 0.0777757, 0.0851667, 0.0919793, 0.105891, 0.118507, 0.14673, 0.174602, 0.237264, 0.29954, 0.440024, 0.580484", \
          "0.0795372, 0.0816747, 0.083743, 0.0882797, 0.0926027, 0.101778, 0.110269, 0.127643, 0.143152, 0.173866, 0.201595, 0.264029, 0.326217, 0.466592, 0.606948", \
          "0.0882812, 0.0907181, 0.0931153, 0.0982955, 0.103277, 0.113836, 0.123639, 0.143753, 0.161777, 0.19749, 0.228465, 0.291204, 0.353206, 0.493373, 0.633676", \
          "0.101505, 0.104491, 0.107395, 0.113746, 0.119836, 0.132835, 0.144932, 0.169855, 0.192299, 0.236933, 0.275761, 0.350853, 0.415051, 0.554608, 0.69454", \
          "0.109823, 0.113214, 0.116538, 0.123827, 0.130808, 0.14571, 0.159621, 0.188283, 0.214151, 0.265763, 0.310811, 0.398155, 0.472547, 0.616558, 0.755983", \
          "0.119694, 0.123857, 0.127935, 0.136849, 0.145383, 0.163672, 0.18074, 0.216041, 0.247907, 0.311702, 0.367604, 0.476523, 0.569714, 0.746946, 0.896481", \
          "0.122962, 0.127707, 0.132344, 0.142554, 0.152352, 0.173288, 0.192868, 0.233374, 0.269992, 0.343384, 0.407796, 0.533493, 0.641407, 0.847363, 1.02117" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0329727, 0.0344032, 0.0358469, 0.0390993, 0.0423382, 0.0497016, 0.0570389, 0.0736666, 0.0902765, 0.12794, 0.165551, 0.250942, 0.336249, 0.529128, 0.722277", \
          "0.0328677, 0.0343115, 0.0357533, 0.0390162, 0.0422784, 0.0496369, 0.0569995, 0.0736153, 0.0902585, 0.12794, 0.165588, 0.250934, 0.336187, 0.529258, 0.72218", \
          "0.032353, 0.0338614, 0.035342, 0.0387125, 0.0420326, 0.049499, 0.056912, 0.0735914, 0.0902446, 0.127936, 0.16558, 0.250939, 0.336191, 0.529226, 0.722305", \
          "0.033887, 0.0352025, 0.0365451, 0.0395904, 0.0426349, 0.0496762, 0.0568033, 0.073266, 0.090129, 0.127873, 0.165593, 0.250862, 0.336231, 0.529105, 0.72223", \
          "0.0464697, 0.0479629, 0.0494557, 0.0526515, 0.0557013, 0.0619419, 0.0677013, 0.0813828, 0.0957536, 0.130084, 0.166107, 0.250884, 0.336237, 0.529264, 0.722313", \
          "0.0585807, 0.060401, 0.0621291, 0.0659083, 0.0694865, 0.0770321, 0.0840785, 0.0987072, 0.111677, 0.142009, 0.174442, 0.253218, 0.336313, 0.529069, 0.72247", \
          "0.0697351, 0.0717675, 0.0737387, 0.0779736, 0.0820298, 0.0904999, 0.0983587, 0.114528, 0.12924, 0.159049, 0.188842, 0.262016, 0.34056, 0.529288, 0.722444", \
          "0.0923561, 0.0948302, 0.0972215, 0.102425, 0.107314, 0.117602, 0.127022, 0.146224, 0.163546, 0.198459, 0.229819, 0.295517, 0.365587, 0.538529, 0.723384", \
          "0.112733, 0.1156, 0.118373, 0.124367, 0.129996, 0.141738, 0.152452, 0.174329, 0.19385, 0.232985, 0.267727, 0.337393, 0.40233, 0.56247, 0.736623", \
          "0.153808, 0.157469, 0.160987, 0.168532, 0.175605, 0.190314, 0.203626, 0.2304, 0.254062, 0.301128, 0.342408, 0.424231, 0.496492, 0.644382, 0.799364", \
          "0.190863, 0.195182, 0.199333, 0.208201, 0.216602, 0.233839, 0.24945, 0.280513, 0.307771, 0.361399, 0.408144, 0.500204, 0.580712, 0.740507, 0.88668" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0752159, 0.0773651, 0.0795047, 0.0843204, 0.089096, 0.0998353, 0.110498, 0.134491, 0.158376, 0.212292, 0.266024, 0.38764, 0.509105, 0.783844, 1.05892", \
          "0.0767629, 0.0789354, 0.0810971, 0.0859565, 0.0907674, 0.101571, 0.112281, 0.136342, 0.160268, 0.214238, 0.267999, 0.389649, 0.511124, 0.785884, 1.06094", \
          "0.081191, 0.0833862, 0.0855683, 0.0904735, 0.0953284, 0.10622, 0.117006, 0.141197, 0.165216, 0.219307, 0.273139, 0.394868, 0.516379, 0.791177, 1.06628", \
          "0.0919268, 0.0941213, 0.0963043, 0.101216, 0.106083, 0.117011, 0.127836, 0.152116, 0.176215, 0.230473, 0.284424, 0.40631, 0.527911, 0.802811, 1.07795", \
          "0.113333, 0.1156, 0.117832, 0.122801, 0.127689, 0.13861, 0.149419, 0.173689, 0.197809, 0.252125, 0.30615, 0.428215, 0.549938, 0.824994, 1.10024", \
          "0.129832, 0.132538, 0.135195, 0.141083, 0.146796, 0.159242, 0.171147, 0.196273, 0.220409, 0.274732, 0.328793, 0.450907, 0.572709, 0.847888, 1.12319", \
          "0.142454, 0.145486, 0.148469, 0.155047, 0.161399, 0.17517, 0.188254, 0.216065, 0.242131, 0.29699, 0.351048, 0.473195, 0.595026, 0.870312, 1.14568", \
          "0.164507, 0.168177, 0.171779, 0.179709, 0.187336, 0.203761, 0.219229, 0.251721, 0.281753, 0.344044, 0.40131, 0.523636, 0.645446, 0.92076, 1.19615", \
          "0.18357, 0.187705, 0.19176, 0.20068, 0.209269, 0.22774, 0.2451, 0.281419, 0.314798, 0.383448, 0.44589, 0.574589, 0.696339, 0.971478, 1.24683", \
          "0.225234, 0.230067, 0.234808, 0.245244, 0.255283, 0.276888, 0.297216, 0.339744, 0.378772, 0.458658, 0.530715, 0.677331, 0.810059, 1.08759, 1.36247", \
          "0.265108, 0.270504, 0.275796, 0.287427, 0.298611, 0.322642, 0.345214, 0.392363, 0.435592, 0.523994, 0.60355, 0.764709, 0.909517, 1.20471, 1.47981" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0551599, 0.0581123, 0.0610682, 0.0677553, 0.0744234, 0.0895312, 0.10461, 0.138694, 0.172741, 0.249748, 0.326574, 0.500537, 0.674301, 1.06732, 1.46085", \
          "0.0551749, 0.0581319, 0.0610846, 0.0677704, 0.0744397, 0.0895364, 0.104608, 0.138696, 0.172743, 0.249738, 0.326575, 0.500548, 0.674316, 1.06735, 1.46089", \
          "0.0552078, 0.0581528, 0.0611078, 0.0677827, 0.0744489, 0.089539, 0.104619, 0.138698, 0.172746, 0.24973, 0.326579, 0.50055, 0.674317, 1.0674, 1.46092", \
          "0.0553215, 0.0582528, 0.0611944, 0.0678524, 0.0745094, 0.0895802, 0.104641, 0.138695, 0.172751, 0.249753, 0.326562, 0.500553, 0.674328, 1.06739, 1.46082", \
          "0.0602067, 0.0628791, 0.0655655, 0.0716979, 0.0778626, 0.0920104, 0.106309, 0.139225, 0.172916, 0.249751, 0.326587, 0.500564, 0.674336, 1.06741, 1.46089", \
          "0.0721731, 0.074842, 0.0775027, 0.0832702, 0.0888555, 0.101699, 0.114935, 0.145834, 0.177597, 0.251294, 0.326739, 0.50057, 0.674319, 1.0674, 1.46096", \
          "0.0833069, 0.0860928, 0.0888356, 0.0950327, 0.101115, 0.114611, 0.127615, 0.156381, 0.186445, 0.25727, 0.330302, 0.500675, 0.674313, 1.06744, 1.46088", \
          "0.107152, 0.110207, 0.113206, 0.11995, 0.126526, 0.141013, 0.155072, 0.185589, 0.214964, 0.279828, 0.347901, 0.509642, 0.67722, 1.06744, 1.4609", \
          "0.12854, 0.131811, 0.135033, 0.142257, 0.149319, 0.164808, 0.179752, 0.212086, 0.242925, 0.309461, 0.373596, 0.527471, 0.689, 1.06921, 1.46091", \
          "0.168721, 0.172474, 0.176181, 0.184361, 0.192362, 0.209945, 0.22687, 0.263156, 0.297577, 0.370442, 0.438851, 0.585682, 0.735443, 1.09496, 1.47092", \
          "0.202097, 0.206231, 0.210244, 0.219374, 0.228153, 0.247481, 0.266066, 0.305879, 0.343469, 0.422501, 0.496029, 0.650959, 0.797147, 1.13918, 1.5012" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0390536, 0.0403627, 0.0416478, 0.0445035, 0.0472825, 0.0533971, 0.0593326, 0.0723789, 0.0851122, 0.113389, 0.141258, 0.203867, 0.266119, 0.406572, 0.546987", \
          "0.040898, 0.0422066, 0.0434961, 0.0463552, 0.0491381, 0.0552591, 0.0611948, 0.0742495, 0.0869846, 0.115267, 0.143141, 0.20575, 0.268007, 0.408456, 0.548884", \
          "0.0447002, 0.0460162, 0.0473155, 0.0501878, 0.0529874, 0.0591309, 0.0650867, 0.0781677, 0.0909237, 0.11923, 0.147116, 0.209741, 0.272004, 0.41246, 0.552895", \
          "0.0526672, 0.0539571, 0.0552273, 0.0580613, 0.0608394, 0.0669879, 0.0729723, 0.0861253, 0.0989378, 0.127332, 0.155266, 0.217958, 0.280246, 0.420736, 0.561184", \
          "0.0665026, 0.0680607, 0.0695908, 0.0729394, 0.076172, 0.0831349, 0.0897412, 0.10376, 0.11686, 0.145402, 0.173443, 0.236251, 0.29861, 0.439184, 0.579655", \
          "0.0772295, 0.079068, 0.0808665, 0.0847918, 0.0885586, 0.0966055, 0.104155, 0.119995, 0.134681, 0.165401, 0.193951, 0.256982, 0.319425, 0.460065, 0.600575", \
          "0.0847324, 0.0868464, 0.0889029, 0.0934119, 0.097716, 0.106878, 0.115416, 0.133102, 0.149279, 0.182644, 0.213289, 0.277625, 0.340231, 0.480973, 0.621537", \
          "0.0952281, 0.0978543, 0.100415, 0.106026, 0.111382, 0.12278, 0.133356, 0.155098, 0.174674, 0.214004, 0.249157, 0.320922, 0.386703, 0.528207, 0.668929", \
          "0.10084, 0.10388, 0.106852, 0.113365, 0.119583, 0.132824, 0.145131, 0.170374, 0.193012, 0.238133, 0.277768, 0.356919, 0.428091, 0.575045, 0.716153", \
          "0.10507, 0.108832, 0.112514, 0.120592, 0.12833, 0.144836, 0.160209, 0.191804, 0.220154, 0.276453, 0.325451, 0.42092, 0.503959, 0.669931, 0.820643", \
          "0.103287, 0.107615, 0.111835, 0.121116, 0.130025, 0.149057, 0.166816, 0.20341, 0.236333, 0.301734, 0.358596, 0.46883, 0.563421, 0.74794, 0.911757" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0328183, 0.0342656, 0.0356988, 0.0389743, 0.0422387, 0.0496175, 0.0569672, 0.0736138, 0.0902489, 0.127891, 0.165588, 0.250946, 0.336159, 0.529039, 0.72242", \
          "0.0327668, 0.0342201, 0.0356566, 0.0389298, 0.0421986, 0.0495773, 0.0569582, 0.0735826, 0.090219, 0.127921, 0.165535, 0.250905, 0.336176, 0.529255, 0.722348", \
          "0.0325763, 0.0340394, 0.035516, 0.038822, 0.0421149, 0.0495283, 0.0569113, 0.0735713, 0.0902278, 0.127933, 0.165551, 0.250935, 0.336168, 0.529196, 0.722258", \
          "0.0334631, 0.0348677, 0.0362538, 0.0394419, 0.0426067, 0.0498026, 0.0570377, 0.0735116, 0.0902132, 0.127942, 0.165572, 0.250941, 0.336233, 0.529181, 0.72219", \
          "0.0417453, 0.043102, 0.0444475, 0.0474367, 0.0504295, 0.0570017, 0.0633848, 0.0783892, 0.093802, 0.129707, 0.166279, 0.250979, 0.336272, 0.529192, 0.722478", \
          "0.0517295, 0.0531637, 0.0545916, 0.0577645, 0.0608739, 0.0677536, 0.0744576, 0.0892102, 0.103582, 0.136832, 0.171603, 0.253098, 0.336707, 0.529261, 0.722462", \
          "0.0615484, 0.0630676, 0.0646027, 0.0679702, 0.0712575, 0.0784693, 0.0854208, 0.100637, 0.115344, 0.147652, 0.180245, 0.258632, 0.340015, 0.529328, 0.722476", \
          "0.0823262, 0.084112, 0.0858462, 0.0897271, 0.0934258, 0.101502, 0.109202, 0.125687, 0.141305, 0.174935, 0.207308, 0.279485, 0.35532, 0.536748, 0.724536", \
          "0.101524, 0.103523, 0.105483, 0.10978, 0.113923, 0.122885, 0.131346, 0.149212, 0.16589, 0.201219, 0.234517, 0.307449, 0.378981, 0.551562, 0.733615", \
          "0.140583, 0.143065, 0.145495, 0.150807, 0.155862, 0.166709, 0.176814, 0.197781, 0.216945, 0.256533, 0.293012, 0.369933, 0.442976, 0.603991, 0.772578", \
          "0.1753, 0.178171, 0.181084, 0.187369, 0.193298, 0.205895, 0.217674, 0.241586, 0.263302, 0.307205, 0.346817, 0.428743, 0.505116, 0.669295, 0.829801" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0525866, 0.0548393, 0.0570737, 0.0620778, 0.0670146, 0.0780313, 0.0888964, 0.113177, 0.137236, 0.191358, 0.245201, 0.36693, 0.488453, 0.76325, 1.03835", \
          "0.0531949, 0.0554578, 0.0577057, 0.0627532, 0.0677328, 0.0788553, 0.0898212, 0.114288, 0.138483, 0.192801, 0.246758, 0.368626, 0.490212, 0.765079, 1.0402", \
          "0.0562281, 0.058474, 0.0607113, 0.0657396, 0.0707173, 0.0818643, 0.0928775, 0.117495, 0.141831, 0.196403, 0.250537, 0.372642, 0.494358, 0.769359, 1.04455", \
          "0.0660092, 0.0681804, 0.0703488, 0.075247, 0.0801197, 0.0911066, 0.10202, 0.126538, 0.150873, 0.205567, 0.259837, 0.382214, 0.50411, 0.779349, 1.05469", \
          "0.0902126, 0.0926714, 0.095082, 0.100359, 0.105412, 0.115889, 0.126406, 0.150396, 0.174399, 0.228673, 0.282773, 0.405081, 0.527059, 0.802486, 1.07797", \
          "0.11033, 0.11335, 0.116311, 0.122772, 0.128949, 0.142116, 0.154351, 0.179457, 0.202934, 0.256596, 0.310296, 0.432121, 0.553892, 0.829177, 1.10464", \
          "0.126717, 0.130166, 0.133519, 0.140899, 0.147971, 0.163069, 0.177095, 0.205988, 0.231975, 0.285465, 0.33877, 0.46, 0.581401, 0.856341, 1.13167", \
          "0.157624, 0.161718, 0.165733, 0.174569, 0.183058, 0.201304, 0.218386, 0.253764, 0.28568, 0.349342, 0.404945, 0.524829, 0.645339, 0.919108, 1.19384", \
          "0.184423, 0.18897, 0.193444, 0.203308, 0.212818, 0.233273, 0.252516, 0.292623, 0.329043, 0.40206, 0.465946, 0.591148, 0.710805, 0.983201, 1.25712", \
          "0.237977, 0.243312, 0.248555, 0.260109, 0.271263, 0.295303, 0.317978, 0.365556, 0.409184, 0.497712, 0.575945, 0.729046, 0.860602, 1.13131, 1.40318", \
          "0.286223, 0.292223, 0.298048, 0.310971, 0.323406, 0.350192, 0.375437, 0.428457, 0.477184, 0.576709, 0.665461, 0.84062, 0.991721, 1.28209, 1.55222" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0548276, 0.0578144, 0.0607998, 0.0675422, 0.0742602, 0.0894302, 0.10455, 0.13868, 0.172724, 0.249733, 0.326577, 0.500549, 0.674327, 1.06741, 1.46093", \
          "0.0547479, 0.057741, 0.0607351, 0.0674864, 0.0742184, 0.0894041, 0.10453, 0.138673, 0.172727, 0.249749, 0.326574, 0.500526, 0.67432, 1.06741, 1.46093", \
          "0.0545144, 0.0575343, 0.0605399, 0.0673426, 0.0741047, 0.0893367, 0.1045, 0.138666, 0.172733, 0.249752, 0.326561, 0.500554, 0.674281, 1.06741, 1.46093", \
          "0.0542429, 0.05712, 0.0600104, 0.066605, 0.0733242, 0.0888935, 0.104218, 0.138564, 0.172704, 0.249753, 0.326554, 0.500549, 0.674337, 1.06741, 1.46092", \
          "0.065977, 0.0683561, 0.0707607, 0.0763318, 0.0819755, 0.0950509, 0.108489, 0.139993, 0.172728, 0.249637, 0.326553, 0.500517, 0.674332, 1.06733, 1.46095", \
          "0.0790383, 0.0822896, 0.0854632, 0.0923802, 0.0989598, 0.110594, 0.122655, 0.151095, 0.180861, 0.251988, 0.326515, 0.500544, 0.674291, 1.06741, 1.46096", \
          "0.0884239, 0.0920068, 0.0955132, 0.103184, 0.110429, 0.125738, 0.139897, 0.166598, 0.194419, 0.26104, 0.331512, 0.500353, 0.674329, 1.06739, 1.4609", \
          "0.106807, 0.111044, 0.11516, 0.124194, 0.132755, 0.15088, 0.167569, 0.201624, 0.232146, 0.293023, 0.356954, 0.511991, 0.676762, 1.06742, 1.46098", \
          "0.122959, 0.127665, 0.132203, 0.142142, 0.151704, 0.171939, 0.190672, 0.229079, 0.263404, 0.331347, 0.391774, 0.537088, 0.692536, 1.06824, 1.46096", \
          "0.15584, 0.161165, 0.16642, 0.177888, 0.188922, 0.212394, 0.234347, 0.279829, 0.320974, 0.402776, 0.474233, 0.615244, 0.756631, 1.10104, 1.47018", \
          "0.18599, 0.191865, 0.197726, 0.210317, 0.222375, 0.2482, 0.272341, 0.322531, 0.368518, 0.460911, 0.542035, 0.700356, 0.838611, 1.16214, 1.50978" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.013698, 0.0143737, 0.0150375, 0.0165128, 0.0179618, 0.0211837, 0.0243584, 0.0314561, 0.0385079, 0.054428, 0.0702883, 0.106175, 0.142036, 0.223121, 0.304297", \
          "0.0156825, 0.0163691, 0.0170476, 0.0185588, 0.0200392, 0.0233145, 0.0265233, 0.0336817, 0.0407745, 0.0567379, 0.0726185, 0.10854, 0.144411, 0.225515, 0.306685", \
          "0.0204411, 0.0212052, 0.0218795, 0.0233798, 0.0248615, 0.0281656, 0.031416, 0.0386418, 0.0457721, 0.0617819, 0.0776973, 0.113666, 0.149559, 0.230678, 0.311877", \
          "0.0266787, 0.0278559, 0.0289801, 0.0313772, 0.0335951, 0.0381117, 0.0421154, 0.0499016, 0.0570384, 0.0730819, 0.0890307, 0.12501, 0.160892, 0.242053, 0.323255", \
          "0.0327877, 0.0345548, 0.0362534, 0.0398863, 0.0432539, 0.0501751, 0.0563432, 0.0684263, 0.0787743, 0.0983904, 0.114853, 0.150733, 0.186586, 0.267644, 0.348789", \
          "0.0354008, 0.0376318, 0.03979, 0.0443805, 0.0486627, 0.0574799, 0.0653573, 0.0808823, 0.0942203, 0.119553, 0.140706, 0.180155, 0.215841, 0.296742, 0.377848", \
          "0.0360113, 0.0386464, 0.0411469, 0.0465424, 0.0515519, 0.0618843, 0.0711407, 0.0893883, 0.105127, 0.135101, 0.160159, 0.206861, 0.245433, 0.326072, 0.407047", \
          "0.0337422, 0.0370269, 0.0402108, 0.0470326, 0.0533714, 0.0664517, 0.078184, 0.101357, 0.121391, 0.159687, 0.191823, 0.251882, 0.301448, 0.392926, 0.473472", \
          "0.0286904, 0.0325516, 0.0362372, 0.0441563, 0.0515552, 0.0668513, 0.0805674, 0.107727, 0.131227, 0.176215, 0.214034, 0.284899, 0.343477, 0.451597, 0.540453", \
          "0.0127053, 0.0173094, 0.0219136, 0.0316449, 0.0408676, 0.0600194, 0.0772725, 0.111572, 0.141337, 0.19843, 0.246533, 0.33687, 0.411788, 0.550437, 0.664431", \
          "-0.006552, -0.001282, 0.003766, 0.014919, 0.025337, 0.047451, 0.067636, 0.107567, 0.142152, 0.208911, 0.265344, 0.371437, 0.459538, 0.622929, 0.757489" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0136709, 0.0146062, 0.0155263, 0.0175739, 0.0195727, 0.0239892, 0.0283051, 0.0378909, 0.0473645, 0.0687076, 0.0900112, 0.138218, 0.186446, 0.295564, 0.405033", \
          "0.0136674, 0.014601, 0.0155259, 0.0175713, 0.0195698, 0.0239879, 0.0283038, 0.0378856, 0.0473615, 0.0687038, 0.0900104, 0.138234, 0.186436, 0.295504, 0.40505", \
          "0.0151842, 0.0159367, 0.0166895, 0.018426, 0.0201844, 0.0242242, 0.0283269, 0.0378931, 0.0473607, 0.0687028, 0.0899733, 0.138263, 0.186521, 0.295766, 0.405017", \
          "0.0238692, 0.0244609, 0.0250396, 0.0263521, 0.0274774, 0.0302452, 0.0333692, 0.0409906, 0.0492028, 0.0690329, 0.0899892, 0.138223, 0.186519, 0.295571, 0.405007", \
          "0.0390186, 0.0397835, 0.0405478, 0.0422597, 0.0439197, 0.0475726, 0.0510318, 0.0582716, 0.064818, 0.0801577, 0.0973452, 0.140496, 0.186602, 0.295779, 0.405046", \
          "0.0532248, 0.0541441, 0.0550471, 0.0570769, 0.0590718, 0.0634316, 0.0675794, 0.0763335, 0.0843086, 0.100467, 0.1151, 0.152319, 0.193902, 0.29626, 0.405181", \
          "0.0658895, 0.0669299, 0.0679556, 0.0702609, 0.0725204, 0.0774619, 0.0822047, 0.0921277, 0.101279, 0.119655, 0.135925, 0.1698, 0.207344, 0.302425, 0.40609", \
          "0.0915343, 0.0927907, 0.0940372, 0.0968419, 0.0995967, 0.105638, 0.111388, 0.123528, 0.134633, 0.157125, 0.176966, 0.21606, 0.249904, 0.331673, 0.4246", \
          "0.114627, 0.116069, 0.117516, 0.120778, 0.123912, 0.13091, 0.137518, 0.15148, 0.164192, 0.189957, 0.21278, 0.257451, 0.296201, 0.372978, 0.456599", \
          "0.161532, 0.163392, 0.165154, 0.169224, 0.173274, 0.181998, 0.190316, 0.207731, 0.223511, 0.255273, 0.283277, 0.338275, 0.385579, 0.476806, 0.555208", \
          "0.203929, 0.206184, 0.208264, 0.213055, 0.217771, 0.228144, 0.237908, 0.258304, 0.276775, 0.313704, 0.345914, 0.409066, 0.463487, 0.568446, 0.657677" \
          );
        }
      }
    }
  }
}
