/* grazespan_sg13g2_nand3_1_typ_1p20V_150C: written by `graze liberty sg13g2 typ_1p20V_150C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_typ_1p20V_150C") {
  /* model extrapolation: typ_1p20V_150C lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_150C") {
    process : 1;
    temperature : 150;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_150C";
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand3_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
  }
  cell ("sg13g2_nand3_1") {
    area : 9.072;
    cell_footprint : "nand3";
    pin ("A") {
      direction : input;
      capacitance : 0.00374738;
      rise_capacitance : 0.00374725;
      fall_capacitance : 0.00374751;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0036591;
      rise_capacitance : 0.00368528;
      fall_capacitance : 0.00363291;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00364075;
      rise_capacitance : 0.00367337;
      fall_capacitance : 0.00360812;
    }
    pin ("Y") {
      direction : output;
      function : "!(A*B*C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&C";
        sdf_cond : "B&C";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0184045, 0.0194013, 0.020396, 0.0226301, 0.0248306, 0.0297801, 0.0346751, 0.0457718, 0.0568034, 0.08198, 0.107117, 0.164562, 0.221935, 0.484378", \
          "0.0205502, 0.0215677, 0.0225714, 0.0248364, 0.0270712, 0.0320822, 0.0370235, 0.048187, 0.0592667, 0.0844918, 0.109657, 0.167113, 0.22454, 0.487037", \
          "0.0257832, 0.0267782, 0.0277688, 0.0300321, 0.0322639, 0.0372916, 0.0422732, 0.0535113, 0.0646382, 0.0899397, 0.115149, 0.172663, 0.230088, 0.492601", \
          "0.0353647, 0.0368175, 0.0382063, 0.041185, 0.0439279, 0.0494388, 0.0543919, 0.065632, 0.0767835, 0.102135, 0.127392, 0.184963, 0.242423, 0.505021", \
          "0.0463902, 0.0486132, 0.0507523, 0.0553582, 0.0596357, 0.0684421, 0.0762323, 0.0914985, 0.104411, 0.130014, 0.155262, 0.212835, 0.270282, 0.532921", \
          "0.0576799, 0.0609982, 0.0641844, 0.0710893, 0.0775127, 0.0908469, 0.102759, 0.126368, 0.146543, 0.184884, 0.216495, 0.276313, 0.333706, 0.596132", \
          "0.0627269, 0.0669107, 0.0709372, 0.0796633, 0.0878009, 0.104729, 0.119889, 0.150082, 0.17604, 0.225769, 0.267069, 0.34363, 0.405721, 0.667916", \
          "0.0641173, 0.0689838, 0.0736828, 0.0838634, 0.093362, 0.113152, 0.130917, 0.16636, 0.196938, 0.255744, 0.304819, 0.396321, 0.470639, 0.73994", \
          "0.0604842, 0.0665644, 0.0724362, 0.0851995, 0.0971115, 0.122025, 0.144415, 0.189294, 0.228104, 0.303152, 0.366134, 0.484472, 0.581406, 0.902982", \
          "0.051715, 0.058747, 0.065568, 0.080364, 0.094182, 0.123121, 0.149217, 0.201575, 0.247022, 0.335019, 0.409156, 0.54896, 0.664063, 1.04833" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0165419, 0.0178909, 0.019243, 0.0223393, 0.025447, 0.0325292, 0.0396116, 0.0558108, 0.0719767, 0.109063, 0.146089, 0.230825, 0.31554, 0.703022", \
          "0.0165348, 0.0178957, 0.0192518, 0.0223453, 0.0254464, 0.0325293, 0.0396071, 0.0558061, 0.0719949, 0.109067, 0.146098, 0.230785, 0.315551, 0.702917", \
          "0.0172331, 0.0184105, 0.019616, 0.0224468, 0.0254353, 0.0325225, 0.0396153, 0.0558009, 0.072001, 0.109063, 0.14609, 0.230872, 0.315562, 0.702965", \
          "0.0256139, 0.0263439, 0.0271351, 0.0290733, 0.0312098, 0.0365781, 0.0423888, 0.0568104, 0.0721383, 0.109034, 0.146128, 0.230859, 0.315575, 0.702861", \
          "0.0413911, 0.0427905, 0.0441519, 0.0470911, 0.0498627, 0.0556341, 0.0608661, 0.0715706, 0.0835488, 0.114379, 0.148068, 0.230888, 0.315559, 0.703038", \
          "0.0690438, 0.0711389, 0.0731395, 0.0775044, 0.0815893, 0.0900838, 0.0977265, 0.113058, 0.126469, 0.152535, 0.178489, 0.246605, 0.321996, 0.70309", \
          "0.0949497, 0.0976528, 0.100247, 0.105883, 0.111101, 0.121935, 0.131611, 0.151003, 0.16784, 0.20063, 0.228565, 0.286825, 0.352225, 0.704911", \
          "0.117979, 0.121218, 0.124325, 0.131027, 0.137237, 0.150072, 0.161526, 0.184284, 0.203979, 0.242243, 0.274642, 0.336855, 0.395213, 0.719556", \
          "0.16449, 0.168732, 0.172732, 0.181439, 0.18952, 0.206207, 0.221037, 0.250329, 0.275465, 0.323784, 0.364689, 0.442761, 0.508121, 0.790123", \
          "0.20672, 0.211623, 0.21644, 0.226651, 0.236331, 0.256272, 0.273869, 0.308814, 0.338613, 0.395714, 0.443574, 0.534686, 0.610879, 0.887924" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0416303, 0.0439443, 0.0462369, 0.0514272, 0.0565533, 0.0681312, 0.0795965, 0.105627, 0.131527, 0.190644, 0.249674, 0.384536, 0.519283, 1.13561", \
          "0.0419586, 0.0443144, 0.0466485, 0.0519329, 0.0571476, 0.0688957, 0.0804906, 0.106712, 0.132731, 0.191995, 0.251102, 0.386048, 0.520834, 1.13721", \
          "0.0446136, 0.0469596, 0.0492931, 0.0545921, 0.0598428, 0.0716913, 0.0833931, 0.109834, 0.136017, 0.195508, 0.254743, 0.389837, 0.524711, 1.14122", \
          "0.0539695, 0.0561747, 0.0583944, 0.0635008, 0.0686141, 0.0802841, 0.0919088, 0.118325, 0.144548, 0.204167, 0.263537, 0.398848, 0.53383, 1.15053", \
          "0.0725065, 0.075483, 0.0783727, 0.0847048, 0.0907028, 0.103439, 0.11489, 0.14061, 0.166466, 0.225726, 0.284944, 0.420074, 0.555015, 1.17187", \
          "0.100514, 0.104521, 0.108421, 0.116979, 0.125084, 0.142318, 0.158166, 0.190752, 0.219803, 0.27893, 0.337145, 0.47114, 0.605494, 1.22097", \
          "0.124927, 0.129754, 0.134438, 0.144707, 0.154439, 0.175093, 0.194088, 0.233214, 0.268169, 0.33829, 0.399613, 0.531697, 0.664942, 1.27848", \
          "0.145835, 0.151312, 0.156634, 0.168283, 0.179295, 0.202672, 0.224134, 0.268318, 0.307812, 0.38719, 0.45661, 0.59421, 0.726194, 1.33721", \
          "0.186502, 0.193137, 0.19959, 0.213671, 0.227003, 0.255274, 0.281169, 0.334303, 0.381708, 0.476994, 0.560561, 0.725577, 0.868155, 1.47303", \
          "0.222134, 0.229704, 0.236985, 0.253045, 0.268218, 0.300426, 0.329829, 0.390161, 0.443851, 0.55158, 0.645996, 0.832823, 0.994447, 1.61245" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0386096, 0.041562, 0.0445186, 0.0512724, 0.0580091, 0.0734036, 0.0887682, 0.123892, 0.15898, 0.239264, 0.319516, 0.50303, 0.686446, 1.52541", \
          "0.0385936, 0.0415572, 0.0445134, 0.0512651, 0.0580102, 0.0733999, 0.0887739, 0.123892, 0.158975, 0.239252, 0.319514, 0.503035, 0.686447, 1.52548", \
          "0.0385011, 0.0414859, 0.0444585, 0.0512319, 0.0579983, 0.073401, 0.0887758, 0.123895, 0.158981, 0.239267, 0.319512, 0.50301, 0.686435, 1.52542", \
          "0.0408487, 0.0434092, 0.046015, 0.0521063, 0.0583537, 0.0731519, 0.088688, 0.123894, 0.158981, 0.239262, 0.319522, 0.503027, 0.686444, 1.52543", \
          "0.0559215, 0.0586693, 0.0613649, 0.0661952, 0.0712222, 0.0833233, 0.0961001, 0.127165, 0.160009, 0.23926, 0.319548, 0.503052, 0.686446, 1.52539", \
          "0.0806567, 0.0839599, 0.0872162, 0.0943411, 0.101164, 0.115809, 0.129481, 0.157387, 0.184717, 0.252469, 0.325353, 0.503029, 0.686434, 1.52551", \
          "0.105103, 0.108965, 0.112737, 0.121029, 0.128867, 0.145713, 0.161338, 0.194065, 0.223948, 0.286144, 0.351593, 0.514387, 0.688644, 1.52551", \
          "0.127225, 0.131561, 0.135841, 0.145104, 0.153894, 0.172589, 0.189832, 0.225836, 0.258585, 0.326046, 0.387652, 0.539173, 0.703445, 1.52555", \
          "0.172341, 0.177652, 0.182761, 0.194045, 0.204557, 0.226904, 0.24731, 0.289451, 0.327474, 0.405192, 0.474929, 0.618574, 0.766109, 1.5317", \
          "0.213565, 0.219641, 0.225545, 0.238381, 0.250432, 0.275888, 0.299016, 0.346443, 0.388786, 0.474855, 0.551813, 0.707955, 0.849518, 1.56687" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&C";
        sdf_cond : "A&C";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0228521, 0.0238493, 0.0248364, 0.0270732, 0.0292853, 0.0342831, 0.039226, 0.0504164, 0.0615278, 0.0868103, 0.112035, 0.169572, 0.227018, 0.489612", \
          "0.0249931, 0.0260011, 0.0270047, 0.0292677, 0.0315006, 0.0365326, 0.0414998, 0.0527289, 0.0638536, 0.0891813, 0.114408, 0.171948, 0.229402, 0.491958", \
          "0.0300851, 0.0311019, 0.0321094, 0.034389, 0.0366423, 0.0417156, 0.0467155, 0.0579992, 0.0691648, 0.0945226, 0.119781, 0.177368, 0.234826, 0.497413", \
          "0.0413515, 0.0425822, 0.0437721, 0.0463503, 0.0487253, 0.0537958, 0.0588077, 0.0701205, 0.0813066, 0.106727, 0.132004, 0.189609, 0.247104, 0.509773", \
          "0.0564382, 0.0583286, 0.0601593, 0.0641584, 0.0679127, 0.0757784, 0.0828672, 0.0970271, 0.109212, 0.134659, 0.159933, 0.217538, 0.275015, 0.53764", \
          "0.0739479, 0.0767587, 0.0794999, 0.0854703, 0.0911221, 0.103048, 0.113887, 0.135759, 0.154767, 0.191411, 0.222012, 0.281147, 0.338531, 0.600918", \
          "0.0844352, 0.0879706, 0.0914051, 0.0989385, 0.106073, 0.121166, 0.134937, 0.162879, 0.187296, 0.234777, 0.274691, 0.349454, 0.410659, 0.672764", \
          "0.0905887, 0.094687, 0.0986867, 0.107434, 0.115764, 0.133347, 0.149434, 0.182145, 0.210863, 0.266922, 0.31432, 0.40356, 0.476663, 0.744946", \
          "0.0965125, 0.101603, 0.106595, 0.117528, 0.127912, 0.149954, 0.170145, 0.211365, 0.247645, 0.318899, 0.379525, 0.494727, 0.589864, 0.908084", \
          "0.096494, 0.102374, 0.108118, 0.120803, 0.132803, 0.158387, 0.18179, 0.229694, 0.271974, 0.355258, 0.426375, 0.562089, 0.674842, 1.05473" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0215588, 0.022916, 0.0242722, 0.0273881, 0.0305019, 0.0376104, 0.0447249, 0.0609714, 0.0772065, 0.114325, 0.15149, 0.23628, 0.321029, 0.708587", \
          "0.0215587, 0.0229086, 0.0242797, 0.0273879, 0.030502, 0.0376019, 0.0447209, 0.0609564, 0.0772181, 0.114361, 0.151491, 0.23629, 0.321039, 0.708812", \
          "0.021631, 0.0229337, 0.0242604, 0.027388, 0.0305071, 0.0376182, 0.0447294, 0.0609796, 0.0772223, 0.114362, 0.151487, 0.236336, 0.321111, 0.708789", \
          "0.0278111, 0.0287631, 0.0297728, 0.0321253, 0.0345832, 0.0404813, 0.0466791, 0.0615864, 0.0772712, 0.114352, 0.1515, 0.236272, 0.321067, 0.70859", \
          "0.0448038, 0.0461308, 0.0474273, 0.0502114, 0.0528697, 0.0584634, 0.0633986, 0.0748268, 0.0873707, 0.118949, 0.15313, 0.236301, 0.32113, 0.708608", \
          "0.0733422, 0.0753483, 0.0773145, 0.0815195, 0.0854819, 0.0937913, 0.101259, 0.116327, 0.129471, 0.15548, 0.182155, 0.2511, 0.327178, 0.708823", \
          "0.0994115, 0.102038, 0.10457, 0.110077, 0.115189, 0.125866, 0.135424, 0.154614, 0.171244, 0.203762, 0.231415, 0.290459, 0.356629, 0.71027", \
          "0.122284, 0.125443, 0.128496, 0.135037, 0.14112, 0.153851, 0.165209, 0.187835, 0.207441, 0.245501, 0.277829, 0.3396, 0.398721, 0.724669", \
          "0.167862, 0.171996, 0.175982, 0.184564, 0.192533, 0.209049, 0.223831, 0.253096, 0.278298, 0.326841, 0.367773, 0.445789, 0.511071, 0.794363", \
          "0.208647, 0.213617, 0.218352, 0.228626, 0.238152, 0.257934, 0.275503, 0.310465, 0.340377, 0.397751, 0.445888, 0.537322, 0.613505, 0.89158" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0524331, 0.0547007, 0.0569509, 0.062059, 0.0671245, 0.0786016, 0.0900031, 0.115949, 0.141804, 0.200869, 0.259874, 0.394717, 0.529454, 1.14574", \
          "0.0534518, 0.0557578, 0.0580448, 0.06323, 0.0683634, 0.079968, 0.0914655, 0.117545, 0.143485, 0.202657, 0.261712, 0.396607, 0.531378, 1.14771", \
          "0.0568892, 0.059212, 0.0615205, 0.0667624, 0.071954, 0.0836904, 0.0953028, 0.121589, 0.147664, 0.207026, 0.266183, 0.401205, 0.536025, 1.15246", \
          "0.0653919, 0.067681, 0.0699649, 0.0751701, 0.0803456, 0.0920952, 0.103754, 0.130177, 0.156393, 0.215994, 0.275321, 0.410545, 0.545484, 1.1621", \
          "0.081411, 0.0842413, 0.0870071, 0.0931342, 0.0990265, 0.111699, 0.123326, 0.149596, 0.17577, 0.235432, 0.294879, 0.430324, 0.565403, 1.1823", \
          "0.105454, 0.109272, 0.112975, 0.121101, 0.128814, 0.14524, 0.160438, 0.192162, 0.22119, 0.28178, 0.340871, 0.476011, 0.611026, 1.22792", \
          "0.127449, 0.13203, 0.136478, 0.146218, 0.155444, 0.175044, 0.193066, 0.230309, 0.263873, 0.332736, 0.395198, 0.529664, 0.664143, 1.28023", \
          "0.147044, 0.152221, 0.157254, 0.168262, 0.178685, 0.200797, 0.221109, 0.262908, 0.300379, 0.37649, 0.444605, 0.584707, 0.718578, 1.3333", \
          "0.185382, 0.191669, 0.197776, 0.211141, 0.223782, 0.250544, 0.275047, 0.325289, 0.370042, 0.460056, 0.539462, 0.699553, 0.843041, 1.45566", \
          "0.218631, 0.225814, 0.232789, 0.248065, 0.262508, 0.293063, 0.32103, 0.378263, 0.429075, 0.530761, 0.619877, 0.797585, 0.954674, 1.58056" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0386288, 0.0415811, 0.0445317, 0.0512735, 0.0580155, 0.0734037, 0.0887735, 0.123891, 0.158969, 0.239245, 0.31952, 0.503031, 0.686417, 1.52542", \
          "0.0386352, 0.0415858, 0.0445299, 0.0512799, 0.0580141, 0.0734004, 0.0887724, 0.123883, 0.158983, 0.239261, 0.319525, 0.503035, 0.686412, 1.52545", \
          "0.0386466, 0.0415949, 0.0445428, 0.0512838, 0.0580216, 0.0734023, 0.0887754, 0.123891, 0.158975, 0.239264, 0.319536, 0.503042, 0.686413, 1.52541", \
          "0.0391499, 0.0419848, 0.0448415, 0.0514606, 0.0581182, 0.073437, 0.0887826, 0.123892, 0.158989, 0.239252, 0.31954, 0.503042, 0.686453, 1.52546", \
          "0.051498, 0.0538052, 0.0560467, 0.0613211, 0.0668316, 0.0799703, 0.0936189, 0.126052, 0.159584, 0.23927, 0.319547, 0.50305, 0.686429, 1.52546", \
          "0.0769591, 0.0797192, 0.082459, 0.0886316, 0.094677, 0.108118, 0.121205, 0.149575, 0.178387, 0.249312, 0.324242, 0.503085, 0.686481, 1.52549", \
          "0.102637, 0.105735, 0.108806, 0.115631, 0.122271, 0.136829, 0.150823, 0.181426, 0.210807, 0.275568, 0.344198, 0.512269, 0.688661, 1.52545", \
          "0.124949, 0.128434, 0.131883, 0.139469, 0.146822, 0.162729, 0.177828, 0.210367, 0.241182, 0.308232, 0.372716, 0.531169, 0.700202, 1.52549", \
          "0.169056, 0.173257, 0.177454, 0.186569, 0.195324, 0.214175, 0.231844, 0.269057, 0.303398, 0.376282, 0.444815, 0.593782, 0.748477, 1.53178", \
          "0.208483, 0.213308, 0.218087, 0.228547, 0.238464, 0.259963, 0.279859, 0.321434, 0.359363, 0.438258, 0.511009, 0.666493, 0.814497, 1.55893" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&B";
        sdf_cond : "A&B";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0246882, 0.0257683, 0.0268346, 0.0292397, 0.0315961, 0.0368665, 0.0420277, 0.0535829, 0.0649392, 0.0906062, 0.116047, 0.173886, 0.231493, 0.494433", \
          "0.0267852, 0.0278674, 0.0289411, 0.0313586, 0.0337261, 0.0390109, 0.0441806, 0.0557484, 0.0671185, 0.0927945, 0.118243, 0.176081, 0.233698, 0.496641", \
          "0.0319192, 0.0329991, 0.0340695, 0.0364824, 0.0388522, 0.0441649, 0.0493527, 0.0609523, 0.0723473, 0.0980496, 0.123511, 0.181371, 0.238982, 0.501889", \
          "0.0441673, 0.0453289, 0.0464538, 0.0488543, 0.0511302, 0.0563291, 0.0614855, 0.0730876, 0.0844928, 0.110224, 0.135689, 0.193583, 0.251208, 0.514162", \
          "0.0622108, 0.0639689, 0.0656781, 0.0694219, 0.0729527, 0.0803957, 0.0871508, 0.100737, 0.112527, 0.138217, 0.163666, 0.221505, 0.279129, 0.542041", \
          "0.0844465, 0.08704, 0.0895667, 0.0951232, 0.100398, 0.111599, 0.121864, 0.142727, 0.160995, 0.19652, 0.226432, 0.285206, 0.342718, 0.605342", \
          "0.099232, 0.102473, 0.105615, 0.112559, 0.119165, 0.133263, 0.146218, 0.172755, 0.19617, 0.242107, 0.281027, 0.354429, 0.414964, 0.677284", \
          "0.109296, 0.11302, 0.116663, 0.124681, 0.132339, 0.148676, 0.16372, 0.194673, 0.222116, 0.276237, 0.322368, 0.409844, 0.481939, 0.749405", \
          "0.123508, 0.128066, 0.132587, 0.142474, 0.151932, 0.172207, 0.190934, 0.229585, 0.264015, 0.332443, 0.391211, 0.503817, 0.597425, 0.912807", \
          "0.131414, 0.136642, 0.14183, 0.153199, 0.164079, 0.187411, 0.209017, 0.253681, 0.29353, 0.373052, 0.441704, 0.573986, 0.684724, 1.06067" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0262015, 0.0275712, 0.0289403, 0.0320759, 0.0352045, 0.0423383, 0.0494721, 0.0657418, 0.0819947, 0.119182, 0.156343, 0.241244, 0.326098, 0.713741", \
          "0.0261036, 0.027488, 0.0288687, 0.032018, 0.0351594, 0.0423128, 0.0494519, 0.0657325, 0.0819995, 0.119184, 0.156329, 0.241272, 0.326099, 0.71377", \
          "0.0257026, 0.0270716, 0.0284731, 0.0317558, 0.0349648, 0.0422194, 0.0494078, 0.0657238, 0.0819992, 0.119184, 0.156337, 0.24125, 0.326097, 0.713986", \
          "0.0305381, 0.0316293, 0.0327374, 0.0353153, 0.0379651, 0.0441974, 0.0506618, 0.0660167, 0.0819502, 0.119188, 0.156341, 0.241274, 0.32612, 0.713898", \
          "0.0478688, 0.0491372, 0.05038, 0.0530924, 0.0556651, 0.0610695, 0.0659161, 0.077892, 0.0909095, 0.123167, 0.157705, 0.241321, 0.326138, 0.71399", \
          "0.0774671, 0.0793855, 0.081257, 0.0853395, 0.089162, 0.0972123, 0.104486, 0.119229, 0.132202, 0.1582, 0.185521, 0.255338, 0.331853, 0.713971", \
          "0.10427, 0.106786, 0.109231, 0.114483, 0.119436, 0.129796, 0.139167, 0.157959, 0.174345, 0.206539, 0.234031, 0.29365, 0.360462, 0.715342", \
          "0.127645, 0.130637, 0.133557, 0.139844, 0.145707, 0.158053, 0.169163, 0.191411, 0.210759, 0.248432, 0.280586, 0.342187, 0.40195, 0.729734", \
          "0.173885, 0.177799, 0.181598, 0.18979, 0.197498, 0.213496, 0.227877, 0.256597, 0.281462, 0.329747, 0.370499, 0.448317, 0.513564, 0.798432", \
          "0.215118, 0.219717, 0.224278, 0.234105, 0.243265, 0.262347, 0.279462, 0.313613, 0.343171, 0.400173, 0.448229, 0.539643, 0.615865, 0.894784" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0565049, 0.0587798, 0.0610376, 0.0661525, 0.071219, 0.082702, 0.0941055, 0.12005, 0.145908, 0.204977, 0.263984, 0.398822, 0.533557, 1.14985", \
          "0.0581197, 0.0604294, 0.0627209, 0.0679107, 0.0730461, 0.0846531, 0.0961489, 0.122233, 0.14817, 0.207341, 0.266401, 0.401297, 0.536054, 1.15241", \
          "0.0621836, 0.0645078, 0.0668194, 0.0720631, 0.07726, 0.0890064, 0.10062, 0.126909, 0.152986, 0.212342, 0.271498, 0.406519, 0.541343, 1.15778", \
          "0.0707659, 0.0730637, 0.0753535, 0.0805666, 0.085752, 0.0975162, 0.109181, 0.135618, 0.161851, 0.221462, 0.280788, 0.416021, 0.550957, 1.16758", \
          "0.085931, 0.0885348, 0.0910997, 0.0968432, 0.102441, 0.114586, 0.126181, 0.152506, 0.178725, 0.238445, 0.297924, 0.433407, 0.5685, 1.18545", \
          "0.105977, 0.109355, 0.112646, 0.119913, 0.126873, 0.141908, 0.156067, 0.186345, 0.214745, 0.275448, 0.334677, 0.470041, 0.605215, 1.22235", \
          "0.121891, 0.126045, 0.130078, 0.138921, 0.147308, 0.165177, 0.181716, 0.216342, 0.248156, 0.315146, 0.377464, 0.512592, 0.647293, 1.26402", \
          "0.135873, 0.140615, 0.145219, 0.155297, 0.164828, 0.185064, 0.203672, 0.242205, 0.27713, 0.349551, 0.416044, 0.556653, 0.690736, 1.3062", \
          "0.164796, 0.170527, 0.176082, 0.188249, 0.199758, 0.224126, 0.246454, 0.292335, 0.333378, 0.416778, 0.491661, 0.646748, 0.789678, 1.40393", \
          "0.190151, 0.196694, 0.203037, 0.216934, 0.230066, 0.257851, 0.283272, 0.335298, 0.381579, 0.474726, 0.557233, 0.72532, 0.878025, 1.50472" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0008215, 0.001143, 0.001879, 0.002615, 0.004297, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0386279, 0.0415816, 0.044533, 0.0512749, 0.0580191, 0.0734028, 0.0887725, 0.123886, 0.158982, 0.23926, 0.319523, 0.503024, 0.686429, 1.52538", \
          "0.0386358, 0.0415866, 0.0445318, 0.0512789, 0.0580205, 0.0734052, 0.0887673, 0.123893, 0.158978, 0.239265, 0.319533, 0.503006, 0.686449, 1.52543", \
          "0.0386451, 0.0415903, 0.0445349, 0.0512779, 0.0580237, 0.0734044, 0.0887774, 0.123893, 0.158985, 0.239267, 0.319535, 0.503042, 0.686437, 1.52549", \
          "0.0387654, 0.0416945, 0.0446226, 0.0513259, 0.0580493, 0.0734175, 0.0887814, 0.123896, 0.158988, 0.239268, 0.319521, 0.503032, 0.686448, 1.52544", \
          "0.046255, 0.0487391, 0.0512542, 0.0571235, 0.0631308, 0.0772, 0.0915525, 0.125068, 0.159184, 0.239275, 0.319547, 0.503054, 0.686457, 1.52538", \
          "0.0670325, 0.0697819, 0.0725009, 0.0786787, 0.0847944, 0.0986448, 0.112327, 0.142744, 0.173342, 0.247062, 0.323453, 0.503117, 0.686478, 1.52551", \
          "0.0925656, 0.0953358, 0.0981233, 0.104358, 0.110531, 0.12444, 0.138161, 0.169046, 0.199533, 0.268164, 0.339628, 0.511402, 0.689037, 1.52552", \
          "0.116698, 0.119617, 0.122517, 0.129084, 0.135524, 0.149871, 0.163811, 0.195139, 0.225841, 0.295117, 0.363258, 0.527142, 0.699307, 1.52547", \
          "0.163101, 0.166585, 0.170023, 0.177651, 0.185124, 0.201496, 0.217088, 0.250877, 0.283091, 0.354239, 0.423652, 0.57977, 0.73984, 1.53307", \
          "0.203356, 0.207261, 0.211134, 0.219859, 0.228339, 0.246817, 0.264276, 0.301458, 0.336125, 0.410648, 0.481916, 0.640587, 0.796033, 1.55814" \
          );
        }
      }
    }
  }
}
