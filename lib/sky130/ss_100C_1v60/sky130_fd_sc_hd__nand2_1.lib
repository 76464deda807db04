/* grazespan_sky130_fd_sc_hd__nand2_1_ss_100C_1v60: written by `graze liberty sky130 ss_100C_1v60 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_ss_100C_1v60") {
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
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map ("VPWR", 1.6);
  voltage_map ("VPB", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__nand2";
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
      capacitance : 0.0024323;
      rise_capacitance : 0.00243319;
      fall_capacitance : 0.00243141;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00236022;
      rise_capacitance : 0.00237943;
      fall_capacitance : 0.00234102;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0385151, 0.0446689, 0.0575054, 0.0844673, 0.141649, 0.263598, 0.524263, 1.08191", \
          "0.0408616, 0.047179, 0.060255, 0.0874679, 0.144849, 0.266919, 0.527651, 1.08533", \
          "0.0467152, 0.0531204, 0.0664179, 0.0939506, 0.151656, 0.273951, 0.534816, 1.09255", \
          "0.0615152, 0.0678166, 0.0810967, 0.108865, 0.166944, 0.289619, 0.550738, 1.10862", \
          "0.0952362, 0.102772, 0.116321, 0.143849, 0.202094, 0.325171, 0.586696, 1.14486", \
          "0.151522, 0.163988, 0.186342, 0.223277, 0.28313, 0.40622, 0.668103, 1.22661", \
          "0.241797, 0.262719, 0.300166, 0.361568, 0.454858, 0.591485, 0.853133, 1.41185", \
          "0.386322, 0.420702, 0.482729, 0.585246, 0.740852, 0.963289, 1.27373, 1.83185" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0341931, 0.0423596, 0.0598393, 0.0972458, 0.177316, 0.34865, 0.715232, 1.49965", \
          "0.0341912, 0.0423567, 0.0598358, 0.097247, 0.177315, 0.348646, 0.715249, 1.49965", \
          "0.034194, 0.0423629, 0.0598401, 0.0972451, 0.177317, 0.348654, 0.715236, 1.49967", \
          "0.0344119, 0.0423635, 0.0598394, 0.0972504, 0.177318, 0.348641, 0.715238, 1.49967", \
          "0.0459893, 0.0514426, 0.0648966, 0.0981815, 0.177316, 0.34866, 0.715255, 1.49965", \
          "0.0774729, 0.0845874, 0.0977223, 0.12174, 0.185473, 0.348673, 0.715263, 1.49967", \
          "0.133276, 0.144545, 0.164667, 0.19835, 0.252681, 0.378118, 0.715819, 1.49972", \
          "0.227704, 0.24722, 0.281428, 0.336371, 0.419458, 0.544681, 0.799397, 1.50436" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0347785, 0.0399951, 0.0510082, 0.074329, 0.123983, 0.230038, 0.45684, 0.942097", \
          "0.0364914, 0.041812, 0.0529634, 0.0764185, 0.126171, 0.232282, 0.459111, 0.944383", \
          "0.0410295, 0.0464644, 0.0578009, 0.0814669, 0.131414, 0.23764, 0.464536, 0.949844", \
          "0.0525059, 0.0579614, 0.0694237, 0.0933506, 0.143552, 0.249957, 0.47698, 0.962352", \
          "0.0740962, 0.0818369, 0.096126, 0.121069, 0.171485, 0.278172, 0.505246, 0.990742", \
          "0.102887, 0.114948, 0.137071, 0.174835, 0.23547, 0.342416, 0.569711, 1.05497", \
          "0.136101, 0.155232, 0.190164, 0.249274, 0.342873, 0.485066, 0.716229, 1.20146", \
          "0.160441, 0.190868, 0.246416, 0.340156, 0.487433, 0.707891, 1.03149, 1.53391" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0297373, 0.0365204, 0.0510291, 0.0820503, 0.1484, 0.290354, 0.594058, 1.24393", \
          "0.0297376, 0.0365229, 0.0510343, 0.082047, 0.148408, 0.290362, 0.594063, 1.24392", \
          "0.0297251, 0.0365214, 0.0510329, 0.082054, 0.148409, 0.290363, 0.594065, 1.24392", \
          "0.0312603, 0.0373273, 0.0510495, 0.0820492, 0.148413, 0.290354, 0.594057, 1.24394", \
          "0.0446486, 0.050505, 0.061053, 0.0864755, 0.148577, 0.290357, 0.59406, 1.2439", \
          "0.0705878, 0.0782563, 0.0926633, 0.118756, 0.168154, 0.293581, 0.594052, 1.24397", \
          "0.11863, 0.129876, 0.150454, 0.186024, 0.24583, 0.350224, 0.607591, 1.244", \
          "0.203517, 0.221295, 0.253305, 0.306642, 0.391607, 0.526621, 0.75152, 1.28582" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0501249, 0.05621, 0.069044, 0.09613, 0.153539, 0.275748, 0.536653, 1.0945", \
          "0.0526702, 0.0587883, 0.0716856, 0.098837, 0.156299, 0.278543, 0.539465, 1.09732", \
          "0.0589847, 0.0651745, 0.078168, 0.105443, 0.163035, 0.285375, 0.546354, 1.10424", \
          "0.0741008, 0.0803339, 0.0934293, 0.120875, 0.178648, 0.301171, 0.562269, 1.12023", \
          "0.109906, 0.116027, 0.129053, 0.156516, 0.214442, 0.337162, 0.598445, 1.15652", \
          "0.177476, 0.187285, 0.205745, 0.238104, 0.296177, 0.418924, 0.680352, 1.23854", \
          "0.287219, 0.303479, 0.334126, 0.387434, 0.473032, 0.604905, 0.866156, 1.42436", \
          "0.463382, 0.49033, 0.541147, 0.630048, 0.77236, 0.984111, 1.28747, 1.84515" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0441655, 0.0523811, 0.0699378, 0.10747, 0.18774, 0.35936, 0.726293, 1.51109", \
          "0.0441662, 0.0523799, 0.0699384, 0.107472, 0.187741, 0.359361, 0.726275, 1.51113", \
          "0.0441701, 0.0523813, 0.0699364, 0.107476, 0.18774, 0.359368, 0.726292, 1.51111", \
          "0.044163, 0.0523842, 0.0699433, 0.107475, 0.187745, 0.35936, 0.726284, 1.51113", \
          "0.050044, 0.0568566, 0.0722538, 0.107654, 0.187757, 0.359367, 0.726285, 1.51114", \
          "0.0795966, 0.0865772, 0.0995591, 0.126159, 0.193709, 0.359378, 0.726318, 1.51114", \
          "0.135446, 0.146255, 0.16604, 0.199738, 0.254888, 0.385512, 0.726662, 1.51117", \
          "0.232621, 0.250867, 0.283659, 0.337616, 0.420597, 0.546359, 0.806297, 1.51536" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0405295, 0.0456895, 0.0566338, 0.0798955, 0.129512, 0.235548, 0.462335, 0.947596", \
          "0.0428853, 0.0481118, 0.0591495, 0.0825066, 0.132195, 0.238271, 0.465086, 0.950352", \
          "0.0482477, 0.053576, 0.0647587, 0.0882659, 0.138094, 0.244257, 0.471118, 0.956404", \
          "0.0592106, 0.0646044, 0.0759328, 0.0996714, 0.149692, 0.25603, 0.482997, 0.968336", \
          "0.0798237, 0.0863312, 0.0991993, 0.123829, 0.174199, 0.28084, 0.508051, 0.993538", \
          "0.112034, 0.121368, 0.139007, 0.170923, 0.228122, 0.33602, 0.563749, 1.04967", \
          "0.153743, 0.169016, 0.197202, 0.245568, 0.324445, 0.454987, 0.688729, 1.17555", \
          "0.191051, 0.217245, 0.264927, 0.344944, 0.469872, 0.657914, 0.951277, 1.45826" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0297394, 0.0365214, 0.051033, 0.0820528, 0.148406, 0.29036, 0.594063, 1.2439", \
          "0.0297396, 0.0365261, 0.0510343, 0.0820515, 0.148405, 0.290361, 0.594065, 1.24394", \
          "0.0297439, 0.0365261, 0.0510363, 0.0820549, 0.148402, 0.290363, 0.594062, 1.24394", \
          "0.0302241, 0.0367356, 0.0510714, 0.0820585, 0.148412, 0.290364, 0.594068, 1.24392", \
          "0.0375911, 0.0436317, 0.0560635, 0.0845041, 0.148579, 0.290367, 0.594075, 1.24395", \
          "0.0560163, 0.0627792, 0.0763749, 0.103592, 0.1602, 0.292979, 0.594062, 1.24396", \
          "0.0950345, 0.103766, 0.120494, 0.151707, 0.21059, 0.328076, 0.604311, 1.24397", \
          "0.172561, 0.184862, 0.208087, 0.249336, 0.320579, 0.448045, 0.696667, 1.27479" \
          );
        }
      }
    }
  }
}
