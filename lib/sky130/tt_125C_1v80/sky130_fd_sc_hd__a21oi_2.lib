/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_125C_1v80: written by `graze liberty sky130 tt_125C_1v80 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_125C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_125C_1v80") {
    process : 1;
    temperature : 125;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_125C_1v80";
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
      capacitance : 0.00485545;
      rise_capacitance : 0.00483913;
      fall_capacitance : 0.00487177;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00525935;
      rise_capacitance : 0.00525566;
      fall_capacitance : 0.00526305;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00499484;
      rise_capacitance : 0.00499563;
      fall_capacitance : 0.00499406;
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
          "0.0590971, 0.0614411, 0.0637503, 0.0688819, 0.0739168, 0.0851218, 0.0961693, 0.120907, 0.145472, 0.200846, 0.256023, 0.38089, 0.505613, 0.787742, 1.07025", \
          "0.0602834, 0.0626797, 0.0650422, 0.0703099, 0.0754607, 0.0868818, 0.0980961, 0.123073, 0.147784, 0.203357, 0.258635, 0.383631, 0.508397, 0.790597, 1.07312", \
          "0.0642396, 0.0666251, 0.0689889, 0.0742762, 0.0794763, 0.0910466, 0.102414, 0.127697, 0.152633, 0.208522, 0.26398, 0.389189, 0.514075, 0.796381, 1.07897", \
          "0.0751575, 0.0774757, 0.0797735, 0.0849436, 0.0900548, 0.101514, 0.112855, 0.138226, 0.163309, 0.219561, 0.275283, 0.400848, 0.525936, 0.808485, 1.09119", \
          "0.0959637, 0.0986519, 0.10128, 0.107054, 0.112494, 0.124085, 0.135326, 0.16046, 0.185452, 0.241695, 0.297547, 0.423506, 0.548892, 0.831799, 1.1147", \
          "0.1113, 0.114475, 0.117551, 0.12427, 0.130678, 0.144388, 0.157281, 0.184335, 0.209406, 0.265519, 0.321349, 0.447316, 0.572845, 0.856043, 1.13912", \
          "0.122749, 0.126408, 0.129951, 0.137636, 0.144917, 0.160333, 0.174664, 0.204514, 0.23205, 0.289192, 0.344979, 0.470975, 0.59651, 0.879885, 1.16306", \
          "0.141826, 0.146423, 0.15087, 0.160497, 0.169556, 0.188551, 0.205964, 0.241518, 0.273618, 0.339014, 0.398422, 0.524592, 0.650146, 0.933642, 1.21697", \
          "0.157629, 0.162941, 0.168072, 0.179168, 0.189613, 0.211466, 0.231442, 0.271967, 0.308169, 0.380889, 0.44596, 0.578703, 0.704217, 0.987622, 1.27108", \
          "0.19197, 0.198423, 0.20465, 0.218072, 0.230715, 0.257121, 0.281239, 0.330151, 0.373698, 0.460257, 0.53649, 0.688901, 0.825462, 1.11092, 1.39409", \
          "0.226228, 0.233501, 0.240524, 0.255689, 0.269927, 0.299676, 0.326828, 0.381857, 0.430858, 0.528223, 0.613632, 0.782829, 0.9326, 1.23535, 1.51853" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0403613, 0.0433373, 0.046318, 0.0530731, 0.0598273, 0.075123, 0.0904142, 0.125007, 0.159577, 0.237854, 0.315981, 0.492976, 0.669861, 1.07002, 1.47078", \
          "0.0404237, 0.0433941, 0.0463586, 0.0531015, 0.0598505, 0.0751243, 0.0904186, 0.124999, 0.159587, 0.237851, 0.315983, 0.492982, 0.669864, 1.07, 1.47071", \
          "0.04054, 0.0434877, 0.0464519, 0.0531737, 0.059888, 0.0751489, 0.0904318, 0.125009, 0.159586, 0.23785, 0.315975, 0.492977, 0.669836, 1.07005, 1.47071", \
          "0.0408546, 0.0437691, 0.0467014, 0.0533582, 0.060044, 0.0752354, 0.0904786, 0.125026, 0.159587, 0.237848, 0.31599, 0.492976, 0.669818, 1.07007, 1.4707", \
          "0.048093, 0.0505321, 0.0530388, 0.0588532, 0.0648267, 0.0786945, 0.0929232, 0.125839, 0.159846, 0.237855, 0.315997, 0.492983, 0.669833, 1.06999, 1.47079", \
          "0.0598881, 0.0625428, 0.0651901, 0.0711833, 0.0771134, 0.0895575, 0.102362, 0.133013, 0.164869, 0.239449, 0.316115, 0.492973, 0.669874, 1.07008, 1.47075", \
          "0.0706687, 0.0734573, 0.0762126, 0.0824233, 0.0885435, 0.102151, 0.115465, 0.144, 0.173911, 0.245356, 0.319454, 0.493034, 0.669868, 1.07, 1.47083", \
          "0.0940587, 0.097087, 0.100091, 0.106827, 0.113433, 0.128107, 0.142271, 0.173001, 0.202649, 0.267645, 0.336473, 0.501082, 0.672057, 1.07008, 1.47075", \
          "0.116156, 0.119302, 0.122425, 0.129499, 0.13651, 0.151992, 0.167007, 0.199496, 0.230441, 0.297275, 0.361664, 0.517883, 0.6827, 1.0711, 1.47088", \
          "0.160809, 0.164082, 0.167388, 0.174993, 0.182513, 0.199376, 0.215885, 0.251879, 0.28609, 0.358705, 0.427118, 0.574404, 0.726527, 1.09375, 1.4782", \
          "0.197975, 0.201639, 0.205178, 0.213342, 0.22147, 0.239694, 0.2577, 0.296614, 0.33368, 0.412357, 0.485448, 0.640073, 0.786732, 1.13507, 1.50525" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0317129, 0.0329836, 0.0342356, 0.037009, 0.0397037, 0.0456281, 0.0513728, 0.0639823, 0.0762838, 0.103578, 0.130468, 0.190859, 0.2509, 0.386324, 0.521723", \
          "0.0332732, 0.0345482, 0.0358019, 0.0385798, 0.0412835, 0.0472141, 0.0529639, 0.0655862, 0.0778909, 0.105197, 0.132091, 0.192488, 0.252532, 0.387963, 0.523358", \
          "0.0373032, 0.0385811, 0.0398375, 0.0426203, 0.0453314, 0.0512866, 0.057057, 0.0697117, 0.0820406, 0.109378, 0.136287, 0.196708, 0.256759, 0.392197, 0.527606", \
          "0.0479706, 0.0491189, 0.0502725, 0.0528961, 0.0555065, 0.0613477, 0.0670797, 0.0797232, 0.0920774, 0.119462, 0.146414, 0.206877, 0.266945, 0.402419, 0.537835", \
          "0.0656166, 0.0673291, 0.0690017, 0.072649, 0.0761111, 0.0833944, 0.0900865, 0.103736, 0.115988, 0.143199, 0.17009, 0.230542, 0.290621, 0.42608, 0.561514", \
          "0.0776065, 0.0797297, 0.0818185, 0.086324, 0.0906388, 0.099731, 0.108141, 0.125274, 0.140533, 0.170656, 0.197484, 0.257713, 0.317694, 0.453102, 0.588464", \
          "0.0858909, 0.0883317, 0.090723, 0.0959289, 0.100891, 0.111447, 0.121188, 0.141133, 0.158941, 0.194067, 0.224456, 0.285256, 0.345071, 0.480279, 0.61557", \
          "0.0978214, 0.100837, 0.103778, 0.110208, 0.11633, 0.129384, 0.141513, 0.166408, 0.188728, 0.232978, 0.271272, 0.345038, 0.40774, 0.542352, 0.677335", \
          "0.10467, 0.108112, 0.111478, 0.11886, 0.125919, 0.140969, 0.154938, 0.18373, 0.209612, 0.261035, 0.305715, 0.391857, 0.46491, 0.605086, 0.739615", \
          "0.110817, 0.11509, 0.119207, 0.128302, 0.136964, 0.15552, 0.172824, 0.20843, 0.240548, 0.304603, 0.360498, 0.468793, 0.56091, 0.735187, 0.881626", \
          "0.110035, 0.114879, 0.119627, 0.130052, 0.140046, 0.161423, 0.181259, 0.222341, 0.259387, 0.333361, 0.398013, 0.523744, 0.631024, 0.834503, 1.00535" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0308577, 0.0322272, 0.0336193, 0.0367449, 0.0398525, 0.0469062, 0.0539545, 0.0698546, 0.0857912, 0.121832, 0.157892, 0.239749, 0.321517, 0.506422, 0.691654", \
          "0.030729, 0.0321283, 0.0335024, 0.0366564, 0.0397782, 0.0468527, 0.0538978, 0.0698425, 0.0857654, 0.12186, 0.157878, 0.239748, 0.321518, 0.506342, 0.691715", \
          "0.0301636, 0.0316208, 0.0330651, 0.0363111, 0.039496, 0.0466699, 0.0537926, 0.0697918, 0.0857166, 0.121828, 0.157895, 0.239716, 0.321404, 0.506441, 0.691546", \
          "0.0319365, 0.0332064, 0.0344632, 0.0373579, 0.0402631, 0.0469607, 0.0537756, 0.0694899, 0.0855718, 0.121795, 0.157882, 0.239759, 0.321512, 0.506556, 0.691789", \
          "0.0443419, 0.0457983, 0.0472455, 0.0503624, 0.0533305, 0.0595678, 0.0649891, 0.0779603, 0.0915686, 0.124194, 0.158553, 0.239654, 0.321462, 0.506352, 0.691808", \
          "0.056254, 0.0580149, 0.0597363, 0.0634285, 0.0669569, 0.0743222, 0.0811587, 0.0952724, 0.107839, 0.136536, 0.167343, 0.242345, 0.321751, 0.506568, 0.691659", \
          "0.0670838, 0.0691012, 0.0710415, 0.0752651, 0.0792423, 0.0875662, 0.0952273, 0.110982, 0.125185, 0.153956, 0.182052, 0.251592, 0.326378, 0.50661, 0.69184", \
          "0.0887523, 0.0912511, 0.093664, 0.0988568, 0.103743, 0.113983, 0.123314, 0.142256, 0.159232, 0.193178, 0.223369, 0.285977, 0.352344, 0.516632, 0.693494", \
          "0.108065, 0.11097, 0.11378, 0.119764, 0.125437, 0.137229, 0.147991, 0.169736, 0.189038, 0.227398, 0.261092, 0.328319, 0.389866, 0.541579, 0.707535", \
          "0.146775, 0.150417, 0.153988, 0.161636, 0.16877, 0.183605, 0.197027, 0.223966, 0.247654, 0.294429, 0.335094, 0.414845, 0.484651, 0.62536, 0.772275", \
          "0.181358, 0.18569, 0.189925, 0.198966, 0.207389, 0.224859, 0.240529, 0.271883, 0.299307, 0.353, 0.399488, 0.490056, 0.568499, 0.722645, 0.86129" \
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
          "0.0769618, 0.0791666, 0.0813615, 0.0863035, 0.0912058, 0.102232, 0.113178, 0.13781, 0.162339, 0.217708, 0.272887, 0.397785, 0.522539, 0.804703, 1.08721", \
          "0.0785755, 0.080809, 0.0830266, 0.0880132, 0.0929551, 0.104048, 0.115045, 0.139751, 0.164329, 0.219749, 0.274966, 0.399899, 0.524654, 0.806847, 1.08935", \
          "0.0832066, 0.0854586, 0.0876981, 0.0927332, 0.097717, 0.108901, 0.119979, 0.144823, 0.16949, 0.225042, 0.280334, 0.405348, 0.530164, 0.812392, 1.09492", \
          "0.094653, 0.0969017, 0.0991382, 0.104176, 0.109173, 0.120386, 0.131498, 0.156426, 0.181177, 0.236909, 0.292318, 0.417493, 0.542392, 0.82473, 1.10729", \
          "0.118055, 0.12033, 0.122587, 0.127641, 0.132629, 0.143811, 0.154895, 0.1798, 0.204558, 0.260335, 0.315811, 0.441185, 0.566215, 0.848701, 1.13138", \
          "0.137567, 0.140276, 0.142938, 0.148839, 0.15457, 0.167082, 0.179064, 0.204316, 0.229069, 0.284857, 0.340363, 0.465765, 0.590876, 0.873514, 1.15627", \
          "0.152799, 0.155832, 0.158819, 0.165405, 0.171771, 0.185587, 0.19873, 0.226725, 0.252941, 0.308886, 0.364419, 0.489888, 0.615038, 0.89774, 1.18059", \
          "0.179244, 0.182974, 0.186639, 0.194681, 0.202418, 0.21904, 0.234687, 0.267498, 0.297807, 0.360731, 0.418511, 0.544095, 0.669314, 0.952213, 1.23511", \
          "0.200773, 0.205059, 0.20926, 0.218493, 0.227355, 0.246365, 0.264167, 0.301249, 0.335188, 0.404792, 0.468027, 0.598484, 0.72372, 1.00661, 1.28962", \
          "0.245698, 0.250814, 0.255826, 0.266857, 0.27745, 0.300206, 0.321542, 0.365959, 0.40644, 0.488648, 0.562291, 0.711391, 0.846149, 1.13042, 1.41327", \
          "0.289474, 0.295187, 0.300778, 0.313079, 0.324896, 0.350262, 0.374063, 0.423666, 0.468965, 0.560939, 0.643036, 0.807987, 0.955418, 1.25538, 1.53805" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0552356, 0.0582558, 0.0612694, 0.0680934, 0.0748958, 0.0902881, 0.105662, 0.140402, 0.175088, 0.253548, 0.331819, 0.509068, 0.686107, 1.08658, 1.48751", \
          "0.0552529, 0.0582708, 0.0612834, 0.0681039, 0.0749027, 0.090291, 0.10566, 0.140392, 0.17508, 0.253546, 0.331821, 0.509066, 0.68611, 1.08658, 1.48746", \
          "0.0552769, 0.0582889, 0.0613057, 0.0681189, 0.0749153, 0.0903063, 0.105668, 0.140393, 0.175094, 0.253536, 0.331826, 0.509066, 0.6861, 1.08658, 1.48749", \
          "0.0553703, 0.0583665, 0.0613737, 0.0681744, 0.0749626, 0.0903222, 0.105688, 0.140412, 0.175099, 0.253548, 0.331806, 0.509032, 0.6861, 1.08659, 1.48749", \
          "0.0592223, 0.0619907, 0.0647754, 0.0710938, 0.0774825, 0.0920392, 0.106741, 0.14069, 0.175182, 0.253541, 0.33181, 0.509046, 0.68607, 1.08658, 1.48752", \
          "0.0701084, 0.0728386, 0.0754765, 0.0812394, 0.0870311, 0.100428, 0.114167, 0.146104, 0.178759, 0.254409, 0.331901, 0.509085, 0.686129, 1.08652, 1.48747", \
          "0.0805151, 0.0833607, 0.0861673, 0.0924694, 0.0986817, 0.11245, 0.125522, 0.155382, 0.186496, 0.259417, 0.334394, 0.509113, 0.68612, 1.0866, 1.48743", \
          "0.103547, 0.106661, 0.109734, 0.116592, 0.123266, 0.137995, 0.152202, 0.183101, 0.212877, 0.279558, 0.349785, 0.515959, 0.687849, 1.08658, 1.48757", \
          "0.124791, 0.128134, 0.131454, 0.138789, 0.145977, 0.16173, 0.176798, 0.209448, 0.240531, 0.307615, 0.3733, 0.531759, 0.69766, 1.0874, 1.48749", \
          "0.165735, 0.169559, 0.173317, 0.181764, 0.189856, 0.207766, 0.224872, 0.261449, 0.295981, 0.368881, 0.437456, 0.585879, 0.739687, 1.10875, 1.49452", \
          "0.199086, 0.203449, 0.207601, 0.216944, 0.225923, 0.245738, 0.264723, 0.305022, 0.342886, 0.422126, 0.495546, 0.650581, 0.79796, 1.14879, 1.52041" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0370576, 0.0383276, 0.0395771, 0.0423442, 0.0450414, 0.0509585, 0.056701, 0.0693081, 0.0816064, 0.108903, 0.135795, 0.196189, 0.256228, 0.391661, 0.527058", \
          "0.038974, 0.0402465, 0.0414976, 0.0442695, 0.0469653, 0.0528864, 0.0586345, 0.071245, 0.0835481, 0.110848, 0.137743, 0.198138, 0.25818, 0.393615, 0.529003", \
          "0.0429321, 0.0442061, 0.0454666, 0.0482481, 0.0509561, 0.0569008, 0.0626598, 0.0752998, 0.0876158, 0.114938, 0.141847, 0.202251, 0.262299, 0.39774, 0.533134", \
          "0.0512691, 0.0525196, 0.0537505, 0.0564873, 0.0591639, 0.065097, 0.0708787, 0.083579, 0.0959476, 0.123353, 0.150297, 0.21077, 0.270839, 0.40631, 0.541723", \
          "0.0655373, 0.067064, 0.0685552, 0.0718326, 0.0749868, 0.0817748, 0.0881949, 0.101809, 0.114533, 0.14209, 0.169155, 0.229743, 0.289888, 0.425426, 0.560892", \
          "0.0764881, 0.0783127, 0.080093, 0.08399, 0.0877025, 0.0956238, 0.103029, 0.118506, 0.132813, 0.162656, 0.190332, 0.251186, 0.31142, 0.44706, 0.582557", \
          "0.0840503, 0.0861574, 0.0882051, 0.092696, 0.0969757, 0.106073, 0.114507, 0.131922, 0.147772, 0.180331, 0.210116, 0.272464, 0.332909, 0.468687, 0.604234", \
          "0.0943067, 0.0969454, 0.099527, 0.105154, 0.110523, 0.121935, 0.13249, 0.154128, 0.173538, 0.212334, 0.246778, 0.316744, 0.380638, 0.517418, 0.653194", \
          "0.0993732, 0.102446, 0.105447, 0.112023, 0.118289, 0.13161, 0.143949, 0.169227, 0.191837, 0.236677, 0.275834, 0.353468, 0.422857, 0.565576, 0.701855", \
          "0.101672, 0.105517, 0.109271, 0.117511, 0.125373, 0.142144, 0.157703, 0.189591, 0.21812, 0.274593, 0.32351, 0.418263, 0.500048, 0.662243, 0.808833", \
          "0.097497, 0.101923, 0.106259, 0.115784, 0.124889, 0.144353, 0.162429, 0.19957, 0.232896, 0.298809, 0.355915, 0.466081, 0.559996, 0.741617, 0.901632" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0306982, 0.03208, 0.0334737, 0.0366083, 0.0397512, 0.0468255, 0.0538792, 0.0698028, 0.0857547, 0.121825, 0.157912, 0.239679, 0.321485, 0.506526, 0.691749", \
          "0.0306482, 0.0320349, 0.0334319, 0.0365706, 0.0397138, 0.0467789, 0.0538556, 0.0698067, 0.0857542, 0.121832, 0.157891, 0.239747, 0.321493, 0.506537, 0.69179", \
          "0.030443, 0.0318571, 0.0332667, 0.0364508, 0.0396126, 0.0467319, 0.0538176, 0.0697681, 0.0857229, 0.121855, 0.157883, 0.239751, 0.321453, 0.50655, 0.691757", \
          "0.031363, 0.032717, 0.0340558, 0.0370917, 0.0401377, 0.0470364, 0.0539485, 0.0697253, 0.0856934, 0.121851, 0.157946, 0.239735, 0.321506, 0.506542, 0.691688", \
          "0.0395615, 0.0408589, 0.0421513, 0.0450447, 0.047907, 0.0542699, 0.0603711, 0.0746095, 0.0894171, 0.123701, 0.158701, 0.239722, 0.321434, 0.506494, 0.69181", \
          "0.0493875, 0.050755, 0.0521426, 0.0552328, 0.0582467, 0.0648503, 0.071324, 0.0855058, 0.0992658, 0.130904, 0.164095, 0.242077, 0.322001, 0.506577, 0.691672", \
          "0.058858, 0.0603791, 0.0618861, 0.0651758, 0.068381, 0.0754028, 0.0821443, 0.0968205, 0.110959, 0.141938, 0.172921, 0.247754, 0.325481, 0.506788, 0.691817", \
          "0.0788009, 0.080564, 0.0823077, 0.0861465, 0.0898824, 0.0978421, 0.105454, 0.121508, 0.136663, 0.169127, 0.200135, 0.268907, 0.341348, 0.514356, 0.693998", \
          "0.0970999, 0.0991035, 0.101042, 0.105414, 0.109569, 0.118474, 0.126906, 0.144554, 0.160911, 0.1952, 0.227397, 0.29721, 0.365192, 0.529484, 0.703514", \
          "0.134175, 0.13663, 0.139112, 0.144428, 0.149552, 0.160418, 0.170582, 0.191507, 0.210604, 0.249653, 0.285077, 0.359401, 0.429857, 0.583491, 0.743607", \
          "0.166981, 0.169983, 0.172893, 0.179164, 0.18521, 0.197889, 0.20965, 0.233681, 0.255302, 0.298953, 0.338099, 0.418152, 0.491678, 0.648912, 0.801731" \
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
          "0.0538645, 0.0561743, 0.0584648, 0.0636012, 0.0686648, 0.07997, 0.0911224, 0.116053, 0.140757, 0.19634, 0.251634, 0.376659, 0.50146, 0.783691, 1.06623", \
          "0.054528, 0.0568505, 0.0591602, 0.0643358, 0.0694445, 0.0808619, 0.0921175, 0.117236, 0.142078, 0.197862, 0.253276, 0.378436, 0.503312, 0.785594, 1.06817", \
          "0.057723, 0.0600306, 0.0623269, 0.067491, 0.0725992, 0.0840421, 0.0953559, 0.120629, 0.145624, 0.201676, 0.257272, 0.382679, 0.507681, 0.790138, 1.0728", \
          "0.0679039, 0.0701416, 0.0723735, 0.0774116, 0.0824248, 0.0937194, 0.104936, 0.130128, 0.155133, 0.211317, 0.267072, 0.392774, 0.517978, 0.800675, 1.08347", \
          "0.0935345, 0.0960161, 0.0984321, 0.103728, 0.108777, 0.11939, 0.130269, 0.154987, 0.179686, 0.235504, 0.291125, 0.41682, 0.542128, 0.825083, 1.10802", \
          "0.115452, 0.118514, 0.121513, 0.128057, 0.134293, 0.147566, 0.159866, 0.185006, 0.20929, 0.264561, 0.319825, 0.445106, 0.570269, 0.853128, 1.13611", \
          "0.133321, 0.136834, 0.140268, 0.147793, 0.15499, 0.170312, 0.184498, 0.213617, 0.239746, 0.294504, 0.349408, 0.474169, 0.599037, 0.881624, 1.1645", \
          "0.166763, 0.171008, 0.175169, 0.184326, 0.193092, 0.211865, 0.229364, 0.265399, 0.29774, 0.361921, 0.417929, 0.541507, 0.665583, 0.947188, 1.22963", \
          "0.195554, 0.20032, 0.205007, 0.215271, 0.225172, 0.246426, 0.266325, 0.307574, 0.344782, 0.418857, 0.483306, 0.610213, 0.733522, 1.01395, 1.29568", \
          "0.252965, 0.258583, 0.264066, 0.276207, 0.28791, 0.313102, 0.3368, 0.386356, 0.431576, 0.522545, 0.60228, 0.757173, 0.889559, 1.16765, 1.44765", \
          "0.304749, 0.311035, 0.317179, 0.330725, 0.343779, 0.371891, 0.398384, 0.453898, 0.504797, 0.608006, 0.699305, 0.877776, 1.03057, 1.32387, 1.60225" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.054941, 0.0579858, 0.0610294, 0.0679042, 0.0747484, 0.0902051, 0.10561, 0.140376, 0.175089, 0.253549, 0.331818, 0.509054, 0.686059, 1.08658, 1.48751", \
          "0.0548638, 0.0579186, 0.0609708, 0.0678569, 0.0747115, 0.0901864, 0.1056, 0.140384, 0.175089, 0.253532, 0.331818, 0.509054, 0.686064, 1.08653, 1.48744", \
          "0.054655, 0.0577299, 0.0607974, 0.067721, 0.0746043, 0.0901194, 0.105564, 0.140375, 0.175084, 0.25354, 0.331824, 0.509043, 0.686101, 1.08658, 1.48752", \
          "0.0541392, 0.0571076, 0.0600855, 0.0668721, 0.0739734, 0.0897519, 0.105336, 0.140303, 0.175073, 0.253536, 0.331822, 0.509061, 0.686109, 1.08659, 1.48743", \
          "0.0649853, 0.0674402, 0.0699205, 0.0756382, 0.0814325, 0.0948761, 0.10871, 0.141151, 0.174804, 0.253494, 0.331815, 0.509035, 0.686128, 1.08656, 1.48751", \
          "0.0786676, 0.0819173, 0.0850645, 0.0919288, 0.0978939, 0.109709, 0.122044, 0.1512, 0.181819, 0.254985, 0.331534, 0.509088, 0.686137, 1.0866, 1.48752", \
          "0.0885324, 0.0920962, 0.09558, 0.103191, 0.110363, 0.125544, 0.139031, 0.166096, 0.194477, 0.262904, 0.335416, 0.508978, 0.686115, 1.08654, 1.48752", \
          "0.107678, 0.111943, 0.11614, 0.125195, 0.133743, 0.151786, 0.168332, 0.201962, 0.23166, 0.293233, 0.358649, 0.517976, 0.687395, 1.08662, 1.48757", \
          "0.124124, 0.12886, 0.13358, 0.143722, 0.153393, 0.173782, 0.192541, 0.23066, 0.264533, 0.331009, 0.392143, 0.540889, 0.700593, 1.0867, 1.48759", \
          "0.156672, 0.162268, 0.167668, 0.179557, 0.190929, 0.215023, 0.237445, 0.283512, 0.324625, 0.405748, 0.476081, 0.616271, 0.760308, 1.11373, 1.4931", \
          "0.18621, 0.192372, 0.198399, 0.211568, 0.224084, 0.250797, 0.275707, 0.32722, 0.373779, 0.466328, 0.5467, 0.702568, 0.840328, 1.17042, 1.5276" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0132527, 0.0139034, 0.0145429, 0.0159743, 0.0173739, 0.0204878, 0.0235591, 0.0304302, 0.0372627, 0.0526763, 0.0680375, 0.102818, 0.137557, 0.216124, 0.294774", \
          "0.0152758, 0.0159423, 0.0165989, 0.0180601, 0.0194904, 0.0226595, 0.0257649, 0.0326927, 0.0395603, 0.0550202, 0.070404, 0.105209, 0.139952, 0.218528, 0.297193", \
          "0.020057, 0.0208086, 0.0215053, 0.0229579, 0.0243946, 0.0275934, 0.0307378, 0.0377316, 0.0446386, 0.0601419, 0.07556, 0.110406, 0.145179, 0.223778, 0.302452", \
          "0.0262857, 0.0274516, 0.0285652, 0.0309347, 0.033123, 0.0375712, 0.0415111, 0.0491687, 0.0560812, 0.071628, 0.0870706, 0.121922, 0.156708, 0.235333, 0.314015", \
          "0.0322849, 0.034058, 0.0357602, 0.0393889, 0.0427521, 0.0496353, 0.0557512, 0.067697, 0.0778903, 0.0971709, 0.113277, 0.148042, 0.182783, 0.261311, 0.339979", \
          "0.0346684, 0.0369224, 0.0390919, 0.0437222, 0.048014, 0.0568392, 0.064702, 0.0801362, 0.0933587, 0.118363, 0.139165, 0.177887, 0.212466, 0.290899, 0.369462", \
          "0.0350243, 0.0376873, 0.0402282, 0.0456609, 0.0507019, 0.0610763, 0.0703382, 0.0885727, 0.104229, 0.133922, 0.15864, 0.20459, 0.24242, 0.320596, 0.399067", \
          "0.0320389, 0.0353965, 0.0386247, 0.0455183, 0.0519478, 0.065137, 0.0769491, 0.10021, 0.120248, 0.15841, 0.190311, 0.249654, 0.298441, 0.388251, 0.466483", \
          "0.0261495, 0.0300863, 0.0338319, 0.0419321, 0.0494433, 0.064923, 0.0787903, 0.106143, 0.129722, 0.174703, 0.212383, 0.282674, 0.340528, 0.446924, 0.534103", \
          "0.0078021, 0.0126677, 0.0173838, 0.0274844, 0.0369181, 0.0564202, 0.0739835, 0.108708, 0.138731, 0.196097, 0.244256, 0.334377, 0.408793, 0.545897, 0.658152", \
          "-0.013977, -0.008466, -0.003135, 0.0084, 0.019234, 0.041877, 0.062268, 0.102884, 0.138085, 0.205529, 0.262188, 0.368371, 0.456207, 0.618389, 0.751367" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0129785, 0.013899, 0.0148015, 0.0168018, 0.0187484, 0.0230363, 0.0272179, 0.0364847, 0.045631, 0.0662109, 0.0867769, 0.133269, 0.17975, 0.285259, 0.390497", \
          "0.0129817, 0.0138995, 0.0148016, 0.0168008, 0.0187496, 0.0230381, 0.0272168, 0.0364876, 0.0456369, 0.0662278, 0.0867824, 0.133246, 0.17976, 0.285262, 0.390478", \
          "0.0145848, 0.015316, 0.0160457, 0.0177288, 0.0194329, 0.023337, 0.0272806, 0.03649, 0.0456328, 0.0662068, 0.0867828, 0.13327, 0.179828, 0.285252, 0.390751", \
          "0.0233606, 0.0239212, 0.0244808, 0.0257335, 0.0268914, 0.0294763, 0.0324364, 0.0397492, 0.0475833, 0.0665936, 0.0867304, 0.133253, 0.179788, 0.285255, 0.39047", \
          "0.0385695, 0.0393097, 0.0400271, 0.0416889, 0.0432947, 0.0468071, 0.0501202, 0.0571099, 0.0634617, 0.0780017, 0.0944002, 0.135705, 0.180141, 0.285244, 0.390508", \
          "0.0526346, 0.0535453, 0.0544318, 0.0564072, 0.0583538, 0.0626119, 0.0666476, 0.0751219, 0.0828462, 0.0984173, 0.112401, 0.147745, 0.187513, 0.285719, 0.390706", \
          "0.0651534, 0.0661561, 0.067173, 0.0694158, 0.0716572, 0.0765141, 0.0811319, 0.0908527, 0.0997324, 0.11757, 0.133186, 0.165607, 0.201301, 0.292683, 0.392141", \
          "0.0903177, 0.0915477, 0.0927832, 0.0955472, 0.0982198, 0.104186, 0.109909, 0.121895, 0.132833, 0.15486, 0.174237, 0.211913, 0.244387, 0.322563, 0.411044", \
          "0.112953, 0.11435, 0.115752, 0.118952, 0.12206, 0.128961, 0.135484, 0.149325, 0.161916, 0.187337, 0.2097, 0.253187, 0.290607, 0.364253, 0.443712", \
          "0.158749, 0.160514, 0.162284, 0.166286, 0.170216, 0.178835, 0.187087, 0.204346, 0.220057, 0.251583, 0.279239, 0.333391, 0.379666, 0.468107, 0.543543", \
          "0.200126, 0.202178, 0.204266, 0.208961, 0.213566, 0.223781, 0.233429, 0.253622, 0.271996, 0.308689, 0.340701, 0.403276, 0.456818, 0.559207, 0.645714" \
          );
        }
      }
    }
  }
}
