/* grazespan_sky130_fd_sc_hd__nand2_1_tt_m55C_1v80: written by `graze liberty sky130 tt_m55C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_m55C_1v80") {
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
      capacitance : 0.00241596;
      rise_capacitance : 0.00241594;
      fall_capacitance : 0.00241598;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00233579;
      rise_capacitance : 0.00234692;
      fall_capacitance : 0.00232466;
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
          "0.0299288, 0.0325576, 0.0351395, 0.0405515, 0.0458642, 0.0570621, 0.0681211, 0.0916212, 0.114998, 0.164888, 0.214705, 0.321247, 0.427668, 0.883166", \
          "0.0321199, 0.0347824, 0.0374034, 0.0429131, 0.0483198, 0.0596824, 0.0708658, 0.0945367, 0.118015, 0.168033, 0.217913, 0.324532, 0.43099, 0.886543", \
          "0.0383919, 0.0409998, 0.0435873, 0.0490688, 0.0544917, 0.0659417, 0.0772308, 0.101103, 0.124734, 0.174953, 0.224954, 0.331712, 0.438241, 0.893906", \
          "0.0544456, 0.0569494, 0.0594467, 0.0647799, 0.0700947, 0.0814156, 0.0926604, 0.116576, 0.140306, 0.190745, 0.240909, 0.347892, 0.45455, 0.910449", \
          "0.0886142, 0.0920635, 0.0952982, 0.101671, 0.107456, 0.118579, 0.129634, 0.1533, 0.176916, 0.227334, 0.277584, 0.384772, 0.491608, 0.947875", \
          "0.149141, 0.154687, 0.159866, 0.16999, 0.179101, 0.196228, 0.211115, 0.238344, 0.261968, 0.311981, 0.36203, 0.4691, 0.575964, 1.03256", \
          "0.20633, 0.213812, 0.220798, 0.234397, 0.246593, 0.269398, 0.289095, 0.324794, 0.354933, 0.408844, 0.458628, 0.565369, 0.672087, 1.1286", \
          "0.257454, 0.266639, 0.275196, 0.291841, 0.306732, 0.334527, 0.358444, 0.4016, 0.437818, 0.50209, 0.555692, 0.662107, 0.76863, 1.22486", \
          "0.360568, 0.37308, 0.384729, 0.407347, 0.427554, 0.465147, 0.497374, 0.555208, 0.603424, 0.688231, 0.758196, 0.881086, 0.987648, 1.44304", \
          "0.453536, 0.468914, 0.483239, 0.511076, 0.535903, 0.582048, 0.621547, 0.692231, 0.750945, 0.853784, 0.93814, 1.08521, 1.20611, 1.66191" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0261202, 0.029454, 0.0327838, 0.0399164, 0.0470444, 0.062315, 0.0775694, 0.110242, 0.142902, 0.212801, 0.282703, 0.432332, 0.581842, 1.22188", \
          "0.0261219, 0.0294543, 0.0327862, 0.0399144, 0.0470462, 0.0623157, 0.0775636, 0.110244, 0.142903, 0.212798, 0.282709, 0.432333, 0.581844, 1.22191", \
          "0.026125, 0.0294496, 0.0327824, 0.0399155, 0.0470463, 0.0623172, 0.077568, 0.110239, 0.142898, 0.212802, 0.28271, 0.432323, 0.581814, 1.2219", \
          "0.0274029, 0.0303443, 0.0333515, 0.0400291, 0.0470545, 0.062319, 0.0775706, 0.110241, 0.14291, 0.212809, 0.282713, 0.432334, 0.581841, 1.22189", \
          "0.0394623, 0.0415465, 0.0436711, 0.048611, 0.0539826, 0.0665118, 0.0799349, 0.11059, 0.142905, 0.212805, 0.282716, 0.432321, 0.581834, 1.22191", \
          "0.0647515, 0.0680023, 0.0710882, 0.0772207, 0.0828785, 0.0939252, 0.103784, 0.127388, 0.153905, 0.216274, 0.283127, 0.432354, 0.581825, 1.22194", \
          "0.0893273, 0.0934597, 0.097332, 0.104991, 0.111997, 0.125435, 0.137464, 0.160301, 0.181776, 0.235146, 0.294827, 0.434095, 0.581862, 1.22196", \
          "0.111432, 0.116355, 0.120936, 0.130006, 0.138213, 0.153838, 0.167702, 0.193645, 0.21653, 0.263231, 0.316647, 0.445371, 0.5851, 1.22193", \
          "0.156058, 0.162544, 0.168587, 0.18045, 0.191102, 0.21119, 0.228714, 0.261094, 0.289109, 0.340938, 0.386533, 0.494589, 0.618017, 1.222", \
          "0.196025, 0.203907, 0.211301, 0.22564, 0.23849, 0.262561, 0.283445, 0.321628, 0.354251, 0.413772, 0.465139, 0.563645, 0.672825, 1.23434" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.017747, 0.0190902, 0.0204226, 0.0232481, 0.0260514, 0.0320169, 0.037951, 0.0506229, 0.0632666, 0.0903042, 0.117328, 0.175154, 0.232922, 0.480258", \
          "0.0197353, 0.021109, 0.0224643, 0.0253328, 0.028168, 0.0341756, 0.0401381, 0.0528445, 0.0655102, 0.0925689, 0.119601, 0.177439, 0.235214, 0.482555", \
          "0.0245989, 0.0259871, 0.0273614, 0.0302663, 0.0331344, 0.0392041, 0.0452094, 0.0579805, 0.0706814, 0.0977804, 0.124833, 0.182694, 0.240484, 0.487843", \
          "0.0338613, 0.035813, 0.0376528, 0.0412902, 0.0446102, 0.0509331, 0.0569504, 0.0697449, 0.0824725, 0.109635, 0.136725, 0.19462, 0.252425, 0.499812", \
          "0.0457571, 0.0487583, 0.0515829, 0.057162, 0.0622368, 0.0719059, 0.0804013, 0.0961308, 0.109672, 0.13675, 0.163798, 0.221693, 0.279522, 0.526927", \
          "0.0584859, 0.063198, 0.0676214, 0.0763301, 0.0842176, 0.099159, 0.11223, 0.136255, 0.156757, 0.193748, 0.225024, 0.283505, 0.341131, 0.588325", \
          "0.0635541, 0.0698258, 0.0756982, 0.0872198, 0.0976278, 0.11725, 0.134337, 0.165594, 0.192157, 0.239814, 0.279865, 0.351322, 0.411516, 0.657982", \
          "0.063583, 0.0712344, 0.0783864, 0.0923804, 0.104968, 0.128655, 0.149222, 0.186667, 0.218381, 0.275083, 0.32256, 0.406879, 0.477332, 0.728096", \
          "0.0532295, 0.0636247, 0.0733095, 0.0921835, 0.109131, 0.140788, 0.168134, 0.217642, 0.259292, 0.333309, 0.394918, 0.503708, 0.594004, 0.887426", \
          "0.034119, 0.046934, 0.058857, 0.082064, 0.102856, 0.141552, 0.174862, 0.234852, 0.28515, 0.37408, 0.447802, 0.577377, 0.684515, 1.03014" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0139739, 0.0156679, 0.0173628, 0.0209851, 0.024601, 0.0323488, 0.0400903, 0.0566487, 0.0731954, 0.108626, 0.144084, 0.219886, 0.295705, 0.620114", \
          "0.013974, 0.0156691, 0.0173612, 0.0209828, 0.0246047, 0.0323537, 0.0400901, 0.0566555, 0.0732047, 0.108642, 0.144073, 0.219919, 0.295709, 0.620114", \
          "0.0144776, 0.0160159, 0.0175775, 0.021018, 0.0245982, 0.0323526, 0.0400819, 0.0566579, 0.0732107, 0.10864, 0.14407, 0.219878, 0.29565, 0.620163", \
          "0.0203019, 0.0217961, 0.0231428, 0.0257284, 0.028499, 0.0348525, 0.0416366, 0.0570513, 0.0732041, 0.108664, 0.144063, 0.219926, 0.295654, 0.620087", \
          "0.0315614, 0.0335255, 0.0353727, 0.0390902, 0.0425433, 0.0493097, 0.0555038, 0.0675715, 0.0807401, 0.111707, 0.144967, 0.219932, 0.295736, 0.620169", \
          "0.0524265, 0.0552445, 0.0579093, 0.0631759, 0.0679834, 0.077253, 0.0855404, 0.101168, 0.115029, 0.141288, 0.167519, 0.230872, 0.299869, 0.620216", \
          "0.0725173, 0.0761033, 0.0794399, 0.0860738, 0.0921112, 0.103663, 0.113875, 0.133016, 0.149744, 0.180895, 0.208326, 0.26293, 0.323345, 0.621587", \
          "0.0908187, 0.0950048, 0.0989607, 0.106697, 0.11375, 0.127214, 0.139072, 0.161187, 0.180415, 0.215913, 0.246714, 0.304496, 0.358571, 0.634105", \
          "0.128472, 0.133895, 0.138958, 0.148873, 0.157829, 0.174834, 0.189788, 0.217485, 0.241419, 0.285182, 0.322806, 0.39194, 0.452091, 0.69328", \
          "0.162984, 0.169509, 0.175565, 0.187344, 0.197968, 0.217992, 0.235513, 0.267862, 0.295698, 0.346458, 0.389896, 0.469058, 0.537145, 0.777681" \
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
          "0.0397725, 0.0422569, 0.0447238, 0.049963, 0.0551683, 0.0662358, 0.0772346, 0.100684, 0.124051, 0.17396, 0.223801, 0.330393, 0.436848, 0.892442", \
          "0.0423664, 0.0448873, 0.0473834, 0.0526694, 0.0579139, 0.0690501, 0.0800927, 0.10361, 0.127016, 0.176968, 0.226836, 0.333456, 0.439924, 0.895539", \
          "0.0489684, 0.0514922, 0.0540009, 0.0593296, 0.0646106, 0.0758203, 0.0869272, 0.110545, 0.134019, 0.184065, 0.233983, 0.340666, 0.447165, 0.902839", \
          "0.0650633, 0.0675687, 0.0700593, 0.0753622, 0.0806335, 0.0918334, 0.102955, 0.126629, 0.150171, 0.200333, 0.250328, 0.357113, 0.463677, 0.919453", \
          "0.102323, 0.105073, 0.107698, 0.112966, 0.118169, 0.12927, 0.140324, 0.163913, 0.187424, 0.237602, 0.287646, 0.394535, 0.501181, 0.957124", \
          "0.1719, 0.176199, 0.180312, 0.188575, 0.196251, 0.211134, 0.224454, 0.249494, 0.272843, 0.322804, 0.37275, 0.479568, 0.586213, 1.0423", \
          "0.237473, 0.243208, 0.248688, 0.259698, 0.269852, 0.289518, 0.307028, 0.339694, 0.367923, 0.419833, 0.469597, 0.576207, 0.682753, 1.13874", \
          "0.295968, 0.302958, 0.309649, 0.323022, 0.335374, 0.359247, 0.380412, 0.419762, 0.453602, 0.514806, 0.56676, 0.673123, 0.779531, 1.23529", \
          "0.413565, 0.423009, 0.432036, 0.450103, 0.46678, 0.49887, 0.527277, 0.579821, 0.624689, 0.70524, 0.77273, 0.892594, 0.998792, 1.45387", \
          "0.519122, 0.530736, 0.541807, 0.563952, 0.584381, 0.62367, 0.65842, 0.722481, 0.777026, 0.874544, 0.955822, 1.09911, 1.21791, 1.67295" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0340694, 0.0374257, 0.0407731, 0.0479415, 0.0551089, 0.0704332, 0.0857359, 0.118489, 0.151211, 0.221214, 0.291206, 0.440947, 0.590527, 1.23081", \
          "0.034068, 0.0374226, 0.0407781, 0.0479441, 0.0551088, 0.0704331, 0.0857305, 0.118488, 0.151218, 0.221218, 0.291203, 0.440949, 0.590526, 1.2308", \
          "0.0340748, 0.0374295, 0.040781, 0.0479455, 0.0551069, 0.0704356, 0.0857385, 0.118492, 0.151218, 0.221225, 0.291203, 0.440935, 0.590537, 1.23084", \
          "0.0341202, 0.0374248, 0.040782, 0.0479515, 0.0551122, 0.0704394, 0.0857405, 0.118496, 0.151217, 0.221224, 0.291205, 0.440936, 0.590516, 1.23082", \
          "0.041826, 0.0444338, 0.0470891, 0.0529793, 0.0590739, 0.0726932, 0.0868637, 0.118513, 0.15123, 0.221231, 0.291216, 0.440951, 0.590524, 1.23082", \
          "0.0669115, 0.070098, 0.0731395, 0.079244, 0.0848913, 0.0958276, 0.106665, 0.132154, 0.159865, 0.223712, 0.291395, 0.440971, 0.590533, 1.23083", \
          "0.0911908, 0.0952151, 0.0990704, 0.106688, 0.113685, 0.127154, 0.139255, 0.162124, 0.185155, 0.240646, 0.301586, 0.442216, 0.59058, 1.23087", \
          "0.113043, 0.117856, 0.122428, 0.131443, 0.139652, 0.155341, 0.169235, 0.195372, 0.218413, 0.267061, 0.321998, 0.452503, 0.59321, 1.2309", \
          "0.157302, 0.163643, 0.169657, 0.181408, 0.192024, 0.21221, 0.229854, 0.262472, 0.290655, 0.342681, 0.389015, 0.499667, 0.624467, 1.23092", \
          "0.196997, 0.204756, 0.212011, 0.226229, 0.239103, 0.263231, 0.284251, 0.322698, 0.355565, 0.415409, 0.466985, 0.566809, 0.677795, 1.24253" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0207193, 0.0220428, 0.0233582, 0.0261562, 0.028944, 0.0348858, 0.0408063, 0.0534623, 0.0660998, 0.0931271, 0.120145, 0.177966, 0.235737, 0.48306", \
          "0.0230323, 0.0243781, 0.0257122, 0.0285415, 0.03135, 0.037321, 0.0432616, 0.0559444, 0.0685954, 0.0956369, 0.122663, 0.180492, 0.238269, 0.485599", \
          "0.0278367, 0.0292007, 0.0305545, 0.0334194, 0.0362591, 0.0422832, 0.048259, 0.0609827, 0.073658, 0.100728, 0.127768, 0.185609, 0.243396, 0.490742", \
          "0.0369362, 0.0385951, 0.0401953, 0.0434652, 0.0465803, 0.0528252, 0.0588622, 0.071688, 0.0844348, 0.111576, 0.138652, 0.196544, 0.254355, 0.501727", \
          "0.0507002, 0.0531243, 0.0554248, 0.0600261, 0.06428, 0.0725612, 0.0800685, 0.094685, 0.108194, 0.135625, 0.162863, 0.220938, 0.278814, 0.526307", \
          "0.0680215, 0.0718621, 0.0754921, 0.0826967, 0.089287, 0.101905, 0.113059, 0.133807, 0.151816, 0.18543, 0.21556, 0.275116, 0.333359, 0.581467", \
          "0.0780072, 0.0831774, 0.0880598, 0.0977025, 0.106484, 0.12319, 0.137861, 0.164851, 0.187965, 0.229875, 0.26582, 0.33308, 0.394095, 0.643355", \
          "0.0827114, 0.0890883, 0.0950917, 0.106922, 0.117653, 0.137975, 0.155731, 0.188253, 0.215919, 0.265626, 0.30758, 0.383744, 0.450394, 0.704593", \
          "0.0821575, 0.0910045, 0.0993005, 0.11557, 0.130245, 0.157856, 0.181787, 0.225282, 0.261939, 0.327174, 0.381516, 0.477896, 0.558868, 0.840764", \
          "0.071944, 0.083061, 0.093462, 0.113789, 0.132055, 0.166256, 0.195732, 0.248977, 0.293623, 0.37252, 0.437822, 0.552651, 0.647794, 0.96464" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.003596, 0.004901, 0.007696, 0.01049, 0.01647, 0.02245, 0.03525, 0.04804, 0.1028");
          values ( \
          "0.0139758, 0.0156634, 0.017363, 0.0209852, 0.0245992, 0.032352, 0.0400899, 0.0566472, 0.0732095, 0.108649, 0.144073, 0.219907, 0.295642, 0.620071", \
          "0.0139713, 0.0156633, 0.0173621, 0.0209815, 0.0246067, 0.0323494, 0.0400817, 0.0566589, 0.0732168, 0.108653, 0.14407, 0.219926, 0.295697, 0.620065", \
          "0.0141288, 0.0157586, 0.0174187, 0.021015, 0.0246124, 0.0323587, 0.0400929, 0.0566609, 0.073204, 0.108656, 0.144087, 0.219928, 0.295665, 0.620144", \
          "0.017485, 0.0189514, 0.020347, 0.0234187, 0.0266044, 0.03367, 0.0409245, 0.056892, 0.073232, 0.108646, 0.144087, 0.219935, 0.295666, 0.620058", \
          "0.0263112, 0.0279487, 0.0295327, 0.0328338, 0.0360143, 0.0426542, 0.049126, 0.0629168, 0.0775594, 0.11049, 0.144731, 0.219909, 0.295722, 0.620169", \
          "0.04363, 0.0458656, 0.0479992, 0.0522926, 0.0562993, 0.0642372, 0.07157, 0.0860872, 0.099915, 0.128731, 0.158285, 0.226574, 0.298526, 0.62018", \
          "0.0605153, 0.0632846, 0.0659128, 0.0712025, 0.0761218, 0.0856719, 0.0943529, 0.111016, 0.126106, 0.156158, 0.184913, 0.246408, 0.312498, 0.621409", \
          "0.0760218, 0.0792084, 0.0822557, 0.0883636, 0.0940291, 0.105006, 0.114914, 0.133715, 0.150469, 0.182655, 0.212481, 0.273706, 0.334814, 0.629104", \
          "0.108483, 0.112447, 0.116259, 0.123841, 0.130873, 0.144462, 0.15664, 0.179683, 0.19983, 0.237702, 0.271221, 0.336393, 0.39791, 0.665585", \
          "0.139071, 0.143656, 0.147994, 0.156776, 0.164837, 0.180639, 0.1947, 0.221195, 0.244349, 0.287347, 0.324853, 0.395844, 0.460247, 0.720305" \
          );
        }
      }
    }
  }
}
