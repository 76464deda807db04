/* grazespan_sky130_fd_sc_hd__mux2_1_tt_125C_1v80: written by `graze liberty sky130 tt_125C_1v80 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_125C_1v80") {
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
  nom_temperature : 125;
  nom_voltage : 1.8;
  operating_conditions ("tt_125C_1v80") {
    process : 1;
    temperature : 125;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_125C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__mux2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
  }
  cell ("sky130_fd_sc_hd__mux2_1") {
    area : 11.260800000;
    cell_footprint : "sky130_fd_sc_hd__mux2";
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
    pin ("A0") {
      direction : input;
      capacitance : 0.00183471;
      rise_capacitance : 0.00183492;
      fall_capacitance : 0.00183451;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00222053;
      rise_capacitance : 0.00222046;
      fall_capacitance : 0.00222059;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.0041933;
      rise_capacitance : 0.00419668;
      fall_capacitance : 0.00418993;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S";
        sdf_cond : "!S";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0969913, 0.102852, 0.114013, 0.134837, 0.175434, 0.256675, 0.42822, 0.797215", \
          "0.0990507, 0.10491, 0.116074, 0.1369, 0.177486, 0.258729, 0.430272, 0.799284", \
          "0.103644, 0.109503, 0.120665, 0.141491, 0.182024, 0.263283, 0.434828, 0.803832", \
          "0.113969, 0.119834, 0.13099, 0.151772, 0.192209, 0.273481, 0.445065, 0.814108", \
          "0.13749, 0.143311, 0.154398, 0.175079, 0.214965, 0.296247, 0.467944, 0.837069", \
          "0.17501, 0.181275, 0.192989, 0.214381, 0.254699, 0.335533, 0.507237, 0.876599", \
          "0.21419, 0.221657, 0.235192, 0.258449, 0.299932, 0.381239, 0.55364, 0.923042", \
          "0.233508, 0.242818, 0.259796, 0.288271, 0.334271, 0.418354, 0.5903, 0.959792" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0340105, 0.0392965, 0.0502207, 0.0728748, 0.122442, 0.233715, 0.481262, 1.01959", \
          "0.0339658, 0.0393682, 0.0502331, 0.0728652, 0.122433, 0.233697, 0.481249, 1.01959", \
          "0.0339947, 0.0393321, 0.0502342, 0.0728718, 0.122437, 0.233733, 0.481267, 1.01958", \
          "0.0339933, 0.0393249, 0.0502216, 0.0729258, 0.122473, 0.233725, 0.481269, 1.0196", \
          "0.0345738, 0.0398769, 0.0507807, 0.0733095, 0.122678, 0.233784, 0.481273, 1.01955", \
          "0.0406066, 0.0457611, 0.0561673, 0.0778418, 0.125722, 0.235062, 0.481311, 1.01962", \
          "0.05207, 0.0576485, 0.0680625, 0.0884494, 0.133063, 0.23916, 0.48341, 1.0202", \
          "0.068626, 0.075584, 0.088552, 0.110354, 0.151704, 0.248847, 0.486337, 1.02214" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.247073, 0.254421, 0.268011, 0.291676, 0.331311, 0.397378, 0.514164, 0.741773", \
          "0.248501, 0.255864, 0.269453, 0.293115, 0.33277, 0.398836, 0.515621, 0.743265", \
          "0.251501, 0.258837, 0.272429, 0.296099, 0.335752, 0.401827, 0.518624, 0.74627", \
          "0.259764, 0.267107, 0.280673, 0.304342, 0.343975, 0.410052, 0.526859, 0.754505", \
          "0.283187, 0.290506, 0.304076, 0.3277, 0.367307, 0.433325, 0.550063, 0.777693", \
          "0.343763, 0.351092, 0.36463, 0.388247, 0.42779, 0.493812, 0.610601, 0.83835", \
          "0.477474, 0.485254, 0.499495, 0.523989, 0.564754, 0.631733, 0.748996, 0.976717", \
          "0.693426, 0.70248, 0.719199, 0.747643, 0.793486, 0.866389, 0.98905, 1.22037" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0477057, 0.0536264, 0.0647911, 0.0842196, 0.117399, 0.178358, 0.304056, 0.583704", \
          "0.0477077, 0.0536402, 0.0647647, 0.0842159, 0.117383, 0.178385, 0.304054, 0.5837", \
          "0.0476922, 0.0536201, 0.0647759, 0.0842278, 0.117368, 0.178337, 0.304051, 0.583723", \
          "0.0477132, 0.0536209, 0.0647765, 0.0842277, 0.117405, 0.178393, 0.304033, 0.583706", \
          "0.0477302, 0.0536626, 0.0647924, 0.0842706, 0.117483, 0.1784, 0.304066, 0.583749", \
          "0.0478003, 0.0536991, 0.0649499, 0.0844533, 0.117698, 0.178628, 0.304178, 0.583752", \
          "0.0574691, 0.0634196, 0.074432, 0.09358, 0.125822, 0.184531, 0.307391, 0.584989", \
          "0.076662, 0.083563, 0.095977, 0.11658, 0.149138, 0.206305, 0.325171, 0.59618" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S";
        sdf_cond : "S";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.100351, 0.106215, 0.117387, 0.138227, 0.178637, 0.259901, 0.431439, 0.800437", \
          "0.102339, 0.108206, 0.119381, 0.140211, 0.180613, 0.26187, 0.433424, 0.802427", \
          "0.10679, 0.112667, 0.123832, 0.144672, 0.185014, 0.26628, 0.437827, 0.806816", \
          "0.11693, 0.122794, 0.133964, 0.154771, 0.194981, 0.276273, 0.447863, 0.816891", \
          "0.140308, 0.146133, 0.157233, 0.177927, 0.217634, 0.298867, 0.470558, 0.839695", \
          "0.17807, 0.184336, 0.196077, 0.217524, 0.25796, 0.338835, 0.510534, 0.879935", \
          "0.217737, 0.225218, 0.238707, 0.261941, 0.303476, 0.38492, 0.557607, 0.927035", \
          "0.238139, 0.247454, 0.264368, 0.292822, 0.338722, 0.421877, 0.593979, 0.963723" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0341488, 0.0394489, 0.050304, 0.0729333, 0.122489, 0.233719, 0.481279, 1.01959", \
          "0.0341427, 0.0394641, 0.0503241, 0.072938, 0.122484, 0.233745, 0.481276, 1.01962", \
          "0.0341321, 0.0394696, 0.0503045, 0.0729525, 0.122483, 0.233742, 0.481305, 1.01964", \
          "0.0341422, 0.0394666, 0.0503273, 0.0729715, 0.122495, 0.233736, 0.481277, 1.01964", \
          "0.03468, 0.0399821, 0.0508742, 0.073406, 0.122709, 0.233805, 0.481315, 1.01956", \
          "0.0407566, 0.0459143, 0.0563199, 0.0780662, 0.125928, 0.235195, 0.481382, 1.01966", \
          "0.0522446, 0.0578391, 0.0682313, 0.0884797, 0.133163, 0.239537, 0.483754, 1.02033", \
          "0.06885, 0.075761, 0.088577, 0.110646, 0.151733, 0.24905, 0.486697, 1.02264" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.255558, 0.262913, 0.276514, 0.300186, 0.339819, 0.405867, 0.522616, 0.750312", \
          "0.256647, 0.26401, 0.277612, 0.301288, 0.340938, 0.406992, 0.523747, 0.751447", \
          "0.259059, 0.266423, 0.28001, 0.303685, 0.34335, 0.409407, 0.526168, 0.753885", \
          "0.266544, 0.273883, 0.287451, 0.311107, 0.350729, 0.416786, 0.533561, 0.761272", \
          "0.289079, 0.296398, 0.309963, 0.333596, 0.373203, 0.439189, 0.555904, 0.783599", \
          "0.348969, 0.356294, 0.369827, 0.393435, 0.43299, 0.49898, 0.615727, 0.843487", \
          "0.482251, 0.490008, 0.504265, 0.528849, 0.569726, 0.636729, 0.753981, 0.981768", \
          "0.696986, 0.706179, 0.722858, 0.751314, 0.79721, 0.870249, 0.993277, 1.22511" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0475932, 0.0535491, 0.0649323, 0.0847872, 0.118418, 0.179449, 0.304992, 0.584253", \
          "0.0475931, 0.0535685, 0.0649113, 0.0847981, 0.118414, 0.179477, 0.304987, 0.584239", \
          "0.0475804, 0.0535541, 0.0649169, 0.0848028, 0.118437, 0.179494, 0.304974, 0.584172", \
          "0.0475987, 0.0535452, 0.0649365, 0.0848197, 0.118432, 0.179483, 0.304981, 0.584284", \
          "0.0476077, 0.0535933, 0.0649593, 0.0848374, 0.118536, 0.179546, 0.304959, 0.5843", \
          "0.047644, 0.0536454, 0.0650772, 0.0850312, 0.118728, 0.179773, 0.305054, 0.584337", \
          "0.0575165, 0.0635484, 0.074826, 0.094548, 0.127332, 0.185997, 0.308371, 0.585594", \
          "0.076661, 0.083708, 0.096462, 0.117688, 0.151066, 0.208531, 0.327206, 0.597806" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "!A0&A1";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.107123, 0.112985, 0.124151, 0.144991, 0.184827, 0.265559, 0.437204, 0.806378", \
          "0.109117, 0.114985, 0.126153, 0.146986, 0.186834, 0.267564, 0.439207, 0.808402", \
          "0.113212, 0.119086, 0.130253, 0.151088, 0.190938, 0.271667, 0.443329, 0.812508", \
          "0.121334, 0.1272, 0.138369, 0.159181, 0.19902, 0.279763, 0.451437, 0.82063", \
          "0.138832, 0.144681, 0.15582, 0.176567, 0.216329, 0.297081, 0.468823, 0.838072", \
          "0.168036, 0.174308, 0.186106, 0.207666, 0.2482, 0.329298, 0.501094, 0.870449", \
          "0.203057, 0.21023, 0.223411, 0.246612, 0.288444, 0.370228, 0.542859, 0.912446", \
          "0.221651, 0.230535, 0.246732, 0.274135, 0.319886, 0.403524, 0.575907, 0.946145" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.030896, 0.0362282, 0.0471091, 0.0698824, 0.120203, 0.232863, 0.481302, 1.01963", \
          "0.0308749, 0.0362063, 0.0470749, 0.0699063, 0.120219, 0.232858, 0.481264, 1.01955", \
          "0.030851, 0.0361854, 0.0470896, 0.0699025, 0.120221, 0.232859, 0.4813, 1.01955", \
          "0.0308652, 0.0362319, 0.0471265, 0.0699533, 0.120195, 0.232876, 0.4813, 1.01963", \
          "0.0311185, 0.0363612, 0.0473184, 0.070079, 0.120306, 0.232883, 0.481301, 1.01965", \
          "0.0342673, 0.0396569, 0.0505276, 0.073029, 0.122504, 0.233836, 0.481429, 1.01968", \
          "0.0410292, 0.0465898, 0.0574851, 0.0792916, 0.1269, 0.236519, 0.483178, 1.02039", \
          "0.053649, 0.060255, 0.072268, 0.093934, 0.138328, 0.242291, 0.485153, 1.02233" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.273852, 0.281186, 0.29476, 0.318419, 0.358051, 0.424112, 0.540865, 0.768523", \
          "0.274695, 0.282035, 0.295634, 0.319294, 0.358938, 0.424992, 0.541756, 0.769429", \
          "0.277975, 0.285332, 0.2989, 0.322583, 0.362231, 0.428306, 0.545076, 0.772757", \
          "0.286184, 0.293531, 0.3071, 0.330757, 0.370418, 0.43649, 0.553263, 0.780965", \
          "0.305048, 0.312379, 0.325961, 0.349595, 0.38921, 0.455219, 0.572002, 0.799745", \
          "0.350641, 0.357971, 0.371507, 0.395117, 0.434688, 0.500719, 0.617509, 0.845258", \
          "0.44743, 0.455198, 0.469581, 0.494471, 0.53582, 0.603734, 0.721564, 0.94961", \
          "0.621511, 0.630213, 0.646194, 0.673894, 0.719311, 0.792804, 0.916845, 1.14943" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.046452, 0.0513101, 0.0606061, 0.0775527, 0.10858, 0.168475, 0.29484, 0.578488", \
          "0.046452, 0.051343, 0.0605887, 0.0775786, 0.108584, 0.168496, 0.294846, 0.57849", \
          "0.0464437, 0.0513402, 0.060587, 0.077557, 0.108614, 0.168498, 0.294813, 0.578476", \
          "0.0464416, 0.0513095, 0.0606156, 0.077587, 0.108643, 0.168538, 0.294883, 0.578463", \
          "0.0464862, 0.0513516, 0.0606497, 0.0775979, 0.108708, 0.168572, 0.294857, 0.57847", \
          "0.0465283, 0.0514356, 0.060695, 0.0777228, 0.108883, 0.168656, 0.294908, 0.578515", \
          "0.0524793, 0.0575204, 0.066902, 0.084108, 0.114926, 0.173632, 0.297662, 0.57948", \
          "0.063547, 0.069051, 0.079215, 0.097327, 0.129439, 0.189039, 0.311528, 0.588909" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "A0&!A1";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.168782, 0.174666, 0.185849, 0.206676, 0.246451, 0.327124, 0.498786, 0.868045", \
          "0.170052, 0.175935, 0.187117, 0.207952, 0.24773, 0.328409, 0.50011, 0.869385", \
          "0.174267, 0.180158, 0.191348, 0.212175, 0.251961, 0.332638, 0.504331, 0.87363", \
          "0.186519, 0.192407, 0.203602, 0.224434, 0.264217, 0.344902, 0.516595, 0.885886", \
          "0.216447, 0.222333, 0.233526, 0.254352, 0.294143, 0.374827, 0.546521, 0.915763", \
          "0.270209, 0.27612, 0.287355, 0.30823, 0.348035, 0.428722, 0.600409, 0.969666", \
          "0.353201, 0.359139, 0.370423, 0.391336, 0.431092, 0.511578, 0.683037, 1.05229", \
          "0.488389, 0.494455, 0.505926, 0.52704, 0.567043, 0.647728, 0.819192, 1.18799" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0311403, 0.0364661, 0.0473185, 0.0700826, 0.120301, 0.23281, 0.481181, 1.01945", \
          "0.031131, 0.0364746, 0.047324, 0.0701114, 0.120326, 0.232872, 0.481227, 1.01949", \
          "0.0310981, 0.0364614, 0.0473094, 0.0701173, 0.120336, 0.232885, 0.481233, 1.01951", \
          "0.03114, 0.0364101, 0.0473411, 0.0701018, 0.120338, 0.232868, 0.481227, 1.01956", \
          "0.0311772, 0.0364643, 0.0473315, 0.070168, 0.120351, 0.232875, 0.481283, 1.0196", \
          "0.031291, 0.036656, 0.0475691, 0.0703532, 0.120485, 0.232936, 0.481304, 1.0196", \
          "0.0316752, 0.0370399, 0.0478996, 0.0706463, 0.120462, 0.232487, 0.481023, 1.01965", \
          "0.032689, 0.038043, 0.048894, 0.071478, 0.121414, 0.233131, 0.480883, 1.01898" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.269897, 0.277219, 0.290761, 0.314351, 0.353863, 0.419782, 0.536417, 0.763985", \
          "0.273054, 0.280393, 0.29394, 0.317537, 0.357069, 0.423011, 0.53966, 0.767238", \
          "0.27905, 0.286389, 0.299946, 0.323576, 0.363149, 0.429114, 0.545813, 0.773444", \
          "0.290024, 0.297376, 0.310938, 0.334591, 0.374196, 0.440212, 0.556948, 0.784632", \
          "0.305828, 0.313167, 0.326748, 0.350394, 0.390026, 0.45605, 0.572794, 0.800507", \
          "0.323318, 0.330659, 0.344251, 0.367913, 0.407541, 0.473589, 0.590371, 0.818055", \
          "0.341818, 0.349057, 0.36255, 0.385951, 0.425147, 0.490481, 0.606109, 0.833387", \
          "0.339871, 0.347137, 0.360711, 0.384248, 0.423765, 0.489541, 0.605735, 0.83229" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001079, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0463697, 0.0512421, 0.0605169, 0.0774653, 0.108484, 0.168283, 0.294581, 0.57812", \
          "0.0463979, 0.0512961, 0.0605355, 0.0774978, 0.108524, 0.168322, 0.294635, 0.578258", \
          "0.0464372, 0.0513336, 0.0605693, 0.0775524, 0.108589, 0.168431, 0.294689, 0.578363", \
          "0.0464642, 0.0513506, 0.0606446, 0.0776002, 0.108622, 0.168511, 0.294824, 0.578423", \
          "0.0465065, 0.0513845, 0.0606718, 0.0776096, 0.108698, 0.168531, 0.294827, 0.578436", \
          "0.0465195, 0.0514154, 0.0606854, 0.0776471, 0.108728, 0.168557, 0.294803, 0.578546", \
          "0.0459169, 0.0507431, 0.0600142, 0.0768808, 0.107653, 0.166829, 0.293145, 0.577784", \
          "0.046405, 0.051244, 0.060587, 0.077587, 0.108676, 0.168331, 0.294043, 0.576085" \
          );
        }
      }
    }
  }
}
