/* grazespan_sky130_fd_sc_hd__inv_1_tt_025C_1v80: written by `graze liberty sky130 tt_025C_1v80 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_025C_1v80") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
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
      capacitance : 0.00245099;
      rise_capacitance : 0.00245113;
      fall_capacitance : 0.00245084;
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
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0205119, 0.0225934, 0.0246328, 0.0290142, 0.0333068, 0.0425694, 0.0517255, 0.071626, 0.0914462, 0.134755, 0.178021, 0.272676, 0.367239, 0.781301", \
          "0.0225505, 0.0246346, 0.0266881, 0.0311202, 0.0354693, 0.0448381, 0.0540764, 0.0740884, 0.0939734, 0.137363, 0.180668, 0.275369, 0.36996, 0.784045", \
          "0.0282817, 0.0303048, 0.0323169, 0.0366948, 0.0410253, 0.0504188, 0.0597087, 0.0798351, 0.0998134, 0.143328, 0.186708, 0.281486, 0.376122, 0.790264", \
          "0.0412805, 0.0437715, 0.0460888, 0.0505578, 0.0547859, 0.0640413, 0.0732705, 0.0933776, 0.113396, 0.157015, 0.200485, 0.295396, 0.390099, 0.804375", \
          "0.0613057, 0.065243, 0.0688865, 0.0760872, 0.0824817, 0.0946324, 0.105093, 0.125182, 0.145075, 0.188612, 0.232088, 0.327087, 0.421873, 0.836329", \
          "0.090781, 0.097053, 0.102866, 0.114378, 0.124584, 0.143893, 0.160355, 0.190452, 0.215561, 0.261345, 0.30461, 0.3994, 0.494126, 0.908671", \
          "0.114863, 0.122959, 0.130509, 0.14555, 0.158973, 0.184474, 0.20627, 0.246046, 0.279066, 0.338232, 0.386999, 0.481852, 0.5764, 0.990677", \
          "0.134873, 0.144344, 0.153207, 0.170969, 0.18692, 0.21741, 0.243608, 0.291551, 0.33136, 0.402465, 0.460705, 0.564648, 0.659007, 1.07288", \
          "0.173096, 0.184865, 0.195935, 0.218263, 0.238499, 0.27762, 0.31163, 0.374517, 0.427052, 0.521049, 0.59777, 0.733357, 0.843859, 1.25931", \
          "0.206318, 0.219818, 0.232564, 0.258324, 0.281754, 0.327403, 0.367396, 0.442035, 0.504913, 0.618017, 0.71049, 0.8736, 1.0058, 1.44635" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0177799, 0.0204896, 0.0232044, 0.02915, 0.0350847, 0.0480905, 0.061084, 0.089513, 0.117942, 0.180197, 0.242459, 0.378759, 0.514949, 1.11139", \
          "0.0177784, 0.0204933, 0.0232027, 0.0291505, 0.0350843, 0.0480867, 0.0610844, 0.0895119, 0.117944, 0.180201, 0.242463, 0.378761, 0.514965, 1.1114", \
          "0.0178864, 0.0204969, 0.0232066, 0.0291487, 0.0350829, 0.0480909, 0.0610797, 0.089512, 0.117938, 0.180196, 0.242468, 0.378747, 0.514966, 1.11142", \
          "0.0238161, 0.0256328, 0.0275993, 0.0322343, 0.0371988, 0.0488541, 0.0611811, 0.08952, 0.117949, 0.180199, 0.242452, 0.378762, 0.514938, 1.11139", \
          "0.0382597, 0.0408389, 0.0432568, 0.0481253, 0.0525798, 0.0610963, 0.0706991, 0.0942536, 0.119935, 0.180204, 0.242478, 0.378772, 0.514968, 1.11142", \
          "0.0623219, 0.0663616, 0.0700934, 0.0774095, 0.0838608, 0.0961797, 0.106876, 0.127115, 0.146491, 0.1954, 0.24983, 0.379138, 0.514985, 1.11143", \
          "0.0830182, 0.0885074, 0.0935362, 0.103432, 0.112082, 0.128279, 0.141997, 0.167291, 0.188893, 0.231106, 0.277559, 0.392861, 0.519049, 1.11147", \
          "0.100266, 0.10688, 0.113016, 0.125115, 0.135732, 0.155566, 0.172218, 0.202384, 0.227595, 0.274187, 0.315822, 0.419391, 0.535991, 1.11144", \
          "0.13337, 0.141834, 0.149769, 0.165649, 0.179836, 0.206618, 0.229201, 0.269753, 0.302893, 0.361963, 0.411283, 0.504341, 0.603152, 1.12387", \
          "0.162593, 0.172315, 0.181505, 0.200109, 0.216878, 0.249113, 0.276658, 0.326408, 0.366948, 0.438207, 0.496301, 0.601564, 0.692827, 1.16602" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.012849, 0.0139426, 0.0150212, 0.0173441, 0.0196315, 0.024588, 0.0295015, 0.0402024, 0.0508766, 0.0742263, 0.0975573, 0.14862, 0.199632, 0.423041", \
          "0.0149758, 0.0160957, 0.0171972, 0.0195669, 0.0218901, 0.0268978, 0.0318434, 0.0425855, 0.0532811, 0.0766537, 0.100002, 0.151078, 0.202094, 0.425501", \
          "0.0201163, 0.0213579, 0.0224602, 0.0248437, 0.0271889, 0.0322413, 0.0372263, 0.0480268, 0.0587612, 0.0821733, 0.105537, 0.156622, 0.207668, 0.431105", \
          "0.0278186, 0.0297611, 0.0315681, 0.0351602, 0.0383657, 0.0444794, 0.0497236, 0.0605374, 0.0712875, 0.094723, 0.118099, 0.169233, 0.22027, 0.443715", \
          "0.037568, 0.040598, 0.0434209, 0.0490239, 0.0540279, 0.0635618, 0.0717721, 0.0869052, 0.0996332, 0.12351, 0.146851, 0.197897, 0.248887, 0.472279", \
          "0.0479113, 0.0526329, 0.0570232, 0.0657546, 0.0735547, 0.088431, 0.101231, 0.124801, 0.144551, 0.180247, 0.209795, 0.263415, 0.314238, 0.537167", \
          "0.0526083, 0.0587331, 0.0644353, 0.0757812, 0.0859337, 0.105316, 0.12201, 0.152763, 0.178534, 0.225036, 0.263416, 0.332057, 0.388504, 0.611104", \
          "0.0539074, 0.0611882, 0.067953, 0.0814471, 0.0935231, 0.116617, 0.136515, 0.173237, 0.204016, 0.259563, 0.305359, 0.387113, 0.454193, 0.685297", \
          "0.050499, 0.059846, 0.0685817, 0.0859705, 0.101561, 0.131444, 0.157245, 0.204958, 0.245056, 0.317464, 0.377191, 0.483635, 0.570704, 0.852444", \
          "0.042265, 0.05326, 0.063563, 0.084099, 0.102559, 0.137961, 0.168561, 0.2253, 0.273026, 0.35941, 0.430731, 0.557841, 0.661751, 0.996941" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000797, 0.001094, 0.001745, 0.002395, 0.003819, 0.005242, 0.008356, 0.01147, 0.01829, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.00858714, 0.00991738, 0.011248, 0.0141763, 0.0170938, 0.0234915, 0.0298871, 0.0438673, 0.0578631, 0.0885216, 0.119181, 0.186294, 0.253321, 0.547036", \
          "0.00858485, 0.00992054, 0.011252, 0.0141767, 0.0170895, 0.0234832, 0.0298898, 0.0438696, 0.0578642, 0.0885273, 0.119178, 0.186269, 0.253308, 0.546934", \
          "0.0100927, 0.0111275, 0.0122267, 0.0147538, 0.0174087, 0.0234957, 0.0298917, 0.0438821, 0.0578806, 0.0885382, 0.119163, 0.186297, 0.253318, 0.547054", \
          "0.0163641, 0.0176027, 0.0187799, 0.0211373, 0.0232302, 0.0277913, 0.0328759, 0.0450839, 0.0582107, 0.0885439, 0.119186, 0.186263, 0.253331, 0.547024", \
          "0.0273195, 0.0291895, 0.0309287, 0.0343824, 0.0374795, 0.0434514, 0.0486899, 0.0585535, 0.0685761, 0.0936531, 0.121218, 0.186266, 0.25338, 0.547072", \
          "0.0463211, 0.0492186, 0.051915, 0.0572244, 0.0619456, 0.0709183, 0.078682, 0.093097, 0.105377, 0.128192, 0.148857, 0.201488, 0.260261, 0.54709", \
          "0.0640447, 0.0678283, 0.0713016, 0.07822, 0.0843505, 0.0959799, 0.106, 0.124452, 0.140022, 0.168554, 0.192711, 0.23841, 0.288367, 0.550152", \
          "0.0799157, 0.0843875, 0.0885433, 0.0967391, 0.104052, 0.117898, 0.129799, 0.151721, 0.170135, 0.203628, 0.231733, 0.283181, 0.32794, 0.566295", \
          "0.112151, 0.117927, 0.12327, 0.133835, 0.143333, 0.16126, 0.176713, 0.205103, 0.228896, 0.271979, 0.307801, 0.372545, 0.426743, 0.633984", \
          "0.141432, 0.148253, 0.154595, 0.167212, 0.178453, 0.199782, 0.218146, 0.251917, 0.280225, 0.331412, 0.373799, 0.450003, 0.513364, 0.726669" \
          );
        }
      }
    }
  }
}
