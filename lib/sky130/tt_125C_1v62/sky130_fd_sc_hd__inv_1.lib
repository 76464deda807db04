/* grazespan_sky130_fd_sc_hd__inv_1_tt_125C_1v62: written by `graze liberty sky130 tt_125C_1v62 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_125C_1v62") {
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
  nom_voltage : 1.62;
  operating_conditions ("tt_125C_1v62") {
    process : 1;
    temperature : 125;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_125C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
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
      capacitance : 0.00246488;
      rise_capacitance : 0.00246539;
      fall_capacitance : 0.00246437;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.0251011, 0.0275218, 0.0298998, 0.0348823, 0.0397847, 0.0501266, 0.0603712, 0.0821679, 0.103873, 0.150293, 0.196663, 0.29584, 0.395068, 0.81968", \
          "0.0269515, 0.029398, 0.0318075, 0.0368692, 0.0418492, 0.052317, 0.0626536, 0.0845709, 0.106347, 0.152847, 0.199261, 0.298482, 0.397732, 0.822361", \
          "0.0323632, 0.0347588, 0.037137, 0.0421799, 0.0471663, 0.0576997, 0.0681107, 0.0901719, 0.112051, 0.158691, 0.205181, 0.304489, 0.403781, 0.828483", \
          "0.0458834, 0.048468, 0.0507465, 0.0556244, 0.0605059, 0.0709231, 0.0813008, 0.103383, 0.125327, 0.172109, 0.218702, 0.31815, 0.417519, 0.842378", \
          "0.0671556, 0.0713275, 0.0752028, 0.0827242, 0.0894441, 0.101995, 0.11274, 0.134567, 0.156396, 0.203114, 0.249726, 0.349285, 0.448747, 0.8738", \
          "0.0976816, 0.104263, 0.110407, 0.122373, 0.133095, 0.1531, 0.17032, 0.201338, 0.227331, 0.274778, 0.321151, 0.420471, 0.519873, 0.944956", \
          "0.142757, 0.152549, 0.161768, 0.179932, 0.196411, 0.227583, 0.254728, 0.304001, 0.34536, 0.418269, 0.478277, 0.58371, 0.682599, 1.10685", \
          "0.181504, 0.19361, 0.205056, 0.227709, 0.248422, 0.287986, 0.32281, 0.386781, 0.440993, 0.537161, 0.61642, 0.75422, 0.866879, 1.29088", \
          "0.214911, 0.228775, 0.241908, 0.267998, 0.291886, 0.337794, 0.378441, 0.453739, 0.518105, 0.633205, 0.728534, 0.894536, 1.02996, 1.47586" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.0222008, 0.025391, 0.0285795, 0.0354079, 0.0422346, 0.0568461, 0.0714553, 0.102744, 0.134014, 0.201029, 0.268039, 0.41142, 0.55495, 1.16918", \
          "0.0221969, 0.0253905, 0.0285765, 0.035407, 0.0422341, 0.0568476, 0.0714526, 0.102736, 0.134014, 0.201027, 0.268033, 0.411442, 0.554944, 1.16913", \
          "0.0221982, 0.0253927, 0.0285826, 0.0354085, 0.042236, 0.0568445, 0.0714591, 0.102744, 0.134011, 0.201031, 0.268034, 0.411437, 0.554953, 1.16914", \
          "0.0268813, 0.0292458, 0.0317402, 0.0373997, 0.0433972, 0.0570134, 0.0714548, 0.102739, 0.134022, 0.201025, 0.268029, 0.411444, 0.554957, 1.16914", \
          "0.0434419, 0.0462255, 0.0488297, 0.0539338, 0.0580322, 0.0680996, 0.0794223, 0.106191, 0.13509, 0.201035, 0.268044, 0.411437, 0.554941, 1.16919", \
          "0.0699975, 0.0744227, 0.0784989, 0.0863746, 0.0933839, 0.106394, 0.117668, 0.138398, 0.160387, 0.214293, 0.273861, 0.411509, 0.554974, 1.16921", \
          "0.111658, 0.118758, 0.125356, 0.138185, 0.149621, 0.170761, 0.18876, 0.220793, 0.247486, 0.295175, 0.339683, 0.450171, 0.573998, 1.16921", \
          "0.148382, 0.157314, 0.165741, 0.18236, 0.197331, 0.225486, 0.249654, 0.292797, 0.328379, 0.390492, 0.441749, 0.537068, 0.642145, 1.18045", \
          "0.180822, 0.191124, 0.200853, 0.22019, 0.237745, 0.271193, 0.300346, 0.352794, 0.396284, 0.471817, 0.533275, 0.640779, 0.734787, 1.22339" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.0154884, 0.0167567, 0.0180095, 0.0206475, 0.0232533, 0.028776, 0.0342625, 0.0459538, 0.0576156, 0.0825654, 0.107503, 0.160848, 0.214223, 0.442638", \
          "0.0175987, 0.0188972, 0.0201751, 0.0228631, 0.0255094, 0.0310879, 0.0366023, 0.0483378, 0.0600218, 0.0849998, 0.10995, 0.163304, 0.216685, 0.445115", \
          "0.0228072, 0.0241129, 0.0254031, 0.0281209, 0.0307966, 0.036435, 0.0419949, 0.0537921, 0.0655095, 0.0905349, 0.115482, 0.168868, 0.222242, 0.450718", \
          "0.031828, 0.0338589, 0.0357515, 0.0394392, 0.0427443, 0.0489216, 0.054497, 0.0663384, 0.078088, 0.103131, 0.128108, 0.181513, 0.234926, 0.463375", \
          "0.0433019, 0.0464829, 0.0494515, 0.0552406, 0.060443, 0.0701974, 0.0786466, 0.0939912, 0.106965, 0.132033, 0.157006, 0.210365, 0.263697, 0.49208", \
          "0.0562215, 0.0611673, 0.0657926, 0.0748059, 0.0829207, 0.0981689, 0.111385, 0.135393, 0.155642, 0.191678, 0.22165, 0.27617, 0.329417, 0.557439", \
          "0.0660558, 0.073689, 0.080827, 0.0947834, 0.107359, 0.131013, 0.151579, 0.188988, 0.220569, 0.27679, 0.323457, 0.405396, 0.472979, 0.706406", \
          "0.0658716, 0.0756812, 0.0848615, 0.102859, 0.119103, 0.149743, 0.176407, 0.225014, 0.266131, 0.339415, 0.400277, 0.507126, 0.59517, 0.875387", \
          "0.060377, 0.071906, 0.082724, 0.103993, 0.123179, 0.159451, 0.191089, 0.248885, 0.297864, 0.385246, 0.457908, 0.585526, 0.690639, 1.02459" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.0108409, 0.012435, 0.0140157, 0.0174222, 0.0208285, 0.0281287, 0.0354204, 0.0510502, 0.0666595, 0.10014, 0.133623, 0.20525, 0.276961, 0.583761", \
          "0.0108519, 0.0124347, 0.0140231, 0.0174185, 0.0208351, 0.0281291, 0.0354231, 0.0510458, 0.0666715, 0.100149, 0.133619, 0.205254, 0.276909, 0.583828", \
          "0.0116611, 0.0130199, 0.0144407, 0.0175866, 0.020839, 0.028131, 0.0354136, 0.051036, 0.0666747, 0.100133, 0.133616, 0.205266, 0.276938, 0.583832", \
          "0.0181502, 0.0194981, 0.0207831, 0.0231685, 0.0255367, 0.0312215, 0.0373847, 0.0516166, 0.0666965, 0.100156, 0.133596, 0.205262, 0.276947, 0.583809", \
          "0.0300412, 0.0320352, 0.033891, 0.0375343, 0.0408405, 0.0471362, 0.0527216, 0.0634801, 0.0753903, 0.103887, 0.134806, 0.205285, 0.276978, 0.583788", \
          "0.0510927, 0.0541477, 0.0569615, 0.0624554, 0.0673954, 0.0766737, 0.0847678, 0.0997066, 0.112587, 0.136271, 0.159914, 0.217923, 0.28218, 0.583883", \
          "0.089038, 0.0937126, 0.0980152, 0.106458, 0.113991, 0.128078, 0.140284, 0.162545, 0.181498, 0.215837, 0.244933, 0.297676, 0.346222, 0.600551", \
          "0.125486, 0.131596, 0.137252, 0.148167, 0.157965, 0.176154, 0.191923, 0.220557, 0.244818, 0.288377, 0.32512, 0.390885, 0.446789, 0.665395", \
          "0.15875, 0.165978, 0.172696, 0.185727, 0.197383, 0.219111, 0.237916, 0.271914, 0.300603, 0.352042, 0.395149, 0.472141, 0.536932, 0.756102" \
          );
        }
      }
    }
  }
}
