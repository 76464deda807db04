/* grazespan_sg13g2_nand2_1_typ_1p20V_150C: written by `graze liberty sg13g2 typ_1p20V_150C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_typ_1p20V_150C") {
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
      capacitance : 0.00374767;
      rise_capacitance : 0.00374712;
      fall_capacitance : 0.00374822;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00365666;
      rise_capacitance : 0.00368554;
      fall_capacitance : 0.00362778;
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
          "0.0158022, 0.0178711, 0.0224122, 0.0323847, 0.0436005, 0.0547459, 0.08016, 0.105558, 0.163645, 0.221747, 0.487765", \
          "0.0178205, 0.0199036, 0.0245078, 0.0346054, 0.0459059, 0.057099, 0.082572, 0.107999, 0.166123, 0.224236, 0.490271", \
          "0.0230178, 0.0250271, 0.0295733, 0.0397107, 0.0510812, 0.062327, 0.0878914, 0.113362, 0.171546, 0.229684, 0.495775", \
          "0.0310186, 0.0342308, 0.0405647, 0.05177, 0.0631193, 0.0743825, 0.099986, 0.125518, 0.183751, 0.241935, 0.508096", \
          "0.0403957, 0.0452052, 0.0548229, 0.0724453, 0.0884294, 0.101827, 0.127854, 0.153358, 0.211592, 0.269774, 0.535964", \
          "0.0505134, 0.057559, 0.071752, 0.0980986, 0.12246, 0.143169, 0.182334, 0.214533, 0.275209, 0.333287, 0.599198", \
          "0.0556588, 0.0644679, 0.0822546, 0.115458, 0.146355, 0.172772, 0.223241, 0.265095, 0.342664, 0.405508, 0.671113", \
          "0.0578496, 0.0680466, 0.0886858, 0.127326, 0.163404, 0.194342, 0.253712, 0.303249, 0.395652, 0.47077, 0.743388", \
          "0.0573762, 0.0700211, 0.0956565, 0.143933, 0.189216, 0.228213, 0.303368, 0.366505, 0.485336, 0.582843, 0.906867", \
          "0.052895, 0.067376, 0.096937, 0.152811, 0.205396, 0.250769, 0.338482, 0.412363, 0.552103, 0.667433, 1.05383" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0129254, 0.0156443, 0.0218685, 0.0361147, 0.0524463, 0.0687895, 0.106174, 0.143596, 0.229252, 0.315007, 0.707577", \
          "0.0129295, 0.0156391, 0.0218641, 0.0361228, 0.0524546, 0.0687818, 0.106172, 0.1436, 0.229287, 0.315007, 0.707635", \
          "0.0143612, 0.0165455, 0.0220406, 0.0361188, 0.0524595, 0.0687839, 0.106182, 0.14359, 0.229254, 0.315016, 0.707506", \
          "0.0230855, 0.0252027, 0.0290105, 0.0396397, 0.0538127, 0.0691072, 0.106187, 0.143613, 0.229257, 0.31501, 0.707563", \
          "0.0371839, 0.040339, 0.046694, 0.0585237, 0.0694888, 0.0812745, 0.111946, 0.145786, 0.229303, 0.314966, 0.707571", \
          "0.0615902, 0.0663068, 0.0757222, 0.0932722, 0.109613, 0.123655, 0.150616, 0.17667, 0.245237, 0.32154, 0.707655", \
          "0.084497, 0.0904956, 0.10254, 0.124813, 0.14549, 0.163243, 0.19741, 0.226222, 0.28545, 0.3517, 0.709138", \
          "0.105022, 0.112088, 0.126298, 0.152524, 0.176741, 0.197521, 0.237487, 0.271157, 0.335005, 0.394256, 0.723768", \
          "0.146888, 0.155883, 0.174022, 0.20759, 0.238505, 0.264871, 0.315465, 0.357961, 0.438648, 0.505727, 0.79289", \
          "0.185335, 0.195845, 0.217188, 0.256734, 0.293206, 0.324299, 0.383571, 0.433385, 0.527726, 0.606191, 0.889473" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0255398, 0.0288163, 0.036044, 0.0520234, 0.0700317, 0.0879378, 0.128791, 0.169625, 0.263029, 0.356441, 0.784195", \
          "0.0265482, 0.0298673, 0.0372178, 0.0534236, 0.0715802, 0.0895742, 0.130535, 0.171419, 0.264883, 0.358321, 0.786118", \
          "0.0304773, 0.0337226, 0.041041, 0.057355, 0.0756421, 0.0937386, 0.134861, 0.175836, 0.269401, 0.362891, 0.790774", \
          "0.0403081, 0.0441592, 0.0516787, 0.0676599, 0.0858874, 0.104001, 0.145185, 0.186203, 0.279884, 0.373455, 0.801448", \
          "0.0541861, 0.0596214, 0.0707003, 0.0916462, 0.111288, 0.129069, 0.169909, 0.210822, 0.304358, 0.397813, 0.825807", \
          "0.0749526, 0.0825583, 0.0980957, 0.127733, 0.155938, 0.180455, 0.228144, 0.269169, 0.361767, 0.454797, 0.881713", \
          "0.092399, 0.101689, 0.120712, 0.157016, 0.191665, 0.221922, 0.28112, 0.331558, 0.428761, 0.520939, 0.946405", \
          "0.106948, 0.117581, 0.139367, 0.180937, 0.220648, 0.25536, 0.323479, 0.381758, 0.493657, 0.588373, 1.01186", \
          "0.134526, 0.147529, 0.17415, 0.225086, 0.273738, 0.316295, 0.399958, 0.471827, 0.610685, 0.727824, 1.16221", \
          "0.158136, 0.172965, 0.203408, 0.261726, 0.317466, 0.366216, 0.462126, 0.544574, 0.704307, 0.83965, 1.3152" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0199046, 0.0239635, 0.0332642, 0.0545169, 0.0788573, 0.103187, 0.158856, 0.214596, 0.34218, 0.469817, 1.05441", \
          "0.0199009, 0.0239656, 0.033261, 0.0545203, 0.0788514, 0.103181, 0.158865, 0.214597, 0.342185, 0.469822, 1.05441", \
          "0.0198684, 0.0239456, 0.0332583, 0.054522, 0.0788524, 0.103191, 0.158871, 0.214603, 0.342191, 0.469819, 1.0544", \
          "0.0265866, 0.0294021, 0.0365943, 0.0552714, 0.0788582, 0.103195, 0.158858, 0.21461, 0.342183, 0.469802, 1.05442", \
          "0.0405949, 0.0447158, 0.0531808, 0.0689404, 0.0877432, 0.108393, 0.159767, 0.214604, 0.342201, 0.469828, 1.05438", \
          "0.0643013, 0.0699557, 0.081485, 0.10354, 0.124771, 0.143534, 0.184583, 0.230388, 0.345867, 0.469856, 1.05443", \
          "0.0868518, 0.0938147, 0.107959, 0.134749, 0.160378, 0.182897, 0.227701, 0.267895, 0.369807, 0.482472, 1.05444", \
          "0.107161, 0.115253, 0.131546, 0.162265, 0.191433, 0.217042, 0.267765, 0.31188, 0.405685, 0.509248, 1.05475", \
          "0.148889, 0.158973, 0.179268, 0.21726, 0.25309, 0.28426, 0.345707, 0.398878, 0.503246, 0.595759, 1.08464", \
          "0.187348, 0.199033, 0.222537, 0.266604, 0.307838, 0.343713, 0.413845, 0.47433, 0.592737, 0.694613, 1.14616" \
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
          "0.0198863, 0.0219187, 0.026447, 0.0365025, 0.0478159, 0.0590316, 0.0845591, 0.110037, 0.168218, 0.226364, 0.492501", \
          "0.0219125, 0.02397, 0.0285428, 0.0386639, 0.0500106, 0.0612497, 0.0868058, 0.112287, 0.170494, 0.228645, 0.494764", \
          "0.0269947, 0.0290564, 0.0336573, 0.0438306, 0.0552303, 0.0665028, 0.0920976, 0.117604, 0.17584, 0.234014, 0.500141", \
          "0.0375714, 0.0402328, 0.0456532, 0.0559934, 0.0673934, 0.0786735, 0.104292, 0.129822, 0.188074, 0.246271, 0.512444", \
          "0.0512911, 0.0553062, 0.0635786, 0.0793129, 0.0940521, 0.106658, 0.132361, 0.157844, 0.216041, 0.274202, 0.540341", \
          "0.0679572, 0.0738281, 0.0860293, 0.109601, 0.132093, 0.151534, 0.188904, 0.220033, 0.279914, 0.337936, 0.603693", \
          "0.0789059, 0.0862068, 0.101421, 0.131024, 0.159474, 0.184265, 0.232368, 0.272779, 0.348447, 0.410354, 0.675763", \
          "0.0862485, 0.0946532, 0.112236, 0.146549, 0.179659, 0.208617, 0.265105, 0.312885, 0.402922, 0.476726, 0.748169", \
          "0.0962225, 0.106623, 0.128376, 0.170935, 0.212218, 0.248461, 0.319601, 0.380225, 0.495734, 0.591349, 0.911916", \
          "0.101353, 0.113292, 0.138298, 0.187364, 0.235078, 0.276994, 0.35957, 0.430248, 0.565609, 0.678481, 1.06019" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0179079, 0.0206337, 0.0268881, 0.0412113, 0.0576056, 0.0739908, 0.111472, 0.148959, 0.234752, 0.320561, 0.713349", \
          "0.0179006, 0.0206318, 0.026893, 0.0412129, 0.0576077, 0.0739963, 0.111457, 0.148974, 0.234761, 0.320515, 0.713387", \
          "0.0183307, 0.0208522, 0.0268875, 0.0412182, 0.0576124, 0.073998, 0.111471, 0.148965, 0.234764, 0.320564, 0.713381", \
          "0.0257027, 0.0275015, 0.032059, 0.0437926, 0.0585522, 0.0741718, 0.11147, 0.148973, 0.234766, 0.320564, 0.713406", \
          "0.0409452, 0.0438974, 0.0499106, 0.0613283, 0.0726424, 0.0850591, 0.116575, 0.150828, 0.23476, 0.320563, 0.713312", \
          "0.0661336, 0.0706594, 0.0798037, 0.0969222, 0.112952, 0.126728, 0.153547, 0.180364, 0.249885, 0.326624, 0.713357", \
          "0.088973, 0.0948034, 0.106595, 0.128574, 0.149088, 0.166667, 0.200576, 0.229155, 0.289135, 0.356131, 0.714813", \
          "0.109012, 0.115939, 0.12992, 0.155956, 0.18016, 0.200865, 0.240723, 0.274229, 0.337823, 0.397975, 0.729104", \
          "0.14912, 0.158106, 0.176093, 0.209599, 0.240634, 0.26714, 0.318052, 0.360716, 0.441505, 0.508566, 0.79749", \
          "0.185292, 0.195952, 0.217373, 0.256913, 0.293645, 0.324929, 0.384853, 0.435053, 0.529991, 0.608657, 0.893372" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0305311, 0.0337029, 0.0407741, 0.0565898, 0.0745236, 0.0923921, 0.133205, 0.17402, 0.267402, 0.360803, 0.788544", \
          "0.032342, 0.0355703, 0.042767, 0.0587693, 0.0768114, 0.0947426, 0.135631, 0.176488, 0.26991, 0.363334, 0.791104", \
          "0.0368564, 0.0400898, 0.047356, 0.0635377, 0.081732, 0.0997668, 0.140792, 0.181717, 0.275226, 0.368689, 0.79651", \
          "0.0463522, 0.0497838, 0.057003, 0.0731661, 0.091449, 0.109574, 0.150769, 0.191807, 0.285456, 0.378994, 0.806954", \
          "0.0593485, 0.0641244, 0.074027, 0.0935603, 0.113043, 0.131139, 0.17236, 0.213476, 0.307298, 0.400939, 0.829076", \
          "0.0771411, 0.084094, 0.0982797, 0.125341, 0.151375, 0.174474, 0.221302, 0.263352, 0.356975, 0.450557, 0.878743", \
          "0.0922702, 0.100822, 0.118319, 0.151638, 0.18341, 0.211265, 0.266688, 0.31548, 0.414287, 0.507633, 0.93528", \
          "0.105279, 0.115076, 0.135125, 0.173363, 0.20978, 0.241611, 0.304418, 0.359099, 0.468275, 0.56536, 0.992278", \
          "0.129632, 0.141688, 0.16639, 0.213553, 0.258411, 0.297493, 0.374182, 0.440194, 0.569693, 0.682501, 1.1226", \
          "0.149806, 0.163644, 0.192074, 0.246427, 0.298186, 0.34323, 0.43141, 0.50695, 0.653937, 0.780492, 1.25413" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0199041, 0.0239649, 0.0332639, 0.0545187, 0.0788559, 0.10318, 0.158867, 0.214592, 0.342177, 0.46983, 1.05439", \
          "0.0199048, 0.0239673, 0.0332646, 0.0545203, 0.0788572, 0.103188, 0.158857, 0.214605, 0.342182, 0.469831, 1.0544", \
          "0.0199271, 0.0239782, 0.0332684, 0.0545209, 0.0788568, 0.10319, 0.158859, 0.214607, 0.342172, 0.469806, 1.05445", \
          "0.0227762, 0.0262361, 0.0345545, 0.0546294, 0.0788638, 0.103193, 0.158872, 0.214611, 0.342191, 0.469827, 1.05438", \
          "0.0345746, 0.0382689, 0.0463871, 0.0635605, 0.0844167, 0.106478, 0.159462, 0.21462, 0.342179, 0.469846, 1.05442", \
          "0.0590158, 0.0633055, 0.0725626, 0.0919575, 0.11263, 0.132395, 0.177376, 0.226168, 0.345318, 0.470042, 1.05443", \
          "0.0826496, 0.0877072, 0.0985689, 0.120538, 0.143197, 0.164479, 0.210365, 0.254302, 0.363132, 0.480115, 1.0545", \
          "0.102921, 0.108835, 0.121295, 0.146106, 0.171045, 0.193941, 0.242509, 0.288201, 0.390111, 0.500146, 1.05541", \
          "0.142909, 0.150349, 0.16593, 0.196683, 0.226711, 0.253536, 0.308567, 0.358739, 0.465133, 0.565935, 1.07965", \
          "0.178928, 0.187444, 0.205683, 0.241321, 0.275927, 0.306573, 0.36795, 0.422852, 0.536556, 0.642123, 1.12617" \
          );
        }
      }
    }
  }
}
