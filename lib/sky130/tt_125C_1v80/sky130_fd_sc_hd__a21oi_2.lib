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
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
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
      capacitance : 0.00485276;
      rise_capacitance : 0.00483612;
      fall_capacitance : 0.00486941;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00526784;
      rise_capacitance : 0.0052644;
      fall_capacitance : 0.00527129;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00500133;
      rise_capacitance : 0.00500157;
      fall_capacitance : 0.00500109;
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0588699, 0.0612008, 0.0634896, 0.0685854, 0.0735829, 0.0847134, 0.0956763, 0.120228, 0.144592, 0.199552, 0.254373, 0.378294, 0.502206, 0.782665, 1.06301", \
          "0.0600859, 0.0624603, 0.0648106, 0.0700345, 0.0751523, 0.0864966, 0.0976195, 0.122408, 0.146914, 0.20207, 0.256994, 0.381038, 0.504993, 0.7855, 1.06589", \
          "0.0640679, 0.0664356, 0.0687828, 0.0740311, 0.0792031, 0.0906898, 0.101974, 0.127062, 0.15179, 0.207255, 0.262358, 0.386606, 0.51068, 0.791315, 1.07175", \
          "0.0750299, 0.0773296, 0.0796168, 0.084749, 0.0898349, 0.101215, 0.112473, 0.137645, 0.162533, 0.218352, 0.273712, 0.398323, 0.52259, 0.803466, 1.084", \
          "0.095986, 0.098654, 0.101265, 0.106997, 0.112409, 0.123934, 0.135092, 0.160044, 0.184828, 0.240656, 0.296146, 0.421139, 0.545696, 0.826932, 1.10768", \
          "0.11149, 0.114642, 0.117706, 0.124388, 0.130777, 0.144421, 0.157231, 0.184108, 0.208981, 0.264682, 0.320156, 0.445182, 0.569889, 0.851399, 1.13231", \
          "0.123045, 0.126693, 0.130222, 0.137887, 0.14516, 0.160521, 0.174781, 0.204462, 0.231807, 0.288565, 0.34399, 0.469044, 0.593783, 0.875442, 1.1565", \
          "0.14218, 0.146784, 0.151239, 0.160864, 0.169936, 0.188927, 0.206314, 0.241765, 0.273712, 0.338758, 0.397863, 0.523128, 0.647863, 0.929695, 1.21088", \
          "0.157858, 0.163181, 0.16834, 0.179463, 0.189932, 0.211837, 0.23183, 0.272339, 0.308453, 0.38091, 0.445731, 0.57765, 0.702383, 0.984128, 1.26546", \
          "0.191697, 0.198155, 0.204419, 0.217895, 0.230603, 0.25713, 0.281339, 0.33039, 0.373992, 0.460558, 0.536717, 0.688497, 0.824439, 1.10842, 1.38947", \
          "0.225399, 0.232716, 0.239767, 0.254976, 0.26931, 0.299211, 0.326479, 0.381729, 0.43088, 0.528461, 0.613996, 0.782842, 0.93215, 1.23366, 1.51481" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0403442, 0.0433039, 0.0462657, 0.0529797, 0.0596992, 0.0749034, 0.0900954, 0.12447, 0.158819, 0.236585, 0.314312, 0.490193, 0.66612, 1.06445, 1.4627", \
          "0.0404091, 0.0433589, 0.0463123, 0.0530127, 0.0597201, 0.0749053, 0.0900922, 0.124468, 0.15882, 0.236577, 0.314315, 0.490189, 0.666144, 1.06446, 1.46266", \
          "0.0405243, 0.0434536, 0.0463921, 0.0530707, 0.0597589, 0.0749401, 0.0901132, 0.124478, 0.158807, 0.236579, 0.314302, 0.490156, 0.666144, 1.06447, 1.46262", \
          "0.0408405, 0.0437379, 0.0466462, 0.0532676, 0.059915, 0.0750194, 0.0901588, 0.124493, 0.158824, 0.236583, 0.314323, 0.490202, 0.666131, 1.0644, 1.4627", \
          "0.0480786, 0.0505127, 0.0530027, 0.05876, 0.0646798, 0.0784825, 0.0926031, 0.125314, 0.159062, 0.236606, 0.314329, 0.490204, 0.666156, 1.06444, 1.46266", \
          "0.0599604, 0.0626064, 0.065245, 0.07116, 0.0770406, 0.0893986, 0.102087, 0.132491, 0.164123, 0.238187, 0.314483, 0.490218, 0.666164, 1.06449, 1.46263", \
          "0.070889, 0.0736353, 0.0763791, 0.0825043, 0.0885717, 0.102068, 0.115266, 0.143553, 0.173216, 0.244129, 0.317821, 0.490252, 0.666162, 1.06442, 1.46258", \
          "0.0944736, 0.0974746, 0.100456, 0.107148, 0.113716, 0.128266, 0.142301, 0.172757, 0.202152, 0.266545, 0.334952, 0.498355, 0.668395, 1.06452, 1.4626", \
          "0.116717, 0.119855, 0.122983, 0.129995, 0.136949, 0.152346, 0.167258, 0.199507, 0.230174, 0.296452, 0.360332, 0.515313, 0.679065, 1.06557, 1.46276", \
          "0.161692, 0.164955, 0.168251, 0.175825, 0.183311, 0.200144, 0.21662, 0.252342, 0.286297, 0.358435, 0.426306, 0.572265, 0.723236, 1.08827, 1.47025", \
          "0.19916, 0.202822, 0.206342, 0.214443, 0.222579, 0.24074, 0.25863, 0.297558, 0.334435, 0.412577, 0.48523, 0.638515, 0.783809, 1.12995, 1.49727" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0321662, 0.0334462, 0.0347059, 0.0374951, 0.0402145, 0.0461854, 0.0519742, 0.0646875, 0.0770873, 0.104627, 0.131794, 0.192743, 0.253404, 0.390326, 0.526988", \
          "0.03373, 0.0350141, 0.0362771, 0.0390699, 0.0417962, 0.0477785, 0.0535721, 0.0662953, 0.0787017, 0.106249, 0.133421, 0.194376, 0.255041, 0.39196, 0.528629", \
          "0.037764, 0.0390483, 0.0403144, 0.0431184, 0.0458547, 0.0518559, 0.0576739, 0.0704361, 0.0828639, 0.110445, 0.137633, 0.198608, 0.25928, 0.396219, 0.532888", \
          "0.0483993, 0.0495619, 0.0507316, 0.0533874, 0.0560303, 0.0619327, 0.067717, 0.0804709, 0.0929272, 0.120567, 0.147792, 0.208811, 0.269506, 0.40647, 0.54315", \
          "0.0663831, 0.0680862, 0.069761, 0.0734034, 0.076868, 0.0841758, 0.0908913, 0.10458, 0.116893, 0.144364, 0.171537, 0.232551, 0.293249, 0.430215, 0.566911", \
          "0.0786628, 0.0807779, 0.0828528, 0.0873803, 0.0916938, 0.100822, 0.109247, 0.126426, 0.141711, 0.171931, 0.199004, 0.259802, 0.320405, 0.457309, 0.593941", \
          "0.0871923, 0.0896456, 0.0920305, 0.0972426, 0.10224, 0.112802, 0.122567, 0.142569, 0.160409, 0.195649, 0.226172, 0.287426, 0.347871, 0.484569, 0.621137", \
          "0.0996601, 0.102675, 0.105609, 0.112031, 0.118185, 0.131287, 0.143432, 0.168415, 0.190811, 0.235172, 0.273665, 0.347672, 0.410719, 0.546843, 0.683087", \
          "0.106981, 0.110455, 0.113811, 0.121217, 0.128285, 0.143348, 0.157372, 0.186261, 0.212197, 0.263823, 0.308707, 0.395151, 0.468533, 0.609727, 0.74556", \
          "0.114121, 0.118344, 0.122487, 0.13158, 0.140334, 0.158916, 0.176245, 0.212035, 0.244223, 0.308551, 0.364716, 0.473437, 0.565956, 0.741132, 0.888082", \
          "0.114199, 0.119075, 0.123837, 0.134285, 0.144309, 0.165698, 0.18569, 0.226857, 0.264021, 0.338308, 0.403342, 0.529597, 0.637413, 0.841913, 1.01334" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0312228, 0.0326087, 0.0340072, 0.0371667, 0.0403055, 0.0474285, 0.0545268, 0.0706033, 0.0866549, 0.123053, 0.159511, 0.242033, 0.32456, 0.51155, 0.698179", \
          "0.0311106, 0.0325172, 0.0339171, 0.0370765, 0.0402464, 0.0473889, 0.0545015, 0.070571, 0.086657, 0.123078, 0.159491, 0.242051, 0.32464, 0.511449, 0.698257", \
          "0.0305681, 0.0320376, 0.0334901, 0.0367584, 0.0399813, 0.0472261, 0.0544001, 0.0705432, 0.0866008, 0.123075, 0.159501, 0.242041, 0.324628, 0.511566, 0.698182", \
          "0.0322234, 0.0335097, 0.0347914, 0.0377034, 0.0406661, 0.0474431, 0.0543218, 0.0702385, 0.0864661, 0.123053, 0.159497, 0.24204, 0.324643, 0.511574, 0.69818", \
          "0.0446383, 0.0461149, 0.0475435, 0.0506896, 0.0536722, 0.0598669, 0.0653924, 0.0784722, 0.0922867, 0.125322, 0.160076, 0.242071, 0.324647, 0.511597, 0.698354", \
          "0.0566095, 0.0583545, 0.0600623, 0.0637819, 0.0673102, 0.0747155, 0.0815771, 0.0957354, 0.108325, 0.137414, 0.168622, 0.244399, 0.324718, 0.511567, 0.698283", \
          "0.0674668, 0.0694477, 0.0714264, 0.0756588, 0.0796311, 0.0880142, 0.0957037, 0.111522, 0.125805, 0.154622, 0.183155, 0.253507, 0.329277, 0.511599, 0.698393", \
          "0.0892244, 0.0917273, 0.0941352, 0.0993218, 0.104236, 0.114481, 0.123854, 0.142887, 0.159853, 0.193941, 0.224321, 0.287315, 0.354693, 0.521382, 0.699734", \
          "0.108588, 0.111493, 0.114299, 0.120349, 0.126, 0.137835, 0.148595, 0.170395, 0.189753, 0.228277, 0.262217, 0.329704, 0.391901, 0.545573, 0.713256", \
          "0.147306, 0.151021, 0.154582, 0.16223, 0.169398, 0.18424, 0.197705, 0.224685, 0.248522, 0.295441, 0.336382, 0.416363, 0.486434, 0.628657, 0.777089", \
          "0.181928, 0.186331, 0.190498, 0.199547, 0.20803, 0.225499, 0.241284, 0.272713, 0.300262, 0.354223, 0.400949, 0.491748, 0.570684, 0.7256, 0.865301" \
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0758115, 0.0779835, 0.0801438, 0.0850152, 0.0898502, 0.100714, 0.111498, 0.135757, 0.159899, 0.214419, 0.268822, 0.391808, 0.514757, 0.793039, 1.07121", \
          "0.0774359, 0.0796326, 0.0818149, 0.0867325, 0.0916016, 0.102534, 0.113364, 0.137695, 0.16188, 0.216455, 0.270889, 0.393908, 0.516891, 0.795198, 1.07334", \
          "0.0820511, 0.0842694, 0.0864753, 0.0914361, 0.0963511, 0.107372, 0.11828, 0.142743, 0.167019, 0.221718, 0.276217, 0.399321, 0.522352, 0.800706, 1.0789", \
          "0.093368, 0.0955827, 0.0977874, 0.102752, 0.107676, 0.118729, 0.129673, 0.154222, 0.178575, 0.233446, 0.288066, 0.411329, 0.534436, 0.812887, 1.09114", \
          "0.116321, 0.118577, 0.120808, 0.125795, 0.130724, 0.141751, 0.152669, 0.177199, 0.201567, 0.256487, 0.311174, 0.434621, 0.55786, 0.836472, 1.11479", \
          "0.135034, 0.137727, 0.140367, 0.146229, 0.151926, 0.164345, 0.176228, 0.201266, 0.225641, 0.280571, 0.335297, 0.458781, 0.582086, 0.860825, 1.13926", \
          "0.149515, 0.152534, 0.155508, 0.162055, 0.168396, 0.182131, 0.195186, 0.222952, 0.248984, 0.304176, 0.358921, 0.482477, 0.605839, 0.884678, 1.16317", \
          "0.174237, 0.177959, 0.181612, 0.189626, 0.197346, 0.213909, 0.229474, 0.262106, 0.292199, 0.354634, 0.412025, 0.535731, 0.659151, 0.93816, 1.21671", \
          "0.1941, 0.198373, 0.202561, 0.211765, 0.220608, 0.239556, 0.257289, 0.294204, 0.327943, 0.397102, 0.459927, 0.589154, 0.712607, 0.991632, 1.27027", \
          "0.235377, 0.240477, 0.245473, 0.256454, 0.26703, 0.289703, 0.310943, 0.355175, 0.395461, 0.477268, 0.550559, 0.698597, 0.832341, 1.11332, 1.39181", \
          "0.275473, 0.281155, 0.286735, 0.298984, 0.310773, 0.336062, 0.359764, 0.409167, 0.454252, 0.54581, 0.627591, 0.79155, 0.93807, 1.23588, 1.51445" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0545519, 0.0575237, 0.0604976, 0.0672248, 0.0739484, 0.0891368, 0.104298, 0.138559, 0.172771, 0.250169, 0.327451, 0.502326, 0.677164, 1.07286, 1.46833", \
          "0.0545702, 0.0575353, 0.0605063, 0.0672329, 0.0739563, 0.0891466, 0.104302, 0.138568, 0.172773, 0.250164, 0.327456, 0.502318, 0.67716, 1.07288, 1.46833", \
          "0.0545975, 0.0575619, 0.0605274, 0.0672485, 0.073967, 0.0891468, 0.104311, 0.138572, 0.172774, 0.250165, 0.327456, 0.502328, 0.677133, 1.0729, 1.46838", \
          "0.0546804, 0.0576482, 0.0606044, 0.0673018, 0.0740159, 0.0891815, 0.104326, 0.13857, 0.17277, 0.250168, 0.327453, 0.502337, 0.677189, 1.07287, 1.46833", \
          "0.0588143, 0.0615332, 0.0642647, 0.0704986, 0.0767709, 0.0910851, 0.105561, 0.138923, 0.172872, 0.250159, 0.327489, 0.502345, 0.677162, 1.07292, 1.46845", \
          "0.0699085, 0.0726141, 0.0752736, 0.0810144, 0.0866818, 0.0998033, 0.113309, 0.144675, 0.176784, 0.25123, 0.327569, 0.502324, 0.677152, 1.07292, 1.46846", \
          "0.0804625, 0.0832738, 0.0860425, 0.0922829, 0.0984299, 0.112041, 0.125029, 0.154312, 0.184831, 0.256533, 0.330351, 0.502397, 0.677213, 1.07293, 1.46846", \
          "0.103744, 0.106823, 0.10987, 0.116663, 0.123279, 0.137871, 0.151915, 0.18249, 0.211946, 0.277439, 0.346464, 0.509898, 0.679236, 1.07295, 1.46836", \
          "0.125131, 0.128443, 0.131721, 0.139046, 0.146139, 0.161776, 0.176724, 0.209035, 0.239796, 0.306188, 0.370802, 0.526421, 0.689787, 1.07407, 1.46849", \
          "0.16624, 0.17004, 0.173752, 0.182102, 0.190271, 0.207967, 0.224952, 0.261334, 0.295564, 0.367852, 0.435815, 0.58228, 0.733389, 1.09698, 1.4765", \
          "0.199731, 0.203862, 0.208148, 0.217338, 0.226381, 0.246142, 0.264939, 0.305065, 0.34263, 0.421345, 0.494259, 0.6478, 0.793472, 1.13868, 1.50399" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0376433, 0.0389202, 0.0401784, 0.0429637, 0.0456824, 0.0516474, 0.0574335, 0.0701483, 0.0825435, 0.110084, 0.137254, 0.198204, 0.258867, 0.395789, 0.532451", \
          "0.039575, 0.0408537, 0.0421142, 0.0449023, 0.0476213, 0.053595, 0.0593827, 0.0721012, 0.0845019, 0.112047, 0.139218, 0.200172, 0.260835, 0.397752, 0.534416", \
          "0.0436013, 0.0448849, 0.0461513, 0.048953, 0.0516869, 0.0576805, 0.0634891, 0.0762314, 0.0886513, 0.116215, 0.143403, 0.204369, 0.265037, 0.401968, 0.538636", \
          "0.0520956, 0.0533533, 0.054591, 0.0573512, 0.0600649, 0.06605, 0.071884, 0.084694, 0.0971686, 0.124815, 0.152043, 0.213068, 0.273767, 0.410729, 0.547408", \
          "0.0669917, 0.0685213, 0.070018, 0.0733109, 0.0764698, 0.083295, 0.0897354, 0.103414, 0.11618, 0.143987, 0.171329, 0.23248, 0.293242, 0.430285, 0.567021", \
          "0.0786689, 0.0804934, 0.0822702, 0.0861702, 0.0898945, 0.0978439, 0.105261, 0.120796, 0.135151, 0.165145, 0.193008, 0.254412, 0.315267, 0.452406, 0.589166", \
          "0.086961, 0.0890654, 0.0911168, 0.0956047, 0.099896, 0.109003, 0.117452, 0.134911, 0.150813, 0.183495, 0.213459, 0.2762, 0.337257, 0.474516, 0.611335", \
          "0.0988857, 0.101524, 0.104091, 0.109725, 0.115101, 0.126516, 0.137085, 0.158745, 0.178177, 0.217074, 0.251685, 0.321962, 0.386243, 0.524383, 0.661412", \
          "0.105605, 0.108678, 0.111678, 0.118242, 0.12453, 0.137857, 0.150196, 0.175483, 0.198103, 0.243023, 0.282339, 0.36025, 0.430017, 0.573704, 0.711233", \
          "0.111661, 0.115497, 0.119253, 0.127473, 0.135348, 0.152113, 0.167677, 0.199577, 0.228113, 0.284625, 0.333684, 0.428673, 0.510798, 0.673913, 0.821197", \
          "0.111224, 0.115655, 0.119991, 0.129495, 0.138611, 0.158052, 0.176124, 0.213278, 0.246575, 0.312569, 0.369826, 0.480138, 0.574388, 0.756876, 0.917562" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0310742, 0.0324771, 0.0338707, 0.0370372, 0.040211, 0.0473418, 0.0544769, 0.0705685, 0.0866115, 0.123058, 0.159504, 0.241993, 0.324638, 0.511569, 0.698424", \
          "0.0310294, 0.0324312, 0.0338374, 0.0370037, 0.0401651, 0.0473289, 0.0544436, 0.0705559, 0.086607, 0.123031, 0.159485, 0.241979, 0.324632, 0.511468, 0.698396", \
          "0.0308264, 0.0322617, 0.0336864, 0.0368931, 0.040086, 0.0472713, 0.0544037, 0.0705178, 0.0866321, 0.123067, 0.159474, 0.241956, 0.324641, 0.511599, 0.698276", \
          "0.0316777, 0.0330289, 0.0343934, 0.0374694, 0.0405242, 0.0475028, 0.054501, 0.0704509, 0.0865822, 0.123072, 0.159504, 0.242059, 0.324643, 0.511587, 0.698441", \
          "0.0398013, 0.0411099, 0.0424132, 0.0453284, 0.0482024, 0.0545895, 0.0607666, 0.0751951, 0.0901351, 0.124806, 0.160177, 0.242024, 0.324642, 0.511603, 0.698456", \
          "0.0495961, 0.0510277, 0.0523998, 0.0554757, 0.0585462, 0.0651952, 0.0716874, 0.0859472, 0.0997969, 0.131788, 0.165388, 0.244133, 0.325086, 0.511543, 0.698251", \
          "0.0591474, 0.0606612, 0.0621834, 0.0654672, 0.0687088, 0.0757358, 0.0825286, 0.0972906, 0.111481, 0.142636, 0.174106, 0.249509, 0.328318, 0.511623, 0.698253", \
          "0.0791401, 0.08093, 0.0826699, 0.0865011, 0.0902476, 0.0982804, 0.105865, 0.121978, 0.137207, 0.16982, 0.201109, 0.270443, 0.343608, 0.518831, 0.700459", \
          "0.0974653, 0.099481, 0.101494, 0.105819, 0.109997, 0.118966, 0.127358, 0.145028, 0.161445, 0.19596, 0.228326, 0.298563, 0.367158, 0.53362, 0.709411", \
          "0.134767, 0.137271, 0.139669, 0.145047, 0.150162, 0.161044, 0.171194, 0.192163, 0.211223, 0.250466, 0.286214, 0.36087, 0.431399, 0.586701, 0.748459", \
          "0.167752, 0.170755, 0.17359, 0.179922, 0.18595, 0.198668, 0.210436, 0.234495, 0.256177, 0.299897, 0.339111, 0.419294, 0.493312, 0.652031, 0.806189" \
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0530423, 0.0553161, 0.0575721, 0.0626296, 0.0676239, 0.0787645, 0.0897452, 0.114293, 0.138605, 0.193332, 0.247849, 0.370954, 0.493975, 0.77231, 1.05052", \
          "0.0537286, 0.0560177, 0.0582889, 0.0633867, 0.0684233, 0.0796731, 0.0907549, 0.115487, 0.139935, 0.194861, 0.249484, 0.372719, 0.495818, 0.774232, 1.05248", \
          "0.0569272, 0.0591976, 0.061463, 0.0665466, 0.0715882, 0.0828674, 0.0940008, 0.118887, 0.143485, 0.198665, 0.253472, 0.37695, 0.50017, 0.778742, 1.05704", \
          "0.0670488, 0.0692516, 0.0714506, 0.0764143, 0.0813588, 0.0924892, 0.103536, 0.128344, 0.152949, 0.208267, 0.263226, 0.38699, 0.510396, 0.789201, 1.06764", \
          "0.0922828, 0.094747, 0.0971572, 0.102431, 0.107483, 0.117983, 0.128686, 0.153022, 0.177327, 0.232293, 0.287124, 0.410881, 0.534376, 0.813433, 1.09204", \
          "0.113565, 0.116618, 0.119596, 0.126112, 0.132343, 0.145567, 0.157824, 0.182831, 0.206705, 0.261126, 0.315609, 0.438958, 0.562308, 0.841286, 1.1199", \
          "0.130794, 0.134294, 0.137736, 0.145241, 0.152414, 0.167672, 0.181825, 0.21081, 0.236797, 0.290834, 0.344961, 0.467789, 0.590875, 0.869569, 1.14808", \
          "0.162844, 0.167075, 0.171222, 0.180334, 0.189114, 0.207824, 0.225253, 0.261152, 0.293346, 0.35725, 0.412946, 0.53462, 0.65691, 0.934648, 1.21269", \
          "0.190239, 0.194995, 0.199677, 0.209898, 0.219775, 0.24097, 0.260819, 0.301912, 0.338971, 0.412749, 0.476988, 0.602759, 0.724292, 1.00088, 1.27829", \
          "0.244538, 0.250134, 0.255608, 0.267714, 0.2794, 0.304514, 0.328166, 0.377557, 0.422553, 0.513212, 0.592755, 0.746951, 0.878818, 1.15336, 1.42907", \
          "0.29323, 0.299497, 0.305612, 0.319118, 0.332165, 0.360207, 0.386619, 0.441954, 0.492625, 0.595499, 0.686556, 0.864335, 1.01662, 1.30827, 1.58241" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0542531, 0.0572573, 0.0602572, 0.0670308, 0.0737982, 0.0890529, 0.104252, 0.138543, 0.172768, 0.250154, 0.327457, 0.502294, 0.677172, 1.07281, 1.46844", \
          "0.0541741, 0.0571856, 0.0601954, 0.0669911, 0.0737572, 0.0890351, 0.104236, 0.138547, 0.172768, 0.250166, 0.327477, 0.502333, 0.677125, 1.07281, 1.46844", \
          "0.0539619, 0.0569975, 0.0600235, 0.0668541, 0.0736556, 0.088971, 0.104196, 0.138534, 0.172752, 0.25017, 0.327479, 0.502308, 0.677173, 1.07285, 1.46844", \
          "0.0535328, 0.0564454, 0.05937, 0.0660447, 0.072972, 0.0885825, 0.10397, 0.138473, 0.172745, 0.250175, 0.327482, 0.502322, 0.677188, 1.07291, 1.46844", \
          "0.0647237, 0.0671094, 0.069552, 0.0751596, 0.0808642, 0.0940591, 0.107624, 0.139507, 0.172558, 0.250099, 0.327476, 0.502342, 0.677194, 1.07291, 1.46842", \
          "0.0782656, 0.0814608, 0.0845997, 0.0914195, 0.0976725, 0.109238, 0.121338, 0.149962, 0.180009, 0.251861, 0.327254, 0.502348, 0.67715, 1.07293, 1.4684", \
          "0.0881381, 0.0917061, 0.095172, 0.102691, 0.10986, 0.124928, 0.138665, 0.165164, 0.193072, 0.260203, 0.331506, 0.502241, 0.677187, 1.07292, 1.46837", \
          "0.10729, 0.111532, 0.115723, 0.124713, 0.133235, 0.151213, 0.167682, 0.201148, 0.230882, 0.291384, 0.355647, 0.512075, 0.678861, 1.07291, 1.46838", \
          "0.123703, 0.128427, 0.133131, 0.143263, 0.152894, 0.173211, 0.191894, 0.229798, 0.263496, 0.329793, 0.389951, 0.535924, 0.692974, 1.0732, 1.46849", \
          "0.15623, 0.161851, 0.167198, 0.179044, 0.190404, 0.214466, 0.236781, 0.282635, 0.323592, 0.404347, 0.474432, 0.612963, 0.754601, 1.10225, 1.47525", \
          "0.185787, 0.191904, 0.197962, 0.211036, 0.223605, 0.250211, 0.275047, 0.32642, 0.372773, 0.465036, 0.545034, 0.699947, 0.836191, 1.16084, 1.51157" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0134098, 0.01407, 0.0147185, 0.0161665, 0.0175869, 0.0207396, 0.0238471, 0.0308002, 0.0377123, 0.0533151, 0.0688788, 0.104076, 0.139264, 0.2189, 0.298494", \
          "0.0154435, 0.0161183, 0.016784, 0.0182631, 0.0197152, 0.022927, 0.0260723, 0.0330826, 0.0400332, 0.0556786, 0.0712697, 0.106486, 0.141684, 0.221332, 0.300934", \
          "0.0202843, 0.0210412, 0.0217191, 0.0231903, 0.0246489, 0.0278895, 0.0310755, 0.0381593, 0.0451498, 0.060839, 0.0764666, 0.111721, 0.146949, 0.226621, 0.306232", \
          "0.0267283, 0.0278966, 0.0290155, 0.0313933, 0.0335889, 0.0380562, 0.0420036, 0.0496747, 0.0566704, 0.0724088, 0.0880567, 0.123329, 0.158565, 0.238268, 0.317893", \
          "0.0332251, 0.0350003, 0.0367056, 0.0403428, 0.0437181, 0.0506207, 0.0567488, 0.0687222, 0.078933, 0.098264, 0.114466, 0.149646, 0.184824, 0.264481, 0.34407", \
          "0.0361766, 0.0384411, 0.0406022, 0.0452357, 0.0495488, 0.0583852, 0.0662676, 0.0817358, 0.0949709, 0.120041, 0.140912, 0.179719, 0.214754, 0.294278, 0.373779", \
          "0.0371184, 0.039756, 0.0423127, 0.0477457, 0.05281, 0.0632026, 0.0724794, 0.0907346, 0.106416, 0.136168, 0.160972, 0.207019, 0.244976, 0.324199, 0.403602", \
          "0.0354051, 0.0387674, 0.0420015, 0.0489066, 0.0553484, 0.0685634, 0.0803854, 0.103675, 0.123723, 0.161958, 0.193947, 0.253411, 0.30236, 0.392514, 0.471514", \
          "0.0308065, 0.0347458, 0.038497, 0.046611, 0.0541327, 0.0696427, 0.0835247, 0.110906, 0.134502, 0.179544, 0.217329, 0.287747, 0.345774, 0.452551, 0.539924", \
          "0.0154053, 0.020242, 0.0249667, 0.0350719, 0.0445316, 0.0640774, 0.0816555, 0.116402, 0.146445, 0.203876, 0.252149, 0.342392, 0.417007, 0.554566, 0.667035", \
          "-0.003516, 0.00198, 0.007339, 0.018817, 0.029792, 0.052455, 0.072869, 0.113517, 0.148748, 0.216247, 0.273035, 0.379345, 0.467396, 0.630073, 0.763263" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0131186, 0.0140431, 0.0149561, 0.0169792, 0.018953, 0.0232914, 0.0275225, 0.036901, 0.0461506, 0.0669739, 0.0877924, 0.134776, 0.181857, 0.288682, 0.395255", \
          "0.0131124, 0.0140422, 0.0149537, 0.0169776, 0.0189537, 0.0232941, 0.0275248, 0.0369019, 0.0461471, 0.0669529, 0.0877491, 0.134791, 0.182017, 0.288762, 0.395259", \
          "0.0146507, 0.0153891, 0.016133, 0.0178515, 0.0195849, 0.0235467, 0.0275599, 0.0369031, 0.0461473, 0.0669668, 0.0877877, 0.134779, 0.182006, 0.288652, 0.395225", \
          "0.0233843, 0.0239412, 0.0245045, 0.0257735, 0.0268758, 0.0295544, 0.0325704, 0.0400225, 0.0479776, 0.0672982, 0.0877943, 0.134787, 0.181953, 0.288748, 0.395258", \
          "0.0386107, 0.0393548, 0.0400935, 0.0417341, 0.0433497, 0.0468855, 0.0502361, 0.057215, 0.063556, 0.0783764, 0.0950963, 0.137106, 0.182255, 0.288649, 0.395262", \
          "0.0527117, 0.0535977, 0.0545097, 0.0564807, 0.0584467, 0.0627139, 0.0667721, 0.0752465, 0.08297, 0.0986428, 0.112868, 0.148867, 0.18924, 0.289153, 0.395506", \
          "0.0652469, 0.0662628, 0.0672533, 0.0695264, 0.071739, 0.0766196, 0.0812719, 0.091016, 0.0998816, 0.117776, 0.133488, 0.166192, 0.202721, 0.295402, 0.396686", \
          "0.0904358, 0.0916639, 0.092905, 0.0956753, 0.0983741, 0.104344, 0.110066, 0.122063, 0.133048, 0.155095, 0.174586, 0.212341, 0.245186, 0.324862, 0.414959", \
          "0.1131, 0.114493, 0.115904, 0.119104, 0.122224, 0.129136, 0.135679, 0.149536, 0.162125, 0.187654, 0.20999, 0.253636, 0.291217, 0.365737, 0.446647", \
          "0.158927, 0.160726, 0.162459, 0.166485, 0.170451, 0.179078, 0.187346, 0.204618, 0.220353, 0.251945, 0.279723, 0.333954, 0.380266, 0.469111, 0.544784", \
          "0.200389, 0.202455, 0.204485, 0.209174, 0.21379, 0.224042, 0.233721, 0.253983, 0.272344, 0.309101, 0.34122, 0.40386, 0.457718, 0.560519, 0.647244" \
          );
        }
      }
    }
  }
}
