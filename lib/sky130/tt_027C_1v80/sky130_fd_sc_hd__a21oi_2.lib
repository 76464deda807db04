/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_027C_1v80: written by `graze liberty sky130 tt_027C_1v80 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_027C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_027C_1v80") {
    process : 1;
    temperature : 27;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_027C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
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
      capacitance : 0.0046695;
      rise_capacitance : 0.00465023;
      fall_capacitance : 0.00468877;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00504869;
      rise_capacitance : 0.00503998;
      fall_capacitance : 0.00505739;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00482367;
      rise_capacitance : 0.00482386;
      fall_capacitance : 0.00482347;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0638621, 0.0665199, 0.0691429, 0.0749855, 0.0807166, 0.0934693, 0.106038, 0.134171, 0.162103, 0.22507, 0.287801, 0.429776, 0.571582, 0.892354, 1.21353", \
          "0.065128, 0.067838, 0.0705111, 0.0764815, 0.0823361, 0.0953357, 0.108095, 0.136522, 0.164642, 0.227851, 0.290714, 0.432832, 0.574716, 0.895563, 1.21677", \
          "0.069874, 0.0725493, 0.0752001, 0.0811473, 0.0870158, 0.100117, 0.113019, 0.141766, 0.170133, 0.233719, 0.296801, 0.439199, 0.581219, 0.902231, 1.22352", \
          "0.0834272, 0.086016, 0.0885892, 0.0943741, 0.100115, 0.11302, 0.125828, 0.154574, 0.183076, 0.24701, 0.310385, 0.453208, 0.595477, 0.916778, 1.23821", \
          "0.113193, 0.115851, 0.118454, 0.124234, 0.129898, 0.142592, 0.155185, 0.183583, 0.211878, 0.275681, 0.339148, 0.482347, 0.624936, 0.946682, 1.2684", \
          "0.140161, 0.143323, 0.146414, 0.153196, 0.159723, 0.173828, 0.186979, 0.21537, 0.243523, 0.307118, 0.370462, 0.513615, 0.656318, 0.978354, 1.30023", \
          "0.163316, 0.166913, 0.170409, 0.178035, 0.185311, 0.200865, 0.215487, 0.246348, 0.274817, 0.338328, 0.401603, 0.544666, 0.687353, 1.00952, 1.33151", \
          "0.206757, 0.211392, 0.215872, 0.225546, 0.234651, 0.253748, 0.271299, 0.307414, 0.340369, 0.408382, 0.471777, 0.614822, 0.757488, 1.07984, 1.40202", \
          "0.242317, 0.247941, 0.253364, 0.265035, 0.275962, 0.298675, 0.319262, 0.360822, 0.397956, 0.473082, 0.541077, 0.68488, 0.827629, 1.15002, 1.47238", \
          "0.307576, 0.315128, 0.322395, 0.338017, 0.352599, 0.382716, 0.40977, 0.46338, 0.510048, 0.601129, 0.680777, 0.840627, 0.985872, 1.30863, 1.6312", \
          "0.362882, 0.372002, 0.380771, 0.399602, 0.417168, 0.453448, 0.486011, 0.55031, 0.60587, 0.712526, 0.803695, 0.982099, 1.14005, 1.46727, 1.79012" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0410531, 0.0443509, 0.0476393, 0.0551017, 0.0625521, 0.0794348, 0.096288, 0.134406, 0.172512, 0.2587, 0.344731, 0.53964, 0.734401, 1.175, 1.61635", \
          "0.0411179, 0.0443993, 0.0476863, 0.0551347, 0.0625742, 0.0794383, 0.0962994, 0.134419, 0.172499, 0.258684, 0.344711, 0.53961, 0.734408, 1.17506, 1.61636", \
          "0.0412096, 0.0444802, 0.0477552, 0.0551831, 0.0626107, 0.0794593, 0.0963081, 0.134424, 0.172495, 0.258703, 0.344709, 0.539641, 0.734397, 1.17506, 1.61632", \
          "0.0413328, 0.0445989, 0.0478634, 0.0552679, 0.0626791, 0.0794853, 0.0963235, 0.134429, 0.172518, 0.258699, 0.34471, 0.539621, 0.734412, 1.17501, 1.61634", \
          "0.044603, 0.0475788, 0.0505738, 0.0574596, 0.0643938, 0.08038, 0.0967899, 0.134538, 0.172546, 0.258688, 0.344739, 0.539654, 0.734363, 1.17504, 1.61637", \
          "0.0532985, 0.0563153, 0.0591626, 0.0654564, 0.0717742, 0.0866241, 0.101933, 0.137485, 0.17392, 0.258789, 0.344738, 0.539653, 0.734432, 1.17508, 1.61638", \
          "0.0612356, 0.0643626, 0.0674547, 0.0743938, 0.081188, 0.0960053, 0.110229, 0.143887, 0.178905, 0.260849, 0.344989, 0.539635, 0.734434, 1.17501, 1.61639", \
          "0.079863, 0.0832497, 0.0866018, 0.0940532, 0.101335, 0.117228, 0.132533, 0.165878, 0.197661, 0.273731, 0.353393, 0.54112, 0.734431, 1.17512, 1.61641", \
          "0.0982622, 0.101982, 0.105603, 0.113677, 0.121497, 0.138329, 0.154436, 0.188857, 0.221854, 0.293794, 0.369055, 0.549483, 0.737326, 1.17515, 1.61635", \
          "0.137806, 0.142186, 0.146501, 0.155836, 0.164939, 0.184196, 0.202195, 0.239907, 0.275033, 0.349797, 0.421449, 0.585813, 0.761783, 1.18125, 1.6165", \
          "0.174871, 0.179725, 0.184496, 0.194987, 0.205021, 0.226537, 0.246483, 0.28781, 0.325637, 0.40434, 0.478171, 0.63817, 0.802916, 1.20384, 1.62586" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0244829, 0.0255897, 0.0266743, 0.0290698, 0.0313958, 0.0364784, 0.0413905, 0.0521413, 0.0625992, 0.085765, 0.108564, 0.15974, 0.210603, 0.325312, 0.439971", \
          "0.0263925, 0.0274941, 0.0285779, 0.0309738, 0.0332948, 0.0383785, 0.04329, 0.0540427, 0.0645009, 0.0876708, 0.110473, 0.161651, 0.212515, 0.327229, 0.441892", \
          "0.0311274, 0.0322115, 0.0332784, 0.0356459, 0.037956, 0.043027, 0.0479351, 0.0586949, 0.0691632, 0.0923493, 0.11516, 0.166349, 0.217224, 0.331939, 0.446608", \
          "0.0427272, 0.0438443, 0.0449276, 0.0472709, 0.0494416, 0.0542656, 0.0590529, 0.069712, 0.0801671, 0.103376, 0.126207, 0.177421, 0.228301, 0.343033, 0.457706", \
          "0.0596519, 0.0612801, 0.062864, 0.066296, 0.0695394, 0.0763131, 0.0824999, 0.0949811, 0.106024, 0.128967, 0.151738, 0.202933, 0.253803, 0.368544, 0.483209", \
          "0.071061, 0.0731441, 0.0751504, 0.0795038, 0.083622, 0.0922419, 0.100137, 0.116048, 0.130086, 0.157513, 0.181095, 0.232039, 0.282867, 0.397531, 0.512176", \
          "0.0786072, 0.0810358, 0.0833962, 0.088521, 0.0933662, 0.103537, 0.112842, 0.131628, 0.148198, 0.180502, 0.208169, 0.261456, 0.312104, 0.42666, 0.541239", \
          "0.0880773, 0.0911662, 0.094174, 0.10072, 0.106925, 0.119946, 0.131897, 0.156082, 0.177405, 0.218922, 0.254358, 0.321712, 0.378351, 0.492893, 0.60724", \
          "0.0915713, 0.0952093, 0.0987586, 0.106463, 0.113778, 0.129162, 0.1433, 0.171939, 0.197225, 0.246446, 0.288431, 0.368017, 0.434625, 0.559661, 0.673583", \
          "0.0880105, 0.0926585, 0.0971685, 0.107022, 0.116368, 0.136118, 0.154277, 0.191131, 0.223758, 0.287365, 0.341555, 0.44419, 0.529751, 0.689195, 0.821613", \
          "0.075549, 0.080982, 0.086351, 0.097909, 0.108912, 0.132204, 0.15366, 0.197255, 0.235883, 0.31134, 0.375709, 0.497636, 0.599104, 0.787666, 0.943623" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0230263, 0.0241903, 0.0253338, 0.0279577, 0.0305559, 0.0363772, 0.042211, 0.0553316, 0.0684187, 0.0981559, 0.127893, 0.195485, 0.263209, 0.416317, 0.569629", \
          "0.0228263, 0.0239918, 0.0251605, 0.0278014, 0.0304047, 0.0362892, 0.0421273, 0.055266, 0.0683961, 0.0981787, 0.127959, 0.195544, 0.263215, 0.416303, 0.569449", \
          "0.0220281, 0.0232379, 0.0245055, 0.0272621, 0.0299796, 0.0359899, 0.0419273, 0.055175, 0.0683584, 0.0981633, 0.127887, 0.195481, 0.263151, 0.416291, 0.569649", \
          "0.0251124, 0.0260837, 0.0270746, 0.0293523, 0.0316515, 0.0369736, 0.0424121, 0.0550697, 0.0680808, 0.0980402, 0.127881, 0.19557, 0.263166, 0.416116, 0.569635", \
          "0.0363215, 0.0376455, 0.0389049, 0.0416616, 0.0442635, 0.049743, 0.0548279, 0.0650338, 0.0757458, 0.101759, 0.129375, 0.195559, 0.263228, 0.416341, 0.569378", \
          "0.0472755, 0.0488783, 0.0504322, 0.0537971, 0.0569376, 0.06347, 0.0694437, 0.0816533, 0.0926091, 0.115391, 0.139793, 0.199897, 0.263991, 0.416336, 0.569616", \
          "0.0570909, 0.0589673, 0.0607855, 0.0646926, 0.0683488, 0.0758935, 0.0827407, 0.0965332, 0.108812, 0.133414, 0.155767, 0.210684, 0.270665, 0.416837, 0.569312", \
          "0.0765216, 0.0789607, 0.0813011, 0.0862991, 0.090943, 0.100567, 0.109202, 0.126348, 0.141351, 0.170738, 0.196443, 0.247752, 0.299643, 0.431147, 0.573969", \
          "0.0934606, 0.0963857, 0.0991789, 0.105169, 0.110729, 0.122136, 0.132359, 0.152526, 0.169978, 0.203847, 0.232909, 0.289698, 0.340044, 0.459238, 0.591751", \
          "0.126651, 0.130448, 0.134156, 0.14201, 0.149351, 0.164295, 0.17762, 0.203741, 0.226189, 0.268965, 0.305025, 0.373888, 0.432895, 0.548715, 0.663058", \
          "0.155618, 0.160249, 0.1647, 0.174164, 0.182931, 0.200976, 0.216967, 0.248247, 0.275031, 0.325644, 0.36802, 0.447659, 0.514945, 0.644427, 0.757706" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0841952, 0.0866972, 0.089183, 0.0947917, 0.100349, 0.112865, 0.125293, 0.153278, 0.181152, 0.244083, 0.306819, 0.44882, 0.590648, 0.911458, 1.23266", \
          "0.08607, 0.0885957, 0.0911117, 0.0967764, 0.102385, 0.114982, 0.127484, 0.155566, 0.183501, 0.246516, 0.309292, 0.451344, 0.593199, 0.914038, 1.23525", \
          "0.0914718, 0.0940158, 0.096554, 0.102263, 0.107925, 0.120621, 0.133204, 0.161445, 0.189488, 0.252661, 0.315534, 0.457697, 0.599614, 0.920516, 1.24175", \
          "0.105401, 0.107943, 0.110468, 0.116163, 0.12181, 0.13451, 0.147113, 0.175434, 0.203578, 0.26694, 0.329946, 0.472303, 0.614331, 0.935357, 1.25666", \
          "0.135848, 0.138366, 0.140883, 0.146535, 0.152156, 0.164781, 0.177329, 0.205571, 0.233676, 0.297051, 0.360148, 0.502702, 0.644861, 0.96609, 1.28751", \
          "0.166735, 0.169522, 0.17229, 0.178424, 0.184271, 0.197036, 0.209591, 0.237795, 0.265867, 0.329191, 0.392244, 0.534839, 0.67707, 0.998432, 1.31996", \
          "0.193271, 0.19634, 0.19936, 0.206069, 0.212581, 0.226783, 0.240421, 0.26935, 0.297442, 0.360772, 0.423833, 0.566431, 0.708693, 1.03013, 1.35173", \
          "0.244835, 0.248566, 0.252233, 0.260311, 0.268093, 0.284885, 0.300765, 0.334347, 0.365694, 0.431375, 0.494542, 0.637244, 0.779625, 1.10131, 1.423", \
          "0.288314, 0.292753, 0.297078, 0.306583, 0.315696, 0.335154, 0.353373, 0.391329, 0.426218, 0.49837, 0.56464, 0.70768, 0.850152, 1.17202, 1.49391", \
          "0.369165, 0.375021, 0.380766, 0.39326, 0.405193, 0.430533, 0.453967, 0.501879, 0.544847, 0.631114, 0.708098, 0.864781, 1.00892, 1.33128, 1.6535", \
          "0.436946, 0.444032, 0.450925, 0.465978, 0.480361, 0.510822, 0.53891, 0.596084, 0.646856, 0.747033, 0.834581, 1.0087, 1.16445, 1.49022, 1.8128" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0564343, 0.0597716, 0.0631068, 0.070656, 0.0781767, 0.0951768, 0.11213, 0.150414, 0.188625, 0.274994, 0.361192, 0.556317, 0.751254, 1.19218, 1.63363", \
          "0.0564502, 0.0597846, 0.0631242, 0.0706678, 0.0781867, 0.0951785, 0.112131, 0.150411, 0.188611, 0.275017, 0.361176, 0.556338, 0.751247, 1.19218, 1.63363", \
          "0.0564627, 0.059799, 0.0631392, 0.0706758, 0.0781963, 0.0951857, 0.112134, 0.150416, 0.188624, 0.275019, 0.361181, 0.5563, 0.75121, 1.19216, 1.63362", \
          "0.0564991, 0.0598365, 0.0631668, 0.0707011, 0.0782054, 0.0951946, 0.112142, 0.150414, 0.188628, 0.275015, 0.361198, 0.556337, 0.75127, 1.19212, 1.63362", \
          "0.0575776, 0.0607638, 0.0639625, 0.0712829, 0.078658, 0.0954193, 0.112271, 0.150448, 0.188631, 0.275013, 0.361179, 0.556319, 0.751277, 1.19213, 1.63355", \
          "0.0641604, 0.0671285, 0.0701192, 0.0769414, 0.083824, 0.0995686, 0.11549, 0.152027, 0.189129, 0.275041, 0.361203, 0.556358, 0.751289, 1.1922, 1.63364", \
          "0.0723335, 0.0754683, 0.0785613, 0.0855019, 0.0921002, 0.106944, 0.122084, 0.157175, 0.193081, 0.27622, 0.361288, 0.556351, 0.751298, 1.19219, 1.6336", \
          "0.0903066, 0.0936751, 0.0970406, 0.104429, 0.111679, 0.127527, 0.142899, 0.176187, 0.209194, 0.287312, 0.368129, 0.557276, 0.751281, 1.19221, 1.63355", \
          "0.108588, 0.11218, 0.115776, 0.123699, 0.131335, 0.148022, 0.164089, 0.198721, 0.231959, 0.305439, 0.382299, 0.564654, 0.753494, 1.1922, 1.63357", \
          "0.148204, 0.152424, 0.15656, 0.165759, 0.17449, 0.193347, 0.211133, 0.248671, 0.283929, 0.359296, 0.431314, 0.598687, 0.776311, 1.19758, 1.63371", \
          "0.184839, 0.189662, 0.194378, 0.20473, 0.214634, 0.235587, 0.255279, 0.296354, 0.334014, 0.413058, 0.487373, 0.648814, 0.815611, 1.21906, 1.64233" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0290568, 0.0301585, 0.0312403, 0.0336316, 0.0359521, 0.0410286, 0.0459345, 0.0566787, 0.0671331, 0.0903002, 0.1131, 0.164275, 0.215136, 0.329847, 0.444517", \
          "0.031247, 0.0323492, 0.0334318, 0.0358223, 0.0381425, 0.0432192, 0.0481252, 0.0588699, 0.0693237, 0.0924923, 0.115295, 0.166472, 0.217337, 0.332048, 0.446712", \
          "0.0357843, 0.036882, 0.03796, 0.0403466, 0.0426651, 0.0477429, 0.052655, 0.063407, 0.0738698, 0.097047, 0.119854, 0.171039, 0.221904, 0.336621, 0.451283", \
          "0.045428, 0.0465557, 0.0476575, 0.0500559, 0.0523389, 0.057349, 0.0622386, 0.0729926, 0.0834811, 0.106707, 0.129548, 0.180777, 0.23166, 0.346396, 0.461062", \
          "0.0615594, 0.0629597, 0.064331, 0.0672973, 0.0701241, 0.0761588, 0.0818027, 0.0936858, 0.104771, 0.128303, 0.15128, 0.202633, 0.25357, 0.368378, 0.483077", \
          "0.0738475, 0.0755965, 0.0772869, 0.0809762, 0.0844581, 0.091818, 0.0985993, 0.112528, 0.125193, 0.151295, 0.17535, 0.227111, 0.278236, 0.393165, 0.507945", \
          "0.0824538, 0.0845057, 0.0865, 0.0908275, 0.0949376, 0.103575, 0.111521, 0.127658, 0.142072, 0.171064, 0.197185, 0.251233, 0.30263, 0.417871, 0.532728", \
          "0.0942616, 0.0969169, 0.0994956, 0.105099, 0.110416, 0.121606, 0.131859, 0.152614, 0.170987, 0.207004, 0.238242, 0.300199, 0.355958, 0.47309, 0.588416", \
          "0.0998037, 0.102975, 0.106062, 0.112762, 0.119112, 0.132506, 0.144773, 0.169598, 0.191474, 0.234148, 0.270678, 0.341195, 0.402668, 0.527187, 0.643447", \
          "0.100006, 0.104161, 0.1082, 0.116996, 0.125344, 0.142951, 0.159086, 0.191717, 0.220444, 0.276203, 0.323582, 0.413269, 0.488648, 0.633717, 0.762156", \
          "0.090618, 0.095589, 0.10043, 0.110975, 0.120993, 0.142131, 0.161532, 0.200757, 0.235302, 0.302287, 0.359072, 0.466002, 0.554971, 0.721906, 0.864624" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0228675, 0.0240281, 0.0251918, 0.0278338, 0.0304335, 0.0363007, 0.0421284, 0.0552485, 0.0684156, 0.0981362, 0.127924, 0.19548, 0.263169, 0.416247, 0.569595", \
          "0.0227804, 0.0239581, 0.0251382, 0.0277671, 0.0303674, 0.0362539, 0.0420849, 0.0552503, 0.0683969, 0.0981535, 0.127932, 0.195491, 0.263214, 0.416305, 0.569331", \
          "0.0224964, 0.0237038, 0.0248915, 0.0275605, 0.0302127, 0.0361141, 0.0420124, 0.0551988, 0.0683413, 0.0981494, 0.127971, 0.195497, 0.263171, 0.416166, 0.569639", \
          "0.0238354, 0.0249258, 0.0260101, 0.0285041, 0.0309906, 0.0366457, 0.0423065, 0.0552153, 0.0682866, 0.0981452, 0.127927, 0.195503, 0.263183, 0.416244, 0.56964", \
          "0.0316873, 0.0327681, 0.0338966, 0.0363301, 0.0386898, 0.0440144, 0.049176, 0.0606447, 0.0725163, 0.100421, 0.129092, 0.195566, 0.263236, 0.416297, 0.569665", \
          "0.0407799, 0.0420102, 0.0432284, 0.0458705, 0.04847, 0.054094, 0.0595459, 0.0713254, 0.0828086, 0.108255, 0.13499, 0.198521, 0.26416, 0.416273, 0.569347", \
          "0.0493229, 0.0506979, 0.0520583, 0.0550283, 0.0578682, 0.0640555, 0.0698396, 0.082264, 0.0940553, 0.119664, 0.144702, 0.204793, 0.268196, 0.41704, 0.569673", \
          "0.0668208, 0.0685269, 0.0702007, 0.0738719, 0.0773585, 0.0847564, 0.0916198, 0.105879, 0.118871, 0.146134, 0.171707, 0.227754, 0.285433, 0.426056, 0.573119", \
          "0.0826292, 0.0846347, 0.0866031, 0.0908741, 0.0949315, 0.103459, 0.111389, 0.12754, 0.142089, 0.171656, 0.198685, 0.255918, 0.311422, 0.442987, 0.583825", \
          "0.114568, 0.117148, 0.119707, 0.125181, 0.130347, 0.141268, 0.151256, 0.171396, 0.189264, 0.224356, 0.255419, 0.318063, 0.375801, 0.500957, 0.628213", \
          "0.143176, 0.146324, 0.149317, 0.155833, 0.162042, 0.175003, 0.186802, 0.210503, 0.231314, 0.271878, 0.306896, 0.375956, 0.437693, 0.5665, 0.690921" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0604315, 0.06304, 0.0656246, 0.0714355, 0.0771633, 0.0899762, 0.102631, 0.13094, 0.15901, 0.22219, 0.285051, 0.427197, 0.569094, 0.889985, 1.21121", \
          "0.0613096, 0.0639362, 0.0665392, 0.0723866, 0.0781714, 0.0910982, 0.10386, 0.132381, 0.160608, 0.22402, 0.287019, 0.429334, 0.57132, 0.8923, 1.21358", \
          "0.0652325, 0.0678525, 0.0704425, 0.0762784, 0.0820644, 0.095023, 0.10784, 0.136526, 0.16492, 0.228629, 0.291839, 0.434443, 0.576589, 0.897753, 1.21911", \
          "0.0772449, 0.0797984, 0.0823466, 0.0880893, 0.0937969, 0.106627, 0.119372, 0.147992, 0.176402, 0.240275, 0.303676, 0.44663, 0.589012, 0.910496, 1.23204", \
          "0.108225, 0.110552, 0.112901, 0.118354, 0.12388, 0.136441, 0.148994, 0.177295, 0.205499, 0.269132, 0.332471, 0.475535, 0.618095, 0.939931, 1.26172", \
          "0.138959, 0.142107, 0.145189, 0.151874, 0.158243, 0.171722, 0.184027, 0.211931, 0.239925, 0.30323, 0.366358, 0.509201, 0.651725, 0.973638, 1.29553", \
          "0.164805, 0.168512, 0.172145, 0.180001, 0.187483, 0.203295, 0.217816, 0.247346, 0.274971, 0.337977, 0.400907, 0.543463, 0.685846, 1.00767, 1.32958", \
          "0.213568, 0.218313, 0.222946, 0.233028, 0.242623, 0.262796, 0.28135, 0.318918, 0.352187, 0.417633, 0.480121, 0.622039, 0.764026, 1.08542, 1.40719", \
          "0.254889, 0.260472, 0.265928, 0.277759, 0.289059, 0.312871, 0.334737, 0.379046, 0.418158, 0.494595, 0.560194, 0.70144, 0.843025, 1.16387, 1.48538", \
          "0.334931, 0.341893, 0.348737, 0.363663, 0.377904, 0.408124, 0.435961, 0.492557, 0.542612, 0.640205, 0.723521, 0.882261, 1.02319, 1.3427, 1.66342", \
          "0.405487, 0.413544, 0.421384, 0.438595, 0.455067, 0.490142, 0.522577, 0.588873, 0.647757, 0.762761, 0.860948, 1.04736, 1.20384, 1.52302, 1.84286" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0562564, 0.0596171, 0.0629673, 0.0705493, 0.0780976, 0.0951289, 0.112103, 0.150403, 0.188623, 0.274998, 0.361184, 0.556311, 0.751264, 1.19218, 1.63353", \
          "0.0562049, 0.0595754, 0.0629375, 0.0705199, 0.0780793, 0.0951257, 0.112102, 0.150403, 0.188625, 0.275016, 0.361192, 0.556313, 0.751233, 1.19215, 1.63363", \
          "0.0560671, 0.0594585, 0.0628338, 0.0704483, 0.0780197, 0.0950958, 0.112085, 0.150407, 0.188613, 0.275019, 0.361192, 0.556336, 0.751266, 1.1921, 1.63358", \
          "0.0554568, 0.0589091, 0.0623489, 0.0700761, 0.0777354, 0.0949397, 0.112006, 0.150386, 0.188613, 0.275022, 0.361179, 0.556341, 0.75124, 1.19216, 1.63362", \
          "0.0614257, 0.0643103, 0.0671934, 0.0738596, 0.0806128, 0.0962648, 0.11231, 0.149832, 0.188467, 0.275019, 0.361211, 0.556339, 0.751277, 1.19214, 1.63365", \
          "0.0759177, 0.0790717, 0.081553, 0.0871349, 0.0929715, 0.106657, 0.120927, 0.15478, 0.190307, 0.274725, 0.361196, 0.55633, 0.751282, 1.19215, 1.63358", \
          "0.087191, 0.090603, 0.0939765, 0.101231, 0.108147, 0.121675, 0.134515, 0.165372, 0.198232, 0.277536, 0.361123, 0.55635, 0.751297, 1.1922, 1.63365", \
          "0.110912, 0.115029, 0.118977, 0.127597, 0.135738, 0.152709, 0.16825, 0.199581, 0.227911, 0.297719, 0.373339, 0.557463, 0.751285, 1.19219, 1.63364", \
          "0.131476, 0.136303, 0.140958, 0.150951, 0.160291, 0.179651, 0.197279, 0.232729, 0.264367, 0.328714, 0.397736, 0.569353, 0.75379, 1.19222, 1.63366", \
          "0.169915, 0.17612, 0.182046, 0.194824, 0.20671, 0.231385, 0.253472, 0.29734, 0.335555, 0.41031, 0.47518, 0.624691, 0.789956, 1.19824, 1.63372", \
          "0.20187, 0.209163, 0.216086, 0.231114, 0.245183, 0.274363, 0.300549, 0.35218, 0.396851, 0.482705, 0.556253, 0.701609, 0.851681, 1.23069, 1.64304" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0115111, 0.0120716, 0.0126244, 0.0138575, 0.0150684, 0.0177675, 0.0204329, 0.0264173, 0.0323704, 0.045813, 0.059215, 0.0895629, 0.119881, 0.188467, 0.257135", \
          "0.0137061, 0.0142821, 0.0148489, 0.016114, 0.017351, 0.0200952, 0.0227925, 0.0288186, 0.0347937, 0.0482718, 0.0616901, 0.0920566, 0.122378, 0.190976, 0.259648", \
          "0.0185654, 0.0192691, 0.0199408, 0.0213531, 0.0225996, 0.0253786, 0.0281056, 0.0341852, 0.0401937, 0.0537125, 0.067146, 0.0975476, 0.12789, 0.196495, 0.265176", \
          "0.024885, 0.0259942, 0.0270538, 0.0292923, 0.0313486, 0.0355007, 0.0391607, 0.0462673, 0.0523764, 0.065909, 0.0793551, 0.109762, 0.140128, 0.208753, 0.277442", \
          "0.0312617, 0.0330145, 0.0346867, 0.038236, 0.0414863, 0.0480796, 0.0538674, 0.0650594, 0.0745325, 0.0923303, 0.107135, 0.137489, 0.167787, 0.236364, 0.305039", \
          "0.0337137, 0.0360117, 0.0382075, 0.042859, 0.0471382, 0.0557999, 0.0634251, 0.0781593, 0.0906146, 0.113918, 0.13316, 0.168803, 0.199235, 0.267617, 0.336234", \
          "0.0338304, 0.0365852, 0.0392232, 0.0447991, 0.049934, 0.0603267, 0.0694789, 0.0871775, 0.102137, 0.130097, 0.153125, 0.195592, 0.230383, 0.299122, 0.367633", \
          "0.0295972, 0.0332128, 0.0366646, 0.0439846, 0.0507093, 0.0643601, 0.07637, 0.099624, 0.119288, 0.156025, 0.186227, 0.241692, 0.28688, 0.369558, 0.438861", \
          "0.0217865, 0.0261349, 0.0302698, 0.0390462, 0.0471032, 0.0634632, 0.0778722, 0.105768, 0.129359, 0.173456, 0.209694, 0.27614, 0.330133, 0.428569, 0.508769", \
          "-0.0026073, 0.0029969, 0.0084407, 0.0198465, 0.0304031, 0.05182, 0.0707063, 0.107304, 0.138275, 0.196201, 0.243798, 0.330986, 0.401672, 0.529999, 0.634054", \
          "-0.032268, -0.025573, -0.019146, -0.005568, 0.00702, 0.032566, 0.055147, 0.098983, 0.136129, 0.205619, 0.262753, 0.367395, 0.452166, 0.605803, 0.73002" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.04856, 0.06736, 0.1099, 0.1525");
          values ( \
          "0.0102148, 0.0110161, 0.0118074, 0.0135792, 0.0153087, 0.0190879, 0.0227348, 0.0307646, 0.0386437, 0.0563299, 0.0739578, 0.113852, 0.153821, 0.24419, 0.33456", \
          "0.0102186, 0.0110209, 0.0118132, 0.0135841, 0.0153125, 0.0190873, 0.0227388, 0.0307656, 0.0386477, 0.0563453, 0.0739778, 0.113862, 0.153862, 0.244177, 0.334561", \
          "0.0122023, 0.0127869, 0.013398, 0.0148324, 0.0162899, 0.0196344, 0.0230053, 0.0307698, 0.0386505, 0.0563475, 0.0739583, 0.113871, 0.153848, 0.244195, 0.334575", \
          "0.0209236, 0.0213866, 0.0218763, 0.0229465, 0.0240207, 0.0262646, 0.0285902, 0.0346016, 0.0411376, 0.0570757, 0.0740236, 0.113927, 0.153864, 0.244185, 0.334524", \
          "0.0358513, 0.0364787, 0.0370991, 0.0384928, 0.0398522, 0.0428877, 0.0457621, 0.0518673, 0.0574517, 0.0693465, 0.0828243, 0.117182, 0.154623, 0.244193, 0.334577", \
          "0.0497012, 0.0504563, 0.05121, 0.0529271, 0.0546114, 0.058295, 0.0618145, 0.069209, 0.0759508, 0.0895708, 0.101469, 0.130281, 0.163338, 0.245897, 0.334417", \
          "0.0619034, 0.0627966, 0.0636537, 0.065662, 0.0675911, 0.0719015, 0.0759726, 0.0845188, 0.0922513, 0.107903, 0.121569, 0.148642, 0.177931, 0.253718, 0.337119", \
          "0.0862202, 0.0873268, 0.088428, 0.0909114, 0.0934009, 0.0988342, 0.10397, 0.114775, 0.124497, 0.144007, 0.160928, 0.193939, 0.222079, 0.285667, 0.358723", \
          "0.107846, 0.109103, 0.110395, 0.113321, 0.116207, 0.122579, 0.128686, 0.141378, 0.152868, 0.17567, 0.19543, 0.233656, 0.266205, 0.328704, 0.39339", \
          "0.151281, 0.152826, 0.154499, 0.158201, 0.161882, 0.169994, 0.177781, 0.194142, 0.208892, 0.238045, 0.263276, 0.311452, 0.352278, 0.429594, 0.494815", \
          "0.190215, 0.192134, 0.194007, 0.198382, 0.202718, 0.212351, 0.221528, 0.240948, 0.258456, 0.293057, 0.322786, 0.379592, 0.42741, 0.517363, 0.592999" \
          );
        }
      }
    }
  }
}
