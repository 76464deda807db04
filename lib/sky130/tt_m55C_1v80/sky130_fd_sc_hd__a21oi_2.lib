/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_m55C_1v80: written by `graze liberty sky130 tt_m55C_1v80 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_m55C_1v80") {
  /* model extrapolation: tt_m55C_1v80 lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.8;
  operating_conditions ("tt_m55C_1v80") {
    process : 1;
    temperature : -55;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_m55C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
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
      capacitance : 0.00451122;
      rise_capacitance : 0.00449314;
      fall_capacitance : 0.0045293;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00486775;
      rise_capacitance : 0.00485733;
      fall_capacitance : 0.00487816;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00469042;
      rise_capacitance : 0.00469027;
      fall_capacitance : 0.00469058;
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0684421, 0.0714714, 0.0744606, 0.0811264, 0.0876757, 0.102233, 0.116565, 0.148627, 0.180425, 0.25213, 0.323641, 0.485278, 0.646888, 1.01266, 1.3783", \
          "0.0697779, 0.0728363, 0.0758654, 0.0826331, 0.0892933, 0.104101, 0.118644, 0.151058, 0.183083, 0.25509, 0.326768, 0.488599, 0.650306, 1.01618, 1.38188", \
          "0.0752694, 0.0782639, 0.0812446, 0.0879308, 0.0945622, 0.109402, 0.124048, 0.15675, 0.18904, 0.26149, 0.333437, 0.495606, 0.6575, 1.02358, 1.38935", \
          "0.0909558, 0.0938546, 0.0967391, 0.103245, 0.109719, 0.124286, 0.138764, 0.171362, 0.203718, 0.276465, 0.348715, 0.511375, 0.673562, 1.04002, 1.40598", \
          "0.12693, 0.129795, 0.132642, 0.13904, 0.145397, 0.159718, 0.173973, 0.206141, 0.238219, 0.310682, 0.38295, 0.545905, 0.708413, 1.07539, 1.44166", \
          "0.197234, 0.200859, 0.204398, 0.212154, 0.21961, 0.235676, 0.250807, 0.283021, 0.314898, 0.38697, 0.458922, 0.621559, 0.78407, 1.15137, 1.51798", \
          "0.265212, 0.269727, 0.274103, 0.283592, 0.292588, 0.311615, 0.329289, 0.366185, 0.400324, 0.472716, 0.544628, 0.707109, 0.869513, 1.2368, 1.60349", \
          "0.32631, 0.331719, 0.336937, 0.348207, 0.358815, 0.380961, 0.401224, 0.442697, 0.480345, 0.557918, 0.630117, 0.792682, 0.95504, 1.32233, 1.68911", \
          "0.449221, 0.456523, 0.463539, 0.478601, 0.492683, 0.521764, 0.547918, 0.600064, 0.645906, 0.737074, 0.818458, 0.985614, 1.14827, 1.51563, 1.88253", \
          "0.559212, 0.568239, 0.576933, 0.595482, 0.61277, 0.6483, 0.680021, 0.74258, 0.796709, 0.901717, 0.99308, 1.17546, 1.34109, 1.70905, 2.07606" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0428068, 0.0464679, 0.0501336, 0.0584438, 0.0667525, 0.0855333, 0.104282, 0.14667, 0.18901, 0.284841, 0.380615, 0.597327, 0.814135, 1.30492, 1.79559", \
          "0.042859, 0.0465117, 0.0501763, 0.0584723, 0.0667603, 0.0855423, 0.104288, 0.146674, 0.188999, 0.284826, 0.380605, 0.597317, 0.814132, 1.30486, 1.79553", \
          "0.042931, 0.0465766, 0.0502302, 0.0585101, 0.0667946, 0.0855544, 0.104288, 0.146681, 0.189011, 0.284846, 0.380624, 0.597327, 0.814109, 1.30487, 1.7956", \
          "0.0430017, 0.0466453, 0.0502791, 0.0585558, 0.0668254, 0.0855633, 0.104304, 0.146681, 0.189, 0.284849, 0.380627, 0.597342, 0.81414, 1.30492, 1.79553", \
          "0.0440603, 0.0475202, 0.0510334, 0.0590752, 0.0672072, 0.085754, 0.104376, 0.146696, 0.189023, 0.284853, 0.380607, 0.597344, 0.814116, 1.30488, 1.79558", \
          "0.0564754, 0.059929, 0.0633354, 0.0708192, 0.0779495, 0.094373, 0.111233, 0.150586, 0.190942, 0.284959, 0.380635, 0.597364, 0.814166, 1.30491, 1.79563", \
          "0.0708139, 0.0745427, 0.0782378, 0.0863739, 0.0942572, 0.111552, 0.128206, 0.164306, 0.20184, 0.29071, 0.38274, 0.597342, 0.814185, 1.30495, 1.79556", \
          "0.0853491, 0.0894371, 0.0934006, 0.102093, 0.110506, 0.128621, 0.145895, 0.18319, 0.218706, 0.302608, 0.390903, 0.599143, 0.814211, 1.30497, 1.79556", \
          "0.117034, 0.12185, 0.12656, 0.13671, 0.146372, 0.166789, 0.185759, 0.22558, 0.263036, 0.343725, 0.423767, 0.618156, 0.822999, 1.30506, 1.79568", \
          "0.147017, 0.152566, 0.157935, 0.169613, 0.180551, 0.203353, 0.224193, 0.267084, 0.306544, 0.38975, 0.469331, 0.650977, 0.845897, 1.31201, 1.7958" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0191533, 0.0201036, 0.0210381, 0.0230892, 0.0250836, 0.0294257, 0.0336127, 0.0427537, 0.0516261, 0.0712807, 0.0906355, 0.134027, 0.177211, 0.274684, 0.371986", \
          "0.021366, 0.0223076, 0.0232335, 0.0252757, 0.0272607, 0.0315897, 0.0357698, 0.0449019, 0.0537735, 0.0734271, 0.0927829, 0.136178, 0.179363, 0.276838, 0.374142", \
          "0.0267589, 0.027659, 0.0285486, 0.030532, 0.0324728, 0.0367499, 0.0409002, 0.0500093, 0.0588741, 0.0785282, 0.0978893, 0.141289, 0.184477, 0.281955, 0.379262", \
          "0.0386477, 0.0396813, 0.04069, 0.042832, 0.0448579, 0.0490636, 0.0530309, 0.0619614, 0.070769, 0.0903959, 0.109753, 0.15316, 0.196349, 0.293831, 0.391133", \
          "0.0555963, 0.0571163, 0.0585872, 0.0617535, 0.0647367, 0.0709531, 0.0766084, 0.0879606, 0.0979568, 0.117799, 0.137032, 0.180385, 0.223554, 0.321014, 0.41831", \
          "0.0766614, 0.0789559, 0.0811526, 0.0859332, 0.0904459, 0.0998773, 0.108429, 0.125621, 0.140701, 0.169977, 0.194986, 0.242671, 0.285571, 0.382855, 0.480042", \
          "0.089442, 0.0924063, 0.0952664, 0.101459, 0.107318, 0.119538, 0.130623, 0.152927, 0.17243, 0.210207, 0.24232, 0.303133, 0.354164, 0.453238, 0.550207", \
          "0.0963454, 0.0998809, 0.103317, 0.110756, 0.117743, 0.132376, 0.145662, 0.172301, 0.195587, 0.240578, 0.278732, 0.350701, 0.410816, 0.523381, 0.620684", \
          "0.0998265, 0.10454, 0.109086, 0.118922, 0.12819, 0.14756, 0.165094, 0.200162, 0.230741, 0.289596, 0.339291, 0.432539, 0.509937, 0.653775, 0.772806", \
          "0.093113, 0.098854, 0.104365, 0.11635, 0.127606, 0.151119, 0.1724, 0.214886, 0.251783, 0.32261, 0.382206, 0.493632, 0.585726, 0.756168, 0.896556" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0174025, 0.018388, 0.0193619, 0.0215685, 0.0237483, 0.0286293, 0.0334622, 0.0443523, 0.0552181, 0.0798684, 0.104581, 0.160667, 0.216804, 0.344357, 0.47177", \
          "0.0171394, 0.0181388, 0.0191255, 0.0213677, 0.0235589, 0.0284834, 0.0333321, 0.0442622, 0.0551644, 0.0798402, 0.104573, 0.160694, 0.216863, 0.344352, 0.471742", \
          "0.0166311, 0.0176252, 0.0186026, 0.0208056, 0.0230217, 0.0281141, 0.0330692, 0.0441191, 0.0550638, 0.0798019, 0.104522, 0.160571, 0.216881, 0.344358, 0.47172", \
          "0.0207346, 0.0214871, 0.0222294, 0.0239482, 0.0257467, 0.0299509, 0.0342915, 0.0444675, 0.0549792, 0.0796584, 0.104454, 0.160651, 0.216885, 0.344398, 0.471787", \
          "0.0302277, 0.0314116, 0.0325487, 0.0349928, 0.0372936, 0.0421205, 0.0465146, 0.0554638, 0.0639075, 0.0846133, 0.107016, 0.160676, 0.216784, 0.344349, 0.471833", \
          "0.0479162, 0.0496794, 0.0513459, 0.0549388, 0.0582755, 0.0651616, 0.0713306, 0.0837266, 0.0945908, 0.116035, 0.13489, 0.178646, 0.226852, 0.345717, 0.471814", \
          "0.0646946, 0.0669657, 0.0691541, 0.0737944, 0.0780714, 0.0869065, 0.0947579, 0.110267, 0.123722, 0.149857, 0.172353, 0.216373, 0.257665, 0.363408, 0.479021", \
          "0.0797852, 0.0825289, 0.0851226, 0.0906553, 0.0957918, 0.106252, 0.115576, 0.133852, 0.149542, 0.17976, 0.205467, 0.255113, 0.298104, 0.393189, 0.49991", \
          "0.110593, 0.114242, 0.117663, 0.12504, 0.131776, 0.145493, 0.157572, 0.181045, 0.201091, 0.23913, 0.271196, 0.331849, 0.383365, 0.483241, 0.574749", \
          "0.138844, 0.143236, 0.147473, 0.156397, 0.164577, 0.181014, 0.195548, 0.223515, 0.24719, 0.291909, 0.329204, 0.399488, 0.458516, 0.571234, 0.668489" \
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0900135, 0.0928099, 0.0955965, 0.101877, 0.10812, 0.122157, 0.136106, 0.167507, 0.198775, 0.269428, 0.33994, 0.499368, 0.658769, 1.01951, 1.3801", \
          "0.092074, 0.0949051, 0.0977233, 0.104064, 0.110369, 0.12451, 0.138533, 0.170061, 0.201412, 0.272165, 0.34274, 0.502234, 0.661668, 1.02245, 1.38305", \
          "0.0981267, 0.100978, 0.103811, 0.110193, 0.116531, 0.130767, 0.144875, 0.176572, 0.208045, 0.27899, 0.349675, 0.50931, 0.668817, 1.02969, 1.39031", \
          "0.113916, 0.116745, 0.119559, 0.125914, 0.132226, 0.146427, 0.160533, 0.192283, 0.223835, 0.294957, 0.365788, 0.525639, 0.685273, 1.0463, 1.40702", \
          "0.149571, 0.152376, 0.155172, 0.161481, 0.167754, 0.181872, 0.195917, 0.227539, 0.25902, 0.330119, 0.40101, 0.561048, 0.72083, 1.08208, 1.44294", \
          "0.223168, 0.226333, 0.229464, 0.236397, 0.243175, 0.257814, 0.271903, 0.303483, 0.334917, 0.405905, 0.476701, 0.636703, 0.796539, 1.15798, 1.51898", \
          "0.295466, 0.299185, 0.302867, 0.310965, 0.318819, 0.33585, 0.352072, 0.386703, 0.419153, 0.490271, 0.561125, 0.721136, 0.881045, 1.24261, 1.60367", \
          "0.36104, 0.365374, 0.369609, 0.37895, 0.387937, 0.407244, 0.42544, 0.463765, 0.499402, 0.574062, 0.645093, 0.80526, 0.965204, 1.32694, 1.68816", \
          "0.493237, 0.49889, 0.504424, 0.516527, 0.528095, 0.552687, 0.575502, 0.62246, 0.665008, 0.751803, 0.830649, 0.994588, 1.15489, 1.5169, 1.87839", \
          "0.611286, 0.618188, 0.624917, 0.639632, 0.653669, 0.683326, 0.710633, 0.766274, 0.815884, 0.914873, 1.00285, 1.18089, 1.34393, 1.70661, 2.06836" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0578008, 0.0614774, 0.065146, 0.0734465, 0.0817249, 0.100397, 0.119019, 0.161053, 0.202973, 0.2978, 0.392518, 0.606713, 0.820888, 1.30564, 1.79027", \
          "0.0578128, 0.0614861, 0.0651573, 0.0734468, 0.0817238, 0.100409, 0.11902, 0.161058, 0.202971, 0.297815, 0.392503, 0.60672, 0.820908, 1.3057, 1.79028", \
          "0.0578221, 0.0614922, 0.0651691, 0.0734608, 0.0817289, 0.100412, 0.119027, 0.161059, 0.202975, 0.297804, 0.392514, 0.606731, 0.82091, 1.30572, 1.79023", \
          "0.0578363, 0.0615116, 0.0651768, 0.0734746, 0.0817455, 0.100412, 0.119028, 0.161049, 0.202972, 0.297821, 0.39251, 0.606735, 0.820905, 1.30568, 1.79029", \
          "0.058092, 0.0617139, 0.0653711, 0.0736114, 0.0818483, 0.100472, 0.119055, 0.161065, 0.202992, 0.29783, 0.392533, 0.606739, 0.820937, 1.3057, 1.79028", \
          "0.0678063, 0.0710808, 0.0743566, 0.0817978, 0.0892965, 0.106396, 0.123734, 0.163597, 0.204086, 0.297847, 0.392561, 0.606754, 0.820908, 1.30571, 1.7903", \
          "0.0818659, 0.0855025, 0.0890823, 0.0970337, 0.104832, 0.121979, 0.138394, 0.175422, 0.213537, 0.302663, 0.394194, 0.60673, 0.820975, 1.30573, 1.79027", \
          "0.0962048, 0.100138, 0.103891, 0.11238, 0.120588, 0.138422, 0.155618, 0.192854, 0.228784, 0.313605, 0.401759, 0.608383, 0.82098, 1.30577, 1.79035", \
          "0.128293, 0.1328, 0.137196, 0.146822, 0.156063, 0.175832, 0.194485, 0.234095, 0.271586, 0.352516, 0.433217, 0.626932, 0.829776, 1.30586, 1.7904", \
          "0.159001, 0.164098, 0.169102, 0.179936, 0.190209, 0.212168, 0.232458, 0.274871, 0.314234, 0.397803, 0.477462, 0.659313, 0.852685, 1.31347, 1.79062" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0231011, 0.0240486, 0.024975, 0.027023, 0.0290082, 0.0333429, 0.0375229, 0.0466569, 0.0555284, 0.0751779, 0.0945318, 0.137924, 0.181107, 0.278583, 0.375888", \
          "0.0255184, 0.0264619, 0.0273869, 0.029431, 0.0314139, 0.0357468, 0.039922, 0.0490504, 0.0579195, 0.0775692, 0.0969235, 0.140317, 0.183501, 0.280975, 0.378279", \
          "0.0306292, 0.0315559, 0.0324687, 0.034488, 0.0364583, 0.0407687, 0.0449361, 0.054058, 0.062928, 0.0825776, 0.101936, 0.145333, 0.18852, 0.286001, 0.383303", \
          "0.0413767, 0.0423553, 0.0433145, 0.0454186, 0.0474428, 0.0517531, 0.0558754, 0.0649717, 0.0738451, 0.0935138, 0.11289, 0.156312, 0.199511, 0.296999, 0.394315", \
          "0.0592983, 0.0605995, 0.0618679, 0.0645928, 0.0671808, 0.0726393, 0.0776733, 0.0881201, 0.0977527, 0.117968, 0.137487, 0.181069, 0.224341, 0.3219, 0.419242", \
          "0.0846405, 0.0865813, 0.0884472, 0.0925104, 0.0963707, 0.104419, 0.111761, 0.12662, 0.139778, 0.165835, 0.188863, 0.235822, 0.279702, 0.37779, 0.47535", \
          "0.102518, 0.105037, 0.107473, 0.112766, 0.117764, 0.128253, 0.137792, 0.157046, 0.173977, 0.206995, 0.235384, 0.29051, 0.339247, 0.440041, 0.538175", \
          "0.114538, 0.11757, 0.120513, 0.126866, 0.132887, 0.145484, 0.156981, 0.180066, 0.200327, 0.239646, 0.273149, 0.337031, 0.391719, 0.500477, 0.600162", \
          "0.129408, 0.133455, 0.137383, 0.145893, 0.153939, 0.170771, 0.186092, 0.216813, 0.243637, 0.295384, 0.339123, 0.421388, 0.490101, 0.620086, 0.732576", \
          "0.133737, 0.138696, 0.143525, 0.153973, 0.163832, 0.184462, 0.203205, 0.240694, 0.27331, 0.33602, 0.388763, 0.487346, 0.568951, 0.720846, 0.848165" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0172741, 0.0182612, 0.0192593, 0.0214714, 0.0236552, 0.028552, 0.0333898, 0.0443098, 0.0551798, 0.0798558, 0.104536, 0.160662, 0.216858, 0.344339, 0.471598", \
          "0.0171662, 0.0181654, 0.0191636, 0.0213741, 0.0235711, 0.0284729, 0.0333222, 0.0442503, 0.0551287, 0.0798377, 0.104531, 0.160652, 0.216874, 0.34436, 0.471762", \
          "0.0168719, 0.0178778, 0.0188789, 0.0211329, 0.0233433, 0.0283087, 0.0331926, 0.0441823, 0.0551107, 0.0798019, 0.104531, 0.160638, 0.216884, 0.344183, 0.471605", \
          "0.0188647, 0.0197117, 0.020561, 0.0225559, 0.0245465, 0.0291365, 0.0337446, 0.0443583, 0.0550363, 0.0797579, 0.104489, 0.160679, 0.216852, 0.344388, 0.471892", \
          "0.0263049, 0.027261, 0.028166, 0.0302373, 0.0322541, 0.0366862, 0.0409703, 0.0504422, 0.0598912, 0.0825324, 0.10602, 0.160853, 0.216815, 0.344349, 0.47179", \
          "0.0415708, 0.0428278, 0.0440989, 0.0468013, 0.0494061, 0.0549246, 0.0600596, 0.0708258, 0.0807876, 0.102131, 0.122795, 0.171248, 0.222791, 0.345515, 0.471856", \
          "0.056254, 0.0578736, 0.0594588, 0.0628578, 0.0661159, 0.0729922, 0.0792868, 0.0921035, 0.103617, 0.127112, 0.148698, 0.195317, 0.241602, 0.355557, 0.476346", \
          "0.0695177, 0.071424, 0.0733166, 0.0773608, 0.081215, 0.0892041, 0.0965451, 0.111344, 0.124469, 0.150484, 0.173818, 0.22195, 0.268074, 0.373966, 0.488733", \
          "0.0968256, 0.0993311, 0.101737, 0.106976, 0.111968, 0.122236, 0.131589, 0.150376, 0.166649, 0.198505, 0.225918, 0.280101, 0.329046, 0.432895, 0.535868", \
          "0.122178, 0.125095, 0.128036, 0.134353, 0.140211, 0.152576, 0.163644, 0.185611, 0.204738, 0.241529, 0.272999, 0.333827, 0.386914, 0.495254, 0.598091" \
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
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0667361, 0.0696462, 0.0725268, 0.0790075, 0.0854264, 0.099781, 0.113961, 0.145723, 0.177214, 0.24815, 0.318819, 0.478417, 0.6379, 0.998734, 1.35935", \
          "0.0677927, 0.0707076, 0.0736101, 0.0801246, 0.0865856, 0.101046, 0.115335, 0.147313, 0.178974, 0.250168, 0.320997, 0.480795, 0.640383, 1.00133, 1.36202", \
          "0.0724672, 0.0753636, 0.0782482, 0.0847408, 0.0911793, 0.105638, 0.119957, 0.152064, 0.183875, 0.255371, 0.326428, 0.486553, 0.64633, 1.00751, 1.3683", \
          "0.0863508, 0.0892063, 0.0920447, 0.0984451, 0.104817, 0.11915, 0.133372, 0.165367, 0.197149, 0.268741, 0.339957, 0.500424, 0.660457, 1.022, 1.383", \
          "0.120801, 0.123578, 0.126362, 0.13265, 0.138932, 0.153097, 0.167189, 0.198934, 0.230534, 0.301874, 0.372994, 0.533496, 0.693688, 1.05559, 1.41686", \
          "0.194343, 0.198031, 0.201607, 0.209404, 0.216806, 0.232399, 0.24669, 0.277846, 0.309193, 0.380131, 0.450962, 0.611079, 0.771101, 1.13298, 1.49439", \
          "0.26207, 0.266852, 0.271504, 0.281612, 0.29119, 0.311287, 0.329658, 0.366803, 0.399626, 0.469963, 0.540538, 0.700269, 0.860044, 1.22163, 1.58294", \
          "0.321511, 0.327259, 0.332828, 0.344899, 0.356336, 0.380324, 0.402212, 0.446252, 0.48494, 0.560448, 0.630673, 0.790027, 0.949575, 1.31084, 1.67198", \
          "0.439169, 0.446731, 0.454065, 0.469986, 0.485041, 0.51651, 0.545164, 0.602522, 0.652688, 0.74969, 0.832209, 0.993959, 1.15293, 1.51347, 1.87418", \
          "0.543335, 0.552426, 0.561293, 0.580478, 0.598628, 0.636525, 0.670957, 0.739824, 0.79984, 0.915392, 1.01315, 1.19761, 1.35734, 1.71703, 2.07727" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0576994, 0.0613921, 0.0650746, 0.0733931, 0.0816842, 0.100381, 0.119008, 0.161054, 0.20298, 0.297812, 0.392526, 0.606701, 0.820904, 1.30568, 1.79559", \
          "0.0576621, 0.0613666, 0.0650499, 0.0733745, 0.0816693, 0.100384, 0.119012, 0.161052, 0.202977, 0.297813, 0.392528, 0.606698, 0.820914, 1.30567, 1.79559", \
          "0.0575959, 0.0612989, 0.0649908, 0.0733392, 0.0816477, 0.100363, 0.119003, 0.161054, 0.202967, 0.297807, 0.392511, 0.606728, 0.820898, 1.3057, 1.79559", \
          "0.0572934, 0.0610263, 0.0647665, 0.0731591, 0.0815212, 0.100303, 0.118986, 0.161041, 0.202983, 0.297797, 0.392533, 0.606698, 0.82093, 1.30572, 1.79556", \
          "0.0592511, 0.0626244, 0.0660263, 0.0737963, 0.0816771, 0.0998525, 0.11842, 0.160932, 0.202971, 0.297822, 0.392533, 0.606698, 0.820937, 1.30571, 1.79556", \
          "0.0818003, 0.0851668, 0.0884511, 0.0952229, 0.1013, 0.115834, 0.131049, 0.167513, 0.20592, 0.297621, 0.392539, 0.606748, 0.820935, 1.3057, 1.79562", \
          "0.105741, 0.10967, 0.113443, 0.121678, 0.129463, 0.145826, 0.16094, 0.19182, 0.225183, 0.30746, 0.395565, 0.606752, 0.82097, 1.30568, 1.79561", \
          "0.127973, 0.132437, 0.136832, 0.146157, 0.154923, 0.173165, 0.189845, 0.223879, 0.254057, 0.32823, 0.409635, 0.609109, 0.820975, 1.30578, 1.7956", \
          "0.172938, 0.178663, 0.184184, 0.195934, 0.206892, 0.229402, 0.249623, 0.289949, 0.325726, 0.396625, 0.46544, 0.641389, 0.834755, 1.3058, 1.79567", \
          "0.212801, 0.219641, 0.226291, 0.240268, 0.25328, 0.279748, 0.303319, 0.349854, 0.390377, 0.469945, 0.539726, 0.696521, 0.873494, 1.31628, 1.7957" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.010244, 0.0107387, 0.0112262, 0.0123155, 0.0133875, 0.0157795, 0.0181457, 0.023464, 0.0287562, 0.0407198, 0.05267, 0.0796922, 0.106722, 0.16791, 0.229078", \
          "0.0125988, 0.0131065, 0.013607, 0.0147222, 0.0158169, 0.0182445, 0.0206355, 0.0259852, 0.0312976, 0.043283, 0.055239, 0.0822752, 0.109313, 0.170504, 0.231673", \
          "0.0175621, 0.0182256, 0.018856, 0.0201845, 0.0213951, 0.0238507, 0.0262651, 0.0316498, 0.0369842, 0.0490004, 0.0609752, 0.0880278, 0.115071, 0.176274, 0.23745", \
          "0.0243227, 0.025368, 0.0263628, 0.0284591, 0.0303801, 0.0342508, 0.03765, 0.0442406, 0.0498432, 0.0618505, 0.0738321, 0.10089, 0.127942, 0.189152, 0.25033", \
          "0.0325451, 0.0341961, 0.0357673, 0.0390822, 0.0421219, 0.0482463, 0.0536059, 0.0639465, 0.0726839, 0.0891444, 0.102864, 0.130051, 0.157041, 0.218183, 0.279343", \
          "0.0400186, 0.0426725, 0.0451915, 0.0504962, 0.055346, 0.0650906, 0.0736024, 0.0899773, 0.10376, 0.129505, 0.150731, 0.189904, 0.222121, 0.284161, 0.345113", \
          "0.0410673, 0.0446562, 0.0480681, 0.0552151, 0.061724, 0.0747457, 0.0860755, 0.107776, 0.125977, 0.159844, 0.187662, 0.238701, 0.280391, 0.356871, 0.419997", \
          "0.0380061, 0.0424498, 0.0466573, 0.055453, 0.06345, 0.0793927, 0.0931908, 0.119526, 0.141524, 0.182334, 0.215748, 0.276862, 0.326611, 0.417448, 0.491609", \
          "0.0223847, 0.0285529, 0.0343834, 0.0465345, 0.0575304, 0.0793375, 0.0981165, 0.133667, 0.163155, 0.217435, 0.261619, 0.341987, 0.407051, 0.525315, 0.621176", \
          "-0.000663, 0.007046, 0.014344, 0.029486, 0.043201, 0.0703, 0.09354, 0.137339, 0.173467, 0.239595, 0.293134, 0.390037, 0.468189, 0.609664, 0.723931" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.00836205, 0.00904065, 0.00972347, 0.0112579, 0.0127835, 0.0161424, 0.0193825, 0.026472, 0.0334114, 0.0489837, 0.0644899, 0.0995938, 0.134668, 0.214181, 0.293562", \
          "0.00836291, 0.0090416, 0.0097268, 0.011262, 0.0127882, 0.0161478, 0.0193851, 0.0264768, 0.0334152, 0.0489846, 0.0644896, 0.0996156, 0.134713, 0.214191, 0.293677", \
          "0.0106296, 0.0110893, 0.0115762, 0.0127605, 0.0140067, 0.0168889, 0.0198099, 0.0265217, 0.0334213, 0.0489837, 0.0645062, 0.0996187, 0.134709, 0.214147, 0.293692", \
          "0.0186742, 0.0191132, 0.0195411, 0.0205522, 0.0215344, 0.0236553, 0.025626, 0.0307451, 0.0363474, 0.0500686, 0.0647204, 0.0996158, 0.134719, 0.214193, 0.293692", \
          "0.0320831, 0.0326548, 0.0332249, 0.0345247, 0.0358044, 0.0386381, 0.0413423, 0.047004, 0.0521371, 0.0625442, 0.0740987, 0.103681, 0.136054, 0.214202, 0.293546", \
          "0.0560647, 0.0568198, 0.0575795, 0.0593113, 0.0610582, 0.0649199, 0.0686523, 0.0765268, 0.0837675, 0.0981986, 0.110874, 0.135237, 0.160085, 0.225127, 0.297748", \
          "0.079495, 0.0803599, 0.08123, 0.0832436, 0.0853353, 0.0900213, 0.0945573, 0.104258, 0.113179, 0.131127, 0.146773, 0.177154, 0.202955, 0.257464, 0.320443", \
          "0.101076, 0.101987, 0.102932, 0.105129, 0.107475, 0.112721, 0.117953, 0.1291, 0.139348, 0.160068, 0.17822, 0.213331, 0.243288, 0.300099, 0.354945", \
          "0.145947, 0.146938, 0.148038, 0.150576, 0.153315, 0.159639, 0.165917, 0.179589, 0.192291, 0.218085, 0.24079, 0.284723, 0.322018, 0.392848, 0.452592", \
          "0.187459, 0.188563, 0.189711, 0.192676, 0.195696, 0.202829, 0.210053, 0.225667, 0.240315, 0.27011, 0.296464, 0.347559, 0.390973, 0.473508, 0.542614" \
          );
        }
      }
    }
  }
}
