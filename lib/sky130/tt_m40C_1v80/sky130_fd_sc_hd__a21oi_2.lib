/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_m40C_1v80: written by `graze liberty sky130 tt_m40C_1v80 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_m40C_1v80") {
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
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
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
      capacitance : 0.00454065;
      rise_capacitance : 0.00452311;
      fall_capacitance : 0.00455818;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00489367;
      rise_capacitance : 0.00488398;
      fall_capacitance : 0.00490336;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00470963;
      rise_capacitance : 0.0047098;
      fall_capacitance : 0.00470946;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0677653, 0.0707431, 0.0736819, 0.0802352, 0.0866633, 0.100969, 0.115056, 0.146581, 0.177869, 0.248383, 0.318621, 0.477579, 0.636341, 0.995468, 1.35506", \
          "0.0690591, 0.0720734, 0.0750549, 0.0817161, 0.0882608, 0.102818, 0.11712, 0.148988, 0.180492, 0.251303, 0.321702, 0.480845, 0.6397, 0.998935, 1.35856", \
          "0.074385, 0.0773374, 0.0802726, 0.0868658, 0.0933904, 0.107987, 0.122402, 0.154568, 0.186345, 0.257586, 0.328248, 0.487725, 0.646756, 1.00618, 1.36591", \
          "0.0896456, 0.0925014, 0.0953464, 0.101758, 0.108126, 0.122464, 0.136722, 0.168808, 0.200661, 0.272213, 0.34318, 0.503145, 0.662473, 1.02225, 1.38216", \
          "0.124394, 0.127229, 0.130038, 0.136348, 0.142604, 0.156694, 0.170726, 0.202387, 0.233969, 0.305264, 0.376258, 0.536546, 0.696191, 1.05649, 1.41669", \
          "0.190691, 0.194325, 0.197873, 0.205641, 0.213095, 0.229152, 0.24437, 0.276336, 0.30772, 0.378636, 0.449336, 0.609321, 0.768991, 1.12963, 1.49018", \
          "0.253866, 0.258415, 0.262821, 0.272362, 0.281397, 0.300493, 0.318223, 0.355165, 0.389311, 0.461027, 0.531704, 0.691553, 0.851131, 1.21177, 1.57243", \
          "0.309953, 0.315412, 0.320681, 0.332055, 0.342724, 0.365025, 0.385412, 0.427062, 0.464816, 0.542405, 0.61382, 0.773775, 0.933318, 1.29399, 1.65474", \
          "0.421113, 0.428485, 0.435615, 0.450855, 0.465092, 0.494469, 0.520896, 0.573496, 0.619678, 0.711222, 0.792644, 0.959082, 1.11898, 1.47976, 1.84065", \
          "0.519006, 0.528162, 0.536969, 0.555812, 0.573311, 0.609303, 0.641408, 0.704672, 0.759328, 0.865113, 0.956771, 1.13944, 1.3041, 1.6656, 2.02664" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0425323, 0.0461459, 0.0497612, 0.0579684, 0.0661418, 0.0846676, 0.103182, 0.145021, 0.186822, 0.281402, 0.375827, 0.589745, 0.803502, 1.28713, 1.77144", \
          "0.0425874, 0.0461964, 0.0498001, 0.0579916, 0.0661668, 0.0846821, 0.103178, 0.145026, 0.186818, 0.281416, 0.375833, 0.589719, 0.803477, 1.28707, 1.77145", \
          "0.0426584, 0.0462609, 0.0498534, 0.0580242, 0.0661911, 0.0846896, 0.103186, 0.145029, 0.186828, 0.281417, 0.375838, 0.589747, 0.803499, 1.28713, 1.77144", \
          "0.0427426, 0.0463353, 0.0499193, 0.0580708, 0.066231, 0.0847115, 0.103197, 0.145025, 0.18682, 0.281418, 0.375833, 0.589749, 0.803512, 1.28711, 1.7714", \
          "0.0441643, 0.0475496, 0.0509386, 0.0588012, 0.0667494, 0.0849656, 0.103309, 0.145052, 0.186829, 0.281407, 0.375853, 0.589756, 0.803494, 1.28712, 1.77135", \
          "0.0572673, 0.0606631, 0.0640633, 0.0716278, 0.078719, 0.0947685, 0.111278, 0.149824, 0.189441, 0.281634, 0.375864, 0.589751, 0.80353, 1.28709, 1.77143", \
          "0.0721829, 0.0758982, 0.0795665, 0.0876385, 0.0954526, 0.11264, 0.129193, 0.164889, 0.201633, 0.288647, 0.378882, 0.589798, 0.803534, 1.28717, 1.77149", \
          "0.0872702, 0.0912786, 0.0952387, 0.103916, 0.112261, 0.130297, 0.147476, 0.184594, 0.219963, 0.301906, 0.388279, 0.592638, 0.803564, 1.28717, 1.77142", \
          "0.120204, 0.124993, 0.129707, 0.13983, 0.149382, 0.169732, 0.188623, 0.228353, 0.265593, 0.34588, 0.424302, 0.614484, 0.815051, 1.28744, 1.77154", \
          "0.151505, 0.157004, 0.162372, 0.17393, 0.18477, 0.207538, 0.228359, 0.271156, 0.310472, 0.393375, 0.472308, 0.650453, 0.840863, 1.29717, 1.7722" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.019822, 0.0207988, 0.0217541, 0.0238603, 0.0258997, 0.0303535, 0.0346449, 0.044023, 0.0531318, 0.0732891, 0.0931154, 0.137616, 0.18185, 0.281631, 0.381391", \
          "0.0219808, 0.0229494, 0.0238976, 0.0259948, 0.0280254, 0.0324674, 0.0367533, 0.0461248, 0.0552322, 0.075389, 0.0952173, 0.139717, 0.183956, 0.283738, 0.383498", \
          "0.0272638, 0.028191, 0.0291061, 0.0311463, 0.0331397, 0.0375311, 0.0417929, 0.0511423, 0.0602448, 0.0804019, 0.100236, 0.144744, 0.188986, 0.288775, 0.388535", \
          "0.039074, 0.0401184, 0.0411342, 0.0433295, 0.0453829, 0.0496456, 0.0537291, 0.0629034, 0.0719535, 0.092089, 0.111931, 0.156445, 0.200683, 0.300484, 0.400252", \
          "0.055735, 0.0572715, 0.0587654, 0.061995, 0.0650265, 0.0713543, 0.0770933, 0.0886664, 0.0988451, 0.119114, 0.138831, 0.183303, 0.227529, 0.327302, 0.427048", \
          "0.075705, 0.0780341, 0.0802805, 0.0851559, 0.0897316, 0.099319, 0.108053, 0.125562, 0.140931, 0.170768, 0.196227, 0.244797, 0.28874, 0.388328, 0.487961", \
          "0.0869887, 0.0899954, 0.092912, 0.0992226, 0.105158, 0.117597, 0.128919, 0.151617, 0.171509, 0.210022, 0.242735, 0.304697, 0.356643, 0.457764, 0.557195", \
          "0.0923091, 0.0959064, 0.0993848, 0.106918, 0.114033, 0.128909, 0.142432, 0.169577, 0.193331, 0.239213, 0.278071, 0.35146, 0.412656, 0.527207, 0.626799", \
          "0.0920205, 0.0967475, 0.101367, 0.111321, 0.120712, 0.140327, 0.158157, 0.193863, 0.225044, 0.285068, 0.335692, 0.430781, 0.50969, 0.656193, 0.777514", \
          "0.081531, 0.087274, 0.09285, 0.104904, 0.116274, 0.140029, 0.161608, 0.204767, 0.242338, 0.31454, 0.375266, 0.488903, 0.582811, 0.756441, 0.899571" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0181865, 0.0191893, 0.0201916, 0.0224517, 0.0247046, 0.0297061, 0.0347062, 0.0459009, 0.05711, 0.0824394, 0.107908, 0.165701, 0.223565, 0.354535, 0.485779", \
          "0.0179202, 0.0189454, 0.0199753, 0.0222519, 0.0245096, 0.0295815, 0.0345752, 0.045801, 0.0570528, 0.0824569, 0.10786, 0.16568, 0.223563, 0.35454, 0.485809", \
          "0.0173566, 0.0183569, 0.0193839, 0.0216623, 0.0239869, 0.0292061, 0.0343077, 0.0456789, 0.0569524, 0.0824229, 0.10789, 0.165652, 0.223558, 0.354594, 0.485762", \
          "0.0213829, 0.0221451, 0.0229299, 0.0247365, 0.0265807, 0.0309451, 0.035413, 0.0459636, 0.0568337, 0.0822834, 0.107792, 0.165692, 0.223543, 0.354584, 0.485811", \
          "0.0311675, 0.0323707, 0.0335229, 0.0360206, 0.038378, 0.0432993, 0.0478265, 0.0569485, 0.0656759, 0.0871397, 0.110218, 0.165772, 0.223562, 0.354609, 0.485805", \
          "0.0494721, 0.0512502, 0.0529598, 0.056595, 0.0599624, 0.0669727, 0.0732547, 0.0858269, 0.0969546, 0.118886, 0.138209, 0.183478, 0.233206, 0.355936, 0.485843", \
          "0.0668546, 0.0691428, 0.0713483, 0.0760695, 0.080436, 0.0893818, 0.0973446, 0.11315, 0.126827, 0.153446, 0.176395, 0.221414, 0.264221, 0.372945, 0.492923", \
          "0.08239, 0.0851566, 0.0878103, 0.0934531, 0.0986608, 0.10932, 0.11879, 0.137322, 0.153327, 0.184075, 0.210249, 0.260916, 0.304896, 0.403287, 0.513186", \
          "0.11395, 0.117608, 0.121177, 0.128625, 0.135535, 0.149504, 0.161811, 0.185746, 0.206137, 0.244919, 0.277478, 0.339403, 0.39192, 0.493902, 0.588666", \
          "0.142451, 0.14702, 0.151285, 0.16036, 0.168728, 0.185679, 0.200448, 0.229046, 0.253308, 0.298895, 0.336954, 0.408603, 0.468791, 0.583892, 0.683255" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0905528, 0.0933407, 0.0961225, 0.102389, 0.108599, 0.122596, 0.136504, 0.167825, 0.199025, 0.269482, 0.339725, 0.498717, 0.65752, 1.01672, 1.37634", \
          "0.0925601, 0.0953884, 0.0981981, 0.104524, 0.110799, 0.124897, 0.138888, 0.170329, 0.201612, 0.272173, 0.342471, 0.50153, 0.660364, 1.01959, 1.37923", \
          "0.0985037, 0.101344, 0.104167, 0.110547, 0.116862, 0.131054, 0.145128, 0.176741, 0.208148, 0.278899, 0.349308, 0.508508, 0.66741, 1.02672, 1.3864", \
          "0.114049, 0.116865, 0.119678, 0.126017, 0.132311, 0.146479, 0.160551, 0.192222, 0.223715, 0.294652, 0.365213, 0.52463, 0.683671, 1.04313, 1.40289", \
          "0.149127, 0.151917, 0.154711, 0.161015, 0.16726, 0.181357, 0.195364, 0.226917, 0.258337, 0.329249, 0.399887, 0.559497, 0.718691, 1.07839, 1.43827", \
          "0.221104, 0.224297, 0.227418, 0.234397, 0.241179, 0.25589, 0.269972, 0.30149, 0.332863, 0.403668, 0.474202, 0.633786, 0.793044, 1.15292, 1.51298", \
          "0.29127, 0.295012, 0.298713, 0.306866, 0.314742, 0.331845, 0.348133, 0.382899, 0.415504, 0.486458, 0.557049, 0.716648, 0.875969, 1.23599, 1.59612", \
          "0.354505, 0.358872, 0.363149, 0.372556, 0.381591, 0.401019, 0.419331, 0.45787, 0.493692, 0.568636, 0.639431, 0.799194, 0.958545, 1.31875, 1.67903", \
          "0.481102, 0.486803, 0.492398, 0.504617, 0.516292, 0.541069, 0.564075, 0.611427, 0.654333, 0.741646, 0.820763, 0.984929, 1.14467, 1.50515, 1.8657", \
          "0.593237, 0.600207, 0.607032, 0.621876, 0.636034, 0.665952, 0.693554, 0.749742, 0.799867, 0.899657, 0.988086, 1.16701, 1.3301, 1.69128, 2.05211" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0585054, 0.0621836, 0.0658519, 0.0741437, 0.082411, 0.101081, 0.119694, 0.161724, 0.203665, 0.298478, 0.393054, 0.607202, 0.821122, 1.30501, 1.78947", \
          "0.0585181, 0.062188, 0.0658553, 0.0741472, 0.0824156, 0.101085, 0.119698, 0.161725, 0.203665, 0.298474, 0.393058, 0.607212, 0.821104, 1.30502, 1.78948", \
          "0.0585311, 0.0622062, 0.0658629, 0.0741644, 0.0824251, 0.101085, 0.119694, 0.161716, 0.203667, 0.298469, 0.39306, 0.607207, 0.821133, 1.30497, 1.78947", \
          "0.0585521, 0.0622244, 0.065889, 0.0741779, 0.0824361, 0.101087, 0.119697, 0.161731, 0.203665, 0.298483, 0.393063, 0.607181, 0.821121, 1.30497, 1.78944", \
          "0.0588235, 0.0624522, 0.0660854, 0.0743278, 0.0825368, 0.101149, 0.119741, 0.161741, 0.20367, 0.298487, 0.393058, 0.607203, 0.821107, 1.30503, 1.78947", \
          "0.0690728, 0.0723297, 0.0755753, 0.0829914, 0.090438, 0.107511, 0.124802, 0.164555, 0.204965, 0.298541, 0.393083, 0.607199, 0.821167, 1.30497, 1.78947", \
          "0.0835473, 0.0871968, 0.0907911, 0.0987618, 0.10654, 0.123653, 0.140088, 0.176964, 0.214989, 0.303795, 0.395033, 0.607265, 0.821184, 1.30505, 1.78952", \
          "0.0984531, 0.102331, 0.106098, 0.114592, 0.122746, 0.140627, 0.157772, 0.19509, 0.230954, 0.315402, 0.403137, 0.609279, 0.821207, 1.30501, 1.78953", \
          "0.131595, 0.136101, 0.14049, 0.150107, 0.159304, 0.179062, 0.19779, 0.23745, 0.275, 0.356003, 0.436178, 0.629094, 0.831044, 1.30515, 1.78958", \
          "0.1633, 0.168401, 0.173353, 0.184221, 0.19456, 0.216476, 0.236869, 0.279407, 0.31882, 0.402484, 0.482148, 0.663137, 0.855454, 1.31396, 1.79002" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0238045, 0.0247732, 0.025727, 0.0278251, 0.0298575, 0.034301, 0.0385875, 0.0479583, 0.0570629, 0.0772178, 0.0970439, 0.141543, 0.185778, 0.285562, 0.385316", \
          "0.0261663, 0.0271325, 0.0280839, 0.0301786, 0.0322102, 0.036649, 0.0409331, 0.0503, 0.059404, 0.0795558, 0.0993826, 0.143884, 0.188121, 0.287903, 0.387663", \
          "0.0311186, 0.0320704, 0.033007, 0.0350815, 0.0370983, 0.0415203, 0.0457965, 0.0551584, 0.0642614, 0.0844163, 0.104246, 0.148751, 0.192989, 0.292776, 0.392532", \
          "0.0414848, 0.0424882, 0.043473, 0.0456255, 0.0476975, 0.0521118, 0.0563436, 0.065679, 0.0747877, 0.094966, 0.114814, 0.159349, 0.203596, 0.303394, 0.403162", \
          "0.0586227, 0.0599448, 0.0612169, 0.0639883, 0.0666188, 0.0721533, 0.0772896, 0.0879491, 0.097809, 0.118535, 0.138537, 0.183212, 0.227533, 0.327412, 0.427211", \
          "0.0819545, 0.0839187, 0.0858216, 0.0899462, 0.0938456, 0.102, 0.109461, 0.124542, 0.137914, 0.164421, 0.187904, 0.235979, 0.280908, 0.381305, 0.48131", \
          "0.0972883, 0.0998465, 0.102318, 0.107683, 0.112758, 0.123385, 0.133092, 0.152644, 0.169855, 0.203383, 0.232215, 0.288399, 0.33819, 0.441305, 0.54188", \
          "0.106611, 0.109687, 0.112662, 0.119126, 0.125228, 0.138028, 0.149703, 0.173172, 0.193772, 0.233719, 0.26773, 0.332696, 0.388391, 0.499482, 0.601645", \
          "0.115066, 0.119172, 0.123166, 0.131811, 0.139972, 0.157084, 0.172664, 0.203887, 0.231196, 0.283849, 0.328297, 0.411905, 0.481685, 0.613918, 0.728921", \
          "0.112759, 0.117808, 0.122696, 0.133301, 0.143311, 0.164276, 0.183332, 0.221463, 0.254708, 0.31853, 0.372132, 0.472398, 0.555328, 0.709553, 0.839346" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0180478, 0.0190707, 0.0200681, 0.0223377, 0.024587, 0.0296289, 0.0346336, 0.0458593, 0.0570556, 0.0824585, 0.107904, 0.165652, 0.223571, 0.354608, 0.485801", \
          "0.0179473, 0.0189656, 0.0199796, 0.0222505, 0.0245209, 0.0295558, 0.0345562, 0.0458141, 0.057033, 0.0824042, 0.107897, 0.165693, 0.223564, 0.354598, 0.485782", \
          "0.017642, 0.0186764, 0.0196953, 0.0220184, 0.0242821, 0.0293972, 0.0344267, 0.0457458, 0.0569926, 0.0824245, 0.107873, 0.165694, 0.22357, 0.354589, 0.485821", \
          "0.019602, 0.020477, 0.0213513, 0.0234067, 0.0254672, 0.0301917, 0.0349675, 0.0459127, 0.0569315, 0.0823389, 0.107873, 0.165692, 0.223549, 0.354566, 0.485794", \
          "0.0271192, 0.0280695, 0.0290408, 0.0311539, 0.0332213, 0.0377677, 0.0422108, 0.0519772, 0.0617847, 0.0850911, 0.109352, 0.165854, 0.223563, 0.354592, 0.485767", \
          "0.0428185, 0.0441159, 0.0453767, 0.0481412, 0.0507453, 0.0563434, 0.0616039, 0.0726099, 0.0828369, 0.104907, 0.126145, 0.176277, 0.229473, 0.355725, 0.485886", \
          "0.0580504, 0.0596786, 0.0612922, 0.0647389, 0.0680583, 0.0749833, 0.081332, 0.0943425, 0.106141, 0.130186, 0.152325, 0.200361, 0.248151, 0.365722, 0.490497", \
          "0.0718627, 0.0738017, 0.0756816, 0.0797497, 0.0836379, 0.0917755, 0.0991517, 0.114189, 0.127484, 0.154067, 0.177846, 0.227373, 0.274906, 0.384281, 0.50275", \
          "0.100234, 0.102775, 0.105248, 0.110563, 0.115573, 0.125989, 0.135406, 0.154321, 0.170884, 0.203134, 0.230955, 0.28637, 0.336536, 0.443604, 0.549939", \
          "0.126604, 0.129614, 0.132577, 0.138929, 0.144796, 0.157277, 0.16848, 0.190723, 0.21007, 0.247405, 0.279309, 0.341211, 0.395367, 0.506504, 0.61268" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0667878, 0.0696892, 0.0725685, 0.0790413, 0.08544, 0.0997528, 0.1139, 0.145583, 0.177007, 0.247751, 0.318142, 0.477309, 0.636194, 0.995468, 1.35514", \
          "0.0677796, 0.0706934, 0.0735912, 0.0801034, 0.0865396, 0.100965, 0.115225, 0.147125, 0.178723, 0.249727, 0.320279, 0.479645, 0.638631, 0.998028, 1.35775", \
          "0.0722858, 0.0751905, 0.0780714, 0.0845535, 0.0909815, 0.105412, 0.119707, 0.151748, 0.183499, 0.254816, 0.325597, 0.485291, 0.644469, 1.00409, 1.36392", \
          "0.0858474, 0.0886962, 0.0915353, 0.0979313, 0.104286, 0.118592, 0.132794, 0.164726, 0.196463, 0.267891, 0.338844, 0.498895, 0.658334, 1.01832, 1.37835", \
          "0.119694, 0.122454, 0.125226, 0.131508, 0.137763, 0.151885, 0.165945, 0.197628, 0.229174, 0.300351, 0.371212, 0.53132, 0.690926, 1.05128, 1.41159", \
          "0.191248, 0.19497, 0.198593, 0.20646, 0.213904, 0.229657, 0.244155, 0.275159, 0.306439, 0.377188, 0.44775, 0.607455, 0.766903, 1.12725, 1.48772", \
          "0.256492, 0.261292, 0.265981, 0.276177, 0.285806, 0.30609, 0.324636, 0.362156, 0.395326, 0.465496, 0.53578, 0.695076, 0.854251, 1.2143, 1.57466", \
          "0.313412, 0.319173, 0.324772, 0.336944, 0.348441, 0.372608, 0.394688, 0.43914, 0.478253, 0.554547, 0.624409, 0.7833, 0.94223, 1.30193, 1.66213", \
          "0.425464, 0.433026, 0.44036, 0.45634, 0.47143, 0.503069, 0.531927, 0.58974, 0.640377, 0.738325, 0.821582, 0.983836, 1.14216, 1.50107, 1.8608", \
          "0.52428, 0.533385, 0.542218, 0.56136, 0.579514, 0.617474, 0.65203, 0.721326, 0.781808, 0.898417, 0.997024, 1.18333, 1.34318, 1.70118, 2.06041" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0583876, 0.0620857, 0.0657664, 0.0740889, 0.0823652, 0.101058, 0.119684, 0.16172, 0.203661, 0.298478, 0.393042, 0.607211, 0.821108, 1.305, 1.78945", \
          "0.0583613, 0.0620483, 0.0657371, 0.0740717, 0.0823583, 0.101051, 0.119685, 0.161716, 0.203657, 0.298477, 0.39304, 0.607211, 0.821132, 1.30502, 1.78948", \
          "0.0582775, 0.0619844, 0.0656716, 0.0740187, 0.0823252, 0.101042, 0.119676, 0.161714, 0.203662, 0.298476, 0.393056, 0.607214, 0.821101, 1.30499, 1.78947", \
          "0.0579417, 0.0616935, 0.0654236, 0.0738376, 0.0821779, 0.100969, 0.119648, 0.161721, 0.203669, 0.298479, 0.393065, 0.607194, 0.821131, 1.305, 1.78942", \
          "0.0602457, 0.0636018, 0.066984, 0.0747096, 0.0825355, 0.100598, 0.119009, 0.161585, 0.203649, 0.298493, 0.393063, 0.607222, 0.821142, 1.30503, 1.78948", \
          "0.0835154, 0.0869325, 0.0902353, 0.0972868, 0.103312, 0.117668, 0.132761, 0.16894, 0.207119, 0.298383, 0.393043, 0.607242, 0.821163, 1.305, 1.78939", \
          "0.107766, 0.111721, 0.115571, 0.123934, 0.131755, 0.148303, 0.163566, 0.19447, 0.227605, 0.309282, 0.396758, 0.607225, 0.821136, 1.30506, 1.78949", \
          "0.13021, 0.134763, 0.139177, 0.148612, 0.157466, 0.175936, 0.192863, 0.2273, 0.257683, 0.331198, 0.411888, 0.61032, 0.821148, 1.30507, 1.78948", \
          "0.175105, 0.180977, 0.18655, 0.198531, 0.209669, 0.232512, 0.253026, 0.293993, 0.330281, 0.402105, 0.470362, 0.644928, 0.836874, 1.30505, 1.78949", \
          "0.214376, 0.22138, 0.228133, 0.242468, 0.255686, 0.282697, 0.306746, 0.354149, 0.395365, 0.476037, 0.546812, 0.702738, 0.878184, 1.31733, 1.78964" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0103708, 0.0108721, 0.0113664, 0.0124677, 0.0135522, 0.0159744, 0.0183701, 0.0237542, 0.0291143, 0.0412229, 0.0533043, 0.0806556, 0.107985, 0.169813, 0.231725", \
          "0.0126865, 0.0132023, 0.0137096, 0.0148385, 0.0159458, 0.0184038, 0.0208235, 0.0262392, 0.0316175, 0.0437539, 0.0558414, 0.0832081, 0.110542, 0.172375, 0.234288", \
          "0.0175708, 0.0182397, 0.0188764, 0.0202186, 0.0214376, 0.0239248, 0.0263663, 0.0318237, 0.0372268, 0.0493854, 0.0614949, 0.0888777, 0.116222, 0.178068, 0.239986", \
          "0.0240673, 0.0251232, 0.0261286, 0.02825, 0.0301925, 0.0341072, 0.0375501, 0.0442212, 0.0498995, 0.0620596, 0.0741646, 0.101561, 0.128909, 0.190762, 0.252684", \
          "0.0315021, 0.0331762, 0.0347691, 0.038132, 0.0412112, 0.0474203, 0.0528628, 0.063353, 0.0722214, 0.088904, 0.102775, 0.130282, 0.157582, 0.219365, 0.281271", \
          "0.0369046, 0.0396003, 0.042158, 0.047548, 0.0524747, 0.0623774, 0.071039, 0.0876913, 0.101708, 0.127859, 0.149386, 0.189114, 0.221709, 0.284395, 0.34613", \
          "0.0354761, 0.0391184, 0.0425821, 0.0498321, 0.0564367, 0.0696797, 0.0812102, 0.103305, 0.121837, 0.156294, 0.184533, 0.236369, 0.278627, 0.356019, 0.419891", \
          "0.0299351, 0.0344343, 0.0386767, 0.0475999, 0.0556922, 0.0718727, 0.0859175, 0.112732, 0.135157, 0.176699, 0.210651, 0.272774, 0.323232, 0.415293, 0.490388", \
          "0.0088573, 0.0150208, 0.0208519, 0.0330771, 0.0441629, 0.0662072, 0.0852605, 0.121403, 0.151437, 0.20674, 0.251689, 0.333483, 0.399583, 0.519528, 0.616795", \
          "-0.019364, -0.011725, -0.004499, 0.010617, 0.024313, 0.051562, 0.075045, 0.119463, 0.156219, 0.223565, 0.278048, 0.376757, 0.456207, 0.599845, 0.715904" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.00858587, 0.00928534, 0.00997824, 0.011548, 0.0130937, 0.0164973, 0.0197808, 0.0269687, 0.0340125, 0.049805, 0.0655209, 0.101123, 0.136705, 0.217228, 0.29789", \
          "0.00860065, 0.00929006, 0.00998855, 0.0115532, 0.0130978, 0.0165022, 0.0197818, 0.0269728, 0.0340147, 0.0498051, 0.0655132, 0.101109, 0.136729, 0.217236, 0.297889", \
          "0.0108856, 0.0113447, 0.0118513, 0.0130624, 0.0143241, 0.0172637, 0.0202318, 0.027029, 0.0340205, 0.0498072, 0.065532, 0.10115, 0.136701, 0.217232, 0.297881", \
          "0.0190803, 0.0195201, 0.019962, 0.0209744, 0.0219567, 0.024146, 0.0261212, 0.0312888, 0.0369748, 0.0509193, 0.0657546, 0.101109, 0.136724, 0.217217, 0.297764", \
          "0.0328436, 0.0334093, 0.0339947, 0.0352899, 0.0365808, 0.0394183, 0.0421325, 0.0478241, 0.0530309, 0.0636093, 0.0753031, 0.105276, 0.137982, 0.217237, 0.297882", \
          "0.0575035, 0.0582545, 0.059006, 0.0607674, 0.0624931, 0.0664132, 0.0701645, 0.0780992, 0.0853582, 0.0999375, 0.112691, 0.137434, 0.162462, 0.228551, 0.302136", \
          "0.0814642, 0.0823233, 0.0831999, 0.0852989, 0.0873817, 0.0921232, 0.096701, 0.106499, 0.115463, 0.133564, 0.14938, 0.180021, 0.206101, 0.26148, 0.325209", \
          "0.103271, 0.104262, 0.105273, 0.107587, 0.10997, 0.115377, 0.120636, 0.131939, 0.142319, 0.163243, 0.181566, 0.217028, 0.247172, 0.304764, 0.360078", \
          "0.148255, 0.149377, 0.150622, 0.153439, 0.156337, 0.162975, 0.16949, 0.183508, 0.196449, 0.222608, 0.245425, 0.289884, 0.327627, 0.399266, 0.459599", \
          "0.189303, 0.19062, 0.191966, 0.195346, 0.19873, 0.206404, 0.214046, 0.230266, 0.245372, 0.275803, 0.30249, 0.354053, 0.398129, 0.481359, 0.551418" \
          );
        }
      }
    }
  }
}
