/* grazespan_sky130_fd_sc_hd__nand2_1_tt_027C_1v62: written by `graze liberty sky130 tt_027C_1v62 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_027C_1v62") {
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
      capacitance : 0.00244776;
      rise_capacitance : 0.00244828;
      fall_capacitance : 0.00244723;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00237033;
      rise_capacitance : 0.00238681;
      fall_capacitance : 0.00235385;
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
          "0.0301521, 0.0352751, 0.0460327, 0.0688156, 0.117728, 0.223368, 0.452394, 0.949263", \
          "0.0324462, 0.0376899, 0.0486527, 0.0716708, 0.120772, 0.22653, 0.455624, 0.952526", \
          "0.03841, 0.0436609, 0.0547415, 0.0780079, 0.127407, 0.233383, 0.462603, 0.959568", \
          "0.0534476, 0.0585331, 0.069475, 0.092804, 0.142466, 0.248777, 0.478233, 0.975333", \
          "0.0839585, 0.0912002, 0.104359, 0.127654, 0.177249, 0.2838, 0.513603, 1.01095", \
          "0.133064, 0.145051, 0.166617, 0.20224, 0.257552, 0.363817, 0.593763, 1.09137", \
          "0.210768, 0.230885, 0.266989, 0.326154, 0.41606, 0.546728, 0.776172, 1.27369", \
          "0.332504, 0.365614, 0.425556, 0.524412, 0.674217, 0.888447, 1.18877, 1.68741" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0266373, 0.0334117, 0.0481166, 0.0800131, 0.149285, 0.299493, 0.625491, 1.33292", \
          "0.0266359, 0.033413, 0.0481223, 0.0800191, 0.149287, 0.29949, 0.625485, 1.33288", \
          "0.0266351, 0.0334138, 0.0481225, 0.0800171, 0.149284, 0.299491, 0.625486, 1.3329", \
          "0.0283089, 0.0342231, 0.0481227, 0.0800193, 0.14929, 0.299487, 0.625492, 1.33288", \
          "0.0428793, 0.0471249, 0.0570235, 0.0832205, 0.149297, 0.299488, 0.625487, 1.33293", \
          "0.0723181, 0.0790294, 0.0914475, 0.112954, 0.163519, 0.300272, 0.625503, 1.33291", \
          "0.125668, 0.136406, 0.155671, 0.187801, 0.239595, 0.342272, 0.629958, 1.33296", \
          "0.217268, 0.235916, 0.268715, 0.321364, 0.400857, 0.520511, 0.737644, 1.3485" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0261444, 0.0302152, 0.0388985, 0.0574839, 0.0975955, 0.184393, 0.372675, 0.78121", \
          "0.0280487, 0.0322093, 0.0410159, 0.0597236, 0.0999228, 0.18677, 0.375077, 0.783624", \
          "0.0329392, 0.0371807, 0.0461312, 0.065011, 0.105382, 0.192336, 0.380694, 0.78927", \
          "0.0448585, 0.0493394, 0.0583154, 0.0773626, 0.117915, 0.205017, 0.393487, 0.802126", \
          "0.0639608, 0.0709308, 0.0838405, 0.106081, 0.146749, 0.233991, 0.422525, 0.831246", \
          "0.0901818, 0.101121, 0.121238, 0.15549, 0.210386, 0.300107, 0.488574, 0.897104", \
          "0.121478, 0.139066, 0.171166, 0.225218, 0.310437, 0.439546, 0.639114, 1.04706", \
          "0.146574, 0.175001, 0.226882, 0.313758, 0.449129, 0.650465, 0.945641, 1.3884" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0212113, 0.026408, 0.0376705, 0.0620876, 0.11507, 0.229933, 0.479253, 1.02029", \
          "0.0212099, 0.0264086, 0.0376703, 0.0620859, 0.115072, 0.229938, 0.479258, 1.02028", \
          "0.0211977, 0.0264038, 0.0376721, 0.0620904, 0.115074, 0.229952, 0.479231, 1.02028", \
          "0.0245639, 0.0287456, 0.0386335, 0.0620797, 0.115072, 0.229952, 0.479254, 1.0203", \
          "0.0375475, 0.0423489, 0.0516326, 0.0697579, 0.116588, 0.22995, 0.479249, 1.02023", \
          "0.0617361, 0.0683479, 0.0807425, 0.102855, 0.141935, 0.237357, 0.479265, 1.02032", \
          "0.106097, 0.116085, 0.134309, 0.165548, 0.217338, 0.303842, 0.502694, 1.02037", \
          "0.185809, 0.201832, 0.23048, 0.278069, 0.353391, 0.471841, 0.663874, 1.0839" \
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
          "0.0389668, 0.0439595, 0.0546226, 0.0774195, 0.126455, 0.23228, 0.461492, 0.958551", \
          "0.041538, 0.046572, 0.0573012, 0.0801726, 0.129272, 0.235136, 0.464371, 0.961432", \
          "0.0478623, 0.0529425, 0.0637564, 0.0867466, 0.135974, 0.241932, 0.47122, 0.968316", \
          "0.0630015, 0.0680846, 0.0789368, 0.102025, 0.151397, 0.257512, 0.486915, 0.98407", \
          "0.0974459, 0.103264, 0.114353, 0.13734, 0.18673, 0.29297, 0.522517, 1.01978", \
          "0.156556, 0.165996, 0.183899, 0.215306, 0.267504, 0.373569, 0.603145, 1.10048", \
          "0.251572, 0.267278, 0.296978, 0.3487, 0.431729, 0.557083, 0.78617, 1.2833", \
          "0.401553, 0.427568, 0.477015, 0.563273, 0.701164, 0.906101, 1.20001, 1.69762" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.034008, 0.0408209, 0.0555899, 0.0875847, 0.157002, 0.307396, 0.633626, 1.34134", \
          "0.0340105, 0.0408205, 0.0555906, 0.0875821, 0.156996, 0.307408, 0.633627, 1.34134", \
          "0.0340129, 0.0408223, 0.055587, 0.0875824, 0.157004, 0.307394, 0.633636, 1.34135", \
          "0.0342016, 0.0408043, 0.055596, 0.0875891, 0.157004, 0.307398, 0.633618, 1.34135", \
          "0.0441854, 0.0492125, 0.0610429, 0.0893398, 0.157007, 0.307397, 0.633614, 1.34135", \
          "0.0732171, 0.0798872, 0.0923476, 0.114533, 0.168608, 0.307836, 0.633625, 1.34132", \
          "0.126026, 0.136549, 0.155717, 0.188123, 0.24046, 0.346743, 0.637472, 1.34138", \
          "0.218753, 0.236603, 0.268616, 0.320901, 0.400832, 0.5212, 0.74178, 1.35609" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0302889, 0.0343023, 0.0429195, 0.0614518, 0.101526, 0.188308, 0.376576, 0.785115", \
          "0.032737, 0.0368156, 0.0455225, 0.0641365, 0.104279, 0.191095, 0.379384, 0.787933", \
          "0.0381426, 0.0422985, 0.0511196, 0.0698695, 0.110132, 0.197016, 0.385346, 0.793909", \
          "0.0494981, 0.053742, 0.0626656, 0.0815949, 0.122036, 0.209084, 0.397506, 0.80612", \
          "0.0697118, 0.0753502, 0.0863651, 0.107305, 0.148184, 0.235551, 0.424234, 0.83297", \
          "0.101135, 0.10982, 0.126116, 0.154808, 0.204428, 0.29468, 0.483947, 0.893212", \
          "0.143086, 0.157596, 0.184345, 0.229856, 0.302574, 0.418074, 0.617757, 1.02818", \
          "0.18582, 0.211041, 0.256905, 0.333311, 0.451465, 0.626461, 0.890031, 1.33055" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.02121, 0.0264077, 0.0376754, 0.0620886, 0.115074, 0.229949, 0.479241, 1.02026", \
          "0.0212158, 0.0264057, 0.0376764, 0.062089, 0.115076, 0.229938, 0.479243, 1.02022", \
          "0.021219, 0.02641, 0.0376793, 0.0620875, 0.115074, 0.229952, 0.479256, 1.02028", \
          "0.0225731, 0.027359, 0.0380545, 0.0620937, 0.115074, 0.229951, 0.479227, 1.02028", \
          "0.0305955, 0.0352696, 0.0450502, 0.0661655, 0.116035, 0.229954, 0.479249, 1.0203", \
          "0.0488931, 0.0544289, 0.065428, 0.0869796, 0.130821, 0.234673, 0.479295, 1.02031", \
          "0.0855802, 0.0932528, 0.107815, 0.134257, 0.182226, 0.276114, 0.494264, 1.02037", \
          "0.157772, 0.168921, 0.18999, 0.226809, 0.288739, 0.39498, 0.597699, 1.06109" \
          );
        }
      }
    }
  }
}
