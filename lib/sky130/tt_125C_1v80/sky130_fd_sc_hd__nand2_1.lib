/* grazespan_sky130_fd_sc_hd__nand2_1_tt_125C_1v80: written by `graze liberty sky130 tt_125C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_125C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_125C_1v80") {
    process : 1;
    temperature : 125;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_125C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.03525, 0.04804, 0.1028");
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
      capacitance : 0.00257078;
      rise_capacitance : 0.00257131;
      fall_capacitance : 0.00257024;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00250579;
      rise_capacitance : 0.00252137;
      fall_capacitance : 0.00249021;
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
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.024966, 0.029077, 0.0375444, 0.0551352, 0.0922295, 0.171164, 0.255527, 0.339786, 0.700487", \
          "0.0267262, 0.0309126, 0.0395463, 0.0573575, 0.0946434, 0.173708, 0.258117, 0.342407, 0.703142", \
          "0.0315832, 0.0357179, 0.0443771, 0.0623661, 0.0999096, 0.179189, 0.26369, 0.348026, 0.708834", \
          "0.0434679, 0.0480779, 0.0564864, 0.0743574, 0.112029, 0.191572, 0.276201, 0.360614, 0.721559", \
          "0.0612284, 0.0681981, 0.080977, 0.102774, 0.14048, 0.219994, 0.304733, 0.389239, 0.750366", \
          "0.0869237, 0.0972013, 0.116338, 0.149376, 0.202358, 0.285739, 0.370178, 0.45458, 0.815675", \
          "0.126779, 0.141327, 0.168663, 0.216952, 0.29666, 0.419772, 0.519645, 0.604776, 0.964615", \
          "0.161897, 0.179761, 0.213345, 0.27284, 0.372463, 0.529726, 0.658243, 0.765066, 1.13456", \
          "0.192309, 0.212822, 0.251354, 0.31966, 0.434423, 0.618034, 0.769828, 0.896343, 1.30569" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0224382, 0.0278908, 0.0395764, 0.0645802, 0.11809, 0.232597, 0.355133, 0.477555, 1.00184", \
          "0.0224385, 0.0278967, 0.039578, 0.0645789, 0.118085, 0.232591, 0.355142, 0.47758, 1.00183", \
          "0.0224416, 0.0278932, 0.0395809, 0.0645741, 0.118094, 0.2326, 0.355118, 0.477569, 1.00179", \
          "0.0279109, 0.0319327, 0.0415759, 0.0646873, 0.118097, 0.232598, 0.355133, 0.477583, 1.00178", \
          "0.0437307, 0.048745, 0.0580069, 0.0754742, 0.121093, 0.232604, 0.355149, 0.477592, 1.00183", \
          "0.0676646, 0.0753073, 0.0893204, 0.113116, 0.152081, 0.244401, 0.357423, 0.477582, 1.00185", \
          "0.106908, 0.117865, 0.138584, 0.174794, 0.232876, 0.321879, 0.411837, 0.512308, 1.00241", \
          "0.143759, 0.15704, 0.182423, 0.227522, 0.302139, 0.416061, 0.509072, 0.595289, 1.03291", \
          "0.177297, 0.192448, 0.221208, 0.27288, 0.35982, 0.495151, 0.604357, 0.696032, 1.09411" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0251753, 0.0289853, 0.0369692, 0.0537599, 0.0893783, 0.165342, 0.246576, 0.327723, 0.675113", \
          "0.0264595, 0.0303582, 0.0384793, 0.0554308, 0.0911796, 0.167225, 0.248488, 0.329649, 0.677064", \
          "0.0302063, 0.0341486, 0.0423854, 0.059519, 0.0954666, 0.171664, 0.252989, 0.334183, 0.681639", \
          "0.0390631, 0.043706, 0.0522457, 0.0694131, 0.105517, 0.181865, 0.263296, 0.344538, 0.692074", \
          "0.0499639, 0.0567954, 0.0695375, 0.0917321, 0.129125, 0.205494, 0.286896, 0.368126, 0.715786", \
          "0.0611977, 0.0710228, 0.089471, 0.121955, 0.175565, 0.260179, 0.34131, 0.422442, 0.769612", \
          "0.0689089, 0.0828997, 0.109162, 0.155646, 0.233386, 0.357173, 0.460276, 0.547511, 0.893412", \
          "0.0676785, 0.0849475, 0.117384, 0.174734, 0.270903, 0.425449, 0.555093, 0.664817, 1.03493", \
          "0.061824, 0.081655, 0.118941, 0.184993, 0.295697, 0.474175, 0.624767, 0.752655, 1.17591" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0213911, 0.0263533, 0.0369568, 0.0596486, 0.108195, 0.212042, 0.323166, 0.434252, 0.909726", \
          "0.0213897, 0.0263537, 0.0369602, 0.0596537, 0.108197, 0.212053, 0.323177, 0.434254, 0.909698", \
          "0.0213363, 0.0263278, 0.0369618, 0.0596544, 0.108193, 0.212054, 0.323197, 0.434223, 0.909724", \
          "0.0269402, 0.0306691, 0.0393967, 0.0600984, 0.108201, 0.212041, 0.323203, 0.434252, 0.909651", \
          "0.0395118, 0.044741, 0.0546829, 0.0722916, 0.112758, 0.212058, 0.323188, 0.434263, 0.909747", \
          "0.0615013, 0.0685613, 0.0818612, 0.105646, 0.146798, 0.228673, 0.328432, 0.434858, 0.909768", \
          "0.101438, 0.11124, 0.129594, 0.162189, 0.217516, 0.309491, 0.393371, 0.481611, 0.913757", \
          "0.140091, 0.152217, 0.17487, 0.214607, 0.281716, 0.391987, 0.488218, 0.573404, 0.958546", \
          "0.175402, 0.189399, 0.215639, 0.261439, 0.33804, 0.463396, 0.571927, 0.666933, 1.03278" \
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
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0326867, 0.0366434, 0.0449615, 0.0624829, 0.0995869, 0.178574, 0.262968, 0.347257, 0.708001", \
          "0.0346325, 0.0386304, 0.0470221, 0.0646267, 0.101802, 0.180835, 0.265246, 0.349547, 0.7103", \
          "0.0396356, 0.0436775, 0.052141, 0.0698554, 0.107158, 0.186296, 0.270747, 0.355067, 0.715855", \
          "0.0520796, 0.056061, 0.0644879, 0.0822186, 0.11961, 0.198869, 0.283386, 0.367734, 0.72859", \
          "0.0755198, 0.0811744, 0.0919735, 0.111315, 0.148489, 0.227687, 0.312225, 0.396598, 0.757503", \
          "0.109431, 0.117855, 0.134104, 0.163427, 0.212572, 0.2939, 0.378138, 0.462361, 0.823072", \
          "0.161051, 0.173032, 0.196392, 0.23948, 0.313449, 0.43133, 0.528692, 0.613105, 0.972507", \
          "0.206687, 0.22126, 0.249741, 0.302686, 0.39506, 0.545482, 0.670567, 0.775404, 1.14282", \
          "0.246692, 0.263267, 0.295732, 0.356116, 0.462197, 0.637574, 0.785154, 0.90916, 1.31423" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0300636, 0.0355336, 0.047233, 0.0722889, 0.125901, 0.240567, 0.363197, 0.485745, 1.01023", \
          "0.0300663, 0.0355343, 0.0472366, 0.0722876, 0.125896, 0.240567, 0.363202, 0.485758, 1.01016", \
          "0.0300625, 0.0355355, 0.04724, 0.0722919, 0.125895, 0.240569, 0.363227, 0.485762, 1.01021", \
          "0.0327495, 0.0374894, 0.0481007, 0.0722923, 0.125909, 0.24057, 0.363226, 0.48576, 1.0102", \
          "0.0480827, 0.0527379, 0.0612461, 0.0806643, 0.128092, 0.240577, 0.363208, 0.48575, 1.01024", \
          "0.0740165, 0.0810598, 0.0941702, 0.117035, 0.156388, 0.251083, 0.365162, 0.485789, 1.01017", \
          "0.114044, 0.124709, 0.144866, 0.180083, 0.237029, 0.325601, 0.417319, 0.518927, 1.01067", \
          "0.149035, 0.162428, 0.187741, 0.232672, 0.306662, 0.419819, 0.512472, 0.600052, 1.04018", \
          "0.17977, 0.195213, 0.224425, 0.276731, 0.363894, 0.498856, 0.607847, 0.699394, 1.10048" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0294372, 0.0331896, 0.0410977, 0.0578215, 0.0933919, 0.169329, 0.250554, 0.331701, 0.679091", \
          "0.0312201, 0.0350503, 0.0430786, 0.0599283, 0.095593, 0.171595, 0.252842, 0.333993, 0.681406", \
          "0.0349482, 0.0388545, 0.047013, 0.064047, 0.0998946, 0.17601, 0.257298, 0.338477, 0.685925", \
          "0.0422504, 0.0465739, 0.0550126, 0.0722036, 0.108271, 0.184612, 0.265993, 0.347222, 0.694747", \
          "0.0525376, 0.0581888, 0.0690251, 0.0892281, 0.126799, 0.203479, 0.285047, 0.366373, 0.71406", \
          "0.0628622, 0.0712768, 0.0870473, 0.114862, 0.162301, 0.245789, 0.32774, 0.409301, 0.757413", \
          "0.0667448, 0.0793604, 0.102907, 0.144052, 0.211918, 0.320932, 0.417257, 0.504758, 0.854924", \
          "0.0618031, 0.0775583, 0.107086, 0.158846, 0.244224, 0.379403, 0.493903, 0.594239, 0.964464", \
          "0.052888, 0.07108, 0.105222, 0.165282, 0.264623, 0.4218, 0.553548, 0.666646, 1.06903" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0213943, 0.0263511, 0.0369642, 0.0596462, 0.108194, 0.21204, 0.323196, 0.43424, 0.909731", \
          "0.021396, 0.0263551, 0.036964, 0.0596541, 0.108196, 0.212036, 0.32317, 0.434247, 0.909718", \
          "0.0214293, 0.0263711, 0.0369608, 0.0596549, 0.108194, 0.212054, 0.32319, 0.434257, 0.90973", \
          "0.0241817, 0.0285187, 0.0382461, 0.0599479, 0.108194, 0.212055, 0.323203, 0.43426, 0.90971", \
          "0.0339961, 0.0385081, 0.0478531, 0.0670289, 0.111134, 0.2121, 0.323199, 0.434241, 0.909752", \
          "0.0541884, 0.0595238, 0.070193, 0.0910788, 0.13255, 0.222615, 0.327244, 0.435346, 0.909721", \
          "0.0935827, 0.100278, 0.113628, 0.13902, 0.18629, 0.276123, 0.368093, 0.464581, 0.914077", \
          "0.131469, 0.139593, 0.15566, 0.185652, 0.239825, 0.337896, 0.433269, 0.52527, 0.942354", \
          "0.164759, 0.174241, 0.192853, 0.227247, 0.288037, 0.394709, 0.495341, 0.590245, 0.988867" \
          );
        }
      }
    }
  }
}
