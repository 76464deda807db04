/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_m40C_1v80: written by `graze liberty sky130 tt_m40C_1v80 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_m40C_1v80") {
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
      capacitance : 0.00453925;
      rise_capacitance : 0.0045207;
      fall_capacitance : 0.0045578;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00490181;
      rise_capacitance : 0.00489113;
      fall_capacitance : 0.00491249;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00471522;
      rise_capacitance : 0.00471532;
      fall_capacitance : 0.00471511;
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
          "0.0674021, 0.0703463, 0.0732565, 0.0797288, 0.0860926, 0.100238, 0.114164, 0.145328, 0.176236, 0.245942, 0.315458, 0.472591, 0.629712, 0.985306, 1.34079", \
          "0.0687361, 0.071716, 0.0746631, 0.0812486, 0.0877274, 0.102125, 0.116262, 0.147758, 0.178884, 0.248879, 0.318554, 0.475873, 0.633079, 0.988777, 1.34429", \
          "0.0740937, 0.0770139, 0.0799165, 0.086437, 0.092897, 0.107341, 0.121589, 0.153385, 0.184776, 0.255194, 0.325127, 0.482778, 0.640151, 0.996044, 1.35164", \
          "0.0893934, 0.0922204, 0.0950353, 0.101376, 0.107682, 0.12187, 0.135967, 0.167684, 0.199158, 0.269887, 0.340126, 0.498247, 0.65591, 1.01215, 1.36794", \
          "0.124291, 0.127092, 0.129872, 0.136117, 0.142309, 0.15625, 0.170123, 0.201433, 0.232636, 0.303116, 0.373376, 0.531835, 0.689818, 1.04656, 1.40263", \
          "0.191011, 0.194618, 0.198137, 0.20584, 0.213235, 0.229147, 0.244208, 0.27583, 0.306849, 0.376957, 0.44694, 0.605093, 0.763096, 1.12019, 1.4766", \
          "0.254591, 0.259116, 0.263503, 0.272998, 0.281993, 0.300975, 0.318571, 0.355183, 0.38897, 0.459906, 0.529859, 0.68789, 0.845794, 1.20292, 1.55946", \
          "0.31103, 0.31648, 0.321731, 0.333061, 0.343708, 0.365928, 0.386201, 0.427565, 0.464986, 0.541825, 0.612551, 0.770683, 0.928577, 1.28571, 1.64233", \
          "0.422967, 0.430337, 0.437433, 0.452652, 0.466878, 0.496203, 0.522529, 0.574946, 0.620862, 0.711762, 0.792566, 0.957282, 1.11553, 1.47278, 1.82954", \
          "0.521649, 0.530783, 0.539568, 0.55838, 0.575882, 0.6118, 0.643826, 0.706921, 0.761363, 0.866626, 0.957775, 1.13884, 1.30195, 1.65993, 2.01683" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0423235, 0.0459111, 0.04949, 0.0575904, 0.0657036, 0.0840433, 0.10234, 0.143726, 0.185051, 0.278599, 0.372095, 0.583648, 0.795269, 1.2744, 1.7534", \
          "0.0423833, 0.0459536, 0.0495255, 0.0576243, 0.0657222, 0.0840496, 0.102347, 0.143734, 0.185046, 0.278611, 0.372108, 0.583666, 0.795269, 1.27438, 1.75331", \
          "0.0424564, 0.0460203, 0.0495819, 0.0576611, 0.0657501, 0.0840572, 0.102355, 0.143734, 0.185055, 0.278613, 0.372103, 0.583641, 0.795303, 1.27441, 1.75339", \
          "0.0425312, 0.0460937, 0.0496479, 0.0577121, 0.0657905, 0.0840842, 0.102357, 0.143741, 0.185062, 0.278609, 0.372089, 0.583638, 0.795306, 1.27438, 1.75338", \
          "0.0439495, 0.0472981, 0.050649, 0.05842, 0.0663027, 0.0843247, 0.102491, 0.143767, 0.185076, 0.278617, 0.372119, 0.583683, 0.795286, 1.27437, 1.75336", \
          "0.0571281, 0.0605305, 0.0638489, 0.0713389, 0.0783182, 0.0941569, 0.11047, 0.14852, 0.187674, 0.278811, 0.372135, 0.583666, 0.79532, 1.27441, 1.75342", \
          "0.0723033, 0.0759564, 0.0795365, 0.0875359, 0.0952772, 0.112178, 0.128538, 0.163744, 0.199954, 0.285926, 0.375144, 0.583718, 0.795285, 1.27444, 1.75338", \
          "0.0875502, 0.0915125, 0.0954009, 0.103947, 0.112238, 0.130039, 0.147025, 0.183618, 0.218491, 0.299275, 0.384655, 0.586618, 0.795367, 1.27441, 1.75341", \
          "0.120808, 0.125553, 0.130132, 0.140164, 0.149629, 0.169804, 0.188476, 0.227768, 0.264483, 0.343742, 0.421027, 0.608658, 0.806953, 1.27481, 1.75341", \
          "0.152313, 0.157705, 0.163063, 0.174473, 0.185292, 0.207823, 0.22844, 0.270811, 0.309681, 0.391562, 0.469498, 0.644996, 0.833132, 1.28461, 1.75424" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0201489, 0.0211307, 0.0220937, 0.0242183, 0.0262735, 0.0307657, 0.0350918, 0.0445495, 0.0537329, 0.0740739, 0.0941067, 0.139021, 0.183714, 0.2846, 0.385294", \
          "0.0223062, 0.023282, 0.0242389, 0.0263529, 0.0284027, 0.0328833, 0.0372062, 0.0466572, 0.0558382, 0.0761794, 0.0962139, 0.141133, 0.185827, 0.286709, 0.387406", \
          "0.0275814, 0.0285187, 0.0294441, 0.0315056, 0.0335208, 0.0379542, 0.0422551, 0.0516877, 0.0608668, 0.0812096, 0.101249, 0.146172, 0.190873, 0.291759, 0.392457", \
          "0.0394894, 0.0405347, 0.0415483, 0.0437461, 0.045806, 0.0500778, 0.0542054, 0.0634718, 0.0726046, 0.0929341, 0.112977, 0.157908, 0.202611, 0.303507, 0.404207", \
          "0.0564779, 0.058018, 0.0595118, 0.0627414, 0.0657763, 0.0721052, 0.0778491, 0.0894278, 0.0996291, 0.120023, 0.139955, 0.184847, 0.229526, 0.33041, 0.431097", \
          "0.0771371, 0.0794575, 0.081713, 0.0865818, 0.0911583, 0.100756, 0.109481, 0.127002, 0.142381, 0.172272, 0.197805, 0.24652, 0.290922, 0.39162, 0.492197", \
          "0.0891602, 0.092156, 0.0950608, 0.10136, 0.107305, 0.119746, 0.131069, 0.153771, 0.173691, 0.212245, 0.245059, 0.307164, 0.359294, 0.46126, 0.561644", \
          "0.0951704, 0.0987392, 0.102223, 0.109757, 0.116878, 0.131758, 0.145273, 0.172418, 0.196172, 0.242122, 0.28111, 0.35461, 0.416026, 0.531049, 0.631439", \
          "0.0963755, 0.101114, 0.105707, 0.115657, 0.12505, 0.144681, 0.162521, 0.19824, 0.229397, 0.289504, 0.340244, 0.435508, 0.51463, 0.661695, 0.783288", \
          "0.087328, 0.093091, 0.098637, 0.110707, 0.122068, 0.145846, 0.167425, 0.210568, 0.24819, 0.320427, 0.381332, 0.495139, 0.589342, 0.76357, 0.906988" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0184335, 0.0194546, 0.0204587, 0.0227322, 0.0249965, 0.0300497, 0.035086, 0.0463686, 0.0576747, 0.0832989, 0.10892, 0.167293, 0.225735, 0.358125, 0.490602", \
          "0.0181761, 0.0192105, 0.0202459, 0.022535, 0.0248133, 0.029935, 0.0349755, 0.0462949, 0.0576383, 0.0832694, 0.108971, 0.167285, 0.225726, 0.358138, 0.490528", \
          "0.0175928, 0.0186095, 0.0196455, 0.0219424, 0.0242939, 0.029559, 0.0347085, 0.0461781, 0.0575488, 0.0832574, 0.108917, 0.167289, 0.225738, 0.358135, 0.490535", \
          "0.021488, 0.02226, 0.0230452, 0.0248944, 0.026774, 0.0311895, 0.035746, 0.0464201, 0.0574094, 0.0831028, 0.108889, 0.167226, 0.225718, 0.358137, 0.4906", \
          "0.0313512, 0.0325419, 0.0337071, 0.0362083, 0.0385718, 0.0435168, 0.048053, 0.0571948, 0.0660721, 0.0878102, 0.111195, 0.167397, 0.225724, 0.358184, 0.49061", \
          "0.0497463, 0.0515286, 0.0532319, 0.056865, 0.0602481, 0.0672587, 0.0735669, 0.0861823, 0.0973055, 0.119327, 0.138748, 0.184584, 0.235031, 0.359407, 0.490633", \
          "0.0672314, 0.0695441, 0.0717451, 0.0764459, 0.0808085, 0.0897612, 0.0977231, 0.113533, 0.12726, 0.15394, 0.177014, 0.222115, 0.26559, 0.376156, 0.497272", \
          "0.0828865, 0.0856757, 0.0883128, 0.0939498, 0.0991605, 0.109796, 0.119258, 0.13783, 0.153839, 0.18464, 0.210951, 0.26175, 0.305985, 0.405715, 0.517372", \
          "0.114695, 0.118392, 0.121859, 0.129353, 0.136184, 0.150141, 0.162481, 0.186419, 0.206815, 0.245601, 0.278263, 0.340295, 0.393023, 0.495643, 0.591437", \
          "0.143502, 0.147959, 0.152277, 0.161378, 0.169712, 0.186542, 0.201344, 0.229927, 0.254075, 0.299743, 0.337933, 0.409665, 0.470012, 0.585364, 0.685724" \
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
          "0.0884422, 0.0911645, 0.0938795, 0.0999938, 0.106066, 0.119726, 0.133296, 0.163856, 0.194282, 0.263018, 0.331624, 0.486731, 0.641814, 0.992784, 1.34361", \
          "0.090478, 0.0932281, 0.0959709, 0.10215, 0.108278, 0.122042, 0.135689, 0.166365, 0.196864, 0.265702, 0.334361, 0.489532, 0.644642, 0.995655, 1.34648", \
          "0.0964036, 0.0991814, 0.101935, 0.108158, 0.11433, 0.128186, 0.141922, 0.172762, 0.20338, 0.272397, 0.341164, 0.496469, 0.651652, 1.00274, 1.35361", \
          "0.111833, 0.114593, 0.117341, 0.12352, 0.129671, 0.143503, 0.157238, 0.188129, 0.218837, 0.288038, 0.356958, 0.512472, 0.667779, 1.01902, 1.36997", \
          "0.14644, 0.149177, 0.151901, 0.15805, 0.164161, 0.177917, 0.191596, 0.222376, 0.253017, 0.322204, 0.391188, 0.546885, 0.702345, 1.05381, 1.40487", \
          "0.216886, 0.220012, 0.223104, 0.229984, 0.236679, 0.251303, 0.265111, 0.295884, 0.326481, 0.395568, 0.464466, 0.620147, 0.775674, 1.12733, 1.47856", \
          "0.285068, 0.288806, 0.292448, 0.300534, 0.308352, 0.325268, 0.341368, 0.375651, 0.407857, 0.477183, 0.546146, 0.701857, 0.857463, 1.20927, 1.56057", \
          "0.346249, 0.350581, 0.35485, 0.36419, 0.373183, 0.392477, 0.410598, 0.44873, 0.484083, 0.558063, 0.627347, 0.783245, 0.938889, 1.29088, 1.64233", \
          "0.467943, 0.473652, 0.479233, 0.491436, 0.503067, 0.527794, 0.550696, 0.597768, 0.640302, 0.726716, 0.804929, 0.966314, 1.12237, 1.47467, 1.82643", \
          "0.575113, 0.582081, 0.588877, 0.603731, 0.617903, 0.647804, 0.675331, 0.731323, 0.781161, 0.880235, 0.967896, 1.14458, 1.30511, 1.65818, 2.01021" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0572156, 0.0608115, 0.0643957, 0.072502, 0.0805835, 0.0988321, 0.117018, 0.158074, 0.199043, 0.291682, 0.384201, 0.593445, 0.802699, 1.27628, 1.74959", \
          "0.0572315, 0.0608201, 0.0644014, 0.0725071, 0.0805914, 0.0988402, 0.117026, 0.158084, 0.199037, 0.291679, 0.384209, 0.593449, 0.802657, 1.27627, 1.74964", \
          "0.0572451, 0.0608258, 0.0644115, 0.0725113, 0.0805945, 0.0988433, 0.117018, 0.158075, 0.199046, 0.29168, 0.38421, 0.593434, 0.802696, 1.27627, 1.74957", \
          "0.0572597, 0.0608504, 0.0644343, 0.0725241, 0.0805974, 0.0988517, 0.117033, 0.158087, 0.199045, 0.291668, 0.384214, 0.59346, 0.802664, 1.27628, 1.74957", \
          "0.0575881, 0.0611395, 0.0646702, 0.0727065, 0.080745, 0.0989245, 0.117065, 0.158096, 0.199041, 0.29169, 0.384211, 0.593441, 0.802677, 1.27627, 1.74956", \
          "0.068458, 0.0717221, 0.0748753, 0.0820914, 0.0893037, 0.105906, 0.122704, 0.161377, 0.200721, 0.29178, 0.384218, 0.59348, 0.802719, 1.27623, 1.74966", \
          "0.0831365, 0.0867153, 0.0902641, 0.0980794, 0.105727, 0.122535, 0.138771, 0.174543, 0.21146, 0.297792, 0.386712, 0.593506, 0.80274, 1.27624, 1.74968", \
          "0.0982888, 0.102111, 0.105856, 0.114172, 0.122225, 0.139745, 0.156638, 0.193233, 0.228277, 0.310178, 0.395567, 0.596158, 0.80279, 1.27626, 1.74964", \
          "0.131932, 0.136371, 0.140709, 0.150196, 0.159259, 0.178775, 0.197224, 0.236182, 0.273037, 0.352538, 0.430431, 0.617689, 0.814283, 1.27679, 1.74975", \
          "0.164062, 0.169093, 0.17399, 0.184739, 0.19495, 0.216628, 0.236705, 0.27868, 0.31743, 0.39956, 0.477742, 0.653537, 0.8405, 1.28703, 1.75074" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0242269, 0.0252038, 0.0261631, 0.0282787, 0.0303301, 0.0348139, 0.0391337, 0.0485845, 0.0577643, 0.0781018, 0.0981364, 0.143049, 0.187745, 0.28863, 0.389317", \
          "0.0266079, 0.0275814, 0.0285401, 0.0306535, 0.0327016, 0.0371816, 0.0414992, 0.0509475, 0.0601257, 0.0804623, 0.100497, 0.145412, 0.190107, 0.290989, 0.391686", \
          "0.0316238, 0.0325859, 0.0335307, 0.0356257, 0.0376637, 0.0421261, 0.0464415, 0.0558847, 0.0650626, 0.0854044, 0.105438, 0.15036, 0.195059, 0.295943, 0.396639", \
          "0.042227, 0.0432373, 0.0442251, 0.0463848, 0.0484709, 0.0528946, 0.0571666, 0.0665903, 0.0757808, 0.0961483, 0.116205, 0.161145, 0.205854, 0.306758, 0.407461", \
          "0.059996, 0.0613152, 0.0626025, 0.0653705, 0.0680022, 0.0735579, 0.0787126, 0.0894086, 0.0993108, 0.12016, 0.14036, 0.185459, 0.23024, 0.331211, 0.431959", \
          "0.084779, 0.0867397, 0.0886458, 0.0927659, 0.0966661, 0.104848, 0.112307, 0.127412, 0.140803, 0.167396, 0.191004, 0.239307, 0.284641, 0.386134, 0.487042", \
          "0.101729, 0.10428, 0.106759, 0.112126, 0.117196, 0.127846, 0.137556, 0.157122, 0.174339, 0.207949, 0.23687, 0.293266, 0.343333, 0.447296, 0.548782", \
          "0.11266, 0.115729, 0.118711, 0.125169, 0.131273, 0.144083, 0.155758, 0.179256, 0.199856, 0.239875, 0.274001, 0.33915, 0.395102, 0.506854, 0.609718", \
          "0.124721, 0.128819, 0.132805, 0.14144, 0.149605, 0.166715, 0.182291, 0.213531, 0.240843, 0.293543, 0.33812, 0.421922, 0.491938, 0.624812, 0.740293", \
          "0.126024, 0.13105, 0.135934, 0.146524, 0.15653, 0.177476, 0.196527, 0.23466, 0.267886, 0.331771, 0.385521, 0.485997, 0.569155, 0.724013, 0.854215" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0182911, 0.0193247, 0.0203366, 0.0226219, 0.0249099, 0.0299744, 0.0350253, 0.0463532, 0.0576633, 0.0832622, 0.108964, 0.167253, 0.225666, 0.357923, 0.49058", \
          "0.018197, 0.0192364, 0.0202455, 0.0225517, 0.0248135, 0.0299032, 0.0349635, 0.0463102, 0.057596, 0.0832807, 0.108986, 0.167273, 0.225733, 0.358137, 0.490522", \
          "0.0178997, 0.0189297, 0.0199772, 0.0222941, 0.0246018, 0.029753, 0.0348242, 0.0462359, 0.05758, 0.083239, 0.108964, 0.167304, 0.225726, 0.358135, 0.490538", \
          "0.019723, 0.0206026, 0.0215247, 0.0235979, 0.0256872, 0.0304778, 0.035314, 0.0463746, 0.057493, 0.083197, 0.108917, 0.167304, 0.225742, 0.358093, 0.490609", \
          "0.027252, 0.028225, 0.0291578, 0.031308, 0.0333801, 0.0379716, 0.0424373, 0.0522696, 0.0622046, 0.085821, 0.110321, 0.167373, 0.225745, 0.358098, 0.490389", \
          "0.0430218, 0.0443181, 0.0455712, 0.048348, 0.0509782, 0.0566118, 0.0618602, 0.0729011, 0.0832239, 0.105345, 0.126698, 0.177484, 0.231376, 0.359142, 0.490595", \
          "0.0583217, 0.0599645, 0.0615545, 0.0650362, 0.0683245, 0.0752918, 0.081673, 0.0946959, 0.106486, 0.130625, 0.152924, 0.201352, 0.249785, 0.368951, 0.494905", \
          "0.0721905, 0.0741254, 0.0760372, 0.0801023, 0.0839684, 0.0921345, 0.099568, 0.114581, 0.12788, 0.154589, 0.178448, 0.228261, 0.275903, 0.386933, 0.506733", \
          "0.10072, 0.103296, 0.105695, 0.111014, 0.116037, 0.126464, 0.135881, 0.154834, 0.171373, 0.203643, 0.231727, 0.287412, 0.337799, 0.445794, 0.552805", \
          "0.127161, 0.130198, 0.133095, 0.139459, 0.145457, 0.157852, 0.169003, 0.191342, 0.210654, 0.248157, 0.280183, 0.342133, 0.396626, 0.508867, 0.615649" \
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
          "0.0651601, 0.0679878, 0.0708, 0.0771121, 0.083365, 0.0973369, 0.111136, 0.142042, 0.172683, 0.241691, 0.310445, 0.465715, 0.620874, 0.971941, 1.3228", \
          "0.0661965, 0.069043, 0.0718655, 0.078219, 0.0845092, 0.0985932, 0.112501, 0.14362, 0.174425, 0.243689, 0.312594, 0.468058, 0.623314, 0.974492, 1.32539", \
          "0.070726, 0.0735654, 0.0763773, 0.0827025, 0.0889865, 0.103073, 0.117019, 0.148277, 0.179235, 0.248797, 0.317926, 0.473706, 0.629145, 0.980528, 1.33155", \
          "0.0842371, 0.087017, 0.0897845, 0.0960307, 0.10224, 0.116204, 0.130065, 0.161222, 0.192169, 0.261849, 0.331142, 0.487271, 0.642966, 0.994705, 1.34592", \
          "0.117906, 0.120606, 0.123292, 0.129409, 0.135524, 0.149309, 0.163029, 0.193939, 0.224704, 0.29414, 0.363354, 0.519538, 0.675399, 1.02749, 1.37898", \
          "0.1881, 0.191789, 0.195391, 0.203203, 0.21063, 0.226284, 0.240665, 0.270995, 0.301481, 0.370497, 0.439412, 0.595206, 0.750913, 1.10302, 1.45465", \
          "0.25165, 0.256433, 0.2611, 0.271243, 0.280843, 0.301024, 0.319467, 0.356743, 0.389652, 0.458241, 0.526874, 0.682261, 0.8377, 1.18951, 1.54104", \
          "0.306886, 0.312652, 0.318228, 0.330337, 0.341813, 0.365888, 0.387848, 0.43205, 0.470899, 0.546643, 0.614937, 0.769913, 0.925109, 1.27656, 1.62793", \
          "0.41524, 0.422747, 0.430101, 0.445998, 0.46106, 0.4926, 0.521332, 0.578885, 0.629228, 0.726601, 0.809379, 0.969151, 1.12373, 1.4744, 1.82529", \
          "0.510364, 0.519449, 0.528225, 0.547344, 0.565411, 0.603294, 0.637727, 0.706734, 0.766907, 0.882914, 0.981049, 1.16611, 1.32345, 1.67321, 2.02361" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0571027, 0.0607054, 0.0643098, 0.0724377, 0.080542, 0.0988137, 0.117006, 0.158085, 0.19904, 0.291681, 0.384191, 0.593425, 0.802675, 1.27623, 1.7534", \
          "0.0570638, 0.0606796, 0.0642788, 0.0724223, 0.0805295, 0.0988104, 0.11701, 0.158083, 0.199043, 0.291683, 0.384199, 0.593445, 0.802665, 1.27621, 1.75333", \
          "0.0569811, 0.0606011, 0.0642218, 0.0723681, 0.0804925, 0.0987929, 0.116995, 0.158086, 0.199045, 0.291687, 0.384208, 0.593437, 0.802668, 1.27627, 1.75331", \
          "0.0566298, 0.0602986, 0.063944, 0.0721685, 0.0803465, 0.0987244, 0.11697, 0.158082, 0.199045, 0.291686, 0.384194, 0.593437, 0.802696, 1.27628, 1.75339", \
          "0.0593081, 0.0625561, 0.0658408, 0.0733343, 0.0809368, 0.0984959, 0.116384, 0.157905, 0.19902, 0.29169, 0.384208, 0.593453, 0.802696, 1.27625, 1.75337", \
          "0.0829042, 0.0862779, 0.0895504, 0.0967179, 0.102701, 0.116552, 0.131135, 0.166142, 0.203148, 0.29176, 0.384204, 0.593484, 0.802688, 1.27624, 1.7534", \
          "0.107141, 0.111093, 0.114926, 0.123212, 0.130967, 0.147351, 0.162437, 0.192747, 0.224693, 0.303762, 0.388764, 0.593447, 0.802741, 1.27627, 1.75332", \
          "0.129598, 0.134117, 0.138521, 0.147886, 0.156668, 0.175031, 0.191802, 0.225862, 0.255798, 0.32674, 0.404994, 0.597488, 0.802624, 1.27632, 1.75342", \
          "0.174391, 0.180228, 0.185786, 0.197713, 0.208834, 0.231556, 0.25196, 0.292595, 0.328501, 0.399824, 0.465805, 0.634562, 0.820832, 1.27646, 1.75341", \
          "0.213546, 0.220585, 0.227279, 0.241541, 0.254754, 0.28165, 0.305608, 0.352716, 0.393626, 0.473539, 0.543617, 0.6949, 0.864738, 1.29122, 1.75415" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0104936, 0.0110008, 0.0115022, 0.0126175, 0.0137183, 0.0161734, 0.0185997, 0.0240503, 0.029475, 0.0417328, 0.0539745, 0.0816628, 0.109358, 0.172047, 0.234717", \
          "0.0128212, 0.0133436, 0.0138582, 0.0150033, 0.0161266, 0.018619, 0.0210707, 0.0265537, 0.0319988, 0.0442838, 0.0565349, 0.0842349, 0.111935, 0.174631, 0.237303", \
          "0.017783, 0.0184543, 0.0190929, 0.0204398, 0.0216511, 0.0241753, 0.0266526, 0.032176, 0.0376464, 0.0499551, 0.0622318, 0.0899513, 0.117664, 0.180371, 0.243047", \
          "0.0244943, 0.0255523, 0.0265609, 0.0286884, 0.0306377, 0.0345681, 0.0380188, 0.044708, 0.0504029, 0.0627184, 0.0749922, 0.102725, 0.130443, 0.19316, 0.255844", \
          "0.0324124, 0.0340878, 0.0356843, 0.0390554, 0.0421456, 0.0483736, 0.0538251, 0.0643417, 0.0732296, 0.0899387, 0.103872, 0.131667, 0.159319, 0.221981, 0.284644", \
          "0.0389182, 0.0416202, 0.0441781, 0.0495777, 0.0545108, 0.0644369, 0.0731106, 0.0897919, 0.103833, 0.130037, 0.15163, 0.191455, 0.224134, 0.287491, 0.349973", \
          "0.0387363, 0.0423845, 0.0458462, 0.0531086, 0.059732, 0.072998, 0.0845415, 0.106661, 0.125218, 0.159738, 0.188067, 0.239996, 0.282375, 0.360077, 0.424273", \
          "0.0344526, 0.038944, 0.0431966, 0.0521229, 0.0602419, 0.0764438, 0.0904974, 0.117346, 0.139782, 0.1814, 0.215454, 0.277695, 0.328298, 0.42069, 0.495893", \
          "0.0162391, 0.022396, 0.0282272, 0.0404526, 0.051549, 0.0736192, 0.0926725, 0.128849, 0.158898, 0.214279, 0.259344, 0.341273, 0.407567, 0.527882, 0.625355", \
          "-0.009076, -0.001453, 0.005764, 0.02087, 0.034587, 0.061831, 0.085318, 0.129756, 0.16651, 0.233935, 0.288551, 0.3874, 0.467061, 0.611159, 0.727455" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.00867926, 0.0093896, 0.010086, 0.011674, 0.0132371, 0.016686, 0.0200051, 0.0272838, 0.0344112, 0.0503935, 0.0663285, 0.102401, 0.1384, 0.220034, 0.301696", \
          "0.00868384, 0.0093873, 0.0100902, 0.0116777, 0.013241, 0.0166884, 0.0200088, 0.0272873, 0.0344131, 0.0503957, 0.0663246, 0.102393, 0.138436, 0.220043, 0.301679", \
          "0.0108858, 0.01136, 0.0118756, 0.0131033, 0.0144056, 0.0173996, 0.020406, 0.0273121, 0.0344176, 0.0503988, 0.0663272, 0.102403, 0.138432, 0.220026, 0.301685", \
          "0.0190812, 0.0195212, 0.0199671, 0.0209694, 0.021971, 0.0241542, 0.0261547, 0.0314449, 0.0371942, 0.0514083, 0.0664774, 0.102356, 0.138437, 0.219991, 0.301615", \
          "0.0328645, 0.0334448, 0.0340227, 0.0353215, 0.0366233, 0.0394781, 0.0421826, 0.0479081, 0.0531137, 0.0637994, 0.075665, 0.106295, 0.139549, 0.220044, 0.301691", \
          "0.0575361, 0.0582866, 0.0590578, 0.0607886, 0.062562, 0.0664638, 0.0702516, 0.0782094, 0.0854847, 0.10011, 0.112913, 0.137725, 0.163398, 0.230778, 0.305479", \
          "0.0814676, 0.082332, 0.0832307, 0.0853332, 0.087448, 0.0922122, 0.0968386, 0.106654, 0.115637, 0.13377, 0.149575, 0.180334, 0.206499, 0.262583, 0.327621", \
          "0.103263, 0.104263, 0.105271, 0.107602, 0.110017, 0.115453, 0.120746, 0.13207, 0.142482, 0.163487, 0.181844, 0.217401, 0.247649, 0.305409, 0.361934", \
          "0.148147, 0.149266, 0.150528, 0.153368, 0.1563, 0.163006, 0.169563, 0.183636, 0.196621, 0.222827, 0.245767, 0.290337, 0.328229, 0.399981, 0.460663", \
          "0.189071, 0.190431, 0.191812, 0.1952, 0.198586, 0.206369, 0.214069, 0.230396, 0.245502, 0.276085, 0.302874, 0.354598, 0.398845, 0.482274, 0.552506" \
          );
        }
      }
    }
  }
}
