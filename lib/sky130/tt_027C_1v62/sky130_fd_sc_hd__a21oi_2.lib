/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_027C_1v62: written by `graze liberty sky130 tt_027C_1v62 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_027C_1v62") {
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
  nom_temperature : 27;
  nom_voltage : 1.62;
  operating_conditions ("tt_027C_1v62") {
    process : 1;
    temperature : 27;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_027C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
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
      capacitance : 0.00455219;
      rise_capacitance : 0.00453022;
      fall_capacitance : 0.00457416;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00491835;
      rise_capacitance : 0.00490943;
      fall_capacitance : 0.00492727;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00471213;
      rise_capacitance : 0.00471233;
      fall_capacitance : 0.00471192;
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0807645, 0.0841058, 0.0874068, 0.0947788, 0.102029, 0.118219, 0.134222, 0.170116, 0.205807, 0.28635, 0.366635, 0.548399, 0.729976, 1.14074, 1.55204", \
          "0.0822261, 0.085645, 0.0890241, 0.096568, 0.103972, 0.12045, 0.136661, 0.172867, 0.208748, 0.289531, 0.369952, 0.551863, 0.73351, 1.14435, 1.55568", \
          "0.0872304, 0.0906353, 0.0940165, 0.10159, 0.109062, 0.125733, 0.142147, 0.178747, 0.214915, 0.296099, 0.376743, 0.558918, 0.740711, 1.1517, 1.56311", \
          "0.101947, 0.105255, 0.108547, 0.11596, 0.123312, 0.139839, 0.156225, 0.192953, 0.229342, 0.310997, 0.391979, 0.574619, 0.756653, 1.16794, 1.57948", \
          "0.136897, 0.140132, 0.14335, 0.150595, 0.157792, 0.174008, 0.19016, 0.226562, 0.262819, 0.344499, 0.425655, 0.608826, 0.791251, 1.20302, 1.61483", \
          "0.204944, 0.208923, 0.212813, 0.221355, 0.22957, 0.247254, 0.26366, 0.299803, 0.335768, 0.417045, 0.498049, 0.681142, 0.863753, 1.27608, 1.68826", \
          "0.267641, 0.27255, 0.277319, 0.287696, 0.297564, 0.31855, 0.338136, 0.379064, 0.416635, 0.497886, 0.578774, 0.761744, 0.944318, 1.35676, 1.76915", \
          "0.322143, 0.328016, 0.333708, 0.346001, 0.357592, 0.381941, 0.40435, 0.450439, 0.492366, 0.578243, 0.659228, 0.842187, 1.02475, 1.43728, 1.84986", \
          "0.426727, 0.434722, 0.442445, 0.459016, 0.474514, 0.506582, 0.535504, 0.593395, 0.644523, 0.746435, 0.837146, 1.02365, 1.2064, 1.61901, 2.03169", \
          "0.515221, 0.525215, 0.534833, 0.555458, 0.574639, 0.614124, 0.649464, 0.719134, 0.779522, 0.897011, 0.999302, 1.20303, 1.38774, 1.80083, 2.21366" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.050033, 0.0541846, 0.058341, 0.0677492, 0.0771411, 0.0983954, 0.119629, 0.16765, 0.215618, 0.324182, 0.432538, 0.678013, 0.923333, 1.47837, 2.03415", \
          "0.0500788, 0.0542196, 0.0583668, 0.067768, 0.0771479, 0.098404, 0.119631, 0.167657, 0.21562, 0.324175, 0.43253, 0.678014, 0.923324, 1.47837, 2.03416", \
          "0.0501513, 0.0542867, 0.0584248, 0.0678087, 0.0771765, 0.0984137, 0.119644, 0.167659, 0.215623, 0.324182, 0.43254, 0.677992, 0.92333, 1.47833, 2.03416", \
          "0.0502484, 0.0543714, 0.0584982, 0.0678582, 0.0772189, 0.0984386, 0.119655, 0.167661, 0.215631, 0.324181, 0.432542, 0.677998, 0.923311, 1.47831, 2.0341", \
          "0.0508123, 0.0548566, 0.0589276, 0.0681628, 0.0774328, 0.0985378, 0.119699, 0.167674, 0.215626, 0.32419, 0.432545, 0.678032, 0.923341, 1.47833, 2.03415", \
          "0.063978, 0.0677498, 0.0713284, 0.0793551, 0.0874705, 0.106355, 0.125694, 0.170687, 0.216773, 0.324235, 0.432564, 0.678008, 0.923353, 1.47836, 2.03413", \
          "0.0800548, 0.0842034, 0.0883414, 0.0974158, 0.106265, 0.125639, 0.143905, 0.184994, 0.227945, 0.32923, 0.433875, 0.678054, 0.923374, 1.47838, 2.03412", \
          "0.0964923, 0.100987, 0.105402, 0.115165, 0.124602, 0.145032, 0.164453, 0.206237, 0.246095, 0.341855, 0.442206, 0.679131, 0.923389, 1.47841, 2.03422", \
          "0.133572, 0.138866, 0.143996, 0.155204, 0.165951, 0.188774, 0.210157, 0.255182, 0.297289, 0.387206, 0.478141, 0.699003, 0.931344, 1.47841, 2.03422", \
          "0.169756, 0.175774, 0.181667, 0.194363, 0.206361, 0.231736, 0.255085, 0.303294, 0.347724, 0.441337, 0.52987, 0.735412, 0.956249, 1.48446, 2.03423" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0279407, 0.0292252, 0.0304861, 0.033278, 0.0359894, 0.0419382, 0.0477004, 0.0603394, 0.0726585, 0.0999927, 0.126919, 0.187396, 0.247519, 0.383153, 0.518741", \
          "0.0300887, 0.0313708, 0.0326308, 0.035422, 0.038131, 0.0440794, 0.0498403, 0.0624789, 0.0747984, 0.102138, 0.129067, 0.189544, 0.249672, 0.385308, 0.520889", \
          "0.0353313, 0.0366039, 0.0378566, 0.0406337, 0.0433394, 0.0492773, 0.0550375, 0.0676824, 0.080008, 0.107359, 0.134296, 0.194785, 0.254917, 0.390556, 0.526139", \
          "0.0483161, 0.049465, 0.0506196, 0.0532326, 0.0558273, 0.0616273, 0.0673149, 0.0798946, 0.0922227, 0.119591, 0.146548, 0.207058, 0.267211, 0.402857, 0.538445", \
          "0.0713471, 0.0730829, 0.0747646, 0.0784024, 0.0818265, 0.088983, 0.0954974, 0.108649, 0.120713, 0.147889, 0.174788, 0.235293, 0.295441, 0.431116, 0.566716", \
          "0.102834, 0.105465, 0.108024, 0.113537, 0.118743, 0.129609, 0.139509, 0.159398, 0.176837, 0.210759, 0.239762, 0.299923, 0.359889, 0.495427, 0.63098", \
          "0.125208, 0.128643, 0.131944, 0.13911, 0.14588, 0.160009, 0.172879, 0.198714, 0.221342, 0.26514, 0.302332, 0.372951, 0.433503, 0.56855, 0.70394", \
          "0.140588, 0.144674, 0.148637, 0.157232, 0.165343, 0.182295, 0.197708, 0.228617, 0.255691, 0.30791, 0.352153, 0.435668, 0.505463, 0.642186, 0.777176", \
          "0.161003, 0.166399, 0.171639, 0.183017, 0.193689, 0.216093, 0.236429, 0.277226, 0.312816, 0.38132, 0.439056, 0.547425, 0.637302, 0.804269, 0.943855", \
          "0.169634, 0.176122, 0.182476, 0.196183, 0.209128, 0.236226, 0.260888, 0.310168, 0.353144, 0.43567, 0.505059, 0.634769, 0.741872, 0.939714, 1.10294" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0254506, 0.0268062, 0.0281752, 0.0312419, 0.0342918, 0.0411671, 0.0479794, 0.0634133, 0.0788311, 0.113743, 0.148728, 0.228048, 0.307503, 0.487164, 0.666953", \
          "0.0253023, 0.0266705, 0.0280336, 0.0311313, 0.0341865, 0.0410805, 0.0479106, 0.0633683, 0.0787692, 0.113767, 0.148739, 0.228045, 0.307435, 0.487071, 0.667091", \
          "0.0247539, 0.0261804, 0.0275907, 0.0307624, 0.0338809, 0.0408671, 0.0477709, 0.063289, 0.0787535, 0.113713, 0.148736, 0.228121, 0.307396, 0.487088, 0.667129", \
          "0.0258076, 0.0270721, 0.0283151, 0.0311641, 0.0340535, 0.040689, 0.0474182, 0.0629467, 0.0785776, 0.113713, 0.148714, 0.228116, 0.307507, 0.487189, 0.667169", \
          "0.0364608, 0.0378691, 0.0392238, 0.042198, 0.0449827, 0.0507603, 0.0560692, 0.0688023, 0.0823665, 0.114776, 0.148731, 0.228125, 0.307424, 0.487234, 0.666994", \
          "0.0572458, 0.0592439, 0.0611715, 0.0653103, 0.0691931, 0.0772202, 0.0844879, 0.0991666, 0.112282, 0.138792, 0.166482, 0.2354, 0.309583, 0.487235, 0.667282", \
          "0.0775466, 0.0801157, 0.0826042, 0.08788, 0.0928145, 0.102921, 0.111999, 0.129982, 0.145769, 0.17688, 0.204127, 0.263267, 0.329063, 0.492342, 0.667434", \
          "0.0958489, 0.0989553, 0.101927, 0.108251, 0.114092, 0.126043, 0.136715, 0.157689, 0.175918, 0.21124, 0.241769, 0.301872, 0.360492, 0.510688, 0.675623", \
          "0.132931, 0.137112, 0.141048, 0.149441, 0.157141, 0.172839, 0.186668, 0.213621, 0.236644, 0.28056, 0.317754, 0.389428, 0.451319, 0.581372, 0.725315", \
          "0.166413, 0.171432, 0.176304, 0.186533, 0.195893, 0.214912, 0.231593, 0.26378, 0.291098, 0.342578, 0.385712, 0.467567, 0.537263, 0.673141, 0.802012" \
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.105807, 0.109001, 0.112187, 0.119359, 0.126477, 0.142496, 0.158422, 0.194275, 0.229989, 0.310626, 0.390998, 0.57291, 0.754586, 1.16549, 1.57687", \
          "0.107857, 0.111083, 0.114295, 0.121527, 0.128693, 0.144806, 0.160794, 0.196746, 0.232519, 0.313231, 0.393644, 0.575601, 0.757298, 1.16821, 1.57961", \
          "0.113691, 0.116947, 0.120185, 0.127476, 0.134708, 0.150939, 0.167035, 0.203158, 0.239053, 0.319927, 0.400436, 0.582502, 0.764255, 1.17524, 1.58666", \
          "0.12889, 0.132146, 0.135384, 0.142684, 0.149926, 0.166202, 0.182344, 0.218588, 0.254609, 0.335728, 0.416395, 0.598662, 0.780534, 1.19165, 1.60313", \
          "0.164166, 0.167399, 0.170618, 0.177877, 0.185075, 0.20128, 0.217386, 0.253606, 0.289635, 0.370814, 0.451616, 0.634151, 0.81619, 1.22752, 1.63911", \
          "0.237334, 0.240868, 0.244361, 0.252017, 0.259348, 0.275577, 0.291639, 0.327763, 0.36372, 0.444831, 0.52559, 0.708163, 0.890336, 1.30194, 1.71372", \
          "0.307239, 0.311401, 0.315506, 0.324541, 0.333291, 0.352314, 0.370414, 0.408937, 0.445092, 0.526242, 0.607019, 0.789627, 0.971827, 1.38358, 1.79548", \
          "0.369179, 0.374004, 0.378734, 0.389091, 0.399093, 0.420636, 0.440972, 0.483869, 0.523719, 0.606948, 0.687835, 0.870553, 1.05281, 1.46474, 1.87685", \
          "0.490481, 0.496783, 0.502936, 0.516379, 0.52924, 0.556603, 0.582006, 0.634553, 0.68231, 0.779706, 0.867847, 1.05259, 1.23515, 1.6473, 2.0596", \
          "0.594855, 0.602538, 0.610103, 0.626523, 0.642165, 0.675265, 0.705788, 0.768011, 0.823631, 0.934882, 1.03368, 1.23318, 1.41687, 1.8296, 2.24209" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0676568, 0.0718729, 0.0760913, 0.0856174, 0.0951144, 0.116553, 0.137922, 0.186175, 0.234329, 0.343157, 0.451732, 0.697539, 0.943086, 1.49845, 2.05442", \
          "0.0676654, 0.0718864, 0.0760999, 0.0856264, 0.0951148, 0.116554, 0.137926, 0.186181, 0.234328, 0.343164, 0.451736, 0.697546, 0.943071, 1.49845, 2.05445", \
          "0.0676828, 0.0719008, 0.0761134, 0.0856305, 0.0951237, 0.11655, 0.137931, 0.186178, 0.234332, 0.343175, 0.451738, 0.697551, 0.943081, 1.49841, 2.05447", \
          "0.0677004, 0.0719191, 0.0761287, 0.0856493, 0.0951342, 0.11656, 0.137928, 0.186181, 0.234322, 0.343178, 0.451741, 0.697555, 0.943079, 1.49841, 2.05448", \
          "0.0678224, 0.072028, 0.0762227, 0.0857218, 0.0951808, 0.116591, 0.137955, 0.186194, 0.23434, 0.343164, 0.451752, 0.697537, 0.943093, 1.4984, 2.05447", \
          "0.0761302, 0.0799251, 0.0837356, 0.0924075, 0.101139, 0.121081, 0.141234, 0.187492, 0.234626, 0.343207, 0.451767, 0.697575, 0.94308, 1.49848, 2.0545", \
          "0.0924377, 0.0965394, 0.100583, 0.109555, 0.118335, 0.137297, 0.155831, 0.198964, 0.243253, 0.346456, 0.452299, 0.697573, 0.943106, 1.49843, 2.0545", \
          "0.108558, 0.112909, 0.117252, 0.126821, 0.136112, 0.156317, 0.175702, 0.217311, 0.258951, 0.357305, 0.459155, 0.698099, 0.943148, 1.4985, 2.05453", \
          "0.14526, 0.150275, 0.155214, 0.166059, 0.176455, 0.198829, 0.220037, 0.265024, 0.307432, 0.398475, 0.491786, 0.715735, 0.949706, 1.49855, 2.05455", \
          "0.181299, 0.187007, 0.192504, 0.204618, 0.216178, 0.240818, 0.263874, 0.311949, 0.356567, 0.451014, 0.540152, 0.749811, 0.97291, 1.50356, 2.05452" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0331614, 0.0344407, 0.0357009, 0.0384859, 0.0411934, 0.0471351, 0.0528919, 0.0655244, 0.0778393, 0.105174, 0.1321, 0.192576, 0.252701, 0.388338, 0.523917", \
          "0.0356739, 0.0369555, 0.0382148, 0.0409991, 0.0437075, 0.0496466, 0.055402, 0.0680337, 0.0803509, 0.107686, 0.134613, 0.195092, 0.255221, 0.390849, 0.526434", \
          "0.0411009, 0.0423802, 0.0436402, 0.0464257, 0.0491327, 0.0550755, 0.0608367, 0.0734733, 0.0857926, 0.113134, 0.140065, 0.200547, 0.260678, 0.396315, 0.531895", \
          "0.0526321, 0.0538726, 0.055097, 0.0578241, 0.060495, 0.0664043, 0.0721585, 0.0848129, 0.0971581, 0.124531, 0.151481, 0.211984, 0.272121, 0.407768, 0.543356", \
          "0.0745252, 0.0760477, 0.0775335, 0.0807678, 0.0838632, 0.0905018, 0.0967482, 0.109964, 0.122351, 0.149848, 0.176884, 0.237501, 0.297693, 0.433399, 0.569003", \
          "0.109235, 0.111401, 0.113523, 0.118099, 0.122434, 0.131551, 0.139938, 0.157102, 0.172603, 0.204289, 0.233226, 0.294613, 0.355164, 0.491135, 0.626892", \
          "0.136147, 0.138979, 0.141733, 0.147681, 0.153339, 0.165163, 0.175969, 0.197798, 0.217131, 0.255312, 0.288975, 0.357054, 0.41917, 0.555931, 0.691984", \
          "0.156064, 0.159483, 0.162802, 0.170003, 0.17683, 0.191084, 0.204104, 0.23028, 0.253318, 0.29818, 0.336817, 0.412738, 0.48031, 0.619949, 0.756581", \
          "0.186304, 0.190912, 0.195379, 0.205069, 0.214231, 0.233397, 0.250858, 0.285825, 0.316378, 0.375294, 0.425111, 0.519601, 0.599981, 0.758305, 0.900902", \
          "0.203949, 0.209605, 0.2151, 0.22702, 0.238279, 0.261881, 0.283281, 0.326148, 0.363467, 0.435042, 0.495157, 0.60773, 0.701453, 0.879983, 1.03614" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0252889, 0.026658, 0.0280356, 0.0311184, 0.0341685, 0.0410554, 0.0479004, 0.063354, 0.0787974, 0.113765, 0.14873, 0.228048, 0.307491, 0.487133, 0.667121", \
          "0.025222, 0.026606, 0.0279733, 0.0310509, 0.0341258, 0.0410059, 0.0478862, 0.0633395, 0.0787618, 0.113736, 0.148684, 0.228117, 0.307446, 0.487223, 0.667112", \
          "0.0250437, 0.0264528, 0.0278323, 0.0309329, 0.0340222, 0.0409503, 0.0478324, 0.0633037, 0.078765, 0.113752, 0.148697, 0.228041, 0.307506, 0.487017, 0.667155", \
          "0.0254129, 0.0267412, 0.0280585, 0.03107, 0.0340711, 0.0408573, 0.0476203, 0.0631796, 0.0786728, 0.113742, 0.148737, 0.228098, 0.307517, 0.487131, 0.667147", \
          "0.0317756, 0.0330826, 0.0343639, 0.0372022, 0.0400004, 0.0460954, 0.0521128, 0.066301, 0.080834, 0.114496, 0.148872, 0.228045, 0.307412, 0.487246, 0.66724", \
          "0.0478002, 0.0493541, 0.0508724, 0.0541864, 0.0573964, 0.0642914, 0.0708675, 0.0850839, 0.0986285, 0.12845, 0.159293, 0.232864, 0.309321, 0.487159, 0.667274", \
          "0.0646839, 0.0665434, 0.0683861, 0.0724142, 0.0762326, 0.0843115, 0.0918298, 0.107588, 0.122192, 0.153075, 0.182743, 0.24948, 0.321015, 0.491169, 0.667595", \
          "0.0803312, 0.0825457, 0.0846666, 0.0893269, 0.093752, 0.10305, 0.111615, 0.129089, 0.144967, 0.177775, 0.208239, 0.274106, 0.340276, 0.502545, 0.673403", \
          "0.113019, 0.115882, 0.11863, 0.124651, 0.130308, 0.142024, 0.15276, 0.174199, 0.193132, 0.230826, 0.264351, 0.333894, 0.399555, 0.546172, 0.704271", \
          "0.143517, 0.146982, 0.150311, 0.157456, 0.164225, 0.178173, 0.190761, 0.215832, 0.237727, 0.280325, 0.317444, 0.391778, 0.460004, 0.606859, 0.752783" \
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0767613, 0.0800775, 0.0833703, 0.0907612, 0.0980664, 0.114403, 0.130558, 0.166741, 0.20265, 0.283527, 0.364028, 0.546078, 0.727817, 1.13879, 1.5502", \
          "0.077693, 0.0810358, 0.0843566, 0.0918118, 0.0991762, 0.115658, 0.131938, 0.168354, 0.204429, 0.285541, 0.366176, 0.548388, 0.73021, 1.14127, 1.55272", \
          "0.081767, 0.0851098, 0.0884372, 0.0959018, 0.103291, 0.119849, 0.136229, 0.172872, 0.209148, 0.290596, 0.371454, 0.55396, 0.735941, 1.14719, 1.55871", \
          "0.094393, 0.097688, 0.100969, 0.108359, 0.115691, 0.132167, 0.14851, 0.185178, 0.221554, 0.303278, 0.384389, 0.567315, 0.749546, 1.16111, 1.57282", \
          "0.126824, 0.13005, 0.133256, 0.140523, 0.147744, 0.164027, 0.180211, 0.216618, 0.252843, 0.334469, 0.415634, 0.598833, 0.781339, 1.19335, 1.60533", \
          "0.198121, 0.202177, 0.206137, 0.214743, 0.222883, 0.240066, 0.255758, 0.29164, 0.327547, 0.408681, 0.489554, 0.672468, 0.854966, 1.26722, 1.67946", \
          "0.261958, 0.267269, 0.272437, 0.28364, 0.29421, 0.316424, 0.33672, 0.377641, 0.413794, 0.494389, 0.574938, 0.757398, 0.939637, 1.35167, 1.76393", \
          "0.316466, 0.322869, 0.329042, 0.342455, 0.355174, 0.381723, 0.405952, 0.454599, 0.497299, 0.580856, 0.661068, 0.843058, 1.02503, 1.43672, 1.84884", \
          "0.421002, 0.429432, 0.437603, 0.455265, 0.471971, 0.50698, 0.538739, 0.6024, 0.657927, 0.765033, 0.8558, 1.03808, 1.21937, 1.6302, 2.04184", \
          "0.510811, 0.520929, 0.53066, 0.551941, 0.572091, 0.614093, 0.652342, 0.728791, 0.795388, 0.92333, 1.03118, 1.23434, 1.41497, 1.82482, 2.23591" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0675343, 0.0717724, 0.0759976, 0.0855554, 0.0950629, 0.116526, 0.137911, 0.186175, 0.234329, 0.34316, 0.451719, 0.697536, 0.94307, 1.49844, 2.05439", \
          "0.0675, 0.0717475, 0.0759786, 0.0855391, 0.0950537, 0.11652, 0.137914, 0.186176, 0.234326, 0.343175, 0.451741, 0.697553, 0.943064, 1.49845, 2.05446", \
          "0.0674254, 0.0716824, 0.0759223, 0.0854991, 0.0950182, 0.116509, 0.137908, 0.186178, 0.234328, 0.343177, 0.451726, 0.697549, 0.943085, 1.49845, 2.05447", \
          "0.0671435, 0.0714335, 0.0757031, 0.0853409, 0.0949101, 0.116454, 0.13788, 0.186174, 0.234329, 0.343176, 0.451724, 0.697544, 0.943089, 1.49839, 2.0544", \
          "0.0681568, 0.072116, 0.0760995, 0.0852112, 0.0944169, 0.115633, 0.137458, 0.186092, 0.234313, 0.343186, 0.451725, 0.697562, 0.943095, 1.49839, 2.0544", \
          "0.0924461, 0.0962401, 0.0995626, 0.106462, 0.113681, 0.130746, 0.14862, 0.191277, 0.236118, 0.342934, 0.451739, 0.697561, 0.94311, 1.49842, 2.0545", \
          "0.118897, 0.123261, 0.127533, 0.136752, 0.145437, 0.163691, 0.179679, 0.215782, 0.254915, 0.350952, 0.453403, 0.697566, 0.943119, 1.49849, 2.0545", \
          "0.143701, 0.148752, 0.153636, 0.164073, 0.173869, 0.194244, 0.212824, 0.25022, 0.284743, 0.371548, 0.466417, 0.698624, 0.94315, 1.49851, 2.0545", \
          "0.193749, 0.200236, 0.206446, 0.219659, 0.231911, 0.257103, 0.279664, 0.324632, 0.36436, 0.442876, 0.523237, 0.728716, 0.9535, 1.49847, 2.05457", \
          "0.237547, 0.245277, 0.25279, 0.268616, 0.283218, 0.313116, 0.339549, 0.391686, 0.436848, 0.525069, 0.601822, 0.784904, 0.991214, 1.50505, 2.05457" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0128978, 0.0135278, 0.0141515, 0.0155408, 0.0169079, 0.0199631, 0.0229885, 0.0297917, 0.0365691, 0.0518835, 0.0671529, 0.101745, 0.136302, 0.21449, 0.292782", \
          "0.015359, 0.0160067, 0.0166488, 0.0180699, 0.0194642, 0.0225657, 0.0256202, 0.0324574, 0.0392604, 0.0545991, 0.0698848, 0.104488, 0.139054, 0.217247, 0.295543", \
          "0.0211241, 0.0217919, 0.0224401, 0.0238856, 0.0253072, 0.0284534, 0.0315496, 0.0384383, 0.045262, 0.0606414, 0.0759549, 0.110588, 0.145165, 0.22337, 0.301671", \
          "0.0303117, 0.031451, 0.0325337, 0.0348165, 0.0369005, 0.0410991, 0.0447828, 0.051954, 0.0588058, 0.0742124, 0.0895193, 0.124169, 0.15876, 0.236993, 0.315309", \
          "0.0426179, 0.0444569, 0.0462066, 0.0498941, 0.0532625, 0.0600406, 0.065961, 0.0773415, 0.0869347, 0.104922, 0.120324, 0.154931, 0.189446, 0.267631, 0.34592", \
          "0.0569429, 0.059952, 0.0628109, 0.0688253, 0.0743087, 0.0853206, 0.0949168, 0.113293, 0.128686, 0.157265, 0.18069, 0.223736, 0.259281, 0.33717, 0.415265", \
          "0.0642474, 0.0683502, 0.072238, 0.0803933, 0.0878232, 0.102677, 0.115582, 0.140211, 0.160775, 0.198784, 0.229769, 0.286353, 0.332265, 0.416323, 0.494142", \
          "0.0667316, 0.0718089, 0.0765981, 0.0866618, 0.0958101, 0.114054, 0.129867, 0.159945, 0.184984, 0.231121, 0.268606, 0.336778, 0.391849, 0.491853, 0.573371", \
          "0.0624172, 0.0693897, 0.0759949, 0.0898095, 0.10237, 0.127364, 0.148947, 0.189815, 0.223662, 0.28567, 0.335775, 0.426352, 0.499082, 0.630259, 0.73612", \
          "0.049938, 0.058542, 0.066704, 0.083834, 0.099337, 0.130253, 0.156938, 0.207345, 0.248956, 0.324906, 0.386014, 0.496016, 0.58398, 0.741901, 0.868805" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0109784, 0.0118653, 0.0127573, 0.0147532, 0.0167239, 0.0211428, 0.0254475, 0.0348434, 0.0439727, 0.0643033, 0.0844602, 0.130118, 0.175812, 0.278906, 0.382368", \
          "0.0109814, 0.011877, 0.012755, 0.0147565, 0.0167269, 0.0211456, 0.0254527, 0.0348435, 0.0439769, 0.064303, 0.0844702, 0.130091, 0.175791, 0.279116, 0.382415", \
          "0.0120867, 0.01283, 0.013588, 0.0153295, 0.0171281, 0.0212682, 0.0254578, 0.0348495, 0.0439775, 0.0643057, 0.0844708, 0.130139, 0.175793, 0.279008, 0.382352", \
          "0.0200519, 0.0205705, 0.0210941, 0.0222862, 0.0233008, 0.0260949, 0.0293134, 0.0370767, 0.0451463, 0.0644066, 0.0844641, 0.13014, 0.175699, 0.278942, 0.382271", \
          "0.0360655, 0.0366658, 0.0372698, 0.0386565, 0.0400489, 0.0431518, 0.0461361, 0.052438, 0.0581908, 0.0730405, 0.0897223, 0.131255, 0.175749, 0.279082, 0.38244", \
          "0.0644567, 0.0652291, 0.0660174, 0.0678326, 0.0696941, 0.0737823, 0.077795, 0.0862506, 0.0940792, 0.10983, 0.12364, 0.154749, 0.191038, 0.283102, 0.382607", \
          "0.0919793, 0.0929086, 0.0938495, 0.0960369, 0.0982376, 0.103206, 0.10809, 0.118478, 0.128027, 0.147375, 0.164424, 0.197574, 0.227177, 0.305776, 0.395248", \
          "0.117123, 0.118122, 0.119211, 0.121681, 0.124214, 0.12992, 0.135484, 0.14746, 0.158509, 0.180833, 0.20049, 0.238731, 0.271426, 0.340661, 0.420768", \
          "0.168555, 0.169803, 0.171172, 0.17425, 0.177396, 0.184589, 0.19159, 0.206579, 0.220372, 0.248244, 0.272665, 0.320328, 0.360939, 0.438237, 0.505363", \
          "0.215235, 0.216747, 0.218293, 0.222075, 0.225828, 0.234333, 0.242669, 0.260244, 0.276496, 0.309021, 0.337499, 0.392873, 0.439998, 0.529709, 0.60562" \
          );
        }
      }
    }
  }
}
