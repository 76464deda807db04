/* grazespan_sg13g2_nand2_1_typ_1p20V_m55C: written by `graze liberty sg13g2 typ_1p20V_m55C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_typ_1p20V_m55C") {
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
  lu_table_template ("sg13g2_nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    cell_footprint : "nand2";
    pin ("A") {
      direction : input;
      capacitance : 0.0037673;
      rise_capacitance : 0.00376676;
      fall_capacitance : 0.00376785;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00365323;
      rise_capacitance : 0.00370563;
      fall_capacitance : 0.00360083;
    }
    pin ("Y") {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0145888, 0.0164593, 0.0205524, 0.0295183, 0.0395934, 0.0496091, 0.0724409, 0.0952538, 0.147457, 0.199659, 0.438692", \
          "0.0170475, 0.0189398, 0.0231012, 0.0321946, 0.0423518, 0.0524075, 0.0752964, 0.0981375, 0.150366, 0.20258, 0.441624", \
          "0.0231934, 0.0250281, 0.0291543, 0.0383175, 0.0485621, 0.0586889, 0.081667, 0.104558, 0.156844, 0.209079, 0.448161", \
          "0.0341888, 0.0371079, 0.0427489, 0.0525887, 0.0628478, 0.0730132, 0.0960849, 0.119037, 0.171418, 0.223701, 0.462872", \
          "0.0492081, 0.0540528, 0.0634134, 0.079748, 0.0940341, 0.105788, 0.129024, 0.152025, 0.204452, 0.256791, 0.496089", \
          "0.0682052, 0.0760704, 0.0914416, 0.118534, 0.142241, 0.161659, 0.197176, 0.225658, 0.279484, 0.331858, 0.571146", \
          "0.080984, 0.0912521, 0.111515, 0.147741, 0.179767, 0.206082, 0.254209, 0.292627, 0.361735, 0.416893, 0.65624", \
          "0.0897045, 0.101877, 0.126019, 0.169573, 0.208492, 0.240639, 0.299578, 0.346661, 0.431114, 0.497794, 0.741393", \
          "0.101969, 0.117519, 0.148528, 0.205139, 0.256432, 0.299284, 0.378644, 0.442373, 0.556722, 0.646706, 0.933817", \
          "0.10865, 0.126848, 0.163313, 0.230279, 0.291419, 0.342821, 0.438858, 0.516574, 0.656587, 0.766824, 1.11624" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.011124, 0.0134987, 0.018956, 0.0314664, 0.0457973, 0.0601241, 0.0929443, 0.125784, 0.200975, 0.276161, 0.620649", \
          "0.011122, 0.0135015, 0.0189575, 0.0314706, 0.0457973, 0.0601377, 0.092947, 0.12579, 0.200975, 0.276197, 0.620722", \
          "0.0121113, 0.0140636, 0.0190027, 0.0314736, 0.0458042, 0.0601402, 0.0929409, 0.125791, 0.200975, 0.276201, 0.620719", \
          "0.0198225, 0.0214914, 0.0246508, 0.0340117, 0.0466218, 0.0602337, 0.0929514, 0.125788, 0.200937, 0.276192, 0.620684", \
          "0.0339848, 0.0365628, 0.0416135, 0.0509129, 0.0597759, 0.0699835, 0.0970119, 0.127047, 0.200965, 0.276172, 0.620733", \
          "0.0581, 0.0625084, 0.0709524, 0.085651, 0.0986279, 0.1096, 0.130685, 0.152742, 0.212789, 0.280258, 0.620622", \
          "0.0795207, 0.0855466, 0.0972447, 0.117472, 0.134963, 0.149314, 0.176087, 0.198462, 0.247269, 0.304771, 0.621052", \
          "0.097982, 0.105333, 0.119713, 0.144786, 0.166479, 0.184083, 0.21629, 0.242592, 0.292148, 0.341742, 0.63105", \
          "0.134282, 0.143989, 0.16318, 0.197268, 0.227175, 0.25144, 0.2953, 0.330091, 0.393604, 0.445677, 0.687583", \
          "0.166462, 0.178056, 0.201061, 0.242414, 0.279072, 0.309197, 0.363609, 0.406525, 0.483206, 0.544648, 0.772118" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0229804, 0.0258439, 0.0321461, 0.0460872, 0.0618199, 0.0774745, 0.113202, 0.148924, 0.230639, 0.312369, 0.686627", \
          "0.0246704, 0.027594, 0.0340457, 0.0482029, 0.0640641, 0.0797934, 0.115606, 0.151372, 0.233132, 0.314881, 0.689181", \
          "0.0298726, 0.0327596, 0.0392257, 0.0535413, 0.0695604, 0.0853966, 0.121366, 0.157211, 0.239064, 0.320856, 0.695228", \
          "0.0424118, 0.0457921, 0.05233, 0.0665422, 0.0826131, 0.0985239, 0.134628, 0.170594, 0.252604, 0.334484, 0.708981", \
          "0.0616224, 0.0669625, 0.0774581, 0.0963601, 0.113468, 0.129287, 0.165381, 0.201373, 0.283449, 0.365421, 0.740144", \
          "0.0889384, 0.0974718, 0.1143, 0.144425, 0.171351, 0.193828, 0.236097, 0.272205, 0.354123, 0.436021, 0.810646", \
          "0.110227, 0.121311, 0.143352, 0.183224, 0.21895, 0.248671, 0.304031, 0.349329, 0.434849, 0.516521, 0.890787", \
          "0.127164, 0.140213, 0.166337, 0.214045, 0.257129, 0.293024, 0.359803, 0.414139, 0.514236, 0.597483, 0.971301", \
          "0.157668, 0.174156, 0.207293, 0.268737, 0.325064, 0.372445, 0.460961, 0.532871, 0.664276, 0.770147, 1.15387", \
          "0.18237, 0.201547, 0.240234, 0.312273, 0.378983, 0.435544, 0.54196, 0.628795, 0.787376, 0.914467, 1.33737" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0162257, 0.0196467, 0.0274935, 0.0454251, 0.0659584, 0.0864853, 0.133457, 0.180465, 0.288109, 0.39581, 0.889", \
          "0.0162249, 0.01965, 0.0274943, 0.0454223, 0.0659567, 0.0864778, 0.13346, 0.180485, 0.288096, 0.395798, 0.888974", \
          "0.0162147, 0.0196432, 0.0274932, 0.0454276, 0.0659607, 0.0864894, 0.133451, 0.180477, 0.288114, 0.39578, 0.888972", \
          "0.0213305, 0.0236615, 0.0297424, 0.0457427, 0.0659597, 0.0864902, 0.133468, 0.180485, 0.288113, 0.39581, 0.888948", \
          "0.0353568, 0.0385425, 0.0449428, 0.0570795, 0.0725957, 0.0900256, 0.133799, 0.180499, 0.288138, 0.395827, 0.889013", \
          "0.0593511, 0.0644215, 0.0742058, 0.0916013, 0.107597, 0.121537, 0.15423, 0.192324, 0.29015, 0.395848, 0.88899", \
          "0.0804184, 0.0873258, 0.100663, 0.123782, 0.144201, 0.16137, 0.19484, 0.225713, 0.309383, 0.404331, 0.889023", \
          "0.09832, 0.106713, 0.123047, 0.15148, 0.176229, 0.196657, 0.235232, 0.26809, 0.341072, 0.426449, 0.889095", \
          "0.133244, 0.144158, 0.165698, 0.20413, 0.237798, 0.265219, 0.315557, 0.356544, 0.434488, 0.504598, 0.909958", \
          "0.164238, 0.17704, 0.202483, 0.248761, 0.289974, 0.32374, 0.385193, 0.434404, 0.525126, 0.601063, 0.961165" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0180798, 0.0199013, 0.0239635, 0.0329953, 0.0431646, 0.0532523, 0.0762079, 0.0991071, 0.151423, 0.203682, 0.442854", \
          "0.0206197, 0.0224668, 0.0265758, 0.0356686, 0.0458725, 0.0559791, 0.0789614, 0.101875, 0.154194, 0.206476, 0.445655", \
          "0.0267516, 0.0286074, 0.0327473, 0.0419088, 0.052166, 0.0623122, 0.0853425, 0.108279, 0.160627, 0.212925, 0.452103", \
          "0.039986, 0.0423509, 0.0471111, 0.0563317, 0.0666204, 0.076796, 0.0998783, 0.122846, 0.175242, 0.227569, 0.466817", \
          "0.0597538, 0.063629, 0.0714207, 0.0857786, 0.0988719, 0.109878, 0.133026, 0.15602, 0.208433, 0.260754, 0.500068", \
          "0.0865572, 0.0928664, 0.105664, 0.129375, 0.150983, 0.169099, 0.20287, 0.230376, 0.283711, 0.336041, 0.575244", \
          "0.105735, 0.114066, 0.131071, 0.162876, 0.192075, 0.216587, 0.262279, 0.299307, 0.366698, 0.421233, 0.660459", \
          "0.119578, 0.129506, 0.149902, 0.188299, 0.22382, 0.253778, 0.309713, 0.355078, 0.437352, 0.502885, 0.745711", \
          "0.140978, 0.153771, 0.180147, 0.230398, 0.27743, 0.317427, 0.392794, 0.454157, 0.565512, 0.653878, 0.938303", \
          "0.154997, 0.170079, 0.201168, 0.260816, 0.316995, 0.365133, 0.456445, 0.53127, 0.667612, 0.775817, 1.12156" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0146773, 0.0170703, 0.0225663, 0.0351355, 0.0495103, 0.0638854, 0.0967506, 0.129617, 0.20485, 0.280154, 0.624789", \
          "0.0146826, 0.0170767, 0.0225731, 0.035132, 0.0495173, 0.0638873, 0.0967469, 0.129637, 0.204886, 0.280121, 0.624796", \
          "0.0148719, 0.0171317, 0.0225811, 0.0351328, 0.0495197, 0.0638893, 0.0967537, 0.12964, 0.204847, 0.280107, 0.624771", \
          "0.0207627, 0.0223528, 0.0263816, 0.0368306, 0.050006, 0.0639227, 0.0967524, 0.129619, 0.204887, 0.280141, 0.624684", \
          "0.0350673, 0.0375733, 0.0425793, 0.0518748, 0.0614579, 0.0723299, 0.100204, 0.130622, 0.204865, 0.280173, 0.624679", \
          "0.0600279, 0.064178, 0.0722549, 0.0866683, 0.0995878, 0.110571, 0.132, 0.154943, 0.215899, 0.283884, 0.624822", \
          "0.0823319, 0.0880573, 0.0992051, 0.118829, 0.136078, 0.150335, 0.177158, 0.199547, 0.249334, 0.307604, 0.625084", \
          "0.10132, 0.108382, 0.122248, 0.146611, 0.167877, 0.185244, 0.21737, 0.243674, 0.293483, 0.343818, 0.634665", \
          "0.137631, 0.14722, 0.166149, 0.199746, 0.229178, 0.253135, 0.296627, 0.331331, 0.394708, 0.446861, 0.690418", \
          "0.168814, 0.180522, 0.203618, 0.24499, 0.28144, 0.311225, 0.365186, 0.407813, 0.484335, 0.545693, 0.774255" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.027558, 0.0302997, 0.0364468, 0.050245, 0.0659119, 0.08154, 0.117235, 0.15294, 0.234641, 0.316362, 0.690617", \
          "0.0300523, 0.0328488, 0.0391055, 0.0530541, 0.0688117, 0.0844842, 0.120233, 0.155973, 0.237701, 0.319439, 0.693713", \
          "0.036205, 0.0390113, 0.0453178, 0.0594073, 0.0752833, 0.0910395, 0.126901, 0.16269, 0.244487, 0.326246, 0.700578", \
          "0.0495349, 0.0523313, 0.0585933, 0.0726989, 0.0886486, 0.104478, 0.140478, 0.176358, 0.258269, 0.340098, 0.714518", \
          "0.0720733, 0.0761706, 0.0846397, 0.10128, 0.117794, 0.133666, 0.169782, 0.205785, 0.287903, 0.369875, 0.744522", \
          "0.10536, 0.112122, 0.125671, 0.150725, 0.174126, 0.194517, 0.235206, 0.271712, 0.354052, 0.43618, 0.811416", \
          "0.12996, 0.1394, 0.158179, 0.192235, 0.223091, 0.249205, 0.29949, 0.342636, 0.428721, 0.511042, 0.886524", \
          "0.148102, 0.159824, 0.183145, 0.225315, 0.263126, 0.294727, 0.354358, 0.404315, 0.501081, 0.58575, 0.961629", \
          "0.178791, 0.194559, 0.226034, 0.283299, 0.334769, 0.377529, 0.456885, 0.521609, 0.642414, 0.743766, 1.13121", \
          "0.203791, 0.222524, 0.260085, 0.329062, 0.391635, 0.443847, 0.540725, 0.619059, 0.762822, 0.88062, 1.30043" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0162204, 0.0196485, 0.027493, 0.0454207, 0.0659559, 0.086487, 0.133455, 0.180485, 0.28811, 0.395807, 0.889019", \
          "0.0162221, 0.0196498, 0.0274929, 0.0454213, 0.065959, 0.0864873, 0.133461, 0.180481, 0.288121, 0.395782, 0.889021", \
          "0.0162267, 0.0196532, 0.0274908, 0.0454246, 0.065958, 0.0864821, 0.133464, 0.180486, 0.288116, 0.395779, 0.888996", \
          "0.0175672, 0.0206505, 0.0279223, 0.0454424, 0.0659667, 0.0864934, 0.133463, 0.180481, 0.288109, 0.395792, 0.888964", \
          "0.0261601, 0.0294395, 0.0364727, 0.0512601, 0.0692787, 0.0882446, 0.133531, 0.180493, 0.288133, 0.395814, 0.889005", \
          "0.0454155, 0.0496491, 0.0583274, 0.0753305, 0.0926764, 0.108947, 0.146899, 0.188314, 0.289611, 0.395802, 0.888997", \
          "0.0657923, 0.0711279, 0.0817657, 0.101698, 0.120948, 0.138486, 0.175683, 0.211766, 0.303192, 0.402268, 0.889053", \
          "0.0847155, 0.0909547, 0.103473, 0.12646, 0.147969, 0.166948, 0.206155, 0.242718, 0.326058, 0.418342, 0.889153", \
          "0.123483, 0.131302, 0.147238, 0.176757, 0.203723, 0.226655, 0.271521, 0.311407, 0.395359, 0.475936, 0.906158", \
          "0.157713, 0.166754, 0.185487, 0.220764, 0.253159, 0.280363, 0.33202, 0.376166, 0.465473, 0.548181, 0.944371" \
          );
        }
      }
    }
  }
}
