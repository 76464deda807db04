/* grazespan_sg13g2_nand2_1_typ_1p08V_m40C: written by `graze liberty sg13g2 typ_1p08V_m40C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_typ_1p08V_m40C") {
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
  nom_temperature : -40;
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_m40C") {
    process : 1;
    temperature : -40;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_m40C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    cell_footprint : "nand2";
    pin ("A") {
      direction : input;
      capacitance : 0.00371609;
      rise_capacitance : 0.00371619;
      fall_capacitance : 0.003716;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00359582;
      rise_capacitance : 0.00365611;
      fall_capacitance : 0.00353553;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0181626, 0.0205006, 0.0256186, 0.0369113, 0.0496453, 0.0623119, 0.0912319, 0.120147, 0.186284, 0.25244, 0.404009, 0.555333", \
          "0.0207336, 0.023118, 0.028346, 0.0397827, 0.0525997, 0.0653119, 0.094281, 0.12322, 0.189394, 0.25556, 0.407126, 0.558462", \
          "0.0270943, 0.029452, 0.0347078, 0.0462694, 0.059203, 0.0719922, 0.101051, 0.130034, 0.19626, 0.262457, 0.414057, 0.565392", \
          "0.0409482, 0.0439933, 0.0497433, 0.0612822, 0.0742752, 0.087125, 0.116313, 0.145371, 0.211692, 0.277926, 0.429589, 0.580952", \
          "0.0617287, 0.0669088, 0.076846, 0.0940468, 0.10898, 0.121834, 0.151068, 0.180181, 0.246597, 0.312885, 0.464643, 0.61604", \
          "0.0780783, 0.0852342, 0.0989462, 0.122599, 0.143046, 0.159718, 0.19059, 0.219705, 0.286148, 0.352474, 0.504216, 0.65568", \
          "0.0906969, 0.0995559, 0.11656, 0.145893, 0.171188, 0.191754, 0.229172, 0.259363, 0.325803, 0.392131, 0.543886, 0.695301", \
          "0.111894, 0.123971, 0.14728, 0.187696, 0.222568, 0.250847, 0.30207, 0.342688, 0.415649, 0.481991, 0.63373, 0.78515", \
          "0.127379, 0.142081, 0.170649, 0.220519, 0.263716, 0.298753, 0.362139, 0.41225, 0.501524, 0.571908, 0.723699, 0.875102", \
          "0.15176, 0.171171, 0.209287, 0.2768, 0.335889, 0.384092, 0.471345, 0.54025, 0.662427, 0.757767, 0.927092, 1.07854", \
          "0.168119, 0.191266, 0.237009, 0.318858, 0.391239, 0.450603, 0.558511, 0.643836, 0.79498, 0.912609, 1.12003, 1.28211" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0139823, 0.0169615, 0.0238029, 0.0394688, 0.0574222, 0.0753669, 0.116461, 0.157593, 0.251737, 0.345985, 0.561845, 0.777386", \
          "0.0139748, 0.0169623, 0.0238043, 0.0394684, 0.0574194, 0.075377, 0.116463, 0.157607, 0.251776, 0.345985, 0.561863, 0.777427", \
          "0.0140193, 0.0169679, 0.0238052, 0.03947, 0.0574265, 0.0753791, 0.116466, 0.157596, 0.251754, 0.345991, 0.561798, 0.77743", \
          "0.0201647, 0.0218835, 0.026736, 0.0401541, 0.0574288, 0.0753784, 0.116456, 0.157605, 0.251762, 0.345967, 0.561801, 0.777438", \
          "0.0357865, 0.0383805, 0.0435663, 0.0531449, 0.0656817, 0.0801957, 0.117346, 0.157598, 0.251787, 0.34595, 0.561847, 0.777399", \
          "0.0506138, 0.0540741, 0.0608293, 0.0730505, 0.0842104, 0.0954078, 0.126489, 0.162055, 0.251788, 0.345984, 0.561827, 0.777451", \
          "0.0637742, 0.0680669, 0.0763368, 0.0909402, 0.104175, 0.115465, 0.141562, 0.172986, 0.25556, 0.346198, 0.561891, 0.77749", \
          "0.089568, 0.0956542, 0.107216, 0.127003, 0.144295, 0.158712, 0.186185, 0.210673, 0.279146, 0.358758, 0.562362, 0.77749", \
          "0.111869, 0.119567, 0.134195, 0.158938, 0.180124, 0.197505, 0.229953, 0.256885, 0.315147, 0.385291, 0.57215, 0.778151", \
          "0.155004, 0.165801, 0.186586, 0.22171, 0.2513, 0.275029, 0.318061, 0.352776, 0.417356, 0.473171, 0.627649, 0.808763", \
          "0.192493, 0.205883, 0.231731, 0.276073, 0.313532, 0.343281, 0.396508, 0.438669, 0.515354, 0.577968, 0.710677, 0.869963" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0298795, 0.0335829, 0.0417813, 0.0600075, 0.0806412, 0.101197, 0.148141, 0.19509, 0.302505, 0.409949, 0.6561, 0.901973", \
          "0.0314775, 0.0352889, 0.0436812, 0.0621608, 0.0829324, 0.10356, 0.150589, 0.197583, 0.305041, 0.412503, 0.658675, 0.904561", \
          "0.036678, 0.0404975, 0.0489945, 0.0677278, 0.0886841, 0.109441, 0.156629, 0.203703, 0.31126, 0.418762, 0.664968, 0.910881", \
          "0.0504047, 0.0540836, 0.0624451, 0.0812192, 0.102335, 0.123215, 0.170589, 0.217778, 0.325495, 0.433096, 0.679398, 0.925347", \
          "0.0755593, 0.0813978, 0.0928673, 0.113454, 0.134423, 0.155304, 0.202814, 0.250125, 0.357965, 0.46562, 0.71208, 0.958087", \
          "0.0963026, 0.104171, 0.119524, 0.146836, 0.171366, 0.192357, 0.239721, 0.287027, 0.394962, 0.502659, 0.749062, 0.995162", \
          "0.113047, 0.122687, 0.141461, 0.174669, 0.204196, 0.228867, 0.277025, 0.32422, 0.432118, 0.539858, 0.786258, 1.03226", \
          "0.142875, 0.15591, 0.181328, 0.226153, 0.265686, 0.298374, 0.359171, 0.409079, 0.5166, 0.624237, 0.870678, 1.11662", \
          "0.166369, 0.182231, 0.213243, 0.268086, 0.316367, 0.356168, 0.429662, 0.489361, 0.601605, 0.708986, 0.955261, 1.20119", \
          "0.20771, 0.22858, 0.269802, 0.343539, 0.408756, 0.46244, 0.561124, 0.640514, 0.784978, 0.901649, 1.14706, 1.39267", \
          "0.240289, 0.265092, 0.31444, 0.403568, 0.483017, 0.548652, 0.669231, 0.76598, 0.940919, 1.08072, 1.33985, 1.5849" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0212223, 0.025695, 0.0359423, 0.0593774, 0.0862132, 0.113042, 0.174435, 0.235891, 0.376584, 0.517323, 0.839812, 1.16196", \
          "0.0212187, 0.0256954, 0.0359455, 0.0593772, 0.086217, 0.113047, 0.174442, 0.235891, 0.376584, 0.517332, 0.839828, 1.16196", \
          "0.0212189, 0.0256976, 0.0359488, 0.0593806, 0.0862164, 0.113048, 0.174444, 0.235892, 0.376588, 0.517342, 0.839782, 1.16194", \
          "0.0235234, 0.0271833, 0.0363016, 0.0593835, 0.0862192, 0.113048, 0.174447, 0.235909, 0.376592, 0.517337, 0.839806, 1.16196", \
          "0.0381534, 0.0416472, 0.0484631, 0.0654902, 0.0885449, 0.113571, 0.174454, 0.235909, 0.376602, 0.517325, 0.83983, 1.16197", \
          "0.0527332, 0.0570569, 0.0656827, 0.0817828, 0.100229, 0.121601, 0.176448, 0.235909, 0.376596, 0.517352, 0.839811, 1.16195", \
          "0.0658961, 0.0710697, 0.0811708, 0.0997266, 0.117254, 0.135379, 0.184441, 0.239537, 0.376596, 0.517358, 0.839839, 1.16199", \
          "0.0919085, 0.0989591, 0.112414, 0.136066, 0.157569, 0.176233, 0.215796, 0.261942, 0.383927, 0.518053, 0.839856, 1.16201", \
          "0.114369, 0.123188, 0.139883, 0.168609, 0.193939, 0.215377, 0.257254, 0.296404, 0.404642, 0.528379, 0.839897, 1.16202", \
          "0.15735, 0.169728, 0.193179, 0.232879, 0.26677, 0.294527, 0.346556, 0.390372, 0.479964, 0.58294, 0.859101, 1.16422", \
          "0.194185, 0.209482, 0.238737, 0.288561, 0.330702, 0.364672, 0.426849, 0.477757, 0.575097, 0.663537, 0.908071, 1.18944" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0223439, 0.0246368, 0.029761, 0.0411807, 0.0540537, 0.0668316, 0.0959255, 0.124951, 0.191254, 0.257506, 0.409177, 0.560657", \
          "0.0250259, 0.0273464, 0.0325175, 0.0439977, 0.0569052, 0.0697026, 0.098815, 0.127851, 0.194159, 0.260421, 0.41212, 0.563568", \
          "0.0314497, 0.0337968, 0.0390228, 0.0505837, 0.0635539, 0.0763881, 0.105549, 0.134609, 0.20095, 0.267211, 0.418925, 0.570389", \
          "0.0465416, 0.0489693, 0.0541672, 0.06578, 0.078799, 0.0916728, 0.120903, 0.150003, 0.2164, 0.282698, 0.43443, 0.585908", \
          "0.0723015, 0.0764424, 0.0847414, 0.0999147, 0.113702, 0.126606, 0.155871, 0.185005, 0.251429, 0.317746, 0.469515, 0.621045", \
          "0.093383, 0.0990523, 0.110413, 0.131149, 0.149855, 0.165464, 0.195533, 0.224674, 0.29112, 0.35742, 0.50918, 0.660701", \
          "0.110161, 0.11716, 0.131202, 0.15683, 0.179905, 0.199111, 0.23475, 0.264434, 0.330885, 0.397202, 0.548926, 0.700398", \
          "0.139366, 0.148934, 0.168178, 0.20338, 0.235092, 0.261442, 0.310102, 0.349298, 0.420884, 0.487208, 0.638911, 0.790318", \
          "0.161535, 0.173247, 0.196908, 0.240355, 0.279604, 0.312205, 0.372364, 0.420681, 0.507707, 0.57725, 0.728979, 0.880345", \
          "0.198075, 0.213695, 0.245547, 0.304634, 0.358359, 0.403179, 0.485912, 0.552264, 0.67127, 0.764889, 0.932522, 1.08392", \
          "0.224032, 0.242936, 0.281418, 0.353365, 0.419333, 0.474574, 0.576889, 0.658997, 0.806193, 0.921683, 1.1266, 1.28762" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0180564, 0.021065, 0.0279507, 0.0436868, 0.0616877, 0.0796928, 0.120843, 0.162028, 0.256286, 0.350558, 0.566514, 0.782229", \
          "0.0180618, 0.0210623, 0.0279495, 0.0436864, 0.0616879, 0.0796909, 0.120857, 0.16203, 0.25629, 0.350566, 0.566521, 0.782166", \
          "0.0180414, 0.0210612, 0.0279489, 0.0436879, 0.0616964, 0.0796933, 0.120857, 0.162026, 0.256289, 0.350571, 0.566535, 0.78223", \
          "0.0213769, 0.0237327, 0.0295094, 0.0439588, 0.0617081, 0.0796968, 0.120862, 0.162039, 0.256283, 0.350579, 0.566515, 0.782222", \
          "0.0361983, 0.0388459, 0.0441264, 0.0545538, 0.068305, 0.0834942, 0.121479, 0.162067, 0.256309, 0.350584, 0.566491, 0.782244", \
          "0.0507315, 0.0542066, 0.0610629, 0.0734997, 0.0850273, 0.0972277, 0.129624, 0.16581, 0.256301, 0.35059, 0.566513, 0.782202", \
          "0.0638141, 0.0680698, 0.0763729, 0.0911833, 0.10463, 0.116013, 0.143718, 0.176027, 0.259631, 0.350639, 0.566576, 0.782216", \
          "0.0898867, 0.0957771, 0.107125, 0.126953, 0.144435, 0.159051, 0.186735, 0.212146, 0.282168, 0.362591, 0.566847, 0.782268", \
          "0.112669, 0.120071, 0.134295, 0.158848, 0.180131, 0.197644, 0.230363, 0.257466, 0.317163, 0.388401, 0.576321, 0.782712", \
          "0.156723, 0.167178, 0.187329, 0.221837, 0.251228, 0.274986, 0.318208, 0.353202, 0.418009, 0.474651, 0.63083, 0.812647", \
          "0.194571, 0.207652, 0.233007, 0.276619, 0.31365, 0.343319, 0.396556, 0.438837, 0.515869, 0.578693, 0.712862, 0.873135" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.03539, 0.0389537, 0.0469747, 0.0650518, 0.0856221, 0.106146, 0.153055, 0.199988, 0.307389, 0.414825, 0.660961, 0.906843", \
          "0.0379855, 0.0416225, 0.0497751, 0.0680169, 0.0886771, 0.109248, 0.156211, 0.203173, 0.310599, 0.41805, 0.6642, 0.910079", \
          "0.044502, 0.0481795, 0.0564291, 0.074854, 0.0956545, 0.116317, 0.163396, 0.210412, 0.317907, 0.425379, 0.671566, 0.917455", \
          "0.0592568, 0.0628903, 0.0711232, 0.0896423, 0.110556, 0.131307, 0.178551, 0.225666, 0.333278, 0.440821, 0.687067, 0.932995", \
          "0.0881606, 0.0927155, 0.102278, 0.121329, 0.142277, 0.163099, 0.210486, 0.257726, 0.365558, 0.473217, 0.719593, 0.965574", \
          "0.113622, 0.119494, 0.13154, 0.154838, 0.177729, 0.198619, 0.246086, 0.293396, 0.40135, 0.509139, 0.75575, 1.00192", \
          "0.134811, 0.142015, 0.156579, 0.184026, 0.210261, 0.233538, 0.281653, 0.329032, 0.437073, 0.54492, 0.791637, 1.03788", \
          "0.173057, 0.183169, 0.203307, 0.240054, 0.273804, 0.302801, 0.359726, 0.409462, 0.517787, 0.625766, 0.872646, 1.11895", \
          "0.20293, 0.215751, 0.241142, 0.286857, 0.327977, 0.36263, 0.429027, 0.485681, 0.598344, 0.706526, 0.953614, 1.20001", \
          "0.253336, 0.271642, 0.307759, 0.372138, 0.429017, 0.475982, 0.56325, 0.635086, 0.77158, 0.888305, 1.13635, 1.38306", \
          "0.29074, 0.313717, 0.359126, 0.440068, 0.511344, 0.569784, 0.676985, 0.763562, 0.923934, 1.05751, 1.31872, 1.56595" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0212215, 0.0256958, 0.0359444, 0.0593794, 0.0862148, 0.113045, 0.174442, 0.235903, 0.376582, 0.517339, 0.839821, 1.16195", \
          "0.0212189, 0.025696, 0.0359424, 0.0593787, 0.086217, 0.113045, 0.174442, 0.235896, 0.37657, 0.51732, 0.839826, 1.16196", \
          "0.021226, 0.0256988, 0.0359489, 0.0593782, 0.0862123, 0.113048, 0.174439, 0.235906, 0.376582, 0.517343, 0.839819, 1.16196", \
          "0.021322, 0.0257412, 0.0359562, 0.0593865, 0.0862131, 0.113043, 0.174448, 0.2359, 0.376592, 0.517336, 0.839826, 1.16197", \
          "0.0284154, 0.0324121, 0.04087, 0.0616683, 0.0869119, 0.113086, 0.174455, 0.23591, 0.376596, 0.51735, 0.839802, 1.16198", \
          "0.0376046, 0.0420706, 0.0515454, 0.0708705, 0.0934244, 0.11739, 0.17533, 0.235921, 0.376605, 0.517348, 0.839807, 1.16195", \
          "0.0468977, 0.0518693, 0.0621556, 0.082772, 0.104028, 0.125919, 0.180221, 0.237962, 0.37662, 0.517371, 0.839818, 1.16193", \
          "0.0675982, 0.0736709, 0.0858748, 0.109171, 0.132299, 0.153715, 0.201099, 0.252806, 0.381533, 0.517842, 0.839872, 1.16201", \
          "0.0874808, 0.0946278, 0.108823, 0.134954, 0.159929, 0.18258, 0.230337, 0.276841, 0.395903, 0.525287, 0.839907, 1.16196", \
          "0.129517, 0.138955, 0.157318, 0.190093, 0.219834, 0.245598, 0.297674, 0.345486, 0.450016, 0.564297, 0.854334, 1.16418", \
          "0.168383, 0.179717, 0.201959, 0.241227, 0.275984, 0.305298, 0.362463, 0.413268, 0.520225, 0.62343, 0.890216, 1.18318" \
          );
        }
      }
    }
  }
}
