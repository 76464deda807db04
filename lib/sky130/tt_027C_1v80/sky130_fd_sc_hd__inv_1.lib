/* grazespan_sky130_fd_sc_hd__inv_1_tt_027C_1v80: written by `graze liberty sky130 tt_027C_1v80 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_027C_1v80") {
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
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__inv";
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
      capacitance : 0.00245311;
      rise_capacitance : 0.00245363;
      fall_capacitance : 0.00245258;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0204834, 0.0225608, 0.0245965, 0.0289702, 0.0332559, 0.0424995, 0.0516375, 0.0715005, 0.0912824, 0.134509, 0.177692, 0.272163, 0.366548, 0.77982", \
          "0.0225147, 0.0245951, 0.0266449, 0.0310647, 0.0354101, 0.0447596, 0.0539802, 0.0739542, 0.093802, 0.137111, 0.180333, 0.274851, 0.369257, 0.78255", \
          "0.0282285, 0.030248, 0.0322565, 0.0366262, 0.0409507, 0.0503247, 0.0595968, 0.0796865, 0.0996248, 0.143054, 0.186353, 0.280954, 0.375406, 0.788765", \
          "0.0411645, 0.0436565, 0.0459753, 0.0504514, 0.0546716, 0.0639095, 0.0731178, 0.0931896, 0.113166, 0.156706, 0.200093, 0.294824, 0.38934, 0.80283", \
          "0.0610186, 0.064959, 0.0686019, 0.0758086, 0.0822066, 0.0943674, 0.104837, 0.124903, 0.144754, 0.188211, 0.231606, 0.326419, 0.421027, 0.834693", \
          "0.0901498, 0.0964125, 0.102221, 0.113724, 0.123933, 0.143246, 0.159719, 0.189831, 0.214964, 0.260746, 0.303926, 0.398533, 0.493073, 0.906832", \
          "0.11392, 0.121987, 0.129517, 0.144531, 0.157937, 0.183417, 0.205209, 0.245, 0.278036, 0.337246, 0.386051, 0.480759, 0.575111, 0.988587", \
          "0.13367, 0.143087, 0.151927, 0.169629, 0.185529, 0.215976, 0.242145, 0.29008, 0.3299, 0.401052, 0.45934, 0.563327, 0.657505, 1.07058", \
          "0.171386, 0.183094, 0.194086, 0.216309, 0.236453, 0.275444, 0.309371, 0.372147, 0.424655, 0.518671, 0.595417, 0.731102, 0.841693, 1.25648", \
          "0.204162, 0.217585, 0.230222, 0.255834, 0.279157, 0.324598, 0.36444, 0.438881, 0.501664, 0.614695, 0.707194, 0.870373, 1.00267, 1.44305" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0177659, 0.0204736, 0.0231821, 0.0291188, 0.0350452, 0.0480328, 0.0610066, 0.0893899, 0.117776, 0.179946, 0.242123, 0.378221, 0.514212, 1.10976", \
          "0.0177657, 0.0204749, 0.0231801, 0.0291157, 0.0350455, 0.0480334, 0.0610035, 0.0893893, 0.117784, 0.179956, 0.24212, 0.378222, 0.514194, 1.10981", \
          "0.0178817, 0.0204782, 0.0231847, 0.0291168, 0.0350486, 0.0480333, 0.0610027, 0.0893921, 0.117787, 0.179951, 0.242128, 0.378222, 0.514225, 1.10981", \
          "0.0238629, 0.0256639, 0.0276186, 0.0322387, 0.0371916, 0.0488191, 0.061121, 0.0893924, 0.117787, 0.179948, 0.24213, 0.378211, 0.514224, 1.10976", \
          "0.0383061, 0.0408962, 0.0433103, 0.0481924, 0.0526456, 0.0611481, 0.0707308, 0.0942119, 0.119802, 0.179961, 0.242136, 0.378219, 0.514237, 1.10982", \
          "0.0623086, 0.0663721, 0.07012, 0.0774597, 0.0839381, 0.0962741, 0.106984, 0.127277, 0.146593, 0.195339, 0.249641, 0.378637, 0.514254, 1.10979", \
          "0.082904, 0.0884079, 0.0934681, 0.103397, 0.112075, 0.128327, 0.142087, 0.167457, 0.189131, 0.231306, 0.277587, 0.392595, 0.51844, 1.10985", \
          "0.100067, 0.106708, 0.112867, 0.124987, 0.135627, 0.155533, 0.172267, 0.202534, 0.227813, 0.274508, 0.316085, 0.419347, 0.535596, 1.10983", \
          "0.133057, 0.141509, 0.149431, 0.165323, 0.179513, 0.206306, 0.229034, 0.269737, 0.303023, 0.362283, 0.411682, 0.504763, 0.603288, 1.12271", \
          "0.162242, 0.17196, 0.181126, 0.199658, 0.216376, 0.248622, 0.276196, 0.326153, 0.366864, 0.438406, 0.496712, 0.602157, 0.69337, 1.16533" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0128866, 0.0139845, 0.015065, 0.017396, 0.0196895, 0.0246611, 0.0295882, 0.0403222, 0.0510275, 0.0744452, 0.0978483, 0.149059, 0.20022, 0.424289", \
          "0.0150071, 0.0161313, 0.0172361, 0.019614, 0.0219422, 0.0269656, 0.0319275, 0.0427, 0.0534302, 0.0768719, 0.100286, 0.151511, 0.202684, 0.426751", \
          "0.020146, 0.0213857, 0.0224915, 0.0248816, 0.0272344, 0.0323037, 0.0373025, 0.0481352, 0.0589016, 0.0823818, 0.105816, 0.157055, 0.208243, 0.432338", \
          "0.0278377, 0.0297873, 0.0315959, 0.0351939, 0.0384063, 0.0445291, 0.0497845, 0.060631, 0.0714126, 0.0949153, 0.118363, 0.169647, 0.220832, 0.444937", \
          "0.037568, 0.0406026, 0.0434253, 0.0490376, 0.0540467, 0.0635993, 0.0718227, 0.0869852, 0.0997355, 0.123672, 0.147083, 0.198278, 0.249417, 0.473479", \
          "0.0478853, 0.0526059, 0.0569969, 0.0657296, 0.0735335, 0.0884231, 0.101241, 0.124843, 0.144626, 0.180385, 0.209984, 0.263726, 0.314707, 0.538281", \
          "0.0525911, 0.0587074, 0.0644021, 0.0757388, 0.0858864, 0.10527, 0.121972, 0.152755, 0.17856, 0.225135, 0.263581, 0.332348, 0.388909, 0.612141", \
          "0.0539184, 0.0611837, 0.0679359, 0.0814095, 0.0934718, 0.11655, 0.136446, 0.173185, 0.203993, 0.259614, 0.305483, 0.38738, 0.454585, 0.686268", \
          "0.0506191, 0.0599379, 0.068649, 0.0859925, 0.101548, 0.131383, 0.157156, 0.204844, 0.244947, 0.317407, 0.377206, 0.483809, 0.571027, 0.853281", \
          "0.042532, 0.053488, 0.063757, 0.084223, 0.102633, 0.137951, 0.168495, 0.225166, 0.272868, 0.359265, 0.43064, 0.557906, 0.661978, 0.99775" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.00861557, 0.00995485, 0.0112896, 0.0142248, 0.0171472, 0.0235693, 0.0299859, 0.0440191, 0.0580591, 0.0888023, 0.119576, 0.186855, 0.254141, 0.548845", \
          "0.00861634, 0.0099545, 0.0112933, 0.0142271, 0.0171508, 0.0235672, 0.0299895, 0.0440293, 0.0580707, 0.0888231, 0.119552, 0.186903, 0.254172, 0.548837", \
          "0.0101225, 0.0111629, 0.0122636, 0.0147994, 0.0174609, 0.0235724, 0.0299934, 0.0440331, 0.0580726, 0.08883, 0.119571, 0.186878, 0.254192, 0.548852", \
          "0.0163884, 0.0176499, 0.0188191, 0.0211812, 0.0232824, 0.0278544, 0.0329674, 0.0452124, 0.058399, 0.0888312, 0.119553, 0.18686, 0.254188, 0.548837", \
          "0.0273665, 0.0292407, 0.0309841, 0.0344381, 0.0375488, 0.0435404, 0.0487912, 0.0587074, 0.0687617, 0.0939269, 0.121597, 0.186927, 0.254203, 0.548836", \
          "0.0463642, 0.0492717, 0.0519728, 0.0572948, 0.0620294, 0.0710283, 0.0788133, 0.0932684, 0.105575, 0.128461, 0.149237, 0.202019, 0.26109, 0.548781", \
          "0.0640908, 0.0678796, 0.0713594, 0.0782894, 0.0844318, 0.0960938, 0.10614, 0.124645, 0.140259, 0.168876, 0.193081, 0.238944, 0.289155, 0.55194", \
          "0.079971, 0.0844463, 0.0886042, 0.0968057, 0.10413, 0.118004, 0.129935, 0.15192, 0.170391, 0.203987, 0.232159, 0.283741, 0.328653, 0.567965", \
          "0.112239, 0.118011, 0.123352, 0.133918, 0.14342, 0.161363, 0.176843, 0.205296, 0.229155, 0.272367, 0.308296, 0.373237, 0.427585, 0.635579", \
          "0.14157, 0.148379, 0.154714, 0.167321, 0.17856, 0.199899, 0.218279, 0.252104, 0.280475, 0.331804, 0.374316, 0.450757, 0.5143, 0.728274" \
          );
        }
      }
    }
  }
}
