/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_150C_1v80: written by `graze liberty sky130 tt_150C_1v80 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_150C_1v80") {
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
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
  }
  cell ("sky130_fd_sc_hd__a21oi_2") {
    area : 8.758400000;
    cell_footprint : "sky130_fd_sc_hd__a21oi";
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
    pin ("A1") {
      direction : input;
      capacitance : 0.00489708;
      rise_capacitance : 0.00488246;
      fall_capacitance : 0.00491171;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.0053141;
      rise_capacitance : 0.00531234;
      fall_capacitance : 0.00531585;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00504282;
      rise_capacitance : 0.00504274;
      fall_capacitance : 0.0050429;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&!B1) | (!A2&!B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        sdf_cond : "A2&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0575933, 0.0598708, 0.0621027, 0.0670708, 0.0719466, 0.0827819, 0.0934655, 0.117376, 0.14111, 0.194655, 0.248057, 0.368762, 0.489473, 0.762659, 1.03572", \
          "0.0587854, 0.0611121, 0.0634007, 0.0684872, 0.0734755, 0.0845293, 0.095358, 0.119501, 0.143371, 0.197098, 0.250597, 0.371418, 0.492173, 0.765393, 1.0385", \
          "0.0625649, 0.0648807, 0.0671788, 0.0723037, 0.0773448, 0.0885473, 0.0995388, 0.123975, 0.148064, 0.202081, 0.25575, 0.376777, 0.497635, 0.770966, 1.04412", \
          "0.0727575, 0.0750244, 0.0772582, 0.0822779, 0.0872549, 0.0983639, 0.10935, 0.133895, 0.158137, 0.212504, 0.266423, 0.387806, 0.508842, 0.782422, 1.05565", \
          "0.0911119, 0.0937764, 0.0963983, 0.102128, 0.107644, 0.119163, 0.130128, 0.154494, 0.178668, 0.233063, 0.287123, 0.408871, 0.530203, 0.804142, 1.07761", \
          "0.112872, 0.116517, 0.120053, 0.127715, 0.134972, 0.150322, 0.164547, 0.194104, 0.221264, 0.277351, 0.331336, 0.453135, 0.574634, 0.848975, 1.12274", \
          "0.128266, 0.132773, 0.137127, 0.14656, 0.155461, 0.17415, 0.191302, 0.226378, 0.25804, 0.322491, 0.380969, 0.503471, 0.62488, 0.899279, 1.17314", \
          "0.141786, 0.146898, 0.151868, 0.16259, 0.17272, 0.193936, 0.213373, 0.25297, 0.288456, 0.359944, 0.42401, 0.554449, 0.67586, 0.95002, 1.22387", \
          "0.171978, 0.178091, 0.184034, 0.196849, 0.208931, 0.234206, 0.257339, 0.304393, 0.346462, 0.430648, 0.505265, 0.65471, 0.788775, 1.06651, 1.33983", \
          "0.200928, 0.207858, 0.214573, 0.229019, 0.242653, 0.271158, 0.297173, 0.349962, 0.397053, 0.491084, 0.574148, 0.739419, 0.886325, 1.18342, 1.45755" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0403393, 0.043248, 0.046153, 0.052737, 0.0593244, 0.0742507, 0.0891584, 0.122896, 0.156626, 0.232977, 0.309289, 0.481998, 0.654771, 1.04584, 1.43691", \
          "0.0404128, 0.0433039, 0.0462002, 0.0527676, 0.0593469, 0.07426, 0.0891611, 0.122898, 0.156624, 0.232982, 0.309291, 0.482002, 0.654762, 1.04593, 1.43696", \
          "0.0405332, 0.0434012, 0.0462824, 0.0528344, 0.0594, 0.0742819, 0.0891796, 0.122914, 0.156626, 0.23299, 0.309312, 0.481994, 0.654776, 1.04593, 1.43696", \
          "0.040949, 0.04378, 0.0466206, 0.0530838, 0.0595922, 0.074388, 0.0892296, 0.122934, 0.156636, 0.232978, 0.309314, 0.481998, 0.654782, 1.04591, 1.43695", \
          "0.049697, 0.0519944, 0.054349, 0.059846, 0.0655062, 0.0788131, 0.0924988, 0.124329, 0.157066, 0.233024, 0.309314, 0.482011, 0.654798, 1.04594, 1.4369", \
          "0.0739457, 0.0766151, 0.0792873, 0.0852771, 0.0912108, 0.104405, 0.117325, 0.145051, 0.173595, 0.242379, 0.314118, 0.482271, 0.654817, 1.04595, 1.43693", \
          "0.0985219, 0.101409, 0.104277, 0.110734, 0.11715, 0.131323, 0.145182, 0.175263, 0.204234, 0.267263, 0.333503, 0.492488, 0.658351, 1.04594, 1.437", \
          "0.121524, 0.124457, 0.1274, 0.134124, 0.1408, 0.155727, 0.170324, 0.202137, 0.232592, 0.298271, 0.361048, 0.511568, 0.671036, 1.04811, 1.437", \
          "0.166436, 0.169587, 0.172716, 0.180004, 0.187252, 0.203506, 0.219473, 0.254643, 0.288221, 0.360091, 0.427862, 0.572661, 0.719624, 1.07508, 1.44784", \
          "0.204161, 0.207651, 0.211061, 0.218885, 0.22673, 0.244441, 0.261739, 0.29973, 0.336077, 0.413524, 0.486136, 0.639316, 0.783843, 1.12097, 1.47928" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0340371, 0.0353544, 0.0366526, 0.0395256, 0.0423326, 0.0484992, 0.0544836, 0.0676389, 0.0804722, 0.109001, 0.137155, 0.200336, 0.263234, 0.40521, 0.546942", \
          "0.0355167, 0.0368379, 0.0381394, 0.041025, 0.0438355, 0.0500135, 0.0560052, 0.0691708, 0.0820146, 0.110552, 0.138712, 0.201901, 0.264801, 0.406788, 0.548504", \
          "0.0393965, 0.0407236, 0.0420304, 0.044924, 0.0477501, 0.0539574, 0.0599737, 0.0731813, 0.0860508, 0.114623, 0.142798, 0.206013, 0.268926, 0.41092, 0.552645", \
          "0.0496643, 0.050889, 0.0521165, 0.0548913, 0.0576473, 0.0637807, 0.069779, 0.0829954, 0.0958923, 0.124529, 0.152745, 0.216005, 0.27894, 0.420969, 0.562731", \
          "0.0679382, 0.0696687, 0.0713591, 0.0750474, 0.0785454, 0.0859575, 0.0927894, 0.106731, 0.119435, 0.147924, 0.176089, 0.239328, 0.302263, 0.444292, 0.58603", \
          "0.0895618, 0.092, 0.0944012, 0.0995898, 0.104575, 0.115168, 0.125003, 0.145181, 0.163242, 0.199064, 0.230195, 0.293422, 0.356067, 0.497804, 0.639448", \
          "0.103292, 0.106258, 0.109169, 0.115567, 0.121677, 0.134707, 0.146838, 0.171832, 0.194325, 0.239122, 0.278138, 0.353513, 0.418105, 0.559198, 0.700465", \
          "0.112064, 0.115478, 0.118821, 0.126124, 0.133133, 0.148065, 0.162012, 0.190752, 0.216709, 0.2685, 0.31379, 0.401431, 0.476179, 0.62133, 0.762101", \
          "0.1229, 0.127061, 0.131135, 0.140068, 0.148674, 0.167016, 0.184112, 0.219518, 0.251504, 0.315555, 0.371769, 0.481135, 0.574726, 0.752899, 0.903032", \
          "0.127037, 0.131812, 0.136455, 0.146681, 0.156506, 0.177541, 0.197179, 0.23783, 0.27457, 0.348266, 0.412973, 0.53926, 0.647741, 0.854788, 1.02926" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0333594, 0.0348072, 0.0362635, 0.0395481, 0.0428289, 0.0502507, 0.0576746, 0.0744433, 0.0912039, 0.129206, 0.167229, 0.253327, 0.339392, 0.534483, 0.729367", \
          "0.0332556, 0.0347133, 0.0361786, 0.0394724, 0.0427701, 0.0501943, 0.0576363, 0.0744161, 0.0911908, 0.129204, 0.167211, 0.253307, 0.339389, 0.534442, 0.729388", \
          "0.032767, 0.0342951, 0.035802, 0.0391741, 0.0425436, 0.0500622, 0.0575461, 0.0743597, 0.0911508, 0.129188, 0.167235, 0.253345, 0.339457, 0.534453, 0.729391", \
          "0.0341862, 0.0355329, 0.0368836, 0.0399638, 0.0430707, 0.0502073, 0.0574178, 0.0740815, 0.0910614, 0.129155, 0.167235, 0.253344, 0.339456, 0.534506, 0.7293", \
          "0.0467659, 0.048285, 0.0497776, 0.0529922, 0.0560553, 0.0622681, 0.0681106, 0.0819663, 0.0964503, 0.131214, 0.167656, 0.253358, 0.339456, 0.534413, 0.729406", \
          "0.0701023, 0.0721381, 0.0741237, 0.0783857, 0.0824431, 0.0909605, 0.0988436, 0.115092, 0.129827, 0.159796, 0.189967, 0.264078, 0.343571, 0.534498, 0.729323", \
          "0.0927819, 0.0952836, 0.0976924, 0.102889, 0.107784, 0.118067, 0.127553, 0.146825, 0.16423, 0.199328, 0.230844, 0.297061, 0.368129, 0.543182, 0.730386", \
          "0.113139, 0.116018, 0.118801, 0.124809, 0.130452, 0.14224, 0.153026, 0.174968, 0.194561, 0.233928, 0.26883, 0.338819, 0.404602, 0.566728, 0.742894", \
          "0.154291, 0.157909, 0.161451, 0.169016, 0.176125, 0.190848, 0.204194, 0.231085, 0.254837, 0.302073, 0.343629, 0.425955, 0.498545, 0.647883, 0.804306", \
          "0.191299, 0.195631, 0.199807, 0.20873, 0.217064, 0.234391, 0.249943, 0.281101, 0.308499, 0.362381, 0.409454, 0.501915, 0.582974, 0.74369, 0.890869" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B1";
        sdf_cond : "A1&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0741607, 0.0762805, 0.0783886, 0.0831372, 0.0878518, 0.0984449, 0.108958, 0.132608, 0.156141, 0.209277, 0.262302, 0.382163, 0.502007, 0.773217, 1.04431", \
          "0.0757103, 0.0778572, 0.0799881, 0.084776, 0.089527, 0.100179, 0.110739, 0.134456, 0.158026, 0.211218, 0.26427, 0.384163, 0.504018, 0.775242, 1.04636", \
          "0.0801271, 0.0822916, 0.0844443, 0.0892797, 0.0940719, 0.104812, 0.115446, 0.139287, 0.162947, 0.216258, 0.269377, 0.389346, 0.509233, 0.780502, 1.05163", \
          "0.0907297, 0.0928946, 0.0950461, 0.0998913, 0.104696, 0.115476, 0.126146, 0.150077, 0.17381, 0.227283, 0.280518, 0.400644, 0.520621, 0.791965, 1.06314", \
          "0.111654, 0.113923, 0.116141, 0.121063, 0.125898, 0.136682, 0.147339, 0.171263, 0.195024, 0.248558, 0.301867, 0.42215, 0.542265, 0.813793, 1.08505", \
          "0.139291, 0.142309, 0.145276, 0.151823, 0.158152, 0.171854, 0.184853, 0.212462, 0.238302, 0.292579, 0.345921, 0.466316, 0.586534, 0.85827, 1.12967", \
          "0.159699, 0.163356, 0.166946, 0.174848, 0.182457, 0.198822, 0.214217, 0.246538, 0.276372, 0.338222, 0.395083, 0.515832, 0.636038, 0.907821, 1.17925", \
          "0.177163, 0.181281, 0.185321, 0.19421, 0.202779, 0.221184, 0.238474, 0.274633, 0.307823, 0.376065, 0.438143, 0.565827, 0.685979, 0.957596, 1.22898", \
          "0.215219, 0.220034, 0.224758, 0.235155, 0.24517, 0.266707, 0.286953, 0.329307, 0.368147, 0.447653, 0.519406, 0.665054, 0.796884, 1.07162, 1.34254", \
          "0.251389, 0.256767, 0.26204, 0.273636, 0.2848, 0.308762, 0.331255, 0.378239, 0.421274, 0.509298, 0.588581, 0.748836, 0.892843, 1.18612, 1.45771" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0545221, 0.0574372, 0.060354, 0.0669566, 0.0735548, 0.0884693, 0.103357, 0.137007, 0.170596, 0.24663, 0.3226, 0.494388, 0.666128, 1.05491, 1.44353", \
          "0.0545349, 0.0574563, 0.0603703, 0.0669632, 0.0735571, 0.0884741, 0.10336, 0.137011, 0.17061, 0.246633, 0.322596, 0.494383, 0.666155, 1.05492, 1.44342", \
          "0.0545654, 0.0574744, 0.0603891, 0.0669848, 0.0735703, 0.0884824, 0.103365, 0.137016, 0.170612, 0.246636, 0.32259, 0.494386, 0.66615, 1.05494, 1.44352", \
          "0.0546858, 0.0575926, 0.0604871, 0.0670588, 0.0736297, 0.0885139, 0.103385, 0.137016, 0.170612, 0.246651, 0.322606, 0.494395, 0.666168, 1.05493, 1.44354", \
          "0.05986, 0.0624892, 0.0651246, 0.0711535, 0.0772556, 0.0911849, 0.105268, 0.137623, 0.170804, 0.24666, 0.322611, 0.494379, 0.666166, 1.05496, 1.44345", \
          "0.0833068, 0.0860646, 0.0887904, 0.094912, 0.100923, 0.114254, 0.127208, 0.155504, 0.185016, 0.254715, 0.326719, 0.494536, 0.666167, 1.05497, 1.44349", \
          "0.107353, 0.110405, 0.113373, 0.120062, 0.126591, 0.140959, 0.154853, 0.185074, 0.214128, 0.278032, 0.345019, 0.504211, 0.669519, 1.05499, 1.44358", \
          "0.128885, 0.132115, 0.135319, 0.142491, 0.149514, 0.164898, 0.179746, 0.2118, 0.242322, 0.308187, 0.371514, 0.522759, 0.681968, 1.05734, 1.44352", \
          "0.169246, 0.172923, 0.176561, 0.184736, 0.192742, 0.210206, 0.227024, 0.263125, 0.297226, 0.36956, 0.437492, 0.582551, 0.729908, 1.08429, 1.45488", \
          "0.202655, 0.206764, 0.210873, 0.219828, 0.228591, 0.247896, 0.266312, 0.30604, 0.343326, 0.421899, 0.494978, 0.64867, 0.793329, 1.13016, 1.48663" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0396547, 0.0409687, 0.0422663, 0.0451371, 0.0479397, 0.0541027, 0.060086, 0.0732371, 0.0860742, 0.114601, 0.142758, 0.20594, 0.268839, 0.410825, 0.552568", \
          "0.0415124, 0.0428277, 0.0441254, 0.0470018, 0.0498099, 0.0559808, 0.0619649, 0.0751228, 0.0879623, 0.116495, 0.144656, 0.20784, 0.270742, 0.412721, 0.554465", \
          "0.0453827, 0.0467084, 0.0480138, 0.0509098, 0.0537301, 0.0599265, 0.0659292, 0.0791225, 0.0919787, 0.120537, 0.148711, 0.21191, 0.274821, 0.416807, 0.558552", \
          "0.0535035, 0.0548002, 0.0560861, 0.0589479, 0.0617547, 0.067957, 0.0739953, 0.0872613, 0.100181, 0.12883, 0.157053, 0.220318, 0.283257, 0.425287, 0.567045", \
          "0.067967, 0.0695284, 0.0710566, 0.074422, 0.07767, 0.0846627, 0.0912916, 0.10538, 0.118529, 0.147329, 0.17566, 0.239047, 0.302049, 0.444164, 0.585965", \
          "0.0876534, 0.0897621, 0.0918172, 0.0963289, 0.10064, 0.109822, 0.11837, 0.1361, 0.152331, 0.185836, 0.216664, 0.281416, 0.344652, 0.486944, 0.628793", \
          "0.0997966, 0.102423, 0.104988, 0.110595, 0.115956, 0.127367, 0.137954, 0.159736, 0.179321, 0.218778, 0.254102, 0.32619, 0.392375, 0.535305, 0.677343", \
          "0.107067, 0.110103, 0.113079, 0.119579, 0.125809, 0.139067, 0.15136, 0.176634, 0.199299, 0.244519, 0.284309, 0.363761, 0.435319, 0.583318, 0.725673", \
          "0.115031, 0.118791, 0.122477, 0.13055, 0.138286, 0.154811, 0.170161, 0.201778, 0.230148, 0.286519, 0.335657, 0.431374, 0.514779, 0.681702, 0.833148", \
          "0.116982, 0.121295, 0.125515, 0.134795, 0.143713, 0.162745, 0.180494, 0.217125, 0.250033, 0.3155, 0.37252, 0.48297, 0.577882, 0.763311, 0.927825" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0332173, 0.0346748, 0.0361345, 0.0394329, 0.0427244, 0.0501739, 0.0576084, 0.0744039, 0.0911776, 0.129195, 0.167228, 0.253319, 0.339462, 0.534432, 0.729208", \
          "0.0331728, 0.0346241, 0.0360799, 0.0393958, 0.0426852, 0.0501443, 0.0575694, 0.0743923, 0.091161, 0.129196, 0.167208, 0.253305, 0.33937, 0.534483, 0.729326", \
          "0.0329866, 0.0344737, 0.0359482, 0.0392817, 0.0426098, 0.0501016, 0.0575498, 0.0743526, 0.0911694, 0.129196, 0.167235, 0.253246, 0.33944, 0.534482, 0.729358", \
          "0.0338025, 0.0352096, 0.0366288, 0.0398378, 0.0430402, 0.050321, 0.0576221, 0.0743122, 0.0911257, 0.129178, 0.167243, 0.253309, 0.339424, 0.534401, 0.729208", \
          "0.0420155, 0.0433747, 0.0447198, 0.047757, 0.0507462, 0.0573437, 0.0638022, 0.078954, 0.0946216, 0.130868, 0.16787, 0.253367, 0.339462, 0.534376, 0.729264", \
          "0.0618136, 0.0633544, 0.0649058, 0.068272, 0.0715811, 0.0788526, 0.0858423, 0.101078, 0.115919, 0.148415, 0.181468, 0.260668, 0.342926, 0.534578, 0.729321", \
          "0.0826741, 0.0844144, 0.0861893, 0.0900399, 0.0938409, 0.101946, 0.109612, 0.126221, 0.141825, 0.175578, 0.208304, 0.281102, 0.357789, 0.541363, 0.73111", \
          "0.101951, 0.103974, 0.105916, 0.110247, 0.114399, 0.123408, 0.131851, 0.149801, 0.166501, 0.201923, 0.235488, 0.308762, 0.380998, 0.555828, 0.739661", \
          "0.141205, 0.143702, 0.146098, 0.15143, 0.156503, 0.167366, 0.177448, 0.198483, 0.217711, 0.257405, 0.29394, 0.371211, 0.44484, 0.607537, 0.778021", \
          "0.176073, 0.179018, 0.181863, 0.188105, 0.194119, 0.206799, 0.218494, 0.242555, 0.264243, 0.308281, 0.3481, 0.430358, 0.506815, 0.672405, 0.833922" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        sdf_cond : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.051832, 0.0540511, 0.0562529, 0.0611875, 0.0660589, 0.0769253, 0.087632, 0.111566, 0.135263, 0.188609, 0.24174, 0.361718, 0.481598, 0.752887, 1.02401", \
          "0.0524607, 0.0546931, 0.0569105, 0.0618817, 0.0667987, 0.0777663, 0.088573, 0.112685, 0.136517, 0.190052, 0.243291, 0.363401, 0.483362, 0.754703, 1.02587", \
          "0.0554958, 0.0577104, 0.0599138, 0.0648743, 0.0697868, 0.0807781, 0.0916376, 0.115896, 0.139865, 0.193647, 0.247054, 0.367397, 0.48748, 0.758951, 1.03017", \
          "0.0652159, 0.0673567, 0.069494, 0.0743228, 0.0791342, 0.0899703, 0.100729, 0.124893, 0.148866, 0.202761, 0.256309, 0.376911, 0.497159, 0.768878, 1.04022", \
          "0.0889894, 0.0914499, 0.0938505, 0.0991055, 0.104138, 0.114581, 0.124927, 0.148572, 0.172214, 0.225702, 0.27909, 0.399635, 0.519955, 0.791856, 1.06334", \
          "0.12427, 0.127683, 0.131047, 0.138406, 0.14546, 0.160501, 0.174489, 0.203256, 0.229118, 0.282037, 0.334636, 0.454108, 0.573886, 0.845299, 1.11659", \
          "0.153773, 0.157853, 0.161855, 0.170676, 0.179153, 0.197362, 0.214381, 0.249622, 0.281409, 0.344806, 0.400277, 0.518422, 0.63729, 0.907531, 1.17829", \
          "0.179195, 0.183734, 0.188202, 0.198025, 0.207518, 0.22793, 0.247109, 0.287083, 0.323378, 0.396116, 0.459817, 0.58416, 0.702206, 0.97112, 1.24108", \
          "0.229665, 0.234981, 0.240215, 0.251741, 0.262888, 0.286883, 0.309484, 0.356909, 0.400377, 0.488592, 0.566659, 0.719129, 0.850221, 1.11799, 1.38595", \
          "0.27483, 0.280789, 0.28663, 0.299508, 0.311945, 0.338669, 0.363848, 0.4167, 0.465284, 0.564488, 0.653022, 0.827532, 0.97819, 1.26745, 1.53373" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0541904, 0.0571404, 0.0600824, 0.0667356, 0.0733794, 0.0883637, 0.103287, 0.136994, 0.170597, 0.246641, 0.3226, 0.494349, 0.666168, 1.05489, 1.44346", \
          "0.0541057, 0.0570642, 0.0600132, 0.0666925, 0.0733435, 0.0883458, 0.103282, 0.136983, 0.170603, 0.246642, 0.322598, 0.494384, 0.666124, 1.05492, 1.4435", \
          "0.053874, 0.0568508, 0.0598274, 0.0665405, 0.0732219, 0.0882748, 0.103236, 0.136979, 0.170604, 0.246645, 0.322586, 0.494381, 0.666107, 1.05495, 1.44353", \
          "0.0536933, 0.0565186, 0.0593651, 0.0658622, 0.0724102, 0.0878092, 0.102952, 0.136884, 0.170568, 0.246649, 0.322602, 0.494394, 0.666125, 1.0549, 1.44354", \
          "0.0657483, 0.0680855, 0.0704525, 0.0759087, 0.0814637, 0.094321, 0.10753, 0.138513, 0.170718, 0.246532, 0.322598, 0.494379, 0.666152, 1.05496, 1.44349", \
          "0.0880645, 0.0916499, 0.0951447, 0.102713, 0.10995, 0.125209, 0.139282, 0.165845, 0.193146, 0.258664, 0.328028, 0.49428, 0.666151, 1.05497, 1.44356", \
          "0.106465, 0.110663, 0.114797, 0.123771, 0.132318, 0.150325, 0.166955, 0.200848, 0.231198, 0.291438, 0.354327, 0.506762, 0.669191, 1.0549, 1.44343", \
          "0.12263, 0.12725, 0.131822, 0.141769, 0.151292, 0.171447, 0.190148, 0.228342, 0.26246, 0.330298, 0.389832, 0.532712, 0.685785, 1.05617, 1.44354", \
          "0.15548, 0.160817, 0.166064, 0.177461, 0.188499, 0.211935, 0.233771, 0.279128, 0.319973, 0.401598, 0.472756, 0.612385, 0.751681, 1.09083, 1.45405", \
          "0.185638, 0.191512, 0.197377, 0.209907, 0.222007, 0.24771, 0.271776, 0.321834, 0.367483, 0.459659, 0.540542, 0.698005, 0.83516, 1.15373, 1.4957" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0138597, 0.0145439, 0.0152169, 0.0167129, 0.01818, 0.0214428, 0.0246571, 0.0318371, 0.038976, 0.0550788, 0.0711501, 0.107466, 0.143786, 0.225973, 0.308108", \
          "0.0158529, 0.0165501, 0.0172387, 0.0187699, 0.0202701, 0.0235886, 0.0268384, 0.0340796, 0.0412572, 0.057413, 0.0735029, 0.109849, 0.146188, 0.228383, 0.310531", \
          "0.0206704, 0.0214231, 0.0220988, 0.0236171, 0.0251251, 0.0284708, 0.0317618, 0.03908, 0.0462943, 0.0624981, 0.0786259, 0.115015, 0.151376, 0.233595, 0.315752", \
          "0.027126, 0.0283061, 0.0294346, 0.0318391, 0.0340636, 0.0385975, 0.0426098, 0.0504183, 0.0576389, 0.0738763, 0.0900386, 0.126449, 0.162813, 0.245054, 0.327235", \
          "0.0337279, 0.0355025, 0.0372043, 0.0408407, 0.0442218, 0.0511606, 0.0573419, 0.0694559, 0.0798247, 0.0994943, 0.116069, 0.152376, 0.188703, 0.270839, 0.352952", \
          "0.0381028, 0.0407185, 0.043252, 0.0486358, 0.053663, 0.0640172, 0.0732832, 0.0915681, 0.10732, 0.137361, 0.162499, 0.209323, 0.248013, 0.329746, 0.411706", \
          "0.0371103, 0.0404092, 0.0435799, 0.0504098, 0.0567699, 0.0698788, 0.0816266, 0.104835, 0.124885, 0.163246, 0.195479, 0.255666, 0.305379, 0.397216, 0.478664", \
          "0.0333361, 0.0372063, 0.0409002, 0.0488319, 0.0562566, 0.0715729, 0.0853113, 0.1125, 0.136026, 0.181074, 0.218997, 0.289987, 0.348742, 0.457261, 0.546312", \
          "0.0202039, 0.0249146, 0.0294668, 0.039226, 0.0484563, 0.067655, 0.0849315, 0.119277, 0.14906, 0.206225, 0.25445, 0.34492, 0.420043, 0.559169, 0.673357", \
          "0.003788, 0.009072, 0.014198, 0.025358, 0.035908, 0.058212, 0.078416, 0.118356, 0.152946, 0.219645, 0.276211, 0.38245, 0.470772, 0.634671, 0.769478" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0138061, 0.0147567, 0.0156888, 0.0177554, 0.0197831, 0.0242519, 0.0286143, 0.0383101, 0.0478771, 0.0694677, 0.0910367, 0.139754, 0.188604, 0.299244, 0.409965", \
          "0.0138034, 0.014752, 0.0156851, 0.0177551, 0.0197789, 0.0242462, 0.0286164, 0.0383074, 0.0478908, 0.0694789, 0.0910505, 0.139759, 0.188583, 0.299251, 0.409963", \
          "0.0152564, 0.0160151, 0.016781, 0.018552, 0.0203489, 0.0244498, 0.0286186, 0.0383154, 0.0478816, 0.0694774, 0.0910511, 0.139884, 0.188557, 0.299123, 0.409993", \
          "0.0238934, 0.0244914, 0.0250676, 0.0263844, 0.0274775, 0.0303287, 0.0334876, 0.0412953, 0.0496093, 0.0697151, 0.0910383, 0.139815, 0.188673, 0.299315, 0.409964", \
          "0.0390769, 0.0398402, 0.0406132, 0.0423287, 0.0439995, 0.0476687, 0.0511137, 0.0583837, 0.0649458, 0.0805699, 0.0980799, 0.141813, 0.188861, 0.299337, 0.409968", \
          "0.0659885, 0.0670029, 0.0680561, 0.0703471, 0.0726171, 0.0775813, 0.0823208, 0.0923003, 0.101423, 0.119882, 0.136223, 0.170461, 0.208664, 0.305574, 0.410858", \
          "0.091658, 0.0929186, 0.0941771, 0.0969956, 0.099739, 0.105779, 0.111573, 0.123733, 0.134904, 0.157472, 0.177371, 0.21647, 0.250636, 0.334007, 0.428335", \
          "0.11478, 0.116239, 0.11768, 0.120946, 0.124094, 0.131107, 0.137731, 0.151712, 0.164446, 0.190337, 0.213108, 0.258007, 0.296721, 0.374427, 0.459792", \
          "0.161765, 0.163617, 0.165403, 0.169433, 0.173521, 0.182251, 0.190596, 0.208033, 0.223866, 0.255692, 0.283679, 0.338864, 0.386405, 0.478151, 0.556402", \
          "0.204289, 0.206491, 0.208586, 0.213391, 0.218114, 0.228439, 0.238206, 0.258701, 0.277125, 0.314159, 0.346375, 0.409764, 0.464423, 0.569616, 0.659607" \
          );
        }
      }
    }
  }
}
