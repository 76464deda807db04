/* grazespan_sky130_fd_sc_hd__inv_1_tt_m40C_1v80: written by `graze liberty sky130 tt_m40C_1v80 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_m40C_1v80") {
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
      capacitance : 0.0023948;
      rise_capacitance : 0.00239512;
      fall_capacitance : 0.00239447;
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
          "0.0215503, 0.0237728, 0.0259522, 0.0306397, 0.0352373, 0.0451609, 0.0549727, 0.0762932, 0.0975266, 0.143924, 0.190269, 0.291664, 0.392961, 0.83647", \
          "0.023839, 0.0260564, 0.0282455, 0.0329718, 0.0376204, 0.0476477, 0.0575412, 0.0789795, 0.100289, 0.146776, 0.193163, 0.294613, 0.395929, 0.839491", \
          "0.0301562, 0.0323148, 0.0344626, 0.0391303, 0.0437524, 0.0537876, 0.0637243, 0.0852736, 0.106671, 0.153292, 0.199763, 0.301305, 0.402672, 0.846315", \
          "0.0451943, 0.0476159, 0.0497456, 0.0542904, 0.0588244, 0.0687292, 0.078598, 0.10011, 0.121537, 0.168262, 0.214828, 0.316502, 0.41796, 0.86175", \
          "0.0711238, 0.0749517, 0.0784876, 0.0854711, 0.0916677, 0.103457, 0.113567, 0.134879, 0.156192, 0.202827, 0.249394, 0.351163, 0.452699, 0.89671", \
          "0.113677, 0.119963, 0.125749, 0.137108, 0.147106, 0.16591, 0.181883, 0.211062, 0.235447, 0.282219, 0.328609, 0.430195, 0.531698, 0.975807", \
          "0.182853, 0.193243, 0.202812, 0.221585, 0.238079, 0.268958, 0.295022, 0.342084, 0.380828, 0.449826, 0.506365, 0.610464, 0.711662, 1.15529", \
          "0.243988, 0.257852, 0.270672, 0.29589, 0.318111, 0.359779, 0.394944, 0.45832, 0.510281, 0.602123, 0.676642, 0.808229, 0.915865, 1.35876", \
          "0.296978, 0.313631, 0.329048, 0.359543, 0.386521, 0.437275, 0.480193, 0.557618, 0.621038, 0.73285, 0.82316, 0.981589, 1.10991, 1.56279" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0183782, 0.0212441, 0.0241034, 0.0303831, 0.0366512, 0.0503828, 0.064102, 0.0941225, 0.124141, 0.189883, 0.255626, 0.399538, 0.543336, 1.1731", \
          "0.0183827, 0.0212392, 0.0241038, 0.0303861, 0.036651, 0.050384, 0.0641036, 0.0941191, 0.124141, 0.189882, 0.255615, 0.399531, 0.54333, 1.17311", \
          "0.0183855, 0.0212473, 0.0241093, 0.0303876, 0.0366542, 0.0503857, 0.0641029, 0.0941257, 0.124139, 0.18988, 0.255616, 0.399534, 0.543348, 1.17316", \
          "0.0225245, 0.0246608, 0.0269136, 0.0321578, 0.0377026, 0.0505402, 0.0641068, 0.0941242, 0.124141, 0.189887, 0.255618, 0.399539, 0.543339, 1.17313", \
          "0.0361726, 0.0386577, 0.0409772, 0.045731, 0.0497393, 0.0594518, 0.0703363, 0.0965521, 0.124728, 0.189894, 0.255633, 0.399543, 0.543363, 1.17315", \
          "0.0608047, 0.0644042, 0.0677295, 0.0743842, 0.0803264, 0.0918774, 0.102119, 0.122152, 0.144116, 0.198805, 0.258801, 0.399567, 0.543376, 1.17317", \
          "0.10437, 0.110245, 0.115614, 0.126071, 0.135262, 0.152519, 0.167294, 0.194745, 0.218351, 0.263071, 0.308733, 0.424787, 0.553623, 1.17322", \
          "0.143811, 0.151953, 0.159345, 0.173693, 0.186153, 0.209239, 0.228642, 0.263927, 0.293506, 0.347948, 0.394798, 0.491709, 0.602726, 1.17612", \
          "0.177841, 0.187827, 0.197045, 0.214858, 0.230298, 0.258852, 0.282614, 0.325199, 0.36042, 0.424013, 0.477556, 0.577762, 0.674746, 1.20151" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0116545, 0.0126409, 0.0136113, 0.0157035, 0.0177636, 0.0222408, 0.0266824, 0.0363654, 0.0460246, 0.0671539, 0.0882726, 0.134485, 0.180662, 0.382864", \
          "0.0139365, 0.0149448, 0.0159348, 0.0180676, 0.0201627, 0.0246799, 0.0291449, 0.0388531, 0.0485306, 0.0696826, 0.0908118, 0.137034, 0.183219, 0.385416", \
          "0.0192113, 0.020388, 0.0214677, 0.023612, 0.0257212, 0.0302773, 0.0347772, 0.0445327, 0.0542331, 0.075411, 0.0965537, 0.1428, 0.18899, 0.391202", \
          "0.02714, 0.0289745, 0.0306795, 0.0340583, 0.0370707, 0.0428086, 0.0477619, 0.0575273, 0.0672326, 0.0884223, 0.109581, 0.155839, 0.202044, 0.404301", \
          "0.0378784, 0.0407545, 0.0434243, 0.0487136, 0.0534208, 0.0623847, 0.0700854, 0.0842798, 0.0962095, 0.118218, 0.139307, 0.185489, 0.23165, 0.433871", \
          "0.0505265, 0.0551434, 0.0594056, 0.0678222, 0.075278, 0.089395, 0.101471, 0.123631, 0.142165, 0.175621, 0.203315, 0.253192, 0.299151, 0.500891", \
          "0.0595931, 0.0671692, 0.0741551, 0.0878809, 0.0999671, 0.122699, 0.142001, 0.177123, 0.206295, 0.258584, 0.301573, 0.378235, 0.441109, 0.65381", \
          "0.0568983, 0.0671607, 0.0766112, 0.0951365, 0.111443, 0.141974, 0.167803, 0.214586, 0.253229, 0.322123, 0.378467, 0.478463, 0.560112, 0.824301", \
          "0.047523, 0.060056, 0.071608, 0.094266, 0.114203, 0.151504, 0.18302, 0.239913, 0.286759, 0.36995, 0.437747, 0.557634, 0.655196, 0.969456" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.00762552, 0.00881826, 0.0100135, 0.0126353, 0.015245, 0.0209856, 0.0267051, 0.0392361, 0.0517894, 0.0792399, 0.106711, 0.166823, 0.226903, 0.489984", \
          "0.00762708, 0.00881901, 0.0100162, 0.0126341, 0.015252, 0.0209817, 0.0267154, 0.0392526, 0.0517919, 0.0792522, 0.106709, 0.166827, 0.226895, 0.490003", \
          "0.0093487, 0.0102472, 0.0111923, 0.0133903, 0.0157198, 0.021075, 0.0267197, 0.0392407, 0.0517752, 0.0792527, 0.106709, 0.166803, 0.226871, 0.490008", \
          "0.0151869, 0.0163481, 0.0174442, 0.0196475, 0.0216407, 0.0256384, 0.0300607, 0.0407917, 0.0523396, 0.0792515, 0.106693, 0.166815, 0.226918, 0.489968", \
          "0.0254468, 0.0271724, 0.0287865, 0.0319929, 0.0348837, 0.0404638, 0.0453422, 0.0545316, 0.0632164, 0.0851136, 0.109412, 0.166938, 0.226928, 0.489982", \
          "0.0439745, 0.0465909, 0.0490227, 0.0538386, 0.0581383, 0.0663566, 0.0735067, 0.0868607, 0.098269, 0.119365, 0.137735, 0.183568, 0.235203, 0.489978", \
          "0.0780752, 0.0821844, 0.0859521, 0.0933222, 0.0998768, 0.112259, 0.122935, 0.142741, 0.159534, 0.190395, 0.216336, 0.263953, 0.304189, 0.512588", \
          "0.111151, 0.116623, 0.121632, 0.131419, 0.139976, 0.156049, 0.169826, 0.195138, 0.216494, 0.255534, 0.288298, 0.348035, 0.398098, 0.582186", \
          "0.141092, 0.147773, 0.153887, 0.165835, 0.176211, 0.195621, 0.212035, 0.242051, 0.267239, 0.313113, 0.351493, 0.421317, 0.479625, 0.67525" \
          );
        }
      }
    }
  }
}
