/* grazespan_sky130_fd_sc_hd__nand2_1_tt_m40C_1v80: written by `graze liberty sky130 tt_m40C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_m40C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_m40C_1v80") {
    process : 1;
    temperature : -40;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_m40C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__nand2";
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
    pin ("A") {
      direction : input;
      capacitance : 0.00242819;
      rise_capacitance : 0.00242822;
      fall_capacitance : 0.00242816;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00234978;
      rise_capacitance : 0.00236158;
      fall_capacitance : 0.00233798;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0293483, 0.0319121, 0.0344276, 0.0397027, 0.044881, 0.0557922, 0.0665702, 0.0894755, 0.112264, 0.160897, 0.209458, 0.313317, 0.417059, 0.861091", \
          "0.0315036, 0.0341012, 0.0366617, 0.0420345, 0.0473051, 0.0583829, 0.0692842, 0.0923506, 0.115237, 0.163992, 0.212617, 0.316549, 0.420326, 0.864418", \
          "0.0376397, 0.0401867, 0.0427158, 0.0480697, 0.0533613, 0.0645322, 0.0755387, 0.0988097, 0.12184, 0.170791, 0.219527, 0.323592, 0.42744, 0.871646", \
          "0.0533662, 0.0558072, 0.058244, 0.0634508, 0.068638, 0.0796892, 0.0906624, 0.113984, 0.137121, 0.186293, 0.235191, 0.339473, 0.443436, 0.887859", \
          "0.0860696, 0.0895485, 0.0928104, 0.0992312, 0.105059, 0.11611, 0.126889, 0.149972, 0.173004, 0.222167, 0.271153, 0.37565, 0.479787, 0.924568", \
          "0.142952, 0.148552, 0.153781, 0.164007, 0.173204, 0.190495, 0.205503, 0.232927, 0.256379, 0.305134, 0.353938, 0.458322, 0.562497, 1.00761", \
          "0.195924, 0.203473, 0.210524, 0.224252, 0.236566, 0.259611, 0.279495, 0.315512, 0.345881, 0.400103, 0.448641, 0.5527, 0.656718, 1.10176", \
          "0.242829, 0.252074, 0.260695, 0.277488, 0.292519, 0.32059, 0.344746, 0.388324, 0.424861, 0.489629, 0.543564, 0.64754, 0.751371, 1.19613", \
          "0.336623, 0.349133, 0.360791, 0.38351, 0.403842, 0.441721, 0.47425, 0.532649, 0.581326, 0.666921, 0.73747, 0.861193, 0.966133, 1.41002", \
          "0.420654, 0.435928, 0.45015, 0.477915, 0.502794, 0.549159, 0.588905, 0.660222, 0.719504, 0.82334, 0.908493, 1.05673, 1.17844, 1.62459" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0256208, 0.0288783, 0.0321286, 0.0391014, 0.0460697, 0.0609839, 0.0758901, 0.107819, 0.13973, 0.208022, 0.276335, 0.422525, 0.568614, 1.19402", \
          "0.0256236, 0.0288784, 0.0321342, 0.0391021, 0.0460643, 0.0609882, 0.0758888, 0.107814, 0.139733, 0.208029, 0.276336, 0.422517, 0.568611, 1.19404", \
          "0.0256243, 0.0288748, 0.0321361, 0.0390973, 0.0460708, 0.0609893, 0.0758879, 0.107816, 0.139724, 0.208034, 0.276338, 0.422536, 0.568619, 1.19402", \
          "0.0272198, 0.0300317, 0.032939, 0.0393673, 0.0460768, 0.0609854, 0.0758968, 0.107818, 0.139724, 0.20803, 0.27634, 0.422537, 0.568621, 1.19404", \
          "0.039966, 0.0422169, 0.0442067, 0.0488674, 0.0539784, 0.0659471, 0.0788507, 0.108428, 0.139745, 0.208041, 0.276342, 0.422541, 0.5686, 1.19405", \
          "0.0657307, 0.0690017, 0.0720808, 0.0782284, 0.0838964, 0.0949264, 0.104724, 0.127142, 0.152511, 0.212566, 0.277231, 0.42253, 0.568618, 1.19407", \
          "0.0905721, 0.094763, 0.0986951, 0.106406, 0.113484, 0.126973, 0.139027, 0.161877, 0.182629, 0.233585, 0.290927, 0.425317, 0.568642, 1.19401", \
          "0.112746, 0.117761, 0.12248, 0.131664, 0.139997, 0.155814, 0.169711, 0.195788, 0.218707, 0.263919, 0.314918, 0.438574, 0.573558, 1.19409", \
          "0.156853, 0.163622, 0.169917, 0.182112, 0.193086, 0.213609, 0.23147, 0.264227, 0.292427, 0.344315, 0.389678, 0.492736, 0.611104, 1.19465", \
          "0.195636, 0.204001, 0.211758, 0.226762, 0.240098, 0.264985, 0.286415, 0.32531, 0.358312, 0.418309, 0.469888, 0.566745, 0.670847, 1.21115" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0183572, 0.0197503, 0.0211304, 0.0240564, 0.0269617, 0.0331368, 0.0392789, 0.0523918, 0.0654782, 0.0934548, 0.121421, 0.181256, 0.241039, 0.49697", \
          "0.0202901, 0.0217135, 0.0231191, 0.0260939, 0.0290306, 0.0352531, 0.0414261, 0.05458, 0.0676876, 0.095689, 0.123663, 0.183513, 0.243299, 0.499245", \
          "0.0250585, 0.0265, 0.0279254, 0.0309381, 0.0339106, 0.0401964, 0.0464202, 0.0596414, 0.0727894, 0.100833, 0.128834, 0.188705, 0.248508, 0.504467", \
          "0.0342927, 0.036285, 0.038166, 0.0418866, 0.0452844, 0.0517632, 0.0580025, 0.071258, 0.0844314, 0.112544, 0.140588, 0.200506, 0.260325, 0.516319", \
          "0.045953, 0.0490179, 0.0519092, 0.0576121, 0.0628045, 0.0726932, 0.0813875, 0.0974683, 0.111318, 0.139362, 0.167366, 0.227284, 0.287135, 0.54314", \
          "0.0578245, 0.062639, 0.0671662, 0.076069, 0.0841331, 0.0994212, 0.112797, 0.137374, 0.158347, 0.196174, 0.228163, 0.288447, 0.348107, 0.603904", \
          "0.0617329, 0.068137, 0.0741341, 0.0859021, 0.0965377, 0.116615, 0.134106, 0.166081, 0.193261, 0.242029, 0.282972, 0.356055, 0.417764, 0.672898", \
          "0.0605628, 0.0683452, 0.0756326, 0.0899054, 0.102766, 0.126988, 0.148003, 0.186329, 0.218791, 0.276801, 0.325364, 0.411593, 0.483635, 0.742316", \
          "0.0475802, 0.0580907, 0.0678748, 0.0870385, 0.104259, 0.136539, 0.164458, 0.215045, 0.257678, 0.333417, 0.396454, 0.507771, 0.600112, 0.900139", \
          "0.026113, 0.038934, 0.050923, 0.074309, 0.095327, 0.134614, 0.168513, 0.229782, 0.281183, 0.372159, 0.447603, 0.580203, 0.689776, 1.0432" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0145701, 0.0163323, 0.0180866, 0.0218537, 0.025611, 0.0336618, 0.041694, 0.0588975, 0.076102, 0.112905, 0.149702, 0.228467, 0.307127, 0.64407", \
          "0.014575, 0.0163315, 0.0180959, 0.0218585, 0.0256139, 0.0336535, 0.0416918, 0.0588964, 0.0760933, 0.112903, 0.14969, 0.22847, 0.307177, 0.644049", \
          "0.0150149, 0.0166294, 0.0182659, 0.0218478, 0.025602, 0.0336555, 0.0416989, 0.0589082, 0.0761046, 0.112881, 0.14969, 0.22847, 0.307177, 0.644114", \
          "0.020901, 0.0224426, 0.0237491, 0.0264671, 0.0293667, 0.0360349, 0.0431287, 0.0592269, 0.0761052, 0.112913, 0.149691, 0.228457, 0.30718, 0.644084", \
          "0.0324002, 0.0344126, 0.0363033, 0.0401099, 0.0436513, 0.0506159, 0.0569907, 0.0695346, 0.0833483, 0.11571, 0.150409, 0.228499, 0.30715, 0.644086", \
          "0.0537989, 0.0566851, 0.0593902, 0.0647691, 0.0696903, 0.079166, 0.0876478, 0.103664, 0.117941, 0.144972, 0.172536, 0.238814, 0.310905, 0.644194", \
          "0.0743203, 0.0779821, 0.0814293, 0.08822, 0.0944115, 0.10621, 0.116674, 0.136231, 0.153384, 0.185321, 0.213609, 0.270508, 0.333845, 0.645236", \
          "0.0928395, 0.0971741, 0.101256, 0.109257, 0.11651, 0.130306, 0.142463, 0.165088, 0.184753, 0.221058, 0.252747, 0.312155, 0.368687, 0.656877", \
          "0.130482, 0.136176, 0.141485, 0.151839, 0.16113, 0.178764, 0.194186, 0.222633, 0.247166, 0.291994, 0.330511, 0.401418, 0.463226, 0.714993", \
          "0.164479, 0.171387, 0.177797, 0.19023, 0.201402, 0.222338, 0.240549, 0.273961, 0.302563, 0.354662, 0.399097, 0.480188, 0.549945, 0.798902" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0389443, 0.0413711, 0.0437746, 0.0488881, 0.0539619, 0.064756, 0.0754787, 0.0983421, 0.121124, 0.169777, 0.218365, 0.322272, 0.426048, 0.870177", \
          "0.0414898, 0.0439486, 0.046385, 0.0515441, 0.0566602, 0.0675169, 0.0782856, 0.101207, 0.124029, 0.172728, 0.221337, 0.32527, 0.429061, 0.873214", \
          "0.0479547, 0.0504216, 0.0528697, 0.0580689, 0.0632223, 0.0741541, 0.0849871, 0.108011, 0.130896, 0.179683, 0.228342, 0.332337, 0.436156, 0.880363", \
          "0.0637106, 0.0661591, 0.068593, 0.073773, 0.0789171, 0.0898479, 0.100695, 0.123781, 0.146735, 0.195636, 0.244374, 0.348466, 0.45234, 0.896638", \
          "0.099925, 0.102686, 0.105333, 0.110634, 0.115706, 0.126535, 0.137317, 0.160323, 0.183252, 0.232171, 0.280961, 0.385158, 0.489116, 0.933564", \
          "0.166018, 0.170355, 0.174499, 0.182846, 0.190569, 0.205572, 0.218986, 0.244195, 0.266992, 0.315695, 0.364386, 0.468515, 0.572474, 1.01707", \
          "0.227473, 0.233261, 0.238788, 0.249889, 0.260152, 0.279999, 0.297663, 0.330586, 0.359005, 0.410831, 0.459338, 0.563262, 0.667119, 1.11161", \
          "0.281792, 0.288839, 0.295571, 0.30909, 0.321546, 0.345639, 0.36703, 0.406726, 0.440835, 0.502475, 0.554594, 0.658275, 0.762, 1.20627", \
          "0.389969, 0.399474, 0.408529, 0.426723, 0.44351, 0.475877, 0.504559, 0.557594, 0.602899, 0.684138, 0.752161, 0.872802, 0.977, 1.42056", \
          "0.486224, 0.497856, 0.508938, 0.531174, 0.551676, 0.591238, 0.62621, 0.690848, 0.74593, 0.844382, 0.926359, 1.07078, 1.19033, 1.63537" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0335116, 0.0367866, 0.0400639, 0.0470666, 0.0540691, 0.0690419, 0.0839944, 0.116001, 0.147972, 0.216371, 0.284757, 0.431075, 0.577238, 1.20288", \
          "0.0335133, 0.0367917, 0.0400617, 0.0470711, 0.0540688, 0.0690429, 0.0839914, 0.115993, 0.14797, 0.216372, 0.28476, 0.431051, 0.57722, 1.20288", \
          "0.0335155, 0.0367889, 0.0400692, 0.047071, 0.0540715, 0.0690448, 0.0839968, 0.116001, 0.147976, 0.216384, 0.284755, 0.431058, 0.577234, 1.20289", \
          "0.0336864, 0.0368418, 0.0400648, 0.0470762, 0.0540763, 0.0690487, 0.0840006, 0.116005, 0.14798, 0.216375, 0.284766, 0.431074, 0.577241, 1.20285", \
          "0.0422747, 0.0447659, 0.0472896, 0.052938, 0.0587795, 0.0718805, 0.0855395, 0.11616, 0.14799, 0.216395, 0.284771, 0.431084, 0.577231, 1.20288", \
          "0.0679819, 0.0712062, 0.0742372, 0.0803365, 0.0859919, 0.096978, 0.107301, 0.131665, 0.158252, 0.219816, 0.28528, 0.431096, 0.577261, 1.20288", \
          "0.0927288, 0.0967691, 0.100662, 0.108283, 0.115309, 0.128846, 0.140908, 0.163814, 0.185784, 0.238856, 0.297411, 0.433276, 0.577265, 1.20292", \
          "0.114898, 0.119784, 0.124373, 0.133441, 0.14171, 0.15746, 0.17144, 0.197646, 0.220644, 0.26746, 0.319978, 0.445515, 0.581413, 1.20285", \
          "0.159302, 0.165799, 0.171864, 0.183835, 0.194676, 0.215108, 0.232906, 0.265769, 0.294127, 0.346249, 0.391906, 0.497563, 0.61732, 1.20335", \
          "0.198658, 0.206618, 0.214023, 0.228656, 0.241775, 0.266404, 0.287745, 0.326713, 0.35992, 0.420084, 0.471801, 0.569638, 0.675407, 1.21902" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.021437, 0.0228059, 0.0241673, 0.0270691, 0.0299527, 0.0361039, 0.0422329, 0.0553307, 0.0684074, 0.0963761, 0.124335, 0.184166, 0.243944, 0.499872", \
          "0.0237142, 0.025108, 0.0264911, 0.0294249, 0.0323333, 0.0385175, 0.0446645, 0.057792, 0.0708845, 0.098869, 0.126835, 0.186678, 0.246461, 0.5024", \
          "0.0284347, 0.0298508, 0.0312541, 0.0342243, 0.0371656, 0.0434061, 0.0495918, 0.0627659, 0.0758844, 0.103899, 0.131881, 0.19174, 0.251533, 0.507484", \
          "0.0374055, 0.0391069, 0.0407489, 0.0441109, 0.0473197, 0.0537431, 0.0599931, 0.0732674, 0.0864604, 0.114556, 0.142582, 0.202486, 0.262295, 0.518279", \
          "0.0508915, 0.0533605, 0.0557046, 0.0603961, 0.0647321, 0.0731891, 0.0808799, 0.0958961, 0.109799, 0.138152, 0.166337, 0.226428, 0.286321, 0.542432", \
          "0.0672881, 0.0712058, 0.0749073, 0.0822581, 0.0889855, 0.10185, 0.113218, 0.134369, 0.152775, 0.187206, 0.218187, 0.279622, 0.339877, 0.5966", \
          "0.0759547, 0.0812398, 0.086233, 0.0960822, 0.105055, 0.122104, 0.137069, 0.164602, 0.188184, 0.230936, 0.267689, 0.336748, 0.399554, 0.657335", \
          "0.0792113, 0.0857356, 0.0918704, 0.103966, 0.114928, 0.1357, 0.153828, 0.187019, 0.215244, 0.265942, 0.308756, 0.386653, 0.4551, 0.717483", \
          "0.0751829, 0.0842215, 0.0926985, 0.109325, 0.124324, 0.152554, 0.177018, 0.221441, 0.25889, 0.325448, 0.380871, 0.479196, 0.561931, 0.851458", \
          "0.061454, 0.072777, 0.083374, 0.104108, 0.122758, 0.157691, 0.187825, 0.24222, 0.287844, 0.368367, 0.435042, 0.552133, 0.649261, 0.973623" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0145755, 0.0163308, 0.0180922, 0.0218574, 0.0256165, 0.0336621, 0.0416989, 0.0589003, 0.0760835, 0.112898, 0.149703, 0.22847, 0.307177, 0.644137", \
          "0.0145723, 0.0163377, 0.0180972, 0.0218573, 0.0256108, 0.0336632, 0.0416867, 0.0588999, 0.0761032, 0.112903, 0.149705, 0.228459, 0.307177, 0.644029", \
          "0.014701, 0.0164107, 0.0181394, 0.0218774, 0.0256303, 0.0336576, 0.0416888, 0.0589024, 0.0760992, 0.112901, 0.149709, 0.228464, 0.307176, 0.644079", \
          "0.0180296, 0.0195152, 0.0209714, 0.0241847, 0.02752, 0.0348891, 0.0424732, 0.0591045, 0.0761185, 0.112915, 0.149715, 0.228451, 0.307116, 0.644149", \
          "0.0269336, 0.0286204, 0.0302511, 0.0336596, 0.0369466, 0.043813, 0.0505766, 0.0649698, 0.0802538, 0.114625, 0.150236, 0.228492, 0.307168, 0.644153", \
          "0.0447309, 0.0469867, 0.0491558, 0.053511, 0.0576303, 0.0657611, 0.0732688, 0.0882696, 0.102613, 0.132519, 0.163401, 0.234752, 0.309772, 0.64413", \
          "0.0621431, 0.0649499, 0.0676063, 0.0729823, 0.0779653, 0.0877283, 0.0965779, 0.113619, 0.129192, 0.160189, 0.190066, 0.254338, 0.323418, 0.645348", \
          "0.0781568, 0.0814042, 0.0844928, 0.0906901, 0.0964331, 0.107607, 0.11769, 0.136825, 0.153999, 0.187144, 0.217959, 0.281463, 0.345357, 0.652537", \
          "0.111615, 0.115682, 0.119509, 0.127226, 0.134362, 0.148192, 0.160637, 0.184004, 0.204608, 0.243221, 0.277621, 0.344948, 0.408605, 0.687967", \
          "0.143012, 0.14769, 0.152097, 0.161043, 0.169331, 0.185345, 0.199713, 0.226698, 0.250206, 0.294096, 0.332494, 0.405232, 0.471852, 0.741957" \
          );
        }
      }
    }
  }
}
