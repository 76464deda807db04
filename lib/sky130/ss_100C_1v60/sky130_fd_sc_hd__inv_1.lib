/* grazespan_sky130_fd_sc_hd__inv_1_ss_100C_1v60: written by `graze liberty sky130 ss_100C_1v60 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_ss_100C_1v60") {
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
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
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
      capacitance : 0.00240323;
      rise_capacitance : 0.00240374;
      fall_capacitance : 0.00240271;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0287123, 0.0341594, 0.045742, 0.0705898, 0.124464, 0.242114, 0.499395, 1.06244", \
          "0.0308758, 0.0364288, 0.048184, 0.0732317, 0.127258, 0.245001, 0.502325, 1.0654", \
          "0.0367247, 0.0422752, 0.0541307, 0.0793755, 0.133636, 0.25155, 0.508969, 1.0721", \
          "0.0513783, 0.0567795, 0.0685061, 0.0938032, 0.148273, 0.266447, 0.524054, 1.08728", \
          "0.0786639, 0.0869955, 0.101895, 0.127566, 0.181997, 0.300354, 0.558203, 1.12161", \
          "0.118986, 0.132972, 0.157793, 0.198061, 0.259409, 0.377632, 0.635604, 1.19918", \
          "0.175831, 0.199093, 0.240618, 0.307964, 0.408834, 0.553668, 0.811416, 1.37496", \
          "0.253424, 0.290302, 0.357371, 0.468425, 0.636564, 0.876139, 1.20891, 1.77329" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0251764, 0.0324942, 0.0485148, 0.0835672, 0.160249, 0.32816, 0.695644, 1.49997", \
          "0.0251808, 0.0324936, 0.0485154, 0.0835696, 0.160248, 0.328163, 0.695651, 1.49996", \
          "0.0251819, 0.0324952, 0.0485165, 0.0835705, 0.16025, 0.328165, 0.695638, 1.49996", \
          "0.0275218, 0.0337218, 0.0485528, 0.0835737, 0.160249, 0.328175, 0.695644, 1.49999", \
          "0.0431897, 0.0484341, 0.0588212, 0.0872335, 0.160256, 0.32817, 0.695661, 1.49996", \
          "0.0724684, 0.0804891, 0.0949734, 0.119433, 0.175264, 0.328701, 0.695655, 1.50002", \
          "0.123276, 0.136625, 0.159872, 0.197365, 0.255975, 0.371873, 0.698913, 1.50002", \
          "0.205066, 0.228179, 0.268578, 0.332002, 0.424581, 0.559996, 0.808136, 1.51142" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0195183, 0.0228133, 0.0298508, 0.0449942, 0.0778813, 0.149755, 0.306946, 0.650971", \
          "0.021858, 0.0252337, 0.0323786, 0.0476271, 0.0805841, 0.152504, 0.309713, 0.653759", \
          "0.0275604, 0.0309975, 0.0382684, 0.0536652, 0.0867223, 0.158713, 0.315976, 0.660051", \
          "0.0401342, 0.0443664, 0.0520097, 0.0675349, 0.100778, 0.172808, 0.330128, 0.674235", \
          "0.0594871, 0.0662373, 0.0784548, 0.0987959, 0.132826, 0.205022, 0.362265, 0.706355", \
          "0.0877405, 0.0986046, 0.118192, 0.150655, 0.200945, 0.278138, 0.435416, 0.779186", \
          "0.126549, 0.144208, 0.175952, 0.22825, 0.308613, 0.427204, 0.601472, 0.944894", \
          "0.174566, 0.203026, 0.254386, 0.339139, 0.468851, 0.658466, 0.930033, 1.32094" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0139782, 0.0181255, 0.0272236, 0.0471647, 0.0907814, 0.18631, 0.39539, 0.853057", \
          "0.0139754, 0.0181268, 0.027224, 0.0471646, 0.0907745, 0.186326, 0.395408, 0.853087", \
          "0.013991, 0.0181245, 0.0272289, 0.0471656, 0.090789, 0.186327, 0.395371, 0.853083", \
          "0.0189761, 0.0218313, 0.0291172, 0.0473674, 0.0907914, 0.186317, 0.395407, 0.853085", \
          "0.0315869, 0.0356874, 0.0432775, 0.0571474, 0.0935096, 0.186343, 0.395425, 0.853077", \
          "0.0542951, 0.0605099, 0.0717398, 0.0908578, 0.122183, 0.196616, 0.395449, 0.853052", \
          "0.0953092, 0.105147, 0.122593, 0.151421, 0.197088, 0.268771, 0.424968, 0.85316", \
          "0.168682, 0.184912, 0.213253, 0.258894, 0.32857, 0.43405, 0.595593, 0.929274" \
          );
        }
      }
    }
  }
}
