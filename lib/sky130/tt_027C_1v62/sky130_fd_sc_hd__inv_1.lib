/* grazespan_sky130_fd_sc_hd__inv_1_tt_027C_1v62: written by `graze liberty sky130 tt_027C_1v62 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_027C_1v62") {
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
  nom_voltage : 1.62;
  operating_conditions ("tt_027C_1v62") {
    process : 1;
    temperature : 27;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_027C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.0482, 0.1032");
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
      capacitance : 0.00236889;
      rise_capacitance : 0.0023692;
      fall_capacitance : 0.00236857;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.0284928, 0.0313128, 0.0340844, 0.0399046, 0.0456335, 0.0577383, 0.0697301, 0.0952505, 0.120669, 0.175021, 0.229317, 0.461628, 0.958825", \
          "0.0307066, 0.03355, 0.0363586, 0.0422616, 0.048071, 0.0603113, 0.0724032, 0.0980592, 0.123556, 0.178004, 0.232349, 0.464744, 0.961983", \
          "0.037054, 0.0398517, 0.0426246, 0.0485005, 0.0543153, 0.0666187, 0.0787896, 0.104602, 0.130221, 0.184827, 0.239264, 0.471811, 0.96914", \
          "0.0529673, 0.055668, 0.0583654, 0.064117, 0.0698441, 0.0820494, 0.094186, 0.12002, 0.145709, 0.20048, 0.255041, 0.487859, 0.985341", \
          "0.085124, 0.089144, 0.0928661, 0.100071, 0.1065, 0.118634, 0.130619, 0.156268, 0.18187, 0.236609, 0.29122, 0.524311, 1.02207", \
          "0.138839, 0.145518, 0.15168, 0.163536, 0.174039, 0.193427, 0.209995, 0.239733, 0.265325, 0.319746, 0.374201, 0.607174, 1.1051", \
          "0.22863, 0.239873, 0.250247, 0.270153, 0.287719, 0.32, 0.347363, 0.395963, 0.436117, 0.5063, 0.563916, 0.796059, 1.29362", \
          "0.309399, 0.32469, 0.338804, 0.365935, 0.389904, 0.433922, 0.47119, 0.537175, 0.591434, 0.685627, 0.762218, 1.01053, 1.50736", \
          "0.37984, 0.398475, 0.415705, 0.448948, 0.478346, 0.532447, 0.578294, 0.659426, 0.726048, 0.841323, 0.934665, 1.22517, 1.72166" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.0246537, 0.028309, 0.0319623, 0.0397812, 0.0476, 0.0643328, 0.0810669, 0.116903, 0.152726, 0.22948, 0.306237, 0.634883, 1.33843", \
          "0.0246572, 0.0283097, 0.0319588, 0.039782, 0.0475965, 0.0643367, 0.0810688, 0.116901, 0.152721, 0.22948, 0.30623, 0.634869, 1.33844", \
          "0.0246582, 0.0283111, 0.0319621, 0.039782, 0.0475983, 0.0643372, 0.0810677, 0.116903, 0.152727, 0.229482, 0.306235, 0.63486, 1.33843", \
          "0.0263638, 0.0294971, 0.032739, 0.0399798, 0.0476031, 0.0643384, 0.0810725, 0.116903, 0.152731, 0.229489, 0.306245, 0.63489, 1.33844", \
          "0.0401438, 0.0426761, 0.0448004, 0.049896, 0.0555912, 0.0690365, 0.083636, 0.117207, 0.152728, 0.229479, 0.306236, 0.634897, 1.33844", \
          "0.0678573, 0.071607, 0.0751147, 0.0819507, 0.0881597, 0.0999529, 0.110318, 0.135581, 0.164395, 0.232808, 0.306509, 0.634909, 1.33845", \
          "0.118496, 0.124523, 0.130056, 0.140671, 0.150082, 0.167512, 0.182649, 0.21036, 0.234278, 0.283908, 0.342029, 0.637398, 1.33842", \
          "0.165618, 0.173979, 0.181581, 0.196024, 0.208668, 0.231834, 0.251551, 0.287041, 0.316986, 0.371368, 0.418933, 0.67152, 1.33847", \
          "0.206731, 0.217104, 0.226658, 0.244702, 0.260405, 0.288948, 0.31296, 0.355575, 0.391169, 0.454587, 0.508359, 0.730745, 1.34893" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.0136195, 0.0147306, 0.0158267, 0.0181431, 0.020436, 0.0253049, 0.0301466, 0.0404824, 0.0507936, 0.0728647, 0.0949208, 0.189332, 0.391436", \
          "0.0160081, 0.0171413, 0.0182598, 0.0206151, 0.0229364, 0.0278411, 0.0327005, 0.0430604, 0.0533874, 0.0754798, 0.097548, 0.191976, 0.394068", \
          "0.0217014, 0.0228441, 0.0239751, 0.0263552, 0.0286982, 0.033645, 0.0385393, 0.0489369, 0.0592823, 0.0813885, 0.103481, 0.197927, 0.400055", \
          "0.0312569, 0.0331375, 0.0348852, 0.0382788, 0.0413178, 0.0469933, 0.0519537, 0.0623669, 0.0727261, 0.0948336, 0.116915, 0.211411, 0.413555", \
          "0.0443599, 0.0473852, 0.0501876, 0.0556245, 0.0604788, 0.069521, 0.0773133, 0.0914076, 0.103294, 0.125593, 0.147644, 0.241975, 0.444094", \
          "0.060303, 0.0652569, 0.069837, 0.0786712, 0.0865259, 0.101079, 0.113558, 0.135998, 0.154756, 0.187963, 0.215478, 0.311659, 0.513222", \
          "0.0728754, 0.0812237, 0.088905, 0.103667, 0.116703, 0.140686, 0.161081, 0.197414, 0.227571, 0.280456, 0.323898, 0.46178, 0.67111", \
          "0.0710771, 0.0825685, 0.0931395, 0.113419, 0.131274, 0.16403, 0.191739, 0.240839, 0.281322, 0.351925, 0.409557, 0.590994, 0.848664", \
          "0.06083, 0.07501, 0.088102, 0.113204, 0.135269, 0.17575, 0.209896, 0.270268, 0.319861, 0.405937, 0.475887, 0.694831, 1.00329" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.0093371, 0.0107172, 0.0120956, 0.0150555, 0.0180227, 0.0243655, 0.030711, 0.0442933, 0.0578766, 0.0869763, 0.116098, 0.240702, 0.507573", \
          "0.00933396, 0.0107191, 0.0120957, 0.0150628, 0.018015, 0.0243655, 0.0307089, 0.0442925, 0.0578652, 0.0869922, 0.116091, 0.240705, 0.507435", \
          "0.0103426, 0.0114993, 0.0126925, 0.0153578, 0.0181401, 0.0243618, 0.0307154, 0.0442965, 0.057884, 0.0869956, 0.116109, 0.240745, 0.507558", \
          "0.0164462, 0.0176521, 0.0187848, 0.0210382, 0.0230169, 0.0277714, 0.0330014, 0.0451521, 0.058056, 0.0869786, 0.116094, 0.24069, 0.507599", \
          "0.0278106, 0.029585, 0.0312399, 0.0344821, 0.0374111, 0.0430066, 0.0479521, 0.0572292, 0.0672057, 0.0913798, 0.11777, 0.240774, 0.507482", \
          "0.0489388, 0.0516084, 0.0541064, 0.0589417, 0.0632794, 0.0714469, 0.0785981, 0.0917979, 0.103141, 0.124002, 0.143584, 0.247282, 0.507515", \
          "0.0887113, 0.092933, 0.0968063, 0.104292, 0.110896, 0.123193, 0.133844, 0.153295, 0.169908, 0.199929, 0.22546, 0.312369, 0.527266", \
          "0.127792, 0.133511, 0.138739, 0.148705, 0.157439, 0.173493, 0.187242, 0.212096, 0.233128, 0.271051, 0.303127, 0.409487, 0.593814", \
          "0.163313, 0.170418, 0.176867, 0.189141, 0.199817, 0.219334, 0.23582, 0.265351, 0.290227, 0.33472, 0.372225, 0.49602, 0.685055" \
          );
        }
      }
    }
  }
}
