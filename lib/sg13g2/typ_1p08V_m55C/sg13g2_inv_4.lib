/* grazespan_sg13g2_inv_4_typ_1p08V_m55C: written by `graze liberty sg13g2 typ_1p08V_m55C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_typ_1p08V_m55C") {
  /* model extrapolation: typ_1p08V_m55C lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_m55C") {
    process : 1;
    temperature : -55;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_m55C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_inv_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
  }
  cell ("sg13g2_inv_4") {
    area : 10.8864;
    cell_footprint : "inv";
    pin ("A") {
      direction : input;
      capacitance : 0.0125456;
      rise_capacitance : 0.0125437;
      fall_capacitance : 0.0125475;
    }
    pin ("Y") {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0106194, 0.0116287, 0.0143174, 0.0179215, 0.0213679, 0.0311285, 0.0407497, 0.0686044, 0.0963944, 0.177384, 0.258426, 0.494542, 0.730642", \
          "0.0133958, 0.0143385, 0.016968, 0.0205921, 0.0240872, 0.0339533, 0.0436349, 0.0715749, 0.0993924, 0.180418, 0.261472, 0.497599, 0.733704", \
          "0.0199765, 0.0210888, 0.0236, 0.02714, 0.0306219, 0.0405384, 0.0502762, 0.0783328, 0.106211, 0.187302, 0.268376, 0.504534, 0.740646", \
          "0.0297411, 0.0316328, 0.036233, 0.0414988, 0.0458052, 0.0558756, 0.0656155, 0.0937343, 0.121666, 0.202858, 0.283988, 0.520196, 0.756334", \
          "0.043449, 0.0467236, 0.0546774, 0.063749, 0.0711143, 0.08758, 0.100146, 0.128979, 0.156924, 0.238173, 0.319334, 0.555604, 0.791774", \
          "0.0535305, 0.0580415, 0.069041, 0.0816204, 0.0918272, 0.114575, 0.131824, 0.168557, 0.196954, 0.278185, 0.359367, 0.595631, 0.831765", \
          "0.0609338, 0.0664685, 0.0800427, 0.0956407, 0.108329, 0.136598, 0.157996, 0.203326, 0.236734, 0.318295, 0.399464, 0.635732, 0.871856", \
          "0.0726813, 0.0800719, 0.0983876, 0.119667, 0.137093, 0.176131, 0.205705, 0.26813, 0.313781, 0.409126, 0.490266, 0.726486, 0.962601", \
          "0.0807089, 0.089571, 0.111662, 0.137592, 0.158981, 0.2072, 0.243876, 0.3213, 0.377793, 0.494955, 0.58115, 0.817318, 1.0534", \
          "0.0920995, 0.103541, 0.132356, 0.166571, 0.195152, 0.2605, 0.310742, 0.417462, 0.495346, 0.656051, 0.772139, 1.02276, 1.25873", \
          "0.098475, 0.111941, 0.146002, 0.186821, 0.22115, 0.300402, 0.361972, 0.493755, 0.590316, 0.789396, 0.932664, 1.22781, 1.46437" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0061066, 0.00718941, 0.0103592, 0.0149998, 0.0196377, 0.0331754, 0.0467229, 0.0861865, 0.125656, 0.240796, 0.356049, 0.691874, 1.02771", \
          "0.00609053, 0.00719393, 0.0103654, 0.014995, 0.0196405, 0.0331806, 0.0467215, 0.0861866, 0.125655, 0.240795, 0.356052, 0.691887, 1.02771", \
          "0.00801733, 0.00870324, 0.0110837, 0.0151411, 0.0196442, 0.0331782, 0.0467257, 0.0861893, 0.125657, 0.240798, 0.356048, 0.691904, 1.02772", \
          "0.0147217, 0.0157182, 0.0182183, 0.0210058, 0.0239939, 0.0347651, 0.0470946, 0.086192, 0.125659, 0.240799, 0.356057, 0.691874, 1.02771", \
          "0.0266392, 0.0282452, 0.0321816, 0.0367727, 0.0406331, 0.0496877, 0.0581533, 0.0897321, 0.12622, 0.240794, 0.356058, 0.69191, 1.02773", \
          "0.0378974, 0.0401536, 0.0455997, 0.0517797, 0.0568574, 0.0685264, 0.0778394, 0.10306, 0.134208, 0.24096, 0.356055, 0.69192, 1.02773", \
          "0.0476994, 0.0505917, 0.0574711, 0.0651834, 0.0714, 0.0854506, 0.096453, 0.121439, 0.148064, 0.245303, 0.356096, 0.691927, 1.02775", \
          "0.0667226, 0.0707922, 0.0806415, 0.0916155, 0.100345, 0.119515, 0.134057, 0.165929, 0.190811, 0.26985, 0.367332, 0.691937, 1.02777", \
          "0.0831191, 0.0882301, 0.100622, 0.114561, 0.125647, 0.149695, 0.167614, 0.205939, 0.235186, 0.306494, 0.392424, 0.69446, 1.02779", \
          "0.115442, 0.122313, 0.13934, 0.158948, 0.174721, 0.209017, 0.234223, 0.286354, 0.324734, 0.408067, 0.47696, 0.732947, 1.03664", \
          "0.144228, 0.152526, 0.173153, 0.197262, 0.216984, 0.260407, 0.292404, 0.357789, 0.404759, 0.504264, 0.58029, 0.800767, 1.07558" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0101709, 0.0110502, 0.013383, 0.0164799, 0.0194266, 0.027763, 0.035985, 0.0597941, 0.0835512, 0.152814, 0.222121, 0.424064, 0.626007", \
          "0.0130406, 0.0138847, 0.0162007, 0.0193546, 0.0223636, 0.0308126, 0.0390938, 0.0629804, 0.0867633, 0.156042, 0.225359, 0.42731, 0.629245", \
          "0.019975, 0.0209443, 0.0232027, 0.026316, 0.0293417, 0.0378866, 0.0462335, 0.0702102, 0.0940392, 0.163378, 0.232707, 0.434655, 0.636595", \
          "0.0311816, 0.0328774, 0.036986, 0.0416678, 0.0454647, 0.054253, 0.0626364, 0.086736, 0.110618, 0.179991, 0.249334, 0.451324, 0.653238", \
          "0.0481111, 0.0511468, 0.0584846, 0.0667865, 0.0734715, 0.0882652, 0.0994094, 0.124395, 0.148333, 0.217815, 0.287158, 0.489066, 0.690935", \
          "0.0615821, 0.0658665, 0.076246, 0.0880058, 0.0974535, 0.118263, 0.133836, 0.16651, 0.191102, 0.260613, 0.330009, 0.53187, 0.733673", \
          "0.0721476, 0.0775058, 0.0905305, 0.105333, 0.117247, 0.143452, 0.163004, 0.203797, 0.233404, 0.303471, 0.372889, 0.574795, 0.776529", \
          "0.0905293, 0.0978616, 0.115867, 0.136549, 0.153296, 0.190264, 0.217824, 0.27502, 0.316161, 0.400588, 0.469921, 0.671874, 0.873627", \
          "0.104757, 0.113656, 0.135721, 0.161317, 0.182187, 0.228535, 0.263206, 0.335086, 0.386594, 0.491583, 0.567105, 0.768938, 0.97073", \
          "0.129588, 0.141191, 0.170379, 0.204846, 0.23336, 0.2976, 0.346167, 0.447287, 0.519709, 0.666226, 0.770233, 0.98848, 1.19018", \
          "0.148955, 0.162719, 0.197479, 0.238916, 0.27358, 0.352579, 0.412969, 0.539695, 0.630662, 0.814487, 0.94431, 1.20701, 1.40987" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00481117, 0.00569465, 0.00827776, 0.0120249, 0.0157738, 0.0267172, 0.037662, 0.0695611, 0.101455, 0.194529, 0.287682, 0.559142, 0.830547", \
          "0.00481547, 0.00569357, 0.00827519, 0.012022, 0.0157709, 0.0267187, 0.0376655, 0.0695638, 0.101464, 0.194518, 0.287688, 0.559126, 0.830576", \
          "0.00637902, 0.00693218, 0.00884883, 0.0121325, 0.0157746, 0.0267175, 0.0376655, 0.0695604, 0.101457, 0.194532, 0.287689, 0.55912, 0.830561", \
          "0.0123137, 0.013127, 0.0151412, 0.0174256, 0.0196816, 0.0281561, 0.0380157, 0.0695644, 0.101459, 0.194533, 0.28769, 0.559118, 0.830553", \
          "0.023633, 0.0250097, 0.0283116, 0.0320787, 0.0351599, 0.0422615, 0.0485192, 0.0730313, 0.102107, 0.194528, 0.287691, 0.559134, 0.830582", \
          "0.0346575, 0.036639, 0.0413248, 0.0465052, 0.0506434, 0.0599406, 0.0671917, 0.0859086, 0.109924, 0.194777, 0.287708, 0.559162, 0.83059", \
          "0.0444294, 0.0470077, 0.0530378, 0.0595957, 0.0647621, 0.076124, 0.0847911, 0.103895, 0.123417, 0.199335, 0.287823, 0.559173, 0.830615", \
          "0.0634548, 0.0672794, 0.0762171, 0.0858707, 0.0933105, 0.109185, 0.120925, 0.145937, 0.164956, 0.223425, 0.299482, 0.559167, 0.830624", \
          "0.0797889, 0.0847124, 0.0963503, 0.108925, 0.118621, 0.138948, 0.153658, 0.184187, 0.206907, 0.259376, 0.324161, 0.562468, 0.830611", \
          "0.111519, 0.118411, 0.135137, 0.15364, 0.168088, 0.19827, 0.219573, 0.262235, 0.292703, 0.357064, 0.407304, 0.601259, 0.84105", \
          "0.139624, 0.148035, 0.16857, 0.19205, 0.21071, 0.250111, 0.277917, 0.332504, 0.370485, 0.44858, 0.506708, 0.66791, 0.88026" \
          );
        }
      }
    }
  }
}
