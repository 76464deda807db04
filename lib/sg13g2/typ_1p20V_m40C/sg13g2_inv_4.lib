/* grazespan_sg13g2_inv_4_typ_1p20V_m40C: written by `graze liberty sg13g2 typ_1p20V_m40C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_typ_1p20V_m40C") {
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
  nom_temperature : -40;
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_m40C") {
    process : 1;
    temperature : -40;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_m40C";
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_inv_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
  }
  cell ("sg13g2_inv_4") {
    area : 10.8864;
    cell_footprint : "inv";
    pin ("A") {
      direction : input;
      capacitance : 0.0127125;
      rise_capacitance : 0.0127108;
      fall_capacitance : 0.0127141;
    }
    pin ("Y") {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00881295, 0.00961395, 0.0117978, 0.0147566, 0.0175894, 0.0255795, 0.0334312, 0.0561184, 0.0787255, 0.144604, 0.210514, 0.402529, 0.594559", \
          "0.0114797, 0.0122135, 0.0143054, 0.0172455, 0.0201, 0.0281725, 0.0360811, 0.0588508, 0.0814988, 0.147411, 0.213337, 0.405382, 0.597398", \
          "0.0166783, 0.0177731, 0.0204587, 0.0234205, 0.0262226, 0.0342825, 0.0422274, 0.0650996, 0.0878035, 0.153795, 0.219746, 0.411823, 0.603841", \
          "0.0233705, 0.0251813, 0.0296355, 0.0347876, 0.0390221, 0.0486232, 0.0565282, 0.0794064, 0.102154, 0.168232, 0.234235, 0.426363, 0.618428", \
          "0.0281985, 0.0306359, 0.0366566, 0.0436428, 0.049383, 0.0623819, 0.0724183, 0.0957783, 0.11852, 0.184627, 0.250637, 0.442808, 0.634878", \
          "0.0317243, 0.034662, 0.0419646, 0.0504998, 0.0575276, 0.073455, 0.085711, 0.112236, 0.134971, 0.201077, 0.267095, 0.459262, 0.651354", \
          "0.0373494, 0.0411658, 0.0507382, 0.0620832, 0.0715205, 0.093039, 0.10963, 0.145336, 0.17203, 0.238321, 0.30435, 0.496506, 0.688578", \
          "0.0412685, 0.0457637, 0.0571154, 0.0706824, 0.0820638, 0.108236, 0.12852, 0.172201, 0.204717, 0.275643, 0.341671, 0.533829, 0.725854", \
          "0.0470224, 0.0527243, 0.0671985, 0.0846689, 0.0994695, 0.134035, 0.161205, 0.220182, 0.264089, 0.356708, 0.426128, 0.618293, 0.810315", \
          "0.0504755, 0.0571173, 0.0740374, 0.0945599, 0.112065, 0.153244, 0.185959, 0.257705, 0.3114, 0.424505, 0.50775, 0.702834, 0.894818", \
          "0.0542043, 0.0624485, 0.0836225, 0.109504, 0.1317, 0.184559, 0.227061, 0.321972, 0.394056, 0.546755, 0.658834, 0.893559, 1.08586", \
          "0.054917, 0.064412, 0.088834, 0.118865, 0.144763, 0.206755, 0.25699, 0.370285, 0.457332, 0.643532, 0.780578, 1.06655, 1.27686" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0050562, 0.00595079, 0.00856629, 0.0123924, 0.0162193, 0.0273836, 0.0385581, 0.071117, 0.103682, 0.198678, 0.293761, 0.570832, 0.847879", \
          "0.00507434, 0.00595914, 0.00857326, 0.0123963, 0.0162208, 0.0273897, 0.0385629, 0.0711229, 0.103684, 0.198668, 0.293757, 0.570835, 0.847926", \
          "0.00863634, 0.00905558, 0.0105953, 0.0134562, 0.0167212, 0.0273902, 0.0385635, 0.0711233, 0.103676, 0.198676, 0.293769, 0.570848, 0.847931", \
          "0.0146537, 0.0156519, 0.0181747, 0.021181, 0.023599, 0.0312544, 0.0404682, 0.071128, 0.103682, 0.198674, 0.293762, 0.570854, 0.847931", \
          "0.0202365, 0.0216197, 0.0249832, 0.0289098, 0.0321854, 0.0398511, 0.04716, 0.0737075, 0.104039, 0.198667, 0.293761, 0.570825, 0.847937", \
          "0.0250207, 0.0267402, 0.030913, 0.0357032, 0.0396559, 0.0488058, 0.0561294, 0.0792469, 0.107002, 0.19868, 0.293775, 0.570862, 0.847944", \
          "0.0341619, 0.0364815, 0.042251, 0.0488737, 0.0542486, 0.0663317, 0.0757807, 0.0973669, 0.120283, 0.201847, 0.293785, 0.570844, 0.847949", \
          "0.0420191, 0.0448583, 0.051911, 0.0600775, 0.0667478, 0.0816428, 0.0930315, 0.118231, 0.138766, 0.211577, 0.297157, 0.570846, 0.847908", \
          "0.0575032, 0.0612126, 0.0705359, 0.0815153, 0.0906417, 0.111135, 0.126693, 0.159866, 0.185087, 0.247183, 0.320295, 0.57237, 0.847896", \
          "0.0712318, 0.075647, 0.0867274, 0.0999696, 0.111011, 0.136244, 0.155527, 0.196265, 0.226458, 0.292826, 0.356186, 0.586291, 0.848922", \
          "0.0992359, 0.104797, 0.118947, 0.136072, 0.15059, 0.184284, 0.210542, 0.266578, 0.307462, 0.393683, 0.459465, 0.650512, 0.882184", \
          "0.125164, 0.131528, 0.147943, 0.168081, 0.185267, 0.225666, 0.257512, 0.326558, 0.377236, 0.482255, 0.560083, 0.741188, 0.946807" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00826448, 0.00893592, 0.0107469, 0.0131717, 0.015475, 0.0219666, 0.0283487, 0.0468029, 0.0652037, 0.118828, 0.172484, 0.328815, 0.485138", \
          "0.0110076, 0.0116384, 0.0134108, 0.0158538, 0.0182, 0.0247843, 0.031216, 0.0497438, 0.0681681, 0.121824, 0.175491, 0.331835, 0.488165", \
          "0.016475, 0.0174218, 0.0197516, 0.0223756, 0.0247047, 0.0313299, 0.0378139, 0.0564267, 0.0749025, 0.128607, 0.182296, 0.338666, 0.495", \
          "0.0242577, 0.0258664, 0.0298108, 0.0343485, 0.0380638, 0.0464514, 0.0530505, 0.0717173, 0.0902289, 0.14398, 0.197694, 0.354095, 0.510441", \
          "0.0303346, 0.0325452, 0.0379606, 0.0442122, 0.0493146, 0.0607814, 0.0695594, 0.0891561, 0.107678, 0.161453, 0.215147, 0.371551, 0.527905", \
          "0.0350528, 0.0377569, 0.0444323, 0.0521532, 0.0584729, 0.0726501, 0.0834605, 0.106627, 0.125202, 0.178992, 0.232685, 0.389056, 0.545394", \
          "0.0432249, 0.0468167, 0.0557661, 0.0662546, 0.0748998, 0.0943679, 0.109203, 0.140765, 0.164092, 0.218662, 0.272372, 0.428631, 0.584929", \
          "0.0495814, 0.0538673, 0.0646285, 0.0773521, 0.0879162, 0.111896, 0.130239, 0.169201, 0.197846, 0.258447, 0.312114, 0.468384, 0.624546", \
          "0.0607084, 0.0662067, 0.0801432, 0.096828, 0.110846, 0.14315, 0.168159, 0.221598, 0.260826, 0.342444, 0.402168, 0.55833, 0.71447", \
          "0.0694037, 0.0758728, 0.0923066, 0.112096, 0.12883, 0.167793, 0.198323, 0.264125, 0.312561, 0.413116, 0.486172, 0.648352, 0.804427", \
          "0.0848465, 0.0929485, 0.113705, 0.138958, 0.160473, 0.211256, 0.251628, 0.340314, 0.406488, 0.544256, 0.643875, 0.84975, 1.00797", \
          "0.097149, 0.106543, 0.1306, 0.160102, 0.185385, 0.245429, 0.293611, 0.400734, 0.481692, 0.651572, 0.774522, 1.02741, 1.21082" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00372233, 0.00441117, 0.00641817, 0.00932884, 0.0122331, 0.0207239, 0.0292138, 0.0539601, 0.0787058, 0.150895, 0.223169, 0.433744, 0.644333", \
          "0.00377943, 0.00441607, 0.00641824, 0.009328, 0.0122349, 0.0207245, 0.0292112, 0.0539597, 0.0786995, 0.150904, 0.223165, 0.433749, 0.644276", \
          "0.00664513, 0.00716232, 0.00830761, 0.0103859, 0.0127805, 0.0207284, 0.0292102, 0.0539629, 0.0787091, 0.150904, 0.223156, 0.433741, 0.644309", \
          "0.0121807, 0.0129991, 0.0149954, 0.0173517, 0.0193387, 0.0246862, 0.0313281, 0.0540346, 0.0787125, 0.150908, 0.223161, 0.433756, 0.644311", \
          "0.0174602, 0.0186085, 0.0213624, 0.0244947, 0.0270628, 0.0330454, 0.0380819, 0.0570386, 0.0794248, 0.150898, 0.223168, 0.433757, 0.644317", \
          "0.0220653, 0.0235266, 0.0270045, 0.0308868, 0.0340274, 0.0411603, 0.0467909, 0.062768, 0.0827917, 0.150907, 0.223186, 0.433726, 0.644293", \
          "0.0309614, 0.0330267, 0.0379675, 0.0434862, 0.047877, 0.0575012, 0.06485, 0.0811481, 0.0965779, 0.155338, 0.223472, 0.43374, 0.644298", \
          "0.0386445, 0.0412122, 0.0473997, 0.0543786, 0.0599391, 0.07201, 0.081011, 0.10042, 0.115405, 0.165863, 0.228247, 0.433781, 0.64435", \
          "0.053803, 0.0572075, 0.0656725, 0.0753887, 0.0832408, 0.100398, 0.113019, 0.139213, 0.158595, 0.202605, 0.253307, 0.437368, 0.64439", \
          "0.0673054, 0.071429, 0.0815985, 0.0935039, 0.103254, 0.12484, 0.140834, 0.173591, 0.197206, 0.247751, 0.290335, 0.453868, 0.647496", \
          "0.0948767, 0.100144, 0.113333, 0.129138, 0.142205, 0.17201, 0.194529, 0.241052, 0.273904, 0.341088, 0.39106, 0.52184, 0.686696", \
          "0.120415, 0.126472, 0.142032, 0.160765, 0.176507, 0.212783, 0.240734, 0.299331, 0.340909, 0.424196, 0.484283, 0.615075, 0.755165" \
          );
        }
      }
    }
  }
}
