/* grazespan_sky130_fd_sc_hd__nand2_1_tt_125C_1v62: written by `graze liberty sky130 tt_125C_1v62 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_125C_1v62") {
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
  nom_temperature : 125;
  nom_voltage : 1.62;
  operating_conditions ("tt_125C_1v62") {
    process : 1;
    temperature : 125;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_125C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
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
      capacitance : 0.00252496;
      rise_capacitance : 0.00252564;
      fall_capacitance : 0.00252428;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00245659;
      rise_capacitance : 0.00247403;
      fall_capacitance : 0.00243915;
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
          "0.029132, 0.0338859, 0.0437243, 0.0642565, 0.107677, 0.200164, 0.3978, 0.820588", \
          "0.031105, 0.0359742, 0.0460072, 0.06677, 0.110371, 0.202981, 0.400681, 0.823507", \
          "0.036313, 0.0411836, 0.0513269, 0.0723281, 0.116209, 0.209027, 0.406862, 0.829743", \
          "0.0496705, 0.0543484, 0.0643206, 0.0853536, 0.129477, 0.222606, 0.420663, 0.843667", \
          "0.0728006, 0.0802529, 0.0937388, 0.11631, 0.160258, 0.253558, 0.451903, 0.875126", \
          "0.10583, 0.11765, 0.139122, 0.175054, 0.230974, 0.324591, 0.522893, 0.946274", \
          "0.153372, 0.171304, 0.204446, 0.26101, 0.349993, 0.481542, 0.685107, 1.10792", \
          "0.225686, 0.251675, 0.300283, 0.385211, 0.52317, 0.731904, 1.03186, 1.47619" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0262364, 0.0326044, 0.0462308, 0.0753936, 0.137817, 0.271393, 0.557188, 1.16876", \
          "0.0262394, 0.0326059, 0.0462323, 0.0753955, 0.13781, 0.271378, 0.557187, 1.16873", \
          "0.0262389, 0.0326065, 0.046229, 0.0753969, 0.137818, 0.27139, 0.557183, 1.16874", \
          "0.0294932, 0.0346633, 0.0467846, 0.0753984, 0.137824, 0.271397, 0.557176, 1.16877", \
          "0.0466107, 0.0515183, 0.0601151, 0.0821502, 0.138537, 0.271396, 0.557187, 1.16874", \
          "0.0755941, 0.0832555, 0.0970037, 0.120155, 0.162739, 0.27662, 0.557185, 1.16872", \
          "0.121984, 0.134381, 0.156806, 0.193769, 0.250576, 0.341703, 0.575738, 1.1688", \
          "0.198518, 0.217082, 0.251806, 0.311166, 0.403606, 0.537381, 0.736482, 1.22271" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0292107, 0.0336142, 0.0428651, 0.0623716, 0.103812, 0.192256, 0.381343, 0.785891", \
          "0.0306924, 0.0351946, 0.044593, 0.0642604, 0.105824, 0.194336, 0.383465, 0.788037", \
          "0.0348272, 0.039413, 0.0489708, 0.0688479, 0.110611, 0.199279, 0.38848, 0.793103", \
          "0.0454572, 0.0501943, 0.059743, 0.0797794, 0.121787, 0.210621, 0.399988, 0.804686", \
          "0.0615113, 0.0688082, 0.0823054, 0.105621, 0.147715, 0.236741, 0.426112, 0.830945", \
          "0.0811023, 0.0921105, 0.112487, 0.14764, 0.204511, 0.296633, 0.485991, 0.890506", \
          "0.101398, 0.117803, 0.148289, 0.201135, 0.286894, 0.419373, 0.622869, 1.02672", \
          "0.113833, 0.137942, 0.18287, 0.261184, 0.389377, 0.588814, 0.888777, 1.33769" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0246358, 0.030363, 0.0426081, 0.068794, 0.124811, 0.244644, 0.501071, 1.04974", \
          "0.0246348, 0.0303627, 0.0426064, 0.0687949, 0.124809, 0.244661, 0.501081, 1.0497", \
          "0.0246129, 0.0303511, 0.0426046, 0.0687952, 0.124805, 0.244666, 0.50108, 1.04969", \
          "0.0280874, 0.0327712, 0.0435878, 0.0687818, 0.12482, 0.24466, 0.50108, 1.04976", \
          "0.0417478, 0.0471743, 0.0574797, 0.0771891, 0.126647, 0.244669, 0.501087, 1.04978", \
          "0.0658451, 0.0732635, 0.0870824, 0.111658, 0.154404, 0.253794, 0.50111, 1.0498", \
          "0.108554, 0.119396, 0.139344, 0.173924, 0.231207, 0.32613, 0.530268, 1.04975", \
          "0.184846, 0.200917, 0.230438, 0.281315, 0.363948, 0.494483, 0.704114, 1.13014" \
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
          "0.0378573, 0.0424882, 0.0522369, 0.0727824, 0.116296, 0.208918, 0.406677, 0.829559", \
          "0.0400459, 0.0447137, 0.0545296, 0.0751483, 0.118722, 0.211385, 0.409163, 0.832053", \
          "0.0455249, 0.0502517, 0.0601547, 0.0808875, 0.124591, 0.217347, 0.415185, 0.838096", \
          "0.058863, 0.0635829, 0.0735135, 0.094339, 0.138177, 0.231083, 0.429031, 0.852013", \
          "0.0874927, 0.0934693, 0.104801, 0.125679, 0.169463, 0.262437, 0.460496, 0.883571", \
          "0.130535, 0.139991, 0.157934, 0.189551, 0.241269, 0.334012, 0.531921, 0.954947", \
          "0.192754, 0.207345, 0.235337, 0.285304, 0.367456, 0.493258, 0.69472, 1.1171", \
          "0.285813, 0.30724, 0.348788, 0.424468, 0.552285, 0.75178, 1.04468, 1.48597" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0343748, 0.0407613, 0.0544364, 0.0836827, 0.146255, 0.280029, 0.566097, 1.17792", \
          "0.0343753, 0.0407633, 0.0544369, 0.0836842, 0.146255, 0.280033, 0.566097, 1.17794", \
          "0.0343781, 0.040769, 0.0544399, 0.0836811, 0.146258, 0.280047, 0.5661, 1.17792", \
          "0.0354152, 0.041316, 0.0544345, 0.0836856, 0.146258, 0.28004, 0.566105, 1.17792", \
          "0.0496328, 0.053939, 0.0640473, 0.0883077, 0.146584, 0.280054, 0.566108, 1.17795", \
          "0.0798639, 0.0869658, 0.100071, 0.122784, 0.16774, 0.284367, 0.566096, 1.17792", \
          "0.128949, 0.140577, 0.161736, 0.197423, 0.253361, 0.346027, 0.583309, 1.1779", \
          "0.205383, 0.223869, 0.258014, 0.316451, 0.407552, 0.540292, 0.740429, 1.23023" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0339692, 0.0383106, 0.0474796, 0.0669205, 0.108319, 0.196734, 0.38581, 0.790358", \
          "0.0360596, 0.0404774, 0.049765, 0.0693201, 0.110805, 0.199275, 0.388382, 0.792947", \
          "0.04066, 0.0451713, 0.0546062, 0.074343, 0.115999, 0.204577, 0.393741, 0.79834", \
          "0.0501711, 0.0547672, 0.0643018, 0.0842395, 0.126122, 0.214907, 0.404203, 0.80886", \
          "0.0658804, 0.0718894, 0.0835834, 0.105727, 0.148129, 0.237263, 0.426848, 0.83169", \
          "0.0873468, 0.09634, 0.113151, 0.142854, 0.19446, 0.287235, 0.47742, 0.882685", \
          "0.109064, 0.123395, 0.149862, 0.195348, 0.269025, 0.387507, 0.590849, 0.997262", \
          "0.12097, 0.143292, 0.184536, 0.255363, 0.368888, 0.542603, 0.809373, 1.25406" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0246379, 0.0303611, 0.0426088, 0.0687918, 0.124813, 0.244663, 0.50108, 1.04977", \
          "0.0246386, 0.0303629, 0.0426084, 0.0687936, 0.124814, 0.244663, 0.50105, 1.04975", \
          "0.0246452, 0.0303674, 0.0426123, 0.0687963, 0.124815, 0.244665, 0.501056, 1.04975", \
          "0.0261415, 0.0314305, 0.0430425, 0.0688105, 0.124817, 0.244659, 0.501085, 1.04978", \
          "0.0350272, 0.0401946, 0.0508608, 0.073496, 0.126106, 0.244676, 0.50107, 1.04974", \
          "0.0547394, 0.0606968, 0.0725622, 0.095964, 0.142909, 0.250867, 0.501115, 1.04979", \
          "0.0943837, 0.102102, 0.117085, 0.145086, 0.196834, 0.297285, 0.520659, 1.0504", \
          "0.169852, 0.180477, 0.201004, 0.23868, 0.304296, 0.419273, 0.635054, 1.10365" \
          );
        }
      }
    }
  }
}
