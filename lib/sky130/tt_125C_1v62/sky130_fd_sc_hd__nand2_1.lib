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
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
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
      capacitance : 0.00254381;
      rise_capacitance : 0.0025444;
      fall_capacitance : 0.00254322;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00247398;
      rise_capacitance : 0.00249236;
      fall_capacitance : 0.0024556;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0270618, 0.0315455, 0.0409676, 0.0609083, 0.103731, 0.150031, 0.196209, 0.3967, 0.831678", \
          "0.0290481, 0.0336377, 0.0432357, 0.0633826, 0.106361, 0.152726, 0.198943, 0.399491, 0.834491", \
          "0.03418, 0.0387746, 0.048477, 0.0688404, 0.112056, 0.158538, 0.204815, 0.405469, 0.840512", \
          "0.0470595, 0.0516023, 0.061143, 0.0815413, 0.124987, 0.17162, 0.218003, 0.418836, 0.854", \
          "0.0670122, 0.0745827, 0.088395, 0.11154, 0.154842, 0.201551, 0.248013, 0.449084, 0.884425", \
          "0.0932701, 0.105266, 0.127295, 0.164377, 0.222252, 0.270401, 0.316741, 0.517751, 0.953191", \
          "0.126322, 0.144361, 0.178138, 0.236372, 0.328687, 0.403864, 0.465462, 0.674503, 1.10939", \
          "0.149939, 0.172457, 0.214931, 0.289365, 0.409903, 0.509259, 0.590859, 0.850862, 1.28678", \
          "0.167376, 0.193378, 0.242557, 0.329378, 0.471947, 0.590973, 0.689244, 1.00281, 1.46499" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0245619, 0.0306354, 0.0438281, 0.072427, 0.134534, 0.201927, 0.269226, 0.561542, 1.19588", \
          "0.0245637, 0.0306379, 0.0438286, 0.0724303, 0.134542, 0.201937, 0.269225, 0.56151, 1.19586", \
          "0.0245638, 0.0306405, 0.0438309, 0.0724291, 0.134536, 0.201938, 0.269224, 0.561525, 1.19586", \
          "0.0287903, 0.0334996, 0.0448788, 0.0724336, 0.134541, 0.201933, 0.269229, 0.561541, 1.19588", \
          "0.0464397, 0.0513913, 0.0600697, 0.0808217, 0.135822, 0.201929, 0.269217, 0.561519, 1.19591", \
          "0.0752359, 0.0831061, 0.0973185, 0.121169, 0.16325, 0.216731, 0.276003, 0.56154, 1.19588", \
          "0.120902, 0.133578, 0.156815, 0.195409, 0.254597, 0.30326, 0.34736, 0.583414, 1.19588", \
          "0.161259, 0.177458, 0.207689, 0.259213, 0.338769, 0.402297, 0.454537, 0.657144, 1.2091", \
          "0.19687, 0.215638, 0.251065, 0.312614, 0.409491, 0.486889, 0.549749, 0.756243, 1.25589" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0308474, 0.0356107, 0.0457486, 0.0673889, 0.114016, 0.164487, 0.214849, 0.433531, 0.90802", \
          "0.0322823, 0.0371596, 0.0474663, 0.0692949, 0.116064, 0.166591, 0.216977, 0.435697, 0.910212", \
          "0.0364312, 0.0413997, 0.0518901, 0.0739634, 0.12096, 0.171598, 0.222052, 0.440869, 0.915424", \
          "0.0474903, 0.0523963, 0.0628783, 0.0851302, 0.13242, 0.183181, 0.233691, 0.452703, 0.927351", \
          "0.0655793, 0.0731105, 0.0872127, 0.111754, 0.159024, 0.209935, 0.260555, 0.479598, 0.95439", \
          "0.0900331, 0.101301, 0.122437, 0.159271, 0.219514, 0.271632, 0.322122, 0.541193, 1.01567", \
          "0.122075, 0.138721, 0.170039, 0.224946, 0.315126, 0.391509, 0.45589, 0.681979, 1.1559", \
          "0.145232, 0.166143, 0.20551, 0.274755, 0.389123, 0.486359, 0.568334, 0.841052, 1.31527", \
          "0.162311, 0.186573, 0.232383, 0.313049, 0.446697, 0.560725, 0.657035, 0.977361, 1.47577" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0256753, 0.0318293, 0.045176, 0.0740861, 0.136853, 0.204931, 0.272908, 0.568217, 1.20908", \
          "0.0256755, 0.0318294, 0.0451758, 0.0740866, 0.136854, 0.204944, 0.272924, 0.568232, 1.20909", \
          "0.0256627, 0.0318264, 0.0451732, 0.074087, 0.136853, 0.204946, 0.272913, 0.568236, 1.20908", \
          "0.02855, 0.0337058, 0.0457577, 0.0740875, 0.13685, 0.204945, 0.272929, 0.568231, 1.20904", \
          "0.0421631, 0.0478302, 0.0583703, 0.0808304, 0.137732, 0.204952, 0.272932, 0.568207, 1.20909", \
          "0.0660741, 0.0737994, 0.0883658, 0.114502, 0.161654, 0.217579, 0.278559, 0.568228, 1.20905", \
          "0.108663, 0.119824, 0.140628, 0.177121, 0.238462, 0.293095, 0.342268, 0.587229, 1.20914", \
          "0.148925, 0.162929, 0.189099, 0.234646, 0.31015, 0.375793, 0.432944, 0.653799, 1.22034", \
          "0.185163, 0.201568, 0.232141, 0.285201, 0.372699, 0.448065, 0.513013, 0.742545, 1.26227" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0348651, 0.0392623, 0.0486384, 0.0686378, 0.111592, 0.157986, 0.204232, 0.404864, 0.839958", \
          "0.0370255, 0.0414555, 0.0508866, 0.0709512, 0.113955, 0.160369, 0.206627, 0.407283, 0.842382", \
          "0.0423753, 0.0468598, 0.0563757, 0.0765386, 0.119654, 0.166122, 0.212406, 0.413106, 0.848227", \
          "0.0553364, 0.0598064, 0.0693448, 0.0895951, 0.132829, 0.179374, 0.225707, 0.426493, 0.861647", \
          "0.0812823, 0.0873739, 0.0990103, 0.119931, 0.163113, 0.209677, 0.256035, 0.456903, 0.892145", \
          "0.117338, 0.126997, 0.145494, 0.178264, 0.231958, 0.278987, 0.325224, 0.525926, 0.961097", \
          "0.164505, 0.179342, 0.208063, 0.259775, 0.345319, 0.416938, 0.476445, 0.683181, 1.11769", \
          "0.1992, 0.217845, 0.254275, 0.320738, 0.432672, 0.527299, 0.606027, 0.860478, 1.29542", \
          "0.225742, 0.247278, 0.289546, 0.367294, 0.499909, 0.613294, 0.708087, 1.01478, 1.47384" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.031878, 0.037961, 0.0511749, 0.0798381, 0.14207, 0.209573, 0.276943, 0.569503, 1.20412", \
          "0.0318806, 0.0379647, 0.0511773, 0.0798321, 0.142073, 0.20957, 0.276948, 0.569485, 1.20412", \
          "0.0318795, 0.037966, 0.0511789, 0.0798328, 0.142074, 0.209575, 0.276948, 0.569484, 1.20412", \
          "0.0335812, 0.0390463, 0.0514268, 0.079841, 0.142074, 0.209578, 0.276951, 0.569502, 1.20412", \
          "0.0491001, 0.05368, 0.0629694, 0.0859504, 0.142847, 0.209584, 0.276951, 0.569507, 1.20413", \
          "0.0791111, 0.0864165, 0.0999905, 0.123406, 0.167353, 0.222573, 0.282774, 0.569523, 1.20412", \
          "0.127107, 0.139065, 0.16119, 0.198556, 0.256943, 0.305435, 0.350889, 0.590068, 1.20412", \
          "0.167467, 0.18333, 0.212907, 0.263292, 0.341593, 0.404754, 0.456889, 0.661987, 1.21675", \
          "0.201475, 0.220287, 0.255704, 0.31685, 0.41267, 0.489526, 0.552119, 0.759517, 1.26264" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0357932, 0.0404878, 0.0505405, 0.0721005, 0.118679, 0.169131, 0.219477, 0.438154, 0.912639", \
          "0.0378747, 0.0426586, 0.0528413, 0.0745425, 0.121221, 0.171717, 0.222086, 0.44079, 0.915282", \
          "0.0425939, 0.0474819, 0.057835, 0.079744, 0.126623, 0.177199, 0.227612, 0.446384, 0.92091", \
          "0.0525609, 0.0574866, 0.0679368, 0.0900702, 0.137208, 0.187937, 0.23844, 0.457353, 0.931974", \
          "0.0700916, 0.076386, 0.0888405, 0.112726, 0.160207, 0.211158, 0.261801, 0.481019, 0.955843", \
          "0.0960632, 0.105329, 0.122884, 0.154374, 0.2103, 0.263246, 0.314155, 0.533947, 1.00915", \
          "0.128844, 0.143473, 0.170802, 0.218258, 0.296207, 0.364306, 0.424603, 0.65299, 1.12917", \
          "0.151206, 0.170298, 0.205909, 0.267542, 0.367493, 0.452133, 0.524494, 0.783107, 1.26424", \
          "0.167731, 0.19025, 0.232393, 0.305457, 0.423928, 0.523583, 0.607643, 0.897466, 1.39897" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0256769, 0.0318284, 0.0451755, 0.0740871, 0.136851, 0.204941, 0.272924, 0.568201, 1.20909", \
          "0.0256765, 0.0318309, 0.0451743, 0.0740908, 0.136854, 0.204937, 0.272909, 0.568215, 1.20905", \
          "0.0256832, 0.0318334, 0.0451738, 0.0740908, 0.136856, 0.204937, 0.272922, 0.568225, 1.20907", \
          "0.0268603, 0.0326062, 0.045367, 0.0740976, 0.136848, 0.204949, 0.272917, 0.568238, 1.20905", \
          "0.0353881, 0.0409202, 0.0523211, 0.0778791, 0.137551, 0.204949, 0.272924, 0.568232, 1.20906", \
          "0.0546675, 0.060969, 0.0737031, 0.0992378, 0.15191, 0.213051, 0.277035, 0.568258, 1.20906", \
          "0.0938462, 0.101909, 0.117736, 0.147755, 0.204496, 0.261724, 0.317273, 0.5817, 1.20907", \
          "0.13325, 0.142751, 0.161588, 0.196667, 0.260242, 0.321332, 0.379037, 0.623684, 1.21906", \
          "0.168545, 0.179506, 0.201051, 0.240949, 0.311543, 0.377296, 0.437992, 0.682934, 1.24632" \
          );
        }
      }
    }
  }
}
