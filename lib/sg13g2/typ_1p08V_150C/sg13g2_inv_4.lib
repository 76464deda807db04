/* grazespan_sg13g2_inv_4_typ_1p08V_150C: written by `graze liberty sg13g2 typ_1p08V_150C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_typ_1p08V_150C") {
  /* model extrapolation: typ_1p08V_150C lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_150C") {
    process : 1;
    temperature : 150;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_150C";
  voltage_map ("VDD", 1.08);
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
      capacitance : 0.0125053;
      rise_capacitance : 0.0125041;
      fall_capacitance : 0.0125065;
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
          "0.0105858, 0.0116146, 0.014416, 0.0182002, 0.0218257, 0.0320742, 0.0421607, 0.0713509, 0.100455, 0.185275, 0.270145, 0.517424, 0.764688", \
          "0.0128689, 0.0138197, 0.0165325, 0.0203173, 0.0239841, 0.0343391, 0.0444948, 0.0737744, 0.102919, 0.187779, 0.272659, 0.519956, 0.767217", \
          "0.0177872, 0.019073, 0.0221036, 0.0257472, 0.029365, 0.0397353, 0.0499443, 0.0793333, 0.108536, 0.193468, 0.278388, 0.525706, 0.772984", \
          "0.0233086, 0.0253251, 0.0303678, 0.0363235, 0.0412813, 0.0525553, 0.0627163, 0.092124, 0.121369, 0.206387, 0.291345, 0.538706, 0.786014", \
          "0.0270891, 0.0296707, 0.0361919, 0.0439861, 0.0505256, 0.0656286, 0.0774509, 0.106824, 0.136051, 0.221067, 0.306041, 0.553425, 0.800742", \
          "0.0297903, 0.0328008, 0.0404675, 0.0497019, 0.0575123, 0.0756753, 0.0899473, 0.121659, 0.150852, 0.235838, 0.320789, 0.568167, 0.81549", \
          "0.0339087, 0.037694, 0.0473421, 0.0590901, 0.0691104, 0.0927468, 0.111544, 0.153004, 0.184487, 0.269363, 0.354254, 0.601544, 0.848834", \
          "0.0365752, 0.0409449, 0.0521655, 0.0658661, 0.0776147, 0.105536, 0.127953, 0.177819, 0.215773, 0.303057, 0.387884, 0.635052, 0.882255", \
          "0.0400162, 0.0454125, 0.0593322, 0.0764449, 0.0912124, 0.126632, 0.1554, 0.220404, 0.27048, 0.378567, 0.464188, 0.711102, 0.958124", \
          "0.0415271, 0.0477181, 0.0637201, 0.0834864, 0.100607, 0.14187, 0.175605, 0.252529, 0.312402, 0.442584, 0.540281, 0.78738, 1.03422", \
          "0.0415176, 0.0490574, 0.0686301, 0.0929965, 0.114213, 0.165685, 0.208074, 0.30587, 0.383049, 0.553542, 0.682672, 0.960115, 1.20668", \
          "0.039074, 0.047583, 0.069825, 0.09771, 0.1221, 0.181547, 0.2307, 0.344791, 0.435518, 0.63809, 0.793077, 1.12534, 1.3796" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00665975, 0.00783006, 0.0112473, 0.0162306, 0.0212182, 0.0357726, 0.0503276, 0.0927487, 0.135168, 0.258933, 0.38282, 0.743818, 1.10477", \
          "0.00665633, 0.00783746, 0.0112386, 0.016229, 0.0212153, 0.035771, 0.0503287, 0.0927443, 0.13517, 0.258932, 0.38282, 0.743818, 1.10481", \
          "0.010155, 0.0107492, 0.0129866, 0.016979, 0.0214171, 0.0357721, 0.0503291, 0.0927526, 0.135172, 0.258936, 0.382822, 0.743816, 1.10478", \
          "0.0172127, 0.0184737, 0.0216495, 0.0253828, 0.028284, 0.0390802, 0.051667, 0.0927544, 0.135167, 0.258938, 0.382824, 0.743792, 1.10482", \
          "0.0231288, 0.0248014, 0.0289721, 0.0339288, 0.0381042, 0.0477518, 0.0581622, 0.0944841, 0.135176, 0.258938, 0.382828, 0.74382, 1.10479", \
          "0.0282643, 0.0302611, 0.0352622, 0.0412188, 0.0462113, 0.0578925, 0.0672122, 0.0996256, 0.137348, 0.258944, 0.382809, 0.743791, 1.10482", \
          "0.0384157, 0.0409687, 0.0474331, 0.0551956, 0.0617532, 0.0770129, 0.0890895, 0.117662, 0.14987, 0.260568, 0.382823, 0.743808, 1.10482", \
          "0.0474695, 0.0504688, 0.0580899, 0.0672825, 0.0750717, 0.0933436, 0.10781, 0.140074, 0.168291, 0.269033, 0.384285, 0.743836, 1.10481", \
          "0.0657834, 0.069559, 0.0792804, 0.0910503, 0.101054, 0.124731, 0.143658, 0.185736, 0.218135, 0.303632, 0.404704, 0.743967, 1.10484", \
          "0.0825802, 0.0869549, 0.098258, 0.112098, 0.123891, 0.151904, 0.174386, 0.224728, 0.2634, 0.3497, 0.439758, 0.753615, 1.10483", \
          "0.117907, 0.123189, 0.137167, 0.154562, 0.169563, 0.205312, 0.234229, 0.299504, 0.350118, 0.460416, 0.544917, 0.813449, 1.12905", \
          "0.151497, 0.157526, 0.17334, 0.193255, 0.210736, 0.252637, 0.286696, 0.364025, 0.424279, 0.55628, 0.656449, 0.903346, 1.18946" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.0102089, 0.0111141, 0.0135815, 0.0169089, 0.0200908, 0.0290813, 0.0379311, 0.0635362, 0.0890655, 0.163469, 0.23792, 0.454835, 0.671732", \
          "0.0125178, 0.0133812, 0.0158058, 0.0191654, 0.0224006, 0.0315032, 0.0404139, 0.0661071, 0.0916737, 0.166112, 0.240576, 0.457503, 0.674417", \
          "0.0176704, 0.0188157, 0.0216171, 0.0248706, 0.0280811, 0.0372348, 0.046211, 0.0719944, 0.0975951, 0.1721, 0.246588, 0.463547, 0.680472", \
          "0.0243759, 0.0262005, 0.0307616, 0.0361503, 0.0406302, 0.0508125, 0.0597445, 0.0855719, 0.111227, 0.185747, 0.260222, 0.477212, 0.694148", \
          "0.0294767, 0.0318428, 0.0378093, 0.0449169, 0.050867, 0.064575, 0.075256, 0.101158, 0.126793, 0.201333, 0.275804, 0.492702, 0.709625", \
          "0.0334423, 0.0362339, 0.0433171, 0.0518055, 0.0589549, 0.0755161, 0.0884797, 0.116925, 0.142493, 0.216993, 0.291453, 0.508268, 0.725167", \
          "0.0403887, 0.04392, 0.0529599, 0.0638989, 0.073181, 0.0949227, 0.112115, 0.149839, 0.178274, 0.252534, 0.326933, 0.543675, 0.760345", \
          "0.0458628, 0.0499739, 0.0605421, 0.0733952, 0.0843646, 0.110243, 0.130865, 0.176442, 0.210934, 0.288316, 0.36258, 0.579185, 0.79584", \
          "0.055545, 0.0606663, 0.0739049, 0.0901317, 0.104069, 0.137262, 0.163999, 0.223904, 0.269719, 0.367982, 0.443669, 0.659777, 0.876243", \
          "0.0632075, 0.0691601, 0.0844723, 0.103329, 0.119596, 0.158516, 0.190107, 0.26146, 0.316536, 0.435397, 0.524033, 0.740684, 0.956877", \
          "0.0771755, 0.0844495, 0.103321, 0.126742, 0.147038, 0.196035, 0.236136, 0.327815, 0.399465, 0.556291, 0.674219, 0.924526, 1.13986", \
          "0.088664, 0.096922, 0.118512, 0.145394, 0.168821, 0.225676, 0.27246, 0.380138, 0.464946, 0.652394, 0.794581, 1.09723, 1.32388" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00534119, 0.00632577, 0.00915978, 0.0133087, 0.0174544, 0.0295535, 0.0416543, 0.0769137, 0.112183, 0.215069, 0.318054, 0.618123, 0.918193", \
          "0.00534838, 0.00632712, 0.00916936, 0.0133067, 0.0174535, 0.0295543, 0.0416543, 0.0769135, 0.11218, 0.215056, 0.318052, 0.618132, 0.918243", \
          "0.00842088, 0.0089015, 0.0107409, 0.0139999, 0.0176696, 0.0295561, 0.0416508, 0.076921, 0.112185, 0.215068, 0.31804, 0.61815, 0.918244", \
          "0.014895, 0.0159673, 0.0186344, 0.0217635, 0.0242268, 0.0328092, 0.0430624, 0.0769252, 0.112182, 0.215072, 0.318053, 0.618118, 0.918225", \
          "0.0208006, 0.0222465, 0.0258237, 0.0299838, 0.0334347, 0.0413436, 0.0494865, 0.0788774, 0.112283, 0.215062, 0.318048, 0.618159, 0.918247", \
          "0.0259494, 0.0277222, 0.032084, 0.0371501, 0.0413429, 0.0509608, 0.0584978, 0.0840924, 0.114698, 0.215078, 0.318064, 0.618161, 0.918224", \
          "0.036176, 0.0385358, 0.0443307, 0.0511285, 0.056739, 0.0695529, 0.0795231, 0.10218, 0.127475, 0.217272, 0.318063, 0.618165, 0.918222", \
          "0.0452778, 0.0481298, 0.0551177, 0.0633115, 0.0701282, 0.0856865, 0.0977735, 0.12424, 0.146067, 0.226245, 0.320218, 0.618147, 0.918229", \
          "0.0638722, 0.0675036, 0.076625, 0.0874306, 0.0964375, 0.117162, 0.133315, 0.168464, 0.195017, 0.261451, 0.341921, 0.618742, 0.918277", \
          "0.0808807, 0.0851628, 0.0959591, 0.108835, 0.119648, 0.14462, 0.164167, 0.206837, 0.23892, 0.308199, 0.377589, 0.630373, 0.918404", \
          "0.116604, 0.121936, 0.135559, 0.152188, 0.166225, 0.198955, 0.224739, 0.281502, 0.32431, 0.415727, 0.48426, 0.692533, 0.946973", \
          "0.150534, 0.15656, 0.172349, 0.191666, 0.208286, 0.247213, 0.278232, 0.346624, 0.398485, 0.509267, 0.591701, 0.783911, 1.00963" \
          );
        }
      }
    }
  }
}
