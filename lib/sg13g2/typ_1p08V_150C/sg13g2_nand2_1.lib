/* grazespan_sg13g2_nand2_1_typ_1p08V_150C: written by `graze liberty sg13g2 typ_1p08V_150C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_typ_1p08V_150C") {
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
      capacitance : 0.00371022;
      rise_capacitance : 0.00371023;
      fall_capacitance : 0.0037102;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0036119;
      rise_capacitance : 0.00364549;
      fall_capacitance : 0.00357831;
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
          "0.0185061, 0.020918, 0.0262138, 0.0378971, 0.0510684, 0.0641638, 0.0940583, 0.12394, 0.192296, 0.260672, 0.573753", \
          "0.0206133, 0.0230627, 0.0284518, 0.0402849, 0.053539, 0.0666908, 0.0966404, 0.126549, 0.194937, 0.263322, 0.576403", \
          "0.0259626, 0.0283629, 0.0337529, 0.045682, 0.0590352, 0.0722562, 0.1023, 0.132263, 0.200708, 0.269119, 0.582258", \
          "0.0361878, 0.0396018, 0.0462628, 0.0583074, 0.07169, 0.0849511, 0.11508, 0.14511, 0.213628, 0.282078, 0.595308", \
          "0.0484705, 0.053832, 0.0644304, 0.0834237, 0.100325, 0.114268, 0.144401, 0.174439, 0.243001, 0.311476, 0.624741", \
          "0.0622613, 0.0703534, 0.0865403, 0.116178, 0.143073, 0.165559, 0.207378, 0.241282, 0.309941, 0.378364, 0.691462", \
          "0.0700777, 0.0803118, 0.100868, 0.138855, 0.173732, 0.203169, 0.25842, 0.303426, 0.385491, 0.454418, 0.767248", \
          "0.0742686, 0.0861793, 0.110197, 0.154792, 0.195974, 0.230944, 0.297028, 0.351211, 0.450321, 0.52966, 0.843319", \
          "0.0770698, 0.0919525, 0.122069, 0.178348, 0.230728, 0.275472, 0.360812, 0.431523, 0.562188, 0.667346, 1.01552", \
          "0.074909, 0.092093, 0.126975, 0.19249, 0.253707, 0.306209, 0.406794, 0.490633, 0.64674, 0.773231, 1.18551" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0151328, 0.0182922, 0.0255393, 0.042138, 0.0611553, 0.0801744, 0.123699, 0.167282, 0.267021, 0.366849, 0.823939", \
          "0.0151316, 0.0182914, 0.02554, 0.0421351, 0.0611569, 0.0801777, 0.123693, 0.167279, 0.267028, 0.366841, 0.823964", \
          "0.0156507, 0.0184391, 0.0255437, 0.0421358, 0.0611497, 0.0801754, 0.123709, 0.167273, 0.267025, 0.366825, 0.823962", \
          "0.0242149, 0.0258443, 0.0305666, 0.0439819, 0.061447, 0.0801834, 0.123703, 0.167294, 0.267034, 0.366852, 0.823958", \
          "0.0399336, 0.0431981, 0.0496819, 0.0614014, 0.0740326, 0.0886851, 0.126473, 0.167682, 0.267038, 0.366853, 0.823967", \
          "0.0665825, 0.0716841, 0.0818254, 0.100284, 0.117063, 0.131253, 0.159697, 0.191734, 0.275945, 0.368783, 0.823962", \
          "0.09113, 0.0977636, 0.110922, 0.135004, 0.1569, 0.175334, 0.21014, 0.239002, 0.309437, 0.390718, 0.823929", \
          "0.112903, 0.120788, 0.136459, 0.165139, 0.191244, 0.213265, 0.254743, 0.288966, 0.35515, 0.427106, 0.829339", \
          "0.156857, 0.166959, 0.187255, 0.224413, 0.258287, 0.286931, 0.341, 0.385514, 0.468014, 0.535558, 0.880539", \
          "0.196801, 0.208696, 0.232641, 0.276758, 0.317072, 0.351119, 0.415528, 0.468752, 0.567131, 0.647132, 0.963888" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0311217, 0.0350963, 0.0438645, 0.0633071, 0.085263, 0.107113, 0.156988, 0.206852, 0.32092, 0.435007, 0.957442", \
          "0.0320497, 0.0360953, 0.0450366, 0.0647398, 0.08686, 0.108805, 0.158787, 0.208708, 0.322834, 0.436947, 0.959422", \
          "0.0359107, 0.0399185, 0.0489048, 0.0688312, 0.0911328, 0.113192, 0.163364, 0.21338, 0.327617, 0.441794, 0.964348", \
          "0.0471248, 0.0510166, 0.0596852, 0.0794221, 0.10178, 0.123939, 0.174259, 0.224353, 0.338721, 0.45298, 0.975695", \
          "0.0642068, 0.0703537, 0.0827669, 0.105915, 0.127959, 0.14989, 0.200054, 0.250168, 0.364567, 0.478785, 1.00152", \
          "0.0891384, 0.0979885, 0.115973, 0.149846, 0.181551, 0.208773, 0.261309, 0.310795, 0.424573, 0.538583, 1.06071", \
          "0.109755, 0.120673, 0.142927, 0.185079, 0.224829, 0.259132, 0.325274, 0.380941, 0.494206, 0.607554, 1.12875", \
          "0.126832, 0.139376, 0.164989, 0.213604, 0.259622, 0.29948, 0.376669, 0.441724, 0.565097, 0.677639, 1.19734", \
          "0.158887, 0.174333, 0.205839, 0.265826, 0.322812, 0.372369, 0.468907, 0.55081, 0.706527, 0.83605, 1.35425", \
          "0.18605, 0.20371, 0.239923, 0.308862, 0.374461, 0.43161, 0.543234, 0.638316, 0.819948, 0.971399, 1.51342" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0241728, 0.0290977, 0.0403793, 0.066155, 0.0956765, 0.125188, 0.192723, 0.260325, 0.415092, 0.569908, 1.27899", \
          "0.0241767, 0.0291024, 0.0403804, 0.0661606, 0.0956782, 0.125194, 0.192721, 0.260331, 0.415093, 0.569922, 1.27903", \
          "0.024163, 0.0290939, 0.0403818, 0.0661625, 0.095683, 0.125197, 0.192733, 0.260331, 0.41508, 0.569912, 1.279", \
          "0.028603, 0.0323873, 0.0418624, 0.0661518, 0.0956852, 0.125191, 0.192736, 0.260335, 0.415082, 0.569926, 1.27903", \
          "0.0446525, 0.0491135, 0.0581418, 0.0763608, 0.100762, 0.127317, 0.192742, 0.260349, 0.415107, 0.569905, 1.27903", \
          "0.0706663, 0.077005, 0.089821, 0.113864, 0.136741, 0.157071, 0.209849, 0.268687, 0.415396, 0.569951, 1.27906", \
          "0.0948242, 0.102737, 0.118692, 0.148544, 0.176601, 0.200941, 0.249205, 0.299695, 0.430453, 0.573957, 1.27906", \
          "0.116355, 0.125542, 0.144046, 0.178669, 0.211104, 0.23917, 0.293949, 0.341413, 0.459621, 0.592358, 1.2791", \
          "0.159903, 0.171476, 0.194637, 0.237874, 0.278321, 0.313321, 0.381139, 0.438831, 0.551213, 0.665253, 1.28946", \
          "0.199621, 0.212938, 0.240032, 0.290307, 0.33727, 0.377761, 0.456377, 0.523079, 0.651216, 0.761004, 1.33221" \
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
          "0.0231269, 0.0255091, 0.0308279, 0.0426542, 0.0559674, 0.0691707, 0.0992281, 0.129214, 0.197708, 0.26615, 0.579363", \
          "0.0252758, 0.027687, 0.033048, 0.0449401, 0.0582872, 0.0715127, 0.101591, 0.131583, 0.200095, 0.268544, 0.581758", \
          "0.0305761, 0.033009, 0.0384268, 0.0503924, 0.0637973, 0.0770606, 0.107183, 0.137208, 0.205735, 0.274208, 0.587438", \
          "0.0427867, 0.0455974, 0.0511745, 0.0631515, 0.076587, 0.0898777, 0.120047, 0.150098, 0.21867, 0.287157, 0.600441", \
          "0.0600584, 0.0644852, 0.0735066, 0.0903848, 0.105948, 0.119389, 0.149553, 0.179596, 0.24815, 0.316636, 0.629904", \
          "0.081232, 0.0879774, 0.101881, 0.128325, 0.153072, 0.174149, 0.214018, 0.246796, 0.31534, 0.383721, 0.696713", \
          "0.095145, 0.103687, 0.121376, 0.155352, 0.187503, 0.215125, 0.267765, 0.311216, 0.391314, 0.459964, 0.772634", \
          "0.104486, 0.114414, 0.135061, 0.174942, 0.212919, 0.245735, 0.308716, 0.360987, 0.457645, 0.535664, 0.848817", \
          "0.11724, 0.129645, 0.155481, 0.205714, 0.253907, 0.295857, 0.377095, 0.445265, 0.572571, 0.675824, 1.02129", \
          "0.123927, 0.138214, 0.168111, 0.226428, 0.282621, 0.331687, 0.427286, 0.507981, 0.659884, 0.783978, 1.19185" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0205374, 0.0237218, 0.0310192, 0.0477034, 0.0668005, 0.085883, 0.129525, 0.173174, 0.273088, 0.372991, 0.830369", \
          "0.0205392, 0.0237236, 0.0310181, 0.0477013, 0.0667975, 0.0858818, 0.129522, 0.173187, 0.27309, 0.372968, 0.83038", \
          "0.0204554, 0.0236856, 0.0310179, 0.0477043, 0.0668031, 0.0858733, 0.129527, 0.173181, 0.273082, 0.372983, 0.830384", \
          "0.0261962, 0.0285137, 0.0342692, 0.0488452, 0.0669211, 0.0859047, 0.129529, 0.173175, 0.273088, 0.372994, 0.83031", \
          "0.0431083, 0.0461765, 0.0523543, 0.063893, 0.0777602, 0.0931274, 0.131814, 0.173477, 0.273094, 0.372973, 0.830354", \
          "0.0709537, 0.0758235, 0.0855717, 0.103482, 0.119886, 0.133898, 0.163175, 0.196081, 0.281307, 0.374748, 0.830308", \
          "0.0957772, 0.102192, 0.115098, 0.138714, 0.160259, 0.178429, 0.212907, 0.241907, 0.313796, 0.395848, 0.830392", \
          "0.117234, 0.124971, 0.14047, 0.168896, 0.194834, 0.216661, 0.25782, 0.29186, 0.358537, 0.431644, 0.835436", \
          "0.159513, 0.169614, 0.189926, 0.227221, 0.261292, 0.290045, 0.344141, 0.38861, 0.470893, 0.538418, 0.885899", \
          "0.196999, 0.209085, 0.233329, 0.277914, 0.318717, 0.35317, 0.418096, 0.471511, 0.56997, 0.649896, 0.968539" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0368129, 0.0406531, 0.0492405, 0.0685024, 0.0903776, 0.112186, 0.162017, 0.211858, 0.325903, 0.439987, 0.962403", \
          "0.0387372, 0.0426519, 0.0513856, 0.0708476, 0.0928358, 0.114708, 0.164614, 0.214495, 0.328584, 0.442682, 0.965127", \
          "0.0437193, 0.0476656, 0.0565096, 0.0761959, 0.0983557, 0.12034, 0.170391, 0.220341, 0.334517, 0.448654, 0.971163", \
          "0.0547271, 0.0586075, 0.0673884, 0.0871499, 0.109457, 0.131563, 0.181806, 0.231887, 0.346211, 0.460426, 0.983065", \
          "0.0727102, 0.0780105, 0.0890547, 0.110944, 0.13323, 0.155365, 0.205747, 0.255957, 0.370529, 0.484875, 1.00775", \
          "0.09674, 0.10469, 0.120862, 0.151543, 0.180982, 0.207128, 0.260141, 0.310335, 0.424923, 0.539352, 1.06258", \
          "0.11562, 0.125735, 0.146275, 0.184934, 0.221395, 0.253183, 0.316219, 0.371687, 0.487149, 0.601478, 1.12452", \
          "0.131733, 0.143437, 0.167269, 0.212228, 0.25455, 0.291237, 0.363137, 0.425454, 0.549773, 0.664089, 1.18675", \
          "0.163036, 0.177497, 0.207023, 0.262954, 0.315748, 0.361436, 0.450307, 0.526237, 0.674253, 0.802855, 1.32842", \
          "0.189539, 0.206235, 0.240362, 0.305115, 0.366309, 0.419285, 0.522202, 0.609725, 0.778638, 0.923326, 1.47105" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0241795, 0.0291026, 0.0403795, 0.0661595, 0.0956811, 0.125194, 0.19273, 0.260339, 0.415091, 0.569897, 1.279", \
          "0.0241786, 0.0291028, 0.0403781, 0.0661574, 0.0956764, 0.125194, 0.192727, 0.26034, 0.415085, 0.569925, 1.27897", \
          "0.0241874, 0.0291068, 0.0403793, 0.0661606, 0.0956761, 0.125197, 0.192729, 0.26034, 0.415097, 0.569925, 1.27897", \
          "0.0253608, 0.0298436, 0.0405224, 0.0661676, 0.0956847, 0.125197, 0.192729, 0.260344, 0.415094, 0.569926, 1.27903", \
          "0.0366878, 0.0410343, 0.0502758, 0.071691, 0.0983678, 0.126241, 0.192732, 0.260346, 0.415102, 0.569935, 1.27901", \
          "0.0615764, 0.0666358, 0.0774628, 0.100013, 0.123953, 0.146876, 0.204432, 0.266219, 0.415424, 0.569938, 1.27905", \
          "0.0871043, 0.0929484, 0.105336, 0.130505, 0.156502, 0.180876, 0.233562, 0.288708, 0.426642, 0.573415, 1.27907", \
          "0.109403, 0.116093, 0.130199, 0.158264, 0.18657, 0.212681, 0.268051, 0.320357, 0.44809, 0.587166, 1.2791", \
          "0.15201, 0.160445, 0.178318, 0.213077, 0.246947, 0.2773, 0.339577, 0.396605, 0.517903, 0.641701, 1.28863", \
          "0.189286, 0.19924, 0.220118, 0.260804, 0.300052, 0.334566, 0.40402, 0.466149, 0.595099, 0.715338, 1.32142" \
          );
        }
      }
    }
  }
}
