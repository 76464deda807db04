/* grazespan_sky130_fd_sc_hd__nand2_1_tt_027C_1v62: written by `graze liberty sky130 tt_027C_1v62 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_027C_1v62") {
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
  nom_voltage : 1.62;
  operating_conditions ("tt_027C_1v62") {
    process : 1;
    temperature : 27;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_027C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.04804, 0.1028");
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
      capacitance : 0.00242974;
      rise_capacitance : 0.00243019;
      fall_capacitance : 0.0024293;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0023541;
      rise_capacitance : 0.00237098;
      fall_capacitance : 0.00233723;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0331601, 0.0359652, 0.0387245, 0.0445252, 0.050239, 0.0623204, 0.0742855, 0.0997537, 0.125121, 0.1793, 0.233417, 0.464834, 0.95986", \
          "0.0354145, 0.0382886, 0.0411126, 0.0470399, 0.0528584, 0.0651005, 0.0771716, 0.102782, 0.128234, 0.182504, 0.236677, 0.468166, 0.963244", \
          "0.0414481, 0.0443104, 0.0471421, 0.0531181, 0.0590035, 0.0713925, 0.0835951, 0.109417, 0.134999, 0.189439, 0.243701, 0.475361, 0.970508", \
          "0.0568698, 0.0596333, 0.0623887, 0.0682563, 0.07409, 0.0864697, 0.0987217, 0.124683, 0.150406, 0.205085, 0.259501, 0.491451, 0.986761", \
          "0.0904531, 0.0941395, 0.0975937, 0.104368, 0.110401, 0.122513, 0.134614, 0.16046, 0.18619, 0.240987, 0.295546, 0.527896, 1.02351", \
          "0.147273, 0.153347, 0.159015, 0.17007, 0.179987, 0.198536, 0.214551, 0.243581, 0.269079, 0.323592, 0.378074, 0.610565, 1.10653", \
          "0.242415, 0.252618, 0.262129, 0.280632, 0.297171, 0.327953, 0.354318, 0.401614, 0.440994, 0.510145, 0.567242, 0.798955, 1.29483", \
          "0.327854, 0.34177, 0.354721, 0.379963, 0.402519, 0.444471, 0.480363, 0.544516, 0.597683, 0.690425, 0.766183, 1.01309, 1.50826", \
          "0.402112, 0.419106, 0.434965, 0.465918, 0.493631, 0.545234, 0.589391, 0.668245, 0.733492, 0.846967, 0.939259, 1.22759, 1.72235" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.029247, 0.032894, 0.0365393, 0.044347, 0.0521513, 0.0688565, 0.0855553, 0.121307, 0.157056, 0.233556, 0.310053, 0.637415, 1.33791", \
          "0.0292498, 0.032897, 0.0365437, 0.0443448, 0.0521526, 0.0688589, 0.0855534, 0.121314, 0.15705, 0.233554, 0.310059, 0.63742, 1.33791", \
          "0.0292529, 0.0328964, 0.0365447, 0.0443496, 0.0521484, 0.0688609, 0.0855578, 0.121315, 0.157059, 0.233554, 0.310047, 0.637428, 1.33791", \
          "0.0301316, 0.0334171, 0.036785, 0.0443533, 0.0521575, 0.0688667, 0.0855613, 0.12131, 0.157062, 0.233552, 0.310064, 0.637411, 1.3379", \
          "0.0429352, 0.045082, 0.0474092, 0.0528576, 0.0587912, 0.0726063, 0.0874658, 0.121405, 0.157058, 0.233564, 0.310068, 0.637434, 1.3379", \
          "0.0724015, 0.0758138, 0.0790404, 0.0854199, 0.0912556, 0.102564, 0.112842, 0.138601, 0.167695, 0.236398, 0.310217, 0.637448, 1.33792", \
          "0.126067, 0.131434, 0.136459, 0.146217, 0.155027, 0.171627, 0.186183, 0.213175, 0.236674, 0.286406, 0.34468, 0.639717, 1.33795", \
          "0.176362, 0.183731, 0.190573, 0.203779, 0.215545, 0.237467, 0.25639, 0.290733, 0.320158, 0.373676, 0.420965, 0.673331, 1.33798", \
          "0.220361, 0.229583, 0.238102, 0.254537, 0.26908, 0.296046, 0.318969, 0.360278, 0.395002, 0.457391, 0.510535, 0.732234, 1.3482" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0247318, 0.0266159, 0.0284844, 0.0324517, 0.0363918, 0.0447736, 0.0531146, 0.0709269, 0.0887033, 0.126711, 0.164701, 0.327217, 0.674946", \
          "0.0266638, 0.0285912, 0.0304952, 0.0345194, 0.0385013, 0.0469454, 0.0553252, 0.0731841, 0.0909842, 0.129021, 0.167025, 0.329563, 0.6773", \
          "0.0315253, 0.0334869, 0.0354261, 0.0395195, 0.0435566, 0.0520862, 0.060527, 0.0784767, 0.0963282, 0.134424, 0.172455, 0.33504, 0.682795", \
          "0.0429692, 0.0452143, 0.0473369, 0.0514643, 0.0555245, 0.0641254, 0.0726276, 0.0906648, 0.108569, 0.146737, 0.184831, 0.347496, 0.695299", \
          "0.0601667, 0.0636346, 0.0669014, 0.073355, 0.0792354, 0.0904329, 0.100294, 0.118804, 0.136735, 0.174959, 0.213065, 0.375779, 0.723641", \
          "0.082027, 0.087503, 0.0926483, 0.102775, 0.111959, 0.12935, 0.144561, 0.172507, 0.196357, 0.239458, 0.277565, 0.440114, 0.787773", \
          "0.103217, 0.112103, 0.120418, 0.136713, 0.15142, 0.179112, 0.203146, 0.246917, 0.283959, 0.350099, 0.405421, 0.58691, 0.933813", \
          "0.108503, 0.120459, 0.131623, 0.153505, 0.173199, 0.210175, 0.242163, 0.300139, 0.348926, 0.435506, 0.507464, 0.739708, 1.09972", \
          "0.104093, 0.118666, 0.132283, 0.15895, 0.182953, 0.227964, 0.266824, 0.337097, 0.396041, 0.500255, 0.586492, 0.86294, 1.26664" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0202923, 0.0227072, 0.0251184, 0.0302754, 0.0354293, 0.0464594, 0.0574728, 0.081066, 0.10464, 0.155102, 0.205555, 0.421452, 0.883434", \
          "0.0202895, 0.0227066, 0.0251193, 0.0302713, 0.035424, 0.0464587, 0.0574779, 0.0810607, 0.104634, 0.155103, 0.205546, 0.421447, 0.883443", \
          "0.0202707, 0.0226918, 0.025112, 0.0302758, 0.0354323, 0.0464588, 0.0574761, 0.0810598, 0.104646, 0.155099, 0.205549, 0.421427, 0.883437", \
          "0.0242213, 0.026091, 0.0280072, 0.0323274, 0.0368414, 0.0469762, 0.0575603, 0.0810633, 0.104652, 0.15509, 0.205546, 0.42143, 0.883442", \
          "0.0371652, 0.0395146, 0.0417624, 0.0463125, 0.0505751, 0.0586149, 0.0668477, 0.0862773, 0.107301, 0.155323, 0.205572, 0.421437, 0.883438", \
          "0.0613494, 0.0645955, 0.0677017, 0.0738225, 0.079485, 0.0904469, 0.100316, 0.119326, 0.136304, 0.174371, 0.216797, 0.421482, 0.8834", \
          "0.106045, 0.110979, 0.115604, 0.124686, 0.132906, 0.148551, 0.162377, 0.188224, 0.210874, 0.25332, 0.290961, 0.455591, 0.884318", \
          "0.148909, 0.155418, 0.16149, 0.173342, 0.184008, 0.204056, 0.22156, 0.253855, 0.281763, 0.333127, 0.377749, 0.53667, 0.914919", \
          "0.187407, 0.195341, 0.202699, 0.217025, 0.229842, 0.253833, 0.27459, 0.312606, 0.345109, 0.404372, 0.455274, 0.631541, 0.975077" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0433072, 0.0460151, 0.0487008, 0.0544053, 0.0600697, 0.072116, 0.0840825, 0.109592, 0.135005, 0.189272, 0.243458, 0.47504, 0.970227", \
          "0.0458927, 0.0486291, 0.0513394, 0.0570904, 0.0627891, 0.0748844, 0.0868867, 0.112442, 0.137882, 0.192184, 0.246386, 0.477993, 0.973199", \
          "0.0523474, 0.0551028, 0.057838, 0.0636364, 0.0693772, 0.0815514, 0.0936161, 0.119264, 0.144767, 0.199139, 0.253381, 0.48506, 0.980297", \
          "0.0679119, 0.0706657, 0.0734044, 0.0792161, 0.0849797, 0.0972046, 0.109315, 0.135051, 0.160629, 0.215119, 0.269434, 0.501248, 0.996562", \
          "0.104394, 0.107321, 0.110076, 0.115794, 0.1215, 0.133654, 0.145732, 0.171461, 0.197056, 0.251615, 0.306005, 0.537994, 1.03345", \
          "0.171343, 0.176057, 0.180556, 0.189582, 0.197905, 0.213992, 0.22828, 0.255008, 0.280469, 0.334885, 0.389225, 0.621257, 1.11682", \
          "0.284136, 0.291963, 0.299442, 0.314328, 0.328073, 0.354482, 0.37781, 0.420868, 0.457558, 0.523296, 0.578893, 0.810358, 1.30573", \
          "0.385588, 0.396224, 0.40637, 0.426683, 0.445331, 0.481223, 0.512866, 0.571082, 0.620502, 0.708477, 0.781408, 1.02482, 1.5196", \
          "0.473434, 0.486483, 0.498952, 0.523861, 0.546803, 0.590849, 0.629739, 0.701206, 0.761808, 0.869274, 0.958064, 1.23978, 1.73396" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0377282, 0.0414032, 0.0450734, 0.0529228, 0.0607655, 0.0775429, 0.0942955, 0.130148, 0.165974, 0.242607, 0.319201, 0.646804, 1.34761", \
          "0.0377319, 0.0414022, 0.0450729, 0.0529234, 0.0607641, 0.0775429, 0.0942962, 0.130153, 0.165977, 0.242608, 0.319202, 0.646815, 1.3476", \
          "0.0377338, 0.041404, 0.0450771, 0.0529228, 0.0607638, 0.0775428, 0.0942965, 0.130152, 0.165976, 0.242601, 0.319206, 0.646804, 1.34762", \
          "0.0377169, 0.041396, 0.0450781, 0.0529292, 0.0607699, 0.077548, 0.0942976, 0.130151, 0.16597, 0.242604, 0.3192, 0.646812, 1.34761", \
          "0.0453157, 0.0481798, 0.0511189, 0.0576108, 0.0643519, 0.0794036, 0.0950723, 0.130156, 0.165981, 0.242618, 0.319198, 0.646833, 1.34761", \
          "0.0738687, 0.0772728, 0.0804538, 0.0868565, 0.092735, 0.104028, 0.115848, 0.143784, 0.174229, 0.24455, 0.319219, 0.646813, 1.34764", \
          "0.127008, 0.132248, 0.137192, 0.146882, 0.155687, 0.172404, 0.187066, 0.214314, 0.237905, 0.290456, 0.350466, 0.64869, 1.34763", \
          "0.177481, 0.184567, 0.19118, 0.204187, 0.21587, 0.237755, 0.256773, 0.291423, 0.321049, 0.374947, 0.42344, 0.680467, 1.3477", \
          "0.222105, 0.230899, 0.239064, 0.255058, 0.269423, 0.296062, 0.319087, 0.360563, 0.395571, 0.458458, 0.511847, 0.737656, 1.35718" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0287362, 0.0305943, 0.0324407, 0.0363762, 0.0402921, 0.0486451, 0.0569685, 0.07476, 0.0925248, 0.130523, 0.168506, 0.331014, 0.678729", \
          "0.0311795, 0.0330656, 0.0349397, 0.0389127, 0.0428623, 0.0512536, 0.0596048, 0.0774316, 0.0952161, 0.133233, 0.171228, 0.333754, 0.681482", \
          "0.0364476, 0.0383696, 0.0402724, 0.044304, 0.0482905, 0.0567499, 0.0651478, 0.0830365, 0.100855, 0.138909, 0.176927, 0.339485, 0.687224", \
          "0.0472792, 0.0493325, 0.0512978, 0.0553946, 0.0594343, 0.0679835, 0.0764476, 0.0944302, 0.112313, 0.150465, 0.188528, 0.351161, 0.698944", \
          "0.0657361, 0.0684887, 0.0711278, 0.0764686, 0.0814915, 0.0915142, 0.100859, 0.119442, 0.137461, 0.175786, 0.213981, 0.376873, 0.724774", \
          "0.0928458, 0.0971599, 0.10125, 0.109377, 0.116829, 0.131169, 0.143947, 0.16817, 0.189859, 0.231876, 0.270721, 0.43423, 0.782656", \
          "0.124889, 0.132147, 0.138984, 0.15247, 0.164695, 0.187872, 0.208106, 0.245192, 0.276835, 0.334251, 0.383848, 0.562461, 0.912207", \
          "0.140393, 0.150523, 0.160039, 0.178701, 0.195549, 0.227251, 0.254716, 0.304548, 0.346506, 0.421183, 0.483678, 0.694429, 1.05748", \
          "0.144487, 0.157221, 0.169154, 0.192532, 0.213572, 0.252976, 0.286947, 0.348243, 0.399505, 0.489954, 0.564811, 0.808626, 1.20123" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0202979, 0.0227086, 0.0251172, 0.0302705, 0.0354248, 0.0464519, 0.0574773, 0.0810683, 0.104642, 0.155097, 0.205552, 0.421452, 0.883367", \
          "0.0202978, 0.0227079, 0.025118, 0.0302709, 0.0354312, 0.0464566, 0.0574783, 0.0810588, 0.104642, 0.155088, 0.205538, 0.421411, 0.883434", \
          "0.0203082, 0.0227114, 0.0251179, 0.0302802, 0.0354335, 0.0464635, 0.0574818, 0.0810715, 0.104649, 0.155105, 0.20556, 0.42144, 0.883371", \
          "0.0219809, 0.0241596, 0.0263727, 0.0311737, 0.0360505, 0.0466795, 0.0575164, 0.0810715, 0.104647, 0.155106, 0.205544, 0.421458, 0.88337", \
          "0.0303285, 0.0325284, 0.0347034, 0.0392567, 0.0437154, 0.0529675, 0.0625249, 0.0839922, 0.106258, 0.155314, 0.205557, 0.421446, 0.883427", \
          "0.0488894, 0.0515895, 0.0541879, 0.0594474, 0.0644608, 0.074611, 0.0842626, 0.104178, 0.123539, 0.166565, 0.212465, 0.421592, 0.883421", \
          "0.0859467, 0.0897033, 0.09328, 0.100442, 0.107065, 0.12001, 0.131757, 0.154701, 0.175802, 0.218346, 0.259361, 0.442888, 0.884735", \
          "0.123688, 0.128384, 0.132859, 0.141737, 0.149882, 0.165695, 0.17992, 0.206873, 0.230934, 0.277396, 0.320439, 0.494664, 0.904454", \
          "0.15917, 0.164686, 0.16989, 0.180233, 0.189695, 0.208036, 0.224365, 0.255031, 0.282061, 0.333131, 0.379212, 0.557797, 0.941764" \
          );
        }
      }
    }
  }
}
