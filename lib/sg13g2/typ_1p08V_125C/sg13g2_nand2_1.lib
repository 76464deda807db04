/* grazespan_sg13g2_nand2_1_typ_1p08V_125C: written by `graze liberty sg13g2 typ_1p08V_125C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_typ_1p08V_125C") {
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
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_125C") {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_125C";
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
      capacitance : 0.00370664;
      rise_capacitance : 0.00370669;
      fall_capacitance : 0.00370659;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00360567;
      rise_capacitance : 0.00364324;
      fall_capacitance : 0.00356809;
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
          "0.0186178, 0.0210448, 0.0263789, 0.0381356, 0.0513884, 0.0645666, 0.0946489, 0.124718, 0.193495, 0.262295, 0.577337", \
          "0.0207786, 0.0232486, 0.0286813, 0.0405917, 0.0539343, 0.067165, 0.0973035, 0.127401, 0.196215, 0.265027, 0.580074", \
          "0.0262646, 0.028691, 0.0341295, 0.0461481, 0.0595928, 0.0728966, 0.103135, 0.133279, 0.202155, 0.270986, 0.586067", \
          "0.0370974, 0.040487, 0.0470807, 0.0591216, 0.0726091, 0.0859668, 0.116298, 0.146512, 0.215481, 0.284364, 0.599535", \
          "0.0505796, 0.0559911, 0.0666215, 0.0855363, 0.102269, 0.116096, 0.146444, 0.176693, 0.245711, 0.314623, 0.629882", \
          "0.0663181, 0.0746061, 0.0911093, 0.121108, 0.148094, 0.170524, 0.212018, 0.245528, 0.314555, 0.383442, 0.698605", \
          "0.0759357, 0.0864689, 0.107563, 0.146328, 0.181668, 0.211325, 0.266587, 0.311321, 0.392529, 0.461623, 0.776628", \
          "0.08175, 0.0940509, 0.118776, 0.164465, 0.206424, 0.241876, 0.308389, 0.362546, 0.461012, 0.539477, 0.854846", \
          "0.0879225, 0.103348, 0.134457, 0.1924, 0.24609, 0.291783, 0.378474, 0.449836, 0.580735, 0.685337, 1.0319", \
          "0.088887, 0.106738, 0.142846, 0.21048, 0.273422, 0.327242, 0.429908, 0.515033, 0.672391, 0.798947, 1.20784" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0151031, 0.0182683, 0.0255313, 0.0421577, 0.0612208, 0.080279, 0.123888, 0.167569, 0.267531, 0.367529, 0.825549", \
          "0.0151029, 0.0182712, 0.0255263, 0.0421612, 0.0612214, 0.0802698, 0.123887, 0.167566, 0.267524, 0.367544, 0.825581", \
          "0.0155069, 0.0183303, 0.0255296, 0.0421612, 0.0612171, 0.0802833, 0.123901, 0.16757, 0.267524, 0.367535, 0.825593", \
          "0.0237172, 0.0253645, 0.0301628, 0.0437342, 0.0613934, 0.0802723, 0.123905, 0.167565, 0.267537, 0.367552, 0.825525", \
          "0.039627, 0.0428194, 0.0491415, 0.0604814, 0.0732347, 0.088051, 0.126186, 0.167798, 0.267509, 0.367557, 0.825558", \
          "0.066178, 0.0712907, 0.081408, 0.0995893, 0.115939, 0.129729, 0.157904, 0.190199, 0.275243, 0.368925, 0.825598", \
          "0.0903768, 0.0970696, 0.110347, 0.134389, 0.155991, 0.17406, 0.20789, 0.236047, 0.306953, 0.389027, 0.825671", \
          "0.111733, 0.119709, 0.135567, 0.164413, 0.190441, 0.2122, 0.2528, 0.286008, 0.351113, 0.423745, 0.829662", \
          "0.154604, 0.164894, 0.185459, 0.223025, 0.257123, 0.285812, 0.339456, 0.383169, 0.463443, 0.529079, 0.87669", \
          "0.193392, 0.205451, 0.22976, 0.274511, 0.315241, 0.349538, 0.413988, 0.466733, 0.563129, 0.640947, 0.956106" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0305792, 0.0344631, 0.0430424, 0.0620742, 0.083577, 0.104982, 0.153841, 0.202698, 0.314457, 0.426237, 0.938113", \
          "0.0316139, 0.0355777, 0.0443324, 0.0636258, 0.0852881, 0.106779, 0.155751, 0.204652, 0.316473, 0.428279, 0.940183", \
          "0.0356656, 0.0396019, 0.0484178, 0.0679417, 0.0897857, 0.111394, 0.160545, 0.209544, 0.321472, 0.433331, 0.945324", \
          "0.0471792, 0.0510081, 0.0595416, 0.0789302, 0.100856, 0.12258, 0.171886, 0.220968, 0.333039, 0.444995, 0.957129", \
          "0.064845, 0.0709801, 0.0833037, 0.106115, 0.127783, 0.14933, 0.198558, 0.247693, 0.35982, 0.471745, 0.98397", \
          "0.0901621, 0.0991619, 0.117369, 0.151352, 0.182863, 0.209749, 0.26141, 0.310041, 0.421714, 0.533519, 1.04526", \
          "0.110686, 0.121888, 0.144611, 0.187351, 0.227322, 0.261562, 0.327099, 0.381902, 0.493199, 0.604479, 1.11559", \
          "0.127485, 0.140392, 0.166654, 0.21623, 0.262826, 0.302925, 0.379948, 0.444365, 0.565777, 0.676383, 1.18631", \
          "0.158539, 0.174497, 0.206984, 0.268545, 0.326726, 0.377072, 0.474481, 0.556463, 0.710998, 0.838658, 1.34767", \
          "0.184447, 0.202753, 0.240177, 0.311167, 0.378436, 0.436776, 0.550131, 0.64599, 0.827573, 0.9777, 1.5109" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0234006, 0.0282016, 0.0391875, 0.0643013, 0.0930549, 0.121806, 0.187597, 0.253457, 0.40421, 0.555029, 1.24579", \
          "0.0234011, 0.0282009, 0.0391878, 0.0642981, 0.0930546, 0.121805, 0.187595, 0.253451, 0.404211, 0.555016, 1.24579", \
          "0.0233937, 0.0281988, 0.0391878, 0.064302, 0.0930571, 0.121808, 0.187595, 0.253458, 0.404213, 0.555018, 1.2458", \
          "0.0276696, 0.0313368, 0.0405725, 0.0642951, 0.0930645, 0.121807, 0.187593, 0.253452, 0.404197, 0.555033, 1.24576", \
          "0.0436565, 0.0479572, 0.0566369, 0.0742056, 0.097915, 0.123799, 0.18761, 0.253468, 0.404222, 0.55503, 1.24578", \
          "0.0696824, 0.0759387, 0.0884544, 0.111675, 0.133609, 0.153127, 0.204242, 0.261437, 0.404435, 0.555048, 1.24579", \
          "0.0935088, 0.101412, 0.117233, 0.146519, 0.173673, 0.197043, 0.243308, 0.291983, 0.419006, 0.558774, 1.24582", \
          "0.114596, 0.123808, 0.142317, 0.176564, 0.208272, 0.235453, 0.28811, 0.333588, 0.447667, 0.576656, 1.24585", \
          "0.157027, 0.168614, 0.191929, 0.235201, 0.275337, 0.309665, 0.375661, 0.431238, 0.53892, 0.648667, 1.2556", \
          "0.195496, 0.208988, 0.236242, 0.286738, 0.333618, 0.373828, 0.451048, 0.515857, 0.639169, 0.744185, 1.29729" \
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
          "0.0232501, 0.0256475, 0.0309926, 0.0428857, 0.0562788, 0.0695653, 0.0998041, 0.129977, 0.1989, 0.26777, 0.582964", \
          "0.0254778, 0.0279019, 0.0332933, 0.0452531, 0.0586801, 0.0719876, 0.102252, 0.13244, 0.201375, 0.27025, 0.585431", \
          "0.0309421, 0.0333902, 0.0388391, 0.0508772, 0.0643672, 0.0777131, 0.108026, 0.138239, 0.207205, 0.276091, 0.591304", \
          "0.0436408, 0.0464195, 0.0519437, 0.0640049, 0.0775339, 0.0909135, 0.121283, 0.15152, 0.220538, 0.289456, 0.604722", \
          "0.0622352, 0.066666, 0.0756669, 0.0924213, 0.107815, 0.121258, 0.151636, 0.181888, 0.250897, 0.319807, 0.635095", \
          "0.0856294, 0.0924951, 0.106599, 0.133263, 0.158035, 0.179025, 0.218563, 0.25098, 0.319991, 0.38883, 0.703908", \
          "0.101447, 0.110211, 0.128321, 0.162917, 0.195439, 0.223229, 0.275831, 0.319001, 0.398266, 0.46722, 0.782052", \
          "0.112374, 0.122621, 0.143868, 0.184708, 0.223377, 0.25662, 0.319976, 0.372227, 0.468223, 0.545378, 0.860379", \
          "0.128202, 0.14106, 0.167814, 0.219624, 0.269091, 0.311981, 0.394571, 0.463389, 0.590913, 0.693677, 1.03768", \
          "0.137485, 0.152422, 0.18345, 0.243846, 0.301778, 0.352209, 0.449969, 0.532001, 0.685272, 0.809487, 1.21403" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0203464, 0.0235314, 0.0308442, 0.0475673, 0.0666949, 0.0858158, 0.129543, 0.1733, 0.273383, 0.373489, 0.831817", \
          "0.0203398, 0.0235308, 0.0308493, 0.0475633, 0.0667033, 0.0858189, 0.129548, 0.173284, 0.273404, 0.373497, 0.831839", \
          "0.0202869, 0.023512, 0.0308484, 0.0475708, 0.0667001, 0.085823, 0.129552, 0.173296, 0.273401, 0.373467, 0.831836", \
          "0.0255578, 0.0279187, 0.033743, 0.0484942, 0.0667501, 0.0858391, 0.129538, 0.173302, 0.273405, 0.373496, 0.831819", \
          "0.0423483, 0.0453596, 0.0514294, 0.0627971, 0.0768088, 0.0923581, 0.131408, 0.173432, 0.273414, 0.373518, 0.831846", \
          "0.0701848, 0.0750402, 0.0847233, 0.102337, 0.118367, 0.13202, 0.161192, 0.194414, 0.280444, 0.374719, 0.831857", \
          "0.0948531, 0.101323, 0.114277, 0.137769, 0.158989, 0.176778, 0.210332, 0.238734, 0.311186, 0.393974, 0.831891", \
          "0.116019, 0.12388, 0.139513, 0.168001, 0.19374, 0.215257, 0.255472, 0.288545, 0.354363, 0.427994, 0.835482", \
          "0.157402, 0.16767, 0.188335, 0.226073, 0.26028, 0.288969, 0.34245, 0.385999, 0.46604, 0.531782, 0.881826", \
          "0.193773, 0.206191, 0.230856, 0.276169, 0.31737, 0.351994, 0.41675, 0.469498, 0.565784, 0.643481, 0.960695" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0362083, 0.0399578, 0.048352, 0.067211, 0.0886378, 0.110004, 0.15882, 0.207657, 0.319393, 0.431167, 0.943028", \
          "0.0382344, 0.0420602, 0.0506026, 0.0696527, 0.0911872, 0.11261, 0.161502, 0.210373, 0.32215, 0.433938, 0.94583", \
          "0.0434486, 0.047309, 0.0559632, 0.0752308, 0.0969293, 0.118461, 0.167486, 0.216426, 0.328284, 0.440111, 0.952059", \
          "0.0549675, 0.05877, 0.0673748, 0.0867326, 0.108577, 0.130222, 0.179434, 0.228493, 0.340501, 0.452398, 0.964467", \
          "0.0742501, 0.0794353, 0.0902306, 0.111589, 0.133439, 0.155139, 0.204511, 0.25371, 0.365964, 0.478017, 0.99031", \
          "0.100117, 0.108065, 0.124158, 0.154522, 0.183503, 0.209162, 0.261105, 0.310362, 0.422731, 0.534908, 1.04765", \
          "0.119541, 0.129868, 0.150722, 0.189608, 0.225964, 0.257463, 0.319591, 0.37405, 0.487346, 0.599524, 1.11228", \
          "0.135532, 0.147627, 0.172122, 0.217903, 0.260553, 0.297247, 0.368619, 0.430098, 0.5522, 0.664444, 1.1771", \
          "0.166562, 0.181613, 0.212201, 0.269784, 0.323721, 0.370075, 0.459487, 0.535201, 0.681686, 0.808238, 1.3242", \
          "0.192986, 0.21038, 0.245822, 0.312724, 0.375558, 0.429671, 0.534039, 0.622072, 0.790447, 0.933537, 1.47192" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0234039, 0.0282012, 0.0391865, 0.0642977, 0.0930552, 0.121809, 0.187597, 0.253444, 0.404209, 0.555008, 1.24576", \
          "0.0234043, 0.0282026, 0.0391861, 0.0643006, 0.0930572, 0.121802, 0.187599, 0.253457, 0.404207, 0.555035, 1.24577", \
          "0.0234108, 0.0282035, 0.0391906, 0.0642974, 0.0930612, 0.121808, 0.187601, 0.25346, 0.404198, 0.555037, 1.24578", \
          "0.0244179, 0.0288149, 0.0392981, 0.064308, 0.0930642, 0.121805, 0.187602, 0.253462, 0.404215, 0.555031, 1.2458", \
          "0.035164, 0.0394098, 0.0484376, 0.0694226, 0.0954901, 0.122716, 0.187595, 0.253456, 0.404205, 0.555029, 1.24581", \
          "0.0591347, 0.0641762, 0.074862, 0.0969331, 0.120212, 0.142576, 0.198674, 0.258908, 0.404466, 0.555059, 1.24581", \
          "0.0842086, 0.0900326, 0.102323, 0.12706, 0.152356, 0.176015, 0.227097, 0.280721, 0.415082, 0.558227, 1.24582", \
          "0.106554, 0.113188, 0.127114, 0.154691, 0.182284, 0.207568, 0.261243, 0.311831, 0.435986, 0.571425, 1.24587", \
          "0.149, 0.157488, 0.175184, 0.209435, 0.24262, 0.272173, 0.332494, 0.387604, 0.504701, 0.624731, 1.2547", \
          "0.185486, 0.195539, 0.216368, 0.256823, 0.295482, 0.329352, 0.396994, 0.457016, 0.581595, 0.697586, 1.28627" \
          );
        }
      }
    }
  }
}
