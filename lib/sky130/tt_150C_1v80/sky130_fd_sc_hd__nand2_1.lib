/* grazespan_sky130_fd_sc_hd__nand2_1_tt_150C_1v80: written by `graze liberty sky130 tt_150C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_150C_1v80") {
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
      capacitance : 0.0025918;
      rise_capacitance : 0.00259233;
      fall_capacitance : 0.00259127;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00252727;
      rise_capacitance : 0.00254201;
      fall_capacitance : 0.00251253;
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
          "0.024552, 0.0285765, 0.0368641, 0.0540868, 0.0904088, 0.167709, 0.332843, 0.686092", \
          "0.0262536, 0.0303476, 0.0387949, 0.0562268, 0.0927319, 0.170157, 0.335364, 0.688647", \
          "0.0309394, 0.0349801, 0.0434479, 0.0610427, 0.0977928, 0.175423, 0.340757, 0.694094", \
          "0.0421342, 0.0467688, 0.0551201, 0.0725898, 0.109442, 0.187304, 0.352838, 0.706302", \
          "0.0580473, 0.0649889, 0.0777718, 0.0996559, 0.136842, 0.214624, 0.380299, 0.733895", \
          "0.0804765, 0.0905036, 0.109284, 0.142044, 0.195071, 0.277976, 0.443113, 0.796594", \
          "0.114298, 0.128365, 0.154846, 0.201828, 0.280271, 0.403095, 0.587889, 0.939806", \
          "0.167175, 0.186985, 0.224256, 0.29033, 0.401622, 0.581521, 0.858486, 1.26866" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0222, 0.0275716, 0.0390582, 0.0636532, 0.116276, 0.228909, 0.469879, 0.985547", \
          "0.0222019, 0.0275675, 0.0390585, 0.0636462, 0.116285, 0.228914, 0.469866, 0.985539", \
          "0.0222004, 0.0275659, 0.039062, 0.063655, 0.116279, 0.228915, 0.469879, 0.985539", \
          "0.0282505, 0.0321244, 0.0414579, 0.0639233, 0.116292, 0.228913, 0.46989, 0.985508", \
          "0.044014, 0.0491474, 0.0586309, 0.0757581, 0.120038, 0.228925, 0.469888, 0.98554", \
          "0.0675834, 0.0752665, 0.0894816, 0.113808, 0.153209, 0.242812, 0.469926, 0.985474", \
          "0.107335, 0.118025, 0.138426, 0.174544, 0.233582, 0.324629, 0.509984, 0.987072", \
          "0.179798, 0.19464, 0.222768, 0.27324, 0.359087, 0.495798, 0.701192, 1.09059" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0261892, 0.0301462, 0.038436, 0.0558649, 0.092818, 0.171619, 0.34005, 0.700381", \
          "0.0273812, 0.0314312, 0.0398669, 0.0574665, 0.0945621, 0.173448, 0.341928, 0.702291", \
          "0.030995, 0.0350871, 0.0436366, 0.0614254, 0.0987312, 0.177784, 0.346359, 0.706763", \
          "0.0398281, 0.0445635, 0.0532969, 0.071107, 0.108571, 0.187776, 0.356521, 0.71703", \
          "0.0509766, 0.0578569, 0.0707454, 0.0933275, 0.1318, 0.211009, 0.379702, 0.740314", \
          "0.0634654, 0.0732133, 0.0915884, 0.124155, 0.178429, 0.264959, 0.433194, 0.793282", \
          "0.0748836, 0.0886419, 0.11455, 0.160562, 0.23807, 0.362916, 0.556828, 0.915315", \
          "0.077289, 0.096655, 0.133153, 0.198, 0.307275, 0.484667, 0.764767, 1.19544" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0224042, 0.027582, 0.0386489, 0.0623094, 0.112942, 0.221256, 0.452995, 0.948924", \
          "0.0224072, 0.0275833, 0.0386474, 0.0623124, 0.112941, 0.221242, 0.452986, 0.948903", \
          "0.0223607, 0.0275631, 0.0386485, 0.0623136, 0.112943, 0.221245, 0.453, 0.948919", \
          "0.0277638, 0.031704, 0.0409107, 0.0626621, 0.112941, 0.221261, 0.453011, 0.948922", \
          "0.0403675, 0.045769, 0.0561356, 0.0745221, 0.117175, 0.221268, 0.452985, 0.948899", \
          "0.0625027, 0.0696404, 0.0832026, 0.107711, 0.15047, 0.237026, 0.453455, 0.948873", \
          "0.1037, 0.113508, 0.131868, 0.164631, 0.221121, 0.316596, 0.49825, 0.952136", \
          "0.180816, 0.194827, 0.220926, 0.266647, 0.343258, 0.47039, 0.680989, 1.0666" \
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
          "0.0320963, 0.0359746, 0.0441282, 0.0612922, 0.0976303, 0.174991, 0.340184, 0.693463", \
          "0.0339474, 0.0378658, 0.0460879, 0.0633329, 0.0997389, 0.177143, 0.342357, 0.695662", \
          "0.0387382, 0.0426983, 0.0509889, 0.0683372, 0.104867, 0.182364, 0.347641, 0.700971", \
          "0.0507395, 0.0546265, 0.0628667, 0.080216, 0.116815, 0.194418, 0.359786, 0.713155", \
          "0.0722512, 0.0779136, 0.0887493, 0.10825, 0.144613, 0.222103, 0.387464, 0.74085", \
          "0.102588, 0.110863, 0.126903, 0.156065, 0.205298, 0.285901, 0.45069, 0.803801", \
          "0.148294, 0.159827, 0.182395, 0.224309, 0.297123, 0.414732, 0.596022, 0.947501", \
          "0.222948, 0.238866, 0.26996, 0.32791, 0.430204, 0.601608, 0.871603, 1.27703" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0298427, 0.0352151, 0.0467223, 0.0713524, 0.124082, 0.236874, 0.478052, 0.993927", \
          "0.0298453, 0.0352178, 0.0467188, 0.0713557, 0.124091, 0.236873, 0.478034, 0.993884", \
          "0.02984, 0.0352189, 0.0467255, 0.0713558, 0.12409, 0.23688, 0.478056, 0.993933", \
          "0.0330017, 0.0375846, 0.0478885, 0.0713704, 0.124082, 0.236861, 0.47805, 0.993888", \
          "0.0487522, 0.0534821, 0.0620769, 0.0808968, 0.126942, 0.236888, 0.478041, 0.993953", \
          "0.0742467, 0.081362, 0.094739, 0.118066, 0.15748, 0.249448, 0.478054, 0.993921", \
          "0.113875, 0.124415, 0.144452, 0.179915, 0.237967, 0.328284, 0.516415, 0.995257", \
          "0.180876, 0.195864, 0.224416, 0.275649, 0.362262, 0.499267, 0.704558, 1.09688" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0305639, 0.0344629, 0.0426743, 0.0600304, 0.0969313, 0.175702, 0.34412, 0.704443", \
          "0.0322611, 0.0362437, 0.0445822, 0.0620739, 0.0990859, 0.177923, 0.346382, 0.706735", \
          "0.0358244, 0.0398834, 0.0483621, 0.0660543, 0.103259, 0.182236, 0.350762, 0.711155", \
          "0.0428824, 0.04735, 0.0560473, 0.0738893, 0.111324, 0.190532, 0.359218, 0.719701", \
          "0.0528078, 0.058556, 0.0696319, 0.0904069, 0.129211, 0.208724, 0.377685, 0.738341", \
          "0.0632729, 0.0716824, 0.0874888, 0.115528, 0.163884, 0.249774, 0.419218, 0.780203", \
          "0.0691825, 0.0815657, 0.104767, 0.145541, 0.213305, 0.323625, 0.512247, 0.8747", \
          "0.061879, 0.079507, 0.112703, 0.171389, 0.269152, 0.42527, 0.671902, 1.08389" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.022406, 0.02758, 0.0386491, 0.0623132, 0.112941, 0.221261, 0.453002, 0.948922", \
          "0.0224132, 0.0275827, 0.0386475, 0.0623068, 0.11294, 0.221248, 0.453011, 0.948861", \
          "0.0224447, 0.0275988, 0.0386462, 0.0623083, 0.112941, 0.221251, 0.452979, 0.94893", \
          "0.0251675, 0.0297202, 0.0398971, 0.0625617, 0.112947, 0.221266, 0.452977, 0.948918", \
          "0.0350832, 0.0397671, 0.0495295, 0.0695461, 0.115768, 0.221295, 0.453002, 0.948937", \
          "0.0556307, 0.0610497, 0.0719366, 0.0935705, 0.136919, 0.231512, 0.453926, 0.948926", \
          "0.0963712, 0.103068, 0.116398, 0.142075, 0.190587, 0.284252, 0.482292, 0.952866", \
          "0.16958, 0.179102, 0.197801, 0.232453, 0.293902, 0.40285, 0.606194, 1.02527" \
          );
        }
      }
    }
  }
}
