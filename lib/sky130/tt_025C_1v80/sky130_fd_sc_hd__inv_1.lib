/* grazespan_sky130_fd_sc_hd__inv_1_tt_025C_1v80: written by `graze liberty sky130 tt_025C_1v80 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_025C_1v80") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__inv";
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
      capacitance : 0.00242295;
      rise_capacitance : 0.00242312;
      fall_capacitance : 0.00242278;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0233339, 0.0256627, 0.0279487, 0.0327391, 0.0374474, 0.0473557, 0.0571535, 0.0779746, 0.0986895, 0.142964, 0.18718, 0.281731, 0.376328, 0.578734, 0.781079", \
          "0.0253651, 0.0276951, 0.0299925, 0.0348359, 0.0396014, 0.0496305, 0.0595217, 0.080479, 0.101278, 0.145659, 0.189926, 0.284539, 0.379162, 0.581588, 0.783981", \
          "0.0312959, 0.0335585, 0.0358072, 0.0405871, 0.0453259, 0.0553726, 0.0653168, 0.0863976, 0.107305, 0.15183, 0.1962, 0.290924, 0.385601, 0.588105, 0.790503", \
          "0.0458147, 0.0482822, 0.0504486, 0.0550788, 0.0597079, 0.0696046, 0.079472, 0.100514, 0.121454, 0.166102, 0.210565, 0.305443, 0.400231, 0.602837, 0.805312", \
          "0.0704943, 0.0743699, 0.0779697, 0.0849629, 0.0912278, 0.102976, 0.113111, 0.133896, 0.154693, 0.199225, 0.243691, 0.33866, 0.433529, 0.636305, 0.838854", \
          "0.11033, 0.116515, 0.122255, 0.133386, 0.143322, 0.161813, 0.177724, 0.206493, 0.230751, 0.275705, 0.319931, 0.414657, 0.509461, 0.712246, 0.914875", \
          "0.145558, 0.153638, 0.161159, 0.175807, 0.188917, 0.213361, 0.234385, 0.272254, 0.303961, 0.360196, 0.407041, 0.501417, 0.596002, 0.79857, 1.00111", \
          "0.17626, 0.185797, 0.194727, 0.212157, 0.227841, 0.257184, 0.282496, 0.328114, 0.366255, 0.43362, 0.489349, 0.588581, 0.682952, 0.885232, 1.08765", \
          "0.237735, 0.249763, 0.261045, 0.28328, 0.303438, 0.341491, 0.374596, 0.434627, 0.484984, 0.573788, 0.646885, 0.774502, 0.879716, 1.08181, 1.28384", \
          "0.293588, 0.307456, 0.320547, 0.346406, 0.369954, 0.41473, 0.453977, 0.525626, 0.586054, 0.692947, 0.780945, 0.93406, 1.0595, 1.27917, 1.48077" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0201975, 0.0231942, 0.0261955, 0.0326086, 0.0390199, 0.0527446, 0.066462, 0.0958526, 0.125225, 0.188168, 0.251094, 0.385785, 0.520586, 0.80903, 1.09747", \
          "0.0201996, 0.0231989, 0.0261929, 0.0326024, 0.0390175, 0.0527458, 0.0664674, 0.0958546, 0.125224, 0.188166, 0.251092, 0.385786, 0.520576, 0.809057, 1.09748", \
          "0.0202075, 0.0232023, 0.0261916, 0.0326092, 0.0390219, 0.0527399, 0.0664691, 0.0958534, 0.125228, 0.188167, 0.251101, 0.385774, 0.520571, 0.809022, 1.09748", \
          "0.0244563, 0.0267025, 0.0290719, 0.0344377, 0.040101, 0.0529015, 0.0664673, 0.0958569, 0.12523, 0.188163, 0.251109, 0.385794, 0.520575, 0.809019, 1.09747", \
          "0.0388533, 0.041441, 0.0438877, 0.0487384, 0.0527658, 0.0624767, 0.0732903, 0.0987455, 0.126093, 0.188178, 0.251116, 0.385798, 0.520596, 0.809018, 1.09747", \
          "0.0633979, 0.067316, 0.0709187, 0.0779146, 0.0841846, 0.0960581, 0.106563, 0.126387, 0.147573, 0.199147, 0.255731, 0.385797, 0.5206, 0.809061, 1.09752", \
          "0.0850746, 0.0903336, 0.0951823, 0.104505, 0.112761, 0.128043, 0.141227, 0.16547, 0.186552, 0.229559, 0.278483, 0.395594, 0.52263, 0.809058, 1.09754", \
          "0.103221, 0.109651, 0.115598, 0.126976, 0.137054, 0.155613, 0.171415, 0.199952, 0.224207, 0.268825, 0.311699, 0.417718, 0.535787, 0.809898, 1.09753", \
          "0.137777, 0.146178, 0.154043, 0.169235, 0.182848, 0.207921, 0.229194, 0.266927, 0.298244, 0.354028, 0.401252, 0.492287, 0.593189, 0.838261, 1.10577", \
          "0.167928, 0.17772, 0.186942, 0.205021, 0.221315, 0.251778, 0.277768, 0.323966, 0.362008, 0.4285, 0.483713, 0.583045, 0.673075, 0.893193, 1.1408" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0120393, 0.0130214, 0.0139891, 0.0160288, 0.018045, 0.022314, 0.0265526, 0.0355938, 0.0446116, 0.0639079, 0.0831907, 0.12444, 0.165703, 0.254023, 0.342351", \
          "0.0141442, 0.0151456, 0.0161345, 0.0182109, 0.0202545, 0.0245634, 0.0288301, 0.0379033, 0.0469369, 0.0662532, 0.0855452, 0.126803, 0.168084, 0.256411, 0.344719", \
          "0.0189837, 0.020162, 0.021264, 0.0233513, 0.0254102, 0.0297562, 0.034051, 0.043167, 0.052227, 0.0715651, 0.0908782, 0.132145, 0.173442, 0.261775, 0.350097", \
          "0.0255255, 0.0273827, 0.0291074, 0.0324714, 0.0354837, 0.0411357, 0.0460339, 0.0552621, 0.0643223, 0.0836782, 0.102997, 0.144296, 0.18558, 0.273909, 0.362258", \
          "0.0325914, 0.0355052, 0.0382219, 0.0435015, 0.0482374, 0.0571037, 0.0647647, 0.0786816, 0.0904331, 0.111463, 0.130716, 0.171902, 0.213147, 0.301487, 0.389783", \
          "0.0365174, 0.0411195, 0.0454073, 0.0537325, 0.0611924, 0.075136, 0.0871788, 0.108985, 0.127319, 0.159918, 0.187015, 0.234847, 0.276178, 0.364164, 0.452292", \
          "0.0335238, 0.039565, 0.0451902, 0.0561372, 0.0659354, 0.0842665, 0.10008, 0.12869, 0.152733, 0.195339, 0.230661, 0.292706, 0.344016, 0.435656, 0.523523", \
          "0.0268626, 0.0340936, 0.0408302, 0.0539377, 0.0656835, 0.0876667, 0.106642, 0.140979, 0.169804, 0.22087, 0.263129, 0.337213, 0.398255, 0.505297, 0.595125", \
          "0.0048875, 0.0142871, 0.0230421, 0.0401327, 0.0554799, 0.0842415, 0.109122, 0.154168, 0.192018, 0.259041, 0.314413, 0.41124, 0.490808, 0.629692, 0.743898", \
          "-0.022424, -0.011251, -0.000867, 0.019478, 0.037751, 0.07207, 0.1018, 0.155749, 0.201121, 0.281523, 0.347965, 0.464005, 0.559196, 0.724977, 0.860968" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0080999, 0.00930348, 0.0105069, 0.0130839, 0.0156707, 0.0212059, 0.0267263, 0.0385729, 0.0503936, 0.0757526, 0.101118, 0.155456, 0.209758, 0.326078, 0.442228", \
          "0.00809558, 0.00930215, 0.0105098, 0.0130944, 0.0156748, 0.0212036, 0.0267298, 0.0385788, 0.0504106, 0.075757, 0.101115, 0.155433, 0.209771, 0.32604, 0.442371", \
          "0.00997985, 0.0108864, 0.0118307, 0.0139767, 0.016249, 0.0213688, 0.0267405, 0.0385764, 0.0503986, 0.0757585, 0.101157, 0.15543, 0.209785, 0.325997, 0.442373", \
          "0.0162148, 0.0174083, 0.0185146, 0.020729, 0.0227452, 0.0266, 0.0307701, 0.040659, 0.0513649, 0.0757649, 0.101172, 0.155435, 0.209807, 0.326016, 0.442365", \
          "0.0271895, 0.0289555, 0.0305977, 0.0338212, 0.0367168, 0.0422331, 0.0470934, 0.0561552, 0.0642099, 0.0837242, 0.105456, 0.15609, 0.209831, 0.325967, 0.442314", \
          "0.0464537, 0.0492108, 0.0517506, 0.0566929, 0.0611068, 0.069346, 0.0765055, 0.0896664, 0.100921, 0.121496, 0.13907, 0.178378, 0.223138, 0.328946, 0.442433", \
          "0.0644952, 0.0681057, 0.0714529, 0.077909, 0.0836539, 0.0943612, 0.103585, 0.120392, 0.134651, 0.160437, 0.182309, 0.221996, 0.259074, 0.350955, 0.453408", \
          "0.080571, 0.0849065, 0.0889209, 0.0966322, 0.103522, 0.116325, 0.127343, 0.147275, 0.164138, 0.19437, 0.219874, 0.265814, 0.304785, 0.385878, 0.478722", \
          "0.113083, 0.11871, 0.123946, 0.134111, 0.143083, 0.159887, 0.174271, 0.200212, 0.222085, 0.260941, 0.2934, 0.351227, 0.3999, 0.487505, 0.565226", \
          "0.14256, 0.149289, 0.15553, 0.167639, 0.178414, 0.198514, 0.215737, 0.246837, 0.272901, 0.319171, 0.35761, 0.425664, 0.482471, 0.584215, 0.670019" \
          );
        }
      }
    }
  }
}
