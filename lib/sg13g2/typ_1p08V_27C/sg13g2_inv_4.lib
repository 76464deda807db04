/* grazespan_sg13g2_inv_4_typ_1p08V_27C: written by `graze liberty sg13g2 typ_1p08V_27C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_typ_1p08V_27C") {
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
      capacitance : 0.0124838;
      rise_capacitance : 0.0124816;
      fall_capacitance : 0.0124859;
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
          "0.0108201, 0.0118666, 0.0146995, 0.0185003, 0.0221336, 0.032409, 0.0425273, 0.0718136, 0.101022, 0.186137, 0.271308, 0.519453, 0.767559", \
          "0.0134089, 0.0143891, 0.0171406, 0.0209518, 0.0246335, 0.0350263, 0.0452142, 0.0745898, 0.103834, 0.188988, 0.274172, 0.522334, 0.770455", \
          "0.0195064, 0.0207005, 0.0233822, 0.02709, 0.0307416, 0.041175, 0.0514254, 0.0809257, 0.110234, 0.195469, 0.280687, 0.528871, 0.777004", \
          "0.0277458, 0.029749, 0.0346463, 0.0402918, 0.0449177, 0.0556134, 0.0658493, 0.0954161, 0.124788, 0.210128, 0.295393, 0.543654, 0.791811", \
          "0.0338319, 0.0365621, 0.0432585, 0.0509782, 0.057293, 0.0715379, 0.0824563, 0.111985, 0.14137, 0.22676, 0.312047, 0.56035, 0.808525", \
          "0.0383291, 0.0416601, 0.0498686, 0.0593754, 0.0671583, 0.0846843, 0.0981274, 0.128664, 0.15804, 0.243444, 0.32875, 0.577051, 0.825256", \
          "0.0455815, 0.049978, 0.0609333, 0.0737675, 0.084351, 0.108259, 0.126558, 0.165763, 0.195843, 0.281226, 0.366543, 0.614841, 0.863025", \
          "0.0507213, 0.0559475, 0.0690681, 0.084591, 0.0974863, 0.12681, 0.149322, 0.197465, 0.233139, 0.319116, 0.404413, 0.652726, 0.900881", \
          "0.0585792, 0.0652549, 0.0821522, 0.102402, 0.119446, 0.158761, 0.189283, 0.254814, 0.303242, 0.404909, 0.490216, 0.738474, 0.986589", \
          "0.0636197, 0.0714295, 0.0912864, 0.115241, 0.135534, 0.182855, 0.219981, 0.300309, 0.359829, 0.484349, 0.576064, 0.824303, 1.07239", \
          "0.0700847, 0.0798325, 0.104804, 0.135217, 0.161219, 0.222637, 0.271592, 0.379372, 0.460106, 0.629365, 0.752746, 1.01845, 1.26646", \
          "0.072895, 0.084158, 0.113048, 0.148488, 0.178951, 0.251416, 0.30969, 0.439586, 0.538017, 0.745698, 0.897176, 1.21151, 1.46076" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00648352, 0.0076404, 0.0110044, 0.0159111, 0.0208301, 0.0351765, 0.049529, 0.0913459, 0.133165, 0.255162, 0.37728, 0.733157, 1.089", \
          "0.00649169, 0.00764047, 0.0109986, 0.0159166, 0.0208324, 0.0351798, 0.0495296, 0.0913422, 0.133163, 0.25516, 0.377287, 0.733155, 1.08899", \
          "0.008836, 0.00952678, 0.0119613, 0.0161602, 0.0208325, 0.0351823, 0.0495319, 0.0913425, 0.133167, 0.255162, 0.377293, 0.733154, 1.089", \
          "0.0160226, 0.0171104, 0.0198423, 0.0228564, 0.0259291, 0.037145, 0.0500613, 0.0913468, 0.13317, 0.25517, 0.377277, 0.733152, 1.08901", \
          "0.0223939, 0.0238598, 0.0274613, 0.031709, 0.0352919, 0.0441673, 0.0548724, 0.0919918, 0.133163, 0.255171, 0.377281, 0.733142, 1.08901", \
          "0.0279175, 0.0297508, 0.0342217, 0.039366, 0.0436139, 0.053572, 0.0624362, 0.0955675, 0.133954, 0.255178, 0.377284, 0.733139, 1.08901", \
          "0.0385125, 0.0410705, 0.0473113, 0.0543984, 0.0601565, 0.0731644, 0.0834354, 0.110276, 0.143054, 0.255467, 0.377309, 0.733162, 1.08902", \
          "0.0475814, 0.0507473, 0.0585066, 0.0673624, 0.0745257, 0.0904711, 0.102736, 0.130155, 0.158269, 0.260682, 0.377416, 0.733163, 1.08899", \
          "0.0652713, 0.069502, 0.079983, 0.0921942, 0.102156, 0.124256, 0.140891, 0.17661, 0.204065, 0.28788, 0.390607, 0.733173, 1.08903", \
          "0.0809315, 0.0859295, 0.0985565, 0.113435, 0.125717, 0.153257, 0.173971, 0.217637, 0.250236, 0.327553, 0.418263, 0.736628, 1.089", \
          "0.112557, 0.118988, 0.135236, 0.154805, 0.17124, 0.20881, 0.237561, 0.297874, 0.341714, 0.434812, 0.509601, 0.780114, 1.1002", \
          "0.141628, 0.149048, 0.168039, 0.191203, 0.210898, 0.256442, 0.291891, 0.367043, 0.421364, 0.534102, 0.61857, 0.854204, 1.14407" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00990315, 0.010759, 0.0130512, 0.0161125, 0.0190342, 0.027296, 0.0354414, 0.059025, 0.0825499, 0.151124, 0.219743, 0.419668, 0.619589", \
          "0.0125624, 0.0133824, 0.0156526, 0.0187696, 0.0217491, 0.0301262, 0.0383259, 0.0619839, 0.0855384, 0.154139, 0.222769, 0.422711, 0.622634", \
          "0.0187068, 0.0197405, 0.0221853, 0.0252432, 0.0282304, 0.0366879, 0.0449566, 0.0687037, 0.0923039, 0.160971, 0.22962, 0.429583, 0.629517", \
          "0.0277354, 0.0294947, 0.0338085, 0.0387686, 0.0428185, 0.0519544, 0.0602427, 0.0840962, 0.107745, 0.176431, 0.245112, 0.445112, 0.645054", \
          "0.0348575, 0.03729, 0.0432492, 0.0500989, 0.0556808, 0.0681984, 0.0777657, 0.101625, 0.12531, 0.194048, 0.262689, 0.462687, 0.662649", \
          "0.0404164, 0.0434174, 0.0507898, 0.0592929, 0.066219, 0.0817323, 0.0935366, 0.119261, 0.142936, 0.211715, 0.280367, 0.480281, 0.680252", \
          "0.050014, 0.0540519, 0.0640674, 0.075712, 0.0852595, 0.106656, 0.122905, 0.15739, 0.182917, 0.251655, 0.320342, 0.520181, 0.719995", \
          "0.0574195, 0.0622908, 0.0744337, 0.0886772, 0.10043, 0.126902, 0.147047, 0.1897, 0.221015, 0.291709, 0.36037, 0.560239, 0.759976", \
          "0.0702449, 0.0765568, 0.0924749, 0.111411, 0.127186, 0.163221, 0.190889, 0.249633, 0.292593, 0.381812, 0.451066, 0.650845, 0.850575", \
          "0.0802013, 0.087617, 0.106501, 0.129114, 0.148129, 0.191969, 0.225956, 0.298598, 0.351782, 0.461839, 0.541686, 0.741535, 0.941222", \
          "0.0974135, 0.106844, 0.13089, 0.160011, 0.184725, 0.242516, 0.288061, 0.386907, 0.459987, 0.611261, 0.720282, 0.946793, 1.14624", \
          "0.110951, 0.121869, 0.149887, 0.184081, 0.213258, 0.282105, 0.336874, 0.457236, 0.54717, 0.734314, 0.86915, 1.14577, 1.35166" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00479105, 0.00567009, 0.00824451, 0.0119841, 0.0157192, 0.0266392, 0.0375605, 0.0693783, 0.101199, 0.194045, 0.286971, 0.557774, 0.828529", \
          "0.00479285, 0.00567264, 0.0082506, 0.0119852, 0.015726, 0.0266433, 0.0375582, 0.0693804, 0.101198, 0.194032, 0.286963, 0.55777, 0.828551", \
          "0.007063, 0.00753829, 0.00928607, 0.0123515, 0.0157684, 0.0266435, 0.0375607, 0.0693796, 0.101202, 0.194043, 0.286979, 0.557772, 0.828527", \
          "0.0132418, 0.0141293, 0.0163206, 0.0189066, 0.0210008, 0.0289576, 0.0384017, 0.0693882, 0.101208, 0.194048, 0.286981, 0.557771, 0.82857", \
          "0.0191939, 0.0204159, 0.0233717, 0.0267634, 0.0295865, 0.0361661, 0.0435757, 0.0705697, 0.101204, 0.194051, 0.286974, 0.557783, 0.828562", \
          "0.0244699, 0.026015, 0.0297214, 0.033904, 0.0373068, 0.0450879, 0.0513809, 0.0746767, 0.102748, 0.194052, 0.286988, 0.557774, 0.828556", \
          "0.0347871, 0.0369952, 0.0422889, 0.0481768, 0.0528536, 0.0632208, 0.0712245, 0.090193, 0.113052, 0.195184, 0.286993, 0.557759, 0.82858", \
          "0.0437122, 0.0465206, 0.0532342, 0.0606921, 0.0666007, 0.0794873, 0.0891949, 0.110396, 0.129113, 0.202044, 0.288021, 0.557802, 0.828565", \
          "0.0612427, 0.0651088, 0.0744669, 0.085053, 0.0935101, 0.111779, 0.12522, 0.153401, 0.174564, 0.231756, 0.304821, 0.557859, 0.828571", \
          "0.0766497, 0.0814296, 0.0929299, 0.106128, 0.116758, 0.139946, 0.156952, 0.191898, 0.217386, 0.273316, 0.335034, 0.565446, 0.82862", \
          "0.108129, 0.114179, 0.129442, 0.147335, 0.162022, 0.194674, 0.218937, 0.2684, 0.303411, 0.376017, 0.430678, 0.616204, 0.848175", \
          "0.136839, 0.143968, 0.162088, 0.183681, 0.201567, 0.242063, 0.27256, 0.335308, 0.379473, 0.468642, 0.533914, 0.695484, 0.899393" \
          );
        }
      }
    }
  }
}
