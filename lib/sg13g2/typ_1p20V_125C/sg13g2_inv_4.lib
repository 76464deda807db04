/* grazespan_sg13g2_inv_4_typ_1p20V_125C: written by `graze liberty sg13g2 typ_1p20V_125C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_typ_1p20V_125C") {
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
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_125C") {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_125C";
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_inv_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
  }
  cell ("sg13g2_inv_4") {
    area : 10.8864;
    cell_footprint : "inv";
    pin ("A") {
      direction : input;
      capacitance : 0.0126447;
      rise_capacitance : 0.0126441;
      fall_capacitance : 0.0126454;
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
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00912897, 0.00999182, 0.0123664, 0.0186934, 0.0274268, 0.0360027, 0.0607877, 0.0854876, 0.15744, 0.229434, 0.439183, 0.648911", \
          "0.0114474, 0.0122375, 0.0144938, 0.0208044, 0.02962, 0.0382591, 0.0631351, 0.0878725, 0.15987, 0.231885, 0.441647, 0.651395", \
          "0.015542, 0.0167476, 0.0197543, 0.0261276, 0.0349023, 0.0435698, 0.0685321, 0.0933249, 0.165404, 0.237438, 0.447232, 0.656997", \
          "0.0201441, 0.0219634, 0.0265678, 0.0367082, 0.0474586, 0.0560902, 0.0810161, 0.105832, 0.177972, 0.250055, 0.459888, 0.669673", \
          "0.0234069, 0.0256927, 0.0315125, 0.0445566, 0.0585822, 0.0696911, 0.0953961, 0.120171, 0.192283, 0.264369, 0.474233, 0.684001", \
          "0.0257897, 0.0284372, 0.0352104, 0.0505018, 0.0671552, 0.0804336, 0.109897, 0.134635, 0.206691, 0.278747, 0.488587, 0.698367", \
          "0.0295632, 0.0328492, 0.0412859, 0.0604971, 0.0817339, 0.0988926, 0.137393, 0.166982, 0.239425, 0.311404, 0.521105, 0.730861", \
          "0.0321507, 0.0359399, 0.045671, 0.0679469, 0.0927471, 0.112944, 0.158699, 0.194093, 0.272324, 0.344223, 0.553788, 0.763446", \
          "0.0358373, 0.0404777, 0.0524792, 0.0801283, 0.111172, 0.136656, 0.195167, 0.241079, 0.341873, 0.418681, 0.628012, 0.837439", \
          "0.0379126, 0.043218, 0.0569556, 0.0888132, 0.12474, 0.154356, 0.222814, 0.277002, 0.397142, 0.488673, 0.702459, 0.911672", \
          "0.0397801, 0.0461868, 0.062888, 0.102039, 0.146546, 0.183403, 0.26925, 0.337884, 0.492374, 0.611617, 0.870031, 1.08003", \
          "0.039683, 0.046869, 0.065761, 0.110518, 0.161664, 0.204215, 0.303703, 0.383638, 0.564976, 0.706366, 1.01515, 1.24844" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00568315, 0.00668168, 0.00959181, 0.0181064, 0.0305416, 0.042973, 0.0792154, 0.115449, 0.221185, 0.32702, 0.635418, 0.943802", \
          "0.00581895, 0.00667324, 0.00958508, 0.0181043, 0.0305395, 0.0429759, 0.0792163, 0.115459, 0.22118, 0.327024, 0.635419, 0.94382", \
          "0.0100797, 0.0106291, 0.0122634, 0.0188999, 0.0305436, 0.0429771, 0.0792117, 0.115459, 0.221186, 0.327006, 0.635423, 0.943811", \
          "0.0158959, 0.0171177, 0.0201957, 0.0268836, 0.0354202, 0.0455736, 0.0792556, 0.115461, 0.221187, 0.32702, 0.635389, 0.943818", \
          "0.0211405, 0.0227007, 0.0266653, 0.0355009, 0.044983, 0.0533014, 0.0827345, 0.116156, 0.221191, 0.327019, 0.635419, 0.943821", \
          "0.0257422, 0.027572, 0.0322307, 0.0426726, 0.0540063, 0.0630604, 0.0892234, 0.119959, 0.221198, 0.327016, 0.635413, 0.943783", \
          "0.0349198, 0.0372217, 0.0431173, 0.0564117, 0.0709757, 0.0826897, 0.109174, 0.135263, 0.225755, 0.327168, 0.63541, 0.943837", \
          "0.0431228, 0.0458171, 0.0527205, 0.0682764, 0.0854254, 0.0992851, 0.130576, 0.155471, 0.237414, 0.332037, 0.635396, 0.943793", \
          "0.0600205, 0.0633168, 0.0719917, 0.0916516, 0.113365, 0.131029, 0.171287, 0.202715, 0.277147, 0.359477, 0.638458, 0.943856", \
          "0.0756177, 0.0794487, 0.0894025, 0.112321, 0.137746, 0.158412, 0.205822, 0.243049, 0.325696, 0.399482, 0.656018, 0.94614", \
          "0.108601, 0.1133, 0.12546, 0.154013, 0.186044, 0.212228, 0.27231, 0.319854, 0.426036, 0.50805, 0.729816, 0.987936", \
          "0.140496, 0.145576, 0.159166, 0.191905, 0.229106, 0.259748, 0.330082, 0.385817, 0.511143, 0.608101, 0.828798, 1.06211" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0086818, 0.00942239, 0.0114497, 0.0168047, 0.0241902, 0.0314468, 0.0524261, 0.0733358, 0.134261, 0.195223, 0.372833, 0.550437", \
          "0.011, 0.0116932, 0.0136569, 0.0190545, 0.0265282, 0.0338429, 0.0548994, 0.0758408, 0.136807, 0.197782, 0.375401, 0.553008", \
          "0.0151863, 0.0162548, 0.0189244, 0.0246077, 0.0320874, 0.0394409, 0.060569, 0.0815487, 0.142575, 0.203571, 0.381213, 0.558838", \
          "0.0204621, 0.0221079, 0.0262568, 0.0353727, 0.0449967, 0.0525629, 0.0736804, 0.0946792, 0.155696, 0.216709, 0.394389, 0.572004", \
          "0.0244264, 0.0265255, 0.0318518, 0.0436856, 0.0563384, 0.0663225, 0.0887587, 0.109712, 0.170719, 0.231681, 0.409311, 0.586936", \
          "0.0274784, 0.0299338, 0.0361921, 0.05019, 0.0652906, 0.0772776, 0.103766, 0.12489, 0.185819, 0.246767, 0.424254, 0.60189", \
          "0.0327333, 0.0358137, 0.0437012, 0.0615314, 0.0809961, 0.0966086, 0.131418, 0.158025, 0.220132, 0.280969, 0.458334, 0.635729", \
          "0.03676, 0.0403342, 0.049504, 0.0703494, 0.0932757, 0.111775, 0.153352, 0.185317, 0.254694, 0.315375, 0.492558, 0.669885", \
          "0.0436329, 0.048069, 0.0594906, 0.0856559, 0.114713, 0.13834, 0.192029, 0.233776, 0.324839, 0.393546, 0.570281, 0.747354", \
          "0.0488905, 0.0539925, 0.067152, 0.0974686, 0.131339, 0.159024, 0.222327, 0.271918, 0.380927, 0.463458, 0.648349, 0.825097", \
          "0.0579142, 0.0641326, 0.0802395, 0.117785, 0.160106, 0.194965, 0.27528, 0.338802, 0.480156, 0.58834, 0.82133, 1.00169", \
          "0.064943, 0.071939, 0.090268, 0.133303, 0.182263, 0.222742, 0.316503, 0.391067, 0.558181, 0.68711, 0.966589, 1.17648" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00433469, 0.00513237, 0.00745824, 0.0141997, 0.0240661, 0.033924, 0.0626627, 0.09141, 0.175252, 0.259194, 0.503775, 0.74832", \
          "0.00448823, 0.00514726, 0.00745201, 0.0142007, 0.024067, 0.0339236, 0.0626685, 0.0914004, 0.17526, 0.259193, 0.503743, 0.748347", \
          "0.00798045, 0.00862374, 0.0100212, 0.0150786, 0.0240769, 0.033931, 0.0626669, 0.0914093, 0.175263, 0.259188, 0.503752, 0.748357", \
          "0.0136948, 0.0147135, 0.0172468, 0.0227732, 0.0291914, 0.0368435, 0.0629, 0.0914105, 0.175262, 0.2592, 0.503774, 0.748334", \
          "0.0189581, 0.020301, 0.0236292, 0.0308585, 0.0385553, 0.0447958, 0.0668732, 0.0925952, 0.175256, 0.2592, 0.503786, 0.748346", \
          "0.0235903, 0.0252101, 0.0292093, 0.0378849, 0.0470619, 0.0543709, 0.0737092, 0.0969373, 0.175328, 0.259196, 0.503786, 0.748318", \
          "0.0328609, 0.0349738, 0.0401991, 0.0515726, 0.0635868, 0.0730985, 0.0943255, 0.113112, 0.181465, 0.259957, 0.503751, 0.748356", \
          "0.041235, 0.0437184, 0.0499529, 0.0635306, 0.0779227, 0.0892896, 0.11459, 0.134164, 0.194242, 0.266394, 0.503785, 0.74835", \
          "0.0583444, 0.0615499, 0.0695853, 0.0872733, 0.106024, 0.12089, 0.153923, 0.179327, 0.236116, 0.296425, 0.509523, 0.748393", \
          "0.0741449, 0.0778932, 0.087387, 0.108372, 0.130736, 0.148495, 0.187981, 0.218354, 0.284744, 0.338596, 0.530427, 0.75382", \
          "0.10775, 0.112338, 0.124211, 0.151045, 0.180026, 0.203124, 0.254613, 0.294221, 0.380766, 0.446632, 0.609735, 0.803018", \
          "0.139971, 0.145109, 0.158653, 0.189872, 0.224233, 0.251707, 0.313131, 0.360374, 0.463841, 0.5424, 0.713783, 0.88268" \
          );
        }
      }
    }
  }
}
