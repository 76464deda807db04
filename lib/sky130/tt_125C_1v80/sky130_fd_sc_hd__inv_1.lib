/* grazespan_sky130_fd_sc_hd__inv_1_tt_125C_1v80: written by `graze liberty sky130 tt_125C_1v80 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_125C_1v80") {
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
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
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
      capacitance : 0.00251017;
      rise_capacitance : 0.00251043;
      fall_capacitance : 0.00250991;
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
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0214332, 0.0235221, 0.0255726, 0.0298657, 0.0340785, 0.0429467, 0.0517115, 0.0703443, 0.0888831, 0.128505, 0.168078, 0.252698, 0.337349, 0.518497, 0.699624", \
          "0.0231217, 0.0252146, 0.0272813, 0.0316273, 0.0358955, 0.0448761, 0.0537314, 0.072486, 0.0910945, 0.130809, 0.170428, 0.255098, 0.339783, 0.520951, 0.702095", \
          "0.0282256, 0.0302464, 0.0322564, 0.0365394, 0.0407877, 0.0497858, 0.0586878, 0.0775572, 0.0962596, 0.136105, 0.175797, 0.260566, 0.34529, 0.526502, 0.707693", \
          "0.0397059, 0.0422423, 0.0446155, 0.0491778, 0.0532838, 0.0620955, 0.0709037, 0.0897117, 0.108436, 0.148371, 0.188149, 0.27304, 0.357846, 0.539156, 0.720366", \
          "0.0562357, 0.0600805, 0.0636769, 0.0707189, 0.0770684, 0.089042, 0.0994883, 0.118732, 0.137249, 0.176988, 0.216718, 0.301624, 0.38648, 0.567867, 0.74915", \
          "0.0809203, 0.0864769, 0.091725, 0.102117, 0.111597, 0.129645, 0.145474, 0.174509, 0.199207, 0.243606, 0.282978, 0.367416, 0.452057, 0.633288, 0.814516", \
          "0.10266, 0.109423, 0.115817, 0.12856, 0.140263, 0.162787, 0.182775, 0.219812, 0.251506, 0.308488, 0.356253, 0.442998, 0.527237, 0.707995, 0.888972", \
          "0.121707, 0.129384, 0.136663, 0.151167, 0.164518, 0.190346, 0.213409, 0.256529, 0.293752, 0.361027, 0.417503, 0.517697, 0.603079, 0.783252, 0.963915", \
          "0.159799, 0.169103, 0.177916, 0.19547, 0.211657, 0.243052, 0.271223, 0.324416, 0.370928, 0.456168, 0.528447, 0.657092, 0.764178, 0.95474, 1.13452", \
          "0.194165, 0.204725, 0.214728, 0.234693, 0.253111, 0.288824, 0.320901, 0.381635, 0.435003, 0.533735, 0.618279, 0.769911, 0.896544, 1.1199, 1.30643" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0190042, 0.0217389, 0.0244685, 0.0303233, 0.0361792, 0.0487019, 0.0612278, 0.0880429, 0.114853, 0.172304, 0.229745, 0.352676, 0.475669, 0.738964, 1.00222", \
          "0.0190011, 0.0217346, 0.024474, 0.0303246, 0.0361794, 0.0487048, 0.0612293, 0.0880514, 0.114851, 0.172305, 0.229748, 0.352676, 0.475698, 0.738966, 1.00225", \
          "0.0192289, 0.0217542, 0.0244775, 0.0303267, 0.0361787, 0.0487078, 0.0612304, 0.0880501, 0.114863, 0.172292, 0.229751, 0.352671, 0.475695, 0.738963, 1.0022", \
          "0.0260607, 0.0278589, 0.0297897, 0.0342573, 0.0390383, 0.0500114, 0.0616475, 0.0880571, 0.114865, 0.172311, 0.229737, 0.352672, 0.47568, 0.738963, 1.00221", \
          "0.0403311, 0.0431777, 0.0458418, 0.0510618, 0.0558013, 0.0643391, 0.0733681, 0.0949324, 0.11847, 0.172657, 0.229758, 0.352672, 0.475683, 0.738953, 1.00224", \
          "0.061473, 0.0658171, 0.0698818, 0.0778492, 0.0850185, 0.098445, 0.110093, 0.131497, 0.150065, 0.193782, 0.242205, 0.355266, 0.475708, 0.738974, 1.00222", \
          "0.0798632, 0.0852084, 0.0902594, 0.100316, 0.109456, 0.126814, 0.141952, 0.169423, 0.192665, 0.234762, 0.276425, 0.376434, 0.486321, 0.739109, 1.00229", \
          "0.0960868, 0.102098, 0.107869, 0.119338, 0.129888, 0.150211, 0.168091, 0.200825, 0.228445, 0.277785, 0.319441, 0.409985, 0.510917, 0.748394, 1.00274", \
          "0.129098, 0.136241, 0.143114, 0.156831, 0.169629, 0.194435, 0.216827, 0.258528, 0.294348, 0.358259, 0.411467, 0.506092, 0.593265, 0.802499, 1.03333", \
          "0.159549, 0.167604, 0.175191, 0.190626, 0.204953, 0.233067, 0.258496, 0.30668, 0.348607, 0.424539, 0.487938, 0.599322, 0.692444, 0.882591, 1.09413" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0138123, 0.0149495, 0.016068, 0.0184233, 0.0207477, 0.0256634, 0.0305355, 0.0409183, 0.0512697, 0.0734095, 0.0955306, 0.142853, 0.190201, 0.291507, 0.392832", \
          "0.0156769, 0.0168378, 0.0179786, 0.020378, 0.022737, 0.0277025, 0.0326181, 0.0430482, 0.0534202, 0.0755912, 0.0977233, 0.145052, 0.192411, 0.293732, 0.395048", \
          "0.020304, 0.0215625, 0.0227008, 0.0251079, 0.0274845, 0.0324941, 0.0374391, 0.0479263, 0.058341, 0.0805489, 0.102715, 0.150056, 0.197434, 0.298759, 0.400064", \
          "0.0265906, 0.0285712, 0.0304208, 0.0340404, 0.0372995, 0.0434357, 0.0487619, 0.0592473, 0.0696698, 0.0919027, 0.114067, 0.161444, 0.208827, 0.31015, 0.411461", \
          "0.0331711, 0.0361529, 0.0389528, 0.044454, 0.0494386, 0.0588611, 0.0670824, 0.0821195, 0.094898, 0.118079, 0.140197, 0.187491, 0.234799, 0.336134, 0.437395", \
          "0.0376935, 0.0421139, 0.0462606, 0.0544302, 0.0618498, 0.0759536, 0.0883523, 0.111189, 0.130683, 0.16573, 0.195101, 0.247217, 0.294339, 0.395305, 0.496346", \
          "0.0369183, 0.0424917, 0.0477336, 0.0580394, 0.0674134, 0.0852518, 0.100951, 0.129975, 0.154857, 0.199811, 0.237584, 0.304614, 0.360433, 0.462938, 0.56375", \
          "0.0333927, 0.0398863, 0.0459907, 0.0580069, 0.0689435, 0.08978, 0.10814, 0.142107, 0.171278, 0.224152, 0.268728, 0.347995, 0.41398, 0.530441, 0.631521", \
          "0.0203683, 0.0284659, 0.0360951, 0.0511655, 0.0649106, 0.0911065, 0.114226, 0.157068, 0.193953, 0.260984, 0.317726, 0.419111, 0.503827, 0.65346, 0.777449", \
          "0.00359, 0.012951, 0.021782, 0.039237, 0.055173, 0.085608, 0.112544, 0.162508, 0.2056, 0.283956, 0.350402, 0.469502, 0.569375, 0.746121, 0.892772" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.00957102, 0.0109678, 0.0123762, 0.0153973, 0.0184161, 0.0248834, 0.0313386, 0.0451878, 0.0590217, 0.0886974, 0.118347, 0.181883, 0.245395, 0.381416, 0.517328", \
          "0.00956724, 0.0109776, 0.0123772, 0.0154042, 0.0184197, 0.0248847, 0.0313508, 0.0451936, 0.0590483, 0.0887182, 0.118378, 0.181838, 0.245422, 0.381412, 0.517365", \
          "0.0111425, 0.012261, 0.0134239, 0.0160345, 0.0187701, 0.0248896, 0.0313524, 0.0452018, 0.0590342, 0.0887062, 0.118383, 0.181842, 0.245431, 0.38133, 0.517425", \
          "0.01779, 0.0191387, 0.0204036, 0.0229133, 0.0251384, 0.0297377, 0.0348431, 0.0467853, 0.0596264, 0.0887076, 0.118368, 0.181896, 0.24544, 0.381373, 0.517391", \
          "0.0289481, 0.0309364, 0.0327984, 0.0364281, 0.0397347, 0.0460056, 0.0515613, 0.0619159, 0.071717, 0.0955135, 0.121703, 0.182087, 0.245453, 0.381451, 0.517435", \
          "0.0485152, 0.0514381, 0.0541567, 0.059494, 0.0643468, 0.0735432, 0.0816266, 0.0966039, 0.109505, 0.133203, 0.153833, 0.202255, 0.25636, 0.383059, 0.51734", \
          "0.0673612, 0.0710389, 0.0744548, 0.0811589, 0.0872132, 0.0987087, 0.108882, 0.127644, 0.143849, 0.173334, 0.198577, 0.244548, 0.290512, 0.402286, 0.52542", \
          "0.0845114, 0.0888033, 0.0927626, 0.100606, 0.107697, 0.121103, 0.132882, 0.154723, 0.173537, 0.207886, 0.237119, 0.290115, 0.33525, 0.435465, 0.548376", \
          "0.119854, 0.125292, 0.130329, 0.140286, 0.149254, 0.166171, 0.180997, 0.208382, 0.231894, 0.274909, 0.311613, 0.377727, 0.433867, 0.535481, 0.631007", \
          "0.152572, 0.158913, 0.164816, 0.176447, 0.187001, 0.206838, 0.224286, 0.256171, 0.283627, 0.333552, 0.376165, 0.453139, 0.51832, 0.635727, 0.735351" \
          );
        }
      }
    }
  }
}
