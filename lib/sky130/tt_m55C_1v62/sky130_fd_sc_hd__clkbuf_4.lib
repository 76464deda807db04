/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m55C_1v62: written by `graze liberty sky130 tt_m55C_1v62 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m55C_1v62") {
  /* model extrapolation: tt_m55C_1v62 lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.62;
  operating_conditions ("tt_m55C_1v62") {
    process : 1;
    temperature : -55;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_m55C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__clkbuf_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
    index_2 ("0.0005, 0.000904, 0.001308, 0.002363, 0.003419, 0.006181, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
  }
  cell ("sky130_fd_sc_hd__clkbuf_4") {
    area : 7.5072000000;
    cell_footprint : "sky130_fd_sc_hd__clkbuf";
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
      capacitance : 0.00220051;
      rise_capacitance : 0.00220067;
      fall_capacitance : 0.00220035;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000904, 0.001308, 0.002363, 0.003419, 0.006181, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.101014, 0.102745, 0.104403, 0.108473, 0.112275, 0.121449, 0.129973, 0.170974, 0.273072, 0.536916, 1.22553", \
          "0.103744, 0.105474, 0.107132, 0.111203, 0.115005, 0.12418, 0.132705, 0.173717, 0.275826, 0.53967, 1.22827", \
          "0.109942, 0.111671, 0.113329, 0.1174, 0.121203, 0.130376, 0.1389, 0.179917, 0.282055, 0.5459, 1.23448", \
          "0.124112, 0.125841, 0.127497, 0.131565, 0.135363, 0.144525, 0.153031, 0.193979, 0.296143, 0.560058, 1.24866", \
          "0.156648, 0.158363, 0.16001, 0.164053, 0.167832, 0.176943, 0.185411, 0.226235, 0.328358, 0.592463, 1.28119", \
          "0.226545, 0.228351, 0.23007, 0.234271, 0.238166, 0.247475, 0.256038, 0.296867, 0.398882, 0.663085, 1.35202", \
          "0.289583, 0.291571, 0.293461, 0.298013, 0.302187, 0.31201, 0.320917, 0.362441, 0.464516, 0.728515, 1.41751", \
          "0.342775, 0.344945, 0.347008, 0.351926, 0.35639, 0.366755, 0.375998, 0.418157, 0.520374, 0.784255, 1.47315", \
          "0.526307, 0.52925, 0.531994, 0.538515, 0.544351, 0.557304, 0.568336, 0.614223, 0.716866, 0.980313, 1.66882" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000904, 0.001308, 0.002363, 0.003419, 0.006181, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.024593, 0.0260588, 0.0274955, 0.031255, 0.0349887, 0.0446564, 0.054325, 0.106041, 0.245484, 0.613125, 1.57522", \
          "0.024585, 0.0260637, 0.0275138, 0.031268, 0.034982, 0.0446569, 0.0543251, 0.106048, 0.245483, 0.613143, 1.57522", \
          "0.0246029, 0.0260657, 0.0275222, 0.0312677, 0.0349984, 0.0446525, 0.0543278, 0.106039, 0.24549, 0.613146, 1.57521", \
          "0.0246064, 0.0260682, 0.0275343, 0.0312709, 0.0350132, 0.0446551, 0.054345, 0.106056, 0.245487, 0.61315, 1.57523", \
          "0.024632, 0.026116, 0.027566, 0.0313548, 0.035061, 0.0447466, 0.0544126, 0.10608, 0.245497, 0.613147, 1.57524", \
          "0.0271244, 0.0285207, 0.0298736, 0.0335032, 0.0370516, 0.0463463, 0.0557566, 0.106556, 0.245548, 0.61316, 1.57525", \
          "0.0316436, 0.0329909, 0.0343207, 0.0377329, 0.0411575, 0.0501392, 0.0591749, 0.108734, 0.246146, 0.613179, 1.57525", \
          "0.0360694, 0.0373559, 0.038647, 0.0419527, 0.0451987, 0.0538177, 0.0626004, 0.110784, 0.247122, 0.613471, 1.57527", \
          "0.053872, 0.055271, 0.056583, 0.059923, 0.063034, 0.071099, 0.078608, 0.121705, 0.251473, 0.615401, 1.57594" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000904, 0.001308, 0.002363, 0.003419, 0.006181, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.142286, 0.14386, 0.145356, 0.148969, 0.152253, 0.159808, 0.166382, 0.193884, 0.25041, 0.383308, 0.725145", \
          "0.145497, 0.147071, 0.148569, 0.152183, 0.15547, 0.163029, 0.16961, 0.197121, 0.253654, 0.386534, 0.72839", \
          "0.152916, 0.154489, 0.155987, 0.159598, 0.162884, 0.170444, 0.177025, 0.204553, 0.261095, 0.393982, 0.735832", \
          "0.170184, 0.171756, 0.173252, 0.176858, 0.18014, 0.187686, 0.194256, 0.221748, 0.278256, 0.411142, 0.752974", \
          "0.210152, 0.211721, 0.213214, 0.216818, 0.220091, 0.227617, 0.234174, 0.261652, 0.318183, 0.450961, 0.792806", \
          "0.301878, 0.303438, 0.304925, 0.308508, 0.31176, 0.319246, 0.325777, 0.353256, 0.40993, 0.54278, 0.884558", \
          "0.405456, 0.407033, 0.408543, 0.412173, 0.415454, 0.423, 0.429579, 0.457156, 0.513952, 0.646895, 0.988618", \
          "0.501868, 0.503617, 0.505288, 0.509275, 0.512873, 0.52105, 0.528074, 0.556791, 0.614169, 0.747067, 1.08867", \
          "0.87248, 0.87484, 0.877045, 0.882328, 0.887063, 0.897755, 0.906741, 0.942167, 1.00604, 1.14158, 1.48268" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000904, 0.001308, 0.002363, 0.003419, 0.006181, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0264399, 0.0273403, 0.0282226, 0.0304193, 0.0325139, 0.0376671, 0.0425264, 0.066209, 0.126389, 0.291034, 0.735389", \
          "0.0264363, 0.0273462, 0.0282224, 0.030427, 0.0325179, 0.0376726, 0.0425208, 0.0662092, 0.126401, 0.291013, 0.735369", \
          "0.0264417, 0.0273404, 0.0282236, 0.030428, 0.0325247, 0.0376753, 0.042534, 0.0661903, 0.126384, 0.291051, 0.735332", \
          "0.0264505, 0.0273528, 0.0282291, 0.0304362, 0.0325342, 0.0376824, 0.0425371, 0.0662165, 0.1264, 0.291018, 0.735312", \
          "0.0264677, 0.0273699, 0.0282554, 0.0304544, 0.0325631, 0.0377221, 0.042589, 0.0662787, 0.126425, 0.291028, 0.735387", \
          "0.0265543, 0.0274667, 0.0283423, 0.0305699, 0.0327025, 0.0379034, 0.0427942, 0.0664567, 0.126483, 0.291045, 0.735335", \
          "0.0279914, 0.028851, 0.0297029, 0.0318121, 0.0338447, 0.0388643, 0.0436531, 0.0670113, 0.126759, 0.291117, 0.735456", \
          "0.032729, 0.033607, 0.034424, 0.036547, 0.038574, 0.043477, 0.048038, 0.070171, 0.128275, 0.291469, 0.735476", \
          "0.051081, 0.052077, 0.05304, 0.055386, 0.05764, 0.063087, 0.068056, 0.089944, 0.143239, 0.297787, 0.736552" \
          );
        }
      }
    }
  }
}
