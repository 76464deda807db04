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
    index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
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
      capacitance : 0.00245096;
      rise_capacitance : 0.00245165;
      fall_capacitance : 0.00245027;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00237717;
      rise_capacitance : 0.00239619;
      fall_capacitance : 0.00235814;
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
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0349702, 0.0406429, 0.0526509, 0.0782269, 0.133296, 0.25235, 0.510528, 1.07067", \
          "0.0373459, 0.043164, 0.0553806, 0.0811745, 0.13641, 0.255565, 0.513791, 1.07397", \
          "0.0431603, 0.0490637, 0.0614871, 0.0875621, 0.143065, 0.262404, 0.52074, 1.08097", \
          "0.0576295, 0.0634409, 0.0758589, 0.102163, 0.158008, 0.277655, 0.536199, 1.09653", \
          "0.088578, 0.09622, 0.110069, 0.136176, 0.192197, 0.312209, 0.571077, 1.13163", \
          "0.137047, 0.149749, 0.17272, 0.210779, 0.270733, 0.39081, 0.650004, 1.21082", \
          "0.209864, 0.23113, 0.269597, 0.333065, 0.42976, 0.57009, 0.829182, 1.39019", \
          "0.316911, 0.351373, 0.414513, 0.519983, 0.681352, 0.912648, 1.23566, 1.79661" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0312656, 0.0388822, 0.0554172, 0.0912701, 0.16914, 0.337985, 0.704458, 1.49968", \
          "0.0312648, 0.0388789, 0.0554148, 0.0912722, 0.169134, 0.33799, 0.704456, 1.49971", \
          "0.0312682, 0.0388845, 0.055414, 0.0912746, 0.169133, 0.337978, 0.704461, 1.49968", \
          "0.0320836, 0.0390692, 0.0554213, 0.0912715, 0.169136, 0.337994, 0.704449, 1.49966", \
          "0.0460623, 0.050665, 0.0625783, 0.0932425, 0.16915, 0.337993, 0.704471, 1.49969", \
          "0.0773095, 0.0844856, 0.0978633, 0.121265, 0.180584, 0.338071, 0.704462, 1.49973", \
          "0.132506, 0.14417, 0.165092, 0.199939, 0.256096, 0.375132, 0.706321, 1.49971", \
          "0.224082, 0.244304, 0.280325, 0.338254, 0.425268, 0.555378, 0.804968, 1.50808" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0368838, 0.0425513, 0.0546662, 0.0806371, 0.13672, 0.258097, 0.521395, 1.09272", \
          "0.0385327, 0.04432, 0.0566045, 0.0827391, 0.138939, 0.260383, 0.523714, 1.09505", \
          "0.0430455, 0.0489645, 0.0614656, 0.0878529, 0.144276, 0.265865, 0.529268, 1.10064", \
          "0.0546823, 0.06062, 0.0732567, 0.0999461, 0.15669, 0.278481, 0.54204, 1.1135", \
          "0.0781572, 0.0861824, 0.101169, 0.128267, 0.185264, 0.307411, 0.571069, 1.14266", \
          "0.111492, 0.12392, 0.146994, 0.186728, 0.251141, 0.37328, 0.637227, 1.20865", \
          "0.155363, 0.174929, 0.211096, 0.272907, 0.371734, 0.523246, 0.787565, 1.35901", \
          "0.205472, 0.236155, 0.292993, 0.390099, 0.544477, 0.777844, 1.12419, 1.70024" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0311135, 0.0384332, 0.0543076, 0.0886939, 0.163323, 0.325112, 0.676226, 1.43819", \
          "0.0311148, 0.0384339, 0.0543088, 0.0886944, 0.163324, 0.325112, 0.676222, 1.43819", \
          "0.0311099, 0.0384341, 0.0543068, 0.088697, 0.16332, 0.32511, 0.676239, 1.4382", \
          "0.0322045, 0.0388881, 0.0542666, 0.0886998, 0.163321, 0.325108, 0.676222, 1.43819", \
          "0.0452539, 0.0511533, 0.0627684, 0.091817, 0.163324, 0.325108, 0.676237, 1.43821", \
          "0.0711373, 0.0791221, 0.0943254, 0.122171, 0.178763, 0.32628, 0.676249, 1.43817", \
          "0.118686, 0.130452, 0.152145, 0.189977, 0.254253, 0.373075, 0.68264, 1.43822", \
          "0.201843, 0.220355, 0.254056, 0.310719, 0.401804, 0.547665, 0.803294, 1.45982" \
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
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0450463, 0.0506905, 0.0627415, 0.0884844, 0.143814, 0.263153, 0.52159, 1.08196", \
          "0.0475791, 0.0532468, 0.0653463, 0.0911475, 0.146518, 0.265884, 0.52433, 1.08471", \
          "0.0537748, 0.0595077, 0.0716999, 0.0975967, 0.15308, 0.272524, 0.531019, 1.09142", \
          "0.068498, 0.0742739, 0.0865605, 0.112621, 0.168259, 0.287856, 0.546445, 1.1069", \
          "0.102806, 0.108937, 0.121118, 0.1472, 0.202983, 0.322749, 0.581479, 1.14203", \
          "0.162343, 0.172363, 0.191408, 0.224876, 0.282133, 0.401941, 0.660798, 1.22142", \
          "0.254125, 0.270782, 0.302463, 0.357867, 0.446941, 0.581861, 0.840611, 1.40123", \
          "0.391224, 0.418575, 0.470866, 0.563008, 0.7113, 0.932164, 1.24794, 1.80831" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0399939, 0.0476329, 0.0642151, 0.100165, 0.178197, 0.347281, 0.714058, 1.50969", \
          "0.0399944, 0.0476351, 0.0642144, 0.100164, 0.178196, 0.34729, 0.714049, 1.50967", \
          "0.0399923, 0.0476365, 0.0642173, 0.100164, 0.178197, 0.347284, 0.71405, 1.50964", \
          "0.0399392, 0.0476195, 0.0642218, 0.10017, 0.178201, 0.347298, 0.714067, 1.50968", \
          "0.0482779, 0.0542706, 0.0681677, 0.10101, 0.178207, 0.347291, 0.714075, 1.50966", \
          "0.0788062, 0.0859082, 0.0992508, 0.124081, 0.187174, 0.34732, 0.714066, 1.5097", \
          "0.134158, 0.145337, 0.165855, 0.200746, 0.257246, 0.38103, 0.715537, 1.50971", \
          "0.228441, 0.24751, 0.282063, 0.338873, 0.425831, 0.556568, 0.810506, 1.51745" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0428613, 0.0484584, 0.0604959, 0.0863986, 0.142439, 0.263791, 0.527079, 1.09839", \
          "0.0451966, 0.0508778, 0.0630249, 0.0890452, 0.14517, 0.266575, 0.529883, 1.10121", \
          "0.0506326, 0.0564307, 0.0687544, 0.0949573, 0.151249, 0.272758, 0.536126, 1.10748", \
          "0.0619992, 0.0678589, 0.0803381, 0.106811, 0.163345, 0.285058, 0.54855, 1.11996", \
          "0.0842698, 0.0911472, 0.104957, 0.131922, 0.188827, 0.310875, 0.574631, 1.14621", \
          "0.120682, 0.130368, 0.148941, 0.183132, 0.245621, 0.368349, 0.632641, 1.20467", \
          "0.172509, 0.188231, 0.217555, 0.268394, 0.352652, 0.495559, 0.762977, 1.33584", \
          "0.233924, 0.260624, 0.309779, 0.393045, 0.524362, 0.724851, 1.04713, 1.6309" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0311152, 0.0384358, 0.0543087, 0.0886905, 0.163319, 0.325115, 0.676237, 1.43821", \
          "0.0311177, 0.0384336, 0.0543082, 0.0886912, 0.163323, 0.325105, 0.676224, 1.43819", \
          "0.0311186, 0.038439, 0.0543078, 0.0886967, 0.163324, 0.325113, 0.676213, 1.43821", \
          "0.0313707, 0.038532, 0.0543223, 0.0886995, 0.163327, 0.325119, 0.676233, 1.4382", \
          "0.038265, 0.0445838, 0.0584738, 0.0904247, 0.163341, 0.325124, 0.676226, 1.43817", \
          "0.0562103, 0.0633925, 0.0780832, 0.107946, 0.172611, 0.326338, 0.67623, 1.43823", \
          "0.0946483, 0.103809, 0.121662, 0.155392, 0.220432, 0.355404, 0.681905, 1.43825", \
          "0.170803, 0.18374, 0.208334, 0.25238, 0.329635, 0.471429, 0.758741, 1.45613" \
          );
        }
      }
    }
  }
}
