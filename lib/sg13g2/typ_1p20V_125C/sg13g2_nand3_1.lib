/* grazespan_sg13g2_nand3_1_typ_1p20V_125C: written by `graze liberty sg13g2 typ_1p20V_125C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_typ_1p20V_125C") {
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
  lu_table_template ("sg13g2_nand3_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
  }
  cell ("sg13g2_nand3_1") {
    area : 9.072;
    cell_footprint : "nand3";
    pin ("A") {
      direction : input;
      capacitance : 0.00374533;
      rise_capacitance : 0.00374523;
      fall_capacitance : 0.00374543;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00365467;
      rise_capacitance : 0.00368452;
      fall_capacitance : 0.00362483;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00363695;
      rise_capacitance : 0.00367316;
      fall_capacitance : 0.00360075;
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
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.018382, 0.0203748, 0.0248045, 0.0346362, 0.0457191, 0.0567351, 0.0818706, 0.10698, 0.164327, 0.22163, 0.483686", \
          "0.0205763, 0.0226029, 0.0271018, 0.0370456, 0.0482027, 0.0592636, 0.0844564, 0.109578, 0.166962, 0.22427, 0.486358", \
          "0.0259262, 0.0279195, 0.0324124, 0.0424317, 0.05366, 0.0647714, 0.0900308, 0.115199, 0.172631, 0.229977, 0.492104", \
          "0.0359589, 0.0387858, 0.044464, 0.0548587, 0.0660964, 0.0772417, 0.102574, 0.127802, 0.185296, 0.242666, 0.504862", \
          "0.0479283, 0.0523121, 0.0612155, 0.0777698, 0.0929158, 0.10569, 0.131178, 0.15643, 0.21393, 0.271329, 0.533519", \
          "0.0610343, 0.0676185, 0.0810682, 0.106476, 0.130148, 0.150301, 0.188412, 0.21971, 0.279137, 0.336496, 0.598596", \
          "0.0679726, 0.0762945, 0.0933691, 0.125778, 0.156167, 0.182243, 0.232006, 0.273146, 0.34902, 0.410412, 0.672392", \
          "0.071167, 0.0808765, 0.100833, 0.13883, 0.17461, 0.205387, 0.264439, 0.313527, 0.404578, 0.478242, 0.746348", \
          "0.0714509, 0.0836355, 0.108721, 0.156691, 0.20207, 0.241301, 0.316914, 0.380243, 0.498772, 0.59539, 0.913737", \
          "0.066499, 0.0806, 0.109734, 0.165644, 0.218727, 0.264654, 0.353568, 0.428261, 0.568746, 0.683934, 1.06568" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0163835, 0.0190775, 0.0252428, 0.0393311, 0.055431, 0.0715514, 0.108424, 0.145252, 0.229575, 0.313837, 0.699258", \
          "0.0163885, 0.0190854, 0.0252452, 0.0393217, 0.0554421, 0.0715524, 0.108409, 0.145273, 0.229595, 0.313832, 0.699257", \
          "0.0170116, 0.0193863, 0.0252536, 0.0393265, 0.0554564, 0.0715655, 0.108417, 0.1453, 0.229578, 0.313832, 0.699261", \
          "0.0252016, 0.0266863, 0.030761, 0.0419081, 0.0562979, 0.0716518, 0.108433, 0.145305, 0.229533, 0.313847, 0.699269", \
          "0.0409498, 0.0436832, 0.0493039, 0.0600863, 0.0706177, 0.0825436, 0.113233, 0.146939, 0.22954, 0.313838, 0.699113", \
          "0.068032, 0.0721713, 0.0806164, 0.0966951, 0.111862, 0.12502, 0.150504, 0.176309, 0.244212, 0.319589, 0.699091", \
          "0.0932239, 0.0985341, 0.109452, 0.130006, 0.149375, 0.166078, 0.198352, 0.225728, 0.283178, 0.348467, 0.700474", \
          "0.115572, 0.121897, 0.13483, 0.159224, 0.182053, 0.201686, 0.239725, 0.271673, 0.332413, 0.390172, 0.714153", \
          "0.160409, 0.168683, 0.185502, 0.217107, 0.246485, 0.271712, 0.320145, 0.360831, 0.438013, 0.50202, 0.78144", \
          "0.200981, 0.210807, 0.230756, 0.268355, 0.303368, 0.333256, 0.390509, 0.438382, 0.529139, 0.604186, 0.877323" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0405524, 0.0450229, 0.0550316, 0.0774068, 0.102689, 0.127852, 0.185285, 0.242635, 0.373665, 0.50459, 1.10342", \
          "0.0409782, 0.0455395, 0.0557365, 0.0784055, 0.103873, 0.129149, 0.186721, 0.244146, 0.375258, 0.506215, 1.1051", \
          "0.043819, 0.048374, 0.0586328, 0.0815195, 0.107212, 0.132642, 0.190444, 0.247991, 0.379261, 0.510289, 1.10928", \
          "0.053419, 0.0577399, 0.067704, 0.0903855, 0.116084, 0.14158, 0.19953, 0.257227, 0.388712, 0.519841, 1.11907", \
          "0.0720534, 0.0778781, 0.090075, 0.113872, 0.138959, 0.16415, 0.22183, 0.279429, 0.410785, 0.541955, 1.14136", \
          "0.0995077, 0.107479, 0.124236, 0.157312, 0.18964, 0.218292, 0.276209, 0.332962, 0.463422, 0.594127, 1.1925", \
          "0.12297, 0.132611, 0.152817, 0.192746, 0.231951, 0.266785, 0.336183, 0.396497, 0.52537, 0.655152, 1.25191", \
          "0.142825, 0.153782, 0.176743, 0.22204, 0.266503, 0.306102, 0.385212, 0.453905, 0.589017, 0.717695, 1.3124", \
          "0.180906, 0.194232, 0.222091, 0.276959, 0.330691, 0.378498, 0.474252, 0.55776, 0.721447, 0.861846, 1.45167", \
          "0.213835, 0.228991, 0.260769, 0.323303, 0.384395, 0.4387, 0.547364, 0.642197, 0.828728, 0.988891, 1.59406" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0369952, 0.0427047, 0.0557344, 0.0854443, 0.119364, 0.153253, 0.230786, 0.308306, 0.485548, 0.662695, 1.47302", \
          "0.0369851, 0.042699, 0.0557379, 0.0854458, 0.119363, 0.153248, 0.230779, 0.308301, 0.485546, 0.662695, 1.47298", \
          "0.0369027, 0.042649, 0.0557253, 0.0854493, 0.119366, 0.153249, 0.230799, 0.308325, 0.485555, 0.662701, 1.47305", \
          "0.0392744, 0.0442398, 0.0561222, 0.0853747, 0.119372, 0.153251, 0.230781, 0.30833, 0.48554, 0.662655, 1.47298", \
          "0.0542814, 0.0595002, 0.0690843, 0.0928522, 0.122682, 0.154348, 0.230806, 0.308336, 0.485573, 0.662666, 1.47305", \
          "0.078979, 0.0853913, 0.0990178, 0.126395, 0.153307, 0.179321, 0.244192, 0.314283, 0.485546, 0.662703, 1.47305", \
          "0.102865, 0.110439, 0.126393, 0.158251, 0.189994, 0.218777, 0.278341, 0.340854, 0.497156, 0.66503, 1.47311", \
          "0.124312, 0.132884, 0.150837, 0.18638, 0.221673, 0.253465, 0.318494, 0.377432, 0.522199, 0.68, 1.47312", \
          "0.16788, 0.17836, 0.200054, 0.24257, 0.284284, 0.32172, 0.397738, 0.465223, 0.602858, 0.743617, 1.47974", \
          "0.207575, 0.219526, 0.244409, 0.292765, 0.339887, 0.381893, 0.466733, 0.541883, 0.692769, 0.828216, 1.51549" \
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
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0228115, 0.0247904, 0.0292317, 0.0391504, 0.0503234, 0.0614166, 0.0866725, 0.111833, 0.169286, 0.226625, 0.488832", \
          "0.0250147, 0.0270218, 0.031511, 0.0414913, 0.0527061, 0.0638188, 0.0891007, 0.114287, 0.171727, 0.229114, 0.491292", \
          "0.0302421, 0.032266, 0.0367935, 0.0468581, 0.0581285, 0.069279, 0.0946099, 0.119824, 0.177317, 0.234699, 0.496909", \
          "0.0419221, 0.0443139, 0.0491948, 0.0592753, 0.0705821, 0.0817671, 0.107138, 0.132402, 0.189941, 0.247342, 0.509577", \
          "0.0580311, 0.0617533, 0.0694934, 0.0843643, 0.0983864, 0.110411, 0.13584, 0.161083, 0.218617, 0.276034, 0.538298", \
          "0.0774077, 0.0830074, 0.0947296, 0.117611, 0.139504, 0.158467, 0.19488, 0.225166, 0.283966, 0.341252, 0.6033", \
          "0.0897097, 0.0967814, 0.111638, 0.140789, 0.168911, 0.193435, 0.240931, 0.280672, 0.354781, 0.415346, 0.677248", \
          "0.0975149, 0.105746, 0.123071, 0.157202, 0.190246, 0.219167, 0.275497, 0.322912, 0.41174, 0.484131, 0.751242", \
          "0.106931, 0.117238, 0.138962, 0.181881, 0.223637, 0.26036, 0.332334, 0.393348, 0.508818, 0.603674, 0.918826", \
          "0.110171, 0.12213, 0.147313, 0.197201, 0.245895, 0.288769, 0.373058, 0.444867, 0.581458, 0.694425, 1.07194" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0212412, 0.0239425, 0.0301355, 0.0442793, 0.0604584, 0.0766098, 0.113566, 0.150442, 0.234827, 0.31921, 0.704641", \
          "0.0212441, 0.023945, 0.0301394, 0.0442863, 0.0604614, 0.076602, 0.113568, 0.15049, 0.234857, 0.3192, 0.7048", \
          "0.0212819, 0.0239392, 0.0301519, 0.044289, 0.0604609, 0.0766201, 0.113562, 0.150449, 0.234882, 0.319214, 0.704666", \
          "0.0272151, 0.0291682, 0.0339899, 0.0460491, 0.060992, 0.0766265, 0.113562, 0.15047, 0.234876, 0.31923, 0.704721", \
          "0.0440314, 0.0466231, 0.0520143, 0.0623211, 0.0736534, 0.0861796, 0.117784, 0.151889, 0.234913, 0.319232, 0.704778", \
          "0.0720871, 0.0760559, 0.084262, 0.0999302, 0.114792, 0.127719, 0.153245, 0.179791, 0.248732, 0.324548, 0.704749", \
          "0.0974373, 0.102632, 0.113329, 0.13359, 0.152743, 0.169257, 0.201239, 0.228346, 0.286751, 0.352681, 0.706012", \
          "0.119573, 0.125794, 0.138555, 0.162721, 0.185441, 0.205029, 0.242758, 0.274593, 0.334981, 0.393734, 0.719404", \
          "0.163352, 0.171477, 0.188197, 0.219715, 0.249237, 0.274484, 0.323045, 0.363801, 0.440758, 0.504698, 0.785804", \
          "0.202287, 0.212031, 0.232066, 0.269733, 0.304947, 0.334931, 0.39265, 0.440898, 0.531802, 0.606872, 0.880369" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0510809, 0.0554565, 0.0653212, 0.0875336, 0.112734, 0.137851, 0.195236, 0.252565, 0.383573, 0.514485, 1.11329", \
          "0.0522159, 0.0566676, 0.0666786, 0.0891035, 0.114435, 0.139633, 0.197114, 0.25449, 0.385553, 0.516496, 1.11534", \
          "0.0558969, 0.0603888, 0.0705166, 0.0931821, 0.118711, 0.144039, 0.201697, 0.259172, 0.390352, 0.521346, 1.12027", \
          "0.0648841, 0.0693292, 0.0794157, 0.102155, 0.127817, 0.153281, 0.211177, 0.268809, 0.400187, 0.531283, 1.13039", \
          "0.0816965, 0.0871702, 0.0989036, 0.122606, 0.148173, 0.173631, 0.231624, 0.289407, 0.421027, 0.552289, 1.15168", \
          "0.105991, 0.113528, 0.129347, 0.16072, 0.191972, 0.220437, 0.279639, 0.337209, 0.468692, 0.599985, 1.19959", \
          "0.127142, 0.136314, 0.155516, 0.193371, 0.230556, 0.263864, 0.331729, 0.392939, 0.524119, 0.65506, 1.25421", \
          "0.145852, 0.156252, 0.178041, 0.220974, 0.263035, 0.300521, 0.376124, 0.443292, 0.580605, 0.711152, 1.30939", \
          "0.182472, 0.19513, 0.221622, 0.273666, 0.324508, 0.369654, 0.459965, 0.539157, 0.697511, 0.838448, 1.43588", \
          "0.213963, 0.228456, 0.258772, 0.318317, 0.376361, 0.427757, 0.530237, 0.619612, 0.796627, 0.951915, 1.56436" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0370103, 0.0427138, 0.0557413, 0.0854491, 0.119365, 0.153245, 0.230786, 0.308302, 0.48556, 0.662684, 1.47306", \
          "0.0370182, 0.0427183, 0.0557417, 0.0854505, 0.119357, 0.153255, 0.230794, 0.308317, 0.485549, 0.662681, 1.47306", \
          "0.0370214, 0.0427235, 0.055746, 0.0854484, 0.11937, 0.153253, 0.230798, 0.308312, 0.485557, 0.66269, 1.47301", \
          "0.0374838, 0.0429894, 0.0558363, 0.0854578, 0.119366, 0.153264, 0.230805, 0.308319, 0.485543, 0.662677, 1.473", \
          "0.0493041, 0.053817, 0.0642295, 0.0901224, 0.121462, 0.153832, 0.230812, 0.308313, 0.48557, 0.662708, 1.47298", \
          "0.0742218, 0.0796556, 0.0915915, 0.117287, 0.144745, 0.172428, 0.240735, 0.312975, 0.485594, 0.662711, 1.47307", \
          "0.0995334, 0.105614, 0.118833, 0.146715, 0.176362, 0.204668, 0.266987, 0.332918, 0.494792, 0.664998, 1.4731", \
          "0.121577, 0.12834, 0.143035, 0.173411, 0.205129, 0.234987, 0.299588, 0.361572, 0.513695, 0.676475, 1.47313", \
          "0.164401, 0.172675, 0.190447, 0.226429, 0.262989, 0.29659, 0.367441, 0.433588, 0.576741, 0.725017, 1.47942", \
          "0.202374, 0.211871, 0.232188, 0.273109, 0.314236, 0.35147, 0.428676, 0.499525, 0.649528, 0.791588, 1.50683" \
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
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0246974, 0.0268335, 0.0315704, 0.0419598, 0.0534818, 0.0648176, 0.0904279, 0.115815, 0.173562, 0.231085, 0.493591", \
          "0.0268661, 0.0290118, 0.0337739, 0.0441917, 0.0557288, 0.0670715, 0.0926892, 0.118095, 0.175844, 0.233371, 0.495842", \
          "0.0321495, 0.0342924, 0.0390597, 0.0495283, 0.0610991, 0.0724628, 0.0981158, 0.12353, 0.181295, 0.238826, 0.501354", \
          "0.0447605, 0.0470188, 0.0516474, 0.0619941, 0.0735777, 0.0849634, 0.110649, 0.136086, 0.193858, 0.251419, 0.513901", \
          "0.0638773, 0.0673306, 0.0745682, 0.088637, 0.102086, 0.113748, 0.139409, 0.164834, 0.222593, 0.280133, 0.542667", \
          "0.0880282, 0.0931948, 0.10408, 0.125617, 0.146467, 0.164667, 0.199937, 0.229536, 0.288021, 0.34549, 0.607765", \
          "0.104568, 0.111038, 0.124749, 0.15206, 0.178784, 0.20228, 0.248207, 0.286932, 0.359656, 0.419638, 0.681659", \
          "0.116116, 0.123607, 0.139526, 0.171367, 0.202675, 0.230342, 0.284714, 0.330874, 0.417924, 0.489343, 0.755871", \
          "0.133309, 0.142591, 0.162392, 0.202098, 0.241388, 0.276344, 0.345535, 0.404765, 0.517699, 0.611063, 0.923513", \
          "0.143896, 0.154561, 0.177389, 0.223288, 0.268821, 0.309438, 0.390167, 0.459616, 0.592947, 0.703999, 1.07776" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0257164, 0.0284352, 0.0346761, 0.0488508, 0.065038, 0.0812318, 0.118185, 0.155191, 0.239631, 0.324055, 0.709798", \
          "0.0256413, 0.0283882, 0.0346437, 0.0488425, 0.0650542, 0.081229, 0.118218, 0.155197, 0.239599, 0.323977, 0.709889", \
          "0.0252296, 0.0280459, 0.0344764, 0.048799, 0.065037, 0.0812318, 0.118222, 0.155191, 0.239601, 0.324061, 0.709842", \
          "0.0297956, 0.0319824, 0.0372263, 0.0499217, 0.0652675, 0.0812188, 0.118219, 0.155168, 0.239615, 0.324005, 0.709877", \
          "0.0468053, 0.0493059, 0.054497, 0.0646121, 0.0766076, 0.0895969, 0.121805, 0.156331, 0.239707, 0.323964, 0.709749", \
          "0.0758222, 0.0796513, 0.0875596, 0.102808, 0.117411, 0.130143, 0.155754, 0.182951, 0.252724, 0.329077, 0.709771", \
          "0.101881, 0.106872, 0.117186, 0.136971, 0.155735, 0.17204, 0.203675, 0.230599, 0.289828, 0.356475, 0.710825", \
          "0.124415, 0.130389, 0.142708, 0.166332, 0.188663, 0.208039, 0.245443, 0.276997, 0.33732, 0.396757, 0.723979", \
          "0.168566, 0.176414, 0.192517, 0.223322, 0.252349, 0.277465, 0.325797, 0.366364, 0.44314, 0.507025, 0.789872", \
          "0.207582, 0.216907, 0.236159, 0.272905, 0.307568, 0.337477, 0.394946, 0.443022, 0.533868, 0.609096, 0.883742" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0551165, 0.0594993, 0.0693682, 0.0915854, 0.116783, 0.141904, 0.19929, 0.256622, 0.38763, 0.518537, 1.11736", \
          "0.0568283, 0.0612825, 0.0712973, 0.0937217, 0.119056, 0.144252, 0.20173, 0.259114, 0.390178, 0.521109, 1.11996", \
          "0.0611216, 0.0656191, 0.0757509, 0.0984265, 0.123955, 0.149283, 0.20694, 0.264418, 0.395589, 0.526581, 1.12552", \
          "0.0702227, 0.074678, 0.0847774, 0.107523, 0.133202, 0.158674, 0.216576, 0.274212, 0.40559, 0.536689, 1.1358", \
          "0.0864741, 0.0915004, 0.102525, 0.125615, 0.151209, 0.176691, 0.234723, 0.292509, 0.424148, 0.555411, 1.15483", \
          "0.108023, 0.114588, 0.128579, 0.157232, 0.18687, 0.214609, 0.273799, 0.331453, 0.463117, 0.594517, 1.19425", \
          "0.124181, 0.132376, 0.14957, 0.183753, 0.21799, 0.249336, 0.315077, 0.37602, 0.50777, 0.638895, 1.23857", \
          "0.137577, 0.147061, 0.166882, 0.205894, 0.244326, 0.278995, 0.350532, 0.415889, 0.553519, 0.684234, 1.28314", \
          "0.165029, 0.176579, 0.200746, 0.248175, 0.294479, 0.335697, 0.418946, 0.493263, 0.646233, 0.786459, 1.38552", \
          "0.189488, 0.202697, 0.230325, 0.284464, 0.337181, 0.383875, 0.477374, 0.559743, 0.72651, 0.877119, 1.49028" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.009825, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0370126, 0.0427144, 0.0557429, 0.0854469, 0.119359, 0.153258, 0.230798, 0.308324, 0.485559, 0.662685, 1.473", \
          "0.0370183, 0.0427182, 0.0557404, 0.085443, 0.119365, 0.153257, 0.230794, 0.308311, 0.485531, 0.662693, 1.47301", \
          "0.0370262, 0.0427195, 0.0557454, 0.0854492, 0.119367, 0.153259, 0.230796, 0.308301, 0.485537, 0.662667, 1.47306", \
          "0.0371374, 0.0427893, 0.055763, 0.0854571, 0.119366, 0.153253, 0.230787, 0.308303, 0.485553, 0.662702, 1.473", \
          "0.0441855, 0.0490527, 0.0605644, 0.0880689, 0.120471, 0.153436, 0.230811, 0.308339, 0.485566, 0.66271, 1.473", \
          "0.0637488, 0.0691253, 0.0812191, 0.108056, 0.137629, 0.167181, 0.238359, 0.312099, 0.485654, 0.662687, 1.47305", \
          "0.087976, 0.0935033, 0.105815, 0.132936, 0.163086, 0.192696, 0.259114, 0.328045, 0.493773, 0.665233, 1.4731", \
          "0.111535, 0.117301, 0.130059, 0.157862, 0.18843, 0.218329, 0.285549, 0.351389, 0.509353, 0.6754, 1.4731", \
          "0.157566, 0.164312, 0.179056, 0.210102, 0.242952, 0.274315, 0.343407, 0.410752, 0.561596, 0.715734, 1.48072", \
          "0.196601, 0.204375, 0.221231, 0.256212, 0.2924, 0.326228, 0.398591, 0.467849, 0.621329, 0.77155, 1.50566" \
          );
        }
      }
    }
  }
}
