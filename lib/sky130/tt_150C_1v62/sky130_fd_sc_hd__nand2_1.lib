/* grazespan_sky130_fd_sc_hd__nand2_1_tt_150C_1v62: written by `graze liberty sky130 tt_150C_1v62 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_150C_1v62") {
  /* model extrapolation: tt_150C_1v62 lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.62;
  operating_conditions ("tt_150C_1v62") {
    process : 1;
    temperature : 150;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_150C_1v62";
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
      capacitance : 0.00254885;
      rise_capacitance : 0.00254957;
      fall_capacitance : 0.00254814;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00248046;
      rise_capacitance : 0.00249643;
      fall_capacitance : 0.00246449;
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
          "0.0283888, 0.0329982, 0.0425342, 0.0624448, 0.104539, 0.194217, 0.385836, 0.795754", \
          "0.0302902, 0.0350073, 0.0447295, 0.0648569, 0.107129, 0.196923, 0.388603, 0.798553", \
          "0.0352998, 0.0400132, 0.0498393, 0.0701914, 0.112724, 0.202714, 0.394522, 0.804521", \
          "0.0481634, 0.0526892, 0.0623307, 0.082695, 0.125451, 0.215717, 0.407737, 0.817868", \
          "0.0686602, 0.0761462, 0.0897323, 0.11246, 0.155004, 0.245392, 0.437659, 0.847984", \
          "0.0967551, 0.10839, 0.129703, 0.165686, 0.222028, 0.313617, 0.505728, 0.916112", \
          "0.135643, 0.152817, 0.184813, 0.240178, 0.328663, 0.46093, 0.661548, 1.07117", \
          "0.191944, 0.216483, 0.262536, 0.343631, 0.477346, 0.68376, 0.984799, 1.42495" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0257488, 0.0319561, 0.0452416, 0.0736769, 0.134538, 0.264767, 0.543401, 1.13968", \
          "0.0257465, 0.0319578, 0.0452409, 0.0736794, 0.134533, 0.264767, 0.543405, 1.13967", \
          "0.0257515, 0.0319594, 0.0452465, 0.0736743, 0.134536, 0.26477, 0.543406, 1.13969", \
          "0.0296739, 0.0345715, 0.0461486, 0.0736803, 0.134546, 0.264765, 0.543424, 1.1397", \
          "0.0472593, 0.0522769, 0.0609309, 0.0818446, 0.135839, 0.264773, 0.543427, 1.13967", \
          "0.0755164, 0.083457, 0.0977184, 0.121611, 0.163177, 0.272021, 0.543446, 1.13968", \
          "0.120428, 0.132835, 0.155585, 0.193785, 0.252749, 0.343847, 0.567446, 1.13974", \
          "0.196556, 0.21448, 0.248305, 0.30727, 0.401695, 0.54059, 0.742836, 1.20738" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0303048, 0.0348622, 0.0444288, 0.0645946, 0.107414, 0.198779, 0.394117, 0.812026", \
          "0.0316798, 0.0363387, 0.046065, 0.066405, 0.109358, 0.200807, 0.396185, 0.814108", \
          "0.0356474, 0.0403924, 0.0502823, 0.0708465, 0.114018, 0.20563, 0.401087, 0.819072", \
          "0.0461203, 0.0509333, 0.0608014, 0.0815159, 0.124945, 0.21673, 0.412365, 0.830439", \
          "0.0621083, 0.069491, 0.0831982, 0.106977, 0.150398, 0.242383, 0.438035, 0.856182", \
          "0.082122, 0.0930686, 0.113457, 0.148907, 0.206699, 0.301335, 0.496922, 0.91481", \
          "0.104948, 0.12098, 0.150914, 0.203246, 0.289176, 0.423409, 0.631829, 1.04888", \
          "0.125712, 0.148893, 0.192317, 0.268534, 0.394635, 0.593563, 0.896804, 1.35555" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0256974, 0.0316426, 0.0443562, 0.0715438, 0.129704, 0.254161, 0.520379, 1.09015", \
          "0.0256971, 0.0316419, 0.0443602, 0.0715484, 0.129712, 0.254162, 0.520398, 1.0901", \
          "0.0256768, 0.0316388, 0.0443612, 0.0715506, 0.129717, 0.254164, 0.520398, 1.09013", \
          "0.0290246, 0.0339349, 0.0452352, 0.0715375, 0.12972, 0.254157, 0.520412, 1.09012", \
          "0.0427282, 0.0483831, 0.0589685, 0.0796801, 0.13137, 0.254171, 0.520408, 1.09008", \
          "0.066546, 0.0741726, 0.0884617, 0.114007, 0.158676, 0.262813, 0.520403, 1.09013", \
          "0.109447, 0.120286, 0.140471, 0.175781, 0.235075, 0.334008, 0.548356, 1.09017", \
          "0.187197, 0.203066, 0.23239, 0.283236, 0.366978, 0.501581, 0.719946, 1.16756" \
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
          "0.0368543, 0.0413492, 0.0508089, 0.070736, 0.11293, 0.202729, 0.394463, 0.804463", \
          "0.0389354, 0.0434662, 0.0529891, 0.0729879, 0.115239, 0.205081, 0.396837, 0.806844", \
          "0.0441676, 0.0487572, 0.0583659, 0.0784732, 0.120848, 0.21078, 0.402593, 0.812627", \
          "0.056975, 0.061548, 0.0711738, 0.0913623, 0.13386, 0.223928, 0.415832, 0.825932", \
          "0.0834135, 0.0894435, 0.100871, 0.121469, 0.163872, 0.253962, 0.44596, 0.856131", \
          "0.12118, 0.130587, 0.148502, 0.180258, 0.232397, 0.322687, 0.514433, 0.924491", \
          "0.173816, 0.187956, 0.215198, 0.264352, 0.346223, 0.472733, 0.670807, 1.07998", \
          "0.250571, 0.270788, 0.310138, 0.382459, 0.506513, 0.703876, 0.997818, 1.43438" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0338579, 0.0400823, 0.0534029, 0.0819156, 0.142914, 0.273356, 0.552246, 1.14884", \
          "0.033859, 0.0400828, 0.053401, 0.0819159, 0.142921, 0.273366, 0.552265, 1.14884", \
          "0.0338588, 0.0400851, 0.0534072, 0.0819148, 0.14292, 0.273352, 0.552272, 1.14883", \
          "0.0353464, 0.0409862, 0.0535622, 0.0819213, 0.142924, 0.273356, 0.552265, 1.14884", \
          "0.0506726, 0.0550912, 0.0646581, 0.0877707, 0.143668, 0.273375, 0.552256, 1.14879", \
          "0.0806369, 0.0879323, 0.101401, 0.12463, 0.168019, 0.279555, 0.552279, 1.14886", \
          "0.127853, 0.139605, 0.161297, 0.198169, 0.25604, 0.348048, 0.574919, 1.14883", \
          "0.201727, 0.219763, 0.253649, 0.312346, 0.405999, 0.544012, 0.746535, 1.21485" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0351756, 0.0396654, 0.0491533, 0.0692425, 0.112012, 0.203355, 0.398671, 0.816573", \
          "0.0371753, 0.0417513, 0.0513607, 0.0715825, 0.114451, 0.205853, 0.401203, 0.819121", \
          "0.041592, 0.046267, 0.0560371, 0.0764581, 0.119515, 0.211037, 0.406453, 0.824412", \
          "0.0507635, 0.0555063, 0.0653719, 0.0860007, 0.129303, 0.221056, 0.416624, 0.83466", \
          "0.06585, 0.0720024, 0.0840095, 0.106807, 0.150574, 0.242674, 0.438532, 0.856768", \
          "0.0864603, 0.0955238, 0.112516, 0.142712, 0.195571, 0.291109, 0.487526, 0.906139", \
          "0.108209, 0.122354, 0.14857, 0.193924, 0.268076, 0.388772, 0.597695, 1.01729", \
          "0.12541, 0.14675, 0.186455, 0.255282, 0.366985, 0.540412, 0.810973, 1.267" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.025698, 0.0316426, 0.0443578, 0.0715449, 0.129709, 0.254155, 0.520392, 1.09014", \
          "0.0256974, 0.0316415, 0.0443576, 0.0715489, 0.129716, 0.254157, 0.520383, 1.09015", \
          "0.0257099, 0.0316507, 0.0443626, 0.0715504, 0.129713, 0.254149, 0.520392, 1.09013", \
          "0.027197, 0.0326914, 0.0447617, 0.0715645, 0.129712, 0.254157, 0.520415, 1.09009", \
          "0.0362458, 0.0416028, 0.0526287, 0.0762379, 0.130965, 0.254174, 0.520392, 1.09011", \
          "0.0561441, 0.062249, 0.0744742, 0.0987902, 0.147661, 0.260243, 0.520441, 1.09014", \
          "0.0966236, 0.104287, 0.119355, 0.147913, 0.201536, 0.306202, 0.53963, 1.09061", \
          "0.172797, 0.18333, 0.20381, 0.241754, 0.308621, 0.427623, 0.652717, 1.14283" \
          );
        }
      }
    }
  }
}
