/* grazespan_sg13g2_nand2_1_typ_1p08V_27C: written by `graze liberty sg13g2 typ_1p08V_27C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_typ_1p08V_27C") {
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
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_27C") {
    process : 1;
    temperature : 27;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_27C";
  voltage_map ("VDD", 1.08);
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
      capacitance : 0.00370468;
      rise_capacitance : 0.00370472;
      fall_capacitance : 0.00370463;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00359331;
      rise_capacitance : 0.00364587;
      fall_capacitance : 0.00354075;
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
          "0.0186404, 0.0210727, 0.0263939, 0.0381211, 0.0513319, 0.0644775, 0.0944746, 0.124464, 0.193066, 0.261676, 0.575851", \
          "0.0210407, 0.0235197, 0.0289454, 0.0408319, 0.0541319, 0.0673271, 0.0973829, 0.1274, 0.196031, 0.264653, 0.578844", \
          "0.0270624, 0.0295033, 0.0349502, 0.0469584, 0.0603778, 0.0736515, 0.103808, 0.133877, 0.202563, 0.271226, 0.585458", \
          "0.0399185, 0.0431337, 0.0492426, 0.0612037, 0.0746849, 0.0880228, 0.118307, 0.148455, 0.217251, 0.285944, 0.600275", \
          "0.0580126, 0.063398, 0.0737861, 0.091885, 0.107675, 0.121055, 0.151387, 0.181583, 0.250482, 0.319245, 0.633702", \
          "0.0814689, 0.0903485, 0.107631, 0.137935, 0.164343, 0.185922, 0.22533, 0.257025, 0.325958, 0.394763, 0.709201", \
          "0.0976525, 0.109347, 0.132348, 0.173217, 0.209135, 0.23853, 0.292131, 0.334822, 0.411581, 0.480418, 0.794853", \
          "0.109019, 0.122945, 0.150487, 0.199938, 0.243809, 0.279879, 0.345775, 0.398217, 0.492052, 0.56613, 0.880619", \
          "0.125918, 0.143767, 0.179334, 0.244104, 0.302465, 0.350959, 0.440242, 0.51161, 0.63919, 0.739302, 1.07462", \
          "0.136215, 0.157155, 0.19906, 0.275955, 0.345875, 0.404398, 0.513103, 0.600511, 0.757271, 0.880193, 1.26863" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0146787, 0.0177886, 0.024936, 0.0412966, 0.0600438, 0.078795, 0.121706, 0.164662, 0.263013, 0.361405, 0.811979", \
          "0.0146756, 0.0177921, 0.0249331, 0.0412898, 0.0600452, 0.078796, 0.121705, 0.164659, 0.263011, 0.36139, 0.812003", \
          "0.0147856, 0.0177957, 0.0249324, 0.0412988, 0.0600436, 0.0787972, 0.121707, 0.16466, 0.262981, 0.361405, 0.812011", \
          "0.0216396, 0.023394, 0.0283525, 0.0421782, 0.0600541, 0.078797, 0.121695, 0.164675, 0.263019, 0.361396, 0.811989", \
          "0.0378338, 0.0406541, 0.0462389, 0.0564157, 0.0693444, 0.0843543, 0.122884, 0.164672, 0.263003, 0.361413, 0.812025", \
          "0.0654356, 0.070236, 0.0794598, 0.0955271, 0.109909, 0.122113, 0.14934, 0.181942, 0.26763, 0.36176, 0.812", \
          "0.0900558, 0.0967285, 0.109561, 0.131706, 0.150864, 0.166672, 0.196413, 0.222388, 0.293473, 0.376233, 0.812044", \
          "0.111268, 0.11947, 0.13538, 0.162981, 0.186663, 0.205974, 0.241506, 0.270742, 0.332217, 0.405157, 0.813022", \
          "0.152743, 0.163683, 0.185175, 0.22317, 0.256108, 0.28273, 0.33076, 0.36909, 0.439464, 0.499042, 0.847745", \
          "0.189425, 0.20254, 0.228479, 0.274912, 0.315683, 0.348848, 0.408526, 0.455573, 0.540021, 0.608198, 0.914356" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0292772, 0.0329305, 0.0410125, 0.0589813, 0.0793162, 0.0995626, 0.145801, 0.19204, 0.297824, 0.403636, 0.888186", \
          "0.0307027, 0.0344555, 0.0427244, 0.0609484, 0.081413, 0.101741, 0.14807, 0.19435, 0.300187, 0.406015, 0.890592", \
          "0.0354951, 0.039247, 0.0476122, 0.0660767, 0.0867268, 0.107173, 0.153669, 0.200038, 0.305967, 0.411842, 0.896489", \
          "0.048396, 0.0519771, 0.0601669, 0.0786292, 0.0994238, 0.119994, 0.166656, 0.213122, 0.319226, 0.425196, 0.909975", \
          "0.0698045, 0.0757739, 0.0875572, 0.108921, 0.12949, 0.150016, 0.19677, 0.243352, 0.349546, 0.455547, 0.940544", \
          "0.100423, 0.109915, 0.128647, 0.162314, 0.192559, 0.21793, 0.266468, 0.312836, 0.418968, 0.525021, 1.00978", \
          "0.124249, 0.136609, 0.161151, 0.205582, 0.245502, 0.27883, 0.341191, 0.392534, 0.4983, 0.604142, 1.08882", \
          "0.143072, 0.157659, 0.186832, 0.24002, 0.288073, 0.328218, 0.40312, 0.464356, 0.578298, 0.683774, 1.16803", \
          "0.176575, 0.195098, 0.23234, 0.301092, 0.363961, 0.416817, 0.515701, 0.596282, 0.744162, 0.86405, 1.3477", \
          "0.203361, 0.224953, 0.268539, 0.34947, 0.4241, 0.487267, 0.606039, 0.703101, 0.880868, 1.02404, 1.52837" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0212958, 0.0257507, 0.0359484, 0.0592557, 0.0859462, 0.112636, 0.173699, 0.234825, 0.374766, 0.514739, 1.15587", \
          "0.0213007, 0.0257534, 0.0359485, 0.0592598, 0.0859448, 0.112638, 0.173694, 0.234833, 0.37476, 0.51475, 1.15593", \
          "0.0213001, 0.0257536, 0.0359489, 0.0592593, 0.0859525, 0.112636, 0.173694, 0.234837, 0.374768, 0.514764, 1.15591", \
          "0.0245788, 0.0280548, 0.0368043, 0.0592572, 0.0859532, 0.112644, 0.173706, 0.234838, 0.374767, 0.514761, 1.1559", \
          "0.0400302, 0.0437268, 0.0510897, 0.0673109, 0.0895522, 0.113875, 0.173719, 0.234833, 0.374772, 0.514771, 1.15588", \
          "0.0671416, 0.0727715, 0.0837455, 0.103654, 0.122322, 0.139798, 0.187161, 0.240679, 0.374797, 0.514763, 1.15592", \
          "0.0914881, 0.0990758, 0.113769, 0.139658, 0.162924, 0.182803, 0.222949, 0.26755, 0.38597, 0.516873, 1.15598", \
          "0.112334, 0.12159, 0.139551, 0.171044, 0.198827, 0.222068, 0.26678, 0.306255, 0.411006, 0.531315, 1.15599", \
          "0.152978, 0.165177, 0.189046, 0.231469, 0.268676, 0.299321, 0.356199, 0.403422, 0.495781, 0.595489, 1.16185", \
          "0.188817, 0.203283, 0.231875, 0.283132, 0.328638, 0.365974, 0.434631, 0.490394, 0.595034, 0.685371, 1.19607" \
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
          "0.0231549, 0.0255355, 0.0308516, 0.0426958, 0.056046, 0.0692975, 0.0994627, 0.129556, 0.198307, 0.267019, 0.581409", \
          "0.0256605, 0.0280687, 0.033436, 0.0453453, 0.0587334, 0.0720021, 0.102192, 0.132299, 0.201069, 0.269767, 0.584177", \
          "0.0317199, 0.0341564, 0.0395816, 0.0515783, 0.0650312, 0.0783429, 0.108581, 0.138718, 0.207514, 0.27624, 0.590662", \
          "0.0460088, 0.0485845, 0.0539709, 0.0660165, 0.0795212, 0.092874, 0.123182, 0.153363, 0.222219, 0.290963, 0.605443", \
          "0.0693233, 0.0736356, 0.0823211, 0.0982647, 0.112755, 0.126146, 0.156493, 0.186694, 0.25559, 0.324358, 0.638894", \
          "0.101561, 0.108681, 0.123081, 0.149628, 0.173725, 0.19387, 0.231374, 0.262414, 0.331326, 0.400097, 0.714527", \
          "0.12506, 0.134544, 0.153851, 0.189719, 0.22246, 0.249859, 0.300789, 0.341952, 0.417131, 0.485936, 0.800272", \
          "0.142276, 0.153651, 0.176907, 0.220491, 0.260538, 0.294152, 0.356724, 0.407254, 0.498728, 0.571768, 0.886138", \
          "0.169528, 0.1843, 0.214604, 0.272085, 0.325592, 0.370866, 0.455655, 0.524399, 0.648676, 0.746986, 1.08028", \
          "0.188092, 0.205514, 0.241405, 0.309958, 0.374227, 0.429012, 0.532356, 0.616577, 0.769205, 0.889911, 1.27445" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0192508, 0.0223895, 0.0295849, 0.0460266, 0.0648431, 0.0836428, 0.126641, 0.169662, 0.268118, 0.36656, 0.817423", \
          "0.0192518, 0.0223887, 0.0295835, 0.0460282, 0.0648338, 0.0836401, 0.126642, 0.169665, 0.268123, 0.366589, 0.817429", \
          "0.0192286, 0.0223812, 0.0295895, 0.0460258, 0.0648463, 0.0836479, 0.126644, 0.169671, 0.268112, 0.366568, 0.817442", \
          "0.0231076, 0.0255311, 0.0314777, 0.0464267, 0.0648568, 0.0836388, 0.126635, 0.169678, 0.268122, 0.366562, 0.817378", \
          "0.038927, 0.0417139, 0.047289, 0.0581605, 0.0723616, 0.088108, 0.127504, 0.169687, 0.268103, 0.366574, 0.817378", \
          "0.0672065, 0.071748, 0.0806631, 0.0965702, 0.110968, 0.123157, 0.151952, 0.185443, 0.272222, 0.366861, 0.817384", \
          "0.0927773, 0.0990951, 0.111399, 0.132975, 0.151966, 0.167729, 0.197597, 0.224296, 0.297034, 0.380564, 0.817476", \
          "0.114605, 0.122488, 0.137818, 0.164635, 0.188004, 0.207149, 0.242669, 0.271935, 0.334813, 0.40872, 0.818466", \
          "0.15634, 0.167141, 0.18829, 0.225582, 0.258032, 0.284349, 0.332107, 0.370348, 0.440746, 0.500937, 0.852341", \
          "0.192123, 0.205318, 0.231311, 0.277554, 0.317957, 0.350837, 0.410101, 0.456992, 0.541317, 0.609553, 0.917938" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0347538, 0.0382733, 0.0461823, 0.0639947, 0.084261, 0.104476, 0.150675, 0.196898, 0.302667, 0.408476, 0.893008", \
          "0.037151, 0.0407483, 0.0487917, 0.0667752, 0.0871303, 0.107396, 0.153657, 0.199905, 0.305705, 0.41152, 0.896081", \
          "0.0432029, 0.0468354, 0.0549847, 0.0731613, 0.0936623, 0.114017, 0.160395, 0.206705, 0.312565, 0.418419, 0.903012", \
          "0.0566911, 0.060281, 0.0684099, 0.0866863, 0.107311, 0.127764, 0.174304, 0.220718, 0.326708, 0.432623, 0.917317", \
          "0.0816184, 0.086348, 0.0962205, 0.115733, 0.136396, 0.156928, 0.203633, 0.250179, 0.356399, 0.462447, 0.947346", \
          "0.118825, 0.126366, 0.141552, 0.16996, 0.196926, 0.220749, 0.269134, 0.315837, 0.422293, 0.528529, 1.01404", \
          "0.146872, 0.157335, 0.178168, 0.21616, 0.250935, 0.280705, 0.338925, 0.389687, 0.496711, 0.603084, 1.08884", \
          "0.167729, 0.180742, 0.206592, 0.253373, 0.295596, 0.331143, 0.399108, 0.456941, 0.570989, 0.677591, 1.16366", \
          "0.202923, 0.22053, 0.255588, 0.319209, 0.376319, 0.423879, 0.512733, 0.586021, 0.725109, 0.843884, 1.33268", \
          "0.231178, 0.252186, 0.294274, 0.371218, 0.440736, 0.498715, 0.60652, 0.694332, 0.857485, 0.993393, 1.5016" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0213011, 0.0257528, 0.0359489, 0.0592567, 0.0859486, 0.112638, 0.173698, 0.234833, 0.374764, 0.514763, 1.15593", \
          "0.021302, 0.025754, 0.0359455, 0.0592596, 0.0859516, 0.112638, 0.173697, 0.234826, 0.374761, 0.51475, 1.15589", \
          "0.0213043, 0.0257558, 0.0359503, 0.0592564, 0.0859541, 0.112641, 0.173708, 0.234838, 0.374764, 0.514759, 1.15594", \
          "0.021701, 0.0259149, 0.0359754, 0.0592607, 0.0859513, 0.112643, 0.173699, 0.234834, 0.374748, 0.514768, 1.15588", \
          "0.0302401, 0.0342445, 0.0426568, 0.062755, 0.0873847, 0.112992, 0.173702, 0.234839, 0.374774, 0.51476, 1.15593", \
          "0.0508106, 0.0557477, 0.0659873, 0.0865823, 0.108022, 0.129087, 0.181927, 0.238459, 0.37479, 0.514792, 1.15594", \
          "0.0733311, 0.0793307, 0.0914709, 0.114769, 0.137989, 0.159574, 0.206416, 0.256684, 0.382543, 0.516434, 1.15598", \
          "0.0945401, 0.101527, 0.115503, 0.141753, 0.167008, 0.189902, 0.238188, 0.284232, 0.400125, 0.526729, 1.15596", \
          "0.138384, 0.147077, 0.164754, 0.197637, 0.228126, 0.25467, 0.308055, 0.356876, 0.461785, 0.573019, 1.16127", \
          "0.177062, 0.187279, 0.208237, 0.24734, 0.283324, 0.313952, 0.373801, 0.426395, 0.53597, 0.639604, 1.18682" \
          );
        }
      }
    }
  }
}
