/* grazespan_sg13g2_nand2_1_fast_1p32V_m40C: written by `graze liberty sg13g2 fast_1p32V_m40C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_fast_1p32V_m40C") {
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
  nom_voltage : 1.32;
  operating_conditions ("fast_1p32V_m40C") {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : "fast_1p32V_m40C";
  voltage_map ("VDD", 1.32);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001145, 0.002624, 0.004317, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    cell_footprint : "nand2";
    pin ("A") {
      direction : input;
      capacitance : 0.00395485;
      rise_capacitance : 0.00395436;
      fall_capacitance : 0.00395535;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00386087;
      rise_capacitance : 0.00390021;
      fall_capacitance : 0.00382154;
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
          index_2 ("0.0005, 0.001145, 0.002624, 0.004317, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0103385, 0.0116383, 0.0144845, 0.0176117, 0.0206778, 0.0275815, 0.0344331, 0.0500207, 0.0655833, 0.101168, 0.136755, 0.218264, 0.29967", \
          "0.0126224, 0.0139008, 0.0167522, 0.0199153, 0.0230088, 0.0299815, 0.0368676, 0.0525126, 0.0681096, 0.103727, 0.139316, 0.220853, 0.302207", \
          "0.0174776, 0.0191358, 0.0222692, 0.0253938, 0.0284915, 0.0354942, 0.0424195, 0.058123, 0.0737561, 0.109425, 0.145052, 0.22661, 0.30801", \
          "0.0235249, 0.0260997, 0.031172, 0.0360349, 0.0402382, 0.0483061, 0.0552213, 0.0709554, 0.0866164, 0.12234, 0.157993, 0.239546, 0.32101", \
          "0.0308023, 0.0346749, 0.0423923, 0.0499055, 0.0564788, 0.0692273, 0.0798787, 0.0997392, 0.116025, 0.151754, 0.187435, 0.269006, 0.350501", \
          "0.0354663, 0.0403528, 0.0501344, 0.0597191, 0.0681458, 0.0846502, 0.0985828, 0.124693, 0.145983, 0.18514, 0.22083, 0.302419, 0.383838", \
          "0.0384697, 0.0441657, 0.0555822, 0.0667954, 0.0766991, 0.0961618, 0.112684, 0.14389, 0.169478, 0.216383, 0.254264, 0.335856, 0.417271", \
          "0.0421595, 0.0492896, 0.0636219, 0.0777525, 0.0902662, 0.114974, 0.13608, 0.176331, 0.209687, 0.271332, 0.321014, 0.411596, 0.493089", \
          "0.0435135, 0.0517702, 0.0684264, 0.0848626, 0.0994438, 0.128324, 0.153054, 0.200443, 0.239951, 0.313548, 0.373167, 0.481791, 0.56881", \
          "0.042276, 0.0525244, 0.0732578, 0.0937925, 0.112058, 0.148362, 0.179539, 0.239578, 0.289958, 0.384698, 0.462372, 0.604995, 0.719133", \
          "0.037849, 0.049631, 0.073516, 0.097295, 0.118492, 0.16066, 0.196998, 0.267089, 0.326105, 0.437548, 0.529501, 0.699668, 0.836654" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.004317, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.00763051, 0.00928396, 0.013074, 0.0174111, 0.0217477, 0.0316954, 0.0416428, 0.0644046, 0.0871773, 0.139324, 0.191519, 0.311144, 0.43062", \
          "0.00763425, 0.00928707, 0.0130762, 0.0174136, 0.0217512, 0.0316984, 0.0416226, 0.0643917, 0.0871854, 0.139309, 0.191536, 0.311064, 0.430547", \
          "0.0109543, 0.0119375, 0.0146764, 0.018266, 0.0221229, 0.0316795, 0.0416312, 0.0644032, 0.0871646, 0.139307, 0.191552, 0.311056, 0.430604", \
          "0.0180293, 0.0196608, 0.0229021, 0.0260356, 0.028735, 0.0360079, 0.0441986, 0.0649139, 0.0872073, 0.139352, 0.191574, 0.311146, 0.430607", \
          "0.0293439, 0.0318503, 0.0368652, 0.0417144, 0.0459666, 0.0543184, 0.061414, 0.0770725, 0.0951317, 0.141462, 0.191668, 0.311063, 0.43057", \
          "0.0395889, 0.042806, 0.0492541, 0.0555368, 0.0610536, 0.0718271, 0.0809316, 0.0982566, 0.113423, 0.153329, 0.198305, 0.311529, 0.430508", \
          "0.0485624, 0.0523929, 0.0599945, 0.0674226, 0.0739355, 0.086763, 0.0975571, 0.118051, 0.135051, 0.170873, 0.211513, 0.316784, 0.431199", \
          "0.0664386, 0.071339, 0.0811298, 0.0906791, 0.0990557, 0.115504, 0.129441, 0.155936, 0.177906, 0.218856, 0.253888, 0.34449, 0.446781", \
          "0.082464, 0.0882002, 0.0997617, 0.111038, 0.120926, 0.140366, 0.156869, 0.188303, 0.214322, 0.262783, 0.30256, 0.384807, 0.477311", \
          "0.115144, 0.122418, 0.137127, 0.151539, 0.164226, 0.189171, 0.210349, 0.250634, 0.284206, 0.346897, 0.397975, 0.492911, 0.573558", \
          "0.145172, 0.153686, 0.170869, 0.187779, 0.202771, 0.232193, 0.257255, 0.304879, 0.344477, 0.418606, 0.479481, 0.591658, 0.683068" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.004317, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0160438, 0.0180853, 0.0225628, 0.0275072, 0.0323636, 0.0433436, 0.0542393, 0.0790549, 0.103845, 0.160521, 0.217196, 0.347018, 0.476701", \
          "0.0176383, 0.0196725, 0.0241971, 0.0292195, 0.0341446, 0.0452381, 0.0562066, 0.0811157, 0.105951, 0.162688, 0.219383, 0.349247, 0.478919", \
          "0.0225067, 0.0244427, 0.0288537, 0.0338413, 0.0387762, 0.0499389, 0.0609785, 0.0860011, 0.110918, 0.167741, 0.224491, 0.354393, 0.484109", \
          "0.0304994, 0.0334786, 0.0394476, 0.0453237, 0.0504114, 0.06144, 0.0724317, 0.0974686, 0.122425, 0.179333, 0.236153, 0.366143, 0.495913", \
          "0.0417544, 0.0460488, 0.0547508, 0.063379, 0.0710304, 0.0861543, 0.0991039, 0.124538, 0.149347, 0.206126, 0.2629, 0.392885, 0.522662", \
          "0.0509502, 0.0562442, 0.0669896, 0.0777046, 0.087277, 0.106337, 0.1227, 0.154118, 0.180509, 0.236997, 0.293595, 0.423395, 0.553124", \
          "0.0585219, 0.0646015, 0.0769516, 0.0892847, 0.100326, 0.122411, 0.141493, 0.178266, 0.209127, 0.268265, 0.324684, 0.454207, 0.583745", \
          "0.0725776, 0.0800527, 0.0952712, 0.110474, 0.124094, 0.151404, 0.175139, 0.221331, 0.260372, 0.334253, 0.395656, 0.524611, 0.653735", \
          "0.0842924, 0.0928768, 0.110384, 0.127857, 0.143515, 0.174944, 0.202281, 0.255691, 0.301138, 0.387594, 0.459371, 0.595649, 0.724371", \
          "0.106488, 0.117002, 0.138511, 0.160045, 0.17934, 0.218109, 0.251831, 0.317808, 0.374203, 0.482631, 0.573435, 0.744173, 0.885066", \
          "0.125468, 0.137531, 0.162141, 0.186857, 0.209037, 0.253622, 0.292425, 0.368368, 0.433326, 0.5586, 0.664185, 0.864048, 1.02881" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.004317, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0116817, 0.0141387, 0.0197686, 0.0261998, 0.0326303, 0.0473501, 0.062067, 0.095747, 0.129482, 0.206665, 0.283893, 0.460825, 0.637572", \
          "0.0116743, 0.014141, 0.0197668, 0.0262035, 0.0326261, 0.047355, 0.0620628, 0.0957429, 0.129483, 0.206666, 0.283893, 0.460774, 0.637568", \
          "0.0130671, 0.0150603, 0.0200089, 0.0261891, 0.0326279, 0.0473604, 0.0620731, 0.0957563, 0.129469, 0.206673, 0.283892, 0.460827, 0.637573", \
          "0.0200021, 0.0222237, 0.0263812, 0.0309782, 0.036039, 0.0487512, 0.0624493, 0.0957554, 0.129493, 0.206678, 0.28385, 0.46078, 0.637517", \
          "0.0307516, 0.0338486, 0.0401003, 0.0463116, 0.051881, 0.0628852, 0.0736276, 0.101234, 0.131649, 0.206694, 0.283916, 0.460825, 0.637596", \
          "0.040565, 0.0443717, 0.052085, 0.059748, 0.066602, 0.0802543, 0.0921858, 0.116558, 0.143097, 0.210913, 0.284472, 0.460846, 0.637591", \
          "0.0492837, 0.0536556, 0.0625049, 0.0713152, 0.079199, 0.0949593, 0.108603, 0.135442, 0.159546, 0.221506, 0.290207, 0.460835, 0.637622", \
          "0.0667862, 0.0722129, 0.0831639, 0.0939998, 0.103682, 0.123119, 0.140039, 0.172943, 0.201063, 0.257376, 0.317355, 0.471469, 0.639236", \
          "0.0825201, 0.0888576, 0.101518, 0.114067, 0.125185, 0.147506, 0.166939, 0.204925, 0.237326, 0.299808, 0.355279, 0.496242, 0.652747", \
          "0.114836, 0.122721, 0.138574, 0.15424, 0.168055, 0.19568, 0.219581, 0.266283, 0.30639, 0.383556, 0.448603, 0.578298, 0.71512", \
          "0.144726, 0.153749, 0.172218, 0.190343, 0.206414, 0.238409, 0.265993, 0.319728, 0.365705, 0.454673, 0.529804, 0.673848, 0.80133" \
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
          index_2 ("0.0005, 0.001145, 0.002624, 0.004317, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0128678, 0.0141274, 0.016926, 0.0200446, 0.0231152, 0.0300615, 0.0369417, 0.0525907, 0.0681959, 0.103826, 0.13944, 0.220999, 0.302412", \
          "0.0151364, 0.016413, 0.0192456, 0.022394, 0.0254838, 0.0324627, 0.0393628, 0.0550295, 0.070655, 0.10631, 0.141914, 0.22349, 0.304893", \
          "0.0206867, 0.021984, 0.0247923, 0.0279491, 0.0310544, 0.0380608, 0.0449839, 0.0606879, 0.0763306, 0.112014, 0.147651, 0.22922, 0.310667", \
          "0.029132, 0.0312354, 0.0355213, 0.0397782, 0.0435523, 0.0509827, 0.0579215, 0.0736306, 0.0892916, 0.124989, 0.160625, 0.242228, 0.323682", \
          "0.0400484, 0.0432305, 0.0497942, 0.0563891, 0.0622828, 0.0739835, 0.0839454, 0.102888, 0.118861, 0.154545, 0.190188, 0.27175, 0.353148", \
          "0.0477209, 0.0517402, 0.0600598, 0.0684871, 0.0760631, 0.09122, 0.104256, 0.129095, 0.149657, 0.188044, 0.223678, 0.305169, 0.386608", \
          "0.0532527, 0.0579254, 0.0676364, 0.0774862, 0.0863778, 0.104253, 0.11972, 0.149407, 0.174079, 0.219841, 0.257221, 0.338759, 0.420104", \
          "0.0618787, 0.0677047, 0.0798181, 0.0921775, 0.10339, 0.126017, 0.145756, 0.18401, 0.21614, 0.276186, 0.32497, 0.414611, 0.496015", \
          "0.06761, 0.0743375, 0.0883438, 0.102672, 0.115694, 0.142046, 0.165089, 0.21004, 0.248061, 0.319647, 0.378185, 0.485437, 0.571855", \
          "0.0752738, 0.0835615, 0.100959, 0.118716, 0.134943, 0.167851, 0.196692, 0.253331, 0.301595, 0.39352, 0.469583, 0.610188, 0.723325", \
          "0.078986, 0.088504, 0.108568, 0.129044, 0.147748, 0.185804, 0.219277, 0.285049, 0.341332, 0.449104, 0.538912, 0.706464, 0.842119" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.004317, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0106404, 0.0122877, 0.0160865, 0.0204497, 0.0247941, 0.0347648, 0.0447504, 0.0675609, 0.0903481, 0.14259, 0.194772, 0.314404, 0.433854", \
          "0.0106168, 0.0122808, 0.0160992, 0.02045, 0.0248055, 0.0347792, 0.0447337, 0.0675404, 0.0903664, 0.142552, 0.194792, 0.31435, 0.433746", \
          "0.0125291, 0.0138365, 0.0170408, 0.020938, 0.0250075, 0.034799, 0.0447609, 0.0675437, 0.0903864, 0.142597, 0.194827, 0.314405, 0.433912", \
          "0.0199373, 0.0214464, 0.0245201, 0.0274688, 0.0305604, 0.0383779, 0.0468722, 0.0679605, 0.090395, 0.142595, 0.194818, 0.314396, 0.433922", \
          "0.0320946, 0.0344305, 0.0391478, 0.0437935, 0.0478946, 0.0560018, 0.0629501, 0.0793169, 0.0977531, 0.144473, 0.194882, 0.314326, 0.433857", \
          "0.0427698, 0.0458373, 0.0519942, 0.0580401, 0.0633811, 0.0738546, 0.0827912, 0.0999415, 0.115457, 0.155896, 0.201162, 0.314694, 0.433919", \
          "0.0518994, 0.0555484, 0.0629105, 0.0701441, 0.0765098, 0.0890488, 0.0996653, 0.119887, 0.136777, 0.17308, 0.214109, 0.319717, 0.434352", \
          "0.0695997, 0.0743566, 0.0839107, 0.0933275, 0.101607, 0.117921, 0.131776, 0.15805, 0.17978, 0.220447, 0.255869, 0.347118, 0.4498", \
          "0.0850783, 0.0907129, 0.102068, 0.113243, 0.12311, 0.142504, 0.159034, 0.190359, 0.216254, 0.264558, 0.304189, 0.386974, 0.480122", \
          "0.115933, 0.123255, 0.137927, 0.152329, 0.165032, 0.190083, 0.21138, 0.252003, 0.285719, 0.348461, 0.399582, 0.494243, 0.575015", \
          "0.143816, 0.152384, 0.169811, 0.186809, 0.201957, 0.231596, 0.256804, 0.304853, 0.344854, 0.419589, 0.480576, 0.592887, 0.684321" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.004317, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0194464, 0.0214008, 0.0257453, 0.0306049, 0.0354076, 0.0463238, 0.0571855, 0.0819663, 0.106737, 0.163403, 0.220064, 0.349893, 0.479555", \
          "0.0215648, 0.023548, 0.0279652, 0.0328982, 0.0377602, 0.048763, 0.0596759, 0.0845267, 0.109329, 0.166028, 0.222716, 0.352551, 0.482247", \
          "0.0263613, 0.0283147, 0.0327192, 0.0376781, 0.042582, 0.0536755, 0.0646563, 0.089614, 0.114481, 0.171244, 0.227974, 0.357858, 0.487561", \
          "0.03456, 0.0370433, 0.0422758, 0.0477554, 0.0527173, 0.0638254, 0.0748614, 0.0999297, 0.124884, 0.181771, 0.238559, 0.368519, 0.498255", \
          "0.0454799, 0.0491118, 0.0565278, 0.0639984, 0.0707616, 0.0846329, 0.0971174, 0.122905, 0.147933, 0.204981, 0.261873, 0.391965, 0.521772", \
          "0.0533964, 0.0580887, 0.0675814, 0.0770183, 0.0854562, 0.102427, 0.117333, 0.147265, 0.174009, 0.231211, 0.288175, 0.4184, 0.548249", \
          "0.0596284, 0.0651508, 0.0763156, 0.0873802, 0.0972317, 0.116913, 0.134025, 0.167833, 0.19747, 0.25754, 0.314532, 0.444805, 0.574727", \
          "0.0715654, 0.0784317, 0.0923827, 0.106252, 0.118612, 0.143241, 0.164515, 0.206005, 0.241659, 0.311876, 0.373749, 0.504708, 0.634627", \
          "0.0819238, 0.0898208, 0.105875, 0.12189, 0.136181, 0.164729, 0.189373, 0.237285, 0.278154, 0.357611, 0.426373, 0.564727, 0.694745", \
          "0.10131, 0.111074, 0.130995, 0.150875, 0.168664, 0.204183, 0.234895, 0.294531, 0.345164, 0.442522, 0.525284, 0.68727, 0.829074", \
          "0.117334, 0.128582, 0.151574, 0.174587, 0.19518, 0.236376, 0.272019, 0.341188, 0.399871, 0.512226, 0.607067, 0.790433, 0.94814" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.004317, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1189, 0.1655");
          values ( \
          "0.0116815, 0.0141404, 0.0197628, 0.026198, 0.0326236, 0.0473505, 0.0620735, 0.0957493, 0.129476, 0.206666, 0.283892, 0.460775, 0.637568", \
          "0.0116846, 0.0141327, 0.0197647, 0.0262022, 0.0326238, 0.0473576, 0.0620778, 0.0957535, 0.129482, 0.206641, 0.283866, 0.460821, 0.637449", \
          "0.0118694, 0.0142268, 0.01979, 0.0262083, 0.032634, 0.0473603, 0.0620735, 0.0957626, 0.129487, 0.206647, 0.283896, 0.460797, 0.637456", \
          "0.0161788, 0.0184146, 0.023049, 0.0285867, 0.0343372, 0.0480491, 0.0622275, 0.0957731, 0.129493, 0.206672, 0.283891, 0.46074, 0.637536", \
          "0.0256484, 0.0282034, 0.0336779, 0.0395653, 0.0451996, 0.057418, 0.0695761, 0.0995338, 0.131178, 0.206668, 0.283905, 0.460833, 0.637499", \
          "0.0359572, 0.0388063, 0.0448938, 0.0513242, 0.0574073, 0.0705046, 0.0829222, 0.11021, 0.139176, 0.21011, 0.284655, 0.460787, 0.637492", \
          "0.0456191, 0.0487236, 0.0553366, 0.0623076, 0.0688388, 0.0827622, 0.0958414, 0.123962, 0.151032, 0.217795, 0.289104, 0.461064, 0.637597", \
          "0.0645922, 0.0683621, 0.0763269, 0.0845745, 0.092175, 0.108075, 0.122652, 0.153262, 0.18185, 0.244006, 0.308957, 0.470113, 0.639833", \
          "0.080561, 0.0850513, 0.0943842, 0.103969, 0.112714, 0.130658, 0.146771, 0.180067, 0.21057, 0.275246, 0.337021, 0.488328, 0.650825", \
          "0.112063, 0.117678, 0.129553, 0.141711, 0.152721, 0.175076, 0.194738, 0.233981, 0.268847, 0.340578, 0.406527, 0.549009, 0.696972", \
          "0.140331, 0.14696, 0.16079, 0.17499, 0.187893, 0.214036, 0.236852, 0.281775, 0.320877, 0.399605, 0.47053, 0.619694, 0.760817" \
          );
        }
      }
    }
  }
}
