/* grazespan_sg13g2_nand3_1_typ_1p20V_m55C: written by `graze liberty sg13g2 typ_1p20V_m55C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_typ_1p20V_m55C") {
  /* model extrapolation: typ_1p20V_m55C lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_m55C") {
    process : 1;
    temperature : -55;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_m55C";
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand3_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
  }
  cell ("sg13g2_nand3_1") {
    area : 9.072;
    cell_footprint : "nand3";
    pin ("A") {
      direction : input;
      capacitance : 0.00376699;
      rise_capacitance : 0.00376697;
      fall_capacitance : 0.00376701;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00365476;
      rise_capacitance : 0.00370512;
      fall_capacitance : 0.00360441;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00364185;
      rise_capacitance : 0.00369772;
      fall_capacitance : 0.00358598;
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
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.016898, 0.0186988, 0.0226901, 0.0315367, 0.0514255, 0.0740515, 0.0966301, 0.148253, 0.199801, 0.435672", \
          "0.0194589, 0.0212887, 0.025354, 0.0343195, 0.0543061, 0.0769897, 0.0995996, 0.151236, 0.202817, 0.438672", \
          "0.0255834, 0.0274082, 0.0314847, 0.0405458, 0.06069, 0.0834404, 0.106091, 0.157781, 0.20939, 0.445317", \
          "0.0379039, 0.0404627, 0.0455453, 0.0548488, 0.0750901, 0.0979348, 0.120641, 0.172411, 0.224049, 0.460079", \
          "0.0552042, 0.0594469, 0.0678811, 0.0830777, 0.107967, 0.130899, 0.15365, 0.205515, 0.25721, 0.493327", \
          "0.0776763, 0.0846287, 0.0985326, 0.123773, 0.165038, 0.199595, 0.227461, 0.280529, 0.332266, 0.568364", \
          "0.0930869, 0.102243, 0.120697, 0.154566, 0.210469, 0.257296, 0.294921, 0.362863, 0.417283, 0.653443", \
          "0.103761, 0.114678, 0.136764, 0.177649, 0.245818, 0.303222, 0.34933, 0.43239, 0.498176, 0.738603", \
          "0.119111, 0.133165, 0.161749, 0.215173, 0.305807, 0.383176, 0.445675, 0.558201, 0.646989, 0.930949", \
          "0.127801, 0.144348, 0.178109, 0.24156, 0.350242, 0.444033, 0.520284, 0.658148, 0.767001, 1.11272" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0142013, 0.0165823, 0.0220078, 0.0344545, 0.0628604, 0.0954069, 0.127879, 0.202225, 0.276632, 0.616715", \
          "0.0141968, 0.0165859, 0.0220242, 0.0344402, 0.0628814, 0.0953971, 0.127918, 0.202224, 0.276627, 0.61671", \
          "0.0146457, 0.0167671, 0.0220124, 0.0344381, 0.0628824, 0.0954027, 0.127893, 0.202294, 0.276556, 0.61669", \
          "0.0218193, 0.0230875, 0.0265991, 0.036432, 0.0628587, 0.0954217, 0.127945, 0.202247, 0.276571, 0.616599", \
          "0.0372729, 0.039483, 0.044016, 0.0527017, 0.0719062, 0.0990648, 0.128992, 0.202256, 0.27667, 0.61666", \
          "0.0640084, 0.067727, 0.0751417, 0.0885715, 0.111404, 0.132023, 0.154149, 0.213819, 0.280814, 0.616614", \
          "0.0879178, 0.0930711, 0.103302, 0.121721, 0.151793, 0.177816, 0.199705, 0.248102, 0.30502, 0.617085", \
          "0.108525, 0.114844, 0.127481, 0.150309, 0.187329, 0.218457, 0.244201, 0.29287, 0.341914, 0.627205", \
          "0.148805, 0.157259, 0.174265, 0.205451, 0.25639, 0.298593, 0.332497, 0.394734, 0.446019, 0.684589", \
          "0.184249, 0.194412, 0.214974, 0.252967, 0.315851, 0.368121, 0.409735, 0.484713, 0.545237, 0.769171" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.037546, 0.0415867, 0.050642, 0.0708968, 0.116629, 0.168725, 0.22076, 0.339654, 0.458452, 1.00186", \
          "0.0385254, 0.0426687, 0.0519174, 0.0724465, 0.118439, 0.170652, 0.222747, 0.341709, 0.460536, 1.00398", \
          "0.0425521, 0.04671, 0.0560495, 0.0768481, 0.123227, 0.175647, 0.227856, 0.346951, 0.465849, 1.00939", \
          "0.0541977, 0.0582217, 0.0674137, 0.0881748, 0.134773, 0.18747, 0.239873, 0.359196, 0.478207, 1.02196", \
          "0.0776585, 0.0831925, 0.0945357, 0.116168, 0.162448, 0.215135, 0.267592, 0.387154, 0.506368, 1.05049", \
          "0.111423, 0.119955, 0.13734, 0.170011, 0.226928, 0.279947, 0.332145, 0.451483, 0.570602, 1.11502", \
          "0.13792, 0.148885, 0.171377, 0.213763, 0.28692, 0.351799, 0.406679, 0.52541, 0.644307, 1.18817", \
          "0.159, 0.171875, 0.198349, 0.248627, 0.33562, 0.412256, 0.476408, 0.600113, 0.718602, 1.26183", \
          "0.1972, 0.213282, 0.246588, 0.310605, 0.422969, 0.522154, 0.604629, 0.759385, 0.887976, 1.42949", \
          "0.228513, 0.247078, 0.285604, 0.360092, 0.492458, 0.610307, 0.708358, 0.891545, 1.04222, 1.59823" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0310766, 0.0360767, 0.0475024, 0.0735535, 0.132995, 0.200976, 0.268928, 0.424303, 0.579602, 1.28999", \
          "0.0310684, 0.0360777, 0.0474998, 0.0735536, 0.132998, 0.200971, 0.268924, 0.424314, 0.579603, 1.28995", \
          "0.0310439, 0.0360665, 0.0474976, 0.0735523, 0.13299, 0.200964, 0.268925, 0.424316, 0.579555, 1.29", \
          "0.0325671, 0.036979, 0.0475693, 0.0735405, 0.133003, 0.200983, 0.268947, 0.424288, 0.579566, 1.29001", \
          "0.0467186, 0.0508217, 0.0587061, 0.0791568, 0.133478, 0.200983, 0.268942, 0.424317, 0.579594, 1.29001", \
          "0.0735158, 0.0790417, 0.0902785, 0.112067, 0.155064, 0.211173, 0.272851, 0.42435, 0.579576, 1.29004", \
          "0.0975995, 0.104826, 0.11934, 0.146304, 0.19447, 0.242489, 0.295642, 0.432361, 0.580647, 1.29007", \
          "0.117822, 0.126505, 0.143984, 0.176121, 0.231445, 0.282649, 0.330043, 0.453662, 0.591921, 1.29007", \
          "0.156454, 0.167626, 0.190386, 0.232753, 0.304102, 0.366638, 0.420181, 0.529428, 0.647923, 1.2933", \
          "0.190051, 0.203114, 0.229853, 0.280327, 0.36617, 0.440175, 0.501735, 0.6212, 0.728936, 1.32082" \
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
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0206327, 0.0224136, 0.0264104, 0.0353466, 0.0554017, 0.0781502, 0.100824, 0.152539, 0.204175, 0.440179", \
          "0.0232421, 0.0250549, 0.0290996, 0.0380932, 0.0582066, 0.0809778, 0.103656, 0.155392, 0.207033, 0.443068", \
          "0.0293554, 0.0311811, 0.0352742, 0.0443552, 0.0645666, 0.0873947, 0.110105, 0.161876, 0.213538, 0.449517", \
          "0.0431366, 0.0452714, 0.0495967, 0.0587153, 0.079026, 0.101917, 0.124679, 0.176505, 0.228177, 0.464253", \
          "0.0646624, 0.0681654, 0.0753461, 0.0888625, 0.112021, 0.134993, 0.157779, 0.209652, 0.261347, 0.497508", \
          "0.0942567, 0.0999899, 0.111804, 0.134136, 0.172318, 0.205224, 0.232165, 0.284805, 0.336543, 0.572633", \
          "0.115651, 0.123265, 0.139043, 0.169073, 0.220717, 0.26525, 0.301573, 0.367851, 0.421669, 0.65775", \
          "0.131135, 0.140288, 0.159252, 0.195621, 0.258656, 0.31323, 0.357667, 0.438638, 0.503304, 0.742957", \
          "0.155143, 0.167025, 0.1917, 0.239499, 0.323566, 0.397162, 0.457346, 0.566984, 0.654215, 0.935485", \
          "0.170874, 0.184879, 0.214139, 0.271057, 0.372064, 0.461368, 0.534861, 0.669187, 0.775999, 1.11811" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0178052, 0.0201914, 0.0256606, 0.03814, 0.0666352, 0.0992205, 0.131763, 0.206174, 0.280566, 0.620654", \
          "0.0177967, 0.0201968, 0.0256617, 0.0381364, 0.0666168, 0.0992221, 0.131759, 0.206126, 0.28057, 0.620485", \
          "0.0177833, 0.0201974, 0.0256695, 0.0381424, 0.066643, 0.0992232, 0.131788, 0.206208, 0.280517, 0.62056", \
          "0.0226755, 0.0244174, 0.0286568, 0.0393736, 0.066653, 0.0992309, 0.131789, 0.206143, 0.280555, 0.620567", \
          "0.0381768, 0.0403809, 0.0448982, 0.0535226, 0.0743127, 0.102289, 0.132652, 0.206173, 0.280556, 0.620562", \
          "0.0654633, 0.0690587, 0.0762492, 0.0895153, 0.112359, 0.13346, 0.156374, 0.216923, 0.284292, 0.620727", \
          "0.0901249, 0.0950584, 0.10496, 0.122932, 0.152828, 0.178828, 0.20077, 0.250173, 0.307851, 0.620862", \
          "0.111184, 0.117321, 0.12961, 0.151895, 0.188483, 0.219517, 0.245211, 0.294089, 0.344037, 0.631077", \
          "0.151605, 0.159996, 0.176843, 0.207624, 0.257957, 0.299837, 0.33363, 0.395825, 0.446969, 0.687152", \
          "0.186384, 0.196598, 0.217332, 0.255298, 0.317725, 0.369556, 0.411078, 0.485927, 0.546399, 0.771101" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0470601, 0.0510008, 0.059912, 0.0800208, 0.125644, 0.177704, 0.229718, 0.348594, 0.467388, 1.01078", \
          "0.0488643, 0.0528766, 0.0619149, 0.0822047, 0.127997, 0.180133, 0.232189, 0.35111, 0.469929, 1.01335", \
          "0.0539724, 0.0580194, 0.067157, 0.0876557, 0.133714, 0.185991, 0.238126, 0.357131, 0.475991, 1.01949", \
          "0.0662464, 0.0702569, 0.0793611, 0.0999042, 0.146196, 0.198672, 0.250931, 0.370106, 0.489048, 1.03268", \
          "0.0911175, 0.0959051, 0.106185, 0.12701, 0.173321, 0.225947, 0.278364, 0.397799, 0.516894, 1.0608", \
          "0.129744, 0.136894, 0.151708, 0.180527, 0.234315, 0.287624, 0.340119, 0.459785, 0.579125, 1.12378", \
          "0.159472, 0.169106, 0.188894, 0.226463, 0.293076, 0.355106, 0.410176, 0.530024, 0.649453, 1.19447", \
          "0.181835, 0.193623, 0.217779, 0.263381, 0.342539, 0.413924, 0.47571, 0.600301, 0.719867, 1.26506", \
          "0.220285, 0.235857, 0.267856, 0.32845, 0.432962, 0.524682, 0.601561, 0.749756, 0.878429, 1.42477", \
          "0.251698, 0.270036, 0.307849, 0.379997, 0.505492, 0.615492, 0.706665, 0.878603, 1.02384, 1.58466" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0310814, 0.0360818, 0.0474996, 0.0735498, 0.132993, 0.200968, 0.268941, 0.424315, 0.579558, 1.28988", \
          "0.0310783, 0.0360814, 0.0475015, 0.073546, 0.133002, 0.200978, 0.26894, 0.424313, 0.579567, 1.28996", \
          "0.031088, 0.0360853, 0.0475107, 0.0735473, 0.13299, 0.200972, 0.268916, 0.424274, 0.579605, 1.28992", \
          "0.0311841, 0.0361382, 0.0475276, 0.0735615, 0.133009, 0.200982, 0.268936, 0.424294, 0.579589, 1.28996", \
          "0.0391041, 0.0431335, 0.0527815, 0.0761412, 0.133073, 0.200995, 0.268928, 0.424316, 0.579618, 1.29", \
          "0.0603343, 0.0653745, 0.0761628, 0.0986232, 0.146939, 0.207504, 0.271443, 0.424336, 0.579621, 1.28999", \
          "0.0833012, 0.0893086, 0.101825, 0.126686, 0.176119, 0.229544, 0.287365, 0.430084, 0.580444, 1.29007", \
          "0.104355, 0.111284, 0.125642, 0.153456, 0.206092, 0.260024, 0.312594, 0.445326, 0.588652, 1.29006", \
          "0.146488, 0.155158, 0.173207, 0.207852, 0.269956, 0.329052, 0.383391, 0.502232, 0.629927, 1.29292", \
          "0.1833, 0.193288, 0.214311, 0.255071, 0.327427, 0.393427, 0.451925, 0.574274, 0.691929, 1.31384" \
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
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0222645, 0.0241634, 0.0283857, 0.0376819, 0.058211, 0.0812566, 0.104123, 0.15612, 0.207925, 0.444257", \
          "0.0248809, 0.0267949, 0.0310382, 0.0403623, 0.0609122, 0.0839658, 0.106842, 0.158847, 0.210641, 0.446981", \
          "0.0310885, 0.0329996, 0.0372685, 0.0466382, 0.0672468, 0.0903291, 0.113221, 0.165241, 0.217052, 0.453433", \
          "0.0456669, 0.0476664, 0.051794, 0.0611047, 0.0817666, 0.104895, 0.127807, 0.179854, 0.231675, 0.468098", \
          "0.0700594, 0.0732662, 0.0798966, 0.0925977, 0.114927, 0.138072, 0.160994, 0.213065, 0.26489, 0.501288", \
          "0.104744, 0.109932, 0.120729, 0.141473, 0.177749, 0.20958, 0.235886, 0.288368, 0.340197, 0.576488", \
          "0.130643, 0.137531, 0.151896, 0.179737, 0.228697, 0.27163, 0.306958, 0.372018, 0.425391, 0.661684", \
          "0.149877, 0.158118, 0.175426, 0.209146, 0.268825, 0.321366, 0.364611, 0.44392, 0.507674, 0.746926", \
          "0.180806, 0.191503, 0.214102, 0.258452, 0.338043, 0.408835, 0.46726, 0.574578, 0.660535, 0.939541", \
          "0.202156, 0.214899, 0.241575, 0.294489, 0.39022, 0.476093, 0.547424, 0.678794, 0.784028, 1.12297" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0209684, 0.0233839, 0.0288817, 0.0414306, 0.0699961, 0.102599, 0.135226, 0.209701, 0.284087, 0.624195", \
          "0.0209396, 0.0233627, 0.0288798, 0.0414201, 0.0699886, 0.102613, 0.135225, 0.209662, 0.28411, 0.624235", \
          "0.0206742, 0.023188, 0.0287978, 0.0414123, 0.0700024, 0.102613, 0.135228, 0.209702, 0.284118, 0.624202", \
          "0.0241966, 0.0261527, 0.0308107, 0.04211, 0.0699931, 0.102624, 0.135237, 0.20974, 0.284159, 0.624186", \
          "0.0392577, 0.0414186, 0.0459407, 0.0546122, 0.0765736, 0.105204, 0.135912, 0.209772, 0.284165, 0.624363", \
          "0.0666905, 0.0701547, 0.0771913, 0.0903355, 0.1132, 0.134688, 0.1582, 0.21973, 0.287568, 0.624443", \
          "0.0918565, 0.0965909, 0.106172, 0.123842, 0.153556, 0.179631, 0.20166, 0.25207, 0.310368, 0.624973", \
          "0.113457, 0.119304, 0.131222, 0.153015, 0.189236, 0.220236, 0.246028, 0.295229, 0.345739, 0.634523", \
          "0.154762, 0.162853, 0.179194, 0.209274, 0.258947, 0.300618, 0.334314, 0.396651, 0.447915, 0.689719", \
          "0.190044, 0.199929, 0.22004, 0.257271, 0.318967, 0.370469, 0.411762, 0.486616, 0.5472, 0.773352" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0508746, 0.0548147, 0.0637262, 0.0838385, 0.12946, 0.181522, 0.233537, 0.352413, 0.471207, 1.0146", \
          "0.0531936, 0.0572084, 0.0662506, 0.0865394, 0.132334, 0.184472, 0.236528, 0.355444, 0.474255, 1.01768", \
          "0.0589954, 0.0630392, 0.0721823, 0.0926828, 0.138747, 0.191028, 0.243156, 0.362159, 0.481014, 1.02452", \
          "0.0716601, 0.0756685, 0.0847727, 0.105319, 0.151624, 0.204103, 0.256369, 0.375544, 0.494481, 1.03812", \
          "0.0968449, 0.101235, 0.110823, 0.131295, 0.177564, 0.230167, 0.282566, 0.401957, 0.521049, 1.06494", \
          "0.137314, 0.143162, 0.155672, 0.181351, 0.232656, 0.285752, 0.338202, 0.457835, 0.577149, 1.12152", \
          "0.169974, 0.177655, 0.193737, 0.225557, 0.285859, 0.345507, 0.400346, 0.520095, 0.639505, 1.18466", \
          "0.194648, 0.204127, 0.223833, 0.261974, 0.331572, 0.398039, 0.457861, 0.582254, 0.701737, 1.24707", \
          "0.234407, 0.247576, 0.27473, 0.326467, 0.417065, 0.499125, 0.570262, 0.712881, 0.841078, 1.38798", \
          "0.262987, 0.279243, 0.312707, 0.376243, 0.486365, 0.583807, 0.666221, 0.826933, 0.967818, 1.52912" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0310774, 0.0360797, 0.0474995, 0.0735506, 0.132995, 0.200968, 0.268941, 0.424304, 0.57955, 1.29", \
          "0.0310819, 0.0360839, 0.0475083, 0.0735531, 0.132997, 0.200978, 0.268929, 0.424297, 0.579583, 1.28999", \
          "0.0310883, 0.0360871, 0.0475107, 0.0735563, 0.133004, 0.20098, 0.26892, 0.424289, 0.579598, 1.28995", \
          "0.0311089, 0.0360934, 0.0475153, 0.073559, 0.133009, 0.200967, 0.268945, 0.424323, 0.579587, 1.28998", \
          "0.0351256, 0.0396171, 0.0501113, 0.0747473, 0.133014, 0.200996, 0.268937, 0.424327, 0.579563, 1.28994", \
          "0.0494558, 0.0545528, 0.0657764, 0.0899926, 0.142499, 0.205627, 0.270863, 0.42435, 0.579576, 1.28991", \
          "0.0669689, 0.072649, 0.0848758, 0.110537, 0.164037, 0.222263, 0.283192, 0.42936, 0.58063, 1.28993", \
          "0.0847228, 0.0910591, 0.104446, 0.131725, 0.186853, 0.245709, 0.302968, 0.441865, 0.587967, 1.29007", \
          "0.123899, 0.131544, 0.147564, 0.17909, 0.238951, 0.300075, 0.358412, 0.487774, 0.622077, 1.29405", \
          "0.161439, 0.170091, 0.188277, 0.223945, 0.28968, 0.353998, 0.413874, 0.545139, 0.672849, 1.31359" \
          );
        }
      }
    }
  }
}
