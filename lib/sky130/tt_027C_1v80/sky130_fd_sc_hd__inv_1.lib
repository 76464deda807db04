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
    index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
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
      capacitance : 0.00242462;
      rise_capacitance : 0.00242472;
      fall_capacitance : 0.00242452;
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
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0232862, 0.0256089, 0.0278904, 0.0326703, 0.0373604, 0.0472462, 0.0570169, 0.077783, 0.0984435, 0.142601, 0.186696, 0.280999, 0.375344, 0.577212, 0.779038", \
          "0.025311, 0.0276348, 0.0299266, 0.0347575, 0.0395107, 0.0495142, 0.0593786, 0.0802812, 0.101027, 0.145286, 0.189441, 0.283801, 0.378169, 0.580062, 0.781917", \
          "0.0312241, 0.0334805, 0.0357238, 0.0404912, 0.0452179, 0.0552361, 0.0651569, 0.0861815, 0.107034, 0.151444, 0.195689, 0.290163, 0.384583, 0.586553, 0.788418", \
          "0.045684, 0.048163, 0.0503251, 0.054942, 0.0595621, 0.0694309, 0.0792722, 0.100259, 0.121143, 0.165669, 0.210021, 0.304644, 0.399179, 0.601251, 0.80319", \
          "0.0701821, 0.0740572, 0.0776595, 0.0846556, 0.0909231, 0.102679, 0.112819, 0.133546, 0.154288, 0.1987, 0.24305, 0.337763, 0.432393, 0.634614, 0.83664", \
          "0.109626, 0.115804, 0.121546, 0.132676, 0.142605, 0.161104, 0.177023, 0.20581, 0.23008, 0.274973, 0.319083, 0.41355, 0.5081, 0.710343, 0.912444", \
          "0.144484, 0.152536, 0.160046, 0.174677, 0.187769, 0.212206, 0.233224, 0.2711, 0.302832, 0.359099, 0.405954, 0.500074, 0.594409, 0.796426, 0.998437", \
          "0.174866, 0.184363, 0.193253, 0.210648, 0.226291, 0.255599, 0.280898, 0.326504, 0.364659, 0.432052, 0.487814, 0.586991, 0.6811, 0.882831, 1.08472", \
          "0.235731, 0.247676, 0.258916, 0.281029, 0.301096, 0.33904, 0.372071, 0.432047, 0.482374, 0.571193, 0.644318, 0.771999, 0.87725, 1.0789, 1.28037", \
          "0.29103, 0.304814, 0.317829, 0.343519, 0.366958, 0.411543, 0.450626, 0.522123, 0.582496, 0.689338, 0.777318, 0.930491, 1.05603, 1.27573, 1.47677" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.020171, 0.0231573, 0.0261496, 0.0325446, 0.038944, 0.0526372, 0.0663228, 0.0956485, 0.124954, 0.187754, 0.250535, 0.384931, 0.519422, 0.807205, 1.09498", \
          "0.0201662, 0.0231599, 0.0261456, 0.0325431, 0.0389407, 0.0526324, 0.0663296, 0.0956488, 0.124948, 0.187751, 0.250551, 0.384929, 0.51939, 0.807239, 1.095", \
          "0.0201736, 0.0231628, 0.0261454, 0.0325468, 0.0389457, 0.0526396, 0.0663307, 0.0956471, 0.124957, 0.187755, 0.250553, 0.384931, 0.519404, 0.807233, 1.09501", \
          "0.0244783, 0.0267185, 0.0290651, 0.0344152, 0.0400615, 0.0528189, 0.0663334, 0.0956535, 0.124951, 0.187757, 0.250551, 0.384935, 0.51939, 0.807226, 1.09498", \
          "0.0389068, 0.0414955, 0.0439425, 0.0487941, 0.0528332, 0.0624929, 0.073263, 0.0986136, 0.125852, 0.187759, 0.250561, 0.384938, 0.519395, 0.807202, 1.09503", \
          "0.0634166, 0.0673154, 0.0709366, 0.0779765, 0.0842682, 0.096155, 0.10668, 0.126488, 0.147596, 0.198933, 0.255278, 0.384933, 0.519442, 0.807265, 1.09504", \
          "0.0849793, 0.0902556, 0.0951236, 0.104471, 0.11276, 0.128099, 0.141339, 0.165631, 0.186713, 0.229593, 0.278319, 0.395033, 0.521559, 0.807227, 1.09507", \
          "0.10305, 0.109485, 0.115416, 0.126876, 0.136992, 0.1556, 0.171481, 0.200086, 0.224414, 0.269077, 0.311842, 0.417367, 0.534974, 0.808119, 1.09507", \
          "0.137468, 0.145852, 0.153676, 0.168921, 0.182487, 0.20765, 0.228995, 0.266945, 0.298396, 0.354284, 0.401648, 0.492461, 0.593013, 0.837059, 1.10366", \
          "0.167457, 0.17724, 0.186418, 0.204467, 0.220829, 0.251286, 0.277389, 0.323752, 0.361955, 0.428667, 0.484, 0.583576, 0.673343, 0.892632, 1.1393" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0120751, 0.0130607, 0.014031, 0.0160749, 0.0180984, 0.0223808, 0.0266333, 0.0357004, 0.0447461, 0.0640976, 0.0834381, 0.124808, 0.166199, 0.254785, 0.343362", \
          "0.0141742, 0.0151794, 0.016171, 0.0182536, 0.0203033, 0.0246253, 0.0289059, 0.0380063, 0.0470658, 0.0664396, 0.0857893, 0.12717, 0.168565, 0.25715, 0.345741", \
          "0.0190084, 0.020192, 0.0212929, 0.023388, 0.0254508, 0.0298094, 0.034117, 0.0432618, 0.0523468, 0.0717474, 0.091114, 0.132508, 0.173923, 0.262526, 0.351113", \
          "0.0255431, 0.027404, 0.0291327, 0.0325005, 0.0355229, 0.0411821, 0.046091, 0.0553402, 0.0644298, 0.0838433, 0.10322, 0.144641, 0.186048, 0.274649, 0.363247", \
          "0.0325813, 0.035501, 0.0382196, 0.0435125, 0.0482556, 0.0571313, 0.0648118, 0.0787516, 0.0905243, 0.111596, 0.130906, 0.172203, 0.213585, 0.302189, 0.390749", \
          "0.0364657, 0.0410679, 0.0453557, 0.0536857, 0.0611506, 0.0751094, 0.0871704, 0.109004, 0.127374, 0.160029, 0.187181, 0.2351, 0.276544, 0.3648, 0.453181", \
          "0.0334567, 0.0394902, 0.0451101, 0.0560493, 0.0658468, 0.0841817, 0.100008, 0.12865, 0.152727, 0.195403, 0.230786, 0.292947, 0.344355, 0.436204, 0.524318", \
          "0.0268059, 0.0340207, 0.0407445, 0.0538329, 0.0655674, 0.0875404, 0.106519, 0.140878, 0.169734, 0.220873, 0.263202, 0.337413, 0.398584, 0.505822, 0.595857", \
          "0.0049122, 0.0142791, 0.0230064, 0.0400495, 0.0553616, 0.0840765, 0.108931, 0.153961, 0.191824, 0.258904, 0.314345, 0.411325, 0.491032, 0.630163, 0.744584", \
          "-0.022268, -0.011145, -0.000802, 0.01947, 0.037687, 0.071919, 0.101591, 0.155478, 0.200834, 0.281259, 0.347762, 0.463951, 0.559293, 0.725364, 0.861597" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.00812748, 0.00933424, 0.010549, 0.0131356, 0.0157288, 0.0212763, 0.0268085, 0.0386863, 0.0505814, 0.0760052, 0.101479, 0.155973, 0.210485, 0.327132, 0.443789", \
          "0.00812283, 0.0093371, 0.0105469, 0.0131308, 0.0157267, 0.021271, 0.0268273, 0.0387046, 0.0505707, 0.0760155, 0.101481, 0.155969, 0.210423, 0.327123, 0.443742", \
          "0.0100065, 0.0109059, 0.0118603, 0.014021, 0.0162985, 0.0214328, 0.026831, 0.0387112, 0.0505914, 0.0760423, 0.101501, 0.155928, 0.210467, 0.32712, 0.443763", \
          "0.0162406, 0.0174453, 0.0185575, 0.0207689, 0.0228014, 0.026661, 0.0308554, 0.0407822, 0.0515193, 0.0760203, 0.101508, 0.155949, 0.21048, 0.327094, 0.443816", \
          "0.0272252, 0.0289992, 0.0306605, 0.0338701, 0.036791, 0.0423059, 0.0471926, 0.0562752, 0.0643669, 0.083956, 0.105785, 0.156546, 0.210505, 0.327104, 0.44385", \
          "0.0465043, 0.049265, 0.0518126, 0.0567711, 0.0611963, 0.0694567, 0.0766534, 0.0898247, 0.101114, 0.121739, 0.139362, 0.178888, 0.22381, 0.329901, 0.443896", \
          "0.0645278, 0.0681429, 0.0715006, 0.0779729, 0.0837338, 0.0944743, 0.103726, 0.120585, 0.134887, 0.160741, 0.182666, 0.222504, 0.25969, 0.352008, 0.45482", \
          "0.0805954, 0.0849349, 0.0889543, 0.0966835, 0.103584, 0.116428, 0.12748, 0.147473, 0.164391, 0.194711, 0.220287, 0.266342, 0.305418, 0.386836, 0.480095", \
          "0.113098, 0.118722, 0.123962, 0.134131, 0.143112, 0.159953, 0.174376, 0.200399, 0.222338, 0.261319, 0.293874, 0.351864, 0.400669, 0.48852, 0.566599", \
          "0.142584, 0.149305, 0.155541, 0.167647, 0.178424, 0.198543, 0.215795, 0.246973, 0.273116, 0.319546, 0.358113, 0.426369, 0.48335, 0.585363, 0.671415" \
          );
        }
      }
    }
  }
}
