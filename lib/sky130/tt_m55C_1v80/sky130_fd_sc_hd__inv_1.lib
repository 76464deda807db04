/* grazespan_sky130_fd_sc_hd__inv_1_tt_m55C_1v80: written by `graze liberty sky130 tt_m55C_1v80 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_m55C_1v80") {
  /* model extrapolation: tt_m55C_1v80 lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.8;
  operating_conditions ("tt_m55C_1v80") {
    process : 1;
    temperature : -55;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_m55C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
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
      capacitance : 0.00238192;
      rise_capacitance : 0.00238223;
      fall_capacitance : 0.00238162;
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
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0218204, 0.0240792, 0.0262974, 0.0310666, 0.0357477, 0.0458483, 0.0558356, 0.0775393, 0.0991525, 0.146378, 0.193549, 0.296757, 0.399863, 0.851299", \
          "0.0241708, 0.0264224, 0.028646, 0.0334517, 0.038179, 0.0483816, 0.0584513, 0.0802764, 0.101965, 0.149283, 0.196501, 0.299758, 0.402886, 0.854364", \
          "0.0306304, 0.0328265, 0.0350079, 0.0397502, 0.0444495, 0.0546529, 0.0647614, 0.0866907, 0.108471, 0.155925, 0.203229, 0.30658, 0.409762, 0.861324", \
          "0.0461219, 0.0484875, 0.0506008, 0.0552272, 0.0598366, 0.069914, 0.0799499, 0.101837, 0.123639, 0.171193, 0.218589, 0.322085, 0.425347, 0.877068", \
          "0.0735001, 0.0772886, 0.0807894, 0.0877025, 0.0938394, 0.105531, 0.115628, 0.137311, 0.158999, 0.206461, 0.253854, 0.35743, 0.460785, 0.912728", \
          "0.119488, 0.125718, 0.131445, 0.142686, 0.152581, 0.171188, 0.187, 0.215907, 0.240111, 0.287437, 0.334651, 0.438055, 0.541363, 0.993399", \
          "0.196291, 0.206682, 0.216242, 0.234926, 0.251311, 0.28193, 0.307726, 0.354303, 0.392651, 0.460998, 0.51708, 0.621899, 0.724909, 1.17646", \
          "0.265294, 0.279371, 0.292318, 0.317686, 0.339945, 0.381468, 0.416402, 0.479207, 0.530641, 0.62156, 0.695335, 0.825797, 0.93315, 1.38398", \
          "0.325373, 0.342504, 0.358307, 0.389303, 0.416549, 0.467472, 0.510307, 0.587256, 0.650114, 0.760818, 0.850198, 1.0071, 1.13436, 1.59199" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0185602, 0.0214656, 0.0243693, 0.0307415, 0.037102, 0.0510343, 0.0649558, 0.0954165, 0.125876, 0.192588, 0.259294, 0.40532, 0.55124, 1.19027", \
          "0.0185609, 0.0214628, 0.024372, 0.0307374, 0.0371032, 0.0510344, 0.0649566, 0.0954179, 0.125878, 0.192588, 0.259289, 0.405328, 0.551264, 1.19028", \
          "0.0185633, 0.0214681, 0.0243746, 0.0307441, 0.0371012, 0.0510375, 0.0649549, 0.0954191, 0.125876, 0.192585, 0.259292, 0.405318, 0.551251, 1.19033", \
          "0.0222869, 0.0245008, 0.02683, 0.0322427, 0.0379341, 0.0510888, 0.0649582, 0.0954152, 0.125882, 0.192585, 0.259289, 0.405329, 0.551262, 1.19032", \
          "0.0355849, 0.0380618, 0.0403878, 0.0450869, 0.0491312, 0.0592251, 0.0704611, 0.0973837, 0.126259, 0.192593, 0.259297, 0.405337, 0.551274, 1.1903", \
          "0.0598926, 0.0634363, 0.0667333, 0.0732878, 0.0791955, 0.0906784, 0.100885, 0.121207, 0.143914, 0.200216, 0.261699, 0.405343, 0.551254, 1.19031", \
          "0.103838, 0.109492, 0.114669, 0.124781, 0.133721, 0.150613, 0.165117, 0.192266, 0.215705, 0.260521, 0.307791, 0.427335, 0.559465, 1.19038", \
          "0.144718, 0.152445, 0.159477, 0.173179, 0.185134, 0.207373, 0.226227, 0.260725, 0.289847, 0.343784, 0.390423, 0.4897, 0.604286, 1.19196", \
          "0.180479, 0.190051, 0.198822, 0.215733, 0.230471, 0.257722, 0.280529, 0.321811, 0.356216, 0.418826, 0.471892, 0.571572, 0.671704, 1.21342" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.011388, 0.0123474, 0.0132935, 0.0153358, 0.0173462, 0.0217126, 0.0260471, 0.0354965, 0.044924, 0.0655508, 0.086161, 0.131271, 0.176352, 0.373722", \
          "0.0137032, 0.0146861, 0.0156513, 0.0177314, 0.0197724, 0.0241777, 0.0285348, 0.0380079, 0.0474528, 0.0681007, 0.0887226, 0.133844, 0.178918, 0.376319", \
          "0.0190046, 0.0201626, 0.0212374, 0.0233321, 0.0253887, 0.0298307, 0.0342172, 0.0437365, 0.0531974, 0.073874, 0.0945142, 0.139655, 0.184743, 0.382133", \
          "0.0269909, 0.0287957, 0.0304718, 0.0337993, 0.0367647, 0.042417, 0.0472868, 0.0568329, 0.0662993, 0.0869796, 0.107624, 0.152794, 0.197891, 0.395319", \
          "0.0380176, 0.0408455, 0.0434688, 0.0486667, 0.0532953, 0.0621043, 0.069678, 0.0836408, 0.0953871, 0.116991, 0.137565, 0.182629, 0.227702, 0.425111", \
          "0.0515672, 0.0561037, 0.0602977, 0.0685619, 0.075885, 0.0897452, 0.1016, 0.123363, 0.141576, 0.174487, 0.201754, 0.250807, 0.295642, 0.49261", \
          "0.0627504, 0.0702815, 0.0771897, 0.0907421, 0.102657, 0.125017, 0.143962, 0.178455, 0.20707, 0.258421, 0.300668, 0.376041, 0.437895, 0.64652", \
          "0.0620869, 0.0723848, 0.0818635, 0.100325, 0.116499, 0.146696, 0.172145, 0.218144, 0.256055, 0.323678, 0.378995, 0.477231, 0.557484, 0.817472", \
          "0.054235, 0.067014, 0.078688, 0.101507, 0.121472, 0.158573, 0.18975, 0.245836, 0.291863, 0.37357, 0.440093, 0.557796, 0.653643, 0.9627" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.00741431, 0.00857673, 0.00973581, 0.0122866, 0.0148404, 0.0204262, 0.0259977, 0.0382144, 0.0504335, 0.0771824, 0.103933, 0.162474, 0.220997, 0.477258", \
          "0.00741457, 0.00857794, 0.00973603, 0.0122926, 0.0148409, 0.0204255, 0.0260091, 0.0382086, 0.0504354, 0.0771795, 0.103916, 0.162492, 0.220978, 0.477244", \
          "0.00919524, 0.0100511, 0.0109682, 0.0131011, 0.0153468, 0.0205523, 0.0260135, 0.0382162, 0.0504296, 0.077186, 0.10393, 0.16246, 0.221005, 0.477261", \
          "0.0148979, 0.0160541, 0.0171294, 0.0193059, 0.021263, 0.0251571, 0.0294492, 0.0398205, 0.0510483, 0.0771865, 0.103931, 0.16248, 0.220971, 0.477297", \
          "0.0249147, 0.026615, 0.0282098, 0.0313797, 0.034225, 0.0397293, 0.0445423, 0.0535992, 0.0619897, 0.0832386, 0.106744, 0.162624, 0.221003, 0.47719", \
          "0.0430482, 0.0456088, 0.0479871, 0.0527171, 0.0569483, 0.0650497, 0.0720996, 0.0852611, 0.0964978, 0.117286, 0.135248, 0.179618, 0.229821, 0.477352", \
          "0.0769628, 0.0809011, 0.0845197, 0.0916481, 0.0979772, 0.110053, 0.120506, 0.139962, 0.156499, 0.18688, 0.212511, 0.259403, 0.298889, 0.500729", \
          "0.11047, 0.115678, 0.120439, 0.129753, 0.137922, 0.153385, 0.1667, 0.191346, 0.212244, 0.250673, 0.282939, 0.341845, 0.391184, 0.57055", \
          "0.141143, 0.147525, 0.153312, 0.164588, 0.174426, 0.192929, 0.208657, 0.237654, 0.262153, 0.307036, 0.344826, 0.413523, 0.471099, 0.663658" \
          );
        }
      }
    }
  }
}
