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
      capacitance : 0.00256745;
      rise_capacitance : 0.0025683;
      fall_capacitance : 0.0025666;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00249758;
      rise_capacitance : 0.00251438;
      fall_capacitance : 0.00248078;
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
          "0.026476, 0.0308448, 0.040021, 0.0594473, 0.101164, 0.146264, 0.191253, 0.386558, 0.810294", \
          "0.0283852, 0.0328516, 0.0421976, 0.0618209, 0.103686, 0.148849, 0.193874, 0.389226, 0.812979", \
          "0.0333194, 0.0377856, 0.0472272, 0.067052, 0.10914, 0.154413, 0.199493, 0.394948, 0.818767", \
          "0.045483, 0.050126, 0.0593948, 0.0792342, 0.121527, 0.166943, 0.212112, 0.40774, 0.831661", \
          "0.0630302, 0.0706356, 0.084555, 0.108025, 0.150167, 0.19563, 0.240859, 0.436685, 0.860747", \
          "0.0845904, 0.0963842, 0.118232, 0.155363, 0.213714, 0.261735, 0.306815, 0.502486, 0.926536", \
          "0.109476, 0.126763, 0.159366, 0.216332, 0.308134, 0.383644, 0.445752, 0.652917, 1.07623", \
          "0.125183, 0.146585, 0.187126, 0.258834, 0.376947, 0.475748, 0.557508, 0.819624, 1.24645", \
          "0.135184, 0.159814, 0.206559, 0.28957, 0.427808, 0.545048, 0.642809, 0.957809, 1.41757" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0242303, 0.030183, 0.0431077, 0.0711319, 0.131994, 0.198027, 0.263973, 0.550398, 1.172", \
          "0.0242306, 0.0301805, 0.043105, 0.0711348, 0.13199, 0.198027, 0.263967, 0.550396, 1.17202", \
          "0.024231, 0.0301804, 0.0431064, 0.0711303, 0.131998, 0.198029, 0.263961, 0.550406, 1.17197", \
          "0.0291468, 0.0336385, 0.0445643, 0.0711379, 0.131996, 0.19804, 0.263962, 0.550396, 1.17201", \
          "0.0470979, 0.0521816, 0.0611652, 0.0809737, 0.133935, 0.198045, 0.263969, 0.5504, 1.17197", \
          "0.0751678, 0.0833006, 0.0980614, 0.122723, 0.164373, 0.215758, 0.272885, 0.550421, 1.17202", \
          "0.119643, 0.132252, 0.155739, 0.195488, 0.257012, 0.307189, 0.350664, 0.577782, 1.17206", \
          "0.159787, 0.175589, 0.205409, 0.257311, 0.339351, 0.405502, 0.459623, 0.659036, 1.19119", \
          "0.195584, 0.213775, 0.248334, 0.309302, 0.407969, 0.488301, 0.553618, 0.764564, 1.24552" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0319899, 0.0369185, 0.0474007, 0.0697567, 0.117913, 0.170029, 0.222031, 0.447832, 0.937764", \
          "0.0333176, 0.038362, 0.0490209, 0.0715833, 0.119893, 0.172073, 0.224108, 0.449957, 0.939901", \
          "0.0372982, 0.0424338, 0.0532803, 0.0761035, 0.12466, 0.176957, 0.229057, 0.455007, 0.945017", \
          "0.0481797, 0.0531982, 0.064019, 0.0870079, 0.135868, 0.188306, 0.240465, 0.466624, 0.956728", \
          "0.0662509, 0.0738678, 0.0881825, 0.113206, 0.162009, 0.214583, 0.266861, 0.49304, 0.98331", \
          "0.0912627, 0.102462, 0.123592, 0.160721, 0.221936, 0.275403, 0.327508, 0.553678, 1.04363", \
          "0.126076, 0.142343, 0.17312, 0.227496, 0.317841, 0.395075, 0.460487, 0.692559, 1.18174", \
          "0.153278, 0.173557, 0.211893, 0.279808, 0.393145, 0.490535, 0.573192, 0.850326, 1.33895", \
          "0.174855, 0.19829, 0.242666, 0.321301, 0.452865, 0.566261, 0.662753, 0.986713, 1.49747" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0267624, 0.0331489, 0.0469959, 0.077003, 0.142124, 0.212783, 0.283325, 0.589747, 1.25472", \
          "0.0267629, 0.0331452, 0.0469985, 0.0769983, 0.142125, 0.212773, 0.283322, 0.589732, 1.25474", \
          "0.0267502, 0.0331406, 0.0469995, 0.077003, 0.142126, 0.212779, 0.283322, 0.589739, 1.25472", \
          "0.0295212, 0.0349201, 0.0474967, 0.0770037, 0.142132, 0.212789, 0.283326, 0.589756, 1.2547", \
          "0.0431417, 0.0490704, 0.0599187, 0.083504, 0.142878, 0.212797, 0.283339, 0.589773, 1.25474", \
          "0.0668556, 0.0747502, 0.0897907, 0.117, 0.166321, 0.2249, 0.288533, 0.589762, 1.25474", \
          "0.10986, 0.120995, 0.141951, 0.179155, 0.242592, 0.299493, 0.351057, 0.607718, 1.25475", \
          "0.150979, 0.164906, 0.190976, 0.236766, 0.313871, 0.381731, 0.441159, 0.672891, 1.26473", \
          "0.188213, 0.20448, 0.234798, 0.287786, 0.37627, 0.453613, 0.520758, 0.760233, 1.30547" \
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
          "0.0340892, 0.0383793, 0.0475206, 0.0670111, 0.108858, 0.15405, 0.199101, 0.394543, 0.818378", \
          "0.0361413, 0.0404629, 0.0496572, 0.0692094, 0.111107, 0.15632, 0.201381, 0.396832, 0.820679", \
          "0.0412476, 0.0456219, 0.0548983, 0.0745457, 0.116548, 0.161814, 0.2069, 0.402403, 0.826252", \
          "0.0536904, 0.0580372, 0.0673249, 0.0870465, 0.129154, 0.174488, 0.219619, 0.415203, 0.839105", \
          "0.0773679, 0.0835135, 0.0952567, 0.116167, 0.158185, 0.203516, 0.248654, 0.444295, 0.868253", \
          "0.108384, 0.117972, 0.136433, 0.169336, 0.223506, 0.27005, 0.315032, 0.510411, 0.934214", \
          "0.146592, 0.160902, 0.188836, 0.239653, 0.324877, 0.396858, 0.456847, 0.66133, 1.08429", \
          "0.17322, 0.190945, 0.225771, 0.289975, 0.399832, 0.493974, 0.572868, 0.829342, 1.2548", \
          "0.192624, 0.21291, 0.253014, 0.327304, 0.455957, 0.567653, 0.661966, 0.969942, 1.42613" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0315691, 0.0375227, 0.0504615, 0.0785378, 0.139517, 0.205667, 0.271676, 0.558344, 1.18023", \
          "0.0315698, 0.0375231, 0.0504578, 0.0785344, 0.139522, 0.205655, 0.271692, 0.558343, 1.18023", \
          "0.031565, 0.0375225, 0.0504576, 0.0785407, 0.139523, 0.205668, 0.271687, 0.558357, 1.18025", \
          "0.033769, 0.0390214, 0.0509594, 0.0785452, 0.13952, 0.20567, 0.271679, 0.55835, 1.1802", \
          "0.0501595, 0.0549861, 0.0639182, 0.0859586, 0.140829, 0.205681, 0.271698, 0.558378, 1.18023", \
          "0.079874, 0.0873954, 0.101344, 0.125346, 0.168388, 0.221449, 0.279513, 0.558386, 1.18026", \
          "0.126071, 0.13815, 0.160746, 0.199338, 0.259818, 0.309711, 0.354147, 0.584331, 1.18029", \
          "0.165166, 0.18085, 0.210392, 0.261655, 0.342748, 0.408331, 0.462261, 0.663752, 1.19871", \
          "0.198496, 0.216941, 0.251871, 0.313052, 0.411347, 0.491273, 0.556364, 0.767631, 1.25219" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0370444, 0.0419013, 0.0522908, 0.0745648, 0.122663, 0.174764, 0.226755, 0.452539, 0.942461", \
          "0.0390329, 0.0439854, 0.0545139, 0.0769424, 0.125156, 0.177301, 0.229316, 0.455137, 0.945072", \
          "0.0435669, 0.0486273, 0.0593399, 0.0819956, 0.130428, 0.182666, 0.234731, 0.46063, 0.950604", \
          "0.0531878, 0.0582743, 0.0690802, 0.0919697, 0.140684, 0.193086, 0.245246, 0.471306, 0.961373", \
          "0.0701118, 0.0765588, 0.0893499, 0.113916, 0.162945, 0.215568, 0.267869, 0.494239, 0.984548", \
          "0.0953055, 0.10464, 0.122379, 0.154406, 0.211712, 0.26617, 0.318706, 0.5456, 1.03624", \
          "0.128365, 0.142803, 0.169872, 0.217172, 0.295643, 0.3649, 0.426566, 0.661428, 1.15283", \
          "0.153027, 0.171524, 0.206246, 0.26682, 0.366125, 0.451128, 0.524373, 0.78867, 1.28433", \
          "0.172777, 0.194357, 0.234974, 0.30608, 0.422737, 0.52195, 0.606312, 0.900675, 1.41568" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.01758, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0267654, 0.0331495, 0.0469955, 0.0770025, 0.142125, 0.212781, 0.283326, 0.589758, 1.25475", \
          "0.0267663, 0.0331507, 0.0469989, 0.0770011, 0.14213, 0.212785, 0.283326, 0.589761, 1.25472", \
          "0.0267723, 0.0331532, 0.0470006, 0.0770003, 0.142127, 0.212784, 0.283326, 0.589742, 1.25474", \
          "0.0279449, 0.0339028, 0.0471632, 0.0770021, 0.142126, 0.212782, 0.283322, 0.589761, 1.25471", \
          "0.0366383, 0.042365, 0.0541594, 0.0807626, 0.142788, 0.212792, 0.283321, 0.589757, 1.25473", \
          "0.0561093, 0.0625528, 0.0756855, 0.102199, 0.157048, 0.22076, 0.287316, 0.589776, 1.25476", \
          "0.0962755, 0.104248, 0.120166, 0.150753, 0.209522, 0.269127, 0.32706, 0.602832, 1.25483", \
          "0.136391, 0.145843, 0.164558, 0.199899, 0.265114, 0.328458, 0.388581, 0.644242, 1.26422", \
          "0.171904, 0.182876, 0.204479, 0.244526, 0.31636, 0.384179, 0.44718, 0.70259, 1.29106" \
          );
        }
      }
    }
  }
}
